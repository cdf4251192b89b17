"""Tests of the power_on and jitter measurements (benches/meas/post_power_on.py, post_jitter.py): known
answers, swapped inputs that must move the figure, and missing or garbled inputs that must fail."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = os.path.join(ROOT, "benches", "meas")
sys.path[:0] = [PY, os.path.join(ROOT, "tests", "cases")]

import make_cases as mc  # noqa: E402
from aldtri_meas import MeasureError, settled_after_us  # noqa: E402
from post_jitter import fallbacks, jitter, read_op, window_var  # noqa: E402
from post_power_on import power_on_us  # noqa: E402

VDD = mc.VDD


def run_cli(script, *args):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(PY, script), *args], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    figs = dict((n, float(v)) for n, v in (ln.split(" = ") for ln in p.stdout.splitlines() if " = " in ln))
    return p.returncode, figs, p.stdout + p.stderr


# ---- power_on ------------------------------------------------------------------------------------------

def power_wave(periods, t_first=10e-6, ramp=10e-6):
    """VDD from 0 over `ramp`, then a clock whose rising edges start at t_first, one a period."""
    pts, t = [(0.0, 0.0)], t_first
    for p in periods:
        pts += [(t - 1e-9, 0), (t + 1e-9, VDD), (t + p / 2 - 1e-9, VDD), (t + p / 2 + 1e-9, 0)]
        t += p
    pts += [(t - 1e-9, 0), (t + 1e-9, VDD)]
    t, (vdd, clk) = mc.sample(t + 0.2e-6, 50e-9, mc.pwl([(0, 0), (ramp, VDD), (1, VDD)]), mc.pwl(pts))
    return t, vdd, clk


def test_power_on_from_90_percent_of_vdd():
    # VDD through 2.97 V at 9 us; edges at 10, 12.6, 14.7, 16.7 us: the third period is the first within 1%
    t, vdd, clk = power_wave([2.6e-6, 2.1e-6] + [2.0e-6] * 6)
    assert power_on_us(t, vdd, clk, VDD) == pytest.approx(7.7, abs=0.001)
    # a slower ramp moves t0, not the clock: through 90% at 13.5 us, then 14.7-16.7 is the first whole period
    t, vdd, clk = power_wave([2.6e-6, 2.1e-6] + [2.0e-6] * 6, ramp=15e-6)
    assert power_on_us(t, vdd, clk, VDD) == pytest.approx(3.2, abs=0.001)


def test_settled_after_is_startup_from_any_time():
    t, vdd, clk = power_wave([2.6e-6, 2.1e-6] + [2.0e-6] * 6)
    assert settled_after_us(t, 5e-6, clk, VDD) == pytest.approx(11.7, abs=0.001)


def test_power_on_vdd_short_or_too_few_periods_raises():
    t, vdd, clk = power_wave([2.0e-6] * 8)
    with pytest.raises(MeasureError):
        power_on_us(t, 0.85 * vdd, clk, VDD)            # never reaches 90% of VDD
    t, vdd, clk = power_wave([2.0e-6] * 4)
    with pytest.raises(MeasureError):
        power_on_us(t, vdd, clk, VDD)


def write_power(d, khz, periods):
    t, vdd, clk = power_wave(periods)
    mc.write_wrdata(os.path.join(d, f"power_on{khz}.dat"), ["time", "v(vdd)", "v(clk)"], t, [vdd, clk])


def test_post_power_on_known_missing_and_garbled(tmp_path):
    write_power(tmp_path, 500, [2.6e-6, 2.1e-6] + [2.0e-6] * 6)
    write_power(tmp_path, 250, [4.0e-6] * 7)
    rc, figs, out = run_cli("post_power_on.py", str(tmp_path), "--vdd", "3.3")
    assert rc == 0, out
    assert figs == pytest.approx({"t500_us": 7.7, "t250_us": 5.0}, abs=0.001)
    p = tmp_path / "power_on250.dat"
    text = p.read_text()
    p.write_text(text[: len(text) // 2])
    rc, figs, out = run_cli("post_power_on.py", str(tmp_path), "--vdd", "3.3")
    assert rc != 0 and not figs, out
    p.unlink()
    rc, figs, out = run_cli("post_power_on.py", str(tmp_path), "--vdd", "3.3")
    assert rc != 0 and not figs and "error" in out


# ---- jitter --------------------------------------------------------------------------------------------

F = np.logspace(math.log10(20), 11, 200)


def white(s):
    return F, np.full(len(F), s)


def test_window_var_white_and_flicker():
    # white noise s over a window T: s^2 T / 2
    assert window_var(*white(3e-9), 1e-6) == pytest.approx(9e-18 * 1e-6 / 2, rel=2e-3)
    assert window_var(*white(3e-9), 4e-6) == pytest.approx(4 * window_var(*white(3e-9), 1e-6), rel=2e-3)
    # 1/f (s^2 = k/f): T^2 k ln(...) grows as the band's low end falls
    f = np.logspace(1, 9, 200)
    a = window_var(f, np.sqrt(1e-12 / f), 1e-6)
    b = window_var(f[25:], np.sqrt(1e-12 / f[25:]), 1e-6)
    assert a > b > 0


@pytest.mark.parametrize("bad", [np.zeros(len(F)), np.full(len(F), -1e-9), np.full(len(F), np.nan)])
def test_window_var_zero_negative_or_nan_raises(bad):
    with pytest.raises(MeasureError):
        window_var(F, bad, 1e-6)
    with pytest.raises(MeasureError):
        window_var(*white(1e-9), 0.0)


def ops(**over):
    op = {"hold_i": [1e-11, 2e-11], "hold_f": [3e-11, 4e-11], "trip_n": [2.5], "trip_p": [0.8]}
    for r in (500, 250):
        c = 6e-12 if r == 500 else 12e-12
        op.update({f"c{r}": [c], f"iup{r}": [1.2e-5], f"idn{r}": [0.6e-5], f"tcn{r}": [10e-9], f"tcp{r}": [20e-9]})
    op.update({k: [v] for k, v in over.items()})
    return op


def expected(r, sn, sp, su, sd):
    c = 6e-12 if r == 500 else 12e-12
    s_up, s_dn = 1.2e-5 / c, 0.6e-5 / c
    k = 1 / s_up + 1 / s_dn
    top = sn / math.sqrt(2 * 10e-9) * k
    bottom = sp / math.sqrt(2 * 20e-9) * k
    up = su * math.sqrt(1.7 / s_up / 2) / 1.2e-5
    dn = sd * math.sqrt(1.7 / s_dn / 2) / 0.6e-5
    return 1e12 * math.sqrt(top ** 2 + bottom ** 2 + (up + dn) ** 2), 1e12 * (top + bottom + up + dn), 1e12 * top, 1e12 * up


def test_jitter_known_answer_and_swaps():
    ramps = {r: (white(2e-12), white(4e-12)) for r in (500, 250)}
    got = dict(jitter(ops(), white(40e-9), white(20e-9), ramps))
    for r in (500, 250):
        cyc, bound, top, up = expected(r, 40e-9, 20e-9, 2e-12, 4e-12)
        assert got[f"cycle{r}_ps"] == pytest.approx(cyc, rel=5e-3)
        assert got[f"bound{r}_ps"] == pytest.approx(bound, rel=5e-3)
        assert got[f"top{r}_ps"] == pytest.approx(top, rel=5e-3)
        assert got[f"up{r}_ps"] == pytest.approx(up, rel=5e-3)
    assert got["vn500_uv"] == pytest.approx(1e6 * 40e-9 / math.sqrt(2e-8), rel=5e-3)
    # up and dn spectra swapped, comparators swapped: the parts follow their own inputs
    sw = dict(jitter(ops(), white(20e-9), white(40e-9), {r: (white(4e-12), white(2e-12)) for r in (500, 250)}))
    assert sw["up500_ps"] == pytest.approx(2 * got["up500_ps"], rel=5e-3)
    assert sw["top500_ps"] == pytest.approx(got["top500_ps"] / 2, rel=5e-3)
    assert sw["cycle500_ps"] != pytest.approx(got["cycle500_ps"], rel=1e-2)


@pytest.mark.parametrize("over", [{"iup500": -1.2e-5}, {"idn250": 0.0}, {"tcn500": -1e-9}, {"c250": 0.0},
                                  {"trip_n": 0.7}, {"hold_i": 1e-4}, {"hold_f": 5.5e-4}, {"hold_f": 2e-7}])
def test_jitter_wrong_sign_or_hold_raises(over):
    ramps = {r: (white(2e-12), white(4e-12)) for r in (500, 250)}
    with pytest.raises(MeasureError):
        jitter(ops(**over), white(40e-9), white(20e-9), ramps)


def test_jitter_hold_under_limit_passes():
    ramps = {r: (white(2e-12), white(4e-12)) for r in (500, 250)}
    got = dict(jitter(ops(hold_i=5e-8, hold_f=5e-8), white(40e-9), white(20e-9), ramps))
    assert got["cycle500_ps"] == pytest.approx(expected(500, 40e-9, 20e-9, 2e-12, 4e-12)[0], rel=5e-3)


@pytest.mark.parametrize("name", ["tcp250", "hold_f"])
def test_jitter_missing_operating_point_raises(name):
    op = ops()
    del op[name]
    with pytest.raises(MeasureError):
        jitter(op, white(40e-9), white(20e-9), {r: (white(2e-12), white(4e-12)) for r in (500, 250)})


FALLBACK = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")
SETTLED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_fallbacks_counted(tmp_path):
    p = tmp_path / "run.log"
    p.write_text(SETTLED + FALLBACK + SETTLED + FALLBACK)
    assert fallbacks(p) == 2
    p.write_text(SETTLED * 3 + "Note: Source stepping completed\n")
    assert fallbacks(p) == 0
    with pytest.raises(MeasureError):
        fallbacks(tmp_path / "no.log")


def write_spectrum(path, column, f, s):
    with open(path, "w") as fh:
        fh.write(" frequency        " + column + "\n")
        for a, b in zip(f, s):
            fh.write(f"{a:.15e} {b:.15e}\n")


def test_post_jitter_files_log_missing_and_garbled(tmp_path):
    write_spectrum(tmp_path / "jit_comp_n.dat", "inoise_spectrum", *white(40e-9))
    write_spectrum(tmp_path / "jit_comp_p.dat", "inoise_spectrum", *white(20e-9))
    for r in (500, 250):
        write_spectrum(tmp_path / f"jit_up{r}.dat", "onoise_spectrum", *white(2e-12))
        write_spectrum(tmp_path / f"jit_dn{r}.dat", "onoise_spectrum", *white(4e-12))
    log = "".join(f"jitter_op {k} {v:.6g}\n" for k, vs in ops().items() for v in vs)
    (tmp_path / "run.log").write_text("Circuit: * jitter\n" + log)
    assert read_op(tmp_path / "run.log")["hold_i"] == [1e-11, 2e-11]
    rc, figs, out = run_cli("post_jitter.py", str(tmp_path), "--vdd", "3.3")
    assert rc == 0, out
    assert figs["cycle500_ps"] == pytest.approx(expected(500, 40e-9, 20e-9, 2e-12, 4e-12)[0], rel=5e-3)
    # a nan in the log, a transient fallback, a cut spectrum, a missing spectrum: each fails
    (tmp_path / "run.log").write_text(log + "jitter_op tcn500 nan\n")
    rc, figs, out = run_cli("post_jitter.py", str(tmp_path), "--vdd", "3.3")
    assert rc != 0 and not figs, out
    (tmp_path / "run.log").write_text(SETTLED + FALLBACK + log)
    rc, figs, out = run_cli("post_jitter.py", str(tmp_path), "--vdd", "3.3")
    assert rc != 0 and not figs and "transient fallback" in out, out
    (tmp_path / "run.log").write_text(log)
    p = tmp_path / "jit_dn250.dat"
    text = p.read_text()
    p.write_text(text[: len(text) // 2])
    rc, figs, out = run_cli("post_jitter.py", str(tmp_path), "--vdd", "3.3")
    assert rc != 0 and not figs, out
    p.unlink()
    rc, figs, out = run_cli("post_jitter.py", str(tmp_path), "--vdd", "3.3")
    assert rc != 0 and not figs and "error" in out
