# ------------------------------------------------------------------------------
# test_supply.py    supply-step run figures on made-up waves
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from saplock import lock, supply

VDD = 0.7
LEVEL = VDD / 2
T_REF = lock.T_REF
PERIOD = T_REF / 18
RAMP = 2e-12                 # half of each made-up transition, wider than the grid step
GRID = 1e-12
LAG = 50e-12                 # pulse centre after its reference edge
SETTLE = 150e-12             # logic lines move this long after an edge


# ------------------------------------------------------------------------------
# Made-up waves
# ------------------------------------------------------------------------------

def line(time, changes, initial):
    """A line that starts at initial and moves to each (moment, value) with a linear ramp."""
    points = [(time[0], initial)]
    value = initial
    for moment, new in sorted(changes):
        points += [(moment - RAMP, value), (moment + RAMP, new)]
        value = new
    points.append((time[-1], value))
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def pulses(time, centres, width=20e-12):
    changes = []
    for centre in centres:
        changes += [(centre - width / 2, VDD), (centre + width / 2, 0.0)]
    return line(time, changes, 0.0)


def tap(time, rises, periods):
    changes = []
    for rise, period in zip(rises, periods):
        changes += [(rise, VDD), (rise + period / 2, 0.0)]
    return line(time, changes, 0.0)


def bits(time, code_changes, width, initial):
    """Inverted code lines, least significant first."""
    return [line(time, [(moment, 0.0 if (code >> bit) & 1 else VDD) for moment, code in code_changes],
                 0.0 if (initial >> bit) & 1 else VDD) for bit in range(width)]


def made_up_run(errors=None, slower=0.002, edges=60):
    """A recovery with the figures set by hand: release on edge 2, the step 1 ns after edge 8, lost on edge 13,
    three search windows, injection back on edge 25 at band 25 and fine 100, locked on edge 36. The pulse of edge
    k (index into rises) arrives errors[k] late, and the ring's period from pulse 8 on is slower by the fraction
    slower."""
    rises = lock.reference_edges(edges)
    step_edge, ramp = 8, 1e-9
    start = rises[step_edge - 1] + 1e-9
    time = np.arange(0.0, rises[-1] + lock.EDGE, GRID)
    if errors is None:
        errors = np.full(rises.size, 2e-12)
        errors[8:13] = (2 + 3 * np.arange(5)) * 1e-12
        errors[26], errors[27] = 15e-12, -12e-12
        errors[28:] = 1e-12

    # 17 tap rises before each pulse, the last errors[k] after it less a period
    centres = rises + LAG
    tap_rises, tap_periods = [], []
    for index, centre in enumerate(centres):
        period = PERIOD * (1 + slower) if index >= step_edge else PERIOD
        for count in range(17, 0, -1):
            tap_rises.append(centre + errors[index] - count * period)
            tap_periods.append(period)
    tap_rises, tap_periods = np.array(tap_rises), np.array(tap_periods)
    keep = tap_rises > 3 * RAMP
    lost_at = rises[12] + SETTLE
    back = rises[24] + SETTLE
    windows = [(rises[13] + SETTLE, rises[16] + SETTLE), (rises[17] + SETTLE, rises[20] + SETTLE),
               (rises[21] + SETTLE, rises[24] + SETTLE)]
    ring_changes = [(rises[1] + SETTLE, 0.0), (lost_at, VDD)]
    for begin, end in windows:
        ring_changes += [(begin, 0.0), (end, VDD)]
    ring_changes.append((rises[25] + SETTLE, 0.0))

    waves = {
        "time": time,
        "v(xdut.tap_p)": tap(time, tap_rises[keep], tap_periods[keep]),
        "v(xdut.pulse)": pulses(time, centres[centres < time[-1] - 1e-9]),
        "v(lost)": line(time, [(lost_at, VDD), (rises[35] + SETTLE, 0.0)], 0.0),
        "v(locked)": line(time, [(rises[35] + SETTLE, VDD)], 0.0),
        "v(ring_en_b)": line(time, ring_changes, VDD),
        "v(inj_en_b)": line(time, [(lost_at, VDD), (back, 0.0)], 0.0),
    }
    for name, value in zip(supply.BAND, bits(time, [(back, 25)], 7, 24)):
        waves[name] = value
    for name, value in zip(supply.FINE, bits(time, [(lost_at, 128), (back, 100)], 8, 182)):
        waves[name] = value
    plan = {"corner": "typical", "ratio": 18, "band": 24, "fine": 182, "step_mv": -1.0, "step_start": start,
            "step_ramp": ramp, "step_edge": step_edge, "cycles": edges, "vdd": VDD, "rises": rises.tolist()}
    return plan, waves


