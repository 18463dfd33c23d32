# ------------------------------------------------------------------------------
# logicbench.py    logic testbench around the phase-domain model
# ------------------------------------------------------------------------------

import argparse
import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from saplock import model, rtl
from saplock.timing import cpu_seconds

ROOT = Path(__file__).resolve().parents[1]
TOP = "saplock_logic"
MODULE = "saplock.logic_cases"
PARAMETERS = model.CASES / "model_typical.json"
COLD_LIMIT = 1250            # 5 us of reference cycles, the cold start row's limit
WAKE_PHASES = (0.1, 0.5, 0.9)
WAKE_RUN = 80                # cycles run after each wake of the relock figures
RELOCK_LIMIT = 40            # the relock row's limit, which the drift search holds to
# Standby drifts of the relock figure, in hold ranges at the ratio (positive is a fast ring)
DRIFT_GRID = (0.0, 0.5, -0.5, 1.0, -1.0, 1.5, -1.5)
DRIFT_TOP = 2.0              # the drift search spans 0 to this many hold ranges in DRIFT_STEPS halvings
DRIFT_STEPS = 4
# Cycles of one ratio's figures after which no further wake is tried, about 1.5 times what the committed
# parameters need, so that a faulty design costs the blocks bench a bounded time
RATIO_BUDGET = 12000
STEP_SIZES = (0.002, 0.005, 0.01)     # ring steps of the recovery cases, as fractions of the period
HOP_CYCLES = 8192            # the logic's hop window, within which a hop back sets cal_fail


@dataclass(frozen=True)
class Case:
    name: str
    expected: str
    limit: int               # reference cycles from the case's trigger
    known_miss: str = ""     # why the design misses this case, for a case listed as a miss
    corner: str = ""         # the committed fit of this corner instead of the bench's parameters


# The design's expectations, each checked on the logic's outputs and on the model's ring
CASES = [
    Case("cold_start_12", "locked within the limit of reset release, lost and cal_fail low, n = 12, the ring held on "
                          "the tap_p point", COLD_LIMIT),
    Case("cold_start_18", "locked within the limit of reset release, lost and cal_fail low, n = 18, the ring held on "
                          "the tap_p point", COLD_LIMIT),
    Case("wake_kept", "codes kept through standby: phase error within 10 ps of its final mean within 40 cycles of "
                      "wake, band kept, no search window, no lost or cal_fail, locked again and held", 400),
    Case("wake_fast", "ring 1% fast of its kept frequency on wake: lost, a fine search at the kept band and no band "
                      "search, locked again and held, no cal_fail", 1500),
    Case("wake_slow", "ring 1% slow of its kept frequency on wake: lost, a fine search at the kept band and no band "
                      "search, locked again and held, no cal_fail", 1500),
    Case("wake_outside_stuck", "window flag stuck low, ring 1.5% fast of its kept frequency on wake: lost, a fine "
                               "search at the kept band, locked again and held, no cal_fail", 1500,
         "the ring beats with the fine code within 2 LSB of its kept code and late turning, so only the window flag "
         "tells a beat from lock"),
    Case("ratio_in_standby", "ratio 18 changed to 12 in standby: a new search on wake, locked and held at n = 12, no "
                             "cal_fail", 1500),
    Case("drift_slow_return", "drift at a third of the tracking slew: a band hop, then a hop back more than "
                              f"{HOP_CYCLES} cycles later, cal_fail low, locked and held at the end", 40000),
    Case("drift_fast_return", "drift that turns after a band hop at 0.9 of the tracking slew: the hop back comes "
                              f"within {HOP_CYCLES} cycles and sets cal_fail", 30000),
    Case("drift_past_end", "ring locked at band 1 drifting slow at 0.9 of the tracking slew: a hop to band 0, cal_fail "
                           "without a search, and the codes left at band 0 and fine 0, the nearest the loop reached",
         16000),
    Case("search_short", "ratio times the reference between the top of a band whose fine range ends short of the next "
                         "band's middle and that middle: the fine search reaches the top fine code, moves on, and "
                         "locks and holds at that band or the next, no lost or cal_fail (slow fit, whose bands 15, 47, "
                         "79 and 111 end short)", COLD_LIMIT, corner="slow"),
    Case("band_gap", "a gap of 0.5% between the lock band's fine range and the next band's, and a drift that forces "
                     "a hop into it: the hop returns to the band just left and sets cal_fail", 30000),
    Case("range_slow", "ring 5% slower than the target at its fastest code: cal_fail, band 0 and fine 0 at the end, "
                       "locked low", COLD_LIMIT),
    Case("range_fast", "ring 5% faster than the target at its slowest code: cal_fail, band 127 and fine 255 at the "
                       "end, locked low", COLD_LIMIT),
    Case("ratio_11", "ratio 11 given in lock: refused within 3 cycles with cal_fail, n and band kept, fine within 2 "
                     "LSB of its dither, the ring held", 100),
    Case("ratio_19", "ratio 19 given in lock: refused within 3 cycles with cal_fail, n and band kept, fine within 2 "
                     "LSB of its dither, the ring held", 100),
    Case("reset_in_band", "reset in the middle of BAND: reset values while rst_n is low, then a whole search and "
                          "lock within the limit of release, no cal_fail", COLD_LIMIT),
    Case("standby_in_fine", "standby in the middle of FINE: a whole search from the middle band on wake, locked and "
                            "held within the limit, no cal_fail", COLD_LIMIT),
    Case("three_hops", "drift at half the tracking slew across three band hops, held for the hop window, then back "
                       "across three: no lost or cal_fail, the band back where it started, locked and held", 80000),
    *[Case(f"step_{corner}_{'p' if step > 0 else 'm'}{abs(step) * 1000:.0f}",
           f"ring period stepped {step * 100:+.1f}% in lock at {corner}: lost, a fine search at the kept band or "
           "next to it and no band search, locked again at codes within 4 LSB of the stepped ring's, no cal_fail",
           1500, corner=corner)
      for corner in ("slow", "fast") for size in STEP_SIZES for step in (size, -size)],
    Case("second_point", "INJECT released on the tap_n point, half a ring cycle off: lost, a fine search at the kept "
                         "band, locked at the end on the tap_p point with the divider's edge there", 1500),
]


