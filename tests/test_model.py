"""Tests of the model bench's own code: the block figures (benches/meas/model_blocks.py), the PWM
spectrum from pulse edges (benches/meas/pwm_spectrum.py), the figures of run_model.py, and the model
itself (model/aldtri_model.sv, in Icarus) against periods worked out by hand."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))

from aldtri_meas import MeasureError  # noqa: E402
from model_blocks import current_at, delay_figures, pwl, ramp_figures  # noqa: E402
from pwm_spectrum import harmonics, read_edges, thd_db  # noqa: E402
import run_model  # noqa: E402

FM = 1000.0
T_REC = 20e-3


# naturally sampled PWM of a tone at half scale on a triangle between -1 and 1 whose ramps are
# exponential: dV/dt = s (1 + b V) going up and -s (1 + b V) going down (b = 0: straight ramps)

def ramp_time(v0, v1, s, b):
    """Time for the ramp from v0 to v1 (|slope| s (1 + b V))."""
    if b == 0:
        return abs(v1 - v0) / s
    return abs(math.log((1 + b * v1) / (1 + b * v0)) / b) / s


def level(v0, t, s, b, up):
    """V after time t from v0, going up or down."""
    k = s * t * (1 if up else -1)
    if b == 0:
        return v0 + k
    return (((1 + b * v0) * math.exp(b * k)) - 1) / b


def pwm_edges(fc, b, amp=0.5, phase0=0.123):
    """(t0, t1, pulses) of the PWM output (1 while the tone is above the triangle) over 20 ms, each edge
    solved by bisection on the triangle's exact ramp; the carrier starts at phase0 of a period."""
    s = 2.0 / ramp_time(-1, 1, 1.0, b) * 1.0  # scale so that a full cycle takes 1/fc
    up_t, dn_t = ramp_time(-1, 1, 1.0, b), ramp_time(1, -1, 1.0, b)
    s = (up_t + dn_t) * fc
    tone = lambda t: amp * math.sin(2 * math.pi * FM * t)
    period = 1 / fc
    # segments: start times and directions, from t = -phase0 * period
    t = -phase0 * period
    pulses, rise = [], None
    out0 = None
    while t < T_REC:
        for up in (True, False):
            v0 = -1.0 if up else 1.0
            dur = ramp_time(-1, 1, s, b)
            a, z = t, t + dur
            g = lambda x: tone(x) - level(v0, x - t, s, b, up)
            ga = g(a)
            for _ in range(200):
                m = 0.5 * (a + z)
                if (g(m) > 0) == (ga > 0):
                    a = m
                else:
                    z = m
            edge = 0.5 * (a + z)
            # the output falls as the rising ramp passes the tone, and rises as the falling one does
            if up:
                if rise is not None and 0 <= edge <= T_REC:
                    pulses.append((max(rise, 0.0), edge))
                elif rise is not None and edge > T_REC and rise < T_REC:
                    pulses.append((max(rise, 0.0), T_REC))
                rise = None
            else:
                rise = edge
            t += dur
    return 0.0, T_REC, np.array([p for p in pulses if p[1] > 0], float)


def duty_law(b, amp=0.5, n=4096):
    """Harmonics 1..3 (complex, as harmonics() gives them) of the averaged output h(x(t)): the share of a
    carrier period that the output is high, at a tone value x, for exponential ramps."""
    ph = 2 * np.pi * np.arange(n) / n
    x = amp * np.sin(ph)
    full = ramp_time(-1, 1, 1.0, b) * 2
    h = np.array([(ramp_time(-1, xi, 1.0, b) + ramp_time(xi, -1, 1.0, b)) / full for xi in x])
    return 2 * np.fft.rfft(h)[1:4] / n


def test_ideal_triangle_has_no_harmonic_and_the_tone_in_phase():
    t0, t1, p = pwm_edges(fc=500e3, b=0.0)
    c = harmonics(t0, t1, p, FM)
    assert c[0].real == pytest.approx(0.5, abs=1e-6)
    # half scale: 0.25 of the 0..1 output, in phase with sin: -0.25j; swapped edges give +0.25j
    assert c[1] == pytest.approx(-0.25j, abs=1e-6)
    assert thd_db(c) < -120


def test_bowed_triangle_gives_its_duty_law_harmonics():
    b = 0.05
    t0, t1, p = pwm_edges(fc=500e3, b=b)
    c = harmonics(t0, t1, p, FM)
    want = duty_law(b)
    assert abs(c[1]) == pytest.approx(abs(want[0]), rel=1e-4)
    # the second harmonic of a 5% bow: about -46 dB; within 0.1 dB
    h2 = 20 * math.log10(abs(c[2]) / abs(c[1]))
    assert h2 == pytest.approx(20 * math.log10(abs(want[1]) / abs(want[0])), abs=0.1)
    assert -50 < h2 < -40
    assert thd_db(c) == pytest.approx(10 * math.log10(sum(abs(c[k]) ** 2 for k in range(2, 21)) / abs(c[1]) ** 2))


