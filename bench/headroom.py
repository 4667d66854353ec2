#!/usr/bin/env python3
# ============================================================================
# headroom.py         two-level headroom, steering and skew studies
# ============================================================================

import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rbias
from figures import FigureError, agree, parse_figures
from runner import ROOT, BenchError, extracted_netlist, run_deck

STUDIES = ROOT / "bench" / "studies"
CELLS = STUDIES / "two_level.inc"
BUFFER = ROOT / "cdl" / "ipcalm_buf_1.cdl"
HEADROOM_DECK = STUDIES / "headroom.sp"
CHAIN_DECK = STUDIES / "and2_chain.sp"
LATCH_DECK = STUDIES / "dlat_clock.sp"
CIN_DECK = STUDIES / "and2_cin.sp"
JOBS = 3

CORNERS = {
    "typ":  ["mos_tt", "res_typ", 25, 1.2],
    "slow": ["mos_ss", "res_wcs", 125, 1.08],
}

# pair widths of the sweep in um, drawn in fingers of at most 2 um
UPPER_WIDTHS = [2, 3, 4, 6, 8]
LOWER_WIDTHS = [4, 6, 8]
FINGER_WIDTH = 2.0

STEER_FLOOR_PCT = 95.0
ITAIL_RATIO_BAND = (0.95, 1.05)
STATES = ["00", "01", "10", "11"]

# level-shifted variant, and the shifts swept at one size
SHIFT_V = 0.30
SHIFT_SWEEP_V = [0.0, 0.05, 0.10, 0.15, 0.20, 0.30, 0.40]

# Comparison of the two steering methods at one point: the typical corner,
# A = 1, B = 0, where the loads see the lower pair's split less the upper
# pair's share of the lower pair's leakage.
SECOND_METHOD_PCT = 1.0

HEADROOM_NODES = ["out_high_v", "out_low_v", "upper_source_v", "upper_vds_v", "lower_vds_v", "tail_v",
                  "tail_lowest_v", "tail_vdss_v", "tail_vsat2_v", "rep_tail_v", "itail_ua", "iref_ua",
                  "itail_ratio", "vbn_v", "vbn_sense_v"]
HEADROOM_FIGURES = [*(f"{name}_{state}" for name in ("steer_pct", "tail_v", "itail_ua", "swing_v")
                      for state in STATES), "steer_load_pct_10", *HEADROOM_NODES]
CHAIN_FIGURES = [f"{edge}_{name}" for edge in ("rise", "fall")
                 for name in ("delay_ps", "y_offset_ps", "y_n_offset_ps")] + ["y_swing_v", "y_n_swing_v"]
LATCH_FIGURES = [f"{edge}_{name}" for edge in ("qfall", "qrise")
                 for name in ("delay_ps", "q_offset_ps", "q_n_offset_ps")] + ["q_swing_v", "q_n_swing_v"]
CIN_PINS = ["a", "a_n", "b", "b_n"]
CIN_FIGURES = [f"cin_ff_{pin}_{state}" for pin in CIN_PINS for state in STATES]


# AND2 structures by the deck's code: with nothing under B_N but its own
# device, with a dummy pair, with a dummy pair and matching drains on Y_N,
# and with one dummy device whose gate is on VDD
STRUCTURES = {"plain": 0, "pair": 1, "pair_matched": 2, "device": 3}


class Variant(NamedTuple):
    upper: float
    lower: float
    structure: str = "plain"
    shift: float = 0.0

    @property
    def tag(self):
        tag = f"u{self.upper:g}_l{self.lower:g}"
        if self.structure != "plain":
            tag += f"_{self.structure}"
        if self.shift:
            tag += f"_shift{round(self.shift * 1000)}mv"
        return tag


# sizes of the architecture, section 2.2
PLAN = Variant(2, 4)

