# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the tests
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from snag import batch, grid, liberty, pending, plan
from snag.config import CHAR, CI_CELLS, SnagError
from snag.plan import need_netlist
from snag.spice import model_include, run_ngspice

CASES = Path(__file__).parent / "cases" / "netlists"


@pytest.fixture
def tt_netlists(tmp_path, monkeypatch):
    """tt netlists of every cell in tests/cases, with run folders of the test's own."""
    folder = tmp_path / "netlists" / "tt"
    folder.mkdir(parents=True)
    for path in sorted(CASES.glob("*.spice")):
        shutil.copy(path, folder / path.name)
    monkeypatch.setattr(plan, "NETLISTS", tmp_path / "netlists")
    monkeypatch.setattr(batch, "RUNS", tmp_path / "run")
    return tmp_path


def case_netlists(patch, root, corner, cells):
    """Netlists of tests/cases for one corner under root, with plan and batch pointed there."""
    folder = root / "netlists" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        shutil.copy(CASES / f"{cell}.spice", folder / f"{cell}.spice")
    patch.setattr(plan, "NETLISTS", root / "netlists")
    patch.setattr(batch, "RUNS", root / "run")


def disable_library(tables, cell="sky130_fd_sc_hd__ebufn_8", timing_type="three_state_disable"):
    """Liberty text of one cell whose Z pin holds the given TE_B tables ({name: (index_1, index_2, rows)})."""
    lines = ['library ("case") {', '    delay_model : "table_lookup";', f'    cell ("{cell}") {{',
             '        pin ("Z") {', '            direction : "output";', '            timing () {',
             '                related_pin : "TE_B";', f'                timing_type : "{timing_type}";']
    for name, (index_1, index_2, rows) in tables.items():
        lines += [f'                {name} ("table") {{',
                  f'                    index_1 ("{", ".join(f"{v:g}" for v in index_1)}");',
                  f'                    index_2 ("{", ".join(f"{v:g}" for v in index_2)}");',
                  '                    values (' + ", \\\n                            ".join(
                      '"' + ", ".join(f"{v:g}" for v in row) + '"' for row in rows) + ");",
                  '                }']
    lines += ['            }', '        }', '    }', '}', '']
    return "\n".join(lines)


def cell_library(corner, cell, folder):
    """(path, library) that holds a cell's written tables at a corner.

    The corner's library of the CI build when it holds the cell. A cell
    left out of the corner on an exact row of signoff/pending gets a
    one-cell library in folder, which SNAG's writer makes of its
    characterised result. A cell missing without such a row fails.
    """
    path = liberty.LIB / f"{corner.name}.lib"
    library = liberty.read(path)
    if library.group("cell", cell) is not None:
        return path, library
    if liberty.model_row(pending.read(), cell, corner.name, CI_CELLS) is None:
        raise SnagError(f"{path}: no cell {cell}, and no row NAME:liberty:{cell}/{corner.name}/present")
    out = Path(folder) / f"{corner.name}_{cell}.lib"
    liberty.write_library(out, corner, [liberty.load_cell(CHAR / corner.name / f"{cell}.json", cell, corner)],
                          CHAR)
    return out, liberty.read(out)


def table_at(path, cell, related, name, slew, load):
    """A table of the one timing group from related to Y in a written library, interpolated at (slew, load)."""
    pin = liberty.read(path).group("cell", cell).group("pin", "Y")
    groups = [g for g in pin.groups_of("timing") if g.attributes.get("related_pin") == related]
    assert len(groups) == 1, f"{path}: {len(groups)} timing groups of {related} to Y"
    table = groups[0].group(name).table
    return grid.interpolate(table.index_1, table.index_2, table.values, slew, load)


def fall_deck(corner, cell, ports, levels, ramp_pin, gmin, slew, load, start_ns=0.2, tail_ns=3.0, step_ps=0.2):
    """Deck of a falling output Y from a rising linear ramp on ramp_pin, on the corner's netlist.

    ports is the .subckt port order, levels the static inputs (0 or 1). The
    ramp runs from 0 to VDD in slew / 0.6, so that slew is its 20% to 80%
    time, the library's slew thresholds. The load is a plain capacitor.
    """
    ramp = slew / 0.6
    vdd = f"{corner.vdd:g}"
    sources = [f"v{pin.lower()} {pin} 0 {vdd if level else 0}" for pin, level in levels.items()]
    sources.append(f"v{ramp_pin.lower()} {ramp_pin} 0 pwl(0 0 {start_ns}n 0 {start_ns + ramp:.6g}n {vdd})")
    return "\n".join([
        f"* {cell} {ramp_pin} to Y fall, {corner.name} netlist, gmin {gmin:g}",
        model_include(corner.process),
        f".include {need_netlist(corner, cell).resolve()}",
        f".temp {corner.temp:g}",
        f".options gmin={gmin:g}",
        f"vpwr VPWR 0 {vdd}", f"vpb  VPB  0 {vdd}", "vgnd VGND 0 0", "vnb  VNB  0 0",
        *sources,
        f"cy   Y    0 {load * 1000:.6g}f",
        f"x1 {' '.join(ports)} {cell}",
        ".control",
        "set num_threads=1",
        f"tran {step_ps}p {start_ns + ramp + tail_ns:.6g}n 0 {step_ps}p",
        f"meas tran fall_delay trig v({ramp_pin}) val={corner.vdd / 2:g} rise=1 "
        f"targ v(Y) val={corner.vdd / 2:g} fall=1",
        ".endc",
        ".end",
        ""])


def direct_fall(corner, cell, ports, levels, ramp_pin, gmin, slew, load, folder):
    """Falling delay of Y in ns from fall_deck."""
    deck = fall_deck(corner, cell, ports, levels, ramp_pin, gmin, slew, load)
    return measured(run_ngspice(deck, folder, "hand"), "fall_delay") * 1e9


def measured(log, name):
    """Value of an ngspice measure printed in a log as NAME = VALUE."""
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if words[:2] == [name, "="]:
            return float(words[2])
    raise AssertionError(f"no {name} in the log")
