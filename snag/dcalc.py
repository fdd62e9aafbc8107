# ---------------------------------------------------------------------------
# dcalc.py  OpenSTA report_dcalc of the graded arcs
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import liberty, logic
from .config import BUILD, SnagError, tool, with_support

SCRIPT  = Path("sta/dcalc.tcl")
DESIGN  = Path("tests/cases/designs/grade.v")
DCALC   = BUILD / "dcalc"
REPORT  = "dcalc.rpt"
LOG     = "sta.log"

ARC_TYPES = {
    "combinational":    "combinational",
    "tristate enable":  "three_state_enable",
    "tristate disable": "three_state_disable",
}

# Table edge of each output transition in the report. A disable arc reads
# cell_rise for 0Z and cell_fall for 1Z, as OpenSTA's printed tables show.
EDGES = {
    "combinational":       {"^": "rise", "v": "fall"},
    "three_state_enable":  {"Z1": "rise", "Z0": "fall"},
    "three_state_disable": {"0Z": "rise", "1Z": "fall"},
}

STA_PROBLEM = re.compile(r"^\s*(warning|error)\b.*$", re.IGNORECASE | re.MULTILINE)
INSTANCE = re.compile(r"^\s*(\w+)\s+(g_\w+)\s*\(", re.MULTILINE)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)


@dataclass(frozen=True)
class Delay:
    delay_ns: float
    slew_ns: float | None
    input_slew_ns: float
    load_pf: float
    path: Path
    line: int


# ---------------------------------------------------------------------------
# Report reader
# ---------------------------------------------------------------------------

@dataclass
class Block:
    instance: str
    library: str
    cell: str
    sense: str
    timing_type: str
    related_pin: str
    output: str
    transition: str
    delay: Delay
    condition: str | None = None
    condition_tree: tuple | None = None

    @property
    def edge(self):
        return EDGES[self.timing_type][self.transition]


NUMBER = r"(\S+)"
CALL = re.compile(r"^dcalc (\S+)/(\S+) (\S+)/(\S+)(?: when (\S.*))?$")
END = re.compile(r"^dcalc end (\S+)$")
TRANSITION = re.compile(r"^(\S+) ([\^v]) -> (\S+) (\S+)$")
CONDITIONS = re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$")
SLEW_AXIS = re.compile(rf"^-+ input_net_transition = {NUMBER}$")
LOAD_AXIS = re.compile(rf"^\|\s+total_output_net_capacitance = {NUMBER}$")
LOAD_INDEX = re.compile(r"^\|((?:\s+\S+)+)$")
RULE = re.compile(r"^v\s+-+$")
ROW = re.compile(r"^(\S+) \|((?:\s+\S+)+)$")
TABLE_VALUE = re.compile(rf"^Table value = {NUMBER}$")
CONSTANT = re.compile(rf"^Table value constant = {NUMBER}$")
SCALE = re.compile(rf"^PVT scale factor = {NUMBER}$")
DOTS = re.compile(r"^\.{10,}$")


class Lines:
    def __init__(self, text, path):
        self.path = Path(path)
        self.lines = text.splitlines()
        self.position = 0

    @property
    def line_no(self):
        return self.position + 1

    def peek(self):
        return self.lines[self.position] if self.position < len(self.lines) else None

    def fail(self, message, line_no=None):
        raise SnagError(f"{self.path}:{line_no or self.line_no}: {message}")

    def take(self, pattern, what):
        text = self.peek()
        if text is None:
            self.fail(f"report cut short, expected {what}")
        match = pattern.match(text)
        if not match:
            self.fail(f"expected {what}, found '{text}'")
        self.position += 1
        return match

    def take_text(self, prefix, what):
        return self.take(re.compile(rf"^{re.escape(prefix)} (\S.*)$"), what).group(1)

    def number(self, text, what, line_no=None):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            self.fail(f"bad number '{text}' in {what}", line_no or self.line_no - 1)
        return value

    def blank(self, what):
        self.take(re.compile(r"^$"), f"an empty line {what}")


