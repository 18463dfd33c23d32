# ------------------------------------------------------------------------------
# test_logicbench.py    logic bench runner, its figures and its checks
# ------------------------------------------------------------------------------

import json
import shutil
import sys
from dataclasses import replace

import pytest

from saplock import logicbench, model

cocotb = pytest.importorskip("cocotb", reason="cocotb is a requirement of the logic bench")
from saplock import logic_cases  # noqa: E402


def wakes(cycles):
    """Twenty-one wakes over the drift grid and the phases, all at 6 cycles but the given {index: cycles}."""
    grid = [(share, phase) for phase in logicbench.WAKE_PHASES for share in logicbench.DRIFT_GRID]
    return [{"drift_share": share, "phase": phase, "cycles": cycles.get(k, 6)} for k, (share, phase) in enumerate(grid)]


def figures_data(cold, relock, drift=None):
    drift = drift or {ratio: (0.15, 0.15) for ratio in cold}
    return {"job": "model_figures", "ratios": [
        {"ratio": ratio, "cold_start_us": cold[ratio], "lock_band": 20 + ratio, "lock_fine": 100 + ratio,
         "relock": wakes(relock[ratio]), "hold_range_pct": 1.8 / ratio, "relock_drift_fast_pct": drift[ratio][0],
         "relock_drift_slow_pct": drift[ratio][1]} for ratio in cold]}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_worst_relock_and_cold_start_in_both_orders():
    cold = {12: 1.2, 18: 1.6}
    relock = {12: {2: 7}, 18: {14: 9}}
    found = logicbench.relock_figures(figures_data(cold, relock), [12, 18])
    assert (found["cold_start_us"], found["cold_start_ratio"]) == (1.6, 18)
    assert (found["relock_cycles"], found["relock_ratio"]) == (9, 18)
    assert (found["lock_band_12"], found["lock_fine_18"]) == (32, 118)

    cold = {12: 1.6, 18: 1.2}
    relock = {12: {14: 9}, 18: {2: 7}}
    found = logicbench.relock_figures(figures_data(cold, relock), [12, 18])
    assert (found["cold_start_us"], found["cold_start_ratio"]) == (1.6, 12)
    assert (found["relock_cycles"], found["relock_ratio"]) == (9, 12)


def test_relock_drift_is_the_smallest_side_over_the_ratios_in_both_orders():
    relock = {12: {}, 18: {}}
    cold = {12: 1.2, 18: 1.3}
    found = logicbench.relock_figures(figures_data(cold, relock, {12: (0.16, 0.07), 18: (0.11, 0.12)}), [12, 18])
    assert (found["relock_drift_pct"], found["relock_drift_ratio"]) == (0.07, 12)
    assert found["relock_hold_pct"] == pytest.approx(0.15)
    assert (found["relock_drift_share"], found["relock_drift_share_ratio"]) == (pytest.approx(0.07 / 0.15), 12)
    found = logicbench.relock_figures(figures_data(cold, relock, {12: (0.16, 0.17), 18: (0.05, 0.12)}), [12, 18])
    assert (found["relock_drift_pct"], found["relock_drift_ratio"]) == (0.05, 18)
    assert found["relock_hold_pct"] == pytest.approx(0.1)
    assert (found["relock_drift_share"], found["relock_drift_share_ratio"]) == (pytest.approx(0.5), 18)
    # the smallest drift in % and the smallest share of the hold range can fall at different ratios
    found = logicbench.relock_figures(figures_data(cold, relock, {12: (0.14, 0.17), 18: (0.11, 0.12)}), [12, 18])
    assert (found["relock_drift_pct"], found["relock_drift_ratio"]) == (0.11, 18)
    assert (found["relock_drift_share"], found["relock_drift_share_ratio"]) == (pytest.approx(0.14 / 0.15), 12)


def test_a_ratio_that_never_locks_or_relocks_counts_as_its_whole_run():
    cold = {12: None, 18: 1.2}
    data = figures_data(cold, {12: {}, 18: {4: None}})
    data["ratios"][0]["relock"] = []
    found = logicbench.relock_figures(data, [12, 18], cold_limit_us=10.0, wake_cycles=80)
    assert (found["cold_start_us"], found["cold_start_ratio"]) == (10.0, 12)
    assert (found["relock_cycles"], found["relock_ratio"]) == (80, 12)
    assert (found["relock_drift_pct"], found["relock_drift_ratio"]) == (0.0, 12)
    assert (found["relock_drift_share"], found["relock_drift_share_ratio"]) == (0.0, 12)


