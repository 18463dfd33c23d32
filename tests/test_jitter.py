# ------------------------------------------------------------------------------
# test_jitter.py    known answers for the jitter estimate
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from saplock import jitter, spice

PS, FS = 1e-12, 1e-15
PERIOD = 220 * PS


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its absolute floor of 1e-12, which would pass any density or time here."""
    return pytest.approx(expected, rel=rel, abs=abs)


# ------------------------------------------------------------------------------
# Kicks and the ISF
# ------------------------------------------------------------------------------

def kicked_edges(kicks, shifts, period=PERIOD, count=90, drift=0.0, noise=0.2 * FS, seed=7):
    """Rising and falling crossings of two stages, each kick moving every later edge by its shift. The edge
    right after each kick is thrown 50 fs off, as a kick disturbs it while the ring recovers."""
    generator = np.random.default_rng(seed)
    series = []
    for offset in (0.0, 0.31 * period, 0.5 * period, 0.81 * period):
        number = np.arange(count)
        edges = offset + number * period + drift * number**2
        for kick, shift in zip(kicks, shifts):
            edges = edges + shift * (edges > kick)
            right_after = (edges > kick) & (edges < kick + 0.3 * period)
            edges = edges + 50 * FS * right_after
        series.append(edges + noise * generator.standard_normal(count))
    return series


def test_kick_shifts_reads_known_shifts():
    kicks = [(4 + 3 * k + phase) * PERIOD for k, phase in enumerate([0.1, 0.45, 0.7, 0.2, 0.95])]
    shifts = np.array([-80, 40, 15, -25, 60]) * FS
    found, residual = jitter.kick_shifts(kicked_edges(kicks, shifts), kicks, PERIOD)
    assert found == approx(shifts, abs=1 * FS)
    assert residual < 1 * FS


def test_kick_shifts_follows_a_drifting_period():
    kicks = [(4 + 3 * k + 0.3) * PERIOD for k in range(6)]
    shifts = np.array([30, -30, 30, -30, 30, -30]) * FS
    series = kicked_edges(kicks, shifts, drift=2e-4 * PS)
    found, _ = jitter.kick_shifts(series, kicks, PERIOD)
    assert found == approx(shifts, abs=2 * FS)


def test_kick_shifts_leaves_out_an_edge_under_the_kick():
    kicks = [10.4 * PERIOD, 13 * PERIOD + 1 * PS]
    shifts = np.array([-50, 20]) * FS
    series = kicked_edges(kicks, shifts)
    # the edge 1 ps ahead of the second kick falls while the kick flows
    series[0][13] += 200 * FS
    found, _ = jitter.kick_shifts(series, kicks, PERIOD)
    assert found == approx(shifts, abs=1 * FS)
    careless, _ = jitter.kick_shifts(series, kicks, PERIOD, ahead=0.0)
    assert abs(careless[1] - shifts[1]) > 3 * FS


@pytest.mark.parametrize("case", ["missing edge", "nan", "order", "no edges after", "empty"])
def test_kick_shifts_refuses_bad_input(case):
    kicks = [5.3 * PERIOD, 8.3 * PERIOD]
    series = kicked_edges(kicks, [10 * FS, 10 * FS], count=20)
    if case == "missing edge":
        series[1] = np.delete(series[1], 7)
    elif case == "nan":
        series[2][4] = np.nan
    elif case == "order":
        kicks = kicks[::-1]
    elif case == "no edges after":
        kicks = [5.3 * PERIOD, 19.6 * PERIOD]
    else:
        series = []
    with pytest.raises(ValueError):
        jitter.kick_shifts(series, kicks, PERIOD)


def test_isf_from_kicks_recovers_a_known_sensitivity():
    def known(phase):
        return -400 * np.exp(-((phase + 0.5) % 1 - 0.5)**2 / 0.004) + 250 * np.exp(-(phase - 0.45)**2 / 0.002) + 20

    phases = (np.arange(24) / 24 + 0.013 * np.arange(24) / 24) % 1
    kicks = [(4 + 3 * k + phase) * PERIOD for k, phase in enumerate(phases)]
    charge = 0.3 * FS
    series = kicked_edges(kicks, known(phases) * charge, count=90)
    shifts, _ = jitter.kick_shifts(series, kicks, PERIOD)
    rises = np.arange(100) * PERIOD
    measured = jitter.cycle_phase(kicks, rises, PERIOD)
    assert measured == approx(phases, abs=1e-9)
    grid = np.arange(24) / 24
    h = jitter.periodic_interp(measured, shifts / charge, grid)
    assert h == approx(known(grid), abs=30)
    assert h[0] == approx(-380, rel=0.1)


def test_kick_times_keep_their_spacing_and_phase():
    times = jitter.kick_times(1.0, 2.0, [0.9, 0.0, 0.5, 0.25], spacing=1.5)
    assert times == approx([1.0 + 2 * 0.9, 1.0 + 2 * 3.0, 1.0 + 2 * 4.5, 1.0 + 2 * 6.25])
    assert np.all(np.diff(times) >= 1.5 * 2.0 - 1e-12)
    with pytest.raises(ValueError):
        jitter.kick_times(0.0, 1.0, [1.0])


def test_periodic_interp_wraps_the_cycle():
    values = jitter.periodic_interp([0.1, 0.5, 0.9], [1.0, 5.0, 9.0], [0.0, 0.3, 0.95])
    assert values == approx([5.0, 3.0, 7.0])
    with pytest.raises(ValueError):
        jitter.periodic_interp([0.1, 0.1], [1.0, 2.0], [0.5])


# ------------------------------------------------------------------------------
# Free-running ring
# ------------------------------------------------------------------------------

def test_white_rate_averages_the_squared_sensitivity():
    h = np.array([100.0, -100.0, 0.0, 0.0])
    white = np.array([2e-22, 2e-22, 5e-22, 5e-22])
    assert jitter.white_rate(h, white) == approx(0.5 * 1e4 * 2e-22 / 2)
    assert jitter.white_rate(-h, white) == jitter.white_rate(h, white)
    with pytest.raises(ValueError):
        jitter.white_rate(h, [-1.0, 0, 0, 0])


def test_flicker_rate_cancels_over_a_symmetric_cycle():
    h = np.array([200.0, -200.0, 200.0, -200.0])
    assert jitter.flicker_rate(h, [[1e-17] * 4]) == approx(0.0, abs=1e-40)
    one_sided = [[1e-17, 0.0, 1e-17, 0.0]]
    assert jitter.flicker_rate(h, one_sided) == approx((100 * np.sqrt(1e-17))**2 / 2)
    # two independent devices add in power, not amplitude
    assert jitter.flicker_rate(h, one_sided * 2) == approx(2 * jitter.flicker_rate(h, one_sided))


def ring_case(height=1.0, width=1.0, flicker_scale=1.0):
    points = jitter.CYCLE_POINTS
    stages = [stage for stage, _, _ in jitter.STAGES]
    isf = {"h": np.full(points, 100.0), "period": 220 * PS, "power": 2e-3,
           "height": {stage: 1.0 for stage in stages}, "width": {stage: 1.0 for stage in stages}}
    isf["height"]["p3"], isf["width"]["p3"] = height, width
    white = {kind: np.zeros(points) for kind, _ in jitter.KINDS}
    white["inverters"][:], white["fine switches"][:] = 2e-22, 2e-22
    flicker = {kind: np.zeros((0, points)) for kind, _ in jitter.KINDS}
    flicker["starving PMOS"] = np.full((1, points), 1e-17)
    frequency = np.geomspace(1e3, 1e11, 9)
    noise = {"white": white, "flicker": flicker, "gain": np.full(points, -1e-3), "frequency": frequency,
             "bias_noise": np.full(frequency.shape, 1e-14), "bias_flicker": np.full(frequency.shape, 0.4e-14)}
    return jitter.ring_model(isf, noise, flicker_scale)


def test_ring_model_counts_every_node_and_the_fine_bank_on_stage_3():
    model = ring_case()
    one_node = 100.0**2 * 2e-22 / 2
    assert model["sources"]["inverters"][0] == approx(8 * one_node)
    assert model["sources"]["fine switches"][0] == approx(2 * one_node)
    assert model["sources"]["starving PMOS"][1] == approx(8 * (100 * np.sqrt(1e-17))**2 / 2)
    # the bias moves all eight nodes together, so it adds in amplitude
    assert model["bias"](np.array([1e6]))[0] == approx((8 * 100 * -1e-3)**2 * 1e-14 / 2)

    # a wider, taller stage 3 counts as height^2 width in white noise and (height width)^2 in flicker
    scaled = ring_case(height=1.1, width=1.3)
    assert scaled["sources"]["inverters"][0] == approx((6 + 2 * 1.1**2 * 1.3) * one_node)
    assert scaled["sources"]["fine switches"][0] == approx(2 * 1.1**2 * 1.3 * one_node)
    assert scaled["sources"]["starving PMOS"][1] == approx((6 + 2 * (1.1 * 1.3)**2) * 1e4 * 1e-17 / 2)


def test_ring_model_raises_flicker_alone():
    base, raised = ring_case(), ring_case(flicker_scale=10)
    assert raised["sources"]["inverters"][0] == approx(base["sources"]["inverters"][0])
    assert raised["sources"]["starving PMOS"][1] == approx(10 * base["sources"]["starving PMOS"][1])
    # the bias keeps its white share 0.6e-14 and takes ten times its flicker share 0.4e-14
    assert raised["bias"](np.array([1e6]))[0] == approx(base["bias"](np.array([1e6]))[0] * 4.6, rel=1e-9)
    with pytest.raises(ValueError):
        ring_case(flicker_scale=0.0)


def test_phase_noise_of_a_white_rate():
    # L(f) = (2 pi f0)^2 c / (2 pi f)^2; c = 1e-17 at 4.5 GHz and 1 MHz gives 10 log10(2.025e-10)
    timing = jitter.timing_spectrum(1e6, 1e-17)
    assert jitter.phase_noise_dbc(timing, 4.5e9) == approx(-96.936, abs=0.01)
    assert jitter.phase_noise_dbc(jitter.timing_spectrum(2e6, 1e-17), 4.5e9) == approx(-96.936 - 6.021,
                                                                                             abs=0.01)


def test_figure_of_merit_known_answer():
    assert jitter.figure_of_merit(-90.0, 4.5e9, 1e6, 2e-3) == approx(-90 - 73.064 + 3.010, abs=0.01)
    with pytest.raises(ValueError):
        jitter.figure_of_merit(-90.0, 4.5e9, 1e6, 0.0)


# ------------------------------------------------------------------------------
# Injection and integration
# ------------------------------------------------------------------------------

def test_no_injection_leaves_the_free_running_ring():
    rate = 1e-17
    f = np.array([1e4, 1e5, 1e6])
    ring_gain, pulse_gain = jitter.injection_shaping(f, 0.0)
    output = ring_gain * jitter.increment_spectrum(f, rate)
    assert output == approx(jitter.timing_spectrum(f, rate), rel=1e-3)
    assert pulse_gain == approx(0.0)


def test_full_injection_removes_the_ring():
    f = np.array([1e4, 1e6, 1e8])
    ring_gain, pulse_gain = jitter.injection_shaping(f, 1.0)
    assert ring_gain == approx(0.0)
    assert pulse_gain == approx(1.0)


def test_injection_flattens_the_ring_at_low_offsets():
    # e[n+1] = (1 - b)(e[n] + w[n]): at low offsets S_e = (1 - b)^2 / b^2 * c T^2
    rate, beta, period = 1e-17, 0.34, 1 / jitter.F_REF
    f = np.array([1e4, 1e5])
    ring_gain, pulse_gain = jitter.injection_shaping(f, beta)
    output = ring_gain * jitter.increment_spectrum(f, rate)
    assert output == approx((1 - beta)**2 / beta**2 * rate * period**2, rel=1e-3)
    assert pulse_gain == approx(1.0, rel=1e-3)
    # at half the reference, z = -1
    high_ring, high_pulse = jitter.injection_shaping(np.array([jitter.F_REF / 2]), beta)
    assert high_ring[0] == approx((1 - beta)**2 / (2 - beta)**2)
    assert high_pulse[0] == approx(beta**2 / (2 - beta)**2)
    with pytest.raises(ValueError):
        jitter.injection_shaping(f, 1.5)


def test_increment_spectrum_folds_a_flat_rate():
    rate, period = 1e-17, 1 / jitter.F_REF
    f = np.array([1e6, 5e7])
    folded = jitter.increment_spectrum(f, 0.0, lambda x: np.full_like(x, rate), period, terms=2000)
    assert folded == approx(rate * period**2, rel=2e-3)
    with pytest.raises(ValueError):
        jitter.increment_spectrum(np.array([2e8]), rate)


def test_integrated_jitter_of_a_flat_phase_noise():
    # L = -100 dBc/Hz from 10 kHz to 100 MHz at 4.5 GHz: rms = sqrt(2 L (f2 - f1)) / (2 pi f0)
    f = jitter.offsets()
    carrier = 4.5e9
    timing = np.full(f.shape, 1e-10 / (2 * np.pi * carrier)**2)
    expected = np.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * np.pi * carrier)
    assert jitter.integrated_jitter(f, timing) == approx(expected, rel=1e-3)
    assert jitter.integrated_jitter(f, timing, 1e4, 1e6) == approx(expected * np.sqrt((1e6 - 1e4) / (1e8 - 1e4)),
                                                                          rel=1e-3)


def full_band():
    return np.geomspace(1.0, jitter.F_REF / 2 * (1 - 1e-12), 20001)


def test_every_edge_adds_the_walk_since_the_injection_for_white_fm():
    # var(e) = (1 - b)^2 c T / (1 - (1 - b)^2) at the injected edge, and edge k adds c T k / N
    rate, beta, ratio, period = 1e-17, 0.33, 18, 1 / jitter.F_REF
    f = full_band()
    spectra = jitter.edge_spectra(f, beta, ratio, rate)
    each, rms, worst = jitter.edge_jitter(f, spectra, f[0], f[-1])
    injected = (1 - beta)**2 * rate * period / (1 - (1 - beta)**2)
    expected = injected + rate * period * np.arange(ratio) / ratio
    assert each**2 == approx(expected, rel=2e-3, abs=0)
    assert rms**2 == approx(injected + rate * period * (ratio - 1) / (2 * ratio), rel=2e-3, abs=0)
    assert worst == approx(each[-1])
    # the injected edge alone is the old sequence at the injections
    shaped, _ = jitter.injection_shaping(f, beta)
    assert spectra[0] == approx(shaped * jitter.increment_spectrum(f, rate), rel=1e-9, abs=0)


def test_every_edge_folds_a_coloured_rate_like_the_closed_form():
    # a flat coloured rate must give the white closed form; at low offsets edge k carries
    # c T^2 ((1 - k/N)(1 - b)^2 + k/N) / b^2, because its walk also moves the next injected edge
    rate, beta = 1e-17, 0.4
    f = np.geomspace(1e4, 1e8, 9)
    closed = jitter.edge_spectra(f, beta, 15, rate)
    folded = jitter.edge_spectra(f, beta, 15, 0.0, lambda x: np.full_like(x, rate), terms=4000)
    assert folded == approx(closed, rel=2e-3, abs=0)
    share = np.arange(15) / 15
    low = rate * (4e-9)**2 * ((1 - share) * 0.6**2 + share) / 0.4**2
    assert closed[:, 0] == approx(low, rel=1e-3, abs=0)
    # a flicker rate lifts the low offsets of every edge
    flicker = jitter.edge_spectra(f, beta, 15, 0.0, lambda x: 1e-10 / x)
    assert np.all(flicker[:, 0] > 10 * flicker[:, -1])


@pytest.mark.parametrize("case", ["beta", "edges", "offset", "white"])
def test_edge_spectra_refuse_bad_input(case):
    f, beta, edges, white = np.geomspace(1e4, 1e8, 5), 0.3, 18, 1e-17
    if case == "beta":
        beta = -0.1
    elif case == "edges":
        edges = 0
    elif case == "offset":
        f = np.array([1e6, 2e8])
    else:
        white = -1e-17
    with pytest.raises(ValueError):
        jitter.edge_spectra(f, beta, edges, white)


def test_edge_jitter_takes_the_rms_and_the_worst_in_either_order():
    f = jitter.offsets()
    low, high = np.full(f.shape, 1e-30), np.full(f.shape, 4e-30)
    for rows in ([low, high], [high, low]):
        each, rms, worst = jitter.edge_jitter(f, rows)
        assert worst == approx(2 * min(each))
        assert rms == approx(np.sqrt(2.5) * min(each))


@pytest.mark.parametrize("case", ["short band", "negative", "nan", "unequal"])
def test_integrated_jitter_refuses_bad_spectra(case):
    f = jitter.offsets()
    timing = np.full(f.shape, 1e-30)
    if case == "short band":
        f, timing = f[:-5], timing[:-5]
    elif case == "negative":
        timing[3] = -1e-30
    elif case == "nan":
        timing[3] = np.nan
    else:
        timing = timing[:-1]
    with pytest.raises(ValueError):
        jitter.integrated_jitter(f, timing)


def test_worst_ratio_picks_the_largest_in_either_order():
    assert jitter.worst_ratio({12: 1.0, 18: 2.0}) == 18
    assert jitter.worst_ratio({12: 2.0, 18: 1.0}) == 12
    assert jitter.worst_ratio({12: 1.0, 15: 1.0, 18: 1.0}, measured=(15,)) == 15
    with pytest.raises(ValueError):
        jitter.worst_ratio({})
    with pytest.raises(ValueError):
        jitter.worst_ratio({12: np.nan})


def test_ratio_values_are_linear_in_the_ratio():
    values = jitter.ratio_values({18: 0.34, 12: 0.31, 15: 0.25})
    assert values == approx({12: 0.31, 13: 0.29, 14: 0.27, 15: 0.25, 16: 0.28, 17: 0.31, 18: 0.34})
    assert jitter.ratio_values(0.33, (12, 18)) == {12: 0.33, 18: 0.33}
    assert jitter.ratio_values({12: 0.3, 18: 0.36}, (15,)) == approx({15: 0.33})


@pytest.mark.parametrize("values", [{18: 0.34}, {15: 0.3, 18: 0.34}, {}, {12: 0.3, 18: "strong"}, "fast"])
def test_ratio_values_refuse_a_gap_or_garbled_value(values):
    with pytest.raises(ValueError):
        jitter.ratio_values(values)


# ------------------------------------------------------------------------------
# Pulse timing
# ------------------------------------------------------------------------------

def test_edge_response_is_the_window_over_the_drive():
    window, drive = 6e-12, 50e-6
    response = jitter.edge_response(np.array([1e3, 0.5 / window, 1 / window]), window, -drive)
    assert response[0] == approx(window / drive, rel=1e-6)
    assert response[1] == approx(2 / np.pi * window / drive, rel=1e-6)
    assert response[2] == approx(0.0, abs=1e-6 * response[0])
    with pytest.raises(ValueError):
        jitter.edge_response(1e3, window, 0.0)
    with pytest.raises(ValueError):
        jitter.edge_response(1e3, -window, drive)


def ramp(time, start, length, low, high, rising=True):
    """A straight edge from low to high (or back) that starts at start and lasts length."""
    share = np.clip((time - start) / length, 0.0, 1.0)
    return low + (high - low) * (share if rising else 1 - share)


def test_edge_window_of_a_straight_edge():
    # 20 ps from rail to rail: half the supply at 10 ps, and 10 ps from the rail to there
    time = np.linspace(0, 100 * PS, 10001)
    vdd = 0.7
    for rising in (True, False):
        voltage = ramp(time, 40 * PS, 20 * PS, 0.0, vdd, rising)
        middle, window, slope = jitter.edge_window(time, voltage, vdd, "rise" if rising else "fall", 10 * PS)
        assert middle == approx(50 * PS, rel=1e-6)
        assert window == approx(10 * PS, rel=1e-3)
        assert slope == approx(vdd / (20 * PS), rel=1e-3)


def test_edge_window_from_a_level_short_of_the_rail():
    # a pulse whose low stops at 0.12 vdd rises back over 20 ps: 0.38 vdd to the middle at vdd / 20 ps
    time = np.linspace(0, 200 * PS, 20001)
    vdd = 0.7
    falling = ramp(time, 40 * PS, 0.88 * 20 * PS, 0.12 * vdd, vdd, rising=False)
    voltage = np.where(time < 100 * PS, falling, ramp(time, 100 * PS, 0.88 * 20 * PS, 0.12 * vdd, vdd))
    middle, window, _ = jitter.edge_window(time, voltage, vdd, "rise", 10 * PS)
    assert middle == approx(100 * PS + 0.38 * 20 * PS, rel=1e-4)
    assert window == approx(0.38 * 20 * PS, rel=1e-3)


@pytest.mark.parametrize("case", ["swapped", "before", "no rail", "direction"])
def test_edge_window_refuses_a_missing_edge(case):
    time = np.linspace(0, 100 * PS, 1001)
    vdd, edge, after = 0.7, "fall", 10 * PS
    voltage = ramp(time, 40 * PS, 20 * PS, 0.0, vdd, rising=False)
    if case == "swapped":
        edge = "rise"
    elif case == "before":
        after = 60 * PS
    elif case == "no rail":
        voltage = ramp(time, 40 * PS, 20 * PS, 0.45 * vdd, 0.55 * vdd, rising=False)
    else:
        edge = "down"
    with pytest.raises(ValueError):
        jitter.edge_window(time, voltage, vdd, edge, after)


def edge_waves(vdd=0.7, drop=None):
    """The transient of the pulse noise bench: ref rises at 50 ps and each gate edge follows 6 ps after the one
    before it, each lasting 12 ps from rail to rail, and the ends of pb's and pulse's pulses come 60 ps later."""
    time = np.linspace(0, 400 * PS, 8001)
    waves = {"time": time, "v(ref)": ramp(time, 45 * PS, 10 * PS, 0.0, vdd)}
    start = {}
    for k, (edge, _, output, _, _) in enumerate(jitter.PULSE_EDGES):
        start[edge] = 50 * PS + 6 * PS * k + (60 * PS if edge in ("pb rise", "pulse fall") else 0.0)
    for edge, _, output, _, _ in jitter.PULSE_EDGES:
        if output in ("xpulser.pb", "pulse"):
            continue
        waves[f"v({output})"] = ramp(time, start[edge], 12 * PS, 0.0, vdd, edge.endswith("rise"))
    first = ramp(time, start["pb fall"], 12 * PS, 0.0, vdd, rising=False)
    waves["v(xpulser.pb)"] = np.where(time < start["pb rise"], first, ramp(time, start["pb rise"], 12 * PS, 0.0, vdd))
    first = ramp(time, start["pulse rise"], 12 * PS, 0.0, vdd)
    waves["v(pulse)"] = np.where(time < start["pulse fall"], first,
                                 ramp(time, start["pulse fall"], 12 * PS, 0.0, vdd, rising=False))
    if drop:
        del waves[drop]
    return waves, start


def test_pulse_edges_reads_every_gate_edge():
    waves, start = edge_waves()
    found = jitter.pulse_edges(waves, 0.7)
    assert set(found) == {edge for edge, *_ in jitter.PULSE_EDGES}
    for edge, (moment, window, slope) in found.items():
        assert moment == approx(start[edge] + 6 * PS - 50 * PS, rel=1e-3)
        assert window == approx(6 * PS, rel=1e-2)
        assert slope == approx(0.7 / (12 * PS), rel=1e-2)
    assert found["pulse fall"][0] - found["pulse rise"][0] == approx(66 * PS, rel=1e-3)


@pytest.mark.parametrize("case", ["no node", "two references", "no pulse end"])
def test_pulse_edges_refuses_a_broken_transient(case):
    waves, _ = edge_waves(drop="v(xpulser.d2)" if case == "no node" else None)
    if case == "two references":
        waves["v(ref)"] = np.where(waves["time"] > 300 * PS, 0.0, waves["v(ref)"])
        waves["v(ref)"] = np.maximum(waves["v(ref)"], ramp(waves["time"], 350 * PS, 10 * PS, 0.0, 0.7))
    elif case == "no pulse end":
        waves["v(pulse)"] = ramp(waves["time"], 100 * PS, 12 * PS, 0.0, 0.7)
    with pytest.raises(spice.SimulationError):
        jitter.pulse_edges(waves, 0.7)


def pulse_case(weight=0.5, shared=False):
    frequency = np.geomspace(1e3, 1e12, 19)
    white = np.full(frequency.shape, np.sqrt(4e-24))
    window, drive = 10 * PS, 20e-6
    responses = {"a": lambda f: jitter.edge_response(f, window, drive),
                 "b": lambda f: jitter.edge_response(f, window, drive)}
    devices = {"n1": {"a": white, "b": white}} if shared else {"n1": {"a": white}, "n2": {"b": white}}
    spectrum = jitter.pulse_spectrum(frequency, devices, responses, {"a": weight, "b": weight})
    return spectrum, 4e-24 * window / 2 / drive**2


def test_pulse_spectrum_holds_each_edges_white_variance():
    # one edge's variance is S tau / (2 I^2); two independent edges of weight 1/2 give half of it
    spectrum, variance = pulse_case()
    f = np.linspace(1e3, jitter.F_REF / 2, 4001)
    assert 2 * np.trapezoid(spectrum(f), f) == approx(2 * 0.25 * variance, rel=0.03)


def test_pulse_spectrum_adds_one_device_in_amplitude():
    independent, _ = pulse_case(shared=False)
    shared, _ = pulse_case(shared=True)
    f = np.array([1e5, 1e7])
    assert shared(f) == approx(2 * independent(f), rel=1e-6)


# ------------------------------------------------------------------------------
# ngspice files and the plot
# ------------------------------------------------------------------------------

def write_raw(path, names, values, flags="real", cut=0):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.asarray(values, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])


def test_read_raw_and_device_noise(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xpoint1.xstage.nnn1", "onoise_n.xpoint1.xstage.nnn1_1overf",
             "onoise_n.xpoint1.xstage.nnn1_id", "onoise_r.xpoint1.rload", "onoise_n.xpoint2.xstage.nnn1"]
    values = np.array([[1e3, 0, 3e-12, 2e-12, 1e-12, 5e-13, 7e-12], [1e6, 0, 1.1e-12, 6e-14, 1e-12, 5e-13, 7e-12]])
    write_raw(tmp_path / "noise.raw", names, values)
    read_names, read_values = jitter.read_raw(tmp_path / "noise.raw")
    assert read_names == names
    assert read_values == approx(values)
    found = jitter.device_noise(read_names, read_values, "xpoint1")
    assert set(found) == {"xstage.nnn1", "rload"}
    assert found["xstage.nnn1"]["flicker"] == approx([2e-12, 6e-14])
    assert found["rload"]["flicker"] == approx([0.0, 0.0])
    assert set(jitter.device_noise(read_names, read_values)) == {"xpoint1.xstage.nnn1", "xpoint1.rload",
                                                                   "xpoint2.xstage.nnn1"}


def test_pulse_stimulus_holds_one_edge():
    text = jitter.pulse_stimulus(0.7, "xpulser.d1", {"xpulser.late": 1}, {"xpulser.d2": 1}, 0.35)
    assert text.split("\n")[:8] == [".csparam transient=0", "Vref ref 0 0.7", "Vck xpulser.ck 0 0",
                                     "Vq xpulser.q 0 0", "Hsense sense 0 Vout 1", "Vin0 xpulser.late 0 0.7",
                                     "Vout xpulser.d1 0 0.35 ac 1", "Vnext0 xpulser.d2 0 0.7"]
    edges = jitter.edges_stimulus(0.7)
    assert ".csparam transient=1" in edges and "Vout" not in edges and "Vck" not in edges and "Vq" not in edges


@pytest.mark.parametrize("case", ["missing", "truncated", "complex", "no header"])
def test_read_raw_refuses_bad_files(tmp_path, case):
    path = tmp_path / "noise.raw"
    names, values = ["frequency", "onoise_spectrum"], np.array([[1e3, 1e-12], [1e6, 1e-13]])
    if case == "truncated":
        write_raw(path, names, values, cut=8)
    elif case == "complex":
        write_raw(path, names, values, flags="complex")
    elif case == "no header":
        path.write_bytes(b"Binary:\n" + values.tobytes())
    with pytest.raises(spice.SimulationError):
        jitter.read_raw(path)


def test_read_table_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "current.dat"
    path.write_text(" vdd i(vout1) i(vout2)\n 0.665 -5e-05 7.5e-05\n")
    assert jitter.read_table(path, 3)[0] == approx([0.665, -5e-05, 7.5e-05])
    with pytest.raises(spice.SimulationError):
        jitter.read_table(path, 4)
    path.write_text(" vdd i(vout1)\n 0.665 garbled\n")
    with pytest.raises(spice.SimulationError):
        jitter.read_table(path, 2)


def spectra_file(tmp_path):
    record = {"generator": "test", "run": "none", "corner": "slow", "ratio": 18, "carrier_hz": 4.5e9,
              "offsets_hz": [1e4, 1e6, 1e8], "dbc_hz": {"total": [-80.0, -110.0, -140.0],
                                                        "pulser path": [-90.0, -115.0, -150.0]}}
    path = tmp_path / "spectra.json"
    path.write_text(json.dumps(record))
    return path


def test_plot_draws_a_record(tmp_path):
    target = tmp_path / "phase_noise.png"
    jitter.plot(spectra_file(tmp_path), target)
    assert target.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("change", ["no generator", "falling offsets", "short curve", "no total"])
def test_read_spectra_refuses_bad_records(tmp_path, change):
    path = spectra_file(tmp_path)
    record = json.loads(path.read_text())
    if change == "no generator":
        del record["generator"]
    elif change == "falling offsets":
        record["offsets_hz"] = [1e4, 1e3, 1e8]
    elif change == "short curve":
        record["dbc_hz"]["total"] = [-80.0, -110.0]
    else:
        record["dbc_hz"] = {"ring": [-80.0] * 3}
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        jitter.read_spectra(path)


def test_read_spectra_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        jitter.read_spectra(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text('{"generator": "test", "run": ')
    with pytest.raises(ValueError):
        jitter.read_spectra(tmp_path / "garbled.json")


def test_committed_record_reads():
    record = jitter.read_spectra(Path(__file__).parent / "cases" / "phase_noise_slow.json")
    assert record["corner"] == "slow"
    assert "saplock.blocks" in record["generator"] or "saplock.jitter" in record["generator"]


# ------------------------------------------------------------------------------
# Figures on made-up runs
# ------------------------------------------------------------------------------

class FakeSetup:
    corner = "slow"
    folder = "."
    params = {"vdd": 0.665}


RING_WHITE = 2e-22           # white current density of the inverters at every point (A^2/Hz)


def fake_runs(monkeypatch, pulse_flicker=1e-18):
    points = jitter.CYCLE_POINTS
    stages = [stage for stage, _, _ in jitter.STAGES]

    def isf_run(setup, band, fine, name):
        period = (330 if "_n12_" in name else 220) * PS
        return {"period": period, "h": np.full(points, 100.0), "power": 2e-3, "labels": ["cycle"] * 30,
                "residual": 0.5 * FS, "linearity": 0.02, "node_charge": 1e-13, "band": band, "fine": fine,
                "height": {stage: 1.0 for stage in stages}, "width": {stage: 1.0 for stage in stages}}

    def noise_run(setup, isf, name):
        frequency = np.geomspace(1e3, 1e11, 9)
        white = {kind: np.full(points, 1e-30) for kind, _ in jitter.KINDS}
        white["inverters"][:] = RING_WHITE
        return {"white": white, "flicker": {kind: np.zeros((0, points)) for kind, _ in jitter.KINDS},
                "gain": np.full(points, -1e-3), "frequency": frequency, "bias_noise": np.full(frequency.shape, 1e-30),
                "bias_flicker": np.zeros(frequency.shape)}

    def pulse_run(setup, name):
        frequency = np.geomspace(1e3, 1e12, 19)
        edges = {edge: (10 * PS * k, 8 * PS, 0.05 / PS) for k, (edge, *_) in enumerate(jitter.PULSE_EDGES)}
        noise = {"total": np.sqrt(4e-24 + pulse_flicker / frequency), "flicker": np.sqrt(pulse_flicker / frequency)}
        return {"frequency": frequency, "devices": {"n1": {"late rise": noise}}, "edges": edges,
                "capacitance": {edge: 1 * FS for edge in edges}}

    monkeypatch.setattr(jitter, "isf_run", isf_run)
    monkeypatch.setattr(jitter, "noise_run", noise_run)
    monkeypatch.setattr(jitter, "pulse_run", pulse_run)


CODES = {12: (21, 128), 18: (3, 128)}


def test_figures_split_random_and_dither_and_add_them_in_quadrature(monkeypatch):
    fake_runs(monkeypatch)
    found = jitter.figures(FakeSetup(), {12: 0.3, 18: 0.36}, 0.5, measured=(12, 18), codes=CODES)
    assert found["jitter_ps"] == approx(np.hypot(found["jitter_random_ps"], found["jitter_dither_ps"]), rel=1e-9)
    assert found["jitter_random_ps"] == approx(np.hypot(found["jitter_ring_ps"], found["jitter_pulser_ps"]),
                                               rel=1e-9)
    assert found["jitter_worst_edge_ps"] > found["jitter_random_ps"] > found["jitter_injected_edge_ps"]
    assert (found["isf_band_n12"], found["isf_band_n18"]) == (21, 3)
    assert found["by_ratio"][15]["beta"] == approx(0.33)


def test_figures_read_the_ring_at_every_edge_against_a_closed_form(monkeypatch):
    # eight inverter nodes of white current give c = 8 h^2 S / 2; without a pulser the random part is the mean
    # over the edges of c T^2 ((1 - k/N)(1 - b)^2 + k/N) / |z - 1 + b|^2 over the band, here integrated apart
    fake_runs(monkeypatch, pulse_flicker=0.0)
    monkeypatch.setattr(jitter, "pulse_model", lambda pulse, scale=1.0: (lambda f: np.zeros_like(f)))
    beta, period, rate = 0.33, 1 / jitter.F_REF, 8 * 100.0**2 * RING_WHITE / 2
    found = jitter.figures(FakeSetup(), beta, 0.0, ratios=(18,), measured=(18,), codes=CODES)
    f = np.linspace(jitter.BAND[0], jitter.BAND[1], 400001)
    share = np.arange(18)[:, None] / 18
    z = np.exp(2j * np.pi * f * period)
    density = rate * period**2 * ((1 - share) * (1 - beta)**2 + share) / np.abs(z - 1 + beta)**2
    expected = np.sqrt(2 * np.mean(np.trapezoid(density, f, axis=1)))
    assert found["jitter_random_ps"] == approx(expected * 1e12, rel=2e-3)
    assert found["jitter_pulser_ps"] == approx(0.0, abs=1e-9)


@pytest.mark.parametrize("dither, worst", [({12: 2.0, 18: 0.1}, 12), ({12: 0.1, 18: 2.0}, 18)])
def test_figures_pick_the_worst_ratio_in_either_order(monkeypatch, dither, worst):
    fake_runs(monkeypatch)
    found = jitter.figures(FakeSetup(), 0.33, dither, codes=CODES)
    assert found["jitter_ratio"] == worst
    assert found["jitter_dither_ps"] == approx(2.0)
    assert found["jitter_ps"] == approx(max(entry["total"] for entry in found["by_ratio"].values()), rel=1e-12)


def test_figures_raise_the_flicker_of_every_device(monkeypatch):
    fake_runs(monkeypatch)
    found = jitter.figures(FakeSetup(), 0.33, 0.5, codes=CODES, flicker_scales=(10, 100))
    assert found["jitter_random_ps"] < found["jitter_random_flicker10_ps"] < found["jitter_random_flicker100_ps"]


@pytest.mark.parametrize("case", ["beta gap", "garbled dither", "negative dither", "no measured"])
def test_figures_refuse_bad_input_before_any_run(monkeypatch, case):
    def no_run(*args, **kwargs):
        raise AssertionError("a run started")
    monkeypatch.setattr(jitter, "isf_run", no_run)
    beta, dither, measured = {12: 0.3, 18: 0.33}, 0.5, (12, 18)
    if case == "beta gap":
        beta = {15: 0.3, 18: 0.33}
    elif case == "garbled dither":
        dither = {12: "none", 18: 0.5}
    elif case == "negative dither":
        dither = -0.1
    else:
        measured = ()
    with pytest.raises(ValueError):
        jitter.figures(FakeSetup(), beta, dither, measured=measured, codes=CODES)
