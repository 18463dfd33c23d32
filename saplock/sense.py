# ------------------------------------------------------------------------------
# sense.py    correction sensor bench against the injection sweep
# ------------------------------------------------------------------------------

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from saplock import measure, ring, spice

BENCH = "corr_sense"
BLOCK = spice.SPICE / "corr_sense.sp"
BAND_BITS = 7
FINE_BITS = 8
FINE = 128
F_REF = 250e6
RATIO = 18
TARGET = RATIO * F_REF
BAND_GUESS = 20
BAND_PROBE = 12              # second band of the secant search

# Band and period slope (s a band code) found at each corner at N = 18; one free run then settles the band,
# and the secant search is kept for any other corner or ratio.
BAND_START = {
    "typical": (23, 3.4e-12),
    "slow":    (4,  5.8e-12),
    "fast":    (59, 1.9e-12),
}

EDGE = 20e-12
T_RELEASE = 2.0e-9
T_RESTART = 2.5e-9
REF_HIGH = 0.5e-9
REF_TO_PULSE = 50e-12        # first guess, replaced by the lag each run measures
SPACING = 6                  # ring periods between pulses
FREE_STOP = 5.5e-9
STEP = 2e-12
RETRY_STEP = 1e-12           # a run stopped by the time step is made once more on this largest step

# The latch decides in the reference's high half and is reset at its fall. The limit leaves the decision
# complete by 150 ps after the pulse, a third of the shortest high half in any bench (0.5 ns), and a decision
# that takes longer has regenerated from a few millivolts, as the drained inputs of a 124 ps window did.
DECISION_LIMIT = 150e-12

CYCLE_POINTS = 9
NEAR_OFFSETS = (-8, -5, -3, -2, -1, 0, 1, 2, 3, 5, 8, 11)  # ps from the rough neutral point
# With every wire doubled at slow the zero lay 8.5 ps late at N = 18, past a close sweep that ended at 5 ps.

SIGMA_VT = 0.02
DEVICE = re.compile(r"(?im)^(N\S+\s.*?)(\s*;.*)?$")
SUBCIRCUIT = re.compile(r"(?ims)^\.subckt\s+corr_sense\b.*?^\.ends\b[^\n]*\n?")


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def code_bits(code, bits):
    """Bits of code, least significant first."""
    if isinstance(code, (bool, str)) or not float(code).is_integer() or not 0 <= int(code) < 2**bits:
        raise ValueError(f"code {code!r} is not an integer of {bits} bits")
    return [(int(code) >> bit) & 1 for bit in range(bits)]


def reference_source(rises, vdd, edge=EDGE, high=REF_HIGH):
    """Vsrc_ref, the inverse of the reference, which rises at each time in rises and stays high for high."""
    rises = sorted(float(rise) for rise in rises)
    if any(later - earlier < high + 2 * edge for earlier, later in zip(rises, rises[1:])):
        raise ValueError("reference edges closer than their high time")
    if rises and rises[0] < edge:
        raise ValueError("the first reference edge comes before time zero")
    points = [(0.0, vdd)]
    for rise in rises:
        points += [(rise - edge / 2, vdd), (rise + edge / 2, 0.0),
                   (rise + high - edge / 2, 0.0), (rise + high + edge / 2, vdd)]
    return "Vsrc_ref src_ref 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def stimulus(band, fine, rises, stop, vdd, sensed=True, step=STEP):
    lines = [f".param band{bit}={value}" for bit, value in enumerate(code_bits(band, BAND_BITS))]
    lines += [f".param fine{bit}={value}" for bit, value in enumerate(code_bits(fine, FINE_BITS))]
    lines += [f".param t_stop={stop:.6g} t_step={step:.3g} sensed={int(bool(sensed))}",
              reference_source(rises, vdd)]
    return "\n".join(lines) + "\n"


def with_offsets(text, seed, sigma=SIGMA_VT):
    """The block netlist with a delvtrand drawn for every transistor, in the order they appear."""
    devices = DEVICE.findall(text)
    if not devices:
        raise ValueError("the block netlist holds no transistors")
    draws = iter(np.random.default_rng(seed).normal(0.0, sigma, len(devices)))
    return DEVICE.sub(lambda match: f"{match[1]} delvtrand={next(draws):.6f}{match[2] or ''}", text)


