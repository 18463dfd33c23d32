# ------------------------------------------------------------------------------
# model.py    phase-domain model of the injection-locked loop
# ------------------------------------------------------------------------------

import argparse
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from saplock import measure, ring

F_REF = 250e6
T_REF = 1 / F_REF
BAND_BITS = 7
FINE_BITS = 8
FINE_TOP = 2**FINE_BITS - 1
FRAC = 5                     # fraction bits of the tracking accumulator, the logic's TRACK_FRAC
RATIOS = range(12, 19)
SEED = 20261220
# restart reaches the divider this long after the logic's clock edge (the co-simulation's clock-to-output)
RESTART_DELAY = 150e-12
DITHER_CYCLES = 1024         # cycles read for the tracking dither, after DITHER_SETTLE
DITHER_SETTLE = 512
GENERATOR = "saplock.blocks.run (python3 -m saplock blocks)"
CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"

# ------------------------------------------------------------------------------
# Sign conventions
# ------------------------------------------------------------------------------
# Times are in seconds. The ring's phase theta counts tap_p rises from the
# released edge, so a pulse at theta lies frac(theta) of a ring cycle after the
# rise before it, which is the pulse delay of the injection bench. Lateness is
# positive when a ring edge comes after the point it should sit on: the
# injection's tap_p neutral point for the ring, the same point for the edge the
# divider counts. A correction is positive when it makes the ring's edges
# later, so it lowers theta at the pulse. A reference step is positive when the
# reference edges come later, so the ring's lateness against them falls by the
# step. The drift of a reference period is N * T - T_REF, positive for a slow
# ring. late and lead are 1 when the ring edge is late, that is the ring slow,
# and late = 1 moves the fine code down (less capacitance, shorter period).


class ModelError(ValueError):
    """A parameter file or a fit that the model cannot take."""


def _wrap(cycles):
    return (cycles + 0.5) % 1.0 - 0.5


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    """Block figures of one corner, in seconds and fractions of a ring cycle.

    The bank capacitance is additive: each band bit that is set adds its
    band_weight and each fine LSB adds fine_weight, both given as the period
    that they would add to the ring's period_base (band 0, fine 0) on their own.
    The period is a cubic of that capacitance c (over period_base), T =
    period_base * (1 + c + bend[0] c**2 + bend[1] c**3), which holds the ring's
    growing delay per unit of load across the whole band range. anchors holds
    (band, fine, Hz) points measured more finely at a few codes: at a band
    that has anchors the period is scaled by the mean ratio of the measured to
    the cubic's period there, so that the model meets the ring at its lock
    codes.

    injection holds the injection bench's figures at each measured ratio (the
    keys are the ratios as text): correction as (pulse delay, shift) pairs over
    the whole ring cycle, both as fractions of the ring period, neutral as the
    tap_p neutral point as a delay (-0.25 to 0.25), beta, the smaller-side
    hold range (%), the sensor's skew (s) and its hysteresis (s). The sensor
    flips from late to early sense_skew after the neutral point, as a pulse
    delay in seconds, so its zero in lateness is -sense_skew. It holds its last
    decision over sense_hysteresis below that point, so it flips back to late
    only at a pulse delay of sense_skew - sense_hysteresis. A ratio between two
    measured ratios takes both figures and curves linearly in the ratio, and a
    ratio outside them the nearest. detector_flip is the ring edge's lateness
    against the pulse centre at which lead flips, and release_offset the
    released edge's lateness against the neutral point. The releasing pulse
    corrects the edges after the released one as any pulse does. The detector
    raises outside when the divider's edge, in that same lateness against the
    pulse centre, lies above window_late or below -window_early.
    """

    corner: str
    vdd: float
    period_base: float
    band_weights: list
    fine_weight: float
    bend: list
    tuning_error_pct: float
    anchors: list
    injection: dict
    release_offset: float
    detector_flip: float
    window_late: float
    window_early: float
    pulse_centre: float
    generator: str
    source: str
    note: str

    def __post_init__(self):
        check(self)
        self._measured = {int(ratio): figures for ratio, figures in self.injection.items()}
        self._curves = {ratio: correction_points(figures["correction"]) for ratio, figures in self._measured.items()}
        self._at_ratio = {}
        self._trims = {}
        for band in sorted({int(band) for band, _, _ in self.anchors}):
            ratios = [self._smooth(band, int(fine)) * hz for b, fine, hz in self.anchors if int(b) == band]
            self._trims[band] = 1 / float(np.mean(ratios))

    def capacitance(self, band, fine):
        """Bank capacitance at these codes, as a share of period_base."""
        band, fine = _code(band, BAND_BITS, "band"), _code(fine, FINE_BITS, "fine")
        added = sum(weight for bit, weight in enumerate(self.band_weights) if band >> bit & 1)
        return (added + fine * self.fine_weight) / self.period_base

    def _smooth(self, band, fine):
        c = self.capacitance(band, fine)
        return self.period_base * (1 + c + self.bend[0] * c**2 + self.bend[1] * c**3)

    def period(self, band, fine):
        """Free-running ring period (s) at these codes."""
        return self._smooth(band, fine) * self._trims.get(int(band), 1.0)

    def fine_step(self, band, fine=128):
        """Period (s) that one fine LSB adds at these codes."""
        c = self.capacitance(band, fine)
        return self.fine_weight * (1 + 2 * self.bend[0] * c + 3 * self.bend[1] * c**2) * self._trims.get(int(band), 1.0)

    def measured_ratios(self):
        return sorted(self._measured)

    def at_ratio(self, ratio):
        """Injection figures at this ratio: correction as (delays, shifts) over three cycles, neutral, beta,
        hold_range_pct, sense_skew and sense_hysteresis, taken between the measured ratios."""
        ratio = int(ratio)
        if ratio not in self._at_ratio:
            measured = self.measured_ratios()
            low = max([r for r in measured if r <= ratio], default=measured[0])
            high = min([r for r in measured if r >= ratio], default=measured[-1])
            share = 0.0 if high == low else (ratio - low) / (high - low)
            delays, shifts = interpolate_curve(self._curves[low], self._curves[high], share)
            found = {"delays": np.concatenate([delays - 1, delays, delays + 1]), "shifts": np.tile(shifts, 3)}
            for name in ("beta", "hold_range_pct", "sense_skew", "sense_hysteresis"):
                found[name] = (1 - share) * self._measured[low][name] + share * self._measured[high][name]
            found["neutral"] = _wrap(self._measured[low]["neutral"]
                                     + share * _wrap(self._measured[high]["neutral"] - self._measured[low]["neutral"]))
            self._at_ratio[ratio] = found
        return self._at_ratio[ratio]

    def neutral(self, ratio):
        return self.at_ratio(ratio)["neutral"]

    def beta(self, ratio):
        return self.at_ratio(ratio)["beta"]

    def sense_skew(self, ratio):
        return self.at_ratio(ratio)["sense_skew"]

    def sense_hysteresis(self, ratio):
        return self.at_ratio(ratio)["sense_hysteresis"]

    def hold_range_pct(self, ratio):
        return self.at_ratio(ratio)["hold_range_pct"]

    def correction_at(self, delay, ratio):
        """Shift of one pulse, as a fraction of the ring period, at a pulse delay in cycles."""
        found = self.at_ratio(ratio)
        return float(np.interp(float(delay) % 1.0, found["delays"], found["shifts"]))

    def sense_flip(self, period, ratio):
        """Pulse delay (cycles, -0.5 to 0.5) at which the sensor's decision flips from late to early as the
        delay grows."""
        return _wrap(self.neutral(ratio) + self.sense_skew(ratio) / period)

    def sense_decision(self, delay, period, ratio, last):
        """late (1) or early (0) for a pulse at this delay (cycles), given the last decision: a late sensor turns
        early at sense_flip, and an early one turns late only sense_hysteresis before it."""
        offset = _wrap(delay - self.sense_flip(period, ratio))
        if last:
            return int(offset < 0)
        return int(offset < -self.sense_hysteresis(ratio) / period)

    def release_correction(self, period, ratio):
        """Shift (s, later positive) that the releasing pulse gives the edges after the released one."""
        delay = (self.neutral(ratio) - self.release_offset / period) % 1.0
        return self.correction_at(delay, ratio) * period

    def lead_flip(self, period, ratio):
        """Lateness (s) of the divider's edge against the neutral point at which lead flips."""
        return self.detector_flip + self.neutral(ratio) * period

    def outside_at(self, lateness, period, ratio):
        """outside for a divider edge this late (s) against the neutral point. The detector pairs each div edge
        with the refd edge nearest it, so whole reference periods of slip are not seen."""
        offset = _wrap((lateness - self.neutral(ratio) * period) / T_REF) * T_REF
        return int(offset > self.window_late or offset < -self.window_early)


