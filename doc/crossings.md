# aldtri at the crossings

Before the corners count as closed, the whole circuit runs once at the crossings the specification's
ranges allow, outside CI: `make crossings` runs every whole-circuit bench of signoff/aldtri.toml at each corner of benches/crossings.toml, with the rows of aldtri.toml and signoff/aldtri.limits.toml that
their figures feed. Each bench runs once at the crossing's own supply and temperature: drift against its
reference (3.3 V, 27 C, the same devices and passives), not over its grid; trim at 3.3 V and 27 C, as its
rows have it, so at a crossing it only checks the trim table: whether benches/trim_table.inc holds the
search's code for the crossing's devices and passives (trim_table_500/250), and the error and pick at that
code (trim_500/250, trim_pick_500/250). Left out: the rows with mismatch samples (duty_*_mismatch,
supply_*_mismatch), the rows of the typical corner alone (supply_current, function_*_tt), the `at` point
2.7 V, 105 C of cascode_saturation_*_hot (ss_hot_lo and ff_hot_lo are that point, where
cascode_saturation_500/250 judge it), and the level shifters' block bench ls.

| crossing | devices | VDD | temperature | rppd, cmim |
|---|---|---|---|---|
| ss_hot_hi | ss | 3.6 V | 105 C | wcs (high) |
| ff_cold_lo | ff | 2.7 V | -40 C | bcs (low) |
| ff_hot_lo | ff | 2.7 V | 105 C | bcs |
| ss_hot_lo | ss | 2.7 V | 105 C | wcs |
| ss_rbcs | ss | 2.7 V | -40 C | bcs: slow devices, low passives |
| ff_rwcs | ff | 3.6 V | 105 C | wcs: fast devices, high passives |

## Figures

From `make crossings CROSS_JOBS=6`, pinned to six of the machine's eight cores (`taskset -c 2-7`), in the
work tree of commit 6c70163 (d3823ba's circuit; the benches of this step, the trim table's code 2 for slow
devices with low passives at 500 kHz, jitter added to the crossings): 132 runs, 22 benches at 6
crossings, six at a time, one ngspice thread each, signoff's fixed seeds. It took 1,797 s of wall time and
10,602 s of one-thread time (benches/meas/run_times.py). The core is **extracted** from its layout
(build/extracted/core_sim.spice, made by `make` from layout/core.py); the other leaves are **schematics**
with estimated wire loads, which is why signoff's row lines say "on the schematic". The jitter figures are
estimates from `.noise`, not measurements.

The stop and supply decks (stop_a to stop_g, stop_p, supply, supply_fa, supply_fb) come from a rerun at
commit 461212a, where their runs after the find run restart from its state before the first top turn
(benches/restart.ctl, doc/notes/ci-budget.md): `make crossings CROSS_JOBS=4` with those eleven benches,
pinned to four cores (`taskset -c 4-7`), 66 runs, 893 s of wall time and 3,449 s of one-thread time, no
failed run. Their figures equal those of the 6c70163 run to the printed digits, except stop_e's stop_wait
(within 0.0000036 of a period, a few ps) and fall_idd_ua (within 0.12%).

osc's function rows and ratio_err_pct, turns, power_on, jitter, mode, the stop and supply decks and the
model run at code 16, stab at codes 0 and 31; osc's other figures, spike, startup and drift run at the code
that the trim table holds for the crossing's devices and passives (code500, code250). The table is printed
from the runs' logs by doc/crossings_table.py; where signoff cuts a run's figure line, the rest come from
the run's own deck, post and command logs.

