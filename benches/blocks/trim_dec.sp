trim_dec: the decoder into the tap switches' gates, over five code steps
* codes (TRIM4..0) 0, 31, 16, 15, 21, 10 at 0, 100, ... 500 ns: every step moves one A line and one B line
* off and another on. Inputs at VDD level through 1 kOhm with 5 ns edges. Delay: the source's 50% to the
* line's 50%, both edges of both lines at every step.
vdd vdd 0 {vdd}
vt4 t4s 0 pwl(0 0 100n 0 105n {vdd} 300n {vdd} 305n 0 400n 0 405n {vdd} 500n {vdd} 505n 0)
rt4 t4s trim4 1k
vt3 t3s 0 pwl(0 0 100n 0 105n {vdd} 200n {vdd} 205n 0 300n 0 305n {vdd} 400n {vdd} 405n 0 500n 0 505n {vdd})
rt3 t3s trim3 1k
vt2 t2s 0 pwl(0 0 100n 0 105n {vdd} 200n {vdd} 205n 0 300n 0 305n {vdd} 500n {vdd} 505n 0)
rt2 t2s trim2 1k
vt1 t1s 0 pwl(0 0 100n 0 105n {vdd} 200n {vdd} 205n 0 300n 0 305n {vdd} 400n {vdd} 405n 0 500n 0 505n {vdd})
rt1 t1s trim1 1k
vt0 t0s 0 pwl(0 0 100n 0 105n {vdd} 200n {vdd} 205n 0 300n 0 305n {vdd} 500n {vdd} 505n 0)
rt0 t0s trim0 1k
xd vdd 0 trim4 trim3 trim2 trim1 trim0 a0 a1 a2 a3 b0 b1 b2 b3 b4 b5 b6 b7 trim_dec
* loads as in the core: an A line 8 MSA gates, a B line 4 MSB gates (hv nmos 20/0.45 ng=2), 20 fF of
* wire each; drain and source on VSS, the switch on at its largest gate capacitance
xa0_0 0 a0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa0_1 0 a0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa0_2 0 a0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa0_3 0 a0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa0_4 0 a0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa0_5 0 a0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa0_6 0 a0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa0_7 0 a0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
ca0 a0 0 20f
xa1_0 0 a1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa1_1 0 a1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa1_2 0 a1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa1_3 0 a1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa1_4 0 a1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa1_5 0 a1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa1_6 0 a1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa1_7 0 a1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
ca1 a1 0 20f
xa2_0 0 a2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa2_1 0 a2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa2_2 0 a2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa2_3 0 a2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa2_4 0 a2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa2_5 0 a2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa2_6 0 a2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa2_7 0 a2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
ca2 a2 0 20f
xa3_0 0 a3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa3_1 0 a3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa3_2 0 a3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa3_3 0 a3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa3_4 0 a3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa3_5 0 a3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa3_6 0 a3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xa3_7 0 a3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
ca3 a3 0 20f
xb0_0 0 b0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb0_1 0 b0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb0_2 0 b0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb0_3 0 b0 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
cb0 b0 0 20f
xb1_0 0 b1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb1_1 0 b1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb1_2 0 b1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb1_3 0 b1 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
cb1 b1 0 20f
xb2_0 0 b2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb2_1 0 b2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb2_2 0 b2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb2_3 0 b2 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
cb2 b2 0 20f
xb3_0 0 b3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb3_1 0 b3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb3_2 0 b3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb3_3 0 b3 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
cb3 b3 0 20f
xb4_0 0 b4 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb4_1 0 b4 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb4_2 0 b4 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb4_3 0 b4 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
cb4 b4 0 20f
xb5_0 0 b5 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb5_1 0 b5 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb5_2 0 b5 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb5_3 0 b5 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
cb5 b5 0 20f
xb6_0 0 b6 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb6_1 0 b6 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb6_2 0 b6 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb6_3 0 b6 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
cb6 b6 0 20f
xb7_0 0 b7 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb7_1 0 b7 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb7_2 0 b7 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
xb7_3 0 b7 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
cb7 b7 0 20f
.save v(vdd) v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.05n 600n 0 0.5n
let vhf = 0.5*v(vdd)[0]
meas tran f1a trig at=102.5n targ v(a0) val=$&vhf td=100n fall=1
meas tran r1a trig at=102.5n targ v(a3) val=$&vhf td=100n rise=1
meas tran f1b trig at=102.5n targ v(b0) val=$&vhf td=100n fall=1
meas tran r1b trig at=102.5n targ v(b7) val=$&vhf td=100n rise=1
meas tran f2a trig at=202.5n targ v(a3) val=$&vhf td=200n fall=1
meas tran r2a trig at=202.5n targ v(a2) val=$&vhf td=200n rise=1
meas tran f2b trig at=202.5n targ v(b7) val=$&vhf td=200n fall=1
meas tran r2b trig at=202.5n targ v(b0) val=$&vhf td=200n rise=1
meas tran f3a trig at=302.5n targ v(a2) val=$&vhf td=300n fall=1
meas tran r3a trig at=302.5n targ v(a1) val=$&vhf td=300n rise=1
meas tran f3b trig at=302.5n targ v(b0) val=$&vhf td=300n fall=1
meas tran r3b trig at=302.5n targ v(b7) val=$&vhf td=300n rise=1
meas tran f4a trig at=402.5n targ v(a1) val=$&vhf td=400n fall=1
meas tran r4a trig at=402.5n targ v(a2) val=$&vhf td=400n rise=1
meas tran f4b trig at=402.5n targ v(b7) val=$&vhf td=400n fall=1
meas tran r4b trig at=402.5n targ v(b5) val=$&vhf td=400n rise=1
meas tran f5a trig at=502.5n targ v(a2) val=$&vhf td=500n fall=1
meas tran r5a trig at=502.5n targ v(a1) val=$&vhf td=500n rise=1
meas tran f5b trig at=502.5n targ v(b5) val=$&vhf td=500n fall=1
meas tran r5b trig at=502.5n targ v(b2) val=$&vhf td=500n rise=1
let rises = vector(10)
let falls = vector(10)
let rises[0] = r1a
let rises[1] = r1b
let rises[2] = r2a
let rises[3] = r2b
let rises[4] = r3a
let rises[5] = r3b
let rises[6] = r4a
let rises[7] = r4b
let rises[8] = r5a
let rises[9] = r5b
let falls[0] = f1a
let falls[1] = f1b
let falls[2] = f2a
let falls[3] = f2b
let falls[4] = f3a
let falls[5] = f3b
let falls[6] = f4a
let falls[7] = f4b
let falls[8] = f5a
let falls[9] = f5b
let td_rise_ns = vecmax(rises)*1e9
let td_fall_ns = vecmax(falls)*1e9
let td_max_ns = vecmax(rises)*1e9
if td_fall_ns > td_max_ns
  let td_max_ns = td_fall_ns
end
echo "td_max_ns = $&td_max_ns"
echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
.endc
.end
