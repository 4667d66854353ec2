#!/usr/bin/env python3
# ============================================================================
# and2.py             AND2 chain bench for signoff
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import buf
import rbias
from buf import MeasureError, SearchError
from char.waves import WaveError
from figures import FigureError, parse_figures
from runner import ROOT, BenchError, command_main, extracted_netlist, run_deck

CELL = "ipcalm_and2_1"
BIAS_CELL = "ipcalm_rbias_1"
DECK = ROOT / "bench" / "and2.sp"
SCHEMATIC = ROOT / "cdl" / f"{CELL}.cdl"
STEERING_DECK = ROOT / "bench" / "and2_steering.sp"
OP_DECK = ROOT / "bench" / "and2_op.sp"
WAVES = "and2_tran.txt"

# input states as the values of A then B, and the chains by switching input
STATES = ("00", "10", "01", "11")
INPUTS = ("a", "b")
WAVE_NAMES = [f"{chain}_diff{stage}" for chain in INPUTS for stage in (2, 3, 4)]
STATE_NAMES = ["y_v", "y_n_v", "idd_ua", "irep_ua", "lower_b_ua", "lower_bn_ua"]
LEVEL_NAMES = ([f"{name}_{state}" for name in STATE_NAMES for state in STATES]
               + [f"last_{chain}_v_{bit}" for chain in INPUTS for bit in "01"])
OUTPUTS = {"y": lambda a, b: a & b, "y_n": lambda a, b: 1 - (a & b)}

# sense ports and sources of the lower devices in the steering copy
STEER_PORTS = {"B": "STEER_B", "B_N": "STEER_BN"}
STEER_SOURCES = {"B": "Vsteer_b", "B_N": "Vsteer_bn"}

# six-stage steering chain at the slow corner, held to the swing row's floor
CHAIN_STAGES = 6
SWING_FLOOR_V = 0.30
SLOW = [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".temp 125", ".param vdd=1.08"]
STEERING_NAMES = [f"{output}_v_{level}{chain}{stage}" for output in OUTPUTS for level in "01" for chain in INPUTS
                  for stage in range(1, CHAIN_STAGES + 1)]

REPLICA_SCALE = buf.REPLICA_SCALE
DELAY_BIT = buf.DELAY_BIT
DELAY_BITS = buf.DELAY_BITS
DELAY_START_BITS = buf.DELAY_START_BITS
DELAY_STEP = buf.DELAY_STEP
SETTLE_CYCLES = buf.SETTLE_CYCLES
MEASURED_CYCLES = buf.MEASURED_CYCLES
POINTS_PER_BIT = buf.POINTS_PER_BIT


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def steer_sensed(text):
    """The cell under its own name, with every device of the lower pair
    taking its tail current through Vsteer_b or Vsteer_bn. The tail is the
    one channel net that every lower device touches."""
    ports, lines = rbias.subcircuit(text, CELL)
    devices = [rbias.device_terminals(line.split(), line) for line in lines]
    lower = {pin: [index for index, device in enumerate(devices)
                   if device and device[0] == "mos" and device[1][1] == pin] for pin in STEER_PORTS}
    for pin, found in lower.items():
        if not found:
            raise rbias.NetlistError(f"{CELL} has no lower device with its gate on {pin}")

    channels = [{devices[index][1][0], devices[index][1][2]} for found in lower.values() for index in found]
    shared = set.intersection(*channels)
    if len(shared) != 1:
        raise rbias.NetlistError(f"the lower devices of {CELL} share {len(shared)} channel nets, expected 1")
    tail = shared.pop()
    nets = {token.upper() for line in lines for token in line.split()[1:] if "=" not in token}
    taken = nets.intersection(STEER_PORTS.values())
    if taken:
        raise rbias.NetlistError(f"{CELL} already has a net {', '.join(sorted(taken))}")

    body = []
    for index, line in enumerate(lines):
        tokens = line.split()
        for pin, port in STEER_PORTS.items():
            if index in lower[pin]:
                tokens[1 if devices[index][1][0] == tail else 3] = port
        body.append(" ".join(tokens))
    sources = [f"{STEER_SOURCES[pin]} {port} {tail} 0" for pin, port in STEER_PORTS.items()]
    return "\n".join([f".subckt {CELL} {' '.join(ports)}", *sources, *body, f".ends {CELL}", ""])


def cell_netlist(netlist, folder):
    """The steering copy of the cell's netlist, written into folder. Where
    no netlist is given, the schematic stands in."""
    folder = Path(folder)
    text = Path(netlist).read_text() if netlist else rbias.simulable(SCHEMATIC.read_text())
    path = folder / f"{CELL}_steer.spice"
    path.write_text(steer_sensed(text))
    return path


# ----------------------------------------------------------------------------
# Static figures
# ----------------------------------------------------------------------------

