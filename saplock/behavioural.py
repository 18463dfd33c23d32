# ------------------------------------------------------------------------------
# behavioural.py    settling run on behavioural ring and divider
# ------------------------------------------------------------------------------

import argparse
import json
import math
import resource
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from saplock import cosim, lock, measure, ring, spice, timing

BENCH = "lock_behavioural"
FINE_SLOTS = 8               # (code, period) pairs in the deck's frequency table
SHIFT_SLOTS = 40             # (delay, shift) pairs in the deck's correction table
MAX_STEP = 5e-12
RETRY_STEP = 3e-12           # longest step of a second try after the run stops on its time step
HELD = 255                   # reference cycles before tracking starts, in the fit checks
SWEEP_SPACING = 6            # ring cycles between pulses of the injection sweep
SWEEP_HIGH = 0.5e-9          # reference high time during the sweep
PULSE_LAG = 60e-12           # first guess of the reference source edge to pulse centre
WAKE_EDGES = lock.RELEASE_EDGE
GENERATOR = "saplock.behavioural.fit_from_benches"
START_ERROR = 45e-12         # least phase step at the start of tracking
START_REACH = 0.75           # share of the way to the unstable zero that a start-up step may go

# pulse fall to settled lead of the correction sensor, from its own bench (python3 -m saplock.sense CORNER)
SENSE_SETTLE = {"typical": 67.6e-12, "slow": 104.7e-12, "fast": 45.6e-12}


class FitError(ValueError):
    """A fit that the behavioural models cannot take."""


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@dataclass
class Fit:
    """Figures of the ring and divider benches at one corner and ratio.

    fine holds (fine code, Hz) at the lock band, correction (pulse delay over
    the ring period, shift in s with later edges positive) over the whole
    cycle, and pulse_area the V*s of the pulses that gave that correction.
    release_delay runs from the rel centre to the first tap_p rise, and
    div_delay from a tap_p rise to the div rise. neutral is the injection's
    tap_p neutral point (pulse delay over the period, -0.5 to 0.5), and the
    correction sensor flips sense_skew (s) after it: lead is 1 for a pulse
    delay below neutral plus skew, that is for a ring edge later than the
    flip. sense_settle runs from the pulse fall to the settled lead.
    """

    corner: str
    ratio: int
    vdd: float
    fine: list
    correction: list
    div_delay: float
    release_delay: float
    rel_width: float
    pulse_area: float
    neutral: float
    sense_skew: float
    sense_settle: float
    sources: dict = field(default_factory=dict)
    generator: str = ""

    def __post_init__(self):
        check(self)

    def period(self, code):
        """Ring period (s) at a fine code, linear in the code between and beyond the fitted points."""
        codes, periods = fine_points(self)
        code = float(code)
        if code <= codes[0]:
            low = 0
        elif code >= codes[-1]:
            low = len(codes) - 2
        else:
            low = int(np.searchsorted(codes, code)) - 1
        slope = (periods[low + 1] - periods[low]) / (codes[low + 1] - codes[low])
        return float(periods[low] + slope * (code - codes[low]))

    def frequency(self, code):
        return 1.0 / self.period(code)

    def shift(self, delay):
        """Fitted shift (s) of a pulse at this delay over the period, wrapped onto the cycle."""
        delays, shifts = correction_points(self)
        wrapped_d = np.concatenate([delays - 1, delays, delays + 1])
        return float(np.interp(float(delay) % 1.0, wrapped_d, np.tile(shifts, 3)))

    def flip(self):
        """Pulse delay over the period at which the sensor's decision flips, -0.5 to 0.5."""
        return _wrap(self.neutral + self.sense_skew / float(fine_points(self)[1].mean()))

    def lead(self, delay):
        """Sensor decision for a pulse at this delay over the period: 1 while the ring edge is late of the flip."""
        return int(_wrap(float(delay) - self.flip()) < 0)

    def hold_range_pct(self):
        """Smaller peak of the correction either side of neutral over the reference period (%)."""
        delays, shifts = correction_points(self)
        early, late = stable_side(self)
        zero = nearest_zero(self)
        peaks = [abs(float(np.interp(zero + side, *_cycle(delays, shifts)))) for side in (early, late)]
        return 100 * min(peaks) / (self.ratio * float(fine_points(self)[1].mean()))

    def lsb_pct(self):
        """Mean fine step (%) between the first and last fitted codes."""
        codes, periods = fine_points(self)
        return 100 * (periods[-1] / periods[0] - 1) / (codes[-1] - codes[0])

    def lock_code(self, f_ref=lock.F_REF):
        """The fine code whose fitted frequency is nearest ratio times the reference."""
        target = self.ratio * f_ref
        errors = [abs(self.frequency(code) / target - 1) for code in range(2**8)]
        return int(np.argmin(errors))


