# core: the first range bank gave f500/f250 = 2.030

**What failed.** First cut: C0 = 17 and CB = 18 units of 15 x 15 um cmim. The osc bench on the whole
circuit at tt (schematic) printed ratio_err_pct = +1.51 (f500 503.4 kHz, f250 248.0 kHz at code 16).

**Cause.** The bank was sized as C0 plus one unit for the fixed TRI parasitic and the delay term; the real
extra is about half a unit of that size (0.17 pF), and 15 um units cannot express it.

**Fix.** Units of 10 x 10 um (0.152 pF): C0 = 38 units, CB = 40 units, the two extra units standing for the
0.2 pF load, the switch and gate parasitics and the delay term (F4). Expected from the first run's numbers:
+0.3%; the figure after the change is in the README's table (osc, tt).
