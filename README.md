# aldtri

aldtri is a hard IP clock and carrier generator for the filterless class-D receiver driver of a hearable
audio chip on IHP SG13G2. It is a current-mode relaxation oscillator: a triangle TRI from 1/4 to 3/4 of VDD
(the modulator's supply feed-forward) and a 50% clock CLK/CLKB at 250 kHz or 500 kHz (pin RANGE), trimmed by a
5-bit code TRIM[4:0] to within 1%, over 2.7-3.6 V and -40 to 105 C. Its mark is the complementary auxiliary
switch pair: every mirror current is steered, never cut, so the cascodes stay in saturation and the turning
points stay clean.

The leaves are xschem schematics of sg13_hv MOS, rppd and cap_cmim, wired in `spice/aldtri.spice`. The core
is drawn: `layout/core.py` (one KLayout script, the kit's PCells) writes its GDS, which is clean in the kit's
DRC and matches its schematic in LVS (`signoff/core.toml`), and every whole-circuit bench simulates it
extracted, its wiring and coupling from the layout, with the other leaves as schematics with estimated wire
loads. The model, the control logic, the level shifters and the flow are the next step; `signoff/pending`
lists them with every unmet figure.

## Block diagram

    VDD ─[ladder: rppd string, ENQ switch, window per RANGE_Q]─ VH0 ≈ 3/4 VDD ─[follower_n]─ VH ─┐
                                                              VM  = 1/2 VDD ─[ota_miller]─ GATE │
                                                              VL0 ≈ 1/4 VDD ─[follower_p]─ VL ──┼┐
    TRIM4..0 ─[trim_dec]─ A0..A3, B0..B7 (one-hot)                                              ││
      ┌──────────────────────────── core (drawn) ──────────────────────────────────────┐       ││
      │ MNF follower: GATE → FB; R5 string FB → VSS, 32 taps, geometric 1.42% steps      │       ││
      │ Iref = VM/R5 = VDD/(2 R5) → LV-cascode mirrors → I_up, I_dn, bias currents       │       ││
      │ steered pairs: P main/aux, N main/aux (PHB, PH); dumps DP, DN (rppd, R5/2)        │       ││
      │ timing capacitor C0 (38 units) + range bank CB (39 units), bank held at VL,       │       ││
      │ lowered to TRI's bottom level by CK as the hold opens                            │       ││
      └─────────── TRI ───────────────────────────────────────────────────────────────────┘       ││
                    ├──[comp_n: TRI > VH, ENQ]── S ──┐                                           ││
                    └──[comp_p: TRI < VL]─────── R ──┴─[latch: RS, ENQ and range flops, drivers]─ CLK CLKB PH PHB RANGE_Q ENQ

f = 1/(2 R5 C): VM/R5 sets the ramp current and VH - VL = VDD/2 the swing, so f does not depend on VDD while
the triangle scales with it. The dumps are rppd resistors matched to R5 (R5(mid)/2), so each sits at the
level where its current next enters TRI: DP = VDD/4, DN = 3 VDD/4 (design review F1). EN enters only the
latch: it is taken into ENQ at the start of each charge phase (EN rising sets ENQ at once), and ENQ stops
the ladder, the OTA, the core and comp_n, so a stop always comes at a bottom turn with CLK low (F8-F11).

| cell | file | what it is |
|---|---|---|
| ladder | xschem/ladder.sch | 330 kOhm rppd string, ENQ switch, taps per range (overrun pre-compensation, F3) |
| follower_n, follower_p | xschem/follower_n.sch, follower_p.sch | 5-transistor OTA followers for VH and VL |
| ota_miller | xschem/ota_miller.sch | two-stage Miller OTA of the V-to-I, own rppd bias |
| trim_dec | xschem/trim_dec.sch | the trim predecode: TRIM4:3 to A0..A3, TRIM2:0 to B0..B7 (schematic only) |
| core | xschem/core.sch, layout/core.py | MNF, R5 trim, mirrors, steered pairs, dumps, C0, range bank; drawn |
| comp_n, comp_p | xschem/comp_n.sch, comp_p.sch | two-stage continuous-time comparators; comp_n held at its rails by ENQ |
| latch | xschem/latch.sch | RS latch, ENQ and range flops, clock and phase drivers |
| aldtri | spice/aldtri.spice | the analog top: VDD VSS EN RANGE TRIM4..0 CLK CLKB TRI |

The drawn core, 602 x 164 um (98,953 um2): the R5 string in one run with dummy ends and its tap switches
below, the LV-cascode mirrors in common-centroid rows with dummies (the 1:1 ramp pairs interleaved), the
steered pairs side by side with TRI leaving each row away from PH and PHB, and C0 and the bank as one cmim
array in point-symmetric blocks inside a ring of dummy units (doc/notes/core-layout.md).

![the drawn core](doc/plots/core_layout.png)

(Drawn by doc/plots/plot_layout.py from the GDS that `make` builds.)

## Results

From `signoff run signoff/aldtri.toml` as `.ci/run` ran it on clean clones of commits a5578fc and c8c6775
(the same table from both; the commits between change only documents and the Makefile's osc target), every figure from the **schematic** (no layout is drawn yet). Worst over the corners
tt, slow_cold and fast_hot (duty also over 20 fixed-seed mismatch samples at tt; drift over its supply and
temperature grid). A 'missed' or 'not measured' row is on signoff/pending with its reason. At 3.3 V and
27 C the trim search chose codes 16 (tt), 29 (slow_cold) and 2 (fast_hot) in both ranges. Figures of the
block benches and of the crossings (make blocks, make crossings) are in their run logs, not here. The two CI
runs took 1179 s and 1346 s of wall time on 8 cores (F7: under 30 minutes) and ended SIGNOFF OPEN:
everything that failed is on signoff/pending.

![TRI and CLK at tt](doc/plots/osc_tt.png)
![the turning points at tt](doc/plots/spike_tt.png)

(Both plots: osc and spike benches at tt, schematic, drawn by doc/plots/plot_osc.py.)

| row | figure | limit | worst | where | least .. greatest | status |
|---|---|---|---|---|---|---|
| trim_500 | trim.f500_err_pct | at least -1, at most 1 | -0.6792 % | slow_cold temp=27 vdd=3.3 | -0.6792 .. 0.0163 | met on the schematic |
| trim_250 | trim.f250_err_pct | at least -1, at most 1 | -0.6642 % | slow_cold temp=27 vdd=3.3 | -0.6642 .. 0.1092 | met on the schematic |
| drift_500 | drift.drift500_pct | at most 4 | 2.3741 % | slow_cold temp=105 vdd=2.7 | 0.13192 .. 2.3741 | met on the schematic |
| drift_250 | drift.drift250_pct | at most 4 | 1.927 % | slow_cold temp=105 vdd=2.7 | 0.032605 .. 1.927 | met on the schematic |
| duty_500 | osc.duty500_pct | at least 48, at most 52 | 49.938 % | slow_cold | 49.938 .. 49.962 | met on the schematic |
| duty_250 | osc.duty250_pct | at least 48, at most 52 | 49.928 % | slow_cold | 49.928 .. 49.954 | met on the schematic |
| duty_500_mismatch | osc.duty500_pct | at least 48, at most 52 | 49.182 % | tt sample 20 | 49.182 .. 50.779 | met on the schematic |
| duty_250_mismatch | osc.duty250_pct | at least 48, at most 52 | 49.173 % | tt sample 20 | 49.173 .. 50.771 | met on the schematic |
| triangle_500 | osc.pp500_err_pct | at least -3, at most 3 | 0.49482 % | fast_hot | 0.25606 .. 0.49482 | met on the schematic |
| triangle_250 | osc.pp250_err_pct | at least -3, at most 3 | 0.4742 % | fast_hot | 0.20755 .. 0.4742 | met on the schematic |
| spike_500_top | spike.top500_mv | at most 15 | 2.229 mV | slow_cold | 1.6695 .. 2.229 | met on the schematic |
| spike_500_bottom | spike.bottom500_mv | at most 15 | 2.5552 mV | slow_cold | 1.633 .. 2.5552 | met on the schematic |
| spike_250_top | spike.top250_mv | at most 15 | 2.9096 mV | slow_cold | 0.96455 .. 2.9096 | met on the schematic |
| spike_250_bottom | spike.bottom250_mv | at most 15 | 3.2528 mV | fast_hot | 0.7951 .. 3.2528 | met on the schematic |
| supply_current | osc.idd500_ua | at most 200 | 119.02 uA | tt | 119.02 .. 119.02 | met on the schematic |
| startup_500 | startup.t500_us | at most 20 | 4.0686 us | slow_cold | 3.7043 .. 4.0686 | met on the schematic |
| startup_250 | startup.t250_us | at most 20 | 7.5458 us | slow_cold | 7.1981 .. 7.5458 | met on the schematic |
| pm_v2i | stab.pm_v2i_deg | at least 60 | 69.278 deg | fast_hot | 69.278 .. 74.215 | met on the schematic |
| pm_follower_n | stab.pm_fn_deg | at least 60 | 78.553 deg | fast_hot | 78.553 .. 81.362 | met on the schematic |
| pm_follower_p | stab.pm_fp_deg | at least 60 | 86.147 deg | fast_hot | 86.147 .. 86.816 | met on the schematic |
| function_500_tt | osc.f500_khz | at least 400, at most 600 | 497.26 kHz | tt | 497.26 .. 497.26 | met on the schematic |
| function_250_tt | osc.f250_khz | at least 200, at most 300 | 248.74 kHz | tt | 248.74 .. 248.74 | met on the schematic |
| function_500 | osc.f500_khz | at least 350, at most 650 | 597.43 kHz | fast_hot | 418.18 .. 597.43 | met on the schematic |
| function_250 | osc.f250_khz | at least 175, at most 325 | 299.41 kHz | fast_hot | 209.21 .. 299.41 | met on the schematic |
| clock_swing | osc.clk_swing_pct | at least 95 | 100.87 % | fast_hot | 100.87 .. 101.49 | met on the schematic |
| drift_500_stretch | drift.drift500_pct | at most 2 | 2.3741 % | slow_cold temp=105 vdd=2.7 | 0.13192 .. 2.3741 | missed on the schematic (stretch) |
| drift_250_stretch | drift.drift250_pct | at most 2 | 1.927 % | slow_cold temp=105 vdd=2.7 | 0.032605 .. 1.927 | met on the schematic (stretch) |
| range_ratio | osc.ratio_err_pct | at least -0.5, at most 0.5 | -0.23065 % | fast_hot | -0.23065 .. -0.043134 | met on the schematic (stretch) |
| model_500 | model.f500_err_pct | at least -1, at most 1 |  |  |  | not measured |
| model_250 | model.f250_err_pct | at least -1, at most 1 |  |  |  | not measured |
| thd | model.thd_db | at most -80 |  |  |  | not measured (stretch) |
| logic_bench | ctrl.failures | at most 0 |  |  |  | not measured |
| logic_reset | ctrl.unknown_outputs | at most 0 |  |  |  | not measured |
| flow_routed | flow.route_violations | at most 0 |  |  |  | not measured |
| flow_setup_slow | flow.setup_slack_slow_ns | at least 0 |  |  |  | not measured |
| flow_hold_slow | flow.hold_slack_slow_ns | at least 0 |  |  |  | not measured |
| flow_setup_fast | flow.setup_slack_fast_ns | at least 0 |  |  |  | not measured |
| flow_hold_fast | flow.hold_slack_fast_ns | at least 0 |  |  |  | not measured |
| delay_top_500 | osc.td_h_ns | at most 15 | 11.92 ns | slow_cold | 10.57 .. 11.92 | met on the schematic |
| delay_bottom_500 | osc.td_l_ns | at most 15 | 12.301 ns | slow_cold | 10.92 .. 12.301 | met on the schematic |
| cascode_saturation_500 | spike.casc500_margin_mv | at least 0 | 6.3163 mV | slow_cold | 6.3163 .. 135.46 | met on the schematic |
| cascode_saturation_250 | spike.casc250_margin_mv | at least 0 | 6.545 mV | slow_cold | 6.545 .. 135.42 | met on the schematic |
| dump_dn_500 | spike.dump_dn500_mv | at least -300, at most 300 | 157.92 mV | fast_hot | -132.94 .. 157.92 | met on the schematic |
| dump_dp_500 | spike.dump_dp500_mv | at least -300, at most 300 | -160.58 mV | fast_hot | -160.58 .. 127.32 | met on the schematic |
| dump_dn_250 | spike.dump_dn250_mv | at least -300, at most 300 | 149.02 mV | fast_hot | -139.63 .. 149.02 | met on the schematic |
| dump_dp_250 | spike.dump_dp250_mv | at least -300, at most 300 | -151.51 mV | fast_hot | -151.51 .. 134.04 | met on the schematic |
| mode_runts | mode.runts | at most 0 | 1 | tt | 1 .. 1 | missed on the schematic |
| mode_step_range | mode.step_range_mv | at most 15 | 17.071 mV | fast_hot | 11.217 .. 17.071 | missed on the schematic |
| mode_step_trim | mode.step_trim_mv | at most 15 | 4.3546 mV | fast_hot | 1.0778 .. 4.3546 | met on the schematic |

## Commands

The main job, one bench of the whole circuit at the typical corner, printing its figures:

    make osc

The tests (the build, the project's own tests, then `signoff run` on every configuration in signoff/):

    make test

`make` alone builds the xschem netlists of every leaf into build/netlist/, the core's GDS into build/gds/
and its extracted netlist into build/extracted/ (Magic's, by `signoff extract`, and the one the benches
simulate: its parallel fingers as one device and its dummies left out, layout/sim_netlist.py; signoff
checks it against the schematic and against Magic's capacitance). `.ci/run` installs what the tests use and
runs `make test`. Outside CI: `make blocks` (block benches at seven corners) and `make crossings` (every
whole-circuit bench at six supply, temperature and passive crossings, doc/crossings.md).

## Sign-off

The project needs `signoff` (the sign-off command on this machine, read `signoff help`), ngspice, xschem,
KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/aldtri.toml` runs
every bench at the corners of the locked limits (signoff/aldtri.limits.toml, an equal copy of the
specification's) and judges every row; `signoff run signoff/core.toml` judges the drawn core alone (DRC,
LVS, the row ramp_ratio on its extracted netlist, signoff/core.limits.toml). The last line is the verdict,
and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `.ci/run` prints.

## Layout of the project

- `xschem/`: leaf cells; `spice/`: the analog top; `layout/`: the core's KLayout script and the simulated
  netlist's reduction; `benches/`: ngspice decks and the trim search they share (`trimsearch.ctl`,
  `segment.ctl`; `benches/blocks/` for block benches run while designing); `benches/meas/`: the measurement
  code and the post scripts.
- `signoff/`: the configurations, the locked limits, the pending list; `tests/`: tests of the measurement
  code and the netlist reduction (`tests/cases/`: inputs the project writes), planted faults
  (`tests/faults/`).
- `doc/datasheet.md`: pins, conditions, trim procedure and the main curves (`doc/plots/`);
  `doc/design_review.rst`: every case of the design review and what shows it; `doc/crossings.md`: the
  crossings run; `doc/notes/`: each design failure met, with its cause and fix.
