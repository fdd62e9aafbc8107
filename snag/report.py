# ---------------------------------------------------------------------------
# report.py  short committed reports
# ---------------------------------------------------------------------------
import csv
import statistics
import subprocess
from pathlib import Path

from . import grid, liberty, logic
from .config import BUILD, CELLS, CHAR, SnagError, kit_file, load_corners, short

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


def markdown_table(header, body):
    """A Markdown table with its columns padded to the widest entry."""
    widths = [max(len(r[k]) for r in [header] + body) for k in range(len(header))]
    lines = ["| " + " | ".join(h.ljust(w) for h, w in zip(header, widths)) + " |",
             "|" + "|".join("-" * (w + 2) for w in widths) + "|"]
    return lines + ["| " + " | ".join(v.ljust(w) for v, w in zip(r, widths)) + " |" for r in body]


def write_csv(path, step, columns, rows, note=""):
    """A committed CSV report whose first line names the step and commit that wrote it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# written by python3 -m snag {step} at commit {commit()}"
                     f"{', ' + note if note else ''}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def load_json(path):
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {path}")
    return liberty.load_json(path)


# ---------------------------------------------------------------------------
# Characterisation cost
# ---------------------------------------------------------------------------

COUNTS = ("model_loads", "transients")
TIMES  = ("core_seconds", "model_load_seconds", "peak_memory_mb")
CI_WALL = REPORTS / "ci_wall.csv"
CI_WALL_COLUMNS = ["commit", "cores", "wall_s", "exit", "verdict", "timed_by"]


def read_runs(path):
    data = load_json(path)
    runs = data.get("runs") if isinstance(data, dict) else None
    if not isinstance(runs, dict):
        raise SnagError(f"{path} has no runs entry")
    for name in COUNTS + TIMES:
        value = runs.get(name)
        whole = name not in COUNTS or isinstance(value, int)
        if not liberty.finite(value) or value < 0 or not whole:
            raise SnagError(f"{path}: runs entry {name} is {value!r}")
    return runs


def read_ci_wall(path=CI_WALL):
    """Timed CI runs as dicts, from the table that tests/time_ci appends to."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {path} (run bash tests/time_ci)")
    lines = [(n, line) for n, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].split(",") != CI_WALL_COLUMNS:
        raise SnagError(f"{path}:{lines[0][0] if lines else 1}: header is not {','.join(CI_WALL_COLUMNS)}")
    rows = []
    for line_no, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(CI_WALL_COLUMNS):
            raise SnagError(f"{path}:{line_no}: expected {len(CI_WALL_COLUMNS)} fields, found {len(fields)}")
        row = dict(zip(CI_WALL_COLUMNS, fields))
        try:
            row["cores"], row["wall_s"], row["exit"] = int(row["cores"]), float(row["wall_s"]), int(row["exit"])
        except ValueError as err:
            raise SnagError(f"{path}:{line_no}: {err}") from err
        if row["cores"] < 1 or not row["wall_s"] > 0:
            raise SnagError(f"{path}:{line_no}: {row['cores']} cores and {row['wall_s']} s is no timed run")
        if not row["timed_by"].strip():
            raise SnagError(f"{path}:{line_no}: the row does not say how it was timed")
        rows.append(row)
    if not rows:
        raise SnagError(f"{path}: no timed run")
    return rows


