* ls: ls_up, ls_en and ls_down with their next stages, at two supply pairs
* The deck sets its own supplies: vddl 1.08 V with VDD 3.6 V, then vddl 1.32 V with VDD 2.7 V (alterparam);
* the corner's own vdd and vddl are not used, its process, passives and temperature are.
* shifters on supplies of their own, so that each one's static current is read alone
VUH uvdd 0 DC {vdd} PWL(0 0 10n {vdd})
VUL uvddl 0 DC {vddl} PWL(0 0 10n {vddl})
VDL dvddl 0 DC {vddl} PWL(0 0 10n {vddl})
VEH evdd 0 DC {vdd} PWL(0 0 10n {vdd})
VEL evddl 0 DC {vddl} PWL(0 0 10n {vddl})
* the stages around them
VDD vdd 0 DC {vdd} PWL(0 0 10n {vdd})
VDDL vddl 0 DC {vddl} PWL(0 0 10n {vddl})

* ls_up: IN from the 1.2 V logic through 1 kOhm with 5 ns edges, high from 300 to 700 ns
VUI ui_s 0 PWL(0 0 300n 0 305n {vddl} 700n {vddl} 705n 0)
RUI ui_s ui 1k
xup uvdd uvddl 0 ui uo ls_up
* next stage: trim_dec's TRIM0, the heaviest of the seven inputs that ls_up drives (an inverter and four
* 3-input gates, about 31 um of hv gate; EN and RANGE drive less), the other trim inputs low; 20 fF of wire
xdec vdd 0 0 0 0 0 uo a0 a1 a2 a3 b0 b1 b2 b3 b4 b5 b6 b7 trim_dec
CUO uo 0 20f

* ls_en: IN as ls_up's, high from 300 to 700 ns; REF (the IP's CLK) low, as when stopped, but high from
* 400 to 600 ns, in OUT's high state, where its refresh must leave OUT high
VEI ei_s 0 PWL(0 0 300n 0 305n {vddl} 700n {vddl} 705n 0)
REI ei_s ei 1k
VER er_s 0 PWL(0 0 400n 0 405n {vdd} 600n {vdd} 605n 0)
RER er_s er 1k
xen evdd evddl 0 ei er eo ls_en
* next stage: the latch's EN input, the ENQ flop's master gate open as while ENQ is low (n 0.5/0.45,
* p 1/0.4) into its node with 20 fF and the inverter there (n 0.5/0.45, p 2/0.4); 20 fF of wire
XENT eem vdd eo 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XEPT eem 0 eo vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
CEM eem 0 20f
XENI eemb eem 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XEPI eemb eem vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
CEO eo 0 20f

* ls_down: IN is CLK as the latch drives it: its CLK driver (n 3/0.45, p 6/0.4), fed through 1 kOhm with
* 5 ns edges, with CLK's loads: the CLKB driver, the bench's hv inverter and 50 fF, and 20 fF of spur
VDI di_s 0 PWL(0 0 300n 0 305n {vdd} 700n {vdd} 705n 0)
RDI di_s qn 1k
XDN1 di qn 0 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XDP1 di qn vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XCBN clkb di 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XCBP clkb di vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XCKN ckn di 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XCKP ckn di vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
CDI di 0 70f
xdn dvddl 0 di do ls_down
* next stage: a 1.2 V logic input, here an hv inverter on VDDL (n 1/0.45, p 2/0.4), more gate than a
* standard cell's input, and 20 fF of wire
XLN lon do 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XLP lon do vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 m=1
CDO do 0 20f

.save v(ui) v(uo) v(di) v(do) v(ei) v(eo) i(vuh) i(vul) i(vdl) i(veh) i(vel)
.control
set num_threads=1
* states: the up shifter's IN is high from 300 to 700 ns, its low state read after its fall; CLK (the
* driver's output) is high from power-up to 300 ns and from 700 ns; edges counted from 290 ns

