"""A command bench for a deck whose device probes name a cell's devices by their nets, run on the netlist
signoff gives (schematic, or an extracted cell, whose devices are renumbered and split finger by finger),
then its post script if one is given.

    python3 benches/meas/run_probed.py DECK [POST] [--cell CELL]    (signoff's command, from the root)

A token %D:G:S% in DECK (drain, gate and source nets of CELL, default core) becomes the instance name,
lower case, of the first device of that cell with that gate and those drain and source nets, in either
order (a layout's device may be turned round; the probes take |Vds|), in $SIGNOFF_NETLIST. The deck runs in
$SIGNOFF_DIR after $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with $ROOT at the project root (in its text, and
in the environment for the files it includes), as signoff runs a deck; the figures it prints
("name = number") are printed, then POST's (its figures(dir, vdd, None)). Exit 1, printing why, when a
device, the run, a measure or a figure fails.
"""
import importlib.util
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aldtri_meas import MeasureError  # noqa: E402

TOKEN = re.compile(r"%([\w.]+):([\w.]+):([\w.]+)%")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def core_devices(text, cell="core"):
    """[(name, d, g, s)] of the X lines in .subckt `cell` of a netlist, lower case, continuations joined."""
    lines, out, inside = [], [], False
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        w = ln.lower().split()
        if not w:
            continue
        if w[0] == ".subckt":
            inside = len(w) > 1 and w[1] == cell
        elif w[0] == ".ends":
            inside = False
        elif inside and w[0].startswith("x") and len(w) >= 5:
            out.append((w[0], w[1], w[2], w[3]))
    if not out:
        raise MeasureError(f"no device of .subckt {cell} in the netlist")
    return out


def resolve(deck, devices, cell="core"):
    """The deck with each %d:g:s% token replaced by its device's name."""
    def name(m):
        d, g, s = (x.lower() for x in m.groups())
        for n, dd, gg, ss in devices:
            if gg == g and {dd, ss} == {d, s}:
                return n
        raise MeasureError(f"no device of the {cell} with drain {d}, gate {g}, source {s}")
    return TOKEN.sub(name, deck)


def figures(log_text):
    """[(name, value)] printed by the run; MeasureError on an ngspice error or a failed measure."""
    bad = [ln.strip() for ln in log_text.splitlines()
           if ln.lstrip().lower().startswith("error") or "failed!" in ln or "aborted" in ln or "too small" in ln]
    if bad:
        raise MeasureError("; ".join(bad[:3]))
    out = [(m.group(1), float(m.group(2))) for m in map(FIGURE.match, log_text.splitlines()) if m]
    if not out:
        raise MeasureError("the run printed no figure")
    return out


def run_deck(deck, d, header, netlist, root):
    """Run a deck's text in folder d as signoff runs a deck (its title, then header and netlist, then the
    rest), as run.sp with its output in run.log; the figures it printed, as figures() reads them."""
    title, rest = deck.split("\n", 1)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    with open(os.path.join(d, "run.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT,
                            env=dict(os.environ, ROOT=root)).returncode
    with open(os.path.join(d, "run.log")) as f:
        out = figures(f.read())
    if rc != 0:
        raise MeasureError(f"ngspice exit {rc}")
    return out


def arguments(argv):
    """(deck, post or None, cell) from the command line; MeasureError on any other form."""
    args, cell = list(argv), "core"
    if "--cell" in args:
        i = args.index("--cell")
        if i + 1 >= len(args):
            raise MeasureError("--cell needs a cell name")
        cell = args[i + 1]
        del args[i:i + 2]
    if len(args) not in (1, 2) or any(a.startswith("-") for a in args):
        raise MeasureError("usage: run_probed.py DECK [POST] [--cell CELL]")
    return args[0], (args[1] if len(args) == 2 else None), cell


def main():
    try:
        deck_path, post_path, cell = arguments(sys.argv[1:])
        env = [os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")]
        if None in env or "" in env:
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
        d, header, netlist, vdd = env
        root = os.getcwd()
        with open(netlist) as f:
            devices = core_devices(f.read(), cell)
        with open(deck_path) as f:
            deck = resolve(f.read(), devices, cell).replace("$ROOT", root)
        out = run_deck(deck, d, header, netlist, root)
        if post_path:
            spec = importlib.util.spec_from_file_location("post", post_path)
            post = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(post)
            out += post.figures(d, float(vdd), None)
    except (MeasureError, OSError) as e:
        print(f"run_probed.py: error: {e}")
        sys.exit(1)
    for n, v in out:
        print(f"{n} = {v:.6g}")


if __name__ == "__main__":
    main()
