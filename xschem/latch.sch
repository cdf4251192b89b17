v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {latch} -400 -420 0 0 0.3 0.3 {}
T {RS latch (reset wins), range flop, ENQ flop and drivers. S high: discharge (PH 0, PHB 1, CLK 1, CLKB 0). R high or ENQ low: charge (PH 1, PHB 0, CLK 0, CLKB 1).} -400 -390 0 0 0.2 0.2 {}
T {PH is PHB inverted once more, so PHB switches first in both edges. RANGE_Q takes RANGE when PH rises (master-slave, non-overlapping clocks phim/phis);} -400 -360 0 0 0.2 0.2 {}
T {while ENQ is low both latches are open and RANGE_Q follows RANGE. ENQ takes EN at the same edge in a flop of its own (F8-F10), and while ENQ is low its flop is open, so EN rising sets ENQ at once; EN enters nothing else.} -400 -330 0 0 0.2 0.2 {}
T {A stop therefore waits for the end of a discharge phase, and an EN edge near that edge only decides between stopping now or one period later, both with CLK low. ENQ powers up low (F11): es and enqb lean high (cmim to VDD), e1 low (strong pull-down).} -400 -315 0 0 0.2 0.2 {}
T {junction areas (as/ad/ps/pd) left unset: the kit subcircuit computes them from w, l, ng} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -60 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=S}
C {ipin.sym} -600 -20 0 0 {name=p5 lab=R}
C {ipin.sym} -600 0 0 0 {name=p6 lab=RANGE}
C {opin.sym} -600 20 0 0 {name=p7 lab=CLK}
C {opin.sym} -600 40 0 0 {name=p8 lab=CLKB}
C {opin.sym} -600 60 0 0 {name=p9 lab=PH}
C {opin.sym} -600 80 0 0 {name=p10 lab=PHB}
C {opin.sym} -600 100 0 0 {name=p11 lab=RANGE_Q}
C {opin.sym} -600 120 0 0 {name=p12 lab=ENQ}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=NEB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=enqb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {NEB: enqb = not e1: 1/0.45, 2/0.4 drive the NOR3's enqb gates and the ENQ driver} 60 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=PEB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 sig_type=std_logic lab=enqb}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=e1}
C {lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {PEB: EB pull-up} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=NQR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=R}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NQR: NOR3 pull-down by R: reset (charge) wins over set} 1060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=NQE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=enqb}
C {lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NQE: NOR3 pull-down by enqb: ENQ low holds the charge phase} 1560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=NQF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {NQF: NOR3 pull-down by qb: latch feedback} 2060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=PQE l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l21 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=enqb}
C {lab_pin.sym} 2520 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {PQE: NOR3 pull-up stack, 3 in series: 3x the width of a single pull-up} 2560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=PQR l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=R}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {PQR: NOR3 pull-up stack} 60 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 260 0 0 {name=PQF l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 260 0 0 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 230 0 1 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 520 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {PQF: NOR3 pull-up stack, qb last: set reaches q through it} 560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=NBS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 260 0 0 {name=l34 sig_type=std_logic lab=S}
C {lab_pin.sym} 1020 290 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {NBS: NOR2 pull-down by S: set path, first stage} 1060 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=NBF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l37 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 260 0 0 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 290 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {NBF: NOR2 pull-down by q: latch feedback} 1560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=PBS l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l41 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1980 260 0 0 {name=l42 sig_type=std_logic lab=S}
C {lab_pin.sym} 2020 230 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 260 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {PBS: NOR2 pull-up stack, 2 in series} 2060 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 260 0 0 {name=PBF l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 290 0 1 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2480 260 0 0 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 2520 230 0 1 {name=l47 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2520 260 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {PBF: NOR2 pull-up stack} 2560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=NQN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {NQN: qn = not q: drives the PHB and CLK drivers and the flop clock gates} 60 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 520 0 0 {name=PQN l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l53 sig_type=std_logic lab=qn}
C {lab_pin.sym} 480 520 0 0 {name=l54 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 490 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 520 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {PQN: QN pull-up} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 520 0 0 {name=NDPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l57 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 980 520 0 0 {name=l58 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1020 550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {NDPB: PHB driver: 2 switch gates (2/0.45) + 20 fF + the PH driver} 1060 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 520 0 0 {name=PDPB l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l61 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1480 520 0 0 {name=l62 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1520 490 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 520 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {PDPB: DPB pull-up} 1560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=NDPH l=1.1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l65 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1980 520 0 0 {name=l66 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 2020 550 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 520 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {NDPH: PH driver, fed from PHB and weak on purpose (long L): PH follows PHB by 0.3-1 ns in both edges} 2060 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 520 0 0 {name=PDPH l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 550 0 1 {name=l69 sig_type=std_logic lab=PH}
C {lab_pin.sym} 2480 520 0 0 {name=l70 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 2520 490 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 520 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {PDPH: DPH pull-up} 2560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=NDCK l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 810 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {NDCK: CLK driver: hv inverter 2/4 + 50 fF + the CLKB driver} 60 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 780 0 0 {name=PDCK l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l77 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 480 780 0 0 {name=l78 sig_type=std_logic lab=qn}
C {lab_pin.sym} 520 750 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 780 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {PDCK: DCK pull-up} 560 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 780 0 0 {name=NDCB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l81 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 980 780 0 0 {name=l82 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 810 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 780 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {NDCB: CLKB driver: hv inverter 2/4 + 50 fF} 1060 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 780 0 0 {name=PDCB l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l85 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1480 780 0 0 {name=l86 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1520 750 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 780 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {PDCB: DCB pull-up} 1560 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 780 0 0 {name=NME l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l89 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1980 780 0 0 {name=l90 sig_type=std_logic lab=ENQ}
C {lab_pin.sym} 2020 810 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 780 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {NME: OAI21 phim = not(ENQ and (qn or phis)): masters open in discharge or while ENQ is low} 2060 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 780 0 0 {name=NMQ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 750 0 1 {name=l93 sig_type=std_logic lab=phim}
C {lab_pin.sym} 2480 780 0 0 {name=l94 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2520 810 0 1 {name=l95 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2520 780 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {NMQ: OAI21 pull-down} 2560 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=NMS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 sig_type=std_logic lab=phim}
C {lab_pin.sym} -20 1040 0 0 {name=l98 sig_type=std_logic lab=phis}
C {lab_pin.sym} 20 1070 0 1 {name=l99 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 1040 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {NMS: OAI21 pull-down; phis cross-coupled: master opens only after the slave closed} 60 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1040 0 0 {name=PME l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l101 sig_type=std_logic lab=phim}
C {lab_pin.sym} 480 1040 0 0 {name=l102 sig_type=std_logic lab=ENQ}
C {lab_pin.sym} 520 1010 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1040 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {PME: OAI21 pull-up} 560 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1040 0 0 {name=PMQ l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l105 sig_type=std_logic lab=m2}
C {lab_pin.sym} 980 1040 0 0 {name=l106 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1020 1010 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1040 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {PMQ: OAI21 pull-up stack} 1060 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1040 0 0 {name=PMS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l109 sig_type=std_logic lab=phim}
C {lab_pin.sym} 1480 1040 0 0 {name=l110 sig_type=std_logic lab=phis}
C {lab_pin.sym} 1520 1010 0 1 {name=l111 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1520 1040 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {PMS: OAI21 pull-up stack} 1560 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1040 0 0 {name=NSQ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 1 {name=l113 sig_type=std_logic lab=phis}
C {lab_pin.sym} 1980 1040 0 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 2020 1070 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1040 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {NSQ: AOI21 phis = not(q or (phim and ENQ)): slaves open in charge phase, after the masters closed} 2060 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1040 0 0 {name=NSM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1010 0 1 {name=l117 sig_type=std_logic lab=phis}
C {lab_pin.sym} 2480 1040 0 0 {name=l118 sig_type=std_logic lab=phim}
C {lab_pin.sym} 2520 1070 0 1 {name=l119 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2520 1040 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {NSM: AOI21 pull-down stack} 2560 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=NSE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 sig_type=std_logic lab=m3}
C {lab_pin.sym} -20 1300 0 0 {name=l122 sig_type=std_logic lab=ENQ}
C {lab_pin.sym} 20 1330 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {NSE: AOI21 pull-down stack} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1300 0 0 {name=PSQ l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1330 0 1 {name=l125 sig_type=std_logic lab=m4}
C {lab_pin.sym} 480 1300 0 0 {name=l126 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 1270 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1300 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {PSQ: AOI21 pull-up} 560 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1300 0 0 {name=PSM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1330 0 1 {name=l129 sig_type=std_logic lab=phis}
C {lab_pin.sym} 980 1300 0 0 {name=l130 sig_type=std_logic lab=phim}
C {lab_pin.sym} 1020 1270 0 1 {name=l131 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1020 1300 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {PSM: AOI21 pull-up} 1060 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1300 0 0 {name=PSE l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l133 sig_type=std_logic lab=phis}
C {lab_pin.sym} 1480 1300 0 0 {name=l134 sig_type=std_logic lab=ENQ}
C {lab_pin.sym} 1520 1270 0 1 {name=l135 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1520 1300 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {PSE: AOI21 pull-up} 1560 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1300 0 0 {name=NCM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l137 sig_type=std_logic lab=phimb}
C {lab_pin.sym} 1980 1300 0 0 {name=l138 sig_type=std_logic lab=phim}
C {lab_pin.sym} 2020 1330 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1300 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {NCM: master clock complement} 2060 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1300 0 0 {name=PCM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1330 0 1 {name=l141 sig_type=std_logic lab=phimb}
C {lab_pin.sym} 2480 1300 0 0 {name=l142 sig_type=std_logic lab=phim}
C {lab_pin.sym} 2520 1270 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1300 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {PCM: CM pull-up} 2560 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=NCS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l145 sig_type=std_logic lab=phisb}
C {lab_pin.sym} -20 1560 0 0 {name=l146 sig_type=std_logic lab=phis}
C {lab_pin.sym} 20 1590 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {NCS: slave clock complement} 60 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1560 0 0 {name=PCS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1590 0 1 {name=l149 sig_type=std_logic lab=phisb}
C {lab_pin.sym} 480 1560 0 0 {name=l150 sig_type=std_logic lab=phis}
C {lab_pin.sym} 520 1530 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1560 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {PCS: CS pull-up} 560 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1560 0 0 {name=NTM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l153 sig_type=std_logic lab=mm}
C {lab_pin.sym} 980 1560 0 0 {name=l154 sig_type=std_logic lab=phim}
C {lab_pin.sym} 1020 1590 0 1 {name=l155 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1020 1560 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {NTM: master transmission gate, n} 1060 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1560 0 0 {name=PTM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1590 0 1 {name=l157 sig_type=std_logic lab=mm}
C {lab_pin.sym} 1480 1560 0 0 {name=l158 sig_type=std_logic lab=phimb}
C {lab_pin.sym} 1520 1530 0 1 {name=l159 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1520 1560 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {PTM: master transmission gate, p} 1560 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1560 0 0 {name=NMI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l161 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1980 1560 0 0 {name=l162 sig_type=std_logic lab=mm}
C {lab_pin.sym} 2020 1590 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1560 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {NMI: master inverter} 2060 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1560 0 0 {name=PMI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1590 0 1 {name=l165 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2480 1560 0 0 {name=l166 sig_type=std_logic lab=mm}
C {lab_pin.sym} 2520 1530 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1560 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {PMI: MI pull-up} 2560 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=NMK l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l169 sig_type=std_logic lab=mm}
C {lab_pin.sym} -20 1820 0 0 {name=l170 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 1850 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1820 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {NMK: master keeper, weak (long L): the gate overwrites it} 60 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1820 0 0 {name=PMK l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1850 0 1 {name=l173 sig_type=std_logic lab=mm}
C {lab_pin.sym} 480 1820 0 0 {name=l174 sig_type=std_logic lab=mb}
C {lab_pin.sym} 520 1790 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1820 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {PMK: MK pull-up} 560 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1820 0 0 {name=NTS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 1 {name=l177 sig_type=std_logic lab=ss}
C {lab_pin.sym} 980 1820 0 0 {name=l178 sig_type=std_logic lab=phis}
C {lab_pin.sym} 1020 1850 0 1 {name=l179 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 1820 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {NTS: slave transmission gate, n} 1060 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1820 0 0 {name=PTS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1850 0 1 {name=l181 sig_type=std_logic lab=ss}
C {lab_pin.sym} 1480 1820 0 0 {name=l182 sig_type=std_logic lab=phisb}
C {lab_pin.sym} 1520 1790 0 1 {name=l183 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1520 1820 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {PTS: slave transmission gate, p} 1560 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1820 0 0 {name=NSI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 1 {name=l185 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1980 1820 0 0 {name=l186 sig_type=std_logic lab=ss}
C {lab_pin.sym} 2020 1850 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1820 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {NSI: slave inverter: q1 = RANGE as captured} 2060 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1820 0 0 {name=PSI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1850 0 1 {name=l189 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2480 1820 0 0 {name=l190 sig_type=std_logic lab=ss}
C {lab_pin.sym} 2520 1790 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1820 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {PSI: SI pull-up} 2560 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=NSK l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l193 sig_type=std_logic lab=ss}
C {lab_pin.sym} -20 2080 0 0 {name=l194 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 2110 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {NSK: slave keeper, weak (long L)} 60 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2080 0 0 {name=PSK l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2110 0 1 {name=l197 sig_type=std_logic lab=ss}
C {lab_pin.sym} 480 2080 0 0 {name=l198 sig_type=std_logic lab=q1}
C {lab_pin.sym} 520 2050 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 2080 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {PSK: SK pull-up} 560 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2080 0 0 {name=NRB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 1 {name=l201 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 980 2080 0 0 {name=l202 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1020 2110 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2080 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {NRB: RANGE_Q buffer, first stage} 1060 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2080 0 0 {name=PRB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2110 0 1 {name=l205 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1480 2080 0 0 {name=l206 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1520 2050 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2080 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {PRB: RB pull-up} 1560 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2080 0 0 {name=NRD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 1 {name=l209 sig_type=std_logic lab=RANGE_Q}
C {lab_pin.sym} 1980 2080 0 0 {name=l210 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 2020 2110 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2080 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {NRD: RANGE_Q driver: ~100 fF of bank switch gates, edge ~1 ns} 2060 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 2080 0 0 {name=PRD l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2110 0 1 {name=l213 sig_type=std_logic lab=RANGE_Q}
C {lab_pin.sym} 2480 2080 0 0 {name=l214 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 2520 2050 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 2080 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {PRD: RD pull-up} 2560 2020 0 0 0.15 0.15 {}
C {capa.sym} 0 2340 0 0 {name=Cw_enqb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2310 0 0 {name=l217 sig_type=std_logic lab=enqb}
C {lab_pin.sym} 0 2370 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 30 2280 0 0 0.15 0.15 {}
C {capa.sym} 500 2340 0 0 {name=Cw_q m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 2310 0 0 {name=l219 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 2370 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 530 2280 0 0 0.15 0.15 {}
C {capa.sym} 1000 2340 0 0 {name=Cw_qb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 2310 0 0 {name=l221 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1000 2370 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1030 2280 0 0 0.15 0.15 {}
C {capa.sym} 1500 2340 0 0 {name=Cw_s1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 2310 0 0 {name=l223 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1500 2370 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1530 2280 0 0 0.15 0.15 {}
C {capa.sym} 2000 2340 0 0 {name=Cw_s2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 2310 0 0 {name=l225 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2000 2370 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2030 2280 0 0 0.15 0.15 {}
C {capa.sym} 2500 2340 0 0 {name=Cw_s3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 2310 0 0 {name=l227 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2500 2370 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2530 2280 0 0 0.15 0.15 {}
C {capa.sym} 0 2600 0 0 {name=Cw_qn m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2570 0 0 {name=l229 sig_type=std_logic lab=qn}
C {lab_pin.sym} 0 2630 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 30 2540 0 0 0.15 0.15 {}
C {capa.sym} 500 2600 0 0 {name=Cw_m1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 2570 0 0 {name=l231 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 2630 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 530 2540 0 0 0.15 0.15 {}
C {capa.sym} 1000 2600 0 0 {name=Cw_m2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 2570 0 0 {name=l233 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1000 2630 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1030 2540 0 0 0.15 0.15 {}
C {capa.sym} 1500 2600 0 0 {name=Cw_m3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 2570 0 0 {name=l235 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1500 2630 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1530 2540 0 0 0.15 0.15 {}
C {capa.sym} 2000 2600 0 0 {name=Cw_m4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 2570 0 0 {name=l237 sig_type=std_logic lab=m4}
C {lab_pin.sym} 2000 2630 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2030 2540 0 0 0.15 0.15 {}
C {capa.sym} 2500 2600 0 0 {name=Cw_phim m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 2570 0 0 {name=l239 sig_type=std_logic lab=phim}
C {lab_pin.sym} 2500 2630 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2530 2540 0 0 0.15 0.15 {}
C {capa.sym} 0 2860 0 0 {name=Cw_phis m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2830 0 0 {name=l241 sig_type=std_logic lab=phis}
C {lab_pin.sym} 0 2890 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 30 2800 0 0 0.15 0.15 {}
C {capa.sym} 500 2860 0 0 {name=Cw_phimb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 2830 0 0 {name=l243 sig_type=std_logic lab=phimb}
C {lab_pin.sym} 500 2890 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 530 2800 0 0 0.15 0.15 {}
C {capa.sym} 1000 2860 0 0 {name=Cw_phisb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 2830 0 0 {name=l245 sig_type=std_logic lab=phisb}
C {lab_pin.sym} 1000 2890 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1030 2800 0 0 0.15 0.15 {}
C {capa.sym} 1500 2860 0 0 {name=Cw_mm m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 2830 0 0 {name=l247 sig_type=std_logic lab=mm}
C {lab_pin.sym} 1500 2890 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1530 2800 0 0 0.15 0.15 {}
C {capa.sym} 2000 2860 0 0 {name=Cw_mb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 2830 0 0 {name=l249 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2000 2890 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2030 2800 0 0 0.15 0.15 {}
C {capa.sym} 2500 2860 0 0 {name=Cw_ss m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 2830 0 0 {name=l251 sig_type=std_logic lab=ss}
C {lab_pin.sym} 2500 2890 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2530 2800 0 0 0.15 0.15 {}
C {capa.sym} 0 3120 0 0 {name=Cw_q1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3090 0 0 {name=l253 sig_type=std_logic lab=q1}
C {lab_pin.sym} 0 3150 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 30 3060 0 0 0.15 0.15 {}
C {capa.sym} 500 3120 0 0 {name=Cw_q1b m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 3090 0 0 {name=l255 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 500 3150 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 530 3060 0 0 0.15 0.15 {}
T {ENQ flop: master and slave on phim and phis, as the range flop; clocked keepers, so no gate fights a keeper and a sample near the edge resolves in about a nanosecond} 0 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=NTE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l257 sig_type=std_logic lab=em}
C {lab_pin.sym} -20 3400 0 0 {name=l258 sig_type=std_logic lab=phim}
C {lab_pin.sym} 20 3430 0 1 {name=l259 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 3400 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {NTE: master transmission gate, n: EN in while phim is high (discharge, or stopped); EN's only load} 60 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3400 0 0 {name=PTE l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3430 0 1 {name=l261 sig_type=std_logic lab=em}
C {lab_pin.sym} 480 3400 0 0 {name=l262 sig_type=std_logic lab=phimb}
C {lab_pin.sym} 520 3370 0 1 {name=l263 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 3400 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {PTE: master transmission gate, p} 560 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3400 0 0 {name=NEM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 1 {name=l265 sig_type=std_logic lab=emb}
C {lab_pin.sym} 980 3400 0 0 {name=l266 sig_type=std_logic lab=em}
C {lab_pin.sym} 1020 3430 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 3400 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {NEM: master inverter, weak pull-down against PEM} 1060 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3400 0 0 {name=PEM l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3430 0 1 {name=l269 sig_type=std_logic lab=emb}
C {lab_pin.sym} 1480 3400 0 0 {name=l270 sig_type=std_logic lab=em}
C {lab_pin.sym} 1520 3370 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 3400 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {PEM: 2/0.4, four times the width of NEM: emb leans high at power-up, the stopped state} 1560 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3400 0 0 {name=PKE1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3430 0 1 {name=l273 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1980 3400 0 0 {name=l274 sig_type=std_logic lab=emb}
C {lab_pin.sym} 2020 3370 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 3400 0 1 {name=l276 sig_type=std_logic lab=VDD}
T {PKE1: master keeper, clocked: on only while phim is low} 2060 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 3400 0 0 {name=PKE2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 3430 0 1 {name=l277 sig_type=std_logic lab=em}
C {lab_pin.sym} 2480 3400 0 0 {name=l278 sig_type=std_logic lab=phim}
C {lab_pin.sym} 2520 3370 0 1 {name=l279 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2520 3400 0 1 {name=l280 sig_type=std_logic lab=VDD}
T {PKE2: master keeper clock, p} 2560 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3660 0 0 {name=NKE2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l281 sig_type=std_logic lab=em}
C {lab_pin.sym} -20 3660 0 0 {name=l282 sig_type=std_logic lab=phimb}
C {lab_pin.sym} 20 3690 0 1 {name=l283 sig_type=std_logic lab=k2}
C {lab_pin.sym} 20 3660 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {NKE2: master keeper clock, n} 60 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3660 0 0 {name=NKE1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3630 0 1 {name=l285 sig_type=std_logic lab=k2}
C {lab_pin.sym} 480 3660 0 0 {name=l286 sig_type=std_logic lab=emb}
C {lab_pin.sym} 520 3690 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 3660 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {NKE1: master keeper, n} 560 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3660 0 0 {name=NTF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3630 0 1 {name=l289 sig_type=std_logic lab=es}
C {lab_pin.sym} 980 3660 0 0 {name=l290 sig_type=std_logic lab=phis}
C {lab_pin.sym} 1020 3690 0 1 {name=l291 sig_type=std_logic lab=emb}
C {lab_pin.sym} 1020 3660 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {NTF: slave transmission gate, n: open in the charge phase, after the master closed} 1060 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3660 0 0 {name=PTF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3690 0 1 {name=l293 sig_type=std_logic lab=es}
C {lab_pin.sym} 1480 3660 0 0 {name=l294 sig_type=std_logic lab=phisb}
C {lab_pin.sym} 1520 3630 0 1 {name=l295 sig_type=std_logic lab=emb}
C {lab_pin.sym} 1520 3660 0 1 {name=l296 sig_type=std_logic lab=VDD}
T {PTF: slave transmission gate, p} 1560 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3660 0 0 {name=NES l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3630 0 1 {name=l297 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1980 3660 0 0 {name=l298 sig_type=std_logic lab=es}
C {lab_pin.sym} 2020 3690 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3660 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {NES: slave inverter, e1 = EN as taken; 2/0.45 against a 1/0.4 pull-up: e1 leans low at power-up} 2060 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 3660 0 0 {name=PES l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 3690 0 1 {name=l301 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2480 3660 0 0 {name=l302 sig_type=std_logic lab=es}
C {lab_pin.sym} 2520 3630 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 3660 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {PES: ES pull-up} 2560 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3920 0 0 {name=PKS1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3950 0 1 {name=l305 sig_type=std_logic lab=k3}
C {lab_pin.sym} -20 3920 0 0 {name=l306 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 3890 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3920 0 1 {name=l308 sig_type=std_logic lab=VDD}
T {PKS1: slave keeper, clocked: on only while phis is low} 60 3860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3920 0 0 {name=PKS2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3950 0 1 {name=l309 sig_type=std_logic lab=es}
C {lab_pin.sym} 480 3920 0 0 {name=l310 sig_type=std_logic lab=phis}
C {lab_pin.sym} 520 3890 0 1 {name=l311 sig_type=std_logic lab=k3}
C {lab_pin.sym} 520 3920 0 1 {name=l312 sig_type=std_logic lab=VDD}
T {PKS2: slave keeper clock, p} 560 3860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3920 0 0 {name=NKS2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3890 0 1 {name=l313 sig_type=std_logic lab=es}
C {lab_pin.sym} 980 3920 0 0 {name=l314 sig_type=std_logic lab=phisb}
C {lab_pin.sym} 1020 3950 0 1 {name=l315 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1020 3920 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {NKS2: slave keeper clock, n} 1060 3860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3920 0 0 {name=NKS1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3890 0 1 {name=l317 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1480 3920 0 0 {name=l318 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1520 3950 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 3920 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {NKS1: slave keeper, n} 1560 3860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3920 0 0 {name=NED l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3890 0 1 {name=l321 sig_type=std_logic lab=ENQ}
C {lab_pin.sym} 1980 3920 0 0 {name=l322 sig_type=std_logic lab=enqb}
C {lab_pin.sym} 2020 3950 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3920 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {NED: ENQ driver: ladder, OTA and core EN gates (about 30 um of hv gate) + the phim/phis gates + 20 fF, edge a few ns} 2060 3860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 3920 0 0 {name=PED l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 3950 0 1 {name=l325 sig_type=std_logic lab=ENQ}
C {lab_pin.sym} 2480 3920 0 0 {name=l326 sig_type=std_logic lab=enqb}
C {lab_pin.sym} 2520 3890 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 3920 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {PED: ED pull-up} 2560 3860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 4180 0 0 {name=CPU model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4150 0 0 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 4210 0 0 {name=l330 sig_type=std_logic lab=es}
T {CPU: 7 x 7 um cmim (74 fF), es to VDD: a rising VDD lifts es over its 20 fF wire load and gates, so ENQ powers up low with EN low (F11)} 30 4120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 4180 0 0 {name=CPE model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 4150 0 0 {name=l_cpe1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 4210 0 0 {name=l_cpe2 sig_type=std_logic lab=enqb}
T {CPE: 7 x 7 um cmim (74 fF), enqb to VDD: enqb rises with VDD, so PED stays off while PEB and PED turn on together near |Vtp|; without it ENQ reached 0.28 V at VDD 0.78 V (ss, -40 C, low cmim)} 530 4120 0 0 0.15 0.15 {}
C {capa.sym} 1000 4180 0 0 {name=Cw_em m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 4150 0 0 {name=l331 sig_type=std_logic lab=em}
C {lab_pin.sym} 1000 4210 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1030 4120 0 0 0.15 0.15 {}
C {capa.sym} 1500 4180 0 0 {name=Cw_emb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 4150 0 0 {name=l333 sig_type=std_logic lab=emb}
C {lab_pin.sym} 1500 4210 0 0 {name=l334 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1530 4120 0 0 0.15 0.15 {}
C {capa.sym} 2000 4180 0 0 {name=Cw_es m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 4150 0 0 {name=l335 sig_type=std_logic lab=es}
C {lab_pin.sym} 2000 4210 0 0 {name=l336 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2030 4120 0 0 0.15 0.15 {}
C {capa.sym} 2500 4180 0 0 {name=Cw_e1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 4150 0 0 {name=l337 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2500 4210 0 0 {name=l338 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 2530 4120 0 0 0.15 0.15 {}
C {capa.sym} 0 4440 0 0 {name=Cw_k1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 4410 0 0 {name=l339 sig_type=std_logic lab=k1}
C {lab_pin.sym} 0 4470 0 0 {name=l340 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 30 4380 0 0 0.15 0.15 {}
C {capa.sym} 500 4440 0 0 {name=Cw_k2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 4410 0 0 {name=l341 sig_type=std_logic lab=k2}
C {lab_pin.sym} 500 4470 0 0 {name=l342 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 530 4380 0 0 0.15 0.15 {}
C {capa.sym} 1000 4440 0 0 {name=Cw_k3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 4410 0 0 {name=l343 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1000 4470 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1030 4380 0 0 0.15 0.15 {}
C {capa.sym} 1500 4440 0 0 {name=Cw_k4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 4410 0 0 {name=l345 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1500 4470 0 0 {name=l346 sig_type=std_logic lab=VSS}
T {estimated wire load, removed once drawn} 1530 4380 0 0 0.15 0.15 {}
