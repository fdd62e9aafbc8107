# ---------------------------------------------------------------------------
# test_bench.py  ageing bench for signoff
# ---------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

from snag import age, aged_model, bench, law
from snag.config import SnagError
from snag.spice import model_include

CASES = Path(__file__).parent / "cases" / "netlists"
INV = "sky130_fd_sc_hd__inv_1"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
TEN_YEARS = 10 * 365.25 * 86400.0


# ---------------------------------------------------------------------------
# Expected values
# ---------------------------------------------------------------------------

def test_hand_value_ten_years():
    assert bench.HAND_10Y == pytest.approx(0.08633, rel=1e-12)
    assert bench.hand_fraction(TEN_YEARS) == pytest.approx(0.08633, rel=1e-9)


def test_hand_value_second_life():
    assert bench.hand_fraction(1e8) == pytest.approx(0.0713, abs=5e-5)
    assert bench.hand_fraction(1e8) == pytest.approx(0.071296, rel=1e-4)


@pytest.mark.parametrize("life", [1.0, 1e4, 1e8, TEN_YEARS, 1e9])
def test_closed_form_agrees_with_law(life):
    assert bench.hand_fraction(life) == pytest.approx(law.dynamic(life), rel=1e-12)


CORNER_FACTORS = [("tt", 0.0), ("ss", 0.0), ("ff", 0.0), ("tt_10y", 1.0), ("ss_cdm_10y", 1.0),
                  ("ss_vdm_10y", 0.3), ("ff_cdm_10y", 1.0), ("ff_vdm_10y", 3.0)]


def test_corner_table():
    assert list(bench.CORNER_FACTOR) == [name for name, _ in CORNER_FACTORS]
    assert bench.SCHEME_FACTOR == {"cdm": {"ss": 1, "tt": 1, "ff": 1},
                                   "vdm": {"ss": 0.3, "tt": 1, "ff": 3}}


@pytest.mark.parametrize("corner, factor", CORNER_FACTORS)
def test_corner_factor(corner, factor):
    assert bench.corner_factor(corner) == pytest.approx(factor, rel=1e-12, abs=1e-12)


# The sweep is replaced by a measured shift of 0.08633 * 0.3 * 0.9 or 0.08633 * 3 * 0.9 V,
# worked by hand, so the error that the bench prints must be zero.
@pytest.mark.parametrize("corner, process, shift", [("ss_vdm_10y", "ss", 0.0233091),
                                                    ("ff_vdm_10y", "ff", 0.233091)])
def test_expected_shift_by_hand(tmp_path, monkeypatch, corner, process, shift):
    device = bench.Instance("pmos", PFET, PFET, "w=1 l=0.15", 1.0, 0.15, 0.0, "cell.spice:1 X0")
    monkeypatch.setattr(bench, "measure", lambda *args: [(device, 0.9, shift)])
    _, printed = bench.ageing(bench.settings(environment(tmp_path, corner, process)))
    error, = figures(printed)["pmos_dvth_error_mv"]
    assert abs(error) < 1e-6


def test_unknown_corner_refused():
    with pytest.raises(SnagError, match="unknown corner 'tt_20y'; known corners: tt, ss"):
        bench.corner_factor("tt_20y")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def environment(tmp_path, corner="tt_10y", process="tt", netlist=None):
    header = tmp_path / "header.spice"
    header.write_text(f"{model_include(process)}\n.temp 25\n.param vdd=1.8\n")
    if netlist is None:
        netlist = tmp_path / "cells.spice"
        netlist.write_text(f'* The cells of bench ageing\n.include "{CASES / (INV + ".spice")}"\n')
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist)}


def test_settings(tmp_path):
    values = bench.settings(environment(tmp_path))
    assert values["vdd"] == 1.8 and values["corner"] == "tt_10y"


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER"])
def test_missing_setting_fails(tmp_path, name):
    env = environment(tmp_path)
    del env[name]
    with pytest.raises(SnagError, match=f"{name} is not set"):
        bench.settings(env)


