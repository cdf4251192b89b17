v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {follower_p: PMOS-input five-transistor OTA in unity gain (OUT tied to the inverting gate, M2), buffers VL0 (about 1/4 VDD)
to VL, which drives the comp_p input gate (about 10 fF), 20 fF of wire, and in 500 kHz mode the range bank (about 6 pF)
held on VL through a transmission gate of about 150 Ohm.
Bias: the core sinks 3 uA (2.2 to 3.8 uA over corners, VDD/R) from IB; MB (diode from VDD) mirrors it 1:2 (fingers) to the
6 uA tail MT. Headroom at 2.7 V: IN = 0.68 V; the tail node sits a PMOS Vsg (with body effect) above IN, about 1.9 V,
leaving MT some 0.8 V; M4's Vds is OUT itself (0.68 V).
Junction areas (as, ad, ps, pd) are left unset: the kit's subcircuit computes them from w, l, ng.} -1200 -700 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -340 0 0 {name=p3 lab=IN}
C {opin.sym} -1200 -310 0 0 {name=p4 lab=OUT}
C {iopin.sym} -1200 -280 0 0 {name=p5 lab=IB}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB: diode for the 3 uA sunk from IB, one 2/2 finger; MT: tail, two such fingers (4/2 ng=2), 6 uA} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MT l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1 (IN, non-inverting) / M2 (OUT, inverting): input pair 8/2 ng=2, 3 uA each, bulk at VDD (one well
with the tail); 16 um2 of gate each for a small random offset} 40 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=nd}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M3 (diode) / M4 (output): NMOS mirror load 4/2; its Vgs (0.8-0.95 V) sits close to OUT (0.68-0.9 V),
so the mirror is nearly balanced in Vds and the systematic offset small} 40 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=nd}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=nd}
C {lab_pin.sym} 420 630 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CC model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {CC: 0.4 pF cmim at OUT: sets the loop's unity-gain frequency (6-10 MHz) well below the mirror pole at nd when the
bank is off (phase margin 86 deg); with the bank on, its 6 pF behind 150 Ohm lowers it to about 0.5 MHz (90 deg)} 840 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 270 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 800 330 0 0 {name=l26 lab=VSS}

T {estimated wire load, removed once drawn} 1200 -100 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw_nd m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 lab=nd}
C {lab_pin.sym} 1200 30 0 0 {name=l28 lab=VSS}
C {capa.sym} 1400 0 0 0 {name=Cw_tail m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=VSS}
