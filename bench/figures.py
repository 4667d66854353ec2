# ============================================================================
# figures.py          bench figures from ngspice output
# ============================================================================

import math
import re

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# What ngspice may print after a value: a zero imaginary part, or the window
# of a measure (from= to=, at=, targ= trig=).
TRAILER = re.compile(r"(?:,\s*[-+]?(?:0+\.?0*|\.0+)(?:[eE][-+]?\d+)?)?(?:\s+(?:from|to|at|targ|trig)\s*=\s*\S+)*")


class FigureError(ValueError):
    pass


def parse_figures(text, names=()):
    """Every "name = number" line of text, by lower-case name. Each of names must be present."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match[1].lower(), match[2]
        value = NUMBER.match(rest)
        if not value or not TRAILER.fullmatch(rest[value.end():]) or not math.isfinite(float(value[0])):
            raise FigureError(f"line {number}: garbled figure: {line.strip()}")
        if name in figures:
            raise FigureError(f"line {number}: {name} is printed twice")
        figures[name] = float(value[0])

    missing = [name for name in names if name.lower() not in figures]
    if missing:
        raise FigureError(f"no figure {', '.join(missing)}")
    return figures


def agree(a, b, pct):
    """True where a and b differ by at most pct percent of the smaller magnitude."""
    if not all(math.isfinite(value) for value in (a, b, pct)) or pct < 0:
        raise ValueError(f"can't compare {a} and {b} within {pct}%")
    return abs(a - b) <= pct / 100 * min(abs(a), abs(b))
