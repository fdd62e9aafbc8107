# ---------------------------------------------------------------------------
# report.py  short committed reports
# ---------------------------------------------------------------------------
import csv
import re
import statistics
import subprocess
from pathlib import Path
from typing import NamedTuple

from . import config, grid, liberty, logic, pending
from .config import (BUILD, CELL_SETS, CELLS, CHAR, DEFAULT_CORNERS, SnagError, kit_file, load_corners,
                     short)

REPORTS = Path("reports")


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
# Reports with one section per signoff configuration
# ---------------------------------------------------------------------------

SECTIONS = {
    "ci":      ("## 1. CI sample",     "signoff/ci.toml"),
    "library": ("## 2. Whole library", "signoff/snag.toml"),
}
SIGNOFF = BUILD / "signoff"
SIGNOFF_NAMES = {"ci": "ci", "library": "snag"}
OUTLINE = re.compile(r"^##?(?!#)")


def cell_set(cells):
    """ci or library, whichever set the cells make up exactly."""
    name = config.cell_set(cells)
    if sorted(cells) == sorted(CELL_SETS[name]):
        return name
    raise SnagError(f"reports are written for --cells ci or --cells library, not for "
                    f"{', '.join(short(cell) for cell in cells)}")


def read_sections(path, title):
    """The lines of each section of a report, from its heading on."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {path}, whose other section is kept")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != title:
        raise SnagError(f"{path}:1: first line is not '{title}'")

    headings = [heading for heading, _ in SECTIONS.values()]
    starts = []
    for line_no, line in enumerate(lines[1:], 2):
        if not OUTLINE.match(line):
            continue
        if len(starts) == len(headings) or line != headings[len(starts)]:
            expected = f"'{headings[len(starts)]}'" if len(starts) < len(headings) else "no further heading"
            raise SnagError(f"{path}:{line_no}: heading '{line}' where {expected} was expected")
        starts.append(line_no - 1)
    if len(starts) < len(headings):
        raise SnagError(f"{path}:{len(lines)}: no heading '{headings[len(starts)]}' by the end of the file")

    sections = {}
    for key, start, end in zip(SECTIONS, starts, starts[1:] + [len(lines)]):
        body = lines[start:end]
        while not body[-1].strip():
            body.pop()
        sections[key] = body + [""]
    return sections


def renew_section(path, title, intro, key, body):
    """Write one section and keep the other as it stands in the file."""
    path = Path(path)
    sections = read_sections(path, title)
    sections[key] = body
    path.write_text("\n".join([title, ""] + intro + [""] + sections["ci"] + sections["library"]))
    print(f"snag: wrote section '{SECTIONS[key][0][3:]}' of {path}")


def escaped(text):
    """A Markdown table entry, with its bars escaped."""
    return str(text).replace("|", "\\|")


# ---------------------------------------------------------------------------
# Characterisation cost
# ---------------------------------------------------------------------------

COUNTS = ("model_loads", "transients")
TIMES  = ("core_seconds", "model_load_seconds", "peak_memory_mb")
CI_WALL = REPORTS / "ci_wall.csv"
CI_WALL_COLUMNS = ["commit", "cores", "wall_s", "exit", "verdict", "timed_by"]
LIBRARY_WALL = REPORTS / "library_wall.csv"
LIBRARY_WALL_COLUMNS = ["commit", "cores", "flow_s", "signoff_s", "exit", "last_line"]
BUDGET_MINUTES = 300.0
MEMORY_BUDGET_MB = 400.0
DOMINANT_SHARE = 0.5
PLANNED_LARGEST = "fa_1"
COST_TITLE = "# Characterisation cost"
COST_INTRO = [
    "Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is "
    "ngspice's own netloadtime, which is elapsed time, not CPU time. The per-transient figure is the "
    "batch's CPU time less the elapsed time of its model loads, over its transients, so it is approximate. "
    "Peak memory is ngspice's own figure, the \"Maximum ngspice program size\" that `rusage` prints at the end "
    f"of each batch, and every ngspice process must stay under {MEMORY_BUDGET_MB:.0f} MB. A section whose "
    "opening paragraph does not name this figure gives the largest ru_maxrss of the ngspice child instead, "
    "which counts the resident size of the Python parent at the fork. Each section is renewed by its own "
    "command, and the other is kept as it stands, because the two runs are made in different trees.",
]


class Cost(NamedTuple):
    corner: str
    cell: str
    loads: int
    transients: int
    core_seconds: float
    load_seconds: float
    transient_seconds: float
    memory_mb: float
    batches: int = 0
    reused: int = 0


def read_runs(path, counts=COUNTS):
    data = load_json(path)
    runs = data.get("runs") if isinstance(data, dict) else None
    if not isinstance(runs, dict):
        raise SnagError(f"{path} has no runs entry")
    for name in counts + TIMES:
        value = runs.get(name)
        whole = name not in counts or isinstance(value, int)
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


def read_library_wall(path=LIBRARY_WALL):
    """Timed whole-library runs as dicts, from the table that tests/time_library appends to.

    A run whose flow failed has no signoff time, and one that printed no
    verdict has the last line "none". Either must have failed.
    """
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {path} (run bash tests/time_library)")
    lines = [(n, line) for n, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]

    def fields(line_no, line):
        try:
            return next(csv.reader([line], strict=True))
        except csv.Error as err:
            raise SnagError(f"{path}:{line_no}: {err}") from err

    if not lines or fields(*lines[0]) != LIBRARY_WALL_COLUMNS:
        raise SnagError(f"{path}:{lines[0][0] if lines else 1}: header is not {','.join(LIBRARY_WALL_COLUMNS)}")
    rows = []
    for line_no, line in lines[1:]:
        where = f"{path}:{line_no}"
        values = fields(line_no, line)
        if len(values) != len(LIBRARY_WALL_COLUMNS):
            raise SnagError(f"{where}: expected {len(LIBRARY_WALL_COLUMNS)} fields, found {len(values)}")
        row = dict(zip(LIBRARY_WALL_COLUMNS, values))
        try:
            row["cores"], row["flow_s"], row["exit"] = int(row["cores"]), float(row["flow_s"]), int(row["exit"])
            row["signoff_s"] = float(row["signoff_s"]) if row["signoff_s"].strip() else None
        except ValueError as err:
            raise SnagError(f"{where}: {err}") from err

        if not row["commit"].strip():
            raise SnagError(f"{where}: the row names no commit")
        if row["cores"] < 1 or not (liberty.finite(row["flow_s"]) and row["flow_s"] > 0):
            raise SnagError(f"{where}: {row['cores']} cores and a flow of {row['flow_s']} s is no timed run")
        if row["signoff_s"] is not None and not (liberty.finite(row["signoff_s"]) and row["signoff_s"] > 0):
            raise SnagError(f"{where}: a signoff run of {row['signoff_s']} s is no timed run")
        if row["last_line"] == "none":
            if row["exit"] == 0:
                raise SnagError(f"{where}: exit 0 without signoff's last line")
        elif not row["last_line"].startswith("SIGNOFF "):
            raise SnagError(f"{where}: last line '{row['last_line']}' is neither signoff's verdict nor none")
        elif row["signoff_s"] is None:
            raise SnagError(f"{where}: signoff's last line without its run time")
        rows.append(row)
    if not rows:
        raise SnagError(f"{path}: no timed run")
    return rows


def cost_rows(cells, corners):
    rows = []
    for corner in corners:
        for name in cells:
            path = CHAR / corner / f"{name}.json"
            runs = read_runs(path, COUNTS + ("batches", "reused"))
            loads, transients = runs["model_loads"], runs["transients"]
            total, per_load = runs["core_seconds"], runs["model_load_seconds"]
            if not transients or total <= loads * per_load:
                raise SnagError(f"{path}: {loads} model loads of "
                                f"{per_load:.2f} s leave no time for {transients} transients in "
                                f"{total:.2f} core-s (more workers than cores?)")
            if runs["reused"] > runs["batches"]:
                raise SnagError(f"{path}: {runs['reused']} of {runs['batches']} batches reused")
            rows.append(Cost(corner, short(name), loads, transients, total, per_load,
                             (total - loads * per_load) / transients, runs["peak_memory_mb"],
                             runs["batches"], runs["reused"]))
    return rows


def totals_line(rows):
    total = sum(row.core_seconds for row in rows)
    loads = sum(row.loads for row in rows)
    transients = sum(row.transients for row in rows)
    load_seconds = sum(row.loads * row.load_seconds for row in rows)
    return (f"{total:.1f} core-seconds ({total / 60:.1f} core-minutes) in {loads} model loads "
            f"({load_seconds / loads:.2f} s each) and {transients} transients "
            f"(about {(total - load_seconds) / transients:.3f} core-s each)")


def ci_cost_section(rows, timed, wall):
    lines = [
        SECTIONS["ci"][0],
        "",
        f"Written by `snag report cost --cells ci` from `build/char/*/*.json` of the flow run at "
        f"commit {commit()}. Peak memory is ngspice's own \"Maximum ngspice program size\" of each batch. "
        f"The cost of each corner and cell is given below.",
        "",
        "| corner | cell | batches | reused | model loads | transients | core-s | s per load | "
        "core-s per transient | peak MB |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row.corner} | {row.cell} | {row.batches} | {row.reused} | {row.loads} | "
                     f"{row.transients} | {row.core_seconds:.1f} | {row.load_seconds:.2f} | "
                     f"{row.transient_seconds:.3f} | {row.memory_mb:.0f} |")
    lines += ["", "The totals by corner and by cell are given below.", "",
              "| group | core-s |", "|---|---|"]
    for field in ("corner", "cell"):
        for name in dict.fromkeys(getattr(row, field) for row in rows):
            lines.append(f"| {name} | {sum(r.core_seconds for r in rows if getattr(r, field) == name):.1f} |")
    lines += ["",
              f"Total: {totals_line(rows)}. Peak memory {max(row.memory_mb for row in rows):.0f} MB. "
              f"{reuse_sentence(rows)}",
              "",
              f"Timed runs of `.ci/run` on a clean clone with an empty HOME, from `{wall}`, which "
              "`bash tests/time_ci CORES` appends to:",
              "",
              "| commit | cores | wall time | exit | verdict | timed by |", "|---|---|---|---|---|---|"]
    for row in timed:
        lines.append(f"| {row['commit']} | {row['cores']} | {row['wall_s'] / 60:.1f} min | {row['exit']} | "
                     f"{row['verdict']} | {row['timed_by']} |")
    return lines + [""]


def reuse_sentence(rows):
    batches = sum(row.batches for row in rows)
    reused = sum(row.reused for row in rows)
    if not reused:
        return f"All {batches} batches were run in ngspice by this flow run, none reused."
    return (f"{reused} of {batches} batches were reused from an earlier run, so their cost is that of "
            f"the run that made them.")


def by_cell(rows):
    groups = {}
    for row in rows:
        groups.setdefault(row.cell, []).append(row)
    return groups


def largest_share(rows):
    """(cell, core-seconds, share of the total) of the costliest cell; on equal cost the first."""
    totals = {name: sum(row.core_seconds for row in group) for name, group in by_cell(rows).items()}
    name = max(totals, key=totals.get)
    return name, totals[name], totals[name] / sum(totals.values())


def peak_memory(rows):
    """The row of the largest ngspice process; on equal size the first."""
    return max(rows, key=lambda row: row.memory_mb)


def memory_budget(rows, budget=MEMORY_BUDGET_MB):
    """The row of the largest ngspice process, which must stay under the budget."""
    largest = peak_memory(rows)
    if not largest.memory_mb < budget:
        raise SnagError(f"{largest.cell} at {largest.corner}: ngspice's own peak of {largest.memory_mb:.1f} MB "
                        f"is not under the budget of {budget:.0f} MB for each process")
    return largest


def budget_sentence(minutes, budget=BUDGET_MINUTES):
    if minutes <= budget:
        return f"That is within the plan's budget of {budget:.0f} core-minutes for the whole library."
    return (f"That is {minutes - budget:.1f} core-minutes over the plan's budget of {budget:.0f} "
            f"core-minutes for the whole library.")


def share_sentence(rows):
    name, seconds, share = largest_share(rows)
    group = by_cell(rows)[name]
    whole = sum(row.core_seconds for row in rows) / 60
    if share >= DOMINANT_SHARE:
        text = (f"{name} dominates the cost, with {seconds / 60:.1f} of {whole:.1f} core-minutes "
                f"({share * 100:.1f}%) in {sum(row.loads for row in group)} model loads and "
                f"{sum(row.transients for row in group)} transients.")
    else:
        text = f"The largest share is {name}'s, {seconds / 60:.1f} of {whole:.1f} core-minutes ({share * 100:.1f}%)."
    planned = by_cell(rows).get(PLANNED_LARGEST)
    if name == PLANNED_LARGEST:
        text += " The plan expected it to take about half."
    elif planned:
        planned_share = sum(row.core_seconds for row in planned) / (whole * 60)
        text += (f" The plan expected {PLANNED_LARGEST} to take about half, and it took "
                 f"{planned_share * 100:.1f}%.")
    return text


def wall_sentence(timed, head):
    matching = [row for row in timed if row["commit"] == head]
    if not matching:
        return f"No timed run of commit {head} stands in the table."
    row = matching[-1]
    signoff = (f"{row['signoff_s'] / 60:.1f} minutes for signoff" if row["signoff_s"] is not None
               else "no signoff run")
    return (f"The timed run of commit {head} took {row['flow_s'] / 60:.1f} minutes for the flow and "
            f"{signoff} on {row['cores']} cores, and exited {row['exit']}.")


def library_cost_section(rows, timed, wall):
    head = commit()
    corners = list(dict.fromkeys(row.corner for row in rows))
    groups = by_cell(rows)
    whole = sum(row.core_seconds for row in rows)

    matrix = []
    for name, group in groups.items():
        seconds = {row.corner: row.core_seconds for row in group}
        total = sum(seconds.values())
        matrix.append([name] + [f"{seconds[corner] / 60:.2f}" for corner in corners]
                      + [f"{total / 60:.1f}", f"{total / whole * 100:.1f}"])
    matrix.append(["total"] + [f"{sum(r.core_seconds for r in rows if r.corner == corner) / 60:.2f}"
                               for corner in corners] + [f"{whole / 60:.1f}", "100.0"])

    detail = []
    for name, group in groups.items():
        loads = sum(row.loads for row in group)
        load_seconds = sum(row.loads * row.load_seconds for row in group)
        transients = sum(row.transients for row in group)
        core = sum(row.core_seconds for row in group)
        detail.append([name, str(loads), f"{load_seconds / loads:.2f}", str(transients),
                       f"{(core - load_seconds) / transients:.3f}", f"{max(row.memory_mb for row in group):.0f}"])

    largest = peak_memory(rows)
    wall_rows = [[row["commit"], str(row["cores"]), f"{row['flow_s'] / 60:.1f}",
                  "not run" if row["signoff_s"] is None else f"{row['signoff_s'] / 60:.1f}",
                  str(row["exit"]), escaped(row["last_line"])] for row in timed]
    return [
        SECTIONS["library"][0],
        "",
        f"Written by `snag report cost --cells library` from `build/char/*/*.json` of the flow run at "
        f"commit {head}. Peak memory is ngspice's own \"Maximum ngspice program size\" of each batch.",
        "",
        "The core-minutes of each cell at each corner are given below, with each cell's total and its share "
        "of the whole.",
        "",
        *markdown_table(["cell"] + corners + ["total", "share (%)"], matrix),
        "",
        "The model loads, transients and memory of each cell over all its corners are given below.",
        "",
        *markdown_table(["cell", "model loads", "s per load", "transients", "core-s per transient", "peak MB"],
                        detail),
        "",
        f"The whole library took {totals_line(rows)}. {budget_sentence(whole / 60)} {share_sentence(rows)} "
        f"The largest ngspice process took {largest.memory_mb:.0f} MB ({largest.cell} at {largest.corner}). "
        f"{reuse_sentence(rows)}",
        "",
        f"Timed runs of `snag run` and `signoff run signoff/snag.toml` with an empty HOME, on a clean clone or "
        f"a kept tree (`SNAG_LIBRARY_TREE`), whose reused batches take no time, "
        f"from `{wall}`, which `bash tests/time_library CORES` appends to, are given below. Times are wall "
        f"minutes.",
        "",
        *markdown_table(["commit", "cores", "flow", "signoff", "exit", "signoff's last line"], wall_rows),
        "",
        wall_sentence(timed, head),
        "",
    ]


def cost(name, cells, corners, wall=None, path=REPORTS / "cost.md"):
    rows = cost_rows(cells, corners)
    memory_budget(rows)
    if name == "ci":
        wall = CI_WALL if wall is None else wall
        body = ci_cost_section(rows, read_ci_wall(wall), wall)
    else:
        wall = LIBRARY_WALL if wall is None else wall
        body = library_cost_section(rows, read_library_wall(wall), wall)
    renew_section(path, COST_TITLE, COST_INTRO, name, body)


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
MEDIAN_TITLE = "# Kit median error"
MEDIAN_INTRO = [
    "The pooled median is signoff's own figure, and signoff judges it. The medians by cell and by output "
    "edge are computed here from the same reference tables and are reported, not judged. Each section is "
    "renewed by its own command, and the other is kept as it stands, because the two runs are made in "
    "different trees.",
]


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
    for name, edge, error in entries:
        cells.setdefault(short(name), []).append(error)
        edges[f"output {edge}"].append(error)
    groups = {name: cells[name] for name in sorted(cells)}
    groups.update((name, values) for name, values in edges.items() if values)
    return {name: (len(values), statistics.median(values)) for name, values in groups.items()}


def reference_section(corner, pooled, entries, heading):
    lines = [heading, "",
             f"signoff reports a pooled median error of {pooled:.2f}% at {corner}. The medians "
             f"below are taken from the {len(entries)} entries of its reference table.",
             "", "| group | entries | median (%) |", "|---|---|---|"]
    for name, (count, median) in medians(entries).items():
        lines.append(f"| {name} | {count} | {median:.2f} |")
    lines.append("")
    return lines


def left_out(name, corner, path=None):
    """(key, reason) of the row library:corner:CORNER that leaves a corner out of the library, or None."""
    path = pending.PENDING if path is None else Path(path)
    if name != "library" or not path.is_file():
        return None
    row = liberty.library_corner_row(pending.read(path), corner)
    return None if row is None else row[1:]


def reference(name, cells, corners, path=REPORTS / "kit_median.md"):
    heading, config = SECTIONS[name]
    number = heading.split()[1].rstrip(".")
    folder = SIGNOFF / SIGNOFF_NAMES[name]
    source = folder / "report.json"
    report = load_json(source)
    lines = [heading, "",
             f"Written by `snag report reference --cells {name}` from `{source}` and the reference tables "
             f"of the run of `signoff run {config}` at commit {commit()}.", ""]
    for index, corner in enumerate(corners, 1):
        title = f"### {number}.{index} {corner}"

        # A corner left out of the configuration has no figure, and its row says why
        figures = report.get("figures") if isinstance(report, dict) else None
        absent = isinstance(figures, dict) and f"kit_median_error_{corner}_plain_pct" not in figures
        row = left_out(name, corner) if absent else None
        if row:
            lines += [title, "", f"{corner} is left out of `{config}`, so signoff reports no median there. "
                                 f"Its row `{row[0]}` of `{pending.PENDING}` reads: {row[1]}", ""]
            continue

        pooled = pooled_median(report, corner, source)
        entries = read_reference(folder / "models" / f"reference.{corner}.csv")
        lines += reference_section(corner, pooled, entries, title)
    heading = f"### {number}.{len(corners) + 1}"
    if name == "ci":
        lines += disable_section(cells, corners, heading=f"{heading} Disable tables")
    else:
        lines += measurement_section(corners, heading=f"{heading} Every characterised cell")
    renew_section(path, MEDIAN_TITLE, MEDIAN_INTRO, name, lines)


def rule_outcome(rows, corner, corners):
    """Text of what the leave-out rule's rows take out at a fresh corner and its aged corners."""
    from . import measure
    names = [corner] + measure.aged_of(corner, corners)
    owned = [key for _, key, reason in rows if reason.startswith(measure.REASON)]
    if any(key == f"library:corner:{corner}" for key in owned):
        return f"the whole corner ({', '.join(names)})"
    cells = []
    for key in owned:
        parts = key.split(":", 2)
        if len(parts) == 3 and parts[1] == "liberty" and parts[2].endswith(f"/{corner}/present"):
            cells.append(short(parts[2].split("/")[0]))
    return f"{', '.join(cells)} ({', '.join(names)})" if cells else "none"


