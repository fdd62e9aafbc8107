# ---------------------------------------------------------------------------
# vth.py  threshold sweep of every device size
# ---------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .config import BUILD, SnagError
from .deck import render as render_template
from .law import VTH_COLUMNS, VTH_CSV, size_key, write_table
from .netlists import FRESH
from .report import write_csv
from .spice import model_include, parse_subckts, read_table, run_ngspice

REPORT = Path("reports/vth.csv")
RUNS = BUILD / "vth"

DRAIN_V = 0.05
STEP_V = 0.001
CURRENT_PER_SQUARE = 100e-9

# Paper's Table I INIT column, threshold over TT
PAPER_INIT = {"ss": 1.08, "tt": 1.0, "ff": 0.92}


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def polarity(model):
    name = model.lower()
    if "pfet" in name:
        return -1
    if "nfet" in name:
        return 1
    raise SnagError(f"device model '{model}' is neither an nfet nor a pfet")


def devices(paths):
    """Every (model, w_um, l_um) of the fresh netlists, sorted."""
    found = set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SnagError(f"missing netlist {path} (run snag netlists)")
        for subckt in parse_subckts(path.read_text(), str(path)).values():
            for device in subckt.devices:
                if "w" not in device.params or "l" not in device.params:
                    raise SnagError(f"{path}:{device.line}: {device.name} has no w or l")
                found.add(size_key(device.model, device.params["w"], device.params["l"]))
    if not found:
        raise SnagError(f"no devices in {', '.join(str(p) for p in paths)}")
    return sorted(found)


# ---------------------------------------------------------------------------
# Sweep deck
# ---------------------------------------------------------------------------
# Every device sits between its own drain source and ground, with the source
# and bulk at 0 V. PMOS gates take the inverted sweep, so one DC sweep of vg
# serves both types and the sweep value is |Vgs| for every device.

def render(header, tests, vdd, output):
    """Deck text for tests given as (polarity, model, parameter text)."""
    lines = []
    for index, (sign, model, params) in enumerate(tests):
        gate = "gp" if sign < 0 else "g"
        lines.append(f"vd{index} d{index} 0 dc {sign * DRAIN_V:g}")
        lines.append(f"xdut{index} d{index} {gate} 0 0 {model} {params}")
    currents = " ".join(f"i(vd{index})" for index in range(len(tests)))
    return render_template("vth.sp", header=header, devices="\n".join(lines), stop=f"{vdd:.6g}",
                           step=f"{STEP_V:g}", output=output, currents=currents)


def sweep(header, tests, vdd, folder, name):
    """Run one sweep deck; returns [(vgs, ids)] in the order of tests, magnitudes."""
    if not tests:
        raise SnagError(f"no devices to sweep in {folder}/{name}")
    output = f"{name}.dat"
    folder = Path(folder)
    (folder / output).unlink(missing_ok=True)
    run_ngspice(render(header, tests, vdd, output), folder, name)
    rows = read_table(folder / output, len(tests) + 1)
    vgs = [row[0] for row in rows]
    expected = round(vdd / STEP_V) + 1
    if len(vgs) != expected:
        raise SnagError(f"{folder / output}: {len(vgs)} sweep points, expected {expected}")
    return [(vgs, [abs(row[index + 1]) for row in rows]) for index in range(len(tests))]


# ---------------------------------------------------------------------------
# Threshold extraction
# ---------------------------------------------------------------------------

def _curve(vgs, ids):
    try:
        v = [abs(float(x)) for x in vgs]
        i = [abs(float(x)) for x in ids]
    except (TypeError, ValueError) as err:
        raise SnagError(f"sweep holds a value that is not a number: {err}") from err
    if len(v) < 3 or len(v) != len(i):
        raise SnagError(f"sweep has {len(v)} gate and {len(i)} current points")
    if not all(math.isfinite(x) for x in v + i):
        raise SnagError("sweep holds a value that is not finite")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise SnagError("gate voltages of the sweep do not rise steadily")
    return v, i


def threshold(vgs, ids, w, l):
    """|Vgs| where |Id| reaches 100 nA * W/L, interpolated linearly between steps."""
    if not (w > 0 and l > 0):
        raise SnagError(f"device size w={w} l={l} is not positive")
    v, i = _curve(vgs, ids)
    level = CURRENT_PER_SQUARE * w / l
    if i[0] >= level:
        raise SnagError(f"|Id| is {i[0]:.4g} A at the first point, already above {level:.4g} A")
    for k in range(1, len(v)):
        if i[k] >= level:
            return v[k - 1] + (level - i[k - 1]) * (v[k] - v[k - 1]) / (i[k] - i[k - 1])
    raise SnagError(f"|Id| never reaches {level:.4g} A (largest {max(i):.4g} A at {v[-1]:.4g} V)")


def threshold_gm(vgs, ids, vds):
    """Maximum-transconductance extrapolation less Vds/2."""
    v, i = _curve(vgs, ids)
    gm = [(i[k + 1] - i[k - 1]) / (v[k + 1] - v[k - 1]) for k in range(1, len(v) - 1)]
    peak = max(range(len(gm)), key=gm.__getitem__)
    if gm[peak] <= 0:
        raise SnagError("transconductance is never positive")
    k = peak + 1
    return v[k] - i[k] / gm[peak] - abs(vds) / 2


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

def sweep_corner(corner, sizes):
    header = f"{model_include(corner.process)}\n.temp {corner.temp:g}"
    tests = [(polarity(model), model, f"w={w:g} l={l:g}") for model, w, l in sizes]
    curves = sweep(header, tests, corner.vdd, RUNS / corner.name, "vth")
    return [(corner, model, w, l, threshold(vgs, ids, w, l))
            for (model, w, l), (vgs, ids) in zip(sizes, curves)]


def build(cells, corners, jobs):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SnagError(f"jobs must be a positive count of workers, not {jobs!r}")
    sizes = devices([FRESH / f"{cell}.spice" for cell in cells])
    fresh = [corner for corner in corners.values() if corner.fresh]
    if not fresh:
        raise SnagError("no fresh corner to sweep")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = [row for rows in pool.map(lambda c: sweep_corner(c, sizes), fresh) for row in rows]

    write_table(VTH_CSV, VTH_COLUMNS,
                [[corner.process, f"{corner.temp:g}", f"{corner.vdd:g}", model, f"{w:g}", f"{l:g}",
                  f"{vth:.7f}"] for corner, model, w, l, vth in results])

    write_report(results, fresh)
    return VTH_CSV


def write_report(results, fresh):
    table = {}
    for corner, model, w, l, vth in results:
        table.setdefault((model, w, l), {})[corner.process] = vth
    conditions = ", ".join(f"{c.process} {c.temp:g} C {c.vdd:g} V" for c in fresh)
    rows = []
    for (model, w, l), values in sorted(table.items()):
        tt, ss, ff = (values.get(p) for p in ("tt", "ss", "ff"))
        rows.append([model, f"{w:g}", f"{l:g}",
                     *(f"{x:.4f}" if x is not None else "" for x in (tt, ss, ff)),
                     f"{ss / tt:.4f}" if tt and ss else "",
                     f"{ff / tt:.4f}" if tt and ff else "",
                     f"{PAPER_INIT['ss']:g}", f"{PAPER_INIT['ff']:g}"])
    write_csv(REPORT, "vth", ["model", "w_um", "l_um", "tt_v", "ss_v", "ff_v", "ss_over_tt",
                              "ff_over_tt", "paper_ss_over_tt", "paper_ff_over_tt"], rows,
              f"thresholds in V at {conditions}, so the ratios hold temperature as well as process")