def test_record_must_hold_whole_tone_periods():
    t0, t1, p = pwm_edges(fc=500e3, b=0.0)
    with pytest.raises(MeasureError):
        harmonics(t0, t1, p, 1010.0)


def write_edges(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    return str(path)


def test_edges_file_reads_pulses_with_open_ends(tmp_path):
    t0, t1, p = read_edges(write_edges(tmp_path, "start 100 1\nfall 150\nrise 170\nfall 190\nrise 195\nend 200\n"))
    assert (t0, t1) == pytest.approx((100e-9, 200e-9))
    assert p.ravel().tolist() == pytest.approx([100e-9, 150e-9, 170e-9, 190e-9, 195e-9, 200e-9])


@pytest.mark.parametrize("text", [
    "",
    "start 100 0\nrise 150\n",                      # no end
    "start 100 0\nrise 150\nrise 160\nend 200\n",   # two rises
    "start 100 0\nfall 150\nend 200\n",             # a fall while low
    "start 100 0\nrise 250\nend 200\n",             # outside the record
    "start 100 0\nrise 1.5e2x\nend 200\n",          # garbled number
    "start 100 2\nend 200\n",                       # no such level
    "start 100 0\nedge 150\nend 200\n",             # unknown line
])
def test_bad_edges_file_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_edges(write_edges(tmp_path, text))


def test_missing_edges_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_edges(str(tmp_path / "none.txt"))


# block figures on a synthetic open-loop run: known currents, capacitance, thresholds, delay and step

IUP, GUP, IDN, GDN, C = 10e-6, -2e-9, 11e-6, 5e-9, 6e-12
VH, VL, VDD = 2.45, 0.85, 3.3


def open_loop_run(steps, dt=1e-9, td=12e-9, q_turn=(0.0, 0.0)):
    """t, tri, isrc, vh, vl, phb of a run on schedule `steps`: the source current in each phase
    (charge below VH's crossing, discharge after it until VL's), a turn td after each crossing, and a
    charge pulse q_turn[0] at the top turn and q_turn[1] at the bottom (C, put into TRI by the switches, a
    triangle 4 ns wide at its base)."""
    points, w = pwl(0.2 * VDD, steps)
    pt, pv = zip(*points)
    t = np.arange(0, pt[-1], dt)
    tri = np.interp(t, pt, pv)
    slope = np.gradient(tri, t)
    charge, turns = True, []
    phase = np.zeros_like(t, bool)
    pending = None
    for k in range(len(t)):
        if pending is not None and t[k] >= pending[0]:
            charge = pending[1]
            turns.append((t[k], charge))
            pending = None
        if pending is None:
            if charge and tri[k] > VH and (k == 0 or tri[k - 1] <= VH):
                pending = (t[k] + td, False)
            elif not charge and tri[k] < VL and (k == 0 or tri[k - 1] >= VL):
                pending = (t[k] + td, True)
        phase[k] = charge
    iup = IUP + GUP * (tri - 1.65)
    idn = IDN + GDN * (tri - 1.65)
    isrc = C * slope - np.where(phase, iup, -idn)
    for tt, ch in turns:
        q = q_turn[1] if ch else q_turn[0]
        isrc -= np.maximum(0.0, 1 - np.abs(t - tt) / 2e-9) * q / 2e-9
    phb = np.where(phase, 0.0, VDD)
    return t, tri, isrc, np.full_like(t, VH), np.full_like(t, VL), phb, w


def test_ramp_figures_known_answer():
    t, tri, isrc, vh, vl, phb, w = open_loop_run(run_model.schedule_a(VDD))
    g = ramp_figures(t, tri, isrc, vh, vl, w, "a500_")
    assert g["c"] == pytest.approx(C, rel=2e-3)
    assert current_at(g["iup"], 1.65) == pytest.approx(IUP, rel=1e-4)
    assert current_at(g["idn"], 1.65) == pytest.approx(IDN, rel=1e-4)
    assert g["iup"][1] == pytest.approx(GUP, rel=0.05)
    assert g["idn"][1] == pytest.approx(GDN, rel=0.05)
    assert (g["vh"], g["vl"]) == pytest.approx((VH, VL))


def test_ramp_figures_reject_a_sign_swapped_current():
    t, tri, isrc, vh, vl, phb, w = open_loop_run(run_model.schedule_a(VDD))
    with pytest.raises(MeasureError):
        ramp_figures(t, tri, -isrc, vh, vl, w, "a500_")


def test_delay_and_step_known_answer():
    figs = {r: {"vh": VH, "vl": VL, "c": C, "iup": (IUP, GUP, 1.65), "idn": (IDN, GDN, 1.65)} for r in (500, 250)}
    # the switches put +6 fC into TRI at the top turn (a step up of 1 mV) and -12 fC at the bottom
    t, tri, isrc, vh, vl, phb, w = open_loop_run(run_model.schedule_b(VDD, figs), dt=0.5e-9,
                                                 q_turn=(6e-15, -12e-15))
    td, step = delay_figures(t, tri, isrc, vh, phb, VDD, w, "b500_tdh", True, C)
    assert td == pytest.approx(12e-9, abs=0.6e-9)
    assert step == pytest.approx(1e-3, rel=0.05)
    td, step = delay_figures(t, tri, isrc, vl, phb, VDD, w, "b500_tdl", False, C)
    assert td == pytest.approx(12e-9, abs=0.6e-9)
    assert step == pytest.approx(-2e-3, rel=0.05)


def test_delay_needs_its_window():
    t, tri, isrc, vh, vl, phb, w = open_loop_run(run_model.schedule_a(VDD))
    with pytest.raises(MeasureError):
        delay_figures(t, tri, isrc, vh, phb, VDD, w, "b500_tdh", True, C)


def test_figures_pick_the_worse_thd_and_gap_in_either_order():
    shape = ((1.65e6, -0.0241e6), (-1.65e6, 0.008e6), 1.65)
    figs = {r: {"vh": VH, "vl": VL, "c": C, "iup": (IUP, 0, 1.65), "idn": (IDN, 0, 1.65), "tdh": 1e-8,
                "tdl": 1e-8, "dvtop": 0.0, "dvbot": 0.0, "shape": shape} for r in (500, 250)}
    for a, b in ((-90.0, -70.0), (-70.0, -90.0)):
        # the transistor triangle 1 dB above the model at 500 kHz and 4 dB below it at 250 kHz, then the other way
        d5, d2 = (1.0, -4.0) if a < b else (-4.0, 1.0)
        tri = {500: {"thd": a + d5}, 250: {"thd": b + d2}}
        out = dict(run_model.figures({500: 505.0, 250: 250.0}, {500: 500.0, 250: 250.0}, {500: a, 250: b}, figs,
                                     tri))
        assert out["thd_db"] == -70.0
        assert out["thd_tri_db"] == max(a + d5, b + d2)
        assert (out["thd_gap500_db"], out["thd_gap250_db"]) == pytest.approx((abs(d5), abs(d2)))
        assert out["thd_gap_db"] == pytest.approx(4.0)
    assert out["f500_err_pct"] == pytest.approx(1.0)
    assert out["f250_err_pct"] == pytest.approx(0.0)
    # swing 1.6 V: q / p = -0.0146 /V is -1.17% from 25% to 75% of it; the falling ramp's +0.39%
    assert out["bow_up500_pct"] == pytest.approx(-0.0241 / 1.65 * 0.8 * 100)
    assert out["bow_dn500_pct"] == pytest.approx(-0.008 / 1.65 * 0.8 * 100)


def test_params_carry_each_range_shape_as_a_current_per_volt():
    figs = {r: {"vh": VH, "vl": VL, "c": C, "iup": (IUP, 0, 1.65), "idn": (IDN, 0, 1.65), "tdh": 1e-8,
                "tdl": 1e-8, "dvtop": 0.0, "dvbot": 0.0} for r in (500, 250)}
    figs[500]["shape"] = ((2e6, -0.02e6), (-2e6, 0.01e6), 1.65)
    figs[250]["shape"] = ((1e6, 0.005e6), (-1e6, -0.002e6), 1.65)
    got = dict(ln.strip().lstrip(".").rstrip(",").rstrip(")").split("(") for ln in
               run_model.params_svh(figs).splitlines())
    # G = I0 q / p: the rising ramp's current falls by 1% a volt at 500 kHz, the falling one's by 0.5%
    assert float(got["GUP500"]) == pytest.approx(-0.01 * IUP)
    assert float(got["GDN500"]) == pytest.approx(-0.005 * IDN)
    assert float(got["GUP250"]) == pytest.approx(0.005 * IUP)
    assert float(got["GDN250"]) == pytest.approx(0.002 * IDN)


# the model in Icarus

def run_period(tmp_path, params, rng, code=16):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (tmp_path / "params.svh").write_text(",\n".join(f".{k}({v})" for k, v in params.items()) + "\n")
    vvp = str(tmp_path / "p.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", vvp,
                    os.path.join(ROOT, "tests/cases/model/period_tb.sv"),
                    os.path.join(ROOT, "model/aldtri_model.sv")], check=True)
    out = subprocess.run(["vvp", "-n", vvp, f"+rng={rng}", f"+code={code}"], check=True, capture_output=True,
                         text=True).stdout
    vals = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln)
    return float(vals["period_ns"]), float(vals["expected_ns"])


