v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota_miller: two-stage Miller OTA of the V-to-I converter. INP = VM (VDD/2, ladder), INN = FB; OUT = GATE drives the
core's NMOS follower MNF (hv 40/1 ng=4), whose source FB carries R5 (133-205 kOhm) to VSS: Iref = VM/R5, 10 uA at tt.
Polarity: INN is M1 (diode side of the mirror), INP is M2; the PMOS second stage inverts, so GATE rises with INP.
Bias: own rppd resistor RB into the diode MNB (not self-biased: no zero-current state, no start-up circuit).
Currents at tt 3.3 V: bias 3 uA, tail 4 uA, second stage 10 uA: 17 uA in all. Mirror ratios by fingers of one unit.
OUT swing: M6 works at the current density of M4 in moderate inversion (0.25 uA/um at L 1 um), so its Vsd(sat) stays
near 0.1 V and OUT reaches within 0.2 V of VDD at 2.7 V, ss, -40 C (GATE needs about 2.42 V there).
EN low: MSB opens the bias, MDB pulls its gate line low, MPU pulls the first-stage output to VDD (M6 off), MPD holds OUT at VSS.
Junction areas (as, ad, ps, pd) are left unset: the kit's subcircuit computes them from w, l, ng.} -1400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -1400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -1400 -310 0 0 {name=p4 lab=INP}
C {ipin.sym} -1400 -280 0 0 {name=p5 lab=INN}
C {opin.sym} -1400 -250 0 0 {name=p6 lab=OUT}

C {sg13g2_pr/rppd.sym} -800 0 0 0 {name=RB w=0.5e-6 l=110.7e-6 model=rppd body=VSS spiceprefix=X b=15 m=1}
T {RB: 915 kOhm (w 0.5 um, 16 legs of 110.7 um): (VDD - Vgs(MNB)) / RB = 3 uA at tt 3.3 V
(17 uA in all); it falls to about 2 uA at 2.7 V, ss, -40 C, wcs and rises to about 3.8 uA at 3.6 V, ff, 105 C, bcs} -760 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -800 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -800 30 0 0 {name=l2 lab=rb}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 200 0 0 {name=MSB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MSB: bias switch, 1/0.45; Vgs above 1.8 V when on, a few kOhm against 833 kOhm} -760 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 170 0 1 {name=l3 lab=rb}
C {lab_pin.sym} -820 200 0 0 {name=l4 lab=EN}
C {lab_pin.sym} -780 230 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} -780 200 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 400 0 0 {name=MNB l=2u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MNB: bias diode, 3 fingers of 2/2 (1 uA per finger at tt). MT has 4 such fingers (4 uA), M7 has 10 (10 uA)} -760 440 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 370 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} -820 400 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} -780 430 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -780 400 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 600 0 0 {name=MDB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MDB: holds nbias at VSS while EN is low} -760 600 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 570 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} -820 600 0 0 {name=l12 lab=enb}
C {lab_pin.sym} -780 630 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -780 600 0 1 {name=l14 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 400 0 0 {name=MIP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MIP/MIN: inverter making enb from EN} -360 500 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 370 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -420 400 0 0 {name=l16 lab=EN}
C {lab_pin.sym} -380 430 0 1 {name=l17 lab=enb}
C {lab_pin.sym} -380 400 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 600 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l19 lab=enb}
C {lab_pin.sym} -420 600 0 0 {name=l20 lab=EN}
C {lab_pin.sym} -380 630 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -380 600 0 1 {name=l22 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M3 (diode) / M4: PMOS mirror load 8/1 ng=2, 2 uA each (0.25 uA/um)} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l28 lab=n1}
C {lab_pin.sym} 420 30 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 420 0 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M6 l=1u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M6: second stage, 10 fingers of M4's 4/1 (10 uA, 5x M4): with M7 at 10 fingers of MNB's unit, the
current ratios match and the systematic offset is nil} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l32 lab=n2}
C {lab_pin.sym} 820 30 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 820 0 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MPU l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MPU: EN low pulls n2 to VDD, so M6 is off} 440 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 420 -270 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 420 -300 0 1 {name=l38 lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M1 (INN) / M2 (INP): input pair 8/2 ng=2, 2 uA each, near weak inversion (gm about 50 uS);
16 um2 of gate each for a random offset near 1 mV} 40 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l39 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=INN}
C {lab_pin.sym} 20 230 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 380 200 0 0 {name=l44 lab=INP}
C {lab_pin.sym} 420 230 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MT l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MT: tail, 4 fingers of 2/2, 4 uA} 440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 470 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 380 500 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 420 530 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=M7 l=2u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M7: second-stage sink, 10 fingers of 2/2, 10 uA} 840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 470 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 780 500 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 820 530 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MPD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPD: EN low holds OUT (GATE) at VSS} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 470 0 1 {name=l55 lab=OUT}
C {lab_pin.sym} 1180 500 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1220 530 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l58 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CC model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {CC: 0.5 pF Miller capacitor: loop unity gain 5-8 MHz, well under the output pole (gm6 over the GATE load)
and the follower pole at FB: phase margin 69-76 deg at R5 = 133 and 205 kOhm (v2i bench, five corners)} 1240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l59 lab=OUT}
C {lab_pin.sym} 1200 30 0 0 {name=l60 lab=nz}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RZ w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RZ: 5 kOhm nulling resistor, a little above 1/gm6, moves the right-half-plane zero of CC into the left half} 1240 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=l61 lab=nz}
C {lab_pin.sym} 1200 230 0 0 {name=l62 lab=n2}

T {estimated wire load, removed once drawn} 1800 -100 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=Cw_rb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -30 0 0 {name=l63 lab=rb}
C {lab_pin.sym} 1800 30 0 0 {name=l64 lab=VSS}
C {capa.sym} 2000 0 0 0 {name=Cw_nbias m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -30 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 2000 30 0 0 {name=l66 lab=VSS}
C {capa.sym} 2200 0 0 0 {name=Cw_enb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -30 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 2200 30 0 0 {name=l68 lab=VSS}
C {capa.sym} 2400 0 0 0 {name=Cw_n1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 -30 0 0 {name=l69 lab=n1}
C {lab_pin.sym} 2400 30 0 0 {name=l70 lab=VSS}
C {capa.sym} 1800 200 0 0 {name=Cw_n2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 170 0 0 {name=l71 lab=n2}
C {lab_pin.sym} 1800 230 0 0 {name=l72 lab=VSS}
C {capa.sym} 2000 200 0 0 {name=Cw_tail m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 170 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 2000 230 0 0 {name=l74 lab=VSS}
C {capa.sym} 2200 200 0 0 {name=Cw_nz m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 170 0 0 {name=l75 lab=nz}
C {lab_pin.sym} 2200 230 0 0 {name=l76 lab=VSS}
