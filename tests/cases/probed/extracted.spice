* Test input of tests/test_meas.py: the same core as an extraction writes it (renumbered, one device a
* finger, a continuation line, inner nets lower case)
.subckt core VDD VSS PG VCP NP
X0 VDD VDD VDD VDD sg13_hv_pmos w=6u l=2u
X1 px1 PG VDD VDD sg13_hv_pmos ad=2.04p pd=12.68u
+ as=2.04p ps=12.68u w=6u l=2u
X7 NP VCP px1 VDD sg13_hv_pmos w=6u l=0.5u
X8 NP VCP px1 VDD sg13_hv_pmos w=6u l=0.5u
C3 NP VSS 1.2f
.ends
