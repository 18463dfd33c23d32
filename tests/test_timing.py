# ------------------------------------------------------------------------------
# test_timing.py    helpers of the timing-path benches
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from saplock import spice, timing


# ------------------------------------------------------------------------------
# Divider code
# ------------------------------------------------------------------------------

def test_ratio_bits_least_significant_first():
    assert timing.ratio_bits(12) == [0, 0, 1, 1, 0]
    assert timing.ratio_bits(18) == [0, 1, 0, 0, 1]
    assert timing.ratio_bits(13) == [1, 0, 1, 1, 0]


@pytest.mark.parametrize("bad", [11, 19, 0, 16.0, "16", True, None])
def test_ratio_bits_refuses_other_ratios(bad):
    with pytest.raises(ValueError):
        timing.ratio_bits(bad)


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

def test_pulse_widths_pair_each_rise_with_next_fall():
    rises = [1.0e-9, 5.0e-9]
    falls = [0.5e-9, 1.03e-9, 5.04e-9]
    assert timing.pulse_widths(rises, falls) == pytest.approx([30e-12, 40e-12])


def test_pulse_widths_refuse_missing_edges():
    with pytest.raises(ValueError):
        timing.pulse_widths([], [1e-9])
    with pytest.raises(ValueError):
        timing.pulse_widths([2e-9], [1e-9])


# ------------------------------------------------------------------------------
# Divider edge counts
# ------------------------------------------------------------------------------

def _clock(count, period=0.25e-9, first=1.0e-9):
    return first + period * np.arange(count)


def test_edge_counts_start_at_first_clock_after_release():
    # The first clock edge after the release is edge 0, so a divider by 16
    # whose output follows edge 16 and then edge 32 reads [16, 32]
    clock = _clock(60)
    start = clock[3] - 0.1e-9
    output = [clock[3 + 16] + 40e-12, clock[3 + 32] + 40e-12]
    counts, delays = timing.edge_counts(clock, output, start)
    assert list(counts) == [16, 32]
    assert delays == pytest.approx([40e-12, 40e-12])


def test_edge_counts_see_one_edge_short():
    clock = _clock(40)
    counts, _ = timing.edge_counts(clock, [clock[15] + 30e-12], clock[0] - 1e-12)
    assert list(counts) == [15]


def test_edge_counts_refuse_empty_inputs():
    with pytest.raises(ValueError):
        timing.edge_counts(_clock(5), [2e-9], 10e-9)
    with pytest.raises(ValueError):
        timing.edge_counts(_clock(5), [0.5e-9], 0.0)


# ------------------------------------------------------------------------------
# Detector zero
# ------------------------------------------------------------------------------

def test_lead_zero_midway_between_samples():
    assert timing.lead_zero([-2, -1, 0, 1, 2], [0, 0, 1, 1, 1]) == pytest.approx(-0.5)
    assert timing.lead_zero([-2, -1, 0, 1, 2], [0, 0, 0, 1, 1]) == pytest.approx(0.5)


def test_lead_zero_ignores_sample_order():
    assert timing.lead_zero([2, -1, 1, -2, 0], [1, 0, 1, 0, 1]) == pytest.approx(-0.5)


@pytest.mark.parametrize("leads", [
    [1, 1, 0, 0, 0],
    [0, 1, 0, 1, 1],
    [0, 0, 0, 0, 0],
    [0, 0, 2, 1, 1],
])
def test_lead_zero_refuses_bad_curves(leads):
    with pytest.raises(ValueError):
        timing.lead_zero([-2, -1, 0, 1, 2], leads)


def test_lead_zero_refuses_garbled_input():
    with pytest.raises(ValueError):
        timing.lead_zero([-1, 0, 1], [0, 1])
    with pytest.raises(ValueError):
        timing.lead_zero([0, 0, 1], [0, 1, 1])


# ------------------------------------------------------------------------------
# Window flag
# ------------------------------------------------------------------------------

# Late edge between 40 and 60 ps, early edge between 20 and 40 ps
WINDOW_OFFSETS = [20, 40, 60, 80, -20, -40, -60, 0]
WINDOW_FLAGS = [0, 0, 1, 1, 0, 1, 1, 0]


