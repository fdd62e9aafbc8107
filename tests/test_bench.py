# ---------------------------------------------------------------------------
# test_bench.py  ageing bench for signoff
# ---------------------------------------------------------------------------
import csv
import re
from pathlib import Path

import pytest

from snag import age, bench, law, vth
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

SHIFTS = {law.size_key(PFET, 1, 0.15): 0.0774, law.size_key(NFET, 0.65, 0.15): 0.0}


def test_instances_of_aged_netlist(tmp_path):
    path = tmp_path / f"{INV}.spice"
    path.write_text(age.age_text((CASES / f"{INV}.spice").read_text(), INV, SHIFTS, []))
    found = {item.kind: item for item in bench.instances(path)}
    assert set(found) == {"pmos", "nmos"}
    assert found["pmos"].model == f"{INV}__nbti_{PFET}_w1_l0p15" and found["pmos"].kit_model == PFET
    assert found["pmos"].dvth == pytest.approx(0.0774) and found["pmos"].w == 1.0
    assert found["nmos"].model == NFET and found["nmos"].dvth == 0.0


@pytest.mark.parametrize("old, new, message", [
    ("X0 VGND A Y VNB", "X0 VGND A Y", r":\d+: X0 has 3 nodes"),
    ("w=0.65", "w=0.6q5", r":\d+: not a SPICE number"),
    ("xdev d gi s b", "xdev d gi s b sky130_fd_pr__pfet_01v8_hvt w=1 l=1\nxdev2 d gi s b",
     r"holds 2 devices"),
    (".ends\n", "R1 a b 1k\n.ends\n", r":\d+: cannot read 'R1"),
    ("w=0.65 l=0.15", "", r"X0 has no w or l"),
])
def test_garbled_instances_fail(tmp_path, old, new, message):
    text = age.age_text((CASES / f"{INV}.spice").read_text(), INV, SHIFTS, [])
    assert old in text
    path = tmp_path / f"{INV}.spice"
    path.write_text(text.replace(old, new, 1))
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


def threshold_table(tmp_path):
    """build/vth.csv of inv_1 at tt, from its own sweep."""
    sizes = [(NFET, 0.65, 0.15), (PFET, 1.0, 0.15)]
    tests = [(vth.polarity(m), m, f"w={w:g} l={l:g}") for m, w, l in sizes]
    curves = vth.sweep(f"{model_include('tt')}\n.temp 25", tests, 1.8, tmp_path / "vth", "vth")
    path = tmp_path / "build" / "vth.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(law.VTH_COLUMNS)
        for (model, w, l), (vgs, ids) in zip(sizes, curves):
            writer.writerow(["tt", "25", "1.8", model, f"{w:g}", f"{l:g}",
                             f"{vth.threshold(vgs, ids, w, l):.7f}"])
    return path


@pytest.mark.flow
def test_ten_year_corner(tmp_path):
    # measured error -0.0008 mV
    shifts = age.shifts_for("tt", "cdm", TEN_YEARS, threshold_table(tmp_path))
    folder = tmp_path / "netlists" / "tt_10y"
    folder.mkdir(parents=True)
    cell = folder / f"{INV}.spice"
    cell.write_text(age.age_text((CASES / f"{INV}.spice").read_text(), INV, shifts, []))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{cell}"\n')
    _, printed = bench.ageing(bench.settings(environment(tmp_path, netlist=netlist)))
    found = figures(printed)
    assert len(found["pmos_dvth_error_mv"]) == 1 and len(found["nmos_dvth_mv"]) == 1
    assert abs(found["pmos_dvth_error_mv"][0]) < 0.05
    assert found["nmos_dvth_mv"] == [0.0]
    assert "pmos_dvth_1e8s_error_mv" not in found


@pytest.mark.flow
def test_fresh_corner_second_life(tmp_path, monkeypatch):
    # measured errors 0.00015 mV for both schemes
    threshold_table(tmp_path)
    folder = tmp_path / "netlists" / "tt"
    folder.mkdir(parents=True)
    cell = folder / f"{INV}.spice"
    cell.write_text((CASES / f"{INV}.spice").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{cell}"\n')
    monkeypatch.chdir(tmp_path)
    _, printed = bench.ageing(bench.settings(environment(tmp_path, corner="tt", netlist=netlist)))
    found = figures(printed)
    assert found["pmos_dvth_error_mv"] == [0.0] and found["nmos_dvth_mv"] == [0.0]
    assert len(found["pmos_dvth_1e8s_error_mv"]) == 2
    assert all(abs(value) < 0.05 for value in found["pmos_dvth_1e8s_error_mv"])


@pytest.mark.flow
def test_failed_simulation_fails(tmp_path):
    env = environment(tmp_path)
    Path(env["SIGNOFF_HEADER"]).write_text('.include "missing_models.lib"\n')
    with pytest.raises(SnagError, match="ngspice"):
        bench.ageing(bench.settings(env))
