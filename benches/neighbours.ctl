* neighbours.ctl: the least frequency error of the two codes beside the chosen one (trim bench), in the
* search's run
* in: variables code, fnom and tp; the search's run stopped at the code (benches/trimsearch.ctl)
* out: variable nbest_pct, the least |f/fnom - 1| of the two, in %; a neighbour outside 0..31 is left out
.control
set chosen = $code
let na = $code - 1
let nb = $code + 1
if na < 0
  let na = nb
end
if nb > 31
  let nb = na
end
set na = "$&na"
set nb = "$&nb"
set next = $na
.endc
.include $ROOT/benches/segment.ctl
.control
set pna = $per
set next = $nb
.endc
.include $ROOT/benches/segment.ctl
.control
let ea = abs(1/($pna*$fnom) - 1)
let eb = abs(1/($per*$fnom) - 1)
let nbest = 100*ea
if eb < ea
  let nbest = 100*eb
end
set nbest_pct = "$&nbest"
set code = $chosen
.endc
