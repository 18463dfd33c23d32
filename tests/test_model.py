# ------------------------------------------------------------------------------
# test_model.py    phase-domain model, its fit and its files
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from saplock import model

BETA = 0.3
NEUTRAL = -0.02


def linear_curve(beta=BETA, neutral=NEUTRAL, second=False):
    """A correction of slope beta through neutral, back to zero half a cycle away. With second, the curve rises
    through zero again at neutral + 0.5, a second stable point."""
    offsets = [-0.5, -0.35, -0.2, -0.1, 0.0, 0.1, 0.2, 0.35]
    shifts = [0.0, -0.1 * beta, -0.2 * beta, -0.1 * beta, 0.0, 0.1 * beta, 0.2 * beta, 0.1 * beta]
    if second:
        offsets = [k / 16 for k in range(16)]
        shifts = [beta / (4 * math.pi) * math.sin(4 * math.pi * offset) for offset in offsets]
    return [[(neutral + offset) % 1.0, shift] for offset, shift in zip(offsets, shifts)]


INJECTION = ("correction", "neutral", "beta", "hold_range_pct", "sense_skew", "sense_hysteresis")


def make_parameters(**changes):
    """Synthetic parameters; the injection fields given alone go to ratio 18, the only measured ratio."""
    injection = dict(correction=linear_curve(), neutral=NEUTRAL, beta=BETA, hold_range_pct=0.1, sense_skew=0.0,
                     sense_hysteresis=0.0)
    injection.update({name: changes.pop(name) for name in INJECTION if name in changes})
    values = dict(corner="typical", vdd=0.7, period_base=150e-12, band_weights=[1.5e-12 * 2**bit for bit in range(7)],
                  fine_weight=0.03e-12, bend=[0.0, 0.0], tuning_error_pct=0.01, anchors=[],
                  injection={"18": injection}, release_offset=-3e-12, detector_flip=10e-12, window_late=50e-12,
                  window_early=40e-12, pulse_centre=64e-12, generator="tests/test_model.py", source="synthetic",
                  note="synthetic parameters for the unit tests")
    values.update(changes)
    return model.Parameters(**values)


def exact_scale(parameters, ratio, band, fine, error=0.0):
    """Period scale at which ratio ring periods span the reference period times 1 + error."""
    return model.T_REF * (1 + error) / (ratio * parameters.period(band, fine))


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

def test_period_adds_each_set_band_bit_and_the_fine_code():
    p = make_parameters()
    # band 5 sets bits 0 and 2
    assert p.period(5, 10) == pytest.approx(150e-12 + 1.5e-12 + 6e-12 + 10 * 0.03e-12, abs=1e-21)
    assert p.fine_step(5, 10) == pytest.approx(0.03e-12, abs=1e-21)
    bent = make_parameters(bend=[0.1, -0.02])
    c = (7.5e-12 + 0.3e-12) / 150e-12
    assert bent.period(5, 10) == pytest.approx(150e-12 * (1 + c + 0.1 * c**2 - 0.02 * c**3), abs=1e-21)
    assert bent.fine_step(5, 10) == pytest.approx(0.03e-12 * (1 + 0.2 * c - 0.06 * c**2), rel=1e-9)
    assert p.period(5, 11) > p.period(5, 10) and p.period(6, 0) > p.period(5, 0)
    with pytest.raises(model.ModelError):
        p.period(128, 0)
    with pytest.raises(model.ModelError):
        p.period(0, 2.5)


BANDS = (0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 31, 32, 63, 64, 70, 127)


def synthetic_points(weights, base=150e-12, fine=0.03e-12, bend=(0.09, -0.02), bands=BANDS):
    p = make_parameters(period_base=base, band_weights=list(weights), fine_weight=fine, bend=list(bend))
    return [(band, code, 1 / p.period(band, code)) for band in bands for code in (0, 255)]


WEIGHTS = [1.4e-12, 2.9e-12, 5.7e-12, 11.8e-12, 23.1e-12, 47.0e-12, 95.5e-12]


def test_tuning_fit_recovers_known_weights_and_predicts_held_out_bands():
    found = model.fit_tuning(synthetic_points(WEIGHTS), held_out=[23, 70])
    assert found["period_base"] == pytest.approx(150e-12, rel=1e-6)
    assert found["band_weights"] == pytest.approx(WEIGHTS, rel=1e-5)
    assert found["fine_weight"] == pytest.approx(0.03e-12, rel=1e-5)
    assert found["bend"] == pytest.approx([0.09, -0.02], rel=1e-4)
    assert found["tuning_error_pct"] < 1e-5 and found["residual_pct"] < 1e-5


