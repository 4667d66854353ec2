# ============================================================================
# test_paths.py       whole-path check and its second method
# ============================================================================

import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from char import config, liberty, paths
from char.paths import PathError, Result

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "char"
TYP_LIB = ROOT / "lib" / "ipcalm_typ_1p20V_25C.lib"
SAVED = ["v(a)", "v(a_n)", "v(y)", "v(y_n)"]
LEVELS = (0.9, 1.17)
FO1 = paths.chain_route(paths.CHAINS[0])
FO3 = paths.chain_route(paths.CHAINS[1])
AND2_A = paths.chain_route(paths.CHAINS[2])
AND2_B = paths.chain_route(paths.CHAINS[3])
AND2_PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VBN", "VDD", "VSS"]

# agreement of OpenSTA with the sum of table values
SUM_PCT = 1.0


def result(sta_max, sta_min=100.0, route="buf6_fo1", edge="rise"):
    return Result(route, "typ_1p20V_25C", edge, ngspice_ps=100.0, sta_max_ps=sta_max, sta_min_ps=sta_min)


# ----------------------------------------------------------------------------
# Limit and worst path
# ----------------------------------------------------------------------------

def test_a_path_just_past_the_limit_fails():
    assert result(105.01).miss
    assert result(100.0, sta_min=94.99).miss


def test_a_path_just_inside_the_limit_passes():
    assert not result(104.99).miss
    assert not result(100.0, sta_min=95.01).miss


def test_worst_path_is_found_in_both_orders():
    small, large = result(103.0, edge="rise"), result(100.0, sta_min=93.0, edge="fall")
    assert paths.worst([large, small]) is large
    assert paths.worst([small, large]) is large


def test_no_path_has_no_worst():
    with pytest.raises(PathError, match="no path"):
        paths.worst([])


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def listed():
    return paths.known_misses((CASES / "paths_pending.txt").read_text())


def test_pending_rows_list_the_misses_by_path():
    assert sorted(listed()) == ["buf6_fo1_rise_typ_1p20V_25C", "buf6_fo3_fall_slow_1p08V_125C"]


def test_a_row_listed_twice_fails():
    with pytest.raises(PathError, match="listed twice"):
        paths.known_misses((CASES / "paths_pending_twice.txt").read_text())


def names():
    return {f"{route}_{edge}_{corner}" for route in ("buf6_fo1", "buf6_fo3") for edge in ("rise", "fall")
            for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}


def test_a_listed_miss_is_reported_and_passes():
    lines, failures = paths.judge([result(114.0)], {"buf6_fo1_rise_typ_1p20V_25C": ""}, names())
    assert failures == []
    assert "miss, listed" in lines[-1]


def test_a_new_miss_fails():
    lines, failures = paths.judge([result(105.01, edge="fall")], listed(), names() - {"buf6_fo3_fall_slow_1p08V_125C"})
    assert len(failures) == 2 and "not listed" in failures[0] and "no path of the check" in failures[1]
    assert "MISS" in lines[2]


def test_a_listed_path_that_passes_fails():
    _, failures = paths.judge([result(104.99)], {"buf6_fo1_rise_typ_1p20V_25C": ""}, names())
    assert failures and "listed as a miss" in failures[0]


# ----------------------------------------------------------------------------
# OpenSTA reports
# ----------------------------------------------------------------------------

def test_report_gives_four_arrivals_and_end_edges():
    found = paths.parse_report((CASES / "paths_sta_good.txt").read_text(), FO1)
    assert found[("rise", "max")] == (pytest.approx(0.185398), "rise")
    assert found[("rise", "min")] == (pytest.approx(0.183835), "rise")
    assert found[("fall", "max")][1] == "fall"


@pytest.mark.parametrize("case, message", [
    ("paths_sta_garbled.txt", "runs through"),
    ("paths_sta_arrival.txt", "is not the time"),
    ("paths_sta_no_paths.txt", "no paths found"),
    ("paths_sta_truncated.txt", "no fall min path"),
])
def test_garbled_report_fails(case, message):
    with pytest.raises(PathError, match=message):
        paths.parse_report((CASES / case).read_text(), FO1)


def test_report_of_another_path_fails():
    other = paths.Route("other", FO1.verilog, FO1.start, FO1.end, FO1.through[:-1] + ("u7/Y",))
    with pytest.raises(PathError, match="runs through"):
        paths.parse_report((CASES / "paths_sta_good.txt").read_text(), other)


