#!/usr/bin/env python3
# ============================================================================
# replica_mismatch.py half-cell swing spread on the replica, split by device
# ============================================================================

import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rbias
from rbias import MeasureError, NetlistError
from runner import ROOT, BenchError, run_deck

DECK = ROOT / "bench" / "studies" / "replica_mismatch.sp"
DATA = "replica_mismatch.txt"
SAMPLES = 100
SEED = 1
JOBS = 3

CORNERS = {
    "typ":  ["mos_tt_mismatch", "res_typ_mismatch", 25, 1.2],
    "slow": ["mos_ss_mismatch", "res_wcs_mismatch", 125, 1.08],
    "fast": ["mos_ff_mismatch", "res_bcs_mismatch", -40, 1.32],
}
SPLIT_CORNERS = ["typ", "slow"]

# Which parts are sampled in each run: the replica bias cell, and the
# half-cell's load, switch and tail.
RUNS = {
    "all":     {"replica": True,  "load": 1, "switch": 1, "tail": 1},
    "load":    {"replica": False, "load": 1, "switch": 0, "tail": 0},
    "tail":    {"replica": False, "load": 0, "switch": 0, "tail": 1},
    "replica": {"replica": True,  "load": 0, "switch": 0, "tail": 0},
}
PARTS = ["load", "tail", "replica"]

# The root-sum-square of the parts must lie within this share of the
# all-sampled sigma. The switch is left out of the parts, and 100 samples
# give each sigma about 7% of its own spread, so 20% holds an honest split
# and refuses a factor of 2 in either the sigmas or their variances.
RSS_TOLERANCE = 0.20

KIT_DEVICE = re.compile(r"sg13_(?:lv|hv)_[np]mos|rppd|rhigh|rsil", re.IGNORECASE)
MM_OK = re.compile(r"mm_ok=\S*", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def unsampled(text, cell=rbias.CELL):
    """A copy of cell's subcircuit in which every kit device keeps its mean
    value (mm_ok=0)."""
    ports, lines = rbias.subcircuit(text, cell)
    body, count = [], 0
    for line in lines:
        tokens = line.split()
        if tokens[0][0].upper() in "MX" and any(KIT_DEVICE.fullmatch(token) for token in tokens[1:]):
            tokens = [token for token in tokens if not MM_OK.fullmatch(token)] + ["mm_ok=0"]
            count += 1
        body.append(" ".join(tokens))
    if not count:
        raise NetlistError(f"{cell} holds no kit device")
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *body, ".ends", ""])


def corner_lines(corner):
    mos, res, temp, vdd = CORNERS[corner]
    return [f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".temp {temp}", f".param vdd={vdd}"]


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def mean_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{len(values)} samples, or one not a number: no spread")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def window(values):
    """Mean minus and plus three sigma."""
    mean, sigma = mean_sigma(values)
    return mean - 3 * sigma, mean + 3 * sigma


def root_sum_square(sigmas):
    if not sigmas or any(not math.isfinite(sigma) or sigma < 0 for sigma in sigmas):
        raise MeasureError(f"no root-sum-square of {sigmas}")
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


def rss_agrees(parts, whole, tolerance=RSS_TOLERANCE):
    """True where the root-sum-square of the parts' sigmas lies within
    tolerance (a share) of the whole's."""
    if not whole > 0:
        raise MeasureError(f"all-sampled sigma {whole} is no spread")
    return abs(root_sum_square(parts) / whole - 1) <= tolerance


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_samples(path, samples):
    """Replica swing, VREF, half-cell swing and VBN of every sample."""
    index, *columns = rbias.read_columns(path, 5)
    if len(index) != samples or index != [float(number) for number in range(samples)]:
        raise MeasureError(f"{Path(path).name} holds {len(index)} samples, expected {samples}")
    return dict(zip(["rep_swing_v", "vref_v", "half_swing_v", "vbn_v"], columns))


def run(netlist, corner, parts, folder, samples=SAMPLES, seed=SEED):
    """Every sample of one run at corner, with parts (a RUNS entry) sampled."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA).unlink(missing_ok=True)
    netlist = Path(netlist).resolve()
    if not parts["replica"]:
        copy = folder / f"{rbias.CELL}_unsampled.spice"
        copy.write_text(unsampled(netlist.read_text()))
        netlist = copy
    lines = [*corner_lines(corner), f".param samples={samples}", f".param seed={seed}",
             *(f".param {part}_mm={parts[part]}" for part in ("load", "switch", "tail"))]
    run_deck(DECK, lines, netlist, folder)
    return read_samples(folder / DATA, samples)


def figures(results, vdd):
    """The printed figures of one corner from its runs' samples."""
    whole = results["all"]
    low, high = window(whole["half_swing_v"])
    found = {"window_low_v": low, "window_high_v": high}
    found["half_swing_mean_v"], found["half_swing_sigma_mv"] = mean_sigma(whole["half_swing_v"])
    found["rep_swing_mean_v"], found["rep_swing_sigma_mv"] = mean_sigma(whole["rep_swing_v"])
    found["vref_sigma_mv"] = mean_sigma(whole["vref_v"])[1]
    found["swing_error_pct"] = abs(found["rep_swing_mean_v"] - vdd / 3) / (vdd / 3) * 100
    for name in ("half_swing_sigma_mv", "rep_swing_sigma_mv", "vref_sigma_mv"):
        found[name] *= 1e3

    sigmas = [mean_sigma(results[part]["half_swing_v"])[1] * 1e3 for part in PARTS if part in results]
    if len(sigmas) == len(PARTS):
        for part, sigma in zip(PARTS, sigmas):
            found[f"{part}_sigma_mv"] = sigma
        found["rss_sigma_mv"] = root_sum_square(sigmas)
        found["rss_ratio"] = found["rss_sigma_mv"] / found["half_swing_sigma_mv"]
    return found


def study(folder, netlist, samples=SAMPLES, jobs=1):
    """Figures by corner: the split runs at the typical and slow corners,
    the all-sampled run at the fast corner, up to jobs runs at a time."""
    folder = Path(folder)
    runs = [(corner, name) for corner in CORNERS for name in (RUNS if corner in SPLIT_CORNERS else ["all"])]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        done = pool.map(lambda job: run(netlist, job[0], RUNS[job[1]], folder / f"{job[0]}_{job[1]}", samples), runs)
        results = {}
        for (corner, name), samples_of_run in zip(runs, done):
            results.setdefault(corner, {})[name] = samples_of_run
    return {corner: figures(results[corner], CORNERS[corner][3]) for corner in CORNERS}


def report(found):
    return [f"{corner}_{name} = {value:.6g}" for corner, values in found.items() for name, value in values.items()]


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="replica_mismatch_"))
    try:
        folder.mkdir(parents=True, exist_ok=True)
        netlist, kind = rbias.cell_netlist(folder.resolve())
        found = study(folder, netlist, jobs=JOBS)
    except (BenchError, MeasureError, NetlistError, OSError) as error:
        print(f"replica_mismatch: {error}", file=sys.stderr)
        return 1
    print(f"netlist = {kind}", file=sys.stderr)
    print("\n".join(report(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
