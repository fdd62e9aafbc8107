# ---------------------------------------------------------------------------
# test_deck.py  windows, steps and rendered batch decks
# ---------------------------------------------------------------------------
import re

import pytest

from snag import batch as bt
from snag import deck, plan
from snag.config import SnagError, load_corners
from snag.spice import model_include

NAND = "sky130_fd_sc_hd__nand3b_1"
TT = load_corners()["tt"]


# ---------------------------------------------------------------------------
# Windows and steps
# ---------------------------------------------------------------------------

def test_step_limits():
    fast = deck.Estimate(0.0, 20.0, 0.0, 0.0, 20.0)
    # expected slews of 9.8 ps and 10.2 ps under a 0.6 ns ramp, just either side of the floor
    assert deck.timing(fast, 0.36, 0.00039)[2] == pytest.approx(0.0005)
    assert deck.timing(fast, 0.36, 0.00041)[2] == pytest.approx(0.0102 / 20)
    slow = deck.Estimate(0.0, 10.0, 0.0, 0.0, 10.0)
    assert deck.timing(slow, 1.5, 0.0198)[2] == pytest.approx(0.010)
    assert deck.timing(slow, 1.5, 0.0196)[2] == pytest.approx(0.198 / 20)
    # the step follows the faster output edge and the window the slower one
    both = deck.Estimate(0.0, 10.0, 0.0, 0.0, 4.0)
    assert deck.timing(both, 1.5, 0.0196)[2] == pytest.approx((4.0 * 0.0196 + 0.002) / 20)
    assert deck.timing(both, 1.5, 0.0196)[1] == pytest.approx(4 * 0.198 + 0.03)
    # the retry scale stretches the window, never the step
    assert deck.timing(slow, 1.5, 0.01, scale=3)[1] == pytest.approx(3 * deck.timing(slow, 1.5, 0.01)[1])
    assert deck.timing(slow, 1.5, 0.01, scale=3)[2] == deck.timing(slow, 1.5, 0.01)[2]


def test_edges():
    assert deck.edges(0.01, 0.5, 2.0) == pytest.approx((0.01, 2.51, 5.01))


def test_time_point_bound():
    deck.bounded(0.0005, 0.0005 * deck.MAX_TIME_POINTS, "inv_1 point")
    with pytest.raises(SnagError, match=r"inv_1 point: .*more than 200000"):
        deck.bounded(0.0005, 0.0005 * deck.MAX_TIME_POINTS * 1.001, "inv_1 point")


# ---------------------------------------------------------------------------
# Batch deck
# ---------------------------------------------------------------------------

def nand_batch(**options):
    cell_plan = plan.plan_cell(NAND, TT)
    points = plan.arc_points(cell_plan.arcs[1], [0.01, 1.5], [0.0005], "grid")
    return bt.Batch(cell_plan, TT, "test", points, {plan.arc_key(a): deck.Estimate() for a in cell_plan.arcs},
                    **options)


def test_batch_deck(tt_netlists):
    run = deck.deck_text(nand_batch(capacitance=True, leakage=True))
    assert run.startswith(f"* SNAG batch deck: {NAND} at tt")
    assert "* arc.sp  delay, slew, charge and leakage of one cell" in run
    assert model_include("tt") in run
    assert "set num_threads=1" in run
    # every step, transients and operating points alike, at signoff's gmin
    assert [line for line in run.splitlines() if "gmin" in line and not line.startswith("*")] == [
        ".options itl1=100 itl2=50 itl4=10 gmin=1e-15"]
    assert "xcell A_N B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3b_1" in run
    # two points and three capacitance pins, each one transient; eight leakage states
    assert run.count("\nreset\n") == 2 + 3 + 8
    assert run.count("\ntran ") == 2 + 3
    assert run.count("\nop\n") == 8
    # step templates come without their header blocks
    assert "point.sp" not in run and "capacitance.sp" not in run and "leakage.sp" not in run
    assert run.index(">> points.txt") < run.index(">> capacitance.txt") < run.index(">> leakage.txt")

    # ngspice's own peak size is asked for once, after the last step
    assert run.count("rusage space") == 1
    assert run.index(">> leakage.txt") < run.index("rusage space")
    assert run.rstrip().endswith("rusage space\n.endc\n.end")

    # B switches with A_N low and C high, so Y falls on the rising edge
    first = run[run.index("* point 0"):run.index("* point 1")]
    assert "alterparam hi_A_N=0\n" in first and "alterparam hi_C=1.8\n" in first
    assert "alterparam lo_B=0\n" in first and "alterparam hi_B=1.8\n" in first
    assert "alterparam cl_Y=5e-16\n" in first
    assert re.search(r"meas tran delay_1 trig v\(B\) val=0.9 rise=1 td=1e-11 targ v\(Y\) val=0.9 fall=1", first)
    assert re.search(r"meas tran slew_1 trig v\(Y\) val=1.44 fall=1 .* targ v\(Y\) val=0.36 fall=1", first)
    assert re.search(r"meas tran slew_2 trig v\(Y\) val=0.36 rise=1 .* targ v\(Y\) val=1.44 rise=1", first)
    assert 'echo "0 $&delay_1 $&slew_1 $&delay_2 $&slew_2 $&charge_1 $&charge_2 $&level_1 $&level_2"' in first


def test_windows_in_the_deck(tt_netlists):
    batch = nand_batch()
    run = deck.deck_text(batch)
    second = run[run.index("* point 1"):]
    ramp, tail, time_step = deck.timing(batch.estimates["B>Y"], 1.5, 0.0005)
    first, rising, stop = deck.edges(deck.START_NS, ramp, tail)
    assert f"tran {deck.seconds(time_step)} {deck.seconds(stop)} 0 {deck.seconds(time_step)}" in second
    assert f"td={deck.seconds(rising)}" in second
    assert f"meas tran level_2 find v(Y) at={deck.seconds(stop - time_step / 2)}" in second
    # a retry stretches every window in the deck
    longer = deck.deck_text(batch, scale=3.0)
    assert deck.seconds(deck.edges(deck.START_NS, ramp, 3 * tail)[2]) in longer


def test_template_with_a_missing_field_fails(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "arc.sp").write_text("* arc.sp\n$unknown_field\n")
    (decks / "point.sp").write_text("* point.sp\n* no blank line after the header\n")
    monkeypatch.setattr(deck, "DECKS", decks)
    with pytest.raises(SnagError, match="arc.sp: cannot fill"):
        deck.render("arc.sp", models="")
    with pytest.raises(SnagError, match="missing deck template"):
        deck.render("leakage.sp")
    with pytest.raises(SnagError, match="point.sp: no blank line after the header block"):
        deck.fragment("point.sp")


def test_shipped_templates_have_banners():
    for path in sorted(deck.DECKS.glob("*.sp")):
        lines = path.read_text().splitlines()
        rule = "* " + "-" * 75
        start = lines.index(rule)
        assert start <= 1, path.name
        assert lines[start + 1].startswith(f"* {path.name}  "), path.name
        assert lines[start + 2] == rule, path.name
