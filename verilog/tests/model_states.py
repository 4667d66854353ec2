# ============================================================================
# model_states.py     iverilog run of a model and its printed states
# ============================================================================

import re
import shutil
import subprocess

import pytest


class StateError(ValueError):
    pass


def state_line(inputs, outputs):
    """The pattern of one printed state, each pin as PIN=value."""
    pins = [*inputs, *outputs]
    return re.compile("state " + " ".join(f"{pin}=([01xz])" for pin in pins)), len(inputs)


def parse_states(text, pattern):
    """{inputs: outputs} from the testbench's output, pattern being a
    state_line. Every non-empty line must be a state."""
    regex, count = pattern
    states = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = regex.fullmatch(line.strip())
        if not match:
            raise StateError(f"line {number}: not a state: {line.strip()}")
        inputs, outputs = match.groups()[:count], match.groups()[count:]
        if inputs in states:
            raise StateError(f"line {number}: inputs {' '.join(inputs)} are printed twice")
        states[inputs] = outputs
    if not states:
        raise StateError("no state printed")
    return states


def simulate(bench, model, folder):
    """The standard output of the testbench run on the model in folder; the
    test fails on a missing tool, a warning or an error."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")

    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "tb.vvp", str(bench), str(model)],
                           cwd=folder, capture_output=True, text=True, timeout=60)
    if built.returncode != 0 or built.stdout.strip() or built.stderr.strip():
        pytest.fail(f"iverilog (exit {built.returncode}):\n{built.stdout}{built.stderr}")

    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        pytest.fail(f"vvp (exit {done.returncode}) in {folder}:\n{done.stderr}")
    return done.stdout