def test_figures_with_a_missing_ratio_wake_or_drift_fail():
    data = figures_data({12: 1.2, 18: 1.3}, {12: {}, 18: {}})
    with pytest.raises(logicbench.LogicBenchError, match="ratios"):
        logicbench.relock_figures(data, [12, 13, 18])
    data["ratios"][1]["relock"] = data["ratios"][1]["relock"][:4]
    with pytest.raises(logicbench.LogicBenchError, match="4 wakes, 21 expected"):
        logicbench.relock_figures(data, [12, 18])
    data = figures_data({12: 1.2, 18: 1.3}, {12: {}, 18: {}})
    del data["ratios"][0]["relock_drift_slow_pct"]
    with pytest.raises(logicbench.LogicBenchError, match="no relock_drift_slow_pct"):
        logicbench.relock_figures(data, [12, 18])


def test_hold_range_is_the_smaller_peak_over_the_ratio():
    parameters = model.load(model.CASES / "model_typical.json")
    # the injection bench's own figure at each measured ratio
    for ratio in parameters.measured_ratios():
        assert model.hold_range_pct(parameters, ratio) == pytest.approx(parameters.hold_range_pct(ratio), rel=2e-2)

    # a curve with the late peak the smaller, then the same curve mirrored so the early peak is
    def one_curve(curve):
        entry = dict(parameters.injection[str(parameters.measured_ratios()[0])], correction=curve, neutral=0.0)
        return replace(parameters, injection={"12": entry})

    curve = [[0.0, 0.0], [0.05, 0.02], [0.2, 0.005], [0.4, 0.0], [0.6, -0.002], [0.8, -0.004], [0.95, -0.036]]
    late = model.hold_range_pct(one_curve(curve), 12)
    mirrored = [[(1 - delay) % 1.0, -shift] for delay, shift in curve]
    early = model.hold_range_pct(one_curve(mirrored), 12)
    assert late == pytest.approx(100 * 0.02 / 12) and early == pytest.approx(100 * 0.02 / 12)
    swapped = [[delay, 2 * shift if shift > 0 else shift / 2] for delay, shift in curve]
    assert model.hold_range_pct(one_curve(swapped), 12) == pytest.approx(100 * 0.018 / 12)
    # the same curve over a longer ratio holds a smaller share of the reference period
    assert model.hold_range_pct(one_curve(curve), 18) == pytest.approx(100 * 0.02 / 18)


def test_listed_miss_is_reported_apart_from_the_failures(tmp_path, monkeypatch):
    listed = next(case for case in logicbench.CASES if case.known_miss)
    other = next(case for case in logicbench.CASES if not case.known_miss)
    results = {"job": "logic_cases", "cases": [
        {"name": listed.name, "passed": False, "detail": "lost never rose", "cycles": 10},
        {"name": other.name, "passed": True, "detail": "ok", "cycles": 10}]}
    monkeypatch.setattr(logicbench, "session", lambda *args, **kwargs: results)
    lines = []
    found = logicbench.run(tmp_path, cases=[listed.name, other.name], echo=lines.append)
    assert (found["failures"], found["listed_misses"]) == (0, 1)
    assert any(line.startswith(f"listed  {listed.name}") for line in lines)
    results["cases"][1]["passed"] = False
    found = logicbench.run(tmp_path, cases=[listed.name, other.name], echo=lines.append)
    assert (found["failures"], found["listed_misses"]) == (1, 1)


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------

def test_results_file_missing_garbled_or_of_another_job_fails(tmp_path):
    with pytest.raises(logicbench.LogicBenchError, match="no results file"):
        logicbench.read_results(tmp_path / "none.json", "logic_cases")
    (tmp_path / "cut.json").write_text('{"job": "logic_ca')
    with pytest.raises(logicbench.LogicBenchError, match="not JSON"):
        logicbench.read_results(tmp_path / "cut.json", "logic_cases")
    (tmp_path / "other.json").write_text(json.dumps({"job": "model_figures"}))
    with pytest.raises(logicbench.LogicBenchError, match="not the results"):
        logicbench.read_results(tmp_path / "other.json", "logic_cases")


