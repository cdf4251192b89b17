"""trim bench: the documented code search of each range, at the corner signoff gives (3.3 V, 27 C).

signoff runs this command once for each corner and sample, in the project root, with SIGNOFF_DIR (the
run folder), SIGNOFF_HEADER (models, .temp, .param vdd, seed) and SIGNOFF_NETLIST (the bench's cells).
For each range (RANGE = 1: 500 kHz, RANGE = 0: 250 kHz):
  1. run the whole circuit at codes 8 and 23 and measure f (aldtri_meas.clock: the last 4 whole CLK
     periods after the settling time);
  2. solve log-linearly for the nominal frequency (aldtri_meas.trim_solve), clamped into 0..31;
  3. run the chosen code and both neighbours (codes already run are not run again) and keep the code
     with the least error (aldtri_meas.pick_best, ties to the lower code).
Prints f500_err_pct f250_err_pct code500 code250, and clamped = 1 if either solve fell outside 0..31.
Each run is a deck DIR/trim_RANGE_cCODE.sp (header, cells, spice/aldtri.spice, benches/top_drive.inc)
run by 'ngspice -b' on one thread, two at a time at most; it writes DIR/trim_RANGE_cCODE.dat (wrdata:
time, v(clk)) and DIR/trim_RANGE_cCODE.log. Exits 1, printing why, if a run or a figure fails.

    python3 benches/meas/trim.py                     the search (signoff's command)
    python3 benches/meas/trim.py --deck 500 8        print the deck of one run, and run nothing
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aldtri_meas import MeasureError, clock, pick_best, read_wave, trim_solve  # noqa: E402

ROOT = os.getcwd()          # signoff starts commands in the project root
FIRST_CODES = (8, 23)       # the two codes of the solve, a quarter in from each end
EN_ON = 100e-9              # EN rises here: the run starts from rest (uic), as benches/osc.sp
SPAN = 6.7                  # nominal periods after settling: 5 rising edges at down to 0.75 of nominal
# range: (RANGE pin level, nominal f in Hz, settling time after start in s)
RANGES = {500: (1, 500e3, 10e-6), 250: (0, 250e3, 12e-6)}

DECK = """* aldtri trim run: {khz} kHz range (RANGE = {rng}), trim code {code}
.include {header}
.include {netlist}
.include {root}/spice/aldtri.spice
.param rng={rng} tb4={b[4]} tb3={b[3]} tb2={b[2]} tb1={b[1]} tb0={b[0]} en_on={en_on:g}
.include {root}/benches/top_drive.inc
.save v(clk)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
tran 2n {stop:.4g} {settle:.4g} 10n uic
wrdata {name}.dat v(clk)
.endc
.end
"""


def deck(khz, code, header, netlist):
    """Deck text of one run: range khz (500 or 250) at trim code 0..31."""
    rng, f, settle = RANGES[khz]
    return DECK.format(khz=khz, rng=rng, code=code, b=[(code >> i) & 1 for i in range(5)], header=header,
                       netlist=netlist, root=ROOT, en_on=EN_ON, settle=settle, stop=stop_time(khz),
                       name=run_name(khz, code))


def stop_time(khz):
    """End of a run: settling time plus SPAN nominal periods."""
    _, f, settle = RANGES[khz]
    return settle + SPAN / f


def run_name(khz, code):
    return f"trim_{khz}_c{code:02d}"


def run(d, khz, code, header, netlist):
    """Simulate one run in folder d and return f in Hz; MeasureError when ngspice or the measure fails."""
    name = run_name(khz, code)
    with open(os.path.join(d, name + ".sp"), "w") as f:
        f.write(deck(khz, code, header, netlist))
    with open(os.path.join(d, name + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(d, name + ".log")) as log:
        bad = [ln.strip() for ln in log if ln.startswith("Error") or "aborted" in ln or "too small" in ln]
    if rc != 0 or bad:
        raise MeasureError(f"{name}: ngspice exit {rc}; {'; '.join(bad[:3])}")
    t, clk = read_wave(os.path.join(d, name + ".dat"), ["time", "v(clk)"])
    if t[-1] < stop_time(khz) * (1 - 1e-6):
        raise MeasureError(f"{name}: the run stopped at {t[-1]:.4g} s")
    return 1e3 * clock(t, clk, float(os.environ["SIGNOFF_VDD"])).f_khz


def search(d, header, netlist):
    """The code search of both ranges; returns {khz: (code, error %, clamped)}."""
    freqs = {khz: {} for khz in RANGES}

    def runs(todo):
        with ThreadPoolExecutor(max_workers=2) as ex:
            jobs = {(khz, c): ex.submit(run, d, khz, c, header, netlist) for khz, c in todo}
        for (khz, c), job in jobs.items():
            freqs[khz][c] = job.result()
            print(f"trim: {khz} kHz range, code {c}: {freqs[khz][c] / 1e3:.4f} kHz")

    runs([(khz, c) for khz in RANGES for c in FIRST_CODES])
    solved = {}
    for khz in RANGES:
        (a, b), f = FIRST_CODES, freqs[khz]
        solved[khz] = trim_solve(a, f[a], b, f[b], RANGES[khz][1])
    runs([(khz, c) for khz in RANGES for c in neighbours(solved[khz][0]) if c not in freqs[khz]])
    out = {}
    for khz in RANGES:
        code, err = pick_best([(c, freqs[khz][c]) for c in neighbours(solved[khz][0])], RANGES[khz][1])
        out[khz] = (code, err, solved[khz][1])
    return out


def neighbours(code):
    """The code and its neighbours inside 0..31."""
    return [c for c in (code - 1, code, code + 1) if 0 <= c <= 31]


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--deck":
        print(deck(int(sys.argv[2]), int(sys.argv[3]), "$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"), end="")
        return
    try:
        env = [os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")]
        if None in env or "" in env:
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
        res = search(*env[:3])
    except (MeasureError, OSError) as e:
        print(f"trim.py: error: {e}")
        sys.exit(1)
    print(f"f500_err_pct = {res[500][1]:.4f}")
    print(f"f250_err_pct = {res[250][1]:.4f}")
    print(f"code500 = {res[500][0]}")
    print(f"code250 = {res[250][0]}")
    print(f"clamped = {int(res[500][2] or res[250][2])}")


if __name__ == "__main__":
    main()
