# ------------------------------------------------------------------------------
# test_ring.py    known answers for the ring bench helpers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from saplock import ring, spice

PS = 1e-12


def clock(time, period, shift=None, level=0.35):
    """A sine that rises through level at k * period, later by shift(time)."""
    moved = time - (shift(time) if shift else 0.0)
    return level + level * np.sin(2 * np.pi * moved / period)


# ------------------------------------------------------------------------------
# Codes and stimulus
# ------------------------------------------------------------------------------

def test_code_bits_are_least_significant_first():
    assert ring.code_bits(5, 7) == [1, 0, 1, 0, 0, 0, 0]
    assert ring.code_bits(128, 8) == [0, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 128, 2.5, "3", True])
def test_code_bits_refuses_bad_codes(code):
    with pytest.raises((ValueError, TypeError)):
        ring.code_bits(code, 7)


def test_pwl_puts_edges_around_each_step():
    text = ring.pwl([(0.0, 0.0), (1e-9, 0.7), (2e-9, 0.7), (3e-9, 0.0)], edge=20 * PS)
    values = [float(x) for x in text.split()]
    assert values == pytest.approx([0, 0, 0.99e-9, 0, 1.01e-9, 0.7, 2.99e-9, 0.7, 3.01e-9, 0])


def test_pwl_refuses_steps_closer_than_an_edge():
    with pytest.raises(ValueError):
        ring.pwl([(0.0, 0.0), (1e-9, 0.7), (1.01e-9, 0.0)], edge=20 * PS)
    with pytest.raises(ValueError):
        ring.pwl([])


def test_pulse_levels_are_centred():
    high = ring.pulse_levels([1e-9], 30 * PS, 0.7, active_low=False)
    assert np.ravel(high) == pytest.approx([0.0, 0.0, 0.985e-9, 0.7, 1.015e-9, 0.0])
    low = ring.pulse_levels([2e-9, 1e-9], 30 * PS, 0.7, active_low=True)
    assert [level[1] for level in low] == [0.7, 0.0, 0.7, 0.0, 0.7]
    assert low[1][0] == pytest.approx(0.985e-9)


# ------------------------------------------------------------------------------
# Frequencies in windows
# ------------------------------------------------------------------------------

def stepped_clock(after=2.5e9):
    """4 GHz up to 2 ns, then another frequency, sampled every 0.5 ps."""
    time = np.arange(0, 5e-9, 0.5 * PS)
    phase = np.where(time < 2e-9, time * 4e9, 2e-9 * 4e9 + (time - 2e-9) * after)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * phase)


def test_window_frequencies_known_answer():
    time, value = stepped_clock()
    freqs, drift = ring.window_frequencies(time, value, 0.35, [(0.1e-9, 2e-9), (2e-9, 5e-9)], [0, 0.3e-9])
    assert freqs == pytest.approx([4e9, 2.5e9], rel=1e-4)
    assert drift < 0.1


def test_window_frequencies_sees_an_unsettled_window():
    time, value = stepped_clock(3.5e9)
    _, drift = ring.window_frequencies(time, value, 0.35, [(1.2e-9, 2.9e-9)], [0])
    assert drift == pytest.approx(100 * (1 / 3.5 - 1 / 4) / ((3 / 3.5 + 3 / 4) / 6), rel=0.01)


def test_window_frequencies_needs_two_rises():
    time, value = stepped_clock()
    with pytest.raises(spice.SimulationError):
        ring.window_frequencies(time, value, 0.35, [(1.0e-9, 1.2e-9)], [0])


def test_window_frequencies_refuses_a_missing_edge():
    time, value = stepped_clock()
    value = np.where((time > 1.05e-9) & (time < 1.45e-9), 0.0, value)
    with pytest.raises(spice.SimulationError):
        ring.window_frequencies(time, value, 0.35, [(0.1e-9, 2e-9)], [0])


# ------------------------------------------------------------------------------
# Tuning figures
# ------------------------------------------------------------------------------

def band_table(step=0.02, fine=0.05, bands=8):
    fast = 6e9 / (1 + step) ** np.arange(bands)
    return fast, fast / (1 + fine)


