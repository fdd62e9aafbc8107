# ---------------------------------------------------------------------------
# test_reference_rule.py  measurement libraries and the leave-out rule
# ---------------------------------------------------------------------------
import hashlib
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from snag import cli, config, liberty, measure, report
from snag.config import SnagError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reference_rule"
CHAR = ROOT / "tests" / "cases" / "char"
PREFIX = "sky130_fd_sc_hd__"
INV, NAND, MUX2I = PREFIX + "inv_1", PREFIX + "nand3b_1", PREFIX + "mux2i_1"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
SS = ("ss", "ss_cdm_10y", "ss_vdm_10y")

# Medians of the nine cells, near those of the whole library's runs
TT = {"inv_1": 11.27, "buf_1": 11.88, "nand2_1": 6.26, "nand3b_1": 7.10, "ebufn_8": 32.21,
      "mux2i_1": 7.16, "a2bb2o_4": 14.0, "fa_1": 18.04, "o311ai_2": 18.45}
SS_CELLS = {"inv_1": 17.24, "buf_1": 23.55, "nand2_1": 15.93, "nand3b_1": 22.83, "ebufn_8": 39.90,
            "mux2i_1": 20.0, "a2bb2o_4": 31.22, "fa_1": 33.79, "o311ai_2": 32.84}
FF = {"inv_1": 15.35, "buf_1": 8.25, "nand2_1": 13.40, "nand3b_1": 11.67, "ebufn_8": 25.81,
      "mux2i_1": 10.14, "a2bb2o_4": 12.0, "fa_1": 12.05, "o311ai_2": 13.40}
POOLS = {"tt": (12.97, TT), "ss": (28.40, SS_CELLS), "ff": (12.45, FF)}


# ---------------------------------------------------------------------------
# Runs of signoff as they are read
# ---------------------------------------------------------------------------

def reference_table(cells, reverse=False):
    """Three entries a cell, 1% either side of its median, so the median is the value given."""
    rows = []
    for name, median in cells.items():
        for table, error in (("cell_rise", median - 1), ("cell_fall", median), ("rise_transition", median + 1)):
            rows.append(f"{PREFIX}{name},A-Y,combinational,{table},0 0,{100 + error:.4f},100\n")
    return HEADER + "".join(reversed(rows) if reverse else rows)


def signoff_run(root, name, pools, bound=25, stated=True, status="pass", reverse=False, inputs=None):
    """build/signoff/NAME/report.json and its reference tables; pools is {corner: (figure, {cell: median})}."""
    folder = root / "build" / "signoff" / name
    (folder / "models").mkdir(parents=True, exist_ok=True)
    items, failed = [], False
    for corner, (figure, cells) in pools.items():
        passed = figure <= bound
        failed |= not passed
        limit = f" (at most {bound:g})" if stated else ""
        text = f"{figure:.5g} %{limit}, the median of {3 * len(cells)} entries"
        items.append({"name": f"{corner}/plain", "status": "pass" if passed else "fail", "text": text,
                      "gate": True})
        (folder / "models" / f"reference.{corner}.csv").write_text(reference_table(cells, reverse))
    data = {"version": "1.6c", "name": name, "verdict": "FAIL" if failed else "PARTIAL", "not_run": [],
            "figures": {f"kit_median_error_{corner}_plain_pct": figure for corner, (figure, _) in pools.items()},
            "checks": {"reference": {"status": "fail" if failed else status, "items": items}},
            "inputs": inputs or {}}
    (folder / "report.json").write_text(json.dumps(data, indent=1))
    return folder


def measurement(root, pools=None, **options):
    """The measurement libraries with their stamp, and signoff's run of them."""
    pools = POOLS if pools is None else pools
    folder = root / "build" / "lib" / "measure"
    folder.mkdir(parents=True, exist_ok=True)
    stamp, inputs = {"commit": "abc1234", "corners": {}}, {}
    for corner, (_, cells) in pools.items():
        lib = folder / f"{corner}.lib"
        lib.write_text(f"library of {corner}\n")
        key = f"build/lib/measure/{corner}.lib"
        inputs[key] = hashlib.sha256(lib.read_bytes()).hexdigest()
        stamp["corners"][corner] = {"lib": key, "sha256": inputs[key], "cells": [PREFIX + n for n in cells]}
    (folder / measure.STAMP).write_text(json.dumps(stamp))
    return signoff_run(root, "measure", pools, inputs=inputs, **options)


