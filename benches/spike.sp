* spike: switch-charge deviation from the straight-line ramp at both turning points, both ranges, at the
* shipped code (benches/trim_table.inc: the trim search's code at 3.3 V and 27 C).
* post_spike.py reads spike500.dat and spike250.dat (time v(tri) v(xdut.phb)) and applies the
* definition as the second review corrected it (aldtri_meas.spike): split at the PHB crossing, incoming line before it, outgoing slope from
* the incoming line's value after it, worst within 5% of a half period. Run with a 2 ns largest step to
* 0.6 of a period past CLK's third rising edge (benches/edges.ctl); only the settled cycle is judged, from
* the second edge on, which the deck echoes as 'spike_from KHZ T' (every period from there repeats the
* settled one to a few ppm, doc/notes/ci-budget.md).
* Also printed (deck): the least saturation margin, |Vds| - |Vdsat| with Vdsat the kit model's own (PSP's
* vdss), of the I_up and I_dn cascodes and their mirror devices over the settled cycles; and the dumps:
* DN - VH at the top turn, DP - VL at the bottom turn (F1). The devices are named by their drain, gate and
* source nets between percent signs, since the extracted core renumbers them (benches/meas/run_probed.py).
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.include $ROOT/benches/trim_table.inc
.control
set num_threads=1
* the saves as a list: a 'delete all' (of the stops in benches/*.ctl) removes them too, and each
* delete is followed by 'save $saves'
set saves = ( v(tri) v(clk) v(xdut.phb) v(xdut.vh) v(xdut.vl) v(vdd) v(xdut.xcore.dn) v(xdut.xcore.dp) @n.xdut.xcore.%np:vcp:px1%.nsg13_hv_pmos[vds] @n.xdut.xcore.%np:vcp:px1%.nsg13_hv_pmos[vdss] @n.xdut.xcore.%px1:pg:vdd%.nsg13_hv_pmos[vds] @n.xdut.xcore.%px1:pg:vdd%.nsg13_hv_pmos[vdss] @n.xdut.xcore.%nn:vcn:nx1%.nsg13_hv_nmos[vds] @n.xdut.xcore.%nn:vcn:nx1%.nsg13_hv_nmos[vdss] @n.xdut.xcore.%nx1:ng:vss%.nsg13_hv_nmos[vds] @n.xdut.xcore.%nx1:ng:vss%.nsg13_hv_nmos[vdss] )
save $saves
set wr_singlescale
set wr_vecnames
option numdgt=15
* ---- 500 kHz range: the shipped code
set fnom = 500e3
.endc
.include $ROOT/benches/shipped.ctl
.control
set c500 = "$code"
alterparam code = $code
reset
* ---- 500 kHz range at that code, past the third rising CLK edge
let vg = @vdd[dc]
set tvdd = "$&vg"
set tp = 2e-6
set trimcode = $code
set edgeon = 1
set nedge = 3
set tm = 200e-9
set tlast = 16e-6
set edgewho = spike
delete all
save $saves
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 1n 100u 0 2n uic
.endc
.include $ROOT/benches/edges.ctl
.control
* on to 0.6 of a period past the third edge: the bottom turn half a period after it closes the top turn
* before it, the last turn judged
delete all
save $saves
let tx = s2 + 0.6*$per
stop when time > $&tx
resume
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tr2 when v(clk)=$&vmid td=$tm rise=2
echo "spike_from 500 $&tr2"
let tend = time[length(time)-1]
wrdata spike500.dat v(tri) v(xdut.phb)
let mpc = abs(@n.xdut.xcore.%np:vcp:px1%.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.%np:vcp:px1%.nsg13_hv_pmos[vdss])
let mpm = abs(@n.xdut.xcore.%px1:pg:vdd%.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.%px1:pg:vdd%.nsg13_hv_pmos[vdss])
let mnc = abs(@n.xdut.xcore.%nn:vcn:nx1%.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.%nn:vcn:nx1%.nsg13_hv_nmos[vdss])
let mnm = abs(@n.xdut.xcore.%nx1:ng:vss%.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.%nx1:ng:vss%.nsg13_hv_nmos[vdss])
meas tran mpc5 min mpc from=$&tr2 to=$&tend
meas tran mpm5 min mpm from=$&tr2 to=$&tend
meas tran mnc5 min mnc from=$&tr2 to=$&tend
meas tran mnm5 min mnm from=$&tr2 to=$&tend
let ddn = v(xdut.xcore.dn) - v(xdut.vh)
let ddp = v(xdut.xcore.dp) - v(xdut.vl)
meas tran dn5 find ddn when v(xdut.phb)=$&vmid td=$&tr2 rise=1
meas tran dp5 find ddp when v(xdut.phb)=$&vmid td=$&tr2 fall=1
let mp = (mpc5 + mpm5 - abs(mpc5 - mpm5))/2
let mn = (mnc5 + mnm5 - abs(mnc5 - mnm5))/2
let casc500_margin_mv = 1000*(mp + mn - abs(mp - mn))/2
let dump_dn500_mv = 1000*dn5
let dump_dp500_mv = 1000*dp5
print casc500_margin_mv dump_dn500_mv dump_dp500_mv
* ---- 250 kHz range: the shipped code
alterparam rng = 0
set fnom = 250e3
.endc
.include $ROOT/benches/shipped.ctl
.control
set c250 = "$code"
alterparam code = $code
reset
* ---- 250 kHz range at that code, past the third rising CLK edge
let vg = @vdd[dc]
set tvdd = "$&vg"
set tp = 4e-6
set trimcode = $code
set edgeon = 1
set nedge = 3
set tm = 200e-9
set tlast = 32e-6
set edgewho = spike
delete all
save $saves
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 1n 200u 0 2n uic
.endc
.include $ROOT/benches/edges.ctl
.control
* on to 0.6 of a period past the third edge: the bottom turn half a period after it closes the top turn
* before it, the last turn judged
delete all
save $saves
let tx = s2 + 0.6*$per
stop when time > $&tx
resume
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tr2 when v(clk)=$&vmid td=$tm rise=2
echo "spike_from 250 $&tr2"
let tend = time[length(time)-1]
wrdata spike250.dat v(tri) v(xdut.phb)
let mpc = abs(@n.xdut.xcore.%np:vcp:px1%.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.%np:vcp:px1%.nsg13_hv_pmos[vdss])
let mpm = abs(@n.xdut.xcore.%px1:pg:vdd%.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.%px1:pg:vdd%.nsg13_hv_pmos[vdss])
let mnc = abs(@n.xdut.xcore.%nn:vcn:nx1%.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.%nn:vcn:nx1%.nsg13_hv_nmos[vdss])
let mnm = abs(@n.xdut.xcore.%nx1:ng:vss%.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.%nx1:ng:vss%.nsg13_hv_nmos[vdss])
meas tran mpc2 min mpc from=$&tr2 to=$&tend
meas tran mpm2 min mpm from=$&tr2 to=$&tend
meas tran mnc2 min mnc from=$&tr2 to=$&tend
meas tran mnm2 min mnm from=$&tr2 to=$&tend
let ddn = v(xdut.xcore.dn) - v(xdut.vh)
let ddp = v(xdut.xcore.dp) - v(xdut.vl)
meas tran dn2 find ddn when v(xdut.phb)=$&vmid td=$&tr2 rise=1
meas tran dp2 find ddp when v(xdut.phb)=$&vmid td=$&tr2 fall=1
let mp = (mpc2 + mpm2 - abs(mpc2 - mpm2))/2
let mn = (mnc2 + mnm2 - abs(mnc2 - mnm2))/2
let casc250_margin_mv = 1000*(mp + mn - abs(mp - mn))/2
let dump_dn250_mv = 1000*dn2
let dump_dp250_mv = 1000*dp2
print casc250_margin_mv dump_dn250_mv dump_dp250_mv
echo "code500 = $c500"
echo "code250 = $c250"
.endc
.end
