# ------------------------------------------------------------------------------
# bankfeed.py    series resistance limit from ring nodes to banks
# ------------------------------------------------------------------------------

import argparse
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path
import subprocess
import sys

import numpy as np

from saplock import measure, ring, spice

PARENT = spice.BENCH / "ring_feed.sp"
LINK_PARENT = spice.BENCH / "ring_link.sp"
CORNERS = ("typical", "slow", "fast")
RESISTANCES = (0, 10, 20, 30, 50, 80, 120, 200, 280)   # ohms, drawn
LINK_RESISTANCES = (0, 25, 50, 75, 100, 150, 200)       # ohms, drawn
REFINE_STEPS = 8             # bisection steps at most, to 1 ohm
F_LOW_MAX = 3.0              # GHz, range_low
F_HIGH_MIN = 4.5             # GHz, range_high
BETA_RATIO = 18
# tap_n must rise within this share of a cycle of half a period after tap_p, or the ring has left its mode
PHASE_TOLERANCE = 0.15


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def opposite_phase(time, tap_p, tap_n, level, start, stop):
    """Mean delay of each tap_n rise after the tap_p rise before it, as a share of the tap_p period, over the
    rises between start and stop (s). A ring in its mode gives 0.5."""
    rises_p = measure.crossings(time, tap_p, level, "rise")
    rises_n = measure.crossings(time, tap_n, level, "rise")
    rises_p = rises_p[(rises_p >= start) & (rises_p <= stop)]
    if rises_p.size < 2:
        raise spice.SimulationError(f"{rises_p.size} tap_p rises between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                                    "2 needed")
    period = float(np.mean(np.diff(rises_p)))
    rises_n = rises_n[(rises_n > rises_p[0]) & (rises_n < rises_p[-1])]
    if rises_n.size == 0:
        return float("nan")
    before = rises_p[np.searchsorted(rises_p, rises_n) - 1]
    return float(np.mean((rises_n - before) / period))


def in_mode(phase, tolerance=PHASE_TOLERANCE):
    return bool(np.isfinite(phase) and abs(phase - 0.5) <= tolerance)


def passes(row):
    """Whether one run keeps range_low and range_high with the ring in its mode."""
    for key in ("resistance", "f_low_ghz", "f_high_ghz", "in_mode"):
        if key not in row:
            raise ValueError(f"a run has no {key}")
    if not row["in_mode"]:
        return False
    low, high = measure.number(row["f_low_ghz"], "f_low_ghz"), measure.number(row["f_high_ghz"], "f_high_ghz")
    if not 0 < low < high:
        raise ValueError(f"f_low {low} GHz and f_high {high} GHz are not a range")
    return low <= F_LOW_MAX and high >= F_HIGH_MIN


def feed_limit(rows):
    """Largest resistance (ohms) of the runs of one corner below the first that fails, and that first failing
    resistance, None when every run passes. The run without resistance must pass."""
    if not rows:
        raise ValueError("no runs to judge")
    ordered = sorted(rows, key=lambda row: measure.number(row.get("resistance"), "resistance"))
    values = [row["resistance"] for row in ordered]
    if len(set(values)) != len(values):
        raise ValueError(f"resistances repeat in {values}")
    if values[0] != 0:
        raise ValueError("the run without resistance is missing")
    if not passes(ordered[0]):
        raise ValueError("the ring fails its range without resistance")
    for before, row in zip(ordered, ordered[1:]):
        if not passes(row):
            return before["resistance"], row["resistance"]
    return ordered[-1]["resistance"], None


def next_probe(low, high):
    """Whole resistance (ohms) midway between a passing low and a failing high, None within 1 ohm."""
    low, high = measure.number(low, "low"), measure.number(high, "high")
    if not high > low >= 0:
        raise ValueError(f"the failing resistance {high} must lie above the passing {low}")
    middle = int((low + high) // 2)
    return middle if low < middle < high else None


def f_low_crossing(rows):
    """Resistance (ohms) at which f_low reaches F_LOW_MAX, by linear interpolation between the two runs in mode
    either side of it, None when no pair of runs brackets it."""
    kept = sorted((row for row in rows if row.get("in_mode")), key=lambda row: row["resistance"])
    for before, after in zip(kept, kept[1:]):
        if before["f_low_ghz"] <= F_LOW_MAX < after["f_low_ghz"]:
            share = (F_LOW_MAX - before["f_low_ghz"]) / (after["f_low_ghz"] - before["f_low_ghz"])
            return before["resistance"] + share * (after["resistance"] - before["resistance"])
    return None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def feed_setup(folder, corner, resistance, link=None):
    """A run folder of the corner whose ring has resistance (ohms, drawn) to its banks and, with link, that
    resistance (ohms, drawn) more from each stage to the next; without either, the ring that sign-off runs."""
    resistance = measure.number(resistance, "resistance")
    link = 0.0 if link is None else measure.number(link, "link")
    if resistance < 0 or link < 0:
        raise ValueError(f"resistances must not be negative, not {resistance} and {link}")
    setup = spice.setup(folder, corner)
    if resistance == 0 and link == 0:
        return setup
    if link and not resistance:
        raise ValueError("the link parent needs a resistance to the banks as well")
    with open(setup.header, "a") as header:
        header.write(f".param r_feed={resistance:g}\n" + (f".param r_link={link:g}\n" if link else ""))
    return replace(setup, parent_files={"ring": LINK_PARENT if link else PARENT})


def ends_run(setup, name):
    """f_high and f_low (GHz) on the tuning bench as ring.ends places them, with the phase of tap_n in the slow
    end's window."""
    codes = [(0, 0), (ring.BANDS - 1, ring.FINES - 1)]
    steps, windows, settle, stop = ring.sweep_plan(codes, [1 / 6e9, 1 / 1.5e9], 1.0, 3, 1.0e-9)
    text = ring.tuning_stimulus(ring._vdd(setup), steps, stop, max_step=3e-12)
    waves = ring.run(setup, name, text, bench=ring.TUNING_BENCH)
    level = ring._level(setup)
    row = {"f_high_ghz": float("nan"), "f_low_ghz": float("nan"), "phase": float("nan"), "in_mode": False}

    # A ring that stops or changes its period inside a window has left its mode, and the run still counts.
    try:
        phases = [opposite_phase(waves["time"], waves["v(tap_p)"], waves["v(tap_n)"], level, start + wait, end)
                  for (start, end), wait in zip(windows, settle)]
        freqs, _ = ring.window_frequencies(waves["time"], waves["v(tap_p)"], level, windows, settle)
    except spice.SimulationError as error:
        row["note"] = str(error)
        return row
    row.update(f_high_ghz=float(freqs[0]) * 1e-9, f_low_ghz=float(freqs[1]) * 1e-9,
               phase=max(phases, key=lambda phase: abs(phase - 0.5) if np.isfinite(phase) else np.inf),
               in_mode=all(in_mode(phase) for phase in phases))
    # A ring that runs faster at the slow end than at the fast end no longer tunes, and counts as out of mode.
    if row["f_low_ghz"] >= row["f_high_ghz"]:
        row.update(in_mode=False, note="the last band runs faster than the first")
    return row


def feed_row(corner, root, resistance, report=print, feed=None):
    """One run of the ends at one corner and resistance (ohms) in root/CORNER/rRESISTANCE. With feed (ohms),
    resistance is the link from stage to stage, with feed to the banks."""
    name = f"r{resistance:g}" if feed is None else f"link{resistance:g}_r{feed:g}"
    if feed is None:
        setup = feed_setup(Path(root) / corner / name, corner, resistance)
    else:
        setup = feed_setup(Path(root) / corner / name, corner, feed, link=resistance)
    row = dict(ends_run(setup, "ends"), resistance=resistance, corner=corner)
    report(row_line(row, "r_feed" if feed is None else "r_link"))
    return row


def corner_sweep(corner, root, resistances=RESISTANCES, refine_steps=REFINE_STEPS, report=print, feed=None):
    """Runs of the grid of resistances at one corner, then a bisection to 1 ohm between the last that passes
    and the first that fails. With feed (ohms), the resistances are links from stage to stage."""
    rows = [feed_row(corner, root, resistance, report, feed) for resistance in resistances]
    for _ in range(refine_steps):
        low, high = feed_limit(rows)
        probe = None if high is None else next_probe(low, high)
        if probe is None:
            break
        rows.append(feed_row(corner, root, probe, report, feed))
    return rows


def row_line(row, label="r_feed"):
    state = "pass" if passes(row) else ("out of mode" if not row["in_mode"] else "fail")
    return (f"{row['corner']:8s} {label} {row['resistance']:6g} ohm  f_low {row['f_low_ghz']:7.4f} GHz  "
            f"f_high {row['f_high_ghz']:7.4f} GHz  tap_n phase {row['phase']:.3f}  {state}"
            + (f"  ({row['note']})" if row.get("note") else ""))


def injection_beta(setup, n=BETA_RATIO, f_ref=250e6):
    """beta at ratio n and its lock codes, from the whole-cycle and close pulse runs of the ring bench as
    ring.ratio_injection places them, before its sensor run."""
    codes = ring.ratio_codes(setup, (n,), f_ref)
    if n not in codes:
        raise spice.SimulationError(f"ratio {n} falls in a gap between two bands at {setup.corner}")
    band, fine = codes[n]
    period = 1 / (n * f_ref)
    pulses = ring.PulseRuns(setup, band, fine, period, ring.T_RELEASE + 0.5e-9 + ring.FREE_PERIODS * period)

    # whole cycle
    delays, shifts, _, waves = pulses.sweep([k / ring.CYCLE_POINTS for k in range(ring.CYCLE_POINTS)], "cycle")
    rises = measure.crossings(waves["time"], waves["v(tap_p)"], pulses.level, "rise")
    free = rises[(rises > ring.T_RELEASE + 0.5e-9) & (rises < pulses.first)]
    if free.size < ring.FREE_PERIODS - 2:
        raise spice.SimulationError(f"{free.size} free-running tap_p rises ahead of the first pulse")
    period = 1 / measure.frequency(free)
    pulses.period, pulses.first = period, float(free[4])
    try:
        coarse = ring.injection_figures(delays, shifts, period, span=2.5 / ring.CYCLE_POINTS, near=0.0)
    except ValueError as error:
        raise spice.SimulationError(f"injection sweep at {setup.corner}: {error}") from None

    # around the neutral point
    half = (ring.CLOSE_POINTS - 1) / 2
    offsets = [ring.CLOSE_REACH * (k - half) / half for k in range(ring.CLOSE_POINTS)]
    cycle, curve = ring._curve_of(delays / period, shifts)
    close = pulses.sweep([(coarse["neutral_s"] + offset) / period for offset in offsets], "close",
                         lambda x: np.interp(x, cycle, curve))
    try:
        figures = ring.injection_figures(np.concatenate([delays, close[0]]), np.concatenate([shifts, close[1]]),
                                         period, near=0.0)
    except ValueError as error:
        raise spice.SimulationError(f"injection sweep at {setup.corner}: {error}") from None
    return {"beta": figures["beta"], "band": band, "fine": fine, "freq_ghz": 1e-9 / period,
            "neutral_ps": figures["neutral_s"] * 1e12}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return found + (" with changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.bankfeed",
                                     description="series resistance from the ring nodes to their banks")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "runs" / "bank_feed"))
    parser.add_argument("--beta-at", type=float, nargs="+", default=None,
                        help="resistances (ohms) of the beta runs, 0 and the smallest limit of the corners when not given")
    parser.add_argument("--no-beta", action="store_true")
    parser.add_argument("--no-link", action="store_true", help="no sweep of the links from stage to stage")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    print(f"commit {commit()}", flush=True)

    def report(line):
        print(line, flush=True)

    # frequency ends at each resistance, corners side by side
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        swept = dict(zip(args.corners, pool.map(lambda corner: corner_sweep(corner, args.folder, report=report),
                                                args.corners)))
    limits = {}
    for corner, rows in swept.items():
        limits[corner] = feed_limit(rows)
        crossing = f_low_crossing(rows)
        high = "none" if limits[corner][1] is None else f"{limits[corner][1]:g}"
        print(f"limit_{corner} = {limits[corner][0]:g}  (first failing {high} ohm, f_low reaches {F_LOW_MAX} GHz "
              f"at {'none' if crossing is None else f'{crossing:.1f}'} ohm)", flush=True)
    limit = min(value for value, _ in limits.values())
    print(f"feed_limit_ohm = {limit:g}", flush=True)

    # the ends at the limit where a corner's sweep did not run it
    failed = False
    for corner, rows in swept.items():
        if limit not in [row["resistance"] for row in rows]:
            failed |= not passes(feed_row(corner, args.folder, limit, report))
    # links from stage to stage with the feed at its limit
    if not args.no_link:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            linked = dict(zip(args.corners, pool.map(
                lambda corner: corner_sweep(corner, args.folder, LINK_RESISTANCES, report=report, feed=limit),
                args.corners)))
        for corner, rows in linked.items():
            low, high = feed_limit(rows)
            print(f"link_limit_{corner} = {low:g}  (first failing {'none' if high is None else f'{high:g}'} ohm, "
                  f"r_feed {limit:g} ohm)", flush=True)
        print(f"link_limit_ohm = {min(feed_limit(rows)[0] for rows in linked.values()):g}", flush=True)
    if args.no_beta:
        return 1 if failed else 0

    # beta at N = 18 without resistance and at the limit, at every corner
    cases = [(corner, value) for value in (args.beta_at or [0, limit]) for corner in args.corners]

    def beta_of(case):
        corner, value = case
        setup = feed_setup(Path(args.folder) / corner / f"beta_r{value:g}", corner, value)
        return corner, value, injection_beta(setup)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner, value, found in pool.map(beta_of, cases):
            print(f"{corner:8s} r_feed {value:6g} ohm  beta_n{BETA_RATIO} {found['beta']:.4f}  band {found['band']} "
                  f"fine {found['fine']}  {found['freq_ghz']:.4f} GHz  neutral {found['neutral_ps']:.1f} ps  "
                  f"{'pass' if found['beta'] > 0 else 'fail'}", flush=True)
            failed |= not found["beta"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
