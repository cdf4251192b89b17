"""Harmonics of a PWM stage's output from its exact pulse edges: the model's, read from its edges file,
and the transistor triangle's, solved from one settled period of TRI (one_period, natural_pulses).

The edges file, written by the model's bench (benches/model/model_tb.sv), one item a line:
    start T LEVEL     the record's start (ns) and the output's level there (0 or 1)
    rise T | fall T   an edge (ns), alternating, strictly increasing, inside the record
    end T             the record's end (ns)
The output is 1 between a rise and the next fall. Its Fourier coefficients are sums over the pulses of
exact integrals, with a 4-term Blackman-Harris window over the record, so the carrier and its sidebands,
which do not fit the record, stay out of the tone's harmonics.
"""
import numpy as np

from aldtri_meas import MeasureError, crossings

# 4-term Blackman-Harris: w(t) = sum a_m cos(2 pi m t / T), t from the record's start
BH4 = (0.35875, -0.48829, 0.14128, -0.01168)


def read_edges(path):
    """(t0, t1, pulses) of an edges file: pulses an (n, 2) array of [rise, fall] in s, clipped to the
    record [t0, t1] (s)."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})")
    if len(lines) < 2 or lines[0][0] != "start" or lines[-1][0] != "end":
        raise MeasureError(f"{path}: needs a start line first and an end line last")
    try:
        if len(lines[0]) != 3 or len(lines[-1]) != 2:
            raise ValueError("start T LEVEL, end T")
        t0 = float(lines[0][1]) * 1e-9
        level = int(lines[0][2])
        t1 = float(lines[-1][1]) * 1e-9
        edges = []
        for ln in lines[1:-1]:
            if len(ln) != 2 or ln[0] not in ("rise", "fall"):
                raise ValueError(" ".join(ln))
            edges.append((ln[0], float(ln[1]) * 1e-9))
    except ValueError as e:
        raise MeasureError(f"{path}: unreadable line ({e})")
    if level not in (0, 1) or not t1 > t0:
        raise MeasureError(f"{path}: level {level} or record [{t0}, {t1}] s")
    pulses, now, last = [], level, t0
    rise_at = t0
    for kind, t in edges:
        if not last <= t <= t1:
            raise MeasureError(f"{path}: edge at {t} s out of order or outside the record")
        if (kind == "rise") != (now == 0):
            raise MeasureError(f"{path}: two {kind} edges in a row at {t} s")
        if kind == "rise":
            rise_at = t
        else:
            pulses.append((rise_at, t))
        now, last = 1 - now, t
    if now:
        pulses.append((rise_at, t1))
    return t0, t1, np.array(pulses, float).reshape(-1, 2)


def harmonics(t0, t1, pulses, f0, kmax=20):
    """Complex amplitudes of harmonics 0..kmax of f0 (Hz) over the record [t0, t1], windowed: c[k] is
    the amplitude of cos(2 pi k f0 (t - t0)) minus j that of sin(...), so a duty 0.5 + 0.25 sin gives
    c[0] = 0.5 and c[1] = -0.25j. The record must hold a whole number of periods of f0."""
    span = t1 - t0
    cycles = span * f0
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the record holds {cycles:.9g} periods of {f0} Hz, not a whole number")
    a = pulses[:, 0] - t0
    b = pulses[:, 1] - t0
    if np.any(b < a) or np.any(a < 0) or np.any(b > span):
        raise MeasureError("a pulse ends before it starts or lies outside the record")
    gain = BH4[0] * span

    def integral(g):
        # sum over the pulses of the integral of exp(-j 2 pi g t)
        if g == 0:
            return complex(np.sum(b - a))
        w = -2j * np.pi * g
        return complex(np.sum((np.exp(w * b) - np.exp(w * a)) / w))

    out = []
    for k in range(kmax + 1):
        f = k * f0
        x = sum(am / 2 * (integral(f - m / span) + integral(f + m / span)) if m else am * integral(f)
                for m, am in enumerate(BH4))
        out.append(x / gain * (1 if k == 0 else 2))
    return np.array(out)


def thd_db(c, kmin=2, kmax=20):
    """Harmonics kmin..kmax against the fundamental, dB, from harmonics()."""
    if len(c) <= kmax or abs(c[1]) == 0:
        raise MeasureError("no fundamental, or fewer harmonics than asked")
    return float(20 * np.log10(np.sqrt(np.sum(np.abs(c[kmin:kmax + 1]) ** 2)) / abs(c[1])))


# the transistor triangle through the same stage: one settled period of TRI from a whole-circuit run,
# piecewise linear between its saved points, repeated over the record

def one_period(t, tri):
    """(tp, vp) of the last whole period of tri, from its second-last to its last rising crossing of its
    middle level ((max + min) / 2 over the last half of the run), tp from 0: both ends lie at that level,
    so the period repeats without a step."""
    t, tri = np.asarray(t, float), np.asarray(tri, float)
    if len(t) < 4 or len(t) != len(tri) or not np.all(np.isfinite(tri)) or np.any(np.diff(t) <= 0):
        raise MeasureError("TRI: too few points, or time not strictly increasing")
    late = tri[t >= t[0] + 0.5 * (t[-1] - t[0])]
    mid = 0.5 * (late.max() + late.min())
    r = crossings(t, tri, mid, "rise")
    if len(r) < 2:
        raise MeasureError(f"TRI: {len(r)} rising crossings of its middle level, need 2")
    a, b = r[-2], r[-1]
    m = (t > a) & (t < b)
    if np.count_nonzero(m) < 8:
        raise MeasureError("TRI: fewer than 8 points in its last period")
    tp = np.concatenate(([0.0], t[m] - a, [b - a]))
    vp = np.concatenate(([mid], tri[m], [mid]))
    return tp, vp


def natural_pulses(tp, vp, t_rec, f_tone, level, amp):
    """Pulses (n, 2) over the record [0, t_rec] of a naturally sampled PWM stage: 1 while the tone
    level + amp sin(2 pi f_tone t) stands above the triangle (tp, vp) repeated from t = 0. Each edge is
    solved on its segment of the triangle, where the triangle is a line, to a few attoseconds."""
    tp, vp = np.asarray(tp, float), np.asarray(vp, float)
    period = tp[-1]
    if len(tp) < 3 or tp[0] != 0 or np.any(np.diff(tp) <= 0) or vp[0] != vp[-1]:
        raise MeasureError("the triangle's period must start at 0, increase and end at its first level")
    if not (vp.min() < level - amp and level + amp < vp.max()):
        raise MeasureError(f"the tone {level:.4g} +/- {amp:.4g} V does not stay inside the triangle")
    w = 2 * np.pi * f_tone
    n = int(np.ceil(t_rec / period)) + 1
    t = (np.arange(n)[:, None] * period + tp[None, :-1]).ravel()
    t = np.append(t, n * period)
    v = np.append(np.tile(vp[:-1], n), vp[-1])
    g = level + amp * np.sin(w * t) - v
    high = g > 0
    k = np.nonzero(high[:-1] != high[1:])[0]
    # each segment a line: v + m (x - t); Newton on the tone less the line from the chord's root
    m = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    x = t[k] + (t[k + 1] - t[k]) * g[k] / (g[k] - g[k + 1])
    for _ in range(6):
        f = level + amp * np.sin(w * x) - v[k] - m * (x - t[k])
        x = np.clip(x - f / (amp * w * np.cos(w * x) - m), t[k], t[k + 1])
    rises = high[k + 1]
    # each ramp, from a turn to the next, crosses the tone once
    top, bottom = int(np.argmax(vp)), int(np.argmin(vp))
    if not top < bottom:
        raise MeasureError("the triangle's period must rise to its top first")
    j = k % (len(tp) - 1)
    ramp = 2 * (k // (len(tp) - 1)) + (j >= top) + (j >= bottom)
    if len(k) < 2 or np.any(np.diff(ramp) != 1):
        raise MeasureError("the tone crosses a ramp of the triangle more than once")
    if np.any(np.sign(m) == np.where(rises, 1, -1)) or np.any(m == 0):
        raise MeasureError("an edge on the wrong ramp: the output must fall as TRI rises through the tone")
    keep = x <= t_rec
    x, rises = x[keep], rises[keep]
    pulses = []
    start = 0.0 if high[0] else None
    for xe, up in zip(x, rises):
        if up:
            start = xe
        else:
            pulses.append((start, xe))
    if rises[-1]:
        pulses.append((start, t_rec))
    return np.array(pulses, float).reshape(-1, 2)


def half_scale(vp):
    """(level, amp) of a tone at half scale on a triangle: about its middle, a quarter of its
    peak-to-peak."""
    return 0.5 * (np.max(vp) + np.min(vp)), 0.25 * (np.max(vp) - np.min(vp))


def tri_thd(t, tri, f_tone, t_rec):
    """(dB, harmonics) of the PWM stage driven by the last settled period of the run's TRI, repeated over
    [0, t_rec], with a tone at half scale."""
    tp, vp = one_period(t, tri)
    c = harmonics(0.0, t_rec, natural_pulses(tp, vp, t_rec, f_tone, *half_scale(vp)), f_tone)
    return thd_db(c), c


def ramp_shape(tp, vp, level, amp, n=4096):
    """((p, q) rising, (p, q) falling) of a period's ramps as the tone level + amp sin(theta) samples
    them: the line dV/dt = p + q (V - level) whose ramp, t(V) = (V - level) / p - q (V - level)^2 / (2 p^2)
    to second order, has the same first and second harmonic in theta as the ramp's own time against
    level at V = level + amp sin(theta). The PWM stage's second harmonic is made of exactly those terms, so
    a model with these lines gives the triangle's; what a line cannot carry is left in the third and up."""
    tp, vp = np.asarray(tp, float), np.asarray(vp, float)
    # the period from its bottom: the rising ramp up to the top, then the falling one
    k = int(np.argmin(vp[:-1]))
    t = np.concatenate((tp[k:-1], tp[:k + 1] + tp[-1])) - tp[k]
    v = np.concatenate((vp[k:-1], vp[:k + 1]))
    top = int(np.argmax(v))
    theta = 2 * np.pi * (np.arange(n) + 0.5) / n
    x = level + amp * np.sin(theta)
    out = []
    for sign, tr, vr in ((1, t[:top + 1], v[:top + 1]), (-1, t[top:], v[top:])):
        # the span the tone covers, where the ramp must run one way
        idx = np.nonzero((vr > level - amp) & (vr < level + amp))[0]
        if len(idx) < 8 or idx[0] < 1 or idx[-1] > len(vr) - 2 or np.any(np.diff(idx) != 1):
            raise MeasureError("a ramp does not cover the tone's span")
        # with the points just outside it
        tr, vr = tr[idx[0] - 1:idx[-1] + 2], vr[idx[0] - 1:idx[-1] + 2]
        if np.any(sign * np.diff(vr) <= 0):
            raise MeasureError("a ramp does not run one way through the tone's span")
        ts = np.interp(x, vr[::sign], tr[::sign])
        b1 = 2 * np.mean(ts * np.sin(theta))
        a2 = 2 * np.mean(ts * np.cos(2 * theta))
        p = amp / b1
        out.append((float(p), float(4 * p * p * a2 / amp ** 2)))
    if not (out[0][0] > 0 > out[1][0]):
        raise MeasureError("the ramps do not rise and then fall")
    return out[0], out[1]
