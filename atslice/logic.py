"""Cell functions in Liberty syntax, and the side states that sensitise each arc."""

import itertools
import re
from dataclasses import dataclass


@dataclass(frozen=True)
class CellFunction:
    inputs: tuple
    outputs: dict
    about: str


FUNCTIONS = {
    "atslice_xor2_1": CellFunction(("A", "B"), {"X": "A^B"}, "two-input exclusive OR"),
    "atslice_maj3_1": CellFunction(("A", "B", "C"), {"X": "(A&B)|(A&C)|(B&C)"},
                                   "three-input majority, the carry of a full adder"),
    "atslice_fa_1": CellFunction(("A", "B", "CI"), {"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"},
                                 "full adder"),
    "atslice_tsdly_1": CellFunction(("A",), {"X": "A"},
                                    "delay element, X follows A after the separation delay TD"),
    "atslice_tap_1": CellFunction((), {}, "well and substrate ties, no logic"),
}

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class ExpressionError(ValueError):
    """A function string that can't be read."""


def tokens(text):
    position, found = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()":
            raise ExpressionError(f"{text!r}: unexpected {symbol!r}")
        found.append(name or symbol)
        position = match.end()
    return found


def parse(text):
    """Parse into nested tuples: ('pin', name), ('not', x), (op, a, b) with op in & | ^."""
    items = tokens(text)
    if not items:
        raise ExpressionError(f"{text!r}: empty function")
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    # precedence, loosest first: | then ^ then &, with ! binding tightest
    def binary(level):
        operators = "|^&"
        if level == len(operators):
            return unary()
        node = binary(level + 1)
        while peek() == operators[level]:
            take()
            node = (operators[level], node, binary(level + 1))
        return node

    def unary():
        item = take() if peek() is not None else None
        if item == "!":
            return ("not", unary())
        if item == "(":
            node = binary(0)
            closing = take() if peek() is not None else None
            if closing != ")":
                raise ExpressionError(f"{text!r}: unbalanced parenthesis")
            return node
        if item is None or item in "!&|^()":
            raise ExpressionError(f"{text!r}: expected a pin, found {item!r}")
        return ("pin", item)

    tree = binary(0)
    if position != len(items):
        raise ExpressionError(f"{text!r}: unexpected {items[position]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise ExpressionError(f"pin {tree[1]} has no value")
        return int(values[tree[1]])
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def verilog(tree, top=True):
    """The same expression in Verilog operators."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return "~" + verilog(tree[1], False)
    text = f"{verilog(tree[1], False)} {kind} {verilog(tree[2], False)}"
    return text if top else f"({text})"


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(branch) for branch in tree[1:]))


@dataclass(frozen=True)
class Arc:
    """One input to one output in one side state, which sensitises it."""
    input: str
    output: str
    state: tuple
    sense: str

    @property
    def when(self):
        return "&".join(pin if value else "!" + pin for pin, value in self.state)

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{value}" for pin, value in self.state)


def arcs(function):
    """Every (input, output, side state) in which the output follows the input."""
    found = []
    for output, text in function.outputs.items():
        tree = parse(text)
        unknown = pins_of(tree) - set(function.inputs)
        if unknown:
            raise ExpressionError(f"{output} = {text}: {sorted(unknown)[0]} is not an input")
        for pin in function.inputs:
            others = [other for other in function.inputs if other != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, values))
                low = evaluate(tree, {**dict(state), pin: 0})
                high = evaluate(tree, {**dict(state), pin: 1})
                if low != high:
                    found.append(Arc(pin, output, state, "positive_unate" if high else "negative_unate"))
    return found


def vectors(function):
    """Every input vector, as a tuple of (pin, value)."""
    return [tuple(zip(function.inputs, values))
            for values in itertools.product((0, 1), repeat=len(function.inputs))]
