# ------------------------------------------------------------------------------
# lock.py    closed-loop lock run on transistors
# ------------------------------------------------------------------------------

import json
import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from saplock import cosim, measure, model, ring, settle, spice, timing
from saplock.timing import cpu_seconds

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 20e-12                # reference source edges
T_FIRST = 2e-9               # first reference edge
T_RESET = 0.5e-9             # rst_n rises between edges
RELEASE_EDGE = 6             # the pulse of this edge releases the ring
TRACK_EDGE = 22              # first tracking decision of the logic
STEP_EDGE = 12               # first edge after the start-up phase step, once the release offset is pulled in
FINE_NEAR = 1                # codes measured on each side of the lock code's estimate
FINE_TRIES = 3               # sets of codes measured until they bracket the target
# The resized ring's period still moves by up to 0.5 % for about 3 ns after its release at slow, so the code
# search and the residual runs read their windows from ring.RELEASE_LEAD after it
CODE_LEAD = ring.RELEASE_LEAD
# Periods over which the residual is read. The two halves of 24-period runs at a 1 ps step agreed to 0.0005%,
# against a residual limit of 0.1% and a fine LSB near 0.02%.
RESIDUAL_PERIODS = 12
RESIDUAL_LEAD = ring.RELEASE_LEAD
# The start code's period that the model takes for the step comparison. Read from 1 ns it was 0.025 % long at
# slow, which doubled the model's drift between pulses and gave a model_error_pct of 19.6 % against 12.3 %.
START_LEAD = ring.RELEASE_LEAD
PRESET_MIN = 2               # fine LSB between the preset and the lock code, at least
PRESET_MAX = 4               # and at most
FINAL_CYCLES = 10
# At a 3 ps step the start code ran 4.3 ps slow a reference period, against 2.0 ps at 2 ps, which moved the loop's
# rest from 5.4 to 12.5 ps late and its error_ps from 1.9 to 3.5 ps at typical.
MAX_STEP = 2e-12
TRACK_HOLD = 16              # cycles between release and the first tracking decision
# Settling runs tried in turn until the code dithers. At one fine LSB per 32 decisions a preset 3 LSB off takes
# about 100 cycles to reach its code.
SETTLE_CYCLES = (300, 600)
SETTLE_ARM = 4               # reference cycles from bias_en to ring_en in the settling run, the product's own
DITHER_WINDOW = 16           # cycles at the end of the settling run read as the dither
LOCKED_HOLD = 3              # cycles between release and its first tracking decision
# The transistor runs arm the ring with bias_en, where the settling run waits four cycles, since each reference
# cycle on transistors costs about a minute of CPU. Their release comes on the second edge, 3.9 ns after bias_en.
TRANSISTOR_ARM = 0
TRANSISTOR_RELEASE = TRANSISTOR_ARM + 2
# The transistor run started in lock takes a reference phase step on the first pulse after its release and runs 16
# periods past it, for the comparison with the model. Its final window is the last ten of those. In the model a 20 ps
# step closes to within 3 ps in six pulses at every corner, where a 30 ps step needed nine at the correction curve's
# slew, so the shorter step keeps the final window settled with five fewer transistor cycles.
# The model and the transistors differ most within four pulses of the step at every corner, so fewer pulses would
# read the same model_error_pct. The final window would then hold more of the step's tail, though. Cut short, the
# typical run of 809a37e reads an error_ps of 2.5, 3.4 and 7.2 ps over 15, 14 and 12 pulses, against 1.9 ps over 16.
STEP = 20e-12                # later reference edges, so the ring starts early of the new grid
STEP_LEAD = 1                # reference periods from the release to the step
STEP_CYCLES = 16             # reference periods compared with the model from the step on
STEP_EDGE_LOCKED = TRANSISTOR_RELEASE + STEP_LEAD
STEP_SKIP = 0.5e-9           # clk_out edges this soon after a reference edge are left out, the pulse moves them
LOCKED_EDGES = TRANSISTOR_RELEASE - 1 + STEP_LEAD + STEP_CYCLES    # reference periods of the run started in lock
DECAY_PULSES = 4             # pulses after the step whose ratios of successive errors give the decay
PULSE_GRID_SPREAD = 1e-12    # largest spread of the pulse centres against their reference edges
# The fine steps are ratios of the fine bank's capacitors, which every corner scales alike, so they are read at
# typical alone.
FINE_STEP_CORNER = "typical"
# The power window opens half a nanosecond after the releasing edge, once the release's own transient is over, and
# the run ends with it. In the 14 ns run of 809a37e at typical a window opening 0.3 to 4 ns after that edge read
# 3.4389 to 3.4392 mW, and the window one period later 3.4389 mW.
POWER_SETTLE = 0.5e-9
POWER_WINDOW = 1             # reference periods that the power is read over, each holding one pulse
# The power run also comes out of reset sooner and releases the ring 2.35 ns after bias_en, where the bias settles
# in 1.5 ns. The run started in lock keeps the longer start, since there this shift of the release moved the first
# error after the step by 0.13 ps and model_error_pct by 0.6% at typical.
POWER_FIRST = 1e-9
POWER_ARM = 2.5e-9
# Block groups of saplock.sp, each on its own ammeter, and how far their sum may stray from the supply (the tighter
# of the two). The ammeters carry the supply's whole current, so the sums differ only by rounding.
POWER_BLOCKS = ("drivers", "reference", "bias", "ring", "output", "divider", "detector", "sensor")
POWER_SUM_MW = 0.01
POWER_SUM_PCT = 1.0

BAND = [f"band{bit}" for bit in range(7)]
FINE = [f"fine{bit}" for bit in range(8)]
RATIO = [f"n{bit}" for bit in range(5)]
ENABLES = ["bias_en", "ring_en", "inj_en", "restart"]


GENERATOR = "saplock.lock.fit (python3 -m saplock lock)"


class LockError(RuntimeError):
    """The loop did not do what the lock run requires."""


class Progress:
    """Comment lines on stdout as a bench's main steps finish."""

    def __init__(self, title, total, write=None):
        self.title, self.total, self.count = title, total, 0
        self.write = write or (lambda line: (sys.stdout.write(line + "\n"), sys.stdout.flush()))
        self.guard = threading.Lock()

    def done(self, label, seconds):
        # The lines start with '# ' and hold no ' = ', so no reader of the log takes them for figures.
        with self.guard:
            self.count += 1
            self.write(f"# {self.title}: step {self.count} of {self.total} done ({label}, {seconds:.0f} s)")


def lock_steps(base):
    """Main steps of the lock bench at a corner of this base."""
    steps = ["fit", "divider counts", "settle", "residual", "step start", "locked", "step against model"]
    if base == FINE_STEP_CORNER:
        steps.append("fine steps")
    if base == "typical":
        steps.append("power")
    return steps


