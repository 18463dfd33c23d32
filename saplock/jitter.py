# ------------------------------------------------------------------------------
# jitter.py    random jitter estimate from ISF and noise sensitivities
# ------------------------------------------------------------------------------

import argparse
import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

from saplock import measure, ring, spice

F_REF = 250e6
RATIOS = tuple(range(12, 19))
BAND = (10e3, 100e6)
OFFSET = 1e6                  # offset of the ring's quoted phase noise and figure of merit

# ISF run
CYCLE_POINTS = 24             # the noise deck holds one stage at this many points
KICK_CHARGE = 0.3e-15         # about 0.35% of a ring node's swing charge at slow
KICK_WIDTH = 3e-12            # base of the triangular kick current
LINEAR_FACTOR = 2             # charge of the linearity kicks over KICK_CHARGE
LINEAR_PHASES = (0.0, -2 / 24) # linearity kicks after the p2 rise, on two of the cycle kicks
KICK_SPACING = 1.5            # least ring periods from one kick to the next
KICK_GUARD = 0.5              # periods after a kick whose edges stay out of the fit
SETTLE = 2.0e-9               # release to the end of the first run; vbp then drifts a few fs a cycle
STEPS_PER_PERIOD = 200        # a coarser step adds period noise of a few fs
KICK_LINES = ("p2", "tap_p", "p3", "p4")

# Differential pairs of the four stage outputs, stage 1 first
STAGES = (("tap_p", "v(tap_p)", "v(tap_n)"), ("p2", "v(xring.p2)", "v(xring.n2)"),
          ("p3", "v(xring.p3)", "v(xring.n3)"), ("p4", "v(xring.p4)", "v(xring.n4)"))
REFERENCE_STAGE = "p2"

# Device kinds of one noise point, by name inside the point
KINDS = (
    ("inverters",     r"xstage\.n(pn|nn|pp|np)\d+$"),
    ("cross pairs",   r"xstage\.nx\w+$"),
    ("starving PMOS", r"xstage\.ns\w+$"),
    ("band switches", r"xband_[pn]\.nsw\d+$"),
    ("fine switches", r"xfine_[pn]\.nsw\d+$"),
)
BIAS = "bias mirror"
PULSER = "pulser path"

# Gate edges from the reference to the pulse: each one's weight in the pulse centre (the edges up to late move
# both pulse edges, the others one of them), its output node, its input holds and its next stage's holds, with
# 1 for a node held high and 0 for one held low.
PULSE_EDGES = (
    ("mid fall",   1.0, "xrefbuf.mid",  {},                                 {"refb": 1}),
    ("refb rise",  1.0, "refb",         {"xrefbuf.mid": 0},                 {"xpulser.a1": 0}),
    ("a1 fall",    1.0, "xpulser.a1",   {"refb": 1},                        {"xpulser.a2": 1}),
    ("a2 rise",    1.0, "xpulser.a2",   {"xpulser.a1": 0},                  {"xpulser.a3": 0}),
    ("a3 fall",    1.0, "xpulser.a3",   {"xpulser.a2": 1},                  {"xpulser.late": 1}),
    ("late rise",  1.0, "xpulser.late", {"xpulser.a3": 0},                  {"xpulser.e1": 0, "xpulser.d1": 0}),
    ("d1 fall",    0.5, "xpulser.d1",   {"xpulser.late": 1},                {"xpulser.d2": 1}),
    ("d2 rise",    0.5, "xpulser.d2",   {"xpulser.d1": 0},                  {"xpulser.d3": 0, "xpulser.tapn": 0}),
    ("d3 fall",    0.5, "xpulser.d3",   {"xpulser.d2": 1},                  {"xpulser.pb": 1}),
    ("pb fall",    0.5, "xpulser.pb",   {"xpulser.late": 1, "xpulser.d3": 1}, {"pulse": 1}),
    ("pb rise",    0.5, "xpulser.pb",   {"xpulser.late": 1, "xpulser.d3": 0}, {"pulse": 0}),
    ("pulse rise", 0.5, "pulse",        {"xpulser.pb": 0},                  {}),
    ("pulse fall", 0.5, "pulse",        {"xpulser.pb": 1},                  {}),
)


# ------------------------------------------------------------------------------
# Kicks and the ISF
# ------------------------------------------------------------------------------

