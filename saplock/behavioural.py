# ------------------------------------------------------------------------------
# behavioural.py    lock-band fit and start-up step of the lock run
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from saplock import lock, measure, ring, spice, timing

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