@dataclass
class Plan:
    """One lock run: ratio, codes, start-up phase step and length."""

    ratio: int
    band: int
    fine: int
    preset: int
    step: float
    cycles: int
    injection: bool = True


def check_ratio(ratio):
    if isinstance(ratio, bool) or not float(ratio).is_integer() or not 12 <= int(ratio) <= 18:
        raise SystemExit(f"saplock: ratio {ratio!r} is outside 12 to 18")
    return int(ratio)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def reference_edges(cycles, step=0.0, step_edge=STEP_EDGE, late_step=0.0, late_edge=None, first=T_FIRST,
                    arm=T_REF):
    """Rising reference edge times from first, the second arm after the first and the rest a period apart, shifted
    by step from step_edge on, and by late_step more from late_edge on."""
    edges = first + T_REF * np.arange(cycles + 1)
    edges[1:] -= T_REF - arm
    edges[step_edge - 1:] += step
    if late_edge is not None:
        edges[late_edge - 1:] += late_step
    return edges


def reference_pwl(rises, vdd, edge=EDGE):
    """A 50% square wave rising at each of rises, with real edges."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + T_REF / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


# ------------------------------------------------------------------------------
# Transistor deck
# ------------------------------------------------------------------------------

def stimulus(rises, vdd, stop, max_step=MAX_STEP):
    """stimulus.spice of bench/lock.sp: the reference source, the reset and the run length."""
    return "\n".join([
        f"* reference rises at {len(rises)} edges, reset released at {T_RESET * 1e9:.3g} ns",
        f".param tstop={stop:.9g} maxstep={max_step:.3g}",
        f"Vref ref_source 0 PWL({reference_pwl(rises, vdd)})",
        f"Vreset rst_n 0 PWL(0 0 {T_RESET:.6g} 0 {T_RESET + EDGE:.6g} {{vdd}})",
    ]) + "\n"


def transistor_run(setup, plan, name, hold, rises, stop=None):
    """bench/lock.sp with the logic preset to plan's codes, tracking after hold cycles, on these reference rises,
    to stop or one source edge past the last rise."""
    folder = Path(setup.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    compiled = cosim.build(folder, band=plan.band, fine=plan.preset, ratio=plan.ratio, hold=hold, arm=TRANSISTOR_ARM)
    compiled.replace(folder / "logic.vvp")
    vdd = setup.params.get("vdd", 0.7)
    # The run goes on one source edge past the last rise, so that a window that ends on it lies inside the waves.
    stop = rises[-1] + EDGE if stop is None else stop
    result = spice.run_bench(setup, "lock", name, stimulus(rises, vdd, stop, MAX_STEP),
                             parents=["ring", "saplock"], minutes=90)
    return result.waves()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def codes_at(time, lines, moments, level):
    """The code that inverted lines (least significant first) carry at each moment."""
    codes = np.zeros(len(moments), dtype=int)
    for bit, line in enumerate(lines):
        high = np.interp(moments, time, line) < level
        codes += high.astype(int) << bit
    return codes


def decisions_at(time, lead, moments, level):
    return (np.interp(moments, time, lead) > level).astype(int)


def tracking_proof(codes, leads, preset, target, track_from, final_from):
    """How far the fine code moved towards the lock code before the final window, and whether lead took both
    values there. A loop whose tracking is dead or reversed fails here even when injection alone holds lock."""
    toward = np.sign(target - preset)
    if toward == 0:
        raise LockError("the preset equals the lock code, so tracking cannot be shown")
    before = codes[:final_from]
    moved = int(np.max((before[track_from:] - preset) * toward)) if before[track_from:].size else 0
    both = set(leads[track_from:final_from].tolist()) == {0, 1}
    return moved, both


def locked_figures(waves, ratio, rises, window_from, vdd):
    """Figures of a transistor run started in lock: phase error and spur over the reference periods from
    window_from on, and the divider's count (ring edges between divided edges) in every one of them."""
    time, level = waves["time"], vdd / 2
    edges = measure.crossings(time, waves["v(clk_out)"], level, "rise")
    edges = edges[edges > rises[window_from]]
    cycles = len(rises) - 1 - window_from
    window = edges[edges > rises[-1] - (cycles + 0.5) * T_REF]
    figures = {
        "error_ps": measure.peak_error(window, F_REF, ratio, window[-1], cycles) * 1e12,
        "spur_dbc": measure.spur_dbc(window, F_REF, ratio),
        "locked_freq_ghz": measure.frequency(window) * 1e-9,
    }

    taps = measure.crossings(time, waves["v(xdut.tap_p)"], level, "rise")
    divided = measure.crossings(time, waves["v(xdut.div)"], level, "rise")
    divided = divided[divided > rises[window_from]]
    counts = [int(np.sum((taps > first) & (taps <= second))) for first, second in zip(divided[:-1], divided[1:])]
    if len(counts) < cycles - 1:
        raise LockError(f"{len(divided)} divided edges in a window of {cycles} reference periods")
    figures["count_errors"] = int(sum(count != ratio for count in counts))
    return figures


def pulse_lateness(time, tap, pulse, rises, first, count, ratio, neutral, level):
    """The ring's lateness (s) at the injection pulses of count reference edges from rises[first] on, as each edge
    arrives and after the pulse's correction, read as the injection bench reads its curve: each pulse's delay
    after the tap_p rise it follows, on a line through the rises before it, and its shift from the rises after it.
    The lateness is the neutral point (a delay in cycles) less that delay, so it holds no offset of the run's own.
    The pulses must follow the reference edges, within PULSE_GRID_SPREAD, so that the lateness is against the
    reference grid. Returns (arrival, corrected, pulse delay after the reference edge)."""
    time, tap, pulse, rises = (np.asarray(value, float) for value in (time, tap, pulse, rises))
    if not 0 <= first or first + count >= rises.size or count < 1:
        raise ValueError(f"{count} pulses from reference edge {first} do not fit {rises.size} reference edges")
    inside = (time > rises[first] - T_REF / 2) & (time < rises[first + count] - T_REF / 2)
    if inside.sum() < 10:
        raise ValueError("the waves do not cover the pulses read")
    period = T_REF / ratio
    try:
        delays, shifts = ring.injection_shifts(time[inside], tap[inside], pulse[inside], level, period)
    except spice.SimulationError as error:
        raise ValueError(str(error)) from None
    up = measure.crossings(time[inside], pulse[inside], level, "rise")
    down = measure.crossings(time[inside], pulse[inside], level, "fall")
    if delays.size != count or up.size != count:
        raise ValueError(f"{delays.size} pulses between reference edges {first} and {first + count}, {count} expected")
    lags = (up + down) / 2 - rises[first:first + count]
    if np.ptp(lags) > PULSE_GRID_SPREAD:
        raise ValueError(f"the pulses lag their reference edges by {lags.min() * 1e12:.2f} to {lags.max() * 1e12:.2f} ps, "
                         "so they do not follow the reference grid")
    arrival = (neutral * period - delays + period / 2) % period - period / 2
    return arrival, arrival + shifts, float(np.mean(lags))


