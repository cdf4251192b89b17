* twoedges.ctl: go on with a stopped run until CLK has risen twice after tm, and measure the period
* between those two edges (benches/segment.ctl, benches/trimsearch.ctl)
* in: variables edgeon (0 does nothing), tm (s), tlast (the latest end, s), tp (the nominal period, s),
* tvdd (the supply now, V), edgewho and trimcode (for the error line); the transient stopped before tm
* out: variable per (one CLK period, s); the run stopped within 0.1 tp past the second edge
* The run goes on one nominal period past tm, then a tenth of one at a time, and counts the rising CLK
* edges after tm on its own vectors (no meas until both are there); at tlast with fewer than two it quits.
.control
if $edgeon
  let vth = $tvdd/2
  let tck = $tm + $tp
  let nup = 0
  let atend = 0
  while nup < 1.5
    if tck >= $tlast
      let tck = $tlast
      let atend = 1
    end
    set tcks = "$&tck"
    delete all
    stop when time > $tcks
    resume
    let hi = v(clk) gt vth
    let n = length(hi)
    let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
    let late = time[1,n-1] gt $tm
    let nup = mean(up*late)*(n-1)
    if nup < 1.5
      if atend
        echo "$edgewho: error: code $trimcode: fewer than two CLK edges by $tlast s"
        quit
      end
      let tck = tck + 0.1*$tp
    end
  end
  meas tran s1 when v(clk)=$&vth td=$tm rise=1
  meas tran s2 when v(clk)=$&vth td=$tm rise=2
  let per = s2 - s1
  set per = "$&per"
end
.endc
