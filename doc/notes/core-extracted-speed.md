# core: the extracted core made every whole-circuit run 2.6 times slower

**What failed.** Not a row: with the drawn core simulated from Magic's extraction, a 12 us run of the whole
circuit at tt took 111 s against 34 s with the schematic core (KLU: 89 s). From the single-bench timings,
the whole of CI would have run about 100 minutes on 8 cores, against the 30 it aims at and over the two
hours it may take.

**Cause.** Measured on that 12 us run, each change alone (KLU, ngspice 45): Magic writes one device a
finger, 465 MOS against the schematic's 114 (the mirrors' 18 to 24 fingers each, the tap switches' two):
merging them took the run from 89 to 67 s; the 84 dummies (44 MOS and the ring's 40 cmim units, every
terminal on one rail) cost as much again (64 s without them); the 1317 coupling capacitors about 17 s.

**Fix.** layout/sim_netlist.py writes the netlist the whole-circuit benches simulate: Magic's extraction
with each set of parallel fingers (same model, gate, bulk, L, and drain and source in either order) as one
device with the summed w, ad, as, pd, ps and ng, and the dummies left out; every parasitic capacitor and
resistor is kept. The same 12 us run: 33 s, the two CLK edges measured within 0.1 ps of the full
extraction's (6.057872 against 6.057768 us). signoff takes it through [[cell]] extracted and checks it
against the schematic and Magic's capacitance; signoff/core.toml still judges Magic's own netlist.

**Then.** The merged netlist stopped at the first step (t = 20 ps, 'timestep too small' at vdd#branch) in
stop_a and osc at slow_cold, where the full extraction ran: with VDD stepping to its level at t = 0 in a
run from rest (uic), the first Newton steps failed. Merging either half of the PMOS alone ran; both halves
together did not, so it is the start, not one device. The benches now raise VDD from 0 over 10 ns at the
start of each run (benches/top_drive.inc, stop_drive.inc, mode.sp), a consistent first state, and the
merged netlist ran through; thresholds read VDD at the end of a run, not at its first point.