def step_decay(errors, pulses=DECAY_PULSES):
    """The per-pulse decay of a step: the mean ratio of each error to the one before over the first pulses after
    the step (errors[1] / errors[0] to errors[pulses] / errors[pulses - 1]), 1 - beta in the linear range. Each
    error is taken against the last of the errors given, where the loop rests, because the start code's drift
    holds the ring a few ps off the neutral point and a ratio of errors that pass through zero tells nothing."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < pulses + 2 or pulses < 1:
        raise ValueError(f"the decay over {pulses} pulses needs {pulses + 2} errors, the last of them at rest")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the decay needs finite errors")
    head = errors[:pulses + 1] - errors[-1]
    if np.any(np.abs(head[:-1]) < 0.1e-12):
        raise ValueError("the decay needs errors at least 0.1 ps off the rest before the last pulse read")
    return float(np.mean(head[1:] / head[:-1]))


def _periods(edges, rises, ratio, first, cycles, skip, least):
    """(edge times, TIE) of the edges from skip after each of cycles reference edges from rises[first] on to the
    next one, against the grid through the reference edge after the last; ValueError for a period with fewer
    than least edges."""
    edges, rises = np.asarray(edges, float), np.asarray(rises, float)
    edges = edges[edges > rises[first]]
    tie = measure.time_interval_error(edges, F_REF, ratio, rises[first + cycles])
    found = []
    for k in range(first, first + cycles):
        inside = (edges > rises[k] + skip) & (edges < rises[k + 1])
        if inside.sum() < least:
            raise ValueError(f"{int(inside.sum())} edges in the reference period from {rises[k] * 1e9:.4g} ns")
        found.append((edges[inside], tie[inside]))
    return found


def agreement_pct(model, transistor, step):
    """100 * max |e_model - e_transistor| / |step| over the periods given."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.ndim != 1 or model.shape != transistor.shape or model.size == 0:
        raise ValueError("the model and the transistor run need the same number of periods")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistor)):
        raise ValueError("phase errors must be finite")
    if not (np.isfinite(step) and step != 0):
        raise ValueError("the step must be finite and not zero")
    return float(100 * np.max(np.abs(model - transistor)) / abs(step))


def model_step(parameters, ratio, band, start, scale=1.0, hold=LOCKED_HOLD, cycles=STEP_CYCLES, step=STEP):
    """The model's lateness (s) at the pulses of the transistor run started in lock, from the step on, as each
    edge arrives and after the pulse's correction: (arrival, corrected).

    The model starts at the pulse after the release, with the released edge's
    offset, the releasing pulse's correction and one period of the preset
    code's drift, and takes the step STEP_LEAD - 1 pulses later. Its integrator
    takes its first decision hold pulses after the release, as the logic does.
    scale multiplies the model's ring period at every code."""
    period = parameters.period(band, start) * scale
    released = parameters.release_offset + parameters.release_correction(period, ratio)
    first = STEP_LEAD - 1
    found = model.run(parameters, ratio, band, start, first + cycles, start_error=released + ratio * period - T_REF,
                      steps={first: step}, hold=hold - 1, scale=scale)
    return found["arrival"][first:], found["corrected"][first:]


def correction_proof(codes, decisions, preset, direction, track_from):
    """Whether the loop, started with its ring off on a known side, corrects with the right sign: the first decision
    after tracking starts has the expected value (0 when the ring is early or fast, direction +1), and how far the
    code then moves that way. Returns (moved, first decision right)."""
    codes, decisions = np.asarray(codes), np.asarray(decisions)
    if direction not in (1, -1):
        raise ValueError("direction must be +1 (code up, ring fast) or -1 (code down, ring slow)")
    if codes.shape != decisions.shape or not 0 <= track_from < codes.size:
        raise ValueError("codes and decisions must be equal lists that reach the first tracking cycle")
    moved = int(np.max((codes[track_from:] - preset) * direction))
    expected = 0 if direction == 1 else 1
    return moved, bool(decisions[track_from] == expected)


