# ------------------------------------------------------------------------------
# test_tracking.py    tracking bandwidth from the model's step response
# ------------------------------------------------------------------------------

import copy
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from saplock import model, tracking

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def typical():
    return model.load(CASES / "model_typical.json")


@pytest.fixture(scope="module")
def comparator(typical):
    """The typical fit with a sensor that holds nothing, whose loop is the plain slewing integrator."""
    injection = copy.deepcopy(typical.injection)
    for figures in injection.values():
        figures["sense_hysteresis"] = 0.0
    return replace(typical, injection=injection)


@pytest.fixture(scope="module")
def noiseless(comparator):
    return tracking.step_response(comparator, 18)


# ------------------------------------------------------------------------------
# Reading of a response
# ------------------------------------------------------------------------------

def test_crossing_interpolates_between_cycles():
    assert tracking.crossing([0.0, 0.5, 0.8, 1.0]) == pytest.approx(1 + (tracking.LEVEL - 0.5) / 0.3)
    assert tracking.crossing([0.0, 0.2, 0.4, 0.6]) is None


def test_crossing_of_a_first_order_step_is_its_time_constant():
    tau = 12.0
    response = 1 - np.exp(-np.arange(200) / tau)
    assert tracking.crossing(response) == pytest.approx(tau, abs=0.05)


def test_bandwidth_of_a_first_order_loop():
    assert tracking.bandwidth(10.0) == pytest.approx(250e6 / (2 * math.pi * 10))


def test_garbled_response_fails():
    with pytest.raises(tracking.TrackingError):
        tracking.crossing([0.0, float("nan"), 1.0])
    with pytest.raises(tracking.TrackingError):
        tracking.crossing([0.5])


# ------------------------------------------------------------------------------
# Worst of signs and ratios
# ------------------------------------------------------------------------------

def test_worst_sign_is_the_faster_in_both_orders():
    assert tracking.worst_sign({"plus": 17.0, "minus": 21.0}) == "plus"
    assert tracking.worst_sign({"plus": 21.0, "minus": 17.0}) == "minus"


def test_worst_ratio_is_the_largest_bandwidth_in_both_orders():
    assert tracking.worst_ratio({12: 2.0e6, 18: 3.0e6}) == (3.0e6, 18)
    assert tracking.worst_ratio({12: 3.0e6, 18: 2.0e6}) == (3.0e6, 12)


def test_worst_of_garbled_figures_fails():
    with pytest.raises(tracking.TrackingError):
        tracking.worst_sign({"plus": 17.0})
    with pytest.raises(tracking.TrackingError):
        tracking.worst_sign({"plus": 17.0, "minus": float("nan")})
    with pytest.raises(tracking.TrackingError):
        tracking.worst_ratio({12: 2.0e6, 18: None})
    with pytest.raises(tracking.TrackingError):
        tracking.worst_ratio({})


def test_figures_take_the_worst_ratio_in_both_orders(typical, monkeypatch):
    def fake(taus):
        def step_response(parameters, ratio, noise_rms=0.0, **options):
            plus, minus = taus[ratio]
            tau = min(plus, minus)
            return {"plus": {"tau_cycles": plus}, "minus": {"tau_cycles": minus}, "tau_cycles": tau,
                    "bandwidth": tracking.bandwidth(tau), "step_lsb": options.get("step_lsb", 0.5)}
        return step_response

    linear = {"tracking_bw_mhz": 3.2, "tracking_bw_ratio": 13, "tracking_bw_mhz_12": 3.0, "tracking_bw_mhz_18": 2.9}
    monkeypatch.setattr(tracking, "step_response", fake({12: (20.0, 30.0), 18: (25.0, 15.0)}))
    found = tracking.figures(typical, 0.4e-12, ratios=[12, 18], linear=linear)
    assert found["tracking_bw_ratio"] == 18
    assert found["tracking_tau_cycles"] == 15.0
    assert found["tracking_bw_mhz"] == pytest.approx(250 / (2 * math.pi * 15))
    assert found["tracking_bw_linear_mhz"] == 3.2
    assert found["tracking_noise_ps"] == pytest.approx(0.4)

    monkeypatch.setattr(tracking, "step_response", fake({12: (15.0, 30.0), 18: (25.0, 20.0)}))
    found = tracking.figures(typical, 0.4e-12, ratios=[12, 18], linear=linear)
    assert found["tracking_bw_ratio"] == 12
    assert found["tracking_tau_cycles"] == 15.0


def test_figures_without_the_linearised_figure_fail(typical, monkeypatch):
    monkeypatch.setattr(tracking, "step_response", lambda *args, **options: {
        "plus": {"tau_cycles": 20.0}, "minus": {"tau_cycles": 20.0}, "tau_cycles": 20.0,
        "bandwidth": tracking.bandwidth(20.0), "step_lsb": 0.5})
    with pytest.raises(tracking.TrackingError, match="tracking_bw_mhz_18"):
        tracking.figures(typical, ratios=[18], linear={"tracking_bw_mhz": 3.2, "tracking_bw_ratio": 13})


# ------------------------------------------------------------------------------
# Step response of the committed typical model
# ------------------------------------------------------------------------------

