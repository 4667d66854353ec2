# ============================================================================
# test_and2_measure.py  AND2 bench measures on synthetic levels and waveforms
# ============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import and2
import rbias
from and2 import MeasureError
from char.waves import WaveError
from figures import FigureError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "bench"


def levels(**changes):
    """Levels of a steering AND2 in every state, A then B, with changes."""
    base = {}
    for state in and2.STATES:
        one = state == "11"
        base |= {f"y_v_{state}": 1.18 if one else 0.80, f"y_n_v_{state}": 0.81 if one else 1.19,
                 f"idd_ua_{state}": 99.0, f"irep_ua_{state}": 49.5,
                 f"lower_b_ua_{state}": 96.0 if state[1] == "1" else 3.0,
                 f"lower_bn_ua_{state}": 3.0 if state[1] == "1" else 96.0}
    base |= {"last_a_v_0": -0.40, "last_a_v_1": 0.39, "last_b_v_0": -0.41, "last_b_v_1": 0.40}
    return base | changes


# ----------------------------------------------------------------------------
# Static figures
# ----------------------------------------------------------------------------

def test_swing_is_lowest_one_less_highest_zero():
    figures = and2.static_figures(levels())
    assert figures["y_swing_v"] == pytest.approx(0.38)
    assert figures["y_n_swing_v"] == pytest.approx(0.38)


@pytest.mark.parametrize("raised", ["00", "10", "01"])
def test_swing_takes_the_highest_zero_of_any_state(raised):
    figures = and2.static_figures(levels(**{f"y_v_{raised}": 0.85}))
    assert figures["y_swing_v"] == pytest.approx(0.33)
    assert figures["swing_v"] == pytest.approx(0.33)


@pytest.mark.parametrize("lowered", ["00", "10", "01"])
def test_complement_swing_takes_its_lowest_one(lowered):
    figures = and2.static_figures(levels(**{f"y_n_v_{lowered}": 1.15}))
    assert figures["y_n_swing_v"] == pytest.approx(0.34)
    assert figures["swing_v"] == pytest.approx(0.34)


@pytest.mark.parametrize("changes, expected", [({"y_v_11": 1.16}, 0.36), ({"y_n_v_11": 0.83}, 0.36)])
def test_swing_is_the_lower_output_in_both_orders(changes, expected):
    assert and2.static_figures(levels(**changes))["swing_v"] == pytest.approx(expected)


@pytest.mark.parametrize("changes", [{"y_v_11": 0.80}, {"y_n_v_01": 0.81}])
def test_output_that_does_not_follow_fails(changes):
    with pytest.raises(MeasureError, match="does not follow"):
        and2.static_figures(levels(**changes))


@pytest.mark.parametrize("state", and2.STATES)
def test_itail_and_ratio_are_picked_over_the_states(state):
    figures = and2.static_figures(levels(**{f"idd_ua_{state}": 104.0}))
    assert figures["itail_ua"] == 104.0
    assert figures["itail_ratio_high"] == pytest.approx(104.0 / 99.0)
    assert figures["itail_ratio_low"] == pytest.approx(1.0)
    figures = and2.static_figures(levels(**{f"idd_ua_{state}": 94.0}))
    assert figures["itail_ua"] == 99.0
    assert figures["itail_ratio_low"] == pytest.approx(94.0 / 99.0)
    assert figures["itail_ratio_high"] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["idd_ua_10", "irep_ua_01"])
def test_no_current_fails(name):
    with pytest.raises(MeasureError, match="no current"):
        and2.static_figures(levels(**{name: 0.0}))


def test_steering_follows_b():
    figures = and2.static_figures(levels())
    assert all(figures[f"steer_pct_{state}"] == pytest.approx(96.0 / 99.0 * 100) for state in and2.STATES)


