# ------------------------------------------------------------------------------
# test_reports.py    margins and crossings pages
# ------------------------------------------------------------------------------

import json
import math
import re

import pytest

from saplock import reports
from saplock.reports import Row, margin_pct, worst

LIMITS = '''
[[corner]]
name = "typical"
[[corner]]
name = "slow"
[[corner]]
name = "fast"

[[spec]]
name   = "range_low"
figure = "blocks.f_low_ghz"
max    = 3.0
unit   = "GHz"

[[spec]]
name   = "range_high"
figure = "blocks.f_high_ghz"
min    = 4.5
unit   = "GHz"

[[spec]]
name    = "jitter"
figure  = "blocks.jitter_ps"
max     = 3.0
unit    = "ps"
corners = ["slow"]

[[spec]]
name   = "lock_corners"
figure = "lock.error_ps"
max    = 10
unit   = "ps"

[[spec]]
name    = "logic_reset"
figure  = "logic.reset_unknown"
max     = 0
unit    = "outputs"
corners = ["typical"]

[[spec]]
name    = "flow_hold"
figure  = "flow.hold_slack_ns"
min     = 0
unit    = "ns"
corners = ["typical"]
'''

CONFIG = '''
[[bench]]
name = "blocks"
[[bench]]
name = "lock"
[[bench]]
name       = "logic"
no_corners = "no transistor corner bears on the logic"

[[spec]]
name   = "spur"
figure = "lock.spur_dbc"
max    = -30
unit   = "dBc"
'''

PENDING = "saplock:spec:flow_hold      the flow is not run yet\n"

VALUES = '''row,where,value,unit,netlist
range_low,typical,2.4,GHz,schematic
range_low,slow,1.5,GHz,schematic
range_low,fast,2.7,GHz,schematic
range_high,typical,6.0,GHz,schematic
range_high,slow,5.0,GHz,schematic
range_high,fast,9.0,GHz,schematic
jitter,slow,0.8,ps,schematic
lock_corners,typical,2.0,ps,schematic
lock_corners,slow,1.0,ps,schematic
lock_corners,fast,3.0,ps,schematic
spur,typical,-41,dBc,schematic
spur,slow,-48,dBc,schematic
spur,fast,-40,dBc,schematic
logic_reset,typical,0.0,outputs,configured
'''

EXTRAS = "hold_range_peak_pct = 0.1\nrelock_drift_pct = 0.11\npull_in_ps = 41\nequilibrium_pct = -0.017\n"


def blocks_log(low, high, jitter=None, pull_in=True):
    text = f"# blocks: a comment\nf_high_ghz = {high}\nf_low_ghz = {low}\n"
    text += f"jitter_ps = {jitter}\n" if jitter is not None else ""
    extras = EXTRAS if pull_in else EXTRAS.replace("pull_in_ps = 41\n", "")
    return text + extras + "cpu_s = 12\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text(PENDING)

    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / "values.csv").write_text(VALUES)
    for corner, low, high, jitter in (("typical", 2.4, 6.0, None), ("slow", 1.5, 5.0, 0.8), ("fast", 2.7, 9.0, None)):
        (signoff / "blocks" / corner).mkdir(parents=True)
        (signoff / "blocks" / corner / "command.log").write_text(blocks_log(low, high, jitter, corner != "fast"))

    runs = tmp_path / "runs"
    runs.mkdir()
    entries = {}

    def run(bench, corner, text, state="done", code=0, error=None):
        name = f"{bench}_{corner}"
        (runs / f"{name}.log").write_text(text)
        entries[name] = {"bench": bench, "corner": corner, "log": f"{name}.log", "state": state, "exit": code,
                         "seconds": 100.0}
        if error:
            entries[name]["error"] = error

    run("blocks", "typical_wire2", blocks_log(2.9, 5.8))
    run("blocks", "slow_wire2", blocks_log(1.7, 4.2, 0.9))
    run("blocks", "fast_wire2", blocks_log(2.8, 8.0))
    run("lock", "typical_wire2", "# lock typical_wire2: step 1 of 9 done (fit, 3 s)\nerror_ps = 2.5\nspur_dbc = -40\n")
    run("lock", "slow_wire2", "error_ps = 11\nspur_dbc = -45\n")
    run("lock", "fast_wire2", "saplock lock: no dither at nokit\n", "failed", 1, "saplock lock: no dither at nokit")
    (runs / "campaign.json").write_text(json.dumps({"campaign": "margins", "commit": "a" * 40, "dirty": False,
                                                    "runs": entries}))
    return tmp_path


