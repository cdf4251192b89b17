* startup: EN step to the end of the first cycle within 1% of the settled period, both ranges, at the
* shipped code (benches/trim_table.inc: the trim search's code at 3.3 V and 27 C), through the level shifters:
* aldtri_ip driven from the 1.2 V side (benches/ip_drive.inc, vddl the corner's). VDD and VDDL stand from the
* start; EN_L rises at 2 us through 1 kOhm with a 5 ns edge, so the off state has settled. post_startup.py
* reads startup500.dat and startup250.dat (time v(en_l) v(vddl) v(clk)): t0 = EN_L through VDDL/2, settled
* period = mean of the record's last 4 periods.
.include $ROOT/spice/aldtri.spice
.include $ROOT/spice/aldtri_ip.spice
.param rng=1 code=16 en_on=2u
.include $ROOT/benches/ip_drive.inc
.include $ROOT/benches/trim_table.inc
.save v(en_l) v(vddl) v(clk) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* ---- 500 kHz range: the shipped code
set fnom = 500e3
.endc
.include $ROOT/benches/shipped.ctl
.control
set c500 = "$code"
alterparam code = $code
reset
* ---- 500 kHz range: EN step at that code
* the first rising CLK edge comes about 2 us after EN and the post script needs 5 whole periods after EN;
* 16 us holds 5.5 of them at 2.1 us, past the slowest corner (every period from the second edge on repeats
* the settled one to a few ppm, so the last 4 are settled; doc/notes/ci-budget.md)
tran 2n 16u 0 10n uic
wrdata startup500.dat v(en_l) v(vddl) v(clk)
* ---- 250 kHz range: the shipped code
alterparam rng = 0
set fnom = 250e3
.endc
.include $ROOT/benches/shipped.ctl
.control
set c250 = "$code"
alterparam code = $code
reset
* ---- 250 kHz range: EN step at that code
* first edge about 3.5 us after EN; 29 us holds 5.5 periods of 4.2 us after it
tran 2n 29u 0 10n uic
wrdata startup250.dat v(en_l) v(vddl) v(clk)
echo "code500 = $c500"
echo "code250 = $c250"
.endc
.end
