# ladder: VM sat above VDD/2 by the power-down switch

**What failed.** First cut of `xschem/ladder.sch` (equal halves, RB = RT = 83.325 kOhm): the ladder bench
(`benches/blocks/ladder.sp`, `signoff sim ... ladder`) printed `vm_err_pct = 0.021` at tt (0.018 at
slow_cold, 0.026 at fast_hot), and the lower taps 0.016% of VDD high (`dl1 = 0.00516` for 0.0050).

**Cause.** The EN switch MEN (hv NMOS 20/0.45, ng=4) sits in series with the bottom half of the string. Its
on-resistance, about 70 Ohm at tt, lengthens the lower half: VM = VDD (Rs/2 + Ron)/(Rs + Ron), 0.5 Ron/Rs high.
A first correction took 140 Ohm out of RB (the whole error read as Ron/Rs instead of 2 VM error/VDD) and
overshot to `vm_err_pct = -0.021`.

**Fix.** RB is 70 Ohm (0.54 um of l at w 2 um) shorter than RT: `RB = Rs*(0.25 + dL0) - 70 Ohm`, so the
bottom half with MEN equals the top half. The ladder bench now prints `vm_err_pct` -0.003 to +0.005 over
tt, slow_cold, fast_hot and the two crossings; that spread is MEN's Ron over PVT, under 0.01% of VDD/2.
