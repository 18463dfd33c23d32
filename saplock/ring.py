# ------------------------------------------------------------------------------
# ring.py    ring oscillator benches for tuning, release and injection
# ------------------------------------------------------------------------------

import argparse
from concurrent.futures import ThreadPoolExecutor
import hashlib
import re
import resource
import threading
import time as clock

import numpy as np

from saplock import measure, spice

BAND_BITS = 7
FINE_BITS = 8
BANDS = 2**BAND_BITS
FINES = 2**FINE_BITS

EDGE = 20e-12                # source edges ahead of the kit inverters
T_ARM = 1.5e-9               # arm rises once the bias has settled
T_RELEASE = 2.0e-9           # centre of the releasing pulse
REF_HIGH = 0.5e-9            # high time of each reference edge fed to the pulser
SUPPLY_RAMP = 0.1e-9         # the bench supplies ramp up over this time
REF_TO_PULSE = 75e-12        # first guess of the source edge to pulse centre delay
T_RESTART = 1.0e-9           # restart clears the sensor until here
SENSE_SETTLE = 400e-12       # lead is read from this long after the pulse falls
# Largest steps of an injection run repeated after a stalled step, in turn. At fast, 2.5 ps stalled as well, in
# the whole-cycle run of N = 18 and the close run of N = 12.
RETRY_STEPS = (2e-12,)
MAX_STEP = 1.5e-12
# A pulse just after a tap_p rise disturbs that rise, and one just before a rise disturbs the rise after it. The
# injection sweep fits its line through the fourth to second rises before a pulse and reads the shift on the second
# to fourth rises after it, so pulses five periods apart leave each other's rises alone.
SHIFT_BEFORE, SHIFT_AFTER = (-4, -2), (1, 3)
SPACING = 5                  # ring periods from pulse to pulse
BENCH = "ring"
TUNING_BENCH = "tuning"
REL_WIDTH = 38e-12           # the pulser's rel pulse, as its bench measures it at typical


# ------------------------------------------------------------------------------
# Codes and stimulus
# ------------------------------------------------------------------------------

def code_bits(code, bits):
    """Bits of code, least significant first."""
    if isinstance(code, (bool, str)) or not float(code).is_integer():
        raise ValueError(f"a code must be an integer, not {code!r}")
    code = int(code)
    if not 0 <= code < 2**bits:
        raise ValueError(f"code {code} does not fit in {bits} bits")
    return [(code >> bit) & 1 for bit in range(bits)]


def pwl(levels, edge=EDGE):
    """PWL points of a source that holds levels[k] = (start time, volts) until the next one, with real edges."""
    if not levels:
        raise ValueError("a PWL source needs at least one level")
    points = [(0.0, levels[0][1])]
    for (start, volts), (_, before) in zip(levels[1:], levels[:-1]):
        if start - edge / 2 < points[-1][0]:
            raise ValueError(f"level at {start} s comes too soon after the previous one")
        if volts != before:
            points += [(start - edge / 2, before), (start + edge / 2, volts)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def pulse_levels(centres, width, vdd, active_low):
    """Levels of a pulse train of the given width (50% points) around each centre."""
    rest, active = (vdd, 0.0) if active_low else (0.0, vdd)
    levels = [(0.0, rest)]
    for centre in sorted(centres):
        levels += [(centre - width / 2, active), (centre + width / 2, rest)]
    return levels


def _source(name, levels, vdd):
    """PWL source of a line that a kit inverter drives, so its levels are inverted."""
    inverted = [(start, vdd - volts) for start, volts in _merge(levels)]
    return f"Vsrc_{name} src_{name} 0 PWL({pwl(inverted)})"


def _direct(name, levels, vdd):
    """PWL source of a line that the source drives through a resistor, at its own levels. It rises with the
    supplies, from 0 V to its first level around SUPPLY_RAMP."""
    merged = _merge(levels)
    if merged[0][1] != 0.0 and len(merged) > 1 and merged[1][0] - EDGE / 2 < SUPPLY_RAMP + EDGE / 2:
        raise ValueError(f"the {name} line steps before the supplies have ramped")
    ramped = [(0.0, 0.0)] + ([(SUPPLY_RAMP, merged[0][1])] if merged[0][1] != 0.0 else []) + merged[1:]
    return f"Vsrc_{name} src_{name} 0 PWL({pwl(_merge(ramped))})"


def kit_cells(setup):
    text = setup.netlist.read_text().upper()
    return "" if "INVX1_ASAP7_75T_L" in text else spice.kit_subcircuits(["INVx1_ASAP7_75t_L"])


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def stimulus(vdd, steps, stop, references=(), inj_en=False, arm_low=None, max_step=MAX_STEP):
    """stimulus.spice of the ring bench. steps is a list of (band, fine, start) code steps, references the rise
    times of the reference source; the first reference edge releases the ring."""
    if not references:
        raise ValueError("the ring needs a reference edge to release it")
    lines = code_lines(vdd, steps, stop, max_step)

    # enables, arm and reference
    arm = [(0.0, 0.0), (T_ARM, vdd)] + ([(arm_low, 0.0)] if arm_low else [])
    reference = [(0.0, 0.0)]
    for rise in sorted(references):
        reference += [(rise, vdd), (rise + REF_HIGH, 0.0)]
    lines += [_direct("en", [(0.0, vdd)], vdd), _source("arm", arm, vdd),
              _direct("inj_en", [(0.0, vdd if inj_en else 0.0)], vdd), _source("ref", reference, vdd),
              _source("restart", [(0.0, vdd), (T_RESTART, 0.0)], vdd)]
    return "\n".join(lines) + "\n"


def code_lines(vdd, steps, stop, max_step):
    """The run length and the sources of the band and fine lines for a list of (band, fine, start) code steps,
    the first of which starts at 0."""
    if not steps or steps[0][2] != 0.0:
        raise ValueError("the first code step must start at 0")
    lines = [f".param tstop={stop:.6g} tmax={max_step:.3g}"]
    for bit in range(BAND_BITS):
        lines.append(_direct(f"band{bit}", [(start, vdd * code_bits(b, BAND_BITS)[bit]) for b, _, start in steps], vdd))
    for bit in range(FINE_BITS):
        lines.append(_direct(f"fine{bit}", [(start, vdd * code_bits(f, FINE_BITS)[bit]) for _, f, start in steps], vdd))
    return lines


def tuning_stimulus(vdd, steps, stop, release=T_RELEASE, max_step=MAX_STEP):
    """stimulus.spice of the tuning bench: the code steps as for stimulus(), the ring armed at T_ARM and released
    by one rel pulse centred on release, and the sensor cleared by restart."""
    if not (T_ARM + EDGE < release - REL_WIDTH / 2 and release + REL_WIDTH / 2 + EDGE < stop):
        raise ValueError("the ring must be released after it is armed and before the run ends")
    lines = code_lines(vdd, steps, stop, max_step)
    lines += [_direct("en", [(0.0, vdd)], vdd), _source("arm", [(0.0, 0.0), (T_ARM, vdd)], vdd),
              _source("rel", pulse_levels([release], REL_WIDTH, vdd, active_low=False), vdd),
              _source("restart", [(0.0, vdd), (T_RESTART, 0.0)], vdd)]
    return "\n".join(lines) + "\n"


def run(setup, name, text, bench=BENCH):
    """Waveforms of one ring bench (or tuning bench) run in setup.folder/name."""
    return spice.run_bench(setup, bench, name, text, parents=["ring"]).waves()


def _merge(levels):
    merged = [levels[0]]
    for start, volts in levels[1:]:
        if volts != merged[-1][1]:
            merged.append((start, volts))
    return merged


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def window_frequencies(time, value, level, windows, settle):
    """Frequency (Hz) in each (start, stop) window from the rises after settle seconds, and the largest
    difference (%) between the first and last period of a window."""
    edges = measure.crossings(time, value, level, "rise")
    freqs, drift = [], 0.0
    for (start, stop), wait in zip(windows, np.broadcast_to(settle, len(windows))):
        inside = edges[(edges >= start + wait) & (edges <= stop)]
        if inside.size < 2:
            raise spice.SimulationError(f"{inside.size} tap_p rises in the window at {start * 1e9:.3f} ns, 2 needed")
        periods = np.diff(inside)
        if periods.max() > 1.5 * periods.min():
            raise spice.SimulationError(f"tap_p periods from {periods.min():.4g} to {periods.max():.4g} s "
                                        f"in the window at {start * 1e9:.3f} ns")
        freqs.append(measure.frequency(inside) if inside.size > 2 else 1 / periods[0])
        drift = max(drift, 100 * abs(periods[-1] - periods[0]) / periods.mean())
    return np.array(freqs), drift


def tuning_figures(fast_end, slow_end, bands=None):
    """Range figures from f (Hz) of each band at fine code 0 (fast_end) and at the last fine code (slow_end).
    bands names the band of each entry, every band from 0 when not given. Steps, overlap and fine range come
    from the neighbouring pairs among them, f_high from the first entry and f_low from the last."""
    fast_end, slow_end = np.asarray(fast_end, float), np.asarray(slow_end, float)
    if fast_end.ndim != 1 or fast_end.shape != slow_end.shape or fast_end.size < 2:
        raise ValueError("fast_end and slow_end need one frequency per band, at least two bands")
    if np.any(~np.isfinite(fast_end)) or np.any(~np.isfinite(slow_end)) or np.any(slow_end <= 0):
        raise ValueError("frequencies must be finite and positive")
    if np.any(slow_end > fast_end):
        raise ValueError("a band is faster at its slow fine end; fine code order is reversed")
    bands = np.arange(fast_end.size) if bands is None else np.asarray(bands)
    if bands.shape != fast_end.shape or np.any(np.diff(bands) <= 0):
        raise ValueError("bands must give one increasing band number per frequency")
    low = np.flatnonzero(np.diff(bands) == 1)
    if low.size == 0:
        raise ValueError("no two neighbouring bands were measured")
    high = low + 1

    overlap = 100 * (fast_end[high] - slow_end[low]) / slow_end[low]
    steps = 100 * np.concatenate([fast_end[low] / fast_end[high] - 1, slow_end[low] / slow_end[high] - 1])
    lsb = 100 * (fast_end / slow_end - 1) / (FINES - 1)
    return {
        "f_high_ghz": fast_end[0] * 1e-9,
        "f_low_ghz": slow_end[-1] * 1e-9,
        "overlap_pct": float(overlap.min()),
        "overlap_band": int(bands[low[np.argmin(overlap)]]),
        "band_step_max_pct": float(steps.max()),
        "band_step_min_pct": float(steps.min()),
        "fine_lsb_max_pct": float(lsb.max()),
        "fine_range_steps": float(np.min((fast_end[low] / slow_end[low] - 1) / (fast_end[low] / fast_end[high] - 1))),
    }


def fine_step_ratios(freqs, pairs, lowest, highest):
    """Each measured fine step (code k to k + 1) over the mean step from code 0 to the last code."""
    mean = (freqs[lowest] - freqs[highest]) / (FINES - 1)
    if not mean > 0:
        raise ValueError("the fine code does not lower the frequency from end to end")
    return np.array([(freqs[low] - freqs[high]) / mean for low, high in pairs])


def injection_figures(delays, shifts, period, span=1 / 16, near=None):
    """beta, neutral delay (s) and sign changes from the shift of the ring (s, later positive) against pulse delay.
    beta is the slope of a line through the points within span cycles of the neutral point. The neutral point is
    the stable point with the steepest slope, or with near (s) the stable point closest to that delay."""
    delays, shifts = np.asarray(delays, float), np.asarray(shifts, float)
    if delays.ndim != 1 or delays.shape != shifts.shape or delays.size < 6:
        raise ValueError("injection needs at least 6 (delay, shift) points")
    order = np.argsort(delays)
    delays, shifts = delays[order], shifts[order]

    # zero crossings around the cycle, wrapping the last point onto the first
    wrapped_d = np.append(delays, delays[0] + period)
    wrapped_s = np.append(shifts, shifts[0])
    stable = []
    for k in range(delays.size):
        if wrapped_s[k] < 0 <= wrapped_s[k + 1]:
            gap = wrapped_d[k + 1] - wrapped_d[k]
            where = wrapped_d[k] - wrapped_s[k] * gap / (wrapped_s[k + 1] - wrapped_s[k])
            stable.append(where % period)
    if not stable:
        raise ValueError("the correction never changes sign upward, so there is no stable neutral point")

    # Take the steepest or the nearest stable point. Its line goes through the points within span cycles.
    best = None
    for neutral in stable:
        offset = (delays - neutral + period / 2) % period - period / 2
        inside = np.abs(offset) <= span * period
        if inside.sum() < 3:
            continue
        slope = np.polyfit(offset[inside], shifts[inside], 1)[0]
        rank = slope if near is None else -abs(_wrap(neutral - near, period))
        if best is None or rank > best[2]:
            best = (slope, neutral, rank)
    if best is None:
        raise ValueError("too few points near any neutral point to fit beta")
    crossings = int(np.sum(np.sign(wrapped_s[1:]) != np.sign(wrapped_s[:-1])))
    return {"beta": float(best[0]), "neutral_s": float(best[1]), "sign_changes": crossings,
            "stable_points": len(stable), "correction_max_s": float(np.max(np.abs(shifts)))}


def _wrap(delay, period):
    return (delay + period / 2) % period - period / 2


# ------------------------------------------------------------------------------
# Correction sensor figures
# ------------------------------------------------------------------------------
# Delays are pulse centres after the tap_p rise they follow. lead is 1 where
# the ring edge came late, that is where the pulse sits early of the neutral
# point and pulls the ring earlier (negative shift).

def sense_decisions(time, lead, falls, ends, vdd, settle=SENSE_SETTLE):
    """lead after each pulse, read from its fall plus settle up to the end of its window (the next reference
    edge); it must hold a full logic level through the window."""
    time, lead = np.asarray(time, float), np.asarray(lead, float)
    falls, ends = np.asarray(falls, float), np.asarray(ends, float)
    if time.shape != lead.shape or time.ndim != 1 or falls.shape != ends.shape or falls.size == 0:
        raise ValueError("sense_decisions needs one waveform and one window end per pulse fall")
    read = []
    for fall, end in zip(falls, ends):
        window = (time >= fall + settle) & (time <= end)
        if window.sum() < 2:
            raise spice.SimulationError(f"no time to read lead after the pulse at {fall * 1e9:.3f} ns")
        low, high = lead[window].min(), lead[window].max()
        if high < 0.1 * vdd:
            read.append(0)
        elif low > 0.9 * vdd:
            read.append(1)
        else:
            raise spice.SimulationError(f"lead moves from {low:.3f} to {high:.3f} V after the pulse at "
                                        f"{fall * 1e9:.3f} ns instead of holding a logic level")
    return np.array(read)


def _sense_pairs(delays, values, name):
    delays, values = np.asarray(delays, float), np.asarray(values, float)
    if delays.ndim != 1 or delays.shape != values.shape or delays.size < 2:
        raise ValueError(f"delays and {name} need equal lists of at least two numbers")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(values)):
        raise ValueError(f"delays and {name} must be finite")
    return delays, values


