"""Generates the waveform files in tests/cases/ that tests/test_meas.py reads: python3 tests/cases/make_cases.py

Every signal is piecewise linear and each file samples it at all of its corners plus a coarse grid,
so that linear interpolation between rows is exact and each figure has a known answer (given beside
each case, and typed into the tests). Files are written as ngspice 45 wrdata writes them with
wr_singlescale, wr_vecnames and numdgt=9: a header of names, the scale first, then rows of %.9e.
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 3.3
VL, VH = VDD / 4, 3 * VDD / 4
EDGE_STEP = 2e-9   # a turn's switch-charge step lands over 2 ns


def write_wrdata(path, names, t, cols):
    """Write columns as wrdata does: 'time' first, then each name listed (here 'time' again)."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    it = iter(cols)
    data = [t] + [t if n == "time" else next(it) for n in names]
    with open(path, "w") as f:
        f.write("".join((" " + n).ljust(17) for n in ["time"] + names) + "\n")
        for i in range(len(t)):
            f.write("".join(f"{c[i]:.9e}".rjust(16).ljust(17) for c in data) + "\n")


def sample(t_end, dt, *pwls):
    """Times: a grid of step dt over [0, t_end] and every corner of the PWL signals, on a 0.1 ps grid so
    that no two rows print alike in 10 digits; then each signal at those times."""
    t = np.unique(np.round(np.concatenate([np.arange(0, t_end, dt), [t_end]] + [k[0] for k in pwls]), 13))
    t = t[(t >= 0) & (t <= t_end)]
    return t, [np.interp(t, k[0], k[1]) for k in pwls]


def pwl(points):
    p = np.array(points, dtype=float)
    return p[:, 0], p[:, 1]


def walk(t_end, v0, rising, slope, turn_mods=None, events=None, lo=VL, hi=VH):
    """A triangle from (0, v0) ramping at +-slope (V/s) between lo and hi, until t_end. turn_mods:
    {turn index: (step V, slope factor after the turn)}; events: [(time, step V, slope factor)] mid-ramp.
    Returns the TRI corners and the turn times with whether each is a top."""
    turn_mods, events = turn_mods or {}, sorted(events or [])
    t, v, knots, turns = 0.0, v0, [(0.0, v0)], []
    while t < t_end:
        s = slope if rising else -slope
        t_hit = t + ((hi if rising else lo) - v) / s
        ev = [e for e in events if t < e[0] < t_hit]
        if ev:
            te, d, fac = ev[0]
            events.remove(ev[0])
            t, v = te, v + s * (te - t)
            knots.append((t, v))
            slope *= fac
            s = slope if rising else -slope
            t, v = t + EDGE_STEP, v + d + s * EDGE_STEP
            knots.append((t, v))
            continue
        t, v = t_hit, (hi if rising else lo)
        knots.append((t, v))
        turns.append((t, rising))
        d, fac = turn_mods.get(len(turns) - 1, (0.0, 1.0))
        slope *= fac
        rising = not rising
        s = slope if rising else -slope
        t, v = t + EDGE_STEP, v + d + s * EDGE_STEP
        knots.append((t, v))
    return pwl(knots), turns


def square(turns, lo, hi, edge, high_at_top=True):
    """A signal high from each top turn to the next bottom turn (PHB, CLK), edges centred on the turns."""
    pts = []
    for t, top in turns:
        a, b = (lo, hi) if top == high_at_top else (hi, lo)
        if not pts:
            pts.append((0.0, a))
        pts += [(t - edge / 2, a), (t + edge / 2, b)]
    return pwl(pts)


