# ============================================================================
# test_buf_measure.py buffer bench measures on synthetic waveforms
# ============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import buf
from buf import MeasureError, SearchError
from char.waves import WaveError
from figures import FigureError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "bench"

PS = 1e-12
AMPLITUDE = 0.4
EDGE = 10 * PS


def pulse(time, rise, fall, amplitude=AMPLITUDE, edge=EDGE):
    """A differential pulse from -amplitude that crosses zero going up at
    rise and going down at fall."""
    return amplitude * (np.tanh((time - rise) / edge) - np.tanh((time - fall) / edge) - 1)


def levels(**changes):
    base = {"y_zero_v": 0.81, "y_one_v": 1.19, "y_n_zero_v": 0.81, "y_n_one_v": 1.19, "idd_zero_ua": 90.0,
            "idd_one_ua": 90.0, "irep_zero_ua": 45.0, "irep_one_ua": 45.0, "last_zero_v": -0.43, "last_one_v": 0.43}
    return base | changes


# ----------------------------------------------------------------------------
# Static figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low_output, changes", [
    ("y", {"y_zero_v": 0.85}),
    ("y_n", {"y_n_zero_v": 0.85}),
])
def test_swing_is_the_lower_output(low_output, changes):
    figures = buf.static_figures(levels(**changes))
    assert figures["swing_v"] == pytest.approx(0.34)
    assert figures[f"{low_output}_swing_v"] == pytest.approx(0.34)


@pytest.mark.parametrize("changes", [
    {"idd_zero_ua": 85.5, "idd_one_ua": 94.5},
    {"idd_zero_ua": 94.5, "idd_one_ua": 85.5},
])
def test_tail_ratio_spans_both_states(changes):
    figures = buf.static_figures(levels(**changes))
    assert figures["itail_ratio_low"] == pytest.approx(0.95)
    assert figures["itail_ratio_high"] == pytest.approx(1.05)
    assert figures["itail_ua"] == pytest.approx(94.5)


def test_tail_ratio_takes_each_state_own_replica_current():
    figures = buf.static_figures(levels(irep_one_ua=50.0))
    assert figures["itail_ratio_low"] == pytest.approx(0.9)
    assert figures["itail_ratio_high"] == pytest.approx(1.0)
    assert figures["irep_ua"] == 50.0


@pytest.mark.parametrize("changes, message", [
    ({"y_one_v": 0.81}, "y does not follow"),
    ({"y_n_one_v": 0.80}, "y_n does not follow"),
    ({"irep_zero_ua": 0.0}, "no current"),
    ({"idd_one_ua": -1.0}, "no current"),
])
def test_broken_levels_fail(changes, message):
    with pytest.raises(MeasureError, match=message):
        buf.static_figures(levels(**changes))


def test_inverted_last_output_fails():
    assert buf.static_differential(levels()) == pytest.approx(0.86)
    with pytest.raises(MeasureError, match="last output"):
        buf.static_differential(levels(last_zero_v=0.43, last_one_v=-0.43))


# ----------------------------------------------------------------------------
# Pair crossing delay
# ----------------------------------------------------------------------------

TIME = np.arange(0, 1000 * PS, 0.1 * PS)
WITHIN = 100 * PS


