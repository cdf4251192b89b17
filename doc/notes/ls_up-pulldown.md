# ls_up: narrow pull-downs lose the fight at 1.08 V and 3.6 V

**What failed.** In a scratch deck of the cross-coupled shifter (the circuit of xschem/ls_up.sch with an
extra inverter on y, 100 fF of load, IN through 1 kOhm with 5 ns edges) at ss, -40 C, vddl 1.08 V and
VDD 3.6 V, the output never rose with pull-downs of 0.7/0.45 against pull-ups of 0.5/1.5, of 0.5/0.45
against 0.5/2, or of 2/0.45 against 1/0.4; with 1/0.45 against 0.5/1.5 it switched, but took 17 ns rising
and 21 ns falling.

**Cause.** The pull-down has only VDDL on its gate: at ss and -40 C the hv NMOS threshold is about 0.69 V
(100 nA/um at 0.1 V), so 1.08 V leaves some 0.4 V of overdrive, while the pull-up it must overcome has its
gate at VSS and 3.6 V of drive. Until the pulled-down node falls about a PMOS threshold below VDD the other
side never starts to rise, and a narrow pull-down stalls above it, or crawls.

**Fix.** Pull-downs of 4/0.45 (two fingers) against pull-ups of 0.5/1.5: a factor 5 above the width
where the flip stops. The ls bench (benches/ls.sp) then reads 2.8 ns rising and 6.9 ns falling at slow_cold
with vddl 1.08 V and VDD 3.6 V, and 1.4 ns and 5.6 ns at fast_hot with 1.32 V and 2.7 V, where the weak
pull-ups set the falling delay.
