"""aldtri's own measurements on ngspice waveforms (numpy only).

The decks write waveforms with
    set wr_singlescale
    set wr_vecnames
    option numdgt=9
    wrdata NAME.dat time v(tri) ...
ngspice 45 then writes one header line of column names, the scale first ("time"), then every
vector listed, so a listed "time" appears twice ("v(" is written lower case, node names keep the
deck's case). Each row is one time point, values in %.{numdgt}e (numdgt + 1 significant digits),
space separated. read_wave() parses exactly that. numdgt=9 resolves 10 fs at 10 us; two time
points closer than that print alike and read_wave() refuses the file, so numdgt=15 is safer.

Every function either returns the whole figure or raises MeasureError: none returns a partial
result. Times in seconds, voltages in volts, unless a name says otherwise.
"""
from collections import namedtuple

import numpy as np

PHB = "v(phb)|v(xdut.phb)"  # the PHB column: the top's pin if probed there, else the net inside XDUT


class MeasureError(Exception):
    """A measurement that cannot be made from the waveform it was given."""


def read_wave(path, names, scale="time"):
    """Columns `names` of a wrdata file, as float arrays in the order asked; a name matches case-
    insensitively the first column so called, and "a|b" takes the first of a, b present. The file
    must have a `scale` column ("time", or "frequency" for a noise or AC run), strictly increasing."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})")
    if not lines:
        raise MeasureError(f"{path}: empty file")
    head = [h.lower() for h in lines[0]]
    want = []
    for n in list(names) + [scale]:
        alts = [a for a in n.lower().split("|") if a in head]
        if not alts:
            raise MeasureError(f"{path}: no column {n!r} (has {' '.join(lines[0])})")
        want.append(alts[0])
    want.pop()
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no rows")
    for i, r in enumerate(rows):
        if len(r) != len(head):
            raise MeasureError(f"{path}: row {i + 2} has {len(r)} values, header {len(head)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as e:
        raise MeasureError(f"{path}: non-numeric value ({e})")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: nan or inf in the data")
    t = data[:, head.index(scale)]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: {scale} not strictly increasing")
    return tuple(data[:, head.index(n)] for n in want)


def read_whole(path, names, scale="time"):
    """read_wave(), for a file that must also end with a newline: wrdata ends every row with one, so a
    run killed while writing, cut inside the last number, still fails."""
    try:
        with open(path, "rb") as f:
            f.seek(0, 2)
            if f.tell() == 0:
                raise MeasureError(f"{path}: empty file")
            f.seek(-1, 2)
            last = f.read(1)
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})")
    if last != b"\n":
        raise MeasureError(f"{path}: the last row is cut short (no newline at the end)")
    return read_wave(path, names, scale)


def crossings(t, v, level, edge):
    """Times where v crosses `level`, linearly interpolated; edge 'rise' (from below to at-or-above)
    or 'fall' (from at-or-above to below)."""
    above = v >= level
    if edge == "rise":
        i = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        i = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


Clock = namedtuple("Clock", "f_khz duty_pct periods t0 t1")
Clock.__doc__ = """f_khz: 1/mean period; duty_pct: mean of high time/period; periods (s); t0, t1: the
window's first and last rising edges."""


def clock(t, clk, vdd, periods=4):
    """The last `periods` whole periods of clk, rising edge to rising edge at vdd/2: frequency (kHz),
    mean duty (high time / period, %), the periods and the window's edges."""
    r = crossings(t, clk, vdd / 2, "rise")
    if len(r) < periods + 1:
        raise MeasureError(f"clock: {len(r)} rising edges, need {periods + 1}")
    r = r[-(periods + 1):]
    f = crossings(t, clk, vdd / 2, "fall")
    duty = []
    for a, b in zip(r[:-1], r[1:]):
        fa = f[(f > a) & (f < b)]
        if len(fa) != 1:
            raise MeasureError(f"clock: {len(fa)} falling edges in the period from {a:.6g} s")
        duty.append((fa[0] - a) / (b - a))
    p = np.diff(r)
    return Clock(1e-3 / p.mean(), 100 * float(np.mean(duty)), p, r[0], r[-1])


