# ---------------------------------------------------------------------------
# characterize.py  ngspice characterisation of combinational cells
# ---------------------------------------------------------------------------
import hashlib
import json
import os
import re
import string
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from . import grid, logic
from .config import BUILD, CELLS, MAX_TRANSITION_NS, SUPPLY_PINS, SnagError, fresh_corner, short, tool
from .law import factor
from .spice import ERRORS, TIMEOUT_S, kit_init, model_include, ngspice_env, read_subckt, read_table

DECKS     = Path(__file__).resolve().parent / "decks"
CHAR      = BUILD / "char"
GRIDS     = CHAR / "grid"
RUNS      = CHAR / "run"
NETLISTS  = BUILD / "netlists"
COMMAND   = "python3 -m snag characterize"

# Transients, in ns and shares of the supply
NS        = 1e-9
PF        = 1e-12
START_NS  = 0.010
CAP_SLEW  = 0.100
SETTLED   = 0.02
RETRY     = 3.0
STEP_MIN  = 0.0005
STEP_MAX  = 0.010

# Leakage runs at a gmin far below ngspice's default of 1e-12 S, which would
# otherwise carry most of the off current of small hvt cells at tt (about 60
# times the device leakage of nand3b_1). signoff/ci.toml sets the same gmin.
LEAK_GMIN = 1e-15

# Top-load search, in pF
PROBE_LOADS  = [0.001, 0.003, 0.01, 0.03, 0.1, 0.3, 1.0]
PROBE_EXTEND = 10.0
PROBE_ROUNDS = 3

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")
COLUMNS = ["delay_1", "slew_1", "delay_2", "slew_2", "charge_1", "charge_2", "level_1", "level_2"]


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
    if definition.three_state:
        pins = ", ".join(definition.three_state)
        raise SnagError(f"{cell}: three-state output {pins} needs three_state_enable and "
                        f"three_state_disable arcs, which characterisation does not support yet")
    path = need_netlist(corner, cell)
    subckt = read_subckt(path, cell)
    outputs = list(definition.functions)
    missing = [pin for pin in outputs + list(SUPPLY_PINS) if pin not in subckt.ports]
    if missing:
        raise SnagError(f"{path}: .subckt {cell} has no port {', '.join(missing)}")
    inputs = [pin for pin in subckt.ports if pin not in outputs and pin not in SUPPLY_PINS]
    arcs = logic.cell_arcs(definition.functions, inputs)
    if not arcs:
        raise SnagError(f"{cell}: the functions give no timing arc")
    return CellPlan(cell, list(subckt.ports), inputs, outputs, dict(definition.functions), arcs)


def arc_key(arc):
    return f"{arc.input}>{arc.output}"


def state_key(state):
    return logic.term(dict(sorted(state.items()))) or "-"


def most_aged(corner, corners):
    """The aged corner of the same process with the largest scheme factor, None if none."""
    aged = [c for c in corners.values() if c.process == corner.process and not c.fresh]
    if not aged:
        return None
    return max(aged, key=lambda c: (factor(c.scheme, c.process), c.life or 0.0, c.name))


# ---------------------------------------------------------------------------
# Points and windows
# ---------------------------------------------------------------------------
# The window of each edge is the input ramp plus a settling time of a few
# expected slews of the slower output edge. The largest step is a twentieth
# of the faster of the ramp and the expected slew of the faster output edge,
# held within 0.5 ps and 10 ps. The expectation is a straight line in load
# from the top-load search of the most aged corner.

@dataclass(frozen=True)
class Estimate:
    intercept: float = 0.3
    slope: float = 20.0
    delay: float = 0.3
    fast_intercept: float = 0.3
    fast_slope: float = 20.0

    def slew(self, slew, load):
        return self.intercept * slew / MAX_TRANSITION_NS + self.slope * load + 0.002

    def fast_slew(self, slew, load):
        return self.fast_intercept * slew / MAX_TRANSITION_NS + self.fast_slope * load + 0.002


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


