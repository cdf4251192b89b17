# benches: CI ran 44 minutes against the 30 the specification aims at

**What failed.** Not a row: the clean-clone CI of eeb58af ran 2645 s on 8 cores, of which `signoff run
signoff/aldtri.toml` was about 2460 s and about 19,000 s of one-thread ngspice time. Most of it is the
whole circuit with the extracted core: osc (tt and its 20 mismatch samples, about 270 s each), drift (18
runs, about 280 s), spike, startup and trim, each of which runs the trim search.

**Where the time goes.** Measured on osc at tt (ngspice's `rusage` after each stop, this work tree,
extracted core): the ramps run at the deck's 10 ns largest step, 200 points a period at 500 kHz; each
turn takes about 250 points (steps down to 5 ps while the comparators and the latch switch), and a
quarter of all time points are rejected. So a run costs about 2.7 s per simulated microsecond at 500 kHz
and 1.75 at 250 kHz, and the time goes with the periods simulated, not with the settling. Three lengths
were longer than the figures need:
- the start from rest: every period from the second CLK rise on repeats the settled one to 1 ppm in
  period, 1e-4 % in duty and 2e-4 % in peak-to-peak (osc500, osc250, osc500t, osc250t at tt and
  slow_cold, period by period); the first rise comes by 2.7 us at 500 kHz and 4.7 us at 250 kHz in the
  slowest start, code 8 of the search at slow_cold's process (from the trim run's edges), and at 250 kHz
  even the first period is settled. The runs waited 8 us and 11 us.
- the periods measured: the last 2 and the last 4 periods of each osc file give the same f to 1 ppm, duty
  to 1e-5 % and peak-to-peak to 1e-4 % (the same files).
- the search's windows: each segment of benches/segment.ctl ran a fixed 2.4 or 3.0 nominal periods past
  its settling period, about 0.8 to 1.2 periods longer than its two rising edges took.

**Fix.** The search and the benches that settle from rest wait 5 us at 500 kHz and 7 us at 250 kHz
(benches/trimsearch.ctl, osc.sp, drift.sp), past the first rise with 2 us to spare; osc and drift measure
the last 2 periods (benches/meas/post_osc.py, osc.sp, drift.sp), and osc's supply current is the mean over
2 periods; a segment stops a tenth of a period after its second rising edge (benches/twoedges.ctl counts
the edges on the run's own vectors, then measures; segw stays the latest end). No circuit, no option of
[spice], no row and no sweep point changed. Each bench was run before and after with `signoff sim` in this
work tree, extracted core, one thread, the machine shared (times within about 10%):

| run | before (s) | after (s) |
|---|---|---|
| osc tt | 277 | 182 |
| osc slow_cold | 332 | 225 |
| trim tt | 261 | 207 |
| trim slow_cold | 266 | 178 |
| drift slow_cold, 105 C, 2.7 V | 261 | 184 |
| spike tt, and its 105 C, 2.7 V run beside it | 688 (two runs) | 548 |

Every figure of these runs, before and after: the codes are the same (17, 16 at tt; 30, 29 at
slow_cold); f500, f250, duty, trim_500, trim_250 and every spike, cascode and dump figure equal to the
printed digits; triangle_500 -0.00014 % (tt), -0.00003 % (slow_cold); range_ratio -0.00002 %; supply
current -0.001 uA (tt), -0.004 uA (slow_cold); delay_top_500 +0.005 ns (tt), delay_bottom_500 -0.0005 ns
(slow_cold); drift_500 +0.00001 %, drift_250 -0.00004 %; trim_pick_500 +0.0005 % (slow_cold, 0.0328 to
0.0333 %), trim_pick_250 +0.0003 % (slow_cold); at tt both picks equal.

**Saving.** From the brief's per-run times and the ratios above (osc 0.66, drift 0.70, spike 0.80, trim
0.73; startup, which runs the search twice, about 0.8, not run): about 14,300 s of ngspice time in place of
18,800, so `signoff run signoff/aldtri.toml` about 560 s shorter on 8 cores, CI about 2090 s before the
benches added since.

**Solver options, each alone.** Each deck signoff wrote was run again with one option edited (osc at tt
also on the decks before this change); one thread, s, the new decks:

| setting | osc tt | osc slow_cold | trim tt | trim slow_cold | drift slow_cold | spike tt |
|---|---|---|---|---|---|---|
| as now (klu reltol=5e-5 gear rshunt, 10 ns) | 173 | 206 | 176 | 168 | 164 | 268 |
| reltol=1e-4 | 142 | 181 | 149 | 139 | 138 | 238 |
| trtol=10 | 166 | stopped | 187 | 159 | 152 | 245 |
| largest step 20 ns | stopped | not run | not run | not run | not run | not run |

reltol=1e-4: every code the same, f +15 to +20 ppm, delays -5 to -15 ps, peak-to-peak -0.002 %, spike
within 0.008 mV, dumps within 0.16 mV, drift within 0.0003 %, but trim_pick_500 at slow_cold 0.0333 to
0.0298 %, a tenth of that row's margin; and it is the setting under which 'timestep too small' at th0 first
appeared (doc/notes/benches-timestep.md). trtol=10: osc at slow_cold stopped with 'timestep too small' at
xdut.xlad.th0 (4.4 us). A 20 ns largest step: osc tt stopped so at th0 (16.8 us; 8% faster on the old
decks, where it ran through); 50 ns stopped so on the old decks. maxord=3: osc tt 1% faster, the same
figures. None is taken.
