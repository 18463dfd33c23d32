# ------------------------------------------------------------------------------
# timing.py    benches of the reference path, divider and detector
# ------------------------------------------------------------------------------

import re
import sys
import time

import numpy as np

from saplock import measure, spice

F_REF = 250e6
RATIOS = range(12, 19)
EDGE = 20e-12


# ------------------------------------------------------------------------------
# Pure helpers
# ------------------------------------------------------------------------------

def ratio_bits(n):
    """The divider code n0..n4 for a ratio, least significant bit first."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)):
        raise ValueError(f"the ratio must be an integer, not {n!r}")
    if not 12 <= n <= 18:
        raise ValueError(f"the ratio must lie between 12 and 18, not {n}")
    return [(int(n) >> bit) & 1 for bit in range(5)]


def pulse_widths(rises, falls):
    """Width of each high pulse, pairing every rise with the first fall after it."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.size == 0:
        raise ValueError("no rising edge, so no pulse")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"the pulse that rises at {rise:.4g} s never falls")
        widths.append(later[0] - rise)
    return np.array(widths)


def edge_counts(clock, output, start):
    """For each output rise, the number of clock rises from the first one after start to the one it follows.

    The first clock rise after start counts as edge 0, so an output that rises
    after clock edge N reads N.
    """
    clock, output = np.asarray(clock, dtype=float), np.asarray(output, dtype=float)
    clock = clock[clock > start]
    if clock.size == 0:
        raise ValueError("no clock edge after the start")
    output = output[output > clock[0]]
    if output.size == 0:
        raise ValueError("no output edge after the first clock edge")
    counts = np.searchsorted(clock, output, side="left") - 1
    return counts.astype(int), output - clock[counts]


def lead_zero(offsets, leads):
    """Offset (div minus refd) at which lead steps from 0 to 1, midway between the samples around the step.

    Exactly one step is allowed over the sorted offsets. A curve with no step,
    a step the wrong way or more than one step is refused.
    """
    offsets, leads = np.asarray(offsets, dtype=float), np.asarray(leads)
    if offsets.size != leads.size or offsets.size < 2:
        raise ValueError("offsets and leads must be equal lists of at least two values")
    if not np.all(np.isin(leads, (0, 1))):
        raise ValueError("every lead decision must be 0 or 1")
    order = np.argsort(offsets)
    offsets, leads = offsets[order], leads[order].astype(int)
    if np.any(np.diff(offsets) == 0):
        raise ValueError("an offset is repeated")
    steps = np.flatnonzero(np.diff(leads))
    if steps.size != 1:
        raise ValueError(f"lead changes {steps.size} times over the sweep, exactly once is expected")
    step = steps[0]
    if leads[step] != 0:
        raise ValueError("lead falls as div comes later, the sign is reversed")
    return float((offsets[step] + offsets[step + 1]) / 2)


def logic_level(samples, vdd):
    """0 or 1 for samples that all sit within 20% of one rail, or ValueError."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0:
        raise ValueError("no sample to read")
    if np.all(samples < 0.2 * vdd):
        return 0
    if np.all(samples > 0.8 * vdd):
        return 1
    raise ValueError(f"the level moves between {samples.min():.3f} V and {samples.max():.3f} V")


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def _steps(times, start_high, stop):
    """PWL points of a logic level that toggles at each of times, with 20 ps edges."""
    level = 1 if start_high else 0
    points = [(0.0, "{vdd}" if level else "0")]
    for moment in times:
        points.append((moment, "{vdd}" if level else "0"))
        level ^= 1
        points.append((moment + EDGE, "{vdd}" if level else "0"))
    points.append((stop, "{vdd}" if level else "0"))
    return _pwl(points)


def _clock_points(edges, high, stop):
    """PWL points of a clock that rises at each of edges and stays high for high seconds."""
    points = [(0.0, "0")]
    for rise in edges:
        points += [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"),
                   (rise + high - EDGE / 2, "{vdd}"), (rise + high + EDGE / 2, "0")]
    points = [point for point in points if point[0] < stop]
    points.append((stop, points[-1][1]))
    return _pwl(points)


def _deck(setup, title, body, stop, vectors, method="trap"):
    # The bench ground is node 0 itself, because a 0 V source in its place
    # stopped runs with "timestep too small" at close source breakpoints.
    body = re.sub(r"\bvss\b", "0", body)
    return f"""* {title}
{setup.includes()}

