# supply order: EN's shifter holds its state while VDDL is absent

**What failed.** Design review F15 and F22, on the IP (spice/aldtri_ip.spice) with EN behind an ls_up.
With VDDL never up, EN's level rested on parasitic balance: low in the review's 45 runs (VDD ramps of 0.1,
1 and 30 us; tt, slow_cold, fast_hot; four mismatch samples each), by no design. With VDDL falling while
the oscillator runs, EN holds high and the IP runs on with its controller unpowered. A scratch deck of
ls_up alone (schematic; VDD up, IN high, then VDDL and IN falling together over 1 us from 3.3 us) kept
OUT at VDD to the end of its 9 us record at tt, ss -40 C 2.7 V and ff 105 C 3.6 V.

**Cause.** With VDDL absent every device gated from the 1.2 V side is off: both pull-downs of the
cross-coupled pair are off, and the pair is a latch with no input. A fix with no static current cannot
sense VDDL with a ratioed path; a PMOS gated by VDDL from VDD conducts in both states, an NMOS gated by
VDDL only turns off. What can read VDDL without a static path is a current that MN1 (gated by IN, so by
VDDL) must sink only while the oscillator runs.

**Fix.** EN gets its own shifter, ls_en (xschem/ls_en.sch; the other six inputs keep ls_up), wired in
aldtri_ip with CLK as its refresh input REF:
- power-up: CPX (55 fF cmim) from x to VDD and CPY from y to VSS make a VDD ramp lift x and hold y, so the
  pair starts toward OUT low; MK (1/0.45, y pulled low by x high, one side only) then holds that state
  with no input. MK is off whenever x is low, so MN1 never fights it.
- while running: MW (a 0.3/10 PMOS, gate from an inverter on REF) pulls x up for the whole of each
  discharge phase, CLK high, which is when the latch's ENQ flop is open. With VDDL up and EN high, MN1
  holds x low against MW's 1.6 to 4.3 uA and OUT does not move; with VDDL gone, x rises, MK pulls y down,
  the pair flips in tens of ns, and ENQ takes EN low at the next charge start: the ordinary synchronised
  stop, with CLK low and a whole last pulse.

A short pulse at CLK's rise (the first plan) costs only a charge per period, but reads VDDL only at the
top turn: a VDDL fall just after it waits a whole period for the next pulse and half a period more for
the flop, up to 1.5 periods. Covering the whole discharge phase bounds the stop at one period after x is
released (plus the time from VDDL's half level to MN1's letting go, about 0.16 us at fast_hot in a 1 us
fall), at the price of MW's current in each discharge phase while the IP runs with EN high: the ls bench
reads 1.6 to 4.3 uA with REF high, so about 1 to 2 uA on average (against 123 uA of supply current). Stopped
(CLK low) or with VDDL absent, nothing conducts: the shifter is at leakage.

**Figures** (schematic leaves, the core extracted; signoff sim on a copy of signoff/aldtri.toml with the
supply benches and rows added, code 16, 500 kHz, one run each):

| run | tt | slow_cold | fast_hot |
|---|---|---|---|
| supply: off_high (samples above 10% of VDD before EN_L, ramps of 0.1, 1, 30 us) | 0 | 0 | 0 |
| supply: off_idd_ua (VDDL absent, last 1 us) | 0.066 | 0.036 | 0.352 |
| supply: on_us (EN_L to CLK's first fall, VDDL up after VDD) | 2.90 | 3.66 | 2.34 |
| supply: down_iddl_ua (VDD fallen, VDDL up, VDDL current, last 0.4 us) | 0.0009 | 0.057 | 0.0018 |
| supply_fa: fall_wait, periods (100 ns before the top turn; mid discharge) | 0.556 | 0.549 | 0.567 |
| supply_fb: fall_wait, periods (100 ns before the bottom turn; mid charge) | 0.747 | 0.747 | 1.061 |
| supply_fa / fb: fall_runts, fall_enq_mid | 0, 0 | 0, 0 | 0, 0 |
| supply_fa / fb: fall_idd_ua (1.5 to 2 us after the stop) | 0.504 | 0.372 | 0.705 |

fast_hot's 1.061 is the fall 100 ns before the bottom turn: x lets go 0.16 us after VDDL's half level,
after the bottom turn, so EN falls early in the next discharge phase and the stop comes a period later.
That is the design's worst phase; its bound is 1 period plus that lag, about 1.1 periods at fast_hot's
594 kHz (code 16) with a 1 us fall, so the 1.1-period row holds there with little margin, and a slower
VDDL fall lengthens the lag in proportion. Mismatch at tt, 4 samples (signoff sim --samples 4):
supply off_high 0 and off_idd_ua 0.067 to 0.069; supply_fa fall_wait 0.554 to 0.559; supply_fb fall_wait
0.748 to 0.758; no runt and no mid-rail ENQ; fall_idd_ua 0.510 to 0.529.

**Time.** One thread a run, the kit's load included, on a shared machine: supply 141 to 144 s; supply_fa
159 s (fast_hot) to 192 s (slow_cold); supply_fb 195 s (fast_hot) to 216 s (slow_cold). The fall decks
are over the 150 s aimed at: four falls from rest each need the first turns and more than a period of
quiet after the stop, about 7 us a run at 11 s a microsecond, so they are two decks that run side by
side. The fall rows' mismatch samples add 8 runs of about 200 s; the flip is a ratio of 20 or more
between MN1 and MW, and mismatch moved fall_wait by under 0.011 period.

ls_en on the ls bench (its own rows, loaded by the latch's open EN gate and 20 fF): rise 1.9 to 3.8 ns,
fall 9.1 to 10.9 ns, OUT within 1e-5 % of its rails, 0.09 to 0.82 nA in either state with REF low, OUT
moved by at most 0.01% of VDD while REF is high, 1.6 to 4.3 uA from VDD while REF is high (tt, slow_cold,
fast_hot; both supply pairs). ls_up's and ls_down's figures are unchanged.
