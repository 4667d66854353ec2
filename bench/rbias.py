#!/usr/bin/env python3
# ============================================================================
# rbias.py            replica bias loop bench for signoff
# ============================================================================

import math
import os
import re
import sys
import warnings
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, parse_figures
from runner import ROOT, BenchError, command_environment, run_deck

CELL = "ipcalm_rbias_1"
DECK = ROOT / "bench" / "rbias.sp"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "cdl" / f"{CELL}.cdl"

LOOP_PORT = "VBN_LOOP"
TAIL_NETS = {"REP_TAIL", "REP_MID"}
TAIL_FINGERS = 4
SENSE_PORT = "REP_SUPPLY"
LOAD_NET = "REP_LOAD"
OUTPUT_NET = "REP"
LOAD_FINGERS = 1

SETTLE_BAND = 0.01
MOS_MODEL = re.compile(r"sg13_(?:lv|hv)_[np]mos", re.IGNORECASE)
RPPD_MODEL = re.compile(r"rppd", re.IGNORECASE)

OPERATING_FIGURES = ["vdd_v", "vbn_v", "vref_v", "rep_v", "mir_v", "swing_v", "swing_error_pct", "idd_ua",
                     "vbn_open_v", "cell_swing_v"]


class MeasureError(ValueError):
    pass


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------

def spice_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with no line before it: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _multiplicity(params, line):
    for param in params:
        key, _, value = param.partition("=")
        if key.lower() == "m":
            try:
                count = float(value)
            except ValueError:
                raise NetlistError(f"m is not a number: {line}") from None
            if count <= 0 or count != int(count):
                raise NetlistError(f"m is not a whole count: {line}")
            return int(count)
    return 1


def subcircuit(text, cell=CELL):
    """The ports and the body lines of cell's subcircuit."""
    lines = spice_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise NetlistError(f"no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.IGNORECASE)),
               None)
    if end is None:
        raise NetlistError(f"{cell} has no .ends")
    ports = [token for token in lines[start].split()[2:] if "=" not in token]
    return ports, lines[start + 1:end]


def device_terminals(tokens, line):
    """The kind ("mos" or "rppd") and the terminal nets of a device line,
    upper case, or None for any other line. A MOS has drain, gate, source
    and bulk, an rppd its two ends and its bulk."""
    if tokens[0][0].upper() not in "MX":
        return None
    if any(MOS_MODEL.fullmatch(token) for token in tokens[1:]):
        model = next(index for index, token in enumerate(tokens) if MOS_MODEL.fullmatch(token))
        if model != 5 or any("=" in token for token in tokens[1:5]):
            raise NetlistError(f"MOS line without drain, gate, source and bulk: {line}")
        return "mos", [token.upper() for token in tokens[1:5]]
    if any(RPPD_MODEL.fullmatch(token) for token in tokens[1:]):
        model = next(index for index, token in enumerate(tokens) if RPPD_MODEL.fullmatch(token))
        if model != 4 or any("=" in token for token in tokens[1:4]):
            raise NetlistError(f"rppd line without two ends and a bulk: {line}")
        return "rppd", [token.upper() for token in tokens[1:4]]
    return None


def moved_copy(text, choose, port, suffix, fingers, cell=CELL):
    """A copy of cell's subcircuit, renamed cell_suffix with port added, in
    which choose(kind, nets, index) gives the terminals of the index-th body
    line that move to port (for a MOS 0 drain, 1 gate, 2 source, 3 bulk, for
    an rppd 0 and 1 its ends, 2 its bulk). The moved devices' multiplicity
    must add up to fingers."""
    ports, lines = subcircuit(text, cell)
    nets = {token.upper() for line in lines for token in line.split()[1:] if "=" not in token}
    if port.upper() in {name.upper() for name in ports} | nets:
        raise NetlistError(f"{cell} already has a net {port}")

    body, moved = [], 0
    for index, line in enumerate(lines):
        tokens = line.split()
        device = device_terminals(tokens, line)
        if device:
            kind, terminals_nets = device
            terminals = choose(kind, terminals_nets, index)
            if terminals:
                for terminal in terminals:
                    tokens[1 + terminal] = port
                moved += _multiplicity(tokens[len(terminals_nets) + 2:], line)
        body.append(" ".join(tokens))

    if moved != fingers:
        raise NetlistError(f"{moved} fingers of {cell} moved to {port}, expected {fingers}")
    name = f"{cell}_{suffix}"
    return "\n".join([f".subckt {name} {' '.join(ports)} {port}", *body, f".ends {name}", ""])


