# mode: EN falling while CLK is high leaves a runt pulse

**What failed.** Whole `signoff run` (schematic), mode bench at slow_cold: runts = 1. EN fell at a fixed
40.5 us, 43 ns after a rising CLK edge; CLK was forced low at once, a 43 ns pulse against the 0.4 us runt
bound (0 at tt and fast_hot, where 40.5 us fell in a charge phase; the next whole run, with other
frequencies, read 0 at all three).

**Cause.** As the architecture asks, EN low holds the latch in the charge phase with CLK low, and the same
pin turns the ladder, the OTA and the core's biases off and holds TRI at VSS. A discharge phase in
progress is therefore cut short, in the clock and in the triangle alike. The bench's fixed EN time meets a
discharge phase only at some corners, so the row passes or fails with the phase.

**Fix (not made yet).** Stop only at the end of a discharge phase: the latch takes EN at each rising PH
(as it takes RANGE) into an ENQ that the ladder, the OTA and the core use in place of the pin, while a
rising EN still acts at once. That is a new latch output and a change of the top's wiring, which the
architecture's port table does not have; it stays in signoff/pending until the plan takes it. The bench now
places EN's fall 0.3 us into a discharge phase at every corner (found by a first run), so the row no
longer passes or fails with the phase.
