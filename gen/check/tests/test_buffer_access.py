# ============================================================================
# test_buffer_access.py  buffer pins A and Y counted from its GDS
# ============================================================================

import json
import subprocess

import klayout.db as db
import pytest

from conftest import GENERATOR, REPO

CELL = "ipcalm_buf_1"

# Pin A read off the layout: a Metal1 bar 0.575..1.825 x 3.675..3.885 um on
# track 9. Metal2 tracks 1, 2 and 3 (x = 0.72, 1.20, 1.68) cross it with
# 0.145 um or more of bar on each side of the cut. Track 0 (0.24) lies
# outside it. The cell's only Metal2 are the jumpers of Y_N on track 0 and of
# Y on track 7, so the landing on track 1 keeps 0.28 um from the nearer one,
# and nothing blocks tracks 1 to 3 above or below the pin.
#
# Pin Y: a bar 0.575..2.785 x 6.195..6.405 um on track 15, over the upper
# load's body, which tracks 1 to 5 (x = 0.72 to 2.64) cross with at least the
# 0.145 um end enclosure. Both jumpers lie on other tracks and end below
# y = 4.77 um, so each of the five tracks is free from its landing up to the
# top edge and down to the bottom edge.
HAND_COUNT = {
    "A": [(720, 3780), (1200, 3780), (1680, 3780)],
    "Y": [(720, 6300), (1200, 6300), (1680, 6300), (2160, 6300), (2640, 6300)],
}

CUT = 190
M1_SIDE, M1_END = 10, 50
M2_SIDE, M2_END = 5, 50
M2_SPACE, CUT_SPACE, M2_HALF = 210, 220, 100


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not GENERATOR.is_file():
        pytest.fail(f"{GENERATOR} is not built")
    folder = tmp_path_factory.mktemp("buffer")
    result = subprocess.run([str(GENERATOR), f"sym/{CELL}.sym", "--gds", str(folder), "--lef", str(folder),
                             "--access", str(folder)],
                            cwd=REPO, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"generator failed on {CELL}:\n{result.stdout}{result.stderr}")
    return folder


def layout_count(gds, name):
    """Access points of one pin, from the GDS alone, with KLayout regions.
    Every Metal2 and Via1 of the cell blocks, whatever its net."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(number, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()

    labels = [shape.text for shape in top.shapes(layout.layer(8, 25)).each() if shape.is_text()]
    place = next(text for text in labels if text.string == name)
    pin = region(8, 2).interacting(db.Region(db.Box(place.x - 1, place.y - 1, place.x + 1, place.y + 1)))
    metal2, cuts = region(10, 0), region(19, 0)
    width = top.bbox().width()

    found = []
    for x in range(240, width, 480):
        for y in range(0, 7561, 420):
            cut = db.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
            inside = any((db.Region(cut.enlarged(dx, dy)) - pin).is_empty()
                         for dx, dy in ((M1_END, M1_SIDE), (M1_SIDE, M1_END)))
            landing = db.Region(cut.enlarged(M2_SIDE, M2_END))
            clear = (metal2.separation_check(landing, M2_SPACE).is_empty() and (metal2 & landing).is_empty()
                     and cuts.separation_check(db.Region(cut), CUT_SPACE).is_empty() and (cuts & db.Region(cut)).is_empty())
            up = db.Region(db.Box(x - M2_HALF, y, x + M2_HALF, 7560))
            down = db.Region(db.Box(x - M2_HALF, 0, x + M2_HALF, y))
            free = any(metal2.separation_check(wire, M2_SPACE).is_empty() and (metal2 & wire).is_empty()
                       for wire in (up, down))
            if inside and clear and free:
                found.append((x, y))
    return found


def counted(report, name):
    pin = next(entry for entry in report["pins"] if entry["pin"] == name)
    return [(point["x_nm"], point["y_nm"]) for point in pin["points"]]


@pytest.mark.parametrize("name", sorted(HAND_COUNT))
def test_pin_by_layout_and_by_hand(built, name):
    assert layout_count(built / f"{CELL}.gds", name) == HAND_COUNT[name]


@pytest.mark.parametrize("name", sorted(HAND_COUNT))
def test_counter_agrees_with_the_layout(built, name):
    report = json.loads((built / f"{CELL}.json").read_text())
    assert counted(report, name) == HAND_COUNT[name]


def test_counts_from_the_lef_agree(built):
    out = built / "from_lef.json"
    result = subprocess.run([str(GENERATOR), "--access-lef", str(built / f"{CELL}.lef"), "--macro", CELL,
                             "--m1-track", "0,0.42", "--m2-track", "0.24,0.48", "--out", str(out)],
                            cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    drawn = json.loads((built / f"{CELL}.json").read_text())
    abstract = json.loads(out.read_text())
    assert abstract["pins"] == drawn["pins"]
