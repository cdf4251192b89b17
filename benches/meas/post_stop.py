"""post script of the stop decks (stop_a ... stop_p): runt clock pulses, ENQ between the rails and the
wait for each stop, from the wrdata files of the run folder (columns time v(clk) v(xdut.enq) v(en), and
i(vdd) where a supply current is asked):

    python3 benches/meas/post_stop.py [DIR] [--vdd V]        (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

find.dat     the deck's first run, EN high throughout: the half period, the median of its whole CLK
             pulses (aldtri_meas.half_period)
stop_*.dat   one run each, EN falling for good: stop_wait, the time from EN's fall to the last edge of
             CLK or ENQ, in periods (2 half periods); stop_a to stop_g restart each run from the find
             run's state before the first top turn (benches/restart.ctl), their time counted from there
toggle.dat   EN toggled during start-up, ending high
idle.dat     a stop run with a long tail: also idd_stop_ua, the mean supply current 8 to 10 us after
             ENQ's fall
ramp.dat     VDD ramped from 0 with EN low (column v(vdd)): idd_ramp_ua, the mean supply current over the
             last 2 us; with ramp_*.dat (other ramps), ramp_high, the samples of CLK or ENQ above 10% of VDD

Over every file: runts, the whole CLK pulses shorter than 0.9 of the half period; enq_mid, the samples
of ENQ between 10% and 90% of VDD outside its edges (aldtri_meas.mid_rail); both from 50 ns on, after
the settling of the uic start with VDD standing (from 0 in the ramp files). The deck echoes
'stop_runs N', the number of stop_*.dat files it wrote, into its log. Exit 1, printing why, when a file,
a column or the count is missing, when a file is cut short, or when a stop run shows no stop.
"""
import glob
import os

from aldtri_meas import (MeasureError, crossings, half_period, mean_ua, mid_rail, read_whole, run_post, runts_after,
                         stop_wait)

COLS = ["time", "v(clk)", "v(xdut.enq)|v(enq)", "v(en)"]
RUNT_SHARE = 0.9
IDLE_FROM, IDLE_TO = 8e-6, 10e-6
RAMP_LAST = 2e-6
SETTLE = 50e-9   # the uic start with VDD applied at once, before EN rises at 100 ns


def stop_count(d):
    """N from the line 'stop_runs N' of DIR/run.log."""
    try:
        with open(os.path.join(d, "run.log")) as f:
            n = [int(w[1]) for w in (ln.split() for ln in f) if len(w) == 2 and w[0] == "stop_runs"]
    except (OSError, ValueError) as e:
        raise MeasureError(f"stop count: {e}")
    if len(n) != 1:
        raise MeasureError(f"run.log has {len(n)} 'stop_runs N' lines, need 1")
    return n[0]


def figures(d, vdd, opts):
    t, clk, enq, en = read_whole(os.path.join(d, "find.dat"), COLS)
    half = half_period(t, clk, vdd, least=1)
    stops = sorted(glob.glob(os.path.join(d, "stop_*.dat")))
    if len(stops) != stop_count(d):
        raise MeasureError(f"{len(stops)} stop_*.dat files, the deck wrote {stop_count(d)}")
    files = [os.path.join(d, "find.dat")] + stops
    for extra in ("toggle.dat", "idle.dat", "ramp.dat"):
        if os.path.exists(os.path.join(d, extra)):
            files.append(os.path.join(d, extra))
    files += sorted(glob.glob(os.path.join(d, "ramp_*.dat")))
    out = {"runts": 0, "enq_mid": 0}
    waits = []
    for path in files:
        name = os.path.basename(path)
        if name == "idle.dat" or name.startswith("ramp"):
            t, clk, enq, en, i = read_whole(path, COLS + ["i(vdd)"])
        else:
            t, clk, enq, en = read_whole(path, COLS)
        t0 = 0.0 if name.startswith("ramp") else SETTLE
        out["runts"] += runts_after(t, clk, vdd, RUNT_SHARE * half, t0)
        out["enq_mid"] += mid_rail(t, enq, vdd, t0=t0)
        if name.startswith("stop_") or name == "idle.dat":
            waits.append(stop_wait(t, clk, enq, en, vdd, 2 * half))
        if name == "idle.dat":
            tq = crossings(t, enq, vdd / 2, "fall")
            if len(tq) == 0:
                raise MeasureError("idle.dat: ENQ never falls")
            out["idd_stop_ua"] = mean_ua(t, i, tq[-1] + IDLE_FROM, tq[-1] + IDLE_TO)
        if name.startswith("ramp"):
            out["ramp_high"] = out.get("ramp_high", 0) + int((clk > 0.1 * vdd).sum() + (enq > 0.1 * vdd).sum())
        if name == "ramp.dat":
            out["idd_ramp_ua"] = mean_ua(t, i, t[-1] - RAMP_LAST, t[-1])
    if waits:
        out["stop_wait"] = max(waits)
    out["half_us"] = 1e6 * half
    return list(out.items())


if __name__ == "__main__":
    run_post(__doc__, figures)
