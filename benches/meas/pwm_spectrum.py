"""Harmonics of a PWM stage's output from its exact pulse edges.

The edges file, written by the model's bench (benches/model/model_tb.sv), one item a line:
    start T LEVEL     the record's start (ns) and the output's level there (0 or 1)
    rise T | fall T   an edge (ns), alternating, strictly increasing, inside the record
    end T             the record's end (ns)
The output is 1 between a rise and the next fall. Its Fourier coefficients are sums over the pulses of
exact integrals, with a 4-term Blackman-Harris window over the record, so the carrier and its sidebands,
which do not fit the record, stay out of the tone's harmonics.
"""
import numpy as np

from aldtri_meas import MeasureError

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
