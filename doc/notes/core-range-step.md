# core: a range change steps TRI by up to 17 mV

**What failed.** Mode bench, whole `signoff run` (schematic): step_range_mv 13.8 (tt), 11.0 (slow_cold),
17.2 (fast_hot) against the project's 15 mV row, for RANGE 1 -> 0 (500 to 250 kHz).

**Cause.** RANGE_Q changes at the start of a charge phase and the bank (held at VL while off) joins TRI
there. But TRI turns at VL minus the overrun, slope x td_L (about 18 mV at 500 kHz and 3.6 V), so the
joined capacitors share that difference: TRI jumps by about half of it, plus the gate's channel charge.

**Attempts.**
1. First cut: the bank joins at the charge start: 13.8 / 11.0 / 17.2 mV (tt / slow_cold / fast_hot).
2. The join delayed by two slow inverters (about 9 ns, until TRI is back at VL): no voltage step, but for
   those 9 ns TRI keeps the 500 kHz slope, which reads as the same deviation, 17.8 mV at fast_hot; it also
   made a 250 -> 500 kHz change read 22.8 mV, since leaving late keeps the slow slope. Taken out.
3. Third attempt, in scratch copies of the range change alone (the whole circuit as in the mode bench,
   code 16, RANGE 1 -> 0 at 10.5 us, stepped by aldtri_meas.event_mv as post_mode.py does; decks kept outside
   the project tree, since the mode bench is being rewritten). The cascode re-size of this branch first:
   17.6 mV at fast_hot, the same as the whole run. Parts of it: with the hold source replaced by an ideal
   one at TRI's measured bottom level (a diagnosis only, not a design), 7.8 mV, so about 10 mV is the hold
   level and the rest the gates' charge and the few ns before the join.
   a. The plan as written: no hold at VL; the bank sampled TRI through a 20/0.45 NMOS while PHB and PH are
      both low (the 0.3-1 ns at each bottom turn, NOR(PHB, PH)). The sampled level is right, but the bank
      starts from 0 V (or wherever it stood while EN was low) and a window that short moves it about 40%
      of the way a cycle: the first turns after EN stepped by up to 35 mV and the range change at 10.5 us,
      before the bank had settled, by 18.3 mV. It needs a start-up hold at VL until the first window (an
      SR latch, a window gate and gating of the hold: about 15 devices in the core being drawn). Not taken.
   b. Taken: the bank stays held at VL, and a 7 x 7 um cmim (CK, 75 fF) from CHD to CBT lowers it as the
      hold opens. MBHn stops conducting once CHD falls below VL + Vth (about 1.6 V at every corner), so the
      rest of CHD's fall moves the bank by a nearly constant amount: 38 mV at fast_hot with the hold's own
      charge, against the 17 to 22.5 mV by which TRI turns below VL over the corners and at 2.7 V and
      105 C (scratch runs of the spike deck); the excess offsets the bank gate's charge, which lifts TRI.
      One device, and static in either range, so no turn of a steady range moves. Scratch figures:
      6.4 mV (fast_hot), 6.4 mV (tt), 5.2 mV (slow_cold).

**Fix.** Attempt 3b. Mode bench (`signoff sim signoff/aldtri.toml mode --corner C`, schematic, this bench as
it stands): step_range_mv 6.40 (fast_hot), 6.41 (tt), 5.28 (slow_cold), row met; at the four crossings of
`make crossings` where the mode bench ran, 5.2 to 7.0 mV (doc/crossings.md). What is left is the bank gate's
charge and TRI's full slope for the 2.3 ns between the turn and the join. The same runs still count one runt
(the EN stop, doc/notes/mode-en-runt.md).
