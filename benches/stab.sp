* stab: loop gain of the V-to-I loop (Miller OTA, NMOS follower MNF, R5) at trim codes 0 and 31, and of each
* follower with its real load, from .ac around the DC operating point.
* Two copies of the analog blocks, each wired as in spice/aldtri.spice but with the latch's outputs held by
* the bench (PH = VDD, PHB = 0: charge phase; RANGE_Q set per copy) through 1 kOhm, so that the operating point
* is a fixed one: copy 1 at code 0 with RANGE_Q = 1 (the range bank held on VL), copy 2 at code 31 with
* RANGE_Q = 0 (no bank on VL). TRI is held near VDD/2 by a bench source through 10 kOhm (mid ramp).
* V-to-I loop: broken between the OTA's OUT and the core's GATE by 0 V sources VA (OUT to J) and VB (J to GATE)
* and a current source IZ into J, which keep the operating point; Middlebrook's two injections,
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(OUT)/v(GATE), Ti = -i(VA)/i(VB), exact for a single loop.
* Followers: the feedback is a wire inside the cell, so the loop gain is taken from the closed-loop response
* H = v(OUT)/v(IN) with an ac source in series with IN: A = H/(1 - H), which neglects the OTA's common-mode
* gain (a Middlebrook check on the block bench read 1 to 1.5 degrees lower).
* pm_v2i_deg, pm_fn_deg, pm_fp_deg: the worse of the two copies.
VDD vdd 0 {vdd}
VEN en_s 0 dc {vdd}
REN en_s en 1k
VPH ph_s 0 dc {vdd}
VPHB phb_s 0 dc 0
VRQ1 rq1_s 0 dc {vdd}
VRQ2 rq2_s 0 dc 0
VC0 c0_s 0 dc 0
VC31 c31_s 0 dc {vdd}
VTRI tri_s 0 dc {vdd/2}
* ---- copy 1: code 0, RANGE_Q = 1
RPH1 ph_s ph1 1k
RPHB1 phb_s phb1 1k
RRQ1 rq1_s rq1 1k
RT1 c0_s t1 1k
RTRI1 tri_s tri1 10k
xlad1 vdd 0 en rq1 vh0a1 vm1 vl0a1 ladder
VFN1 vh0a1 vh0b1 dc 0 ac 0
xfn1 vdd 0 vh0b1 vh1 ibfn1 follower_n
VFP1 vl0a1 vl0b1 dc 0 ac 0
xfp1 vdd 0 vl0b1 vl1 ibfp1 follower_p
xota1 vdd 0 en vm1 fb1 out1 ota_miller
VA1 out1 j1 dc 0
VB1 j1 gate1 dc 0 ac 0
IZ1 0 j1 dc 0 ac 0
xdec1 vdd 0 t1 t1 t1 t1 t1 a0_1 a1_1 a2_1 a3_1 b0_1 b1_1 b2_1 b3_1 b4_1 b5_1 b6_1 b7_1 trim_dec
xcore1 vdd 0 en gate1 fb1 a0_1 a1_1 a2_1 a3_1 b0_1 b1_1 b2_1 b3_1 b4_1 b5_1 b6_1 b7_1 rq1 ph1 phb1 vl1 tri1 ibfn1 ibfp1 ibcn1 ibcp1 core
xcn1 vdd 0 tri1 vh1 s1 ibcn1 en comp_n
xcp1 vdd 0 vl1 tri1 r1 ibcp1 comp_p
CS1 s1 0 20f
CR1 r1 0 20f
Cw1a vh0a1 0 20f
Cw1b vm1 0 20f
Cw1c vl0a1 0 20f
Cw1d vh1 0 20f
Cw1e vl1 0 20f
Cw1f out1 0 20f
Cw1g fb1 0 20f
Cw1h ibfn1 0 20f
Cw1i ibfp1 0 20f
Cw1j ibcn1 0 20f
Cw1k ibcp1 0 20f
* ---- copy 2: code 31, RANGE_Q = 0
RPH2 ph_s ph2 1k
RPHB2 phb_s phb2 1k
RRQ2 rq2_s rq2 1k
RT2 c31_s t2 1k
RTRI2 tri_s tri2 10k
xlad2 vdd 0 en rq2 vh0a2 vm2 vl0a2 ladder
VFN2 vh0a2 vh0b2 dc 0 ac 0
xfn2 vdd 0 vh0b2 vh2 ibfn2 follower_n
VFP2 vl0a2 vl0b2 dc 0 ac 0
xfp2 vdd 0 vl0b2 vl2 ibfp2 follower_p
xota2 vdd 0 en vm2 fb2 out2 ota_miller
VA2 out2 j2 dc 0
VB2 j2 gate2 dc 0 ac 0
IZ2 0 j2 dc 0 ac 0
xdec2 vdd 0 t2 t2 t2 t2 t2 a0_2 a1_2 a2_2 a3_2 b0_2 b1_2 b2_2 b3_2 b4_2 b5_2 b6_2 b7_2 trim_dec
xcore2 vdd 0 en gate2 fb2 a0_2 a1_2 a2_2 a3_2 b0_2 b1_2 b2_2 b3_2 b4_2 b5_2 b6_2 b7_2 rq2 ph2 phb2 vl2 tri2 ibfn2 ibfp2 ibcn2 ibcp2 core
xcn2 vdd 0 tri2 vh2 s2 ibcn2 en comp_n
xcp2 vdd 0 vl2 tri2 r2 ibcp2 comp_p
CS2 s2 0 20f
CR2 r2 0 20f
Cw2a vh0a2 0 20f
Cw2b vm2 0 20f
Cw2c vl0a2 0 20f
Cw2d vh2 0 20f
Cw2e vl2 0 20f
Cw2f out2 0 20f
Cw2g fb2 0 20f
Cw2h ibfn2 0 20f
Cw2i ibfp2 0 20f
Cw2j ibcn2 0 20f
Cw2k ibcp2 0 20f
.control
set num_threads=1
op
print v(fb1) v(vm1) v(fb2) v(vm2) v(gate1) v(gate2) v(vh1) v(vl1)
* ---- V-to-I: voltage injection, then current injection
alter @VB1[acmag] = 1
alter @VB2[acmag] = 1
ac dec 20 10 1g
let tv1 = -v(out1)/v(gate1)
let tv2 = -v(out2)/v(gate2)
alter @VB1[acmag] = 0
alter @VB2[acmag] = 0
alter @IZ1[acmag] = 1
alter @IZ2[acmag] = 1
ac dec 20 10 1g
let ti1 = -i(VA1)/i(VB1)
let ti2 = -i(VA2)/i(VB2)
let lv1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let lv2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let lv1m = mag(lv1)
let lv2m = mag(lv2)
let lv1p = 180/pi*cph(lv1)
let lv2p = 180/pi*cph(lv2)
meas ac fu1 when lv1m=1 fall=1
meas ac fu2 when lv2m=1 fall=1
meas ac p1 find lv1p at=fu1
meas ac p2 find lv2p at=fu2
let pm0 = 180 + p1
let pm31 = 180 + p2
let pm0 = pm0 - 360*floor(pm0/360)
let pm31 = pm31 - 360*floor(pm31/360)
let pm_v2i_deg = (pm0 + pm31 - abs(pm0 - pm31))/2
let ugf_v2i_mhz = (fu1 + fu2 - abs(fu1 - fu2))/2e6
print pm0 pm31 pm_v2i_deg ugf_v2i_mhz
* ---- followers: closed loop, A = H/(1 - H)
alter @IZ1[acmag] = 0
alter @IZ2[acmag] = 0
alter @VFN1[acmag] = 1
alter @VFN2[acmag] = 1
ac dec 20 10 1g
let an1 = (v(vh1)/v(vh0b1))/(1 - v(vh1)/v(vh0b1))
let an2 = (v(vh2)/v(vh0b2))/(1 - v(vh2)/v(vh0b2))
let an1m = mag(an1)
let an2m = mag(an2)
let an1p = 180/pi*cph(an1)
let an2p = 180/pi*cph(an2)
meas ac fn1 when an1m=1 fall=1
meas ac fn2 when an2m=1 fall=1
meas ac pn1 find an1p at=fn1
meas ac pn2 find an2p at=fn2
let q1 = 180 + pn1
let q2 = 180 + pn2
let q1 = q1 - 360*floor(q1/360)
let q2 = q2 - 360*floor(q2/360)
let pm_fn_deg = (q1 + q2 - abs(q1 - q2))/2
print pm_fn_deg
alter @VFN1[acmag] = 0
alter @VFN2[acmag] = 0
alter @VFP1[acmag] = 1
alter @VFP2[acmag] = 1
ac dec 20 10 1g
let ap1 = (v(vl1)/v(vl0b1))/(1 - v(vl1)/v(vl0b1))
let ap2 = (v(vl2)/v(vl0b2))/(1 - v(vl2)/v(vl0b2))
let ap1m = mag(ap1)
let ap2m = mag(ap2)
let ap1p = 180/pi*cph(ap1)
let ap2p = 180/pi*cph(ap2)
meas ac fp1 when ap1m=1 fall=1
meas ac fp2 when ap2m=1 fall=1
meas ac pp1 find ap1p at=fp1
meas ac pp2 find ap2p at=fp2
let r1 = 180 + pp1
let r2 = 180 + pp2
let r1 = r1 - 360*floor(r1/360)
let r2 = r2 - 360*floor(r2/360)
let pm_fp_deg = (r1 + r2 - abs(r1 - r2))/2
let pm_fp_bank_deg = r1
print pm_fp_deg pm_fp_bank_deg
.endc
.end
