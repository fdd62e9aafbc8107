# ---------------------------------------------------------------------------
# tristate.py  three-state output tables against direct runs
# ---------------------------------------------------------------------------
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import batch, deck, grid, liberty, logic, refine
from .config import CELLS, SnagError, fresh_corner, load_corners, short
from .deck import Estimate
from .pending import PENDING, check as check_pending
from .plan import Point, arc_key, plan_cell, state_key
from .report import commit, markdown_table

COMMAND = "python3 -m snag tristate"
REPORT  = Path("reports/tristate.md")
BATCH   = "tristate_check"
GATE    = "tristate_accuracy"

# Run folders of this check, under its earlier name as well, are left out of
# the characterisation's points, because an old build can still hold them.
CHECK_BATCHES = (BATCH, "disable_check")

# Limit of a table against its direct run
RELATIVE = 0.05
FLOOR_NS = 0.002

# Off-grid points, as a share of each interval in log space
SLEW_FRACTION = 0.3
LOAD_FRACTION = 0.7

# Checked tables of each timing group
DELAYS_AND_SLEWS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
GROUP_TABLES = {
    "combinational":       DELAYS_AND_SLEWS,
    "three_state_enable":  DELAYS_AND_SLEWS,
    "three_state_disable": ("cell_rise", "cell_fall"),
}


# ---------------------------------------------------------------------------
# Limit and points
# ---------------------------------------------------------------------------

def judge(table_ns, direct_ns):
    """(error, limit, passed) in ns; a value that is not finite never passes."""
    error = abs(table_ns - direct_ns)
    limit = max(RELATIVE * abs(direct_ns), FLOOR_NS)
    passed = math.isfinite(error) and math.isfinite(limit) and error <= limit
    return error, limit, passed


def inside(axis, k, fraction, label):
    low, high = axis[k], axis[k + 1]
    value = float(f"{low * (high / low) ** fraction:.6g}")
    if not low < value < high:
        raise SnagError(f"{label} point {value:g} is not strictly inside {low:g} to {high:g}")
    if value == grid.midpoint(low, high):
        raise SnagError(f"{label} point {value:g} is the centre of {low:g} to {high:g}")
    return value


def check_axis(axis, label):
    if len(axis) < 2:
        raise SnagError(f"{label} {list(axis)} has fewer than two points, so it has no interval to check")
    if not all(math.isfinite(v) and v > 0 for v in axis):
        raise SnagError(f"{label} {list(axis)} holds a value that is not a positive number")
    if not all(b > a for a, b in zip(axis, axis[1:])):
        raise SnagError(f"{label} {list(axis)} does not rise strictly")