def without_block(text):
    """A cell netlist without its own corr_sense, so the bench's copy (nominal or offset) is the only one."""
    return SUBCIRCUIT.sub("", text)


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def pulse_edges(time, pulse, level):
    up, down = measure.crossings(time, pulse, level, "rise"), measure.crossings(time, pulse, level, "fall")
    if up.size == 0 or up.size != down.size or np.any(down < up):
        raise spice.SimulationError(f"the pulse line shows {up.size} rises and {down.size} falls, not whole pulses")
    return up, down


def decisions(time, lead, up, down, vdd, settle=400e-12, stop=None):
    """lead after each pulse, read from its fall plus settle up to the next pulse; it must hold one full level.
    The logic takes lead at the next reference edge, so settle is generous; lead_settle_ps gives the real time."""
    ends = np.append(np.asarray(up, float)[1:] - 20e-12, stop if stop is not None else np.asarray(time, float)[-1])
    return ring.sense_decisions(time, lead, down, ends, vdd, settle)


def decision_times(time, lead, falls, level):
    """Time (s) from the latest pulse fall to each crossing of level by lead after the first fall, with the
    crossings' directions (1 rising, 0 falling)."""
    time, lead, falls = np.asarray(time, float), np.asarray(lead, float), np.sort(np.asarray(falls, float))
    if time.ndim != 1 or time.shape != lead.shape or time.size < 2 or falls.size == 0:
        raise ValueError("decision times need one lead waveform and at least one pulse fall")
    if not np.all(np.isfinite(lead)) or not np.all(np.isfinite(falls)):
        raise ValueError("lead or the pulse falls hold NaN or infinite values")
    turns = [(crossing, int(edge == "rise")) for edge in ("rise", "fall")
             for crossing in measure.crossings(time, lead, level, edge)]
    turns = sorted(turn for turn in turns if turn[0] > falls[0])
    crossings = np.array([turn[0] for turn in turns])
    directions = np.array([turn[1] for turn in turns], dtype=int)
    return crossings - falls[np.searchsorted(falls, crossings) - 1], directions


def decision_figure(times, directions, limit=DECISION_LIMIT):
    """Worst decision time (s) and whether it meets limit. lead must have turned both ways, so that the
    latch is seen deciding each sign."""
    times, directions = np.asarray(times, float), np.asarray(directions)
    if times.ndim != 1 or times.shape != directions.shape or not np.all(np.isfinite(times)):
        raise ValueError("decision times and directions must be equal lists of finite numbers")
    if not ({0, 1} <= set(directions.tolist())) or not set(directions.tolist()) <= {0, 1}:
        raise ValueError("lead must turn both ways for a decision time")
    if np.any(times <= 0) or not limit > 0:
        raise ValueError("decision times and the limit must be positive")
    worst, _ = measure.worst(times)
    return float(worst), bool(worst <= limit)


def stable_points(delays, shifts, period):
    """Delays (s) at which the shift crosses zero upward, around the cycle."""
    delays, shifts = _pairs(delays, shifts)
    order = np.argsort(delays)
    delays, shifts = delays[order], shifts[order]
    wrapped_d, wrapped_s = np.append(delays, delays[0] + period), np.append(shifts, shifts[0])
    points = []
    for k in range(delays.size):
        if wrapped_s[k] < 0 <= wrapped_s[k + 1]:
            gap = wrapped_d[k + 1] - wrapped_d[k]
            points.append((wrapped_d[k] - wrapped_s[k] * gap / (wrapped_s[k + 1] - wrapped_s[k])) % period)
    return np.array(points)


def centred(delays, where, period):
    """Delays as offsets from where, wrapped into half a period either side."""
    return (np.asarray(delays, float) - where + period / 2) % period - period / 2


def tap_p_neutral(delays, shifts, period):
    """The stable point nearest the tap_p rise, that is nearest zero delay; the other lies half a cycle away."""
    points = stable_points(delays, shifts, period)
    if points.size == 0:
        raise ValueError("the correction never turns upward through zero, so there is no stable point")
    offsets = centred(points, 0.0, period)
    best = int(np.argmin(np.abs(offsets)))
    if abs(offsets[best]) > period / 4:
        raise ValueError(f"no stable point within a quarter cycle of the tap_p rise (nearest at {offsets[best]:.4g} s)")
    return float(offsets[best])