def test_missing_netlist_file_fails(tmp_path):
    env = environment(tmp_path, netlist=tmp_path / "none.spice")
    with pytest.raises(SnagError, match="missing SIGNOFF_NETLIST file"):
        bench.settings(env)


def test_bad_values_fail(tmp_path):
    with pytest.raises(SnagError, match="SIGNOFF_VDD is not a number"):
        bench.settings(environment(tmp_path) | {"SIGNOFF_VDD": "1v8"})
    with pytest.raises(SnagError, match="SIGNOFF_PROCESS 'sf'"):
        bench.settings(environment(tmp_path) | {"SIGNOFF_PROCESS": "sf"})


def test_netlist_folder(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* cells\n.include "{CASES / (INV + ".spice")}"\n'
                       f".include {CASES / 'sky130_fd_sc_hd__nand3b_1.spice'}\n")
    assert bench.netlist_folder(netlist) == CASES


@pytest.mark.parametrize("text, message", [
    ("* cells\n.include \"{inv}\"\nX1 a b c\n", r"cells.spice:3: expected an .include line"),
    ("* cells only\n", r"cells.spice: no .include line"),
    ("* cells\n.include \"{missing}\"\n", r"cells.spice:2: missing included netlist"),
    ("* cells\n.include \"{inv}\"\n.include \"{other}\"\n", r"includes from several folders"),
])
def test_garbled_netlist_file_fails(tmp_path, text, message):
    other = tmp_path / "other" / "cell.spice"
    other.parent.mkdir()
    other.write_text("* empty\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.format(inv=CASES / f"{INV}.spice", missing=tmp_path / "none.spice",
                                   other=other))
    with pytest.raises(SnagError, match=message):
        bench.netlist_folder(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SnagError, match="missing netlist file"):
        bench.netlist_folder(tmp_path / "cells.spice")


# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

SHIFTS = {law.size_key(PFET, 1, 0.15): -0.0839, law.size_key(NFET, 0.65, 0.15): 0.0}
AGED = PFET + "__nbti_inv_1"


def aged_inverter(tmp_path, old=None, new=None):
    model = aged_model.cell_file(INV, tmp_path / "nbti")
    model.parent.mkdir(exist_ok=True)
    model.write_text(f"* aged models\n.subckt {AGED} d g s b\n.ends\n")
    path = tmp_path / "tt_10y" / f"{INV}.spice"
    age.write_aged(CASES / f"{INV}.spice", path, INV, SHIFTS, [], model.parent)
    if old is not None:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return path


def test_instances_of_aged_netlist(tmp_path):
    found = {item.kind: item for item in bench.instances(aged_inverter(tmp_path))}
    assert set(found) == {"pmos", "nmos"}
    assert found["pmos"].model == AGED and found["pmos"].kit_model == PFET
    assert found["pmos"].delvto == pytest.approx(-0.0839) and found["pmos"].w == 1.0
    assert found["pmos"].params == "w=1 l=0.15 nbti_delvto=-0.0839"
    assert found["nmos"].model == NFET and found["nmos"].delvto == 0.0


def test_multiplier_not_swept(tmp_path):
    path = aged_inverter(tmp_path, "l=0.15 nbti", "l=0.15 m=3 nbti")
    pmos, = [item for item in bench.instances(path) if item.kind == "pmos"]
    assert pmos.params == "w=1 l=0.15 nbti_delvto=-0.0839"


