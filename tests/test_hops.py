# ------------------------------------------------------------------------------
# test_hops.py    known answers for the band hop figures
# ------------------------------------------------------------------------------

import math

import pytest

from saplock import __main__ as command
from saplock import ring

LAST = ring.FINES - 1


def ring_capacitance(band, fine, extra=None):
    """Capacitance (arbitrary units) of a ring whose band bits are a little off binary and whose fine code is
    worth 1/110 of band bit 0, with extra capacitance by band where given."""
    bits = [1.00, 2.02, 4.00, 8.03, 16.02, 31.97, 64.06]
    weight = sum(value for bit, value in enumerate(bits) if band >> bit & 1)
    return 60.0 + weight + fine / 110 + (extra(band) if extra else 0.0)


def ring_freqs(extra=None):
    return lambda band, fine: 1e12 / ring_capacitance(band, fine, extra)


def needed_exactly(hop, extra=None):
    """The hop code of the ring above at which a hop lands on the frequency it leaves."""
    band, up = hop
    if up:
        return 110 * (ring_capacitance(band + 1, 0, extra) - ring_capacitance(band, 0, extra))
    return 110 * (ring_capacitance(band, 0, extra) - ring_capacitance(band - 1, 0, extra))


def linear_hop(hop, needed, slope, end=4e9, codes=(101, 113, 125)):
    """A measured hop whose landing moves slope % a hop code, landing on its end frequency at needed."""
    sign = 1 if hop[1] else -1
    return {"end": end, "landing": {code: end * (1 + sign * slope * (code - needed) / 100) for code in codes}}


def flat_jumps():
    return {hop: 0.0 for hop in ring.EVERY_HOP}


# ------------------------------------------------------------------------------
# Reset tables from the logic
# ------------------------------------------------------------------------------

LOGIC = """
module saplock_logic #(
    parameter int         HOP_CYCLES     = 8192,
    // parameter logic [55:0] HOP_UP   = {8'd1, 8'd1, 8'd1, 8'd1, 8'd1, 8'd1, 8'd1},
    parameter logic [55:0] HOP_UP   = {8'd116, 8'd117, 8'd116, 8'd112, 8'd109, 8'd105, 8'd101},
    parameter logic [55:0] HOP_DOWN = {8'd116, 8'd115, 8'd113, 8'd110, 8'd106, 8'd102, 8'd98},
    parameter bit         KEPT           = `SAPLOCK_KEPT
) (
"""


def test_tables_read_pattern_0_from_the_last_byte():
    tables = ring.hop_tables(LOGIC)
    assert tables[1] == (101, 105, 109, 112, 116, 117, 116)
    assert tables[0] == (98, 102, 106, 110, 113, 115, 116)


@pytest.mark.parametrize("text", [
    "",
    LOGIC.replace("HOP_DOWN", "HOP_DN"),
    LOGIC.replace("8'd101}", "8'd101, 8'd100}"),
    LOGIC.replace("8'd98}", "}"),
    LOGIC.replace("8'd109", "8'h6d"),
    LOGIC.replace("8'd109", "`HOP"),
    LOGIC.replace("8'd109", "8'd255"),
    LOGIC.replace("8'd98", "8'd0"),
    LOGIC.replace("[55:0] HOP_UP", "[47:0] HOP_UP"),
    LOGIC.replace("    parameter bit", "    parameter logic [55:0] HOP_UP = 56'd0,\n    parameter bit"),
    LOGIC + "    localparam logic [55:0] HOP_DOWN = {8'd1, 8'd1, 8'd1, 8'd1, 8'd1, 8'd1, 8'd1};\n",
])
def test_tables_refuse_a_missing_or_garbled_table(text):
    with pytest.raises(ValueError):
        ring.hop_tables(text)


def test_tables_of_the_logic_source_are_in_the_fine_range():
    tables = ring.hop_tables(ring.LOGIC_TOP.read_text())
    assert sorted(tables) == [0, 1]
    assert all(len(table) == ring.BAND_BITS and all(0 < code < LAST for code in table) for table in tables.values())


# ------------------------------------------------------------------------------
# Patterns and codes
# ------------------------------------------------------------------------------

