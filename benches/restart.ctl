* restart.ctl: after a find run that stopped at tsnap and wrote its node voltages to snap.ic (wrnodev), the
* deck's circuit again with them as .ic and its sources restarted there (rs=1, tsh=tsnap in the drive
* file): a run of it, without uic, goes on from that state, its time counted from tsnap. The common start
* from rest is simulated once, in the find run (judged too); a restart reproduces the run from rest's edges
* to a few ps, in mismatch samples too (doc/notes/ci-budget.md). The circuit is signoff's run file less its
* control blocks (benches/restart.sh).
* in: variable tsnap; out: the restart circuit current
.control
shell sh $ROOT/benches/restart.sh
source restart.sp
* a vector of restart.sp's alone: 'no such vector', an error that voids the run, where it was not loaded
let x = restart_loaded
alterparam rs = 1
alterparam tsh = $&tsnap
.endc
