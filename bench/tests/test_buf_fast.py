# ============================================================================
# test_buf_fast.py    buffer operating point on the extracted netlist, fast corner
# ============================================================================

import re
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from figures import FigureError, agree, parse_figures
import rbias
from runner import BenchError, bench_figures, extracted_netlist
from rail import per_site_ok

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "buf_fast.sp"
CONFIG = ROOT / "signoff" / "ipcalm.toml"
CASE_LOG = ROOT / "tests" / "cases" / "bench" / "buf_fast_schematic.out"

VDD = 1.32
SITES = 11
CORNER = [".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_bcs", ".temp -40", f".param vdd={VDD}"]

NAMES = ["itail_alow_ua", "itail_ahigh_ua", "itail_ua", "itail_per_site_ua", "iref_ua", "vbn_v",
         "y_ahigh_v", "y_n_ahigh_v", "y_alow_v", "y_n_alow_v"]

# Output levels of the ipcalm architecture, section 2.1
LOWEST_ONE_V = VDD - 0.05
HIGHEST_ZERO_V = VDD - 0.25

# Hand calculation of the tail current. The replica of ipcalm_rbias_1 is a
# drive 1 half-cell at half current (loads and tails in series), so the
# buffer's tail, one unit tail at the same VBN, carries twice the replica's
# current (iref_ua). The switch's gate at VDD against the pair's input high,
# the stacked tails' drain voltages and the loop's static error separate the
# two by a few percent.
MIRROR_BAND_PCT = 10


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buf_fast")
    try:
        bias = extracted_netlist("ipcalm_rbias_1")
        sensed = folder / "ipcalm_rbias_1_sensed.spice"
        sensed.write_text(rbias.replica_sensed(bias.read_text()))
        lines = [*CORNER, f'.include "{bias}"', f'.include "{sensed}"']
        return bench_figures("ipcalm_buf_1", DECK, lines, folder, [*NAMES, "vbn_sense_v"])
    except (BenchError, rbias.NetlistError) as error:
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
    size = re.search(r"SIZE\s+([\d.]+)\s+BY", (ROOT / "lef" / "ipcalm_buf_1.lef").read_text())
    assert size, "no SIZE in lef/ipcalm_buf_1.lef"
    assert round(float(size[1]) / 0.48) == SITES
    assert re.search(rf"(?m)^\.param sites\s*=\s*{SITES}\s*$", DECK.read_text())


def test_tail_current_is_the_greater_state(figures):
    states = [figures["itail_alow_ua"], figures["itail_ahigh_ua"]]
    assert agree(figures["itail_ua"], max(states), 0.01), figures


def test_sensed_copy_sits_at_the_fixture_vbn(figures):
    assert abs(figures["vbn_sense_v"] - figures["vbn_v"]) <= 1e-3, figures


def test_tail_current_matches_hand_calculation(figures):
    assert agree(figures["itail_ua"], figures["iref_ua"], MIRROR_BAND_PCT), (figures["itail_ua"], figures["iref_ua"])


def test_outputs_follow_a(figures):
    assert figures["y_ahigh_v"] >= LOWEST_ONE_V, figures
    assert figures["y_n_ahigh_v"] <= HIGHEST_ZERO_V, figures
    assert figures["y_alow_v"] <= HIGHEST_ZERO_V, figures
    assert figures["y_n_alow_v"] >= LOWEST_ONE_V, figures


def test_deck_holds_the_signoff_fixture():
    cells = tomllib.loads(CONFIG.read_text()).get("cell", [])
    fixture = next((cell.get("fixture", "") for cell in cells if cell.get("name") == "ipcalm_buf_1"), "")
    lines = [" ".join(line.split()) for line in fixture.splitlines() if line.strip()]
    deck = {" ".join(line.split()) for line in DECK.read_text().splitlines()}
    assert lines, f"{CONFIG.name} has no fixture for ipcalm_buf_1"
    assert [line for line in lines if line not in deck] == []


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def test_reads_every_figure_of_a_log():
    figures = parse_figures(CASE_LOG.read_text(), NAMES)
    assert figures["itail_ua"] == 147.3598 and figures["y_n_alow_v"] == 1.298212


def test_missing_figure_raises():
    text = CASE_LOG.read_text().replace("iref_ua =", "iref =")
    with pytest.raises(FigureError, match="iref_ua"):
        parse_figures(text, NAMES)


def test_garbled_figure_raises():
    text = CASE_LOG.read_text().replace("itail_per_site_ua = 1.637331e+01", "itail_per_site_ua = 1.637331e+01uA")
    with pytest.raises(FigureError, match="garbled"):
        parse_figures(text, NAMES)