def fitted_neutral(delays, shifts, rough, period, span):
    """Zero (s) of a line fitted to the shifts within span of a rough neutral point, which averages out the
    scatter of single shift readings."""
    delays, shifts = _pairs(delays, shifts)
    offset = centred(delays, rough, period)
    near = np.abs(offset) <= span
    if near.sum() < 4 or np.ptp(offset[near]) <= 0:
        raise ValueError(f"{near.sum()} points within {span:.3g} s of the neutral point, 4 are needed")
    slope, intercept = np.polyfit(offset[near], shifts[near], 1)
    if not slope > 0:
        raise ValueError("the correction does not rise through the neutral point")
    return rough - intercept / slope


def decision_zero(delays, leads, neutral, period, reach=None):
    """Delay (s) at which lead turns from 1 to 0 as the pulse comes later, nearest neutral; midway between the
    two points either side. reach limits the points to that far from neutral."""
    delays, leads = _pairs(delays, leads)
    if np.any((leads != 0) & (leads != 1)):
        raise ValueError("lead decisions must be 0 or 1")
    offset = centred(delays, neutral, period)
    keep = np.abs(offset) <= (reach if reach is not None else period / 2)
    offset, leads = offset[keep], leads[keep]
    order = np.argsort(offset)
    offset, leads = offset[order], leads[order]
    turns = [(offset[k] + offset[k + 1]) / 2 for k in range(offset.size - 1) if leads[k] == 1 and leads[k + 1] == 0]
    if not turns:
        raise ValueError("lead never turns from 1 to 0 near the neutral point")
    return neutral + min(turns, key=abs)


def analog_zero(delays, differences, neutral, period, reach):
    """Delay (s) at which the integrated b - a turns from negative to positive, nearest neutral."""
    delays, differences = _pairs(delays, differences)
    offset = centred(delays, neutral, period)
    keep = np.abs(offset) <= reach
    order = np.argsort(offset[keep])
    offset, differences = offset[keep][order], differences[keep][order]
    turns = []
    for k in range(offset.size - 1):
        if differences[k] < 0 <= differences[k + 1]:
            gap = offset[k + 1] - offset[k]
            turns.append(offset[k] - differences[k] * gap / (differences[k + 1] - differences[k]))
    if not turns:
        raise ValueError("b - a never turns upward near the neutral point")
    return neutral + min(turns, key=abs)


def sign_errors(delays, shifts, leads, neutral, zero, period):
    """Points between the two correction peaks around neutral whose lead disagrees with the correction
    (lead must be 1 where the pulse pulls the ring earlier), leaving out the points between neutral and zero."""
    delays, shifts = _pairs(delays, shifts)
    _, leads = _pairs(delays, leads)
    offset = centred(delays, neutral, period)
    order = np.argsort(offset)
    offset, shifts, leads = offset[order], shifts[order], leads[order]
    early = np.flatnonzero(offset < 0)
    late = np.flatnonzero(offset > 0)
    if early.size == 0 or late.size == 0:
        raise ValueError("points are needed on both sides of the neutral point")
    low = early[np.argmin(shifts[early])]
    high = late[np.argmax(shifts[late])]
    skew = zero - neutral
    errors, span = 0, 0
    for k in range(low, high + 1):
        if min(0.0, skew) <= offset[k] <= max(0.0, skew):
            continue
        span += 1
        errors += int(leads[k] != int(shifts[k] < 0))
    return errors, span, offset[low], offset[high]


def second_point(delays, shifts, leads, neutral, period, reach):
    """lead on the early and late side of the stable point half a cycle from neutral, where it is found."""
    points = stable_points(delays, shifts, period)
    other = [p for p in points if abs(centred(p, neutral, period)) > period / 4]
    if not other:
        return None
    where = min(other, key=lambda p: abs(abs(centred(p, neutral, period)) - period / 2))
    offset = centred(delays, where, period)
    early = np.asarray(leads)[(offset < 0) & (offset > -reach)]
    late = np.asarray(leads)[(offset > 0) & (offset < reach)]
    return {"delay": float(where), "early_leads": early.tolist(), "late_leads": late.tolist()}


