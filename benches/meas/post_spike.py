"""post script of the spike bench: switch-charge deviation from the straight-line ramp at the top
and bottom turns, from spike500.dat and spike250.dat (wrdata columns time v(tri) v(phb), or v(xdut.phb)) in the run
folder.

    python3 benches/meas/post_spike.py [DIR] [--vdd V] [--khz 500]  (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

--khz 500 or 250 reads that range's file alone (the turns bench).

The deck echoes 'spike_from KHZ T' into run.log for each range: T (s) is its run's second rising CLK
edge, from which every period repeats the settled one (doc/notes/ci-time.md); the record is read from a
quarter period before T, so that the turn at T gives the next one its left side. A turn is PHB crossing
VDD/2, rising at the top and falling at the bottom; each figure is the worst over every turn of its kind
with a PHB crossing on both sides in what is read (aldtri_meas.spike). Exit 1, printing why, when a file,
a column, a 'spike_from' line or a turn is missing.
"""
import os

import numpy as np

from aldtri_meas import PHB, MeasureError, read_wave, run_post, spike


def spike_from(d, khz):
    """T of the one line 'spike_from KHZ T' in DIR/run.log."""
    try:
        with open(os.path.join(d, "run.log")) as f:
            found = [float(w[2]) for w in (ln.split() for ln in f)
                     if len(w) == 3 and w[0] == "spike_from" and w[1] == str(khz)]
    except (OSError, ValueError) as e:
        raise MeasureError(f"spike_from {khz}: {e}")
    if len(found) != 1:
        raise MeasureError(f"run.log has {len(found)} 'spike_from {khz} T' lines, need 1")
    return found[0]


def figures(d, vdd, opts):
    out = []
    only = getattr(opts, "khz", None)
    if only not in (None, 500, 250):
        raise MeasureError(f"--khz {only}: 500 or 250")
    for khz in (500, 250) if only is None else (int(only),):
        t, tri, phb = read_wave(os.path.join(d, f"spike{khz}.dat"), ["time", "v(tri)", PHB])
        keep = t >= spike_from(d, khz) - 0.25 / (khz * 1e3)
        t, tri, phb = t[keep], tri[keep], phb[keep]
        if len(t) < 2:
            raise MeasureError(f"spike{khz}.dat: no record after its spike_from time")
        out += [(f"top{khz}_mv", spike(t, tri, phb, vdd, "top")),
                (f"bottom{khz}_mv", spike(t, tri, phb, vdd, "bottom"))]
    return out


if __name__ == "__main__":
    run_post(__doc__, figures, [("--khz", "one range alone: 500 or 250")])
