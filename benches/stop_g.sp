* stop_g: EN's fall (through VDD/2 at the source) in the middle of the first discharge phase, in the middle
* of the next charge phase, and just after the first bottom turn (20 ns after PHB falls), the latest sample,
* which waits a whole period
.include $ROOT/spice/aldtri.spice
.include $ROOT/benches/stop_drive.inc
.save v(clk) v(en) v(vdd) v(tri) v(xdut.enq) v(xdut.vh) v(xdut.phb)
.control
* the saves as a list too, given again after stop_find.ctl's 'delete all'
set saves = ( v(clk) v(en) v(vdd) v(tri) v(xdut.enq) v(xdut.vh) v(xdut.phb) )
.endc
.include $ROOT/benches/stop_find.ctl
.include $ROOT/benches/restart.ctl
.control
* mid discharge: the stop due at the first bottom turn
let toff = $ttop + 0.25 * $per - 2.5e-9
alterparam off1 = $&toff
reset
tran 2n $tend1r 0 5n
wrdata stop_middischarge.dat v(clk) v(xdut.enq) v(en)
* mid charge: the stop due at the second bottom turn
let toff = $tpf + 0.25 * $per - 2.5e-9
alterparam off1 = $&toff
reset
tran 2n $tend2r 0 5n
wrdata stop_midcharge.dat v(clk) v(xdut.enq) v(en)
* just after the first bottom turn: the stop due at the second
let toff = $tpf + 20e-9 - 2.5e-9
alterparam off1 = $&toff
reset
tran 2n $tend2r 0 5n
wrdata stop_afterbottom.dat v(clk) v(xdut.enq) v(en)
echo "stop_runs 3"
.endc
.end
