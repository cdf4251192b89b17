* stop_find.ctl: the first run of each stop deck, EN high throughout, from rest. Included between the
* deck's .save and its own .control block, with variable saves set to the deck's save list; out, as
* variables: ttop (TRI crossing VH, the first top turn), tpf (PHB falling at the next bottom turn, where
* ENQ is taken), per (the CLK period), tend1 and tend2 (a period past the first and the second bottom
* turn, to end a run that stops there), and tsnap, the restart point of benches/restart.ctl: TRI through
* vsnap (benches/stop_drive.inc) on the first charge ramp, its node voltages in snap.ic, with tend1r and
* tend2r, tend1 and tend2 counted from there.
* In an included file ngspice takes ' $' as the start of a comment: variables here are read as $&.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* 4.2 us hold the first bottom turn at every corner and crossing (3.7 us at the slowest, ss, 2.7 V, 105 C,
* high passives, code 16); the period is twice the first top turn to the next bottom turn, as the supply
* decks take it (doc/notes/ci-budget.md); the largest step stays 5 ns: with 20 ns (20% faster, the same figures)
* a restart run at ff, 2.7 V, -40 C stopped with 'timestep too small' at the ladder's tap th0
stop when v(tri) > $&vsnap
tran 2n 4.2u 0 5n uic
let tsnap = time[length(time)-1]
wrnodev snap.ic
* the stop goes, and with it the saves (benches/edges.ctl), given again
delete all
save $saves
resume
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ttop when v(tri)=v(xdut.vh) td=0.5u rise=1
meas tran tpf when v(xdut.phb)=vmid td=$&ttop fall=1
let per = 2*(tpf - ttop)
let tend1 = ttop + 1.6*per
let tend2 = ttop + 2.6*per
wrdata find.dat v(clk) v(xdut.enq) v(en)
set ttop = "$&ttop"
set tpf = "$&tpf"
set per = "$&per"
set tend1 = "$&tend1"
set tend2 = "$&tend2"
set tsnap = "$&tsnap"
let x = tend1 - tsnap
set tend1r = "$&x"
let x = tend2 - tsnap
set tend2r = "$&x"
echo "stop_find top $ttop bottom $tpf period $per restart $tsnap"
.endc
