"""model's command bench: the block runs at the corner, the whole circuit at the same corner and code, the
real-number model with their figures, and the PWM spectra of the model and of the transistor triangle.

    python3 benches/meas/run_model.py      (signoff's command, from the project root)

In $SIGNOFF_DIR: a/ holds the open-loop run of benches/model/blocks.sp with TRI in holds and ramps
(currents, thresholds, capacitance), b/ the same deck with TRI ramping through each threshold at the
slope that the first run's figures give (delays and turning-point steps), w/ the whole circuit
(benches/model/whole.sp: f and one settled period of TRI in each range), and the model's own folder m/
(params.svh, Icarus, the PWM edges). The model's ramp currents change with V as the whole circuit's
settled ramps do (pwm_spectrum.ramp_shape); the holds cannot show it. Prints the model's frequency error
against the whole circuit in each range, the THD of a naturally sampled PWM stage (a 1 kHz tone at half
scale, 20 ms) driven by the model and driven by that period of TRI repeated, the worse range's gap
between the two, and the figures the model used. Exit 1, printing why, when a run, a file or a figure
fails.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aldtri_meas import MeasureError, clock, read_whole  # noqa: E402
from model_blocks import current_at, delay_figures, pwl, pwl_text, ramp_figures  # noqa: E402
from pwm_spectrum import half_scale, harmonics, natural_pulses, one_period, ramp_shape, read_edges, thd_db  # noqa: E402
from run_probed import run_deck  # noqa: E402

CODE = 16
SETTLE = 2.5e-6
HOLD = 0.3e-6
PASS = 0.2e-6
TONE_HZ = 1000.0
RECORD = 20e-3
COLUMNS = ["v(tri)", "i(vtri)", "v(vh)", "v(vl)", "v(phb)", "v(range_q)"]


def schedule_a(vdd, fnom=500e3):
    """Holds and ramps in each phase of each range, TRI starting at 0.2 VDD (the charge phase)."""
    s0 = vdd * fnom
    f = [x * vdd for x in (0.15, 0.32, 0.50, 0.68, 0.85)]
    low, a1, a2, a3, high = f
    steps = [("hold", None, SETTLE, None)]
    for r, s in ((500, s0), (250, s0 / 2)):
        p = f"a{r}_"
        steps += [("move", a1, 0, None), ("hold", None, HOLD, p + "up1"),
                  ("ramp", a2, s, None), ("hold", None, HOLD, p + "up2"),
                  ("ramp", a3, s, p + "cup"), ("hold", None, HOLD, p + "up3"),
                  ("move", high, 0, None), ("hold", None, PASS, None),
                  ("move", a3, 0, None), ("hold", None, HOLD, p + "dn1"),
                  ("ramp", a2, s, None), ("hold", None, HOLD, p + "dn2"),
                  ("ramp", a1, s, p + "cdn"), ("hold", None, HOLD, p + "dn3"),
                  # through VL: the charge phase, where RANGE_Q takes RANGE
                  ("move", low, 0, p + "next"), ("hold", None, PASS, None)]
    return steps


def schedule_b(vdd, figs):
    """TRI through VH and then VL at each range's own slopes there."""
    steps = [("hold", None, SETTLE, None)]
    for r in (500, 250):
        g = figs[r]
        up = current_at(g["iup"], g["vh"]) / g["c"]
        down = current_at(g["idn"], g["vl"]) / g["c"]
        # 250 ns of ramp before each crossing and 160 ns after it, for the record about the turn
        steps += [("move", g["vh"] - 250e-9 * up, 0, None), ("hold", None, 0.1e-6, None),
                  ("ramp", g["vh"] + 160e-9 * up, up, f"b{r}_tdh"),
                  ("move", g["vl"] + 250e-9 * down, 0, None), ("hold", None, 0.1e-6, None),
                  ("ramp", g["vl"] - 160e-9 * down, down, f"b{r}_tdl"),
                  # above VH and back through VL: RANGE_Q takes RANGE
                  ("move", 0.85 * vdd, 0, None), ("hold", None, PASS, None),
                  ("move", 0.15 * vdd, 0, f"b{r}_next"), ("hold", None, PASS, None)]
    return steps


def write_sources(d, vdd, steps, next_tag):
    """tri.inc in folder d: VTRI on the schedule, VRANGE high until 100 ns before window `next_tag`."""
    points, w = pwl(0.2 * vdd, steps)
    t_fall = w[next_tag].t0 - 100e-9
    with open(os.path.join(d, "tri.inc"), "w") as f:
        f.write(f"VTRI tri 0 PWL({pwl_text(points)})\n")
        f.write(f"VRANGE range_s 0 PWL(0 {vdd} {t_fall:.12g} {vdd} {t_fall + 5e-9:.12g} 0)\n")
        f.write(f".csparam tend={points[-1][0] + 50e-9:.12g}\n")
    return w


