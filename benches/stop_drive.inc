* aldtri: the whole circuit with the drive and loads of the stop decks. The deck gives .param vdd
* (signoff's header); EN rises at en_on and is low again from off1 to on1 and from off2 to on2, each
* edge 5 ns through 1 kOhm; VDD rises from 0 over 10 ns (a consistent first state for a run from rest),
* or with ramp=1 over tramp as well.
* 500 kHz range, code 16.
.param en_on=100n off1=200u on1=201u off2=202u on2=203u ramp=0 tramp=10u
XDUT vdd 0 en range trim4 trim3 trim2 trim1 trim0 clk clkb tri aldtri
VDD vdd 0 PWL(0 0 {10n+ramp*tramp} {vdd})
VEN en_s 0 PWL(0 0 {en_on} 0 {en_on+5n} {vdd} {off1} {vdd} {off1+5n} 0 {on1} 0 {on1+5n} {vdd}
+ {off2} {vdd} {off2+5n} 0 {on2} 0 {on2+5n} {vdd})
REN en_s en 1k
* RANGE and TRIM4 high, TRIM3..0 low, from the IP's own supply
RRANGE vdd range 1k
RT4 vdd trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k
* loads: TRI 0.2 pF; CLK and CLKB each an hv inverter and 50 fF, the inverters on a supply of their
* own so that i(vdd) is the IP's current alone
CTRI tri 0 0.2p
VLD vld 0 PWL(0 0 {10n+ramp*tramp} {vdd})
XNCLK clk_n clk 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLK clk_n clk vld vld sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLK clk 0 50f
XNCLKB clkb_n clkb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLKB clkb_n clkb vld vld sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLKB clkb 0 50f