def test_noiseless_step_at_18_settles_in_about_16_cycles(noiseless):
    # An integrator slewing one count a cycle needs 0.63 * 16 = 10 cycles at best, and the design review's run
    # gave 16, so a factor of 2 either way fails.
    for label in ("plus", "minus"):
        assert 13 < noiseless[label]["tau_cycles"] < 22
        assert noiseless[label]["settled"] == pytest.approx(1.0, abs=tracking.SETTLED)
    assert noiseless["tau_cycles"] == min(noiseless["plus"]["tau_cycles"], noiseless["minus"]["tau_cycles"])
    assert noiseless["bandwidth"] == pytest.approx(250e6 / (2 * math.pi * noiseless["tau_cycles"]))


def test_response_starts_at_zero_and_moves_towards_the_step(noiseless):
    # The noiseless loop's dither moves the first sample by a few hundredths of the step (0.02 on the committed
    # typical fit), far from the whole step that a sign or an edge error would give.
    for label in ("plus", "minus"):
        response = noiseless[label]["response"]
        assert abs(response[0]) < 0.1
        assert response[40] > 0.9


def test_cycle_noise_slows_the_response(comparator, noiseless):
    noisy = tracking.step_response(comparator, 18, 1e-12)
    assert noisy["tau_cycles"] > 1.8 * noiseless["tau_cycles"]
    assert noisy["tau_cycles"] < 80


def test_integrator_fraction_scales_the_response(comparator, noiseless):
    # One more fraction bit halves the integrator's slew
    finer = tracking.step_response(comparator, 18, frac=model.FRAC + 1)
    assert 1.6 < finer["tau_cycles"] / noiseless["tau_cycles"] < 2.8


def test_sensor_hold_band_slows_the_response(typical, noiseless):
    # The committed typical fit's sensor holds its decision over 2.4 ps at N = 18, and its loop settles in about
    # 30 cycles against 17 for the same loop with a plain comparator
    held = tracking.step_response(typical, 18)
    assert 1.3 * noiseless["tau_cycles"] < held["tau_cycles"] < 4 * noiseless["tau_cycles"]


# ------------------------------------------------------------------------------
# Loops that give no figure
# ------------------------------------------------------------------------------

def test_a_loop_that_does_not_track_fails(typical):
    # 4096 decisions to the LSB: the accumulator cannot follow a half-LSB step within the count
    with pytest.raises(tracking.TrackingError, match="never"):
        tracking.step_response(typical, 18, frac=12, runs=2, steps=2)


def test_a_count_too_short_to_settle_fails(typical):
    with pytest.raises(tracking.TrackingError):
        tracking.step_response(typical, 18, runs=4, steps=2, window=24)


def test_codes_that_do_not_follow_the_decisions_fail():
    found = {"late": np.array([1, 1, 0, 0]), "codes": np.array([100, 100, 101, 100])}
    with pytest.raises(tracking.TrackingError, match="do not follow"):
        tracking.accumulator(found, 100, model.FRAC)


@pytest.mark.parametrize("options", [dict(noise_rms=-1e-12), dict(noise_rms=float("nan")), dict(ratio=11),
                                     dict(ratio="18"), dict(runs=3), dict(steps=1), dict(step_lsb=0.0),
                                     dict(window=True)])
def test_garbled_input_fails(typical, options):
    arguments = dict(ratio=18) | options
    with pytest.raises(tracking.TrackingError):
        tracking.step_response(typical, **arguments)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_typical.json"
    path.write_text((CASES / "model_typical.json").read_text().replace('"beta"', '"beat"'))
    with pytest.raises(model.ModelError):
        tracking.figures(model.load(path))


def test_ladder_reads_the_next_step_where_a_response_does_not_settle(typical, monkeypatch):
    calls = []

    def step_response(parameters, ratio, noise_rms=0.0, step_lsb=0.5, **options):
        calls.append(step_lsb)
        if step_lsb < 1.0:
            raise tracking.TrackingError(f"ratio {ratio}: the response to a +{step_lsb} LSB step ends at 1.20 of the "
                                         "step after 1920 cycles, not settled")
        return {"step_lsb": step_lsb, "tau_cycles": 30.0, "bandwidth": tracking.bandwidth(30.0)}

    monkeypatch.setattr(tracking, "step_response", step_response)
    assert tracking.ladder_response(typical, 18)["step_lsb"] == 1.0
    assert calls == [0.5, 1.0]


def test_ladder_gives_up_after_its_last_step_or_on_another_error(typical, monkeypatch):
    def never(parameters, ratio, noise_rms=0.0, step_lsb=0.5, **options):
        raise tracking.TrackingError("not settled")

    monkeypatch.setattr(tracking, "step_response", never)
    with pytest.raises(tracking.TrackingError, match="not settled"):
        tracking.ladder_response(typical, 18)

    def garbled(parameters, ratio, noise_rms=0.0, step_lsb=0.5, **options):
        raise tracking.TrackingError("the run's fine codes do not follow its decisions")

    monkeypatch.setattr(tracking, "step_response", garbled)
    with pytest.raises(tracking.TrackingError, match="do not follow"):
        tracking.ladder_response(typical, 18)
    with pytest.raises(tracking.TrackingError, match="empty"):
        tracking.ladder_response(typical, 18, ladder=())
