# ------------------------------------------------------------------------------
# test_sense.py    known answers for the correction sensor bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from saplock import sense, spice

PS = 1e-12
PERIOD = 220 * PS
NEUTRAL = -4 * PS


def curve(delays, neutral=NEUTRAL, period=PERIOD, height=5 * PS):
    """A correction with stable points at neutral and half a cycle later, unstable ones between."""
    return height * np.sin(4 * np.pi * (np.asarray(delays) - neutral) / period)


def grid(step=1.5 * PS, points=13, neutral=NEUTRAL):
    coarse = np.arange(16) * PERIOD / 16
    close = neutral + step * (np.arange(points) - (points - 1) / 2)
    return np.concatenate([coarse, close % PERIOD])


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_code_bits_are_least_significant_first():
    assert sense.code_bits(20, 7) == [0, 0, 1, 0, 1, 0, 0]
    assert sense.code_bits(128, 8) == [0, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 128, 2.5, "3", True])
def test_code_bits_refuses_bad_codes(code):
    with pytest.raises(ValueError):
        sense.code_bits(code, 7)


def test_reference_source_is_inverted_and_stays_high_for_its_time():
    line = sense.reference_source([1e-9], 0.7, edge=20 * PS, high=0.5e-9)
    values = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()]
    times, volts = values[0::2], values[1::2]
    assert line.startswith("Vsrc_ref src_ref 0 PWL(")
    assert volts == [0.7, 0.7, 0.0, 0.0, 0.7]
    assert times == pytest.approx([0, 0.99e-9, 1.01e-9, 1.49e-9, 1.51e-9])


def test_reference_source_refuses_overlapping_edges():
    with pytest.raises(ValueError):
        sense.reference_source([1e-9, 1.2e-9], 0.7, high=0.5e-9)


def test_stimulus_sets_codes_and_the_bare_ring():
    text = sense.stimulus(20, 128, [], 5e-9, 0.7, sensed=False)
    assert ".param band2=1" in text and ".param band4=1" in text and ".param band0=0" in text
    assert ".param fine7=1" in text and "sensed=0" in text and "t_stop=5e-09" in text


# ------------------------------------------------------------------------------
# Threshold offsets
# ------------------------------------------------------------------------------

BLOCK = """.subckt block a b vdd vss
Nn1 a b vss vss nmos_lvt l=20n nfin=1 ; first
Np1 a b vdd vdd pmos_lvt l=20n nfin=2
Ca a vss {1f*cap_scale}
.ends block
"""


def test_offsets_go_on_every_transistor_and_keep_comments():
    text = sense.with_offsets(BLOCK, 3)
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert all(" delvtrand=" in line for line in lines)
    assert lines[0].endswith("; first")
    assert "delvtrand" not in text.split("Ca ")[1]
    draws = np.random.default_rng(3).normal(0.0, sense.SIGMA_VT, 2)
    assert f"delvtrand={draws[1]:.6f}" in lines[1]


def test_offsets_depend_on_the_seed_only():
    assert sense.with_offsets(BLOCK, 1) == sense.with_offsets(BLOCK, 1)
    assert sense.with_offsets(BLOCK, 1) != sense.with_offsets(BLOCK, 2)


def test_offsets_refuse_a_block_without_transistors():
    with pytest.raises(ValueError):
        sense.with_offsets(".subckt empty a\nRa a 0 1k\n.ends\n", 0)


# ------------------------------------------------------------------------------
# Neutral point and decision zero
# ------------------------------------------------------------------------------

def test_neutral_is_the_tap_p_point_not_the_tap_n_one():
    delays = grid()
    assert sense.tap_p_neutral(delays, curve(delays), PERIOD) == pytest.approx(NEUTRAL, abs=0.05 * PS)
    order = np.argsort(-delays)
    assert sense.tap_p_neutral(delays[order], curve(delays)[order], PERIOD) == pytest.approx(NEUTRAL, abs=0.05 * PS)
    assert len(sense.stable_points(delays, curve(delays), PERIOD)) == 2


