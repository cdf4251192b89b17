"""Tests of the project's own measurements (benches/meas): known answers tight enough to catch a factor
of 2, a swapped edge or a sign; a worst picked from unequal values in both orders; missing and garbled
inputs, which must raise or exit non-zero. Waveform files: tests/cases/make_cases.py."""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = os.path.join(ROOT, "benches", "meas")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path[:0] = [PY, CASES]

import make_cases as mc  # noqa: E402
import aldtri_meas  # noqa: E402
from aldtri_meas import (MeasureError, clock, crossings, event_mv, half_period, mean_ua,  # noqa: E402
                         mid_rail, pp_err_pct, read_wave, runts, runts_after, spike, startup_us, step_mv,
                         stop_wait)

VDD = mc.VDD


def sampled(t_end, *pwls, dt=50e-9):
    t, cols = mc.sample(t_end, dt, *pwls)
    return (t, *cols)


def tri_case(f, steps, duty=0.5, bump=None):
    """TRI and PHB with a step steps[k] (V) at turn k (first a top); unequal ramps when duty != 0.5
    (slopes down : up = duty : 1-duty); bump: extra PWL points added to TRI."""
    T = 1 / f
    slope = (mc.VH - mc.VL) / (T / 2)
    mods = {k: (d, (duty / (1 - duty)) if k % 2 == 0 else ((1 - duty) / duty)) for k, d in enumerate(steps)}
    tri, turns = mc.walk(len(steps) * T / 2 + 0.1 * T, (mc.VL + mc.VH) / 2, True, slope, turn_mods=mods)
    turns = turns[:len(steps)]
    pw = [tri, mc.square(turns, 0.0, VDD, 1e-9)]
    if bump:
        pw.append(mc.pwl(bump))
    t, v, phb, *b = sampled(turns[-1][0] + 0.3 * T, *pw)
    return t, (v + b[0] if b else v), phb, turns


def case_dir(case, tmp_path):
    """A copy of tests/cases/CASE with run_log.txt as run.log, the deck log's name in a run folder."""
    d = tmp_path / case
    shutil.copytree(os.path.join(CASES, case), d)
    if (d / "run_log.txt").exists():
        (d / "run_log.txt").rename(d / "run.log")
    return d


