#!/usr/bin/env python3
# ============================================================================
# via_location.py     power-grid vias inside instances other than taps
# ============================================================================

import argparse
import json
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

TAP_CLASS = "CORE_WELLTAP"
SUPPLY_TYPES = ("POWER", "GROUND")
BIN_UM = 20
REASON = "via_location: error: "

DESCRIPTION = """\
Lists every via of a power or ground net, in special and in ordinary wiring,
whose box (the union of its cut and metal shapes) overlaps the placement box of
an instance whose master is not a tap (LEF class CORE WELLTAP) by a positive
area. A via that only touches an instance's edge is not listed. The database is
read by OpenROAD's Python in a child process."""

EPILOG = """\
command line of the block's Makefile:
  python3 block/check/via_location.py --odb build/block/.../6_final.odb \\
      --out build/block/via_location.rpt

report, one line for each via and instance it overlaps, sorted by net, box,
via and instance, coordinates in um:
  NET  VIA  X0  Y0  X1  Y1  INSTANCE  MASTER
and a last line:
  via_location: N of M power-grid vias inside instances other than taps

With --out the report goes to the file and its last line to stdout, without it
the whole report goes to stdout.

exit status:
  0  no via listed
  1  at least one via listed
  2  the check could not run (missing, empty or unreadable database, no
     block, an unplaced instance, no via of a power or ground net, openroad
     missing or failing), with a one-line reason on stderr"""


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Database reading, inside OpenROAD
# ----------------------------------------------------------------------------

def via_row(net, via, shape):
    # OpenDB places a via's bounding box, the union of its cut and metal shapes
    if via is None:
        raise CheckError(f"a via of net {net.getName()} has no definition")
    return [net.getName(), via.getName(), shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()]


def special_vias(net):
    for wire in net.getSWires():
        for box in wire.getWires():
            if box.isVia():
                yield via_row(net, box.getTechVia() or box.getBlockVia(), box)


def ordinary_vias(odb, net):
    wire = net.getWire()
    if wire is None:
        return
    paths = odb.dbWirePathItr()
    paths.begin(wire)
    path = odb.dbWirePath()
    while paths.getNextPath(path):
        step = odb.dbWirePathShape()
        while paths.getNextShape(step):
            shape = step.shape
            if shape.isVia():
                yield via_row(net, shape.getTechVia() or shape.getVia(), shape)


def dump(odb_path, json_path):
    """Writes the instances and supply vias of the database's block as JSON."""
    import odb

    database = odb.dbDatabase.create()

    # OpenROAD aborts here on a file that is not a database, and the parent
    # takes the reason from its message
    odb.read_db(database, odb_path)

    chip = database.getChip()
    block = chip.getBlock() if chip is not None else None
    if block is None:
        raise CheckError("no block in the database")

    instances = []
    for instance in block.getInsts():
        master = instance.getMaster()
        box = instance.getBBox()
        instances.append([instance.getName(), master.getName(), master.getType() == TAP_CLASS,
                          bool(instance.isPlaced()),
                          box.xMin(), box.yMin(), box.xMax(), box.yMax()])

    vias = []
    for net in block.getNets():
        if net.getSigType() in SUPPLY_TYPES:
            vias.extend(special_vias(net))
            vias.extend(ordinary_vias(odb, net))

    Path(json_path).write_text(json.dumps({
        "dbu": block.getDbUnitsPerMicron(),
        "instances": instances,
        "vias": vias,
    }))


def dump_main(arguments):
    try:
        dump(*arguments)
    except CheckError as error:
        print(REASON + str(error), file=sys.stderr)
        sys.exit(2)


# ----------------------------------------------------------------------------
# OpenROAD run
# ----------------------------------------------------------------------------

def tool_reason(result):
    lines = [line.strip() for line in (result.stderr + "\n" + result.stdout).splitlines()]
    lines = [line for line in lines if line]
    for line in lines:
        if line.startswith(REASON):
            return line[len(REASON):]
    for line in lines:
        if line.startswith("what():"):
            return line[len("what():"):].strip()
    for line in reversed(lines):
        if line.startswith(("Traceback", "File ", "Signal ")) or line[0].isdigit():
            continue
        return line
    return f"openroad exited with status {result.returncode}"


