# ============================================================================
# test_rbias_crossings.py  replica bias at every supply and temperature crossing
# ============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import rbias
from crossings import CROSSINGS
from figures import FigureError, parse_figures
from runner import BenchError, run_deck

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ipcalm.limits.toml"
TRACKING_DECK = ROOT / "bench" / "rbias_fast.sp"

# The rows' limits, which the specification sets at the three corners of the
# corner table, are held here at every crossing of supply and temperature,
# with the devices' and resistors' corner of each process.
RAILS = ["20f", "30p"]

# Replica tracking of a drive 1 cell, ipcalm architecture section 2.4
TRACKING_PCT = 2.0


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
# schematic until then, which rbias.cell_netlist warns of.
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return rbias.cell_netlist(tmp_path_factory.mktemp("netlist"))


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

# At the hot fast crossing the amplifier's VREF device runs in triode, because
# VREF (0.88 V) stands more than a threshold above VBN (0.56 V).
HOT_FAST_SWING_MISS = pytest.mark.xfail(
    strict=True, reason="the replica's swing is 6.1% above VDD/3 at ff, 1.32 V, 125 C (extracted), past 5% "
                        "(plan:corner:rbias_hot_fast_swing)")
SWING_CROSSINGS = [pytest.param(crossing, marks=HOT_FAST_SWING_MISS) if crossing == "ff_1.32V_125C" else crossing
                   for crossing in CROSSINGS]


@pytest.mark.parametrize("crossing", SWING_CROSSINGS)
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


@pytest.mark.parametrize("crossing", CROSSINGS)
def test_tracking_of_a_drive_1_half_cell(netlist, crossing, tmp_path):
    path, kind = netlist
    copy = tmp_path / "ipcalm_rbias_1_sensed.spice"
    try:
        copy.write_text(rbias.replica_sensed(path.read_text()))
        output = run_deck(TRACKING_DECK, [*CROSSINGS[crossing], f'.include "{copy}"'], path, tmp_path)
        figures = parse_figures(output, ["tracking_pct", "ihalf_ua", "irep_ua"])
    except (BenchError, FigureError, rbias.NetlistError) as error:
        pytest.fail(f"{kind} at {crossing}: {error}")
    print(f"{kind} {crossing}: tracking {figures['tracking_pct']:+.2f}%")
    assert figures["ihalf_ua"] > 0 and figures["irep_ua"] > 0, (crossing, figures)
    assert abs(figures["tracking_pct"]) <= TRACKING_PCT, (kind, crossing, figures)


# The corners pair each process with its own resistor corner (architecture,
# section 7.1). With typical or wcs resistors the hot fast crossing misses
# the swing error by more, and both stay listed with the row above.
OTHER_RESISTORS_MISS = pytest.mark.xfail(
    strict=True, reason="with ff devices at 1.32 V and 125 C the replica's swing error is 8.3% with typical and "
                        "10.6% with wcs resistors (plan:corner:rbias_hot_fast_swing)")


@OTHER_RESISTORS_MISS
@pytest.mark.parametrize("resistors", ["res_typ", "res_wcs"])
def test_hot_fast_swing_error_with_other_resistors(netlist, resistors, tmp_path):
    path, kind = netlist
    lines = [line.replace("res_bcs", resistors) for line in CROSSINGS["ff_1.32V_125C"]]
    assert any(resistors in line for line in lines)
    try:
        figures = rbias.run(path, lines, tmp_path, "0")
    except (BenchError, FigureError, rbias.MeasureError, rbias.NetlistError) as error:
        pytest.fail(f"{kind} with {resistors}: {error}")
    print(f"{kind} ff_1.32V_125C {resistors}: swing error {swing_error_pct(figures):.2f}%")
    assert swing_error_pct(figures) <= limit("rbias_swing_error"), (kind, resistors, figures)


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