def test_window_brackets_known_answer():
    brackets = timing.window_brackets(WINDOW_OFFSETS, WINDOW_FLAGS)
    assert brackets["late"] == pytest.approx((40, 60))
    assert brackets["early"] == pytest.approx((20, 40))


def test_window_figures_are_midpoints_and_positive():
    figures = timing.window_figures(WINDOW_OFFSETS, WINDOW_FLAGS)
    assert figures["window_late_ps"] == pytest.approx(50)
    assert figures["window_early_ps"] == pytest.approx(30)
    assert figures["window_step_ps"] == pytest.approx(20)


def test_window_figures_ignore_sample_order():
    order = [5, 2, 7, 0, 3, 6, 1, 4]
    figures = timing.window_figures([WINDOW_OFFSETS[k] for k in order], [WINDOW_FLAGS[k] for k in order])
    assert figures["window_late_ps"] == pytest.approx(50)
    assert figures["window_early_ps"] == pytest.approx(30)


def test_window_step_is_the_wider_bracket_on_either_side():
    late_wide = timing.window_figures([10, 30, -10, -15], [0, 1, 0, 1])
    early_wide = timing.window_figures([10, 15, -10, -30], [0, 1, 0, 1])
    assert late_wide["window_step_ps"] == pytest.approx(20)
    assert early_wide["window_step_ps"] == pytest.approx(20)
    assert late_wide["window_late_ps"] == pytest.approx(20) and late_wide["window_early_ps"] == pytest.approx(12.5)
    assert early_wide["window_late_ps"] == pytest.approx(12.5) and early_wide["window_early_ps"] == pytest.approx(20)


@pytest.mark.parametrize("flags", [
    [0, 0, 0, 0, 0, 1, 1, 0],
    [0, 0, 1, 1, 0, 0, 0, 0],
    [0, 0, 0, 0, 0, 0, 0, 0],
])
def test_window_refuses_a_flag_that_never_rises(flags):
    with pytest.raises(ValueError, match="never rises"):
        timing.window_figures(WINDOW_OFFSETS, flags)


@pytest.mark.parametrize("flags", [
    [0, 1, 0, 1, 0, 1, 1, 0],
    [1, 1, 1, 1, 0, 1, 1, 1],
    [0, 0, 1, 1, 1, 1, 1, 1],
    [0, 0, 1, 0, 0, 1, 1, 0],
])
def test_window_refuses_a_flag_that_does_not_step_once(flags):
    with pytest.raises(ValueError):
        timing.window_figures(WINDOW_OFFSETS, flags)


def test_window_refuses_garbled_input():
    with pytest.raises(ValueError):
        timing.window_figures(WINDOW_OFFSETS, WINDOW_FLAGS[:-1])
    with pytest.raises(ValueError):
        timing.window_figures(WINDOW_OFFSETS, [0, 0, 2, 1, 0, 1, 1, 0])
    with pytest.raises(ValueError):
        timing.window_figures([20, 40, 60, 80, -20, -40, float("nan"), 0], WINDOW_FLAGS)
    with pytest.raises(ValueError):
        timing.window_figures([20, 40, 60, 60, -20, -40, -60, 0], WINDOW_FLAGS)
    with pytest.raises(ValueError):
        timing.window_figures([], [])
    with pytest.raises(ValueError):
        timing.window_figures(["a"] * 8, WINDOW_FLAGS)


def test_window_points_split_each_bracket_evenly():
    points = timing.window_points({"late": (40.0, 70.0), "early": (20.0, 50.0)}, 2)
    assert points == pytest.approx([50, -30, 60, -40])


@pytest.mark.parametrize("count", [0, -1, 2.0, True, None])
def test_window_points_refuse_a_bad_count(count):
    with pytest.raises(ValueError):
        timing.window_points({"late": (40.0, 70.0), "early": (20.0, 50.0)}, count)


