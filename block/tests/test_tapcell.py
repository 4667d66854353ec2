# ============================================================================
# test_tapcell.py     tap columns of the block's tapcell script
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
LEF = ROOT / "tests" / "cases" / "block" / "tapcell.lef"
SCRIPT = ROOT / "block" / "platform" / "tapcell.tcl"
SITE_UM = 0.48
ROW_UM = 7.56


def place_taps(tmp_path, sites, rows=2, lef=LEF):
    """Runs the script on an empty core of the given rows and sites."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on the PATH")
    (tmp_path / "top.v").write_text("module top ();\nendmodule\n")
    core_x1 = 4.80 + sites * SITE_UM
    core_y1 = 7.56 + rows * ROW_UM
    (tmp_path / "run.tcl").write_text(f"""
read_lef {lef}
read_verilog {tmp_path / 'top.v'}
link_design top
initialize_floorplan -die_area {{0 0 {core_x1 + 4.80:.2f} {core_y1 + 7.56:.2f}}} \\
  -core_area {{4.80 7.56 {core_x1:.2f} {core_y1:.2f}}} -site ipcalm_site
source {SCRIPT}
foreach inst [[ord::get_db_block] getInsts] {{
  lassign [$inst getLocation] x y
  puts "tap [$inst getName] $x $y [$inst getOrient] [$inst getPlacementStatus]"
}}
""")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")],
                            capture_output=True, text=True, check=False, timeout=120)
    taps = []
    for line in result.stdout.splitlines():
        if line.startswith("tap "):
            _, name, x, y, orient, status = line.split()
            taps.append((name, int(x) / 1000, int(y) / 1000, orient, status))
    return result, taps


def columns(taps, row_y):
    return sorted(round((x - 4.80) / SITE_UM) for _, x, y, _, _ in taps if abs(y - row_y) < 1e-6)


@pytest.mark.parametrize("sites, expected", [
    (8, [0]),
    (60, [0, 52]),
    (112, [0, 52, 104]),
    (164, [0, 52, 104, 156]),
])
def test_taps_at_both_ends_and_every_52_sites(tmp_path, sites, expected):
    result, taps = place_taps(tmp_path, sites)
    assert result.returncode == 0, result.stdout + result.stderr
    for row_y in (7.56, 15.12):
        assert columns(taps, row_y) == expected
    assert expected[-1] + 8 == sites


def test_rows_alternate_and_taps_stay_put(tmp_path):
    result, taps = place_taps(tmp_path, 60, rows=3)
    assert result.returncode == 0, result.stdout + result.stderr
    orients = {round(y, 2): orient for _, _, y, orient, _ in taps}
    assert orients == {7.56: "R0", 15.12: "MX", 22.68: "R0"}
    assert {status for *_, status in taps} == {"FIRM"}


@pytest.mark.parametrize("sites", [7, 59, 61, 113])
def test_row_off_the_column_grid_is_refused(tmp_path, sites):
    result, taps = place_taps(tmp_path, sites)
    assert result.returncode != 0
    assert "not 52 k + 8" in result.stdout + result.stderr
    assert taps == []


def test_missing_tap_master_is_refused(tmp_path):
    lef = tmp_path / "no_tap.lef"
    text = LEF.read_text()
    lef.write_text(text[:text.index("MACRO ipcalm_tap_1")] + "END LIBRARY\n")
    result, taps = place_taps(tmp_path, 60, lef=lef)
    assert result.returncode != 0
    assert "master ipcalm_tap_1 is not in the library" in result.stdout + result.stderr