class LogicBenchError(RuntimeError):
    """The logic bench could not run, or its results could not be read."""


# ------------------------------------------------------------------------------
# Simulator session
# ------------------------------------------------------------------------------

def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise LogicBenchError("cocotb is not installed (pip install -r requirements.txt)") from None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on the PATH")
    return get_runner("icarus")


def session(folder, job, parameters, environment=None, defines=None):
    """One Icarus session of the cocotb test job (model_figures, logic_cases or settling_run) on the logic built with
    these defines; its results (dict)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = Path(parameters).resolve()
    model.load(parameters)
    runner = _runner()
    try:
        sources = rtl.sources(wrapper=False)
    except rtl.RtlError as error:
        raise LogicBenchError(str(error)) from None
    build = folder / "logic_build"
    results = folder / f"{job}.json"
    results.unlink(missing_ok=True)
    (folder / f"{job}.xml").unlink(missing_ok=True)
    log = folder / f"{job}.log"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, always=True, timescale=("1ps", "1ps"),
                     defines=dict(defines or {}), log_file=folder / "logic_build.log")
    except (RuntimeError, SystemExit) as error:
        raise LogicBenchError(f"the logic did not build; see {folder / 'logic_build.log'} ({error})") from None
    environment = dict(environment or {}, SAPLOCK_MODEL_PARAMETERS=str(parameters), SAPLOCK_LOGIC_RESULTS=str(results),
                       PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    try:
        xml = runner.test(test_module=MODULE, hdl_toplevel=TOP, testcase=job, build_dir=build, test_dir=folder,
                          extra_env=environment, results_xml=str(folder / f"{job}.xml"), log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise LogicBenchError(f"the simulator stopped; see {log} ({error})") from None
    _check_xml(Path(xml), job, log)
    return read_results(results, job)


def _check_xml(path, job, log):
    """LogicBenchError unless the cocotb result file shows the job run and passed."""
    if not path.is_file():
        raise LogicBenchError(f"no cocotb result file {path}; see {log}")
    try:
        cases = ElementTree.parse(path).getroot().iter("testcase")
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"{path}: unreadable ({error})") from None
    found = [case for case in cases if case.get("name") == job]
    if not found:
        raise LogicBenchError(f"{path}: the test {job} did not run; see {log}")
    if any(case.find("failure") is not None or case.find("error") is not None for case in found):
        raise LogicBenchError(f"the test {job} stopped on an error; see {log}")


def read_results(path, job):
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no results file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LogicBenchError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or data.get("job") != job:
        raise LogicBenchError(f"{path}: not the results of {job}")
    return data


# ------------------------------------------------------------------------------
# Figures for the blocks bench
# ------------------------------------------------------------------------------

def figures(folder, parameters, ratios=model.RATIOS, defines=None):
    """Cold start and relock from the logic around the model, worst over the ratios, the wake phases and the
    standby drifts."""
    began = cpu_seconds()
    data = session(folder, "model_figures", parameters, {"SAPLOCK_RATIOS": ",".join(map(str, ratios))}, defines)
    return relock_figures(data, ratios) | {"logic_cpu_s": cpu_seconds() - began}


def relock_figures(data, ratios, cold_limit_us=None, wake_cycles=None):
    """The worst cold start (us) and relock (cycles) over the ratios, and the smallest drift that still relocks on
    either side (%), from the results of model_figures. A ratio that never locked or a wake that never relocked
    counts as the whole run it was given, and such a ratio relocks at no drift."""
    cold_limit_us = cold_limit_us or 2 * COLD_LIMIT * model.T_REF * 1e6
    wake_cycles = wake_cycles or WAKE_RUN
    entries = data.get("ratios")
    if not isinstance(entries, list) or sorted(entry.get("ratio") for entry in entries) != sorted(ratios):
        raise LogicBenchError(f"the figures hold ratios {[entry.get('ratio') for entry in entries or []]}, "
                              f"not {list(ratios)}")
    wakes_expected = len(DRIFT_GRID) * len(WAKE_PHASES)
    cold, relock, drift, hold, found = {}, {}, {}, {}, {}
    for entry in entries:
        ratio = entry["ratio"]
        cold[ratio] = cold_limit_us if entry.get("cold_start_us") is None else float(entry["cold_start_us"])
        wakes = entry.get("relock") or []
        if entry.get("cold_start_us") is not None:
            if len(wakes) != wakes_expected:
                raise LogicBenchError(f"ratio {ratio}: {len(wakes)} wakes, {wakes_expected} expected")
            for name in ("hold_range_pct", "relock_drift_fast_pct", "relock_drift_slow_pct"):
                if not isinstance(entry.get(name), (int, float)):
                    raise LogicBenchError(f"ratio {ratio}: no {name}")
            drift[ratio] = min(entry["relock_drift_fast_pct"], entry["relock_drift_slow_pct"])
            hold[ratio] = entry["hold_range_pct"]
        else:
            drift[ratio] = 0.0
        relock[ratio] = max([wake_cycles if wake["cycles"] is None else wake["cycles"] for wake in wakes] or
                            [wake_cycles])
        if ratio in (12, 18):
            found[f"lock_band_{ratio}"] = entry.get("lock_band", -1)
            found[f"lock_fine_{ratio}"] = entry.get("lock_fine", -1)
    worst_cold, cold_ratio = model.worst_over(cold)
    worst_relock, relock_ratio = model.worst_over(relock)
    worst_drift, drift_ratio = model.worst_over(drift, bigger_is_worse=False)
    # the drift that relocks as a share of that ratio's hold range, below 1 where the gear falls short
    share = {ratio: drift[ratio] / hold[ratio] if ratio in hold else 0.0 for ratio in drift}
    worst_share, share_ratio = model.worst_over(share, bigger_is_worse=False)
    return {"relock_cycles": worst_relock, "relock_ratio": relock_ratio, "relock_drift_pct": worst_drift,
            "relock_drift_ratio": drift_ratio, "relock_hold_pct": hold.get(drift_ratio, 0.0),
            "relock_drift_share": worst_share, "relock_drift_share_ratio": share_ratio,
            "cold_start_us": worst_cold, "cold_start_ratio": cold_ratio, **found}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def run(folder, parameters=PARAMETERS, cases=None, noise_rms=0.0, echo=print):
    """The logic bench: every case (or those named) around the model at these parameters. Echoes each case's
    expectation before the run and its result after, and returns the count of cases, of failed cases and the
    results."""
    chosen = [case for case in CASES if cases is None or case.name in cases]
    unknown = set(cases or []) - {case.name for case in CASES}
    if unknown or not chosen:
        raise LogicBenchError(f"unknown cases {', '.join(sorted(unknown)) or '(none chosen)'}")
    for case in chosen:
        echo(f"expect  {case.name:18s} {case.expected} (limit {case.limit} cycles)")
    began = cpu_seconds()
    data = session(folder, "logic_cases", parameters,
                   {"SAPLOCK_CASES": ",".join(case.name for case in chosen), "SAPLOCK_NOISE_RMS": repr(noise_rms)})
    results = case_results(data, [case.name for case in chosen])
    known = {case.name: case.known_miss for case in chosen}
    for result in results:
        verdict = "pass" if result["passed"] else "listed" if known[result["name"]] else "miss"
        echo(f"{verdict:7s} {result['name']:18s} {result['detail']} ({result['cycles']} cycles)")
        if verdict == "listed":
            echo(f"{'':7s} {'':18s} listed as a miss: {known[result['name']]}")
    failures = sum(not result["passed"] and not known[result["name"]] for result in results)
    listed = sum(not result["passed"] and bool(known[result["name"]]) for result in results)
    return {"cases": len(results), "failures": failures, "listed_misses": listed, "results": results,
            "cases_cpu_s": cpu_seconds() - began}


def case_results(data, names):
    """The case results of a logic_cases session, one for each name in order; LogicBenchError on a missing case or
    a garbled entry."""
    found = data.get("cases")
    if not isinstance(found, list):
        raise LogicBenchError("the results hold no case list")
    by_name = {}
    for entry in found:
        if not (isinstance(entry, dict) and isinstance(entry.get("name"), str) and isinstance(entry.get("passed"), bool)
                and isinstance(entry.get("detail"), str) and isinstance(entry.get("cycles"), int)):
            raise LogicBenchError(f"unreadable case result {entry!r}")
        by_name[entry["name"]] = entry
    missing = [name for name in names if name not in by_name]
    if missing:
        raise LogicBenchError(f"no result for {', '.join(missing)}")
    return [by_name[name] for name in names]


# ------------------------------------------------------------------------------
# Ring steps in lock
# ------------------------------------------------------------------------------

STEP_FIELDS = ("step_pct", "lost", "within", "locked", "windows", "end_band", "end_fine", "period_error_pct")


def ring_steps(folder, parameters, steps):
    """The logic around the model locked at N = 18 and its ring's free period stepped by each of steps (fractions,
    positive slow): per step the cycles from the step to lost, to the phase back within 10 ps and to locked, the
    search windows and the codes at the end."""
    if not steps or not all(isinstance(step, (int, float)) and not isinstance(step, bool) and step != 0
                            and abs(step) < 0.1 for step in steps):
        raise LogicBenchError(f"ring steps must be fractions of the period, not zero and under 0.1, not {steps!r}")
    data = session(folder, "ring_steps", parameters, {"SAPLOCK_RING_STEPS": ",".join(map(repr, steps))})
    found = data.get("steps")
    if not isinstance(found, list) or len(found) != len(steps) or \
            not all(isinstance(entry, dict) and set(STEP_FIELDS) <= set(entry) for entry in found):
        raise LogicBenchError(f"the results hold {len(found) if isinstance(found, list) else 'no'} readable steps "
                              f"for {len(steps)}")
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.logicbench", description="logic bench around the model")
    parser.add_argument("--parameters", default=str(PARAMETERS), help="model parameter file (JSON)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")),
                        help="run folder (SIGNOFF_DIR inside signoff, build/logic outside)")
    parser.add_argument("--case", action="append", help="run only this case (repeat for more)")
    parser.add_argument("--noise-ps", type=float, default=0.0, help="random phase of the ring a cycle, rms (ps)")
    parser.add_argument("--figures", action="store_true", help="cold start and relock figures instead of the cases")
    parser.add_argument("--ring-step", type=float, action="append",
                        help="step the ring's free period by this many percent in lock (repeat for more)")
    args = parser.parse_args(argv)
    began = cpu_seconds()
    try:
        if args.ring_step:
            for found in ring_steps(args.folder, args.parameters, [step / 100 for step in args.ring_step]):
                print("  ".join(f"{key} = {found[key]:.4g}" if isinstance(found[key], float) else
                                f"{key} = {found[key]}" for key in STEP_FIELDS))
        elif args.figures:
            for key, value in figures(args.folder, args.parameters).items():
                print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
        else:
            found = run(args.folder, args.parameters, args.case, args.noise_ps * 1e-12)
            print(f"cases = {found['cases']}")
            print(f"failures = {found['failures']}")
            print(f"listed_misses = {found['listed_misses']}")
    except (LogicBenchError, model.ModelError) as error:
        print(f"saplock logic: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
