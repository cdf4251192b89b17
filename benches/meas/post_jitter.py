"""post script of the jitter bench: an estimate of the cycle jitter (rms of one period) and its parts,
per range, from the noise spectra jit_comp_n.dat, jit_comp_p.dat, jit_upNNN.dat, jit_dnNNN.dat (wrdata
columns frequency and inoise_spectrum or onoise_spectrum) and the 'jitter_op NAME VALUE' lines of the
deck's log, DIR/run.log.

    python3 benches/meas/post_jitter.py [DIR] [--vdd V]     (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

A period between two top turns is (VH + nH(k) - VL - nL(k))/S_dn + (VH + nH(k+1) - VL - nL(k))/S_up,
with nH, nL the threshold noise at each turn (a turn's level also starts the next ramp), S_up, S_dn the
slopes (I/C at TRI). Threshold noise: the comparator's input-referred noise averaged over its decision
time t_c (the window that an integrate-and-decide comparator sees), counted in full in both ramps it
bounds: top = sigma_vn (1/S_up + 1/S_dn), bottom likewise. Ramps: the charge that the current noise
adds over a ramp's duration T_h (trip to trip), over I: up = sigma_Q / I_up, dn likewise. cycleNNN_ps
takes the two comparators as independent and the two ramps as one (they share Iref, and so its
noise): sqrt(top^2 + bottom^2 + (up + dn)^2); boundNNN_ps, the parts' sum, bounds the rms period
whatever their correlation. Exit 1, printing why, when a file,
a column or an operating point is missing, a spectrum is zero or not finite, a slope or a decision time
is not positive, the latch's or a flop's hold carried current (the phase was not the one asked), or an
operating point was reached only by ngspice's transient fallback (not a settled point, and one that has
left the ENQ flop stopped).
"""
import math
import os

import numpy as np

from aldtri_meas import MeasureError, read_whole, run_post

RANGES = (500, 250)
HOLD_MAX_A = 1e-7       # the hold resistors carry no current once the latch is in the phase asked
PER_DECADE = 400        # the fine grid of window_var: some 17 points a lobe where the window is resolved


def fallbacks(path):
    """How many operating points of a log ngspice reached only by its transient fallback, after gmin
    and source stepping failed."""
    try:
        with open(path) as f:
            return sum(1 for ln in f if "transient op started" in ln.lower())
    except OSError as e:
        raise MeasureError(f"{path}: {e}")


def read_op(path):
    """{name: [values]} from the 'jitter_op NAME VALUE' lines of a log."""
    out = {}
    try:
        with open(path) as f:
            for ln in f:
                w = ln.split()
                if len(w) == 3 and w[0] == "jitter_op":
                    v = float(w[2])
                    if not math.isfinite(v):
                        raise ValueError(f"{w[1]} is {w[2]}")
                    out.setdefault(w[1], []).append(v)
    except (OSError, ValueError) as e:
        raise MeasureError(f"{path}: {e}")
    return out


def window_var(f, density, T):
    """Variance of the integral over a window of length T of a noise with one-sided density `density`
    (per root Hz) at frequencies f: the integral of density^2 (sin(pi f T)/(pi f))^2 df over the band
    of f. White noise of density s gives s^2 T/2 when the band spans well past 1/T. The density is
    interpolated log-log on a fine grid; where f T > 10, sin^2 takes its mean, 1/2."""
    f = np.asarray(f, float)
    s = np.asarray(density, float)
    if len(f) < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("noise: frequencies must be positive and increasing, two at least")
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise MeasureError("noise: a density is zero, negative or not finite")
    if not T > 0:
        raise MeasureError(f"noise: window {T} s is not positive")
    n = max(2, int(math.ceil(PER_DECADE * math.log10(f[-1] / f[0]))) + 1)
    g = np.logspace(math.log10(f[0]), math.log10(f[-1]), n)
    s2 = np.exp(np.interp(np.log(g), np.log(f), np.log(s * s)))
    x = np.pi * g * T
    w = np.where(g * T <= 10, (np.sin(x) / (np.pi * g)) ** 2, 0.5 / (np.pi * g) ** 2)
    y = s2 * w
    return float(np.sum((y[1:] + y[:-1]) * np.diff(g)) / 2)


