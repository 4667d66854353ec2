# ============================================================================
# cells.py            logic of the characterised cells and their arcs
# ============================================================================

import itertools
import re
from dataclasses import dataclass

from .waves import EDGES

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()]))")


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Logic:
    pairs: tuple        # input pairs, (true pin, complement pin)
    outputs: dict       # output pin: Liberty function of the true pins


# Liberty functions are written on the true pin of each pair, because a legal
# pair always holds its complement pin at the opposite level.
LOGIC = {
    "ipcalm_buf_1": Logic(pairs=(("A", "A_N"),), outputs={"Y": "A", "Y_N": "!A"}),
    "ipcalm_and2_1": Logic(pairs=(("A", "A_N"), ("B", "B_N")), outputs={"Y": "A&B", "Y_N": "!(A&B)"}),
}


@dataclass(frozen=True)
class Arc:
    pin: str            # related input pin
    pin_edge: str
    output: str
    output_edge: str


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Event:
    pair: tuple         # the pair that switches
    edge: str           # edge of its true pin
    side: dict          # levels of the other true pins
    arcs: tuple

    def pin_edge(self, pin):
        """The edge of either pin of the switching pair."""
        if pin not in self.pair:
            raise LogicError(f"{pin} is not in the switching pair {self.pair}")
        return self.edge if pin == self.pair[0] else opposite(self.edge)


def evaluate(function, values):
    """The value (0 or 1) of a Liberty function with ! & | ^ and parentheses."""
    tokens, position = [], 0
    while position < len(function.rstrip()):
        match = TOKEN.match(function, position)
        if not match:
            raise LogicError(f"can't read {function!r} at {position}")
        tokens.append(match[1] or match[2])
        position = match.end()

    def atom(index):
        if index >= len(tokens):
            raise LogicError(f"{function!r} ends early")
        token = tokens[index]
        if token == "!":
            value, index = atom(index + 1)
            return 1 - value, index
        if token == "(":
            value, index = expression(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise LogicError(f"{function!r} lacks a )")
            return value, index + 1
        if token not in values:
            raise LogicError(f"{function!r} names {token}, which has no value")
        return int(values[token]), index + 1

    def expression(index):
        value, index = atom(index)
        while index < len(tokens) and tokens[index] in "&|^":
            operator = tokens[index]
            other, index = atom(index + 1)
            value = {"&": value & other, "|": value | other, "^": value ^ other}[operator]
        return value, index

    value, index = expression(0)
    if index != len(tokens):
        raise LogicError(f"{function!r} has extra {tokens[index]!r}")
    return value


def events(logic):
    """Every switching event of every pair, with the side states of the other
    pairs that make at least one output change, and its arcs on both pins of
    the pair."""
    found = []
    for pair in logic.pairs:
        others = [p[0] for p in logic.pairs if p != pair]
        for side_values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, side_values))
            for edge in EDGES:
                before, after = (0, 1) if edge == "rise" else (1, 0)
                arcs = []
                for output, function in logic.outputs.items():
                    old = evaluate(function, {**side, pair[0]: before})
                    new = evaluate(function, {**side, pair[0]: after})
                    if old == new:
                        continue
                    output_edge = "rise" if new > old else "fall"
                    arcs += [Arc(pair[0], edge, output, output_edge),
                             Arc(pair[1], opposite(edge), output, output_edge)]
                if arcs:
                    found.append(Event(pair, edge, side, tuple(arcs)))
    if not found:
        raise LogicError("no input pair changes any output")
    return found


def sense(logic, pin, output):
    """positive_unate or negative_unate of output on an input pin."""
    senses = set()
    for event in events(logic):
        for arc in event.arcs:
            if arc.pin == pin and arc.output == output:
                senses.add("positive_unate" if arc.pin_edge == arc.output_edge else "negative_unate")
    if len(senses) != 1:
        raise LogicError(f"{output} on {pin}: senses {sorted(senses)}")
    return senses.pop()
