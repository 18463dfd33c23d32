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
