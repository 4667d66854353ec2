# ============================================================================
# test_figures.py     figure parsing and agreement
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from figures import FigureError, agree, parse_figures

LOG = """
Circuit: ipcalm tap vbn decoupling bench

No. of Data Rows : 1
vbn_v = 5.5220820000e-01
No. of Data Rows : 1
cbias_ff = 6.1895300000e+01
No. of Data Rows : 814
qstep               =  -6.20360e-16 from=  1.00000e-09 to=  4.00000e-09
cbias_q_ff = 6.2036000000e+01
Note: Simulation executed from .control section
"""


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_reads_printed_and_measured_figures():
    figures = parse_figures(LOG, ["vbn_v", "cbias_ff", "cbias_q_ff"])
    assert figures == {"vbn_v": 0.5522082, "cbias_ff": 61.8953, "qstep": -6.2036e-16, "cbias_q_ff": 62.036}


def test_reads_zero_imaginary_part():
    assert parse_figures("cbias_ff = 6.1e+01,0.000000e+00") == {"cbias_ff": 61.0}


@pytest.mark.parametrize("line", [
    "cbias_ff = nan",
    "cbias_ff = failed",
    "cbias_ff = 6.1e+01x",
    "cbias_ff = 6.1e+01,2.0e+00",
    "cbias_ff =",
    "cbias_ff = 1e999",
])
def test_garbled_line_raises(line):
    with pytest.raises(FigureError, match="garbled"):
        parse_figures(LOG + line + "\n")


def test_missing_figure_raises():
    with pytest.raises(FigureError, match="cbias_ff"):
        parse_figures(LOG.replace("cbias_ff =", "cbias_pf ="), ["cbias_ff", "cbias_q_ff"])


def test_empty_log_raises():
    with pytest.raises(FigureError):
        parse_figures("", ["cbias_ff"])


def test_figure_printed_twice_raises():
    with pytest.raises(FigureError, match="twice"):
        parse_figures(LOG + "cbias_ff = 1.0\n")


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def test_doubled_value_fails():
    assert not agree(61.9, 2 * 61.9, 5)
    assert not agree(2 * 61.9, 61.9, 5)


@pytest.mark.parametrize("a, b, expected", [
    (100.0, 104.99, True),
    (100.0, 105.0, True),
    (100.0, 105.01, False),
    (100.0, 95.3, True),
    (100.0, 95.2, False),
])
def test_limit_in_both_orders(a, b, expected):
    assert agree(a, b, 5) is expected
    assert agree(b, a, 5) is expected


def test_opposite_signs_fail():
    assert not agree(1.0, -1.0, 5)


@pytest.mark.parametrize("a, b, pct", [(float("nan"), 1.0, 5), (1.0, float("inf"), 5), (1.0, 1.0, -1)])
def test_unusable_input_raises(a, b, pct):
    with pytest.raises(ValueError):
        agree(a, b, pct)
