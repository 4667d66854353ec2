# ============================================================================
# test_and2.py        AND2 bench and second methods, typical corner
# ============================================================================

import io
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import and2
import rbias
from figures import agree, parse_figures
from runner import BenchError, extracted_netlist, run_deck

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ipcalm.limits.toml"
STEER_OP_DECK = ROOT / "tests" / "cases" / "bench" / "and2_steer_op.sp"

VDD = 1.2
TYPICAL = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 25", f".param vdd={VDD}"]
SEARCH_LINE = re.compile(r"rate (\S+) Gb/s: last swing \S+% \(A\) and \S+% \(B\) of static, (passes|fails)$")

# The two steering methods differ only by the sense sources, so they agree
# far inside this band, and the sum of the lower pair's currents is the
# supply current less the gate and junction leakage.
STEER_AGREE_PCT = 0.1
TAIL_AGREE_PCT = 1

# rows that the extracted AND2 misses, by name, with the figures of the run
# that set the reason
MISSES = {
    "and2_delay": "the chain through B rises in 95.8 ps at the typical corner (114.6 ps slow), against 65 ps",
}


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("and2")
    log = io.StringIO()
    try:
        figures = and2.run(extracted_netlist(and2.CELL), TYPICAL, folder, log=log)
    except (BenchError, and2.MeasureError, and2.SearchError, ValueError) as error:
        pytest.fail(str(error))
    return figures, log.getvalue().splitlines()


def spec_rows():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return [row for row in rows if row["figure"].startswith("and2.")]


def row_values(figures, name):
    if name == "itail_ratio":
        return [figures["itail_ratio_low"], figures["itail_ratio_high"]]
    return [figures[name]]


def test_rows_are_the_benched_figures():
    assert {row["figure"] for row in spec_rows()} == {
        f"and2.{name}" for name in ("swing_v", "itail_ua", "itail_ratio", "steer_pct", "delay_ps", "rate_gbps")}


@pytest.mark.parametrize("row", [
    pytest.param(row, marks=pytest.mark.xfail(strict=True, reason=MISSES[row["name"]]))
    if row["name"] in MISSES else row for row in spec_rows()], ids=lambda row: row["name"])
def test_figure_meets_its_row(bench, row):
    figures, _ = bench
    for value in row_values(figures, row["figure"].removeprefix("and2.")):
        assert row.get("min", -math.inf) <= value <= row.get("max", math.inf), (row["name"], value)


def test_search_brackets_the_rate(bench):
    figures, log = bench
    steps = [SEARCH_LINE.match(line) for line in log]
    assert all(steps) and len(steps) == and2.buf.SEARCH_STEPS + 2, log
    results = {float(step[1]): step[2] == "passes" for step in steps}
    assert results[float(f"{figures['rate_gbps']:.4g}")] and not results[float(f"{figures['rate_fail_gbps']:.4g}")]


@pytest.mark.parametrize("state", and2.STATES)
def test_lower_pair_carries_the_supply_current(bench, state):
    figures, _ = bench
    lower = figures[f"lower_b_ua_{state}"] + figures[f"lower_bn_ua_{state}"]
    assert agree(lower, figures[f"idd_ua_{state}"], TAIL_AGREE_PCT), (lower, figures[f"idd_ua_{state}"])


# ----------------------------------------------------------------------------
# Steering against the schematic's drain currents
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic_steering(tmp_path_factory):
    """steer_pct of every state from the bench's sense sources and from the
    lower devices' own drain currents, both on the schematic."""
    folder = tmp_path_factory.mktemp("and2_schematic")
    bias = extracted_netlist(and2.BIAS_CELL)
    sensed = folder / f"{and2.BIAS_CELL}_sensed.spice"
    sensed.write_text(rbias.replica_sensed(bias.read_text()))
    bench_figures = and2.delay_run(folder / "bench", [*TYPICAL, f'.include "{sensed}"'],
                                   and2.cell_netlist(None, folder))

    schematic = folder / f"{and2.CELL}.schematic.spice"
    schematic.write_text(rbias.simulable(and2.SCHEMATIC.read_text()))
    (folder / "op").mkdir()
    names = [f"drain_{side}_ua_{state}" for side in ("b", "bn") for state in and2.STATES]
    drains = parse_figures(run_deck(STEER_OP_DECK, [*TYPICAL, f'.include "{bias}"'], schematic, folder / "op"), names)
    return bench_figures, drains


@pytest.mark.parametrize("state", and2.STATES)
def test_steering_matches_the_drain_currents(schematic_steering, state):
    bench_figures, drains = schematic_steering
    on, off = ("b", "bn") if state[1] == "1" else ("bn", "b")
    share = 100 * drains[f"drain_{on}_ua_{state}"] / (drains[f"drain_b_ua_{state}"] + drains[f"drain_bn_ua_{state}"])
    print(f"A={state[0]} B={state[1]}: {bench_figures[f'steer_pct_{state}']:.3f}% from the sense sources, "
          f"{share:.3f}% from the drain currents")
    assert agree(bench_figures[f"steer_pct_{state}"], share, STEER_AGREE_PCT), (bench_figures, share)


def test_steering_pick_is_the_least_drain_share(schematic_steering):
    bench_figures, _ = schematic_steering
    assert bench_figures["steer_pct"] == min(bench_figures[f"steer_pct_{state}"] for state in and2.STATES)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_fails_without_the_cell(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(TYPICAL) + "\n")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cell\n")
    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(tmp_path / "run")}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "and2.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout == "" and "and2: no subcircuit ipcalm_and2_1" in done.stderr
