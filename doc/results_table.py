"""Writes the README's results table from a whole `signoff run` of signoff/aldtri.toml: signoff's own
spec/table.md (limit, worst, where, least, greatest, and the status, which names the netlist: schematic or
extracted), a row a line named by its `about`, joined to the row names of the configuration.

    python3 doc/results_table.py [RUN]      (RUN: the run's folder, default build/signoff/aldtri)

Prints the table in Markdown; exits 1, printing why, when a file, a row or a column is missing.
"""
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rows_by_about():
    """{about: name} of every row in signoff/aldtri.toml and the limits file it includes."""
    out = {}
    with open(os.path.join(ROOT, "signoff", "aldtri.toml"), "rb") as f:
        conf = tomllib.load(f)
    with open(os.path.join(ROOT, conf["include"]), "rb") as f:
        specs = tomllib.load(f)["spec"] + conf.get("spec", [])
    for s in specs:
        out[s.get("about", s["name"])] = s["name"]
    return out, specs


def cells(line):
    """The cells of a Markdown table line; an escaped bar (as in |Vds|) stays in its cell."""
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "aldtri")
    try:
        names, specs = rows_by_about()
        with open(os.path.join(run, "spec", "table.md")) as f:
            lines = [ln.rstrip("\n") for ln in f if ln.startswith("|")]
    except (OSError, KeyError) as e:
        sys.exit(f"results_table.py: error: {e}")
    head = cells(lines[0])
    want = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if head != want:
        sys.exit(f"results_table.py: error: table.md columns {head}, expected {want}")
    print("| row | limit | worst | where | least .. greatest | status |")
    print("|---|---|---|---|---|---|")
    seen = set()
    for ln in lines[2:]:
        c = dict(zip(want, cells(ln)))
        name = names.get(c["Row"])
        if name is None:
            sys.exit(f"results_table.py: error: no row of the configuration reads {c['Row']!r}")
        seen.add(name)
        unit = f" {c['Unit']}" if c["Unit"] else ""
        worst = f"{c['Worst']}{unit}" if c["Worst"] else ""
        span = f"{c['Least']} .. {c['Greatest']}" if c["Least"] else ""
        print(f"| {name} | {c['Limit']} | {worst} | {c['Where']} | {span} | {c['Status']} |")
    missing = [s["name"] for s in specs if s["name"] not in seen]
    if missing:
        sys.exit(f"results_table.py: error: rows not in table.md: {', '.join(missing)}")


if __name__ == "__main__":
    main()
