# aldtri at the crossings

Before the corners count as closed, the whole circuit runs once at the crossings the specification's
ranges allow, outside CI: `make crossings` runs every whole-circuit bench but trim (osc, spike, startup,
stab, drift, mode) at each corner of benches/crossings.toml, with the rows of that file. Trim stays out,
since its rows are taken at 3.3 V and 27 C; drift runs at each crossing's own point against its reference
(3.3 V, 27 C, the same devices and passives), not over its grid.

| crossing | devices | VDD | temperature | rppd, cmim |
|---|---|---|---|---|
| ss_hot_hi | ss | 3.6 V | 105 C | wcs (high) |
| ff_cold_lo | ff | 2.7 V | -40 C | bcs (low) |
| ff_hot_lo | ff | 2.7 V | 105 C | bcs |
| ss_hot_lo | ss | 2.7 V | 105 C | wcs |
| ss_rbcs | ss | 2.7 V | -40 C | bcs: slow devices, low passives |
| ff_rwcs | ff | 3.6 V | 105 C | wcs: fast devices, high passives |

## Figures

All from the **schematic** (xschem netlists, the kit's junction areas, 20 fF of estimated wire on the nets
between blocks), from `make crossings` run as two halves side by side (`make crossings CROSSINGS="ff_hot_lo
ss_hot_lo ss_hot_hi"` and `make crossings CROSSINGS="ss_rbcs ff_rwcs ff_cold_lo"`) on the core of commit
5a51b9b (mirrors re-sized for 2.7 V and 105 C, and the range bank's hold lowered as it opens). The osc, spike,
startup, stab and drift runs of ff_hot_lo started before that commit's one added capacitor (CK, from CHD to
the held bank) was in the netlist; CK only acts when RANGE_Q changes, which none of those benches does.
Each bench prints its code: at the time of this run osc, spike and startup took it from a code-16 run at the
crossing's own supply and temperature (benches/pretrim.ctl, since replaced by benches/trimsearch.ctl), drift at 3.3 V and 27 C, mode runs at code 16; the function rows and
ratio_err_pct are at code 16. The table is printed from the runs' logs by doc/crossings_table.py.

| bench | figure | ss_hot_hi | ff_cold_lo | ff_hot_lo | ss_hot_lo | ss_rbcs | ff_rwcs |
|---|---|---|---|---|---|---|---|
| osc | f500_khz (kHz, code 16) | 405.91 | 612.53 | 592 | 403.65 | 611.18 | 406.5 |
| osc | f250_khz (kHz, code 16) | 202.16 | 306.39 | 298.9 | 201.81 | 306.56 | 202.07 |
| osc | duty500_pct (%) | 50.011 | 50.035 | 50.053 | 50.029 | 50.044 | 49.994 |
| osc | duty250_pct (%) | 49.974 | 49.982 | 50.006 | 49.993 | 49.994 | 49.96 |
| osc | pp500_err_pct (%) | 0.47669 | 0.23063 | 1.0047 | 1.0368 | 0.43783 | 0.31156 |
| osc | pp250_err_pct (%) | 0.40438 | 0.26132 | 0.71094 | 0.65526 | 0.34007 | 0.34003 |
| osc | td_h_ns (ns) | 11.237 | 11.07 | 13.863 | 14.929 | 12.65 | 9.98 |
| osc | td_l_ns (ns) | 12.201 | 11.037 | 14.959 | 16.373 (missed) | 12.935 | 10.67 |
| osc | clk_swing_pct (%) | 101.08 | 101.33 | 101.17 | 101.36 | 101.49 | 100.88 |
| osc | ratio_err_pct (%, stretch) | 0.39432 | -0.040797 | -0.97079 (stretch missed) | 0.010468 | -0.3158 | 0.58497 (stretch missed) |
| osc | code500 | 31 | 2 | 4 | 31 | 2 | 31 |
| osc | code250 | 31 | 2 | 3 | 31 | 2 | 31 |
| spike | top500_mv (mV) | 2.3832 | 2.4939 | 2.2348 | 2.5112 | 3.2526 | 1.7869 |
| spike | bottom500_mv (mV) | 2.1102 | 2.0658 | 1.7558 | 2.0825 | 2.5644 | 1.9783 |
| spike | top250_mv (mV) | 2.5557 | 1.8594 | 1.7215 | 3.0806 | 3.1426 | 1.997 |
| spike | bottom250_mv (mV) | 2.3161 | 2.2879 | 2.388 | 1.3316 | 1.4817 | 2.1788 |
| spike | casc500_margin_mv (mV) | 105.83 | 65.31 | 97.037 | 62.344 | 66.744 | 103.11 |
| spike | casc250_margin_mv (mV) | 106.87 | 65.929 | 98.77 | 63.197 | 67.363 | 104.13 |
| spike | dump_dn500_mv (mV) | -207.48 | 124.01 | 108.91 | -156.83 | 124.25 | -203.07 |
| spike | dump_dp500_mv (mV) | 204.54 | -130.62 | -113.17 | 151.86 | -131.16 | 204.8 |
| spike | dump_dn250_mv (mV) | -216.32 | 117.27 | 110.28 | -163.45 | 117.52 | -211.9 |
| spike | dump_dp250_mv (mV) | 213.48 | -123.78 | -114.44 | 158.52 | -124.36 | 213.79 |
| startup | t500_us (us) | 3.92 | 3.9169 | 3.8416 | 4.0693 | no figures | 3.8614 |
| startup | t250_us (us) | 7.433 | 7.3913 | 7.3645 | 7.5742 | no figures | 7.3822 |
| stab | pm_v2i_deg (deg) | 73.004 | 71.374 | 69.13 | 72.465 | 71.791 | 72.658 |
| stab | pm_fn_deg (deg) | 80.724 | 79.362 | 79.068 | 81.128 | 79.729 | 80.367 |
| stab | pm_fp_deg (deg) | 86.911 | 86.066 | 86.25 | 86.99 | 86.189 | 86.822 |
| drift | drift500_pct (%) | 1.7851 | 0.99532 | 2.2846 (stretch missed) | 2.3935 (stretch missed) | 0.95632 | 1.7623 |
| drift | drift250_pct (%) | 1.7511 | 1.1156 | 1.8749 | 1.949 | 1.1086 | 1.7346 |
| mode | runts | no figures | 1 (missed) | 1 (missed) | 1 (missed) | 1 (missed) | no figures |
| mode | step_range_mv (mV) | no figures | 5.2304 | 5.9966 | 5.5442 | 6.9813 | no figures |
| mode | step_trim_mv (mV) | no figures | 2.1887 | 1.4525 | 1.1103 | 1.3923 | no figures |

