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

# The kit's model cards leave their noise section empty, so the flicker noise of every device is the BSIM-CMG
# model's default (its noia, noib and noic). The flicker scale of figures() multiplies each device's flicker
# density to show how the figure rests on it.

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
# error of the pulse, and beta is taken as constant for small errors. e[n] is
# the edge that the pulse lands on. The k-th edge after it, k = 1 to N - 1,
# adds the walk over k/N of the period, e[n] + w_k[n].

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


def edge_spectra(frequency, beta, edges, white, coloured=None, period=1 / F_REF, terms=400):
    """Two-sided density (s^2/Hz) of the ring's part of each output edge as a sequence at the reference rate,
    one row an edge, the injected edge first.

    The rate's density is white plus coloured(f). A rate component at f moves
    edge k by H_k(f) = (1 - beta)(z - 1) / ((z - 1 + beta) j 2 pi f) +
    (exp(j 2 pi f k T / N) - 1) / (j 2 pi f) with z = exp(j 2 pi f T), and
    every alias of the reference folds in. The white part has the closed form
    c T^2 ((1 - k/N)(1 - beta)^2 + k/N) / |z - 1 + beta|^2, because the walk
    up to edge k also enters the next injected edge.
    """
    frequency = np.asarray(frequency, dtype=float)
    beta = measure.number(beta, "beta")
    if frequency.ndim != 1 or np.any(frequency <= 0) or np.any(frequency > 0.5 / period * (1 + 1e-9)):
        raise ValueError("offsets must lie between 0 and half the reference frequency")
    if not 0 <= beta <= 1:
        raise ValueError(f"beta must lie between 0 and 1, not {beta}")
    if int(edges) != edges or edges < 1:
        raise ValueError(f"a reference period needs a whole number of edges, not {edges}")
    if white < 0:
        raise ValueError("the white rate density cannot be negative")
    fractions = np.arange(int(edges)) / int(edges)
    z = np.exp(2j * np.pi * frequency * period)
    result = white * period**2 * ((1 - fractions[:, None]) * (1 - beta)**2 + fractions[:, None]) \
        / np.abs(z - 1 + beta)[None, :]**2
    if coloured is not None:
        held = (1 - beta) * (z - 1) / (z - 1 + beta)
        m = np.arange(-terms, terms + 1)
        shifted = frequency[:, None] + m[None, :] / period
        omega = 2j * np.pi * shifted
        density = coloured(np.abs(shifted))
        for k, fraction in enumerate(fractions):
            gain = (held[:, None] + np.exp(omega * fraction * period) - 1) / omega
            result[k] += np.sum(np.abs(gain)**2 * density, axis=-1)
    return result


def edge_jitter(frequency, spectra, low=BAND[0], high=BAND[1]):
    """Integrated jitter (s) of each edge from its row of spectra, and the rms over the edges and the worst edge.

    The rms over the edges is what clk_out's phase noise integrates to, since a
    spectrum analyser averages the spectrum over every edge, so it is the
    figure. The worst edge is printed beside it. Each edge's sequence folds the
    walk's noise above half the reference into the band, where an analyser
    would see part of it above the band, so the figure errs high.
    """
    spectra = np.atleast_2d(np.asarray(spectra, dtype=float))
    each = np.array([integrated_jitter(frequency, row, low, high) for row in spectra])
    return each, float(np.sqrt(np.mean(each**2))), float(np.max(each))


def ratio_values(values, ratios=RATIOS, name="value"):
    """A value for each ratio: one number for all, or values at some ratios, linear in N between them.

    A ratio outside the span of the given ratios has no value, because
    nothing measured holds there.
    """
    ratios = [int(n) for n in ratios]
    if not isinstance(values, dict):
        value = measure.number(values, name)
        return {n: value for n in ratios}
    if not values:
        raise ValueError(f"{name} gives no ratio")
    given = sorted((int(n), measure.number(value, f"{name} at {n}")) for n, value in values.items())
    known = np.array([n for n, _ in given], dtype=float)
    if np.any(np.diff(known) == 0):
        raise ValueError(f"{name} gives one ratio twice")
    outside = [n for n in ratios if n < known[0] or n > known[-1]]
    if outside:
        raise ValueError(f"{name} gives ratios {', '.join(map(str, known.astype(int)))}, which do not span "
                         f"{', '.join(map(str, outside))}")
    levels = np.array([value for _, value in given])
    return {n: float(np.interp(n, known, levels)) for n in ratios}


