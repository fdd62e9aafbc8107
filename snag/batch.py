# ---------------------------------------------------------------------------
# batch.py  batch runs, their results and the workers
# ---------------------------------------------------------------------------
import json
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .config import CHAR, SnagError, replace_file, short
from .deck import (COMMAND, NS, PF, batch_hash, deck_text, disable_keys, disable_timing, split_points,
                   timing)
from .plan import Point, capacitance_states, leakage_states, off_capacitance_states, point_sense, state_key
from .spice import read_table, run_deck

RUNS = CHAR / "run"

# An output must end each edge's window within 2% of the supply from its rail
LEVEL_TOLERANCE = 0.02

# A batch whose window closed on an unsettled edge runs once more with
# windows this many times longer
RETRY_SCALE = 3.0

COLUMNS = ["delay_1", "slew_1", "delay_2", "slew_2", "charge_1", "charge_2", "level_1", "level_2"]
THREE_STATE_COLUMNS = ["delay_1", "slew_1", "level_1"]
DISABLE_COLUMNS = ["current", "settled", "delay", "level"]
OUTPUTS = ("points.txt", "three_state.txt", "disable.txt", "capacitance.txt", "off_capacitance.txt",
           "leakage.txt")

# The enabled current of a disable step must have settled within this share
# between the middle and the end of its settling time
SETTLE_TOLERANCE = 0.01
LOAD_TIME = re.compile(r"^Netlist loading time\s*=\s*(\S+)", re.MULTILINE)

# ngspice's own peak size from 'rusage space'. The child's ru_maxrss is not
# used, because Linux counts in it the resident size of the Python parent.
PEAK_SIZE = re.compile(r"^Maximum ngspice program size\s*=(.*)$", re.MULTILINE)
PEAK_VALUE = re.compile(r"^\s*(\d+\.\d+|\d+)\s+MB\.?\s*$")


@dataclass
class Batch:
    plan: object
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


class WindowError(SnagError):
    """An edge that had not settled when its window closed."""


# ---------------------------------------------------------------------------
# Result files
# ---------------------------------------------------------------------------

def load_seconds(log, path):
    match = LOAD_TIME.search(log)
    if not match:
        raise SnagError(f"{path}: no 'Netlist loading time' line")
    try:
        return float(match.group(1))
    except ValueError as err:
        raise SnagError(f"{path}: unreadable model load time '{match.group(1)}'") from err


def peak_memory(log, path):
    """ngspice's own peak size in MB, from the one 'rusage space' line of a batch log."""
    matches = list(PEAK_SIZE.finditer(log))
    if not matches:
        raise SnagError(f"{path}: no 'Maximum ngspice program size' line")
    line_numbers = [log.count("\n", 0, match.start()) + 1 for match in matches]
    if len(matches) > 1:
        raise SnagError(f"{path}:{line_numbers[1]}: a second 'Maximum ngspice program size' line")
    text = matches[0].group(1).strip()
    value = PEAK_VALUE.match(text)
    if not value or not float(value.group(1)) > 0:
        raise SnagError(f"{path}:{line_numbers[0]}: unreadable peak memory '{text}'")
    return float(value.group(1))