def cost(cells, corners, ci_wall=CI_WALL):
    rows = []
    for corner in corners:
        for cell in cells:
            path = CHAR / corner / f"{cell}.json"
            runs = read_runs(path)
            loads, transients = runs["model_loads"], runs["transients"]
            total, per_load = runs["core_seconds"], runs["model_load_seconds"]
            if not transients or total <= loads * per_load:
                raise SnagError(f"{path}: {loads} model loads of "
                                f"{per_load:.2f} s leave no time for {transients} transients in "
                                f"{total:.2f} core-s (more workers than cores?)")
            per_transient = (total - loads * per_load) / transients
            rows.append((corner, short(cell), loads, transients, total, per_load, per_transient,
                         runs["peak_memory_mb"]))
    timed = read_ci_wall(ci_wall)

    total = sum(row[4] for row in rows)
    loads = sum(row[2] for row in rows)
    transients = sum(row[3] for row in rows)
    load_seconds = sum(row[2] * row[5] for row in rows)
    lines = [
        "# Characterisation cost",
        "",
        f"Written by `snag report cost` from `build/char/*/*.json` of the flow run at "
        f"commit {commit()}. Core-seconds are the CPU time of the ngspice processes, one thread each. The "
        "model load time is ngspice's own netloadtime, which is elapsed time, not CPU time. The "
        "per-transient figure is the batch's CPU time less the elapsed time of its model loads, over "
        "its transients, so it is approximate. Peak memory is the largest resident size of one "
        "ngspice process.",
        "",
        "| corner | cell | model loads | transients | core-s | s per load | core-s per transient | peak MB |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, cell, count, steps, core, per_load, per_transient, memory in rows:
        lines.append(f"| {corner} | {cell} | {count} | {steps} | {core:.1f} | "
                     f"{per_load:.2f} | {per_transient:.3f} | {memory:.0f} |")
    lines += ["", "The totals by corner and by cell are given below.", "",
              "| group | core-s |", "|---|---|"]
    for index, names in ((0, list(dict.fromkeys(row[0] for row in rows))),
                         (1, list(dict.fromkeys(row[1] for row in rows)))):
        for name in names:
            lines.append(f"| {name} | {sum(row[4] for row in rows if row[index] == name):.1f} |")
    lines += ["",
              f"Total: {total:.1f} core-seconds ({total / 60:.1f} core-minutes) in {loads} model loads "
              f"({load_seconds / loads:.2f} s each) and {transients} transients "
              f"(about {(total - load_seconds) / transients:.3f} core-s each). Peak memory "
              f"{max(row[7] for row in rows):.0f} MB.",
              "",
              f"Timed runs of `.ci/run` on a clean clone with an empty HOME, from `{ci_wall}`, which "
              "`bash tests/time_ci CORES` appends to:",
              "",
              "| commit | cores | wall time | exit | verdict | timed by |", "|---|---|---|---|---|---|"]
    for row in timed:
        lines.append(f"| {row['commit']} | {row['cores']} | {row['wall_s'] / 60:.1f} min | {row['exit']} | "
                     f"{row['verdict']} | {row['timed_by']} |")
    lines.append("")
    path = REPORTS / "cost.md"
    REPORTS.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"snag: wrote {path}")


# ---------------------------------------------------------------------------
# Kit median from signoff's reference check
# ---------------------------------------------------------------------------

EDGES = {
    "cell_rise":       "rising",
    "rise_transition": "rising",
    "cell_fall":       "falling",
    "fall_transition": "falling",
}
COLUMNS = ("cell", "table", "own_ps", "kit_ps")


def pooled_median(report, corner, path):
    name = f"kit_median_error_{corner}_plain_pct"
    figures = report.get("figures") if isinstance(report, dict) else None
    value = figures.get(name) if isinstance(figures, dict) else None
    if not liberty.finite(value):
        raise SnagError(f"{path}: figure {name} is missing or not a number ({value!r})")
    return value


def entry(row, path, line_no):
    where = f"{path}:{line_no}"
    if None in row or any(row[name] is None for name in COLUMNS):
        count = "more" if None in row else "fewer"
        raise SnagError(f"{where}: row has {count} fields than the header")
    edge = EDGES.get(row["table"])
    if not row["cell"] or edge is None:
        raise SnagError(f"{where}: cannot read cell '{row['cell']}' and table '{row['table']}'")
    try:
        own, kit = float(row["own_ps"]), float(row["kit_ps"])
    except ValueError as err:
        raise SnagError(f"{where}: cannot read own_ps '{row['own_ps']}' "
                        f"or kit_ps '{row['kit_ps']}'") from err
    if not (liberty.finite(own) and liberty.finite(kit)) or kit == 0:
        raise SnagError(f"{where}: own_ps {own} and kit_ps {kit} give no error")
    return row["cell"], edge, abs(own - kit) / abs(kit) * 100.0


