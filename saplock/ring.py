# ------------------------------------------------------------------------------
# ring.py    ring oscillator benches for tuning, release and injection
# ------------------------------------------------------------------------------

import argparse
import time as clock

import numpy as np

from saplock import measure, spice

BAND_BITS = 7
FINE_BITS = 8
BANDS = 2**BAND_BITS
FINES = 2**FINE_BITS

EDGE = 20e-12                # source edges ahead of the kit inverters
T_ARM = 1.5e-9               # arm rises once the bias has settled
T_RELEASE = 2.0e-9           # centre of the releasing rel pulse
PULSE_WIDTH = 30e-12         # stand-in rel pulse width at the source
REF_HIGH = 0.5e-9            # high time of each reference edge fed to the pulser
REF_TO_PULSE = 50e-12        # first guess of the source edge to pulse centre delay
MAX_STEP = 1.5e-12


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


def _driven(name, line, levels, load, vdd):
    """A code or control line driven by a kit inverter from a PWL source of the opposite level."""
    inverted = [(start, vdd - volts) for start, volts in levels]
    return (f"Vsrc_{name} src_{name} 0 PWL({pwl(inverted)})\n"
            f"Xdrv_{name} 0 vdd_aux src_{name} {line} INVx1_ASAP7_75t_L\n"
            f"Cline_{name} {line} 0 {{{load}*cap_scale*wire_scale}}\n")