def kick_shifts(series, kicks, period, guard=KICK_GUARD, ahead=KICK_WIDTH):
    """Timing shift (s, later positive) that each kick leaves on the ring, and the rms residual (s).

    series holds lists of one kind of ring edge each (a differential crossing
    of one stage, rising or falling). Each kick's shift is the step in a
    least-squares line through the edges between the kick before it and the
    kick after it, and within three periods of it, with an offset for each list
    and one period. The line is local because the period still drifts by a few
    femtoseconds a cycle while the bias settles. Edges from ahead seconds
    before a kick to guard periods after it are left out, because the kick
    moves them while it flows or still disturbs them.
    """
    kicks = np.asarray(kicks, dtype=float)
    period = measure.number(period, "period")
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise ValueError("kicks must be a non-empty list of finite times")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be strictly increasing")
    if period <= 0 or not 0 <= guard < 1.5 or not 0 <= ahead < 0.25 * period:
        raise ValueError("the period must be positive, the guard under 1.5 periods and ahead under a quarter")
    if not series:
        raise ValueError("no edge series")

    numbered = []
    for index, edges in enumerate(series):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
            raise ValueError(f"edge series {index} needs at least 3 finite times")
        steps = np.diff(edges)
        if np.any(steps < 0.5 * period) or np.any(steps > 1.5 * period):
            raise ValueError(f"edge series {index} misses or repeats an edge")
        numbered.append((edges, np.concatenate([[0.0], np.cumsum(np.rint(steps / period))])))

    # Each line reaches at most three periods to either side, which keeps the drift out of it
    bounds = np.concatenate([[-np.inf], kicks, [np.inf]])
    reach = 3 * period
    shifts, residuals = [], []
    for k, kick in enumerate(kicks):
        rows, times = [], []
        for index, (edges, cycle) in enumerate(numbered):
            before = (edges >= max(bounds[k] + guard * period, kick - reach)) & (edges < kick - ahead)
            after = (edges >= kick + guard * period) & (edges < min(bounds[k + 2] - ahead, kick + reach))
            for edge, number, late in zip(edges[before | after], cycle[before | after], after[before | after]):
                row = np.zeros(len(numbered) + 2)
                row[index], row[-2], row[-1] = 1.0, number, float(late)
                rows.append(row)
                times.append(edge - kick)
        if not rows or not any(row[-1] for row in rows) or all(row[-1] for row in rows):
            raise ValueError(f"no edge on one side of the kick at {kick:.6g} s")
        matrix, times = np.array(rows), np.array(times)
        matrix = matrix[:, np.any(matrix != 0, axis=0)]
        solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
        if rank < matrix.shape[1]:
            raise ValueError(f"the edges around the kick at {kick:.6g} s do not fix its shift")
        shifts.append(solution[-1])
        residuals.append(times - matrix @ solution)
    residual = np.concatenate(residuals)
    return np.array(shifts), float(np.sqrt(np.mean(residual**2)))


def kick_times(start, period, phases, spacing=KICK_SPACING):
    """Times of kicks at the given phases after start, each the first at least spacing periods after the one
    before it."""
    times, position = [], None
    for phase in phases:
        if not 0 <= phase < 1:
            raise ValueError(f"a phase must lie in [0, 1), not {phase}")
        whole = 0 if position is None else int(np.ceil(position + spacing - phase - 1e-9))
        position = whole + phase
        times.append(start + position * period)
    return np.array(times)


def cycle_phase(times, rises, period):
    """Phase (0 to 1) of each time in the ring cycle, after the reference rise that precedes it."""
    times, rises = np.asarray(times, dtype=float), np.asarray(rises, dtype=float)
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a time comes before the first reference rise")
    return (times - rises[index]) / period % 1.0


def periodic_interp(phases, values, grid):
    """Values at grid phases, linear between the given phases around the cycle."""
    phases, values = np.asarray(phases, dtype=float) % 1.0, np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2:
        raise ValueError("periodic_interp needs equal lists of at least two points")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two points share one phase")
    wrapped = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    return np.interp(np.asarray(grid, dtype=float) % 1.0, wrapped, np.concatenate([values[-1:], values, values[:1]]))


# ------------------------------------------------------------------------------
# Free-running ring
# ------------------------------------------------------------------------------
# x is the ring's timing error (s, later positive) and its rate dx/dt a
# dimensionless frequency error. A noise current of one-sided density S (A^2/Hz)
# into a node of sensitivity h (s/C) gives a rate of two-sided density h^2 S/2,
# averaged over the cycle for white noise. Flicker noise F/f that the bias
# modulates over the cycle gives mean(h sqrt(F))^2 / (2 f).

def white_rate(h, white):
    """Two-sided density (1/Hz) of the ring's rate from white currents at each point of the cycle."""
    h, white = _cycle(h, "h"), _cycle(white, "white")
    if h.shape != white.shape or np.any(white < 0):
        raise ValueError("h and white need one value per point, with white not negative")
    return float(np.mean(h**2 * white) / 2)


def flicker_rate(h, flicker):
    """Coefficient a (rate density a/|f|, two-sided) from each device's flicker F (A^2, S = F/f) at each
    point; flicker is one row a device. Devices are independent, and each keeps its sign over the cycle."""
    h, flicker = _cycle(h, "h"), np.atleast_2d(np.asarray(flicker, dtype=float))
    if flicker.shape[-1] != h.size or np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
        raise ValueError("flicker needs one non-negative row of values a device, one value a point")
    return float(np.sum(np.mean(h * np.sqrt(flicker), axis=1)**2) / 2)


