# ---------------------------------------------------------------------------
# test_config.py  names, corners, kit and tool look-up
# ---------------------------------------------------------------------------
import argparse

import pytest

from snag import cli, config
from snag.config import SnagError


def test_unknown_cell_refused_with_known_names():
    with pytest.raises(SnagError, match="unknown cell 'nokit_inv'.*sky130_fd_sc_hd__inv_1"):
        config.cell_names(["inv_1", "nokit_inv"])


def test_unknown_corner_refused_with_known_names():
    with pytest.raises(SnagError, match="unknown corner 'tt_20y'; known corners: tt, ss, ff, tt_10y"):
        config.corner_names(["tt", "tt_20y"])


def test_corners_from_specification():
    corners = config.load_corners()
    assert list(corners) == ["tt", "ss", "ff", "tt_10y", "ss_cdm_10y", "ss_vdm_10y",
                             "ff_cdm_10y", "ff_vdm_10y"]
    assert (corners["ss"].vdd, corners["ss"].temp) == (1.6, 100.0)
    assert corners["ff_vdm_10y"].scheme == "vdm" and not corners["ff_vdm_10y"].fresh
    assert config.fresh_corner(corners["ff_vdm_10y"], corners).name == "ff"


def test_missing_or_garbled_specification_fails(tmp_path):
    with pytest.raises(SnagError, match="missing specification"):
        config.load_corners(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(SnagError, match="bad.toml"):
        config.load_corners(bad)


def test_missing_pdk_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SnagError, match="missing PDK folder .*nokit"):
        config.kit_spice()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SnagError, match="PDK_ROOT is not set"):
        config.model_lib()


def test_missing_tool_stops(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SnagError, match="missing tool 'ngspice'"):
        config.tool("ngspice")


def test_cli_refuses_unknown_names(capsys):
    assert cli.main(["netlists", "--cells", "nokit_inv"]) == 1
    assert "known cells" in capsys.readouterr().err
    assert cli.main(["characterize", "--corners", "tt_20y"]) == 1
    assert "known corners" in capsys.readouterr().err


def test_cell_sets():
    assert config.cell_names(["ci"]) == config.CI_CELLS
    assert config.cell_names(["library"]) == config.DEFAULT_CELLS
    assert len(config.DEFAULT_CELLS) == 9
    names = config.cell_names(["mux2i_1", "ci", "inv_1"])
    assert names[0] == config.PREFIX + "mux2i_1"
    assert names[1:] == config.CI_CELLS


def test_unknown_set():
    with pytest.raises(SnagError, match="unknown cell 'nokit'.*sets: ci, library"):
        config.cell_names(["nokit"])


PREFIX = config.PREFIX
SUPPORT = [PREFIX + name for name in ("inv_1", "buf_1", "nand2_1")]


@pytest.mark.parametrize("names, added", [(["nand3b_1"], ["inv_1", "buf_1", "nand2_1"]),
                                          (["inv_1", "nand3b_1"], ["buf_1", "nand2_1"]),
                                          (["nand2_1", "mux2i_1", "buf_1"], ["inv_1"]),
                                          (["ci"], []), (["library"], [])])
def test_support_cells_join_every_cell_list(names, added):
    cells, joined = config.with_support(config.cell_names(names))
    assert joined == [PREFIX + name for name in added]
    assert cells == config.cell_names(names) + joined
    assert set(SUPPORT) <= set(cells)
    assert config.SUPPORT_CELLS == SUPPORT


def test_selection_says_once_which_support_cells_it_adds(capsys):
    args = argparse.Namespace(cells="inv_1,nand3b_1", corners="tt,tt_10y")
    for _ in range(3):
        cells, names, _ = cli.selection(args)
    assert cells == [PREFIX + name for name in ("inv_1", "nand3b_1", "buf_1", "nand2_1")]
    assert names == ["tt", "tt_10y"]
    assert capsys.readouterr().err.splitlines() == [
        "snag: --cells inv_1,nand3b_1 gets the support cells buf_1, nand2_1 added, because every written "
        "library holds them"]


def test_selection_of_a_set_adds_nothing_and_says_nothing(capsys):
    args = argparse.Namespace(cells="ci", corners=None)
    cells, _, _ = cli.selection(args)
    assert cells == config.CI_CELLS
    assert capsys.readouterr().err == ""
