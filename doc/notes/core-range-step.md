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

**Fix planned.** Hold the bank at the level TRI turns at, not at VL: sample TRI onto the bank at each
bottom turn while the bank is off (a short pulse at rising PH), so that it joins with no difference.
