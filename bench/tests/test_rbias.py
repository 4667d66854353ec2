# ============================================================================
# test_rbias.py       replica bias bench, loop break and second methods
# ============================================================================

import cmath
import math
import re
import sys
import warnings
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import rbias
from figures import FigureError
from rbias import MeasureError, NetlistError
from runner import BenchError, run_deck

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "bench"
STEP_DECK = ROOT / "bench" / "rbias_step.sp"

TYPICAL = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 25", ".param vdd=1.2"]

# A second-order loop is only a model of this one, whose phase falls off past
# the crossing through several poles near 1 GHz. The measured overshoot must
# lie between those of second-order loops 5 degrees either side.
MARGIN_BAND_DEG = 5

# The amplifier's output sits near V(MIR) when its inputs are equal, because
# MN_A2 and MP_M2 are two copies of MN_A1 and MP_M1 but for MN_A1's longer
# gate. Moving it to VBN takes an input error of (VBN - V(MIR)) over the DC
# gain. The longer gate lifts REP by about 5 mV at the typical corner, which
# only shrinks that error, and the 25% covers the gain's change between the
# two points and the mirror node's own shift.
STATIC_ERROR_MARGIN = 1.25

# Kit rhigh model (resistors_mod.lib): width less 0.04 um, and a head
# resistance of 80e-6 Ohm m over the width at each end
RHIGH_WIDTH_LOSS = 0.04e-6
RHIGH_HEAD = 80e-6
RHIGH_KAPPA = 1.85
RHIGH_BEND = 0.18e-6
RHIGH_SHEET = 1360
DIVIDER_NETS = {"VDD", "VREF", "DIV", "VSS"}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def nets_of(copy, name):
    line = next(line for line in copy.splitlines() if line.split()[0].lower() == name.lower())
    return [net.upper() for net in line.split()[1:5]]


# ----------------------------------------------------------------------------
# Loop break
# ----------------------------------------------------------------------------

def test_m2_tails_move_to_the_loop_port():
    copy = rbias.open_loop((CASES / "rbias_tails_m2.cdl").read_text())
    assert copy.splitlines()[0] == ".subckt ipcalm_rbias_1_open VBN VDD VSS VBN_LOOP"
    assert copy.splitlines()[-1] == ".ends ipcalm_rbias_1_open"
    assert nets_of(copy, "MN_RU") == ["REP_TAIL", "VBN_LOOP", "REP_MID", "VSS"]
    assert nets_of(copy, "MN_RL") == ["REP_MID", "VBN_LOOP", "VSS", "VSS"]
    assert nets_of(copy, "MC0") == ["VSS", "VBN", "VSS", "VSS"]
    assert nets_of(copy, "MN_A2") == ["VBN", "VREF", "AMP_TAIL", "VSS"]


def test_single_finger_tails_in_mixed_case_move():
    copy = rbias.open_loop((CASES / "rbias_tails_fingers.spice").read_text())
    assert copy.splitlines()[0].split()[1:] == ["ipcalm_rbias_1_open", "vbn", "vdd", "vss", "VBN_LOOP"]
    for name in ("X3", "X4", "X5", "X6"):
        assert nets_of(copy, name)[1] == "VBN_LOOP", name
    for name in ("X8", "X9"):
        assert nets_of(copy, name)[1] == "VBN", name
    assert "w=2u l=0.5u" in next(line for line in copy.splitlines() if line.startswith("X3 "))
    assert sum(line.split()[0] == "Cw0" for line in copy.splitlines()) == 1


def test_gate_load_copies_the_tails_with_their_gates_on_vbn():
    copy = rbias.gate_load((CASES / "rbias_tails_m2.cdl").read_text())
    assert copy.splitlines()[0] == ".subckt ipcalm_rbias_1_gates VBN LOAD_TAIL LOAD_MID VSS"
    assert nets_of(copy, "MN_RU") == ["LOAD_TAIL", "VBN", "LOAD_MID", "VSS"]
    assert nets_of(copy, "MN_RL") == ["LOAD_MID", "VBN", "VSS", "VSS"]
    assert len(copy.splitlines()) == 4


def test_gate_load_counts_single_fingers():
    copy = rbias.gate_load((CASES / "rbias_tails_fingers.spice").read_text())
    assert [line.split()[0] for line in copy.splitlines()[1:-1]] == ["X3", "X4", "X5", "X6"]


