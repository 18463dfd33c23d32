# ------------------------------------------------------------------------------
# test_lock.py    lock run stimulus and tracking proof
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from saplock import lock, model, ring, spice


def test_reference_edges_are_4ns_apart_and_step_once():
    edges = lock.reference_edges(20, step=60e-12, step_edge=8)
    spacing = np.diff(edges)
    assert spacing[0] == pytest.approx(4e-9)
    assert spacing[6] == pytest.approx(4e-9 + 60e-12)
    assert np.allclose(np.delete(spacing, 6), 4e-9)
    assert edges[0] == pytest.approx(lock.T_FIRST)


def test_reference_edges_may_release_sooner():
    edges = lock.reference_edges(3, first=1e-9, arm=2.5e-9)
    assert edges == pytest.approx([1e-9, 3.5e-9, 7.5e-9, 11.5e-9])
    stepped = lock.reference_edges(4, step=20e-12, step_edge=3, first=1e-9, arm=2.5e-9)
    assert np.diff(stepped) == pytest.approx([2.5e-9, 4.02e-9, 4e-9, 4e-9])


def test_reference_pwl_rises_at_the_edges():
    text = lock.reference_pwl([2e-9, 6e-9], 0.7)
    values = [float(word) for word in text.split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[1] == (pytest.approx(1.99e-9), 0.0)
    assert points[2] == (pytest.approx(2.01e-9), 0.7)
    assert points[4] == (pytest.approx(4.01e-9), 0.0)


def inverted_lines(code, time):
    return [np.where(np.full(time.shape, (code >> bit) & 1), 0.0, 0.7) for bit in range(8)]


@pytest.mark.parametrize("code", [0, 1, 128, 179, 255])
def test_codes_read_from_inverted_lines(code):
    time = np.linspace(0, 1e-9, 11)
    assert lock.codes_at(time, inverted_lines(code, time), [0.5e-9], 0.35)[0] == code


def test_codes_follow_a_change():
    time = np.array([0.0, 1e-9, 1.01e-9, 2e-9])
    lines = [np.array([0.7, 0.7, 0.0, 0.0])] + [np.full(4, 0.7)] * 7
    assert lock.codes_at(time, lines, [0.5e-9, 1.5e-9], 0.35).tolist() == [0, 1]


def test_decisions_read_lead_high_as_one():
    time = np.array([0.0, 1e-9, 2e-9])
    assert lock.decisions_at(time, np.array([0.0, 0.7, 0.7]), [0.2e-9, 1.5e-9], 0.35).tolist() == [0, 1]


def test_tracking_that_moves_towards_the_target_is_proven():
    codes = np.array([211] * 5 + [210, 209, 208, 208, 209, 208, 208])
    leads = np.array([0] * 5 + [1, 1, 1, 0, 1, 0, 1])
    moved, both = lock.tracking_proof(codes, leads, 211, 208, 4, 10)
    assert moved == 3
    assert both


def test_tracking_that_moves_away_is_not_proven():
    codes = np.array([211] * 5 + [212, 213, 214, 215, 216])
    leads = np.array([0] * 10)
    moved, both = lock.tracking_proof(codes, leads, 211, 208, 4, 9)
    assert moved <= 0
    assert not both


def test_tracking_direction_from_below():
    codes = np.array([100, 100, 101, 102, 103, 103])
    leads = np.array([0, 0, 0, 0, 1, 0])
    moved, both = lock.tracking_proof(codes, leads, 100, 103, 1, 6)
    assert moved == 3
    assert both


def test_dead_tracking_is_not_proven():
    codes = np.full(12, 211)
    leads = np.array([1] * 12)
    moved, both = lock.tracking_proof(codes, leads, 211, 208, 4, 10)
    assert moved == 0
    assert not both


def test_preset_equal_to_target_fails():
    with pytest.raises(lock.LockError):
        lock.tracking_proof(np.full(5, 7), np.zeros(5, int), 7, 7, 1, 4)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_dither_centre_and_codes():
    centre, codes = lock.dither(np.array([212, 210, 208, 209, 208, 209, 209, 208]), 6)
    assert centre == pytest.approx(8.5 / 1 + 200)
    assert codes == (208, 209)


def test_dither_refuses_a_ramp():
    with pytest.raises(lock.LockError):
        lock.dither(np.array([212, 211, 210, 209, 208]), 5)
    with pytest.raises(ValueError):
        lock.dither(np.array([1, 2]), 3)


def test_equilibrium_interpolates_and_takes_the_worse_code():
    target = 4.5e9
    at_centre, worse = lock.equilibrium(208.25, (208, 209), (target * 1.0004, target * 0.9998), target)
    assert at_centre == pytest.approx(0.04 - 0.25 * 0.06)
    assert worse == pytest.approx(0.04)
    at_centre, worse = lock.equilibrium(208.25, (208, 209), (target * 0.9998, target * 1.0004), target)
    assert worse == pytest.approx(0.04)
    assert at_centre == pytest.approx(-0.02 + 0.25 * 0.06)


def test_equilibrium_refuses_a_centre_outside_its_codes():
    with pytest.raises(ValueError):
        lock.equilibrium(210.5, (208, 209), (4.5e9, 4.5e9), 4.5e9)
    with pytest.raises(ValueError):
        lock.equilibrium(208.5, (208, 209), (0.0, 4.5e9), 4.5e9)


# ------------------------------------------------------------------------------
# Start and proof of the transistor run
# ------------------------------------------------------------------------------

def test_preset_offset_fills_three_quarters_of_the_hold_range():
    assert lock.preset_offset(0.100, 0.020) == 3
    assert lock.preset_offset(0.200, 0.020) == 4
    assert lock.preset_offset(0.060, 0.020) == 2


def test_preset_offset_refuses_a_narrow_hold_range_or_garbage():
    with pytest.raises(lock.LockError):
        lock.preset_offset(0.030, 0.020)
    with pytest.raises(ValueError):
        lock.preset_offset(0.1, 0.0)


def test_correction_proof_up_and_down():
    codes = [240] * 8 + [241, 241, 242, 242]
    decisions = [0] * 12
    assert lock.correction_proof(codes, decisions, 240, 1, 8) == (2, True)
    codes = [240] * 8 + [239, 238, 238, 237]
    decisions = [0] * 8 + [1] * 4
    assert lock.correction_proof(codes, decisions, 240, -1, 8) == (3, True)


def test_correction_proof_sees_a_wrong_sign():
    codes = [240] * 8 + [239, 238, 237, 236]
    decisions = [0] * 8 + [1] * 4
    moved, right = lock.correction_proof(codes, decisions, 240, 1, 8)
    assert moved <= 0
    assert not right


def test_correction_proof_refuses_garbage():
    with pytest.raises(ValueError):
        lock.correction_proof([1, 2], [0], 1, 1, 0)
    with pytest.raises(ValueError):
        lock.correction_proof([1, 2], [0, 0], 1, 0, 0)


def test_transistor_run_reads_ten_cycles_that_start_after_the_release():
    rises = lock.reference_edges(lock.LOCKED_EDGES)
    window_from = len(rises) - 1 - lock.FINAL_CYCLES
    release = lock.TRANSISTOR_RELEASE - 1
    step = lock.STEP_EDGE_LOCKED - 1
    assert step - release == lock.STEP_LEAD >= 1
    # the final window starts six pulses after the step, where the model has closed a 20 ps step to 3 ps
    assert window_from - step == lock.STEP_CYCLES - lock.FINAL_CYCLES == 6
    assert len(rises) - 1 - step == lock.STEP_CYCLES
    # the pulses compared with the model, from the step on, lie inside the run
    assert step + lock.STEP_CYCLES < len(rises)
    # the first tracking decision falls inside the run, with room for the code to move
    assert lock.TRANSISTOR_RELEASE + lock.LOCKED_HOLD - 1 <= len(rises) - 4


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def pulse_waves(lateness, shifts, ratio=18, neutral=-0.02, lag=64e-12, rise=2e-12, points=40):
    """tap_p and pulse lines of a ring whose edge is lateness[k] late at the pulse of reference edge k, and
    shifts[k] later after it: a square tap_p wave and 40 ps pulses lag after each reference edge."""
    rises = lock.reference_edges(len(lateness) + 1)
    period = lock.T_REF / ratio
    taps, centres = [], []
    for k, (late, shift) in enumerate(zip(lateness, shifts)):
        centre = rises[k] + lag
        centres.append(centre)
        # the rise before the pulse lies neutral + 1 cycles before it on a ring that is on time
        first = centre - (1 + neutral) * period + late
        before = first - period * np.arange(8, -1, -1)
        after = first + period + shift + period * np.arange(ratio - 9)
        taps += list(before) + list(after)
    time = np.arange(rises[0] - 1e-9, rises[-1], 0.25e-12)

    def square(edges, width):
        wave = np.zeros_like(time)
        for edge in edges:
            wave += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
        return 0.7 * wave

    tap = square(taps, period / 2)
    pulse = square(np.array(centres) - 20e-12, 40e-12)
    return time, tap, pulse, rises


def test_pulse_lateness_reads_each_pulse_against_the_neutral_point():
    lateness = np.array([-20.0, -14.0, -9.5, -6.0, 4.0]) * 1e-12
    shifts = np.array([6.0, 4.5, 3.5, 2.0, -1.5]) * 1e-12
    time, tap, pulse, rises = pulse_waves(lateness, shifts)
    arrival, corrected, lag = lock.pulse_lateness(time, tap, pulse, rises, 0, 5, 18, -0.02, 0.35)
    assert arrival == pytest.approx(lateness, abs=0.05e-12)
    assert corrected == pytest.approx(lateness + shifts, abs=0.05e-12)
    assert lag == pytest.approx(64e-12, abs=0.5e-12)
    # a neutral point 0.01 cycle later reads every edge 2.2 ps later, with no offset taken out
    later, _, _ = lock.pulse_lateness(time, tap, pulse, rises, 0, 5, 18, -0.01, 0.35)
    assert later - arrival == pytest.approx(np.full(5, 0.01 * lock.T_REF / 18), abs=0.01e-12)


def test_pulse_lateness_refuses_missing_pulses_and_a_pulse_off_the_grid():
    lateness, shifts = np.zeros(4), np.zeros(4)
    time, tap, pulse, rises = pulse_waves(lateness, shifts)
    with pytest.raises(ValueError, match="do not fit"):
        lock.pulse_lateness(time, tap, pulse, rises, 0, 6, 18, -0.02, 0.35)
    gone = np.where((time > rises[2] - 1e-9) & (time < rises[2] + 1e-9), 0.0, pulse)
    with pytest.raises(ValueError, match="expected"):
        lock.pulse_lateness(time, tap, gone, rises, 0, 4, 18, -0.02, 0.35)
    moved = rises.copy()
    moved[1] -= 3e-12
    with pytest.raises(ValueError, match="do not follow the reference grid"):
        lock.pulse_lateness(time, tap, pulse, moved, 0, 4, 18, -0.02, 0.35)


def test_step_decay_is_the_mean_ratio_of_successive_errors_from_the_rest():
    errors = -20e-12 * 0.66 ** np.arange(30)
    assert lock.step_decay(errors) == pytest.approx(0.66, abs=1e-4)
    # a loop that rests 5 ps late decays at the same rate towards its rest
    assert lock.step_decay(errors + 5e-12) == pytest.approx(0.66, abs=1e-4)
    # slew-limited first pulses decay more slowly: 20 -> 16 -> 12 -> 8 -> 5, resting at 0
    assert lock.step_decay(np.array([20.0, 16.0, 12.0, 8.0, 5.0, 0.0]) * 1e-12) == pytest.approx(
        np.mean([0.8, 0.75, 8 / 12, 5 / 8]))
    with pytest.raises(ValueError, match="needs 6"):
        lock.step_decay(errors[:5])
    with pytest.raises(ValueError, match="0.1 ps"):
        lock.step_decay(np.array([20.0, 10.0, 1.0, 1.0, 1.0, 1.0]) * 1e-12)
    with pytest.raises(ValueError, match="finite"):
        lock.step_decay(np.array([20.0, np.nan, 5.0, 3.0, 1.0, 0.0]) * 1e-12)


def test_agreement_is_the_largest_difference_over_the_step():
    transistor = np.array([-20e-12, -13e-12, -9e-12, 0.0])
    model = np.array([-21e-12, -10e-12, -9e-12, 0.0])
    assert lock.agreement_pct(model, transistor, 30e-12) == pytest.approx(10.0)
    assert lock.agreement_pct(transistor, model, -30e-12) == pytest.approx(10.0)
    assert lock.agreement_pct(model[::-1], transistor[::-1], 30e-12) == pytest.approx(10.0)


def test_agreement_refuses_garbage():
    with pytest.raises(ValueError):
        lock.agreement_pct([0.0, 1.0], [0.0], 30e-12)
    with pytest.raises(ValueError):
        lock.agreement_pct([0.0], [np.nan], 30e-12)
    with pytest.raises(ValueError):
        lock.agreement_pct([0.0], [0.0], 0.0)


def test_agreement_fails_a_model_whose_resting_phase_is_off_and_one_scaled_down():
    step = 20e-12
    transistor = -step * 0.66 ** np.arange(16) + 1e-12
    # the same curve 5 ps late everywhere: no offset is taken out, so it misses by 25%
    assert lock.agreement_pct(transistor + 5e-12, transistor, step) == pytest.approx(25.0)
    assert lock.agreement_pct(transistor + 5e-12, transistor, step) > 20
    # a correction 0.8 as strong decays as 1 - 0.8 * 0.34 a pulse, and misses by more than 10% on the way
    weaker = -step * (1 - 0.8 * 0.34) ** np.arange(16) + 1e-12
    found = lock.agreement_pct(weaker, transistor, step)
    assert found == pytest.approx(100 * np.max(np.abs(weaker - transistor)) / step)
    assert found == pytest.approx(9.83, abs=0.01)
    assert lock.agreement_pct(transistor, weaker, -step) == pytest.approx(found)


def test_interval_drift_reads_the_slope_between_pulses():
    ratio, drift = 18, -0.5e-12
    rises = lock.reference_edges(12)
    period = (lock.T_REF + drift) / ratio
    edges = []
    for k in range(12):
        # each pulse puts the ring back on the grid, so only the slope within a period tells the drift
        edges += list(rises[k] + 0.3 * lock.T_REF / ratio + period * np.arange(ratio))
    found = lock.interval_drift(np.array(edges), rises, ratio, 1, 8)
    assert found == pytest.approx(drift, rel=1e-6)
    slow = [edge + 0.4e-12 * ((edge - rises[0]) % lock.T_REF) / lock.T_REF for edge in edges]
    assert lock.interval_drift(np.array(slow), rises, ratio, 1, 8) == pytest.approx(drift + 0.4e-12, rel=1e-3)
    with pytest.raises(ValueError):
        lock.interval_drift(np.array(edges[:40]), rises, ratio, 1, 8)


def test_segment_errors_give_both_ends_of_each_period_less_the_final_mean():
    arrival = np.array([0.0, -10.0, -8.0, -6.0, -4.0]) * 1e-12
    corrected = np.array([0.0, -9.0, -7.0, -5.0, -3.0]) * 1e-12
    after, before = lock.segment_errors(arrival, corrected, window=2)
    final = (-7.0 - 5.0 - 6.0 - 4.0) / 4 * 1e-12
    assert after == pytest.approx((corrected[:-1] - final).tolist())
    assert before == pytest.approx((arrival[1:] - final).tolist())
    with pytest.raises(ValueError):
        lock.segment_errors(arrival, corrected[:-1], window=2)
    with pytest.raises(ValueError):
        lock.segment_errors(np.array([np.nan, 1.0, 2.0, 3.0]), np.zeros(4), window=2)


# ------------------------------------------------------------------------------
# Start-up plan of the settling run
# ------------------------------------------------------------------------------

BAND, LOCK = 40, 200
WEIGHTS = [1.5e-12 * 2**bit for bit in range(7)]


def lopsided(late_zero, early_zero, sense_skew=0.0, fine_weight=0.0308e-12):
    """Parameters whose ring runs at 18 times the reference at band 40, fine 200, with a correction that rises
    through 0 at the neutral point and falls through zero late_zero and early_zero cycles away, 4 ps at its
    peaks."""
    period = model.T_REF / 18
    values = []
    for x in np.arange(40) / 40:
        offset = (x + 0.5) % 1 - 0.5
        if 0 <= offset <= late_zero:
            shift = np.sin(np.pi * offset / late_zero)
        elif early_zero <= offset < 0:
            shift = -np.sin(np.pi * offset / early_zero)
        else:
            shift = -0.3 if offset > 0 else 0.3
        values.append([float(x), float(4e-12 * shift / period)])
    base = period - (WEIGHTS[3] + WEIGHTS[5]) - LOCK * fine_weight
    return model.Parameters(
        corner="typical", vdd=0.7, period_base=base, band_weights=WEIGHTS, fine_weight=fine_weight, bend=[0.0, 0.0],
        tuning_error_pct=0.01, anchors=[],
        injection={"18": dict(correction=values, neutral=0.0, beta=0.3, hold_range_pct=0.1, sense_skew=sense_skew,
                              sense_hysteresis=0.0)},
        release_offset=-3e-12, detector_flip=0.0, window_late=50e-12, window_early=50e-12, pulse_centre=64e-12,
        generator="tests/test_lock.py", source="synthetic", note="synthetic parameters for the unit tests")


def curve(late_zero, early_zero, **changes):
    return lock.Curve(lopsided(late_zero, early_zero, **changes), 18, BAND)


def test_curve_zeros_and_stable_side():
    found = curve(0.2, -0.3)
    assert found.code == LOCK
    assert lock.nearest_zero(found) == pytest.approx(0.0, abs=1e-9)
    early, late = lock.unstable_zeros(found)
    assert early == pytest.approx(-0.3, abs=0.02) and late == pytest.approx(0.2, abs=0.02)
    assert lock.stable_side(found) == (pytest.approx(-0.15, abs=0.02), pytest.approx(0.1, abs=0.02))


def test_start_step_takes_the_side_with_more_room():
    late = curve(0.20, -0.35)
    # 45 ps is 0.2 cycle, all the way to the late zero but 57% of the way to the early one
    assert lock.start_step(late) == pytest.approx(-45e-12)
    other = curve(0.35, -0.20)
    assert lock.start_step(other) == pytest.approx(45e-12)
    assert lock.start_step(other, least=50e-12) == pytest.approx(50e-12)


def test_start_step_lands_off_the_flip_from_the_held_point():
    found = curve(0.35, -0.20, sense_skew=-2e-12)
    held = lock.held_point(found, LOCK + 2)
    assert held < 0 and lock.held_point(found, LOCK - 2) > 0
    assert lock.start_step(found, LOCK + 2) == pytest.approx(45e-12 - 2e-12 - held * found.period, rel=1e-6)


def test_start_step_refuses_a_landing_that_the_drift_outweighs():
    found = curve(0.20, -0.30)
    # 7 LSB slow drifts 3.9 ps a period, more than the 3.5 ps pull back at the early landing point
    assert found.drift(LOCK + 7) == pytest.approx(3.9e-12, rel=0.02)
    with pytest.raises(lock.LockError, match="no side has room"):
        lock.start_step(found, LOCK + 7)
    assert lock.start_step(found, LOCK - 7) < 0
    assert lock.start_plan(found, 7) == (LOCK - 7, lock.start_step(found, LOCK - 7))


def test_start_step_refuses_a_basin_without_room_or_a_flip_off_the_stable_side():
    narrow = curve(0.22, -0.22)
    with pytest.raises(lock.LockError, match="no side has room"):
        lock.start_step(narrow)
    with pytest.raises(lock.LockError, match="cannot hold"):
        lock.start_step(narrow, LOCK + 16)
    with pytest.raises(ValueError):
        lock.start_step(narrow, least=0.0)
    with pytest.raises(ValueError):
        lock.start_step(narrow, reach=1.5)
    with pytest.raises(lock.LockError, match="off the stable side"):
        lock.start_step(curve(0.35, -0.20, sense_skew=40e-12))


def test_model_step_starts_from_the_release_and_takes_the_step_first():
    p = lopsided(0.35, -0.35)
    arrival, corrected = lock.model_step(p, 18, BAND, LOCK, cycles=8)
    assert arrival.size == corrected.size == 8
    # On its own code the ring comes out of the release 3 ps early, where the releasing pulse, 3 ps late of the
    # neutral point, pulls it about 0.48 ps later. It then meets the stepped pulse 20 ps earlier still.
    period = model.T_REF / 18
    released = -3e-12 + p.release_correction(period, 18)
    assert released == pytest.approx(-3e-12 + 0.48e-12, abs=0.03e-12)
    assert arrival[0] == pytest.approx(released - lock.STEP, abs=1e-18)
    assert corrected[0] - arrival[0] == pytest.approx(p.correction_at(-arrival[0] / period, 18) * period, rel=1e-9)
    assert np.all(np.diff(arrival[:4]) > 0) and abs(arrival[-1]) < abs(arrival[0]) / 3


# ------------------------------------------------------------------------------
# Runs beside the fit
# ------------------------------------------------------------------------------

TUNING = {"points": [(31, 0, 4.07e9), (31, 255, 3.94e9), (32, 255, 3.88e9), (32, 0, 4.01e9), (22, 0, 4.65e9),
                     (22, 255, 4.48e9), (40, 0, 3.6e9)]}


def test_tuned_ends_pair_the_fine_ends_of_each_band():
    ends = lock.tuned_ends(TUNING)
    assert ends == {31: (4.07e9, 3.94e9), 32: (4.01e9, 3.88e9), 22: (4.65e9, 4.48e9)}


def test_middle_band_takes_the_band_that_holds_the_target_nearest_its_middle():
    ends = lock.tuned_ends(TUNING)
    assert lock.middle_band(ends, 4.0e9) == 31
    assert lock.middle_band(ends, 3.9e9) == 32
    assert lock.middle_band({32: (4.01e9, 3.88e9), 31: (4.07e9, 3.94e9)}, 4.0e9) == 31
    assert lock.middle_band(ends, 4.57e9) == 22
    assert lock.middle_band(ends, 5e9) is None
    assert lock.middle_band({}, 4e9) is None


def test_power_is_read_over_one_period_from_half_a_nanosecond_after_the_release(monkeypatch, tmp_path):
    found = {}

    def transistor_run(setup, plan, name, hold, rises, stop=None):
        found.update(rises=rises, stop=stop, plan=plan)
        time = np.linspace(0, stop, 20001)
        # 1 mA drawn from the release on, and 9 mA during the first half nanosecond after it
        current = np.where(time > rises[1], -1e-3, 0.0) - np.where((time > rises[1]) & (time < rises[1] + 0.5e-9),
                                                                  8e-3, 0.0)
        # the ring draws three quarters of it and the other blocks share the rest
        waves = {"time": time, "i(vdd)": current, lock.block_current("ring"): 0.75 * current}
        others = [block for block in lock.POWER_BLOCKS if block != "ring"]
        waves.update({lock.block_current(block): 0.25 * current / len(others) for block in others})
        return waves

    monkeypatch.setattr(lock, "power_codes", lambda setup, frequency, tuning=None: (31, 120))
    monkeypatch.setattr(lock, "transistor_run", transistor_run)
    setup = spice.Setup("typical", tmp_path / "h", tmp_path / "n", tmp_path, params={"vdd": 0.7})
    figures = lock.power_run(setup)
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert figures["power_ring_mw"] == pytest.approx(0.525, rel=1e-3)
    assert len(figures) == 1 + len(lock.POWER_BLOCKS)
    release = found["rises"][lock.TRANSISTOR_RELEASE - 1]
    assert found["stop"] == pytest.approx(release + lock.POWER_SETTLE + lock.T_REF + lock.EDGE)
    # the window holds one pulse, that of the last rise
    assert release + lock.POWER_SETTLE < found["rises"][-1] < found["stop"] - lock.EDGE
    assert len(found["rises"]) == lock.TRANSISTOR_RELEASE + 1
    assert (found["plan"].ratio, found["plan"].band, found["plan"].preset) == (16, 31, 120)
    assert release - found["rises"][0] == pytest.approx(lock.POWER_ARM) and found["rises"][0] == lock.POWER_FIRST


def block_waves(parts_ma, whole_ma=None):
    """Constant currents (mA drawn) of the supply and of each block, over 10 ns."""
    time = np.linspace(0, 10e-9, 11)
    whole = sum(parts_ma) if whole_ma is None else whole_ma
    waves = {"time": time, "i(vdd)": np.full(11, -whole * 1e-3)}
    waves.update({lock.block_current(block): np.full(11, -part * 1e-3)
                  for block, part in zip(lock.POWER_BLOCKS, parts_ma)})
    return waves


def test_block_powers_are_read_like_the_supply_and_add_up_to_it():
    parts = [0.01, 0.3, 0.05, 3.0, 0.2, 0.9, 0.4, 0.31]
    figures = lock.power_figures(block_waves(parts), 0.7, 2e-9, 6e-9)
    assert figures["power_mw"] == pytest.approx(0.7 * 5.17, rel=1e-9)
    assert figures["power_ring_mw"] == pytest.approx(2.1, rel=1e-9)
    assert figures["power_drivers_mw"] == pytest.approx(0.007, rel=1e-9)
    flipped = lock.power_figures(block_waves(parts[::-1]), 0.7, 2e-9, 6e-9)
    assert flipped["power_mw"] == pytest.approx(figures["power_mw"], rel=1e-12)
    assert flipped["power_ring_mw"] == pytest.approx(0.7 * 0.2, rel=1e-9)


def test_power_sum_takes_unequal_parts_in_either_order():
    assert lock.check_power_sum(3.62, [3.0, 0.62]) == pytest.approx(3.62)
    assert lock.check_power_sum(3.62, [0.62, 3.0]) == pytest.approx(3.62)
    assert lock.check_power_sum(3.62, [0.615, 3.0]) == pytest.approx(3.615)
    for parts in ([0.6, 3.0], [3.0, 0.6]):
        with pytest.raises(lock.LockError, match=r"3\.6 mW together and the supply delivers 3\.62 mW"):
            lock.check_power_sum(3.62, parts)


def test_power_sum_tolerance_is_the_tighter_of_its_two():
    # 1 % of 0.5 mW is tighter than 0.01 mW
    lock.check_power_sum(0.5, [0.3, 0.196])
    with pytest.raises(lock.LockError):
        lock.check_power_sum(0.5, [0.3, 0.194])
    # 0.01 mW is tighter than 1 % of 3.62 mW
    with pytest.raises(lock.LockError):
        lock.check_power_sum(3.62, [3.0, 0.6])


def test_block_power_fails_on_a_missing_current_or_a_missed_branch():
    waves = block_waves([0.01, 0.3, 0.05, 3.0, 0.2, 0.9, 0.4, 0.31])
    del waves[lock.block_current("sensor")]
    with pytest.raises(lock.LockError, match=re.escape("wrote no i(v.xdut.vmeter_sensor)")):
        lock.power_figures(waves, 0.7, 2e-9, 6e-9)
    with pytest.raises(lock.LockError, match="supply branch"):
        lock.power_figures(block_waves([0.01, 0.3, 0.05, 3.0, 0.2, 0.9, 0.4, 0.31], whole_ma=5.5), 0.7, 2e-9, 6e-9)


def test_every_block_of_the_top_level_draws_through_an_ammeter_that_the_deck_writes():
    top = (spice.SPICE / "saplock.sp").read_text().replace("\n+", " ")
    meters = re.findall(r"(?im)^Vmeter_(\w+)\s+vdd_\1\s+vdd\s+0\s*$", top)
    assert sorted(meters) == sorted(lock.POWER_BLOCKS)
    instances = [line.split() for line in top.splitlines() if line[:1].upper() == "X"]
    assert instances and all("vdd" not in words for words in instances)
    assert {f"vdd_{block}" for block in lock.POWER_BLOCKS} <= {word for words in instances for word in words}
    deck = (spice.BENCH / "lock.sp").read_text().replace("\n+", " ")
    for line in (line for line in deck.splitlines() if line.startswith((".save", "wrdata"))):
        assert all(lock.block_current(block) in line.split() for block in lock.POWER_BLOCKS)


def test_residual_frequencies_read_both_codes_in_one_sweep(monkeypatch, tmp_path):
    calls = []

    def sweep(setup, codes, periods, name, settle_periods, measure_periods, max_step, lead):
        calls.append((codes, settle_periods, measure_periods, max_step, lead))
        return np.array([4.5e9 + code for _, code in codes]), 0.0

    monkeypatch.setattr(lock.ring, "sweep", sweep)
    setup = spice.Setup("typical", tmp_path / "h", tmp_path / "n", tmp_path)
    assert lock.residual_frequencies(setup, 23, (137, 136), 4.5e9) == [4.5e9 + 137, 4.5e9 + 136]
    assert calls == [([(23, 137), (23, 136)], 2, lock.RESIDUAL_PERIODS, 1e-12, 3.5e-9)]


def settling_ring(stop, period, excess=0.005, settle=1e-9, vdd=0.7):
    """tap_p of a ring released at ring.T_RELEASE whose period starts excess long and settles with the time
    constant settle, as the resized ring does at slow."""
    rises = [ring.T_RELEASE]
    while rises[-1] < stop:
        rises.append(rises[-1] + period * (1 + excess * np.exp(-(rises[-1] - ring.T_RELEASE) / settle)))
    edge = period / 20
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge, 0.0), (rise + edge, vdd), (rise + period / 2 - edge, vdd), (rise + period / 2 + edge, 0.0)]
    time, value = (np.array(column) for column in zip(*points))
    return {"time": time, "v(tap_p)": value}


