# ============================================================================
# tables.py           arc table decks and their measurement
# ============================================================================

from dataclasses import dataclass

import numpy as np

from . import waves

# table indices: input transition (ns) and output load (pF)
TRANSITIONS = (0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0)
LOADS = (0.002, 0.005, 0.01, 0.02, 0.04, 0.06)

# thresholds written in the Liberty file, in percent of each edge's swing
INPUT_PCT = 50
OUTPUT_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80

RAMP_START_NS = 0.05
SETTLE_NS = 1.5
SETTLE_NS_PER_FF = 0.06
MAX_STEP_PS = 5
SETTLED_SHARE = 0.002     # of the swing, over the last tenth of a run

# ngspice options of every transient. The NWell under the loads has no tie
# inside a cell and floats at DC, and the extracted AND2's operating point
# failed at some table points until rshunt gave every node a path to ground.
OPTIONS = ".option noinit klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-10 vntol=1e-7 rshunt=1e12"


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    transition_ns: float
    load_pf: float

    @property
    def ramp_ns(self):
        return self.transition_ns * 100 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)

    @property
    def stop_ns(self):
        return RAMP_START_NS + self.ramp_ns + SETTLE_NS + SETTLE_NS_PER_FF * self.load_pf * 1e3


def grid():
    return [Point(t, c) for t in TRANSITIONS for c in LOADS]


def _pwl(start, end, point):
    t1 = RAMP_START_NS * 1e-9
    t2 = t1 + point.ramp_ns * 1e-9
    return f"[ 0 {start:.6g} {t1:.6g} {start:.6g} {t2:.6g} {end:.6g} 1 {end:.6g} ]"


def _source_levels(event, pin, levels):
    low, high = levels[pin]
    return (low, high) if event.pin_edge(pin) == "rise" else (high, low)


def cell_lines(cell, ports, fixture, includes, vdd):
    """The cell on its supplies, in its fixture, with the fixture's cells."""
    lines = [f'.include "{path}"' for path in includes]
    lines += [f"X{cell} {' '.join(p.lower() for p in ports)} {cell}", f"vvdd vdd 0 {vdd:.6g}", "vvss vss 0 0"]
    return lines + [line for line in fixture.splitlines() if line.strip()]


def vectors(inputs, outputs):
    """The saved vectors of a table run, in the order of its data files."""
    return ([f"v({p.lower()})" for p in inputs] + [f"v({p.lower()})" for p in outputs]
            + [f"i(v{p.lower()})" for p in inputs] + ["i(vvdd)", "i(vvss)"])


def side_levels(logic, event, levels):
    """The fixed levels of the pairs that do not switch in an event."""
    fixed = {}
    for true_pin, complement in logic.pairs:
        if (true_pin, complement) == event.pair:
            continue
        high = event.side[true_pin] == 1
        fixed[true_pin] = levels[true_pin][1 if high else 0]
        fixed[complement] = levels[complement][0 if high else 1]
    return fixed


def deck(cell, ports, logic, event, points, levels, fixture, includes, vdd, title):
    """One ngspice deck that runs every point of an event's table in turn
    and writes each to point<k>.txt. levels: {input pin: (low, high)}."""
    inputs = [pin for pair in logic.pairs for pin in pair]
    fixed = side_levels(logic, event, levels)
    outputs = sorted({arc.output for arc in event.arcs})
    saved = vectors(inputs, outputs)

    lines = [title, ".option seed=1", *cell_lines(cell, ports, fixture, includes, vdd)]

    for pin in inputs:
        if pin in event.pair:
            start, end = _source_levels(event, pin, levels)
        else:
            start = end = fixed[pin]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {start:.6g} 1 {end:.6g})")
    for output in outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}"]

    for index, point in enumerate(points):
        for pin in event.pair:
            start, end = _source_levels(event, pin, levels)
            lines.append(f"alter @v{pin.lower()}[pwl] = {_pwl(start, end, point)}")
        for output in outputs:
            lines.append(f"alter cload_{output.lower()} = {point.load_pf * 1e-12:.6g}")
        lines.append(f"tran 1p {point.stop_ns:.6g}n 0 {MAX_STEP_PS}p")
        lines.append(f"wrdata point{index}.txt {' '.join(saved)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), saved


# ----------------------------------------------------------------------------
# Measurement of one point
# ----------------------------------------------------------------------------

def settled(time, value, name):
    """Fails where value still moves by more than SETTLED_SHARE of its swing
    in the last tenth of the run."""
    tail = time >= time[-1] * 0.9
    drift = np.ptp(value[tail])
    swing = abs(value[-1] - value[0])
    if swing <= 0 or drift > SETTLED_SHARE * swing:
        raise TableError(f"{name} has not settled: it moves {drift * 1e3:.3g} mV in the last tenth of the run")


def _energy(time, power, change_at):
    """Supply energy beyond the static power, which steps from its first
    value to its last at the input's threshold crossing."""
    static = np.where(time < change_at, power[0], power[-1])
    excess = power - static
    return float(np.sum((excess[1:] + excess[:-1]) * np.diff(time)) / 2)


def measure(data, event, point, levels, vdd):
    """Delays, slews, energy and pin charges of one point, from the columns
    of its data file."""
    time = data["time"]
    result = {"delay": {}, "slew": {}, "energy": 0.0, "charge": {}}

    crossings = {}
    for pin in event.pair:
        start, end = _source_levels(event, pin, levels)
        low, high = levels[pin]
        crossings[pin] = waves.crossing(time, data[f"v({pin.lower()})"], waves.level(low, high, INPUT_PCT),
                                        event.pin_edge(pin))
        charge = -np.sum((data[f"i(v{pin.lower()})"][1:] + data[f"i(v{pin.lower()})"][:-1]) * np.diff(time)) / 2
        result["charge"][pin] = float(charge) / (end - start)

    charged = 0.0
    for output in sorted({arc.output for arc in event.arcs}):
        value = data[f"v({output.lower()})"]
        edge = next(arc.output_edge for arc in event.arcs if arc.output == output)
        settled(time, value, output)
        low, high = waves.swing_of(value, edge)
        at = waves.crossing(time, value, waves.level(low, high, OUTPUT_PCT), edge, RAMP_START_NS * 1e-9)
        result["slew"][output] = waves.transition(time, value, edge, SLEW_LOWER_PCT, SLEW_UPPER_PCT,
                                                  RAMP_START_NS * 1e-9)
        for arc in event.arcs:
            if arc.output == output:
                result["delay"][(arc.pin, output)] = at - crossings[arc.pin]
        if edge == "rise":
            charged += point.load_pf * 1e-12 * vdd ** 2

    power = -vdd * data["i(vvdd)"]
    result["energy"] = _energy(time, power, crossings[event.pair[0]]) - charged
    return result
