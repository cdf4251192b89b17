# osc: CLK edges read in steps of 10 ps

**What failed.** The first CLK and CLKB edge lines of benches/osc.sp at tt read clk_rise_ns = 0.29 and
clk_fall_ns = 0.25 exactly: each was the difference of two `meas ... when` times some 36 us into the run,
and a `meas` result keeps the 7 digits it prints (3.640714e-05), 10 ps at that time, against an edge of
about 0.3 ns.

**Fix.** Each edge is one `meas ... trig ... targ`, whose result is the difference itself, timed from the
TRI crossing that starts it (th1 or tl1, some 10 ns before the edge), so that both of its crossings
follow. At tt it reads 0.2926, 0.2530, 0.2891 and 0.2459 ns (CLK rise, fall, CLKB rise, fall), the same
to 0.1 ps as the run's own points (about 20 ps apart through an edge) interpolated outside ngspice.
