* jitter: an estimate of the cycle jitter at code 16, both ranges, from .noise at the operating points of
* the turns and the ramps. ngspice has no periodic noise analysis and its devices are silent in transient,
* so this is an estimate, not a measurement.
* Turns: TRI held at each comparator's trip point (DC sweeps), the comparator loaded by the latch: its
* input-referred noise (its own, and VH's or VL's from the ladder and follower) from 20 Hz to its
* unity-gain frequency, TRI to its output; and its decision time t_c, from TRI through the trip point at
* the ramp's slope to its output through VDD/2 (a short transient). Ramps: TRI held at VDD/2, the latch in
* each phase: the current into TRI and its noise (I_up, I_dn and all that feeds them), 20 Hz to the
* larger unity-gain frequency, and the capacitance at TRI (an AC run). post_jitter.py reads the spectra
* (jit_*.dat) and the jitter_op lines echoed into the log.
.include $ROOT/spice/aldtri.spice
.param rng=1 code=16 en_on=100n
.include $ROOT/benches/top_drive.inc
* TRI held by a bench source (its PWL for the decision-time runs); HSENSE reads its current at 1 V/A
VHOLD tri 0 DC {vdd/2} AC 1 PWL(0 {vdd/2} 1 {vdd/2})
HSENSE isense 0 VHOLD 1
* the latch held in one phase (qset 0: charge, PH high), its range flop (master and slave) at the range:
* each node through 100 Ohm to its rail, noiseless (1 kOhm left the fast_hot latch in the other phase);
* they carry no current once there (hold_i, checked by post_jitter.py), except at a trip point, where the
* comparator's output half sets the latch against them (there only the flops' holds, hold_f)
RSETQ xdut.xlat.q qset 100 noisy=0
VSETQ qset 0 DC 0
RSETQB xdut.xlat.qb qbset 100 noisy=0
VSETQB qbset 0 DC {vdd}
RSETR xdut.xlat.q1 q1set 100 noisy=0
VSETR q1set 0 DC {rng*vdd}
RSETS xdut.xlat.ss ssset 100 noisy=0
VSETS ssset 0 DC {(1-rng)*vdd}
RSETMM xdut.xlat.mm mmset 100 noisy=0
VSETMM mmset 0 DC {rng*vdd}
* the ENQ flop held running (em high, es low): in the discharge phase its slave holds, and a stopped
* state (ENQ low, q pulled against its hold, no bias anywhere) is a DC solution too; left free it
* made gmin stepping fail at slow_cold, and comp_p's decision run there started stopped and never tripped
* (doc/notes/jitter-slow-cold.md)
RSETEM xdut.xlat.em emset 100 noisy=0
VSETEM emset 0 DC {vdd}
RSETES xdut.xlat.es esset 100 noisy=0
VSETES esset 0 DC 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* KLU breaks .noise: the sparse solver, set again after each reset
option sparse
* the holds' current: none once every latch and flop is in the state asked
set flops = "abs(i(vsetr)) + abs(i(vsets)) + abs(i(vsetmm)) + abs(i(vsetem)) + abs(i(vsetes))"
set holds = "abs(i(vsetq)) + abs(i(vsetqb)) + $flops"
* values pass between analyses as variables, since a vector lives in its analysis's plot
let x = @vdd[dc]
set vs = "$&x"
let x = 0.5*$vs
set vmid = "$&x"
* VDD and EN stand at their levels from t = 0 (the decision-time transients start from the operating point)
alter vdd pwl = [ 0 $vs 1 $vs ]
alter ven pwl = [ 0 $vs 1 $vs ]
op
let x = $holds
echo "jitter_op hold_i $&x"
let x = v(xdut.vh)
set vh = "$&x"
let x = v(xdut.vl)
set vl = "$&x"
echo "jitter_op vh $vh"
echo "jitter_op vl $vl"
* ---- comp_n at its trip point, charge phase: three sweeps down to 0.04 uV steps; the last spans +-20 uV, since
* each sweep starts from its own operating point and the crossing of the 2 uV sweep can lie several uV off
let lo = $vh - 0.03
let hi = $vh + 0.03
dc vhold $&lo $&hi 0.2m
meas dc x1 when v(xdut.s)=$vmid rise=1
let lo = x1 - 0.3m
let hi = x1 + 0.3m
dc vhold $&lo $&hi 2u
meas dc x2 when v(xdut.s)=$vmid rise=1
let lo = x2 - 20u
let hi = x2 + 20u
dc vhold $&lo $&hi 0.04u
meas dc x3 when v(xdut.s)=$vmid rise=1
set tripn = "$&x3"
alter vhold dc = $tripn
op
let x = $flops
echo "jitter_op hold_f $&x"
let x = v(xdut.s)
echo "jitter_op trip_n $tripn"
echo "jitter_op out_n $&x"
ac dec 20 1k 10g
let gdb = db(v(xdut.s))
meas ac fu when gdb=0 fall=1
set fun = "$&fu"
echo "jitter_op fu_n $fun"
noise v(xdut.s) vhold dec 20 20 $fun
setplot previous
wrdata jit_comp_n.dat inoise_spectrum
* ---- comp_p at its trip point, discharge phase
alter vsetq dc = $vs
alter vsetqb dc = 0
let lo = $vl + 0.03
let hi = $vl - 0.03
dc vhold $&lo $&hi -0.2m
meas dc x1 when v(xdut.r)=$vmid rise=1
let lo = x1 + 0.3m
let hi = x1 - 0.3m
dc vhold $&lo $&hi -2u
meas dc x2 when v(xdut.r)=$vmid rise=1
let lo = x2 + 20u
let hi = x2 - 20u
dc vhold $&lo $&hi -0.04u
meas dc x3 when v(xdut.r)=$vmid rise=1
set tripp = "$&x3"
alter vhold dc = $tripp
op
let x = $flops
echo "jitter_op hold_f $&x"
let x = v(xdut.r)
echo "jitter_op trip_p $tripp"
echo "jitter_op out_p $&x"
ac dec 20 1k 10g
let gdb = db(v(xdut.r))
meas ac fu when gdb=0 fall=1
set fup = "$&fu"
echo "jitter_op fu_p $fup"
noise v(xdut.r) vhold dec 20 20 $fup
setplot previous
wrdata jit_comp_p.dat inoise_spectrum
let x = $fun
if $fup > $fun
  let x = $fup
