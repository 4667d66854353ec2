# ============================================================================
# waves.py            waveform files and threshold crossings
# ============================================================================

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


class WaveError(ValueError):
    pass


# ----------------------------------------------------------------------------
# ngspice data files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """The columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by name, time first. The header must name exactly time and
    then names, and every row must be numeric, finite and complete."""
    path = Path(path)
    if not path.exists():
        raise WaveError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path.name} is empty")

    header = [name.lower() for name in lines[0].split()]
    wanted = ["time", *(name.lower() for name in names)]
    if header != wanted:
        raise WaveError(f"{path.name}: columns {header}, expected {wanted}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise WaveError(f"{path.name} line {number}: {len(fields)} columns, expected {len(wanted)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path.name} line {number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path.name} line {number}: not finite: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path.name} holds {len(rows)} rows")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path.name}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(wanted)}


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossing(time, value, level, edge, start=0.0):
    """The first time at or after start where value passes level going up
    (rise) or down (fall), interpolated between samples."""
    if edge not in EDGES:
        raise WaveError(f"edge {edge!r} is neither rise nor fall")
    time, value = np.asarray(time, float), np.asarray(value, float)
    sign = 1.0 if edge == "rise" else -1.0
    above = sign * (value - level) >= 0
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        if time[index + 1] < start:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at >= start:
            return float(at)
    raise WaveError(f"no {edge} through {level:.6g} after {start:.6g}")


def level(low, high, pct):
    """The voltage pct percent of the way from low to high."""
    if not high > low:
        raise WaveError(f"no swing from {low:.6g} to {high:.6g}")
    return low + (high - low) * pct / 100


def swing_of(value, edge):
    """The low and high levels of an edge: the start and the end of the run."""
    first, last = float(value[0]), float(value[-1])
    low, high = (first, last) if edge == "rise" else (last, first)
    if not high > low:
        raise WaveError(f"the {edge} goes from {first:.6g} to {last:.6g}")
    return low, high


def transition(time, value, edge, lower_pct, upper_pct, start=0.0):
    """Time between the lower and upper thresholds of an edge, both shares of
    the edge's own swing."""
    low, high = swing_of(value, edge)
    first, second = (lower_pct, upper_pct) if edge == "rise" else (upper_pct, lower_pct)
    t_first = crossing(time, value, level(low, high, first), edge, start)
    t_second = crossing(time, value, level(low, high, second), edge, t_first)
    return t_second - t_first