def sense_neutral(delays, shifts, rough, period, span=6e-12, widest=12e-12):
    """Zero (s) of a line through the shifts within span of a rough neutral delay, which averages the scatter
    of single shift readings on a close grid. Where fewer than 4 points lie that near, the span grows by half
    of itself up to widest, since pulses placed from the curve landed up to 7 ps off their plan at slow with
    every wire doubled."""
    delays, shifts = _sense_pairs(delays, shifts, "shifts")
    offset = _wrap(delays - rough, period)
    reach = span
    near = np.abs(offset) <= reach
    while near.sum() < 4 and reach * 1.5 <= widest * (1 + 1e-9):
        reach *= 1.5
        near = np.abs(offset) <= reach
    if near.sum() < 4 or np.ptp(offset[near]) <= 0:
        raise ValueError(f"{int(near.sum())} points within {reach:.3g} s of the neutral point, 4 are needed")
    slope, intercept = np.polyfit(offset[near], shifts[near], 1)
    if not slope > 0:
        raise ValueError("the correction does not rise through the neutral point")
    return float((rough - intercept / slope) % period)


def sense_zero(delays, leads, neutral, period, reach=None):
    """Delay (s) at which lead turns from 1 to 0 as the pulse comes later, nearest neutral, midway between the
    two points either side, and the gap (s) between them. reach limits the points to that far from neutral."""
    delays, leads = _sense_pairs(delays, leads, "leads")
    if np.any((leads != 0) & (leads != 1)):
        raise ValueError("lead decisions must be 0 or 1")
    offset = _wrap(delays - neutral, period)
    keep = np.abs(offset) <= (reach if reach is not None else period / 2)
    order = np.argsort(offset[keep])
    offset, leads = offset[keep][order], leads[keep][order]
    turns = [(offset[k], offset[k + 1]) for k in range(offset.size - 1) if leads[k] == 1 and leads[k + 1] == 0]
    if not turns:
        raise ValueError("lead never turns from 1 to 0 near the neutral point")
    early, late = min(turns, key=lambda pair: abs(pair[0] + pair[1]))
    return float(neutral + (early + late) / 2), float(late - early)


def sense_sign_errors(delays, shifts, leads, neutral, zero, period):
    """Points between the two correction peaks around neutral whose lead disagrees with the sign of the
    correction (1 where the pulse pulls the ring earlier), leaving out those between neutral and zero, and the
    number of points judged."""
    delays, shifts = _sense_pairs(delays, shifts, "shifts")
    _, leads = _sense_pairs(delays, leads, "leads")
    offset = _wrap(delays - neutral, period)
    order = np.argsort(offset)
    offset, shifts, leads = offset[order], shifts[order], leads[order]
    early, late = np.flatnonzero(offset < 0), np.flatnonzero(offset > 0)
    if early.size == 0 or late.size == 0:
        raise ValueError("points are needed on both sides of the neutral point")
    low, high = early[np.argmin(shifts[early])], late[np.argmax(shifts[late])]
    skew = _wrap(zero - neutral, period)
    errors, judged = 0, 0
    for k in range(low, high + 1):
        if min(0.0, skew) <= offset[k] <= max(0.0, skew):
            continue
        judged += 1
        errors += int(leads[k] != int(shifts[k] < 0))
    return errors, judged


def sense_equilibrium(delays, shifts, zero, period, early, late, reference_period):
    """Correction (s, later positive) of a pulse at the sensor's zero, read from the measured curve, the
    free-running error (%) it balances over one reference period (positive when the ring runs fast, since
    a pulse that moves the ring later holds back a fast ring), and its share of the smaller correction peak."""
    delays, shifts = _sense_pairs(delays, shifts, "shifts")
    for value, name in ((zero, "zero"), (period, "period"), (early, "early"), (late, "late"),
                        (reference_period, "reference_period")):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite")
    if early <= 0 or late <= 0 or period <= 0 or reference_period <= 0:
        raise ValueError("both correction peaks and the periods must be positive")
    offset = _wrap(delays - zero, period)
    near = period / 8
    if not (np.any((offset <= 0) & (offset > -near)) and np.any((offset >= 0) & (offset < near))):
        raise ValueError("the curve has no point within an eighth of a cycle on each side of the sensor's zero")
    order = np.argsort(offset)
    correction = float(np.interp(0.0, offset[order], shifts[order]))
    return correction, 100 * correction / reference_period, abs(correction) / min(early, late)


def release_offset(first_rise, pulse_centre, neutral, period):
    """Signed time (s, late positive) of the first released tap_p rise against the rise that the injection's
    tap_p neutral point puts at this pulse. neutral is the pulse centre's delay after the tap_p rise it follows
    at the stable point; the tap_n point, half a cycle away, is refused."""
    for value, name in ((first_rise, "first_rise"), (pulse_centre, "pulse_centre"), (neutral, "neutral")):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite")
    if not period > 0:
        raise ValueError("the period must be positive")
    lead = _wrap(neutral, period)
    if abs(lead) >= period / 4:
        raise ValueError(f"the neutral delay {neutral:.4g} s lies on the tap_n point, not near a tap_p rise")
    return first_rise - (pulse_centre - lead)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _level(setup):
    return setup.params.get("vdd", 0.7) / 2


def _vdd(setup):
    return setup.params.get("vdd", 0.7)


def sweep(setup, codes, periods, name, settle_periods=1.2, measure_periods=2.3, max_step=MAX_STEP, lead=1.0e-9):
    """f (Hz) of each (band, fine) code, stepped in one transient of the tuning bench, with windows sized from
    estimated periods."""
    steps, windows, settle, stop = sweep_plan(codes, periods, settle_periods, measure_periods, lead)
    text = tuning_stimulus(_vdd(setup), steps, stop, max_step=max_step)
    waves = run(setup, name, text, bench=TUNING_BENCH)
    return window_frequencies(waves["time"], waves["v(tap_p)"], _level(setup), windows, settle)


def sweep_plan(codes, periods, settle_periods, measure_periods, lead):
    """Code steps, measuring windows, settling times and run length of a tuning sweep."""
    start = T_RELEASE + lead
    steps, windows, settle = [(codes[0][0], codes[0][1], 0.0)], [], []
    for k, (code, period) in enumerate(zip(codes, periods)):
        wait = settle_periods
        # Plates of band bits that open take a few periods to find their level, so carries wait longer.
        if k and codes[k - 1][0] & ~code[0] >= 8:
            wait += 2.5
        length = (wait + measure_periods) * period
        if k:
            steps.append((code[0], code[1], start))
        windows.append((start, start + length))
        settle.append(wait * period if k else 0.0)
        start += length
    return steps, windows, settle, start


_ENDS = {}
# Benches call ends from several threads at once, and two sweeps of the same folder would run together in it
_ENDS_LOCK = threading.Lock()


def _design_key(setup):
    return hashlib.sha1(setup.header.read_bytes() + setup.netlist.read_bytes()).hexdigest()


def ends(setup):
    """Periods (s) at the fast end (band 0, fine 0) and the slow end (last band, last fine)."""
    # Kept for the life of the process only, under the text of the corner and cells that made it
    key = _design_key(setup)
    with _ENDS_LOCK:
        if key in _ENDS:
            return _ENDS[key]
        freqs, _ = sweep(setup, [(0, 0), (BANDS - 1, FINES - 1)], [1 / 6e9, 1 / 1.5e9], f"{setup.corner}_ends",
                         settle_periods=1.0, measure_periods=3, max_step=3e-12)
        _ENDS[key] = (1 / freqs[0], 1 / freqs[1])
        return _ENDS[key]


def period_estimate(ends, band, fine, fine_bands=2.25):
    """Period from a capacitance linear in band and fine code, fine range worth fine_bands band steps."""
    fast, slow = ends
    weight = band + fine_bands * fine / (FINES - 1)
    return fast + (slow - fast) * weight / (BANDS - 1 + fine_bands)


