# ============================================================================
# test_config.py      levels and corners from the signoff configuration
# ============================================================================

import pytest

from char import config
from char.config import ConfigError, level_value


@pytest.mark.parametrize("text, expected", [
    ("vdd - 0.30", 0.90), ("vdd-0.03", 1.17), ("vdd + 0.1", 1.30), ("vdd", 1.20), ("0.5", 0.5), (0.75, 0.75)])
def test_reads_levels(text, expected):
    assert level_value(text, 1.20) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["vdd * 2", "vss - 0.3", "", "vdd - ", "1.2 V"])
def test_garbled_level_fails(text):
    with pytest.raises(ConfigError):
        level_value(text, 1.20)


def test_project_corners_are_the_limits_files():
    corners, cells = config.load()
    assert [corner.name for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    slow = corners[1]
    assert (slow.process, slow.vdd, slow.temp, slow.res) == ("ss", 1.08, 125.0, "wcs")
    assert any(line.endswith("cornerRES.lib res_wcs") for line in slow.header("models"))
    buffer = next(cell for cell in cells if cell.name == "ipcalm_buf_1")
    assert buffer.levels["A"] == ["vdd - 0.30", "vdd - 0.03"] and "ipcalm_rbias_1" in buffer.fixture


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "cornerless.toml"
    path.write_text('[library]\ncells = ["ipcalm_buf_1"]\n')
    with pytest.raises(ConfigError, match="no corner"):
        config.load(path)


def test_unknown_process_fails():
    corner = config.Corner(name="odd", process="xx", vdd=1.2, temp=25)
    with pytest.raises(ConfigError, match="process"):
        corner.header("models")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[library\n")
    with pytest.raises(ConfigError):
        config.load(path)


def test_characteriser_without_the_kit_fails(monkeypatch):
    from char import characterise
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(characterise.CharError, match="PDK_ROOT"):
        characterise.models()
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(characterise.CharError, match="missing"):
        characterise.models()