def swing_of(levels, output):
    """The lowest 1 less the highest 0 of an output over the input states."""
    ones, zeros = [], []
    for state in STATES:
        value = levels[f"{output}_v_{state}"]
        (ones if OUTPUTS[output](int(state[0]), int(state[1])) else zeros).append(value)
    return min(ones) - max(zeros)


def steer_share(levels, state):
    """Percent of the lower pair's current on the side that B selects."""
    on_b, on_bn = levels[f"lower_b_ua_{state}"], levels[f"lower_bn_ua_{state}"]
    if on_b < 0 or on_bn < 0 or not on_b + on_bn > 0:
        raise MeasureError(f"lower pair currents {on_b:.4g} and {on_bn:.4g} uA in state A={state[0]} B={state[1]}")
    return 100 * (on_b if state[1] == "1" else on_bn) / (on_b + on_bn)


def static_figures(levels):
    """Swing, tail current, tail ratio and steering of the first stage, each
    picked over the four input states."""
    swings = {output: swing_of(levels, output) for output in OUTPUTS}
    for output, swing in swings.items():
        if not swing > 0:
            raise MeasureError(f"{output} does not follow A & B: swing {swing:.4g} V")

    ratios, steering = {}, {}
    for state in STATES:
        idd, irep = levels[f"idd_ua_{state}"], levels[f"irep_ua_{state}"]
        if not idd > 0 or not irep > 0:
            raise MeasureError(f"no current in state A={state[0]} B={state[1]}: cell {idd:.4g} uA, "
                               f"replica {irep:.4g} uA")
        ratios[state] = idd / (REPLICA_SCALE * irep)
        steering[state] = steer_share(levels, state)

    figures = {
        "swing_v": min(swings.values()),
        "y_swing_v": swings["y"],
        "y_n_swing_v": swings["y_n"],
        "itail_ua": max(levels[f"idd_ua_{state}"] for state in STATES),
        "irep_ua": max(levels[f"irep_ua_{state}"] for state in STATES),
        "itail_ratio_low": min(ratios.values()),
        "itail_ratio_high": max(ratios.values()),
        "steer_pct": min(steering.values()),
    }
    return figures | {f"steer_pct_{state}": value for state, value in steering.items()}


def static_differential(levels, chain):
    """A chain's last differential swing between a logic 0 and a 1 in."""
    swing = levels[f"last_{chain}_v_1"] - levels[f"last_{chain}_v_0"]
    if not swing > 0:
        raise MeasureError(f"the last output of the chain through {chain.upper()} does not follow the input: "
                           f"differential swing {swing:.4g} V")
    return swing


def delay_figures(time, waves, start, within):
    """Rise and fall delay (ps) of the third stage of each chain, and the
    slowest of them."""
    figures = {}
    for chain in INPUTS:
        delays = buf.pair_delays(time, waves[f"{chain}_diff2"], waves[f"{chain}_diff3"], start, within)
        figures |= {f"delay_{chain}_{edge}_ps": value * 1e12 for edge, value in delays.items()}
    figures["delay_ps"] = max(figures.values())
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

CHAIN = buf.ChainDeck(DECK, WAVES, LEVEL_NAMES, WAVE_NAMES)


def run_chain(folder, corner, netlist, bit, step, stop):
    return buf.run_chain(folder, corner, netlist, bit, step, stop, CHAIN)


def read_run(output, folder):
    return buf.read_run(output, folder, CHAIN)


def delay_run(folder, corner, netlist):
    levels, waves = run_chain(folder, corner, netlist, DELAY_BIT, DELAY_STEP, DELAY_BITS * DELAY_BIT)
    delays = delay_figures(waves["time"], waves, DELAY_START_BITS * DELAY_BIT, DELAY_BIT)
    return levels | static_figures(levels) | delays


def rate_check(folder, corner, netlist, gbps):
    """Each chain's last swing at gbps as a share of its static swing, and
    whether both chains pass."""
    bit = 1e-9 / gbps
    start = bit * (1 + 2 * SETTLE_CYCLES)
    stop = start + 2 * bit * MEASURED_CYCLES + bit
    levels, waves = run_chain(folder, corner, netlist, bit, bit / POINTS_PER_BIT, stop)
    shares, passed = {}, True
    for chain in INPUTS:
        static = static_differential(levels, chain)
        high, low = buf.pattern_swing(waves["time"], waves[f"{chain}_diff4"], bit, start, MEASURED_CYCLES)
        shares[chain] = (high - low) / static
        passed = passed and buf.pattern_passes(high, low, static)
    return shares, passed