def timing(estimate, slew, load, scale=1.0, step_scale=1.0):
    """(ramp, settle, step) in ns for one point."""
    ramp = slew / 0.6
    settle = scale * (4.0 * estimate.slew(slew, load) + max(estimate.delay, 0.0) + 0.03)
    step = min(max(min(ramp, estimate.fast_slew(slew, load)) / 20.0, STEP_MIN), STEP_MAX) * step_scale
    return ramp, settle, step


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SnagError(f"missing deck template {path}")
    return string.Template(path.read_text())


def render(name, **fields):
    try:
        return template(name).substitute(**fields)
    except (KeyError, ValueError) as err:
        raise SnagError(f"{DECKS / name}: cannot fill the template ({err})") from err


def seconds(ns):
    return f"{ns * NS:.6g}"


def farads(pf):
    return f"{pf * PF:.6g}"


@dataclass
class Batch:
    plan: CellPlan
    corner: object
    name: str
    points: list
    estimates: dict
    capacitance: bool = False
    leakage: bool = False
    step_scale: float = 1.0

    @property
    def folder(self):
        return RUNS / self.corner.name / self.plan.name / self.name


def level_lines(plan, highs, lows=None):
    lows = lows or highs
    return [f"alterparam lo_{pin}={lows[pin]:.6g}" for pin in plan.inputs] + \
           [f"alterparam hi_{pin}={highs[pin]:.6g}" for pin in plan.inputs]


def arc_steps(batch, scale):
    plan, corner = batch.plan, batch.corner
    vdd = corner.vdd
    lines = []
    for number, point in enumerate(batch.points):
        ramp, settle, step = timing(batch.estimates[f"{point.input}>{point.output}"],
                                    point.slew, point.load, scale, batch.step_scale)
        first = START_NS
        second = first + ramp + settle
        stop = second + ramp + settle
        state = dict(point.state)
        lows = {**{pin: state.get(pin, 0) * vdd for pin in plan.inputs}, point.input: 0.0}
        highs = {**lows, point.input: vdd}
        sense = point_sense(plan, point)
        out_1, out_2 = ("rise", "fall") if sense > 0 else ("fall", "rise")
        pin, out = point.input, point.output
        lines += [f"* point {number}"]
        lines += [f"alterparam snag_ramp={seconds(ramp)}",
                  f"alterparam snag_width={seconds(settle)}",
                  f"alterparam snag_period={seconds(4 * stop)}"]
        lines += level_lines(plan, highs, lows)
        lines += [f"alterparam cl_{o}={farads(point.load if o == out else 0.0)}" for o in plan.outputs]
        lines += ["reset",
                  f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}"]
        lines += edge_measures(pin, out, vdd, 1, "rise", out_1, first)
        lines += edge_measures(pin, out, vdd, 2, "fall", out_2, second)
        lines += ["let snag_supply = i(vpwr) + i(vpb)",
                  f"meas tran charge_1 integ snag_supply from={seconds(first)} to={seconds(second)}",
                  f"meas tran charge_2 integ snag_supply from={seconds(second)} to={seconds(stop)}",
                  f"meas tran level_1 find v({out}) at={seconds(second)}",
                  f"meas tran level_2 find v({out}) at={seconds(stop - step / 2)}",
                  f'echo "{number} ' + " ".join(f"$&{c}" for c in COLUMNS) + '" >> points.txt',
                  "destroy all"]
    return lines


def edge_measures(pin, out, vdd, edge, input_edge, output_edge, start):
    low, high = 0.2 * vdd, 0.8 * vdd
    first, last = (low, high) if output_edge == "rise" else (high, low)
    td = seconds(start)
    return [f"meas tran delay_{edge} trig v({pin}) val={vdd / 2:.6g} {input_edge}=1 td={td} "
            f"targ v({out}) val={vdd / 2:.6g} {output_edge}=1 td={td}",
            f"meas tran slew_{edge} trig v({out}) val={first:.6g} {output_edge}=1 td={td} "
            f"targ v({out}) val={last:.6g} {output_edge}=1 td={td}"]


