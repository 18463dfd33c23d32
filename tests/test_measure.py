# ------------------------------------------------------------------------------
# test_measure.py    known answers for the measurement library
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from saplock import measure, spice

CASES = Path(__file__).parent / "cases"

F_REF = 250e6
PS = 1e-12


def grid(ratio, periods, t_ref0=2e-9, f_ref=F_REF):
    return t_ref0 + np.arange(ratio * periods) / (ratio * f_ref)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_of_a_sine():
    time = np.linspace(0, 2e-9, 4001)
    value = 0.35 - 0.35 * np.cos(2 * np.pi * 4e9 * time)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert rises == pytest.approx(62.5 * PS + np.arange(8) * 250 * PS, abs=0.01 * PS)
    assert falls == pytest.approx(187.5 * PS + np.arange(8) * 250 * PS, abs=0.01 * PS)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    value = np.array([0.0, 0.2, 0.6, 0.0])
    assert measure.crossings(time, value, 0.35) == pytest.approx([13.75 * PS], abs=1e-4 * PS)
    assert measure.crossings(time, value, 0.35, "fall") == pytest.approx([24.1667 * PS], abs=1e-4 * PS)
    assert measure.crossings(time, value, 0.7).size == 0


def test_crossings_alternate_when_a_sample_sits_on_the_level():
    time = np.arange(7) * PS
    value = np.array([0.0, 0.35, 0.35, 0.7, 0.35, 0.0, 0.35])
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert rises == pytest.approx([1 * PS, 6 * PS], abs=1e-4 * PS)
    assert falls == pytest.approx([4 * PS], abs=1e-4 * PS)


def test_crossings_of_a_wrdata_file():
    waves = spice.read_waves(CASES / "waves_clock.dat")
    rises = measure.crossings(waves["time"], waves["v(clk_out)"], 0.35, "rise")
    falls = measure.crossings(waves["time"], waves["v(clk_out)"], 0.35, "fall")
    assert rises == pytest.approx(6.25 * PS + np.arange(8) * 250 * PS, abs=1e-3 * PS)
    assert falls == pytest.approx(193.75 * PS + np.arange(8) * 250 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, np.nan, 2], [0, 1, 0]),
    ([0, 2, 1], [0, 1, 0]),
    ([1, 1, 1], [0, 1, 0]),
    ([0], [0]),
    ([], []),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]]),
    (["a", "b"], [0, 1]),
])
def test_crossings_refuse_garbled_input(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5)


def test_crossings_refuse_an_unknown_edge_or_level():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], float("nan"))


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def test_frequency_fits_every_edge():
    edges = np.arange(101) * 250 * PS
    edges[0] += 5 * PS
    edges[-1] -= 5 * PS

    # First and last edges alone would give 4.0016 GHz here
    assert measure.frequency(edges) == pytest.approx(4e9, rel=1e-4)
    assert 1 / ((edges[-1] - edges[0]) / 100) == pytest.approx(4.0016e9, rel=1e-5)


def test_frequency_inside_a_window():
    slow = np.arange(30) / 3e9
    fast = slow[-1] + np.arange(1, 41) / 4.5e9
    edges = np.concatenate((slow, fast))
    assert measure.frequency(edges, stop=slow[-1]) == pytest.approx(3e9, rel=1e-9)
    assert measure.frequency(edges, start=slow[-1] + 1e-12) == pytest.approx(4.5e9, rel=1e-9)
    assert measure.frequency(edges, start=fast[5], stop=fast[9]) == pytest.approx(4.5e9, rel=1e-9)


@pytest.mark.parametrize("edges, start, stop", [
    ([0, 250e-12], None, None),
    (np.arange(10) * 250e-12, 1e-9, 1.3e-9),
    ([], None, None),
    ([0, 250e-12, 250e-12, 500e-12], None, None),
    ([0, 500e-12, 250e-12, 750e-12], None, None),
    ([0, 250e-12, np.nan, 750e-12], None, None),
    (np.delete(np.arange(10) * 250e-12, 5), None, None),
    (np.insert(np.arange(10) * 250e-12, 5, 1.2e-9), None, None),
])
def test_frequency_refuses_too_few_or_garbled_edges(edges, start, stop):
    with pytest.raises(ValueError):
        measure.frequency(edges, start, stop)


