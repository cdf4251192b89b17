* aldtri: the whole circuit with the drive and loads of the stop decks. The deck gives .param vdd
* (signoff's header); EN rises at en_on and is low again from off1 to on1 and from off2 to on2, each
* edge 5 ns through 1 kOhm; VDD rises from 0 over 10 ns (a consistent first state for a run from rest),
* or with ramp=1 over tramp as well. With rs=1 a run restarts at tsh of a run from rest, from its node
* voltages there (benches/restart.ctl): VDD stands and EN is high from the start, each later edge
* tsh earlier.
* 500 kHz range, code 16.
.param en_on=100n off1=200u on1=201u off2=202u on2=203u ramp=0 tramp=10u rs=0 tsh=0
XDUT vdd 0 en range trim4 trim3 trim2 trim1 trim0 clk clkb tri aldtri
VDD vdd 0 PWL(0 {rs*vdd} {10n+ramp*tramp} {vdd})
VEN en_s 0 PWL(0 {rs*vdd} {max(en_on-tsh, 1p)} {rs*vdd} {max(en_on+5n-tsh, 2p)} {vdd}
+ {off1-tsh} {vdd} {off1+5n-tsh} 0 {on1-tsh} 0 {on1+5n-tsh} {vdd}
+ {off2-tsh} {vdd} {off2+5n-tsh} 0 {on2-tsh} 0 {on2+5n-tsh} {vdd})
* the restart point: TRI at 0.55 VDD on the first charge ramp, past the start's events and before the
* first top turn (benches/stop_find.ctl)
.csparam vsnap = {0.55*vdd}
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
VLD vld 0 PWL(0 {rs*vdd} {10n+ramp*tramp} {vdd})
XNCLK clk_n clk 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLK clk_n clk vld vld sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLK clk 0 50f
XNCLKB clkb_n clkb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLKB clkb_n clkb vld vld sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLKB clkb 0 50f
