# ------------------------------------------------------------------------------
# test_campaign.py    campaign driver and lock bench progress
# ------------------------------------------------------------------------------

import json
import re
import sys

import pytest

from saplock import campaign, lock, reports, spice

PASSING = [sys.executable, "-c", "print('x = 1')"]
FAILING = [sys.executable, "-c",
           "import sys; print('y = 2'); print('saplock lock: no lock at nokit', file=sys.stderr); sys.exit(1)"]


def stub_runs():
    return [campaign.Run("blocks", "typical_wire2", PASSING), campaign.Run("lock", "slow_wire2", FAILING)]


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def test_margins_plan():
    assert campaign.plan("margins") == [
        ("blocks", "typical_wire2"), ("blocks", "slow_wire2"), ("blocks", "fast_wire2"),
        ("lock", "typical_wire2"), ("lock", "slow_wire2"), ("lock", "fast_wire2"), ("mismatch", "typical_wire2")]


def test_crossings_plan():
    pairs = campaign.plan("crossings")
    assert len(pairs) == 12
    assert {bench for bench, _ in pairs} == {"blocks", "lock"}
    assert {corner for _, corner in pairs} == set(campaign.CROSSING_CORNERS)


def test_unknown_campaign():
    with pytest.raises(campaign.CampaignError):
        campaign.plan("nokit")


def test_bench_commands(tmp_path):
    runs = campaign.bench_runs("margins", tmp_path)
    assert [run.name for run in runs][0] == "blocks_typical_wire2"
    assert runs[-1].command[-5:] == ["mismatch", "--corner", "typical_wire2", "--folder",
                                     str(tmp_path / "mismatch_typical_wire2")]


def test_plan_corner_unknown(monkeypatch, tmp_path):
    monkeypatch.setattr(campaign, "plan", lambda name: [("blocks", "nokit_wire2")])
    with pytest.raises(campaign.CampaignError, match="nokit_wire2"):
        campaign.bench_runs("margins", tmp_path)


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

def test_stub_campaign(tmp_path):
    lines = []
    failed = campaign.drive("margins", stub_runs(), tmp_path, write=lines.append)
    assert failed == 1
    assert lines[0].startswith("margins: starting 2 runs at ")
    assert "blocks typical_wire2, lock slow_wire2" in lines[0]
    done = [line for line in lines if re.match(r"margins: \d of 2 runs done", line)]
    assert len(done) == 2
    assert "margins: 1 of 2 runs done" in done[0] and "margins: 2 of 2 runs done" in done[1]
    assert "running none" in done[1]
    assert any("lock slow_wire2 finished in" in line and "exit 1" in line for line in done)
    assert any("blocks typical_wire2 finished in" in line and "exit 0" in line for line in done)
    assert lines[-1] == "margins: 1 of 2 runs failed: lock slow_wire2 (exit 1: saplock lock: no lock at nokit)"

    assert (tmp_path / "blocks_typical_wire2.log").read_text() == "x = 1\n"
    assert "y = 2" in (tmp_path / "lock_slow_wire2.log").read_text()
    record = json.loads((tmp_path / "campaign.json").read_text())
    assert re.fullmatch(r"[0-9a-f]{40}", record["commit"]) and isinstance(record["dirty"], bool)
    assert record["runs"]["blocks_typical_wire2"]["state"] == "done"
    assert record["runs"]["blocks_typical_wire2"]["exit"] == 0
    failure = record["runs"]["lock_slow_wire2"]
    assert (failure["state"], failure["exit"], failure["error"]) == ("failed", 1, "saplock lock: no lock at nokit")
    assert failure["log"] == "lock_slow_wire2.log"


def test_run_that_cannot_start(tmp_path):
    runs = [campaign.Run("blocks", "ss_cold", [str(tmp_path / "nokit")])]
    assert campaign.drive("crossings", runs, tmp_path, write=lambda line: None) == 1
    entry = json.loads((tmp_path / "campaign.json").read_text())["runs"]["blocks_ss_cold"]
    assert entry["state"] == "failed" and entry["exit"] == 127 and "cannot start" in entry["error"]


def test_all_passing(tmp_path):
    lines = []
    runs = [campaign.Run("blocks", corner, PASSING) for corner in ("ss_cold", "ff_hot")]
    assert campaign.drive("crossings", runs, tmp_path, write=lines.append) == 0
    assert lines[-1].startswith("crossings: all 2 runs passed")


def test_main_exit_status(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(campaign, "bench_runs", lambda name, folder: stub_runs())
    assert campaign.main(["margins", "--folder", str(tmp_path)]) == 1
    assert "margins: 2 of 2 runs done" in capsys.readouterr().out
    monkeypatch.setattr(campaign, "bench_runs", lambda name, folder: stub_runs()[:1])
    assert campaign.main(["margins", "--folder", str(tmp_path)]) == 0


def test_no_commit_fails_before_starting(tmp_path):
    with pytest.raises(campaign.CampaignError, match="git commit"):
        campaign.drive("margins", stub_runs(), tmp_path / "runs", write=lambda line: None, root=tmp_path)
    assert not (tmp_path / "runs" / "blocks_typical_wire2.log").exists()


def test_error_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Traceback (most recent call last):\nValueError: no band\n# lock slow: step 1 of 7 done (fit, 3 s)\n"
                   "cpu_s = 4\n\n")
    assert campaign.error_line(log) == "ValueError: no band"
    log.write_text("cpu_s = 4\n")
    assert campaign.error_line(log) == "no error line in the log"
    assert campaign.error_line(tmp_path / "absent.log").startswith("no log")


# ------------------------------------------------------------------------------
# Lock bench progress
# ------------------------------------------------------------------------------

def test_lock_steps_by_corner():
    assert len(lock.lock_steps("typical")) == 9
    assert "power" in lock.lock_steps("typical") and "fine steps" in lock.lock_steps("typical")
    assert len(lock.lock_steps("slow")) == 7 and "power" not in lock.lock_steps("fast")


def test_progress_lines_are_comments():
    lines = []
    progress = lock.Progress("lock slow_wire2", 7, write=lines.append)
    progress.done("fit", 812.4)
    progress.done("settle18_300", 212)
    assert lines == ["# lock slow_wire2: step 1 of 7 done (fit, 812 s)",
                     "# lock slow_wire2: step 2 of 7 done (settle18_300, 212 s)"]
    text = "\n".join(lines)
    assert " = " not in text
    assert spice.VALUE.findall(text) == []
    assert not any(reports.FIGURE_LINE.match(line) for line in lines)