def cells(page):
    """Rows of every list-table in a page."""
    found = []
    for first, rest in re.findall(r"   \* - (.*)\n((?:     -.*\n)*)", page):
        found.append([first] + [line[6:].strip() for line in rest.splitlines()])
    return found


def margins(project):
    return reports.margins_page(project / "signoff", "sign-off run of nokit", project / "runs", "make margins-report",
                                config=project / "config.toml", limits=project / "limits.toml",
                                pending_file=project / "pending")


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_margin_of_a_max_row():
    assert margin_pct(2.4, high=3.0) == pytest.approx(20.0)
    assert margin_pct(3.3, high=3.0) == pytest.approx(-10.0)


def test_margin_of_a_min_row():
    assert margin_pct(5.0, low=4.5) == pytest.approx(100 / 9)
    assert margin_pct(36.0, low=40) == pytest.approx(-10.0)


def test_margin_of_a_negative_limit():
    assert margin_pct(-41.0, high=-30) == pytest.approx(110 / 3)
    assert margin_pct(-27.0, high=-30) == pytest.approx(-10.0)


def test_margin_of_both_limits():
    assert margin_pct(2.8, low=1.0, high=3.0) == pytest.approx(20 / 3)
    assert margin_pct(1.1, low=1.0, high=3.0) == pytest.approx(10.0)


def test_margin_needs_a_limit():
    assert margin_pct(0.0, high=0) is None
    with pytest.raises(ValueError):
        margin_pct(1.0)


@pytest.mark.parametrize("pairs, corner", [
    ([("typical", 2.0), ("fast", 3.0)], "fast"),
    ([("fast", 3.0), ("typical", 2.0)], "fast"),
])
def test_worst_of_a_max_row(pairs, corner):
    assert worst(Row("lock", "lock.error_ps", "ps", [], high=10), pairs)[0] == corner


@pytest.mark.parametrize("pairs, corner", [
    ([("slow", 43.4), ("typical", 44.6)], "slow"),
    ([("typical", 44.6), ("slow", 43.4)], "slow"),
])
def test_worst_of_a_min_row(pairs, corner):
    assert worst(Row("start", "lock.initial_error_ps", "ps", [], low=40), pairs)[0] == corner


@pytest.mark.parametrize("pairs", [[("typical", 0.0), ("slow", 1.0)], [("slow", 1.0), ("typical", 0.0)]])
def test_worst_at_a_zero_limit(pairs):
    assert worst(Row("reset", "logic.reset_unknown", "", [], high=0), pairs) == ("slow", 1.0)


def test_worst_skips_no_value_and_ranks_nan_first():
    row = Row("range_low", "blocks.f_low_ghz", "GHz", [], high=3.0)
    assert worst(row, [("typical", None), ("slow", 1.0)]) == ("slow", 1.0)
    assert worst(row, [("typical", 1.0), ("slow", math.nan)])[0] == "slow"
    assert worst(row, [("typical", None)]) is None


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_read_values(project):
    values = reports.read_values(project / "signoff" / "values.csv")
    assert values[("range_low", "fast")] == 2.7 and values[("spur", "typical")] == -41


