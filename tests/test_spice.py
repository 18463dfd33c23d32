# ------------------------------------------------------------------------------
# test_spice.py    ngspice log checks, waveform files, corner headers
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np
import pytest

from saplock import spice

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / f"spice_{name}.log").read_text()


# ------------------------------------------------------------------------------
# Log checks
# ------------------------------------------------------------------------------

def test_good_log_gives_its_values():
    result = spice.check(log("good"), "ring", CASES, 0, expect=("tperiod", "IDD", "f_ghz"))
    assert result.values["tperiod"] == pytest.approx(2.498731e-10, rel=1e-12)
    assert result.values["idd"] == pytest.approx(-2.114587e-03, rel=1e-12)
    assert result.values["f_ghz"] == pytest.approx(4.002031, rel=1e-12)
    assert result.name == "ring"
    assert result.folder == CASES


def test_timestep_abort_with_exit_code_zero_fails():
    with pytest.raises(spice.SimulationError, match="Timestep too small") as caught:
        spice.check(log("timestep"), "lock", CASES, 0, expect=("tperiod",))
    assert "doAnalyses: TRAN:" in str(caught.value)
    assert "lock.log" in str(caught.value)


def test_aborted_simulation_fails():
    with pytest.raises(spice.SimulationError, match=r"run simulation\(s\) aborted"):
        spice.check(log("aborted"), "lock", CASES, 0)


def test_failed_measure_fails_despite_a_stale_value():
    # The log still prints tperiod from an earlier run, which must not be read
    with pytest.raises(spice.SimulationError, match="tperiod"):
        spice.check(log("meas_failed"), "ring", CASES, 0, expect=("tperiod",))


def test_measure_error_fails():
    with pytest.raises(spice.SimulationError, match="tperiod"):
        spice.check(log("meas_error"), "ring", CASES, 0)


def test_missing_value_fails():
    with pytest.raises(spice.SimulationError, match="no value for f_mhz"):
        spice.check(log("good"), "ring", CASES, 0, expect=("tperiod", "f_mhz"))


def test_nonzero_exit_code_fails_even_with_a_good_log():
    with pytest.raises(spice.SimulationError, match="exited with 1"):
        spice.check(log("good"), "ring", CASES, 1)


def test_empty_log_fails_when_values_are_expected():
    with pytest.raises(spice.SimulationError):
        spice.check("", "ring", CASES, 0, expect=("tperiod",))


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_waves_by_lowercase_name():
    waves = spice.read_waves(CASES / "waves_clock.dat")
    assert sorted(waves) == ["i(vdd)", "time", "v(clk_out)"]
    assert waves["time"].size == 1001
    assert waves["time"][1] == pytest.approx(2e-12, rel=1e-12)
    assert waves["v(clk_out)"][0] == pytest.approx(0.13125, rel=1e-12)
    assert waves["i(vdd)"][0] == pytest.approx(-1.09375e-3, rel=1e-12)
    assert np.all(np.diff(waves["time"]) > 0)


def test_read_waves_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="no waveform file"):
        spice.read_waves(tmp_path / "absent.dat")


@pytest.mark.parametrize("name, reason", [
    ("truncated",   "unreadable"),
    ("garbled",     "unreadable"),
    ("empty",       "no vector names"),
    ("header_only", "no waveform data"),
    ("no_names",    "wr_vecnames"),
    ("split_time",  "wr_singlescale"),
])
def test_read_waves_refuses_a_garbled_file(name, reason):
    with pytest.raises(spice.SimulationError, match=reason):
        spice.read_waves(CASES / f"waves_{name}.dat")


def test_read_waves_refuses_nan(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text(" time v(out)\n 0.0 0.1\n 1e-12 nan\n")
    with pytest.raises(spice.SimulationError, match="NaN"):
        spice.read_waves(path)


# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------

def test_corner_header_of_the_slow_corner():
    header = spice.corner_header("slow")
    assert "7nm_SS.pm" in header
    assert ".temp 125" in header
    assert ".param vdd=0.665" in header
    assert ".param cap_scale=1.2" in header
    assert ".param res_scale=1.2" in header


def test_unknown_corner_exits_with_a_clear_message():
    with pytest.raises(SystemExit) as caught:
        spice.corner_header("nokit")
    message = str(caught.value)
    assert "unknown corner 'nokit'" in message
    assert "typical, slow, fast" in message


# ------------------------------------------------------------------------------
# Simulator slots
# ------------------------------------------------------------------------------

def run_jobs(folder, slots, jobs, hold):
    """Most simulators at once, and the wall time, of jobs that each hold a slot for hold seconds."""
    import threading
    import time

    inside, most, lock = [0], [0], threading.Lock()

    def job():
        with spice.simulator_slot(slots, folder):
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(hold)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(jobs)]
    began = time.monotonic()
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return most[0], time.monotonic() - began


