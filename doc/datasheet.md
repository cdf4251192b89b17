# aldtri: clock and triangle-carrier generator, IHP SG13G2

aldtri is a hard IP for the filterless class-D receiver driver of a hearable audio chip. It makes a triangle
carrier TRI from 1/4 to 3/4 of its supply (the modulator's supply feed-forward) and a 50% clock CLK/CLKB at
250 kHz or 500 kHz, trimmed by a 5-bit code to within 1% at 3.3 V and 27 C (rows trim_500 and trim_250),
moving by at most 2.18% from there over 2.7 V to 3.6 V and -40 C to 105 C (row drift_500, whole circuit, core
extracted). It is a current-mode relaxation oscillator of sg13_hv MOS, rppd resistors and cmim capacitors:
f = 1/(2 R5 C) does not depend on VDD, while the triangle scales with it. Every mirror current is steered by
complementary auxiliary switch pairs, never cut, so the cascodes stay in saturation and the turning points
stay clean.

A 1.2 V register block on the host's clock holds the enable, the range and a code for each range, and
reaches the analog part through level shifters; CLK comes back through a down-shifter for status.

## Views

| view | file | made by |
|---|---|---|
| leaf schematics | xschem/*.sch | hand-drawn in xschem; `make` netlists them into build/netlist/ |
| analog top | spice/aldtri.spice | hand-written SPICE: pins VDD VSS EN RANGE TRIM4..0 CLK CLKB TRI |
| IP top | spice/aldtri_ip.spice | hand-written SPICE: the analog top behind ls_up and ls_down |
| leaf layouts | build/gds/CELL.gds, every leaf but ls_en | `make`, from layout/CELL.py (KLayout, the kit's PCells); not committed |
| extracted leaves | build/extracted/CELL.spice, CELL_sim.spice | `make`: Magic's extraction, then layout/sim_netlist.py; the whole circuit takes the core's |
| model | model/aldtri_model.sv | timed real-number SystemVerilog (Icarus) |
| register block | rtl/aldtri_ctrl.sv | synthesisable SystemVerilog; flow/run.sh places and routes it (build/flow/) |

## Pins of aldtri_ip

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | the analog supply; the ramp current and the triangle scale with it |
| VDDL | supply | 1.08 to 1.32 V | the logic supply of the shifters' low side |
| VSS | supply | 0 V | |
| EN_L | in | VDDL CMOS | high: run; low: stop at the next start of a charge phase (CLK low, the last pulse whole), then the supply falls to leakage |
| RANGE_L | in | VDDL CMOS | 1: 500 kHz, 0: 250 kHz; taken at the start of the next charge phase (TRI at VL) |
| TRIM_L4..0 | in | VDDL CMOS | R5 code, 0 (lowest f) to 31 (highest), geometric steps of 1.42%; acts at once on the slope |
| CLK, CLKB | out | VDD CMOS | the clock, CLK high while TRI falls; each is rated for an hv inverter and 50 fF |
| TRI | out | VDD/4 to 3 VDD/4 | the triangle carrier, for a 0.2 pF load (the modulator's PWM comparators) |
| CLK_L | out | VDDL CMOS | CLK brought down to the logic's supply, for status |

The analog top `aldtri` has the same pins at VDD levels (EN, RANGE, TRIM4..0) and no VDDL or CLK_L.

## Registers of aldtri_ctrl

The host's port: pclk (50 MHz), rst_n (the chip's power-on reset, asynchronous assert, released after two
pclk edges), sel, wr, addr[1:0], wdata[7:0], rdata[7:0] (loaded on a read, held until the next). The
outputs en, range and trim[4:0] are static levels; trim is trim500 while range is 1 and trim250 while it is
0, picked without a clock, so the right code stands while the oscillator is stopped.

| addr | register | bits | reset | access |
|---|---|---|---|---|
| 0 | ctrl | [0] en, [1] range (1: 500 kHz) | 0x02 | read, write |
| 1 | trim500 | [4:0] the code of the 500 kHz range | 16 | read, write |
| 2 | trim250 | [4:0] the code of the 250 kHz range | 16 | read, write |
| 3 | status | [0] CLK, through two pclk flops | 0 | read |

## Trim

Per range, at 3.3 V and 27 C: write a code, enable, measure the period at codes 8 and 23, fit
T(c) = A r^-c + B (r = 1.0142, the R5 string's step; B the delay that does not scale with R5), take
whichever integer beside the solve has the smaller modelled error, and measure it; write the chosen codes
to trim500 and trim250. A solve outside 0..31 means the part is out of the trim's reach. The trim bench
(benches/trim.sp with benches/trimsearch.ctl) runs exactly this, and also measures both neighbours of the
chosen code.

The codes this part ships with, per process and passives, are kept in benches/trim_table.inc, as a
tester's trim table keeps them: 16 and 16 (500 and 250 kHz) at tt, 29 and 29 with slow devices and high
passives (slow_cold), 2 and 2 with fast devices and low passives (fast_hot), 2 and 2 with slow devices and
low passives, 29 and 29 with fast devices and high passives. Every bench that runs at the shipped code
takes it from there, and the trim bench's search must reproduce it at every run (rows trim_table_500 and
trim_table_250); none is clamped.

## Characteristics

Over the corners tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, rppd and cmim high) and fast_hot (ff,
3.6 V, 105 C, rppd and cmim low), the drift rows over 2.7 and 3.6 V at -40, 27 and 105 C of each corner,
duty also over 20 fixed-seed mismatch samples at tt. Inputs through 1 kOhm with 5 ns edges; loads: TRI
0.2 pF, CLK and CLKB each an hv inverter and 50 fF. "Whole circuit, core extracted": the drawn core from
Magic's extraction of its layout, the other leaves as xschem schematics with 20 fF of estimated wire on
every net between leaves. Typical is tt at 3.3 V and 27 C; a dash where the row was not run there.

| parameter | least | typical | greatest | unit | from (CI run of 03aa8c0) |
|---|---|---|---|---|---|
| f after trim, 500 kHz range, error | -0.548 | -0.548 | -0.32 | % | whole circuit, core extracted, row trim_500 |
| f after trim, 250 kHz range, error | -0.2847 | -0.2832 | 0.1254 | % | whole circuit, core extracted, row trim_250 |
| f drift at the shipped code, 2.7-3.6 V, -40 to 105 C, 500 kHz | 0.09704 | - | 2.179 | % | whole circuit, core extracted, row drift_500 |
| f drift at the shipped code, 2.7-3.6 V, -40 to 105 C, 250 kHz | 0.02299 | - | 1.828 | % | whole circuit, core extracted, row drift_250 |
| f at code 16, 500 kHz range | 419.6 | 497.3 | 595.9 | kHz | whole circuit, core extracted, row function_500 |
| f at code 16, 250 kHz range | 210.1 | 249.3 | 299.6 | kHz | whole circuit, core extracted, row function_250 |
| f500 / f250 / 2 - 1 at code 16 | -0.556 | -0.2663 | -0.1296 | % | whole circuit, core extracted, row range_ratio |
| CLK duty, 500 kHz | 50.06 | 50.07 | 50.08 | % | whole circuit, core extracted, row duty_500 |
| CLK duty, 250 kHz | 50 | 50 | 50.01 | % | whole circuit, core extracted, row duty_250 |
| CLK duty, 500 kHz, 20 mismatch samples at tt | 49.68 | - | 50.76 | % | whole circuit, core extracted, row duty_500_mismatch |
| CLK duty, 250 kHz, 20 mismatch samples at tt | 49.61 | - | 50.69 | % | whole circuit, core extracted, row duty_250_mismatch |
| TRI peak-to-peak against VDD/2, 500 kHz | -0.08723 | 0.006081 | 0.2063 | % | whole circuit, core extracted, row triangle_500 |
| TRI peak-to-peak against VDD/2, 250 kHz | -0.01949 | 0.125 | 0.2748 | % | whole circuit, core extracted, row triangle_250 |
| TRI off the straight ramp at the top turn, 500 kHz | 2.504 | 3.062 | 3.656 | mV | whole circuit, core extracted, row spike_500_top |
| TRI off the straight ramp at the bottom turn, 500 kHz | 2.087 | 2.171 | 2.695 | mV | whole circuit, core extracted, row spike_500_bottom |
| TRI off the straight ramp at the top turn, 250 kHz | 1.135 | 1.531 | 2.847 | mV | whole circuit, core extracted, row spike_250_top |
| TRI off the straight ramp at the bottom turn, 250 kHz | 0.3703 | 1.549 | 1.901 | mV | whole circuit, core extracted, row spike_250_bottom |
| TRI crossing VH to the turn, 500 kHz | 9.253 | 9.253 | 10.25 | ns | whole circuit, core extracted, row delay_top_500 |
| TRI crossing VL to the turn, 500 kHz | 9.346 | 9.346 | 10.15 | ns | whole circuit, core extracted, row delay_bottom_500 |
| VDD current, 500 kHz, 3.3 V | 131.4 | 131.4 | 131.4 | uA | whole circuit, core extracted, row supply_current |
| VDD current after a stop, EN low | 0.07834 | 0.1072 | 0.1586 | uA | whole circuit, core extracted, row stop_supply |
| VDD current after power-up with EN low | 0.007921 | 0.0273 | 0.06824 | uA | whole circuit, core extracted, row power_up_supply |
| EN rising to the first cycle within 1%, 500 kHz | 3.808 | 3.902 | 4.137 | us | whole circuit, core extracted, row startup_500 |
| EN rising to the first cycle within 1%, 250 kHz | 7.343 | 7.402 | 7.601 | us | whole circuit, core extracted, row startup_250 |
| VDD at 90% (10 us ramp, EN high) to the first cycle within 1%, 500 kHz, code 16 | 2.724 | 3.388 | 4.079 | us | whole circuit, core extracted, row power_on_500 |
| VDD at 90% (10 us ramp, EN high) to the first cycle within 1%, 250 kHz, code 16 | 4.372 | 7.079 | 7.079 | us | whole circuit, core extracted, row power_on_250 |
| CLK rise, 10-90%, into an hv inverter and 50 fF | 0.2872 | 0.2925 | 0.3441 | ns | whole circuit, core extracted, row clk_rise |
| CLK fall, 90-10% | 0.2535 | 0.2535 | 0.28 | ns | whole circuit, core extracted, row clk_fall |
| CLKB rise, 10-90% | 0.2667 | 0.2891 | 0.361 | ns | whole circuit, core extracted, row clkb_rise |
| CLKB fall, 90-10% | 0.246 | 0.246 | 0.2702 | ns | whole circuit, core extracted, row clkb_fall |
| cycle jitter, rms, 500 kHz (an estimate from .noise) | 445.8 | 524.1 | 656.3 | ps | whole circuit, core extracted, .noise, row jitter_500 |
| cycle jitter, rms, 250 kHz (an estimate from .noise) | 708.6 | 836.3 | 1056 | ps | whole circuit, core extracted, .noise, row jitter_250 |
| phase margin of the V-to-I loop | 69.35 | 72.2 | 74.41 | deg | blocks, core extracted, .ac, row pm_v2i |
| phase margin of follower_n | 78.58 | 79.91 | 81.36 | deg | blocks, core extracted, .ac, row pm_follower_n |
| phase margin of follower_p | 86.51 | 86.86 | 87.08 | deg | blocks, core extracted, .ac, row pm_follower_p |
| ls_up delay, rising, 1.08 V to 3.6 V | 2.253 | 2.556 | 2.821 | ns | schematic, row ls_up36_rise |
| ls_up delay, falling, 1.08 V to 3.6 V | 5.488 | 5.933 | 6.927 | ns | schematic, row ls_up36_fall |
| ls_down delay, rising, 3.6 V to 1.08 V | 0.5999 | 0.8406 | 1.29 | ns | schematic, row ls_down36_rise |
| ls_down delay, falling, 3.6 V to 1.08 V | 1.934 | 2.366 | 3.231 | ns | schematic, row ls_down36_fall |
| model against the whole circuit, f at code 16, 500 kHz | -0.2846 | -0.1907 | -0.09389 | % | model and whole circuit, core extracted, row model_500 |
| model against the whole circuit, f at code 16, 250 kHz | -0.23 | -0.1246 | -0.1246 | % | model and whole circuit, core extracted, row model_250 |
| THD of a naturally sampled PWM stage, 1 kHz at half scale, harmonics 2-20, the model | -69.22 | -65.65 | -61.8 | dB | model, row thd |
| THD of the same stage driven by the transistor triangle, code 16 | -68.36 | -65.08 | -61.08 | dB | whole circuit, core extracted, row thd_tri |
| the two THD figures apart, the worse range | 0.9921 | 0.9969 | 1.513 | dB | model and whole circuit, core extracted, row thd_agree |
| VDD current with VDDL absent, after a VDD ramp of 0.1, 1 or 30 us, on the leaves' schematics (the drawn ls_up fails this case at about 1.2 mA) | 0.04013 | 0.07683 | 0.3923 | uA | IP, whole circuit, core extracted, row supply_off_supply |
| VDDL falling near the top turn or mid discharge to the stop, periods | 0.5483 | 0.5557 | 0.5669 |  | IP, whole circuit, core extracted, row supply_fa_wait |
| VDDL falling near the bottom turn or mid charge to the stop, periods | 0.7477 | 0.7477 | 1.061 |  | IP, whole circuit, core extracted, row supply_fb_wait |
| VDD current after that stop, VDDL absent | 0.41 | 0.5567 | 0.7767 | uA | IP, whole circuit, core extracted, row supply_fb_supply |
| ls_en delay, rising, 1.08 V to 3.6 V | 2.884 | 3.316 | 3.847 | ns | schematic, row ls_en36_rise |
| ls_en delay, falling, 1.08 V to 3.6 V | 9.056 | 9.606 | 10.88 | ns | schematic, row ls_en36_fall |
| area of the drawn core | 9.895e+04 | - | 9.895e+04 | um2 | layout, row core_area |
| ladder: VM against VDD/2 | -0.003778 | -0.0004848 | 0.004833 | % | leaf alone, extracted, row ladder_vm |
| comp_n: TRI crossing VH to its output | 7.684 | 7.791 | 8.081 | ns | leaf alone, extracted, row comp_n_delay |
| comp_p: TRI crossing VL to its output | 7.346 | 7.361 | 7.866 | ns | leaf alone, extracted, row comp_p_delay |
| latch: PHB's fall to PH's fall | 0.5055 | 0.5055 | 0.5497 | ns | leaf alone, extracted, row latch_ph_skew |
| trim_dec: slowest tap-select line after a code step | 2.392 | 2.449 | 2.756 | ns | leaf alone, extracted, row trim_dec_delay |

| drawn leaf | area (um2) | wiring (fF) |
|---|---|---|
| core | 98,953 | 3418 |
| ladder | 12,522 | 846 |
| follower_n | 1,150 | 48 |
| follower_p | 1,166 | 52 |
| ota_miller | 5,788 | 282 |
| trim_dec | 2,293 | 247 |
| comp_n | 1,997 | 83 |
| comp_p | 2,006 | 82 |
| latch | 3,174 | 225 |
| ls_up | 418 | 16 |
| ls_down | 128 | 5 |
| all eleven | 129,595 | - |

(Generated by doc/datasheet_table.py from spec/values.csv of the clean-clone CI run of 03aa8c0, on six
cores, and from its core and leaves report.json: each drawn leaf's bounding box and the wiring capacitance
of its extraction (Magic, capacitance only). ladder_vm to trim_dec_delay are the rows of
signoff/leaves.toml, each leaf alone on its extracted netlist; the whole circuit still takes the ten
other leaves as schematics, signoff/pending leaves-extracted.)

Not covered by a row: the jitter figures are estimates from `.noise` (ngspice has no periodic noise
analysis, and its devices are silent in transient): each comparator's input noise over its bandwidth,
averaged over its decision time, and the ramp current's noise over a half period, taken to the period
through the slope (benches/jitter.sp). power_on runs at code 16, not the shipped code.

Stretch rows, which gate nothing, missed in the clean-clone run of 5e68699 (as in that of 374bea3): drift_500 (2.18% at slow_cold,
105 C, 2.7 V, against 2%), range_ratio (-0.56% at fast_hot, against 0.5%), thd and thd_tri (below).

THD is given twice, for a naturally sampled PWM stage: a 1 kHz tone at half scale against TRI over 20 ms,
harmonics 2 to 20 summed exactly from the pulse edges. From the model, its ramp currents fitted to the whole
circuit's settled ramps (model bench, CI runs of 374bea3 and 5e68699 alike, thd_db): -65.7 dB at tt, 500 kHz, worst -61.8 dB at
slow_cold, 250 kHz. From the transistor triangle (one settled period of TRI at code 16, core extracted,
other leaves as schematics, repeated through the same stage; thd_tri_db): -65.1 dB at tt, 500 kHz, worst
-61.1 dB at slow_cold, 250 kHz. The two agree within 1.6 dB at every corner (row thd_agree); both miss the
-80 dB stretch target. The P steering switch runs saturated near the bottom of the swing, so its 78 fF
source node starts to follow TRI only partway up and takes a growing share of I_up: the rising ramp slows by
0.5 to 1.3% across the middle of its span (doc/notes/model-ramp-shape.md).

## Start-up and stop

EN rising sets the latch's ENQ at once: the ladder, the V-to-I converter and the biases start, TRI rises
from VSS, and the first cycle within 1% of the settled period ends within the start-up rows above. EN
falling is taken at the start of the next charge phase (TRI at its bottom turn), so a stop waits up to one
period and always ends with CLK low and a whole last pulse; then the ladder, the OTA, the core's biases and
comp_n are off, GATE and TRI are held at VSS, and the supply falls to leakage (stop_supply). A VDD ramp
with EN low leaves CLK low and the supply at leakage (power_up_low, power_up_supply); a VDD ramp with EN
already high starts the oscillator as the supply comes up (power_on).

Supply order. VDDL must be up before or with VDD: with VDD first and VDDL absent, the drawn ls_up draws
about 1.2 mA from VDD (the project's trial at tt, every drawn leaf extracted; its x floats near mid-rail and
its output inverter conducts, doc/notes/ls_up-vddl-absent-floating.md) until VDDL comes up, while EN, CLK and
TRI stay low. The figures that follow are from the supply, supply_fa and supply_fb benches (aldtri_ip, the
core extracted, the other leaves schematics; code 16, 500 kHz; tt, slow_cold, fast_hot and 4 mismatch
samples at tt). VDD first, with VDDL absent: EN's shifter (ls_en) powers up with EN low, so CLK, TRI and
ENQ stay low, and on the leaves' schematics VDD draws leakage (VDD ramps of 0.1, 1 and 30 us: no sample
above 10% of VDD; 0.036 to 0.35 uA; the schematics' estimated wire loads hold ls_up's x low through the
ramp, which the drawn ls_up does not); VDDL coming up later with EN_L low leaves the IP stopped,
and EN_L then starts it (CLK's first fall 2.3 to 3.7 us after EN_L). VDDL first, or both together: the
shifters follow their inputs as soon as VDD is up, as in the startup bench. VDDL falling while the IP runs,
EN_L with it: EN falls in the discharge phase in progress or the next one, and the IP stops as on EN_L
low, at the start of a charge phase with CLK low and the last pulse whole, within 1.1 periods of VDDL
passing half its level in a 1 us fall (0.55 to 1.06 periods), then draws leakage (at most 0.71 uA 1.5 to
2 us after the stop); a slower VDDL fall delays the stop by the time VDDL takes from half its level to
about 0.5 V. VDD falling with VDDL up: the IP loses its supply and its outputs discharge into their loads (0.4 us
after VDD reached 0, CLK at 0.08 to 0.29 V and TRI at 0.44 to 0.73 V on its 0.2 pF), and VDDL draws
leakage (at most 0.06 uA). VDD's return with VDDL up was not run through the IP; the power_on bench
shows the analog top starting as VDD rises with its EN high. While the IP runs with EN high, EN's shifter draws 1.6 to 4.3 uA from VDD in
each discharge phase (ls bench, schematic), about 1 to 2 uA on average.

## Curves

![TRI and CLK](plots/tri_clk.png)

![the turning points](plots/turns.png)

![f against supply and temperature](plots/f_vdd_temp.png)

![f against code](plots/f_code.png)

![the model's PWM spectrum](plots/pwm_spectrum.png)

![the drawn core](plots/core_layout.png)

![the ten other drawn leaves](plots/leaves_layout.png)

turns.png is TRI less the straight-line ramp (the spike rows' reference: the incoming ramp's line before
the PHB crossing, the outgoing slope from its value after it) about each turn at 500 kHz, tt, code 16,
core extracted: solid, as built, every mirror current steered by the auxiliary pair (the turns bench, 3.06
mV at the top turn and 2.17 mV at the bottom); dashed, the same bench in signoff's copy of the project with
tests/faults/aux_pair_cut.patch applied, the auxiliary pair held off so that each mirror current is cut
(48.0 and 43.7 mV): the step that the pair removes. tri_clk.png, turns.png and pwm_spectrum.png are drawn
by doc/plots/plot_sheet.py from the run folders of the clean-clone CI run of 374bea3 (the dashed curve from
its fault run of aux_pair_cut); f_vdd_temp.png and f_code.png by doc/plots/plot_curves.py from the run of
08fa3a4, not redrawn in this step; core_layout.png and leaves_layout.png (ladder, follower_n, follower_p,
ota_miller, comp_n, comp_p, trim_dec, latch, ls_up, ls_down in rows at one scale) by doc/plots/plot_layout.py
from the GDS that `make` builds.

## The model

model/aldtri_model.sv is timed and real-valued: TRI ramps at I_up(V)/C and I_dn(V)/C, with each current a
line I0 + G (V - VMID) along its ramp, so each ramp is an exponential with an exact crossing time; it
turns td_H after crossing VH and td_L after crossing VL, with a step at each turn; CLK follows the phases;
RANGE_Q (taken at each charge start) picks the thresholds, C, the delays and the G of its range, and the
code scales both currents by 1.0142^(code - CREF). Its defaults are placeholders, not a corner's figures
(the model alone in Icarus with its defaults, EN high, code 16, the period over ten cycles: 511.6 kHz and
251.3 kHz, against 497.25 and 249.29 kHz of the whole circuit at tt, rows function_500_tt and function_250_tt
of the clean-clone CI run of 03aa8c0): the model is run with the parameters that the model bench writes for
each corner. The model bench (benches/meas/run_model.py) measures I0, C, the thresholds, the delays and the
steps at each corner from
open-loop runs of the blocks (TRI held by a source in holds and ramps, the blocks wired as the plan has
them), and G from one settled period of TRI in the whole circuit at the same corner and code, where the
ramps have the shape that holds cannot show (doc/notes/model-ramp-shape.md). It runs the model in Icarus
and drives a naturally sampled PWM stage (a 1 kHz tone at half scale, 20 ms) whose harmonics are summed
exactly from its pulse edges under a Blackman-Harris window, and drives the same stage with that period of
the transistor triangle, repeated, with its edges solved exactly on the straight pieces between the run's
time points.
