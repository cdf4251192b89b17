# CI: over the budget of a 2-core machine

**What failed.** Not a row: a clean-clone run of 9077d99 took 5,259 s of wall time on 8 cores with other
runs beside it, and its runs' logs summed to about 35,000 s of one-thread time; CI has 120 minutes on
whatever machine it lands, and a later machine may have 2 cores, where it would not finish (design review
F18, F21). The aim set for this step: a clean-clone `.ci/run` pinned to 2 cores (`taskset -c 0,1`) within
75 minutes.

**Count.** Runs per bench in `signoff run signoff/aldtri.toml` (corners, `at` points, samples, fault
reruns), with what each run simulated before this change:

| bench | runs | each run, before |
|---|---|---|
| osc | 23 (3 corners, 20 samples at tt) | code 16 from rest, the trim search (code 8 from rest or as a segment, code 23, the chosen code), the shipped code from rest at the corner's own supply and temperature |
| drift | 18 (6 grid points at 3 corners) | per range: the trim search at 3.3 V and 27 C, then the grid point from rest, 12.2 or 21.4 us |
| stop_a ... stop_p | 24 | a find run and 3 to 8 runs from rest each |
| spike | 6 (3 corners, and 2.7 V, 105 C at each) | per range: the trim search, then 18 or 28 us at a 2 ns largest step |
| turns | 3, and 6 under the two circuit faults | 18 us at a 2 ns largest step |
| model | 3, and 3 under its fault | two open-loop block runs, the whole circuit at code 16 |
| trim | 3 | the search in each range and both neighbours |
| startup | 3 | per range: the trim search, then the EN step |
| power_on, jitter, stab, mode, ls | 3 each | unchanged here |

Most of the time went to the trim search, repeated in some 50 runs (osc, drift, spike, startup), and to
the settling from rest at fixed times (5 us at 500 kHz, 7 us at 250 kHz).

**Fixes, each measured.**
1. The shipped code of each process and passives is a committed design input, benches/trim_table.inc, as
   a tester's trim table holds it; the trim bench's search must reproduce it at every run (rows
   trim_table_500 and trim_table_250, min = max = 0), and no other bench searches. osc now runs, per range,
   one run: code 16 from rest, then the shipped code as a segment of the same run (the trim pins move with a
   5 ns edge, one period settles, as the search's own segments do). drift's reference is one run at the
   shipped code at 3.3 V and 27 C (benches/reference.ctl). spike and startup take the code from the table.
2. Settling by edges, not by time: every period from CLK's second rising edge on repeats the settled one to
   a few ppm (osc at tt, this change: 2.016596, 2.016606, 2.016595 us from the second edge at 500 kHz;
   the first period is 190 ppm long), so osc's code-16 part, drift's reference and grid point, spike and
   turns run to CLK's fourth rising edge and measure from the second (benches/edges.ctl, the search's
   two-edge loop made general), where they waited 5 and 7 us before.
