# ============================================================================
# test_waves.py       crossings, transitions and data files
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from char.waves import WaveError, crossing, level, read_wrdata, swing_of, transition

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "char"
NAMES = ["v(a)", "v(y)"]


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    assert crossing(time, [0.0, 0.0, 1.0], 0.25, "rise") == pytest.approx(1.25)


def test_a_peak_just_short_of_the_level_does_not_cross():
    time = np.linspace(0, 2, 201)
    value = 1.0 - np.abs(time - 1.0)
    with pytest.raises(WaveError, match="no rise"):
        crossing(time, value, 1.0 + 1e-6, "rise")
    assert crossing(time, value, 1.0 - 1e-6, "rise") == pytest.approx(1.0, abs=1e-5)


def test_fall_after_rise_is_found_in_both_orders():
    time = np.linspace(0, 4, 401)
    up_down = ramp(time, 1, 1.5, 0, 1) - ramp(time, 2.5, 3, 0, 1)
    down_up = 1 - up_down
    assert crossing(time, up_down, 0.5, "rise") == pytest.approx(1.25)
    assert crossing(time, up_down, 0.5, "fall") == pytest.approx(2.75)
    assert crossing(time, down_up, 0.5, "fall") == pytest.approx(1.25)
    assert crossing(time, down_up, 0.5, "rise") == pytest.approx(2.75)


def test_crossing_before_start_is_skipped():
    time = np.linspace(0, 4, 401)
    pulses = ramp(time, 1, 1.5, 0, 1) - ramp(time, 2, 2.5, 0, 1) + ramp(time, 3, 3.5, 0, 1)
    assert crossing(time, pulses, 0.5, "rise", start=2.0) == pytest.approx(3.25)


def test_unknown_edge_fails():
    with pytest.raises(WaveError, match="neither"):
        crossing([0, 1], [0, 1], 0.5, "up")


def test_transition_of_a_ramp_is_its_share():
    time = np.linspace(0, 3, 3001)
    value = ramp(time, 1.0, 2.0, 0.8, 1.2)
    assert transition(time, value, "rise", 20, 80) == pytest.approx(0.6, abs=1e-6)
    assert transition(time, 2.0 - value, "fall", 20, 80) == pytest.approx(0.6, abs=1e-6)


def test_swing_of_an_edge_that_goes_the_other_way_fails():
    with pytest.raises(WaveError, match="rise goes"):
        swing_of(np.array([1.2, 0.8]), "rise")
    assert swing_of(np.array([1.2, 0.8]), "fall") == (0.8, 1.2)


def test_level_without_swing_fails():
    assert level(0.9, 1.17, 50) == pytest.approx(1.035)
    with pytest.raises(WaveError, match="no swing"):
        level(1.17, 0.9, 50)


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_reads_a_wrdata_file():
    data = read_wrdata(CASES / "good.txt", NAMES)
    assert list(data) == ["time", "v(a)", "v(y)"]
    assert data["v(y)"][-1] == pytest.approx(1.19)


@pytest.mark.parametrize("case, message", [
    ("truncated.txt", "columns, expected"),
    ("garbled.txt", "not a number"),
    ("renamed.txt", "expected"),
    ("backwards.txt", "does not increase"),
    ("nan.txt", "not finite"),
    ("empty.txt", "empty"),
    ("header_only.txt", "holds 0 rows"),
    ("absent.txt", "was not written"),
])
def test_bad_wrdata_file_fails(case, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(CASES / case, NAMES)
