# ---------------------------------------------------------------------------
# law.py  NBTI stress and relaxation laws, shift table
# ---------------------------------------------------------------------------
import csv
import math
from pathlib import Path

from .config import BUILD, DUTY, SCHEMES, YEAR_S, SnagError
from .report import commit


# Stated points of the reference paper (section III)
STATIC_10Y = 0.100
STATIC_5Y = 0.089
RECOVERY_5Y = 0.03

N = math.log(STATIC_10Y / STATIC_5Y) / math.log(2.0)
A = STATIC_10Y / (10 * YEAR_S) ** N
B = RECOVERY_5Y / math.log10(5 * YEAR_S)

# Table II static degradation per decade, taken over its TT row for VDM
TABLE_II_STATIC = {"ss": 0.03, "tt": 0.10, "ff": 0.30}
PROCESSES = ("ss", "tt", "ff")

# Paper's Table I per-decade figures, reported beside SNAG's own
PAPER_STATIC_DECADE = 0.10
PAPER_DYNAMIC_DECADE = 0.03

SHIFT_CSV = BUILD / "shift.csv"
VTH_CSV = BUILD / "vth.csv"
REPORT = Path("reports/nbti.csv")
SHIFT_COLUMNS = ["corner", "process", "scheme", "life_s", "model", "w_um", "l_um",
                 "vth0_v", "factor", "dvth_v"]


# ---------------------------------------------------------------------------
# Laws
# ---------------------------------------------------------------------------

def _life(t):
    if not math.isfinite(t) or t < 0:
        raise SnagError(f"time {t} s is not a finite non-negative value")
    return t


def static(t):
    """Stress power law, as a fraction of |Vth0|."""
    return A * _life(t) ** N


def relax_factor(t):
    # The log law is not valid below 1 s, so recovery starts there at zero.
    t = _life(t)
    return 1.0 if t < 1.0 else 1.0 - B * math.log10(t)


def relax(dv0, t):
    return dv0 * relax_factor(t)


def dynamic(t, duty=DUTY):
    """Stress for duty*t, relaxation for the rest of the life."""
    if not 0.0 < duty < 1.0:
        raise SnagError(f"duty cycle {duty} is outside (0, 1)")
    t = _life(t)
    return static(duty * t) * relax_factor((1.0 - duty) * t)


# ---------------------------------------------------------------------------
# Schemes
# ---------------------------------------------------------------------------

def factor(scheme, process):
    if scheme not in SCHEMES:
        raise SnagError(f"unknown ageing scheme '{scheme}'; known schemes: {', '.join(SCHEMES)}")
    if process not in PROCESSES:
        raise SnagError(f"unknown process '{process}'; known processes: {', '.join(PROCESSES)}")
    if scheme == "cdm":
        return 1.0
    return TABLE_II_STATIC[process] / TABLE_II_STATIC["tt"]


def ages(model):
    """True for the device type that NBTI shifts. Both the shift table and the wrapper follow it."""
    return "pfet" in model.lower()


def shift(vth0_abs, scheme, process, life):
    return factor(scheme, process) * dynamic(life) * vth0_abs


# ---------------------------------------------------------------------------
# Threshold table
# ---------------------------------------------------------------------------

VTH_COLUMNS = ["process", "temp_c", "vdd_v", "model", "w_um", "l_um", "vth_v"]


