aldtri block bench: v2i (ota_miller in the V-to-I loop: Iref, FB - VM, GATE level, loop phase margin at both R5 ends)
* Signoff supplies models, cells, temperature and .param vdd.
* Stand-in for the core's part of the loop, of kit devices: MNF sg13_hv_nmos 40/1 ng=4 (GATE to FB, bulk at VSS),
* R5 an rppd w 2 um from FB to VSS, at the trim ends 133 kOhm (loop 1) and 205 kOhm (loop 2), and the mirror
* master, a diode-connected sg13_hv_pmos 8/2 from VDD, on MNF's drain. 20 fF of wire on GATE, FB and the drain.
* INP = VM = VDD/2 from the bench through 1 kOhm; EN from the bench through 1 kOhm, 5 ns edge at 1 us in the
* transient, high (its dc value) for the ac operating point.
* Loop break for the phase margin (bench-only, keeps the operating point): 0 V sources VA (OUT to J) and VB
* (J to the MNF gate) and a current source IZ into J. Two ac runs, voltage injection (VB) then current
* injection (IZ); Middlebrook's combination T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(OUT)/v(GATE),
* Ti = -i(VA)/i(VB), is exact for a single loop.
VDD vdd 0 {vdd}
VEN en_s 0 dc {vdd} pwl(0 0 1u 0 1.005u {vdd})
REN en_s en 1k
VVM vm_s 0 {vdd/2}
RVM vm_s vm 1k
* ---- loop 1: R5 = 133 kOhm ----
VO1 vo1 0 {vdd}
XO1 vo1 0 en vm fb1 out1 ota_miller
VA1 out1 j1 dc 0
VB1 j1 g1 dc 0 ac 1
IZ1 0 j1 dc 0 ac 0
XN1 d1 g1 fb1 0 sg13_hv_nmos w=40u l=1u ng=4
XR1 fb1 0 0 rppd w=2e-6 l=100.48e-6 b=9 m=1
VI1 vdd sp1 0
XP1 d1 d1 sp1 vdd sg13_hv_pmos w=8u l=2u ng=1
CG1 g1 0 20f
CF1 fb1 0 20f
CD1 d1 0 20f
* ---- loop 2: R5 = 205 kOhm ----
VO2 vo2 0 {vdd}
XO2 vo2 0 en vm fb2 out2 ota_miller
VA2 out2 j2 dc 0
VB2 j2 g2 dc 0 ac 1
IZ2 0 j2 dc 0 ac 0
XN2 d2 g2 fb2 0 sg13_hv_nmos w=40u l=1u ng=4
XR2 fb2 0 0 rppd w=2e-6 l=156.0e-6 b=9 m=1
VI2 vdd sp2 0
XP2 d2 d2 sp2 vdd sg13_hv_pmos w=8u l=2u ng=1
CG2 g2 0 20f
CF2 fb2 0 20f
CD2 d2 0 20f
.save v(vdd) v(en) v(vm) v(out1) v(g1) v(fb1) v(out2) v(g2) v(fb2) i(VO1) i(VO2) i(VI1) i(VI2) i(VA1) i(VB1) i(VA2) i(VB2)
.control
set num_threads=1
* ---- transient: EN low (shutdown), EN rises at 1 us, settled at 29 us ----
tran 5n 30u
let vs = v(vdd)[0]
meas tran ioff1 find i(VO1) at=0.9u
meas tran goff1 find v(g1) at=0.9u
meas tran iota1 find i(VO1) at=29u
meas tran iota2 find i(VO2) at=29u
meas tran ir1 find i(VI1) at=29u
meas tran ir2 find i(VI2) at=29u
meas tran vg1 find v(g1) at=29u
meas tran vg2 find v(g2) at=29u
meas tran vf1 find v(fb1) at=29u
meas tran vf2 find v(fb2) at=29u
meas tran vmm find v(vm) at=29u
* start-up: last time Iref (R5 = 205 kOhm, the slower end) is 1% from its final value
let it2 = 0.99*ir2
meas tran tst2 when i(VI2)=$&it2 cross=last from=1u
let it1 = 0.99*ir1
meas tran tst1 when i(VI1)=$&it1 cross=last from=1u
let iref133_ua = 1e6*ir1
let iref205_ua = 1e6*ir2
let os133_mv = 1000*(vf1 - vmm)
let os205_mv = 1000*(vf2 - vmm)
let gate133_v = vg1
let gate205_v = vg2
let gate133_margin_v = vs - vg1
let gate205_margin_v = vs - vg2
let idd_ota_ua = -1e6*iota1
let idd_ota205_ua = -1e6*iota2
let ioff_ota_ua = -1e6*ioff1
let gate_off_v = goff1
let tst133_us = 1e6*(tst1 - 1.005u)
let tst205_us = 1e6*(tst2 - 1.005u)
echo "iref133_ua = $&iref133_ua"
echo "iref205_ua = $&iref205_ua"
echo "os133_mv = $&os133_mv"
echo "os205_mv = $&os205_mv"
echo "gate133_v = $&gate133_v"
echo "gate205_v = $&gate205_v"
echo "gate133_margin_v = $&gate133_margin_v"
echo "gate205_margin_v = $&gate205_margin_v"
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_ota205_ua = $&idd_ota205_ua"
echo "ioff_ota_ua = $&ioff_ota_ua"
echo "gate_off_v = $&gate_off_v"
echo "tst133_us = $&tst133_us"
echo "tst205_us = $&tst205_us"
* ---- operating point (EN high): the output device M6's Vsd less its Vdsat (the kit model's vdss), the
* margin the GATE swing keeps before M6 leaves saturation, at both R5 ends ----
op
* M6 and M7 named by their nets (benches/meas/run_probed.py), as a drawn cell renames them
let m6sat133_v = abs(@n.xo1.%out:n2:vdd%.nsg13_hv_pmos[vds]) - abs(@n.xo1.%out:n2:vdd%.nsg13_hv_pmos[vdss])
let m6sat205_v = abs(@n.xo2.%out:n2:vdd%.nsg13_hv_pmos[vds]) - abs(@n.xo2.%out:n2:vdd%.nsg13_hv_pmos[vdss])
let m7sat133_v = abs(@n.xo1.%out:nbias:vss%.nsg13_hv_nmos[vds]) - abs(@n.xo1.%out:nbias:vss%.nsg13_hv_nmos[vdss])
echo "gate_swing_margin133_v = $&m6sat133_v"
echo "gate_swing_margin205_v = $&m6sat205_v"
echo "m7_sat_margin133_v = $&m7sat133_v"
* ---- ac run 1: voltage injection ----
ac dec 40 10 10g
let tv1 = -v(out1)/v(g1)
let tv2 = -v(out2)/v(g2)
* ---- ac run 2: current injection ----
alter @VB1[acmag] = 0
alter @VB2[acmag] = 0
alter @IZ1[acmag] = 1
alter @IZ2[acmag] = 1
ac dec 40 10 10g
let ti1 = -i(VA1)/i(VB1)
let ti2 = -i(VA2)/i(VB2)
let tva = ac1.tv1
let tvb = ac1.tv2
let t1 = (tva*ti1 - 1)/(tva + ti1 + 2)
let t2 = (tvb*ti2 - 1)/(tvb + ti2 + 2)
let t1m = mag(t1)
let t2m = mag(t2)
let t1p = 180/pi*cph(t1)
let t2p = 180/pi*cph(t2)
meas ac fu1 when t1m=1 fall=1
meas ac fu2 when t2m=1 fall=1
meas ac ph1 find t1p at=fu1
meas ac ph2 find t2p at=fu2
let pm133_deg = 180 + ph1
let pm205_deg = 180 + ph2
let pm_v2i_deg = min(pm133_deg, pm205_deg)
let ugf133_mhz = fu1/1e6
let ugf205_mhz = fu2/1e6
let t0_133_db = db(t1m[0])
let t0_205_db = db(t2m[0])
echo "t0_133_db = $&t0_133_db"
echo "t0_205_db = $&t0_205_db"
echo "ugf133_mhz = $&ugf133_mhz"
echo "ugf205_mhz = $&ugf205_mhz"
echo "pm133_deg = $&pm133_deg"
echo "pm205_deg = $&pm205_deg"
echo "pm_v2i_deg = $&pm_v2i_deg"
.endc
.end
