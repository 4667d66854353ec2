# ============================================================================
# liberty.py          Liberty writer and reader
# ============================================================================

import re
from pathlib import Path

from . import cells, config, tables

DIGITS = 5
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


class LibertyError(ValueError):
    pass


def lef_area(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path} is missing")
    match = SIZE.search(path.read_text())
    if not match:
        raise LibertyError(f"{path} has no SIZE")
    return round(float(match[1]) * float(match[2]), 4)


def number(value):
    if value != value or value in (float("inf"), float("-inf")):
        raise LibertyError(f"can't write {value} in a Liberty file")
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def area_text(area):
    return f"{area:.4f}".rstrip("0").rstrip(".")


def _index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def _table(name, template, rows, indent):
    pad = " " * indent
    body = ", \\\n".join(f"{pad}    " + _index(row) for row in rows)
    return (f"{pad}{name} ({template}) {{\n"
            f"{pad}  index_1 ({_index(tables.TRANSITIONS)});\n"
            f"{pad}  index_2 ({_index(tables.LOADS)});\n"
            f"{pad}  values ( \\\n{body} \\\n{pad}  );\n"
            f"{pad}}}\n")


def _grid_of(points, values):
    """values (one per point of tables.grid()) as rows of transitions."""
    grid = {(p.transition_ns, p.load_pf): v for p, v in zip(points, values)}
    return [[grid[(t, c)] for c in tables.LOADS] for t in tables.TRANSITIONS]


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def levels_of(corner, library):
    """(input low, input high) and (output highest 0, lowest 1) of the
    library's logic cells at a corner, which must all agree."""
    found = {"input": set(), "output": set()}
    for cell in library:
        if cell.bench:
            continue
        logic = cells.LOGIC.get(cell.name)
        if logic is None:
            raise LibertyError(f"{cell.name} has logic but char/cells.py gives none")
        inputs = {pin for pair in logic.pairs for pin in pair}
        for pin in [*inputs, *logic.outputs]:
            if pin not in cell.levels:
                raise LibertyError(f"{cell.name} has no levels for {pin}")
            value = tuple(round(config.level_value(text, corner.vdd), 6) for text in cell.levels[pin])
            found["input" if pin in inputs else "output"].add(value)
    if any(len(values) != 1 for values in found.values()):
        raise LibertyError(f"the cells' levels differ at {corner.name}: {found}")
    return found["input"].pop(), found["output"].pop()


def _voltages(corner, library):
    (low, high), (zero, one) = levels_of(corner, library)
    return [
        "  input_voltage (cml_input) {",
        f"    vil : {number(low)};",
        f"    vih : {number(high)};",
        "    vimin : 0;",
        f"    vimax : {number(corner.vdd)};",
        "  }",
        "  output_voltage (cml_output) {",
        f"    vol : {number(zero)};",
        f"    voh : {number(one)};",
        "    vomin : 0;",
        f"    vomax : {number(corner.vdd)};",
        "  }",
    ]


def _header(corner, library):
    name = f"ipcalm_{corner.name}"
    lines = [
        f"/* {name}.lib, written by char/characterise.py from ngspice runs on the extracted netlists */",
        f"library ({name}) {{",
        '  comment : "ipcalm CML cells. Thresholds are shares of each pin\'s own swing, inputs driven between VDD - 0.30 V and VDD - 0.03 V by a straight ramp.";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  input_threshold_pct_rise : {tables.INPUT_PCT};",
        f"  input_threshold_pct_fall : {tables.INPUT_PCT};",
        f"  output_threshold_pct_rise : {tables.OUTPUT_PCT};",
        f"  output_threshold_pct_fall : {tables.OUTPUT_PCT};",
        f"  slew_lower_threshold_pct_rise : {tables.SLEW_LOWER_PCT};",
        f"  slew_lower_threshold_pct_fall : {tables.SLEW_LOWER_PCT};",
        f"  slew_upper_threshold_pct_rise : {tables.SLEW_UPPER_PCT};",
        f"  slew_upper_threshold_pct_fall : {tables.SLEW_UPPER_PCT};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        *_voltages(corner, library),
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(tables.TRANSITIONS)});",
        f"    index_2 ({_index(tables.LOADS)});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(tables.TRANSITIONS)});",
        f"    index_2 ({_index(tables.LOADS)});",
        "  }",
    ]
    return "\n".join(lines) + "\n"


def _bias_cell(name, area):
    return (f"  cell ({name}) {{\n"
            f"    area : {area_text(area)};\n"
            f"    pin (VBN) {{\n"
            f"      direction : inout;\n"
            f"    }}\n"
            f"  }}\n")


