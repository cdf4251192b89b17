# comp_n layout: failures met while drawing

Runs: `signoff run build/scratch/h2.toml -j 1 --only drc,lvs`, then `signoff sim build/scratch/h2.toml comp
--corner tt` (benches/blocks/comp.sp) with comp_n and comp_p extracted (Magic, parasitics "c") and the latch
on its schematic. Wire capacitances are summed per pair of nets from build/extracted/comp_n.spice.

## o1 shorted to EN

**What failed.** LVS: 12 nets in the layout, 13 in the schematic; o1's devices on port EN.

**Cause.** The NMOS row's upper channel took two more nets (a and o1, the pair's drains) than the tracks
that the PMOS row's lower channel was placed above, so the top tracks of one lay on the other's.

**Fix.** Both channels list every net they take, and the script fails when two channels overlap, as
layout/core.py does.

## First cut 5 ns slow

**What failed.** td_n_ns 13.08 at tt on the extracted cell, against 8.13 ns on the schematic with its
20 fF wire estimates (row comp_n_delay: at most 13 ns). o1 carried 32.6 fF of wiring, 9.4 fF of it to o2
and 13.5 fF to a; a carried 43 fF.

**Cause.** The tracks were in the order of first use, so o1, o2 and a lay side by side, and every net
that had tracks in two channels ran the length of the cell to a field of trunks east of the rows. o1 to
o2 spans the inverting second stage, and that coupling is multiplied by its gain.

**Fix.** Quiet tracks (rails, IB, tail, EN, enb) between the moving ones; each trunk at the middle of
its net's pins; the PMOS load placed over the input pair, the second stage west of it towards its sinks
and the inverters east over theirs. o1 now carries 10.7 fF (1.9 fF to o2), a 9.5 fF, o2 20.2 fF, and
td_n_ns is 7.78 at tt, 8.07 at slow_cold and 7.67 at fast_hot.