def test_tuning_fit_error_shows_a_band_off_its_weights():
    points = synthetic_points(WEIGHTS)
    # band 23 measured 1% slower than its bits say
    points = [(b, f, hz / 1.01 if b == 23 else hz) for b, f, hz in points]
    found = model.fit_tuning(points, held_out=[23])
    assert 0.9 < found["tuning_error_pct"] < 1.1


def test_tuning_fit_refuses_missing_bands_and_bad_points():
    weights = WEIGHTS
    with pytest.raises(model.ModelError, match="not measured"):
        model.fit_tuning(synthetic_points(weights), held_out=[50])
    with pytest.raises(model.ModelError, match="held out"):
        model.fit_tuning(synthetic_points(weights), held_out=[])
    with pytest.raises(model.ModelError, match="fix every band bit"):
        model.fit_tuning(synthetic_points(weights, bands=(0, 1, 2, 3)), held_out=[2])
    with pytest.raises(model.ModelError, match="GHz"):
        model.fit_tuning([(b, f, hz * 1e-9) for b, f, hz in synthetic_points(weights)], held_out=[23])
    with pytest.raises(model.ModelError):
        model.fit_tuning([(0, 0, float("nan"))] * 4, held_out=[0])


# ------------------------------------------------------------------------------
# Ring, injection and decisions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", [0.01, -0.004])
def test_free_running_ring_drifts_by_its_period_error_every_cycle(error):
    p = make_parameters()
    found = model.run(p, 18, 40, 100, 12, injection=False, tracking=False, scale=exact_scale(p, 18, 40, 100, error))
    assert np.diff(found["arrival"]) == pytest.approx(np.full(11, error * model.T_REF), rel=1e-9)
    assert found["arrival"][0] == 0.0


@pytest.mark.parametrize("start", [20e-12, -15e-12])
def test_injection_closes_the_error_by_one_less_beta_each_pulse(start):
    p = make_parameters()
    found = model.run(p, 18, 40, 100, 6, start_error=start, tracking=False, scale=exact_scale(p, 18, 40, 100))
    assert found["corrected"][0] == pytest.approx((1 - BETA) * start, rel=1e-9)
    assert found["arrival"] == pytest.approx(start * (1 - BETA) ** np.arange(6), rel=1e-9)


def two_ratios(low=0.2, high=0.4, low_curve=None, high_curve=None, held=(0.0, 0.0)):
    entry = lambda beta, curve, band: dict(correction=curve or linear_curve(beta), neutral=NEUTRAL, beta=beta,
                                           hold_range_pct=0.1, sense_skew=0.0, sense_hysteresis=band)
    return make_parameters(injection={"12": entry(low, low_curve, held[0]), "18": entry(high, high_curve, held[1])})


@pytest.mark.parametrize("ratio, beta", [(12, 0.2), (13, 0.2 + 0.2 / 6), (15, 0.3), (18, 0.4)])
def test_each_ratio_takes_its_own_curve_linear_in_the_ratio_between_the_measured_ones(ratio, beta):
    p = two_ratios()
    band, fine = model.lock_codes(p, ratio)
    scale = exact_scale(p, ratio, band, fine)
    period = p.period(band, fine) * scale
    found = model.run(p, ratio, band, fine, 2, start_error=0.05 * period, tracking=False, scale=scale)
    assert found["arrival"][0] - found["corrected"][0] == pytest.approx(beta * 0.05 * period, rel=1e-9)
    assert p.beta(ratio) == pytest.approx(beta)
    # swapped, the ratios take each other's curves
    swapped = two_ratios(low=0.4, high=0.2)
    assert swapped.correction_at(NEUTRAL + 0.05, ratio) == pytest.approx((0.6 - beta) * 0.05, rel=1e-9)


def test_a_ratio_outside_the_measured_ones_takes_the_nearest():
    p = two_ratios()
    assert p.measured_ratios() == [12, 18]
    only = make_parameters(beta=0.25, correction=linear_curve(0.25))
    for ratio in (12, 15, 18):
        assert only.correction_at(NEUTRAL + 0.1, ratio) == pytest.approx(0.025, rel=1e-9)


def test_curve_interpolation_known_answer_on_unequal_delays():
    low = (np.array([0.0, 0.5]), np.array([0.0, 0.1]))
    high = (np.array([0.25, 0.75]), np.array([0.2, -0.2]))
    delays, shifts = model.interpolate_curve(low, high, 0.25)
    assert delays.tolist() == [0.0, 0.25, 0.5, 0.75]
    # low read at 0.25 and 0.75 is 0.05, high read at 0 and 0.5 is 0 (between its two points around the cycle)
    assert shifts == pytest.approx([0.0, 0.75 * 0.05 + 0.25 * 0.2, 0.75 * 0.1, 0.75 * 0.05 - 0.25 * 0.2])
    assert model.interpolate_curve(low, high, 0.0) is low and model.interpolate_curve(low, high, 1.0) is high
    with pytest.raises(model.ModelError, match="share"):
        model.interpolate_curve(low, high, 1.5)