## What misses there

- **mode_runts**: 1 at every crossing where the mode bench ran, as at the three corners: the EN stop
  (doc/notes/mode-en-runt.md, on signoff/pending; the synchronised stop is being built on another branch).
- **mode at ss_hot_hi and ff_rwcs: not measured.** The bench's first run ends at 41.5 us and looks for the
  first CLK rise after 40 us; with high passives at code 16 the clock runs at about 405 kHz and no rise
  falls in those 1.5 us (ngspice: 'meas tclk ... out of interval', then 'Wrong format in line alterparam
  ten_off='), so the run gives no figure and its three rows fail. A bench matter: benches/mode.sp is being
  rewritten on another branch.
- **startup at ss_rbcs: not measured.** The 250 kHz run stopped with 'Timestep too small ... trouble with
  node xdut.xlad.th0' at 9.44 us, the ladder's tap named in doc/notes/benches-timestep.md; both startup rows
  there fail.
- **delay_bottom_500 at ss_hot_lo: 16.37 ns** against the project's 15 ns row (TRI through VL to PHB
  through VDD/2: comp_p, latch and PHB driver at slow devices, 2.7 V and 105 C). Not from this branch: a
  scratch run of the same point with the core before this branch's change read 16.31 ns. delay_top_500
  there reads 14.93 ns. The triangle and duty rows there are met (1.04%, 50.03%), so the overrun stays in
  the budget; comp_p and the latch are outside this branch.
- **range_ratio (stretch)**: -0.97% at ff_hot_lo and +0.58% at ff_rwcs. The delay term 2 (td_H + td_L) of
  the period does not scale with R5 C: with low passives and 2.7 V at 105 C (14-15 ns a threshold) it is a
  larger share of the 500 kHz period, with high passives and fast devices a smaller one than the bank's
  extra unit stands for. The wider cascodes of this branch also moved the ratio at tt from -0.09% to -0.33%
  (the osc bench's deck at tt, code 16, run once more in a scratch copy with the core as it was before this
branch: f500 498.38 and 495.99 kHz, f250 249.43 and 248.83 kHz, before and after): the larger NP and NN swing
  more charge into TRI at each turn, a fixed time per half period.
- **drift_500_stretch**: 2.28% (ff_hot_lo) and 2.39% (ss_hot_lo) against the 2% stretch row; the 4% rows
  are met everywhere (worst 2.39%).

Every other row is met at every crossing: duty 49.96-50.05%, triangle within 1.04%, spikes 1.3-3.3 mV,
cascode margins 62-107 mV, dumps within 0.22 V, start-up 3.8-7.6 us, phase margins 69-87 degrees, and the
range step 5.2-7.0 mV where the mode bench ran.