def dither(codes, window):
    """Centre (mean) and the two codes around it over the last window codes.

    The loop dithers between neighbouring codes, so the window must span at most
    three codes; a wider spread means the loop has not settled.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be a list of integers")
    if not 2 <= window <= codes.size:
        raise ValueError(f"a window of {window} codes does not fit {codes.size} codes")
    tail = codes[-window:]
    if int(tail.max()) - int(tail.min()) > 2:
        raise LockError(f"the fine code spans {tail.min()} to {tail.max()} over the last {window} cycles, "
                        "it has not settled to a dither")
    centre = float(tail.mean())
    low = int(np.floor(centre))
    return centre, (low, low + 1)


def equilibrium(centre, codes, frequencies, target):
    """Free-running error (%) at the dither centre, interpolated between the frequencies of its two codes,
    and the worse error of the two codes."""
    (low, high), (f_low, f_high) = codes, frequencies
    if high != low + 1 or not low <= centre <= high:
        raise ValueError(f"the centre {centre} does not lie between the codes {low} and {high}")
    if not (target > 0 and f_low > 0 and f_high > 0):
        raise ValueError("frequencies must be positive")
    errors = [100 * (f / target - 1) for f in (f_low, f_high)]
    at_centre = errors[0] + (errors[1] - errors[0]) * (centre - low)
    return at_centre, max(abs(error) for error in errors)


# ------------------------------------------------------------------------------
# Start-up plan of the settling run
# ------------------------------------------------------------------------------

START_ERROR = 45e-12         # least phase step at the start of tracking
START_REACH = 0.75           # share of the way to the unstable zero that a start-up step may go


class Curve:
    """The model's correction at one ratio and band, in seconds at the period of the band's lock code."""

    def __init__(self, parameters, ratio, band):
        self.p, self.ratio, self.band = parameters, int(ratio), int(band)
        self.code = lock_code(parameters, ratio, band)
        self.period = parameters.period(band, self.code)
        found = parameters.at_ratio(ratio)
        middle = found["delays"].size // 3
        self.delays = found["delays"][middle:2 * middle]
        self.shifts = found["shifts"][middle:2 * middle] * self.period
        self.neutral = found["neutral"]
        self.flip = parameters.sense_flip(self.period, ratio)

    def shift(self, delay):
        return self.p.correction_at(delay, self.ratio) * self.period

    def drift(self, code):
        """How much later (s) the free-running ring at this fine code ends each reference period."""
        return self.ratio * self.p.period(self.band, code) - T_REF


def lock_code(parameters, ratio, band):
    """The fine code at this band whose model period is nearest the reference period over the ratio."""
    return int(np.argmin([abs(ratio * parameters.period(band, fine) - T_REF) for fine in range(ring.FINES)]))


def _wrap(cycles):
    return (cycles + 0.5) % 1.0 - 0.5


def nearest_zero(curve):
    """Delay (cycles) of the upward zero of the correction nearest the neutral point."""
    delays, shifts = np.append(curve.delays, curve.delays[0] + 1), np.append(curve.shifts, curve.shifts[0])
    zeros = []
    for k in range(curve.delays.size):
        if shifts[k] < 0 <= shifts[k + 1]:
            share = -shifts[k] / (shifts[k + 1] - shifts[k])
            zeros.append(_wrap(delays[k] + share * (delays[k + 1] - delays[k])))
    if not zeros:
        raise LockError("the correction never turns upward through zero")
    zeros = np.array(zeros)
    zero = float(zeros[np.argmin(np.abs(_wrap(zeros - curve.neutral)))])
    if abs(_wrap(curve.neutral - zero)) * curve.period > 2e-12:
        raise LockError(f"the neutral point lies {abs(_wrap(curve.neutral - zero)) * curve.period * 1e12:.3g} ps "
                        "from the rising zero of the correction")
    return zero


def _around(curve, zero):
    offset = _wrap(curve.delays - zero)
    order = np.argsort(offset)
    return offset[order], curve.shifts[order]


def stable_side(curve):
    """Early (negative) and late (positive) peak of the correction around its neutral zero, as delays (cycles)
    from that zero: the stretch where the correction rises through it."""
    offset, shifts = _around(curve, nearest_zero(curve))
    early = late = low = high = 0.0
    for o, v in zip(offset[offset < 0][::-1], shifts[offset < 0][::-1]):
        if v > low:
            break
        low, early = v, o
    for o, v in zip(offset[offset > 0], shifts[offset > 0]):
        if v < high:
            break
        high, late = v, o
    if early == 0.0 or late == 0.0:
        raise LockError("the correction has no points on one side of its neutral point")
    return early, late


def unstable_zeros(curve):
    """Delays (cycles) from the neutral zero to the correction's next downward zero on each side (early negative,
    late positive)."""
    offset, shifts = _around(curve, nearest_zero(curve))
    early = late = None
    pairs = [(offset[k], offset[k + 1], shifts[k], shifts[k + 1]) for k in range(offset.size - 1)]
    pairs.append((offset[-1], offset[0] + 1, shifts[-1], shifts[0]))
    for left, right, a, b in pairs:
        if a > 0 >= b:
            where = _wrap(left + a / (a - b) * (right - left))
            if where < 0 and (early is None or where > early):
                early = where
            elif where > 0 and (late is None or where < late):
                late = where
    if early is None or late is None:
        raise LockError("the correction has no unstable zero on one side of its neutral point")
    return early, late


def held_point(curve, code):
    """Pulse delay (cycles) from the neutral zero at which the injection alone holds the ring at this fine code:
    where the correction cancels the drift, on the stable side."""
    zero = nearest_zero(curve)
    early, late = stable_side(curve)
    target = -curve.drift(code)
    offsets = np.linspace(early, late, 801)
    values = np.array([curve.shift(zero + offset) for offset in offsets])
    if not values.min() <= target <= values.max():
        raise LockError(f"fine code {code} drifts {-target * 1e12:.3g} ps a reference period, beyond the "
                        "correction's peak, so the injection cannot hold it")
    return float(np.interp(target, values, offsets))


def start_step(curve, preset=None, least=START_ERROR, reach=START_REACH):
    """Start-up reference phase step (s). A positive step makes the reference edges later, so the pulse lands
    later in the ring cycle and the ring edges are early of the reference.

    The pulse must land least from the sensor's flip, where the loop settles, so the first reference period
    after the step is that far off its final mean. It lands on the side of the neutral point whose unstable
    zero leaves more room, at most reach of the way to that zero, and where the correction outweighs the drift
    of the preset code (which holds the ring off neutral until tracking starts) towards that zero. The step
    runs from the point where the injection holds the preset code to the landing point."""
    if not least > 0 or not 0 < reach <= 1:
        raise ValueError("least must be positive and reach between 0 and 1")
    zero = nearest_zero(curve)
    flip = _wrap(curve.flip - zero)
    early, late = stable_side(curve)
    if not early < flip < late:
        raise LockError(f"the sensor's flip {flip * curve.period * 1e12:.3g} ps from neutral lies off the stable side "
                        f"of the curve, {early * curve.period * 1e12:.3g} to {late * curve.period * 1e12:.3g} ps")
    start = held_point(curve, preset) if preset is not None else 0.0
    moved = curve.drift(preset) if preset is not None else 0.0
    found = []
    for side, unstable in zip((-1, 1), unstable_zeros(curve)):
        land = flip + side * least / curve.period
        found.append((land / unstable, side, land, side * (curve.shift(zero + land) + moved)))
    found.sort()
    for share, side, land, restoring in found:
        if 0 < share <= reach and restoring > 0:
            return (land - start) * curve.period
    text = ", ".join(f"{'late' if side > 0 else 'early'} side {share * 100:.0f}% of the way to its unstable zero "
                     f"with {restoring * 1e12:.2g} ps of pull back" for share, side, land, restoring in found)
    raise LockError(f"no side has room to land a pulse {least * 1e12:.3g} ps from the flip: {text}")


def start_plans(curve, offset):
    """Presets offset LSB off the lock code with the start-up step for each, the slow side first, then the fast
    side; a side that leaves no landing point is left out."""
    plans, errors = [], []
    for preset in (curve.code + offset, curve.code - offset):
        if not 0 <= preset < ring.FINES:
            continue
        try:
            plans.append((preset, start_step(curve, preset)))
        except LockError as error:
            errors.append(f"preset {preset}: {error}")
    if not plans:
        raise LockError("; ".join(errors) or f"no preset {offset} LSB off {curve.code} fits the fine code")
    return plans


def start_plan(curve, offset):
    """The first of start_plans."""
    return start_plans(curve, offset)[0]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def lock_codes(setup, frequency, tuning=None):
    """Band and fine code whose free-running ring frequency is nearest the target, by a search on the ring bench,
    with the (fine code, Hz) points measured next to that code. The band is taken so that the target lies in the
    middle half of its fine range, which leaves the tracking loop room on both sides. The fine ends of the bands
    in tuning's points (ring.tuning) serve the search without a new run."""
    ends = ring.ends(setup)
    band = ring.band_for(ends, frequency)
    measured = tuned_ends(tuning) if tuning is not None else {}
    for _ in range(6):
        if band not in measured:
            periods = [ring.period_estimate(ends, band, 0), ring.period_estimate(ends, band, ring.FINES - 1)]
            measured[band] = ring.sweep(setup, [(band, 0), (band, ring.FINES - 1)], periods,
                                        f"{setup.corner}_band{band}", settle_periods=1.5, measure_periods=6,
                                        lead=CODE_LEAD)[0]
        fast_end, slow_end = measured[band]
        if frequency > fast_end:
            band -= max(1, int(round((frequency / fast_end - 1) / 0.01)))
        elif frequency < slow_end:
            band += max(1, int(round((1 - frequency / slow_end) / 0.01)))
        else:
            share = (1 / frequency - 1 / fast_end) / (1 / slow_end - 1 / fast_end)
            if share > 0.75 and band < ring.BANDS - 1 and band + 1 not in measured:
                band += 1
            elif share < 0.25 and band > 0 and band - 1 not in measured:
                band -= 1
            else:
                break
        band = min(ring.BANDS - 1, max(0, band))
    else:
        raise LockError(f"no band covers {frequency * 1e-9:.4g} GHz near band {band}")

    # fine code from the two ends, period taken linear in the code, then the codes around it until they bracket
    # the target, moved by the ends' slope from the nearest measured code
    estimate = int(round((1 / frequency - 1 / fast_end) / (1 / slow_end - 1 / fast_end) * (ring.FINES - 1)))
    slope = (slow_end - fast_end) / (ring.FINES - 1)
    near = {}
    for _ in range(FINE_TRIES):
        estimate = min(ring.FINES - 1 - FINE_NEAR, max(FINE_NEAR, estimate))
        codes = [fine for fine in range(estimate - FINE_NEAR, estimate + FINE_NEAR + 1) if fine not in near]
        if codes:
            found = ring.sweep(setup, [(band, fine) for fine in codes], [1 / frequency] * len(codes),
                               f"{setup.corner}_fine{estimate}", settle_periods=1.5,
                               measure_periods=RESIDUAL_PERIODS / 2, max_step=1e-12, lead=CODE_LEAD)[0]
            near.update(zip(codes, (float(hz) for hz in found)))
        best = min(near, key=lambda fine: abs(near[fine] - frequency))
        if min(near.values()) <= frequency <= max(near.values()) or best in (0, ring.FINES - 1):
            break
        estimate = best + int(round((frequency - near[best]) / slope))
    else:
        raise LockError(f"the fine codes measured at band {band} do not bracket {frequency * 1e-9:.6g} GHz")
    return band, best, sorted(near.items())


