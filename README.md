# SNAG

SNAG grades sky130_fd_sc_hd combinational cells for NBTI ageing. It measures the threshold of every PMOS and NMOS size with its own ngspice sweeps, shifts the PMOS thresholds of the kit's cell netlists by the stress and relaxation laws of *Circuit performance degradation on FPGAs considering NBTI and process variations* (section III), characterises the fresh and aged netlists in ngspice and writes Liberty for every corner. The datasheet is `doc/datasheet.rst`.

## Commands

On a fresh machine with the tools below, the main job on the default cells and corners is

    python3 -m pip install -e . && snag run

and the tests, the flow on the CI cells and the sign-off run are

    bash tests/run

`.ci/run` installs the package and pytest into `build/venv`, prints `signoff/pending` and calls `bash tests/run`.

The steps can also be run one at a time, in this order, each with `--cells` and `--corners`.

| command | writes |
|---|---|
| `snag netlists` | `build/netlists/fresh/CELL.spice` |
| `snag vth` | `build/vth.csv`, `reports/vth.csv` |
| `snag law` | `build/shift.csv`, `reports/nbti.csv` |
| `snag age` | `build/netlists/CORNER/CELL.spice` for all eight corners |
| `snag characterize` | `build/char/CORNER/CELL.json` |
| `snag liberty` | `build/lib/CORNER.lib` |
| `snag report` | `reports/characterisation.md` |
| `snag pending` | prints `signoff/pending` and refuses an accuracy gate on it |
| `snag bench ageing` | the ageing bench that signoff runs at every corner |

## Tools

The flow needs ngspice, Magic, OpenSTA (`sta`), Yosys, Python 3.11 and the sky130A PDK in `$PDK_ROOT`. Sign-off is the command `signoff`, configured in `signoff/ci.toml` (the CI cells) on top of the locked specification `signoff/snag.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which CI prints and which holds every part of the specification not built yet.