@pytest.mark.parametrize("old, new, message", [
    ("X0 VGND A Y VNB", "X0 VGND A Y", r":\d+: X0 has 3 nodes"),
    ("w=0.65", "w=0.6q5", r":\d+: not a SPICE number"),
    (".ends\n", "R1 a b 1k\n.ends\n", r":\d+: cannot read 'R1"),
    ("w=0.65 l=0.15", "", r"X0 has no w or l"),
    (" nbti_delvto=-0.0839", "", r"X1 is sky130_fd_pr__pfet_01v8_hvt__nbti_inv_1 with no nbti_delvto"),
    (AGED, PFET, r"X1 is sky130_fd_pr__pfet_01v8_hvt with nbti_delvto"),
    ("../nbti/", "../none/", r":\d+: missing included file"),
])
def test_garbled_instances_fail(tmp_path, old, new, message):
    path = aged_inverter(tmp_path, old, new)
    with pytest.raises(SnagError, match=message):
        bench.instances(path)


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def figures(lines):
    out = {}
    for name, value in FIGURE.findall("\n".join(lines)):
        out.setdefault(name, []).append(float(value))
    return out


# These read the netlists and shift table that the flow built under build/,
# for whichever cell set it ran on. The rows that the bench must print are
# read from the same netlists with a pattern of this test's own: one for each
# distinct model, size and delvto, where an aged corner's PMOS model is each
# cell's own copy, and one for each PMOS size of each cell at the second life.

DEVICE = re.compile(r"^([Xx]\S*)\s+\S+\s+\S+\s+\S+\s+\S+\s+([^\s=]+)((?:\s+\w+=\S+)*)\s*$")
ROW = re.compile(r"^\* (\S+):\d+ \S+ (\S+) (.*?): \|Vth0\| \S+ V, shift .* mV(?: \((cdm|vdm), 1e8 s\))?$")


def built(corner):
    cell = (Path("build") / "netlists" / corner / f"{INV}.spice").resolve()
    assert cell.is_file()
    return cell


def size(params):
    values = dict(word.split("=", 1) for word in params.split())
    if "w" not in values or "l" not in values:
        raise SnagError(f"no w or l in '{params.strip()}'")
    return float(values["w"]), float(values["l"]), float(values.get("nbti_delvto", 0.0))


def expected_rows(folder):
    """{(kind, model, w, l, delvto)} of the corner rows and {(file, w, l)} of the PMOS sizes of each cell."""
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise SnagError(f"no netlists in {folder}")
    corner, second = set(), set()
    for path in files:
        for line in path.read_text().splitlines():
            if line[:1].lower() != "x":
                continue
            match = DEVICE.match(line)
            if not match:
                raise SnagError(f"{path}: cannot read '{line}'")
            model, params = match.group(2), match.group(3)
            kind = "pmos" if "pfet" in model else "nmos"
            corner.add((kind, model) + size(params))
            if kind == "pmos":
                second.add((path.name,) + size(params)[:2])
    return corner, second


def row_problems(lines, printed, folder):
    """Rows the bench printed against those of the netlists it ran on; empty when they agree."""
    corner, second = expected_rows(folder)
    found_corner, found_second = [], []
    for line in lines:
        match = ROW.match(line)
        if not match:
            return [f"cannot read the bench line '{line}'"]
        name, model, params, scheme = match.groups()
        kind = "pmos" if "pfet" in model else "nmos"
        if scheme:
            found_second.append((scheme, name) + size(params)[:2])
        else:
            found_corner.append((kind, model) + size(params))
    problems = []
    if sorted(found_corner) != sorted(corner):
        problems.append(f"corner rows {sorted(set(corner) ^ set(found_corner))} differ")
    counts = figures(printed)
    for name, kind in (("pmos_dvth_error_mv", "pmos"), ("nmos_dvth_mv", "nmos")):
        rows = sum(1 for row in corner if row[0] == kind)
        if len(counts.get(name, [])) != rows:
            problems.append(f"{len(counts.get(name, []))} {name} figures for {rows} rows")
    if found_second or "pmos_dvth_1e8s_error_mv" in counts:
        wanted = sorted((scheme,) + row for scheme in ("cdm", "vdm") for row in second)
        if sorted(found_second) != wanted:
            problems.append(f"second-life rows {sorted(set(wanted) ^ set(found_second))} differ")
        second_figures = counts.get("pmos_dvth_1e8s_error_mv", [])
        if len(second_figures) != len(wanted):
            problems.append(f"{len(second_figures)} second-life figures for {len(wanted)} rows")
    return problems