def test_anchors_scale_the_period_of_their_band_alone():
    p = make_parameters()
    measured = 1.001 * p.period(40, 100)
    anchored = make_parameters(anchors=[[40, 99, 1 / (1.001 * p.period(40, 99))], [40, 101, 1 / (1.001 * p.period(40, 101))]])
    assert anchored.period(40, 100) == pytest.approx(measured, rel=1e-12)
    assert anchored.period(40, 0) == pytest.approx(1.001 * p.period(40, 0), rel=1e-12)
    assert anchored.fine_step(40, 100) == pytest.approx(1.001 * p.fine_step(40, 100), rel=1e-12)
    assert anchored.period(41, 100) == p.period(41, 100)
    with pytest.raises(model.ModelError, match="anchor"):
        make_parameters(anchors=[[40, 300, 4.5e9]])
    with pytest.raises(model.ModelError, match="anchor frequency"):
        make_parameters(anchors=[[40, 100, 4.5]])


def test_sensor_is_late_past_its_zero_and_reads_the_wrong_sign_at_the_second_point():
    skew = -2e-12
    p = make_parameters(sense_skew=skew)
    period = p.period(40, 100)
    # Half a cycle away an early edge reads late and a late edge early, so tracking pushes the ring off that point.
    for error, late in ((-skew + 0.5e-12, 1), (-skew - 0.5e-12, 0), (0.5 * period - 5e-12, 1),
                        (0.5 * period + 5e-12, 0)):
        ring = model.Ring(p)
        ring.start(40, 100, error)
        ring.pulse(model.outputs(40, 100, 18))
        assert ring.late == late, error


def sweep_decisions(p, errors, band=40, fine=100):
    """The sensor's decisions for one pulse at each lateness in turn, the held decision carried from pulse to
    pulse."""
    ring = model.Ring(p)
    found = []
    for error in errors:
        ring.start(band, fine, error, 18)
        ring.pulse(model.outputs(band, fine, 18))
        found.append(ring.late)
    return np.array(found)


def flips(errors, decisions):
    """Lateness midway between the two pulses where the decision changed."""
    k = int(np.flatnonzero(np.diff(decisions))[0])
    return (errors[k] + errors[k + 1]) / 2


def test_sensor_holds_its_decision_over_its_band_and_flips_at_each_end():
    skew, band = -1e-12, 3e-12
    p = make_parameters(sense_skew=skew, sense_hysteresis=band)
    # pulse delays rising (lateness falling) from a late ring, then falling back
    down = np.arange(10, -10.5, -0.5) * 1e-12
    up = down[::-1]
    rising = sweep_decisions(p, down)
    falling = sweep_decisions(p, np.concatenate([down, up]))[down.size:]
    assert rising[0] == 1 and rising[-1] == 0 and falling[-1] == 1
    assert np.count_nonzero(np.diff(rising)) == 1 and np.count_nonzero(np.diff(falling)) == 1
    # late turns early where the lateness falls past -skew, and early turns late only band past it
    assert flips(down, rising) == pytest.approx(-skew + 0.25e-12, abs=1e-18)
    assert flips(up, falling) == pytest.approx(-skew + band + 0.25e-12, abs=1e-18)
    # inside the band either decision stays
    assert sweep_decisions(p, [5e-12, 2e-12, 3e-12]).tolist() == [1, 1, 1]
    assert sweep_decisions(p, [-5e-12, 2e-12, 3e-12]).tolist() == [0, 0, 0]


def test_sensor_without_a_band_is_a_plain_comparator():
    p = make_parameters(sense_skew=-1e-12, sense_hysteresis=0.0)
    errors = np.array([5, 1.1, 0.9, 1.1, 3, 0.9, -4, 1.1]) * 1e-12
    assert sweep_decisions(p, errors).tolist() == [1, 1, 0, 1, 1, 0, 0, 1]


def test_sensor_band_is_taken_linearly_between_the_measured_ratios():
    p = two_ratios(held=(6e-12, 0.0))
    assert p.sense_hysteresis(12) == pytest.approx(6e-12)
    assert p.sense_hysteresis(15) == pytest.approx(3e-12)
    assert p.sense_hysteresis(18) == 0.0