def offsets(points_per_decade=40):
    return np.geomspace(BAND[0], BAND[1], int(4 * points_per_decade) + 1)


# ------------------------------------------------------------------------------
# Pulse timing
# ------------------------------------------------------------------------------

def edge_response(frequency, window, drive):
    """|H(f)| (s/C) of an edge's time to a noise current: the charge over the edge's window (s), divided by its
    drive (A, the node's capacitance times its slope at the switching level)."""
    window, drive = measure.number(window, "window"), abs(measure.number(drive, "drive"))
    if window <= 0 or drive == 0:
        raise ValueError("an edge needs a positive window and a drive")
    return window / drive * np.abs(np.sinc(np.asarray(frequency, dtype=float) * window))


def edge_window(time, voltage, vdd, edge, after):
    """Switching time (s), noise window (s) and slope (V/s) of the first edge of one direction after a time.

    The window is the time that the edge would take from the level it leaves
    to half the supply at its mean slope over that swing less its first 10 %
    of vdd. Noise before the edge leaves its level is restored by the gate
    that holds it. The level left is the extreme since the edge before, which
    for a short pulse can stop short of the rail.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    vdd = measure.number(vdd, "vdd")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    other = "fall" if edge == "rise" else "rise"
    found = measure.crossings(time, voltage, vdd / 2, edge)
    found = found[found > after]
    if found.size == 0:
        raise ValueError(f"no {edge} after {after:.6g} s")
    middle = found[0]
    before = measure.crossings(time, voltage, vdd / 2, other)
    before = before[(before > after) & (before < middle)]
    begin = before[-1] if before.size else after
    span = (time >= begin) & (time <= middle)
    if not np.any(span):
        raise ValueError(f"no sample between {begin:.6g} s and the {edge} at {middle:.6g} s")
    sign = 1.0 if edge == "rise" else -1.0
    level = sign * np.min(sign * voltage[span])
    swing = abs(vdd / 2 - level)
    if swing <= 0.1 * vdd:
        raise ValueError(f"the {edge} at {middle:.6g} s leaves a level within 10 % of vdd of the middle")
    leaving = measure.crossings(time, voltage, level + sign * 0.1 * vdd, edge)
    leaving = leaving[(leaving >= begin) & (leaving <= middle)]
    if leaving.size == 0:
        raise ValueError(f"the {edge} at {middle:.6g} s does not leave its level after {begin:.6g} s")
    slope = abs(np.interp(middle, time, np.gradient(voltage, time)))
    if slope <= 0:
        raise ValueError(f"the {edge} at {middle:.6g} s has no slope")
    return float(middle), float((middle - leaving[-1]) * swing / (swing - 0.1 * vdd)), float(slope)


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
    for bank, code, bits in (("band", isf["band"], ring.BAND_BITS), ("fine", isf["fine"], ring.FINE_BITS)):
        lines += [f"V{bank}{bit} {bank}{bit} 0 {vdd * level}" for bit, level in enumerate(ring.code_bits(code, bits))]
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
    bias_noise, bias_flicker = np.zeros_like(frequency), np.zeros_like(frequency)
    for prefix in ["xbias"] + [f"xload{k}" for k in range(1, 5)]:
        devices = device_noise(names, values, prefix)
        if prefix == "xbias" and not devices:
            raise spice.SimulationError(f"{folder / 'noise.raw'}: no noise of the bias block")
        bias_noise += sum(entry["total"]**2 for entry in devices.values())
        bias_flicker += sum(entry["flicker"]**2 for entry in devices.values())
    return {"white": white, "flicker": {kind: np.array(list(rows.values())) for kind, rows in flicker.items()},
            "gain": gain, "frequency": frequency, "bias_noise": bias_noise, "bias_flicker": bias_flicker}


# The reference edge of the transient, its length and the rise time of its source
EDGE_START = 50e-12
EDGE_STOP = 400e-12
EDGE_RISE = 20e-12


def pulse_stimulus(vdd, output, inputs, following, swing):
    """stimulus.spice of the pulse noise bench for one gate edge."""
    lines = [".csparam transient=0", f"Vref ref 0 {vdd:.6g}", "Vck xpulser.ck 0 0", "Vq xpulser.q 0 0",
             "Hsense sense 0 Vout 1"]
    lines += [f"Vin{k} {node} 0 {vdd * level:.6g}" for k, (node, level) in enumerate(inputs.items())]
    lines.append(f"Vout {output} 0 {swing:.6g} ac 1")
    lines += [f"Vnext{k} {node} 0 {vdd * level:.6g}" for k, (node, level) in enumerate(following.items())]
    return "\n".join(lines) + "\n"


def edges_stimulus(vdd, start=EDGE_START, stop=EDGE_STOP, rise=EDGE_RISE):
    """stimulus.spice of the pulse noise bench's transient: one rising reference edge through kit inverters."""
    return "\n".join([
        ".csparam transient=1",
        f".csparam tstop={stop:.6g}",
        f"Vref_src ref_src 0 pwl(0 0 {start - rise / 2:.6g} 0 {start + rise / 2:.6g} {vdd:.6g} {stop:.6g} {vdd:.6g})",
        "Xref1 0 vdd ref_src ref_b INVx1_ASAP7_75t_L",
        "Xref2 0 vdd ref_b ref INVx1_ASAP7_75t_L",
    ]) + "\n"


