* supply_fa: VDDL falling while the IP runs, through half its level 100 ns before the first top turn and in
.include $ROOT/spice/aldtri.spice
.include $ROOT/spice/aldtri_ip.spice
.include $ROOT/benches/supply_drive.inc
.save v(clk) v(tri) v(vdd) v(vddl) v(xdut.en) v(xdut.xtop.enq) v(xdut.xtop.vh) v(xdut.xtop.phb) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* the saves as a list too, given again after the find run's 'delete all'
set saves = ( v(clk) v(tri) v(vdd) v(vddl) v(xdut.en) v(xdut.xtop.enq) v(xdut.xtop.vh) v(xdut.xtop.phb) i(vdd) )
* running from rest: the first top and bottom turns, and the period as twice the first discharge phase;
* on the way, at TRI through vsnap (benches/supply_drive.inc), the node voltages for the restarts of the
* fall runs (benches/restart.ctl)
stop when v(tri) > $&vsnap
tran 2n 4u 0 5n uic
let tsnap = time[length(time)-1]
set tsnap = "$&tsnap"
wrnodev snap.ic
delete all
save $saves
resume
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ttop when v(tri)=v(xdut.xtop.vh) td=0.5u rise=1
meas tran tbot when v(xdut.xtop.phb)=vmid td=ttop fall=1
let per = 2*(tbot - ttop)
let t1 = ttop - 100e-9
let t2 = ttop + 0.25*per
set t1 = "$&t1"
set t2 = "$&t2"
set per = "$&per"
wrdata find.dat v(clk) v(xdut.xtop.enq) v(xdut.en) v(vddl)
echo "supply_find top $&ttop bottom $&tbot period $&per"
rusage time
echo "supply_restart $&tsnap"
.endc
.include $ROOT/benches/restart.ctl
.control
* each run ends 2.2 us, and more than a period, past the latest stop that the rows allow (1.1 periods),
* restarted at tsnap, its time counted from there
let toff = $t1 - 0.5e-6
let tend = $t1 + 1.3*$per + 2.2e-6 - $tsnap
alterparam loff = $&toff
reset
tran 2n $&tend 0 5n
wrdata fall_top.dat v(clk) v(xdut.xtop.enq) v(xdut.en) v(vddl) i(vdd)
rusage time
let toff = $t2 - 0.5e-6
let tend = $t2 + 1.3*$per + 2.2e-6 - $tsnap
alterparam loff = $&toff
reset
tran 2n $&tend 0 5n
wrdata fall_dis.dat v(clk) v(xdut.xtop.enq) v(xdut.en) v(vddl) i(vdd)
rusage time
echo "supply_falls 2"
.endc
.end