def test_gate_load_of_three_fingers_fails():
    with pytest.raises(rbias.NetlistError, match="3 tail fingers copied"):
        rbias.gate_load((CASES / "rbias_tails_three.spice").read_text())


@pytest.mark.parametrize("case, message", [
    ("rbias_tails_three.spice", "3 fingers"),
    ("rbias_tail_gate_nb.spice", "3 fingers"),
    ("rbias_garbled.spice", "drain, gate, source and bulk"),
])
def test_broken_tails_fail(case, message):
    with pytest.raises(NetlistError, match=message):
        rbias.open_loop((CASES / case).read_text())


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    ("garbage\n+ more garbage\n", "no subcircuit"),
    ("+ w=2u\n", "continuation"),
    (".subckt ipcalm_rbias_1 VBN VDD VSS\nX1 REP_MID VBN VSS VSS sg13_lv_nmos m=4\n", "no .ends"),
    (".subckt ipcalm_rbias_1 VBN VDD VSS\nX1 REP_MID VBN VSS VSS sg13_lv_nmos m=two\n.ends\n", "not a number"),
    (".subckt ipcalm_rbias_1 VBN VDD VSS\nX1 REP_MID VBN VSS VSS sg13_lv_nmos m=1.5\n.ends\n", "whole count"),
    (".subckt ipcalm_rbias_1 VBN VDD VSS\nX1 REP_MID VBN VBN_LOOP VSS sg13_lv_nmos m=4\n.ends\n", "already has"),
    (".subckt ipcalm_rbias_10 VBN VDD VSS\nX1 REP_MID VBN VSS VSS sg13_lv_nmos m=4\n.ends\n", "no subcircuit"),
])
def test_unusable_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        rbias.open_loop(text)


def test_five_fingers_fail():
    text = (CASES / "rbias_tails_m2.cdl").read_text().replace("MN_RL REP_MID  VBN  VSS      VSS sg13_lv_nmos m=2",
                                                              "MN_RL REP_MID  VBN  VSS      VSS sg13_lv_nmos m=3")
    with pytest.raises(NetlistError, match="5 fingers"):
        rbias.open_loop(text)


def ends_of(copy, name):
    return nets_of(copy, name)[:3]


def test_sensed_copy_moves_the_upper_load_supply_only():
    copy = rbias.replica_sensed((CASES / "rbias_tails_fingers.spice").read_text())
    assert copy.splitlines()[0].split()[1:] == ["ipcalm_rbias_1_sensed", "vbn", "vdd", "vss", "REP_SUPPLY"]
    assert ends_of(copy, "X0") == ["REP_SUPPLY", "REP_LOAD", "VDD"]
    assert ends_of(copy, "X1") == ["REP", "REP_LOAD", "VDD"]
    assert nets_of(copy, "X3")[1] == "VBN"


def test_sensed_copy_of_the_schematic_keeps_the_bulk_on_vdd():
    copy = rbias.replica_sensed((CASES / "rbias_tails_m2.cdl").read_text())
    assert ends_of(copy, "XR_R1") == ["REP_SUPPLY", "REP_LOAD", "VDD"]
    assert ends_of(copy, "XR_R2") == ["REP_LOAD", "REP", "VDD"]


def test_sensed_copy_follows_a_load_drawn_in_legs():
    copy = rbias.replica_sensed((CASES / "rbias_load_legs.spice").read_text())
    assert ends_of(copy, "X0") == ["REP_SUPPLY", "NET_4_1", "VDD"]
    assert ends_of(copy, "X10") == ["NET_4_1", "REP_LOAD", "VDD"]
    assert ends_of(copy, "X1") == ["REP_LOAD", "NET_6_2", "VDD"]
    assert ends_of(copy, "X11") == ["REP", "NET_6_2", "VDD"]


def test_sensed_copy_follows_an_unnamed_joint_of_the_loads():
    copy = rbias.replica_sensed((CASES / "rbias_load_unnamed.spice").read_text())
    assert ends_of(copy, "X2") == ["REP_SUPPLY", "NET_15_69_5_5", "VDD"]
    assert ends_of(copy, "X20") == ["NET_15_69_5_5", "REP", "VDD"]


