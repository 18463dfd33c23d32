# ------------------------------------------------------------------------------
# timing.py    benches of the reference path, divider and detector
# ------------------------------------------------------------------------------

import argparse
import resource
import sys

import numpy as np

from saplock import measure, spice

F_REF = 250e6
RATIOS = range(12, 19)
EDGE = 20e-12

# Breakpoint spacing while a paused divider clock runs
PACE = 10e-12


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


def window_brackets(offsets, flags):
    """For each side, the largest offset with the window flag low and the smallest with it high (ps, positive).

    offsets are div minus refd, so div late is positive. On each side the flag
    must step once from 0 to 1 as the offset grows, and a zero offset counts on
    both sides. A side where the flag never rises, is set next to zero or
    steps more than once is refused.
    """
    offsets, flags = np.asarray(offsets, dtype=float), np.asarray(flags)
    if offsets.ndim != 1 or offsets.shape != flags.shape:
        raise ValueError("offsets and flags must be equal one-dimensional lists")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("every offset must be a finite number")
    if not np.all(np.isin(flags, (0, 1))):
        raise ValueError("every flag must be 0 or 1")
    if np.unique(offsets).size != offsets.size:
        raise ValueError("an offset is repeated")
    brackets = {}
    for side, sign in (("late", 1), ("early", -1)):
        chosen = sign * offsets >= 0
        distance, level = sign * offsets[chosen], flags[chosen].astype(int)
        order = np.argsort(distance)
        distance, level = distance[order], level[order]
        if not np.any(level == 1):
            raise ValueError(f"the flag never rises with div {side}")
        if not np.any(level == 0):
            raise ValueError(f"the flag is set at every offset with div {side}")
        steps = np.flatnonzero(np.diff(level))
        if steps.size != 1 or level[0] != 0:
            raise ValueError(f"the flag does not step once from 0 to 1 with div {side}: {level.tolist()}")
        brackets[side] = (float(distance[steps[0]]), float(distance[steps[0] + 1]))
    return brackets


def window_figures(offsets, flags):
    """window_late_ps and window_early_ps, the midpoints of the brackets around each step, and window_step_ps,
    the wider of the two brackets."""
    brackets = window_brackets(offsets, flags)
    return {
        "window_late_ps": sum(brackets["late"]) / 2,
        "window_early_ps": sum(brackets["early"]) / 2,
        "window_step_ps": max(outside - inside for inside, outside in brackets.values()),
    }


def window_points(brackets, count):
    """count offsets inside each side's bracket, evenly spaced, the two sides interleaved (ps, div late positive)."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"the number of points must be a positive integer, not {count!r}")
    points = []
    for k in range(1, count + 1):
        for side, sign in (("late", 1), ("early", -1)):
            inside, outside = brackets[side]
            points.append(sign * (inside + (outside - inside) * k / (count + 1)))
    return points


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


def pause_errors(clock, output, start, pause, n):
    """Count errors of a divider whose clock stops for a while mid-count, 0 when right.

    clock holds the clock rises, output the div rises, start the fall of
    restart and pause the (begin, end) of the stop, which must fall between
    edge 0 and edge n. Counted across the stop, div must rise after edges n,
    2n and so on up to the last clock edge but one, so the first div rise
    comes after exactly the edges left of the first count. A div rise during
    the stop, a missing or extra rise, and a rise after any other edge each
    count one error.
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 2:
        raise ValueError(f"the ratio must be an integer of at least 2, not {n!r}")
    begin, end = (float(value) for value in pause)
    if not end > begin:
        raise ValueError("the pause must end after it begins")
    clock, output = np.asarray(clock, dtype=float), np.asarray(output, dtype=float)
    if clock.ndim != 1 or output.ndim != 1 or not (np.all(np.isfinite(clock)) and np.all(np.isfinite(output))):
        raise ValueError("edge times must be one-dimensional lists of numbers")
    if np.any(np.diff(clock) <= 0) or np.any(np.diff(output) <= 0):
        raise ValueError("edge times must be strictly increasing")
    clock = clock[clock > start]
    if clock.size == 0:
        raise ValueError("no clock edge after the start")
    if np.any((clock > begin) & (clock < end)):
        raise ValueError("the clock rises during the pause")
    before = int(np.count_nonzero(clock < begin)) - 1
    if not 0 <= before < n:
        raise ValueError(f"the pause comes after clock edge {before}, not inside the first count of {n}")

    output = output[output > clock[0]]
    paused = (output > begin) & (output < end)
    counts = np.searchsorted(clock, output[~paused], side="left") - 1
    expected = np.arange(n, clock.size - 1, n)
    if expected.size < 2:
        raise ValueError(f"{clock.size} clock edges cover fewer than two counts of {n}")
    shared = min(counts.size, expected.size)
    wrong = int(np.count_nonzero(counts[:shared] != expected[:shared]))
    return int(np.count_nonzero(paused)) + abs(counts.size - expected.size) + wrong


