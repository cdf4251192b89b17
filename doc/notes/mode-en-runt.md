# mode: EN falling while CLK is high leaves a runt pulse

**What failed.** Whole `signoff run` (schematic), mode bench at slow_cold: runts = 1. EN fell at a fixed
40.5 us, 43 ns after a rising CLK edge; CLK was forced low at once, a 43 ns pulse against the 0.4 us runt
bound (0 at tt and fast_hot, where 40.5 us fell in a charge phase; the next whole run, with other
frequencies, read 0 at all three). Once the bench placed EN's fall 0.3 us into a discharge phase at every
corner, runts = 1 at all three (design review F8).

**Cause.** As the architecture first asked, EN low held the latch in the charge phase with CLK low, and
the same pin turned the ladder, the OTA and the core's biases off and held TRI at VSS. A discharge phase
in progress was therefore cut short, in the clock and in the triangle alike.

**Fix.** The latch makes ENQ (architecture section 7, F8 to F11), and EN enters nothing else:

- a master-slave flop on the range flop's clocks phim and phis takes EN at the start of each charge
  phase (qn rising, the edge that raises PH), where RANGE_Q is taken; the ladder, the OTA, the core, the
  latch's own hold (the NOR3 on enqb) and the range flop all take ENQ (F9). A stop waits for the end of
  the discharge phase in progress, so the last CLK pulse is whole and TRI stops from its bottom turn.
- while ENQ is low both clocks hold the flop open, so EN rising sets ENQ within a few ns.
- both keepers are clocked (on only while their gate is shut), so no gate fights a keeper and a sample
  that lands on the edge resolves in the loop's own time; it only decides between stopping at this
  bottom turn or the next, both with CLK low (F10).
- ENQ powers up low with EN low (F11): a 7 x 7 um cmim from the slave node es to VDD, the slave
  inverter's pull-down at twice the width of its pull-up, and the master inverter's pull-up at four
  times the width of its pull-down all lean the flop to the stopped state.

**After** (schematic, `signoff sim signoff/aldtri.toml BENCH --corner C`, 500 kHz range, code 16). Runts
count whole CLK pulses shorter than 0.9 of the run's own half period (mode: the median of the whole
pulses before the range change; stop decks: the median of the deck's first run, EN high throughout).

| bench | what | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| mode | runts; step_range_mv; step_trim_mv | 0; 13.58; 1.62 | 0; 11.06; 1.50 | 0; 16.93; 4.30 |
| stop_a..d | EN's fall -8..+8, +10, +12, +14 ns from TRI crossing VH: runts, ENQ mid-rail samples; worst wait | 0, 0; 0.510 | 0, 0; 0.510 | 0, 0; 0.512 |
| stop_e | -3..-1 ns from PHB falling at the bottom turn: runts, mid-rail; wait (all stop there) | 0, 0; 0.003 | 0, 0; 0.003 | 0, 0; 0.003 |
| stop_f | 0..+2 ns from PHB falling: runts, mid-rail; worst wait | 0, 0; 1.001 | 0, 0; 1.001 | 0, 0; 1.003 |
| stop_g | mid discharge, mid charge, 20 ns after the bottom turn: runts, mid-rail; worst wait | 0, 0; 0.991 | 0, 0; 0.993 | 0, 0; 0.991 |
| stop_p | EN toggled in start-up, a stop with 10 us after, VDD ramps: runts, mid-rail; CLK or ENQ above 10% in the ramps | 0, 0; 0 | 0, 0; 0 | 0, 0; 0 |

Waits are from EN's fall to the last edge of CLK or ENQ, in periods; every run stopped with CLK low.
The edge between stopping now and a period later lies 0.40 ns before PHB's fall at tt. A scratch deck
(not in CI) bisected EN's fall onto it in 12 runs, to -0.4043 and -0.4028 ns: the master node em sat
near mid-rail for about 2 ns and the slave node es rose to 1.1 V or 0.87 V before the flop resolved;
ENQ then fell 0.5 ns later than usual in one run and did not move in the other, with no sample between
10% and 90% of VDD outside its edge in either. The mode deck no longer holds EN's fall and its first
finding run: it takes 73 s at tt instead of 232 s. The supply current after a stop is not at leakage;
that is a separate failure (doc/notes/stop-supply-comp-bias.md).

osc and startup at tt, before (commit 115a678) and after the change: td_h_ns 10.566 and 10.568, td_l_ns
10.911 and 10.911, duty500 49.929% and 49.929%, duty250 49.932% and 49.932%, idd500 119.01 and 119.03 uA;
t500_us 3.855 and 3.836, t250_us 7.355 and 7.336 (start-up 19 ns sooner, not traced further).