def osc(name, f, duty, ov_pct, clk_lohi, clkb_lohi, first_ov_pct):
    """Triangle of pp = VDD/2 (1 + ov%) with discharge (CLK high) a share `duty` of the period; the
    first two turns overrun by first_ov_pct instead, outside the last 4 periods."""
    T = 1 / f
    ext = ov_pct / 100 * VDD / 4
    lo, hi = VL - ext, VH + ext
    up = (hi - lo) / ((1 - duty) * T)
    dn = (hi - lo) / (duty * T)
    big = first_ov_pct / 100 * VDD / 4
    pts, turns = [(0.0, lo - big)], []
    t, rising = 0.0, True
    for k in range(16):
        if rising:
            t += (1 - duty) * T
            v = (hi + big) if k < 2 else hi
        else:
            t += duty * T
            v = (lo - big) if k < 2 else lo
        pts.append((t, v))
        turns.append((t, rising))
        rising = not rising
    tri = pwl(pts)
    t_end = turns[-1][0] + 0.2 * T
    clk = square(turns, *clk_lohi, 5e-9)
    clkb = square(turns, *clkb_lohi, 5e-9, high_at_top=False)
    phb = square(turns, 0.0, VDD, 1e-9)
    t, cols = sample(t_end, 50e-9, tri, clk, clkb, phb)
    write_wrdata(os.path.join(HERE, "osc", name), ["time", "v(tri)", "v(clk)", "v(clkb)", "v(phb)"], t, cols)


def spike_case(name, f, steps):
    """Turns at every half period, the first a top; steps[k] (V) lands at turn k."""
    T = 1 / f
    slope = (VH - VL) / (T / 2)
    tri, turns = walk(len(steps) * T / 2 + 0.1 * T, (VL + VH) / 2, True, slope,
                      turn_mods={k: (d, 1.0) for k, d in enumerate(steps)})
    t_end = turns[len(steps) - 1][0] + 0.3 * T
    t, cols = sample(t_end, 50e-9, tri, square(turns[:len(steps)], 0.0, VDD, 1e-9))
    write_wrdata(os.path.join(HERE, "spike", name), ["time", "v(tri)", "v(phb)"], t, cols)


def startup_case(name, t_first, periods_us):
    """EN rises at 1 us (5 ns edge, crossing VDD/2 at 1.0025 us); CLK (50% duty, 5 ns edges) rises
    t_first after that crossing, then runs the periods given."""
    ten = 1.0025e-6
    en = pwl([(0, 0), (1e-6, 0), (1.005e-6, VDD)])
    r = ten + t_first + np.concatenate([[0], np.cumsum(periods_us) * 1e-6])
    pts = [(0.0, 0.0)]
    for a, p in zip(r[:-1], periods_us):
        b = a + p * 1e-6 / 2
        pts += [(a - 2.5e-9, 0), (a + 2.5e-9, VDD), (b - 2.5e-9, VDD), (b + 2.5e-9, 0)]
    pts += [(r[-1] - 2.5e-9, 0), (r[-1] + 2.5e-9, VDD)]
    t, cols = sample(r[-1] + 0.5e-6, 100e-9, en, pwl(pts))
    write_wrdata(os.path.join(HERE, "startup", name), ["time", "v(en)", "v(clk)"], t, cols)


