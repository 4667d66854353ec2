# ============================================================================
# test_landing.py     strap landing on a tap column under the kit DRC
# ============================================================================

import math
import os
import re
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

import casework
import landing
from layout import GdsCell, plural

CASES = casework.CASES / "landing"
STUB = CASES / "klayout_stub.sh"
CASE_KEYS = {"about", "arguments", "fails", "missed"}


def load_case(path):
    case = tomllib.loads(path.read_text())
    unknown = set(case) - CASE_KEYS
    if unknown:
        raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
    if not {"about", "arguments", "fails"} <= set(case):
        raise ValueError(f"{path}: needs about, arguments and fails")
    return case


def case_param(path):
    """A case, marked as a listed miss where the kit's decks cannot see it."""
    case = load_case(path)
    marks = [pytest.mark.xfail(reason=case["missed"], strict=True)] if "missed" in case else []
    return pytest.param(path, marks=marks, id=path.stem)


FAILING_CASES = sorted(CASES.glob("*.toml"))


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


def test_clean_landing_passes(clean):
    folder, result = clean
    assert result.returncode == 0, result.shown
    assert result.lines[-1] == "landing ipcalm_tap_1: pass", result.shown
    decks = [re.fullmatch(r"deck (\w+): 0 violations, \d+\.\d s", line) for line in result.lines[:-1]]
    assert all(decks), result.shown
    assert [deck.group(1) for deck in decks] == ["default", "maximal"], result.shown
    for deck in ("default", "maximal"):
        assert (folder / f"ipcalm_tap_1_landing.{deck}.lyrdb").is_file()


def test_cases_present():
    assert len(FAILING_CASES) >= 4


@pytest.mark.parametrize("path", [case_param(path) for path in FAILING_CASES])
def test_case_fails(path, base, tmp_path):
    case = load_case(path)
    result = run(base.gds, tmp_path, *case["arguments"])
    shown = f"{case['about']}\n{result.shown}"
    reported = {re.sub(r": \d+ violations? ", " ", line[len("FAIL  "):])
                for line in result.lines if line.startswith("FAIL  ")}

    assert result.returncode == 1, shown
    assert reported == set(case["fails"]), shown
    assert result.lines[-1].endswith(f": FAIL ({plural(len(case['fails']), 'rule')})"), shown


# ----------------------------------------------------------------------------
# Inputs and tool failures
# ----------------------------------------------------------------------------

def test_gds_missing(tmp_path):
    assert_fails(run(tmp_path / "ipcalm_tap_1.gds", tmp_path), "input error", "no such file")


def test_option_off_grid(base, tmp_path):
    result = run(base.gds, tmp_path, "--vbn-shift", "0.003")
    assert_fails(result, "input error", "off the 5 nm grid")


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
# Straps and cuts of the column
# ----------------------------------------------------------------------------

def column_shapes(base, layer):
    cell = GdsCell(base.gds)
    top = landing.build(cell)
    index = cell.layout.layer(*landing.LAYERS[layer])
    return cell, top, [shape.box for shape in top.shapes(index).each()]


def test_straps_where_the_power_scripts_place_them(base):
    _, _, straps = column_shapes(base, "Metal2")
    across = sorted((box.left, box.right) for box in straps)
    assert across == [(240, 1440), (1680, 2160), (2400, 3600)]


def test_straps_keep_spacing_and_keep_outs(base):
    width = landing.tap_width(GdsCell(base.gds))
    edges = list(landing.strap_edges(width).values())
    for (_, right), (left, _) in zip(edges, edges[1:]):
        assert left - right == landing.STRAP_SPACE
    assert edges[0][0] >= landing.tmpl.keepout_inner
    assert edges[-1][1] <= width - landing.tmpl.keepout_inner


def test_cuts_land_on_every_rail_of_their_net(base):
    cell, top, cuts = column_shapes(base, "Via1")
    layout = cell.layout
    pins = db.Region(top.begin_shapes_rec(layout.layer(*landing.tmpl.layers["Metal1Pin"]))).merged()
    labels = top.begin_shapes_rec(layout.layer(*landing.tmpl.layers["Metal1Text"]))
    strap_of = landing.strap_edges(landing.tap_width(cell))

    rails = {}
    while not labels.at_end():
        shape = labels.shape()
        if shape.is_text():
            point = shape.text.transformed(labels.trans()).position()
            rail = [polygon for polygon in pins.each() if polygon.inside(point)]
            assert len(rail) == 1, f"{shape.text_string} at {point}"
            rails.setdefault(shape.text_string, set()).add(rail[0].bbox())
        labels.next()
    assert {net: len(boxes) for net, boxes in rails.items()} == {"VSS": 3, "VDD": 2, "VBN": 4}

    placed = 0
    for net, boxes in rails.items():
        left, right = strap_of[net]
        rows, columns = landing.CUTS[net]
        for rail in boxes:
            on_rail = [cut for cut in cuts if rail.contains(cut.p1) and rail.contains(cut.p2)]
            assert len(on_rail) == rows * columns, f"{net} rail {rail}"
            assert all(left <= cut.left and cut.right <= right for cut in on_rail), net
            placed += len(on_rail)
    assert placed == len(cuts)


# ----------------------------------------------------------------------------
# Cut spacing of the technology LEF (SPACING 0.29 ADJACENTCUTS 3 WITHIN 0.311)
# ----------------------------------------------------------------------------

def gap(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return math.hypot(dx, dy)


def crowded_cuts(base):
    """Cuts with three neighbours within 0.311 um and one closer than 0.29 um."""
    _, _, cuts = column_shapes(base, "Via1")
    crowded = []
    for cut in cuts:
        near = [gap(cut, other) for other in cuts if other is not cut]
        near = [distance for distance in near if distance < 311]
        if len(near) >= 3 and min(near) < 290:
            crowded.append(cut)
    return crowded


def test_arrays_meet_adjacent_cut_rule(base):
    assert crowded_cuts(base) == []


def test_rows_within_reach_break_adjacent_cut_rule(base, monkeypatch):
    # the middle cut of every row of a 2 x 3 array then has three neighbours
    monkeypatch.setattr(landing, "ROW_SPACE", 310)
    rows, columns = landing.CUTS["VSS"]
    assert len(crowded_cuts(base)) == 5 * rows * (columns - 2)