end
set fb = "$&x"
* ---- each range: the ramps at VDD/2, then each comparator's decision time at that range's slope
foreach r 500 250
  if $r = 250
    alterparam rng = 0
    reset
    option sparse
    alter vdd pwl = [ 0 $vs 1 $vs ]
    alter ven pwl = [ 0 $vs 1 $vs ]
  end
  alter vhold dc = $vmid
  alter vsetq dc = 0
  alter vsetqb dc = $vs
  op
  let x = $holds
  echo "jitter_op hold_i $&x"
  let x = i(vhold)
  set iup = "$&x"
  echo "jitter_op iup$r $iup"
  ac lin 1 1e6 1e6
  let x = abs(imag(i(vhold)))/(2*pi*1e6)
  set ctri = "$&x"
  echo "jitter_op c$r $ctri"
  noise v(isense) vhold dec 20 20 $fb
  setplot previous
  wrdata jit_up{$r}.dat onoise_spectrum
  alter vsetq dc = $vs
  alter vsetqb dc = 0
  op
  let x = $holds
  echo "jitter_op hold_i $&x"
  let x = -i(vhold)
  set idn = "$&x"
  echo "jitter_op idn$r $idn"
  noise v(isense) vhold dec 20 20 $fb
  setplot previous
  wrdata jit_dn{$r}.dat onoise_spectrum
* comp_n: TRI rises through its trip point at 400 ns, at I_up/C, from the charge phase, and the crossing
* is taken after 300 ns. The run starts from a settled operating point with every latch and flop held; an
* output already past VDD/2 would set the latch against its hold, so the holds' current is checked up to
* 300 ns. The comparators settle slowly from the DC point: comp_p's t_c at 500 kHz, tt, is 10.29, 10.71
* and 10.88 ns after 100, 400 and 800 ns of ramp
* The run ends 80 ns past the trip point, beyond the longest decision time seen (23 ns, 250 kHz), on
* the same steps up to there as a longer run: a later crossing gives no value and fails the row
  let sl = $iup/$ctri
  let v0 = $tripn - sl*400n
  let v1 = $tripn + sl*200n
  alter vhold dc = $&v0
  alter vhold pwl = [ 0 $&v0 600n $&v1 ]
  alter vsetq dc = 0
  alter vsetqb dc = $vs
  tran 0.1n 480n 0 0.1n
  let hold = $holds
  meas tran hx max hold from=0 to=300n
  echo "jitter_op hold_i $&hx"
  meas tran x when v(xdut.s)=$vmid rise=1 td=300n
  let x = x - 400n
  echo "jitter_op tcn$r $&x"
* comp_p: TRI falls through its trip point at 400 ns, at I_dn/C, from the discharge phase, as comp_n
  let sl = $idn/$ctri
  let v0 = $tripp + sl*400n
  let v1 = $tripp - sl*200n
  alter vhold dc = $&v0
  alter vhold pwl = [ 0 $&v0 600n $&v1 ]
  alter vsetq dc = $vs
  alter vsetqb dc = 0
  tran 0.1n 480n 0 0.1n
  let hold = $holds
  meas tran hx max hold from=0 to=300n
  echo "jitter_op hold_i $&hx"
  meas tran x when v(xdut.r)=$vmid rise=1 td=300n
  let x = x - 400n
  echo "jitter_op tcp$r $&x"
end
.endc
.end
