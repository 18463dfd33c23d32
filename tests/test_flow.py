# ------------------------------------------------------------------------------
# test_flow.py    figures read from the OpenROAD flow's reports
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def path_block(kind, corner, slack):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by ref_clock)\n"
            f"Endpoint: b (rising edge-triggered flip-flop clocked by ref_clock)\n"
            f"Path Group: ref_clock\nPath Type: {kind}\nCorner: {corner}\n\n"
            f"  Delay    Time   Description\n---------\n   0.00    0.00   clock ref_clock (rise edge)\n"
            f"          97.71   data required time\n---------\n"
            f"          {slack:.2f}   slack ({verdict})\n\n\n")


def section(title, body):
    return f"==========\nfinish {title}\n----------\n{body}\n"


def finish_report(max_paths, min_paths, worst=None):
    worst = min(slack for _, slack in max_paths) if worst is None else worst
    text = section("report_worst_slack", f"worst slack max {worst:.2f}")
    text += section("report_checks -path_delay min", "".join(path_block("min", c, s) for c, s in min_paths))
    text += section("report_checks -path_delay max", "".join(path_block("max", c, s) for c, s in max_paths))
    text += section("report_power", "Corner: slow\nTotal 1e-4\nCorner: fast\nTotal 2e-4")
    return text


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slacks_known_answer(tmp_path):
    report = write(tmp_path, "6_finish.rpt", finish_report([("slow", 2179.89)], [("fast", 18.30), ("slow", 631.23)]))
    assert flow.slacks(report) == (pytest.approx(2179.89), pytest.approx(18.30))


@pytest.mark.parametrize("order", [1, -1])
def test_slacks_take_the_worst_in_either_order(tmp_path, order):
    setups = [("slow", 250.0), ("fast", -40.5)][::order]
    holds = [("fast", 12.0), ("slow", -3.25)][::order]
    report = write(tmp_path, "6_finish.rpt", finish_report(setups, holds, worst=250.0))
    assert flow.slacks(report) == (pytest.approx(-40.5), pytest.approx(-3.25))


def test_setup_and_hold_are_not_swapped(tmp_path):
    report = write(tmp_path, "6_finish.rpt", finish_report([("slow", 900.0)], [("fast", 5.0)]))
    setup, hold = flow.slacks(report)
    assert setup == pytest.approx(900.0) and hold == pytest.approx(5.0)


def test_worst_slack_line_counts_for_setup(tmp_path):
    report = write(tmp_path, "6_finish.rpt", finish_report([("slow", 900.0)], [("fast", 5.0)], worst=-12.0))
    assert flow.slacks(report)[0] == pytest.approx(-12.0)


def test_slacks_fail_without_the_fast_corner(tmp_path):
    text = finish_report([("slow", 900.0)], [("slow", 5.0)]).replace("Corner: fast", "Corner: slow")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.slacks(write(tmp_path, "6_finish.rpt", text))


def test_slacks_fail_on_a_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="no flow report"):
        flow.slacks(tmp_path / "6_finish.rpt")


def test_slacks_fail_on_a_garbled_slack(tmp_path):
    text = finish_report([("slow", 900.0)], [("fast", 5.0)]).replace("5.00   slack (MET)", "5.0O   slack (MET)")
    with pytest.raises(flow.FlowError, match="slack lines"):
        flow.slacks(write(tmp_path, "6_finish.rpt", text))


def test_slacks_fail_on_a_verdict_against_its_sign(tmp_path):
    text = finish_report([("slow", 900.0)], [("fast", 5.0)]).replace("5.00   slack (MET)", "5.00   slack (VIOLATED)")
    with pytest.raises(flow.FlowError, match="VIOLATED"):
        flow.slacks(write(tmp_path, "6_finish.rpt", text))


def test_slacks_fail_without_hold_paths(tmp_path):
    with pytest.raises(flow.FlowError, match="no hold path"):
        flow.slacks(write(tmp_path, "6_finish.rpt", finish_report([("slow", 900.0), ("fast", 800.0)], [])))


def test_slacks_fail_without_the_worst_slack_line(tmp_path):
    text = finish_report([("slow", 900.0)], [("fast", 5.0)]).replace("worst slack max", "worst slack")
    with pytest.raises(flow.FlowError, match="worst slack max"):
        flow.slacks(write(tmp_path, "6_finish.rpt", text))


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2\n"


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def test_violations_known_answer(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", VIOLATION * 3)
    log = write(tmp_path, "5_2_route.log", route_log(40, 4, 3))
    assert flow.violations(report, log) == 3


def test_violations_zero_on_an_empty_report(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    assert flow.violations(report, write(tmp_path, "5_2_route.log", route_log(4, 0))) == 0


def test_violations_fail_where_report_and_log_disagree(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    with pytest.raises(flow.FlowError, match="ends on 2"):
        flow.violations(report, write(tmp_path, "5_2_route.log", route_log(0, 2)))


def test_violations_fail_on_a_log_without_a_count(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    with pytest.raises(flow.FlowError, match="no count"):
        flow.violations(report, write(tmp_path, "5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n"))


def test_violations_fail_on_a_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="no flow report"):
        flow.violations(tmp_path / "5_route_drc.rpt", write(tmp_path, "5_2_route.log", route_log(0)))


# ------------------------------------------------------------------------------
# Cells and the whole reading
# ------------------------------------------------------------------------------

def test_cells_known_answer(tmp_path):
    stat = write(tmp_path, "synth_stat.txt", "   Number of cells: 10\n     3108  419.831 cells\n")
    assert flow.cells(stat) == 3108


def test_cells_fail_on_a_garbled_report(tmp_path):
    with pytest.raises(flow.FlowError, match="no cell count"):
        flow.cells(write(tmp_path, "synth_stat.txt", "Chip area 419.8\n"))


def test_figures_in_ns(tmp_path):
    reports = tmp_path / "reports" / "asap7" / "saplock_logic" / "base"
    logs = tmp_path / "logs" / "asap7" / "saplock_logic" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    write(reports, "6_finish.rpt", finish_report([("slow", 2179.89)], [("fast", 18.3)]))
    write(reports, "5_route_drc.rpt", "")
    write(reports, "synth_stat.txt", "     3108  419.831 cells\n")
    write(logs, "5_2_route.log", route_log(0))
    found = flow.figures(tmp_path)
    assert found["setup_slack_ns"] == pytest.approx(2.17989)
    assert found["hold_slack_ns"] == pytest.approx(0.0183)
    assert found["violations"] == 0 and found["cells"] == 3108


def test_flow_fails_without_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path)


def test_main_prints_figures_and_cost(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda folder, cores: Path(folder))
    monkeypatch.setattr(flow, "figures", lambda work: {"violations": 0, "setup_slack_ns": 2.18, "hold_slack_ns": 0.018})
    monkeypatch.setattr(flow, "picture", lambda work, out: None)
    assert flow.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in ("violations = 0", "setup_slack_ns = 2.18", "hold_slack_ns = 0.018", "cpu_s = ", "wall_s = "):
        assert name in printed


def test_main_fails_on_a_flow_error(tmp_path, monkeypatch, capsys):
    def broken(folder, cores):
        raise flow.FlowError("the flow exited with 2")
    monkeypatch.setattr(flow, "run_flow", broken)
    assert flow.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "exited with 2" in captured.err and "violations" not in captured.out
