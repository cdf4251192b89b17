* drift: |f/f(3.3 V, 27 C) - 1| at one point of the row's supply and temperature grid, both ranges, at the
* shipped code, and its sign (shiftNNN_pct, for the datasheet's curve). signoff sets the grid point's {vdd}
* and temperature; the trim search runs at 3.3 V, 27 C of the same process and passives in this deck and
* gives the reference, the period at the code (benches/shipcode.ctl: 'alterparam vdd', then 'reset', then
* 'option temp', since reset restores the netlist's temperature). f at the grid point: 2 whole CLK periods
* after settling (5 us at 500 kHz, 7 us at 250 kHz), by meas.
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.save v(clk) v(vdd)
.control
set num_threads=1
* ---- 500 kHz: the shipped code
set fnom = 500e3
.endc
.include $ROOT/benches/shipcode.ctl
.control
set c500 = "$code"
set pref500 = $pcode
* ---- 500 kHz: the grid point at that code
tran 2n 12.2u 0 10n uic
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ta when v(clk)=$&vmid td=5u rise=1
meas tran tb when v(clk)=$&vmid td=5u rise=3
let shift500_pct = 100*($pref500/((tb-ta)/2) - 1)
let drift500_pct = abs(shift500_pct)
print drift500_pct shift500_pct
* ---- 250 kHz: the shipped code
alterparam rng = 0
set fnom = 250e3
.endc
.include $ROOT/benches/shipcode.ctl
.control
set c250 = "$code"
set pref250 = $pcode
* ---- 250 kHz: the grid point at that code
tran 2n 21.4u 0 10n uic
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ta when v(clk)=$&vmid td=7u rise=1
meas tran tb when v(clk)=$&vmid td=7u rise=3
let shift250_pct = 100*($pref250/((tb-ta)/2) - 1)
let drift250_pct = abs(shift250_pct)
print drift250_pct shift250_pct
echo "code500 = $c500"
echo "code250 = $c250"
.endc
.end