Vdd  vdd  0 pwl(0 0 100p {{vdd}})
{body}

.options method={method}
.tran 0.5p {stop:.6e} 0 1p uic
.control
{spice.WAVE_CONTROL}
run
wrdata {title}.dat {' '.join(vectors)}
quit
.endc
.end
"""


def _run(setup, name, deck):
    result = spice.run(deck, setup.folder, name)
    return result.waves(name)


def _vdd(setup):
    try:
        return setup.params["vdd"]
    except KeyError:
        raise spice.SimulationError("the corner header gives no vdd") from None


# ------------------------------------------------------------------------------
# Pulser
# ------------------------------------------------------------------------------

def pulser_bench(setup):
    """Pulse width, centre, refd delay and power; rel is checked with inj_en low."""
    vdd = _vdd(setup)
    period = 1 / F_REF
    first = 1e-9
    rises = [first + k * period for k in range(5)]
    stop = first + 5 * period - 0.2e-9

    # Injection is enabled for the first three edges and disabled for the last two
    enable_off = first + 2.5 * period
    ref_source = _clock_points(rises, period / 2, stop)
    body = f"""
Vref   ref_src vss {ref_source}
Xref1  vss vdd ref_src ref_b INVx1_ASAP7_75t_L
Xref2  vss vdd ref_b ref INVx1_ASAP7_75t_L
Ven    en_src vss {_steps([enable_off], True, stop)}
Xen1   vss vdd en_src en_b INVx1_ASAP7_75t_L
Xen2   vss vdd en_b inj_en INVx1_ASAP7_75t_L
Cw_en  inj_en vss {{2f*cap_scale*wire_scale}}

Vdut   vdut vss pwl(0 0 100p {{vdd}})
Xrefbuf ref refb vdut vss refbuf
Xpulser refb inj_en pulse rel refd vdut vss pulser
Cw_refb  refb  vss {{1f*cap_scale*wire_scale}}
Cw_pulse pulse vss {{1f*cap_scale*wire_scale}}
Cw_rel   rel   vss {{1f*cap_scale*wire_scale}}
Cw_refd  refd  vss {{1f*cap_scale*wire_scale}}