def _cycle(delays, shifts):
    return np.concatenate([delays - 1, delays, delays + 1]), np.tile(shifts, 3)


def _wrap(cycles):
    return (cycles + 0.5) % 1.0 - 0.5


def _finite(value, name, low=None, high=None):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise FitError(f"{name} must be finite, not {value!r}")
    if (low is not None and number < low) or (high is not None and number > high):
        raise FitError(f"{name} = {number:.4g} is outside {low:.4g} to {high:.4g}")
    return number


def _pairs(values, name, least):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} must be a list of number pairs") from None
    if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < least:
        raise FitError(f"{name} needs at least {least} pairs, not {array.shape}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds NaN or infinite values")
    return array


def fine_points(fit):
    """Fine codes and periods (s) of the fit, in code order."""
    array = _pairs(fit.fine, "fine", 2)
    order = np.argsort(array[:, 0])
    return array[order, 0], 1.0 / array[order, 1]


def correction_points(fit):
    """Delays over the period and shifts (s) of the fit in delay order, with repeats averaged."""
    array = _pairs(fit.correction, "correction", 6)
    delays = array[:, 0] % 1.0
    order = np.argsort(delays)
    delays, shifts = delays[order], array[order, 1]
    keep_d, keep_s = [], []
    for delay, shift in zip(delays, shifts):
        if keep_d and delay - keep_d[-1][-1] < 1e-6:
            keep_d[-1].append(delay)
            keep_s[-1].append(shift)
        else:
            keep_d.append([delay])
            keep_s.append([shift])
    return np.array([np.mean(d) for d in keep_d]), np.array([np.mean(s) for s in keep_s])


def check(fit):
    """FitError unless every figure is present and plausible."""
    if isinstance(fit.ratio, bool) or not float(fit.ratio).is_integer() or not 12 <= fit.ratio <= 18:
        raise FitError(f"ratio {fit.ratio!r} is outside 12 to 18")
    _finite(fit.vdd, "vdd", 0.5, 1.0)

    # frequency against code
    array = _pairs(fit.fine, "fine", 2)
    codes = array[:, 0]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > 255):
        raise FitError("fine codes must be integers from 0 to 255")
    if len(set(codes.tolist())) != codes.size:
        raise FitError("a fine code is given twice")
    if codes.size > FINE_SLOTS:
        raise FitError(f"{codes.size} fine points, at most {FINE_SLOTS}")
    if np.any(array[:, 1] < 1e9) or np.any(array[:, 1] > 20e9):
        raise FitError("fine point frequencies must lie between 1 and 20 GHz (give Hz)")
    order = np.argsort(codes)
    if np.any(np.diff(array[order, 1]) >= 0):
        raise FitError("the frequency must fall as the fine code rises")

    # correction over the whole cycle
    raw = _pairs(fit.correction, "correction", 6)
    if np.any(raw[:, 0] < 0) or np.any(raw[:, 0] >= 1):
        raise FitError("correction delays are fractions of the period, 0 to below 1")
    delays, shifts = correction_points(fit)
    if delays.size > SHIFT_SLOTS:
        raise FitError(f"{delays.size} correction points, at most {SHIFT_SLOTS}")
    gaps = np.diff(np.append(delays, delays[0] + 1))
    if gaps.max() > 0.25:
        raise FitError(f"the correction leaves {gaps.max():.2f} of the cycle without a point")
    period = float(fine_points(fit)[1].mean())
    if np.max(np.abs(shifts)) > period / 4 or np.max(np.abs(shifts)) < 1e-15:
        raise FitError("correction shifts must be in seconds, below a quarter period and not all zero")
    if shifts.min() >= 0 or shifts.max() <= 0:
        raise FitError("the correction must take both signs over the cycle")

    # delays
    _finite(fit.div_delay, "div_delay", 1e-12, 200e-12)
    _finite(fit.release_delay, "release_delay", -50e-12, 200e-12)
    _finite(fit.rel_width, "rel_width", 5e-12, 200e-12)
    _finite(fit.pulse_area, "pulse_area", 1e-12, 500e-12)

    # neutral point and sensor flip on its stable side
    _finite(fit.neutral, "neutral", -0.25, 0.25)
    _finite(fit.sense_skew, "sense_skew", -period / 4, period / 4)
    _finite(fit.sense_settle, "sense_settle", 5e-12, 1e-9)
    early, late = stable_side(fit)
    if abs(_wrap(fit.neutral - nearest_zero(fit))) * period > 2e-12:
        raise FitError(f"neutral {fit.neutral:.4f} lies {abs(_wrap(fit.neutral - nearest_zero(fit))) * period * 1e12:.3g} ps "
                       "from the rising zero of the correction")
    flip = _wrap(fit.neutral + fit.sense_skew / period - nearest_zero(fit))
    if not early < flip < late:
        raise FitError(f"the sensor flip {fit.sense_skew * 1e12:.3g} ps from neutral lies off the stable side of the "
                       f"curve, {early * period * 1e12:.3g} to {late * period * 1e12:.3g} ps")
    return fit


