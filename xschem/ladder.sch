v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ladder: threshold ladder of aldtri. rppd string, w 2 um, 330 kOhm (10 uA at 3.3 V), one NMOS power-down switch at the grounded end.
Taps (fraction of VDD, first cut d1 = 0.0050, d0 = 0.0025):
  th0 = 1 - RT/Rs = 0.7475 (RANGE 0, 250 kHz)   th1 = 1 - (RT+RH)/Rs = 0.7450 (RANGE 1, 500 kHz)
  VM  = 0.5000 (equal halves: RT+RH+RMH = RB+RL+RML + MEN)
  tl1 = (RB+RL)/Rs = 0.2550 (RANGE 1)            tl0 = RB/Rs = 0.2525 (RANGE 0)
How d maps to segments (Rs = 330 kOhm, keep each half at Rs/2 so that VM stays at VDD/2):
  RT = Rs*(0.25 + dH0)   RH = Rs*(dH1 - dH0)   RMH = Rs*(0.25 - dH1)
  RB = Rs*(0.25 + dL0) - 70 Ohm (MEN at tt)   RL = Rs*(dL1 - dL0)   RML = Rs*(0.25 - dL1)
rppd w 2 um: R = 35 Ohm (heads) + 129.61 Ohm/um * l. To move d by 0.001 move 330 Ohm (2.546 um of l) between the segments.
VH0 feeds the gate of follower_n, VL0 the gate of follower_p, VM the INP gate of ota_miller: no DC current leaves a tap,
so the tap transmission gates carry none and add no error.
Junction areas (as, ad, ps, pd) are left unset: the kit's subcircuit computes them from w, l, ng.} -1200 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -1200 -310 0 0 {name=p4 lab=RANGE}
C {opin.sym} -1200 -280 0 0 {name=p5 lab=VH0}
C {opin.sym} -1200 -250 0 0 {name=p6 lab=VM}
C {opin.sym} -1200 -220 0 0 {name=p7 lab=VL0}

C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT w=2e-6 l=642.63e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RT 83.325 kOhm = Rs*(0.25 + dH0): top segment, sets the 250 kHz upper tap} 40 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=th0}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RH w=2e-6 l=6.095e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RH 825 Ohm = Rs*(dH1 - dH0): step between the two upper taps} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=th0}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=th1}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RMH w=2e-6 l=623.52e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RMH 80.85 kOhm = Rs*(0.25 - dH1)} 40 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=th1}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=VM}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RML w=2e-6 l=623.52e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RML 80.85 kOhm = Rs*(0.25 - dL1), equal to RMH} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=VM}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=tl1}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RL w=2e-6 l=6.095e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RL 825 Ohm = Rs*(dL1 - dL0): step between the two lower taps} 40 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=l9 lab=tl1}
C {lab_pin.sym} 0 830 0 0 {name=l10 lab=tl0}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RB w=2e-6 l=642.09e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RB 83.255 kOhm = Rs*(0.25 + dL0) less the 70 Ohm of MEN at tt (0.54 um of l): bottom segment, sets the 250 kHz lower tap} 40 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 0 {name=l11 lab=tl0}
C {lab_pin.sym} 0 1030 0 0 {name=l12 lab=nb}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MEN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MEN: power-down switch, EN low cuts the string (no current, taps rise to VDD).
20/0.45 ng=4 at full gate drive: 70 Ohm at tt (0.02% of the string, taken out of RB),
its PVT spread moves VM by under 0.01% (ladder bench, five corners)} 40 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l13 lab=nb}
C {lab_pin.sym} -20 1200 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 1230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MINN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=rangeb}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=RANGE}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MINP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MINP/MINN: inverter making rangeb from RANGE; it only drives four TG gates (about 10 fF)} 860 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=RANGE}
C {lab_pin.sym} 820 -170 0 1 {name=l23 lab=rangeb}
C {lab_pin.sym} 820 -200 0 1 {name=l24 lab=VDD}

