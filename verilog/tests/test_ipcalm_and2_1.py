# ============================================================================
# test_ipcalm_and2_1.py  AND2 model in iverilog, legal and illegal pairs
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_states import StateError, parse_states as parse_printed, simulate, state_line  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "verilog" / "ipcalm_and2_1.v"
BENCH = ROOT / "tests" / "cases" / "verilog" / "ipcalm_and2_1_tb.v"

STATE = state_line(("A", "A_N", "B", "B_N", "VBN"), ("Y", "Y_N"))

# (A, A_N, B, B_N, VBN): (Y, Y_N)
EXPECTED = {
    ("0", "1", "0", "1", "z"): ("0", "1"),
    ("1", "0", "0", "1", "z"): ("0", "1"),
    ("0", "1", "1", "0", "z"): ("0", "1"),
    ("1", "0", "1", "0", "z"): ("1", "0"),
    ("1", "0", "1", "0", "0"): ("1", "0"),
    ("0", "1", "1", "0", "1"): ("0", "1"),
    ("1", "1", "1", "0", "z"): ("x", "x"),
    ("0", "0", "0", "1", "z"): ("x", "x"),
    ("1", "0", "0", "0", "z"): ("x", "x"),
    ("0", "1", "1", "1", "z"): ("x", "x"),
    ("1", "1", "0", "0", "z"): ("x", "x"),
    ("x", "0", "1", "0", "z"): ("x", "x"),
    ("1", "0", "1", "x", "z"): ("x", "x"),
    ("1", "0", "z", "0", "z"): ("x", "x"),
    ("0", "z", "1", "0", "z"): ("x", "x"),
}


def parse_states(text):
    return parse_printed(text, STATE)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def states(tmp_path_factory):
    folder = tmp_path_factory.mktemp("and2_model")
    return parse_states(simulate(BENCH, MODEL, folder))


def test_every_state_is_simulated(states):
    assert set(states) == set(EXPECTED)


@pytest.mark.parametrize("inputs", list(EXPECTED), ids=["".join(inputs) for inputs in EXPECTED])
def test_outputs(states, inputs):
    assert states.get(inputs) == EXPECTED[inputs], inputs


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

GOOD = "state A=1 A_N=0 B=1 B_N=0 VBN=z Y=1 Y_N=0\nstate A=1 A_N=1 B=1 B_N=0 VBN=z Y=x Y_N=x\n"


def test_parses_states():
    assert parse_states(GOOD) == {("1", "0", "1", "0", "z"): ("1", "0"), ("1", "1", "1", "0", "z"): ("x", "x")}


@pytest.mark.parametrize("line", [
    "state A=1 A_N=0 B=1 B_N=0 VBN=z Y=1",
    "state A=1 A_N=0 B=1 B_N=0 VBN=z Y=1 Y_N=2",
    "state A=1 A_N=0 B=1 B_N=0 VBN=z Y=1 Y_N=0 extra",
    "state A=1 A_N=0 VBN=z Y=1 Y_N=0",
    "ERROR: ipcalm_and2_1_tb.v:12: unknown module",
])
def test_garbled_line_raises(line):
    with pytest.raises(StateError, match="not a state"):
        parse_states(GOOD + line + "\n")


def test_repeated_state_raises():
    with pytest.raises(StateError, match="twice"):
        parse_states(GOOD + GOOD.splitlines()[0])


def test_empty_output_raises():
    with pytest.raises(StateError, match="no state"):
        parse_states("\n")


def test_missing_state_is_caught():
    assert set(parse_states(GOOD)) != set(EXPECTED)
