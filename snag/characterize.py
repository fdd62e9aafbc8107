# ---------------------------------------------------------------------------
# characterize.py  tables, pins and leakage of each cell and corner
# ---------------------------------------------------------------------------
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import grid, logic
from .batch import Batch, Progress, Runner, run_totals
from .config import CHAR, MAX_TRANSITION_NS, UNITS, SnagError, fresh_corner, replace_file, short
from .deck import COMMAND
from .plan import arc_key, arc_points, most_aged, need_netlist, netlist_path, plan_cell, point_key, state_key
from .refine import TABLES, SharedGrids, state_tables

POWERS = ("rise_power", "fall_power")


# ---------------------------------------------------------------------------
# Cell results
# ---------------------------------------------------------------------------

def leakage_of(leakage, state):
    for entry in leakage:
        if entry["state"] == state:
            return entry["power"]
    raise SnagError(f"no leakage result for state {state_key(state)}")


def internal_energy(point, edge, load, vdd, leakage_nw, window_ns):
    """Supply energy of one edge less the load's C*V^2 (output rising) and the leakage, pJ."""
    energy = point["energy_" + edge]
    rising = (edge == "1") == (point["sense"] > 0)
    if rising:
        energy -= load * vdd * vdd
    return energy - leakage_nw * window_ns * 1e-6


def state_record(values, plan, arc, state, index_1, index_2, corner, leakage):
    """Delay, slew and internal energy tables of one side state."""
    tables = state_tables(values, arc, state, index_1, index_2)
    if arc.three_state:
        return tables
    after = {"1": order(plan, {**state, arc.input: 1}), "2": order(plan, {**state, arc.input: 0})}
    for name in POWERS:
        tables[name] = []
    for slew in index_1:
        rows = {name: [] for name in POWERS}
        for load in index_2:
            point = values[point_key(arc.input, arc.output, state, slew, load)]
            rising = "1" if point["sense"] > 0 else "2"
            for edge in ("1", "2"):
                energy = internal_energy(point, edge, load, corner.vdd,
                                         leakage_of(leakage, after[edge]), point["window"])
                rows["rise_power" if edge == rising else "fall_power"].append(energy)
        for name in POWERS:
            tables[name].append(rows[name])
    return tables


def order(plan, state):
    return {pin: state[pin] for pin in plan.inputs}


def worst(tables_list):
    rows, columns = len(tables_list[0]), len(tables_list[0][0])
    return [[max(t[i][j] for t in tables_list) for j in range(columns)] for i in range(rows)]


def rounded(table):
    return [[float(f"{v:.6g}") for v in row] for row in table]


def max_capacitance(output, arcs_out):
    # The load at which the corner's output slew reaches 1.5 ns, over every
    # state, edge and input slew of the arcs to this output, and never above
    # the top load of the arc's own grid.
    limit = None
    for arc in arcs_out:
        top = arc["index_2"][-1]
        for state in arc["states"]:
            for name in ("rise_transition", "fall_transition"):
                for row in state.get(name, []):
                    load = grid.crossing(arc["index_2"], row, MAX_TRANSITION_NS)
                    value = min(load if load is not None else top, top)
                    limit = value if limit is None else min(limit, value)
    if limit is None:
        raise SnagError(f"output {output} has no arc")
    return limit


def three_state_entries(arc, per_state, index_1, index_2, three_state):
    """The enable and the disable timing group of a three-state arc."""
    enabling = logic.enabling_level(arc, three_state)
    senses = ("positive_unate", "negative_unate") if enabling else ("negative_unate", "positive_unate")
    states = list(per_state.values())
    out = []
    for kind, sense, names in (("three_state_enable", senses[0],
                                {"cell_rise": "cell_rise", "cell_fall": "cell_fall",
                                 "rise_transition": "rise_transition", "fall_transition": "fall_transition"}),
                               ("three_state_disable", senses[1],
                                {"cell_rise": "disable_rise", "cell_fall": "disable_fall"})):
        entry = {"input": arc.input, "output": arc.output, "sense": sense, "when": None,
                 "timing_type": kind, "index_1": index_1, "index_2": index_2}
        for name, source in names.items():
            tables = [s[source] for s in states if source in s]
            if not tables:
                raise SnagError(f"{arc.input} to {arc.output}: no state gives {source}")
            entry[name] = rounded(worst(tables))
        if kind == "three_state_disable":
            entry["zero_transitions"] = True
        entry["states"] = [{key: value for key, value in s.items()
                            if key in ("state", "when", "sense") or key in names.values()} for s in states]
        out.append(entry)
    return out


