# ============================================================================
# test_liberty_transient.py   one Liberty delay against ngspice's own .meas
# ============================================================================

import sys
from pathlib import Path

import pytest

from char import specify

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from figures import parse_figures  # noqa: E402
from runner import BenchError, extracted_netlist, run_deck  # noqa: E402

DECK = ROOT / "tests" / "cases" / "char" / "buf_delay_check.sp"
SLOW_RAMP_DECK = ROOT / "tests" / "cases" / "char" / "buf_delay_check_0p25.sp"
TYP_LIB = ROOT / "lib" / "ipcalm_typ_1p20V_25C.lib"
CORNER = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 25", ".param vdd=1.2"]

# the decks' points, and the agreement asked of the two methods
TRANSITION_NS = 0.06
SLOW_RAMP_NS = 0.25
LOAD_PF = 0.01
AGREE_PCT = 2


def _measure(deck, folder):
    try:
        bias = extracted_netlist("ipcalm_rbias_1")
        output = run_deck(deck, [*CORNER, f'.include "{bias}"'], extracted_netlist("ipcalm_buf_1"), folder)
    except BenchError as error:
        pytest.fail(str(error))
    return parse_figures(_last_print(output), ["rise_ps", "fall_ps"])


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return _measure(DECK, tmp_path_factory.mktemp("buf_delay_check"))


# At a 0.25 ns input transition the fall of A to Y lags its rise by about
# 10%, so this point shows a swapped edge where the 0.06 ns point cannot.
@pytest.fixture(scope="module")
def measured_slow_ramp(tmp_path_factory):
    return _measure(SLOW_RAMP_DECK, tmp_path_factory.mktemp("buf_delay_check_0p25"))


def test_slow_ramp_delays_match_an_independent_transient(measured_slow_ramp):
    arcs = {(a, y): (rise, fall) for a, y, rise, fall in
            specify.delays(TYP_LIB.read_text(), "ipcalm_buf_1", SLOW_RAMP_NS, LOAD_PF)}
    rise_ps, fall_ps = (value * 1e3 for value in arcs[("A", "Y")])
    print(f"A to Y at {SLOW_RAMP_NS} ns and {LOAD_PF * 1e3:g} fF: rise {measured_slow_ramp['rise_ps']:.2f} "
          f"against {rise_ps:.2f} ps, fall {measured_slow_ramp['fall_ps']:.2f} against {fall_ps:.2f} ps")
    assert measured_slow_ramp["rise_ps"] == pytest.approx(rise_ps, rel=AGREE_PCT / 100)
    assert measured_slow_ramp["fall_ps"] == pytest.approx(fall_ps, rel=AGREE_PCT / 100)


def test_slow_ramp_edges_differ_by_more_than_the_agreement(measured_slow_ramp):
    rise, fall = measured_slow_ramp["rise_ps"], measured_slow_ramp["fall_ps"]
    assert abs(rise - fall) > 2 * AGREE_PCT / 100 * rise, (rise, fall)


def _last_print(output):
    """The print lines of the control section, after the .meas reports."""
    lines = output.splitlines()
    start = max(index for index, line in enumerate(lines) if line.startswith("y_low = "))
    return "\n".join(lines[start:])


def test_liberty_delays_match_an_independent_transient(measured):
    arcs = {(a, y): (rise, fall) for a, y, rise, fall in
            specify.delays(TYP_LIB.read_text(), "ipcalm_buf_1", TRANSITION_NS, LOAD_PF)}
    rise_ps, fall_ps = (value * 1e3 for value in arcs[("A", "Y")])
    assert measured["rise_ps"] == pytest.approx(rise_ps, rel=AGREE_PCT / 100)
    assert measured["fall_ps"] == pytest.approx(fall_ps, rel=AGREE_PCT / 100)


# With rppd loads the two edges of A to Y lie within 2% of each other at this
# point (44.81 and 44.05 ps), so the comparison above no longer tells a swapped
# edge from a correct one.
@pytest.mark.xfail(strict=True, reason="rise and fall of the rppd buffer lie within 2% at the compared point")
def test_edges_differ_by_more_than_the_agreement(measured):
    assert abs(measured["rise_ps"] - measured["fall_ps"]) > 2 * AGREE_PCT / 100 * measured["rise_ps"]


# ----------------------------------------------------------------------------
# AND2 on its lower input
# ----------------------------------------------------------------------------

# B to Y_N at the specify point, where Y_N falls about 8% later than it
# rises, so a swapped edge shows at this point.
AND2_DECK = ROOT / "tests" / "cases" / "char" / "and2_delay_check.sp"
AND2_LOAD_PF = 0.005


@pytest.fixture(scope="module")
def measured_and2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("and2_delay_check")
    try:
        bias = extracted_netlist("ipcalm_rbias_1")
        output = run_deck(AND2_DECK, [*CORNER, f'.include "{bias}"'], extracted_netlist("ipcalm_and2_1"), folder)
    except BenchError as error:
        pytest.fail(str(error))
    lines = output.splitlines()
    start = max(index for index, line in enumerate(lines) if line.startswith("y_n_high = "))
    return parse_figures("\n".join(lines[start:]), ["rise_ps", "fall_ps"])


def test_and2_lower_input_delays_match_an_independent_transient(measured_and2):
    arcs = {(b, y): (rise, fall) for b, y, rise, fall in
            specify.delays(TYP_LIB.read_text(), "ipcalm_and2_1", TRANSITION_NS, AND2_LOAD_PF)}
    rise_ps, fall_ps = (value * 1e3 for value in arcs[("B", "Y_N")])
    print(f"B to Y_N at {TRANSITION_NS} ns and {AND2_LOAD_PF * 1e3:g} fF: rise {measured_and2['rise_ps']:.2f} "
          f"against {rise_ps:.2f} ps, fall {measured_and2['fall_ps']:.2f} against {fall_ps:.2f} ps")
    assert measured_and2["rise_ps"] == pytest.approx(rise_ps, rel=AGREE_PCT / 100)
    assert measured_and2["fall_ps"] == pytest.approx(fall_ps, rel=AGREE_PCT / 100)


def test_and2_edges_differ_by_more_than_the_agreement(measured_and2):
    rise, fall = measured_and2["rise_ps"], measured_and2["fall_ps"]
    assert abs(rise - fall) > 2 * AGREE_PCT / 100 * min(rise, fall), (rise, fall)
