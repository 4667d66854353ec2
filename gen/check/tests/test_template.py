# ============================================================================
# test_template.py    template check on mutated tap and probe cells
# ============================================================================

import re

import pytest

import casework
import template_numbers

CASES = sorted((casework.CASES / "template").glob("*.toml"))
RESISTOR_CASES = sorted((casework.CASES / "template_rhigh").glob("*.toml"))
BAND_CASES = sorted((casework.CASES / "template_rhigh_band").glob("*.toml"))
RPPD_CASES = sorted((casework.CASES / "template_rppd").glob("*.toml"))
FILL_CASES = sorted((casework.CASES / "template_fill").glob("*.toml"))
RULES = casework.REPO / "gen" / "src" / "rules.hpp"


def check_case(path, files, folder):
    case = casework.load(path)
    gds, lef, _ = casework.prepare(case, files, folder)
    result = casework.run("template.py", "--gds", gds, "--lef", lef)
    lines = result.stdout.splitlines()
    shown = f"{case['about']}\n{result.stdout}{result.stderr}"

    assert lines, shown
    if "fails" not in case:
        assert result.returncode == 0, shown
        assert lines[-1].endswith(": pass"), shown
        assert not any(line.startswith("FAIL") for line in lines), shown
        return

    assert result.returncode == 1, shown
    assert ": FAIL (" in lines[-1], shown
    if case["fails"] == "input error":
        assert lines[-1].endswith("FAIL (input error)"), shown
    else:
        failed = [line for line in lines if line.startswith(f"FAIL  {case['fails']}:")]
        assert failed, shown
        assert any(case.get("detail", "") in line for line in failed), shown


def test_cases_present():
    assert len(CASES) >= 20
    assert len(RESISTOR_CASES) >= 10
    assert len(BAND_CASES) >= 8
    assert len(RPPD_CASES) >= 8
    assert len(FILL_CASES) >= 5


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_case(path, base, tmp_path):
    check_case(path, base, tmp_path)


# mutations of the rhigh probe cell, for the resistor's implants and SalBlock
@pytest.mark.parametrize("path", RESISTOR_CASES, ids=lambda path: path.stem)
def test_resistor_case(path, probe, tmp_path):
    check_case(path, probe, tmp_path)


# mutations of the band probe cell, for a resistor in the NWell band
@pytest.mark.parametrize("path", BAND_CASES, ids=lambda path: path.stem)
def test_band_case(path, band_probe, tmp_path):
    check_case(path, band_probe, tmp_path)


# mutations of the rppd probe cell, two loads stacked in the NWell band
@pytest.mark.parametrize("path", RPPD_CASES, ids=lambda path: path.stem)
def test_rppd_case(path, rppd_probe, tmp_path):
    check_case(path, rppd_probe, tmp_path)


# mutations of the four-site fill cell, a spacer with a capacitor and no tie
@pytest.mark.parametrize("path", FILL_CASES, ids=lambda path: path.stem)
def test_fill_case(path, fill, tmp_path):
    check_case(path, fill, tmp_path)


# ----------------------------------------------------------------------------
# Template numbers against the generator's rules table
# ----------------------------------------------------------------------------

def namespace(text, name):
    match = re.search(r"namespace %s \{\n(.*?)\n\}  // namespace %s" % (name, name), text, re.S)
    assert match, f"rules.hpp has no namespace {name}"
    return match.group(1)


def constants(body):
    """Every constant of a namespace. A line that does not parse fails."""
    values = {}
    for line in body.splitlines():
        line = line.split("//", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"inline constexpr \w+\s+(\w+)\s*(?:=\s*(.+?)|(\{.*\}))\s*;", line)
        assert match, f"rules.hpp line not understood: {line}"
        values[match.group(1)] = match.group(2) or match.group(3)
    return values


def test_numbers_agree_with_rules():
    rules = constants(namespace(RULES.read_text(), "tmpl"))
    assert rules
    for name, value in rules.items():
        assert re.fullmatch(r"-?\d+", value), f"tmpl::{name} = {value} is not a plain number"
        assert getattr(template_numbers, name, None) == int(value), f"tmpl::{name}"

    python_only = {name for name, value in vars(template_numbers).items()
                   if not name.startswith("_") and isinstance(value, (int, str, tuple))
                   and name != "check_only"} - set(rules)
    assert python_only == set(template_numbers.check_only)


def test_layers_agree_with_rules():
    rules = constants(namespace(RULES.read_text(), "layer"))
    parsed = {}
    for name, value in rules.items():
        match = re.fullmatch(r"\{(\d+),\s*(\d+)\}", value)
        assert match, f"layer::{name} = {value}"
        parsed[name] = (int(match.group(1)), int(match.group(2)))
    assert parsed == template_numbers.layers


def test_rules_parser_refuses_an_unknown_line():
    with pytest.raises(AssertionError):
        constants("inline constexpr Coord rail_width = 1000;\nCoord bias_width = 240;")
