# ============================================================================
# test_rbias_fast.py  replica bias supply current and tracking
# ============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import rbias
from figures import FigureError, parse_figures
from runner import BenchError, run_deck

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "rbias_fast.sp"
LIMITS = ROOT / "signoff" / "ipcalm.limits.toml"
CASE_LOG = ROOT / "tests" / "cases" / "bench" / "rbias_fast_schematic.out"

CORNERS = {
    "typ_1p20V_25C":   [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 25", ".param vdd=1.2"],
    "slow_1p08V_125C": [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".temp 125", ".param vdd=1.08"],
    "fast_1p32V_m40C": [".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_bcs", ".temp -40", ".param vdd=1.32"],
}

NAMES = ["vbn_v", "idd_ua", "irep_ua", "ihalf_ua", "tracking_pct", "rep_swing_v", "half_swing_v"]

# Replica tracking of a drive 1 cell, ipcalm architecture section 2.4
TRACKING_PCT = 2.0


def limit(row, bound="max"):
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    return next(spec[bound] for spec in rows if spec["name"] == row)


def tracking_within(tracking_pct):
    return abs(tracking_pct) <= TRACKING_PCT


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

# The operating points are taken on build/extracted/ipcalm_rbias_1.spice once
# it exists and on the schematic until then, which rbias.cell_netlist warns
# of.
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    path, kind = rbias.cell_netlist(folder)
    copy = folder / "ipcalm_rbias_1_sensed.spice"
    try:
        copy.write_text(rbias.replica_sensed(path.read_text()))
    except rbias.NetlistError as error:
        pytest.fail(f"{kind}: {error}")
    return path, copy, kind


@pytest.fixture(scope="module")
def corners(netlist, tmp_path_factory):
    path, copy, kind = netlist
    figures = {}
    for corner, lines in CORNERS.items():
        try:
            output = run_deck(DECK, [*lines, f'.include "{copy}"'], path, tmp_path_factory.mktemp(corner))
            figures[corner] = parse_figures(output, NAMES)
        except (BenchError, FigureError) as error:
            pytest.fail(f"{kind} at {corner}: {error}")
    return figures


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_fast_supply_current_within_limit(corners, netlist):
    figures = corners["fast_1p32V_m40C"]
    assert 0 < figures["irep_ua"] < figures["idd_ua"], (netlist[2], figures)
    assert figures["idd_ua"] <= limit("rbias_idd"), (netlist[2], figures)


def test_replica_holds_its_swing_at_every_corner(corners, netlist):
    for corner, figures in corners.items():
        vdd = float(CORNERS[corner][-1].split("=")[1])
        error_pct = abs(figures["rep_swing_v"] - vdd / 3) / (vdd / 3) * 100
        assert error_pct <= limit("rbias_swing_error"), (netlist[2], corner, figures)


@pytest.mark.parametrize("corner", CORNERS)
def test_tracking_of_a_drive_1_half_cell(corners, netlist, corner, record_property):
    figures = corners[corner]
    assert figures["ihalf_ua"] > 0 and figures["irep_ua"] > 0, (netlist[2], corner, figures)
    record_property(f"tracking_pct_{corner}", figures["tracking_pct"])

    print(f"{netlist[2]} {corner}: tracking {figures['tracking_pct']:+.2f}%, "
          f"half-cell {figures['ihalf_ua']:.1f} uA, replica {figures['irep_ua']:.1f} uA")
    assert tracking_within(figures["tracking_pct"]), (netlist[2], corner, figures)


# The loop at the fast corner, which is no signoff corner yet, on the same
# bench and against the same rows as signoff's runs
@pytest.mark.parametrize("crail", ["20f", "30p"])
def test_fast_loop_meets_the_rows(netlist, crail, tmp_path):
    path, _, kind = netlist
    try:
        figures = rbias.run(path, CORNERS["fast_1p32V_m40C"], tmp_path, crail)
    except (BenchError, FigureError, rbias.MeasureError, rbias.NetlistError) as error:
        pytest.fail(f"{kind} with {crail}: {error}")
    print(f"{kind} fast_1p32V_m40C crail={crail}: phase margin {figures['phase_margin_deg']:.1f} deg, "
          f"start-up {figures['startup_ns']:.0f} ns, swing error {figures['swing_error_pct']:.2f}%")
    assert figures["phase_margin_deg"] >= limit("rbias_phase_margin", "min"), (kind, crail, figures)
    assert figures["startup_ns"] <= limit("rbias_startup"), (kind, crail, figures)
    assert figures["swing_error_pct"] <= limit("rbias_swing_error"), (kind, crail, figures)


@pytest.mark.parametrize("tracking_pct, within", [(1.99, True), (-1.99, True), (2.01, False), (-2.01, False)])
def test_tracking_just_past_target(tracking_pct, within):
    assert tracking_within(tracking_pct) is within


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def test_reads_every_figure_of_a_log():
    figures = parse_figures(CASE_LOG.read_text(), NAMES)
    assert figures["idd_ua"] == 145.1443 and figures["tracking_pct"] == 0.2774567


def test_missing_figure_raises():
    with pytest.raises(FigureError, match="irep_ua"):
        parse_figures(CASE_LOG.read_text().replace("irep_ua =", "irep ="), NAMES)


def test_garbled_figure_raises():
    text = CASE_LOG.read_text().replace("tracking_pct = 2.774567e-01", "tracking_pct = 2.774567e-01%")
    with pytest.raises(FigureError, match="garbled"):
        parse_figures(text, NAMES)