def rising_zeros(fit):
    """Delays over the period at which the fitted correction turns upward through zero."""
    delays, shifts = correction_points(fit)
    wrapped_d, wrapped_s = np.append(delays, delays[0] + 1), np.append(shifts, shifts[0])
    zeros = []
    for k in range(delays.size):
        if wrapped_s[k] < 0 <= wrapped_s[k + 1]:
            share = -wrapped_s[k] / (wrapped_s[k + 1] - wrapped_s[k])
            zeros.append(_wrap(wrapped_d[k] + share * (wrapped_d[k + 1] - wrapped_d[k])))
    return np.array(zeros)


def nearest_zero(fit):
    zeros = rising_zeros(fit)
    if zeros.size == 0:
        raise FitError("the correction never turns upward through zero")
    return float(zeros[np.argmin(np.abs(_wrap(zeros - fit.neutral)))])


def stable_side(fit):
    """Early (negative) and late (positive) peak of the correction around the rising zero nearest neutral, as
    delays over the period from that zero: the stretch where the correction rises through it."""
    zero = nearest_zero(fit)
    delays, shifts = correction_points(fit)
    offset = _wrap(delays - zero)
    order = np.argsort(offset)
    offset, shifts = offset[order], shifts[order]
    early, late = 0.0, 0.0
    below, above = offset < 0, offset > 0
    walk = [(o, v) for o, v in zip(offset[below][::-1], shifts[below][::-1])]
    low = 0.0
    for o, v in walk:
        if v > low:
            break
        low, early = v, o
    high = 0.0
    for o, v in zip(offset[above], shifts[above]):
        if v < high:
            break
        high, late = v, o
    if early == 0.0 or late == 0.0:
        raise FitError("the correction has no points on one side of its neutral point")
    return early, late


def unstable_zeros(fit):
    """Delays over the period from the neutral zero to the correction's next downward zero on each side
    (early negative, late positive)."""
    zero = nearest_zero(fit)
    delays, shifts = correction_points(fit)
    offset = _wrap(delays - zero)
    order = np.argsort(offset)
    offset, shifts = offset[order], shifts[order]
    early = late = None
    for k in range(offset.size - 1):
        a, b = shifts[k], shifts[k + 1]
        if a > 0 >= b:
            where = offset[k] + a / (a - b) * (offset[k + 1] - offset[k])
            if where < 0:
                early = where
            elif late is None:
                late = where
    # wrap between the last and the first point
    a, b = shifts[-1], shifts[0]
    if a > 0 >= b:
        where = _wrap(offset[-1] + a / (a - b) * (offset[0] + 1 - offset[-1]))
        if where < 0 and early is None:
            early = where
        elif where > 0 and late is None:
            late = where
    if early is None or late is None:
        raise FitError("the correction has no unstable zero on one side of its neutral point")
    return early, late


def drift(fit, code, f_ref=lock.F_REF):
    """How much later (s) the free-running ring at this fine code ends each reference period than the reference."""
    return fit.ratio * fit.period(code) - 1 / f_ref


def held_point(fit, code, f_ref=lock.F_REF):
    """Pulse delay over the period, from the neutral zero, at which the injection alone holds the ring at this
    fine code: where the correction cancels the drift, on the stable side."""
    zero = nearest_zero(fit)
    early, late = stable_side(fit)
    target = -drift(fit, code, f_ref)
    offsets = np.linspace(early, late, 801)
    values = np.array([fit.shift(zero + offset) for offset in offsets])
    if not values.min() <= target <= values.max():
        raise FitError(f"fine code {code} drifts {-target * 1e12:.3g} ps a reference period, beyond the "
                       "correction's peak, so the injection cannot hold it")
    return float(np.interp(target, values, offsets))


