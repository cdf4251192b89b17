* segment.ctl: go on from a stopped run at code $next, and measure its clock period
* in: variables segon (0 does nothing), next (the code), trimcode (the code now), tvdd (the supply now, V),
* tp (the nominal period, s) and segw (nominal periods for two rising edges after the settling); the
* transient stopped at its last point
* out: variables per (one CLK period, s) and tm (where the settled part starts, s); the run stopped again
* just past the second edge (benches/edges.ctl), with trimcode = next, and segw back at 2.4
* The pins move with a 5 ns edge (sources VT4..VT0 of benches/top_drive.inc) just past a rising edge; the
* period is taken from the next rising edge, half a nominal period on at the earliest (the V-to-I loop
* follows a code well within the period it moves in: at slow_cold the first whole period after a move
* and the next agree to 0.6 ppm, doc/notes/ci-budget.md), and two rising edges must fall within the next
* segw, which holds for a clock down to 2/segw of nominal: 2.4 down to 0.83 (code 23 of the search at
* worst), 3.0 down to 0.67 (code 8).
.control
if $segon
  delete all
  save $saves
  let tnow = time[length(time)-1]
  let tedge = tnow + 5n
  foreach k 4 3 2 1 0
    let vo = $tvdd*(floor($trimcode/2^$k) - 2*floor($trimcode/2^($k+1)))
    let vn = $tvdd*(floor($next/2^$k) - 2*floor($next/2^($k+1)))
    alter vt$k pwl = [ 0 $&vo $&tnow $&vo $&tedge $&vn ]
  end
  set trimcode = $next
  let tm = tnow + 0.5*$tp
  let tlast = tm + $segw*$tp
  set tm = "$&tm"
  set tlast = "$&tlast"
end
set edgeon = $segon
set nedge = 2
set edgewho = segment
.endc
.include $ROOT/benches/edges.ctl
.control
if $segon
  set segw = 2.4
end
.endc
