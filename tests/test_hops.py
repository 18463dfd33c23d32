# ------------------------------------------------------------------------------
# test_hops.py    known answers for the band hop figures
# ------------------------------------------------------------------------------

import math

import pytest

from saplock import ring

HOP = 113
LAST = ring.FINES - 1


def flat_freqs(hop=HOP):
    """f (Hz) at every code a hop sweep measures, every hop landing on its starting frequency."""
    slow_end = [6e9 - 20e6 * band for band in range(ring.BANDS)]
    fast_end = [6.1e9 - 20e6 * band for band in range(ring.BANDS)]
    freqs = {}
    for band in range(ring.BANDS):
        freqs[(band, LAST)], freqs[(band, 0)] = slow_end[band], fast_end[band]
        if band > 0:
            freqs[(band, LAST - hop)] = slow_end[band - 1]
        if band < ring.BANDS - 1:
            freqs[(band, hop)] = fast_end[band + 1]
    return freqs


def flat_jumps():
    jumps = {(band, 1): 0.0 for band in range(ring.BANDS - 1)}
    jumps.update({(band, 0): 0.0 for band in range(1, ring.BANDS)})
    return jumps


# ------------------------------------------------------------------------------
# HOP_FINE from the logic
# ------------------------------------------------------------------------------

LOGIC = """
module saplock_logic #(
    parameter int         LOST_CYCLES    = `LOST_CYCLES,
    // parameter int      HOP_FINE       = 99,
    parameter int         HOP_FINE       = 113,
    parameter int         HOP_CYCLES     = 8192
) (
"""


def test_hop_fine_reads_the_default_and_skips_comments():
    assert ring.hop_fine(LOGIC) == 113
    assert ring.hop_fine(LOGIC.replace("= 113", "= 97")) == 97


@pytest.mark.parametrize("text", [
    LOGIC.replace("HOP_FINE       = 113", "HOP_STEP       = 113"),
    LOGIC.replace("= 113", "= `HOP"),
    LOGIC.replace("= 113", "= 8'd113"),
    LOGIC.replace("= 113", "= 300"),
    LOGIC.replace("= 113", "= 0"),
    LOGIC + "    parameter int HOP_FINE = 100,\n",
    "",
])
def test_hop_fine_refuses_a_missing_or_garbled_default(text):
    with pytest.raises(ValueError):
        ring.hop_fine(text)


def test_hop_fine_of_the_logic_source_is_in_the_fine_range():
    assert 0 < ring.hop_fine(ring.LOGIC_TOP.read_text()) < LAST


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

def test_chains_hold_every_code_once_and_pair_each_hop():
    chains = ring.hop_chains(HOP, groups=4)
    codes = [code for up, down in chains for code in up + down]
    assert len(codes) == len(set(codes)) == 2 * ring.HOPS
    up, down = chains[0]
    assert up[:4] == [(0, LAST), (1, LAST - HOP), (1, LAST), (2, LAST - HOP)]
    assert down[-4:] == [(2, 0), (1, HOP), (1, 0), (0, HOP)]
    assert chains[-1][0][-2:] == [(ring.BANDS - 2, LAST), (ring.BANDS - 1, LAST - HOP)]
    assert chains[-1][1][:2] == [(ring.BANDS - 1, 0), (ring.BANDS - 2, HOP)]


# ------------------------------------------------------------------------------
# Jumps and figures
# ------------------------------------------------------------------------------

def test_jumps_take_the_new_code_over_the_old():
    freqs = flat_freqs()
    freqs[(5, LAST - HOP)] *= 1.002       # up from band 4 lands 0.2 % fast
    freqs[(8, HOP)] *= 0.999              # down from band 9 lands 0.1 % slow
    jumps = ring.hop_jumps(freqs, HOP)
    assert len(jumps) == ring.HOPS
    assert jumps[(4, 1)] == pytest.approx(0.2, abs=1e-9)
    assert jumps[(9, 0)] == pytest.approx(-0.1, abs=1e-9)
    # the codes are shared with no other hop
    assert jumps[(5, 1)] == pytest.approx(0.0, abs=1e-9)
    assert jumps[(8, 0)] == pytest.approx(0.0, abs=1e-9)
    assert jumps[(3, 1)] == pytest.approx(0.0, abs=1e-9)


