# comp_n, comp_p: full-on current over 30 uA at tt

**What failed.** With the third second-stage unit (comp_n-delay.md) and every mirror unit equal to the IB
diode, the supply current with the second stage on was 31.0 uA (comp_n) and 30.0 uA (comp_p) at tt, IB
included, against a budget of 30 uA. Run: `signoff sim build/scratch/h2.toml comp --corner tt`, figures
idd_n_on_ua and idd_p_on_ua (averaged over the 25 ns before the ramp turns, with OUT high).

**Cause.** 5 IB nominal plus the channel-length modulation of the sink units at o2 near VDD.

**Fix.** The IB diode is 1.1 times the mirror unit (comp_n 2.2/2 against 2/2; comp_p 4.4/2 against 4/2),
so each unit copies 0.91 IB. Both the tail and the second stage are made of the same units, so the ratio
that sets the systematic offset is unchanged. After: 28.7 uA and 27.8 uA full on at tt; 15.4 uA and
15.2 uA averaged over the triangle.