def band_for(ends, frequency, fine=FINES // 2, fine_bands=2.25):
    """The band whose estimated frequency at this fine code is nearest the target."""
    fast, slow = ends
    weight = (1 / frequency - fast) / (slow - fast) * (BANDS - 1 + fine_bands) - fine_bands * fine / (FINES - 1)
    return int(min(BANDS - 1, max(0, round(weight))))


def carry_bands(extra=()):
    """Bands on each side of every binary carry of the band code, with the ends and any extra bands."""
    found = {0, BANDS - 1} | {code for bit in range(BAND_BITS) for code in (2**bit - 1, 2**bit)}
    return sorted(found | {int(band) for band in extra})


def carry_fines():
    return sorted({0, FINES - 1} | {code for bit in range(FINE_BITS) for code in (2**bit - 1, 2**bit)})


def tuning(setup, fine_codes=None, ratios=(12, 18), f_ref=250e6, fine_steps=True):
    """Both fine ends of the bands around every band carry and of the bands where the end ratios land, and
    with fine_steps, the fine steps of fine_step_figures."""
    period_ends = ends(setup)

    # bands, snaking between the fine ends
    ratio_bands = {n: band_for(period_ends, n * f_ref) for n in ratios}
    bands = carry_bands(ratio_bands.values())
    codes = []
    for k, band in enumerate(bands):
        pair = [(band, 0), (band, FINES - 1)]
        codes += pair if k % 2 == 0 else pair[::-1]
    periods = [period_estimate(period_ends, band, fine) for band, fine in codes]
    # Three periods a window, because two left one rise in a window at fast once the band switches were widened
    freqs, drift = sweep(setup, codes, periods, f"{setup.corner}_bands", settle_periods=0.5, measure_periods=3.0,
                         max_step=period_ends[0] / 32)
    measured = dict(zip(codes, freqs))
    figures = tuning_figures([measured[(b, 0)] for b in bands], [measured[(b, FINES - 1)] for b in bands], bands)
    figures["settle_drift_pct"] = drift
    figures["bands_measured"] = len(bands)
    # raw points for the phase-domain model's fit, not figures
    figures["points"] = [(band, fine, float(hz)) for (band, fine), hz in zip(codes, freqs)]
    figures["ratio_bands"] = ratio_bands
    if fine_steps:
        figures.update(fine_step_figures(setup, fine_codes))
    return figures


def fine_step_figures(setup, fine_codes=None):
    """Fine steps at band 0 around each fine carry, against the mean step from code 0 to the last code."""
    period_ends = ends(setup)
    figures = {}

    # fine carries at band 0, long windows because one LSB is under 0.03 ps of period
    fine_codes = fine_codes or carry_fines()
    codes = [(0, fine) for fine in fine_codes]
    periods = [period_estimate(period_ends, 0, fine) for fine in fine_codes]
    # One LSB is 0.03 ps of period, and steps coarser than about period/60 add period noise of that size
    freqs, fine_drift = sweep(setup, codes, periods, f"{setup.corner}_fine", settle_periods=2, measure_periods=5,
                              max_step=period_ends[0] / 70, lead=1.5e-9)
    by_code = dict(zip(fine_codes, freqs))
    pairs = [(low, low + 1) for low in fine_codes if low + 1 in by_code]
    ratios = fine_step_ratios(by_code, pairs, 0, FINES - 1)
    worst, index = measure.worst(ratios, bigger_is_worse=False)
    figures.update(fine_step_worst=worst, fine_step_worst_code=pairs[index][0], fine_step_max=float(ratios.max()),
                   fine_settle_drift_pct=fine_drift)
    return figures


def released_edges(waves, level, vdd, step, power_period):
    """Edge times and figures of a release run: one rel and one injection pulse release the ring, the code steps
    to the power band at step, and arm falls once near the end."""
    time = waves["time"]
    rel_up = measure.crossings(time, waves["v(rel)"], level, "rise")
    rel_down = measure.crossings(time, waves["v(rel)"], level, "fall")
    if rel_up.size != 1 or rel_down.size != 1:
        raise spice.SimulationError(f"the rel line shows {rel_up.size} rises and {rel_down.size} falls, not one pulse")
    pulses, widths = _pulse_centres(time, waves["v(pulse)"], level)
    if pulses.size != 1:
        raise spice.SimulationError(f"the pulse line shows {pulses.size} pulses, not one")
    edges = measure.crossings(time, waves["v(tap_p)"], level, "rise")
    before = edges[edges < rel_up[0]]
    after = edges[edges >= rel_up[0]]
    arm_fall = measure.crossings(time, waves["v(arm)"], level, "fall")
    if arm_fall.size != 1:
        raise spice.SimulationError("the arm line did not fall once")
    free = after[(after > step + 4 * power_period) & (after < arm_fall[0])]
    if after.size < 4 or free.size < 6:
        raise spice.SimulationError(f"the ring gave {after.size} tap_p rises after release and {free.size} in the "
                                    "power window")
    held = (time > T_ARM) & (time < rel_up[0])
    return {
        "first_rise": float(after[0]),
        "pulse_centre": float(pulses[0]),
        "rel_rise": float(rel_up[0]),
        "rel_width_ps": float(rel_down[0] - rel_up[0]) * 1e12,
        "edges_before_release": int(before.size),
        "tap_p_held_max_v": float(waves["v(tap_p)"][held].max()),
        "edges_after_arm_low": int(np.sum(edges > arm_fall[0] + 2 * power_period)),
        "power_freq_ghz": measure.frequency(free) * 1e-9,
        "ring_power_mw": measure.power(time, waves["i(vring)"], vdd, free[0], free[-1]) * 1e3,
    }


def release_figures(released, offset, power_band):
    """Figures of a release run (released_edges) with the released edge's offset (s) from the neutral point."""
    return {
        "release_offset_ps": offset * 1e12,
        "release_delay_ps": (released["first_rise"] - released["rel_rise"]) * 1e12 - released["rel_width_ps"] / 2,
        "release_after_pulse_ps": (released["first_rise"] - released["pulse_centre"]) * 1e12,
        "rel_lead_ps": (released["pulse_centre"] - released["rel_rise"]) * 1e12,
        "rel_width_ps": released["rel_width_ps"],
        "edges_before_release": released["edges_before_release"],
        "tap_p_held_max_v": released["tap_p_held_max_v"],
        "edges_after_arm_low": released["edges_after_arm_low"],
        "power_band": power_band,
        "power_freq_ghz": released["power_freq_ghz"],
        "ring_power_mw": released["ring_power_mw"],
    }


def injection_shifts(time, tap, pulse, level, period, before=(-4, -2), after=(2, 4)):
    """Delay of each pulse centre after the tap rise it follows, and the shift (s, later positive) of the rises
    after it, from a line fitted through the rises before it."""
    rises = measure.crossings(time, tap, level, "rise")
    up, down = measure.crossings(time, pulse, level, "rise"), measure.crossings(time, pulse, level, "fall")
    if up.size == 0 or up.size != down.size or np.any(down < up):
        raise spice.SimulationError(f"the pulse line shows {up.size} rises and {down.size} falls, not whole pulses")
    delays, shifts = [], []
    for centre in (up + down) / 2:
        first = int(np.searchsorted(rises, centre))
        if first + before[0] < 0 or first + after[1] >= rises.size:
            raise spice.SimulationError(f"too few tap_p rises around the pulse at {centre * 1e9:.3f} ns")
        index = np.arange(before[0], before[1] + 1)
        slope, intercept = np.polyfit(index, rises[first + index], 1)
        if abs(slope - period) > 0.02 * period:
            raise spice.SimulationError(f"the ring period before the pulse at {centre * 1e9:.3f} ns is {slope:.4g} s")
        later = np.arange(after[0], after[1] + 1)
        shifts.append(float(np.mean(rises[first + later] - (intercept + slope * later))))
        delays.append(float((centre - (intercept - slope)) % slope))
    return np.array(delays), np.array(shifts)


def stable_peaks(delays, shifts, period, neutral):
    """Largest correction (s) on each side of a stable neutral point, walking away from it until the sign turns.
    The early side gives the pull-in of a ring that runs slow, the late side of one that runs fast."""
    delays, shifts = np.asarray(delays, float), np.asarray(shifts, float)
    if delays.ndim != 1 or delays.shape != shifts.shape or delays.size < 2:
        raise ValueError("stable_peaks needs equal lists of at least two points")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(shifts)) or not period > 0:
        raise ValueError("delays, shifts and period must be finite, with a positive period")
    offset = (delays - neutral + period / 2) % period - period / 2
    order = np.argsort(offset)
    offset, shifts = offset[order], shifts[order]

    late, early = 0.0, 0.0
    for value in shifts[offset > 0]:
        if value <= 0:
            break
        late = max(late, value)
    for value in shifts[offset < 0][::-1]:
        if value >= 0:
            break
        early = max(early, -value)
    return early, late


def _pulse_centres(time, pulse, level):
    up, down = measure.crossings(time, pulse, level, "rise"), measure.crossings(time, pulse, level, "fall")
    if up.size == 0 or up.size != down.size or np.any(down < up):
        raise spice.SimulationError(f"the pulse line shows {up.size} rises and {down.size} falls, not whole pulses")
    return (up + down) / 2, down - up


# ------------------------------------------------------------------------------
# Lock codes of each ratio
# ------------------------------------------------------------------------------

RATIOS = (12, 15, 18)
FINE_BANDS = 2.25            # a band's fine range is worth about this many band steps


def fine_share(fast_end, slow_end, frequency):
    """Where the target lies in a band's fine range, 0 at fine code 0 (fast_end, Hz) and 1 at the last code
    (slow_end, Hz), with the period taken linear in the code. It lies outside 0 to 1 when the band misses it."""
    for value, name in ((fast_end, "fast_end"), (slow_end, "slow_end"), (frequency, "frequency")):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive frequency, not {value!r}")
    if not slow_end < fast_end:
        raise ValueError("the band is not slower at its last fine code; the ends are swapped")
    return (1 / frequency - 1 / fast_end) / (1 / slow_end - 1 / fast_end)


def band_move(share, fine_bands=FINE_BANDS):
    """Bands to move so that the target comes nearest the middle of the fine range (positive is slower)."""
    if not np.isfinite(share):
        raise ValueError("the share must be finite")
    return int(round((share - 0.5) * fine_bands))