def residual_frequencies(setup, band, codes, frequency, name="residual"):
    """Free-running frequencies (Hz) on the tuning bench at these fine codes of one band, in one sweep at a 1 ps
    step over RESIDUAL_PERIODS periods each, the first from RESIDUAL_LEAD after the release and each of the others
    from two periods after its step."""
    found = ring.sweep(setup, [(band, code) for code in codes], [1 / frequency] * len(codes), f"{setup.corner}_{name}",
                       settle_periods=2, measure_periods=RESIDUAL_PERIODS, max_step=1e-12, lead=RESIDUAL_LEAD)[0]
    return [float(hz) for hz in found]


def free_running(setup, band, fine, frequency, max_step=1e-12, name="residual", lead=START_LEAD):
    """Free-running frequency (Hz) on the tuning bench at these codes, over RESIDUAL_PERIODS periods from two
    periods after lead past the release."""
    found = ring.sweep(setup, [(band, fine)], [1 / frequency], f"{setup.corner}_{name}",
                        settle_periods=2, measure_periods=RESIDUAL_PERIODS, max_step=max_step, lead=lead)[0]
    return float(found[0])


def interval_drift(edges, rises, ratio, first, cycles, skip=STEP_SKIP):
    """Mean drift (s) of the ring over a reference period, from the slope of its edges' TIE between pulses in
    cycles periods from rises[first] on; positive when the free-running ring is slow."""
    slopes = [np.polyfit(times, tie, 1)[0] for times, tie in _periods(edges, rises, ratio, first, cycles, skip, 3)]
    return float(np.mean(slopes) * T_REF)


def segment_errors(arrival, corrected, window=FINAL_CYCLES):
    """The settling run's phase error, as two arrays over its reference periods: the error just after each pulse's
    correction and just before the next pulse, both less the mean error of the last window periods. The ring
    drifts linearly between pulses, so a period's largest error is at one of its two ends."""
    arrival, corrected = np.asarray(arrival, float), np.asarray(corrected, float)
    if arrival.ndim != 1 or arrival.shape != corrected.shape or arrival.size < window + 1:
        raise ValueError(f"the run needs at least {window + 1} pulses, with an arrival and a correction for each")
    if not (np.all(np.isfinite(arrival)) and np.all(np.isfinite(corrected))):
        raise ValueError("the run holds pulses without a running ring")
    start, end = corrected[:-1], arrival[1:]
    final = (start[-window:] + end[-window:]).mean() / 2
    return start - final, end - final


def settling_figures(result, ratio, preset, target, window=DITHER_WINDOW):
    """Figures of the settling run in the model: phase error at the start (the first reference period after the
    start-up step) and over the last ten periods, the code's turns after its approach, and its dither."""
    released = int(result["released"])
    if released >= STEP_EDGE:
        raise LockError(f"the ring was released on edge {released}, not before the start-up step on edge {STEP_EDGE}")
    after, before = segment_errors(result["arrival"][released - 1:], result["corrected"][released - 1:])
    step = STEP_EDGE - released
    codes = np.asarray(result["fine"])
    tracked = codes[TRACK_EDGE - 1:]
    centre, pair = dither(tracked, window)
    moved, both = tracking_proof(codes, np.asarray(result["late"]), preset, target, TRACK_EDGE - 1, codes.size)
    return {
        "initial_error_ps": max(abs(after[step]), abs(before[step])) * 1e12,
        "settle_error_ps": float(np.max(np.abs(np.concatenate([after[-FINAL_CYCLES:],
                                                               before[-FINAL_CYCLES:]])))) * 1e12,
        "track_turns": settle.code_turns(tracked),
        "fine_moved_lsb": moved,
        "lead_both": int(both),
        "dither_centre": centre,
        "dither_low": pair[0],
        "dither_high": pair[1],
        "settle_lost": int(np.max(result["lost"])),
        "settle_locked_edge": int(np.argmax(result["locked"]) + 1) if np.any(result["locked"]) else 0,
    }


