wrdata format: what tests/test_meas.py expects ngspice to write for the post scripts
* a 0 to 3.3 V pulse (1 us delay, 5 ns edges, 2 us high) into 1 kOhm and 1 pF (tau 1 ns)
V1 in 0 PULSE(0 3.3 1u 5n 5n 2u 4u)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10n 5u
wrdata wr.dat time v(in) V(OUT)
.endc
.end
