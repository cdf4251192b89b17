# core: the first cascode biases left the cascodes 0.07 to 0.12 V at the turns

**What failed.** First cut of the core (VCP from a 4/2 PMOS diode and VCN from a 1/2 NMOS diode, each fed
through a 156 kOhm rppd, about 12 uA), simulated at tt in a scratch deck with stand-ins for the other blocks
(ideal thresholds, a behavioural OTA and comparators, a transistor RS latch): VCP = 1.95 V and VCN = 1.30 V
at 3.3 V. The mirror devices took 0.45 V (P) and 0.50 V (N) of Vds, so at the turning points, where NP and NN
float for the PHB-to-PH skew, the I_up cascode kept only 0.12 V of Vsd and the I_dn cascode 0.07 V.
The bias paths also drew 24 uA.

**Cause.** Both bias diodes ran at more than three times the current their W/L was chosen for, so their
|Vgs| was 0.3 V larger than planned.

**Fix.** 620 kOhm rppd (w 0.5 um, l 1200 um): about 3.5 uA each. VCN's diode widened to 1.2/2. VCP = 2.27 V,
VCN = 0.97 V at tt; the mirrors keep 0.21 to 0.29 V and the cascodes 0.33 to 0.34 V (same scratch deck),
0.17/0.15 V and 0.30 V at ss, 2.7 V, -40 C. On the whole circuit the spike bench prints the least
|Vds| - |Vdsat| (the model's vdss) of those four devices: 31 mV at tt (spike run of this session).