def test_case_results_keep_order_and_refuse_missing_or_garbled_cases():
    data = {"cases": [{"name": "b", "passed": False, "detail": "why", "cycles": 9},
                      {"name": "a", "passed": True, "detail": "ok", "cycles": 5}]}
    found = logicbench.case_results(data, ["a", "b"])
    assert [(case["name"], case["passed"]) for case in found] == [("a", True), ("b", False)]
    with pytest.raises(logicbench.LogicBenchError, match="no result for c"):
        logicbench.case_results(data, ["a", "c"])
    data["cases"][0]["passed"] = "no"
    with pytest.raises(logicbench.LogicBenchError, match="unreadable"):
        logicbench.case_results(data, ["a", "b"])
    with pytest.raises(logicbench.LogicBenchError, match="no case list"):
        logicbench.case_results({}, ["a"])


def test_cocotb_result_file_must_show_the_job_passed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="logic_cases"/></testsuite></testsuites>')
    logicbench._check_xml(path, "logic_cases", "log")
    with pytest.raises(logicbench.LogicBenchError, match="did not run"):
        logicbench._check_xml(path, "model_figures", "log")
    path.write_text('<testsuites><testsuite><testcase name="logic_cases"><failure/></testcase></testsuite></testsuites>')
    with pytest.raises(logicbench.LogicBenchError, match="error"):
        logicbench._check_xml(path, "logic_cases", "log")
    path.write_text("<testsuites><testsu")
    with pytest.raises(logicbench.LogicBenchError, match="unreadable"):
        logicbench._check_xml(path, "logic_cases", "log")
    with pytest.raises(logicbench.LogicBenchError, match="no cocotb result"):
        logicbench._check_xml(tmp_path / "none.xml", "logic_cases", "log")


# ------------------------------------------------------------------------------
# Missing tools and inputs
# ------------------------------------------------------------------------------

