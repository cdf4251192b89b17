# ladder layout: a range change kicks VH0

Runs: `signoff sim build/scratch/h2.toml ladder --corner tt` (benches/blocks/ladder.sp) on the extracted
ladder (Magic, parasitics "c"), and the same deck with v(vm), v(vh0) written out around the range change
at 20 us. Settling below is the last time the node lies outside its band (VM: 0.05% of VDD after EN rises,
up to 19 us; VH0: 0.1 mV after RANGE falls).

**What failed.** VH0 overshot its new level by 80 mV at the range change and VM moved by 10 mV, against
6.6 mV and 1.5 mV on the schematic.

**Cause.** rangeb's tracks lay beside VH0's in both channels between the rows: 3.0 fF, against
under 0.3 fF from RANGE, so the two gate nets, moving apart, no longer cancelled on VH0.

**Fix.** RANGE and rangeb on tracks at one side of each channel, rails or quiet nets (EN, nb, VSS, VDD)
between them and the taps and outputs, and the trunks of the outputs between rails. VH0 now overshoots by
22 mV and settles in 109 ns (schematic: 32 ns); VM moves by 2.7 mV. Giving the outputs the bars that the
gates' poly runs under (RANGE and rangeb both then couple to VH0) made it worse, 47 mV, and was taken
back. What is left comes from the devices' own gate wiring; a range change is rare and the taps settle in
a small part of a 2 us period.

## Two bench figures that the drawing breaks

t_vm_ns and t_vh_ns read 19030 and -1.9 on the extracted ladder. t_vm_ns takes VM's last crossing of its
band over the whole run, and the kick at 20 us now crosses it; measured up to 19 us it is 230 ns (the
schematic's 231 ns). t_vh_ns takes VH0's last crossing from below, and VH0 now settles from above. The
bench needs `to=19u` on tvm and a band on both sides for tvh (left to the bench's owner).

## Shutdown current

ioff_ua reads 0.44 nA extracted against 2.5 pA on the schematic. It is the simulator's rshunt (1e12 Ohm on
every node) on the extracted netlist's many nodes that sit at VDD while EN is low: the same deck without
rshunt gives 2.3 pA.
