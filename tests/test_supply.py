"""Tests of benches/meas/post_supply.py on the supply cases of tests/cases/make_cases.py (supply_case)."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = os.path.join(ROOT, "benches", "meas")
CASES = os.path.join(ROOT, "tests", "cases", "supply")
sys.path[:0] = [PY]

import post_supply  # noqa: E402
from aldtri_meas import MeasureError  # noqa: E402

RAMPS = {"off_high": 5, "off_idd_ua": 0.2, "on_us": 2.5, "down_iddl_ua": 0.05}
FALLS = {"fall_runts": 1, "fall_enq_mid": 7, "fall_wait": 0.952, "fall_idd_ua": 0.8, "half_us": 1.0}


def case_dir(case, tmp_path):
    """A copy of tests/cases/supply/CASE with run_log.txt as run.log, the deck log's name in a run folder."""
    d = tmp_path / case
    shutil.copytree(os.path.join(CASES, case), d)
    (d / "run_log.txt").rename(d / "run.log")
    return d


def run_cli(*args, env=None):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env or {})
    p = subprocess.run([sys.executable, os.path.join(PY, "post_supply.py"), *args], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    figs = dict((m.group(1), float(m.group(2))) for m in re.finditer(r"^(\w+) = (\S+)$", p.stdout, re.M))
    return p.returncode, figs, p.stdout + p.stderr


@pytest.mark.parametrize("case, want", [("ramps", RAMPS), ("falls", FALLS)])
def test_known_answers(case, want, tmp_path):
    d = case_dir(case, tmp_path)
    rc, figs, out = run_cli(env={"SIGNOFF_DIR": str(d), "SIGNOFF_VDD": "3.3"})
    assert rc == 0, out
    assert set(figs) == set(want)
    for n, v in want.items():
        assert figs[n] == pytest.approx(v, abs=0.002), n


# the longer wait is in fall_late, the larger current in fall_early; the larger ramp current in ramp_later:
# each worst read first, then read last
@pytest.mark.parametrize("case, rename, want", [
    ("falls", None, {"fall_wait": 0.952, "fall_idd_ua": 0.8}),
    ("falls", ("fall_early.dat", "fall_zearly.dat"), {"fall_wait": 0.952, "fall_idd_ua": 0.8}),
    ("ramps", None, {"off_idd_ua": 0.2, "off_high": 5}),
    ("ramps", ("ramp_later.dat", "ramp_zlater.dat"), {"off_idd_ua": 0.2, "off_high": 5})])
def test_worst_of_each_in_either_file_order(case, rename, want, tmp_path):
    d = case_dir(case, tmp_path)
    if rename:
        (d / rename[0]).rename(d / rename[1])
    rc, figs, out = run_cli(str(d), "--vdd", "3.3")
    assert rc == 0, out
    for name, value in want.items():
        if name == "off_high":
            assert figs[name] == value
        else:
            assert figs[name] == pytest.approx(value, abs=1e-3)


def test_ramp_figures_count_only_before_en_l():
    # the ramp that starts: CLK runs after EN_L, and none of its samples count as off_high
    t, clk, enq, en, vddl, tri, en_l, i = post_supply.read_whole(
        os.path.join(CASES, "ramps", "ramp_later.dat"), post_supply.COLS + ["v(tri)", "v(en_l)", "i(vdd)"])
    high, idd, on = post_supply.ramp_figures(t, clk, tri, enq, en, vddl, en_l, i, 3.3)
    assert (high, round(idd, 6), round(on, 6)) == (2, 0.2, 2.5)
    # VDDL never up: the whole record is off, and there is no start
    high, idd, on = post_supply.ramp_figures(t, clk, tri, enq, en, 0 * vddl, en_l, i, 3.3)
    assert on is None and high > 2


def test_vddl_level_needs_a_logic_supply():
    import numpy as np
    assert post_supply.vddl_level(np.array([0.0, 1.2, 0.0])) == 1.2
    with pytest.raises(MeasureError):
        post_supply.vddl_level(np.array([0.0, 0.3, 0.0]))


def test_missing_inputs_exit_nonzero(tmp_path):
    rc, figs, out = run_cli(str(tmp_path), "--vdd", "3.3")          # an empty folder
    assert rc != 0 and not figs and "error" in out
    rc, figs, out = run_cli(os.path.join(CASES, "falls"))             # no VDD
    assert rc != 0 and not figs


@pytest.mark.parametrize("case, line", [("ramps", "supply_ramps 3"), ("falls", "supply_falls 3"),
                                        ("falls", "no count echoed")])
def test_count_must_match(case, line, tmp_path):
    d = case_dir(case, tmp_path)
    (d / "run.log").write_text(line + "\n")
    rc, figs, out = run_cli(str(d), "--vdd", "3.3")
    assert rc != 0 and not figs


def test_fall_without_a_stop_fails(tmp_path):
    d = case_dir("falls", tmp_path)
    shutil.copy(d / "find.dat", d / "fall_early.dat")                 # VDDL never falls, CLK runs on
    rc, figs, out = run_cli(str(d), "--vdd", "3.3")
    assert rc != 0 and not figs and "error" in out


def test_ramps_need_one_vdd_fall(tmp_path):
    d = case_dir("ramps", tmp_path)
    lines = (d / "ramp_never.dat").read_text().splitlines()
    k = lines[0].split().index("v(vdd)")
    last = lines[-1].split()
    last[k] = "0.0"                                                    # VDD ends at 0 here too
    (d / "ramp_never.dat").write_text("\n".join(lines[:-1] + [" ".join(last)]) + "\n")
    rc, figs, out = run_cli(str(d), "--vdd", "3.3")
    assert rc != 0 and not figs and "VDD falls in 2" in out


def test_ramps_without_a_start_fail(tmp_path):
    d = case_dir("ramps", tmp_path)
    (d / "ramp_later.dat").unlink()
    (d / "run.log").write_text("supply_ramps 1\n")
    rc, figs, out = run_cli(str(d), "--vdd", "3.3")
    assert rc != 0 and not figs


@pytest.mark.parametrize("case", ["ramps", "falls"])
def test_garbled_file_exits_nonzero(case, tmp_path):
    d = case_dir(case, tmp_path)
    last = sorted(p for p in d.iterdir() if p.suffix == ".dat")[-1]
    text = last.read_text()
    last.write_text(text[: len(text) // 2].rstrip("\n")[:-2])         # cut mid-row, as a run killed while writing
    rc, figs, out = run_cli(str(d), "--vdd", "3.3")
    assert rc != 0 and not figs, out


def test_both_kinds_in_one_folder_fail(tmp_path):
    d = case_dir("falls", tmp_path)
    shutil.copy(os.path.join(CASES, "ramps", "ramp_never.dat"), d / "ramp_never.dat")
    rc, figs, out = run_cli(str(d), "--vdd", "3.3")
    assert rc != 0 and not figs
