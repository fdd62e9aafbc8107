# ---------------------------------------------------------------------------
# test_batch.py  batch results, reuse and retries
# ---------------------------------------------------------------------------
import io

import pytest

from snag import batch as bt
from snag import deck, logic, plan
from snag.config import SnagError, load_corners
from snag.spice import Run

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand3b_1"
TT = load_corners()["tt"]


def inverter_plan():
    return plan.CellPlan(INV, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"], {"Y": "!A"},
                         logic.cell_arcs({"Y": "!A"}, ["A"]))


def nand_plan():
    return plan.CellPlan(NAND, ["A_N", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A_N", "B", "C"],
                         ["Y"], {"Y": "!(!A_N&B&C)"}, logic.cell_arcs({"Y": "!(!A_N&B&C)"}, ["A_N", "B", "C"]))


def one_point_batch(cell_plan, corner, slew=0.01, load=0.0005):
    point = plan.Point("A", "Y", (), slew, load, "grid")
    return bt.Batch(cell_plan, corner, "test", [point], {"A>Y": deck.Estimate()})


# ---------------------------------------------------------------------------
# Echo files
# ---------------------------------------------------------------------------

def test_rows_in_order(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("1 2.0 3.0\n\n0 4.0 5.0\n")
    assert bt.numbered_rows(path, 2, 2) == [(3, [4.0, 5.0]), (1, [2.0, 3.0])]


def test_missing_output_fails(tmp_path):
    with pytest.raises(SnagError, match="missing ngspice output"):
        bt.numbered_rows(tmp_path / "points.txt", 2, 1)


@pytest.mark.parametrize("text, message", [
    ("0 1.0 2.0\n1 1.0 oops\n", r"points.txt:2: .*oops"),
    ("0 1.0 2.0\n1 1.0\n", r"points.txt:2: expected 3 columns"),
    ("0 1.0 2.0\n0 1.0 2.0\n", r"points.txt:2: row 0 repeats"),
    ("0 1.0 2.0\n\n7 1.0 2.0\n", r"points.txt:3: row index 7"),
    ("0 1.0 2.0\n1.5 1.0 2.0\n", r"points.txt:2: row index 1.5"),
    ("0 1.0 2.0\n1 nan 2.0\n", r"points.txt:2: value that is not finite"),
    ("0 1.0 inf\n1 1.0 2.0\n", r"points.txt:1: value that is not finite"),
])
def test_garbled_output_names_file_and_line(tmp_path, text, message):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(SnagError, match=message):
        bt.numbered_rows(path, 2, 2)


def test_short_output_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("0 1.0 2.0\n")
    with pytest.raises(SnagError, match="no result for step 1"):
        bt.numbered_rows(path, 2, 3)


def test_model_load_time():
    assert bt.load_seconds("x\nNetlist loading time= 8.06064\n", "run.log") == pytest.approx(8.06064)
    with pytest.raises(SnagError, match="run.log: no 'Netlist loading time'"):
        bt.load_seconds("Total elapsed time (seconds) = 8.2\n", "run.log")


PEAK_LOG = ("Total DRAM available = 24103.859 MB.\n"
            "DRAM currently available = 22595.383 MB.\n"
            "Maximum ngspice program size =   42.512 MB.\n"
            "Current ngspice program size =   30.004 MB.\n")


def test_peak_memory():
    assert bt.peak_memory(PEAK_LOG, "run.log") == pytest.approx(42.512)
    assert bt.peak_memory("Maximum ngspice program size = 1024 MB\n", "run.log") == 1024.0


@pytest.mark.parametrize("text, message", [
    ("", r"run.log: no 'Maximum ngspice program size' line"),
    (PEAK_LOG.replace("Maximum", "Largest"), r"run.log: no 'Maximum ngspice program size' line"),
    (PEAK_LOG.replace("42.512", "42.5.12"), r"run.log:3: unreadable peak memory '42.5.12 MB.'"),
    (PEAK_LOG.replace("42.512 MB", "42.512 kB"), r"run.log:3: unreadable peak memory '42.512 kB.'"),
    (PEAK_LOG.replace("42.512 MB", "nan MB"), r"run.log:3: unreadable peak memory 'nan MB.'"),
    (PEAK_LOG.replace("42.512 MB", "0.000 MB"), r"run.log:3: unreadable peak memory '0.000 MB.'"),
    (PEAK_LOG.replace("42.512 MB.", ""), r"run.log:3: unreadable peak memory ''"),
    (PEAK_LOG + PEAK_LOG, r"run.log:7: a second 'Maximum ngspice program size' line"),
])
def test_garbled_peak_memory_fails(text, message):
    with pytest.raises(SnagError, match=message):
        bt.peak_memory(text, "run.log")


# ---------------------------------------------------------------------------
# Point results
# ---------------------------------------------------------------------------

POINT = "0 1e-11 5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 {level_1} {level_2}\n"


@pytest.mark.parametrize("level_1, level_2, settled", [
    (0.035, 1.765, True),      # within 2% of the rails
    (0.037, 1.765, False),     # output not yet low at the second edge
    (0.035, 1.763, False),     # output not yet high at the end
])
def test_unsettled_edge_is_a_window_error(tmp_path, level_1, level_2, settled):
    batch = one_point_batch(inverter_plan(), TT)
    (tmp_path / "points.txt").write_text(POINT.format(level_1=level_1, level_2=level_2))
    if settled:
        values = bt.point_results(batch, tmp_path)
        point = values[batch.points[0].key]
        assert point["delay_1"] == pytest.approx(0.010)
        assert point["delay_2"] == pytest.approx(0.017)
        assert point["slew_2"] == pytest.approx(0.011)
        assert point["energy_1"] == pytest.approx(-1.8 * 1e-15 / 1e-12)
        assert point["energy_2"] == pytest.approx(1.8 * 3e-15 / 1e-12)
    else:
        with pytest.raises(bt.WindowError, match=r"points.txt:1: .* ends its window"):
            bt.point_results(batch, tmp_path)


@pytest.mark.parametrize("row, message", [
    ("0 1e-11 -5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 0 1.8\n", r"points.txt:1: .*slew_1 -5e-12 s, not positive"),
    ("0 1e-11 5e-12 1.7e-11 0 1e-15 -3e-15 0 1.8\n", r"points.txt:1: .*slew_2 0 s, not positive"),
    ("0 1e-11 nan 1.7e-11 1.1e-11 1e-15 -3e-15 0 1.8\n", r"points.txt:1: value that is not finite"),
    ("0 1e-11 5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 nan 1.8\n", r"points.txt:1: value that is not finite"),
    ("0 1e-11 5e-12 1.7e-11 1.1e-11 nan -3e-15 0 1.8\n", r"points.txt:1: value that is not finite"),
    ("0 1e-6 5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 0 1.8\n", r"points.txt:1: .*delay_1 1e-06 s, longer than its window"),
    ("0 1e-11 5e-12 -1e-6 1.1e-11 1e-15 -3e-15 0 1.8\n", r"points.txt:1: .*delay_2 -1e-06 s, longer than its window"),
])
def test_impossible_point_fails(tmp_path, row, message):
    batch = one_point_batch(inverter_plan(), TT)
    (tmp_path / "points.txt").write_text(row)
    with pytest.raises(SnagError, match=message):
        bt.point_results(batch, tmp_path)


def test_delay_just_inside_its_window(tmp_path):
    batch = one_point_batch(inverter_plan(), TT)
    ramp, tail, _ = deck.timing(batch.estimates["A>Y"], 0.01, 0.0005)
    window_s = (ramp + tail) * 1e-9
    (tmp_path / "points.txt").write_text(f"0 {window_s * 0.999:.9g} 5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 0 1.8\n")
    assert bt.point_results(batch, tmp_path)[batch.points[0].key]["delay_1"] == pytest.approx(
        (ramp + tail) * 0.999, rel=1e-6)
    (tmp_path / "points.txt").write_text(f"0 {window_s * 1.001:.9g} 5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 0 1.8\n")
    with pytest.raises(SnagError, match="longer than its window"):
        bt.point_results(batch, tmp_path)


# ---------------------------------------------------------------------------
# Three-state results
# ---------------------------------------------------------------------------

EBUFN = "sky130_fd_sc_hd__ebufn_8"


def buffer_batch(slews=(0.01,), loads=(0.0005, 0.01)):
    functions, three_state = {"Z": "A"}, {"Z": "TE_B"}
    cell_plan = plan.CellPlan(EBUFN, ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], ["A", "TE_B"], ["Z"],
                              functions, logic.cell_arcs(functions, ["A", "TE_B"], three_state), three_state)
    points = [plan.Point("TE_B", "Z", (("A", level),), slew, load, "grid")
              for level in (0, 1) for slew in slews for load in loads]
    estimates = {"A>Z": deck.Estimate(), "TE_B>Z": deck.Estimate()}
    return bt.Batch(cell_plan, TT, "test", points, estimates)


def enable_rows(count):
    # Z starts at the other rail and ends at its driven one: A low ends at 0 V, A high at 1.8 V
    return "".join(f"{k} 9e-11 4e-11 {0.0 if k < count // 2 else 1.8}\n" for k in range(count))


DISABLE = "0 -7.0e-4 -7.0e-4 6.9e-11 1.8\n1 2.9e-4 2.9e-4 5.5e-11 0.0\n"


def test_disable_step_serves_every_load_of_its_slew(tmp_path):
    batch = buffer_batch()
    assert deck.disable_keys(batch.points) == [("TE_B", "Z", (("A", 0),), 0.01), ("TE_B", "Z", (("A", 1),), 0.01)]
    (tmp_path / "three_state.txt").write_text(enable_rows(4))
    (tmp_path / "disable.txt").write_text(DISABLE)
    values = bt.point_results(batch, tmp_path)
    delays = [values[point.key]["delay_2"] for point in batch.points]
    assert delays == pytest.approx([0.069, 0.069, 0.055, 0.055])
    assert [values[point.key]["delay_1"] for point in batch.points] == pytest.approx([0.09] * 4)


@pytest.mark.parametrize("row, message", [
    ("0 7.0e-4 7.0e-4 6.9e-11 1.8", "enabled current 0.0007 A does not flow into the output"),
    ("0 0 0 6.9e-11 1.8", "enabled current 0 A does not flow into the output"),
    ("0 -7.0e-4 -6.92e-4 6.9e-11 1.8", "had not settled"),
    ("0 -7.0e-4 -7.0e-4 6.9e-6 1.8", "longer than its window"),
    ("0 -7.0e-4 -7.0e-4 nan 1.8", "value that is not finite"),
    ("0 -7.0e-4 -7.0e-4 6.9e-11", "expected 5 columns, found 4"),
])
def test_impossible_disable_fails(tmp_path, row, message):
    (tmp_path / "three_state.txt").write_text(enable_rows(4))
    (tmp_path / "disable.txt").write_text(row + "\n" + DISABLE.splitlines()[1] + "\n")
    with pytest.raises(SnagError, match=message):
        bt.point_results(buffer_batch(), tmp_path)


def test_driven_high_output_must_source_current(tmp_path):
    (tmp_path / "three_state.txt").write_text(enable_rows(4))
    (tmp_path / "disable.txt").write_text(DISABLE.splitlines()[0] + "\n1 -2.9e-4 -2.9e-4 5.5e-11 0.0\n")
    with pytest.raises(SnagError, match="does not flow out of the output"):
        bt.point_results(buffer_batch(), tmp_path)


@pytest.mark.parametrize("settled, passes", [(-7.0e-4 * 1.0099, True), (-7.0e-4 * 1.0101, False),
                                            (-7.0e-4 * 0.9899, False)])
def test_settling_just_past_its_limit(tmp_path, settled, passes):
    (tmp_path / "three_state.txt").write_text(enable_rows(4))
    (tmp_path / "disable.txt").write_text(f"0 -7.0e-4 {settled:.9g} 6.9e-11 1.8\n" + DISABLE.splitlines()[1] + "\n")
    if passes:
        bt.point_results(buffer_batch(), tmp_path)
    else:
        with pytest.raises(SnagError, match="had not settled"):
            bt.point_results(buffer_batch(), tmp_path)


@pytest.mark.parametrize("level, settled", [(1.8 * 0.981, True), (1.8 * 0.979, False)])
def test_disabled_output_must_reach_the_pull_rail(tmp_path, level, settled):
    (tmp_path / "three_state.txt").write_text(enable_rows(4))
    (tmp_path / "disable.txt").write_text(f"0 -7.0e-4 -7.0e-4 6.9e-11 {level:.6g}\n" + DISABLE.splitlines()[1] + "\n")
    if settled:
        bt.point_results(buffer_batch(), tmp_path)
    else:
        with pytest.raises(bt.WindowError, match="disable.txt:1: .* ends its window"):
            bt.point_results(buffer_batch(), tmp_path)


def test_missing_disable_output_fails(tmp_path):
    (tmp_path / "three_state.txt").write_text(enable_rows(4))
    with pytest.raises(SnagError, match="missing ngspice output .*disable.txt"):
        bt.point_results(buffer_batch(), tmp_path)


def test_disable_deck_step(tmp_path):
    batch = buffer_batch(slews=(0.1,), loads=(0.0005,))
    high = deck.disable_steps(batch, batch.points, 1.0)[1]
    assert "alterparam rp_Z=1000" in high and "alterparam vp_Z=0" in high
    assert "alterparam cl_Z=5e-15" in high
    assert "alterparam snag_start=6e-10" in high and high.rstrip().splitlines()[-2] == "alterparam snag_start=1e-11"
    assert "let snag_cut = current * 0.05" in high
    assert "trig v(TE_B) val=0.9 rise=1 td=6e-10 targ i(vprobe_Z) val=$&snag_cut fall=1" in high
    low = deck.disable_steps(batch, batch.points, 1.0)[0]
    assert "alterparam vp_Z=1.8" in low and "val=$&snag_cut rise=1" in low


# ---------------------------------------------------------------------------
# Capacitance and leakage results
# ---------------------------------------------------------------------------

def capacitance_batch():
    return bt.Batch(nand_plan(), TT, "test", [], {}, capacitance=True)


def test_capacitance_per_pin(tmp_path):
    # 1.8 V swing: -3.6e-15 C in on the rise is 2 fF, 5.4e-15 C out on the fall is 3 fF
    (tmp_path / "capacitance.txt").write_text("0 -3.6e-15 5.4e-15\n1 -1.8e-15 1.8e-15\n2 -7.2e-15 3.6e-15\n")
    values = bt.capacitance_results(capacitance_batch(), tmp_path)
    assert list(values) == ["A_N", "B", "C"]
    assert values["A_N"]["rise_capacitance"] == pytest.approx(0.002)
    assert values["A_N"]["fall_capacitance"] == pytest.approx(0.003)
    assert values["C"] == pytest.approx({"rise_capacitance": 0.004, "fall_capacitance": 0.002})


@pytest.mark.parametrize("rows, message", [
    ("0 -3.6e-15 5.4e-15\n1 1e-21 1.8e-15\n2 -7.2e-15 3.6e-15\n", r"capacitance.txt:2: pin B rise_capacitance"),
    ("0 -3.6e-15 5.4e-15\n1 -1.8e-15 -1e-21\n2 -7.2e-15 3.6e-15\n", r"capacitance.txt:2: pin B fall_capacitance"),
    ("0 -3.6e-15 5.4e-15\n1 -1.8e-15 0\n2 -7.2e-15 3.6e-15\n", r"capacitance.txt:2: pin B fall_capacitance 0 pF"),
    ("0 -3.6e-15 5.4e-15\n1 -1.8e-15 nan\n2 -7.2e-15 3.6e-15\n", r"capacitance.txt:2: value that is not finite"),
    ("0 -3.6e-15 5.4e-15\n2 -7.2e-15 3.6e-15\n", r"capacitance.txt: no result for step 1"),
])
def test_capacitance_just_past_positive_fails(tmp_path, rows, message):
    (tmp_path / "capacitance.txt").write_text(rows)
    with pytest.raises(SnagError, match=message):
        bt.capacitance_results(capacitance_batch(), tmp_path)


def test_capacitance_just_inside_positive(tmp_path):
    (tmp_path / "capacitance.txt").write_text("0 -3.6e-15 5.4e-15\n1 -1e-21 1e-21\n2 -7.2e-15 3.6e-15\n")
    values = bt.capacitance_results(capacitance_batch(), tmp_path)
    assert values["B"]["rise_capacitance"] > 0 and values["B"]["fall_capacitance"] > 0


def leakage_batch():
    return bt.Batch(inverter_plan(), TT, "test", [], {}, leakage=True)


def test_leakage_per_state(tmp_path):
    (tmp_path / "leakage.txt").write_text("1 1.18e-11\n0 2.7e-12\n")
    values = bt.leakage_results(leakage_batch(), tmp_path)
    assert values == [{"state": {"A": 0}, "power": pytest.approx(0.0027)},
                      {"state": {"A": 1}, "power": pytest.approx(0.0118)}]


@pytest.mark.parametrize("text, message", [
    ("0 2.7e-12\n1 1.1.8e-11\n", r"leakage.txt:2: "),
    ("0 2.7e-12 1\n1 1.18e-11\n", r"leakage.txt:1: expected 2 columns"),
    ("0 2.7e-12\n", r"leakage.txt: no result for step 1"),
    ("0 2.7e-12\n1 nan\n", r"leakage.txt:2: value that is not finite"),
    ("0 2.7e-12\n1 -1e-20\n", r"leakage.txt:2: leakage power -1e-20 W is not positive"),
    ("0 0\n1 1.18e-11\n", r"leakage.txt:1: leakage power 0 W is not positive"),
    ("", r"leakage.txt: no data"),
])
def test_garbled_leakage_fails(tmp_path, text, message):
    (tmp_path / "leakage.txt").write_text(text)
    with pytest.raises(SnagError, match=message):
        bt.leakage_results(leakage_batch(), tmp_path)


def test_missing_leakage_fails(tmp_path):
    with pytest.raises(SnagError, match="missing ngspice output .*leakage.txt"):
        bt.leakage_results(leakage_batch(), tmp_path)


# ---------------------------------------------------------------------------
# Reuse and retries
# ---------------------------------------------------------------------------

class FakeNgspice:
    """Writes the echo files that a batch expects, with unsettled edges on request."""

    def __init__(self, unsettled=0, log=None):
        self.calls = 0
        self.unsettled = unsettled
        self.log = log

    def __call__(self, folder, texts):
        self.calls += 1
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (folder / name).write_text(text)
        count = texts["run.sp"].count("* point ")
        level = 0.5 if self.calls <= self.unsettled else 0.0
        (folder / "points.txt").write_text("".join(
            f"{k} 1e-11 5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 {level} 1.8\n" for k in range(count)))
        log = self.log if self.log is not None else "Netlist loading time= 7.0\n" + PEAK_LOG
        (folder / "run.log").write_text(log)
        return Run(log, 9.5)


def test_finished_batch_is_not_run_again(tt_netlists, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(bt, "run_deck", fake)
    cell_plan = inverter_plan()
    batch = one_point_batch(cell_plan, TT)
    first = bt.execute(batch)
    assert first["reused"] is False and fake.calls == 1
    assert first["runs"]["core_seconds"] == 9.5 and first["runs"]["model_load_seconds"] == 7.0
    assert first["runs"]["peak_memory_mb"] == 42.5
    assert (batch.folder / "result.json").is_file()
    assert not (batch.folder / "result.json.tmp").exists()
    again = bt.execute(one_point_batch(cell_plan, TT))
    assert again["reused"] is True and fake.calls == 1
    assert again["points"] == first["points"]

    # a comment is no input of ngspice's, a device line is
    netlist = plan.netlist_path(TT, INV)
    netlist.write_text(netlist.read_text() + "* edited\n")
    assert bt.execute(one_point_batch(cell_plan, TT))["reused"] is True
    assert fake.calls == 1
    netlist.write_text(netlist.read_text().replace("w=0.65", "w=0.66"))
    assert bt.execute(one_point_batch(cell_plan, TT))["reused"] is False
    assert fake.calls == 2


def test_window_retry_is_logged(tt_netlists, monkeypatch):
    fake = FakeNgspice(unsettled=1)
    monkeypatch.setattr(bt, "run_deck", fake)
    batch = one_point_batch(inverter_plan(), TT)
    result = bt.execute(batch)
    assert fake.calls == 2
    assert result["runs"]["retries"] == 1
    assert "ends its window" in (batch.folder / "retry.log").read_text()


def test_second_failure_fails_the_batch(tt_netlists, monkeypatch):
    monkeypatch.setattr(bt, "run_deck", FakeNgspice(unsettled=2))
    batch = one_point_batch(inverter_plan(), TT)
    with pytest.raises(SnagError, match=r"retry with windows x3: .*points.txt"):
        bt.execute(batch)
    assert not (batch.folder / "result.json").exists()


def test_stale_echo_file_is_not_read(tt_netlists, monkeypatch):
    # a run that writes nothing must not pick up the points of an earlier run
    def silent(folder, texts):
        for name, text in texts.items():
            (folder / name).write_text(text)
        return Run("Netlist loading time= 7.0\n" + PEAK_LOG, 1.0)

    batch = one_point_batch(inverter_plan(), TT)
    batch.folder.mkdir(parents=True)
    (batch.folder / "points.txt").write_text("0 1e-11 5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 0 1.8\n")
    monkeypatch.setattr(bt, "run_deck", silent)
    with pytest.raises(SnagError, match="missing ngspice output"):
        bt.execute(batch)


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------

AGED = load_corners()["tt_10y"]
DELVTO = "-0.0839326028"
MODEL_COPY = """* Generated by python3 -m snag age at commit 4f48859 from models_fet.spice.
* Used by the aged netlists of sky130_fd_sc_hd__inv_1.
.subckt sky130_fd_pr__pfet_01v8_hvt__nbti_inv_1 d g s b l=1 w=1 nbti_delvto=0
* + mulu0 = 0
+ mult=1
msky130_fd_pr__pfet_01v8_hvt d g s b phighvt_model l={l} w={w}
+ delvto={0.01+nbti_delvto}
.ends
"""
AGED_NETLIST = f"""* sky130_fd_sc_hd__inv_1 aged by python3 -m snag age
* corner: tt_10y
.include "../nbti/sky130_fd_sc_hd__inv_1.spice"
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt__nbti_inv_1 w=1 l=0.15 nbti_delvto={DELVTO}
.ends
"""


@pytest.fixture
def aged_netlists(tmp_path, monkeypatch):
    """An aged inv_1 netlist at tt_10y with its model copy, as snag age lays them out."""
    (tmp_path / "netlists" / "tt_10y").mkdir(parents=True)
    (tmp_path / "netlists" / "nbti").mkdir()
    (tmp_path / "netlists" / "nbti" / f"{INV}.spice").write_text(MODEL_COPY)
    (tmp_path / "netlists" / "tt_10y" / f"{INV}.spice").write_text(AGED_NETLIST)
    monkeypatch.setattr(plan, "NETLISTS", tmp_path / "netlists")
    monkeypatch.setattr(bt, "RUNS", tmp_path / "run")
    return tmp_path / "netlists"


def aged_key():
    return deck.batch_hash(one_point_batch(inverter_plan(), AGED))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("name, old, new", [
    ("nbti", "at commit 4f48859", "at commit 0c87ba6"),
    ("nbti", "* + mulu0 = 0", "* + mulu0 = 1"),
    ("tt_10y", "aged by python3 -m snag age", "aged by snag age on another day"),
    ("tt_10y", ".ends", ".ends\n* trailing note\n\n"),
])
def test_comment_keeps_the_key(aged_netlists, name, old, new):
    before = aged_key()
    edit(aged_netlists / name / f"{INV}.spice", old, new)
    assert aged_key() == before


@pytest.mark.parametrize("name, old, new", [
    ("tt_10y", DELVTO, "-0.0839326029"),
    ("tt_10y", "w=0.65 l=0.15", "w=0.65 l=0.16"),
    ("nbti", "delvto={0.01+nbti_delvto}", "delvto={0.02+nbti_delvto}"),
    ("nbti", "+ mult=1", "+ mult=2"),
])
def test_statement_changes_the_key(aged_netlists, name, old, new):
    before = aged_key()
    edit(aged_netlists / name / f"{INV}.spice", old, new)
    assert aged_key() != before


def test_deck_line_changes_the_key(aged_netlists, monkeypatch):
    before = aged_key()
    monkeypatch.setattr(deck, "START_NS", deck.START_NS * 2)
    assert aged_key() != before


@pytest.mark.parametrize("module, old, new", [
    ("batch.py", "SETTLE_TOLERANCE = 0.01", "SETTLE_TOLERANCE = 0.02"),
    ("deck.py", "DISABLE_CURRENT_SHARE = 0.05", "DISABLE_CURRENT_SHARE = 0.06"),
])
def test_changed_source_changes_the_key(aged_netlists, tmp_path, module, old, new):
    copies = []
    for path in deck.KEY_SOURCES:
        copy = tmp_path / "source" / path.name
        copy.parent.mkdir(exist_ok=True)
        text = path.read_text()
        if path.name == module:
            assert old in text
            text = text.replace(old, new)
        copy.write_text(text)
        copies.append(copy)
    batch = one_point_batch(inverter_plan(), AGED)
    same = [path if path.name == module else tmp_path / "source" / path.name for path in deck.KEY_SOURCES]
    assert deck.batch_hash(batch, same) == deck.batch_hash(batch)
    assert deck.batch_hash(batch, copies) != deck.batch_hash(batch)


def test_missing_model_copy_fails(aged_netlists):
    (aged_netlists / "nbti" / f"{INV}.spice").unlink()
    with pytest.raises(SnagError, match="missing included file"):
        aged_key()


def test_provenance_only_copy_reuses_the_batch(aged_netlists, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(bt, "run_deck", fake)
    assert bt.execute(one_point_batch(inverter_plan(), AGED))["reused"] is False
    edit(aged_netlists / "nbti" / f"{INV}.spice", "4f48859", "0c87ba6")
    assert bt.execute(one_point_batch(inverter_plan(), AGED))["reused"] is True
    edit(aged_netlists / "tt_10y" / f"{INV}.spice", DELVTO, "-0.0839326029")
    assert bt.execute(one_point_batch(inverter_plan(), AGED))["reused"] is False
    assert fake.calls == 2


def test_batch_without_peak_memory_fails(tt_netlists, monkeypatch):
    monkeypatch.setattr(bt, "run_deck", FakeNgspice(log="Netlist loading time= 7.0\n"))
    batch = one_point_batch(inverter_plan(), TT)
    with pytest.raises(SnagError, match=r"/test/run.log: no 'Maximum ngspice program size' line"):
        bt.execute(batch)
    assert not (batch.folder / "result.json").exists()


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_bar_on_a_terminal():
    stream = Terminal()
    progress = bt.Progress(stream)
    progress.add(5)
    for _ in range(3):
        progress.finish("tt inv_1 round1")
    line = stream.getvalue().split("\r")[-1]
    assert "3/5 batches, 2 left" in line
    assert line.count("#") == bt.Progress.WIDTH * 3 // 5
    assert "\n" not in stream.getvalue()
    progress.close()
    assert stream.getvalue().endswith("\n")


def test_progress_lines_in_a_log():
    stream = io.StringIO()
    progress = bt.Progress(stream, label="disable")
    progress.add(3)
    progress.finish("tt inv_1 round1")
    progress.add()
    progress.finish("ss ebufn_8 final")
    progress.close()
    assert "\r" not in stream.getvalue() and "#" not in stream.getvalue()
    assert stream.getvalue().splitlines() == ["disable: tt inv_1 round1, 1/3 batches",
                                              "disable: ss ebufn_8 final, 2/4 batches"]


@pytest.mark.parametrize("memories", [(60.0, 45.5), (45.5, 60.0)])
def test_run_totals(memories):
    results = [{"runs": {"model_loads": 1, "transients": 100, "core_seconds": 15.0,
                         "model_load_seconds": 7.0, "peak_memory_mb": memories[0]}, "reused": True},
               {"runs": {"model_loads": 1, "transients": 50, "core_seconds": 12.0,
                         "model_load_seconds": 8.0, "retries": 1, "peak_memory_mb": memories[1]},
                "reused": False}]
    totals = bt.run_totals(results)
    assert totals["model_loads"] == 2 and totals["transients"] == 150
    assert totals["core_seconds"] == pytest.approx(27.0)
    assert totals["model_load_seconds"] == pytest.approx(7.5)
    assert totals["peak_memory_mb"] == 60.0
    assert totals["reused"] == 1 and totals["retries"] == 1
