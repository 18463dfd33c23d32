# ------------------------------------------------------------------------------
# campaign.py    margins and crossings runs outside sign-off
# ------------------------------------------------------------------------------

import argparse
import json
import os
import queue
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from saplock import spice

ROOT = spice.ROOT
BUILD = ROOT / "build"
RECORD = "campaign.json"

WIRE_CORNERS = ("typical_wire2", "slow_wire2", "fast_wire2")
CROSSING_CORNERS = ("ss_cold", "ff_hot", "ss_hot_fast_passives", "ff_cold_slow_passives",
                    "tt_passives_low", "tt_passives_high")


class CampaignError(RuntimeError):
    """A campaign that cannot start."""


@dataclass
class Run:
    bench: str
    corner: str
    command: list = None

    @property
    def name(self):
        return f"{self.bench}_{self.corner}"

    @property
    def title(self):
        return f"{self.bench} {self.corner}"


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def plan(name):
    """The bench runs of a campaign, as (bench, corner) pairs."""
    if name == "margins":
        pairs = [(bench, corner) for bench in ("blocks", "lock") for corner in WIRE_CORNERS]
        return pairs + [("mismatch", "typical_wire2")]
    if name == "crossings":
        return [(bench, corner) for corner in CROSSING_CORNERS for bench in ("blocks", "lock")]
    raise CampaignError(f"unknown campaign '{name}'; the campaigns are margins and crossings")


def bench_runs(name, folder):
    """The runs of a campaign, each with its own run folder under folder."""
    known = spice.corners()
    runs = []
    for bench, corner in plan(name):
        if corner not in known:
            raise CampaignError(f"corner '{corner}' of the {name} campaign is not in {spice.EXTRA_CORNERS.name}")
        run = Run(bench, corner)
        run.command = [sys.executable, "-m", "saplock", bench, "--corner", corner,
                       "--folder", str(Path(folder) / run.name)]
        runs.append(run)
    return runs


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def source_state(root=ROOT):
    """The commit of the work tree and whether tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise CampaignError(f"cannot read the git commit of {root}: {error}") from None
    return commit.stdout.strip(), bool(status.stdout.strip())


def write_record(path, record):
    spare = Path(path).with_suffix(".tmp")
    spare.write_text(json.dumps(record, indent=1) + "\n")
    spare.replace(path)


FIGURE = re.compile(r"^[A-Za-z_]\w* = ")


def error_line(log):
    """The last line of a log that is neither a figure nor a progress comment."""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        return f"no log: {error}"
    for line in reversed(lines):
        line = line.strip()
        if line and not line.startswith("#") and not FIGURE.match(line):
            return line[:300]
    return "no error line in the log"


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

def drive(name, runs, folder, write=print, root=ROOT):
    """Start every run at once, report each start and finish, and record the outcome in folder/campaign.json.
    Returns the number of failed runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    commit, dirty = source_state(root)
    record = {"campaign": name, "commit": commit, "dirty": dirty, "started": time.strftime("%Y-%m-%d %H:%M:%S %Z"),
              "runs": {run.name: {"bench": run.bench, "corner": run.corner, "log": f"{run.name}.log",
                                  "command": run.command, "state": "waiting"} for run in runs}}
    write_record(folder / RECORD, record)
    write(f"{name}: starting {len(runs)} runs at {commit[:12]}{' (dirty)' if dirty else ''} in {folder}: "
          + ", ".join(run.title for run in runs))

    # every run at once, the simulator slots keep the machine's share
    finished = queue.Queue()
    running = {}
    for run in runs:
        (folder / run.name).mkdir(exist_ok=True)
        log = open(folder / f"{run.name}.log", "w")
        began = time.monotonic()
        try:
            process = subprocess.Popen(run.command, cwd=root, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except OSError as error:
            log.write(f"cannot start {run.command[0]}: {error}\n")
            log.close()
            finished.put((run, 127, 0.0))
            continue
        record["runs"][run.name]["state"] = "running"
        running[run.name] = run
        threading.Thread(target=_await, args=(process, log, run, began, finished), daemon=True).start()
    write_record(folder / RECORD, record)

    failed = []
    for count in range(1, len(runs) + 1):
        run, code, seconds = finished.get()
        running.pop(run.name, None)
        entry = record["runs"][run.name]
        entry.update(state="done" if code == 0 else "failed", exit=code, seconds=round(seconds, 1))
        if code:
            entry["error"] = error_line(folder / f"{run.name}.log")
            failed.append(run)
        write_record(folder / RECORD, record)
        waiting = ", ".join(other.title for other in running.values()) or "none"
        write(f"{name}: {count} of {len(runs)} runs done ({run.title} finished in {seconds:.0f} s, exit {code}); "
              f"running {waiting}")

    if failed:
        listed = "; ".join(f"{run.title} (exit {record['runs'][run.name]['exit']}: {record['runs'][run.name]['error']})"
                           for run in failed)
        write(f"{name}: {len(failed)} of {len(runs)} runs failed: {listed}")
    else:
        write(f"{name}: all {len(runs)} runs passed, logs in {folder}")
    return len(failed)


def _await(process, log, run, began, finished):
    code = process.wait()
    log.close()
    finished.put((run, code, time.monotonic() - began))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.campaign")
    parser.add_argument("campaign", choices=["margins", "crossings"])
    parser.add_argument("--folder", help="where the logs and run folders go (default build/CAMPAIGN)")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        parser.error("the campaigns run outside sign-off")

    folder = Path(args.folder or BUILD / args.campaign).resolve()
    try:
        failed = drive(args.campaign, bench_runs(args.campaign, folder), folder,
                       write=lambda line: print(line, flush=True))
    except (CampaignError, spice.SimulationError) as error:
        print(f"saplock.campaign: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
