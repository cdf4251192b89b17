# stop: the supply current after a stop stays at tens of uA

**What failed.** stop_p bench (schematic), row stop_supply: the mean VDD current 8 to 10 us after a stop
(ENQ's fall) is 17.6 uA at tt, 13.8 uA at slow_cold and 16.4 uA at fast_hot, against the project's 1 uA
row (the specification's shutdown target is 0.1 uA, with no row). After a VDD ramp over 10 us with EN
low, where the circuit never ran, the current is at leakage: 0.009, 0.006 and 0.040 uA (row
power_up_supply, met).

**Cause.** Not the latch: a scratch copy of the top with a 0 V source in each block's VDD (tt, EN falling
at 5.3 us in a charge phase, the stop at 6.98 us) read, 1 us after the stop, under 2 uA in every block
but comp_n, which drew 25 uA at 8.0 us, 96 uA at 8.4 us and 21 uA at 13.9 us. When ENQ is low the core's
bias mirrors stop, but nothing holds their outputs: IBCN, comp_n's diode-connected bias line, floated at
0.50 V falling to 0.42 V over those 6 us, and IBFN (0.48 to 0.41 V), IBCP and IBFP (near VDD - 0.5 V)
floated the same way. comp_n's tail and second-stage sinks are then barely on and its inner nodes are
held by nothing; they were not probed, so which devices carry the current is not known. The old wiring
stopped these blocks the same way (the core's EN devices are unchanged), so the current was most likely
there before; no bench had taken it, and the old circuit was not run for it.

**Fix (proposed, not made or simulated).** The parts that need it are outside the stop work (core.sch
and the comparator schematics): pull each bias line to its off rail while ENQ is low (IBCN and IBFN to
VSS by an NMOS on the core's ENB, IBCP and IBFP to VDD by a PMOS on ENQ), and give each comparator's
inner nodes a defined level when its bias is off, so that no node of a stopped comparator sits between
the rails. The row stays, unmet, until then; it is for the pending list.

**Fix (made).** A first attempt in the core, pulling IBCN and IBFN to VSS and IBCP and IBFP to VDD while
EN is low (and PG to VDD, NG to VSS), made it worse at tt: 95.7 uA, then 93.8 uA. A split of the supply by
block in a scratch copy of the stop_p run (a 0 V source in each block's VDD, 8 to 10 us after the stop)
read comp_n at 93.8 uA and every other block under 25 nA: with its tail and sinks off, o1 rests near
VDD - |Vt| through the clamp PR, the second stage's PMOS are held at their threshold, o2 drifts between
the rails and the two output inverters conduct. The core change was taken out. comp_n now has an EN port
(ENQ from the top): while EN is low a 1/0.45 PMOS holds o1 at VDD, so the second stage is off, and a 1/0.45
NMOS on its own EN inverter holds o2 at VSS, so x1 is high and S low, which is the level the stopped latch
expects. stop_p at tt: stop_supply 0.085 uA (from 17.6 uA), power_up_supply 0.010 uA.