def mode_case():
    """500 kHz, then a range change (marked at te_range, applied at the next bottom turn with a 20 mV
    step, slopes halved); a trim change mid-ramp at te_trim (+3% slope, 4 mV step); EN toggled mid-ramp
    at te_en (-7 mV step); one 150 ns CLK high runt in a low phase; PHB named v(xdut.phb) as
    benches/osc.sp writes it. Event times go to run_log.txt."""
    slope = (VH - VL) / 1e-6
    # turns: 0 top at 0.5 us (start mid-ramp), 1 bottom, 2 top, 3 bottom, 4 top, 5 bottom at 5.5 us (range
    # applied), then 250 kHz turns near 7.48, 9.48, 11.48, 13.48 and 15.44 us (trim), 17.39, 19.33, 21.27 us
    te_trim, te_en = 14.5e-6, 20.3e-6
    tri, turns = walk(30e-6, (VL + VH) / 2, True, slope, turn_mods={5: (0.020, 0.5)},
                      events=[(te_trim, 0.004, 1.03), (te_en, -0.007, 1.0)])
    te_range = turns[4][0] + 0.4 * (turns[5][0] - turns[4][0])
    clk = square(turns, 0.0, VDD, 5e-9)
    # the runt: CLK high for 150 ns in the middle of the charge phase after turn 7 (a bottom turn)
    mid = (turns[7][0] + turns[8][0]) / 2
    ct, cv = clk
    ins = [(mid - 75e-9 - 2.5e-9, 0), (mid - 75e-9 + 2.5e-9, VDD), (mid + 75e-9 - 2.5e-9, VDD), (mid + 75e-9 + 2.5e-9, 0)]
    pts = sorted(list(zip(ct, cv)) + ins)
    phb = square(turns, 0.0, VDD, 1e-9)
    t, cols = sample(turns[-1][0] + 0.2e-6, 50e-9, tri, pwl(pts), phb)
    write_wrdata(os.path.join(HERE, "mode", "mode.dat"), ["time", "v(tri)", "v(clk)", "v(xdut.phb)"], t, cols)
    # run_log.txt: the tests copy it to run.log, a name the project's .gitignore leaves out
    with open(os.path.join(HERE, "mode", "run_log.txt"), "w") as f:
        f.write("ngspice output as the mode deck would echo it\n")
        for n, te in (("range", te_range), ("trim", te_trim), ("en", te_en)):
            f.write(f"mode_event {n} {te:.9e}\n")


def clock_pwl(edges, t_end, edge=2e-9):
    """CLK from 0, toggling at each time in `edges` (first a rise), each edge centred there."""
    pts, level = [(0.0, 0.0)], 0.0
    for t in edges:
        new = VDD - level
        pts += [(t - edge / 2, level), (t + edge / 2, new)]
        level = new
    pts.append((t_end, level))
    return pwl(pts)


def level_pwl(changes, t_end, start=0.0, edge=2e-9):
    """A level from `start`, moving to v at each (t, v) with a linear edge starting at t."""
    pts, level = [(0.0, start)], start
    for t, v in changes:
        pts += [(t, level), (t + edge, v)]
        level = v
    pts.append((t_end, level))
    return pwl(pts)


