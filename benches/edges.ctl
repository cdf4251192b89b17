* edges.ctl: go on with a stopped run until CLK has risen nedge times after tm, and measure the last period
* (benches/segment.ctl, benches/trimsearch.ctl, benches/reference.ctl, osc and drift)
* in: variables edgeon (0 does nothing), nedge (2 or more), tm (s), tlast (the latest end, s), tp (the
* nominal period, s), tvdd (the supply now, V), edgewho and trimcode (for the error line); the transient
* stopped before tm + (nedge - 1) tp
* out: variable per (the period between the last two of those edges, s); the run stopped within 0.1 tp
* past the last edge
* The run goes on to tm + (nedge - 1) tp, then a tenth of a nominal period at a time, and counts the rising
* CLK edges after tm on its own vectors (no meas until all are there); at tlast with fewer it quits.
.control
if $edgeon
  let vth = $tvdd/2
  let tck = $tm + ($nedge - 1)*$tp
  let nup = 0
  let atend = 0
  while nup < $nedge - 0.5
    if tck >= $tlast
      let tck = $tlast
      let atend = 1
    end
    set tcks = "$&tck"
    delete all
    save $saves
    stop when time > $tcks
    resume
    let hi = v(clk) gt vth
    let n = length(hi)
    let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
    let late = time[1,n-1] gt $tm
    let nup = mean(up*late)*(n-1)
    if nup < $nedge - 0.5
      if atend
        echo "$edgewho: error: code $trimcode: fewer than $nedge CLK edges by $tlast s"
        quit
      end
      let tck = tck + 0.1*$tp
    end
  end
  let kb = $nedge
  let ka = $nedge - 1
  meas tran s1 when v(clk)=$&vth td=$tm rise=$&ka
  meas tran s2 when v(clk)=$&vth td=$tm rise=$&kb
  let per = s2 - s1
  set per = "$&per"
end
.endc
