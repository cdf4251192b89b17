* drift: |f/f(3.3 V, 27 C) - 1| at one point of the row's supply and temperature grid, both ranges, at the
* shipped code (benches/trim_table.inc), and its sign (shiftNNN_pct, for the datasheet's curve). signoff
* sets the grid point's {vdd} and temperature; the reference, the period at that code at 3.3 V and 27 C of
* the same process and passives, runs in this deck (benches/reference.ctl). f at the grid point: the CLK
* period from the run's second rising edge to its third (benches/edges.ctl), by meas, as the reference's.
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.include $ROOT/benches/trim_table.inc
.control
set num_threads=1
* the saves as a list: a 'delete all' (of the stops in benches/*.ctl) removes them too, and each
* delete is followed by 'save $saves'
set saves = ( v(clk) v(vdd) )
save $saves
* ---- 500 kHz: the shipped code and its reference
set fnom = 500e3
.endc
.include $ROOT/benches/shipped.ctl
.include $ROOT/benches/reference.ctl
.control
set c500 = "$code"
set pref500 = $pcode
* ---- 500 kHz: the grid point at that code
set tvdd = $vgs
let tl = 10*$tp
set tlast = "$&tl"
set edgeon = 1
set nedge = 3
set tm = 200e-9
set edgewho = drift
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 2n 100u 0 10n uic
.endc
.include $ROOT/benches/edges.ctl
.control
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ta when v(clk)=$&vmid td=$tm rise=2
meas tran tb when v(clk)=$&vmid td=$tm rise=3
let shift500_pct = 100*($pref500/(tb-ta) - 1)
let drift500_pct = abs(shift500_pct)
print drift500_pct shift500_pct
* ---- 250 kHz: the shipped code and its reference
alterparam rng = 0
set fnom = 250e3
.endc
.include $ROOT/benches/shipped.ctl
.include $ROOT/benches/reference.ctl
.control
set c250 = "$code"
set pref250 = $pcode
* ---- 250 kHz: the grid point at that code
set tvdd = $vgs
let tl = 10*$tp
set tlast = "$&tl"
set edgeon = 1
set nedge = 3
set tm = 200e-9
set edgewho = drift
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 2n 200u 0 10n uic
.endc
.include $ROOT/benches/edges.ctl
.control
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ta when v(clk)=$&vmid td=$tm rise=2
meas tran tb when v(clk)=$&vmid td=$tm rise=3
let shift250_pct = 100*($pref250/(tb-ta) - 1)
let drift250_pct = abs(shift250_pct)
print drift250_pct shift250_pct
echo "code500 = $c500"
echo "code250 = $c250"
.endc
.end