def measurement_section(corners, heading, rows=None, pending_path=None):
    """Per-cell medians of every characterised cell from the measurement run, and the rule's rows."""
    from . import measure
    pending_path = pending.PENDING if pending_path is None else pending_path
    rows = pending.read(pending_path) if rows is None else rows
    pools, measured_at = measure.read_measurement(corners)
    known = load_corners()
    cells = [cell for cell in CELL_SETS["library"] if any(cell in pool.cells for pool in pools.values())]

    def median(pool, cell):
        return f"{pool.cells[cell][1]:.2f}" if cell in pool.cells else "not characterised"

    bounds = sorted({pool.bound for pool in pools.values()})
    body = [[short(cell)] + [median(pools[corner], cell) for corner in corners] for cell in cells]
    body.append(["pooled (signoff)"] + [f"{pools[corner].figure:.2f}" for corner in corners])
    outcome = [[corner, f"{pools[corner].figure:.2f}", "passes" if pools[corner].passed else "misses",
                ", ".join(short(cell) for cell in pools[corner].over()) or "none",
                rule_outcome(rows, corner, known)] for corner in corners]
    return [
        heading,
        "",
        f"Written from `{measure.MEASURE_OUT / 'report.json'}` and its reference tables, the run of "
        f"`signoff run {measure.MEASURE_CONFIG} --only reference` on `{measure.MEASURE_LIB}`, which "
        f"`snag measure` wrote at commit {measured_at} with every characterised cell, whatever the pending "
        f"list leaves out. The median of each cell at each fresh corner is given below in percent, with "
        f"signoff's pooled median of all of them. signoff's bound is "
        f"{' and '.join(f'{bound:g}%' for bound in bounds)}.",
        "",
        *markdown_table(["cell"] + list(corners), body),
        "",
        f"Where the pooled median misses, the cells above the bound are left out of the corner and its aged "
        f"corners, and `{measure.RELEASE_CONFIG}` judges the rest. The whole corner is left out only if the "
        f"rest still misses. The rows of `{pending_path}` whose reason starts with \"{measure.REASON}\" "
        f"take out what is given below.",
        "",
        *markdown_table(["corner", "pooled (%)", "pool", "cells above the bound", "left out by the rule"],
                        outcome),
        "",
    ]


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