def nearest_band(band, period, slope, target=TARGET):
    """The band code whose period is nearest 1/target, a step of slope (s a code) from band at period."""
    if not slope > 0 or not period > 0:
        raise ValueError("period and slope must be positive")
    return int(min(2**BAND_BITS - 1, max(0, round(band + (1 / target - period) / slope))))


def near_points(neutral, period, offsets=NEAR_OFFSETS, unit=1e-12):
    """Pulse positions (fractions of the cycle) at offsets around a rough neutral point, and the reach
    (s) that the figures may use, half the outer step beyond the last point."""
    offsets = sorted(float(x) for x in offsets)
    if len(offsets) < 4 or len(set(offsets)) != len(offsets) or offsets[0] >= 0 or offsets[-1] <= 0:
        raise ValueError("at least four distinct offsets are needed on both sides of the neutral point")
    reach = (max(-offsets[0], offsets[-1]) + 0.5) * unit
    return [(neutral + x * unit) / period for x in offsets], reach


def _pairs(first, second):
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise ValueError("two equal lists of at least two numbers are needed")
    if not np.all(np.isfinite(first)) or not np.all(np.isfinite(second)):
        raise ValueError("the lists hold NaN or infinite values")
    return first, second


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    """Runs of the sensor bench at one corner, with the sensor netlist of this bench (nominal or offset)."""

    def __init__(self, setup, seed=None, block=BLOCK, ratio=RATIO):
        if isinstance(ratio, bool) or ratio not in range(12, 19):
            raise ValueError(f"the ratio must be a whole number from 12 to 18, not {ratio!r}")
        self.setup = setup
        self.ratio = ratio
        self.target = ratio * F_REF
        self.vdd = setup.params.get("vdd", 0.7)
        self.level = self.vdd / 2
        self.runs = {}
        text = Path(block).read_text()
        if not SUBCIRCUIT.search(text):
            raise spice.SimulationError(f"{block} holds no corr_sense subcircuit")
        if seed is not None:
            text = with_offsets(text, seed)
        self.netlist = Path(setup.folder) / (f"cells_seed{seed}.spice" if seed is not None else "cells_sense.spice")
        self.netlist.write_text(without_block(setup.netlist.read_text()) + "\n" + text + "\n")
        self.cells = spice.Setup(setup.corner, setup.header, self.netlist, setup.folder, setup.under_signoff,
                                 setup.params)

    def run(self, name, band, rises, stop, sensed=True):
        text = stimulus(band, FINE, rises, stop, self.vdd, sensed)
        try:
            return spice.run_bench(self.cells, BENCH, name, text, parents=["ring"]).waves()
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
        # the fast corners' latch edges can stop the step control, as on the ring bench
        text = stimulus(band, FINE, rises, stop, self.vdd, sensed, step=RETRY_STEP)
        return spice.run_bench(self.cells, BENCH, f"{name}_retry", text, parents=["ring"]).waves()

    def free(self, band, name, sensed=True):
        """Period (s) and tap_p rises of the free-running ring, with no reference edges. A band already run
        is not run again."""
        if (band, sensed) in self.runs:
            return self.runs[band, sensed]
        waves = self.run(name, band, [], FREE_STOP, sensed)
        rises = measure.crossings(waves["time"], waves["v(tap_p)"], self.level, "rise")
        rises = rises[rises > T_RELEASE + 1.2e-9]
        self.runs[band, sensed] = 1 / measure.frequency(rises), rises
        return self.runs[band, sensed]

    def band(self, name):
        """The band nearest the ratio's frequency at the middle fine code: one step from the corner's known
        band and slope at N = 18, or a secant on period against band at any other corner or ratio."""
        if self.setup.corner in BAND_START and self.ratio == RATIO:
            guess, slope = BAND_START[self.setup.corner]
            period, _ = self.free(guess, f"{name}_band{guess}")
            return nearest_band(guess, period, slope, self.target)
        first, _ = self.free(BAND_GUESS, f"{name}_band{BAND_GUESS}")
        probe = BAND_GUESS + BAND_PROBE if first < 1 / self.target else BAND_GUESS - BAND_PROBE
        second, _ = self.free(probe, f"{name}_band{probe}")
        slope = (second - first) / (probe - BAND_GUESS)
        if not slope > 0:
            raise spice.SimulationError(f"the period does not grow with the band ({first:.4g} s, {second:.4g} s)")
        return int(min(2**BAND_BITS - 1, max(0, round(BAND_GUESS + (1 / self.target - first) / slope))))

    def sweep(self, name, band, first, period, fractions, lag, expected=None):
        """One pulse a fraction of the cycle after a tap_p rise, SPACING periods apart; delay, shift, lead,
        b - a at each pulse end, the measured source-to-pulse lag and the sensor's supply current."""
        centres, moved = [], 0.0
        for k, fraction in enumerate(fractions):
            centres.append(first + (k * SPACING + fraction % 1) * period + moved)
            moved += expected(fraction % 1) if expected else 0.0
        sources = [centre - lag for centre in centres]
        stop = centres[-1] + (SPACING + 1) * period
        waves = self.run(name, band, sources, stop)
        time = waves["time"]
        up, down = pulse_edges(time, waves["v(pulse)"], self.level)
        if up.size != len(sources):
            raise spice.SimulationError(f"{name}: {up.size} pulses for {len(sources)} reference edges")
        delays, shifts = ring.injection_shifts(time, waves["v(tap_p)"], waves["v(pulse)"], self.level, period)
        leads = decisions(time, waves["v(lead)"], up, down, self.vdd)
        difference = np.interp(down, time, waves["v(xsense.b)"] - waves["v(xsense.a)"])
        settle, directions = decision_times(time, waves["v(lead)"], down, self.level)
        return {"settle": settle, "directions": directions,
                "delays": delays, "shifts": shifts, "leads": leads, "difference": difference,
                "lag": float(np.mean((up + down) / 2 - np.array(sources))), "width": float(np.mean(down - up)),
                "waves": waves, "up": up, "down": down, "stop": stop}


