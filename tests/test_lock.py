# ------------------------------------------------------------------------------
# test_lock.py    lock run stimulus and tracking proof
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from saplock import lock


def test_reference_edges_are_4ns_apart_and_step_once():
    edges = lock.reference_edges(20, step=60e-12, step_edge=8)
    spacing = np.diff(edges)
    assert spacing[0] == pytest.approx(4e-9)
    assert spacing[6] == pytest.approx(4e-9 + 60e-12)
    assert np.allclose(np.delete(spacing, 6), 4e-9)
    assert edges[0] == pytest.approx(lock.T_FIRST)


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

def test_code_turns_counts_reversals_after_the_approach():
    approach = [212, 212, 211, 210, 209, 208, 208]
    assert lock.code_turns(approach) == 0
    assert lock.code_turns(approach + [209, 209, 208]) == 2
    assert lock.code_turns(approach + [209, 208, 209, 208]) == 4


def test_code_turns_from_below_and_refuses_garbage():
    assert lock.code_turns([100, 101, 102, 101]) == 1
    assert lock.code_turns([5]) == 0
    with pytest.raises(ValueError):
        lock.code_turns([])
    with pytest.raises(ValueError):
        lock.code_turns([1.5, 2.5])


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
    assert window_from - step == lock.STEP_CYCLES - lock.FINAL_CYCLES == 10
    assert len(rises) - 1 - step == lock.STEP_CYCLES
    # the first tracking decision falls inside the run, with room for the code to move
    assert lock.TRANSISTOR_RELEASE + lock.LOCKED_HOLD - 1 <= len(rises) - 4


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def step_run(errors, ratio=18, skip_jitter=0.0):
    """Reference rises and output edges whose TIE in reference period k is errors[k] (s)."""
    rises = lock.reference_edges(len(errors))
    period = lock.T_REF / ratio
    edges = []
    for k, error in enumerate(errors):
        slots = rises[k] + period * (np.arange(ratio) + 0.3)
        # edges right after the reference edge carry the pulse's disturbance and must be left out
        disturbed = np.where(np.arange(ratio) < 2, skip_jitter, 0.0)
        edges += list(slots + error + disturbed)
    return np.array(edges), rises


def test_step_errors_read_each_period_less_the_final_mean():
    errors = [-30e-12 * 0.66**k + 2e-12 for k in range(20)]
    edges, rises = step_run(errors + [2e-12], skip_jitter=7e-12)
    found = lock.step_errors(edges, rises, 18, 0, 20)
    expected = np.array(errors) - np.mean(errors[-10:])
    assert np.allclose(found, expected, atol=1e-15)
    assert found[0] == pytest.approx(-30e-12 - np.mean(errors[-10:]) + 2e-12, abs=1e-15)


def test_step_errors_sign_follows_late_edges():
    edges, rises = step_run([5e-12] + [0.0] * 12)
    found = lock.step_errors(edges, rises, 18, 0, 12)
    assert found[0] == pytest.approx(5e-12, abs=1e-15)
    assert np.allclose(found[1:], 0.0, atol=1e-15)


def test_step_errors_refuse_a_short_run_or_missing_edges():
    edges, rises = step_run([0.0] * 6)
    with pytest.raises(ValueError):
        lock.step_errors(edges, rises, 18, 0, 10)
    with pytest.raises(ValueError):
        lock.step_errors(edges[: 18 * 2], rises, 18, 0, 5, final_cycles=2)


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
