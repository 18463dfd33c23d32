# ------------------------------------------------------------------------------
# reports.py    margins and crossings pages from campaign logs
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from saplock import campaign, spice

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "saplock.toml"
LIMITS = ROOT / "signoff" / "saplock.limits.toml"
PENDING = ROOT / "signoff" / "pending"
SIGNOFF_SPEC = ROOT / "build" / "signoff" / "saplock" / "spec"
PAGES = {"margins": ROOT / "doc" / "margins.rst", "crossings": ROOT / "doc" / "crossings.rst"}

# Bench figures shown beside the rows, without a limit
EXTRA_FIGURES = {
    "blocks.hold_range_peak_pct": "%",
    "blocks.relock_drift_pct":    "%",
    "blocks.pull_in_ps":          "ps",
    "blocks.equilibrium_pct":     "%",
}
THIN_MARGIN = 5.0            # percent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) =(.*)$")


class ReportError(RuntimeError):
    """A log, table or record that a report needs is missing or cannot be read."""


# ------------------------------------------------------------------------------
# Rows and margins
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    corners: list
    low: float = None
    high: float = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def key(self):
        return self.figure.split(".", 1)[1]

    @property
    def limited(self):
        return self.low is not None or self.high is not None


def margin_pct(value, low=None, high=None):
    """Margin of a figure to its limits in percent of each limit, the smaller where both are given; negative is a
    miss. A zero limit gives no margin of its own (None where no other limit does)."""
    if low is None and high is None:
        raise ValueError("a margin needs a min or a max limit")
    found = []
    if high is not None and high != 0:
        found.append((high - value) / abs(high))
    if low is not None and low != 0:
        found.append((value - low) / abs(low))
    return 100 * min(found) if found else None


def meets(value, low=None, high=None):
    if math.isnan(value):
        return False
    return (low is None or value >= low) and (high is None or value <= high)


def worst(row, pairs):
    """The (corner, value) pair with the least margin to the row's limits, None where no pair has a value. Misses
    rank first, and a zero limit, which gives no margin, ranks by the amount inside it."""
    def rank(pair):
        value = pair[1]
        if math.isnan(value):
            return (False, -math.inf, -math.inf)
        margin = margin_pct(value, row.low, row.high)
        inside = min(([row.high - value] if row.high is not None else []) +
                     ([value - row.low] if row.low is not None else []))
        return (meets(value, row.low, row.high), inside if margin is None else margin, inside)
    pairs = [pair for pair in pairs if pair[1] is not None]
    return min(pairs, key=rank) if pairs else None


def read_rows(config=CONFIG, limits=LIMITS):
    """The [[spec]] rows of the limits and of the configuration, then the bench figures without a limit."""
    try:
        limit_text, config_text = tomllib.loads(Path(limits).read_text()), tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read the sign-off rows: {error}") from None
    signoff_corners = [entry["name"] for entry in limit_text.get("corner", [])]
    rows = []
    for entry in limit_text.get("spec", []) + config_text.get("spec", []):
        rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("corners", signoff_corners),
                        entry.get("min"), entry.get("max")))
    for figure, unit in EXTRA_FIGURES.items():
        rows.append(Row(figure.split(".", 1)[1], figure, unit, signoff_corners))
    benches = {entry["name"]: entry for entry in config_text.get("bench", [])}
    return rows, signoff_corners, benches


def read_pending(path=PENDING):
    """{row: reason} of the rows that signoff/pending lists as not run yet."""
    path = Path(path)
    if not path.exists():
        return {}
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^saplock:spec:(\w+)\s+(.*)$", line)
        if match:
            found[match[1]] = match[2].strip()
    return found


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_values(path):
    """{(row, corner): value} of a sign-off run's values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, cells in enumerate(lines[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise ReportError(f"{path}, line {number}: {len(cells)} columns, not {len(VALUES_HEADER)}")
        try:
            found[(cells[0], cells[1])] = float(cells[2])
        except ValueError:
            raise ReportError(f"{path}, line {number}: the value {cells[2]!r} is not a number") from None
    return found


def read_figures(path):
    """{name: value} of the 'name = value' lines of a bench log; a name printed twice keeps its last value."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line.rstrip())
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ReportError(f"{path}, line {number}: {line.strip()[:80]!r} is not 'name = number'") from None
    return found