def start_step(fit, preset=None, least=START_ERROR, reach=START_REACH, f_ref=lock.F_REF):
    """Start-up reference phase step (s). A positive step makes the reference edges later, so the pulse lands
    later in the ring cycle and the ring edges are early of the reference.

    The pulse must land least from the sensor's flip, where the loop settles, so the first reference period
    after the step is that far off its final mean. It lands on the side of the neutral point whose unstable
    zero leaves more room, at most reach of the way to that zero, and where the correction outweighs the drift
    of the preset code (which holds the ring off neutral until tracking starts) towards that zero. The step
    runs from the point where the injection holds the preset code to the landing point."""
    if not least > 0 or not 0 < reach <= 1:
        raise ValueError("least must be positive and reach between 0 and 1")
    period = float(fine_points(fit)[1].mean())
    zero = nearest_zero(fit)
    flip = _wrap(fit.flip() - zero)
    start = held_point(fit, preset, f_ref) if preset is not None else 0.0
    moved = drift(fit, preset, f_ref) if preset is not None else 0.0
    zeros = dict(zip((-1, 1), unstable_zeros(fit)))

    # landing points on each side, best room first
    found = []
    for side, unstable in zeros.items():
        land = flip + side * least / period
        share = land / unstable
        restoring = side * (fit.shift(zero + land) + moved)
        found.append((share, side, land, restoring))
    found.sort()
    for share, side, land, restoring in found:
        if 0 < share <= reach and restoring > 0:
            return (land - start) * period
    text = ", ".join(f"{'late' if side > 0 else 'early'} side {share * 100:.0f}% of the way to its unstable zero "
                     f"with {restoring * 1e12:.2g} ps of pull back" for share, side, land, restoring in found)
    raise FitError(f"no side has room to land a pulse {least * 1e12:.3g} ps from the flip: {text}")


def start_plan(fit, offset, f_ref=lock.F_REF):
    """Preset fine code offset LSB off the lock code and the start-up step for it: the slow side first, then the
    fast side, where the slow side leaves no landing point."""
    code = fit.lock_code(f_ref)
    errors = []
    for preset in (code + offset, code - offset):
        if not 0 <= preset <= 255:
            continue
        try:
            return preset, start_step(fit, preset, f_ref=f_ref)
        except FitError as error:
            errors.append(f"preset {preset}: {error}")
    raise FitError("; ".join(errors) or f"no preset {offset} LSB off {code} fits the fine code")


def load(path):
    """A Fit from a JSON file with the Fit fields."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"no fit file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not JSON ({error})") from None
    missing = [name for name in FIELDS if name not in data]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return Fit(**{name: data[name] for name in FIELDS}, sources=data.get("sources", {}),
               generator=data.get("generator", ""))


FIELDS = ["corner", "ratio", "vdd", "fine", "correction", "div_delay", "release_delay", "rel_width", "pulse_area",
          "neutral", "sense_skew", "sense_settle"]


def save(fit, path):
    data = {name: getattr(fit, name) for name in FIELDS}
    data.update(generator=fit.generator, sources=fit.sources)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Fit from the benches
# ------------------------------------------------------------------------------

def monotonic_fine(points):
    """(code, Hz) points with the frequency falling as the code rises. Near points that do not fall are replaced
    by a line of period against code through them, because one LSB is close to the bench's resolution."""
    points = sorted((int(code), float(hz)) for code, hz in points)
    if all(b[1] < a[1] for a, b in zip(points, points[1:])):
        return points, False
    ends = [points[0], points[-1]]
    near = points[1:-1]
    codes = np.array([code for code, _ in near], float)
    slope, intercept = np.polyfit(codes, 1 / np.array([hz for _, hz in near]), 1)
    if not slope > 0:
        raise FitError("the period does not grow with the fine code near the lock code")
    return [ends[0]] + [(int(code), float(1 / (intercept + slope * code))) for code in codes] + [ends[1]], True


def inject_area(setup, vdd):
    """Mean V*s of the sweep pulses of the last ring.injection run in setup.folder."""
    waves = spice.read_waves(Path(setup.folder) / f"{setup.corner}_inject" / "waves.dat")
    centres, areas = pulses(waves["time"], waves["v(pulse)"], vdd / 2)
    sweep = centres > ring.T_RELEASE + 0.5e-9
    if not sweep.any():
        raise FitError("the injection run shows no sweep pulses")
    return float(np.mean(areas[sweep])), int(sweep.sum())


