# ---------------------------------------------------------------------------
# liberty.py  Liberty writer, reader and read-back check
# ---------------------------------------------------------------------------
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import grid, lef, logic
from .config import (BUILD, CELLS, CHAR, DUTY, MAX_TRANSITION_NS, SCHEMES, UNITS, YEAR_S, SnagError,
                     cell_set, replace_file, short)
from .pending import PENDING, read as read_pending

LIB = BUILD / "lib"
LIBRARY_PREFIX = "snag_sky130_fd_sc_hd__"


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_TABLES = ("rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
CONDITION_WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]")

# Relative agreement asked of a table read back, well above the ten digits written
READ_BACK_TOLERANCE = 1e-8

# Relative gap allowed between a three-state output's total load index and
# its external load plus pin capacitance, far below the six digits simulated
INDEX_TOLERANCE = 1e-9

# Relative gap allowed between cell_leakage_power and the mean of the states.
# Both are written to six significant digits, each rounded by up to 5e-6.
LEAKAGE_MEAN_TOLERANCE = 1e-5


# ---------------------------------------------------------------------------
# Numbers and names
# ---------------------------------------------------------------------------

def number(value):
    """Fixed-point text with ten significant digits and no exponent."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {value}")
    if value == 0:
        return "0.0"
    digits = max(1, 9 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def condition_name(corner):
    """Operating condition named as the kit names its corners (tt_025C_1v80, ff_n40C_1v95)."""
    temp = round(corner.temp)
    temp_text = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    return f"{corner.process}_{temp_text}C_{corner.vdd:.2f}".replace(".", "v")


def library_name(corner):
    return LIBRARY_PREFIX + corner.name


def sdf_condition(when):
    text = when.replace("&", " && ").replace("|", " || ").replace("^", " ^ ")
    return " ".join(text.split())


def quote(text):
    return f'"{text}"'


# ---------------------------------------------------------------------------
# Characterisation input
# ---------------------------------------------------------------------------

@dataclass
class CellData:
    name: str
    path: Path
    data: dict
    area: float


def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as err:
        raise SnagError(f"{path}:{err.lineno}: garbled JSON ({err.msg})") from err
    except UnicodeDecodeError as err:
        raise SnagError(f"{path}: garbled JSON ({err})") from err


def need(condition, path, message):
    if not condition:
        raise SnagError(f"{path}: {message}")


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_axis(axis, path, label):
    need(isinstance(axis, list) and axis and all(finite(v) and v > 0 for v in axis), path,
         f"{label} must be a list of positive numbers")
    need(all(b > a for a, b in zip(axis, axis[1:])), path, f"{label} must rise strictly")


def check_table(table, rows, columns, path, label):
    need(isinstance(table, list) and len(table) == rows, path,
         f"{label} has {len(table) if isinstance(table, list) else 'no'} rows, index_1 has {rows}")
    for row_no, row in enumerate(table):
        need(isinstance(row, list) and len(row) == columns, path,
             f"{label} row {row_no} has {len(row) if isinstance(row, list) else 'no'} values, "
             f"index_2 has {columns}")
        need(all(finite(v) for v in row), path, f"{label} row {row_no} holds a value that is not a number")


def condition_ok(when, inputs):
    """Names, 0 and 1 joined by single &, | and ^, with ! and parentheses."""
    words = CONDITION_WORD.findall(when)
    if "".join(words) != when.replace(" ", ""):
        return False
    operand, depth = True, 0
    for word in words:
        if operand:
            if word == "(":
                depth += 1
            elif word in inputs or word in ("0", "1"):
                operand = False
            elif word != "!":
                return False
        elif word == ")" and depth > 0:
            depth -= 1
        elif word in ("&", "|", "^"):
            operand = True
        else:
            return False
    return not operand and depth == 0


def check_condition(when, inputs, path, label):
    if when is None:
        return
    need(isinstance(when, str), path, f"{label} has an unreadable condition {when!r}")
    unknown = sorted({word for word in CONDITION_WORD.findall(when) if word[0].isalpha() or word[0] == "_"}
                     - set(inputs))
    need(not unknown, path, f"{label} has an unreadable condition {when!r}: {', '.join(unknown)} "
                            f"{'is not an input pin' if len(unknown) == 1 else 'are not input pins'}")
    need(condition_ok(when, inputs), path, f"{label} has an unreadable condition {when!r}")


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

def cell_logic(cell, inputs, path):
    """{(input, output, three-state): arc} from the cell's configured functions."""
    definition = CELLS[cell]
    try:
        arcs = logic.cell_arcs(definition.functions, list(inputs), definition.three_state)
    except SnagError as err:
        raise SnagError(f"{path}: {err}") from err
    return {(arc.input, arc.output, arc.three_state): arc for arc in arcs}


def group_state(arcs, related, output, kind, when, sense, path, label):
    """The term of the side state that a combinational group times, or a three-state group's own when.

    A combinational group without a when must belong to an arc with one side
    state. With a when, the condition must be exactly one sensitising state of
    the arc, and a given sense must be that state's.
    """
    if kind != "combinational":
        return when
    arc = arcs.get((related, output, False))
    need(arc is not None, path, f"{label}: {related} does not steer {output} in the cell's function")
    if when is None:
        need(len(arc.states) == 1, path,
             f"{label} has no when, but {related} steers {output} in {len(arc.states)} side states "
             f"({', '.join(state_text(state) for state in arc.states)}), each of which needs its own group")
        number = 0
    else:
        try:
            number = logic.condition_state(when, arc)
        except SnagError as err:
            raise SnagError(f"{path}: {label} when '{when}': {err}") from err
    expected = logic.SENSES[arc.senses[number]]
    need(sense is None or sense == expected, path,
         f"{label} has sense {sense}, but side state {state_text(arc.states[number])} gives {expected}")
    return logic.term(arc.states[number])


