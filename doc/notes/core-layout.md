# core layout: failures met while drawing

Figures are from the extracted core (Magic, parasitics "c") that `signoff run signoff/core.toml
--only drc,lvs,pex` wrote to build/signoff/core/netlists/core.spice, summed per pair of nets.

## TRI coupled to CBT by 224 fF

**What failed.** First extraction: TRI to CBT 224 fF, TRI to VSS 99 fF. With the bank off (500 kHz)
CBT is held at VL, so the coupling loads TRI like 1.5 extra units of C0, about two trim codes, on top of
the parasitics that section 5 of the architecture expects (about 100 fF).

**Cause.** The cap array was a checkerboard, and each row's TRI and CBT lines (TopMetal2) ran across
the whole row, over the top plates of both nets.

**Attempts.**
1. The lines moved into the gaps between rows, TRI and CBT in turn, each top plate reaching its line
   through a TopMetal1 tab: TRI to CBT 102 fF at a 12 um column pitch, 77 fF at 14 um, and 50 fF at
   24 um, so that most of what was left came from the lines beside the other net's plates. TRI in all
   235 fF. The whole circuit at tt with this core ran at 478.2 kHz and 243.0 kHz at code 16, against
   498.4 and 249.4 kHz with the schematic core: three codes, and the range ratio 1.6% low (osc bench,
   `signoff sim CONFIG osc --corner tt --samples 0`, CONFIG a copy of signoff/aldtri.toml in build/
   with a [[cell]] core that has the layout and parasitics = "c": core extracted, the rest schematic).
2. Blocks instead of a checkerboard (the table CAP_ROWS in layout/core.py): each net is a few blocks of
   units, still point-symmetric about the centre; a block's top plates join on TopMetal1 bridges, and
   the blocks join on one TopMetal2 line in the gap under the array (TRI) or over it (CBT), which runs
   beside only the ring's dummy plates and one row.

**Fix.** Attempt 2: TRI to CBT 21 fF, TRI to VSS 107 fF (about 87 fF of it the units' own fringe, 2.3 fF
a unit from an extraction of one 10 x 10 um cmim), TRI 138 fF in all; CBT 160 fF in all. The same
whole-circuit run at tt: 486.5 kHz and 244.6 kHz at code 16 (2.4% and 1.9% under the schematic core),
the corner's codes 18 and 18 (16 and 16 with the schematic core), ratio_err_pct -0.57. What is left
is mostly the units' fringe.

After R5 was re-centred for the extracted core and the mirrors widened (the schematic merged from
main, drawn at the same array), the same kind of run at tt gave 495.9 kHz and 250.5 kHz at code 16,
codes 17 and 16, ratio_err_pct -1.00 (the range_ratio stretch row missed: the bank's own 160 fF joins
TRI only at 250 kHz); the trim bench at slow_cold chose codes 30 and 29 (f500_err_pct 0.69,
f250_err_pct 0.17, not clamped), and at fast_hot codes 2 and 2 (-0.56 and 0.61, not clamped). With
CK added and the logic's trunks moved (commit "the bank logic's nets on trunks over the logic"), the
osc run at tt gave 495.9 kHz and 249.0 kHz at code 16, codes 17 and 16, ratio_err_pct -0.41; the mode
run at tt gave runts 0, step_range_mv 6.04 and step_trim_mv 1.46 (core extracted, the rest schematic).

## PH and PHB beside the N switches' source

**What failed.** PH and PHB joined their tracks through trunks west of the rows, so their tracks ran
150 um along the NMOS row's channel next to NN (the N switches' common source): PHB to NN 23 fF, PH to
PHB 54 fF, PH 81 fF and PHB 101 fF in all.

**Fix.** PH and PHB got their own trunks beside the steered pairs and the tracks next to their rows,
with a rail track between them and the rest; NN leaves MNS and MNA upward with TRI. PHB to NN is now
0.1 fF, PH 13 fF and PHB 16 fF in all. With the wider mirrors of the merged schematic the rows grew,
and NP and NN ran beside the mirrors' mid nodes PX1 and NX1 (31 and 13 fF); their tracks now lie
between a rail and the bypassed cascode bias with an empty track on each side: NP 53 fF and NN 43 fF
in all, 9 and 8 fF of it to PX1 and NX1.

## CHD loaded by 359 fF

**What failed.** After CK (CBT over CHD, the kick that lowers the held bank as CHD falls) was drawn, CHD
carried 359 fF of wiring, 81 fF of it to CONB and 80 fF to RQB, nets that switch with it.

**Cause.** Every net with tracks in more than one channel had its trunk in the field west of the rows,
so the bank logic's nets, whose devices all sit at the east end of the rows, ran 280 um back and forth
in four channels side by side.

**Fix.** A net whose pins all lie east of the mirrors gets its trunk over the logic: CHD 102 fF, CON
94 fF, CONB 71 fF, and the core's wiring 3418 fF in all (4446 fF before).

## RANGE_Q shorted to TRI

**What failed.** LVS: "the ports RANGE_Q and TRI are shorted".

**Cause.** The channel above the NMOS row holds 22 tracks; the PMOS row's lower channel had been placed
as if it held 12, so the two channels' tracks lay on top of each other.

**Fix.** The PMOS row sits above room for 24 and 16 tracks, and the script stops with an error when two
channels overlap (or when two stubs or two trunks meet) instead of writing the GDS.

## The script failed and the build went on

**What failed.** A check in the script ended it with SystemExit, and `klayout -zz -r` returned 0 with the
old GDS in place, so make and DRC carried on with a stale layout.

**Fix.** The script raises RuntimeError, which makes klayout exit with 1.