def release(root, pools, **options):
    return signoff_run(root, "snag", pools, **options)


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A project root with the locked corners, the case pending list and release configuration."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "snag.limits.toml", tmp_path / "signoff" / "snag.limits.toml")
    shutil.copy(CASES / "pending", tmp_path / "signoff" / "pending")
    shutil.copy(CASES / "snag.toml", tmp_path / "signoff" / "snag.toml")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def no_printed_bound():
    raise AssertionError("the bound stated in report.json was not used")


def apply(**options):
    return measure.apply(bound_source=options.pop("bound_source", no_printed_bound), **options)


def owned(root):
    return [(key, reason) for _, key, reason in liberty.read_pending(root / "signoff" / "pending")
            if reason.startswith(measure.REASON)]


def keys(root):
    return [key for key, _ in owned(root)]


def cell_keys(cell, corners=SS):
    return [f"snag:liberty:{PREFIX}{cell}/{corner}/present" for corner in corners]


def with_cells(pools, corner, figure, **medians):
    changed = dict(pools)
    changed[corner] = (figure, {**pools[corner][1], **medians})
    return changed


def rest(pools, corner, figure, left_out):
    """The pool of signoff/snag.toml at a corner, without the cells left out."""
    cells = {name: value for name, value in pools[corner][1].items() if name not in left_out}
    return {corner: (figure, cells)}


# ---------------------------------------------------------------------------
# First stage
# ---------------------------------------------------------------------------

def test_missing_pool_leaves_out_the_cells_above_the_bound(root, capsys):
    measurement(root)
    decisions = apply()
    assert [found.corner for found in decisions] == ["tt", "ss", "ff"]
    assert keys(root) == cell_keys("ebufn_8") + cell_keys("a2bb2o_4") + cell_keys("fa_1") + cell_keys("o311ai_2")
    reason = dict(owned(root))[cell_keys("fa_1")[0]]
    assert reason == ("kit median: fa_1 33.79% at ss against 25%, with the pooled median of every characterised "
                      "cell 28.40% (signoff/measure.toml at abc1234)")
    assert dict(owned(root))[cell_keys("fa_1")[2]] == reason + "; left out with its fresh corner ss"
    output = capsys.readouterr().out
    assert "ss: pooled 28.40% against 25%, misses; left out: ebufn_8 39.90%, a2bb2o_4 31.22%" in output
    assert "the rest waits for signoff run signoff/snag.toml" in output
    assert "snag reference-rule: removed library:corner:tt_10y" in output
    assert f"snag reference-rule: renewed {cell_keys('ebufn_8')[0]}" in output
    assert f"snag reference-rule: added {cell_keys('fa_1')[0]}" in output


def test_pool_that_passes_keeps_a_cell_above_the_bound(root, capsys):
    measurement(root, with_cells(POOLS, "ss", 22.95, fa_1=24.0, o311ai_2=24.0, a2bb2o_4=24.0))
    apply()
    assert keys(root) == []
    output = capsys.readouterr().out
    assert "tt: pooled 12.97% against 25%, passes and keeps every cell (ebufn_8 32.21% above the bound)" in output
    assert "ss: pooled 22.95% against 25%, passes and keeps every cell (ebufn_8 39.90% above the bound)" in output


@pytest.mark.parametrize("reverse", [False, True])
def test_cells_just_either_side_of_the_bound(root, reverse):
    pools = with_cells(POOLS, "ss", 26.0, ebufn_8=24.99, a2bb2o_4=25.0, fa_1=25.01, o311ai_2=24.99)
    measurement(root, pools, reverse=reverse)
    apply()
    assert keys(root) == cell_keys("fa_1")


