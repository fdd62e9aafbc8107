# ---------------------------------------------------------------------------
# test_law.py  NBTI law constants, schemes and shift table
# ---------------------------------------------------------------------------
import math

import pytest

from snag import law
from snag.config import Corner, SnagError

TEN_YEARS = 10 * 365.25 * 86400.0
FIVE_YEARS = TEN_YEARS / 2


# ---------------------------------------------------------------------------
# Constants and laws against hand values
# ---------------------------------------------------------------------------

def test_constants_hand_values():
    assert law.N == pytest.approx(0.16812, abs=1e-5)
    assert law.A == pytest.approx(3.7248e-3, rel=1e-4)
    assert law.B == pytest.approx(3.6594e-3, rel=1e-4)


def test_static_stated_points():
    assert law.static(TEN_YEARS) == pytest.approx(0.100, rel=1e-9)
    assert law.static(FIVE_YEARS) == pytest.approx(0.089, rel=1e-9)


def test_dynamic_ten_years():
    assert law.dynamic(TEN_YEARS) == pytest.approx(0.089 * 0.97, rel=1e-9)
    assert law.dynamic(TEN_YEARS) == pytest.approx(0.08633, rel=1e-6)


def test_dynamic_second_life():
    # hand value from the rounded constants; a doubled exponent gives 0.052
    by_hand = 3.7248e-3 * 5e7 ** 0.16812 * (1 - 3.6594e-3 * math.log10(5e7))
    assert law.dynamic(1e8) == pytest.approx(by_hand, rel=2e-4)
    assert law.dynamic(1e8) == pytest.approx(0.0713, abs=5e-5)


def test_relaxation():
    assert law.relax(0.1, 10.0) == pytest.approx(0.1 * (1 - law.B))
    assert law.relax(0.1, FIVE_YEARS) == pytest.approx(0.1 * 0.97, rel=1e-9)


def test_relaxation_clamp_continuous_at_one_second():
    assert law.relax_factor(0.5) == 1.0
    assert law.relax_factor(1.0) == 1.0
    assert law.relax_factor(1.0 + 1e-6) == pytest.approx(1.0, abs=1e-8)
    assert law.relax_factor(1.0 + 1e-6) < 1.0
    below, above = law.dynamic(2.0 - 1e-9), law.dynamic(2.0 + 1e-9)
    assert below == pytest.approx(above, rel=1e-8)
    assert law.dynamic(2.0) == pytest.approx(law.static(1.0))


@pytest.mark.parametrize("value", [-1.0, math.nan, math.inf])
def test_bad_time_refused(value):
    with pytest.raises(SnagError, match="not a finite non-negative"):
        law.static(value)


@pytest.mark.parametrize("duty", [0.0, 1.0, 1.5])
def test_bad_duty_refused(duty):
    with pytest.raises(SnagError, match="duty cycle"):
        law.dynamic(TEN_YEARS, duty)


# ---------------------------------------------------------------------------
# Schemes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("scheme, process, value", [
    ("cdm", "ss", 1.0), ("cdm", "tt", 1.0), ("cdm", "ff", 1.0),
    ("vdm", "ss", 0.3), ("vdm", "tt", 1.0), ("vdm", "ff", 3.0),
])
def test_scheme_factor(scheme, process, value):
    assert law.factor(scheme, process) == pytest.approx(value, rel=1e-9)


def test_unknown_scheme_refused():
    with pytest.raises(SnagError, match="known schemes: cdm, vdm"):
        law.factor("hdm", "tt")


def test_unknown_process_refused():
    with pytest.raises(SnagError, match="known processes: ss, tt, ff"):
        law.factor("vdm", "sf")


def test_ages_pmos_only():
    assert law.ages("sky130_fd_pr__pfet_01v8_hvt")
    assert not law.ages("sky130_fd_pr__nfet_01v8")


def test_shift_scales():
    # 0.08633 * 0.9 = 0.077697 V, times 0.3 at ss and 3 at ff
    assert law.shift(0.9, "vdm", "ss", TEN_YEARS) == pytest.approx(0.0233091, rel=1e-6)
    assert law.shift(0.9, "vdm", "ff", TEN_YEARS) == pytest.approx(0.233091, rel=1e-6)
    assert law.shift(0.9, "cdm", "ss", TEN_YEARS) == pytest.approx(0.077697, rel=1e-6)
    assert law.shift(0.9, "cdm", "ff", TEN_YEARS) == pytest.approx(0.077697, rel=1e-6)


