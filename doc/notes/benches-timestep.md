# benches: 'timestep too small' at the ladder's tap th0

**What failed.** In the first whole `signoff run` (options reltol=1e-4, method=gear), two of about 70
whole-circuit transients stopped with 'Timestep too small ... trouble with node xdut.xlad.th0': drift at
slow_cold, -40 C, 2.7 V (250 kHz grid run, at 15.6 us) and trim at fast_hot (250 kHz, code 23, at 5.6 us).
With reltol=5e-5 the second whole run stopped the same way, at the same node, in four other runs (drift at
tt and fast_hot at -40 C, the osc mismatch sample 4, mode at slow_cold). A row with a run that gives no
figure fails.

**Cause.** Found in part. Every stop names th0, the ladder's 250 kHz upper tap: a long rppd, a 6 um rppd
of about 800 Ohm and a 20 fF wire load. Each kit rppd (r3_cmc) has a thermal node held to ground only by
the model's gth0 = 1e-12 S, and the stab bench's operating point warned of a singular matrix at the R5
string's node rf4, between two rppd; so nodes next to rppd are badly conditioned, and the step control
gave up at th0. Which tolerance a run survives changes from run to run, as the solver's path does.

**Fix.** rshunt=1e12 in [spice] options: a 1e12 Ohm path from every node to ground (3.3 pA at 3.3 V,
against 10 uA ramp currents). The saved decks of the failing runs were run again outside signoff with it:
mode at slow_cold (also ran through with trtol=1, or without the wire loads on th0 and th1, or with a
narrower RH; it stopped again unchanged), the osc mismatch sample 4, and drift at tt and fast_hot at -40 C
all ran through. The solver tolerance changed, not the circuit; a run that still fails fails its rows.

**Seen again.** The stop_p deck with VDD ramped from 0 over 1 ms (EN low, every block off, tran step
limit 200 ns) stopped the same way at tt, at 484 us, with rshunt in place; the same ramp ran through at
slow_cold and fast_hot in a scratch deck. The deck ramps over 100 us instead, which ran through at tt.

**Seen again, with a longer largest step.** Trying a largest step of 50 ns in place of 5 ns in the stop
decks (doc/notes/ci-budget.md, third pass), stop_a at slow_cold stopped the same way at th0 at 3.77 us,
as the ladder turns off at the stop; with 20 ns the stop decks ran through at the three corners, but at
the crossing ff_cold_lo a stop_a restart run stopped at th0 at the stop and the supply decks' find run at
ls_en's node x (3.37 us). The decks keep 5 ns, which ran through everywhere.

**Seen again, every leaf extracted.** With the ten other leaves drawn and simulated extracted (a trial
of issue 12's whole-circuit step, not landed), the trim bench at tt stopped with 'timestep too small' at
the ladder's th1 at 20.803 us, on the first step after a `resume` (benches/edges.ctl) following the code
change to 17 of the search; slow_cold and fast_hot ran through. The same deck stopped at the same time
with the ladder on its schematic (at th0), with abstol 1e-10, gmin 1e-11 or maxord 3, and with every leaf
on its schematic less its wire loads (at 24.0 us); it ran through with trtol=1 in the deck (a tighter
truncation error estimate than the default 7), which chose codes 16 and 16 at tt, 29 and 29 at slow_cold,
2 and 2 at fast_hot, as the table holds, every trim row met. That option goes into benches/trim.sp with the
step that simulates the leaves extracted.
