# ============================================================================
# test_buf.py         buffer bench and second methods, typical corner
# ============================================================================

import io
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import buf
import rbias
from figures import agree
from runner import BenchError, extracted_netlist, run_deck

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ipcalm.limits.toml"
LOAD_DECK = ROOT / "bench" / "buf_load.sp"
AC_DECK = ROOT / "bench" / "buf_ac.sp"

VDD = 1.2
TYPICAL = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 25", f".param vdd={VDD}"]
SEARCH_LINE = re.compile(r"rate (\S+) Gb/s: last swing \S+% of static, (passes|fails)$")

# The off side of the pair still carries a few percent of the tail current
# (architecture, section 2.1).
LARGEST_OFF_SHARE = 0.1

# A 1010 pattern at rate R is a square wave whose fundamental lies at R/2.
# Below a stage's unity-gain frequency every stage regenerates the
# fundamental and above it every stage attenuates it, so the chain's 50% rate
# puts R/2 near that frequency. Runs of the extracted netlists gave 0.86
# at the typical corner and 0.93 at the slow one, and the band catches a
# rate off by a factor of 2.
RATE_BAND = (0.7, 1.2)


def measured(output, name):
    """The value of a .meas result, which ngspice may print more than once."""
    values = {float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)}
    assert len(values) == 1, f"{name}: {sorted(values) or 'not printed'}"
    return values.pop()


def corner_with_replica(folder):
    sensed = Path(folder) / f"{buf.BIAS_CELL}_sensed.spice"
    sensed.write_text(rbias.replica_sensed(extracted_netlist(buf.BIAS_CELL).read_text()))
    return [*TYPICAL, f'.include "{sensed}"']


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buf")
    log = io.StringIO()
    try:
        figures = buf.run(extracted_netlist(buf.CELL), TYPICAL, folder, log=log)
    except (BenchError, buf.MeasureError, buf.SearchError, ValueError) as error:
        pytest.fail(str(error))
    return figures, log.getvalue().splitlines()


def spec_rows():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return [row for row in rows if row["figure"].startswith("buf.")]


def test_figures_meet_the_specification(bench):
    figures, _ = bench
    rows = spec_rows()
    assert {row["figure"] for row in rows} == {f"buf.{name}" for name in
                                                ("swing_v", "itail_ua", "itail_ratio", "delay_ps", "rate_gbps")}
    for row in rows:
        name = row["figure"].removeprefix("buf.")
        values = [figures["itail_ratio_low"], figures["itail_ratio_high"]] if name == "itail_ratio" else [figures[name]]
        for value in values:
            assert row.get("min", -math.inf) <= value <= row.get("max", math.inf), (row["name"], value)


def test_search_brackets_the_rate(bench):
    figures, log = bench
    steps = [SEARCH_LINE.match(line) for line in log]
    assert all(steps) and len(steps) == buf.SEARCH_STEPS + 2, log
    results = {float(step[1]): step[2] == "passes" for step in steps}
    assert [float(step[1]) for step in steps[:2]] == [buf.BOTTOM_GBPS, buf.TOP_GBPS]
    assert results[float(f"{figures['rate_gbps']:.4g}")] and not results[float(f"{figures['rate_fail_gbps']:.4g}")]
    assert figures["rate_fail_gbps"] / figures["rate_gbps"] == pytest.approx(
        (buf.TOP_GBPS / buf.BOTTOM_GBPS) ** (1 / 2 ** buf.SEARCH_STEPS))


# ----------------------------------------------------------------------------
# Swing against the load
# ----------------------------------------------------------------------------

RPPD_LINE = re.compile(r"(?im)^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$")


def rppd_loads(text):
    """The rppd lines of the buffer's subcircuit as (ends, bulk, parameters),
    the parameters in metres."""
    _, lines = rbias.subcircuit(text, buf.CELL)
    loads = []
    for line in lines:
        found = RPPD_LINE.match(line)
        if not found:
            continue
        params = {}
        for token in found[4].split():
            key, _, value = token.partition("=")
            try:
                params[key.lower()] = float(value.lower().rstrip("u")) * (1e-6 if value.lower().endswith("u") else 1)
            except ValueError:
                raise ValueError(f"garbled rppd parameter {token!r}: {line}") from None
        loads.append(({found[1].upper(), found[2].upper()}, found[3].upper(), params))
    return loads


def load_subcircuit(text, output="Y"):
    """ipcalm_buf_1_load a b bn: the extracted load from VDD to output."""
    _, lines = rbias.subcircuit(text, buf.CELL)
    found = [line for line in lines if RPPD_LINE.match(line)
             and {RPPD_LINE.match(line)[1].upper(), RPPD_LINE.match(line)[2].upper()} == {"VDD", output}]
    if len(found) != 1:
        raise ValueError(f"{len(found)} rppd loads from VDD to {output} in {buf.CELL}")
    tokens = found[0].split()
    ends = ["a" if token.upper() == "VDD" else "b" for token in tokens[1:3]]
    return "\n".join([f".subckt {buf.CELL}_load a b bn", " ".join([tokens[0], *ends, "bn", *tokens[4:]]),
                      f".ends {buf.CELL}_load", ""])


