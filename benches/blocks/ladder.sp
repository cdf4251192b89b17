aldtri block bench: ladder (tap fractions in both ranges, supply current, EN-low current, settling)
* Signoff supplies models, cells, temperature and .param vdd. Loads: each tap drives the gate it
* drives in the IP: VH0 the follower_n input pair (an hv NMOS 8/2 gate), VL0 the follower_p input pair
* (an hv PMOS 8/2 gate), VM the ota_miller INP (an hv NMOS 8/2 gate), each with 20 fF of wire.
* EN and RANGE come from the bench through 1 kOhm with 5 ns edges.
VDD vdd 0 {vdd}
VEN en_s 0 pwl(0 0 1u 0 1.005u {vdd})
REN en_s en 1k
VRG rg_s 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
RRG rg_s rg 1k
X1 vdd 0 en rg vh0 vm vl0 ladder
* next-stage gates (source and drain at the level they sit at in the follower: tail node)
XGN vh0_d vh0 vh0_s 0 sg13_hv_nmos w=8u l=2u ng=1
VGNd vh0_d 0 {0.75*vdd-0.6}
VGNs vh0_s 0 {0.75*vdd-1.2}
XGP vl0_d vl0 vl0_s vdd sg13_hv_pmos w=8u l=2u ng=1
VGPd vl0_d 0 {0.25*vdd+0.6}
VGPs vl0_s 0 {0.25*vdd+1.2}
XGM vm_d vm vm_s 0 sg13_hv_nmos w=8u l=2u ng=1
VGMd vm_d 0 {0.5*vdd+0.6}
VGMs vm_s 0 {0.5*vdd-1.0}
CWH vh0 0 20f
CWL vl0 0 20f
CWM vm 0 20f
.save v(vdd) v(vh0) v(vm) v(vl0) v(en) v(rg) i(VDD)
.control
set num_threads=1
tran 5n 40u
let vs = v(vdd)[0]
* EN low (0.5 us): shutdown current
meas tran ioff find i(VDD) at=0.5u
* RANGE = 1 (500 kHz window), settled at 19 us
meas tran vh1 find v(vh0) at=19u
meas tran vm1 find v(vm) at=19u
meas tran vl1 find v(vl0) at=19u
meas tran ion1 find i(VDD) at=19u
* RANGE = 0 (250 kHz window), settled at 39 us
meas tran vh0r find v(vh0) at=39u
meas tran vm0 find v(vm) at=39u
meas tran vl0r find v(vl0) at=39u
meas tran ion0 find i(VDD) at=39u
* settling of VM after EN rises (to 0.1% of VDD/2), and of VH0 after the range change (to 0.1 mV): the
* last time each leaves its band, from either side (a drawn ladder's VH0 overshoots at the range change)
let vmt = 0.0005*vs
let dvm = abs(v(vm) - vm1)
meas tran tvm when dvm=$&vmt cross=last from=1u to=19u
let dvh = abs(v(vh0) - vh0r)
meas tran tvh when dvh=0.0001 cross=last from=20u
let fails = 0
if (vh1 = 0) or (vh0r = 0) or (vl1 = 0)
  let fails = 1
end
let vh1_frac = vh1/vs
let vm1_frac = vm1/vs
let vl1_frac = vl1/vs
let vh0_frac = vh0r/vs
let vm0_frac = vm0/vs
let vl0_frac = vl0r/vs
* d as the sheet defines it (target d1 = 0.0050, d0 = 0.0025)
let dh1 = 0.75 - vh1_frac
let dl1 = vl1_frac - 0.25
let dh0 = 0.75 - vh0_frac
let dl0 = vl0_frac - 0.25
let vm_err_pct = 100*(vm1_frac/0.5 - 1)
let idd_ua = -1e6*ion1
let idd0_ua = -1e6*ion0
let ioff_ua = -1e6*ioff
let t_vm_ns = 1e9*(tvm - 1.005u)
let t_vh_ns = 1e9*(tvh - 20.005u)
echo "vh1_frac = $&vh1_frac"
echo "vm1_frac = $&vm1_frac"
echo "vl1_frac = $&vl1_frac"
echo "vh0_frac = $&vh0_frac"
echo "vm0_frac = $&vm0_frac"
echo "vl0_frac = $&vl0_frac"
echo "dh1 = $&dh1"
echo "dl1 = $&dl1"
echo "dh0 = $&dh0"
echo "dl0 = $&dl0"
echo "vm_err_pct = $&vm_err_pct"
echo "idd_ua = $&idd_ua"
echo "idd0_ua = $&idd0_ua"
echo "ioff_ua = $&ioff_ua"
echo "t_vm_ns = $&t_vm_ns"
echo "t_vh_ns = $&t_vh_ns"
echo "fails = $&fails"
.endc
.end
