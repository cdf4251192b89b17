"""Tests of the logic's own measurements: the counts of the ctrl bench (benches/meas/run_ctrl.py) and the
figures of the flow bench (benches/meas/run_flow.py). Known answers from the cases' logs, swapped signs
and orders, missing and garbled inputs, which must raise or exit non-zero. Cases: tests/cases/ctrl and
tests/cases/flow (see tests/cases/README.md)."""
import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = os.path.join(ROOT, "benches", "meas")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path[:0] = [PY]

from aldtri_meas import MeasureError  # noqa: E402
from run_ctrl import count, run_errors  # noqa: E402
from run_flow import route_violations, worst_slacks  # noqa: E402


def case(*path):
    with open(os.path.join(CASES, *path)) as f:
        return f.read()


# ---- ctrl ------------------------------------------------------------------------------------------

def test_count_reads_the_failures_of_a_failing_run():
    assert count(case("ctrl", "ctrl_tb_fault.txt"), "failures", "FAIL") == 10


def test_count_reads_the_unknown_outputs_of_a_failing_run():
    assert count(case("ctrl", "ctrl_reset_tb_fault.txt"), "unknown_outputs", "UNKNOWN") == 18


def test_count_zero_with_no_marked_line():
    assert count("500 kHz code 0: period 2477.68 ns, model 2477.68 ns\nfailures = 0\n", "failures", "FAIL") == 0


@pytest.mark.parametrize("text", [
    "",                                                   # no output
    "FAIL at 1 us: x\n",                                  # no count line
    "failures = 1\nfailures = 1\nFAIL at 1 us: x\n",      # the count twice
    "failures = one\n",                                   # garbled
    "failures = -1\n",                                    # not a count
    "failures = 1.5\n",
    "failures = 0\nFAIL at 1 us: x\n",                    # a failure printed but not counted
    "failures = 2\nFAIL at 1 us: x\n",                    # counted but not printed
])
def test_count_missing_garbled_or_inconsistent_raises(text):
    with pytest.raises(MeasureError):
        count(text, "failures", "FAIL")


def test_count_takes_its_own_name_only():
    text = "samples = 1226\nunknown_outputs = 0\n"
    assert count(text, "unknown_outputs", "UNKNOWN") == 0
    with pytest.raises(MeasureError):
        count(text, "failures", "FAIL")


def test_run_errors_finds_vvp_errors_and_passes_clean_output():
    assert run_errors(case("ctrl", "ctrl_tb_fault.txt")) == []
    assert len(run_errors("ERROR: ctrl_tb.sv:12: array index out of range\nfailures = 0\n")) == 1
    assert len(run_errors("FATAL: ctrl_tb.sv:9: stop\n")) == 1


def copy_for_ctrl(tmp_path):
    for d in ("rtl", "model", "benches"):
        shutil.copytree(os.path.join(ROOT, d), tmp_path / d,
                        ignore=shutil.ignore_patterns("__pycache__", "blocks"))
    return tmp_path


def run_ctrl(cwd):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "benches/meas/run_ctrl.py"], cwd=cwd, env=env,
                          capture_output=True, text=True)


def test_run_ctrl_missing_model_exits_nonzero(tmp_path):
    d = copy_for_ctrl(tmp_path)
    os.remove(d / "model" / "aldtri_model.sv")
    p = run_ctrl(d)
    assert p.returncode != 0 and "missing source model/aldtri_model.sv" in p.stdout
    assert "failures =" not in p.stdout


def test_run_ctrl_compile_error_exits_nonzero(tmp_path):
    d = copy_for_ctrl(tmp_path)
    with open(d / "rtl" / "aldtri_ctrl.sv", "a") as f:
        f.write("\nmodule broken (input wire a\n")
    p = run_ctrl(d)
    assert p.returncode != 0 and "iverilog" in p.stdout


# ---- flow: router violations -----------------------------------------------------------------------

def test_route_violations_known_answer():
    assert route_violations(case("flow", "route.json"), case("flow", "route_log.txt")) == 0


def route_case(n, logged):
    metrics = json.loads(case("flow", "route.json"))
    metrics["detailedroute__route__drc_errors"] = n
    log = "".join(f"[INFO DRT-0199]   Number of violations = {k}.\n" for k in logged)
    return json.dumps(metrics), log


