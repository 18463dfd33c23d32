# ------------------------------------------------------------------------------
# ring.py    ring oscillator benches for tuning, release and injection
# ------------------------------------------------------------------------------

import argparse
import hashlib
import resource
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
RETRY_STEP = 2e-12           # largest step of an injection run repeated after a stalled step
MAX_STEP = 1.5e-12
# A pulse just after a tap_p rise disturbs that rise, and one just before a rise disturbs the rise after it. The
# injection sweep fits its line through the fourth to second rises before a pulse and reads the shift on the second
# to fourth rises after it, so pulses five periods apart leave each other's rises alone.
SHIFT_BEFORE, SHIFT_AFTER = (-4, -2), (1, 3)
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


def sense_neutral(delays, shifts, rough, period, span=6e-12):
    """Zero (s) of a line through the shifts within span of a rough neutral delay, which averages the scatter
    of single shift readings on a close grid."""
    delays, shifts = _sense_pairs(delays, shifts, "shifts")
    offset = _wrap(delays - rough, period)
    near = np.abs(offset) <= span
    if near.sum() < 4 or np.ptp(offset[near]) <= 0:
        raise ValueError(f"{int(near.sum())} points within {span:.3g} s of the neutral point, 4 are needed")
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
    text = tuning_stimulus(_vdd(setup), steps, start, max_step=max_step)
    waves = run(setup, name, text, bench=TUNING_BENCH)
    return window_frequencies(waves["time"], waves["v(tap_p)"], _level(setup), windows, settle)


_ENDS = {}
_INJECTED = {}


def _design_key(setup):
    return hashlib.sha1(setup.header.read_bytes() + setup.netlist.read_bytes()).hexdigest()


