* Test input of tests/test_meas.py: an OTA as an extraction writes it, beside a core with a device on the
* same nets (the token must find the one in the cell it is given)
.subckt core VDD VSS OUT n2
X0 OUT n2 VDD VDD sg13_hv_pmos w=4u l=1u
.ends
.subckt ota_miller VDD VSS OUT n2 nbias
X1 OUT nbias VSS VSS sg13_hv_nmos w=2e-05 l=2u ng=10
X5 VDD n2 OUT VDD sg13_hv_pmos w=4e-05 l=1u ng=10
.ends
