"""The model's parameters from the open-loop block runs (benches/model/blocks.sp): TRI held by a source
in holds and ramps, the other blocks as the plan wires them.

A schedule is a list of steps, each (kind, level, time, tag): 'hold' stays at the last level for `time`
seconds, 'move' goes to `level` in 50 ns (through a threshold, to set the phase), 'ramp' goes to
`level` at `time` volts a second. pwl() turns a schedule into the source's points and the tagged
windows; the figure functions read the run's waveform inside those windows. Voltages in V, currents in
A (into TRI from the core positive), times in s.
"""
from collections import namedtuple

import numpy as np

from aldtri_meas import MeasureError, crossings

MOVE = 50e-9
Window = namedtuple("Window", "tag t0 t1 v0 v1")


def pwl(start, schedule):
    """(points [(t, v)], {tag: Window}) of a schedule that starts at level `start` at t = 10 ns (VDD's
    rise)."""
    t, v = 10e-9, start
    points, windows = [(0.0, 0.0), (t, v)], {}
    for kind, level, time, tag in schedule:
        if kind == "hold":
            t0, v0 = t, v
            t += time
        elif kind == "move":
            t0, v0 = t, v
            t += MOVE
            v = level
        elif kind == "ramp":
            if not time > 0 or level == v:
                raise MeasureError(f"ramp to {level} V at {time} V/s")
            t0, v0 = t, v
            t += abs(level - v) / time
            v = level
        else:
            raise MeasureError(f"unknown step {kind!r}")
        points.append((t, v))
        if tag:
            if tag in windows:
                raise MeasureError(f"tag {tag!r} twice in the schedule")
            windows[tag] = Window(tag, t0, t, v0, v)
    return points, windows


def pwl_text(points):
    """A PWL list for ngspice."""
    return " ".join(f"{t:.12g} {v:.12g}" for t, v in points)


def mean_in(t, y, t0, t1):
    """Mean of y over [t0, t1], trapezoidal; [t0, t1] must lie inside the record and hold 3 points."""
    m = (t >= t0) & (t <= t1)
    if t0 < t[0] or t1 > t[-1] or np.count_nonzero(m) < 3:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s is not inside the record")
    tm, ym = t[m], y[m]
    return float(np.sum((ym[1:] + ym[:-1]) * np.diff(tm)) / 2 / (tm[-1] - tm[0]))


def settled(w, share=0.5):
    """The last `share` of a window less its last 10 ns (the next step's corner): where a hold has
    settled, or the later middle of a ramp."""
    return w.t1 - share * (w.t1 - w.t0), w.t1 - 10e-9


def line_fit(v, i):
    """(I0, G, VMID) of I = I0 + G (V - VMID), least squares, VMID the mean of v."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if len(v) < 2 or np.ptp(v) <= 0:
        raise MeasureError("a current fit needs two levels or more")
    vm = float(v.mean())
    g, i0 = np.polyfit(v - vm, i, 1)
    return float(i0), float(g), vm


def ramp_figures(t, tri, isrc, vh, vl, w, pre):
    """Currents, thresholds and capacitance of one range from its windows (tags with prefix `pre`):
    holds pre+'up1..3' in the charge phase, pre+'dn1..3' in the discharge phase, a charge-phase ramp
    pre+'cup' and a discharge-phase ramp pre+'cdn' between holds 2 and 3. isrc is the current the source
    delivers into TRI: -I_up in a charge-phase hold, +I_dn in a discharge-phase hold. VH is read in the
    last charge-phase hold, VL in the last discharge-phase hold (each in the phase that crosses it)."""
    def at(tag):
        if pre + tag not in w:
            raise MeasureError(f"no window {pre + tag!r} in the schedule")
        return w[pre + tag]
    up = [at(f"up{k}") for k in (1, 2, 3)]
    dn = [at(f"dn{k}") for k in (1, 2, 3)]
    v_up = [mean_in(t, tri, *settled(x)) for x in up]
    i_up = [-mean_in(t, isrc, *settled(x)) for x in up]
    v_dn = [mean_in(t, tri, *settled(x)) for x in dn]
    i_dn = [mean_in(t, isrc, *settled(x)) for x in dn]
    if min(i_up) <= 0 or min(i_dn) <= 0:
        raise MeasureError(f"ramp currents not positive: up {i_up}, down {i_dn} A")
    iu0, gu, vmu = line_fit(v_up, i_up)
    id0, gd, vmd = line_fit(v_dn, i_dn)
    out = {"vh": mean_in(t, vh, *settled(up[2])), "vl": mean_in(t, vl, *settled(dn[2]))}
    # C = (isrc + I_up(V)) / s on the charge ramp, (I_dn(V) - isrc) / s on the discharge ramp
    caps = []
    for tag, sign in (("cup", 1), ("cdn", -1)):
        r = at(tag)
        a, b = settled(r)
        slope = (r.v1 - r.v0) / (r.t1 - r.t0)
        if slope * sign <= 0:
            raise MeasureError(f"window {pre + tag!r} does not ramp {'up' if sign > 0 else 'down'}")
        vmid = mean_in(t, tri, a, b)
        inow = mean_in(t, isrc, a, b)
        if sign > 0:
            caps.append((inow + iu0 + gu * (vmid - vmu)) / slope)
        else:
            caps.append((id0 + gd * (vmid - vmd) - inow) / -slope)
    if min(caps) <= 0:
        raise MeasureError(f"capacitance not positive: {caps} F")
    out["c"] = float(np.mean(caps))
    out["c_spread"] = float((max(caps) - min(caps)) / out["c"])
    out["iup"] = (iu0, gu, vmu)
    out["idn"] = (id0, gd, vmd)
    return out


def current_at(fit, v):
    i0, g, vm = fit
    return i0 + g * (v - vm)


def delay_figures(t, tri, isrc, thr, phb, vdd, w, tag, rising, c):
    """td (s) from TRI crossing the threshold thr to PHB's crossing of vdd/2 (rising at the top turn,
    falling at the bottom), in ramp window `tag`, and the turn's step (V, signed, up positive): the
    charge the switches put into TRI about the turn, -(isrc less its straight line before and after
    the turn), over c."""
    if tag not in w:
        raise MeasureError(f"no window {tag!r} in the schedule")
    r = w[tag]
    m = (t >= r.t0) & (t <= r.t1)
    tx = crossings(t[m], tri[m] - thr[m], 0.0, "rise" if rising else "fall")
    if len(tx) != 1:
        raise MeasureError(f"{tag}: TRI crosses the threshold {len(tx)} times")
    tp = crossings(t[m], phb[m], vdd / 2, "rise" if rising else "fall")
    tp = tp[tp > tx[0]]
    if len(tp) == 0:
        raise MeasureError(f"{tag}: PHB does not turn after the crossing")
    tc = tp[0]
    before = (t >= tc - 100e-9) & (t <= tc - 40e-9)
    after = (t >= tc + 60e-9) & (t <= min(tc + 120e-9, r.t1))
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3 or tc - 100e-9 < r.t0:
        raise MeasureError(f"{tag}: the ramp leaves too little record about the turn")
    kb = np.polyfit(t[before] - tc, isrc[before], 1)
    ka = np.polyfit(t[after] - tc, isrc[after], 1)
    near = (t >= tc - 40e-9) & (t <= tc + 60e-9)
    tn = t[near]
    base = np.where(tn < tc, np.polyval(kb, tn - tc), np.polyval(ka, tn - tc))
    dev = isrc[near] - base
    q = float(np.sum((dev[1:] + dev[:-1]) * np.diff(tn)) / 2)
    return float(tc - tx[0]), -q / c