def assemble(plan, corner, cell_grid, values, capacitance, leakage, runs, off_capacitance=None):
    arcs = []
    for arc in plan.arcs:
        shared = cell_grid["arcs"][arc_key(arc)]
        index_1, index_2 = shared["index_1"], shared["index_2"]
        per_state = {}
        for state, sense in zip(arc.states, arc.senses):
            tables = state_record(values, plan, arc, state, index_1, index_2, corner, leakage)
            per_state[state_key(state)] = {"state": state, "when": logic.term(state),
                                           "sense": logic.SENSES[sense],
                                           **{name: rounded(tables[name]) for name in tables}}
        if arc.three_state:
            arcs += three_state_entries(arc, per_state, index_1, index_2, plan.three_state[arc.output])
            continue
        for group in arc.groups():
            state = per_state[state_key(group.state)]
            entry = {"input": arc.input, "output": arc.output, "sense": group.sense, "when": group.when,
                     "index_1": index_1, "index_2": index_2}
            for name in TABLES + POWERS:
                entry[name] = state[name]
            entry["states"] = [state]
            arcs.append(entry)

    pins = {}
    for pin in plan.ports:
        if pin in plan.inputs:
            pins[pin] = {"direction": "input",
                         **{key: float(f"{value:.6g}") for key, value in capacitance[pin].items()}}
        elif pin in plan.outputs:
            limit = float(f"{max_capacitance(pin, [entry for entry in arcs if entry['output'] == pin]):.6g}")
            pins[pin] = {"direction": "output", "function": plan.functions[pin]}
            if pin in plan.three_state:
                pins[pin].update(off_state_capacitance(pin, off_capacitance))

                # unrounded like the index, so that a limit at the top load stays on the table
                limit += total_load_offset(pin, pins[pin], arcs)
            pins[pin]["max_capacitance"] = limit

    # centres of the refinement that still miss the bound at this corner
    misses = [{"input": arc.input, "output": arc.output, **flag} for arc in plan.arcs
              for flag in cell_grid["arcs"][arc_key(arc)]["misses"] if flag["corner"] == corner.name]

    states = [{"when": logic.term(entry["state"]), "power": float(f"{entry['power']:.6g}")}
              for entry in leakage]
    mean = sum(entry["power"] for entry in leakage) / len(leakage)
    return {
        "cell": plan.name, "corner": corner.name, "process": corner.process,
        "vdd": corner.vdd, "temp": corner.temp,
        "netlist": netlist_path(corner, plan.name).as_posix(),
        "grid": cell_grid["path"].as_posix(),
        "generated_by": COMMAND,
        "units": dict(UNITS),
        "pins": pins,
        "arcs": arcs,
        "leakage": states,
        "cell_leakage_power": float(f"{mean:.6g}"),
        "misses": misses,
        "runs": runs,
    }


def off_state_capacitance(pin, measured):
    """The larger off-state capacitance of a three-state output over its states, with each state's."""
    states = [entry for entry in (measured or []) if entry["output"] == pin]
    if not states:
        raise SnagError(f"three-state output {pin} has no capacitance measured with the driver off")
    values = [(entry["rise_capacitance"] + entry["fall_capacitance"]) / 2 for entry in states]
    return {"three_state": True, "capacitance": float(f"{max(values):.6g}"),
            "off_capacitance": [{"when": logic.term(entry["state"]), "capacitance": float(f"{value:.6g}"),
                                 "rise_capacitance": float(f"{entry['rise_capacitance']:.6g}"),
                                 "fall_capacitance": float(f"{entry['fall_capacitance']:.6g}")}
                                for entry, value in zip(states, values)]}


