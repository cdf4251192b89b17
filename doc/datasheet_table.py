"""Writes the datasheet's table of characteristics from a whole `signoff run`: each row's least, typical
(tt at 3.3 V and 27 C) and greatest value over the run's corners, grid points and samples, from signoff's
spec/values.csv of signoff/aldtri.toml, signoff/core.toml and signoff/leaves.toml; then the drawn leaves'
areas and wiring from the core's and the leaves' report.json.

    python3 doc/datasheet_table.py RUN COMMIT    (RUN: the folder holding aldtri/, core/ and leaves/,
                                                  e.g. build/signoff; COMMIT: the commit that run built)

Prints the tables in Markdown; exits 1, printing why, when a file, a row or a figure is missing or a value
unreadable.
"""
import csv
import json
import os
import sys

# row, parameter, where it comes from (the whole circuit runs with the core extracted from its layout
# and the other leaves as schematics)
WHOLE = "whole circuit, core extracted"
ROWS = [
    ("trim_500", "f after trim, 500 kHz range, error", WHOLE),
    ("trim_250", "f after trim, 250 kHz range, error", WHOLE),
    ("drift_500", "f drift at the shipped code, 2.7-3.6 V, -40 to 105 C, 500 kHz", WHOLE),
    ("drift_250", "f drift at the shipped code, 2.7-3.6 V, -40 to 105 C, 250 kHz", WHOLE),
    ("function_500", "f at code 16, 500 kHz range", WHOLE),
    ("function_250", "f at code 16, 250 kHz range", WHOLE),
    ("range_ratio", "f500 / f250 / 2 - 1 at code 16", WHOLE),
    ("duty_500", "CLK duty, 500 kHz", WHOLE),
    ("duty_250", "CLK duty, 250 kHz", WHOLE),
    ("duty_500_mismatch", "CLK duty, 500 kHz, 20 mismatch samples at tt", WHOLE),
    ("duty_250_mismatch", "CLK duty, 250 kHz, 20 mismatch samples at tt", WHOLE),
    ("triangle_500", "TRI peak-to-peak against VDD/2, 500 kHz", WHOLE),
    ("triangle_250", "TRI peak-to-peak against VDD/2, 250 kHz", WHOLE),
    ("spike_500_top", "TRI off the straight ramp at the top turn, 500 kHz", WHOLE),
    ("spike_500_bottom", "TRI off the straight ramp at the bottom turn, 500 kHz", WHOLE),
    ("spike_250_top", "TRI off the straight ramp at the top turn, 250 kHz", WHOLE),
    ("spike_250_bottom", "TRI off the straight ramp at the bottom turn, 250 kHz", WHOLE),
    ("delay_top_500", "TRI crossing VH to the turn, 500 kHz", WHOLE),
    ("delay_bottom_500", "TRI crossing VL to the turn, 500 kHz", WHOLE),
    ("supply_current", "VDD current, 500 kHz, 3.3 V", WHOLE),
    ("stop_supply", "VDD current after a stop, EN low", WHOLE),
    ("power_up_supply", "VDD current after power-up with EN low", WHOLE),
    ("startup_500", "EN rising to the first cycle within 1%, 500 kHz", WHOLE),
    ("startup_250", "EN rising to the first cycle within 1%, 250 kHz", WHOLE),
    ("power_on_500", "VDD at 90% (10 us ramp, EN high) to the first cycle within 1%, 500 kHz, code 16", WHOLE),
    ("power_on_250", "VDD at 90% (10 us ramp, EN high) to the first cycle within 1%, 250 kHz, code 16", WHOLE),
    ("clk_rise", "CLK rise, 10-90%, into an hv inverter and 50 fF", WHOLE),
    ("clk_fall", "CLK fall, 90-10%", WHOLE),
    ("clkb_rise", "CLKB rise, 10-90%", WHOLE),
    ("clkb_fall", "CLKB fall, 90-10%", WHOLE),
    ("jitter_500", "cycle jitter, rms, 500 kHz (an estimate from .noise)", WHOLE + ", .noise"),
    ("jitter_250", "cycle jitter, rms, 250 kHz (an estimate from .noise)", WHOLE + ", .noise"),
    ("pm_v2i", "phase margin of the V-to-I loop", "blocks, core extracted, .ac"),
    ("pm_follower_n", "phase margin of follower_n", "blocks, core extracted, .ac"),
    ("pm_follower_p", "phase margin of follower_p", "blocks, core extracted, .ac"),
    ("ls_up36_rise", "ls_up delay, rising, 1.08 V to 3.6 V", "schematic"),
    ("ls_up36_fall", "ls_up delay, falling, 1.08 V to 3.6 V", "schematic"),
    ("ls_down36_rise", "ls_down delay, rising, 3.6 V to 1.08 V", "schematic"),
    ("ls_down36_fall", "ls_down delay, falling, 3.6 V to 1.08 V", "schematic"),
    ("model_500", "model against the whole circuit, f at code 16, 500 kHz", "model and " + WHOLE),
    ("model_250", "model against the whole circuit, f at code 16, 250 kHz", "model and " + WHOLE),
    ("thd", "THD of a naturally sampled PWM stage, 1 kHz at half scale, harmonics 2-20, the model", "model"),
    ("thd_tri", "THD of the same stage driven by the transistor triangle, code 16", WHOLE),
    ("thd_agree", "the two THD figures apart, the worse range", "model and " + WHOLE),
    ("supply_off_supply", "VDD current with VDDL absent, after a VDD ramp of 0.1, 1 or 30 us, on the leaves' "
     "schematics (the drawn ls_up fails this case at about 1.2 mA)", "IP, " + WHOLE),
    ("supply_fa_wait", "VDDL falling near the top turn or mid discharge to the stop, periods", "IP, " + WHOLE),
    ("supply_fb_wait", "VDDL falling near the bottom turn or mid charge to the stop, periods", "IP, " + WHOLE),
    ("supply_fb_supply", "VDD current after that stop, VDDL absent", "IP, " + WHOLE),
    ("ls_en36_rise", "ls_en delay, rising, 1.08 V to 3.6 V", "schematic"),
    ("ls_en36_fall", "ls_en delay, falling, 1.08 V to 3.6 V", "schematic"),
    ("core_area", "area of the drawn core", "layout"),
    ("ladder_vm", "ladder: VM against VDD/2", "leaf alone, extracted"),
    ("comp_n_delay", "comp_n: TRI crossing VH to its output", "leaf alone, extracted"),
    ("comp_p_delay", "comp_p: TRI crossing VL to its output", "leaf alone, extracted"),
    ("latch_ph_skew", "latch: PHB's fall to PH's fall", "leaf alone, extracted"),
    ("trim_dec_delay", "trim_dec: slowest tap-select line after a code step", "leaf alone, extracted"),
]
# the drawn leaves, in the order of the block diagram
DRAWN = ["core", "ladder", "follower_n", "follower_p", "ota_miller", "trim_dec", "comp_n", "comp_p", "latch",
         "ls_up", "ls_down"]


