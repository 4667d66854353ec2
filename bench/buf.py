#!/usr/bin/env python3
# ============================================================================
# buf.py              buffer chain bench for signoff
# ============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import rbias
from char.waves import WaveError, crossing, read_wrdata
from figures import FigureError, parse_figures
from runner import ROOT, BenchError, command_main, extracted_netlist, run_deck

CELL = "ipcalm_buf_1"
BIAS_CELL = "ipcalm_rbias_1"
DECK = ROOT / "bench" / "buf.sp"
WAVES = "buf_tran.txt"
WAVE_NAMES = ["diff2", "diff3", "diff4"]
LEVEL_NAMES = ["y_zero_v", "y_one_v", "y_n_zero_v", "y_n_one_v", "idd_zero_ua", "idd_one_ua",
               "irep_zero_ua", "irep_one_ua", "last_zero_v", "last_one_v"]
STATES = ("zero", "one")

# The replica is a drive 1 half-cell at half current, so a drive 1 tail
# carries twice the replica's current.
REPLICA_SCALE = 2

# Input edges (0 to 100%) of the first stage
RAMP = 10e-12

# Delay run. The second rise and fall are measured, each after a full bit at
# the level before it. Bits of 500 ps give delays within 0.2 ps of 1 ns bits.
DELAY_BIT = 500e-12
DELAY_BITS = 5
DELAY_START_BITS = 2.5
DELAY_STEP = 2e-12

# Rate search, geometric bisection
BOTTOM_GBPS = 1.0
TOP_GBPS = 32.0
SEARCH_STEPS = 6
PASS_SHARE = 0.5
SETTLE_CYCLES = 3
MEASURED_CYCLES = 3
POINTS_PER_BIT = 40
LEAST_WINDOW_POINTS = 8


class MeasureError(ValueError):
    pass


class SearchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Static figures
# ----------------------------------------------------------------------------

def static_figures(levels):
    """Swing, tail current and tail ratio of the first stage from its levels
    at a logic 0 and a logic 1 in."""
    swings = {"y": levels["y_one_v"] - levels["y_zero_v"], "y_n": levels["y_n_one_v"] - levels["y_n_zero_v"]}
    for output, swing in swings.items():
        if not swing > 0:
            raise MeasureError(f"{output} does not follow the input: swing {swing:.4g} V")

    ratios = []
    for state in STATES:
        idd, irep = levels[f"idd_{state}_ua"], levels[f"irep_{state}_ua"]
        if not idd > 0 or not irep > 0:
            raise MeasureError(f"no current at a logic {state}: cell {idd:.4g} uA, replica {irep:.4g} uA")
        ratios.append(idd / (REPLICA_SCALE * irep))

    return {
        "swing_v": min(swings.values()),
        "y_swing_v": swings["y"],
        "y_n_swing_v": swings["y_n"],
        "itail_ua": max(levels[f"idd_{state}_ua"] for state in STATES),
        "irep_ua": max(levels[f"irep_{state}_ua"] for state in STATES),
        "itail_ratio_low": min(ratios),
        "itail_ratio_high": max(ratios),
    }


def static_differential(levels):
    """The last output's differential swing between a logic 0 and a 1 in."""
    swing = levels["last_one_v"] - levels["last_zero_v"]
    if not swing > 0:
        raise MeasureError(f"the last output does not follow the input: differential swing {swing:.4g} V")
    return swing


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def pair_delays(time, before, after, start, within):
    """Delay of each edge from the first zero crossing of the differential
    input (before) at or after start to the output's (after) next crossing
    of the same edge, which must follow within the given time."""
    delays = {}
    for edge in ("rise", "fall"):
        t_in = crossing(time, before, 0.0, edge, start)
        delays[edge] = crossing(time, after, 0.0, edge, t_in) - t_in
        if delays[edge] > within:
            raise MeasureError(f"no output {edge} within {within:.4g} s of the input's at {t_in:.4g} s")
    return delays


def delay_figures(time, before, after, start, within):
    """Rise, fall and slowest delay (ps) of a stage."""
    delays = pair_delays(time, before, after, start, within)
    return {"delay_rise_ps": delays["rise"] * 1e12, "delay_fall_ps": delays["fall"] * 1e12,
            "delay_ps": max(delays.values()) * 1e12}