@pytest.fixture(scope="module")
def run():
    plan, waves = made_up_run()
    return plan, waves, supply.run_figures(plan, waves, neutral=0.0)


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def test_cycles_to_lost_count_from_the_step(run):
    _, _, found = run
    assert found["lost_cycles"] == pytest.approx((20e-9 - 1e-9 + SETTLE) / T_REF)


def test_search_windows_and_end_codes(run):
    _, _, found = run
    assert found["search_windows"] == 3
    assert (found["end_band"], found["end_fine"]) == (25, 100)
    assert found["injection_back_cycles"] == pytest.approx((68e-9 - 1e-9 + SETTLE) / T_REF)


def test_back_within_starts_after_the_last_pulse_outside(run):
    _, _, found = run
    assert found["back_within_cycles"] == pytest.approx((84e-9 - 1e-9) / T_REF)
    assert found["recovered_peak_ps"] == pytest.approx(12.0, abs=0.5)


def test_cycles_to_locked(run):
    _, _, found = run
    assert found["locked_cycles"] == pytest.approx((112e-9 - 1e-9 + SETTLE) / T_REF)


def test_lateness_is_read_at_every_injected_pulse(run):
    plan, _, found = run
    arrival = dict(zip(np.round(found["pulse_cycles"], 6), found["arrival_ps"]))
    rises = np.array(plan["rises"])
    at = {edge: round((rises[edge] - plan["step_start"]) / T_REF, 6) for edge in (3, 10, 26, 27, 40)}
    assert arrival[at[3]] == pytest.approx(2.0, abs=0.01)
    assert arrival[at[10]] == pytest.approx(8.0, abs=0.5)
    assert arrival[at[27]] == pytest.approx(-12.0, abs=0.5)
    assert arrival[at[40]] == pytest.approx(1.0, abs=0.5)
    # no pulse of the search is read, nor a pulse that releases the ring
    assert at[26] not in arrival
    assert len(found["pulse_cycles"]) == (11 - 2) + (59 - 26)
    assert min(found["pulse_cycles"]) == pytest.approx(at[3])


def test_frequency_change_is_negative_for_a_slower_ring(run):
    _, _, found = run
    assert found["freq_change_pct"] == pytest.approx(100 * (1 / 1.002 - 1), rel=1e-3)
    assert found["freq_change_pct_per_mv"] == pytest.approx(-found["freq_change_pct"])
    assert found["freq_code"] == 182
    assert found["freq_cycles_before"] == 3 and found["freq_cycles_after"] == 2


def test_frequency_change_follows_a_faster_ring():
    plan, waves = made_up_run(slower=-0.003)
    found = supply.run_figures(plan, waves, neutral=0.0)
    assert found["freq_change_pct"] == pytest.approx(100 * (1 / 0.997 - 1), rel=1e-3)


def test_late_and_early_misses_are_alike():
    errors = np.full(61, 1e-12)
    errors[8:13] = 2e-12
    errors[26], errors[27] = -15e-12, 12e-12
    plan, waves = made_up_run(errors=errors)
    found = supply.run_figures(plan, waves, neutral=0.0)
    assert found["back_within_cycles"] == pytest.approx((84e-9 - 1e-9) / T_REF)


def test_a_run_cut_before_the_loss_reaches_nothing():
    plan, waves = made_up_run()
    end = np.searchsorted(waves["time"], plan["rises"][11])
    cut = {name: value[:end] for name, value in waves.items()}
    found = supply.run_figures(plan, cut, neutral=0.0)
    for key in ("lost_cycles", "injection_back_cycles", "back_within_cycles", "locked_cycles", "freq_change_pct",
                "recovered_peak_ps"):
        assert found[key] is None
    assert "search_windows" not in found


def test_waves_that_end_before_the_step_fail():
    plan, waves = made_up_run()
    end = np.searchsorted(waves["time"], plan["step_start"])
    with pytest.raises(supply.SupplyError, match="before the step"):
        supply.run_figures(plan, {name: value[:end] for name, value in waves.items()}, neutral=0.0)


def test_a_garbled_pulse_line_fails():
    plan, waves = made_up_run()
    waves = dict(waves)
    waves["v(xdut.pulse)"] = np.zeros_like(waves["time"])
    with pytest.raises(supply.SupplyError, match="lateness"):
        supply.run_figures(plan, waves, neutral=0.0)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def test_back_within_needs_enough_pulses_in_a_row():
    edges = np.arange(10, 40)
    arrivals = np.full(edges.size, 3e-12)
    arrivals[5] = 11e-12
    assert supply.back_within(edges, arrivals, after=9) == 16
    assert supply.back_within(edges, arrivals, after=9, pulses=24) == 16
    assert supply.back_within(edges, arrivals, after=9, pulses=25) is None
    arrivals[5] = -11e-12
    assert supply.back_within(edges, arrivals, after=9) == 16
    arrivals[5] = 10e-12
    assert supply.back_within(edges, arrivals, after=9) == 10


