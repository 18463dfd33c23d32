# ------------------------------------------------------------------------------
# test_settle.py    settling run in the model around the logic
# ------------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from saplock import model, settle

pytest.importorskip("cocotb", reason="cocotb is a requirement of the settling run")
icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus; the run itself fails without it")

BETA = 0.3
NEUTRAL = -0.02
BAND, LOCK = 40, 100
WEIGHTS = [1.5e-12 * 2**bit for bit in range(7)]
FINE_WEIGHT = 0.03e-12
# band 40 sets bits 3 and 5, so the ring runs at exactly 18 times the reference at fine code 100
BASE = model.T_REF / 18 - (WEIGHTS[3] + WEIGHTS[5]) - LOCK * FINE_WEIGHT


def linear_curve():
    offsets = [-0.5, -0.35, -0.2, -0.1, 0.0, 0.1, 0.2, 0.35]
    shifts = [0.0, -0.1 * BETA, -0.2 * BETA, -0.1 * BETA, 0.0, 0.1 * BETA, 0.2 * BETA, 0.1 * BETA]
    return [[(NEUTRAL + offset) % 1.0, shift] for offset, shift in zip(offsets, shifts)]


def make_parameters(**changes):
    values = dict(corner="typical", vdd=0.7, period_base=BASE, band_weights=WEIGHTS, fine_weight=FINE_WEIGHT,
                  bend=[0.0, 0.0], tuning_error_pct=0.01, anchors=[],
                  injection={"18": dict(correction=linear_curve(), neutral=NEUTRAL, beta=BETA, hold_range_pct=0.1,
                                        sense_skew=0.0, sense_hysteresis=0.0)},
                  release_offset=-3e-12, detector_flip=0.0, window_late=50e-12,
                  window_early=50e-12, pulse_centre=64e-12, generator="tests/test_settle.py", source="synthetic",
                  note="synthetic parameters for the unit tests")
    values.update(changes)
    return model.Parameters(**values)


def drift(parameters, fine):
    return 18 * parameters.period(BAND, fine) - model.T_REF


def at(found, name, edge):
    return found[name][edge - 1]


# ------------------------------------------------------------------------------
# Runs in Icarus
# ------------------------------------------------------------------------------

@icarus
def test_lock_code_holds_its_phase_and_a_step_shows_at_the_next_pulse(tmp_path):
    p = make_parameters()
    found = settle.run(tmp_path, p, 18, BAND, LOCK, 45e-12, 40, 60)
    assert found["released"] == 6
    assert np.all(np.isnan(found["arrival"][:5]))
    assert set(found["band"].tolist()) == {BAND}

    # the releasing pulse corrects the release offset as any pulse does, so it closes by 1 - beta a pulse from the
    # release on while the code is held
    assert found["arrival"][5:21] == pytest.approx([-3e-12] + list(-3e-12 * (1 - BETA) ** np.arange(1, 16)),
                                                   abs=1e-15)
    assert found["fine"][:21].tolist() == [LOCK] * 21
    assert np.max(np.abs(found["arrival"][5:39])) < 3.01e-12
    assert set(found["fine"][21:39].tolist()) <= {LOCK - 1, LOCK, LOCK + 1}

    # later reference edges leave the ring early by the step at the pulse of edge 40, then the injection pulls it in
    expected = at(found, "corrected", 39) + drift(p, at(found, "fine", 39)) - 45e-12
    assert at(found, "arrival", 40) == pytest.approx(expected, abs=1e-15)
    assert at(found, "arrival", 40) == pytest.approx(-45e-12, abs=2e-12)
    assert at(found, "corrected", 40) == pytest.approx((1 - BETA) * at(found, "arrival", 40), abs=1e-15)
    assert at(found, "late", 40) == 0 and at(found, "outside", 40) == 0
    assert not found["lost"].any() and not found["cal_fail"].any()