def hold_band(rising, falling, neutral, period, reach):
    """The flip of lead in a sweep of falling delays and its distance from the flip in rising delays, the band
    over which the sensor holds its last decision (positive when it holds)."""
    try:
        up = decision_zero(rising["delays"], rising["leads"], neutral, period, reach)
        down = decision_zero(falling["delays"], falling["leads"], neutral, period, reach)
    except ValueError as error:
        raise spice.SimulationError(f"hold band: {error}") from None
    return {"sense_zero_falling_ps": down * 1e12, "sense_hysteresis_ps": (up - down) * 1e12}


def seed_spread(skews, nominal, seeds=None):
    """Mean, spread and worst of the seed skews (ps); the worst is the one farthest from the nominal skew,
    named by its number in seeds (its place in skews when not given)."""
    skews = np.asarray(skews, float)
    if skews.ndim != 1 or skews.size == 0 or not np.all(np.isfinite(skews)) or not np.isfinite(nominal):
        raise ValueError("seed skews must be a list of finite numbers")
    seeds = list(range(skews.size)) if seeds is None else list(seeds)
    if len(seeds) != skews.size:
        raise ValueError("one seed number is needed for each skew")
    _, index = measure.worst(np.abs(skews - nominal))
    return {"seed_skew_mean_ps": float(np.mean(skews)),
            "seed_skew_sd_ps": float(np.std(skews, ddof=1)) if skews.size > 1 else 0.0,
            "seed_skew_min_ps": float(np.min(skews)), "seed_skew_max_ps": float(np.max(skews)),
            "seed_skew_worst_ps": float(skews[index]), "seed_worst": int(seeds[index]),
            "seed_from_nominal_ps": float(skews[index] - nominal)}


def sensor_power(waves, up, down, vdd, quiet, f_ref=F_REF):
    """Sensor power (W) at f_ref: the charge each pulse draws above the quiet current, once a reference cycle,
    plus the quiet current, which is read in the window quiet before the first pulse."""
    time, current = waves["time"], waves["i(vsense)"]
    idle = measure.power(time, current, vdd, *quiet) / vdd
    start, stop = up[0] - 50e-12, up[-1] - 50e-12
    busy = measure.power(time, current, vdd, start, stop) / vdd
    per_pulse = (busy - idle) * (stop - start) / (up.size - 1)
    return vdd * (idle + per_pulse * f_ref), vdd * idle