def _logic_cell(name, area, entry):
    job = entry["job"]
    logic, points, events = job.logic, job.points, job.events
    tables_by_event = entry["tables"]
    if sorted(tables_by_event) != list(range(len(events))):
        raise LibertyError(f"{name}: tables of events {sorted(tables_by_event)} of {len(events)}")
    if not entry["leakage"]:
        raise LibertyError(f"{name}: no leakage states")

    # pick every figure from the event in which it is measured
    delay, slew, energy, charge = {}, {}, {}, {}
    for index, event in enumerate(events):
        results = tables_by_event[index]
        for arc in event.arcs:
            key = (arc.pin, arc.output, arc.output_edge)
            if key in delay:
                raise LibertyError(f"{name}: {arc.pin} to {arc.output} {arc.output_edge} is measured twice")
            delay[key] = [r["delay"][(arc.pin, arc.output)] * 1e9 for r in results]
            slew[key] = [r["slew"][arc.output] * 1e9 for r in results]
            energy[key] = [r["energy"] * 1e12 for r in results]
        for pin in event.pair:
            charge[(pin, event.pin_edge(pin))] = results[_capacitance_point(points)]["charge"][pin] * 1e12

    leakage = [(state, watts * 1e9) for state, watts in entry["leakage"]]
    lines = [f"  cell ({name}) {{", f"    area : {area_text(area)};",
             f"    cell_leakage_power : {number(sum(v for _, v in leakage) / len(leakage))};"]
    for state, value in leakage:
        when = "&".join(pin if level == max(job.levels[pin]) else f"!{pin}" for pin, level in state.items())
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(value)};", "    }"]

    for true_pin, complement in logic.pairs:
        for pin in (true_pin, complement):
            rise, fall = charge[(pin, "rise")], charge[(pin, "fall")]
            lines += [f"    pin ({pin}) {{", "      direction : input;", "      input_voltage : cml_input;",
                      f"      capacitance : {number((rise + fall) / 2)};",
                      f"      rise_capacitance : {number(rise)};",
                      f"      fall_capacitance : {number(fall)};",
                      f"      max_transition : {number(max(tables.TRANSITIONS))};", "    }"]

    # The outputs of a pair switch together and a power tool adds the groups
    # of every output, so each event's energy is given once, on the first.
    power_output = next(iter(logic.outputs))
    for output, function in logic.outputs.items():
        lines += [f"    pin ({output}) {{", "      direction : output;", "      output_voltage : cml_output;",
                  f'      function : "{function}";',
                  f"      max_capacitance : {number(max(tables.LOADS))};"]
        groups = ""
        for pin in (pin for pair in logic.pairs for pin in pair):
            rise, fall = (pin, output, "rise"), (pin, output, "fall")
            if rise not in delay or fall not in delay:
                raise LibertyError(f"{name}: {pin} to {output} lacks an edge")
            groups += ("      timing () {\n"
                       f'        related_pin : "{pin}";\n'
                       f"        timing_sense : {cells.sense(logic, pin, output)};\n"
                       "        timing_type : combinational;\n")
            groups += _table("cell_rise", "delay_template", _grid_of(points, delay[rise]), 8)
            groups += _table("rise_transition", "delay_template", _grid_of(points, slew[rise]), 8)
            groups += _table("cell_fall", "delay_template", _grid_of(points, delay[fall]), 8)
            groups += _table("fall_transition", "delay_template", _grid_of(points, slew[fall]), 8)
            groups += "      }\n"
            if output == power_output:
                groups += ("      internal_power () {\n"
                           f'        related_pin : "{pin}";\n')
                groups += _table("rise_power", "energy_template", _grid_of(points, energy[rise]), 8)
                groups += _table("fall_power", "energy_template", _grid_of(points, energy[fall]), 8)
                groups += "      }\n"
        lines += [groups.rstrip("\n"), "    }"]
    lines += ["    pin (VBN) {", "      direction : inout;", "    }", "  }"]
    return "\n".join(lines) + "\n"


def _capacitance_point(points):
    """The point whose input charge gives the pin capacitance: the smallest
    load at the third transition."""
    wanted = (tables.TRANSITIONS[2], tables.LOADS[0])
    for index, point in enumerate(points):
        if (point.transition_ns, point.load_pf) == wanted:
            return index
    raise LibertyError("the capacitance point is not on the grid")


def write(corner, library, measured, areas):
    text = _header(corner, library)
    for cell in library:
        if cell.bench:
            text += _bias_cell(cell.name, areas[cell.name])
        else:
            if cell.name not in measured:
                raise LibertyError(f"{cell.name} was not characterised at {corner.name}")
            text += _logic_cell(cell.name, areas[cell.name], measured[cell.name])
    return text + "}\n"


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

TOKENS = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def parse(text):
    """A Liberty file as nested groups: {"name", "args", "attrs", "groups"}."""
    tokens, position = [], 0
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"can't read the Liberty text at offset {position}")
        position = match.end()
        if match[1] or match[3]:
            continue
        tokens.append(match[2] if match[2] is not None else (match[4] or match[5]))

    def group(index):
        name = tokens[index]
        if tokens[index + 1] != "(":
            raise LibertyError(f"group {name} lacks (")
        args, index = [], index + 2
        while tokens[index] != ")":
            if tokens[index] != ",":
                args.append(tokens[index].strip('"'))
            index += 1
        node = {"name": name, "args": args, "attrs": {}, "complex": {}, "groups": []}
        if tokens[index + 1] != "{":
            raise LibertyError(f"group {name} lacks {{")
        index += 2
        while tokens[index] != "}":
            key = tokens[index]
            if tokens[index + 1] == ":":
                node["attrs"][key] = tokens[index + 2].strip('"')
                index += 3
                if tokens[index] == ";":
                    index += 1
            elif tokens[index + 1] == "(":
                close = tokens.index(")", index)
                if close + 1 < len(tokens) and tokens[close + 1] == "{":
                    child, index = group(index)
                    node["groups"].append(child)
                else:
                    node["complex"][key] = [t.strip('"') for t in tokens[index + 2:close] if t != ","]
                    index = close + 1
                    if tokens[index] == ";":
                        index += 1
            else:
                raise LibertyError(f"unexpected {key!r} in group {name}")
        return node, index + 1

    try:
        root, index = group(0)
    except IndexError:
        raise LibertyError("the Liberty text ends inside a group") from None
    if index != len(tokens):
        raise LibertyError("text follows the library group")
    return root


def numbers(text):
    return [float(value) for value in text.split(",")]


def table(group):
    """(index_1, index_2, rows) of a table group."""
    try:
        rows = [numbers(row) for row in group["complex"]["values"]]
        return numbers(group["complex"]["index_1"][0]), numbers(group["complex"]["index_2"][0]), rows
    except (KeyError, IndexError, ValueError) as error:
        raise LibertyError(f"table {group['name']} can't be read: {error}") from None
