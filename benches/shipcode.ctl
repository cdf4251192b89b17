* shipcode.ctl: the code this part ships with (benches/trimsearch.ctl), then the circuit back at the
* corner's supply and temperature, trimmed to it from the start
* in: variable fnom and the deck's rng; out: variables code and pcode (the period at the code at 3.3 V and
* 27 C, s)
.include $ROOT/benches/trimsearch.ctl
.control
alterparam code = $code
alterparam vdd = $vgs
reset
option temp = $tg
.endc
