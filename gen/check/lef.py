# ============================================================================
# lef.py              LEF macro reader for the cell checks
# ============================================================================

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from layout import InputError

# blocks closed by END and their own keyword
NAMED_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING", "NONDEFAULTRULE")


class Pin:
    def __init__(self, name):
        self.name = name
        self.direction = None
        self.use = None
        self.shapes = []      # (layer, kind, coordinates in nm)


class Macro:
    def __init__(self, name):
        self.name = name
        self.lef_class = None
        self.size = None      # (width, height) in nm
        self.origin = None
        self.site = None
        self.pins = {}
        self.obstructions = []


def nanometres(token, line):
    """A LEF length in microns as nm, an int where it lies on the nm grid."""
    try:
        value = Decimal(token) * 1000
    except InvalidOperation:
        raise InputError(f"line {line}: '{token}' is not a number") from None
    if not value.is_finite():
        raise InputError(f"line {line}: '{token}' is not a number")
    return int(value) if value == value.to_integral_value() else float(value)


class Tokens:
    def __init__(self, text, path):
        self.path = path
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            for token in re.findall(r'"[^"]*"|;|[^\s;]+', line):
                self.items.append((token, number))
        self.position = 0

    def error(self, reason):
        line = self.items[min(self.position, len(self.items) - 1)][1] if self.items else 0
        return InputError(f"{self.path}:{line}: {reason}")

    def peek(self):
        if self.position >= len(self.items):
            return None
        return self.items[self.position][0]

    def line(self):
        return self.items[min(self.position, len(self.items) - 1)][1]

    def take(self):
        if self.position >= len(self.items):
            raise self.error("unexpected end of file")
        token = self.items[self.position][0]
        self.position += 1
        return token

    def statement(self):
        """Tokens up to the next semicolon."""
        words = []
        while True:
            token = self.take()
            if token == ";":
                return words
            words.append(token)

    def end(self, name):
        if self.take() != "END":
            raise self.error(f"expected END {name}")
        closing = self.take()
        if closing != name:
            raise self.error(f"END {closing} closes {name}")


# ----------------------------------------------------------------------------
# Geometry of a PORT or OBS block
# ----------------------------------------------------------------------------

def read_geometry(tokens):
    shapes = []
    layer = None
    while tokens.peek() != "END":
        line = tokens.line()
        words = tokens.statement()
        if not words:
            continue
        keyword = words[0]
        if keyword == "LAYER":
            if len(words) < 2:
                raise tokens.error("LAYER without a name")
            layer = words[1]
        elif keyword in ("RECT", "POLYGON", "PATH"):
            values = words[1:]
            if values[:1] == ["MASK"]:
                values = values[2:]
            if layer is None:
                raise tokens.error(f"{keyword} before any LAYER")
            coordinates = [nanometres(value, line) for value in values]
            if keyword == "RECT" and len(coordinates) != 4:
                raise tokens.error("RECT needs four numbers")
            shapes.append((layer, keyword, coordinates))
        elif keyword == "VIA":
            shapes.append((words[-1], "VIA", []))
    tokens.take()
    return shapes


# ----------------------------------------------------------------------------
# PIN and MACRO blocks
# ----------------------------------------------------------------------------

def read_pin(tokens, name):
    pin = Pin(name)
    while True:
        token = tokens.peek()
        if token is None:
            raise tokens.error(f"PIN {name} has no END")
        if token == "END":
            tokens.end(name)
            return pin
        if token == "PORT":
            tokens.take()
            pin.shapes.extend(read_geometry(tokens))
            continue
        words = tokens.statement()
        if words and words[0] == "DIRECTION" and len(words) > 1:
            pin.direction = words[1]
        elif words and words[0] == "USE" and len(words) > 1:
            pin.use = words[1]


def read_macro(tokens, name):
    macro = Macro(name)
    while True:
        token = tokens.peek()
        if token is None:
            raise tokens.error(f"MACRO {name} has no END")
        if token == "END":
            tokens.end(name)
            return macro
        if token == "PIN":
            tokens.take()
            pin_name = tokens.take()
            if pin_name in macro.pins:
                raise tokens.error(f"PIN {pin_name} given twice")
            macro.pins[pin_name] = read_pin(tokens, pin_name)
            continue
        if token == "OBS":
            tokens.take()
            macro.obstructions.extend(read_geometry(tokens))
            continue

        line = tokens.line()
        words = tokens.statement()
        if not words:
            continue
        keyword = words[0]
        if keyword == "CLASS":
            macro.lef_class = " ".join(words[1:])
        elif keyword == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise tokens.error("SIZE must read SIZE width BY height")
            macro.size = (nanometres(words[1], line), nanometres(words[3], line))
        elif keyword == "ORIGIN":
            if len(words) != 3:
                raise tokens.error("ORIGIN needs two numbers")
            macro.origin = (nanometres(words[1], line), nanometres(words[2], line))
        elif keyword == "SITE" and len(words) > 1:
            macro.site = words[1]


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def read_lef(path):
    """Macros of a LEF file by name. Raises InputError on a garbled file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None

    tokens = Tokens(text, path)
    macros = {}
    library_ended = False
    while tokens.peek() is not None:
        token = tokens.take()
        if token == "END":
            if tokens.take() != "LIBRARY":
                raise tokens.error("END outside any block")
            library_ended = True
            break
        if token == "MACRO":
            name = tokens.take()
            macros[name] = read_macro(tokens, name)
        elif token == "SITE":
            name = tokens.take()
            while tokens.peek() not in ("END", None):
                tokens.statement()
            tokens.end(name)
        elif token in NAMED_BLOCKS:
            while tokens.peek() not in ("END", None):
                tokens.statement()
            tokens.end(token)
        else:
            tokens.position -= 1
            tokens.statement()

    if not library_ended:
        raise InputError(f"{path}: no END LIBRARY")
    if tokens.peek() is not None:
        raise tokens.error("text after END LIBRARY")
    return macros