def _tail_gate(kind, nets, _index=None):
    if kind != "mos":
        return []
    drain, gate, source, _ = nets
    return [1] if gate == "VBN" and {drain, source} & TAIL_NETS else []


def open_loop(text):
    """The open-loop copy of the cell: every replica tail's gate on VBN_LOOP."""
    return moved_copy(text, _tail_gate, LOOP_PORT, "open", TAIL_FINGERS)


def gate_load(text):
    """A subcircuit VBN LOAD_TAIL LOAD_MID VSS holding a copy of every
    replica tail, so that the open loop's VBN keeps the tails' gate
    capacitance while their drains and sources sit at AC ground."""
    _, lines = subcircuit(text)
    rename = {"VBN": "VBN", "REP_TAIL": "LOAD_TAIL", "REP_MID": "LOAD_MID", "VSS": "VSS"}
    body, copied = [], 0
    for line in lines:
        tokens = line.split()
        if tokens[0][0].upper() not in "MX" or not any(MOS_MODEL.fullmatch(token) for token in tokens[1:]):
            continue
        nets = [token.upper() for token in tokens[1:5]]
        if not _tail_gate("mos", nets):
            continue
        if any(net not in rename for net in nets):
            raise NetlistError(f"replica tail on a net other than {', '.join(rename)}: {line}")
        body.append(" ".join([tokens[0], *(rename[net] for net in nets), *tokens[5:]]))
        copied += _multiplicity(tokens[6:], line)
    if copied != TAIL_FINGERS:
        raise NetlistError(f"{copied} tail fingers copied for the gate load, expected {TAIL_FINGERS}")
    name = f"{CELL}_gates"
    return "\n".join([f".subckt {name} VBN LOAD_TAIL LOAD_MID VSS", *body, f".ends {name}", ""])


def upper_rppd_piece(lines):
    """The body line index of the rppd piece that joins the replica's loads
    to VDD, or None where the loads are no rppd lines. The path runs from REP
    through nets that only rppd ends touch, so REP_LOAD may be unnamed, as an
    extraction that merges the series loads leaves it, and a load may come
    in pieces."""
    devices = [device_terminals(line.split(), line) for line in lines]
    pieces = {index: device[1][:2] for index, device in enumerate(devices) if device and device[0] == "rppd"}
    if not pieces:
        return None
    touches = Counter(net for device in devices if device for net in device[1])
    ends = Counter(net for nets in pieces.values() for net in nets)

    found = []
    for start, nets in pieces.items():
        if OUTPUT_NET not in nets or nets[0] == nets[1]:
            continue
        index, net = start, nets[1] if nets[0] == OUTPUT_NET else nets[0]
        seen = {start}
        while net != "VDD" and ends[net] == 2 and touches[net] == 2:
            index = next(other for other, pair in pieces.items() if other not in seen and net in pair)
            seen.add(index)
            pair = pieces[index]
            net = pair[1] if pair[0] == net else pair[0]
        if net == "VDD" and len(seen) >= 2:
            found.append(index)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} rppd paths of two loads or more from {OUTPUT_NET} to VDD, expected 1")
    return found[0]


def replica_sensed(text):
    """A copy of the cell whose upper replica load takes its supply from
    REP_SUPPLY, so that the replica's current can be sensed. The load is an
    rppd line or pieces of one, whose bulk stays on the NWell's VDD, or a
    PMOS between VDD and REP_LOAD."""
    _, lines = subcircuit(text)
    upper = upper_rppd_piece(lines)

    def load_supply(kind, nets, index):
        if kind == "rppd":
            return [nets.index("VDD")] if index == upper else []
        drain, _, source, _ = nets
        if {drain, source} == {"VDD", LOAD_NET}:
            return [0 if drain == "VDD" else 2]
        return []

    return moved_copy(text, load_supply, SENSE_PORT, "sensed", LOAD_FINGERS)


def simulable(text):
    """A CDL schematic as ngspice takes it, the kit's MOS devices being
    subcircuits."""
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Mm" and any(MOS_MODEL.fullmatch(token) for token in tokens):
            line = "X" + line.lstrip()
        lines.append(line)
    return "\n".join(lines) + "\n"