def state_text(state):
    return logic.term(state) or "(none)"


def check_cell(data, path, cell, corner, macro):
    need(isinstance(data, dict), path, "top level is not an object")
    for key in ("cell", "corner", "vdd", "temp", "units", "pins", "arcs", "leakage", "cell_leakage_power",
                "misses"):
        need(key in data, path, f"missing '{key}'")
    need(data["cell"] == cell, path, f"holds cell {data['cell']}, expected {cell}")
    need(data["corner"] == corner.name, path, f"holds corner {data['corner']}, expected {corner.name}")
    need(finite(data["vdd"]) and abs(data["vdd"] - corner.vdd) < 1e-6, path,
         f"vdd {data['vdd']} differs from corner {corner.name} ({corner.vdd})")
    need(finite(data["temp"]) and abs(data["temp"] - corner.temp) < 1e-6, path,
         f"temp {data['temp']} differs from corner {corner.name} ({corner.temp})")
    units = data["units"]
    need(isinstance(units, dict) and all(units.get(k) == v for k, v in UNITS.items()), path,
         f"units must be {UNITS}")

    # pins against the LEF
    pins = data["pins"]
    need(isinstance(pins, dict) and pins, path, "no pins")
    lef_pins = macro.signal_pins()
    need(set(pins) == set(lef_pins), path,
         f"pins {sorted(pins)} differ from the LEF pins {sorted(lef_pins)}")
    three_state = CELLS[cell].three_state
    for name, pin in pins.items():
        direction = pin.get("direction") if isinstance(pin, dict) else None
        need(direction in ("input", "output"), path, f"pin {name} has direction {direction!r}")
        need((lef_pins[name] or "").lower().startswith(direction), path,
             f"pin {name} is {direction} here and {lef_pins[name]} in the LEF")
        if direction == "input":
            for key in ("rise_capacitance", "fall_capacitance"):
                need(finite(pin.get(key)) and pin[key] > 0, path, f"pin {name} has no positive {key}")
        else:
            need(finite(pin.get("max_capacitance")) and pin["max_capacitance"] > 0, path,
                 f"pin {name} has no positive max_capacitance")
            if name in three_state:
                need(finite(pin.get("capacitance")) and pin["capacitance"] > 0, path,
                     f"three-state pin {name} has no capacitance measured with the driver off")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            need(key not in pin or (finite(pin[key]) and pin[key] > 0), path,
                 f"pin {name} {key} is not a positive number")

    # arcs
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    functions = cell_logic(cell, inputs, path)
    need(isinstance(data["arcs"], list) and data["arcs"], path, "no arcs")
    timings, powers = set(), set()
    for arc_no, arc in enumerate(data["arcs"]):
        need(isinstance(arc, dict), path, f"arc {arc_no} is not an object")
        label = f"arc {arc_no} ({arc.get('input')} to {arc.get('output')})"
        need(pins.get(arc.get("input"), {}).get("direction") == "input", path, f"{label} has no input pin")
        need(pins.get(arc.get("output"), {}).get("direction") == "output", path, f"{label} has no output pin")
        need(arc.get("sense") in SENSES, path, f"{label} has sense {arc.get('sense')!r}")
        kind = arc.get("timing_type", "combinational")
        need(kind in TIMING_TYPES, path, f"{label} has timing_type {kind!r}")
        check_condition(arc.get("when"), inputs, path, label)
        timed = group_state(functions, arc["input"], arc["output"], kind, arc.get("when"), arc["sense"], path,
                            label)
        key = (arc["input"], arc["output"], timed, kind)
        need(key not in timings, path, f"{label} repeats the timing group of an earlier arc")
        timings.add(key)
        check_axis(arc.get("index_1"), path, f"{label} index_1")
        check_axis(arc.get("index_2"), path, f"{label} index_2")
        rows, columns = len(arc["index_1"]), len(arc["index_2"])
        if arc["output"] in three_state:
            check_total_index(arc, pins[arc["output"]], path, label)
        else:
            need("external_loads" not in arc, path, f"{label} has external loads but drives no three-state pin")
        required = {"combinational": DELAY_TABLES, "three_state_enable": DELAY_TABLES,
                    "three_state_disable": ("cell_rise", "cell_fall")}[kind]
        for name in required:
            need(name in arc, path, f"{label} has no {name}")
        if kind == "three_state_disable":
            need(arc.get("zero_transitions") is True and not any(name in arc for name in SLEW_TABLES), path,
                 f"{label} must have zero transitions and no transition table")
        need(any(name in arc for name in DELAY_TABLES), path, f"{label} has no delay table")
        for name in DELAY_TABLES + POWER_TABLES:
            if name in arc:
                check_table(arc[name], rows, columns, path, f"{label} {name}")
        for name in SLEW_TABLES:
            if name in arc:
                need(all(v > 0 for row in arc[name] for v in row), path, f"{label} {name} is not positive")
        states = arc.get("states", [])
        need(isinstance(states, list), path, f"{label} states is not a list")
        for state_no, state in enumerate(states):
            need(isinstance(state, dict), path, f"{label} state {state_no} is not an object")
            for name in DELAY_TABLES + POWER_TABLES:
                if name in state:
                    check_table(state[name], rows, columns, path, f"{label} state {state_no} {name}")
        has_power = [name in arc for name in POWER_TABLES]
        if kind == "combinational":
            for name in POWER_TABLES:
                need(name in arc, path, f"{label} has no {name}")
        need(all(has_power) or not any(has_power), path, f"{label} has only one power table")
        if all(has_power):
            key = (arc["input"], arc["output"], timed)
            need(key not in powers, path, f"{label} repeats the internal power of an earlier arc")
            powers.add(key)

    # every side state of every data arc timed
    for (pin, output, three_state_arc), arc in functions.items():
        if three_state_arc:
            continue
        for state in arc.states:
            need((pin, output, logic.term(state), "combinational") in timings, path,
                 f"arc {pin} to {output} has no timing group for side state {state_text(state)}")

    # leakage
    leakage = data["leakage"]
    need(isinstance(leakage, list) and leakage, path, "no leakage states")
    for state in leakage:
        need(isinstance(state, dict) and finite(state.get("power")), path, f"leakage state {state!r} has no power")
        need(state["power"] > 0, path,
             f"leakage state {state.get('when') or '(no when)'} has power {state['power']} nW, not positive")
        check_condition(state.get("when"), inputs, path, "a leakage state")
    total = data["cell_leakage_power"]
    need(finite(total), path, "cell_leakage_power is not a number")
    mean = sum(state["power"] for state in leakage) / len(leakage)
    need(abs(total - mean) <= LEAKAGE_MEAN_TOLERANCE * mean, path,
         f"cell_leakage_power {total} nW is not the mean {mean:.6g} nW of the leakage states")

    # centres of the refinement that miss the bound at this corner
    need(isinstance(data["misses"], list), path, "misses is not a list")
    for miss in data["misses"]:
        need(isinstance(miss, dict) and all(isinstance(miss.get(key), str) for key in ("input", "output", "table"))
             and all(finite(miss.get(key)) for key in ("slew", "load", "direct", "estimate")), path,
             f"miss {miss!r} lacks its input, output, table, slew, load, direct or estimate")