def disable_rows(cells, corners, lib_folder=None, kit=None, rows=(), notes=None):
    """Offsets of the disable tables of every three-state cell that each corner keeps.

    A cell or corner left out on a pending row adds a note instead.
    """
    lib_folder = liberty.LIB if lib_folder is None else lib_folder
    kit = kit or (lambda name: kit_library(load_corners()[name]))
    three_state = [cell for cell in cells if CELLS[cell].three_state]
    opened = {}
    for name in corners:
        found = liberty.corner_cells(name, three_state, lib_folder, rows)
        if found.problems:
            raise SnagError("; ".join(found.problems))
        opened[name] = found
        if notes is not None:
            notes += found.notes()
    out = []
    for cell in three_state:
        for output, condition in CELLS[cell].three_state.items():
            for pin in sorted(logic.names(logic.parse(condition))):
                for name in corners:
                    if cell not in opened[name].present:
                        continue
                    ours_path = opened[name].path
                    kit_path = kit(name)
                    ours = disable_tables(ours_path, cell, output, pin)
                    theirs = disable_tables(kit_path, cell, output, pin)
                    for table in DISABLE_TABLES:
                        where = f"{ours_path}: {short(cell)} {table} against {kit_path}"
                        absolute, relative, outside = table_offsets(ours[table], theirs[table], where)
                        out.append((name, short(cell), table, len(absolute), outside,
                                    statistics.median(absolute) * 1000, largest(absolute) * 1000,
                                    statistics.median(relative) * 100, largest(relative) * 100))
    return out