def pp_err_pct(t, tri, vdd, t0, t1):
    """Peak-to-peak of tri over [t0, t1] against vdd/2, in % (+1 is 1% larger than vdd/2)."""
    w = tri[(t >= t0) & (t <= t1)]
    if len(w) < 2:
        raise MeasureError(f"pp: {len(w)} samples in [{t0:.6g}, {t1:.6g}] s")
    return (w.max() - w.min()) / (vdd / 2) * 100 - 100


def _phb_turns(t, phb, vdd):
    """All PHB crossings of vdd/2 in time order, and whether each is rising (a top turn)."""
    up = crossings(t, phb, vdd / 2, "rise")
    dn = crossings(t, phb, vdd / 2, "fall")
    c = np.concatenate([up, dn])
    rising = np.concatenate([np.ones(len(up), bool), np.zeros(len(dn), bool)])
    o = np.argsort(c)
    return c[o], rising[o]


def _fit_mid(t, v, a, b):
    """Least-squares line (slope, intercept) through v over the middle 60% of [a, b]."""
    m = (t >= a + 0.2 * (b - a)) & (t <= b - 0.2 * (b - a))
    if np.count_nonzero(m) < 3:
        raise MeasureError(f"ramp fit: {np.count_nonzero(m)} samples in the middle of [{a:.6g}, {b:.6g}] s")
    return np.polyfit(t[m], v[m], 1)


def _turn_ref(t, tri, c, k):
    """The window within 5% of a half period, (c[k+1] - c[k-1]) / 2, of turn c[k] (which needs c[k-1] and
    c[k+1]), and tri less the straight-line ramp there: the incoming ramp's line before c[k]; after it, a
    line of the outgoing ramp's slope from the incoming line's value at c[k]."""
    tp, tx, tn = c[k - 1], c[k], c[k + 1]
    s_in, b_in = _fit_mid(t, tri, tp, tx)
    s_out = _fit_mid(t, tri, tx, tn)[0]
    y_x = s_in * tx + b_in
    w = np.abs(t - tx) <= 0.05 * (tn - tp) / 2
    tw = t[w]
    ref = np.where(tw <= tx, s_in * tw + b_in, y_x + s_out * (tw - tx))
    return w, tri[w] - ref


def _turn_dev(t, tri, c, k):
    """Deviation (V) of tri from the straight-line ramp at turn c[k]: the largest |tri - reference| in
    _turn_ref's window."""
    return float(np.max(np.abs(_turn_ref(t, tri, c, k)[1])))


def _whole_turns(t, phb, vdd, turn, who):
    """All PHB crossings, and the indices of the 'top' or 'bottom' turns with a crossing on each side."""
    if turn not in ("top", "bottom"):
        raise MeasureError(f"turn must be 'top' or 'bottom', not {turn!r}")
    c, rising = _phb_turns(t, phb, vdd)
    ks = [k for k in range(1, len(c) - 1) if rising[k] == (turn == "top")]
    if not ks:
        raise MeasureError(f"{who}: no {turn} turn wholly inside the record ({len(c)} PHB crossings)")
    return c, ks


def turn_trace(t, tri, phb, vdd, turn):
    """(time from the PHB crossing, s; tri less the straight-line ramp, V) about the first 'top' or
    'bottom' turn with a PHB crossing on each side, as spike() judges it: the datasheet's curve."""
    c, ks = _whole_turns(t, phb, vdd, turn, "turn_trace")
    w, dev = _turn_ref(t, tri, c, ks[0])
    return t[w] - c[ks[0]], dev


def spike(t, tri, phb, vdd, turn):
    """Worst switch-charge deviation (mV) from the straight-line ramp over every 'top' (PHB rising)
    or 'bottom' (PHB falling) turn with a PHB crossing on each side in the record (_turn_dev)."""
    c, ks = _whole_turns(t, phb, vdd, turn, "spike")
    return 1e3 * max(_turn_dev(t, tri, c, k) for k in ks)


def startup_us(t, en, clk, vdd, settle_tol=0.01, en_level=None):
    """Time (us) from EN rising through half its high level (en_level, default vdd: EN_L of the 1.2 V
    side gives its own supply) to the end of the first clk period (rising edge to rising edge) within 1%
    of the settled period, the mean of the record's last 4 periods, which must themselves lie within
    settle_tol of their mean."""
    level = vdd if en_level is None else en_level
    e = crossings(t, en, level / 2, "rise")
    if len(e) == 0:
        raise MeasureError(f"startup: EN never rises through {level / 2:.4g} V")
    return settled_after_us(t, e[0], clk, vdd, settle_tol)