def tuned_ends(tuning):
    """{band: (fast end, slow end)} in Hz of the bands whose two fine ends the tuning sweep holds."""
    found = {(int(band), int(fine)): hz for band, fine, hz in tuning["points"]}
    return {band: (found[(band, 0)], found[(band, ring.FINES - 1)]) for band, fine in found
            if fine == 0 and (band, ring.FINES - 1) in found}


def middle_band(ends, frequency):
    """The band of ends ({band: (fast, slow)} in Hz) that holds the frequency nearest the middle of its fine range,
    or None."""
    shares = {band: ring.fine_share(fast, slow, frequency) for band, (fast, slow) in ends.items()
              if slow <= frequency <= fast and fast > slow}
    return min(shares, key=lambda band: abs(shares[band] - 0.5)) if shares else None


def power_codes(setup, frequency, tuning=None):
    """Band and fine code near the target from sweeps of a band's two fine ends, the period taken linear in the
    code. That lands within a few fine LSB, well inside the hold range, which is all a power run needs. The first
    band tried is the one of tuning's bands (ring.tuning) that holds the target nearest its middle, where one does."""
    ends = ring.ends(setup)
    band = middle_band(tuned_ends(tuning), frequency) if tuning is not None else None
    if band is None:
        band = ring.band_for(ends, frequency)
    for _ in range(4):
        periods = [ring.period_estimate(ends, band, 0), ring.period_estimate(ends, band, ring.FINES - 1)]
        fast_end, slow_end = ring.sweep(setup, [(band, 0), (band, ring.FINES - 1)], periods,
                                        f"{setup.corner}_power_band{band}", settle_periods=1.5, measure_periods=6)[0]
        if slow_end <= frequency <= fast_end:
            share = (1 / frequency - 1 / fast_end) / (1 / slow_end - 1 / fast_end)
            return band, int(round(share * (ring.FINES - 1)))
        band = min(ring.BANDS - 1, max(0, band + (1 if frequency < slow_end else -1)))
    raise LockError(f"no band near {band} runs across {frequency * 1e-9:.4g} GHz")


def block_current(block):
    """The wrdata name of a block group's ammeter current in bench/lock.sp."""
    return f"i(v.xdut.vmeter_{block})"


def check_power_sum(whole_mw, parts_mw):
    """The sum of the block powers (mW), refused where it strays from the whole by more than POWER_SUM_MW or
    POWER_SUM_PCT of the whole, whichever is tighter."""
    whole = measure.number(whole_mw, "the supply power")
    total = math.fsum(measure.number(part, "a block power") for part in parts_mw)
    allowed = min(POWER_SUM_MW, POWER_SUM_PCT / 100 * abs(whole))
    if not abs(total - whole) <= allowed:
        raise LockError(f"the blocks draw {total:.6g} mW together and the supply delivers {whole:.6g} mW, more than "
                        f"{allowed:.3g} mW apart, so a supply branch is missed or counted twice")
    return total


def power_figures(waves, vdd, start, stop, blocks=POWER_BLOCKS):
    """power_mw from the supply and power_BLOCK_mw from each block's ammeter, all over [start, stop], refused
    where a current is missing or the blocks do not add up to the supply."""
    names = ["i(vdd)"] + [block_current(block) for block in blocks]
    missing = [name for name in names if name not in waves]
    if missing:
        raise LockError(f"the power run wrote no {', '.join(missing)}")
    figures = {"power_mw": measure.power(waves["time"], waves["i(vdd)"], vdd, start, stop) * 1e3}
    for block in blocks:
        figures[f"power_{block}_mw"] = measure.power(waves["time"], waves[block_current(block)], vdd, start, stop) * 1e3
    check_power_sum(figures["power_mw"], [figures[f"power_{block}_mw"] for block in blocks])
    return figures


def power_run(setup, ratio=16, tuning=None, settle=POWER_SETTLE, window=POWER_WINDOW):
    """Supply power of the loop at this ratio on transistors, in all and by block (power_figures), over window
    whole reference periods from settle after the releasing edge, where the run ends."""
    band, fine = power_codes(setup, ratio * F_REF, tuning)
    cycles = TRANSISTOR_RELEASE - 1 + window
    plan = Plan(ratio, band, fine, fine, 0.0, cycles)
    rises = reference_edges(cycles, first=POWER_FIRST, arm=POWER_ARM)
    start = rises[TRANSISTOR_RELEASE - 1] + settle
    stop = start + window * T_REF
    waves = transistor_run(setup, plan, f"{setup.corner}_power{ratio}", TRACK_HOLD, rises, stop=stop + EDGE)
    vdd = setup.params.get("vdd", 0.7)
    return power_figures(waves, vdd, start, stop)


def preset_offset(hold_range_pct, lsb_pct):
    """Fine LSB between the preset and the lock code: as many as fit in three quarters of the hold range, from 2
    to 4."""
    if not (hold_range_pct > 0 and lsb_pct > 0):
        raise ValueError("the hold range and the fine LSB must be positive")
    offset = int(np.floor(0.75 * hold_range_pct / lsb_pct))
    if offset < PRESET_MIN:
        raise LockError(f"a hold range of {hold_range_pct:.3g}% holds fewer than {PRESET_MIN} fine LSB of "
                        f"{lsb_pct:.3g}%, so the run cannot start off its code inside it")
    return min(offset, PRESET_MAX)


def fit(setup, ratio, timed, tuned=None):
    """The phase-domain model at this corner from the lock bench's own runs, by model.fit as the blocks bench
    fits it: the tuning sweep (which the lock codes' search shares), the injection bench at the run's ratio and
    lock codes, the pulser, the divider's delay and the detector. The fine codes measured next to the lock code
    anchor the model's period at the lock band. Returns the parameters, the lock codes and the injection figures.
    timed(label, bench, *args) runs one bench and books its CPU, and tuned, where given, is handed the tuning
    sweep's figures as soon as they are measured."""
    from saplock import blocks

    # the reference path beside the ring's chain, each in its own simulator slot
    with ThreadPoolExecutor(max_workers=3) as pool:
        pulser = pool.submit(timed, "pulser", timing.pulser_bench)
        divider = pool.submit(timed, "divider_delay", timing.divider_bench, blocks.DELAY_RATIO, outputs=2)
        detector = pool.submit(timed, "detector", timing.detector_bench, blocks.DETECTOR_SWEEP_PS)
        tuning = timed("tuning", ring.tuning, ratios=tuple(sorted({12, 18, ratio})), fine_steps=False)
        if tuned is not None:
            tuned(tuning)
        band, fine, near = timed("lock_codes", lock_codes, ratio * F_REF, tuning)
        injection = timed("injection", ring.injections, ratios=(ratio,), codes={ratio: (band, fine)},
                          release_ratio=ratio)[ratio]
        pulser, divider, detector = pulser.result(), divider.result(), detector.result()
    try:
        lateness = model.detector_lateness(detector, pulser, divider["delay_ps"])
        parameters = model.fit(tuning, {ratio: injection}, injection["release"], pulser, lateness, setup.corner,
                               setup.params.get("vdd", 0.7), setup.folder,
                               anchors=[(band, code, hz) for code, hz in near], generator=GENERATOR)
    except model.ModelError as error:
        raise LockError(f"model fit at {setup.corner}: {error}") from None
    model.save(parameters, Path(setup.folder) / f"model_{setup.corner}.json")
    return parameters, band, fine, injection


