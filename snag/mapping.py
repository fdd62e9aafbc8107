# ---------------------------------------------------------------------------
# mapping.py  Yosys mapping of map.v onto every library
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from . import liberty
from .config import PREFIX, SnagError, replace_file, short, tool
from .deck import fragment, render
from .pending import PENDING, read as read_pending

LIB     = liberty.LIB
DESIGN  = Path("tests/cases/designs/map.v")
WORK    = Path("build/map")
SUPPORT = (PREFIX + "buf_1", PREFIX + "nand2_1")

MODULE = re.compile(r"^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)", re.MULTILINE)
ERROR  = re.compile(r"^.*\bERROR:.*$", re.MULTILINE)
PROVEN = "SAT proof finished - no model found: SUCCESS!"


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def library_cells(path):
    """Cell names of a Liberty file and the three-state ones among them."""
    library = liberty.read(path)
    cells, three_state = [], []
    for cell in library.groups_of("cell"):
        cells.append(cell.name)
        if any("three_state" in pin.attributes for pin in cell.groups_of("pin")):
            three_state.append(cell.name)
    missing = [cell for cell in SUPPORT if cell not in cells]
    if missing:
        raise SnagError(f"{path}: no cell {' or '.join(missing)}, and the mapping needs "
                        f"the support cells {' and '.join(SUPPORT)}")
    return cells, three_state


def top_module(design):
    design = Path(design)
    if not design.is_file():
        raise SnagError(f"missing design {design}")
    names = MODULE.findall(design.read_text())
    if len(names) != 1:
        raise SnagError(f"{design}: expected one module, found {len(names)}")
    return names[0]


# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------

def yosys_environment():
    # ABC hangs with a long TMPDIR or without a usable TERM, so both are set
    # here and not left to the caller's shell.
    env = dict(os.environ, TMPDIR="/tmp")
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    return env


def run_yosys(folder, name, text):
    """Write a script into folder and run it; returns the log text."""
    folder = Path(folder)
    script = folder / name
    log_path = script.with_suffix(".log")
    replace_file(script, text)
    log_path.unlink(missing_ok=True)

    command = [tool("yosys"), "-q", "-l", log_path.name, "-s", script.name]
    process = subprocess.run(command, cwd=folder, env=yosys_environment(), stdin=subprocess.DEVNULL,
                             capture_output=True, text=True)

    text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    match = ERROR.search(text)
    if match:
        line_no = text.count("\n", 0, match.start()) + 1
        raise SnagError(f"{log_path}:{line_no}: yosys reported '{match.group().strip()}'")
    if process.returncode != 0:
        detail = process.stderr.strip().splitlines()[-1:] or ["no message"]
        raise SnagError(f"{script}: yosys exited with {process.returncode} ({detail[0]})")
    if not text:
        raise SnagError(f"{script}: yosys wrote no log {log_path}")
    return text


def proven(text, log_path):
    count = text.count(PROVEN)
    if count != 1:
        raise SnagError(f"{log_path}: expected one sat result '{PROVEN}', found {count}")


def fields(design, library, netlist, top, json_path="", three_state=()):
    return dict(design=Path(design).resolve(), library=Path(library).resolve(),
                netlist=Path(netlist).resolve(), json=json_path and Path(json_path).resolve(), top=top,
                dont_use=" ".join(f"-dont_use {cell}" for cell in three_state))


def prove(design, netlist, library, folder):
    """Prove a mapped Verilog netlist equal to the design, cells read from library."""
    for what, path in (("mapped netlist", netlist), ("Liberty file", library)):
        if not Path(path).is_file():
            raise SnagError(f"missing {what} {path}")
    values = fields(design, library, netlist, top_module(design))
    text = run_yosys(folder, "prove.ys", render("map_prove.ys", **values))
    proven(text, Path(folder) / "prove.log")


# ---------------------------------------------------------------------------
# Mapped netlist
# ---------------------------------------------------------------------------

def netlist_cells(path, top, cells, library):
    """Cell counts of the top module of a Yosys JSON netlist; a cell not in cells fails."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing mapped netlist {path}")
    data = liberty.load_json(path)
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise SnagError(f"{path}: no module {top}")
    others = sorted(set(modules) - {top})
    if others:
        raise SnagError(f"{path}: modules besides {top}: {', '.join(others)}")
    instances = modules[top].get("cells") if isinstance(modules[top], dict) else None
    if not isinstance(instances, dict):
        raise SnagError(f"{path}: module {top} has no cells object")
    if not instances:
        raise SnagError(f"{path}: module {top} holds no cells, so nothing was mapped")

    counts = Counter()
    for name, instance in instances.items():
        kind = instance.get("type") if isinstance(instance, dict) else None
        if not isinstance(kind, str):
            raise SnagError(f"{path}: cell {name} has no type")
        counts[kind] += 1

    text = path.read_text()
    for kind in sorted(counts):
        if kind not in cells:
            line_no = text.count("\n", 0, max(text.find(f'"type": "{kind}"'), 0)) + 1
            raise SnagError(f"{path}:{line_no}: cell {kind} is not in {library}")
    return dict(sorted(counts.items()))


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def map_corner(library, design, top, folder):
    """Map the design onto one library and prove it; returns {cell: count}."""
    cells, three_state = library_cells(library)
    folder = Path(folder)
    json_path, netlist = folder / "mapped.json", folder / "mapped.v"

    # A netlist of an earlier run would otherwise be read for this one
    for stale in (json_path, netlist):
        stale.unlink(missing_ok=True)

    values = fields(design, library, netlist, top, json_path, three_state)
    text = run_yosys(folder, "map.ys",
                     render("map.ys", **values) + "\n" + fragment("map_prove.ys", **values) + "\n")
    proven(text, folder / "map.log")
    return netlist_cells(json_path, top, cells, library)


def build(corners, lib_folder=LIB, design=DESIGN, pending=PENDING, work=WORK):
    """Map the design onto LIB/CORNER.lib for every corner; returns {corner: {cell: count}}."""
    if not corners:
        raise SnagError("no corners to map")
    tool("yosys")
    rows = read_pending(pending)
    top = top_module(design)

    results, failed, left_out = {}, [], []
    for corner in corners:
        library = Path(lib_folder) / f"{corner}.lib"
        if not library.is_file():
            row = liberty.corner_row(rows, corner)
            if row is None:
                failed.append(f"{corner}: missing library {library} and no row "
                              f"NAME:liberty:{corner}/present on {pending}")
                print(f"snag map: {corner}: missing library {library}", file=sys.stderr)
                continue
            line_no, key, reason = row
            left_out.append(f"{corner}: {key} on {pending}:{line_no}")
            print(f"snag map: {corner}: left out, {key} on {pending}:{line_no}: {reason}", file=sys.stderr)
            continue

        try:
            counts = map_corner(library, design, top, Path(work) / corner)
        except SnagError as err:
            failed.append(f"{corner}: {err}")
            print(f"snag map: {corner}: failed", file=sys.stderr)
            continue
        results[corner] = counts
        used = ", ".join(f"{count} {short(cell)}" for cell, count in counts.items())
        print(f"snag map: {corner}: {sum(counts.values())} cells ({used}), equivalent to {Path(design).name}",
              file=sys.stderr)

    if failed:
        raise SnagError(f"mapping failed at {len(failed)} of {len(corners)} corners:\n" + "\n".join(failed))
    if not results:
        raise SnagError("no library was mapped, every corner is left out on the pending list:\n"
                        + "\n".join(left_out))
    return results