* loads: injection switch gate, ring_stop release gate, detector input
Nload1 vss pulse vss vss nmos_lvt l=20n nfin=4
Nload2 vss rel   vss vss nmos_lvt l=20n nfin=2
Nload3 refd_b refd vss vss nmos_lvt l=20n nfin=1
Nload4 refd_b refd vdd vdd pmos_lvt l=20n nfin=1
Cload4 refd_b vss {{0.15f*cap_scale*wire_scale}}
"""
    waves = _run(setup, "pulser", _deck(setup, "pulser", body, stop,
                                        ["v(ref)", "v(pulse)", "v(rel)", "v(refd)", "i(vdut)"]))
    t = waves["time"]
    level = vdd / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    ref = ref[ref > first - 0.1e-9]
    if ref.size != 5:
        raise spice.SimulationError(f"pulser: {ref.size} reference edges, 5 expected")

    # The first edge comes while the bias of the delay line still settles
    ref = ref[1:]

    pulse_rise = measure.crossings(t, waves["v(pulse)"], level, "rise")
    pulse_fall = measure.crossings(t, waves["v(pulse)"], level, "fall")
    enabled = [edge for edge in ref if edge < enable_off]
    disabled = [edge for edge in ref if edge > enable_off + 0.1e-9]
    widths, centres = [], []
    for edge in enabled:
        rise = pulse_rise[(pulse_rise > edge) & (pulse_rise < edge + 0.3e-9)]
        if rise.size != 1:
            raise spice.SimulationError(f"pulser: {rise.size} pulses after the reference edge at {edge:.4g} s")
        width = pulse_widths(rise, pulse_fall)[0]
        widths.append(width)
        centres.append(rise[0] + width / 2 - edge)
    for edge in disabled:
        window = (t > edge) & (t < edge + 0.3e-9)
        if waves["v(pulse)"][window].max() > 0.1 * vdd:
            raise spice.SimulationError("pulser: pulse rises with inj_en low")

    rel_rise = measure.crossings(t, waves["v(rel)"], level, "rise")
    rel_fall = measure.crossings(t, waves["v(rel)"], level, "fall")
    rel_widths = []
    for edge in ref:
        rise = rel_rise[(rel_rise > edge) & (rel_rise < edge + 0.3e-9)]
        if rise.size != 1:
            raise spice.SimulationError(f"pulser: {rise.size} rel pulses after the reference edge at {edge:.4g} s")
        rel_widths.append(pulse_widths(rise, rel_fall)[0])

    refd = measure.crossings(t, waves["v(refd)"], level, "rise")
    delays = []
    for edge in ref:
        after = refd[(refd > edge) & (refd < edge + 0.5e-9)]
        if after.size != 1:
            raise spice.SimulationError(f"pulser: {after.size} refd edges after the reference edge at {edge:.4g} s")
        delays.append(after[0] - edge)

    start, stop_power = ref[0], ref[1]
    power = measure.power(t, waves["i(vdut)"], vdd, start, stop_power)
    return {
        "pulse_width_ps": float(np.mean(widths)) * 1e12,
        "pulse_width_spread_ps": float(np.ptp(widths)) * 1e12,
        "pulse_centre_ps": float(np.mean(centres)) * 1e12,
        "refd_delay_ps": float(np.mean(delays)) * 1e12,
        "rel_width_ps": float(np.mean(rel_widths)) * 1e12,
        "rel_width_disabled_ps": float(np.mean(rel_widths[-len(disabled):])) * 1e12,
        "pulser_power_mw": power * 1e3,
    }


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def divider_bench(setup, n, frequency=None, outputs=3):
    """Clock edges from release to the first div edge, the period in clock edges, and the clock-to-div delay.

    The first rising clk edge after restart falls is edge 0. The divider is
    right when div first rises on edge N and then on every N-th edge.
    """
    bits = ratio_bits(n)
    vdd = _vdd(setup)
    frequency = frequency or n * F_REF
    period = 1 / frequency
    release = 1e-9
    first = release + 0.5e-9
    edges = [first + k * period for k in range(outputs * n + 3)]
    stop = edges[-1] + period / 2

    code = "\n".join(
        f"Vn{bit} n{bit}_src vss {{{'0' if value else 'vdd'}}}\n"
        f"Xn{bit} vss vdd n{bit}_src n{bit} INVx1_ASAP7_75t_L\n"
        f"Cw_n{bit} n{bit} vss {{2f*cap_scale*wire_scale}}"
        for bit, value in enumerate(bits))
    body = f"""
Vclk   clk_src vss {_clock_points(edges, period / 2, stop)}
Xclk1  vss vdd clk_src clk_b INVx1_ASAP7_75t_L
Xclk2  vss vdd clk_b clk INVx1_ASAP7_75t_L
Cw_clk clk vss {{1f*cap_scale*wire_scale}}

Vrst   rst_src vss {_steps([release], False, stop)}
Xrst   vss vdd rst_src restart INVx1_ASAP7_75t_L
Cw_rst restart vss {{2f*cap_scale*wire_scale}}
{code}

Vdut   vdut vss pwl(0 0 100p {{vdd}})
Xdivider clk n0 n1 n2 n3 n4 restart div vdut vss divider
Cw_div div vss {{1f*cap_scale*wire_scale}}