def test_releasing_pulse_corrects_the_released_edge_with_injection_on():
    p = make_parameters()
    period = p.period(40, 100)
    # released 3 ps early, so the pulse lies 3 ps late of the neutral point and pulls the ring later by beta of it
    assert p.release_correction(period, 18) == pytest.approx(BETA * 3e-12, rel=1e-6)
    record = model.Ring(p).pulse(model.outputs(40, 100, 18))
    assert record["released"] and record["arrival"] == pytest.approx(-3e-12, abs=1e-18)
    assert record["corrected"] == pytest.approx(-3e-12 * (1 - BETA), rel=1e-6)
    plain = model.Ring(p).pulse(model.outputs(40, 100, 18, inj_en=0))
    assert plain["arrival"] == plain["corrected"] == pytest.approx(-3e-12, abs=1e-18)


def test_detector_leads_when_the_divider_edge_is_late_of_its_flip():
    p = make_parameters(detector_flip=10e-12)
    period = p.period(40, 100)
    flip = p.lead_flip(period, 18)
    assert flip == pytest.approx(10e-12 + NEUTRAL * period)
    for error, lead in ((flip + 0.5e-12, 1), (flip - 0.5e-12, 0)):
        ring = model.Ring(p)
        ring.start(40, 100, error)
        ring.pulse(model.outputs(40, 100, 18, inj_en=0))
        assert ring.lead == lead


def test_outside_rises_past_either_edge_of_the_window():
    p = make_parameters(detector_flip=10e-12, window_late=50e-12, window_early=40e-12)
    period = p.period(40, 100)
    centre = NEUTRAL * period
    for error, outside, lead in ((centre + 49e-12, 0, 1), (centre + 51e-12, 1, 1), (centre - 39e-12, 0, 0),
                                 (centre - 41e-12, 1, 0), (centre + 9e-12, 0, 0)):
        ring = model.Ring(p)
        ring.start(40, 100, error)
        ring.pulse(model.outputs(40, 100, 18, inj_en=0))
        assert (ring.outside, ring.lead) == (outside, lead), error * 1e12
    # a whole reference period of slip is not seen, half of one is
    assert p.outside_at(centre + model.T_REF, period, 18) == 0
    assert p.outside_at(centre + model.T_REF / 2 - 1e-12, period, 18) == 1


def test_outside_follows_the_ring_on_the_second_point_and_restart_clears_it():
    p = make_parameters(correction=linear_curve(second=True))
    band, fine = 40, 100
    scale = exact_scale(p, 18, band, fine)
    period = p.period(band, fine) * scale
    found = model.run(p, 18, band, fine, 20, start_error=0.5 * period + 10e-12, tracking=False, scale=scale)
    assert found["outside"].tolist() == [1] * 20
    found = model.run(p, 18, band, fine, 20, start_error=10e-12, tracking=False, scale=scale)
    assert found["outside"].tolist() == [0] * 20

    ring = model.Ring(p)
    ring.start(band, fine, 0.5 * period)
    free, held = model.outputs(band, fine, 18), model.outputs(band, fine, 18, restart=1)
    ring.pulse(free)
    assert ring.outside == 1
    ring.interval(free, held)
    assert (ring.outside, ring.lead, ring.late) == (0, 0, 0)


def test_stopped_ring_is_released_at_the_offset_and_the_divider_counts_from_that_edge():
    p = make_parameters(release_offset=-3e-12)
    ring = model.Ring(p)
    stopped = model.outputs(40, 100, 18, ring_en=0, inj_en=0, restart=1)
    armed = model.outputs(40, 100, 18, ring_en=1, inj_en=0, restart=0)
    ring.pulse(stopped)
    ring.interval(stopped, stopped)
    assert not ring.running and ring.lead == 0 and ring.outside == 0
    ring.pulse(stopped)
    ring.interval(stopped, armed)
    record = ring.pulse(armed)
    assert record["released"] and record["arrival"] == pytest.approx(-3e-12, rel=1e-9)
    assert ring.divider_lateness() == pytest.approx(ring.lateness(), abs=1e-18)

    # a 0.1% slow ring, W cycles later, leads through the divider
    ring.scale = exact_scale(p, 18, 40, 100, 0.001)
    for _ in range(16):
        ring.interval(armed, armed)
        ring.pulse(armed)
    assert ring.lateness() == pytest.approx(-3e-12 + 16 * 0.001 * model.T_REF, rel=1e-6)
    assert ring.lead == 1 and ring.outside == 1


def test_ring_stops_and_holds_while_ring_en_is_low():
    p = make_parameters()
    ring = model.Ring(p)
    ring.start(40, 100, 5e-12)
    theta = ring.theta
    off = model.outputs(40, 100, 18, ring_en=0, bias_en=0, inj_en=0, restart=1)
    ring.interval(model.outputs(40, 100, 18), off)
    record = ring.pulse(off)
    assert not ring.running and record["arrival"] is None and ring.theta == theta