@pytest.mark.parametrize("text", [
    VALUES.replace("range_low,slow,1.5,", "range_low,slow,1.5x,"),
    VALUES.replace("range_low,slow,1.5,GHz,schematic", "range_low,slow,1.5"),
    VALUES.replace("row,where,value", "row,corner,value"),
    "",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(reports.ReportError):
        reports.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(reports.ReportError, match="cannot read"):
        reports.read_values(tmp_path / "values.csv")


def test_read_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# lock slow: step 1 of 7 done (fit, 3 s)\npass    ratio_in_standby   locked at n = 12\n"
                   "error_ps = 2.5\nspur_dbc = -4.1e1\nerror_ps = 1.25\n")
    assert reports.read_figures(log) == {"error_ps": 1.25, "spur_dbc": -41.0}


@pytest.mark.parametrize("line", ["error_ps = 2.5 ps", "error_ps = ", "error_ps = 2..5"])
def test_garbled_figure_fails(tmp_path, line):
    log = tmp_path / "command.log"
    log.write_text(f"spur_dbc = -41\n{line}\n")
    with pytest.raises(reports.ReportError, match="line 2"):
        reports.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.read_figures(tmp_path / "command.log")


@pytest.mark.parametrize("text", ["", "{", json.dumps({"campaign": "margins", "commit": "a", "runs": {}}),
                                  json.dumps({"campaign": "margins", "commit": "a", "dirty": False,
                                              "runs": {"lock_ss_cold": {"bench": "lock"}}})])
def test_bad_record_fails(tmp_path, text):
    (tmp_path / "campaign.json").write_text(text)
    with pytest.raises(reports.ReportError):
        reports.read_record(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="cannot read the campaign record"):
        reports.read_record(tmp_path)


# ------------------------------------------------------------------------------
# Margins page
# ------------------------------------------------------------------------------

def test_margins_page(project):
    page, counts = margins(project)
    assert page.startswith("=====")
    assert "generated by saplock.reports with the command ``make margins-report``" in page
    assert "sign-off run of nokit" in page and "aaaaaaaaaaaa" in page
    table = {(line[0], line[1]): line for line in cells(page) if len(line) == 9}

    assert table[("range_low", "typical")][2:9] == ["max 3 GHz", "2.4", "20.0 %", "2.9", "3.3 %",
                                                   "blocks_typical_wire2.log", "wire 2 under 5 %"]
    assert table[("range_high", "slow")][3:7] == ["5", "11.1 %", "4.2", "-6.7 %"]
    assert table[("range_high", "slow")][8] == "wire 2 miss"
    assert [key for key in table if key[0] == "jitter"] == [("jitter", "slow")]
    assert table[("lock_corners", "slow")][5:7] == ["11", "-10.0 %"]
    assert table[("lock_corners", "fast")][5] == "failed, exit 1: saplock lock: no dither at nokit"
    assert table[("lock_corners", "fast")][8] == "wire 2 miss"
    assert table[("spur", "typical")][4:7] == ["36.7 %", "-40", "33.3 %"]
    assert table[("logic_reset", "typical")][3:6] == ["0", "zero limit",
                                                     "not rerun, no transistor corner bears on the logic"]
    assert table[("flow_hold", "typical")][3] == "pending, the flow is not run yet"
    assert table[("pull_in_ps", "fast")][2:4] == ["no limit", "missing"]
    assert table[("pull_in_ps", "fast")][8] == "no limit; wire 1 missing"
    assert table[("hold_range_peak_pct", "slow")][2:6] == ["no limit", "0.1", "", "0.1"]

    smallest = {line[0]: line for line in cells(page) if len(line) == 6}
    assert smallest["range_low"][2:6] == ["2.7 (fast)", "10.0 %", "2.9 (typical)", "3.3 %"]
    assert smallest["range_high"][4:6] == ["4.2 (slow)", "-6.7 %"]
    assert smallest["lock_corners"][4:6] == ["failed (fast)", "miss"]
    assert counts == {"missing": 1, "failed": 2, "thin": 1, "miss": 4}


def test_margins_fail_on_a_missing_log(project):
    (project / "runs" / "lock_slow_wire2.log").unlink()
    with pytest.raises(reports.ReportError, match="lock_slow_wire2.log"):
        margins(project)


def test_margins_fail_on_a_missing_signoff_log(project):
    (project / "signoff" / "blocks" / "slow" / "command.log").unlink()
    with pytest.raises(reports.ReportError, match="command.log"):
        margins(project)


def test_margins_fail_on_an_unfinished_run(project):
    record = json.loads((project / "runs" / "campaign.json").read_text())
    record["runs"]["blocks_slow_wire2"]["state"] = "running"
    (project / "runs" / "campaign.json").write_text(json.dumps(record))
    with pytest.raises(reports.ReportError, match="running"):
        margins(project)


def test_main_writes_nothing_on_failure(tmp_path, capsys):
    output = tmp_path / "margins.rst"
    assert reports.main(["margins", "--runs", str(tmp_path), "--signoff", str(tmp_path), "--output",
                         str(output)]) == 1
    assert not output.exists()
    assert "values.csv" in capsys.readouterr().err
    assert reports.main(["crossings", "--runs", str(tmp_path), "--output", str(output)]) == 1
    assert not output.exists()


# ------------------------------------------------------------------------------
# Crossings page
# ------------------------------------------------------------------------------

def test_crossings_page(project):
    runs = project / "crossings"
    runs.mkdir()
    entries = {}
    for bench, corner, text, state in (("blocks", "ss_cold", blocks_log(3.2, 4.8, 2.9), "done"),
                                       ("lock", "ss_cold", "Traceback\nValueError: no band\n", "failed"),
                                       ("blocks", "tt_passives_low", blocks_log(2.0, 6.0, pull_in=False), "done")):
        (runs / f"{bench}_{corner}.log").write_text(text)
        entries[f"{bench}_{corner}"] = {"bench": bench, "corner": corner, "log": f"{bench}_{corner}.log",
                                        "state": state, "exit": 0 if state == "done" else 1}
    entries["lock_ss_cold"]["error"] = "ValueError: no band"
    (runs / "campaign.json").write_text(json.dumps({"campaign": "crossings", "commit": "b" * 40, "dirty": True,
                                                    "runs": entries}))
    page, counts = reports.crossings_page(runs, "make crossings-report", config=project / "config.toml",
                                          limits=project / "limits.toml")
    assert "bbbbbbbbbbbb with uncommitted changes" in page
    sections = page.split("\n2. ss_cold\n")[1].split("\n3. tt_passives_low\n")
    cold = {line[0]: line for line in cells(sections[0]) if len(line) == 5}
    passives = {line[0]: line for line in cells(sections[1]) if len(line) == 5}

    assert cold["range_low"][1:] == ["max 3 GHz", "3.2", "-6.7 %", "miss"]
    assert cold["range_high"][1:] == ["min 4.5 GHz", "4.8", "6.7 %", "pass"]
    assert cold["jitter"][1:] == ["max 3 ps", "2.9", "3.3 %", "under 5 %"]
    assert cold["lock_corners"][2:] == ["failed, exit 1: ValueError: no band", "", "miss"]
    assert cold["spur"][4] == "miss"
    assert "jitter" not in passives and "logic_reset" not in passives and "lock_corners" not in passives
    assert passives["pull_in_ps"][2:] == ["missing", "", "missing"]
    assert passives["range_low"][4] == "pass"

    overview = {line[0]: line for line in cells(page) if line[0] in ("ss_cold", "tt_passives_low")}
    assert overview["ss_cold"][2:] == ["2", "3", "0"]
    assert overview["tt_passives_low"][2:] == ["2", "0", "1"]
    assert "slow" in overview["ss_cold"][1] and "-40 °C" in overview["ss_cold"][1]
    assert counts == {"missing": 1, "failed": 2, "thin": 1, "miss": 3}
