* Test input of tests/test_meas.py, not a circuit: an ideal clock in place of the aldtri top, so that the
* trim search (benches/trimsearch.ctl, benches/trim.sp) runs without the circuit. Its period follows the code
* on the TRIM pins as the search's model does: T = k (fa r^-c + fb), r = 1.0142, fa = 1.92 us x r^19.3,
* fb = 80 ns, k = 1 with RANGE high and 2.06 with RANGE low. At 500 kHz the solve gives 19.3 and the search
* picks 19 (-0.405%); at 250 kHz it gives 21.49 and picks 21 (-0.653%, against +0.699% at 22).
.param fa={1.92e-6*pow(1.0142, 19.3)} fb=80n
.subckt aldtri VDD VSS EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK CLKB TRI
Bcode c VSS V = 16*u(v(TRIM4)-1.65) + 8*u(v(TRIM3)-1.65) + 4*u(v(TRIM2)-1.65) + 2*u(v(TRIM1)-1.65) + u(v(TRIM0)-1.65)
Brange k VSS V = 2.06 - 1.06*u(v(RANGE)-1.65)
* phase: dv/dt = 1/T
Bphase ph VSS I = -1/(v(k)*(fa*pow(1.0142, -v(c)) + fb))
Cp ph VSS 1
Rp ph VSS 1e15
Bclk CLK VSS V = 1.65*(1 + tanh(40*sin(6.283185*v(ph))))
Bclkb CLKB VSS V = 1.65*(1 - tanh(40*sin(6.283185*v(ph))))
RT TRI VSS 1k
.ends