def ratio_codes(setup, ratios=RATIOS, f_ref=250e6, points=()):
    """Band and fine code of each ratio whose free-running frequency on the tuning bench is nearest N times the
    reference, as {ratio: (band, fine)}, without a ratio that falls in a gap between two bands. The band puts the target nearest the middle of its fine range, and the
    fine code comes from the band's two fine ends with the period linear in the code. points are (band, fine, Hz)
    measured before, such as the tuning run's, and spare the runs of the fine ends they hold."""
    period_ends = ends(setup)
    measured = {(int(band), int(fine)): float(hz) for band, fine, hz in points if fine in (0, FINES - 1)}
    bands = {n: band_for(period_ends, n * f_ref) for n in ratios}
    tried = {n: set() for n in ratios}
    codes = {}
    for attempt in range(4):
        # fine ends still missing, snaking between them
        wanted = sorted({band for n, band in bands.items() if n not in codes
                         if (band, 0) not in measured or (band, FINES - 1) not in measured})
        pairs = []
        for k, band in enumerate(wanted):
            pair = [(band, 0), (band, FINES - 1)]
            pairs += pair if k % 2 == 0 else pair[::-1]
        if pairs:
            periods = [period_estimate(period_ends, band, fine) for band, fine in pairs]
            freqs, _ = sweep(setup, pairs, periods, f"{setup.corner}_ratio_bands{attempt}", settle_periods=1.0,
                             measure_periods=3.0, max_step=period_ends[0] / 32)
            measured.update(zip(pairs, (float(hz) for hz in freqs)))

        for n in ratios:
            if n in codes:
                continue
            band = bands[n]
            tried[n].add(band)
            share = fine_share(measured[(band, 0)], measured[(band, FINES - 1)], n * f_ref)
            move = band_move(share)
            target = min(BANDS - 1, max(0, band + move))
            if target == band or target in tried[n]:
                # A target in a gap between two bands' fine ranges has no lock codes, and the ratio is left out,
                # so that the gap shows in the overlap row rather than stopping the bench. Past the end bands
                # no code is near.
                outward = (share < 0 and band == 0) or (share > 1 and band == BANDS - 1)
                if outward:
                    raise spice.SimulationError(f"no band holds {n * f_ref * 1e-9:.4g} GHz, past band {band} at "
                                                f"{setup.corner}")
                holding = {b: fine_share(measured[(b, 0)], measured[(b, FINES - 1)], n * f_ref) for b in tried[n]}
                holding = {b: value for b, value in holding.items() if 0 <= value <= 1}
                if holding:
                    band = min(holding, key=lambda b: abs(holding[b] - 0.5))
                    codes[n] = (band, int(round(holding[band] * (FINES - 1))))
                else:
                    codes[n] = None
            else:
                bands[n] = target
        if len(codes) == len(ratios):
            break
    else:
        raise spice.SimulationError(f"the lock codes of ratios {sorted(set(ratios) - set(codes))} were not found "
                                    f"in four rounds at {setup.corner}")

    # The fine code is not quite linear in period, and the ends put it up to about 15 LSB off, so one run at
    # the codes found moves each by the mean step of its band.
    codes = {n: code for n, code in codes.items() if code is not None}
    if not codes:
        raise spice.SimulationError(f"no ratio of {sorted(ratios)} lies in a band at {setup.corner}")
    order = sorted(codes, key=lambda n: codes[n])
    found, _ = sweep(setup, [codes[n] for n in order], [1 / (n * f_ref) for n in order],
                     f"{setup.corner}_ratio_fine", settle_periods=1.5, measure_periods=4.0,
                     max_step=period_ends[0] / 50)
    for n, hz in zip(order, found):
        band, fine = codes[n]
        codes[n] = (band, fine_refined(fine, float(hz), n * f_ref, measured[(band, 0)],
                                       measured[(band, FINES - 1)]))
    return codes


def fine_refined(fine, frequency, target, fast_end, slow_end):
    """The fine code that moves the ring from frequency (Hz, measured at fine) to the target, by the mean step
    of the band from its ends (Hz), kept within the fine range."""
    for value, name in ((frequency, "frequency"), (target, "target")):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive frequency, not {value!r}")
    if not 0 <= fine < FINES:
        raise ValueError(f"fine code {fine} lies outside the fine range")
    step = (fine_share(fast_end, slow_end, target) - fine_share(fast_end, slow_end, frequency)) * (FINES - 1)
    return int(min(FINES - 1, max(0, round(fine + step))))


# ------------------------------------------------------------------------------
# Unstable zeros of the correction curve
# ------------------------------------------------------------------------------

def unstable_zeros(delays, shifts, period, neutral, clear=0.0):
    """Offsets (s) from a stable neutral point of the nearest points on its early and late sides where the
    correction turns back through zero, by linear interpolation, as {"early": (zero, low, high), "late": ...}
    with the offsets of the two measured points around each zero. Points at the neutral point, or within clear
    (s) of it, are left out, where the scatter of single readings can turn the sign."""
    delays, shifts = _sense_pairs(delays, shifts, "shifts")
    if not (np.isfinite(period) and period > 0 and np.isfinite(neutral)):
        raise ValueError("period and neutral must be finite, with a positive period")
    if delays.size < 4:
        raise ValueError("at least 4 points are needed to find the unstable zeros")
    offset = (delays - neutral) % period
    outside = np.abs(_wrap(offset, period)) > clear
    offset, shifts = offset[outside], shifts[outside]
    order = np.argsort(offset)
    late_offsets, late_shifts = offset[order], shifts[order]
    early_offsets, early_shifts = late_offsets[::-1] - period, late_shifts[::-1]

    found = {}
    for side, offsets, values, sign in (("late", late_offsets, late_shifts, 1),
                                        ("early", early_offsets, early_shifts, -1)):
        # Walking away from the neutral point, the correction has the sign that pulls the ring back (positive
        # on the late side) until the unstable zero.
        if not sign * values[0] > 0:
            raise ValueError(f"the correction next to the neutral point does not pull back on the {side} side")
        for k in range(offsets.size - 1):
            if sign * values[k] > 0 >= sign * values[k + 1]:
                zero = offsets[k] + values[k] * (offsets[k + 1] - offsets[k]) / (values[k] - values[k + 1])
                low, high = sorted((offsets[k], offsets[k + 1]))
                found[side] = (float(zero), float(low), float(high))
                break
        else:
            raise ValueError(f"the correction never turns back through zero on the {side} side")
    return found


def curved_zero(delays, shifts, period, neutral, low, high):
    """Offset (s) from a neutral point of the correction's zero between the neighbouring points at offsets low and
    high, from the parabolas through each three neighbouring points that hold both, averaged, or by linear
    interpolation where no parabola crosses zero between them."""
    delays, shifts = _sense_pairs(delays, shifts, "shifts")
    if not (np.isfinite(low) and np.isfinite(high) and high > low and period > 0):
        raise ValueError("the points around the zero must rise from low to high, with a positive period")
    # offsets on the zero's side of the neutral point, as unstable_zeros walks them
    offset = (delays - neutral) % period - (period if high <= 0 else 0.0)
    order = np.argsort(offset)
    offset, shifts = offset[order], shifts[order]
    k = int(np.argmin(np.abs(offset - low)))
    tolerance = 1e-3 * (high - low)
    if k + 1 >= offset.size or abs(offset[k] - low) > tolerance or abs(offset[k + 1] - high) > tolerance:
        raise ValueError("low and high are not neighbouring points of the curve")
    if not shifts[k] * shifts[k + 1] <= 0:
        raise ValueError("the correction does not change sign between low and high")

    # in ps around the pair, which keeps the fit well conditioned
    middle, scale = (low + high) / 2, 1e-12
    roots = []
    for start in (k - 1, k):
        if start < 0 or start + 3 > offset.size:
            continue
        curve = np.polyfit((offset[start:start + 3] - middle) / scale, shifts[start:start + 3] / scale, 2)
        found = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-9
                 and (low - middle) / scale <= root.real <= (high - middle) / scale]
        if len(found) == 1:
            roots.append(middle + found[0] * scale)
    if roots:
        return float(np.mean(roots))
    return float(low + shifts[k] * (high - low) / (shifts[k] - shifts[k + 1]))


def zero_offsets(low, high, step):
    """Offsets strictly between two measured points around an unstable zero, evenly spaced at most step apart."""
    for value, name in ((low, "low"), (high, "high"), (step, "step")):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite")
    if not (high > low and step > 0):
        raise ValueError("the points must rise from low to high, with a positive step")
    count = int(np.ceil((high - low) / step * (1 - 1e-9))) - 1
    return [low + (high - low) * k / (count + 1) for k in range(1, count + 1)]


# ------------------------------------------------------------------------------
# Injection at each ratio
# ------------------------------------------------------------------------------

CYCLE_POINTS = 12            # pulses over the whole cycle
CLOSE_POINTS = 7             # pulses around the neutral point
CLOSE_REACH = 22e-12         # reach of those either side of the neutral point
ZERO_STEP = 3e-12            # largest spacing of the pulses added around each unstable zero
ZERO_CLEAR = 5e-12           # the unstable zeros are sought this far from the neutral point and beyond
ZERO_REACH = 5e-12           # reach of the added pulses either side of the whole-cycle run's zero
SENSE_POINTS = 3             # sensor grid pulses either side of the sensor's rough zero
SENSE_STEP = 1e-12
SENSE_ANCHOR = 12e-12        # the pulse ahead of the grid, this far early of it
# Falling pulses after a late anchor, SENSE_STEP apart from one step late of the rough zero to SENSE_FALL_FINE
# early of it and two steps apart on to SENSE_FALL_REACH. The band held lay about 8 ps below the rising flip at
# slow.
SENSE_FALL_FINE = 10e-12
SENSE_FALL_REACH = 16e-12
NEUTRAL_POINTS = 2           # pulses either side of the neutral point where the sensor turns far from it
NEUTRAL_STEP = 2e-12
NEUTRAL_FAR = 4e-12          # sensor turn this far from the neutral point or more
FREE_PERIODS = 8             # free-running periods ahead of the first pulse of a ratio
SWEEP_STEP = 3e-12           # largest time step of the pulse sweeps


_SWEEP_STEPS = {}


def neutral_fill(rough, neutral, period, points=NEUTRAL_POINTS, step=NEUTRAL_STEP, far=NEUTRAL_FAR):
    """Pulses (cycles) around the neutral point (s) when the sensor's rough turn (s) lies far from it.

    The line through the neutral point takes the points within 6 ps of it, and the sensor's grid supplies them
    while the turn lies near. With every wire doubled at slow it lay 8.5 to 15.8 ps late of the neutral point.
    """
    if not period > 0:
        raise ValueError("the period must be positive")
    if abs(_wrap(rough - neutral, period)) < far:
        return []
    return [(neutral + k * step) / period for k in range(-points, points + 1)]


def stepped_run(setup, name, text_at):
    """Waveforms of a ring bench run whose stimulus text_at(largest step) gives, at SWEEP_STEP or the shorter
    step that an earlier run of the same cells stalled down to."""
    key = _design_key(setup)
    # The step is read once, since the ratios run side by side and another may shorten it meanwhile
    used = _SWEEP_STEPS.get(key, SWEEP_STEP)
    label = name
    while True:
        try:
            return run(setup, label, text_at(used))
        except spice.SimulationError as error:
            # The sensor's latch stalls the step control at the fast corner as the pulse falls, at a 3 ps step
            # within the first pulses of every run. The run is repeated at the next shorter step, which every
            # later run of the same cells then takes from the start.
            shorter = [step for step in RETRY_STEPS if step < used]
            if "Timestep too small" not in str(error) or not shorter:
                raise
            used = shorter[0]
            _SWEEP_STEPS[key] = min(used, _SWEEP_STEPS.get(key, SWEEP_STEP))
            rank = RETRY_STEPS.index(used)
            label = f"{name}_retry{rank + 1 if rank else ''}"


