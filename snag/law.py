# ---------------------------------------------------------------------------
# law.py  NBTI stress and relaxation laws, shift table
# ---------------------------------------------------------------------------
import csv
import math
from pathlib import Path

from .config import BUILD, DUTY, SCHEMES, SECOND_LIFE_S, YEAR_S, SnagError
from .report import write_csv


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

LAW_CSV = BUILD / "law.csv"
SHIFT_CSV = BUILD / "shift.csv"
VTH_CSV = BUILD / "vth.csv"
REPORT = Path("reports/nbti.csv")
LAW_COLUMNS = ["corner", "process", "scheme", "life_s", "model", "w_um", "l_um",
               "vth0_v", "factor", "dvth_v"]
LAW_NUMBERS = ["life_s", "w_um", "l_um", "vth0_v", "factor", "dvth_v"]
SHIFT_COLUMNS = LAW_COLUMNS + ["delvto_v", "measured_dvth_v", "note"]
SHIFT_NUMBERS = LAW_NUMBERS + ["delvto_v", "measured_dvth_v"]

# A row that the law does not shift is never swept, so its measured shift is
# left empty and the note gives the reason
UNSWEPT_NOTE = "not swept because the law gives no shift"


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
    """True for the device type that NBTI shifts; the law table gives every other type no shift."""
    return "pfet" in model.lower()


def shift(vth0_abs, scheme, process, life):
    return factor(scheme, process) * dynamic(life) * vth0_abs


# ---------------------------------------------------------------------------
# Threshold table
# ---------------------------------------------------------------------------

VTH_COLUMNS = ["process", "temp_c", "vdd_v", "model", "w_um", "l_um", "vth_v"]


def read_table(path, columns, numbers, what, step, optional=()):
    """Rows of one of the build tables as dicts; garbled rows fail with file and line.

    A field named in optional may be empty and is then None.
    """
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {what} {path} (run snag {step})")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != columns:
            raise SnagError(f"{path}:1: expected columns {','.join(columns)}")
        for row in reader:
            if not row:
                continue
            line = reader.line_num
            if len(row) != len(columns):
                raise SnagError(f"{path}:{line}: expected {len(columns)} fields, found {len(row)}")
            entry = dict(zip(columns, row))
            entry["text"] = row
            try:
                for key in numbers:
                    entry[key] = None if key in optional and entry[key] == "" else float(entry[key])
            except ValueError as err:
                raise SnagError(f"{path}:{line}: {key} {err}") from err
            bad = [key for key in numbers if entry[key] is not None and not math.isfinite(entry[key])]
            if bad:
                raise SnagError(f"{path}:{line}: {bad[0]} {entry[bad[0]]} is not finite")
            entry["line"] = line
            rows.append(entry)
    if not rows:
        raise SnagError(f"{path}: no rows")
    return rows


def write_table(path, columns, rows):
    """Write one of the build tables that read_table reads."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def read_vth(path=VTH_CSV):
    rows = read_table(path, VTH_COLUMNS, ["temp_c", "vdd_v", "w_um", "l_um", "vth_v"],
                      "threshold table", "vth")
    for row in rows:
        if row["vth_v"] <= 0:
            raise SnagError(f"{path}:{row['line']}: threshold {row['vth_v']} is not a positive magnitude")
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
# Law table and report
# ---------------------------------------------------------------------------
# One row per corner and device size at the corner's own life, and at each
# fresh corner one row per scheme at the ageing bench's second life. The age
# step solves the model shift of every row and adds it in build/shift.csv.

def law_rows(corners, vth_rows, path=VTH_CSV):
    out = []
    for corner in corners.values():
        rows = process_rows(vth_rows, corner.process, path)
        for row in rows:
            if (row["temp_c"], row["vdd_v"]) != (corner.temp, corner.vdd):
                raise SnagError(f"{path}: process {corner.process} was swept at {row['temp_c']:g} C, "
                                f"{row['vdd_v']:g} V, not at corner {corner.name}'s {corner.temp:g} C, "
                                f"{corner.vdd:g} V")
            if corner.fresh:
                lives = [("none", 0.0)] + [(scheme, SECOND_LIFE_S) for scheme in SCHEMES]
            else:
                lives = [(corner.scheme, corner.life)]
            for scheme, life in lives:
                if scheme == "none":
                    scale, dvth = 0.0, 0.0
                else:
                    scale = factor(scheme, corner.process)
                    dvth = shift(row["vth_v"], scheme, corner.process, life) if ages(row["model"]) else 0.0
                out.append([corner.name, corner.process, scheme, f"{life:.6g}", row["model"],
                            f"{row['w_um']:g}", f"{row['l_um']:g}", f"{row['vth_v']:.7g}",
                            f"{scale:g}", f"{dvth:.9g}"])
    return out


def read_law(path=LAW_CSV):
    return read_table(path, LAW_COLUMNS, LAW_NUMBERS, "law table", "law")


def read_shifts(path=SHIFT_CSV):
    rows = read_table(path, SHIFT_COLUMNS, SHIFT_NUMBERS, "shift table", "age", optional=["measured_dvth_v"])
    for row in rows:
        unshifted = row["dvth_v"] == 0.0 and row["delvto_v"] == 0.0
        if row["measured_dvth_v"] is None and not unshifted:
            raise SnagError(f"{path}:{row['line']}: measured_dvth_v is empty on a shifted row")
        if row["measured_dvth_v"] is None and row["note"] != UNSWEPT_NOTE:
            raise SnagError(f"{path}:{row['line']}: measured_dvth_v is empty without the note '{UNSWEPT_NOTE}'")
    return rows


def row_key(row):
    """(corner, scheme, life) of a table row, with the life as the table prints it."""
    return (row["corner"], row["scheme"], float(f"{float(row['life_s']):.6g}"))


def shifts_of(rows, corner, scheme, life, path=SHIFT_CSV):
    """{(model, w, l): delvto} of one corner, scheme and life of the shift table."""
    key = (corner, scheme, float(f"{life:.6g}"))
    chosen = {size_key(row["model"], row["w_um"], row["l_um"]): row["delvto_v"]
              for row in rows if row_key(row) == key}
    if not chosen:
        raise SnagError(f"{path}: no rows for corner {corner}, scheme {scheme}, life {life:.6g} s "
                        f"(run snag law and snag age)")
    return chosen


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
    write_table(LAW_CSV, LAW_COLUMNS, law_rows(corners, vth_rows))
    write_csv(REPORT, "law", ["quantity", "life_s", "value", "paper", "note"], report_rows())
    return LAW_CSV
