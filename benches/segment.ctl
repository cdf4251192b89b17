* segment.ctl: go on from a stopped run at code $next, and measure its clock period
* in: variables segon (0 does nothing), next (the code), trimcode (the code now), tvdd (the supply now, V),
* tp (the nominal period, s) and segw (nominal periods for three rising edges after the settling); the
* transient stopped at its last point
* out: variables per (mean of two CLK periods, s) and tm (where the settled part starts, s); the run
* stopped again, with trimcode = next, and segw back at 3.6
* The pins move with a 5 ns edge (sources VT4..VT0 of benches/top_drive.inc); the code is given 1.5
* nominal periods to settle (the V-to-I loop follows a code in well under one), and its three rising edges
* must fall within the next segw: 3.6 holds down to 0.88 of nominal (code 23 of the search at worst), 4.2
* down to 0.71 (code 8).
.control
if $segon
  delete all
  let tnow = time[length(time)-1]
  let tedge = tnow + 5n
  foreach k 4 3 2 1 0
    let vo = $tvdd*(floor($trimcode/2^$k) - 2*floor($trimcode/2^($k+1)))
    let vn = $tvdd*(floor($next/2^$k) - 2*floor($next/2^($k+1)))
    alter vt$k pwl = [ 0 $&vo $&tnow $&vo $&tedge $&vn ]
  end
  set trimcode = $next
  let tm = tnow + 1.5*$tp
  let tstop = tm + $segw*$tp
  set tm = "$&tm"
  set tstop = "$&tstop"
  let vth = $tvdd/2
  stop when time > $tstop
  resume
  let s1 = -1
  let s3 = -1
  meas tran s1 when v(clk)=$&vth td=$tm rise=1
  meas tran s3 when v(clk)=$&vth td=$tm rise=3
  if s1 < 0 | s3 < 0
    echo "segment: error: code $next: fewer than three CLK edges in its window"
    quit
  end
  let per = (s3 - s1)/2
  set per = "$&per"
  set segw = 3.6
end
.endc
