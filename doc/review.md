# aldtri: the project's review table

The design review of the plan (its findings F1-F7) and what in this project shows each one closed, or why it
is still open. Figures are from the schematic (xschem netlists of the leaves, kit models, estimated wire
loads), from the runs named; the table in README.md holds the last whole run.

| id | finding | what shows it here | state |
|---|---|---|---|
| F1 | dump nodes had no holder; VH and VL were the only candidates | core: the dumps are rppd resistors of R5(mid)/2 (DP to VSS, DN to VDD), matched to R5, so DP = VDD/4 and DN = 3 VDD/4 while they carry the ramp current; VH and VL drive only comparator gates and the bank's hold. The latch makes PHB lead PH in both edges, so the pair whose dump lies at the far threshold breaks before it makes. `spike` prints the four turning-point rows, the least cascode \|Vds\| - \|Vdsat\| over a cycle (project rows cascode_saturation_500/250) and DN - VH, DP - VL at the turns (project rows dump_*) | spike rows met at all three corners (3.3 mV worst, schematic, CI run in README); cascode margin 6 mV at slow_cold; dumps within 0.17 V |
| F2 | the trim could not reach the stacked corners | core: a 32-tap rppd string, R(c) = 208.2k / 1.0142^c (span 1.55, half step 0.71%; centred after the first whole runs, doc/notes/core-trim-centre.md), taps switched to VSS by two series 20/0.45 NMOS (about 0.1% of R5 at 2.7 V) from a 2+3-bit predecode. `trim` (benches/meas/trim.py): codes 8 and 23, log-linear solve, chosen code and both neighbours; prints the codes and `clamped` | trim rows met at every corner (worst -0.68%, codes 16, 29, 2: about two codes spare at each end, doc/notes/core-trim-centre.md); the rows ask for the extracted core, which is not drawn yet (pending) |
| F3 | comparator delay and the peak-to-peak budget did not close | comparators at about 10 ns each (block bench, 9.2-11.3 ns over corners at nominal bias); the ladder's window is pre-compensated per range (d = 0.5% of VDD at 500 kHz, 0.25% at 250 kHz, selected by RANGE_Q). `osc` prints td_h_ns and td_l_ns (project rows delay_top_500, delay_bottom_500 at 15 ns) and the triangle rows at the corner's own code | triangle rows met (worst +0.49%); delays 10.6-12.3 ns |
| F4 | the bank equalled C0, not C0 plus the parasitic and delay term | core: C0 = 38 and CB = 39 units of one 10 x 10 um cmim array; the extra unit stands for the load, parasitics and the delay term (40 units read +1.19%). `osc` prints ratio_err_pct (stretch row range_ratio); the trim finds each range's code separately | ratio -0.23% worst (stretch row met); doc/notes/core-range-ratio.md |
| F5 | a range change landed late and stepped the triangle | latch: RANGE_Q is taken from RANGE at each rising PH (start of the charge phase); core: the bank switches break-before-make (cross-coupled NOR) and the bank is held at VL while off. `mode` prints runts and the TRI step for a range change and a trim change mid-ramp, with EN toggled mid-cycle (project rows mode_*) | trim step 3.2 mV met; range step 17.1 mV at fast_hot and EN runts missed, both pending (doc/notes/core-range-step.md, mode-en-runt.md) |
| F6 | the logic's only clock was the oscillator it controls | not built yet: the register block on the host's clock, its bench and the level shifters (signoff/pending: control-logic, level-shifters) | open |
| F7 | the benches implied about 150 whole-circuit transients | drift runs one grid point a deck with its reference in the same deck; frequency runs settle and measure 4 periods; the trim is a two-code solve with a check of the neighbours. `.ci/run` prints CI's wall time | 1179 s and 1346 s on 8 cores in the two CI runs of the README |

The second review's cases (issue 4) are in doc/design_review.rst.
