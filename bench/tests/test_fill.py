# ============================================================================
# test_fill.py        fill bench, its measurement and second methods
# ============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from figures import agree, parse_figures
from runner import BenchError, extracted_netlist, run_deck

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "fill.sp"
CASES = ROOT / "tests" / "cases" / "bench"
LIMITS = ROOT / "signoff" / "ipcalm.limits.toml"
CELLS = ("ipcalm_fill_1", "ipcalm_fill_2", "ipcalm_fill_4")
NAMES = ["vbn_v", "leak_na", "cbias_ff", "cbias_q_ff"]

CORNER = [".lib cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2"]

# Oxide capacitance from sg13g2_lv_nmos_psp in sg13g2_moslv_parm.lib:
# TOXO = 2.2404 nm (times sg13g2_lv_nmos_toxo = 1.0 in mos_tt), EPSROXO = 3.9.
COX_FF_PER_UM2 = 3.9 * 8.854e-12 / 2.2404e-9 * 1e3
GATE_AREA_UM2 = 1.13 * 2.52

# The capacitor sits at the tap's VBN (0.55 V), so the inversion layer and
# its charge centroid leave about 0.75 of Cox, as for the tap.
INVERSION_FACTOR = 0.75
ESTIMATE_BAND_PCT = 20

# ngspice's own tolerances on a known current or capacitor
STAND_IN_PCT = 0.5


def run(netlist, folder):
    return parse_figures(run_deck(DECK, CORNER, netlist, folder), NAMES)


def limit(row, bound):
    rows = [spec for spec in tomllib.loads(LIMITS.read_text())["spec"] if spec["name"] == row]
    assert len(rows) == 1, f"{LIMITS} holds {len(rows)} rows {row}"
    return rows[0][bound]


# ----------------------------------------------------------------------------
# Bench run on the extracted cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fill")
    try:
        cells = folder / "fill_cells.spice"
        cells.write_text("".join(f'.include "{extracted_netlist(cell)}"\n' for cell in CELLS))
        return run(cells, folder)
    except BenchError as error:
        pytest.fail(str(error))


def test_ac_and_charge_methods_agree(figures):
    assert agree(figures["cbias_ff"], figures["cbias_q_ff"], 5), figures


def test_capacitance_matches_hand_estimate(figures):
    estimate = GATE_AREA_UM2 * COX_FF_PER_UM2 * INVERSION_FACTOR
    assert agree(figures["cbias_ff"], estimate, ESTIMATE_BAND_PCT), (figures["cbias_ff"], estimate)


def test_bias_at_a_drive_1_tail(figures):
    assert 0.45 < figures["vbn_v"] < 0.65, figures


def test_leakage_is_a_magnitude(figures):
    assert figures["leak_na"] > 0, figures


# ----------------------------------------------------------------------------
# Measurement on stand-in cells of known current and capacitance
# ----------------------------------------------------------------------------

# 0.70 nA on the first source of the list (out of fill_1's VDD, a negative
# current) and on the last (into fill_4's VBN, a positive one), with 0.30 nA
# on the other
@pytest.mark.parametrize("case", ["fill_largest_first", "fill_largest_last"])
def test_largest_current_in_either_order(case, tmp_path):
    figures = run(CASES / f"{case}.spice", tmp_path)
    assert agree(figures["leak_na"], 0.70, STAND_IN_PCT), figures
    assert agree(figures["cbias_ff"], 20.0, STAND_IN_PCT), figures
    assert agree(figures["cbias_q_ff"], 20.0, STAND_IN_PCT), figures


def test_figures_just_past_the_limits(tmp_path):
    figures = run(CASES / "fill_past_limits.spice", tmp_path)
    assert agree(figures["leak_na"], 1.01, STAND_IN_PCT), figures
    assert agree(figures["cbias_ff"], 9.9, STAND_IN_PCT), figures
    assert figures["leak_na"] > limit("fill_leak", "max")
    assert figures["cbias_ff"] < limit("fill_cbias", "min")


def test_figures_just_within_the_limits(tmp_path):
    figures = run(CASES / "fill_within_limits.spice", tmp_path)
    assert agree(figures["leak_na"], 0.99, STAND_IN_PCT), figures
    assert agree(figures["cbias_ff"], 10.1, STAND_IN_PCT), figures
    assert figures["leak_na"] <= limit("fill_leak", "max")
    assert figures["cbias_ff"] >= limit("fill_cbias", "min")


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["fill_missing_cell", "fill_garbled"])
def test_broken_netlist_fails(case, tmp_path):
    with pytest.raises(BenchError):
        run(CASES / f"{case}.spice", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        run(tmp_path / "absent.spice", tmp_path)