def test_start_code_is_read_once_the_ring_has_settled(monkeypatch, tmp_path):
    period = 1 / 4.5e9

    def run(setup, name, text, bench=ring.BENCH):
        assert bench == ring.TUNING_BENCH
        return settling_ring(float(re.search(r"tstop=(\S+)", text).group(1)), period)

    monkeypatch.setattr(ring, "run", run)
    setup = spice.Setup("slow", tmp_path / "h", tmp_path / "n", tmp_path, params={"vdd": 0.7})
    # 0.5 % long at release, settling over a nanosecond: a read from 1 ns after the release is 0.05 % slow
    settled = lock.free_running(setup, 4, 186, 4.5e9, max_step=2e-12, name="step_start")
    assert settled * period == pytest.approx(1.0, abs=1e-4)
    early = lock.free_running(setup, 4, 186, 4.5e9, max_step=2e-12, name="step_start", lead=1e-9)
    assert 1 - early * period == pytest.approx(5.4e-4, rel=0.1)


def test_start_plans_give_the_slow_side_first_then_the_fast_side():
    found = curve(0.20, -0.30)
    plans = lock.start_plans(found, 3)
    assert [preset for preset, _ in plans] == [LOCK + 3, LOCK - 3]
    assert plans[0] == lock.start_plan(found, 3)
    for preset, step in plans:
        assert step == lock.start_step(found, preset)


def test_start_plans_leave_out_a_side_without_a_landing_point():
    found = curve(0.20, -0.30)
    assert [preset for preset, _ in lock.start_plans(found, 7)] == [LOCK - 7]
    with pytest.raises(lock.LockError, match="no side has room"):
        lock.start_plans(curve(0.22, -0.22), 0)