def fit_from_benches(setup, ratio=18, points=None, injected=None, sense_skew=None, sense_settle=None,
                     sense_source=None):
    """A Fit from the ring, divider and sensor benches at the setup's corner. points are the (fine code, Hz)
    points of lock.lock_codes and injected the figures of ring.injection, each run here when not given. The
    sensor figures come from ring.injection where it gives them, otherwise from sense_skew and sense_settle (s)
    with their source."""
    vdd = setup.params.get("vdd")
    if vdd is None:
        raise spice.SimulationError("the corner header gives no vdd")
    folder = Path(setup.folder).resolve()
    if folder.is_relative_to(spice.ROOT):
        folder = folder.relative_to(spice.ROOT)
    injected = injected or ring.injection(setup, n=ratio)
    released = ring.release(setup, injected)
    if points is None:
        band, fine, points = lock.lock_codes(setup, ratio * lock.F_REF)
        found = f"lock.lock_codes at band {band}, lock code {fine}"
    else:
        found = "lock.lock_codes"
    divider = timing.divider_bench(setup, ratio)
    area, count = inject_area(setup, vdd)
    points, lined = monotonic_fine(points)

    # sensor
    if "sense_skew_ps" in injected:
        skew, where = injected["sense_skew_ps"] * 1e-12, f"ring.injection at {setup.corner} ({folder})"
    elif sense_skew is not None:
        skew, where = sense_skew, sense_source
    else:
        raise FitError("ring.injection gives no sensor skew, and none was passed")
    settle = injected.get("lead_settle_ps", injected.get("sense_settle_ps"))
    settled = f"ring.injection at {setup.corner} ({folder})"
    if settle is not None:
        settle = settle * 1e-12
    elif sense_settle is not None:
        settle, settled = sense_settle, sense_source
    else:
        if setup.corner not in SENSE_SETTLE:
            raise FitError(f"no sensor settling time was passed, and none is known at {setup.corner}")
        settle, settled = SENSE_SETTLE[setup.corner], f"sensor bench figure at {setup.corner} (SENSE_SETTLE)"
    if not where or not settled:
        raise FitError("the sensor figures need a source")

    curve = [[float(delay) % 1.0, float(shift) * 1e-12] for delay, shift in injected["curve"]]
    fit = Fit(corner=setup.corner, ratio=ratio, vdd=vdd, fine=[[code, hz] for code, hz in points], correction=curve,
              div_delay=divider["delay_ps"] * 1e-12, release_delay=released["release_delay_ps"] * 1e-12,
              rel_width=released["rel_width_ps"] * 1e-12, pulse_area=area,
              neutral=_wrap(injected["neutral_cycle"]), sense_skew=skew, sense_settle=settle, generator=GENERATOR)
    fit.sources = {
        "fine": found + (", near points on a line" if lined else "")
                + f" ({folder})",
        "correction": f"ring.injection at {setup.corner}, band {injected['inject_band']} ({folder}, "
                      f"{setup.corner}_inject and {setup.corner}_neutral)",
        "neutral": f"ring.injection neutral_cycle at {setup.corner}",
        "div_delay": f"timing.divider_bench(setup, {ratio}) at {setup.corner} ({folder})",
        "release_delay": f"ring.release at {setup.corner} ({folder}, {setup.corner}_release)",
        "rel_width": f"ring.release at {setup.corner} ({folder}, {setup.corner}_release)",
        "pulse_area": f"mean integral of v(pulse) over {count} pulses of ring.injection ({folder}, {setup.corner}_inject)",
        "sense_skew": where,
        "sense_settle": settled,
    }
    return fit


# ------------------------------------------------------------------------------
# Tables and stimulus
# ------------------------------------------------------------------------------

def _pad(x, y, slots):
    """x and y with points added at the middle of the widest gaps until there are slots of them."""
    x, y = list(map(float, x)), list(map(float, y))
    while len(x) < slots:
        gaps = np.diff(x)
        widest = int(np.argmax(gaps))
        x.insert(widest + 1, (x[widest] + x[widest + 1]) / 2)
        y.insert(widest + 1, (y[widest] + y[widest + 1]) / 2)
    return x, y


def tables(fit):
    """The deck's period table (code, s) and correction table (delay over period, s), padded to their slots."""
    codes, periods = fine_points(fit)
    delays, shifts = correction_points(fit)
    # The wrap point closes the widest gap of a cycle, so padding keeps the curve as fitted
    if delays[0] + 1 - delays[-1] > np.diff(delays).max():
        wrap = (delays[-1] + delays[0] + 1) / 2
        between = np.interp(wrap, [delays[-1], delays[0] + 1], [shifts[-1], shifts[0]])
        if wrap >= 1:
            delays, shifts = np.insert(delays, 0, wrap - 1), np.insert(shifts, 0, between)
        else:
            delays, shifts = np.append(delays, wrap), np.append(shifts, between)
    return _pad(codes, periods, FINE_SLOTS), _pad(delays, shifts, SHIFT_SLOTS)


