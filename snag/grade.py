# ---------------------------------------------------------------------------
# grade.py  aged against fresh tables, derate verdict and findings
# ---------------------------------------------------------------------------
import math
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import config, liberty, tristate
from .config import CELLS, NETLISTS, SUPPLY_PINS, YEAR_S, SnagError, short
from .pending import PENDING, read as read_pending
from .report import REPORTS, commit, markdown_table, write_csv
from .spice import read_subckt

COMMAND  = "python3 -m snag grade"
CSV      = REPORTS / "findings.csv"
MARKDOWN = REPORTS / "findings.md"
PLOT     = REPORTS / "findings.png"

DERATE = 0.05

# Smallest fresh value that gets a percentage
PERCENT_FLOOR_PS = 10.0

# Noise of the aged-to-fresh difference of one point. Fresh and aged runs
# share grid and deck, so their difference is known far better than the 2 ps
# accuracy bound of either table. The step-halving test
# tests/test_characterize.py::test_fastest_point_delta_step_halving holds the
# change of aged - fresh at half the step below this bound.
NOISE_PS = 0.2

COVERED     = "covered"
NOT_COVERED = "not covered"
OPEN_WIRED  = "open (wired view)"

EDGES = {
    "rise": ("cell_rise", "rise_transition"),
    "fall": ("cell_fall", "fall_transition"),
}
KIND_WORDS = {"combinational": "", "three_state_enable": " enable", "three_state_disable": " disable"}


# ---------------------------------------------------------------------------
# Figures of one table pair
# ---------------------------------------------------------------------------

def percent(delta_ps, fresh_ps):
    """Change as a share of the fresh value, None below the floor."""
    return 100.0 * delta_ps / fresh_ps if fresh_ps >= PERCENT_FLOOR_PS else None


@dataclass
class Figures:
    worst_ps: float
    worst_point: tuple
    worst_pct: float | None
    top_pct: float | None
    top_point: tuple | None
    median_ps: float
    median_pct: float | None


def points(fresh, aged, slews, loads):
    """(slew, load, fresh ps, aged ps) at every shared point, in table order."""
    return [(slew, load, fresh[i][j] * 1000.0, aged[i][j] * 1000.0)
            for i, slew in enumerate(slews) for j, load in enumerate(loads)]


def figures(fresh, aged, slews, loads):
    """Worst and median change of aged against fresh values in ns."""
    found = points(fresh, aged, slews, loads)
    worst = max(found, key=lambda p: p[3] - p[2])
    shares = [(percent(a - f, f), (slew, load)) for slew, load, f, a in found if f >= PERCENT_FLOOR_PS]
    top = max(shares, key=lambda s: s[0]) if shares else (None, None)
    return Figures(worst_ps=worst[3] - worst[2],
                   worst_point=(worst[0], worst[1]),
                   worst_pct=percent(worst[3] - worst[2], worst[2]),
                   top_pct=top[0],
                   top_point=top[1],
                   median_ps=statistics.median(a - f for _, _, f, a in found),
                   median_pct=statistics.median(s for s, _ in shares) if shares else None)


def margin(fresh, aged, slews, loads, derate):
    """Largest aged − (1 + D)·fresh in ps and its point. set_timing_derate scales a
    negative delay too, so no point is left out."""
    found = points(fresh, aged, slews, loads)
    worst = max(found, key=lambda p: p[3] - (1.0 + derate) * p[2])
    return worst[3] - (1.0 + derate) * worst[2], (worst[0], worst[1])


def check_derate(derate):
    if not (math.isfinite(derate) and 0 <= derate < 1):
        raise SnagError(f"derate {derate:g} must be at least 0 and below 1")


def verdict(margin_ps, wired):
    if margin_ps > NOISE_PS:
        return NOT_COVERED
    return OPEN_WIRED if wired else COVERED


# ---------------------------------------------------------------------------
# Wired view
# ---------------------------------------------------------------------------
# A stage is a set of nodes joined by device channels, cut at the supply pins.
# An arc ages on an internal node when it passes through a stage that holds a
# PMOS and drives a node which is no port and gates a device. The node between
# series devices of one stage gates nothing and does not count, because its
# missing junction capacitance slows fresh and aged runs of that stage alike,
# as the missing drain junction of every output does.

def pmos(device):
    return "pfet" in device.model.lower()


