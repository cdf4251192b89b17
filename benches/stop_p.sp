* stop_p: EN toggled during start-up; a stop followed by 10 us with EN low, for the supply current then;
* VDD ramped from 0 with EN low over 10 us, 1 us and 100 us (F11)
.include $ROOT/spice/aldtri.spice
.include $ROOT/benches/stop_drive.inc
.save v(clk) v(en) v(vdd) v(tri) v(xdut.enq) v(xdut.vh) v(xdut.phb) i(vdd)
.control
* the saves as a list too, given again after stop_find.ctl's 'delete all'
set saves = ( v(clk) v(en) v(vdd) v(tri) v(xdut.enq) v(xdut.vh) v(xdut.phb) i(vdd) )
.endc
.include $ROOT/benches/stop_find.ctl
.control
* EN low from 0.6 to 1 us, inside the first charge phase (not taken), then low again from 0.3 us before
* the first top turn to 0.5 us after the first bottom turn: a stop there, and a start from rest
let ton = $tpf + 0.5e-6
let toff = $ttop - 0.3e-6
let tend = ton + $ttop + 1.2 * $per
alterparam off1 = 0.6u
alterparam on1 = 1u
alterparam off2 = $&toff
alterparam on2 = $&ton
reset
tran 2n $&tend 0 5n uic
wrdata toggle.dat v(clk) v(xdut.enq) v(en)
* EN falls in the middle of the first discharge phase; the stop at the first bottom turn, then 10 us
let toff = $ttop + 0.25 * $per - 2.5e-9
let tend = $tpf + 10.5e-6
alterparam off1 = $&toff
alterparam on1 = 201u
alterparam off2 = 202u
alterparam on2 = 203u
reset
tran 2n $&tend 0 5n uic
wrdata idle.dat v(clk) v(xdut.enq) v(en) i(vdd)
* VDD from 0 to its level over 10 us, EN low throughout
alterparam en_on = 150u
alterparam off1 = 200u
alterparam ramp = 1
reset
tran 2n 20u 0 5n uic
wrdata ramp.dat v(clk) v(xdut.enq) v(en) i(vdd) v(vdd)
* over 1 us and over 100 us (over 1 ms, a tt run stopped with "timestep too small" at the ladder's tap th0)
alterparam tramp = 1u
reset
tran 2n 3u 0 5n uic
wrdata ramp_fast.dat v(clk) v(xdut.enq) v(en) i(vdd) v(vdd)
alterparam tramp = 100u
reset
tran 10n 110u 0 100n uic
wrdata ramp_slow.dat v(clk) v(xdut.enq) v(en) i(vdd) v(vdd)
echo "stop_runs 0"
.endc
.end