3. A slip found on the way: every `delete all` (of the search's stops) deleted the deck's `.save` lines
   too, so each run after the first stop of a deck saved every node of the circuit. The decks now keep
   their saves as a control list and give `save $saves` after each delete.

Figures before and after, `signoff sim` at one corner, this work tree (core extracted): osc at tt the same
to the printed digits in duty (50.0685 %, 50.0003 %), f (495.884, 248.955 kHz), supply current (123.1388 uA)
and delay_bottom_500 (10.83 ns); triangle_500 0.303003 to 0.302943 %, range_ratio -0.406784 to -0.406803 %,
delay_top_500 10.52 to 10.525 ns; drift at slow_cold, 105 C, 2.7 V 2.403651 to 2.403986 % (500 kHz) and
1.953779 to 1.953535 % (250 kHz). No circuit, no option of [spice], no row, corner, sample or grid point
changed.

**Measured.** The clean-clone `.ci/run` of c8ec431 on this machine's 8 cores took 4064 s of wall time;
its runs sum to 29,450 s of one-thread time (231 logged runs and post scripts: drift 18 runs 5694 s, osc 23 runs 4666 s,
trim 3 runs 1842 s, spike 6 runs 1286 s, each stop deck 6 runs 520-700 s, the model and its fault 1720 s,
the supply decks 2424 s, power_on 910 s, faults' builds and reruns 2293 s in all, jitter 1489 s, startup 1414 s). Eight runs at once slow
each run here: a trim run took 650 s pinned to 2 cores of a quiet machine and 470-650 s among eight, where
the previous step's notes give 207 s, so this machine is slower than the one those were read on. On 2 cores
the sum is about 4 hours of wall time, not 75 minutes: the cuts above took out the searches and the fixed
settling, but the step also added the supply-order benches (about 2,400 s with their samples), the THD
period and the stop decks stand as they were (24 runs, 5105 s). Not met; signoff/pending, ci-time.

**Two failures of that run, and their mends.**
- duty_500_mismatch and duty_250_mismatch: sample 2 of 20 stopped with 'timestep too small' at the
  ladder's tap th0, 1.55 us into its run from rest (doc/notes/benches-timestep.md has the same node).
  Cause: the run from rest was first stopped at 200 ns, the start of the edge count, and every resume
  starts ngspice's step control again; the old decks ran unbroken to 11.4 us. Fix: the first stop is half a
  period before edges.ctl's first look (osc, drift, spike, turns, the model's whole run, reference.ctl).
  `signoff sim signoff/aldtri.toml osc --corner tt --samples 2` on the rebuilt netlists: both samples
  through, duty 49.784 and 49.716% at sample 2; drift at slow_cold, 105 C, 2.7 V 2.178 and 1.829%, within
  0.001% of the CI run.
- jitter_500 and jitter_250 gave no value at tt (the last trip sweep, +-4 uV about the 2 uV sweep's
  crossing, held none: each sweep starts from its own operating point) and at slow_cold (comp_p's decision
  transient at 250 kHz began with R already past VDD/2, so no rising crossing). Fix (benches/jitter.sp):
  the last sweep spans +-20 uV in the same 0.04 uV steps, and each decision run ramps for 400 ns before the
  crossing and looks for it after 300 ns. `signoff sim ... jitter` on the rebuilt netlists: tt 524.1 /
  836.3 ps, fast_hot 445.8 / 708.6 ps (500 / 250 kHz); at slow_cold still no value: comp_p's decision run
  never shows R rising after the settling ramp, from an operating point that ngspice reaches only through
  its transient fallback (gmin and source stepping fail). Not mended; both rows in signoff/pending.
  (A first rerun read tt, slow_cold and fast_hot as met, but on netlists left from before the comparators'
  mend: `make` had not been run in that tree after the merge; those figures are not used.)

## Second pass: the 2-core run counted, and cut where the count says

**Count.** A clean-clone `.ci/run` of d3823ba pinned to cores 0 and 1 of this machine (`taskset -c 0,1`;
other work on the other six cores beside it) took 5,904 s of wall time and 11,314 s of CPU (user and
system, /usr/bin/time), its runs 11,806 s of one-thread time (benches/meas/run_times.py, which until
this step also counted each planted fault's wrapper log that spans the fault's own runs, 657 s twice;
mended, with a test). The design review's quieter run of the same commit took 5,468 s and 10,506 s of
CPU. The largest shares, s of one-thread time: drift 1,657 (18 runs), the eight stop decks 2,217 (24
runs), osc 1,336 (23 runs), jitter 1,009 (3), the model bench 372 and its planted fault 660, supply,
supply_fa and supply_fb 1,262 (3 corners and 8 samples), startup 561, trim 519, spike 511, power_on 421,
the two layout and circuit faults' turns 462, mode 247, ls 151. Within a run (stop_a at tt, shell
timestamps between its analyses): the first run from rest to its 6 us end 20 s, each stop run 15-17 s;
within a period of a settled run, the points gather at the turns (at tt 490 of 670 accepted points of a
500 kHz period lie within a few ns of the two CLK edges), and the first microsecond from rest costs
about as many points (686) as a whole period.

**Cuts, each with what its figures did** (`signoff sim` at one corner before and after, this machine):