def read_table(lines, result):
    """The numbers of one delay or slew block ending in 'RESULT = x'.

    Returns (value, input slew, load, constant); slew and load are None for a
    constant table.
    """
    if lines.peek() is not None and CONSTANT.match(lines.peek()):
        constant = lines.number(lines.take(CONSTANT, "a constant table").group(1), "a constant table")
        slew = load = None
    else:
        constant = None
        slew = lines.number(lines.take(SLEW_AXIS, "input_net_transition").group(1), "input_net_transition")
        load = lines.number(lines.take(LOAD_AXIS, "total_output_net_capacitance").group(1),
                            "total_output_net_capacitance")
        columns = len(lines.take(LOAD_INDEX, "the load index").group(1).split())
        lines.take(RULE, "the rule under the load index")
        rows = 0
        while lines.peek() is not None and ROW.match(lines.peek()):
            match = lines.take(ROW, "a table row")
            line_no = lines.line_no - 1
            values = match.group(2).split()
            if len(values) != columns:
                lines.fail(f"table row has {len(values)} values, the load index has {columns}", line_no)
            for text in [match.group(1)] + values:
                lines.number(text, "a table row", line_no)
            rows += 1
        if rows == 0:
            lines.fail("table has no rows")
        lines.number(lines.take(TABLE_VALUE, "'Table value ='").group(1), "the table value")
    lines.number(lines.take(SCALE, "'PVT scale factor ='").group(1), "the PVT scale factor")
    value = lines.number(lines.take(re.compile(rf"^{result} = {NUMBER}$"), f"'{result} ='").group(1), result)
    return value, slew, load, constant


def read_arc(lines, header, instance, pins, condition):
    """One arc of a timing edge, from its transition line to its row of dots."""
    line_no = lines.line_no
    related, _, output, transition = lines.take(TRANSITION, "a transition line 'A ^ -> Y v'").groups()
    if (related, output) != pins:
        lines.fail(f"arc {related} to {output} under the edge line of {pins[0]} to {pins[1]}", line_no)
    timing_type = header["timing_type"]
    if transition not in EDGES[timing_type]:
        lines.fail(f"output transition '{transition}' on a {timing_type} arc", line_no)
    for text, what in zip(lines.take(CONDITIONS, "the P V T line").groups(), ("P", "V", "T")):
        lines.number(text, what)

    delay, slew, load, _ = read_table(lines, "Delay")
    if slew is None:
        lines.fail("delay block has no input_net_transition and total_output_net_capacitance")
    lines.blank("after the delay block")
    output_slew, _, _, constant = read_table(lines, "Slew")
    lines.number(lines.take_text("Driver waveform slew =", "'Driver waveform slew ='"), "the driver slew")
    lines.blank("after the slew block")
    lines.take(DOTS, "a row of dots")
    lines.blank("after the row of dots")

    if constant == 0.0 and output_slew == 0.0:
        if timing_type != "three_state_disable":
            lines.fail(f"constant zero slew on a {timing_type} arc", line_no)
        output_slew = None
    return Block(instance, header["library"], header["cell"], header["sense"], timing_type, related, output,
                 transition, Delay(delay, output_slew, slew, load, lines.path, line_no), *condition)


def read_header(lines):
    header = {"library": lines.take_text("Library:", "'Library:'"),
              "cell": lines.take_text("Cell:", "'Cell:'"),
              "sense": lines.take_text("Arc sense:", "'Arc sense:'")}
    line_no = lines.line_no
    kind = lines.take_text("Arc type:", "'Arc type:'")
    if kind not in ARC_TYPES:
        lines.fail(f"unknown arc type '{kind}'", line_no)
    header["timing_type"] = ARC_TYPES[kind]
    return header


def read_condition(lines, text):
    """(text, tree) of the condition on an edge line, or (None, None) for an edge without one."""
    if text is None:
        return None, None
    try:
        return text, condition_tree(text)
    except SnagError as err:
        lines.fail(f"unreadable condition '{text}' ({err})", lines.line_no - 1)


