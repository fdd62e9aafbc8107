# Disable criterion search

Written by `python3 -m snag criterion` at commit 3a11610.

## 1. Method

ebufn_8 drives Z against a pull resistor to the other rail (to ground with A high, to VDD with A low) and a fixed load, from an operating point with TE_B low, and TE_B then rises over a ramp of slew/0.6. The fresh netlists of tt, ss and ff are run at every input slew of the kit's index_1, with pulls of 1, 2, 5, 10, 20, 50 kohm and loads of 0, 5, 10.25 fF. From TE_B's 50% crossing each transient times the current out of Z falling to 1, 5, 10, 20, 50% of its value at the start of the edge and Z moving from its enabled level by 5, 10, 20% of the supply.

A candidate is one pull, load and threshold. At each corner its error is |ours − kit| / |kit| over every entry of the kit's three_state_disable cell_rise and cell_fall tables, where ours is the time at the entry's slew, and the corner's median is taken. Candidates are ranked by their largest corner median, and ties go to the smaller pull, then the smaller load, then current before voltage, then the smaller percentage. The first is adopted only if its median is at most 25% at every corner.

The search ran 756 transients in 147.9 core-seconds. Every candidate is listed in `reports/disable_criterion.csv`.

## 2. Best candidates

The ten candidates of least largest corner median are given below.

| rank | pull (kohm) | load (fF) | threshold | tt (%) | ss (%) | ff (%) | largest (%) |
|---|---|---|---|---|---|---|---|
| 1 | 1 | 5 | current 5% of the enabled current | 5.2 | 21.9 | 15.6 | 21.9 |
| 2 | 1 | 0 | current 5% of the enabled current | 9.0 | 24.3 | 6.1 | 24.3 |
| 3 | 1 | 10.25 | current 5% of the enabled current | 9.1 | 18.9 | 24.5 | 24.5 |
| 4 | 2 | 0 | current 10% of the enabled current | 13.8 | 27.7 | 19.8 | 27.7 |
| 5 | 2 | 5 | current 10% of the enabled current | 18.1 | 20.6 | 29.0 | 29.0 |
| 6 | 1 | 10.25 | current 10% of the enabled current | 24.0 | 34.0 | 8.0 | 34.0 |
| 7 | 1 | 5 | current 10% of the enabled current | 26.5 | 35.9 | 11.9 | 35.9 |
| 8 | 10 | 0 | voltage 20% of the supply moved | 19.0 | 36.9 | 25.2 | 36.9 |
| 9 | 2 | 10.25 | current 10% of the enabled current | 21.7 | 16.9 | 36.9 | 36.9 |
| 10 | 1 | 0 | current 10% of the enabled current | 31.7 | 37.5 | 17.3 | 37.5 |

## 3. Best of each threshold

The best ranked candidate of each threshold is given below.

| rank | pull (kohm) | load (fF) | threshold | tt (%) | ss (%) | ff (%) | largest (%) |
|---|---|---|---|---|---|---|---|
| 73 | 1 | 0 | current 1% of the enabled current | 84.7 | 94.6 | 113.3 | 113.3 |
| 1 | 1 | 5 | current 5% of the enabled current | 5.2 | 21.9 | 15.6 | 21.9 |
| 4 | 2 | 0 | current 10% of the enabled current | 13.8 | 27.7 | 19.8 | 27.7 |
| 19 | 2 | 10.25 | current 20% of the enabled current | 27.8 | 45.5 | 29.0 | 45.5 |
| 16 | 10 | 10.25 | current 50% of the enabled current | 17.2 | 26.0 | 43.6 | 43.6 |
| 11 | 20 | 5 | voltage 5% of the supply moved | 22.2 | 39.2 | 31.4 | 39.2 |
| 12 | 10 | 10.25 | voltage 10% of the supply moved | 16.8 | 39.9 | 21.6 | 39.9 |
| 8 | 10 | 0 | voltage 20% of the supply moved | 19.0 | 36.9 | 25.2 | 36.9 |

## 4. Unreachable thresholds

3 candidates are not ranked. Against these pulls Z's enabled level lies closer to the opposite rail than the voltage threshold, so Z never moves that far and no time exists. They are listed below by threshold and pull, with the corners and tables concerned.

- voltage 20% of the supply moved at 1 kohm: ss cell_fall

## 5. Verdict

1 kohm, 5 fF, current 5% of the enabled current would be adopted, with a largest corner median of 21.9%.