# structures of the steering sweep, the matched pair steering as the pair
SWEEPS = [("plain", 0.0), ("pair", 0.0), ("device", 0.0), ("plain", SHIFT_V)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fingers(width):
    """Fingers of at most FINGER_WIDTH for a pair device of width um."""
    if not width > 0:
        raise ValueError(f"no device of width {width} um")
    return max(1, math.ceil(width / FINGER_WIDTH - 1e-9))


def corner_lines(corner):
    mos, res, temp, vdd = CORNERS[corner]
    return [f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".temp {temp}", f".param vdd={vdd}"]


def variant_lines(variant):
    return [f".param upper_w={variant.upper:g}u upper_ng={fingers(variant.upper)}",
            f".param lower_w={variant.lower:g}u lower_ng={fingers(variant.lower)}",
            f".param structure={STRUCTURES[variant.structure]} shift={variant.shift:g}"]


class Job(NamedTuple):
    study: str
    deck: Path
    corner: str
    variant: Variant
    names: list

    @property
    def folder_name(self):
        return f"{self.study}_{self.corner}_{self.variant.tag}"


def run(job, folder, bias):
    """The figures of one job, run in folder on the replica's netlist bias,
    with the buffer's schematic and the two-level cells."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sensed = folder / f"{rbias.CELL}_sensed.spice"
    sensed.write_text(rbias.replica_sensed(Path(bias).read_text()))
    buffer = folder / "ipcalm_buf_1.schematic.spice"
    buffer.write_text(rbias.simulable(BUFFER.read_text()))
    lines = [*corner_lines(job.corner), f'.include "{sensed}"', f'.include "{buffer}"', f'.include "{CELLS}"',
             *variant_lines(job.variant)]
    return parse_figures(run_deck(job.deck, lines, bias, folder), job.names)


def run_all(jobs, folder, workers=JOBS):
    """The figures of every job by (study, corner, variant), up to workers
    runs at a time, each in its own folder."""
    bias = extracted_netlist(rbias.CELL)
    folder = Path(folder)
    with ThreadPoolExecutor(max(1, workers)) as pool:
        done = pool.map(lambda job: run(job, folder / job.folder_name, bias), jobs)
        return {(job.study, job.corner, job.variant): figures for job, figures in zip(jobs, done)}


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

def lowest_steer(figures):
    """The lowest steer_pct over the input states and its state."""
    missing = [state for state in STATES if f"steer_pct_{state}" not in figures]
    if missing:
        raise FigureError(f"no steer_pct for state {', '.join(missing)}")
    values = {state: figures[f"steer_pct_{state}"] for state in STATES}
    if any(not math.isfinite(value) or not 0 <= value <= 100 for value in values.values()):
        raise FigureError(f"steering share outside 0 to 100%: {values}")
    state = min(STATES, key=lambda name: values[name])
    return values[state], state


def meets(row):
    """True where a corner's row steers at least the floor with its tail
    current inside the itail_ratio band."""
    low, high = ITAIL_RATIO_BAND
    return row["steer_pct"] >= STEER_FLOOR_PCT and low <= row["itail_ratio"] <= high


def itail_ratio_lowest(figures):
    """The lowest tail current over the input states against twice the
    replica's."""
    if not figures.get("iref_ua", 0) > 0:
        raise FigureError(f"replica current {figures.get('iref_ua')} is no reference")
    return min(figures[f"itail_ua_{state}"] for state in STATES) / figures["iref_ua"]


def smallest_meeting(sizes):
    """The variant with the least pair width (upper plus lower) that meets
    the floor and the band at every corner, the higher worst steering on a
    tie; None where none does. sizes maps a variant to its rows by corner."""
    meeting = [variant for variant, by_corner in sizes.items()
               if set(by_corner) == set(CORNERS) and all(meets(row) for row in by_corner.values())]
    if not meeting:
        return None
    return min(meeting, key=lambda variant: (variant.upper + variant.lower,
                                             -min(row["steer_pct"] for row in sizes[variant].values())))


def best_steering(sizes):
    """The variant whose worst steer_pct over the corners is highest."""
    return max(sizes, key=lambda variant: (min(row["steer_pct"] for row in sizes[variant].values()),
                                           -(variant.upper + variant.lower)))


def methods_agree(figures):
    """True where the lower pair's share at A = 1, B = 0 from its device
    currents and from the load currents agree within SECOND_METHOD_PCT."""
    return agree(figures["steer_pct_10"], figures["steer_load_pct_10"], SECOND_METHOD_PCT)


def spread(figures, edges, first, second):
    """The largest gap between the two outputs' offsets over the edges."""
    return max(abs(figures[f"{edge}_{second}"] - figures[f"{edge}_{first}"]) for edge in edges)


def largest_cin(figures, pin):
    return max(figures[f"cin_ff_{pin}_{state}"] for state in STATES)


# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

def sweep_variants(structure="plain", shift=0.0):
    return [Variant(upper, lower, structure, shift) for upper in UPPER_WIDTHS for lower in LOWER_WIDTHS]


def sweep_name(structure, shift):
    return structure + (f"_shift{round(shift * 1000)}mv" if shift else "")


def steering_study(folder):
    """Figures of every size of every sweep at both corners."""
    variants = [variant for structure, shift in SWEEPS for variant in sweep_variants(structure, shift)]
    jobs = [Job("steer", HEADROOM_DECK, corner, variant, HEADROOM_FIGURES) for variant in variants for corner in CORNERS]
    return run_all(jobs, folder)


def shift_study(folder, variants):
    jobs = [Job("shift", HEADROOM_DECK, corner, variant, HEADROOM_FIGURES) for variant in variants for corner in CORNERS]
    return run_all(jobs, folder)


def headroom_study(folder, variants):
    jobs = [Job("table", HEADROOM_DECK, corner, variant, HEADROOM_FIGURES) for variant in variants for corner in CORNERS]
    return run_all(jobs, folder)


def skew_study(folder, sizes):
    """The chain of every structure and the latch at both corners, and the
    AND2's input capacitance at the typical corner, for each size."""
    jobs = []
    for size in sizes:
        for corner in CORNERS:
            for structure in STRUCTURES:
                jobs.append(Job("chain", CHAIN_DECK, corner, size._replace(structure=structure), CHAIN_FIGURES))
            jobs.append(Job("latch", LATCH_DECK, corner, size, LATCH_FIGURES))
        for structure in STRUCTURES:
            jobs.append(Job("cin", CIN_DECK, "typ", size._replace(structure=structure), CIN_FIGURES))
    return run_all(jobs, folder)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def steering_rows(results, study="steer"):
    """Lowest steer_pct, its state, the lowest tail node and tail-current
    ratio by (variant, corner)."""
    rows = {}
    for (name, corner, variant), figures in results.items():
        if name != study:
            continue
        pct, state = lowest_steer(figures)
        rows[variant, corner] = {"steer_pct": pct, "state": state, "tail_lowest_v": figures["tail_lowest_v"],
                                 "itail_ratio": itail_ratio_lowest(figures)}
    return rows


def by_variant(rows):
    sizes = {}
    for (variant, corner), row in rows.items():
        sizes.setdefault(variant, {})[corner] = row
    return sizes


def steering_table(rows, variants):
    lines = [f"{'upper um':>8} {'lower um':>8} {'structure':>12} {'shift V':>7}"
             + "".join(f" {corner + ' steer %':>13} {'state':>5} {'tail V':>6} {'itail':>6}" for corner in CORNERS)]
    for variant in variants:
        line = f"{variant.upper:8g} {variant.lower:8g} {variant.structure:>12} {variant.shift:7.2f}"
        for corner in CORNERS:
            row = rows[variant, corner]
            line += (f" {row['steer_pct']:13.1f} {'A' + row['state'][0] + 'B' + row['state'][1]:>5}"
                     f" {row['tail_lowest_v']:6.3f} {row['itail_ratio']:6.3f}")
        lines.append(line)
    return lines


def steering_figures(rows):
    lines = []
    for (variant, corner), row in rows.items():
        prefix = f"steer_{variant.tag}_{corner}"
        lines += [f"{prefix}_pct = {row['steer_pct']:.2f}", f"{prefix}_tail_lowest_v = {row['tail_lowest_v']:.4f}",
                  f"{prefix}_itail_ratio = {row['itail_ratio']:.4f}"]
    return lines


def report_steering(folder, out, err):
    """Print the sweeps; the smallest size of each sweep that meets the floor
    and the band at every corner, by sweep (None where none does)."""
    rows = steering_rows(steering_study(folder))
    sizes = by_variant(rows)
    chosen = {}
    for structure, shift in SWEEPS:
        sweep = {variant: by_corner for variant, by_corner in sizes.items()
                 if variant.structure == structure and variant.shift == shift}
        chosen[sweep_name(structure, shift)] = smallest_meeting(sweep)
    best = best_steering({variant: by_corner for variant, by_corner in sizes.items()
                          if variant.structure == "plain" and not variant.shift})
    shift_sweep = [best._replace(shift=shift) for shift in SHIFT_SWEEP_V]
    new_rows = steering_rows(shift_study(folder, [variant for variant in shift_sweep if variant not in sizes]), "shift")
    shifted = {key: row for key, row in {**rows, **new_rows}.items() if key[0] in shift_sweep}

    titles = {"plain": "plain AND2", "pair": "AND2 with a dummy pair", "device": "AND2 with a dummy device"}
    for structure, shift in SWEEPS:
        title = titles[structure] + (f", lower inputs {shift:g} V down" if shift else "")
        err.write(f"\n{title}\n" + "\n".join(steering_table(rows, sweep_variants(structure, shift))) + "\n")
    err.write(f"\nplain AND2 {best.upper:g}/{best.lower:g}, lower inputs shifted\n"
              + "\n".join(steering_table(shifted, shift_sweep)) + "\n")
    out.write("\n".join(steering_figures({**rows, **shifted})) + "\n")

    for name, variant in chosen.items():
        if variant:
            out.write(f"smallest_{name}_upper_um = {variant.upper:g}\nsmallest_{name}_lower_um = {variant.lower:g}\n")
        else:
            err.write(f"\nno size of {name} steers {STEER_FLOOR_PCT:g}% inside the itail_ratio band at every corner\n")
    out.write(f"best_plain_upper_um = {best.upper:g}\nbest_plain_lower_um = {best.lower:g}\n")
    return chosen


def report_headroom(folder, variants, out):
    results = headroom_study(folder, variants)
    for (_, corner, variant), figures in results.items():
        for name in HEADROOM_NODES:
            out.write(f"table_{variant.tag}_{corner}_{name} = {figures[name]:.5g}\n")
        pct, _ = lowest_steer(figures)
        out.write(f"table_{variant.tag}_{corner}_steer_pct = {pct:.2f}\n")
        out.write(f"table_{variant.tag}_{corner}_itail_ratio_lowest = {itail_ratio_lowest(figures):.4f}\n")
        out.write(f"table_{variant.tag}_{corner}_steer_10_pct = {figures['steer_pct_10']:.3f}\n")
        out.write(f"table_{variant.tag}_{corner}_steer_load_10_pct = {figures['steer_load_pct_10']:.3f}\n")
        if not methods_agree(figures):
            raise FigureError(f"{variant.tag} {corner}: device and load currents give {figures['steer_pct_10']:.3f} "
                              f"and {figures['steer_load_pct_10']:.3f}% steering")


def report_skew(folder, sizes, out):
    results = skew_study(folder, sizes)
    for (name, corner, variant), figures in results.items():
        prefix = f"{name}_{variant.tag}_{corner}"
        if name == "cin":
            for pin in CIN_PINS:
                out.write(f"{prefix}_{pin}_ff = {largest_cin(figures, pin):.3f}\n")
            continue
        names = CHAIN_FIGURES if name == "chain" else LATCH_FIGURES
        for figure in names:
            out.write(f"{prefix}_{figure} = {figures[figure]:.4g}\n")
        if name == "chain":
            gap = spread(figures, ("rise", "fall"), "y_offset_ps", "y_n_offset_ps")
        else:
            gap = spread(figures, ("qfall", "qrise"), "q_offset_ps", "q_n_offset_ps")
        out.write(f"{prefix}_spread_ps = {gap:.4g}\n")


def parse_sizes(text):
    """Sizes given as UPPER/LOWER[:STRUCTURE][,...] in um."""
    sizes = []
    for item in text.split(","):
        size, _, structure = item.partition(":")
        upper, _, lower = size.partition("/")
        structure = structure or "plain"
        if structure not in STRUCTURES:
            raise ValueError(f"size {item!r}: no structure {structure!r}")
        try:
            sizes.append(Variant(float(upper), float(lower), structure))
        except ValueError:
            raise ValueError(f"size {item!r} is not UPPER/LOWER[:STRUCTURE]") from None
    return sizes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = "usage: headroom.py steer|table|skew|all [FOLDER] [UPPER/LOWER[:STRUCTURE],...]"
    if not argv or argv[0] not in ("steer", "table", "skew", "all") or len(argv) > 3:
        print(usage, file=sys.stderr)
        return 2
    study = argv[0]
    folder = Path(argv[1]) if len(argv) > 1 else Path(tempfile.mkdtemp(prefix="headroom_"))

    # The table runs every size as given; the skew study runs each size in
    # every structure.
    try:
        sizes = parse_sizes(argv[2]) if len(argv) > 2 else [PLAN]
        folder.mkdir(parents=True, exist_ok=True)
        if study in ("steer", "all"):
            chosen = report_steering(folder, sys.stdout, sys.stderr)
            if len(argv) <= 2:
                sizes = list(dict.fromkeys([PLAN, *(size for size in chosen.values() if size and not size.shift)]))
        if study in ("table", "all"):
            report_headroom(folder, sizes, sys.stdout)
        if study in ("skew", "all"):
            report_skew(folder, list(dict.fromkeys(size._replace(structure="plain") for size in sizes)), sys.stdout)
    except (BenchError, FigureError, rbias.NetlistError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