def test_tuning_figures_known_answer():
    fast, slow = band_table()
    figures = ring.tuning_figures(fast, slow)
    assert figures["f_high_ghz"] == pytest.approx(6.0)
    assert figures["f_low_ghz"] == pytest.approx(6 / 1.02**7 / 1.05)
    assert figures["overlap_pct"] == pytest.approx(100 * (1.05 / 1.02 - 1))
    assert figures["band_step_max_pct"] == pytest.approx(2.0)
    assert figures["fine_lsb_max_pct"] == pytest.approx(100 * 0.05 / 255)
    assert figures["fine_range_steps"] == pytest.approx(2.5)


@pytest.mark.parametrize("where", [0, 6])
def test_tuning_figures_finds_the_gap_at_either_end(where):
    fast, slow = band_table()
    slow = slow.copy()
    slow[where] = fast[where + 1] * 1.01
    figures = ring.tuning_figures(fast, slow)
    assert figures["overlap_pct"] == pytest.approx(100 * (1 / 1.01 - 1))
    assert figures["overlap_band"] == where


def test_tuning_figures_refuses_reversed_or_missing_data():
    fast, slow = band_table()
    with pytest.raises(ValueError):
        ring.tuning_figures(slow, fast)
    with pytest.raises(ValueError):
        ring.tuning_figures(fast[:-1], slow)
    bad = slow.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        ring.tuning_figures(fast, bad)


@pytest.mark.parametrize("low", [1, 127])
def test_fine_step_ratios_find_a_wide_or_negative_step(low):
    codes = [0, 1, 2, 127, 128, 255]
    pairs = [(0, 1), (1, 2), (127, 128)]
    index = [pair[0] for pair in pairs].index(low)
    freqs = {code: 5e9 - 1e5 * code for code in codes}
    freqs[low + 1] = freqs[low] - 2e5
    ratios = ring.fine_step_ratios(freqs, pairs, 0, 255)
    assert ratios[index] == pytest.approx(2.0)
    assert np.delete(ratios, index) == pytest.approx([1.0, 1.0])
    freqs[low + 1] = freqs[low] + 1e5
    ratios = ring.fine_step_ratios(freqs, pairs, 0, 255)
    assert ratios.min() == pytest.approx(-1.0)
    assert int(np.argmin(ratios)) == index


def test_fine_step_ratios_refuse_a_reversed_code():
    freqs = {0: 4e9, 255: 5e9, 1: 4.01e9}
    with pytest.raises(ValueError):
        ring.fine_step_ratios(freqs, [(0, 1)], 0, 255)


def test_period_estimate_and_band_for_agree():
    ends = (1 / 6e9, 1 / 2e9)
    assert ring._period_estimate(ends, 0, 0) == pytest.approx(1 / 6e9)
    assert ring._period_estimate(ends, 127, 255) == pytest.approx(1 / 2e9)
    assert ring.band_for(ends, 6e9, fine=0) == 0
    assert ring.band_for(ends, 2e9, fine=255) == 127
    middle = ring._period_estimate(ends, 40, 128)
    assert ring.band_for(ends, 1 / middle, fine=128) == 40
    assert ring.band_for(ends, 1e9) == 127


# ------------------------------------------------------------------------------
# Injection
# ------------------------------------------------------------------------------

def sine_correction(beta, neutral, period, points=24, sign=1):
    delays = np.arange(points) / points * period
    shifts = sign * beta * period / (2 * np.pi) * np.sin(2 * np.pi * (delays - neutral) / period)
    return delays, shifts


@pytest.mark.parametrize("neutral", [0.3, 0.97])
def test_injection_figures_known_answer(neutral):
    period = 200 * PS
    delays, shifts = sine_correction(0.22, neutral * period, period)
    figures = ring.injection_figures(delays, shifts, period)
    assert figures["beta"] == pytest.approx(0.22, rel=0.03)
    assert figures["neutral_s"] == pytest.approx(neutral * period, abs=0.5 * PS)
    assert figures["sign_changes"] == 2
    assert figures["correction_max_s"] == pytest.approx(0.22 * period / (2 * np.pi), rel=0.02)


def test_injection_figures_swapped_sign_moves_the_neutral_point():
    period = 200 * PS
    delays, shifts = sine_correction(0.22, 0.3 * period, period, sign=-1)
    figures = ring.injection_figures(delays, shifts, period)
    assert figures["neutral_s"] == pytest.approx(0.8 * period, abs=0.5 * PS)
    assert figures["beta"] == pytest.approx(0.22, rel=0.03)


