* trimsearch.ctl: the trim search of one range at 3.3 V and 27 C of the corner's process and passives,
* shared by the trim bench and every bench that runs at the shipped code, so that each lands on the
* search's code (F13)
* in: variable fnom (the range's nominal f, Hz) and the deck's rng; running = 1 where the deck's own run at
* 3.3 V and 27 C stands stopped (osc at tt), to go on from it, with trimcode set to its code
* out: variables code, clamped (1 where the solve fell outside 0..31), pcode (the period at the code, s)
* and tm (where the code's settled part starts, s); the run stopped after the code's segment, at 3.3 V
* and 27 C; running unset
* One run: code 8 from rest (a settled start, 5 us at 500 kHz or 7 us at 250 kHz, two rising CLK edges
* within 3.0 nominal periods, down to 0.67 of nominal; benches/edges.ctl) or as a segment of the deck's
* run, then code 23, then the chosen code (benches/segment.ctl). The periods at codes 8 and 23 fix the two terms of
* T(c) = A r^-c + B (r = 1.0142, the R5 string's step; B the delay term that does not scale with R5); the
* code is the integer on either side of the solve whose modelled frequency error is least (ties low).
.control
if $?running = 0
  set running = 0
end
set tg = $temp
let vg = @vdd[dc]
set vgs = "$&vg"
set tvdd = 3.3
set segw = 2.4
let tp = 1/$fnom
set tp = "$&tp"
set edgeon = 0
if $running = 0
  let tset = 5e-6
  if $fnom < 400e3
    let tset = 7e-6
  end
  let t8 = tset + 3.0*tp
  let tend = tset + 40*tp
  set tset = "$&tset"
  set t8 = "$&t8"
  alterparam vdd = 3.3
  alterparam en_on = 100n
  alterparam code = 8
  reset
  option temp = 27
  set trimcode = 8
  stop when time > $tset
  tran 2n $&tend 0 10n uic
  set tm = $tset
  set tlast = $t8
  set edgeon = 1
end
set nedge = 2
set edgewho = trimsearch
.endc
.include $ROOT/benches/edges.ctl
.control
* code 8 as a segment of the deck's run
set segon = $running
set segw = 3.0
set next = 8
.endc
.include $ROOT/benches/segment.ctl
.control
set segon = 1
set segw = 2.4
set pa = $per
set next = 23
.endc
.include $ROOT/benches/segment.ctl
.control
set pb = $per
let r = 1.0142
let ka = exp(-8*ln(r))
let kb = exp(-23*ln(r))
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
set next = $code
.endc
.include $ROOT/benches/segment.ctl
.control
set pcode = $per
unset running
.endc