def read_vth(path=VTH_CSV):
    """Rows of build/vth.csv as dicts with numbers; garbled rows fail with file and line."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing threshold table {path} (run snag vth)")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VTH_COLUMNS:
            raise SnagError(f"{path}:1: expected columns {','.join(VTH_COLUMNS)}")
        for row in reader:
            line = reader.line_num
            if not row:
                continue
            if len(row) != len(VTH_COLUMNS):
                raise SnagError(f"{path}:{line}: expected {len(VTH_COLUMNS)} fields, found {len(row)}")
            entry = dict(zip(VTH_COLUMNS, row))
            try:
                for key in ("temp_c", "vdd_v", "w_um", "l_um", "vth_v"):
                    entry[key] = float(entry[key])
            except ValueError as err:
                raise SnagError(f"{path}:{line}: {err}") from err
            if not (math.isfinite(entry["vth_v"]) and entry["vth_v"] > 0):
                raise SnagError(f"{path}:{line}: threshold {entry['vth_v']} is not a positive magnitude")
            rows.append(entry)
    if not rows:
        raise SnagError(f"{path}: no threshold rows")
    return rows


def size_key(model, w, l):
    return (model, round(float(w), 6), round(float(l), 6))


def process_rows(rows, process, path=VTH_CSV):
    """The swept devices of one process; two sweep conditions for one process are refused."""
    chosen = [row for row in rows if row["process"] == process]
    if not chosen:
        raise SnagError(f"{path}: no threshold rows for process {process} (run snag vth)")
    conditions = {(row["temp_c"], row["vdd_v"]) for row in chosen}
    if len(conditions) > 1:
        raise SnagError(f"{path}: process {process} was swept at several conditions {sorted(conditions)}")
    return chosen


# ---------------------------------------------------------------------------
# Shift table and report
# ---------------------------------------------------------------------------

def shift_rows(corners, vth_rows, path=VTH_CSV):
    out = []
    for corner in corners.values():
        rows = process_rows(vth_rows, corner.process, path)
        for row in rows:
            if (row["temp_c"], row["vdd_v"]) != (corner.temp, corner.vdd):
                raise SnagError(f"{path}: process {corner.process} was swept at {row['temp_c']:g} C, "
                                f"{row['vdd_v']:g} V, not at corner {corner.name}'s {corner.temp:g} C, "
                                f"{corner.vdd:g} V")
            if corner.fresh:
                scheme, life, scale, dvth = "none", 0.0, 0.0, 0.0
            else:
                scheme, life = corner.scheme, corner.life
                scale = factor(scheme, corner.process)
                dvth = shift(row["vth_v"], scheme, corner.process, life) if ages(row["model"]) else 0.0
            out.append([corner.name, corner.process, scheme, f"{life:.6g}", row["model"],
                        f"{row['w_um']:g}", f"{row['l_um']:g}", f"{row['vth_v']:.7g}",
                        f"{scale:g}", f"{dvth:.9g}"])
    return out


def read_shifts(path=SHIFT_CSV):
    """{corner: {(model, w, l): dvth}} from build/shift.csv."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing shift table {path} (run snag law)")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != SHIFT_COLUMNS:
            raise SnagError(f"{path}:1: expected columns {','.join(SHIFT_COLUMNS)}")
        for row in reader:
            if not row:
                continue
            if len(row) != len(SHIFT_COLUMNS):
                raise SnagError(f"{path}:{reader.line_num}: expected {len(SHIFT_COLUMNS)} fields, "
                                f"found {len(row)}")
            entry = dict(zip(SHIFT_COLUMNS, row))
            try:
                key = size_key(entry["model"], entry["w_um"], entry["l_um"])
                dvth = float(entry["dvth_v"])
            except ValueError as err:
                raise SnagError(f"{path}:{reader.line_num}: {err}") from err
            if not math.isfinite(dvth):
                raise SnagError(f"{path}:{reader.line_num}: shift {dvth} is not finite")
            table.setdefault(entry["corner"], {})[key] = dvth
    if not table:
        raise SnagError(f"{path}: no shift rows")
    return table


LIVES = [10.0 ** k for k in range(10)] + [10 * YEAR_S]


def report_rows():
    rows = [["A", "", f"{A:.5g}", "", "s^-n, fitted to 10% at 10 y"],
            ["n", "", f"{N:.5f}", "", "from 10% at 10 y and 8.9% at 5 y"],
            ["B", "", f"{B:.5g}", "", "per decade, 3% recovery after 5 y"]]
    for life in LIVES:
        rows.append(["f_static", f"{life:.6g}", f"{static(life):.5g}", "", "fraction of |Vth0|"])
        rows.append(["f_dynamic", f"{life:.6g}", f"{dynamic(life):.5g}", "",
                     "fraction of |Vth0|, duty 0.5"])
    one, ten = YEAR_S, 10 * YEAR_S
    rows.append(["static_per_decade", "", f"{static(ten) - static(one):.5g}", f"{PAPER_STATIC_DECADE:g}",
                 "rise of f from 1 y to 10 y, paper Table I beside it"])
    rows.append(["dynamic_per_decade", "", f"{dynamic(ten) - dynamic(one):.5g}",
                 f"{PAPER_DYNAMIC_DECADE:g}", "rise of f from 1 y to 10 y, paper Table I beside it"])
    return rows


def build(corners):
    vth_rows = read_vth(VTH_CSV)
    rows = shift_rows(corners, vth_rows)
    SHIFT_CSV.parent.mkdir(parents=True, exist_ok=True)
    with SHIFT_CSV.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SHIFT_COLUMNS)
        writer.writerows(rows)

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    with REPORT.open("w", newline="") as handle:
        handle.write(f"# written by python3 -m snag law at commit {commit()}\n")
        writer = csv.writer(handle)
        writer.writerow(["quantity", "life_s", "value", "paper", "note"])
        writer.writerows(report_rows())
    return SHIFT_CSV