@pytest.fixture(scope="module")
def ten_year_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ten_year")
    netlist = folder / "cells.spice"
    netlist.write_text(f'.include "{built("tt_10y")}"\n')
    lines, printed = bench.ageing(bench.settings(environment(folder, netlist=netlist)))
    return lines, printed


@pytest.mark.flow
def test_ten_year_corner(ten_year_bench):
    # within the age step's 0.1 mV of the law, which the bench's hand value
    # matches to 1e-12
    lines, printed = ten_year_bench
    folder = built("tt_10y").parent
    assert row_problems(lines, printed, folder) == []
    found = figures(printed)
    cells = {path.stem[len("sky130_fd_sc_hd__"):] for path in folder.glob("*.spice")}
    assert aged_models(lines) == {f"{PFET}__nbti_{name}" for name in cells}
    assert all(abs(value) <= 0.1 for value in found["pmos_dvth_error_mv"])
    assert found["nmos_dvth_mv"] == [0.0] * len(found["nmos_dvth_mv"])
    assert "pmos_dvth_1e8s_error_mv" not in found


@pytest.mark.flow
@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_ten_year_corner_with_a_row_missing_fails(ten_year_bench, kind):
    lines, printed = ten_year_bench
    model = PFET if kind == "pmos" else NFET
    index = next(k for k, line in enumerate(lines) if f" {model}" in line)
    name = "pmos_dvth_error_mv" if kind == "pmos" else "nmos_dvth_mv"
    figure = next(k for k, line in enumerate(printed) if line.startswith(name))
    shorter = lines[:index] + lines[index + 1:]
    assert row_problems(shorter, printed[:figure] + printed[figure + 1:], built("tt_10y").parent) != []
    assert row_problems(shorter, printed, built("tt_10y").parent) != []


def test_expected_rows_of_a_missing_folder_fail(tmp_path):
    with pytest.raises(SnagError, match="no netlists in"):
        expected_rows(tmp_path)
    (tmp_path / f"{INV}.spice").write_text("X0 VGND A Y sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    with pytest.raises(SnagError, match="cannot read 'X0 VGND A Y"):
        expected_rows(tmp_path)
    (tmp_path / f"{INV}.spice").write_text("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65\n")
    with pytest.raises(SnagError, match="no w or l in 'w=0.65'"):
        expected_rows(tmp_path)


def aged_models(lines):
    return {word for line in lines for word in line.split() if word.startswith(f"{PFET}__nbti")}


@pytest.mark.flow
def test_fresh_corner_second_life(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{built("tt")}"\n')
    lines, printed = bench.ageing(bench.settings(environment(tmp_path, corner="tt", netlist=netlist)))
    assert row_problems(lines, printed, built("tt").parent) == []
    found = figures(printed)
    assert found["pmos_dvth_error_mv"] == [0.0] * len(found["pmos_dvth_error_mv"])
    assert found["nmos_dvth_mv"] == [0.0] * len(found["nmos_dvth_mv"])
    assert all(abs(value) <= 0.1 for value in found["pmos_dvth_1e8s_error_mv"])
    aged = (tmp_path / "aged_1e8s_vdm" / f"{INV}.spice").read_text()
    model = aged_model.cell_file(INV).resolve()
    assert f'.include "{os.path.relpath(model, tmp_path / "aged_1e8s_vdm")}"' in aged


@pytest.mark.flow
def test_failed_simulation_fails(tmp_path):
    env = environment(tmp_path)
    Path(env["SIGNOFF_HEADER"]).write_text('.include "missing_models.lib"\n')
    with pytest.raises(SnagError, match="ngspice"):
        bench.ageing(bench.settings(env))
