Design review: every case and what shows it
===========================================

The project's one review table. It takes each finding of the design review of the plan (F1-F7, by
reading, before any circuit existed), of its second round after the first whole circuit (F8-F14), of
the second reading of the plan and specification (cases 1-3), and of the third and fourth rounds, the
specification standing, read and run as a user would, and the plan of the steps after it (F15-F23), and
of a reading of the documents against the runs (F24), and says how each failed, how much it
matters, what was done, and which row, test or run shows it. A figure names its run and says whether it is
from the schematic or the extracted core; the README's table holds the last whole run. Each design failure
met on the way has a note in doc/notes/.

Severity: *high*, a binding row or the technique itself fails; *medium*, a row passes only by chance or a
check does not see the part as shipped; *low*, a margin or a bench's cost.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 30 37

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - F1
     - The steered currents' dump nodes had no holder and VH, VL were the only candidates: the aux N switch
       sinks 10 uA from VH, whose follower has a 6 uA tail, VH sags, the cascode drops out and the spike
       returns.
     - high
     - Each dump is an rppd resistor of R5(mid)/2 (DP to VSS, DN to VDD), matched to R5, so DP = VDD/4 and
       DN = 3 VDD/4 while it carries the ramp current; VH and VL drive only comparator gates and the bank's
       hold. The latch makes PHB lead PH at both edges, so the pair whose dump lies at the far threshold
       breaks before it makes.
     - spike rows at every corner; the spike bench's project rows dump_dn/dp_500/250 (DN - VH and DP - VL
       at the turns, 0.3 V budget) and cascode_saturation_500/250.
   * - F2
     - The trim could not reach the kit's stacked corners: 31 linear steps of 1.25% span 1.484 against the
       1.52 needed.
     - high
     - A 32-tap rppd string, R(c) = 208.2k / 1.0142^c (span 1.55, half step 0.71%), taps switched to VSS by
       two series 20/0.45 NMOS (about 0.1% of R5 at 2.7 V) from the predecode leaf trim_dec; centred so
       that each corner keeps codes at both ends (doc/notes/core-trim-centre.md).
     - trim_500 and trim_250 at every corner; the trim bench prints the codes and ``clamped``.
   * - F3
     - Comparator delay and the peak-to-peak budget did not close (3.3-4.1% against 3% at 500 kHz,
       slow_cold, 2.7 V).
     - high
     - Comparators of about 10 ns; the ladder's window is pre-compensated per range (0.5% of VDD at
       500 kHz, 0.25% at 250 kHz), selected by RANGE_Q.
     - triangle rows at every corner; project rows delay_top_500 and delay_bottom_500 (15 ns).
   * - F4
     - The range bank equalled C0, not C0 plus the fixed parasitic and the delay term: ratio 1.94-1.95.
     - medium
     - C0 = 38 and CB = 39 units of one 10 x 10 um cmim array: the extra unit stands for the load, the
       parasitics and the delay term (doc/notes/core-range-ratio.md); drawn point-symmetric with a ring of
       dummies.
     - the stretch row range_ratio; trim_250 at every corner (each range trimmed on its own); the core
       configuration's row on the drawn array.
   * - F5
     - A range change landed late and stepped the triangle (10-35 mV).
     - high
     - The latch takes RANGE into RANGE_Q at each rising PH (start of the charge phase); the bank switches
       break-before-make there. The bank, held at VL while off, joined a TRI that turns below VL by the
       overrun (17.1 mV at fast_hot, two attempts recorded); the third attempt, taken: a 75 fF cmim from the
       hold's gate CHD to the bank lowers it to TRI's bottom level as the hold opens
       (doc/notes/core-range-step.md).
     - project rows mode_step_range and mode_step_trim of the mode bench (the range step 6.0-7.1 mV, CI run
       of eeb58af, core extracted), mode_runts.
   * - F6
     - The logic's only clock was the oscillator it controls, so the IP woke at a wrong code.
     - high
     - rtl/aldtri_ctrl.sv: the register block runs on the host's clock (pclk) with a power-on reset,
       holds en, range, trim500 and trim250, and picks the code by range combinationally, so the right
       code stands while the oscillator is stopped; its outputs reach the analog top through ls_up.
     - row logic_bench (benches/ctrl_tb.sv around the model: both codes written at 0 and 31 while
       stopped, then enabled, the model's period checked against the code and range written; range and
       code changed while running); logic_reset; the planted fault ctrl_range_pick (the pick swapped)
       fails logic_bench; the startup bench runs through the level shifters from the 1.2 V side.
   * - F7
     - The benches implied about 150 whole-circuit transients, over 30 minutes.
     - low
     - Drift takes one grid point a deck with its reference in the same deck; the trim search is one
       stopped-and-resumed run per range (benches/trimsearch.ctl); osc at 3.3 V and 27 C is one run per
       range.
     - CI's wall time, printed by ``.ci/run`` (README).
   * - F8
     - EN falling cut the last CLK pulse: 0.3 us into a discharge phase at slow_cold the latch forced the
       charge phase at once (mode_runts = 1 at every corner).
     - high
     - The latch makes ENQ, taken from EN at each rising PH with EN rising as an asynchronous set; the
       ladder, the OTA, the core and comp_n take ENQ, so a stop always comes at a bottom turn with CLK low
       (doc/notes/mode-en-runt.md).
     - project rows mode_runts and stop_*_runts (no CLK pulse under 0.9 of the run's own half period),
       stop_*_wait (the stop within 1.1 periods of EN's fall).
   * - F9
     - An ENQ for the analog blocks alone does nothing while the latch still holds on the EN pin.
     - high
     - The latch's own hold and the range flop take ENQ; EN enters only the ENQ flop.
     - the same rows: the stop decks sweep EN's fall across the top turn.
   * - F10
     - "Clear at once in a charge phase" is an asynchronous decision that races the top turn: a 1 ns CLK
       pulse or ENQ resting between the rails, about one stop in 2000.
     - high
     - ENQ is a flop at rising PH only; a late sample stops one period later, always with CLK low. Both
       keepers of the flop switch on only while its gate is shut.
     - stop_a to stop_d sweep EN's fall from -8 to +14 ns around the top turn in 1 ns steps, stop_e and
       stop_f from -3 to +2 ns around the bottom turn where ENQ is taken, stop_g through both phases; rows
       stop_*_enq (no sample of ENQ between 10% and 90% of VDD outside its edges).
   * - F11
     - ENQ had no defined power-up state: with EN low the block could run until the first bottom turn.
     - medium
     - ENQ powers up low with EN low (a 7 x 7 um cmim from the slave node to VDD and skewed inverters).
     - stop_p ramps VDD over 1, 10 and 100 us with EN low: rows power_up_low (CLK or ENQ high, max 0) and
       power_up_supply (1 uA).
   * - F12
     - Splitting the core into drawn leaves would leave TRI, CBT and FB out of every extracted netlist.
     - high
     - Only the predecoder leaves the core (trim_dec, schematic); the core is drawn as one cell by
       layout/core.py and simulated extracted in every whole-circuit bench; the top keeps a 20 fF estimate
       on TRI's route to the comparators. R5 moved two steps lower for the extracted TRI parasitic
       (doc/notes/core-trim-centre.md).
     - signoff/core.toml (DRC, LVS, the row ramp_ratio on the extracted core); trim and spike rows on the
       extracted core at every corner; the trim bench's codes and ``clamped``.
   * - F13
     - One code-16 run and a nominal step could land a code away from the trim search's choice, and at the
       corner's supply and temperature rather than at 3.3 V and 27 C.
     - medium
     - One search, benches/trimsearch.ctl, run by the trim bench and by osc, spike, startup and drift, at
       3.3 V and 27 C of the corner's process and passives (doc/notes/benches-trim-code.md).
     - every bench prints code500 and code250: in the CI run of eeb58af trim, osc, spike, startup and drift
       printed 17/16 at tt, 30/29 at slow_cold and 2/2 at fast_hot; project rows trim_pick_500 and trim_pick_250 (the chosen code no worse than either
       neighbour).
   * - F14
     - The cascodes left saturation at hot and low supply: -11 mV at ff, 2.7 V, 105 C, about -29 mV on
       slow devices (and -141/-159 mV once the core's wire estimates were gone).
     - high
     - The mirrors' stack widened with its ratios kept, the cascode biases re-centred and bypassed
       (doc/notes/core-cascode-headroom.md).
     - project rows cascode_saturation_500/250 at each corner and cascode_saturation_500/250_hot at 2.7 V
       and 105 C at each corner.
   * - case 1
     - The spike measurement halved a switch-charge step (a 28 mV step read as 14 mV against 15 mV).
     - high
     - ``aldtri_meas.spike`` splits each turn at the PHB crossing: the incoming fitted line before it, the
       outgoing slope from the incoming line's value after it.
     - tests/test_meas.py: a 28 mV step reads 28 +- 1 mV, in both orders of unequal turns.
   * - case 2
     - Corner rows were measured at mid-scale code, not at the part as shipped.
     - medium
     - osc keeps code 16 for the function rows and the range ratio; duty, peak-to-peak, swing, delays,
       supply current, spike, start-up and drift run at the shipped code (F13).
     - each bench prints its code.
   * - case 3
     - No bench ran the level shifters, and the corners did not pair the worst supplies (vddl 1.08 V with
       VDD 3.6 V).
     - high
     - The rule: a transistor bench of ls_up and ls_down with project rows for both output states and the
       delay, at vddl 1.08 V with VDD 3.6 V and 1.32 V with 2.7 V, slow-cold and fast-hot.
     - the ls bench (benches/ls.sp), each shifter loaded by its next stage, both supply pairs in the deck
       at every corner: project rows ls_up36_*, ls_up27_*, ls_down36_* and ls_down27_* (both output
       levels, the delay both ways, the static current in each state); the startup bench drives
       aldtri_ip through the shifters from the 1.2 V side.
   * - F15
     - EN's level shifter had no defined output with VDDL absent: in ls_up both pull-downs are off, and the
       cross-coupled pair held whatever its parasitics chose (a review's 45 runs read EN low by balance).
     - high
     - EN goes through its own leaf ls_en (xschem/ls_en.sch): a 55 fF cmim from x to VDD and one from y to
       VSS make any VDD ramp lift x and hold y down, so EN powers up low; a one-sided NMOS keeps y low
       while x is high (doc/notes/supply-order.md).
     - the supply bench at the IP level (VDD ramps of 0.1, 1 and 30 us with VDDL at 0, then VDDL, then
       EN_L): project rows supply_off_low, supply_off_supply, supply_on at every corner and in 4
       mismatch samples at tt; ls_en's own rows in the ls bench.
   * - F16
     - The datasheet's THD was the model's alone, and the model, fitted from holds, saw I_up flat while the
       transistor triangle's rising ramp slows by 0.5-1.3% across its span.
     - medium
     - The model bench also drives the same PWM stage with one settled period of TRI from the whole
       circuit (thd_tri), and fits the model's G per range from that period; the cause, the P steering
       switch's 78 fF source node starting to follow TRI partway up, is in doc/notes/model-ramp-shape.md.
       The circuit's mend toward -80 dB is left to the step on the stretch rows.
     - project rows thd_agree (at most 3 dB apart, every corner) and thd_tri (stretch, -80 dB).
   * - F17
     - ``make osc`` on a fresh clone stopped: the extracted core was not among its prerequisites.
     - low
     - ``make osc`` and ``make crossings`` depend on the extracted core's netlist, which depends on the GDS
       and its script.
     - ``make osc`` from a fresh clone.
   * - F18
     - CI would not land on a 2-core machine: some 35,000 s of one-thread time under load, most of it the
       trim search repeated in about 50 runs.
     - high
     - The shipped codes as a table the search must reproduce (F21); runs settle by CLK's edges, not by
       fixed times; every run's saves kept after the stops' ``delete all``; then, counted on a 2-core run:
       one settled period timed where two were, code moves timed from the first whole period after them,
       records that end where their figures end, jitter's decision runs 80 ns past the trip, the two
       configurations side by side; the stop and supply decks' runs restarted from the find run's state
       before the first top turn, and the planted faults in another order (doc/notes/ci-budget.md). Met:
       69.7 minutes on 2 cores of this machine against 75.
     - ``.ci/run`` prints its CPU seconds and the runs' one-thread time beside the wall time and the core
       count (benches/meas/run_times.py); the README gives the 2-core run of 5e68699: 4,180 s, 8,172 s of
       CPU, against 5,060 s and 9,651 s for 374bea3 and 5,904 s and 11,314 s for d3823ba on the same
       machine.
   * - F19
     - The macro's LVS would meet the levels' ideal wire capacitors and missing subcircuits.
     - medium
     - For the macro step (after the drawn leaves): the wire estimates move into a file only the benches
       include.
     - not built yet (signoff/pending, leaves and the macro after it).
   * - F20
     - A met row parked in pending after three attempts would let CI end green with it missed.
     - high
     - Rows met in the run of 9077d99 stay met; a change that moves one is mended before it lands. The
       comparators' mend moved the codes by one at tt and slow_cold (17 to 16, 30 to 29 at 500 kHz), which
       widened trim_pick_500 at slow_cold from 0.033% to 0.58%.
     - every locked row met in the final CI run of each step (README's table).
   * - F21
     - Running the mismatch samples at code 16 and drift without searches left about 11,500 s of one-thread
       time, and drift at code 16 would move slow_cold's worst figure.
     - high
     - benches/trim_table.inc holds the shipped code of each process and passives; the trim bench's search
       must reproduce it at every run; every other bench takes its code from it (benches/shipped.ctl), and
       drift's reference runs at that code (benches/reference.ctl).
     - project rows trim_table_500 and trim_table_250 (the search's code less the table's, 0 at every
       corner).
   * - F22
     - The supply-order rows could not be met as first worded: with VDDL falling mid-charge, EN's shifter
       held its state and the IP ran on; and a stop waits for the next charge start.
     - high
     - ls_en's refresh: while CLK is high (the discharge phase, before ENQ samples EN), a weak PMOS (0.3/10)
       pulls x up against the input pull-down; with VDDL gone nothing holds x, EN falls, and the stop is
       the synchronised one. While running with EN high this costs 1.6-4.3 uA in each discharge phase
       (signoff/pending, ls_en-running).
     - the supply_fa and supply_fb benches (VDDL falling over 1 us near each turn and mid-phase): project
       rows supply_fa/fb_runts, _enq, _wait (1.1 periods) and _supply at every corner and in 2 mismatch
       samples at tt.
   * - F23
     - The drawn-IP step did not fit one issue.
     - low
     - Split: the ten leaves first (issue 12), the macro after.
     - signoff/pending (leaves); signoff/leaves.limits.toml copied in from the lock.
   * - F24
     - Documents claimed more than the runs: any supply order, code 3 for slow devices and low passives,
       the model's defaults as tt, 1% over the whole range.
     - medium
     - Each sentence mended where read.
     - benches/trim_table.inc; rows drift_500, function_500_tt; signoff/pending leaves-extracted.