def test_sensed_copy_of_pmos_loads_moves_the_upper_source():
    copy = rbias.replica_sensed((CASES / "rbias_pmos_loads.spice").read_text())
    assert nets_of(copy, "X0") == ["REP_LOAD", "VSS", "REP_SUPPLY", "VDD"]
    assert nets_of(copy, "X1") == ["REP", "VSS", "REP_LOAD", "VDD"]


@pytest.mark.parametrize("case, message", [
    ("rbias_load_missing.spice", "0 rppd paths"),
    ("rbias_load_twice.spice", "0 rppd paths"),
    ("rbias_load_single.spice", "0 rppd paths"),
    ("rbias_load_parallel.spice", "2 rppd paths"),
    ("rbias_load_garbled.spice", "two ends and a bulk"),
])
def test_broken_loads_fail(case, message):
    with pytest.raises(NetlistError, match=message):
        rbias.replica_sensed((CASES / case).read_text())


def test_open_loop_leaves_the_loads_alone():
    copy = rbias.open_loop((CASES / "rbias_load_legs.spice").read_text())
    assert ends_of(copy, "X0") == ["VDD", "NET_4_1", "VDD"]
    assert ends_of(copy, "X11") == ["REP", "NET_6_2", "VDD"]


def test_schematic_mos_lines_become_subcircuit_calls():
    text = rbias.simulable((CASES / "rbias_tails_m2.cdl").read_text() + "XR_D1 VDD VREF VDD rhigh w=0.5u l=6u\n")
    assert re.search(r"(?m)^XMN_RU REP_TAIL VBN", text)
    assert re.search(r"(?m)^XR_D1 VDD VREF", text)
    assert not re.search(r"(?m)^M", text)


# ----------------------------------------------------------------------------
# Phase margin on synthetic loops
# ----------------------------------------------------------------------------

def sweep(points_per_decade=20, start=1.0, stop=1e11):
    count = int(round(math.log10(stop / start) * points_per_decade))
    return [start * 10 ** (index / points_per_decade) for index in range(count + 1)]


def two_pole(gain, first, second):
    return lambda frequency: gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_two_pole_loop_matches_closed_form():
    loop = two_pole(50, 5e6, 6e8)
    frequency = sweep()
    margin, crossing = rbias.phase_margin(frequency, [loop(point) for point in frequency])

    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(cmath.phase(loop(low)))
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(low, rel=0.02)


def test_phase_is_unwrapped_past_minus_180():
    loop = lambda frequency: 50 / (1 + 1j * frequency / 1e6) / (1 + 1j * frequency / 2e7) ** 3
    frequency = sweep()
    margin, _ = rbias.phase_margin(frequency, [loop(point) for point in frequency])
    assert -90 < margin < 0


def test_first_crossing_is_taken():
    frequency = [1e3, 1e4, 1e5, 1e6, 1e7]
    gain = [10, 2, 0.5, 2, 0.5]
    margin, crossing = rbias.phase_margin(frequency, [complex(value, 0) for value in gain])
    assert 1e4 < crossing < 1e5 and margin == pytest.approx(180)


@pytest.mark.parametrize("last, crosses", [(0.9999, True), (1.0, True), (1.0001, False)])
def test_crossing_just_past_unity(last, crosses):
    frequency = [1e3, 1e4, 1e5]
    gain = [complex(value, 0) for value in (10, 5, last)]
    if crosses:
        assert rbias.phase_margin(frequency, gain)[1] == pytest.approx(1e5, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="stays above unity"):
            rbias.phase_margin(frequency, gain)


@pytest.mark.parametrize("start", [1.0, 0.5])
def test_loop_below_unity_at_the_start_fails(start):
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        rbias.phase_margin([1e3, 1e4], [complex(start, 0), complex(0.1, 0)])


@pytest.mark.parametrize("degrees, right", [(89.9, True), (-89.9, True), (90.1, False), (-90.1, False), (180, False)])
def test_sense_just_past_quadrature(degrees, right):
    first = cmath.rect(10, math.radians(degrees))
    gain = [first, first / 100]
    if right:
        rbias.phase_margin([1e3, 1e4], gain)
    else:
        with pytest.raises(MeasureError, match="wrong sense"):
            rbias.phase_margin([1e3, 1e4], gain)


