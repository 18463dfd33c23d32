# ------------------------------------------------------------------------------
# test_behavioural.py    lock-band fit and start-up step
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from saplock import behavioural

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "behavioural_typical.json"


def simple_fit(**changes):
    delays = np.arange(16) / 16
    values = dict(corner="typical", ratio=18, vdd=0.7, fine=[[200, 4.56e9], [216, 4.44e9]],
                  correction=[[float(x), float(4e-12 * np.sin(2 * np.pi * (x + 0.05)))] for x in delays],
                  div_delay=38e-12, release_delay=20e-12, rel_width=38e-12, pulse_area=26e-12,
                  neutral=-0.05, sense_skew=-1e-12, sense_settle=70e-12)
    values.update(changes)
    return behavioural.Fit(**values)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_typical_fit_loads_and_locks_near_its_bench_code():
    fit = behavioural.load(TYPICAL)
    assert fit.ratio == 18
    assert fit.lock_code() in [code for code, _ in fit.fine[1:-1]]
    assert fit.frequency(fit.lock_code()) == pytest.approx(4.5e9, rel=2e-4)


def test_period_is_linear_between_and_beyond_the_points():
    fit = simple_fit()
    assert fit.period(200) == pytest.approx(1 / 4.56e9)
    assert fit.period(208) == pytest.approx((1 / 4.56e9 + 1 / 4.44e9) / 2)
    step = (1 / 4.44e9 - 1 / 4.56e9) / 16
    assert fit.period(232) == pytest.approx(1 / 4.44e9 + 16 * step)
    assert fit.period(192) == pytest.approx(1 / 4.56e9 - 8 * step)


def test_lock_code_is_the_code_nearest_the_target():
    fit = simple_fit()
    assert fit.lock_code() == 208
    assert simple_fit(ratio=17).lock_code() != 208


def test_shift_wraps_over_the_cycle_and_keeps_its_sign():
    fit = simple_fit()
    assert abs(fit.shift(0.95)) < 0.01e-12
    assert fit.shift(0.2) == pytest.approx(4e-12, rel=0.05)
    assert fit.shift(0.75) < 0
    assert fit.shift(1.75) == pytest.approx(fit.shift(0.75))
    assert fit.shift(-0.25) == pytest.approx(fit.shift(0.75))


@pytest.mark.parametrize("changes, words", [
    (dict(ratio=19), "ratio"),
    (dict(ratio=True), "ratio"),
    (dict(vdd=7.0), "vdd"),
    (dict(fine=[[200, 4.56e9]]), "fine"),
    (dict(fine=[[200, 4.44e9], [216, 4.56e9]]), "fall"),
    (dict(fine=[[200, 4.56], [216, 4.44]]), "GHz"),
    (dict(fine=[[200.5, 4.56e9], [216, 4.44e9]]), "integers"),
    (dict(correction=[[0.1, 1e-12]] * 3), "correction"),
    (dict(correction=[[x / 8, 1e-12] for x in range(8)]), "both signs"),
    (dict(correction=[[x / 32, (1 if x % 2 else -1) * 1e-12] for x in range(8)]), "without a point"),
    (dict(correction=[[x / 8, (1 if x % 2 else -1) * 2.0] for x in range(8)]), "seconds"),
    (dict(correction=[[x / 8 + 0.5, (1 if x % 2 else -1) * 1e-12] for x in range(8)]), "fractions"),
    (dict(div_delay=float("nan")), "div_delay"),
    (dict(pulse_area=0.0), "pulse_area"),
    (dict(rel_width="wide"), "rel_width"),
    (dict(neutral=0.1), "rising zero"),
    (dict(neutral=0.4), "neutral"),
    (dict(sense_skew=float("inf")), "sense_skew"),
    (dict(sense_settle=-1e-12), "sense_settle"),
])
def test_bad_fits_are_refused(changes, words):
    with pytest.raises(behavioural.FitError, match=words):
        simple_fit(**changes)


def test_missing_and_garbled_fit_files_fail(tmp_path):
    with pytest.raises(behavioural.FitError, match="no fit file"):
        behavioural.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ratio: 18")
    with pytest.raises(behavioural.FitError, match="not JSON"):
        behavioural.load(garbled)
    data = json.loads(TYPICAL.read_text())
    del data["div_delay"]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(data))
    with pytest.raises(behavioural.FitError, match="div_delay"):
        behavioural.load(short)