@icarus
def test_code_moves_towards_the_lock_code_from_either_side(tmp_path):
    p = make_parameters()
    slow = settle.run(tmp_path / "slow", p, 18, BAND, LOCK + 3, -30e-12, 12, 200)
    assert slow["released"] == 6
    expected = at(slow, "corrected", 11) + drift(p, LOCK + 3) + 30e-12
    assert at(slow, "arrival", 12) == pytest.approx(expected, abs=1e-15)
    moves = np.flatnonzero(np.diff(slow["fine"]))
    assert moves[0] + 2 == 22 + 16 and slow["fine"][moves[0] + 1] == LOCK + 2
    assert set(slow["fine"][-40:].tolist()) <= {LOCK - 1, LOCK, LOCK + 1}

    # armed with the bias and tracking three cycles after release, as in the transistor runs
    fast = settle.run(tmp_path / "fast", p, 18, BAND, LOCK - 3, 0.0, 1, 200, hold=3, arm=0)
    assert fast["released"] == 2
    moves = np.flatnonzero(np.diff(fast["fine"]))
    assert moves[0] + 2 == 5 + 15 and fast["fine"][moves[0] + 1] == LOCK - 2
    assert set(fast["fine"][-40:].tolist()) <= {LOCK - 1, LOCK, LOCK + 1}
    assert not slow["lost"].any() and not fast["lost"].any()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (dict(band=128), "band"),
    (dict(preset=2.5), "preset"),
    (dict(ratio=19), "ratio"),
    (dict(cycles=0), "cycles"),
    (dict(step_cycle=61), "step_cycle"),
    (dict(step=math.nan), "step"),
    (dict(step="45p"), "step"),
    (dict(hold=0), "hold"),
])
def test_bad_plan_fails_before_the_simulator(tmp_path, change, message):
    plan = dict(ratio=18, band=BAND, preset=LOCK, step=45e-12, step_cycle=12, cycles=60)
    plan.update(change)
    with pytest.raises(settle.SettleError, match=message):
        settle.run(tmp_path, make_parameters(), **plan)
    assert not (tmp_path / "settling_run.json").exists()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        settle.run(tmp_path, tmp_path / "none.json", 18, BAND, LOCK, 0.0, 1, 10)


def record(cycles=4):
    return {"job": "settling_run", "edges": list(range(1, cycles + 1)),
            "arrival": [None, -3e-12, -2e-12, -1e-12], "corrected": [None, -2e-12, -1e-12, -0.5e-12],
            "band": [BAND] * 4, "fine": [LOCK] * 4, "late_in": [0, 0, 1, 0], "lead_in": [0] * 4,
            "outside_in": [0] * 4, "locked": [0] * 4, "lost": [0] * 4, "cal_fail": [0] * 4, "inj_en": [1] * 4,
            "ring_en": [0, 1, 1, 1], "restart": [1, 0, 0, 0], "released": [False, True, False, False]}


def test_record_reads_into_arrays_by_edge():
    found = settle.read(record(), 4)
    assert found["released"] == 2 and found["edges"].tolist() == [1, 2, 3, 4]
    assert np.isnan(found["arrival"][0]) and found["arrival"][1:] == pytest.approx([-3e-12, -2e-12, -1e-12])
    assert found["late"].tolist() == [0, 0, 1, 0] and found["fine"].dtype.kind == "i"


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(job="logic_cases"), "not those of a settling run"),
    (lambda data: data.update(edges=[1, 2, 3]), "3 edges"),
    (lambda data: data.pop("outside_in"), "no outside"),
    (lambda data: data["late_in"].pop(), "no late"),
    (lambda data: data["fine"].__setitem__(2, 100.5), "fine"),
    (lambda data: data["arrival"].__setitem__(2, "2p"), "arrival"),
    (lambda data: data["arrival"].__setitem__(3, None), "stopped"),
    (lambda data: data.update(released=[False] * 4), "released 0 times"),
])
def test_short_or_garbled_record_fails(change, message):
    data = record()
    change(data)
    with pytest.raises(settle.SettleError, match=message):
        settle.read(data, 4)


# ------------------------------------------------------------------------------
# Code turns
# ------------------------------------------------------------------------------

def test_code_turns_counts_reversals_after_the_approach():
    approach = [212, 212, 211, 210, 209, 208, 208]
    assert settle.code_turns(approach) == 0
    assert settle.code_turns(approach + [209, 209, 208]) == 2
    assert settle.code_turns(approach + [209, 208, 209, 208]) == 4


def test_code_turns_from_below_and_refuses_garbage():
    assert settle.code_turns([100, 101, 102, 101]) == 1
    assert settle.code_turns([5]) == 0
    with pytest.raises(ValueError):
        settle.code_turns([])
    with pytest.raises(ValueError):
        settle.code_turns([1.5, 2.5])
