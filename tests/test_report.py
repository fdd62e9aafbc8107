# ---------------------------------------------------------------------------
# test_report.py  kit median report from signoff's reference rows
# ---------------------------------------------------------------------------
import pytest

from snag import report
from snag.config import SnagError

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
ROWS = [
    ("sky130_fd_sc_hd__inv_1", "cell_rise", 110.0, 100.0),       # 10%
    ("sky130_fd_sc_hd__inv_1", "cell_fall", 80.0, 100.0),        # 20%
    ("sky130_fd_sc_hd__nand3b_1", "rise_transition", 130.0, 100.0),  # 30%
    ("sky130_fd_sc_hd__nand3b_1", "fall_transition", 95.0, 100.0),   # 5%
]


def table(tmp_path, rows=ROWS):
    path = tmp_path / "reference.tt.csv"
    path.write_text(HEADER + "".join(f"{cell},A-Y,combinational,{name},0 0,{own},{kit}\n"
                                     for cell, name, own, kit in rows))
    return path


def test_medians_by_cell_and_edge(tmp_path):
    path = table(tmp_path)
    rows = report.read_reference(path)
    lines = report.reference_section("tt", rows, {"kit_median_error_tt_plain_pct": 15.0}, path)
    text = "\n".join(lines)
    assert "| inv_1 | 2 | 15.00 |" in text
    assert "| nand3b_1 | 2 | 17.50 |" in text
    assert "| output rising | 2 | 20.00 |" in text
    assert "| output falling | 2 | 12.50 |" in text


def test_pooled_median_must_match_signoff(tmp_path):
    path = table(tmp_path)
    rows = report.read_reference(path)
    with pytest.raises(SnagError, match="differs from signoff"):
        report.reference_section("tt", rows, {"kit_median_error_tt_plain_pct": 15.02}, path)


def test_missing_figure_fails(tmp_path):
    path = table(tmp_path)
    with pytest.raises(SnagError, match="no kit_median_error_tt_plain_pct"):
        report.reference_section("tt", report.read_reference(path), {}, path)


def test_garbled_row_fails(tmp_path):
    path = table(tmp_path, ROWS[:1] + [("sky130_fd_sc_hd__inv_1", "cell_fall", "abc", 100.0)])
    with pytest.raises(SnagError, match="cannot read row"):
        report.reference_section("tt", report.read_reference(path),
                                 {"kit_median_error_tt_plain_pct": 15.0}, path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SnagError, match="missing signoff reference table"):
        report.read_reference(tmp_path / "reference.tt.csv")


def test_characterisation_cost_without_transient_time_fails(tmp_path, monkeypatch):
    import json
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "char" / "tt"
    folder.mkdir(parents=True)
    runs = {"model_loads": 3, "transients": 300, "core_seconds": 44.9, "model_load_seconds": 16.3}
    (folder / "sky130_fd_sc_hd__inv_1.json").write_text(json.dumps({"runs": runs}))
    with pytest.raises(SnagError, match="leave no time for 300 transients"):
        report.characterisation(["sky130_fd_sc_hd__inv_1"], ["tt"])
    runs["model_load_seconds"] = 8.0
    (folder / "sky130_fd_sc_hd__inv_1.json").write_text(json.dumps({"runs": runs}))
    report.characterisation(["sky130_fd_sc_hd__inv_1"], ["tt"])
    text = (tmp_path / "reports" / "characterisation.md").read_text()
    assert "| tt | inv_1 | 3 | 300 | 44.9 | 8.00 | 0.070 |" in text
