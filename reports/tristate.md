# Three-state output accuracy

Written by `python3 -m snag tristate` at commit fb1eac7.

## 1. Rule

Every delay and slew table of a three-state output is simulated directly at points between its grid lines that the characterisation never ran. These are cell_rise, cell_fall, rise_transition and fall_transition of the combinational and three_state_enable groups, and cell_rise and cell_fall of the three_state_disable group, whose transitions are scalar zero and are not checked. The points lie 0.3 of the way along the slew interval and 0.7 along the load interval in log space, in the first, middle and last intervals of both axes and in the two intervals that pair the first of one axis with the last of the other. The load index is the total net capacitance, so each direct run drives the index less the output's written pin capacitance as its external load. The direct value is the largest over the side states that give the table, within the group's when condition if it has one. The bilinear interpolation of the written table must agree with it within 5% of the direct value or 2 ps, whichever is larger. The disable time runs from the 50% crossing of the enable pin to the moment the current out of the output falls to 5% of its enabled value, against a 1 kohm pull to the opposite rail and a fixed load of 5 fF.

## 2. Results

350 points were checked and 0 missed. The worst point of each table over the corners is given below, with its error as a share of its limit. Every point that misses is listed under Failures.

| cell    | timing type         | related pin | table           | points | worst corner | slew (ns) | net load (pF) | error (ps) | limit (ps) | share |
|---------|---------------------|-------------|-----------------|--------|--------------|-----------|---------------|------------|------------|-------|
| ebufn_8 | combinational       | A           | cell_rise       | 35     | ss_cdm_10y   | 0.908829  | 0.0131545     | 5.45       | 16.61      | 0.33  |
| ebufn_8 | combinational       | A           | cell_fall       | 35     | ss           | 0.908829  | 0.0137189     | 6.73       | 25.96      | 0.26  |
| ebufn_8 | combinational       | A           | rise_transition | 35     | ff           | 0.198739  | 0.0296754     | 0.29       | 2.78       | 0.10  |
| ebufn_8 | combinational       | A           | fall_transition | 35     | ff           | 1.21999   | 0.309382      | 2.63       | 9.73       | 0.27  |
| ebufn_8 | three_state_enable  | TE_B        | cell_rise       | 35     | ff           | 1.21999   | 0.307005      | 12.68      | 46.39      | 0.27  |
| ebufn_8 | three_state_enable  | TE_B        | cell_fall       | 35     | ff_cdm_10y   | 1.21999   | 0.306398      | 3.20       | 31.14      | 0.10  |
| ebufn_8 | three_state_enable  | TE_B        | rise_transition | 35     | ff_cdm_10y   | 1.21999   | 0.306398      | 10.60      | 40.85      | 0.26  |
| ebufn_8 | three_state_enable  | TE_B        | fall_transition | 35     | ff_cdm_10y   | 1.21999   | 0.306398      | 1.70       | 9.86       | 0.17  |
| ebufn_8 | three_state_disable | TE_B        | cell_rise       | 35     | tt_10y       | 0.106138  | 0.0500298     | 1.12       | 5.16       | 0.22  |
| ebufn_8 | three_state_disable | TE_B        | cell_fall       | 35     | ss           | 0.198739  | 0.0286746     | 0.32       | 3.31       | 0.10  |

The worst point of each corner is given below.

| corner     | points | worst table                                  | error (ps) | limit (ps) | share |
|------------|--------|----------------------------------------------|------------|------------|-------|
| tt         | 50     | three_state_enable rise_transition from TE_B | 12.58      | 48.97      | 0.26  |
| ss         | 50     | combinational cell_rise from A               | 5.27       | 16.17      | 0.33  |
| ff         | 50     | three_state_enable cell_rise from TE_B       | 12.68      | 46.39      | 0.27  |
| tt_10y     | 50     | three_state_disable cell_rise from TE_B      | 1.12       | 5.16       | 0.22  |
| ss_cdm_10y | 50     | combinational cell_rise from A               | 5.45       | 16.61      | 0.33  |
| ss_vdm_10y | 50     | combinational cell_rise from A               | 5.34       | 16.29      | 0.33  |
| ff_cdm_10y | 50     | combinational fall_transition from A         | 2.65       | 9.82       | 0.27  |

The worst error is 5.45 ps against a limit of 16.61 ps (0.33 of the limit), in the combinational cell_rise from A of ebufn_8 at ss_cdm_10y, slew 0.908829 ns and load 0.0131545 pF.

## 3. Left out

The following were left out on rows of the pending list.

- ebufn_8 at ff_vdm_10y left out, *:liberty:sky130_fd_sc_hd__ebufn_8/ff_vdm_10y/present on signoff/pending:9: the TE_B to Z three_state_disable cell_fall table gives 52.50 ps between grid points (TE_B slew 55.19 ps) where ngspice gives 59.09 ps, 6.59 ps apart against the 2.95 ps allowed, after the refinement gave the slew axis its eight added points, in snag run --cells ci at 97af2f2; the measured disable time drops from 59.03 ps at 54.85 ps slew to 45.97 ps at 55.53 ps, a step that no added grid point resolves; left out of the ff_vdm_10y library until the disable time holds between its grid points