def point_sense(plan, point):
    """+1 when the output follows the input in the point's side state, -1 when it inverts."""
    state = dict(point.state)
    for arc in plan.arcs:
        if arc.input == point.input and arc.output == point.output:
            for other, sense in zip(arc.states, arc.senses):
                if other == state:
                    return sense
    raise SnagError(f"{plan.name}: {point.input} does not steer {point.output} in state {state_key(state)}")


def capacitance_states(plan):
    """A sensitising state of the other inputs for each input pin."""
    states = {}
    for arc in plan.arcs:
        states.setdefault(arc.input, arc.states[0])
    return {pin: states.get(pin, {p: 0 for p in plan.inputs if p != pin}) for pin in plan.inputs}


def cap_steps(batch, scale):
    plan, vdd = batch.plan, batch.corner.vdd
    lines = []
    for number, (pin, state) in enumerate(capacitance_states(plan).items()):
        ramp = CAP_SLEW / 0.6
        settle = scale * max(timing(estimate, CAP_SLEW, 0.0)[1] for estimate in batch.estimates.values())
        first = START_NS
        second = first + ramp + settle
        stop = second + ramp + settle
        lows = {**{p: state.get(p, 0) * vdd for p in plan.inputs}, pin: 0.0}
        highs = {**lows, pin: vdd}
        lines += [f"* pin {pin}",
                  f"alterparam snag_ramp={seconds(ramp)}",
                  f"alterparam snag_width={seconds(settle)}",
                  f"alterparam snag_period={seconds(4 * stop)}"]
        lines += level_lines(plan, highs, lows)
        lines += [f"alterparam cl_{o}=0" for o in plan.outputs]
        lines += ["reset",
                  f"tran {seconds(STEP_MAX)} {seconds(stop)} 0 {seconds(STEP_MAX)}",
                  f"meas tran charge_rise integ i(vin_{pin}) from={seconds(first)} to={seconds(second)}",
                  f"meas tran charge_fall integ i(vin_{pin}) from={seconds(second)} to={seconds(stop)}",
                  f'echo "{number} $&charge_rise $&charge_fall" >> capacitance.txt',
                  "destroy all"]
    return lines


def leak_states(plan):
    return logic.states(plan.inputs)


def leak_steps(batch):
    plan, vdd = batch.plan, batch.corner.vdd
    lines = []
    for number, state in enumerate(leak_states(plan)):
        levels = {pin: state[pin] * vdd for pin in plan.inputs}
        lines += [f"* state {state_key(state)}"]
        lines += level_lines(plan, levels)
        # reset restores the deck's options, so gmin is set after it
        lines += ["reset",
                  f"option gmin={LEAK_GMIN:g}",
                  "op",
                  f"let snag_power = -{vdd:.6g} * (i(vpwr) + i(vpb))",
                  f'echo "{number} $&snag_power" >> leakage.txt',
                  "destroy all"]
    return lines


def deck_texts(batch, scale=1.0):
    """{file name: text} of the batch deck and the files it includes."""
    plan, corner = batch.plan, batch.corner
    netlist = need_netlist(corner, plan.name).resolve()
    includes = []
    texts = {}
    if batch.capacitance:
        texts["cap.sp"] = render("cap.sp", steps="\n".join(cap_steps(batch, scale)))
        includes.append(".include cap.sp")
    if batch.leakage:
        texts["leak.sp"] = render("leak.sp", steps="\n".join(leak_steps(batch)))
        includes.append(".include leak.sp")
    texts["run.sp"] = render(
        "arc.sp",
        models=model_include(corner.process),
        netlist=netlist,
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        start=seconds(START_NS),
        ramp=seconds(0.01),
        width=seconds(1.0),
        period=seconds(10.0),
        levels="\n".join(f".param lo_{pin}=0 hi_{pin}=0" for pin in plan.inputs),
        load_values="\n".join(f".param cl_{pin}=0" for pin in plan.outputs),
        sources="\n".join(f"vin_{pin} {pin} 0 pulse({{lo_{pin}}} {{hi_{pin}}} {{snag_start}} "
                          f"{{snag_ramp}} {{snag_ramp}} {{snag_width}} {{snag_period}})"
                          for pin in plan.inputs),
        loads="\n".join(f"cload_{pin} {pin} 0 {{cl_{pin}}}" for pin in plan.outputs),
        ports=" ".join(plan.ports),
        cell=plan.name,
        corner=corner.name,
        command=COMMAND,
        steps="\n".join(arc_steps(batch, scale)),
        includes="\n".join(includes),
    )
    return texts


