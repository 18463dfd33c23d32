# ------------------------------------------------------------------------------
# run.py    saplock logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# The flow's own reports give the figures: DRC after detailed routing and the
# worst setup and hold slack over its slow and fast corners. Its make lvs fails
# as installed, so the flow stops at finish.

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "saplock_logic"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")

# Threads of the flow's own tools; the other benches of a sign-off run share the machine
CORES = 4

FLOW_FOLDERS = ("logs", "objects", "reports", "results")

VIOLATION_LINE = re.compile(r"^\s*violation type:", re.M)
ROUTE_COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SECTION_LINE = re.compile(r"^finish (.+)$", re.M)
PATH_TYPE_LINE = re.compile(r"^Path Type: (max|min)\s*$", re.M)
CORNER_LINE = re.compile(r"^Corner: (\w+)\s*$", re.M)
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
WORST_LINE = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", re.M)


class FlowError(RuntimeError):
    """The flow did not run through, or a report of it is missing or unreadable."""


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def violations(drc_report, route_log):
    """Violations left after detailed routing, from the router's DRC report, which must agree with the count
    that the router's log gives last."""
    for path in (drc_report, route_log):
        if not Path(path).is_file():
            raise FlowError(f"no flow report {path}")
    listed = len(VIOLATION_LINE.findall(Path(drc_report).read_text()))
    counts = ROUTE_COUNT_LINE.findall(Path(route_log).read_text())
    if not counts:
        raise FlowError(f"{route_log} gives no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's log ends on {counts[-1]} violations, its DRC report lists {listed}")
    return listed


def slacks(finish_report, corners=CORNERS):
    """Worst setup and hold slack (ps) over the timed paths of the flow's final timing report, which must time
    every corner named."""
    path = Path(finish_report)
    if not path.is_file():
        raise FlowError(f"no flow report {path}")
    text = path.read_text()
    timed = set(CORNER_LINE.findall(text))
    missing = [corner for corner in corners if corner not in timed]
    if missing:
        raise FlowError(f"{path} times no path at corner {', '.join(missing)}")

    # every path of a report_checks section: its type, then its corner, then its slack
    found = {"max": [], "min": []}
    for kind, block in _paths(text):
        slack = SLACK_LINE.findall(block)
        if len(slack) != 1:
            raise FlowError(f"a {kind} path of {path} has {len(slack)} slack lines")
        value, verdict = float(slack[0][0]), slack[0][1]
        if (verdict == "MET") != (value >= 0):
            raise FlowError(f"a {kind} path of {path} reads {value} ps as {verdict}")
        found[kind].append(value)
    worst = WORST_LINE.findall(text)
    if len(worst) != 1:
        raise FlowError(f"{path} has {len(worst)} 'worst slack max' lines, one expected")
    found["max"].append(float(worst[0]))
    if not found["min"]:
        raise FlowError(f"{path} holds no hold path")
    return min(found["max"]), min(found["min"])


def _paths(text):
    starts = [match.start() for match in PATH_TYPE_LINE.finditer(text)]
    for start, stop in zip(starts, starts[1:] + [len(text)]):
        block = text[start:stop]
        # a path ends where the report's next section begins
        section = SECTION_LINE.search(block)
        if section:
            block = block[:section.start()]
        yield PATH_TYPE_LINE.match(block).group(1), block


def figures(work):
    """Figures of a finished flow in work: violations, slacks in ns, and the cell count after synthesis."""
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    setup, hold = slacks(reports / "6_finish.rpt")
    return {
        "violations": violations(reports / "5_route_drc.rpt", logs / "5_2_route.log"),
        "setup_slack_ns": setup / 1000,
        "hold_slack_ns": hold / 1000,
        "cells": cells(reports / "synth_stat.txt"),
    }


def cells(stat_report):
    path = Path(stat_report)
    if not path.is_file():
        raise FlowError(f"no flow report {path}")
    counts = re.findall(r"^\s+(\d+)\s+[\d.]+\s+cells\s*$", path.read_text(), re.M)
    if not counts:
        raise FlowError(f"{path} gives no cell count")
    return int(counts[-1])


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_flow(work, root=ROOT, cores=CORES):
    """The stock flow from the logic to the final layout in work, from a clean start."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    work = Path(work).resolve()
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's abc can hang under a long TMPDIR where TERM is unset, so the flow gets a short one
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
               f"SAPLOCK_ROOT={root}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = (work / "flow.log").read_text()[-3000:]
        raise FlowError(f"the flow exited with {done.returncode}:\n{tail}")
    return work


def picture(work, out):
    """The routed logic as a PNG, drawn by the klayout module of $PYTHON_EXE."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise FlowError("PYTHON_EXE is not set, so the layout cannot be drawn")
    gds = Path(work) / "results" / PLATFORM / DESIGN / "base" / "6_final.gds"
    done = subprocess.run([python, str(ROOT / "flow" / "layout_png.py"), str(gds), str(out)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"layout_png failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 flow/run.py", description="saplock logic through OpenROAD")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    parser.add_argument("--picture", help="PNG of the routed logic (default: logic_layout.png in the folder)")
    parser.add_argument("--cores", type=int, default=CORES)
    arguments = parser.parse_args(argv)
    began = time.time()
    try:
        work = run_flow(arguments.folder, cores=arguments.cores)
        found = figures(work)
        picture(work, arguments.picture or work / "logic_layout.png")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # cost of the run for make cost, the flow's tools included
    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    found.update(cpu_s=tools.ru_utime + tools.ru_stime, wall_s=time.time() - began)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