def read_record(folder):
    """The campaign's record of its commit and runs."""
    path = Path(folder) / campaign.RECORD
    try:
        record = json.loads(path.read_text())
        for key in ("campaign", "commit", "dirty", "runs"):
            record[key]
        for entry in record["runs"].values():
            entry["bench"], entry["corner"], entry["log"], entry["state"]
    except OSError as error:
        raise ReportError(f"cannot read the campaign record {path}: {error}") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"the campaign record {path} cannot be read: {error!r}") from None
    return record


# ------------------------------------------------------------------------------
# Figures of the runs
# ------------------------------------------------------------------------------

@dataclass
class Figure:
    """A row's figure from one run, or why there is none."""

    value: float = None
    note: str = ""
    failed: bool = False

    @property
    def missing(self):
        return self.value is None and self.note == "missing"


@dataclass
class Campaign:
    """The logs of a campaign's runs, read once each."""

    folder: Path
    record: dict
    logs: dict = field(default_factory=dict)

    @classmethod
    def read(cls, folder):
        return cls(Path(folder), read_record(folder))

    def run(self, bench, corner):
        return self.record["runs"].get(f"{bench}_{corner}")

    def benches(self):
        return {entry["bench"] for entry in self.record["runs"].values()}

    def figure(self, bench, corner, key):
        entry = self.run(bench, corner)
        if entry is None:
            return None
        if entry["state"] == "failed":
            return Figure(note=f"failed, exit {entry.get('exit')}: {entry.get('error', 'no error line')}", failed=True)
        if entry["state"] != "done":
            raise ReportError(f"the run {bench} {corner} of {self.folder} is {entry['state']}, not finished")
        name = entry["log"]
        if name not in self.logs:
            self.logs[name] = read_figures(self.folder / name)
        value = self.logs[name].get(key)
        return Figure(value) if value is not None else Figure(note="missing")


