# latch: PH followed PHB by too little

**What failed.** With the PH driver at n 1/0.45, p 2/0.4, PH turned 0.14 ns after PHB at tt in both edges
(skew_dis_ns 0.136, skew_chg_ns 0.144); the core needs 0.3 to 1 ns so that TRI never meets a dump held at
the other threshold. Run: `signoff sim build/scratch/h2.toml latch --corner tt` (benches/blocks/latch.sp).

**Cause.** One fast inverter from PHB into 2 switch gates and 20 fF switches in about 0.15 ns.

**Fix.** The PH driver stays one inverter fed from PHB, and is made weak with a long channel: n 0.5/1.1,
p 1/1.0. After: 0.36 to 0.70 ns over tt, slow_cold, fast_hot, ss 3.6 V 105 C and ff 2.7 V -40 C. An
intermediate 0.5/0.9, 1/0.8 gave 0.31 ns at ff 2.7 V -40 C, too near the bound.