def test_neutral_refuses_a_curve_without_a_stable_point_near_tap_p():
    delays = grid()
    with pytest.raises(ValueError):
        sense.tap_p_neutral(delays, curve(delays, neutral=PERIOD / 4 + 10 * PS, period=2 * PERIOD), PERIOD)
    with pytest.raises(ValueError):
        sense.tap_p_neutral(delays, np.abs(curve(delays)) + PS, PERIOD)


def test_decision_zero_finds_the_turn_and_its_sign():
    delays = grid()
    zero = NEUTRAL + 2 * PS
    offset = sense.centred(delays, zero, PERIOD)
    leads = (offset < 0).astype(int)
    found = sense.decision_zero(delays, leads, NEUTRAL, PERIOD, reach=10 * PS)
    assert found == pytest.approx(zero, abs=0.75 * PS)
    assert found - NEUTRAL > 1 * PS
    with pytest.raises(ValueError):
        sense.decision_zero(delays, 1 - leads, NEUTRAL, PERIOD, reach=10 * PS)


def test_decision_zero_refuses_non_logic_values():
    delays = grid()
    with pytest.raises(ValueError):
        sense.decision_zero(delays, np.full(delays.size, 0.5), NEUTRAL, PERIOD)


def test_analog_zero_is_interpolated():
    delays = grid()
    difference = 0.03 * (sense.centred(delays, NEUTRAL - 1.7 * PS, PERIOD) / PS)
    assert sense.analog_zero(delays, difference, NEUTRAL, PERIOD, 10 * PS) == pytest.approx(NEUTRAL - 1.7 * PS, abs=1e-15)
    with pytest.raises(ValueError):
        sense.analog_zero(delays, -difference, NEUTRAL, PERIOD, 10 * PS)


def test_sign_errors_counts_wrong_decisions_outside_the_skew():
    delays = grid()
    shifts = curve(delays)
    offset = sense.centred(delays, NEUTRAL, PERIOD)
    leads = (shifts < 0).astype(int)
    errors, span, early, late = sense.sign_errors(delays, shifts, leads, NEUTRAL, NEUTRAL, PERIOD)
    assert errors == 0 and span > 10
    assert early < 0 < late
    wrong = leads.copy()
    wrong[np.argmin(np.abs(offset - 7 * PS))] ^= 1
    assert sense.sign_errors(delays, shifts, wrong, NEUTRAL, NEUTRAL, PERIOD)[0] == 1

    # points between the neutral point and the decision zero are not counted
    zero = NEUTRAL + 2 * PS
    skewed = (sense.centred(delays, zero, PERIOD) < 0).astype(int)
    inside = (offset > 0) & (offset < 2 * PS)
    assert inside.any()
    assert sense.sign_errors(delays, shifts, skewed, NEUTRAL, zero, PERIOD)[0] == 0


def test_second_point_reads_the_leads_around_it():
    delays = grid()
    shifts = curve(delays)
    leads = (sense.centred(delays, NEUTRAL, PERIOD) < 0).astype(int)
    other = sense.second_point(delays, shifts, leads, NEUTRAL, PERIOD, reach=30 * PS)
    assert other["delay"] == pytest.approx(NEUTRAL + PERIOD / 2, abs=0.5 * PS)
    assert set(other["early_leads"]) == {0} and set(other["late_leads"]) == {1}


@pytest.mark.parametrize("bad", [[1.0], [np.nan, 1.0], [[1.0, 2.0]]])
def test_helpers_refuse_garbled_lists(bad):
    with pytest.raises(ValueError):
        sense.stable_points(bad, bad, PERIOD)


# ------------------------------------------------------------------------------
# Waveform reading
# ------------------------------------------------------------------------------

def test_decisions_read_each_hold():
    time = np.linspace(0, 3e-9, 3001)
    up, down = np.array([0.5e-9, 1.5e-9]), np.array([0.54e-9, 1.54e-9])
    lead = np.where(time < 1.6e-9, 0.7, 0.0)
    assert sense.decisions(time, lead, up, down, 0.7).tolist() == [1, 0]
    assert sense.decisions(time, 0.7 - lead, up, down, 0.7).tolist() == [0, 1]


