# ============================================================================
# test_replica_mismatch.py  mismatch bench of the replica and a half-cell
# ============================================================================

import math
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import rbias
import replica_mismatch
from rbias import MeasureError, NetlistError
from replica_mismatch import RSS_TOLERANCE
from runner import BenchError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "bench"
LIMITS = ROOT / "signoff" / "ipcalm.limits.toml"


def row(name):
    return next(spec for spec in tomllib.loads(LIMITS.read_text())["spec"] if spec["name"] == name)


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_mean_and_sample_sigma():
    mean, sigma = replica_mismatch.mean_sigma([0.39, 0.40, 0.41, 0.40])
    assert mean == pytest.approx(0.40)
    assert sigma == pytest.approx(math.sqrt(0.0002 / 3))


@pytest.mark.parametrize("values", [[0.40], [], [0.40, float("nan")], [0.40, float("inf")]])
def test_no_spread_from_too_few_or_broken_samples(values):
    with pytest.raises(MeasureError):
        replica_mismatch.mean_sigma(values)


@pytest.mark.parametrize("values", [[0.38, 0.40, 0.42], [0.42, 0.40, 0.38]])
def test_window_is_three_sigma_about_the_mean_in_either_order(values):
    low, high = replica_mismatch.window(values)
    assert low == pytest.approx(0.40 - 3 * 0.02) and high == pytest.approx(0.40 + 3 * 0.02)


@pytest.mark.parametrize("parts", [[3.0, 4.0], [4.0, 3.0]])
def test_root_sum_square_in_either_order(parts):
    assert replica_mismatch.root_sum_square(parts) == pytest.approx(5.0)


@pytest.mark.parametrize("parts", [[], [3.0, -1.0], [3.0, float("nan")]])
def test_broken_parts_have_no_root_sum_square(parts):
    with pytest.raises(MeasureError):
        replica_mismatch.root_sum_square(parts)


@pytest.mark.parametrize("share, agrees", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_rss_just_past_the_tolerance(share, agrees):
    assert RSS_TOLERANCE == 0.20
    assert replica_mismatch.rss_agrees([3.0 * share, 4.0 * share], 5.0) is agrees


@pytest.mark.parametrize("parts, whole", [
    ([6.0, 8.0], 5.0),        # parts doubled
    ([3.0, 4.0], 10.0),       # whole doubled
    ([3.0 ** 2, 4.0 ** 2], 5.0 ** 2 / 5.0),
    ([3.0, 4.0], 5.0 * math.sqrt(2)),
])
def test_rss_refuses_a_factor_of_2(parts, whole):
    assert not replica_mismatch.rss_agrees(parts, whole)


@pytest.mark.parametrize("whole", [0.0, -1.0, float("nan")])
def test_rss_needs_a_spread(whole):
    with pytest.raises(MeasureError):
        replica_mismatch.rss_agrees([3.0, 4.0], whole)


def samples(swings, vref=0.8):
    return {"rep_swing_v": swings, "vref_v": [vref + 0.001 * k for k in range(len(swings))],
            "half_swing_v": swings, "vbn_v": [0.56] * len(swings)}


def test_figures_of_a_corner():
    whole = samples([0.39, 0.40, 0.41, 0.40])
    results = {"all": whole, "load": samples([0.40, 0.401, 0.399, 0.40]), "tail": samples([0.40, 0.402, 0.398, 0.40]),
               "replica": samples([0.391, 0.40, 0.409, 0.40])}
    found = replica_mismatch.figures(results, 1.2)
    sigma = math.sqrt(0.0002 / 3) * 1e3
    assert found["half_swing_sigma_mv"] == pytest.approx(sigma)
    assert found["window_low_v"] == pytest.approx(0.40 - 3 * sigma / 1e3)
    assert found["swing_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["rss_sigma_mv"] == pytest.approx(math.sqrt(sum(found[f"{part}_sigma_mv"] ** 2
                                                                for part in ("load", "tail", "replica"))))
    assert found["rss_ratio"] == pytest.approx(found["rss_sigma_mv"] / sigma)


def test_fast_corner_figures_have_no_split():
    found = replica_mismatch.figures({"all": samples([0.44, 0.45, 0.46])}, 1.32)
    assert "rss_ratio" not in found and found["swing_error_pct"] == pytest.approx((0.45 / 0.44 - 1) * 100)


# ----------------------------------------------------------------------------
# Netlists and data files
# ----------------------------------------------------------------------------

def test_unsampled_copy_holds_every_kit_device_at_its_mean():
    copy = replica_mismatch.unsampled((CASES / "replica_mismatch_devices.spice").read_text())
    lines = {line.split()[0]: line for line in copy.splitlines()[1:-1]}
    for name in ("X0", "X1", "X2", "X3"):
        assert lines[name].split()[-1] == "mm_ok=0", name
        assert lines[name].lower().count("mm_ok") == 1, name
    assert "mm_ok" not in lines["Cw0"]
    assert "w=1.2u l=0.26u mm_ok=0" in lines["X3"]


