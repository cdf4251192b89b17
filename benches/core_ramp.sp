* core_ramp: I_up/I_dn of the ramp mirrors, from TRI's rise and fall on C0
XDUT vdd 0 en gate fb 0 0 a2 0 b0 0 0 0 0 0 0 0 rq ph phb vl tri ibfn ibfp ibcn ibcp core
VDD vdd 0 {vdd}
* inputs through 1 kOhm, 5 ns edges; code 16 (A2, B0), RANGE_Q high (bank off)
VEN en_s 0 PWL(0 0 100n 0 105n {vdd})
REN en_s en 1k
VA2 a2_s 0 DC {vdd}
RA2 a2_s a2 1k
VB0 b0_s 0 DC {vdd}
RB0 b0_s b0 1k
VRQ rq_s 0 DC {vdd}
RRQ rq_s rq 1k
* discharge until the biases settle, 4 us of charge from 15 us, then 4 us of discharge
VPH ph_s 0 PWL(0 0 15u 0 15.005u {vdd} 19u {vdd} 19.005u 0)
RPH ph_s ph 1k
VPHB phb_s 0 PWL(0 {vdd} 15u {vdd} 15.005u 0 19u 0 19.005u {vdd})
RPHB phb_s phb 1k
* GATE at a fixed level for an Iref near 10 uA, in place of the OTA: the figure is a ratio of two
* ramps at one Iref and needs no loop; VL at VDD/4 in place of follower_p
VGATE gate_s 0 DC {0.5*vdd+0.95}
RGATE gate_s gate 1k
VVL vl_s 0 DC {0.25*vdd}
RVL vl_s vl 1k
* loads: TRI 0.2 pF (the modulator's inputs), each bias output into its next stage's input diode
CTRI tri 0 0.2p
XLFN ibfn ibfn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLCN ibcn ibcn 0 0 sg13_hv_nmos w=2.2u l=2u ng=1 m=1
XLFP ibfp ibfp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XLCP ibcp ibcp vdd vdd sg13_hv_pmos w=4.4u l=2u ng=1 m=1
.save v(tri) v(fb) v(vdd)
.control
set num_threads=1
tran 5n 23u
* the same capacitance carries both ramps between VDD/4 and 3 VDD/4: fall time / rise time = I_up/I_dn
let vlo = 0.25*v(vdd)[0]
let vhi = 0.75*v(vdd)[0]
meas tran tr1 when v(tri)=$&vlo rise=1 td=14u
meas tran tr2 when v(tri)=$&vhi rise=1 td=14u
meas tran tf1 when v(tri)=$&vhi fall=1 td=18.9u
meas tran tf2 when v(tri)=$&vlo fall=1 td=18.9u
meas tran vfb find v(fb) at=14.9u
let ramp_ratio_err_pct = 100*((tf2-tf1)/(tr2-tr1) - 1)
print vfb
print ramp_ratio_err_pct
.endc
.end
