"""Tests of doc/crossings_table.py on the logs of tests/cases/crossings/, kept as .txt and copied to their
.log names: trim.ss_hot_hi, osc.ss_hot_hi (with its post script's log), power_on.ff_rwcs and
supply.ff_cold_lo are logs of `make crossings` as signoff wrote them; osc.ss_hot_lo and drift.ff_hot_lo are
written in their form, with known figures and row lines; osc.ff_rwcs has no log."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crossings")
CONFIG = os.path.join(ROOT, "benches", "crossings.toml")
sys.path[:0] = [os.path.join(ROOT, "doc")]

import crossings_table  # noqa: E402

ROWS = crossings_table.rows_by_figure(CONFIG)


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """A copy of tests/cases/crossings with each X.txt as X.log and post_log.txt as post.log."""
    d = tmp_path_factory.mktemp("crossings")
    shutil.copytree(CASES, d, dirs_exist_ok=True)
    for here, _, files in os.walk(d):
        for name in files:
            new = "post.log" if name == "post_log.txt" else name[:-len(".txt")] + ".log"
            os.rename(os.path.join(here, name), os.path.join(here, new))
    return str(d)


@pytest.fixture
def cell(logs):
    return lambda bench, figure, corner: crossings_table.cell(crossings_table.read_run(logs, bench, corner),
                                                              bench, figure, ROWS)


def test_figure_met(cell):
    assert cell("osc", "td_h_ns", "ss_hot_lo") == "14.929"
    assert cell("osc", "duty500_pct", "ss_hot_lo") == "50.029"


def test_figure_line_of_a_row_with_at(cell):
    # 'trim ss_hot_hi temp=27 vdd=3.3: ...'
    assert cell("trim", "code500", "ss_hot_hi") == "29"
    assert cell("trim", "table250_diff", "ss_hot_hi") == "0"
    assert cell("trim", "f500_err_pct", "ss_hot_hi") == "-0.4113"


def test_figure_line_cut(cell):
    # '... duty500_pct=50.05 and 5 more': the five from the post script's log, to 5 digits
    assert cell("osc", "duty500_pct", "ss_hot_hi") == "50.05"
    assert cell("osc", "duty250_pct", "ss_hot_hi") == "49.994"
    assert cell("osc", "ratio_err_pct", "ss_hot_hi") == "-0.094856"
    assert cell("osc", "clk_swing_pct", "ss_hot_hi") == "101.08"


def test_missed_rows(cell):
    assert cell("osc", "td_l_ns", "ss_hot_lo") == "16.373 (missed)"
    assert cell("osc", "ratio_err_pct", "ss_hot_lo") == "0.6 (stretch missed)"
    # a binding and a stretch row on one figure, both missed; the stretch row alone
    assert cell("drift", "drift500_pct", "ff_hot_lo") == "4.5 (missed)"
    assert cell("drift", "drift250_pct", "ff_hot_lo") == "2.2846 (stretch missed)"


def test_run_without_figures(cell):
    # its first line, 'power_on ff_rwcs: the post of bench power_on exited with 1: ...', is not a figure line
    assert cell("power_on", "t500_us", "ff_rwcs") == "no figures"
    assert cell("power_on", "t250_us", "ff_rwcs") == "no figures"


def test_row_not_measured(cell):
    # printed, but signoff did not judge supply_down_supply: 0.00071563 against at most 1 uA
    assert cell("supply", "down_iddl_ua", "ff_cold_lo") == "0.00071563 (not measured)"
    assert cell("supply", "on_us", "ff_cold_lo") == "2.4457"


def test_figure_not_printed(cell):
    assert cell("osc", "clk_rise_ns", "ss_hot_lo") == "not printed"


def test_missing_log(cell):
    assert cell("osc", "f500_khz", "ff_rwcs") == "not run"


def test_table_and_misses(logs):
    lines = crossings_table.table(logs, CONFIG)
    assert len(lines) == 2 + len(crossings_table.FIGURES)
    row = next(x for x in lines if x.startswith("| osc | td_l_ns "))
    assert row == "| osc | td_l_ns (ns) | 10.22 | not run | not run | 16.373 (missed) | not run | not run |"
    found = crossings_table.misses(logs)
    assert ("osc.ss_hot_lo: row delay_bottom_500, missed on the schematic: 16.373 ns (at most 15) at ss_hot_lo"
            in found)
    i = found.index("power_on.ff_rwcs: no figures")
    assert "4 whole periods after 9e-06 s, need 5" in found[i + 1]
    assert "osc.ff_rwcs: not run" in found
