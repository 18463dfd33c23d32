# ------------------------------------------------------------------------------
# lock.py    closed-loop lock run on transistors
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from saplock import cosim, measure, ring, spice

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 20e-12                # reference source edges
T_FIRST = 2e-9               # first reference edge
T_RESET = 0.5e-9             # rst_n rises between edges
RELEASE_EDGE = 6             # the pulse of this edge releases the ring
TRACK_EDGE = 22              # first tracking decision of the logic
STEP_EDGE = 12               # first edge after the start-up phase step, once the release offset is pulled in
PRESET_OFFSET = 4            # fine LSB between the preset and the lock code, on the slow side
FINAL_CYCLES = 10
MAX_STEP = 2e-12

BAND = [f"band{bit}" for bit in range(7)]
FINE = [f"fine{bit}" for bit in range(8)]
RATIO = [f"n{bit}" for bit in range(5)]
ENABLES = ["bias_en", "ring_en", "inj_en", "restart"]


class LockError(RuntimeError):
    """The loop did not do what the lock run requires."""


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

def reference_edges(cycles, step=0.0, step_edge=STEP_EDGE, late_step=0.0, late_edge=None):
    """Rising reference edge times, shifted by step from step_edge on, and by late_step more from late_edge on."""
    edges = T_FIRST + T_REF * np.arange(cycles + 1)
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
# Deck
# ------------------------------------------------------------------------------

PROBES = ("v(xdut.tap_p)", "v(xdut.pulse)", "v(xdut.refd)", "v(xdut.div)")