def figures(points, period, reach, fit=6e-12, decided=None):
    """Sensor figures from sweeps. The neutral point comes from the shifts of every sweep in points; the
    decisions and b - a come from the sweeps in decided only (all of points when not given), because a
    sweep on another sensor netlist still gives the ring's shifts but not this sensor's decisions."""
    decided = points if decided is None else decided
    delays = np.concatenate([p["delays"] for p in points])
    shifts = np.concatenate([p["shifts"] for p in points])
    own = np.concatenate([p["delays"] for p in decided])
    own_shifts = np.concatenate([p["shifts"] for p in decided])
    leads = np.concatenate([p["leads"] for p in decided])
    difference = np.concatenate([p["difference"] for p in decided])
    try:
        neutral = fitted_neutral(delays, shifts, tap_p_neutral(delays, shifts, period), period, fit)
        zero = decision_zero(own, leads, neutral, period, reach)
        analog = analog_zero(own, difference, neutral, period, reach)
        errors, span, early, late = sign_errors(own, own_shifts, leads, neutral, zero, period)
    except ValueError as error:
        raise spice.SimulationError(f"sensor figures: {error}") from None
    near = np.abs(centred(own, neutral, period)) <= reach
    slope = np.polyfit(centred(own[near], neutral, period), difference[near], 1)[0]
    result = {
        "neutral_ps": neutral * 1e12,
        "sense_zero_ps": zero * 1e12,
        "sense_skew_ps": (zero - neutral) * 1e12,
        "analog_zero_ps": analog * 1e12,
        "analog_skew_ps": (analog - neutral) * 1e12,
        "sense_gain_mv_per_ps": slope * 1e-9,
        "sign_errors": errors,
        "sign_points": span,
        "early_peak_ps": early * 1e12,
        "late_peak_ps": late * 1e12,
    }
    other = second_point(own, own_shifts, leads, neutral, period, reach=0.15 * period)
    if other:
        result["second_point_ps"] = other["delay"] * 1e12
        result["second_early_leads"] = "".join(str(v) for v in other["early_leads"]) or "-"
        result["second_late_leads"] = "".join(str(v) for v in other["late_leads"]) or "-"
    return result, (own, own_shifts, leads, difference)


def decision_report(sweeps, limit=DECISION_LIMIT):
    """lead_settle_ps, the worst decision time over the sweeps, with its limit and verdict."""
    try:
        worst, met = decision_figure(np.concatenate([sweep["settle"] for sweep in sweeps]),
                                     np.concatenate([sweep["directions"] for sweep in sweeps]), limit)
    except ValueError as error:
        raise spice.SimulationError(f"decision time: {error}") from None
    return {"lead_settle_ps": worst * 1e12, "lead_settle_limit_ps": limit * 1e12, "lead_settle_met": int(met)}