T {Tap transmission gates: 1/0.45 n, 1/0.4 p. They carry no DC current (the taps feed gates only), so their
resistance does not enter the tap voltage; it only sets settling, some 10 ns. Near 3/4 VDD the PMOS conducts
(Vsg = 0.75 VDD), near 1/4 VDD the NMOS does (Vgs = 0.75 VDD).} 800 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MH1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l25 lab=th1}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=RANGE}
C {lab_pin.sym} 820 430 0 1 {name=l27 lab=VH0}
C {lab_pin.sym} 820 400 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MH1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {TG H1: th1 to VH0 when RANGE = 1} 1060 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 1 {name=l29 lab=th1}
C {lab_pin.sym} 980 400 0 0 {name=l30 lab=rangeb}
C {lab_pin.sym} 1020 430 0 1 {name=l31 lab=VH0}
C {lab_pin.sym} 1020 400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MH0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l33 lab=th0}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=rangeb}
C {lab_pin.sym} 820 630 0 1 {name=l35 lab=VH0}
C {lab_pin.sym} 820 600 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MH0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {TG H0: th0 to VH0 when RANGE = 0} 1060 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 1 {name=l37 lab=th0}
C {lab_pin.sym} 980 600 0 0 {name=l38 lab=RANGE}
C {lab_pin.sym} 1020 630 0 1 {name=l39 lab=VH0}
C {lab_pin.sym} 1020 600 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=ML1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l41 lab=tl1}
C {lab_pin.sym} 780 800 0 0 {name=l42 lab=RANGE}
C {lab_pin.sym} 820 830 0 1 {name=l43 lab=VL0}
C {lab_pin.sym} 820 800 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=ML1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {TG L1: tl1 to VL0 when RANGE = 1} 1060 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 770 0 1 {name=l45 lab=tl1}
C {lab_pin.sym} 980 800 0 0 {name=l46 lab=rangeb}
C {lab_pin.sym} 1020 830 0 1 {name=l47 lab=VL0}
C {lab_pin.sym} 1020 800 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=ML0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l49 lab=tl0}
C {lab_pin.sym} 780 1000 0 0 {name=l50 lab=rangeb}
C {lab_pin.sym} 820 1030 0 1 {name=l51 lab=VL0}
C {lab_pin.sym} 820 1000 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=ML0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {TG L0: tl0 to VL0 when RANGE = 0} 1060 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 970 0 1 {name=l53 lab=tl0}
C {lab_pin.sym} 980 1000 0 0 {name=l54 lab=RANGE}
C {lab_pin.sym} 1020 1030 0 1 {name=l55 lab=VL0}
C {lab_pin.sym} 1020 1000 0 1 {name=l56 lab=VDD}

T {estimated wire load, removed once drawn} 1600 -100 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw_th0 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -30 0 0 {name=l57 lab=th0}
C {lab_pin.sym} 1600 30 0 0 {name=l58 lab=VSS}
C {capa.sym} 1800 0 0 0 {name=Cw_th1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -30 0 0 {name=l59 lab=th1}
C {lab_pin.sym} 1800 30 0 0 {name=l60 lab=VSS}
C {capa.sym} 2000 0 0 0 {name=Cw_tl1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -30 0 0 {name=l61 lab=tl1}
C {lab_pin.sym} 2000 30 0 0 {name=l62 lab=VSS}
C {capa.sym} 2200 0 0 0 {name=Cw_tl0 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -30 0 0 {name=l63 lab=tl0}
C {lab_pin.sym} 2200 30 0 0 {name=l64 lab=VSS}
C {capa.sym} 1600 200 0 0 {name=Cw_nb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 170 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 1600 230 0 0 {name=l66 lab=VSS}
C {capa.sym} 1800 200 0 0 {name=Cw_rangeb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 170 0 0 {name=l67 lab=rangeb}
C {lab_pin.sym} 1800 230 0 0 {name=l68 lab=VSS}
