# ls_up layout: the two wells shorted

**What failed.** LVS: "the ports VDD and VDDL are shorted", and DRC NBL.b (nBuLay space under 1.5 um),
in the first drawing of ls_up (`signoff run build/scratch/h3.toml -j 1 --only drc,lvs`).

**Cause.** MIP's NWell (VDDL) and the NWell of MP1, MP2 and MOP (VDD) were drawn as two boxes that
touched: one slot (2.5 um) lay between MIP and MP1, and each box reaches 2 um past its devices, so the
two wells merged into one, and with them the two ntap strips' nets; the strips' nBuLay lay 1.44 um apart.

**Fix.** Two empty P slots between MIP and MP1 (over MN1 and MN2, which the N row needs in any case):
the wells are now 2.4 um apart, and DRC and LVS pass. No device changed size.