FIELDS = ["corner", "vdd", "period_base", "band_weights", "fine_weight", "bend", "tuning_error_pct", "anchors",
          "injection", "release_offset", "detector_flip", "window_late", "window_early", "pulse_centre", "generator",
          "source", "note"]
INJECTION_FIELDS = ["correction", "neutral", "beta", "hold_range_pct", "sense_skew", "sense_hysteresis"]


def interpolate_curve(low, high, share):
    """Correction curve (delays, shifts) a share of the way from curve low to curve high, both given as (delays,
    shifts) in fractions of the ring period: each curve is read on the delays of both, and the shifts are mixed
    linearly."""
    if not 0.0 <= share <= 1.0:
        raise ModelError(f"share {share!r} lies outside 0 to 1")
    if share == 0.0:
        return low
    if share == 1.0:
        return high
    delays = np.unique(np.concatenate([low[0], high[0]]))

    def read(curve):
        around = np.concatenate([curve[0] - 1, curve[0], curve[0] + 1])
        return np.interp(delays, around, np.tile(curve[1], 3))

    return delays, (1 - share) * read(low) + share * read(high)


def _code(value, bits, name):
    if isinstance(value, (bool, np.bool_)) or not float(value).is_integer() or not 0 <= value < 2**bits:
        raise ModelError(f"{name} code {value!r} is not an integer from 0 to {2**bits - 1}")
    return int(value)


