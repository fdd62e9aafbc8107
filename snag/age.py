# ---------------------------------------------------------------------------
# age.py  model threshold shifts and aged netlists
# ---------------------------------------------------------------------------
import itertools
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import aged_model, law
from .config import BUILD, NETLISTS, SnagError
from .netlists import FRESH
from .report import write_csv
from .spice import logical_lines, model_include, parse_subckts
from .vth import polarity, sweep, threshold

RUNS   = BUILD / "age"
REPORT = Path("reports/shift.csv")

# Solver. A delvto change moves the measured threshold by only 0.90 to 0.96
# of itself, so the first guess is the law's shift over INITIAL_RATIO.
TOLERANCE_V   = 1e-4
INITIAL_RATIO = 0.92
ROUNDS        = 8


# ---------------------------------------------------------------------------
# Solver
# ---------------------------------------------------------------------------

@dataclass
class Target:
    model: str
    w: float
    l: float
    dvth: float
    delvto: float = 0.0
    measured: float | None = None

    @property
    def error(self):
        if self.measured is None:
            raise SnagError(f"{self.model} w={self.w:g} l={self.l:g}: no measured shift")
        return self.measured - self.dvth


def solve(targets, measure, tolerance=TOLERANCE_V, rounds=ROUNDS):
    """Set delvto of every target so that measure() gives its dvth within tolerance.

    measure takes [(model, w, l, delvto)] and returns the measured shifts in V,
    |Vth| of the shifted device less that of the kit's own, in the same order.
    Targets with no shift keep delvto 0. Each round sweeps every open target
    once and takes a secant step, the first one from delvto 0, which is the
    kit's own device and has no shift.
    """
    open_ = [t for t in targets if t.dvth != 0.0]
    history = {id(t): [(0.0, 0.0)] for t in open_}
    for t in open_:
        t.delvto = polarity(t.model) * t.dvth / INITIAL_RATIO
    for _ in range(rounds):
        if not open_:
            return targets
        shifts = measure([(t.model, t.w, t.l, t.delvto) for t in open_])
        if len(shifts) != len(open_):
            raise SnagError(f"threshold sweep gave {len(shifts)} shifts for {len(open_)} devices")
        still = []
        for t, measured in zip(open_, shifts):
            t.measured = measured
            if abs(t.error) <= tolerance:
                continue
            points = history[id(t)]
            points.append((t.delvto, measured))
            (x0, s0), (x1, s1) = points[-2], points[-1]
            if s1 == s0:
                raise SnagError(f"{t.model} w={t.w:g} l={t.l:g}: the threshold shift stayed at "
                                f"{s1 * 1e3:.4f} mV for delvto {x0:.6g} V and {x1:.6g} V")
            t.delvto = x1 + (t.dvth - s1) * (x1 - x0) / (s1 - s0)
            still.append(t)
        open_ = still
    if open_:
        worst = max(open_, key=lambda t: abs(t.error))
        raise SnagError(f"{len(open_)} threshold shifts still miss the law by more than "
                        f"{tolerance * 1e3:g} mV after {rounds} rounds; worst {worst.model} "
                        f"w={worst.w:g} l={worst.l:g}: {worst.measured * 1e3:.4f} mV measured, "
                        f"{worst.dvth * 1e3:.4f} mV by the law")
    return targets


def sweep_shifts(corner, model_file, folder):
    """A measure function for solve(): one sweep deck per round at the corner's conditions."""
    header = "\n".join([model_include(corner.process), f".temp {corner.temp:g}",
                        f'.include "{Path(model_file).resolve()}"'])
    rounds = itertools.count(1)

    def measure(devices):
        sizes = sorted({(model, w, l) for model, w, l, _ in devices})
        tests = [(polarity(model), model, f"w={w:g} l={l:g}") for model, w, l in sizes]
        tests += [(polarity(model), aged_model.aged_name(model),
                   f"w={w:g} l={l:g} {aged_model.PARAMETER}={delvto:.9g}")
                  for model, w, l, delvto in devices]
        curves = sweep(header, tests, corner.vdd, folder, f"round{next(rounds)}")
        fresh = {size: threshold(vgs, ids, size[1], size[2])
                 for size, (vgs, ids) in zip(sizes, curves)}
        return [threshold(vgs, ids, w, l) - fresh[(model, w, l)]
                for (model, w, l, _), (vgs, ids) in zip(devices, curves[len(sizes):])]

    return measure


