* Test input of tests/test_netlist.py: a core as Magic extracts it, written for the test: two fingers of
* one PMOS (the second turned round), a dummy MOS and a dummy cmim, a lone NMOS, an NMOS held off across
* the rails (not a dummy), a cap and a resistor
.subckt core VDD VSS PG NP TRI
X0 px1 PG VDD VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=6u l=2u pre_layout=0
X1 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=9n ps=3m w=7u l=0.5u pre_layout=0
X2 VDD PG px1 VDD sg13_hv_pmos ad=3p pd=12u as=1.5p ps=6u
+ w=6u l=2u pre_layout=0
X3 VSS VSS cap_cmim l=10u w=10u
X4 TRI VSS cap_cmim l=10u w=10u
X5 NP TRI VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u pre_layout=0
X6 px1 PG VDD VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=6u l=0.5u pre_layout=0
X7 net_1 TRI VSS rppd l=21u w=2u b=0
X8 VDD VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
Cw0 TRI PG 1.5e-16
.ends core
Rfloat0 net_1 0 1e15
