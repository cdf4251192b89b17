* reference.ctl: the drift bench's reference, the period at the shipped code at 3.3 V and 27 C of the
* corner's process and passives: a run from rest, the period from its second rising CLK edge to its third
* (benches/edges.ctl; every period from the second edge on repeats the settled one to a few ppm,
* doc/notes/ci-time.md)
* in: variables fnom and code (benches/shipped.ctl); out: variable pcode (s), and the circuit back at the
* corner's supply and temperature at that code ('alterparam vdd', then 'reset', then 'option temp',
* since reset restores the netlist's temperature), with no stop left set
.control
set tg = $temp
let vg = @vdd[dc]
set vgs = "$&vg"
set tvdd = 3.3
let tp = 1/$fnom
set tp = "$&tp"
let tl = 8*tp
let tend = 40*tp
set tm = 200e-9
set tlast = "$&tl"
alterparam vdd = 3.3
alterparam code = $code
reset
option temp = 27
set trimcode = $code
delete all
save $saves
set edgeon = 1
set nedge = 3
* the first stop half a period before edges.ctl's first look: one unbroken run from rest to there
let tfirst = $tm + 1.5*$tp
stop when time > $&tfirst
tran 2n $&tend 0 10n uic
set edgewho = reference
.endc
.include $ROOT/benches/edges.ctl
.control
set pcode = $per
delete all
save $saves
alterparam vdd = $vgs
reset
option temp = $tg
.endc
