* trim: the code search of each range at 3.3 V and 27 C (benches/trimsearch.ctl) and the error at the
* chosen code, then its two neighbours in the same run (benches/neighbours.ctl): pickNNN_margin_pct is how
* much worse the better neighbour is than the chosen code; tableNNN_diff is the chosen code less the trim
* table's (benches/trim_table.inc), which every other bench takes
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
.include $ROOT/benches/trim_table.inc
.control
set num_threads=1
* the saves as a list: a 'delete all' (of the stops in benches/*.ctl) removes them too, and each
* delete is followed by 'save $saves'
set saves = ( v(clk) )
save $saves
* ---- 500 kHz
set fnom = 500e3
.endc
.include $ROOT/benches/trimsearch.ctl
.control
let err = 100*(1/($pcode*$fnom) - 1)
set err500 = "$&err"
set code500 = $code
set clamp500 = $clamped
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
let err = 100*(1/($pcode*$fnom) - 1)
set err250 = "$&err"
set code250 = $code
set clamp250 = $clamped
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
let table500_diff = $code500 - @vship500[dc]
let table250_diff = $code250 - @vship250[dc]
print f500_err_pct f250_err_pct code500 code250 clamped pick500_margin_pct pick250_margin_pct
print table500_diff table250_diff
.endc
.end