def stop_case():
    """Files of a stop deck's run folder, 500 kHz (half period 1 us), EN rising at 0.1 us:
    find.dat: whole CLK pulses 1.0, 1.2, 1.0, 1.0 us: half period 1.0 us (the median; the mean is 1.05).
    stop_1late.dat: EN falls through VDD/2 at 2.1 us, after the bottom turn at 2 us; a CLK high pulse of
      0.5 us (3.0 to 3.5 us, a runt); ENQ falls through VDD/2 at 4.004 us, after CLK: wait 0.952 periods.
    stop_2early.dat: EN at 1.5 us; ENQ falls at 1.990 us, CLK at 2.0 us, last: wait 0.25 periods.
    toggle.dat: EN low 1.5 to 3.5 us; ENQ dips to VDD/2 from 3.0 to 3.2 us (5 samples mid-rail).
    idle.dat: EN at 1.5 us, ENQ at 2.004 us (wait 0.252); supply 100 uA, then 0.5 uA from 3 us to the end.
    ramp.dat: VDD from 0 over 10 us, EN low; ENQ at 0.5 V from 5.0 to 5.1 us (3 samples above 10% of
      VDD, and 3 more mid-rail); supply 5 uA, then 0.03 uA over the last 2 us.
    ramp_fast.dat: VDD from 0 over 1 us; CLK at 0.4 V from 1.5 to 1.55 us (2 samples above 10% of VDD,
      not ENQ's: none mid-rail).
    Answers: runts 1, enq_mid 8, stop_wait 0.952, idd_stop_ua 0.5, ramp_high 5, idd_ramp_ua 0.03,
    half_us 1.0."""
    d = os.path.join(HERE, "stop")
    names = ["v(clk)", "v(xdut.enq)", "v(en)"]
    en_on = level_pwl([(0.0975e-6, VDD)], 30e-6, edge=5e-9)

    def write(name, t_end, clk, enq, en, extra=(), dt=50e-9):
        t, cols = sample(t_end, dt, clk, enq, en, *[e[1] for e in extra])
        write_wrdata(os.path.join(d, name), names + [e[0] for e in extra], t, cols)

    enq_up = [(0.099e-6, VDD)]
    write("find.dat", 5.5e-6, clock_pwl([1.0e-6, 2.0e-6, 3.2e-6, 4.2e-6, 5.2e-6], 5.5e-6),
          level_pwl(enq_up, 5.5e-6), en_on)
    write("stop_1late.dat", 6.5e-6, clock_pwl([1.0e-6, 2.0e-6, 3.0e-6, 3.5e-6], 6.5e-6),
          level_pwl(enq_up + [(4.002e-6, 0.0)], 6.5e-6, edge=4e-9),
          level_pwl([(0.0975e-6, VDD), (2.0975e-6, 0.0)], 6.5e-6, edge=5e-9))
    write("stop_2early.dat", 4.5e-6, clock_pwl([1.0e-6, 2.0e-6], 4.5e-6),
          level_pwl(enq_up + [(1.988e-6, 0.0)], 4.5e-6, edge=4e-9),
          level_pwl([(0.0975e-6, VDD), (1.4975e-6, 0.0)], 4.5e-6, edge=5e-9))
    write("toggle.dat", 6.55e-6, clock_pwl([1.0e-6, 2.0e-6, 5.0e-6, 6.0e-6], 6.55e-6),
          level_pwl(enq_up + [(2.998e-6, VDD / 2), (3.2e-6, VDD)], 6.55e-6),
          level_pwl([(0.0975e-6, VDD), (1.4975e-6, 0.0), (3.4975e-6, VDD)], 6.55e-6, edge=5e-9))
    write("idle.dat", 12.5e-6, clock_pwl([1.0e-6, 2.0e-6], 12.5e-6),
          level_pwl(enq_up + [(2.002e-6, 0.0)], 12.5e-6, edge=4e-9),
          level_pwl([(0.0975e-6, VDD), (1.4975e-6, 0.0)], 12.5e-6, edge=5e-9),
          extra=[("i(vdd)", pwl([(0, -100e-6), (2.1e-6, -100e-6), (3e-6, -0.5e-6), (12.5e-6, -0.5e-6)]))])
    write("ramp.dat", 20e-6, pwl([(0, 0.0), (20e-6, 0.0)]),
          level_pwl([(4.998e-6, 0.5), (5.1e-6, 0.0)], 20e-6), pwl([(0, 0.0), (20e-6, 0.0)]),
          extra=[("i(vdd)", pwl([(0, -5e-6), (17e-6, -5e-6), (17.9e-6, -0.03e-6), (20e-6, -0.03e-6)])),
                 ("v(vdd)", pwl([(0, 0.0), (10e-6, VDD), (20e-6, VDD)]))])
    write("ramp_fast.dat", 3e-6, level_pwl([(1.498e-6, 0.4), (1.55e-6, 0.0)], 3e-6), pwl([(0, 0.0), (3e-6, 0.0)]),
          pwl([(0, 0.0), (3e-6, 0.0)]),
          extra=[("i(vdd)", pwl([(0, -1e-6), (3e-6, -1e-6)])), ("v(vdd)", pwl([(0, 0.0), (1e-6, VDD), (3e-6, VDD)]))])
    with open(os.path.join(d, "run_log.txt"), "w") as f:
        f.write("ngspice output as a stop deck would echo it\nstop_runs 2\n")