STRAIGHT = {"VH500": 2.4, "VL500": 0.9, "VH250": 2.5, "VL250": 0.8, "VMID": 1.65, "IUP0": 10e-6, "IDN0": 12e-6,
            "GUP500": 0.0, "GDN500": 0.0, "GUP250": 0.0, "GDN250": 0.0, "CREF": 16, "C500": 6e-12, "C250": 12e-12,
            "TDH500": 10.0, "TDL500": 20.0, "TDH250": 11.0, "TDL250": 21.0}


def hand_period(vh, vl, c, iup, idn, tdh, tdl, dvtop=0.0, dvbot=0.0):
    """ns: each ramp over the swing plus the other's overrun and step, and both delays."""
    su, sd = iup / c * 1e-9, idn / c * 1e-9
    top = vh + su * tdh + dvtop
    bottom = vl - sd * tdl + dvbot
    return (vh - bottom) / su + tdh + (top - vl) / sd + tdl


def test_model_period_straight_ramps(tmp_path):
    p = dict(STRAIGHT)
    got, expected = run_period(tmp_path, p, 1)
    assert got == pytest.approx(hand_period(2.4, 0.9, 6e-12, 10e-6, 12e-6, 10.0, 20.0), rel=1e-6)
    assert expected == pytest.approx(got, rel=1e-6)
    got, _ = run_period(tmp_path, p, 0)
    assert got == pytest.approx(hand_period(2.5, 0.8, 12e-12, 10e-6, 12e-6, 11.0, 21.0), rel=1e-6)


