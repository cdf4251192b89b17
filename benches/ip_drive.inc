* aldtri_ip: the IP driven from the 1.2 V side, with the loads of benches/top_drive.inc
* The deck that includes this file gives .param vdd and vddl (signoff's header), and rng, code and en_on
* (EN_L's rising edge, s). Save and analysis are the deck's. Source names are top_drive.inc's, so that
* benches/segment.ctl drives this file as it drives that one.
XDUT vdd vddl 0 en_l range_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 clk clkb tri clk_l aldtri_ip
* both supplies rise over 10 ns from 0 at the start of each run from rest (uic)
VDD vdd 0 DC {vdd} PWL(0 0 10n {vdd})
VDDL vddl 0 DC {vddl} PWL(0 0 10n {vddl})
* inputs at 1.2 V levels, each from a bench source through 1 kOhm; EN_L rises with a 5 ns edge at en_on,
* RANGE_L and TRIM_L stand at their levels from the start
VEN en_s 0 PWL(0 0 {en_on} 0 {en_on+5n} {vddl})
REN en_s en_l 1k
VRANGE range_s 0 DC {rng*vddl}
RRANGE range_s range_l 1k
* TRIM_L4..0 take the code 'code' (0..31). benches/segment.ctl moves VT4..VT0 between 0 and the supply
* of the trim search, with a 5 ns edge: so each VT stands on the VDD scale, and a divider to VSS makes of
* it the logic's 1.2 V output through 1 kOhm (Thevenin: vddl/vdd of the level, RTA parallel RTB = 1 kOhm)
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}
.param rta={1k*vdd/vddl} rtb={1k*vdd/(vdd-vddl)}
VT4 t4_s 0 PWL(0 {bit(code, 4)*vdd} 1 {bit(code, 4)*vdd})
RTA4 t4_s trim_l4 {rta}
RTB4 trim_l4 0 {rtb}
VT3 t3_s 0 PWL(0 {bit(code, 3)*vdd} 1 {bit(code, 3)*vdd})
RTA3 t3_s trim_l3 {rta}
RTB3 trim_l3 0 {rtb}
VT2 t2_s 0 PWL(0 {bit(code, 2)*vdd} 1 {bit(code, 2)*vdd})
RTA2 t2_s trim_l2 {rta}
RTB2 trim_l2 0 {rtb}
VT1 t1_s 0 PWL(0 {bit(code, 1)*vdd} 1 {bit(code, 1)*vdd})
RTA1 t1_s trim_l1 {rta}
RTB1 trim_l1 0 {rtb}
VT0 t0_s 0 PWL(0 {bit(code, 0)*vdd} 1 {bit(code, 0)*vdd})
RTA0 t0_s trim_l0 {rta}
RTB0 trim_l0 0 {rtb}
* loads: TRI 0.2 pF, the modulator's two PWM comparator inputs
CTRI tri 0 0.2p
* CLK and CLKB: each its next stage, an hv inverter (n 2/0.45, p 4/0.45), and 50 fF of wire
XNCLK clk_n clk 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLK clk_n clk vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLK clk 0 50f
XNCLKB clkb_n clkb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLKB clkb_n clkb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLKB clkb 0 50f
* CLK_L: a 1.2 V logic input, an hv inverter on VDDL (n 1/0.45, p 2/0.4), and 20 fF of wire
XNCLKL clkl_n clk_l 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPCLKL clkl_n clk_l vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 m=1
CCLKL clk_l 0 20f
