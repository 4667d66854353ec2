#!/usr/bin/env python3
# ============================================================================
# report.py           figures and datasheet page of the routed block
# ============================================================================

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

# The detailed router's wire length and via count are compared with the
# database's own, which measures the same wires by another route.
LENGTH_BAND = 0.02
VIA_BAND    = 0.02
FILL_PREFIX = "ipcalm_fill_"


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Database, read inside OpenROAD
# ----------------------------------------------------------------------------

def read_database(path):
    import odb

    db = odb.dbDatabase.create()
    odb.read_db(db, path)
    chip = db.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise ReportError("the database holds no block")
    unit = block.getDbUnitsPerMicron()

    def box(rect):
        return [rect.xMin() / unit, rect.yMin() / unit, rect.xMax() / unit, rect.yMax() / unit]

    instances = []
    for inst in block.getInsts():
        master = inst.getMaster()
        instances.append({"master": master.getName(),
                          "area": master.getWidth() * master.getHeight() / unit ** 2})

    length = 0
    vias = 0
    for net in block.getNets():
        if net.getSigType() != "SIGNAL" or net.getWire() is None:
            continue
        wire = net.getWire()
        length += wire.getLength()
        paths = odb.dbWirePathItr()
        paths.begin(wire)
        path = odb.dbWirePath()
        shape = odb.dbWirePathShape()
        while paths.getNextPath(path):
            while paths.getNextShape(shape):
                if shape.shape.isVia():
                    vias += 1

    return {"design": block.getName(),
            "rows": len(block.getRows()),
            "die": box(block.getDieArea()),
            "core": box(block.getCoreArea()),
            "instances": instances,
            "wire_um": length / unit,
            "vias": vias}


def child_main(arguments):
    try:
        figures = read_database(arguments[0])
    except Exception as error:                # noqa: BLE001
        print(f"report: error: {error}", file=sys.stderr)
        return 2
    Path(arguments[1]).write_text(json.dumps(figures))
    return 0


def database_figures(odb_path, openroad="openroad"):
    path = Path(odb_path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ReportError(f"{odb_path}: no database")
    program = shutil.which(openroad)
    if program is None:
        raise ReportError(f"{openroad} is not on the PATH")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "figures.json"
        result = subprocess.run(
            [program, "-no_init", "-no_splash", "-exit", "-python", __file__,
             "--child", str(path.resolve()), str(out)],
            capture_output=True, text=True, check=False)
        if result.returncode != 0 or not out.is_file():
            reason = (result.stderr.strip().splitlines() or ["openroad failed"])[-1]
            raise ReportError(f"{odb_path}: {reason}")
        return json.loads(out.read_text())


# ----------------------------------------------------------------------------
# Router log and violation report
# ----------------------------------------------------------------------------

def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"the router log has no {what}")
    return found


def route_log(text):
    """Wire length, vias and the violations left after the last iteration."""
    length = one_number(r"^Total wire length = (\S+) um\.$", text, "total wire length")
    vias = one_number(r"^Total number of vias = (\S+)\.$", text, "via count")
    violations = one_number(r"Number of violations = (\S+)\.$", text, "violation count")
    try:
        return {"wire_um": float(length[-1]),
                "vias": int(vias[-1]),
                "violations": int(violations[-1])}
    except ValueError as error:
        raise ReportError(f"the router log has a garbled figure ({error})") from None


def drc_report(text):
    """Violations listed in the detailed router's report."""
    entries = re.findall(r"^violation type:", text, re.MULTILINE)
    if text.strip() and not entries:
        raise ReportError("the router's violation report has no readable entry")
    return len(entries)


def within(value, reference, band):
    return abs(value - reference) <= band * abs(reference)