def supply_case():
    """Files of the supply decks' run folders, VDD 3.3 V, VDDL 1.2 V.
    supply/ramps: ramp_never.dat: VDD from 0 over 1 us, VDDL never up; ENQ at 0.5 V from 1.5 to 1.6 us
      (3 samples above 10% of VDD); supply 3 uA, then 0.04 uA over the last 1 us (to 3 us).
    ramp_later.dat: VDD over 0.1 us; VDDL from 2 to 3 us (through 10% at 2.1 us) with EN_L low; supply
      0.2 uA from 1 us until VDDL rises; CLK at 0.5 V from 2.5 to 2.55 us (2 samples above 10%); EN_L
      through 0.6 V at 3.5 us; CLK rises at 5.0 us and falls at 6.0 us (on_us 2.5), then runs; VDD
      falls from 8.5 to 9.5 us, VDDL up; VDDL current 0.05 uA over the last 0.4 us (to 10 us).
      Answers: off_high 5, off_idd_ua 0.2, on_us 2.5, down_iddl_ua 0.05.
    supply/falls: find.dat: whole CLK pulses 1.0, 1.2, 1.0, 1.0 us (half period 1.0 us); ENQ dips to
      VDD/2 from 3.0 to 3.2 us (7 samples mid-rail: five of the 50 ns grid, two at the corners of CLK's
      edge at 3.2 us).
    fall_late.dat: VDDL through 0.6 V at 2.1 us (1 us fall); a CLK high pulse of 0.5 us (3.0 to 3.5 us, a
      runt); ENQ falls through VDD/2 at 4.004 us, after CLK: wait 0.952 periods; supply 0.5 uA from
      5 us.
    fall_early.dat: VDDL through 0.6 V at 1.5 us; ENQ falls at 1.990 us, CLK at 2.0 us, last: wait 0.25
      periods; supply 0.8 uA from 3 us.
    Answers: fall_runts 1, fall_enq_mid 7, fall_wait 0.952, fall_idd_ua 0.8, half_us 1.0."""
    vddl = 1.2
    zero = pwl([(0, 0.0), (30e-6, 0.0)])

    def write(sub, name, t_end, cols, dt=50e-9):
        t, vals = sample(t_end, dt, *[c[1] for c in cols])
        write_wrdata(os.path.join(HERE, "supply", sub, name), [c[0] for c in cols], t, vals)

    write("ramps", "ramp_never.dat", 3e-6, [
        ("v(clk)", zero), ("v(xdut.xtop.enq)", level_pwl([(1.498e-6, 0.5), (1.6e-6, 0.0)], 3e-6)),
        ("v(xdut.en)", zero), ("v(vddl)", zero), ("v(tri)", zero), ("v(en_l)", zero),
        ("i(vdd)", pwl([(0, -3e-6), (1.9e-6, -3e-6), (1.95e-6, -0.04e-6), (3e-6, -0.04e-6)])),
        ("v(vdd)", pwl([(0, 0.0), (1e-6, VDD), (3e-6, VDD)])), ("i(vddl)", zero)])
    clk = [(0, 0.0), (2.498e-6, 0.0), (2.5e-6, 0.5), (2.55e-6, 0.5), (2.552e-6, 0.0)]
    for k, te in enumerate([5.0e-6, 6.0e-6, 7.0e-6, 8.0e-6]):
        clk += [(te - 1e-9, VDD * (k % 2)), (te + 1e-9, VDD * (1 - k % 2))]
    clk.append((10e-6, 0.0))
    write("ramps", "ramp_later.dat", 10e-6, [
        ("v(clk)", pwl(clk)), ("v(xdut.xtop.enq)", level_pwl([(3.5e-6, VDD)], 10e-6)),
        ("v(xdut.en)", level_pwl([(3.502e-6, VDD)], 10e-6)),
        ("v(vddl)", pwl([(0, 0.0), (2e-6, 0.0), (3e-6, vddl), (10e-6, vddl)])),
        ("v(tri)", level_pwl([(3.6e-6, VDD / 4)], 10e-6)),
        ("v(en_l)", pwl([(0, 0.0), (3.4975e-6, 0.0), (3.5025e-6, vddl), (10e-6, vddl)])),
        ("i(vdd)", pwl([(0, -5e-6), (0.9e-6, -5e-6), (0.95e-6, -0.2e-6), (3.55e-6, -0.2e-6), (3.6e-6, -100e-6),
                        (10e-6, -100e-6)])),
        ("v(vdd)", pwl([(0, 0.0), (0.1e-6, VDD), (8.5e-6, VDD), (9.5e-6, 0.0), (10e-6, 0.0)])),
        ("i(vddl)", pwl([(0, 0.0), (2e-6, 0.0), (2.1e-6, -3e-6), (9.5e-6, -3e-6), (9.55e-6, -0.05e-6),
                         (10e-6, -0.05e-6)]))])
    with open(os.path.join(HERE, "supply", "ramps", "run_log.txt"), "w") as f:
        f.write("ngspice output as the supply deck would echo it\nsupply_ramps 2\n")
    names = ["v(clk)", "v(xdut.xtop.enq)", "v(xdut.en)", "v(vddl)"]
    enq_up = [(0.099e-6, VDD)]
    en_on = [(0.1e-6, VDD)]

    def vddl_fall(t_half, t_end):
        return pwl([(0, 0.0), (0.01e-6, vddl), (t_half - 0.5e-6, vddl), (t_half + 0.5e-6, 0.0), (t_end, 0.0)])

    write("falls", "find.dat", 5.5e-6, list(zip(names, [
        clock_pwl([1.0e-6, 2.0e-6, 3.2e-6, 4.2e-6, 5.2e-6], 5.5e-6),
        level_pwl(enq_up + [(2.998e-6, VDD / 2), (3.2e-6, VDD)], 5.5e-6), level_pwl(en_on, 5.5e-6),
        pwl([(0, 0.0), (0.01e-6, vddl), (5.5e-6, vddl)])])))
    write("falls", "fall_late.dat", 6.5e-6, list(zip(names + ["i(vdd)"], [
        clock_pwl([1.0e-6, 2.0e-6, 3.0e-6, 3.5e-6], 6.5e-6),
        level_pwl(enq_up + [(4.002e-6, 0.0)], 6.5e-6, edge=4e-9),
        level_pwl(en_on + [(2.7e-6, 0.0)], 6.5e-6), vddl_fall(2.1e-6, 6.5e-6),
        pwl([(0, -100e-6), (4.1e-6, -100e-6), (5e-6, -0.5e-6), (6.5e-6, -0.5e-6)])])))
    write("falls", "fall_early.dat", 4.5e-6, list(zip(names + ["i(vdd)"], [
        clock_pwl([1.0e-6, 2.0e-6], 4.5e-6),
        level_pwl(enq_up + [(1.988e-6, 0.0)], 4.5e-6, edge=4e-9),
        level_pwl(en_on + [(1.7e-6, 0.0)], 4.5e-6), vddl_fall(1.5e-6, 4.5e-6),
        pwl([(0, -100e-6), (2.1e-6, -100e-6), (3e-6, -0.8e-6), (4.5e-6, -0.8e-6)])])))
    with open(os.path.join(HERE, "supply", "falls", "run_log.txt"), "w") as f:
        f.write("ngspice output as a supply fall deck would echo it\nsupply_falls 2\n")


