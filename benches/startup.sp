* startup: EN step to the end of the first cycle within 1% of the settled period, both ranges, at the
* corner's own code (one log-linear step from a code-16 run, as in osc.sp). VDD stands from the start;
* EN rises at 2 us through 1 kOhm with a 5 ns edge, so the off state has settled. post_startup.py reads
* startup500.dat and startup250.dat (time v(en) v(clk)): t0 = EN through VDD/2, settled period = mean of
* the record's last 4 periods.
.include $ROOT/spice/aldtri.spice
.param rng=1 tb4=1 tb3=0 tb2=0 tb1=0 tb0=0 en_on=2u
.include $ROOT/benches/top_drive.inc
.save v(en) v(clk) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* ---- 500 kHz range, code 16, for the corner's code
tran 2n 23u 0 10n uic
let vmid = 0.5*v(vdd)[0]
meas tran ta when v(clk)=$&vmid td=8u rise=1
meas tran tb when v(clk)=$&vmid td=8u rise=5
let fnom = 500e3
let ptrim = (tb-ta)/4
.endc
.include $ROOT/benches/pretrim.ctl
.control
set c500 = "$code"
* ---- 500 kHz range: EN step at that code
tran 2n 32u 0 10n uic
wrdata startup500.dat v(en) v(clk)
* ---- 250 kHz range, code 16
alterparam rng = 0
alterparam tb4 = 1
alterparam tb3 = 0
alterparam tb2 = 0
alterparam tb1 = 0
alterparam tb0 = 0
reset
tran 2n 40u 0 10n uic
let vmid = 0.5*v(vdd)[0]
meas tran ta when v(clk)=$&vmid td=10u rise=1
meas tran tb when v(clk)=$&vmid td=10u rise=5
let fnom = 250e3
let ptrim = (tb-ta)/4
.endc
.include $ROOT/benches/pretrim.ctl
.control
set c250 = "$code"
* ---- 250 kHz range: EN step at that code
tran 2n 46u 0 10n uic
wrdata startup250.dat v(en) v(clk)
echo "code500 = $c500"
echo "code250 = $c250"
.endc
.end