def test_jumps_read_the_hop_code_given():
    freqs = flat_freqs(hop=100)
    freqs[(5, LAST - 100)] *= 1.002
    assert ring.hop_jumps(freqs, 100)[(4, 1)] == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(ValueError):
        ring.hop_jumps(freqs, HOP)


@pytest.mark.parametrize("code", [(0, LAST), (ring.BANDS - 1, LAST - HOP), (ring.BANDS - 1, 0), (0, HOP), (64, 0)])
def test_jumps_refuse_a_missing_band(code):
    freqs = flat_freqs()
    del freqs[code]
    with pytest.raises(ValueError):
        ring.hop_jumps(freqs, HOP)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -5e9])
def test_jumps_refuse_a_bad_frequency(value):
    freqs = flat_freqs()
    freqs[(40, LAST)] = value
    with pytest.raises(ValueError):
        ring.hop_jumps(freqs, HOP)


@pytest.mark.parametrize("first, second", [(((10, 1), 0.03), ((20, 0), -0.04)),
                                           (((20, 0), -0.04), ((10, 1), 0.03))])
def test_figures_pick_the_largest_jump_either_way(first, second):
    jumps = flat_jumps()
    for key, value in (first, second):
        jumps[key] = value
    figures = ring.hop_figures(jumps)
    assert figures["hop_max_pct"] == pytest.approx(0.04)
    assert (figures["hop_worst_band"], figures["hop_worst_up"]) == (20, 0)
    assert figures["hop_worst_jump_pct"] == pytest.approx(-0.04)
    assert figures["hops_measured"] == 254


@pytest.mark.parametrize("up, down", [(0.05, -0.02), (-0.02, 0.05)])
def test_figures_tell_up_from_down_at_one_band(up, down):
    jumps = flat_jumps()
    jumps[(30, 1)], jumps[(30, 0)] = up, down
    figures = ring.hop_figures(jumps)
    assert figures["hop_max_pct"] == pytest.approx(0.05)
    assert figures["hop_worst_band"] == 30
    assert figures["hop_worst_up"] == (1 if up > down else 0)


def test_figures_of_measured_frequencies():
    freqs = flat_freqs()
    freqs[(100, LAST - HOP)] *= 1.0003
    freqs[(60, HOP)] *= 1.0006
    figures = ring.hop_figures(ring.hop_jumps(freqs, HOP))
    assert figures["hop_max_pct"] == pytest.approx(0.06, abs=1e-9)
    assert (figures["hop_worst_band"], figures["hop_worst_up"]) == (61, 0)
    assert figures["hop_up_max_pct"] == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("change", ["drop", "extra", "down from 0", "nan"])
def test_figures_refuse_a_wrong_set_of_hops(change):
    jumps = flat_jumps()
    if change == "drop":
        del jumps[(77, 1)]
    elif change == "extra":
        jumps[(ring.BANDS - 1, 1)] = 0.0
    elif change == "down from 0":
        del jumps[(1, 0)]
        jumps[(0, 0)] = 0.0
    else:
        jumps[(77, 1)] = math.nan
    with pytest.raises(ValueError):
        ring.hop_figures(jumps)


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ranges", [{12: 0.12, 15: 0.10, 18: 0.16}, {18: 0.16, 15: 0.10, 12: 0.12}])
def test_limit_is_half_the_smallest_hold_range(ranges):
    assert ring.hop_limit(ranges) == pytest.approx(0.05)


@pytest.mark.parametrize("ranges", [{}, {12: 0.1, 18: math.nan}, {12: 0.1, 18: 0.0}, {12: -0.1}])
def test_limit_refuses_missing_or_bad_hold_ranges(ranges):
    with pytest.raises(ValueError):
        ring.hop_limit(ranges)


# ------------------------------------------------------------------------------
# Sweep plumbing, with the simulator replaced
# ------------------------------------------------------------------------------