* load: detector edge flop clock input
Nload1 div_x div vss vss nmos_lvt l=20n nfin=2
Nload2 div_x div vdd vdd pmos_lvt l=20n nfin=1
Cload  div_x vss {{0.15f*cap_scale*wire_scale}}
"""
    name = f"divider_{n}_{frequency / 1e9:.2f}ghz"
    waves = _run(setup, name, _deck(setup, name, body, stop, ["v(clk)", "v(div)", "v(restart)", "i(vdut)"]))
    t = waves["time"]
    level = vdd / 2
    restart_fall = measure.crossings(t, waves["v(restart)"], level, "fall")
    if restart_fall.size != 1:
        raise spice.SimulationError(f"{name}: restart fell {restart_fall.size} times")
    clock = measure.crossings(t, waves["v(clk)"], level, "rise")
    div = measure.crossings(t, waves["v(div)"], level, "rise")
    early = div[div < clock[clock > restart_fall[0]][0]]
    if early.size:
        raise spice.SimulationError(f"{name}: div rose before the first clock edge")
    try:
        counts, delays = edge_counts(clock, div, restart_fall[0])
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    if counts.size < outputs:
        raise spice.SimulationError(f"{name}: {counts.size} div edges, {outputs} expected")
    spans = np.diff(counts)

    start, stop_power = clock[clock > restart_fall[0]][0], clock[-1]
    power = measure.power(t, waves["i(vdut)"], vdd, start, stop_power)
    return {
        "first_count": int(counts[0]),
        "period_min": int(spans.min()),
        "period_max": int(spans.max()),
        "delay_ps": float(np.mean(delays)) * 1e12,
        "power_mw": power * 1e3,
    }


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

SWEEP_PS = [-400, -20, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2, 3, 20, 400]


def detector_bench(setup, offsets_ps=SWEEP_PS):
    """lead against the div edge less the refd edge, the zero of the detector, and the clear by restart.

    restart falls just after refd edge 0, as it does after the reference edge
    that precedes the releasing pulse. Edge 1 must be absorbed, and from edge 2
    on each refd edge meets one div edge at the next offset of the sweep.
    """
    vdd = _vdd(setup)
    period = 1 / F_REF
    first = 1e-9
    release = first + 0.15e-9
    cycles = len(offsets_ps) + 4
    refd_edges = [first + k * period for k in range(cycles)]
    div_edges = [refd_edges[k + 2] + offset * 1e-12 for k, offset in enumerate(offsets_ps)]
    restart_again = refd_edges[-2] + 2.5e-9
    stop = refd_edges[-1] + 0.5e-9

    body = f"""
Vrefd  refd_src vss {_clock_points(refd_edges, period / 2, stop)}
Xrefd1 vss vdd refd_src refd_b INVx1_ASAP7_75t_L
Xrefd2 vss vdd refd_b refd INVx1_ASAP7_75t_L
Cw_refd refd vss {{1f*cap_scale*wire_scale}}
Vdiv   div_src vss {_clock_points(div_edges, 0.25e-9, stop)}
Xdiv1  vss vdd div_src div_b INVx1_ASAP7_75t_L
Xdiv2  vss vdd div_b div INVx1_ASAP7_75t_L
Cw_div div vss {{1f*cap_scale*wire_scale}}

Vrst   rst_src vss {_steps([release, restart_again], False, stop)}
Xrst   vss vdd rst_src restart INVx1_ASAP7_75t_L
Cw_rst restart vss {{2f*cap_scale*wire_scale}}

Vdut   vdut vss pwl(0 0 100p {{vdd}})
Xdetector refd div restart lead up dn vdut vss detector