def window_extremes(time, value, begin, end):
    """Highest and lowest value between begin and end, with the values at
    both ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if begin < time[0] or end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {begin:.4g} to {end:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > begin) & (time < end)
    if np.count_nonzero(inside) < LEAST_WINDOW_POINTS:
        raise MeasureError(f"window {begin:.4g} to {end:.4g} s holds {np.count_nonzero(inside)} points")
    points = np.concatenate([value[inside], np.interp([begin, end], time, value)])
    return float(points.max()), float(points.min())


def pattern_swing(time, value, bit, start, cycles):
    """Differential swing of a 1010 pattern, the lowest high less the highest
    low over cycles of two bits from start. Each cycle of a steady pattern
    holds one high and one low, wherever it begins."""
    if not bit > 0 or cycles < 1:
        raise MeasureError(f"no pattern of {cycles} cycles of bit {bit:.4g} s")
    extremes = [window_extremes(time, value, start + 2 * bit * index, start + 2 * bit * (index + 1))
                for index in range(cycles)]
    return min(high for high, _ in extremes), max(low for _, low in extremes)


def pattern_passes(high, low, static, share=PASS_SHARE):
    """True where the pattern crosses zero in every cycle and its swing is at
    least share of the static swing."""
    if not static > 0:
        raise MeasureError(f"static swing {static:.4g} V")
    return high > 0 > low and high - low >= share * static


# ----------------------------------------------------------------------------
# Rate search
# ----------------------------------------------------------------------------

def rate_search(passes, bottom=BOTTOM_GBPS, top=TOP_GBPS, steps=SEARCH_STEPS):
    """The highest rate found to pass and the lowest found to fail, after the
    bottom is checked to pass, the top to fail, and steps geometric
    bisections."""
    if not 0 < bottom < top or steps < 0:
        raise SearchError(f"no search from {bottom} to {top} in {steps} steps")
    if not passes(bottom):
        raise SearchError(f"the chain fails at the bottom rate {bottom:g} Gb/s")
    if passes(top):
        raise SearchError(f"the chain passes at the top rate {top:g} Gb/s, so the rate lies above the search")

    low, high = bottom, top
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ChainDeck:
    deck: Path
    waves: str              # file that the deck's wrdata writes
    level_names: list
    wave_names: list


CHAIN = ChainDeck(DECK, WAVES, LEVEL_NAMES, WAVE_NAMES)


def run_chain(folder, corner, netlist, bit, step, stop, chain=CHAIN):
    """The static levels and the waveforms of one run of a chain deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / chain.waves).unlink(missing_ok=True)
    lines = [*corner, f".param bit={bit:.6g}", f".param ramp={RAMP:.6g}", f".param tstop={stop:.6g}",
             f".param tmax={step:.6g}"]
    return read_run(run_deck(chain.deck, lines, netlist, folder), folder, chain)


def read_run(output, folder, chain=CHAIN):
    """The static levels printed in ngspice's output and the waveforms that
    the run wrote in folder."""
    return parse_figures(output, chain.level_names), read_wrdata(Path(folder) / chain.waves, chain.wave_names)


def delay_run(folder, corner, netlist):
    """Levels, static figures and the third stage's delays from a slow
    pattern."""
    levels, waves = run_chain(folder, corner, netlist, DELAY_BIT, DELAY_STEP, DELAY_BITS * DELAY_BIT)
    start = DELAY_START_BITS * DELAY_BIT
    delays = delay_figures(waves["time"], waves["diff2"], waves["diff3"], start, DELAY_BIT)
    return levels | static_figures(levels) | delays


def rate_check(folder, corner, netlist, gbps):
    """The last output's swing at gbps as a share of its static swing, and
    whether the chain passes."""
    bit = 1e-9 / gbps
    start = bit * (1 + 2 * SETTLE_CYCLES)
    stop = start + 2 * bit * MEASURED_CYCLES + bit
    levels, waves = run_chain(folder, corner, netlist, bit, bit / POINTS_PER_BIT, stop)
    static = static_differential(levels)
    high, low = pattern_swing(waves["time"], waves["diff4"], bit, start, MEASURED_CYCLES)
    return (high - low) / static, pattern_passes(high, low, static)


def run(netlist, corner, folder, log=sys.stderr):
    """Every figure of the bench on the buffer's netlist at corner (lines),
    run in subfolders of folder."""
    folder, netlist = Path(folder).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sensed = folder / f"{BIAS_CELL}_sensed.spice"
    sensed.write_text(rbias.replica_sensed(extracted_netlist(BIAS_CELL).read_text()))
    corner = [*corner, f'.include "{sensed}"']

    figures = delay_run(folder / "delay", corner, netlist)

    runs = []

    def passes(gbps):
        runs.append(gbps)
        share, passed = rate_check(folder / f"rate_{len(runs)}", corner, netlist, gbps)
        print(f"rate {gbps:.4g} Gb/s: last swing {share * 100:.1f}% of static, {'passes' if passed else 'fails'}",
              file=log)
        return passed

    figures["rate_gbps"], figures["rate_fail_gbps"] = rate_search(passes)
    return figures


def report(figures):
    """The printed lines, itail_ratio once lowest and once highest."""
    names = ["swing_v", "y_swing_v", "y_n_swing_v", "itail_ua", "irep_ua", "delay_ps", "delay_rise_ps",
             "delay_fall_ps", "rate_gbps", "rate_fail_gbps"]
    lines = [f"{name} = {figures[name]:.6g}" for name in names]
    lines += [f"itail_ratio = {figures[name]:.6g}" for name in ("itail_ratio_low", "itail_ratio_high")]
    return lines


def main():
    return command_main("buf", run, report,
                        (BenchError, FigureError, MeasureError, SearchError, WaveError, rbias.NetlistError, OSError))


if __name__ == "__main__":
    sys.exit(main())