def run_cli(script, *args, env=None):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env or {})
    p = subprocess.run([sys.executable, os.path.join(PY, script), *args], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    figs = {}
    for ln in p.stdout.splitlines():
        if " = " in ln:
            n, v = ln.split(" = ")
            figs[n] = float(v)
    return p.returncode, figs, p.stdout + p.stderr


# ---- read_wave ---------------------------------------------------------------------------------------

def test_read_wave_case_file():
    t, tri, clk = read_wave(os.path.join(CASES, "osc", "osc500.dat"), ["time", "V(TRI)", "v(clk)"])
    assert len(t) == len(tri) == len(clk) > 100
    assert t[0] == 0 and tri[0] == pytest.approx(mc.VL - 0.06 * VDD / 4, abs=1e-6)   # 1% + 5% first overrun


def test_read_wave_reads_what_ngspice_writes(tmp_path):
    """ngspice 45 wrdata with wr_singlescale, wr_vecnames, numdgt=9: 'time' twice, names as written."""
    shutil.copy(os.path.join(CASES, "wrdata_format.sp"), tmp_path)
    r = subprocess.run(["ngspice", "-b", "wrdata_format.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    with open(tmp_path / "wr.dat") as f:
        assert f.readline().split() == ["time", "time", "v(in)", "v(OUT)"]   # node names keep their case
    t, vin, vout = read_wave(tmp_path / "wr.dat", ["time", "v(in)", "v(out)"])
    assert t[-1] == pytest.approx(5e-6)
    assert vin[t < 0.99e-6].max() == 0 and vin[(t > 1.1e-6) & (t < 3e-6)].min() == pytest.approx(3.3)
    # rise through 1.65 V at 1 us + 2.5 ns of edge + ln 2 tau of the RC (tau = 1 ns) approximately
    assert crossings(t, vout, 1.65, "rise")[0] == pytest.approx(1e-6 + 2.5e-9 + 0.69e-9, abs=1.5e-9)


@pytest.mark.parametrize("name", sorted(mc.GARBLED))
def test_read_wave_garbled_raises(name):
    with pytest.raises(MeasureError):
        read_wave(os.path.join(CASES, "garbled", name), ["time", "v(tri)"])


def test_read_wave_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wave(tmp_path / "none.dat", ["time"])


def test_read_wave_missing_column_raises():
    with pytest.raises(MeasureError):
        read_wave(os.path.join(CASES, "spike", "spike500.dat"), ["time", "v(tri)", "v(clk)"])


# ---- crossings, clock, pp ----------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    with pytest.raises(MeasureError):
        crossings(t, v, 0.25, "up")


def clock_wave(periods, duty, t_first=0.3e-6):
    pts, t = [(0.0, 0.0)], t_first
    for p in periods:
        pts += [(t - 1e-9, 0), (t + 1e-9, VDD), (t + duty * p - 1e-9, VDD), (t + duty * p + 1e-9, 0)]
        t += p
    pts += [(t - 1e-9, 0), (t + 1e-9, VDD)]
    return sampled(t + 0.2e-6, mc.pwl(pts))


def test_clock_duty_40_not_60_and_frequency():
    t, clk = clock_wave([2e-6] * 6, 0.40)
    c = clock(t, clk, VDD)
    assert c.f_khz == pytest.approx(500, abs=0.01)
    assert c.duty_pct == pytest.approx(40, abs=0.01)
    assert len(c.periods) == 4


def test_clock_takes_the_last_periods():
    t, clk = clock_wave([3e-6, 3e-6, 2e-6, 2e-6, 2e-6, 2e-6], 0.5)
    assert clock(t, clk, VDD).f_khz == pytest.approx(500, abs=0.01)


def test_clock_too_few_edges_raises():
    t, clk = clock_wave([2e-6] * 3, 0.5)
    with pytest.raises(MeasureError):
        clock(t, clk, VDD)


def test_pp_err_overrun_plus_1pct():
    ext = 0.01 * VDD / 4
    t, tri = sampled(4e-6, mc.pwl([(0, mc.VL - ext), (1e-6, mc.VH + ext), (2e-6, mc.VL - ext),
                                   (3e-6, mc.VH + ext), (4e-6, mc.VL - ext)]))
    assert pp_err_pct(t, tri, VDD, 0, 4e-6) == pytest.approx(1.0, abs=1e-6)
    assert pp_err_pct(t, tri, VDD, 0.5e-6, 0.9e-6) < -50
    with pytest.raises(MeasureError):
        pp_err_pct(t, tri, VDD, 5e-6, 6e-6)


# ---- spike -------------------------------------------------------------------------------------------

def test_spike_28mv_step_at_top_reads_28_bottom_0():
    t, tri, phb, _ = tri_case(500e3, [0, 0, 0.028, 0, 0, 0])
    assert spike(t, tri, phb, VDD, "top") == pytest.approx(28, abs=1)
    assert spike(t, tri, phb, VDD, "bottom") < 1


def test_spike_step_at_bottom_reads_there_and_sign_ignored():
    t, tri, phb, _ = tri_case(250e3, [0, 0, 0, -0.028, 0, 0])
    assert spike(t, tri, phb, VDD, "bottom") == pytest.approx(28, abs=1)
    assert spike(t, tri, phb, VDD, "top") < 1


@pytest.mark.parametrize("steps", [[0, 0, 0.010, 0, 0.028, 0], [0, 0, 0.028, 0, 0.010, 0]])
def test_spike_worst_top_in_both_orders(steps):
    t, tri, phb, _ = tri_case(500e3, steps)
    assert spike(t, tri, phb, VDD, "top") == pytest.approx(28, abs=0.1)


@pytest.mark.parametrize("steps", [[0, 0.005, 0, 0.017, 0, 0], [0, 0.017, 0, 0.005, 0, 0]])
def test_spike_worst_bottom_in_both_orders(steps):
    t, tri, phb, _ = tri_case(500e3, steps)
    assert spike(t, tri, phb, VDD, "bottom") == pytest.approx(17, abs=0.1)


def test_spike_short_glitch_reads_its_height():
    t0, tri0, phb0, turns = tri_case(500e3, [0] * 6)
    tx = turns[2][0]
    bump = [(0, 0), (tx + 5e-9, 0), (tx + 7e-9, 0.015), (tx + 25e-9, 0.015), (tx + 27e-9, 0), (t0[-1], 0)]
    t, tri, phb, _ = tri_case(500e3, [0] * 6, bump=bump)
    assert spike(t, tri, phb, VDD, "top") == pytest.approx(15, abs=0.1)
    assert spike(t, tri, phb, VDD, "bottom") < 0.1


def test_spike_unequal_slopes_without_step_read_zero():
    t, tri, phb, _ = tri_case(500e3, [0] * 6, duty=0.45)
    assert spike(t, tri, phb, VDD, "top") < 0.1
    assert spike(t, tri, phb, VDD, "bottom") < 0.1


def test_spike_turns_at_the_record_ends_are_left_out():
    t, tri, phb, _ = tri_case(500e3, [0.1, 0, 0, 0, 0, 0.1])
    assert spike(t, tri, phb, VDD, "top") < 0.1
    assert spike(t, tri, phb, VDD, "bottom") < 0.1


def test_spike_no_whole_turn_raises():
    t, tri, phb, _ = tri_case(500e3, [0, 0])
    with pytest.raises(MeasureError):
        spike(t, tri, phb, VDD, "top")
    with pytest.raises(MeasureError):
        spike(t, tri, phb, VDD, "middle")


# ---- startup, runts, steps ---------------------------------------------------------------------------

def test_startup_known_answers():
    for khz, us in ((500, 11.925), (250, 19.53)):
        t, en, clk = read_wave(os.path.join(CASES, "startup", f"startup{khz}.dat"), ["time", "v(en)", "v(clk)"])
        assert startup_us(t, en, clk, VDD) == pytest.approx(us, abs=0.001)


def test_startup_no_enable_too_few_or_unsettled_raises():
    t, clk = clock_wave([2e-6] * 8, 0.5, t_first=1.5e-6)
    en = np.where(t > 1e-6, VDD, 0.0)
    # EN crosses at 1.025 us (between samples 1.00 and 1.05 us); the first cycle, 1.5 to 3.5 us, is settled
    assert startup_us(t, en, clk, VDD) == pytest.approx(2.475, abs=0.001)
    with pytest.raises(MeasureError):
        startup_us(t, np.zeros_like(t), clk, VDD)
    t, clk = clock_wave([2e-6] * 4, 0.5, t_first=1.5e-6)
    with pytest.raises(MeasureError):
        startup_us(t, np.where(t > 1e-6, VDD, 0.0), clk, VDD)
    t, clk = clock_wave([3e-6, 2.8e-6, 2.6e-6, 2.4e-6, 2.2e-6, 2.0e-6], 0.5, t_first=1.5e-6)
    with pytest.raises(MeasureError):
        startup_us(t, np.where(t > 1e-6, VDD, 0.0), clk, VDD)


def test_startup_from_the_low_side_takes_en_through_half_its_own_level(tmp_path):
    t, clk = clock_wave([2e-6] * 8, 0.5, t_first=1.5e-6)
    # EN_L ramps 0 to 1.2 V from 1.0 to 1.1 us: through 0.6 V at 1.05 us
    en = np.interp(t, [0, 1.0e-6, 1.1e-6, 1], [0, 0, 1.2, 1.2])
    assert startup_us(t, en, clk, VDD, en_level=1.2) == pytest.approx(3.5 - 1.05, abs=0.001)
    with pytest.raises(MeasureError):
        startup_us(t, en, clk, VDD)
    # the post script reads EN_L and VDDL where the file has them
    for khz in (500, 250):
        with open(tmp_path / f"startup{khz}.dat", "w") as f:
            f.write("time v(en_l) time v(vddl) time v(clk)\n")
            for a, b, c in zip(t, en, clk):
                f.write(f"{a:.15e} {b:.15e} {a:.15e} 1.2 {a:.15e} {c:.15e}\n")
    out = subprocess.run([sys.executable, os.path.join(PY, "post_startup.py"), str(tmp_path), "--vdd", str(VDD)],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stdout
    assert "t500_us = 2.45" in out.stdout


def test_runts_counts_short_high_and_low_pulses():
    pts = [(0, VDD), (0.1e-6, VDD), (0.102e-6, 0),          # partial high before the first edge: not counted
           (1.0e-6, 0), (1.002e-6, VDD), (1.15e-6, VDD), (1.152e-6, 0),   # 150 ns high
           (1.45e-6, 0), (1.452e-6, VDD), (3.0e-6, VDD), (3.002e-6, 0),   # 300 ns low, then normal
           (4.0e-6, 0), (4.002e-6, VDD)]
    t, clk = sampled(4.5e-6, mc.pwl(pts))
    assert runts(t, clk, VDD, 0.4e-6) == 2
    assert runts(t, clk, VDD, 0.2e-6) == 1
    assert runts(t, clk, VDD, 0.1e-6) == 0


def mid_ramp(d, fac):
    slope = (mc.VH - mc.VL) / 1e-6
    tri, turns = mc.walk(8e-6, mc.VL, True, slope, events=[(3.5e-6, d, fac)])
    t, v, phb = sampled(turns[-1][0], tri, mc.square(turns, 0.0, VDD, 1e-9), dt=20e-9)
    return t, v, phb, turns


@pytest.mark.parametrize("d", [0.012, -0.012])
def test_step_mid_ramp_reads_its_size(d):
    t, tri, phb, _ = mid_ramp(d, 1.0)
    assert step_mv(t, tri, phb, VDD, 3.5e-6) == pytest.approx(12, abs=0.05)


def test_step_slope_change_alone_reads_zero():
    t, tri, phb, _ = mid_ramp(0.0, 1.05)
    assert step_mv(t, tri, phb, VDD, 3.5e-6) < 0.05


def test_step_near_a_turn_uses_the_turn_deviation():
    t, tri, phb, turns = tri_case(500e3, [0, 0, 0.009, 0, 0, 0])
    assert step_mv(t, tri, phb, VDD, turns[2][0] - 0.2e-6) == pytest.approx(9, abs=0.1)
    with pytest.raises(MeasureError):
        step_mv(t, tri, phb, VDD, t[-1] - 0.1e-6)


def test_mode_range_step_is_found_at_the_next_turn():
    t, tri, phb = read_wave(os.path.join(CASES, "mode", "mode.dat"), ["time", "v(tri)", "v(phb)|v(xdut.phb)"])
    te = 4.9e-6
    assert step_mv(t, tri, phb, VDD, te) < 0.05
    assert event_mv(t, tri, phb, VDD, te) == pytest.approx(20, abs=0.1)


# ---- the stop: half period, runts after t0, ENQ between the rails, wait, supply --------------------------

def test_half_period_is_the_median_in_its_window():
    t, clk = clock_wave([2e-6, 2.4e-6, 2e-6, 2e-6], 0.5)          # pulses 1.0 1.0 1.2 1.2 1.0 1.0 1.0 1.0 us
    assert half_period(t, clk, VDD) == pytest.approx(1.0e-6, abs=1e-9)
    assert half_period(t, clk, VDD, t0=2.2e-6, t1=5.8e-6) == pytest.approx(1.2e-6, abs=1e-9)
    assert half_period(t, clk, VDD, t0=2.2e-6, t1=4.8e-6, least=2) == pytest.approx(1.2e-6, abs=1e-9)
    with pytest.raises(MeasureError):
        half_period(t, clk, VDD, t0=7e-6)


def test_runts_after_leaves_out_pulses_before_t0():
    pts = [(0, 0), (20e-9, 0), (21e-9, VDD), (40e-9, VDD), (41e-9, 0),        # a 20 ns glitch at the start
           (1.0e-6, 0), (1.002e-6, VDD), (2.0e-6, VDD), (2.002e-6, 0), (3.0e-6, 0), (3.002e-6, VDD)]
    t, clk = sampled(3.5e-6, mc.pwl(pts), dt=10e-9)
    assert runts(t, clk, VDD, 0.9e-6) == 1
    assert runts_after(t, clk, VDD, 0.9e-6, 50e-9) == 0
    assert runts_after(t, clk, VDD, 1.5e-6, 50e-9) == 2


def edge_wave(edges, t_end=2e-6, dt=1e-9):
    """A level starting low, moving linearly to each (t, v, duration) in turn, sampled every dt."""
    pts, level = [(0.0, 0.0)], 0.0
    for t0, v, dur in edges:
        pts += [(t0, level), (t0 + dur, v)]
        level = v
    pts.append((t_end, level))
    return sampled(t_end, mc.pwl(pts), dt=dt)


def test_mid_rail_clean_edges_read_zero_both_ways():
    t, v = edge_wave([(0.5e-6, VDD, 5e-9), (1.5e-6, 0.0, 5e-9)])
    assert mid_rail(t, v, VDD) == 0


def test_mid_rail_slow_edge_runt_and_open_end_count():
    # 100 ns edge: 80 ns between 10% and 90%, about 80 samples at 1 ns
    t, v = edge_wave([(0.5e-6, VDD, 100e-9)])
    assert mid_rail(t, v, VDD) == pytest.approx(80, abs=1)
    # a pulse to VDD/2 and back (5 ns edges): counted whole, about 30 samples
    t, v = edge_wave([(0.5e-6, VDD / 2, 5e-9), (0.53e-6, 0.0, 5e-9)])
    assert mid_rail(t, v, VDD) == pytest.approx(33, abs=2)
    assert mid_rail(t, v, VDD, t0=0.6e-6) == 0
    # left at VDD/2 at the end of the record
    t, v = edge_wave([(1.9e-6, VDD / 2, 5e-9)])
    assert mid_rail(t, v, VDD) == pytest.approx(98, abs=2)


def stop_wave(t_en, t_clk, t_enq, t_end):
    """EN falling through VDD/2 at t_en, CLK's last fall at t_clk, ENQ's fall at t_enq."""
    en = mc.pwl([(0, VDD), (t_en - 2.5e-9, VDD), (t_en + 2.5e-9, 0), (t_end, 0)])
    clk = mc.pwl([(0, 0), (0.5e-6, 0), (0.502e-6, VDD), (t_clk - 1e-9, VDD), (t_clk + 1e-9, 0), (t_end, 0)])
    enq = mc.pwl([(0, VDD), (t_enq - 1e-9, VDD), (t_enq + 1e-9, 0), (t_end, 0)])
    t, e, c, q = sampled(t_end, en, clk, enq, dt=10e-9)
    return t, c, q, e


@pytest.mark.parametrize("t_clk,t_enq", [(1.5e-6, 1.504e-6), (1.504e-6, 1.5e-6)])
def test_stop_wait_takes_the_later_of_clk_and_enq(t_clk, t_enq):
    t, clk, enq, en = stop_wave(1.0e-6, t_clk, t_enq, 4.0e-6)
    assert stop_wait(t, clk, enq, en, VDD, 2e-6) == pytest.approx(0.252, abs=1e-4)


def test_stop_wait_raises_without_a_stop():
    t, clk, enq, en = stop_wave(1.0e-6, 1.5e-6, 1.504e-6, 3.0e-6)       # quiet 1.5 us, less than a period
    with pytest.raises(MeasureError):
        stop_wait(t, clk, enq, en, VDD, 2e-6)
    t, clk, enq, en = stop_wave(1.0e-6, 1.5e-6, 1.504e-6, 4.0e-6)
    with pytest.raises(MeasureError):
        stop_wait(t, clk, enq, VDD - en, VDD, 2e-6)                      # EN ends high
    with pytest.raises(MeasureError):
        stop_wait(t, VDD - clk, enq, en, VDD, 2e-6)                      # CLK ends high
    with pytest.raises(MeasureError):
        stop_wait(t, clk, VDD - enq, en, VDD, 2e-6)                      # ENQ ends high


def test_mean_ua_sign_window_and_range():
    t, i = sampled(10e-6, mc.pwl([(0, -100e-6), (5e-6, -100e-6), (5.1e-6, -2e-6), (10e-6, -2e-6)]))
    assert mean_ua(t, i, 6e-6, 10e-6) == pytest.approx(2.0, abs=1e-9)
    assert mean_ua(t, i, 0, 5e-6) == pytest.approx(100.0, abs=1e-9)
    with pytest.raises(MeasureError):
        mean_ua(t, i, 9e-6, 11e-6)


def test_post_stop_count_must_match(tmp_path):
    d = case_dir("stop", tmp_path)
    (d / "run.log").write_text("stop_runs 3\n")
    rc, figs, out = run_cli("post_stop.py", str(d), "--vdd", "3.3")
    assert rc != 0 and not figs
    (d / "run.log").write_text("stop_runs 2\n")
    (d / "stop_2early.dat").unlink()
    rc, figs, out = run_cli("post_stop.py", str(d), "--vdd", "3.3")
    assert rc != 0 and not figs


def test_post_stop_worst_wait_in_either_file_order(tmp_path):
    d = case_dir("stop", tmp_path)
    (d / "stop_1late.dat").rename(d / "stop_9late.dat")                 # the longer wait read last
    rc, figs, out = run_cli("post_stop.py", str(d), "--vdd", "3.3")
    assert rc == 0, out
    assert figs["stop_wait"] == pytest.approx(0.952, abs=1e-3)


def test_post_stop_run_without_a_stop_fails(tmp_path):
    d = case_dir("stop", tmp_path)
    shutil.copy(d / "find.dat", d / "stop_2early.dat")                  # EN never falls
    rc, figs, out = run_cli("post_stop.py", str(d), "--vdd", "3.3")
    assert rc != 0 and not figs and "error" in out


# ---- trim --------------------------------------------------------------------------------------------

def run_fake(tmp_path, deck, edit=lambda text: text, head_edit=lambda text: text):
    """A bench deck with its .ctl files on the stand-in clock of tests/cases/trim_fake (after `edit`, and
    `head_edit` on the header), as signoff would run it: header, cells, then the deck, with $ROOT at a copy
    of the files it names."""
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    for name in ["top_drive.inc", "trim_table.inc", deck, "trimsearch.ctl", "segment.ctl", "edges.ctl",
                 "neighbours.ctl", "shipped.ctl", "reference.ctl"]:
        with open(os.path.join(ROOT, "benches", name)) as f:
            (root / "benches" / name).write_text(f.read().replace("$ROOT", str(root)))
    with open(os.path.join(CASES, "trim_fake", "spice", "aldtri.spice")) as f:
        (root / "spice" / "aldtri.spice").write_text(edit(f.read()))
    head = (head_edit(open(os.path.join(CASES, "trim_fake", "header.spice")).read())
            + f".include {os.path.join(CASES, 'trim_fake', 'cells.spice')}\n")
    (root / "run.sp").write_text(head + (root / "benches" / deck).read_text())
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=root, capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    figs = dict((m.group(1), float(m.group(2))) for m in
                re.finditer(r"^(\w+) = (\S+)$", out, re.M)
                if re.match(r"(f\d+_err|code|clamped|pick|table|drift|shift)", m.group(1)))
    return figs, out


def run_trim(tmp_path, edit=lambda text: text, head_edit=lambda text: text):
    """benches/trim.sp on the stand-in clock (run_fake)."""
    return run_fake(tmp_path, "trim.sp", edit, head_edit)


@pytest.mark.parametrize("solve, code", [(19.3, 19), (19.7, 20)])
def test_trim_search_picks_the_nearer_code_both_sides(tmp_path, solve, code):
    figs, out = run_trim(tmp_path, lambda s: s.replace("pow(1.0142, 19.3)", f"pow(1.0142, {solve})"))
    assert figs["code500"] == code and figs["clamped"] == 0, out
    # T(c) = fa r^-c + fb: the stand-in's error at the picked code, within the 4-period measure
    want = 100 * (2e-6 / (1.92e-6 * 1.0142 ** (solve - code) + 80e-9) - 1)
    assert figs["f500_err_pct"] == pytest.approx(want, abs=0.02)
    assert figs["pick500_margin_pct"] > 0.1


def test_trim_search_both_ranges_with_the_delay_term(tmp_path):
    figs, out = run_trim(tmp_path)
    assert figs["code500"] == 19 and figs["code250"] == 21 and figs["clamped"] == 0, out
    assert figs["f500_err_pct"] == pytest.approx(-0.405, abs=0.02)
    assert figs["f250_err_pct"] == pytest.approx(-0.654, abs=0.02)
    # 21 against 22 at 250 kHz: 0.653% against 0.699%
    assert figs["pick250_margin_pct"] == pytest.approx(0.046, abs=0.02)


def test_trim_search_clamps_at_31(tmp_path):
    figs, out = run_trim(tmp_path, lambda s: s.replace("fb=80n", "fb=400n"))   # solve at 32.2
    assert figs["code500"] == 31 and figs["clamped"] >= 1, out


# the kit's corner parameters of a process and passives, as the corner libraries set them
KIT = {"tt": (1.0780, 260.0, 1.5e-15), "ss_wcs": (1.1670, 286.0, 1.65e-15), "ss_bcs": (1.1670, 234.0, 1.35e-15),
       "tt_wcs": (1.0780, 286.0, 1.65e-15)}


def corner_params(name):
    mueo, rsh, carea = KIT[name]
    return lambda h: re.sub(r"^\.param sg13g2_hv_nmos_mueo=.*$",
                            f".param sg13g2_hv_nmos_mueo={mueo} rsh_rppd={rsh} cap_carea={carea}", h, flags=re.M)


@pytest.mark.parametrize("corner, table", [("tt", (16, 16)), ("ss_wcs", (29, 29)), ("ss_bcs", (2, 2))])
def test_trim_table_difference_is_the_search_less_the_table(tmp_path, corner, table):
    figs, out = run_trim(tmp_path, head_edit=corner_params(corner))
    # the stand-in picks 19 and 21 whatever the process
    assert figs["code500"] == 19 and figs["code250"] == 21, out
    assert figs["table500_diff"] == 19 - table[0] and figs["table250_diff"] == 21 - table[1], out


def test_trim_table_without_a_row_never_reads_equal(tmp_path):
    figs, out = run_trim(tmp_path, head_edit=corner_params("tt_wcs"))
    # no row for typical devices with high passives: the table gives -1, the difference code + 1
    assert figs["table500_diff"] == 20 and figs["table250_diff"] == 22, out


def test_drift_reference_at_3v3_against_the_grid_point(tmp_path):
    # the stand-in's period made to follow VDD: 10% longer per volt above 3.3 V; at 3.6 V f falls by
    # 1 - 1/1.03 = 2.913%, so the shift is negative
    slower = lambda s: s.replace("(v(k)*(fa*", "((1 + 0.1*(v(VDD) - 3.3))*v(k)*(fa*")
    figs, out = run_fake(tmp_path, "drift.sp", slower, lambda h: h.replace(".param vdd=3.3", ".param vdd=3.6"))
    assert figs["code500"] == 16 and figs["code250"] == 16, out
    for r in (500, 250):
        assert figs[f"shift{r}_pct"] == pytest.approx(-100 * (1 - 1 / 1.03), abs=0.02), out
        assert figs[f"drift{r}_pct"] == pytest.approx(100 * (1 - 1 / 1.03), abs=0.02), out


def test_shipped_code_missing_stops_the_deck(tmp_path):
    figs, out = run_fake(tmp_path, "drift.sp", head_edit=corner_params("tt_wcs"))
    assert "shipped: error" in out and "drift500_pct" not in figs


def test_trim_search_without_a_clock_prints_no_figure(tmp_path):
    figs, out = run_trim(tmp_path, lambda s: s.replace("1.65*(1 + tanh(", "0*(1 + tanh("))
    assert "trimsearch: error" in out and not figs


# ---- probes named by nets (run_probed.py) -----------------------------------------------------------

def probed_case(name):
    with open(os.path.join(CASES, "probed", name)) as f:
        return f.read()


@pytest.mark.parametrize("case, up, casc", [("schematic.spice", "xmpu", "xmpuc"), ("extracted.spice", "x1", "x7")])
def test_probe_tokens_name_the_device_by_its_nets(case, up, casc):
    import run_probed
    devices = run_probed.core_devices(probed_case(case))
    deck = "@n.xdut.xcore.%px1:pg:vdd%.n[vds] @n.xdut.xcore.%NP:VCP:PX1%.n[vdss]"
    assert run_probed.resolve(deck, devices) == f"@n.xdut.xcore.{up}.n[vds] @n.xdut.xcore.{casc}.n[vdss]"


def test_probe_token_with_no_such_device_or_no_core_raises():
    import run_probed
    devices = run_probed.core_devices(probed_case("schematic.spice"))
    with pytest.raises(MeasureError):
        run_probed.resolve("%nq:vcp:px1%", devices)       # only in another subcircuit
    with pytest.raises(MeasureError):
        run_probed.resolve("%px1:vdd:pg%", devices)       # gate and source swapped
    assert run_probed.resolve("%vdd:pg:px1%", devices) == "xmpu"   # drain and source swapped: the same device
    with pytest.raises(MeasureError):
        run_probed.core_devices(probed_case("run_ok.txt"))


def test_probe_tokens_in_another_cell():
    import run_probed
    text = probed_case("ota_extracted.spice")
    ota = run_probed.core_devices(text, "ota_miller")
    deck = "@n.xo1.%out:n2:vdd%.n[vds] @n.xo1.%out:nbias:vss%.n[vdss]"
    assert run_probed.resolve(deck, ota, "ota_miller") == "@n.xo1.x5.n[vds] @n.xo1.x1.n[vdss]"
    assert run_probed.resolve("%out:n2:vdd%", run_probed.core_devices(text)) == "x0"
    with pytest.raises(MeasureError):
        run_probed.core_devices(text, "comp_n")


def test_probed_command_line():
    import run_probed
    assert run_probed.arguments(["d.sp", "p.py"]) == ("d.sp", "p.py", "core")
    assert run_probed.arguments(["d.sp", "--cell", "ota_miller"]) == ("d.sp", None, "ota_miller")
    assert run_probed.arguments(["d.sp", "p.py", "--cell", "x"]) == ("d.sp", "p.py", "x")
    for bad in ([], ["d.sp", "--cell"], ["d.sp", "p.py", "q.py"], ["d.sp", "--cels", "x"]):
        with pytest.raises(MeasureError):
            run_probed.arguments(bad)


def test_probed_run_figures_and_failed_measure():
    import run_probed
    figs = dict(run_probed.figures(probed_case("run_ok.txt")))
    assert figs["casc500_margin_mv"] == pytest.approx(31.25) and figs["code500"] == 16
    with pytest.raises(MeasureError):
        run_probed.figures(probed_case("run_failed.txt"))
    with pytest.raises(MeasureError):
        run_probed.figures("Circuit: * spike\n")


# ---- post scripts ------------------------------------------------------------------------------------

KNOWN = {
    "post_osc.py": ("osc", {"f500_khz": 502, "f250_khz": 250.5, "duty500_pct": 47.0, "duty250_pct": 52.5,
                            "pp500_err_pct": 0.5, "pp250_err_pct": -1.5, "clk_swing_pct": 93.9394,
                            "ratio_err_pct": 0.1996}),
    "post_spike.py": ("spike", {"top500_mv": 28, "bottom500_mv": 3, "top250_mv": 6, "bottom250_mv": 12}),
    "post_startup.py": ("startup", {"t500_us": 11.925, "t250_us": 19.53}),
    "post_mode.py": ("mode", {"runts": 1, "step_range_mv": 20, "step_trim_mv": 4, "half_us": 1.0}),
    "post_stop.py": ("stop", {"runts": 1, "enq_mid": 8, "stop_wait": 0.952, "idd_stop_ua": 0.5, "ramp_high": 5,
                              "idd_ramp_ua": 0.03, "half_us": 1.0}),
}


@pytest.mark.parametrize("script", sorted(KNOWN))
def test_post_known_answers(script, tmp_path):
    case, want = KNOWN[script]
    rc, figs, out = run_cli(script, env={"SIGNOFF_DIR": str(case_dir(case, tmp_path)), "SIGNOFF_VDD": "3.3"})
    assert rc == 0, out
    assert set(figs) == set(want)
    for n, v in want.items():
        assert figs[n] == pytest.approx(v, abs=0.01), n


@pytest.mark.parametrize("script", sorted(KNOWN))
def test_post_missing_inputs_exit_nonzero(script, tmp_path):
    rc, figs, out = run_cli(script, str(tmp_path), "--vdd", "3.3")
    assert rc != 0 and not figs and "error" in out
    rc, figs, out = run_cli(script, os.path.join(CASES, KNOWN[script][0]))   # no VDD
    assert rc != 0 and not figs


@pytest.mark.parametrize("script", sorted(KNOWN))
def test_post_garbled_file_exits_nonzero(script, tmp_path):
    d = case_dir(KNOWN[script][0], tmp_path)
    last = sorted(p for p in d.iterdir() if p.suffix == ".dat")[-1]
    text = last.read_text()
    last.write_text(text[: len(text) // 2])       # cut mid-row, as a run killed while writing
    rc, figs, out = run_cli(script, str(d), "--vdd", "3.3")
    assert rc != 0 and not figs, out


def test_post_mode_event_times_from_arguments_and_missing(tmp_path):
    d = case_dir("mode", tmp_path)
    (d / "run.log").write_text("no events echoed\n")
    rc, figs, out = run_cli("post_mode.py", str(d), "--vdd", "3.3")
    assert rc != 0 and not figs
    rc, figs, out = run_cli("post_mode.py", str(d), "--vdd", "3.3", "--te-range", "4.9e-6",
                            "--te-trim", "14.5e-6")
    assert rc == 0, out
    assert figs["step_trim_mv"] == pytest.approx(4, abs=0.01) and figs["step_range_mv"] == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("turn, peak", [("top", 0.010), ("bottom", -0.003)])
def test_turn_trace_shows_the_step_of_the_first_whole_turn(turn, peak):
    t, tri, phb = read_wave(os.path.join(CASES, "spike", "spike500.dat"), ["time", "v(tri)", "v(phb)"])
    dt, dev = aldtri_meas.turn_trace(t, tri, phb, 3.3, turn)
    # spike500's first whole turns: bottom 3 mV down (turn 1), top 10 mV up (turn 2); the step, with its
    # sign, stands after the crossing and not before it
    assert dev[np.argmax(np.abs(dev))] == pytest.approx(peak, abs=0.5e-3)
    assert np.max(np.abs(dev[dt < 0])) < 0.5e-3 and np.all(np.abs(dt) <= 0.05e-6 + 1e-12)


def test_turn_trace_without_a_whole_turn_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(aldtri_meas.MeasureError):
        aldtri_meas.turn_trace(t, t, 3.3 * (t > 0.5e-6), 3.3, "top")


def test_post_spike_reads_from_the_second_edge(tmp_path):
    d = case_dir("spike", tmp_path)
    # turns of spike500 at T/4 + k T/2 (T = 2 us): from 2.5 us the record starts at 2.0 us, so turn 2 (top,
    # 10 mV) opens it and is not judged, turn 1 (bottom, 3 mV) is gone: the bottom figure is turn 3's 0.5 mV
    (d / "run.log").write_text("spike_from 500 2.5e-6\nspike_from 250 0\n")
    rc, figs, out = run_cli("post_spike.py", str(d), "--vdd", "3.3")
    assert rc == 0, out
    assert figs["top500_mv"] == pytest.approx(28, abs=0.01) and figs["bottom500_mv"] == pytest.approx(0.5, abs=0.01)
    assert figs["top250_mv"] == pytest.approx(6, abs=0.01)


@pytest.mark.parametrize("log", ["", "spike_from 500 0\n", "spike_from 500 0\nspike_from 500 1e-6\nspike_from 250 0\n",
                                 "spike_from 500 soon\nspike_from 250 0\n"])
def test_post_spike_without_one_from_line_a_range_fails(tmp_path, log):
    d = case_dir("spike", tmp_path)
    (d / "run.log").write_text(log)
    rc, figs, out = run_cli("post_spike.py", str(d), "--vdd", "3.3")
    assert rc != 0 and not figs and "error" in out


@pytest.mark.parametrize("khz, want", [("500", {"top500_mv": 28, "bottom500_mv": 3}),
                                       ("250", {"top250_mv": 6, "bottom250_mv": 12})])
def test_post_spike_one_range(khz, want, tmp_path):
    d = case_dir("spike", tmp_path)
    rc, figs, out = run_cli("post_spike.py", str(d), "--vdd", "3.3", "--khz", khz)
    assert rc == 0, out
    assert figs == pytest.approx(want, abs=0.01)
    other = "250" if khz == "500" else "500"
    (d / f"spike{khz}.dat").unlink()
    rc, figs, out = run_cli("post_spike.py", str(d), "--vdd", "3.3", "--khz", khz)
    assert rc != 0 and not figs, out                  # its own file gone; the other range's is no stand-in
    rc, figs, out = run_cli("post_spike.py", str(d), "--vdd", "3.3", "--khz", "300")
    assert rc != 0 and not figs and other not in figs