@pytest.mark.parametrize("rise_ps, fall_ps", [(30, 40), (40, 30)])
def test_delay_is_the_slower_edge(rise_ps, fall_ps):
    before = pulse(TIME, 200 * PS, 600 * PS)
    after = pulse(TIME, (200 + rise_ps) * PS, (600 + fall_ps) * PS)
    figures = buf.delay_figures(TIME, before, after, 0.0, WITHIN)
    assert figures["delay_rise_ps"] == pytest.approx(rise_ps, abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(fall_ps, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(40, abs=0.01)


def test_delay_starts_at_the_first_input_edge_after_start():
    before = pulse(TIME, 100 * PS, 300 * PS) + pulse(TIME, 500 * PS, 700 * PS) + AMPLITUDE
    after = pulse(TIME, 120 * PS, 320 * PS) + pulse(TIME, 550 * PS, 760 * PS) + AMPLITUDE
    figures = buf.delay_figures(TIME, before, after, 400 * PS, WITHIN)
    assert figures["delay_rise_ps"] == pytest.approx(50, abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(60, abs=0.01)


def test_output_just_past_zero_has_a_delay():
    before = pulse(TIME, 200 * PS, 600 * PS)
    after = pulse(TIME, 230 * PS, 630 * PS) * 0.5 + 0.5 * AMPLITUDE - AMPLITUDE + 1e-3
    assert buf.delay_figures(TIME, before, after, 0.0, WITHIN)["delay_rise_ps"] > 0


def test_output_just_short_of_zero_fails():
    before = pulse(TIME, 200 * PS, 600 * PS)
    after = pulse(TIME, 230 * PS, 630 * PS) * 0.5 + 0.5 * AMPLITUDE - AMPLITUDE - 1e-3
    with pytest.raises(WaveError, match="no rise"):
        buf.delay_figures(TIME, before, after, 0.0, WITHIN)


@pytest.mark.parametrize("delay_ps, fails", [(99.9, False), (100.1, True)])
def test_output_edge_past_the_window_fails(delay_ps, fails):
    before = pulse(TIME, 200 * PS, 600 * PS)
    after = pulse(TIME, 230 * PS, (600 + delay_ps) * PS)
    if fails:
        with pytest.raises(MeasureError, match="no output fall within"):
            buf.delay_figures(TIME, before, after, 0.0, WITHIN)
    else:
        assert buf.delay_figures(TIME, before, after, 0.0, WITHIN)["delay_ps"] == pytest.approx(delay_ps, abs=0.01)


def test_output_that_does_not_fall_fails():
    before = pulse(TIME, 200 * PS, 600 * PS)
    after = pulse(TIME, 230 * PS, 2000 * PS)
    with pytest.raises(WaveError, match="no fall"):
        buf.delay_figures(TIME, before, after, 0.0, WITHIN)


# ----------------------------------------------------------------------------
# 1010 pattern swing
# ----------------------------------------------------------------------------

BIT = 100 * PS
STATIC = 0.8
PATTERN_TIME = np.arange(0, 20 * BIT, BIT / 40)


def pattern(amplitudes, offset=0.0):
    """A 1010 sine of two bits a period, whose amplitude steps to the next
    of amplitudes every period."""
    index = np.minimum((PATTERN_TIME // (2 * BIT)).astype(int), len(amplitudes) - 1)
    return offset + np.asarray(amplitudes)[index] * np.sin(np.pi * PATTERN_TIME / BIT)


@pytest.mark.parametrize("share, passes", [(0.5 * 1.001, True), (0.5 * 0.999, False)])
def test_pattern_just_past_half_passes(share, passes):
    value = pattern([share * STATIC / 2] * 10)
    high, low = buf.pattern_swing(PATTERN_TIME, value, BIT, 2 * BIT, 4)
    assert (high - low) / STATIC == pytest.approx(share, rel=1e-6)
    assert buf.pattern_passes(high, low, STATIC) is passes


@pytest.mark.parametrize("amplitudes", [[0.2, 0.3, 0.4, 0.5], [0.5, 0.4, 0.3, 0.2]])
def test_pattern_swing_is_the_weakest_cycle(amplitudes):
    high, low = buf.pattern_swing(PATTERN_TIME, pattern(amplitudes), BIT, 0.0, 4)
    assert high == pytest.approx(0.2, rel=1e-6)
    assert low == pytest.approx(-0.2, rel=1e-6)


def test_drifting_pattern_takes_the_lowest_high_and_highest_low():
    drift = 0.05 * PATTERN_TIME / PATTERN_TIME[-1]
    value = pattern([0.3] * 10) + drift
    high, low = buf.pattern_swing(PATTERN_TIME, value, BIT, 4 * BIT, 4)
    assert high - low < 0.6
    assert high - low == pytest.approx(0.6 - 0.05 * 7 * BIT / PATTERN_TIME[-1], abs=1e-4)


@pytest.mark.parametrize("offset", [0.31, -0.31])
def test_pattern_that_does_not_cross_zero_fails(offset):
    high, low = buf.pattern_swing(PATTERN_TIME, pattern([0.3] * 10, offset), BIT, 0.0, 4)
    assert high - low >= 0.5 * STATIC
    assert not buf.pattern_passes(high, low, STATIC)


def test_pattern_window_past_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        buf.pattern_swing(PATTERN_TIME, pattern([0.3] * 10), BIT, 16 * BIT, 4)


def test_sparse_pattern_fails():
    time = PATTERN_TIME[::10]
    with pytest.raises(MeasureError, match="points"):
        buf.pattern_swing(time, np.sin(np.pi * time / BIT), BIT, 0.0, 4)


def test_pattern_without_static_swing_fails():
    with pytest.raises(MeasureError, match="static swing"):
        buf.pattern_passes(0.3, -0.3, 0.0)


# ----------------------------------------------------------------------------
# Rate search
# ----------------------------------------------------------------------------

class Chain:
    """A pass function that holds up to limit and counts its calls."""

    def __init__(self, limit):
        self.limit = limit
        self.rates = []

    def __call__(self, gbps):
        self.rates.append(gbps)
        return gbps <= self.limit


@pytest.mark.parametrize("limit", [7.0, 1.0001, 31.99, 3.0])
def test_search_brackets_the_limit(limit):
    chain = Chain(limit)
    low, high = buf.rate_search(chain, 1.0, 32.0, 6)
    assert len(chain.rates) == 8
    assert chain.rates[:2] == [1.0, 32.0]
    assert low <= limit < high
    assert high / low == pytest.approx(32 ** (1 / 64))


def test_search_of_no_steps_returns_the_ends():
    chain = Chain(7.0)
    assert buf.rate_search(chain, 1.0, 32.0, 0) == (1.0, 32.0)
    assert len(chain.rates) == 2


def test_search_fails_where_the_bottom_fails():
    chain = Chain(0.999)
    with pytest.raises(SearchError, match="bottom rate 1 Gb/s"):
        buf.rate_search(chain, 1.0, 32.0, 6)
    assert chain.rates == [1.0]


def test_search_fails_where_the_top_passes():
    chain = Chain(32.0)
    with pytest.raises(SearchError, match="passes at the top rate 32 Gb/s"):
        buf.rate_search(chain, 1.0, 32.0, 6)
    assert chain.rates == [1.0, 32.0]


@pytest.mark.parametrize("bottom, top, steps", [(0.0, 32.0, 6), (32.0, 1.0, 6), (1.0, 32.0, -1)])
def test_search_without_a_range_fails(bottom, top, steps):
    with pytest.raises(SearchError, match="no search"):
        buf.rate_search(Chain(7.0), bottom, top, steps)


# ----------------------------------------------------------------------------
# Run output and data files
# ----------------------------------------------------------------------------

@pytest.fixture
def run_folder(tmp_path):
    shutil.copy(CASES / "buf_tran.txt", tmp_path / buf.WAVES)
    return tmp_path


def test_reads_a_run(run_folder):
    levels, waves = buf.read_run((CASES / "buf_run.out").read_text(), run_folder)
    assert levels["idd_one_ua"] == 90.4127 and levels["last_zero_v"] == -0.429284
    assert list(waves) == ["time", "diff2", "diff3", "diff4"] and len(waves["time"]) == 21


def test_truncated_data_file_fails(run_folder):
    shutil.copy(CASES / "buf_tran_truncated.txt", run_folder / buf.WAVES)
    with pytest.raises(WaveError, match="2 columns"):
        buf.read_run((CASES / "buf_run.out").read_text(), run_folder)


def test_garbled_data_file_fails(run_folder):
    path = run_folder / buf.WAVES
    path.write_text(path.read_text().replace("-4.21238592e-01", "-4.2123859?e-01"))
    with pytest.raises(WaveError, match="not a number"):
        buf.read_run((CASES / "buf_run.out").read_text(), run_folder)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(WaveError, match="not written"):
        buf.read_run((CASES / "buf_run.out").read_text(), tmp_path)


def test_output_missing_a_level_fails(run_folder):
    text = (CASES / "buf_run.out").read_text().replace("irep_one_ua =", "irep_one =")
    with pytest.raises(FigureError, match="irep_one_ua"):
        buf.read_run(text, run_folder)


def test_garbled_output_fails(run_folder):
    text = (CASES / "buf_run.out").read_text().replace("idd_one_ua = 9.041270e+01", "idd_one_ua = 9.0412#0e+01")
    with pytest.raises(FigureError, match="garbled"):
        buf.read_run(text, run_folder)


# ----------------------------------------------------------------------------
# Report and command
# ----------------------------------------------------------------------------

def test_report_prints_the_ratio_lowest_then_highest():
    figures = buf.static_figures(levels(idd_zero_ua=94.5, idd_one_ua=85.5))
    figures |= {"delay_ps": 40.0, "delay_rise_ps": 30.0, "delay_fall_ps": 40.0, "rate_gbps": 7.0,
                "rate_fail_gbps": 7.4}
    lines = buf.report(figures)
    assert [line for line in lines if line.startswith("itail_ratio ")] == ["itail_ratio = 0.95", "itail_ratio = 1.05"]
    names = [line.split(" = ")[0] for line in lines]
    assert names.count("itail_ratio") == 2
    assert all(names.count(name) == 1 for name in names if name != "itail_ratio")


def test_command_without_signoff_variables_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert buf.main() == 2


def test_ramp_fits_in_the_shortest_bit():
    assert buf.RAMP < 1e-9 / buf.TOP_GBPS / 2
