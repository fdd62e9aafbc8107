# ---------------------------------------------------------------------------
# test_spice.py  SPICE numbers, subcircuit reading, kit netlists
# ---------------------------------------------------------------------------
import pytest

from snag import netlists
from snag.config import SnagError
from snag.spice import number, parse_subckts, read_table

CELL = """\
* two devices
.subckt cell A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends
"""


@pytest.mark.parametrize("text, value", [("520000u", 0.52), ("1e+06u", 1.0), ("10f", 1e-14),
                                         ("2meg", 2e6), ("0.15", 0.15), ("-3.3m", -3.3e-3)])
def test_numbers(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "u"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        number(text)


def test_subckt_read():
    cell = parse_subckts(CELL)["cell"]
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [d.model for d in cell.devices] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert cell.devices[1].params == pytest.approx({"w": 1.0, "l": 0.15})
    assert cell.devices[1].nodes == ["VPWR", "A", "a_27_47#", "VPB"]


@pytest.mark.parametrize("bad, line", [
    (CELL.replace("w=650000u", "w=abc"), 3),
    (CELL.replace(".ends\n", ""), 2),
    (CELL.replace("X1 VPWR", "R1 VPWR"), 4),
    (CELL.replace("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8", "X0"), 3),
    (CELL + ".ends\n", 7),
])
def test_garbled_netlist_fails_with_line(bad, line):
    with pytest.raises(SnagError, match=rf"cell\.spice:{line}: "):
        parse_subckts(bad, "cell.spice")


def test_fresh_netlist_in_micrometres(tmp_path):
    path = netlists.write_fresh(parse_subckts(CELL)["cell"], tmp_path)
    text = path.read_text()
    assert "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in text
    assert "X1 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in text
    assert "#" not in text.split("\n", 1)[1]


def test_node_clash_fails(tmp_path):
    clash = CELL.replace("X0 VGND A Y", "X0 VGND A a_27_47")
    with pytest.raises(SnagError, match="both become a_27_47"):
        netlists.write_fresh(parse_subckts(clash, "clash.spice")["cell"], tmp_path)


def test_kit_order_and_sizes(tmp_path):
    path = netlists.build(["sky130_fd_sc_hd__nand3b_1"], tmp_path)[0]
    cell = parse_subckts(path.read_text())["sky130_fd_sc_hd__nand3b_1"]
    assert cell.ports == ["A_N", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    sizes = sorted({(d.model, d.params["w"]) for d in cell.devices})
    assert sizes == [("sky130_fd_pr__nfet_01v8", 0.42), ("sky130_fd_pr__nfet_01v8", 0.65),
                     ("sky130_fd_pr__pfet_01v8_hvt", 0.42), ("sky130_fd_pr__pfet_01v8_hvt", 1.0)]


def test_unknown_kit_cell_fails(tmp_path):
    with pytest.raises(SnagError, match="no .subckt sky130_fd_sc_hd__nokit_1"):
        netlists.build(["sky130_fd_sc_hd__nokit_1"], tmp_path)


def test_table_garbled_and_missing(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("1 2\n3 x\n")
    with pytest.raises(SnagError, match="out.txt:2: "):
        read_table(path, 2)
    path.write_text("1 2\n3\n")
    with pytest.raises(SnagError, match="out.txt:2: expected 2 columns"):
        read_table(path, 2)
    with pytest.raises(SnagError, match="missing ngspice output"):
        read_table(tmp_path / "none.txt", 2)