def timing_spectrum(frequency, rate):
    """Two-sided density (s^2/Hz) of the free-running timing error from the two-sided density of its rate."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError("offsets must be positive")
    return np.asarray(rate, dtype=float) / (2 * np.pi * frequency)**2


def phase_noise_dbc(timing, carrier):
    """L(f) in dBc/Hz of a carrier with this two-sided timing density."""
    timing = np.asarray(timing, dtype=float)
    if np.any(timing <= 0) or not carrier > 0:
        raise ValueError("phase noise needs a positive density and carrier")
    return 10 * np.log10((2 * np.pi * carrier)**2 * timing)


def figure_of_merit(noise_dbc, carrier, offset, power_w):
    """Oscillator figure of merit (dBc/Hz), L - 20 log(f0/df) + 10 log(P/1 mW)."""
    if not (carrier > 0 and offset > 0 and power_w > 0):
        raise ValueError("carrier, offset and power must be positive")
    return float(noise_dbc - 20 * np.log10(carrier / offset) + 10 * np.log10(power_w / 1e-3))


# ------------------------------------------------------------------------------
# Injection
# ------------------------------------------------------------------------------
# Each reference edge takes the share beta of the ring's timing error away and
# pulls the ring towards the pulse, once a reference period T:
#     e[n+1] = (1 - beta) (e[n] + w[n]) + beta p[n]
# w[n] is the ring's free-running walk over the period and p[n] the timing
# error of the pulse. The output is read at the injections, so the walk within
# one period is not added, and beta is taken as constant for small errors.

def increment_spectrum(frequency, white, coloured=None, period=1 / F_REF, terms=400):
    """Two-sided density (s^2/Hz) of the walk w[n] over one period from the rate's density, white plus
    coloured(f), folded from every alias of the reference."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0) or np.any(frequency > 0.5 / period):
        raise ValueError("offsets must lie between 0 and half the reference frequency")
    result = np.full(frequency.shape, white * period**2)
    if coloured is not None:
        k = np.arange(-terms, terms + 1)
        shifted = np.abs(frequency[..., None] + k / period)
        result = result + period**2 * np.sum(np.sinc(shifted * period)**2 * coloured(shifted), axis=-1)
    return result


def injection_shaping(frequency, beta, period=1 / F_REF):
    """|H|^2 of the ring's walk and of the pulse timing into the output timing error."""
    beta = measure.number(beta, "beta")
    if not 0 <= beta <= 1:
        raise ValueError(f"beta must lie between 0 and 1, not {beta}")
    angle = 2 * np.pi * np.asarray(frequency, dtype=float) * period
    denominator = 1 - 2 * (1 - beta) * np.cos(angle) + (1 - beta)**2
    return (1 - beta)**2 / denominator, beta**2 / denominator


def integrated_jitter(frequency, timing, low=BAND[0], high=BAND[1]):
    """rms (s) of a two-sided timing density integrated over both sidebands from low to high."""
    frequency, timing = np.asarray(frequency, dtype=float), np.asarray(timing, dtype=float)
    if frequency.ndim != 1 or frequency.shape != timing.shape or frequency.size < 2:
        raise ValueError("frequency and timing need equal lists")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low or frequency[-1] < high:
        raise ValueError("the frequencies must rise and cover the band")
    if np.any(timing < 0) or not np.all(np.isfinite(timing)):
        raise ValueError("the timing density must be finite and not negative")
    grid = np.geomspace(low, high, 4001)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(timing, 1e-300))))
    return float(np.sqrt(2 * np.trapezoid(density, grid)))


def offsets(points_per_decade=40):
    return np.geomspace(BAND[0], BAND[1], int(4 * points_per_decade) + 1)


# ------------------------------------------------------------------------------
# Pulse timing
# ------------------------------------------------------------------------------

def edge_response(frequency, current, capacitance, swing):
    """|H(f)| (s/C) of an edge's time to a noise current: the charge over the edge's window
    tau = C swing / I divided by I."""
    current, capacitance = abs(measure.number(current, "current")), measure.number(capacitance, "capacitance")
    if current == 0 or capacitance <= 0 or not swing > 0:
        raise ValueError("an edge needs a current, a positive capacitance and a positive swing")
    window = capacitance * swing / current
    return window / current * np.abs(np.sinc(np.asarray(frequency, dtype=float) * window)), window