def test_unsampled_copy_of_a_netlist_without_devices_fails():
    with pytest.raises(NetlistError, match="no kit device"):
        replica_mismatch.unsampled(".subckt ipcalm_rbias_1 VBN VDD VSS\nCw0 VBN VSS 1f\n.ends\n")


def write_samples(path, rows):
    path.write_text("sample_index rep_swing_v vref_v half_swing_v vbn_v\n" + "".join(rows))


def test_reads_every_sample(tmp_path):
    write_samples(tmp_path / "data.txt", ["0 0.40 0.80 0.41 0.56\n", "1 0.39 0.81 0.38 0.55\n"])
    found = replica_mismatch.read_samples(tmp_path / "data.txt", 2)
    assert found["half_swing_v"] == [0.41, 0.38] and found["vbn_v"] == [0.56, 0.55]


@pytest.mark.parametrize("rows, count, message", [
    (None, 2, "was not written"),
    (["0 0.40 0.80 0.41 0.56\n", "1 0.39 0.81 x 0.55\n"], 2, "garbled"),
    (["0 0.40 0.80 0.41\n", "1 0.39 0.81 0.38 0.55\n"], 2, "garbled"),
    (["0 0.40 0.80 0.41 0.56\n", "1 0.39 0.81 nan 0.55\n"], 2, "garbled"),
    (["0 0.40 0.80 0.41 0.56\n", "1 0.39 0.81 0.38 0.55\n"], 3, "holds 2 samples, expected 3"),
    (["0 0.40 0.80 0.41 0.56\n", "2 0.39 0.81 0.38 0.55\n"], 2, "holds 2 samples"),
    (["0 0.40 0.80 0.41 0.56\n"], 1, "holds 1 rows"),
])
def test_missing_or_garbled_samples_fail(tmp_path, rows, count, message):
    if rows is not None:
        write_samples(tmp_path / "data.txt", rows)
    with pytest.raises(MeasureError, match=message):
        replica_mismatch.read_samples(tmp_path / "data.txt", count)


def test_run_fails_when_ngspice_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt ipcalm_rbias_1 VBN VDD VSS\nX0 VBN VDD nowhere\n.ends\n")
    with pytest.raises((BenchError, MeasureError)):
        replica_mismatch.run(netlist, "typ", replica_mismatch.RUNS["all"], tmp_path / "run", samples=2)


# ----------------------------------------------------------------------------
# Study on the cell
# ----------------------------------------------------------------------------

# The study runs on build/extracted/ipcalm_rbias_1.spice once it exists and
# on the schematic until then, which rbias.cell_netlist warns of.
@pytest.fixture(scope="module")
def study(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replica_mismatch")
    netlist, kind = rbias.cell_netlist(folder)
    try:
        return kind, replica_mismatch.study(folder, netlist, jobs=replica_mismatch.JOBS)
    except (BenchError, MeasureError, NetlistError) as error:
        pytest.fail(f"{kind}: {error}")


@pytest.mark.parametrize("corner", replica_mismatch.SPLIT_CORNERS)
def test_split_adds_up_to_the_all_sampled_sigma(study, corner, record_property):
    kind, found = study
    figures = found[corner]
    for name, value in figures.items():
        record_property(f"{corner}_{name}", value)
    print(f"{kind} {corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    parts = [figures[f"{part}_sigma_mv"] for part in replica_mismatch.PARTS]
    assert replica_mismatch.rss_agrees(parts, figures["half_swing_sigma_mv"]), (kind, corner, figures)


@pytest.mark.parametrize("corner", replica_mismatch.SPLIT_CORNERS)
def test_window_within_the_cell_swing_row(study, corner):
    kind, found = study
    limits = row("rbias_cell_swing")
    figures = found[corner]
    assert limits["min"] <= figures["window_low_v"], (kind, corner, figures)
    assert figures["window_high_v"] <= limits["max"], (kind, corner, figures)


# The fast corner is no signoff corner yet, and its window misses the row's
# ceiling (signoff/pending, plan:corner:rbias_fast_window).
def test_fast_corner_is_printed(study, record_property):
    kind, found = study
    figures = found["fast"]
    for name, value in figures.items():
        record_property(f"fast_{name}", value)
    print(f"{kind} fast: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    assert figures["window_low_v"] < figures["half_swing_mean_v"] < figures["window_high_v"], (kind, figures)
    assert figures["swing_error_pct"] <= row("rbias_swing_error")["max"], (kind, figures)