def lock_deck(setup, plan, compiled, name, waves=PROBES):
    vdd = setup.params.get("vdd", 0.7)
    rises = reference_edges(plan.cycles, plan.step)
    stop = rises[-1]
    outputs = {bit: f"{bit}_b" for bit in BAND + FINE + RATIO + ENABLES}
    inverted = ["band", "fine", "n"] + ENABLES
    ports = " ".join(f"{bit}_b" for bit in BAND + FINE + RATIO + ENABLES)
    lines = [
        f"* saplock lock run {name} at {setup.corner}",
        setup.includes(["ring", "saplock"]),
        ring._kit_cells(setup),
        ".options method=trap",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vbench vdd_bench 0 {vdd}",
        "",
        "* reference through two kit inverters",
        f"Vref ref_source 0 PWL({reference_pwl(rises, vdd)})",
        "Xref1 0 vdd_bench ref_source ref_mid INVx1_ASAP7_75t_L",
        "Xref2 0 vdd_bench ref_mid ref INVx1_ASAP7_75t_L",
        "Cref ref 0 {1f*cap_scale*wire_scale}",
        f"Vreset rst_n 0 PWL(0 0 {T_RESET:.6g} 0 {T_RESET + EDGE:.6g} {{vdd}})",
        "",
        "* the multiplier",
        f"Xdut ref {ports} lead clk_out vdd 0 saplock",
        "Cload clk_out 0 {10f*cap_scale}",
        "Clead lead 0 {1f*cap_scale*wire_scale}",
        "",
        cosim.instance(compiled, "ref", "rst_n", "lead", outputs, inverted=inverted),
    ]
    if not plan.injection:
        lines.append("* injection held off for the free-running run")
    vectors = " ".join(["v(clk_out)", "v(ref)", "v(lead)", *(f"v({bit}_b)" for bit in FINE), "i(vdd)", *waves])
    lines += [
        f".tran 1p {stop:.9g} 0 {MAX_STEP:.3g} uic",
        ".control", "run", spice.WAVE_CONTROL, f"wrdata {name}.dat {vectors}", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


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


def lock_figures(waves, plan, vdd):
    """Figures of one lock run from its waveforms."""
    time, level = waves["time"], vdd / 2
    rises = reference_edges(plan.cycles, plan.step)
    edges = measure.crossings(time, waves["v(clk_out)"], level, "rise")
    edges = edges[edges > rises[STEP_EDGE - 1]]
    t_ref0 = edges[-1]
    settled = edges[edges > rises[-1] - (FINAL_CYCLES + 0.5) * T_REF]
    figures = {
        "initial_error_ps": measure.initial_error(edges, F_REF, plan.ratio, t_ref0, FINAL_CYCLES) * 1e12,
        "error_ps": measure.peak_error(edges, F_REF, plan.ratio, t_ref0, FINAL_CYCLES) * 1e12,
        "spur_dbc": measure.spur_dbc(settled, F_REF, plan.ratio),
        "locked_freq_ghz": measure.frequency(settled) * 1e-9,
    }

    # codes and decisions half a period after each reference edge
    moments = rises[:-1] + T_REF / 2
    lines = [waves[f"v({bit}_b)"] for bit in FINE]
    codes = codes_at(time, lines, moments, level)
    leads = decisions_at(time, waves["v(lead)"], moments, level)
    final_from = plan.cycles - FINAL_CYCLES
    moved, both = tracking_proof(codes, leads, plan.preset, plan.fine, TRACK_EDGE - 1, final_from)
    figures.update(fine_start=int(plan.preset), fine_end=int(codes[-1]), fine_moved_lsb=moved,
                   lead_both=int(both))
    return figures, codes, leads


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def lock_codes(setup, frequency):
    """Band and fine code whose free-running ring frequency is nearest the target, by a search on the ring bench."""
    ends = ring._ends(setup)
    band = ring.band_for(ends, frequency)

    # band with the target near fine midscale
    for _ in range(4):
        fast_end, slow_end = ring._sweep(setup, [(band, 0), (band, ring.FINES - 1)],
                                [ring._period_estimate(ends, band, 0), ring._period_estimate(ends, band, ring.FINES - 1)],
                                f"{setup.corner}_band{band}", settle_periods=1.5, measure_periods=6)[0]
        if frequency > fast_end:
            band -= max(1, int(round((frequency / fast_end - 1) / 0.01)))
        elif frequency < slow_end:
            band += max(1, int(round((1 - frequency / slow_end) / 0.01)))
        else:
            break
        band = min(ring.BANDS - 1, max(0, band))
    else:
        raise LockError(f"no band covers {frequency * 1e-9:.4g} GHz near band {band}")

    # fine code from the two ends, period taken linear in the code, then the nearest of five codes
    estimate = int(round((1 / frequency - 1 / fast_end) / (1 / slow_end - 1 / fast_end) * (ring.FINES - 1)))
    codes = [(band, fine) for fine in range(estimate - 2, estimate + 3) if 0 <= fine < ring.FINES]
    found = ring._sweep(setup, codes, [1 / frequency] * len(codes), f"{setup.corner}_fine{estimate}",
                        settle_periods=1.5, measure_periods=10, max_step=1e-12)[0]
    return band, codes[int(np.argmin(np.abs(found - frequency)))][1]


def free_running(setup, band, fine, frequency):
    """Free-running frequency (Hz) on the ring bench at these codes, over a long window for 0.01% resolution."""
    found = ring._sweep(setup, [(band, fine)], [1 / frequency], f"{setup.corner}_residual",
                        settle_periods=2, measure_periods=24, max_step=1e-12)[0]
    return float(found[0])


def power_run(setup, ratio=16, cycles=16, settle_edge=10):
    """Supply power (W) of the locked loop at this ratio, over whole reference periods after lock."""
    band, fine = lock_codes(setup, ratio * F_REF)
    plan = Plan(ratio, band, fine, fine, 0.0, cycles)
    compiled = cosim.build(setup.folder / f"logic{ratio}", band=band, fine=fine, ratio=ratio)
    name = f"{setup.corner}_power{ratio}"
    spice.run(lock_deck(setup, plan, compiled, name), setup.folder, name)
    waves = spice.read_waves(setup.folder / f"{name}.dat")
    rises = reference_edges(cycles)
    vdd = setup.params.get("vdd", 0.7)
    return measure.power(waves["time"], waves["i(vdd)"], vdd, rises[settle_edge - 1], rises[-2])


def run(setup, ratio=18, cycles=72, step=80e-12):
    """The whole transistor loop at this ratio: lock codes, the lock run and its figures."""
    ratio = check_ratio(ratio)
    band, fine = lock_codes(setup, ratio * F_REF)
    preset = min(ring.FINES - 1, fine + PRESET_OFFSET)
    plan = Plan(ratio, band, fine, preset, step, cycles)
    compiled = cosim.build(setup.folder / "logic", band=band, fine=preset, ratio=ratio)
    name = f"{setup.corner}_lock{ratio}"
    spice.run(lock_deck(setup, plan, compiled, name), setup.folder, name)
    waves = spice.read_waves(setup.folder / f"{name}.dat")
    figures, codes, leads = lock_figures(waves, plan, setup.params.get("vdd", 0.7))
    figures.update(lock_band=band, lock_fine=fine, preset_offset_lsb=preset - fine)
    if figures["fine_moved_lsb"] < 2 or not figures["lead_both"]:
        raise LockError(f"tracking did not correct the frequency: the fine code moved {figures['fine_moved_lsb']} LSB "
                        f"towards {fine} from {preset}, and lead took {'both values' if figures['lead_both'] else 'one value'}")
    final = free_running(setup, band, figures["fine_end"], ratio * F_REF)
    figures["residual_pct"] = 100 * abs(final / (ratio * F_REF) - 1)
    figures["power_mw"] = power_run(setup) * 1e3
    return figures
