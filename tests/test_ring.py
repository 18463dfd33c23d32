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
    assert ring.period_estimate(ends, 0, 0) == pytest.approx(1 / 6e9)
    assert ring.period_estimate(ends, 127, 255) == pytest.approx(1 / 2e9)
    assert ring.band_for(ends, 6e9, fine=0) == 0
    assert ring.band_for(ends, 2e9, fine=255) == 127
    middle = ring.period_estimate(ends, 40, 128)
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


def disturbed_clock(period, centres, shifts, kick=3 * PS, width=30 * PS):
    """A clock moved by shifts[k] for good by the pulse at centres[k], whose rises nearest each pulse are
    also kicked for one period only: the rise before it later by kick, the rise after it earlier."""
    time = np.arange(0, (max(centres) / period + 8) * period, 0.25 * PS)
    moved = np.zeros_like(time)
    for centre, shift in zip(centres, shifts):
        moved += np.where(time > centre + width, shift, 0.0)
        before = np.floor(centre / period) * period
        moved += np.where(np.abs(time - before) < period / 4, kick, 0.0)
        moved -= np.where(np.abs(time - before - period) < period / 4, kick, 0.0)
    tap = clock(time, period, lambda t: np.interp(t, time, moved))
    pulse = np.zeros_like(time)
    for centre in centres:
        pulse = np.where(np.abs(time - centre) < width / 2, 0.7, pulse)
    return time, tap, pulse


def test_injection_shifts_at_the_sweep_spacing_skip_the_kicked_rises():
    period = 220 * PS
    fractions = [0.3, 0.95, 0.05, 0.6]
    centres = [(6 + k * ring.SPACING + fraction) * period for k, fraction in enumerate(fractions)]
    shifts = [2.5 * PS, -4 * PS, 1 * PS, -0.5 * PS]
    time, tap, pulse = disturbed_clock(period, centres, shifts)
    _, found = ring.injection_shifts(time, tap, pulse, 0.35, period, ring.SHIFT_BEFORE, ring.SHIFT_AFTER)
    assert found == pytest.approx(shifts, abs=0.05 * PS)
    # a line reaching one rise further back takes the rise that the pulse ahead kicked
    wider = (ring.SHIFT_BEFORE[0] - 1, ring.SHIFT_BEFORE[1])
    _, wide = ring.injection_shifts(time, tap, pulse, 0.35, period, wider, ring.SHIFT_AFTER)
    assert np.max(np.abs(wide - shifts)) > 0.5 * PS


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


# ------------------------------------------------------------------------------
# Carry sweeps
# ------------------------------------------------------------------------------

def test_carry_codes_hold_both_sides_of_every_carry():
    assert ring.carry_bands() == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127]
    assert ring.carry_bands([40, 4]) == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 40, 63, 64, 127]
    assert ring.carry_fines()[-4:] == [64, 127, 128, 255]
    assert len(ring.carry_fines()) == 16


def test_tuning_figures_on_a_subset_of_bands():
    fast, slow = band_table(bands=128)
    bands = ring.carry_bands()
    slow = slow.copy()
    slow[63] = fast[64] * 1.004
    figures = ring.tuning_figures(fast[bands], slow[bands], bands)
    assert figures["f_high_ghz"] == pytest.approx(6.0)
    assert figures["f_low_ghz"] == pytest.approx(slow[127] * 1e-9)
    assert figures["overlap_pct"] == pytest.approx(100 * (1 / 1.004 - 1))
    assert figures["overlap_band"] == 63
    assert figures["band_step_max_pct"] == pytest.approx(100 * (1.004 * 1.05 - 1))
    assert figures["band_step_min_pct"] == pytest.approx(2.0)


def test_tuning_figures_refuse_bands_without_neighbours_or_out_of_order():
    fast, slow = band_table(bands=128)
    with pytest.raises(ValueError):
        ring.tuning_figures(fast[[0, 2, 4]], slow[[0, 2, 4]], [0, 2, 4])
    with pytest.raises(ValueError):
        ring.tuning_figures(fast[[1, 0, 2]], slow[[1, 0, 2]], [1, 0, 2])
    with pytest.raises(ValueError):
        ring.tuning_figures(fast[[0, 1]], slow[[0, 1]], [0, 1, 2])


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_stimulus_drives_moving_lines_inverted_and_code_lines_direct():
    text = ring.stimulus(0.7, [(5, 3, 0.0), (6, 3, 3e-9)], 5e-9, references=[1.9e-9], inj_en=True)
    lines = text.splitlines()
    assert lines[0] == ".param tstop=5e-09 tmax=1.5e-12"
    names = [line.split()[0] for line in lines[1:]]
    assert names == [f"Vsrc_band{b}" for b in range(7)] + [f"Vsrc_fine{b}" for b in range(8)] + \
        ["Vsrc_en", "Vsrc_arm", "Vsrc_inj_en", "Vsrc_ref", "Vsrc_restart"]
    # restart clears the sensor for the first nanosecond, through an inverting driver
    assert "Vsrc_restart src_restart 0 PWL(0 0 9.9e-10 0 1.01e-09 0.7)" in lines
    # band 5 has bit 0 high: the direct source rises with the supplies and falls on the step to 6
    assert "Vsrc_band0 src_band0 0 PWL(0 0 9e-11 0 1.1e-10 0.7 2.99e-09 0.7 3.01e-09 0)" in lines
    # bit 1 turns high on the step; bit 3 is low in both bands and stays at 0 V
    assert "Vsrc_band1 src_band1 0 PWL(0 0 2.99e-09 0 3.01e-09 0.7)" in lines
    assert "Vsrc_band3 src_band3 0 PWL(0 0)" in lines
    assert "Vsrc_inj_en src_inj_en 0 PWL(0 0 9e-11 0 1.1e-10 0.7)" in lines
    assert "Vsrc_en src_en 0 PWL(0 0 9e-11 0 1.1e-10 0.7)" in lines