def test_saved_fit_loads_back_with_its_generator(tmp_path):
    fit = simple_fit(generator=behavioural.GENERATOR, sources={"fine": "made up"})
    behavioural.save(fit, tmp_path / "fit.json")
    data = json.loads((tmp_path / "fit.json").read_text())
    assert data["generator"] == "saplock.behavioural.fit_from_benches"
    again = behavioural.load(tmp_path / "fit.json")
    assert again == fit


@pytest.mark.parametrize("path", sorted(CASES.glob("behavioural_*.json")))
def test_committed_fits_name_their_generator(path):
    fit = behavioural.load(path)
    assert fit.generator == behavioural.GENERATOR
    assert fit.corner in path.stem
    assert set(fit.sources) >= {"correction", "neutral", "sense_skew", "pulse_area"}


# ------------------------------------------------------------------------------
# Correction sensor
# ------------------------------------------------------------------------------

def test_flip_is_neutral_plus_skew_over_the_period():
    fit = simple_fit(sense_skew=-2e-12)
    period = np.mean([1 / 4.56e9, 1 / 4.44e9])
    assert fit.flip() == pytest.approx(-0.05 - 2e-12 / period)
    assert simple_fit(sense_skew=2e-12).flip() == pytest.approx(-0.05 + 2e-12 / period)


def test_flip_off_the_stable_side_is_refused():
    # the stable side runs from the early peak (-0.1 cycle) to the late peak (0.1 cycle)
    period = np.mean([1 / 4.5e9, 1 / 4.4e9])
    for skew in (0.08 * period, -0.08 * period):
        assert lopsided_fit(0.2, -0.2, sense_skew=skew).sense_skew == skew
    for skew in (0.13 * period, -0.13 * period):
        with pytest.raises(behavioural.FitError, match="off the stable side"):
            lopsided_fit(0.2, -0.2, sense_skew=skew)


def test_sensor_is_late_on_the_early_pulse_side_of_the_flip():
    fit = simple_fit(sense_skew=-2e-12)
    flip = fit.flip()
    # a pulse that comes sooner after the tap_p rise means the ring edge came late
    assert fit.lead(flip - 0.01) == 1
    assert fit.lead(flip + 0.01) == 0
    assert fit.lead(flip - 0.01 + 1) == 1
    # the decision turns again half a cycle away, as b - a of the transistor sensor does
    assert fit.lead(flip + 0.49) == 0
    assert fit.lead(flip + 0.51) == 1
    # between the flip and the neutral point the ring edge is early of the flip
    assert fit.lead(-0.05 - 1e-3) == 0


def test_stable_side_and_unstable_zeros_of_a_sine():
    fit = simple_fit()
    assert behavioural.nearest_zero(fit) == pytest.approx(-0.05, abs=1e-3)
    early, late = behavioural.stable_side(fit)
    assert early == pytest.approx(-0.25, abs=0.04) and late == pytest.approx(0.25, abs=0.04)
    with pytest.raises(behavioural.FitError, match="no unstable zero"):
        behavioural.unstable_zeros(fit)
    early, late = behavioural.unstable_zeros(lopsided_fit(0.2, -0.3))
    assert early == pytest.approx(-0.3, abs=0.02) and late == pytest.approx(0.2, abs=0.02)
    assert behavioural.stable_side(lopsided_fit(0.2, -0.3)) == (pytest.approx(-0.15, abs=0.02),
                                                                pytest.approx(0.1, abs=0.02))


# ------------------------------------------------------------------------------
# Start-up step
# ------------------------------------------------------------------------------

def lopsided_fit(late_zero, early_zero, **changes):
    """A fit whose correction rises through 0 and falls through zero late_zero and early_zero cycles away."""
    values = []
    for x in np.arange(40) / 40:
        offset = (x + 0.5) % 1 - 0.5
        if 0 <= offset <= late_zero:
            shift = np.sin(np.pi * offset / late_zero)
        elif early_zero <= offset < 0:
            shift = -np.sin(np.pi * offset / early_zero)
        else:
            shift = -0.3 if offset > 0 else 0.3
        values.append([float(x), float(4e-12 * shift)])
    values = dict(fine=[[200, 4.5e9], [216, 4.4e9]], correction=values, neutral=0.0, sense_skew=0.0)
    values.update(changes)
    return simple_fit(**values)