def numbered_rows(path, columns, count):
    """(line, values) of the rows 'index value ...' of an echo file, one for each index below count."""
    rows = read_table(path, columns + 1)
    found = {}
    line_numbers = [n for n, line in enumerate(Path(path).read_text().splitlines(), 1) if line.strip()]
    for line_no, row in zip(line_numbers, rows):
        index = row[0]
        if index != int(index) or not 0 <= index < count:
            raise SnagError(f"{path}:{line_no}: row index {index:g} is not a step of this batch")
        if int(index) in found:
            raise SnagError(f"{path}:{line_no}: row {int(index)} repeats")
        found[int(index)] = (line_no, row[1:])
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise SnagError(f"{path}: no result for step {missing[0]}"
                        + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return [found[k] for k in range(count)]


def point_results(batch, folder, scale=1.0):
    """Measured values of every point, in ns, pJ and V; unsettled edges raise WindowError."""
    data, three_state = split_points(batch)
    out = {}
    if data:
        out.update(data_results(batch, data, folder, scale))
    if three_state:
        out.update(three_state_results(batch, three_state, folder, scale))
    return out


def check_delays(batch, point, values, names, where, scale):
    ramp, tail, _ = timing(batch.estimates[f"{point.input}>{point.output}"], point.slew, point.load, scale)
    for delay in names:
        if abs(values[delay]) > (ramp + tail) * NS:
            raise SnagError(f"{where} has {delay} {values[delay]:g} s, longer than its window")
    return ramp + tail


def data_results(batch, points, folder, scale):
    path = folder / "points.txt"
    rows = numbered_rows(path, len(COLUMNS), len(points))
    vdd = batch.corner.vdd
    out = {}
    for point, (line_no, row) in zip(points, rows):
        values = dict(zip(COLUMNS, row))
        where = f"{path}:{line_no}: point {point.key}"
        sense = point_sense(batch.plan, point)
        rail_1, rail_2 = (vdd, 0.0) if sense > 0 else (0.0, vdd)
        for level, rail in (("level_1", rail_1), ("level_2", rail_2)):
            if abs(values[level] - rail) > LEVEL_TOLERANCE * vdd:
                raise WindowError(f"{where} ends its window at {values[level]:.4g} V, not at {rail:g} V")
        for slew in ("slew_1", "slew_2"):
            if values[slew] <= 0:
                raise SnagError(f"{where} has {slew} {values[slew]:g} s, not positive")
        window = check_delays(batch, point, values, ("delay_1", "delay_2"), where, scale)
        out[point.key] = {
            "window": window,
            "delay_1": values["delay_1"] / NS, "slew_1": values["slew_1"] / NS,
            "delay_2": values["delay_2"] / NS, "slew_2": values["slew_2"] / NS,
            "energy_1": -vdd * values["charge_1"] / PF, "energy_2": -vdd * values["charge_2"] / PF,
            "sense": sense,
        }
    return out


def three_state_results(batch, points, folder, scale):
    """Enable delay and slew of each point, with the disable delay of its slew."""
    path = folder / "three_state.txt"
    rows = numbered_rows(path, len(THREE_STATE_COLUMNS), len(points))
    disabled = disable_results(batch, points, folder, scale)
    vdd = batch.corner.vdd
    out = {}
    for point, (line_no, row) in zip(points, rows):
        values = dict(zip(THREE_STATE_COLUMNS, row))
        where = f"{path}:{line_no}: point {point.key}"
        sense = point_sense(batch.plan, point)
        rail = vdd if sense > 0 else 0.0
        if abs(values["level_1"] - rail) > LEVEL_TOLERANCE * vdd:
            raise WindowError(f"{where}: the output ends its window at {values['level_1']:.4g} V, not at {rail:g} V")
        if values["slew_1"] <= 0:
            raise SnagError(f"{where} has slew_1 {values['slew_1']:g} s, not positive")
        window = check_delays(batch, point, values, ("delay_1",), where, scale)
        out[point.key] = {
            "window": window, "three_state": True,
            "delay_1": values["delay_1"] / NS, "slew_1": values["slew_1"] / NS,
            "delay_2": disabled[(point.input, point.output, point.state, point.slew)],
            "sense": sense,
        }
    return out


def disable_results(batch, points, folder, scale):
    """Disable delay in ns of each (input, output, state, slew) of the three-state points.

    The enabled current must have settled and the output must end at the
    rail that the pull holds it at.
    """
    path = folder / "disable.txt"
    keys = disable_keys(points)
    rows = numbered_rows(path, len(DISABLE_COLUMNS), len(keys))
    vdd = batch.corner.vdd
    out = {}
    for key, (line_no, row) in zip(keys, rows):
        values = dict(zip(DISABLE_COLUMNS, row))
        input_pin, output, state, slew = key
        where = f"{path}:{line_no}: disable {input_pin}>{output}|{state_key(dict(state))}|{slew:.6g}"
        high = point_sense(batch.plan, Point(input_pin, output, state, slew, 0.0, "disable")) > 0
        current, settled = values["current"], values["settled"]
        if (current > 0) != high or current == 0:
            raise SnagError(f"{where}: enabled current {current:g} A does not flow "
                            f"{'out of' if high else 'into'} the output")
        if abs(current - settled) > SETTLE_TOLERANCE * abs(current):
            raise SnagError(f"{where}: enabled current moved from {settled:g} A to {current:g} A "
                            f"before the edge, so the output had not settled")
        rail = 0.0 if high else vdd
        if abs(values["level"] - rail) > LEVEL_TOLERANCE * vdd:
            raise WindowError(f"{where}: the output ends its window at {values['level']:.4g} V, not at {rail:g} V")
        _, stop, _ = disable_timing(slew, scale)
        if abs(values["delay"]) > stop * NS:
            raise SnagError(f"{where} has delay {values['delay']:g} s, longer than its window")
        out[key] = values["delay"] / NS
    return out


def capacitance_results(batch, folder):
    """Charge over swing of each input, rise and fall, in pF."""
    path = folder / "capacitance.txt"
    states = capacitance_states(batch.plan)
    rows = numbered_rows(path, 2, len(states))
    vdd = batch.corner.vdd
    out = {}
    for pin, (line_no, (rise, fall)) in zip(states, rows):
        values = {"rise_capacitance": -rise / vdd / PF, "fall_capacitance": fall / vdd / PF}
        for key, value in values.items():
            if value <= 0:
                raise SnagError(f"{path}:{line_no}: pin {pin} {key} {value:g} pF is not positive")
        out[pin] = values
    return out


def off_capacitance_results(batch, folder):
    """Charge over swing of each three-state output with its driver off, in pF, by state."""
    pairs = off_capacitance_states(batch.plan)
    if not pairs:
        return None
    path = folder / "off_capacitance.txt"
    rows = numbered_rows(path, 2, len(pairs))
    vdd = batch.corner.vdd
    out = []
    for (output, state), (line_no, (rise, fall)) in zip(pairs, rows):
        values = {"rise_capacitance": -rise / vdd / PF, "fall_capacitance": fall / vdd / PF}
        for key, value in values.items():
            if value <= 0:
                raise SnagError(f"{path}:{line_no}: output {output} off-state {key} {value:g} pF is not positive")
        out.append({"output": output, "state": state, **values})
    return out


def leakage_results(batch, folder):
    """Supply power of every input state, in nW."""
    path = folder / "leakage.txt"
    states = leakage_states(batch.plan)
    out = []
    for state, (line_no, (power,)) in zip(states, numbered_rows(path, 1, len(states))):
        if power <= 0:
            raise SnagError(f"{path}:{line_no}: leakage power {power:g} W is not positive")
        out.append({"state": state, "power": power * 1e9})
    return out


# ---------------------------------------------------------------------------
# Batch run
# ---------------------------------------------------------------------------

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
    for scale in (1.0, RETRY_SCALE):
        started = time.monotonic()
        for name in OUTPUTS:
            (folder / name).unlink(missing_ok=True)
        try:
            run = run_deck(folder, {"run.sp": deck_text(batch, scale)})
            record = {
                "points": point_results(batch, folder, scale),
                "capacitance": capacitance_results(batch, folder) if batch.capacitance else None,
                "off_capacitance": off_capacitance_results(batch, folder) if batch.capacitance else None,
                "leakage": leakage_results(batch, folder) if batch.leakage else None,
            }
        except SnagError as err:
            attempts.append(str(err))
            if scale == RETRY_SCALE:
                raise SnagError(f"{batch.corner.name} {batch.plan.name} {batch.name}: "
                                + "; retry with windows x3: ".join(attempts)) from err
            kept = folder / "run.first.log"
            if (folder / "run.log").is_file():
                os.replace(folder / "run.log", kept)
            attempts[-1] = attempts[-1].replace(str(folder / "run.log"), str(kept))
            with open(folder / "retry.log", "a") as note:
                note.write(f"{attempts[-1]}\nrunning again with windows x{RETRY_SCALE:g}\n")
            continue
        transients = len(batch.points) + len(disable_keys(split_points(batch)[1]))
        if batch.capacitance:
            transients += len(batch.plan.inputs) + len(off_capacitance_states(batch.plan))
        record.update({
            "hash": digest,
            "cell": batch.plan.name,
            "corner": batch.corner.name,
            "batch": batch.name,
            "generated_by": COMMAND,
            "runs": {
                "model_loads": 1,
                "transients": transients,
                "operating_points": len(leakage_states(batch.plan)) if batch.leakage else 0,
                "core_seconds": round(run.core_seconds, 3),
                "wall_seconds": round(time.monotonic() - started, 3),
                "model_load_seconds": round(load_seconds(run.log, folder / "run.log"), 3),
                "peak_memory_mb": round(peak_memory(run.log, folder / "run.log"), 1),
                "retries": len(attempts),
            },
        })
        if attempts:
            record["runs"]["failed_attempts"] = attempts
        replace_file(result_path, json.dumps(record))
        record["reused"] = False
        return record


def run_totals(results):
    """Cost of the batches behind one cell and corner.

    model_load_seconds is the mean of one load and peak_memory_mb the largest
    of ngspice's own peak sizes.
    """
    totals = {"model_loads": 0, "transients": 0, "core_seconds": 0.0, "model_load_seconds": 0.0,
              "operating_points": 0, "batches": len(results),
              "reused": sum(1 for r in results if r.get("reused")), "retries": 0, "peak_memory_mb": 0.0}
    load_total = 0.0
    for result in results:
        runs = result["runs"]
        for key in ("model_loads", "transients", "operating_points", "retries"):
            totals[key] += runs.get(key, 0)
        totals["core_seconds"] += runs["core_seconds"]
        totals["peak_memory_mb"] = max(totals["peak_memory_mb"], runs["peak_memory_mb"])
        load_total += runs["model_load_seconds"]
    totals["core_seconds"] = round(totals["core_seconds"], 2)
    totals["model_load_seconds"] = round(load_total / totals["model_loads"], 2) if totals["model_loads"] else 0.0
    return totals


# ---------------------------------------------------------------------------
# Progress and workers
# ---------------------------------------------------------------------------

class Progress:
    WIDTH = 30

    def __init__(self, stream=sys.stderr, label="characterize"):
        self.stream = stream
        self.label = label
        self.lock = threading.Lock()
        self.total = 0
        self.done = 0
        self.last = ""

        # A stream that is not a terminal gets one line for each finished
        # batch, because a CI log keeps every carriage-return update
        isatty = getattr(stream, "isatty", None)
        self.terminal = bool(isatty and isatty())

    def add(self, count=1):
        with self.lock:
            self.total += count
            if self.terminal:
                self.draw()

    def finish(self, label):
        with self.lock:
            self.done += 1
            self.last = label
            if self.terminal:
                self.draw()
            else:
                self.stream.write(f"{self.label}: {self.last}, {self.done}/{self.total} batches\n")
                self.stream.flush()

    def draw(self):
        filled = self.WIDTH * self.done // max(self.total, 1)
        bar = "#" * filled + "." * (self.WIDTH - filled)
        self.stream.write(f"\r{self.label} [{bar}] {self.done}/{self.total} batches, "
                          f"{self.total - self.done} left  {self.last:<40.40}")
        self.stream.flush()

    def close(self):
        if self.terminal:
            self.stream.write("\n")
            self.stream.flush()


class Runner:
    def __init__(self, jobs, progress):
        self.pool = ThreadPoolExecutor(max_workers=max(jobs, 1))
        self.progress = progress
        self.lock = threading.Lock()
        self.ran = 0
        self.reused = 0

    def submit(self, batch):
        self.progress.add()

        def work():
            label = f"{batch.corner.name} {short(batch.plan.name)} {batch.name}"
            try:
                result = execute(batch)
            except BaseException:
                self.progress.finish(label)
                raise
            with self.lock:
                if result["reused"]:
                    self.reused += 1
                else:
                    self.ran += 1
            self.progress.finish(label + (" reused" if result["reused"] else ""))
            return result

        return self.pool.submit(work)

    def run_all(self, batches):
        futures = [self.submit(batch) for batch in batches]
        return [future.result() for future in futures]

    def close(self):
        self.pool.shutdown(wait=True)