def reference_source(rises, high, vdd, edge=lock.EDGE):
    """PWL points of a reference that rises at each of rises and stays high for high."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + high - edge / 2, vdd),
                   (rise + high + edge / 2, 0.0)]
    times = [point[0] for point in points]
    if np.any(np.diff(times) <= 0):
        raise ValueError("reference edges overlap")
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def stimulus(fit, rises, high, stop, vdd, injection=True, max_step=MAX_STEP, title="settling run"):
    """stimulus.spice: the reference source, the run length and the fit values."""
    (codes, periods), (delays, shifts) = tables(fit)
    lines = [
        f"* {title}, fit {fit.corner} ratio {fit.ratio}",
        f".param tstop={stop:.12g} maxstep={max_step:.6g}",
        f".param ratio={fit.ratio} div_delay={fit.div_delay:.6g} release_delay={fit.release_delay:.6g}",
        f".param rel_width={fit.rel_width:.6g} pulse_area={fit.pulse_area:.6g} inj_gain={1 if injection else 0}",
        f".param sense_flip={fit.flip():.6f} sense_settle={fit.sense_settle:.6g}",
    ]
    lines += [f".param fit_code{k}={code:.6f} fit_period{k}={period:.9g}" for k, (code, period) in enumerate(zip(codes, periods))]
    lines += [f".param inj_x{k}={delay:.6f} inj_w{k}={delay - 1:.6f} inj_s{k}={shift:.6g}"
              for k, (delay, shift) in enumerate(zip(delays, shifts))]
    lines.append(f"Vref ref_source 0 PWL({reference_source(rises, high, vdd)})")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def phase_edges(time, phase, start=0):
    """Times (s) at which the phase first reaches each whole cycle from start on."""
    time, phase = np.asarray(time, float), np.asarray(phase, float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 2:
        raise ValueError("time and phase must be equal one-dimensional arrays of at least 2 points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(phase)):
        raise ValueError("time and phase must be finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    reached = np.maximum.accumulate(phase)
    top = math.floor(reached[-1])
    first = max(int(start), math.floor(reached[0]) + 1)
    if top < first:
        return np.array([])
    cycles = np.arange(first, top + 1)
    after = np.searchsorted(reached, cycles, side="left")
    before = after - 1
    share = (cycles - phase[before]) / (phase[after] - phase[before])
    edges = time[before] + share * (time[after] - time[before])
    if np.any(np.diff(edges) <= 0):
        raise ValueError("two whole cycles fall at one time; the phase jumps")
    return edges


def pulse_shifts(edges, centres, before=(-4, -2), after=(2, 4)):
    """Delay over the period of each pulse centre after the edge it follows, and the shift (s, later
    positive) of the edges after it against a line through the edges before it, as on the ring bench."""
    edges, centres = np.asarray(edges, float), np.asarray(centres, float)
    delays, shifts = [], []
    for centre in centres:
        first = int(np.searchsorted(edges, centre))
        if first + before[0] < 0 or first + after[1] >= edges.size:
            raise ValueError(f"too few edges around the pulse at {centre * 1e9:.3f} ns")
        index = np.arange(before[0], before[1] + 1)
        slope, intercept = np.polyfit(index, edges[first + index], 1)
        later = np.arange(after[0], after[1] + 1)
        shifts.append(float(np.mean(edges[first + later] - (intercept + slope * later))))
        delays.append(float(((centre - (intercept - slope)) % slope) / slope))
    return np.array(delays), np.array(shifts)


def pulses(time, pulse, level):
    """50% centre (s) and area (V*s) of every pulse."""
    up, down = measure.crossings(time, pulse, level, "rise"), measure.crossings(time, pulse, level, "fall")
    if up.size == 0 or up.size != down.size or np.any(down < up):
        raise ValueError(f"the pulse line shows {up.size} rises and {down.size} falls, not whole pulses")
    areas = []
    for rise, fall in zip(up, down):
        width = fall - rise
        inside = (time > rise - width) & (time < fall + width)
        areas.append(float(np.trapezoid(pulse[inside], time[inside])))
    return (up + down) / 2, np.array(areas)


def cycle_figures(waves, rises, vdd):
    """Fine code and the sensor's decision half a reference period after each reference edge but the last."""
    time, level = waves["time"], vdd / 2
    moments = np.asarray(rises[:-1]) + lock.T_REF / 2
    lines = [waves[f"v(fine{bit}_b)"] for bit in range(8)]
    return lock.codes_at(time, lines, moments, level), lock.decisions_at(time, waves["v(late)"], moments, level)


def turns(codes):
    """How often the code changes direction."""
    steps = np.sign(np.diff(np.asarray(codes, int)))
    steps = steps[steps != 0]
    return int(np.sum(steps[1:] != steps[:-1]))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _vdd(setup, fit):
    vdd = setup.params.get("vdd")
    if vdd is None:
        raise spice.SimulationError("the corner header gives no vdd")
    if abs(vdd - fit.vdd) > 1e-6:
        raise FitError(f"the fit is for vdd = {fit.vdd} V, the corner runs at {vdd} V")
    return vdd