@pytest.mark.parametrize("logged", [[24, 9, 3], [0, 9, 3], [3]])
def test_route_violations_take_the_last_iteration_in_any_order(logged):
    assert route_violations(*route_case(3, logged)) == 3


@pytest.mark.parametrize("n, logged", [(0, [3, 0, 3]), (3, [0, 3, 0])])
def test_route_violations_metric_against_a_different_last_iteration_raises(n, logged):
    with pytest.raises(MeasureError):
        route_violations(*route_case(n, logged))


@pytest.mark.parametrize("n", [None, "0", -1, 1.0, True])
def test_route_violations_bad_metric_raises(n):
    metrics, log = route_case(0, [0])
    m = json.loads(metrics)
    if n is None:
        del m["detailedroute__route__drc_errors"]
    else:
        m["detailedroute__route__drc_errors"] = n
    with pytest.raises(MeasureError):
        route_violations(json.dumps(m), log)


def test_route_violations_garbled_json_or_empty_log_raises():
    with pytest.raises(MeasureError):
        route_violations(case("flow", "route.json")[:-40], case("flow", "route_log.txt"))
    with pytest.raises(MeasureError):
        route_violations(case("flow", "route.json"), "")
    with pytest.raises(MeasureError):
        route_violations("[]", case("flow", "route_log.txt"))


# ---- flow: slack -----------------------------------------------------------------------------------

def test_worst_slacks_known_answers_per_corner():
    assert worst_slacks(case("flow", "sta_slow.txt")) == (14.3017, 0.5729)
    assert worst_slacks(case("flow", "sta_fast.txt")) == (15.1586, 0.0843)


def test_worst_slacks_keep_the_sign_and_tell_setup_from_hold():
    text = case("flow", "sta_fast.txt").replace("worst slack max 15.1586", "worst slack max -0.0421")
    text = text.replace("worst slack min 0.0843", "worst slack min -1.2500")
    assert worst_slacks(text) == (-0.0421, -1.25)
    # the two lines in the other order
    lines = text.splitlines()
    i, j = (next(k for k, ln in enumerate(lines) if ln.startswith(f"worst slack {w}")) for w in ("max", "min"))
    lines[i], lines[j] = lines[j], lines[i]
    assert worst_slacks("\n".join(lines)) == (-0.0421, -1.25)


@pytest.mark.parametrize("edit", [
    ("worst slack min 0.5729\n", ""),                                   # hold missing
    ("worst slack max 14.3017\n", ""),                                  # setup missing
    ("worst slack min 0.5729\n", "worst slack min 0.5729\nworst slack min 0.5\n"),   # repeated
    ("worst slack max 14.3017", "worst slack max INF"),                 # nothing timed
    ("worst slack max 14.3017", "worst slack max 14.30x"),              # garbled
    ("[INFO ORD-0030]", "[WARNING STA-0366] port 'sel' not found.\n[INFO ORD-0030]"),
    ("[INFO ORD-0030]", "[ERROR ORD-0001] odb file missing\n[INFO ORD-0030]"),
    ("[INFO ORD-0030]", "Error: sta.tcl, 9 no such file\n[INFO ORD-0030]"),
    ("  clk_q[0]$_DFF_PN0_/D\n", "  clk_q[0]$_DFF_PN0_/D\n  trim[2]\n"),   # an output left unconstrained
    ("Warning: There is 1 unconstrained endpoint.\n  clk_q[0]$_DFF_PN0_/D\n",
     "Warning: There is 1 unconstrained endpoint.\n  en\n"),
    ("Warning: There is 1 unconstrained endpoint.\n", "Warning: There are 2 unconstrained endpoints.\n"
                                                      "Warning: There is 1 clock without a source.\n"),
])
def test_worst_slacks_missing_garbled_or_warned_raises(edit):
    text = case("flow", "sta_slow.txt")
    assert edit[0] in text
    with pytest.raises(MeasureError):
        worst_slacks(text.replace(edit[0], edit[1]))


def test_worst_slacks_accept_the_synchroniser_first_flop_alone():
    text = case("flow", "sta_slow.txt")
    assert "unconstrained endpoint" in text
    assert worst_slacks(text.replace("Warning: There is 1 unconstrained endpoint.\n  clk_q[0]$_DFF_PN0_/D\n",
                                     "")) == (14.3017, 0.5729)
