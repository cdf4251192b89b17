"""post script of the supply-order decks (supply, supply_fa, supply_fb): the IP driven from the 1.2 V
side with VDDL absent, and with VDDL falling while it runs, from the wrdata files of the run folder
(columns time v(clk) v(xdut.xtop.enq) v(xdut.en) v(vddl) i(vdd), and v(tri) v(en_l) v(vdd) i(vddl) in the
ramp files):

    python3 benches/meas/post_supply.py [DIR] [--vdd V]        (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

ramp_*.dat   VDD from 0 with VDDL absent; in one of them VDDL rises later with EN_L low, then EN_L rises.
             off_high: the samples of CLK, TRI, ENQ or EN above 10% of VDD before EN_L rises through half
             of VDDL's level (the whole record where it never rises); off_idd_ua: the mean VDD current over
             the last 1 us with VDDL absent (before VDDL passes 10% of its level, or to the record's end),
             worst file; on_us: EN_L through half of VDDL to CLK's first fall, the end of the first
             discharge phase (the file where EN_L rises; one must); down_iddl_ua: the mean VDDL current
             over the last 0.4 us of the file where VDD falls (to under 10% of its level) with VDDL up
             (one must).
find.dat     the fall deck's first run, VDDL up throughout: the half period, the median of its whole CLK
             pulses (aldtri_meas.half_period)
fall_*.dat   VDDL falling for good while the IP runs. fall_wait: from VDDL through half its level to the
             last edge of CLK or ENQ, in periods (aldtri_meas.stop_wait on VDDL scaled to VDD), worst run;
             fall_idd_ua: the mean VDD current 1.5 to 2 us after ENQ's fall, worst run; fall_runts: the whole
             CLK pulses shorter than 0.9 of the half period, and fall_enq_mid: the samples of ENQ between
             10% and 90% of VDD outside its edges, over find.dat and every fall file, from 50 ns on. The
             fall runs restart from the find run's state before the first top turn (benches/restart.ctl):
             their time counts from there.

The deck echoes 'supply_ramps N' or 'supply_falls N', the number of files of that kind it wrote, into its
log; a folder holds one kind. Exit 1, printing why, when a file, a column or the count is missing, when a
file is cut short, or when a fall run shows no stop.
"""
import glob
import os

import numpy as np

from aldtri_meas import (MeasureError, crossings, half_period, mean_ua, mid_rail, read_whole, run_post, runts_after,
                         stop_wait)

COLS = ["time", "v(clk)", "v(xdut.xtop.enq)", "v(xdut.en)", "v(vddl)"]
RUNT_SHARE = 0.9
HIGH_SHARE = 0.1
IDLE_FROM, IDLE_TO = 1.5e-6, 2.0e-6
OFF_LAST = 1e-6
DOWN_LAST = 0.4e-6
SETTLE = 50e-9   # the uic start with VDD applied at once, before EN_L rises at 100 ns


def run_count(d, key):
    """N from the line 'KEY N' of DIR/run.log."""
    try:
        with open(os.path.join(d, "run.log")) as f:
            n = [int(w[1]) for w in (ln.split() for ln in f) if len(w) == 2 and w[0] == key]
    except (OSError, ValueError) as e:
        raise MeasureError(f"run count: {e}")
    if len(n) != 1:
        raise MeasureError(f"run.log has {len(n)} '{key} N' lines, need 1")
    return n[0]


def vddl_level(vddl):
    """VDDL's level when up: its largest value, which must be a logic supply's (0.5 V or more)."""
    top = float(vddl.max())
    if top < 0.5:
        raise MeasureError(f"VDDL never rises above {top:.3g} V")
    return top


