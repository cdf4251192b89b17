# benches: the corner benches could measure one code away from the part that ships (F13)

**What failed.** Not a missed row: osc, spike, startup and drift took "the corner's own code" from one run
at code 16 and one log-linear step of 1.42% a code, while the trim search solved from codes 8 and 23 and
checked the neighbours. At slow_cold the step reads about 1.35% a code, not 1.42%, because about 76 ns of
comparator, latch and switch delay in a 2 us period does not scale with R5; a 13-code extrapolation then
lands 0.5 to 0.65 code low, so a bench could measure a part one code away from the one the search ships.
The corner benches also took the code at the corner's own supply and temperature (2.7 V, -40 C at
slow_cold), while the part is trimmed at 3.3 V and 27 C.

**Cause.** Two rules for one decision, and the one the benches used leaves out the delay term.

**Fix.** One search, in one file, that every bench runs: benches/trimsearch.ctl. At 3.3 V and 27 C of the
corner's process and passives it runs one transient from rest at code 8, stops, moves the TRIM pins to code
23 with a 5 ns edge (benches/segment.ctl: alter of the pin sources, resume, 1.5 periods to settle, three
rising CLK edges), fits T(c) = A r^-c + B (r = 1.0142, B the delay term), takes whichever integer beside
the solve has the least modelled error, and runs on at that code to measure its period. The trim bench
(benches/trim.sp) runs the same file and then the two neighbours in the same run; the project rows
trim_pick_500 and trim_pick_250 hold the chosen code no worse than either neighbour. osc, spike, startup
and drift include it through benches/shipcode.ctl, which brings the circuit back to the corner trimmed to
that code, so each lands on the search's code by construction and prints it (code500, code250); drift
takes its 3.3 V, 27 C reference from the search's last segment. The Python search (benches/meas/trim.py,
its log-linear solve and its pick) is gone; tests/test_meas.py runs the trim deck on a stand-in clock with
a known answer on both sides of a half code, at both ranges, at a clamp and without a clock.

**Cost.** A search is one run per range (about 36 us of circuit time at 500 kHz and 65 us at 250 kHz, 10 us
and 12 us of them the start from rest); it replaces the code-16 run of spike and startup and both the
code-16 and the reference runs of drift, and adds one run per range to osc, which keeps its code-16 run
for the function rows. At tt on the schematic: trim 4 min 43 s, drift at one grid point 4 min 22 s (slow_cold).