def test_missing_parameter_file_fails_before_the_simulator(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        logicbench.run(tmp_path / "run", tmp_path / "none.json", echo=lambda text: None)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    real = shutil.which
    monkeypatch.setattr(shutil, "which", lambda name: None if name == "iverilog" else real(name))
    with pytest.raises(logicbench.LogicBenchError, match="iverilog is not on the PATH"):
        logicbench.run(tmp_path / "run", logicbench.PARAMETERS, echo=lambda text: None)


def test_missing_cocotb_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", None)
    with pytest.raises(logicbench.LogicBenchError, match="cocotb is not installed"):
        logicbench.run(tmp_path / "run", logicbench.PARAMETERS, echo=lambda text: None)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus; the bench itself fails without it")
def test_logic_that_does_not_build_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module saplock_logic (input logic clk\n")
    monkeypatch.setattr(logicbench.rtl, "sources", lambda wrapper=False: [broken])
    with pytest.raises(logicbench.LogicBenchError, match="did not build"):
        logicbench.run(tmp_path / "run", logicbench.PARAMETERS, echo=lambda text: None)


def test_unknown_case_is_refused(tmp_path):
    with pytest.raises(logicbench.LogicBenchError, match="unknown cases nothing"):
        logicbench.run(tmp_path / "run", logicbench.PARAMETERS, cases=["nothing"], echo=lambda text: None)


# ------------------------------------------------------------------------------
# Phase error checks of the cases
# ------------------------------------------------------------------------------

def entries(lateness, first=0):
    return [{"cycle": first + k, "arrival": value, "corrected": value} for k, value in enumerate(lateness)]


def relock_entries(lateness, first=0, band=22, lost=()):
    return [{"cycle": first + k, "arrival": value, "corrected": value, "band": band, "lost": int(k in lost)}
            for k, value in enumerate(lateness)]


def test_relock_is_read_against_the_reference_grid():
    ps = 1e-12
    centre = 0.5 * model.T_REF
    # none, then 30 ps closing by half a cycle to 2 ps: within 10 ps from entry 4, whose pulse centre
    # is 6 cycles after a wake 1.5 cycles before entry 0
    values = [None, None, 30 * ps, 15 * ps, 9 * ps, 5 * ps] + [2 * ps] * 20
    assert logic_cases.relock_cycle(relock_entries(values, first=100), 98.5, centre) == 6
    # a cycle that leaves the band again moves the answer after it
    values[8] = 14 * ps
    assert logic_cases.relock_cycle(relock_entries(values, first=100), 98.5, centre) == 11
    # a late edge counts like an early one
    values = [None, -30 * ps, -11 * ps, -7 * ps] + [0.0] * 20
    assert logic_cases.relock_cycle(relock_entries(values), 0.0, 0.0) == 3
    # a ring that rests 12 ps off the grid never relocked, however still it is
    assert logic_cases.relock_cycle(relock_entries([12 * ps] * 30), 0.0, 0.0) is None
    # nor a ring still stopped at the end, a loop that lost lock or one that moved its band
    assert logic_cases.relock_cycle(relock_entries([0.0] * 20 + [None]), 0.0, 0.0) is None
    assert logic_cases.relock_cycle(relock_entries([0.0] * 20, lost=(15,)), 0.0, 0.0) is None
    moved = relock_entries([0.0] * 20)
    moved[-1]["band"] = 23
    assert logic_cases.relock_cycle(moved, 0.0, 0.0) is None


def test_held_needs_a_running_ring_inside_its_span():
    ps = 1e-12
    assert logic_cases.held(entries([1 * ps, -1 * ps] * 20))
    assert not logic_cases.held(entries([1 * ps, -1 * ps] * 15 + [12 * ps] * 4))
    assert not logic_cases.held(entries([0.0] * 31 + [None]))
    assert not logic_cases.held(entries([0.0] * 10))


# ------------------------------------------------------------------------------
# One short case in Icarus
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus; the bench itself fails without it")
def test_unreachable_range_case_runs_in_icarus(tmp_path):
    lines = []
    found = logicbench.run(tmp_path / "run", logicbench.PARAMETERS, cases=["range_slow"], echo=lines.append)
    assert found["cases"] == 1
    assert lines[0].startswith("expect  range_slow") and lines[1].startswith("pass    range_slow")
    result = found["results"][0]
    assert result["passed"], result["detail"]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus; the bench itself fails without it")
def test_ring_on_the_second_point_is_lost_through_outside_in_icarus(tmp_path):
    found = logicbench.run(tmp_path / "run", logicbench.PARAMETERS, cases=["second_point"], echo=lambda text: None)
    result = found["results"][0]
    assert result["passed"], result["detail"]
    # the one-sided rule alone would take 256 cycles
    assert result["detail"].startswith("lost ") and int(result["detail"].split()[1]) < 64


# ------------------------------------------------------------------------------
# Ring steps in lock
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("steps", [[], [0.0], [0.2], [True], ["0.01"]])
def test_ring_steps_refuse_a_step_that_is_not_a_fraction(tmp_path, steps):
    with pytest.raises(logicbench.LogicBenchError, match="fractions"):
        logicbench.ring_steps(tmp_path, logicbench.PARAMETERS, steps)


def step_entry(step):
    return {"step_pct": step * 100, "lost": 20, "within": 170, "locked": 250, "windows": 8, "end_band": 24,
            "end_fine": 160, "period_error_pct": 0.01, "band": 24}


@pytest.mark.parametrize("data", [
    {"job": "ring_steps"},
    {"job": "ring_steps", "steps": [step_entry(0.002)]},
    {"job": "ring_steps", "steps": [step_entry(0.002), {"step_pct": 0.5}]},
])
def test_ring_steps_refuse_missing_or_garbled_results(tmp_path, monkeypatch, data):
    monkeypatch.setattr(logicbench, "session", lambda *args, **kwargs: data)
    with pytest.raises(logicbench.LogicBenchError, match="readable steps"):
        logicbench.ring_steps(tmp_path, logicbench.PARAMETERS, [0.002, 0.005])


def test_ring_steps_return_each_step_in_order(tmp_path, monkeypatch):
    data = {"job": "ring_steps", "steps": [step_entry(0.002), step_entry(-0.005)]}
    monkeypatch.setattr(logicbench, "session", lambda *args, **kwargs: data)
    found = logicbench.ring_steps(tmp_path, logicbench.PARAMETERS, [0.002, -0.005])
    assert [entry["step_pct"] for entry in found] == [0.2, -0.5]
