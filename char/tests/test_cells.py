# ============================================================================
# test_cells.py       Liberty functions, events and senses
# ============================================================================

import pytest

from char.cells import Logic, LogicError, evaluate, events, sense

AND2 = Logic(pairs=(("A", "A_N"), ("B", "B_N")), outputs={"Y": "A&B", "Y_N": "!(A&B)"})


@pytest.mark.parametrize("function, values, expected", [
    ("A", {"A": 1}, 1),
    ("!A", {"A": 1}, 0),
    ("A&B", {"A": 1, "B": 0}, 0),
    ("A&B", {"A": 0, "B": 1}, 0),
    ("A|B", {"A": 0, "B": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
])
def test_evaluates_functions(function, values, expected):
    assert evaluate(function, values) == expected


@pytest.mark.parametrize("function", ["A &", "(A", "A B", "A + B", "C"])
def test_garbled_function_fails(function):
    with pytest.raises(LogicError):
        evaluate(function, {"A": 1, "B": 0})


def test_buffer_has_a_rise_and_a_fall_event_on_both_pins():
    found = events(Logic(pairs=(("A", "A_N"),), outputs={"Y": "A", "Y_N": "!A"}))
    assert [event.edge for event in found] == ["rise", "fall"]
    arcs = {(arc.pin, arc.pin_edge, arc.output, arc.output_edge) for arc in found[0].arcs}
    assert arcs == {("A", "rise", "Y", "rise"), ("A_N", "fall", "Y", "rise"),
                    ("A", "rise", "Y_N", "fall"), ("A_N", "fall", "Y_N", "fall")}


def test_side_state_that_blocks_an_input_gives_no_event():
    found = events(AND2)
    for event in found:
        other = "B" if event.pair[0] == "A" else "A"
        assert event.side == {other: 1}
    assert len(found) == 4


def test_senses_follow_the_function_and_the_pair():
    buffer = Logic(pairs=(("A", "A_N"),), outputs={"Y": "A", "Y_N": "!A"})
    assert sense(buffer, "A", "Y") == "positive_unate"
    assert sense(buffer, "A_N", "Y") == "negative_unate"
    assert sense(buffer, "A", "Y_N") == "negative_unate"
    assert sense(buffer, "A_N", "Y_N") == "positive_unate"


def test_output_that_never_changes_fails():
    with pytest.raises(LogicError, match="no input pair"):
        events(Logic(pairs=(("A", "A_N"),), outputs={"Y": "A&!A"}))


def test_pin_edge_of_an_event_in_both_directions():
    buffer = Logic(pairs=(("A", "A_N"),), outputs={"Y": "A", "Y_N": "!A"})
    rise, fall = events(buffer)
    assert (rise.pin_edge("A"), rise.pin_edge("A_N")) == ("rise", "fall")
    assert (fall.pin_edge("A"), fall.pin_edge("A_N")) == ("fall", "rise")
    with pytest.raises(LogicError, match="not in the switching pair"):
        rise.pin_edge("B")
