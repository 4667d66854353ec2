# ============================================================================
# test_tap.py         tap bench on the extracted netlist, typical corner
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from figures import agree
from runner import BenchError, bench_figures

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "tap.sp"

CORNER = [".lib cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2"]

# Oxide capacitance from sg13g2_lv_nmos_psp in sg13g2_moslv_parm.lib:
# TOXO = 2.2404 nm (times sg13g2_lv_nmos_toxo = 1.0 in mos_tt), EPSROXO = 3.9.
COX_FF_PER_UM2 = 3.9 * 8.854e-12 / 2.2404e-9 * 1e3
GATE_AREA_UM2 = 2 * 2.65 * 1.0

# At the typical VBN (0.55 V) the capacitor is in inversion about 0.3 V above
# its 0.25 V threshold. The inversion layer (Qinv over 2kT/q, near 6 Cox) and
# its charge centroid (near 0.33 nm of extra oxide) are in series with the
# oxide, which leaves about 0.75 of Cox.
INVERSION_FACTOR = 0.75
ESTIMATE_BAND_PCT = 20


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    try:
        return bench_figures("ipcalm_tap_1", DECK, CORNER, tmp_path_factory.mktemp("tap"), ["vbn_v", "cbias_ff", "cbias_q_ff"])
    except BenchError as error:
        pytest.fail(str(error))


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_ac_and_charge_methods_agree(figures):
    assert agree(figures["cbias_ff"], figures["cbias_q_ff"], 5), figures


def test_capacitance_matches_hand_estimate(figures):
    estimate = GATE_AREA_UM2 * COX_FF_PER_UM2 * INVERSION_FACTOR
    assert agree(figures["cbias_ff"], estimate, ESTIMATE_BAND_PCT), (figures["cbias_ff"], estimate)
