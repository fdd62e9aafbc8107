# ---------------------------------------------------------------------------
# test_mapping.py  Yosys mapping and proof on the test libraries
# ---------------------------------------------------------------------------
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from snag import liberty, mapping
from snag.config import SnagError

ROOT    = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "tests" / "cases" / "liberty"
DESIGN  = ROOT / "tests" / "cases" / "designs" / "map.v"
BUF     = "sky130_fd_sc_hd__buf_1"
NAND    = "sky130_fd_sc_hd__nand2_1"


def build(tmp_path, libraries, corners=None, rows="", design=DESIGN):
    """mapping.build over tmp_path/lib, which holds {corner: test library} copies."""
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    for corner, name in libraries.items():
        shutil.copy(LIBERTY / f"{name}.lib", folder / f"{corner}.lib")
    pending = tmp_path / "pending"
    pending.write_text(rows)
    return mapping.build(corners or list(libraries), lib_folder=folder, design=design,
                         pending=pending, work=tmp_path / "map")


def cell_names(name):
    return {cell.name for cell in liberty.read(LIBERTY / f"{name}.lib").groups_of("cell")}


# ---------------------------------------------------------------------------
# Full library
# ---------------------------------------------------------------------------

def test_full_library_maps_and_proves(tmp_path, capsys):
    counts = build(tmp_path, {"tt": "full"})["tt"]
    assert counts[BUF] >= 1 and counts[NAND] >= 1
    assert set(counts) <= cell_names("full")

    folder = tmp_path / "map" / "tt"
    assert mapping.PROVEN in (folder / "map.log").read_text()
    assert (folder / "map.ys").is_file() and (folder / "mapped.v").is_file()
    assert "equivalent to map.v" in capsys.readouterr().err


def test_every_corner_is_tried_before_failing(tmp_path):
    with pytest.raises(SnagError, match="2 of 3 corners") as caught:
        build(tmp_path, {"tt": "full", "ss": "no_nand2"}, ["tt", "ss", "ff"])
    assert "ss: " in str(caught.value) and "ff: missing library" in str(caught.value)
    assert (tmp_path / "map" / "tt" / "mapped.json").is_file()


# ---------------------------------------------------------------------------
# Support cells and libraries
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, cell", [("no_nand2", NAND), ("no_buf", BUF)])
def test_missing_support_cell_fails(tmp_path, name, cell):
    with pytest.raises(SnagError, match=rf"tt\.lib: no cell {cell}"):
        build(tmp_path, {"tt": name})


def test_missing_library_fails(tmp_path):
    with pytest.raises(SnagError, match=r"tt: missing library .*tt\.lib"):
        build(tmp_path, {}, ["tt"])


@pytest.mark.parametrize("row", ["ci:liberty:tt/present", "plan:liberty:t*/present"])
def test_every_corner_left_out_fails(tmp_path, capsys, row):
    with pytest.raises(SnagError, match="no library was mapped") as caught:
        build(tmp_path, {}, ["tt"], f"{row}   no tt library in this run\n")
    assert f"tt: {row} on {tmp_path / 'pending'}:1" in str(caught.value)
    assert f"tt: left out, {row} on {tmp_path / 'pending'}:1" in capsys.readouterr().err


def test_corner_left_out_beside_a_mapped_one(tmp_path, capsys):
    results = build(tmp_path, {"tt": "full"}, ["tt", "ss"], "ci:liberty:ss/present   no ss library in this run\n")
    assert list(results) == ["tt"]
    assert f"ss: left out, ci:liberty:ss/present on {tmp_path / 'pending'}:1" in capsys.readouterr().err


@pytest.mark.parametrize("row", ["ci:liberty:ss/present", "ci:liberty:sky130_fd_sc_hd__inv_1/tt/present"])
def test_missing_library_with_other_row_fails(tmp_path, row):
    with pytest.raises(SnagError, match="tt: missing library"):
        build(tmp_path, {}, ["tt"], f"{row}   another item\n")


