# ============================================================================
# test_via_location.py   power-grid vias over logic cells, small blocks
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
CHECK = REPO / "block" / "check" / "via_location.py"
BUILDER = Path(__file__).resolve().with_name("odb_from_def.py")
CASES = REPO / "tests" / "cases" / "block"

sys.path.insert(0, str(CHECK.parent))

import via_location                      # noqa: E402


def run(*arguments):
    command = [sys.executable, str(CHECK), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    result.lines = result.stdout.splitlines()
    result.shown = result.stdout + result.stderr
    return result


def listed(result):
    """Fields of the listed lines, the count line left out."""
    return [line.split() for line in result.lines[:-1]]


def count_line(listed_vias, total):
    return f"via_location: {listed_vias} of {total} power-grid vias inside instances other than taps"


@pytest.fixture(scope="module")
def odb(tmp_path_factory):
    """One database for each DEF case, and lef_only.odb with no block."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad not found")

    folder = tmp_path_factory.mktemp("odb")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-python", str(BUILDER),
               "--lef", str(CASES / "cells.lef"), "--out", str(folder), "--lef-only", "lef_only",
               *map(str, sorted(CASES.glob("*.def")))]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"databases not written:\n{result.stdout}{result.stderr}")
    return folder


def assert_refused(result, detail):
    assert result.returncode == 2, result.shown
    assert result.stdout == "", result.shown
    reason = result.stderr.splitlines()
    assert len(reason) == 1, result.shown
    assert reason[0].startswith("via_location: error: "), result.shown
    assert detail in reason[0], result.shown


# ----------------------------------------------------------------------------
# Vias at a logic cell's edges
# ----------------------------------------------------------------------------

def test_vias_5nm_across_edges_are_listed(odb):
    result = run("--odb", odb / "edge_inside.odb")
    assert result.returncode == 1, result.shown
    assert listed(result) == [
        ["VBN", "via1", "15.355", "3.800", "15.755", "4.200", "u1", "logic"],
        ["VDD", "via1", "12.800", "7.555", "13.200", "7.955", "u1", "logic"],
        ["VSS", "via1", "11.125", "2.800", "11.525", "3.200", "u1", "logic"],
    ], result.shown
    assert result.lines[-1] == count_line(3, 3), result.shown


def test_vias_ending_at_edges_are_not_listed(odb):
    result = run("--odb", odb / "edge_touch.odb")
    assert result.returncode == 0, result.shown
    assert result.lines == [count_line(0, 3)], result.shown


@pytest.mark.parametrize("box, overlapping", [
    ((3840, 0, 4240, 400), True),          # 400 nm inside the left edge
    ((3835, 0, 3845, 400), True),          # 5 nm inside
    ((3440, 0, 3840, 400), False),         # ends at the left edge
    ((3440, 7560, 3840, 7960), False),     # meets the top left corner only
    ((7680, 100, 8080, 500), False),       # starts at the right edge
    ((3000, -100, 9000, 8000), True),      # covers the whole cell
])
def test_overlap_needs_positive_area(box, overlapping):
    cell = (3840, 0, 7680, 7560)
    assert via_location.overlaps(box, cell) is overlapping
    assert via_location.overlaps(cell, box) is overlapping


# ----------------------------------------------------------------------------
# Taps, arrays, ordinary wiring and signal nets
# ----------------------------------------------------------------------------

def test_vias_inside_taps_are_not_listed(odb):
    result = run("--odb", odb / "tap.odb")
    assert result.returncode == 0, result.shown
    assert result.lines == [count_line(0, 8)], result.shown


def test_via_arrays_reaching_logic_cells_are_listed(odb):
    result = run("--odb", odb / "array.odb")
    assert result.returncode == 1, result.shown
    assert listed(result) == [
        ["VDD", "via1_2x3", "2.415", "10.615", "3.585", "11.385", "u2", "logic"],
        ["VSS", "via1", "3.800", "4.800", "4.200", "5.200", "u0", "logic"],
    ], result.shown
    assert result.lines[-1] == count_line(2, 4), result.shown


def test_supply_via_in_ordinary_wiring_is_listed(odb):
    result = run("--odb", odb / "ordinary.odb")
    assert result.returncode == 1, result.shown
    assert listed(result) == [["VBN", "via1", "4.800", "1.800", "5.200", "2.200", "u0", "logic"]], result.shown
    assert result.lines[-1] == count_line(1, 2), result.shown


def test_signal_vias_over_logic_cells_are_not_listed(odb):
    result = run("--odb", odb / "signal.odb")
    assert result.returncode == 0, result.shown
    assert result.lines == [count_line(0, 1)], result.shown


# ----------------------------------------------------------------------------
# Order and report file
# ----------------------------------------------------------------------------

def test_report_does_not_follow_database_order(odb):
    first = run("--odb", odb / "order_ab.odb")
    second = run("--odb", odb / "order_ba.odb")
    assert first.returncode == second.returncode == 1, first.shown + second.shown
    assert listed(first) == [
        ["VDD", "via1", "4.800", "5.800", "5.200", "6.200", "u0", "logic"],
        ["VDD", "via1", "12.800", "1.800", "13.200", "2.200", "u1", "logic"],
    ], first.shown
    assert first.stdout == second.stdout


def test_report_file_holds_report(odb, tmp_path):
    report = tmp_path / "via_location.rpt"
    result = run("--odb", odb / "edge_inside.odb", "--out", report)
    assert result.returncode == 1, result.shown
    assert result.lines == [count_line(3, 3)], result.shown
    assert report.read_text() == run("--odb", odb / "edge_inside.odb").stdout


def test_refusal_replaces_earlier_report(odb, tmp_path):
    report = tmp_path / "via_location.rpt"
    report.write_text(count_line(0, 3) + "\n")
    result = run("--odb", tmp_path / "missing.odb", "--out", report)
    assert_refused(result, "no such file")
    assert report.read_text() == result.stderr


# ----------------------------------------------------------------------------
# Inputs the check refuses
# ----------------------------------------------------------------------------

def test_missing_database(tmp_path):
    assert_refused(run("--odb", tmp_path / "6_final.odb"), "no such file")


def test_empty_database(tmp_path):
    empty = tmp_path / "6_final.odb"
    empty.write_bytes(b"")
    assert_refused(run("--odb", empty), "empty file")


def test_garbled_database(tmp_path):
    garbled = tmp_path / "6_final.odb"
    garbled.write_text("VERSION 5.8 ;\nDESIGN written as DEF ;\n")
    assert_refused(run("--odb", garbled), "not an OpenDB Database")


def test_truncated_database(odb, tmp_path):
    truncated = tmp_path / "6_final.odb"
    whole = (odb / "edge_inside.odb").read_bytes()
    truncated.write_bytes(whole[:len(whole) // 2])
    assert_refused(run("--odb", truncated), "is invalid")


def test_database_without_block(odb):
    assert_refused(run("--odb", odb / "lef_only.odb"), "no block in the database")


def test_unplaced_instance(odb):
    assert_refused(run("--odb", odb / "unplaced.odb"), "1 instance not placed (u1)")


def test_database_without_supply_via(odb):
    assert_refused(run("--odb", odb / "no_supply_via.odb"), "no via of a power or ground net")


def test_openroad_missing(odb, tmp_path):
    result = run("--odb", odb / "edge_inside.odb", "--openroad", tmp_path / "openroad")
    assert_refused(result, "openroad not found")
