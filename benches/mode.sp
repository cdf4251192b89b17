* mode: a range change and a trim change mid-ramp, and EN toggled mid-cycle (the project's rows, F5)
* The circuit runs at 500 kHz, code 16, from EN rising at 100 ns. Events, each pin through 1 kOhm with a
* 5 ns edge, at times inside a ramp (the deck echoes the two ramp events for post_mode.py):
*   10.5 us  RANGE 1 -> 0 (applied by the range flop at the next charge start)
*   20.7 us  trim code 16 -> 15 (all five bits move at once)
*   30.9 us  RANGE 0 -> 1
*   EN falls 0.3 us after the first CLK rise past 40 us, inside a discharge phase (CLK high) at every
*   corner, the hard case for a clean stop; it rises again 3 us later. A first run without the EN event
*   finds that CLK edge; the second run, from rest again, is the one measured.
* post_mode.py: runts (CLK pulses under 0.4 us, 40% of the 500 kHz half period) over the whole record,
* step_range_mv (largest TRI step at the range change and the next two turns), step_trim_mv.
.include $ROOT/spice/aldtri.spice
.param ten_off=100u
XDUT vdd 0 en range trim4 trim3 trim2 trim1 trim0 clk clkb tri aldtri
VDD vdd 0 {vdd}
VEN en_s 0 PWL(0 0 100n 0 105n {vdd} {ten_off} {vdd} {ten_off+5n} 0 {ten_off+3u} 0 {ten_off+3.005u} {vdd})
REN en_s en 1k
VRANGE range_s 0 PWL(0 {vdd} 10.5u {vdd} 10.505u 0 30.9u 0 30.905u {vdd})
RRANGE range_s range 1k
VT4 t4_s 0 PWL(0 {vdd} 20.7u {vdd} 20.705u 0)
RT4 t4_s trim4 1k
VT3 t3_s 0 PWL(0 0 20.7u 0 20.705u {vdd})
RT3 t3_s trim3 1k
VT2 t2_s 0 PWL(0 0 20.7u 0 20.705u {vdd})
RT2 t2_s trim2 1k
VT1 t1_s 0 PWL(0 0 20.7u 0 20.705u {vdd})
RT1 t1_s trim1 1k
VT0 t0_s 0 PWL(0 0 20.7u 0 20.705u {vdd})
RT0 t0_s trim0 1k
* loads as in benches/top_drive.inc
CTRI tri 0 0.2p
XNCLK clk_n clk 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLK clk_n clk vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLK clk 0 50f
XNCLKB clkb_n clkb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLKB clkb_n clkb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLKB clkb 0 50f
.save v(tri) v(clk) v(xdut.phb) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* ---- first run, no EN event: the first CLK rise past 40 us
tran 2n 41.5u 0 5n uic
let vmid = 0.5*v(vdd)[0]
meas tran tclk when v(clk)=$&vmid td=40u rise=1
let toff = tclk + 0.3u
alterparam ten_off = $&toff
reset
* ---- the measured run
tran 2n 56u 0 5n uic
wrdata mode.dat v(tri) v(clk) v(xdut.phb)
echo mode_event range 10.5e-6
echo mode_event trim 20.7e-6
.endc
.end