def ramp_figures(t, clk, tri, enq, en, vddl, en_l, i, vdd):
    """(samples above 10% of vdd before EN_L rises, mean current over the last 1 us with VDDL absent,
    EN_L's rise to CLK's first fall in us or None)."""
    up = crossings(t, vddl, 0.1 * max(float(vddl.max()), 1e-3), "rise") if vddl.max() >= 0.5 else []
    off_end = up[0] if len(up) else t[-1]
    rise = crossings(t, en_l, vddl_level(vddl) / 2, "rise") if len(up) else []
    quiet_end = rise[0] if len(rise) else t[-1]
    m = t <= quiet_end
    high = int(sum(np.count_nonzero(v[m] > HIGH_SHARE * vdd) for v in (clk, tri, enq, en)))
    idd = mean_ua(t, i, off_end - OFF_LAST, off_end)
    on = None
    if len(rise):
        f = crossings(t, clk, vdd / 2, "fall")
        f = f[f > rise[0]]
        if len(f) == 0:
            raise MeasureError("EN_L rises but CLK never falls after it: the IP does not start")
        on = 1e6 * (f[0] - rise[0])
    return high, idd, on


def ramps(d, vdd):
    files = sorted(glob.glob(os.path.join(d, "ramp_*.dat")))
    if len(files) != run_count(d, "supply_ramps"):
        raise MeasureError(f"{len(files)} ramp_*.dat files, the deck wrote {run_count(d, 'supply_ramps')}")
    high, idd, ons, down = 0, [], [], []
    for path in files:
        t, clk, enq, en, vddl, tri, en_l, i, vp, il = read_whole(
            path, COLS + ["v(tri)", "v(en_l)", "i(vdd)", "v(vdd)", "i(vddl)"])
        h, c, on = ramp_figures(t, clk, tri, enq, en, vddl, en_l, i, vdd)
        high += h
        idd.append(c)
        if on is not None:
            ons.append(on)
        if vp[-1] < 0.1 * vp.max():
            down.append(mean_ua(t, il, t[-1] - DOWN_LAST, t[-1]))
    if len(ons) != 1:
        raise MeasureError(f"EN_L rises in {len(ons)} ramp files, need 1")
    if len(down) != 1:
        raise MeasureError(f"VDD falls in {len(down)} ramp files, need 1")
    return [("off_high", high), ("off_idd_ua", max(idd)), ("on_us", ons[0]), ("down_iddl_ua", down[0])]


def falls(d, vdd):
    t, clk, enq, en, vddl = read_whole(os.path.join(d, "find.dat"), COLS)
    half = half_period(t, clk, vdd, least=1)
    files = sorted(glob.glob(os.path.join(d, "fall_*.dat")))
    if len(files) != run_count(d, "supply_falls"):
        raise MeasureError(f"{len(files)} fall_*.dat files, the deck wrote {run_count(d, 'supply_falls')}")
    out = {"fall_runts": runts_after(t, clk, vdd, RUNT_SHARE * half, SETTLE),
           "fall_enq_mid": mid_rail(t, enq, vdd, t0=SETTLE)}
    waits, idd = [], []
    for path in files:
        t, clk, enq, en, vddl, i = read_whole(path, COLS + ["i(vdd)"])
        out["fall_runts"] += runts_after(t, clk, vdd, RUNT_SHARE * half, SETTLE)
        out["fall_enq_mid"] += mid_rail(t, enq, vdd, t0=SETTLE)
        # VDDL on VDD's scale, so that its fall through half its level is stop_wait's EN edge
        waits.append(stop_wait(t, clk, enq, vddl * (vdd / vddl_level(vddl)), vdd, 2 * half))
        tq = crossings(t, enq, vdd / 2, "fall")
        if len(tq) == 0:
            raise MeasureError(f"{os.path.basename(path)}: ENQ never falls")
        idd.append(mean_ua(t, i, tq[-1] + IDLE_FROM, tq[-1] + IDLE_TO))
    out["fall_wait"] = max(waits)
    out["fall_idd_ua"] = max(idd)
    out["half_us"] = 1e6 * half
    return list(out.items())


def figures(d, vdd, _):
    has_ramps = bool(glob.glob(os.path.join(d, "ramp_*.dat")))
    has_falls = bool(glob.glob(os.path.join(d, "fall_*.dat"))) or os.path.exists(os.path.join(d, "find.dat"))
    if has_ramps == has_falls:
        raise MeasureError(f"{d}: need the ramp files or the find and fall files of one supply deck")
    return ramps(d, vdd) if has_ramps else falls(d, vdd)


if __name__ == "__main__":
    run_post(__doc__, figures)
