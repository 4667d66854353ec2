# ============================================================================
# test_liberty.py     Liberty writer and reader
# ============================================================================

from types import SimpleNamespace

import pytest

from char import cells, config, liberty, tables
from char.liberty import LibertyError

LOGIC = cells.LOGIC["ipcalm_buf_1"]
EVENTS = cells.events(LOGIC)
POINTS = tables.grid()
LEVELS = {"A": (0.90, 1.17), "A_N": (0.90, 1.17)}
CORNER = config.Corner(name="typ_1p20V_25C", process="tt", vdd=1.2, temp=25)
CML = {"A": ["vdd - 0.30", "vdd - 0.03"], "A_N": ["vdd - 0.30", "vdd - 0.03"],
       "Y": ["vdd - 0.25", "vdd - 0.05"], "Y_N": ["vdd - 0.25", "vdd - 0.05"]}
LIBRARY = [config.Cell(name="ipcalm_buf_1", levels=CML), config.Cell(name="ipcalm_tap_1", bench="tap")]


def results(event_number):
    """Point results whose delays tell the event, the output and the point
    apart: 100 ps per event, 10 ps on Y_N, 1 ps a point."""
    found = []
    for index, _ in enumerate(POINTS):
        base = (100 * (event_number + 1) + index) * 1e-12
        found.append({
            "delay": {(pin, out): base + (10e-12 if out == "Y_N" else 0) for pin in ("A", "A_N") for out in ("Y", "Y_N")},
            "slew": {"Y": 2 * base, "Y_N": 3 * base},
            "energy": -(event_number + 1) * 1e-15,
            "charge": {"A": (4.0 + event_number) * 1e-15, "A_N": (5.0 + event_number) * 1e-15},
        })
    return found


def measured(leakage=(1e-4, 2e-4)):
    job = SimpleNamespace(logic=LOGIC, points=POINTS, events=EVENTS, levels=LEVELS)
    states = [{"A": 0.90, "A_N": 1.17}, {"A": 1.17, "A_N": 0.90}]
    return {"ipcalm_buf_1": {"job": job, "tables": {0: results(0), 1: results(1)},
                             "leakage": list(zip(states, leakage))}}


def cell_group(text, name):
    root = liberty.parse(text)
    return next(g for g in root["groups"] if g["name"] == "cell" and g["args"] == [name])


def timing(cell, output, related):
    pin = next(g for g in cell["groups"] if g["name"] == "pin" and g["args"] == [output])
    return next(g for g in pin["groups"] if g["name"] == "timing" and g["attrs"]["related_pin"] == related)


def table_of(group, name):
    return liberty.table(next(g for g in group["groups"] if g["name"] == name))


def write(**kwargs):
    return liberty.write(CORNER, LIBRARY, measured(**kwargs), {"ipcalm_buf_1": 32.6592, "ipcalm_tap_1": 29.0304})


def test_rise_table_comes_from_the_rise_event_and_fall_from_the_fall():
    cell = cell_group(write(), "ipcalm_buf_1")
    _, _, rise = table_of(timing(cell, "Y", "A"), "cell_rise")
    _, _, fall = table_of(timing(cell, "Y", "A"), "cell_fall")
    assert rise[0][0] == pytest.approx(0.100) and fall[0][0] == pytest.approx(0.200)
    _, _, rise_n = table_of(timing(cell, "Y_N", "A"), "cell_rise")
    assert rise_n[0][0] == pytest.approx(0.210)


def test_table_rows_are_transitions_and_columns_loads():
    cell = cell_group(write(), "ipcalm_buf_1")
    index_1, index_2, rows = table_of(timing(cell, "Y", "A"), "cell_rise")
    assert index_1 == list(tables.TRANSITIONS) and index_2 == list(tables.LOADS)
    assert rows[1][0] - rows[0][0] == pytest.approx(len(tables.LOADS) * 0.001)
    assert rows[0][1] - rows[0][0] == pytest.approx(0.001)


def test_senses_of_both_pins():
    cell = cell_group(write(), "ipcalm_buf_1")
    assert timing(cell, "Y", "A")["attrs"]["timing_sense"] == "positive_unate"
    assert timing(cell, "Y", "A_N")["attrs"]["timing_sense"] == "negative_unate"
    assert timing(cell, "Y_N", "A")["attrs"]["timing_sense"] == "negative_unate"


