# ============================================================================
# test_readback.py    GDS read-back on mutated tap cells
# ============================================================================

import re

import pytest

import casework
from conftest import GENERATOR

CASES = sorted((casework.CASES / "readback").glob("*.toml"))


def test_generator_built():
    assert GENERATOR.is_file(), f"{GENERATOR} is not built"


def test_cases_present():
    assert len(CASES) >= 8


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_case(path, base, tmp_path):
    case = casework.load(path)
    gds, _, summary = casework.prepare(case, base, tmp_path)
    result = casework.run("readback.py", gds, summary)
    lines = result.stdout.splitlines()
    shown = f"{case['about']}\n{result.stdout}{result.stderr}"

    assert lines, shown
    if "fails" not in case:
        assert result.returncode == 0, shown
        assert lines == [f"readback {gds.stem}: pass"], shown
        return

    assert result.returncode == 1, shown
    assert ": FAIL (" in lines[-1], shown
    assert any(re.search(case["fails"], line) for line in lines[:-1]), shown
