"""Prints the figure table of doc/crossings.md from the logs that `make crossings` leaves in
build/crossings/ (BENCH.CROSSING.log, signoff's own output):

    python3 doc/crossings_table.py > /tmp/table.md

A figure of a missed row is marked '(missed)', of a missed stretch row '(stretch missed)'; a run whose log holds no figure line reads 'no figures'.
"""
import os
import re
import sys

CROSSINGS = ["ss_hot_hi", "ff_cold_lo", "ff_hot_lo", "ss_hot_lo", "ss_rbcs", "ff_rwcs"]
FIGURES = [
    ("osc", "f500_khz", "kHz, code 16"), ("osc", "f250_khz", "kHz, code 16"),
    ("osc", "duty500_pct", "%"), ("osc", "duty250_pct", "%"),
    ("osc", "pp500_err_pct", "%"), ("osc", "pp250_err_pct", "%"),
    ("osc", "td_h_ns", "ns"), ("osc", "td_l_ns", "ns"), ("osc", "clk_swing_pct", "%"),
    ("osc", "ratio_err_pct", "%, stretch"), ("osc", "code500", ""), ("osc", "code250", ""),
    ("spike", "top500_mv", "mV"), ("spike", "bottom500_mv", "mV"),
    ("spike", "top250_mv", "mV"), ("spike", "bottom250_mv", "mV"),
    ("spike", "casc500_margin_mv", "mV"), ("spike", "casc250_margin_mv", "mV"),
    ("spike", "dump_dn500_mv", "mV"), ("spike", "dump_dp500_mv", "mV"),
    ("spike", "dump_dn250_mv", "mV"), ("spike", "dump_dp250_mv", "mV"),
    ("startup", "t500_us", "us"), ("startup", "t250_us", "us"),
    ("stab", "pm_v2i_deg", "deg"), ("stab", "pm_fn_deg", "deg"), ("stab", "pm_fp_deg", "deg"),
    ("drift", "drift500_pct", "%"), ("drift", "drift250_pct", "%"),
    ("mode", "runts", ""), ("mode", "step_range_mv", "mV"), ("mode", "step_trim_mv", "mV"),
]


def read_log(path, bench, corner):
    """({figure: text}, {figure of a missed row}) from one signoff log; None when there is no log."""
    if not os.path.exists(path):
        return None
    text = open(path).read()
    figures, missed = {}, set()
    m = re.search(rf"^{bench} {corner}: (.*)$", text, re.M)
    if m:
        for item in m.group(1).split(", "):
            name, _, value = item.partition("=")
            figures[name.strip()] = value.strip()
    for m in re.finditer(r"^row (\S+), missed[^:]*: .*$", text, re.M):
        missed.add(m.group(1))
    return figures, missed, text


def main(folder):
    print("| bench | figure | " + " | ".join(CROSSINGS) + " |")
    print("|---|---|" + "---|" * len(CROSSINGS))
    for bench, figure, unit in FIGURES:
        cells = []
        for corner in CROSSINGS:
            got = read_log(os.path.join(folder, f"{bench}.{corner}.log"), bench, corner)
            if got is None:
                cells.append("not run")
                continue
            figures, missed, text = got
            if figure not in figures:
                cells.append("no figures")
                continue
            hit = [r for r in missed_rows(missed) if f'figure = "{bench}.{figure}"' in r]
            mark = ""
            if any("stretch = true" not in r for r in hit):
                mark = " (missed)"
            elif hit:
                mark = " (stretch missed)"
            cells.append(figures[figure] + mark)
        label = f"{figure} ({unit})" if unit else figure
        print(f"| {bench} | {label} | " + " | ".join(cells) + " |")


ROWS = {}


def missed_rows(missed):
    """The [[spec]] blocks of benches/crossings.toml whose names are in `missed`, as text."""
    if not ROWS:
        text = open(os.path.join(os.path.dirname(__file__), "..", "benches", "crossings.toml")).read()
        for block in text.split("[[spec]]")[1:]:
            m = re.search(r'name = "([^"]+)"', block)
            ROWS[m.group(1)] = block
    return [ROWS[name] for name in missed if name in ROWS]


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "build", "crossings"))
