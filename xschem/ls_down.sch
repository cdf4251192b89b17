v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ls_down: a VDD level IN (CLK) to a VDDL level OUT, same polarity: two hv inverters on VDDL. hv gates take the full 3.6 V,
and with IN high MIP's gate sits above its source, so it is off: no VDD pin and no static path in either state.
Junction areas (as, ad, ps, pd) are left unset: the kit's subcircuit computes them from w, l, ng.} -1200 -700 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -1200 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -340 0 0 {name=p3 lab=IN}
C {opin.sym} -1200 -310 0 0 {name=p4 lab=OUT}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MIN / MIP: outb = not IN on VDDL, n 1/0.45, p 2/0.4: the input's switching point is near VDDL/2, well below VDD/2, so a rising IN
is taken early and a falling one late (rise and fall delays differ by the input's edge)} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MIP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=outb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDDL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDL}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MON / MOP: OUT = not outb on VDDL, n 1/0.45, p 2/0.4: one 1.2 V logic input and its route (20 fF) in a few ns at 1.08 V, ss, -40 C} 40 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=outb}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MOP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=outb}
C {lab_pin.sym} 420 270 0 1 {name=l15 lab=VDDL}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=VDDL}

T {estimated wire load, removed once drawn} 1200 -100 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw_outb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=outb}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=VSS}
