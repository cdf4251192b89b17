# core: the first range bank gave f500/f250 = 2.030

**What failed.** First cut: C0 = 17 and CB = 18 units of 15 x 15 um cmim. The osc bench on the whole
circuit at tt (schematic) printed ratio_err_pct = +1.51 (f500 503.4 kHz, f250 248.0 kHz at code 16).

**Cause.** The bank was sized as C0 plus one unit for the fixed TRI parasitic and the delay term; the real
extra is about half a unit of that size (0.17 pF), and 15 um units cannot express it.

**Fix.** Units of 10 x 10 um (0.152 pF), one array with C0. First C0 = 38 and CB = 40 units: the osc run at tt
read +1.19% (an estimate from the first run's figures had said +0.3%; it took the wrong base). Then
CB = 39 units, one unit over C0 for the load, the switch and gate parasitics and the delay term (F4): the
whole runs read -0.05% at tt and -0.23% at worst (fast_hot), README table.
