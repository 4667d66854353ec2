# ============================================================================
# test_specify.py     specify delays against the typical Liberty tables
# ============================================================================

import re
from pathlib import Path

import pytest

from char import liberty, specify, tables
from char.specify import SpecifyError

ROOT = Path(__file__).resolve().parents[2]
TYP_LIB = ROOT / "lib" / "ipcalm_typ_1p20V_25C.lib"
MODELS = sorted((ROOT / "verilog").glob("*.v"))
PATH = re.compile(r"^\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([\d.]+)\s*,\s*([\d.]+)\s*\)\s*;", re.M)

# the grid point of every specify delay: third transition, second load
ENTRY = (2, 1)


def model_paths(text):
    return {(m[1], m[2]): (float(m[3]), float(m[4])) for m in PATH.finditer(text)}


def library_tables(cell):
    """{(input, output): (cell_rise rows, cell_fall rows)} of the committed typical Liberty."""
    root = liberty.parse(TYP_LIB.read_text())
    group = next(g for g in root["groups"] if g["name"] == "cell" and g["args"] == [cell])
    found = {}
    for pin in (g for g in group["groups"] if g["name"] == "pin"):
        for timing in (g for g in pin["groups"] if g["name"] == "timing"):
            rows = {g["name"]: liberty.table(g)[2] for g in timing["groups"]}
            found[(timing["attrs"]["related_pin"], pin["args"][0])] = (rows["cell_rise"], rows["cell_fall"])
    return found


def test_stated_point_is_the_entry_named_here():
    assert (tables.TRANSITIONS[ENTRY[0]], tables.LOADS[ENTRY[1]]) == (specify.TRANSITION_NS, specify.LOAD_PF)


@pytest.mark.parametrize("model", MODELS, ids=lambda path: path.stem)
def test_each_delay_is_its_table_entry(model):
    paths = model_paths(model.read_text())
    arcs = library_tables(model.stem)
    assert sorted(paths) == sorted(arcs)
    i, j = ENTRY
    for key, (rise, fall) in paths.items():
        rise_rows, fall_rows = arcs[key]
        assert rise == pytest.approx(round(rise_rows[i][j], 3), abs=5e-4), key
        assert fall == pytest.approx(round(fall_rows[i][j], 3), abs=5e-4), key


# With rppd loads the stated point's rise and fall lie within 1 ps of each
# other, so the committed models no longer show a swap by themselves. The
# synthetic case below holds the order instead.
@pytest.mark.xfail(strict=True, reason="rise and fall of the rppd buffer differ by at most 1 ps at the stated point")
def test_rise_and_fall_are_not_swapped():
    # the stated point's rise and fall differ by far more than the rounding
    for key, (rise, fall) in model_paths(MODELS[0].read_text()).items():
        assert abs(rise - fall) > 0.002, key


def test_rise_and_fall_keep_their_places_when_they_differ():
    text = TYP_LIB.read_text()
    arcs = {(arc[0], arc[1]): arc[2:] for arc in specify.delays(text, "ipcalm_buf_1")}
    doubled = re.sub(r"(cell_fall\s*\([^)]*\)\s*\{.*?values\s*\()(.*?)(\);)",
                     lambda m: m[1] + re.sub(r"-?\d+\.\d+(?:e-?\d+)?", lambda v: repr(2 * float(v[0])), m[2]) + m[3],
                     text, flags=re.S)
    changed = {(arc[0], arc[1]): arc[2:] for arc in specify.delays(doubled, "ipcalm_buf_1")}
    for key, (rise, fall) in arcs.items():
        assert changed[key][0] == pytest.approx(rise) and changed[key][1] == pytest.approx(2 * fall), key


def test_off_grid_point_fails():
    with pytest.raises(SpecifyError, match="not a grid point"):
        specify.delays(TYP_LIB.read_text(), "ipcalm_buf_1", transition=0.07)


def test_cell_without_arcs_fails():
    with pytest.raises(SpecifyError, match="no timing arc"):
        specify.delays(TYP_LIB.read_text(), "ipcalm_tap_1")


def test_rewrite_replaces_the_block_once():
    text = "module probe;\nendmodule\n"
    first = specify.rewrite(text, specify.block([("A", "Y", 0.0101, 0.0202)], "x.lib"))
    second = specify.rewrite(first, specify.block([("A", "Y", 0.0303, 0.0404)], "x.lib"))
    assert second.count("   specify\n") == 1 and "(A => Y) = (0.030, 0.040);" in second
    with pytest.raises(SpecifyError, match="endmodule"):
        specify.rewrite("module probe;\n", specify.block([("A", "Y", 0.01, 0.02)], "x.lib"))