def read_reference(path):
    """Entries of signoff's reference table as (cell, output edge, error in %)."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing signoff reference table {path} (run signoff first)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        try:
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise SnagError(f"{path}:1: header has no {', '.join(missing)}")
            entries = [entry(row, path, reader.line_num) for row in reader]
        except (csv.Error, UnicodeDecodeError) as err:
            raise SnagError(f"{path}:{reader.line_num}: {err}") from err
    if not entries:
        raise SnagError(f"{path}: no rows")
    return entries


def medians(entries):
    """Median error in % and entry count by cell, then by output edge."""
    cells, edges = {}, {"output rising": [], "output falling": []}
    for cell, edge, error in entries:
        cells.setdefault(short(cell), []).append(error)
        edges[f"output {edge}"].append(error)
    groups = {name: cells[name] for name in sorted(cells)}
    groups.update((name, values) for name, values in edges.items() if values)
    return {name: (len(values), statistics.median(values)) for name, values in groups.items()}


def reference_section(corner, pooled, entries):
    lines = [f"## {corner}", "",
             f"signoff reports a pooled median error of {pooled:.2f}% at {corner}. The medians "
             f"below are taken from the {len(entries)} entries of its reference table.",
             "", "| group | entries | median (%) |", "|---|---|---|"]
    for name, (count, median) in medians(entries).items():
        lines.append(f"| {name} | {count} | {median:.2f} |")
    lines.append("")
    return lines


def reference(cells, corners):
    source = SIGNOFF_OUT / "report.json"
    report = load_json(source)
    lines = [
        "# Kit median error",
        "",
        f"Written by `snag report reference` from `{source}` and signoff's "
        f"reference tables of the run of `signoff run signoff/ci.toml` at commit {commit()}. "
        "The pooled median is signoff's own figure, and signoff judges it. The medians by cell "
        "and by output edge are computed here from the same tables and are reported, not judged.",
        "",
    ]
    for corner in corners:
        pooled = pooled_median(report, corner, source)
        entries = read_reference(SIGNOFF_OUT / "models" / f"reference.{corner}.csv")
        lines += reference_section(corner, pooled, entries)
    lines += disable_section(cells, corners)
    path = REPORTS / "kit_median.md"
    REPORTS.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"snag: wrote {path}")


# ---------------------------------------------------------------------------
# Disable tables against the kit
# ---------------------------------------------------------------------------

DISABLE_TABLES = ("cell_rise", "cell_fall")


def kit_library(corner):
    """The kit's own Liberty file of a fresh corner (sky130_fd_sc_hd__tt_025C_1v80.lib)."""
    return kit_file("libs.ref", "sky130_fd_sc_hd", "lib",
                    f"sky130_fd_sc_hd__{liberty.condition_name(corner)}.lib")


def disable_tables(path, cell, output, pin):
    """cell_rise and cell_fall of one three_state_disable group, read for comparison only."""
    library = liberty.read(path)
    group = library.group("cell", cell)
    if group is None:
        raise SnagError(f"{path}:{library.line}: no cell {cell}")
    pin_group = group.group("pin", output)
    if pin_group is None:
        raise SnagError(f"{path}:{group.line}: cell {cell} has no pin {output}")
    timings = [t for t in pin_group.groups_of("timing")
               if t.attributes.get("timing_type") == "three_state_disable"
               and t.attributes.get("related_pin") == pin]
    if len(timings) != 1:
        raise SnagError(f"{path}:{pin_group.line}: {cell} pin {output} has {len(timings)} "
                        f"three_state_disable groups from {pin}, expected one")
    label = f"{cell} three_state_disable from {pin}"
    return {name: liberty.table_of(timings[0], name, path, label) for name in DISABLE_TABLES}