# ------------------------------------------------------------------------------
# Time interval error and phase error
# ------------------------------------------------------------------------------

def test_tie_is_positive_for_a_late_edge():
    edges = grid(18, 4) + 3 * PS
    tie = measure.time_interval_error(edges, F_REF, 18, 2e-9)
    assert tie == pytest.approx(np.full(72, 3 * PS), abs=1e-6 * PS)

    tie = measure.time_interval_error(grid(18, 4) - 3 * PS, F_REF, 18, 2e-9)
    assert tie == pytest.approx(np.full(72, -3 * PS), abs=1e-6 * PS)


def test_tie_assigns_each_edge_its_nearest_point():
    # Edges that start before t_ref0 and sit 100 ps late, just under half of 222 ps
    edges = grid(18, 3, t_ref0=1e-9) + 100 * PS
    tie = measure.time_interval_error(edges, F_REF, 18, 1e-9 + 5 / (18 * F_REF))
    assert tie == pytest.approx(np.full(54, 100 * PS), abs=1e-6 * PS)


def test_tie_refuses_a_slip_or_a_wrong_ratio():
    edges = grid(18, 4)
    with pytest.raises(ValueError, match="extra"):
        measure.time_interval_error(np.insert(edges, 11, edges[10] + 60 * PS), F_REF, 18, 2e-9)
    with pytest.raises(ValueError, match="missing"):
        measure.time_interval_error(np.delete(edges, 10), F_REF, 18, 2e-9)
    with pytest.raises(ValueError):
        measure.time_interval_error(edges, F_REF, 9, 2e-9)
    with pytest.raises(ValueError):
        measure.time_interval_error(edges[::2], F_REF, 18, 2e-9)

    # A ring 1% fast loses count of the grid within 50 output cycles
    fast = 2e-9 + np.arange(90) / (18 * F_REF * 1.01)
    with pytest.raises(ValueError, match="slipped"):
        measure.time_interval_error(fast, F_REF, 18, 2e-9)


@pytest.mark.parametrize("edges, f_ref, ratio, t_ref0", [
    ([], F_REF, 18, 0),
    ([1e-9, np.nan], F_REF, 18, 0),
    ([2e-9, 1e-9], F_REF, 18, 0),
    (grid(18, 2), 0, 18, 0),
    (grid(18, 2), F_REF, 0, 0),
    (grid(18, 2), F_REF, 17.5, 0),
    (grid(18, 2), F_REF, 18, np.nan),
])
def test_tie_refuses_garbled_input(edges, f_ref, ratio, t_ref0):
    with pytest.raises(ValueError):
        measure.time_interval_error(edges, f_ref, ratio, t_ref0)


def lock_run(start_ps, ratio=18, periods=40, offset_ps=7.0):
    """Edges that start start_ps off, settle linearly over 20 reference periods, then hold."""
    count = ratio * periods
    cycle = np.arange(count) / ratio
    settling = start_ps * np.clip(1 - cycle / 20, 0, None)
    return grid(ratio, periods) + (offset_ps + settling) * PS


def test_phase_error_removes_the_final_mean():
    edges = lock_run(45)
    times, errors = measure.phase_error(edges, F_REF, 18, 2e-9)
    assert times == pytest.approx(edges, abs=0)
    assert errors[0] == pytest.approx(45 * PS, abs=1e-6 * PS)
    assert errors[-180:] == pytest.approx(np.zeros(180), abs=1e-6 * PS)


def test_initial_and_peak_error_of_a_lock_run():
    for sign in (1, -1):
        edges = lock_run(sign * 45)
        assert measure.initial_error(edges, F_REF, 18, 2e-9) == pytest.approx(45 * PS, abs=1e-6 * PS)
        assert measure.peak_error(edges, F_REF, 18, 2e-9) == pytest.approx(0, abs=1e-6 * PS)


