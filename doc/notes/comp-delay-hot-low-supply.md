# comp_n, comp_p: delays over 15 ns at ss, 2.7 V, 105 C

**What failed.** The osc bench at the crossing ss_hot_lo (ss, 2.7 V, 105 C, rppd and cmim wcs; core
extracted, the other leaves schematics) read delay_bottom_500 16.39 ns and delay_top_500 15.07 ns against
the project's 15 ns rows (TRI crossing VL or VH to PHB through VDD/2); comp_p took 15.1 ns of the bottom
delay and comp_n 13.7 ns of the top (signoff/pending, crossings-whole). A first mend of the same kind was
made and lost; this is the second.

**Cause.** The comparators alone, at the same corner (benches/blocks/comp.sp, `signoff sim
benches/blocks/blocks.toml comp --corner ss_hot_lo`; the corner was added to that file): td_p 14.57 ns,
td_n 13.10 ns, 15.69 and 14.58 ns to PHB, with IB at 4.1 uA. Slow devices at 105 C and 2.7 V give the
least tail current and gm, and before each crossing the triode clamp (comp_p NR 0.3/20, comp_n PR 0.3/5,
about 100 kOhm) lets o1 sit half the tail times its resistance away from balance, which the tail must
slew back across after the crossing. Scratch variants of the block bench at ss_hot_lo (one change each
from the cut before, td_p or td_n in ns):

| change | td_p | td_n |
|---|---|---|
| none | 14.57 | 13.10 |
| comp_p: a third tail unit, N2 two units | 13.13 | |
| comp_p: clamp 0.3/12 | 12.26 | |
| comp_p: both | 11.25 | |
| comp_p: third tail unit, N2 two units, clamp 0.3/8 | 10.22 | |
| comp_n: clamp 0.3/3, 0.3/2.5, 0.3/2 | | 11.99, 11.72, 11.49 |
| comp_n: a third tail unit, P2 two units | | 11.52 |
| comp_n: both, clamp 0.3/3 | | 10.70 |

The shorter clamp lowers the first stage's gain, so the second stage's systematic offset (its copy of the
load diode at o2 near the output inverter's trip) is divided less: comp_p with the third tail unit and a
0.3/10 clamp read 4.0 mV at fast_hot, against 2.95 mV before; loads and second stage at 1.4/0.7 in place
of 1.2/0.6 brought it to 3.3 mV (1.6/0.8: 2.8 mV but 9.0 against 8.3 ns at fast_hot).

**Fix.** comp_p: three tail units (MT3), the second stage N2 cut from three units of the load diode to
two, so that 2 x 1.5 units (half of the tail each) still balance the three source units at o1 = a and o1
drives one gate less, loads and N2 at 1.4/0.7, clamp NR 0.3/10. comp_n: three tail units, P2 two units for
the same balance, clamp PR 0.3/3. Each comparator draws one unit (0.91 IB) more: 33.4 uA (comp_n) and
32.5 uA (comp_p) full on at tt, over the first cut's 30 uA budget per comparator (doc/notes/comp_n-current.md);
the supply_current row (200 uA) carries it.

**After.** Block bench, every figure from `signoff sim benches/blocks/blocks.toml comp --corner C`
(schematic):

| corner | td_n, ns | td_p, ns | to PHB n / p, ns | vos_n, mV | vos_p, mV | full on n / p, uA |
|---|---|---|---|---|---|---|
| tt | 8.12 (9.49) | 8.22 (9.79) | 9.05 / 8.97 | -1.25 (-1.05) | 2.37 (2.10) | 33.4 / 32.5 (28.7 / 27.8) |
| slow_cold | 8.74 (10.47) | 8.71 (10.91) | 9.87 / 9.56 | -0.35 (-0.35) | 1.04 (0.88) | 27.3 / 26.5 |
| fast_hot | 8.02 (9.48) | 8.30 (9.97) | 8.92 / 9.06 | -1.95 (-1.65) | 3.28 (2.95) | 36.6 / 35.6 |
| ss_hot_lo | 10.70 (13.10) | 11.31 (14.57) | 12.19 / 12.45 | -0.55 (-0.55) | 1.10 (1.05) | 27.0 / 26.7 |

(In brackets: the cut before, same bench; the "before" figures at tt, slow_cold and fast_hot are scratch
copies of that bench's deck with the old netlists, build/cross/scratch.) Every offset stays inside the
plan's 5 mV per threshold (architecture, triangle budget); comp_p's at fast_hot rises from 2.95 to 3.28 mV,
over the 3 mV that doc/notes/comp_p-offset.md aimed at, and moves the triangle by about 0.02% at 3.6 V.

Whole circuit (core extracted), osc at ss_hot_lo (`signoff sim benches/crossings.toml osc --corner
ss_hot_lo`): delay_top_500 12.79 ns, delay_bottom_500 13.28 ns (15 allowed; 15.07 and 16.39 before),
duty 50.07 / 50.02%, triangle 0.52 / 0.33%, range_ratio -0.38%, codes 29 and 29 (31 and 31 before). The
locked corners are in the table below, from `signoff sim signoff/aldtri.toml BENCH --corner C` on this
change.

| bench | figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| trim | codes 500 / 250 | 16 / 16 | 29 / 29 (30 / 29 before) | 2 / 2 |
| trim | trim_500, trim_250 (%) | -0.549, -0.284 | -0.411, -0.285 | -0.322, 0.124 |
| trim | trim_pick_500, trim_pick_250 (%) | 0.305, 0.845 | 0.580 (0.033 before), 0.841 | 0.762, 1.150 |
| osc | delay_top_500, delay_bottom_500 (ns) | 9.25, 9.35 | 10.26, 10.15 | 9.37, 9.67 |
| osc | duty 500 / 250 (%) | 50.07 / 50.00 | 50.06 / 50.00 | 50.08 / 50.01 |
| osc | triangle 500 / 250 (%) | 0.006 / 0.125 | -0.087 / -0.019 | 0.207 / 0.275 |
| osc | f at code 16, 500 / 250 (kHz) | 497.25 / 249.29 | 419.60 / 210.07 | 595.91 / 299.62 |
| osc | supply current at 500 kHz (uA) | 131.4 (123.1 before) | 110.6 | 138.6 |
| osc | range_ratio (%, stretch) | -0.27 | -0.13 | -0.56 (missed, -0.73 before) |
| spike | top / bottom 500, top / bottom 250 (mV) | 3.08 / 2.17, 1.54 / 1.55 | 3.66 / 2.71, 2.83 / 0.37 | 2.49 / 2.08, 1.14 / 1.90 |
| spike | cascode margin 500 / 250, and at 105 C 2.7 V (mV) | 87.2 / 88.0, 76.3 / 75.5 | 40.5 / 41.2, 53.0 / 52.5 | 135.1 / 136.1, 91.3 / 90.3 |
| stop_p | runts, enq_mid, power_up_low | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| stop_p | stop_supply, power_up_supply (uA) | 0.107, 0.027 | 0.078, 0.0079 | 0.159, 0.068 |

osc at slow_cold and fast_hot was stopped once the corner's own run was written (signoff had gone on to
the mismatch samples, which run at tt in CI); its figures are the post script's on that run's folder
(`python3 benches/meas/post_osc.py DIR --vdd V`) and the deck's own prints. The CLK and CLKB edges stayed
0.25-0.36 ns. Not run on this change: turns, jitter, model, startup, power_on, drift, mode, stab, the other
stop decks and every mismatch sample.
