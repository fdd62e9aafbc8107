# ---------------------------------------------------------------------------
# measure.py  kit median of every cell and the leave-out rule
# ---------------------------------------------------------------------------
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty, pending, report
from .config import CELLS, CHAR, DEFAULT_CELLS, PREFIX, SnagError, load_corners, replace_file, short

MEASURE_CONFIG = Path("signoff/measure.toml")
RELEASE_CONFIG = Path("signoff/snag.toml")
MEASURE_LIB = liberty.LIB / "measure"
MEASURE_OUT = report.SIGNOFF / "measure"
RELEASE_OUT = report.SIGNOFF / "snag"
STAMP = "measured.json"

# Every row of the rule starts its reason with this, and no other row may
REASON = "kit median:"

# signoff states its bar in each reference item, as in "22.95 % (at most 25), ..."
STATED_BOUND = re.compile(r"\(at most ([0-9]+(?:\.[0-9]+)?)\)")
PRINTED_BOUND = re.compile(r"^reference_plain_pct = ([0-9]+(?:\.[0-9]+)?)\b", re.MULTILINE)


# ---------------------------------------------------------------------------
# Measurement libraries
# ---------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_libraries(cells, corners, char_folder=CHAR, lib_folder=MEASURE_LIB, lef_path=None,
                    pending_path=pending.PENDING):
    """Write LIB/CORNER.lib of every fresh corner with every characterised cell, and the stamp beside them.

    Rows that leave cells out of the written library do not apply here. A
    cell without a result must still stand on a row of its own.
    """
    rows = pending.read(pending_path)
    folder = Path(lib_folder)
    fresh = [corner for corner in corners if corner.fresh]
    if not fresh:
        raise SnagError("no fresh corner to measure")

    # A library or stamp of an earlier run would otherwise pass for this one
    (folder / STAMP).unlink(missing_ok=True)
    for corner in fresh:
        (folder / f"{corner.name}.lib").unlink(missing_ok=True)

    stamp = {"commit": report.commit(), "corners": {}}
    unlisted, empty = [], []
    for corner in fresh:
        present = []
        for cell in cells:
            path = Path(char_folder) / corner.name / f"{cell}.json"
            if path.is_file():
                present.append(liberty.load_cell(path, cell, corner, lef_path))
                continue
            row = liberty.pending_row(rows, cell, corner.name, cells)
            if row is None:
                unlisted.append(f"{cell} at {corner.name} ({path} is missing)")
                continue
            line_no, key, _ = row
            print(f"snag measure: {corner.name}: {short(cell)} has no result, {key} on {pending_path}:{line_no}",
                  file=sys.stderr)
        if not present:
            empty.append(corner.name)
            continue

        out = folder / f"{corner.name}.lib"
        liberty.write_library(out, corner, present, char_folder)
        stamp["corners"][corner.name] = {"lib": str(out), "sha256": digest(out),
                                         "cells": [cell.name for cell in present]}
        print(f"snag measure: wrote {out} ({len(present)} cells)", file=sys.stderr)

    problems = []
    if unlisted:
        problems.append(f"no characterisation and no pending row on {pending_path} for " + "; ".join(unlisted))
    if empty:
        problems.append(f"no characterised cell to measure at {', '.join(empty)} in {char_folder}")
    if problems:
        raise SnagError("; ".join(problems))
    replace_file(folder / STAMP, json.dumps(stamp, indent=1) + "\n")
    return stamp


def read_stamp(lib_folder=MEASURE_LIB):
    path = Path(lib_folder) / STAMP
    if not path.is_file():
        raise SnagError(f"missing {path} (run python3 -m snag measure)")
    data = liberty.load_json(path)
    corners = data.get("corners") if isinstance(data, dict) else None
    good = (isinstance(data.get("commit"), str) and isinstance(corners, dict) and corners
            and all(isinstance(entry, dict) and isinstance(entry.get("lib"), str)
                    and isinstance(entry.get("sha256"), str)
                    and isinstance(entry.get("cells"), list) and entry["cells"]
                    for entry in corners.values()))
    if not good:
        raise SnagError(f"{path}: garbled stamp, expected a commit and each corner's lib, sha256 and cells")
    return data


# ---------------------------------------------------------------------------
# signoff's reference check
# ---------------------------------------------------------------------------

@dataclass
class Pool:
    corner: str
    figure: float
    bound: float
    passed: bool
    cells: dict
    source: Path

    def over(self):
        """Cells whose own median lies above the bound, in the default order."""
        return [cell for cell in DEFAULT_CELLS if cell in self.cells and self.cells[cell][1] > self.bound]