def test_initial_error_reads_the_first_period_alone():
    edges = lock_run(0)
    edges[:18] += 40 * PS
    edges[18:36] += 60 * PS
    assert measure.initial_error(edges, F_REF, 18, 2e-9) == pytest.approx(40 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("late, early", [(3, -5), (5, -3)])
def test_peak_error_takes_the_larger_side(late, early):
    edges = lock_run(45)
    edges[-50] += late * PS
    edges[-20] += early * PS
    peak = measure.peak_error(edges, F_REF, 18, 2e-9)

    # Removing the final mean moves both by (late + early) / 180
    shift = (late + early) / 180
    assert peak == pytest.approx(max(late - shift, shift - early) * PS, abs=1e-6 * PS)
    assert peak == pytest.approx(5 * PS, rel=0.01)


def test_peak_error_counts_exactly_the_final_cycles():
    edges = lock_run(45)
    edges[-10 * 18 - 1] += 8 * PS
    assert measure.peak_error(edges, F_REF, 18, 2e-9) < 0.1 * PS
    assert measure.peak_error(edges, F_REF, 18, 2e-9, final_cycles=11) > 7 * PS


def test_windows_refuse_short_runs():
    edges = lock_run(0, periods=10)
    assert measure.peak_error(edges, F_REF, 18, 2e-9) == pytest.approx(0, abs=1e-6 * PS)
    with pytest.raises(ValueError):
        measure.initial_error(edges, F_REF, 18, 2e-9)
    with pytest.raises(ValueError):
        measure.peak_error(edges[:-1], F_REF, 18, 2e-9)
    with pytest.raises(ValueError):
        measure.phase_error(edges, F_REF, 18, 2e-9, final_cycles=0)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def sinusoidal(amplitude_ps, ratio=18, periods=20, harmonic=1):
    index = np.arange(ratio * periods)
    return grid(ratio, periods) + amplitude_ps * PS * np.sin(2 * np.pi * harmonic * index / ratio + 0.3)


def test_spur_of_a_sinusoidal_tie():
    assert measure.spur_dbc(sinusoidal(1), F_REF, 18) == pytest.approx(-36.99, abs=0.02)
    assert measure.spur_dbc(sinusoidal(2), F_REF, 18) == pytest.approx(-30.97, abs=0.02)
    assert measure.spur_dbc(sinusoidal(1, ratio=16), F_REF, 16) == pytest.approx(-38.02, abs=0.02)


def test_spur_ignores_drift_leftover_edges_and_harmonics():
    edges = sinusoidal(1)
    drifting = edges + np.arange(edges.size) * 0.05 * PS
    assert measure.spur_dbc(drifting, F_REF, 18) == pytest.approx(-36.99, abs=0.02)
    leftover = np.concatenate((edges[0] - np.arange(5, 0, -1) * 222.2 * PS, edges))
    assert measure.spur_dbc(leftover, F_REF, 18) == pytest.approx(-36.99, abs=0.02)
    assert measure.spur_dbc(sinusoidal(1, harmonic=2), F_REF, 18) < -80


def test_spur_of_a_sawtooth_tie():
    # The discrete sawtooth's fundamental is D / (N sin(pi / N)), close to D / pi
    ratio, periods, swing = 18, 40, 4 * PS
    index = np.arange(ratio * periods)
    edges = grid(ratio, periods) + swing * (index % ratio) / ratio
    fundamental = swing / (ratio * math.sin(math.pi / ratio))
    expected = 20 * math.log10(math.pi * ratio * F_REF * fundamental)
    assert expected == pytest.approx(-34.85, abs=0.01)
    assert measure.spur_dbc(edges, F_REF, ratio) == pytest.approx(expected, abs=0.02)


def test_spur_matches_the_spectrum_of_a_modulated_clock():
    # A sine carrier delayed by 1.5 ps sin(2 pi f_ref t), sideband read by FFT against the carrier
    f_out, samples = 18 * F_REF, 18 * 20 * 64
    time = np.arange(samples) / (64 * f_out)
    delay = 1.5 * PS * np.sin(2 * np.pi * F_REF * time)
    clock = np.sin(2 * np.pi * f_out * (time - delay))
    spectrum = np.abs(np.fft.rfft(clock))
    carrier, sideband = spectrum[360], spectrum[380]
    expected = 20 * math.log10(sideband / carrier)

    # The rise at t = 0 has no sample before it and is not counted
    edges = measure.crossings(time, clock, 0.0, "rise")
    assert edges.size == 359
    assert measure.spur_dbc(edges, F_REF, 18) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(-33.47, abs=0.05)


def test_spur_refuses_short_or_broken_edges():
    edges = sinusoidal(1)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges[:35], F_REF, 18)
    with pytest.raises(ValueError):
        measure.spur_dbc(np.delete(edges, 100), F_REF, 18)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, F_REF, 9)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, F_REF, 2)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges[::-1], F_REF, 18)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, -2e-3)
    assert measure.power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(1.4e-3, rel=1e-9)


