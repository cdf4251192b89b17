* model: the whole circuit at the model's code, both ranges
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
* TRI at the run's own time points, for the transistor triangle's PWM stage (F16)
.save v(clk) v(tri) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* settled after 5 us at 500 kHz and 7 us at 250 kHz, then 3.2 periods, as osc measures code 16
tran 2n 11.4u 0 10n uic
wrdata whole500.dat v(clk) v(tri)
let vdd_v = v(vdd)[length(v(vdd))-1]
print vdd_v
alterparam rng = 0
reset
tran 2n 19.8u 0 10n uic
wrdata whole250.dat v(clk) v(tri)
.endc
.end
