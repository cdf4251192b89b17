* model: the whole circuit at the model's code, both ranges
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.control
set num_threads=1
* TRI at the run's own time points, for the transistor triangle's PWM stage (F16); the saves as a list,
* since benches/edges.ctl's 'delete all' removes them too
set saves = ( v(clk) v(tri) v(vdd) )
save $saves
set wr_singlescale
set wr_vecnames
option numdgt=15
let vg = @vdd[dc]
set tvdd = "$&vg"
set trimcode = 16
set edgewho = model
* each range to CLK's fourth rising edge, as osc measures code 16: f over the 2 periods from the second
* edge, and the last whole period of TRI (benches/edges.ctl)
set tp = 2e-6
set edgeon = 1
set nedge = 4
set tm = 200e-9
set tlast = 16e-6
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 2n 100u 0 10n uic
.endc
.include $ROOT/benches/edges.ctl
.control
wrdata whole500.dat v(clk) v(tri)
let vdd_v = v(vdd)[length(v(vdd))-1]
print vdd_v
alterparam rng = 0
reset
set tp = 4e-6
set tlast = 32e-6
delete all
save $saves
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 2n 200u 0 10n uic
.endc
.include $ROOT/benches/edges.ctl
.control
wrdata whole250.dat v(clk) v(tri)
.endc
.end
