* mode: a range change and a trim change mid-ramp (the project's rows, F5)
* The circuit runs at 500 kHz, code 16, from EN rising at 100 ns. Events, each pin through 1 kOhm with a
* 5 ns edge, at times inside a ramp (the deck echoes the two ramp events for post_mode.py):
*   10.5 us  RANGE 1 -> 0 (applied by the range flop at the next charge start)
*   20.7 us  trim code 16 -> 15 (all five bits move at once)
*   24.7 us  RANGE 0 -> 1
* EN's fall and the stop are the stop decks' (stop_a ... stop_p).
.include $ROOT/spice/aldtri.spice
XDUT vdd 0 en range trim4 trim3 trim2 trim1 trim0 clk clkb tri aldtri
* VDD from 0 over 10 ns, as in benches/top_drive.inc
VDD vdd 0 DC {vdd} PWL(0 0 10n {vdd})
VEN en_s 0 PWL(0 0 100n 0 105n {vdd})
REN en_s en 1k
VRANGE range_s 0 PWL(0 {vdd} 10.5u {vdd} 10.505u 0 24.7u 0 24.705u {vdd})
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
tran 2n 32u 0 5n uic
wrdata mode.dat v(tri) v(clk) v(xdut.phb)
echo mode_event range 10.5e-6
echo mode_event trim 20.7e-6
.endc
.end
