# ============================================================================
# paths.py            whole paths, OpenSTA against ngspice on cell chains
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells as logic, config, tables, waves
from .characterise import CharError, fixture_cells, models, ports_of

ROOT = config.ROOT
sys.path.insert(0, str(ROOT / "bench"))
from runner import BenchError, run_deck  # noqa: E402

PENDING = ROOT / "signoff" / "pending"
LIMIT_PCT = 5.0
TRANSITION_NS = 0.06           # input transition of every path, a Liberty index value
STAGE_NS = 0.1                 # settling time added for each stage of a path
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
MISS_KEY = "plan:char:whole_path_"
STA_TIMEOUT_S = 120
NO_SWING_V = 0.01              # an output that moves less has not switched

IDENTIFIER = r"[A-Za-z_]\w*"
CONSTANT = r"1'b[01]"
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"^\s*(input|output|wire)\b([^;]*);\s*$")
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*;\s*$", re.S)
CONNECTION = re.compile(rf"^\s*\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}|{CONSTANT})?\s*\)\s*$")
REPORT_ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+)+)([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
MARKER = re.compile(r"^=== path (rise|fall) (max|min)$")
DISABLED_MARKER = "=== disabled edges"
DISABLED_ROW = re.compile(rf"^\s*(\S+)\s+({IDENTIFIER})\s+({IDENTIFIER})\s+constant\b")


class PathError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Chains and their Verilog
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Chain:
    """A chain of one cell, each stage driving the next and fanout - 1 more
    copies of the cell. Every copy off the path, and the cell after the
    last stage, drives one further copy whose outputs are open. Held side
    pins are (pin, 0 or 1) and are tied to Verilog constants."""
    name: str
    cell: str
    stages: int
    fanout: int
    inputs: tuple = ("A", "A_N")
    outputs: tuple = ("Y", "Y_N")
    bias: str = "VBN"
    held: tuple = ()


@dataclass(frozen=True)
class Route:
    """A path through a structural netlist: the driven input pair, the
    output pair at its end, the driven true input pin and the true output
    pin of every stage, and the instance pins tied to constants."""
    name: str
    verilog: str
    start: tuple
    end: tuple
    through: tuple
    held: tuple = ()


CHAINS = (
    Chain("buf6_fo1", "ipcalm_buf_1", stages=6, fanout=1),
    Chain("buf6_fo3", "ipcalm_buf_1", stages=6, fanout=3),
    Chain("and2a6_fo1", "ipcalm_and2_1", stages=6, fanout=1, held=(("B", 1), ("B_N", 0))),
    Chain("and2b6_fo1", "ipcalm_and2_1", stages=6, fanout=1, inputs=("B", "B_N"), held=(("A", 1), ("A_N", 0))),
)


def chain_route(chain):
    """The Verilog of a chain and its path through the true pins."""
    (a, a_n), (y, y_n) = chain.inputs, chain.outputs
    lines = [f"module {chain.name} (a, a_n, y, y_n, {chain.bias.lower()});",
             f"  input a, a_n, {chain.bias.lower()};",
             "  output y, y_n;"]
    wires, cells = [], []

    def add(instance, net, net_n, out, out_n):
        pins = [(a, net), (a_n, net_n), *((pin, f"1'b{value}") for pin, value in chain.held),
                (y, out), (y_n, out_n), (chain.bias, chain.bias.lower())]
        cells.append(f"  {chain.cell} {instance} ({', '.join(f'.{pin}({node})' for pin, node in pins)});")

    def load(instance, net, net_n):
        wires.extend([f"{instance}_y", f"{instance}_y_n"])
        add(instance, net, net_n, f"{instance}_y", f"{instance}_y_n")
        add(f"{instance}_f", f"{instance}_y", f"{instance}_y_n", "", "")

    net, net_n = "a", "a_n"
    for stage in range(1, chain.stages + 1):
        out, out_n = ("y", "y_n") if stage == chain.stages else (f"n{stage}", f"n{stage}_n")
        if stage < chain.stages:
            wires.extend([out, out_n])
        add(f"u{stage}", net, net_n, out, out_n)
        for side in range(1, chain.fanout):
            load(f"s{stage}_{side}", out, out_n)
        net, net_n = out, out_n
    load(f"u{chain.stages + 1}", net, net_n)

    lines += [f"  wire {', '.join(wires)};", *cells, "endmodule", ""]
    through = tuple(f"u{stage}/{pin}" for stage in range(1, chain.stages + 1) for pin in (a, y))
    held = tuple(f"{line.split()[1]}/{pin}" for line in cells for pin, _ in chain.held)
    return Route(chain.name, "\n".join(lines), ("a", "a_n"), ("y", "y_n"), through, held)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict          # pin: net, constant (1'b0, 1'b1), or "" where the pin is left open


@dataclass(frozen=True)
class Netlist:
    module: str
    inputs: tuple
    outputs: tuple
    instances: tuple


def parse_verilog(text):
    """The one module of a structural Verilog netlist: ports, and instances
    connected by name to nets or to the constants 1'b0 and 1'b1."""
    text = re.sub(r"//[^\n]*", "", text)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise PathError(f"the netlist holds {len(modules)} modules, expected one")
    module, ports, body = modules[0]
    ports = [port.strip() for port in ports.split(",") if port.strip()]

    declared = {"input": [], "output": [], "wire": []}
    instances = []
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        declaration = DECLARATION.match(statement + ";")
        if declaration:
            declared[declaration[1]] += [name.strip() for name in declaration[2].split(",")]
            continue
        instance = INSTANCE.match(statement + ";")
        if not instance:
            raise PathError(f"can't read the statement {statement!r}")
        pins = {}
        for connection in instance[3].split(","):
            match = CONNECTION.match(connection)
            if not match:
                raise PathError(f"{instance[2]}: can't read the connection {connection.strip()!r}")
            if match[1] in pins:
                raise PathError(f"{instance[2]}: pin {match[1]} is connected twice")
            pins[match[1]] = match[2] or ""
        instances.append(Instance(instance[2], instance[1], pins))

    if sorted(ports) != sorted(declared["input"] + declared["output"]):
        raise PathError(f"module {module}: ports {ports} are not its inputs and outputs")
    known = set(ports) | set(declared["wire"])
    for instance in instances:
        unknown = [net for net in instance.pins.values() if net and not is_constant(net) and net not in known]
        if unknown:
            raise PathError(f"{instance.name} connects undeclared nets {unknown}")
    lowered = [name.lower() for name in known]
    if len(set(lowered)) != len(lowered):
        raise PathError(f"module {module}: net names differ only in case")
    return Netlist(module, tuple(declared["input"]), tuple(declared["output"]), tuple(instances))


def is_constant(net):
    return re.fullmatch(CONSTANT, net) is not None


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def sta_script(route, netlist, library, verilog_path, transition_ns=TRANSITION_NS):
    through = " ".join(f"-through [get_pins {pin}]" for pin in route.through)
    lines = [f"read_liberty {library}",
             f"read_verilog {verilog_path}",
             f"link_design {netlist.module}",
             "create_clock -name vclk -period 100",
             f"set_input_delay 0 -clock vclk [get_ports {{{' '.join(route.start)}}}]",
             f"set_output_delay 0 -clock vclk [get_ports {{{' '.join(route.end)}}}]",
             f"set_input_transition {transition_ns:g} [get_ports {{{' '.join(route.start)}}}]",
             f'puts "{DISABLED_MARKER}"',
             "report_disabled_edges"]
    for edge in waves.EDGES:
        for kind in ("max", "min"):
            lines += [f'puts "=== path {edge} {kind}"',
                      f"report_checks -{edge}_from [get_ports {route.start[0]}] {through} "
                      f"-to [get_ports {route.end[0]}] -path_delay {kind} -digits 6 -fields {{slew cap input_pins}}"]
    return "\n".join(lines) + "\n"


def _pin_edge(mark):
    return "rise" if mark == "^" else "fall"


def parse_report(output, route):
    """{(edge, max or min): (arrival in ns, edge at the end)} of the four
    reports of a path. Each must run from the start to the end through
    every pin of the route, and its arrival must be its last row's time.
    Every held pin of the route must have its arcs disabled by a constant."""
    sections, current, disabled = {}, None, None
    for line in output.splitlines():
        marker = MARKER.match(line.strip())
        if line.strip() == DISABLED_MARKER:
            current, disabled = None, set()
        elif marker:
            current = (marker[1], marker[2])
            if current in sections:
                raise PathError(f"STA report: path {' '.join(current)} is reported twice")
            sections[current] = []
        elif current:
            sections[current].append(line)
        elif disabled is not None:
            row = DISABLED_ROW.match(line)
            if row:
                disabled.add(f"{row[1]}/{row[2]}")

    if route.held and disabled is None:
        raise PathError(f"STA report: no disabled edges of {route.name}, which holds pins at constants")
    free = [pin for pin in route.held if pin not in disabled]
    if free:
        raise PathError(f"STA report: held pins {free[:4]} of {route.name} still time the path")

    found = {}
    for edge in waves.EDGES:
        for kind in ("max", "min"):
            lines = sections.get((edge, kind))
            if lines is None:
                raise PathError(f"STA report: no {edge} {kind} path of {route.name}")
            found[(edge, kind)] = _read_path(lines, route, edge, kind)
    return found


def _read_path(lines, route, edge, kind):
    where = f"STA report, {route.name} {edge} {kind}"
    text = "\n".join(lines)
    if "No paths found" in text:
        raise PathError(f"{where}: no paths found")
    rows, arrivals = [], []
    for line in lines:
        row = REPORT_ROW.match(line)
        if row:
            rows.append((row[3], _pin_edge(row[2]), float(row[1].split()[-1])))
        arrival = ARRIVAL.match(line)
        if arrival:
            arrivals.append(float(arrival[1]))
    if not rows or not arrivals:
        raise PathError(f"{where}: no path rows or no data arrival time")

    pins = [pin for pin, _, _ in rows]
    wanted = [route.start[0], *route.through, route.end[0]]
    if pins[0] != wanted[0] or pins[-1] != wanted[-1] or [pin for pin in pins if pin in wanted] != wanted:
        raise PathError(f"{where}: the path runs through {pins}, expected {wanted}")
    if rows[0][1] != edge:
        raise PathError(f"{where}: the path starts on a {rows[0][1]}")
    if abs(arrivals[0] - rows[-1][2]) > 1e-6:
        raise PathError(f"{where}: arrival {arrivals[0]} is not the time {rows[-1][2]} of {pins[-1]}")
    return arrivals[0], rows[-1][1]


def run_sta(script, folder):
    sta = shutil.which("sta")
    if not sta:
        raise PathError("OpenSTA (sta) is not on PATH")
    path = Path(folder) / "paths.tcl"
    path.write_text(script)
    try:
        done = subprocess.run([sta, "-no_splash", "-exit", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PathError(f"sta did not finish in {STA_TIMEOUT_S} s in {folder}") from None
    output = done.stdout + done.stderr
    (Path(folder) / "sta.log").write_text(output)
    problems = [line for line in output.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if done.returncode != 0 or problems:
        raise PathError(f"sta failed (exit {done.returncode}) in {folder}: {problems[:3]}")
    return output


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Setup:
    """What a deck needs of the library at one corner."""
    vdd: float
    levels: tuple       # (low, high) of the driven input pair
    fixture: str
    bias: tuple         # bias pins of the cells
    netlists: dict      # cell: extracted netlist
    ports: dict         # cell: subcircuit ports in order
    pairs: dict         # cell: input pairs, (true pin, complement pin)
    held: tuple = ()    # (low, high) of the pins tied to constants


def ramp_ns(transition_ns):
    return transition_ns * 100 / (tables.SLEW_UPPER_PCT - tables.SLEW_LOWER_PCT)


def stop_ns(route, transition_ns):
    return tables.RAMP_START_NS + ramp_ns(transition_ns) + tables.SETTLE_NS + STAGE_NS * len(route.through)


def _pwl(edge, levels, transition_ns, true_pin):
    """Time and value pairs of a straight ramp between the input levels."""
    low, high = levels
    rising = (edge == "rise") == true_pin
    start, end = (low, high) if rising else (high, low)
    t1 = tables.RAMP_START_NS * 1e-9
    t2 = t1 + ramp_ns(transition_ns) * 1e-9
    return f"0 {start:.6g} {t1:.6g} {start:.6g} {t2:.6g} {end:.6g} 1 {end:.6g}"


def held_node(constant):
    return f"held_{constant[-1]}"


def check_inputs(instance, pairs):
    """Every input pin of an instance is connected, and a held pair is tied
    to opposite constants. The constants that the instance uses."""
    if pairs is None:
        raise PathError(f"{instance.name}: the input pairs of {instance.cell} are not known")
    inputs = [pin for pair in pairs for pin in pair]
    left_open = [pin for pin in inputs if not instance.pins.get(pin)]
    if left_open:
        raise PathError(f"{instance.name}: inputs {left_open} are left open")
    tied = {pin for pin, net in instance.pins.items() if is_constant(net)}
    if tied - set(inputs):
        raise PathError(f"{instance.name}: pins {sorted(tied - set(inputs))} are tied to constants but are no inputs")
    for pair in pairs:
        values = [instance.pins[pin] for pin in pair]
        if any(pin in tied for pin in pair) and not (all(pin in tied for pin in pair) and values[0] != values[1]):
            raise PathError(f"{instance.name}: the held pair {pair} is on {values}, not on opposite constants")
    return {instance.pins[pin] for pin in tied}


def deck(route, netlist, setup, transition_ns=TRANSITION_NS):
    """One deck that runs the rising and the falling edge of a path in turn
    and writes each to EDGE.txt. Each instance is its extracted cell, with
    every net loaded by the pins that the netlist connects to it and by
    nothing else. Pins tied to constants are held by ideal sources at the
    input levels."""
    extra = [port for port in netlist.inputs if port not in route.start]
    bias_nets = {pin.lower() for pin in setup.bias}
    if any(port.lower() not in bias_nets for port in extra):
        raise PathError(f"{netlist.module}: inputs {extra} are neither the driven pair nor a bias net")
    for port in route.start + route.end:
        if port not in netlist.inputs + netlist.outputs:
            raise PathError(f"{netlist.module} has no port {port}")

    constants = set()
    for instance in netlist.instances:
        constants |= check_inputs(instance, setup.pairs.get(instance.cell))
    if constants and len(setup.held) != 2:
        raise PathError(f"{netlist.module}: pins are tied to {sorted(constants)} but no held levels are given")

    cells = sorted({instance.cell for instance in netlist.instances})
    missing = [cell for cell in cells if cell not in setup.netlists]
    if missing:
        raise PathError(f"no extracted netlist of {', '.join(missing)}")
    includes = [setup.netlists[cell] for cell in cells[1:]]
    includes += [setup.netlists[cell] for cell in fixture_cells(setup.fixture, setup.netlists) if cell not in cells]

    lines = [f"{netlist.module} {' '.join(route.start)} to {' '.join(route.end)}", ".option seed=1"]
    lines += [f'.include "{path}"' for path in includes]
    for instance in netlist.instances:
        nodes = []
        for port in setup.ports[instance.cell]:
            net = instance.pins.get(port)
            if port in setup.bias and net and net.lower() != port.lower():
                raise PathError(f"{instance.name}: bias pin {port} is on {net}, which the fixture does not drive")
            if net and is_constant(net):
                nodes.append(held_node(net))
            elif net:
                nodes.append(net)
            elif port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            else:
                nodes.append(f"open_{instance.name}_{port}".lower())
        unknown = sorted(set(instance.pins) - set(setup.ports[instance.cell]))
        if unknown:
            raise PathError(f"{instance.name}: {instance.cell} has no pins {unknown}")
        lines.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")
    lines += [f"vvdd vdd 0 {setup.vdd:.6g}", "vvss vss 0 0"]
    for constant in sorted(constants):
        lines.append(f"v{held_node(constant)} {held_node(constant)} 0 {setup.held[int(constant[-1])]:.6g}")
    lines += [line for line in setup.fixture.splitlines() if line.strip()]

    saved = [f"v({port.lower()})" for port in route.start + route.end]
    for index, port in enumerate(route.start):
        lines.append(f"v{port.lower()} {port.lower()} 0 pwl({_pwl('rise', setup.levels, transition_ns, index == 0)})")
    lines += [tables.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}"]
    for edge in waves.EDGES:
        for index, port in enumerate(route.start):
            lines.append(f"alter @v{port.lower()}[pwl] = [ {_pwl(edge, setup.levels, transition_ns, index == 0)} ]")
        lines.append(f"tran 1p {stop_ns(route, transition_ns):.6g}n 0 {tables.MAX_STEP_PS}p")
        lines.append(f"wrdata {edge}.txt {' '.join(saved)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), saved


def measure(data, route, levels, edge):
    """Delay in s from the true input's crossing of half its driven swing to
    the true output's crossing of half its settled swing, the output's edge
    and its settled swing in V."""
    time_s = data["time"]
    start, end = route.start[0].lower(), route.end[0].lower()
    try:
        at_input = waves.crossing(time_s, data[f"v({start})"], waves.level(*levels, tables.INPUT_PCT), edge)
        value = data[f"v({end})"]
        if abs(value[-1] - value[0]) < NO_SWING_V:
            raise PathError(f"{route.name} {edge}: {end} does not switch, it starts at {value[0]:.4g} V "
                            f"and ends at {value[-1]:.4g} V")
        out_edge = "rise" if value[-1] > value[0] else "fall"
        low, high = waves.swing_of(value, out_edge)
        tables.settled(time_s, value, end)
        at_output = waves.crossing(time_s, value, waves.level(low, high, tables.OUTPUT_PCT), out_edge,
                                   tables.RAMP_START_NS * 1e-9)
    except (waves.WaveError, tables.TableError) as error:
        raise PathError(f"{route.name} {edge}: {error}") from None
    return at_output - at_input, out_edge, high - low


def measure_run(folder, route, levels, saved):
    """{edge: (delay in s, output edge, output swing in V)} from the data
    files of a run."""
    found = {}
    for edge in waves.EDGES:
        try:
            data = waves.read_wrdata(Path(folder) / f"{edge}.txt", saved)
        except waves.WaveError as error:
            raise PathError(f"{route.name} in {folder}: {error}") from None
        found[edge] = measure(data, route, levels, edge)
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    route: str
    corner: str
    edge: str
    ngspice_ps: float
    sta_max_ps: float
    sta_min_ps: float
    swing_v: float = 0.0

    @property
    def name(self):
        return f"{self.route}_{self.edge}_{self.corner}"

    @property
    def error_max_pct(self):
        return 100 * (self.sta_max_ps - self.ngspice_ps) / self.ngspice_ps

    @property
    def error_min_pct(self):
        return 100 * (self.sta_min_ps - self.ngspice_ps) / self.ngspice_ps

    @property
    def worst_pct(self):
        return max(abs(self.error_max_pct), abs(self.error_min_pct))

    @property
    def miss(self):
        return self.worst_pct > LIMIT_PCT


def worst(results):
    if not results:
        raise PathError("no path was compared")
    return max(results, key=lambda result: result.worst_pct)


def known_misses(text):
    """{path name: reason} of the pending rows that list a whole-path miss."""
    listed = {}
    for line in text.splitlines():
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("#") or not fields[0].startswith(MISS_KEY):
            continue
        name = fields[0][len(MISS_KEY):]
        if not name or name in listed:
            raise PathError(f"pending row {fields[0]} is empty or listed twice")
        listed[name] = fields[1].strip() if len(fields) > 1 else ""
    return listed


def judge(results, listed, names):
    """Table lines and failures. A miss must be listed, a listed path must
    miss, and every listed name must be a path of the check (names)."""
    lines = [f"{'path':<11} {'corner':<16} {'edge':<5} {'STA min':>9} {'STA max':>9} {'ngspice':>9} "
             f"{'err min':>8} {'err max':>8} {'swing':>7}  verdict",
             "-" * 100]
    failures = []
    for result in results:
        listed_miss = result.name in listed
        if result.miss and listed_miss:
            verdict = "miss, listed"
        elif result.miss:
            verdict = "MISS"
            failures.append(f"{result.name}: STA {result.error_min_pct:+.1f}% (min) and {result.error_max_pct:+.1f}% "
                            f"(max) of ngspice's {result.ngspice_ps:.1f} ps, past {LIMIT_PCT:g}%, and not listed")
        elif listed_miss:
            verdict = "LISTED, PASSES"
            failures.append(f"{result.name} passes within {LIMIT_PCT:g}% but is listed as a miss")
        else:
            verdict = "pass"
        lines.append(f"{result.route:<11} {result.corner:<16} {result.edge:<5} {result.sta_min_ps:9.2f} "
                     f"{result.sta_max_ps:9.2f} {result.ngspice_ps:9.2f} {result.error_min_pct:+7.2f}% "
                     f"{result.error_max_pct:+7.2f}% {result.swing_v:6.3f}V  {verdict}")
    for name in sorted(set(listed) - set(names)):
        failures.append(f"pending lists {MISS_KEY}{name}, which is no path of the check")
    return lines, failures


# ----------------------------------------------------------------------------
# One chain at one corner
# ----------------------------------------------------------------------------

def setup_of(corner, library, netlist, route):
    entries = {cell.name: cell for cell in library}
    cells = sorted({instance.cell for instance in netlist.instances})
    unknown = [cell for cell in cells if cell not in entries]
    if unknown:
        raise PathError(f"{', '.join(unknown)} are not cells of the library")
    fixtures = {entries[cell].fixture for cell in cells}
    if len(fixtures) != 1:
        raise PathError(f"the cells of {route.name} have different fixtures")
    fixture = fixtures.pop()
    netlists = {cell.name: ROOT / "build" / "extracted" / f"{cell.name}.spice" for cell in library}
    needed = cells + fixture_cells(fixture, netlists)
    missing = [str(netlists[cell]) for cell in needed if not netlists[cell].exists()]
    if missing:
        raise PathError(f"missing extracted netlists (run make extract): {', '.join(missing)}")

    first = next(instance for instance in netlist.instances if route.start[0] in instance.pins.values())
    driven = [pin for pin, net in first.pins.items() if net in route.start]
    levels = pin_levels(corner, entries, [(first.cell, pin) for pin in driven])
    if levels is None:
        raise PathError(f"{first.cell}: pins {driven} have no single pair of input levels")
    tied = [(instance.cell, pin) for instance in netlist.instances for pin, net in instance.pins.items()
            if is_constant(net)]
    held = pin_levels(corner, entries, tied) if tied else ()
    if held is None:
        raise PathError(f"the held pins of {route.name} have no single pair of input levels")
    unknown = [cell for cell in cells if cell not in logic.LOGIC]
    if unknown:
        raise PathError(f"the input pairs of {', '.join(unknown)} are not known")
    bias = tuple(sorted({pin for cell in cells for pin in entries[cell].bias}))
    return Setup(vdd=corner.vdd, levels=levels, fixture=fixture, bias=bias,
                 netlists={cell: netlists[cell] for cell in needed},
                 ports={cell: ports_of(netlists[cell], cell) for cell in cells},
                 pairs={cell: logic.LOGIC[cell].pairs for cell in cells}, held=held)


def pin_levels(corner, entries, pins):
    """The one (low, high) pair of input levels of (cell, pin) pairs, or None."""
    levels = {tuple(round(config.level_value(text, corner.vdd), 9) for text in entries[cell].levels.get(pin, ()))
              for cell, pin in pins}
    if len(levels) != 1 or len(next(iter(levels))) != 2:
        return None
    return levels.pop()


def run_path(route, corner, library, lib_path, work, transition_ns=TRANSITION_NS):
    """The results of both edges of a route at a corner, and the seconds
    of its ngspice run."""
    folder = Path(work) / corner.name / route.name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    netlist = parse_verilog(route.verilog)
    setup = setup_of(corner, library, netlist, route)

    verilog_path = folder / f"{route.name}.v"
    verilog_path.write_text(route.verilog)
    reports = parse_report(run_sta(sta_script(route, netlist, lib_path, verilog_path.name, transition_ns), folder),
                           route)

    text, saved = deck(route, netlist, setup, transition_ns)
    (folder / "paths.sp").write_text(text)
    begun = time.monotonic()
    run_deck(folder / "paths.sp", corner.header(models()), setup.netlists[netlist.instances[0].cell], folder)
    seconds = time.monotonic() - begun

    results = []
    for edge, (delay, out_edge, swing) in measure_run(folder, route, setup.levels, saved).items():
        for kind in ("max", "min"):
            if reports[(edge, kind)][1] != out_edge:
                raise PathError(f"{route.name} {edge} {kind}: STA ends on a {reports[(edge, kind)][1]} at "
                                f"{route.end[0]}, ngspice on a {out_edge}")
        results.append(Result(route.name, corner.name, edge, delay * 1e12,
                              reports[(edge, "max")][0] * 1e3, reports[(edge, "min")][0] * 1e3, swing))
    return results, seconds


def check(routes, corners, library, work, jobs, pending=PENDING, lib_folder=ROOT / "lib"):
    """Every route at every corner: printed lines and failures."""
    libraries = {corner.name: Path(lib_folder) / f"ipcalm_{corner.name}.lib" for corner in corners}
    missing = [str(path) for path in libraries.values() if not path.exists()]
    if missing:
        raise PathError(f"missing Liberty files: {', '.join(missing)}")
    pending = Path(pending)
    if not pending.exists():
        raise PathError(f"{pending} is missing")
    listed = known_misses(pending.read_text())

    items = [(route, corner) for corner in corners for route in routes]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda item: run_path(*item, library, libraries[item[1].name], work), items))
    elapsed = time.monotonic() - started

    results = [result for found, _ in done for result in found]
    names = {f"{route.name}_{edge}_{corner.name}" for route in routes for corner in corners for edge in waves.EDGES}
    lines, failures = judge(results, listed, names)
    chosen = worst(results)
    lines.append(f"worst path: {chosen.name}, {chosen.worst_pct:.2f}% (limit {LIMIT_PCT:g}%)")
    busy = sum(seconds for _, seconds in done)
    lines.append(f"paths: {len(items)} ngspice runs, {busy:.1f} s of runs, {elapsed:.1f} s on {jobs} workers")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole paths: OpenSTA with the committed Liberty against ngspice")
    parser.add_argument("--config", default=str(config.CONFIG))
    parser.add_argument("--work", default=str(ROOT / "build" / "paths"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        corners, library = config.load(args.config)
        lines, failures = check([chain_route(chain) for chain in CHAINS], corners, library, args.work,
                                max(1, args.jobs))
    except (PathError, CharError, config.ConfigError, BenchError, OSError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    for failure in failures:
        print(f"paths: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
