# SNAG

SNAG grades sky130_fd_sc_hd combinational cells for NBTI ageing. It writes plain netlists from the kit's SPICE view, measures the threshold of every PMOS and NMOS size with its own ngspice sweeps, shifts the PMOS thresholds by the stress and relaxation laws of *Circuit performance degradation on FPGAs considering NBTI and process variations* (section III), characterises the fresh and aged netlists in ngspice and writes Liberty. The datasheet is `doc/datasheet.rst` and the design review is `doc/design_review.rst`.

## 1. Release

This release builds the parts below.

| part | built for |
|---|---|
| plain netlists, parallel devices merged | the nine default cells: the graded mux2i_1, a2bb2o_4, fa_1, o311ai_2, ebufn_8 and nand3b_1, and the support cells inv_1, buf_1 and nand2_1 |
| threshold sweep of every device size | tt, ss, ff |
| NBTI law and shift table | all eight corners |
| aged netlists | all eight corners |
| characterisation and Liberty, with one timing group per side state (`when` and `sdf_cond`) where an arc has several, and ebufn_8's three-state arcs | the nine cells at all eight corners, of which the whole library's files leave out the cells that `snag reference-rule` takes out of a fresh corner whose kit median misses, and cells whose model misses a gate (rows of `signoff/pending`) |
| Yosys mapping of `tests/cases/designs/map.v` | every written library |
| disable criterion search against the kit's ebufn_8 tables | tt, ss, ff |
| three-state accuracy gate | every delay and slew table of ebufn_8's Z, at the external load |
| grading with the derate verdict, and OpenSTA's `report_dcalc` on `tests/cases/designs/grade.v` reduced at each corner to the cells graded there | the nine cells at the five aged corners |
| path replay: one timed path per graded cell, written by OpenSTA's `write_path_spice` and replayed in ngspice on the corner's netlists, with a 10% gate | the paths of nand3b_1 and ebufn_8 (`tests/cases/designs/path_ci.v`) at all eight corners in CI, and those of all six graded cells (`path.v`) in the release run |
| ageing bench and the three planted faults | all eight corners, under `signoff run signoff/ci.toml` and `signoff/snag.toml` |

CI builds and signs off the CI sample (inv_1, buf_1, nand2_1, nand3b_1 and ebufn_8) with `signoff/ci.toml`. The whole library costs too much for CI, so its release sign-off `signoff/snag.toml` is run outside CI by the command of section 2. The studies that are not built yet (the ring oscillator and the wired view) stand on `signoff/pending`, one row each with its reason, and so do the release paths, which only the release run replays. Until the wired view is built, an arc that ages on an internal node reads "open (wired view)" at best.

## 2. Commands

On a fresh machine with the tools below, the main job builds the libraries of the nine default cells at all eight corners and grades them:

    python3 -m pip install -e . && snag run

and the flow on the CI sample, SNAG's own checks, the cost report, the tests and the sign-off run are

    bash tests/run

The characterisation of the main job (`bash tests/time_library 2-7`) ran 193 batches of the nine cells at the eight corners in 73.7 minutes on 6 cores at commit b29ef54, and the 18 batches of the refined ff grids in 7.2 minutes at 97af2f2. The 203 batches of the release took 364.5 core-minutes (`reports/cost.md`, section 2). The kit-median leave-out rule of `snag reference-rule` decides which cells each fresh corner keeps (datasheet section 11.1), and a cell whose model misses a gate is left out on its row of `signoff/pending`. Its release sign-off is `signoff run signoff/snag.toml`, run after `snag run`, and its release paths are replayed by `snag path --cells library`. `bash tests/time_library` runs all three on a clean clone, or on a kept tree, and times the first two. The release at commit 5ead2d1 was made that way, in a tree kept from those runs (datasheet section 8.2).

The tests need pytest (`python3 -m pip install -e ".[test]"`). `.ci/run` installs the package and pytest into `build/venv`, prints `signoff/pending` and calls `bash tests/run`.

The steps of `snag run` can also be run one at a time, in the order below, each with `--cells` and `--corners`. `--cells` takes cell names and the sets `ci` (the CI sample) and `library` (the nine default cells, the default). Any list gets the support cells inv_1, buf_1 and nand2_1 added, with a message, because every written library holds them. For example, `snag run --cells inv_1,nand3b_1 --corners tt,tt_10y` on a fresh clone of commit c518ef8 characterised the four cells at both corners, wrote both libraries and graded 14 arcs in 239 s on 2 cores. `snag run` ends with `snag grade` unless it is given `--no-grade` or no aged corner. The commands after `snag grade` are not part of `snag run`. `bash tests/run` calls `snag run --cells ci --no-grade`, then `snag map`, `snag tristate`, `snag path`, both reports, the tests and the sign-off run, and grades and writes the path report last.