def test_start_step_takes_the_side_with_more_room():
    late = lopsided_fit(0.20, -0.35)
    early, far = behavioural.unstable_zeros(late)
    assert far == pytest.approx(0.20, abs=0.02) and early == pytest.approx(-0.35, abs=0.02)
    # 45 ps is 0.2 cycle, all the way to the late zero but 57% of the way to the early one
    assert behavioural.start_step(late) == pytest.approx(-45e-12)
    other = lopsided_fit(0.35, -0.20)
    assert behavioural.start_step(other) == pytest.approx(45e-12)
    assert behavioural.start_step(other, least=50e-12) == pytest.approx(50e-12)


def test_start_step_lands_off_the_flip_from_the_held_point():
    fine = [[200, 4.5e9], [216, 4.49e9]]
    period = np.mean([1 / 4.5e9, 1 / 4.49e9])
    fit = lopsided_fit(0.35, -0.20, fine=fine, sense_skew=-2e-12)
    held = behavioural.held_point(fit, 202)
    assert held < 0
    assert behavioural.start_step(fit, 202) == pytest.approx(45e-12 - 2e-12 - held * period, rel=1e-6)
    assert behavioural.held_point(fit, 198) > 0


def test_start_step_refuses_a_landing_that_the_drift_outweighs():
    fine = [[200, 4.5e9], [216, 4.49e9]]
    fit = lopsided_fit(0.20, -0.30, fine=fine)
    # 7 LSB slow drifts 3.9 ps a period, more than the 3.5 ps pull back at the early landing point
    assert behavioural.drift(fit, 207) == pytest.approx(3.9e-12, rel=0.02)
    with pytest.raises(behavioural.FitError, match="no side has room"):
        behavioural.start_step(fit, 207)
    assert behavioural.start_step(fit, 193) < 0
    assert behavioural.start_plan(fit, 7) == (193, behavioural.start_step(fit, 193))


def test_start_step_refuses_a_basin_without_room():
    narrow = lopsided_fit(0.22, -0.22)
    with pytest.raises(behavioural.FitError, match="no side has room"):
        behavioural.start_step(narrow)
    with pytest.raises(behavioural.FitError, match="cannot hold"):
        behavioural.start_step(narrow, 216)
    with pytest.raises(ValueError):
        behavioural.start_step(narrow, least=0.0)
    with pytest.raises(ValueError):
        behavioural.start_step(narrow, reach=1.5)


def test_monotonic_fine_keeps_falling_points_and_lines_the_rest():
    good = [(0, 4.8e9), (214, 4.51e9), (215, 4.505e9), (216, 4.5e9), (255, 4.3e9)]
    assert behavioural.monotonic_fine(good) == (sorted(good), False)
    noisy = [(0, 4.8e9), (214, 4.51e9), (215, 4.5e9), (216, 4.502e9), (217, 4.49e9), (255, 4.3e9)]
    fixed, lined = behavioural.monotonic_fine(noisy)
    assert lined and [code for code, _ in fixed] == [0, 214, 215, 216, 217, 255]
    assert all(b[1] < a[1] for a, b in zip(fixed, fixed[1:]))
    with pytest.raises(behavioural.FitError):
        behavioural.monotonic_fine([(0, 4.8e9), (214, 4.4e9), (215, 4.5e9), (216, 4.6e9), (255, 4.3e9)])


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def test_pulses_give_centre_and_area():
    time = np.linspace(0, 1e-9, 1001)
    pulse = np.clip(1 - np.abs(time - 0.4e-9) / 40e-12, 0, 1) * 1.4
    pulse = np.minimum(pulse, 0.7)
    centres, areas = behavioural.pulses(time, pulse, 0.35)
    assert centres == pytest.approx([0.4e-9], abs=1e-13)
    assert areas == pytest.approx([0.7 * 60e-12], rel=0.01)
    with pytest.raises(ValueError):
        behavioural.pulses(time, np.zeros_like(time), 0.35)
