# ============================================================================
# layout.py           GDS reading for the cell checks
# ============================================================================

import json
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"   # HEADER record, first in every GDSII stream


def um(nm):
    """nm as um, with no trailing zeros."""
    text = f"{nm / 1000:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


class InputError(Exception):
    """An input that cannot be read or lacks a required part."""


def read_json(path):
    """A JSON file's content; a missing or unreadable file is an InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: unreadable JSON ({error})") from None


class GdsCell:
    """The one top cell of a GDS file, flattened, in nanometres."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise InputError(f"{path}: no such file")
        with open(path, "rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise InputError(f"{path}: not a GDSII stream")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise InputError(f"{path}: unreadable GDS ({error})") from None

        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise InputError(f"{path}: {len(tops)} top cells ({names}), expected one")
        self.top = tops[0]
        self.name = self.top.name

        # database units to nm
        self.scale = db.ICplxTrans(self.layout.dbu * 1000.0)

    def layer_keys(self):
        """Every (number, datatype) that holds anything under the top cell."""
        keys = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if not self.top.begin_shapes_rec(index).at_end():
                keys.append((info.layer, info.datatype))
        return sorted(keys)

    def _index(self, number, datatype):
        return self.layout.find_layer(number, datatype)

    def shapes(self, number, datatype):
        """Flattened shapes of one layer as (polygon, text) pairs in nm."""
        index = self._index(number, datatype)
        if index is None:
            return
        iterator = self.top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            trans = self.scale * iterator.trans()
            if shape.is_text():
                yield None, shape.text.transformed(trans)
            elif shape.is_box() or shape.is_polygon() or shape.is_path() or shape.is_simple_polygon():
                yield shape.polygon.transformed(trans), None
            iterator.next()

    def region(self, number, datatype):
        """Merged region of one layer in nm, texts left out."""
        region = db.Region()
        for polygon, _ in self.shapes(number, datatype):
            if polygon is not None:
                region.insert(polygon)
        return region.merged()

    def texts(self, number, datatype):
        """Labels of one layer as (text, x, y) in nm."""
        return [(text.string, text.x, text.y)
                for _, text in self.shapes(number, datatype) if text is not None]
