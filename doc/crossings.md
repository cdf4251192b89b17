# aldtri at the crossings

Before the corners count as closed, the whole circuit runs once at the crossings the specification's
ranges allow, outside CI: `make crossings` runs every whole-circuit bench of signoff/aldtri.toml but jitter
at each corner of benches/crossings.toml, with the rows of aldtri.toml and signoff/aldtri.limits.toml that
their figures feed. Each bench runs once at the crossing's own supply and temperature: drift against its
reference (3.3 V, 27 C, the same devices and passives), not over its grid; trim at 3.3 V and 27 C, as its
rows have it, so at a crossing it only checks the trim table: whether benches/trim_table.inc holds the
search's code for the crossing's devices and passives (trim_table_500/250), and the error and pick at that
code (trim_500/250, trim_pick_500/250). Left out: the rows with mismatch samples (duty_*_mismatch,
supply_*_mismatch), the rows of the typical corner alone (supply_current, function_*_tt), the `at` point
2.7 V, 105 C of cascode_saturation_*_hot (ss_hot_lo and ff_hot_lo are that point, where
cascode_saturation_500/250 judge it), and the level shifters' block bench ls.

**jitter was not run here:** benches/jitter.sp is being reworked on another branch (its trip search and
decision runs gave no value at slow_cold after the comparators' mend, signoff/pending), so a run of the
present deck would judge the bench, not the circuit.

| crossing | devices | VDD | temperature | rppd, cmim |
|---|---|---|---|---|
| ss_hot_hi | ss | 3.6 V | 105 C | wcs (high) |
| ff_cold_lo | ff | 2.7 V | -40 C | bcs (low) |
| ff_hot_lo | ff | 2.7 V | 105 C | bcs |
| ss_hot_lo | ss | 2.7 V | 105 C | wcs |
| ss_rbcs | ss | 2.7 V | -40 C | bcs: slow devices, low passives |
| ff_rwcs | ff | 3.6 V | 105 C | wcs: fast devices, high passives |

## Figures

From `taskset -c 4-7 make crossings` in a work tree at commit ad02679 (d3823ba's circuit; ad02679 adds the
benches and rows of benches/crossings.toml and the target's parallel runs): 126 runs, 21 benches at 6
crossings, four at a time on four of the machine's eight cores, one ngspice thread each, signoff's fixed
seeds. It took 3373 s of wall time and 13,278 s of one-thread time (benches/meas/run_times.py). The core is **extracted**
from its layout (build/extracted/core_sim.spice, made by `make` from layout/core.py); the other leaves are
**schematics** with estimated wire loads, which is why signoff's row lines say "on the schematic".

osc's function rows and ratio_err_pct, turns, power_on, mode, the stop and supply decks and the model run at
code 16, stab at codes 0 and 31; osc's other figures, spike, startup and drift run at the code that the
trim table holds for the crossing's devices and passives (code500, code250). The table is printed from the
runs' logs by doc/crossings_table.py; where signoff cuts a run's figure line, the rest come from the run's
own deck, post and command logs.

| bench | figure | ss_hot_hi | ff_cold_lo | ff_hot_lo | ss_hot_lo | ss_rbcs | ff_rwcs |
|---|---|---|---|---|---|---|---|
| trim | code500 (3.3 V, 27 C) | 29 | 2 | 2 | 29 | 2 | 29 |
| trim | code250 (3.3 V, 27 C) | 29 | 2 | 2 | 29 | 2 | 29 |
| trim | table500_diff | 0 | 0 | 0 | 0 | -1 (missed) | 0 |
| trim | table250_diff | 0 | 0 | 0 | 0 | 0 | 0 |
| trim | f500_err_pct (%) | -0.4113 | -0.32196 | -0.32196 | -0.4113 | -0.40287 | -0.3001 |
| trim | f250_err_pct (%) | -0.28469 | 0.12415 | 0.12415 | -0.28469 | 0.20166 | -0.3309 |
| trim | pick500_margin_pct (%) | 0.58044 | 0.76217 | 0.76217 | 0.58044 | 0.59652 | 0.80753 |
| trim | pick250_margin_pct (%) | 0.84058 | 1.1499 | 1.1499 | 0.84058 | 0.99534 | 0.74888 |
| osc | f500_khz (kHz, code 16) | 407.89 | 612.91 | 593.28 | 406.38 | 612.17 | 408.32 |
| osc | f250_khz (kHz, code 16) | 204.14 | 308.29 | 299.26 | 203.96 | 308.54 | 204.06 |
| osc | ratio_err_pct (%, code 16, stretch) | -0.094856 | -0.59483 (stretch missed) | -0.87421 (stretch missed) | -0.37771 | -0.79582 (stretch missed) | 0.047717 |
| osc | code500 | 29 | 2 | 2 | 29 | 3 | 29 |
| osc | code250 | 29 | 2 | 2 | 29 | 2 | 29 |
| osc | duty500_pct (%) | 50.05 | 50.094 | 50.106 | 50.073 | 50.102 | 50.033 |
| osc | duty250_pct (%) | 49.994 | 50.012 | 50.032 | 50.016 | 50.023 | 49.98 |
| osc | pp500_err_pct (%) | 0.15198 | -0.029125 | 0.55593 | 0.51808 | 0.094858 | 0.035711 |
| osc | pp250_err_pct (%) | 0.19784 | 0.085765 | 0.42821 | 0.33395 | 0.10968 | 0.15684 |
| osc | clk_swing_pct (%) | 101.08 | 101.31 | 101.14 | 101.36 | 101.48 | 100.84 |
| osc | td_h_ns (ns) | 9.88 | 9.625 | 11.93 | 12.78 | 10.795 | 8.72 |
| osc | td_l_ns (ns) | 10.22 | 9.4815 | 12.444 | 13.28 | 10.631 | 9.07 |
| osc | idd500_ua (uA, no row here) | 147.51 | 103.52 | 101.77 | 108.59 | 102.77 | 149.23 |
| osc | clk_rise_ns (ns) | 0.38684 | 0.25669 | 0.35934 | 0.46128 | 0.34395 | 0.28707 |
| osc | clk_fall_ns (ns) | 0.32554 | 0.22187 | 0.31263 | 0.38339 | 0.28071 | 0.25673 |
| osc | clkb_rise_ns (ns) | 0.38922 | 0.25539 | 0.34222 | 0.46609 | 0.35984 | 0.26667 |
| osc | clkb_fall_ns (ns) | 0.31152 | 0.21392 | 0.30403 | 0.37291 | 0.27026 | 0.25159 |
| spike | top500_mv (mV) | 3.09 | 3.2445 | 2.8492 | 3.313 | 4.3153 | 2.236 |
| spike | bottom500_mv (mV) | 2.2046 | 2.0654 | 1.8511 | 2.3309 | 2.7732 | 2.0245 |
| spike | top250_mv (mV) | 2.2607 | 1.603 | 1.3564 | 2.598 | 2.7698 | 1.8116 |
| spike | bottom250_mv (mV) | 1.399 | 1.44 | 1.5134 | 0.6013 | 0.78728 | 1.3362 |
| spike | casc500_margin_mv (mV) | 102.11 | 61.978 | 91.218 | 53.047 | 62.435 | 98.327 |
| spike | casc250_margin_mv (mV) | 103.25 | 62.642 | 90.299 | 52.477 | 63.778 | 98.999 |
| spike | dump_dn500_mv (mV) | -201.37 | 83.066 | 93.241 | -167.99 | 67.222 | -179.44 |
| spike | dump_dp500_mv (mV) | 186.84 | -122.34 | -120.09 | 139.58 | -113.31 | 183.69 |
| spike | dump_dn250_mv (mV) | -210.55 | 76.007 | 86.323 | -174.92 | 68.25 | -188.62 |
| spike | dump_dp250_mv (mV) | 194.33 | -116.63 | -114.75 | 145 | -115.7 | 191.28 |
| turns | top500_mv (mV, code 16) | 2.9037 | 3.4103 | 3.0323 | 3.1857 | 4.4222 | 2.0558 |
| turns | bottom500_mv (mV, code 16) | 2.0288 | 2.3048 | 2.0268 | 2.1286 | 3.0154 | 1.8771 |
| startup | t500_us (us) | 3.9746 | 3.8895 | 3.914 | 4.1331 | 3.9263 | 3.9052 |
| startup | t250_us (us) | 7.5393 | 7.3284 | 7.4426 | 7.6898 | 7.406 | 7.4762 |
| power_on | t500_us (us, code 16) | 4.7643 | 2.6385 | 3.6011 | 3.5656 | 3.4895 | no figures |
| power_on | t250_us (us, code 16) | 9.6936 | 5.5216 | 5.0262 | 6.0254 | 6.4039 | no figures |
| stab | pm_v2i_deg (deg) | 72.804 | 71.154 | 68.896 | 72.278 | 71.576 | 72.452 |
| stab | pm_fn_deg (deg) | 80.715 | 79.339 | 79.046 | 81.099 | 79.723 | 80.342 |
| stab | pm_fp_deg (deg) | 87.154 | 86.429 | 86.573 | 87.225 | 86.53 | 87.054 |
| drift | drift500_pct (%) | 1.7647 | 1.0639 | 2.0887 (stretch missed) | 2.1784 (stretch missed) | 1.0698 | 1.7386 |
| drift | drift250_pct (%) | 1.7274 | 1.1309 | 1.7722 | 1.8287 | 1.1535 | 1.7087 |
| drift | code500 | 29 | 2 | 2 | 29 | 3 | 29 |
| drift | code250 | 29 | 2 | 2 | 29 | 2 | 29 |
| mode | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| mode | step_range_mv (mV) | 7.4661 | 5.8623 | 6.7876 | 6.5958 | 8.2647 | 7.8984 |
| mode | step_trim_mv (mV) | 2.3127 | 1.3226 | 1.6379 | 0.77891 | 1.0385 | 1.7619 |
| stop_a | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_a | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_a | stop_wait (periods) | 0.50991 | 0.5118 | 0.51364 | 0.51191 | 0.51321 | 0.50848 |
| stop_b | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_b | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_b | stop_wait (periods) | 0.50787 | 0.50874 | 0.51069 | 0.50988 | 0.51016 | 0.50645 |
| stop_c | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_c | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_c | stop_wait (periods) | 0.50584 | 0.50569 | 0.50773 | 0.50785 | 0.50711 | 0.50441 |
| stop_d | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_d | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_d | stop_wait (periods) | 0.5038 | 0.50263 | 0.50477 | 0.50582 | 0.50405 | 0.50237 |
| stop_e | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_e | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_e | stop_wait (periods) | 0.0027735 | 0.0033996 | 0.0038871 | 0.0033091 | 0.0040438 | 0.0023451 |
| stop_f | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_f | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_f | stop_wait (periods) | 1.0014 | 0.99988 | 1.0005 | 1.0017 | 1.0003 | 1.0003 |
| stop_g | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_g | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_g | stop_wait (periods) | 0.99325 | 0.98765 | 0.9887 | 0.99355 | 0.98812 | 0.99212 |
| stop_p | runts | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_p | enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_p | stop_wait (periods) | 0.25664 | 0.25729 | 0.25917 | 0.25866 | 0.25874 | 0.25539 |
| stop_p | idd_stop_ua (uA) | 0.14719 | 0.07868 | 0.14895 | 0.1383 | 0.077836 | 0.16456 |
| stop_p | ramp_high | 0 | 0 | 0 | 0 | 0 | 0 |
| stop_p | idd_ramp_ua (uA) | 0.090483 | 0.0091328 | 0.057867 | 0.044859 | 0.0079293 | 0.068267 |
| supply | off_high | 0 | 0 | 0 | 0 | 0 | 0 |
| supply | off_idd_ua (uA) | 0.28429 | 0.041725 | 0.32377 | 0.10547 | 0.039891 | 0.4003 |
| supply | on_us (us) | 3.4669 | 2.4457 | 2.4334 | 3.6255 | 2.5283 | 3.3966 |
| supply | down_iddl_ua (uA) | 0.0010745 | 0.00071563 (not measured) | 0.0016508 | 0.00094346 (not measured) | 0.054079 | 0.0018041 |
| supply_fa | fall_runts | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_fa | fall_enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_fa | fall_wait (periods) | 0.54677 | 0.569 | 0.56875 | 0.54839 | 0.57042 | 0.54589 |
| supply_fa | fall_idd_ua (uA) | 0.75325 | 0.41306 | 0.72858 | 0.73948 | 0.41057 | 0.77714 |
| supply_fb | fall_runts | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_fb | fall_enq_mid | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_fb | fall_wait (periods) | 0.74796 | 0.74842 | 1.0609 | 0.7472 | 0.74861 | 1.0408 |
| supply_fb | fall_idd_ua (uA) | 0.75321 | 0.41341 | 0.72893 | 0.7399 | 0.4101 | 0.77713 |
| model | f500_err_pct (%) | -0.20004 | -0.21115 | -0.17828 | -0.26005 | -0.29649 | -0.12182 |
| model | f250_err_pct (%) | -0.13806 | -0.14291 | -0.17699 | -0.21837 | -0.22506 | -0.12905 |
| model | f500_whole_khz (kHz, code 16) | 407.89 | 612.91 | 593.28 | 406.38 | 612.17 | 408.32 |
| model | f250_whole_khz (kHz, code 16) | 204.14 | 308.29 | 299.26 | 203.96 | 308.54 | 204.06 |
| model | thd_db (dB, stretch) | -66.943 (stretch missed) | -62 (stretch missed) | -65.619 (stretch missed) | -63.674 (stretch missed) | -60.25 (stretch missed) | -72.276 (stretch missed) |
| model | thd_tri_db (dB, stretch) | -66.277 (stretch missed) | -61.101 (stretch missed) | -64.841 (stretch missed) | -62.791 (stretch missed) | -59.513 (stretch missed) | -71.223 (stretch missed) |
| model | thd_gap_db (dB) | 0.94471 | 0.89887 | 0.83952 | 1.0075 | 1.881 | 1.2893 |

## What misses there

Four runs failed (`make crossings` ends "crossings failed: power_on.ff_rwcs supply.ff_cold_lo
supply.ss_hot_lo trim.ss_rbcs"): one project row is missed, and power_on_500, power_on_250 (ff_rwcs) and
supply_down_supply (two crossings) are not measured. Four stretch rows are missed.

- **trim_table_500 at ss_rbcs: -1.** At 3.3 V and 27 C with slow devices and low passives the search picks
  code 2 at 500 kHz (error -0.403%, trim_500 met; the better of codes 1 and 3 errs by 0.999%), and the
  table holds 3. osc's shipped-code figures, spike, startup and drift at ss_rbcs ran at code 3, the table's
  code. The 250 kHz code, 2, agrees with the table.
- **power_on at ff_rwcs: no figures**; power_on_500 and power_on_250 not measured. The post script stopped
  with 'startup: 4 whole periods after 9e-06 s, need 5'. The run's power_on250.dat shows why: at code 16
  with high passives the 250 kHz clock runs at 204 kHz (4.90 us), CLK rose after VDD's 90% point (9 us)
  at 13.10, 18.01, 22.91, 27.81 and 32.71 us, and the record ends at 37 us: four whole periods. At
  ss_hot_hi, the same period, the first rise came at 9.18 us and five fit. The 250 kHz record is too short
  at that phase; the circuit started, and the 500 kHz run of the same deck held five periods.
- **supply_down_supply at ff_cold_lo and ss_hot_lo: not measured.** The figure is printed, VDDL current
  with VDD at 0 of 0.00071563 and 0.00094346 uA, but signoff did not judge it: over 1000 times under the
  1 uA limit, it "seems not to be printed in uA" (its line names `as_printed = ["down_iddl_ua"]` on the
  bench). The bench is as aldtri.toml defines it; at the other four crossings the figure is 0.0011 to
  0.054 uA and the row is met.
- **range_ratio (stretch): -0.595% (ff_cold_lo), -0.874% (ff_hot_lo), -0.796% (ss_rbcs)** against +-0.5%,
  at code 16: the three crossings with low passives, where the clock is fastest (f500 612.9, 593.3 and
  612.2 kHz).
- **drift_500_stretch: 2.089% (ff_hot_lo) and 2.178% (ss_hot_lo)** against 2%, both at 2.7 V and 105 C;
  drift_500 and drift_250 (4%) are met everywhere.
- **thd and thd_tri (stretch): -72.3 to -60.2 dB and -71.2 to -59.5 dB** against -80 dB, worst at ss_rbcs,
  as at the three corners; thd_agree is met (gap at most 1.88 dB).

Every other row is met at every crossing: duty 49.98-50.11%, triangle -0.03 to +0.56%, spikes at most
4.32 mV (turns 4.42 mV, ss_rbcs), cascode margins at least 52.5 mV, dumps within 0.211 V, delays at most
13.28 ns (ss_hot_lo), clock edges at most 0.47 ns, swing at least 100.8%, f at code 16 406-613 kHz and
204-309 kHz, start-up at most 7.69 us, power-on at most 9.69 us where measured, phase margins at least
68.9 degrees, mode without runts and with steps of at most 8.26 mV, every stop deck without runts or ENQ
between its rails and stopped within 1.002 periods, stop and power-up current at most 0.165 uA, the supply
order's currents at most 0.78 uA, its start at most 3.63 us and its VDDL-fall waits at most 1.061 periods
(supply_fb at ff_hot_lo, against 1.1), the model within 0.30% of the whole circuit, and the trim search
within 0.41% at a pick margin of at least 0.58%.