def sampling_edges(n, counts):
    """Clock edges at which the decode of each of the first counts counts is sampled, edge 0 being the first.

    An odd ratio retimes the decode on the edge that div rises on, every N-th.
    An even ratio samples it one edge earlier, in the sample flop.
    """
    ratio_bits(n)
    if isinstance(counts, bool) or not isinstance(counts, (int, np.integer)) or counts < 1:
        raise ValueError(f"the number of counts must be a positive integer, not {counts!r}")
    late = 0 if n % 2 else 1
    return [k * int(n) - late for k in range(1, int(counts) + 1)]


def decode_slack(clock, arrivals, start, samples):
    """Slack (s) of the decode at each sampling edge: the clock rise less the decode's arrival at its flop.

    clock holds the clock rises, arrivals the mid-rail crossings of the decode
    at the flop that samples it, start the fall of restart and samples the
    sampling edges (edge 0 is the first clock rise after start). The decode
    of a count arrives after the edge before its sampling edge, so the first
    arrival after that edge is taken, and one later than the sampling edge
    gives a negative slack. No arrival within two cycles of that edge raises.
    """
    clock, arrivals = np.asarray(clock, dtype=float), np.asarray(arrivals, dtype=float)
    for name, values in (("clock", clock), ("arrival", arrivals)):
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} times must be a one-dimensional list of numbers")
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} times must be strictly increasing")
    clock = clock[clock > float(start)]
    if not samples:
        raise ValueError("no sampling edge is given")
    slacks = []
    for edge in samples:
        if isinstance(edge, bool) or not isinstance(edge, (int, np.integer)):
            raise ValueError(f"a sampling edge must be an integer, not {edge!r}")
        if not 1 <= edge < clock.size:
            raise ValueError(f"sampling edge {edge} is not among clock edges 1 to {clock.size - 1}")
        before, sampled = clock[edge - 1], clock[edge]
        later = arrivals[(arrivals > before) & (arrivals < 2 * sampled - before)]
        if later.size == 0:
            raise ValueError(f"the decode never arrives in the two cycles after clock edge {edge - 1}")
        slacks.append(sampled - later[0])
    return np.array(slacks)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def _pwl(name, node, points):
    """A PWL source line; values are volts or ngspice expressions."""
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def _steps(times, start_high, stop):
    """PWL points of a logic level that toggles at each of times, with 20 ps edges."""
    level = 1 if start_high else 0
    points = [(0.0, "{vdd}" if level else "0")]
    for moment in times:
        points.append((moment, "{vdd}" if level else "0"))
        level ^= 1
        points.append((moment + EDGE, "{vdd}" if level else "0"))
    points.append((stop, "{vdd}" if level else "0"))
    return points


def _clock_points(edges, high, stop):
    """PWL points of a clock that rises at each of edges and stays high for high seconds."""
    points = [(0.0, "0")]
    for rise in edges:
        points += [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"),
                   (rise + high - EDGE / 2, "{vdd}"), (rise + high + EDGE / 2, "0")]
    points = [point for point in points if point[0] < stop]
    points.append((stop, points[-1][1]))
    return points


def _stimulus(sources, **params):
    lines = [f".param {key}={value:.6g}" if isinstance(value, float) else f".param {key}={value}"
             for key, value in params.items()]
    return "\n".join(lines + sources) + "\n"


def _code(n):
    return {f"code{bit}": value for bit, value in enumerate(ratio_bits(n))}


def _run(setup, bench, name, stimulus, parents=()):
    """Run bench/BENCH.sp in setup.folder/NAME and return its waveforms."""
    result = spice.run_bench(setup, bench, name, stimulus, parents=parents)
    return result.waves()


def _vdd(setup):
    try:
        return setup.params["vdd"]
    except KeyError:
        raise spice.SimulationError("the corner header gives no vdd") from None


