* stop_f: EN's fall (through VDD/2 at the source) at 0, +1 and +2 ns from PHB falling at the first bottom
* turn, the edge where ENQ is taken: a stop there or one period later, at the second bottom turn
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
foreach dt 0 1 2
  let toff = $tpf + $dt * 1e-9 - 2.5e-9
  alterparam off1 = $&toff
  reset
  tran 2n $tend2r 0 5n
  wrdata stop_sample{$dt}ns.dat v(clk) v(xdut.enq) v(en)
end
echo "stop_runs 3"
.endc
.end