def miss_text(cell, corner, misses):
    """The worst centre that misses the bound, with its figures in ps."""
    worst = max(misses, key=lambda m: (abs(m["direct"] - m["estimate"]), m["table"], m["slew"], m["load"]))
    table = worst["table"].split(" ", 1)[-1]
    bound = grid.tolerance(worst["direct"], grid.BOUND_RELATIVE, grid.BOUND_FLOOR_NS)
    return (f"{short(cell)} at {corner}: {len(misses)} grid cell centres miss the bound after the refinement, "
            f"the worst in {worst['input']} to {worst['output']} {table} at slew {worst['slew'] * 1000:.4g} ps "
            f"and load {worst['load'] * 1000:.4g} fF, table {worst['estimate'] * 1000:.4g} ps against "
            f"ngspice {worst['direct'] * 1000:.4g} ps, {abs(worst['direct'] - worst['estimate']) * 1000:.3g} ps "
            f"apart against {bound * 1000:.3g} ps")


def check_total_index(arc, pin, path, label):
    """The load index of a three-state output is its external load plus the pin's capacitance."""
    loads = arc.get("external_loads")
    need(isinstance(loads, list) and len(loads) == len(arc["index_2"]), path,
         f"{label} has no external load for each index_2 entry")
    for total, load in zip(arc["index_2"], loads):
        need(finite(load) and load > 0, path, f"{label} external load {load!r} is not a positive number")
        need(abs(total - load - pin["capacitance"]) <= INDEX_TOLERANCE * total, path,
             f"{label} index_2 entry {total} is not the external load {load} plus the pin "
             f"capacitance {pin['capacitance']}")


def load_cell(path, cell, corner, lef_path=None):
    if cell not in CELLS:
        raise SnagError(f"unknown cell '{cell}'")
    macro = lef.macro(cell, lef_path)
    data = load_json(path)
    check_cell(data, path, cell, corner, macro)
    return CellData(cell, Path(path), data, macro.area)


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

class Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text if text else "")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, index_1, index_2, values):
        self.open(f"{kind} ({quote(template)})")
        self.line(f"index_1 ({quote(', '.join(number(v) for v in index_1))});")
        self.line(f"index_2 ({quote(', '.join(number(v) for v in index_2))});")
        rows = [quote(", ".join(number(v) for v in row)) for row in values]
        pad = " " * len("values (")
        if len(rows) == 1:
            self.line(f"values ({rows[0]});")
        else:
            self.line(f"values ({rows[0]}, \\")
            for row in rows[1:-1]:
                self.line(f"{pad}{row}, \\")
            self.line(f"{pad}{rows[-1]});")
        self.close()


def delay_template(rows, columns):
    return f"delay_template_{rows}x{columns}"


def power_template(rows, columns):
    return f"power_template_{rows}x{columns}"


