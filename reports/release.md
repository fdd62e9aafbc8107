# Release sign-off

Written by `snag report release` from `build/signoff/snag/report.json` and `build/signoff/snag.log`, the saved output of `signoff run signoff/snag.toml` (signoff 1.6c) at commit 5ead2d1. Statuses, counts and open items are read from the report as signoff wrote them.

## 1. Verdict

signoff's last line was:

    SIGNOFF OPEN snag (not signed off): 4 passed; open: liberty, arcs, spec; not applicable: lock, goals

## 2. Checks

The status of each check and the counts of its items are given below. A failed item that signoff marked with a row of the pending list is counted as pending as well.

| check     | status | items | passed | failed | pending |
|-----------|--------|-------|--------|--------|---------|
| lock      | n/a    | 0     | 0      | 0      | 0       |
| logic     | pass   | 64    | 64     | 0      | 0       |
| liberty   | open   | 222   | 209    | 13     | 13      |
| arcs      | open   | 3196  | 3148   | 48     | 48      |
| reference | pass   | 3     | 3      | 0      | 0       |
| spec      | open   | 5     | 3      | 2      | 2       |
| rebuilt   | pass   | 1     | 1      | 0      | 0       |
| goals     | n/a    | 0     | 0      | 0      | 0       |
| faults    | pass   | 3     | 3      | 0      | 0       |

## 3. Open rows

The rows of `signoff/pending` under which items of this run failed are given below, with the count of items that each holds open.

| row                                                                                                                  | check   | items | reason                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                          |
|----------------------------------------------------------------------------------------------------------------------|---------|-------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| snag:liberty:sky130_fd_sc_hd__ebufn_8/ss/present                                                                     | liberty | 1     | kit median: ebufn_8 39.86% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54)                                                                                                                                                                                                                                                                                                                                                                       |
| snag:liberty:sky130_fd_sc_hd__ebufn_8/ss_cdm_10y/present, snag:liberty:sky130_fd_sc_hd__ebufn_8/ss_vdm_10y/present   | liberty | 2     | kit median: ebufn_8 39.86% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss                                                                                                                                                                                                                                                                                                                                    |
| *:liberty:sky130_fd_sc_hd__ebufn_8/ff_vdm_10y/present                                                                | liberty | 1     | the TE_B to Z three_state_disable cell_fall table gives 52.50 ps between grid points (TE_B slew 55.19 ps) where ngspice gives 59.09 ps, 6.59 ps apart against the 2.95 ps allowed, after the refinement gave the slew axis its eight added points, in snag run --cells ci at 97af2f2; the measured disable time drops from 59.03 ps at 54.85 ps slew to 45.97 ps at 55.53 ps, a step that no added grid point resolves; left out of the ff_vdm_10y library until the disable time holds between its grid points |
| snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ss/present                                                                    | liberty | 1     | kit median: a2bb2o_4 32.35% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54)                                                                                                                                                                                                                                                                                                                                                                      |
| snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ss_cdm_10y/present, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ss_vdm_10y/present | liberty | 2     | kit median: a2bb2o_4 32.35% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss                                                                                                                                                                                                                                                                                                                                   |
| snag:liberty:sky130_fd_sc_hd__fa_1/ss/present                                                                        | liberty | 1     | kit median: fa_1 36.13% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54)                                                                                                                                                                                                                                                                                                                                                                          |
| snag:liberty:sky130_fd_sc_hd__fa_1/ss_cdm_10y/present, snag:liberty:sky130_fd_sc_hd__fa_1/ss_vdm_10y/present         | liberty | 2     | kit median: fa_1 36.13% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss                                                                                                                                                                                                                                                                                                                                       |
| snag:liberty:sky130_fd_sc_hd__o311ai_2/ss/present                                                                    | liberty | 1     | kit median: o311ai_2 35.52% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54)                                                                                                                                                                                                                                                                                                                                                                      |
| snag:liberty:sky130_fd_sc_hd__o311ai_2/ss_cdm_10y/present, snag:liberty:sky130_fd_sc_hd__o311ai_2/ss_vdm_10y/present | liberty | 2     | kit median: o311ai_2 35.52% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss                                                                                                                                                                                                                                                                                                                                   |
| *:arcs:sky130_fd_sc_hd__ebufn_8/*/delay/*                                                                            | arcs    | 20    | tool: signoff's arcs check drives a three-state output's load index as the external load, while OpenSTA and the kit's tables take it as total net capacitance with the pin's own capacitance included (datasheet section 7.1), so each Z delay table is simulated 10 to 13 fF too heavy; in the CI run at 3a11610 42 of 64 such items failed (tt A to Z fall: table 127.2 ps at 0.5 fF external, ngspice 146.4 ps at 12.75 fF); snag tristate checks every Z table at the external load in its place            |
| *:arcs:sky130_fd_sc_hd__ebufn_8/*/slew/*                                                                             | arcs    | 28    | tool: signoff's arcs check drives a three-state output's load index as the external load, while OpenSTA and the kit's tables take it as total net capacitance with the pin's own capacitance included (datasheet section 7.1), so each Z slew table is simulated 10 to 13 fF too heavy; in the CI run at 3a11610 57 of 64 such items failed (tt A to Z fall: table 17.78 ps at 0.5 fF external, ngspice 29.97 ps at 12.75 fF); snag tristate checks every Z table at the external load in its place             |
| *:spec:ring_cdm, *:spec:ring_vdm                                                                                     | spec    | 2     | the ring bench (five-stage FO4 ring of inv_1 aged to 1e8 s) is not built yet                                                                                                                                                                                                                                                                                                                                                                                                                                    |

## 4. Corners left out

No row of `signoff/pending` leaves a corner out of the whole library.