@pytest.fixture(scope="module")
def load_curve(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buf_load")
    load = folder / f"{buf.CELL}_load.spice"
    load.write_text(load_subcircuit(extracted_netlist(buf.CELL).read_text()))
    run_deck(LOAD_DECK, [*TYPICAL, f'.include "{load}"'], extracted_netlist(buf.CELL), folder)
    current, drop = rbias.read_columns(folder / "buf_load.txt", 2)
    assert np.all(np.diff(drop) > 0), "the load's drop does not rise with its current"
    return np.array(current), np.array(drop)


@pytest.mark.parametrize("output", ["y", "y_n"])
def test_swing_matches_the_load_at_the_on_current(bench, load_curve, output):
    figures, _ = bench
    current, drop = load_curve
    off = np.interp(VDD - figures[f"{output}_one_v"], drop, current)
    on = figures["itail_ua"] * 1e-6 - off
    assert 0 < off < LARGEST_OFF_SHARE * figures["itail_ua"] * 1e-6, off
    expected = np.interp(on, current, drop) - np.interp(off, current, drop)
    assert agree(figures[f"{output}_swing_v"], expected, 2), (figures[f"{output}_swing_v"], expected)


# Hand calculation of one load from its drawn squares: two legs of l over w,
# one U bend of two corner squares (0.56 each) and the fold gap ps over w,
# the kit's typical sheet resistance (cornerRES.lib, res_typ) and one head
# resistance rzspec / w at each end (resistors_mod.lib). The model widens the
# leg by 12 nm, which puts the simulator about 2.4% under the drawn squares.
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_M = 35e-6
CORNER_SQUARES = 0.56
FOLD_GAP = 0.18e-6
LOAD_BAND_PCT = 3


def drawn_loads():
    """(w, l) in metres of every rppd device of the buffer's source."""
    source = tomllib.loads((ROOT / "sym" / f"{buf.CELL}.sym").read_text())
    return [(device["w"] * 1e-6, device["l"] * 1e-6) for device in source.get("device", [])
            if device.get("type") == "rppd"]


def hand_load_ohm(w, l, bends=1, gap=FOLD_GAP):
    squares = (bends + 1) * l / w + bends * (2 * CORNER_SQUARES + gap / w)
    return RPPD_SHEET_OHM * squares + 2 * RPPD_HEAD_OHM_M / w


def test_hand_load_counts_legs_bend_and_heads():
    # 14.2 squares of legs, 1.48 of bend, 140 Ohm of heads
    assert hand_load_ohm(0.5e-6, 3.55e-6) == pytest.approx(260 * 15.68 + 140)
    assert hand_load_ohm(0.5e-6, 3.55e-6, bends=0) == pytest.approx(260 * 7.1 + 140)


def test_load_resistance_matches_hand_calculation(load_curve, record_property):
    current, drop = load_curve
    simulated = float(np.interp(100e-6, current, drop)) / 100e-6
    loads = drawn_loads()
    assert len(loads) == 2 and loads[0] == loads[1], loads
    hand = hand_load_ohm(*loads[0])
    record_property("load_ohm", simulated)
    print(f"rppd load: {simulated:.0f} Ohm simulated, {hand:.0f} Ohm by hand")
    assert agree(simulated, hand, LOAD_BAND_PCT), (simulated, hand)


def test_both_loads_extracted_with_one_fold():
    loads = rppd_loads(extracted_netlist(buf.CELL).read_text())
    assert sorted(sorted(ends) for ends, _, _ in loads) == [["VDD", "Y"], ["VDD", "Y_N"]], loads
    # The buffer holds no well tie, so the extraction names the NWell under
    # the loads by its own net, which a block ties to VDD through its taps.
    assert loads[0][1] == loads[1][1] and (loads[0][1] == "VDD" or loads[0][1].startswith("WELL_")), loads
    assert loads[0][2] == loads[1][2] and loads[0][2].get("b") == 1, loads


@pytest.mark.parametrize("text, message", [
    (".subckt ipcalm_buf_1 A Y VDD\nX1 VDD Y VDD rppd w=0.5u l=abc\n.ends\n", "garbled"),
    (".subckt ipcalm_buf_1 A Y VDD\nX1 VDD A VDD rppd w=0.5u l=3u\n.ends\n", "0 rppd loads"),
    (".subckt other A Y VDD\nX1 VDD Y VDD rppd w=0.5u l=3u\n.ends\n", "no subcircuit"),
])
def test_unusable_load_netlist_fails(text, message):
    with pytest.raises((ValueError, rbias.NetlistError), match=message):
        rppd_loads(text)
        load_subcircuit(text)


# ----------------------------------------------------------------------------
# Tail devices and .meas delays
# ----------------------------------------------------------------------------

def tail_device(kind, nets, _index=None):
    if kind != "mos":
        return []
    drain, gate, source, _ = nets
    if gate == "VBN" and "TAIL" in (drain, source):
        return [0 if drain == "TAIL" else 2]
    return []


def tail_sensed(text):
    """The buffer with Vtail_sense between its net tail and the tail
    devices' drains, under the cell's own name."""
    copy = rbias.moved_copy(text, tail_device, "TAIL_SENSE", "tail", 2, cell=buf.CELL).splitlines()
    ports = copy[0].split()[2:-1]
    return "\n".join([f".subckt {buf.CELL} {' '.join(ports)}", "Vtail_sense tail TAIL_SENSE 0", *copy[1:-1],
                      f".ends {buf.CELL}", ""])


@pytest.fixture(scope="module")
def second_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buf_second")
    netlist = folder / f"{buf.CELL}_tail.spice"
    netlist.write_text(tail_sensed(extracted_netlist(buf.CELL).read_text()))
    start = buf.DELAY_START_BITS * buf.DELAY_BIT
    lines = [*corner_with_replica(folder), f".param bit={buf.DELAY_BIT}", f".param ramp={buf.RAMP}",
             f".param tstop={buf.DELAY_BITS * buf.DELAY_BIT}", f".param tmax={buf.DELAY_STEP}",
             "Emeas2 meas2 0 d2 d2_n 1", "Emeas3 meas3 0 d3 d3_n 1",
             f".meas tran meas_rise trig v(meas2) val=0 td={start} rise=1 targ v(meas3) val=0 td={start} rise=1",
             f".meas tran meas_fall trig v(meas2) val=0 td={start} fall=1 targ v(meas3) val=0 td={start} fall=1",
             ".meas dc tail_zero find i(v.x1.vtail_sense) at=0",
             ".meas dc tail_one find i(v.x1.vtail_sense) at=1"]
    return run_deck(buf.DECK, lines, netlist, folder)


def test_sensed_copy_moves_both_tail_devices():
    copy = tail_sensed(extracted_netlist(buf.CELL).read_text())
    moved = [line for line in copy.splitlines() if "TAIL_SENSE" in line.split()[1:5]]
    assert len(moved) == 3 and all(" VBN " in line for line in moved[1:]), moved
    assert copy.splitlines()[0] == f".subckt {buf.CELL} A A_N Y Y_N VBN VDD VSS"


@pytest.mark.parametrize("state", ["zero", "one"])
def test_tail_devices_carry_the_supply_current(bench, second_run, state):
    figures, _ = bench
    tail_ua = measured(second_run, f"tail_{state}") * 1e6
    assert agree(tail_ua, figures[f"idd_{state}_ua"], 1), (tail_ua, figures[f"idd_{state}_ua"])
    assert agree(tail_ua, figures["itail_ua"], 1), (tail_ua, figures["itail_ua"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_matches_ngspice_measure(bench, second_run, edge):
    figures, _ = bench
    delay_ps = measured(second_run, f"meas_{edge}") * 1e12
    assert abs(delay_ps - figures[f"delay_{edge}_ps"]) <= 0.2, (delay_ps, figures[f"delay_{edge}_ps"])


def test_delay_is_the_slower_measured_edge(bench, second_run):
    figures, _ = bench
    slowest = max(measured(second_run, f"meas_{edge}") for edge in ("rise", "fall")) * 1e12
    assert abs(figures["delay_ps"] - slowest) <= 0.2, (figures["delay_ps"], slowest)


# ----------------------------------------------------------------------------
# Rate against the stage's bandwidth
# ----------------------------------------------------------------------------

def test_rate_matches_the_stage_unity_gain(bench, tmp_path):
    figures, _ = bench
    run_deck(AC_DECK, corner_with_replica(tmp_path), extracted_netlist(buf.CELL), tmp_path)
    frequency, gain = (np.array(column) for column in rbias.read_columns(tmp_path / "buf_ac.txt", 2))
    assert gain[0] > 1, f"the stage has a gain of {gain[0]:.3g}"
    below = int(np.argmax(gain < 1))
    assert below > 0, "the stage gain stays above 1"
    share = math.log(gain[below - 1]) / math.log(gain[below - 1] / gain[below])
    unity = frequency[below - 1] * (frequency[below] / frequency[below - 1]) ** share
    ratio = figures["rate_gbps"] * 1e9 / 2 / unity
    assert RATE_BAND[0] <= ratio <= RATE_BAND[1], (figures["rate_gbps"], unity, ratio)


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
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "buf.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout == "" and "buf: ngspice failed" in done.stderr