def _kit_cells(setup):
    text = setup.netlist.read_text().upper()
    return "" if "INVX1_ASAP7_75T_L" in text else spice.kit_subcircuits(["INVx1_ASAP7_75t_L"])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ring_deck(setup, band, fine, windows=None, settle=1.0e-9, stop=None, references=(), release=T_RELEASE,
              rel_from_pulser=False, arm_low=None, waves=("tap_p",), max_step=MAX_STEP, name="ring"):
    """Ring, bias and loads, released by ring_stop. windows is a list of (band, fine, start) code steps.
    references are the rise times of the reference source that feeds refbuf and the pulser, with inj_en high.
    With rel_from_pulser the ring takes rel from the pulser, otherwise from a stand-in pulse at release."""
    vdd = setup.params.get("vdd", 0.7)
    steps = windows or [(band, fine, 0.0)]
    if steps[0][2] != 0.0:
        raise ValueError("the first code step must start at 0")
    stop = stop or (release + settle + 2e-9)

    lines = [f"* ring bench {name} at {setup.corner}", setup.includes(["ring"]), _kit_cells(setup),
             ".options method=trap", ""]

    # supplies
    lines += [f"Vring vdd_ring 0 {{vdd}}", f"Vaux vdd_aux 0 {{vdd}}", ""]

    # codes
    for bit in range(BAND_BITS):
        levels = [(start, vdd * code_bits(b, BAND_BITS)[bit]) for b, _, start in steps]
        lines.append(_driven(f"band{bit}", f"band{bit}", _merge(levels), "2f", vdd))
    for bit in range(FINE_BITS):
        levels = [(start, vdd * code_bits(f, FINE_BITS)[bit]) for _, f, start in steps]
        lines.append(_driven(f"fine{bit}", f"fine{bit}", _merge(levels), "2f", vdd))

    # bias, arm, release and injection
    arm = [(0.0, 0.0), (T_ARM, vdd)] + ([(arm_low, 0.0)] if arm_low else [])
    lines.append(_driven("en", "en", [(0.0, vdd)], "2f", vdd))
    lines.append(_driven("arm", "arm", arm, "2f", vdd))
    if not rel_from_pulser:
        lines.append(_driven("rel", "rel", pulse_levels([release], PULSE_WIDTH, vdd, False), "1f", vdd))

    # reference path
    if references or rel_from_pulser:
        reference = [(0.0, 0.0)]
        for rise in sorted(references):
            reference += [(rise, vdd), (rise + REF_HIGH, 0.0)]
        lines.append(_driven("ref", "ref", reference, "1f", vdd))
        lines.append(_driven("inj_en", "inj_en", [(0.0, vdd)], "2f", vdd))
        pulser_rel = "rel" if rel_from_pulser else "rel_spare"
        lines += [
            "Xrefbuf ref refb vdd_aux 0 refbuf",
            f"Xpulser refb inj_en pulse {pulser_rel} refd vdd_aux 0 pulser",
            "Crefb refb 0 {1f*cap_scale*wire_scale}",
            "Cpulse pulse 0 {1f*cap_scale*wire_scale}",
            "Crefd refd 0 {1f*cap_scale*wire_scale}",
            "Nrefd_p refd_x refd vdd_aux vdd_aux pmos_lvt l=20n nfin=1",
            "Nrefd_n refd_x refd 0 0 nmos_lvt l=20n nfin=1",
            "Crefd_x refd_x 0 {0.15f*cap_scale*wire_scale}",
        ]
        if rel_from_pulser:
            lines.append("Crel rel 0 {1f*cap_scale*wire_scale}")
        else:
            lines += ["Nrel_spare 0 rel_spare 0 0 nmos_lvt l=20n nfin=12",
                      "Crel_spare rel_spare 0 {1f*cap_scale*wire_scale}"]
    else:
        lines.append(_driven("pulse", "pulse", [(0.0, 0.0)], "1f", vdd))

    # blocks
    bands = " ".join(f"band{bit}" for bit in range(BAND_BITS))
    fines = " ".join(f"fine{bit}" for bit in range(FINE_BITS))
    lines += [
        "Xbias en vbp vdd_aux 0 bias",
        f"Xring {bands} {fines} vbp pulse rel arm tap_p tap_n vdd_ring 0 ring",
        "Xout tap_n clk_out vdd_aux 0 outbuf",
        "Cvbp vbp 0 {1f*cap_scale*wire_scale}",
        "Ctap_p tap_p 0 {1f*cap_scale*wire_scale}",
        "Ctap_n tap_n 0 {1f*cap_scale*wire_scale}",
        "Cclk_out clk_out 0 {10f*cap_scale}",
        "",
        "* divider input inverter as the tap_p load",
        "Nload_p div_in tap_p vdd_aux vdd_aux pmos_lvt l=20n nfin=2",
        "Nload_n div_in tap_p 0 0 nmos_lvt l=20n nfin=2",
        "Cdiv_in div_in 0 {1f*cap_scale*wire_scale}",
        "",
    ]

    # run
    if len(steps) == 1:
        lines += [
            f".meas tran t_first when v(tap_p)={{vdd/2}} rise=1 td={release + settle:.6g}",
            f".meas tran t_last when v(tap_p)={{vdd/2}} rise=5 td={release + settle:.6g}",
            ".meas tran freq_ghz param='4e-9/(t_last-t_first)'",
        ]
    # The stop latch and the open bank plates keep the DC solution from converging, so the run starts from zero.
    # The control block ends in quit because batch mode would otherwise run the .tran a second time.
    vectors = " ".join(f"v({wave})" for wave in waves) + " i(vring)"
    lines += [
        f".tran 1p {stop:.6g} 0 {max_step:.3g} uic",
        ".control", "run", spice.WAVE_CONTROL, f"wrdata {name}.dat {vectors}", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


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


def tuning_figures(fast_end, slow_end):
    """Range figures from f (Hz) of every band at fine code 0 (fast_end) and at the last fine code (slow_end)."""
    fast_end, slow_end = np.asarray(fast_end, float), np.asarray(slow_end, float)
    if fast_end.ndim != 1 or fast_end.shape != slow_end.shape or fast_end.size < 2:
        raise ValueError("fast_end and slow_end need one frequency per band, at least two bands")
    if np.any(~np.isfinite(fast_end)) or np.any(~np.isfinite(slow_end)) or np.any(slow_end <= 0):
        raise ValueError("frequencies must be finite and positive")
    if np.any(slow_end > fast_end):
        raise ValueError("a band is faster at its slow fine end; fine code order is reversed")
    overlap = 100 * (fast_end[1:] - slow_end[:-1]) / slow_end[:-1]
    steps = 100 * np.concatenate([fast_end[:-1] / fast_end[1:] - 1, slow_end[:-1] / slow_end[1:] - 1])
    lsb = 100 * (fast_end / slow_end - 1) / (FINES - 1)
    return {
        "f_high_ghz": fast_end[0] * 1e-9,
        "f_low_ghz": slow_end[-1] * 1e-9,
        "overlap_pct": float(overlap.min()),
        "overlap_band": int(np.argmin(overlap)),
        "band_step_max_pct": float(steps.max()),
        "band_step_min_pct": float(steps.min()),
        "fine_lsb_max_pct": float(lsb.max()),
        "fine_range_steps": float(np.min((fast_end[:-1] / slow_end[:-1] - 1) / (fast_end[:-1] / fast_end[1:] - 1))),
    }


def fine_step_ratios(freqs, pairs, lowest, highest):
    """Each measured fine step (code k to k + 1) over the mean step from code 0 to the last code."""
    mean = (freqs[lowest] - freqs[highest]) / (FINES - 1)
    if not mean > 0:
        raise ValueError("the fine code does not lower the frequency from end to end")
    return np.array([(freqs[low] - freqs[high]) / mean for low, high in pairs])


def injection_figures(delays, shifts, period, span=1 / 16):
    """beta, neutral delay (s) and sign changes from the shift of the ring (s, later positive) against pulse delay.
    beta is the slope of a line through the points within span cycles of the neutral point."""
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

    # Take the stable point with the steepest slope. Its line goes through the points within span cycles.
    best = None
    for neutral in stable:
        offset = (delays - neutral + period / 2) % period - period / 2
        near = np.abs(offset) <= span * period
        if near.sum() < 3:
            continue
        slope = np.polyfit(offset[near], shifts[near], 1)[0]
        if best is None or slope > best[0]:
            best = (slope, neutral)
    if best is None:
        raise ValueError("too few points near any neutral point to fit beta")
    crossings = int(np.sum(np.sign(wrapped_s[1:]) != np.sign(wrapped_s[:-1])))
    return {"beta": float(best[0]), "neutral_s": float(best[1]), "sign_changes": crossings,
            "correction_max_s": float(np.max(np.abs(shifts)))}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _level(setup):
    return setup.params.get("vdd", 0.7) / 2


def _sweep(setup, codes, periods, name, settle_periods=1.2, measure_periods=2.3, max_step=MAX_STEP, lead=2.0e-9):
    """f (Hz) of each (band, fine) code, stepped in one transient, with windows sized from estimated periods."""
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
    deck = ring_deck(setup, None, None, windows=steps, stop=start, max_step=max_step, name=name)
    result = spice.run(deck, setup.folder, name)
    waves = result.waves()
    return window_frequencies(waves["time"], waves["v(tap_p)"], _level(setup), windows, settle)


def _ends(setup):
    """Periods (s) at the fast end (band 0, fine 0) and the slow end (last band, last fine)."""
    freqs, _ = _sweep(setup, [(0, 0), (BANDS - 1, FINES - 1)], [1 / 6e9, 1 / 1.5e9], f"{setup.corner}_ends",
                      settle_periods=1.5, measure_periods=4)
    return 1 / freqs[0], 1 / freqs[1]


def _period_estimate(ends, band, fine, fine_bands=2.25):
    """Period from a capacitance linear in band and fine code, fine range worth fine_bands band steps."""
    fast, slow = ends
    weight = band + fine_bands * fine / (FINES - 1)
    return fast + (slow - fast) * weight / (BANDS - 1 + fine_bands)


def band_for(ends, frequency, fine=FINES // 2, fine_bands=2.25):
    """The band whose estimated frequency at this fine code is nearest the target."""
    fast, slow = ends
    weight = (1 / frequency - fast) / (slow - fast) * (BANDS - 1 + fine_bands) - fine_bands * fine / (FINES - 1)
    return int(min(BANDS - 1, max(0, round(weight))))


def tuning(setup, fine_codes=None):
    """Every band at both fine ends, and fine steps at band 0 around each binary carry."""
    ends = _ends(setup)

    # bands, snaking between the fine ends
    codes = []
    for band in range(BANDS):
        pair = [(band, 0), (band, FINES - 1)]
        codes += pair if band % 2 == 0 else pair[::-1]
    periods = [_period_estimate(ends, band, fine) for band, fine in codes]
    freqs, drift = _sweep(setup, codes, periods, f"{setup.corner}_bands", settle_periods=0.6, measure_periods=2.15,
                          max_step=ends[0] / 40)
    measured = dict(zip(codes, freqs))
    figures = tuning_figures([measured[(b, 0)] for b in range(BANDS)], [measured[(b, FINES - 1)] for b in range(BANDS)])
    figures["settle_drift_pct"] = drift

    # fine carries at band 0, long windows because one LSB is under 0.03 ps of period
    fine_codes = fine_codes or sorted({0, FINES - 1} | {c for bit in range(FINE_BITS) for c in (2**bit - 1, 2**bit)})
    codes = [(0, fine) for fine in fine_codes]
    periods = [_period_estimate(ends, 0, fine) for fine in fine_codes]
    freqs, fine_drift = _sweep(setup, codes, periods, f"{setup.corner}_fine", settle_periods=3, measure_periods=8,
                               max_step=1e-12)
    by_code = dict(zip(fine_codes, freqs))
    pairs = [(low, low + 1) for low in fine_codes if low + 1 in by_code]
    ratios = fine_step_ratios(by_code, pairs, 0, FINES - 1)
    worst, index = measure.worst(ratios, bigger_is_worse=False)
    figures.update(fine_step_worst=worst, fine_step_worst_code=pairs[index][0], fine_step_max=float(ratios.max()),
                   fine_settle_drift_pct=fine_drift)
    return figures


def release(setup, frequency=4e9):
    """Delay from the rel pulse centre and from the pulse centre to the first tap_p rise, with rel and pulse from
    one reference edge through refbuf and the pulser, the stop before it and after arm falls, ring power."""
    ends = _ends(setup)
    band = band_for(ends, frequency)
    arm_low = T_RELEASE + 3e-9
    stop = arm_low + 1.5e-9
    name = f"{setup.corner}_release"
    deck = ring_deck(setup, band, FINES // 2, stop=stop, references=[T_RELEASE - REF_TO_PULSE], rel_from_pulser=True,
                     arm_low=arm_low, waves=("tap_p", "tap_n", "rel", "arm", "pulse"), name=name)
    waves = spice.run(deck, setup.folder, name).waves()
    time, level = waves["time"], _level(setup)

    rel_up = measure.crossings(time, waves["v(rel)"], level, "rise")
    rel_down = measure.crossings(time, waves["v(rel)"], level, "fall")
    if rel_up.size != 1 or rel_down.size != 1:
        raise spice.SimulationError(f"the rel line shows {rel_up.size} rises and {rel_down.size} falls, not one pulse")
    centre = (rel_up[0] + rel_down[0]) / 2
    pulses, _ = _pulse_centres(time, waves["v(pulse)"], level)
    if pulses.size != 1:
        raise spice.SimulationError(f"the pulse line shows {pulses.size} pulses, not one")
    edges = measure.crossings(time, waves["v(tap_p)"], level, "rise")
    before = edges[edges < centre]
    after = edges[edges >= centre]
    if after.size < 4:
        raise spice.SimulationError(f"the ring gave {after.size} tap_p rises after release")
    arm_fall = measure.crossings(time, waves["v(arm)"], level, "fall")
    if arm_fall.size != 1:
        raise spice.SimulationError("the arm line did not fall once")
    late = edges[edges > arm_fall[0] + 2 * (after[1] - after[0])]
    held = time < centre - 50e-12
    free = after[after < arm_fall[0]]
    power = measure.power(time, waves["i(vring)"], setup.params.get("vdd", 0.7), free[1], free[-1])
    return {
        "release_delay_ps": (after[0] - centre) * 1e12,
        "release_after_pulse_ps": (after[0] - pulses[0]) * 1e12,
        "rel_lead_ps": (pulses[0] - centre) * 1e12,
        "edges_before_release": int(before.size),
        "tap_p_held_max_v": float(waves["v(tap_p)"][held & (time > T_ARM)].max()),
        "edges_after_arm_low": int(late.size),
        "power_band": band,
        "power_freq_ghz": measure.frequency(free[1:]) * 1e-9,
        "ring_power_mw": power * 1e3,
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


def injection(setup, n=18, points=16, fine_points=9, f_ref=250e6, spacing=6, reach=0.1):
    """Phase correction of one pulse from the real refbuf and pulser over the whole ring cycle near N times
    the reference, then a closer sweep within reach cycles of the stable neutral point for beta and the peaks."""
    ends = _ends(setup)
    band = band_for(ends, n * f_ref)
    level = _level(setup)

    # free-running edges to place the pulses on
    start = T_RELEASE + 1.0e-9
    deck = ring_deck(setup, band, FINES // 2, stop=start + 2.0e-9, name=f"{setup.corner}_free")
    waves = spice.run(deck, setup.folder, f"{setup.corner}_free").waves()
    rises = measure.crossings(waves["time"], waves["v(tap_p)"], level, "rise")
    rises = rises[rises > start - 0.5e-9]
    period = 1 / measure.frequency(rises)
    first = rises[0] + 4 * period
    pulse = {"lag": REF_TO_PULSE, "width": [], "height": [], "refd": []}

    def sweep(fractions, name, expected=None):
        # Each pulse moves the ring for good, so later pulses are placed after the shifts the earlier ones should cause.
        centres, moved = [], 0.0
        for k, fraction in enumerate(fractions):
            centres.append(first + (k * spacing + fraction % 1) * period + moved)
            moved += expected(fraction % 1) if expected else 0.0
        sources = [centre - pulse["lag"] for centre in centres]
        stop = centres[-1] + (spacing + 1) * period
        deck = ring_deck(setup, band, FINES // 2, stop=stop, references=sources, waves=("tap_p", "pulse", "refd"),
                         max_step=2e-12, name=name)
        waves = spice.run(deck, setup.folder, name).waves()
        found, widths = _pulse_centres(waves["time"], waves["v(pulse)"], level)
        if found.size != len(sources):
            raise spice.SimulationError(f"{name}: {found.size} pulses for {len(sources)} reference edges")
        pulse["lag"] = float(np.mean(found - np.array(sources)))
        pulse["width"] += list(widths)
        refd = measure.crossings(waves["time"], waves["v(refd)"], level, "rise")
        for centre in found:
            window = np.abs(waves["time"] - centre) < 0.1e-9
            pulse["height"].append(float(waves["v(pulse)"][window].max()))
            after = refd[(refd > centre - 0.1e-9) & (refd < centre + 0.3e-9)]
            if after.size != 1:
                raise spice.SimulationError(f"{name}: {after.size} refd rises near the pulse at {centre * 1e9:.3f} ns")
            pulse["refd"].append(after[0] - centre)
        return injection_shifts(waves["time"], waves["v(tap_p)"], waves["v(pulse)"], level, period)

    # whole cycle, then around the neutral point
    delays, shifts = sweep([k / points for k in range(points)], f"{setup.corner}_inject")
    try:
        coarse = injection_figures(delays, shifts, period, span=1.5 / points)
    except ValueError as error:
        raise spice.SimulationError(f"injection sweep at {setup.corner}: {error}") from None
    order = np.argsort(delays)
    cycle = np.concatenate([delays[order] - period, delays[order], delays[order] + period]) / period
    curve = np.tile(shifts[order], 3)
    half = (fine_points - 1) / 2
    near = [coarse["neutral_s"] / period + reach * (k - half) / half for k in range(fine_points)]
    close_delays, close_shifts = sweep(near, f"{setup.corner}_neutral", lambda x: np.interp(x, cycle, curve))
    delays, shifts = np.concatenate([delays, close_delays]), np.concatenate([shifts, close_shifts])
    try:
        figures = injection_figures(delays, shifts, period)
    except ValueError as error:
        raise spice.SimulationError(f"injection sweep at {setup.corner}: {error}") from None
    early, late = stable_peaks(delays, shifts, period, figures["neutral_s"])
    return {
        "beta": figures["beta"],
        "neutral_ps": figures["neutral_s"] * 1e12,
        "neutral_cycle": figures["neutral_s"] / period,
        "neutral_lead_ps": (period / 2 - figures["neutral_s"] % (period / 2)) * 1e12,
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
        "curve": sorted(zip(delays / period, shifts * 1e12)),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.ring", description="ring oscillator benches")
    parser.add_argument("corner", nargs="?", default=None)
    parser.add_argument("--only", choices=["tuning", "release", "injection"], action="append")
    parser.add_argument("--folder", default=None, help="run folder, build/runs/CORNER when not given")
    args = parser.parse_args(argv)
    setup = spice.setup(folder=args.folder, corner=args.corner)
    benches = {"tuning": tuning, "release": release, "injection": injection}
    for name in args.only or list(benches):
        began = clock.time()
        figures = benches[name](setup)
        for key, value in figures.items():
            if key != "curve":
                print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
        print(f"{name}_minutes = {(clock.time() - began) / 60:.3g}", flush=True)


if __name__ == "__main__":
    main()