def test_direct_line_refuses_a_step_during_the_supply_ramp():
    with pytest.raises(ValueError):
        ring.stimulus(0.7, [(1, 0, 0.0), (0, 0, 0.1e-9)], 5e-9, references=[1.9e-9])


def test_stimulus_refuses_a_ring_that_is_never_released():
    with pytest.raises(ValueError):
        ring.stimulus(0.7, [(0, 0, 0.0)], 5e-9)
    with pytest.raises(ValueError):
        ring.stimulus(0.7, [(0, 0, 1e-9)], 5e-9, references=[1e-9])


# ------------------------------------------------------------------------------
# Release against the neutral point
# ------------------------------------------------------------------------------

def test_release_offset_known_answer_and_sign():
    period = 222 * PS
    neutral = period - 4.5 * PS
    assert ring.release_offset(1010 * PS, 1000 * PS, neutral, period) == pytest.approx(5.5 * PS)
    assert ring.release_offset(996 * PS, 1000 * PS, neutral, period) == pytest.approx(-8.5 * PS)
    assert ring.release_offset(1010 * PS, 1000 * PS, 3 * PS, period) == pytest.approx(13 * PS)


def test_release_offset_refuses_the_tap_n_point():
    period = 222 * PS
    with pytest.raises(ValueError):
        ring.release_offset(1010 * PS, 1000 * PS, period / 2 - 4.5 * PS, period)
    with pytest.raises(ValueError):
        ring.release_offset(np.nan, 1000 * PS, period - 4.5 * PS, period)
    with pytest.raises(ValueError):
        ring.release_offset(1010 * PS, 1000 * PS, 4.5 * PS, 0.0)


def test_injection_figures_near_takes_the_tap_p_point():
    period = 200 * PS
    delays = np.arange(48) / 48 * period
    # stable points at 0.05 and 0.55 of the cycle; the one at 0.55 is steeper
    phase = delays / period - 0.05
    strong = (phase % 1 >= 0.25) & (phase % 1 < 0.75)
    shifts = np.sin(4 * np.pi * phase) * np.where(strong, 2.0, 1.0) * PS
    assert ring.injection_figures(delays, shifts, period)["neutral_s"] == pytest.approx(0.55 * period, abs=0.5 * PS)
    near = ring.injection_figures(delays, shifts, period, near=0.0)
    assert near["neutral_s"] == pytest.approx(0.05 * period, abs=0.5 * PS)
    assert near["stable_points"] == 2


def release_waves(first=2.05e-9, period=220 * PS, arm_fall=8e-9, rel=(1.95e-9, 2.0e-9), late_edge=None):
    """A ring held low until first, running until arm falls, with one rel and one injection pulse."""
    time = np.arange(0, 10e-9, 0.5 * PS)
    running = (time >= first) & (time < arm_fall)
    tap = np.where(running, clock(time - first, period, level=0.35), 0.0)
    if late_edge is not None:
        tap = np.where(np.abs(time - late_edge) < 40 * PS, 0.7, tap)
    return {
        "time": time,
        "v(tap_p)": tap,
        "v(rel)": np.where((time > rel[0]) & (time < rel[1]), 0.7, 0.0),
        "v(pulse)": np.where((time > 2.02e-9) & (time < 2.06e-9), 0.7, 0.0),
        "v(arm)": np.where((time > 1.5e-9) & (time < arm_fall), 0.7, 0.0),
        "i(vring)": np.where(running, -4e-3, -1e-3),
    }


def test_released_edges_known_answer():
    found = ring.released_edges(release_waves(), 0.35, 0.7, 4e-9, 220 * PS)
    assert found["first_rise"] == pytest.approx(2.05e-9, abs=0.5 * PS)
    assert found["pulse_centre"] == pytest.approx(2.04e-9, abs=0.5 * PS)
    assert found["rel_rise"] == pytest.approx(1.95e-9, abs=0.5 * PS)
    assert found["rel_width_ps"] == pytest.approx(50, abs=1)
    assert found["edges_before_release"] == 0 and found["edges_after_arm_low"] == 0
    assert found["power_freq_ghz"] == pytest.approx(1 / 0.22, rel=1e-3)
    assert found["ring_power_mw"] == pytest.approx(2.8, rel=1e-3)


def test_released_edges_count_an_edge_after_arm_falls():
    found = ring.released_edges(release_waves(late_edge=9e-9), 0.35, 0.7, 4e-9, 220 * PS)
    assert found["edges_after_arm_low"] == 1


