* Test input of tests/test_meas.py, not a circuit: an ideal clock in place of the aldtri top, so that
* benches/meas/trim.py's code search runs without the circuit. Its frequency follows the deck's trim
* parameters: f = nominal x 0.95 (500 kHz) or x 1.03 (250 kHz) x 1.0142^(code - 15.5); the search
* then picks code 19 (-0.19%) and code 13 (-0.57%).
.param fake_code={16*tb4+8*tb3+4*tb2+2*tb1+tb0}
.param fake_f={rng*500e3*0.95*pow(1.0142,fake_code-15.5)+(1-rng)*250e3*1.03*pow(1.0142,fake_code-15.5)}
.subckt aldtri VDD VSS EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK CLKB TRI
VC ci VSS PULSE(0 {vdd} 0.3u 2n 2n {0.5/fake_f} {1/fake_f})
RC ci CLK 100
VB cbi VSS PULSE({vdd} 0 0.3u 2n 2n {0.5/fake_f} {1/fake_f})
RB cbi CLKB 100
RT TRI VSS 1k
.ends