@pytest.mark.parametrize("weak, strong", [("01", "11"), ("11", "01"), ("00", "10"), ("10", "00")])
def test_steering_is_the_lowest_state_in_both_orders(weak, strong):
    side = "b" if weak[1] == "1" else "bn"
    off = "bn" if side == "b" else "b"
    changes = {f"lower_{side}_ua_{weak}": 93.0, f"lower_{off}_ua_{weak}": 6.0,
               f"lower_{side}_ua_{strong}": 95.0, f"lower_{off}_ua_{strong}": 4.0}
    figures = and2.static_figures(levels(**changes))
    assert figures["steer_pct"] == pytest.approx(93.0 / 99.0 * 100)
    assert figures[f"steer_pct_{strong}"] == pytest.approx(95.0 / 99.0 * 100)


@pytest.mark.parametrize("b, bn", [(-0.1, 99.0), (0.0, 0.0), (96.0, -3.0)])
def test_unusable_lower_currents_fail(b, bn):
    with pytest.raises(MeasureError, match="lower pair currents"):
        and2.static_figures(levels(lower_b_ua_11=b, lower_bn_ua_11=bn))


@pytest.mark.parametrize("chain", and2.INPUTS)
def test_last_output_that_does_not_follow_fails(chain):
    with pytest.raises(MeasureError, match=f"through {chain.upper()}"):
        and2.static_differential(levels(**{f"last_{chain}_v_1": -0.5}), chain)


# ----------------------------------------------------------------------------
# Steering copy of the netlist
# ----------------------------------------------------------------------------

SCHEMATIC = rbias.simulable((ROOT / "cdl" / "ipcalm_and2_1.cdl").read_text())

# drains and sources in either order, as an extraction writes them
EXTRACTED = """.subckt ipcalm_and2_1 A A_N B B_N Y Y_N VBN VDD VSS
X0 up A Y_N VSS sg13_lv_nmos w=2u l=0.13u
X1 tail B up VSS sg13_lv_nmos w=2u l=0.13u
X2 up B tail VSS sg13_lv_nmos w=2u l=0.13u
X3 dn B_N tail VSS sg13_lv_nmos w=2u l=0.13u
X4 tail B_N dn VSS sg13_lv_nmos w=2u l=0.13u
X5 tail VBN VSS VSS sg13_lv_nmos w=2u l=0.5u
.ends
"""


def test_schematic_copy_senses_both_lower_devices():
    copy = and2.steer_sensed(SCHEMATIC).splitlines()
    assert copy[0] == ".subckt ipcalm_and2_1 A A_N B B_N Y Y_N VBN VDD VSS"
    assert copy[1:3] == ["Vsteer_b STEER_B TAIL 0", "Vsteer_bn STEER_BN TAIL 0"]
    assert "XMN_B UP B STEER_B VSS sg13_lv_nmos m=2 w=2u l=0.13u ng=1" in copy
    assert "XMN_BN DN B_N STEER_BN VSS sg13_lv_nmos m=2 w=2u l=0.13u ng=1" in copy
    assert "XMN_TL TAIL VBN VSS VSS sg13_lv_nmos m=2 w=2u l=0.5u ng=1" in copy


def test_extracted_copy_moves_the_tail_end_of_every_finger():
    copy = and2.steer_sensed(EXTRACTED).splitlines()
    assert copy[1:3] == ["Vsteer_b STEER_B TAIL 0", "Vsteer_bn STEER_BN TAIL 0"]
    assert copy[4:8] == ["X1 STEER_B B up VSS sg13_lv_nmos w=2u l=0.13u",
                         "X2 up B STEER_B VSS sg13_lv_nmos w=2u l=0.13u",
                         "X3 dn B_N STEER_BN VSS sg13_lv_nmos w=2u l=0.13u",
                         "X4 STEER_BN B_N dn VSS sg13_lv_nmos w=2u l=0.13u"]
    assert copy[8] == "X5 tail VBN VSS VSS sg13_lv_nmos w=2u l=0.5u"


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace(" B_N tail", " A tail").replace(" B_N dn", " A dn"), "no lower device with its gate on B_N"),
    (EXTRACTED.replace("X3 dn B_N tail", "X3 dn B_N other"), "share 0 channel nets"),
    (EXTRACTED.replace("X0 up A Y_N", "X0 up A STEER_B"), "already has a net STEER_B"),
    (EXTRACTED.replace("ipcalm_and2_1", "ipcalm_buf_1"), "no subcircuit"),
    (EXTRACTED.replace(".ends\n", ""), "no .ends"),
])
def test_unusable_netlist_fails(text, message):
    with pytest.raises(rbias.NetlistError, match=message):
        and2.steer_sensed(text)