class PulseRuns:
    """Pulse sweeps on the ring bench at one code. Every run releases the ring on its first reference edge with
    injection on and then places one pulse every spacing periods, at a fraction of the cycle after first."""

    def __init__(self, setup, band, fine, period, first, spacing=SPACING):
        self.setup, self.band, self.fine = setup, band, fine
        self.period, self.first, self.spacing = period, first, spacing
        self.vdd, self.level = _vdd(setup), _level(setup)
        self.release_edge = T_RELEASE - REF_TO_PULSE
        self.lag = REF_TO_PULSE
        self.widths, self.heights, self.refd = [], [], []

    def sweep(self, fractions, name, expected=None):
        """Delays, shifts and lead decisions of one run, and its waveforms."""
        # Each pulse moves the ring for good, so later pulses are placed after the shifts the earlier ones should cause.
        centres, moved = [], 0.0
        for k, fraction in enumerate(fractions):
            centres.append(self.first + (k * self.spacing + fraction % 1) * self.period + moved)
            moved += expected(fraction % 1) if expected else 0.0
        sources = [centre - self.lag for centre in centres]
        stop = centres[-1] + (SHIFT_AFTER[1] + 1.5) * self.period
        codes = [(self.band, self.fine, 0.0)]
        waves = stepped_run(self.setup, name, lambda step: stimulus(
            self.vdd, codes, stop, references=[self.release_edge] + sources, inj_en=True, max_step=step))
        time, tap, line = waves["time"], waves["v(tap_p)"], waves["v(pulse)"]
        keep = time > max(self.first - 5.5 * self.period, T_RELEASE + 0.25e-9)
        found, widths = _pulse_centres(time[keep], line[keep], self.level)
        if found.size != len(sources):
            raise spice.SimulationError(f"{name}: {found.size} pulses for {len(sources)} reference edges")
        self.lag = float(np.mean(found - np.array(sources)))
        self.widths += list(widths)
        refd = measure.crossings(time, waves["v(refd)"], self.level, "rise")
        for centre in found:
            window = np.abs(time - centre) < 0.1e-9
            self.heights.append(float(line[window].max()))
            after = refd[(refd > centre - 0.1e-9) & (refd < centre + 0.3e-9)]
            if after.size != 1:
                raise spice.SimulationError(f"{name}: {after.size} refd rises near the pulse at {centre * 1e9:.3f} ns")
            self.refd.append(after[0] - centre)
        # lead is read up to the next reference edge
        edges = np.append(np.array(sources[1:]), time[-1])
        leads = sense_decisions(time, waves["v(lead_sense)"], found + widths / 2, edges, self.vdd)
        delays, shifts = injection_shifts(time[keep], tap[keep], line[keep], self.level, self.period, SHIFT_BEFORE,
                                          SHIFT_AFTER)
        return delays, shifts, leads, waves


def falling_offsets(step=SENSE_STEP, fine=SENSE_FALL_FINE, reach=SENSE_FALL_REACH):
    """Offsets (s) from the sensor's rough zero of the falling sweep, in the order swept."""
    count = int(round(fine / step))
    offsets = [k * step for k in range(1, -count - 1, -1)]
    while offsets[-1] - 2 * step >= -reach * (1 + 1e-9):
        offsets.append(offsets[-1] - 2 * step)
    return offsets


def hysteresis(rising, rising_gap, falling, falling_gap, period):
    """The band (s) over which the sensor holds its last decision: its flip from lead 1 to 0 in rising order less
    its flip in falling order, each read midway between two pulses. A band narrower than the pulse spacing can
    read up to half the two gaps below zero, which is taken as none; further below, the flips are not those of
    one sensor."""
    band = _wrap(rising - falling, period)
    if band < -(rising_gap + falling_gap) / 2:
        raise ValueError(f"the falling flip lies {-band * 1e12:.2f} ps late of the rising one")
    return {"band": max(band, 0.0), "falling_gap": falling_gap}


def _curve_of(delays, shifts):
    """The measured curve over three cycles (delays in cycles) for np.interp."""
    order = np.argsort(delays)
    return np.concatenate([delays[order] - 1, delays[order], delays[order] + 1]), np.tile(shifts[order], 3)


def _tap_p_point(neutral, period):
    if abs(_wrap(neutral, period)) >= period / 4:
        raise ValueError(f"the neutral delay {neutral:.4g} s lies on the tap_n point, not near a tap_p rise")


def ratio_injection(setup, n, band, fine, f_ref=250e6):
    """Correction curve, beta, peaks, unstable zeros and sensor figures of the injection at ratio n, measured
    at its lock codes. Three runs: the whole cycle, then pulses around the neutral point and around each
    unstable zero that the first run places, then the sensor's grid across its flip."""
    corner, period = setup.corner, 1 / (n * f_ref)
    tag = f"{corner}_n{n}"
    pulses = PulseRuns(setup, band, fine, period, T_RELEASE + 0.5e-9 + FREE_PERIODS * period)

    # whole cycle, and the free-running ring ahead of it
    delays, shifts, leads, waves = pulses.sweep([k / CYCLE_POINTS for k in range(CYCLE_POINTS)], f"{tag}_cycle")
    rises = measure.crossings(waves["time"], waves["v(tap_p)"], pulses.level, "rise")
    free = rises[(rises > T_RELEASE + 0.5e-9) & (rises < pulses.first)]
    if free.size < FREE_PERIODS - 2:
        raise spice.SimulationError(f"{tag}_cycle: {free.size} free-running tap_p rises ahead of the first pulse")
    period = 1 / measure.frequency(free)
    # Later runs share this run's ring up to their first pulse, so they place it from a free rise with four
    # before it for the line of the first shift.
    pulses.period, pulses.first = period, float(free[4])
    # Pulses of this run land unevenly, since each moves the ring, so the line of a stable point takes the points
    # within 2.5 spacings. With 1.5, the tap_p point of N = 15 at typical had two and lost to the tap_n point.
    try:
        coarse = injection_figures(delays, shifts, period, span=2.5 / CYCLE_POINTS, near=0.0)
        _tap_p_point(coarse["neutral_s"], period)
        zeros = unstable_zeros(delays, shifts, period, coarse["neutral_s"], clear=ZERO_CLEAR)
    except ValueError as error:
        raise spice.SimulationError(f"injection sweep at {tag}: {error}") from None

    # around the neutral point, then around each unstable zero
    neutral = coarse["neutral_s"]
    half = (CLOSE_POINTS - 1) / 2
    offsets = [CLOSE_REACH * (k - half) / half for k in range(CLOSE_POINTS)]
    # The curve bends between the whole-cycle points, 28 ps apart at N = 12, where a line through two of them
    # put the zeros 5 ps off and a parabola 3 ps.
    for side in ("early", "late"):
        try:
            centre = curved_zero(delays, shifts, period, neutral, *zeros[side][1:])
        except ValueError as error:
            raise spice.SimulationError(f"injection sweep at {tag}: {error}") from None
        offsets += [offset for offset in zero_offsets(*zeros[side][1:], ZERO_STEP)
                    if abs(offset - centre) <= ZERO_REACH]
    cycle, curve = _curve_of(delays / period, shifts)
    close = pulses.sweep([(neutral + offset) / period for offset in offsets], f"{tag}_close",
                         lambda x: np.interp(x, cycle, curve))
    delays, shifts = np.concatenate([delays, close[0]]), np.concatenate([shifts, close[1]])
    leads = np.concatenate([leads, close[2]])
    try:
        figures = injection_figures(delays, shifts, period, near=0.0)
        _tap_p_point(figures["neutral_s"], period)
        zeros = unstable_zeros(delays, shifts, period, figures["neutral_s"], clear=ZERO_CLEAR)
    except ValueError as error:
        raise spice.SimulationError(f"injection sweep at {tag}: {error}") from None

    # The sensor's grid spans the pair of points where lead turns nearest the neutral point. It has a run of
    # its own, because pulses placed from the whole-cycle curve alone land up to 0.7 ps off a 1 ps grid. The
    # sensor holds its last decision over a band of inputs around its flip (1.6 ps wide at typical, 8 ps at
    # slow), so its flip is read only from pulses in rising order after an early one: the close points and the
    # grid, which an anchor SENSE_ANCHOR early of it sets to lead 1.
    rising = CYCLE_POINTS + np.arange(CLOSE_POINTS)
    try:
        rough, _ = sense_zero(delays[rising], leads[rising], figures["neutral_s"], period, reach=CLOSE_REACH)
    except ValueError:
        rough = figures["neutral_s"]
    cycle, curve = _curve_of(delays / period, shifts)
    grid = [(rough - SENSE_ANCHOR) / period]
    grid += [(rough + k * SENSE_STEP) / period for k in range(-SENSE_POINTS, SENSE_POINTS + 1)]

    # The same run then sweeps back down after a late anchor for the flip in falling order. Those pulses are
    # left out of every other figure, since inside the band they hold a decision against the correction's sign.
    falling = [(rough + SENSE_ANCHOR) / period] + [(rough + offset) / period for offset in falling_offsets()]

    # Errors of the whole-cycle curve add up over the pulses around the zeros, which landed up to 7 ps off their
    # plan at slow. A gap still wider than ZERO_STEP is filled after the grid, from the curve of both runs.
    fill = [(figures["neutral_s"] + offset) / period for side in ("early", "late")
            if zeros[side][2] - zeros[side][1] > ZERO_STEP for offset in zero_offsets(*zeros[side][1:], ZERO_STEP)]
    fill += neutral_fill(rough, figures["neutral_s"], period)
    sensed = pulses.sweep(grid + falling + fill, f"{tag}_sense", lambda x: np.interp(x, cycle, curve))
    down = slice(len(grid) + 1, len(grid) + len(falling))
    kept = np.r_[0:len(grid), len(grid) + len(falling):len(sensed[0])]
    fall_delays, fall_leads = sensed[0][down], sensed[2][down]
    sensed = [values[kept] for values in sensed[:3]]
    all_delays, all_shifts = np.concatenate([delays, sensed[0]]), np.concatenate([shifts, sensed[1]])
    all_leads = np.concatenate([leads, sensed[2]])
    ordered = np.concatenate([rising, delays.size + np.arange(len(grid))])
    delays = np.concatenate([delays, sensed[0][len(grid):]])
    shifts = np.concatenate([shifts, sensed[1][len(grid):]])
    try:
        zeros = unstable_zeros(delays, shifts, period, figures["neutral_s"], clear=ZERO_CLEAR)
    except ValueError as error:
        raise spice.SimulationError(f"injection sweep at {tag}: {error}") from None
    early, late = stable_peaks(delays, shifts, period, figures["neutral_s"])

    # correction sensor against the neutral point of every point swept
    try:
        neutral = sense_neutral(all_delays, all_shifts, figures["neutral_s"], period)
        zero, gap = sense_zero(all_delays[ordered], all_leads[ordered], neutral, period, reach=CLOSE_REACH)
        errors, judged = sense_sign_errors(all_delays, all_shifts, all_leads, neutral, zero, period)
        correction, balanced, ratio = sense_equilibrium(all_delays, all_shifts, zero, period, early, late,
                                                        n * period)
        held = hysteresis(zero, gap, *sense_zero(fall_delays, fall_leads, neutral, period), period)
    except ValueError as error:
        raise spice.SimulationError(f"sensor figures at {tag}: {error}") from None
    return {
        "inject_ratio": n,
        "beta": figures["beta"],
        "neutral_ps": figures["neutral_s"] * 1e12,
        "neutral_cycle": figures["neutral_s"] / period,
        "neutral_lead_ps": -_wrap(figures["neutral_s"], period) * 1e12,
        "correction_max_ps": figures["correction_max_s"] * 1e12,
        "correction_early_ps": early * 1e12,
        "correction_late_ps": late * 1e12,
        "sign_changes": figures["sign_changes"],
        "hold_range_pct": 100 * measure.hold_range(figures["beta"], n) if 0 < figures["beta"] <= 1 else 0.0,
        "hold_range_peak_pct": 100 * min(early, late) / (n * period),
        "zero_early_ps": zeros["early"][0] * 1e12,
        "zero_late_ps": zeros["late"][0] * 1e12,
        "zero_gap_early_ps": (zeros["early"][2] - zeros["early"][1]) * 1e12,
        "zero_gap_late_ps": (zeros["late"][2] - zeros["late"][1]) * 1e12,
        "pulse_width_ps": float(np.mean(pulses.widths)) * 1e12,
        "pulse_height_v": float(np.min(pulses.heights)),
        "pulse_lag_ps": pulses.lag * 1e12,
        "refd_after_pulse_ps": float(np.mean(pulses.refd)) * 1e12,
        "inject_band": band,
        "inject_fine": fine,
        "inject_freq_ghz": 1e-9 / period,
        "inject_error_pct": 100 * (1 / (period * n * f_ref) - 1),
        "sense_neutral_ps": neutral * 1e12,
        "sense_zero_ps": zero * 1e12,
        "sense_skew_ps": _wrap(zero - neutral, period) * 1e12,
        "sense_zero_gap_ps": gap * 1e12,
        "sense_zero_falling_ps": (zero - held["band"]) * 1e12,
        "sense_hysteresis_ps": held["band"] * 1e12,
        "sense_sign_errors": errors,
        "sense_sign_points": judged,
        "sense_correction_ps": correction * 1e12,
        "equilibrium_pct": balanced,
        "equilibrium_ratio": ratio,
        "curve_points": int(delays.size),
        "zero_fill_points": len(fill),
        "curve": sorted(zip(delays / period, shifts * 1e12)),
    }


