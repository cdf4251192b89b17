* stop_c: EN's fall (through VDD/2 at the source) swept across the first top turn in 1 ns steps, +2 to +6
* ns from TRI crossing VH; each run restarted before the top turn from the find
* run's state (benches/restart.ctl), the stop due at the next bottom turn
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
foreach dt 2 3 4 5 6
  let toff = $ttop + $dt * 1e-9 - 2.5e-9
  alterparam off1 = $&toff
  reset
  tran 2n $tend1r 0 5n
  wrdata stop_top{$dt}ns.dat v(clk) v(xdut.enq) v(en)
end
echo "stop_runs 5"
.endc
.end