def pulse_edges(waves, vdd):
    """Switching time (s) after ref, noise window (s) and slope (V/s) of each gate edge, from the transient."""
    time = waves["time"]
    try:
        start = measure.crossings(time, waves["v(ref)"], vdd / 2, "rise")
        if start.size != 1:
            raise ValueError(f"{start.size} reference edges, 1 expected")
        found = {}
        for edge, _, output, _, _ in PULSE_EDGES:
            vector = f"v({output})"
            if vector not in waves:
                raise ValueError(f"no vector {vector}")
            direction = edge.split()[-1]
            middle, window, slope = edge_window(time, waves[vector], vdd, direction, start[0])
            found[edge] = (middle - start[0], window, slope)
    except ValueError as error:
        raise spice.SimulationError(f"pulse edges: {error}") from None
    return found


def pulse_run(setup, name):
    """Each gate edge's window and slope from one transient, and its capacitance and device noise from its held
    point, for the pulse centre's timing spectrum."""
    vdd = _vdd(setup)
    swing = vdd / 2
    result = spice.run_bench(setup, "pulse_noise", f"{name}_edges", edges_stimulus(vdd))
    edges = pulse_edges(spice.read_waves(result.folder / "edges.dat"), vdd)

    devices, capacitances = {}, {}
    frequency = None
    for k, (edge, _, output, inputs, following) in enumerate(PULSE_EDGES):
        result = spice.run_bench(setup, "pulse_noise", f"{name}_{k + 1}",
                                 pulse_stimulus(vdd, output, inputs, following, swing))
        folder = result.folder
        admittance = read_table(folder / "admittance.dat", 3)[0]
        capacitances[edge] = -admittance[2] / (2 * np.pi * admittance[0])
        if capacitances[edge] <= 0:
            raise spice.SimulationError(f"{folder}: the held node shows no capacitance")
        names, values = read_raw(folder / "pulse.raw")
        if frequency is None:
            frequency = values[:, 0]
        elif values.shape[0] != frequency.size or not np.allclose(values[:, 0], frequency):
            raise spice.SimulationError(f"{folder / 'pulse.raw'}: other noise frequencies than the first edge's")
        found = device_noise(names, values)
        if not found:
            raise spice.SimulationError(f"{folder / 'pulse.raw'}: no device noise")
        for device, entry in found.items():
            devices.setdefault(device, {})[edge] = entry
    return {"frequency": frequency, "devices": devices, "edges": edges, "capacitance": capacitances}