def settled_after_us(t, t0, clk, vdd, settle_tol=0.01):
    """Time (us) from t0 to the end of the first clk period after t0 within 1% of the settled period,
    as startup_us() from its EN edge."""
    r = crossings(t, clk, vdd / 2, "rise")
    r = r[r > t0]
    p = np.diff(r)
    if len(p) < 5:
        raise MeasureError(f"startup: {len(p)} whole periods after {t0:.6g} s, need 5")
    ps = p[-4:].mean()
    if np.any(np.abs(p[-4:] / ps - 1) > settle_tol):
        raise MeasureError("startup: the last 4 periods are not settled")
    ok = np.nonzero(np.abs(p / ps - 1) <= 0.01)[0]
    if len(ok) == 0:
        raise MeasureError("startup: no period within 1% of the settled one")
    return 1e6 * (r[ok[0] + 1] - t0)


def runts(t, clk, vdd, min_half_s):
    """Number of whole high or low clk pulses (between two vdd/2 crossings, after the first edge)
    shorter than min_half_s."""
    e = np.sort(np.concatenate([crossings(t, clk, vdd / 2, "rise"), crossings(t, clk, vdd / 2, "fall")]))
    return int(np.count_nonzero(np.diff(e) < min_half_s))


def step_mv(t, tri, phb, vdd, te, near=300e-9, gap=30e-9):
    """Largest TRI step (mV, magnitude) from an event at te. With no PHB crossing within `near` of
    te: lines fitted to tri over [te-near, te-gap] and [te+gap, te+near], their difference at te.
    With one there: the turn deviation (_turn_dev, as spike()) at the crossing nearest te."""
    c, _ = _phb_turns(t, phb, vdd)
    if len(c) and np.min(np.abs(c - te)) <= near:
        k = int(np.argmin(np.abs(c - te)))
        if k == 0 or k == len(c) - 1:
            raise MeasureError(f"step: the turn near {te:.6g} s has no crossing on one side")
        return 1e3 * _turn_dev(t, tri, c, k)
    if te - near < t[0] or te + near > t[-1]:
        raise MeasureError(f"step: {te:.6g} s +- {near:.3g} s is not inside the record")
    lines = []
    for a, b in ((te - near, te - gap), (te + gap, te + near)):
        m = (t >= a) & (t <= b)
        if np.count_nonzero(m) < 3:
            raise MeasureError(f"step: {np.count_nonzero(m)} samples in [{a:.6g}, {b:.6g}] s")
        lines.append(np.polyfit(t[m], tri[m], 1))
    return 1e3 * abs(np.polyval(lines[1], te) - np.polyval(lines[0], te))


def event_mv(t, tri, phb, vdd, te, turns=2):
    """step_mv at te, or the turn deviation at any of the next `turns` turns after te+300 ns when
    larger: for an event, such as a range change, that the circuit applies at the next turn."""
    c, _ = _phb_turns(t, phb, vdd)
    ks = [k for k in np.nonzero(c > te + 300e-9)[0][:turns]]
    if len(ks) < turns or ks[-1] == len(c) - 1:
        raise MeasureError(f"event: fewer than {turns} whole turns after {te:.6g} s")
    return max([step_mv(t, tri, phb, vdd, te)] + [1e3 * _turn_dev(t, tri, c, k) for k in ks])


def pulses(t, clk, vdd):
    """Lengths (s) of the whole high and low clk pulses, between consecutive vdd/2 crossings, in time
    order, with the time each starts."""
    e = np.sort(np.concatenate([crossings(t, clk, vdd / 2, "rise"), crossings(t, clk, vdd / 2, "fall")]))
    return np.diff(e), e[:-1]


def half_period(t, clk, vdd, t0=None, t1=None, least=3):
    """Median length (s) of the whole clk pulses that start at or after t0 and end at or before t1
    (default: the whole record); at least `least` are needed."""
    p, start = pulses(t, clk, vdd)
    m = np.ones(len(p), bool)
    if t0 is not None:
        m &= start >= t0
    if t1 is not None:
        m &= start + p <= t1
    if np.count_nonzero(m) < max(least, 1):
        raise MeasureError(f"half period: {np.count_nonzero(m)} whole clk pulses in the window, need {least}")
    return float(np.median(p[m]))


