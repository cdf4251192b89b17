* Test input of tests/test_meas.py: resistors in place of the kit's hv MOS of the bench loads
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
R1 d s 100k
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
R1 d s 100k
.ends