def block_figures(database, log_text, drc_text):
    route = route_log(log_text)
    listed = drc_report(drc_text)
    if listed != route["violations"]:
        raise ReportError(f"the router log gives {route['violations']} violations and its report lists {listed}")
    if not within(database["wire_um"], route["wire_um"], LENGTH_BAND):
        raise ReportError(f"the database's wire length {database['wire_um']:.1f} um is not within "
                          f"{LENGTH_BAND:.0%} of the router's {route['wire_um']:.1f} um")
    if not within(database["vias"], route["vias"], VIA_BAND):
        raise ReportError(f"the database's {database['vias']} vias are not within "
                          f"{VIA_BAND:.0%} of the router's {route['vias']}")

    x0, y0, x1, y1 = database["core"]
    core_area = (x1 - x0) * (y1 - y0)
    dx0, dy0, dx1, dy1 = database["die"]
    counts = Counter(item["master"] for item in database["instances"])
    placed = sum(item["area"] for item in database["instances"]
                 if not item["master"].startswith(FILL_PREFIX))
    return {"design": database["design"],
            "rows": database["rows"],
            "counts": dict(sorted(counts.items())),
            "core_um": (x1 - x0, y1 - y0),
            "die_um": (dx1 - dx0, dy1 - dy0),
            "core_area": core_area,
            "utilisation": placed / core_area,
            "wire_um": route["wire_um"],
            "vias": route["vias"],
            "violations": route["violations"]}


# ----------------------------------------------------------------------------
# Datasheet page
# ----------------------------------------------------------------------------

def page(figures, run):
    counts = figures["counts"]
    width = max(len(name) for name in counts)
    rule = "=" * max(width, 8) + "  " + "=" * 9
    rows = "\n".join(f"{name:<{max(width, 8)}}  {count:>9}" for name, count in counts.items())
    core_w, core_h = figures["core_um"]
    die_w, die_h = figures["die_um"]
    return f""".. generated by block/report.py from {run}; do not edit

===================
ipcalm routed block
===================

1 Design
========

The routed block ``{figures['design']}`` places every row cell of the
library. Eight input pairs pass through chains of five ipcalm_buf_1 to eight
output pairs, and one ipcalm_rbias_1 sets VBN for every row. Taps stand at both
ends of every row and in aligned columns every 52 sites, fill cells close every
gap, and the power grid runs over the tap columns only. The flow skips
synthesis, clock tree synthesis and every resizing step, so the netlist of
block/ipcalm_block.v reaches the database unchanged.

2 Instances
===========

The instances of each cell are given in the following table.

{rule}
{'Cell':<{max(width, 8)}}  {'Instances':>9}
{rule}
{rows}
{rule}

3 Figures
=========

The figures of the routed database are given in the following table.
Utilisation counts every cell but the fill cells over the core area.

=========================  =====================
Figure                     Value
=========================  =====================
Rows                       {figures['rows']}
Core                       {core_w:.2f} x {core_h:.2f} um
Die                        {die_w:.2f} x {die_h:.2f} um
Core area                  {figures['core_area']:.1f} um2
Utilisation                {figures['utilisation']:.1%}
Signal wire length         {figures['wire_um']:.0f} um
Signal vias                {figures['vias']}
Detailed-route violations  {figures['violations']}
=========================  =====================

The wire length and via count are the detailed router's. The database's own
sum of the same wires agrees within {LENGTH_BAND:.0%} and {VIA_BAND:.0%}, which the
report checks before it writes this page.

4 Layout
========

The routed block, drawn by KLayout in batch mode from the block's GDS, is
shown below.

.. image:: block.png
   :alt: routed ipcalm block
"""


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--child":
        return child_main(sys.argv[2:])

    parser = argparse.ArgumentParser(description="Writes the routed block's datasheet page.")
    parser.add_argument("--odb", required=True, help="routed database")
    parser.add_argument("--route-log", required=True, help="log of the detailed route step")
    parser.add_argument("--drc", required=True, help="violation report of the detailed router")
    parser.add_argument("--run", required=True, help="words naming the run, for the page's first line")
    parser.add_argument("--out", required=True, help="page to write")
    arguments = parser.parse_args()

    try:
        texts = []
        for path in (arguments.route_log, arguments.drc):
            if not Path(path).is_file():
                raise ReportError(f"{path}: no such file")
            texts.append(Path(path).read_text(errors="replace"))
        figures = block_figures(database_figures(arguments.odb), *texts)
    except ReportError as error:
        print(f"report: error: {error}", file=sys.stderr)
        return 2

    Path(arguments.out).write_text(page(figures, arguments.run))
    print(f"report: {sum(figures['counts'].values())} instances, {figures['utilisation']:.1%} "
          f"utilisation, {figures['violations']} violations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