def release_run(setup, band, fine, neutral, period, power_frequency=4e9):
    """Release figures at one code against the injection's tap_p neutral point (s) there, and the ring power near
    power_frequency: the ring is released by one reference edge with injection on, runs free, steps to the
    power band and stops when arm falls."""
    period_ends = ends(setup)
    power_band = band_for(period_ends, power_frequency)
    power_period = period_estimate(period_ends, power_band, FINES // 2)
    vdd, level = _vdd(setup), _level(setup)
    release_edge = T_RELEASE - REF_TO_PULSE
    step = T_RELEASE + 14 * period
    arm_low = step + 14 * power_period
    text = stimulus(vdd, [(band, fine, 0.0), (power_band, FINES // 2, step)], arm_low + 1.0e-9,
                    references=[release_edge], inj_en=True, arm_low=arm_low, max_step=SWEEP_STEP)
    waves = run(setup, f"{setup.corner}_release", text)
    released = released_edges(waves, level, vdd, step, power_period)
    try:
        offset = release_offset(released["first_rise"], released["pulse_centre"], neutral, period)
    except ValueError as error:
        raise spice.SimulationError(f"release at {setup.corner}: {error}") from None
    return release_figures(released, offset, power_band)


_RATIO_INJECTED = {}


def injections(setup, ratios=RATIOS, f_ref=250e6, codes=None, release_ratio=18):
    """Injection figures of each ratio at its lock codes, as {ratio: figures}, each with the release figures
    under "release", measured once at release_ratio. codes are {ratio: (band, fine)}, from ratio_codes when not
    given. A second call on the same corner and cells within one process returns the first result."""
    if release_ratio not in ratios:
        raise ValueError(f"the release ratio {release_ratio} is not among the ratios {ratios}")
    codes = dict(codes) if codes else None
    key = (_design_key(setup), tuple(ratios), f_ref, release_ratio, tuple(sorted((codes or {}).items())))
    if key not in _RATIO_INJECTED:
        codes = codes or ratio_codes(setup, ratios, f_ref)

        # the ratios side by side, each in its own simulator slot
        def measured(n):
            with spice.tally() as spent:
                figures = ratio_injection(setup, n, *codes[n], f_ref=f_ref)
            figures["ratio_cpu_s"] = spent.seconds
            return figures

        with ThreadPoolExecutor(max_workers=len(ratios)) as pool:
            found = dict(zip(ratios, pool.map(measured, ratios)))
        spice.book(sum(figures["ratio_cpu_s"] for figures in found.values()))
        chosen = found[release_ratio]
        with spice.tally() as spent:
            released = release_run(setup, *codes[release_ratio], chosen["neutral_ps"] * 1e-12,
                                   1e-9 / chosen["inject_freq_ghz"])
        released["release_cpu_s"] = spent.seconds
        for n in ratios:
            found[n]["release"] = released
        _RATIO_INJECTED[key] = found
    return {n: dict(figures, release=dict(figures["release"])) for n, figures in _RATIO_INJECTED[key].items()}


RATIO_FIGURES = ("beta", "hold_range_peak_pct", "correction_early_ps", "correction_late_ps", "zero_early_ps",
                 "zero_late_ps", "zero_gap_early_ps", "zero_gap_late_ps", "neutral_lead_ps", "sense_skew_ps",
                 "sense_hysteresis_ps", "inject_band", "inject_fine", "inject_freq_ghz", "inject_error_pct")


def ratio_figures(injected, keys=RATIO_FIGURES):
    """Figures of injections() by ratio, named KEY_nRATIO (beta_n12, ...)."""
    return {f"{key}_n{n}": figures[key] for n, figures in sorted(injected.items()) for key in keys}


# ------------------------------------------------------------------------------
# Band hops
# ------------------------------------------------------------------------------

LOGIC_TOP = spice.ROOT / "rtl" / "saplock_logic.sv"
# Every hop the logic can make, as (band hopped from, 1 up or 0 down)
EVERY_HOP = tuple((band, 1) for band in range(BANDS - 1)) + tuple((band, 0) for band in range(1, BANDS))
HOPS = len(EVERY_HOP)
HOP_GROUPS = 8               # groups of neighbouring bands in each direction
HOP_SETTLE = 1.2             # periods
# A hop can be a few fine LSB, and the period that a run finds moves with where its time points fall on the
# edges, so the step is a 64th of the fastest period and each window spans 4.6 periods. At a 32nd with 2.3
# periods the hops of bands 0 to 15 at typical moved by up to 0.056 % against a 128th with 4.6 periods.
HOP_MEASURE = 4.6            # periods
HOP_STEP_SHARE = 64          # largest step, as a share of the group's fastest period
# The ring's period falls for about 3 ns after its release, by 0.26 % at slow, so a sweep that needs the settled
# period starts its first window 3.5 ns after it. With 1 ns, the first window of a hop chain at slow read a period
# 0.1 % long against the next code's.
RELEASE_LEAD = 3.5e-9
HOP_LEAD = RELEASE_LEAD
HOP_RETRY_STEP = 0.8         # share of the step that a stalled chain is run again on
# A learning hop lands at its reset code and at this many codes either side. With the reset code at 113, the needs
# of the fastest bands at typical, slow and fast (95.7 to 117.0) lie within 6 codes of the two nearest probes.
HOP_PROBE = 12               # codes
SHARED_PATTERNS = 3          # band-bit patterns below this share a hop-table entry over all their hops
LEARN_LOW, LEARN_HIGH = 64, 191    # distances that the logic's hop table learns (rtl/hop_table.sv)
SWEEP_SPAN = 3               # codes either side of the learned code at which the sweep of every band lands
HOP_TABLE_NAMES = {1: "HOP_UP", 0: "HOP_DOWN"}
HOP_PAGE_CORNERS = ("typical", "slow", "fast")


def hop_tables(text):
    """Reset hop codes of the logic's top module as {1: HOP_UP, 0: HOP_DOWN}, each a tuple indexed by band-bit
    pattern."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    tables = {}
    for up, name in HOP_TABLE_NAMES.items():
        found = re.findall(rf"\bparameter\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*{name}\s*=\s*\{{([^}}]*)\}}", text)
        if len(found) != 1 or len(re.findall(rf"\b{name}\s*=", text)) != 1:
            raise ValueError(f"the logic gives the table {name} {len(found)} times in the packed format, not once")
        width, body = found[0]
        entries = [entry.strip() for entry in body.split(",")]
        if int(width) != 8 * BAND_BITS - 1 or len(entries) != BAND_BITS:
            raise ValueError(f"{name} holds {len(entries)} entries in {int(width) + 1} bits, not {BAND_BITS} bytes")
        codes = []
        for entry in entries:
            match = re.fullmatch(r"8'd(\d+)", entry)
            if not match:
                raise ValueError(f"{name} entry {entry!r} is not a decimal byte (8'dN)")
            if not 0 < int(match[1]) < FINES - 1:
                raise ValueError(f"{name} entry {match[1]} lies outside the fine range")
            codes.append(int(match[1]))
        # pattern 6 is written first
        tables[up] = tuple(reversed(codes))
    return tables


def hop_pattern(band, up):
    """Band-bit pattern of a hop: the trailing ones of the lower of its two bands."""
    if (band, up) not in EVERY_HOP:
        raise ValueError(f"no hop {'up' if up else 'down'} from band {band}")
    lower = band if up else band - 1
    return (lower ^ (lower + 1)).bit_length() - 1


def hop_entry(band, up):
    """Entry of the logic's hop table that a hop loads and learns: one for each of the three low band-bit patterns,
    whose hops lie close together, and one for each hop of patterns 3 to 6, as rtl/hop_table.sv keeps them."""
    pattern = hop_pattern(band, up)
    lower = band if up else band - 1
    if pattern < SHARED_PATTERNS:
        return pattern
    return {3: 3 + (lower >> 4), 4: 11 + (lower >> 5), 5: 15 + (lower >> 6)}.get(pattern, 17)


def entry_groups(hops):
    """Hops grouped by the table entry and direction they share, each group in band order."""
    groups = {}
    for hop in sorted(hops):
        groups.setdefault((hop_entry(*hop), hop[1]), []).append(hop)
    return list(groups.values())


def pattern_hops(pattern, up):
    """Hops of one band-bit pattern and direction, fastest band first."""
    return [hop for hop in EVERY_HOP if hop[1] == up and hop_pattern(*hop) == pattern]


# The logic replaces a pattern's entry at every hop of that pattern and direction, so a hop lands with the code
# that the last such hop settled to, at the neighbouring band of the pattern in a steady drift. The code a hop needs
# changes most with the band at the fast bands, so the blocks bench measures each pattern at its two fastest bands,
# 26 hops as pattern 6 has one band each way. The sweep of every band learns its first codes at each pattern's
# fastest band.
HOP_PATTERNS = tuple(pattern_hops(pattern, up)[0] for up in (1, 0) for pattern in range(BAND_BITS))
HOP_PATTERN_LEADS = tuple(sorted({hop for up in (1, 0) for pattern in range(BAND_BITS)
                                  for hop in pattern_hops(pattern, up)[:2]}, key=lambda hop: (-hop[1], hop[0])))


def hop_codes(hop, code):
    """The (band, fine) codes that a hop leaves and lands on with the hop code given."""
    band, up = hop
    if up:
        return (band, FINES - 1), (band + 1, FINES - 1 - code)
    return (band, 0), (band - 1, code)


def probe_codes(code):
    """Hop codes of a learning hop around a reset code."""
    return sorted({min(FINES - 2, max(1, code + shift)) for shift in (-HOP_PROBE, 0, HOP_PROBE)})


def hop_chains(plan, groups=HOP_GROUPS):
    """Chains of (hop, hop code) for {hop: hop codes}, a code of None being the band end that the hop leaves. The
    up and the down hops are each split into groups of neighbouring bands, up chains climbing and down chains
    descending, and every hop's end is followed by its landing codes."""
    if groups < 1:
        raise ValueError(f"{groups} groups of hops")
    chains = []
    for up in (1, 0):
        hops = sorted((hop for hop in plan if hop[1] == up), reverse=not up)
        if not hops:
            continue
        for part in np.array_split(np.arange(len(hops)), min(groups, len(hops))):
            chain = []
            for index in part:
                hop = hops[int(index)]
                if not plan[hop]:
                    raise ValueError(f"no hop code for the hop {'up' if up else 'down'} from band {hop[0]}")
                chain += [(hop, None)] + [(hop, int(code)) for code in plan[hop]]
            chains.append(chain)
    return chains


def hop_measure(setup, plan, tag, groups=HOP_GROUPS, jobs=None, settle_periods=HOP_SETTLE,
                measure_periods=HOP_MEASURE, step_share=HOP_STEP_SHARE, lead=HOP_LEAD):
    """Frequencies of the hops in {hop: hop codes} as {hop: {"end": f, "landing": {hop code: f}}} (Hz), with the
    largest settling drift (%) and CPU seconds. The chains of hop_chains run side by side, jobs at a time, each with
    its largest step from its own fastest period."""
    period_ends = ends(setup)
    runs, counts = [], {1: 0, 0: 0}
    for chain in hop_chains(plan, groups):
        up = chain[0][0][1]
        runs.append((f"{setup.corner}_{tag}_{'up' if up else 'down'}{counts[up]}", chain))
        counts[up] += 1

    def measured(run):
        name, chain = run
        codes = [hop_codes(hop, 0 if code is None else code)[0 if code is None else 1] for hop, code in chain]
        periods = [period_estimate(period_ends, band, fine) for band, fine in codes]
        step = min(periods) / step_share
        with spice.tally() as spent:
            try:
                freqs, drift = sweep(setup, codes, periods, name, settle_periods, measure_periods, max_step=step,
                                     lead=lead)
            except spice.SimulationError as error:
                # At fast, the chain of bands 80 to 95 stopped 71 ps into the supply ramp with a time step too
                # small on a band line. A chain that stops so is run once more on a shorter step.
                if "Timestep too small" not in str(error):
                    raise
                freqs, drift = sweep(setup, codes, periods, f"{name}_retry", settle_periods, measure_periods,
                                     max_step=step * HOP_RETRY_STEP, lead=lead)
        if len(freqs) != len(chain):
            raise spice.SimulationError(f"{name}: {len(freqs)} frequencies for {len(chain)} codes")
        return list(zip(chain, (float(hz) for hz in freqs))), drift, spent.seconds

    with ThreadPoolExecutor(max_workers=jobs or len(runs)) as pool:
        done = list(pool.map(measured, runs))
    found = {}
    for part, _, _ in done:
        for (hop, code), hz in part:
            entry = found.setdefault(hop, {"landing": {}})
            if code is None:
                entry["end"] = hz
            else:
                entry["landing"][code] = hz
    return found, max(drift for _, drift, _ in done), sum(seconds for _, _, seconds in done)


def _hop_entry(found, hop):
    name = f"the hop {'up' if hop[1] else 'down'} from band {hop[0]}"
    if hop not in found:
        raise ValueError(f"{name} was not measured")
    end, landing = found[hop].get("end"), found[hop].get("landing") or {}
    values = [end] + list(landing.values())
    if end is None or not landing:
        raise ValueError(f"{name} lacks its band end or a landing code")
    if not all(isinstance(value, (int, float)) and np.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"{name} has a frequency that is not finite and positive: {values}")
    return name, float(end), {int(code): float(hz) for code, hz in sorted(landing.items())}


def _line(codes, freqs, target, key):
    """Two neighbouring measured points that bracket target in key (codes or freqs), else the two at its nearer
    side."""
    values = codes if key == "code" else freqs
    for k in range(len(codes) - 1):
        if min(values[k], values[k + 1]) <= target <= max(values[k], values[k + 1]):
            return k
    return 0 if abs(values[0] - target) < abs(values[-1] - target) else len(codes) - 2


def needed_code(found, hop):
    """The hop code (fractional) at which a hop lands on the frequency of the band end it leaves, linear between
    the two measured landing codes that bracket it."""
    name, end, landing = _hop_entry(found, hop)
    if len(landing) < 2:
        raise ValueError(f"{name} has {len(landing)} landing code, and the code it needs takes two")
    codes, freqs = list(landing), list(landing.values())
    if np.any(np.diff(freqs) == 0) or not (np.all(np.diff(freqs) > 0) or np.all(np.diff(freqs) < 0)):
        raise ValueError(f"{name} lands on frequencies that are not monotonic in the hop code: {landing}")
    k = _line(codes, freqs, end, "freq")
    return codes[k] + (end - freqs[k]) * (codes[k + 1] - codes[k]) / (freqs[k + 1] - freqs[k])


def hop_jump(found, hop, code):
    """Jump (%) of the free-running frequency at a hop made with the hop code given, measured there or linear
    between the two measured landing codes that bracket it."""
    name, end, landing = _hop_entry(found, hop)
    if code in landing:
        return 100 * (landing[code] / end - 1)
    if len(landing) < 2:
        raise ValueError(f"{name} was not measured at the hop code {code}")
    codes, freqs = list(landing), list(landing.values())
    k = _line(codes, freqs, code, "code")
    hz = freqs[k] + (code - codes[k]) * (freqs[k + 1] - freqs[k]) / (codes[k + 1] - codes[k])
    return 100 * (hz / end - 1)


def learned_code(found, hop, kept=None):
    """The hop code that tracking settles to after a hop, as the logic keeps it. The logic learns no distance
    outside LEARN_LOW to LEARN_HIGH and keeps the entry it had, given as kept; without kept such a need fails."""
    code = int(round(needed_code(found, hop)))
    if not LEARN_LOW <= code <= LEARN_HIGH:
        if kept is None:
            raise ValueError(f"the hop {'up' if hop[1] else 'down'} from band {hop[0]} needs the code {code}, outside "
                             f"the {LEARN_LOW} to {LEARN_HIGH} that the logic learns")
        return int(kept)
    return code


def hop_figures(jumps, expected=None):
    """Largest jump (%) over every band hop both ways, or over the hops expected, the band hopped from and the
    direction, from {hop: %}."""
    expected = set(EVERY_HOP if expected is None else expected)
    if set(jumps) != expected:
        missing, extra = sorted(expected - set(jumps)), sorted(set(jumps) - expected)
        raise ValueError(f"{len(jumps)} hops for {len(expected)}: missing {missing[:4]}, extra {extra[:4]}")
    values = np.array([jumps[key] for key in sorted(expected)], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a hop jump is not finite")
    worst = sorted(expected)[int(np.argmax(np.abs(values)))]
    return {
        "hop_max_pct": float(abs(jumps[worst])),
        "hop_worst_band": worst[0],
        "hop_worst_up": worst[1],
        "hop_worst_jump_pct": float(jumps[worst]),
        "hops_measured": len(jumps),
    }


def first_figures(found, tables):
    """Largest jump (%) of the hops measured when each is its pattern's first, made with the reset tables."""
    jumps = {hop: hop_jump(found, hop, tables[hop[1]][hop_pattern(*hop)]) for hop in found}
    first = hop_figures(jumps, set(found))
    return {"hop_first_max_pct": first["hop_max_pct"], "hop_first_worst_band": first["hop_worst_band"],
            "hop_first_worst_up": first["hop_worst_up"]}


def neighbour_pairs(hops):
    """(learned at, made at) pairs of neighbouring hops of one pattern and direction, both ways, in band order; a
    pattern with one hop learns from itself."""
    order = sorted(hops)
    if len(order) == 1:
        return [(order[0], order[0])]
    return [pair for low, high in zip(order, order[1:]) for pair in ((low, high), (high, low))]


def learned_figures(found, expected=HOP_PATTERN_LEADS, tables=None):
    """Largest jump (%) of a hop made with the code learned at the neighbouring measured band of the same table
    entry and direction, on either side (at itself for a hop with an entry of its own), with the band it was made
    at, the direction and the band that the code was learned at. tables gives the reset distances that an entry
    keeps where a need lies outside what the logic learns."""
    if set(found) != set(expected):
        missing, extra = sorted(set(expected) - set(found)), sorted(set(found) - set(expected))
        raise ValueError(f"{len(found)} hops for {len(expected)}: missing {missing[:4]}, extra {extra[:4]}")
    jumps = {}
    for hops in entry_groups(found):
        for source, target in neighbour_pairs(hops):
            kept = tables[source[1]][hop_pattern(*source)] if tables else None
            jumps[(source, target)] = hop_jump(found, target, learned_code(found, source, kept))
    pairs = sorted(jumps)
    source, target = pairs[int(np.argmax([abs(jumps[pair]) for pair in pairs]))]
    return {
        "hop_max_pct": float(abs(jumps[(source, target)])),
        "hop_worst_band": target[0],
        "hop_worst_up": target[1],
        "hop_worst_jump_pct": float(jumps[(source, target)]),
        "hop_worst_learned_band": source[0],
        "hops_measured": len(found),
    }


def hop_limit(hold_ranges):
    """Half the smallest hold range (%) of {ratio: hold range}, the largest jump that a hop may make."""
    values = np.array(list(hold_ranges.values()), float)
    if values.size == 0:
        raise ValueError("no hold range to judge the hops against")
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError(f"hold ranges must be finite and positive, not {list(hold_ranges.values())}")
    return float(values.min() / 2)


def _points(found):
    return [[hop[0], hop[1], code, hz] for hop, entry in sorted(found.items())
            for code, hz in [(None, entry["end"])] + sorted(entry["landing"].items())]


def hops(setup, tables=None, jobs=None, wanted=HOP_PATTERN_LEADS, tag="hops"):
    """Band hops of the blocks bench: each hop in wanted lands at its reset code and HOP_PROBE codes either side,
    and is judged with the code learned at the neighbouring measured band of its pattern and direction."""
    tables = hop_tables(LOGIC_TOP.read_text()) if tables is None else tables
    plan = {hop: probe_codes(tables[hop[1]][hop_pattern(*hop)]) for hop in wanted}
    found, drift, seconds = hop_measure(setup, plan, tag, groups=2, jobs=jobs)
    spice.book(seconds)
    figures = learned_figures(found, wanted, tables)
    figures.update(first_figures(found, tables))
    figures["hop_settle_drift_pct"] = drift
    # needed codes and raw points for a study of the hop codes, not figures
    figures["needed"] = [[band, up, needed_code(found, (band, up))] for band, up in sorted(found)]
    figures["points"] = _points(found)
    return figures


def hop_sweep(setup, tables=None, jobs=None, groups=HOP_GROUPS):
    """Every band hop made with the code learned at the neighbouring hop of its pattern and direction, on either
    side, after a learning hop at each pattern's fastest band from the reset tables: the jumps by pattern and
    direction, the jumps with the codes learned at the fastest bands alone, and the first-hop jumps."""
    tables = hop_tables(LOGIC_TOP.read_text()) if tables is None else tables
    plan = {hop: probe_codes(tables[hop[1]][hop_pattern(*hop)]) for hop in HOP_PATTERNS}
    learning, learn_drift, learn_seconds = hop_measure(setup, plan, "learn", groups=2, jobs=jobs)
    learned = {(hop_pattern(*hop), hop[1]): learned_code(learning, hop, tables[hop[1]][hop_pattern(*hop)])
               for hop in HOP_PATTERNS}

    # Two landing codes a hop, SWEEP_SPAN either side of the fastest band's code, give each hop's own need
    plan = {hop: sorted({min(FINES - 2, max(1, learned[(hop_pattern(*hop), hop[1])] + shift))
                         for shift in (-SWEEP_SPAN, SWEEP_SPAN)}) for hop in EVERY_HOP}
    found, drift, seconds = hop_measure(setup, plan, "hops", groups=groups, jobs=jobs)
    spice.book(learn_seconds + seconds)
    jumps, sources = {}, {}
    for hops in entry_groups(EVERY_HOP):
        for source, target in neighbour_pairs(hops):
            jump = hop_jump(found, target, learned_code(found, source, tables[source[1]][hop_pattern(*source)]))
            if target not in jumps or abs(jump) > abs(jumps[target]):
                jumps[target], sources[target] = jump, source[0]
    figures = hop_figures(jumps)
    figures["hop_worst_learned_band"] = sources[(figures["hop_worst_band"], figures["hop_worst_up"])]
    far = {hop: hop_jump(found, hop, learned[(hop_pattern(*hop), hop[1])]) for hop in EVERY_HOP}
    figures["hop_far_max_pct"] = hop_figures(far)["hop_max_pct"]
    figures.update(first_figures(learning, tables))
    figures["hop_settle_drift_pct"] = max(learn_drift, drift)
    figures["patterns"] = []
    for up in (1, 0):
        for pattern in range(BAND_BITS):
            hops_of = pattern_hops(pattern, up)
            worst = max(hops_of, key=lambda hop: abs(jumps[hop]))
            needs = [needed_code(found, hop) for hop in hops_of]
            figures["patterns"].append({
                "pattern": pattern, "up": up, "bands": len(hops_of), "reset_code": tables[up][pattern],
                "needed_low": min(needs), "needed_high": max(needs),
                "first_jump_pct": hop_jump(learning, hops_of[0], tables[up][pattern]),
                "far_jump_pct": max((far[hop] for hop in hops_of), key=abs),
                "worst_band": worst[0], "learned_band": sources[worst], "worst_jump_pct": jumps[worst]})
    figures["jumps"] = [[band, up, jump] for (band, up), jump in sorted(jumps.items())]
    figures["needed"] = [[band, up, needed_code(found, (band, up))] for band, up in sorted(EVERY_HOP)]
    figures["points"] = _points(learning) + _points(found)
    return figures


def hop_page(records, command):
    """Text of the generated page of the hop sweeps, from the record of make hops at each corner."""
    if not records:
        raise ValueError("no hop sweep to list")
    title = "saplock band hops with learned hop codes"
    rule = "=" * len(title)
    text = [rule, title, rule, "",
            f"This page is generated by saplock.ring with the command ``{command}`` at each corner, from the "
            "records that the runs leave in build. It is rewritten on each run, so it is not edited by hand.", "",
            "The logic's hop table keeps, for each direction, one distance for each of the three low band-bit "
            "patterns and one for each hop of patterns 3 to 6, the pattern being the trailing ones of the lower band "
            "of the hop. The first hop of an entry loads its pattern's reset distance, and the distance that "
            "tracking settles to replaces the entry at every hop. Each sweep measures every band hop at two codes "
            "around the code learned at its pattern's fastest band, and judges every hop made with the code that the "
            "neighbouring hop of its entry needed, on either side (its own where the hop has an entry of its own), "
            "as a steady drift would leave it. A jump is the change of the free-running frequency (transistor "
            "figures) and the limit is half the smaller-side hold range of the blocks bench at that corner.", ""]
    for number, record in enumerate(sorted(records, key=lambda record: HOP_PAGE_CORNERS.index(record["corner"])), 1):
        heading = f"{number}. {record['corner'].capitalize()} corner"
        text += [heading, "=" * len(heading), "",
                 f"Run at commit {record['commit']} in {record['cpu_s']:.0f} CPU s. The largest jump is "
                 f"{record['hop_max_pct']:.4f} % ({'up' if record['hop_worst_up'] else 'down'} from band "
                 f"{record['hop_worst_band']}) against a limit of {record['limit_pct']:.4f} %, a ratio of "
                 f"{record['hop_max_pct'] / record['limit_pct']:.2f}. The first hop of each pattern at its fastest "
                 f"band, made with the reset tables, jumps up to {record['hop_first_max_pct']:.4f} %, and a hop made "
                 f"with the code learned at its pattern's fastest band up to {record['hop_far_max_pct']:.4f} %.", "",
                 "The following table lists each pattern and direction.", "",
                 ".. list-table::", "   :header-rows: 1", ""]
        header = ["Pattern", "Direction", "Bands", "Needed codes", "Largest jump (%)", "At band",
                  "Learned at band", "Jump over limit"]
        lines = [header] + [[str(item["pattern"]), "up" if item["up"] else "down", str(item["bands"]),
                             f"{item['needed_low']:.1f} to {item['needed_high']:.1f}",
                             f"{item['worst_jump_pct']:+.4f}", str(item["worst_band"]), str(item["learned_band"]),
                             f"{abs(item['worst_jump_pct']) / record['limit_pct']:.2f}"]
                            for item in record["patterns"]]
        for cells in lines:
            text += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
        text.append("")
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Supply and temperature
# ------------------------------------------------------------------------------

SUPPLY_STEP = -5e-3          # V
TEMP_STEP = 5.0              # degrees C
TEMP_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


def corner_temperature(setup):
    """The temperature (degrees C) that the corner header sets."""
    found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", setup.header.read_text())
    if len(found) != 1:
        raise spice.SimulationError(f"the corner header {setup.header} sets the temperature {len(found)} times, "
                                    "not once")
    return float(found[0])


def analysis_temperature(log):
    """The temperature (degrees C) that an ngspice log says its analysis ran at."""
    found = {float(value) for value in TEMP_LINE.findall(log)}
    if len(found) != 1:
        raise ValueError(f"the log gives {len(found)} analysis temperatures, not one")
    return found.pop()


def drift_figures(f_nominal, f_supply, f_temp, supply_step, temp_step):
    """Supply pushing (% per mV) and temperature coefficient (% per degree C) of the free-running frequency,
    from runs with the supply moved by supply_step (V) and the temperature by temp_step (degrees C)."""
    for value, name in ((f_nominal, "f_nominal"), (f_supply, "f_supply"), (f_temp, "f_temp")):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive frequency, not {value!r}")
    for value, name in ((supply_step, "supply_step"), (temp_step, "temp_step")):
        if not (np.isfinite(value) and value != 0):
            raise ValueError(f"{name} must be finite and not zero")
    return {"pushing_pct_per_mv": 100 * (f_supply / f_nominal - 1) / (supply_step * 1e3),
            "tempco_pct_per_c": 100 * (f_temp / f_nominal - 1) / temp_step}


def hold_equivalents(hold_pct, pushing_pct_per_mv, tempco_pct_per_c):
    """Supply change (mV) and temperature change (degrees C) that move the free-running frequency across a hold
    range of hold_pct (%)."""
    if not (np.isfinite(hold_pct) and hold_pct >= 0):
        raise ValueError(f"the hold range must be finite and not negative, not {hold_pct!r}")
    for value, name in ((pushing_pct_per_mv, "pushing"), (tempco_pct_per_c, "tempco")):
        if not (np.isfinite(value) and value != 0):
            raise ValueError(f"the {name} must be finite and not zero")
    return {"hold_supply_mv": hold_pct / abs(pushing_pct_per_mv), "hold_temp_c": hold_pct / abs(tempco_pct_per_c)}


def drift(setup, band, fine, frequency, supply_step=SUPPLY_STEP, temp_step=TEMP_STEP, settle_periods=2.0,
          measure_periods=6.0):
    """Supply pushing and temperature coefficient of the free-running frequency at one code near frequency (Hz),
    from three tuning-bench runs: at the corner, with the supply moved by supply_step (V) and with the
    temperature moved by temp_step (degrees C). The moves are lines of stimulus.spice after the corner's."""
    vdd, temp = _vdd(setup), corner_temperature(setup)
    period = 1 / frequency
    steps, windows, settle, stop = sweep_plan([(band, fine)], [period], settle_periods, measure_periods, 1.0e-9)
    moved = {}
    for name, supply, temperature in (("nominal", vdd, temp), ("supply", vdd + supply_step, temp),
                                      ("temp", vdd, temp + temp_step)):
        # One LSB is 0.03 ps of period, and steps coarser than about period/60 add period noise of that size
        text = tuning_stimulus(supply, steps, stop, max_step=period / 70)
        if supply != vdd:
            text += f".param vdd={supply:.6g}\n"
        if temperature != temp:
            text += f".temp {temperature:.6g}\n"
        result = spice.run_bench(setup, TUNING_BENCH, f"{setup.corner}_drift_{name}", text, parents=["ring"])
        try:
            seen = analysis_temperature(result.log)
        except ValueError as error:
            raise spice.SimulationError(f"{setup.corner}_drift_{name}: {error}") from None
        if abs(seen - temperature) > 1e-6 or abs(result.values.get("ring_supply", np.nan) - supply) > 1e-5:
            raise spice.SimulationError(f"{setup.corner}_drift_{name} ran at {seen} degrees C and "
                                        f"{result.values.get('ring_supply')} V, not {temperature} and {supply}")
        waves = result.waves()
        freqs, _ = window_frequencies(waves["time"], waves["v(tap_p)"], supply / 2, windows, settle)
        moved[name] = float(freqs[0])
    figures = drift_figures(moved["nominal"], moved["supply"], moved["temp"], supply_step, temp_step)
    figures.update(drift_band=band, drift_fine=fine, drift_freq_ghz=moved["nominal"] * 1e-9,
                   drift_supply_mv=supply_step * 1e3, drift_temp_c=temp_step)
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _print(figures, suffix=""):
    for key, value in figures.items():
        if isinstance(value, (dict, list, tuple)):
            continue
        print(f"{key}{suffix} = {value:.6g}" if isinstance(value, float) else f"{key}{suffix} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.ring", description="ring oscillator benches")
    parser.add_argument("corner", nargs="?", default=None)
    parser.add_argument("--only", choices=["tuning", "injection", "release", "drift"], action="append")
    parser.add_argument("--folder", default=None, help="run folder, build/runs/CORNER when not given")
    parser.add_argument("--fine-steps", action="store_true", help="tuning measures the fine steps at band 0 too")
    args = parser.parse_args(argv)
    setup = spice.setup(folder=args.folder, corner=args.corner)
    chosen = set(args.only or ["tuning", "injection", "release", "drift"])
    began, cpu = clock.time(), {}

    def timed(label, job, *arguments, **options):
        start = _cpu_seconds()
        result = job(*arguments, **options)
        cpu[label] = _cpu_seconds() - start
        return result

    # tuning, then the lock codes of every ratio from its band ends where it measured them
    points = ()
    if "tuning" in chosen:
        tuned = timed("tuning", tuning, setup, ratios=RATIOS, fine_steps=args.fine_steps)
        _print(tuned)
        points = tuned["points"]
    codes = timed("codes", ratio_codes, setup, points=points)
    for n, (band, fine) in sorted(codes.items()):
        print(f"lock_band_n{n} = {band}\nlock_fine_n{n} = {fine}")

    # injection at every ratio, and release at 18, which reads its neutral point
    injected = None
    if chosen & {"injection", "release"}:
        injected = timed("injection", injections, setup, codes=codes)
        for n, figures in sorted(injected.items()):
            _print(figures, f"_n{n}")
            cpu[f"injection_n{n}"] = figures["ratio_cpu_s"]
        _print(injected[18]["release"])

    # supply and temperature at the lock codes of 18
    if "drift" in chosen:
        moved = timed("drift", drift, setup, *codes[18], 18 * 250e6)
        _print(moved)
        if injected:
            _print(hold_equivalents(injected[18]["hold_range_peak_pct"], moved["pushing_pct_per_mv"],
                                    moved["tempco_pct_per_c"]))

    for label, seconds in cpu.items():
        print(f"{label}_cpu_s = {seconds:.1f}")
    print(f"ring_cpu_s = {sum(seconds for label, seconds in cpu.items() if '_n' not in label):.1f}")
    print(f"ring_minutes = {(clock.time() - began) / 60:.3g}", flush=True)


if __name__ == "__main__":
    main()