* load on lead as in the loop: 2 fF of wire and a logic input
Cw_lead lead vss {{2f*cap_scale*wire_scale}}
Nload1 lead_x lead vss vss nmos_lvt l=20n nfin=1
Nload2 lead_x lead vdd vdd pmos_lvt l=20n nfin=1
Cload  lead_x vss {{0.15f*cap_scale*wire_scale}}
"""
    # Gear integration, because trapezoidal steps collapse where the two
    # sources have breakpoints a fraction of a picosecond apart.
    waves = _run(setup, "detector", _deck(setup, "detector", body, stop,
                                          ["v(refd)", "v(div)", "v(lead)", "v(up)", "i(vdut)"], method="gear"))
    t = waves["time"]
    level = vdd / 2
    refd = measure.crossings(t, waves["v(refd)"], level, "rise")
    div = measure.crossings(t, waves["v(div)"], level, "rise")
    up = measure.crossings(t, waves["v(up)"], level, "rise")
    if refd.size != len(refd_edges) or div.size != len(div_edges):
        raise spice.SimulationError(f"detector: {refd.size} refd and {div.size} div edges, "
                                    f"{len(refd_edges)} and {len(div_edges)} expected")
    if np.any((up > refd[1] - 0.1e-9) & (up < refd[1] + 0.2e-9)):
        raise spice.SimulationError("detector: the refd edge that releases the ring set up")

    # lead must hold one level from 1 ns after the later edge until the next pair
    leads, offsets = [], []
    for k in range(len(offsets_ps)):
        later = max(refd[k + 2], div[k])
        window = (t > later + 1e-9) & (t < refd[k + 3] - 0.05e-9)
        try:
            leads.append(logic_level(waves["v(lead)"][window], vdd))
        except ValueError as error:
            raise spice.SimulationError(f"detector: lead after offset {offsets_ps[k]} ps: {error}") from None
        offsets.append((div[k] - refd[k + 2]) * 1e12)
    try:
        zero = lead_zero(offsets, leads)
    except ValueError as error:
        raise spice.SimulationError(f"detector: {error}; leads {leads}") from None

    cleared = (t > restart_again + 0.2e-9) & (t < refd_edges[-1] - 0.05e-9)
    if leads[-1] != 1 or logic_level(waves["v(lead)"][cleared], vdd) != 0:
        raise spice.SimulationError("detector: restart does not clear lead")
    power = measure.power(t, waves["i(vdut)"], vdd, refd[2], refd[-2])
    return {
        "zero_ps": zero,
        "offsets_ps": offsets,
        "leads": leads,
        "restart_clears": 1,
        "power_mw": power * 1e3,
    }


# ------------------------------------------------------------------------------
# Loop skew
# ------------------------------------------------------------------------------

def skew_bench(setup, centre_ps, n=16, step_ps=0.5, span_ps=5.0):
    """Ring-edge lateness against the pulse centre at which lead flips, through refbuf, pulser, divider and detector.

    The ring clock stands still until the releasing pulse and then runs a little
    slower than N times the reference, so each reference cycle moves its edge
    later by step_ps over about -span_ps to +span_ps around the pulse centre.
    The lateness of every cycle is read from the waveforms.
    """
    bits = ratio_bits(n)
    vdd = _vdd(setup)
    period = 1 / F_REF
    first = 1e-9
    pairs = int(round(2 * span_ps / step_ps)) + 1
    ref_edges = [first + k * period for k in range(pairs + 3)]
    clock_period = (period + step_ps * 1e-12) / n
    # The clock's kit drivers carry about 3 ps more load than the reference's
    start = ref_edges[1] + (centre_ps - span_ps - step_ps - 3.0) * 1e-12
    stop = ref_edges[-1] + 0.3e-9
    clock_edges = list(np.arange(start, stop - clock_period, clock_period))

    code = "\n".join(
        f"Vn{bit} n{bit}_src vss {{{'0' if value else 'vdd'}}}\n"
        f"Xn{bit} vss vdd n{bit}_src n{bit} INVx1_ASAP7_75t_L\n"
        f"Cw_n{bit} n{bit} vss {{2f*cap_scale*wire_scale}}"
        for bit, value in enumerate(bits))
    body = f"""
Vref   ref_src vss {_clock_points(ref_edges, period / 2, stop)}
Xref1  vss vdd ref_src ref_b INVx1_ASAP7_75t_L
Xref2  vss vdd ref_b ref INVx1_ASAP7_75t_L
Ven    en_src vss 0
Xen    vss vdd en_src inj_en INVx1_ASAP7_75t_L
Vclk   clk_src vss {_clock_points(clock_edges, clock_period / 2, stop)}
Xclk1  vss vdd clk_src clk_b INVx1_ASAP7_75t_L
Xclk2  vss vdd clk_b tap_p INVx1_ASAP7_75t_L
Vrst   rst_src vss {_steps([first + 0.15e-9], False, stop)}
Xrst   vss vdd rst_src restart INVx1_ASAP7_75t_L
{code}