def stages(subckt):
    """{node: stage} of every node that a channel reaches, supply pins left out."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for device in subckt.devices:
        drain, _, source, _ = device.nodes
        ends = [node for node in (drain, source) if node not in SUPPLY_PINS]
        for node in ends:
            root(node)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    return {node: root(node) for node in parent}


def internal_outputs(subckt, pin, outputs):
    """Outputs that pin reaches through an internal stage that a PMOS charges."""
    ports = set(subckt.ports)
    if pin not in ports:
        raise SnagError(f"{subckt.path}:{subckt.line}: .subckt {subckt.name} has no port {pin}")
    for device in subckt.devices:
        if len(device.nodes) != 4:
            raise SnagError(f"{subckt.path}:{device.line}: {device.name} has {len(device.nodes)} nodes, "
                            f"expected drain, gate, source and bulk")

    stage_of = stages(subckt)
    members, charged, gated = {}, set(), {}
    for node, stage in stage_of.items():
        members.setdefault(stage, set()).add(node)
    for device in subckt.devices:
        drain, gate, source, _ = device.nodes
        gated.setdefault(gate, []).append(device)
        stage = next((stage_of[n] for n in (drain, source) if n in stage_of), None)
        if stage is not None and pmos(device):
            charged.add(stage)

    found = set()
    seen, frontier = {(pin, False)}, [(pin, False)]
    while frontier:
        node, through = frontier.pop()
        reached = {stage_of[n] for device in gated.get(node, []) for n in (device.nodes[0], device.nodes[2])
                   if n in stage_of}
        if node in stage_of:
            reached.add(stage_of[node])
        for stage in reached:
            for other in members[stage] - {node}:
                if other in outputs and through:
                    found.add(other)
                if other not in gated:
                    continue
                step = (other, through or (other not in ports and stage in charged))
                if step not in seen:
                    seen.add(step)
                    frontier.append(step)
    return found


def internal_arcs(cell, netlist):
    """(input, output) of every arc of a cell that ages on an internal node, from its plain netlist."""
    subckt = read_subckt(netlist, cell)
    outputs = set(CELLS[cell].functions)
    inputs = [pin for pin in subckt.ports if pin not in outputs and pin not in SUPPLY_PINS]
    return {(pin, output) for pin in inputs for output in internal_outputs(subckt, pin, outputs)}


# ---------------------------------------------------------------------------
# Liberty groups
# ---------------------------------------------------------------------------

@dataclass
class Timing:
    cell: str
    output: str
    pin: str
    kind: str
    sense: str
    when: str | None
    group: object
    path: Path
    offset: float | None

    @property
    def key(self):
        return (self.output, self.pin, self.kind, self.sense, self.when)

    @property
    def arc(self):
        text = f"{self.pin} to {self.output}{KIND_WORDS.get(self.kind, ' ' + self.kind)}"
        return f"{text} when {self.when}" if self.when else text

    def where(self):
        return f"{self.path}:{self.group.line}: {short(self.cell)} {self.arc}"


def cell_timings(group, cell, path):
    """Every timing group of the output pins of a cell, keyed by output, related pin,
    timing type, sense and condition."""
    three_state = CELLS[cell].three_state
    found = {}
    for pin_group in group.groups_of("pin"):
        if pin_group.attributes.get("direction") != "output":
            continue
        output = pin_group.name
        offset = None
        if output in three_state:
            offset = pin_group.attributes.get("capacitance")
            if not (liberty.finite(offset) and offset > 0):
                raise SnagError(f"{path}:{pin_group.line}: three-state pin {output} of {short(cell)} has no "
                                f"positive capacitance")
        for timing in pin_group.groups_of("timing"):
            if not timing.attributes.get("related_pin"):
                raise SnagError(f"{path}:{timing.line}: a timing group of {short(cell)} pin {output} has no "
                                f"related_pin")
            entry = Timing(cell, output, timing.attributes.get("related_pin"),
                           timing.attributes.get("timing_type", "combinational"),
                           timing.attributes.get("timing_sense"), timing.attributes.get("when"),
                           timing, Path(path), offset)
            if entry.key in found:
                raise SnagError(f"{entry.where()}: repeats the timing group at line "
                                f"{found[entry.key].group.line}")
            found[entry.key] = entry
    if not found:
        raise SnagError(f"{path}:{group.line}: cell {short(cell)} has no timing group")
    return found


def delay_table(timing, name):
    return liberty.table_of(timing.group, name, timing.path, f"{short(timing.cell)} {timing.arc}")


def slew_table(timing, name):
    """A two-axis transition table, or None for a scalar one."""
    table_group = timing.group.group(name)
    if table_group is None or table_group.table is None:
        raise SnagError(f"{timing.where()}: no {name} table")
    if table_group.table.index_1 is None:
        return None
    return delay_table(timing, name)


def external_loads(timing, table):
    """Load axis of a table, as the external load for a three-state output."""
    if timing.offset is None:
        return list(table.index_2)
    shim = tristate.Table(None, timing.cell, timing.output, timing.kind, timing.pin, timing.when, "",
                          table, timing.path, timing.offset)
    return [shim.external(load) for load in table.index_2]


def shared_axes(fresh, aged, fresh_table, aged_table, name):
    """Slew and load axes shared by a fresh and an aged table; any other pair is refused."""
    where = (f"{short(fresh.cell)} {fresh.arc} {name} in {fresh.path}:{fresh_table.line} "
             f"and {aged.path}:{aged_table.line}")
    if fresh_table.index_1 != aged_table.index_1:
        raise SnagError(f"{where}: index_1 differs ({fresh_table.index_1} against {aged_table.index_1})")
    fresh_loads = external_loads(fresh, fresh_table)
    aged_loads = external_loads(aged, aged_table)
    if fresh_loads != aged_loads:
        axis = "external loads (index_2 less the pin capacitance) differ" if fresh.offset is not None \
            else "index_2 differs"
        raise SnagError(f"{where}: {axis} ({fresh_loads} against {aged_loads})")
    return list(fresh_table.index_1), fresh_loads


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

@dataclass
class Row:
    cell: str
    output: str
    arc: str
    pin: str
    kind: str
    sense: str
    when: str | None
    edge: str
    corner: str
    fresh: str
    scheme: str
    life_years: float
    external: bool
    count: int
    delay: Figures
    slew: Figures | None
    margin_ps: float
    margin_point: tuple
    wired: bool
    verdict: str
    dcalc_pct: float | None = None
    dcalc: bool = False

    @property
    def order(self):
        if self.delay.top_pct is not None:
            return (0, -self.delay.top_pct, -self.delay.worst_ps)
        return (1, -self.delay.worst_ps, 0.0)


def pair_rows(fresh, aged, fresh_corner, aged_corner, derate, wired):
    """A row for each edge of one timing group."""
    rows = []
    for edge, (delay_name, slew_name) in EDGES.items():
        fresh_table, aged_table = delay_table(fresh, delay_name), delay_table(aged, delay_name)
        slews, loads = shared_axes(fresh, aged, fresh_table, aged_table, delay_name)
        delay = figures(fresh_table.values, aged_table.values, slews, loads)
        excess, point = margin(fresh_table.values, aged_table.values, slews, loads, derate)

        fresh_slew, aged_slew = slew_table(fresh, slew_name), slew_table(aged, slew_name)
        if (fresh_slew is None) != (aged_slew is None):
            scalar = fresh.path if fresh_slew is None else aged.path
            raise SnagError(f"{short(fresh.cell)} {fresh.arc} {slew_name} is scalar in {scalar} only "
                            f"({fresh.path} and {aged.path})")
        slew = None
        if fresh_slew is not None:
            slew_axes = shared_axes(fresh, aged, fresh_slew, aged_slew, slew_name)
            slew = figures(fresh_slew.values, aged_slew.values, *slew_axes)

        rows.append(Row(cell=fresh.cell, output=fresh.output, arc=fresh.arc, pin=fresh.pin, kind=fresh.kind,
                        sense=fresh.sense, when=fresh.when, edge=edge, corner=aged_corner.name,
                        fresh=fresh_corner.name, scheme=aged_corner.scheme, life_years=aged_corner.life / YEAR_S,
                        external=fresh.offset is not None, count=len(slews) * len(loads), delay=delay,
                        slew=slew, margin_ps=excess, margin_point=point, wired=wired,
                        verdict=verdict(excess, wired)))
    return rows


def cell_rows(fresh_group, aged_group, cell, fresh_path, aged_path, fresh_corner, aged_corner, derate,
              internal):
    fresh_timings = cell_timings(fresh_group, cell, fresh_path)
    aged_timings = cell_timings(aged_group, cell, aged_path)
    for one, other, path in ((fresh_timings, aged_timings, aged_path), (aged_timings, fresh_timings, fresh_path)):
        for key, timing in one.items():
            if key not in other:
                sense = f", {timing.sense}" if timing.sense else ""
                raise SnagError(f"{timing.where()}{sense}: no such timing group in {path}")
    rows = []
    for key, fresh in fresh_timings.items():
        rows += pair_rows(fresh, aged_timings[key], fresh_corner, aged_corner, derate,
                          (fresh.pin, fresh.output) in internal)
    return rows


# ---------------------------------------------------------------------------
# Libraries
# ---------------------------------------------------------------------------

@dataclass
class Findings:
    rows: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    wired: list = field(default_factory=list)
    derate: float = DERATE
    dcalc: bool = False
    design: str | None = None


def grade(cells, aged_corners, corners_all, derate=DERATE, delays=None, lib_folder=liberty.LIB,
          netlists=NETLISTS, pending=PENDING, design=None):
    """Findings of every cell at every aged corner against the fresh corner of its process."""
    if not aged_corners:
        raise SnagError("no aged corner to grade")
    check_derate(derate)
    rows = read_pending(pending)
    findings = Findings(derate=derate, dcalc=delays is not None, design=design and Path(design).name)
    problems = []

    pairs = [(config.fresh_corner(corner, corners_all), corner) for corner in aged_corners]
    opened, internal = {}, {}
    for fresh, aged in pairs:
        for corner in (fresh, aged):
            if corner.name not in opened:
                try:
                    found = liberty.corner_cells(corner, cells, lib_folder, rows, pending)
                except SnagError as err:
                    problems.append(str(err))
                    found = liberty.CornerCells(corner.name, Path(lib_folder) / f"{corner.name}.lib")
                findings.notes += found.notes()
                problems += found.problems
                opened[corner.name] = found
        fresh_found, aged_found = opened[fresh.name], opened[aged.name]
        if fresh_found.library is None or aged_found.library is None:
            continue

        for cell in cells:
            if cell not in fresh_found.present or cell not in aged_found.present:
                continue
            fresh_group, aged_group = fresh_found.library.group("cell", cell), aged_found.library.group("cell", cell)
            try:
                if (cell, fresh.name) not in internal:
                    netlist = Path(netlists) / fresh.name / f"{cell}.spice"
                    internal[(cell, fresh.name)] = internal_arcs(cell, netlist)
                findings.rows += cell_rows(fresh_group, aged_group, cell, Path(lib_folder) / f"{fresh.name}.lib",
                                           Path(lib_folder) / f"{aged.name}.lib", fresh, aged, derate,
                                           internal[(cell, fresh.name)])
            except SnagError as err:
                problems.append(str(err))

    if problems:
        raise SnagError("; ".join(problems))
    if not findings.rows:
        raise SnagError("no arc was graded")

    # report_dcalc column
    if delays is not None:
        for row in findings.rows:
            row.dcalc = True
            row.dcalc_pct = dcalc_percent(delays, row)

    findings.wired = sorted({(short(row.cell), f"{row.pin} to {row.output}")
                             for row in findings.rows if row.wired})
    findings.rows.sort(key=lambda row: row.order)
    return findings


def dcalc_percent(delays, row):
    values = []
    for corner in (row.fresh, row.corner):
        key = (corner, row.cell, row.pin, row.output, row.kind, row.sense, row.when, row.edge)
        if key not in delays:
            raise SnagError(f"report_dcalc gives no {row.edge} delay of {short(row.cell)} {row.arc} at {corner}")
        value = delays[key].delay_ns
        if not liberty.finite(value):
            raise SnagError(f"report_dcalc gives {value!r} for the {row.edge} delay of {short(row.cell)} "
                            f"{row.arc} at {corner}")
        values.append(value * 1000.0)
    fresh, aged = values
    return percent(aged - fresh, fresh)


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def fixed(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def at(point, external):
    if point is None:
        return ""
    slew, load = point
    return f"{slew:.4g} ns, {load:.4g} pF{' external' if external else ''}"


def slew_text(row):
    if row.slew is None:
        return "scalar, no change", ""
    return fixed(row.slew.worst_ps), fixed(row.slew.worst_pct, 1)


def table_columns(derate):
    return ["cell", "arc", "edge", "corner", "ageing", "worst Δ (ps)", "worst Δ (%)", "at slew, load",
            "worst (%)", "at slew, load", "median Δ (ps)", "median (%)", "slew Δ (ps)", "slew (%)", "dcalc (%)",
            f"{derate:.0%} derate", "margin (ps)"]


def table_cells(row):
    slew_ps, slew_pct = slew_text(row)
    return [short(row.cell), row.arc, row.edge, row.corner, f"{row.scheme} {row.life_years:g} y",
            fixed(row.delay.worst_ps), fixed(row.delay.worst_pct, 1), at(row.delay.worst_point, row.external),
            fixed(row.delay.top_pct, 1), at(row.delay.top_point, row.external), fixed(row.delay.median_ps),
            fixed(row.delay.median_pct, 1), slew_ps, slew_pct, fixed(row.dcalc_pct, 1) if row.dcalc else "n/a",
            row.verdict, fixed(row.margin_ps) if row.verdict == NOT_COVERED else ""]


def aligned(header, body):
    widths = [max(len(r[k]) for r in [header] + body) for k in range(len(header))]
    return ["  ".join(v.ljust(w) for v, w in zip(r, widths)).rstrip() for r in [header] + body]


def rule_text(findings):
    derate = findings.derate
    return [
        "Each aged corner is compared with the fresh corner of its process (tt with tt_10y, ss with "
        "ss_cdm_10y and ss_vdm_10y, ff with ff_cdm_10y and ff_vdm_10y), from the written Liberty files. "
        "Timing groups are matched on related pin, timing type, timing sense and condition, and every "
        "delay table (cell_rise, cell_fall) and output slew table (rise_transition, fall_transition) is "
        "compared at its grid points. Both libraries must have the same slew axis and the same load axis, "
        "otherwise the pair is refused. The load index of a three-state output is its total net "
        "capacitance, which includes the pin's own capacitance and so changes with age. Its loads are "
        "therefore compared and reported as the external load, the index less the pin capacitance of "
        "each library. An arc that the cell function sensitises in several states of the other inputs has a "
        "timing group for each state, named by its when condition, and each group is graded on its own.",
        "",
        "The change at a point is Δ = aged − fresh in ps. A percentage Δ/fresh is given only where the "
        f"fresh value is at least {PERCENT_FLOOR_PS:g} ps, because a ratio near or below zero delay means "
        "nothing. Each row gives the largest Δ with its point and its percentage there, the largest "
        "percentage with its point, the median Δ over every point and the median percentage over the "
        "points that have one. The slew change is the largest Δ of the transition table of the same "
        "edge, with its percentage under the same rule.",
        "",
        f"A flat late derate of D = {derate:g} covers a delay row when aged ≤ (1 + D)·fresh + ε at every "
        f"point, with ε = {NOISE_PS:g} ps. A negative delay is scaled as set_timing_derate scales it. "
        "ε bounds the numerical noise of the aged-to-fresh difference. The step-halving test of inv_1 "
        "at ff and ff_vdm_10y at the fastest point of the library (10 ps, 0.5 fF) holds the change of "
        "aged − fresh at half the step below it. ε is not the 2 ps accuracy bound of a table. A row that "
        "is not covered gives its margin, the largest aged − (1 + D)·fresh in ps. Only the delay decides "
        "the verdict, as a delay derate does not scale slews.",
        "",
        "An arc ages on an internal node when it passes through a stage of the cell that holds a PMOS and "
        "drives a node which is no pin of the cell and gates a device. Such an arc reads "
        f"\"{OPEN_WIRED}\" when the plain tables pass, because the plain netlist has no wiring or "
        "junction capacitance on that node, and \"not covered\" with its margin when they miss. The node "
        "between series devices of one stage does not count, because its missing capacitance slows the "
        "fresh and the aged stage alike.",
        "",
        "The dcalc column is the slowdown that OpenSTA's report_dcalc gives for the same arc and edge in "
        f"{findings.design or 'the grading design'}, where each input is driven by a support cell and each "
        "output is loaded by support-cell inputs. At each corner the design keeps the graded instances of "
        "the cells graded there and drops the rest. Each timing group takes the report_dcalc figure of its "
        "own related pin, timing type, sense and when condition.",
    ]


SUMMARY_COLUMNS = ["cell", "worst group", "edge", "corner", "worst (%)", "worst Δ (ps)", "verdict", "rows",
                   "not covered"]


def summary(rows):
    """The worst row of each cell with its row counts, the worst cell first."""
    worst = {}
    for row in rows:
        if row.cell not in worst or row.order < worst[row.cell].order:
            worst[row.cell] = row
    out = []
    for cell, row in sorted(worst.items(), key=lambda item: item[1].order):
        own = [other for other in rows if other.cell == cell]
        out.append([short(cell), row.arc, row.edge, row.corner, fixed(row.delay.top_pct, 1),
                    fixed(row.delay.worst_ps), row.verdict, str(len(own)),
                    str(sum(other.verdict == NOT_COVERED for other in own))])
    return out


def markdown(findings):
    header = table_columns(findings.derate)
    lines = ["# Ageing findings", "", f"Written by `{COMMAND}` at commit {commit()}.", "",
             "## 1. Rule", ""] + rule_text(findings) + [
             "", "## 2. Findings", "",
             "The worst row of each cell is given below, named by its timing group, with the number of its rows "
             "that the derate does not cover.", ""]
    lines += markdown_table(SUMMARY_COLUMNS, summary(findings.rows))
    lines += ["", f"The {len(findings.rows)} rows below are sorted by worst slowdown, the largest percentage "
                  "first and rows without a percentage last by their largest Δ.", ""]
    lines += markdown_table(header, [table_cells(row) for row in findings.rows])

    lines += ["", "## 3. Notes", ""]
    counts = {name: sum(row.verdict == name for row in findings.rows)
              for name in (COVERED, NOT_COVERED, OPEN_WIRED)}
    lines.append(f"{counts[COVERED]} rows are covered, {counts[NOT_COVERED]} are not covered and "
                 f"{counts[OPEN_WIRED]} are open until the wired view is built.")
    if findings.wired:
        lines += ["", "The following arcs age on an internal node, as read from the plain netlist of the fresh "
                      "corner:", ""]
        lines += [f"- {cell} {arc}" for cell, arc in findings.wired]
    if any(row.slew is None for row in findings.rows):
        lines += ["", "The transition tables of three_state_disable groups are scalar zero, so those rows "
                      "have no slew change."]
    if any(row.external for row in findings.rows):
        lines += ["", "Loads of three-state outputs are given as external load."]
    if not findings.dcalc:
        lines += ["", "The dcalc column is empty because no report_dcalc delays were given."]
    if findings.notes:
        lines += ["", "The following were left out on rows of the pending list:", ""]
        lines += [f"- {note}" for note in findings.notes]
    return "\n".join(lines) + "\n"


CSV_COLUMNS = ["cell", "output", "arc", "related_pin", "timing_type", "timing_sense", "when", "edge", "corner",
               "fresh_corner", "scheme", "life_years", "load_axis", "points", "worst_delta_ps", "worst_delta_pct", "worst_slew_ns",
               "worst_load_pf", "worst_pct", "worst_pct_slew_ns", "worst_pct_load_pf", "median_delta_ps",
               "median_pct", "slew_delta_ps", "slew_delta_pct", "dcalc_pct", "verdict", "margin_ps"]


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}f}"


def csv_row(row):
    delay = row.delay
    top = delay.top_point or (None, None)
    slew = ("scalar", "scalar") if row.slew is None else (number(row.slew.worst_ps), number(row.slew.worst_pct, 3))
    return [row.cell, row.output, row.arc, row.pin, row.kind, row.sense, row.when or "", row.edge, row.corner,
            row.fresh, row.scheme, f"{row.life_years:g}", "external" if row.external else "total", row.count,
            number(delay.worst_ps), number(delay.worst_pct, 3), f"{delay.worst_point[0]:.6g}",
            f"{delay.worst_point[1]:.6g}", number(delay.top_pct, 3),
            "" if top[0] is None else f"{top[0]:.6g}", "" if top[1] is None else f"{top[1]:.6g}",
            number(delay.median_ps), number(delay.median_pct, 3), *slew,
            number(row.dcalc_pct, 3) if row.dcalc else "n/a", row.verdict,
            number(row.margin_ps) if row.verdict == NOT_COVERED else ""]


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

COLOUR_TOP_PCT = 100.0


def cell_text(row):
    if row is None:
        return "left out"
    text = "< 10 ps" if row.delay.top_pct is None else f"{row.delay.top_pct:.1f}"
    if row.verdict == NOT_COVERED:
        return text + " NC"
    if row.verdict == OPEN_WIRED:
        return text + " W"
    return text


def plot(findings, path, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # One line per arc, in the order of its worst row, and a rise and a fall column per corner
    arcs = list(dict.fromkeys((short(row.cell), row.arc) for row in findings.rows))
    columns = [(corner, edge) for corner in corners for edge in EDGES]
    found = {((short(row.cell), row.arc), row.corner, row.edge): row for row in findings.rows}
    grid = [[found.get((arc, corner, edge)) for corner, edge in columns] for arc in arcs]
    values = [[math.nan if row is None or row.delay.top_pct is None else row.delay.top_pct for row in line]
              for line in grid]

    label_width = max((len(f"{cell} {arc}") for cell, arc in arcs), default=10)
    figure, axes = plt.subplots(figsize=(1.4 + 0.075 * label_width + 0.62 * len(columns),
                                         1.9 + 0.27 * len(arcs)))
    # The colour scale stops at 100% so that one extreme arc does not wash out the rest
    shown = [v for line in values for v in line if not math.isnan(v)]
    low = min(0.0, min(shown, default=0.0))
    high = max(low + 1.0, min(COLOUR_TOP_PCT, max(shown, default=COLOUR_TOP_PCT)))
    image = axes.imshow(values, cmap="Reds", aspect="auto", vmin=low, vmax=high)

    axes.set_xticks(range(len(columns)), [edge for _, edge in columns], fontsize=7)
    axes.set_yticks(range(len(arcs)), [f"{cell} {arc}" for cell, arc in arcs], fontsize=8)
    axes.xaxis.tick_top()
    for k, corner in enumerate(corners):
        axes.text(len(EDGES) * k + (len(EDGES) - 1) / 2, -1.2, corner, ha="center", va="bottom", fontsize=9)
        if k:
            axes.axvline(len(EDGES) * k - 0.5, color="white", linewidth=2.5)
    for i, line in enumerate(grid):
        for j, row in enumerate(line):
            dark = not math.isnan(values[i][j]) and values[i][j] > low + 0.6 * (high - low)
            axes.text(j, i, cell_text(row), ha="center", va="center", fontsize=6.5,
                      color="white" if dark else "black",
                      fontweight="bold" if row is not None and row.verdict == NOT_COVERED else "normal")

    figure.colorbar(image, ax=axes, label="worst delay slowdown (%)", fraction=0.03, pad=0.02)
    axes.set_title(f"Worst delay slowdown against the fresh corner\nNC: not covered by a {findings.derate:.0%} "
                   f"derate, W: open for the wired view", fontsize=9, pad=34)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

def build(cells, aged_corners, corners_all, derate, delays, lib_folder=liberty.LIB, netlists=NETLISTS,
          pending=PENDING, folder=REPORTS, design=None):
    """Grade, print the findings table and write the CSV, Markdown and plot."""
    if delays is None:
        raise SnagError("no report_dcalc delays to grade with")
    findings = grade(cells, aged_corners, corners_all, derate, delays, lib_folder, netlists, pending, design)
    for line in aligned(table_columns(derate), [table_cells(row) for row in findings.rows]):
        print(line)
    for note in findings.notes:
        print(f"snag grade: {note}", file=sys.stderr)

    folder = Path(folder)
    write_csv(folder / CSV.name, "grade", CSV_COLUMNS, [csv_row(row) for row in findings.rows],
              f"derate {derate:g}, noise {NOISE_PS:g} ps")
    (folder / MARKDOWN.name).write_text(markdown(findings))
    plot(findings, folder / PLOT.name, [corner.name for corner in aged_corners])
    missed = sum(row.verdict == NOT_COVERED for row in findings.rows)
    open_rows = sum(row.verdict == OPEN_WIRED for row in findings.rows)
    print(f"snag grade: {len(findings.rows)} rows, {missed} not covered, {open_rows} {OPEN_WIRED}, wrote "
          f"{folder / CSV.name}, {folder / MARKDOWN.name} and {folder / PLOT.name}", file=sys.stderr)
    return findings