@pytest.mark.parametrize("fa_1, o311ai_2, reverse", [(27.5, 31.0, False), (31.0, 27.5, True)])
def test_unequal_cells_in_both_orders(root, fa_1, o311ai_2, reverse):
    # the rows follow the default order of the cells, whichever order the table has
    pools = with_cells(POOLS, "ss", 26.0, ebufn_8=20.0, a2bb2o_4=20.0, fa_1=fa_1, o311ai_2=o311ai_2)
    measurement(root, pools, reverse=reverse)
    apply()
    assert keys(root) == cell_keys("fa_1") + cell_keys("o311ai_2")
    reasons = dict(owned(root))
    assert f"fa_1 {fa_1:.2f}% at ss" in reasons[cell_keys("fa_1")[0]]
    assert f"o311ai_2 {o311ai_2:.2f}% at ss" in reasons[cell_keys("o311ai_2")[0]]


def test_pool_just_past_the_bound_misses(root):
    measurement(root, with_cells(POOLS, "ss", 25.01, fa_1=26.0, o311ai_2=20.0, a2bb2o_4=20.0, ebufn_8=20.0))
    apply()
    assert keys(root) == cell_keys("fa_1")


def test_pool_on_the_bound_passes(root):
    measurement(root, with_cells(POOLS, "ss", 25.0, fa_1=26.0))
    apply()
    assert keys(root) == []


def test_tightened_bound_stated_by_signoff_is_used(root):
    measurement(root, with_cells(POOLS, "ss", 20.5, fa_1=20.01, o311ai_2=19.99, a2bb2o_4=10.0, ebufn_8=10.0,
                                 buf_1=10.0, nand3b_1=10.0), bound=20)
    apply()
    assert keys(root) == cell_keys("fa_1")
    assert "fa_1 20.01% at ss against 20%" in dict(owned(root))[cell_keys("fa_1")[0]]


def test_bound_from_signoff_limits_where_the_report_states_none(root):
    measurement(root, with_cells(POOLS, "ss", 26.0, ebufn_8=20.0, a2bb2o_4=20.0, o311ai_2=20.0), stated=False)
    asked = []
    apply(bound_source=lambda: asked.append(1) or 25.0)
    assert keys(root) == cell_keys("fa_1") and asked


def test_whole_corner_when_no_cell_lies_above_the_bound(root):
    measurement(root, with_cells(POOLS, "ss", 25.5, ebufn_8=24.0, a2bb2o_4=24.0, fa_1=24.0, o311ai_2=24.0))
    with pytest.raises(SnagError, match=re.escape("signoff/snag.toml's corner ss has to drop its lib")):
        apply()
    assert keys(root) == [f"library:corner:{corner}" for corner in SS]
    assert "no cell lies above the bound, so the rest is the same pool" in dict(owned(root))["library:corner:ss"]


def test_whole_corner_when_a_support_cell_lies_above_the_bound(root):
    measurement(root, with_cells(POOLS, "ss", 28.4, buf_1=25.01))
    with pytest.raises(SnagError, match="has to drop its lib"):
        apply()
    assert keys(root) == [f"library:corner:{corner}" for corner in SS]
    assert "among them the support cell buf_1" in dict(owned(root))["library:corner:ss"]


def test_corner_that_snag_toml_leaves_out_stays_out_while_its_pool_misses(root, capsys):
    shutil.copy(CASES / "snag_without_ss.toml", root / "signoff" / "snag.toml")
    measurement(root)
    apply()
    assert keys(root) == [f"library:corner:{corner}" for corner in SS]
    assert ("the rest is not judged while signoff/snag.toml names no lib at ss"
            in dict(owned(root))["library:corner:ss"])


def test_corner_back_in_needs_its_lib_in_snag_toml(root):
    shutil.copy(CASES / "snag_without_ss.toml", root / "signoff" / "snag.toml")
    measurement(root, with_cells(POOLS, "ss", 24.0))
    with pytest.raises(SnagError, match=re.escape("signoff/snag.toml's corner ss must name its lib again")):
        apply()
    assert keys(root) == []