def pulse_model(pulse, flicker_scale=1.0):
    """Timing spectrum of the pulse centre from a pulse run, with every device's flicker scaled."""
    if not flicker_scale > 0:
        raise ValueError(f"the flicker scale must be positive, not {flicker_scale}")
    responses = {edge: (lambda f, w=window, d=pulse["capacitance"][edge] * slope: edge_response(f, w, d))
                 for edge, (_, window, slope) in pulse["edges"].items()}
    devices = {device: {edge: np.sqrt(entry["total"]**2 + (flicker_scale - 1) * entry["flicker"]**2)
                        for edge, entry in shares.items()}
               for device, shares in pulse["devices"].items()}
    weights = {edge: weight for edge, weight, *_ in PULSE_EDGES}
    return pulse_spectrum(pulse["frequency"], devices, responses, weights)


# ------------------------------------------------------------------------------
# Ring model from the runs
# ------------------------------------------------------------------------------

def ring_model(isf, noise, flicker_scale=1.0):
    """Rate densities of the free-running ring by source: white c and flicker a (two-sided, c + a/|f|) for
    each device kind, and a function of f for the bias mirror, with every device's flicker scaled."""
    if not flicker_scale > 0:
        raise ValueError(f"the flicker scale must be positive, not {flicker_scale}")
    h = isf["h"]
    height, width = isf["height"], isf["width"]

    # Other nodes take p2's ISF scaled in height at their crossings and in width by their edge slopes
    every = [stage for stage, _, _ in STAGES]
    nodes = {kind: (["p3"] if kind == "fine switches" else every) for kind, _ in KINDS}
    sources = {}
    for kind, _ in KINDS:
        white_scale = sum(2 * height[s]**2 * width[s] for s in nodes[kind])
        shape_scale = sum(2 * (height[s] * width[s])**2 for s in nodes[kind])
        rows = noise["flicker"][kind]
        sources[kind] = (white_rate(h, noise["white"][kind]) * white_scale,
                         (flicker_rate(h, rows) if rows.size else 0.0) * flicker_scale * shape_scale)
    coherent = sum(2 * height[s] * width[s] for s in every) * float(np.mean(h * noise["gain"]))
    grid = noise["frequency"]
    density = noise["bias_noise"] + (flicker_scale - 1) * noise["bias_flicker"]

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


def rates(model):
    """White rate density of the ring summed over its sources, and its coloured density as a function of f."""
    white = sum(white for white, _ in model["sources"].values())
    flicker = sum(flicker for _, flicker in model["sources"].values())
    return white, (lambda f: flicker / np.asarray(f, dtype=float) + model["bias"](f))


def every_edge(model, frequency, beta, ratio, period=1 / F_REF):
    """Two-sided density of the ring's part of clk_out by source, the mean over the ratio's edges."""
    spectra = {kind: np.mean(edge_spectra(frequency, beta, ratio, white,
                                          (lambda f, a=flicker: a / f) if flicker else None, period), axis=0)
               for kind, (white, flicker) in model["sources"].items()}
    spectra[BIAS] = np.mean(edge_spectra(frequency, beta, ratio, 0.0, model["bias"], period), axis=0)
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


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def random_parts(models, pulse_timing, frequency, betas, ratios, measured, f_ref=F_REF):
    """Random jitter of clk_out (s) at each ratio: the ring's and the pulser's parts, read at every edge.

    models holds the ring model of each measured ratio, and every other ratio
    takes the nearest one's ring noise in seconds (the higher on a tie).
    pulse_timing is the pulse centre's timing density at frequency. The
    figure is the rms over the N edges of a reference period, the worst edge
    and the injected edge alone are kept beside it.
    """
    period = 1 / f_ref
    found = {}
    for n in ratios:
        nearest = min(measured, key=lambda m: (abs(m - n), -m))
        white, coloured = rates(models[nearest])
        ring_each, _, _ = edge_jitter(frequency, edge_spectra(frequency, betas[n], n, white, coloured, period))
        _, shaped_pulse = injection_shaping(frequency, betas[n], period)
        pulser = integrated_jitter(frequency, shaped_pulse * pulse_timing)
        each = np.sqrt(ring_each**2 + pulser**2)
        found[n] = {"random": float(np.sqrt(np.mean(each**2))), "ring": float(np.sqrt(np.mean(ring_each**2))),
                    "pulser": pulser, "worst_edge": float(np.max(each)), "worst_edge_index": int(np.argmax(each)),
                    "injected_edge": float(each[0]), "model": nearest}
    return found