def run(netlist, corner, folder, log=sys.stderr):
    """Every figure of the bench on the AND2's netlist (the schematic where
    None) at corner (lines), run in subfolders of folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sensed = folder / f"{BIAS_CELL}_sensed.spice"
    sensed.write_text(rbias.replica_sensed(extracted_netlist(BIAS_CELL).read_text()))
    corner = [*corner, f'.include "{sensed}"']
    netlist = cell_netlist(netlist, folder)

    figures = delay_run(folder / "delay", corner, netlist)

    runs = []

    def passes(gbps):
        runs.append(gbps)
        shares, passed = rate_check(folder / f"rate_{len(runs)}", corner, netlist, gbps)
        print(f"rate {gbps:.4g} Gb/s: last swing {shares['a'] * 100:.1f}% (A) and {shares['b'] * 100:.1f}% (B) "
              f"of static, {'passes' if passed else 'fails'}", file=log)
        return passed

    figures["rate_gbps"], figures["rate_fail_gbps"] = buf.rate_search(passes)
    return figures


def op_figures(netlist, corner, folder, names):
    """The figures names that bench/and2_op.sp prints for the AND2's netlist
    at corner (lines), each output unloaded, on the extracted replica."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bias = extracted_netlist(BIAS_CELL)
    sensed = folder / f"{BIAS_CELL}_sensed.spice"
    sensed.write_text(rbias.replica_sensed(bias.read_text()))
    output = run_deck(OP_DECK, [*corner, f'.include "{bias}"', f'.include "{sensed}"'],
                      cell_netlist(netlist, folder), folder)
    return parse_figures(output, names)


def operating_point(netlist, corner, folder):
    """Levels and static figures of the AND2's netlist at corner (lines) from
    the operating point of every input state, each output unloaded, on the
    extracted replica."""
    names = [f"{name}_{state}" for name in ("itail_ua", "y_v", "y_n_v", "irep_ua", "lower_b_ua", "lower_bn_ua")
             for state in STATES]
    # the deck names the cell's supply current itail_ua, as the rail check reads it
    levels = {name.replace("itail_ua_", "idd_ua_"): value
              for name, value in op_figures(netlist, corner, folder, names).items()}
    return levels | static_figures(levels)


# ----------------------------------------------------------------------------
# Steering chain
# ----------------------------------------------------------------------------

def stage_swings(levels):
    """{chain: [swing of every stage]}, each the lower of its two
    single-ended swings between a logic 0 and a 1 in."""
    swings = {}
    for chain in INPUTS:
        swings[chain] = []
        for stage in range(1, CHAIN_STAGES + 1):
            y = levels[f"y_v_1{chain}{stage}"] - levels[f"y_v_0{chain}{stage}"]
            y_n = levels[f"y_n_v_0{chain}{stage}"] - levels[f"y_n_v_1{chain}{stage}"]
            swings[chain].append(min(y, y_n))
    return swings


def chain_holds(swings, floor=SWING_FLOOR_V):
    """True where the last stage of every chain swings at least floor."""
    if set(swings) != set(INPUTS) or any(len(values) != CHAIN_STAGES for values in swings.values()):
        raise MeasureError(f"swings of {sorted(swings)} with {[len(v) for v in swings.values()]} stages, "
                           f"expected {CHAIN_STAGES} stages of every chain")
    return all(values[-1] >= floor for values in swings.values())


def steering_chain(netlist, corner, folder):
    """The swing after every stage of both six-stage chains of the AND2's
    netlist at corner (lines)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = [*corner, f'.include "{extracted_netlist(BIAS_CELL)}"']
    output = run_deck(STEERING_DECK, corner, netlist, folder)
    return stage_swings(parse_figures(output, STEERING_NAMES))


def report_steering(swings):
    return [f"swing_{chain}{stage}_v = {value:.6g}" for chain in INPUTS
            for stage, value in enumerate(swings[chain], 1)]


def report(figures):
    """The printed lines, itail_ratio once lowest and once highest."""
    names = ["swing_v", "y_swing_v", "y_n_swing_v", "itail_ua", "irep_ua", "steer_pct",
             *(f"steer_pct_{state}" for state in STATES), "delay_ps",
             *(f"delay_{chain}_{edge}_ps" for chain in INPUTS for edge in ("rise", "fall")),
             "rate_gbps", "rate_fail_gbps"]
    lines = [f"{name} = {figures[name]:.6g}" for name in names]
    lines += [f"itail_ratio = {figures[name]:.6g}" for name in ("itail_ratio_low", "itail_ratio_high")]
    return lines


def steering_main(argv):
    """and2.py steering FOLDER [NETLIST]: the six-stage chains at the slow
    corner, on the extracted netlist unless another is given."""
    if len(argv) not in (1, 2):
        print("usage: and2.py steering FOLDER [NETLIST]", file=sys.stderr)
        return 2
    try:
        netlist = Path(argv[1]).resolve() if len(argv) == 2 else extracted_netlist(CELL)
        if not netlist.exists():
            raise BenchError(f"{netlist} is missing")
        swings = steering_chain(netlist, SLOW, argv[0])
        holds = chain_holds(swings)
    except (BenchError, FigureError, MeasureError, OSError) as error:
        print(f"and2: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_steering(swings)))
    return 0 if holds else 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "steering":
        return steering_main(argv[1:])

    return command_main("and2", run, report,
                        (BenchError, FigureError, MeasureError, SearchError, WaveError, rbias.NetlistError, OSError))


if __name__ == "__main__":
    sys.exit(main())
