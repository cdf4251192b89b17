# aldtri datasheet (first cut, schematic)

Clock and triangle-carrier generator for a filterless class-D driver, IHP SG13G2, sg13_hv devices only.
Every figure of this IP is in the README's table, with the run that made it; all are from the schematic
(xschem netlists with the kit's junction areas and 20 fF of estimated wire on every net), none yet from an
extracted layout.

Main curves: doc/plots/osc_tt.png (TRI and CLK in both ranges) and doc/plots/spike_tt.png (the turning
points), from the osc and spike benches at tt (schematic), drawn by doc/plots/plot_osc.py.

## Pins (spice/aldtri.spice)

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 2.7-3.6 V | the analog supply; the ramp current and the triangle scale with it |
| EN | in | VDD CMOS | high: run; low: ladder, OTA and biases off, GATE and TRI held at VSS, latch in the charge phase with CLK low |
| RANGE | in | VDD CMOS | 1: 500 kHz, 0: 250 kHz; taken by the latch at the start of the next charge phase (TRI at VL) |
| TRIM4..TRIM0 | in | VDD CMOS | R5 code, 0 (lowest f) to 31 (highest f), geometric steps of 1.42%; may change at any time (it only changes the slope) |
| CLK, CLKB | out | VDD CMOS | the clock: CLK high in the discharge phase (TRI falling); each drives an hv inverter and 50 fF |
| TRI | out | VDD/4 to 3 VDD/4 | the triangle carrier; load 0.2 pF (the modulator's PWM comparator inputs) |

## Conditions of every figure

VDD 2.7 to 3.6 V, -40 to 105 C, corners tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, rppd and cmim high) and
fast_hot (ff, 3.6 V, 105 C, rppd and cmim low); inputs through 1 kOhm with 5 ns edges.

## Trim

Per range, at 3.3 V and 27 C: measure f at codes 8 and 23, solve log-linearly for the nominal frequency,
then measure the solved code and both neighbours and keep the one nearest (benches/meas/trim.py). A search
that falls outside 0..31 is reported as clamped. The codes of the two ranges are found separately.

## How it works

f = 1/(2 R5 C): the OTA holds the follower's source FB at VM = VDD/2, so Iref = VDD/(2 R5), mirrored 1:1
to the charge (I_up) and discharge (I_dn) currents; TRI swings VH - VL = VDD/2, so f does not depend on VDD.
The currents flow all the time: in each phase the complementary auxiliary switch of each pair steers the
idle current into a dump held where it next enters TRI (DP = VDD/4, DN = 3 VDD/4, by rppd resistors
matched to R5), so the cascodes stay in saturation and the turning points carry only the channel charge of
2/0.45 um switches. The comparator-to-switch delay (about 11 ns) is pre-compensated by the ladder's window
per range.
