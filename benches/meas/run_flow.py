"""flow's command bench: the kit's stock OpenROAD flow on the control logic (flow/run.sh, into build/flow),
then its figures: the detailed router's violations, and the worst setup and hold slack of the final odb
timed with one corner loaded at a time (flow/sta.tcl, 5% derate from flow/constraint.sdc).

    python3 benches/meas/run_flow.py      (signoff's command, from the project root)

Prints route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns.
Exit 1, printing why, when the flow or a timing run fails or a figure can't be read.
"""
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aldtri_meas import MeasureError  # noqa: E402

WORK = "build/flow"
STEP = "ihp-sg13g2/aldtri_ctrl/base"
CORNERS = ("slow", "fast")
# the CLK status synchroniser's first flop: its input is asynchronous, false path by design
ASYNC_FIRST = re.compile(r"clk_q\[0\]\S*/D$")
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def route_violations(metrics_text, log_text):
    """The router's violations after its last iteration: detailedroute__route__drc_errors of the route
    step's metrics, which must equal the last 'Number of violations = N' of its log."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as e:
        raise MeasureError(f"route metrics are not JSON: {e}")
    n = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(n, int) or isinstance(n, bool) or n < 0:
        raise MeasureError(f"route metrics: detailedroute__route__drc_errors is {n!r}, not a count")
    logged = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not logged:
        raise MeasureError("the route log prints no 'Number of violations = N'")
    if int(logged[-1]) != n:
        raise MeasureError(f"route metrics say {n} violations, the log's last iteration {logged[-1]}")
    return n


def worst_slacks(text):
    """(setup, hold) worst slack in ns of one corner's timing log (report_worst_slack -max and -min).
    MeasureError on a warning or an error, an unconstrained endpoint other than the synchroniser's first
    flop, or a slack missing, repeated or not a number."""
    lines = text.splitlines()
    bad = [ln.strip() for ln in lines
           if re.search(r"\[(WARNING|ERROR)\b|^\s*Error\b|sta\.tcl: error", ln)]
    if bad:
        raise MeasureError("; ".join(bad[:3]))
    for k, ln in enumerate(lines):
        if re.match(r"\s*Warning: There (is|are) \d+ unconstrained endpoints?", ln):
            names = []
            for follow in lines[k + 1:]:
                if not follow.startswith("  "):
                    break
                names.append(follow.strip())
            others = [e for e in names if not ASYNC_FIRST.search(e)]
            if others or not names:
                raise MeasureError(f"unconstrained endpoints: {', '.join(others) or ln.strip()}")
        elif re.match(r"\s*Warning\b", ln):
            raise MeasureError(ln.strip())
    out = []
    for kind in ("max", "min"):
        found = [ln for ln in lines if re.match(rf"\s*worst slack {kind}\b", ln)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} lines 'worst slack {kind}' in the timing log, want 1")
        m = re.fullmatch(rf"\s*worst slack {kind}\s+{NUMBER}\s*", found[0])
        if not m:
            raise MeasureError(f"garbled line: {found[0].strip()!r}")
        out.append(float(m.group(1)))
    return tuple(out)


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasureError(f"missing {path}: {e.strerror}")


def main():
    try:
        if len(sys.argv) != 1:
            raise MeasureError("usage: run_flow.py (no arguments)")
        log = os.path.join(os.environ.get("SIGNOFF_DIR") or WORK, "flow.log")
        os.makedirs(os.path.dirname(log), exist_ok=True)
        with open(log, "w") as f:
            rc = subprocess.run(["bash", "flow/run.sh", WORK], stdout=f, stderr=subprocess.STDOUT).returncode
        if rc != 0:
            raise MeasureError(f"flow/run.sh exit {rc}: {read(log).strip()[-600:]}")
        logs = os.path.join(WORK, "logs", STEP)
        figures = [("route_violations", route_violations(read(os.path.join(logs, "5_2_route.json")),
                                                         read(os.path.join(logs, "5_2_route.log"))))]
        for corner in CORNERS:
            setup, hold = worst_slacks(read(os.path.join(WORK, f"sta_{corner}.log")))
            figures += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    except (MeasureError, OSError) as e:
        print(f"run_flow.py: error: {e}")
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