def read_database(odb_path, openroad):
    """Instances and supply vias of the database, read by OpenROAD."""
    try:
        with open(odb_path, "rb") as stream:
            if not stream.read(1):
                raise CheckError(f"{odb_path}: empty file")
    except FileNotFoundError:
        raise CheckError(f"{odb_path}: no such file") from None
    except IsADirectoryError:
        raise CheckError(f"{odb_path}: a folder, not a database") from None
    except OSError as error:
        raise CheckError(f"{odb_path}: {error.strerror}") from None

    program = shutil.which(openroad)
    if program is None:
        raise CheckError(f"{openroad} not found")

    with tempfile.TemporaryDirectory(prefix="via_location.") as folder:
        json_path = Path(folder) / "database.json"
        command = [program, "-no_init", "-no_splash", "-exit", "-python",
                   str(Path(__file__).resolve()), "--dump", str(Path(odb_path).resolve()), str(json_path)]
        result = subprocess.run(command, capture_output=True, text=True, errors="replace")
        if result.returncode != 0:
            raise CheckError(f"{odb_path}: {tool_reason(result)}")
        try:
            data = json.loads(json_path.read_text())
        except (OSError, ValueError) as error:
            raise CheckError(f"{odb_path}: openroad wrote no readable list ({error})") from None
    return data


# ----------------------------------------------------------------------------
# Overlaps
# ----------------------------------------------------------------------------

class Instance:
    def __init__(self, name, master, tap, placed, *box):
        self.name = name
        self.master = master
        self.tap = tap
        self.placed = placed
        self.box = box


class Via:
    def __init__(self, net, name, *box):
        self.net = net
        self.name = name
        self.box = box

    def key(self):
        return (self.net, *self.box, self.name)


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def overlaps(first, second):
    """True when two boxes share a positive area, not just an edge."""
    return (min(first[2], second[2]) > max(first[0], second[0])
            and min(first[3], second[3]) > max(first[1], second[1]))


def bins(box, size):
    for column in range(box[0] // size, box[2] // size + 1):
        for row in range(box[1] // size, box[3] // size + 1):
            yield column, row


def find(data, odb_path):
    """(via, instance) pairs of every supply via over a non-tap instance, and the via count."""
    try:
        dbu = int(data["dbu"])
        instances = [Instance(*row) for row in data["instances"]]
        vias = [Via(*row) for row in data["vias"]]
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{odb_path}: unexpected list from openroad ({error})") from None

    unplaced = sorted(instance.name for instance in instances if not instance.placed)
    if unplaced:
        shown = ", ".join(unplaced[:3]) + (", ..." if len(unplaced) > 3 else "")
        raise CheckError(f"{odb_path}: {plural(len(unplaced), 'instance')} not placed ({shown})")
    if not vias:
        raise CheckError(f"{odb_path}: no via of a power or ground net")

    size = BIN_UM * dbu
    grid = {}
    for instance in instances:
        if not instance.tap:
            for place in bins(instance.box, size):
                grid.setdefault(place, []).append(instance)

    found = []
    for via in vias:
        near = {id(instance): instance for place in bins(via.box, size) for instance in grid.get(place, ())}
        found.extend((via, instance) for instance in near.values() if overlaps(via.box, instance.box))

    found.sort(key=lambda pair: (*pair[0].key(), pair[1].name))
    return found, len(vias), dbu


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(found, count, dbu):
    digits = max(3, math.ceil(math.log10(dbu)))
    rows = [[via.net, via.name, *(f"{value / dbu:.{digits}f}" for value in via.box),
             instance.name, instance.master] for via, instance in found]
    widths = [max((len(row[column]) for row in rows), default=0) for column in range(8)]
    numeric = range(2, 6)

    lines = []
    for row in rows:
        cells = [cell.rjust(width) if column in numeric else cell.ljust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())

    listed = len({id(via) for via, _ in found})
    lines.append(f"via_location: {listed} of {count} power-grid vias inside instances other than taps")
    return lines


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--odb", required=True, type=Path, help="routed OpenROAD database")
    parser.add_argument("--out", type=Path, help="report file (default: stdout)")
    parser.add_argument("--openroad", default="openroad", help="OpenROAD program (default: %(default)s)")
    args = parser.parse_args()

    try:
        found, count, dbu = find(read_database(args.odb, args.openroad), args.odb)
    except CheckError as error:
        line = REASON + str(error)
        print(line, file=sys.stderr)
        if args.out:
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(line + "\n")
        return 2

    lines = report(found, count, dbu)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text("\n".join(lines) + "\n")
        print(lines[-1])
    else:
        print("\n".join(lines))
    return 1 if found else 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--dump"]:
        dump_main(sys.argv[2:])
    else:
        sys.exit(main())