| bench | figure | ss_hot_hi | ff_cold_lo | ff_hot_lo | ss_hot_lo | ss_rbcs | ff_rwcs |
|---|---|---|---|---|---|---|---|
| trim | code500 (3.3 V, 27 C) | 29 | 2 | 2 | 29 | 2 | 29 |
| trim | code250 (3.3 V, 27 C) | 29 | 2 | 2 | 29 | 2 | 29 |
| trim | table500_diff | 0 | 0 | 0 | 0 | 0 | 0 |
| trim | table250_diff | 0 | 0 | 0 | 0 | 0 | 0 |
| trim | f500_err_pct (%) | -0.4108 | -0.31997 | -0.31997 | -0.4108 | -0.40188 | -0.3001 |
| trim | f250_err_pct (%) | -0.28469 | 0.12541 | 0.12541 | -0.28469 | 0.20266 | -0.33065 |
| trim | pick500_margin_pct (%) | 0.58093 | 0.76416 | 0.76416 | 0.58093 | 0.59751 | 0.80753 |
| trim | pick250_margin_pct (%) | 0.84084 | 1.1484 | 1.1484 | 0.84084 | 0.99409 | 0.74939 |
| osc | f500_khz (kHz, code 16) | 407.89 | 612.91 | 593.28 | 406.38 | 612.17 | 408.32 |
| osc | f250_khz (kHz, code 16) | 204.14 | 308.29 | 299.26 | 203.96 | 308.54 | 204.06 |
| osc | ratio_err_pct (%, code 16, stretch) | -0.094768 | -0.5949 (stretch missed) | -0.8744 (stretch missed) | -0.37783 | -0.79602 (stretch missed) | 0.047628 |
| osc | code500 | 29 | 2 | 2 | 29 | 2 | 29 |
| osc | code250 | 29 | 2 | 2 | 29 | 2 | 29 |
| osc | duty500_pct (%) | 50.05 | 50.094 | 50.105 | 50.073 | 50.101 | 50.033 |
| osc | duty250_pct (%) | 49.994 | 50.012 | 50.032 | 50.016 | 50.023 | 49.98 |
| osc | pp500_err_pct (%) | 0.15187 | -0.029026 | 0.55582 | 0.51791 | 0.083333 | 0.035572 |
| osc | pp250_err_pct (%) | 0.19783 | 0.085998 | 0.42804 | 0.3338 | 0.10976 | 0.15691 |
| osc | clk_swing_pct (%) | 101.07 | 101.31 | 101.14 | 101.36 | 101.46 | 100.85 |
| osc | td_h_ns (ns) | 9.879 | 9.625 | 11.928 | 12.782 | 10.883 | 8.718 |
| osc | td_l_ns (ns) | 10.22 | 9.483 | 12.448 | 13.28 | 10.713 | 9.07 |
| osc | idd500_ua (uA, no row here) | 147.5 | 103.52 | 101.77 | 108.59 | 101.75 | 149.23 |
| osc | clk_rise_ns (ns) | 0.38684 | 0.25699 | 0.35902 | 0.4613 | 0.34392 | 0.28722 |
| osc | clk_fall_ns (ns) | 0.32554 | 0.22186 | 0.31275 | 0.38342 | 0.28072 | 0.25669 |
| osc | clkb_rise_ns (ns) | 0.38922 | 0.25535 | 0.34223 | 0.46609 | 0.35984 | 0.26722 |
| osc | clkb_fall_ns (ns) | 0.31151 | 0.2139 | 0.30423 | 0.37293 | 0.27026 | 0.25156 |
| spike | top500_mv (mV) | 3.1109 | 3.1968 | 2.8406 | 3.3169 | 4.3025 | 2.2274 |
| spike | bottom500_mv (mV) | 2.2008 | 2.0478 | 1.836 | 2.3063 | 2.7489 | 2.0221 |
| spike | top250_mv (mV) | 2.259 | 1.5857 | 1.3564 | 2.5898 | 2.7616 | 1.8159 |
| spike | bottom250_mv (mV) | 1.4007 | 1.431 | 1.5151 | 0.60079 | 0.7863 | 1.3366 |
| spike | casc500_margin_mv (mV) | 102.11 | 62.006 | 91.215 | 53.033 | 63.103 | 98.326 |
| spike | casc250_margin_mv (mV) | 103.25 | 62.638 | 90.282 | 52.501 | 63.778 | 98.999 |
| spike | dump_dn500_mv (mV) | -201.37 | 83.103 | 93.217 | -167.99 | 75.312 | -179.44 |
| spike | dump_dp500_mv (mV) | 186.85 | -122.34 | -120.1 | 139.56 | -121.3 | 183.69 |
| spike | dump_dn250_mv (mV) | -210.55 | 76.115 | 86.323 | -174.92 | 68.272 | -188.62 |
| spike | dump_dp250_mv (mV) | 194.33 | -116.64 | -114.73 | 145.01 | -115.69 | 191.28 |
| turns | top500_mv (mV, code 16) | 2.9038 | 3.437 | 3.0199 | 3.1856 | 4.4431 | 2.0557 |
| turns | bottom500_mv (mV, code 16) | 2.0161 | 2.2939 | 2.036 | 2.1281 | 3.0055 | 1.8749 |
| startup | t500_us (us) | 3.9746 | 3.8895 | 3.914 | 4.1331 | 3.9754 | 3.9052 |
| startup | t250_us (us) | 7.5393 | 7.3284 | 7.4426 | 7.6898 | 7.406 | 7.4762 |
| power_on | t500_us (us, code 16) | 4.7643 | 2.6385 | 3.6011 | 3.5656 | 3.4895 | 4.1362 |
| power_on | t250_us (us, code 16) | 9.6936 | 5.5216 | 5.0262 | 6.0254 | 6.4039 | 9.0048 |
| jitter | cycle500_ps (ps, code 16, an estimate) | 628.85 | 465.76 | 557.14 | 780.15 | 465.86 | 624.75 |
| jitter | cycle250_ps (ps, code 16, an estimate) | 1007.1 | 741.2 | 893.22 | 1259.4 | 749.67 | 990.89 |
| stab | pm_v2i_deg (deg) | 72.804 | 71.154 | 68.896 | 72.278 | 71.576 | 72.452 |
| stab | pm_fn_deg (deg) | 80.715 | 79.339 | 79.046 | 81.099 | 79.723 | 80.342 |
| stab | pm_fp_deg (deg) | 87.154 | 86.429 | 86.573 | 87.225 | 86.53 | 87.054 |
| drift | drift500_pct (%) | 1.7648 | 1.0639 | 2.0884 (stretch missed) | 2.1787 (stretch missed) | 1.0701 | 1.7388 |
| drift | drift250_pct (%) | 1.7275 | 1.1308 | 1.772 | 1.8285 | 1.1537 | 1.7086 |
| drift | code500 | 29 | 2 | 2 | 29 | 2 | 29 |
| drift | code250 | 29 | 2 | 2 | 29 | 2 | 29 |
| mode | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| mode | step_range_mv (mV) | 7.4661 | 5.8623 | 6.7876 | 6.5958 | 8.2647 | 7.8984 |
| mode | step_trim_mv (mV) | 2.3127 | 1.3226 | 1.6379 | 0.77891 | 1.0385 | 1.7619 |
| stop_a | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_a | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_a | stop_wait (periods) | 0.5093 | 0.51262 | 0.51421 | 0.51109 | 0.51411 | 0.50837 |
| stop_b | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_b | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_b | stop_wait (periods) | 0.50726 | 0.50955 | 0.51125 | 0.50906 | 0.51105 | 0.50633 |
| stop_c | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_c | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_c | stop_wait (periods) | 0.50523 | 0.5065 | 0.50829 | 0.50704 | 0.50799 | 0.5043 |
| stop_d | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_d | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_d | stop_wait (periods) | 0.50319 | 0.50343 | 0.50533 | 0.50501 | 0.50494 | 0.50226 |
| stop_e | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_e | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_e | stop_wait (periods) | 0.002769 | 0.0034059 | 0.0038916 | 0.0033002 | 0.0040508 | 0.0023442 |
| stop_f | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_f | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_f | stop_wait (periods) | 1.0002 | 1.0015 | 1.0016 | 1.0001 | 1.0021 | 1 |
| stop_g | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_g | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_g | stop_wait (periods) | 0.99205 | 0.98923 | 0.98979 | 0.99195 | 0.98985 | 0.99189 |
| stop_p | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_p | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_p | stop_wait (periods) | 0.25378 | 0.25463 | 0.25578 | 0.25496 | 0.2557 | 0.25311 |
| stop_p | idd_stop_ua (uA) | 0.14719 | 0.07868 | 0.14895 | 0.1383 | 0.077856 | 0.16456 |
| stop_p | ramp_high | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_p | idd_ramp_ua (uA) | 0.090483 | 0.0091328 | 0.057867 | 0.044859 | 0.0079293 | 0.068267 |
| supply | off_high | 0 | 0 | 0 | 0 | 0 | 0 |
| supply | off_idd_ua (uA) | 0.28429 | 0.041725 | 0.32377 | 0.10547 | 0.039891 | 0.4003 |
| supply | on_us (us) | 3.4669 | 2.4457 | 2.4334 | 3.6255 | 2.5283 | 3.3966 |
| supply | down_iddl_ua (uA) | 0.0010745 | 0.00071563 | 0.0016508 | 0.00094346 | 0.054079 | 0.0018041 |
| supply_fa | fall_runts | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_fa | fall_enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_fa | fall_wait (periods) | 0.54677 | 0.569 | 0.56875 | 0.54839 | 0.57042 | 0.54589 |
| supply_fa | fall_idd_ua (uA) | 0.75325 | 0.41325 | 0.72858 | 0.73948 | 0.41106 | 0.77712 |
| supply_fb | fall_runts | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_fb | fall_enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_fb | fall_wait (periods) | 0.74796 | 0.74841 | 1.0609 | 0.7472 | 0.74861 | 1.0408 |
| supply_fb | fall_idd_ua (uA) | 0.75321 | 0.41343 | 0.72882 | 0.7399 | 0.41024 | 0.77713 |
| model | f500_err_pct (%) | -0.20004 | -0.21115 | -0.17828 | -0.26005 | -0.29649 | -0.12182 |
| model | f250_err_pct (%) | -0.13806 | -0.14291 | -0.17699 | -0.21837 | -0.22506 | -0.12905 |
| model | f500_whole_khz (kHz, code 16) | 407.89 | 612.91 | 593.28 | 406.38 | 612.17 | 408.32 |
| model | f250_whole_khz (kHz, code 16) | 204.14 | 308.29 | 299.26 | 203.96 | 308.54 | 204.06 |
| model | thd_db (dB, stretch) | -66.943 (stretch missed) | -62 (stretch missed) | -65.619 (stretch missed) | -63.674 (stretch missed) | -60.25 (stretch missed) | -72.276 (stretch missed) |
| model | thd_tri_db (dB, stretch) | -66.277 (stretch missed) | -61.101 (stretch missed) | -64.841 (stretch missed) | -62.791 (stretch missed) | -59.513 (stretch missed) | -71.223 (stretch missed) |
| model | thd_gap_db (dB) | 0.94471 | 0.89887 | 0.83952 | 1.0075 | 1.881 | 1.2893 |

