* Test input of tests/test_meas.py: the header signoff would write, without the kit
.param vdd=3.3