def characterize(setup, seeds=0, points=CYCLE_POINTS, offsets=NEAR_OFFSETS, block=BLOCK, bare=False,
                 report=None, ratio=RATIO):
    """Figures of the nominal sensor, then of each offset seed (seeds 0 to seeds - 1, or those listed);
    report, where given, receives each group of figures as soon as it is known."""
    report = report or (lambda figures: None)
    began = _cpu()
    bench = Bench(setup, block=block, ratio=ratio)
    name = setup.corner if ratio == RATIO else f"{setup.corner}_n{ratio}"
    band = bench.band(name)
    period, rises = bench.free(band, f"{name}_free")
    first = rises[0] + 3 * period

    # whole cycle, then around the tap_p neutral point
    coarse = bench.sweep(f"{name}_cycle", band, first, period, [k / points for k in range(points)], REF_TO_PULSE)
    try:
        neutral = tap_p_neutral(coarse["delays"], coarse["shifts"], period)
    except ValueError as error:
        # the decision time needs no neutral point, so it is given before the run stops
        report(decision_report([coarse]))
        raise spice.SimulationError(f"{name}_cycle: {error}") from None
    order = np.argsort(coarse["delays"])
    cycle = np.concatenate([coarse["delays"][order] - period, coarse["delays"][order],
                            coarse["delays"][order] + period]) / period
    curve = np.tile(coarse["shifts"][order], 3)
    near, reach = near_points(neutral, period, offsets)

    def expected(x):
        return np.interp(x, cycle, curve)

    close = bench.sweep(f"{name}_neutral", band, first, period, near, coarse["lag"], expected)
    falling = bench.sweep(f"{name}_falling", band, first, period, near[::-1], coarse["lag"], expected)
    decision = decision_report([coarse, close, falling])
    report(decision)
    result, _ = figures([coarse, close], period, reach)
    result.update(hold_band(close, falling, result["neutral_ps"] * 1e-12, period, reach))

    quiet = (T_RESTART + 0.3e-9, close["up"][0] - 0.1e-9)
    power, idle = sensor_power(close["waves"], close["up"], close["down"], bench.vdd, quiet)
    result.update({
        "band": band,
        "freq_ghz": 1e-9 / period,
        "pulse_width_ps": close["width"] * 1e12,
        **decision,
        "power_uw": power * 1e6,
        "idle_uw": idle * 1e6,
    })
    if bare:
        unloaded, _ = bench.free(band, f"{name}_bare", sensed=False)
        result["load_shift_pct"] = 100 * (unloaded / period - 1)
    result["cpu_s"] = _cpu() - began
    report(result)

    # offsets on the sensor only, each seed on the same ring and pulses
    skews, done, failed = [], [], []
    for seed in (range(seeds) if isinstance(seeds, int) else seeds):
        offset = Bench(setup, seed, block=block, ratio=ratio)
        run = offset.sweep(f"{name}_seed{seed}", band, first, period, near, coarse["lag"], expected)
        try:
            seeded, _ = figures([coarse, run], period, reach, decided=[run])
        except spice.SimulationError as error:
            failed.append(seed)
            report({f"seed{seed}_error": str(error)})
            continue
        skews.append(seeded["sense_skew_ps"])
        done.append(seed)
        figures_seed = {f"seed{seed}_skew_ps": seeded["sense_skew_ps"],
                        f"seed{seed}_analog_skew_ps": seeded["analog_skew_ps"],
                        f"seed{seed}_sign_errors": seeded["sign_errors"]}
        result.update(figures_seed)
        report(figures_seed)
    if skews:
        spread = seed_spread(skews, result["sense_skew_ps"], done)
        spread["cpu_s"] = _cpu() - began
        result.update(spread)
        report(spread)
    if failed:
        raise spice.SimulationError(f"seeds {failed} turn outside {reach * 1e12:.1f} ps of the neutral point")
    return result


# ------------------------------------------------------------------------------
# Decision time over the corners
# ------------------------------------------------------------------------------

DECISION_CORNERS = ("typical", "slow", "fast", "typical_wire2", "slow_wire2", "fast_wire2",
                    "ss_cold", "ff_hot", "ss_hot_fast_passives", "ff_cold_slow_passives",
                    "tt_passives_low", "tt_passives_high")
DECISION_RATIOS = (12, 18)


def decision_table(found, cases, limit=DECISION_LIMIT):
    """Each case's (corner, ratio) worst decision time (ps) against the limit, the slowest case and the misses.
    found maps a case to its lead_settle_ps, or to the error text of a run that gave none, which is a miss."""
    limit_ps = measure.number(limit, "decision limit") * 1e12
    if not limit_ps > 0:
        raise ValueError("the decision limit must be positive")
    if not cases:
        raise ValueError("no case to judge")
    rows = []
    for case in cases:
        if case not in found:
            raise ValueError(f"no decision time at {case[0]}, N = {case[1]}")
        value = found[case]
        if isinstance(value, str):
            rows.append({"case": case, "settle_ps": None, "met": False, "error": value})
            continue
        settle = measure.reading(value, f"the decision time at {case[0]}, N = {case[1]}")
        if not settle > 0:
            raise ValueError(f"the decision time at {case[0]}, N = {case[1]} must be positive")
        rows.append({"case": case, "settle_ps": settle, "met": settle <= limit_ps, "error": None})
    timed = [row for row in rows if row["settle_ps"] is not None]
    slowest = max(timed, key=lambda row: row["settle_ps"])["case"] if timed else None
    return {"rows": rows, "limit_ps": limit_ps, "slowest": slowest,
            "misses": [row["case"] for row in rows if not row["met"]]}


