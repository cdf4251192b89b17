* stop_find.ctl: the first run of each stop deck, EN high throughout, from rest. Included between the
* deck's .save and its own .control block; out, as variables: ttop (TRI crossing VH, the first top
* turn), tpf (PHB falling at the next bottom turn, where ENQ is taken), per (the CLK period), tend1 and
* tend2 (a period past the first and the second bottom turn, to end a run that stops there).
* In an included file ngspice takes ' $' as the start of a comment: variables here are read as $&.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* 4.2 us hold the first bottom turn at every corner and crossing (3.7 us at the slowest, ss, 2.7 V, 105 C,
* high passives, code 16); the period is twice the first top turn to the next bottom turn, as the supply
* decks take it (doc/notes/ci-budget.md)
tran 2n 4.2u 0 5n uic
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
echo "stop_find top $ttop bottom $tpf period $per"
.endc