def runts_after(t, clk, vdd, min_half_s, t0):
    """runts() over the whole clk pulses that start at or after t0."""
    p, start = pulses(t, clk, vdd)
    return int(np.count_nonzero((start >= t0) & (p < min_half_s)))


def mid_rail(t, v, vdd, lo=0.1, hi=0.9, edge_max=20e-9, t0=None):
    """Number of samples of v between lo*vdd and hi*vdd (exclusive) outside its edges, from t0 on
    (default: the whole record). An edge is a run of such samples entered from one side and left to
    the other within edge_max (from the last sample outside to the first sample outside); a run that
    turns back, lasts longer, or is still open at either end of the window counts whole."""
    if t0 is not None:
        keep = t >= t0
        t, v = t[keep], v[keep]
    inside = (v > lo * vdd) & (v < hi * vdd)
    if not np.any(inside):
        return 0
    d = np.diff(np.concatenate([[0], inside.astype(np.int8), [0]]))
    starts, ends = np.nonzero(d == 1)[0], np.nonzero(d == -1)[0]   # run is samples starts..ends-1
    count = 0
    for a, b in zip(starts, ends):
        if a > 0 and b < len(v):
            before, after = v[a - 1] >= hi * vdd, v[b] >= hi * vdd
            if before != after and t[b] - t[a - 1] <= edge_max:
                continue
        count += b - a
    return int(count)


def stop_wait(t, clk, enq, en, vdd, period):
    """Time from EN's last fall through vdd/2 to the stop, in periods: the stop is the last vdd/2
    crossing of clk or enq. EN must stay low after its fall, and clk and enq must end low and stay
    quiet for a whole period before the record ends; otherwise the record shows no stop, and this
    raises."""
    f = crossings(t, en, vdd / 2, "fall")
    if len(f) == 0 or en[-1] >= vdd / 2:
        raise MeasureError("stop: EN does not fall for good in the record")
    te = f[-1]
    if clk[-1] >= vdd / 2 or enq[-1] >= vdd / 2:
        raise MeasureError(f"stop: clk or ENQ still high at the end of the record ({t[-1]:.6g} s)")
    last = [te]
    for v in (clk, enq):
        c = np.concatenate([crossings(t, v, vdd / 2, "rise"), crossings(t, v, vdd / 2, "fall")])
        last += list(c[c > te])
    done = max(last)
    if t[-1] - done < period:
        raise MeasureError(f"stop: quiet for {t[-1] - done:.3g} s at the end of the record, less than a period")
    return (done - te) / period


def mean_ua(t, i, t0, t1):
    """Mean of -i over [t0, t1] in uA, trapezoidal: the supply current when i is ngspice's current
    through the supply source (negative when it delivers)."""
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"current: [{t0:.6g}, {t1:.6g}] s is not inside the record")
    tm, im = t[m], -i[m]
    return 1e6 * float(np.sum((im[1:] + im[:-1]) * np.diff(tm)) / 2 / (tm[-1] - tm[0]))


def run_post(doc, figures, extra=()):
    """Command line of a post script: [DIR] [--vdd V] plus `extra` (flag, help) options; DIR defaults
    to $SIGNOFF_DIR, V to $SIGNOFF_VDD. figures(dir, vdd, opts) returns [(name, value)], all printed as
    'name = value' only once every one is made; otherwise prints why and exits 1."""
    import argparse
    import os
    import sys
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    for flag, text in extra:
        ap.add_argument(flag, type=float, help=text)
    a = ap.parse_args()
    name = os.path.basename(sys.argv[0])
    try:
        if not a.dir or a.vdd is None:
            raise MeasureError("no run folder or VDD: give DIR and --vdd, or set SIGNOFF_DIR and SIGNOFF_VDD")
        vdd = float(a.vdd)
        if not vdd > 0:
            raise MeasureError(f"VDD {vdd} is not positive")
        out = figures(a.dir, vdd, a)
    except MeasureError as e:
        print(f"{name}: error: {e}")
        sys.exit(1)
    for n, v in out:
        print(f"{n} = {v:.6g}")
