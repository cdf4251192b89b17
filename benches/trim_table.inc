* shipped trim codes, kept as a tester's trim table keeps them: for each process and passives, the code that
* the trim search (benches/trimsearch.ctl) picks at 3.3 V and 27 C. The trim bench searches at every run
* and fails rows trim_table_500 and trim_table_250 when it picks another code; every other bench that runs
* at the shipped code takes it from here (design review F21). A process and passives not in the table give
* -1, and benches/shipped.ctl stops the deck.
*
* process    rppd  cmim  500 kHz  250 kHz   where
* tt         typ   typ   16       16        tt
* ss         wcs   wcs   29       29        slow_cold; crossings ss_hot_hi, ss_hot_lo
* ff         bcs   bcs   2        2         fast_hot; crossings ff_cold_lo, ff_hot_lo
* ss         bcs   bcs   2        2         crossing ss_rbcs
* ff         wcs   wcs   29       29        crossing ff_rwcs
*
* the process by the kit's hv NMOS mobility factor of its corner library (cornerMOShv.lib), the passives
* by rppd's sheet resistance (cornerRES.lib) and cmim's area capacitance (cornerCAP.lib)
.param tbl_tt = {abs(sg13g2_hv_nmos_mueo - 1.0780) < 1e-3}
.param tbl_ss = {abs(sg13g2_hv_nmos_mueo - 1.1670) < 1e-3}
.param tbl_ff = {abs(sg13g2_hv_nmos_mueo - 0.9662) < 1e-3}
.param tbl_typ = {(abs(rsh_rppd - 260) < 0.5) * (abs(cap_carea - 1.5e-15) < 1e-18)}
.param tbl_wcs = {(abs(rsh_rppd - 286) < 0.5) * (abs(cap_carea - 1.65e-15) < 1e-18)}
.param tbl_bcs = {(abs(rsh_rppd - 234) < 0.5) * (abs(cap_carea - 1.35e-15) < 1e-18)}
.param ship500 = {-1 + tbl_tt*tbl_typ*(16 + 1) + tbl_ss*tbl_wcs*(29 + 1) + tbl_ff*tbl_bcs*(2 + 1)
+ + tbl_ss*tbl_bcs*(2 + 1) + tbl_ff*tbl_wcs*(29 + 1)}
.param ship250 = {-1 + tbl_tt*tbl_typ*(16 + 1) + tbl_ss*tbl_wcs*(29 + 1) + tbl_ff*tbl_bcs*(2 + 1)
+ + tbl_ss*tbl_bcs*(2 + 1) + tbl_ff*tbl_wcs*(29 + 1)}
* read by benches/shipped.ctl as @vship500[dc] and @vship250[dc]; not connected to the circuit
VSHIP500 ship500 0 {ship500}
VSHIP250 ship250 0 {ship250}
