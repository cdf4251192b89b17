v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ls_en: EN's level shifter, ls_up with a defined low while VDDL is absent. IN on 1.2 V logic to OUT on VDD, same polarity; REF is the IP's CLK.
With VDDL absent both pull-downs are off and the cross-coupled pair holds whatever it last held (design review F15, F22). Two parts make that state OUT low:
a VDD ramp lifts x through CPX and holds y through CPY, so the pair powers up with OUT low; and while the oscillator runs, MW pulls x up weakly for the
whole of each discharge phase (CLK high, when the latch's ENQ flop is open): with VDDL up and IN high, MN1 holds x low against it and OUT does not move,
with VDDL gone x rises, MK pulls y down, the pair flips, and ENQ takes EN low at the next charge start.
Stopped (CLK low) or in either state with REF low: no static path, only leakage (ls bench). Running with OUT high: MW's 1.6-4.3 uA in each discharge phase.
Junction areas (as, ad, ps, pd) are left unset: the kit's subcircuit computes them from w, l, ng.} -1200 -800 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -370 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -1200 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -1200 -310 0 0 {name=p4 lab=IN}
C {ipin.sym} -1200 -280 0 0 {name=p5 lab=REF}
C {opin.sym} -1200 -250 0 0 {name=p6 lab=OUT}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MIN / MIP: inb = not IN on VDDL, as in ls_up} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MIP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDDL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDL}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN1 (IN) / MN2 (inb): 4/0.45 ng=2 as in ls_up (a factor 5 over the width where the flip stops at ss, -40 C, 1.08 V against 3.6 V).
MN1 also holds x against MW: at 1.08 V on its gate it sinks some 100 uA at 0.5 V, against MW's 4.3 uA at most} 40 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=y}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP1 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP1 / MP2: cross-coupled pull-ups 0.5/1.5, weak so that the pull-downs win at 3.6 V, as in ls_up} 40 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=x}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=y}
C {lab_pin.sym} 20 570 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP2 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l21 lab=y}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=x}
C {lab_pin.sym} 420 570 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MON / MOP: OUT = not x on VDD, n 2/0.45, p 4/0.4, as in ls_up: the latch's EN gate and 20 fF of wire in a few ns} 40 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=x}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MOP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 380 900 0 0 {name=l30 lab=x}
C {lab_pin.sym} 420 870 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 420 900 0 1 {name=l32 lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MK: y pulled low by x high, one side only: with VDDL absent it holds the low state and finishes a flip that MW starts;
off while x is low, so MN1 never fights it; 1/0.45 beats MP2 once x passes about 1 V} 40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l33 lab=y}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=x}
C {lab_pin.sym} 20 1230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l36 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MRN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MRN / MRP: refb = not REF on VDD, smallest: a few fF on CLK, and only MW's gate to drive} 40 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l37 lab=refb}
C {lab_pin.sym} -20 1500 0 0 {name=l38 lab=REF}
C {lab_pin.sym} 20 1530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=MRP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l41 lab=refb}
C {lab_pin.sym} 380 1500 0 0 {name=l42 lab=REF}
C {lab_pin.sym} 420 1470 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 420 1500 0 1 {name=l44 lab=VDD}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MW l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MW: the refresh, on while CLK is high. 0.3/10: 1.6 uA (ff, 105 C, 2.7 V) to 4.3 uA (ss, -40 C, 3.6 V) into x at 0.3 V, a DC sweep:
enough to lift x by a volt in well under 0.1 of a 500 kHz period once MN1 lets go, small beside MN1 while VDDL is up} 40 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1830 0 1 {name=l45 lab=x}
C {lab_pin.sym} -20 1800 0 0 {name=l46 lab=refb}
C {lab_pin.sym} 20 1770 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l48 lab=VDD}

C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CPX model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {CPX / CPY: 6 x 6 um cmim (55 fF), x to VDD and y to VSS: a VDD ramp with VDDL absent lifts x and holds y, so the pair starts toward OUT low;
larger than x's and y's own wire and junctions and than the pull-ups' mismatch in a slow ramp} 40 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2070 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 0 2130 0 0 {name=l50 lab=x}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=CPY model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l51 lab=y}
C {lab_pin.sym} 400 2130 0 0 {name=l52 lab=VSS}

T {estimated wire load, removed once drawn} 1200 -100 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw_inb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l53 lab=inb}
C {lab_pin.sym} 1200 30 0 0 {name=l54 lab=VSS}
C {capa.sym} 1400 0 0 0 {name=Cw_x m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l55 lab=x}
C {lab_pin.sym} 1400 30 0 0 {name=l56 lab=VSS}
C {capa.sym} 1600 0 0 0 {name=Cw_y m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -30 0 0 {name=l57 lab=y}
C {lab_pin.sym} 1600 30 0 0 {name=l58 lab=VSS}
C {capa.sym} 1800 0 0 0 {name=Cw_refb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -30 0 0 {name=l59 lab=refb}
C {lab_pin.sym} 1800 30 0 0 {name=l60 lab=VSS}