def test_back_within_refuses_a_gap_in_the_pulses():
    edges = np.concatenate([np.arange(10, 20), np.arange(25, 40)])
    with pytest.raises(supply.SupplyError):
        supply.back_within(edges, np.zeros(edges.size), after=9)
    with pytest.raises(ValueError):
        supply.back_within(edges, np.zeros(3), after=9)


def test_frequency_change_sign_and_size():
    assert supply.frequency_change([100e-12] * 3, [101e-12] * 3) == pytest.approx(100 * (100 / 101 - 1))
    assert supply.frequency_change([101e-12] * 3, [100e-12] * 3) == pytest.approx(1.0)
    with pytest.raises(supply.SupplyError):
        supply.frequency_change([100e-12], [101e-12] * 3)
    with pytest.raises(supply.SupplyError):
        supply.frequency_change([100e-12, -1.0], [101e-12] * 3)


def test_search_counts_the_starts_until_injection_returns():
    time = np.arange(0.0, 40e-9, GRID)
    ring = line(time, [(5e-9, VDD), (10e-9, 0.0), (20e-9, VDD), (24e-9, 0.0), (28e-9, VDD), (34e-9, 0.0)], 0.0)
    injection = line(time, [(5e-9, VDD), (30e-9, 0.0)], 0.0)
    assert supply.search(time, ring, injection, 4e-9, LEVEL) == (2, pytest.approx(30e-9, abs=1e-13))
    assert supply.search(time, ring, line(time, [(5e-9, VDD)], 0.0), 4e-9, LEVEL) == (3, None)


def test_stimulus_sets_the_step():
    rises = lock.reference_edges(30)
    text = supply.stimulus(rises, VDD, -3.0, supply.step_start(rises))
    assert ".param step_size=-0.003 step_start=8.7e-08 step_ramp=1e-09" in text
    assert f"tstop={rises[-1] + lock.EDGE:.9g}" in text
    with pytest.raises(supply.SupplyError):
        supply.stimulus(rises, VDD, 0.0, supply.step_start(rises))
    with pytest.raises(supply.SupplyError):
        supply.stimulus(rises, VDD, -1.0, rises[-1] + 1e-9)


def test_step_names():
    assert supply.step_name("typical", -1.0) == "typical_step_m1mv"
    assert supply.step_name("typical", 3.0) == "typical_step_p3mv"


def test_load_reads_partial_waves_and_fails_without_them(tmp_path):
    with pytest.raises(supply.SupplyError, match="plan"):
        supply.load(tmp_path)
    (tmp_path / "plan.json").write_text(json.dumps({"vdd": VDD}))
    with pytest.raises(supply.SupplyError):
        supply.load(tmp_path)
    names = supply.NEEDED
    row = " ".join(["1e-9"] + ["0.35"] * (len(names) - 1))
    (tmp_path / "partial.dat").write_text(" ".join(names) + "\n" + row + "\n" + row.replace("1e-9", "2e-9") + "\n")
    _, waves, partial = supply.load(tmp_path)
    assert partial and waves["time"].tolist() == [1e-9, 2e-9]
    (tmp_path / "waves.dat").write_text(" ".join(names[:-1]) + "\n" + " ".join(row.split()[:-1]) + "\n")
    with pytest.raises(supply.SupplyError, match="no v"):
        supply.load(tmp_path)
    (tmp_path / "waves.dat").write_text(" ".join(names) + "\n" + row + " 0.1\n")
    with pytest.raises(supply.SupplyError):
        supply.load(tmp_path)


def test_page_names_its_generator_and_unreached_figures(run):
    _, _, found = run
    other = dict(found, step_mv=-3.0, locked_cycles=None, partial=True)
    found = dict(found, commit="abc1234")
    text = supply.page({"build/a": found, "build/b": other}, "python3 -m saplock supply-step --read", "model.json")
    assert supply.GENERATOR in text and "abc1234" in text and "not recorded" in text
    assert "not reached" in text and "partial" in text
    assert text.index("build/a") < text.index("build/b")


def test_load_fails_on_an_aborted_run(tmp_path):
    names = supply.NEEDED
    row = " ".join(["1e-9"] + ["0.35"] * (len(names) - 1))
    (tmp_path / "plan.json").write_text(json.dumps({"vdd": VDD}))
    (tmp_path / "partial.dat").write_text(" ".join(names) + "\n" + row + "\n")
    (tmp_path / "waves.log").write_text("Doing analysis\nTimestep too small; time = 1e-7\nngspice-45 done\n")
    with pytest.raises(supply.SupplyError, match="Timestep too small"):
        supply.load(tmp_path)
