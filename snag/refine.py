# ---------------------------------------------------------------------------
# refine.py  top-load search and grid refinement runs
# ---------------------------------------------------------------------------
import json
import threading
from concurrent.futures import Future
from dataclasses import asdict

from . import grid
from .batch import Batch
from .config import CHAR, MAX_TRANSITION_NS, SnagError, fresh_corner, replace_file
from .deck import COMMAND, Estimate
from .plan import Point, arc_key, arc_points, most_aged, point_key, state_key

GRIDS = CHAR / "grid"

# Top-load search, in pF
PROBE_LOADS  = [0.001, 0.003, 0.01, 0.03, 0.1, 0.3, 1.0]
PROBE_EXTEND = 10.0
PROBE_ROUNDS = 3

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ---------------------------------------------------------------------------
# Top load
# ---------------------------------------------------------------------------

def top_load(label, arc, loads, rows):
    """Top load and window estimate of an arc from probe runs at the top input slew.

    rows holds, for each side state of the arc, the point values at each
    probe load. Returns None when no state and edge reaches 1.5 ns.
    """
    crossings, delays = [], []
    slopes = {"rise": [], "fall": []}
    intercepts = {"rise": [], "fall": []}
    for state_rows in rows:
        for edge in ("1", "2"):
            delays.append(state_rows[0]["delay_" + edge])
            if "slew_" + edge not in state_rows[0]:
                continue
            slews = [row["slew_" + edge] for row in state_rows]
            output = "rise" if (edge == "1") == (state_rows[0]["sense"] > 0) else "fall"
            crossings.append(grid.crossing(loads, slews, MAX_TRANSITION_NS))
            slopes[output].append((slews[-1] - slews[0]) / (loads[-1] - loads[0]))
            intercepts[output].append(slews[0])
    reached = [crossing for crossing in crossings if crossing is not None]
    if not reached:
        return None
    top = min(reached)
    if top <= grid.LOAD_LOW_PF * 2:
        raise SnagError(f"{label}: output slew reaches {MAX_TRANSITION_NS} ns at {top * 1000:.3g} fF, "
                        f"below the load axis")
    edges = sorted((max(slopes[e]), max(intercepts[e])) for e in ("rise", "fall") if slopes[e])
    fast, slow = edges[0], edges[-1]
    return (float(f"{top:.4g}"),
            Estimate(round(slow[1], 4), round(slow[0], 3), round(max(max(delays), 0.0), 4),
                     round(fast[1], 4), round(fast[0], 3)))


