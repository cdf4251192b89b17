v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {follower_n: NMOS-input five-transistor OTA in unity gain (OUT tied to the inverting gate, M2), buffers VH0 (about 3/4 VDD)
to VH, which drives only the comp_n input gate (about 10 fF) and 20 fF of wire.
Bias: the core sources 3 uA (2.2 to 3.8 uA over corners, VDD/R) into IB; MB mirrors it 1:2 (fingers) to the 6 uA tail MT.
Headroom at 2.7 V: VDD - IN = 0.68 V is the Vsd of M4; M1's drain sits a PMOS Vsg below VDD and its source an NMOS Vgs
(with body effect) below IN, so M1 keeps some 0.5 V of Vds.
Junction areas (as, ad, ps, pd) are left unset: the kit's subcircuit computes them from w, l, ng.} -1200 -700 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -340 0 0 {name=p3 lab=IN}
C {opin.sym} -1200 -310 0 0 {name=p4 lab=OUT}
C {iopin.sym} -1200 -280 0 0 {name=p5 lab=IB}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M3 (diode) / M4 (output): PMOS mirror load 4/2. Long L for output resistance (gain, so small
systematic offset), wide enough that Vsg stays near 1 V at 2.7 V, ss, -40 C} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=nd}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M1 (IN, non-inverting) / M2 (OUT, inverting): input pair 8/2 ng=2, 3 uA each, near weak inversion:
gm about 70 uS; 16 um2 of gate each for a small random offset} 40 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=nd}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB: diode for the 3 uA from IB, one 2/2 finger; MT: tail, two such fingers (4/2 ng=2), 6 uA} 40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l17 lab=IB}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MT l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 380 500 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 420 530 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l24 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CC model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {CC: 0.4 pF cmim at OUT: sets the loop's unity-gain frequency (gm1/CC, 10-15 MHz) well below the mirror pole at nd;
phase margin 79-82 deg with the comparator gate and wire (follower bench, five corners)} 840 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 800 230 0 0 {name=l26 lab=VSS}

T {estimated wire load, removed once drawn} 1200 -100 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw_nd m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 lab=nd}
C {lab_pin.sym} 1200 30 0 0 {name=l28 lab=VSS}
C {capa.sym} 1400 0 0 0 {name=Cw_tail m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=VSS}
