# ---------------------------------------------------------------------------
# test_age.py  aged netlists and wrappers
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from snag import age, law
from snag.config import Corner, SnagError
from snag.spice import model_include, read_table, run_ngspice

CASES = Path(__file__).parent / "cases" / "netlists"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand3b_1"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
TEN_YEARS = 10 * 365.25 * 86400.0

SHIFTS = {law.size_key(PFET, 1, 0.15): 0.0774, law.size_key(PFET, 0.42, 0.15): 0.0751,
          law.size_key(NFET, 0.65, 0.15): 0.0, law.size_key(NFET, 0.42, 0.15): 0.0}
NOTES = [("corner", "tt_10y"), ("scheme", "cdm"), ("life_s", "3.15576e+08"),
         ("A", "0.00372484"), ("n", "0.168123"), ("B", "0.0036594")]

VTH_TEXT = f"""process,temp_c,vdd_v,model,w_um,l_um,vth_v
tt,25,1.8,{NFET},0.65,0.15,0.69
tt,25,1.8,{PFET},1,0.15,0.9
ss,100,1.6,{PFET},1,0.15,0.83
"""


def fresh(cell):
    return (CASES / f"{cell}.spice").read_text()


# ---------------------------------------------------------------------------
# Aged text
# ---------------------------------------------------------------------------

def test_pmos_wrapped_nmos_unchanged():
    text = age.age_text(fresh(INV), INV, SHIFTS, NOTES)
    lines = text.splitlines()
    wrapper = f"{INV}__nbti_{PFET}_w1_l0p15"
    assert f"X1 VPWR A Y VPB {wrapper} w=1 l=0.15 dvth=0.0774" in lines
    assert "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in lines
    assert lines.index(f".subckt {wrapper} d g s b w=1 l=0.15 dvth=0") < lines.index(
        f".subckt {INV} A VGND VNB VPB VPWR Y")
    assert "vshift gi g dc {dvth}" in lines
    assert f"xdev d gi s b {PFET} w=1 l=0.15" in lines


def test_notes_on_top():
    lines = age.age_text(fresh(INV), INV, SHIFTS, NOTES).splitlines()
    assert lines[0].startswith(f"* {INV}")
    for label, value in NOTES:
        assert f"* {label}: {value}" in lines[:len(NOTES) + 1]


def test_every_pmos_of_a_cell_wrapped():
    text = age.age_text(fresh(NAND), NAND, SHIFTS, NOTES)
    small, large = (f"{NAND}__nbti_{PFET}_w0p42_l0p15", f"{NAND}__nbti_{PFET}_w1_l0p15")
    assert text.count(f" {small} w=") == 1 and text.count(f" {large} w=") == 3
    assert f"X2 a_53_93 A_N VPWR VPB {small} w=0.42 l=0.15 dvth=0.0751" in text
    assert text.count(f" {NFET} w=") == 4
    assert text.count(f".subckt {small} ") == 1 and text.count(f".subckt {large} ") == 1
    assert f"xdev d gi s b {PFET} w=0.42 l=0.15" in text


def test_wrappers_unique_per_cell():
    one = age.age_text(fresh(INV), INV, SHIFTS, NOTES)
    two = age.age_text(fresh(NAND), NAND, SHIFTS, NOTES)
    names = [line.split()[1] for text in (one, two) for line in text.splitlines()
             if line.startswith(".subckt")]
    assert len(names) == len(set(names)) == 5


def test_missing_pmos_size_names_device():
    shifts = dict(SHIFTS)
    del shifts[law.size_key(PFET, 0.42, 0.15)]
    with pytest.raises(SnagError, match=r"nand3b_1\.spice:5: no swept threshold for X2 "
                                        r"\(sky130_fd_pr__pfet_01v8_hvt, w=0.42 um, l=0.15 um\)"):
        age.age_text(fresh(NAND), NAND, shifts, NOTES, "build/nand3b_1.spice")


def test_missing_nmos_size_names_device():
    shifts = dict(SHIFTS)
    del shifts[law.size_key(NFET, 0.42, 0.15)]
    with pytest.raises(SnagError, match=r"no swept threshold for X0 \(sky130_fd_pr__nfet_01v8, w=0.42"):
        age.age_text(fresh(NAND), NAND, shifts, NOTES)


def test_unknown_cell_fails():
    with pytest.raises(SnagError, match="no .subckt sky130_fd_sc_hd__buf_1"):
        age.age_text(fresh(INV), "sky130_fd_sc_hd__buf_1", SHIFTS, NOTES)


