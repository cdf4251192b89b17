latch: RS latch, range flop and drivers with their real loads
* S and R come as the comparators make them: a 5 ns edge through 1 kOhm, sharpened by the comparators'
* output stage (two hv inverters, the second n 1/0.45, p 2/0.4). EN and RANGE from pins through 1 kOhm, 5 ns edges.
* Loads: PH and PHB two hv switch gates 2/0.45 + 20 fF each; CLK and CLKB an hv inverter (n 2/0.45, p 4/0.45)
* + 50 fF each; RANGE_Q 100 fF (bank switch gates).
* Sequence (ns): EN low, RANGE 0->1 at 100, S pulse at 150 (ignored), EN high at 300, RANGE 1->0 at 400,
* S at 500, R at 1000 (RANGE_Q -> 0), RANGE 0->1 at 1200, S at 1500, S 2000-2040 with R 2010-2030 (R wins),
* R at 2500 (RANGE_Q -> 1), S at 2800, EN low at 3000 (taken into ENQ at the next charge start), R at 3200
* (the charge start: ENQ falls, and the latch stops in the charge phase).
vdl vddl 0 {vdd}
vdd vdd 0 {vdd}
vs vss 0 0
ven en0 0 pwl(0 0 300n 0 305n {vdd} 3000n {vdd} 3005n 0)
ren en0 en 1k
vrg rg0 0 pwl(0 0 100n 0 105n {vdd} 400n {vdd} 405n 0 1200n 0 1205n {vdd})
rrg rg0 rg 1k
vs0 s0 0 pwl(0 0 150n 0 155n {vdd} 175n {vdd} 180n 0 500n 0 505n {vdd} 525n {vdd} 530n 0
+ 1500n 0 1505n {vdd} 1525n {vdd} 1530n 0 2000n 0 2005n {vdd} 2040n {vdd} 2045n 0 2800n 0 2805n {vdd} 2825n {vdd} 2830n 0)
rs0 s0 s1 1k
vr0 r0 0 pwl(0 0 1000n 0 1005n {vdd} 1025n {vdd} 1030n 0 2010n 0 2015n {vdd} 2030n {vdd} 2035n 0
+ 2500n 0 2505n {vdd} 2525n {vdd} 2530n 0 3200n 0 3205n {vdd} 3225n {vdd} 3230n 0)
rr0 r0 r1 1k
* the comparators' output stages
xs1n s2 s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xs1p s2 s1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xs2n s s2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xs2p s s2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xr1n r2 r1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xr1p r2 r1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xr2n r r2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xr2p r r2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
cs2 s2 0 20f
cr2 r2 0 20f
xl vddl vss en s r rg clk clkb ph phb rq enq latch
* loads
vmid mid 0 {0.5*vdd}
xa1 mid ph mid vss sg13_hv_nmos w=2u l=0.45u ng=1
xa2 mid ph mid vdd sg13_hv_pmos w=2u l=0.45u ng=1
xa3 mid phb mid vss sg13_hv_nmos w=2u l=0.45u ng=1
xa4 mid phb mid vdd sg13_hv_pmos w=2u l=0.45u ng=1
cph ph 0 20f
cphb phb 0 20f
xc1 ck1 clk vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xc2 ck1 clk vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xc3 ck2 clkb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xc4 ck2 clkb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
cck clk 0 50f
cckb clkb 0 50f
crq rq 0 100f
.save v(s) v(r) v(en) v(ph) v(phb) v(clk) v(clkb) v(rq) i(vdl) v(vddl)
.option method=gear reltol=1e-4
.control
tran 0.02n 3.5u 0 0.2n
let vd = v(vddl)[0]
let vhf = 0.5*vd
* EN low: S ignored, charge phase held, RANGE_Q follows RANGE
meas tran en_ph find v(ph) at=165n
meas tran en_phb find v(phb) at=165n
meas tran en_clk find v(clk) at=165n
meas tran en_clkb find v(clkb) at=165n
meas tran rq_follow find v(rq) at=250n
* set (discharge) at 500 ns
meas tran ts1 when v(s)=$&vhf rise=1 from=490n
meas tran pb1 when v(phb)=$&vhf rise=1 from=490n
meas tran ph1 when v(ph)=$&vhf fall=1 from=490n
meas tran ck1 when v(clk)=$&vhf rise=1 from=490n
meas tran rq_hold1 find v(rq) at=950n
* reset (charge) at 1000 ns: RANGE_Q takes 0
meas tran tr1 when v(r)=$&vhf rise=1 from=990n
meas tran pb2 when v(phb)=$&vhf fall=1 from=990n
meas tran ph2 when v(ph)=$&vhf rise=1 from=990n
meas tran ck2 when v(clk)=$&vhf fall=1 from=990n
meas tran rqe1 when v(rq)=$&vhf fall=1 from=990n
meas tran rq_upd1 find v(rq) at=1100n
meas tran rq_hold2 find v(rq) at=1950n
* both high: R wins
meas tran both_phb find v(phb) at=2025n
meas tran both_ph find v(ph) at=2025n
* reset at 2500 ns: RANGE_Q takes 1
meas tran rqe2 when v(rq)=$&vhf rise=1 from=2005n
meas tran ph3 when v(ph)=$&vhf rise=1 from=2005n
meas tran rq_upd2 find v(rq) at=2600n
* EN low after a set
meas tran dis_phb find v(phb) at=2900n
meas tran off_phb find v(phb) at=3400n
meas tran off_ph find v(ph) at=3400n
meas tran off_clk find v(clk) at=3400n
meas tran cmax max v(clk) from=400n to=3000n
meas tran cmin min v(clk) from=400n to=3000n
meas tran cbmax max v(clkb) from=400n to=3000n
meas tran cbmin min v(clkb) from=400n to=3000n
meas tran idl avg i(vdl) from=400n to=3000n
let td_s_phb_ns = (pb1-ts1)*1e9
let td_r_phb_ns = (pb2-tr1)*1e9
let skew_dis_ns = (ph1-pb1)*1e9
let skew_chg_ns = (ph2-pb2)*1e9
let td_s_clk_ns = (ck1-ts1)*1e9
let td_r_clk_ns = (ck2-tr1)*1e9
let rq_after_ph_ns = (rqe1-ph2)*1e9
let rq_after_ph2_ns = (rqe2-ph3)*1e9
let clk_swing_pct = (cmax-cmin)/vd*100
let clkb_swing_pct = (cbmax-cbmin)/vd*100
let idd_ua = -idl*1e6
echo "td_s_phb_ns = $&td_s_phb_ns"
echo "td_r_phb_ns = $&td_r_phb_ns"
echo "skew_dis_ns = $&skew_dis_ns"
echo "skew_chg_ns = $&skew_chg_ns"
echo "td_s_clk_ns = $&td_s_clk_ns"
echo "td_r_clk_ns = $&td_r_clk_ns"
echo "clk_swing_pct = $&clk_swing_pct"
echo "clkb_swing_pct = $&clkb_swing_pct"
echo "idd_ua = $&idd_ua"
echo "en_ph_v = $&en_ph"
echo "en_phb_v = $&en_phb"
echo "en_clk_v = $&en_clk"
echo "en_clkb_v = $&en_clkb"
echo "rq_follow_v = $&rq_follow"
echo "rq_hold1_v = $&rq_hold1"
echo "rq_upd1_v = $&rq_upd1"
echo "rq_hold2_v = $&rq_hold2"
echo "rq_upd2_v = $&rq_upd2"
echo "rq_after_ph_ns = $&rq_after_ph_ns"
echo "rq_after_ph2_ns = $&rq_after_ph2_ns"
echo "both_phb_v = $&both_phb"
echo "both_ph_v = $&both_ph"
echo "dis_phb_v = $&dis_phb"
echo "off_phb_v = $&off_phb"
echo "off_ph_v = $&off_ph"
echo "off_clk_v = $&off_clk"
.endc
.end
