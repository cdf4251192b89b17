# latch: ENQ above 10% of VDD during a VDD ramp, slow devices and low passives at -40 C

**What failed.** stop_p at the crossing ss_rbcs (ss, 2.7 V, -40 C, rppd and cmim bcs; core extracted, the
other leaves schematics): stop_p_enq 6 and power_up_low 6 against 0. Run: `signoff sim
benches/crossings.toml stop_p --corner ss_rbcs --out build/cross/stop_p.ss_rbcs`. The other figures of
that run were met (runts 0, stop_wait 0.259, stop_supply 0.071 uA, power_up_supply 0.0072 uA).

**Where.** All 12 counts were the same 6 samples of the 10 us ramp (ramp.dat), at 2.900-2.913 us: ENQ at
0.271-0.276 V with VDD at 0.78 V, against the row's 0.27 V (10% of 2.7 V); ENQ between 10% and 90% there,
with no edge within 20 ns, made the same 6 count in enq_mid. The 1 us and 100 us ramps peaked at 0.250
and 0.252 V; CLK stayed under 0.17 V in all three.

**Cause.** A scratch copy of the deck with only the 10 us ramp, saving the latch's nodes, showed the ENQ
flop's power-up chain (es, e1, enqb, ENQ). es rose with VDD through CPU (0.75 VDD) and e1 stayed low,
as F11 meant, but enqb, the input of the ENQ driver, followed VDD at only 0.2 VDD: its load (the gates
of NED, PED, NQE and PQE and 20 fF of wire) is to VSS, and PEB, which should lift it, is off until VDD
passes |Vtp|. ENQ meanwhile sat at 0.25-0.26 VDD by its own capacitive division. Near VDD = 0.74 V
PEB and PED began to conduct together; PED, with its gate at 0.2-0.4 VDD, lifted ENQ from 0.206 V
(VDD 0.742 V) to 0.276 V (0.782 V) before enqb reached NED's threshold and ENQ fell to 0 at 2.95 us
(0.796 V). Slow devices at -40 C put that point at the highest VDD, and low cmim makes CPU smaller;
the other corners resolve earlier.

**Fix.** CPE, a 7 x 7 um cmim (74 fF) from enqb to VDD beside CPU, so that enqb rises with VDD and PED
stays off while VDD passes |Vtp|. The same scratch run read enqb at 0.75 VDD throughout and ENQ at most
0.204 V. The whole stop_p deck at ss_rbcs (`--out build/cross/stop_p.ss_rbcs.cpe`, comparators as
before): stop_p_enq 0, power_up_low 0, ENQ's peak 0.204, 0.206 and 0.182 V in the 10, 1 and 100 us ramps
(0.27 V allowed); runts 0, stop_wait 0.260, stop_supply 0.071 uA, power_up_supply 0.0072 uA. ENQ's edges
in operation carry CPE as 74 fF more on enqb, which the stop decks' enq_mid rows judge.

With the faster comparators as well (doc/notes/comp-delay-hot-low-supply.md), `signoff sim ... stop_p`
(core extracted, the rest schematics), runts, stop_p_enq and power_up_low 0 at each; stop_wait,
stop_supply and power_up_supply:

| corner | stop_wait | stop_supply, uA | power_up_supply, uA |
|---|---|---|---|
| ss_rbcs (benches/crossings.toml) | 0.259 | 0.078 | 0.0079 |
| tt | 0.256 | 0.107 | 0.027 |
| slow_cold | 0.257 | 0.078 | 0.0079 |
| fast_hot | 0.257 | 0.159 | 0.068 |

The other stop decks (stop_a ... stop_g), which judge ENQ's edges in operation, were not run on this
change.