# ----------------------------------------------------------------------------
# Delay picks
# ----------------------------------------------------------------------------

STEP = 1e-12
TIME = np.arange(0, 1.2e-9, STEP)


def edges(rise_at, fall_at):
    """A differential wave that rises through zero at rise_at and falls at
    fall_at, with 20 ps edges."""
    return np.interp(TIME, [0, rise_at - 10e-12, rise_at + 10e-12, fall_at - 10e-12, fall_at + 10e-12, 1.2e-9],
                     [-0.4, -0.4, 0.4, 0.4, -0.4, -0.4])


def chain_waves(a_delays, b_delays):
    waves = {}
    for chain, (rise, fall) in (("a", a_delays), ("b", b_delays)):
        waves[f"{chain}_diff2"] = edges(200e-12, 700e-12)
        waves[f"{chain}_diff3"] = edges(200e-12 + rise, 700e-12 + fall)
    return waves


@pytest.mark.parametrize("a_delays, b_delays, slowest", [
    ((60e-12, 50e-12), (80e-12, 70e-12), 80.0),
    ((80e-12, 70e-12), (60e-12, 50e-12), 80.0),
    ((50e-12, 90e-12), (60e-12, 70e-12), 90.0),
    ((60e-12, 70e-12), (50e-12, 90e-12), 90.0),
])
def test_delay_is_the_slowest_edge_of_either_chain(a_delays, b_delays, slowest):
    figures = and2.delay_figures(TIME, chain_waves(a_delays, b_delays), 100e-12, 400e-12)
    assert figures["delay_ps"] == pytest.approx(slowest, abs=0.01)
    assert figures["delay_a_rise_ps"] == pytest.approx(a_delays[0] * 1e12, abs=0.01)
    assert figures["delay_b_fall_ps"] == pytest.approx(b_delays[1] * 1e12, abs=0.01)


def test_chain_without_an_output_edge_fails():
    waves = chain_waves((60e-12, 50e-12), (80e-12, 70e-12))
    waves["b_diff3"] = np.full_like(TIME, -0.4)
    with pytest.raises((MeasureError, WaveError)):
        and2.delay_figures(TIME, waves, 100e-12, 400e-12)


# ----------------------------------------------------------------------------
# Steering chain
# ----------------------------------------------------------------------------

def chain_levels(swings):
    """Printed levels whose stages swing as given, {chain: [six swings]}."""
    found = {}
    for chain, values in swings.items():
        for stage, swing in enumerate(values, 1):
            found |= {f"y_v_0{chain}{stage}": 0.72, f"y_v_1{chain}{stage}": 0.72 + swing,
                      f"y_n_v_0{chain}{stage}": 0.72 + swing + 0.01, f"y_n_v_1{chain}{stage}": 0.72}
    return found


def test_stage_swing_is_the_lower_output_in_both_orders():
    found = chain_levels({"a": [0.33] * 6, "b": [0.33] * 6})
    assert and2.stage_swings(found)["a"][0] == pytest.approx(0.33)
    found["y_n_v_0a1"] = 0.72 + 0.32
    assert and2.stage_swings(found)["a"][0] == pytest.approx(0.32)


@pytest.mark.parametrize("chain", and2.INPUTS)
@pytest.mark.parametrize("last, holds", [(0.30, True), (0.2999, False)])
def test_sixth_stage_just_under_the_floor_fails(chain, last, holds):
    swings = {name: [0.33] * 6 for name in and2.INPUTS}
    swings[chain] = [0.33] * 5 + [last]
    assert and2.chain_holds(and2.stage_swings(chain_levels(swings))) is holds


@pytest.mark.parametrize("swings", [{"a": [0.33] * 6}, {"a": [0.33] * 6, "b": [0.33] * 5}])
def test_incomplete_chain_fails(swings):
    with pytest.raises(MeasureError, match="expected 6 stages"):
        and2.chain_holds(swings)


