# ============================================================================
# test_landing.py     strap landing on a tap column under the kit DRC
# ============================================================================

import math
import os
import subprocess
import sys

import pytest

import casework
import landing
from layout import GdsCell

CASES = casework.CASES / "landing"
STUB = CASES / "klayout_stub.sh"


def run(*arguments, environment=None):
    command = [sys.executable, str(casework.CHECKS / "landing.py"), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300,
                            env={**os.environ, **(environment or {})})
    result.lines = result.stdout.splitlines()
    result.shown = result.stdout + result.stderr
    return result


def assert_fails(result, reason, detail):
    assert result.returncode == 1, result.shown
    assert result.lines, result.shown
    assert result.lines[-1].endswith(f": FAIL ({reason})"), result.shown
    assert any(detail in line for line in result.lines[:-1]), result.shown


# ----------------------------------------------------------------------------
# Kit DRC runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def clean(base, tmp_path_factory):
    folder = tmp_path_factory.mktemp("landing")
    return folder, run(base.gds, folder)


@pytest.fixture(scope="module")
def tight(base, tmp_path_factory):
    return run(base.gds, tmp_path_factory.mktemp("tight"), "--column-space", "0.215")


def test_clean_landing_passes(clean):
    folder, result = clean
    assert result.returncode == 0, result.shown
    assert result.lines == ["landing ipcalm_tap_1: pass"], result.shown
    for deck in ("default", "maximal"):
        assert (folder / f"ipcalm_tap_1_landing.{deck}.lyrdb").is_file()


def test_column_space_below_v1b_fails(tight):
    assert_fails(tight, "1 rule", "FAIL  V1.b: ")


# ----------------------------------------------------------------------------
# Inputs and tool failures
# ----------------------------------------------------------------------------

def test_gds_missing(tmp_path):
    assert_fails(run(tmp_path / "ipcalm_tap_1.gds", tmp_path), "input error", "no such file")


def test_gds_garbled(tmp_path):
    garbled = tmp_path / "ipcalm_tap_1.gds"
    garbled.write_text("GDS written as text\n")
    assert_fails(run(garbled, tmp_path), "input error", "not a GDSII stream")


def test_klayout_missing(base, tmp_path):
    result = run(base.gds, tmp_path, "--klayout", tmp_path / "klayout")
    assert_fails(result, "DRC not run", "klayout not found")


def test_deck_missing(base, tmp_path):
    result = run(base.gds, tmp_path, environment={"PDK_ROOT": str(tmp_path)})
    assert_fails(result, "DRC not run", "no such deck")


@pytest.mark.parametrize("mode, detail", [
    ("exit", "klayout exit 1"),
    ("silent", "no report"),
    ("garbled", "unreadable report"),
])
def test_deck_failure(base, tmp_path, mode, detail):
    result = run(base.gds, tmp_path, "--klayout", STUB, environment={"STUB_MODE": mode})
    assert_fails(result, "DRC not run", detail)


def test_report_of_another_cell(tmp_path):
    report = tmp_path / "other.lyrdb"
    report.write_text("<report-database><top-cell>other</top-cell><items/></report-database>")
    with pytest.raises(landing.DrcError, match="report of cell 'other'"):
        landing.read_report(report, "ipcalm_tap_1_landing")


# ----------------------------------------------------------------------------
# Cut spacing of the technology LEF (SPACING 0.29 ADJACENTCUTS 3 WITHIN 0.311)
# ----------------------------------------------------------------------------

def gap(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return math.hypot(dx, dy)


def crowded_cuts(base):
    """Cuts with three neighbours within 0.311 um and one closer than 0.29 um."""
    cell = GdsCell(base.gds)
    top = landing.build(cell, landing.COLUMN_SPACE)
    layer = cell.layout.layer(*landing.LAYERS["Via1"])
    cuts = [shape.dbbox() for shape in top.shapes(layer).each()]
    assert len(cuts) == 5 * landing.CUT_ROWS * landing.CUT_COLUMNS

    crowded = []
    for cut in cuts:
        near = [gap(cut, other) for other in cuts if other is not cut]
        near = [distance for distance in near if distance < 0.311]
        if len(near) >= 3 and min(near) < 0.29:
            crowded.append(cut)
    return crowded


def test_arrays_meet_adjacent_cut_rule(base):
    assert crowded_cuts(base) == []


def test_rows_within_reach_break_adjacent_cut_rule(base, monkeypatch):
    monkeypatch.setattr(landing, "ROW_SPACE", 310)
    assert len(crowded_cuts(base)) == 5 * 2 * (landing.CUT_COLUMNS - 2)