def run(setup, ratio=18):
    """The two-run lock bench: the settling run (the logic around the model fitted here) from a preset off the
    lock code and a start-up phase step, the ring bench at the codes it dithers between, and a run on transistors
    started in lock on the dither's code with a reference phase step, against the model, whose final ten cycles
    show the count and the sign of the correction."""
    ratio = check_ratio(ratio)
    target = ratio * F_REF
    figures = {}

    def timed(label, bench, *args, **options):
        with spice.tally() as spent:
            result = bench(setup, *args, **options)
        figures[f"{label}_cpu_s"] = spent.seconds
        return result

    progress = Progress(f"lock {setup.corner}", len(lock_steps(setup.base)))

    def stepped(step, label, bench, *args, **options):
        began = time.monotonic()
        result = timed(label, bench, *args, **options)
        progress.done(step, time.monotonic() - began)
        return result

    # Runs that need nothing from the fit go side by side with it, each in its own simulator slot: the divider's
    # count at every ratio, the ring's fine steps around each carry, and power at 4 GHz at the corner that the
    # specification names. The power run waits for the fit's tuning sweep, whose band ends spare it a band search.
    pool = ThreadPoolExecutor(max_workers=6)
    try:
        began = time.monotonic()
        aside = {"divider": pool.submit(stepped, "divider counts", "divider", timing.divider_counts)}
        if setup.base == FINE_STEP_CORNER:
            aside["fine_steps"] = pool.submit(stepped, "fine steps", "fine_steps", ring.fine_step_figures)
        def tuned(tuning):
            if setup.base == "typical":
                aside["power"] = pool.submit(stepped, "power", "power", power_run, tuning=tuning)

        # model at this corner
        parameters, band, fine, injection = fit(setup, ratio, timed, tuned)
        progress.done("fit", time.monotonic() - began)
        vdd = setup.params.get("vdd", 0.7)
        lsb_pct = 100 * parameters.fine_step(band, fine) / parameters.period(band, fine)
        hold_pct = injection["hold_range_peak_pct"]
        figures.update(lock_band=band, lock_fine=fine, fine_lsb_pct=lsb_pct, hold_range_peak_pct=hold_pct,
                       sense_skew_ps=injection["sense_skew_ps"], model_lock_fine=lock_code(parameters, ratio, band))

        # settling run, the logic around the phase-domain model
        # The preset and the start-up step are chosen together, because the preset's drift moves the point where
        # the step lands; the slow side is taken first.
        # A plan whose start stays outside the detector's window past the loss rule loses lock in the settling
        # run, and the other side's plan is run instead: at fast with the band switches widened, the slow side's
        # start at 45 ps was pulled back 0.4 ps a cycle against a window of 37 ps.
        plans = start_plans(Curve(parameters, ratio, band), preset_offset(hold_pct, lsb_pct))
        began = time.monotonic()
        dropped = set()
        for cycles, (preset, step) in ((cycles, plan) for plan in plans for cycles in SETTLE_CYCLES):
            if preset in dropped:
                continue
            name = f"{setup.corner}_settle{ratio}_{cycles}" + (f"_preset{preset}" if (preset, step) != plans[0] else "")
            try:
                result = settle.run(Path(setup.folder) / name, parameters, ratio, band, preset, step, STEP_EDGE,
                                    cycles, hold=TRACK_HOLD, arm=SETTLE_ARM)
            except settle.SettleError as error:
                if "released" not in str(error) or (preset, step) == plans[-1]:
                    raise
                dropped.add(preset)
                continue
            record = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in result.items()}
            (Path(setup.folder) / name / "settle.json").write_text(json.dumps(record) + "\n")
            try:
                settled = settling_figures(result, ratio, preset, fine)
            except LockError:
                continue
            if settled["track_turns"] >= 2:
                break
        else:
            raise LockError(f"the settling run did not turn twice and dither within {SETTLE_CYCLES[-1]} cycles")
        figures.update(settled, settle_cycles=cycles, preset_offset_lsb=preset - fine, start_step_ps=step * 1e12)
        progress.done(f"settle{ratio}_{cycles}", time.monotonic() - began)

        # transistors alone, on the dither's nearer code, with a reference phase step on the first pulse after
        # release, beside the ring bench at the two dither codes and at the start code with the transistor run's
        # own time step, which the comparison with the model takes
        # The step's first decision has a known sign: the ring is early of the new grid, so late must be 0.
        low, high = settled["dither_low"], settled["dither_high"]
        start = int(round(settled["dither_centre"]))
        residual = pool.submit(stepped, "residual", "residual", residual_frequencies, band, (low, high), target)
        at_step = pool.submit(stepped, "step start", "step_start", free_running, band, start, target,
                              max_step=MAX_STEP, name="step_start")
        plan = Plan(ratio, band, fine, start, STEP, LOCKED_EDGES)
        rises = reference_edges(LOCKED_EDGES, step=STEP, step_edge=STEP_EDGE_LOCKED)
        waves = stepped("locked", "locked", transistor_run, plan, f"{setup.corner}_locked{ratio}", LOCKED_HOLD, rises)

        at_centre, worse = equilibrium(settled["dither_centre"], (low, high), tuple(residual.result()), target)
        figures.update(equilibrium_pct=at_centre, residual_pct=worse, equilibrium_ratio=abs(at_centre) / hold_pct)
        figures.update(locked_figures(waves, ratio, rises, len(rises) - 1 - FINAL_CYCLES, vdd))
        moments = rises[:-1] + T_REF / 2
        codes = codes_at(waves["time"], [waves[f"v({bit}_b)"] for bit in FINE], moments, vdd / 2)
        decisions = decisions_at(waves["time"], waves["v(late)"], moments, vdd / 2)
        moved, right = correction_proof(codes, decisions, start, 1, TRANSISTOR_RELEASE + LOCKED_HOLD - 1)
        figures.update(locked_start=start, locked_end=int(codes[-1]), locked_moved_lsb=moved,
                       locked_sign_right=int(right))
        figures["transistor_s_per_cycle"] = figures["locked_cpu_s"] / LOCKED_EDGES
        figures["settled_transistor_minutes"] = figures["transistor_s_per_cycle"] * (RELEASE_EDGE + cycles) / 60
        if figures["count_errors"] or not right:
            raise LockError(f"the transistor run started in lock did not show the right count and correction: "
                            f"{figures['count_errors']} count errors, first decision {'right' if right else 'wrong'}")

        # the step against the model fitted above, both read at each pulse against the reference grid
        # The transistor run's 2 ps step slows the ring by up to 0.04% against the tuning bench's 1 ps, which over
        # a reference period is more than the drift of the start code itself, so the model's ring takes its period
        # at the start code from the tuning bench at the transistor run's own step.
        began = time.monotonic()
        figures.update(step_comparison(setup, parameters, waves, rises, ratio, band, start, at_step=at_step.result(),
                                       record=Path(setup.folder) / f"{setup.corner}_locked{ratio}" / "step.json"))
        progress.done("step against model", time.monotonic() - began)

        # the runs beside the fit
        figures.update(aside["divider"].result())
        if "fine_steps" in aside:
            figures.update(aside["fine_steps"].result())
        if "power" in aside:
            figures.update(aside["power"].result())
    finally:
        pool.shutdown(cancel_futures=True)
    return figures


