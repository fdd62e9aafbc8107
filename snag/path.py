# ---------------------------------------------------------------------------
# path.py  timed paths replayed in ngspice
# ---------------------------------------------------------------------------
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import liberty, logic
from .config import BUILD, CELLS, NETLISTS, PREFIX, SUPPORT_CELLS, SnagError, cell_set, short, tool
from .dcalc import check_log
from .grade import DERATE
from .pending import read as read_pending
from .report import REPORTS, markdown_table, renew_section, write_csv
from .spice import model_include, parse_subckts, run_deck

SCRIPT         = Path("sta/path.tcl")
DESIGN_FOLDER  = Path("tests/cases/designs")
DESIGN         = DESIGN_FOLDER / "path_ci.v"
LIBRARY_DESIGN = DESIGN_FOLDER / "path.v"
WORK           = BUILD / "path"
RESULTS        = WORK / "paths.csv"
REPORT_CSV     = {"ci": REPORTS / "path.csv", "library": REPORTS / "path_library.csv"}
REPORT_MD      = REPORTS / "path.md"

LIMIT          = 0.10     # replayed delay against OpenSTA's arrival
NET_OHMS       = 1.0      # least net resistance in a replayed deck
STOP_FACTOR    = 2.0      # room for a path this many times slower than its arrival
SUPPORT        = tuple(SUPPORT_CELLS)
LEAST_STAGES   = 5
EDGES          = ("rise", "fall")
ARROWS         = {"^": "rise", "v": "fall"}
INPUT, OUTPUT  = "path_in", "path_out"
MODELS         = "models.spice"
MEASURE        = "path_delay"


# ---------------------------------------------------------------------------
# Designs
# ---------------------------------------------------------------------------

MODULE     = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", re.MULTILINE)
END        = re.compile(r"^\s*endmodule\b", re.MULTILINE)
STATEMENT  = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*$", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
TIE        = re.compile(r"^1'b([01])$")
COMMENT    = re.compile(r"//[^\n]*")


@dataclass(frozen=True)
class PathDesign:
    module: str
    cell: str
    stages: tuple
    instances: tuple
    design: Path
    line: int
    ties: tuple = ()

    def cell_of(self, instance):
        if instance not in self.instances:
            raise SnagError(f"{self.design}:{self.line}: path {self.module} has no instance {instance}")
        return self.stages[self.instances.index(instance)]

    def tied(self, instance):
        """{side input: level} of one stage."""
        self.cell_of(instance)
        return dict(self.ties[self.instances.index(instance)])


def stage_ties(cell, instance, ports, where):
    """{side input: level} of one stage; its one other input must be the path's, and the ties must let it
    steer an output."""
    if cell not in CELLS:
        raise SnagError(f"{where}: stage {instance} is {cell}, which SNAG does not know")
    functions, three_state = CELLS[cell].functions, CELLS[cell].three_state
    inputs = sorted(set().union(*(logic.names(logic.parse(text)) for text in [*functions.values(),
                                                                              *three_state.values()])))
    connections = {}
    for pin, net in CONNECTION.findall(ports):
        if pin in connections:
            raise SnagError(f"{where}: stage {instance} connects {pin} twice")
        connections[pin] = net
    unknown = sorted(set(connections) - set(inputs) - set(functions))
    if unknown:
        raise SnagError(f"{where}: stage {instance} ({short(cell)}) has no pin {', '.join(unknown)}")
    open_inputs = [pin for pin in inputs if not connections.get(pin)]
    if open_inputs:
        raise SnagError(f"{where}: stage {instance} ({short(cell)}) leaves {', '.join(open_inputs)} unconnected")

    ties = {pin: int(match.group(1)) for pin in inputs if (match := TIE.match(connections[pin]))}
    driven = [pin for pin in inputs if pin not in ties]
    if len(driven) != 1:
        raise SnagError(f"{where}: stage {instance} ({short(cell)}) has {len(driven)} inputs on nets "
                        f"({', '.join(driven)}), expected the path's input alone with every side input tied to "
                        f"1'b0 or 1'b1")

    def outputs(level):
        state = {**ties, driven[0]: level}
        return [None if output in three_state and logic.evaluate(logic.parse(three_state[output]), state)
                else logic.evaluate(logic.parse(text), state) for output, text in functions.items()]

    if outputs(0) == outputs(1):
        levels = ", ".join(f"{pin}={level}" for pin, level in ties.items())
        raise SnagError(f"{where}: stage {instance} ({short(cell)}) with {levels} does not pass {driven[0]} "
                        f"to an output")
    return tuple(ties.items())


