# ------------------------------------------------------------------------------
# supply.py    supply-step recovery run on transistors
# ------------------------------------------------------------------------------

import argparse
import json
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from saplock import cosim, lock, measure, model, spice

RATIO = 18
# Sign-off lock bench at typical: band 24, dither between fine 182 and 183 with its centre at 182.375
LOCK_CODES = {"typical": (24, 182)}
STEPS_MV = (-1.0, -3.0)
TRACK_HOLD = 16              # cycles from release to the first tracking decision
STEP_EDGE = 22               # reference edge before the supply step, four edges into tracking
STEP_OFFSET = 1e-9           # step start after that edge
STEP_RAMP = 1e-9
# A recovery holds injection off for eight windows of 19 edges, and the lock detector then needs 16 cycles of hold
# and 64 steady ones, so locked comes back about 260 edges into the run.
CYCLES = 290
WITHIN = 10e-12              # lateness back within the reference grid
WITHIN_PULSES = 20           # pulses in a row within it that show the recovery
DECK = "supply_step"
# ngspice is killed past this, as a guard only. The run ends at its cycle count.
GUARD_MINUTES = 24 * 60
GENERATOR = "saplock.supply (python3 -m saplock supply-step)"


class SupplyError(RuntimeError):
    """A supply-step run or its waves that cannot give the figures."""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def step_name(corner, step_mv):
    return f"{corner}_step_{'m' if step_mv < 0 else 'p'}{abs(step_mv):g}mv"


def reference_rises(cycles=CYCLES):
    return lock.reference_edges(cycles)


def step_start(rises, edge=STEP_EDGE, offset=STEP_OFFSET):
    return float(rises[edge - 1] + offset)


def stimulus(rises, vdd, step_mv, start, ramp=STEP_RAMP):
    """stimulus.spice of bench/supply_step.sp: the lock bench's sources and the supply step."""
    if not np.isfinite(step_mv) or step_mv == 0:
        raise SupplyError(f"a supply step of {step_mv!r} mV")
    if not rises[0] < start < rises[-1] or not ramp > 0:
        raise SupplyError(f"a step at {start!r} s with a {ramp!r} s ramp lies outside the run")
    text = lock.stimulus(rises, vdd, rises[-1] + lock.EDGE, lock.MAX_STEP)
    return text + f".param step_size={step_mv * 1e-3:.6g} step_start={start:.9g} step_ramp={ramp:.6g}\n"


def prepare(setup, step_mv, band, fine, cycles=CYCLES):
    """A run folder that bench/supply_step.sp runs in by hand: corner.spice, stimulus.spice, logic.vvp and a
    record of the plan in plan.json."""
    rises = reference_rises(cycles)
    start = step_start(rises)
    vdd = setup.params.get("vdd", 0.7)
    name = step_name(setup.corner, step_mv)
    folder = spice.bench_folder(setup, name, stimulus(rises, vdd, step_mv, start), parents=["ring", "saplock"])
    compiled = cosim.build(folder, band=band, fine=fine, ratio=RATIO, hold=TRACK_HOLD, arm=lock.TRANSISTOR_ARM)
    compiled.replace(folder / "logic.vvp")
    plan = {"commit": commit_of(), "corner": setup.corner, "ratio": RATIO, "band": band, "fine": fine,
            "step_mv": step_mv, "step_start": start, "step_ramp": STEP_RAMP, "step_edge": STEP_EDGE, "cycles": cycles,
            "vdd": vdd, "rises": rises.tolist()}
    (folder / "plan.json").write_text(json.dumps(plan) + "\n")
    return folder


def simulate(folder):
    """bench/supply_step.sp in its folder, in one of the machine's simulator slots."""
    return spice.run_file(folder, str(spice.BENCH / f"{DECK}.sp"), "waves", GUARD_MINUTES)


# ------------------------------------------------------------------------------
# Waves
# ------------------------------------------------------------------------------

BAND = [f"v({bit}_b)" for bit in lock.BAND]
FINE = [f"v({bit}_b)" for bit in lock.FINE]
NEEDED = ["time", "v(xdut.tap_p)", "v(xdut.pulse)", "v(lost)", "v(locked)", "v(ring_en_b)", "v(inj_en_b)",
          *BAND, *FINE]


