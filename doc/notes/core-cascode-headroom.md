# core: the I_up and I_dn cascodes left saturation at 2.7 V and 105 C (F14)

**What failed.** Spike bench at 2.7 V and 105 C (`signoff sim signoff/aldtri.toml spike --corner C --at
vdd=2.7 --at temp=105`, schematic, before this change): casc500_margin_mv -141 mV at fast_hot devices and
passives (code 4) and -159 mV at slow_cold's (code 31); casc250 -140 and -159 mV. The mirror devices
themselves kept +14 to +90 mV; the cascodes MPUC and MNDC went to about zero Vds. The three corners at their
own points read +6 mV or more.

**Cause.** Two things, both at the turns. (1) PHB leads PH, so at the top turn both P switches are off for
about 0.7 ns and NP floats: I_up and the channel charge of MPS lift it from TRI + 35 mV by 0.31 V (2.06 to
2.38 V at ff), into PX1. At the bottom turn NN falls the same way. With 36/0.5 and 14/0.5 cascodes NP and NN
have only the small junctions of those devices. (2) At 105 C the kit's vdss of the mirrors was 0.20 V (P,
36/2) and 0.21 V (N, 14/2), and of the cascodes 0.15 V: 0.35 V of the 0.66 V between VDD and the top of TRI
at 2.7 V, before NP moves.

**Fix.** The whole stack widened with its ratios kept, and the cascode biases re-centred:

| devices | was | now | why |
|---|---|---|---|
| MPM, MPU, MPN | 36/2, 6 fingers | 108/2, 18 fingers | vdss 0.16 V at 105 C |
| MPMC, MPUC, MPNC | 36/0.5 | 144/0.5, 24 fingers | vdss 0.135 V (the weak-inversion floor); 4x the junction on NP |
| MNM, MND | 14/2 | 70/2, 10 fingers | vdss 0.15 V at 105 C |
| MNMC, MNDC | 14/0.5 | 140/0.5, 20 fingers | vdss 0.135 V; 10x the junction on NN |
| MPB1/C, MPB2/C, MNB1/C, MNB2/C | | same ratios (1:3, 1:2, 0.3:1, 1:2) | bias currents unchanged |
| MPCB | 3/2 | 1/0.5 | at the cascodes' L and ~40x their current density, VDD - PX1 tracks the mirror's vdss: 0.18-0.31 V |
| MNCB | 0.8/2 | 0.5/0.5 | NX1 = 0.17-0.32 V, ~60 mV over the mirror's vdss at -40 C and at 105 C |
| MNCC, MPCC (new) | | 20/20, 2 fingers, gate caps on VCN and VCP | NN and NP jump by VDD/2 at each turn; through the wide cascodes' Cgd (~50 fF) they kicked VCN by 0.15 V at 3.6 V, and the master cascode MNMC left saturation (-12 mV, scratch run at fast_hot) |

RCP and RCN stay at 620 kOhm. An intermediate step (MPCB 2/0.5, MNCB 1/0.5) left the mirrors at +10 mV at
slow devices and 105 C, the cascodes at +130 mV; MNCB 0.4/0.5 or 0.6/1 raised the N mirror at -40 C but took
the master cascode MNMC to its edge at 105 C.

**Result.** Spike bench, schematic, least margin of MPU, MPUC, MND, MNDC over the measured cycles
(500 kHz / 250 kHz):

| point | before | after |
|---|---|---|
| fast_hot devices and passives, 2.7 V, 105 C | -141 / -140 mV | +97 / +99 mV |
| slow_cold devices and passives, 2.7 V, 105 C | -159 / -159 mV | +62 / +63 mV |
| tt, 2.7 V, 105 C | | +84 / +84 mV |
| tt (3.3 V, 27 C) | | +91 / +92 mV |
| slow_cold (2.7 V, -40 C) | +6.3 / +6.5 mV (README) | +44 / +45 mV |
| fast_hot (3.6 V, 105 C) | | +138 / +140 mV |

The spike rows stay at 1.3-3.3 mV at all these points. At the time of these runs the spike bench picked its code from a code-16 run at the
point it runs (benches/pretrim.ctl), so at 2.7 V and 105 C it measured codes 4 (ff) and 31 (ss), not the
codes the trim search ships at 3.3 V and 27 C (2 and 29); it now takes the search's code
(benches/trimsearch.ctl).

Other figures the change moved (osc bench, schematic): supply current at tt 119.0 to 120.7 uA (row 200 uA);
duty 50.02 / 49.98% at tt and 50.03 / 49.99% at fast_hot; range_ratio (stretch) at tt from -0.09% to -0.33%
(the osc deck at code 16 once more in a scratch copy with the old core), +0.05% at fast_hot: the larger NP and
NN swing more charge into TRI at each turn, a fixed time added to each half period, which lengthens the 500
kHz period more. At the crossings every cascode and spike row is met (doc/crossings.md).
