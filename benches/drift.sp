* drift: |f/f(3.3 V, 27 C) - 1| at one point of the row's supply and temperature grid, one fixed code, both
* ranges. signoff sets the grid point's {vdd} and temperature; the reference (3.3 V, 27 C, same process and
* passives) runs in this deck: 'alterparam vdd', then 'reset', then 'option temp' (reset restores the
* netlist's temperature, so the option comes after it). The fixed code is the one this corner ships with:
* benches/pretrim.ctl, from a code-16 run at the reference point.
* f: 4 whole CLK periods after settling (8 us at 500 kHz, 10 us at 250 kHz), by meas.
.include $ROOT/spice/aldtri.spice
.param rng=1 tb4=1 tb3=0 tb2=0 tb1=0 tb0=0 en_on=100n
.include $ROOT/benches/top_drive.inc
.save v(clk) v(vdd)
.control
set num_threads=1
* the grid point, as signoff set it
set tg = $temp
let vg = @vdd[dc]
set vgs = "$&vg"
* ---- 500 kHz: reference at code 16, for the code
alterparam vdd = 3.3
reset
option temp = 27
tran 2n 23u 0 10n uic
meas tran ta when v(clk)=1.65 td=8u rise=1
meas tran tb when v(clk)=1.65 td=8u rise=5
let fnom = 500e3
let ptrim = (tb-ta)/4
.endc
.include $ROOT/benches/pretrim.ctl
.control
set c500 = "$code"
option temp = 27
* ---- 500 kHz: reference at that code
tran 2n 22u 0 10n uic
meas tran ta when v(clk)=1.65 td=8u rise=1
meas tran tb when v(clk)=1.65 td=8u rise=5
let pref = (tb-ta)/4
set pref500 = "$&pref"
* ---- 500 kHz: the grid point at that code
alterparam vdd = $vgs
reset
option temp = $tg
tran 2n 22u 0 10n uic
let vmid = 0.5*v(vdd)[0]
meas tran ta when v(clk)=$&vmid td=8u rise=1
meas tran tb when v(clk)=$&vmid td=8u rise=5
let drift500_pct = 100*abs($pref500/((tb-ta)/4) - 1)
print drift500_pct
* ---- 250 kHz: reference at code 16, for the code
alterparam rng = 0
alterparam tb4 = 1
alterparam tb3 = 0
alterparam tb2 = 0
alterparam tb1 = 0
alterparam tb0 = 0
alterparam vdd = 3.3
reset
option temp = 27
tran 2n 40u 0 10n uic
meas tran ta when v(clk)=1.65 td=10u rise=1
meas tran tb when v(clk)=1.65 td=10u rise=5
let fnom = 250e3
let ptrim = (tb-ta)/4
.endc
.include $ROOT/benches/pretrim.ctl
.control
set c250 = "$code"
option temp = 27
* ---- 250 kHz: reference at that code
tran 2n 34u 0 10n uic
meas tran ta when v(clk)=1.65 td=10u rise=1
meas tran tb when v(clk)=1.65 td=10u rise=5
let pref = (tb-ta)/4
set pref250 = "$&pref"
* ---- 250 kHz: the grid point at that code
alterparam vdd = $vgs
reset
option temp = $tg
tran 2n 34u 0 10n uic
let vmid = 0.5*v(vdd)[0]
meas tran ta when v(clk)=$&vmid td=10u rise=1
meas tran tb when v(clk)=$&vmid td=10u rise=5
let drift250_pct = 100*abs($pref250/((tb-ta)/4) - 1)
print drift250_pct
echo "code500 = $c500"
echo "code250 = $c250"
.endc
.end