def test_decisions_refuse_a_lead_that_does_not_hold():
    time = np.linspace(0, 3e-9, 3001)
    up, down = np.array([0.5e-9, 1.5e-9]), np.array([0.54e-9, 1.54e-9])
    with pytest.raises(spice.SimulationError):
        sense.decisions(time, np.full(time.size, 0.35), up, down, 0.7)
    moving = np.where(time < 1.0e-9, 0.7, 0.0)
    with pytest.raises(spice.SimulationError):
        sense.decisions(time, moving, up, down, 0.7)


def test_pulse_edges_refuse_half_pulses():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(spice.SimulationError):
        sense.pulse_edges(time, np.where(time > 0.5e-9, 0.7, 0.0), 0.35)


def test_sensor_power_charges_once_a_reference_cycle():
    time = np.linspace(0, 10e-9, 100001)
    up = np.array([2e-9, 4e-9, 6e-9, 8e-9])
    current = np.full(time.size, -1e-6)
    for start in up:
        current[(time >= start) & (time < start + 0.1e-9)] -= 10e-6
    power, idle = sense.sensor_power({"time": time, "i(vsense)": current}, up, up + 40 * PS, 0.7, (0.5e-9, 1.5e-9))
    assert idle == pytest.approx(0.7e-6, rel=1e-3)
    assert power == pytest.approx(0.7 * (1e-6 + 1e-15 * 250e6), rel=1e-2)


def test_fitted_neutral_averages_scatter():
    delays = grid(step=1 * PS, points=15)
    slope = 0.3
    shifts = slope * sense.centred(delays, NEUTRAL, PERIOD)
    scatter = np.where(np.arange(delays.size) % 2, 0.2 * PS, -0.2 * PS)
    found = sense.fitted_neutral(delays, shifts + scatter, NEUTRAL + 1 * PS, PERIOD, 6 * PS)
    assert found == pytest.approx(NEUTRAL, abs=0.15 * PS)
    with pytest.raises(ValueError):
        sense.fitted_neutral(delays, -shifts, NEUTRAL, PERIOD, 6 * PS)
    with pytest.raises(ValueError):
        sense.fitted_neutral(delays, shifts, NEUTRAL + PERIOD / 2 + 20 * PS, PERIOD, 1 * PS)


@pytest.mark.parametrize("skew", [2.5 * PS, -2.5 * PS])
def test_figures_give_the_skew_with_its_sign(skew):
    delays = grid(step=1 * PS, points=15, neutral=NEUTRAL + 0.3 * PS)
    zero = NEUTRAL + skew
    point = {"delays": delays, "shifts": curve(delays),
             "leads": (sense.centred(delays, zero, PERIOD) < 0).astype(int),
             "difference": 0.03 * np.sin(2 * np.pi * (delays - zero) / PERIOD)}
    result, _ = sense.figures([point], PERIOD, reach=7.5 * PS)
    assert result["neutral_ps"] == pytest.approx(-4, abs=0.1)
    assert result["sense_skew_ps"] == pytest.approx(skew / PS, abs=0.5)
    assert result["analog_skew_ps"] == pytest.approx(skew / PS, abs=0.05)
    assert result["sign_errors"] == 0
    assert result["second_early_leads"].strip("0") == "" and result["second_late_leads"].strip("1") == ""


def test_figures_refuse_a_sensor_that_never_turns():
    delays = grid(step=1 * PS, points=15)
    point = {"delays": delays, "shifts": curve(delays), "leads": np.zeros(delays.size, int),
             "difference": np.full(delays.size, 0.01)}
    with pytest.raises(spice.SimulationError):
        sense.figures([point], PERIOD, reach=7.5 * PS)


def test_the_cells_lose_their_own_sensor_only():
    cells = ".subckt ring a b\nRa a b 1k\n.ends ring\n" + sense.BLOCK.read_text() + ".subckt pulser c\nRc c 0 1k\n.ends pulser\n"
    text = sense.without_block(cells)
    assert ".subckt corr_sense" not in text.lower() and "Nia" not in text
    assert ".subckt ring" in text and ".subckt pulser" in text and ".ends pulser" in text