# The ring is measured at N = 18 alone in the blocks bench: each ratio's ISF run costs about 100 CPU seconds at
# slow, and the estimate must stay under four CPU minutes. The flicker run outside CI measures N = 12 as well.
MEASURED = (18,)


def figures(setup, beta, dither_rms_ps, ratios=RATIOS, measured=MEASURED, codes=None, f_ref=F_REF,
            flicker_scales=()):
    """Integrated jitter of clk_out at the worst ratio: the random part (model estimate) and the tracking dither
    apart and their sum in quadrature, the ring's free-running phase noise and figure of merit, and the spectra
    by source for the plot.

    beta and dither_rms_ps are numbers, or dicts by ratio that are linear in N
    between the ratios they give. The ring is measured at the code of each
    ratio of measured (codes maps a ratio to its (band, fine), or the band is
    estimated from the ring's end periods at fine midscale). flicker_scales
    adds the random part with every device's flicker multiplied by each scale.
    """
    started = _cpu_seconds()
    ratios = [int(n) for n in ratios]
    measured = sorted({int(n) for n in measured})
    if not ratios or not measured:
        raise ValueError("at least one ratio and one measured ratio are needed")
    betas = ratio_values(beta, ratios, "beta")
    dithers = ratio_values(dither_rms_ps, ratios, "dither_rms_ps")
    if any(value < 0 for value in dithers.values()):
        raise ValueError("the dither rms cannot be negative")

    # ring at each measured ratio and the pulser
    isfs, noises, used = {}, {}, {}
    for n in measured:
        band, fine = (codes or {}).get(n) or (ring.band_for(ring.ends(setup), n * f_ref), ring.FINES // 2)
        used[n] = (int(band), int(fine))
        label = f"{setup.corner}_jitter_n{n}"
        isfs[n] = isf_run(setup, band, fine, f"{label}_isf")
        noises[n] = noise_run(setup, isfs[n], f"{label}_noise")
    pulse = pulse_run(setup, f"{setup.corner}_jitter_pulse")

    grid = offsets()
    models = {n: ring_model(isfs[n], noises[n]) for n in measured}
    pulse_spectrum_of = pulse_model(pulse)
    pulse_timing = pulse_spectrum_of(grid)
    parts = random_parts(models, pulse_timing, grid, betas, ratios, measured, f_ref)
    totals = {n: float(np.hypot(entry["random"] * 1e12, dithers[n])) for n, entry in parts.items()}
    worst = worst_ratio(totals, measured)
    chosen = parts[worst]

    # the same with every device's flicker raised
    raised = {}
    for scale in flicker_scales:
        scaled = random_parts({n: ring_model(isfs[n], noises[n], scale) for n in measured},
                              pulse_model(pulse, scale)(grid), grid, betas, ratios, measured, f_ref)
        raised[scale] = max(scaled.items(), key=lambda item: (item[1]["random"], item[0]))

    # free-running ring at the highest measured ratio
    reference = measured[-1]
    model, isf = models[reference], isfs[reference]
    carrier = 1 / model["period"]
    free = free_running(model, np.array([OFFSET]))
    noise_1mhz = float(phase_noise_dbc(sum(free.values()), carrier)[0])
    white_total = sum(white for white, _ in model["sources"].values())

    # output spectra by source at the worst ratio, averaged over its edges
    output = worst * f_ref
    _, shaped_pulse = injection_shaping(grid, betas[worst], 1 / f_ref)
    ring_spectra = every_edge(models[chosen["model"]], grid, betas[worst], worst, 1 / f_ref)
    spectra = {kind: phase_noise_dbc(np.maximum(density, 1e-300), output).tolist()
               for kind, density in ring_spectra.items()}
    spectra[PULSER] = phase_noise_dbc(np.maximum(shaped_pulse * pulse_timing, 1e-300), output).tolist()
    spectra["total"] = phase_noise_dbc(sum(ring_spectra.values()) + shaped_pulse * pulse_timing, output).tolist()
    spectra["free-running ring"] = phase_noise_dbc(sum(free_running(models[chosen["model"]], grid).values()),
                                                   output).tolist()

    windows = [window for _, window, _ in pulse["edges"].values()]
    edges = pulse["edges"]
    found = {
        "jitter_ps": totals[worst],
        "jitter_random_ps": chosen["random"] * 1e12,
        "jitter_dither_ps": dithers[worst],
        "jitter_ring_ps": chosen["ring"] * 1e12,
        "jitter_pulser_ps": chosen["pulser"] * 1e12,
        "jitter_worst_edge_ps": chosen["worst_edge"] * 1e12,
        "jitter_worst_edge": chosen["worst_edge_index"],
        "jitter_injected_edge_ps": chosen["injected_edge"] * 1e12,
        "jitter_ratio": worst,
        "jitter_beta": betas[worst],
        "jitter_best_ps": min(totals.values()),
        "jitter_within_cycle_ps": float(np.sqrt(white_total / f_ref / 2)) * 1e12,
        "ring_noise_1mhz_dbc": noise_1mhz,
        "ring_fom_dbc": figure_of_merit(noise_1mhz, carrier, OFFSET, model["power"]),
        "ring_freq_ghz": carrier * 1e-9,
        "ring_power_mw": model["power"] * 1e3,
        "isf_kicks": len(isf["labels"]),
        "isf_residual_fs": isf["residual"] * 1e15,
        "isf_kick_share_pct": 100 * KICK_CHARGE / isf["node_charge"],
        "isf_linearity_pct": 100 * isf["linearity"],
        "isf_mean_s_per_c": float(np.mean(isf["h"])),
        "pulse_rms_fs": pulse_rms(pulse_spectrum_of, f_ref) * 1e15,
        "pulse_window_min_ps": min(windows) * 1e12,
        "pulse_window_max_ps": max(windows) * 1e12,
        "pulse_edges_width_ps": (edges["pulse fall"][0] - edges["pulse rise"][0]) * 1e12,
    }
    for scale, (n, entry) in raised.items():
        found[f"jitter_random_flicker{scale:g}_ps"] = entry["random"] * 1e12
        found[f"jitter_random_flicker{scale:g}_ratio"] = n
    for n in measured:
        found[f"isf_band_n{n}"], found[f"isf_fine_n{n}"] = used[n]
        free_n = free_running(models[n], np.array([OFFSET]))
        noise_n = float(phase_noise_dbc(sum(free_n.values()), 1 / models[n]["period"])[0])
        found[f"ring_fom_dbc_n{n}"] = figure_of_merit(noise_n, 1 / models[n]["period"], OFFSET, models[n]["power"])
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
    found["by_ratio"] = {n: {"total": totals[n], "random": entry["random"] * 1e12, "ring": entry["ring"] * 1e12,
                             "pulser": entry["pulser"] * 1e12, "dither": dithers[n], "beta": betas[n]}
                         for n, entry in parts.items()}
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
    run.add_argument("--measured", type=int, nargs="+", default=list(MEASURED), help="ratios whose ring is measured")
    run.add_argument("--flicker", default="", help="flicker scales for the raised figures, as 10,100")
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
        scales = [float(part) for part in args.flicker.split(",") if part.strip()]
        found = figures(setup, _ratio_values(args.beta, "beta"), _ratio_values(args.dither_ps, "dither"),
                        measured=tuple(args.measured), flicker_scales=scales)
    except (spice.SimulationError, ValueError) as error:
        print(f"saplock jitter: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.6g}")
    for ratio, parts in found["by_ratio"].items():
        print(f"jitter_n{ratio}_ps = {parts['total']:.6g}")
        print(f"jitter_random_n{ratio}_ps = {parts['random']:.6g}")
    if args.spectra:
        command = "python3 -m saplock.jitter " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(args.spectra).write_text(json.dumps(spectra_record(found, setup.folder, command), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
