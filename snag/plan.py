# ---------------------------------------------------------------------------
# plan.py  pins, arcs, side states and points of a cell
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

from . import logic
from .config import CELLS, NETLISTS, SUPPLY_PINS, SnagError
from .law import factor
from .spice import read_subckt


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

@dataclass
class CellPlan:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    arcs: list
    three_state: dict = field(default_factory=dict)


def netlist_path(corner, cell):
    return NETLISTS / corner.name / f"{cell}.spice"


def need_netlist(corner, cell):
    path = netlist_path(corner, cell)
    if not path.is_file():
        raise SnagError(f"missing netlist {path} (run python3 -m snag netlists and python3 -m snag age)")
    return path


def plan_cell(cell, corner):
    """Pins and arcs of a cell, with its ports read from the plain netlist of a fresh corner."""
    definition = CELLS[cell]
    path = need_netlist(corner, cell)
    subckt = read_subckt(path, cell)
    outputs = list(definition.functions)
    missing = [pin for pin in outputs + list(SUPPLY_PINS) if pin not in subckt.ports]
    if missing:
        raise SnagError(f"{path}: .subckt {cell} has no port {', '.join(missing)}")
    inputs = [pin for pin in subckt.ports if pin not in outputs and pin not in SUPPLY_PINS]
    arcs = logic.cell_arcs(definition.functions, inputs, definition.three_state)
    if not arcs:
        raise SnagError(f"{cell}: the functions give no timing arc")
    return CellPlan(cell, list(subckt.ports), inputs, outputs, dict(definition.functions), arcs,
                    dict(definition.three_state))


def most_aged(corner, corners):
    """The aged corner of the same process with the largest scheme factor, None if none."""
    aged = [c for c in corners.values() if c.process == corner.process and not c.fresh]
    if not aged:
        return None
    return max(aged, key=lambda c: (factor(c.scheme, c.process), c.life or 0.0, c.name))


# ---------------------------------------------------------------------------
# Arcs, states and points
# ---------------------------------------------------------------------------

def arc_key(arc):
    return f"{arc.input}>{arc.output}"


def state_key(state):
    return logic.term(dict(sorted(state.items()))) or "-"


@dataclass(frozen=True)
class Point:
    input: str
    output: str
    state: tuple
    slew: float
    load: float
    kind: str

    @property
    def key(self):
        return point_key(self.input, self.output, dict(self.state), self.slew, self.load)


def point_key(input_pin, output, state, slew, load):
    return f"{input_pin}>{output}|{state_key(state)}|{slew:.6g}|{load:.6g}"


def arc_points(arc, slews, loads, kind):
    return [Point(arc.input, arc.output, tuple(sorted(state.items())), slew, load, kind)
            for state in arc.states for slew in slews for load in loads]


def point_arc(plan, point):
    for arc in plan.arcs:
        if arc.input == point.input and arc.output == point.output:
            return arc
    raise SnagError(f"{plan.name}: no arc from {point.input} to {point.output}")


def point_sense(plan, point):
    """+1 when the output follows the input in the point's side state, -1 when it inverts."""
    state = dict(point.state)
    for arc in plan.arcs:
        if arc.input == point.input and arc.output == point.output:
            for other, sense in zip(arc.states, arc.senses):
                if other == state:
                    return sense
    raise SnagError(f"{plan.name}: {point.input} does not steer {point.output} in state {state_key(state)}")


def off_capacitance_states(plan):
    """(output, state) pairs that measure a three-state output with its driver off."""
    pairs = []
    for output, condition in plan.three_state.items():
        tree = logic.parse(condition)
        for state in logic.states(plan.inputs):
            if logic.evaluate(tree, state):
                pairs.append((output, state))
    return pairs


def capacitance_states(plan):
    """A sensitising state of the other inputs for each input pin."""
    states = {}
    for arc in plan.arcs:
        states.setdefault(arc.input, arc.states[0])
    return {pin: states.get(pin, {p: 0 for p in plan.inputs if p != pin}) for pin in plan.inputs}


def leakage_states(plan):
    return logic.states(plan.inputs)
