# ============================================================================
# test_rbias_crossings.py  replica bias at every supply and temperature crossing
# ============================================================================

import sys
import tomllib
import warnings
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import rbias
from figures import FigureError
from runner import BenchError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ipcalm.limits.toml"

# Each corner of the ipcalm architecture (section 7.1) spans 1.08 to 1.32 V and
# -40 to 125 C. The rows must hold at every crossing of those ends, with the
# devices' and resistors' corner of each process.
PROCESSES = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
CROSSINGS = {
    f"{process}_{vdd:.2f}V_{temp}C": [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib {res}",
                                      f".temp {temp}", f".param vdd={vdd}"]
    for process, res in PROCESSES.items() for vdd in (1.08, 1.32) for temp in (-40, 125)
}
RAILS = ["20f", "30p"]


def limit(row, bound="max"):
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    return next(spec[bound] for spec in rows if spec["name"] == row)


def swing_error_pct(figures):
    """The replica's swing against VDD/3, in percent, from the deck's own
    supply and output readings."""
    vdd = figures["vdd_v"]
    return abs(vdd - figures["rep_v"] - vdd / 3) / (vdd / 3) * 100


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

# The runs take build/extracted/ipcalm_rbias_1.spice once it exists and the
# schematic until then, which a warning names.
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path, kind = rbias.cell_netlist(tmp_path_factory.mktemp("netlist"))
    if kind == "schematic":
        warnings.warn("build/extracted/ipcalm_rbias_1.spice does not exist, so the crossings run the schematic")
    return path, kind


@pytest.fixture(scope="module")
def operating_points(netlist, tmp_path_factory):
    path, kind = netlist
    figures = {}
    for crossing, lines in CROSSINGS.items():
        try:
            figures[crossing] = rbias.run(path, lines, tmp_path_factory.mktemp(crossing), "0")
        except (BenchError, FigureError, rbias.MeasureError, rbias.NetlistError) as error:
            pytest.fail(f"{kind} at {crossing}: {error}")
    return figures


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("crossing", CROSSINGS)
def test_swing_error_within_limit(operating_points, netlist, crossing):
    figures = operating_points[crossing]
    error_pct = swing_error_pct(figures)
    print(f"{netlist[1]} {crossing}: swing {figures['swing_v']:.4f} V, error {error_pct:.2f}%")
    assert error_pct == pytest.approx(figures["swing_error_pct"], abs=1e-3), (crossing, figures)
    assert error_pct <= limit("rbias_swing_error"), (netlist[1], crossing, figures)


@pytest.mark.parametrize("crossing", CROSSINGS)
def test_supply_current_within_limit(operating_points, netlist, crossing):
    figures = operating_points[crossing]
    print(f"{netlist[1]} {crossing}: supply current {figures['idd_ua']:.1f} uA")
    assert figures["idd_ua"] > 0, (crossing, figures)
    assert figures["idd_ua"] <= limit("rbias_idd"), (netlist[1], crossing, figures)


@pytest.mark.parametrize("crail", RAILS)
@pytest.mark.parametrize("crossing", CROSSINGS)
def test_loop_meets_the_rows(netlist, crossing, crail, tmp_path):
    path, kind = netlist
    try:
        figures = rbias.run(path, CROSSINGS[crossing], tmp_path, crail)
    except (BenchError, FigureError, rbias.MeasureError, rbias.NetlistError) as error:
        pytest.fail(f"{kind} at {crossing} with {crail}: {error}")
    print(f"{kind} {crossing} crail={crail}: phase margin {figures['phase_margin_deg']:.1f} deg, "
          f"start-up {figures['startup_ns']:.0f} ns")
    assert figures["phase_margin_deg"] >= limit("rbias_phase_margin", "min"), (kind, crossing, crail, figures)
    assert figures["startup_ns"] <= limit("rbias_startup"), (kind, crossing, crail, figures)


# ----------------------------------------------------------------------------
# The swing error's reading
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rep_v, within", [(0.88 - 0.0219, True), (0.88 - 0.0221, False),
                                            (0.88 + 0.0219, True), (0.88 + 0.0221, False)])
def test_swing_error_just_past_limit(rep_v, within):
    error_pct = swing_error_pct({"vdd_v": 1.32, "rep_v": rep_v})
    assert (error_pct <= limit("rbias_swing_error")) is within


def test_swing_error_needs_both_readings():
    with pytest.raises(KeyError):
        swing_error_pct({"vdd_v": 1.32})
