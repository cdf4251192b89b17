# aldtri datasheet

Clock and triangle-carrier generator for a filterless class-D driver, IHP SG13G2, sg13_hv devices only.
Every figure of this IP is in the README's table, with the run that made it: the whole circuit with the
core extracted from its layout and the other leaves as xschem schematics (the kit's junction areas and 20 fF
of estimated wire on every net between leaves).

Main curves: doc/plots/osc_tt.png (TRI and CLK in both ranges) and doc/plots/spike_tt.png (the turning
points), from the osc and spike benches at tt on the schematic core before it was drawn, drawn by
doc/plots/plot_osc.py; doc/plots/core_layout.png, the drawn core (doc/plots/plot_layout.py).

## Pins (spice/aldtri.spice)

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 2.7-3.6 V | the analog supply; the ramp current and the triangle scale with it |
| EN | in | VDD CMOS | high: run (at once); low: stop at the next start of a charge phase, so the last CLK pulse is whole and CLK stays low; then ladder, OTA, biases and comp_n off, GATE and TRI held at VSS, supply at leakage (0.08 uA at tt, 0.14 uA at fast_hot, schematic stop_p runs) |
| RANGE | in | VDD CMOS | 1: 500 kHz, 0: 250 kHz; taken by the latch at the start of the next charge phase (TRI at VL) |
| TRIM4..TRIM0 | in | VDD CMOS | R5 code, 0 (lowest f) to 31 (highest f), geometric steps of 1.42%; may change at any time (it only changes the slope) |
| CLK, CLKB | out | VDD CMOS | the clock: CLK high in the discharge phase (TRI falling); each drives an hv inverter and 50 fF |
| TRI | out | VDD/4 to 3 VDD/4 | the triangle carrier; load 0.2 pF (the modulator's PWM comparator inputs) |

## Conditions of every figure

VDD 2.7 to 3.6 V, -40 to 105 C, corners tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, rppd and cmim high) and
fast_hot (ff, 3.6 V, 105 C, rppd and cmim low); inputs through 1 kOhm with 5 ns edges.

## Trim

Per range, at 3.3 V and 27 C: measure the period at codes 8 and 23, fit T(c) = A r^-c + B (r = 1.0142, the
R5 string's step; B the delay that does not scale with R5), take whichever integer beside the solve has the
least modelled error, and measure it (benches/trimsearch.ctl; the trim bench also measures both neighbours).
A solve that falls outside 0..31 is reported as clamped. The codes of the two ranges are found separately.

## How it works

f = 1/(2 R5 C): the OTA holds the follower's source FB at VM = VDD/2, so Iref = VDD/(2 R5), mirrored 1:1
to the charge (I_up) and discharge (I_dn) currents; TRI swings VH - VL = VDD/2, so f does not depend on VDD.
The currents flow all the time: in each phase the complementary auxiliary switch of each pair steers the
idle current into a dump held where it next enters TRI (DP = VDD/4, DN = 3 VDD/4, by rppd resistors
matched to R5), so the cascodes stay in saturation and the turning points carry only the channel charge of
2/0.45 um switches. The comparator-to-switch delay (about 11 ns) is pre-compensated by the ladder's window
per range.