def test_released_edges_refuse_a_missing_rel_pulse():
    waves = release_waves()
    waves["v(rel)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SimulationError):
        ring.released_edges(waves, 0.35, 0.7, 4e-9, 220 * PS)


# ------------------------------------------------------------------------------
# Correction sensor
# ------------------------------------------------------------------------------

def lead_line(time, steps, vdd=0.7):
    """A lead waveform that takes level k at steps[k][0], with a 20 ps edge."""
    lead = np.zeros_like(time)
    for start, level in steps:
        lead = np.where(time >= start, level * vdd, lead)
    return lead


def test_sense_decisions_read_each_level():
    time = np.arange(0, 6e-9, 1 * PS)
    lead = lead_line(time, [(1.1e-9, 1.0), (3.1e-9, 0.0), (5.1e-9, 1.0)])
    falls = np.array([1.0e-9, 3.0e-9, 5.0e-9])
    ends = np.array([2.9e-9, 4.9e-9, 6e-9])
    assert ring.sense_decisions(time, lead, falls, ends, 0.7).tolist() == [1, 0, 1]


def test_sense_decisions_refuse_a_level_in_between_or_a_late_settle():
    time = np.arange(0, 4e-9, 1 * PS)
    falls, ends = np.array([1.0e-9, 3.0e-9]), np.array([2.9e-9, 4e-9])
    half = lead_line(time, [(1.1e-9, 0.5)])
    with pytest.raises(spice.SimulationError, match="logic level"):
        ring.sense_decisions(time, half, falls, ends, 0.7)
    # lead that only turns 0.6 ns after the fall is inside the read window
    late = lead_line(time, [(1.6e-9, 1.0)])
    with pytest.raises(spice.SimulationError, match="logic level"):
        ring.sense_decisions(time, late, falls, ends, 0.7)
    with pytest.raises(spice.SimulationError, match="no time"):
        ring.sense_decisions(time, half, falls, np.array([1.2e-9, 4e-9]), 0.7)
    with pytest.raises(ValueError):
        ring.sense_decisions(time, half[:-1], falls, ends, 0.7)


def sensor_sweep(zero, neutral=214 * PS, period=220 * PS, beta=0.3, step=1 * PS):
    """A linear correction through neutral and leads that turn from 1 to 0 at zero, on a grid step apart."""
    offsets = np.arange(-8, 9) * step
    delays = (neutral + offsets) % period
    shifts = beta * offsets
    leads = np.where(((neutral + offsets) - zero) < 0, 1.0, 0.0)
    return delays, shifts, leads


@pytest.mark.parametrize("skew", [-2.3, 1.6])
def test_sense_zero_and_skew_known_answer_and_sign(skew):
    period, neutral = 220 * PS, 214 * PS
    delays, shifts, leads = sensor_sweep(neutral + skew * PS)
    zero, gap = ring.sense_zero(delays, leads, neutral, period)
    # the flip is placed midway between the two points either side of it
    assert (zero - neutral) / PS == pytest.approx(np.floor(skew) + 0.5)
    assert gap == pytest.approx(1 * PS)
    assert ring.sense_neutral(delays, shifts, neutral + 2 * PS, period) == pytest.approx(neutral, abs=1e-16)


def test_sense_zero_wraps_across_the_tap_p_rise():
    period, neutral = 220 * PS, 219 * PS
    delays, _, leads = sensor_sweep(neutral + 2.5 * PS, neutral=neutral)
    zero, _ = ring.sense_zero(delays, leads, neutral, period)
    assert zero == pytest.approx(neutral + 2.5 * PS)


def test_sense_zero_takes_the_turn_nearest_the_neutral_point_in_either_order():
    period, neutral = 220 * PS, 100 * PS
    offsets = np.arange(-8, 9) * PS
    near = np.where(offsets < 1.5 * PS, 1, 0)
    far = np.where(offsets < -5.5 * PS, 1, 0)
    both = np.where((offsets < -5.5 * PS) | ((offsets > -2 * PS) & (offsets < 1.5 * PS)), 1, 0)
    assert ring.sense_zero(neutral + offsets, near, neutral, period)[0] == pytest.approx(neutral + 1.5 * PS)
    assert ring.sense_zero(neutral + offsets, far, neutral, period)[0] == pytest.approx(neutral - 5.5 * PS)
    assert ring.sense_zero(neutral + offsets, both, neutral, period)[0] == pytest.approx(neutral + 1.5 * PS)
    assert ring.sense_zero((neutral + offsets)[::-1], both[::-1], neutral, period)[0] == \
        pytest.approx(neutral + 1.5 * PS)


def test_sense_zero_refuses_garbled_or_unturned_leads():
    period, neutral = 220 * PS, 100 * PS
    delays = neutral + np.arange(-4, 5) * PS
    with pytest.raises(ValueError, match="never turns"):
        ring.sense_zero(delays, np.ones(9), neutral, period)
    # a sensor of the wrong sign turns from 0 to 1
    with pytest.raises(ValueError, match="never turns"):
        ring.sense_zero(delays, (delays > neutral).astype(float), neutral, period)
    with pytest.raises(ValueError, match="0 or 1"):
        ring.sense_zero(delays, np.full(9, 0.5), neutral, period)
    with pytest.raises(ValueError):
        ring.sense_zero(delays[:-1], np.ones(9), neutral, period)
    with pytest.raises(ValueError):
        ring.sense_zero(np.where(delays == delays[3], np.nan, delays), np.ones(9), neutral, period)


def held_sweep(rough, offsets, rising, falling):
    """Decisions of a sensor that holds its last one: lead 1 turns 0 past the rising flip, 0 turns 1 below the
    falling flip, from lead 0 after a late anchor."""
    delays, leads, last = [], [], 0
    for offset in offsets:
        delay = rough + offset
        last = int(delay < rising) if last else int(delay < falling)
        delays.append(delay)
        leads.append(last)
    return np.array(delays), np.array(leads)


def test_falling_sweep_steps_down_finely_then_coarsely():
    offsets = np.array(ring.falling_offsets()) / PS
    assert offsets[:3] == pytest.approx([1, 0, -1]) and offsets[-1] == pytest.approx(-16)
    assert np.diff(offsets)[:11] == pytest.approx(-1) and np.diff(offsets)[11:] == pytest.approx(-2)


@pytest.mark.parametrize("band", [8.2, 1.6, 0.0])
def test_hold_band_is_the_rising_flip_less_the_falling_one(band):
    period, neutral, rough = 222 * PS, 216 * PS, 217 * PS
    rising = rough + 0.4 * PS
    delays, leads = held_sweep(rough, ring.falling_offsets(), rising, rising - band * PS)
    falling, gap = ring.sense_zero(delays, leads, neutral, period)
    held = ring.hysteresis(rising, 1 * PS, falling, gap, period)
    # each flip is read midway between two pulses 1 ps apart
    assert held["band"] / PS == pytest.approx(band, abs=0.5)
    assert held["falling_gap"] == pytest.approx(1 * PS)


def test_hold_band_reads_a_small_negative_band_as_none_and_refuses_a_larger_one():
    period = 222 * PS
    assert ring.hysteresis(100 * PS, 1 * PS, 100.8 * PS, 1 * PS, period)["band"] == 0.0
    with pytest.raises(ValueError, match="late of the rising"):
        ring.hysteresis(100 * PS, 1 * PS, 103 * PS, 1 * PS, period)
    # the flips may lie on either side of the tap_p rise
    assert ring.hysteresis(1 * PS, 1 * PS, 219 * PS, 1 * PS, period)["band"] == pytest.approx(4 * PS)


def test_sense_sign_errors_count_wrong_leads_between_the_peaks():
    period, neutral = 220 * PS, 100 * PS
    offsets = np.arange(-30, 31, 3) * PS
    shifts = np.where(np.abs(offsets) <= 15 * PS, offsets, np.sign(offsets) * (30 * PS - np.abs(offsets))) * 0.3
    leads = (offsets < 0).astype(float)
    # the point at the neutral point itself lies between neutral and zero, so ten are judged
    assert ring.sense_sign_errors(neutral + offsets, shifts, leads, neutral, neutral, period) == (0, 10)
    wrong = leads.copy()
    wrong[offsets == 9 * PS] = 1
    wrong[offsets == -30 * PS] = 0          # beyond the early peak, so not judged
    assert ring.sense_sign_errors(neutral + offsets, shifts, wrong, neutral, neutral, period) == (1, 10)
    # the points between the neutral point and the zero are left out
    assert ring.sense_sign_errors(neutral + offsets, shifts, leads, neutral, neutral + 4 * PS, period) == (0, 9)
    with pytest.raises(ValueError):
        ring.sense_sign_errors(neutral + offsets, shifts[:-1], leads, neutral, neutral, period)


def test_sense_equilibrium_known_answer_and_sign():
    period, neutral = 220 * PS, 214 * PS
    delays, shifts, _ = sensor_sweep(0.0, neutral=neutral)
    # a zero 2.5 ps early of neutral meets a correction of -0.75 ps, which holds back a ring running slow
    correction, error, ratio = ring.sense_equilibrium(delays, shifts, neutral - 2.5 * PS, period, 4 * PS, 3 * PS,
                                                      18 * period)
    assert correction == pytest.approx(-0.75 * PS)
    assert error == pytest.approx(-100 * 0.75 / (18 * 220))
    assert ratio == pytest.approx(0.25)
    # across the tap_p rise the curve wraps, and a late zero gives the other sign
    correction, error, _ = ring.sense_equilibrium(delays, shifts, (neutral + 7.5 * PS) % period, period,
                                                  4 * PS, 3 * PS, 18 * period)
    assert correction == pytest.approx(2.25 * PS) and error > 0


def test_sense_equilibrium_refuses_garbled_input():
    period, neutral = 220 * PS, 214 * PS
    delays, shifts, _ = sensor_sweep(0.0, neutral=neutral)
    with pytest.raises(ValueError):
        ring.sense_equilibrium(delays, shifts, float("nan"), period, 4 * PS, 3 * PS, 4e-9)
    with pytest.raises(ValueError):
        ring.sense_equilibrium(delays, shifts, neutral, period, 0.0, 3 * PS, 4e-9)
    with pytest.raises(ValueError):
        ring.sense_equilibrium(delays, shifts[:-1], neutral, period, 4 * PS, 3 * PS, 4e-9)


def test_tuning_stimulus_releases_once_with_rel_and_drives_codes_direct():
    text = ring.tuning_stimulus(0.7, [(5, 3, 0.0), (6, 3, 3e-9)], 5e-9)
    lines = text.splitlines()
    assert lines[0] == ".param tstop=5e-09 tmax=1.5e-12"
    names = [line.split()[0] for line in lines[1:]]
    assert names == [f"Vsrc_band{b}" for b in range(7)] + [f"Vsrc_fine{b}" for b in range(8)] + \
        ["Vsrc_en", "Vsrc_arm", "Vsrc_rel", "Vsrc_restart"]
    assert "Vsrc_band0 src_band0 0 PWL(0 0 9e-11 0 1.1e-10 0.7 2.99e-09 0.7 3.01e-09 0)" in lines
    # rel is high for 38 ps around the release at 2 ns, through an inverting driver
    assert "Vsrc_rel src_rel 0 PWL(0 0.7 1.971e-09 0.7 1.991e-09 0 2.009e-09 0 2.029e-09 0.7)" in lines
    # arm rises at 1.5 ns, through an inverting driver
    assert "Vsrc_arm src_arm 0 PWL(0 0.7 1.49e-09 0.7 1.51e-09 0)" in lines


def test_tuning_stimulus_refuses_a_release_before_the_arm_or_after_the_end():
    with pytest.raises(ValueError):
        ring.tuning_stimulus(0.7, [(0, 0, 0.0)], 5e-9, release=1.5e-9)
    with pytest.raises(ValueError):
        ring.tuning_stimulus(0.7, [(0, 0, 0.0)], 2.0e-9)
    with pytest.raises(ValueError):
        ring.tuning_stimulus(0.7, [(0, 0, 1e-9)], 5e-9)


# ------------------------------------------------------------------------------
# Lock codes of each ratio
# ------------------------------------------------------------------------------

def test_fine_share_known_answer_and_ends():
    fast, slow = 1 / (200 * PS), 1 / (210 * PS)
    assert ring.fine_share(fast, slow, 1 / (202.5 * PS)) == pytest.approx(0.25)
    assert ring.fine_share(fast, slow, fast) == pytest.approx(0.0)
    assert ring.fine_share(fast, slow, 1 / (215 * PS)) == pytest.approx(1.5)


@pytest.mark.parametrize("fast, slow, target", [(4.4e9, 4.6e9, 4.5e9), (4.6e9, 4.4e9, float("nan")),
                                                (4.6e9, 0.0, 4.5e9), (4.6e9, 4.4e9, -1.0)])
def test_fine_share_refuses_swapped_or_garbled_ends(fast, slow, target):
    with pytest.raises(ValueError):
        ring.fine_share(fast, slow, target)


def test_band_move_goes_slower_above_the_middle_and_faster_below():
    assert ring.band_move(0.5) == 0
    assert ring.band_move(0.7) == 0
    assert ring.band_move(0.8) == 1
    assert ring.band_move(0.2) == -1
    assert ring.band_move(1.9) == 3
    with pytest.raises(ValueError):
        ring.band_move(float("nan"))


def fake_ring(band, fine, band_ps=3.0, fine_ps=7.0, fast_ps=145.0):
    """Frequency (Hz) of a ring whose period is linear in band and fine code."""
    return 1 / ((fast_ps + band_ps * band + fine_ps * fine / (ring.FINES - 1)) * PS)


def bare_setup(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typical\n.temp 25\n")
    netlist.write_text("* cells\n")
    return spice.Setup("typical", header, netlist, tmp_path)


def codes_setup(monkeypatch, tmp_path):
    runs = []

    def sweep(setup, codes, periods, name, **options):
        runs.append(list(codes))
        return np.array([fake_ring(band, fine) for band, fine in codes]), 0.0

    # The estimate of the ends puts every ratio one band fast of the band that holds it in the middle.
    monkeypatch.setattr(ring, "ends", lambda setup: (141 * PS, (141 + 3.0 * 127 + 6.75) * PS))
    monkeypatch.setattr(ring, "sweep", sweep)
    return bare_setup(tmp_path), runs


def test_ratio_codes_known_answer(monkeypatch, tmp_path):
    setup, runs = codes_setup(monkeypatch, tmp_path)
    codes = ring.ratio_codes(setup, ratios=(12, 18))
    for n, (band, fine) in codes.items():
        assert abs(1 / fake_ring(band, fine) - 1 / (n * 250e6)) <= 7.0 * PS / 255 / 2 + 1e-18
        assert 0.25 * 255 <= fine <= 0.75 * 255
    assert codes[18] == (25, 81)
    assert [sorted({band for band, _ in codes}) for codes in runs] == [[26, 63], [25, 62], [25, 62]]


def test_ratio_codes_take_the_ends_already_measured(monkeypatch, tmp_path):
    setup, runs = codes_setup(monkeypatch, tmp_path)
    points = [(band, fine, fake_ring(band, fine)) for band in range(20, 30) for fine in (0, ring.FINES - 1)]
    assert ring.ratio_codes(setup, ratios=(18,), points=points) == {18: (25, 81)}
    assert runs == [[(25, 81)]]


def test_ratio_codes_refine_a_fine_code_that_the_ends_miss(monkeypatch, tmp_path):
    setup, runs = codes_setup(monkeypatch, tmp_path)
    points = [(band, fine, fake_ring(band, fine)) for band in range(20, 30) for fine in (0, ring.FINES - 1)]
    # The ring runs 0.6 ps slow at the middle of its fine range, so the ends alone give a code 18 LSB high.
    bowed = lambda band, fine: 1 / (1 / fake_ring(band, fine) + 0.6 * PS * np.sin(np.pi * fine / 255))
    monkeypatch.setattr(ring, "sweep", lambda setup, codes, periods, name, **options: (
        runs.append(list(codes)) or np.array([bowed(band, fine) for band, fine in codes]), 0.0))
    band, fine = ring.ratio_codes(setup, ratios=(18,), points=points)[18]
    assert (band, fine) == (25, 81 - 18)
    assert abs(1 / bowed(band, fine) - 1 / 4.5e9) < 3 * 7 * PS / 255
    assert runs == [[(25, 81)]]


def test_fine_refined_known_answer_and_sign():
    fast, slow = 1 / (200 * PS), 1 / (207 * PS)
    target = 1 / (203.5 * PS)
    assert ring.fine_refined(128, 1 / (203.5 * PS), target, fast, slow) == 128
    assert ring.fine_refined(128, 1 / (204.5 * PS), target, fast, slow) == 128 - 36
    assert ring.fine_refined(128, 1 / (202.5 * PS), target, fast, slow) == 128 + 36
    assert ring.fine_refined(250, 1 / (202.5 * PS), target, fast, slow) == 255
    assert ring.fine_refined(5, 1 / (204.5 * PS), target, fast, slow) == 0


@pytest.mark.parametrize("fine, frequency", [(300, 4.9e9), (-1, 4.9e9), (128, float("nan")), (128, 0.0)])
def test_fine_refined_refuses_garbled_input(fine, frequency):
    with pytest.raises(ValueError):
        ring.fine_refined(fine, frequency, 4.9e9, 5e9, 4.8e9)


def test_ratio_codes_fail_where_no_band_holds_the_target(monkeypatch, tmp_path):
    setup, _ = codes_setup(monkeypatch, tmp_path)
    with pytest.raises(spice.SimulationError, match="no band holds"):
        ring.ratio_codes(setup, ratios=(40,))


def test_ratio_codes_leave_out_a_ratio_in_a_gap_between_bands(monkeypatch, tmp_path):
    setup, _ = codes_setup(monkeypatch, tmp_path)
    # The ring of codes_setup with band 24 and below 6 ps faster and band 25 and above 6 ps slower leaves a gap
    # from 218 to 226 ps, in which 222.2 ps (N = 18) lies, while N = 12 still has its band.
    gapped = lambda band, fine: 1 / (1 / fake_ring(band, fine) + (-6 if band < 25 else 6) * PS)
    monkeypatch.setattr(ring, "sweep", lambda setup, codes, periods, name, **options: (
        np.array([gapped(band, fine) for band, fine in codes]), 0.0))
    assert ring.ratio_codes(setup, ratios=(12, 18)) == ring.ratio_codes(setup, ratios=(12,))
    with pytest.raises(spice.SimulationError, match="no ratio"):
        ring.ratio_codes(setup, ratios=(18,))


# ------------------------------------------------------------------------------
# Unstable zeros
# ------------------------------------------------------------------------------

def two_point_curve(period, neutral, points=12):
    """A correction with stable points at neutral and half a cycle away, unstable zeros a quarter cycle off."""
    delays = np.arange(points) / points * period
    return delays, np.sin(4 * np.pi * (delays - neutral) / period) * PS


@pytest.mark.parametrize("neutral", [0.3, 0.98])
def test_unstable_zeros_known_answer_in_either_order(neutral):
    period = 200 * PS
    delays, shifts = two_point_curve(period, neutral * period, points=48)
    zeros = ring.unstable_zeros(delays, shifts, period, neutral * period)
    assert zeros["late"][0] == pytest.approx(50 * PS, abs=0.5 * PS)
    assert zeros["early"][0] == pytest.approx(-50 * PS, abs=0.5 * PS)
    for side in ("early", "late"):
        zero, low, high = zeros[side]
        assert low < zero < high and high - low == pytest.approx(period / 48, abs=1e-3 * PS)
    order = np.random.default_rng(1).permutation(delays.size)
    shuffled = ring.unstable_zeros(delays[order], shifts[order], period, neutral * period)
    assert all(shuffled[side] == pytest.approx(zeros[side]) for side in zeros)


def test_unstable_zeros_tell_the_sides_apart():
    period = 300 * PS
    delays = np.arange(60) / 60 * period
    offset = (delays + period / 2) % period - period / 2
    # rises through 0 at the neutral point, back through zero 40 ps early and 70 ps late
    shifts = np.where(offset < 0, -np.sin(np.pi * np.clip(-offset / (40 * PS), 0, 2)),
                      np.sin(np.pi * np.clip(offset / (70 * PS), 0, 2))) * PS
    shifts[np.abs(offset) > 100 * PS] = 0.5 * PS
    zeros = ring.unstable_zeros(delays, shifts, period, 0.0)
    assert zeros["early"][0] == pytest.approx(-40 * PS, abs=0.1 * PS)
    assert zeros["late"][0] == pytest.approx(70 * PS, abs=0.1 * PS)
    mirrored = ring.unstable_zeros(-delays % period, -shifts, period, 0.0)
    assert mirrored["early"][0] == pytest.approx(-70 * PS, abs=0.1 * PS)
    assert mirrored["late"][0] == pytest.approx(40 * PS, abs=0.1 * PS)


def test_unstable_zeros_take_the_nearest_turn_in_either_order():
    period = 300 * PS
    delays = np.arange(90) / 90 * period
    shifts = np.sin(6 * np.pi * delays / period) * PS
    zeros = ring.unstable_zeros(delays, shifts, period, 0.0)
    assert zeros["late"][0] == pytest.approx(50 * PS, abs=0.5 * PS)
    assert zeros["early"][0] == pytest.approx(-50 * PS, abs=0.5 * PS)
    backward = ring.unstable_zeros(delays[::-1], shifts[::-1], period, 0.0)
    assert all(backward[side] == pytest.approx(zeros[side]) for side in zeros)


def test_unstable_zeros_leave_out_scatter_next_to_the_neutral_point():
    period = 200 * PS
    delays, shifts = two_point_curve(period, 0.0, points=48)
    delays, shifts = np.append(delays, 1 * PS), np.append(shifts, -0.2 * PS)
    assert ring.unstable_zeros(delays, shifts, period, 0.0, clear=5 * PS)["late"][0] == pytest.approx(50 * PS,
                                                                                                       abs=0.5 * PS)
    with pytest.raises(ValueError):
        ring.unstable_zeros(delays, shifts, period, 0.0)


def test_unstable_zeros_refuse_garbled_or_unturned_curves():
    period = 200 * PS
    delays, shifts = two_point_curve(period, 0.0)
    with pytest.raises(ValueError):
        ring.unstable_zeros(delays, -shifts, period, 0.0)
    with pytest.raises(ValueError):
        ring.unstable_zeros(delays, np.abs(shifts) + 0.1 * PS, period, 0.0)
    with pytest.raises(ValueError):
        ring.unstable_zeros(delays[:5], shifts, period, 0.0)
    with pytest.raises(ValueError):
        ring.unstable_zeros(delays, np.where(delays > 50 * PS, np.nan, shifts), period, 0.0)
    with pytest.raises(ValueError):
        ring.unstable_zeros(delays, shifts, 0.0, 0.0)


def test_zero_offsets_fill_the_gap_at_most_a_step_apart():
    offsets = ring.zero_offsets(40 * PS, 58.5 * PS, 3 * PS)
    assert len(offsets) == 6
    spaced = np.diff([40 * PS] + offsets + [58.5 * PS])
    assert spaced == pytest.approx(np.full(7, 18.5 * PS / 7))
    assert len(ring.zero_offsets(-60 * PS, -30 * PS, 3 * PS)) == 9
    assert ring.zero_offsets(0.0, 2 * PS, 3 * PS) == []


@pytest.mark.parametrize("low, high, step", [(50 * PS, 40 * PS, 3 * PS), (40 * PS, 50 * PS, 0.0),
                                             (float("nan"), 50 * PS, 3 * PS)])
def test_zero_offsets_refuse_garbled_input(low, high, step):
    with pytest.raises(ValueError):
        ring.zero_offsets(low, high, step)


def test_ratio_figures_name_each_ratio():
    injected = {18: {"beta": 0.33, "hold_range_peak_pct": 0.1}, 12: {"beta": 0.32, "hold_range_peak_pct": 0.12}}
    assert ring.ratio_figures(injected, keys=("beta",)) == {"beta_n12": 0.32, "beta_n18": 0.33}


def stepped_setup(tmp_path, corner):
    header, netlist = tmp_path / f"{corner}.spice", tmp_path / "cells.spice"
    header.write_text(f"* {corner}\n")
    netlist.write_text("* cells\n")
    return spice.Setup(corner, header, netlist, tmp_path)


def test_stepped_run_shortens_the_step_after_a_stall_for_every_later_run(monkeypatch, tmp_path):
    monkeypatch.setattr(ring, "_SWEEP_STEPS", {})
    monkeypatch.setattr(ring, "RETRY_STEPS", (2.5e-12, 2e-12))
    tried = []

    def fake(setup, name, text, bench=ring.BENCH):
        step = float(text)
        tried.append((name, step))
        if step > 2.2e-12:
            raise spice.SimulationError("waves: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.3e-09")
        return {"step": step}

    monkeypatch.setattr(ring, "run", fake)
    fast = stepped_setup(tmp_path, "fast")
    assert ring.stepped_run(fast, "fast_n18_cycle", str) == {"step": 2e-12}
    assert tried == [("fast_n18_cycle", 3e-12), ("fast_n18_cycle_retry", 2.5e-12),
                     ("fast_n18_cycle_retry2", 2e-12)]
    ring.stepped_run(fast, "fast_n18_close", str)
    assert tried[-1] == ("fast_n18_close", 2e-12)
    # other cells start again from the sweep step
    ring.stepped_run(stepped_setup(tmp_path, "slow"), "slow_n18_cycle", str)
    assert tried[-3][1] == ring.SWEEP_STEP


def test_stepped_run_stops_past_the_last_step_and_on_other_errors(monkeypatch, tmp_path):
    monkeypatch.setattr(ring, "_SWEEP_STEPS", {})
    tried = []

    def stalls(setup, name, text, bench=ring.BENCH):
        tried.append(float(text))
        raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(ring, "run", stalls)
    with pytest.raises(spice.SimulationError):
        ring.stepped_run(stepped_setup(tmp_path, "fast"), "fast_n12_cycle", str)
    assert tried == [ring.SWEEP_STEP, *ring.RETRY_STEPS]

    def broken(setup, name, text, bench=ring.BENCH):
        tried.append(float(text))
        raise spice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(ring, "run", broken)
    monkeypatch.setattr(ring, "_SWEEP_STEPS", {})
    del tried[:]
    with pytest.raises(spice.SimulationError):
        ring.stepped_run(stepped_setup(tmp_path, "slow"), "slow_n12_cycle", str)
    assert tried == [ring.SWEEP_STEP]


def bent_curve(offsets_ps):
    """A correction (s) that turns back through zero at -105 ps and 58 ps from a neutral point at 0, along
    parabolas on each side."""
    offsets_ps = np.asarray(offsets_ps, float)
    early = 0.004 * (offsets_ps + 105) * (offsets_ps - 60)
    late = -0.004 * (offsets_ps - 58) * (offsets_ps + 70)
    return np.where(offsets_ps < 0, early, late) * PS


def test_curved_zero_finds_the_zeros_of_a_bent_curve():
    period, neutral = 333 * PS, 300 * PS
    offsets = np.array([-160, -132, -104.5 - 24, -76, -48, -20, 8, 36, 64, 92, 120]) * 1.0
    delays = (neutral + offsets * PS) % period
    shifts = bent_curve(offsets)
    zeros = ring.unstable_zeros(delays, shifts, period, neutral, clear=5 * PS)
    late = ring.curved_zero(delays, shifts, period, neutral, *zeros["late"][1:])
    early = ring.curved_zero(delays, shifts, period, neutral, *zeros["early"][1:])
    assert late == pytest.approx(58 * PS, abs=0.01 * PS)
    assert early == pytest.approx(-105 * PS, abs=0.01 * PS)
    # a line through the two points around each zero misses it by more than half a picosecond
    assert abs(zeros["late"][0] - 58 * PS) > 0.5 * PS and abs(zeros["early"][0] + 105 * PS) > 0.5 * PS


def test_curved_zero_refuses_points_that_do_not_hold_a_zero():
    period, neutral = 333 * PS, 300 * PS
    offsets = np.array([-132, -76, -20, 8, 36, 64, 92]) * 1.0
    delays, shifts = (neutral + offsets * PS) % period, bent_curve(offsets)
    with pytest.raises(ValueError):
        ring.curved_zero(delays, shifts, period, neutral, 36 * PS, 92 * PS)
    with pytest.raises(ValueError):
        ring.curved_zero(delays, shifts, period, neutral, 8 * PS, 36 * PS)
    with pytest.raises(ValueError):
        ring.curved_zero(delays, shifts, period, neutral, 64 * PS, 36 * PS)
    with pytest.raises(ValueError):
        ring.curved_zero(delays, np.where(offsets == 64, np.nan, shifts), period, neutral, 36 * PS, 64 * PS)


def test_injections_release_once_and_run_once(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typical\n")
    netlist.write_text("* cells\n")
    setup = spice.Setup("typical", header, netlist, tmp_path)
    measured, released = [], []

    def fake(setup, n, band, fine, f_ref):
        measured.append((n, band, fine))
        return {"beta": 0.3 + n / 1000, "neutral_ps": 210.0, "inject_freq_ghz": n * 0.25}

    def release(setup, band, fine, neutral, period):
        released.append((band, fine, neutral, period))
        return {"release_offset_ps": -2.0}

    monkeypatch.setattr(ring, "ratio_injection", fake)
    monkeypatch.setattr(ring, "release_run", release)
    monkeypatch.setattr(ring, "_RATIO_INJECTED", {})
    codes = {12: (60, 100), 15: (40, 120), 18: (23, 137)}
    found = ring.injections(setup, codes=codes)
    assert sorted(found) == [12, 15, 18] and found[12]["beta"] == pytest.approx(0.312)
    assert measured == [(12, 60, 100), (15, 40, 120), (18, 23, 137)]
    assert released == [(23, 137, pytest.approx(210e-12), pytest.approx(1 / 4.5e9))]
    assert found[12]["release"]["release_offset_ps"] == found[18]["release"]["release_offset_ps"] == -2.0
    ring.injections(setup, codes=codes)
    assert len(measured) == 3 and len(released) == 1
    with pytest.raises(ValueError):
        ring.injections(setup, ratios=(12, 15), codes=codes)


# ------------------------------------------------------------------------------
# Supply and temperature
# ------------------------------------------------------------------------------

def test_drift_figures_known_answer_and_sign():
    # 4.568 GHz at the corner, 4.5094 GHz with 7 mV less supply, 4.5104 GHz at 10 degrees C more
    figures = ring.drift_figures(4.568e9, 4.5094e9, 4.5104e9, -7e-3, 10.0)
    assert figures["pushing_pct_per_mv"] == pytest.approx(0.18326, rel=1e-3)
    assert figures["tempco_pct_per_c"] == pytest.approx(-0.12609, rel=1e-3)
    swapped = ring.drift_figures(4.5094e9, 4.568e9, 4.568e9, -7e-3, 10.0)
    assert swapped["pushing_pct_per_mv"] < 0 < swapped["tempco_pct_per_c"]


@pytest.mark.parametrize("values", [(4.5e9, 4.4e9, 4.4e9, 0.0, 5.0), (4.5e9, 4.4e9, 4.4e9, -5e-3, 0.0),
                                    (0.0, 4.4e9, 4.4e9, -5e-3, 5.0), (4.5e9, float("nan"), 4.4e9, -5e-3, 5.0)])
def test_drift_figures_refuse_garbled_input(values):
    with pytest.raises(ValueError):
        ring.drift_figures(*values)


def test_hold_equivalents_known_answer():
    found = ring.hold_equivalents(0.099, 0.18326, -0.12609)
    assert found["hold_supply_mv"] == pytest.approx(0.5402, rel=1e-3)
    assert found["hold_temp_c"] == pytest.approx(0.7851, rel=1e-3)
    assert ring.hold_equivalents(0.099, -0.18326, 0.12609) == pytest.approx(found)
    assert ring.hold_equivalents(0.198, 0.18326, -0.12609)["hold_supply_mv"] == pytest.approx(1.0804, rel=1e-3)


@pytest.mark.parametrize("values", [(-0.1, 0.2, -0.1), (float("nan"), 0.2, -0.1), (0.1, 0.0, -0.1),
                                    (0.1, 0.2, float("inf"))])
def test_hold_equivalents_refuse_garbled_input(values):
    with pytest.raises(ValueError):
        ring.hold_equivalents(*values)


def test_analysis_temperature_reads_the_log():
    log = "Circuit: x\nDoing analysis at TEMP = 30.000000 and TNOM = 27.000000\nrel_rise = 1e-9\n"
    assert ring.analysis_temperature(log) == 30.0
    assert ring.analysis_temperature(log.replace("30.000000", "-35.000000")) == -35.0
    with pytest.raises(ValueError):
        ring.analysis_temperature("rel_rise = 1e-9\n")
    with pytest.raises(ValueError):
        ring.analysis_temperature(log + log.replace("30.0", "25.0"))


def test_corner_temperature_reads_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.include models\n.temp 125\n.param vdd=0.665\n")
    setup = spice.Setup("slow", header, header, tmp_path)
    assert ring.corner_temperature(setup) == 125.0
    header.write_text("* slow\n.param vdd=0.665\n")
    with pytest.raises(spice.SimulationError):
        ring.corner_temperature(setup)


def test_ends_run_once_for_threads_at_once(monkeypatch, tmp_path):
    import threading
    import time as clock

    runs = []

    def sweep(setup, codes, periods, name, **options):
        runs.append(name)
        clock.sleep(0.05)
        return np.array([6e9, 1.5e9]), 0.0

    monkeypatch.setattr(ring, "sweep", sweep)
    monkeypatch.setattr(ring, "_ENDS", {})
    setup = bare_setup(tmp_path)
    found = []
    threads = [threading.Thread(target=lambda: found.append(ring.ends(setup))) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert runs == ["typical_ends"]
    assert found == [(1 / 6e9, 1 / 1.5e9)] * 3


def test_neutral_fill_only_where_the_sensor_turns_far_from_the_neutral_point():
    period = 250e-12
    assert ring.neutral_fill(-3e-12, 0.0, period) == []
    assert ring.neutral_fill(3.9e-12, 0.0, period) == []
    near_end = ring.neutral_fill(10e-12, 248e-12, period)
    assert near_end == [(248e-12 + k * 2e-12) / period for k in range(-2, 3)]
    early = ring.neutral_fill(-7e-12, 1e-12, period)
    assert early == pytest.approx([(1e-12 + k * 2e-12) / period for k in range(-2, 3)])
    assert ring.neutral_fill(5e-12, 0.0, period) == ring.neutral_fill(-5e-12, 0.0, period)


def test_neutral_fill_refuses_a_bad_period():
    with pytest.raises(ValueError):
        ring.neutral_fill(10e-12, 0.0, 0.0)


def test_sense_neutral_widens_its_span_only_when_too_few_points_lie_near():
    period, neutral, beta = 220 * PS, 100 * PS, 0.3
    # a far grid and three points near: the 6 ps span holds 3, the 9 ps span 5
    offsets = np.array([-40, -22, -8, -5, 0, 5, 8, 22, 40]) * PS
    delays, shifts = neutral + offsets, beta * offsets
    assert ring.sense_neutral(delays, shifts, neutral + 1 * PS, period) == pytest.approx(neutral, abs=1e-16)
    # a bend beyond 6 ps is left out when the near points suffice
    near = np.array([-5, -3, -1, 2, 4, 10, 11]) * PS
    bent = np.where(near > 6 * PS, 0.0, beta * near)
    assert ring.sense_neutral(neutral + near, bent, neutral, period) == pytest.approx(neutral, abs=1e-16)
    with pytest.raises(ValueError, match="4 are needed"):
        ring.sense_neutral(neutral + np.array([-40, -22, 0, 22, 40]) * PS, beta * np.array([-40, -22, 0, 22, 40]) * PS,
                           neutral, period)
