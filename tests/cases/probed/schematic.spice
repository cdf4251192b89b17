* Test input of tests/test_meas.py: a core as xschem writes it (names as drawn, nets upper case)
.subckt core VDD VSS PG VCP NP
XMPU PX1 PG VDD VDD sg13_hv_pmos w=36u l=2u ng=6 m=1
XMPUC NP VCP PX1 VDD sg13_hv_pmos w=36u l=0.5u ng=6 m=1
.ends
.subckt other VDD VSS
XMPUC NQ VCP PX1 VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