def cpu_seconds():
    """CPU time of every finished child process (the ngspice runs) so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Pulser
# ------------------------------------------------------------------------------

def pulser_bench(setup, name="pulser", max_step=1e-12):
    """Pulse width, centre, refd delay and power under the loop's load; rel is checked with inj_en low.

    pulse drives the injection switch and rel the stop release. arm rises
    before every reference edge and falls between them, so each rel pulse must
    release the stop again.
    """
    vdd = _vdd(setup)
    period = 1 / F_REF
    first = 1e-9
    rises = [first + k * period for k in range(5)]
    stop = first + 5 * period - 0.2e-9

    # Injection is enabled for the first three edges and disabled for the last two
    enable_off = first + 2.5 * period
    arm_times = []
    for rise in rises:
        arm_times += [rise - 1.0e-9, rise + 1.0e-9]
    sources = [
        _pwl("Vref", "ref_src", _clock_points(rises, period / 2, stop)),
        _pwl("Ven", "en_src", _steps([enable_off], True, stop)),
        _pwl("Varm", "arm_src", _steps(arm_times, True, stop)),
    ]
    waves = _run(setup, "pulser", name, _stimulus(sources, tstop=stop, tmax=max_step))
    t = waves["time"]
    level = vdd / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    ref = ref[ref > first - 0.1e-9]
    if ref.size != 5:
        raise spice.SimulationError(f"{name}: {ref.size} reference edges, 5 expected")

    # The first edge follows the supply ramp and is left out
    ref = ref[1:]

    pulse_rise = measure.crossings(t, waves["v(pulse)"], level, "rise")
    pulse_fall = measure.crossings(t, waves["v(pulse)"], level, "fall")
    enabled = [edge for edge in ref if edge < enable_off]
    disabled = [edge for edge in ref if edge > enable_off + 0.1e-9]
    widths, centres = [], []
    for edge in enabled:
        rise = pulse_rise[(pulse_rise > edge) & (pulse_rise < edge + 0.3e-9)]
        if rise.size != 1:
            raise spice.SimulationError(f"{name}: {rise.size} pulses after the reference edge at {edge:.4g} s")
        width = pulse_widths(rise, pulse_fall)[0]
        widths.append(width)
        centres.append(rise[0] + width / 2 - edge)
    for edge in disabled:
        window = (t > edge) & (t < edge + 0.3e-9)
        if waves["v(pulse)"][window].max() > 0.1 * vdd:
            raise spice.SimulationError(f"{name}: pulse rises with inj_en low")

    rel_rise = measure.crossings(t, waves["v(rel)"], level, "rise")
    rel_fall = measure.crossings(t, waves["v(rel)"], level, "fall")
    rel_widths = []
    for edge in ref:
        rise = rel_rise[(rel_rise > edge) & (rel_rise < edge + 0.3e-9)]
        if rise.size != 1:
            raise spice.SimulationError(f"{name}: {rise.size} rel pulses after the reference edge at {edge:.4g} s")
        rel_widths.append(pulse_widths(rise, rel_fall)[0])

        # The stop latch must be set before the edge and released by this rel pulse
        before = (t > edge - 0.3e-9) & (t < edge - 0.05e-9)
        after = (t > edge + 0.3e-9) & (t < edge + 0.8e-9)
        try:
            released = (logic_level(waves["v(xstop.run)"][before], vdd),
                        logic_level(waves["v(xstop.run)"][after], vdd))
        except ValueError as error:
            raise spice.SimulationError(f"{name}: stop latch around the edge at {edge:.4g} s: {error}") from None
        if released != (0, 1):
            raise spice.SimulationError(f"{name}: rel does not release the stop at the edge at {edge:.4g} s")

    refd = measure.crossings(t, waves["v(refd)"], level, "rise")
    delays = []
    for edge in ref:
        after = refd[(refd > edge) & (refd < edge + 0.5e-9)]
        if after.size != 1:
            raise spice.SimulationError(f"{name}: {after.size} refd edges after the reference edge at {edge:.4g} s")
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


# The pulse width must stay inside this window at every corner below. The injection switch and the sensor were
# sized round a 40 ps pulse, and a pulse past 50 ps lowers the hold range.
PULSE_WINDOW_PS = (25.0, 50.0)
PULSE_CORNERS = ("typical", "slow", "fast", "typical_wire2", "slow_wire2", "fast_wire2",
                 "ss_cold", "ff_hot", "ss_hot_fast_passives", "ff_cold_slow_passives",
                 "tt_passives_low", "tt_passives_high")


def pulse_window(widths, corners=PULSE_CORNERS, window=PULSE_WINDOW_PS):
    """Each corner's pulse width (ps) against the window, and the corner nearest or furthest past an edge.

    The margin is the distance to the nearer edge of the window, negative
    outside it. Every corner named must have a finite width.
    """
    low, high = (measure.number(edge, "window edge") for edge in window)
    if not low < high:
        raise ValueError(f"the window {low} to {high} ps is empty")
    if not corners:
        raise ValueError("no corner to judge")
    rows = []
    for corner in corners:
        if corner not in widths:
            raise ValueError(f"no pulse width at {corner}")
        width = measure.reading(widths[corner], f"the pulse width at {corner}")
        margin = min(width - low, high - width)
        rows.append({"corner": corner, "width_ps": width, "margin_ps": margin, "inside": margin >= 0})
    worst = min(rows, key=lambda row: row["margin_ps"])
    return {"rows": rows, "worst": worst["corner"], "worst_margin_ps": worst["margin_ps"],
            "misses": [row["corner"] for row in rows if not row["inside"]]}


def pulse_window_lines(judged, window=PULSE_WINDOW_PS):
    """One printed line a corner, then the worst margin."""
    low, high = window
    lines = [f"{row['corner']:<22} pulse_width_ps = {row['width_ps']:6.2f}   window {low:g} to {high:g}   "
             f"{'pass' if row['inside'] else 'miss'}" for row in judged["rows"]]
    lines.append(f"worst margin {judged['worst_margin_ps']:.2f} ps at {judged['worst']}, "
                 f"{len(judged['rows']) - len(judged['misses'])} of {len(judged['rows'])} corners inside")
    return lines


def pulser_main(argv):
    """The pulser bench at each corner given, every figure at one corner or the width window over several."""
    from concurrent.futures import ThreadPoolExecutor

    parser = argparse.ArgumentParser(prog="saplock.timing.pulser_main")
    parser.add_argument("--corner", action="append", help="a corner, repeated for several; all twelve by default")
    parser.add_argument("--folder", default="build/runs/pulser", help="runs go to FOLDER/CORNER")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv[1:])
    corners = args.corner or list(PULSE_CORNERS)
    if args.jobs < 1:
        raise SystemExit("saplock pulser: --jobs must be at least 1")

    def bench(corner):
        return pulser_bench(spice.setup(f"{args.folder}/{corner}", corner))

    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        running = {corner: pool.submit(bench, corner) for corner in corners}
        for corner, future in running.items():
            try:
                results[corner] = future.result()
            except (spice.SimulationError, ValueError) as error:
                failures[corner] = str(error)

    if len(corners) == 1 and results:
        for key, value in results[corners[0]].items():
            print(f"{key} = {value:.4g}")
    for corner, error in failures.items():
        print(f"{corner:<22} no pulse width: {error}")
    judged = pulse_window({corner: figures["pulse_width_ps"] for corner, figures in results.items()},
                          [corner for corner in corners if corner in results]) if results else None
    if judged:
        print("\n".join(pulse_window_lines(judged)))
    if failures or judged is None or judged["misses"]:
        raise SystemExit(1)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def divider_stimulus(n, edges, period, release, stop, max_step, pause=None):
    """stimulus.spice of the divider bench: clock rises at edges, restart falling at release.

    With a pause (begin, end), a breakpoint source paces the run every PACE
    seconds outside the pause, and max_step is the step allowed within it.
    """
    sources = [
        _pwl("Vclk", "clk_src", _clock_points(edges, period / 2, stop)),
        _pwl("Vrst", "rst_src", _steps([release], False, stop)),
    ]
    if pause is not None:
        begin, end = pause
        running = [moment for moment in np.arange(0.0, stop, PACE)
                   if not begin + 2 * PACE < moment < end - 2 * PACE]
        sources.append(_pwl("Vpace", "pace", [(moment, "0") for moment in running]))
    return _stimulus(sources, tstop=stop, tmax=max_step, **_code(n))


def _divider_waves(setup, n, edges, period, release, stop, name, max_step, pause=None):
    waves = _run(setup, "divider", name, divider_stimulus(n, edges, period, release, stop, max_step, pause))
    t = waves["time"]
    level = _vdd(setup) / 2
    restart_fall = measure.crossings(t, waves["v(restart)"], level, "fall")
    if restart_fall.size != 1:
        raise spice.SimulationError(f"{name}: restart fell {restart_fall.size} times")
    clock = measure.crossings(t, waves["v(clk)"], level, "rise")
    div = measure.crossings(t, waves["v(div)"], level, "rise")
    early = div[div < clock[clock > restart_fall[0]][0]]
    if early.size:
        raise spice.SimulationError(f"{name}: div rose before the first clock edge")
    return waves, restart_fall[0], clock, div


# The decode as its flop samples it: rd, the retiming flop's data, at odd ratios, and decb, the sample flop's, at
# even ones. Both fall as the decode rises.
DECODE_NODES = {1: "v(xdivider.rd)", 0: "v(xdivider.decb)"}


def _decode_arrivals(waves, n, level, name):
    node = DECODE_NODES[n % 2]
    if node not in waves:
        raise spice.SimulationError(f"{name}: the run wrote no {node}")
    return measure.crossings(waves["time"], waves[node], level, "fall")


def divider_bench(setup, n, frequency=None, outputs=3, max_step=2e-12, release=1e-9, spare=3, stem="divider",
                  tail=None):
    """Clock edges from release to the first div edge, the period in clock edges, the clock-to-div delay, power,
    and the decode's worst slack to the clock edge that samples it.

    The first rising clk edge after restart falls is edge 0. The divider is
    right when div first rises on edge N and then on every N-th edge. restart
    falls at release, the clock runs spare edges past the last count, and the
    run ends tail seconds after the last clock edge (half a period if not
    given). The run folder is STEM_N_FGHZ.
    """
    ratio_bits(n)
    if isinstance(spare, bool) or not isinstance(spare, int) or spare < 1:
        raise ValueError(f"the clock needs at least one edge past the last count, not {spare!r}")
    vdd = _vdd(setup)
    frequency = frequency or n * F_REF
    period = 1 / frequency
    if tail is not None and not tail >= period / 2:
        raise ValueError(f"the run must go on at least half a period past the last edge, not {tail!r} s")
    first = release + 0.5e-9
    edges = [first + k * period for k in range(outputs * n + spare)]
    stop = edges[-1] + (period / 2 if tail is None else tail)

    name = f"{stem}_{n}_{frequency / 1e9:.2f}ghz"
    waves, start, clock, div = _divider_waves(setup, n, edges, period, release, stop, name, max_step)
    try:
        counts, delays = edge_counts(clock, div, start)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    if counts.size < outputs:
        raise spice.SimulationError(f"{name}: {counts.size} div edges, {outputs} expected")
    spans = np.diff(counts)
    arrivals = _decode_arrivals(waves, n, vdd / 2, name)
    try:
        slack = decode_slack(clock, arrivals, start, sampling_edges(n, outputs))
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None

    first_edge = clock[clock > start][0]
    power = measure.power(waves["time"], waves["i(vdut)"], vdd, first_edge, clock[-1])
    return {
        "first_count": int(counts[0]),
        "period_min": int(spans.min()),
        "period_max": int(spans.max()),
        "delay_ps": float(np.mean(delays)) * 1e12,
        "power_mw": power * 1e3,
        "slack_ps": float(np.min(slack)) * 1e12,
    }


def count_errors(n, result):
    """Errors of one count run: a first count other than n, and a shortest or longest period other than n."""
    return int(result["first_count"] != n) + int(result["period_min"] != n) + int(result["period_max"] != n)


# A count needs no fine time step, and the delay is read elsewhere at 2 ps. At 4 ps and more the fast corner stops
# with a time step too small in the kit's clock inverter as restart falls.
COUNT_STEP = 3e-12
COUNT_RATIOS = range(12, 19)
# The counts hold restart for half a nanosecond from the supply ramp.
COUNT_RELEASE = 0.5e-9
COUNT_SPARE = 1
# 2.8 times div's slowest clock-to-output (108 ps at slow with wires doubled), so the last div edge is read whole
COUNT_TAIL = 300e-12
# The counts run in folders of their own, since the lock bench runs the delay at N = 16 beside them and a run
# writes its stimulus before it waits for a simulator slot.


def divider_counts(setup, ratios=COUNT_RATIOS, max_step=COUNT_STEP, frequencies=(None,)):
    """Count errors of the divider over every ratio and clock frequency (N times 250 MHz for None), its first edge
    after restart and one period, the decode's worst slack over them all, and at the slow corner, where leakage
    is worst, the count kept through a 1 us clock pause."""
    errors, slacks = 0, []
    for frequency in frequencies:
        for n in ratios:
            result = divider_bench(setup, n, frequency, outputs=2, max_step=max_step, release=COUNT_RELEASE,
                                   spare=COUNT_SPARE, stem="count", tail=COUNT_TAIL)
            errors += count_errors(n, result)
            slacks.append(result["slack_ps"])
    if not slacks:
        raise ValueError("no ratio or frequency to count")
    figures = {"divider_count_errors": errors, "divider_slack_ps": min(slacks)}
    if setup.corner == "slow":
        figures["divider_pause_errors"] = divider_pause(setup)["divider_pause_errors"]
    return figures


def divider_pause(setup, n=16, stopped_after=8, pause=1e-6, max_step=200e-12):
    """divider_pause_errors of a count whose clock stops low for pause seconds after edge stopped_after.

    The ring stops with tap_p clamped low, so the clock rests low. The count
    must carry on across the stop: div rises after exactly the clock edges
    left of the first count, and then every N edges.
    """
    ratio_bits(n)
    if not 0 <= stopped_after < n - 1:
        raise ValueError(f"the stop must come after one of edges 0 to {n - 2}, not {stopped_after}")
    period = 1 / (n * F_REF)
    release = 1e-9
    first = release + 0.5e-9
    edges = [first + k * period for k in range(stopped_after + 1)]
    begin = edges[-1] + period / 2 + EDGE
    end = begin + pause
    resume = end + period / 2
    edges += [resume + k * period for k in range(2 * n + 2 - stopped_after)]
    stop = edges[-1] + period / 2

    name = f"divider_pause_{n}"
    _, start, clock, div = _divider_waves(setup, n, edges, period, release, stop, name, max_step, (begin, end))
    try:
        errors = pause_errors(clock, div, start, (begin, end), n)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    return {"divider_pause_errors": errors, "stopped_after": stopped_after, "pause_us": pause * 1e6}


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

SWEEP_PS = [-400, -20, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2, 3, 20, 400]


# The detector's pairs come 3 ns apart, not a reference period, since lead settles within 1 ns of the later edge
# and nothing moves after that. At 2 and 2.5 ns the fast corner stopped with a time step too small.
DETECTOR_SPACING = 3e-9
# Its edges are ideal sources, whose corners hold the step short where the edges race, so a 3 ps longest step
# moves the zero by under 0.04 ps against 1 ps at every corner, at half the cost.
DETECTOR_STEP = 3e-12


# ngspice can stall on a time step too small some 70 ps after a pair of edges, mostly at the fast corner, and a small
# change of the step sequence moves the stall. A stalled run is repeated with a shorter longest step, at most twice.
STALL_RETRIES = 2
STALL_SHRINK = 0.9


def _run_detector(setup, name, sources, stop, max_step):
    """Waveforms of one detector deck run, repeated at a shorter longest step where ngspice stalls, and the number
    of stalled attempts."""
    for attempt in range(STALL_RETRIES + 1):
        try:
            return _run(setup, "detector", name, _stimulus(sources, tstop=stop, tmax=max_step)), attempt
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == STALL_RETRIES:
                raise
            max_step *= STALL_SHRINK


def detector_bench(setup, offsets_ps=SWEEP_PS, name="detector", max_step=DETECTOR_STEP, period=DETECTOR_SPACING):
    """lead against the div edge less the refd edge, the zero of the detector, the clear by restart, and the
    window of the outside flag (window_bench, at its own step).

    restart falls just after refd edge 0, as it does after the reference edge
    that precedes the releasing pulse. Edge 1 must be absorbed, and from edge 2
    on each refd edge meets one div edge at the next offset of the sweep. The
    pairs come period apart, which leaves lead time to settle and be read.
    """
    if not period >= 2e-9:
        raise ValueError("the detector's pairs need at least 2 ns each to settle, be read and be cleared")
    vdd = _vdd(setup)
    first = 1e-9
    release = first + 0.15e-9
    cycles = len(offsets_ps) + 4
    refd_edges = [first + k * period for k in range(cycles)]
    div_edges = [refd_edges[k + 2] + offset * 1e-12 for k, offset in enumerate(offsets_ps)]
    restart_again = refd_edges[-2] + 0.6 * period
    stop = refd_edges[-1] + 0.5e-9

    sources = [
        _pwl("Vrefd", "refd_src", _clock_points(refd_edges, period / 2, stop)),
        _pwl("Vdiv", "div_src", _clock_points(div_edges, 0.25e-9, stop)),
        _pwl("Vrst", "rst_src", _steps([release, restart_again], False, stop)),
    ]
    waves, stalls = _run_detector(setup, name, sources, stop, max_step)
    t = waves["time"]
    level = vdd / 2
    refd = measure.crossings(t, waves["v(refd)"], level, "rise")
    div = measure.crossings(t, waves["v(div)"], level, "rise")
    up = measure.crossings(t, waves["v(up)"], level, "rise")
    if refd.size != len(refd_edges) or div.size != len(div_edges):
        raise spice.SimulationError(f"{name}: {refd.size} refd and {div.size} div edges, "
                                    f"{len(refd_edges)} and {len(div_edges)} expected")
    if np.any((up > refd[1] - 0.1e-9) & (up < refd[1] + 0.2e-9)):
        raise spice.SimulationError(f"{name}: the refd edge that releases the ring set up")

    # lead must hold one level from 1 ns after the later edge until the next pair
    leads, offsets = [], []
    for k in range(len(offsets_ps)):
        later = max(refd[k + 2], div[k])
        window = (t > later + 1e-9) & (t < refd[k + 3] - 0.05e-9)
        try:
            leads.append(logic_level(waves["v(lead)"][window], vdd))
        except ValueError as error:
            raise spice.SimulationError(f"{name}: lead after offset {offsets_ps[k]} ps: {error}") from None
        offsets.append((div[k] - refd[k + 2]) * 1e12)
    try:
        zero = lead_zero(offsets, leads)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}; leads {leads}") from None

    cleared = (t > restart_again + 0.2e-9) & (t < refd_edges[-1] - 0.05e-9)
    if leads[-1] != 1 or logic_level(waves["v(lead)"][cleared], vdd) != 0:
        raise spice.SimulationError(f"{name}: restart does not clear lead")
    power = measure.power(t, waves["i(vdut)"], vdd, refd[2], refd[-2])
    figures = {
        "zero_ps": zero,
        "offsets_ps": offsets,
        "leads": leads,
        "restart_clears": 1,
        "power_mw": power * 1e3,
    }
    window = window_bench(setup, f"{name}_window")
    window["stalled_runs"] += stalls
    figures.update(window)
    return figures


# ------------------------------------------------------------------------------
# Window flag
# ------------------------------------------------------------------------------

# The coarse sweep brackets each edge of the window, which should lie between 30 and 90 ps. Inside and outside
# offsets alternate, so a flag that is not clocked in some pair breaks the single step and is refused.
WINDOW_SWEEP_PS = [120, -20, -120, 20, 80, -40, -80, 40, 60, -60]
WINDOW_ROUNDS = 2
WINDOW_POINTS = 1

# The pairs come closer than the lead sweep's. The flag is read over WINDOW_READ before the next pair, at least
# WINDOW_SETTLE after the first edge of its own. At slow it moves up to 0.3 ns after that edge where the offset
# lies close to the window's edge.
WINDOW_SPACING = 0.7e-9
WINDOW_SETTLE = 0.4e-9
WINDOW_READ = 0.15e-9
WINDOW_HIGH = 0.15e-9

# At 3 ps every window run stalled at the fast corner (see _run_detector), and at 2.7 ps none did at any corner.
WINDOW_STEP = 2.7e-12


def window_run(setup, offsets_ps, name, max_step=WINDOW_STEP, spacing=WINDOW_SPACING):
    """The window flag for each div offset (ps, div late positive), one pair per spacing after the release.

    restart falls after refd edge 0 as in the lead sweep, and edge 1, which
    comes sooner here, is absorbed. The flag must hold a rail over its read
    window.
    """
    reach = spacing - WINDOW_SETTLE - WINDOW_READ
    if not offsets_ps or any(abs(offset) * 1e-12 > reach for offset in offsets_ps):
        raise ValueError(f"offsets must stay within {reach * 1e12:.0f} ps at a {spacing * 1e9:g} ns spacing")
    vdd = _vdd(setup)
    first = 0.3e-9
    release = first + 0.15e-9
    refd_edges = [first, first + WINDOW_HIGH * 2] + [first + WINDOW_HIGH * 2 + (k + 1) * spacing
                                                     for k in range(len(offsets_ps))]
    div_edges = [refd_edges[k + 2] + offset * 1e-12 for k, offset in enumerate(offsets_ps)]
    stop = refd_edges[-1] + spacing - 0.1e-9

    sources = [
        _pwl("Vrefd", "refd_src", _clock_points(refd_edges, WINDOW_HIGH, stop)),
        _pwl("Vdiv", "div_src", _clock_points(div_edges, WINDOW_HIGH, stop)),
        _pwl("Vrst", "rst_src", _steps([release], False, stop)),
    ]
    waves, stalls = _run_detector(setup, name, sources, stop, max_step)
    t = waves["time"]
    level = vdd / 2
    refd = measure.crossings(t, waves["v(refd)"], level, "rise")
    div = measure.crossings(t, waves["v(div)"], level, "rise")
    if refd.size != len(refd_edges) or div.size != len(div_edges):
        raise spice.SimulationError(f"{name}: {refd.size} refd and {div.size} div edges, "
                                    f"{len(refd_edges)} and {len(div_edges)} expected")

    firsts = np.minimum(refd[2:], div)
    ends = list(firsts[1:]) + [t[-1]]
    offsets, flags = [], []
    for k, offset in enumerate(offsets_ps):
        begin = ends[k] - WINDOW_READ
        if begin < firsts[k] + WINDOW_SETTLE:
            raise spice.SimulationError(f"{name}: the pair at {offset} ps leaves the flag no time to settle")
        window = (t > begin) & (t < ends[k] - 0.05e-9)
        try:
            flags.append(logic_level(waves["v(outside)"][window], vdd))
        except ValueError as error:
            raise spice.SimulationError(f"{name}: outside after offset {offset} ps: {error}") from None
        offsets.append((div[k] - refd[k + 2]) * 1e12)
    return offsets, flags, stalls


def window_bench(setup, name="window", rounds=WINDOW_ROUNDS, points=WINDOW_POINTS, max_step=WINDOW_STEP):
    """window_late_ps and window_early_ps: the offsets at which outside rises with div late and with div early.

    A coarse sweep brackets both edges, and each round then runs points
    offsets evenly inside both brackets. The figures are the midpoints of the
    last brackets, window_step_ps the wider of the two and stalled_runs the
    number of runs repeated at a shorter step.
    """
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 0:
        raise ValueError(f"the number of rounds must be a whole number, not {rounds!r}")
    offsets, flags, stalls = window_run(setup, WINDOW_SWEEP_PS, f"{name}_coarse", max_step)
    for round_number in range(1, rounds + 1):
        try:
            brackets = window_brackets(offsets, flags)
        except ValueError as error:
            raise spice.SimulationError(f"{name}: {error}; offsets {offsets}, flags {flags}") from None
        more, found, stalled = window_run(setup, window_points(brackets, points), f"{name}_round{round_number}",
                                          max_step)
        offsets, flags, stalls = offsets + more, flags + found, stalls + stalled
    try:
        figures = window_figures(offsets, flags)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}; offsets {offsets}, flags {flags}") from None
    figures.update(window_offsets_ps=offsets, window_flags=flags, stalled_runs=stalls)
    return figures


# ------------------------------------------------------------------------------
# Loop skew
# ------------------------------------------------------------------------------

def skew_bench(setup, centre_ps, n=16, step_ps=0.5, span_ps=5.0, name="skew", max_step=2e-12):
    """Ring-edge lateness against the pulse centre at which lead flips, through refbuf, pulser, divider and detector.

    The ring clock stands still until the releasing pulse and then runs a little
    slower than N times the reference, so each reference cycle moves its edge
    later by step_ps over about -span_ps to +span_ps around the pulse centre.
    The lateness of every cycle is read from the waveforms.
    """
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

    sources = [
        _pwl("Vref", "ref_src", _clock_points(ref_edges, period / 2, stop)),
        _pwl("Vclk", "clk_src", _clock_points(clock_edges, clock_period / 2, stop)),
        _pwl("Vrst", "rst_src", _steps([first + 0.15e-9], False, stop)),
    ]
    waves = _run(setup, "skew", name, _stimulus(sources, tstop=stop, tmax=max_step, **_code(n)))
    t = waves["time"]
    level = vdd / 2
    ref = measure.crossings(t, waves["v(ref)"], level, "rise")
    rises = measure.crossings(t, waves["v(pulse)"], level, "rise")
    falls = measure.crossings(t, waves["v(pulse)"], level, "fall")
    tap = measure.crossings(t, waves["v(tap_p)"], level, "rise")
    div = measure.crossings(t, waves["v(div)"], level, "rise")
    if ref.size != len(ref_edges) or div.size < pairs:
        raise spice.SimulationError(f"{name}: {ref.size} reference and {div.size} div edges")

    late, leads = [], []
    for k in range(pairs):
        edge = ref[k + 2]
        rise = rises[(rises > edge) & (rises < edge + 0.3e-9)]
        if rise.size != 1:
            raise spice.SimulationError(f"{name}: no pulse after the reference edge at {edge:.4g} s")
        centre = rise[0] + pulse_widths(rise, falls)[0] / 2
        nearest = tap[np.argmin(np.abs(tap - centre))]
        paired = div[(div > edge) & (div < edge + 0.5e-9)]
        if paired.size != 1:
            raise spice.SimulationError(f"{name}: div does not pair with the reference edge at {edge:.4g} s")
        window = (t > max(paired[0], edge) + 1e-9) & (t < ref[k + 3] - 0.05e-9)
        try:
            leads.append(logic_level(waves["v(lead)"][window], vdd))
        except ValueError as error:
            raise spice.SimulationError(f"{name}: lead in cycle {k}: {error}") from None
        late.append((nearest - centre) * 1e12)
    try:
        zero = lead_zero(late, leads)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}; leads {leads}") from None
    return {"skew_ps": zero, "lateness_ps": late, "leads": leads}


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

# Clock frequencies of the divider bench beyond N times 250 MHz: the top of the range at every corner, and the
# fastest band of the ring at slow and fast
DIVIDER_FREQUENCIES = {"typical": [4.5e9], "slow": [4.5e9, 5.2e9], "fast": [4.5e9, 6e9]}


def divider_figures(setup, timed):
    """Counts at every ratio and frequency, the decode's worst slack at each frequency, delay and power at N = 16,
    and at slow the count across a clock pause."""
    figures, errors, worst = {}, 0, None
    for frequency in [None] + DIVIDER_FREQUENCIES.get(setup.base, [4.5e9]):
        slacks = []
        for n in RATIOS:
            label = "divider" if frequency is None else f"divider_{frequency / 1e9:.1f}ghz"
            result = timed(label, divider_bench, n, frequency)
            tag = f"{n}" if frequency is None else f"{n}_{frequency / 1e9:.1f}ghz"
            figures[f"divider.first_count_{tag}"] = result["first_count"]
            low, high = result["period_min"], result["period_max"]
            figures[f"divider.period_{tag}"] = low if low == high else f"{low} to {high}"
            errors += count_errors(n, result)
            slacks.append(result["slack_ps"])
            if frequency is None and n == 16:
                figures["divider.delay_ps"] = result["delay_ps"]
                figures["divider.power_mw"] = result["power_mw"]
        group = "" if frequency is None else f"_{frequency / 1e9:.1f}ghz"
        figures[f"divider.slack{group}_ps"] = min(slacks)
        worst = min(slacks) if worst is None else min(worst, min(slacks))
    figures["divider_count_errors"] = errors
    figures["divider_slack_ps"] = worst

    # Leakage is worst hot, so the clock pause runs at the slow corner alone
    if setup.corner == "slow":
        figures["divider_pause_errors"] = timed("pause", divider_pause)["divider_pause_errors"]
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.timing")
    parser.add_argument("corner", nargs="?", default="typical")
    parser.add_argument("--folder", help="run folder, build/runs/CORNER by default")
    parser.add_argument("--divider", action="store_true", help="the divider's counts, slack and pause alone")
    args = parser.parse_args(argv[1:])
    setup = spice.setup(args.folder, corner=args.corner)
    figures, cpu = {}, {}

    def timed(label, bench, *args, **options):
        started = cpu_seconds()
        result = bench(setup, *args, **options)
        cpu[label] = cpu.get(label, 0.0) + cpu_seconds() - started
        return result

    if not args.divider:
        pulser = timed("pulser", pulser_bench)
        figures.update({f"pulser.{key}": value for key, value in pulser.items()})

    figures.update(divider_figures(setup, timed))

    if not args.divider:
        detector = timed("detector", detector_bench)
        figures["detector.zero_ps"] = detector["zero_ps"]
        figures["detector.restart_clears"] = detector["restart_clears"]
        figures["detector.power_mw"] = detector["power_mw"]
        figures["detector.window_late_ps"] = detector["window_late_ps"]
        figures["detector.window_early_ps"] = detector["window_early_ps"]
        figures["detector.stalled_runs"] = detector["stalled_runs"]

        # Ring edge lateness against the pulse centre at which lead flips, from the
        # block figures and then from one run through all four blocks
        figures["skew_sum_ps"] = (detector["zero_ps"] + pulser["refd_delay_ps"]
                                  - pulser["pulse_centre_ps"] - figures["divider.delay_ps"])
        figures["skew_ps"] = timed("skew", skew_bench, pulser["pulse_centre_ps"], step_ps=1.5,
                                   span_ps=15.0)["skew_ps"]

    figures.update({f"cpu.{label}_s": seconds for label, seconds in cpu.items()})
    figures["cpu.blocks_s"] = sum(seconds for label, seconds in cpu.items() if not label.startswith("divider_"))
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"folder = {setup.folder}")

    failed = [key for key in ("divider_count_errors", "divider_pause_errors") if figures.get(key, 0) != 0]
    if figures["divider_slack_ps"] <= 0:
        failed.append("divider_slack_ps")
    if failed:
        raise SystemExit(f"saplock.timing: {', '.join(failed)} not met at {setup.corner}")


if __name__ == "__main__":
    main(sys.argv)
