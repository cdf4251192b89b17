comp: comp_n and comp_p on an open-loop triangle, each loaded by the latch
* TRI: 0 V (start-up, EN low holds TRI at VSS), then VDD (the far end for comp_p), then the triangle
* VH+ov -> VL-ov -> VH+ov at 1.65 mV/ns (500 kHz, 3.3 V), then the same at 0.8 mV/ns (250 kHz).
* Thresholds VH, VL from low-impedance sources standing in for the followers. IB from bench current
* sources: nominal 5 uA x VDD/3.3 (the core's Iref follows VDD/R), then the corner ends 3.7 uA and 6.3 uA.
* td = INP/INN crossing at the pins to OUT at VDD/2; tdph = the same crossing to PHB at VDD/2 (with the latch).

.param ov=0.1 s1=1.65e6 s2=0.8e6 ibnom={5u*vdd/3.3}
.param t1={(0.5*vdd+2*ov)/s1} t2={(0.5*vdd+2*ov)/s2}
vdn vddn 0 {vdd}
vdp vddp 0 {vdd}
vdl vddl 0 {vdd}
vs vss 0 0
vh0 vh0 0 {0.75*vdd}
rvh vh0 vh 1k
vl0 vl0 0 {0.25*vdd}
rvl vl0 vl 1k
vtri tri0 0 pwl(0 0 400n 0 405n {vdd} 700n {vdd} 705n {0.75*vdd+ov} {705n+t1} {0.25*vdd-ov}
+ {705n+2*t1} {0.75*vdd+ov} {705n+2*t1+t2} {0.25*vdd-ov} {705n+2*t1+2*t2} {0.75*vdd+ov})
rtri tri0 tri 1k
ctri tri 0 0.2p
iibn vddn ibn dc {ibnom}
iibp ibp vss dc {ibnom}
xn vddn vss tri vh sn ibn vddn comp_n
xp vddp vss vl tri rp ibp comp_p
* the real next stage: the latch with its own loads
ven en0 0 pwl(0 0 100n 0 105n {vdd})
ren en0 en 1k
vrg rg0 0 {vdd}
rrg rg0 rg 1k
xl vddl vss en sn rp rg clk clkb ph phb rq enq latch
vmid mid 0 {0.5*vdd}
xs1 mid ph mid vss sg13_hv_nmos w=2u l=0.45u ng=1
xs2 mid ph mid vddl sg13_hv_pmos w=2u l=0.45u ng=1
xs3 mid phb mid vss sg13_hv_nmos w=2u l=0.45u ng=1
xs4 mid phb mid vddl sg13_hv_pmos w=2u l=0.45u ng=1
cph ph 0 20f
cphb phb 0 20f
xc1 ck1 clk vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xc2 ck1 clk vddl vddl sg13_hv_pmos w=4u l=0.45u ng=1
xc3 ck2 clkb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xc4 ck2 clkb vddl vddl sg13_hv_pmos w=4u l=0.45u ng=1
cck clk 0 50f
cckb clkb 0 50f
crq rq 0 100f
.save v(tri) v(vh) v(vl) v(sn) v(rp) v(phb) i(vdn) i(vdp) v(vddn)
.option method=gear reltol=1e-4
.control
tran 0.1n 8.4u 0 1n
let vd = v(vddn)[0]
let vhf = 0.5*vd
let t1 = (0.5*vd+0.2)/1.65e6
let t2 = (0.5*vd+0.2)/0.8e6
let tp1 = 705e-9
let tn1 = 705e-9+t1
let tp2 = 705e-9+2*t1
let tn2 = 705e-9+2*t1+t2
let dn = v(tri)-v(vh)
let dp = v(vl)-v(tri)
meas tran revn max v(sn) from=50n to=400n
meas tran revp max v(rp) from=450n to=700n
meas tran cp1 when dp=0 rise=1 from=$&tp1
meas tran op1 when v(rp)=$&vhf rise=1 from=$&tp1
meas tran hp1 when v(phb)=$&vhf fall=1 from=$&tp1
meas tran cn1 when dn=0 rise=1 from=$&tn1
meas tran on1 when v(sn)=$&vhf rise=1 from=$&tn1
meas tran hn1 when v(phb)=$&vhf rise=1 from=$&tn1
meas tran cp2 when dp=0 rise=1 from=$&tp2
meas tran op2 when v(rp)=$&vhf rise=1 from=$&tp2
meas tran cn2 when dn=0 rise=1 from=$&tn2
meas tran on2 when v(sn)=$&vhf rise=1 from=$&tn2
meas tran maxn max v(sn) from=$&tp1 to=$&cn1
meas tran ian avg i(vdn) from=705n to=$&tn2
meas tran iap avg i(vdp) from=705n to=$&tn2
let wn1 = tp2 - 30e-9
let wn2 = tp2 - 5e-9
let wp1 = tn1 - 30e-9
let wp2 = tn1 - 5e-9
meas tran ixn avg i(vdn) from=$&wn1 to=$&wn2
meas tran ixp avg i(vdp) from=$&wp1 to=$&wp2
let td_n_ns = (on1-cn1)*1e9
let td_p_ns = (op1-cp1)*1e9
let td_n_slow_ns = (on2-cn2)*1e9
let td_p_slow_ns = (op2-cp2)*1e9
let tdph_n_ns = (hn1-cn1)*1e9
let tdph_p_ns = (hp1-cp1)*1e9
let idd_n_ua = -ian*1e6
let idd_p_ua = -iap*1e6
let ib_ua = 5*vd/3.3
let idd_n_on_ua = -ixn*1e6
let idd_p_on_ua = -ixp*1e6
echo "ib_ua = $&ib_ua"
echo "td_n_ns = $&td_n_ns"
echo "td_p_ns = $&td_p_ns"
echo "td_n_slow_ns = $&td_n_slow_ns"
echo "td_p_slow_ns = $&td_p_slow_ns"
echo "tdph_n_ns = $&tdph_n_ns"
echo "tdph_p_ns = $&tdph_p_ns"
echo "idd_n_ua = $&idd_n_ua"
echo "idd_p_ua = $&idd_p_ua"
echo "idd_n_on_ua = $&idd_n_on_ua"
echo "idd_p_on_ua = $&idd_p_on_ua"
echo "revn_v = $&revn"
echo "revp_v = $&revp"
* systematic offset: DC sweep of TRI through each threshold (IB nominal)
let vhi = 0.75*vd - 0.02
let vhs = 0.75*vd + 0.02
dc vtri $&vhi $&vhs 0.1m
let vhf = 0.5*v(vddn)[0]
meas dc xsn when v(sn)=$&vhf rise=1
let vth = v(vh)[0]
let vos_n_mv = (xsn - vth)*1e3
echo "vos_n_mv = $&vos_n_mv"
let vd = v(vddn)[0]
let vli = 0.25*vd - 0.02
let vls = 0.25*vd + 0.02
dc vtri $&vls $&vli -0.1m
let vhf = 0.5*v(vddn)[0]
meas dc xrp when v(rp)=$&vhf rise=1
let vtl = v(vl)[0]
let vos_p_mv = (xrp - vtl)*1e3
echo "vos_p_mv = $&vos_p_mv"
* IB at the corner ends: 3.7 uA and 6.3 uA, fast ramp only
alter iibn dc=3.7u
alter iibp dc=3.7u
tran 0.1n 3.4u 0 1n
let vd = v(vddn)[0]
let vhf = 0.5*vd
let t1 = (0.5*vd+0.2)/1.65e6
let t2 = (0.5*vd+0.2)/0.8e6
let tp1 = 705e-9
let tn1 = 705e-9+t1
let dn = v(tri)-v(vh)
let dp = v(vl)-v(tri)
meas tran cp3 when dp=0 rise=1 from=$&tp1
meas tran op3 when v(rp)=$&vhf rise=1 from=$&tp1
meas tran cn3 when dn=0 rise=1 from=$&tn1
meas tran on3 when v(sn)=$&vhf rise=1 from=$&tn1
let td_n_iblo_ns = (on3-cn3)*1e9
let td_p_iblo_ns = (op3-cp3)*1e9
echo "td_n_iblo_ns = $&td_n_iblo_ns"
echo "td_p_iblo_ns = $&td_p_iblo_ns"
alter iibn dc=6.3u
alter iibp dc=6.3u
tran 0.1n 3.4u 0 1n
let vd = v(vddn)[0]
let vhf = 0.5*vd
let t1 = (0.5*vd+0.2)/1.65e6
let t2 = (0.5*vd+0.2)/0.8e6
let tp1 = 705e-9
let tn1 = 705e-9+t1
let dn = v(tri)-v(vh)
let dp = v(vl)-v(tri)
meas tran cp4 when dp=0 rise=1 from=$&tp1
meas tran op4 when v(rp)=$&vhf rise=1 from=$&tp1
meas tran cn4 when dn=0 rise=1 from=$&tn1
meas tran on4 when v(sn)=$&vhf rise=1 from=$&tn1
let td_n_ibhi_ns = (on4-cn4)*1e9
let td_p_ibhi_ns = (op4-cp4)*1e9
echo "td_n_ibhi_ns = $&td_n_ibhi_ns"
echo "td_p_ibhi_ns = $&td_p_ibhi_ns"
.endc
.end
