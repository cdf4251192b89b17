# core: the trim was off centre, one code from the end at fast_hot

**What failed.** Not a missed row: the whole `signoff run` (schematic) met trim_500 and trim_250 at every
corner, but the search chose code 15 at tt, 28 at slow_cold and 1 at fast_hot (3.3 V, 27 C each). With 31
steps of 1.42%, fast_hot had one code (1.4%) left before the end, against the plan's 1.5% spare at each end
(F2); mismatch or the extracted core's parasitics could push it off the end.

**Cause.** R5 was sized for 500 kHz at mid code from the first scratch runs, with stand-in comparators;
the real comparators and latch, and C0 of 38 units, left the frequency at each code one step high.

**Attempts.**
1. R5 one step lower (R(c) = 202.4k / 1.0142^c): the wrong way. The next whole run chose codes 14, 27 and
   0: a lower R5 raises f at each code, so the search moves down.
2. R5 one step higher than the first cut (R(c) = 208.2k / 1.0142^c, mid code 167.3 kOhm), the dump
   resistors with it (R5(mid)/2 = 83.7 kOhm), so that the codes move up by one: tt near 16, both ends
   keeping about two codes. The codes the search found are in the README's table run.

## The extracted core, one step further

**What failed.** Not a missed row yet: with the core drawn (layout/core.py) and extracted, the osc bench at tt
(core extracted, the rest schematic) ran 2.4% slow at 500 kHz and 1.9% at 250 kHz at code 16, and the
corner's codes moved from 16 to 18. TRI carries about 140 fF of layout (mostly the cmim units' own fringe)
and the top now gives TRI's route to the comparators 20 fF. At slow_cold, whose schematic code was 29,
that leaves the search at or past 31 (architecture, section 5: each corner keeps a code at each end).

**Fix.** R5 two steps lower, every piece and segment of the string and both dump resistors scaled by
1/1.0142^2: R(c) = 202.4k / 1.0142^c (mid code 162.6 kOhm), RDP = RDN = R5(mid)/2 = 81.3 kOhm. The codes
each corner ships with on the extracted core are in the README's table run.
