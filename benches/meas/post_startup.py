"""post script of the startup bench: time from EN rising to the end of the first clock period within
1% of the settled period, from startup500.dat and startup250.dat (wrdata columns time v(en) v(clk))
in the run folder.

    python3 benches/meas/post_startup.py [DIR] [--vdd V]     (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

The settled period is the mean of the record's last 4 periods, which must agree within 1%, so the
record must run well past start-up (aldtri_meas.startup_us). Exit 1, printing why, when a file, a
column, the EN edge or enough periods are missing.
"""
import os

from aldtri_meas import read_wave, run_post, startup_us


def figures(d, vdd, _):
    out = []
    for khz in (500, 250):
        t, en, clk = read_wave(os.path.join(d, f"startup{khz}.dat"), ["time", "v(en)", "v(clk)"])
        out.append((f"t{khz}_us", startup_us(t, en, clk, vdd)))
    return out


if __name__ == "__main__":
    run_post(__doc__, figures)
