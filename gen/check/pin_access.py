#!/usr/bin/env python3
# ============================================================================
# pin_access.py       pin access report from the generator's counts
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import template_numbers as tmpl          # noqa: E402
from layout import InputError, plural, read_json, um  # noqa: E402

RAIL_PINS = ("VDD", "VSS", "VBN")
ESCAPES = ("up", "down", "both")
GENERATOR = "gen/check/pin_access.py"


class Pin:
    def __init__(self, name, points):
        self.name = name
        self.points = points                     # (x, y, metal2 track, escape)
        self.tracks = len({point[2] for point in points})

    @property
    def meets(self):
        return len(self.points) >= tmpl.access_points and self.tracks >= tmpl.access_tracks


class Cell:
    def __init__(self, name, grid, pins):
        self.name = name
        self.grid = grid                         # ((y offset, pitch), (x offset, pitch)) in nm
        self.pins = pins

    @property
    def meets(self):
        return all(pin.meets for pin in self.pins)

    def least(self):
        """(points, pin) and (tracks, pin) of the weakest pins, None without a signal pin."""
        if not self.pins:
            return None
        fewest_points = min(self.pins, key=lambda pin: len(pin.points))
        fewest_tracks = min(self.pins, key=lambda pin: pin.tracks)
        return ((len(fewest_points.points), fewest_points.name),
                (fewest_tracks.tracks, fewest_tracks.name))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def field(data, key, kind, where):
    if not isinstance(data, dict):
        raise InputError(f"{where}: not an object")
    if key not in data:
        raise InputError(f"{where}: no '{key}'")
    value = data[key]
    # JSON true is no count
    if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
        raise InputError(f"{where}: '{key}' is not {kind.__name__}")
    return value


def read_axis(grid, name, where):
    axis = field(grid, name, dict, where)
    offset = field(axis, "offset_nm", int, f"{where}: {name}")
    pitch = field(axis, "pitch_nm", int, f"{where}: {name}")
    if pitch <= 0:
        raise InputError(f"{where}: {name} pitch {pitch} nm")
    return offset, pitch


def read_point(point, grid, where):
    (y_offset, y_pitch), (x_offset, x_pitch) = grid
    x = field(point, "x_nm", int, where)
    y = field(point, "y_nm", int, where)
    row = field(point, "metal1_track", int, where)
    column = field(point, "metal2_track", int, where)
    escape = field(point, "escape", str, where)
    if escape not in ESCAPES:
        raise InputError(f"{where}: escape '{escape}'")
    if x != x_offset + x_pitch * column or y != y_offset + y_pitch * row:
        raise InputError(f"{where}: ({x}, {y}) nm is not on Metal2 track {column} and Metal1 track {row}")
    return x, y, column, escape


def read_pin(data, grid, where):
    name = field(data, "pin", str, where)
    where = f"{where} {name}"
    if name in RAIL_PINS:
        raise InputError(f"{where}: not a signal pin")
    points = [read_point(point, grid, f"{where} point {number}")
              for number, point in enumerate(field(data, "points", list, where), 1)]
    if len({point[:2] for point in points}) != len(points):
        raise InputError(f"{where}: a point is listed twice")
    pin = Pin(name, points)

    # the verdict comes from the points, and the file must agree with it
    counted = field(data, "point_count", int, where)
    tracks = field(data, "track_count", int, where)
    flag = field(data, "meets_minimum", bool, where)
    if counted != len(points):
        raise InputError(f"{where}: point_count {counted}, but {plural(len(points), 'point')} listed")
    if tracks != pin.tracks:
        raise InputError(f"{where}: track_count {tracks}, but the points lie on {plural(pin.tracks, 'track')}")
    if flag != pin.meets:
        raise InputError(f"{where}: meets_minimum {str(flag).lower()}, but it has "
                         f"{plural(len(points), 'point')} on {plural(pin.tracks, 'track')}")
    return pin


def read_cell(path):
    path = Path(path)
    data = read_json(path)

    where = str(path)
    name = field(data, "cell", str, where)
    if name != path.stem:
        raise InputError(f"{path}: holds cell {name}")
    grid_data = field(data, "grid", dict, where)
    grid = (read_axis(grid_data, "metal1", f"{where}: grid"),
            read_axis(grid_data, "metal2", f"{where}: grid"))

    minimum = field(data, "minimum", dict, where)
    points = field(minimum, "points", int, f"{where}: minimum")
    tracks = field(minimum, "tracks", int, f"{where}: minimum")
    if (points, tracks) != (tmpl.access_points, tmpl.access_tracks):
        raise InputError(f"{path}: minimum of {points} points on {tracks} tracks, expected "
                         f"{tmpl.access_points} on {tmpl.access_tracks}")

    pins = [read_pin(pin, grid, f"{path}: pin")
            for pin in field(data, "pins", list, where)]
    if len({pin.name for pin in pins}) != len(pins):
        raise InputError(f"{path}: a pin is listed twice")
    return Cell(name, grid, pins)