def test_report_of_an_and2_chain_holds_its_side_pins():
    found = paths.parse_report((CASES / "paths_sta_and2a6_fo1.txt").read_text(), AND2_A)
    assert found[("rise", "max")] == (pytest.approx(0.533994), "rise")
    assert found[("fall", "min")] == (pytest.approx(0.483999), "fall")


def test_held_pin_that_still_times_the_path_fails():
    text = (CASES / "paths_sta_and2a6_fo1.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("u3 B "))
    with pytest.raises(PathError, match=r"held pins \['u3/B'\]"):
        paths.parse_report(text, AND2_A)


def test_report_without_disabled_edges_fails():
    text = (CASES / "paths_sta_and2a6_fo1.txt").read_text().replace(paths.DISABLED_MARKER, "")
    with pytest.raises(PathError, match="no disabled edges"):
        paths.parse_report(text, AND2_A)


def test_report_through_the_other_input_fails():
    other = paths.Route("other", AND2_A.verilog, AND2_A.start, AND2_A.end,
                        tuple(pin.replace("/A", "/B") for pin in AND2_A.through))
    with pytest.raises(PathError, match="runs through"):
        paths.parse_report((CASES / "paths_sta_and2a6_fo1.txt").read_text(), other)


def test_missing_liberty_file_fails(tmp_path):
    corners, library = config.load()
    with pytest.raises(PathError, match="missing Liberty files"):
        paths.check([FO1], corners, library, tmp_path, 1, lib_folder=tmp_path)


def test_missing_pending_list_fails(tmp_path):
    corners, library = config.load()
    with pytest.raises(PathError, match="is missing"):
        paths.check([FO1], corners, library, tmp_path, 1, pending=tmp_path / "pending")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathError, match="sta.*not on PATH"):
        paths.run_sta("exit\n", tmp_path)


# ----------------------------------------------------------------------------
# ngspice measurement
# ----------------------------------------------------------------------------

def run_folder(tmp_path, rise, fall=None):
    shutil.copy(CASES / rise, tmp_path / "rise.txt")
    if fall:
        shutil.copy(CASES / fall, tmp_path / "fall.txt")
    return tmp_path


def test_delay_is_taken_at_half_of_each_pins_swing():
    data = paths.waves.read_wrdata(CASES / "paths_rise.txt", SAVED)
    delay, edge, swing = paths.measure(data, FO1, LEVELS, "rise")
    assert edge == "rise" and swing == pytest.approx(0.404)
    assert delay == pytest.approx(100e-12, abs=1e-15)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(PathError, match="fall.txt was not written"):
        paths.measure_run(run_folder(tmp_path, "paths_rise.txt"), FO1, LEVELS, SAVED)


def test_input_that_never_crosses_fails(tmp_path):
    with pytest.raises(PathError, match="no rise through"):
        paths.measure_run(run_folder(tmp_path, "paths_input_stuck.txt", "paths_rise.txt"), FO1, LEVELS, SAVED)


def test_output_that_never_switches_fails(tmp_path):
    with pytest.raises(PathError, match="y does not switch"):
        paths.measure_run(run_folder(tmp_path, "paths_output_flat.txt", "paths_rise.txt"), FO1, LEVELS, SAVED)


# ----------------------------------------------------------------------------
# Netlists and decks
# ----------------------------------------------------------------------------

def setup(held=LEVELS):
    _, library = config.load()
    buffer = next(cell for cell in library if cell.name == "ipcalm_buf_1")
    return paths.Setup(vdd=1.2, levels=LEVELS, fixture=buffer.fixture, bias=("VBN",),
                       netlists={"ipcalm_buf_1": Path("buf.spice"), "ipcalm_and2_1": Path("and2.spice"),
                                 "ipcalm_rbias_1": Path("rbias.spice")},
                       ports={"ipcalm_buf_1": ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"],
                              "ipcalm_and2_1": AND2_PORTS},
                       pairs={cell: paths.logic.LOGIC[cell].pairs for cell in ("ipcalm_buf_1", "ipcalm_and2_1")},
                       held=held)