def read_design(design):
    """{module: PathDesign} of a path design; a path that breaks the rules of a path fails.

    Every stage takes the path on one input and has each side input tied to
    a constant that lets the path through, so that OpenSTA times the when
    group of that state and write_path_spice writes the same levels.
    """
    design = Path(design)
    if not design.is_file():
        raise SnagError(f"missing path design {design}")
    text = design.read_text()
    out = {}
    for match in MODULE.finditer(text):
        module, ports = match.group(1), [port.strip() for port in match.group(2).split(",")]
        line_no = text.count("\n", 0, match.start()) + 1
        where = f"{design}:{line_no}"
        end = END.search(text, match.end())
        if end is None:
            raise SnagError(f"{where}: module {module} has no endmodule")
        if not module.startswith("path_"):
            raise SnagError(f"{where}: module {module} is not named path_CELL")
        if ports != [INPUT, OUTPUT]:
            raise SnagError(f"{where}: module {module} has ports {', '.join(ports)}, expected {INPUT}, {OUTPUT}")
        stages, instances, statements = [], [], []
        for statement in COMMENT.sub("", text[match.end():end.start()]).split(";"):
            found = STATEMENT.match(statement)
            if found and found.group(1) not in ("input", "output", "wire"):
                stages.append(found.group(1))
                instances.append(found.group(2))
                statements.append(found.group(3))
        cell = PREFIX + module[len("path_"):]
        if len(stages) < LEAST_STAGES:
            raise SnagError(f"{where}: path {module} has {len(stages)} stages, at least {LEAST_STAGES} expected")
        if stages[len(stages) // 2] != cell:
            raise SnagError(f"{where}: path {module} has {stages[len(stages) // 2]} in the middle, not {cell}")
        others = sorted({stage for index, stage in enumerate(stages)
                         if index != len(stages) // 2 and stage not in SUPPORT})
        if others:
            raise SnagError(f"{where}: path {module} holds {', '.join(others)}, which is neither its graded "
                            f"cell nor a support cell ({', '.join(short(c) for c in SUPPORT)})")
        if module in out:
            raise SnagError(f"{where}: module {module} is defined twice")
        ties = tuple(stage_ties(stage, instance, ports, where)
                     for stage, instance, ports in zip(stages, instances, statements))
        out[module] = PathDesign(module, cell, tuple(stages), tuple(instances), design, line_no, ties)
    if not out:
        raise SnagError(f"{design}: no module")
    return out


def choose_design(cells):
    """The path design of the cell set and its paths of the given cells."""
    design = DESIGN if cell_set(cells) == "ci" else LIBRARY_DESIGN
    paths = read_design(design)
    chosen = [path for path in paths.values() if path.cell in cells]
    if not chosen:
        raise SnagError(f"{design} holds no path of {', '.join(short(cell) for cell in cells)}")
    return design, chosen


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------

BOUNDARY = re.compile(r"^boundary (\S+) (\S+) (\S+)$")
PATHS    = re.compile(r"^paths (rise|fall) (\S+)$")
ARRIVAL  = re.compile(r"^arrival (rise|fall) (\S+)$")
FINISH   = re.compile(r"^path end (\S+)$")
POINT_AT = re.compile(r"^point (rise|fall) (\S+) ([\^v]) (\S+)$")


@dataclass(frozen=True)
class Stage:
    instance: str
    pin: str
    output: str
    input_edge: str
    output_edge: str
    delay_ns: float


@dataclass(frozen=True)
class Timing:
    slew_ns: float
    load_pf: float
    arrival_ns: dict
    stages: dict


def stages_of(points, where):
    """Cell stages of a path from its points (pin, edge, arrival), which alternate input and output."""
    inner = points[1:-1]
    if len(points) < 2 or points[0][0] != INPUT or points[-1][0] != OUTPUT or len(inner) % 2:
        raise SnagError(f"{where}: the points do not run from {INPUT} through cell pins to {OUTPUT}")
    stages = []
    for (into, into_edge, start), (out, out_edge, end) in zip(inner[0::2], inner[1::2]):
        instance, _, pin = into.rpartition("/")
        owner, _, output = out.rpartition("/")
        if not instance or instance != owner:
            raise SnagError(f"{where}: points {into} and {out} are not the input and output of one instance")
        stages.append(Stage(instance, pin, output, ARROWS[into_edge], ARROWS[out_edge], end - start))
    return stages


def positive(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise SnagError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise SnagError(f"{where}: {what} {text} is not a positive number")
    return value


def read_report(path, module):
    """Boundary and arrival of each input edge from a path.tcl report."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing OpenSTA path report {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SnagError(f"{path}: empty OpenSTA path report")
    boundary = BOUNDARY.match(lines[0])
    if not boundary:
        raise SnagError(f"{path}:1: expected 'boundary {module} SLEW LOAD', found '{lines[0]}'")
    if boundary.group(1) != module:
        raise SnagError(f"{path}:1: report of {boundary.group(1)}, not {module}")
    slew = positive(boundary.group(2), "input slew", f"{path}:1")
    load = positive(boundary.group(3), "output load", f"{path}:1")

    arrival, points, counted, finished = {}, {}, None, None
    for line_no, line in enumerate(lines[1:], 2):
        where = f"{path}:{line_no}"
        if finished is not None:
            raise SnagError(f"{where}: '{line}' after the end line")
        if match := PATHS.match(line):
            counted = match.group(1)
            if match.group(2) != "1":
                raise SnagError(f"{where}: OpenSTA found {match.group(2)} paths of {module} from a {counted} "
                                f"input, expected 1")
        elif match := ARRIVAL.match(line):
            edge = match.group(1)
            if edge != counted or edge in arrival:
                raise SnagError(f"{where}: arrival of a {edge} input out of place")
            arrival[edge] = positive(match.group(2), "arrival", where)
            points[edge] = []
        elif match := POINT_AT.match(line):
            edge = match.group(1)
            if edge not in arrival or edge != counted:
                raise SnagError(f"{where}: point of a {edge} input out of place")
            try:
                time = float(match.group(4))
            except ValueError:
                raise SnagError(f"{where}: arrival '{match.group(4)}' is not a number") from None
            points[edge].append((match.group(2), match.group(3), time))
        elif match := FINISH.match(line):
            finished = match.group(1)
            if finished != str(len(arrival)):
                raise SnagError(f"{where}: end line counts {finished} paths, the report holds {len(arrival)}")
        else:
            raise SnagError(f"{where}: cannot read '{line}'")
    if finished is None:
        raise SnagError(f"{path}:{len(lines)}: report cut short, no end line")
    missing = [edge for edge in EDGES if edge not in arrival]
    if missing:
        raise SnagError(f"{path}: no arrival of {module} from a {' or '.join(missing)} input")
    stages = {edge: stages_of(points[edge], f"{path} ({edge} input)") for edge in EDGES}
    for edge in EDGES:
        last = points[edge][-1][2]
        if abs(last - arrival[edge]) > 1e-6:
            raise SnagError(f"{path}: {edge} input points end at {last:g} ns, the arrival is {arrival[edge]:g} ns")
    return Timing(slew, load, arrival, stages)


def stubs_text(cells):
    """Port-only subcircuits in the kit's port order, which OpenSTA reads by the last word of X lines."""
    lines = []
    for cell in cells:
        source = NETLISTS / "fresh" / f"{cell}.spice"
        if not source.is_file():
            raise SnagError(f"missing netlist {source} (run snag netlists)")
        subckts = parse_subckts(source.read_text(), str(source))
        if cell not in subckts:
            raise SnagError(f"{source}: no .subckt {cell}")
        lines += [f".subckt {cell} {' '.join(subckts[cell].ports)}", ".ends", ""]
    return "\n".join(lines)


def run_sta(library_path, path, folder, process):
    """Arrival of both input edges and the two written decks of one path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SCRIPT.is_file():
        raise SnagError(f"missing OpenSTA script {SCRIPT}")
    report, log_path, stubs = folder / "path.rpt", folder / "sta.log", folder / "stubs.spice"
    for stale in [report] + [folder / f"{edge}.sp_1.sp" for edge in EDGES]:
        stale.unlink(missing_ok=True)
    stubs.write_text(stubs_text(sorted(set(path.stages))))
    (folder / MODELS).write_text(model_include(process) + "\n")
    env = dict(os.environ, SNAG_LIBERTY=str(Path(library_path).resolve()),
               SNAG_DESIGN=str(path.design.resolve()), SNAG_TOP=path.module,
               SNAG_STUBS=str(stubs.resolve()), SNAG_DECKS=str(folder.resolve()),
               SNAG_PATH_REPORT=str(report.resolve()))
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(SCRIPT.resolve())]
    with open(log_path, "w") as log:
        finished = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=log,
                                  stderr=subprocess.STDOUT)
    check_log(log_path, finished.returncode)
    timing = read_report(report, path.module)
    decks = {}
    for edge in EDGES:
        deck = folder / f"{edge}.sp_1.sp"
        if not deck.is_file() or not deck.read_text().strip():
            raise SnagError(f"OpenSTA wrote no deck {deck} for {path.module}: {log_path}")
        decks[edge] = deck
    return timing, decks


# ---------------------------------------------------------------------------
# Deck edits
# ---------------------------------------------------------------------------
# The deck as write_path_spice writes it is not the path that OpenSTA timed.
# It has no output load and no .temp, its net resistors of 1e-4 ohm stop
# ngspice on the ebufn_8 fall path, and it ends a few per cent after the
# output crossing. Each edit below fails when the deck is not as expected.

HEADER   = re.compile(rf"^\* Path from {INPUT} ([\^v]) to {OUTPUT} ([\^v])$")
INCLUDE  = re.compile(r'^\.include\s+"([^"]+)"\s*$', re.IGNORECASE)
TRAN     = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
PRINT    = re.compile(r"^\.print\b", re.IGNORECASE)
RESISTOR = re.compile(r"^(R\S*\s+\S+\s+\S+)\s+(\S+)\s*$", re.IGNORECASE)
SOURCE   = re.compile(rf"^v\S*\s+{INPUT}\s+0\s+pwl\(\s*$", re.IGNORECASE)
POINT    = re.compile(r"^\+\s*(\S+)\s+(\S+)\s*$")
SUPPLY   = re.compile(r"^v\S*\s+\S+/(VPWR|VPB)\s+0\s+(\S+)\s*$", re.IGNORECASE)
INSTANCE_CELL = re.compile(r"^x\S+\s.*\s(\S+)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Deck:
    text: str
    input_edge: str
    output_edge: str
    stop_s: float
    raised: int


def deck_number(text, what, where):
    try:
        return float(text)
    except ValueError:
        raise SnagError(f"{where}: {what} '{text}' is not a number") from None


def ramp_end(lines, path, vdd, ramp_ns):
    """Time at which the input source ends its ramp from one rail to the other, which must take ramp_ns."""
    starts = [index for index, line in enumerate(lines) if SOURCE.match(line)]
    if len(starts) != 1:
        raise SnagError(f"{path}: expected one pwl source on {INPUT}, found {len(starts)}")
    points = []
    for index in range(starts[0] + 1, len(lines)):
        match = POINT.match(lines[index])
        if not match:
            break
        where = f"{path}:{index + 1}"
        points.append((deck_number(match.group(1), "pwl time", where),
                       deck_number(match.group(2), "pwl value", where)))
    where = f"{path}:{starts[0] + 1}"
    if len(points) < 2:
        raise SnagError(f"{where}: the input source has fewer than two points")
    rails = sorted(round(value / vdd, 3) for value in (points[0][1], points[-1][1]))
    if rails != [0.0, 1.0]:
        raise SnagError(f"{where}: the input source does not run from one rail of {vdd:g} V to the other")
    end = next(time for time, value in points if value == points[-1][1])
    if abs((end - points[0][0]) * 1e9 - ramp_ns) > 0.005 * ramp_ns:
        raise SnagError(f"{where}: input ramp of {(end - points[0][0]) * 1e12:.2f} ps, the timed input slew "
                        f"gives {ramp_ns * 1e3:.2f} ps")
    return end


def edit_deck(text, path, netlists, temp, vdd, load_pf, arrival_ns, ramp_ns):
    """The deck of write_path_spice made into the timed path (see the notes above)."""
    lines = text.splitlines()
    header = HEADER.match(lines[0]) if lines else None
    if not header:
        raise SnagError(f"{path}:1: expected '* Path from {INPUT} EDGE to {OUTPUT} EDGE', "
                        f"found '{lines[0] if lines else ''}'")
    input_edge, output_edge = ARROWS[header.group(1)], ARROWS[header.group(2)]

    # cells of the path, which the stubs stand in for
    cells = sorted({match.group(1) for line in lines if (match := INSTANCE_CELL.match(line))
                    and match.group(1).startswith(PREFIX)})
    if not cells:
        raise SnagError(f"{path}: no cell instance")
    missing = [cell for cell in cells if cell not in netlists]
    if missing:
        raise SnagError(f"{path}: no netlist given for {', '.join(missing)}")

    # supplies at the corner's voltage
    supplies = [(index, match) for index, line in enumerate(lines) if (match := SUPPLY.match(line))]
    if not supplies:
        raise SnagError(f"{path}: no VPWR or VPB source")
    for index, match in supplies:
        value = deck_number(match.group(2), "supply", f"{path}:{index + 1}")
        if abs(value - vdd) > 1e-3:
            raise SnagError(f"{path}:{index + 1}: {match.group(1)} at {value:g} V, the corner's supply is {vdd:g} V")

    stop = ramp_end(lines, path, vdd, ramp_ns) + STOP_FACTOR * arrival_ns * 1e-9
    out, includes, trans, raised, ended = [], {"models": 0, "subckt": 0}, 0, 0, False
    for index, line in enumerate(lines):
        where = f"{path}:{index + 1}"
        if ended:
            if line.strip():
                raise SnagError(f"{where}: '{line}' after .end")
            continue
        if match := INCLUDE.match(line):
            name = match.group(1)
            if name == MODELS:
                includes["models"] += 1
                out += [line, f".temp {temp:g}"]
            elif name.endswith(".subckt"):
                includes["subckt"] += 1
                out += [f'.include "{Path(netlists[cell]).resolve()}"' for cell in cells]
            else:
                raise SnagError(f"{where}: unexpected include '{name}'")
        elif match := TRAN.match(line):
            trans += 1
            step = deck_number(match.group(1), "time step", where)
            out.append(f".tran {step:.6g} {stop:.6g}")
        elif PRINT.match(line):
            continue
        elif match := RESISTOR.match(line):
            ohms = deck_number(match.group(2), "resistance", where)
            if ohms < NET_OHMS:
                raised += 1
                ohms = NET_OHMS
            out.append(f"{match.group(1)} {ohms:.6g}")
        elif line.strip().lower() == ".end":
            half = vdd / 2.0
            out += ["", "* load of set_load and the replay's measure",
                    f"cpath_load {OUTPUT} 0 {load_pf:.6g}p",
                    f".meas tran {MEASURE} trig v({INPUT}) val={half:.6g} {input_edge}=1 "
                    f"targ v({OUTPUT}) val={half:.6g} {output_edge}=1",
                    ".end"]
            ended = True
        else:
            out.append(line)
    if includes != {"models": 1, "subckt": 1}:
        raise SnagError(f"{path}: expected one include of {MODELS} and one of the stub file, found "
                        f"{includes['models']} and {includes['subckt']}")
    if trans != 1:
        raise SnagError(f"{path}: expected one .tran line, found {trans}")
    if not ended:
        raise SnagError(f"{path}: no .end line")
    return Deck("\n".join(out) + "\n", input_edge, output_edge, stop, raised)


# ---------------------------------------------------------------------------
# Replay and gate
# ---------------------------------------------------------------------------

MEASURED = re.compile(rf"^\s*{MEASURE}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Replay:
    corner: str
    module: str
    cell: str
    input_edge: str
    output_edge: str
    sta_ns: float
    spice_ns: float
    stages: tuple = ()

    @property
    def error(self):
        return judge(self.sta_ns, self.spice_ns)[0]

    @property
    def passed(self):
        return judge(self.sta_ns, self.spice_ns)[1]


def judge(sta_ns, spice_ns, limit=LIMIT):
    """(error of the replay against OpenSTA's arrival, within the limit)."""
    if not (math.isfinite(sta_ns) and sta_ns > 0.0 and math.isfinite(spice_ns)):
        raise SnagError(f"cannot judge a replay of {spice_ns} ns against an arrival of {sta_ns} ns")
    error = spice_ns / sta_ns - 1.0
    return error, abs(error) <= limit


def measured_delay(log, where):
    match = MEASURED.search(log)
    if not match:
        raise SnagError(f"{where}: ngspice printed no {MEASURE}")
    value = match.group(1)
    try:
        number = float(value)
    except ValueError:
        raise SnagError(f"{where}: ngspice measure {MEASURE} failed ('{value}')") from None
    if not math.isfinite(number) or number <= 0.0:
        raise SnagError(f"{where}: ngspice measure {MEASURE} is {value}")
    return number * 1e9


def replay(deck, folder, process):
    """Replayed path delay in ns of an edited deck."""
    folder = Path(folder)
    run = run_deck(folder, {"replay.sp": deck.text, MODELS: model_include(process) + "\n"}, "replay.sp")
    return measured_delay(run.log, folder / "replay.log")


def netlists_of(corner, cells):
    out = {}
    for cell in cells:
        netlist = NETLISTS / corner.name / f"{cell}.spice"
        if not netlist.is_file():
            raise SnagError(f"missing netlist {netlist} (run snag age)")
        out[cell] = netlist
    return out


def run_path(corner, path, library_path, folder):
    """Both edges of one path at one corner, as Replay rows."""
    timing, decks = run_sta(library_path, path, folder, corner.process)
    library = liberty.read(library_path)
    load_covered(library, path, timing.load_pf, library_path)
    ramp = timing.slew_ns / slew_span(library, library_path)
    netlists = netlists_of(corner, sorted(set(path.stages)))
    rows = []
    for edge in EDGES:
        deck = edit_deck(decks[edge].read_text(), decks[edge], netlists, corner.temp, corner.vdd,
                         timing.load_pf, timing.arrival_ns[edge], ramp)
        if deck.input_edge != edge:
            raise SnagError(f"{decks[edge]}:1: deck of a {deck.input_edge} input, written for a {edge} input")
        spice = replay(deck, Path(folder) / edge, corner.process)
        rows.append(Replay(corner.name, path.module, path.cell, deck.input_edge, deck.output_edge,
                           timing.arrival_ns[edge], spice, tuple(timing.stages[edge])))
    return rows


def slew_span(library, library_path):
    """Share of the swing that the library's slew spans (0.6 for 20% to 80%), the same for both edges."""
    spans = set()
    for edge in EDGES:
        try:
            lower = float(library.attributes[f"slew_lower_threshold_pct_{edge}"])
            upper = float(library.attributes[f"slew_upper_threshold_pct_{edge}"])
        except (KeyError, ValueError):
            raise SnagError(f"{library_path}: no readable slew thresholds of the {edge} edge") from None
        spans.add(round((upper - lower) / 100.0, 6))
    if len(spans) != 1 or not 0.0 < min(spans) <= 1.0:
        raise SnagError(f"{library_path}: slew thresholds {sorted(spans)} differ between edges or are out of range")
    return spans.pop()


def load_covered(library, path, load_pf, library_path):
    """Fail when the output load lies outside the delay tables of the path's last stage."""
    cell = path.stages[-1]
    group = library.group("cell", cell)
    if group is None:
        raise SnagError(f"{library_path}: no cell {cell}, the last stage of {path.module}")
    loads = []
    for pin in group.groups_of("pin"):
        for timing in pin.groups_of("timing"):
            for name in ("cell_rise", "cell_fall"):
                if timing.group(name) is not None:
                    loads += liberty.table_of(timing, name, library_path, f"{short(cell)} {pin.name}").index_2
    if not loads:
        raise SnagError(f"{library_path}: {cell} has no delay table to cover the load of {path.module}")
    if not min(loads) <= load_pf <= max(loads):
        raise SnagError(f"{path.module}: output load {load_pf:g} pF lies outside the tables of "
                        f"{short(cell)} in {library_path} ({min(loads):g} to {max(loads):g} pF)")


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

def corner_paths(corner, cells, paths, lib_folder, rows, notes):
    """(library path, paths to replay) of one corner; a path or corner left out needs its pending row."""
    needed = list(dict.fromkeys(list(cells) + [stage for path in paths for stage in path.stages]))
    found = liberty.corner_cells(corner, needed, lib_folder, rows)
    if found.problems:
        raise SnagError("; ".join(found.problems))
    if found.row is not None:
        notes.append(f"{corner.name}: left out, {found.row[1]} on line {found.row[0]} of the pending list")
        return found.path, []

    kept = []
    for path in paths:
        row = found.left_out.get(path.cell)
        if row is not None:
            notes.append(f"{corner.name}: path {path.module} left out with its cell, {row[1]}")
            continue
        kept.append(path)
    return found.path, kept


def build(cells, corners, jobs, lib_folder=liberty.LIB, work=WORK):
    """Replay the paths of cells at every corner; a failure or a miss of the gate fails the step."""
    design, paths = choose_design(cells)
    rows, notes = read_pending(), []
    tasks = []
    for corner in corners:
        library_path, kept = corner_paths(corner, cells, paths, lib_folder, rows, notes)
        tasks += [(corner, path, library_path) for path in kept]
    if not tasks:
        raise SnagError("no path to replay, every corner is left out on the pending list")

    def work_on(task):
        corner, path, library_path = task
        folder = Path(work) / corner.name / path.module
        try:
            return run_path(corner, path, library_path, folder), None
        except SnagError as err:
            return [], f"{corner.name} {path.module}: {err}"

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = list(pool.map(work_on, tasks))
    replays = [row for result, _ in outcomes for row in result]
    failed = [error for _, error in outcomes if error]
    write_results(replays, design, paths)
    for note in notes:
        print(f"snag path: {note}", file=sys.stderr)
    for row in replays:
        print(f"snag path: {row.corner:11} {row.module:15} {row.input_edge:4} OpenSTA {row.sta_ns * 1e3:8.2f} ps  "
              f"ngspice {row.spice_ns * 1e3:8.2f} ps  {row.error * 100:+6.2f}%"
              f"{'' if row.passed else '  MISS'}", file=sys.stderr)
    misses = [row for row in replays if not row.passed]
    problems = failed + [f"{row.corner} {row.module} {row.input_edge}: replay {row.spice_ns * 1e3:.2f} ps against "
                         f"OpenSTA {row.sta_ns * 1e3:.2f} ps ({row.error * 100:+.2f}%, limit "
                         f"{LIMIT * 100:g}%)" for row in misses]
    if problems:
        raise SnagError(f"path replay failed for {len(problems)} items:\n" + "\n".join(problems))
    return replays


RESULT_COLUMNS = ["corner", "path", "cell", "input_edge", "output_edge", "sta_ps", "spice_ps", "error_pct",
                  "verdict"]
STAGE_COLUMNS  = ["corner", "path", "input_edge", "instance", "cell", "pin", "output", "pin_edge",
                  "output_edge", "sta_ps"]
STAGES         = WORK / "stages.csv"


def write_results(replays, design, paths, results=RESULTS, stages=STAGES):
    rows = [[row.corner, row.module, row.cell, row.input_edge, row.output_edge, f"{row.sta_ns * 1e3:.3f}",
             f"{row.spice_ns * 1e3:.3f}", f"{row.error * 100:.3f}", "pass" if row.passed else "miss"]
            for row in replays]
    note = f"design {design}, limit {LIMIT * 100:g}%"
    write_csv(results, "path", RESULT_COLUMNS, rows, note)
    by_module = {path.module: path for path in paths}
    rows = [[row.corner, row.module, row.input_edge, stage.instance, by_module[row.module].cell_of(stage.instance),
             stage.pin, stage.output, stage.input_edge, stage.output_edge, f"{stage.delay_ns * 1e3:.3f}"]
            for row in replays for stage in row.stages]
    write_csv(stages, "path", STAGE_COLUMNS, rows, note)


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

TITLE = "# Path replay"
INTRO = [
    "Each graded cell has one timed path of five stages, built from that cell and the support cells "
    "(inv_1, buf_1, nand2_1) with its side inputs tied so that the arc is sensitised. OpenSTA times the "
    "path with the library of each corner and writes it with `write_path_spice`. `snag path` points the "
    "deck at the corner's netlists, fresh or aged, adds the output load and the temperature, raises the "
    "net resistors to 1 ohm and sets the stop time from the arrival. ngspice then gives the delay from "
    "the input's 50% crossing to the output's. The replayed delay must lie within 10% of OpenSTA's "
    "arrival for every path, edge and corner, and a miss fails the step. Each section is renewed by its "
    "own run, and the other is kept as it stands.",
]
REPORT_COLUMNS = ["set", "path", "input_edge", "output_edge", "corner", "fresh_corner", "sta_fresh_ps",
                  "sta_aged_ps", "spice_fresh_ps", "spice_aged_ps", "error_fresh_pct", "error_aged_pct",
                  "sta_slowdown_ps", "sta_slowdown_pct", "spice_slowdown_ps", "spice_slowdown_pct",
                  "findings_worst_sum_ps", "findings_median_sum_ps", "derate_covers"]
RUN_LINE = re.compile(r"^# written by python3 -m snag path at commit (.+), design (\S+), limit (\S+)%$")


def read_csv_rows(path, columns):
    """(run line match, rows as dicts with their line numbers) of a CSV written by write_csv."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {path} (run snag path)")
    lines = path.read_text().splitlines()
    if not lines:
        raise SnagError(f"{path}: empty file")
    run = RUN_LINE.match(lines[0])
    if not run:
        raise SnagError(f"{path}:1: not a file written by snag path ('{lines[0]}')")
    if len(lines) < 2 or lines[1].split(",") != columns:
        raise SnagError(f"{path}:2: expected the columns {','.join(columns)}")
    rows = []
    for line_no, line in enumerate(lines[2:], 3):
        values = line.split(",")
        if len(values) != len(columns):
            raise SnagError(f"{path}:{line_no}: {len(values)} fields, expected {len(columns)}")
        rows.append(dict(zip(columns, values), line=line_no))
    return run, rows


def number_of(row, column, path):
    try:
        value = float(row[column])
    except ValueError:
        raise SnagError(f"{path}:{row['line']}: {column} '{row[column]}' is not a number") from None
    if not math.isfinite(value):
        raise SnagError(f"{path}:{row['line']}: {column} is not finite")
    return value


FINDINGS = REPORTS / "findings.csv"


def read_findings(path=FINDINGS):
    """{(cell, pin, output, edge, corner): {when: (worst Δ, median Δ) in ps}} of combinational findings,
    with None for a group without a when."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {path} (run snag grade)")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# written by python3 -m snag grade"):
        raise SnagError(f"{path}:1: not a findings file written by snag grade")
    reader = csv.DictReader(lines[1:])
    needed = {"cell", "related_pin", "output", "timing_type", "when", "edge", "corner", "worst_delta_ps",
              "median_delta_ps"}
    if not needed <= set(reader.fieldnames or []):
        raise SnagError(f"{path}:2: findings lack the columns {', '.join(sorted(needed - set(reader.fieldnames or [])))}")
    out = {}
    for line_no, row in enumerate(reader, 3):
        if row["timing_type"] != "combinational":
            continue
        values = []
        for column in ("worst_delta_ps", "median_delta_ps"):
            try:
                values.append(float(row[column]))
            except (TypeError, ValueError):
                raise SnagError(f"{path}:{line_no}: {column} '{row[column]}' is not a number") from None
        key = (row["cell"], row["related_pin"], row["output"], row["edge"], row["corner"])
        when = row["when"] or None
        groups = out.setdefault(key, {})
        if when in groups:
            raise SnagError(f"{path}:{line_no}: {' '.join(key)} {f'when {when} ' if when else ''}given twice")
        groups[when] = tuple(values)
    return lines[0][2:], out


def findings_sum(stages, corner, findings, path):
    """Sums of the worst and the median Δ at one corner of the groups that the path's stages use, or None
    where a stage has no finding.

    A stage uses the group without a when or the one whose when holds at its
    tied side inputs, and a stage that two groups fit fails.
    """
    if not stages:
        return None
    worst = median = 0.0
    for stage in stages:
        key = (stage["cell"], stage["pin"], stage["output"], stage["output_edge"], corner)
        if key not in findings:
            return None
        ties = path.tied(stage["instance"])
        chosen = []
        for when, values in findings[key].items():
            try:
                holds = when is None or logic.evaluate(logic.parse(when), ties)
            except SnagError as err:
                raise SnagError(f"{path.module} stage {stage['instance']}: finding {' '.join(key)} when {when} "
                                f"cannot be judged at the tied inputs ({err})") from None
            if holds:
                chosen.append(values)
        if not chosen:
            return None
        if len(chosen) > 1:
            raise SnagError(f"{path.module} stage {stage['instance']}: {len(chosen)} findings of "
                            f"{' '.join(key)} fit the tied inputs")
        worst += chosen[0][0]
        median += chosen[0][1]
    return worst, median


def report(cells, corners_known, names, results=RESULTS, stages_path=STAGES, findings_path=FINDINGS,
           csv_path=None, md_path=REPORT_MD, lib_folder=liberty.LIB):
    """Renew the section of the cell set in reports/path.md and its rows in reports/path.csv."""
    from .config import fresh_corner
    from .report import SECTIONS, cell_set as report_set

    name = report_set(cells)
    design, paths = choose_design(cells)
    run, rows = read_csv_rows(results, RESULT_COLUMNS)
    _, stage_rows = read_csv_rows(stages_path, STAGE_COLUMNS)
    if Path(run.group(2)) != design:
        raise SnagError(f"{results}:1: results of {run.group(2)}, the {name} set replays {design}")
    # paths of each corner, as snag path chose them
    pending_rows, notes, replayed = read_pending(), [], {}
    for corner in names:
        _, kept = corner_paths(corners_known[corner], cells, paths, lib_folder, pending_rows, notes)
        if kept:
            replayed[corner] = kept
    written = list(replayed)

    # every path and edge at every written corner
    table = {}
    for row in rows:
        key = (row["path"], row["input_edge"], row["corner"])
        if key in table:
            raise SnagError(f"{results}:{row['line']}: {' '.join(key)} given twice")
        table[key] = row
    absent = [f"{path.module} {edge} {corner}" for corner in written for path in replayed[corner] for edge in EDGES
              if (path.module, edge, corner) not in table]
    if absent:
        raise SnagError(f"{results}: no replay of " + "; ".join(absent))
    stages = {}
    for row in stage_rows:
        stages.setdefault((row["path"], row["input_edge"], row["corner"]), []).append(row)

    findings_run, findings = read_findings(findings_path)
    heading = SECTIONS[name][0]
    number = heading.split()[1].rstrip(".")
    body = [heading, "",
            f"Written by `snag report path` from `{results}` of `snag path --cells {name}` at commit "
            f"{run.group(1)}, design `{design}`. Corners replayed: {', '.join(written)}."]
    if notes:
        body += ["", "Left out on the pending list:", ""] + [f"- {note}" for note in notes]

    # accuracy
    body += ["", f"### {number}.1 Accuracy", "",
             f"The worst error at each corner is given below, as replayed delay over OpenSTA's arrival "
             f"less one. The gate is {LIMIT * 100:g}%."]
    lines = []
    for corner in written:
        entries = [table[(path.module, edge, corner)] for path in replayed[corner] for edge in EDGES]
        worst = max(entries, key=lambda row: abs(number_of(row, "error_pct", results)))
        verdict = "pass" if all(row["verdict"] == "pass" for row in entries) else "miss"
        lines.append([corner, str(len(entries)), f"{number_of(worst, 'error_pct', results):+.2f}",
                      worst["path"], worst["input_edge"], verdict])
    body += [""] + markdown_table(["corner", "replays", "worst error (%)", "path", "input edge", "verdict"],
                                  lines)
    misses = [f"{row['path']} {row['input_edge']} at {row['corner']} ({number_of(row, 'error_pct', results):+.2f}%)"
              for corner in written for path in replayed[corner] for edge in EDGES
              if (row := table[(path.module, edge, corner)])["verdict"] != "pass"]
    body += ["", f"Replays that miss the gate: {', '.join(misses)}." if misses
             else "No replay misses the gate."]

    # slowdown
    csv_rows, slow_lines, sum_lines = [], [], []
    for corner in written:
        if corners_known[corner].fresh:
            continue
        fresh = fresh_corner(corners_known[corner], corners_known).name
        if fresh not in written:
            continue
        for path in [path for path in replayed[corner] if path in replayed[fresh]]:
            for edge in EDGES:
                aged_row, fresh_row = table[(path.module, edge, corner)], table[(path.module, edge, fresh)]
                sta = [number_of(r, "sta_ps", results) for r in (fresh_row, aged_row)]
                spice = [number_of(r, "spice_ps", results) for r in (fresh_row, aged_row)]
                total = findings_sum(stages.get((path.module, edge, corner), []), corner, findings, path)
                values = [sta[0], sta[1], spice[0], spice[1],
                          number_of(fresh_row, "error_pct", results), number_of(aged_row, "error_pct", results),
                          sta[1] - sta[0], (sta[1] / sta[0] - 1) * 100, spice[1] - spice[0],
                          (spice[1] / spice[0] - 1) * 100]
                covers = spice[1] <= (1.0 + DERATE) * spice[0] and sta[1] <= (1.0 + DERATE) * sta[0]
                csv_rows.append([name, path.module, edge, aged_row["output_edge"], corner, fresh]
                                + [f"{value:.3f}" for value in values]
                                + (["", ""] if total is None else [f"{total[0]:.3f}", f"{total[1]:.3f}"])
                                + ["yes" if covers else "no"])
                slow_lines.append([path.module, edge, corner] + [f"{value:.1f}" for value in values[:4]]
                                  + [f"{values[6]:.1f}", f"{values[7]:.2f}", f"{values[8]:.1f}", f"{values[9]:.2f}",
                                     "yes" if covers else "no"])
                if total is not None:
                    sum_lines.append([path.module, edge, corner, f"{values[6]:.1f}", f"{values[8]:.1f}",
                                      f"{total[1]:.1f}", f"{total[0]:.1f}"])
    body += ["", f"### {number}.2 Path slowdown", "",
             f"The slowdown of each path at each aged corner is given below, aged less fresh, by OpenSTA's "
             f"arrival and by the replay. Delays are in ps. A flat late derate of {DERATE * 100:g}% covers "
             f"the path where both aged delays are at most {1 + DERATE:g} times the fresh ones."]
    body += [""] + markdown_table(["path", "input edge", "corner", "OpenSTA fresh", "OpenSTA aged", "replay fresh",
                                   "replay aged", "OpenSTA Δ", "OpenSTA Δ (%)", "replay Δ", "replay Δ (%)",
                                   f"{DERATE * 100:g}% covers"], slow_lines)
    body += ["", f"### {number}.3 Against the findings", "",
             f"The sums of the median and of the worst Δ over their grids of the timing groups that the "
             f"path's five stages use, from `{findings_path}` ({findings_run}), are set beside the path "
             f"slowdown below. Where an arc has one group per side state, the stage uses the group of its "
             f"tied inputs. Delays are in ps."]
    if sum_lines:
        body += [""] + markdown_table(["path", "input edge", "corner", "OpenSTA Δ", "replay Δ",
                                       "sum of median arc Δ", "sum of worst arc Δ"], sum_lines)
    missing = sorted({line[2] for line in slow_lines} - {line[2] for line in sum_lines})
    if missing:
        body += ["", f"The findings hold no rows for the arcs of these paths at {', '.join(missing)}, "
                     f"so no sum is given there."]
    body.append("")
    renew_section(md_path, TITLE, INTRO, name, body)

    write_csv(csv_path or REPORT_CSV[name], "report path", REPORT_COLUMNS, csv_rows,
              f"from {results} of commit {run.group(1)}, findings {findings_run}")
    return csv_rows
