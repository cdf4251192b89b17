# aldtri

aldtri is a hard IP clock and carrier generator for the filterless class-D receiver driver of a hearable audio
chip on IHP SG13G2. It is a current-mode relaxation oscillator: a triangle TRI from 1/4 to 3/4 of VDD (the
modulator's supply feed-forward) and a 50% clock CLK/CLKB at 250 kHz or 500 kHz (pin RANGE), trimmed by a
5-bit code TRIM[4:0] to within 1% at 3.3 V and 27 C (rows trim_500 and trim_250), moving by at most 2.18% from
there over 2.7-3.6 V and -40 to 105 C (row drift_500, whole circuit, core extracted). Its mark is the
complementary auxiliary switch pair: every mirror current is steered, never cut, so the cascodes stay in
saturation and the turning points stay clean.

The leaves are xschem schematics of sg13_hv MOS, rppd and cap_cmim, wired in `spice/aldtri.spice`. Every
leaf but ls_en (drawn with the supply supervisor, issue 15) is drawn: a short KLayout script each under
`layout/` (the kit's PCells, the primitives they share in `layout/draw.py`) writes its GDS, which is clean in
the kit's DRC and matches its schematic in LVS (`signoff/core.toml` for the core, `signoff/leaves.toml` for
the other ten, each with a row on its extracted netlist from its block bench). Every whole-circuit bench
simulates the core extracted, its wiring and coupling from the layout, and the other leaves as schematics
with estimated wire loads: a trial with every drawn leaf extracted found ls_up drawing 1.2 mA after a fast
VDD ramp with VDDL absent (doc/notes/ls_up-vddl-absent-floating.md), so that step waits
(`signoff/pending`, leaves-extracted). A 1.2 V register block (`rtl/aldtri_ctrl.sv`) on the host's clock holds the enable, the range and a
code for each range, and reaches the analog top through level shifters (`spice/aldtri_ip.spice`); a timed
real-number model (`model/aldtri_model.sv`) takes its parameters from block runs at each corner, and its
ramps' shape from the whole circuit's settled period, and agrees with the transistors on frequency. The datasheet is `doc/datasheet.md`.

## Views

| view | file | made by |
|---|---|---|
| leaf schematics | xschem/*.sch | xschem; `make` netlists them into build/netlist/ |
| analog top, IP top | spice/aldtri.spice, spice/aldtri_ip.spice | hand-written SPICE |
| leaf layouts | build/gds/CELL.gds, eleven cells | `make`, from layout/CELL.py (not committed) |
| extracted leaves | build/extracted/CELL.spice, CELL_sim.spice | `make`: Magic's extraction by `signoff extract`, then layout/sim_netlist.py (the whole-circuit benches take the core's) |
| LVS netlists | build/netlist/lvs/CELL.spice | `make`: each drawn leaf's netlist less its estimated wire loads |
| model | model/aldtri_model.sv | timed real-number SystemVerilog, run in Icarus by the model bench |
| register block | rtl/aldtri_ctrl.sv | synthesisable SystemVerilog; `make flow` places and routes it with the kit's stock OpenROAD flow (build/flow/, not committed) |
| datasheet | doc/datasheet.md | pins, registers, trim, characteristics, curves |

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
| trim_dec | xschem/trim_dec.sch | the trim predecode: TRIM4:3 to A0..A3, TRIM2:0 to B0..B7 |
| core | xschem/core.sch, layout/core.py | MNF, R5 trim, mirrors, steered pairs, dumps, C0, range bank; drawn |
| comp_n, comp_p | xschem/comp_n.sch, comp_p.sch | two-stage continuous-time comparators; comp_n held at its rails by ENQ |
| latch | xschem/latch.sch | RS latch, ENQ and range flops, clock and phase drivers |
| aldtri | spice/aldtri.spice | the analog top: VDD VSS EN RANGE TRIM4..0 CLK CLKB TRI |
| ls_up | xschem/ls_up.sch | 1.2 V to VDD level shifter: cross-coupled PMOS pull-ups, NMOS pull-downs, VDD output inverter |
| ls_en | xschem/ls_en.sch | EN's shifter: ls_up with a defined low while VDDL is absent (a power-up imbalance, and a refresh from CLK in each discharge phase); not drawn yet |
| ls_down | xschem/ls_down.sch | VDD to 1.2 V level shifter for CLK: two hv inverters on VDDL |
| aldtri_ip | spice/aldtri_ip.spice | the IP: aldtri behind ls_en (EN) and six ls_up, CLK back through ls_down: VDD VDDL VSS EN_L RANGE_L TRIM_L4..0 CLK CLKB TRI CLK_L |

The drawn core, 602 x 164 um (98,953 um2): the R5 string in one run with dummy ends and its tap switches
below, the LV-cascode mirrors in common-centroid rows with dummies (the 1:1 ramp pairs interleaved), the
steered pairs side by side with TRI leaving each row away from PH and PHB, and C0 and the bank as one cmim
array in point-symmetric blocks inside a ring of dummy units (doc/notes/core-layout.md).

![the drawn core](doc/plots/core_layout.png)

The ten other leaves (layout/CELL.py each; doc/notes/layout-CELL.md for what failed while drawing): the
followers', the OTA's and the comparators' input pairs and load mirrors common-centroid with dummies, the
OTA's and the followers' capacitors as cmim; the ladder's rppd pieces in one serpentine with dummy ends, RMH
beside RML; the latch, trim_dec, ls_up and ls_down as one NMOS and one PMOS row of hv gates with their
taps (layout/rows.py), the comparators from layout/comp.py and the followers from layout/follower.py.
Ladder, followers, OTA, comparators, trim_dec, latch, ls_up, ls_down, in rows at one scale:

![the ten other drawn leaves](doc/plots/leaves_layout.png)

(Both drawn by doc/plots/plot_layout.py from the GDS that `make` builds; each leaf's area is in the
datasheet.)

## Results

From `.ci/run` on a clean clone of commit 5e68699, pinned to two cores of this machine (`taskset -c 0,1`,
so that nproc said 2; CI=true, an empty HOME, a read-only copy of shared/ beside it, nothing else running):
exit 0 after **4,180 s of wall time (69.7 minutes) on 2 cores, 8,172 s of CPU** (user and system of all it
ran, as `.ci/run` prints them) and 8,741 s of one-thread time summed over its runs
(benches/meas/run_times.py). `signoff run signoff/aldtri.toml` and `signoff run signoff/core.toml`, run side
by side by `make signoff`, both ended **SIGNOFF PASS**: every locked and project row met, the stretch rows
printed (they gate nothing), all four planted faults caught. CI's 75 minutes on 2 cores are met: on the
same machine, pinned the same way, 374bea3 took 5,060 s and 9,651 s of CPU, and d3823ba, with other work
on the other cores, 5,904 s and 11,314 s (doc/notes/ci-budget.md: this step's runs of the stop and supply
decks restart from a common state, and the planted faults run in another order). The yardstick
(`../shared/yardstick/run`, one fixed run of the d3823ba circuit) read 21.2 s of CPU just before this CI run
and 20.4 s just after it: 385 to 401 yardsticks (the review's run of d3823ba: 520).

The drawn leaves' commit, 03aa8c0, changes nothing that signoff/aldtri.toml simulates: its clean-clone
`.ci/run` (CI=true, an empty HOME, a read-only shared/ beside it, pinned to six cores, `taskset -c 2-7`,
while a 2-core rehearsal of the same commit ran on cores 0 and 1) exited 0 after 2,250 s with 10,964 s of
CPU and 12,412 s of one-thread time (both inflated by the two runs sharing the machine); all three
configurations SIGNOFF PASS, the table below the same to its printed digits, signoff/leaves.toml's own
runs 729 s of one-thread time. The 2-core rehearsal had not ended when this was written (doc/notes/ci-budget.md).

The table below is also that of the clean-clone `.ci/run` of e95d56a (documents only since 03aa8c0), pinned
to two cores (`taskset -c 0,1`, CI=true, an empty HOME, a read-only shared/ beside it, nothing else running)
on a slower machine: exit 0 after **9,007 s of wall time (150.1 minutes), 17,539 s of CPU**, 20,689 s of
one-thread time; all three configurations **SIGNOFF PASS**, every row's figure the same as 03aa8c0's. The
yardstick read 37.9 s before it and 41.6 s after it: 422 to 463 yardsticks (5e68699: 385 to 401); on this
machine 100 minutes on 2 cores are not met (doc/notes/ci-budget.md, fifth pass).

Every whole-circuit figure is from the circuit with the **core extracted** from its layout and the other
leaves as **schematics** with estimated wire loads (signoff's status says "on the schematic" since the
other leaves are); the model rows compare the model with that circuit; logic_* are the RTL in Icarus around
the model; flow_* the routed register block; ls_* the level shifters' schematics; supply_* the IP with
ls_en; jitter_* are estimates from `.noise`. Worst over tt, slow_cold and fast_hot (duty also over 20
fixed-seed mismatch samples at tt, the supply rows over 4 and 2; drift over its grid). The trim search
chose, and the trim table holds, codes 16 and 16 (500 and 250 kHz) at tt, 29 and 29 at slow_cold, 2 and 2
at fast_hot. Stretch rows gate nothing: drift_500_stretch, range_ratio, thd and thd_tri are missed. The six
crossings of benches/crossings.toml (every whole-circuit bench, jitter included) are in doc/crossings.md:
every binding row met there, stretch rows missed as here.

| row | limit | worst | where | least .. greatest | status |
|---|---|---|---|---|---|
| trim_500 | at least -1, at most 1 | -0.54798 % | tt temp=27 vdd=3.3 | -0.54798 .. -0.31997 | met on the schematic |
| trim_250 | at least -1, at most 1 | -0.28469 % | slow_cold temp=27 vdd=3.3 | -0.28469 .. 0.12541 | met on the schematic |
| drift_500 | at most 4 | 2.1787 % | slow_cold temp=105 vdd=2.7 | 0.097044 .. 2.1787 | met on the schematic |
| drift_250 | at most 4 | 1.8285 % | slow_cold temp=105 vdd=2.7 | 0.02299 .. 1.8285 | met on the schematic |
| duty_500 | at least 48, at most 52 | 50.084 % | fast_hot | 50.064 .. 50.084 | met on the schematic |
| duty_250 | at least 48, at most 52 | 50.011 % | fast_hot | 49.998 .. 50.011 | met on the schematic |
| duty_500_mismatch | at least 48, at most 52 | 50.757 % | tt sample 20 | 49.678 .. 50.757 | met on the schematic |
| duty_250_mismatch | at least 48, at most 52 | 50.687 % | tt sample 20 | 49.609 .. 50.687 | met on the schematic |
| triangle_500 | at least -3, at most 3 | 0.20632 % | fast_hot | -0.087226 .. 0.20632 | met on the schematic |
| triangle_250 | at least -3, at most 3 | 0.2748 % | fast_hot | -0.019491 .. 0.2748 | met on the schematic |
| spike_500_top | at most 15 | 3.6556 mV | slow_cold | 2.5037 .. 3.6556 | met on the schematic |
| spike_500_bottom | at most 15 | 2.6952 mV | slow_cold | 2.0867 .. 2.6952 | met on the schematic |
| spike_250_top | at most 15 | 2.8474 mV | slow_cold | 1.1353 .. 2.8474 | met on the schematic |
| spike_250_bottom | at most 15 | 1.9008 mV | fast_hot | 0.37033 .. 1.9008 | met on the schematic |
| supply_current | at most 200 | 131.44 uA | tt | 131.44 .. 131.44 | met on the schematic |
| startup_500 | at most 20 | 4.1366 us | slow_cold | 3.808 .. 4.1366 | met on the schematic |
| startup_250 | at most 20 | 7.6007 us | slow_cold | 7.343 .. 7.6007 | met on the schematic |
| pm_v2i | at least 60 | 69.348 deg | fast_hot | 69.348 .. 74.408 | met on the schematic |
| pm_follower_n | at least 60 | 78.582 deg | fast_hot | 78.582 .. 81.363 | met on the schematic |
| pm_follower_p | at least 60 | 86.512 deg | fast_hot | 86.512 .. 87.078 | met on the schematic |
| function_500_tt | at least 400, at most 600 | 497.25 kHz | tt | 497.25 .. 497.25 | met on the schematic |
| function_250_tt | at least 200, at most 300 | 249.29 kHz | tt | 249.29 .. 249.29 | met on the schematic |
| function_500 | at least 350, at most 650 | 595.91 kHz | fast_hot | 419.6 .. 595.91 | met on the schematic |
| function_250 | at least 175, at most 325 | 299.62 kHz | fast_hot | 210.07 .. 299.62 | met on the schematic |
| clock_swing | at least 95 | 100.84 % | fast_hot | 100.84 .. 101.48 | met on the schematic |
| drift_500_stretch | at most 2 | 2.1787 % | slow_cold temp=105 vdd=2.7 | 0.097044 .. 2.1787 | missed on the schematic (stretch) |
| drift_250_stretch | at most 2 | 1.8285 % | slow_cold temp=105 vdd=2.7 | 0.02299 .. 1.8285 | met on the schematic (stretch) |
| range_ratio | at least -0.5, at most 0.5 | -0.55598 % | fast_hot | -0.55598 .. -0.12962 | missed on the schematic (stretch) |
| model_500 | at least -1, at most 1 | -0.28457 % | slow_cold | -0.28457 .. -0.093895 | met on the schematic |
| model_250 | at least -1, at most 1 | -0.22996 % | slow_cold | -0.22996 .. -0.12464 | met on the schematic |
| thd | at most -80 | -61.798 dB | slow_cold | -69.216 .. -61.798 | missed on the schematic (stretch) |
| logic_bench | at most 0 | 0 | tt | 0 .. 0 | met |
| logic_reset | at most 0 | 0 | tt | 0 .. 0 | met |
| flow_routed | at most 0 | 0 | tt | 0 .. 0 | met |
| flow_setup_slow | at least 0 | 14.302 ns | tt | 14.302 .. 14.302 | met |
| flow_hold_slow | at least 0 | 0.5729 ns | tt | 0.5729 .. 0.5729 | met |
| flow_setup_fast | at least 0 | 15.159 ns | tt | 15.159 .. 15.159 | met |
| flow_hold_fast | at least 0 | 0.0843 ns | tt | 0.0843 .. 0.0843 | met |
| trim_pick_500 | at least 0 | 0.30676 % | tt temp=27 vdd=3.3 | 0.30676 .. 0.76416 | met on the schematic |
| trim_pick_250 | at least 0 | 0.84084 % | slow_cold temp=27 vdd=3.3 | 0.84084 .. 1.1484 | met on the schematic |
| trim_table_500 | at least 0, at most 0 | 0 | tt temp=27 vdd=3.3 | 0 .. 0 | met on the schematic |
| trim_table_250 | at least 0, at most 0 | 0 | tt temp=27 vdd=3.3 | 0 .. 0 | met on the schematic |
| thd_agree | at most 3 | 1.5131 dB | slow_cold | 0.99211 .. 1.5131 | met on the schematic |
| thd_tri | at most -80 | -61.083 dB | slow_cold | -68.359 .. -61.083 | missed on the schematic (stretch) |
| turn_top_16 | at most 15 | 3.5772 mV | slow_cold | 2.6832 .. 3.5772 | met on the schematic |
| turn_bottom_16 | at most 15 | 2.4793 mV | slow_cold | 2.1714 .. 2.4793 | met on the schematic |
| delay_top_500 | at most 15 | 10.254 ns | slow_cold | 9.253 .. 10.254 | met on the schematic |
| delay_bottom_500 | at most 15 | 10.15 ns | slow_cold | 9.346 .. 10.15 | met on the schematic |
| cascode_saturation_500 | at least 0 | 40.452 mV | slow_cold | 40.452 .. 135.09 | met on the schematic |
| cascode_saturation_250 | at least 0 | 41.192 mV | slow_cold | 41.192 .. 136.11 | met on the schematic |
| cascode_saturation_500_hot | at least 0 | 53.033 mV | slow_cold temp=105 vdd=2.7 | 53.033 .. 91.215 | met on the schematic |
| cascode_saturation_250_hot | at least 0 | 52.501 mV | slow_cold temp=105 vdd=2.7 | 52.501 .. 90.282 | met on the schematic |
| dump_dn_500 | at least -300, at most 300 | -181.7 mV | slow_cold | -181.7 .. 129.71 | met on the schematic |
| dump_dp_500 | at least -300, at most 300 | -159.33 mV | fast_hot | -159.33 .. 138.27 | met on the schematic |
| dump_dn_250 | at least -300, at most 300 | -188.63 mV | slow_cold | -188.63 .. 120.55 | met on the schematic |
| dump_dp_250 | at least -300, at most 300 | -151.89 mV | fast_hot | -151.89 .. 143.97 | met on the schematic |
| mode_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_a_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_a_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_a_wait | at most 1.1 | 0.51148 | fast_hot | 0.50974 .. 0.51148 | met on the schematic |
| stop_b_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_b_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_b_wait | at most 1.1 | 0.5085 | fast_hot | 0.50764 .. 0.5085 | met on the schematic |
| stop_c_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_c_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_c_wait | at most 1.1 | 0.50576 | tt | 0.50553 .. 0.50576 | met on the schematic |
| stop_d_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_d_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_d_wait | at most 1.1 | 0.50346 | slow_cold | 0.50256 .. 0.50346 | met on the schematic |
| stop_e_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_e_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_e_wait | at most 1.1 | 0.0033486 | fast_hot | 0.002861 .. 0.0033486 | met on the schematic |
| stop_f_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_f_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_f_wait | at most 1.1 | 1.0013 | tt | 1.0001 .. 1.0013 | met on the schematic |
| stop_g_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_g_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_g_wait | at most 1.1 | 0.99174 | slow_cold | 0.9883 .. 0.99174 | met on the schematic |
| stop_p_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_p_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| stop_p_wait | at most 1.1 | 0.25413 | fast_hot | 0.25399 .. 0.25413 | met on the schematic |
| stop_supply | at most 1 | 0.15857 uA | fast_hot | 0.078339 .. 0.15857 | met on the schematic |
| power_up_low | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| power_up_supply | at most 1 | 0.068244 uA | fast_hot | 0.0079209 .. 0.068244 | met on the schematic |
| mode_step_range | at most 15 | 7.1046 mV | fast_hot | 6.0975 .. 7.1046 | met on the schematic |
| mode_step_trim | at most 15 | 1.4632 mV | tt | 1.1831 .. 1.4632 | met on the schematic |
| ls_up36_low | at most 10 | 6.7027e-06 % | fast_hot | 1.0626e-09 .. 6.7027e-06 | met on the schematic |
| ls_up36_high | at most 10 | 0 % | tt | 0 .. 0 | met on the schematic |
| ls_up36_rise | at most 20 | 2.8209 ns | slow_cold | 2.2531 .. 2.8209 | met on the schematic |
| ls_up36_fall | at most 20 | 6.9266 ns | slow_cold | 5.4881 .. 6.9266 | met on the schematic |
| ls_up36_iq_low | at most 10 | 0.69242 nA | fast_hot | 0.068775 .. 0.69242 | met on the schematic |
| ls_up36_iq_high | at most 10 | 0.64153 nA | fast_hot | 0.099104 .. 0.64153 | met on the schematic |
| ls_up27_low | at most 10 | 8.1001e-06 % | fast_hot | 1.2481e-09 .. 8.1001e-06 | met on the schematic |
| ls_up27_high | at most 10 | 0 % | tt | 0 .. 0 | met on the schematic |
| ls_up27_rise | at most 20 | 1.8403 ns | slow_cold | 1.3712 .. 1.8403 | met on the schematic |
| ls_up27_fall | at most 20 | 5.6676 ns | slow_cold | 5.5521 .. 5.6676 | met on the schematic |
| ls_up27_iq_low | at most 10 | 0.50915 nA | fast_hot | 0.05515 .. 0.50915 | met on the schematic |
| ls_up27_iq_high | at most 10 | 0.47531 nA | fast_hot | 0.076877 .. 0.47531 | met on the schematic |
| ls_down36_low | at most 10 | 5.3482e-05 % | fast_hot | 5.2558e-10 .. 5.3482e-05 | met on the schematic |
| ls_down36_high | at most 10 | 0 % | tt | 0 .. 0 | met on the schematic |
| ls_down36_rise | at most 20 | 1.2901 ns | slow_cold | 0.59993 .. 1.2901 | met on the schematic |
| ls_down36_fall | at most 20 | 3.2305 ns | slow_cold | 1.9336 .. 3.2305 | met on the schematic |
| ls_down36_iq_low | at most 10 | 0.13372 nA | fast_hot | 0.012962 .. 0.13372 | met on the schematic |
| ls_down36_iq_high | at most 10 | 0.052044 nA | fast_hot | 0.012962 .. 0.052044 | met on the schematic |
| ls_down27_low | at most 10 | 3.2409e-05 % | fast_hot | 3.2187e-10 .. 3.2409e-05 | met on the schematic |
| ls_down27_high | at most 10 | 0 % | tt | 0 .. 0 | met on the schematic |
| ls_down27_rise | at most 20 | 0.77057 ns | slow_cold | 0.56986 .. 0.77057 | met on the schematic |
| ls_down27_fall | at most 20 | 1.6123 ns | slow_cold | 1.31 .. 1.6123 | met on the schematic |
| ls_down27_iq_low | at most 10 | 0.14297 nA | fast_hot | 0.015843 .. 0.14297 | met on the schematic |
| ls_down27_iq_high | at most 10 | 0.053244 nA | fast_hot | 0.015843 .. 0.053244 | met on the schematic |
| power_on_500 | at most 20 | 4.0785 us | slow_cold | 2.7238 .. 4.0785 | met on the schematic |
| power_on_250 | at most 20 | 7.0792 us | tt | 4.372 .. 7.0792 | met on the schematic |
| clk_rise | at most 5 | 0.34409 ns | slow_cold | 0.28722 .. 0.34409 | met on the schematic |
| clk_fall | at most 5 | 0.27999 ns | slow_cold | 0.25347 .. 0.27999 | met on the schematic |
| clkb_rise | at most 5 | 0.36096 ns | slow_cold | 0.26665 .. 0.36096 | met on the schematic |
| clkb_fall | at most 5 | 0.27024 ns | slow_cold | 0.24603 .. 0.27024 | met on the schematic |
| jitter_500 | at most 1000 | 656.33 ps | slow_cold | 445.83 .. 656.33 | met on the schematic |
| jitter_250 | at most 2000 | 1056.4 ps | slow_cold | 708.57 .. 1056.4 | met on the schematic |
| supply_off_low | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| supply_off_supply | at most 1 | 0.39228 uA | fast_hot | 0.040131 .. 0.39228 | met on the schematic |
| supply_on | at most 20 | 3.6556 us | slow_cold | 2.3358 .. 3.6556 | met on the schematic |
| supply_down_supply | at most 1 | 0.055143 uA | slow_cold | 0.00087288 .. 0.055143 | met on the schematic |
| supply_fa_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| supply_fa_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| supply_fa_wait | at most 1.1 | 0.56691 | fast_hot | 0.54829 .. 0.56691 | met on the schematic |
| supply_fa_supply | at most 1 | 0.77678 uA | fast_hot | 0.40997 .. 0.77678 | met on the schematic |
| supply_fb_runts | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| supply_fb_enq | at most 0 | 0 | tt | 0 .. 0 | met on the schematic |
| supply_fb_wait | at most 1.1 | 1.061 | fast_hot | 0.74765 .. 1.061 | met on the schematic |
| supply_fb_supply | at most 1 | 0.77672 uA | fast_hot | 0.40996 .. 0.77672 | met on the schematic |
| ls_en36_low | at most 10 | 6.4519e-06 % | fast_hot | 8.0923e-11 .. 6.4519e-06 | met on the schematic |
| ls_en36_high | at most 10 | 0 % | tt | 0 .. 0 | met on the schematic |
| ls_en36_refresh | at most 10 | 0.0098333 % | slow_cold | 0.0080556 .. 0.0098333 | met on the schematic |
| ls_en36_rise | at most 20 | 3.8469 ns | slow_cold | 2.8836 .. 3.8469 | met on the schematic |
| ls_en36_fall | at most 20 | 10.881 ns | slow_cold | 9.0563 .. 10.881 | met on the schematic |
| ls_en36_iq_low | at most 10 | 0.79327 nA | fast_hot | 0.11197 .. 0.79327 | met on the schematic |
| ls_en36_iq_high | at most 10 | 0.82414 nA | fast_hot | 0.11699 .. 0.82414 | met on the schematic |
| ls_en36_refresh_ua | at most 5 | 4.2598 uA | slow_cold | 3.0727 .. 4.2598 | met on the schematic |
| ls_en27_low | at most 10 | 7.8104e-06 % | fast_hot | 6.7578e-11 .. 7.8104e-06 | met on the schematic |
| ls_en27_high | at most 10 | 0 % | tt | 0 .. 0 | met on the schematic |
| ls_en27_refresh | at most 10 | 0.0071111 % | slow_cold | 0.0069259 .. 0.0071111 | met on the schematic |
| ls_en27_rise | at most 20 | 2.356 ns | slow_cold | 1.8684 .. 2.356 | met on the schematic |
| ls_en27_fall | at most 20 | 9.7402 ns | fast_hot | 9.6346 .. 9.7402 | met on the schematic |
| ls_en27_iq_low | at most 10 | 0.57997 nA | fast_hot | 0.08755 .. 0.57997 | met on the schematic |
| ls_en27_iq_high | at most 10 | 0.59684 nA | fast_hot | 0.090314 .. 0.59684 | met on the schematic |
| ls_en27_refresh_ua | at most 5 | 2.1829 uA | slow_cold | 1.6308 .. 2.1829 | met on the schematic |
| supply_off_low_mismatch | at most 0 | 0 | tt sample 1 | 0 .. 0 | met on the schematic |
| supply_off_supply_mismatch | at most 1 | 0.080221 uA | tt sample 1 | 0.078029 .. 0.080221 | met on the schematic |
| supply_fa_runts_mismatch | at most 0 | 0 | tt sample 1 | 0 .. 0 | met on the schematic |
| supply_fa_enq_mismatch | at most 0 | 0 | tt sample 1 | 0 .. 0 | met on the schematic |
| supply_fa_wait_mismatch | at most 1.1 | 0.55831 | tt sample 1 | 0.55325 .. 0.55831 | met on the schematic |
| supply_fa_supply_mismatch | at most 1 | 0.58411 uA | tt sample 1 | 0.56737 .. 0.58411 | met on the schematic |
| supply_fb_runts_mismatch | at most 0 | 0 | tt sample 1 | 0 .. 0 | met on the schematic |
| supply_fb_enq_mismatch | at most 0 | 0 | tt sample 1 | 0 .. 0 | met on the schematic |
| supply_fb_wait_mismatch | at most 1.1 | 0.75811 | tt sample 1 | 0.74804 .. 0.75811 | met on the schematic |
| supply_fb_supply_mismatch | at most 1 | 0.5841 uA | tt sample 1 | 0.56734 .. 0.5841 | met on the schematic |

(Generated by doc/results_table.py from the run's spec/table.md.)

![TRI and CLK at tt](doc/plots/tri_clk.png)
![the turning points at tt](doc/plots/turns.png)

(Drawn by doc/plots/plot_sheet.py from the run's osc and spike folders at tt, core extracted; the
datasheet has the other curves.)

## Commands

The main job, one bench of the whole circuit at the typical corner, printing its figures:

    make osc

The tests (the build, the project's own tests, then `signoff run` on every configuration in signoff/):

    make test

`make` alone builds the xschem netlists of every leaf into build/netlist/, the drawn leaves' GDS into
build/gds/ and their extracted netlists into build/extracted/ (Magic's, by `signoff extract`, and the reduced
ones: parallel fingers as one device and dummies left out, layout/sim_netlist.py, of which the
whole-circuit benches simulate the core's; signoff checks it against the schematic and against Magic's
capacitance). `.ci/run` installs what the tests use and
runs `make test`. `make ctrl` runs the control logic's bench around the model and its reset test in
Icarus; `make flow` runs the stock OpenROAD flow on it (flow/run.sh) and prints its route violations and
slacks. Outside CI: `make blocks` (block benches at seven corners) and `make crossings` (every
whole-circuit bench at six supply, temperature and passive crossings, doc/crossings.md).

## Sign-off

The project needs `signoff` (the sign-off command on this machine, read `signoff help`), ngspice, xschem,
KLayout, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`,
and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/aldtri.toml` runs
every bench at the corners of the locked limits (signoff/aldtri.limits.toml, an equal copy of the
specification's) and judges every row; `signoff run signoff/core.toml` judges the drawn core alone (DRC,
LVS, the row ramp_ratio on its extracted netlist, signoff/core.limits.toml), and `signoff run
signoff/leaves.toml` the ten other drawn leaves (DRC, LVS, a row on each from its block bench in
benches/blocks/, on its extracted netlist, signoff/leaves.limits.toml). The last line is the verdict,
and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `.ci/run` prints.

## Layout of the project

- `xschem/`: leaf cells; `spice/`: the analog top and the IP top; `model/`: the real-number model;
  `rtl/`: the register block; `flow/`: the flow script and its constraints; `layout/`: the leaves' KLayout scripts, the primitives
  they share (`draw.py`, `rows.py`, `comp.py`, `follower.py`) and the simulated netlists' reduction; `benches/`: ngspice decks, the trim table (`trim_table.inc`: the shipped code of
  each process and passives, which the trim bench's search must reproduce), and the control files they
  share (`trimsearch.ctl`, `shipped.ctl`, `reference.ctl`, `segment.ctl`, `edges.ctl`; `benches/blocks/` for
  the block benches, run while designing and, on the drawn leaves, by signoff/leaves.toml); `benches/meas/`: the measurement code, the post scripts, and
  `run_times.py`, which sums a run's one-thread time for `.ci/run`.
- `signoff/`: the configurations, the locked limits, the pending list; `tests/`: tests of the measurement
  code and the netlist reduction (`tests/cases/`: inputs the project writes), planted faults
  (`tests/faults/`).
- `doc/datasheet.md`: pins, conditions, trim procedure and the main curves (`doc/plots/`);
  `doc/design_review.rst`: every case of the design review and what shows it; `doc/crossings.md`: the
  crossings run; `doc/notes/`: each design failure met, with its cause and fix.