@pytest.mark.parametrize("frequency, gain", [
    ([1e3], [10]),
    ([1e3, 1e4], [10]),
    ([1e4, 1e3], [10, 0.1]),
    ([0, 1e3], [10, 0.1]),
])
def test_unusable_sweep_fails(frequency, gain):
    with pytest.raises(MeasureError):
        rbias.phase_margin(frequency, [complex(value, 0) for value in gain])


# ----------------------------------------------------------------------------
# Start-up on synthetic waveforms
# ----------------------------------------------------------------------------

def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def test_exponential_settles_at_closed_form():
    tau = 100e-9
    time = grid(2e-6, 1e-9)
    value = [0.55 * (1 - math.exp(-point / tau)) for point in time]
    assert rbias.settling_time(time, value, 0.55) == pytest.approx(tau * math.log(100), abs=1e-9)


def test_last_exit_counts_after_ringing():
    time = grid(1e-6, 1e-9)
    value = [0.55 * (1 - math.exp(-point / 50e-9) * math.cos(2 * math.pi * point / 100e-9)) for point in time]
    settle = rbias.settling_time(time, value, 0.55)
    later = [abs(point - 0.55) for point, moment in zip(value, time) if moment > settle]
    assert max(later) <= 0.0055
    assert 200e-9 < settle < 240e-9


@pytest.mark.parametrize("end_pct, settles", [(0.999, True), (-0.999, True), (1.001, False), (-1.001, False)])
def test_end_just_past_the_band(end_pct, settles):
    time = [0, 1e-9, 2e-9, 3e-9]
    value = [0, 0.3, 0.55, 0.55 * (1 + end_pct / 100)]
    if settles:
        assert rbias.settling_time(time, value, 0.55) == pytest.approx(1e-9 + (0.25 - 0.0055) / 0.25 * 1e-9)
    else:
        with pytest.raises(MeasureError, match="never settles"):
            rbias.settling_time(time, value, 0.55)


def test_value_inside_band_throughout_settles_at_once():
    assert rbias.settling_time([0, 1e-9], [0.55, 0.551], 0.55) == 0


@pytest.mark.parametrize("time, value, final", [
    ([0], [0.55], 0.55),
    ([0, 1e-9], [0.55], 0.55),
    ([1e-9, 0], [0.55, 0.55], 0.55),
    ([0, 1e-9], [0, 0], 0.0),
])
def test_unusable_waveform_fails(time, value, final):
    with pytest.raises(MeasureError):
        rbias.settling_time(time, value, final)


# ----------------------------------------------------------------------------
# ngspice output and data files
# ----------------------------------------------------------------------------

OUTPUT = """
No. of Data Rows : 1
vdd_v = 1.200000e+00
vbn_v = 5.550578e-01
vref_v = 7.999995e-01
rep_v = 7.935876e-01
mir_v = 6.190892e-01
swing_v = 4.064124e-01
swing_error_pct = 1.603100e+00
idd_ua = 8.704228e+01
vbn_open_v = 5.550578e-01
cell_swing_v = 4.286831e-01
"""


def write_data(folder, ac_rows, tran_rows):
    (folder / "rbias_ac.txt").write_text("frequency loop_gain loop_gain amp_gain amp_gain\n" + ac_rows)
    (folder / "rbias_tran.txt").write_text("time v(vbn)\n" + tran_rows)


def test_operating_point_only_without_rail_load(tmp_path):
    figures = rbias.measure(OUTPUT, tmp_path, loop=False)
    assert figures["swing_error_pct"] == 1.6031 and "phase_margin_deg" not in figures


def test_reads_loop_figures(tmp_path):
    write_data(tmp_path, "1 51 0 9.2 0\n1e8 2 -1 0.4 0\n1e9 0.5 -0.8 0.1 0\n",
               "0 0\n1e-8 0.5\n2e-8 0.555\n3e-8 0.555\n")
    figures = rbias.measure(OUTPUT, tmp_path, loop=True)
    assert figures["loop_gain_dc"] == 51 and figures["amp_gain_dc"] == 9.2
    assert 1e2 < figures["unity_gain_mhz"] < 1e3 and 0 < figures["phase_margin_deg"] < 180
    assert 10 < figures["startup_ns"] < 20