def test_figures_take_decisions_from_the_decided_sweeps_only():
    delays = grid(step=1 * PS, points=15, neutral=NEUTRAL + 0.3 * PS)
    coarse_delays, close_delays = delays[:16], delays[16:]

    def sweep(where, zero):
        return {"delays": where, "shifts": curve(where),
                "leads": (sense.centred(where, zero, PERIOD) < 0).astype(int),
                "difference": 0.03 * np.sin(2 * np.pi * (where - zero) / PERIOD)}

    # the coarse sweep comes from a sensor whose zero lies 6 ps later
    coarse, close = sweep(coarse_delays, NEUTRAL + 6 * PS), sweep(close_delays, NEUTRAL - 2.5 * PS)
    result, _ = sense.figures([coarse, close], PERIOD, reach=7.5 * PS, decided=[close])
    assert result["sense_skew_ps"] == pytest.approx(-2.5, abs=0.5)
    assert result["sign_errors"] == 0


# ------------------------------------------------------------------------------
# Band step, pulse grid and seed spread
# ------------------------------------------------------------------------------

def test_nearest_band_steps_towards_the_target_period():
    target = 1 / sense.TARGET
    assert sense.nearest_band(23, target, 3.4 * PS) == 23
    assert sense.nearest_band(23, target - 7 * PS, 3.4 * PS) == 25
    assert sense.nearest_band(23, target + 7 * PS, 3.4 * PS) == 21
    assert sense.nearest_band(2, target + 40 * PS, 3.4 * PS) == 0
    with pytest.raises(ValueError):
        sense.nearest_band(23, target, -3.4 * PS)


def test_near_points_sit_around_the_neutral_point():
    fractions, reach = sense.near_points(NEUTRAL, PERIOD, (-7, -1, 0, 1, 3))
    assert np.array(fractions) * PERIOD == pytest.approx(NEUTRAL + np.array([-7, -1, 0, 1, 3]) * PS)
    assert reach == pytest.approx(7.5 * PS)
    assert sense.near_points(NEUTRAL, PERIOD, (3, 0, -1, 1, -2))[1] == pytest.approx(3.5 * PS)


@pytest.mark.parametrize("offsets", [(0, 1, 2, 3), (-3, -2, -1, 0), (-1, 0, 1), (-1, -1, 0, 1, 2)])
def test_near_points_refuse_a_one_sided_or_short_grid(offsets):
    with pytest.raises(ValueError):
        sense.near_points(NEUTRAL, PERIOD, offsets)


def test_seed_spread_measures_the_worst_from_the_nominal():
    spread = sense.seed_spread([0.5, -2.0, 1.2], -1.0)
    assert spread["seed_worst"] == 2 and spread["seed_from_nominal_ps"] == pytest.approx(2.2)
    spread = sense.seed_spread([1.2, -2.0, 0.5], 1.0)
    assert spread["seed_worst"] == 1 and spread["seed_from_nominal_ps"] == pytest.approx(-3.0)
    assert spread["seed_skew_min_ps"] == -2.0 and spread["seed_skew_max_ps"] == 1.2
    assert sense.seed_spread([1.2, -2.0, 0.5], 1.0, seeds=[0, 3, 5])["seed_worst"] == 3
    with pytest.raises(ValueError):
        sense.seed_spread([1.2, -2.0], 1.0, seeds=[0])
    with pytest.raises(ValueError):
        sense.seed_spread([], 0.0)
    with pytest.raises(ValueError):
        sense.seed_spread([np.nan, 1.0], 0.0)