def load(folder):
    """The plan and waves of a run folder, and whether the waves stop short of the plan (a run that is still
    going or was stopped, read from partial.dat)."""
    folder = Path(folder)
    try:
        plan = json.loads((folder / "plan.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SupplyError(f"{folder}: no readable plan.json ({error})") from None
    # ngspice can abort with exit code 0 and leave the pieces written so far, so the log is read first
    log = folder / "waves.log"
    if log.exists():
        try:
            spice.check(log.read_text(errors="replace"), "waves", folder)
        except spice.SimulationError as error:
            raise SupplyError(str(error)) from None
    final = folder / "waves.dat"
    path = final if final.exists() else folder / "partial.dat"
    try:
        waves = spice.read_waves(path)
    except spice.SimulationError as error:
        raise SupplyError(str(error)) from None
    missing = [name for name in NEEDED if name not in waves]
    if missing:
        raise SupplyError(f"{path}: no {', '.join(missing)}")
    return plan, waves, path != final


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def first_rise(time, line, level, after):
    """The first upward crossing of level after a moment, or None."""
    rises = measure.crossings(time, line, level, "rise")
    rises = rises[rises > after]
    return float(rises[0]) if rises.size else None


def running(time, ring_en_b, inj_en_b, moments, level):
    """Whether the ring runs and injection is on at each moment (both lines leave the logic inverted)."""
    ring = np.interp(moments, time, ring_en_b) < level
    injection = np.interp(moments, time, inj_en_b) < level
    return ring, injection


def search(time, ring_en_b, inj_en_b, lost_at, level):
    """The search windows after a loss: the ring's starts with injection off from lost_at on, and the moment
    injection comes back (None if it has not)."""
    starts = measure.crossings(time, ring_en_b, level, "fall")
    starts = starts[starts > lost_at]
    back = measure.crossings(time, inj_en_b, level, "fall")
    back = back[back > lost_at]
    returned = float(back[0]) if back.size else None
    if returned is not None:
        starts = starts[starts < returned]
    return int(starts.size), returned


def injected_edges(time, ring_en_b, inj_en_b, rises, level):
    """Reference edges (indices into rises) whose pulse reaches a running ring with injection on, in the cycles
    before and after it. The logic moves its lines 150 ps after an edge, so the states are read in the middles
    of the cycles. The first pulse after ring_en rises releases the ring rather than correcting it, so it needs
    ring_en for a further cycle before."""
    rises = np.asarray(rises, float)
    middles = rises[:-1] + lock.T_REF / 2
    ring, injection = running(time, ring_en_b, inj_en_b, middles, level)
    on = ring & injection
    inside = middles < time[-1]
    return np.flatnonzero(ring[:-2] & on[1:-1] & on[2:] & inside[2:]) + 2


def lateness(waves, rises, edges, neutral, ratio, level):
    """The arrival lateness (s) of the pulse of each of these reference edges, read by lock.pulse_lateness, and
    each pulse's lag behind its reference edge."""
    arrivals, lags = [], []
    for edge in edges:
        arrival, _, lag = lock.pulse_lateness(waves["time"], waves["v(xdut.tap_p)"], waves["v(xdut.pulse)"], rises,
                                              int(edge), 1, ratio, neutral, level)
        arrivals.append(float(arrival[0]))
        lags.append(lag)
    return np.array(arrivals), np.array(lags)


def back_within(edges, arrivals, after, within=WITHIN, pulses=WITHIN_PULSES):
    """The first reference edge after the edge index after from which every pulse's lateness stays within
    within, when at least pulses such pulses follow in a row to the end of the waves, else None."""
    edges, arrivals = np.asarray(edges), np.asarray(arrivals, float)
    if edges.shape != arrivals.shape:
        raise ValueError("edges and arrivals differ in length")
    later = edges > after
    edges, arrivals = edges[later], arrivals[later]
    outside = np.flatnonzero(np.abs(arrivals) > within)
    first = outside[-1] + 1 if outside.size else 0
    if edges.size - first < pulses:
        return None
    if np.any(np.diff(edges[first:]) != 1):
        raise SupplyError("injection stopped again after the recovery")
    return int(edges[first])


def cycle_periods(time, tap, rises, cycles, level, skip=lock.STEP_SKIP):
    """The ring's free-running period in each of these reference cycles (indices into rises), from a line
    through its tap rises from skip after the cycle's edge to the next edge, clear of the pulses."""
    taps = measure.crossings(time, tap, level, "rise")
    periods = []
    for cycle in cycles:
        inside = taps[(taps > rises[cycle] + skip) & (taps < rises[cycle + 1])]
        if inside.size < 4:
            raise SupplyError(f"{inside.size} ring rises between {rises[cycle] * 1e9:.3f} ns and the next edge")
        periods.append(1 / measure.frequency(inside))
    return np.array(periods)


def frequency_change(before, after):
    """Relative change (%) of the free-running frequency from the periods before the step to those after."""
    before, after = np.asarray(before, float), np.asarray(after, float)
    if before.size < 2 or after.size < 2:
        raise SupplyError(f"{before.size} periods before the step and {after.size} after, at least 2 of each needed")
    if not (np.all(before > 0) and np.all(after > 0)):
        raise SupplyError("periods must be positive")
    return 100 * (np.mean(before) / np.mean(after) - 1)


def run_figures(plan, waves, neutral):
    """Figures of one supply-step run from its plan and waves. Cycles count reference periods from the step's
    start. A figure that the waves do not reach is None."""
    level = plan["vdd"] / 2
    rises = np.asarray(plan["rises"], float)
    start, ratio = plan["step_start"], plan["ratio"]
    time = waves["time"]
    if time[-1] < start + plan["step_ramp"]:
        raise SupplyError(f"the waves end at {time[-1] * 1e9:.3f} ns, before the step is over")

    def cycles(moment):
        return None if moment is None else (moment - start) / lock.T_REF

    figures = {"step_mv": plan["step_mv"], "band": plan["band"], "fine": plan["fine"],
               "commit": plan.get("commit"), "covered_cycles": cycles(time[-1])}
    lost_at = first_rise(time, waves["v(lost)"], level, start)
    figures["lost_cycles"] = cycles(lost_at)
    ring_b, inj_b = waves["v(ring_en_b)"], waves["v(inj_en_b)"]
    returned = None
    if lost_at is not None:
        figures["search_windows"], returned = search(time, ring_b, inj_b, lost_at, level)
    figures["injection_back_cycles"] = cycles(returned)
    if returned is not None:
        moment = [returned + lock.T_REF / 2]
        figures["end_band"] = int(lock.codes_at(time, [waves[line] for line in BAND], moment, level)[0])
        figures["end_fine"] = int(lock.codes_at(time, [waves[line] for line in FINE], moment, level)[0])
    locked_at = first_rise(time, waves["v(locked)"], level, lost_at) if lost_at is not None else None
    figures["locked_cycles"] = cycles(locked_at)

    # lateness at every injected pulse
    edges = injected_edges(time, ring_b, inj_b, rises, level)
    edges = edges[edges > lock.TRANSISTOR_RELEASE]
    if edges.size == 0:
        raise SupplyError("no pulse reached a running ring with injection on")
    try:
        arrivals, lags = lateness(waves, rises, edges, neutral, ratio, level)
    except ValueError as error:
        raise SupplyError(f"pulse lateness: {error}") from None
    after = -1 if returned is None else int(np.searchsorted(rises, returned)) - 1
    back = back_within(edges, arrivals, after) if returned is not None else None
    figures["back_within_cycles"] = None if back is None else cycles(rises[back])
    recovered = arrivals[edges > after] if returned is not None else np.array([])
    figures["recovered_peak_ps"] = float(np.max(np.abs(recovered))) * 1e12 if recovered.size else None
    figures["pulse_lag_spread_ps"] = float(np.ptp(lags)) * 1e12
    figures["pulse_cycles"] = [cycles(rises[edge]) for edge in edges]
    figures["arrival_ps"] = (arrivals * 1e12).tolist()

    # free-running period between the pulses, at the code held across the step
    middles = rises[:-1] + lock.T_REF / 2
    fine_codes = lock.codes_at(time, [waves[line] for line in FINE], middles[middles < time[-1]], level)
    held = int(fine_codes[plan["step_edge"] - 1])
    end = lost_at if lost_at is not None else time[-1]
    free = [edge - 1 for edge in edges if fine_codes[edge - 1] == held and edge < fine_codes.size]
    before = [cycle for cycle in free if lock.TRANSISTOR_RELEASE + 2 <= cycle and rises[cycle + 1] < start]
    settled = start + plan["step_ramp"] + lock.T_REF
    later = [cycle for cycle in free if rises[cycle] > settled and rises[cycle + 1] < end]
    figures.update(freq_code=held, freq_cycles_before=len(before), freq_cycles_after=len(later))
    if lost_at is None and len(later) < 2:
        figures.update(freq_change_pct=None, freq_change_pct_per_mv=None)
        return figures
    tap = waves["v(xdut.tap_p)"]
    change = frequency_change(cycle_periods(time, tap, rises, before, level),
                              cycle_periods(time, tap, rises, later, level))
    figures.update(freq_change_pct=change, freq_change_pct_per_mv=change / plan["step_mv"])
    return figures


# ------------------------------------------------------------------------------
# Results page and plot
# ------------------------------------------------------------------------------

PAGE = spice.ROOT / "doc" / "supply_step.rst"
PLOT = spice.ROOT / "doc" / "img" / "supply_step.png"


def _cell(value, digits=1):
    if value is None:
        return "not reached"
    if isinstance(value, int):
        return str(value)
    return f"{value:.{digits}f}"


def _table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def _paragraph(text, width=110):
    return textwrap.fill(" ".join(text.split()), width)


def page(runs, command, model_source):
    """doc/supply_step.rst from the figures of each run, keyed by its folder."""
    ordered = sorted(runs.items(), key=lambda item: -item[1]["step_mv"])
    rows = []
    for folder, found in ordered:
        codes = "not reached" if "end_band" not in found else f"{found['end_band']} / {found['end_fine']}"
        rows.append([f"{found['step_mv']:g}", _cell(found["lost_cycles"]), _cell(found.get("search_windows")),
                     codes, _cell(found["back_within_cycles"]), _cell(found["recovered_peak_ps"]),
                     _cell(found["locked_cycles"]), _cell(found["covered_cycles"])])
    frequency = [[f"{found['step_mv']:g}", str(found["freq_code"]),
                  f"{found['freq_cycles_before']} / {found['freq_cycles_after']}",
                  _cell(found["freq_change_pct"], 3), _cell(found["freq_change_pct_per_mv"], 3)]
                 for _, found in ordered]
    folders = [[f"{found['step_mv']:g}", f"``{folder}``", found.get("commit") or "not recorded",
                "partial" if found.get("partial") else "complete", f"{found['pulse_lag_spread_ps']:.2f}"]
               for folder, found in ordered]
    first = ordered[0][1]
    partial = any(found.get("partial") for found in runs.values())
    lines = [
        "Supply-step recovery on transistors",
        "===================================",
        "",
        _paragraph(f"""This page is written by ``{GENERATOR}``, here as ``{command}``. Every figure is a schematic
                   (transistor) figure at the typical corner and N = {RATIO}, read from the waves of the runs
                   listed in section 4."""),
        "",
        "1. Run",
        "------",
        "",
        _paragraph(f"""The lock bench's deck runs with the IP supply stepped (bench/{DECK}.sp), while the
                   reference drivers stay on their own fixed supply. The logic starts in lock on the kept codes of
                   the sign-off lock bench (band {first['band']}, fine {first['fine']}), releases the ring on the
                   second reference edge and starts tracking {TRACK_HOLD} cycles later. The supply step begins
                   {STEP_OFFSET * 1e9:g} ns after reference edge {STEP_EDGE} with a ramp of {STEP_RAMP * 1e9:g} ns
                   and holds to the end of the run, {CYCLES} reference cycles after its start. The step comes before
                   the lock detector's first declaration, so the cycles to locked are those to its first
                   declaration after the loss."""),
        "",
        "2. Recovery",
        "-----------",
        "",
        _paragraph(f"""Cycles are reference periods from the start of the step. A pulse is back within the
                   reference grid when its arrival lateness and that of every later pulse stay within
                   {WITHIN * 1e12:g} ps, over at least {WITHIN_PULSES} pulses. The first pulse after each arm of
                   the ring releases it and is not read. The end codes are band / fine as injection comes back, and
                   the peak is the largest lateness of any pulse read after that. The recovery figures of each step
                   are given in the following table, with the last cycle that its waves reach."""),
        "",
        _table(["Step (mV)", "To lost", "Search windows", "End codes", "Back within 10 ps", "Peak after (ps)",
                "To locked", "Waves reach"], rows),
        "",
    ]
    if partial:
        lines += [_paragraph("""A figure marked not reached lies beyond the waves read so far, which come from a
                             run that had not yet ended (section 4). The search windows of such a run are those
                             counted up to the end of its waves."""), ""]
    elif any("not reached" in row for row in rows):
        lines += [_paragraph("""A figure marked not reached did not occur before the run's last cycle."""), ""]
    lines += [
        "3. Ring frequency",
        "-----------------",
        "",
        _paragraph("""The ring's frequency change is read from its free-running period between the pulses at the
                   tap, before the step and from one cycle after the ramp until the loss, over the cycles at the
                   fine code held at the step. A positive change per mV means that the ring runs faster at a
                   higher supply. The figures are given in the following table."""),
        "",
        _table(["Step (mV)", "Fine code", "Cycles before / after", "Change (%)", "Change (%/mV)"], frequency),
        "",
        "4. Runs",
        "-------",
        "",
        _paragraph(f"""The lateness is read against the neutral point of the lock bench's model at typical
                   ({model_source}). The pulser moves with the supply, so the spread of the pulses' lag behind
                   their reference edges over each run is given with its folder and commit in the following
                   table. Waves marked partial were read from partial.dat of a run that had not ended."""),
        "",
        _table(["Step (mV)", "Folder", "Commit", "Waves", "Pulse lag spread (ps)"], folders),
        "",
    ]
    return "\n".join(lines)


def plot(runs, path=PLOT):
    """Arrival lateness of every injected pulse against cycles from the step, one trace a run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for found in sorted(runs.values(), key=lambda found: -found["step_mv"]):
        axes.plot(found["pulse_cycles"], found["arrival_ps"], ".", ms=2.5, label=f"{found['step_mv']:g} mV")
    for bound in (WITHIN, -WITHIN):
        axes.axhline(bound * 1e12, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("reference cycles from the supply step")
    axes.set_ylabel("arrival lateness (ps)")
    axes.set_title(f"supply step, typical, N = {RATIO} (transistors)")
    axes.legend(loc="best", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return Path(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def commit_of(root=spice.ROOT):
    import subprocess
    done = subprocess.run(["git", "-C", str(root), "describe", "--always", "--dirty", "--abbrev=7"],
                          stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise SupplyError(f"{root} is not a git work tree, so the page cannot name its commit")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock supply-step",
                                     description="supply-step recovery run on transistors")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "runs" / "supply"))
    parser.add_argument("--band", type=int, help="kept band (default: the sign-off lock code of the corner)")
    parser.add_argument("--fine", type=int, help="kept fine code")
    parser.add_argument("--model", help="model JSON of the lock bench at the corner, for the neutral point")
    parser.add_argument("--steps", type=float, nargs="+", default=list(STEPS_MV), help="supply steps (mV)")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    part = parser.add_mutually_exclusive_group()
    part.add_argument("--prepare", action="store_true", help="write the run folders and stop")
    part.add_argument("--read", action="store_true", help="read the run folders that exist, run nothing")
    parser.add_argument("--page", action="store_true", help="write the results page and plot under doc/")
    args = parser.parse_args(argv)

    band, fine = args.band, args.fine
    if band is None or fine is None:
        if args.corner not in LOCK_CODES:
            parser.error(f"no lock codes kept for {args.corner}; give --band and --fine")
        band, fine = LOCK_CODES[args.corner]
    if not args.prepare and not args.model:
        parser.error("--model is needed to read the lateness")
    setup = spice.setup(args.folder, args.corner)
    folders = [Path(setup.folder) / step_name(setup.corner, step) for step in args.steps]
    try:
        if not args.read:
            folders = [prepare(setup, step, band, fine, args.cycles) for step in args.steps]
            if args.prepare:
                for folder in folders:
                    print(f"# cd {folder} && ngspice -b {spice.BENCH / (DECK + '.sp')}")
                return 0
            with ThreadPoolExecutor(max_workers=len(folders)) as pool:
                list(pool.map(simulate, folders))
        neutral = model.load(args.model).neutral(RATIO)
        runs = {}
        for folder in folders:
            plan, waves, partial = load(folder)
            found = run_figures(plan, waves, neutral)
            found["partial"] = partial
            (folder / "figures.json").write_text(json.dumps(found) + "\n")
            runs[str(folder.relative_to(spice.ROOT) if folder.is_relative_to(spice.ROOT) else folder)] = found
            name = f"step_{'m' if found['step_mv'] < 0 else 'p'}{abs(found['step_mv']):g}mv"
            for key, value in found.items():
                if isinstance(value, (int, float)) and not isinstance(value, bool):
                    print(f"{name}_{key} = {value:.6g}")
                elif value is None and key != "commit":
                    print(f"# {name}_{key}: not reached")
        if args.page:
            command = "python3 -m saplock supply-step " + " ".join(argv if argv is not None else sys.argv[1:])
            PAGE.write_text(page(runs, command.strip(), args.model))
            print(f"# {PAGE}\n# {plot(runs)}")
    except (SupplyError, spice.SimulationError, cosim.CosimError, model.ModelError, ValueError) as error:
        print(f"saplock supply-step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