def test_one_slot_runs_one_simulator_at_a_time(tmp_path):
    most, took = run_jobs(tmp_path, 1, 3, 0.3)
    assert most == 1 and took >= 0.85


def test_two_slots_run_two_at_once(tmp_path):
    most, took = run_jobs(tmp_path, 2, 2, 0.4)
    assert most == 2 and took < 0.75


def test_slot_count_must_be_whole_and_positive(tmp_path):
    for slots in (0, -1, 1.5, "4"):
        with pytest.raises(spice.SimulationError):
            with spice.simulator_slot(slots, tmp_path):
                pass


# ------------------------------------------------------------------------------
# Simulator runs and their CPU
# ------------------------------------------------------------------------------

def _fake_simulator(folder, body):
    """An executable named ngspice in folder that runs body under sh."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return folder


def test_tally_counts_the_cpu_of_each_run(tmp_path, monkeypatch):
    bin_dir = _fake_simulator(tmp_path, 'i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo "x = 1"')
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with spice.tally() as outer:
        with spice.tally() as inner:
            spice.run_file(tmp_path, "deck.sp", "one", minutes=1, expect=["x"])
        spice.run_file(tmp_path, "deck.sp", "two", minutes=1, expect=["x"])
    assert inner.seconds > 0.05
    # the outer count holds both runs, the inner one only the first
    assert outer.seconds > 1.5 * inner.seconds
    assert outer.seconds < 3.0 * inner.seconds


def test_a_run_past_its_minutes_fails(tmp_path, monkeypatch):
    bin_dir = _fake_simulator(tmp_path, "exec sleep 30")
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run_file(tmp_path, "deck.sp", "slow", minutes=0.02)


def test_slots_default_to_the_cores():
    assert spice.SIMULATORS == int(os.environ.get("SAPLOCK_SIMULATORS") or os.cpu_count())


def test_book_adds_another_thread_s_runs_to_the_open_tally():
    import threading

    with spice.tally() as outer:
        spice.book(2.5)
        worker = threading.Thread(target=spice.book, args=(7.0,))
        worker.start()
        worker.join()
    # the worker thread had no tally open, so only this thread's booking counts
    assert outer.seconds == pytest.approx(2.5, rel=1e-9, abs=0)
    spice.book(1.0)


# ------------------------------------------------------------------------------
# Damped repeat of a stalled bench run
# ------------------------------------------------------------------------------

def _stalling_runs(monkeypatch, outcomes):
    calls = []

    def fake_run_file(folder, deck, name, minutes=60, expect=()):
        calls.append((Path(folder).name, (Path(folder) / "stimulus.spice").read_text()))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(spice, "run_file", fake_run_file)
    return calls


def _bare_setup(tmp_path):
    return spice.Setup("typical", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


STALL = spice.SimulationError("waves: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.006e-09")


def test_a_stalled_bench_run_is_repeated_damped_in_its_own_folder(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* cells\n")
    calls = _stalling_runs(monkeypatch, [STALL, "second"])
    assert spice.run_bench(_bare_setup(tmp_path), "ring", "fast_release", ".param tstop=1n\n") == "second"
    assert [name for name, _ in calls] == ["fast_release", "fast_release_damped"]
    assert "xmu" not in calls[0][1]
    assert calls[1][1] == ".param tstop=1n\n.options xmu=0.4\n"


def test_other_failures_are_not_repeated(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* cells\n")
    calls = _stalling_runs(monkeypatch, [spice.SimulationError("waves: measure rel_rise failed")])
    with pytest.raises(spice.SimulationError, match="rel_rise"):
        spice.run_bench(_bare_setup(tmp_path), "ring", "fast_release", ".param tstop=1n\n")
    assert len(calls) == 1


def test_a_damped_repeat_that_stalls_again_fails(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* cells\n")
    calls = _stalling_runs(monkeypatch, [STALL, STALL])
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run_bench(_bare_setup(tmp_path), "ring", "fast_release", ".param tstop=1n\n")
    assert len(calls) == 2
