"""post script of the power_on bench: time from VDD reaching 90% of the supply to the end of the first
clock period within 1% of the settled period, from power_on500.dat and power_on250.dat (wrdata columns
time v(vdd) v(clk)) in the run folder.

    python3 benches/meas/post_power_on.py [DIR] [--vdd V]     (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

The settled period is the mean of the record's last 4 periods, which must agree within 1%, as in the
startup bench (aldtri_meas.settled_after_us). Exit 1, printing why, when a file, a column, VDD's rise
or enough periods are missing.
"""
import os

from aldtri_meas import MeasureError, crossings, read_whole, run_post, settled_after_us


def power_on_us(t, vdd_pin, clk, vdd):
    """Time (us) from vdd_pin's first rise through 0.9 vdd to the end of the first settled clk period."""
    r = crossings(t, vdd_pin, 0.9 * vdd, "rise")
    if len(r) == 0:
        raise MeasureError(f"power_on: VDD never reaches 90% of {vdd} V")
    return settled_after_us(t, r[0], clk, vdd)


def figures(d, vdd, _):
    out = []
    for khz in (500, 250):
        t, vp, clk = read_whole(os.path.join(d, f"power_on{khz}.dat"), ["time", "v(vdd)", "v(clk)"])
        out.append((f"t{khz}_us", power_on_us(t, vp, clk, vdd)))
    return out


if __name__ == "__main__":
    run_post(__doc__, figures)
