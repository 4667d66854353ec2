# ============================================================================
# test_and2_fast.py   AND2 operating point on the extracted netlist, fast corner
# ============================================================================

import re
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import and2
from figures import FigureError, agree, parse_figures
import rbias
from runner import BenchError, extracted_netlist
from rail import per_site_ok

ROOT = Path(__file__).resolve().parents[2]
CELL = "ipcalm_and2_1"
DECK = and2.OP_DECK
CONFIG = ROOT / "signoff" / "ipcalm.toml"
CASE_LOG = ROOT / "tests" / "cases" / "bench" / "and2_fast_schematic.out"

VDD = 1.32
SITES = 22
CORNER = [".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_bcs", ".temp -40", f".param vdd={VDD}"]
STATES = ("00", "10", "01", "11")

NAMES = [*(f"{name}_{state}" for name in ("itail_ua", "y_v", "y_n_v") for state in STATES),
         "itail_ua", "itail_per_site_ua", "iref_ua", "vbn_v", "vbn_sense_v"]

# Output levels of the ipcalm architecture, section 2.1
LOWEST_ONE_V = VDD - 0.05
HIGHEST_ZERO_V = VDD - 0.25

# The AND2's tail is one unit tail at the replica's VBN, as the buffer's is,
# so it carries about twice the replica's current (test_buf_fast.py gives
# the reasons for the band).
MIRROR_BAND_PCT = 10


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    try:
        return and2.op_figures(extracted_netlist(CELL), CORNER, tmp_path_factory.mktemp("and2_fast"), NAMES)
    except (BenchError, FigureError, rbias.NetlistError) as error:
        pytest.fail(str(error))


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_tail_current_per_site_within_rail_limit(figures):
    print(f"fast_1p32V_m40C: tail {figures['itail_ua']:.1f} uA over {SITES} sites, "
          f"{figures['itail_per_site_ua']:.2f} uA a site")
    assert agree(figures["itail_per_site_ua"], figures["itail_ua"] / SITES, 0.1), figures
    assert per_site_ok(figures["itail_per_site_ua"]), figures


def test_deck_sites_match_the_cell():
    lef = ROOT / "lef" / f"{CELL}.lef"
    assert lef.exists(), f"{lef.name} is missing"
    size = re.search(r"SIZE\s+([\d.]+)\s+BY", lef.read_text())
    assert size, f"no SIZE in lef/{CELL}.lef"
    assert round(float(size[1]) / 0.48) == SITES
    assert re.search(rf"(?m)^\.param sites\s*=\s*{SITES}\s*$", DECK.read_text())


def test_tail_current_is_the_greatest_state(figures):
    assert agree(figures["itail_ua"], max(figures[f"itail_ua_{state}"] for state in STATES), 0.01), figures


def test_sensed_copy_sits_at_the_fixture_vbn(figures):
    assert abs(figures["vbn_sense_v"] - figures["vbn_v"]) <= 1e-3, figures


def test_tail_current_matches_hand_calculation(figures):
    assert agree(figures["itail_ua"], figures["iref_ua"], MIRROR_BAND_PCT), (figures["itail_ua"], figures["iref_ua"])


@pytest.mark.parametrize("state", STATES)
def test_outputs_follow_a_and_b(figures, state):
    if state == "11":
        assert figures[f"y_v_{state}"] >= LOWEST_ONE_V and figures[f"y_n_v_{state}"] <= HIGHEST_ZERO_V, figures
    else:
        assert figures[f"y_v_{state}"] <= HIGHEST_ZERO_V and figures[f"y_n_v_{state}"] >= LOWEST_ONE_V, figures


def test_deck_holds_the_signoff_fixture():
    cells = tomllib.loads(CONFIG.read_text()).get("cell", [])
    fixture = next((cell.get("fixture", "") for cell in cells if cell.get("name") == CELL), "")
    lines = [" ".join(line.split()) for line in fixture.splitlines() if line.strip()]
    deck = {" ".join(line.split()) for line in DECK.read_text().splitlines()}
    assert lines, f"{CONFIG.name} has no fixture for {CELL}"
    assert [line for line in lines if line not in deck] == []


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def test_reads_every_figure_of_a_log():
    found = parse_figures(CASE_LOG.read_text(), NAMES)
    assert found["itail_ua"] == 126.203 and found["y_n_v_11"] == 0.880591
    assert found["itail_ua"] == max(found[f"itail_ua_{state}"] for state in STATES)


def test_missing_figure_raises():
    text = CASE_LOG.read_text().replace("iref_ua =", "iref =")
    with pytest.raises(FigureError, match="iref_ua"):
        parse_figures(text, NAMES)


def test_garbled_figure_raises():
    text = CASE_LOG.read_text().replace("itail_per_site_ua = 5.73649", "itail_per_site_ua = 5.73649uA")
    with pytest.raises(FigureError, match="garbled"):
        parse_figures(text, NAMES)
