"""Prints the figure table of doc/crossings.md from the logs that `make crossings` leaves in
build/crossings/ (BENCH.CROSSING.log, signoff's own output), and with --misses the rows missed and the
runs without figures, each with its log's lines about it:

    python3 doc/crossings_table.py [FOLDER] > /tmp/table.md
    python3 doc/crossings_table.py [FOLDER] --misses

A figure of a missed row is marked '(missed)', of a missed stretch row '(stretch missed)', one printed
but with a row that signoff did not judge '(not measured)'; a run whose log holds no figure line reads
'no figures', a figure absent from its run's figure line 'not printed', and a run with no log 'not run'.
The rows, and whether each is a stretch row, are those of benches/crossings.toml.
"""
import glob
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
CROSSINGS = ["ss_hot_hi", "ff_cold_lo", "ff_hot_lo", "ss_hot_lo", "ss_rbcs", "ff_rwcs"]
STOPS = [("runts", ""), ("enq_mid", ""), ("stop_wait", "periods")]
FALLS = [("fall_runts", ""), ("fall_enq_mid", ""), ("fall_wait", "periods"), ("fall_idd_ua", "uA")]
FIGURES = [
    ("trim", "code500", "3.3 V, 27 C"), ("trim", "code250", "3.3 V, 27 C"),
    ("trim", "table500_diff", ""), ("trim", "table250_diff", ""),
    ("trim", "f500_err_pct", "%"), ("trim", "f250_err_pct", "%"),
    ("trim", "pick500_margin_pct", "%"), ("trim", "pick250_margin_pct", "%"),
    ("osc", "f500_khz", "kHz, code 16"), ("osc", "f250_khz", "kHz, code 16"),
    ("osc", "ratio_err_pct", "%, code 16, stretch"), ("osc", "code500", ""), ("osc", "code250", ""),
    ("osc", "duty500_pct", "%"), ("osc", "duty250_pct", "%"),
    ("osc", "pp500_err_pct", "%"), ("osc", "pp250_err_pct", "%"), ("osc", "clk_swing_pct", "%"),
    ("osc", "td_h_ns", "ns"), ("osc", "td_l_ns", "ns"), ("osc", "idd500_ua", "uA, no row here"),
    ("osc", "clk_rise_ns", "ns"), ("osc", "clk_fall_ns", "ns"),
    ("osc", "clkb_rise_ns", "ns"), ("osc", "clkb_fall_ns", "ns"),
    ("spike", "top500_mv", "mV"), ("spike", "bottom500_mv", "mV"),
    ("spike", "top250_mv", "mV"), ("spike", "bottom250_mv", "mV"),
    ("spike", "casc500_margin_mv", "mV"), ("spike", "casc250_margin_mv", "mV"),
    ("spike", "dump_dn500_mv", "mV"), ("spike", "dump_dp500_mv", "mV"),
    ("spike", "dump_dn250_mv", "mV"), ("spike", "dump_dp250_mv", "mV"),
    ("turns", "top500_mv", "mV, code 16"), ("turns", "bottom500_mv", "mV, code 16"),
    ("startup", "t500_us", "us"), ("startup", "t250_us", "us"),
    ("power_on", "t500_us", "us, code 16"), ("power_on", "t250_us", "us, code 16"),
    ("jitter", "cycle500_ps", "ps, code 16, an estimate"), ("jitter", "cycle250_ps", "ps, code 16, an estimate"),
    ("stab", "pm_v2i_deg", "deg"), ("stab", "pm_fn_deg", "deg"), ("stab", "pm_fp_deg", "deg"),
    ("drift", "drift500_pct", "%"), ("drift", "drift250_pct", "%"),
    ("drift", "code500", ""), ("drift", "code250", ""),
    ("mode", "runts", ""), ("mode", "step_range_mv", "mV"), ("mode", "step_trim_mv", "mV"),
    *[(f"stop_{x}", name, unit) for x in "abcdefg" for name, unit in STOPS],
    *[("stop_p", name, unit) for name, unit in STOPS],
    ("stop_p", "idd_stop_ua", "uA"), ("stop_p", "ramp_high", ""), ("stop_p", "idd_ramp_ua", "uA"),
    ("supply", "off_high", ""), ("supply", "off_idd_ua", "uA"),
    ("supply", "on_us", "us"), ("supply", "down_iddl_ua", "uA"),
    *[(b, name, unit) for b in ("supply_fa", "supply_fb") for name, unit in FALLS],
    ("model", "f500_err_pct", "%"), ("model", "f250_err_pct", "%"),
    ("model", "f500_whole_khz", "kHz, code 16"), ("model", "f250_whole_khz", "kHz, code 16"),
    ("model", "thd_db", "dB, stretch"), ("model", "thd_tri_db", "dB, stretch"), ("model", "thd_gap_db", "dB"),
]