# ---------------------------------------------------------------------------
# Second stage
# ---------------------------------------------------------------------------

LEFT_OUT = ("ebufn_8", "a2bb2o_4", "fa_1", "o311ai_2")


@pytest.mark.parametrize("figure", [24.99, 25.0])
def test_second_stage_that_passes_keeps_the_cell_rows(root, capsys, figure):
    measurement(root)
    apply()
    before = (root / "signoff" / "pending").read_bytes()
    release(root, {**rest(POOLS, "ss", figure, LEFT_OUT), "tt": POOLS["tt"], "ff": POOLS["ff"]})
    apply(second_stage=True)
    assert (root / "signoff" / "pending").read_bytes() == before
    output = capsys.readouterr().out
    assert f"ss: the rest passes at {figure:.2f}%" in output and "signoff/pending unchanged" in output


def test_second_stage_that_still_misses_leaves_the_whole_corner_out(root):
    measurement(root)
    apply()
    release(root, {**rest(POOLS, "ss", 25.01, LEFT_OUT), "tt": POOLS["tt"], "ff": POOLS["ff"]})
    with pytest.raises(SnagError, match=re.escape("signoff/snag.toml's corner ss has to drop its lib")):
        apply(second_stage=True)
    assert keys(root) == [f"library:corner:{corner}" for corner in SS]
    reason = dict(owned(root))["library:corner:ss"]
    assert reason.startswith("kit median: pooled 28.40% at ss against 25% for every characterised cell "
                             "(signoff/measure.toml at abc1234); ebufn_8 39.90%, a2bb2o_4 31.22%")
    assert reason.endswith("and the rest still misses at 25.01% in signoff/snag.toml")


def test_rest_left_out_on_other_rows_is_expected_out_of_the_pool(root):
    # a2bb2o_4 stands out of tt on a row of its own, so tt's rest is judged without it
    measurement(root, with_cells(POOLS, "tt", 25.5, ebufn_8=32.21, a2bb2o_4=14.0))
    apply()
    tt = {name: value for name, value in TT.items() if name not in ("ebufn_8", "a2bb2o_4")}
    release(root, {"tt": (24.0, tt), **rest(POOLS, "ss", 24.0, LEFT_OUT), "ff": POOLS["ff"]})
    apply(second_stage=True)
    assert cell_keys("ebufn_8", ["tt", "tt_10y"]) == keys(root)[:2]


def test_run_of_snag_toml_before_the_rows_is_not_the_rest(root, capsys):
    measurement(root)
    release(root, {"ss": (25.5, {name: value for name, value in SS_CELLS.items() if name != "fa_1"})})
    apply()
    assert "so its run predates the rows" in capsys.readouterr().out
    assert keys(root)[-3:] == cell_keys("o311ai_2")
    with pytest.raises(SnagError, match="the rest at ss cannot be judged: .*predates the rows"):
        apply(second_stage=True)


def test_second_stage_without_a_run_of_snag_toml_fails(root):
    measurement(root)
    with pytest.raises(SnagError, match="missing the reference check of signoff/snag.toml"):
        apply(second_stage=True)


def test_second_stage_without_the_corner_fails(root):
    measurement(root)
    release(root, {"tt": POOLS["tt"]})
    with pytest.raises(SnagError, match="the rest at ss cannot be judged: signoff/snag.toml has no kit median"):
        apply(second_stage=True)


# ---------------------------------------------------------------------------
# Pending rows
# ---------------------------------------------------------------------------

def test_renewal_keeps_every_other_line_as_it_is(root):
    measurement(root)
    apply()
    case = (CASES / "pending").read_text().splitlines(keepends=True)
    lines = (root / "signoff" / "pending").read_text().splitlines(keepends=True)
    foreign = [line for line in case if "kit median:" not in line]
    assert [line for line in lines if "kit median:" not in line] == foreign

    # the rule's rows stand where its first old row stood
    at = case.index(next(line for line in case if "kit median:" in line))
    assert lines[:at] == case[:at]
    assert lines[at].startswith(cell_keys("ebufn_8")[0] + "  kit median:")
    assert lines[at + len(keys(root)):] == foreign[at:]