def check_range(t, rq, vdd, w, r):
    """RANGE_Q as each range's windows need it: high for 500 kHz, low for 250 kHz."""
    for x in w.values():
        if x.tag[1:4] == str(r) and not x.tag.endswith("next"):
            m = (t >= x.t0) & (t <= x.t1)
            if m.any() and ((rq[m] > vdd / 2) != (r == 500)).any():
                raise MeasureError(f"RANGE_Q not {'high' if r == 500 else 'low'} in window {x.tag}")


def block_runs(d, vdd, env):
    """Model parameters of both ranges from the two open-loop runs."""
    deck = open("benches/model/blocks.sp").read().replace("$ROOT", env["root"])
    deck = deck.replace(".param code=16", f".param code={CODE}")
    a = os.path.join(d, "a")
    os.makedirs(a, exist_ok=True)
    wa = write_sources(a, vdd, schedule_a(vdd), "a500_next")
    run_deck(deck, a, env["header"], env["netlist"], env["root"])
    t, tri, ivtri, vh, vl, phb, rq = read_whole(os.path.join(a, "blocks.dat"), ["time"] + COLUMNS)
    isrc = -ivtri
    figs = {}
    for r in (500, 250):
        check_range(t, rq, vdd, wa, r)
        figs[r] = ramp_figures(t, tri, isrc, vh, vl, wa, f"a{r}_")
    b = os.path.join(d, "b")
    os.makedirs(b, exist_ok=True)
    wb = write_sources(b, vdd, schedule_b(vdd, figs), "b500_next")
    run_deck(deck, b, env["header"], env["netlist"], env["root"])
    t, tri, ivtri, vh, vl, phb, rq = read_whole(os.path.join(b, "blocks.dat"), ["time"] + COLUMNS)
    isrc = -ivtri
    for r in (500, 250):
        check_range(t, rq, vdd, wb, r)
        g = figs[r]
        g["tdh"], g["dvtop"] = delay_figures(t, tri, isrc, vh, phb, vdd, wb, f"b{r}_tdh", True, g["c"])
        g["tdl"], g["dvbot"] = delay_figures(t, tri, isrc, vl, phb, vdd, wb, f"b{r}_tdl", False, g["c"])
    return figs


def whole_run(d, env, vdd):
    """{range: (f in kHz, t, TRI)} of the whole circuit at CODE: f over the last 2 periods, as osc
    measures it (doc/notes/ci-time.md), and TRI at the run's own time points."""
    w = os.path.join(d, "w")
    os.makedirs(w, exist_ok=True)
    deck = open("benches/model/whole.sp").read().replace("$ROOT", env["root"])
    deck = deck.replace(".param rng=1 code=16", f".param rng=1 code={CODE}")
    run_deck(deck, w, env["header"], env["netlist"], env["root"])
    out = {}
    for r in (500, 250):
        t, clk, tri = read_whole(os.path.join(w, f"whole{r}.dat"), ["time", "v(clk)", "v(tri)"])
        out[r] = (clock(t, clk, vdd, periods=2).f_khz, t, tri)
    return out


def tri_figures(whole):
    """{range: {thd, up, dn, level}} of the transistor triangle: the THD of the PWM stage driven by its
    last settled period, repeated over the record, with the tone at half scale, and its ramps' lines as
    that tone samples them (pwm_spectrum.ramp_shape)."""
    out = {}
    for r, (_, t, tri) in whole.items():
        tp, vp = one_period(t, tri)
        level, amp = half_scale(vp)
        thd = thd_db(harmonics(0.0, RECORD, natural_pulses(tp, vp, RECORD, TONE_HZ, level, amp), TONE_HZ))
        up, dn = ramp_shape(tp, vp, level, amp)
        out[r] = {"thd": thd, "up": up, "dn": dn, "level": level}
    return out


def params_svh(figs):
    """The model's parameter overrides, from the block figures and each range's ramp shape."""
    g5, g2 = figs[500], figs[250]
    i0, gu, vm = g5["iup"]
    d0, gd, vmd = g5["idn"]
    # one VMID for both fits: move the down fit's centre to the up fit's
    d0 = d0 + gd * (vm - vmd)
    p = [("VH500", g5["vh"]), ("VL500", g5["vl"]), ("VH250", g2["vh"]), ("VL250", g2["vl"]),
         ("VMID", vm), ("IUP0", i0), ("IDN0", d0)]
    # the currents' change with V along a ramp, from the whole circuit's settled period: the block
    # runs' holds see none of it (doc/notes/model-ramp-shape.md)
    for r in (500, 250):
        (pu, qu), (pd, qd), _ = figs[r]["shape"]
        p += [(f"GUP{r}", i0 * qu / pu), (f"GDN{r}", d0 * qd / pd)]
    p += [("CREF", CODE), ("C500", g5["c"]), ("C250", g2["c"]),
          ("TDH500", g5["tdh"] * 1e9), ("TDL500", g5["tdl"] * 1e9),
          ("TDH250", g2["tdh"] * 1e9), ("TDL250", g2["tdl"] * 1e9),
          ("DVTOP500", g5["dvtop"]), ("DVBOT500", g5["dvbot"]),
          ("DVTOP250", g2["dvtop"]), ("DVBOT250", g2["dvbot"])]
    return ",\n".join(f"  .{n}({v if isinstance(v, int) else f'{v:.12g}'})" for n, v in p) + "\n"


