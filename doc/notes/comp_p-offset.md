# comp_p: systematic offset over 3 mV at fast_hot

**What failed.** With the NMOS loads and second-stage units at 1/0.5, comp_p's systematic offset was
3.71 mV at fast_hot (3.6 V, 105 C; target 3 mV). Run: `signoff sim build/scratch/h2.toml comp --corner
fast_hot`, figure vos_p_mv (DC sweep of TRI through VL, OUT at VDD/2).

**Cause.** The second-stage NMOS copies the load diode at a different drain voltage (o2 near the
inverter's high trip point, about VDD - 1 V, against about 0.8 V on the diode), and at L = 0.5 um its
channel-length modulation gives a current error. The first stage's gain (about 10) divides it only partly.

**Fix.** Longer loads. 2/1 cut the offset to 1.5 mV but raised the delay to 13.1 ns at tt (more gate load on
o1); 1.4/0.7 gave 10.6 ns; 1.2/0.6 is used: 2.10 mV at tt, 2.95 mV at fast_hot, 2.17 mV at ss 3.6 V 105 C,
9.79 ns at tt. The margin at fast_hot is small; a cascode on the second stage is the way out if the
offset row needs it.
