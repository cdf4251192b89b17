* supply: VDD from 0 with VDDL absent, over 0.1, 1 and 30 us; then VDDL up with EN_L low, then EN_L, then
* VDD falls with VDDL up (F15)
.include $ROOT/spice/aldtri.spice
.include $ROOT/spice/aldtri_ip.spice
.include $ROOT/benches/supply_drive.inc
.save v(clk) v(tri) v(vdd) v(vddl) v(en_l) v(xdut.en) v(xdut.xtop.enq) i(vdd) i(vddl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* over 0.1 us; VDDL rises from 2 to 3 us with EN_L low, EN_L rises at 3.5 us, the first cycle follows;
* VDD falls from 7.6 us over 1 us, VDDL and EN_L up
alterparam tr = 0.1u
alterparam vdn = 7.6u
alterparam lon = 2u
alterparam lup = 1u
alterparam eon = 3.5u
reset
tran 2n 9u 0 5n uic
wrdata ramp_0u1.dat v(clk) v(tri) v(xdut.xtop.enq) v(xdut.en) v(vddl) v(en_l) i(vdd) v(vdd) i(vddl)
rusage time
* over 1 us and over 30 us, VDDL never up: nothing switches, so a longer largest step
alterparam tr = 1u
alterparam vdn = 300u
alterparam lon = 100u
alterparam eon = 150u
reset
tran 2n 3u 0 20n uic
wrdata ramp_1u.dat v(clk) v(tri) v(xdut.xtop.enq) v(xdut.en) v(vddl) v(en_l) i(vdd) v(vdd) i(vddl)
rusage time
alterparam tr = 30u
reset
tran 10n 32u 0 100n uic
wrdata ramp_30u.dat v(clk) v(tri) v(xdut.xtop.enq) v(xdut.en) v(vddl) v(en_l) i(vdd) v(vdd) i(vddl)
rusage time
echo "supply_ramps 3"
.endc
.end