class SignoffRun:
    """Figures of a sign-off run: values.csv for the rows, the command logs for the other figures."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.values = read_values(self.folder / "values.csv")
        self.logs = {}

    def figure(self, row, corner, pending):
        if row.limited:
            value = self.values.get((row.name, corner))
            if value is None:
                return Figure(note=f"pending, {pending[row.name]}") if row.name in pending else Figure(note="missing")
            return Figure(value)
        log = self.folder / row.bench / corner / "command.log"
        if log not in self.logs:
            self.logs[log] = read_figures(log)
        value = self.logs[log].get(row.key)
        return Figure(value) if value is not None else Figure(note="missing")


# ------------------------------------------------------------------------------
# Page text
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)} {row.unit}".strip()
    if row.high is not None:
        return f"max {number(row.high)} {row.unit}".strip()
    if row.low is not None:
        return f"min {number(row.low)} {row.unit}".strip()
    return "no limit"


def figure_text(figure):
    return figure.note if figure.value is None else number(figure.value)


def margin_text(row, figure):
    if figure.value is None or not row.limited:
        return ""
    margin = margin_pct(figure.value, row.low, row.high)
    if margin is None:
        return "zero limit"
    return f"{margin:.1f} %" if not math.isnan(margin) else "nan"


def verdict(row, figure):
    """miss, under 5 %, pass or no limit; a failed run is a miss, a figure not found is missing."""
    if figure.value is None:
        return "miss" if figure.failed else ("missing" if figure.missing else "")
    if not row.limited:
        return "no limit"
    if not meets(figure.value, row.low, row.high):
        return "miss"
    margin = margin_pct(figure.value, row.low, row.high)
    return f"under {THIN_MARGIN:g} %" if margin is not None and margin < THIN_MARGIN else "pass"


def table(lead, header, lines):
    text = [lead, "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return text + [""]


def heading(title, mark="="):
    return [title, mark * len(title), ""]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def opening(title, command, sources):
    rule = "=" * len(title)
    return [rule, title, rule, "",
            f"This page is generated by saplock.reports with the command ``{command}``, {sources} "
            "It is rewritten on each run of the command, so it is not edited by hand.", ""]


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margins_page(signoff, label, runs, command, config=CONFIG, limits=LIMITS, pending_file=PENDING):
    """The margins page and its counts of missing figures, failed runs and thin or missed rows."""
    rows, signoff_corners, benches = read_rows(config, limits)
    pending = read_pending(pending_file)
    wire1 = SignoffRun(signoff)
    wire2 = Campaign.read(runs)
    commit = wire2.record["commit"][:12] + (" with uncommitted changes" if wire2.record["dirty"] else "")
    rerun = wire2.benches()

    lines, summary, counts = [], [], {"missing": 0, "failed": 0, "thin": 0, "miss": 0}
    for row in rows:
        pairs = []
        for corner in row.corners:
            first = wire1.figure(row, corner, pending)
            second = wire2.figure(row.bench, f"{corner}_wire2", row.key)
            if second is None:
                if row.bench in benches and benches[row.bench].get("no_corners"):
                    reason = benches[row.bench]["no_corners"]
                elif row.name in pending:
                    reason = f"the row is pending, {pending[row.name]}"
                elif row.bench not in rerun:
                    reason = f"the campaign runs no {row.bench} bench"
                else:
                    reason = f"the campaign runs no {row.bench} bench at {corner}_wire2"
                second = Figure(note=f"not rerun, {reason}")
                source = ""
            else:
                source = wire2.run(row.bench, f"{corner}_wire2")["log"]
            for figure in (first, second):
                counts["missing"] += figure.missing
                counts["failed"] += figure.failed
            marks = [verdict(row, first), verdict(row, second)]
            counts["miss"] += "miss" in marks
            counts["thin"] += any(mark.startswith("under") for mark in marks) and "miss" not in marks
            note = "; ".join(dict.fromkeys(f"{wire} {mark}" for wire, mark in zip(("wire 1", "wire 2"), marks)
                                           if mark not in ("", "pass", "no limit")))
            if not row.limited:
                note = "no limit" + (f"; {note}" if note else "")
            lines.append([row.name, corner, limit_text(row), figure_text(first), margin_text(row, first),
                          figure_text(second), margin_text(row, second), source, note])
            pairs.append((corner, first, second))
        if row.limited:
            summary.append(_smallest(row, pairs))

    page = opening("saplock margins with doubled wire loads", command,
                   f"from the sign-off run in {shown(signoff)} and the margins campaign in {shown(runs)}.")
    page += heading("1. Margins at each corner")
    page += [f"Figures at wire_scale 1 are from the {label}. Figures at wire_scale 2 are from the campaign's runs "
             f"at the corners typical_wire2, slow_wire2 and fast_wire2, which double every wire capacitor, at commit "
             f"{commit}, and each line names the log of its run. The margin of a max row is (limit - figure) "
             "/ \\|limit\\| and that of a min row (figure - limit) / \\|limit\\|, the smaller where a row has both, "
             f"so a negative margin is a miss. A margin under {THIN_MARGIN:g} % is marked. The logic bench runs no "
             "transistor corner, so the campaign does not rerun it.", ""]
    page += table("The figures and margins of every row at each of its corners are listed below.",
                  ["Row", "Corner", "Limit", "Wire 1", "Margin", "Wire 2", "Margin", "Wire 2 log", "Note"], lines)
    page += heading("2. Smallest margins")
    page += table("The smallest margin of each row over its corners, with the corner that gives it, is listed "
                  "below.", ["Row", "Limit", "Wire 1", "Margin", "Wire 2", "Margin"], summary)
    page += heading("3. Summary")
    page += table("The counts over every row and corner are listed below.", ["Count", "Number"],
                  [["Rows or corners that miss", counts["miss"]],
                   [f"Rows or corners under {THIN_MARGIN:g} % margin", counts["thin"]],
                   ["Figures missing from their log", counts["missing"]],
                   ["Figures of failed runs", counts["failed"]]])
    return "\n".join(page).rstrip() + "\n", counts


def _smallest(row, pairs):
    cells = [row.name, limit_text(row)]
    for index in (1, 2):
        # a failed run or a missing figure ranks below every figure found
        lost = [(entry[0], entry[index]) for entry in pairs if entry[index].failed or entry[index].missing]
        found = worst(row, [(entry[0], entry[index].value) for entry in pairs])
        if lost:
            corner, figure = lost[0]
            cells += [f"{'failed' if figure.failed else 'missing'} ({corner})", "miss" if figure.failed else ""]
        elif found is None:
            cells += ["; ".join(dict.fromkeys(entry[index].note for entry in pairs)), ""]
        else:
            corner, value = found
            cells += [f"{number(value)} ({corner})", margin_text(row, Figure(value))]
    return cells


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings_page(runs, command, config=CONFIG, limits=LIMITS):
    """The crossings page and its counts."""
    rows, _, _ = read_rows(config, limits)
    found = Campaign.read(runs)
    commit = found.record["commit"][:12] + (" with uncommitted changes" if found.record["dirty"] else "")
    corners = list(dict.fromkeys(entry["corner"] for entry in found.record["runs"].values()))
    known = spice.corners()

    counts = {"missing": 0, "failed": 0, "thin": 0, "miss": 0}
    overview, sections = [], []
    for index, corner in enumerate(corners, start=2):
        if corner not in known:
            raise ReportError(f"the campaign's corner '{corner}' is not a known corner")
        entry = known[corner]
        base = spice.base_corner(corner)
        lines, tally = [], {"pass": 0, "miss": 0, "missing": 0}
        for row in rows:
            if base not in row.corners:
                continue
            figure = found.figure(row.bench, corner, row.key)
            if figure is None:
                continue
            mark = verdict(row, figure)
            counts["missing"] += figure.missing
            counts["failed"] += figure.failed
            counts["miss"] += mark == "miss"
            counts["thin"] += mark.startswith("under")
            tally["miss" if mark == "miss" else "missing" if mark == "missing" else "pass"] += mark != "no limit"
            lines.append([row.name, limit_text(row), figure_text(figure), margin_text(row, figure), mark])
        logs = []
        for run in found.record["runs"].values():
            if run["corner"] != corner:
                continue
            state = f"exit {run.get('exit')}" + (f", {run['seconds']:.0f} s" if "seconds" in run else "")
            logs.append(f"{run['log']} ({state})")
        params = entry.get("params", {})
        setting = (f"{entry['process']} transistors, {entry['vdd']} V, {entry['temp']} °C, res_scale "
                   f"{params.get('res_scale')}, cap_scale {params.get('cap_scale')}, wire_scale "
                   f"{params.get('wire_scale')}, bench choices of {base}")
        overview.append([corner, setting, tally["pass"], tally["miss"], tally["missing"]])
        sections += heading(f"{index}. {corner}")
        sections += [f"The runs at {corner} are logged in {' and '.join(logs)}.", ""]
        sections += table(f"The figures at {corner} are listed below.",
                          ["Row", "Limit", "Figure", "Margin", "Result"], lines)

    page = opening("saplock crossings of the specification's ranges", command,
                   f"from the crossings campaign in {shown(runs)} at commit {commit}.")
    page += heading("1. Corners")
    page += [f"Each crossing corner takes the bench choices of the sign-off corner named as its base, and a row is "
             f"judged at a crossing where the row is judged at its base. A failed run shows its error line as a miss, "
             f"and a margin under {THIN_MARGIN:g} % is marked.", ""]
    page += table("The corners and their results are listed below.",
                  ["Corner", "Setting", "Pass", "Miss", "Missing"], overview)
    page += sections
    return "\n".join(page).rstrip() + "\n", counts


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python3 -m saplock.reports")
    parser.add_argument("report", choices=["margins", "crossings"])
    parser.add_argument("--runs", help="campaign folder (default build/REPORT)")
    parser.add_argument("--signoff", default=str(SIGNOFF_SPEC), help="spec folder of a sign-off run (margins)")
    parser.add_argument("--label", help="the run that made the wire_scale 1 figures, for example 'sign-off run of "
                                        "COMMIT' (margins)")
    parser.add_argument("--output", help="page to write (default doc/REPORT.rst)")
    args = parser.parse_args(argv)

    runs = Path(args.runs or ROOT / "build" / args.report)
    output = Path(args.output or PAGES[args.report])
    command = "python3 -m saplock.reports " + shlex.join(argv)
    try:
        if args.report == "margins":
            label = args.label or f"sign-off run in {shown(args.signoff)}"
            text, counts = margins_page(args.signoff, label, runs, command)
        else:
            text, counts = crossings_page(runs, command)
    except ReportError as error:
        print(f"saplock.reports {args.report}: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"{args.report}: wrote {shown(output)}: {counts['miss']} misses, {counts['thin']} under "
          f"{THIN_MARGIN:g} % margin, {counts['missing']} figures missing, {counts['failed']} figures of failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
