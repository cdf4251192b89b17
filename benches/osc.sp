* osc: the whole circuit, both ranges: mid-scale code 16 for the function rows, then the shipped code
* Drive and loads from benches/top_drive.inc: pins through 1 kOhm with 5 ns edges, TRI 0.2 pF, CLK and
* CLKB each an hv inverter and 50 fF. EN rises at 100 ns; each range runs from rest (uic) at the corner's
* own supply and temperature.
* Per range, one run: code 16 until CLK's third rising edge (benches/edges.ctl) gives f over the period
* from the second (oscNNN.dat: the function rows and ratio_err_pct; every period from the second edge on
* repeats the settled one to a few ppm, doc/notes/ci-budget.md); then the trim pins move to the code this
* part ships with (benches/trim_table.inc, the trim search's code at 3.3 V and 27 C of the same process
* and passives) with a 5 ns edge, and the next whole period is timed (benches/segment.ctl).
* The last whole period of oscNNNt.dat (the whole run) gives duty, peak-to-peak and swing, and at
* 500 kHz the supply current and the delays td_h_ns, td_l_ns (TRI crossing VH or VL to the next PHB
* crossing of VDD/2) over it. Where the shipped code is 16 the run goes on at it, settled from the second
* edge. post_osc.py reads the four files.
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.include $ROOT/benches/trim_table.inc
.control
set num_threads=1
* the saves as a list: a 'delete all' (of the stops in benches/*.ctl) removes them too, and each
* delete is followed by 'save $saves'
set saves = ( v(tri) v(clk) v(clkb) v(xdut.phb) v(xdut.vh) v(xdut.vl) i(vdd) v(vdd) )
save $saves
set wr_singlescale
set wr_vecnames
option numdgt=15
let vg = @vdd[dc]
set tvdd = "$&vg"
set segw = 2.4
set edgewho = osc
* ---- 500 kHz range, code 16
set fnom = 500e3
set tp = 2e-6
set trimcode = 16
set edgeon = 1
set nedge = 3
set tm = 200e-9
set tlast = 16e-6
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 2n 80u 0 10n uic
.endc
.include $ROOT/benches/edges.ctl
.control
wrdata osc500.dat v(tri) v(clk) v(clkb) v(xdut.phb)
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tr2 when v(clk)=$&vmid td=$tm rise=2
.endc
.include $ROOT/benches/shipped.ctl
.control
set c500 = "$code"
set segon = 0
if $code <> 16
  set segon = 1
  set next = $code
end
.endc
.include $ROOT/benches/segment.ctl
.control
* ---- 500 kHz range, the shipped code: its last whole period, from ts (a twentieth of a period before
* its first rising edge), holds a top turn, a bottom turn and the two rising edges
let ta = tr2
if $segon
  meas tran tsa when v(clk)=$&vmid td=$tm rise=1
  let ta = tsa
end
let ts = ta - 0.05*$tp
set ts = "$&ts"
wrdata osc500t.dat v(tri) v(clk) v(clkb) v(xdut.phb)
let dh = v(tri)-v(xdut.vh)
let dl = v(tri)-v(xdut.vl)
meas tran th1 when dh=0 td=$ts rise=1
meas tran th2 when v(xdut.phb)=$&vmid td=$&th1 rise=1
meas tran tl1 when dl=0 td=$ts fall=1
meas tran tl2 when v(xdut.phb)=$&vmid td=$&tl1 fall=1
let td_h_ns = (th2-th1)*1e9
let td_l_ns = (tl2-tl1)*1e9
meas tran tc1 when v(clk)=$&vmid td=$ts rise=1
meas tran tc2 when v(clk)=$&vmid td=$ts rise=2
meas tran iavg avg i(vdd) from=tc1 to=tc2
let idd500_ua = -iavg*1e6
print td_h_ns td_l_ns idd500_ua
* CLK and CLKB edges into their load, 10% to 90% of VDD, each timed from the TRI crossing that starts it
* (th1 at VH, tl1 at VL, some 10 ns before it), so that both of its crossings follow
let v10 = 0.2*vmid
let v90 = 1.8*vmid
meas tran ckr trig v(clk) val=$&v10 td=$&th1 rise=1 targ v(clk) val=$&v90 td=$&th1 rise=1
meas tran ckf trig v(clk) val=$&v90 td=$&tl1 fall=1 targ v(clk) val=$&v10 td=$&tl1 fall=1
meas tran cbr trig v(clkb) val=$&v10 td=$&tl1 rise=1 targ v(clkb) val=$&v90 td=$&tl1 rise=1
meas tran cbf trig v(clkb) val=$&v90 td=$&th1 fall=1 targ v(clkb) val=$&v10 td=$&th1 fall=1
let clk_rise_ns = ckr*1e9
let clk_fall_ns = ckf*1e9
let clkb_rise_ns = cbr*1e9
let clkb_fall_ns = cbf*1e9
print clk_rise_ns clk_fall_ns clkb_rise_ns clkb_fall_ns
* ---- 250 kHz range, code 16
alterparam rng = 0
alterparam code = 16
reset
set fnom = 250e3
set tp = 4e-6
set trimcode = 16
set edgeon = 1
set nedge = 3
set tm = 200e-9
set tlast = 32e-6
delete all
save $saves
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 2n 160u 0 10n uic
.endc
.include $ROOT/benches/edges.ctl
.control
wrdata osc250.dat v(tri) v(clk) v(clkb) v(xdut.phb)
.endc
.include $ROOT/benches/shipped.ctl
.control
set c250 = "$code"
set segon = 0
if $code <> 16
  set segon = 1
  set next = $code
end
.endc
.include $ROOT/benches/segment.ctl
.control
* ---- 250 kHz range, the shipped code: the last whole period of the record
wrdata osc250t.dat v(tri) v(clk) v(clkb) v(xdut.phb)
echo "code500 = $c500"
echo "code250 = $c250"
.endc
.end