def test_power_interpolates_the_window_ends():
    time = np.array([0, 4, 6, 10]) * 1e-9
    current = np.array([-1, -1, -3, -3]) * 1e-3
    # Window 3.5 to 6.5 ns: 0.5 ns at 1 mA, 2 ns ramp at 2 mA mean, 0.5 ns at 3 mA
    assert measure.power(time, current, 0.7, 3.5e-9, 6.5e-9) == pytest.approx(1.4e-3, rel=1e-9)
    assert measure.power(time, current, 0.7, 5e-9, 6e-9) == pytest.approx(0.7 * 2.5e-3, rel=1e-9)


def test_power_of_a_wrdata_file():
    waves = spice.read_waves(CASES / "waves_clock.dat")
    watts = measure.power(waves["time"], waves["i(vdd)"], 0.7, 0.0, 2e-9)
    assert watts == pytest.approx(0.7 * 1.375e-3, rel=1e-3)


def test_power_refuses_the_wrong_sign_and_bad_windows():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, -2e-3)
    with pytest.raises(ValueError, match="sign"):
        measure.power(time, -current, 0.7, 2e-9, 8e-9)
    for start, stop in [(8e-9, 2e-9), (2e-9, 2e-9), (-1e-9, 8e-9), (2e-9, 11e-9)]:
        with pytest.raises(ValueError):
            measure.power(time, current, 0.7, start, stop)
    with pytest.raises(ValueError):
        measure.power(time, current, -0.7, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.power(time, current[:-1], 0.7, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.power(time, np.where(time > 5e-9, np.nan, current), 0.7, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.power(time[::-1], current, 0.7, 2e-9, 8e-9)


# ------------------------------------------------------------------------------
# Worst and hold range
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, bigger, expected", [
    ([2.0, 5.0], True, (5.0, 1)),
    ([5.0, 2.0], True, (5.0, 0)),
    ([2.0, 5.0], False, (2.0, 0)),
    ([5.0, 2.0], False, (2.0, 1)),
    ([-31.0, -36.5, -30.2], True, (-30.2, 2)),
    ([3.0, 3.0], True, (3.0, 0)),
])
def test_worst_in_both_orders(values, bigger, expected):
    assert measure.worst(values, bigger_is_worse=bigger) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]], None])
def test_worst_refuses_empty_or_garbled_lists(values):
    with pytest.raises((ValueError, TypeError)):
        measure.worst(values)


def test_hold_range():
    assert measure.hold_range(0.2, 18) == pytest.approx(1.768e-3, rel=1e-3)
    assert measure.hold_range(0.25, 12) == pytest.approx(0.25 / (2 * math.pi * 12), rel=1e-12)
    for beta, ratio in [(0, 18), (-0.2, 18), (1.5, 18), (0.2, 0), (0.2, -18), (float("nan"), 18)]:
        with pytest.raises(ValueError):
            measure.hold_range(beta, ratio)


@pytest.mark.parametrize("value", [True, "3.1", None])
def test_reading_refuses_what_is_not_a_number(value):
    with pytest.raises(ValueError, match="the width must be a number"):
        measure.reading(value, "the width")


def test_reading_passes_a_plain_number_and_refuses_nan():
    assert measure.reading(np.float64(34.2), "the width") == 34.2
    assert measure.reading(3, "the width") == 3.0
    with pytest.raises(ValueError, match="finite"):
        measure.reading(float("nan"), "the width")
