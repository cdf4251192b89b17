Second review of the plan: cases and how each stands
=====================================================

Three cases from a second reading of the plan and the specification. Each is stated briefly; the project's
review table for the first review is doc/review.md.

1. The spike measurement halved a switch-charge step
----------------------------------------------------

A step that the timing capacitor keeps moves the whole outgoing ramp, so a rule that takes the nearer of
the two fitted lines reads half the step (a 28 mV step read as 14 mV against the 15 mV row).

*State: fixed.* ``aldtri_meas.spike`` splits each turn at the PHB crossing: before it the incoming fitted
line, after it a line with the outgoing fitted slope that starts at the incoming line's value at the
crossing. tests/test_meas.py holds the case: a 28 mV step at the top turn reads 28 +- 1 mV and the bottom
turn under 1 mV, in both orders of unequal turns.

2. Corner rows were measured at mid-scale code
----------------------------------------------

At slow and fast corners the shipped code moves every mirrored current by about 20%, so headroom, duty,
peak-to-peak and overrun at mid-scale code do not show the part as shipped.

*State: fixed.* ``osc`` keeps code 16 for the function rows and the range ratio, and measures duty,
peak-to-peak, swing, the delays and the supply current at the corner's own code; ``spike``, ``startup`` and
``drift`` run at that code too. Benches share no results, so each deck finds the code from a code-16 run at
the corner (drift: at its 3.3 V, 27 C reference) by one log-linear step of 1.42% a code, the rule the trim
search starts from, and prints it (code500, code250).

3. No bench ran the level shifters, and the corners did not pair the worst supplies
----------------------------------------------------------------------------------

EN, RANGE and TRIM reach the oscillator only through ls_up; with vddl at 1.08 V and VDD at 3.6 V, slow and
cold, a high-voltage NMOS driven from 1.08 V must overpower a PMOS driven from up to 3.6 V.

*State: not built yet.* The level shifters, the control logic and their benches are the third step.
signoff/pending holds the rule: a transistor bench of ls_up and ls_down with project rows for both output
states and the delay, at vddl 1.08 V with VDD 3.6 V and at 1.32 V with 2.7 V, slow-cold and fast-hot.