def _stalling_run(stalls, message="doAnalyses: TRAN:  Timestep too small; time = 1e-08"):
    """A stand-in for timing._run that stalls a given number of times and records the steps asked for."""
    steps = []

    def run(setup, bench, name, stimulus, parents=()):
        steps.append(float(stimulus.split(".param tmax=", 1)[1].split()[0]))
        if len(steps) <= stalls:
            raise spice.SimulationError(f"{name}: ngspice: {message}")
        return {"time": np.array([0.0])}
    return run, steps


def test_a_stalled_detector_run_is_repeated_at_a_shorter_step(monkeypatch):
    run, steps = _stalling_run(2)
    monkeypatch.setattr(timing, "_run", run)
    _, stalls = timing._run_detector(None, "detector", [], 1e-9, 3e-12)
    assert stalls == 2
    assert steps == pytest.approx([3e-12, 2.7e-12, 2.43e-12])


def test_a_detector_run_that_keeps_stalling_or_fails_otherwise_fails(monkeypatch):
    run, steps = _stalling_run(3)
    monkeypatch.setattr(timing, "_run", run)
    with pytest.raises(spice.SimulationError):
        timing._run_detector(None, "detector", [], 1e-9, 3e-12)
    assert len(steps) == 3
    run, steps = _stalling_run(1, message="Error: unknown subckt detector")
    monkeypatch.setattr(timing, "_run", run)
    with pytest.raises(spice.SimulationError):
        timing._run_detector(None, "detector", [], 1e-9, 3e-12)
    assert len(steps) == 1