def run(setup, fit, name, rises, high, stop, band, preset, hold=16, injection=True, max_step=MAX_STEP):
    """One run of the deck; the waveforms, the CPU seconds of ngspice and the longest step it ran on."""
    vdd = _vdd(setup, fit)
    folder = Path(setup.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    compiled = cosim.build(folder / "logic", band=band, fine=preset, ratio=fit.ratio, hold=hold)
    shutil.copy(compiled, folder / "logic.vvp")

    # The pulser's first edges at fast stopped runs on 5 ps steps, so a run that stops on its time step is
    # tried again once on shorter steps, and the CPU seconds count both tries.
    began = _cpu()
    for step in (max_step, RETRY_STEP):
        text = stimulus(fit, rises, high, stop, vdd, injection, step, title=name)
        try:
            result = spice.run_bench(setup, BENCH, name, text)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or step <= RETRY_STEP:
                raise
    return result.waves(), _cpu() - began, step


def settle(setup, fit, band, preset, cycles, name, step, max_step=MAX_STEP):
    """The settling run: codes and lead decisions per reference cycle, the ring's rising edge times and CPU seconds."""
    rises = lock.reference_edges(cycles, step)
    waves, seconds, used = run(setup, fit, name, rises, lock.T_REF / 2, rises[-1], band, preset, max_step=max_step)
    vdd = _vdd(setup, fit)
    codes, leads = cycle_figures(waves, rises, vdd)
    edges = phase_edges(waves["time"], waves["v(phi)"])
    release = release_error(waves, edges, fit, vdd)
    centres, areas = pulses(waves["time"], waves["v(pulse)"], vdd / 2)
    return {
        "codes": codes,
        "leads": leads,
        "flip_offsets_ps": flip_offsets(edges, centres, fit) * 1e12,
        "edges": edges,
        "rises": rises,
        "cpu_s": seconds,
        "cpu_s_per_cycle": seconds / cycles,
        "max_step": used,
        "release_error_ps": release * 1e12,
        "area_ratio": float(np.mean(areas[centres > rises[WAKE_EDGES - 1]]) / fit.pulse_area),
        "turns": turns(codes[lock.TRACK_EDGE - 1:]),
    }


def flip_offsets(edges, centres, fit):
    """Delay (s) of each pulse centre after the ring edge before it, less the sensor's flip, for the pulses
    after the first ring edge. Negative means the ring edge was late of the flip."""
    edges, centres = np.asarray(edges, float), np.asarray(centres, float)
    centres = centres[(centres > edges[1]) & (centres < edges[-1])] if edges.size > 2 else centres[:0]
    index = np.searchsorted(edges, centres) - 1
    period = edges[index] - edges[index - 1]
    delays = (centres - edges[index]) / period
    return np.array([_wrap(delay - fit.flip()) for delay in delays]) * period


def release_error(waves, edges, fit, vdd):
    """First tap_p rise less the rel centre and the fitted release delay (s)."""
    time, level = waves["time"], vdd / 2
    up, down = measure.crossings(time, waves["v(rel)"], level, "rise"), measure.crossings(time, waves["v(rel)"], level, "fall")
    if edges.size == 0:
        raise spice.SimulationError("the behavioural ring never ran")
    before = up[up < edges[0]]
    if before.size == 0:
        raise spice.SimulationError("no rel pulse before the first ring edge")
    fall = down[down > before[-1]][0]
    return edges[0] - (before[-1] + fall) / 2 - fit.release_delay


# ------------------------------------------------------------------------------
# Fit checks
# ------------------------------------------------------------------------------

def wake_edges():
    return lock.T_FIRST + lock.T_REF * np.arange(WAKE_EDGES)


def injection_check(setup, fit, code, name, points=24):
    """Injection sweep over the whole cycle on the behavioural ring, tracking held: the largest miss of the
    fitted curve scaled by each pulse's area, as a share of the curve's peak."""
    vdd = _vdd(setup, fit)
    period = fit.period(code)
    wake = wake_edges()
    release = wake[-1] + PULSE_LAG + fit.release_delay
    first = release + 2 * SWEEP_SPACING * period

    # Each pulse moves the ring for good, so later pulses are placed after the shifts the earlier ones cause
    centres, moved = [], 0.0
    for k in range(points):
        fraction = k / points
        centres.append(first + (k * SWEEP_SPACING + fraction) * period + moved)
        moved += fit.shift(fraction)
    rises = np.concatenate([wake, np.array(centres) - PULSE_LAG])
    stop = centres[-1] + (SWEEP_SPACING + 1) * period
    waves, seconds, _ = run(setup, fit, name, rises, SWEEP_HIGH, stop, 0, code, hold=HELD)

    found, areas = pulses(waves["time"], waves["v(pulse)"], vdd / 2)
    sweep = found > wake[-1] + SWEEP_HIGH
    found, areas = found[sweep], areas[sweep]
    if found.size != points:
        raise spice.SimulationError(f"{name}: {found.size} sweep pulses for {points} reference edges")
    edges = phase_edges(waves["time"], waves["v(phi)"])
    delays, shifts = pulse_shifts(edges, found)
    expected = np.array([fit.shift(delay) for delay in delays]) * areas / fit.pulse_area
    peak = np.max(np.abs(correction_points(fit)[1]))
    miss = np.abs(shifts - expected)
    worst, index = measure.worst(miss / peak)
    return {
        "miss_of_peak": worst,
        "miss_delay": float(delays[index]),
        "area_ratio_min": float(areas.min() / fit.pulse_area),
        "area_ratio_max": float(areas.max() / fit.pulse_area),
        "cpu_s": seconds,
        "curve": sorted(zip(delays.tolist(), shifts.tolist(), expected.tolist())),
    }


def frequency_check(setup, fit, code, name, cycles=4):
    """Free-running frequency with the injection held off, against the fit (relative error)."""
    wake = wake_edges()
    rises = np.concatenate([wake, wake[-1] + lock.T_REF * np.arange(1, cycles + 1)])
    waves, seconds, _ = run(setup, fit, name, rises, lock.T_REF / 2, rises[-1], 0, code, hold=HELD, injection=False)
    edges = phase_edges(waves["time"], waves["v(phi)"])
    found = measure.frequency(edges, start=wake[-1] + lock.T_REF / 2)
    return {"frequency_hz": found, "error": found / fit.frequency(code) - 1, "cpu_s": seconds}


def fit_checks(setup, fit, codes=None, prefix="check"):
    """Both checks of the behavioural ring against its fit. Raises FitError on a miss."""
    lock_code = fit.lock_code()
    codes = codes or [max(0, lock_code - 8), min(255, lock_code + 8)]
    figures = {}
    sweep = injection_check(setup, fit, lock_code, f"{prefix}_injection")
    figures.update(injection_miss_pct=100 * sweep["miss_of_peak"], injection_area_min=sweep["area_ratio_min"],
                   injection_area_max=sweep["area_ratio_max"], injection_cpu_s=sweep["cpu_s"])
    for code in codes:
        free = frequency_check(setup, fit, code, f"{prefix}_free{code}")
        figures[f"free{code}_error_pct"] = 100 * free["error"]
        figures[f"free{code}_cpu_s"] = free["cpu_s"]
    if figures["injection_miss_pct"] > 10:
        raise FitError(f"the behavioural injection misses the fit by {figures['injection_miss_pct']:.3g}% of its peak")
    for code in codes:
        if abs(figures[f"free{code}_error_pct"]) > 0.01:
            raise FitError(f"the behavioural ring at fine {code} is off the fit by {figures[f'free{code}_error_pct']:.3g}%")
    return figures, sweep["curve"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.behavioural", description="settling run, behavioural ring")
    parser.add_argument("fit", help="fit file (JSON)")
    parser.add_argument("--folder", default=None, help="run folder, build/runs/CORNER when not given")
    parser.add_argument("--build", metavar="CORNER", default=None, help="write the fit file from the benches and stop")
    parser.add_argument("--skew-ps", type=float, default=None, help="sensor skew for --build (ps)")
    parser.add_argument("--settle-ps", type=float, default=None, help="sensor settling time for --build (ps)")
    parser.add_argument("--source", default=None, help="where the sensor figures for --build come from")
    parser.add_argument("--cycles", type=int, default=72)
    parser.add_argument("--offset", type=int, default=None, help="preset fine LSB slow of the lock code")
    parser.add_argument("--step", type=float, default=None, help="reference phase step (s), chosen from the fit when not given")
    parser.add_argument("--checks", action="store_true", help="run the fit checks before the settling run")
    args = parser.parse_args(argv)

    if args.build:
        setup = spice.setup(folder=args.folder, corner=args.build)
        fit = fit_from_benches(setup, sense_skew=None if args.skew_ps is None else args.skew_ps * 1e-12,
                               sense_settle=None if args.settle_ps is None else args.settle_ps * 1e-12,
                               sense_source=args.source)
        save(fit, args.fit)
        print(f"wrote {args.fit}")
        return

    fit = load(args.fit)
    setup = spice.setup(folder=args.folder, corner=fit.corner)
    if args.checks:
        figures, _ = fit_checks(setup, fit)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
    code = fit.lock_code()
    offset = lock.preset_offset(fit.hold_range_pct(), fit.lsb_pct()) if args.offset is None else args.offset
    preset, step = start_plan(fit, offset)
    step = step if args.step is None else args.step
    result = settle(setup, fit, 0, preset, args.cycles, f"{fit.corner}_settle{fit.ratio}", step)
    print(f"lock_code = {code}\npreset = {preset}\nstep_ps = {step * 1e12:.4g}")
    for cycle, (fine, lead) in enumerate(zip(result["codes"], result["leads"]), start=1):
        print(f"cycle {cycle:3d}  fine {fine:3d}  lead {lead}")
    for key, value in result.items():
        if np.isscalar(value):
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