def _number(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise ModelError(f"{name} = {value!r} is outside {low:.4g} to {high:.4g}")
    return float(value)


def _text(value, name):
    if not isinstance(value, str) or not value.strip():
        raise ModelError(f"{name} must be a non-empty text")
    return value


def correction_points(pairs):
    """Delays and shifts of the correction in delay order, repeats averaged."""
    try:
        array = np.asarray(pairs, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("correction must be a list of number pairs") from None
    if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < 6:
        raise ModelError(f"correction needs at least 6 (delay, shift) pairs, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError("correction holds NaN or infinite values")
    if np.any(array[:, 0] < 0) or np.any(array[:, 0] >= 1):
        raise ModelError("correction delays are fractions of the ring cycle, 0 to below 1")
    delays, shifts = [], []
    for delay, shift in sorted(map(tuple, array)):
        if delays and delay - delays[-1][-1] < 1e-6:
            delays[-1].append(delay)
            shifts[-1].append(shift)
        else:
            delays.append([delay])
            shifts.append([shift])
    return np.array([np.mean(d) for d in delays]), np.array([np.mean(s) for s in shifts])


def check(parameters):
    """ModelError unless every field is present and plausible."""
    p = parameters
    _text(p.corner, "corner")
    _text(p.generator, "generator")
    _text(p.source, "source")
    _text(p.note, "note")
    _number(p.vdd, "vdd", 0.5, 1.0)
    _number(p.period_base, "period_base", 50e-12, 1e-9)
    if not isinstance(p.band_weights, (list, tuple)) or len(p.band_weights) != BAND_BITS:
        raise ModelError(f"band_weights needs {BAND_BITS} numbers, LSB first")
    for bit, weight in enumerate(p.band_weights):
        _number(weight, f"band_weights[{bit}]", 0.0, 1e-9)
    _number(p.fine_weight, "fine_weight", 1e-16, 1e-12)
    if not isinstance(p.bend, (list, tuple)) or len(p.bend) != 2:
        raise ModelError("bend needs 2 numbers, the square and cube terms")
    for k, term in enumerate(p.bend):
        _number(term, f"bend[{k}]", -10.0, 10.0)
    top = (sum(p.band_weights) + FINE_TOP * p.fine_weight) / p.period_base
    c = np.linspace(0.0, top, 257)
    if np.any(1 + 2 * p.bend[0] * c + 3 * p.bend[1] * c**2 <= 0):
        raise ModelError("the period does not grow with the capacitance over the whole code range")
    _number(p.tuning_error_pct, "tuning_error_pct", 0.0, 100.0)
    if not isinstance(p.anchors, (list, tuple)):
        raise ModelError("anchors must be a list of (band, fine, Hz) points")
    for point in p.anchors:
        if not isinstance(point, (list, tuple)) or len(point) != 3:
            raise ModelError(f"anchor {point!r} is not a (band, fine, Hz) point")
        _code(point[0], BAND_BITS, "anchor band")
        _code(point[1], FINE_BITS, "anchor fine")
        _number(point[2], "anchor frequency", 1e9, 20e9)
    _number(p.release_offset, "release_offset", -200e-12, 200e-12)
    _number(p.detector_flip, "detector_flip", -200e-12, 200e-12)
    _number(p.window_late, "window_late", 1e-12, 1e-9)
    _number(p.window_early, "window_early", 1e-12, 1e-9)
    if not -p.window_early < p.detector_flip < p.window_late:
        raise ModelError(f"the detector's flip {p.detector_flip * 1e12:.3g} ps lies outside its own window "
                         f"-{p.window_early * 1e12:.3g} to {p.window_late * 1e12:.3g} ps")
    _number(p.pulse_centre, "pulse_centre", 0.0, 500e-12)

    if not isinstance(p.injection, dict) or not p.injection:
        raise ModelError("injection needs the figures of at least one measured ratio")
    for ratio, figures in p.injection.items():
        if not str(ratio).isdigit() or int(ratio) not in RATIOS:
            raise ModelError(f"injection ratio {ratio!r} is not a ratio from {RATIOS[0]} to {RATIOS[-1]}")
        if not isinstance(figures, dict):
            raise ModelError(f"the injection figures at ratio {ratio} are not a set of fields")
        missing = [name for name in INJECTION_FIELDS if name not in figures]
        unknown = sorted(set(figures) - set(INJECTION_FIELDS))
        if missing or unknown:
            raise ModelError(f"injection at ratio {ratio}: " + "; ".join(filter(None, [
                missing and f"no {', '.join(missing)}", unknown and f"unknown {', '.join(unknown)}"])))
        where = f" at ratio {ratio}"
        _number(figures["neutral"], "neutral" + where, -0.25, 0.25)
        _number(figures["beta"], "beta" + where, 0.01, 1.0)
        _number(figures["hold_range_pct"], "hold_range_pct" + where, 1e-4, 10.0)
        _number(figures["sense_skew"], "sense_skew" + where, -50e-12, 50e-12)
        _number(figures["sense_hysteresis"], "sense_hysteresis" + where, 0.0, 50e-12)
        try:
            delays, shifts = correction_points(figures["correction"])
        except ModelError as error:
            raise ModelError(f"{error}{where}") from None
        if np.max(np.abs(shifts)) >= 0.25 or np.max(np.abs(shifts)) == 0:
            raise ModelError("correction shifts are fractions of the ring period, below a quarter and not all "
                             "zero" + where)
        if shifts.min() >= 0 or shifts.max() <= 0:
            raise ModelError("the correction must take both signs over the cycle" + where)
        gaps = np.diff(np.append(delays, delays[0] + 1))
        if gaps.max() > 0.25:
            raise ModelError(f"the correction leaves {gaps.max():.2f} of the cycle without a point" + where)
    return p


def save(parameters, path):
    data = {name: getattr(parameters, name) for name in FIELDS}
    data["band_weights"] = [float(w) for w in parameters.band_weights]
    data["bend"] = [float(b) for b in parameters.bend]
    data["anchors"] = [[int(band), int(fine), float(hz)] for band, fine, hz in parameters.anchors]
    data["injection"] = {str(ratio): {"correction": [[float(d), float(s)] for d, s in figures["correction"]],
                                      **{name: float(figures[name]) for name in INJECTION_FIELDS[1:]}}
                         for ratio, figures in sorted(parameters.injection.items(), key=lambda item: int(item[0]))}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    """Parameters from a JSON file that holds exactly the fields of Parameters."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: the file holds no object of fields")
    missing = [name for name in FIELDS if name not in data]
    unknown = sorted(set(data) - set(FIELDS))
    if missing or unknown:
        raise ModelError(f"{path}: " + "; ".join(filter(None, [missing and f"no {', '.join(missing)}",
                                                            unknown and f"unknown {', '.join(unknown)}"])))
    try:
        return Parameters(**data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Fit from the block benches
# ------------------------------------------------------------------------------

def _band_bits(bands):
    return np.array([[band >> bit & 1 for bit in range(BAND_BITS)] for band in bands], float)


def _tuning_periods(x, bits, fines):
    base, weights, fine, bend = x[0], x[1:1 + BAND_BITS], x[1 + BAND_BITS], x[2 + BAND_BITS:]
    c = (bits @ weights + fines * fine) / base
    return base * (1 + c + bend[0] * c**2 + bend[1] * c**3)


def _tuning_least_squares(bands, fines, periods):
    """period_base, band weights, fine weight and bend that fit the points, least squares on relative error."""
    bits = _band_bits(bands)
    if np.linalg.matrix_rank(np.column_stack([np.ones(len(bands)), bits, fines])) < BAND_BITS + 2:
        raise ModelError("the tuning points do not fix every band bit's weight")
    unit = float(np.min(periods))
    # first guess: a straight line in the capacitance, in units of the shortest period
    design = np.column_stack([np.ones(len(bands)), bits, fines]) / (periods[:, None] / unit)
    first = np.linalg.lstsq(design, np.ones_like(periods), rcond=None)[0]
    found = optimize.least_squares(lambda x: _tuning_periods(x, bits, fines) / (periods / unit) - 1,
                                   np.append(first, [0.0, 0.0]), method="lm")
    if not found.success:
        raise ModelError(f"the tuning fit did not converge: {found.message}")
    x = found.x * np.append(np.full(BAND_BITS + 2, unit), [1.0, 1.0])
    return x


def fit_tuning(points, held_out):
    """Tuning parameters from (band, fine, Hz) points of the ring bench, and the largest relative error (%) of
    the period at the bands of held_out, each predicted by a fit made without that band's points."""
    try:
        array = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("tuning points must be (band, fine, Hz) triples") from None
    if array.ndim != 2 or array.shape[1] != 3 or not np.all(np.isfinite(array)):
        raise ModelError("tuning points must be finite (band, fine, Hz) triples")
    # A frequency given in GHz, or a period, reads far outside this span. The last band reaches 0.99 GHz at slow
    # with doubled wires.
    if np.any(array[:, 2] < 0.5e9) or np.any(array[:, 2] > 20e9):
        raise ModelError("tuning frequencies must lie between 0.5 and 20 GHz (give Hz)")
    bands, fines, periods = array[:, 0].astype(int), array[:, 1], 1 / array[:, 2]

    x = _tuning_least_squares(bands, fines, periods)
    residual = _tuning_periods(x, _band_bits(bands), fines) / periods - 1
    errors = []
    for band in sorted(set(held_out)):
        out = bands == band
        if not out.any():
            raise ModelError(f"band {band} was not measured, so it cannot be held out")
        without = _tuning_least_squares(bands[~out], fines[~out], periods[~out])
        errors.append(float(np.max(np.abs(_tuning_periods(without, _band_bits(bands[out]), fines[out])
                                          / periods[out] - 1))))
    if not errors:
        raise ModelError("no band was held out, so the fit's error is unknown")
    return {"period_base": float(x[0]), "band_weights": [float(w) for w in x[1:1 + BAND_BITS]],
            "fine_weight": float(x[1 + BAND_BITS]), "bend": [float(b) for b in x[2 + BAND_BITS:]],
            "tuning_error_pct": 100 * max(errors), "residual_pct": 100 * float(np.max(np.abs(residual)))}


def tuning_error(parameters, points):
    """Largest relative error (%) of the parameters' period at (band, fine, Hz) points."""
    return 100 * max(abs(parameters.period(int(band), int(fine)) * hz - 1) for band, fine, hz in points)


def detector_lateness(detector, pulser, divider_delay_ps):
    """The detector's flip and window (ps) as the lateness of the ring edge that the divider counts against the
    pulse centre, from timing.detector_bench, whose offsets are the div edge less the refd edge, and the delays of
    the pulser and the divider."""
    for name in ("zero_ps", "window_late_ps", "window_early_ps"):
        if name not in detector:
            raise ModelError(f"the detector bench gives no {name}")
    for name in ("refd_delay_ps", "pulse_centre_ps"):
        if name not in pulser:
            raise ModelError(f"the pulser bench gives no {name}")
    late = _number(detector["window_late_ps"], "window_late_ps", 0.0, 1000.0)
    early = _number(detector["window_early_ps"], "window_early_ps", 0.0, 1000.0)
    shift = pulser["refd_delay_ps"] - pulser["pulse_centre_ps"] - divider_delay_ps
    return {"flip_ps": detector["zero_ps"] + shift, "window_late_ps": late + shift, "window_early_ps": early - shift}


def injection_entry(injection):
    """The model's figures of one injection bench run (ring.injection): the curve as fractions of the ring period
    at the bench's own frequency."""
    missing = [name for name in ("curve", "inject_freq_ghz", "neutral_cycle", "beta", "hold_range_peak_pct",
                                 "sense_skew_ps", "sense_hysteresis_ps") if name not in injection]
    if missing:
        raise ModelError(f"the injection figures give no {', '.join(missing)}")
    period = 1e-9 / _number(injection["inject_freq_ghz"], "inject_freq_ghz", 1.0, 20.0)
    try:
        curve = [[float(delay) % 1.0, float(shift) * 1e-12 / period] for delay, shift in injection["curve"]]
    except (TypeError, ValueError):
        raise ModelError("the injection curve must be (delay, shift_ps) pairs") from None
    return {"correction": curve, "neutral": _wrap(float(injection["neutral_cycle"])), "beta": float(injection["beta"]),
            "hold_range_pct": float(injection["hold_range_peak_pct"]),
            "sense_skew": float(injection["sense_skew_ps"]) * 1e-12,
            "sense_hysteresis": float(injection["sense_hysteresis_ps"]) * 1e-12}


def fit(tuning, injections, release, pulser, detector, corner, vdd, source, anchors=(), note=None,
        generator=GENERATOR):
    """Parameters at one corner from ring.tuning (with its points), the injection bench's figures at each measured
    ratio ({ratio: ring.injection figures}), ring.release, timing.pulser_bench and the detector's flip and window
    from detector_lateness (ps). anchors are (band, fine, Hz) points measured more finely, which the period meets
    at their bands."""
    if not isinstance(injections, dict) or not injections:
        raise ModelError("the fit needs the injection figures of at least one ratio, as {ratio: figures}")
    for name in ("points", "ratio_bands"):
        if name not in tuning:
            raise ModelError(f"the tuning figures give no {name}")
    if "release_offset_ps" not in release:
        raise ModelError("the release figures give no release_offset_ps")
    if "pulse_centre_ps" not in pulser:
        raise ModelError("the pulser figures give no pulse_centre_ps")
    found = fit_tuning(tuning["points"], tuning["ratio_bands"].values())
    measured = {str(int(ratio)): injection_entry(figures) for ratio, figures in sorted(injections.items())}
    ratios = ", ".join(measured)
    return Parameters(
        corner=corner, vdd=vdd,
        period_base=found["period_base"], band_weights=found["band_weights"], fine_weight=found["fine_weight"],
        bend=found["bend"], tuning_error_pct=found["tuning_error_pct"],
        anchors=[[int(band), int(fine), float(hz)] for band, fine, hz in anchors], injection=measured,
        release_offset=release["release_offset_ps"] * 1e-12, detector_flip=detector["flip_ps"] * 1e-12,
        window_late=detector["window_late_ps"] * 1e-12, window_early=detector["window_early_ps"] * 1e-12,
        pulse_centre=pulser["pulse_centre_ps"] * 1e-12, generator=generator, source=str(source),
        note=note or f"Phase-domain model parameters fitted at the {corner} corner from the block benches of one run "
                     f"({source}), with the injection measured at ratio {ratios}"
                     + (f" and the period anchored at {len(anchors)} points" if anchors else "") + ".")


# ------------------------------------------------------------------------------
# Ring, divider, detector and sensor
# ------------------------------------------------------------------------------

def outputs(band, fine, n, bias_en=1, ring_en=1, inj_en=1, restart=0):
    """The logic's outputs that the model reads, as a dict."""
    return {"band": int(band), "fine": int(fine), "n": int(n), "bias_en": int(bias_en), "ring_en": int(ring_en),
            "inj_en": int(inj_en), "restart": int(restart)}


class Ring:
    """The ring with its stop, the injection, the divider, the TSPC detector and the correction sensor, one
    reference cycle at a time.

    pulse() takes the outputs set on the clock edge before the pulse, and
    interval() the outputs set on the edge of this pulse, which act from this
    pulse to the next. lead and late hold the decisions of the last pulse, as the
    logic samples them on the next edge. The divider counts n ring edges from
    the edge it starts on, and lead and outside compare its edge with refd:
    while it is held by restart both are 0, and while the ring is stopped under
    a running divider both are 1. The sensor decides only on injection pulses
    and holds its decision between them and over its hysteresis band. restart
    clears every decision.
    """

    def __init__(self, parameters, noise_rms=0.0, seed=SEED):
        if not (math.isfinite(noise_rms) and noise_rms >= 0):
            raise ModelError(f"noise_rms must be zero or positive, not {noise_rms!r}")
        self.p = parameters
        self.noise_rms = noise_rms
        self.random = np.random.default_rng(seed)
        self.scale = 1.0             # free period times this, for drift and offset cases
        self.release_extra = 0.0     # cycles added to the next release only
        self.running = False
        self.theta = 0.0             # ring phase at the coming pulse (cycles)
        self.ideal = 0.0             # ring phase at which the coming pulse's edge should sit, less neutral
        self.counting = False        # divider out of restart
        self.expected = 0.0          # ring phase of the divider's edge paired with the coming pulse
        self.waiting = False         # divider out of restart while the ring is stopped
        self.period = parameters.period(0, 0)
        self.ratio = parameters.measured_ratios()[-1]    # the ratio whose injection figures act
        self.lead = 0
        self.late = 0
        self.outside = 0

    def lateness(self):
        """Lateness (s) of the ring edge at the coming pulse against the reference grid since the release."""
        return (self.ideal + self.p.neutral(self.ratio) - self.theta) * self.period

    def divider_lateness(self):
        return (self.expected + self.p.neutral(self.ratio) - self.theta) * self.period

    def start(self, band, fine, error=0.0, ratio=None):
        """A running ring with the divider counting, error (s) late at the coming pulse."""
        self.ratio = self.ratio if ratio is None else int(ratio)
        self.period = self.p.period(band, fine) * self.scale
        self.running, self.counting, self.waiting = True, True, False
        self.ideal = self.expected = 0.0
        self.theta = self.p.neutral(self.ratio) - error / self.period

    def step_reference(self, step):
        """Reference edges from the coming pulse on come step (s) later."""
        self.theta += step / self.period

    def pulse(self, acting):
        """One reference pulse; a dict of what happened."""
        record = {"running": self.running, "released": False, "arrival": None, "corrected": None, "divider": None}
        self.ratio = int(acting["n"])
        if not self.running:
            if acting["ring_en"] and acting["bias_en"]:
                arrival = self._release(acting)
                record.update(running=True, released=True, arrival=arrival, corrected=self.lateness(),
                              divider=self.divider_lateness() if self.counting else None)
            elif self.counting:
                self.lead = self.outside = 1
            return record

        record["arrival"] = self.lateness()
        if acting["inj_en"]:
            delay = self.theta % 1.0
            self.late = self.p.sense_decision(delay, self.period, self.ratio, self.late)
            self.theta -= self.p.correction_at(delay, self.ratio)
        record["corrected"] = self.lateness()
        if self.counting:
            self._compare()
        record["divider"] = self.divider_lateness() if self.counting else None
        return record

    def _release(self, acting):
        """Starts the ring on a releasing pulse; the released edge's lateness."""
        self.period = self.p.period(acting["band"], acting["fine"]) * self.scale
        frozen = self.theta
        self.theta = self.p.neutral(self.ratio) - self.p.release_offset / self.period + self.release_extra
        self.release_extra = 0.0
        self.running, self.ideal = True, 0.0
        if self.waiting:
            self.counting, self.waiting, self.expected = True, False, 0.0
        elif self.counting:
            # A divider that was not restarted keeps its count through the stop, so its next edge comes the rest
            # of its count after the released edge.
            self.expected = float((self.expected - (math.floor(frozen) + 1)) % acting["n"])
        arrival = self.lateness()
        # The transistor ring starts within the releasing pulse, which then pulls the edges after the first one
        # as any pulse would (2.2 ps later at slow in the lock bench's run).
        if acting["inj_en"]:
            self.theta -= self.p.correction_at(self.theta % 1.0, self.ratio)
        if self.counting:
            self._compare()
        return arrival

    def _compare(self):
        divider = self.divider_lateness()
        self.lead = int(divider > self.p.lead_flip(self.period, self.ratio))
        self.outside = self.p.outside_at(divider, self.period, self.ratio)

    def interval(self, previous, current):
        """From this pulse to the next, under the outputs set on this pulse's edge."""
        if current["restart"]:
            self.counting = self.waiting = False
            self.lead = self.late = self.outside = 0
        elif previous["restart"]:
            if self.running:
                # The divider starts on the first ring edge after restart falls there.
                after = (RESTART_DELAY - self.p.pulse_centre) / self.period
                self.counting, self.expected = True, float(math.ceil(self.theta + after))
            else:
                self.waiting = True
        if not (current["ring_en"] and current["bias_en"]):
            self.running = False
            return
        if not self.running:
            return
        self.period = self.p.period(current["band"], current["fine"]) * self.scale
        self.theta += T_REF / self.period
        if self.noise_rms:
            self.theta -= self.random.normal(0.0, self.noise_rms) / self.period
        self.ideal += current["n"]
        if self.counting:
            self.expected += current["n"]


# ------------------------------------------------------------------------------
# Tracking integrator
# ------------------------------------------------------------------------------

def accumulator(fine, frac=FRAC):
    """Accumulator loaded with a fine code, at the middle of its fraction, as the logic loads it."""
    return (_code(fine, FINE_BITS, "fine") << frac) | ((1 << (frac - 1)) if frac > 0 else 0)


def integrate(total, late, frac=FRAC):
    """One decision: late = 1 steps the accumulator down, late = 0 up, both saturating."""
    top = (1 << (FINE_BITS + frac)) - 1
    return max(0, total - 1) if late else min(top, total + 1)


def code(total, frac=FRAC):
    return total >> frac


# ------------------------------------------------------------------------------
# Runs of the model alone
# ------------------------------------------------------------------------------

def run(parameters, ratio, band, fine, cycles, start_error=0.0, total=None, steps=None, injection=True,
        tracking=True, noise_rms=0.0, seed=SEED, scale=1.0, frac=FRAC, hold=1):
    """The loop in lock with the tracking integrator, cycles reference cycles from a running ring start_error (s)
    late at pulse 0. steps maps a cycle to a reference step (s) taken before its pulse. The first integrator step
    comes in the codes of cycle hold, from the decision of the pulse before, as the logic's TRACK_HOLD counts from
    a released pulse 0. Per cycle: the ring's lateness as the edge arrives at the pulse and after its correction,
    the fine code set in that cycle, and the decisions late, lead and outside of its pulse."""
    if not (isinstance(cycles, int) and cycles > 0):
        raise ModelError(f"cycles must be a positive count, not {cycles!r}")
    if isinstance(hold, bool) or not isinstance(hold, int) or hold < 1:
        raise ModelError(f"hold must be a count of at least 1, not {hold!r}")
    ratio = int(ratio)
    total = accumulator(fine, frac) if total is None else int(total)
    ring = Ring(parameters, noise_rms, seed)
    ring.scale = scale
    ring.start(band, code(total, frac), start_error, ratio)
    steps = steps or {}
    acting = outputs(band, code(total, frac), ratio, inj_en=int(injection))
    arrival, corrected, codes, decisions, leads, outside = [], [], [], [], [], []
    decision = None
    for cycle in range(cycles):
        if tracking and cycle >= hold:
            total = integrate(total, decision, frac)
        current = outputs(band, code(total, frac), ratio, inj_en=int(injection))
        if cycle in steps:
            ring.step_reference(steps[cycle])
        record = ring.pulse(acting)
        decision = ring.late
        leads.append(ring.lead)
        outside.append(ring.outside)
        ring.interval(acting, current)
        acting = current
        arrival.append(record["arrival"])
        corrected.append(record["corrected"])
        codes.append(current["fine"])
        decisions.append(decision)
    return {"arrival": np.array(arrival), "corrected": np.array(corrected), "codes": np.array(codes),
            "late": np.array(decisions), "lead": np.array(leads), "outside": np.array(outside)}


def step_response(parameters, ratio, band, fine, start_error, step, cycles=20, total=None, read="arrival",
                  noise_rms=0.0, seed=SEED):
    """Phase error (s) per reference cycle after a reference phase step (s, later positive) with tracking running:
    the ring's lateness against the stepped reference as each edge arrives at the pulse (read="arrival") or after
    the pulse's correction (read="corrected"), from the first pulse after the step. start_error is the lateness
    before the step, and total the accumulator (the fine code with its fraction, by default fine at the middle of
    its fraction)."""
    if read not in ("arrival", "corrected"):
        raise ModelError(f"read must be arrival or corrected, not {read!r}")
    found = run(parameters, ratio, band, fine, cycles, start_error, total, steps={0: step}, noise_rms=noise_rms,
                seed=seed)
    return found[read]


# ------------------------------------------------------------------------------
# Pull-in
# ------------------------------------------------------------------------------

PULL_IN_CYCLES = 200         # reference cycles after the step before the lateness is read
PULL_IN_COUNT = 14           # halvings of the bracket, a ring period over 2**14 (about 0.015 ps at 4.5 GHz)


def recovers(parameters, ratio, band, fine, step, cycles=PULL_IN_CYCLES):
    """Whether a loop at rest on the sensor's zero comes back to the stepped reference grid without a slip after a
    reference step (s): its lateness after the last correction lies within a quarter ring period of zero, where a
    slip leaves it whole ring periods away."""
    found = run(parameters, ratio, band, fine, cycles, start_error=-parameters.sense_skew(ratio), steps={0: step})
    return abs(found["corrected"][-1]) < parameters.period(band, fine) / 4


def pull_in(parameters, ratio, side, cycles=PULL_IN_CYCLES, count=PULL_IN_COUNT):
    """Largest reference step (s) on one side (+1 later reference edges, -1 earlier) that the loop at the ratio's
    lock codes recovers without a slip, by bisection over count halvings between no step and a whole ring
    period, which always slips."""
    if side not in (1, -1):
        raise ModelError("side must be +1 (later reference edges) or -1 (earlier)")
    band, fine = lock_codes(parameters, ratio)
    low, high = 0.0, parameters.period(band, fine)
    # A loop that slips without any step pulls in nothing
    if not recovers(parameters, ratio, band, fine, 0.0, cycles):
        return 0.0
    if recovers(parameters, ratio, band, fine, side * high, cycles):
        raise ModelError(f"a whole ring period of step at ratio {ratio} reads as no slip")
    for _ in range(count):
        middle = (low + high) / 2
        if recovers(parameters, ratio, band, fine, side * middle, cycles):
            low = middle
        else:
            high = middle
    return low


def pull_in_figures(parameters, ratios=RATIOS):
    """pull_in_ps, the smallest pull-in over both sides and the ratios, with its ratio, and each side's worst."""
    sides = {}
    for side, name in ((1, "later"), (-1, "earlier")):
        values = {ratio: pull_in(parameters, ratio, side) for ratio in ratios}
        sides[name] = worst_over(values, bigger_is_worse=False)
    worst = min(sides.values(), key=lambda pair: pair[0])
    return {"pull_in_ps": worst[0] * 1e12, "pull_in_ratio": worst[1],
            "pull_in_later_ps": sides["later"][0] * 1e12, "pull_in_earlier_ps": sides["earlier"][0] * 1e12}


def beta_figures(parameters):
    """beta_nN at each measured ratio N."""
    return {f"beta_n{ratio}": parameters.beta(ratio) for ratio in parameters.measured_ratios()}


def lock_codes(parameters, ratio, f_ref=F_REF):
    """Band and fine code whose free period is nearest ratio times the reference, the band taken with the target
    nearest the middle of its fine range."""
    target = 1 / (ratio * f_ref)
    best = None
    for band in range(2**BAND_BITS):
        low, high = parameters.period(band, 0), parameters.period(band, FINE_TOP)
        middle = abs((target - low) / (high - low) - 0.5)
        if best is None or middle < best[0]:
            best = (middle, band)
    band = best[1]
    fine = int(np.argmin([abs(parameters.period(band, f) - target) for f in range(FINE_TOP + 1)]))
    return band, fine


def dither(parameters, ratio, cycles=DITHER_CYCLES, settle=DITHER_SETTLE, frac=FRAC):
    """The tracking dither of a noiseless loop at the lock codes, after settle cycles: rms, half peak-to-peak
    (amplitude) and mean (s) of the arrival lateness, and the codes it visits."""
    band, fine = lock_codes(parameters, ratio)
    found = run(parameters, ratio, band, fine, settle + cycles, start_error=-parameters.sense_skew(ratio), frac=frac)
    arrival = found["arrival"][settle:]
    return {"rms": float(np.std(arrival)), "amplitude": float(np.ptp(arrival) / 2), "mean": float(np.mean(arrival)),
            "band": band, "fine": fine, "codes": sorted(set(found["codes"][settle:].tolist()))}


def tracking_bandwidth(parameters, ratio, amplitude, codes=None, frac=FRAC):
    """-3 dB frequency (Hz) of the frequency-tracking loop, linearised.

    Per reference cycle the lateness x follows x' = (1 - beta) x + e, where e is
    the drift of the cycle, and each decision moves the drift of the cycle after
    the next by ratio * fine_step / 2**frac. The sensor's bang-bang decision is
    replaced by its incremental gain on top of its own dither, taken as a sine
    of the dither's amplitude A (half its peak-to-peak): a small lateness b
    moves the mean decision by 2 b / (pi A). The drift's gain per second of
    lateness is then g = 2 ratio fine_step / (pi A 2**frac). The injection is
    the loop's proportional path, and the tracking bandwidth is where the
    transfer from a disturbance of the drift to its correction, g / ((z - 1)(z
    - 1 + beta) + g), falls 3 dB below its value at DC.
    """
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise ModelError(f"the dither's amplitude must be positive, not {amplitude!r}")
    band, fine = lock_codes(parameters, ratio) if codes is None else codes
    gain = 2 * ratio * parameters.fine_step(band, fine) / (math.pi * amplitude * 2**frac)
    return loop_bandwidth(parameters.beta(ratio), gain)


def loop_bandwidth(beta, gain, f_ref=F_REF, points=20001):
    """-3 dB frequency (Hz) of g / ((z - 1)(z - 1 + beta) + g) at f_ref samples a second."""
    denominator = [1.0, beta - 2.0, 1.0 - beta + gain]
    if np.any(np.abs(np.roots(denominator)) >= 1):
        raise ModelError(f"the linearised tracking loop is unstable at beta {beta:.3g} and gain {gain:.3g}")
    frequencies, response = signal.freqz([0.0, 0.0, gain], denominator, worN=points, fs=f_ref)
    magnitude = np.abs(response)
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if below.size == 0:
        return f_ref / 2
    k = below[0]
    share = (magnitude[k - 1] - magnitude[0] / math.sqrt(2)) / (magnitude[k - 1] - magnitude[k])
    return float(frequencies[k - 1] + share * (frequencies[k] - frequencies[k - 1]))


def hold_range_pct(parameters, ratio):
    """Smaller-side hold range (%) at a ratio: the smaller of the peaks of that ratio's correction curve on the
    early and late side of its stable neutral point, over ratio free-running periods."""
    found = parameters.at_ratio(ratio)
    cycle = len(found["delays"]) // 3
    delays, shifts = found["delays"][cycle:2 * cycle], found["shifts"][cycle:2 * cycle]
    early, late = ring.stable_peaks(delays, shifts, 1.0, found["neutral"])
    if not (early > 0 and late > 0):
        raise ModelError("the correction has no peak on one side of its neutral point")
    return float(100 * min(early, late) / int(ratio))


def worst_over(values, bigger_is_worse=True):
    """The worst of a {ratio: value} table and its ratio."""
    if not values:
        raise ModelError("no values to take the worst of")
    keys = list(values)
    worst, index = measure.worst([values[key] for key in keys], bigger_is_worse)
    return worst, keys[index]


def tracking_figures(parameters, ratios=RATIOS, frac=FRAC):
    """Dither and tracking bandwidth at each ratio, and the worst of each."""
    rms, bandwidth = {}, {}
    for ratio in ratios:
        found = dither(parameters, ratio, frac=frac)
        rms[ratio] = found["rms"]
        # A loop with no dither sits on a code that cannot move, and a linearised loop that is unstable has no
        # bandwidth either; both are given half the reference rate, which no limit passes, rather than stopping
        # the bench.
        bandwidth[ratio] = F_REF / 2
        if found["amplitude"] > 0:
            try:
                bandwidth[ratio] = tracking_bandwidth(parameters, ratio, found["amplitude"],
                                                      (found["band"], found["fine"]), frac)
            except ModelError as error:
                if "unstable" not in str(error):
                    raise
    worst_rms, rms_ratio = worst_over(rms)
    worst_bw, bw_ratio = worst_over(bandwidth)
    found = {"dither_rms_ps": worst_rms * 1e12, "dither_rms_ratio": rms_ratio, "tracking_bw_mhz": worst_bw * 1e-6,
             "tracking_bw_ratio": bw_ratio}
    for ratio in ratios:
        found[f"tracking_bw_mhz_{ratio}"] = bandwidth[ratio] * 1e-6
        found[f"dither_rms_ps_{ratio}"] = rms[ratio] * 1e12
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.model", description="phase-domain model figures")
    parser.add_argument("parameters", help="parameter file (JSON)")
    parser.add_argument("--ratio", type=int, default=18)
    parser.add_argument("--step-ps", type=float, default=30.0, help="reference step of the step response")
    args = parser.parse_args(argv)
    parameters = load(args.parameters)
    for key, value in tracking_figures(parameters).items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    band, fine = lock_codes(parameters, args.ratio)
    found = dither(parameters, args.ratio)
    response = step_response(parameters, args.ratio, band, fine, found["mean"], args.step_ps * 1e-12)
    print(f"lock codes at ratio {args.ratio}: band {band} fine {fine}")
    for cycle, error in enumerate(response):
        print(f"cycle {cycle:2d}  error {error * 1e12:8.3f} ps")


if __name__ == "__main__":
    main()