GARBLED = {  # name: text; each must make read_wave raise
    "empty.dat": "",
    "header_only.dat": " time             time             v(tri)          \n",
    "no_column.dat": " time             time             v(tra)          \n 0.0e+00  0.0e+00  1.0e+00 \n 1.0e-09  1.0e-09  1.1e+00 \n",
    "non_numeric.dat": " time             time             v(tri)          \n 0.0e+00  0.0e+00  1.0e+00 \n 1.0e-09  1.0e-09  1.1e+0x \n",
    "short_row.dat": " time             time             v(tri)          \n 0.0e+00  0.0e+00  1.0e+00 \n 1.0e-09  1.0e-09 \n",
    "time_back.dat": " time             time             v(tri)          \n 0.0e+00  0.0e+00  1.0e+00 \n 2.0e-09  2.0e-09  1.1e+00 \n 1.0e-09  1.0e-09  1.2e+00 \n",
    "time_equal.dat": " time             time             v(tri)          \n 0.0e+00  0.0e+00  1.0e+00 \n 1.0e-09  1.0e-09  1.1e+00 \n 1.0e-09  1.0e-09  1.2e+00 \n",
    "nan.dat": " time             time             v(tri)          \n 0.0e+00  0.0e+00  1.0e+00 \n 1.0e-09  1.0e-09  nan \n",
    "no_time.dat": " v(tri)           v(clk)          \n 1.0e+00  0.0e+00 \n 1.1e+00  0.0e+00 \n",
}


