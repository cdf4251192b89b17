* osc: the whole circuit, both ranges: mid-scale code 16 for the function rows, then the shipped code
* Drive and loads from benches/top_drive.inc: pins through 1 kOhm with 5 ns edges, TRI 0.2 pF, CLK and
* CLKB each an hv inverter and 50 fF. EN rises at 100 ns; each run starts from rest (uic) and settles.
* Per range: a run at code 16 gives f (oscNNN.dat; the function rows and ratio_err_pct, one code); the trim
* search at 3.3 V and 27 C gives the code this part ships with (benches/trimsearch.ctl), and a run at that
* code, at the corner's own supply and temperature, gives duty, peak-to-peak and
* swing (oscNNNt.dat), and for 500 kHz the supply current and the delays td_h_ns, td_l_ns (TRI crossing VH
* or VL to the next PHB crossing of VDD/2, mean of two turns). post_osc.py reads the four files.
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.save v(tri) v(clk) v(clkb) v(xdut.phb) v(xdut.vh) v(xdut.vl) i(vdd) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* ---- 500 kHz range, code 16
tran 2n 23u 0 10n uic
let vmid = 0.5*v(vdd)[0]
wrdata osc500.dat v(tri) v(clk) v(clkb) v(xdut.phb)
set fnom = 500e3
.endc
.include $ROOT/benches/shipcode.ctl
.control
set c500 = "$code"
* ---- 500 kHz range, the shipped code
tran 2n 20u 0 10n uic
let vmid = 0.5*v(vdd)[0]
wrdata osc500t.dat v(tri) v(clk) v(clkb) v(xdut.phb)
let dh = v(tri)-v(xdut.vh)
let dl = v(tri)-v(xdut.vl)
meas tran th1 when dh=0 td=8u rise=1
meas tran th2 when v(xdut.phb)=$&vmid td=$&th1 rise=1
meas tran th3 when dh=0 td=12u rise=1
meas tran th4 when v(xdut.phb)=$&vmid td=$&th3 rise=1
meas tran tl1 when dl=0 td=8u fall=1
meas tran tl2 when v(xdut.phb)=$&vmid td=$&tl1 fall=1
meas tran tl3 when dl=0 td=12u fall=1
meas tran tl4 when v(xdut.phb)=$&vmid td=$&tl3 fall=1
let td_h_ns = (th2-th1+th4-th3)/2*1e9
let td_l_ns = (tl2-tl1+tl4-tl3)/2*1e9
meas tran tc1 when v(clk)=$&vmid td=8u rise=1
meas tran tc2 when v(clk)=$&vmid td=8u rise=5
meas tran iavg avg i(vdd) from=tc1 to=tc2
let idd500_ua = -iavg*1e6
print td_h_ns td_l_ns idd500_ua
* ---- 250 kHz range, code 16
alterparam rng = 0
alterparam code = 16
reset
tran 2n 40u 0 10n uic
let vmid = 0.5*v(vdd)[0]
wrdata osc250.dat v(tri) v(clk) v(clkb) v(xdut.phb)
set fnom = 250e3
.endc
.include $ROOT/benches/shipcode.ctl
.control
set c250 = "$code"
* ---- 250 kHz range, the shipped code
tran 2n 28u 0 10n uic
wrdata osc250t.dat v(tri) v(clk) v(clkb) v(xdut.phb)
echo "code500 = $c500"
echo "code250 = $c250"
.endc
.end