def disable_section(cells, corners, lib_folder=None, kit=None, heading="### Disable tables", rows=None):
    if not any(CELLS[cell].three_state for cell in cells):
        return []
    lib_folder = liberty.LIB if lib_folder is None else lib_folder
    rows = pending.read() if rows is None else rows
    notes = []
    found = disable_rows(cells, corners, lib_folder, kit, rows, notes)
    lines = [heading, "",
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
    for corner, cell, table, count, outside, median_ps, largest_ps, median_pct, largest_pct in found:
        lines.append(f"| {corner} | {cell} | {table} | {count} | {outside} | {median_ps:.2f} | "
                     f"{largest_ps:.2f} | {median_pct:.2f} | {largest_pct:.2f} |")
    if notes:
        lines += ["", "Left out on the pending list:", ""] + [f"- {note}" for note in notes]
    lines.append("")
    return lines


# ---------------------------------------------------------------------------
# Release sign-off
# ---------------------------------------------------------------------------

RELEASE_OUT = SIGNOFF / "snag" / "report.json"
RELEASE_LOG = SIGNOFF / "snag.log"
RELEASE_CONFIG = "signoff/snag.toml"
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
CHECK_STATES = ("pass", "open", "fail", "error", "n/a")
ITEM_STATES = ("pass", "fail", "error")
LAST_LINE = re.compile(r"^SIGNOFF ([A-Z]+) ([^\s:]+)")


def read_signoff(path):
    """signoff's report.json, refused unless every check and item can be read."""
    report = load_json(path)
    if not isinstance(report, dict):
        raise SnagError(f"{path}: garbled report, not an object")
    name, verdict, checks = report.get("name"), report.get("verdict"), report.get("checks")
    if not isinstance(name, str) or not name:
        raise SnagError(f"{path}: no configuration name")
    if verdict not in VERDICTS:
        raise SnagError(f"{path}: verdict {verdict!r} is none of {', '.join(VERDICTS)}")
    if not isinstance(checks, dict) or not checks:
        raise SnagError(f"{path}: no checks")
    for check, result in checks.items():
        status = result.get("status") if isinstance(result, dict) else None
        if status not in CHECK_STATES:
            raise SnagError(f"{path}: check {check} has status {status!r}")
        items = result.get("items")
        if not isinstance(items, list):
            raise SnagError(f"{path}: check {check} has no item list")
        for index, item in enumerate(items):
            good = (isinstance(item, dict) and isinstance(item.get("name"), str)
                    and item.get("status") in ITEM_STATES and isinstance(item.get("pending", ""), str))
            if not good:
                raise SnagError(f"{path}: item {index} of check {check} is garbled ({str(item)[:80]})")
    return report


def read_last_line(path):
    """(line number, text, verdict, configuration name) of signoff's last line in its saved output."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {path}, the saved output of signoff run {RELEASE_CONFIG}")
    try:
        lines = [(n, line.strip()) for n, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    except UnicodeDecodeError as err:
        raise SnagError(f"{path}: not readable as text ({err})") from err
    if not lines:
        raise SnagError(f"{path}:1: empty, so signoff's last line is missing")
    line_no, line = lines[-1]
    match = LAST_LINE.match(line)
    if not match:
        raise SnagError(f"{path}:{line_no}: last line '{line[:80]}' is not signoff's verdict")
    return line_no, line, match.group(1), match.group(2)


def check_counts(report):
    """(check, status, items, passed, failed, failed on the pending list) of every check."""
    rows = []
    for check, result in report["checks"].items():
        items = result["items"]
        passed = sum(item["status"] == "pass" for item in items)
        listed = sum(item["status"] != "pass" and "pending" in item for item in items)
        rows.append((check, result["status"], len(items), passed, len(items) - passed, listed))
    return rows


def open_rows(report, rows, path, pending_path):
    """(keys, check, items, reason) of the pending rows under which items of the report failed.

    signoff marks each such item with the reason of its row. A row is named
    here by its configuration, check and reason, and its item pattern is not
    matched again.
    """
    name = report["name"]
    groups = {}
    for check, result in report["checks"].items():
        for item in result["items"]:
            if item["status"] != "pass" and "pending" in item:
                groups.setdefault((check, item["pending"].strip()), []).append(item["name"])
    found = []
    for (check, reason), items in groups.items():
        keys = [key for _, key, text in rows
                if liberty.wildcard(key.split(":")[0], name) and key.split(":")[1:2] == [check]
                and text.strip(" \t\r|#") == reason]
        if not keys:
            raise SnagError(f"{path}: {len(items)} {check} items ({items[0]} first) stand open under a reason "
                            f"that no {name}:{check} row of {pending_path} gives: '{reason[:80]}'")
        found.append((keys, check, len(items), reason))
    return found


def release(source=RELEASE_OUT, log=RELEASE_LOG, pending_path=None, path=REPORTS / "release.md"):
    pending_path = pending.PENDING if pending_path is None else pending_path
    report = read_signoff(source)
    line_no, last, verdict, name = read_last_line(log)
    if (verdict, name) != (report["verdict"], report["name"]):
        raise SnagError(f"{log}:{line_no}: signoff's last line names {verdict} {name}, while {source} holds "
                        f"{report['verdict']} {report['name']}, so the two are not of one run")
    counts = check_counts(report)
    listed = open_rows(report, pending.read(pending_path), source, pending_path)

    lines = [
        "# Release sign-off",
        "",
        f"Written by `snag report release` from `{source}` and `{log}`, the saved output of "
        f"`signoff run signoff/{report['name']}.toml` (signoff {report.get('version', 'of unknown version')}) at commit "
        f"{commit()}. Statuses, counts and open items are read from the report as signoff wrote them.",
        "",
        "## 1. Verdict",
        "",
        "signoff's last line was:",
        "",
        f"    {last}",
        "",
        "## 2. Checks",
        "",
        "The status of each check and the counts of its items are given below. A failed item that signoff "
        "marked with a row of the pending list is counted as pending as well.",
        "",
        *markdown_table(["check", "status", "items", "passed", "failed", "pending"],
                        [[check, status, str(items), str(passed), str(failed), str(on_list)]
                         for check, status, items, passed, failed, on_list in counts]),
        "",
        "## 3. Open rows",
        "",
    ]
    if listed:
        lines += [f"The rows of `{pending_path}` under which items of this run failed are given below, with the "
                  "count of items that each holds open.", "",
                  *markdown_table(["row", "check", "items", "reason"],
                                  [[", ".join(keys), check, str(count), escaped(reason)]
                                   for keys, check, count, reason in listed])]
    else:
        lines.append(f"No failed item of this run stands on `{pending_path}`.")
    lines += ["", "## 4. Corners left out", ""]
    left = [(key, reason) for _, key, reason in pending.read(pending_path) if key.startswith("library:corner:")]
    if left:
        lines += [f"The rows of `{pending_path}` below leave corners out of the whole library, so "
                  f"`signoff/snag.toml` names no library for them.", "",
                  *markdown_table(["row", "reason"], [[key, escaped(reason)] for key, reason in left])]
    else:
        lines.append(f"No row of `{pending_path}` leaves a corner out of the whole library.")
    lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    print(f"snag: wrote {path}")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

REPORT_NAMES = ("cost", "reference", "release")


def build(what, cells, corners):
    if what not in REPORT_NAMES:
        raise SnagError(f"unknown report '{what}'; reports are {', '.join(REPORT_NAMES)}")
    if what == "release":
        release()
        return
    if sorted(corners) != sorted(DEFAULT_CORNERS):
        raise SnagError(f"snag report {what} covers all eight corners, not {', '.join(corners)}")
    name = cell_set(cells)
    if what == "cost":
        cost(name, cells, DEFAULT_CORNERS)
    else:
        known = load_corners()
        reference(name, cells, [corner for corner in DEFAULT_CORNERS if known[corner].fresh])
