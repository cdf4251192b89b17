* aldtri: the whole circuit with the bench drive and loads of the whole-circuit benches
* The deck that includes this file gives .param vdd (signoff's header), and rng, code and en_on
* (EN's rising edge, s). Save and analysis are the deck's.
XDUT vdd 0 en range trim4 trim3 trim2 trim1 trim0 clk clkb tri aldtri
* VDD rises over 10 ns from 0 at the start of each run from rest (uic), a consistent first state: a step
* at t = 0 stopped the first step of a run with the extracted core at slow_cold
VDD vdd 0 DC {vdd} PWL(0 0 10n {vdd})
* inputs: each from a bench source through 1 kOhm (a real source impedance); EN rises with a 5 ns
* edge at en_on, RANGE and TRIM stand at their levels from the start
VEN en_s 0 PWL(0 0 {en_on} 0 {en_on+5n} {vdd})
REN en_s en 1k
VRANGE range_s 0 DC {rng*vdd}
RRANGE range_s range 1k
* TRIM4..0 take the code 'code' (0..31); a run stopped mid-way moves them with a 5 ns edge (alter, in
* benches/segment.ctl)
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}
VT4 t4_s 0 PWL(0 {bit(code, 4)*vdd} 1 {bit(code, 4)*vdd})
RT4 t4_s trim4 1k
VT3 t3_s 0 PWL(0 {bit(code, 3)*vdd} 1 {bit(code, 3)*vdd})
RT3 t3_s trim3 1k
VT2 t2_s 0 PWL(0 {bit(code, 2)*vdd} 1 {bit(code, 2)*vdd})
RT2 t2_s trim2 1k
VT1 t1_s 0 PWL(0 {bit(code, 1)*vdd} 1 {bit(code, 1)*vdd})
RT1 t1_s trim1 1k
VT0 t0_s 0 PWL(0 {bit(code, 0)*vdd} 1 {bit(code, 0)*vdd})
RT0 t0_s trim0 1k
* loads: TRI 0.2 pF, the modulator's two PWM comparator inputs
CTRI tri 0 0.2p
* CLK and CLKB: each its next stage, an hv inverter (n 2/0.45, p 4/0.45), and 50 fF of wire
XNCLK clk_n clk 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLK clk_n clk vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLK clk 0 50f
XNCLKB clkb_n clkb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLKB clkb_n clkb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLKB clkb 0 50f
