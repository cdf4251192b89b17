* pretrim.ctl: the code this corner ships with, for the benches that measure at it (osc, spike, startup,
* drift). Benches share no results, so each finds the code itself by the rule the trim search starts from:
* one log-linear step of 1.42% a code from a code-16 run. Included between .control blocks of a deck; in:
* vectors fnom (the range's nominal frequency, Hz) and ptrim (the mean CLK period measured at code 16, s);
* out: the trim bits set by alterparam tb4..tb0, the circuit reset, and the code in the variable 'code'.
.control
let code = floor(16 + ln(fnom*ptrim)/ln(1.0142) + 0.5)
if code > 31
  let code = 31
end
if code < 0
  let code = 0
end
set code = "$&code"
let b4 = floor(code/16)
let b3 = floor(code/8) - 2*b4
let b2 = floor(code/4) - 2*floor(code/8)
let b1 = floor(code/2) - 2*floor(code/4)
let b0 = code - 2*floor(code/2)
alterparam tb4 = $&b4
alterparam tb3 = $&b3
alterparam tb2 = $&b2
alterparam tb1 = $&b1
alterparam tb0 = $&b0
reset
.endc