def test_restart_while_running_leaves_the_divider_whole_ring_cycles_off():
    p = make_parameters()
    ring = model.Ring(p)
    ring.scale = exact_scale(p, 18, 40, 100)
    ring.start(40, 100, 0.0)
    held = model.outputs(40, 100, 18, restart=1)
    free = model.outputs(40, 100, 18, restart=0)
    ring.pulse(free)
    ring.interval(free, held)
    ring.pulse(held)
    ring.interval(held, free)
    ring.pulse(free)
    offset = (ring.divider_lateness() - ring.lateness()) / ring.period
    assert offset == pytest.approx(round(offset), abs=1e-9) and round(offset) == 1


# ------------------------------------------------------------------------------
# Tracking
# ------------------------------------------------------------------------------

def test_integrator_steps_down_on_late_and_saturates():
    total = model.accumulator(100, frac=2)
    assert total == 100 * 4 + 2 and model.code(total, frac=2) == 100
    for _ in range(3):
        total = model.integrate(total, 1, frac=2)
    assert model.code(total, frac=2) == 99
    assert model.integrate(0, 1, frac=2) == 0 and model.integrate(1023, 0, frac=2) == 1023
    assert model.code(model.integrate(model.accumulator(100, frac=2), 0, frac=2), frac=2) == 100


def test_default_fraction_moves_one_code_per_32_decisions_past_the_middle():
    assert model.FRAC == 5
    total = model.accumulator(100)
    assert total == 100 * 32 + 16
    for _ in range(16):
        total = model.integrate(total, 0)
    assert model.code(total) == 101
    for _ in range(32):
        total = model.integrate(total, 1)
    assert model.code(total) == 100
    assert model.code(model.integrate(total, 1)) == 99 and model.integrate(8191, 0) == 8191


@pytest.mark.parametrize("offset", [3, -3])
def test_tracking_walks_a_wrong_code_back_and_settles_at_the_sensor_zero(offset):
    skew = -1.5e-12
    p = make_parameters(sense_skew=skew)
    band, fine = model.lock_codes(p, 18)
    found = model.run(p, 18, band, fine + offset, 600, start_error=0.0)
    assert abs(np.mean(found["codes"][-200:]) - fine) <= 1.5
    assert np.mean(found["arrival"][-200:]) == pytest.approx(-skew, abs=1.5e-12)
    assert set(found["late"][-200:].tolist()) == {0, 1}
    # the first decisions move the code towards the lock code
    assert np.sign(found["codes"][40] - (fine + offset)) == -np.sign(offset)


def test_hold_keeps_the_code_until_its_cycle():
    p = make_parameters()
    band, fine = model.lock_codes(p, 18)
    # 2 ps late of the flip: every decision is late, so the code falls one step per 32 decisions from the middle
    for hold in (1, 3, 16):
        found = model.run(p, 18, band, fine, 60, start_error=2e-12, hold=hold,
                          scale=exact_scale(p, 18, band, fine, 0.0005))
        assert found["late"][:hold + 17].tolist() == [1] * (hold + 17)
        assert found["codes"][:hold + 16].tolist() == [fine] * (hold + 16), hold
        assert found["codes"][hold + 16] == fine - 1, hold
    with pytest.raises(model.ModelError, match="hold"):
        model.run(p, 18, band, fine, 10, hold=0)


def test_step_response_starts_from_the_step_and_closes_it():
    p = make_parameters()
    band, fine = model.lock_codes(p, 18)
    response = model.step_response(p, 18, band, fine, 1e-12, 30e-12, cycles=20)
    assert response.size == 20
    assert response[0] == pytest.approx(1e-12 - 30e-12, abs=1e-15)
    # one pulse removes about beta of it, the drift of the lock code adds little
    assert response[1] == pytest.approx((1 - BETA) * response[0], abs=0.5e-12)
    assert abs(response[-1]) < 3e-12
    later = model.step_response(p, 18, band, fine, 1e-12, -30e-12, cycles=20)
    assert later[0] == pytest.approx(31e-12, abs=1e-15)
    with pytest.raises(model.ModelError):
        model.step_response(p, 18, band, fine, 0.0, 30e-12, read="middle")


def test_noise_is_seeded_and_of_the_stated_rms():
    p = make_parameters()
    scale = exact_scale(p, 18, 40, 100)
    one = model.run(p, 18, 40, 100, 4001, injection=False, tracking=False, noise_rms=1e-12, seed=3, scale=scale)
    two = model.run(p, 18, 40, 100, 4001, injection=False, tracking=False, noise_rms=1e-12, seed=3, scale=scale)
    assert np.array_equal(one["arrival"], two["arrival"])
    assert np.std(np.diff(one["arrival"])) == pytest.approx(1e-12, rel=0.05)
    with pytest.raises(model.ModelError):
        model.Ring(p, noise_rms=-1e-12)


