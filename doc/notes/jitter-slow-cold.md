# jitter: no value at slow_cold, from an ENQ flop left free in the deck

**What failed.** Since the comparators' mend, `signoff sim signoff/aldtri.toml jitter --corner slow_cold`
gave no jitter_500 or jitter_250: both comp_p decision runs (500 and 250 kHz) ended with "measure x ...
out of interval", R never rising after the 400 ns ramp. Its run.log also showed that of the deck's 27
operating points, 12 converged by gmin stepping, 12 only by source stepping after gmin stepping failed,
and 3 only by ngspice's transient fallback (the first trip sweep of comp_n and comp_n's two decision
runs). At tt all 27 converged by gmin stepping, at fast_hot 14 by gmin stepping and 13 only by source
stepping, and the rows were met.

**Cause.** The deck held the RS latch (q, qb) and the range flop's slave (q1, ss), but not the ENQ flop
(em, es). In the discharge phase that flop's slave holds its state, so a stopped circuit is a DC solution
as well as a running one: ENQ low, the ladder, the OTA, the core and so the comparators' bias off, and
q pulled low by the latch's ENQ reset against its 100 Ohm hold. The operating point of comp_p's decision
runs at slow_cold converged to that state, as the run's initial transient solution printed: ENQ 1.8e-12 V,
VDD's current 4.3 nA (98.8 uA in the charge-phase runs), 553 uA in q's hold, IBCP at 2.20 V and R already
at 2.7 V at t = 0, so it never rose. The same free flop stopped gmin stepping: the deck's first operating
point at slow_cold, run alone, failed dynamic and true gmin stepping and converged only by source
stepping; with em and es held, dynamic gmin stepping converged at once, to the same point (VH 2.00922 V,
VL 0.689511 V, I_up 7.6871 uA). The 400 ns settling ramp added after the CI run of c8ec431 answered the
symptom seen then (R already past VDD/2 at the start of a 200 ns run), which this state explains; it did
not reach the cause.

**Fix.** benches/jitter.sp holds the ENQ flop running (em to VDD, es to 0) and the range flop's master
(mm to the range) through noiseless 100 Ohm resistors, as the other latch nodes are held. Each of these
carries no current in the state asked. The deck now echoes the holds' current after each operating
point, the flops' holds alone at the trip points (where the comparator's output sets the latch against
its hold), and, in each decision run, the largest holds' current over the first 300 ns, the 400 ns ramp
before the crossing. A comparator output already past VDD/2 at the start would set the latch against its
hold and show there. post_jitter.py fails on any of these above 0.1 uA, and on any operating point that
ngspice reached by its transient fallback. Run on the old slow_cold run, it fails with "3 operating
points reached only by the transient fallback". No option changed, in the deck or in [spice].

**After.** All 27 operating points converge by dynamic gmin stepping at tt, slow_cold and fast_hot, with
the holds' current under 1 nA (tt 4.7e-11 to 8.8e-11 A, slow_cold 3.8e-11 to 7.0e-11 A, fast_hot 2.4e-10 to
7.3e-10 A). `signoff sim signoff/aldtri.toml jitter --corner X`, core extracted, other leaves as
schematics:

| corner | jitter_500 before | after | jitter_250 before | after |
|---|---|---|---|---|
| tt | 524.1 ps | 524.1 ps | 836.3 ps | 836.3 ps |
| slow_cold | no value | 656.3 ps | no value | 1056.4 ps |
| fast_hot | 445.8 ps | 445.8 ps | 708.6 ps | 708.6 ps |

At tt every figure that post_jitter.py prints is unchanged to its digits. At fast_hot comp_n's decision time
at 250 kHz moves from 18.5212 to 18.5228 ns (its run's operating point had come by source stepping) and
jitter_250 from 708.575 to 708.570 ps. At slow_cold comp_n's decision time at 500 kHz moves from 10.5168
ns (its run began from the transient fallback) to 10.5182 ns. The run time (run.log less run.log.cmd,
two runs side by side on two cores of this machine, which other work shares) at tt is 207.6 s before and
203.2 s after in one pair of runs, 228.6 s and 220.6 s in another. At slow_cold it is 287.2 s before and
198.7 s after, and at fast_hot 287.9 s and 206.5 s, with no transient fallback and no source stepping.

**Open.** The comparators settle slowly from the DC point at the start of a decision run. At tt, 500 kHz,
comp_p's t_c is 10.29, 10.71 and 10.88 ns after 100, 400 and 800 ns of ramp. The bench keeps 400 ns. At
100 ns cycle500 would read 525.2 ps, not 524.1 ps, at 65% of the run time. A run from the previous turn
would be the faithful one.
