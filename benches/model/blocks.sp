* model: the blocks with the loop opened at TRI
* Each block as the plan wires it (../architecture section 1), loaded by its next stage, with TRI held by
* a source (tri.inc, written by benches/meas/run_model.py) in holds and ramps: the ramp currents in each
* phase, VH and VL as the comparators see them, the charge that TRI's ramp draws, and the delays from
* each crossing to the turn at the real slope. The analog top spice/aldtri.spice is not used here, so
* the model's agreement with the whole circuit also checks the top's wiring against the plan.
.param code=16 en_on=100n
* thresholds
xlad  vdd 0 enq range_q vh0 vm vl0 ladder
xfn   vdd 0 vh0 vh ibfn follower_n
xfp   vdd 0 vl0 vl ibfp follower_p
* V-to-I and the core at the code
xota  vdd 0 enq vm fb gate ota_miller
xdec  vdd 0 trim4 trim3 trim2 trim1 trim0 a0 a1 a2 a3 b0 b1 b2 b3 b4 b5 b6 b7 trim_dec
xcore vdd 0 enq gate fb a0 a1 a2 a3 b0 b1 b2 b3 b4 b5 b6 b7 range_q ph phb vl tri ibfn ibfp ibcn ibcp core
* comparators and latch
xcn   vdd 0 tri vh s ibcn enq comp_n
xcp   vdd 0 vl tri r ibcp comp_p
xlat  vdd 0 en s r range clk clkb ph phb range_q enq latch
* the plan's wire estimates, 20 fF a net between blocks
Cw_vh0 vh0 0 20f
Cw_vm vm 0 20f
Cw_vl0 vl0 0 20f
Cw_vh vh 0 20f
Cw_vl vl 0 20f
Cw_gate gate 0 20f
Cw_fb fb 0 20f
Cw_ibfn ibfn 0 20f
Cw_ibfp ibfp 0 20f
Cw_ibcn ibcn 0 20f
Cw_ibcp ibcp 0 20f
Cw_s s 0 20f
Cw_r r 0 20f
Cw_ph ph 0 20f
Cw_phb phb 0 20f
Cw_range_q range_q 0 20f
Cw_tri tri 0 20f
Cw_enq enq 0 20f
Cw_a0 a0 0 20f
Cw_a1 a1 0 20f
Cw_a2 a2 0 20f
Cw_a3 a3 0 20f
Cw_b0 b0 0 20f
Cw_b1 b1 0 20f
Cw_b2 b2 0 20f
Cw_b3 b3 0 20f
Cw_b4 b4 0 20f
Cw_b5 b5 0 20f
Cw_b6 b6 0 20f
Cw_b7 b7 0 20f
* supply and pins, as the whole-circuit benches drive them
VDD vdd 0 DC {vdd} PWL(0 0 10n {vdd})
VEN en_s 0 PWL(0 0 {en_on} 0 {en_on+5n} {vdd})
REN en_s en 1k
RRANGE range_s range 1k
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}
VT4 t4_s 0 DC {bit(code, 4)*vdd}
RT4 t4_s trim4 1k
VT3 t3_s 0 DC {bit(code, 3)*vdd}
RT3 t3_s trim3 1k
VT2 t2_s 0 DC {bit(code, 2)*vdd}
RT2 t2_s trim2 1k
VT1 t1_s 0 DC {bit(code, 1)*vdd}
RT1 t1_s trim1 1k
VT0 t0_s 0 DC {bit(code, 0)*vdd}
RT0 t0_s trim0 1k
* loads: TRI 0.2 pF (held by VTRI all the same: its charge is part of C), CLK and CLKB an hv inverter and 50 fF
CTRI tri 0 0.2p
XNCLK clk_n clk 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLK clk_n clk vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLK clk 0 50f
XNCLKB clkb_n clkb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XPCLKB clkb_n clkb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CCLKB clkb 0 50f
* VTRI tri 0 PWL(...) and VRANGE range_s 0 PWL(...)
.include tri.inc
.save v(tri) i(vtri) v(vh) v(vl) v(phb) v(range_q) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
tran 1n $&tend 0 5n uic
wrdata blocks.dat v(tri) i(vtri) v(vh) v(vl) v(phb) v(range_q)
let vdd_v = v(vdd)[length(v(vdd))-1]
print vdd_v
.endc
.end
