v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ls_up: 1.2 V logic level IN to a VDD level OUT, same polarity. Cross-coupled PMOS pull-ups, NMOS pull-downs driven by IN and its VDDL inverse, OUT buffered from x.
Works from vddl 1.08 V with VDD 3.6 V (ss, -40 C: the pull-downs' gates barely on against strong pull-ups) to 1.32 V with 2.7 V (ff, 105 C: weak pull-ups flip the far side).
No static path in either state: only leakage (ls bench).
Junction areas (as, ad, ps, pd) are left unset: the kit's subcircuit computes them from w, l, ng.} -1200 -700 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -370 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -1200 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -1200 -310 0 0 {name=p4 lab=IN}
C {opin.sym} -1200 -280 0 0 {name=p5 lab=OUT}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MIN / MIP: inb = not IN on VDDL; drives only MN2's gate and wire. p 2/0.4 against n 1/0.45 puts the switching point near VDDL/2 at 1.08 V} 40 -80 0 0 0.2 0.2 {}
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
T {MN1 (IN) / MN2 (inb): pull-downs 4/0.45 ng=2, with only VDDL on the gate. At ss, -40 C, 1.08 V against MP at 3.6 V the flip fails below about 0.8 um (a width sweep at that corner):
4 um keeps a factor 5 and about 3 ns rise. Two fingers share the drain, so x and y carry half the junction} 40 350 0 0 0.2 0.2 {}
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
T {MP1 / MP2: cross-coupled pull-ups 0.5/1.5, weak on purpose so that the pull-downs win at 3.6 V; at 2.7 V, ff, 105 C they still raise x or y in a few ns,
which sets the falling delay (OUT follows x)} 40 650 0 0 0.2 0.2 {}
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
T {MON / MOP: OUT = not x on VDD, n 2/0.45, p 4/0.4: drives a trim_dec input (about 30 um of gate) or the latch's EN gate and 20 fF of wire in a few ns,
and keeps the load off the cross-coupled pair} 40 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=x}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MOP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 380 900 0 0 {name=l30 lab=x}
C {lab_pin.sym} 420 870 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 420 900 0 1 {name=l32 lab=VDD}

T {estimated wire load, removed once drawn} 1200 -100 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw_inb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l33 lab=inb}
C {lab_pin.sym} 1200 30 0 0 {name=l34 lab=VSS}
C {capa.sym} 1400 0 0 0 {name=Cw_x m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l35 lab=x}
C {lab_pin.sym} 1400 30 0 0 {name=l36 lab=VSS}
C {capa.sym} 1600 0 0 0 {name=Cw_y m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -30 0 0 {name=l37 lab=y}
C {lab_pin.sym} 1600 30 0 0 {name=l38 lab=VSS}