@pytest.mark.parametrize("output", [
    OUTPUT.replace("idd_ua =", "idd ="),
    OUTPUT.replace("swing_v = 4.064124e-01", "swing_v = 4.064124e-01V"),
    OUTPUT.replace("vbn_v = 5.550578e-01", "vbn_v = nan"),
    "",
])
def test_missing_or_garbled_output_fails(tmp_path, output):
    with pytest.raises(FigureError):
        rbias.measure(output, tmp_path, loop=False)


@pytest.mark.parametrize("ac_rows, tran_rows", [
    (None, "0 0\n1e-8 0.555\n"),
    ("1 51 0 9.2 0\n1e9 0.5 -0.8 0.1 0\n", None),
    ("1 51 0 9.2\n1e9 0.5 -0.8 0.1 0\n", "0 0\n1e-8 0.555\n"),
    ("1 51 0 9.2 0\n1e9 0.5 -0.8 x 0\n", "0 0\n1e-8 0.555\n"),
    ("1 51 0 9.2 0\n", "0 0\n1e-8 0.555\n"),
    ("1 51 0 9.2 0\n1e9 0.5 -0.8 0.1 0\n", "0 0\n1e-8 inf\n"),
])
def test_missing_or_garbled_data_fails(tmp_path, ac_rows, tran_rows):
    write_data(tmp_path, ac_rows or "", tran_rows or "")
    for name, rows in (("rbias_ac.txt", ac_rows), ("rbias_tran.txt", tran_rows)):
        if rows is None:
            (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        rbias.measure(OUTPUT, tmp_path, loop=True)


def test_command_fails_without_its_variables(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert rbias.main() == 2


def test_command_fails_on_a_broken_netlist(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("\n".join(TYPICAL) + "\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", CASES / "rbias_tails_three.spice"), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    assert rbias.main() == 1


def test_command_fails_on_an_ngspice_error(tmp_path, monkeypatch, capsys):
    # The CDL's M lines name subcircuits, which ngspice refuses as models.
    (tmp_path / "header.spice").write_text("\n".join(TYPICAL) + "\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", ROOT / "cdl" / "ipcalm_rbias_1.cdl"), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    assert rbias.main() == 1
    assert "ngspice failed" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Second methods on the cell
# ----------------------------------------------------------------------------

# The second methods run on build/extracted/ipcalm_rbias_1.spice once it
# exists and on the schematic until then. rbias.cell_netlist warns of the
# schematic, and every assertion message names the netlist.
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return rbias.cell_netlist(tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module")
def typical(netlist, tmp_path_factory):
    try:
        return rbias.run(netlist[0], TYPICAL, tmp_path_factory.mktemp("rbias_typ"), "20f")
    except (BenchError, FigureError, MeasureError, NetlistError) as error:
        pytest.fail(f"{netlist[1]}: {error}")


def second_order_margin(zeta):
    """Phase margin (deg) of a two-pole loop whose closed loop has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def second_order_overshoot(margin_deg):
    """Step overshoot (%) of the closed loop of a two-pole loop gain with this
    phase margin."""
    if margin_deg >= second_order_margin(1.0):
        return 0.0
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if second_order_margin(middle) < margin_deg else (low, middle)
    return 100 * math.exp(-math.pi * low / math.sqrt(1 - low ** 2))


def overshoot_band(margin_deg):
    return (second_order_overshoot(margin_deg + MARGIN_BAND_DEG), second_order_overshoot(margin_deg - MARGIN_BAND_DEG))


def step_overshoot(time, value, start):
    """Overshoot (%) of a response that must fall after a rising step at
    start and settle by the end."""
    before = [point for point, moment in zip(value, time) if moment < start]
    after = [point for point, moment in zip(value, time) if moment >= start]
    if not before or len(after) < 10:
        raise MeasureError("the response has no samples on both sides of the step")
    change = after[-1] - before[-1]
    if change >= 0:
        raise MeasureError(f"the response moves by {change * 1e3:.3g} mV with the step: the loop has the wrong sense")
    tail = after[-len(after) // 5:]
    if max(tail) - min(tail) > 0.01 * abs(change):
        raise MeasureError("the response has not settled by the end of the run")
    return (after[-1] - min(after)) / abs(change) * 100


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_second_order_overshoot_matches_closed_form(zeta):
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert second_order_overshoot(second_order_margin(zeta)) == pytest.approx(expected, rel=1e-6)


def test_critically_damped_loop_has_no_overshoot():
    assert second_order_overshoot(second_order_margin(1.0)) == 0
    assert second_order_overshoot(second_order_margin(0.99)) > 0


def test_step_of_the_wrong_sense_fails():
    time = grid(20e-9, 0.1e-9)
    value = [0.555 + (0.005 * (1 - math.exp(-(point - 1e-9) / 1e-9)) if point >= 1e-9 else 0) for point in time]
    with pytest.raises(MeasureError, match="wrong sense"):
        step_overshoot(time, value, 1e-9)


def test_step_that_runs_away_fails():
    time = grid(20e-9, 0.1e-9)
    value = [0.555 - (0.001 * math.exp((point - 1e-9) / 3e-9) if point >= 1e-9 else 0) for point in time]
    with pytest.raises(MeasureError, match="not settled"):
        step_overshoot(time, value, 1e-9)


def step_param(name):
    match = re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)", STEP_DECK.read_text())
    assert match, f"{STEP_DECK.name} has no .param {name}"
    return spice_number(match[1])


def test_phase_margin_agrees_with_step_overshoot(netlist, typical, tmp_path):
    path, kind = netlist
    copy = tmp_path / "ipcalm_rbias_1_open.spice"
    copy.write_text(rbias.open_loop(path.read_text()))
    try:
        run_deck(STEP_DECK, [*TYPICAL, f'.include "{copy}"', ".param crail=20f"], path, tmp_path)
        time, vbn = rbias.read_columns(tmp_path / "rbias_step.txt", 2)
    except (BenchError, MeasureError) as error:
        pytest.fail(f"{kind}: {error}")

    step_at, step_v = step_param("step_at"), step_param("step_v")
    overshoot = step_overshoot(time, vbn, step_at)
    margin = typical["phase_margin_deg"]
    low, high = overshoot_band(margin)
    assert low <= overshoot <= high, (kind, margin, overshoot, low, high)

    # Half the phase margin must not pass with the same step.
    low, high = overshoot_band(margin / 2)
    assert not low <= overshoot <= high, (kind, margin / 2, overshoot, low, high)

    gain = typical["loop_gain_dc"]
    change = vbn[-1] - vbn[0]
    assert change == pytest.approx(-step_v * gain / (1 + gain), rel=0.02), (kind, change, gain)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def rhigh_ohms(params):
    """Resistance of one rhigh device by the kit's model: body over the
    effective width plus a head at each end."""
    width, length = spice_number(params["w"]), spice_number(params["l"])
    bends = spice_number(params.get("b", "0"))
    effective = width - RHIGH_WIDTH_LOSS
    body = (bends + 1) * length + (2 / RHIGH_KAPPA * effective + RHIGH_BEND) * bends
    return (RHIGH_SHEET * body / effective + 2 * RHIGH_HEAD / width) / spice_number(params.get("m", "1"))


def divider(text):
    """Resistance of each rhigh leg between named nets, by its two nets.
    Pieces in series through an unnamed net, as an extraction may give
    them, are joined."""
    pieces = []
    for line in rbias.spice_lines(text):
        tokens = line.split()
        if len(tokens) > 4 and tokens[4].lower() == "rhigh":
            params = dict(token.lower().split("=", 1) for token in tokens[5:] if "=" in token)
            pieces.append((tokens[1].upper(), tokens[2].upper(), rhigh_ohms(params)))

    while True:
        counts = Counter(net for piece in pieces for net in piece[:2])
        inner = next((net for net, count in counts.items() if count == 2 and net not in DIVIDER_NETS), None)
        if inner is None:
            break
        joined = [piece for piece in pieces if inner in piece[:2]]
        ends = [piece[1] if piece[0] == inner else piece[0] for piece in joined]
        pieces = [piece for piece in pieces if inner not in piece[:2]] + [(*ends, joined[0][2] + joined[1][2])]

    legs = {}
    for first, second, ohms in pieces:
        pair = frozenset((first, second))
        assert pair not in legs, f"two rhigh legs between {first} and {second}"
        legs[pair] = ohms
    return legs


def test_divider_joins_series_pieces():
    text = ("X0 VDD net_1 VDD rhigh w=0.5u l=3u\nX1 net_1 VREF VDD rhigh w=0.5u l=3u\n"
            "X2 VREF DIV VDD rhigh w=0.5u l=6u\nX3 DIV VSS VDD rhigh w=0.5u l=6u\n")
    legs = divider(text)
    whole = legs[frozenset(("VREF", "DIV"))]
    assert legs[frozenset(("VDD", "VREF"))] == pytest.approx(whole + 2 * RHIGH_HEAD / 0.5e-6)
    assert legs[frozenset(("DIV", "VSS"))] == whole


def test_swing_matches_divider_within_static_error(netlist, typical):
    path, kind = netlist
    legs = divider(path.read_text())
    # DIV carries no label in the layout, so an extraction names it afresh and
    # the two lower legs come back joined
    upper = legs.get(frozenset(("VDD", "VREF")))
    if frozenset(("VREF", "VSS")) in legs:
        lower = legs[frozenset(("VREF", "VSS"))]
    else:
        pair = [legs.get(frozenset(nets)) for nets in (("VREF", "DIV"), ("DIV", "VSS"))]
        lower = None if None in pair else sum(pair)
    assert upper and lower, (kind, legs)

    vdd = typical["vdd_v"]
    vref = vdd * lower / (upper + lower)
    assert typical["vref_v"] == pytest.approx(vref, rel=1e-3), kind
    assert vdd - vref == pytest.approx(vdd / 3, rel=0.01), kind

    offset = typical["vbn_v"] - typical["mir_v"]
    static_error = abs(offset) / typical["amp_gain_dc"]
    error = typical["swing_v"] - (vdd - vref)
    assert abs(error) <= STATIC_ERROR_MARGIN * static_error, (kind, error, static_error)
    assert math.copysign(1, error) == -math.copysign(1, offset), (kind, error, offset)
    assert STATIC_ERROR_MARGIN * static_error < 0.05 * vdd / 3, (kind, static_error)


# ----------------------------------------------------------------------------
# Resistor bulks
# ----------------------------------------------------------------------------

def resistor_bulks(text):
    """The bulk net of every rhigh and rppd line, upper case."""
    bulks = []
    for line in rbias.spice_lines(text):
        tokens = line.split()
        if len(tokens) > 4 and tokens[4].lower() in ("rhigh", "rppd"):
            bulks.append(tokens[3].upper())
    if not bulks:
        raise rbias.NetlistError("no rhigh or rppd line")
    return bulks


def test_resistor_bulks_read_from_lines():
    text = ("X0 A B VDD rhigh w=0.5u l=2u\nX1 B C vss rhigh w=0.5u l=2u\nX2 A C VSS sg13_lv_nmos w=1u l=1u\n"
            "X3 C D vdd RPPD w=0.5u l=8u\n")
    assert resistor_bulks(text) == ["VDD", "VSS", "VDD"]


def test_netlist_without_resistors_fails():
    with pytest.raises(rbias.NetlistError, match="no rhigh or rppd"):
        resistor_bulks("X2 A C VSS VSS sg13_lv_nmos w=1u l=1u\n")


# Every resistor of the cell stands in the NWell band, so LVS, which compares
# a resistor by its ends only, can't tell a bulk on the substrate from one on
# the well; the extraction can.
def test_every_resistor_sits_on_the_nwell(netlist):
    path, kind = netlist
    bulks = resistor_bulks(path.read_text())
    assert set(bulks) == {"VDD"}, (kind, bulks)


# ----------------------------------------------------------------------------
# Netlist choice
# ----------------------------------------------------------------------------

def test_schematic_stands_in_with_a_warning(monkeypatch, tmp_path):
    monkeypatch.setattr(rbias, "EXTRACTED", tmp_path / "missing.spice")
    with pytest.warns(UserWarning, match="missing.spice does not exist"):
        path, kind = rbias.cell_netlist(tmp_path)
    assert kind == "schematic" and path.parent == tmp_path and ".SUBCKT" in path.read_text().upper()


def test_extracted_netlist_needs_no_warning(monkeypatch, tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* stand-in\n")
    monkeypatch.setattr(rbias, "EXTRACTED", extracted)
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert rbias.cell_netlist(tmp_path / "unused") == (extracted, "extracted")