| bench | change | figures, before and after |
|---|---|---|
| osc | one settled period timed in each range where two were (CLK's second to third rising edge), the delays and supply current over that period; the triangle's peak-to-peak over a period from a quarter period before its first rising edge, so that a peak and a trough lie inside it | tt: duty 50.0693 / 50.0004 % both, f 497.254 / 249.291 kHz both, triangle 0.00609 to 0.00608 %, range ratio -0.26628 to -0.26634 %, delays 9.253 / 9.3455 to 9.253 / 9.346 ns; slow_cold (code 29, a segment): duty 50.0638 to 50.0638 %, triangle -0.08699 to -0.08723 % |
| drift | the grid point's period from the second to the third edge, as the reference's | slow_cold, 105 C, 2.7 V: 2.17843 to 2.17874 %, 1.82867 to 1.82848 % |
| segment.ctl (trim, osc) | a code move is timed from the first whole period after it, not after one more | at slow_cold the first whole period after a move from code 16 to 29 and the next agree to 0.6 ppm (500 kHz) and 0.15 ppm (250 kHz); trim at tt: f500 error -0.54897 to -0.54798 %, pick margin 0.3053 to 0.3068 %, codes 16 / 16 as the table; slow_cold -0.41130 to -0.41080 %, codes 29 / 29 |
| startup | the record ends at 16 us and 29 us (5.5 periods after the first edge at the slowest corner), not 32 and 46 | slow_cold: 4.13659 / 7.60073 us both |
| power_on | each run ends past the sixth rising edge after VDD's 90% point (benches/edges.ctl), not at 25 and 37 us; the 250 kHz record at ff_rwcs had been too short (the crossings run of ad02679) | slow_cold: 4.07853 / 6.32459 us both |
| spike, turns | the run ends 0.6 of a period past the third edge, where it ended 0.1 past the fourth: the bottom turn after the second edge and the top turn before the third are judged | turns at tt: 3.08834 to 3.06226 mV (top), 2.17351 to 2.17141 mV (bottom); spike at slow_cold within 0.02 mV (3.66059 to 3.65562 mV, top 500 kHz); TRI itself is solved to about 0.1 mV (reltol 5e-5 of 2.5 V), and the stops and resumes of the shorter run fall elsewhere |
| stop decks | the first run ends at 4.2 us, past the first bottom turn at every corner and crossing (3.7 us at the slowest), where it ran to 6 us; the period is twice the top turn to the next bottom turn, as the supply decks take it; the half period from at least one whole pulse of it (post_stop.py) | stop_a at tt: wait 0.51012 to 0.51073 (half period 1.00692 to 1.00571 us, the median of two pulses, not four); stop_e at fast_hot 0.0033490 both; stop_p at slow_cold 0.2571 to 0.2540 (its mid-discharge stop run starts 7 ns later with the period so taken) |
| jitter | each decision run ends 80 ns past the trip point, not 200 ns, on the same steps up to there | tt: 524.077 / 836.278 ps both, t_c unchanged to the printed digits |
| Makefile | `make signoff` runs the configurations side by side, each into its own log, printed in turn (the core's DRC and LVS ran alone at the end on one core) | none |

The jitter bench's own mend (doc/notes/jitter-slow-cold.md) also took its slow_cold and
fast_hot runs from 287 s to about 200 s. No circuit, no option of [spice], no row, corner, sample or
sweep point changed. Tried and not taken: a 100 ns VDD ramp at the start of each run from rest in place of
10 ns (2425 against 2405 accepted points at 500 kHz, tt: no saving); sharing the stop decks' common start
by a snapshot (ngspice's `snsave` stops with a segmentation fault on the kit's OSDI devices, and a restart
from `wrnodev`'s node voltages with `uic` starts with a false CLK edge; without `uic` it reproduced the
edges to 4 ps but needs a second circuit built from signoff's run file); forcing jitter's 0.1 ns steps by
breakpoints only around the trip (the decision times moved by 0.2-0.35%).

**Measured.** The clean-clone `.ci/run` of 374bea3 pinned to cores 0 and 1 (nothing else running on the
machine): exit 0 after 5,060 s of wall time (84.3 minutes), 9,651 s of CPU (`.ci/run`'s own figure;
/usr/bin/time read 9,651 s too), 10,367 s of one-thread time over its runs; `signoff run` SIGNOFF PASS on
both configurations, all four planted faults caught. Against d3823ba on the same machine: 14% less wall
time and 15% less CPU. By bench, s of one-thread time (d3823ba's in brackets): drift 1,390 (1,657), osc 959
(1,336), jitter 613 (1,009), trim 532 (519, its runs beside the core's DRC and LVS), spike 486 (511),
startup 327 (561), power_on 356 (421), the stop decks 2,125 (2,217), the supply decks 1,123 (1,262), the model
bench 367 and its fault 670 (372, 660). Not met: 75 minutes (signoff/pending, ci-time). The yardstick read
19.4 s at the session's start and 22.1 to 31.7 s in six single runs after this CI run, so on this machine a
ratio to it (300 to 500) says less than the two CI runs side by side.

## Third pass: the stop and supply decks restart from a common state

**Count.** After the second pass the stop decks (2,125 s of one-thread time in 24 runs) and the supply
decks (1,123 s) were the largest share left. Within a stop run at tt every run from rest repeats the same
start: of the 1,312 points that a stop_a run took (largest step 50 ns, a scratch run), 605 lay before
0.75 us (VDD applied at once: 173 points in its first 20 ns; EN's rise at 100 ns: 186; the start-up's
first events near 0.6 us: about 150), where the top and bottom turns took about 300 each.

**Fix.** The find run of each deck stops on its way, at TRI through 0.55 VDD on the first charge ramp
(0.3 VDD in the supply decks, whose first VDDL fall begins 0.6 us before the first top turn), writes the
node voltages there (`wrnodev snap.ic`) and goes on as before. benches/restart.ctl then sources the deck's
circuit again (signoff's run file less its control blocks, benches/restart.sh) with those voltages as
`.ic`, and the drive files start their sources there (rs=1, every later edge tsh earlier); each later run of
stop_a to stop_g, supply_fa and supply_fb is a run of that circuit without `uic`, its time counted from
the restart point. The common start is simulated once, in the find run, which the post scripts judge as
before; where restart.sp was not loaded, a vector that only it defines is missing and ngspice's error
voids the run (tried: a deliberately empty restart.sp gave 'RHS "restart_loaded" invalid'). stop_p and
supply.sp stay from rest (EN toggled in the start-up, VDD ramps).

How closely a restart reproduces the run from rest (the same largest step): at tt, stop_a's CLK and ENQ
edges within 0.1 to 3.6 ps of the run from rest (EN 8 ns before the top turn: CLK rising 2025.7164 and
2025.7165 ns, falling 3032.8276 and 3032.8303 ns); in mismatch samples 1 and 2 at tt the restart's first
top turn lies 5 ps and 1 ps from the find run's, where the two samples differ by 12 ns, so the sourced
circuit keeps its sample's mismatch. Every stop and supply deck at the three corners, against the CI run
of 374bea3 (this machine, `signoff sim`): runts, enq_mid and fall_runts 0 everywhere, as before;
stop_wait and fall_wait the same to 1e-5 (stop_e 0.00292456 to 0.0029232 at tt, 0.05%, 0.1 ps);
idd_stop_ua, idd_ramp_ua and off_idd_ua the same to the printed digits; fall_idd_ua within 0.03%. Each
stop deck took 44 to 60 s of CPU at a corner where it took 100 to 122 s; supply_fa about 40 s a run where
it took 64 s.

**The largest step, tried and not taken.** A largest step of 20 ns or 50 ns in place of 5 ns took 24% and
36% off a stop_a run from rest at tt with the same figures, but 50 ns stopped with 'timestep too small' at
the ladder's tap th0 at slow_cold, and 20 ns at the crossing ff_cold_lo (a stop_a restart run at th0, and
the supply decks' find run at ls_en's node x): doc/notes/benches-timestep.md. Elsewhere: osc at tt 10 ns
to 50 ns saved nothing (46.5 and 44.6 s, the points lie at the turns); drift 10 to 50 ns 11% with the
period moved 3 to 5 ppm, and trim's search with 50 ns stopped with 'timestep too small'; spike and turns
2 to 10 ns 34% and 26%, but the turn figures moved by up to 0.065 mV (spike, tt, 2.7 V, 105 C) and 0.13 mV
(turns, fast_hot); mode 5 to 50 ns 17%, its steps moved by 0.14 and 0.16 mV; the model's block runs with
50 ns left a hold window without points, and with 20 ns took as long; supply.sp with 50 ns moved off_idd_ua
by 1.4%. None taken. jitter's four decision runs (0.1 ns steps throughout) take 105 of its 170 s at tt;
breakpoints in their place moved t_c (second pass), so they stay.

**The planted faults' order.** In the run of 374bea3 the logs show each planted fault's runs one at a
time, two faults at once on 2 cores: the two turn faults first (about 115 s), then trim_bits_reversed's
three model runs (about 130 s each) one after another while the other core had nothing left, 400 of the
faults' 520 s. The configuration now lists that fault first, so that it starts beside the turn faults.

**Measured.** The clean-clone `.ci/run` of da33b4d pinned to cores 0 and 1 (nothing else running): exit 0
after 4,202 s of wall time (70.0 minutes), 8,166 s of CPU (`.ci/run`'s figure; /usr/bin/time read 8,109 s
user and 57 s system), 8,761 s of one-thread time; both configurations SIGNOFF PASS, all four planted
faults caught, every row's figure the same as in the run of 374bea3 but for the stop and supply decks'
(stop_e_wait 0.003349 to 0.0033486 at fast_hot, the supply decks' fall_idd_ua within 0.03%). By bench, s of
one-thread time (374bea3's in brackets): the eight stop decks 1,450 (2,125), the supply decks 755 (1,123);
the faults check 394 s of wall time (520). 75 minutes on 2 cores met. The yardstick read 20.4 s just before
this run and 23.9 s just after it (342 to 400 yardsticks).

A slip in that run: the revert of the stop and supply decks' largest step to 5 ns (461212a) also caught
supply.sp's 1 us ramp with VDDL never up, whose own 20 ns step is older than this step; 5e68699 restores it.
Its clean-clone `.ci/run`, pinned the same way: exit 0 after 4,180 s (69.7 minutes), 8,172 s of CPU, 8,741 s
of one-thread time, both configurations SIGNOFF PASS, every row's figure as in the run of da33b4d; the
yardstick read 21.2 s before it and 20.4 s after it (385 to 401 yardsticks).

## Fourth pass: the drawn leaves' configuration (03aa8c0)

signoff/leaves.toml adds DRC, LVS and extraction of ten leaves (about 1 minute) and seven block benches at
three corners; on an idle machine its whole run took 306 s of one-thread time (137 s of benches on two
threads). The clean-clone CI of 03aa8c0 on six cores (`taskset -c 2-7`) exited 0 in 2,250 s, 10,964 s of
CPU, 12,412 s of one-thread time, with a 2-core rehearsal of the same commit on cores 0 and 1 running
beside it the whole time: both runs' one-thread times grew (leaves 729 s), so they are not comparable with
the quiet runs above. The 2-core rehearsal had not ended when this step was committed; with the leaves'
306 s added to 5e68699's quiet run (4,180 s), about 72 minutes are expected on 2 cores, an estimate and
not a run.

## Fifth pass: the 2-core rehearsal on a slower machine (e95d56a)

A documents-only commit, run quiet on another machine. Six cores' runs are not taken as a budget's
evidence here: the clean-clone `.ci/run` of 2e8369d on all eight cores exited 0 in 3,091 s with 21,306 s
of CPU (the yardstick read 34.2 s after it). The clean-clone `.ci/run` of e95d56a pinned to cores 0 and 1,
nothing else running: exit 0 after 9,007 s of wall time (150.1 minutes), 17,539 s of CPU, 20,689 s of
one-thread time (aldtri 18,367 s, core 740 s, leaves 1,582 s); all three configurations SIGNOFF PASS,
every row's figure as in the run of 03aa8c0 (README's and the datasheet's tables generate the same). The
yardstick read 37.9 s just before it and 41.6 s just after it: 422 to 463 yardsticks, against 385 to 401
for 5e68699 before the leaves' configuration. The machine is about 1.8 times slower per yardstick than the
one that ran 5e68699 (20.4 to 21.2 s), so 100 minutes of wall time on 2 cores, issue 12's bound, is not
met on it (150 minutes); no open issue states a budget in yardsticks.
