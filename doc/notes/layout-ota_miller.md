# ota_miller layout: failures met while drawing

## nz open between RZ and XCC

**What failed.** LVS: 14 nets in the layout, 13 in the schematic; nz split into an rppd end and the
cmim's bottom plate. DRC M5.b (Metal5 notch) at RZ's upper head.

**Cause.** The Metal5 strap from the bottom plate stopped 0.5 um under RZ's via stack, whose Metal5 pad
reaches only 0.31 um down: a 0.19 um gap.

**Fix.** The strap starts inside the pad.

## v2i bench: M6 and M7 not found in the extracted cell

**What failed.** `signoff sim CONFIG v2i` with ota_miller extracted: pm133_deg and pm205_deg were printed,
but the run counted as failed and every row reported "not measured": ngspice stopped at
`@n.xo1.xm6.nsg13_hv_pmos[vds]` (no such device), and gate_swing_margin133_v was empty.

**Cause.** The deck reads M6's and M7's operating point by their schematic names. Magic names the devices
X0, X1, ...; the reduced netlist keeps the first finger's name (M6 is X5, M7 is X1 in the present drawing),
and the names move whenever the drawing does.

**Fix.** Not made (the bench and layout/sim_netlist.py are not the layout's). The figures of the drawn
cell were taken with a scratch copy of the deck with the names replaced. A lasting fix is for
sim_netlist.py to give each merged device its schematic name (the one with the same model, nets, l and
summed w), or for the deck to read M6's margin from node voltages.
