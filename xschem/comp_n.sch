v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comp_n} -400 -390 0 0 0.3 0.3 {}
T {two-stage continuous-time comparator, NMOS input: OUT high when INP > INN. IB: 5 uA sourced into IB by the core (3.7-6.3 uA over corners).} -400 -360 0 0 0.2 0.2 {}
T {Current: IB + tail 3 units + second stage 3 units, a unit = 0.91 IB: 33.4 uA at tt with the second stage on, 20.1 uA averaged over a period (comp.sp). Critical edge: INP rising through INN, o1 falls, P2 pulls o2 up.} -400 -330 0 0 0.2 0.2 {}
T {junction areas (as/ad/ps/pd) left unset: the kit subcircuit computes them from w, l, ng} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -20 0 0 {name=p5 lab=OUT}
C {iopin.sym} -600 0 0 0 {name=p6 lab=IB}
C {ipin.sym} -600 20 0 0 {name=p7 lab=EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l=2u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MB: IB diode, 1.1 x the mirror unit: each unit copies 0.91 IB, so the full-on total stays <= 30 uA at tt; long L for copy accuracy} 60 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MT1: tail, unit 1 of 3: tail = 2.73 IB = 13.6 uA at tt; 3 units, not 2, for gm and slew at ss, 2.7 V, 105 C (2 gave 12.0 ns there with the 0.3/3 clamp)} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MT2: tail, unit 2 of 3} 1060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M1: input, INN side (diode side); W/L 32 puts it near weak inversion, gm/Id ~23: gm ~105 uS at 4.5 uA} 1560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M2: input, INP side (output side); same as M1} 2060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=PA l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {PA: load diode; 2/0.5 keeps the o1 gate load small; Vsg ~0.9 V leaves M1 Vds > 0.3 V at 2.7 V with INN = 2.0 V} 60 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 260 0 0 {name=PB l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l25 sig_type=std_logic lab=o1}
C {lab_pin.sym} 480 260 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {PB: load mirror, equal to PA} 560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 260 0 0 {name=PR l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l29 sig_type=std_logic lab=o1}
C {lab_pin.sym} 980 260 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=l31 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {PR: clamp, triode ~60 kOhm between o1 and a: no current at balance, so no offset; holds o1 near balance so it comes back from the far end of the ramp in time (0.3/1.5 gave gain 4.5 and 15.7 ns in the first cut; 0.3/5 gave 13.1 ns at ss, 2.7 V, 105 C, 0.3/3 12.0 ns)} 1060 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 260 0 0 {name=P2A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l33 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 260 0 0 {name=l34 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1520 230 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {P2A: second stage, unit 1 of 2 of PA: 2 x 1.5 units (half the tail each) balance the 3 sink units at o1 = a (no systematic offset), and o1 drives one gate less} 1560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=P2B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l37 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1980 260 0 0 {name=l38 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2020 230 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {P2B: second stage, unit 2 of 2} 2060 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MT3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 550 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MT3: tail, unit 3 of 3} 60 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 520 0 0 {name=N2A l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l45 sig_type=std_logic lab=o2}
C {lab_pin.sym} 480 520 0 0 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 520 550 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {N2A: second stage sink, unit 1 of 3: 2.7 IB = 13.6 uA at tt} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 520 0 0 {name=N2B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l49 sig_type=std_logic lab=o2}
C {lab_pin.sym} 980 520 0 0 {name=l50 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 550 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {N2B: second stage sink, unit 2 of 3} 1060 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=N2C l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l53 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 520 0 0 {name=l54 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1520 550 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 520 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {N2C: second stage sink, unit 3 of 3} 1560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=NI1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l57 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1980 520 0 0 {name=l58 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2020 550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {NI1: first inverter, ratioed n 4/0.45 against p 0.3/0.4: trips near 0.9 V, so o2 has less to climb on the critical (rising) edge} 2060 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=PI1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l61 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 780 0 0 {name=l62 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 750 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {PI1: first inverter pull-up, weak: the falling o2 edge is not timed} 60 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 780 0 0 {name=NI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 780 0 0 {name=l66 sig_type=std_logic lab=x1}
C {lab_pin.sym} 520 810 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {NI2: output inverter: drives the latch input and its wire in < 0.5 ns} 560 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 780 0 0 {name=PI2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 780 0 0 {name=l70 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 750 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 780 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {PI2: output inverter pull-up} 1060 720 0 0 0.15 0.15 {}
C {capa.sym} 1500 780 0 0 {name=Cw_tail m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 750 0 0 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 810 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1530 720 0 0 0.15 0.15 {}
C {capa.sym} 2000 780 0 0 {name=Cw_a m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 750 0 0 {name=l75 sig_type=std_logic lab=a}
C {lab_pin.sym} 2000 810 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2030 720 0 0 0.15 0.15 {}
C {capa.sym} 0 1040 0 0 {name=Cw_o1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1010 0 0 {name=l77 sig_type=std_logic lab=o1}
C {lab_pin.sym} 0 1070 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 30 980 0 0 0.15 0.15 {}
C {capa.sym} 500 1040 0 0 {name=Cw_o2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1010 0 0 {name=l79 sig_type=std_logic lab=o2}
C {lab_pin.sym} 500 1070 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 530 980 0 0 0.15 0.15 {}
C {capa.sym} 1000 1040 0 0 {name=Cw_x1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1010 0 0 {name=l81 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1000 1070 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1030 980 0 0 0.15 0.15 {}
T {stopped: with the core's bias off IB floats, and o2 between the rails held the output inverters half on (14-94 uA after a stop); EN low puts o1 at VDD and o2 at VSS, so OUT (S) is low and no stage conducts} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l_ment sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 1300 0 0 {name=l_meng sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1330 0 1 {name=l_menu sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l_menb sig_type=std_logic lab=VSS}
T {MEN: EN inverter, small: its edge is not timed} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1300 0 0 {name=MEP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l_mept sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1300 0 0 {name=l_mepg sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 1330 0 1 {name=l_mepu sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 1300 0 1 {name=l_mepb sig_type=std_logic lab=VDD}
T {MEP: EN inverter pull-up} 560 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1300 0 0 {name=MO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l_mo1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=l_mo1g sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 1330 0 1 {name=l_mo1u sig_type=std_logic lab=o1}
C {lab_pin.sym} 1020 1300 0 1 {name=l_mo1b sig_type=std_logic lab=VDD}
T {MO1: o1 to VDD while EN is low, P2 off; 1/0.45 adds about 1 fF to o1} 1060 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l_mo2t sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 1300 0 0 {name=l_mo2g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 1330 0 1 {name=l_mo2u sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1300 0 1 {name=l_mo2b sig_type=std_logic lab=VSS}
T {MO2: o2 to VSS while EN is low, so x1 is high and OUT low} 1560 1240 0 0 0.15 0.15 {}
C {capa.sym} 2000 1300 0 0 {name=Cw_enb m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 1270 0 0 {name=l_cwenb1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2000 1330 0 0 {name=l_cwenb2 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2030 1280 0 0 0.15 0.15 {}