def total_load_offset(pin, entry, arcs):
    """Index the tables of a three-state output by total net capacitance.

    OpenSTA adds the output's own pin capacitance to the net that it drives,
    as the kit's tables assume, so every table of the pin is indexed by the
    simulated external load plus that capacitance. The simulated loads are
    kept as external_loads. Returns the offset in pF.
    """
    offset = entry["capacitance"]
    for arc in arcs:
        if arc["output"] == pin:
            arc["external_loads"] = list(arc["index_2"])
            arc["index_2"] = [load + offset for load in arc["index_2"]]
    return offset


def characterize_cell(plan, corner, cell_grid, runner):
    record = cell_grid["record"]
    results = list(record["by_corner"].get(corner.name, []))
    values = dict(cell_grid["values"].get(corner.name, {}))
    capacitance = next((r["capacitance"] for r in results if r.get("capacitance")), None)
    off_capacitance = next((r.get("off_capacitance") for r in results if r.get("capacitance")), None)
    leakage = next((r["leakage"] for r in results if r.get("leakage")), None)

    points = []
    for arc in plan.arcs:
        shared = cell_grid["arcs"][arc_key(arc)]
        points += [p for p in arc_points(arc, shared["index_1"], shared["index_2"], "grid")
                   if p.key not in values]
    if points or capacitance is None or leakage is None:
        batch = Batch(plan, corner, "final", points, cell_grid["estimates"],
                      capacitance=capacitance is None, leakage=leakage is None)
        result = runner.run_all([batch])[0]
        results.append(result)
        values.update(result["points"])
        if capacitance is None:
            capacitance, off_capacitance = result["capacitance"], result["off_capacitance"]
        leakage = leakage or result["leakage"]

    document = assemble(plan, corner, cell_grid, values, capacitance, leakage, run_totals(results),
                        off_capacitance)
    path = CHAR / corner.name / f"{plan.name}.json"
    replace_file(path, json.dumps(document, indent=1))
    return path, document




# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

def build(cells, corners_selected, corners_all, jobs=1):
    corners_all = corners_all if isinstance(corners_all, dict) else {c.name: c for c in corners_all}
    if not cells or not corners_selected:
        raise SnagError("characterize needs at least one cell and one corner")

    # netlists of the selection and of the corners that set its grids
    plans = {}
    for cell in cells:
        for corner in corners_selected:
            fresh = fresh_corner(corner, corners_all)
            for needed in filter(None, [corner, fresh, most_aged(fresh, corners_all)]):
                need_netlist(needed, cell)
        plans[cell] = plan_cell(cell, fresh_corner(corners_selected[0], corners_all))

    progress = Progress()
    runner = Runner(jobs, progress)
    grids = SharedGrids(runner, corners_all)
    started = time.monotonic()

    def task(cell, corner):
        return characterize_cell(plans[cell], corner, grids.get(plans[cell], corner), runner)

    # A failed cell and corner loses any result of an earlier run, so that no
    # stale table reaches the Liberty step.
    tasks = [(cell, corner) for cell in cells for corner in corners_selected]
    failures, written = [], []
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {pool.submit(task, cell, corner): (cell, corner) for cell, corner in tasks}
        for future, (cell, corner) in futures.items():
            try:
                written.append(future.result()[0])
            except SnagError as err:
                (CHAR / corner.name / f"{cell}.json").unlink(missing_ok=True)
                failures.append(f"{short(cell)} at {corner.name}: {err}")
    runner.close()
    progress.close()
    print(f"characterize: {len(written)} of {len(tasks)} cell corners written in "
          f"{time.monotonic() - started:.1f} s, {runner.ran} batches run in ngspice and "
          f"{runner.reused} reused", file=sys.stderr)
    if failures:
        raise SnagError("characterisation failed for " + "; ".join(failures))
    return written
