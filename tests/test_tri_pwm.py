"""Tests of the transistor triangle's PWM stage (benches/meas/pwm_spectrum.py: one_period,
natural_pulses, tri_thd, ramp_shape) on triangles sampled as a run saves them."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))

from aldtri_meas import MeasureError  # noqa: E402
from pwm_spectrum import half_scale, natural_pulses, one_period, ramp_shape, tri_thd  # noqa: E402

FM = 1000.0
T_REC = 20e-3


def ramp_time(b):
    """Time of a ramp across -1..1 at |slope| 1 + b V."""
    return math.log((1 + b) / (1 - b)) / b if b else 2.0


def sampled_triangle(fc, b_up, b_dn, lo=0.8, hi=2.4, points=300, periods=3, start=0.37):
    """(t, v) of a triangle between lo and hi, |slope| s (1 + b x) on each ramp, x the level scaled to
    -1..1, sampled at `points` uneven points a ramp (denser near the turns, as a run steps), `periods`
    periods from `start` of a period; the rising ramp's slope changes by b_up of its middle value from
    25% to 75% of the swing (to first order)."""
    s = (ramp_time(b_up) + ramp_time(b_dn)) * fc
    t_up, t_dn = ramp_time(b_up) / s, ramp_time(b_dn) / s
    u = 0.5 - 0.5 * np.cos(np.linspace(0, np.pi, points))

    def ramp(b, x0, tt, sign):
        if b == 0:
            return x0 + sign * s * tt
        return ((1 + b * x0) * np.exp(sign * b * s * tt) - 1) / b

    tu, td = u * t_up, u * t_dn
    t1 = np.concatenate((tu, t_up + td[1:]))
    x1 = np.concatenate((ramp(b_up, -1.0, tu, 1), ramp(b_dn, 1.0, td[1:], -1)))
    t = np.concatenate([t1[:-1] + k / fc for k in range(periods)] + [[periods / fc]])
    x = np.concatenate([x1[:-1]] * periods + [[x1[-1]]])
    keep = t >= start / fc
    return t[keep], lo + (hi - lo) * (x[keep] + 1) / 2


def h2_db(c):
    return 20 * math.log10(abs(c[2]) / abs(c[1]))


def test_straight_triangle_has_no_distortion():
    t, v = sampled_triangle(500e3, 0.0, 0.0)
    thd, c = tri_thd(t, v, FM, T_REC)
    assert thd < -140
    # the output is high while the tone is above TRI: 0.5 + 0.25 sin, so c[1] = -0.25j (+0.25j if swapped)
    assert c[0].real == pytest.approx(0.5, abs=1e-6)
    assert c[1] == pytest.approx(-0.25j, abs=1e-6)


@pytest.mark.parametrize("fc", [500e3, 250e3])
def test_bowed_rising_ramp_gives_its_second_harmonic(fc):
    # one ramp bowed by b: the duty law's square term gives H2/H1 = b A / 8 at half scale (A = 0.5),
    # -64.08 dB for b = 1%; a factor of 2 would be 6 dB off
    b = 0.01
    t, v = sampled_triangle(fc, b, 0.0)
    thd, c = tri_thd(t, v, FM, T_REC)
    assert h2_db(c) == pytest.approx(20 * math.log10(b * 0.5 / 8), abs=0.05)
    assert thd == pytest.approx(h2_db(c), abs=0.05)


def test_bows_of_the_two_ramps_add_or_cancel():
    # both ramps slower at the top: the square terms add (6 dB up); a falling ramp faster at the top cancels
    _, c_add = tri_thd(*sampled_triangle(500e3, 0.01, 0.01), FM, T_REC)
    assert h2_db(c_add) == pytest.approx(20 * math.log10(0.01 * 0.5 / 4), abs=0.05)
    thd, _ = tri_thd(*sampled_triangle(500e3, -0.01, 0.01), FM, T_REC)
    assert thd < -100


def test_ramp_shape_known_bows_in_either_order():
    lo, hi = 0.8, 2.4
    for b_up, b_dn in ((0.01, -0.004), (-0.004, 0.01)):
        t, v = sampled_triangle(500e3, b_up, b_dn, lo, hi)
        tp, vp = one_period(t, v)
        level, amp = half_scale(vp)
        assert (level, amp) == pytest.approx((1.6, 0.4))
        (pu, qu), (pd, qd) = ramp_shape(tp, vp, level, amp)
        half = (hi - lo) / 2
        # dV/dt = p + q (V - level): q / p = b / half on the rising ramp, and the falling one's |slope|
        # grows with V as its b says; p the slope at the middle
        assert qu / pu * half == pytest.approx(b_up, rel=0.01)
        assert qd / pd * half == pytest.approx(b_dn, rel=0.01)
        s = (ramp_time(b_up) + ramp_time(b_dn)) * 500e3 * half
        assert (pu, pd) == pytest.approx((s, -s), rel=1e-4)


def test_ramp_shape_needs_the_tone_inside_one_way_ramps():
    tp, vp = one_period(*sampled_triangle(500e3, 0.0, 0.0))
    with pytest.raises(MeasureError):
        ramp_shape(tp, vp, 1.6, 0.85)
    top, bottom = int(np.argmax(vp)), int(np.argmin(vp))
    k = top + int(np.argmin(np.abs(vp[top:bottom] - 1.6))) - 20
    bump = vp.copy()
    bump[k:k + 40] = 2.3
    with pytest.raises(MeasureError):
        ramp_shape(tp, bump, 1.6, 0.4)


def test_one_period_starts_and_ends_at_the_middle():
    t, v = sampled_triangle(500e3, 0.0, 0.0, points=50)
    tp, vp = one_period(t, v)
    assert tp[0] == 0 and tp[-1] == pytest.approx(2e-6, rel=1e-9)
    assert vp[0] == vp[-1] == pytest.approx(1.6)


def test_garbled_or_short_triangle_fails():
    t, v = sampled_triangle(500e3, 0.0, 0.0)
    with pytest.raises(MeasureError):
        one_period(t[:100], v[:100])             # less than one period
    with pytest.raises(MeasureError):
        one_period(t[::-1], v)                   # time running backwards
    bad = v.copy()
    bad[400] = np.nan
    with pytest.raises(MeasureError):
        one_period(t, bad)
    with pytest.raises(MeasureError):
        one_period(t, np.full_like(v, 1.6))      # no triangle
    with pytest.raises(MeasureError):
        one_period([], [])


def test_tone_outside_the_triangle_or_a_broken_period_fails():
    tp, vp = one_period(*sampled_triangle(500e3, 0.0, 0.0))
    with pytest.raises(MeasureError, match="inside the triangle"):
        natural_pulses(tp, vp, T_REC, FM, 1.6, 0.9)
    with pytest.raises(MeasureError, match="end at its first level"):
        natural_pulses(tp, np.append(vp[:-1], 1.7), T_REC, FM, 1.6, 0.2)
    # a bump that takes the falling ramp back above the tone: two rising edges on one ramp
    top, bottom = int(np.argmax(vp)), int(np.argmin(vp))
    k = top + int(np.argmin(np.abs(vp[top:bottom] - 1.6))) - 20
    bump = vp.copy()
    bump[k:k + 40] = 2.3
    with pytest.raises(MeasureError, match="more than once"):
        natural_pulses(tp, bump, T_REC, FM, 1.6, 0.2)


def test_missing_triangle_file_fails(tmp_path):
    from aldtri_meas import read_whole
    with pytest.raises(MeasureError):
        read_whole(str(tmp_path / "whole500.dat"), ["time", "v(clk)", "v(tri)"])