def test_pattern_is_the_trailing_ones_of_the_lower_band():
    assert [ring.hop_pattern(band, 1) for band in (0, 1, 2, 3, 7, 15, 31, 63, 95, 126)] == [0, 1, 0, 2, 3, 4, 5, 6,
                                                                                          5, 0]
    assert [ring.hop_pattern(band, 0) for band in (1, 2, 4, 8, 64, 96, 127)] == [0, 1, 2, 3, 6, 5, 0]
    with pytest.raises(ValueError):
        ring.hop_pattern(127, 1)
    with pytest.raises(ValueError):
        ring.hop_pattern(0, 0)


def test_every_hop_has_one_pattern():
    counts = [len(ring.pattern_hops(pattern, up)) for up in (1, 0) for pattern in range(ring.BAND_BITS)]
    assert counts == [64, 32, 16, 8, 4, 2, 1] * 2
    assert sum(counts) == ring.HOPS


def test_patterns_are_learned_at_their_fastest_band():
    assert ring.HOP_PATTERNS[:7] == ((0, 1), (1, 1), (3, 1), (7, 1), (15, 1), (31, 1), (63, 1))
    assert ring.HOP_PATTERNS[7:] == ((1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (32, 0), (64, 0))


def test_blocks_bench_hops_are_each_patterns_two_fastest_bands():
    leads = ring.HOP_PATTERN_LEADS
    assert len(leads) == 26 and len(set(leads)) == 26
    assert {(0, 1), (2, 1), (1, 1), (5, 1), (1, 0), (3, 0), (63, 1), (64, 0), (31, 1), (95, 1), (32, 0),
            (96, 0)} <= set(leads)
    assert (4, 1) not in leads and (126, 1) not in leads


@pytest.mark.parametrize("hops, pairs", [
    ([(7, 1)], [((7, 1), (7, 1))]),
    ([(11, 1), (3, 1)], [((3, 1), (11, 1)), ((11, 1), (3, 1))]),
    ([(5, 0), (1, 0), (3, 0)], [((1, 0), (3, 0)), ((3, 0), (1, 0)), ((3, 0), (5, 0)), ((5, 0), (3, 0))]),
])
def test_neighbour_pairs_learn_from_the_next_band_either_side(hops, pairs):
    assert ring.neighbour_pairs(hops) == pairs


def test_hop_codes_leave_the_band_end_and_load_the_code():
    assert ring.hop_codes((4, 1), 110) == ((4, LAST), (5, LAST - 110))
    assert ring.hop_codes((4, 0), 110) == ((4, 0), (3, 110))


def test_probe_codes_stay_inside_the_fine_range():
    assert ring.probe_codes(113) == [101, 113, 125]
    assert ring.probe_codes(5) == [1, 5, 17]
    assert ring.probe_codes(250) == [238, 250, LAST - 1]


def test_chains_hold_each_hop_once_with_its_end_first():
    plan = {hop: [113] for hop in ring.EVERY_HOP}
    chains = ring.hop_chains(plan, groups=4)
    entries = [entry for chain in chains for entry in chain]
    assert len(chains) == 8 and len(entries) == len(set(entries)) == 2 * ring.HOPS
    assert chains[0][:4] == [((0, 1), None), ((0, 1), 113), ((1, 1), None), ((1, 1), 113)]
    assert chains[4][:2] == [((127, 0), None), ((127, 0), 113)]
    assert chains[-1][-2:] == [((1, 0), None), ((1, 0), 113)]
    with pytest.raises(ValueError):
        ring.hop_chains({(3, 1): []})


# ------------------------------------------------------------------------------
# Needed codes and jumps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("hop", [(10, 1), (10, 0)])
@pytest.mark.parametrize("needed", [104.3, 118.6, 97.5, 128.0])
def test_needed_code_either_way_inside_and_outside_the_probes(hop, needed):
    found = {hop: linear_hop(hop, needed, 0.02)}
    assert ring.needed_code(found, hop) == pytest.approx(needed, abs=1e-6)


def test_needed_code_takes_the_bracketing_probes():
    hop = (10, 1)
    found = {hop: linear_hop(hop, 107.0, 0.02)}
    found[hop]["landing"][125] *= 1.0004
    assert ring.needed_code(found, hop) == pytest.approx(107.0, abs=1e-6)


@pytest.mark.parametrize("change", ["no hop", "no end", "one code", "flat", "not monotonic", "nan", "negative"])
def test_needed_code_refuses_a_missing_or_garbled_hop(change):
    hop = (10, 0)
    found = {hop: linear_hop(hop, 107.0, 0.02)}
    landing = found[hop]["landing"]
    if change == "no hop":
        found = {(12, 0): found[hop]}
    elif change == "no end":
        del found[hop]["end"]
    elif change == "one code":
        del landing[101], landing[125]
    elif change == "flat":
        landing[125] = landing[113]
    elif change == "not monotonic":
        landing[125] = landing[101]
    elif change == "nan":
        landing[113] = math.nan
    else:
        found[hop]["end"] = -4e9
    with pytest.raises(ValueError):
        ring.needed_code(found, hop)


def test_jump_reads_a_measured_code_and_interpolates_the_others():
    up, down = (20, 1), (20, 0)
    found = {up: linear_hop(up, 106.0, 0.02), down: linear_hop(down, 106.0, 0.02)}
    # a larger code lands faster going up and slower going down
    assert ring.hop_jump(found, up, 110) == pytest.approx(0.08)
    assert ring.hop_jump(found, down, 110) == pytest.approx(-0.08)
    assert ring.hop_jump(found, up, 101) == pytest.approx(-0.10)
    found[up]["landing"][113] *= 1.001
    assert ring.hop_jump(found, up, 113) == pytest.approx(100 * (1.0014 * 1.001 - 1))
    del found[up]["landing"][101], found[up]["landing"][125]
    with pytest.raises(ValueError):
        ring.hop_jump(found, up, 110)


def test_learned_code_rounds_and_stays_in_the_fine_range():
    hop = (20, 1)
    assert ring.learned_code({hop: linear_hop(hop, 106.6, 0.02)}, hop) == 107
    assert ring.learned_code({hop: linear_hop(hop, 106.4, 0.02)}, hop) == 106
    with pytest.raises(ValueError):
        ring.learned_code({hop: linear_hop(hop, 254.7, 0.02)}, hop)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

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
    assert figures["hop_worst_band"] == 30
    assert figures["hop_worst_up"] == (1 if up > down else 0)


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


def pattern_ends(special):
    """Measured hops of the blocks bench, every one landing exactly at 113 but those in special, {hop: (needed,
    slope)}."""
    return {hop: linear_hop(hop, *special.get(hop, (113.0, 0.01))) for hop in ring.HOP_PATTERN_LEADS}


@pytest.mark.parametrize("fast, slow", [((104.0, 0.02), (110.0, 0.006)), ((110.0, 0.006), (104.0, 0.02))])
def test_learned_jump_is_the_worst_neighbour_pair_of_a_pattern(fast, slow):
    # pattern 2 up, learned at band 3 and made at band 11 and the other way
    found = pattern_ends({(3, 1): fast, (11, 1): slow})
    figures = ring.learned_figures(found)
    assert figures["hop_max_pct"] == pytest.approx(0.12)
    big = (3, 1) if fast[1] > slow[1] else (11, 1)
    assert figures["hop_worst_band"] == big[0] and figures["hop_worst_up"] == 1
    assert figures["hop_worst_learned_band"] == ({3, 11} - {big[0]}).pop()
    # the larger code, learned where more is needed, lands fast at the band that needs less
    assert figures["hop_worst_jump_pct"] == pytest.approx(0.12)
    assert figures["hops_measured"] == 26


def test_learned_jump_of_a_single_band_pattern_is_its_rounding():
    found = pattern_ends({(64, 0): (112.6, 0.01)})
    figures = ring.learned_figures(found)
    assert figures["hop_max_pct"] == pytest.approx(0.004)
    assert (figures["hop_worst_band"], figures["hop_worst_up"], figures["hop_worst_learned_band"]) == (64, 0, 64)


def test_learned_figures_refuse_a_missing_hop():
    found = pattern_ends({})
    del found[(2, 1)]
    with pytest.raises(ValueError, match="missing"):
        ring.learned_figures(found)


def test_first_hop_takes_each_patterns_reset_code():
    tables = {1: (113,) * 7, 0: (113, 113, 100, 113, 113, 113, 113)}
    found = pattern_ends({(4, 0): (106.0, 0.02), (12, 0): (110.0, 0.01)})
    figures = ring.first_figures(found, tables)
    assert figures["hop_first_max_pct"] == pytest.approx(0.12)
    assert (figures["hop_first_worst_band"], figures["hop_first_worst_up"]) == (4, 0)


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
# Runs, with the simulator replaced
# ------------------------------------------------------------------------------

RESET = {1: (113,) * 7, 0: (113,) * 7}


def fake_ring(monkeypatch, extra=None, stall=None, fail=None):
    calls = {}
    frequency = ring_freqs(extra)

    def fake_sweep(setup, codes, periods, name, settle_periods, measure_periods, max_step, lead):
        assert lead == ring.HOP_LEAD
        calls[name] = (list(codes), max_step, min(periods))
        if name == stall:
            raise ring.spice.SimulationError("waves: ngspice: doAnalyses: TRAN:  Timestep too small; time = 7e-11")
        if name == fail:
            raise ring.spice.SimulationError(f"{name}: ngspice stopped")
        return [frequency(*code) for code in codes], 0.001

    monkeypatch.setattr(ring, "ends", lambda setup: (150e-12, 600e-12))
    monkeypatch.setattr(ring, "sweep", fake_sweep)
    return calls


def setup_of(tmp_path):
    return type("Setup", (), {"corner": "typical", "folder": tmp_path})()


def test_blocks_hops_judge_learned_codes_at_the_neighbouring_band(monkeypatch, tmp_path):
    calls = fake_ring(monkeypatch)
    figures = ring.hops(setup_of(tmp_path), tables=RESET, jobs=2)
    assert sorted(calls) == sorted(f"typical_hops_{way}{k}" for way in ("up", "down") for k in range(2))
    for codes, step, fastest in calls.values():
        assert step == pytest.approx(fastest / ring.HOP_STEP_SHARE)
    assert figures["hops_measured"] == 26

    needed = {hop: needed_exactly(hop) for hop in ring.HOP_PATTERN_LEADS}
    for band, up, code in figures["needed"]:
        assert code == pytest.approx(needed[(band, up)], abs=0.05)
    # the largest change of needed code within a pattern, times about one LSB (%) of the fake ring at that band
    worst = 0.0
    for up in (1, 0):
        for pattern in range(ring.BAND_BITS):
            hops = [hop for hop in ring.HOP_PATTERN_LEADS if hop[1] == up and ring.hop_pattern(*hop) == pattern]
            for source, target in ring.neighbour_pairs(hops):
                lsb = 100 / 110 / ring_capacitance(*ring.hop_codes(target, 113)[1])
                worst = max(worst, abs(round(needed[source]) - needed[target]) * lsb)
    assert figures["hop_max_pct"] == pytest.approx(worst, rel=0.02)
    assert figures["hop_first_max_pct"] > figures["hop_max_pct"]


def test_sweep_judges_every_hop_with_its_neighbours_codes(monkeypatch, tmp_path):
    # a band-dependent extra load, so that later hops of a pattern need other codes than its first
    def extra(band):
        return 0.004 * min(band, 30)

    calls = fake_ring(monkeypatch, extra)
    figures = ring.hop_sweep(setup_of(tmp_path), tables=RESET, jobs=3, groups=4)
    assert sorted(calls) == sorted([f"typical_learn_{way}{k}" for way in ("up", "down") for k in range(2)] +
                                   [f"typical_hops_{way}{k}" for way in ("up", "down") for k in range(4)])
    assert figures["hops_measured"] == 254
    needs = {(band, up): code for band, up, code in figures["needed"]}
    for hop in ((0, 1), (40, 1), (41, 0), (126, 1)):
        assert needs[hop] == pytest.approx(needed_exactly(hop, extra), abs=0.01)

    # each hop with the rounded need of the pattern's next band either side, the worse of the two
    jumps = {(band, up): jump for band, up, jump in figures["jumps"]}
    for hop, neighbours in (((40, 1), ((36, 1), (44, 1))), ((41, 0), ((39, 0), (43, 0))), ((0, 1), ((2, 1),)),
                            ((63, 1), ((63, 1),))):
        expected = []
        for source in neighbours:
            leave, land = ring.hop_codes(hop, round(needed_exactly(source, extra)))
            expected.append(100 * (ring_capacitance(*leave, extra) / ring_capacitance(*land, extra) - 1))
        # the sweep reads a landing between its two measured codes, linear in the code
        assert jumps[hop] == pytest.approx(max(expected, key=abs), rel=1e-3, abs=1e-4)
    worst = max(jumps, key=lambda hop: abs(jumps[hop]))
    assert (figures["hop_worst_band"], figures["hop_worst_up"]) == worst
    assert figures["hop_far_max_pct"] >= figures["hop_max_pct"]
    assert len(figures["patterns"]) == 14


def test_a_stalled_chain_runs_again_on_a_shorter_step(monkeypatch, tmp_path):
    calls = fake_ring(monkeypatch, stall="typical_hops_up1")
    figures = ring.hops(setup_of(tmp_path), tables=RESET, jobs=2)
    assert calls["typical_hops_up1_retry"][1] == pytest.approx(calls["typical_hops_up1"][1] * ring.HOP_RETRY_STEP)
    assert figures["hops_measured"] == 26


def test_hops_stop_when_a_chain_fails(monkeypatch, tmp_path):
    fake_ring(monkeypatch, fail="typical_hops_down1")
    with pytest.raises(ring.spice.SimulationError):
        ring.hops(setup_of(tmp_path), tables=RESET, jobs=2)


def test_sweep_command_needs_a_limit(tmp_path):
    with pytest.raises(ValueError):
        command.hops(setup_of(tmp_path), None, None)


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def record(corner, worst):
    patterns = [{"pattern": pattern, "up": up, "bands": len(ring.pattern_hops(pattern, up)), "reset_code": 113,
                 "needed_low": 101.24, "needed_high": 110.96, "first_jump_pct": 0.2, "far_jump_pct": 0.1,
                 "worst_band": 40, "learned_band": 36, "worst_jump_pct": -0.01}
                for up in (1, 0) for pattern in range(ring.BAND_BITS)]
    patterns[3]["worst_jump_pct"], patterns[3]["worst_band"], patterns[3]["learned_band"] = worst, 23, 7
    return {"corner": corner, "commit": "0123456789ab", "cpu_s": 1500.0, "hop_max_pct": abs(worst),
            "hop_worst_up": 1, "hop_worst_band": 23, "limit_pct": 0.05, "hop_first_max_pct": 0.3,
            "hop_far_max_pct": 0.2, "patterns": patterns}


def test_page_lists_each_corner_in_order():
    text = ring.hop_page([record("slow", 0.1), record("typical", -0.025)], "make hops CORNER=<corner>")
    assert text.index("1. Typical corner") < text.index("2. Slow corner")
    assert "``make hops CORNER=<corner>``" in text
    assert "a ratio of 2.00" in text and "a ratio of 0.50" in text
    assert "     - -0.0250\n     - 23\n     - 7\n     - 0.50" in text
    assert "     - 101.2 to 111.0" in text
    assert text.count("   * - 3\n     - up") == 2


def test_page_refuses_no_records():
    with pytest.raises(ValueError):
        ring.hop_page([], "make hops")


# ------------------------------------------------------------------------------
# Table entries
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("hop, entry", [((0, 1), 0), ((1, 0), 0), ((2, 0), 1), ((1, 1), 1), ((3, 1), 2), ((7, 1), 3),
                                        ((24, 0), 4), ((119, 1), 10), ((15, 1), 11), ((112, 0), 14),
                                        ((31, 1), 15), ((96, 0), 16), ((63, 1), 17), ((64, 0), 17)])
def test_hop_entry_follows_the_logics_table(hop, entry):
    assert ring.hop_entry(*hop) == entry


def test_every_entry_of_patterns_3_to_6_holds_one_hop_each_way():
    groups = ring.entry_groups(ring.EVERY_HOP)
    sizes = sorted(len(group) for group in groups)
    assert len(groups) == 36
    assert sizes == [1] * 30 + [16, 16, 32, 32, 64, 64]


def test_a_hop_with_its_own_entry_jumps_by_its_rounding_alone():
    # pattern 4 up at bands 15 and 47 need 118.75 and 115.29, far apart, but each learns its own code
    found = pattern_ends({(15, 1): (118.75, 0.02), (47, 1): (115.29, 0.01)})
    figures = ring.learned_figures(found)
    assert figures["hop_max_pct"] == pytest.approx(0.005, abs=1e-9)
    assert (figures["hop_worst_band"], figures["hop_worst_learned_band"]) == (15, 15)


def test_a_need_outside_what_the_logic_learns_keeps_the_reset_distance():
    # the hop up from band 3 of a bank whose bit 2 lost its weight needs -95; the entry keeps 113, which jumps far
    found = pattern_ends({(3, 1): (-95.0, 0.01)})
    with pytest.raises(ValueError, match="learns"):
        ring.learned_figures(found)
    figures = ring.learned_figures(found, tables=RESET)
    assert figures["hop_max_pct"] == pytest.approx(0.01 * (113 + 95), rel=1e-6)
    assert figures["hop_worst_band"] in (3, 11)