def one(op, name):
    v = op.get(name)
    if not v:
        raise MeasureError(f"no operating point {name!r} in the log")
    return v[-1]


def spectrum(d, name, column):
    return read_whole(os.path.join(d, name), ["frequency", column], scale="frequency")


def jitter(op, comp_n, comp_p, ramps):
    """[(figure, value)]: per range the cycle jitter, its bound and its parts (ps) and each threshold's
    sigma_v (uV). op: {name: [values]}; comp_n, comp_p: (f, input-referred V/rtHz); ramps: {range:
    ((f, up A/rtHz), (f, dn A/rtHz))}."""
    for name, what in (("hold_i", "the latch's and flops' holds"), ("hold_f", "the flops' holds")):
        hold = op.get(name)
        if not hold:
            raise MeasureError(f"no {name} in the log")
        if max(hold) > HOLD_MAX_A:
            raise MeasureError(f"{what} carried {max(hold):.3g} A: not in the state asked")
    swing = one(op, "trip_n") - one(op, "trip_p")
    if not swing > 0:
        raise MeasureError(f"trip points: VH's {one(op, 'trip_n')} V not above VL's {one(op, 'trip_p')} V")
    out = []
    for r in RANGES:
        c = one(op, f"c{r}")
        iup, idn = one(op, f"iup{r}"), one(op, f"idn{r}")
        tcn, tcp = one(op, f"tcn{r}"), one(op, f"tcp{r}")
        for n, v in ((f"c{r}", c), (f"iup{r}", iup), (f"idn{r}", idn), (f"tcn{r}", tcn), (f"tcp{r}", tcp)):
            if not v > 0:
                raise MeasureError(f"{n} = {v}: not positive")
        s_up, s_dn = iup / c, idn / c
        k = 1 / s_up + 1 / s_dn
        vn = math.sqrt(window_var(*comp_n, tcn)) / tcn
        vp = math.sqrt(window_var(*comp_p, tcp)) / tcp
        up = math.sqrt(window_var(*ramps[r][0], swing / s_up)) / iup
        dn = math.sqrt(window_var(*ramps[r][1], swing / s_dn)) / idn
        parts = [vn * k, vp * k, up, dn]
        cycle = math.sqrt(parts[0] ** 2 + parts[1] ** 2 + (up + dn) ** 2)
        out += [(f"cycle{r}_ps", 1e12 * cycle), (f"bound{r}_ps", 1e12 * sum(parts)), (f"top{r}_ps", 1e12 * parts[0]),
                (f"bottom{r}_ps", 1e12 * parts[1]), (f"up{r}_ps", 1e12 * up), (f"dn{r}_ps", 1e12 * dn),
                (f"vn{r}_uv", 1e6 * vn), (f"vp{r}_uv", 1e6 * vp)]
    return out


def figures(d, vdd, _):
    log = os.path.join(d, "run.log")
    n = fallbacks(log)
    if n:
        raise MeasureError(f"{log}: {n} operating points reached only by the transient fallback")
    op = read_op(log)
    comp_n = spectrum(d, "jit_comp_n.dat", "inoise_spectrum")
    comp_p = spectrum(d, "jit_comp_p.dat", "inoise_spectrum")
    ramps = {r: (spectrum(d, f"jit_up{r}.dat", "onoise_spectrum"), spectrum(d, f"jit_dn{r}.dat", "onoise_spectrum"))
             for r in RANGES}
    return jitter(op, comp_n, comp_p, ramps)


if __name__ == "__main__":
    run_post(__doc__, figures)
