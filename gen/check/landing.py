#!/usr/bin/env python3
# ============================================================================
# landing.py          strap landing on a tap column, kit DRC
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db                  # noqa: E402

import template_numbers as tmpl          # noqa: E402
from layout import GdsCell, InputError, plural   # noqa: E402

DRC_TIMEOUT = 600                        # seconds per deck

# ----------------------------------------------------------------------------
# Column, straps and Via1 arrays (nm)
# ----------------------------------------------------------------------------

ROWS         = 4
STRAP_WIDTH  = 1500
CUT          = 190
CUT_COLUMNS  = 4
CUT_ROWS     = 2
COLUMN_SPACE = 220

# The two rows of cuts are kept 0.32 um apart, beyond the 0.311 um reach of
# the LEF rule SPACING 0.29 ADJACENTCUTS 3, so that no cut has three close
# neighbours and OpenROAD accepts the array. The columns keep V1.b (0.22 um).
ROW_SPACE    = 320

LAYERS = {name: tmpl.layers[name] for name in ("Metal2", "Via1")}


class DrcError(Exception):
    """A deck that could not be run or whose report cannot be read."""


def decks():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    return {"default": folder / "ihp-sg13g2.drc",
            "maximal": folder / "rule_decks" / "sg13g2_maximal.drc"}


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def tap_width(cell):
    boundary = cell.region(*tmpl.layers["prBoundary"])
    expected = db.Box(0, 0, tmpl.tap_sites * tmpl.site_width, tmpl.cell_height)
    if boundary.is_empty() or boundary.bbox() != expected:
        found = str(boundary.bbox()) if not boundary.is_empty() else "none"
        raise InputError(f"{cell.name}: prBoundary {found}, expected {expected} nm")
    return expected.width()


def via_array(shapes, centre_x, centre_y, column_space):
    """Via1 array centred on a point, snapped to the 5 nm grid."""
    width = CUT_COLUMNS * CUT + (CUT_COLUMNS - 1) * column_space
    height = CUT_ROWS * CUT + (CUT_ROWS - 1) * ROW_SPACE
    left = (centre_x - width // 2) // tmpl.grid * tmpl.grid
    bottom = (centre_y - height // 2) // tmpl.grid * tmpl.grid
    for row in range(CUT_ROWS):
        for column in range(CUT_COLUMNS):
            x = left + column * (CUT + column_space)
            y = bottom + row * (CUT + ROW_SPACE)
            shapes.insert(nm_box(x, y, x + CUT, y + CUT))


def nm_box(x0, y0, x1, y1):
    return db.DBox(x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000)


def build(cell, column_space):
    """Top cell with the tap column, both straps and their Via1 arrays."""
    layout = cell.layout
    width = tap_width(cell)
    height = tmpl.cell_height
    top = layout.create_cell(f"{cell.name}_landing")

    # rows alternate, sharing rails as in a placed block
    for row in range(ROWS):
        if row % 2 == 0:
            place = db.DTrans(0, False, 0, row * height / 1000)
        else:
            place = db.DTrans(0, True, 0, (row + 1) * height / 1000)
        top.insert(db.DCellInstArray(cell.top.cell_index(), place))

    # straps against the side keep-outs, VSS left and VDD right
    straps = {
        "VSS": tmpl.keepout_inner,
        "VDD": width - tmpl.keepout_inner - STRAP_WIDTH,
    }
    metal2 = top.shapes(layout.layer(*LAYERS["Metal2"]))
    via1 = top.shapes(layout.layer(*LAYERS["Via1"]))
    bottom = -tmpl.rail_width // 2
    column_top = ROWS * height + tmpl.rail_width // 2

    for net, left in straps.items():
        metal2.insert(nm_box(left, bottom, left + STRAP_WIDTH, column_top))
        first = 0 if net == "VSS" else 1
        for rail in range(first, ROWS + 1, 2):
            via_array(via1, left + STRAP_WIDTH // 2, rail * height, column_space)
    return top


# ----------------------------------------------------------------------------
# DRC
# ----------------------------------------------------------------------------

def read_report(path, top_name):
    """Item count per rule of a KLayout report database."""
    if not path.is_file():
        raise DrcError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DrcError(f"{path}: unreadable report ({error})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise DrcError(f"{path}: not a KLayout report database")
    if root.findtext("top-cell") != top_name:
        raise DrcError(f"{path}: report of cell {root.findtext('top-cell')!r}, "
                       f"expected {top_name}")

    counts = Counter()
    for item in root.iter("item"):
        category = (item.findtext("category") or "").strip("'")
        if not category:
            raise DrcError(f"{path}: item without a category")
        counts[category] += 1
    return counts


def run_deck(klayout, deck, gds, top_name, report):
    if not deck.is_file():
        raise DrcError(f"{deck}: no such deck")
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck),
               "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"topcell={top_name}",
               "-rd", "run_mode=flat", "-rd", "thr=1", "-rd", "threads=1",
               "-rd", "log=/dev/null", "-rd", "no_recommended=false"]
    log = report.with_suffix(".log")
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=DRC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DrcError(f"{deck.name}: no result after {DRC_TIMEOUT} s") from None
    except OSError as error:
        raise DrcError(f"{deck.name}: klayout did not start ({error})") from None
    if result.returncode != 0:
        raise DrcError(f"{deck.name}: klayout exit {result.returncode}, log in {log}")
    return read_report(report, top_name)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Land a VSS and a VDD strap on a column of taps and run the kit DRC.")
    parser.add_argument("gds", help="tap cell GDS")
    parser.add_argument("folder", help="folder for the landing GDS and the reports")
    parser.add_argument("--column-space", type=float, default=COLUMN_SPACE / 1000,
                        help="Via1 column spacing in um (default %(default)s)")
    parser.add_argument("--klayout", default="klayout", help="KLayout executable")
    args = parser.parse_args(argv)

    name = Path(args.gds).stem
    try:
        cell = GdsCell(args.gds)
        name = cell.name
        top = build(cell, round(args.column_space * 1000))

        klayout = shutil.which(args.klayout)
        if klayout is None:
            raise DrcError(f"{args.klayout}: klayout not found")
        kit_decks = decks()

        folder = Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{top.name}.gds"
        cell.layout.write(str(gds))

        counts = {}
        for deck, path in kit_decks.items():
            report = folder / f"{top.name}.{deck}.lyrdb"
            counts[deck] = run_deck(klayout, path, gds, top.name, report)
    except InputError as error:
        print(error)
        print(f"landing {name}: FAIL (input error)")
        return 1
    except DrcError as error:
        print(error)
        print(f"landing {name}: FAIL (DRC not run)")
        return 1
    except Exception as error:
        # A crash must still end in a FAIL line, never in silence.
        print(f"internal error: {type(error).__name__}: {error}")
        print(f"landing {name}: FAIL (internal error)")
        return 1

    violated = 0
    for deck, rules in counts.items():
        for rule, count in sorted(rules.items()):
            print(f"FAIL  {rule}: {plural(count, 'violation')} ({deck} deck)")
            violated += 1
    if violated:
        print(f"landing {name}: FAIL ({plural(violated, 'rule')})")
        return 1
    print(f"landing {name}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