def pick_points(index_1, index_2):
    """(slew, load) pairs off the grid of a table, in a fixed order."""
    check_axis(index_1, "index_1")
    check_axis(index_2, "index_2")
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    intervals = [(0, 0), (last_1 // 2, last_2 // 2), (last_1, last_2), (0, last_2), (last_1, 0)]
    points = []
    for i, j in dict.fromkeys(intervals):
        points.append((inside(index_1, i, SLEW_FRACTION, "index_1"),
                       inside(index_2, j, LOAD_FRACTION, "index_2")))
    return points


# ---------------------------------------------------------------------------
# Liberty tables
# ---------------------------------------------------------------------------

@dataclass
class Table:
    corner: object
    cell: str
    output: str
    kind: str
    pin: str
    when: str
    name: str
    table: object
    path: Path
    offset: float = 0.0

    @property
    def source(self):
        """The name of this table among refine.edge_values of a point."""
        if self.kind == "three_state_disable":
            return self.name.replace("cell_", "disable_")
        return self.name

    @property
    def group(self):
        return f"{self.kind} when {self.when}" if self.when else self.kind

    @property
    def where(self):
        return f"{self.path}:{self.table.line}: {self.cell} {self.group} {self.name} from {self.pin}"

    def external(self, load):
        """The simulated external load of a total net capacitance of the index."""
        value = float(f"{load - self.offset:.6g}")
        if not value > 0:
            raise SnagError(f"{self.where}: load {load:g} pF less the pin capacitance {self.offset:g} pF "
                            f"is not a positive load")
        return value


def timing_type(timing):
    return timing.attributes.get("timing_type", "combinational")


def expected_groups(pin_group, cell, output, path):
    """One enable and one disable group from each pin of the three_state condition, and a
    combinational group from each pin of the function."""
    definition = CELLS[cell]
    timings = pin_group.groups_of("timing")
    for pin in sorted(logic.names(logic.parse(definition.three_state[output]))):
        for kind in ("three_state_enable", "three_state_disable"):
            count = sum(1 for t in timings if timing_type(t) == kind and t.attributes.get("related_pin") == pin)
            if count != 1:
                raise SnagError(f"{path}:{pin_group.line}: {cell} pin {output} has {count} {kind} groups "
                                f"from {pin}, expected one")
    for pin in sorted(logic.names(logic.parse(definition.functions[output]))):
        if not any(timing_type(t) == "combinational" and t.attributes.get("related_pin") == pin for t in timings):
            raise SnagError(f"{path}:{pin_group.line}: {cell} pin {output} has no combinational group from {pin}")


def cell_tables(group, cell, corner, path):
    found = []
    for output in CELLS[cell].three_state:
        pin_group = group.group("pin", output)
        if pin_group is None:
            raise SnagError(f"{path}:{group.line}: cell {cell} has no pin {output}")
        offset = pin_group.attributes.get("capacitance")
        if not (liberty.finite(offset) and offset > 0):
            raise SnagError(f"{path}:{pin_group.line}: three-state pin {output} of {cell} has no "
                            f"positive capacitance")
        expected_groups(pin_group, cell, output, path)

        for timing in pin_group.groups_of("timing"):
            kind = timing_type(timing)
            if kind not in GROUP_TABLES:
                continue
            pin, when = timing.attributes.get("related_pin"), timing.attributes.get("when")
            label = f"{cell} {kind} from {pin} to {output}"
            for name in GROUP_TABLES[kind]:
                table = liberty.table_of(timing, name, path, label)
                found.append(Table(corner, cell, output, kind, pin, when, name, table, path, offset))
    return found


def library_tables(cells, corners, lib_folder, pending=PENDING):
    """Three-state output tables of every written library, the cells left out on pending rows, and the problems."""
    rows = check_pending(pending)
    tables, notes, problems = [], [], []
    for corner in corners:
        try:
            found = liberty.corner_cells(corner, cells, lib_folder, rows, pending)
        except SnagError as err:
            problems.append(str(err))
            continue
        notes += found.notes()
        problems += found.problems
        for cell in found.present:
            try:
                tables += cell_tables(found.library.group("cell", cell), cell, corner, found.path)
            except SnagError as err:
                problems.append(str(err))
    return tables, notes, problems


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------

def read_estimates(plan, corner):
    path = refine.GRIDS / corner.process / f"{plan.name}.json"
    if not path.is_file():
        raise SnagError(f"missing grid file {path} (run python3 -m snag characterize)")
    data = liberty.load_json(path)
    estimates = {}
    try:
        for arc in data["arcs"]:
            estimates[f"{arc['input']}>{arc['output']}"] = Estimate(**arc["estimate"])
    except (KeyError, TypeError) as err:
        raise SnagError(f"{path}: cannot read the arc estimates ({err})") from err
    missing = [arc_key(arc) for arc in plan.arcs if arc_key(arc) not in estimates]
    if missing:
        raise SnagError(f"{path}: no estimate for arc {', '.join(missing)}")
    return estimates


def run_keys(corner, cell):
    """Point keys of every batch that the characterisation ran for a cell and corner."""
    folder = batch.RUNS / corner.name / cell
    keys = set()
    paths = sorted(p for p in folder.glob("*/result.json") if p.parent.name not in CHECK_BATCHES)
    if not paths:
        raise SnagError(f"no characterisation run under {folder}, so the points cannot be shown unseen")
    for path in paths:
        data = liberty.load_json(path)
        points = data.get("points") if isinstance(data, dict) else None
        if not isinstance(points, dict):
            raise SnagError(f"{path}: no points")
        keys.update(points)
    return keys


def table_arc(plan, table):
    three_state = table.kind != "combinational"
    for arc in plan.arcs:
        if arc.three_state == three_state and arc.input == table.pin and arc.output == table.output:
            return arc
    kind = "three-state" if three_state else "data"
    raise SnagError(f"{table.where}: the plan of {plan.name} has no {kind} arc from {table.pin} to {table.output}")


def group_states(arc, table):
    """The side states of an arc that a group's when condition admits, all of them without one."""
    if not table.when:
        return list(arc.states)
    try:
        condition = logic.parse(table.when)
        chosen = [state for state in arc.states if logic.evaluate(condition, state)]
    except SnagError as err:
        raise SnagError(f"{table.where}: when '{table.when}': {err}") from err
    if not chosen:
        raise SnagError(f"{table.where}: no side state of {arc_key(arc)} "
                        f"({', '.join(state_key(s) for s in arc.states)}) satisfies when '{table.when}'")
    return chosen


@dataclass
class Check:
    table: Table
    slew: float
    load: float
    points: list


def cell_batch(corner, cell, tables, corners_all):
    """The batch of one cell and corner and the checks that read it."""
    plan = plan_cell(cell, fresh_corner(corner, corners_all))
    estimates = read_estimates(plan, corner)
    checks, points = [], {}
    for table in tables:
        arc = table_arc(plan, table)
        states = group_states(arc, table)
        try:
            picked = pick_points(table.table.index_1, table.table.index_2)
        except SnagError as err:
            raise SnagError(f"{table.where}: {err}") from err
        for slew, load in picked:
            external = table.external(load)
            check = Check(table, slew, load, [Point(arc.input, arc.output, tuple(sorted(state.items())),
                                                    slew, external, "check") for state in states])
            checks.append(check)
            points.update((point.key, point) for point in check.points)

    seen = run_keys(corner, cell)
    coincide = sorted(key for key in points if key in seen)
    if coincide:
        raise SnagError(f"{cell} at {corner.name}: point {', '.join(coincide)} was run by the characterisation")
    return batch.Batch(plan, corner, BATCH, list(points.values()), estimates), checks


@dataclass
class Row:
    corner: str
    cell: str
    group: str
    pin: str
    table: str
    slew: float
    load: float
    table_ns: float
    direct_ns: float
    error: float
    limit: float
    passed: bool

    @property
    def ratio(self):
        return self.error / self.limit if math.isfinite(self.error) and self.limit > 0 else math.inf


def direct_value(check, result, folder):
    """(largest value over the side states that give the table, problem)."""
    table = check.table
    values = []
    for point in check.points:
        found = result["points"].get(point.key)
        try:
            edges = refine.edge_values(found) if isinstance(found, dict) else None
        except KeyError:
            edges = None
        if edges is None:
            return None, f"{folder}: no result for point {point.key}"
        if table.source in edges:
            value = edges[table.source]
            if not liberty.finite(value):
                return None, f"{folder}: no {table.source} for point {point.key}"
            values.append(value)
    if not values:
        return None, (f"{folder}: no side state of {table.pin}>{table.output} gives {table.group} "
                      f"{table.name} at slew {check.slew:.6g} ns, load {check.load:.6g} pF")
    return max(values), None


def compare(checks, result):
    rows, problems = [], []
    for check in checks:
        table = check.table
        folder = batch.RUNS / table.corner.name / table.cell / BATCH
        direct, problem = direct_value(check, result, folder)
        if problem:
            problems.append(problem)
            continue
        estimate = grid.interpolate(table.table.index_1, table.table.index_2, table.table.values,
                                    check.slew, check.load)
        error, limit, passed = judge(estimate, direct)
        rows.append(Row(table.corner.name, table.cell, table.group, table.pin, table.name, check.slew,
                        check.load, estimate, direct, error, limit, passed))
    return rows, problems


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def ps(value):
    return f"{value * 1000:.2f}" if math.isfinite(value) else str(value)


def report_text(rows, notes, problems, misses):
    lines = [
        "# Three-state output accuracy",
        "",
        f"Written by `{COMMAND}` at commit {commit()}.",
        "",
        "## 1. Rule",
        "",
        "Every delay and slew table of a three-state output is simulated directly at points between its "
        "grid lines that the characterisation never ran. These are cell_rise, cell_fall, rise_transition "
        "and fall_transition of the combinational and three_state_enable groups, and cell_rise and "
        "cell_fall of the three_state_disable group, whose transitions are scalar zero and are not "
        "checked. The points lie 0.3 of the way along the slew interval and 0.7 along the load interval "
        "in log space, in the first, middle and last intervals of both axes and in the two intervals "
        "that pair the first of one axis with the last of the other. The load index is the total net "
        "capacitance, so each direct run drives the index less the output's written pin capacitance as "
        "its external load. The direct value is the largest over the side states that give the table, "
        "within the group's when condition if it has one. The bilinear interpolation of the written "
        f"table must agree with it within {RELATIVE:.0%} of the direct value or {FLOOR_NS * 1000:g} ps, "
        "whichever is larger. The disable time runs from the 50% crossing of the enable pin to the "
        f"moment the current out of the output falls to {deck.DISABLE_CURRENT_SHARE:.0%} of its enabled "
        f"value, against a {deck.DISABLE_PULL_OHM / 1000:g} kohm pull to the opposite rail and a fixed "
        f"load of {deck.DISABLE_LOAD_PF * 1000:g} fF.",
        "",
        "## 2. Results",
        "",
    ]
    if rows:
        lines += [f"{len(rows)} points were checked and {sum(not row.passed for row in rows)} missed. "
                  "The worst point of each table over the corners is given below, with its error as a "
                  "share of its limit. Every point that misses is listed under Failures.", ""]
        groups = {}
        for row in rows:
            groups.setdefault((short(row.cell), row.group, row.pin, row.table), []).append(row)
        header = ["cell", "timing type", "related pin", "table", "points", "worst corner", "slew (ns)",
                  "net load (pF)", "error (ps)", "limit (ps)", "share"]
        body = []
        for (cell, group, pin, table), found in groups.items():
            worst = max(found, key=lambda row: row.ratio)
            body.append([cell, group, pin, table, str(len(found)), worst.corner, f"{worst.slew:.6g}",
                         f"{worst.load:.6g}", ps(worst.error), ps(worst.limit), f"{worst.ratio:.2f}"])
        lines += markdown_table(header, body)
        lines += ["", "The worst point of each corner is given below.", ""]
        corners = {}
        for row in rows:
            corners.setdefault(row.corner, []).append(row)
        body = []
        for corner, found in corners.items():
            worst = max(found, key=lambda row: row.ratio)
            body.append([corner, str(len(found)), f"{worst.group} {worst.table} from {worst.pin}",
                         ps(worst.error), ps(worst.limit), f"{worst.ratio:.2f}"])
        lines += markdown_table(["corner", "points", "worst table", "error (ps)", "limit (ps)", "share"], body)
        worst = max(rows, key=lambda row: row.ratio)
        lines += ["", f"The worst error is {ps(worst.error)} ps against a limit of {ps(worst.limit)} ps "
                      f"({worst.ratio:.2f} of the limit), in the {worst.group} {worst.table} from "
                      f"{worst.pin} of {short(worst.cell)} at {worst.corner}, slew {worst.slew:.6g} ns "
                      f"and load {worst.load:.6g} pF."]
    else:
        lines.append("No point was checked.")
    lines.append("")

    section = 3
    if notes:
        lines += [f"## {section}. Left out", "", "The following were left out on rows of the pending list.", ""]
        lines += [f"- {note}" for note in notes] + [""]
        section += 1
    if problems or misses:
        lines += [f"## {section}. Failures", "", "The gate fails on the following.", ""]
        lines += [f"- {text}" for text in problems + misses] + [""]
    return "\n".join(lines)


def miss_text(row):
    return (f"{row.corner} {short(row.cell)} {row.group} {row.table} from {row.pin} at slew {row.slew:.6g} ns, "
            f"load {row.load:.6g} pF: table {ps(row.table_ns)} ps, direct {ps(row.direct_ns)} ps, "
            f"error {ps(row.error)} ps over the limit of {ps(row.limit)} ps")


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

def build(cells, corners, jobs, lib_folder=liberty.LIB, report=REPORT, pending=PENDING):
    """Check every table of the written three-state outputs; any miss or failed run raises after the report."""
    three_state = [cell for cell in cells if CELLS[cell].three_state]
    try:
        tables, notes, problems = library_tables(three_state, corners, lib_folder, pending)
    except SnagError as err:
        tables, notes, problems = [], [], [str(err)]
    if not three_state:
        problems.append(f"no three-state cell among {', '.join(short(c) for c in cells) or 'no cells'}")

    # one batch for each corner and cell
    groups = {}
    for table in tables:
        groups.setdefault((table.corner, table.cell), []).append(table)
    batches = []
    for (corner, cell), found in groups.items():
        try:
            corners_all = {**load_corners(), corner.name: corner}
            batches.append(cell_batch(corner, cell, found, corners_all))
        except SnagError as err:
            problems.append(str(err))

    rows = []
    if batches:
        progress = batch.Progress(label="tristate")
        runner = batch.Runner(jobs, progress)
        try:
            futures = [(runner.submit(job), checks) for job, checks in batches]
            for future, checks in futures:
                try:
                    result = future.result()
                except SnagError as err:
                    problems.append(str(err))
                    continue
                found, missing = compare(checks, result)
                rows += found
                problems += missing
        finally:
            runner.close()
            progress.close()
    if not rows and not problems:
        problems.append("no three-state output table was checked")

    misses = [miss_text(row) for row in rows if not row.passed]
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(rows, notes, problems, misses))

    if rows:
        worst = max(rows, key=lambda row: row.ratio)
        summary = (f"{len(rows)} points, worst error {ps(worst.error)} ps of {ps(worst.limit)} ps "
                   f"({worst.ratio:.2f} of the limit), {len(misses)} missed")
    else:
        summary = "no point checked"
    print(f"snag tristate: {summary}, {len(problems)} problems, wrote {report}", file=sys.stderr)
    if problems or misses:
        raise SnagError(f"{GATE} fails: " + "; ".join(problems + misses))
    return rows