def batch_hash(batch):
    digest = hashlib.sha256(kit_init().encode())
    for name, text in sorted(deck_texts(batch).items()):
        digest.update(name.encode() + b"\0" + text.encode() + b"\0")
    digest.update(need_netlist(batch.corner, batch.plan.name).read_bytes())
    corner = batch.corner
    digest.update(repr((corner.name, corner.process, corner.vdd, corner.temp,
                        corner.scheme, corner.life)).encode())
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
# The child is reaped with os.wait4 so that its own CPU time is known even
# when several batches run at once.

LOAD_TIME = re.compile(r"^Netlist loading time\s*=\s*(\S+)", re.MULTILINE)


class WindowError(SnagError):
    """An edge that had not settled when its window closed."""


def run_deck(folder, texts):
    """Run run.sp of a folder; returns (log, core seconds, peak memory MB)."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("points.txt", "capacitance.txt", "leakage.txt"):
        (folder / name).unlink(missing_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    log_path = folder / "run.log"
    env = ngspice_env(folder)
    with open(log_path, "w") as log:
        process = subprocess.Popen([tool("ngspice"), "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=env)
        timer = threading.Timer(TIMEOUT_S, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SnagError(f"ngspice exited with {process.returncode}: {log_path}")
    match = ERRORS.search(text)
    if match:
        line_no = text.count("\n", 0, match.start()) + 1
        line = text[match.start():].splitlines()[0].strip()
        raise SnagError(f"{log_path}:{line_no}: ngspice reported '{line}'")
    return text, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024.0


def load_seconds(log, path):
    match = LOAD_TIME.search(log)
    if not match:
        raise SnagError(f"{path}: no 'Netlist loading time' line")
    try:
        return float(match.group(1))
    except ValueError as err:
        raise SnagError(f"{path}: unreadable model load time '{match.group(1)}'") from err


def numbered_rows(path, columns, count):
    """Rows 'index value ...' from an echo file, one for each index below count."""
    rows = read_table(path, columns + 1)
    found = {}
    line_numbers = [n for n, line in enumerate(Path(path).read_text().splitlines(), 1) if line.strip()]
    for line_no, row in zip(line_numbers, rows):
        index = row[0]
        if index != int(index) or not 0 <= index < count:
            raise SnagError(f"{path}:{line_no}: row index {index:g} is not a step of this batch")
        if int(index) in found:
            raise SnagError(f"{path}:{line_no}: row {int(index)} repeats")
        found[int(index)] = row[1:]
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise SnagError(f"{path}: no result for step {missing[0]}"
                        + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return [found[k] for k in range(count)]


def point_results(batch, folder, scale=1.0):
    """Measured values of every point, in ns, pJ and V; unsettled edges raise WindowError."""
    if not batch.points:
        return {}
    path = folder / "points.txt"
    rows = numbered_rows(path, len(COLUMNS), len(batch.points))
    vdd = batch.corner.vdd
    out = {}
    for number, (point, row) in enumerate(zip(batch.points, rows)):
        values = dict(zip(COLUMNS, row))
        sense = point_sense(batch.plan, point)
        rail_1, rail_2 = (vdd, 0.0) if sense > 0 else (0.0, vdd)
        for level, rail in (("level_1", rail_1), ("level_2", rail_2)):
            if abs(values[level] - rail) > SETTLED * vdd:
                raise WindowError(f"{path}: point {number} ({point.key}) ends its window at "
                                  f"{values[level]:.4g} V, not at {rail:g} V")
        for slew in ("slew_1", "slew_2"):
            if values[slew] <= 0:
                raise SnagError(f"{path}: point {number} ({point.key}) has slew {values[slew]:g}")
        ramp, settle_ns, _ = timing(batch.estimates[f"{point.input}>{point.output}"],
                                    point.slew, point.load, scale)
        out[point.key] = {
            "window": ramp + settle_ns,
            "delay_1": values["delay_1"] / NS, "slew_1": values["slew_1"] / NS,
            "delay_2": values["delay_2"] / NS, "slew_2": values["slew_2"] / NS,
            "energy_1": -vdd * values["charge_1"] / PF, "energy_2": -vdd * values["charge_2"] / PF,
            "sense": sense,
        }
    return out


def capacitance_results(batch, folder):
    path = folder / "capacitance.txt"
    states = capacitance_states(batch.plan)
    rows = numbered_rows(path, 2, len(states))
    vdd = batch.corner.vdd
    out = {}
    for (pin, _), (rise, fall) in zip(states.items(), rows):
        values = {"rise_capacitance": -rise / vdd / PF, "fall_capacitance": fall / vdd / PF}
        for key, value in values.items():
            if value <= 0:
                raise SnagError(f"{path}: pin {pin} {key} {value:g} pF is not positive")
        out[pin] = values
    return out


def leakage_results(batch, folder):
    path = folder / "leakage.txt"
    states = leak_states(batch.plan)
    rows = numbered_rows(path, 1, len(states))
    return [{"state": state, "power": row[0] * 1e9} for state, row in zip(states, rows)]


def execute(batch):
    """Run a batch unless its result is current; returns the result record."""
    folder = batch.folder
    result_path = folder / "result.json"
    digest = batch_hash(batch)
    if result_path.is_file():
        try:
            cached = json.loads(result_path.read_text())
        except json.JSONDecodeError:
            cached = None
        if cached and cached.get("hash") == digest:
            cached["reused"] = True
            return cached

    # The result keeps the hash of the first deck, so a batch that needed the
    # longer windows is still found on the next run.
    attempts = []
    for scale in (1.0, RETRY):
        texts = deck_texts(batch, scale)
        started = time.monotonic()
        try:
            log, core, memory = run_deck(folder, texts)
            record = {
                "points": point_results(batch, folder, scale),
                "capacitance": capacitance_results(batch, folder) if batch.capacitance else None,
                "leakage": leakage_results(batch, folder) if batch.leakage else None,
            }
        except SnagError as err:
            attempts.append(str(err))
            if scale == RETRY:
                raise SnagError(f"{batch.corner.name} {batch.plan.name} {batch.name}: "
                                + "; retry with windows x3: ".join(attempts)) from err
            kept = folder / "run.first.log"
            if (folder / "run.log").is_file():
                os.replace(folder / "run.log", kept)
            attempts[-1] = attempts[-1].replace(str(folder / "run.log"), str(kept))
            with open(folder / "retry.log", "a") as note:
                note.write(f"{attempts[-1]}\nrunning again with windows x{RETRY:g}\n")
            continue
        transients = len(batch.points) + (len(batch.plan.inputs) if batch.capacitance else 0)
        record.update({
            "hash": digest,
            "cell": batch.plan.name,
            "corner": batch.corner.name,
            "batch": batch.name,
            "generated_by": COMMAND,
            "runs": {
                "model_loads": 1,
                "transients": transients,
                "operating_points": len(leak_states(batch.plan)) if batch.leakage else 0,
                "core_seconds": round(core, 3),
                "wall_seconds": round(time.monotonic() - started, 3),
                "model_load_seconds": round(load_seconds(log, folder / "run.log"), 3),
                "peak_memory_mb": round(memory, 1),
                "retries": len(attempts),
            },
        })
        if attempts:
            record["runs"]["failed_attempts"] = attempts
        temporary = result_path.with_suffix(".tmp")
        temporary.write_text(json.dumps(record))
        os.replace(temporary, result_path)
        record["reused"] = False
        return record


# ---------------------------------------------------------------------------
# Progress and workers
# ---------------------------------------------------------------------------

class Progress:
    WIDTH = 30

    def __init__(self, stream=sys.stderr):
        self.stream = stream
        self.lock = threading.Lock()
        self.total = 0
        self.done = 0
        self.last = ""

    def add(self, count=1):
        with self.lock:
            self.total += count
            self.draw()

    def finish(self, label):
        with self.lock:
            self.done += 1
            self.last = label
            self.draw()

    def draw(self):
        filled = self.WIDTH * self.done // max(self.total, 1)
        bar = "#" * filled + "." * (self.WIDTH - filled)
        self.stream.write(f"\rcharacterize [{bar}] {self.done}/{self.total} batches, "
                          f"{self.total - self.done} left  {self.last:<40.40}")
        self.stream.flush()

    def close(self):
        self.stream.write("\n")
        self.stream.flush()


class Runner:
    def __init__(self, jobs, progress):
        self.pool = ThreadPoolExecutor(max_workers=max(jobs, 1))
        self.progress = progress

    def submit(self, batch):
        self.progress.add()

        def work():
            try:
                return execute(batch)
            finally:
                self.progress.finish(f"{batch.corner.name} {short(batch.plan.name)} {batch.name}")

        return self.pool.submit(work)

    def run_all(self, batches):
        futures = [self.submit(batch) for batch in batches]
        return [future.result() for future in futures]

    def close(self):
        self.pool.shutdown(wait=True)


# ---------------------------------------------------------------------------
# Grid settling
# ---------------------------------------------------------------------------

def arc_points(plan, arc, slews, loads, kind):
    return [Point(arc.input, arc.output, tuple(sorted(state.items())), slew, load, kind)
            for state in arc.states for slew in slews for load in loads]


def search_top_load(plan, aged, runner, record):
    """Load at which the aged output slew reaches 1.5 ns, both edges, slowest state."""
    estimates = {arc_key(arc): Estimate() for arc in plan.arcs}
    probes = {arc_key(arc): list(PROBE_LOADS) for arc in plan.arcs}
    found = {}
    for attempt in range(PROBE_ROUNDS):
        open_arcs = [arc for arc in plan.arcs if arc_key(arc) not in found]
        if not open_arcs:
            break
        points = []
        for arc in open_arcs:
            points += arc_points(plan, arc, [grid.SLEW_HIGH_NS], probes[arc_key(arc)], "search")
        name = "search" if attempt == 0 else f"search{attempt + 1}"
        result = runner.run_all([Batch(plan, aged, name, points, estimates)])[0]
        record["batches"].append(result)
        for arc in open_arcs:
            loads = probes[arc_key(arc)]
            crossings, delays = [], []
            slopes = {"rise": [], "fall": []}
            intercepts = {"rise": [], "fall": []}
            for state in arc.states:
                rows = [result["points"][point_key(arc.input, arc.output, state, grid.SLEW_HIGH_NS, load)]
                        for load in loads]
                for edge in ("1", "2"):
                    slews = [row["slew_" + edge] for row in rows]
                    output = "rise" if (edge == "1") == (rows[0]["sense"] > 0) else "fall"
                    crossings.append(grid.crossing(loads, slews, MAX_TRANSITION_NS))
                    slopes[output].append((slews[-1] - slews[0]) / (loads[-1] - loads[0]))
                    intercepts[output].append(slews[0])
                    delays.append(rows[0]["delay_" + edge])
            if any(c is None for c in crossings):
                probes[arc_key(arc)] = [load * PROBE_EXTEND for load in loads[-3:]]
                continue
            top = min(crossings)
            if top <= grid.LOAD_LOW_PF * 2:
                raise SnagError(f"{plan.name} {arc_key(arc)} at {aged.name}: output slew reaches "
                                f"{MAX_TRANSITION_NS} ns at {top * 1000:.3g} fF, below the load axis")
            edges = sorted((max(slopes[e]), max(intercepts[e])) for e in ("rise", "fall"))
            found[arc_key(arc)] = (float(f"{top:.4g}"),
                                   Estimate(round(edges[1][1], 4), round(edges[1][0], 3),
                                            round(max(max(delays), 0.0), 4),
                                            round(edges[0][1], 4), round(edges[0][0], 3)))
    missing = [key for key in (arc_key(arc) for arc in plan.arcs) if key not in found]
    if missing:
        raise SnagError(f"{plan.name} at {aged.name}: output slew stays below {MAX_TRANSITION_NS} ns "
                        f"up to {max(probes[missing[0]]):g} pF on {', '.join(missing)}")
    return found


def centre_points(plan, arc, index_1, index_2, cells):
    points = []
    for state in arc.states:
        for i, j in cells:
            points.append(Point(arc.input, arc.output, tuple(sorted(state.items())),
                                grid.midpoint(index_1[i], index_1[i + 1]),
                                grid.midpoint(index_2[j], index_2[j + 1]), "centre"))
    return points


def state_tables(values, arc, state, index_1, index_2):
    """Per-state delay and slew tables (output edge names) from point values."""
    tables = {name: [] for name in TABLES}
    for slew in index_1:
        rows = {name: [] for name in TABLES}
        for load in index_2:
            point = values[point_key(arc.input, arc.output, state, slew, load)]
            for name, value in edge_values(point).items():
                if name in rows:
                    rows[name].append(value)
        for name in TABLES:
            tables[name].append(rows[name])
    return tables


def edge_values(point):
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
            centres = {name: {} for name in TABLES}
            for i, j in cells_of(index_1, index_2):
                point = values[corner.name][point_key(
                    arc.input, arc.output, state, grid.midpoint(index_1[i], index_1[i + 1]),
                    grid.midpoint(index_2[j], index_2[j + 1]))]
                for name, value in edge_values(point).items():
                    centres[name][(i, j)] = value
            for name in TABLES:
                checks.append((f"{corner.name} {state_key(state)} {name}", tables[name], centres[name]))
    return checks


def settle(plan, fresh, aged, runner):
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
                new = [p for p in arc_points(plan, arc, index_1, index_2, "grid")
                       + centre_points(plan, arc, index_1, index_2, cells_of(index_1, index_2))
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
                     "added": added[key], "rounds": history[key]})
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
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(document, indent=1))
    os.replace(temporary, path)
    return {"arcs": {arc_key(arc): a for arc, a in zip(plan.arcs, arcs)}, "estimates": estimates,
            "values": values, "record": record, "path": path}


def flag_record(flag):
    return {"table": flag.label, "i": flag.i, "j": flag.j, "direct": round(flag.direct, 6),
            "estimate": round(flag.estimate, 6), "excess": round(flag.excess, 3),
            "axis": "index_1" if flag.axis == 0 else "index_2"}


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
                for row in state[name]:
                    load = grid.crossing(arc["index_2"], row, MAX_TRANSITION_NS)
                    value = min(load if load is not None else top, top)
                    limit = value if limit is None else min(limit, value)
    if limit is None:
        raise SnagError(f"output {output} has no arc")
    return limit


def assemble(plan, corner, settled, values, capacitance, leakage, runs):
    arcs = []
    for arc in plan.arcs:
        shared = settled["arcs"][arc_key(arc)]
        index_1, index_2 = shared["index_1"], shared["index_2"]
        per_state = {}
        for state, sense in zip(arc.states, arc.senses):
            tables = state_record(values, plan, arc, state, index_1, index_2, corner, leakage)
            per_state[state_key(state)] = {"state": state, "when": logic.term(state),
                                           "sense": logic.SENSES[sense],
                                           **{name: rounded(tables[name]) for name in tables}}
        for group in arc.groups():
            states = [per_state[state_key(s)] for s in group.states]
            entry = {"input": arc.input, "output": arc.output, "sense": group.sense, "when": group.when,
                     "index_1": index_1, "index_2": index_2}
            for name in TABLES + POWERS:
                entry[name] = rounded(worst([s[name] for s in states]))
            entry["states"] = states
            arcs.append(entry)

    pins = {}
    for pin in plan.ports:
        if pin in plan.inputs:
            pins[pin] = {"direction": "input",
                         **{key: float(f"{value:.6g}") for key, value in capacitance[pin].items()}}
        elif pin in plan.outputs:
            limit = max_capacitance(pin, [entry for entry in arcs if entry["output"] == pin])
            pins[pin] = {"direction": "output", "function": plan.functions[pin],
                         "max_capacitance": float(f"{limit:.6g}")}

    states = [{"when": logic.term(entry["state"]), "power": float(f"{entry['power']:.6g}")}
              for entry in leakage]
    mean = sum(entry["power"] for entry in leakage) / len(leakage)
    return {
        "cell": plan.name, "corner": corner.name, "process": corner.process,
        "vdd": corner.vdd, "temp": corner.temp,
        "netlist": netlist_path(corner, plan.name).as_posix(),
        "grid": settled["path"].as_posix(),
        "generated_by": COMMAND,
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "nW"},
        "pins": pins,
        "arcs": arcs,
        "leakage": states,
        "cell_leakage_power": float(f"{mean:.6g}"),
        "runs": runs,
    }


def run_totals(results):
    """Cost of the batches behind one cell and corner. model_load_seconds is the mean of one load."""
    totals = {"model_loads": 0, "transients": 0, "core_seconds": 0.0, "model_load_seconds": 0.0,
              "operating_points": 0, "batches": len(results),
              "reused": sum(1 for r in results if r.get("reused")), "retries": 0}
    load_total = 0.0
    for result in results:
        runs = result["runs"]
        for key in ("model_loads", "transients", "operating_points", "retries"):
            totals[key] += runs.get(key, 0)
        totals["core_seconds"] += runs["core_seconds"]
        load_total += runs["model_load_seconds"]
    totals["core_seconds"] = round(totals["core_seconds"], 2)
    totals["model_load_seconds"] = round(load_total / totals["model_loads"], 2) if totals["model_loads"] else 0.0
    return totals


def characterize_cell(plan, corner, settled, runner):
    record = settled["record"]
    results = list(record["by_corner"].get(corner.name, []))
    values = dict(settled["values"].get(corner.name, {}))
    capacitance = next((r["capacitance"] for r in results if r.get("capacitance")), None)
    leakage = next((r["leakage"] for r in results if r.get("leakage")), None)

    points = []
    for arc in plan.arcs:
        shared = settled["arcs"][arc_key(arc)]
        points += [p for p in arc_points(plan, arc, shared["index_1"], shared["index_2"], "grid")
                   if p.key not in values]
    if points or capacitance is None or leakage is None:
        batch = Batch(plan, corner, "final", points, settled["estimates"],
                      capacitance=capacitance is None, leakage=leakage is None)
        result = runner.run_all([batch])[0]
        results.append(result)
        values.update(result["points"])
        capacitance = capacitance or result["capacitance"]
        leakage = leakage or result["leakage"]

    document = assemble(plan, corner, settled, values, capacitance, leakage, run_totals(results))
    path = CHAR / corner.name / f"{plan.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(document, indent=1))
    os.replace(temporary, path)
    return path, document


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

class Settled:
    """One settling of each cell and process, shared by the corner tasks that need it."""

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
                future.set_result(settle(plan, fresh, most_aged(fresh, self.corners_all), self.runner))
            except BaseException as err:
                future.set_exception(err)
        return future.result()


def build(cells, corners_selected, corners_all, jobs=1):
    corners_all = corners_all if isinstance(corners_all, dict) else {c.name: c for c in corners_all}
    if not cells or not corners_selected:
        raise SnagError("characterize needs at least one cell and one corner")

    # netlists of the selection and of the corners that settle its grids
    plans = {}
    for cell in cells:
        for corner in corners_selected:
            fresh = fresh_corner(corner, corners_all)
            for needed in filter(None, [corner, fresh, most_aged(fresh, corners_all)]):
                need_netlist(needed, cell)
        plans[cell] = plan_cell(cell, fresh_corner(corners_selected[0], corners_all))

    progress = Progress()
    runner = Runner(jobs, progress)
    settled = Settled(runner, corners_all)
    started = time.monotonic()

    def task(cell, corner):
        return characterize_cell(plans[cell], corner, settled.get(plans[cell], corner), runner)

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
          f"{time.monotonic() - started:.1f} s", file=sys.stderr)
    if failures:
        raise SnagError("characterisation failed for " + "; ".join(failures))
    return written
