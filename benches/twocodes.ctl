* twocodes.ctl: the clock period at two trim codes, 3.3 V and 27 C, in one run from rest
* in: variables ca and cb (the codes, in that order) and fnom (the range's nominal f, Hz); the deck's rng
* out: variables pa and pb (s); the circuit left at 3.3 V and 27 C, EN rising at 100 ns, with its code still
* changing at tsw
* ca runs from a settled start (10 us at 500 kHz, 12 us at 250 kHz) for 4.2 nominal periods, which hold
* three rising CLK edges down to 0.71 of nominal; cb starts at tsw, is given 1.5 periods to settle (the
* V-to-I loop follows a code in well under one), and its three edges must fall before the end.
* Vectors die with their plot at each tran, so what crosses one travels in variables.
.control
let tp = 1/$fnom
let tset = 10e-6
if $fnom < 400e3
  let tset = 12e-6
end
let tsw = tset + 4.2*tp
let tbst = tsw + 1.5*tp
let tend = tbst + 4.2*tp
set tsw = "$&tsw"
set tset = "$&tset"
set tbst = "$&tbst"
alterparam vdd = 3.3
alterparam en_on = 100n
alterparam code = $ca
alterparam codeb = $cb
alterparam tsw = $tsw
reset
option temp = 27
tran 2n $&tend 0 10n uic
let qa1 = -1
let qa3 = -1
let qb1 = -1
let qb3 = -1
meas tran qa1 when v(clk)=1.65 td=$tset rise=1
meas tran qa3 when v(clk)=1.65 td=$tset rise=3
meas tran qb1 when v(clk)=1.65 td=$tbst rise=1
meas tran qb3 when v(clk)=1.65 td=$tbst rise=3
if qa1 < 0 | qa3 < 0 | qb1 < 0 | qb3 < 0 | qa3 > $tsw
  echo "twocodes: error: codes $ca and $cb: fewer than three CLK edges in a window"
  quit
end
let pa = (qa3 - qa1)/2
let pb = (qb3 - qb1)/2
set pa = "$&pa"
set pb = "$&pb"
.endc