def main():
    # osc500: f 502 kHz, duty 40%, pp +1.0%, swing 100%; only its f is used (code 16)
    osc("osc500.dat", 502e3, 0.40, 1.0, (0.0, VDD), (0.0, VDD), 5.0)
    # osc250: f 250.5 kHz, duty 51%, pp -2.0%, swing 100%; ratio_err = (502/250.5/2 - 1) 100 = 0.199601%
    osc("osc250.dat", 250.5e3, 0.51, -2.0, (0.0, VDD), (0.0, VDD), 5.0)
    # the corner's own code (duty, peak-to-peak, swing come from these; f and ratio from the code-16 files)
    # osc500t: f 499 kHz, duty 47%, pp +0.5%, swing min(3.22, 3.10)/3.3 = 93.939%
    osc("osc500t.dat", 499e3, 0.47, 0.5, (0.05, 3.27), (0.10, 3.20), 5.0)
    # osc250t: f 251 kHz, duty 52.5%, pp -1.5%, swing 100%
    osc("osc250t.dat", 251e3, 0.525, -1.5, (0.0, VDD), (0.0, VDD), 5.0)
    # spike500: turns top, bottom, ... ; first and last turns excluded (100 mV there); top 28 mV, bottom 3 mV
    spike_case("spike500.dat", 500e3, [0.100, -0.003, 0.010, 0.0005, 0.028, 0.100])
    # spike250: top 6 mV (before a 2 mV top), bottom 12 mV (before 4 mV)
    spike_case("spike250.dat", 250e3, [0.100, 0.012, -0.006, 0.004, 0.002, 0.100])
    # the decks' second CLK edges: both records read whole
    with open(os.path.join(HERE, "spike", "run_log.txt"), "w") as f:
        f.write("spike_from 500 0\nspike_from 250 0\n")
    # startup500: 11.925 us; startup250: 19.530 us
    startup_case("startup500.dat", 0.5e-6, [3.0, 2.3, 2.08, 2.03, 2.015, 2.005, 2.0, 2.0, 2.0, 2.0])
    startup_case("startup250.dat", 0.8e-6, [6.0, 4.6, 4.1, 4.03, 4.0, 4.0, 4.0, 4.0, 4.0])
    # mode: runts 1, step_range 20 mV, step_trim 4 mV, step_en 7 mV
    mode_case()
    # stop: runts 1, enq_mid 8, stop_wait 0.952, idd_stop_ua 0.5, ramp_high 5, idd_ramp_ua 0.03
    stop_case()
    # supply: off_high 5, off_idd_ua 0.2, on_us 2.5, down_iddl_ua 0.05; fall_runts 1, fall_enq_mid 7, fall_wait 0.952,
    # fall_idd_ua 0.8
    supply_case()
    os.makedirs(os.path.join(HERE, "garbled"), exist_ok=True)
    for n, text in GARBLED.items():
        with open(os.path.join(HERE, "garbled", n), "w") as f:
            f.write(text)


if __name__ == "__main__":
    main()