class Run:
    """One run's log: `figures` {name: text} from its figure lines, `rows` {row: status} from its row
    lines, `text` the whole log; `figures` is None when the log holds no figure line. signoff cuts a long
    figure line ('... and 5 more'); the rest are read from the run's own logs under `folder`."""

    def __init__(self, text, bench, corner, folder=None):
        self.text = text
        self.figures = None
        cut = False
        # 'BENCH CORNER: name=value, ...', or 'BENCH CORNER temp=27 vdd=3.3: ...' for a row with `at`; a
        # failed run's 'BENCH CORNER: the post of bench ... exited with 1: ...' is not one
        item = r"\w+=[^,\s]+"
        for m in re.finditer(rf"^{re.escape(bench)} {re.escape(corner)}(?: [\w.=+-]+)*: "
                             rf"({item}(?:, {item})*)( and \d+ more)?$", text, re.M):
            self.figures = self.figures or {}
            cut = cut or bool(m.group(2))
            for x in m.group(1).split(", "):
                name, _, value = x.partition("=")
                self.figures[name] = value
        self.rows = {m.group(1): m.group(2) for m in re.finditer(r"^row (\S+), ([^:\n]*):", text, re.M)}
        if cut and folder:
            for name, value in printed(os.path.join(folder, f"{bench}.{corner}", "spec", bench)).items():
                self.figures.setdefault(name, f"{value:.5g}")


def printed(folder):
    """{name: value} of the 'name = number' lines of the deck, post and command logs of each run under
    `folder` (signoff's spec/BENCH/), the last of each name."""
    out = {}
    for log in sorted(glob.glob(os.path.join(folder, "*", "*.log"))):
        if os.path.basename(log) not in ("run.log", "post.log", "command.log"):
            continue
        with open(log, errors="replace") as f:
            for m in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", f.read(), re.M):
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return out


def read_run(folder, bench, corner):
    """The Run of BENCH.CORNER.log in `folder`, or None when there is no log."""
    path = os.path.join(folder, f"{bench}.{corner}.log")
    if not os.path.exists(path):
        return None
    with open(path) as f:
        return Run(f.read(), bench, corner, folder)


def rows_by_figure(config):
    """{"bench.figure": [(row, stretch)]} of the [[spec]] rows of the configuration `config`."""
    with open(config, "rb") as f:
        spec = tomllib.load(f).get("spec", [])
    out = {}
    for r in spec:
        out.setdefault(r["figure"], []).append((r["name"], bool(r.get("stretch", False))))
    return out


def cell(run, bench, figure, rows):
    """The table's text for one figure of one run."""
    if run is None:
        return "not run"
    if run.figures is None:
        return "no figures"
    if figure not in run.figures:
        return "not printed"
    status = [(run.rows.get(name, ""), stretch) for name, stretch in rows.get(f"{bench}.{figure}", [])]
    missed = [stretch for s, stretch in status if s.startswith("missed")]
    mark = " (missed)" if not all(missed) else " (stretch missed)" if missed else ""
    # printed, yet a row on it not judged (signoff's 'not measured', as for a figure far under its limit)
    if any(s.startswith("not measured") for s, _ in status):
        mark += " (not measured)"
    return run.figures[figure] + mark


def table(folder, config):
    """The figure table's lines, in Markdown."""
    rows = rows_by_figure(config)
    runs = {}
    lines = ["| bench | figure | " + " | ".join(CROSSINGS) + " |", "|---|---|" + "---|" * len(CROSSINGS)]
    for bench, figure, unit in FIGURES:
        cells = []
        for corner in CROSSINGS:
            if (bench, corner) not in runs:
                runs[bench, corner] = read_run(folder, bench, corner)
            cells.append(cell(runs[bench, corner], bench, figure, rows))
        label = f"{figure} ({unit})" if unit else figure
        lines.append(f"| {bench} | {label} | " + " | ".join(cells) + " |")
    return lines


def misses(folder):
    """Lines naming each row missed or not measured, as its log gives it, and each run without figures with
    its log's lines that tell why (errors, 'timestep too small', a failed meas) or, lacking those, its last
    lines."""
    out = []
    benches = list(dict.fromkeys(b for b, _, _ in FIGURES))
    for bench in benches:
        for corner in CROSSINGS:
            run = read_run(folder, bench, corner)
            if run is None:
                out.append(f"{bench}.{corner}: not run")
                continue
            for line in run.text.splitlines():
                if re.match(r"row \S+, (missed|not measured)", line):
                    out.append(f"{bench}.{corner}: {line}")
            if run.figures is None:
                why = [x for x in run.text.splitlines() if not x.startswith("row ")
                       and re.search(r"error|timestep too small|failed|exited|out of interval", x, re.I)]
                out.append(f"{bench}.{corner}: no figures")
                out += ["    " + x.strip() for x in (why or run.text.splitlines()[-5:])[:12]]
    return out


def main(argv):
    args = [a for a in argv if not a.startswith("--")]
    folder = args[0] if args else os.path.join(HERE, "..", "build", "crossings")
    config = os.path.join(HERE, "..", "benches", "crossings.toml")
    print("\n".join(misses(folder) if "--misses" in argv else table(folder, config)))


if __name__ == "__main__":
    main(sys.argv[1:])
