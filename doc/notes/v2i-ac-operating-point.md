# v2i bench: the loop-gain ac run found the OTA disabled

**What failed.** First run of `benches/blocks/v2i.sp` at tt: the transient figures were right (Iref 12.4 uA
at R5 = 133 kOhm), but the two ac runs gave a loop gain near -320 dB and the unity-gain `meas` found nothing.

**Cause.** The EN source was a PWL alone (low until 1 us, for the start-up and shutdown figures). The ac
analysis takes its operating point from each source's dc value, which for a PWL without one is its value at
t = 0: EN low, so the bias was off, OUT held at VSS and the loop open.

**Fix.** `VEN ... dc {vdd} pwl(...)`: the transient still starts with EN low, the operating point of `op`
and `ac` has EN high. Any deck that runs ac after a transient with an enable edge needs the same.