def search_top_load(plan, aged, runner, record):
    """Load at which the aged output slew reaches 1.5 ns, both edges, slowest state."""
    estimates = {arc_key(arc): Estimate() for arc in plan.arcs}
    probes = {arc_key(arc): list(PROBE_LOADS) for arc in plan.arcs}
    largest = {}
    found = {}
    for attempt in range(PROBE_ROUNDS):
        open_arcs = [arc for arc in plan.arcs if arc_key(arc) not in found]
        if not open_arcs:
            break
        points = []
        for arc in open_arcs:
            points += arc_points(arc, [grid.SLEW_HIGH_NS], probes[arc_key(arc)], "search")
        name = "search" if attempt == 0 else f"search{attempt + 1}"
        result = runner.run_all([Batch(plan, aged, name, points, estimates)])[0]
        record["batches"].append(result)
        for arc in open_arcs:
            loads = probes[arc_key(arc)]
            largest[arc_key(arc)] = max(loads)
            rows = [[result["points"][point_key(arc.input, arc.output, state, grid.SLEW_HIGH_NS, load)]
                     for load in loads] for state in arc.states]
            outcome = top_load(f"{plan.name} {arc_key(arc)} at {aged.name}", arc, loads, rows)
            if outcome is None:
                probes[arc_key(arc)] = [load * PROBE_EXTEND for load in loads[-3:]]
            else:
                found[arc_key(arc)] = outcome
    missing = [key for key in (arc_key(arc) for arc in plan.arcs) if key not in found]
    if missing:
        raise SnagError(f"{plan.name} at {aged.name}: output slew stays below {MAX_TRANSITION_NS} ns "
                        f"up to {largest[missing[0]]:g} pF on {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Shared grid
# ---------------------------------------------------------------------------

def centre_points(arc, index_1, index_2, cells):
    points = []
    for state in arc.states:
        for i, j in cells:
            points.append(Point(arc.input, arc.output, tuple(sorted(state.items())),
                                grid.midpoint(index_1[i], index_1[i + 1]),
                                grid.midpoint(index_2[j], index_2[j + 1]), "centre"))
    return points


def state_tables(values, arc, state, index_1, index_2):
    """Per-state delay and slew tables (output edge names) from point values."""
    tables = {}
    for slew in index_1:
        rows = {}
        for load in index_2:
            point = values[point_key(arc.input, arc.output, state, slew, load)]
            for name, value in edge_values(point).items():
                rows.setdefault(name, []).append(value)
        for name, row in rows.items():
            tables.setdefault(name, []).append(row)
    return tables


def edge_values(point):
    """Tables of one point by output edge. A three-state point gives its enable
    edge and the disable edge from the level it was driven to (disable_fall
    from high, disable_rise from low)."""
    if point.get("three_state"):
        if point["sense"] > 0:
            return {"cell_rise": point["delay_1"], "rise_transition": point["slew_1"],
                    "disable_fall": point["delay_2"]}
        return {"cell_fall": point["delay_1"], "fall_transition": point["slew_1"],
                "disable_rise": point["delay_2"]}
    rising, falling = ("1", "2") if point["sense"] > 0 else ("2", "1")
    return {"cell_rise": point["delay_" + rising], "rise_transition": point["slew_" + rising],
            "cell_fall": point["delay_" + falling], "fall_transition": point["slew_" + falling]}


def cells_of(index_1, index_2):
    return [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def refinement_checks(values, corners, arc, index_1, index_2):
    """(label, table, centres) of every corner, side state and delay or slew table."""
    checks = []
    for corner in corners:
        for state in arc.states:
            tables = state_tables(values[corner.name], arc, state, index_1, index_2)
            centres = {name: {} for name in tables}
            for i, j in cells_of(index_1, index_2):
                point = values[corner.name][point_key(
                    arc.input, arc.output, state, grid.midpoint(index_1[i], index_1[i + 1]),
                    grid.midpoint(index_2[j], index_2[j + 1]))]
                for name, value in edge_values(point).items():
                    centres[name][(i, j)] = value
            for name in tables:
                checks.append((f"{corner.name} {state_key(state)} {name}", tables[name], centres[name]))
    return checks


def shared_grid(plan, fresh, aged, runner):
    """Shared grid of every arc of a cell at one process, with the runs made on the way."""
    corners = [fresh] if aged is None else [fresh, aged]
    record = {"batches": [], "by_corner": {c.name: [] for c in corners}}
    found = search_top_load(plan, aged or fresh, runner, record)
    record["by_corner"][(aged or fresh).name] += record["batches"]

    axes, estimates, history, added = {}, {}, {}, {}
    for arc in plan.arcs:
        key = arc_key(arc)
        top, estimate = found[key]
        axes[key] = (grid.geometric(grid.SLEW_LOW_NS, grid.SLEW_HIGH_NS, grid.POINTS),
                     grid.geometric(grid.LOAD_LOW_PF, top, grid.POINTS))
        estimates[key] = estimate
        history[key] = []
        added[key] = [0, 0]

    # Each round simulates the grid points and cell centres not yet known at
    # both corners, then judges every cell of the grid again.
    values = {c.name: {} for c in corners}
    open_arcs = set(axes)
    round_no = 0
    counts = {"centres": 0, "added_points": 0}
    while open_arcs:
        round_no += 1
        batches = []
        for corner in corners:
            points = []
            for arc in plan.arcs:
                key = arc_key(arc)
                if key not in open_arcs:
                    continue
                index_1, index_2 = axes[key]
                new = [p for p in arc_points(arc, index_1, index_2, "grid")
                       + centre_points(arc, index_1, index_2, cells_of(index_1, index_2))
                       if p.key not in values[corner.name]]
                points += new
                if corner is fresh:
                    counts["centres"] += sum(1 for p in new if p.kind == "centre")
                    if round_no > 1:
                        counts["added_points"] += sum(1 for p in new if p.kind == "grid")
            batches.append(Batch(plan, corner, f"round{round_no}", points, estimates,
                                 capacitance=round_no == 1, leakage=round_no == 1))
        results = runner.run_all(batches)
        for corner, result in zip(corners, results):
            values[corner.name].update(result["points"])
            record["by_corner"][corner.name].append(result)

        for arc in plan.arcs:
            key = arc_key(arc)
            if key not in open_arcs:
                continue
            index_1, index_2 = axes[key]
            outcome = grid.refine(index_1, index_2,
                                  refinement_checks(values, corners, arc, index_1, index_2), added[key])
            history[key].append({
                "round": round_no,
                "cells": len(cells_of(index_1, index_2)),
                "flags": len(outcome.flags),
                "worst": flag_record(max(outcome.flags, key=lambda f: f.excess)) if outcome.flags else None,
                "added_slew": sorted(set(outcome.index_1) - set(index_1)),
                "added_load": sorted(set(outcome.index_2) - set(index_2)),
                "unresolved": [flag_record(f) for f in outcome.unresolved],
                "misses": [flag_record(f) for f in outcome.misses],
            })
            added[key] = outcome.added
            if outcome.index_1 == index_1 and outcome.index_2 == index_2:
                open_arcs.discard(key)
            axes[key] = (outcome.index_1, outcome.index_2)

    arcs = []
    for arc in plan.arcs:
        key = arc_key(arc)
        top, estimate = found[key]
        arcs.append({"input": arc.input, "output": arc.output, "top_load": top,
                     "estimate": asdict(estimate), "index_1": axes[key][0], "index_2": axes[key][1],
                     "added": added[key], "misses": history[key][-1]["misses"], "rounds": history[key]})
    transients = sum(r["runs"]["transients"] for r in record["batches"])
    document = {
        "cell": plan.name,
        "process": fresh.process,
        "corners": {"fresh": fresh.name, "aged": (aged or fresh).name},
        "generated_by": COMMAND,
        "arcs": arcs,
        "runs": {"search_transients": transients, "rounds": round_no, **counts},
    }
    path = GRIDS / fresh.process / f"{plan.name}.json"
    replace_file(path, json.dumps(document, indent=1))
    return {"arcs": {arc_key(arc): a for arc, a in zip(plan.arcs, arcs)}, "estimates": estimates,
            "values": values, "record": record, "path": path}


def flag_record(flag):
    """A flag as the grid record holds it. Its table label starts with the corner's name."""
    return {"table": flag.label, "corner": flag.label.split(" ", 1)[0], "i": flag.i, "j": flag.j,
            "slew": round(flag.slew, 6), "load": round(flag.load, 9),
            "direct": round(flag.direct, 6), "estimate": round(flag.estimate, 6),
            "excess": round(flag.excess, 3), "axis": "index_1" if flag.axis == 0 else "index_2"}


class SharedGrids:
    """One grid of each cell and process, made once for the corner tasks that need it."""

    def __init__(self, runner, corners_all):
        self.runner = runner
        self.corners_all = corners_all
        self.lock = threading.Lock()
        self.futures = {}

    def get(self, plan, corner):
        key = (plan.name, corner.process)
        with self.lock:
            future = self.futures.get(key)
            owner = future is None
            if owner:
                future = self.futures[key] = Future()
        if owner:
            try:
                fresh = fresh_corner(corner, self.corners_all)
                future.set_result(shared_grid(plan, fresh, most_aged(fresh, self.corners_all), self.runner))
            except BaseException as err:
                future.set_exception(err)
        return future.result()
