# ---------------------------------------------------------------------------
# test_models.py  trimmed kit model include against the full section
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from snag import netlists, vth
from snag.config import CELLS, SnagError, load_corners
from snag.spice import full_section, model_include, model_names, parse_subckts, read_table, run_ngspice

CORNERS = load_corners()
FIVE    = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
           "models_global.spice", "models_fet.spice")

GATE_V     = (0.3, 0.6, 0.9, 1.2)
RELATIVE   = 1e-6
FLOOR_A    = 1e-15


# ---------------------------------------------------------------------------
# Drain currents
# ---------------------------------------------------------------------------

def bias_points(vdd):
    return [(gate, drain) for gate in GATE_V + (vdd,) for drain in (0.05, vdd / 2, vdd)]


def drain_currents(header, tests, folder, name):
    """Drain currents of tests given as (model, w, l, |Vgs|, |Vds|), source and bulk at 0 V."""
    lines = [f"* SNAG drain currents, {name}", header, "vsweep one 0 dc 1"]
    for index, (model, w, l, gate, drain) in enumerate(tests):
        sign = vth.polarity(model)
        lines += [f"vg{index} g{index} 0 dc {sign * gate:.6g}",
                  f"vd{index} d{index} 0 dc {sign * drain:.6g}",
                  f"x{index} d{index} g{index} 0 0 {model} w={w:g} l={l:g}"]
    currents = " ".join(f"i(vd{index})" for index in range(len(tests)))

    # a one-point sweep of an unused source, so wrdata writes a single row
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set numdgt=12",
              "dc vsweep 1 1 1", f"wrdata {name}.dat {currents}", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, name)
    return read_table(Path(folder) / f"{name}.dat", len(tests) + 1)[0][1:]


@pytest.mark.flow
@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_trimmed_include_matches_full_section(process, tmp_path):
    corner = CORNERS[process]
    sizes = vth.devices(netlists.build(list(CELLS), tmp_path / "fresh"))
    tests = [(*size, gate, drain) for size in sizes for gate, drain in bias_points(corner.vdd)]

    temperature = f".temp {corner.temp:g}"
    trimmed = drain_currents(f"{model_include(process)}\n{temperature}", tests, tmp_path, "trimmed")
    full = drain_currents(f"{full_section(process)}\n{temperature}", tests, tmp_path, "full")

    assert len(trimmed) == len(full) == len(sizes) * 15 > 0
    misses = [(test, a, b) for test, a, b in zip(tests, trimmed, full)
              if abs(a - b) > max(RELATIVE * abs(b), FLOOR_A)]
    worst = max(abs(a - b) / max(abs(b), FLOOR_A) for a, b in zip(trimmed, full))
    print(f"{process}: {len(tests)} bias points of {len(sizes)} sizes, largest relative difference {worst:.3g}")
    assert not misses, f"{len(misses)} of {len(tests)} currents differ, first {misses[0]}"


# ---------------------------------------------------------------------------
# Model check of the cell netlists
# ---------------------------------------------------------------------------

CELL = """\
.subckt cell A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""


def test_kit_devices_are_accepted():
    netlists.check_models(parse_subckts(CELL)["cell"], model_names())


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8_made_up", "sky130_fd_pr__res_generic_po"])
def test_device_outside_the_five_files_is_refused(model):
    text = CELL.replace(".ends", f"X2 A Y VGND {model} w=0.35 l=1\n.ends")
    with pytest.raises(SnagError, match=rf"cell\.spice:4: X2 of cell uses {model}\b"):
        netlists.check_models(parse_subckts(text, "cell.spice")["cell"], model_names())


# ---------------------------------------------------------------------------
# Trimmed include of a made-up combined file
# ---------------------------------------------------------------------------

COMBINED = """\
* made-up combined models
.lib tt
.param mc_switch=0
.param corner_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_bjt.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl tt

.lib ff
.param corner_factor=2
.include continuous/parameters_fet_ff.spice
.endl ff
"""


def combined(folder, text=COMBINED):
    """Write text as sky130.lib.spice in folder, with every file it includes."""
    for line in text.splitlines():
        if line.startswith(".include"):
            path = folder / line.split()[1]
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"* {path.name}\n")
    path = folder / "sky130.lib.spice"
    path.write_text(text)
    return path


def test_include_holds_params_and_five_files(tmp_path):
    expected = [".param mc_switch=0", ".param corner_factor=1"]
    expected += [f'.include "{(tmp_path / "continuous" / name).resolve()}"' for name in FIVE]
    assert model_include("tt", combined(tmp_path)).splitlines() == expected


def test_file_missing_from_section_is_named(tmp_path):
    path = combined(tmp_path, COMBINED.replace(".include continuous/parameters_cap_nom.spice\n", ""))
    with pytest.raises(SnagError, match=r"section tt includes no parameters_cap_nom\.spice$"):
        model_include("tt", path)


def test_unknown_section_fails(tmp_path):
    with pytest.raises(SnagError, match=r"no complete \.lib section 'ss'"):
        model_include("ss", combined(tmp_path))


def test_included_file_missing_on_disk_fails(tmp_path):
    path = combined(tmp_path)
    (tmp_path / "continuous" / "models_global.spice").unlink()
    with pytest.raises(SnagError, match=r"sky130\.lib\.spice:9: missing included file .*models_global\.spice"):
        model_include("tt", path)