def test_bench_refuses_a_netlist_without_the_sensor(tmp_path):
    block = tmp_path / "other.sp"
    block.write_text(".subckt other a b\nRa a b 1k\n.ends other\n")
    setup = spice.Setup("typical", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(spice.SimulationError):
        sense.Bench(setup, block=block)


def test_sensor_pairs_are_built_of_separate_single_fins():
    text = sense.BLOCK.read_text()
    for gate, drain in (("tap_p", "a"), ("tap_n", "b")):
        pair = [line for line in text.splitlines()
                if line.startswith("N") and line.split()[1:4] == [drain, gate, "tail"]]
        assert len(pair) == 4 and all("nfin=1 " in line + " " for line in pair)
    for gate, drain in (("a", "xa"), ("b", "xb")):
        pair = [line for line in text.splitlines()
                if line.startswith("N") and line.split()[1:4] == [drain, gate, "sum"]]
        assert len(pair) == 4 and all("nfin=1 " in line + " " for line in pair)


# ------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------

def lead_wave(falls, turns, vdd=0.7, edge=10 * PS):
    """lead starting low and crossing mid-rail at each time in turns, alternately up and down."""
    time = np.arange(0, 4e-9, 0.5 * PS)
    lead = np.zeros(time.size)
    high = False
    for turn in turns:
        high = not high
        ramp = np.clip((time - turn) / edge + 0.5, 0, 1)
        lead = np.where(time >= turn - edge / 2, vdd * ramp if high else vdd * (1 - ramp), lead)
    return time, lead


def test_decision_times_run_from_the_latest_pulse_fall():
    falls = np.array([1.0e-9, 2.0e-9, 3.0e-9])
    time, lead = lead_wave(falls, [1.0e-9 + 60 * PS, 3.0e-9 + 95 * PS])
    times, directions = sense.decision_times(time, lead, falls, 0.35)
    assert times / PS == pytest.approx([60, 95], abs=0.5)
    assert directions.tolist() == [1, 0]


def test_decision_times_leave_out_turns_before_the_first_pulse():
    falls = np.array([2.0e-9])
    time, lead = lead_wave(falls, [0.5e-9, 2.0e-9 + 40 * PS])
    times, directions = sense.decision_times(time, lead, falls, 0.35)
    assert times / PS == pytest.approx([40], abs=0.5) and directions.tolist() == [0]


@pytest.mark.parametrize("times, directions", [([60 * PS, 95 * PS], [1, 0]), ([95 * PS, 60 * PS], [0, 1])])
def test_decision_figure_takes_the_worst_in_either_order(times, directions):
    worst, met = sense.decision_figure(times, directions, limit=150 * PS)
    assert worst == pytest.approx(95 * PS) and met
    assert sense.decision_figure(times, directions, limit=80 * PS) == (pytest.approx(95 * PS), False)


def test_decision_figure_fails_the_slow_latch_of_a_drained_window():
    assert not sense.decision_figure([60 * PS, 416 * PS], [1, 0])[1]
    assert sense.DECISION_LIMIT == pytest.approx(150 * PS)


@pytest.mark.parametrize("times, directions", [([], []), ([60 * PS, 70 * PS], [1, 1]), ([60 * PS], [0]),
                                               ([np.nan, 60 * PS], [1, 0]), ([0.0, 60 * PS], [1, 0]),
                                               ([60 * PS, 70 * PS], [1, 2]), ([60 * PS], [1, 0])])
def test_decision_figure_refuses_a_lead_that_never_turned_both_ways(times, directions):
    with pytest.raises(ValueError):
        sense.decision_figure(times, directions)


def test_decision_times_refuse_missing_inputs():
    time, lead = lead_wave([1e-9], [1.05e-9])
    with pytest.raises(ValueError):
        sense.decision_times(time, lead, [], 0.35)
    with pytest.raises(ValueError):
        sense.decision_times(time, lead[:-1], [1e-9], 0.35)
    with pytest.raises(ValueError):
        sense.decision_times(time, np.where(time > 2e-9, np.nan, lead), [1e-9], 0.35)


def test_decision_report_raises_on_a_sweep_without_both_turns():
    sweep = {"settle": np.array([50 * PS, 70 * PS]), "directions": np.array([1, 1])}
    with pytest.raises(spice.SimulationError):
        sense.decision_report([sweep])
    other = {"settle": np.array([160 * PS]), "directions": np.array([0])}
    report = sense.decision_report([sweep, other])
    assert report["lead_settle_ps"] == pytest.approx(160) and report["lead_settle_met"] == 0
    assert report["lead_settle_limit_ps"] == pytest.approx(150)


@pytest.mark.parametrize("ratio", [11, 19, 15.5, True])
def test_bench_refuses_a_ratio_outside_the_range(tmp_path, ratio):
    setup = spice.Setup("typical", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ValueError):
        sense.Bench(setup, ratio=ratio)


@pytest.mark.parametrize("held", [3 * PS, -1 * PS])
def test_hold_band_is_the_rising_flip_less_the_falling_one(held):
    delays = NEUTRAL + np.arange(-6, 7) * PS
    rising = {"delays": delays, "leads": (delays < NEUTRAL + held / 2).astype(int)}
    falling = {"delays": delays[::-1], "leads": (delays[::-1] < NEUTRAL - held / 2).astype(int)}
    band = sense.hold_band(rising, falling, NEUTRAL, PERIOD, 7 * PS)
    assert band["sense_hysteresis_ps"] == pytest.approx(held / PS, abs=0.01)
    assert band["sense_zero_falling_ps"] == pytest.approx((NEUTRAL - held / 2) / PS, abs=0.51)


def test_hold_band_refuses_a_sweep_that_never_flips():
    delays = NEUTRAL + np.arange(-6, 7) * PS
    rising = {"delays": delays, "leads": (delays < NEUTRAL).astype(int)}
    falling = {"delays": delays[::-1], "leads": np.zeros(delays.size, int)}
    with pytest.raises(spice.SimulationError):
        sense.hold_band(rising, falling, NEUTRAL, PERIOD, 7 * PS)


def test_a_run_stopped_by_the_time_step_is_made_once_more_on_a_shorter_step(tmp_path, monkeypatch):
    bench = sense.Bench.__new__(sense.Bench)
    bench.cells, bench.vdd = None, 0.7
    calls = []

    class Done:
        def waves(self):
            return {"time": np.zeros(2)}

    def run_bench(cells, deck, name, text, parents=()):
        calls.append((name, "t_step=1e-12" in text))
        if len(calls) == 1:
            raise spice.SimulationError("waves: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-8")
        return Done()

    monkeypatch.setattr(sense.spice, "run_bench", run_bench)
    bench.run("fast_cycle", 20, [3e-9], 5e-9)
    assert calls == [("fast_cycle", False), ("fast_cycle_retry", True)]

    def broken(cells, deck, name, text, parents=()):
        raise spice.SimulationError("waves: ngspice: Error: unknown subckt")

    monkeypatch.setattr(sense.spice, "run_bench", broken)
    with pytest.raises(spice.SimulationError):
        bench.run("fast_cycle", 20, [3e-9], 5e-9)


# ------------------------------------------------------------------------------
# Decision time over the corners
# ------------------------------------------------------------------------------

def test_decision_table_known_answer_and_slowest_in_either_order():
    cases = [("slow", 12), ("fast", 18)]
    for first, second in ((92.3, 34.6), (34.6, 92.3)):
        table = sense.decision_table({cases[0]: first, cases[1]: second}, cases)
        assert table["limit_ps"] == pytest.approx(150.0)
        assert table["slowest"] == (cases[0] if first > second else cases[1])
        assert table["misses"] == []
    # 2 times 92.3 ps is over the limit, which a factor of 2 in the reading would show
    table = sense.decision_table({cases[0]: 184.6, cases[1]: 34.6}, cases)
    assert table["misses"] == [("slow", 12)]


def test_decision_table_counts_a_run_without_a_time_as_a_miss():
    cases = [("slow_wire2", 12), ("typical", 18)]
    table = sense.decision_table({cases[0]: "lead never turns", cases[1]: 43.7}, cases)
    assert table["misses"] == [("slow_wire2", 12)]
    assert table["slowest"] == ("typical", 18)
    lines = sense.decision_lines(table)
    assert "no decision time: lead never turns" in lines[0]
    assert lines[-1].startswith("1 of 2 cases within 150 ps")


@pytest.mark.parametrize("found, message", [
    ({}, "no decision time"),
    ({("slow", 12): float("nan")}, "finite"),
    ({("slow", 12): -5.0}, "positive"),
    ({("slow", 12): None}, "must be a number"),
    ({("slow", 12): True}, "must be a number"),
])
def test_decision_table_refuses_missing_or_garbled_times(found, message):
    with pytest.raises(ValueError, match=message):
        sense.decision_table(found, [("slow", 12)])


def test_decision_table_needs_a_case():
    with pytest.raises(ValueError, match="no case"):
        sense.decision_table({}, [])
