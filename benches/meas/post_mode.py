"""post script of the mode bench: runt clock pulses and the largest TRI step for a range change and a
trim change, from mode.dat (wrdata columns time v(tri) v(clk) v(phb), or v(xdut.phb)) in the run folder.

    python3 benches/meas/post_mode.py [DIR] [--vdd V] [--te-range S --te-trim S]
                                    [--min-half S]   (defaults: $SIGNOFF_DIR, $SIGNOFF_VDD)

Event times, in seconds: the arguments, or else lines the deck echoes into its log, DIR/run.log,
one per event, with no '=' so that they are not read as figures:
    echo mode_event range 12e-6
    echo mode_event trim 20e-6
runts: whole high or low CLK pulses shorter than --min-half, by default 0.9 of the run's own 500 kHz
half period (half_us: the median of the whole pulses before the range change), from 50 ns on (after the
settling of the uic start with VDD standing). step_trim_mv: aldtri_meas.step_mv at the event. step_range_mv:
aldtri_meas.event_mv, which also takes the next two turns, since the range is applied at the start
of a charge phase. Exit 1, printing why, when the file, a column, an event time or a turn is missing.
"""
import os

from aldtri_meas import PHB, MeasureError, event_mv, half_period, read_wave, run_post, runts_after, step_mv

EVENTS = ("range", "trim")
RUNT_SHARE = 0.9
SETTLE = 50e-9


def event_times(d, opts):
    """{event: seconds} from the arguments, else from 'mode_event NAME SECONDS' lines of DIR/run.log."""
    te = {e: getattr(opts, f"te_{e}") for e in EVENTS}
    if None in te.values():
        try:
            with open(os.path.join(d, "run.log")) as f:
                for ln in f:
                    w = ln.split()
                    if len(w) == 3 and w[0] == "mode_event" and w[1] in te and te[w[1]] is None:
                        te[w[1]] = float(w[2])
        except (OSError, ValueError) as e:
            raise MeasureError(f"event times: {e}")
    missing = [e for e in EVENTS if te[e] is None]
    if missing:
        raise MeasureError(f"no time for event(s) {', '.join(missing)}")
    return te


def figures(d, vdd, opts):
    te = event_times(d, opts)
    t, tri, clk, phb = read_wave(os.path.join(d, "mode.dat"), ["time", "v(tri)", "v(clk)", PHB])
    half = half_period(t, clk, vdd, t1=te["range"])
    bound = opts.min_half if opts.min_half is not None else RUNT_SHARE * half
    return [("runts", runts_after(t, clk, vdd, bound, SETTLE)),
            ("step_range_mv", event_mv(t, tri, phb, vdd, te["range"])),
            ("step_trim_mv", step_mv(t, tri, phb, vdd, te["trim"])),
            ("half_us", 1e6 * half)]


if __name__ == "__main__":
    run_post(__doc__, figures, [("--te-range", "range change time (s)"), ("--te-trim", "trim change time (s)"),
                                ("--min-half", "runt threshold (s)")])