def pulse_spectrum(frequency, devices, responses, weights, reference=F_REF, aliases=4000):
    """Two-sided density (s^2/Hz) of the pulse centre's timing as a sequence at the reference rate.

    devices maps a device to {edge: one-sided noise density amplitude (A/sqrt(Hz)) at each of frequency};
    responses holds one function of frequency a edge. One device's shares in several edges add in
    amplitude, and the spectrum beyond half the reference folds into the band.
    """
    grid = np.asarray(frequency, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        raise ValueError("the noise frequencies must be positive and rise")

    def density(f):
        total = np.zeros_like(f)
        for shares in devices.values():
            amplitude = np.zeros_like(f)
            for edge, values in shares.items():
                values = np.asarray(values, dtype=float)
                if values.shape != grid.shape or np.any(values < 0):
                    raise ValueError("a noise amplitude needs one non-negative value a frequency")
                level = np.exp(np.interp(np.log(f), np.log(grid), np.log(np.maximum(values, 1e-300))))
                amplitude += weights[edge] * responses[edge](f) * level
            total += amplitude**2 / 2
        return total

    # The sum is tabled once, and noise above the highest frequency analysed is left out
    table = np.geomspace(grid[0], grid[-1], 3001)
    tabled = np.log(np.maximum(density(table), 1e-300))

    def spectrum(f):
        f = np.asarray(f, dtype=float)
        k = np.concatenate([np.arange(-aliases, 0), np.arange(1, aliases + 1)])
        shifted = np.abs(f[:, None] + k[None, :] * reference)
        inside = (shifted >= grid[0]) & (shifted <= grid[-1])
        folded = np.where(inside, np.exp(np.interp(np.log(np.clip(shifted, grid[0], grid[-1])), np.log(table),
                                                   tabled)), 0.0)
        return np.exp(np.interp(np.log(f), np.log(table), tabled)) + folded.sum(axis=1)
    return spectrum


# ------------------------------------------------------------------------------
# ngspice files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Names and real values of a binary ngspice raw file, one column a vector."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = header.index("Variables:")
        names = [header[start + 1 + k].split("\t")[2] for k in range(count)]
    except (KeyError, ValueError, IndexError):
        raise spice.SimulationError(f"{path}: unreadable header") from None
    if fields.get("Flags", "") != "real":
        raise spice.SimulationError(f"{path}: holds {fields.get('Flags')} data, real is expected")
    body = data[marker + len("Binary:\n"):]
    if len(body) != 8 * count * points or points == 0:
        raise spice.SimulationError(f"{path}: {len(body)} bytes of data for {count} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{path}: the data hold NaN or infinite values")
    return names, values


def read_table(path, columns):
    """A wrdata table without its name line, as rows of floats with the given column count."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no table {path}")
    lines = [line for line in path.read_text().split("\n")[1:] if line.strip()]
    try:
        table = np.loadtxt(lines, ndmin=2)
    except ValueError:
        raise spice.SimulationError(f"{path}: unreadable table") from None
    if table.size == 0 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: {table.shape[1] if table.size else 0} columns, {columns} expected")
    return table


def device_noise(names, values, prefix=None):
    """Each device's total and flicker amplitude (A/sqrt(Hz)), under one instance prefix where given."""
    found = {}
    under = rf"{re.escape(prefix)}\." if prefix else ""
    pattern = re.compile(rf"^onoise_[a-z]\.{under}(\S+?)(_1overf)?$")
    for index, name in enumerate(names):
        match = pattern.match(name)
        if not match:
            continue
        # The other suffixes are the parts of a device's total, which is kept
        if re.search(r"_(corl|id|ig\w*|rd|rs|rg|thermal)$", match[1]):
            continue
        entry = found.setdefault(match[1], {})
        entry["flicker" if match[2] else "total"] = values[:, index]
    for device, entry in found.items():
        if "total" not in entry:
            raise spice.SimulationError(f"the noise of {device} has no total")
        entry.setdefault("flicker", np.zeros_like(entry["total"]))
    return found


def _cycle(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} needs one finite value a point of the cycle")
    return array


def _log_interp(x, grid, values):
    return float(np.exp(np.interp(np.log(x), np.log(grid), np.log(np.maximum(values, 1e-300)))))


# ------------------------------------------------------------------------------
# ISF run
# ------------------------------------------------------------------------------

def _kick_source(line, kicks):
    """PWL source of one kick line: a triangle of KICK_WIDTH and the given charge at each time, 1 V for 1 mA."""
    points = [(0.0, 0.0)]
    for time, charge in sorted(kicks):
        peak = 2 * charge / KICK_WIDTH / 1e-3
        points += [(time - KICK_WIDTH / 2, 0.0), (time, peak), (time + KICK_WIDTH / 2, 0.0)]
    return f"Vsrc_kick_{line} src_kick_{line} 0 PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def _differential(waves, stage):
    _, positive, negative = next(entry for entry in STAGES if entry[0] == stage)
    return waves[positive] - waves[negative]


def _vdd(setup):
    try:
        return setup.params["vdd"]
    except KeyError:
        raise spice.SimulationError("the corner header gives no vdd") from None


def isf_run(setup, band, fine, name):
    """The ring's ISF at one code from charge kicks, the ratios of the other stages at their crossings, and the
    node voltages at CYCLE_POINTS points of a clean cycle."""
    vdd = _vdd(setup)
    estimate = ring.period_estimate(ring.ends(setup), band, fine)
    quiet = "\n".join(_kick_source(line, []) for line in KICK_LINES) + "\n"

    # Free-running period and phases. The run takes the kick run's time step, because a coarser step moves the
    # simulated period by a few tenths of a picosecond, which walks the kicks off their phases.
    step = estimate / STEPS_PER_PERIOD
    stop = ring.T_RELEASE + SETTLE + 3 * estimate
    text = ring.tuning_stimulus(vdd, [(band, fine, 0.0)], stop, max_step=step) + quiet
    waves = ring.run(setup, f"{name}_pre", text, bench="isf")
    time = waves["time"]
    rises = measure.crossings(time, _differential(waves, REFERENCE_STAGE), 0.0, "rise")
    rises = rises[rises > ring.T_RELEASE + SETTLE - 2 * estimate]
    if rises.size < 4:
        raise spice.SimulationError(f"{name}_pre: {rises.size} ring cycles after the bias settled, 4 needed")
    period = float(np.polyfit(np.arange(rises.size), rises, 1)[0])
    anchor = rises[-1]
    crossings = {stage: float((measure.crossings(time, _differential(waves, stage), 0.0, "rise")[-1] - anchor)
                              / period % 1) for stage, _, _ in STAGES}

    # Kicks at each stage's rising crossing and the linearity pair come first, where the phases have walked
    # least, and then the whole cycle on p2. The falling crossing sits where the ISF drops steeply, so a kick
    # there reads mostly its own placement.
    plan = [(stage, crossings[stage], KICK_CHARGE, stage) for stage, _, _ in STAGES]
    plan += [("p2", phase % 1, LINEAR_FACTOR * KICK_CHARGE, f"large {k}") for k, phase in enumerate(LINEAR_PHASES)]
    half = CYCLE_POINTS // 2
    order = [k // 2 + (k % 2) * half for k in range(CYCLE_POINTS)]
    plan += [("p2", k / CYCLE_POINTS, KICK_CHARGE, "cycle") for k in order]
    times = kick_times(anchor + 2 * period, period, [phase for _, phase, _, _ in plan])
    stop = times[-1] + (KICK_SPACING + 1) * period
    text = ring.tuning_stimulus(vdd, [(band, fine, 0.0)], stop, max_step=step)
    text += "\n".join(_kick_source(line, [(t, q) for t, (node, _, q, _) in zip(times, plan) if node == line])
                      for line in KICK_LINES) + "\n"
    waves = ring.run(setup, name, text, bench="isf")
    time = waves["time"]

    # shifts from every stage's differential crossings
    series = []
    for stage, _, _ in STAGES:
        signal = _differential(waves, stage)
        for edge in ("rise", "fall"):
            found = measure.crossings(time, signal, 0.0, edge)
            series.append(found[found > times[0] - 4 * period])
    try:
        shifts, residual = kick_shifts(series, times, period)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    reference = measure.crossings(time, _differential(waves, REFERENCE_STAGE), 0.0, "rise")
    phases = cycle_phase(times, reference, period)
    sensitivity = shifts / np.array([charge for _, _, charge, _ in plan])
    labels = [label for _, _, _, label in plan]
    by_label = {label: value for label, value in zip(labels, sensitivity) if label != "cycle"}
    cycle = np.array([label == "cycle" for label in labels])
    grid = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    h = periodic_interp(phases[cycle], sensitivity[cycle], grid)

    # other stages: height at the crossings against p2, width from the edge slopes of a clean cycle
    clean = reference[reference < times[0] - period]
    if clean.size < 5:
        raise spice.SimulationError(f"{name}: fewer than 5 clean cycles before the first kick")
    start = clean[-1]
    slopes = {}
    for stage, _, _ in STAGES:
        signal = _differential(waves, stage)
        derivative = np.gradient(signal, time)
        window = (time > start - period) & (time < start + period)
        slopes[stage] = np.mean([abs(np.interp(measure.crossings(time[window], signal[window], 0.0, edge)[0],
                                               time, derivative)) for edge in ("rise", "fall")])
    height = {stage: float(by_label[stage] / by_label[REFERENCE_STAGE]) for stage, _, _ in STAGES}
    width = {stage: float(slopes[REFERENCE_STAGE] / slopes[stage]) for stage, _, _ in STAGES}

    # each large kick against the small kick nearest its phase
    linearity = 0.0
    for k, phase in enumerate(LINEAR_PHASES):
        large = labels.index(f"large {k}")
        small = np.flatnonzero(cycle)[np.argmin(np.abs((phases[cycle] - phases[large] + 0.5) % 1 - 0.5))]
        linearity = max(linearity, abs(sensitivity[large] / sensitivity[small] - 1))

    # bias of a clean cycle and ring power over four whole cycles
    bias = {key: np.interp(start + grid * period, time, waves[vector])
            for key, vector in (("inp", "v(tap_p)"), ("inn", "v(tap_n)"), ("outp", "v(xring.p2)"),
                                ("outn", "v(xring.n2)"), ("vbp", "v(vbp)"))}
    power = measure.power(time, waves["i(vring)"], vdd, clean[-5], clean[-1])
    node_charge = power / vdd * period / (2 * len(STAGES))
    return {
        "period": period, "h": h, "phases": phases, "sensitivity": sensitivity, "labels": labels,
        "residual": residual, "height": height, "width": width, "linearity": linearity, "bias": bias,
        "power": power, "node_charge": node_charge, "band": band, "fine": fine,
    }


# ------------------------------------------------------------------------------
# Noise runs
# ------------------------------------------------------------------------------

def noise_run(setup, isf, name):
    """Each kind's white and flicker noise into the held node at every point, vbp's gain into it, and the
    bias block's noise on vbp."""
    vdd = _vdd(setup)
    carrier = 1 / isf["period"]
    lines = []
    for k in range(CYCLE_POINTS):
        lines.append(".param " + " ".join(f"{key}_{k + 1}={isf['bias'][key][k]:.6g}"
                                          for key in ("inp", "inn", "outp", "outn", "vbp")))
    for name, code, bits in (("band", isf["band"], ring.BAND_BITS), ("fine", isf["fine"], ring.FINE_BITS)):
        lines += [f"V{name}{bit} {name}{bit} 0 {vdd * level}" for bit, level in enumerate(ring.code_bits(code, bits))]
    result = spice.run_bench(setup, "noise", name, "\n".join(lines) + "\n")
    folder = result.folder

    gain = read_table(folder / "gain.dat", 1 + 2 * CYCLE_POINTS)[0, 1::2]
    names, values = read_raw(folder / "noise.raw")
    if names[0] != "frequency":
        raise spice.SimulationError(f"{folder / 'noise.raw'}: the first vector is {names[0]}, not frequency")
    frequency = values[:, 0]
    white = {kind: np.zeros(CYCLE_POINTS) for kind, _ in KINDS}
    flicker = {kind: {} for kind, _ in KINDS}
    for k in range(CYCLE_POINTS):
        devices = device_noise(names, values, f"xpoint{k + 1}")
        if not devices:
            raise spice.SimulationError(f"{folder / 'noise.raw'}: no device noise of point {k + 1}")
        for device, entry in devices.items():
            kind = next((kind for kind, pattern in KINDS if re.fullmatch(pattern, device)), None)
            if kind is None:
                raise spice.SimulationError(f"noise of an unknown device {device} in point {k + 1}")
            total = _log_interp(carrier, frequency, entry["total"]**2)
            own = _log_interp(carrier, frequency, entry["flicker"]**2)
            white[kind][k] += max(total - own, 0.0)
            flicker[kind].setdefault(device, np.zeros(CYCLE_POINTS))[k] = entry["flicker"][0]**2 * frequency[0]

    # vbp's noise is the share of the bias block and of its load stages
    bias_noise = np.zeros_like(frequency)
    for prefix in ["xbias"] + [f"xload{k}" for k in range(1, 5)]:
        devices = device_noise(names, values, prefix)
        if prefix == "xbias" and not devices:
            raise spice.SimulationError(f"{folder / 'noise.raw'}: no noise of the bias block")
        bias_noise += sum(entry["total"]**2 for entry in devices.values())
    return {"white": white, "flicker": {kind: np.array(list(rows.values())) for kind, rows in flicker.items()},
            "gain": gain, "frequency": frequency, "bias_noise": bias_noise}


def pulse_stimulus(vdd, output, inputs, following, swing):
    """stimulus.spice of the pulse noise bench for one gate edge."""
    lines = [f"Vin{k} {node} 0 {vdd * level:.6g}" for k, (node, level) in enumerate(inputs.items())]
    lines.append(f"Vout {output} 0 {swing:.6g} ac 1")
    lines += [f"Vnext{k} {node} 0 {vdd * level:.6g}" for k, (node, level) in enumerate(following.items())]
    return "\n".join(lines) + "\n"


def pulse_run(setup, name):
    """The pulse centre's timing spectrum from the gates of the reference path, one run a gate edge."""
    vdd = _vdd(setup)
    swing = vdd / 2
    devices, responses, windows = {}, {}, {}
    for k, (edge, _, output, inputs, following) in enumerate(PULSE_EDGES):
        result = spice.run_bench(setup, "pulse_noise", f"{name}_{k + 1}",
                                 pulse_stimulus(vdd, output, inputs, following, swing))
        folder = result.folder
        current = read_table(folder / "current.dat", 2)[0, 1]
        admittance = read_table(folder / "admittance.dat", 3)[0]
        capacitance = -admittance[2] / (2 * np.pi * admittance[0])
        names, values = read_raw(folder / "pulse.raw")
        frequency = values[:, 0]
        _, windows[edge] = edge_response(frequency, current, capacitance, swing)
        responses[edge] = (lambda f, i=current, c=capacitance: edge_response(f, i, c, swing)[0])
        found = device_noise(names, values)
        if not found:
            raise spice.SimulationError(f"{folder / 'pulse.raw'}: no device noise")
        for device, entry in found.items():
            devices.setdefault(device, {})[edge] = entry["total"]
    weights = {edge: weight for edge, weight, *_ in PULSE_EDGES}
    return {"spectrum": pulse_spectrum(frequency, devices, responses, weights), "windows": windows}


# ------------------------------------------------------------------------------
# Ring model from the runs
# ------------------------------------------------------------------------------

def ring_model(isf, noise):
    """Rate densities of the free-running ring by source: white c and flicker a (two-sided, c + a/|f|) for
    each device kind, and a function of f for the bias mirror."""
    h = isf["h"]
    height, width = isf["height"], isf["width"]

    # Other nodes take p2's ISF scaled in height at their crossings and in width by their edge slopes
    every = [stage for stage, _, _ in STAGES]
    nodes = {kind: (["p3"] if kind == "fine switches" else every) for kind, _ in KINDS}
    sources = {}
    for kind, _ in KINDS:
        white_scale = sum(2 * height[s]**2 * width[s] for s in nodes[kind])
        flicker_scale = sum(2 * (height[s] * width[s])**2 for s in nodes[kind])
        rows = noise["flicker"][kind]
        sources[kind] = (white_rate(h, noise["white"][kind]) * white_scale,
                         (flicker_rate(h, rows) if rows.size else 0.0) * flicker_scale)
    coherent = sum(2 * height[s] * width[s] for s in every) * float(np.mean(h * noise["gain"]))
    grid, density = noise["frequency"], noise["bias_noise"]

    def bias(f):
        f = np.asarray(f, dtype=float)
        level = np.exp(np.interp(np.log(np.clip(f, grid[0], grid[-1])), np.log(grid), np.log(density)))
        return coherent**2 * level / 2
    return {"sources": sources, "bias": bias, "period": isf["period"], "power": isf["power"]}


def free_running(model, frequency):
    """Two-sided timing density (s^2/Hz) of the free-running ring by source."""
    frequency = np.asarray(frequency, dtype=float)
    spectra = {kind: timing_spectrum(frequency, white + flicker / frequency)
               for kind, (white, flicker) in model["sources"].items()}
    spectra[BIAS] = timing_spectrum(frequency, model["bias"](frequency))
    return spectra


def walk(model, frequency, period=1 / F_REF):
    """Two-sided density of the ring's walk over one reference period by source."""
    spectra = {kind: increment_spectrum(frequency, white, (lambda f, a=flicker: a / f) if flicker else None, period)
               for kind, (white, flicker) in model["sources"].items()}
    spectra[BIAS] = increment_spectrum(frequency, 0.0, model["bias"], period)
    return spectra


def worst_ratio(totals, measured=()):
    """The ratio of the largest jitter. On a tie a measured ratio wins, then the higher ratio."""
    if not totals:
        raise ValueError("no ratio to choose from")
    values = np.array(list(totals.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a ratio's jitter is not finite")
    return max(totals, key=lambda n: (totals[n], n in measured, n))


def pulse_rms(spectrum, f_ref=F_REF):
    """rms (s) of the pulse centre's timing from the band's low end to half the reference."""
    grid = np.geomspace(BAND[0], f_ref / 2, 801)
    return float(np.sqrt(2 * np.trapezoid(spectrum(grid), grid)))


def _per_ratio(value, ratio, name):
    if isinstance(value, dict):
        if ratio not in value:
            raise ValueError(f"{name} gives no value for ratio {ratio}")
        value = value[ratio]
    return measure.number(value, name)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figures(setup, beta, dither_rms_ps, ratios=RATIOS, measured=(18,), codes=None, f_ref=F_REF):
    """Integrated random jitter of clk_out (model estimate) at the worst ratio, with its parts, the ring's
    free-running phase noise and figure of merit, and the spectra by source for the plot.

    beta and dither_rms_ps are numbers or dicts by ratio. The ring is measured at the code where each ratio
    of measured lands (codes maps a ratio to its (band, fine), or the band is estimated from the ring's end
    periods at fine midscale), and every other ratio takes the nearest measured ratio's ring noise in seconds.
    """
    started = _cpu_seconds()
    ratios = [int(n) for n in ratios]
    if not ratios or not measured:
        raise ValueError("at least one ratio and one measured ratio are needed")
    models, isfs = {}, {}
    for n in measured:
        band, fine = (codes or {}).get(n) or (ring.band_for(ring.ends(setup), n * f_ref), ring.FINES // 2)
        label = f"{setup.corner}_jitter_n{n}"
        isfs[n] = isf_run(setup, band, fine, f"{label}_isf")
        models[n] = ring_model(isfs[n], noise_run(setup, isfs[n], f"{label}_noise"))
    pulse = pulse_run(setup, f"{setup.corner}_jitter_pulse")

    grid = offsets()
    pulse_timing = pulse["spectrum"](grid)
    by_ratio = {}
    for n in ratios:
        nearest = min(measured, key=lambda m: (abs(m - n), -m))
        shaped_ring, shaped_pulse = injection_shaping(grid, _per_ratio(beta, n, "beta"), 1 / f_ref)
        walks = walk(models[nearest], grid, 1 / f_ref)
        ring_density = shaped_ring * sum(walks.values())
        parts = {
            "ring": integrated_jitter(grid, ring_density) * 1e12,
            "pulser": integrated_jitter(grid, shaped_pulse * pulse_timing) * 1e12,
            "dither": _per_ratio(dither_rms_ps, n, "dither_rms_ps"),
        }
        if parts["dither"] < 0:
            raise ValueError("the dither rms cannot be negative")
        total = float(np.sqrt(sum(value**2 for value in parts.values())))
        by_ratio[n] = {"total": total, **parts, "walks": walks, "shaped_ring": shaped_ring,
                       "shaped_pulse": shaped_pulse, "model": nearest}
    worst = worst_ratio({n: entry["total"] for n, entry in by_ratio.items()}, measured)

    # free-running ring at the first measured ratio's band
    reference = measured[0]
    model, isf = models[reference], isfs[reference]
    carrier = 1 / model["period"]
    free = free_running(model, np.array([OFFSET]))
    noise_1mhz = float(phase_noise_dbc(sum(free.values()), carrier)[0])
    white_total = sum(white for white, _ in model["sources"].values())

    # output spectra by source at the worst ratio
    chosen = by_ratio[worst]
    output = worst * f_ref
    spectra = {kind: phase_noise_dbc(np.maximum(chosen["shaped_ring"] * density, 1e-300), output).tolist()
               for kind, density in chosen["walks"].items()}
    spectra[PULSER] = phase_noise_dbc(chosen["shaped_pulse"] * pulse_timing, output).tolist()
    spectra["total"] = phase_noise_dbc(chosen["shaped_ring"] * sum(chosen["walks"].values())
                                       + chosen["shaped_pulse"] * pulse_timing, output).tolist()
    spectra["free-running ring"] = phase_noise_dbc(sum(free_running(models[chosen["model"]], grid).values()),
                                                   output).tolist()

    found = {
        "jitter_ps": chosen["total"],
        "jitter_ring_ps": chosen["ring"],
        "jitter_pulser_ps": chosen["pulser"],
        "jitter_dither_ps": chosen["dither"],
        "jitter_ratio": worst,
        "jitter_best_ps": min(entry["total"] for entry in by_ratio.values()),
        "jitter_within_cycle_ps": float(np.sqrt(white_total / f_ref / 2)) * 1e12,
        "ring_noise_1mhz_dbc": noise_1mhz,
        "ring_fom_dbc": figure_of_merit(noise_1mhz, carrier, OFFSET, model["power"]),
        "ring_freq_ghz": carrier * 1e-9,
        "ring_power_mw": model["power"] * 1e3,
        "isf_band": isf["band"],
        "isf_kicks": len(isf["labels"]),
        "isf_residual_fs": isf["residual"] * 1e15,
        "isf_kick_share_pct": 100 * KICK_CHARGE / isf["node_charge"],
        "isf_linearity_pct": 100 * isf["linearity"],
        "isf_mean_s_per_c": float(np.mean(isf["h"])),
        "pulse_rms_fs": pulse_rms(pulse["spectrum"], f_ref) * 1e15,
    }
    for stage, _, _ in STAGES:
        if stage != REFERENCE_STAGE:
            found[f"isf_height_{stage}"] = isf["height"][stage]
            found[f"isf_width_{stage}"] = isf["width"][stage]
    for kind, (white, flicker) in model["sources"].items():
        key = kind.split()[0]
        found[f"ring_1mhz_{key}_dbc"] = float(phase_noise_dbc(timing_spectrum(OFFSET, white + flicker / OFFSET),
                                                              carrier))
    found["ring_1mhz_bias_dbc"] = float(phase_noise_dbc(free[BIAS], carrier)[0])
    found["spectra"] = {"offsets_hz": grid.tolist(), "ratio": worst, "carrier_hz": output, "dbc_hz": spectra}
    found["by_ratio"] = {n: {key: entry[key] for key in ("total", "ring", "pulser", "dither")}
                         for n, entry in by_ratio.items()}
    found["corner"] = setup.corner
    found["jitter_cpu_s"] = _cpu_seconds() - started
    return found


# ------------------------------------------------------------------------------
# Phase-noise file and plot
# ------------------------------------------------------------------------------

def spectra_record(found, run, generator):
    """The plot's input: the output phase noise by source at the worst ratio, with what made it."""
    spectra = found["spectra"]
    return {
        "generator": generator,
        "run": str(run),
        "kind": "model estimate from ISF and .noise sensitivities (ngspice has no periodic noise analysis)",
        "corner": found.get("corner", ""),
        "ratio": spectra["ratio"],
        "carrier_hz": spectra["carrier_hz"],
        "figures": {key: value for key, value in found.items() if isinstance(value, (int, float))},
        "offsets_hz": [float(f"{value:.6g}") for value in spectra["offsets_hz"]],
        "dbc_hz": {name: [round(value, 2) for value in values] for name, values in spectra["dbc_hz"].items()},
    }


def read_spectra(path):
    """A phase-noise record written by spectra_record, checked for its fields and lengths."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"no phase-noise file {path}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    for key in ("generator", "run", "ratio", "offsets_hz", "dbc_hz"):
        if key not in record:
            raise ValueError(f"{path}: no {key}")
    offsets_hz = np.asarray(record["offsets_hz"], dtype=float)
    if offsets_hz.ndim != 1 or offsets_hz.size < 2 or np.any(np.diff(offsets_hz) <= 0) or offsets_hz[0] <= 0:
        raise ValueError(f"{path}: the offsets must be positive and rise")
    for name, values in record["dbc_hz"].items():
        if len(values) != offsets_hz.size or not np.all(np.isfinite(np.asarray(values, dtype=float))):
            raise ValueError(f"{path}: the {name} curve has {len(values)} finite values for {offsets_hz.size} offsets")
    if "total" not in record["dbc_hz"]:
        raise ValueError(f"{path}: no total curve")
    return record


def plot(source, target):
    """Phase noise of clk_out by source against offset, from a phase-noise record."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    record = read_spectra(source)
    offsets_hz = np.asarray(record["offsets_hz"])
    figure, axes = pyplot.subplots(figsize=(6.0, 3.8), dpi=90)
    styles = {"total": dict(color="black", linewidth=2.0), "free-running ring": dict(color="gray", linestyle="--")}
    for name, values in record["dbc_hz"].items():
        if np.max(values) < -250:
            continue
        axes.semilogx(offsets_hz, values, label=name, **styles.get(name, dict(linewidth=1.2)))
    axes.set_xlim(BAND)
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"clk_out phase noise by source, {record.get('corner', '')} corner, N = {record['ratio']} "
                   "(model estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(target, pil_kwargs={"optimize": True})
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _ratio_values(text, name):
    """A number for every ratio, or RATIO=VALUE pairs separated by commas."""
    if "=" not in text:
        return float(text)
    values = {}
    for part in text.split(","):
        ratio, _, value = part.partition("=")
        values[int(ratio)] = float(value)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.jitter", description="random jitter estimate")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="ISF, noise and pulse runs at one corner, and the jitter figures")
    run.add_argument("--corner", default=None)
    run.add_argument("--folder", default=None, help="run folder, build/runs/CORNER when not given")
    run.add_argument("--beta", required=True, help="injection strength, one number or RATIO=VALUE,...")
    run.add_argument("--dither-ps", required=True, help="tracking dither rms (ps), one number or RATIO=VALUE,...")
    run.add_argument("--measured", type=int, nargs="+", default=[18], help="ratios whose band is measured")
    run.add_argument("--spectra", default=None, help="write the phase-noise record for the plot here")
    drawn = commands.add_parser("plot", help="draw a phase-noise record")
    drawn.add_argument("source")
    drawn.add_argument("target")
    args = parser.parse_args(argv)

    if args.command == "plot":
        try:
            plot(args.source, args.target)
        except ValueError as error:
            print(f"saplock jitter: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        setup = spice.setup(args.folder, args.corner)
        found = figures(setup, _ratio_values(args.beta, "beta"), _ratio_values(args.dither_ps, "dither"),
                        measured=tuple(args.measured))
    except (spice.SimulationError, ValueError) as error:
        print(f"saplock jitter: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.6g}")
    for ratio, parts in found["by_ratio"].items():
        print(f"jitter_n{ratio}_ps = {parts['total']:.6g}")
    if args.spectra:
        command = "python3 -m saplock.jitter " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(args.spectra).write_text(json.dumps(spectra_record(found, setup.folder, command), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
