"""post script of the osc bench: clock frequency and duty, triangle peak-to-peak, clock swing and
range ratio. osc500.dat and osc250.dat (trim code 16) give f500_khz, f250_khz and ratio_err_pct;
osc500t.dat and osc250t.dat (the corner's own code) give duty, peak-to-peak and swing. Each is wrdata
with columns time v(tri) v(clk) v(clkb), and any more, in the run folder.

    python3 benches/meas/post_osc.py [DIR] [--vdd V]     (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

Each range: the last whole clock period (rising edge to rising edge at VDD/2) gives f and duty; over
one period from a quarter period before it, the triangle's peak-to-peak against VDD/2 gives pp_err_pct,
and CLK's and CLKB's max - min against VDD the swing. clk_swing_pct is the least of the four swings;
ratio_err_pct is f500/f250/2 - 1 in %. Exit 1, printing why, when a file, a column or an edge is missing.
"""
import os

import numpy as np

from aldtri_meas import clock, pp_err_pct, read_wave, run_post

# the runs repeat each period to a few ppm once settled: the last whole one (doc/notes/ci-budget.md)
PERIODS = 1


def _range(d, vdd, name):
    t, tri, clk, clkb = read_wave(os.path.join(d, f"{name}.dat"), ["time", "v(tri)", "v(clk)", "v(clkb)"])
    c = clock(t, clk, vdd, periods=PERIODS)
    # TRI peaks where CLK rises: the window starts a quarter period before the first rise, so that a
    # peak and a trough lie inside it, not at its ends
    q = 0.25 * (c.t1 - c.t0) / PERIODS
    t0, t1 = c.t0 - q, c.t1 - q
    w = (t >= t0) & (t <= t1)
    swing = min(np.ptp(clk[w]), np.ptp(clkb[w])) / vdd * 100
    return c, pp_err_pct(t, tri, vdd, t0, t1), swing


def figures(d, vdd, _):
    f5 = _range(d, vdd, "osc500")[0].f_khz
    f2 = _range(d, vdd, "osc250")[0].f_khz
    c5, pp5, s5 = _range(d, vdd, "osc500t")
    c2, pp2, s2 = _range(d, vdd, "osc250t")
    return [("f500_khz", f5), ("f250_khz", f2),
            ("duty500_pct", c5.duty_pct), ("duty250_pct", c2.duty_pct),
            ("pp500_err_pct", pp5), ("pp250_err_pct", pp2),
            ("clk_swing_pct", min(s5, s2)),
            ("ratio_err_pct", (f5 / f2 / 2 - 1) * 100)]


if __name__ == "__main__":
    run_post(__doc__, figures)