def test_second_run_changes_nothing(root, capsys):
    measurement(root)
    apply()
    before = (root / "signoff" / "pending").read_bytes()
    capsys.readouterr()
    apply()
    assert (root / "signoff" / "pending").read_bytes() == before
    assert "snag reference-rule: signoff/pending unchanged" in capsys.readouterr().out


def measured_at(root, commit):
    stamp = root / "build" / "lib" / "measure" / measure.STAMP
    stamp.write_text(json.dumps({**json.loads(stamp.read_text()), "commit": commit}))


def test_equal_figures_keep_the_commit_that_measured_them(root, capsys):
    measurement(root)
    apply()
    before = (root / "signoff" / "pending").read_bytes()
    measurement(root)
    measured_at(root, "fed9876")
    capsys.readouterr()
    apply()
    assert (root / "signoff" / "pending").read_bytes() == before
    assert "snag reference-rule: signoff/pending unchanged" in capsys.readouterr().out
    assert all("at abc1234)" in reason for _, reason in owned(root))


def test_changed_figure_renews_its_rows_with_the_new_commit(root):
    measurement(root)
    apply()
    measurement(root, with_cells(POOLS, "ss", 28.40, ebufn_8=39.91))
    measured_at(root, "fed9876")
    apply()
    reasons = dict(owned(root))
    for key in cell_keys("ebufn_8"):
        assert "ebufn_8 39.91% at ss" in reasons[key] and "at fed9876)" in reasons[key]
    for key in cell_keys("fa_1"):
        assert "at abc1234)" in reasons[key]


def test_rows_go_at_the_end_of_a_list_without_them(root):
    path = root / "signoff" / "pending"
    path.write_text("# no rule rows\n*:spec:ring_cdm  not built")
    measurement(root)
    apply()
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# no rule rows", "*:spec:ring_cdm  not built"]
    assert [line.split()[0] for line in lines[2:]] == keys(root) and len(keys(root)) == 12


def test_row_with_the_same_key_for_another_reason_is_not_repeated(root, capsys):
    path = root / "signoff" / "pending"
    other = f"{cell_keys('fa_1')[0]}  the fa_1 path replays 11% off at ss\n"
    path.write_text(path.read_text() + other)
    measurement(root)
    apply()
    assert cell_keys("fa_1")[0] not in keys(root) and cell_keys("fa_1")[1] in keys(root)
    assert path.read_text().count(cell_keys("fa_1")[0]) == 1
    assert "for another reason, so the rule adds no row of its own" in capsys.readouterr().out


def test_rows_of_the_rule_leave_a_cell_out_of_the_whole_library_only(root):
    # a snag row takes ebufn_8 out of the whole library's ss, and the CI sample keeps it
    measurement(root)
    apply()
    rows = liberty.read_pending(root / "signoff" / "pending")
    library = config.DEFAULT_CELLS
    assert liberty.model_row(rows, PREFIX + "ebufn_8", "ss", library)[1] == cell_keys("ebufn_8")[0]
    assert liberty.model_row(rows, PREFIX + "ebufn_8", "ss_vdm_10y", library) is not None
    assert liberty.model_row(rows, PREFIX + "ebufn_8", "ss", config.CI_CELLS) is None


# ---------------------------------------------------------------------------
# Missing and garbled measurement
# ---------------------------------------------------------------------------