def test_loop_bandwidth_known_answer_and_gain():
    beta, gain = 0.3, 0.003
    # far below the injection's own pole the tracking pole sits at gain / beta of a cycle
    expected = gain / beta * model.F_REF / (2 * math.pi)
    assert model.loop_bandwidth(beta, gain) == pytest.approx(expected, rel=0.06)
    assert model.loop_bandwidth(beta, 2 * gain) == pytest.approx(2 * expected, rel=0.1)
    with pytest.raises(model.ModelError, match="unstable"):
        model.loop_bandwidth(beta, 5.0)


def test_tracking_bandwidth_falls_as_the_dither_grows():
    p = make_parameters()
    band, fine = model.lock_codes(p, 18)
    gain = 2 * 18 * p.fine_step(band, fine) / (math.pi * 2e-12 * 32)
    assert model.tracking_bandwidth(p, 18, 2e-12) == pytest.approx(model.loop_bandwidth(BETA, gain), rel=1e-9)
    small = model.tracking_bandwidth(p, 18, 20e-12)
    assert model.tracking_bandwidth(p, 18, 40e-12) == pytest.approx(small / 2, rel=0.1)
    with pytest.raises(model.ModelError):
        model.tracking_bandwidth(p, 18, 0.0)


def test_worst_over_ratios_in_both_orders():
    assert model.worst_over({12: 3.0, 18: 5.0}) == (5.0, 18)
    assert model.worst_over({12: 5.0, 18: 3.0}) == (5.0, 12)
    assert model.worst_over({12: 3.0, 18: 5.0}, bigger_is_worse=False) == (3.0, 12)
    assert model.worst_over({12: 5.0, 18: 3.0}, bigger_is_worse=False) == (3.0, 18)
    with pytest.raises(model.ModelError):
        model.worst_over({})