@pytest.mark.parametrize("route, fanout, count", [(FO1, 1, 8), (FO3, 3, 32)])
def test_every_stage_drives_its_fanout_and_nothing_else(route, fanout, count):
    netlist = paths.parse_verilog(route.verilog)
    assert len(netlist.instances) == count
    text, _ = paths.deck(route, netlist, setup())
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert not any(line.startswith("c") for line in text.lower().splitlines())
    for net in ("n1", "n3", "n5", "y"):
        readers = [line[0] for line in instances if line[1] == net]
        drivers = [line[0] for line in instances if line[3] == net]
        assert len(readers) == fanout and len(drivers) == 1, (net, readers, drivers)


def test_deck_drives_the_pair_by_opposite_ramps():
    text, saved = paths.deck(FO1, paths.parse_verilog(FO1.verilog), setup())
    assert "alter @va[pwl] = [ 0 0.9 5e-11 0.9 1.5e-10 1.17 1 1.17 ]" in text
    assert "alter @va_n[pwl] = [ 0 1.17 5e-11 1.17 1.5e-10 0.9 1 0.9 ]" in text
    assert "Xbias VBN VDD_REPLICA VSS ipcalm_rbias_1" in text
    assert saved == SAVED


def test_input_that_is_neither_driven_nor_bias_fails():
    verilog = FO1.verilog.replace("input a, a_n, vbn;", "input a, a_n, vbn, b;").replace("(a, a_n,", "(a, a_n, b,")
    with pytest.raises(PathError, match="neither the driven pair"):
        paths.deck(FO1, paths.parse_verilog(verilog), setup())


@pytest.mark.parametrize("route, held", [(AND2_A, ("B", "B_N")), (AND2_B, ("A", "A_N"))])
def test_held_pair_sits_at_each_input_level(route, held):
    netlist = paths.parse_verilog(route.verilog)
    assert len(netlist.instances) == 8
    text, _ = paths.deck(route, netlist, setup(held=(0.9, 1.17)))
    assert "vheld_1 held_1 0 1.17" in text and "vheld_0 held_0 0 0.9" in text
    instances = [line.split() for line in text.splitlines() if line.startswith("X") and "ipcalm_and2_1" in line]
    true_pin, complement = (AND2_PORTS.index(pin) + 1 for pin in held)
    assert len(instances) == 8
    assert all(line[true_pin] == "held_1" and line[complement] == "held_0" for line in instances)


@pytest.mark.parametrize("change, message", [
    ((".B(1'b1), ", ""), "left open"),
    (("u3 (.A(n2), .A_N(n2_n), .B(1'b1)", "u3 (.A(n2), .A_N(n2_n), .B()"), "left open"),
    (("u3 (.A(n2), .A_N(n2_n), .B(1'b1), .B_N(1'b0)", "u3 (.A(n2), .A_N(n2_n), .B(1'b1), .B_N(1'b1)"),
     "not on opposite constants"),
    (("u3 (.A(n2), .A_N(n2_n), .B(1'b1), .B_N(1'b0)", "u3 (.A(n2), .A_N(n2_n), .B(1'b1), .B_N(n1_n)"),
     "not on opposite constants"),
    ((".Y(), .Y_N()", ".Y(1'b0), .Y_N()"), "no inputs"),
])
def test_held_pin_left_open_or_garbled_fails(change, message):
    verilog = AND2_A.verilog.replace(*change)
    assert verilog != AND2_A.verilog
    with pytest.raises(PathError, match=message):
        paths.deck(AND2_A, paths.parse_verilog(verilog), setup())


@pytest.mark.parametrize("constant", ["1'b2", "1'bx", "2'b11", "1'b"])
def test_garbled_constant_fails(constant):
    verilog = AND2_A.verilog.replace("1'b1", constant)
    with pytest.raises(PathError, match="can't read the connection"):
        paths.parse_verilog(verilog)


def test_held_pins_take_one_pair_of_levels():
    corner = SimpleNamespace(vdd=1.2)
    pair = ["vdd - 0.30", "vdd - 0.03"]
    entries = {"one": config.Cell("one", levels={"A": pair, "B": pair}),
               "other": config.Cell("other", levels={"A": ["vdd - 0.25", "vdd - 0.05"]})}
    assert paths.pin_levels(corner, entries, [("one", "A"), ("one", "B")]) == pytest.approx((0.9, 1.17))
    assert paths.pin_levels(corner, entries, [("one", "A"), ("other", "A")]) is None
    assert paths.pin_levels(corner, entries, [("other", "A"), ("one", "A")]) is None
    assert paths.pin_levels(corner, entries, [("one", "C")]) is None