@pytest.mark.parametrize("leakage", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_leakage_states_keep_their_values_in_both_orders(leakage):
    cell = cell_group(write(leakage=leakage), "ipcalm_buf_1")
    states = {g["attrs"]["when"]: float(g["attrs"]["value"]) for g in cell["groups"] if g["name"] == "leakage_power"}
    assert states == {"!A&A_N": leakage[0] * 1e9, "A&!A_N": leakage[1] * 1e9}
    assert float(cell["attrs"]["cell_leakage_power"]) == pytest.approx(1.5e5)


def test_pin_capacitance_by_edge():
    cell = cell_group(write(), "ipcalm_buf_1")
    pin = next(g for g in cell["groups"] if g["name"] == "pin" and g["args"] == ["A_N"])
    # A_N rises in the second event and falls in the first
    assert float(pin["attrs"]["rise_capacitance"]) == pytest.approx(0.006)
    assert float(pin["attrs"]["fall_capacitance"]) == pytest.approx(0.005)
    assert float(pin["attrs"]["capacitance"]) == pytest.approx(0.0055)


def test_bias_cell_has_area_and_vbn_only():
    cell = cell_group(write(), "ipcalm_tap_1")
    assert float(cell["attrs"]["area"]) == pytest.approx(29.0304)
    assert [g["args"] for g in cell["groups"]] == [["VBN"]]


def test_missing_table_fails():
    data = measured()
    del data["ipcalm_buf_1"]["tables"][1]
    with pytest.raises(LibertyError, match="tables of events"):
        liberty.write(CORNER, LIBRARY, data, {"ipcalm_buf_1": 1.0, "ipcalm_tap_1": 1.0})


def test_uncharacterised_cell_fails():
    with pytest.raises(LibertyError, match="not characterised"):
        liberty.write(CORNER, LIBRARY, {}, {"ipcalm_buf_1": 1.0, "ipcalm_tap_1": 1.0})


def test_number_refuses_nan():
    with pytest.raises(LibertyError):
        liberty.number(float("nan"))
    assert liberty.number(-0.0) == "0"


@pytest.mark.parametrize("text", ["library (x) { cell (y) { area : 1; }", "library (x) { area : ; } }", "garbled"])
def test_garbled_liberty_fails(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "sizeless.lef"
    path.write_text("MACRO sizeless\nEND sizeless\n")
    with pytest.raises(LibertyError, match="no SIZE"):
        liberty.lef_area(path)
    with pytest.raises(LibertyError, match="missing"):
        liberty.lef_area(tmp_path / "absent.lef")


def test_event_energy_is_given_once_on_the_first_output():
    cell = cell_group(write(), "ipcalm_buf_1")
    groups = {pin["args"][0]: [g["attrs"]["related_pin"] for g in pin["groups"] if g["name"] == "internal_power"]
              for pin in cell["groups"] if pin["name"] == "pin"}
    assert groups["Y"] == ["A", "A_N"] and groups["Y_N"] == []
    power = next(g for g in cell["groups"] if g["args"] == ["Y"])
    energy = next(g for g in power["groups"] if g["name"] == "internal_power" and g["attrs"]["related_pin"] == "A")
    _, _, rise = table_of(energy, "rise_power")
    _, _, fall = table_of(energy, "fall_power")
    assert rise[0][0] == pytest.approx(-0.001) and fall[0][0] == pytest.approx(-0.002)


def test_levels_are_written_as_voltage_groups():
    root = liberty.parse(write())
    groups = {g["args"][0]: g["attrs"] for g in root["groups"] if g["name"] in ("input_voltage", "output_voltage")}
    assert float(groups["cml_input"]["vil"]) == pytest.approx(0.90)
    assert float(groups["cml_input"]["vih"]) == pytest.approx(1.17)
    assert float(groups["cml_output"]["vol"]) == pytest.approx(0.95)
    assert float(groups["cml_output"]["voh"]) == pytest.approx(1.15)
    cell = cell_group(write(), "ipcalm_buf_1")
    pins = {g["args"][0]: g["attrs"] for g in cell["groups"] if g["name"] == "pin"}
    assert pins["A_N"]["input_voltage"] == "cml_input" and pins["Y_N"]["output_voltage"] == "cml_output"


def test_cells_with_other_levels_fail():
    other = dict(CML, Y=["vdd - 0.20", "vdd - 0.05"])
    library = [config.Cell(name="ipcalm_buf_1", levels=other), LIBRARY[0]]
    with pytest.raises(LibertyError, match="levels differ"):
        liberty.levels_of(CORNER, library)


def test_cell_without_levels_fails():
    with pytest.raises(LibertyError, match="no levels for A"):
        liberty.levels_of(CORNER, [config.Cell(name="ipcalm_buf_1")])
