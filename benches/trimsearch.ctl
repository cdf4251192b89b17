* trimsearch.ctl: the trim search of one range, shared by the trim bench and every bench that runs at the
* shipped code, so that each lands on the search's code (F13)
* in: variable fnom (the range's nominal f, Hz) and the deck's rng; out: variables code and clamped (1 where
* the solve fell outside 0..31); the circuit back at the corner's supply and temperature, trimmed to the
* code from the start
* The periods at codes 8 and 23, at 3.3 V and 27 C of the same process and passives, fix the two terms of
* T(c) = A r^-c + B (r = 1.0142, the R5 string's step; B the delay term that does not scale with R5); the
* code is the integer on either side of the solve whose modelled frequency error is least (ties low).
.control
set tg = $temp
let vg = @vdd[dc]
set vgs = "$&vg"
set ca = 8
set cb = 23
.endc
.include $ROOT/benches/twocodes.ctl
.control
let r = 1.0142
let ka = exp(-$ca*ln(r))
let kb = exp(-$cb*ln(r))
let am = ($pa - $pb)/(ka - kb)
let bm = $pa - am*ka
let tn = 1/$fnom
if am <= 0
  echo "trimsearch: error: the period does not fall with the code (codes 8, 23: $pa s, $pb s)"
  quit
end
* continuous solve, then its two integer neighbours inside 0..31
let cx = 99
if tn > bm
  let cx = -ln((tn - bm)/am)/ln(r)
end
set clamped = 0
if cx < 0 | cx > 31
  set clamped = 1
end
let c0 = floor(cx)
if c0 < 0
  let c0 = 0
end
if c0 > 30
  let c0 = 30
end
let c1 = c0 + 1
let e0 = abs(tn/(am*exp(-c0*ln(r)) + bm) - 1)
let e1 = abs(tn/(am*exp(-c1*ln(r)) + bm) - 1)
let ccode = c0
if e1 < e0
  let ccode = c1
end
set code = "$&ccode"
* back to the corner, trimmed
alterparam code = $&ccode
alterparam codeb = $&ccode
alterparam tsw = 1
alterparam vdd = $vgs
reset
option temp = $tg
.endc