def test_model_steps_and_code(tmp_path):
    p = dict(STRAIGHT, DVTOP500=0.005, DVBOT500=-0.002)
    got, _ = run_period(tmp_path, p, 1)
    assert got == pytest.approx(hand_period(2.4, 0.9, 6e-12, 10e-6, 12e-6, 10.0, 20.0, 0.005, -0.002), rel=1e-6)
    # code 20: currents up by 1.0142^4
    got, _ = run_period(tmp_path, dict(STRAIGHT), 1, code=20)
    k = 1.0142 ** 4
    assert got == pytest.approx(hand_period(2.4, 0.9, 6e-12, 10e-6 * k, 12e-6 * k, 10.0, 20.0), rel=1e-6)


def bowed_period(vh, vl, c, iup, gup, idn, gdn, tdh, tdl, vmid=1.65):
    """ns: ramps with dV/dt = (I0 + G (V - vmid)) / C, each overrunning its threshold for its delay, the
    bottom level iterated to its fixed point."""
    def run(i0, g, v0, t):
        p, q = i0 / c * 1e-9, g / c * 1e-9
        return vmid - p / q + (v0 - vmid + p / q) * math.exp(q * t)

    def reach(i0, g, v0, v1):
        p, q = i0 / c * 1e-9, g / c * 1e-9
        return math.log((p + q * (v1 - vmid)) / (p + q * (v0 - vmid))) / q

    bottom = vl
    for _ in range(20):
        up = reach(iup, gup, bottom, vh) + tdh
        top = run(iup, gup, bottom, up)
        down = reach(-idn, -gdn, top, vl) + tdl
        bottom = run(-idn, -gdn, top, down)
    return up + down


def test_model_bows_by_range(tmp_path):
    # a bow at 250 kHz alone: the 500 kHz period stays that of straight ramps
    p = dict(STRAIGHT, GUP250=-0.2e-6, GDN250=0.1e-6)
    got, _ = run_period(tmp_path, p, 1)
    assert got == pytest.approx(hand_period(2.4, 0.9, 6e-12, 10e-6, 12e-6, 10.0, 20.0), rel=1e-6)
    got, expected = run_period(tmp_path, p, 0)
    assert got == pytest.approx(bowed_period(2.5, 0.8, 12e-12, 10e-6, -0.2e-6, 12e-6, 0.1e-6, 11.0, 21.0), rel=1e-6)
    assert expected == pytest.approx(got, rel=1e-6)
    # a bow centred on VMID moves the period only to second order, but it moves it
    assert abs(got / hand_period(2.5, 0.8, 12e-12, 10e-6, 12e-6, 11.0, 21.0) - 1) > 1e-5
