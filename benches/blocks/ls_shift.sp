ls_shift: ls_up and ls_down alone, with their next stages as benches/ls.sp loads them
* At the two supply pairs of benches/ls.sp (vddl 1.08 V with VDD 3.6 V, then vddl 1.32 V with VDD 2.7 V);
* the corner's process, passives and temperature. Delays from the input's mid-swing to the output's, both
* edges; IN high from 300 to 700 ns.
vdd vdd 0 {vdd}
vdl vddl 0 {vddl}
* ls_up: IN from the 1.2 V logic through 1 kOhm with 5 ns edges; next stage trim_dec's TRIM0 (the heaviest
* input ls_up drives), the other trim inputs low, and 20 fF of wire
vui ui_s 0 pwl(0 0 300n 0 305n {vddl} 700n {vddl} 705n 0)
rui ui_s ui 1k
xup vdd vddl 0 ui uo ls_up
xdec vdd 0 0 0 0 0 uo a0 a1 a2 a3 b0 b1 b2 b3 b4 b5 b6 b7 trim_dec
cuo uo 0 20f
* ls_down: IN is CLK from the latch's CLK driver (n 3/0.45, p 6/0.4) fed through 1 kOhm with 5 ns edges,
* with CLK's other loads (the CLKB driver, an hv inverter, 70 fF)
vdi di_s 0 pwl(0 0 300n 0 305n {vdd} 700n {vdd} 705n 0)
rdi di_s qn 1k
xdn1 di qn 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xdp1 di qn vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1
xcbn clkb di 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcbp clkb di vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xckn ckn di 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xckp ckn di vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
cdi di 0 70f
xdn vddl 0 di do ls_down
* next stage: an hv inverter on VDDL (n 1/0.45, p 2/0.4) and 20 fF of wire
xln lon do 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlp lon do vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1
cdo do 0 20f
.save v(vdd) v(vddl) v(ui) v(uo) v(di) v(do)
.option method=gear reltol=1e-4
.control
set num_threads=1
* di is the inverted qn: it falls at 300 ns and rises at 700 ns
foreach pair 36 27
  if $pair = 36
    alterparam vdd = 3.6
    alterparam vddl = 1.08
  else
    alterparam vdd = 2.7
    alterparam vddl = 1.32
  end
  reset
  tran 0.05n 1u 0 0.2n
  let vh = 0.5*v(vdd)[0]
  let vl = 0.5*v(vddl)[0]
  meas tran ur trig v(ui) val=$&vl td=290n rise=1 targ v(uo) val=$&vh td=290n rise=1
  meas tran uf trig v(ui) val=$&vl td=290n fall=1 targ v(uo) val=$&vh td=290n fall=1
  meas tran dr trig v(di) val=$&vh td=290n rise=1 targ v(do) val=$&vl td=290n rise=1
  meas tran df trig v(di) val=$&vh td=290n fall=1 targ v(do) val=$&vl td=290n fall=1
  let up_rise_ns = ur*1e9
  let up_fall_ns = uf*1e9
  let down_rise_ns = dr*1e9
  let down_fall_ns = df*1e9
  echo "up{$pair}_rise_ns = $&up_rise_ns"
  echo "up{$pair}_fall_ns = $&up_fall_ns"
  echo "down{$pair}_rise_ns = $&down_rise_ns"
  echo "down{$pair}_fall_ns = $&down_fall_ns"
  destroy all
end
.endc
.end