def read_values(run):
    """{row: [(where, value, unit)]} from aldtri/spec/values.csv and core/spec/values.csv in run."""
    out = {}
    for name in ("aldtri", "core", "leaves"):
        path = os.path.join(run, name, "spec", "values.csv")
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
        if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
            raise ValueError(f"{path}: no rows, or not the columns row, where, value, unit")
        for r in rows:
            out.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["unit"]))
    return out


def read_figures(run):
    """{figure: value} of core/report.json and leaves/report.json in run."""
    out = {}
    for name in ("core", "leaves"):
        path = os.path.join(run, name, "report.json")
        with open(path) as f:
            figs = json.load(f).get("figures")
        if not isinstance(figs, dict):
            raise ValueError(f"{path}: no figures")
        out.update(figs)
    return out


def typical(values):
    """The value at tt, 3.3 V and 27 C: the corner's own, or its grid point there; None if not run."""
    for where, v, _ in values:
        if where == "tt" or where == "tt temp=27 vdd=3.3":
            return v
    return None


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, commit = sys.argv[1], sys.argv[2]
    try:
        vals = read_values(run)
        missing = [r for r, _, _ in ROWS if r not in vals]
        if missing:
            raise ValueError(f"rows not in the run: {', '.join(missing)}")
        figs = read_figures(run)
        missing = [f"{c}.{k}" for c in DRAWN for k in ("area_um2", "wiring_fF") if f"{c}.{k}" not in figs]
        if missing:
            raise ValueError(f"figures not in the run: {', '.join(missing)}")
    except (OSError, ValueError) as e:
        sys.exit(f"datasheet_table.py: error: {e}")
    print(f"| parameter | least | typical | greatest | unit | from (CI run of {commit}) |")
    print("|---|---|---|---|---|---|")
    for row, text, source in ROWS:
        v = vals[row]
        nums = [x for _, x, _ in v]
        typ = typical(v)
        cells = [f"{min(nums):.4g}", "-" if typ is None else f"{typ:.4g}", f"{max(nums):.4g}"]
        print(f"| {text} | {' | '.join(cells)} | {v[0][2]} | {source}, row {row} |")
    print()
    print("| drawn leaf | area (um2) | wiring (fF) |")
    print("|---|---|---|")
    for c in DRAWN:
        print(f"| {c} | {figs[c + '.area_um2']:,.0f} | {figs[c + '.wiring_fF']:.0f} |")
    print(f"| all eleven | {sum(figs[c + '.area_um2'] for c in DRAWN):,.0f} | - |")


if __name__ == "__main__":
    main()
