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
