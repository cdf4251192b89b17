* turns: the turning points at 500 kHz and mid-scale code 16, one run: the short bench that the planted
* faults rerun at every corner (the spike bench, at the shipped code, holds the specification's rows)
* post_spike.py --khz 500 reads spike500.dat (time v(tri) v(xdut.phb)), a run with a 2 ns largest step to
* 0.6 of a period past CLK's third rising edge (benches/edges.ctl), judged from the second edge (echoed as
* 'spike_from 500 T').
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.control
set num_threads=1
* the saves as a list: a 'delete all' (of the stops in benches/*.ctl) removes them too, and each
* delete is followed by 'save $saves'
set saves = ( v(tri) v(xdut.phb) v(clk) v(vdd) )
save $saves
set wr_singlescale
set wr_vecnames
option numdgt=15
let vg = @vdd[dc]
set tvdd = "$&vg"
set tp = 2e-6
set trimcode = 16
set edgeon = 1
set nedge = 3
set tm = 200e-9
set tlast = 16e-6
set edgewho = turns
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 1n 100u 0 2n uic
.endc
.include $ROOT/benches/edges.ctl
.control
* on to 0.6 of a period past the third edge: the bottom turn half a period after it closes the top turn
* before it, the last turn judged
delete all
save $saves
let tx = s2 + 0.6*$per
stop when time > $&tx
resume
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tr2 when v(clk)=$&vmid td=$tm rise=2
echo "spike_from 500 $&tr2"
wrdata spike500.dat v(tri) v(xdut.phb)
.endc
.end