def parse(text, path):
    """Every arc of a report written by sta/dcalc.tcl; garbled or cut text fails with file and line.

    Each timing edge stands under its own edge line, which names its pins and
    its condition, and holds one header and the arcs of that header.
    """
    lines = Lines(text, path)
    blocks, edges = [], 0
    while True:
        text = lines.peek()
        if text is None:
            lines.fail("report cut short, no closing 'dcalc end' line")
        end = END.match(text)
        if end:
            count = end.group(1)
            if not count.isdigit() or int(count) != edges:
                lines.fail(f"closing line counts {count} edges, the report holds {edges}")
            rest = enumerate(lines.lines[lines.position + 1:], lines.line_no + 1)
            after = [line_no for line_no, line in rest if line.strip()]
            if after:
                lines.fail("text after the closing 'dcalc end' line", after[0])
            return blocks

        edge_line = lines.line_no
        instance, related, same, output, condition = lines.take(
            CALL, "an edge line 'dcalc INST/PIN INST/PIN [when CONDITION]'").groups()
        if instance != same:
            lines.fail(f"edge from {instance} to another instance {same}", edge_line)
        condition = read_condition(lines, condition)
        edges += 1
        header = read_header(lines)
        blocks.append(read_arc(lines, header, instance, (related, output), condition))
        while lines.peek() is not None and not CALL.match(lines.peek()) and not END.match(lines.peek()):
            if lines.peek().startswith("Library:"):
                lines.fail(f"a second timing group under the edge line on line {edge_line}")
            blocks.append(read_arc(lines, header, instance, (related, output), condition))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing report_dcalc report {path}")
    return parse(path.read_text(errors="replace"), path)


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
# OpenSTA writes a condition with * for AND and + for OR and brackets every
# inner operation, so that it reads the same under Liberty's precedence.

STA_OPERATORS = str.maketrans({"*": "&", "+": "|"})


def condition_tree(text):
    """Expression tree of a condition as OpenSTA or Liberty writes it."""
    return logic.parse(text.translate(STA_OPERATORS))


def truth_table(tree, inputs, what):
    """Values of a condition in every state of the inputs, or None for no condition."""
    if tree is None:
        return None
    unknown = logic.names(tree) - set(inputs)
    if unknown:
        raise SnagError(f"{what} names {', '.join(sorted(unknown))}, which are not inputs "
                        f"({', '.join(inputs)})")
    return tuple(logic.evaluate(tree, state) for state in logic.states(inputs))


# ---------------------------------------------------------------------------
# Expected arcs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Group:
    related_pin: str
    output: str
    timing_type: str
    sense: str
    when: str | None
    edges: tuple
    line: int


