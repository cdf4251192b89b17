* aldtri_ip driven from the 1.2 V side as benches/ip_drive.inc does, every supply and input a PWL of its
* own. The deck gives .param vdd and vddl (signoff's header). 500 kHz, code 16. VDD and the load
* inverters' VLD rise from 0 over tr, and fall at vdn over 1 us; VDDL rises at lon over lup and falls at loff over ldn; EN_L rises at
* eon with a 5 ns edge and falls with VDDL, as an unpowered register block's output would; RANGE_L and
* TRIM_L4 follow VDDL and TRIM_L3..0 stand low; each input through 1 kOhm. With rs=1 a run restarts at
* tsh of a run from rest, from its node voltages there (benches/restart.ctl): the supplies and inputs
* stand at their levels from the start, each later edge tsh earlier.
.param tr=10n vdn=300u lon=1n lup=9n loff=200u ldn=1u eon=100n rs=0 tsh=0
XDUT vdd vddl 0 en_l range_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 clk clkb tri clk_l aldtri_ip
VDD vdd 0 PWL(0 {rs*vdd} {max(tr-tsh, 1p)} {vdd} {vdn-tsh} {vdd} {vdn+1u-tsh} 0)
VDDL vddl 0 PWL(0 {rs*vddl} {max(lon-tsh, 1p)} {rs*vddl} {max(lon+lup-tsh, 2p)} {vddl} {loff-tsh} {vddl}
+ {loff+ldn-tsh} 0)
VEN en_s 0 PWL(0 {rs*vddl} {max(eon-tsh, 1p)} {rs*vddl} {max(eon+5n-tsh, 2p)} {vddl} {loff-tsh} {vddl}
+ {loff+ldn-tsh} 0)
REN en_s en_l 1k
VRANGE range_s 0 PWL(0 {rs*vddl} {max(lon-tsh, 1p)} {rs*vddl} {max(lon+lup-tsh, 2p)} {vddl} {loff-tsh} {vddl}
+ {loff+ldn-tsh} 0)
RRANGE range_s range_l 1k
VT4 t4_s 0 PWL(0 {rs*vddl} {max(lon-tsh, 1p)} {rs*vddl} {max(lon+lup-tsh, 2p)} {vddl} {loff-tsh} {vddl}
+ {loff+ldn-tsh} 0)
RT4 t4_s trim_l4 1k
RT3 0 trim_l3 1k
RT2 0 trim_l2 1k
RT1 0 trim_l1 1k
RT0 0 trim_l0 1k
* loads as benches/ip_drive.inc; the VDD-side inverters on a supply of their own, so that i(vdd) is the
* IP's current alone
CTRI tri 0 0.2p
VLD vld 0 PWL(0 {rs*vdd} {max(tr-tsh, 1p)} {vdd} {vdn-tsh} {vdd} {vdn+1u-tsh} 0)
XNCLK clk_n clk 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLK clk_n clk vld vld sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLK clk 0 50f
XNCLKB clkb_n clkb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLKB clkb_n clkb vld vld sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLKB clkb 0 50f
XNCLKL clkl_n clk_l 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPCLKL clkl_n clk_l vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 m=1
CCLKL clk_l 0 20f
* the restart point of the VDDL-fall decks: TRI at 0.3 VDD on the first charge ramp, past the start's
* events and before the earliest fall (0.6 us before the first top turn)
.csparam vsnap = {0.3*vdd}