def ends(setup):
    """Periods (s) at the fast end (band 0, fine 0) and the slow end (last band, last fine)."""
    # Kept for the life of the process only, under the text of the corner and cells that made it
    key = _design_key(setup)
    if key not in _ENDS:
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
    freqs, drift = sweep(setup, codes, periods, f"{setup.corner}_bands", settle_periods=0.5, measure_periods=2.0,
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


def release(setup, injected=None, n=18, f_ref=250e6):
    """Release figures of the injection bench (injected, its figures at this corner, or a new run): the first
    tap_p rise after the ring is released by a reference edge with injection on, against the injection's tap_p
    neutral point, the stop before release and after arm falls, and ring power near 4 GHz."""
    injected = injected or injection(setup, n=n, f_ref=f_ref)
    return dict(injected["release"])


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


def injection(setup, n=18, points=12, fine_points=7, f_ref=250e6, spacing=5, reach=0.1, power_frequency=4e9,
              sense_points=3, sense_step=1e-12):
    """Phase correction of one pulse from the real refbuf and pulser over the whole ring cycle near N times
    the reference, then a closer sweep within reach cycles of the tap_p neutral point for beta and the peaks,
    and a grid sense_step apart across the correction sensor's flip. The sensor's decision is read after every
    pulse, and its zero is taken against the neutral point of every point swept. The first run releases the ring with injection on and gives the release figures and the ring power.
    A second call on the same corner and cells within one process returns the first result, so that release()
    and injection() cost one sweep together."""
    key = (_design_key(setup), n, points, fine_points, f_ref, spacing, reach, power_frequency, sense_points,
           sense_step)
    if key not in _INJECTED:
        _INJECTED[key] = _injection(setup, n, points, fine_points, f_ref, spacing, reach, power_frequency,
                                    sense_points, sense_step)
    found = dict(_INJECTED[key])
    found["release"] = dict(found["release"])
    return found


def _injection(setup, n, points, fine_points, f_ref, spacing, reach, power_frequency, sense_points, sense_step):
    period_ends = ends(setup)
    band = band_for(period_ends, n * f_ref)
    power_band = band_for(period_ends, power_frequency)
    power_period = period_estimate(period_ends, power_band, FINES // 2)
    vdd, level = _vdd(setup), _level(setup)
    release_edge = T_RELEASE - REF_TO_PULSE
    max_step = 3e-12

    # release, free-running edges to place the pulses on, then the power band and arm low
    step = T_RELEASE + 14 * period_estimate(period_ends, band, FINES // 2)
    arm_low = step + 14 * power_period
    text = stimulus(vdd, [(band, FINES // 2, 0.0), (power_band, FINES // 2, step)], arm_low + 1.0e-9,
                    references=[release_edge], inj_en=True, arm_low=arm_low, max_step=max_step)
    waves = run(setup, f"{setup.corner}_release", text)
    released = released_edges(waves, level, vdd, step, power_period)
    rises = measure.crossings(waves["time"], waves["v(tap_p)"], level, "rise")
    rises = rises[(rises > T_RELEASE + 0.5e-9) & (rises < step)]
    period = 1 / measure.frequency(rises)
    first = rises[0] + 5 * period
    pulse = {"lag": released["pulse_centre"] - release_edge, "width": [], "height": [], "refd": []}

    def pulse_sweep(fractions, name, expected=None):
        # Each pulse moves the ring for good, so later pulses are placed after the shifts the earlier ones should cause.
        centres, moved = [], 0.0
        for k, fraction in enumerate(fractions):
            centres.append(first + (k * spacing + fraction % 1) * period + moved)
            moved += expected(fraction % 1) if expected else 0.0
        sources = [centre - pulse["lag"] for centre in centres]
        stop = centres[-1] + (spacing + 1) * period
        text = stimulus(vdd, [(band, FINES // 2, 0.0)], stop, references=[release_edge] + sources, inj_en=True,
                        max_step=max_step)
        try:
            waves = run(setup, name, text)
        except spice.SimulationError as error:
            # The sensor's latch can stall the step control at the fast corner, so the run is repeated once
            # with a shorter largest step.
            if "Timestep too small" not in str(error):
                raise
            text = stimulus(vdd, [(band, FINES // 2, 0.0)], stop, references=[release_edge] + sources,
                            inj_en=True, max_step=RETRY_STEP)
            waves = run(setup, f"{name}_retry", text)
        time, tap, line = waves["time"], waves["v(tap_p)"], waves["v(pulse)"]
        keep = time > first - 5.5 * period
        found, widths = _pulse_centres(time[keep], line[keep], level)
        if found.size != len(sources):
            raise spice.SimulationError(f"{name}: {found.size} pulses for {len(sources)} reference edges")
        pulse["lag"] = float(np.mean(found - np.array(sources)))
        pulse["width"] += list(widths)
        refd = measure.crossings(time, waves["v(refd)"], level, "rise")
        for centre in found:
            window = np.abs(time - centre) < 0.1e-9
            pulse["height"].append(float(line[window].max()))
            after = refd[(refd > centre - 0.1e-9) & (refd < centre + 0.3e-9)]
            if after.size != 1:
                raise spice.SimulationError(f"{name}: {after.size} refd rises near the pulse at {centre * 1e9:.3f} ns")
            pulse["refd"].append(after[0] - centre)
        # lead is read up to the next reference edge
        edges = np.append(np.array(sources[1:]), time[-1])
        leads = sense_decisions(time, waves["v(lead_sense)"], found + widths / 2, edges, vdd)
        delays, shifts = injection_shifts(time[keep], tap[keep], line[keep], level, period, SHIFT_BEFORE, SHIFT_AFTER)
        return delays, shifts, leads

    # whole cycle, then around the tap_p neutral point
    delays, shifts, leads = pulse_sweep([k / points for k in range(points)], f"{setup.corner}_inject")
    try:
        coarse = injection_figures(delays, shifts, period, span=1.5 / points, near=0.0)
    except ValueError as error:
        raise spice.SimulationError(f"injection sweep at {setup.corner}: {error}") from None
    order = np.argsort(delays)
    cycle = np.concatenate([delays[order] - period, delays[order], delays[order] + period]) / period
    curve = np.tile(shifts[order], 3)
    half = (fine_points - 1) / 2
    near = [coarse["neutral_s"] / period + reach * (k - half) / half for k in range(fine_points)]

    close_delays, close_shifts, close_leads = pulse_sweep(near, f"{setup.corner}_neutral",
                                                          lambda x: np.interp(x, cycle, curve))
    delays, shifts = np.concatenate([delays, close_delays]), np.concatenate([shifts, close_shifts])
    leads = np.concatenate([leads, close_leads])
    try:
        figures = injection_figures(delays, shifts, period, near=0.0)
        offset = release_offset(released["first_rise"], released["pulse_centre"], figures["neutral_s"], period)
    except ValueError as error:
        raise spice.SimulationError(f"injection sweep at {setup.corner}: {error}") from None
    early, late = stable_peaks(delays, shifts, period, figures["neutral_s"])

    # The sensor's grid spans the pair of points where lead turns nearest the neutral point. It has a run of
    # its own, because pulses placed from the whole-cycle curve alone land up to 0.7 ps off a 1 ps grid.
    try:
        rough, _ = sense_zero(delays, leads, figures["neutral_s"], period, reach=reach * period)
    except ValueError:
        rough = figures["neutral_s"]
    order = np.argsort(delays)
    swept = np.concatenate([delays[order] - period, delays[order], delays[order] + period]) / period
    measured = np.tile(shifts[order], 3)
    grid = [(rough + k * sense_step) / period for k in range(-sense_points, sense_points + 1)]
    grid_delays, grid_shifts, grid_leads = pulse_sweep(grid, f"{setup.corner}_sense",
                                                       lambda x: np.interp(x, swept, measured))
    all_delays = np.concatenate([delays, grid_delays])
    all_shifts = np.concatenate([shifts, grid_shifts])
    all_leads = np.concatenate([leads, grid_leads])

    # correction sensor against the neutral point of every point swept
    try:
        neutral = sense_neutral(all_delays, all_shifts, figures["neutral_s"], period)
        zero, gap = sense_zero(all_delays, all_leads, neutral, period, reach=reach * period)
        errors, judged = sense_sign_errors(all_delays, all_shifts, all_leads, neutral, zero, period)
        correction, balanced, ratio = sense_equilibrium(all_delays, all_shifts, zero, period, early, late,
                                                        n * period)
    except ValueError as error:
        raise spice.SimulationError(f"sensor figures at {setup.corner}: {error}") from None
    return {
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
        "pulse_width_ps": float(np.mean(pulse["width"])) * 1e12,
        "pulse_height_v": float(np.min(pulse["height"])),
        "pulse_lag_ps": pulse["lag"] * 1e12,
        "refd_after_pulse_ps": float(np.mean(pulse["refd"])) * 1e12,
        "inject_band": band,
        "inject_freq_ghz": 1e-9 / period,
        "sense_neutral_ps": neutral * 1e12,
        "sense_zero_ps": zero * 1e12,
        "sense_skew_ps": _wrap(zero - neutral, period) * 1e12,
        "sense_zero_gap_ps": gap * 1e12,
        "sense_sign_errors": errors,
        "sense_sign_points": judged,
        "sense_correction_ps": correction * 1e12,
        "equilibrium_pct": balanced,
        "equilibrium_ratio": ratio,
        "curve": sorted(zip(delays / period, shifts * 1e12)),
        "release": {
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
        },
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.ring", description="ring oscillator benches")
    parser.add_argument("corner", nargs="?", default=None)
    parser.add_argument("--only", choices=["tuning", "injection", "release"], action="append")
    parser.add_argument("--folder", default=None, help="run folder, build/runs/CORNER when not given")
    args = parser.parse_args(argv)
    setup = spice.setup(folder=args.folder, corner=args.corner)
    chosen = args.only or ["tuning", "injection", "release"]
    if "release" in chosen and "injection" not in chosen:
        chosen.insert(chosen.index("release"), "injection")

    # release reads the neutral point of the injection sweep
    found, total = {}, 0.0
    for name in ["tuning", "injection", "release"]:
        if name not in chosen:
            continue
        began, cpu = clock.time(), _cpu_seconds()
        found[name] = release(setup, found["injection"]) if name == "release" else globals()[name](setup)
        for key, value in found[name].items():
            if key not in ("curve", "release", "points", "ratio_bands"):
                print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
        spent = _cpu_seconds() - cpu
        total += spent
        print(f"{name}_cpu_s = {spent:.1f}")
        print(f"{name}_minutes = {(clock.time() - began) / 60:.3g}", flush=True)
    print(f"ring_cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