def test_missing_stage_level_fails():
    names = [name for name in and2.STEERING_NAMES if name != "y_n_v_1b6"]
    text = "\n".join(f"{name} = 0.7" for name in names)
    with pytest.raises(FigureError, match="y_n_v_1b6"):
        and2.parse_figures(text, and2.STEERING_NAMES)


def test_steering_report_names_every_stage():
    lines = and2.report_steering({"a": [0.31 + 0.001 * n for n in range(6)], "b": [0.32] * 6})
    assert lines[0] == "swing_a1_v = 0.31" and lines[5] == "swing_a6_v = 0.315" and len(lines) == 12


# ----------------------------------------------------------------------------
# Run output and data files
# ----------------------------------------------------------------------------

@pytest.fixture
def run_folder(tmp_path):
    shutil.copy(CASES / "and2_tran.txt", tmp_path / and2.WAVES)
    return tmp_path


def test_reads_a_run(run_folder):
    found, waves = and2.read_run((CASES / "and2_run.out").read_text(), run_folder)
    assert found["lower_bn_ua_11"] == 3.98292 and found["last_b_v_1"] == 0.395231
    assert list(waves) == ["time", *and2.WAVE_NAMES] and len(waves["time"]) == 21


def test_steering_of_a_run():
    found = and2.parse_figures((CASES / "and2_run.out").read_text(), and2.LEVEL_NAMES)
    figures = and2.static_figures(found)
    assert figures["steer_pct"] == pytest.approx(100 * 94.6636 / (94.6636 + 3.98292))
    assert figures["swing_v"] == pytest.approx(min(1.17978 - 0.805188, 1.18776 - 0.814433))


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(WaveError, match="not written"):
        and2.read_run((CASES / "and2_run.out").read_text(), tmp_path)


def test_data_file_of_other_columns_fails(run_folder):
    shutil.copy(CASES / "buf_tran.txt", run_folder / and2.WAVES)
    with pytest.raises(WaveError, match="columns"):
        and2.read_run((CASES / "and2_run.out").read_text(), run_folder)


def test_garbled_data_file_fails(run_folder):
    path = run_folder / and2.WAVES
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-01", "e-0?", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="not a number"):
        and2.read_run((CASES / "and2_run.out").read_text(), run_folder)


def test_output_missing_a_level_fails(run_folder):
    text = (CASES / "and2_run.out").read_text().replace("lower_b_ua_01 =", "lower_b_01 =")
    with pytest.raises(FigureError, match="lower_b_ua_01"):
        and2.read_run(text, run_folder)


def test_garbled_output_fails(run_folder):
    text = (CASES / "and2_run.out").read_text().replace("idd_ua_11 = 98.6465", "idd_ua_11 = 98.64#5")
    with pytest.raises(FigureError, match="garbled"):
        and2.read_run(text, run_folder)


# ----------------------------------------------------------------------------
# Report and command
# ----------------------------------------------------------------------------

def test_report_prints_the_ratio_lowest_then_highest():
    figures = and2.static_figures(levels(idd_ua_00=94.05, idd_ua_11=103.95))
    figures |= {"delay_ps": 80.0, "delay_a_rise_ps": 70.0, "delay_a_fall_ps": 60.0, "delay_b_rise_ps": 80.0,
                "delay_b_fall_ps": 75.0, "rate_gbps": 5.0, "rate_fail_gbps": 5.3}
    lines = and2.report(figures)
    assert [line for line in lines if line.startswith("itail_ratio ")] == ["itail_ratio = 0.95", "itail_ratio = 1.05"]
    names = [line.split(" = ")[0] for line in lines]
    assert names.count("itail_ratio") == 2
    assert all(names.count(name) == 1 for name in names if name != "itail_ratio")
    assert {"swing_v", "itail_ua", "steer_pct", "delay_ps", "rate_gbps"} <= set(names)


def test_command_without_signoff_variables_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert and2.main([]) == 2


@pytest.mark.parametrize("argv", [["steering"], ["steering", "a", "b", "c"]])
def test_steering_command_without_a_folder_fails(argv):
    assert and2.main(argv) == 2


def test_steering_command_with_a_missing_netlist_fails(tmp_path):
    assert and2.main(["steering", str(tmp_path), str(tmp_path / "missing.spice")]) == 1