def printed_bound(run=subprocess.run):
    """The bar reference_plain_pct as `signoff help limits` prints it."""
    try:
        text = run(["signoff", "help", "limits"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as err:
        raise SnagError(f"signoff help limits failed ({err})") from err
    match = PRINTED_BOUND.search(text)
    if not match:
        raise SnagError("signoff help limits prints no reference_plain_pct")
    return float(match.group(1))


def reference_check(data, source):
    """signoff's reference check, which must have run to a verdict."""
    check = data["checks"].get("reference")
    if check is None:
        raise SnagError(f"{source}: no reference check")
    if check["status"] not in ("pass", "fail"):
        raise SnagError(f"{source}: reference check has status {check['status']}, so it measured nothing")
    return check


def read_pool(data, check, corner, source, bound_source=printed_bound):
    items = [item for item in check["items"] if item["name"] == f"{corner}/plain"]
    if len(items) != 1:
        raise SnagError(f"{source}: {len(items)} reference items {corner}/plain, expected one")
    item = items[0]
    if item["status"] not in ("pass", "fail"):
        raise SnagError(f"{source}: reference item {corner}/plain has status {item['status']}, "
                        f"so it measured nothing")
    figure = report.pooled_median(data, corner, source)
    match = STATED_BOUND.search(item.get("text", "") if isinstance(item.get("text"), str) else "")
    bound = float(match.group(1)) if match else bound_source()
    passed = item["status"] == "pass"
    if passed != (figure <= bound):
        raise SnagError(f"{source}: reference item {corner}/plain is {item['status']} at {figure:.4g}% "
                        f"against a bound of {bound:g}%, which do not agree")

    table = source.parent / "models" / f"reference.{corner}.csv"
    medians = report.medians(report.read_reference(table))
    cells = {PREFIX + name: value for name, value in medians.items() if not name.startswith("output ")}
    return Pool(corner, figure, bound, passed, cells, table)


def read_measurement(corners, folder=MEASURE_OUT, lib_folder=MEASURE_LIB, bound_source=printed_bound):
    """({fresh corner: Pool}, commit) of the measurement run on the libraries of the stamp."""
    stamp = read_stamp(lib_folder)
    source = Path(folder) / "report.json"
    data = report.read_signoff(source)
    if data["name"] != MEASURE_CONFIG.stem:
        raise SnagError(f"{source}: a run of configuration {data['name']}, not {MEASURE_CONFIG.stem}")
    check = reference_check(data, source)
    inputs = data.get("inputs") if isinstance(data.get("inputs"), dict) else {}

    pools = {}
    for corner in corners:
        entry = stamp["corners"].get(corner)
        if entry is None:
            raise SnagError(f"{Path(lib_folder) / STAMP}: no library of corner {corner}")
        if inputs.get(entry["lib"]) != entry["sha256"]:
            raise SnagError(f"{source}: signoff did not read {entry['lib']} as snag measure wrote it, so the "
                            f"report is not of this measurement")
        pool = read_pool(data, check, corner, source, bound_source)
        if sorted(pool.cells) != sorted(entry["cells"]):
            raise SnagError(f"{pool.source}: cells {', '.join(short(c) for c in sorted(pool.cells))} differ from "
                            f"{', '.join(short(c) for c in sorted(entry['cells']))} of {entry['lib']}")
        pools[corner] = pool
    return pools, stamp["commit"]


def read_release(corners, folder=RELEASE_OUT, bound_source=printed_bound):
    """{fresh corner: Pool} of a run of signoff/snag.toml, for the corners that it compared.

    None when no report stands or its run left the reference check out.
    """
    source = Path(folder) / "report.json"
    if not source.is_file():
        return None
    data = report.read_signoff(source)
    if data["name"] != RELEASE_CONFIG.stem:
        raise SnagError(f"{source}: a run of configuration {data['name']}, not {RELEASE_CONFIG.stem}")
    if "reference" not in data["checks"]:
        return None
    check = reference_check(data, source)
    figures = data.get("figures") if isinstance(data.get("figures"), dict) else {}
    return {corner: read_pool(data, check, corner, source, bound_source) for corner in corners
            if f"kit_median_error_{corner}_plain_pct" in figures}


def named_libraries(path=RELEASE_CONFIG):
    """Corners of signoff/snag.toml that name a lib."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise SnagError(f"{path}: {err}") from err
    return {entry.get("name") for entry in data.get("corner", []) if entry.get("lib")}


# ---------------------------------------------------------------------------
# Rule
# ---------------------------------------------------------------------------

@dataclass
class Decision:
    corner: str
    pool: Pool
    over: list = field(default_factory=list)
    rest: Pool | None = None
    whole: bool = False
    why: str = ""
    waiting: str = ""


def listed(pool, cells):
    return ", ".join(f"{short(cell)} {pool.cells[cell][1]:.2f}%" for cell in cells)


def decide(pool, rest, named):
    """The rule at one fresh corner.

    pool is the measurement of every cell, rest the pool of the cells that
    signoff/snag.toml kept at the corner (None until it has run on them), and
    named whether signoff/snag.toml names the corner's lib.
    """
    found = Decision(pool.corner, pool)
    if pool.passed:
        return found
    found.over = pool.over()
    support = [cell for cell in found.over if CELLS[cell].role == "support"]
    if not found.over:
        found.whole, found.why = True, "no cell lies above the bound, so the rest is the same pool"
    elif support:
        found.whole = True
        found.why = (f"{listed(pool, found.over)} lie above the bound, among them the support cell "
                     f"{', '.join(short(cell) for cell in support)}, without which no library is written")
    elif len(found.over) == len(pool.cells):
        found.whole, found.why = True, f"every cell lies above the bound ({listed(pool, found.over)})"
    elif not named:
        found.whole = True
        found.why = (f"{listed(pool, found.over)} lie above the bound, and the rest is not judged while "
                     f"{RELEASE_CONFIG} names no lib at {pool.corner}")
    elif rest is None:
        found.waiting = "the rest has not been judged"
    else:
        found.rest = rest
        if not rest.passed:
            found.whole = True
            found.why = (f"{listed(pool, found.over)} lie above the bound, and the rest still misses at "
                         f"{rest.figure:.2f}% in {RELEASE_CONFIG}")
    return found


def rest_pool(pool, rest, foreign):
    """signoff/snag.toml's pool of a corner if it holds exactly the rest, or a reason why not.

    The rest is every measured cell less those above the bound and those
    that other rows leave out.
    """
    if rest is None:
        return None, f"{RELEASE_CONFIG} has no kit median at {pool.corner}"
    expected = set(pool.cells) - set(pool.over()) - set(foreign)
    if set(rest.cells) != expected:
        return None, (f"{rest.source} holds {', '.join(short(c) for c in sorted(rest.cells))}, not the rest "
                      f"{', '.join(short(c) for c in sorted(expected))}, so its run predates the rows")
    return rest, ""


def aged_of(corner, corners):
    return [name for name, other in corners.items()
            if not other.fresh and other.process == corners[corner].process]


def rule_rows(decision, corners, commit):
    """(key, reason) of the rows of one decision."""
    pool = decision.pool
    names = [decision.corner] + aged_of(decision.corner, corners)
    measured = f"{MEASURE_CONFIG} at {commit}"
    if decision.whole:
        text = (f"{REASON} pooled {pool.figure:.2f}% at {decision.corner} against {pool.bound:g}% for every "
                f"characterised cell ({measured}); {decision.why}")
        return [(f"library:corner:{name}", text if name == decision.corner else
                 f"{text}; left out with its fresh corner {decision.corner}") for name in names]
    out = []
    for cell in decision.over:
        text = (f"{REASON} {short(cell)} {pool.cells[cell][1]:.2f}% at {decision.corner} against "
                f"{pool.bound:g}%, with the pooled median of every characterised cell {pool.figure:.2f}% "
                f"({measured})")
        for name in names:
            out.append((f"snag:liberty:{cell}/{name}/present", text if name == decision.corner else
                        f"{text}; left out with its fresh corner {decision.corner}"))
    return out


# ---------------------------------------------------------------------------
# Pending rows
# ---------------------------------------------------------------------------

def split(line):
    """(key, reason) of a row line, or None for a comment or blank line."""
    text = line.strip()
    if not text or text.startswith("#"):
        return None
    key, _, reason = text.partition(" ")
    return key, reason.strip()


def owned(line):
    row = split(line)
    return row is not None and row[1].startswith(REASON)


def row_line(key, reason):
    return f"{key:<42}  {reason}\n"


def without_commit(reason):
    """A row's reason with the commit of its measurement taken out."""
    return re.sub(rf"\({re.escape(str(MEASURE_CONFIG))} at [^)]*\)", "", reason)


def renew(path, new_rows):
    """Replace the rule's rows of a pending list, keeping every other line as it is.

    The new rows take the place of the first old one, or go at the end. A
    row whose figures are unchanged keeps the commit that first measured
    them, so that a release run with equal figures leaves the list as it is.
    Returns (added, removed, renewed) keys.
    """
    path = Path(path)
    pending.read(path)
    lines = path.read_text().splitlines(keepends=True)
    old = dict(split(line) for line in lines if owned(line))
    new_rows = [(key, old[key] if key in old and without_commit(old[key]) == without_commit(reason) else reason)
                for key, reason in new_rows]
    kept = [line for line in lines if not owned(line)]
    at = next((k for k, line in enumerate(lines) if owned(line)), None)
    at = len(kept) if at is None else sum(not owned(line) for line in lines[:at])
    if at == len(kept) and kept and not kept[-1].endswith("\n"):
        kept[-1] += "\n"
    text = "".join(kept[:at] + [row_line(key, reason) for key, reason in new_rows] + kept[at:])
    if text != "".join(lines):
        replace_file(path, text)
    pending.read(path)

    new = dict(new_rows)
    added = [key for key in new if key not in old]
    removed = [key for key in old if key not in new]
    renewed = [key for key in new if key in old and old[key] != new[key]]
    return added, removed, renewed


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def apply(second_stage=False, pending_path=pending.PENDING, measure_out=MEASURE_OUT, release_out=RELEASE_OUT,
          lib_folder=MEASURE_LIB, release_config=RELEASE_CONFIG, bound_source=printed_bound):
    """Apply the rule to the measurement, renew its rows and return the decisions."""
    corners = load_corners()
    fresh = [name for name, corner in corners.items() if corner.fresh]
    pools, commit = read_measurement(fresh, measure_out, lib_folder, bound_source)
    rest = read_release(fresh, release_out, bound_source)
    if rest is None and second_stage:
        raise SnagError(f"missing the reference check of {release_config} in {Path(release_out) / 'report.json'}, "
                        f"which judges the rest")
    named = named_libraries(release_config)
    rows = pending.read(pending_path)
    foreign_rows = [row for row in rows if not row[2].startswith(REASON)]

    decisions, new_rows = [], []
    for corner in fresh:
        pool = pools[corner]
        foreign = [cell for cell in pool.cells
                   if liberty.model_row(foreign_rows, cell, corner, DEFAULT_CELLS) is not None]
        judged, why = rest_pool(pool, (rest or {}).get(corner), foreign)
        found = decide(pool, judged, corner in named)
        if found.waiting:
            if second_stage:
                raise SnagError(f"the rest at {corner} cannot be judged: {why}")
            found.waiting = f"{why}, so the rest waits for signoff run {release_config}"
        decisions.append(found)
        for key, reason in rule_rows(found, corners, commit):
            clash = next((row for row in foreign_rows if row[1] == key), None)
            if clash:
                print(f"snag reference-rule: {key} stands on {pending_path}:{clash[0]} for another reason, "
                      f"so the rule adds no row of its own")
                continue
            new_rows.append((key, reason))

    # report
    for found in decisions:
        pool = found.pool
        head = f"snag reference-rule: {found.corner}: pooled {pool.figure:.2f}% against {pool.bound:g}%"
        if pool.passed:
            above = pool.over()
            print(f"{head}, passes and keeps every cell" +
                  (f" ({listed(pool, above)} above the bound)" if above else ""))
        elif found.whole:
            print(f"{head}, misses; corner left out: {found.why}")
        else:
            print(f"{head}, misses; left out: {listed(pool, found.over)}")
            if found.waiting:
                print(f"snag reference-rule: {found.corner}: {found.waiting}")
            else:
                print(f"snag reference-rule: {found.corner}: the rest passes at {found.rest.figure:.2f}%")
    added, removed, renewed = renew(pending_path, new_rows)
    for label, keys in (("added", added), ("removed", removed), ("renewed", renewed)):
        for key in keys:
            print(f"snag reference-rule: {label} {key}")
    if not (added or removed or renewed):
        print(f"snag reference-rule: {pending_path} unchanged")

    # signoff/snag.toml must name a lib exactly where the rows keep the corner
    rows = pending.read(pending_path)
    problems = []
    for corner in corners:
        out = liberty.library_corner_row(rows, corner) is not None
        dropped = liberty.corner_row(rows, corner, DEFAULT_CELLS) is not None
        if out and corner in named:
            problems.append(f"{release_config}'s corner {corner} has to drop its lib, because "
                            f"library:corner:{corner} leaves it out")
        elif not out and not dropped and corner not in named:
            problems.append(f"{release_config}'s corner {corner} must name its lib again, because no row "
                            f"leaves it out")
    if problems:
        raise SnagError("; ".join(problems))
    return decisions
