# comp_n, comp_p: first cut too slow at the 500 kHz ramp

**What failed.** The first cut of both comparators took 15.7 ns (comp_n) and 13.8 ns (comp_p) from the
threshold crossing to OUT at VDD/2 on the 1.65 mV/ns ramp at tt (target 10 ns), 20.5 and 17.5 ns at
0.8 mV/ns. Run: `signoff sim build/scratch/h2.toml comp --corner tt` on that cut (benches/blocks/comp.sp).

**Cause.** A scratch deck of the same circuit that printed o1, the diode node and o2 around the crossing showed two slow parts. The triode clamp between o1 and the
mirror diode (PMOS 0.3/1.5) was only about 36 kOhm, so the first stage had a gain of about 4.5 and o1 fell
7 mV/ns. The second stage (two units, 10 uA) then lifted o2 from 0 V towards mid-rail at about 0.13 V/ns,
and the first inverter only turned at mid-rail. The loads' gates (4/1) also loaded o1.

**Fix.** Clamp lengthened to 0.3/5 (about 100 kOhm, gain about 11; comp_p: NMOS 0.3/20), loads and
second-stage units at 2/0.5 (comp_p 1.2/0.6, see comp_p-offset.md) to unload o1, a third second-stage unit,
and a ratioed first inverter that turns near 0.9 V in comp_n (near VDD - 1 V in comp_p), so o2 travels less
on the timed edge. After the fix: 9.39 ns and 9.79 ns at tt, 10.75 ns and 11.21 ns at slow_cold with
IB = 3.7 uA (same bench, every corner of build/scratch/h2.toml).