def decision_lines(table):
    """One printed line a case, then the slowest case and the count met."""
    lines = []
    for row in table["rows"]:
        corner, ratio = row["case"]
        if row["settle_ps"] is None:
            lines.append(f"{corner:<22} N = {ratio:<2}  no decision time: {row['error']}")
        else:
            lines.append(f"{corner:<22} N = {ratio:<2}  lead_settle_ps = {row['settle_ps']:6.1f}   "
                         f"limit {table['limit_ps']:g}   {'pass' if row['met'] else 'miss'}")
    met = len(table["rows"]) - len(table["misses"])
    slowest = f", slowest at {table['slowest'][0]}, N = {table['slowest'][1]}" if table["slowest"] else ""
    lines.append(f"{met} of {len(table['rows'])} cases within {table['limit_ps']:g} ps{slowest}")
    return lines


def decisions_main(argv=None):
    """The sensor bench at each corner and ratio given, judged on its decision time alone."""
    from concurrent.futures import ThreadPoolExecutor

    parser = argparse.ArgumentParser(prog="python3 -m saplock.sense decisions")
    parser.add_argument("--corner", action="append", help="a corner, repeated for several; all twelve by default")
    parser.add_argument("--ratio", type=int, action="append", help="a ratio, repeated; 12 and 18 by default")
    parser.add_argument("--folder", default="build/runs/sense_decisions", help="runs go to FOLDER/CORNER_nN")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    ratios = args.ratio or list(DECISION_RATIOS)
    if args.jobs < 1 or any(ratio not in range(12, 19) for ratio in ratios):
        parser.error("--jobs must be at least 1 and every --ratio 12 to 18")
    cases = [(corner, ratio) for corner in (args.corner or DECISION_CORNERS) for ratio in ratios]

    skews, stopped = {}, {}

    def bench(case):
        corner, ratio = case
        figures = {}
        setup = spice.setup(folder=f"{args.folder}/{corner}_n{ratio}", corner=corner)
        try:
            characterize(setup, ratio=ratio, report=figures.update)
        except (spice.SimulationError, ValueError) as error:
            # a run stopped after its decisions still gives its decision time
            if "lead_settle_ps" not in figures:
                return str(error)
            stopped[case] = str(error)
        if "sense_skew_ps" in figures:
            skews[case] = figures["sense_skew_ps"]
        return figures["lead_settle_ps"]

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = dict(zip(cases, pool.map(bench, cases)))
    table = decision_table(found, cases)
    print("\n".join(decision_lines(table)))
    # the skew is not judged here
    for case in cases:
        if case in skews:
            print(f"{case[0]:<22} N = {case[1]:<2}  sense_skew_ps = {skews[case]:6.2f}")
        if case in stopped:
            print(f"{case[0]:<22} N = {case[1]:<2}  stopped after its decisions: {stopped[case]}")
    if table["misses"]:
        raise SystemExit(1)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["decisions"]:
        return decisions_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m saplock.sense", description="correction sensor bench")
    parser.add_argument("corner", nargs="?", default=None)
    parser.add_argument("--folder", default=None, help="run folder, build/runs/CORNER when not given")
    parser.add_argument("--seeds", type=int, default=0, help="threshold offset seeds on the sensor, 0 to N-1")
    parser.add_argument("--block", default=str(BLOCK), help="sensor netlist, spice/corr_sense.sp when not given")
    parser.add_argument("--bare", action="store_true", help="also run the ring without the sensor for its load")
    parser.add_argument("--ratio", type=int, default=RATIO, help="N of the ring frequency, 18 when not given")
    args = parser.parse_args(argv)
    if args.seeds < 0:
        parser.error("--seeds must not be negative")
    if args.ratio not in range(12, 19):
        parser.error("--ratio must be 12 to 18")
    setup = spice.setup(folder=args.folder, corner=args.corner)

    def report(figures):
        for key, value in figures.items():
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)

    result = characterize(setup, seeds=args.seeds, block=args.block, bare=args.bare, report=report,
                          ratio=args.ratio)
    if not result["lead_settle_met"]:
        raise SystemExit(f"lead settles {result['lead_settle_ps']:.1f} ps after the pulse, over the "
                         f"{result['lead_settle_limit_ps']:.0f} ps limit")


if __name__ == "__main__":
    main()
