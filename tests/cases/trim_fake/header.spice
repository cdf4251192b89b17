* Test input of tests/test_meas.py: the header signoff would write at 3.3 V and 27 C, without the kit, and
* a tight reltol, so that the stand-in's phase integrates to well under the tests' 0.02% in one period
.temp 27
.param vdd=3.3
.option reltol=1e-6
* the kit's corner parameters that the trim table reads (benches/trim_table.inc), at tt, res_typ, cap_typ
.param sg13g2_hv_nmos_mueo=1.0780 rsh_rppd=260.0 cap_carea=1.5e-15