## What misses there

Every run gave its figures (`make crossings` ended without a failed run), and every binding row is met at
every crossing. Missed are stretch rows alone:

- **range_ratio (stretch): -0.595% (ff_cold_lo), -0.874% (ff_hot_lo), -0.796% (ss_rbcs)** against +-0.5%,
  at code 16: the three crossings with low passives, where the clock is fastest (f500 612.9, 593.3 and
  612.2 kHz).
- **drift_500_stretch: 2.088% (ff_hot_lo) and 2.179% (ss_hot_lo)** against 2%, both at 2.7 V and 105 C;
  drift_500 and drift_250 (4%) are met everywhere.
- **thd and thd_tri (stretch): -72.3 to -60.2 dB and -71.2 to -59.5 dB** against -80 dB, worst at ss_rbcs,
  as at the three corners; thd_agree is met (gap at most 1.88 dB).

Every other row is met at every crossing: the trim table's codes reproduced by the search at all six
(trim within 0.41% at a pick margin of at least 0.58%), duty 49.98-50.11%, triangle -0.03 to +0.56%, spikes
at most 4.30 mV (turns 4.44 mV, ss_rbcs), cascode margins at least 52.5 mV, dumps within 0.211 V, delays at
most 13.28 ns (ss_hot_lo), clock edges at most 0.47 ns, swing at least 100.8%, f at code 16 406-613 kHz and
204-309 kHz, start-up at most 7.69 us, power-on at most 9.69 us, jitter (estimated) at most 780 / 1259 ps
(ss_hot_lo), phase margins at least 68.9 degrees, mode without runts and with steps of at most 8.26 mV,
every stop deck without runts or ENQ between its rails and stopped within 1.003 periods, stop and
power-up current at most 0.165 uA, the supply order's currents at most 0.78 uA (VDDL's after VDD falls:
0.0007-0.054 uA, judged now that the bench prints it in uA as it stands), its start at most 3.63 us and its
VDDL-fall waits at most 1.061 periods (supply_fb at ff_hot_lo, against 1.1), and the model within 0.30% of
the whole circuit.

The crossings run of ad02679 (the step's first, 13,278 s of one-thread time on four cores, without jitter)
found the trim table's code 3 for slow devices with low passives at 500 kHz one above the search's 2 (now
2), power_on's 250 kHz record too short at ff_rwcs (each run now ends past the sixth edge after VDD's 90%
point) and supply_down_supply unjudged at two crossings (0.0007 and 0.0009 uA, over a thousand times under
its 1 uA row; the supply bench now prints its leakage figures in uA as they stand, `as_printed`).
