* Test input of tests/test_meas.py: the header signoff would write at 3.3 V and 27 C, without the kit
.temp 27
.param vdd=3.3
