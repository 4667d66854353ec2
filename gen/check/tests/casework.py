# ============================================================================
# casework.py         mutation cases applied to the base cell
# ============================================================================

import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[3]
CHECKS = REPO / "gen" / "check"
CASES = REPO / "tests" / "cases"

GDS_EDITS = ("move", "set", "delete", "add", "cut")
CASE_KEYS = {"about", "fails", "detail", "edit", "layer", "select", *GDS_EDITS,
             "extra_top_cell", "drop_top_cell",
             "lef_replace", "lef_by", "lef_text", "gds_text", "gds_missing",
             "json_text", "json_drop", "json_missing"}


def nm(value):
    return round(value * 1000)


def load(path):
    case = tomllib.loads(Path(path).read_text())
    unknown = set(case) - CASE_KEYS
    if unknown:
        raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
    if "about" not in case:
        raise ValueError(f"{path}: no about")
    return case


def edits(case):
    """The case's edits: the top-level one, then every [[edit]]."""
    top = {key: case[key] for key in CASE_KEYS - {"about", "fails", "detail", "edit"} if key in case}
    return ([top] if top else []) + case.get("edit", [])


# ----------------------------------------------------------------------------
# GDS edits
# ----------------------------------------------------------------------------

def selected(shapes, select):
    chosen = []
    for shape in shapes.each():
        if "text" in select:
            if shape.is_text() and shape.text_string == select["text"]:
                chosen.append(shape)
            continue
        if shape.is_text():
            continue
        box = shape.bbox()
        edges = {"x0": box.left, "y0": box.bottom, "x1": box.right, "y1": box.top}
        if all(edges[key] == nm(value) for key, value in select.items()):
            chosen.append(shape)
    return chosen


def box_of(values):
    return db.Box(nm(values["x0"]), nm(values["y0"]), nm(values["x1"]), nm(values["y1"]))


def edit_gds(layout, edit):
    top = layout.top_cell()
    number, datatype = (int(part) for part in edit["layer"].split("/"))
    shapes = top.shapes(layout.layer(number, datatype))

    if "add" in edit:
        add = edit["add"]
        if "text" in add:
            shapes.insert(db.Text(add["text"], db.Trans(nm(add["x"]), nm(add["y"]))))
        else:
            shapes.insert(box_of(add))
        return
    if "cut" in edit:
        region = db.Region(shapes) - db.Region(box_of(edit["cut"]))
        shapes.clear()
        shapes.insert(region)
        return

    chosen = selected(shapes, edit.get("select", {}))
    if not chosen:
        raise ValueError(f"select {edit.get('select')} on {edit['layer']} matches nothing")
    for shape in chosen:
        if "move" in edit:
            move = edit["move"]
            shape.transform(db.Trans(nm(move.get("dx", 0)), nm(move.get("dy", 0))))
        elif "set" in edit:
            box = shape.bbox()
            edges = {"x0": box.left, "y0": box.bottom, "x1": box.right, "y1": box.top}
            edges.update({key: nm(value) for key, value in edit["set"].items()})
            shape.box = db.Box(edges["x0"], edges["y0"], edges["x1"], edges["y1"])
        elif edit.get("delete"):
            shapes.erase(shape)
        else:
            raise ValueError(f"edit {edit} names no operation")


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

def prepare(case, base, folder):
    """Copies of the base files with the case's edits, as (gds, lef, summary)."""
    folder = Path(folder)
    gds, lef, summary = (folder / base.gds.name, folder / base.lef.name,
                         folder / base.summary.name)
    shutil.copy(base.gds, gds)
    shutil.copy(base.lef, lef)
    shutil.copy(base.summary, summary)

    gds_edits = [edit for edit in edits(case)
                 if {"layer", "extra_top_cell", "drop_top_cell"} & set(edit)]
    if gds_edits:
        layout = db.Layout(True)
        layout.read(str(gds))
        for edit in gds_edits:
            if "layer" in edit:
                edit_gds(layout, edit)
            if "extra_top_cell" in edit:
                layout.create_cell(edit["extra_top_cell"])
            if edit.get("drop_top_cell"):
                layout.delete_cell(layout.top_cell().cell_index())
        layout.write(str(gds))

    for edit in edits(case):
        if "lef_replace" in edit:
            text = lef.read_text()
            if edit["lef_replace"] not in text:
                raise ValueError(f"LEF holds no {edit['lef_replace']!r}")
            lef.write_text(text.replace(edit["lef_replace"], edit["lef_by"]))
        if "lef_text" in edit:
            lef.write_text(edit["lef_text"])
        if "gds_text" in edit:
            gds.write_text(edit["gds_text"])
        if edit.get("gds_missing"):
            gds.unlink()
        if "json_text" in edit:
            summary.write_text(edit["json_text"])
        if edit.get("json_missing"):
            summary.unlink()
        if "json_drop" in edit:
            data = json.loads(summary.read_text())
            del data[edit["json_drop"]]
            summary.write_text(json.dumps(data))
    return gds, lef, summary


def run(script, *arguments):
    command = [sys.executable, str(CHECKS / script), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)
