#!/usr/bin/env python3
# ============================================================================
# landing.py          strap landing on a tap column, kit DRC
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db                  # noqa: E402

import template_numbers as tmpl          # noqa: E402
from layout import GdsCell, InputError, plural   # noqa: E402

DRC_TIMEOUT = 600                        # seconds per deck

# ----------------------------------------------------------------------------
# Column, straps and Via1 cuts (nm)
# ----------------------------------------------------------------------------

ROWS         = 4

# straps from left to right, centred inside the side keep-outs
STRAP_WIDTHS = {
    "VDD": 1200,
    "VBN": 480,
    "VSS": 1200,
}

# M2.e, because every strap is wider than 0.39 um. The kit's M2.e check does
# not see a gap between two such lines, so the DRC runs cannot confirm this
# spacing (listed misses vbn_under_m2e_to_vdd and _to_vss).
STRAP_SPACE  = 240

# cuts on every rail of a strap's net, as (rows, columns)
CUTS = {
    "VDD": (2, 3),
    "VBN": (1, 1),
    "VSS": (2, 3),
}
CUT          = 190                       # V1.a
COLUMN_SPACE = 220                       # V1.b

# The two rows of cuts are kept 0.32 um apart, beyond the 0.311 um reach of
# the LEF rule SPACING 0.29 ADJACENTCUTS 3, so that no cut has three close
# neighbours and OpenROAD accepts the array.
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


def strap_edges(width, vbn_shift=0):
    """Left and right edge of every strap in the tap's own coordinates."""
    total = sum(STRAP_WIDTHS.values()) + (len(STRAP_WIDTHS) - 1) * STRAP_SPACE
    left = (width - total) // 2 // tmpl.grid * tmpl.grid
    edges = {}
    for net, strap in STRAP_WIDTHS.items():
        shift = vbn_shift if net == "VBN" else 0
        edges[net] = (left + shift, left + shift + strap)
        left += strap + STRAP_SPACE
    return edges


def rail_centres(net):
    """Centre of every rail of a net, the rows alternating from R0 at the bottom."""
    height = tmpl.cell_height
    if net == "VBN":
        return [row * height + tmpl.bias_centre if row % 2 == 0
                else (row + 1) * height - tmpl.bias_centre
                for row in range(ROWS)]
    first = 0 if net == "VSS" else 1
    return [rail * height for rail in range(first, ROWS + 1, 2)]


def via_array(shapes, centre_x, centre_y, rows, columns, column_space):
    """Via1 array centred on a point, snapped to the 5 nm grid."""
    width = columns * CUT + (columns - 1) * column_space
    height = rows * CUT + (rows - 1) * ROW_SPACE
    left = (centre_x - width // 2) // tmpl.grid * tmpl.grid
    bottom = (centre_y - height // 2) // tmpl.grid * tmpl.grid
    for row in range(rows):
        for column in range(columns):
            x = left + column * (CUT + column_space)
            y = bottom + row * (CUT + ROW_SPACE)
            shapes.insert(nm_box(x, y, x + CUT, y + CUT))


def nm_box(x0, y0, x1, y1):
    return db.DBox(x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000)


def build(cell, column_space=COLUMN_SPACE, vbn_shift=0):
    """Top cell with the tap column, the three straps and their cuts."""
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

    metal2 = top.shapes(layout.layer(*LAYERS["Metal2"]))
    via1 = top.shapes(layout.layer(*LAYERS["Via1"]))
    bottom = -tmpl.rail_width // 2
    column_top = ROWS * height + tmpl.rail_width // 2

    for net, (left, right) in strap_edges(width, vbn_shift).items():
        metal2.insert(nm_box(left, bottom, right, column_top))
        rows, columns = CUTS[net]
        for centre_y in rail_centres(net):
            via_array(via1, (left + right) // 2, centre_y, rows, columns, column_space)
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

def grid_nm(value, option):
    """An option's length in um as nm on the 5 nm grid."""
    length = round(value * 1000)
    if abs(value * 1000 - length) > 1e-6 or length % tmpl.grid:
        raise InputError(f"{option} {value} um is off the {tmpl.grid} nm grid")
    return length


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Land the VDD, VBN and VSS straps on a column of taps and run the kit DRC.")
    parser.add_argument("gds", help="tap cell GDS")
    parser.add_argument("folder", help="folder for the landing GDS and the reports")
    parser.add_argument("--column-space", type=float, default=COLUMN_SPACE / 1000,
                        help="Via1 column spacing in um (default %(default)s)")
    parser.add_argument("--vbn-shift", type=float, default=0.0,
                        help="move the VBN strap and its cuts right by this many um, "
                             "towards VSS (default %(default)s)")
    parser.add_argument("--klayout", default="klayout", help="KLayout executable")
    args = parser.parse_args(argv)

    name = Path(args.gds).stem
    try:
        column_space = grid_nm(args.column_space, "--column-space")
        vbn_shift = grid_nm(args.vbn_shift, "--vbn-shift")
        cell = GdsCell(args.gds)
        name = cell.name
        top = build(cell, column_space, vbn_shift)

        klayout = shutil.which(args.klayout)
        if klayout is None:
            raise DrcError(f"{args.klayout}: klayout not found")
        kit_decks = decks()

        folder = Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{top.name}.gds"
        cell.layout.write(str(gds))

        counts, seconds = {}, {}
        for deck, path in kit_decks.items():
            report = folder / f"{top.name}.{deck}.lyrdb"
            start = time.monotonic()
            counts[deck] = run_deck(klayout, path, gds, top.name, report)
            seconds[deck] = time.monotonic() - start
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

    for deck, rules in counts.items():
        total = sum(rules.values())
        print(f"deck {deck}: {plural(total, 'violation')}, {seconds[deck]:.1f} s")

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
