* power_on: VDD ramps from 0 to the corner's supply with EN already high, both ranges, code 16
* VDD and EN's source rise together from 0 over 10 us, the soft start of a typical on-chip regulator: a
* faster ramp nears the EN step that the startup bench times, a slower one lets the circuit start before
* VDD reaches 90%. Code 16, as the row was set: the shipped code moves Iref by at most a fifth, and the
* startup bench times the shipped code. post_power_on.py reads power_on500.dat and power_on250.dat (time
* v(vdd) v(clk)): t0 = VDD through 90% of the supply, settled period = mean of the record's last 4 periods.
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* the saves as a list: a 'delete all' (of the stops in benches/edges.ctl) removes them too
set saves = ( v(en) v(clk) v(vdd) )
save $saves
let vs = @vdd[dc]
set tvdd = "$&vs"
set trimcode = 16
set edgewho = power_on
* each run ends just past the sixth rising CLK edge after VDD's 90% point (9 us): the post script's five
* whole periods after it (benches/edges.ctl)
set edgeon = 1
set nedge = 6
set tm = 9e-6
* ---- 500 kHz range
set tp = 2e-6
set tlast = 60e-6
alter vdd pwl = [ 0 0 10e-6 $&vs ]
alter ven pwl = [ 0 0 10e-6 $&vs ]
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 2n 100u 0 10n uic
.endc
.include $ROOT/benches/edges.ctl
.control
wrdata power_on500.dat v(vdd) v(clk)
* ---- 250 kHz range
alterparam rng = 0
reset
set tp = 4e-6
set tlast = 100e-6
delete all
save $saves
alter vdd pwl = [ 0 0 10e-6 $&vs ]
alter ven pwl = [ 0 0 10e-6 $&vs ]
let tfirst = $tm + ($nedge - 1.5)*$tp
stop when time > $&tfirst
tran 2n 200u 0 10n uic
.endc
.include $ROOT/benches/edges.ctl
.control
wrdata power_on250.dat v(vdd) v(clk)
.endc
.end
