#!/usr/bin/env python3
# ============================================================================
# readback.py         GDS read-back against the generator's summary
# ============================================================================

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from layout import GdsCell, InputError, plural, read_json  # noqa: E402
from template_numbers import layer_name, layers  # noqa: E402

SECTIONS = ("cell", "width_nm", "height_nm", "bbox", "layers", "labels")
LAYER_KEY = re.compile(r"^(\d+)/(\d+)$")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def layer_key(text, where):
    match = LAYER_KEY.match(text) if isinstance(text, str) else None
    if not match:
        raise InputError(f"{where}: layer '{text}' is not written as N/D")
    return int(match.group(1)), int(match.group(2))


def read_summary(path):
    """The generator's summary, with every section checked for its form."""
    path = Path(path)
    data = read_json(path)
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a JSON object")

    missing = [name for name in SECTIONS if name not in data]
    if missing:
        raise InputError(f"{path}: no section {', '.join(missing)}")

    if not isinstance(data["cell"], str) or not data["cell"]:
        raise InputError(f"{path}: cell is not a name")
    for name in ("width_nm", "height_nm"):
        if not is_number(data[name]):
            raise InputError(f"{path}: {name} is not a number")
    # a cell without shapes has a null box
    bbox = data["bbox"]
    if bbox is not None and (not isinstance(bbox, list) or len(bbox) != 4
                             or not all(is_number(value) for value in bbox)):
        raise InputError(f"{path}: bbox is not four numbers")

    if not isinstance(data["layers"], dict):
        raise InputError(f"{path}: layers is not an object")
    summary_layers = {}
    for text, entry in data["layers"].items():
        key = layer_key(text, path)
        if not isinstance(entry, dict):
            raise InputError(f"{path}: layer {text} is not an object")
        shapes, area = entry.get("shapes"), entry.get("area_nm2")
        if not isinstance(shapes, int) or isinstance(shapes, bool) or shapes < 0:
            raise InputError(f"{path}: layer {text} has no shape count")
        if not is_number(area):
            raise InputError(f"{path}: layer {text} has no area_nm2")
        summary_layers[key] = (shapes, area)

    if not isinstance(data["labels"], list):
        raise InputError(f"{path}: labels is not a list")
    labels = []
    for entry in data["labels"]:
        if (not isinstance(entry, dict) or not isinstance(entry.get("text"), str)
                or not is_number(entry.get("x")) or not is_number(entry.get("y"))):
            raise InputError(f"{path}: label {entry} lacks text, layer, x or y")
        labels.append((entry["text"], layer_key(entry.get("layer"), path), entry["x"], entry["y"]))

    return {
        "cell": data["cell"],
        "width": data["width_nm"],
        "height": data["height_nm"],
        "bbox": None if bbox is None else tuple(bbox),
        "layers": summary_layers,
        "labels": labels,
    }


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

def read_gds(path):
    """Shape counts, areas, box and labels of the GDS, as written."""
    cell = GdsCell(path)
    counts = {}
    labels = []
    box = None
    for key in cell.layer_keys():
        shapes, area = 0, 0
        for polygon, text in cell.shapes(*key):
            if text is not None:
                labels.append((text.string, key, text.x, text.y))
                continue
            shapes += 1
            area += polygon.area()
            box = polygon.bbox() if box is None else box + polygon.bbox()
        if shapes:
            counts[key] = (shapes, area)

    boundary = cell.region(*layers["prBoundary"])
    return {
        "cell": cell.name,
        "layers": counts,
        "bbox": None if box is None else (box.left, box.bottom, box.right, box.top),
        "boundary": None if boundary.is_empty() else boundary.bbox(),
        "labels": labels,
    }


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(gds, summary):
    differences = []

    if gds["cell"] != summary["cell"]:
        differences.append(f"top cell: {gds['cell']} in the GDS, {summary['cell']} in the summary")

    for key in sorted(set(gds["layers"]) | set(summary["layers"])):
        name = layer_name(*key)
        gds_shapes, gds_area = gds["layers"].get(key, (0, 0))
        sum_shapes, sum_area = summary["layers"].get(key, (0, 0))
        if gds_shapes != sum_shapes:
            differences.append(f"{name}: {plural(gds_shapes, 'shape')} in the GDS, "
                               f"{sum_shapes} in the summary")
        if gds_area != sum_area:
            differences.append(f"{name}: area {gds_area} nm2 in the GDS, "
                               f"{sum_area} nm2 in the summary")

    if gds["bbox"] != summary["bbox"]:
        def shown(box):
            return "none" if box is None else str(list(box))
        differences.append(f"bounding box: {shown(gds['bbox'])} in the GDS, "
                           f"{shown(summary['bbox'])} in the summary")

    boundary = gds["boundary"]
    if boundary is None:
        differences.append(f"{layer_name(*layers['prBoundary'])}: none in the GDS, "
                           f"{summary['width']} x {summary['height']} nm in the summary")
    else:
        if boundary.width() != summary["width"]:
            differences.append(f"width: {boundary.width()} nm in the GDS prBoundary, "
                               f"{summary['width']} nm in the summary")
        if boundary.height() != summary["height"]:
            differences.append(f"height: {boundary.height()} nm in the GDS prBoundary, "
                               f"{summary['height']} nm in the summary")

    differences.extend(compare_labels(gds["labels"], summary["labels"]))
    return differences


def compare_labels(gds_labels, summary_labels):
    """Labels of one text and layer are paired in position order."""
    gds_places = defaultdict(list)
    summary_places = defaultdict(list)
    for text, key, x, y in gds_labels:
        gds_places[(text, key)].append((x, y))
    for text, key, x, y in summary_labels:
        summary_places[(text, key)].append((x, y))

    differences = []
    for text, key in sorted(set(gds_places) | set(summary_places)):
        in_gds = sorted(gds_places[(text, key)])
        in_summary = sorted(summary_places[(text, key)])
        for place in list(in_gds):
            if place in in_summary:
                in_gds.remove(place)
                in_summary.remove(place)

        where = f"label {text} on {key[0]}/{key[1]}"
        for moved_from, moved_to in zip(in_summary, in_gds):
            differences.append(f"{where}: at {moved_to} in the GDS, {moved_from} in the summary")
        for place in in_gds[len(in_summary):]:
            differences.append(f"{where}: at {place} in the GDS, not in the summary")
        for place in in_summary[len(in_gds):]:
            differences.append(f"{where}: at {place} in the summary, not in the GDS")
    return differences


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare a generated GDS with its summary.")
    parser.add_argument("gds")
    parser.add_argument("summary")
    args = parser.parse_args(argv)

    cell = Path(args.gds).stem
    try:
        gds = read_gds(args.gds)
        cell = gds["cell"]
        summary = read_summary(args.summary)
        differences = compare(gds, summary)
    except InputError as error:
        print(error)
        print(f"readback {cell}: FAIL (input error)")
        return 1
    except Exception as error:
        # A crash must still end in a FAIL line, never in silence.
        print(f"internal error: {type(error).__name__}: {error}")
        print(f"readback {cell}: FAIL (internal error)")
        return 1

    for line in differences:
        print(line)
    if differences:
        print(f"readback {cell}: FAIL ({plural(len(differences), 'difference')})")
        return 1
    print(f"readback {cell}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
