* turns: the turning points at 500 kHz and mid-scale code 16, one run: the short bench that the planted
* faults rerun at every corner (the spike bench, at the shipped code, holds the specification's rows)
* post_spike.py --khz 500 reads spike500.dat (time v(tri) v(xdut.phb)), kept from 8 us on (settled).
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.save v(tri) v(xdut.phb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
tran 1n 18u 8u 2n uic
wrdata spike500.dat v(tri) v(xdut.phb)
.endc
.end
