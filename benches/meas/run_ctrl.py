"""ctrl's command bench: the control logic's self-checking bench around the model, and its reset test,
each compiled with Icarus (iverilog -g2012) and run with vvp.

    python3 benches/meas/run_ctrl.py      (signoff's command, from the project root)

Works in $SIGNOFF_DIR (a folder of its own when unset) and prints failures = N and unknown_outputs = N.
Exit 1, printing why, when a compile or a run fails, or a bench's count can't be read.
"""
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aldtri_meas import MeasureError  # noqa: E402

RTL = ["rtl/aldtri_ctrl.sv"]
# (top, sources, the count it prints, the lines that each add one to it)
BENCHES = [
    ("ctrl_tb", RTL + ["model/aldtri_model.sv", "benches/ctrl_tb.sv"], "failures", "FAIL"),
    ("ctrl_reset_tb", RTL + ["benches/ctrl_reset_tb.sv"], "unknown_outputs", "UNKNOWN"),
]
# vvp's own run-time errors
VVP_ERROR = re.compile(r"^\s*(ERROR|FATAL|VVP error|internal error)\b|\$fatal|\bsorry:", re.IGNORECASE)


def count(text, name, mark):
    """N of the one line 'name = N' in a bench's output, which must equal its lines starting with mark.
    MeasureError when the line is missing, repeated or garbled, or the two disagree."""
    lines = [ln for ln in text.splitlines() if re.match(rf"\s*{name}\s*=", ln)]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} lines '{name} = N' in the bench's output, want 1")
    m = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not m:
        raise MeasureError(f"garbled line: {lines[0].strip()!r}")
    n = int(m.group(1))
    marked = sum(ln.startswith(mark) for ln in text.splitlines())
    if marked != n:
        raise MeasureError(f"{name} = {n}, but {marked} lines start with {mark}")
    return n


def run_errors(text):
    """vvp's run-time error lines in a bench's output."""
    return [ln.strip() for ln in text.splitlines() if VVP_ERROR.search(ln)]


def run_bench(top, sources, work):
    """The output of one bench, compiled and run in work; MeasureError on a failed compile or run."""
    for src in sources:
        if not os.path.isfile(src):
            raise MeasureError(f"missing source {src}")
    vvp = os.path.join(work, f"{top}.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", vvp, *sources], capture_output=True, text=True)
    if c.returncode != 0:
        raise MeasureError(f"iverilog {top}: exit {c.returncode}: {(c.stdout + c.stderr).strip()[:800]}")
    r = subprocess.run(["vvp", "-n", vvp], cwd=work, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(os.path.join(work, f"{top}.log"), "w") as f:
        f.write(out)
    if r.returncode != 0:
        raise MeasureError(f"vvp {top}: exit {r.returncode}: {out.strip()[-800:]}")
    bad = run_errors(out)
    if bad:
        raise MeasureError(f"vvp {top}: {'; '.join(bad[:3])}")
    return out


def main():
    try:
        if len(sys.argv) != 1:
            raise MeasureError("usage: run_ctrl.py (no arguments)")
        work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ctrl.")
        figures = []
        for top, sources, name, mark in BENCHES:
            out = run_bench(top, sources, work)
            # the bench's own lines for the log; its counts are printed once, below
            sys.stdout.write("".join(f"{top}: {ln}\n" for ln in out.splitlines()
                                     if "=" not in ln and "$finish" not in ln))
            figures.append((name, count(out, name, mark)))
    except (MeasureError, OSError) as e:
        print(f"run_ctrl.py: error: {e}")
        sys.exit(1)
    for name, n in figures:
        print(f"{name} = {n}")


if __name__ == "__main__":
    main()
