# Release sign-off

Written by `snag report release` from `build/signoff/snag/report.json` and `build/signoff/snag.log`, the saved output of `signoff run signoff/snag.toml` (signoff 1.6c) at commit d36cd3c. Statuses, counts and open items are read from the report as signoff wrote them.

## 1. Verdict

signoff's last line was:

    SIGNOFF OPEN snag (not signed off): 4 passed; open: liberty, arcs, spec; not applicable: lock, goals

## 2. Checks

The status of each check and the counts of its items are given below. A failed item that signoff marked with a row of the pending list is counted as pending as well.

| check     | status | items | passed | failed | pending |
|-----------|--------|-------|--------|--------|---------|
| lock      | n/a    | 0     | 0      | 0      | 0       |
| logic     | pass   | 44    | 44     | 0      | 0       |
| liberty   | open   | 143   | 137    | 6      | 6       |
| arcs      | open   | 1326  | 1264   | 62     | 62      |
| reference | pass   | 2     | 2      | 0      | 0       |
| spec      | open   | 5     | 3      | 2      | 2       |
| rebuilt   | pass   | 1     | 1      | 0      | 0       |
| goals     | n/a    | 0     | 0      | 0      | 0       |
| faults    | pass   | 3     | 3      | 0      | 0       |

## 3. Open rows

The rows of `signoff/pending` under which items of this run failed are given below, with the count of items that each holds open.

| row                                                       | check   | items | reason                                                                                                                                                                                                                                                                                                                                                                                                                                                                                               |
|-----------------------------------------------------------|---------|-------|------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| snag:liberty:sky130_fd_sc_hd__mux2i_1/ff_vdm_10y/present  | liberty | 1     | the mux2i_1 path of path.v from a rising input replays at 261.40 ps against OpenSTA's 296.27 ps (-11.77%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A0 to Y rise table holds the slowest side state (A1 high) and the path ties A1 low (design review R35); left out of the ff_vdm_10y library until the arc's timing depends on the side state                                                                                                              |
| snag:liberty:sky130_fd_sc_hd__a2bb2o_4/tt/present         | liberty | 1     | the a2bb2o_4 path of path.v from a falling input replays at 382.58 ps against OpenSTA's 426.45 ps (-10.29%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the tt library until the arc's timing depends on the side state                                                                                                           |
| snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ff/present         | liberty | 1     | the a2bb2o_4 path of path.v from a falling input replays at 300.46 ps against OpenSTA's 334.62 ps (-10.21%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the ff library until the arc's timing depends on the side state                                                                                                           |
| snag:liberty:sky130_fd_sc_hd__a2bb2o_4/tt_10y/present     | liberty | 1     | the a2bb2o_4 path of path.v from a falling input replays at 421.28 ps against OpenSTA's 473.52 ps (-11.03%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the tt_10y library until the arc's timing depends on the side state                                                                                                       |
| snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ff_cdm_10y/present | liberty | 1     | the a2bb2o_4 path of path.v from a falling input replays at 330.22 ps against OpenSTA's 369.81 ps (-10.71%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the ff_cdm_10y library until the arc's timing depends on the side state                                                                                                   |
| snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ff_vdm_10y/present | liberty | 1     | the a2bb2o_4 path of path.v from a falling input replays at 413.95 ps against OpenSTA's 472.30 ps (-12.36%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the ff_vdm_10y library until the arc's timing depends on the side state                                                                                                   |
| *:arcs:sky130_fd_sc_hd__ebufn_8/*/delay/*                 | arcs    | 26    | tool: signoff's arcs check drives a three-state output's load index as the external load, while OpenSTA and the kit's tables take it as total net capacitance with the pin's own capacitance included (datasheet section 7.1), so each Z delay table is simulated 10 to 13 fF too heavy; in the CI run at 3a11610 42 of 64 such items failed (tt A to Z fall: table 127.2 ps at 0.5 fF external, ngspice 146.4 ps at 12.75 fF); snag tristate checks every Z table at the external load in its place |
| *:arcs:sky130_fd_sc_hd__ebufn_8/*/slew/*                  | arcs    | 36    | tool: signoff's arcs check drives a three-state output's load index as the external load, while OpenSTA and the kit's tables take it as total net capacitance with the pin's own capacitance included (datasheet section 7.1), so each Z slew table is simulated 10 to 13 fF too heavy; in the CI run at 3a11610 57 of 64 such items failed (tt A to Z fall: table 17.78 ps at 0.5 fF external, ngspice 29.97 ps at 12.75 fF); snag tristate checks every Z table at the external load in its place  |
| *:spec:ring_cdm, *:spec:ring_vdm                          | spec    | 2     | the ring bench (five-stage FO4 ring of inv_1 aged to 1e8 s) is not built yet                                                                                                                                                                                                                                                                                                                                                                                                                         |

## 4. Corners left out

The rows of `signoff/pending` below leave corners out of the whole library, so `signoff/snag.toml` names no library for them.

| row                       | reason                                                                                                                                                                                                                                                                                                                                                                     |
|---------------------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| library:corner:ss         | signoff's kit median error at ss is 28.40% for the nine cells against 25% (reference check of signoff/snag.toml as at e69bc29, ss included, on the characterisation of the run at c0080cf; per cell fa_1 33.79%, o311ai_2 32.84%, a2bb2o_4 31.22%, ebufn_8 39.90%), so ss is left out of the whole library's files and signoff/snag.toml; the CI sample keeps it at 22.95% |
| library:corner:ss_cdm_10y | left out with its fresh corner ss, whose kit median misses 25% for the nine cells (28.40%)                                                                                                                                                                                                                                                                                 |
| library:corner:ss_vdm_10y | left out with its fresh corner ss, whose kit median misses 25% for the nine cells (28.40%)                                                                                                                                                                                                                                                                                 |