def garble(root, change):
    folder = root / "build" / "signoff" / "measure"
    path = folder / "report.json"
    data = json.loads(path.read_text())
    if change == "no report":
        path.unlink()
    elif change == "garbled report":
        path.write_text(path.read_text()[:200])
    elif change == "no table":
        (folder / "models" / "reference.ss.csv").unlink()
    elif change == "garbled table":
        table = folder / "models" / "reference.ss.csv"
        lines = table.read_text().splitlines(keepends=True)
        lines[2] = lines[2].replace(",100\n", ",x\n")
        table.write_text("".join(lines))
    elif change == "no figure":
        del data["figures"]["kit_median_error_ss_plain_pct"]
    elif change == "crashed check":
        data["checks"]["reference"]["status"] = "error"
    elif change == "crashed item":
        data["checks"]["reference"]["items"][1]["status"] = "error"
    elif change == "no check":
        del data["checks"]["reference"]
        data["checks"]["lock"] = {"status": "pass", "items": []}
    elif change == "no item":
        del data["checks"]["reference"]["items"][1]
    elif change == "disagreeing item":
        data["checks"]["reference"]["items"][1]["status"] = "pass"
    elif change == "other configuration":
        data["name"] = "snag"
    elif change == "other library":
        data["inputs"]["build/lib/measure/ss.lib"] = "0" * 64
    elif change == "no stamp":
        (root / "build" / "lib" / "measure" / measure.STAMP).unlink()
    elif change == "garbled stamp":
        (root / "build" / "lib" / "measure" / measure.STAMP).write_text('{"commit": "abc1234"}')
    elif change == "other cells":
        stamp = json.loads((root / "build" / "lib" / "measure" / measure.STAMP).read_text())
        stamp["corners"]["ss"]["cells"].remove(PREFIX + "fa_1")
        (root / "build" / "lib" / "measure" / measure.STAMP).write_text(json.dumps(stamp))
    if change in ("no figure", "crashed check", "crashed item", "no check", "no item", "disagreeing item",
                  "other configuration", "other library"):
        path.write_text(json.dumps(data))


@pytest.mark.parametrize("change, message", [
    ("no report",           "missing build/signoff/measure/report.json"),
    ("garbled report",      r"build/signoff/measure/report.json:\d+: garbled JSON"),
    ("no table",            "missing signoff reference table build/signoff/measure/models/reference.ss.csv"),
    ("garbled table",       r"build/signoff/measure/models/reference.ss.csv:3: cannot read own_ps"),
    ("no figure",           "figure kit_median_error_ss_plain_pct is missing"),
    ("crashed check",       "reference check has status error, so it measured nothing"),
    ("crashed item",        "reference item ss/plain has status error, so it measured nothing"),
    ("no check",            "report.json: no reference check"),
    ("no item",             "0 reference items ss/plain, expected one"),
    ("disagreeing item",    "reference item ss/plain is pass at 28.4% against a bound of 25%, which do not agree"),
    ("other configuration", "a run of configuration snag, not measure"),
    ("other library",       "did not read build/lib/measure/ss.lib as snag measure wrote it"),
    ("no stamp",            r"missing build/lib/measure/measured.json \(run python3 -m snag measure\)"),
    ("garbled stamp",       "measured.json: garbled stamp"),
    ("other cells",         "reference.ss.csv: cells .* differ from"),
])
def test_missing_or_garbled_measurement_fails(root, change, message):
    measurement(root)
    garble(root, change)
    before = (root / "signoff" / "pending").read_bytes()
    with pytest.raises(SnagError, match=message):
        apply()
    assert (root / "signoff" / "pending").read_bytes() == before


def test_garbled_run_of_snag_toml_fails(root):
    measurement(root)
    path = release(root, {"ss": POOLS["ss"]}) / "report.json"
    path.write_text('{"name": "snag",\n "verdict": ')
    with pytest.raises(SnagError, match=r"build/signoff/snag/report.json:2: garbled JSON"):
        apply()


def test_garbled_pending_list_fails(root):
    measurement(root)
    (root / "signoff" / "pending").write_text("# rows\nsnag:liberty:x/ss/present\n")
    with pytest.raises(SnagError, match=r"signoff/pending:2: row 'snag:liberty:x/ss/present' has no reason"):
        apply()


