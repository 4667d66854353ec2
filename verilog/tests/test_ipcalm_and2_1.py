# ============================================================================
# test_ipcalm_and2_1.py  AND2 model in iverilog, legal and illegal pairs
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "verilog" / "ipcalm_and2_1.v"
BENCH = ROOT / "tests" / "cases" / "verilog" / "ipcalm_and2_1_tb.v"

STATE = re.compile(r"state A=([01xz]) A_N=([01xz]) B=([01xz]) B_N=([01xz]) VBN=([01xz]) Y=([01xz]) Y_N=([01xz])")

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


class StateError(ValueError):
    pass


def parse_states(text):
    """{(A, A_N, B, B_N, VBN): (Y, Y_N)} from the testbench's output. Every
    non-empty line must be a state."""
    states = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = STATE.fullmatch(line.strip())
        if not match:
            raise StateError(f"line {number}: not a state: {line.strip()}")
        inputs, outputs = match.groups()[:5], match.groups()[5:]
        if inputs in states:
            raise StateError(f"line {number}: inputs {' '.join(inputs)} are printed twice")
        states[inputs] = outputs
    if not states:
        raise StateError("no state printed")
    return states


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def states(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("and2_model")

    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "tb.vvp", str(BENCH), str(MODEL)],
                           cwd=folder, capture_output=True, text=True, timeout=60)
    if built.returncode != 0 or built.stdout.strip() or built.stderr.strip():
        pytest.fail(f"iverilog (exit {built.returncode}):\n{built.stdout}{built.stderr}")

    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        pytest.fail(f"vvp (exit {done.returncode}) in {folder}:\n{done.stderr}")
    return parse_states(done.stdout)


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