FREQ = re.compile(r"^f(500|250)_khz = ([-+0-9.eE]+)$")


def model_run(d, figs):
    """(f in kHz per range, THD in dB per range) of the model."""
    m = os.path.join(d, "m")
    os.makedirs(m, exist_ok=True)
    with open(os.path.join(m, "params.svh"), "w") as f:
        f.write(params_svh(figs))
    root = os.getcwd()
    cmd = ["iverilog", "-g2012", "-I", m, "-o", os.path.join(m, "model_tb.vvp"),
           os.path.join(root, "benches/model/model_tb.sv"), os.path.join(root, "model/aldtri_model.sv")]
    for args in (cmd, ["vvp", "-n", "model_tb.vvp", f"+code={CODE}", f"+tone_hz={TONE_HZ}"]):
        p = subprocess.run(args, cwd=m, capture_output=True, text=True)
        with open(os.path.join(m, "run.log"), "a") as log:
            log.write(" ".join(args) + "\n" + p.stdout + p.stderr)
        if p.returncode != 0 or "error" in (p.stdout + p.stderr).lower():
            raise MeasureError(f"{args[0]} failed: {(p.stdout + p.stderr).strip()[-300:]}")
    f = {int(x.group(1)): float(x.group(2)) for x in map(FREQ.match, p.stdout.splitlines()) if x}
    if set(f) != {500, 250}:
        raise MeasureError("the model's run printed no f500_khz or f250_khz")
    thd = {}
    for r in (500, 250):
        t0, t1, pulses = read_edges(os.path.join(m, f"edges{r}.txt"))
        thd[r] = thd_db(harmonics(t0, t1, pulses, TONE_HZ))
    return f, thd


def figures(fm, fw, thd, figs, tri):
    """[(name, value)]: the model's f against the whole circuit's in each range (%), the worse THD of the
    two ranges and each, for the model and for the transistor triangle, the worse range's gap between
    them, then both f, the ramps' shape and the parameters for the record."""
    gap = {r: abs(thd[r] - tri[r]["thd"]) for r in (500, 250)}
    out = [("f500_err_pct", (fm[500] / fw[500] - 1) * 100), ("f250_err_pct", (fm[250] / fw[250] - 1) * 100),
           ("thd_db", max(thd[500], thd[250])), ("thd500_db", thd[500]), ("thd250_db", thd[250]),
           ("thd_tri_db", max(tri[500]["thd"], tri[250]["thd"])),
           ("thd_tri500_db", tri[500]["thd"]), ("thd_tri250_db", tri[250]["thd"]),
           ("thd_gap_db", max(gap.values())), ("thd_gap500_db", gap[500]), ("thd_gap250_db", gap[250]),
           ("f500_model_khz", fm[500]), ("f500_whole_khz", fw[500]),
           ("f250_model_khz", fm[250]), ("f250_whole_khz", fw[250])]
    for r in (500, 250):
        g = figs[r]
        (pu, qu), (pd, qd), _ = g["shape"]
        swing = g["vh"] - g["vl"]
        out += [(f"vh{r}_v", g["vh"]), (f"vl{r}_v", g["vl"]), (f"c{r}_pf", g["c"] * 1e12),
                (f"iup{r}_ua", g["iup"][0] * 1e6), (f"idn{r}_ua", g["idn"][0] * 1e6),
                # each ramp's slope change from 25% to 75% of the swing, in % of its middle value
                (f"bow_up{r}_pct", qu / pu * swing / 2 * 100), (f"bow_dn{r}_pct", qd / pd * swing / 2 * 100),
                (f"tdh{r}_ns", g["tdh"] * 1e9), (f"tdl{r}_ns", g["tdl"] * 1e9),
                (f"dvtop{r}_mv", g["dvtop"] * 1e3), (f"dvbot{r}_mv", g["dvbot"] * 1e3)]
    return out


def main():
    try:
        keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        vals = [os.environ.get(k) for k in keys]
        if None in vals or "" in vals:
            raise MeasureError(", ".join(keys) + " must be set")
        d, header, netlist, vdd = vals
        vdd = float(vdd)
        env = {"header": header, "netlist": netlist, "root": os.getcwd()}
        figs = block_runs(d, vdd, env)
        whole = whole_run(d, env, vdd)
        tri = tri_figures(whole)
        for r in (500, 250):
            figs[r]["shape"] = (tri[r]["up"], tri[r]["dn"], tri[r]["level"])
        fm, thd = model_run(d, figs)
        fw = {r: whole[r][0] for r in whole}
    except (MeasureError, OSError) as e:
        print(f"run_model.py: error: {e}")
        sys.exit(1)
    for n, v in figures(fm, fw, thd, figs, tri):
        print(f"{n} = {v:.6g}")


if __name__ == "__main__":
    main()