def test_command_fails_without_a_measurement(root, capsys):
    assert cli.main(["reference-rule"]) == 1
    assert "snag: error: missing build/lib/measure/measured.json" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Bound printed by signoff
# ---------------------------------------------------------------------------

def printed(text=None, error=None):
    def run(command, **_):
        if error:
            raise error
        return subprocess.CompletedProcess(command, 0, stdout=text)
    return run


def test_printed_bound_is_read():
    text = "reference_extracted_pct = 10 (or lower): median error\nreference_plain_pct = 25 (or lower): median\n"
    assert measure.printed_bound(printed(text)) == 25.0


@pytest.mark.parametrize("run", [printed("reference_extracted_pct = 10 (or lower)\n"),
                                 printed(error=FileNotFoundError("signoff")),
                                 printed(error=subprocess.CalledProcessError(2, "signoff"))])
def test_missing_printed_bound_fails(run):
    with pytest.raises(SnagError, match="signoff help limits"):
        measure.printed_bound(run)


# ---------------------------------------------------------------------------
# Measurement libraries
# ---------------------------------------------------------------------------

@pytest.fixture
def corners():
    return config.load_corners(ROOT / "signoff" / "snag.limits.toml")


def test_libraries_hold_every_characterised_cell_whatever_the_rows(tmp_path, corners, monkeypatch):
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    pending = tmp_path / "pending"
    pending.write_text(f"*:liberty:{NAND}/tt/present  kit median: left out of the written libraries\n"
                       f"library:corner:tt  kit median: corner left out\n")
    stamp = measure.write_libraries([INV, NAND], [corners["tt"], corners["tt_10y"]], CHAR, tmp_path / "lib",
                                    pending_path=pending)
    lib = tmp_path / "lib" / "tt.lib"
    assert [group.name for group in liberty.read(lib).groups_of("cell")] == [INV, NAND]
    assert stamp == json.loads((tmp_path / "lib" / measure.STAMP).read_text())
    assert stamp["commit"] == "abc1234" and list(stamp["corners"]) == ["tt"]
    assert stamp["corners"]["tt"] == {"lib": str(lib), "sha256": hashlib.sha256(lib.read_bytes()).hexdigest(),
                                      "cells": [INV, NAND]}
    assert not (tmp_path / "lib" / "tt_10y.lib").exists()


def test_cell_without_a_result_needs_a_row(tmp_path, corners, capsys):
    pending = tmp_path / "pending"
    pending.write_text("")
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "tt.lib").write_text("stale")
    (folder / measure.STAMP).write_text("stale")
    with pytest.raises(SnagError, match=re.escape(f"{MUX2I} at tt ({CHAR / 'tt' / MUX2I}.json is missing)")):
        measure.write_libraries([INV, NAND, MUX2I], [corners["tt"]], CHAR, folder, pending_path=pending)
    assert not (folder / measure.STAMP).exists()

    pending.write_text(f"snag:liberty:{MUX2I}/tt/present  not characterised in the cases\n")
    stamp = measure.write_libraries([INV, NAND, MUX2I], [corners["tt"]], CHAR, folder, pending_path=pending)
    assert stamp["corners"]["tt"]["cells"] == [INV, NAND]
    assert f"tt: mux2i_1 has no result, snag:liberty:{MUX2I}/tt/present" in capsys.readouterr().err


def test_no_fresh_corner_fails(tmp_path, corners):
    (tmp_path / "pending").write_text("")
    with pytest.raises(SnagError, match="no fresh corner to measure"):
        measure.write_libraries([INV], [corners["tt_10y"]], CHAR, tmp_path / "lib",
                                pending_path=tmp_path / "pending")


def test_measurement_configuration_holds_every_cell_at_the_fresh_corners():
    import tomllib
    data = tomllib.loads((ROOT / "signoff" / "measure.toml").read_text())
    assert data["include"] == "signoff/snag.limits.toml"
    assert data["library"]["cells"] == config.DEFAULT_CELLS
    assert {entry["name"]: entry["lib"] for entry in data["corner"]} == {
        corner: [f"build/lib/measure/{corner}.lib"] for corner in ("tt", "ss", "ff")}