def step_comparison(setup, parameters, waves, rises, ratio, band, start, step=STEP, at_step=None, record=None):
    """Figures of the transistor run's step against the model: model_error_pct over the pulses from the step on,
    the first errors and the decay of each, and the drift of the start code in both. at_step is the start code's
    free-running frequency on the tuning bench at the transistor run's time step, measured here if not given.
    record names a JSON file for the lateness at each pulse of both."""
    vdd = setup.params.get("vdd", 0.7)
    first = STEP_EDGE_LOCKED - 1
    try:
        arrival, corrected, lag = pulse_lateness(waves["time"], waves["v(xdut.tap_p)"], waves["v(xdut.pulse)"], rises,
                                                 first, STEP_CYCLES, ratio, parameters.neutral(ratio), vdd / 2)
    except ValueError as error:
        raise LockError(f"step on transistors: {error}") from None
    if at_step is None:
        at_step = free_running(setup, band, start, ratio * F_REF, max_step=MAX_STEP, name="step_start")
    scale = 1 / (at_step * parameters.period(band, start))
    model_arrival, model_corrected = model_step(parameters, ratio, band, start, scale=scale, step=step)
    edges = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2, "rise")
    if record is not None:
        Path(record).write_text(json.dumps({
            "corner": setup.corner, "ratio": ratio, "step": step, "band": band, "start": start,
            "arrival": arrival.tolist(), "corrected": corrected.tolist(), "model_arrival": model_arrival.tolist(),
            "model_corrected": model_corrected.tolist()}) + "\n")
    return {
        "model_error_pct": agreement_pct(np.concatenate([model_arrival, model_corrected]),
                                         np.concatenate([arrival, corrected]), step),
        "step_first_error_ps": arrival[0] * 1e12, "step_model_first_error_ps": model_arrival[0] * 1e12,
        "step_final_error_ps": arrival[-1] * 1e12, "step_model_final_error_ps": model_arrival[-1] * 1e12,
        "step_decay": step_decay(arrival), "step_model_decay": step_decay(model_arrival),
        "step_pulse_lag_ps": lag * 1e12,
        "step_model_drift_ps": (ratio / at_step - T_REF) * 1e12,
        "step_run_drift_ps": interval_drift(edges, rises, ratio, len(rises) - 1 - FINAL_CYCLES, FINAL_CYCLES) * 1e12,
    }


# ------------------------------------------------------------------------------
# Agreement over steps and ratios
# ------------------------------------------------------------------------------

AGREEMENT_STEPS = (20e-12, -20e-12, 40e-12, -40e-12)
AGREEMENT_RATIOS = (18, 12)


def step_name(ratio, step):
    return f"n{ratio}_{'p' if step > 0 else 'm'}{abs(step) * 1e12:.0f}"


def agreement(setup, ratios=AGREEMENT_RATIOS, steps=AGREEMENT_STEPS, report=print, jobs=1):
    """The step of the lock bench at each ratio and step on transistors against the model fitted at the corner for
    that ratio, started in lock on the measured lock code: the figures of step_comparison for each, under
    nN_pS or nN_mS (a later or earlier step of S ps). report is given each case's figures as they come, and the
    steps of one ratio run jobs at a time."""
    figures = {}
    clock = [cpu_seconds()]

    def lap(label):
        now = cpu_seconds()
        figures[f"{label}_cpu_s"] = now - clock[0]
        clock[0] = now

    def timed(label, bench, *args, **options):
        return bench(setup, *args, **options)

    vdd = setup.params.get("vdd", 0.7)
    for ratio in ratios:
        ratio = check_ratio(ratio)
        parameters, band, fine, _ = fit(setup, ratio, timed)
        lap(f"n{ratio}_fit")
        at_step = free_running(setup, band, fine, ratio * F_REF, max_step=MAX_STEP, name=f"step_start{ratio}")

        def case(step):
            name = step_name(ratio, step)
            plan = Plan(ratio, band, fine, fine, step, LOCKED_EDGES)
            rises = reference_edges(LOCKED_EDGES, step=step, step_edge=STEP_EDGE_LOCKED)
            waves = transistor_run(setup, plan, f"{setup.corner}_{name}", LOCKED_HOLD, rises)
            found = {"band": band, "start": fine}
            found.update(locked_figures(waves, ratio, rises, len(rises) - 1 - FINAL_CYCLES, vdd))
            found.update(step_comparison(setup, parameters, waves, rises, ratio, band, fine, step, at_step,
                                         Path(setup.folder) / f"{setup.corner}_{name}" / "step.json"))
            found = {f"{name}_{key}": value for key, value in found.items()}
            report(found)
            return found

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for found in pool.map(case, steps):
                figures.update(found)
        lap(f"n{ratio}_steps")
    return figures


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m saplock.lock", description="lock bench parts outside sign-off")
    parser.add_argument("part", choices=["agreement"])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default="build/runs/agreement")
    parser.add_argument("--jobs", type=int, default=1, help="transistor runs of one ratio at a time")
    args = parser.parse_args(argv)

    def report(found):
        for key, value in found.items():
            print(f"{key} = {value:.6g}")
        sys.stdout.flush()

    started = cpu_seconds()
    try:
        found = agreement(spice.setup(args.folder, args.corner), report=report, jobs=args.jobs)
    except (spice.SimulationError, LockError, cosim.CosimError, ValueError) as error:
        print(f"saplock lock agreement: {error}", file=sys.stderr)
        return 1
    report({key: value for key, value in found.items() if key.endswith("_cpu_s")})
    print(f"cpu_s = {cpu_seconds() - started:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