def test_truncated_library_fails(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    text = (LIBERTY / "full.lib").read_text()
    (folder / "tt.lib").write_text(text[:len(text) // 2])
    with pytest.raises(SnagError, match=r"tt\.lib:\d+: "):
        build(tmp_path, {}, ["tt"])


# ---------------------------------------------------------------------------
# Yosys and the proof
# ---------------------------------------------------------------------------

def test_yosys_error_fails_with_log_line(tmp_path):
    design = tmp_path / "map.v"
    design.write_text("module map (input wire a, output wire y);\n    assign y = ;\nendmodule\n")
    with pytest.raises(SnagError, match=r"map\.log:\d+: yosys reported '.*map\.v:2: ERROR: syntax error"):
        build(tmp_path, {"tt": "full"}, design=design)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SnagError, match="missing tool 'yosys'"):
        build(tmp_path, {"tt": "full"})


@pytest.mark.parametrize("text, count", [
    ("sat -verify -prove-asserts\n", 0),
    (f"{mapping.PROVEN}\n{mapping.PROVEN}\n", 2),
])
def test_proof_log_without_exactly_one_result_fails(text, count):
    with pytest.raises(SnagError, match=rf"map\.log: expected one sat result .*, found {count}"):
        mapping.proven(text, "map.log")


def test_proof_log_with_one_result():
    mapping.proven(f"Solving problem\n{mapping.PROVEN}\n", "map.log")


@pytest.fixture
def yosys_calls(tmp_path, monkeypatch):
    """Options of every subprocess.run call, with a log that yosys would have written."""
    calls = []

    def fake_run(command, **options):
        calls.append(options)
        (tmp_path / "map.log").write_text(f"{mapping.PROVEN}\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(subprocess, "run", fake_run)
    return calls


@pytest.mark.parametrize("term", [None, "dumb"])
def test_yosys_gets_short_tmpdir_and_a_terminal(tmp_path, monkeypatch, yosys_calls, term):
    monkeypatch.setenv("TMPDIR", str(tmp_path / ("long" * 40)))
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    mapping.run_yosys(tmp_path, "map.ys", "stat\n")
    assert yosys_calls[0]["env"]["TMPDIR"] == "/tmp"
    assert yosys_calls[0]["env"]["TERM"] == "xterm"
    assert "timeout" not in yosys_calls[0]


def test_yosys_keeps_a_usable_term(tmp_path, monkeypatch, yosys_calls):
    monkeypatch.setenv("TERM", "screen-256color")
    mapping.run_yosys(tmp_path, "map.ys", "stat\n")
    assert yosys_calls[0]["env"]["TERM"] == "screen-256color"


def test_planted_wrong_mapping_fails_the_proof(tmp_path):
    build(tmp_path, {"tt": "full"})
    netlist = tmp_path / "map" / "tt" / "mapped.v"
    mapping.prove(DESIGN, netlist, LIBERTY / "full.lib", tmp_path / "right")
    with pytest.raises(SnagError, match="proof did fail"):
        mapping.prove(DESIGN, netlist, LIBERTY / "wrong_nand2.lib", tmp_path / "wrong")


def test_rewritten_library_is_read_again(tmp_path):
    build(tmp_path, {"tt": "full"})
    text = (LIBERTY / "full.lib").read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__nand3b_1")')
    end = text.index('    cell ("sky130_fd_sc_hd__ebufn_8")')
    (tmp_path / "lib" / "tt.lib").write_text(text[:start] + text[end:])
    counts = mapping.build(["tt"], lib_folder=tmp_path / "lib", design=DESIGN,
                           pending=tmp_path / "pending", work=tmp_path / "map")["tt"]
    assert "sky130_fd_sc_hd__nand3b_1" not in counts


# ---------------------------------------------------------------------------
# Netlist cells
# ---------------------------------------------------------------------------

def netlist(tmp_path, types):
    cells = {f"_{number}_": {"type": kind, "connections": {}} for number, kind in enumerate(types)}
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps({"modules": {"map": {"ports": {}, "cells": cells}}}, indent=2))
    return path


def test_library_cells_are_counted(tmp_path):
    path = netlist(tmp_path, [NAND, BUF, NAND])
    assert mapping.netlist_cells(path, "map", cell_names("full"), "full.lib") == {BUF: 1, NAND: 2}


@pytest.mark.parametrize("foreign", ["sky130_fd_sc_hd__xor2_1", "$_NOT_"])
def test_foreign_cell_fails(tmp_path, foreign):
    path = netlist(tmp_path, [NAND, foreign])
    with pytest.raises(SnagError, match=rf"mapped\.json:\d+: cell {re.escape(foreign)} is not in full\.lib"):
        mapping.netlist_cells(path, "map", cell_names("full"), "full.lib")


def test_empty_netlist_fails(tmp_path):
    path = netlist(tmp_path, [])
    with pytest.raises(SnagError, match=rf"{re.escape(str(path))}: module map holds no cells"):
        mapping.netlist_cells(path, "map", cell_names("full"), "full.lib")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text('{"modules": {"map": {"cells": {\n')
    with pytest.raises(SnagError, match=r"mapped\.json:\d+: garbled JSON"):
        mapping.netlist_cells(path, "map", cell_names("full"), "full.lib")
