# SNAG

SNAG grades sky130_fd_sc_hd combinational cells for NBTI ageing. It writes plain netlists from the kit's SPICE view, measures the threshold of every PMOS and NMOS size with its own ngspice sweeps, shifts the PMOS thresholds by the stress and relaxation laws of *Circuit performance degradation on FPGAs considering NBTI and process variations* (section III), characterises the fresh and aged netlists in ngspice and writes Liberty. The datasheet is `doc/datasheet.rst` and the design review is `doc/design_review.rst`.

## 1. Release

This release builds the parts below.

| part | built for |
|---|---|
| plain netlists | sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand3b_1 |
| threshold sweep of every device size | tt, ss, ff |
| NBTI law and shift table | all eight corners |
| aged netlists | all eight corners |
| characterisation and Liberty | inv_1 and nand3b_1 at tt and tt_10y |
| ageing bench and the three planted faults | all eight corners, under `signoff run signoff/ci.toml` |

Every other cell, corner and study (grading, the `report_dcalc` comparison, the path replay, the Yosys mapping, the ring oscillator and the wired view) stands on `signoff/pending`, one row each with its reason.

## 2. Commands

On a fresh machine with the tools below, the main job on the default cells and corners (inv_1 and nand3b_1 at tt and tt_10y) is

    python3 -m pip install -e . && snag run

and the tests, the flow on the CI cells, the cost report and the sign-off run are

    bash tests/run

The tests need pytest (`python3 -m pip install -e ".[test]"`). `.ci/run` installs the package and pytest into `build/venv`, prints `signoff/pending` and calls `bash tests/run`.

The steps of `snag run` can also be run one at a time, in the order below, each with `--cells` and `--corners`. The last four commands are not part of `snag run`.

| command | writes |
|---|---|
| `snag netlists` | `build/netlists/fresh/CELL.spice` |
| `snag vth` | `build/vth.csv`, `reports/vth.csv` |
| `snag law` | `build/law.csv`, `reports/nbti.csv` |
| `snag age` | `build/netlists/nbti/nbti_models.spice`, `build/shift.csv`, `reports/shift.csv`, and `build/netlists/CORNER/CELL.spice` for all eight corners |
| `snag characterize` | `build/char/CORNER/CELL.json`, from the deck templates in `snag/decks/` |
| `snag liberty` | `build/lib/CORNER.lib` |
| `snag report cost` | `reports/cost.md` |
| `snag report reference` | `reports/kit_median.md`, from the last `signoff run signoff/ci.toml` |
| `snag pending` | prints `signoff/pending` and refuses an accuracy gate on it |
| `snag bench ageing` | the ageing bench that signoff runs at every corner |

`snag liberty` fails when a cell has no characterisation result at a corner, unless that cell and corner stand on `signoff/pending`.

## 3. Tools

The flow needs Python 3.11 or later, ngspice and the sky130A PDK in `$PDK_ROOT`. The project also needs the sign-off tool `signoff`, which it configures in `signoff/ci.toml` (the CI cells) on top of the locked specification `signoff/snag.limits.toml`. signoff reads the Liberty files with OpenSTA (`sta`) and Yosys. The tool check of `.ci/run` also asks for `patch` and for Magic, which the wired view will need.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. CI accepts it, but it is not a sign-off. The ring rows of the specification fail until the ring bench is built, so this release cannot end in `SIGNOFF PASS`.
