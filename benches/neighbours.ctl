* neighbours.ctl: the least frequency error of the two codes beside the chosen one (trim bench)
* in: variables code and fnom; a neighbour outside 0..31 is replaced by the other
* out: variable nbest_pct, the least |f/fnom - 1| of the two, in %
.control
let na = $code - 1
let nb = $code + 1
if na < 0
  let na = nb
end
if nb > 31
  let nb = na
end
set ca = "$&na"
set cb = "$&nb"
.endc
.include $ROOT/benches/twocodes.ctl
.control
let ea = abs(1/($pa*$fnom) - 1)
let eb = abs(1/($pb*$fnom) - 1)
let nbest = 100*ea
if eb < ea
  let nbest = 100*eb
end
set nbest_pct = "$&nbest"
.endc
