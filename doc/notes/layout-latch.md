# latch layout: failures met while drawing

Checked with `signoff run build/scratch/h3.toml -j 1 --only drc,lvs` (a scratch configuration of the four
cells latch, trim_dec, ls_up and ls_down). LVS matched from the first drawing; two DRC rules did not.

## NW.e1: the ntap strip too near the NWell's edge

**What failed.** One NW.e1 error (NWell enclosure of an NWell tie inside ThickGateOx at least 0.62 um).

**Cause.** The NWell and the ThickGateOx box ended 0.5 um above the ntap strip; inside ThickGateOx the
rule asks for 0.62 um.

**Fix.** Both boxes end 1.0 um above the strip (the wells loop of layout/rows.py, which the latch,
trim_dec, ls_up and ls_down share).

## M4.d: the caps' Metal5 vias leave a Metal4 pad under the minimum area

**What failed.** Two M4.d errors (Metal4 area at least 0.144 um2), at the vias that take the bottom
plates of CPE and CPU (enqb, es) from their Metal3 tracks up to Metal5.

**Cause.** The kit's via_stack from Metal3 to Metal5 with one via draws a Metal4 pad of about 0.29 x
0.31 um (0.09 um2).

**Fix.** A 0.5 x 0.5 um Metal4 patch over each such via.

## es ran the length of the cell

**What was seen.** With the caps CPE and CPU east of the rows, es (the ENQ flop's node that CPU lifts at
power-up, F11) carried 30.0 fF of wiring (Magic, parasitics "c"), 5.3 fF of it to VSS, against the
schematic's 20 fF estimate: its track ran from the ENQ flop at the west end to CPU at the east end.

**Fix.** The caps west of the rows, beside the ENQ flop: es 17.7 fF (4.0 fF to VSS); enqb, which reaches
the RS latch in the middle of the rows as well, 26.6 fF against 23.6 fF; the cell 3,174 um2 against
3,280 um2.
