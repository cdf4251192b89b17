"""post script of the spike bench: switch-charge deviation from the straight-line ramp at the top
and bottom turns, from spike500.dat and spike250.dat (wrdata columns time v(tri) v(phb), or v(xdut.phb)) in the run
folder.

    python3 benches/meas/post_spike.py [DIR] [--vdd V] [--khz 500]  (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

--khz 500 or 250 reads that range's file alone (the turns bench).

A turn is PHB crossing VDD/2, rising at the top and falling at the bottom; each figure is the worst
over every turn of its kind with a PHB crossing on both sides (aldtri_meas.spike). Exit 1, printing
why, when a file, a column or a turn is missing.
"""
import os

from aldtri_meas import PHB, MeasureError, read_wave, run_post, spike


def figures(d, vdd, opts):
    out = []
    only = getattr(opts, "khz", None)
    if only not in (None, 500, 250):
        raise MeasureError(f"--khz {only}: 500 or 250")
    for khz in (500, 250) if only is None else (int(only),):
        t, tri, phb = read_wave(os.path.join(d, f"spike{khz}.dat"), ["time", "v(tri)", PHB])
        out += [(f"top{khz}_mv", spike(t, tri, phb, vdd, "top")),
                (f"bottom{khz}_mv", spike(t, tri, phb, vdd, "bottom"))]
    return out


if __name__ == "__main__":
    run_post(__doc__, figures, [("--khz", "one range alone: 500 or 250")])