Xrefbuf ref refb vdd vss refbuf
Xpulser refb inj_en pulse rel refd vdd vss pulser
Xdivider tap_p n0 n1 n2 n3 n4 restart div vdd vss divider
Xdetector refd div restart lead up dn vdd vss detector
Nload1 vss pulse vss vss nmos_lvt l=20n nfin=4
Nload2 vss rel   vss vss nmos_lvt l=20n nfin=2
Cw_refb  refb  vss {{1f*cap_scale*wire_scale}}
Cw_pulse pulse vss {{1f*cap_scale*wire_scale}}
Cw_rel   rel   vss {{1f*cap_scale*wire_scale}}
Cw_refd  refd  vss {{1f*cap_scale*wire_scale}}
Cw_tap   tap_p vss {{1f*cap_scale*wire_scale}}
Cw_div   div   vss {{1f*cap_scale*wire_scale}}
Cw_lead  lead  vss {{2f*cap_scale*wire_scale}}
Cw_rst   restart vss {{2f*cap_scale*wire_scale}}
Cw_en    inj_en vss {{2f*cap_scale*wire_scale}}
Nload3 lead_x lead vss vss nmos_lvt l=20n nfin=1
Nload4 lead_x lead vdd vdd pmos_lvt l=20n nfin=1
Cload  lead_x vss {{0.15f*cap_scale*wire_scale}}
"""
    waves = _run(setup, "skew", _deck(setup, "skew", body, stop,
                                      ["v(ref)", "v(pulse)", "v(tap_p)", "v(refd)", "v(div)", "v(lead)"],
                                      method="gear"))
    t = waves["time"]
    level = vdd / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    rises = measure.crossings(t, waves["v(pulse)"], level, "rise")
    falls = measure.crossings(t, waves["v(pulse)"], level, "fall")
    tap = measure.crossings(t, waves["v(tap_p)"], level, "rise")
    div = measure.crossings(t, waves["v(div)"], level, "rise")
    if ref.size != len(ref_edges) or div.size < pairs:
        raise spice.SimulationError(f"skew: {ref.size} reference and {div.size} div edges")

    late, leads = [], []
    for k in range(pairs):
        edge = ref[k + 2]
        rise = rises[(rises > edge) & (rises < edge + 0.3e-9)]
        if rise.size != 1:
            raise spice.SimulationError(f"skew: no pulse after the reference edge at {edge:.4g} s")
        centre = rise[0] + pulse_widths(rise, falls)[0] / 2
        nearest = tap[np.argmin(np.abs(tap - centre))]
        paired = div[(div > edge) & (div < edge + 0.5e-9)]
        if paired.size != 1:
            raise spice.SimulationError(f"skew: div does not pair with the reference edge at {edge:.4g} s")
        window = (t > max(paired[0], edge) + 1e-9) & (t < ref[k + 3] - 0.05e-9)
        try:
            leads.append(logic_level(waves["v(lead)"][window], vdd))
        except ValueError as error:
            raise spice.SimulationError(f"skew: lead in cycle {k}: {error}") from None
        late.append((nearest - centre) * 1e12)
    try:
        zero = lead_zero(late, leads)
    except ValueError as error:
        raise spice.SimulationError(f"skew: {error}; leads {leads}") from None
    return {"skew_ps": zero, "lateness_ps": late, "leads": leads}


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    corner = argv[1] if len(argv) > 1 else "typical"
    setup = spice.setup(corner=corner)
    started = time.time()
    figures = {}

    pulser = pulser_bench(setup)
    figures.update({f"pulser.{key}": value for key, value in pulser.items()})

    frequencies = [None] + ([6e9] if setup.corner == "fast" else [])
    for n in RATIOS:
        for frequency in frequencies:
            result = divider_bench(setup, n, frequency)
            tag = f"{n}" if frequency is None else f"{n}_{frequency / 1e9:.0f}ghz"
            figures[f"divider.first_count_{tag}"] = result["first_count"]
            low, high = result["period_min"], result["period_max"]
            figures[f"divider.period_{tag}"] = low if low == high else f"{low} to {high}"
            if frequency is None and n == 16:
                figures["divider.delay_ps"] = result["delay_ps"]
                figures["divider.power_mw"] = result["power_mw"]

    detector = detector_bench(setup)
    figures["detector.zero_ps"] = detector["zero_ps"]
    figures["detector.restart_clears"] = detector["restart_clears"]
    figures["detector.power_mw"] = detector["power_mw"]

    # Ring edge lateness against the pulse centre at which lead flips, from the
    # block figures and then from one run through all four blocks
    figures["skew_sum_ps"] = (detector["zero_ps"] + pulser["refd_delay_ps"]
                              - pulser["pulse_centre_ps"] - figures["divider.delay_ps"])
    figures["skew_ps"] = skew_bench(setup, pulser["pulse_centre_ps"])["skew_ps"]
    figures["run_minutes"] = (time.time() - started) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main(sys.argv)
