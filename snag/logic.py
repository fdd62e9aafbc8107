# ---------------------------------------------------------------------------
# logic.py  Liberty functions, side states and arc senses
# ---------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass, field

from .config import SnagError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


# ---------------------------------------------------------------------------
# Expressions
# ---------------------------------------------------------------------------
# Liberty binds ^ tighter than &, so the order from high to low is
# !, ^, &, |. Trees are nested tuples: ("pin", name), ("const", 0 or 1),
# ("not", x) and (op, x, y).

def tokens(text):
    out = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise SnagError(f"function '{text}': cannot read '{text[position:].strip()}' "
                            f"at character {position + 1}")
        name, constant, symbol = match.groups()
        if name:
            out.append(("pin", name))
        elif constant:
            out.append(("const", int(constant)))
        else:
            out.append((symbol, None))
        position = match.end()
    return out


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def fail(self, message):
        raise SnagError(f"function '{self.text}': {message} at token {self.position + 1}")

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.either()
        if self.position != len(self.tokens):
            self.fail(f"unexpected '{self.describe()}'")
        return tree

    def describe(self):
        kind, value = self.tokens[self.position]
        return str(value) if value is not None else kind

    def binary(self, symbol, operand, name):
        tree = operand()
        while self.peek() == symbol:
            self.take()
            tree = (name, tree, operand())
        return tree

    def either(self):
        return self.binary("|", self.both, "or")

    def both(self):
        return self.binary("&", self.exclusive, "and")

    def exclusive(self):
        return self.binary("^", self.unary, "xor")

    def unary(self):
        kind = self.peek()
        if kind is None:
            self.fail("expression ends early")
        if kind == "!":
            self.take()
            return ("not", self.unary())
        if kind == "(":
            self.take()
            tree = self.either()
            if self.peek() != ")":
                self.fail("missing ')'")
            self.take()
            return tree
        if kind in ("pin", "const"):
            return self.take()
        self.fail(f"unexpected '{self.describe()}'")


def parse(text):
    if not isinstance(text, str):
        raise SnagError(f"function {text!r} is not text")
    return Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise SnagError(f"no value for pin {tree[1]}")
        return 1 if values[tree[1]] else 0
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def names(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


# ---------------------------------------------------------------------------
# States and conditions
# ---------------------------------------------------------------------------

def states(pins):
    """Every assignment of the pins, counting up with the first pin as the MSB."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def term(state):
    """One state as a Liberty condition, such as 'A&!B'."""
    if not state:
        return None
    return "&".join(pin if level else "!" + pin for pin, level in state.items())


def condition_state(text, arc):
    """Index of the one side state of an arc in which a when condition holds.

    The condition is compared as a Boolean function over every level of the
    arc's inputs, so any spelling of a state's term is accepted. A condition
    that depends on the arc's own pin, holds in no state or in several, or
    holds where the pin does not steer the output is refused.
    """
    tree = parse(text)
    others = list(arc.states[0])
    unknown = names(tree) - set(others) - {arc.input}
    if unknown:
        raise SnagError(f"names {', '.join(sorted(unknown))}, which "
                        f"{'is not an input pin' if len(unknown) == 1 else 'are not input pins'}")
    held = []
    for state in states(others):
        low, high = evaluate(tree, {**state, arc.input: 0}), evaluate(tree, {**state, arc.input: 1})
        if low != high:
            raise SnagError(f"depends on {arc.input}, the pin of the arc itself")
        if low:
            held.append(state)
    if not held:
        raise SnagError("holds in no state")
    idle = [state for state in held if state not in arc.states]
    if idle:
        raise SnagError(f"holds in {term(idle[0])}, in which {arc.input} does not steer {arc.output}")
    if len(held) > 1:
        raise SnagError(f"holds in {len(held)} side states ({', '.join(term(state) for state in held)}), "
                        f"not in exactly one")
    return arc.states.index(held[0])


# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------

SENSES = {1: "positive_unate", -1: "negative_unate"}


@dataclass
class Group:
    sense: str
    when: str | None
    state: dict


@dataclass
class Arc:
    input: str
    output: str
    function: str
    states: list = field(default_factory=list)
    senses: list = field(default_factory=list)
    three_state: bool = False

    @property
    def unate(self):
        return len(set(self.senses)) == 1

    @property
    def sense(self):
        return SENSES[self.senses[0]] if self.unate else "non_unate"

    def groups(self):
        """One group without a condition for an arc with one side state, else one for each state."""
        if len(self.states) == 1:
            return [Group(SENSES[self.senses[0]], None, self.states[0])]
        return [Group(SENSES[sense], term(state), state) for state, sense in zip(self.states, self.senses)]


def side_states(tree, pin, inputs):
    """(state of the other inputs, +1 or -1) for each state in which pin steers the output."""
    others = [name for name in inputs if name != pin]
    found = []
    for state in states(others):
        low = evaluate(tree, {**state, pin: 0})
        high = evaluate(tree, {**state, pin: 1})
        if low != high:
            found.append((state, 1 if high else -1))
    return found


def cell_arcs(functions, inputs, three_state=None):
    """Every arc of a combinational cell, with its side states and senses.

    An output with a three_state condition (disabled while it holds) gets its
    data arcs only in enabled states, and one arc from each pin of the
    condition. The states of that arc are the levels of the other inputs in
    which the pin alone enables the output, and its sense is the level the
    output is driven to (+1 high, -1 low).
    """
    three_state = three_state or {}
    arcs = []
    for output, text in functions.items():
        tree = parse(text)
        unknown = names(tree) - set(inputs)
        if unknown:
            raise SnagError(f"function {output} = '{text}' uses {', '.join(sorted(unknown))}, "
                            f"which are not input pins ({', '.join(inputs)})")
        disabled = parse(three_state[output]) if output in three_state else ("const", 0)
        unknown = names(disabled) - set(inputs)
        if unknown:
            raise SnagError(f"three_state {output} = '{three_state[output]}' uses "
                            f"{', '.join(sorted(unknown))}, which are not input pins")
        for pin in inputs:
            found = [(state, sense) for state, sense in side_states(tree, pin, inputs)
                     if not evaluate(disabled, {**state, pin: 0})
                     and not evaluate(disabled, {**state, pin: 1})]
            if found:
                arcs.append(Arc(pin, output, text, [s for s, _ in found], [d for _, d in found]))
        for pin in sorted(names(disabled)):
            found = []
            for state in states([name for name in inputs if name != pin]):
                if evaluate(disabled, {**state, pin: 1}) != evaluate(disabled, {**state, pin: 0}):
                    enabled = {**state, pin: 0 if evaluate(disabled, {**state, pin: 1}) else 1}
                    found.append((state, 1 if evaluate(tree, enabled) else -1))
            if found:
                arcs.append(Arc(pin, output, text, [s for s, _ in found], [d for _, d in found],
                                three_state=True))
    return arcs


def enabling_level(arc, three_state):
    """Level of a three-state arc's pin that enables the output."""
    disabled = parse(three_state)
    state = arc.states[0]
    return 0 if evaluate(disabled, {**state, arc.input: 1}) else 1
