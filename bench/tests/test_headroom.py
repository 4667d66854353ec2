# ============================================================================
# test_headroom.py    two-level headroom and steering study driver
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import headroom
from figures import FigureError, parse_figures
from headroom import CORNERS, HEADROOM_FIGURES, STATES, Variant
from runner import BenchError

ROOT = Path(__file__).resolve().parents[2]
CASE_LOG = ROOT / "tests" / "cases" / "bench" / "headroom_run.out"

# chosen AND2: 6 um upper pair, 4 um lower pair, one dummy device under B_N
CHOSEN = Variant(6, 4, "device")


def states(values):
    return {f"steer_pct_{state}": value for state, value in zip(STATES, values)}


def row(steer_pct, itail_ratio=1.0):
    return {"steer_pct": steer_pct, "itail_ratio": itail_ratio}


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def test_reads_every_figure_of_a_run():
    figures = parse_figures(CASE_LOG.read_text(), HEADROOM_FIGURES)
    assert figures["steer_pct_11"] == 95.9624 and figures["tail_vsat2_v"] == 0.44202
    assert headroom.lowest_steer(figures) == (95.9624, "11")


def test_missing_figure_fails():
    text = CASE_LOG.read_text().replace("steer_pct_01 =", "steer_01 =")
    with pytest.raises(FigureError, match="steer_pct_01"):
        parse_figures(text, HEADROOM_FIGURES)


@pytest.mark.parametrize("old, new", [
    ("itail_ratio = 0.996433", "itail_ratio = 0.996433uA"),
    ("tail_v_11 = 0.431055", "tail_v_11 = nan"),
    ("out_low_v = 0.814433", "out_low_v = "),
])
def test_garbled_figure_fails(old, new):
    text = CASE_LOG.read_text()
    assert old in text
    with pytest.raises(FigureError, match="garbled"):
        parse_figures(text.replace(old, new), HEADROOM_FIGURES)


def test_driver_fails_on_a_garbled_run(monkeypatch, tmp_path, capsys):
    garbled = CASE_LOG.read_text().replace("steer_pct_11 = 95.9624", "steer_pct_11 = 9x.9624")
    monkeypatch.setattr(headroom, "run_deck", lambda *args: garbled)
    assert headroom.main(["table", str(tmp_path), "6/4:device"]) == 1
    assert "garbled" in capsys.readouterr().err


def test_driver_fails_on_a_missing_figure(monkeypatch, tmp_path, capsys):
    missing = CASE_LOG.read_text().replace("steer_load_pct_10 =", "* steer_load_pct_10 =")
    monkeypatch.setattr(headroom, "run_deck", lambda *args: missing)
    assert headroom.main(["table", str(tmp_path), "6/4:device"]) == 1
    assert "steer_load_pct_10" in capsys.readouterr().err


def test_driver_prints_figures_of_a_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(headroom, "run_deck", lambda *args: CASE_LOG.read_text())
    assert headroom.main(["table", str(tmp_path), "6/4:device"]) == 0
    printed = parse_figures(capsys.readouterr().out)
    for corner in CORNERS:
        assert printed[f"table_u6_l4_device_{corner}_steer_pct"] == 95.96
        assert printed[f"table_u6_l4_device_{corner}_tail_vsat2_v"] == 0.44202


def test_every_study_prints_each_figure_once(monkeypatch, tmp_path, capsys):
    names = [*headroom.CHAIN_FIGURES, *headroom.LATCH_FIGURES, *headroom.CIN_FIGURES]
    text = CASE_LOG.read_text() + "".join(f"{name} = {index + 1}.5\n" for index, name in enumerate(names))
    monkeypatch.setattr(headroom, "run_deck", lambda *args: text)
    assert headroom.main(["all", str(tmp_path)]) == 0
    printed = parse_figures(capsys.readouterr().out)
    assert printed["smallest_plain_upper_um"] == 2 and printed["smallest_plain_lower_um"] == 4
    assert printed["steer_u8_l8_shift300mv_slow_pct"] == 95.96
    assert printed["chain_u2_l4_device_slow_spread_ps"] == pytest.approx(1.0)
    assert printed["cin_u2_l4_pair_typ_b_n_ff"] == 32.5


def test_usage_is_refused():
    assert headroom.main([]) == 2
    assert headroom.main(["sweep"]) == 2


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, lowest", [
    ([99.0, 97.0, 98.0, 96.0], (96.0, "11")),
    ([96.0, 98.0, 97.0, 99.0], (96.0, "00")),
    ([98.0, 96.5, 97.0, 99.0], (96.5, "01")),
])
def test_lowest_steer_over_states_in_either_order(values, lowest):
    assert headroom.lowest_steer(states(values)) == lowest


def test_lowest_steer_needs_every_state():
    figures = states([99.0, 98.0, 97.0, 96.0])
    del figures["steer_pct_10"]
    with pytest.raises(FigureError, match="10"):
        headroom.lowest_steer(figures)


@pytest.mark.parametrize("value", [100.5, -0.1, math.nan, math.inf])
def test_steering_share_outside_0_to_100_fails(value):
    with pytest.raises(FigureError):
        headroom.lowest_steer(states([99.0, 98.0, 97.0, value]))


@pytest.mark.parametrize("steer_pct, ok", [(94.99, False), (95.0, True), (95.01, True)])
def test_steering_just_past_the_floor(steer_pct, ok):
    assert headroom.STEER_FLOOR_PCT == 95.0
    assert headroom.meets(row(steer_pct)) is ok


