"""Tests of layout/sim_netlist.py: the extracted core with parallel fingers as one device and its dummies
left out. Case: tests/cases/netlist/extracted.spice."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import sim_netlist  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "netlist", "extracted.spice")


def reduced():
    with open(CASE) as f:
        return sim_netlist.reduce(f.read().replace("\n+", " ").splitlines())


def device(lines, name):
    w = next(ln.split() for ln in lines if ln.split()[:1] == [name])
    return w[1:5], dict(x.split("=") for x in w[6:])


def test_fingers_sum_and_a_turned_finger_swaps_its_junctions():
    nets, p = device(reduced(), "X0")
    assert nets == ["px1", "PG", "VDD", "VDD"] and p["ng"] == "2"
    assert float(p["w"]) == pytest.approx(12e-6)
    # X2 is turned round: its as (1.5p) joins X0's ad (1p), its ad (3p) joins X0's as (2p)
    assert float(p["ad"]) == pytest.approx(2.5e-12) and float(p["as"]) == pytest.approx(5e-12)
    assert float(p["pd"]) == pytest.approx(10e-6) and float(p["ps"]) == pytest.approx(20e-6)


def test_dummies_go_other_lengths_and_lines_stay():
    text = reduced()
    names = [ln.split()[0] for ln in text if ln.split()[:1] and ln.split()[0].startswith("X")]
    assert names == ["X0", "X4", "X5", "X6", "X7", "X8"]    # X1, X3 dummies; X2 merged into X0; X8 across the rails
    assert device(text, "X6")[1]["ng"] == "1"               # another L is another device
    assert "Cw0 TRI PG 1.5e-16" in text and "Rfloat0 net_1 0 1e15" in text
    assert text[0].startswith("* 2 dummies left out, 1 fingers merged")


def test_unreadable_device_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt core A B\nX0 A B mystery_model w=1u\n.ends\n")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "sim_netlist.py"), str(bad),
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert p.returncode != 0 and "unknown kind" in p.stderr
    p = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "sim_netlist.py"), str(tmp_path / "none"),
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert p.returncode != 0 and not (tmp_path / "out.spice").exists()
