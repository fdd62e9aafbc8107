# ---------------------------------------------------------------------------
# report.py  short committed reports
# ---------------------------------------------------------------------------
import csv
import statistics
import subprocess
from pathlib import Path

from . import liberty
from .config import BUILD, SnagError, load_corners, short

REPORTS = Path("reports")
SIGNOFF_OUT = BUILD / "signoff" / "ci"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        # the flow rewrites its own committed reports, which do not count as changes
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!reports", ":!liberty"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"{head} with uncommitted changes" if dirty else head


def load_json(path):
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {path}")
    return liberty.load_json(path)


# ---------------------------------------------------------------------------
# Characterisation cost
# ---------------------------------------------------------------------------

def characterisation(cells, corners):
    rows = []
    for corner in corners:
        for cell in cells:
            path = BUILD / "char" / corner / f"{cell}.json"
            runs = load_json(path).get("runs")
            if not runs:
                raise SnagError(f"{path} has no runs entry")
            loads, transients = runs["model_loads"], runs["transients"]
            total, per_load = runs["core_seconds"], runs["model_load_seconds"]
            if not transients or total <= loads * per_load:
                raise SnagError(f"{path}: {loads} model loads of "
                                f"{per_load:.2f} s leave no time for {transients} transients in "
                                f"{total:.2f} core-s (more workers than cores?)")
            per_transient = (total - loads * per_load) / transients
            rows.append((corner, short(cell), loads, transients, total, per_load, per_transient))

    total = sum(row[4] for row in rows)
    lines = [
        "# Characterisation cost",
        "",
        f"Written by `snag report characterisation` from `build/char/*/*.json` of the flow run at "
        f"commit {commit()}. Core-seconds are the CPU time of the ngspice processes, one thread each. The "
        "model load time is ngspice's own netloadtime, and the per-transient figure is the "
        "batch time less its model loads, over its transients.",
        "",
        "| corner | cell | model loads | transients | core-s | core-s per load | core-s per transient |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, cell, loads, transients, core, per_load, per_transient in rows:
        lines.append(f"| {corner} | {cell} | {loads} | {transients} | {core:.1f} | "
                     f"{per_load:.2f} | {per_transient:.3f} |")
    lines += ["", f"Total: {total:.1f} core-seconds ({total / 60:.1f} core-minutes).", ""]
    path = REPORTS / "characterisation.md"
    REPORTS.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"snag: wrote {path}")


# ---------------------------------------------------------------------------
# Kit median from signoff's reference check
# ---------------------------------------------------------------------------

def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing signoff reference table {path} (run signoff first)")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SnagError(f"{path}: no rows")
    return rows


def reference(cells, corners):
    report = load_json(SIGNOFF_OUT / "report.json")
    lines = [
        "# Kit median error",
        "",
        f"Written by `snag report reference` from `{SIGNOFF_OUT}/report.json` and signoff's "
        f"reference tables of the run of `signoff run signoff/ci.toml` at commit {commit()}. "
        "The pooled median is signoff's own figure and the gate. The per-cell medians and the "
        "medians of rising and falling outputs are taken from the same rows and are not judged.",
        "",
    ]
    figures = report.get("figures", {})
    for corner in corners:
        table = SIGNOFF_OUT / "models" / f"reference.{corner}.csv"
        rows = read_reference(table)
        lines += reference_section(corner, rows, figures, table)
    path = REPORTS / "kit_median.md"
    path.write_text("\n".join(lines))
    print(f"snag: wrote {path}")


def error_pct(row, path):
    try:
        own, kit = float(row["own_ps"]), float(row["kit_ps"])
    except (KeyError, TypeError, ValueError) as err:
        raise SnagError(f"{path}: cannot read row {row}") from err
    if kit == 0:
        raise SnagError(f"{path}: kit entry of zero in {row}")
    return abs(own - kit) / abs(kit) * 100.0


def reference_section(corner, rows, figures, path):
    """Medians by cell and by output edge. The pooled median must equal signoff's figure."""
    pooled = figures.get(f"kit_median_error_{corner}_plain_pct")
    if pooled is None:
        raise SnagError(f"signoff report has no kit_median_error_{corner}_plain_pct")
    groups = {}
    errors = []
    for row in rows:
        error = error_pct(row, path)
        errors.append(error)
        edge = "rising" if row["table"] in ("cell_rise", "rise_transition") else "falling"
        groups.setdefault(short(row["cell"]), []).append(error)
        groups.setdefault(f"output {edge}", []).append(error)
    if abs(statistics.median(errors) - pooled) > 0.01:
        raise SnagError(f"{path}: pooled median {statistics.median(errors):.3f}% differs from "
                        f"signoff's {pooled:.3f}%")
    lines = [f"## {corner}", "",
             f"signoff's pooled median over {len(rows)} entries is {pooled:.2f}% against the "
             "specification's 25% for plain netlists. The groups below take the same entries.",
             "", "| group | entries | median (%) |", "|---|---|---|"]
    for name, values in groups.items():
        lines.append(f"| {name} | {len(values)} | {statistics.median(values):.2f} |")
    lines.append("")
    return lines


def build(what, cells, corners):
    if what == "characterisation":
        characterisation(cells, corners)
    elif what == "reference":
        known = load_corners()
        reference(cells, [name for name in corners if known[name].fresh])