* ---- vddl 1.08 V with VDD 3.6 V
alterparam vdd = 3.6
alterparam vddl = 1.08
reset
tran 0.05n 1.1u 0 0.05n uic
meas tran ur36 trig v(ui) val=0.54 td=290n rise=1 targ v(uo) val=1.8 td=290n rise=1
meas tran uf36 trig v(ui) val=0.54 td=290n fall=1 targ v(uo) val=1.8 td=290n fall=1
meas tran uhv36 find v(uo) at=695n
meas tran ulv36 find v(uo) at=1095n
meas tran uhh36 avg i(vuh) from=650n to=695n
meas tran uhl36 avg i(vul) from=650n to=695n
meas tran ulh36 avg i(vuh) from=1050n to=1095n
meas tran ull36 avg i(vul) from=1050n to=1095n
meas tran dr36 trig v(di) val=1.8 td=290n rise=1 targ v(do) val=0.54 td=290n rise=1
meas tran df36 trig v(di) val=1.8 td=290n fall=1 targ v(do) val=0.54 td=290n fall=1
meas tran dhv36 find v(do) at=295n
meas tran dlv36 find v(do) at=695n
meas tran dh36 avg i(vdl) from=250n to=295n
meas tran dl36 avg i(vdl) from=650n to=695n
meas tran er36 trig v(ei) val=0.54 td=290n rise=1 targ v(eo) val=1.8 td=290n rise=1
meas tran ef36 trig v(ei) val=0.54 td=290n fall=1 targ v(eo) val=1.8 td=290n fall=1
meas tran ehv36 find v(eo) at=695n
meas tran elv36 find v(eo) at=1095n
meas tran erm36 min v(eo) from=350n to=695n
meas tran ehh36 avg i(veh) from=650n to=695n
meas tran ehl36 avg i(vel) from=650n to=695n
meas tran elh36 avg i(veh) from=1050n to=1095n
meas tran ell36 avg i(vel) from=1050n to=1095n
meas tran erh36 avg i(veh) from=450n to=595n
let up36_low_pct = 100*abs(ulv36)/3.6
let up36_high_pct = 100*abs(3.6 - uhv36)/3.6
let up36_rise_ns = 1e9*ur36
let up36_fall_ns = 1e9*uf36
let up36_iq_low_na = 1e9*(abs(ulh36) + abs(ull36))
let up36_iq_high_na = 1e9*(abs(uhh36) + abs(uhl36))
let down36_low_pct = 100*abs(dlv36)/1.08
let down36_high_pct = 100*abs(1.08 - dhv36)/1.08
let down36_rise_ns = 1e9*dr36
let down36_fall_ns = 1e9*df36
let down36_iq_low_na = 1e9*abs(dl36)
let down36_iq_high_na = 1e9*abs(dh36)
let en36_low_pct = 100*abs(elv36)/3.6
let en36_high_pct = 100*abs(3.6 - ehv36)/3.6
let en36_ref_high_pct = 100*abs(3.6 - erm36)/3.6
let en36_rise_ns = 1e9*er36
let en36_fall_ns = 1e9*ef36
let en36_iq_low_na = 1e9*(abs(elh36) + abs(ell36))
let en36_iq_high_na = 1e9*(abs(ehh36) + abs(ehl36))
let en36_ref_ua = 1e6*abs(erh36)
print en36_low_pct en36_high_pct en36_ref_high_pct en36_rise_ns en36_fall_ns en36_iq_low_na en36_iq_high_na en36_ref_ua
print up36_low_pct up36_high_pct up36_rise_ns up36_fall_ns up36_iq_low_na up36_iq_high_na
print down36_low_pct down36_high_pct down36_rise_ns down36_fall_ns down36_iq_low_na down36_iq_high_na

* ---- vddl 1.32 V with VDD 2.7 V
alterparam vdd = 2.7
alterparam vddl = 1.32
reset
tran 0.05n 1.1u 0 0.05n uic
meas tran ur27 trig v(ui) val=0.66 td=290n rise=1 targ v(uo) val=1.35 td=290n rise=1
meas tran uf27 trig v(ui) val=0.66 td=290n fall=1 targ v(uo) val=1.35 td=290n fall=1
meas tran uhv27 find v(uo) at=695n
meas tran ulv27 find v(uo) at=1095n
meas tran uhh27 avg i(vuh) from=650n to=695n
meas tran uhl27 avg i(vul) from=650n to=695n
meas tran ulh27 avg i(vuh) from=1050n to=1095n
meas tran ull27 avg i(vul) from=1050n to=1095n
meas tran dr27 trig v(di) val=1.35 td=290n rise=1 targ v(do) val=0.66 td=290n rise=1
meas tran df27 trig v(di) val=1.35 td=290n fall=1 targ v(do) val=0.66 td=290n fall=1
meas tran dhv27 find v(do) at=295n
meas tran dlv27 find v(do) at=695n
meas tran dh27 avg i(vdl) from=250n to=295n
meas tran dl27 avg i(vdl) from=650n to=695n
meas tran er27 trig v(ei) val=0.66 td=290n rise=1 targ v(eo) val=1.35 td=290n rise=1
meas tran ef27 trig v(ei) val=0.66 td=290n fall=1 targ v(eo) val=1.35 td=290n fall=1
meas tran ehv27 find v(eo) at=695n
meas tran elv27 find v(eo) at=1095n
meas tran erm27 min v(eo) from=350n to=695n
meas tran ehh27 avg i(veh) from=650n to=695n
meas tran ehl27 avg i(vel) from=650n to=695n
meas tran elh27 avg i(veh) from=1050n to=1095n
meas tran ell27 avg i(vel) from=1050n to=1095n
meas tran erh27 avg i(veh) from=450n to=595n
let up27_low_pct = 100*abs(ulv27)/2.7
let up27_high_pct = 100*abs(2.7 - uhv27)/2.7
let up27_rise_ns = 1e9*ur27
let up27_fall_ns = 1e9*uf27
let up27_iq_low_na = 1e9*(abs(ulh27) + abs(ull27))
let up27_iq_high_na = 1e9*(abs(uhh27) + abs(uhl27))
let down27_low_pct = 100*abs(dlv27)/1.32
let down27_high_pct = 100*abs(1.32 - dhv27)/1.32
let down27_rise_ns = 1e9*dr27
let down27_fall_ns = 1e9*df27
let down27_iq_low_na = 1e9*abs(dl27)
let down27_iq_high_na = 1e9*abs(dh27)
let en27_low_pct = 100*abs(elv27)/2.7
let en27_high_pct = 100*abs(2.7 - ehv27)/2.7
let en27_ref_high_pct = 100*abs(2.7 - erm27)/2.7
let en27_rise_ns = 1e9*er27
let en27_fall_ns = 1e9*ef27
let en27_iq_low_na = 1e9*(abs(elh27) + abs(ell27))
let en27_iq_high_na = 1e9*(abs(ehh27) + abs(ehl27))
let en27_ref_ua = 1e6*abs(erh27)
print en27_low_pct en27_high_pct en27_ref_high_pct en27_rise_ns en27_fall_ns en27_iq_low_na en27_iq_high_na en27_ref_ua
print up27_low_pct up27_high_pct up27_rise_ns up27_fall_ns up27_iq_low_na up27_iq_high_na
print down27_low_pct down27_high_pct down27_rise_ns down27_fall_ns down27_iq_low_na down27_iq_high_na
.endc
.end
