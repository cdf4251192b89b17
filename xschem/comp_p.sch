v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comp_p} -400 -390 0 0 0.3 0.3 {}
T {two-stage continuous-time comparator, PMOS input: OUT high when INP > INN (TRI below VL). IB: the core sinks 5 uA from IB.} -400 -360 0 0 0.2 0.2 {}
T {Current: IB + tail 3 units + second stage 3 units, a unit = 0.91 IB: 32.5 uA at tt with the second stage on, 19.8 uA averaged (comp.sp). Critical edge: INN falling through INP, o1 rises, N2 pulls o2 down.} -400 -330 0 0 0.2 0.2 {}
T {junction areas (as/ad/ps/pd) left unset: the kit subcircuit computes them from w, l, ng} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -20 0 0 {name=p5 lab=OUT}
C {iopin.sym} -600 0 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=2u w=4.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MB: IB diode, 1.1 x the mirror unit: each unit copies 0.91 IB, so the full-on total stays <= 30 uA at tt; long L for copy accuracy} 60 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MT1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MT1: tail, unit 1 of 3: tail = 2.73 IB = 13.6 uA at tt; 3 units, not 2, for gm and slew at ss, 2.7 V, 105 C (2 gave 14.6 ns there)} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MT2: tail, unit 2 of 3} 1060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M1 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {M1: input, INP side (diode side); W/L 64, gm/Id ~19 at 4.5 uA} 1560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M2 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l17 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {M2: input, INN side (output side); same as M1} 2060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=NA l=0.7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {NA: load diode; Vgs ~0.8 V keeps M1 saturated with INP = 0.675 V; L 0.7 (not 0.5) for the copy into N2 at o2 ~2 V: 1/0.5 gave 3.7 mV offset at fast_hot; 1.4/0.7, not 1.2/0.6, since the shorter clamp lowers the gain (3.3 against 4.0 mV at fast_hot)} 60 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=NB l=0.7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l25 sig_type=std_logic lab=o1}
C {lab_pin.sym} 480 260 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 290 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NB: load mirror, equal to NA} 560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=NR l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l29 sig_type=std_logic lab=o1}
C {lab_pin.sym} 980 260 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 290 0 1 {name=l31 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NR: clamp, triode ~50 kOhm between o1 and a (gate at VDD): no current at balance, so no offset; bounds o1 so it comes back from the far end of the ramp in time; 0.3/10, not 0.3/20: o1 swings less before the crossing (13.1 against 11.3 ns at ss, 2.7 V, 105 C with 3 tail units)} 1060 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=N2A l=0.7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l33 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 260 0 0 {name=l34 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1520 290 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {N2A: second stage, unit 1 of 2 of NA: 2 x 1.5 units (half the tail each) balance the 3 source units at o1 = a (no systematic offset), and o1 drives one gate less} 1560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 260 0 0 {name=N2B l=0.7u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l37 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1980 260 0 0 {name=l38 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2020 290 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {N2B: second stage, unit 2 of 2} 2060 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MT3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 490 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MT3: tail, unit 3 of 3} 60 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 520 0 0 {name=P2A l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l45 sig_type=std_logic lab=o2}
C {lab_pin.sym} 480 520 0 0 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 520 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {P2A: second stage source, unit 1 of 3: 2.7 IB = 13.6 uA at tt} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 520 0 0 {name=P2B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 550 0 1 {name=l49 sig_type=std_logic lab=o2}
C {lab_pin.sym} 980 520 0 0 {name=l50 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 490 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 520 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {P2B: second stage source, unit 2 of 3} 1060 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 520 0 0 {name=P2C l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l53 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 520 0 0 {name=l54 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1520 490 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 520 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {P2C: second stage source, unit 3 of 3} 1560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=NI1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 520 0 0 {name=l58 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2020 550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {NI1: output inverter, ratioed n 0.3/0.45 against p 6/0.4: trips near VDD - 1 V, so o2 has less to fall on the critical edge; drives the latch input} 2060 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=PI1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 780 0 0 {name=l62 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 750 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {PI1: output inverter pull-up (critical edge: o2 falls, OUT rises)} 60 720 0 0 0.15 0.15 {}
C {capa.sym} 500 780 0 0 {name=Cw_tail m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 750 0 0 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 810 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 530 720 0 0 0.15 0.15 {}
C {capa.sym} 1000 780 0 0 {name=Cw_a m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 750 0 0 {name=l67 sig_type=std_logic lab=a}
C {lab_pin.sym} 1000 810 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1030 720 0 0 0.15 0.15 {}
C {capa.sym} 1500 780 0 0 {name=Cw_o1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 750 0 0 {name=l69 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1500 810 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1530 720 0 0 0.15 0.15 {}
C {capa.sym} 2000 780 0 0 {name=Cw_o2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 750 0 0 {name=l71 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2000 810 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2030 720 0 0 0.15 0.15 {}
