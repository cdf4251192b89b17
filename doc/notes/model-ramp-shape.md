# core: the rising ramp slows by 1% across its span, and the model did not see it

**What failed.** Design review F16: a naturally sampled PWM stage driven by one settled period of the
transistor triangle (whole circuit, core extracted, other leaves schematic), repeated over 20 ms, reads
-65.1 dB at tt against the model's -78.4 dB. The model bench now makes that figure itself (thd_tri, below).
The rising ramp's slope falls by 0.5 to 1.3% from 25% to 75% of the swing at every corner and
range (bow_up500_pct, bow_up250_pct of the model bench below); the falling ramp's magnitude changes by
-0.1 to +0.9% over the same span. The model's block runs hold TRI at fixed levels, where I_up is flat
(-0.6 nA/V at tt, under 0.01% over the swing) and I_dn rises 0.4% (25 nA/V).

**Probe.** A scratch copy of the model bench's whole-circuit deck (benches/model/whole.sp, tt, code 16,
both ranges) used the extracted core (build/extracted/core_sim.spice) with a 0 V source in series with
each device that touches TRI: the P and N main switches, both halves of the bank's gate and the hold. A
copy of the top did the same for the TRI input of each comparator. The copies and their waveforms stayed
outside the project tree. Figures are from the last settled period, between 20% and 80% of the swing:

| 500 kHz, rising ramp | at 20% | at 80% |
|---|---|---|
| TRI's slope | 1.6551 V/us | 1.6363 V/us (-1.14%) |
| current of the P main switch into TRI | 10225 nA | 10112 nA (-1.11%) |
| NP's rise for each volt of TRI | 0.065 | 0.945 |
| TRI's own capacitance, the switch's current less every probed load, over the slope | 6119.2 fF | 6119.1 fF |
| both comparators' input capacitance | 42.1 fF | 44.3 fF |
| the bank's gate (off), at TRI | 14.8 fF | 15.0 fF |

The switch's current is I0 - C dNP/dt to 0.5 nA rms over the ramp, with I0 = 10234 nA and C = 78 fF. That
I0 is the block runs' I_up (10.234 uA) to the nA, so the cascode's current is as flat as the holds show.
The comparators move less than 0.03% of the current and the capacitance of TRI does not move. On the falling
ramp the N switch does the same, more weakly: NN falls 0.78 of TRI's fall at 80% and 0.97 at 20%, with
about 120 fF, and I_dn into TRI is 0.4% larger at the top. At 250 kHz the P switch loses 0.56% (half the
slope, the same 78 fF). The bank, joined through its transmission gate, adds the rest. Its capacitance
as TRI sees it grows from 6199 fF at 20% of the swing to 6263 fF at 50% and stays there, as the gate's
p device (40/0.45, gate at VSS) turns on and its channel joins the bank.

**Cause.** The steering switches are single devices at the ends of the swing where they are weakest. The P
main switch (2/0.45, gate at VSS, body at VDD) sees only TRI as its gate drive. Near the bottom of the
swing it runs saturated, its source node NP held at its Vsg for I_up (1.58 V at tt, 500 kHz, while TRI
climbs from 0.9 to 1.2 V), so NP stands still while TRI rises. From about 1.4 V up it enters triode and NP
follows TRI. NP carries 78 fF: the I_up cascode's drain
junction, its gate-drain overlap to VCP and the wiring. The current it takes from I_up grows from nothing
to 78 fF x 1.65 V/us = 0.13 uA along the ramp, and so I_up into TRI falls. The N main switch does the same
with NN near the top, with more overdrive and so a smaller effect. In a hold dV/dt is zero and neither node
takes any current, so the block runs see flat currents. At 250 kHz the slope is half and so is the switches'
share, and the bank gate's channel adds about 1% in the lower half of the ramp.

**What fixes it (the mend toward -80 dB, a later step).** This is not a wrong size or connection: the
single-device switch is the plan's, and the bank gate is sized as its comment says (about 100 Ohm). The mend needs a switch whose source node follows
TRI one for one across the swing. A what-if in the same scratch probe deck (tt, code 16; four added
devices without extracted wiring, and with the spike and turn rows not run) put a complementary device
beside each steering switch: an n 2/0.45 at PH beside the P main, an n at PHB beside the P aux, and a p at
PH and PHB beside the N main and N aux. NP then rose 1.01 to 1.06 of TRI across the ramp. The P switch's
current fell 0.16% instead of 1.11%, and thd_tri went from -65.1 to -81.6 dB at 500 kHz and from -65.8 to
-73.1 dB at 250 kHz, where the bank gate's channel is left. The mend has to keep the complementary
auxiliary pair's charge balance at the turns (spike, turn, dump rows) with the added devices drawn. It
also has to keep their channel charge, or a bank gate whose capacitance stays constant along the ramp, off
the 250 kHz ramp.

**The model.** Its ramp currents, I(V) = I0 + G (V - VMID), now take G by range and ramp from the whole
circuit's settled period, and take I0 and C from the block runs as before. The bench fits the line of
each ramp as a half-scale tone samples it: the first and second harmonic terms of the ramp's time against
its level (benches/meas/pwm_spectrum.py, ramp_shape). The model therefore carries the stage's second
harmonic, and what a line cannot carry is left in the third and up. A least-squares line through the slope
over 20-80% of the swing was tried first. It missed slow_cold at 500 kHz by 4.6 dB: there the two ramps'
bows nearly cancel in the second harmonic, and a line weighted evenly across the swing does not weigh the
levels where the tone spends its time. Model bench runs of this change (`signoff sim signoff/aldtri.toml
model --corner C`, model and whole circuit with the core extracted):

| corner | thd500_db model / TRI | thd250_db model / TRI | thd_gap_db | f500_err_pct | f250_err_pct |
|---|---|---|---|---|---|
| tt | -65.66 / -65.06 | -66.78 / -65.77 | 1.01 | -0.178 | -0.142 |
| slow_cold | -71.26 / -69.69 | -61.82 / -61.08 | 1.58 | -0.281 | -0.225 |
| fast_hot | -69.19 / -68.30 | -72.60 / -71.59 | 1.01 | -0.085 | -0.174 |

A quadratic term was not added, since the line leaves a gap of at most 1.6 dB against the 3 dB of
thd_agree. The transistor triangle's THD is summed from TRI as the whole run saves it, at the run's own
time points (10 ns at most on the ramps), joined by straight lines. Keeping only every other point moves
it by 0.01 dB at tt, so the run's length and step stay as they were.
Saving TRI costs the run nothing that shows: the old and new whole-circuit decks, run side by side at tt,
took 206 s and 203 s. Solving the edges and the fit takes 1.1 s a corner.