def test_hops_run_every_chain_with_its_own_step(monkeypatch, tmp_path):
    ends = (150e-12, 600e-12)
    calls = {}

    def fake_sweep(setup, codes, periods, name, settle_periods, measure_periods, max_step, lead):
        assert lead == ring.HOP_LEAD
        calls[name] = (list(codes), max_step, min(periods))
        freqs = flat_freqs()
        return [freqs[code] * (1.0005 if code == (3, LAST) else 1.0) for code in codes], 0.001

    monkeypatch.setattr(ring, "ends", lambda setup: ends)
    monkeypatch.setattr(ring, "sweep", fake_sweep)
    setup = type("Setup", (), {"corner": "typical", "folder": tmp_path})()
    figures = ring.hops(setup, hop=HOP, groups=4, jobs=2)

    assert len(calls) == 8
    assert sorted(calls) == sorted(f"typical_hops_{way}{k}" for way in ("up", "down") for k in range(4))
    for codes, step, fastest in calls.values():
        assert step == pytest.approx(fastest / ring.HOP_STEP_SHARE)
    assert calls["typical_hops_up0"][1] < calls["typical_hops_up3"][1] / 2
    # band 3 at its last fine code runs 0.05 % fast, so the hop up from it lands 0.05 % slow
    assert figures["hop_max_pct"] == pytest.approx(100 * (1 / 1.0005 - 1) * -1, rel=1e-6)
    assert (figures["hop_worst_band"], figures["hop_worst_up"]) == (3, 1)
    assert figures["hops_measured"] == 254


def test_hops_stop_when_a_chain_fails(monkeypatch, tmp_path):
    def failing_sweep(setup, codes, periods, name, *args, **options):
        if name.endswith("down2"):
            raise ring.spice.SimulationError(f"{name}: ngspice stopped")
        return [6e9] * len(codes), 0.0

    monkeypatch.setattr(ring, "ends", lambda setup: (150e-12, 600e-12))
    monkeypatch.setattr(ring, "sweep", failing_sweep)
    setup = type("Setup", (), {"corner": "typical", "folder": tmp_path})()
    with pytest.raises(ring.spice.SimulationError):
        ring.hops(setup, hop=HOP, groups=4, jobs=2)


def test_hops_run_a_stalled_chain_again_on_a_shorter_step(monkeypatch, tmp_path):
    steps = {}

    def stalling_sweep(setup, codes, periods, name, settle_periods, measure_periods, max_step, lead):
        steps[name] = max_step
        if name == "typical_hops_up1":
            raise ring.spice.SimulationError("waves: ngspice: doAnalyses: TRAN:  Timestep too small; time = 7e-11")
        freqs = flat_freqs()
        return [freqs[code] for code in codes], 0.0

    monkeypatch.setattr(ring, "ends", lambda setup: (150e-12, 600e-12))
    monkeypatch.setattr(ring, "sweep", stalling_sweep)
    setup = type("Setup", (), {"corner": "typical", "folder": tmp_path})()
    figures = ring.hops(setup, hop=HOP, groups=4, jobs=2)
    assert steps["typical_hops_up1_retry"] == pytest.approx(steps["typical_hops_up1"] * ring.HOP_RETRY_STEP)
    assert figures["hops_measured"] == 254


# ------------------------------------------------------------------------------
# Hops of the band-bit patterns
# ------------------------------------------------------------------------------

def test_patterns_are_the_first_band_of_each_carry_both_ways():
    assert ring.HOP_PATTERNS[:7] == ((0, 1), (1, 1), (3, 1), (7, 1), (15, 1), (31, 1), (63, 1))
    assert ring.HOP_PATTERNS[7:] == ((1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (32, 0), (64, 0))


def test_pattern_pairs_hold_each_hop_as_two_codes():
    chains = ring.hop_pairs(113, ring.HOP_PATTERNS)
    codes = [code for chain in chains for code in chain]
    assert len(chains) == 4 and len(codes) == 28
    assert chains[0][:4] == [(0, 255), (1, 142), (1, 255), (2, 142)]
    assert [(64, 0), (63, 113)] == chains[-1][-2:]


def test_a_subset_of_hops_is_judged_alone():
    freqs = {(0, 255): 5.0e9, (1, 142): 5.01e9, (2, 0): 4.0e9, (1, 113): 3.98e9}
    jumps = ring.hop_jumps(freqs, 113, wanted={(0, 1), (2, 0)})
    assert jumps[(0, 1)] == pytest.approx(0.2)
    assert jumps[(2, 0)] == pytest.approx(-0.5)
    figures = ring.hop_figures(jumps, {(0, 1), (2, 0)})
    assert figures["hop_max_pct"] == pytest.approx(0.5) and figures["hop_worst_band"] == 2
    assert figures["hop_worst_up"] == 0 and figures["hops_measured"] == 2
    with pytest.raises(ValueError, match="missing"):
        ring.hop_figures(jumps, {(0, 1), (2, 0), (4, 0)})
    with pytest.raises(ValueError, match="no hop up from band 127"):
        ring.hop_jumps(freqs, 113, wanted={(127, 1)})