def timing_groups(library, cell, path):
    """(input pins, timing groups) of a cell."""
    group = library.group("cell", cell)
    if group is None:
        raise SnagError(f"{path}: no cell {cell}")
    inputs = sorted(pin.name for pin in group.groups_of("pin") if pin.attributes.get("direction") == "input")
    out = []
    for pin in group.groups_of("pin"):
        for timing in pin.groups_of("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            sense = timing.attributes.get("timing_sense")
            if kind not in EDGES:
                raise SnagError(f"{path}:{timing.line}: {cell} timing_type {kind} is not graded")
            if sense not in ("positive_unate", "negative_unate"):
                raise SnagError(f"{path}:{timing.line}: {cell} {kind} group from {related} to {pin.name} has "
                                f"timing_sense {sense!r}, not positive_unate or negative_unate")
            edges = tuple(edge for table, edge in (("cell_rise", "rise"), ("cell_fall", "fall"))
                          if timing.group(table) is not None)
            out.append(Group(related, pin.name, kind, sense, timing.attributes.get("when"), edges, timing.line))
    return inputs, out


def library_arcs(library, cell, path):
    """(related_pin, output, timing_type, timing_sense, when, edge) of every delay table of a cell."""
    _, groups = timing_groups(library, cell, path)
    return {(g.related_pin, g.output, g.timing_type, g.sense, g.when, edge) for g in groups for edge in g.edges}


def matching_group(block, inputs, groups, library_path):
    """The one timing group of a block's pins, type and sense whose when is the block's condition.

    Two groups that a condition matches could not be told apart in the
    report, so they fail as much as a condition that matches none.
    """
    where = f"{block.delay.path}:{block.delay.line}"
    name = f"{block.cell} {block.related_pin} to {block.output} {block.timing_type} {block.sense}"
    condition = f"condition '{block.condition}'" if block.condition else "no condition"
    try:
        function = truth_table(block.condition_tree, inputs, condition)
    except SnagError as err:
        raise SnagError(f"{where}: {name}: {err}") from None
    candidates = [g for g in groups if (g.related_pin, g.output, g.timing_type, g.sense) ==
                  (block.related_pin, block.output, block.timing_type, block.sense)]
    if not candidates:
        raise SnagError(f"{where}: {name} has no timing group in {library_path}")
    found = []
    for group in candidates:
        try:
            when = None if group.when is None else condition_tree(group.when)
            if truth_table(when, inputs, f"when '{group.when}'") == function:
                found.append(group)
        except SnagError as err:
            raise SnagError(f"{library_path}:{group.line}: {block.cell} group from {group.related_pin} to "
                            f"{group.output}: {err}") from None
    if len(found) != 1:
        lines = ", ".join(str(g.line) for g in found)
        raise SnagError(f"{where}: {name} {condition} matches {len(found)} timing groups of {library_path}"
                        + (f" (lines {lines})" if found else ""))
    return found[0]


def placed_cells(design=DESIGN, text=None):
    """{cell: instance} of the graded instances (g_*) of the design."""
    design = Path(design)
    if text is None:
        if not design.is_file():
            raise SnagError(f"missing grading design {design}")
        text = design.read_text()
    placed = {}
    for cell, instance in INSTANCE.findall(text):
        if cell in placed:
            raise SnagError(f"{design}: {cell} is graded twice ({placed[cell]} and {instance})")
        placed[cell] = instance
    return placed


def design_cells(design=DESIGN):
    """Every cell that the design places, graded or support."""
    text = Path(design).read_text()
    return sorted(set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\w+\s*\(", text, re.MULTILINE)))


def top_module(design):
    """Name of the one module of a design."""
    names = MODULE.findall(Path(design).read_text())
    if len(names) != 1:
        raise SnagError(f"{design}: {len(names)} modules, expected exactly one")
    return names[0]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_sta(library_path, folder, design):
    """Run sta/dcalc.tcl on one library and design in folder; returns the report path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SCRIPT.is_file():
        raise SnagError(f"missing OpenSTA script {SCRIPT}")
    report, log_path = folder / REPORT, folder / LOG
    report.unlink(missing_ok=True)
    if not Path(design).is_file():
        raise SnagError(f"missing grading design {design}")
    env = dict(os.environ, SNAG_LIBERTY=str(Path(library_path).resolve()),
               SNAG_DCALC_REPORT=str(report.resolve()), SNAG_DESIGN=str(Path(design).resolve()),
               SNAG_TOP=top_module(design))
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(SCRIPT.resolve())]
    with open(log_path, "w") as log:
        process = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=log,
                                 stderr=subprocess.STDOUT)
    check_log(log_path, process.returncode)
    if not report.is_file():
        raise SnagError(f"sta wrote no report {report}: {log_path}")
    return report


def check_log(log_path, returncode):
    text = Path(log_path).read_text(errors="replace")
    if returncode != 0:
        raise SnagError(f"sta exited with {returncode}: {log_path}")
    match = STA_PROBLEM.search(text)
    if match:
        line_no = text.count("\n", 0, match.start()) + 1
        raise SnagError(f"{log_path}:{line_no}: sta reported '{match.group().strip()}'")


def graded_design(text, cells, design):
    """Design text that keeps the graded instances of cells and drops every other graded instance.

    The drivers and loads of a dropped instance stay, so every kept cell sees
    the slews and loads that the full design gives it.
    """
    placed = placed_cells(design, text)
    absent = [cell for cell in cells if cell not in placed]
    if absent:
        raise SnagError(f"{design} places no graded instance of {', '.join(absent)}")
    for cell in placed:
        if cell in cells:
            continue
        statement = re.compile(rf"^[ \t]*{re.escape(cell)}[ \t]+g_\w+[ \t]*\([^;]*\);[ \t]*\n", re.MULTILINE)
        text, count = statement.subn("", text)
        if count != 1:
            raise SnagError(f"{design}: {count} graded statements of {cell}, expected 1")
    return text


def corner_delays(corner, cells, lib_folder, folder, rows=(), design=DESIGN):
    """{(corner, cell, related_pin, output, timing_type, timing_sense, when, edge): Delay} of one corner.

    The design is timed with the graded instances of the cells that the
    corner's library keeps, written into folder. A corner left out on a
    pending row gives nothing.
    """
    cells = list(cells)
    placed = placed_cells(design)
    absent = [cell for cell in cells if cell not in placed]
    if absent:
        raise SnagError(f"{design} places no graded instance of {', '.join(absent)}")
    found = liberty.corner_cells(corner, with_support(cells)[0], lib_folder, rows)
    if found.problems:
        raise SnagError("; ".join(found.problems))
    graded = [cell for cell in cells if cell in found.present]
    if not graded:
        return {}

    copy = Path(folder) / Path(design).name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(graded_design(Path(design).read_text(), graded, design))
    missing = [cell for cell in design_cells(copy) if found.library.group("cell", cell) is None]
    if missing:
        raise SnagError(f"{found.path}: no cell {', '.join(missing)}, which {copy} places")

    report = run_sta(found.path, folder, copy)
    return collect(found.corner, graded, found.library, found.path, read(report), report, placed_cells(copy))


def collect(corner_name, cells, library, library_path, blocks, report, placed):
    """Parsed arcs keyed for the grader; a library arc that the report lacks fails.

    A block is matched to the timing group of its pins, type and sense whose
    when is the same Boolean function as the block's condition, and is keyed
    with that group's when as the Liberty file writes it.
    """
    cell_groups, found = {}, {}
    for block in blocks:
        where = f"{block.delay.path}:{block.delay.line}"
        if block.library != library.name:
            raise SnagError(f"{where}: library {block.library}, not {library.name} of {library_path}")
        if placed.get(block.cell) != block.instance:
            raise SnagError(f"{where}: instance {block.instance} holds {block.cell}, which the design "
                            f"grades as {placed.get(block.cell)}")
        if block.cell not in cell_groups:
            cell_groups[block.cell] = timing_groups(library, block.cell, library_path)
        group = matching_group(block, *cell_groups[block.cell], library_path)
        key = (block.cell, block.related_pin, block.output, block.timing_type, block.sense, group.when, block.edge)
        if key in found:
            raise SnagError(f"{where}: {words(key)} reported twice, first on line {found[key].line}")
        found[key] = block.delay

    out = {}
    for cell in cells:
        expected = {(cell,) + arc for arc in library_arcs(library, cell, library_path)}
        reported = {key for key in found if key[0] == cell}
        absent = sorted(expected - reported, key=words)
        if absent:
            raise SnagError(f"{report}: no report_dcalc arc " + "; ".join(words(key) for key in absent)
                            + f" of {library_path}")
        extra = sorted(reported - expected, key=words)
        if extra:
            raise SnagError(f"{found[extra[0]].path}:{found[extra[0]].line}: arc {words(extra[0])} "
                            f"has no delay table in {library_path}")
        for key in expected:
            out[(corner_name,) + key] = found[key]
    return out


def words(key):
    """A delay key as text, its condition as 'when C' and left out when there is none."""
    *head, when, edge = key
    return " ".join(head + ([f"when {when}"] if when else []) + [edge])


def delays(cells, corners, lib_folder=liberty.LIB, rows=(), design=DESIGN):
    """report_dcalc delays of every graded arc of cells at every corner, each run in build/dcalc/CORNER."""
    out = {}
    for corner in corners:
        out.update(corner_delays(corner, cells, lib_folder, DCALC / getattr(corner, "name", corner), rows, design))
    return out