def test_held_pin_without_levels_fails():
    with pytest.raises(PathError, match="no held levels"):
        paths.deck(AND2_A, paths.parse_verilog(AND2_A.verilog), setup(held=()))


def test_chain_verilog_reads_back():
    netlist = paths.parse_verilog(FO1.verilog)
    assert netlist.module == "buf6_fo1" and netlist.inputs == ("a", "a_n", "vbn") and netlist.outputs == ("y", "y_n")


@pytest.mark.parametrize("change, message", [
    ((".A(n1)", ".A(n1"), "can't read"),
    ((".A(n1)", ".A(m1)"), "undeclared"),
    (("endmodule", ""), "modules"),
])
def test_garbled_verilog_fails(change, message):
    verilog = FO1.verilog.replace(*change)
    with pytest.raises(PathError, match=message):
        paths.parse_verilog(verilog)


# ----------------------------------------------------------------------------
# Second method: OpenSTA against a sum of table values
# ----------------------------------------------------------------------------

def _group(parent, name, args=None):
    found = [group for group in parent["groups"] if group["name"] == name and (args is None or group["args"] == args)]
    assert len(found) == 1, (name, args, len(found))
    return found[0]


def _interpolate(table, transition, load):
    """Bilinear interpolation, linear past the edges of the table."""
    index_1, index_2, rows = (np.array(part, float) for part in liberty.table(table))

    def place(index, value):
        lower = int(np.clip(np.searchsorted(index, value) - 1, 0, len(index) - 2))
        return lower, (value - index[lower]) / (index[lower + 1] - index[lower])

    i, x = place(index_1, transition)
    j, y = place(index_2, load)
    return float(rows[i, j] * (1 - x) * (1 - y) + rows[i + 1, j] * x * (1 - y)
                 + rows[i, j + 1] * (1 - x) * y + rows[i + 1, j + 1] * x * y)


def table_sum(edge, transition, stages=6, fanout=1):
    """A chain's delay in ns summed stage by stage along A to Y, each stage
    loaded by the A pins it drives and driven by the slew of the last."""
    cell = _group(liberty.parse(TYP_LIB.read_text()), "cell", ["ipcalm_buf_1"])
    load = fanout * float(_group(cell, "pin", ["A"])["attrs"][f"{edge}_capacitance"])
    arc = next(timing for timing in _group(cell, "pin", ["Y"])["groups"]
               if timing["name"] == "timing" and timing["attrs"]["related_pin"].strip('"') == "A")
    total, slew = 0.0, transition
    for _ in range(stages):
        total += _interpolate(_group(arc, f"cell_{edge}"), slew, load)
        slew = _interpolate(_group(arc, f"{edge}_transition"), slew, load)
    return total


def sta_arrivals(tmp_path, transition):
    netlist = paths.parse_verilog(FO1.verilog)
    (tmp_path / "chain.v").write_text(FO1.verilog)
    output = paths.run_sta(paths.sta_script(FO1, netlist, TYP_LIB, "chain.v", transition), tmp_path)
    return paths.parse_report(output, FO1)


# At 0.06 ns both edges of a stage lie within 0.3% of each other, so this
# point holds the sum and the scale, and the 0.25 ns point the edge.
@pytest.mark.parametrize("transition", [0.06, 0.25])
def test_sta_path_is_the_sum_of_table_values(tmp_path, transition):
    expected = table_sum("rise", transition)
    arrivals = sta_arrivals(tmp_path, transition)
    for kind in ("max", "min"):
        assert arrivals[("rise", kind)][0] == pytest.approx(expected, rel=SUM_PCT / 100), kind


def test_swapped_edge_is_told_apart_at_a_slow_ramp():
    rise, fall = table_sum("rise", 0.25), table_sum("fall", 0.25)
    assert abs(rise - fall) > 2 * SUM_PCT / 100 * rise, (rise, fall)


@pytest.mark.xfail(strict=True, reason="rise and fall sums of the chain lie within 0.3% at a 0.06 ns ramp")
def test_swapped_edge_is_told_apart_at_the_checks_ramp():
    rise, fall = table_sum("rise", 0.06), table_sum("fall", 0.06)
    assert abs(rise - fall) > 2 * SUM_PCT / 100 * rise, (rise, fall)


def test_a_factor_of_two_in_the_load_is_told_apart():
    assert table_sum("rise", 0.06, fanout=2) > (1 + 2 * SUM_PCT / 100) * table_sum("rise", 0.06)