def table_offsets(ours, kit, where):
    """(ours - kit in ns, the same over |kit|, kit points left out) at the kit's grid points.

    Our table is interpolated bilinearly at every kit point inside both of
    its index ranges. Points outside are left out and counted. A table whose
    rows do not change with load (a disable criterion at a fixed load) is
    read at the nearest load, so only the slew range limits it.
    """
    flat = all(max(row) == min(row) for row in ours.values)
    low, high = ours.index_2[0], ours.index_2[-1]
    absolute, relative, outside = [], [], 0
    for slew, row in zip(kit.index_1, kit.values):
        for load, value in zip(kit.index_2, row):
            inside = ours.index_1[0] <= slew <= ours.index_1[-1] and (flat or low <= load <= high)
            if not inside:
                outside += 1
                continue
            if value == 0:
                raise SnagError(f"{where}: kit value 0 at slew {slew:g} ns and load {load:g} pF "
                                f"gives no relative error")
            load = min(max(load, low), high)
            offset = grid.interpolate(ours.index_1, ours.index_2, ours.values, slew, load) - value
            absolute.append(offset)
            relative.append(offset / abs(value))
    if not absolute:
        raise SnagError(f"{where}: no kit point lies inside our index ranges")
    return absolute, relative, outside


def largest(values):
    """The value of largest magnitude, with its sign; on equal magnitude the first."""
    return max(values, key=abs)


def disable_rows(cells, corners, lib_folder=None, kit=None):
    lib_folder = liberty.LIB if lib_folder is None else lib_folder
    kit = kit or (lambda name: kit_library(load_corners()[name]))
    rows = []
    for cell in cells:
        for output, condition in CELLS[cell].three_state.items():
            for pin in sorted(logic.names(logic.parse(condition))):
                for name in corners:
                    ours_path = Path(lib_folder) / f"{name}.lib"
                    kit_path = kit(name)
                    ours = disable_tables(ours_path, cell, output, pin)
                    theirs = disable_tables(kit_path, cell, output, pin)
                    for table in DISABLE_TABLES:
                        where = f"{ours_path}: {short(cell)} {table} against {kit_path}"
                        absolute, relative, outside = table_offsets(ours[table], theirs[table], where)
                        rows.append((name, short(cell), table, len(absolute), outside,
                                     statistics.median(absolute) * 1000, largest(absolute) * 1000,
                                     statistics.median(relative) * 100, largest(relative) * 100))
    return rows


def disable_section(cells, corners, lib_folder=None, kit=None):
    if not any(CELLS[cell].three_state for cell in cells):
        return []
    lib_folder = liberty.LIB if lib_folder is None else lib_folder
    rows = disable_rows(cells, corners, lib_folder, kit)
    lines = ["## Disable tables", "",
             f"The three_state_disable tables of `{lib_folder}` are compared with the kit's at every kit "
             "grid point inside our index ranges, by bilinear interpolation of our table. A table that "
             "does not change with load is read at the nearest load of its range. Kit points "
             "outside those ranges are counted and left out. An offset is ours minus the kit's, so a "
             "disable time earlier than the kit's is negative, and the percentage is taken of the kit's "
             "magnitude. The largest offset is the one of largest magnitude. The offsets are given below.",
             "",
             "| corner | cell | table | compared | left out | median (ps) | largest (ps) | median (%) | "
             "largest (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, cell, table, count, outside, median_ps, largest_ps, median_pct, largest_pct in rows:
        lines.append(f"| {corner} | {cell} | {table} | {count} | {outside} | {median_ps:.2f} | "
                     f"{largest_ps:.2f} | {median_pct:.2f} | {largest_pct:.2f} |")
    lines.append("")
    return lines


def build(what, cells, corners):
    if what == "cost":
        cost(cells, corners)
    elif what == "reference":
        known = load_corners()
        reference(cells, [name for name in corners if known[name].fresh])
    else:
        raise SnagError(f"unknown report '{what}'; reports are cost and reference")