def header(text, corner, cells, source):
    text.line(f"/* Generated by `snag liberty` from SNAG's own ngspice runs ({source}). */")
    text.open(f"library ({quote(library_name(corner))})")

    # ageing
    if not corner.fresh:
        years = corner.life / YEAR_S
        scheme = SCHEMES.get(corner.scheme, corner.scheme)
        text.line(f"/* PMOS thresholds aged by dynamic NBTI, scheme {corner.scheme} ({scheme}). */")
        text.line(f"/* Life {number(corner.life)} s ({years:g} years), duty cycle {DUTY}. */")

    # units
    text.line('technology ("cmos");')
    text.attribute("delay_model", quote("table_lookup"))
    text.attribute("time_unit", quote("1ns"))
    text.attribute("voltage_unit", quote("1V"))
    text.attribute("current_unit", quote("1mA"))
    text.attribute("leakage_power_unit", quote("1nW"))
    text.attribute("pulling_resistance_unit", quote("1kohm"))
    text.line('capacitive_load_unit (1, "pf");')

    # thresholds
    for name, value in [("input_threshold_pct_rise", 50.0),
                        ("input_threshold_pct_fall", 50.0),
                        ("output_threshold_pct_rise", 50.0),
                        ("output_threshold_pct_fall", 50.0),
                        ("slew_lower_threshold_pct_rise", 20.0),
                        ("slew_lower_threshold_pct_fall", 20.0),
                        ("slew_upper_threshold_pct_rise", 80.0),
                        ("slew_upper_threshold_pct_fall", 80.0),
                        ("slew_derate_from_library", 1.0),
                        ("default_max_transition", MAX_TRANSITION_NS)]:
        text.attribute(name, number(value))

    # operating conditions
    text.attribute("nom_process", number(1.0))
    text.attribute("nom_voltage", number(corner.vdd))
    text.attribute("nom_temperature", number(corner.temp))
    text.open(f"operating_conditions ({quote(condition_name(corner))})")
    text.attribute("process", number(1.0))
    text.attribute("voltage", number(corner.vdd))
    text.attribute("temperature", number(corner.temp))
    text.attribute("tree_type", quote("balanced_tree"))
    text.close()
    text.attribute("default_operating_conditions", quote(condition_name(corner)))
    for supply, volts in [("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)]:
        text.line(f"voltage_map ({quote(supply)}, {number(volts)});")

    # templates
    # Each template carries the axes of the first table of its size, because
    # ABC's Liberty reader crashes on a template without indices. Every table
    # states its own.
    sizes = {}
    for cell in cells:
        for arc in cell.data["arcs"]:
            sizes.setdefault((len(arc["index_1"]), len(arc["index_2"])), (arc["index_1"], arc["index_2"]))
    for kind, name, variable_1 in (("lu_table_template", delay_template, "input_net_transition"),
                                   ("power_lut_template", power_template, "input_transition_time")):
        for (rows, columns), (index_1, index_2) in sorted(sizes.items()):
            text.open(f"{kind} ({quote(name(rows, columns))})")
            text.attribute("variable_1", quote(variable_1))
            text.attribute("variable_2", quote("total_output_net_capacitance"))
            text.line(f"index_1 ({quote(', '.join(number(v) for v in index_1))});")
            text.line(f"index_2 ({quote(', '.join(number(v) for v in index_2))});")
            text.close()


PG_PINS = [("VGND", "primary_ground", "VNB"),
           ("VNB",  "pwell",          None),
           ("VPB",  "nwell",          None),
           ("VPWR", "primary_power",  "VPB")]


def write_cell(text, cell):
    data = cell.data
    text.line("")
    text.open(f"cell ({quote(cell.name)})")
    text.attribute("area", number(cell.area))

    # leakage
    text.attribute("cell_leakage_power", number(data["cell_leakage_power"]))
    for state in data["leakage"]:
        text.open("leakage_power ()")
        text.attribute("value", number(state["power"]))
        if state.get("when"):
            text.attribute("when", quote(state["when"]))
        text.attribute("related_pg_pin", quote("VPWR"))
        text.close()

    # supplies
    for name, kind, bias in PG_PINS:
        text.open(f"pg_pin ({quote(name)})")
        text.attribute("pg_type", quote(kind))
        text.attribute("voltage_name", quote(name))
        if bias:
            text.attribute("related_bias_pin", quote(bias))
        else:
            text.attribute("physical_connection", quote("device_layer"))
        text.close()

    # signal pins
    functions = CELLS[cell.name].functions
    three_state = CELLS[cell.name].three_state
    for name, pin in data["pins"].items():
        text.open(f"pin ({quote(name)})")
        text.attribute("direction", quote(pin["direction"]))
        text.attribute("related_power_pin", quote("VPWR"))
        text.attribute("related_ground_pin", quote("VGND"))
        capacitance = pin.get("capacitance")
        if capacitance is None and pin["direction"] == "input":
            capacitance = (pin["rise_capacitance"] + pin["fall_capacitance"]) / 2
        if capacitance is not None:
            text.attribute("capacitance", number(capacitance))
        for key in ("rise_capacitance", "fall_capacitance"):
            if key in pin:
                text.attribute(key, number(pin[key]))
        if pin["direction"] == "output":
            if name in functions:
                text.attribute("function", quote(functions[name]))
            if name in three_state:
                text.attribute("three_state", quote(three_state[name]))
            text.attribute("max_capacitance", number(pin["max_capacitance"]))
            arcs = [arc for arc in data["arcs"] if arc["output"] == name]
            for arc in arcs:
                write_timing(text, arc)
            for arc in arcs:
                if "rise_power" in arc:
                    write_power(text, arc)
        text.close()
    text.close()


def write_timing(text, arc):
    rows, columns = len(arc["index_1"]), len(arc["index_2"])
    text.open("timing ()")
    text.attribute("related_pin", quote(arc["input"]))
    text.attribute("timing_sense", quote(arc["sense"]))
    text.attribute("timing_type", quote(arc.get("timing_type", "combinational")))
    if arc.get("when"):
        text.attribute("when", quote(arc["when"]))
        text.attribute("sdf_cond", quote(sdf_condition(arc["when"])))
    for name in DELAY_TABLES:
        if name in arc:
            text.table(name, delay_template(rows, columns), arc["index_1"], arc["index_2"], arc[name])
    if arc.get("zero_transitions"):
        for name in SLEW_TABLES:
            text.open(f"{name} ({quote('scalar')})")
            text.line(f"values ({quote(number(0.0))});")
            text.close()
    text.close()


def write_power(text, arc):
    rows, columns = len(arc["index_1"]), len(arc["index_2"])
    text.open("internal_power ()")
    text.attribute("related_pin", quote(arc["input"]))
    if arc.get("when"):
        text.attribute("when", quote(arc["when"]))
    for name in POWER_TABLES:
        text.table(name, power_template(rows, columns), arc["index_1"], arc["index_2"], arc[name])
    text.close()


def library_text(corner, cells, source):
    text = Text()
    header(text, corner, cells, source)
    for cell in cells:
        write_cell(text, cell)
    text.close()
    return "\n".join(text.lines) + "\n"


def write_library(out, corner, cells, char_folder):
    """Write a library of the cells and fail unless it reads back as their results."""
    replace_file(out, library_text(corner, cells, Path(char_folder) / corner.name))
    compare(read(out), cells, out)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

@dataclass
class Complex:
    name: str
    args: list
    line: int
    arg_lines: list


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list
    line: int


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    attribute_lines: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    comments: list = field(default_factory=list)
    table: Table = None

    @property
    def name(self):
        return self.args[0] if self.args else None

    def groups_of(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def group(self, kind, name=None):
        for g in self.groups:
            if g.kind == kind and (name is None or g.name == name):
                return g
        return None

    def complex_of(self, name):
        return [c for c in self.complex if c.name == name]


TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\r?\n) |
    (?P<newline>\n) |
    (?P<comment>/\*.*?\*/) |
    (?P<string>"(?:[^"\\\n]|\\.|\\\n)*") |
    (?P<punct>[{}():;,]) |
    (?P<word>[^\s{}():;,"]+)
""", re.VERBOSE | re.DOTALL)


def tokens(text, path):
    line, position = 1, 0
    while position < len(text):
        unclosed = text.startswith("/*", position) and text.find("*/", position + 2) < 0
        match = None if unclosed else TOKEN.match(text, position)
        if not match:
            what = "comment" if text.startswith("/*", position) else "string" if text[position] == '"' else "text"
            raise SnagError(f"{path}:{line}: unterminated {what}")
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            yield "string", value[1:-1].replace("\\\n", ""), line
        elif kind == "comment":
            yield "comment", value[2:-2].strip(), line
        elif kind in ("punct", "word"):
            yield kind, value, line
        line += value.count("\n")
        position = match.end()
    yield "end", "", line


def simple_value(kind, value):
    if kind == "word":
        try:
            return float(value)
        except ValueError:
            return value
    return value


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.stream = tokens(text, path)
        self.comments = []
        self.advance()

    def advance(self):
        kind, value, line = next(self.stream)
        while kind == "comment":
            self.comments.append((value, line))
            kind, value, line = next(self.stream)
        self.kind, self.value, self.line = kind, value, line

    def fail(self, line, message):
        raise SnagError(f"{self.path}:{line}: {message}")

    def expect(self, punct, after):
        if self.kind != "punct" or self.value != punct:
            found = self.value or "end of file"
            self.fail(self.line, f"expected '{punct}' {after}, found '{found}'")
        self.advance()

    def body(self, group):
        while True:
            self.flush_comments(group)
            if self.kind == "end":
                if group.kind is not None:
                    self.fail(group.line, f"group {group.kind} ({', '.join(map(str, group.args))}) "
                                          f"is never closed")
                return
            if self.kind == "punct" and self.value == "}":
                if group.kind is None:
                    self.fail(self.line, "'}' without an open group")
                self.advance()
                return
            if group.kind is None and group.groups:
                self.fail(self.line, f"'{self.value}' after the end of group {group.groups[0].kind}")
            self.statement(group)

    def flush_comments(self, group):
        group.comments += [text for text, _ in self.comments]
        self.comments = []

    def statement(self, group):
        if self.kind != "word":
            self.fail(self.line, f"expected a name, found '{self.value or 'end of file'}'")
        name, line = self.value, self.line
        self.advance()

        # simple attribute
        if self.kind == "punct" and self.value == ":":
            self.advance()
            if self.kind not in ("word", "string"):
                self.fail(self.line, f"attribute {name} has no value")
            value, value_line = simple_value(self.kind, self.value), self.line
            self.advance()
            if self.kind != "punct" or self.value != ";":
                self.fail(value_line, f"missing ';' after attribute {name}")
            self.advance()
            group.attributes[name] = value
            group.attribute_lines[name] = line
            return

        # complex attribute or group
        self.expect("(", f"or ':' after {name}")
        args, arg_lines = [], []
        while not (self.kind == "punct" and self.value == ")"):
            if self.kind not in ("word", "string"):
                self.fail(self.line, f"bad argument '{self.value or 'end of file'}' of {name}")
            args.append(simple_value(self.kind, self.value))
            arg_lines.append(self.line)
            self.advance()
            if self.kind == "punct" and self.value == ",":
                self.advance()
            elif not (self.kind == "punct" and self.value == ")"):
                self.fail(self.line, f"expected ',' or ')' in {name}, found '{self.value or 'end of file'}'")
        close_line = self.line
        self.advance()
        if self.kind == "punct" and self.value == "{":
            self.advance()
            child = Group(name, args, line)
            self.body(child)
            group.groups.append(child)
        elif self.kind == "punct" and self.value == ";":
            self.advance()
            group.complex.append(Complex(name, args, line, arg_lines))
        else:
            self.fail(close_line, f"missing ';' after {name} (...)")


def table_of(owner, name, path, label):
    """The two-axis table name of a group, with finite values and rising axes, or a stop."""
    table_group = owner.group(name)
    if table_group is None or table_group.table is None:
        raise SnagError(f"{path}:{owner.line}: {label} has no {name} table")
    table = table_group.table
    where = f"{path}:{table.line}: {label} {name}"
    if not table.index_1 or not table.index_2:
        raise SnagError(f"{where} is not a table over input slew and load")
    for axis_name, axis in (("index_1", table.index_1), ("index_2", table.index_2)):
        if not all(math.isfinite(v) for v in axis) or not all(b > a for a, b in zip(axis, axis[1:])):
            raise SnagError(f"{where} {axis_name} does not rise strictly")
    if not all(math.isfinite(v) for row in table.values for v in row):
        raise SnagError(f"{where} holds a value that is not finite")
    return table


def parse_numbers(text, line, path, what):
    words = [w.strip() for w in str(text).split(",")]
    try:
        return [float(w) for w in words]
    except ValueError:
        bad = next(w for w in words if not is_float(w))
        raise SnagError(f"{path}:{line}: bad number '{bad}' in {what}") from None


def is_float(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def index_of(group, name, template, path):
    for source in (group, template):
        if source is None:
            continue
        entries = source.complex_of(name)
        if entries:
            entry = entries[-1]
            if len(entry.args) != 1:
                raise SnagError(f"{path}:{entry.line}: {name} must hold one string")
            return parse_numbers(entry.args[0], entry.line, path, name)
    return None


def attach_tables(group, templates, path):
    for child in group.groups:
        attach_tables(child, templates, path)
    values = group.complex_of("values")
    if not values:
        return
    entry = values[-1]
    template = templates.get(group.name)
    index_1 = index_of(group, "index_1", template, path)
    index_2 = index_of(group, "index_2", template, path)
    rows = [parse_numbers(arg, line, path, "values") for arg, line in zip(entry.args, entry.arg_lines)]
    if index_1 is None:
        shape_ok = len(rows) == 1 and len(rows[0]) == 1
    elif index_2 is None:
        shape_ok = len(rows) == 1 and len(rows[0]) == len(index_1)
    else:
        shape_ok = len(rows) == len(index_1) and all(len(row) == len(index_2) for row in rows)
    if not shape_ok:
        sizes = "/".join(str(len(row)) for row in rows)
        raise SnagError(f"{path}:{entry.line}: {group.kind} table has {len(rows)} rows of {sizes} values, "
                        f"index_1 has {len(index_1 or [])} and index_2 {len(index_2 or [])}")
    group.table = Table(index_1, index_2 or [], rows, entry.line)


def parse(text, path="<text>"):
    root = Group(None, [], 0)
    parser = Parser(text, path)
    parser.body(root)
    parser.flush_comments(root)
    libraries = root.groups_of("library")
    if len(libraries) != 1 or len(root.groups) != 1 or root.attributes or root.complex:
        raise SnagError(f"{path}:1: expected exactly one library group at the top level")
    library = libraries[0]
    library.comments = root.comments + library.comments
    templates = {g.name: g for g in library.groups
                 if g.kind in ("lu_table_template", "power_lut_template")}
    attach_tables(library, templates, path)
    return library


def read(path):
    """The library group of a Liberty file; garbled text fails with file and line."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing Liberty file {path}")
    return parse(path.read_text(), str(path))


# ---------------------------------------------------------------------------
# Read-back check
# ---------------------------------------------------------------------------

def close_to(a, b):
    return abs(a - b) <= READ_BACK_TOLERANCE * max(abs(a), abs(b), 1e-12)


def same_list(read_back, source):
    return len(read_back) == len(source) and all(close_to(a, b) for a, b in zip(read_back, source))


def read_groups(group, data, functions, where):
    """Timing and internal_power groups of a cell read back, keyed by pins, type and side state.

    Each group's when must be one sensitising state of its arc with the
    group's sense, and no two groups may stand for the same state.
    """
    timings, powers = {}, {}
    outputs = [name for name, pin in data["pins"].items() if pin["direction"] == "output"]
    for output in outputs:
        pin_group = group.group("pin", output)
        for kind, found in (("timing", timings), ("internal_power", powers)):
            for entry in pin_group.groups_of(kind):
                related = entry.attributes.get("related_pin")
                timing_type, sense = "combinational", None
                if kind == "timing":
                    timing_type = entry.attributes.get("timing_type", "combinational")
                    sense = entry.attributes.get("timing_sense")
                label = f"{kind} group at line {entry.line} from {related} to {output}"
                state = group_state(functions, related, output, timing_type, entry.attributes.get("when"), sense,
                                    where, label)
                key = (related, output, timing_type, state) if kind == "timing" else (related, output, state)
                if key in found:
                    raise SnagError(f"{where}: {label} times the same side state as the group at line "
                                    f"{found[key].line}")
                if kind == "timing":
                    check_sdf(entry, functions, related, output, timing_type, state, where, label)
                found[key] = entry
    return timings, powers


def check_sdf(timing, functions, related, output, kind, state, where, label):
    """A group with a when has an sdf_cond for the same state, and one without has neither."""
    when, sdf = timing.attributes.get("when"), timing.attributes.get("sdf_cond")
    need((when is None) == (sdf is None), where,
         f"{label} has {'a when without an sdf_cond' if when is not None else 'an sdf_cond without a when'}")
    if sdf is None or kind != "combinational":
        return
    expression = sdf.replace("&&", "&").replace("||", "|")
    same = group_state(functions, related, output, kind, expression, None, where, f"{label} sdf_cond")
    need(same == state, where, f"{label} has sdf_cond '{sdf}', which is not the state of its when")


def compare(library, cells, path):
    for cell in cells:
        group = library.group("cell", cell.name)
        where = f"{path}: cell {cell.name}"
        need(group is not None, where, "missing on reading back")
        need(close_to(group.attributes.get("area", -1), cell.area), where, "area differs on reading back")
        data = cell.data
        for name, pin in data["pins"].items():
            pin_group = group.group("pin", name)
            need(pin_group is not None, where, f"pin {name} missing on reading back")
            for key in ("rise_capacitance", "fall_capacitance", "capacitance", "max_capacitance"):
                if key in pin:
                    need(close_to(pin_group.attributes.get(key, -1), pin[key]), where,
                         f"pin {name} {key} differs from {cell.path}")
        inputs = [name for name, pin in data["pins"].items() if pin["direction"] == "input"]
        functions = cell_logic(cell.name, inputs, where)
        timings, powers = read_groups(group, data, functions, where)
        for arc in data["arcs"]:
            label = f"arc {arc['input']} to {arc['output']} when {arc.get('when')}"
            kind = arc.get("timing_type", "combinational")
            state = group_state(functions, arc["input"], arc["output"], kind, arc.get("when"), arc["sense"],
                                where, label)
            timing = timings.pop((arc["input"], arc["output"], kind, state), None)
            need(timing is not None, where, f"{label} has no timing group on reading back")
            need(timing.attributes.get("timing_sense") == arc["sense"], where,
                 f"{label} reads back with timing_sense {timing.attributes.get('timing_sense')}")
            pairs = [(name, timing) for name in DELAY_TABLES if name in arc]
            if arc.get("zero_transitions"):
                for name in SLEW_TABLES:
                    table = timing.group(name)
                    need(table is not None and table.table is not None and table.table.values == [[0.0]],
                         where, f"{label} {name} is not a scalar zero on reading back")
            if "rise_power" in arc:
                power = powers.pop((arc["input"], arc["output"], state), None)
                need(power is not None, where, f"{label} has no internal_power group on reading back")
                pairs += [(name, power) for name in POWER_TABLES]
            for name, owner in pairs:
                table = owner.group(name)
                need(table is not None and table.table is not None, where, f"{label} {name} missing on reading back")
                table = table.table
                same = (same_list(table.index_1, arc["index_1"]) and same_list(table.index_2, arc["index_2"])
                        and len(table.values) == len(arc[name])
                        and all(same_list(a, b) for a, b in zip(table.values, arc[name])))
                need(same, where, f"{label} {name} differs from {cell.path} on reading back")
        extra = list(timings.values()) + list(powers.values())
        if extra:
            raise SnagError(f"{where}: {extra[0].kind} group at line {extra[0].line} from "
                            f"{extra[0].attributes.get('related_pin')} is not in {cell.path}")
        leakage = [(g.attributes.get("when"), g.attributes.get("value")) for g in group.groups_of("leakage_power")]
        source = [(s.get("when") or None, s["power"]) for s in data["leakage"]]
        need(len(leakage) == len(source) and all(a[0] == b[0] and close_to(a[1], b[1])
                                                 for a, b in zip(leakage, source)),
             where, f"leakage differs from {cell.path} on reading back")


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

@dataclass
class Written:
    path: Path
    cells: list
    missing: list


def wildcard(pattern, text):
    return re.fullmatch(".*".join(re.escape(part) for part in pattern.split("*")), text) is not None


# signoff configuration of each cell set, the NAME of its pending rows
CONFIGURATIONS = {"ci": "ci", "library": "snag"}


def row_applies(key, cells):
    """Whether the NAME of a row covers the configuration of the cells; any NAME without cells."""
    return cells is None or wildcard(key.split(":", 1)[0], CONFIGURATIONS[cell_set(cells)])


def present_row(rows, item, cells=None):
    """The row NAME:liberty:ITEM of the cells' configuration that lets a cell or corner be left out, or None."""
    for row in rows:
        parts = row[1].split(":", 2)
        if len(parts) == 3 and parts[1] == "liberty" and wildcard(parts[2], item) and row_applies(row[1], cells):
            return row
    return None


def pending_row(rows, cell, corner, cells):
    """The row NAME:liberty:CELL/CORNER/present that lets a cell of the set be left out of a corner, or None."""
    return present_row(rows, f"{cell}/{corner}/present", cells)


def model_row(rows, cell, corner, cells):
    """The row NAME:liberty:CELL/CORNER/present that names a characterised graded cell exactly, or None.

    Such a row records a model that misses an accuracy gate, and leaves the
    cell out although it has a result. A wildcard ITEM never does, and the
    row's NAME must cover the configuration of the cell set.
    """
    if CELLS[cell].role == "support":
        return None
    for row in rows:
        parts = row[1].split(":", 2)
        if (len(parts) == 3 and parts[1] == "liberty" and parts[2] == f"{cell}/{corner}/present"
                and row_applies(row[1], cells)):
            return row
    return None


def corner_row(rows, corner, cells=None):
    """The row NAME:liberty:CORNER/present that lets a whole corner be left out, or None.

    Without cells a row of any configuration counts.
    """
    return present_row(rows, f"{corner}/present", cells)


def left_out_row(rows, cells, corner):
    """The row library:corner:CORNER that leaves a corner out of the whole library's files, or None.

    The CI sample keeps every corner, so such a row never applies to it.
    """
    return library_corner_row(rows, corner) if cell_set(cells) == "library" else None


def library_corner_row(rows, corner):
    """The pending row library:corner:CORNER, or None."""
    return next((row for row in rows if row[1] == f"library:corner:{corner}"), None)


@dataclass
class CornerCells:
    corner: str
    path: Path
    library: object = None
    present: list = field(default_factory=list)
    left_out: dict = field(default_factory=dict)
    row: tuple | None = None
    problems: list = field(default_factory=list)
    pending: Path = PENDING

    def notes(self):
        """One line for the corner left out, or one for each cell left out."""
        if self.row is not None:
            return [f"corner {self.corner} left out, {on_row(self.row, self.pending)}"]
        return [f"{short(cell)} at {self.corner} left out, {on_row(row, self.pending)}"
                for cell, row in self.left_out.items()]


def on_row(row, pending):
    line_no, key, reason = row
    return f"{key} on {pending}:{line_no}: {reason}"


def corner_cells(corner, cells, lib_folder, rows, pending=PENDING):
    """The library of one corner, the cells of the set that it holds, and those left out with their rows.

    The whole corner is left out on a row library:corner:CORNER (the library
    set only) or, where no library is written, on NAME:liberty:CORNER/present.
    A graded cell is left out on an exact row NAME:liberty:CELL/CORNER/present
    even where the library holds it, and on any row that matches it, a
    wildcard too, where the library lacks it. Every other gap is a problem,
    and a support cell missing from a written library is one whatever the
    rows say. A garbled library fails.
    """
    name = getattr(corner, "name", corner)
    found = CornerCells(name, Path(lib_folder) / f"{name}.lib", pending=pending)

    # whole corner
    found.row = left_out_row(rows, cells, name)
    if found.row is None and not found.path.is_file():
        found.row = corner_row(rows, name, cells)
        if found.row is None:
            found.problems.append(f"missing Liberty file {found.path}, and no row NAME:liberty:{name}/present "
                                  f"on {pending}")
            return found
    if found.row is not None:
        found.left_out = {cell: found.row for cell in cells}
        return found

    # cells
    found.library = read(found.path)
    for cell in cells:
        held = found.library.group("cell", cell) is not None
        row = model_row(rows, cell, name, cells) or (None if held else pending_row(rows, cell, name, cells))
        if not held and CELLS[cell].role == "support":
            found.problems.append(f"{found.path}: no support cell {cell}, which leaves out the whole corner on a "
                                  f"row NAME:liberty:{name}/present, so no library may be written")
        elif row is not None:
            found.left_out[cell] = row
        elif held:
            found.present.append(cell)
        else:
            found.problems.append(f"{found.path}: no cell {cell}, and no row "
                                  f"NAME:liberty:{cell}/{name}/present on {pending}")
    return found


def build(cells, corners, char_folder=CHAR, lib_folder=LIB, lef_path=None, pending=PENDING):
    """Write LIB/CORNER.lib for every corner from CHAR/CORNER/CELL.json and read it back.

    A graded cell without a result leaves only itself out of its corner. A
    support cell without one leaves the whole corner out, because mapping and
    paths need every support cell. Either way the gap must stand on the
    pending list. A result that records grid cell centres missing the bound
    after the refinement is never written: a graded cell needs an exact row
    NAME:liberty:CELL/CORNER/present, and a support cell fails the step and
    leaves its corner unwritten.
    """
    rows = read_pending(pending)
    written = {}
    empty, unlisted, between = [], [], []
    for corner in corners:
        out = Path(lib_folder) / f"{corner.name}.lib"
        row = left_out_row(rows, cells, corner.name)
        if row is not None:
            # a stale library of an earlier run would otherwise pass for this one
            out.unlink(missing_ok=True)
            for cell in cells:
                (Path(lib_folder) / corner.name / f"{cell}.lib").unlink(missing_ok=True)
            line_no, key, reason = row
            print(f"snag liberty: {corner.name}: corner left out of the library, {key} on {pending}:{line_no}: "
                  f"{reason}", file=sys.stderr)
            continue
        present, absent, missed, beyond = [], [], [], []
        for cell in cells:
            path = Path(char_folder) / corner.name / f"{cell}.json"
            row = model_row(rows, cell, corner.name, cells)
            if row is not None:
                missed.append(cell)
                line_no, key, reason = row
                print(f"snag liberty: {corner.name}: {cell} left out, {key} on {pending}:{line_no}: {reason}",
                      file=sys.stderr)
            elif path.is_file():
                data = load_cell(path, cell, corner, lef_path)
                if data.data["misses"]:
                    beyond.append(cell)
                    between.append(f"{miss_text(cell, corner.name, data.data['misses'])} "
                                   f"(no row NAME:liberty:{cell}/{corner.name}/present)")
                else:
                    present.append(data)
            else:
                absent.append((cell, path))

        # A support cell that misses between grid points leaves no corner to write
        if any(CELLS[cell].role == "support" for cell in beyond):
            out.unlink(missing_ok=True)
            continue

        support = [cell for cell, _ in absent if CELLS[cell].role == "support"]
        if support:
            # a stale library of an earlier run would otherwise pass for this one
            if out.exists():
                out.unlink()
            row = corner_row(rows, corner.name, cells)
            names = ", ".join(support)
            if row is None:
                unlisted.append(f"support cell {names} at corner {corner.name}, which leaves the corner "
                                f"out (no row NAME:liberty:{corner.name}/present)")
                continue
            line_no, key, reason = row
            print(f"snag liberty: {corner.name}: corner left out for support cell {names}, "
                  f"{key} on {pending}:{line_no}: {reason}", file=sys.stderr)
            continue

        missing = list(missed) + beyond
        for cell, path in absent:
            row = pending_row(rows, cell, corner.name, cells)
            if row is None:
                unlisted.append(f"{cell} at corner {corner.name} ({path} is missing)")
                continue
            line_no, key, reason = row
            missing.append(cell)
            print(f"snag liberty: {corner.name}: {cell} left out, {key} on {pending}:{line_no}: {reason}",
                  file=sys.stderr)

        if not present:
            # A stale library of an earlier run would otherwise pass for this one
            if out.exists():
                out.unlink()
            empty.append(corner.name)
            continue

        # An unlisted missing cell fails the step only after every library is
        # written, so `snag run` still leaves the libraries of what was characterised.
        write_library(out, corner, present, char_folder)
        written[corner.name] = Written(out, [c.name for c in present], missing)
        print(f"snag liberty: wrote {out} ({len(present)} cells)", file=sys.stderr)

        # one-cell libraries, from which the committed samples are taken
        folder = Path(lib_folder) / corner.name
        for cell in present:
            single = folder / f"{cell.name}.lib"
            write_library(single, corner, [cell], char_folder)
        for cell in missing:
            (folder / f"{cell}.lib").unlink(missing_ok=True)

    problems = []
    if unlisted:
        problems.append(f"no characterisation and no pending row on {pending} for " + "; ".join(unlisted))
    if empty:
        problems.append(f"no characterised cell for corner {', '.join(empty)} in {char_folder}")
    if between:
        problems.append("tables that miss between grid points with no pending row: " + "; ".join(between))
    if problems:
        raise SnagError("; ".join(problems))
    return written