def cell_netlist(folder):
    """The extracted netlist where it exists, else the schematic written for
    ngspice into folder, and which of the two it is. The schematic comes with
    a warning that names the missing netlist."""
    if EXTRACTED.exists():
        return EXTRACTED, "extracted"
    warnings.warn(f"{EXTRACTED} does not exist, so the schematic stands in")
    path = Path(folder) / f"{CELL}.schematic.spice"
    path.write_text(simulable(SCHEMATIC.read_text()))
    return path, "schematic"


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_columns(path, count):
    """The numeric rows of an ngspice wrdata file below its name line, each
    with count columns."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(token) for token in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: garbled row: {line.strip()}") from None
        if len(row) != count or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path.name} line {number}: garbled row: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds {len(rows)} rows")
    return [list(column) for column in zip(*rows)]


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def _unwrapped(phases):
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        result.append(result[-1] + step - 360 * round(step / 360))
    return result


def phase_margin(frequency, gain):
    """Phase margin (deg) and frequency (Hz) of the first unity-gain crossing
    of a loop gain given as complex values over rising frequency."""
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasureError("loop gain needs at least two points")
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise MeasureError("loop gain frequencies do not rise")

    magnitude = [abs(value) for value in gain]
    phase = _unwrapped([math.degrees(math.atan2(value.imag, value.real)) for value in gain])
    if gain[0].real <= 0 or abs(phase[0]) >= 90:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}: the loop has the wrong sense")
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz: no unity-gain crossing")

    for index in range(len(gain) - 1):
        if magnitude[index] > 1 >= magnitude[index + 1]:
            low, high = math.log(frequency[index]), math.log(frequency[index + 1])
            share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
            crossing = math.exp(low + share * (high - low))
            return 180 + phase[index] + share * (phase[index + 1] - phase[index]), crossing
    raise MeasureError(f"loop gain stays above unity up to {frequency[-1]:g} Hz: no unity-gain crossing")


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def settling_time(time, value, final, band=SETTLE_BAND):
    """The time after which value stays within band (a share) of final."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform needs at least two points")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError("waveform times do not rise")
    if not final > 0:
        raise MeasureError(f"final value {final} is no bias")

    limit = band * final
    error = [abs(point - final) for point in value]
    if error[-1] > limit:
        raise MeasureError(f"the waveform ends {error[-1] / final * 100:.3g}% from its final value: it never settles")
    outside = [index for index, deviation in enumerate(error) if deviation > limit]
    if not outside:
        return time[0]
    index = outside[-1]
    share = (error[index] - limit) / (error[index] - error[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(output, folder, loop):
    """Every figure of one run of the deck, from its output and data files."""
    figures = parse_figures(output, OPERATING_FIGURES)
    if not loop:
        return figures

    frequency, loop_re, loop_im, amp_re, amp_im = read_columns(Path(folder) / "rbias_ac.txt", 5)
    margin, crossing = phase_margin(frequency, [complex(a, b) for a, b in zip(loop_re, loop_im)])
    figures["phase_margin_deg"] = margin
    figures["unity_gain_mhz"] = crossing / 1e6
    figures["loop_gain_dc"] = loop_re[0]
    figures["amp_gain_dc"] = amp_re[0]

    time, vbn = read_columns(Path(folder) / "rbias_tran.txt", 2)
    figures["startup_ns"] = settling_time(time, vbn, figures["vbn_v"]) * 1e9
    return figures


def run(netlist, corner, folder, crail):
    """The figures of the deck on netlist at corner (lines) with crail on
    VBN, run in folder. A crail of "0" measures the operating point only."""
    folder, netlist = Path(folder).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("rbias_ac.txt", "rbias_tran.txt"):
        (folder / name).unlink(missing_ok=True)

    copy = folder / f"{CELL}_open.spice"
    copy.write_text(open_loop(netlist.read_text()))
    gates = folder / f"{CELL}_gates.spice"
    gates.write_text(gate_load(netlist.read_text()))
    lines = [*corner, f'.include "{copy}"', f'.include "{gates}"', f".param crail={crail}"]
    return measure(run_deck(DECK, lines, netlist, folder), folder, loop=crail != "0")


def main():
    try:
        header, netlist, folder = command_environment()
    except BenchError as error:
        print(f"rbias: {error}", file=sys.stderr)
        return 2

    # The corner's own run and the mismatch samples come with no rail load,
    # and the rows judged there need the operating point only.
    crail = os.environ.get("SIGNOFF_CRAIL") or "0"
    try:
        figures = run(netlist, [f'.include "{header}"'], folder, crail)
    except (BenchError, FigureError, MeasureError, NetlistError, OSError) as error:
        print(f"rbias: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