# ---------------------------------------------------------------------------
# Threshold and shift tables
# ---------------------------------------------------------------------------

VTH_TEXT = """process,temp_c,vdd_v,model,w_um,l_um,vth_v
tt,25,1.8,sky130_fd_pr__nfet_01v8,0.65,0.15,0.69
tt,25,1.8,sky130_fd_pr__pfet_01v8_hvt,1,0.15,0.9
ff,-40,1.95,sky130_fd_pr__pfet_01v8_hvt,1,0.15,0.97
"""

CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0, None, None),
    "tt_10y": Corner("tt_10y", "tt", 1.8, 25.0, "cdm", TEN_YEARS),
    "ff_vdm_10y": Corner("ff_vdm_10y", "ff", 1.95, -40.0, "vdm", TEN_YEARS),
}


def write(tmp_path, text, name="vth.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_law_rows(tmp_path):
    rows = law.law_rows(CORNERS, law.read_vth(write(tmp_path, VTH_TEXT)))
    table = {(r[0], r[2], float(r[3]), r[4]): float(r[9]) for r in rows}
    pfet, nfet = "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"
    assert table[("tt", "none", 0.0, pfet)] == 0.0
    assert table[("tt_10y", "cdm", 3.15576e8, nfet)] == 0.0
    assert table[("tt_10y", "cdm", 3.15576e8, pfet)] == pytest.approx(0.08633 * 0.9, rel=1e-6)
    assert table[("ff_vdm_10y", "vdm", 3.15576e8, pfet)] == pytest.approx(3 * 0.08633 * 0.97,
                                                                           rel=1e-6)
    # second life of the ageing bench at the fresh corner, both schemes
    assert table[("tt", "cdm", 1e8, pfet)] == pytest.approx(0.0713 * 0.9, rel=1e-3)
    assert table[("tt", "vdm", 1e8, pfet)] == pytest.approx(0.0713 * 0.9, rel=1e-3)
    assert table[("tt", "vdm", 1e8, nfet)] == 0.0
    assert len(rows) == 2 * 3 + 2 + 1


def shift_table(tmp_path, rows):
    lines = [",".join(law.SHIFT_COLUMNS)]
    for row in rows:
        shifted = float(row[9]) != 0.0
        lines.append(",".join(row + (["-0.0839", "0.0774", ""] if shifted else ["0", "", law.UNSWEPT_NOTE])))
    return law.read_shifts(write(tmp_path, "\n".join(lines) + "\n", "shift.csv"))


def test_shift_table_round_trip(tmp_path):
    rows = law.law_rows(CORNERS, law.read_vth(write(tmp_path, VTH_TEXT)))
    table = shift_table(tmp_path, rows)
    key = law.size_key("sky130_fd_pr__pfet_01v8_hvt", 1, 0.15)
    shifts = law.shifts_of(table, "tt_10y", "cdm", TEN_YEARS)
    assert shifts[key] == -0.0839 and len(shifts) == 2
    assert law.shifts_of(table, "tt", "vdm", 1e8)[key] == -0.0839
    nfet = law.size_key("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    assert law.shifts_of(table, "tt_10y", "cdm", TEN_YEARS)[nfet] == 0.0


def test_shifts_of_missing_rows_fail(tmp_path):
    table = shift_table(tmp_path, law.law_rows(CORNERS, law.read_vth(write(tmp_path, VTH_TEXT))))
    with pytest.raises(SnagError, match="no rows for corner tt_10y, scheme vdm"):
        law.shifts_of(table, "tt_10y", "vdm", TEN_YEARS)
    with pytest.raises(SnagError, match="no rows for corner tt, scheme cdm, life 1e\\+09"):
        law.shifts_of(table, "tt", "cdm", 1e9)


def test_sweep_conditions_must_match_corner(tmp_path):
    text = VTH_TEXT.replace("tt,25,1.8,sky130_fd_pr__pfet", "tt,27,1.8,sky130_fd_pr__pfet")
    with pytest.raises(SnagError, match="several conditions"):
        law.law_rows(CORNERS, law.read_vth(write(tmp_path, text)))
    text = VTH_TEXT.replace("tt,25,1.8", "tt,27,1.8")
    with pytest.raises(SnagError, match="not at corner tt"):
        law.law_rows(CORNERS, law.read_vth(write(tmp_path, text)))


def test_missing_process_fails(tmp_path):
    text = "\n".join(line for line in VTH_TEXT.splitlines() if not line.startswith("ff"))
    with pytest.raises(SnagError, match="no threshold rows for process ff"):
        law.law_rows(CORNERS, law.read_vth(write(tmp_path, text)))


@pytest.mark.parametrize("bad, where", [
    ("tt,25,1.8,sky130_fd_pr__pfet_01v8_hvt,1,0.15,abc", ":3:"),
    ("tt,25,1.8,sky130_fd_pr__pfet_01v8_hvt,1,0.15", ":3:"),
    ("tt,25,1.8,sky130_fd_pr__pfet_01v8_hvt,1,0.15,-0.9", ":3:"),
    ("tt,25,1.8,sky130_fd_pr__pfet_01v8_hvt,1,0.15,0", ":3: threshold 0.0 is not a positive"),
    ("tt,25,1.8,sky130_fd_pr__pfet_01v8_hvt,1,0.15,nan", ":3: vth_v nan is not finite"),
])
def test_garbled_vth_fails(tmp_path, bad, where):
    lines = VTH_TEXT.splitlines()
    lines[2] = bad
    with pytest.raises(SnagError, match=f"vth.csv{where}"):
        law.read_vth(write(tmp_path, "\n".join(lines)))


def test_smallest_positive_threshold_read(tmp_path):
    lines = VTH_TEXT.splitlines()
    lines[2] = "tt,25,1.8,sky130_fd_pr__pfet_01v8_hvt,1,0.15,1e-9"
    assert law.read_vth(write(tmp_path, "\n".join(lines)))[1]["vth_v"] == 1e-9


def test_missing_vth_fails(tmp_path):
    with pytest.raises(SnagError, match="missing threshold table"):
        law.read_vth(tmp_path / "vth.csv")
    with pytest.raises(SnagError, match=":1: expected columns"):
        law.read_vth(write(tmp_path, "model,vth\n"))


@pytest.mark.parametrize("last, message", [("x,", "measured_dvth_v could not convert"),
                                           ("nan,", "measured_dvth_v nan is not finite"),
                                           (",", "measured_dvth_v is empty on a shifted row"),
                                           ("0.07", "expected 13 fields, found 12"),
                                           (None, "expected 13 fields, found 11")])
def test_garbled_shift_fails(tmp_path, last, message):
    row = "tt_10y,tt,cdm,1,m,1,0.15,0.9,1,0.07,-0.08" + (f",{last}" if last is not None else "")
    text = ",".join(law.SHIFT_COLUMNS) + "\n" + row + "\n"
    with pytest.raises(SnagError, match=f"shift.csv:2: {message}"):
        law.read_shifts(write(tmp_path, text, "shift.csv"))


def unshifted_row(note=law.UNSWEPT_NOTE, measured=""):
    return f"tt_10y,tt,cdm,3.15576e+08,sky130_fd_pr__nfet_01v8,0.42,0.15,0.7012,1,0,0,{measured},{note}"


def test_unswept_row_reads_as_none(tmp_path):
    text = ",".join(law.SHIFT_COLUMNS) + "\n" + unshifted_row() + "\n"
    row, = law.read_shifts(write(tmp_path, text, "shift.csv"))
    assert row["measured_dvth_v"] is None and row["delvto_v"] == 0.0


def test_empty_measurement_needs_its_reason(tmp_path):
    text = ",".join(law.SHIFT_COLUMNS) + "\n" + unshifted_row(note="") + "\n"
    with pytest.raises(SnagError, match="shift.csv:2: measured_dvth_v is empty without the note"):
        law.read_shifts(write(tmp_path, text, "shift.csv"))


@pytest.mark.parametrize("dvth, delvto", [("1e-12", "0"), ("0", "-1e-12")])
def test_empty_measurement_on_a_barely_shifted_row_fails(tmp_path, dvth, delvto):
    row = unshifted_row().split(",")
    row[9], row[10] = dvth, delvto
    text = ",".join(law.SHIFT_COLUMNS) + "\n" + ",".join(row) + "\n"
    with pytest.raises(SnagError, match="shift.csv:2: measured_dvth_v is empty on a shifted row"):
        law.read_shifts(write(tmp_path, text, "shift.csv"))


def test_missing_tables_fail(tmp_path):
    with pytest.raises(SnagError, match="missing law table .*run snag law"):
        law.read_law(tmp_path / "law.csv")
    with pytest.raises(SnagError, match="missing shift table .*run snag age"):
        law.read_shifts(tmp_path / "shift.csv")
    with pytest.raises(SnagError, match="law.csv:1: expected columns"):
        law.read_law(write(tmp_path, ",".join(law.SHIFT_COLUMNS) + "\n", "law.csv"))