| command | writes |
|---|---|
| `snag netlists` | `build/netlists/fresh/CELL.spice` |
| `snag vth` | `build/vth.csv`, `reports/vth.csv` |
| `snag law` | `build/law.csv`, `reports/nbti.csv` |
| `snag age` | the aged model copies `build/netlists/nbti/nbti_models.spice` (threshold sweeps) and `build/netlists/nbti/CELL.spice` (one per aged cell), `build/shift.csv`, `reports/shift.csv`, and `build/netlists/CORNER/CELL.spice` for all eight corners |
| `snag characterize` | `build/char/CORNER/CELL.json`, from the deck templates in `snag/decks/`, and prints how many batches it ran in ngspice and how many it reused. A batch is reused when nothing that ngspice reads (comment lines aside) and none of the code that writes its deck or reads its output has changed (datasheet section 7) |
| `snag liberty` | `build/lib/CORNER.lib`, and a one-cell library `build/lib/CORNER/CELL.lib` of each cell |
| `snag grade` | prints the findings and writes `reports/findings.csv`, `.md` and `.png`, with OpenSTA's `report_dcalc` runs in `build/dcalc/CORNER/` on a copy of `grade.v` that keeps the graded instances of the cells graded at that corner; `--derate D` (at least 0 and below 1, default 0.05), and `--strict` exits 1 when an arc is not covered |
| `snag map` | `build/map/CORNER/`, and fails unless `map.v` maps onto each library's cells and is proven equal to it |
| `snag tristate` | `reports/tristate.md`, and fails when a delay or slew table of a three-state output misses a direct run at its external load by more than 5% or 2 ps |
| `snag path` | `build/path/paths.csv` and `stages.csv`, with OpenSTA's runs of `sta/path.tcl` and the replayed decks in `build/path/CORNER/PATH/`, and fails when a replayed path delay lies more than 10% from OpenSTA's arrival or a path cannot be timed, written or replayed |
| `snag report path` | the section of `reports/path.md` for the cell set, and `reports/path.csv` (`path_library.csv` for the library), from the last `snag path` and `reports/findings.csv` |
| `snag report cost` | the section of `reports/cost.md` for the cell set, with the timed runs of `reports/ci_wall.csv` for `--cells ci` and of `reports/library_wall.csv` for the library, whose total is compared with the budget of 300 core-minutes. It fails when ngspice's own peak of a batch is not under 400 MB |
| `snag measure` | `build/lib/measure/CORNER.lib` of tt, ss and ff with every characterised cell, whatever `signoff/pending` leaves out, and `build/lib/measure/measured.json` with the commit and each library's digest, for `signoff run signoff/measure.toml --only reference` |
| `snag reference-rule` | the rows of `signoff/pending` whose reason starts with "kit median:", renewed by the kit-median leave-out rule (datasheet section 11.1) from `build/signoff/measure/` and, where it holds the rest, the last run of `signoff/snag.toml`; `--second-stage` requires that run. It prints what changed, and fails on a missing or garbled measurement and when `signoff/snag.toml` names a lib for a corner that the rows leave out, or none for one that they keep |
| `snag report reference` | the section of `reports/kit_median.md` for the cell set, from the last `signoff run signoff/ci.toml` for `--cells ci` and `signoff run signoff/snag.toml` for the library, whose section also gives every cell's median from `signoff/measure.toml` and what the rule left out |
| `snag report release` | `reports/release.md`, from `build/signoff/snag/report.json` and the output of `signoff run signoff/snag.toml` saved in `build/signoff/snag.log` |
| `bash tests/time_library CORES` | a timed `snag run` and `signoff run signoff/snag.toml` of the whole library on a clean clone of HEAD, pinned to a taskset list (default `all`), with the measurement and both stages of `snag reference-rule` around the sign-off, then `snag path --cells library`, with a row of `reports/library_wall.csv` and the clone's findings, cost, kit median, release and path reports copied back, and `signoff/pending` when the rule changed it. A report step that fails stops it with its exit status in the row, and no report is copied back. `SNAG_LIBRARY_TREE=DIR` runs in `DIR` instead, a clone kept from an earlier run and brought to HEAD with its `build/` kept, so that unchanged batches are reused. A copy of `build/char` in a new clone is never reused, because a batch's key holds the absolute paths of the files that its deck includes |
| `snag criterion` | `reports/disable_criterion.md` and `.csv`, the search that chose the disable criterion (not part of `tests/run`) |
| `snag pending` | prints `signoff/pending` and refuses an accuracy gate on it |
| `snag bench ageing` | the ageing bench that signoff runs at every corner |

`snag liberty` fails when a cell has no characterisation result at a corner, unless that cell and corner stand on `signoff/pending`. A support cell (inv_1, buf_1, nand2_1) without a result leaves its whole corner out, which must then stand on the list as `NAME:liberty:CORNER/present`. Every later step takes the cells of a corner from `liberty.corner_cells`, by the rules of datasheet section 11. A row applies to the configuration that its NAME gives (`ci` the CI sample, `snag` the whole library, `*` both). A graded cell that a library lacks is left out on any row that matches it, a wildcard too, and one that the library holds only on its exact row `NAME:liberty:CELL/CORNER/present`. `bash tests/time_ci 0,1` runs `.ci/run` on a clean clone of HEAD pinned to cores 0 and 1 (`all` for every core) and appends its wall time to `reports/ci_wall.csv`.

## 3. Tools

The flow needs Python 3.11 or later, ngspice and the sky130A PDK in `$PDK_ROOT`. The project also needs the sign-off tool `signoff`, which it configures in `signoff/ci.toml` (the CI sample) and `signoff/snag.toml` (the whole library, with the committed sample `liberty/ff_cdm_10y/sky130_fd_sc_hd__o311ai_2.lib`), both on top of the locked specification `signoff/snag.limits.toml`. signoff reads the Liberty files with OpenSTA (`sta`) and Yosys, `snag map` runs Yosys with its built-in ABC, `snag grade` runs `sta/dcalc.tcl` in OpenSTA and `snag path` runs `sta/path.tcl`. The plot of `snag grade` needs matplotlib, which the package installs. The tool check of `.ci/run` also asks for `patch` and for Magic, which the wired view will need.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. CI accepts it, but it is not a sign-off. The ring rows of the specification fail until the ring bench is built, so this release cannot end in `SIGNOFF PASS`. Two more rows hold the arcs items of ebufn_8's Z delay and slew tables, because signoff drives a three-state output's load index as the external load while SNAG's index is the total net capacitance, as OpenSTA's is. `snag tristate` checks those tables in its place.
