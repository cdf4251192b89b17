"""One-thread time of a signoff run, summed over its runs, from the logs it leaves:

    python3 benches/meas/run_times.py build/signoff/NAME [...]

signoff writes each tool's command line to X.log.cmd as the tool starts and its output to X.log until it
ends, one folder a run (a bench at a corner or sample, a post script, an extraction, DRC, LVS). A run's
time is the last write of X.log less the write of X.log.cmd; each ran on one thread (ngspice with
num_threads=1, one command or post script), so the sum is the run's one-thread time; a run.log beside a
run/ folder of runs (a planted fault's, which spans them) is left out. Prints each
configuration's and each bench's sum, and the total, in s. Exit 1, printing why, when a folder holds no
run or a command has no log.
"""
import os
import sys
from collections import defaultdict


class TimesError(Exception):
    """Run times that cannot be read from the folder given."""


def has_runs(folder):
    """Whether `folder` holds a run of its own (a *.log.cmd anywhere below it): a planted fault's run.log
    spans the runs of its run/ folder, which are counted themselves."""
    return any(n.endswith(".log.cmd") for _, _, files in os.walk(folder) for n in files)


def runs(top):
    """[(group, seconds)] of every X.log.cmd under `top`: group is the path from `top` to the run's folder,
    less its last part (spec/osc for spec/osc/tt)."""
    if not os.path.isdir(top):
        raise TimesError(f"{top}: no such folder")
    out = []
    for here, _, files in os.walk(top):
        for name in files:
            if not name.endswith(".log.cmd"):
                continue
            cmd = os.path.join(here, name)
            log = cmd[:-len(".cmd")]
            if name == "run.log.cmd" and has_runs(os.path.join(here, "run")):
                continue
            if not os.path.isfile(log):
                raise TimesError(f"{cmd}: no {os.path.basename(log)} beside it")
            dt = os.path.getmtime(log) - os.path.getmtime(cmd)
            if dt < 0:
                raise TimesError(f"{log}: written before its command")
            group = os.path.dirname(os.path.relpath(here, top)) or "."
            out.append((group, dt))
    if not out:
        raise TimesError(f"{top}: no run (no *.log.cmd)")
    return out


def main(tops):
    total = 0.0
    try:
        found = [(top, runs(top)) for top in tops]
    except TimesError as e:
        print(f"run_times.py: error: {e}")
        return 1
    for top, items in found:
        sums = defaultdict(float)
        counts = defaultdict(int)
        for group, dt in items:
            sums[group] += dt
            counts[group] += 1
        for group in sorted(sums, key=lambda g: -sums[g]):
            print(f"  {os.path.basename(top)}/{group}: {counts[group]} runs, {sums[group]:.0f} s")
        sub = sum(sums.values())
        print(f"{os.path.basename(top)}: {len(items)} runs, {sub:.0f} s")
        total += sub
    print(f"one-thread time = {total:.0f} s")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print(__doc__)
        sys.exit(1)
    sys.exit(main(sys.argv[1:]))