# ---------------------------------------------------------------------------
# Aged netlist text
# ---------------------------------------------------------------------------

def aged_devices(fresh_text, cell, shifts, path="<text>"):
    """{line: (device, delvto)} of the devices of the cell that shifts move."""
    subckts = parse_subckts(fresh_text, path)
    if cell not in subckts:
        raise SnagError(f"{path}: no .subckt {cell}")

    aged = {}
    for device in subckts[cell].devices:
        w, l = device.params.get("w"), device.params.get("l")
        if w is None or l is None:
            raise SnagError(f"{path}:{device.line}: {device.name} has no w or l")
        key = law.size_key(device.model, w, l)
        if key not in shifts:
            raise SnagError(f"{path}:{device.line}: no swept threshold for {device.name} "
                            f"({device.model}, w={w:g} um, l={l:g} um)")
        if aged_model.PARAMETER in device.params:
            raise SnagError(f"{path}:{device.line}: {device.name} already sets {aged_model.PARAMETER}")
        if shifts[key] != 0.0:
            aged[device.line] = (device, shifts[key])
    return aged


def age_text(fresh_text, cell, shifts, notes, path="<text>", include=None):
    """Aged netlist text of one cell.

    shifts maps (model, w, l) to delvto; a device with a shift uses the cell's
    own aged copy of its model, which the netlist includes by the path include.
    """
    aged = aged_devices(fresh_text, cell, shifts, path)
    if aged and include is None:
        raise SnagError(f"{path}: {cell} has aged devices but no model file to include")

    lines = [f"* {cell} aged by python3 -m snag age"]
    lines += [f"* {label}: {value}" for label, value in notes]
    for line_no, line in logical_lines(fresh_text):
        words = line.split()
        if aged and words and words[0].lower() == ".subckt" and words[1] == cell:
            lines.append(f'.include "{include}"')
        if line_no in aged:
            device, delvto = aged[line_no]
            params = " ".join(word for word in words[1:] if "=" in word)
            lines.append(f"{device.name} {' '.join(device.nodes)} "
                         f"{aged_model.aged_name(device.model, cell)} "
                         f"{params} {aged_model.PARAMETER}={delvto:.9g}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def include_path(model_file, target):
    """The model file as seen from the folder of the netlist target."""
    return os.path.relpath(Path(model_file).resolve(), Path(target).resolve().parent)


def cell_models(fresh_text, cell, models, path="<text>"):
    """The models of the cell's devices that are among models."""
    subckts = parse_subckts(fresh_text, path)
    if cell not in subckts:
        raise SnagError(f"{path}: no .subckt {cell}")
    return sorted({device.model for device in subckts[cell].devices} & set(models))


def write_aged(source, target, cell, shifts, notes, model_folder=aged_model.MODEL_FOLDER):
    """Write the aged netlist of one cell, which includes the cell's file in model_folder."""
    source, target = Path(source), Path(target)
    text = source.read_text()
    include = None
    aged = aged_devices(text, cell, shifts, str(source))
    if aged:
        model_file = aged_model.cell_file(cell, model_folder)
        if not model_file.is_file():
            raise SnagError(f"missing aged model file {model_file} of {cell} (run snag age)")
        needed = {aged_model.aged_name(device.model, cell) for device, _ in aged.values()}
        missing = sorted(needed - aged_model.defined(model_file))
        if missing:
            raise SnagError(f"{model_file}: no .subckt {', '.join(missing)} (run snag age)")
        include = include_path(model_file, target)
    text = age_text(text, cell, shifts, notes, str(source), include)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def notes_for(corner):
    return [("corner", corner.name), ("process", corner.process), ("scheme", corner.scheme),
            ("life_s", f"{corner.life:.6g}"), ("duty", f"{law.DUTY:g}"), ("A", f"{law.A:.6g}"),
            ("n", f"{law.N:.6g}"), ("B", f"{law.B:.6g}"),
            ("shift", f"delvto of each PMOS solved so that its measured shift equals the law "
                      f"(see {law.SHIFT_CSV})")]


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

def solve_table(rows, corners, model_file, jobs):
    """Solve delvto of every law row, one worker per process; returns the shift rows."""
    by_process = {}
    for row in rows:
        by_process.setdefault(row["process"], []).append(row)
    conditions = {}
    for corner in corners.values():
        conditions.setdefault(corner.process, corner)

    def work(process):
        if process not in conditions:
            raise SnagError(f"{law.LAW_CSV}: rows of process {process}, which no corner has")
        targets = {}
        for row in by_process[process]:
            key = (row["model"], row["w_um"], row["l_um"], row["dvth_v"])
            targets.setdefault(key, Target(*key))
        folder = RUNS / process
        folder.mkdir(parents=True, exist_ok=True)
        solve(list(targets.values()), sweep_shifts(conditions[process], model_file, folder))
        return process, targets

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        solved = dict(pool.map(work, sorted(by_process)))
    out = []
    for row in rows:
        target = solved[row["process"]][(row["model"], row["w_um"], row["l_um"], row["dvth_v"])]
        if target.measured is None:
            out.append(row["text"] + [f"{target.delvto:.9g}", "", law.UNSWEPT_NOTE])
        else:
            out.append(row["text"] + [f"{target.delvto:.9g}", f"{target.measured:.9g}", ""])
    return out


def build(cells, corners, jobs):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SnagError(f"jobs must be a positive count of workers, not {jobs!r}")
    rows = law.read_law(law.LAW_CSV)
    names = {row["corner"] for row in rows}
    missing = [name for name in corners if name not in names]
    if missing:
        raise SnagError(f"{law.LAW_CSV}: no rows for corner {', '.join(missing)} (run snag law)")

    # shared copies for the sweeps, then the shift of every row
    models = sorted({row["model"] for row in rows if row["dvth_v"] != 0.0})
    model_file = aged_model.write(models)
    shift_rows = solve_table(rows, corners, model_file, jobs)
    law.write_table(law.SHIFT_CSV, law.SHIFT_COLUMNS, shift_rows)
    write_report(shift_rows)
    table = law.read_shifts(law.SHIFT_CSV)

    # copies of each cell
    for cell in cells:
        source = FRESH / f"{cell}.spice"
        if not source.is_file():
            raise SnagError(f"missing netlist {source} (run snag netlists)")
        used = cell_models(source.read_text(), cell, models, str(source))
        if used:
            aged_model.write(used, cell=cell)
        else:
            aged_model.cell_file(cell).unlink(missing_ok=True)

    # netlists of every corner
    written = []
    for corner in corners.values():
        if not corner.fresh:
            shifts = law.shifts_of(table, corner.name, corner.scheme, corner.life)
        for cell in cells:
            source = FRESH / f"{cell}.spice"
            target = NETLISTS / corner.name / f"{cell}.spice"
            if corner.fresh:
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(source.read_text())
            else:
                write_aged(source, target, cell, shifts, notes_for(corner))
            written.append(target)
    return written


def write_report(shift_rows):
    rows = []
    for row in shift_rows:
        corner, _, scheme, life, model, w, l, _, _, dvth, delvto, measured, _ = row
        if float(dvth) == 0.0:
            continue
        rows.append([corner, scheme, life, model, w, l, f"{float(dvth) * 1e3:.4f}",
                     f"{float(delvto) * 1e3:.4f}", f"{float(measured) * 1e3:.4f}",
                     f"{abs(float(measured) / float(delvto)):.4f}"])
    write_csv(REPORT, "age", ["corner", "scheme", "life_s", "model", "w_um", "l_um", "law_mv",
                              "delvto_mv", "measured_mv", "ratio"], rows,
              "shifts in mV, ratio is the measured shift over the delvto change")