# ---------------------------------------------------------------------------
# Report of every cell
# ---------------------------------------------------------------------------

def section_text(root, monkeypatch):
    monkeypatch.setattr(report, "commit", lambda: "def5678")
    return "\n".join(report.measurement_section(["tt", "ss", "ff"], "### 2.4 Every characterised cell"))


def flat(text):
    return re.sub(" +", " ", text)


def test_section_gives_every_cell_and_what_the_rule_left_out(root, monkeypatch):
    measurement(root)
    apply()
    text = flat(section_text(root, monkeypatch))
    assert text.startswith("### 2.4 Every characterised cell\n\nWritten from `build/signoff/measure/report.json`")
    assert "`snag measure` wrote at commit abc1234" in text and "signoff's bound is 25%." in text
    assert "| fa_1 | 18.04 | 33.79 | 12.05 |" in text
    assert "| pooled (signoff) | 12.97 | 28.40 | 12.45 |" in text
    assert "| tt | 12.97 | passes | ebufn_8 | none |" in text
    assert ("| ss | 28.40 | misses | ebufn_8, a2bb2o_4, fa_1, o311ai_2 | ebufn_8, a2bb2o_4, fa_1, o311ai_2 "
            "(ss, ss_cdm_10y, ss_vdm_10y) |") in text


def test_section_gives_a_whole_corner_left_out(root, monkeypatch):
    shutil.copy(CASES / "snag_without_ss.toml", root / "signoff" / "snag.toml")
    measurement(root)
    apply()
    text = flat(section_text(root, monkeypatch))
    assert "| ss | 28.40 | misses | ebufn_8, a2bb2o_4, fa_1, o311ai_2 | the whole corner (ss, ss_cdm_10y, " \
           "ss_vdm_10y) |" in text


def test_section_without_a_measurement_fails(root, monkeypatch):
    with pytest.raises(SnagError, match="missing build/lib/measure/measured.json"):
        section_text(root, monkeypatch)


def test_library_report_carries_the_section(root, monkeypatch):
    measurement(root)
    apply()
    release(root, {**rest(POOLS, "ss", 24.0, LEFT_OUT), "tt": POOLS["tt"], "ff": POOLS["ff"]})
    path = root / "reports" / "kit_median.md"
    path.parent.mkdir()
    path.write_text("# Kit median error\n\nOld intro.\n\n## 1. CI sample\n\nKept.\n\n## 2. Whole library\n\nOld.\n")
    monkeypatch.setattr(report, "commit", lambda: "def5678")
    report.reference("library", config.DEFAULT_CELLS, ["tt", "ss", "ff"])
    text = flat(path.read_text())
    assert "## 1. CI sample\n\nKept.\n" in text
    assert "### 2.2 ss\n\nsignoff reports a pooled median error of 24.00% at ss" in text
    assert "### 2.4 Every characterised cell\n" in text and "| ebufn_8 | 32.21 | 39.90 | 25.81 |" in text


def test_committed_snag_toml_names_a_lib_where_no_row_leaves_the_corner_out():
    rows = liberty.read_pending(ROOT / "signoff" / "pending")
    named = measure.named_libraries(ROOT / "signoff" / "snag.toml")
    for corner in config.DEFAULT_CORNERS:
        out = liberty.library_corner_row(rows, corner) or liberty.corner_row(rows, corner, config.DEFAULT_CELLS)
        assert (corner in named) is (out is None), corner


def test_corner_without_a_characterised_cell_fails(tmp_path, corners):
    (tmp_path / "pending").write_text("snag:liberty:*/ss/present  not characterised in the cases\n")
    with pytest.raises(SnagError, match=re.escape(f"no characterised cell to measure at ss in {CHAR}")):
        measure.write_libraries([INV, NAND], [corners["tt"], corners["ss"]], CHAR, tmp_path / "lib",
                                pending_path=tmp_path / "pending")
    assert not (tmp_path / "lib" / measure.STAMP).exists()