def test_second_stable_point_holds_a_ring_without_tracking():
    p = make_parameters(correction=linear_curve(second=True))
    band, fine = 40, 100
    scale = exact_scale(p, 18, band, fine)
    period = p.period(band, fine) * scale
    found = model.run(p, 18, band, fine, 60, start_error=0.5 * period + 10e-12, tracking=False, scale=scale)
    assert found["arrival"][-1] == pytest.approx(0.5 * period, abs=0.5e-12)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    p = make_parameters()
    model.save(p, tmp_path / "model.json")
    again = model.load(tmp_path / "model.json")
    for name in model.FIELDS:
        assert getattr(again, name) == getattr(p, name)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["injection"]["18"].pop("beta"), "no beta"),
    (lambda d: d["injection"]["18"].update(beta="0.3"), "beta"),
    (lambda d: d["injection"]["18"].update(sense_skew=float("nan")), "sense_skew"),
    (lambda d: d["injection"]["18"].pop("sense_hysteresis"), "no sense_hysteresis"),
    (lambda d: d["injection"]["18"].update(sense_hysteresis=-1e-12), "sense_hysteresis"),
    (lambda d: d["injection"]["18"].update(sense_hysteresis=3.0), "sense_hysteresis"),
    (lambda d: d["injection"]["18"].update(sense_hysteresis="2e-12"), "sense_hysteresis"),
    (lambda d: d.update(band_weights=[1e-12] * 6), "band_weights"),
    (lambda d: d["injection"]["18"].update(correction=[[0.1, 0.01]] * 3), "correction"),
    (lambda d: d["injection"]["18"].update(correction=[[d_, abs(s)] for d_, s in d["injection"]["18"]["correction"]]),
     "both signs"),
    (lambda d: d["injection"].update({"19": d["injection"]["18"]}), "ratio '19'"),
    (lambda d: d.update(injection={}), "at least one"),
    (lambda d: d.pop("anchors"), "no anchors"),
    (lambda d: d.update(extra=1), "unknown extra"),
    (lambda d: d.update(generator=""), "generator"),
])
def test_parameter_file_with_a_missing_or_garbled_field_fails(tmp_path, change, message):
    model.save(make_parameters(), tmp_path / "model.json")
    data = json.loads((tmp_path / "model.json").read_text())
    change(data)
    (tmp_path / "bad.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match=message):
        model.load(tmp_path / "bad.json")


def test_missing_or_unreadable_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text('{"corner": "typ')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(tmp_path / "cut.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(model.ModelError, match="no object"):
        model.load(tmp_path / "list.json")


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_committed_parameter_files_load_and_name_their_run(corner):
    p = model.load(model.CASES / f"model_{corner}.json")
    assert p.corner == corner and "blocks" in p.generator and p.source


def test_tuning_error_of_parameters_at_points():
    p = make_parameters()
    points = [(5, 10, 1 / p.period(5, 10)), (40, 0, 1 / (1.02 * p.period(40, 0)))]
    assert model.tuning_error(p, points) == pytest.approx(100 * (1 / 1.02 - 1) * -1, rel=1e-6)


def test_period_that_shrinks_with_capacitance_is_refused():
    with pytest.raises(model.ModelError, match="does not grow"):
        make_parameters(bend=[-2.0, 0.0])


def bench_injection(frequency_ghz=4.5, beta=0.34, scale=1.0, held_ps=2.0):
    shifts_ps = [2.6, 3.9, 0.9, -1.1, -3.1, -5.2, 2.1, 3.7, 0.4, -1.3, -3.7, -5.3, -2.3, 0.3]
    delays = [0.016, 0.046, 0.139, 0.218, 0.306, 0.401, 0.509, 0.584, 0.650, 0.731, 0.821, 0.879, 0.951, 0.984]
    return {"curve": [(d, s * scale) for d, s in zip(delays, shifts_ps)], "inject_freq_ghz": frequency_ghz,
            "neutral_cycle": 0.98, "beta": beta, "hold_range_peak_pct": 0.099, "sense_skew_ps": -1.3,
            "sense_hysteresis_ps": held_ps}


def test_fit_converts_the_bench_figures():
    tuning = {"points": synthetic_points(WEIGHTS), "ratio_bands": {12: 70, 18: 23}}
    detector = {"flip_ps": 0.47, "window_late_ps": 51.0, "window_early_ps": 49.0}
    injections = {18: bench_injection(), 12: bench_injection(3.0, 0.33, 1.2, 5.0)}
    p = model.fit(tuning, injections, {"release_offset_ps": -2.8}, {"pulse_centre_ps": 63.8}, detector, "typical",
                  0.7, "/tmp/run", anchors=[(23, 128, 4.6e9)])
    assert p.measured_ratios() == [12, 18]
    assert p.injection["18"]["correction"][1] == pytest.approx([0.046, 3.9e-12 * 4.5e9])
    assert p.injection["12"]["correction"][1] == pytest.approx([0.046, 1.2 * 3.9e-12 * 3.0e9])
    assert p.neutral(18) == pytest.approx(-0.02) and p.beta(12) == pytest.approx(0.33)
    assert (p.sense_skew(18), p.release_offset, p.detector_flip, p.pulse_centre) == pytest.approx(
        (-1.3e-12, -2.8e-12, 0.47e-12, 63.8e-12))
    assert (p.window_late, p.window_early) == pytest.approx((51e-12, 49e-12))
    assert (p.sense_hysteresis(18), p.sense_hysteresis(12)) == pytest.approx((2e-12, 5e-12))
    assert p.band_weights == pytest.approx(WEIGHTS, rel=1e-5) and p.tuning_error_pct < 1e-5
    assert p.period(23, 128) == pytest.approx(1 / 4.6e9, rel=1e-12)
    assert "/tmp/run" in p.source and "blocks" in p.generator
    assert model.beta_figures(p) == pytest.approx({"beta_n12": 0.33, "beta_n18": 0.34})
    # the sensor's zero lies 1.3 ps late of the neutral point, and an early sensor turns late 2 ps past it
    for error, last, late in ((1.2e-12, 1, 0), (1.4e-12, 1, 1), (3.2e-12, 0, 0), (3.4e-12, 0, 1)):
        ring = model.Ring(p)
        ring.late = last
        ring.start(23, 128, error, 18)
        ring.pulse(model.outputs(23, 128, 18))
        assert ring.late == late, (error, last)


@pytest.mark.parametrize("change, message", [
    (lambda t, i: i.clear(), "at least one ratio"),
    (lambda t, i: i[18].pop("sense_skew_ps"), "sense_skew_ps"),
    (lambda t, i: i[18].pop("sense_hysteresis_ps"), "sense_hysteresis_ps"),
    (lambda t, i: t.pop("points"), "points"),
    (lambda t, i: i[18].update(curve="curve"), "pairs"),
])
def test_fit_with_a_missing_or_garbled_input_fails(change, message):
    tuning = {"points": synthetic_points(WEIGHTS), "ratio_bands": {12: 70, 18: 23}}
    injections = {18: bench_injection()}
    change(tuning, injections)
    with pytest.raises(model.ModelError, match=message):
        model.fit(tuning, injections, {"release_offset_ps": -2.8}, {"pulse_centre_ps": 63.8},
                  {"flip_ps": 0.47, "window_late_ps": 51.0, "window_early_ps": 49.0}, "typical", 0.7, "/tmp/run")


# ------------------------------------------------------------------------------
# Pull-in
# ------------------------------------------------------------------------------

def test_pull_in_reaches_the_unstable_zero_on_each_side():
    # The linear curve's unstable zero lies half a cycle from neutral, the second curve's a quarter.
    for curve, share in ((linear_curve(), 0.5), (linear_curve(second=True), 0.25)):
        p = make_parameters(correction=curve)
        band, fine = model.lock_codes(p, 18)
        period = p.period(band, fine)
        for side in (1, -1):
            assert model.pull_in(p, 18, side) == pytest.approx(share * period, rel=0.03)
    with pytest.raises(model.ModelError, match="side"):
        model.pull_in(make_parameters(), 18, 0)


def test_loop_that_slips_without_a_step_pulls_in_nothing():
    # negated, the curve pushes the ring off its neutral point to the one half a cycle away
    curve = [[offset, -shift] for offset, shift in linear_curve()]
    p = make_parameters(correction=curve)
    for side in (1, -1):
        assert model.pull_in(p, 18, side) == 0.0
    assert model.pull_in(make_parameters(), 18, 1) > 0.1 * p.period(*model.lock_codes(p, 18))


def test_unstable_linearised_loop_is_given_half_the_reference_rate(monkeypatch):
    p = make_parameters()
    settled = model.tracking_figures(p, ratios=(18,))["tracking_bw_mhz"]
    assert 0 < settled < model.F_REF / 2 * 1e-6

    def unstable(*args, **options):
        raise model.ModelError("the linearised tracking loop is unstable")

    monkeypatch.setattr(model, "tracking_bandwidth", unstable)
    assert model.tracking_figures(p, ratios=(18,))["tracking_bw_mhz"] == pytest.approx(model.F_REF / 2 * 1e-6)

    def garbled(*args, **options):
        raise model.ModelError("the dither amplitude must be positive")

    monkeypatch.setattr(model, "tracking_bandwidth", garbled)
    with pytest.raises(model.ModelError, match="positive"):
        model.tracking_figures(p, ratios=(18,))


def test_pull_in_is_the_worst_ratio_in_both_orders():
    second = linear_curve(second=True)
    for low_curve, high_curve, ratio in ((second, None, 12), (None, second, 18)):
        p = two_ratios(0.3, 0.3, low_curve, high_curve)
        found = model.pull_in_figures(p, ratios=(12, 18))
        band, fine = model.lock_codes(p, ratio)
        assert found["pull_in_ratio"] == ratio
        assert found["pull_in_ps"] == pytest.approx(0.25 * p.period(band, fine) * 1e12, rel=0.03)


def test_detector_figures_move_to_the_ring_edge_at_the_pulse_centre():
    # refd 107.5 ps and the divider 42.7 ps after their edges, the pulse centre 63.8 ps: a div edge 1 ps late of
    # refd comes from a ring edge 2 ps late of the pulse centre
    pulser = {"refd_delay_ps": 107.5, "pulse_centre_ps": 63.8}
    found = model.detector_lateness({"zero_ps": -0.5, "window_late_ps": 50.0, "window_early_ps": 45.0}, pulser, 42.7)
    assert found == pytest.approx({"flip_ps": 0.5, "window_late_ps": 51.0, "window_early_ps": 44.0})
    for missing in ("zero_ps", "window_late_ps", "window_early_ps"):
        detector = {"zero_ps": -0.5, "window_late_ps": 50.0, "window_early_ps": 45.0}
        detector.pop(missing)
        with pytest.raises(model.ModelError, match=missing):
            model.detector_lateness(detector, pulser, 42.7)
    with pytest.raises(model.ModelError, match="window_early_ps"):
        model.detector_lateness({"zero_ps": 0.0, "window_late_ps": 50.0, "window_early_ps": "45"}, pulser, 42.7)
    with pytest.raises(model.ModelError, match="refd_delay_ps"):
        model.detector_lateness({"zero_ps": 0.0, "window_late_ps": 50.0, "window_early_ps": 45.0},
                                {"pulse_centre_ps": 63.8}, 42.7)


def test_window_that_misses_the_detector_flip_is_refused():
    with pytest.raises(model.ModelError, match="outside its own window"):
        make_parameters(detector_flip=60e-12, window_late=50e-12)
    with pytest.raises(model.ModelError, match="window_early"):
        make_parameters(window_early=0.0)


def test_a_loop_without_dither_reports_half_the_reference_rate(monkeypatch):
    parameters = model.load(model.CASES / "model_typical.json")
    monkeypatch.setattr(model, "dither", lambda p, ratio, frac=model.FRAC: {
        "rms": 0.0, "amplitude": 0.0 if ratio == 13 else 0.5e-12, "mean": 0.0, "band": 22, "fine": 200,
        "codes": [200]})
    found = model.tracking_figures(parameters, ratios=[12, 13])
    assert found["tracking_bw_mhz"] == pytest.approx(125.0)
    assert found["tracking_bw_ratio"] == 13
    assert found["tracking_bw_mhz_12"] < 125.0