def read_group(paths):
    """Cells of one track grid, in the order given."""
    cells = [read_cell(path) for path in paths]
    for path, cell in zip(paths, cells):
        if cell.grid != cells[0].grid:
            raise InputError(f"{path}: track grid differs from {paths[0]}")
    return cells


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def grid_text(axis, coordinate, index):
    offset, pitch = axis
    if offset == 0:
        return f"{coordinate} = {um(pitch)} {index}"
    return f"{coordinate} = {um(offset)} + {um(pitch)} {index}"


def table(header, rows):
    """reStructuredText simple table."""
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def pin_rows(cells):
    rows = []
    for cell in cells:
        if not cell.pins:
            rows.append((cell.name, "none", "", "", "no signal pin"))
        for pin in cell.pins:
            rows.append((cell.name, pin.name, len(pin.points), pin.tracks, "meets" if pin.meets else "below"))
    return rows


def title(text, mark):
    return [text, mark * len(text), ""]


def render(ipcalm, kit):
    grids = [("ipcalm", ipcalm[0].grid), ("kit flow", kit[0].grid)]
    header = ("Cell", "Pin", "Points", "Tracks", "Result")
    lines = [f".. generated by {GENERATOR} from the generator's access counts, do not edit", ""]
    lines += ["=" * 10, "Pin access", "=" * 10, ""]

    lines += title("1 Access points", "=")
    lines += [
        "A signal pin is reached from Metal2 through a Via1 placed where a Metal2",
        "track crosses a Metal1 track inside the pin. The router sees a cell only",
        "through its LEF, where every Metal2 of the cell is an obstruction, so",
        "Metal2 of the pin's own net blocks a point like any other Metal2.",
        "",
        "A crossing is an access point when the pin's Metal1 encloses the cut by",
        "0.01 um on every side and by 0.05 um on two opposite sides (V1.c, V1.c1),",
        "when the cut keeps 0.22 um from every other cut of the cell (V1.b), and",
        "when its 0.20 x 0.29 um Metal2 landing keeps 0.21 um from every Metal2 of",
        "the cell whatever its net (M2.b). The Metal2 track must also stay free of",
        "every Metal2 of the cell from the landing to the top or the bottom edge.",
        "Metal1 of other nets does not block a point.",
        "",
        f"Every signal pin needs at least {tmpl.access_points} access points on at least "
        f"{tmpl.access_tracks} different",
        "Metal2 tracks. A cell with a pin below this minimum stays on the pending",
        "list. The supply and bias pins (VDD, VSS, VBN) are not counted.",
        "",
        "The points are counted on the track grids given in the following table.",
        "",
    ]
    lines += table(("Grid", "Metal1 tracks", "Metal2 tracks"),
                   [(name, grid_text(grid[0], "y", "k"), grid_text(grid[1], "x", "i"))
                    for name, grid in grids])
    lines.append("")

    lines += title("2 ipcalm cells", "=")
    lines += ["The access points of every ipcalm signal pin, counted by ``make access``",
              "from the generator's own cells, are given in the following table.", ""]
    lines += table(header, pin_rows(ipcalm))
    lines.append("")

    lines += title("3 Kit cells", "=")
    lines += ["The kit cells are counted by ``make access`` from the kit's standard-cell",
              "LEF on the track grid of the OpenROAD flow's ihp-sg13g2 platform, for",
              "comparison. Their access points are given in the following table.", ""]
    lines += table(header, pin_rows(kit))
    lines.append("")

    lines += title("4 Cells below the minimum", "=")
    below = [cell for cell in ipcalm if not cell.meets]
    if not below:
        lines += ["No ipcalm cell is below the minimum.", ""]
    else:
        lines += ["The following ipcalm cells are below the minimum, each with its",
                  "weakest pins.", ""]
        rows = []
        for cell in below:
            (points, points_pin), (tracks, tracks_pin) = cell.least()
            pins = ", ".join(pin.name for pin in cell.pins if not pin.meets)
            rows.append((cell.name, f"{points} ({points_pin})", f"{tracks} ({tracks_pin})", pins))
        lines += table(("Cell", "Least points", "Least tracks", "Pins below"), rows)
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the pin access report from the generator's access files.")
    parser.add_argument("--ipcalm", nargs="+", required=True, help="access files of the ipcalm cells")
    parser.add_argument("--kit", nargs="+", required=True, help="access files of the kit cells")
    parser.add_argument("--out", required=True, help="report to write (reStructuredText)")
    args = parser.parse_args(argv)

    try:
        ipcalm = read_group(args.ipcalm)
        kit = read_group(args.kit)
        text = render(ipcalm, kit)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except InputError as error:
        print(error)
        print("pin_access: FAIL (input error)")
        return 1
    except Exception as error:
        # A crash must still end in a FAIL line, never in silence.
        print(f"internal error: {type(error).__name__}: {error}")
        print("pin_access: FAIL (internal error)")
        return 1

    below = [cell.name for cell in ipcalm if not cell.meets]
    print(f"pin_access: {plural(len(ipcalm), 'ipcalm cell')}, {plural(len(kit), 'kit cell')}, "
          f"{len(below)} below the minimum{': ' + ', '.join(below) if below else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
