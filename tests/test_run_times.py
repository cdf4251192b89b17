"""Tests of the run-time sum (benches/meas/run_times.py) on folders made here, with set write times."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))
import run_times  # noqa: E402


def run_folder(top, rel, start, end, name="run"):
    d = top / rel
    d.mkdir(parents=True, exist_ok=True)
    cmd, log = d / f"{name}.log.cmd", d / f"{name}.log"
    cmd.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


def test_runs_sum_each_command_to_its_log(tmp_path):
    run_folder(tmp_path, "spec/osc/tt", 1000, 1100)
    run_folder(tmp_path, "spec/osc/tt", 1100, 1103, "post")
    run_folder(tmp_path, "spec/osc/tt_sample_2", 5000, 5250)
    run_folder(tmp_path, "spec/trim/slow_cold", 2000, 2030)
    got = sorted(run_times.runs(str(tmp_path)))
    assert got == [("spec/osc", 3.0), ("spec/osc", 100.0), ("spec/osc", 250.0), ("spec/trim", 30.0)]


def test_total_printed_in_seconds(tmp_path):
    run_folder(tmp_path / "a", "spec/osc/tt", 1000, 1100)
    run_folder(tmp_path / "b", "cells/core", 0, 7)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "meas", "run_times.py"),
                        str(tmp_path / "a"), str(tmp_path / "b")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout
    assert "one-thread time = 107 s" in p.stdout
    assert "a/spec/osc: 1 runs, 100 s" in p.stdout


def test_fault_wrapper_spanning_its_runs_is_left_out(tmp_path):
    run_folder(tmp_path, "faults/aux_pair_cut", 1000, 1130)
    run_folder(tmp_path, "faults/aux_pair_cut/run/spec/turns/tt", 1005, 1045)
    run_folder(tmp_path, "faults/aux_pair_cut/run/spec/turns/slow_cold", 1005, 1055)
    run_folder(tmp_path, "faults/ctrl_range_pick", 2000, 2002)
    got = sorted(run_times.runs(str(tmp_path)))
    assert got == [("faults", 2.0), ("faults/aux_pair_cut/run/spec/turns", 40.0),
                   ("faults/aux_pair_cut/run/spec/turns", 50.0)]


def test_command_without_log_fails(tmp_path):
    run_folder(tmp_path, "spec/osc/tt", 1000, 1100)
    os.remove(tmp_path / "spec/osc/tt/run.log")
    with pytest.raises(run_times.TimesError):
        run_times.runs(str(tmp_path))


def test_log_older_than_its_command_fails(tmp_path):
    run_folder(tmp_path, "spec/osc/tt", 1100, 1000)
    with pytest.raises(run_times.TimesError):
        run_times.runs(str(tmp_path))


@pytest.mark.parametrize("make", [False, True])
def test_missing_or_empty_folder_fails(tmp_path, make):
    top = tmp_path / "none"
    if make:
        top.mkdir()
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "meas", "run_times.py"), str(top)],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "error" in p.stdout