def test_extra_parameter_refused():
    text = fresh(INV).replace("w=1 l=0.15", "w=1 l=0.15 nf=2")
    with pytest.raises(SnagError, match="carries nf"):
        age.age_text(text, INV, SHIFTS, NOTES)


def test_garbled_netlist_fails():
    text = fresh(INV).replace("w=1 l=0.15", "w=1 l=zz")
    with pytest.raises(SnagError, match="inv.spice:4:"):
        age.age_text(text, INV, SHIFTS, NOTES, "inv.spice")


# ---------------------------------------------------------------------------
# Shifts from the threshold table
# ---------------------------------------------------------------------------

def test_shifts_for(tmp_path):
    path = tmp_path / "vth.csv"
    path.write_text(VTH_TEXT)
    shifts = age.shifts_for("tt", "vdm", TEN_YEARS, path)
    assert shifts == {law.size_key(NFET, 0.65, 0.15): 0.0,
                      law.size_key(PFET, 1, 0.15): pytest.approx(0.08633 * 0.9, rel=1e-6)}
    ss = age.shifts_for("ss", "vdm", TEN_YEARS, path)
    assert ss[law.size_key(PFET, 1, 0.15)] == pytest.approx(0.3 * 0.08633 * 0.83, rel=1e-6)


def test_shifts_for_missing_process(tmp_path):
    path = tmp_path / "vth.csv"
    path.write_text(VTH_TEXT)
    with pytest.raises(SnagError, match="no threshold rows for process ff"):
        age.shifts_for("ff", "cdm", TEN_YEARS, path)


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

CORNERS = {"tt": Corner("tt", "tt", 1.8, 25.0, None, None),
           "tt_10y": Corner("tt_10y", "tt", 1.8, 25.0, "cdm", TEN_YEARS)}


def prepare(tmp_path, monkeypatch, shift_rows):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "netlists" / "fresh"
    folder.mkdir(parents=True)
    shutil.copy(CASES / f"{INV}.spice", folder)
    lines = [",".join(law.SHIFT_COLUMNS)] + shift_rows
    (tmp_path / "build" / "shift.csv").write_text("\n".join(lines) + "\n")


def test_build_writes_every_corner(tmp_path, monkeypatch):
    prepare(tmp_path, monkeypatch, [
        f"tt_10y,tt,cdm,3.15576e+08,{NFET},0.65,0.15,0.69,1,0",
        f"tt_10y,tt,cdm,3.15576e+08,{PFET},1,0.15,0.9,1,0.0776970"])
    age.build([INV], CORNERS)
    assert (tmp_path / "build/netlists/tt" / f"{INV}.spice").read_text() == fresh(INV)
    aged = (tmp_path / "build/netlists/tt_10y" / f"{INV}.spice").read_text()
    assert "dvth=0.077697 " not in aged and "dvth=0.077697\n" in aged
    assert "* corner: tt_10y" in aged and "* scheme: cdm" in aged and "* n: 0.168123" in aged


def test_build_without_corner_rows_fails(tmp_path, monkeypatch):
    prepare(tmp_path, monkeypatch, [f"ss_cdm_10y,ss,cdm,3.15576e+08,{PFET},1,0.15,0.83,1,0.07"])
    with pytest.raises(SnagError, match="no rows for corner tt_10y"):
        age.build([INV], CORNERS)


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def switching_point(netlist, folder, name):
    deck = "\n".join([
        f"* {name}  inv_1 transfer curve",
        model_include("tt"),
        ".temp 25",
        f'.include "{netlist}"',
        "vdd vpwr 0 dc 1.8",
        "va a 0 dc 0",
        f"xinv a 0 0 vpwr vpwr y {INV}",
        ".control",
        "set wr_singlescale",
        "dc va 0 1.8 0.001",
        "wrdata out.dat v(y)",
        ".endc",
        ".end", ""])
    run_ngspice(deck, folder, name)
    rows = read_table(Path(folder) / "out.dat", 2)
    assert rows[0][1] > 1.79 and rows[-1][1] < 0.01
    return next(a for a, y in rows if y < 0.9)


@pytest.mark.flow
def test_aged_inverter_simulates(tmp_path):
    # A weaker pull-up moves the switching point down. Measured 0.792 V fresh
    # and 0.760 V with a 77 mV shift, on the 1 mV grid
    aged = tmp_path / "aged.spice"
    aged.write_text(age.age_text(fresh(INV), INV, SHIFTS, NOTES))
    fresh_point = switching_point(CASES / f"{INV}.spice", tmp_path / "fresh", "fresh")
    aged_point = switching_point(aged, tmp_path / "aged", "aged")
    assert 0.02 < fresh_point - aged_point < 0.05
