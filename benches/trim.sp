* trim: the code search of each range at 3.3 V and 27 C (benches/trimsearch.ctl), the error at the chosen
* code from rest, and the errors of its two neighbours in one run (benches/neighbours.ctl): pickNNN_margin_pct
* is how much worse the better neighbour is than the chosen code
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 codeb=16 tsw=1 en_on=100n
.include $ROOT/benches/top_drive.inc
.save v(clk)
.control
set num_threads=1
* ---- 500 kHz
set fnom = 500e3
.endc
.include $ROOT/benches/trimsearch.ctl
.control
set code500 = $code
set clamp500 = $clamped
tran 2n 23.4u 0 10n uic
meas tran ta when v(clk)=1.65 td=10u rise=1
meas tran tb when v(clk)=1.65 td=10u rise=5
let err = 100*(4/(tb - ta)/$fnom - 1)
set err500 = "$&err"
.endc
.include $ROOT/benches/neighbours.ctl
.control
set nbest500 = $nbest_pct
* ---- 250 kHz
alterparam rng = 0
set fnom = 250e3
.endc
.include $ROOT/benches/trimsearch.ctl
.control
set code250 = $code
set clamp250 = $clamped
tran 2n 38.8u 0 10n uic
meas tran ta when v(clk)=1.65 td=12u rise=1
meas tran tb when v(clk)=1.65 td=12u rise=5
let err = 100*(4/(tb - ta)/$fnom - 1)
set err250 = "$&err"
.endc
.include $ROOT/benches/neighbours.ctl
.control
let f500_err_pct = $err500
let f250_err_pct = $err250
let code500 = $code500
let code250 = $code250
let clamped = $clamp500 + $clamp250
let pick500_margin_pct = $nbest500 - abs($err500)
let pick250_margin_pct = $nbest_pct - abs($err250)
print f500_err_pct f250_err_pct code500 code250 clamped pick500_margin_pct pick250_margin_pct
.endc
.end