def test_injection_figures_take_the_steeper_of_two_neutral_points():
    period = 200 * PS
    delays = np.arange(48) / 48 * period
    strong = (delays >= 0.25 * period) & (delays < 0.75 * period)
    shifts = np.sin(4 * np.pi * delays / period) * np.where(strong, 2.0, 1.0) * PS
    figures = ring.injection_figures(delays, shifts, period)
    assert figures["neutral_s"] == pytest.approx(period / 2, abs=0.5 * PS)
    reverse = ring.injection_figures(delays[::-1], shifts[::-1], period)
    assert reverse == pytest.approx(figures)


def test_injection_figures_refuse_one_signed_or_short_data():
    period = 200 * PS
    delays = np.arange(12) / 12 * period
    with pytest.raises(ValueError):
        ring.injection_figures(delays, np.full(12, 1 * PS), period)
    with pytest.raises(ValueError):
        ring.injection_figures(delays[:4], delays[:4] * 0.1, period)


def pulsed_clock(period, centres, shift, width=30 * PS):
    time = np.arange(0, 40 * period, 0.25 * PS)
    moved = np.zeros_like(time)
    for centre in centres:
        moved += np.where(time > centre + width, shift, 0.0)
    tap = clock(time, period, lambda t: np.interp(t, time, moved))
    pulse = np.zeros_like(time)
    for centre in centres:
        pulse = np.where(np.abs(time - centre) < width / 2, 0.7, pulse)
    return time, tap, pulse


@pytest.mark.parametrize("shift", [2.5 * PS, -4 * PS])
def test_injection_shifts_known_answer(shift):
    period = 220 * PS
    centres = [8.3 * period, 20.75 * period]
    time, tap, pulse = pulsed_clock(period, centres, shift)
    delays, shifts = ring.injection_shifts(time, tap, pulse, 0.35, period)
    assert delays == pytest.approx([0.3 * period, 0.75 * period - shift], abs=0.2 * PS)
    assert shifts == pytest.approx([shift, shift], abs=0.05 * PS)


def test_injection_shifts_refuse_a_cut_pulse():
    period = 220 * PS
    time, tap, pulse = pulsed_clock(period, [8.3 * period], 1 * PS)
    cut = time < 8.3 * period
    with pytest.raises(spice.SimulationError):
        ring.injection_shifts(time[cut], tap[cut], pulse[cut], 0.35, period)
    with pytest.raises(spice.SimulationError):
        ring.injection_shifts(time[time < 9 * period], tap[time < 9 * period], pulse[time < 9 * period], 0.35, period)


def test_stable_peaks_known_answer():
    period = 200 * PS
    delays = np.arange(40) / 40 * period
    offset = (delays - 0.9 * period + period / 2) % period - period / 2
    shifts = np.where(offset < 0, 3.0, 2.0) * np.sin(4 * np.pi * offset / period) * PS
    early, late = ring.stable_peaks(delays, shifts, period, 0.9 * period)
    assert early == pytest.approx(3 * PS, rel=0.01)
    assert late == pytest.approx(2 * PS, rel=0.01)
    assert ring.stable_peaks(delays[::-1], shifts[::-1], period, 0.9 * period) == pytest.approx((early, late))


def test_stable_peaks_stop_where_the_sign_turns():
    period = 200 * PS
    delays = np.array([-30, -20, -10, 10, 20, 30, 40]) * PS % period
    shifts = np.array([-9, -1, -0.5, 0.5, 1.5, -0.2, 8]) * PS
    assert ring.stable_peaks(delays, shifts, period, 0.0) == pytest.approx((9 * PS, 1.5 * PS))


def test_stable_peaks_refuse_short_or_garbled_data():
    period = 200 * PS
    with pytest.raises(ValueError):
        ring.stable_peaks([10 * PS], [1 * PS], period, 0.0)
    with pytest.raises(ValueError):
        ring.stable_peaks([10 * PS, 20 * PS], [1 * PS, np.nan], period, 0.0)
    with pytest.raises(ValueError):
        ring.stable_peaks([10 * PS, 20 * PS, 30 * PS], [1 * PS, 2 * PS], period, 0.0)
