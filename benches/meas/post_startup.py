"""post script of the startup bench: time from EN rising to the end of the first clock period within
1% of the settled period, from startup500.dat and startup250.dat in the run folder: wrdata columns time
v(en) v(clk), or time v(en_l) v(vddl) v(clk) where the IP is driven from the 1.2 V side (EN_L taken
through half of VDDL at the record's end).

    python3 benches/meas/post_startup.py [DIR] [--vdd V]     (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

The settled period is the mean of the record's last 4 periods, which must agree within 1%, so the
record must run well past start-up (aldtri_meas.startup_us). Exit 1, printing why, when a file, a
column, the EN edge or enough periods are missing.
"""
import os

from aldtri_meas import MeasureError, read_wave, run_post, startup_us


def figures(d, vdd, _):
    out = []
    for khz in (500, 250):
        path = os.path.join(d, f"startup{khz}.dat")
        try:
            t, en, vddl, clk = read_wave(path, ["time", "v(en_l)", "v(vddl)", "v(clk)"])
            level = vddl[-1]
        except MeasureError:
            t, en, clk = read_wave(path, ["time", "v(en)", "v(clk)"])
            level = None
        out.append((f"t{khz}_us", startup_us(t, en, clk, vdd, en_level=level)))
    return out


if __name__ == "__main__":
    run_post(__doc__, figures)
