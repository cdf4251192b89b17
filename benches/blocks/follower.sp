aldtri block bench: follower_n and follower_p with their loads (offset, settling, phase margin, supply current)
* Signoff supplies models, cells, temperature and .param vdd.
* XFN: follower_n at IN = 0.745 VDD. XFP: follower_p at IN = 0.255 VDD, comparator load only.
* XFB: follower_p with the 500 kHz range bank held on OUT: a kit transmission gate (hv n 20/0.45, p 40/0.4,
* about 150 Ohm) and a 6 pF cmim.
* Loads: OUT of each: 10 fF stand-in for the comparator's input gate (comp_n / comp_p not yet in the
* library) and 20 fF of wire. Bias: the core's IB current is 0.3 of Iref = (VDD/2)/R5; the bench makes it the
* same way: VDD/2 across a kit rppd of 165 kOhm (w 2 um), its current scaled by 0.3 (3 uA at tt; it follows
* supply, rppd corner and temperature, about 2.2 to 3.8 uA).
* Inputs come through 1 kOhm; each steps by +10 mV at 10 us with a 5 ns edge (settling).
* Each cell has its own supply source so that its current is read alone (IB's current is the core's).
VDD vdd 0 {vdd}
VDN vdn 0 {vdd}
VDP vdp 0 {vdd}
VDB vdb 0 {vdd}
VIN inn_s 0 dc {0.745*vdd} ac 1 pwl(0 {0.745*vdd} 10u {0.745*vdd} 10.005u {0.745*vdd+0.01})
RIN inn_s inn 1k
VIP inp_s 0 dc {0.255*vdd} ac 1 pwl(0 {0.255*vdd} 10u {0.255*vdd} 10.005u {0.255*vdd+0.01})
RIP inp_s inp 1k
VIB inb_s 0 dc {0.255*vdd} ac 1 pwl(0 {0.255*vdd} 10u {0.255*vdd} 10.005u {0.255*vdd+0.01})
RIB inb_s inb 1k
EREF rr 0 vdd 0 0.5
XRREF rr rs 0 rppd w=2e-6 l=125.17e-6 b=9 m=1
VRREF rs 0 0
XFN vdn 0 inn outn ibn follower_n
FBN vdd ibn VRREF 0.3
XFP vdp 0 inp outp ibp follower_p
FBP ibp 0 VRREF 0.3
XFB vdb 0 inb outb ibb follower_p
FBB ibb 0 VRREF 0.3
CLN outn 0 10f
CWN outn 0 20f
CLP outp 0 10f
CWP outp 0 20f
CLB outb 0 10f
CWB outb 0 20f
* range bank held on VL through its transmission gate (on)
XTGN outb vdd bank 0 sg13_hv_nmos w=20u l=0.45u ng=4
XTGP bank 0 outb vdd sg13_hv_pmos w=40u l=0.4u ng=8
XCB bank 0 cap_cmim w=63.2e-6 l=63.2e-6
.save v(inn) v(outn) v(inp) v(outp) v(inb) v(outb) i(VDN) i(VDP) i(VDB) i(VRREF)
.control
set num_threads=1
* ---- DC: offset and supply current (from the transient, settled at 9.9 us) ----
tran 2n 14u
meas tran vin_n find v(inn) at=9.9u
meas tran vout_n find v(outn) at=9.9u
meas tran vin_p find v(inp) at=9.9u
meas tran vout_p find v(outp) at=9.9u
meas tran vin_b find v(inb) at=9.9u
meas tran vout_b find v(outb) at=9.9u
meas tran in_n find i(VDN) at=9.9u
meas tran in_p find i(VDP) at=9.9u
meas tran in_b find i(VDB) at=9.9u
meas tran iref find i(VRREF) at=9.9u
meas tran fin_n find v(outn) at=13.9u
meas tran fin_p find v(outp) at=13.9u
meas tran fin_b find v(outb) at=13.9u
* settling: last time OUT is 0.1 mV (1% of the step) from its final value
let tn = fin_n - 0.1m
let tp = fin_p - 0.1m
let tb = fin_b - 0.1m
meas tran ts_n when v(outn)=$&tn cross=last from=10u
meas tran ts_p when v(outp)=$&tp cross=last from=10u
meas tran ts_b when v(outb)=$&tb cross=last from=10u
let os_fn_mv = 1000*(vout_n - vin_n)
let os_fp_mv = 1000*(vout_p - vin_p)
let os_fpb_mv = 1000*(vout_b - vin_b)
let idd_fn_ua = -1e6*in_n
let idd_fp_ua = -1e6*in_p
let idd_fpb_ua = -1e6*in_b
let ib_ua = 0.3e6*iref
let ts_fn_ns = 1e9*(ts_n - 10.005u)
let ts_fp_ns = 1e9*(ts_p - 10.005u)
let ts_fpb_ns = 1e9*(ts_b - 10.005u)
echo "os_fn_mv = $&os_fn_mv"
echo "os_fp_mv = $&os_fp_mv"
echo "os_fpb_mv = $&os_fpb_mv"
echo "ts_fn_ns = $&ts_fn_ns"
echo "ts_fp_ns = $&ts_fp_ns"
echo "ts_fpb_ns = $&ts_fpb_ns"
echo "idd_fn_ua = $&idd_fn_ua"
echo "idd_fp_ua = $&idd_fp_ua"
echo "idd_fpb_ua = $&idd_fpb_ua"
echo "ib_ua = $&ib_ua"
* ---- AC: loop gain from the closed-loop response, A = H/(1 - H), H = OUT/IN.
* This treats the follower as an ideal differential amplifier: it neglects the OTA's common-mode gain
* (H = A/(1+A) holds only when the output depends on IN - OUT alone).
ac dec 40 1k 10g
let hn = v(outn)/v(inn)
let hp = v(outp)/v(inp)
let hb = v(outb)/v(inb)
let an = hn/(1 - hn)
let ap = hp/(1 - hp)
let ab = hb/(1 - hb)
let anm = mag(an)
let apm = mag(ap)
let abm = mag(ab)
let anp = 180/pi*cph(an)
let app = 180/pi*cph(ap)
let abp = 180/pi*cph(ab)
let a0n_db = db(anm[0])
let a0p_db = db(apm[0])
meas ac fu_n when anm=1 fall=1
meas ac fu_p when apm=1 fall=1
meas ac fu_b when abm=1 fall=1
meas ac ph_n find anp at=fu_n
meas ac ph_p find app at=fu_p
meas ac ph_b find abp at=fu_b
let pm_fn_deg = 180 + ph_n
let pm_fp_deg = 180 + ph_p
let pm_fpb_deg = 180 + ph_b
let ugf_fn_mhz = fu_n/1e6
let ugf_fp_mhz = fu_p/1e6
let ugf_fpb_mhz = fu_b/1e6
echo "a0_fn_db = $&a0n_db"
echo "a0_fp_db = $&a0p_db"
echo "ugf_fn_mhz = $&ugf_fn_mhz"
echo "ugf_fp_mhz = $&ugf_fp_mhz"
echo "ugf_fpb_mhz = $&ugf_fpb_mhz"
echo "pm_fn_deg = $&pm_fn_deg"
echo "pm_fp_deg = $&pm_fp_deg"
echo "pm_fpb_deg = $&pm_fpb_deg"
.endc
.end