@pytest.mark.parametrize("ratio, ok", [(0.9499, False), (0.95, True), (1.05, True), (1.0501, False)])
def test_tail_current_ratio_just_past_the_band(ratio, ok):
    assert headroom.meets(row(97.0, ratio)) is ok


def test_itail_ratio_is_the_lowest_state():
    figures = {"iref_ua": 100.0, **{f"itail_ua_{state}": value for state, value in zip(STATES, [99, 97, 98, 96.5])}}
    assert headroom.itail_ratio_lowest(figures) == pytest.approx(0.965)
    with pytest.raises(FigureError):
        headroom.itail_ratio_lowest({**figures, "iref_ua": 0.0})


def sizes(*entries):
    return {variant: {"typ": row(typ), "slow": row(slow)} for variant, typ, slow in entries}


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_meeting_size_in_either_order(order):
    entries = [(Variant(8, 8), 98.0, 97.0), (Variant(6, 4), 96.0, 95.2), (Variant(4, 4), 95.5, 94.9),
               (Variant(4, 6), 96.5, 95.1)]
    assert headroom.smallest_meeting(sizes(*entries[::order])) == Variant(6, 4)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_higher_worst_steering(order):
    entries = [(Variant(6, 4), 96.0, 95.2), (Variant(4, 6), 96.5, 95.6)]
    assert headroom.smallest_meeting(sizes(*entries[::order])) == Variant(4, 6)


def test_no_size_meets_when_one_corner_misses():
    assert headroom.smallest_meeting(sizes((Variant(8, 8), 95.8, 94.6), (Variant(8, 6), 95.2, 94.2))) is None


def test_size_with_a_corner_missing_does_not_meet():
    assert headroom.smallest_meeting({Variant(6, 4): {"typ": row(97.0)}}) is None


def test_size_outside_the_current_band_does_not_meet():
    entries = {Variant(2, 4, shift=0.3): {"typ": row(97.5, 0.881), "slow": row(97.4, 0.695)}}
    assert headroom.smallest_meeting(entries) is None


@pytest.mark.parametrize("order", [1, -1])
def test_best_steering_in_either_order(order):
    entries = [(Variant(8, 8), 95.8, 94.6), (Variant(8, 6), 95.2, 94.2), (Variant(2, 4), 82.3, 81.6)]
    assert headroom.best_steering(sizes(*entries[::order])) == Variant(8, 8)


@pytest.mark.parametrize("offsets, gap", [
    ({"rise_y": -26.3, "rise_y_n": 11.0, "fall_y": -6.3, "fall_y_n": 15.1}, 37.3),
    ({"rise_y": -6.3, "rise_y_n": 15.1, "fall_y": -26.3, "fall_y_n": 11.0}, 37.3),
])
def test_spread_is_the_larger_edge_in_either_order(offsets, gap):
    figures = {f"{name}_offset_ps": value for name, value in offsets.items()}
    assert headroom.spread(figures, ("rise", "fall"), "y_offset_ps", "y_n_offset_ps") == pytest.approx(gap)


@pytest.mark.parametrize("load, agrees", [(96.0, True), (96.95, True), (96.97, False), (95.05, True), (95.03, False)])
def test_methods_just_past_one_percent(load, agrees):
    assert headroom.methods_agree({"steer_pct_10": 96.0, "steer_load_pct_10": load}) is agrees


def test_largest_capacitance_over_states():
    figures = {f"cin_ff_a_{state}": value for state, value in zip(STATES, [6.1, 6.3, 5.9, 6.0])}
    assert headroom.largest_cin(figures, "a") == 6.3


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [(2, 1), (3, 2), (4, 2), (6, 3), (8, 4), (0.5, 1)])
def test_fingers_of_at_most_2_um(width, count):
    assert headroom.fingers(width) == count


def test_no_fingers_for_no_width():
    with pytest.raises(ValueError):
        headroom.fingers(0)


def test_variant_lines():
    lines = headroom.variant_lines(Variant(6, 4, "device", 0.3))
    assert lines == [".param upper_w=6u upper_ng=3", ".param lower_w=4u lower_ng=2", ".param structure=3 shift=0.3"]


def test_sizes_of_the_command_line():
    assert headroom.parse_sizes("2/4,6/4:device") == [Variant(2, 4), Variant(6, 4, "device")]
    for text in ("6", "6/x", "6/4:nokit"):
        with pytest.raises(ValueError):
            headroom.parse_sizes(text)


def test_every_structure_has_a_deck_branch():
    for deck in (headroom.HEADROOM_DECK, headroom.CHAIN_DECK, headroom.CIN_DECK):
        text = deck.read_text()
        for name, code in headroom.STRUCTURES.items():
            if code:
                assert f"(structure == {code})" in text and f"and2_{name}\n" in text, (deck.name, name)


# ----------------------------------------------------------------------------
# Second method on the cell
# ----------------------------------------------------------------------------

# The lower pair's share from its device currents against the loads' split
# of the supply current, at one point: the chosen AND2 at the typical corner
# with A = 1, B = 0.
def test_device_and_load_currents_agree(tmp_path):
    job = headroom.Job("method", headroom.HEADROOM_DECK, "typ", CHOSEN, HEADROOM_FIGURES)
    try:
        figures = headroom.run_all([job], tmp_path, workers=1)["method", "typ", CHOSEN]
    except (BenchError, FigureError) as error:
        pytest.fail(str(error))
    print(f"typ {CHOSEN.tag}: device {figures['steer_pct_10']:.3f}%, loads {figures['steer_load_pct_10']:.3f}%")
    assert headroom.methods_agree(figures), figures
    assert abs(figures["vbn_sense_v"] - figures["vbn_v"]) <= 1e-3, figures