def test_window_run_refuses_offsets_that_reach_the_next_pair(tmp_path):
    setup = spice.Setup("typical", tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(ValueError):
        timing.window_run(setup, [20, -400], "window")


# ------------------------------------------------------------------------------
# Logic levels
# ------------------------------------------------------------------------------

def test_logic_level_reads_rails():
    assert timing.logic_level([0.01, 0.02, 0.0], 0.7) == 0
    assert timing.logic_level([0.69, 0.7, 0.68], 0.7) == 1


def test_logic_level_refuses_moving_or_missing_level():
    with pytest.raises(ValueError):
        timing.logic_level([0.0, 0.7], 0.7)
    with pytest.raises(ValueError):
        timing.logic_level([0.35], 0.7)
    with pytest.raises(ValueError):
        timing.logic_level([], 0.7)


# ------------------------------------------------------------------------------
# Detector netlist
# ------------------------------------------------------------------------------

def _detector_devices():
    text = (spice.SPICE / "detector.sp").read_text()
    body = text.split(".subckt detector ", 1)[1].split(".ends detector", 1)[0]
    devices = []
    for line in body.splitlines():
        fields = line.split(";", 1)[0].split()
        if fields and fields[0].startswith("N"):
            drain, gate, source = fields[1:4]
            devices.append({"name": fields[0], "drain": drain, "gate": gate, "source": source, "model": fields[5]})
    return devices


def test_detector_lead_has_no_gate_inside_the_cell():
    # The keeper lost the decision when it was driven from the loaded lead line
    assert all(device["gate"] != "lead" for device in _detector_devices())


def test_detector_lead_is_driven_by_one_inverter():
    drivers = [device for device in _detector_devices() if "lead" in (device["drain"], device["source"])]
    assert sorted(device["model"] for device in drivers) == ["nmos_lvt", "pmos_lvt"]
    assert len({device["gate"] for device in drivers}) == 1


def test_detector_outside_has_no_gate_inside_the_cell():
    assert all(device["gate"] != "outside" for device in _detector_devices())


def test_detector_outside_is_driven_by_one_inverter():
    drivers = [device for device in _detector_devices() if "outside" in (device["drain"], device["source"])]
    assert sorted(device["model"] for device in drivers) == ["nmos_lvt", "pmos_lvt"]
    assert len({device["gate"] for device in drivers}) == 1


def test_outside_follows_dn_in_the_detector_and_late_at_the_top_level():
    detector = (spice.SPICE / "detector.sp").read_text()
    assert ".subckt detector refd div restart lead up dn outside vdd vss\n" in detector
    top = (spice.SPICE / "saplock.sp").read_text().split(".subckt saplock ", 1)[1]
    ports = top.replace("\n+", " ").split("\n", 1)[0].split()
    assert ports[ports.index("late") + 1] == "outside"
    assert ports[-3:] == ["clk_out", "vdd", "vss"]


# ------------------------------------------------------------------------------
# Divider count across a clock pause
# ------------------------------------------------------------------------------

def _paused_clock(n=16, stopped_after=8, period=0.25e-9, pause=1e-6):
    """Clock rises of a count that stops after edge stopped_after, and the pause window."""
    before = 1.5e-9 + period * np.arange(stopped_after + 1)
    begin = before[-1] + period / 2
    end = begin + pause
    after = end + period / 2 + period * np.arange(2 * n + 2 - stopped_after)
    return np.concatenate([before, after]), (begin, end)


def test_pause_errors_zero_when_the_count_carries_on():
    clock, pause = _paused_clock()
    output = [clock[16] + 30e-12, clock[32] + 30e-12]
    assert timing.pause_errors(clock, output, 1.0e-9, pause, 16) == 0


def test_pause_errors_see_one_edge_too_many_or_too_few():
    clock, pause = _paused_clock()
    late = [clock[17] + 30e-12, clock[33] + 30e-12]
    early = [clock[15] + 30e-12, clock[31] + 30e-12]
    assert timing.pause_errors(clock, late, 1.0e-9, pause, 16) == 2
    assert timing.pause_errors(clock, early, 1.0e-9, pause, 16) == 2


def test_pause_errors_see_a_lost_count_and_an_edge_in_the_pause():
    clock, pause = _paused_clock()

    # A count restarted by the pause ends 16 edges after it, not 16 after edge 0
    restarted = [clock[9 + 16] + 30e-12]
    assert timing.pause_errors(clock, restarted, 1.0e-9, pause, 16) == 2
    during = [pause[0] + 0.5e-6, clock[16] + 30e-12, clock[32] + 30e-12]
    assert timing.pause_errors(clock, during, 1.0e-9, pause, 16) == 1
    assert timing.pause_errors(clock, [], 1.0e-9, pause, 16) == 2


def test_pause_errors_refuse_garbled_input():
    clock, pause = _paused_clock()
    output = [clock[16] + 30e-12, clock[32] + 30e-12]
    with pytest.raises(ValueError):
        timing.pause_errors(clock, output, 1.0e-9, (pause[1], pause[0]), 16)
    with pytest.raises(ValueError):
        timing.pause_errors(clock[::-1], output, 1.0e-9, pause, 16)
    with pytest.raises(ValueError):
        timing.pause_errors(clock, output, 1.0e-9, (clock[2], clock[30]), 16)
    with pytest.raises(ValueError):
        timing.pause_errors(clock, output, 1.0e-9, pause, 8)
    with pytest.raises(ValueError):
        timing.pause_errors(clock[:20], output, 1.0e-9, pause, 16)
    with pytest.raises(ValueError):
        timing.pause_errors(clock, ["x"], 1.0e-9, pause, 16)
    for ratio in (16.0, True, "16"):
        with pytest.raises(ValueError):
            timing.pause_errors(clock, output, 1.0e-9, pause, ratio)


# ------------------------------------------------------------------------------
# Decode slack
# ------------------------------------------------------------------------------

def test_sampling_edges_of_odd_and_even_ratios():
    assert timing.sampling_edges(13, 2) == [13, 26]
    assert timing.sampling_edges(16, 2) == [15, 31]
    assert timing.sampling_edges(18, 3) == [17, 35, 53]


@pytest.mark.parametrize("n, counts", [(11, 2), (16, 0), (16, 1.0), (16, True), ("16", 2)])
def test_sampling_edges_refuse_bad_input(n, counts):
    with pytest.raises(ValueError):
        timing.sampling_edges(n, counts)


def test_decode_slack_known_answer():
    clock = _clock(40)
    start = clock[0] - 0.1e-9
    arrivals = [clock[15] - 70e-12, clock[31] - 20e-12]
    assert timing.decode_slack(clock, arrivals, start, [15, 31]) == pytest.approx([70e-12, 20e-12])


def test_decode_slack_is_negative_for_a_late_arrival():
    clock = _clock(40)
    late = timing.decode_slack(clock, [clock[15] + 30e-12], clock[0] - 1e-12, [15])
    assert late == pytest.approx([-30e-12])


def test_decode_slack_takes_the_first_arrival_after_the_edge_before():
    # an arrival in an earlier cycle is not the decode of this count
    clock = _clock(40)
    arrivals = [clock[10] - 100e-12, clock[15] - 60e-12]
    assert timing.decode_slack(clock, arrivals, clock[0] - 1e-12, [15]) == pytest.approx([60e-12])


def test_decode_slack_refuses_missing_or_garbled_input():
    clock = _clock(40)
    start = clock[0] - 1e-12
    arrivals = [clock[15] - 70e-12, clock[31] - 20e-12]
    with pytest.raises(ValueError):
        timing.decode_slack(clock, [], start, [15])
    with pytest.raises(ValueError):
        timing.decode_slack(clock, [clock[5]], start, [15])
    with pytest.raises(ValueError):
        timing.decode_slack(clock, arrivals, start, [])
    with pytest.raises(ValueError):
        timing.decode_slack(clock, arrivals, start, [0])
    with pytest.raises(ValueError):
        timing.decode_slack(clock, arrivals, start, [40])
    with pytest.raises(ValueError):
        timing.decode_slack(clock, arrivals, start, [15.0])
    with pytest.raises(ValueError):
        timing.decode_slack(clock, arrivals[::-1], start, [15])
    with pytest.raises(ValueError):
        timing.decode_slack(clock[::-1], arrivals, start, [15])
    with pytest.raises(ValueError):
        timing.decode_slack(clock, [np.nan], start, [15])
    with pytest.raises(ValueError):
        timing.decode_slack(clock, ["x"], start, [15])


# ------------------------------------------------------------------------------
# Pulse width window
# ------------------------------------------------------------------------------

def test_pulse_window_known_answer():
    judged = timing.pulse_window({"a": 30.0, "b": 49.0, "c": 24.0}, ["a", "b", "c"], (25.0, 50.0))
    assert [row["margin_ps"] for row in judged["rows"]] == pytest.approx([5.0, 1.0, -1.0])
    assert [row["inside"] for row in judged["rows"]] == [True, True, False]
    assert judged["misses"] == ["c"]
    assert judged["worst"] == "c" and judged["worst_margin_ps"] == pytest.approx(-1.0)


def test_pulse_window_reads_picoseconds_not_seconds():
    judged = timing.pulse_window({"typical": 34.2e-12}, ["typical"])
    assert judged["misses"] == ["typical"]
    assert judged["worst_margin_ps"] == pytest.approx(-25.0)


@pytest.mark.parametrize("order", [["narrow", "wide"], ["wide", "narrow"]])
def test_pulse_window_worst_in_either_order(order):
    widths = {"narrow": 26.0, "wide": 48.5}
    judged = timing.pulse_window(widths, order, (25.0, 50.0))
    assert judged["worst"] == "narrow" and judged["worst_margin_ps"] == pytest.approx(1.0)
    assert judged["misses"] == []


@pytest.mark.parametrize("order", [["short", "long"], ["long", "short"]])
def test_pulse_window_worst_miss_in_either_order(order):
    widths = {"short": 19.0, "long": 124.0}
    judged = timing.pulse_window(widths, order, (25.0, 50.0))
    assert judged["worst"] == "long" and judged["worst_margin_ps"] == pytest.approx(-74.0)
    assert sorted(judged["misses"]) == ["long", "short"]


def test_pulse_window_edges_are_inside():
    judged = timing.pulse_window({"low": 25.0, "high": 50.0}, ["low", "high"], (25.0, 50.0))
    assert judged["misses"] == [] and judged["worst_margin_ps"] == 0.0


def test_pulse_window_covers_every_corner_by_default():
    widths = {corner: 35.0 for corner in timing.PULSE_CORNERS}
    judged = timing.pulse_window(widths)
    assert [row["corner"] for row in judged["rows"]] == list(timing.PULSE_CORNERS)
    assert len(judged["rows"]) == 12 and {"ss_cold", "ff_hot", "slow_wire2"} <= set(widths)


@pytest.mark.parametrize("bad", [None, "34", float("nan"), float("inf"), True])
def test_pulse_window_refuses_a_garbled_width(bad):
    with pytest.raises(ValueError):
        timing.pulse_window({"typical": 34.0, "slow": bad}, ["typical", "slow"])


def test_pulse_window_refuses_a_missing_corner_or_window():
    widths = {corner: 35.0 for corner in timing.PULSE_CORNERS if corner != "ff_hot"}
    with pytest.raises(ValueError, match="ff_hot"):
        timing.pulse_window(widths)
    with pytest.raises(ValueError):
        timing.pulse_window({}, [])
    with pytest.raises(ValueError):
        timing.pulse_window({"typical": 35.0}, ["typical"], (50.0, 25.0))
    with pytest.raises(ValueError):
        timing.pulse_window({"typical": 35.0}, ["typical"], (25.0, None))


def test_pulse_window_lines_give_a_verdict_a_corner():
    judged = timing.pulse_window({"fast": 27.3, "ff_hot": 19.0}, ["fast", "ff_hot"], (25.0, 50.0))
    lines = timing.pulse_window_lines(judged, (25.0, 50.0))
    assert lines[0].startswith("fast ") and lines[0].endswith("window 25 to 50   pass") and "27.30" in lines[0]
    assert lines[1].startswith("ff_hot ") and lines[1].endswith("miss")
    assert lines[2] == "worst margin -6.00 ps at ff_hot, 1 of 2 corners inside"


def test_pulser_main_fails_on_a_run_that_cannot_finish(monkeypatch, tmp_path, capsys):
    def bench(setup):
        if setup.corner == "slow":
            raise spice.SimulationError("slow: ngspice exited with 1")
        return {"pulse_width_ps": 35.0}
    monkeypatch.setattr(timing, "pulser_bench", bench)
    with pytest.raises(SystemExit):
        timing.pulser_main(["pulser", "--corner", "typical", "--corner", "slow", "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "slow" in printed and "no pulse width" in printed and "typical" in printed


def test_pulser_main_fails_on_a_width_outside_the_window(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "pulser_bench", lambda setup: {"pulse_width_ps": 124.0})
    with pytest.raises(SystemExit):
        timing.pulser_main(["pulser", "--corner", "ss_cold", "--folder", str(tmp_path)])
    monkeypatch.setattr(timing, "pulser_bench", lambda setup: {"pulse_width_ps": 37.0})
    timing.pulser_main(["pulser", "--corner", "ss_cold", "--folder", str(tmp_path)])


# ------------------------------------------------------------------------------
# Drawable devices
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("block", ["divider", "detector", "refbuf"])
def test_every_gate_is_20_nm(block):
    devices = [line.split(";", 1)[0] for line in (spice.SPICE / f"{block}.sp").read_text().splitlines()
               if line.startswith("N")]
    assert devices
    assert all(" l=20n " in f"{device} " for device in devices)


# ------------------------------------------------------------------------------
# Bench decks and their stimulus
# ------------------------------------------------------------------------------

def _source_nodes(deck):
    """Nodes named *_src that a deck reads, which the stimulus must drive."""
    import re
    return set(re.findall(r"\b(\w+_src)\b", deck))


@pytest.mark.parametrize("bench", ["pulser", "divider", "detector", "skew"])
def test_bench_deck_reads_its_includes_and_writes_waves(bench):
    deck = (spice.BENCH / f"{bench}.sp").read_text()
    assert ".include corner.spice" in deck and ".include stimulus.spice" in deck
    assert "wrdata waves.dat" in deck
    assert "{tstop}" in deck and "{tmax}" in deck


def test_divider_stimulus_drives_every_source_of_the_deck():
    deck = (spice.BENCH / "divider.sp").read_text()
    stimulus = timing.divider_stimulus(16, [1.5e-9 + 0.25e-9 * k for k in range(10)], 0.25e-9, 1e-9, 4.5e-9, 2e-12)
    driven = {line.split()[1] for line in stimulus.splitlines() if line.startswith("V")}
    assert _source_nodes(deck) - {f"n{bit}_src" for bit in range(5)} <= driven
    assert ".param code4=1" in stimulus and ".param code0=0" in stimulus
    assert ".param tstop=" in stimulus and ".param tmax=" in stimulus


def test_divider_stimulus_paces_the_run_but_not_the_pause():
    edges = [1.5e-9 + 0.25e-9 * k for k in range(9)] + [1.01e-6 + 0.25e-9 * k for k in range(26)]
    stimulus = timing.divider_stimulus(16, edges, 0.25e-9, 1e-9, edges[-1] + 0.125e-9, 200e-12,
                                       pause=(3.7e-9, 1.0037e-6))
    pace = next(line for line in stimulus.splitlines() if line.startswith("Vpace"))
    moments = np.array([float(value) for value in pace.split("(", 1)[1].rstrip(")").split()[0::2]])
    assert np.all(np.diff(moments) > 0)
    assert not np.any((moments > 3.8e-9) & (moments < 1.0036e-6))
    assert np.max(np.diff(moments[moments < 3.7e-9])) == pytest.approx(timing.PACE)
    assert ".param tmax=2e-10" in stimulus


def test_detector_bench_refuses_pairs_too_close_to_settle(tmp_path):
    setup = spice.Setup("typical", tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(ValueError):
        timing.detector_bench(setup, period=1.5e-9)


def _decode_wave(time, arrivals, vdd=0.7):
    """A decode at its flop, high but for a 40 ps low pulse whose falling edge crosses mid-rail at each arrival."""
    points = [(0.0, vdd)]
    for arrival in arrivals:
        points += [(arrival - 5e-12, vdd), (arrival + 5e-12, 0.0), (arrival + 40e-12, 0.0), (arrival + 50e-12, vdd)]
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def _counting_divider(found, counts, slacks=(30e-12, 30e-12)):
    """_divider_waves of a divider that rises 40 ps after each of the clock edges counts, with its decode arriving
    slacks before each sampling edge, the edge of the count at odd ratios and the one before at even ones."""
    def divider_waves(setup, n, edges, period, release, stop, name, max_step, pause=None):
        found.update(edges=edges, release=release, stop=stop, max_step=max_step, name=name)
        clock = np.array(edges) + 10e-12
        time = np.arange(0.0, stop, 1e-12)
        sampled = [count - (1 - n % 2) for count in counts]
        arrivals = [clock[edge] - slack for edge, slack in zip(sampled, slacks)]
        waves = {"time": time, "i(vdut)": np.full(time.size, -1e-4),
                 timing.DECODE_NODES[n % 2]: _decode_wave(time, arrivals)}
        return waves, release + 20e-12, clock, clock[counts] + 40e-12
    return divider_waves


def _setup(tmp_path, corner="typical"):
    return spice.Setup(corner, tmp_path / "h", tmp_path / "n", tmp_path, params={"vdd": 0.7})


def test_divider_counts_end_a_stated_time_past_the_last_count(monkeypatch, tmp_path):
    found = {}
    monkeypatch.setattr(timing, "_divider_waves", _counting_divider(found, [13, 26]))
    setup = _setup(tmp_path)
    figures = timing.divider_counts(setup, ratios=[13])
    assert figures["divider_count_errors"] == 0
    assert figures["divider_slack_ps"] == pytest.approx(30, abs=0.5)
    edges, period = found["edges"], 1 / (13 * timing.F_REF)
    assert len(edges) == 2 * 13 + timing.COUNT_SPARE == 27
    assert found["release"] == timing.COUNT_RELEASE and edges[0] == pytest.approx(timing.COUNT_RELEASE + 0.5e-9)
    assert found["stop"] == pytest.approx(edges[-1] + timing.COUNT_TAIL)
    assert found["max_step"] == timing.COUNT_STEP
    # apart from the delay run at the same ratio, which shares the bench's folder
    assert found["name"] == "count_13_3.25ghz"

    # one edge late on the first count, and so one short on the period after it
    monkeypatch.setattr(timing, "_divider_waves", _counting_divider(found, [14, 26]))
    assert timing.divider_counts(setup, ratios=[13])["divider_count_errors"] == 3


def test_count_tail_covers_the_slowest_divided_edge():
    # div's clock-to-output is 108 ps at slow with every wire doubled
    assert timing.COUNT_TAIL >= 2.5 * 108e-12
    assert timing.COUNT_TAIL > 1 / (12 * timing.F_REF) / 2


def test_divider_counts_run_each_frequency(monkeypatch, tmp_path):
    found, names = {}, []
    fake = _counting_divider(found, [16, 32])

    def divider_waves(*args, **options):
        result = fake(*args, **options)
        names.append(found["name"])
        return result
    monkeypatch.setattr(timing, "_divider_waves", divider_waves)
    timing.divider_counts(_setup(tmp_path), ratios=[16], frequencies=(None, 4.5e9))
    assert names == ["count_16_4.00ghz", "count_16_4.50ghz"]
    with pytest.raises(ValueError):
        timing.divider_counts(_setup(tmp_path), ratios=[16], frequencies=())


@pytest.mark.parametrize("slacks, worst", [((20e-12, 45e-12), 20), ((45e-12, 20e-12), 20)])
def test_divider_bench_takes_the_worst_slack_of_its_counts(monkeypatch, tmp_path, slacks, worst):
    for n, counts in ((16, [16, 32]), (13, [13, 26])):
        monkeypatch.setattr(timing, "_divider_waves", _counting_divider({}, counts, slacks))
        result = timing.divider_bench(_setup(tmp_path), n, outputs=2)
        assert result["slack_ps"] == pytest.approx(worst, abs=0.5)
        assert result["first_count"] == n and result["delay_ps"] == pytest.approx(40)


def test_divider_counts_take_the_worst_slack_over_the_ratios(monkeypatch, tmp_path):
    found = {}
    for order in ([12, 13], [13, 12]):
        def divider_waves(setup, n, *args, **options):
            slack = 15e-12 if n == 13 else 60e-12
            counts = [n, 2 * n]
            return _counting_divider(found, counts, (slack, slack))(setup, n, *args, **options)
        monkeypatch.setattr(timing, "_divider_waves", divider_waves)
        assert timing.divider_counts(_setup(tmp_path), ratios=order)["divider_slack_ps"] == pytest.approx(15, abs=0.5)


def test_divider_bench_fails_without_its_decode_wave(monkeypatch, tmp_path):
    fake = _counting_divider({}, [16, 32])

    def divider_waves(*args, **options):
        waves, start, clock, div = fake(*args, **options)
        del waves[timing.DECODE_NODES[0]]
        return waves, start, clock, div
    monkeypatch.setattr(timing, "_divider_waves", divider_waves)
    with pytest.raises(spice.SimulationError):
        timing.divider_bench(_setup(tmp_path), 16, outputs=2)


def test_divider_bench_fails_when_the_decode_never_arrives(monkeypatch, tmp_path):
    # an arrival a whole 4 GHz cycle before the edge belongs to no sampling edge
    monkeypatch.setattr(timing, "_divider_waves", _counting_divider({}, [16, 32], (30e-12, 300e-12)))
    with pytest.raises(spice.SimulationError):
        timing.divider_bench(_setup(tmp_path), 16, outputs=2)


def test_divider_bench_refuses_a_clock_that_stops_on_the_last_count(tmp_path):
    setup = spice.Setup("typical", tmp_path / "h", tmp_path / "n", tmp_path, params={"vdd": 0.7})
    for spare in (0, -1, 1.0, True):
        with pytest.raises(ValueError):
            timing.divider_bench(setup, 16, outputs=2, spare=spare)
