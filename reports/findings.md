# Ageing findings

Written by `python3 -m snag grade` at commit 5ead2d1.

## 1. Rule

Each aged corner is compared with the fresh corner of its process (tt with tt_10y, ss with ss_cdm_10y and ss_vdm_10y, ff with ff_cdm_10y and ff_vdm_10y), from the written Liberty files. Timing groups are matched on related pin, timing type, timing sense and condition, and every delay table (cell_rise, cell_fall) and output slew table (rise_transition, fall_transition) is compared at its grid points. Both libraries must have the same slew axis and the same load axis, otherwise the pair is refused. The load index of a three-state output is its total net capacitance, which includes the pin's own capacitance and so changes with age. Its loads are therefore compared and reported as the external load, the index less the pin capacitance of each library. An arc that the cell function sensitises in several states of the other inputs has a timing group for each state, named by its when condition, and each group is graded on its own.

The change at a point is Δ = aged − fresh in ps. A percentage Δ/fresh is given only where the fresh value is at least 10 ps, because a ratio near or below zero delay means nothing. Each row gives the largest Δ with its point and its percentage there, the largest percentage with its point, the median Δ over every point and the median percentage over the points that have one. The slew change is the largest Δ of the transition table of the same edge, with its percentage under the same rule.

A flat late derate of D = 0.05 covers a delay row when aged ≤ (1 + D)·fresh + ε at every point, with ε = 0.2 ps. A negative delay is scaled as set_timing_derate scales it. ε bounds the numerical noise of the aged-to-fresh difference. The step-halving test of inv_1 at ff and ff_vdm_10y at the fastest point of the library (10 ps, 0.5 fF) holds the change of aged − fresh at half the step below it. ε is not the 2 ps accuracy bound of a table. A row that is not covered gives its margin, the largest aged − (1 + D)·fresh in ps. Only the delay decides the verdict, as a delay derate does not scale slews.

An arc ages on an internal node when it passes through a stage of the cell that holds a PMOS and drives a node which is no pin of the cell and gates a device. Such an arc reads "open (wired view)" when the plain tables pass, because the plain netlist has no wiring or junction capacitance on that node, and "not covered" with its margin when they miss. The node between series devices of one stage does not count, because its missing capacitance slows the fresh and the aged stage alike.

The dcalc column is the slowdown that OpenSTA's report_dcalc gives for the same arc and edge in grade.v, where each input is driven by a support cell and each output is loaded by support-cell inputs. At each corner the design keeps the graded instances of the cells graded there and drops the rest. Each timing group takes the report_dcalc figure of its own related pin, timing type, sense and when condition.

## 2. Findings

The worst row of each cell is given below, named by its timing group, with the number of its rows that the derate does not cover.

| cell     | worst group                | edge | corner     | worst (%) | worst Δ (ps) | verdict     | rows | not covered |
|----------|----------------------------|------|------------|-----------|--------------|-------------|------|-------------|
| ebufn_8  | TE_B to Z enable           | rise | ff_cdm_10y | 92.9      | 167.68       | not covered | 12   | 10          |
| o311ai_2 | C1 to Y when !A1&!A2&A3&B1 | rise | ff_vdm_10y | 86.6      | 478.78       | not covered | 102  | 51          |
| nand2_1  | A to Y                     | rise | ff_vdm_10y | 81.2      | 491.48       | not covered | 20   | 10          |
| mux2i_1  | S to Y when !A0&A1         | rise | ff_vdm_10y | 80.3      | 636.97       | not covered | 60   | 34          |
| nand3b_1 | B to Y                     | rise | ff_vdm_10y | 78.2      | 493.34       | not covered | 30   | 18          |
| inv_1    | A to Y                     | rise | ff_vdm_10y | 75.8      | 490.88       | not covered | 10   | 5           |
| a2bb2o_4 | B2 to X when A1_N&A2_N&B1  | fall | ff_vdm_10y | 69.6      | 307.86       | not covered | 72   | 72          |
| buf_1    | A to X                     | fall | ff_vdm_10y | 67.8      | 203.75       | not covered | 10   | 9           |
| fa_1     | CIN to SUM when !A&!B      | rise | ff_vdm_10y | 53.1      | 378.07       | not covered | 108  | 108         |

The 424 rows below are sorted by worst slowdown, the largest percentage first and rows without a percentage last by their largest Δ.

| cell     | arc                          | edge | corner     | ageing   | worst Δ (ps) | worst Δ (%) | at slew, load                  | worst (%) | at slew, load                  | median Δ (ps) | median (%) | slew Δ (ps)       | slew (%) | dcalc (%) | 5% derate         | margin (ps) |
|----------|------------------------------|------|------------|----------|--------------|-------------|--------------------------------|-----------|--------------------------------|---------------|------------|-------------------|----------|-----------|-------------------|-------------|
| ebufn_8  | TE_B to Z enable             | rise | ff_cdm_10y | cdm 10 y | 167.68       | 14.2        | 1.5 ns, 0.3908 pF external     | 92.9      | 1.5 ns, 0.0005 pF external     | 27.14         | 15.0       | 144.15            | 16.3     | 14.7      | not covered       | 108.58      |
| o311ai_2 | C1 to Y when !A1&!A2&A3&B1   | rise | ff_vdm_10y | vdm 10 y | 478.78       | 37.9        | 1.5 ns, 0.1905 pF              | 86.6      | 1.5 ns, 0.0005 pF              | 110.32        | 49.5       | 530.57            | 58.5     | 43.8      | not covered       | 415.61      |
| o311ai_2 | C1 to Y when !A1&A2&A3&B1    | rise | ff_vdm_10y | vdm 10 y | 478.48       | 37.9        | 1.5 ns, 0.1905 pF              | 83.9      | 1.5 ns, 0.0005 pF              | 109.70        | 49.5       | 530.57            | 58.5     | 43.8      | not covered       | 415.30      |
| o311ai_2 | C1 to Y when A1&!A2&A3&B1    | rise | ff_vdm_10y | vdm 10 y | 478.48       | 37.9        | 1.5 ns, 0.1905 pF              | 83.9      | 1.5 ns, 0.0005 pF              | 109.70        | 49.5       | 530.57            | 58.5     | 43.8      | not covered       | 415.30      |
| o311ai_2 | C1 to Y when A1&!A2&!A3&B1   | rise | ff_vdm_10y | vdm 10 y | 478.42       | 37.9        | 1.5 ns, 0.1905 pF              | 83.8      | 1.5 ns, 0.0005 pF              | 109.16        | 49.0       | 532.52            | 57.4     | 43.1      | not covered       | 415.23      |
| o311ai_2 | C1 to Y when !A1&A2&!A3&B1   | rise | ff_vdm_10y | vdm 10 y | 478.44       | 37.9        | 1.5 ns, 0.1905 pF              | 83.7      | 1.5 ns, 0.0005 pF              | 109.09        | 49.0       | 531.92            | 58.0     | 43.0      | not covered       | 415.25      |
| o311ai_2 | C1 to Y when A1&A2&A3&B1     | rise | ff_vdm_10y | vdm 10 y | 478.37       | 37.9        | 1.5 ns, 0.1905 pF              | 83.0      | 1.5 ns, 0.0005 pF              | 109.49        | 49.5       | 530.57            | 58.5     | 43.8      | not covered       | 415.19      |
| nand2_1  | A to Y                       | rise | ff_vdm_10y | vdm 10 y | 491.48       | 38.2        | 1.5 ns, 0.09902 pF             | 81.2      | 1.5 ns, 0.0005 pF              | 107.04        | 48.2       | 550.04            | 58.5     | 46.8      | not covered       | 427.14      |
| o311ai_2 | C1 to Y when A1&A2&!A3&B1    | rise | ff_vdm_10y | vdm 10 y | 478.15       | 37.8        | 1.5 ns, 0.1905 pF              | 81.1      | 1.5 ns, 0.0005 pF              | 108.47        | 49.0       | 531.92            | 58.0     | 43.0      | not covered       | 414.95      |
| mux2i_1  | S to Y when !A0&A1           | rise | ff_vdm_10y | vdm 10 y | 636.97       | 53.6        | 1.5 ns, 0.04904 pF             | 80.3      | 1.5 ns, 0.0005 pF              | 176.57        | 60.4       | 602.42            | 68.5     | 61.1      | not covered       | 577.58      |
| o311ai_2 | B1 to Y when !A1&!A2&A3&C1   | rise | ff_vdm_10y | vdm 10 y | 480.61       | 37.9        | 1.5 ns, 0.1891 pF              | 79.4      | 1.5 ns, 0.0005 pF              | 117.18        | 49.3       | 530.87            | 58.5     | 43.3      | not covered       | 417.28      |
| o311ai_2 | A3 to Y                      | rise | ff_vdm_10y | vdm 10 y | 605.23       | 50.2        | 1.5 ns, 0.06133 pF             | 79.2      | 0.01 ns, 0.0005 pF             | 205.52        | 59.3       | 613.96            | 71.9     | 72.8      | not covered       | 544.95      |
| o311ai_2 | A1 to Y                      | rise | ff_vdm_10y | vdm 10 y | 710.21       | 63.4        | 1.5 ns, 0.06215 pF             | 78.6      | 1.5 ns, 0.0005 pF              | 243.78        | 67.2       | 621.32            | 71.8     | 67.6      | not covered       | 654.19      |
| nand3b_1 | B to Y                       | rise | ff_vdm_10y | vdm 10 y | 493.34       | 38.3        | 1.5 ns, 0.09795 pF             | 78.2      | 1.5 ns, 0.0005 pF              | 126.55        | 49.0       | 549.67            | 58.5     | 48.2      | not covered       | 428.90      |
| o311ai_2 | B1 to Y when A1&!A2&!A3&C1   | rise | ff_vdm_10y | vdm 10 y | 480.25       | 37.9        | 1.5 ns, 0.1891 pF              | 77.8      | 1.5 ns, 0.0005 pF              | 116.75        | 48.6       | 532.83            | 57.4     | 42.8      | not covered       | 416.90      |
| o311ai_2 | B1 to Y when !A1&A2&!A3&C1   | rise | ff_vdm_10y | vdm 10 y | 480.28       | 37.9        | 1.5 ns, 0.1891 pF              | 77.8      | 1.5 ns, 0.0005 pF              | 116.74        | 48.6       | 532.23            | 58.0     | 42.7      | not covered       | 416.93      |
| o311ai_2 | B1 to Y when !A1&A2&A3&C1    | rise | ff_vdm_10y | vdm 10 y | 480.30       | 37.9        | 1.5 ns, 0.1891 pF              | 77.6      | 1.5 ns, 0.0005 pF              | 116.95        | 49.3       | 530.87            | 58.5     | 43.3      | not covered       | 416.96      |
| o311ai_2 | B1 to Y when A1&!A2&A3&C1    | rise | ff_vdm_10y | vdm 10 y | 480.30       | 37.9        | 1.5 ns, 0.1891 pF              | 77.6      | 1.5 ns, 0.0005 pF              | 116.95        | 49.3       | 530.87            | 58.5     | 43.3      | not covered       | 416.96      |
| o311ai_2 | B1 to Y when A1&A2&A3&C1     | rise | ff_vdm_10y | vdm 10 y | 480.20       | 37.9        | 1.5 ns, 0.1891 pF              | 77.0      | 1.5 ns, 0.0005 pF              | 116.87        | 49.3       | 530.87            | 58.5     | 43.3      | not covered       | 416.86      |
| o311ai_2 | A2 to Y                      | rise | ff_vdm_10y | vdm 10 y | 678.53       | 56.2        | 1.5 ns, 0.06193 pF             | 76.7      | 0.01 ns, 0.06193 pF            | 219.39        | 63.7       | 619.31            | 71.8     | 68.3      | not covered       | 618.15      |
| o311ai_2 | B1 to Y when A1&A2&!A3&C1    | rise | ff_vdm_10y | vdm 10 y | 479.98       | 37.9        | 1.5 ns, 0.1891 pF              | 76.1      | 1.5 ns, 0.0005 pF              | 116.25        | 48.6       | 532.23            | 58.0     | 42.6      | not covered       | 416.63      |
| inv_1    | A to Y                       | rise | ff_vdm_10y | vdm 10 y | 490.88       | 38.1        | 1.5 ns, 0.09928 pF             | 75.8      | 1.117 ns, 0.0005 pF            | 100.12        | 49.4       | 550.16            | 58.5     | 46.5      | not covered       | 426.52      |
| nand2_1  | B to Y                       | rise | ff_vdm_10y | vdm 10 y | 492.92       | 38.2        | 1.5 ns, 0.09822 pF             | 75.8      | 1.5 ns, 0.0005 pF              | 96.99         | 47.8       | 549.80            | 58.5     | 46.0      | not covered       | 428.46      |
| nand3b_1 | C to Y                       | rise | ff_vdm_10y | vdm 10 y | 495.03       | 38.3        | 1.5 ns, 0.09721 pF             | 73.6      | 1.5 ns, 0.0005 pF              | 130.55        | 48.7       | 549.54            | 58.5     | 49.3      | not covered       | 430.45      |
| mux2i_1  | A1 to Y when A0&S            | rise | ff_vdm_10y | vdm 10 y | 564.17       | 46.0        | 1.5 ns, 0.04834 pF             | 71.2      | 0.01 ns, 0.04834 pF            | 169.45        | 57.2       | 594.11            | 68.5     | 62.7      | not covered       | 502.89      |
| mux2i_1  | A0 to Y when A1&!S           | rise | ff_vdm_10y | vdm 10 y | 564.15       | 46.0        | 1.5 ns, 0.04834 pF             | 71.2      | 0.01 ns, 0.04834 pF            | 169.44        | 57.2       | 594.08            | 68.5     | 64.0      | not covered       | 502.87      |
| mux2i_1  | A1 to Y when !A0&S           | rise | ff_vdm_10y | vdm 10 y | 552.63       | 45.6        | 1.5 ns, 0.04834 pF             | 71.0      | 0.01 ns, 0.04834 pF            | 155.67        | 57.0       | 587.91            | 67.3     | 60.8      | not covered       | 492.09      |
| mux2i_1  | A0 to Y when !A1&!S          | rise | ff_vdm_10y | vdm 10 y | 552.63       | 45.6        | 1.5 ns, 0.04834 pF             | 71.0      | 0.01 ns, 0.04834 pF            | 155.67        | 56.9       | 587.91            | 67.3     | 62.2      | not covered       | 492.09      |
| mux2i_1  | S to Y when A0&!A1           | rise | ff_vdm_10y | vdm 10 y | 465.26       | 68.3        | 0.08563 ns, 0.04904 pF         | 69.8      | 1.5 ns, 0.04904 pF             | 75.99         | 57.0       | 602.44            | 68.5     | 56.7      | not covered       | 431.48      |
| a2bb2o_4 | B2 to X when A1_N&A2_N&B1    | fall | ff_vdm_10y | vdm 10 y | 307.86       | 42.5        | 1.5 ns, 0.399 pF               | 69.6      | 1.5 ns, 0.0005 pF              | 90.58         | 44.9       | 10.09             | 16.3     | 44.2      | not covered       | 277.51      |
| a2bb2o_4 | B2 to X when !A1_N&A2_N&B1   | fall | ff_vdm_10y | vdm 10 y | 307.92       | 42.5        | 1.5 ns, 0.399 pF               | 69.6      | 1.5 ns, 0.0005 pF              | 90.63         | 44.9       | 10.10             | 16.3     | 44.2      | not covered       | 277.55      |
| a2bb2o_4 | B2 to X when A1_N&!A2_N&B1   | fall | ff_vdm_10y | vdm 10 y | 307.92       | 42.5        | 1.5 ns, 0.399 pF               | 69.6      | 1.5 ns, 0.0005 pF              | 90.63         | 44.9       | 10.10             | 16.3     | 44.2      | not covered       | 277.55      |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&!B2 | rise | ff_vdm_10y | vdm 10 y | 650.42       | 60.4        | 1.5 ns, 0.3996 pF              | 68.2      | 1.5 ns, 0.0005 pF              | 158.91        | 50.1       | 553.70            | 58.5     | 41.0      | not covered       | 596.58      |
| a2bb2o_4 | A1_N to X when !A2_N&B1&!B2  | rise | ff_vdm_10y | vdm 10 y | 650.28       | 60.4        | 1.5 ns, 0.3996 pF              | 68.1      | 1.5 ns, 0.0005 pF              | 158.88        | 50.1       | 553.70            | 58.5     | 40.9      | not covered       | 596.43      |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&B2  | rise | ff_vdm_10y | vdm 10 y | 651.37       | 60.2        | 1.5 ns, 0.3996 pF              | 67.9      | 1.5 ns, 0.0005 pF              | 160.07        | 49.9       | 553.70            | 58.5     | 40.9      | not covered       | 597.26      |
| buf_1    | A to X                       | fall | ff_vdm_10y | vdm 10 y | 203.75       | 46.0        | 1.5 ns, 0.04124 pF             | 67.8      | 1.5 ns, 0.0005 pF              | 55.83         | 35.8       | 7.97              | 8.3      | 19.9      | not covered       | 183.47      |
| a2bb2o_4 | B1 to X when A1_N&A2_N&B2    | fall | ff_vdm_10y | vdm 10 y | 320.89       | 42.3        | 1.5 ns, 0.3992 pF              | 66.7      | 1.5 ns, 0.0005 pF              | 99.48         | 46.5       | 11.20             | 17.8     | 47.6      | not covered       | 288.00      |
| a2bb2o_4 | B1 to X when !A1_N&A2_N&B2   | fall | ff_vdm_10y | vdm 10 y | 320.95       | 42.3        | 1.5 ns, 0.3992 pF              | 66.7      | 1.5 ns, 0.0005 pF              | 99.53         | 46.4       | 11.21             | 17.8     | 47.5      | not covered       | 288.03      |
| a2bb2o_4 | B1 to X when A1_N&!A2_N&B2   | fall | ff_vdm_10y | vdm 10 y | 320.95       | 42.3        | 1.5 ns, 0.3992 pF              | 66.7      | 1.5 ns, 0.0005 pF              | 99.53         | 46.4       | 11.21             | 17.8     | 47.5      | not covered       | 288.03      |
| mux2i_1  | S to Y when A0&!A1           | fall | ff_vdm_10y | vdm 10 y | 209.35       | 40.6        | 1.5 ns, 0.04904 pF             | 61.9      | 1.5 ns, 0.0005 pF              | 56.10         | 33.1       | 4.38              | 7.8      | 15.7      | not covered       | 187.76      |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&B2  | rise | ff_vdm_10y | vdm 10 y | 603.54       | 55.8        | 1.5 ns, 0.3996 pF              | 56.6      | 1.5 ns, 0.0005 pF              | 146.46        | 49.8       | 553.70            | 58.5     | 40.4      | not covered       | 549.46      |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&!B2 | rise | ff_vdm_10y | vdm 10 y | 601.53       | 55.9        | 1.5 ns, 0.3996 pF              | 56.6      | 1.5 ns, 0.0005 pF              | 144.85        | 50.0       | 553.71            | 58.5     | 40.5      | not covered       | 547.74      |
| a2bb2o_4 | A2_N to X when !A1_N&B1&!B2  | rise | ff_vdm_10y | vdm 10 y | 601.49       | 55.9        | 1.5 ns, 0.3996 pF              | 56.5      | 1.5 ns, 0.0005 pF              | 144.82        | 50.0       | 553.71            | 58.5     | 40.4      | not covered       | 547.68      |
| buf_1    | A to X                       | rise | ff_vdm_10y | vdm 10 y | 377.12       | 53.8        | 0.08563 ns, 0.08605 pF         | 54.8      | 0.01 ns, 0.08605 pF            | 15.87         | 32.0       | 542.00            | 56.6     | 39.3      | not covered       | 342.23      |
| nand3b_1 | A_N to Y                     | rise | ff_vdm_10y | vdm 10 y | 376.62       | 53.4        | 0.08563 ns, 0.09937 pF         | 54.5      | 0.01 ns, 0.09937 pF            | 20.53         | 33.6       | 553.40            | 58.5     | 37.9      | not covered       | 341.50      |
| ebufn_8  | TE_B to Z enable             | rise | tt_10y     | cdm 10 y | 218.38       | 14.3        | 1.5 ns, 0.4647 pF external     | 53.2      | 1.5 ns, 0.0005 pF external     | 45.51         | 15.6       | 204.80            | 16.2     | 14.8      | not covered       | 142.26      |
| fa_1     | CIN to SUM when !A&!B        | rise | ff_vdm_10y | vdm 10 y | 378.07       | 50.8        | 0.3584 ns, 0.09965 pF          | 53.1      | 0.01 ns, 0.09965 pF            | 24.89         | 30.6       | 552.67            | 58.4     | 33.6      | not covered       | 341.14      |
| fa_1     | B to SUM when !A&!CIN        | rise | ff_vdm_10y | vdm 10 y | 375.70       | 50.8        | 0.1752 ns, 0.09971 pF          | 53.0      | 0.01 ns, 0.09971 pF            | 26.82         | 26.3       | 552.76            | 58.5     | 30.8      | not covered       | 339.95      |
| fa_1     | CIN to SUM when A&B          | fall | ff_vdm_10y | vdm 10 y | 238.02       | 32.2        | 1.5 ns, 0.09965 pF             | 52.9      | 1.5 ns, 0.0005 pF              | 80.57         | 35.6       | 9.74              | 6.1      | 30.6      | not covered       | 208.66      |
| fa_1     | CIN to COUT when !A&B        | rise | ff_vdm_10y | vdm 10 y | 378.81       | 49.7        | 0.2668 ns, 0.09976 pF          | 52.8      | 0.01 ns, 0.09976 pF            | 35.38         | 24.3       | 553.05            | 58.4     | 33.4      | not covered       | 341.79      |
| fa_1     | A to SUM when !B&!CIN        | rise | ff_vdm_10y | vdm 10 y | 375.38       | 52.8        | 0.01 ns, 0.09977 pF            | 52.8      | 0.01 ns, 0.09977 pF            | 25.27         | 24.2       | 553.11            | 58.5     | 32.0      | not covered       | 339.80      |
| a2bb2o_4 | B2 to X when A1_N&A2_N&B1    | rise | ff_vdm_10y | vdm 10 y | 374.89       | 52.0        | 0.04185 ns, 0.399 pF           | 52.7      | 0.01 ns, 0.399 pF              | 12.60         | 14.7       | 553.10            | 58.4     | 20.8      | not covered       | 339.22      |
| a2bb2o_4 | B2 to X when !A1_N&A2_N&B1   | rise | ff_vdm_10y | vdm 10 y | 374.89       | 52.0        | 0.04185 ns, 0.399 pF           | 52.7      | 0.01 ns, 0.399 pF              | 12.60         | 14.7       | 553.10            | 58.4     | 20.8      | not covered       | 339.22      |
| a2bb2o_4 | B2 to X when A1_N&!A2_N&B1   | rise | ff_vdm_10y | vdm 10 y | 374.89       | 52.0        | 0.04185 ns, 0.399 pF           | 52.7      | 0.01 ns, 0.399 pF              | 12.60         | 14.7       | 553.10            | 58.4     | 20.8      | not covered       | 339.22      |
| fa_1     | B to COUT when !A&CIN        | rise | ff_vdm_10y | vdm 10 y | 378.75       | 49.8        | 0.3584 ns, 0.09969 pF          | 52.6      | 0.01 ns, 0.09969 pF            | 35.31         | 26.5       | 552.75            | 58.4     | 30.5      | not covered       | 341.30      |
| fa_1     | CIN to COUT when A&!B        | rise | ff_vdm_10y | vdm 10 y | 376.08       | 51.0        | 0.08563 ns, 0.09976 pF         | 52.6      | 0.01 ns, 0.09976 pF            | 30.25         | 22.0       | 553.08            | 58.4     | 32.0      | not covered       | 340.16      |
| a2bb2o_4 | B1 to X when !A1_N&A2_N&B2   | rise | ff_vdm_10y | vdm 10 y | 375.14       | 50.2        | 0.1752 ns, 0.3992 pF           | 52.5      | 0.01 ns, 0.3992 pF             | 16.96         | 16.0       | 553.31            | 58.5     | 22.6      | not covered       | 339.26      |
| a2bb2o_4 | B1 to X when A1_N&!A2_N&B2   | rise | ff_vdm_10y | vdm 10 y | 375.14       | 50.2        | 0.1752 ns, 0.3992 pF           | 52.5      | 0.01 ns, 0.3992 pF             | 16.96         | 16.0       | 553.31            | 58.5     | 22.6      | not covered       | 339.26      |
| a2bb2o_4 | B1 to X when A1_N&A2_N&B2    | rise | ff_vdm_10y | vdm 10 y | 375.14       | 51.2        | 0.08563 ns, 0.3992 pF          | 52.5      | 0.01 ns, 0.3992 pF             | 16.98         | 16.0       | 553.31            | 58.5     | 22.6      | not covered       | 339.25      |
| fa_1     | A to COUT when B&!CIN        | rise | ff_vdm_10y | vdm 10 y | 376.45       | 50.2        | 0.1752 ns, 0.0998 pF           | 52.4      | 0.01 ns, 0.0998 pF             | 25.72         | 23.5       | 553.22            | 58.5     | 31.5      | not covered       | 340.29      |
| fa_1     | A to COUT when !B&CIN        | rise | ff_vdm_10y | vdm 10 y | 376.65       | 50.1        | 0.1752 ns, 0.0998 pF           | 52.4      | 0.01 ns, 0.0998 pF             | 26.49         | 23.8       | 553.22            | 58.5     | 31.5      | not covered       | 340.35      |
| fa_1     | B to SUM when !A&CIN         | rise | ff_vdm_10y | vdm 10 y | 635.27       | 46.9        | 1.5 ns, 0.09971 pF             | 52.3      | 0.01 ns, 0.09971 pF            | 176.79        | 41.3       | 552.82            | 58.5     | 42.1      | not covered       | 567.61      |
| fa_1     | B to COUT when A&!CIN        | rise | ff_vdm_10y | vdm 10 y | 375.43       | 50.7        | 0.08563 ns, 0.09969 pF         | 52.3      | 0.01 ns, 0.09969 pF            | 28.75         | 21.3       | 552.66            | 58.4     | 29.0      | not covered       | 339.39      |
| fa_1     | B to SUM when A&CIN          | rise | ff_vdm_10y | vdm 10 y | 376.04       | 50.7        | 0.08563 ns, 0.09971 pF         | 52.0      | 0.01 ns, 0.09971 pF            | 24.10         | 21.8       | 552.93            | 58.4     | 28.1      | not covered       | 339.67      |
| fa_1     | A to SUM when !B&CIN         | rise | ff_vdm_10y | vdm 10 y | 643.74       | 50.1        | 1.5 ns, 0.09977 pF             | 52.0      | 0.01 ns, 0.09977 pF            | 178.84        | 42.2       | 553.09            | 58.5     | 41.4      | not covered       | 579.52      |
| fa_1     | CIN to SUM when A&B          | rise | ff_vdm_10y | vdm 10 y | 375.12       | 51.3        | 0.04185 ns, 0.09965 pF         | 51.9      | 0.01 ns, 0.09965 pF            | 18.66         | 17.7       | 552.79            | 58.4     | 29.4      | not covered       | 338.83      |
| fa_1     | CIN to SUM when !A&B         | rise | ff_vdm_10y | vdm 10 y | 629.29       | 47.3        | 1.5 ns, 0.09965 pF             | 51.9      | 0.01 ns, 0.09965 pF            | 166.00        | 39.2       | 552.45            | 58.5     | 40.9      | not covered       | 562.74      |
| fa_1     | A to SUM when B&CIN          | rise | ff_vdm_10y | vdm 10 y | 376.54       | 50.1        | 0.1752 ns, 0.09977 pF          | 51.8      | 0.01 ns, 0.09977 pF            | 26.86         | 23.8       | 553.23            | 58.5     | 28.8      | not covered       | 339.75      |
| fa_1     | A to SUM when B&!CIN         | rise | ff_vdm_10y | vdm 10 y | 639.45       | 50.0        | 1.5 ns, 0.09977 pF             | 51.5      | 0.01 ns, 0.09977 pF            | 173.90        | 41.4       | 553.09            | 58.5     | 39.8      | not covered       | 575.49      |
| fa_1     | CIN to SUM when A&!B         | rise | ff_vdm_10y | vdm 10 y | 612.90       | 47.3        | 1.5 ns, 0.09965 pF             | 51.1      | 0.01 ns, 0.09965 pF            | 151.40        | 36.7       | 552.45            | 58.5     | 37.5      | not covered       | 548.08      |
| fa_1     | A to SUM when !B&!CIN        | fall | ff_vdm_10y | vdm 10 y | 287.90       | 34.2        | 1.5 ns, 0.09977 pF             | 51.1      | 1.5 ns, 0.0005 pF              | 123.96        | 41.0       | 13.91             | 8.2      | 39.0      | not covered       | 248.03      |
| fa_1     | B to SUM when A&CIN          | fall | ff_vdm_10y | vdm 10 y | 254.08       | 32.8        | 1.5 ns, 0.09971 pF             | 51.0      | 1.5 ns, 0.0005 pF              | 86.90         | 36.9       | 8.80              | 10.2     | 34.9      | not covered       | 221.68      |
| fa_1     | B to SUM when A&!CIN         | rise | ff_vdm_10y | vdm 10 y | 626.47       | 50.4        | 1.5 ns, 0.09971 pF             | 50.8      | 0.01 ns, 0.09971 pF            | 161.84        | 40.2       | 552.79            | 58.5     | 36.5      | not covered       | 564.31      |
| fa_1     | B to COUT when A&!CIN        | fall | ff_vdm_10y | vdm 10 y | 255.06       | 31.3        | 1.5 ns, 0.09969 pF             | 49.3      | 1.5 ns, 0.0005 pF              | 88.70         | 35.7       | 13.96             | 8.2      | 32.5      | not covered       | 218.35      |
| fa_1     | A to SUM when B&CIN          | fall | ff_vdm_10y | vdm 10 y | 265.89       | 32.7        | 1.5 ns, 0.09977 pF             | 49.2      | 1.5 ns, 0.0005 pF              | 96.69         | 38.2       | 9.90              | 32.0     | 37.6      | not covered       | 230.96      |
| fa_1     | A to COUT when B&!CIN        | fall | ff_vdm_10y | vdm 10 y | 268.65       | 31.7        | 1.5 ns, 0.0998 pF              | 47.7      | 1.5 ns, 0.0005 pF              | 99.34         | 37.3       | 13.51             | 13.8     | 36.8      | not covered       | 229.79      |
| fa_1     | CIN to SUM when !A&!B        | fall | ff_vdm_10y | vdm 10 y | 273.71       | 28.9        | 1.5 ns, 0.09965 pF             | 47.5      | 0.01 ns, 0.0005 pF             | 115.72        | 34.4       | 13.95             | 30.6     | 42.0      | not covered       | 227.81      |
| fa_1     | A to COUT when !B&CIN        | fall | ff_vdm_10y | vdm 10 y | 269.75       | 31.7        | 1.5 ns, 0.0998 pF              | 47.2      | 1.5 ns, 0.0005 pF              | 101.02        | 37.4       | 13.53             | 13.9     | 37.3      | not covered       | 230.45      |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&B2  | fall | ff_vdm_10y | vdm 10 y | 74.22        | 19.9        | 0.01 ns, 0.3996 pF             | 47.2      | 0.01 ns, 0.0005 pF             | 51.66         | 38.6       | 11.22             | 17.8     | 43.2      | not covered       | 59.48       |
| nand3b_1 | A_N to Y                     | fall | ff_vdm_10y | vdm 10 y | 192.47       | 36.6        | 1.5 ns, 0.02191 pF             | 46.9      | 1.5 ns, 0.0005 pF              | 70.90         | 25.7       | 6.28              | 15.6     | 17.5      | not covered       | 167.76      |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&B2  | fall | ff_vdm_10y | vdm 10 y | 73.34        | 19.6        | 0.01 ns, 0.3996 pF             | 45.5      | 0.01 ns, 0.001299 pF           | 51.21         | 32.6       | 11.23             | 17.8     | 42.4      | not covered       | 58.50       |
| fa_1     | B to SUM when !A&!CIN        | fall | ff_vdm_10y | vdm 10 y | 284.31       | 31.3        | 1.5 ns, 0.09971 pF             | 44.9      | 1.5 ns, 0.0005 pF              | 118.15        | 38.6       | 13.91             | 27.5     | 39.1      | not covered       | 241.03      |
| a2bb2o_4 | A2_N to X when !A1_N&B1&!B2  | fall | ff_vdm_10y | vdm 10 y | 61.53        | 17.4        | 0.01 ns, 0.3996 pF             | 44.8      | 0.01 ns, 0.0005 pF             | 41.90         | 32.9       | 10.11             | 16.3     | 40.1      | not covered       | 47.86       |
| fa_1     | B to COUT when !A&CIN        | fall | ff_vdm_10y | vdm 10 y | 264.28       | 28.7        | 1.5 ns, 0.09969 pF             | 44.8      | 0.01 ns, 0.0005 pF             | 97.19         | 33.6       | 13.52             | 13.9     | 38.3      | not covered       | 220.63      |
| fa_1     | CIN to COUT when !A&B        | fall | ff_vdm_10y | vdm 10 y | 261.05       | 28.8        | 1.5 ns, 0.09976 pF             | 43.6      | 0.01 ns, 0.0005 pF             | 89.10         | 32.4       | 13.49             | 13.8     | 37.8      | not covered       | 218.24      |
| a2bb2o_4 | A1_N to X when !A2_N&B1&!B2  | fall | ff_vdm_10y | vdm 10 y | 60.66        | 17.0        | 0.01 ns, 0.3996 pF             | 43.0      | 0.01 ns, 0.0005 pF             | 41.37         | 27.9       | 10.11             | 16.3     | 39.3      | not covered       | 46.90       |
| fa_1     | CIN to COUT when A&!B        | fall | ff_vdm_10y | vdm 10 y | 243.19       | 27.5        | 1.5 ns, 0.09976 pF             | 42.2      | 1.5 ns, 0.0005 pF              | 75.43         | 30.5       | 14.48             | 8.5      | 32.8      | not covered       | 202.11      |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&!B2 | fall | ff_vdm_10y | vdm 10 y | 42.77        | 13.1        | 0.01 ns, 0.3996 pF             | 38.1      | 0.01 ns, 0.0005 pF             | 29.29         | 25.8       | 7.51              | 13.3     | 34.0      | not covered       | 32.23       |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&!B2 | fall | ff_vdm_10y | vdm 10 y | 42.03        | 12.8        | 0.01 ns, 0.3996 pF             | 36.0      | 0.01 ns, 0.0005 pF             | 28.63         | 21.5       | 7.52              | 13.3     | 33.4      | not covered       | 31.38       |
| fa_1     | CIN to SUM when !A&B         | fall | ff_vdm_10y | vdm 10 y | 76.39        | 17.4        | 0.01 ns, 0.09965 pF            | 33.5      | 0.01 ns, 0.001065 pF           | 56.59         | 22.4       | 10.76             | 36.0     | 31.0      | not covered       | 58.31       |
| fa_1     | B to SUM when !A&CIN         | fall | ff_vdm_10y | vdm 10 y | 77.10        | 17.5        | 0.01 ns, 0.09971 pF            | 33.2      | 0.01 ns, 0.001065 pF           | 59.90         | 23.9       | 9.90              | 32.0     | 29.7      | not covered       | 58.83       |
| fa_1     | A to SUM when !B&CIN         | fall | ff_vdm_10y | vdm 10 y | 65.88        | 15.6        | 0.01 ns, 0.09977 pF            | 30.9      | 0.01 ns, 0.001065 pF           | 51.96         | 21.1       | 8.82              | 10.2     | 29.3      | not covered       | 48.74       |
| fa_1     | CIN to SUM when A&!B         | fall | ff_vdm_10y | vdm 10 y | 63.78        | 15.3        | 0.01 ns, 0.09965 pF            | 30.5      | 0.01 ns, 0.001065 pF           | 43.61         | 17.6       | 8.83              | 10.3     | 27.7      | not covered       | 46.87       |
| inv_1    | A to Y                       | rise | ss_cdm_10y | cdm 10 y | 199.20       | 11.9        | 1.5 ns, 0.08823 pF             | 30.5      | 1.5 ns, 0.0005 pF              | 40.21         | 14.2       | 208.30            | 16.4     | 14.5      | not covered       | 116.64      |
| nand2_1  | A to Y                       | rise | ss_cdm_10y | cdm 10 y | 199.35       | 11.9        | 1.5 ns, 0.08795 pF             | 29.4      | 1.5 ns, 0.0005 pF              | 42.14         | 14.3       | 208.27            | 16.4     | 14.6      | not covered       | 116.78      |
| o311ai_2 | C1 to Y when !A1&!A2&A3&B1   | rise | tt_10y     | cdm 10 y | 179.23       | 11.3        | 1.5 ns, 0.2361 pF              | 28.7      | 1.5 ns, 0.0005 pF              | 33.56         | 14.2       | 191.80            | 15.3     | 12.0      | not covered       | 99.85       |
| o311ai_2 | C1 to Y when !A1&A2&A3&B1    | rise | tt_10y     | cdm 10 y | 179.15       | 11.3        | 1.5 ns, 0.2361 pF              | 28.2      | 1.5 ns, 0.0005 pF              | 33.47         | 14.2       | 191.80            | 15.3     | 12.0      | not covered       | 99.78       |
| o311ai_2 | C1 to Y when A1&!A2&A3&B1    | rise | tt_10y     | cdm 10 y | 179.15       | 11.3        | 1.5 ns, 0.2361 pF              | 28.2      | 1.5 ns, 0.0005 pF              | 33.47         | 14.2       | 191.80            | 15.3     | 12.0      | not covered       | 99.78       |
| o311ai_2 | C1 to Y when A1&A2&A3&B1     | rise | tt_10y     | cdm 10 y | 179.12       | 11.3        | 1.5 ns, 0.2361 pF              | 28.1      | 1.5 ns, 0.0005 pF              | 33.43         | 14.2       | 191.80            | 15.3     | 12.0      | not covered       | 99.76       |
| nand2_1  | A to Y                       | rise | tt_10y     | cdm 10 y | 183.03       | 11.4        | 1.5 ns, 0.1216 pF              | 27.7      | 1.5 ns, 0.0005 pF              | 41.48         | 14.1       | 197.12            | 15.4     | 13.2      | not covered       | 102.46      |
| o311ai_2 | C1 to Y when A1&!A2&!A3&B1   | rise | tt_10y     | cdm 10 y | 179.04       | 11.3        | 1.5 ns, 0.2361 pF              | 27.7      | 1.5 ns, 0.0005 pF              | 33.01         | 14.0       | 192.44            | 15.1     | 11.7      | not covered       | 99.65       |
| o311ai_2 | C1 to Y when !A1&A2&!A3&B1   | rise | tt_10y     | cdm 10 y | 179.05       | 11.3        | 1.5 ns, 0.2361 pF              | 27.7      | 1.5 ns, 0.0005 pF              | 32.95         | 14.0       | 192.20            | 15.2     | 11.8      | not covered       | 99.65       |
| inv_1    | A to Y                       | rise | tt_10y     | cdm 10 y | 182.81       | 11.4        | 1.5 ns, 0.1218 pF              | 27.3      | 1.5 ns, 0.0005 pF              | 35.63         | 14.2       | 197.04            | 15.4     | 13.1      | not covered       | 102.28      |
| o311ai_2 | C1 to Y when A1&A2&!A3&B1    | rise | tt_10y     | cdm 10 y | 178.98       | 11.3        | 1.5 ns, 0.2361 pF              | 27.2      | 1.5 ns, 0.0005 pF              | 32.88         | 14.0       | 192.21            | 15.2     | 11.7      | not covered       | 99.59       |
| fa_1     | A to SUM when B&!CIN         | fall | ff_vdm_10y | vdm 10 y | 52.59        | 12.7        | 0.01 ns, 0.09977 pF            | 27.2      | 0.01 ns, 0.0005 pF             | 37.76         | 16.3       | 10.93             | 6.8      | 23.5      | not covered       | 34.35       |
| fa_1     | B to SUM when A&!CIN         | fall | ff_vdm_10y | vdm 10 y | 51.71        | 12.4        | 0.02046 ns, 0.09971 pF         | 26.7      | 0.01 ns, 0.0005 pF             | 36.66         | 14.8       | 10.38             | 6.5      | 22.4      | not covered       | 33.64       |
| o311ai_2 | B1 to Y when !A1&!A2&A3&C1   | rise | tt_10y     | cdm 10 y | 179.86       | 11.3        | 1.5 ns, 0.2348 pF              | 25.3      | 1.5 ns, 0.0005 pF              | 43.01         | 14.0       | 191.98            | 15.4     | 12.3      | not covered       | 100.29      |
| o311ai_2 | C1 to Y when !A1&!A2&A3&B1   | rise | ff_cdm_10y | cdm 10 y | 127.57       | 10.1        | 1.5 ns, 0.1905 pF              | 25.1      | 1.5 ns, 0.0005 pF              | 30.40         | 13.4       | 132.80            | 14.6     | 11.1      | not covered       | 64.40       |
| o311ai_2 | B1 to Y when !A1&A2&A3&C1    | rise | tt_10y     | cdm 10 y | 179.78       | 11.3        | 1.5 ns, 0.2348 pF              | 25.1      | 1.5 ns, 0.0005 pF              | 42.92         | 14.0       | 191.98            | 15.4     | 12.3      | not covered       | 100.23      |
| o311ai_2 | B1 to Y when A1&!A2&A3&C1    | rise | tt_10y     | cdm 10 y | 179.78       | 11.3        | 1.5 ns, 0.2348 pF              | 25.1      | 1.5 ns, 0.0005 pF              | 42.92         | 14.0       | 191.98            | 15.4     | 12.3      | not covered       | 100.23      |
| o311ai_2 | B1 to Y when A1&A2&A3&C1     | rise | tt_10y     | cdm 10 y | 179.75       | 11.3        | 1.5 ns, 0.2348 pF              | 25.0      | 1.5 ns, 0.0005 pF              | 42.88         | 14.0       | 191.98            | 15.4     | 12.3      | not covered       | 100.20      |
| nand3b_1 | B to Y                       | rise | tt_10y     | cdm 10 y | 183.79       | 11.4        | 1.5 ns, 0.1207 pF              | 24.8      | 1.5 ns, 0.0005 pF              | 46.32         | 14.3       | 197.32            | 15.4     | 13.7      | not covered       | 103.01      |
| nand2_1  | B to Y                       | rise | ss_cdm_10y | cdm 10 y | 200.23       | 12.0        | 1.5 ns, 0.08728 pF             | 24.8      | 1.5 ns, 0.0005 pF              | 41.66         | 14.3       | 208.42            | 16.4     | 14.6      | not covered       | 117.22      |
| nand2_1  | B to Y                       | rise | tt_10y     | cdm 10 y | 183.60       | 11.4        | 1.5 ns, 0.1209 pF              | 24.8      | 1.5 ns, 0.0005 pF              | 44.17         | 13.9       | 197.22            | 15.4     | 13.1      | not covered       | 102.86      |
| o311ai_2 | B1 to Y when A1&!A2&!A3&C1   | rise | tt_10y     | cdm 10 y | 179.67       | 11.3        | 1.5 ns, 0.2348 pF              | 24.8      | 1.5 ns, 0.0005 pF              | 42.58         | 13.7       | 192.61            | 15.1     | 12.0      | not covered       | 100.09      |
| o311ai_2 | B1 to Y when !A1&A2&!A3&C1   | rise | tt_10y     | cdm 10 y | 179.68       | 11.3        | 1.5 ns, 0.2348 pF              | 24.7      | 1.5 ns, 0.0005 pF              | 42.55         | 13.8       | 192.39            | 15.2     | 12.1      | not covered       | 100.09      |
| o311ai_2 | B1 to Y when A1&A2&!A3&C1    | rise | tt_10y     | cdm 10 y | 179.61       | 11.3        | 1.5 ns, 0.2348 pF              | 24.5      | 1.5 ns, 0.0005 pF              | 42.46         | 13.7       | 192.39            | 15.2     | 12.0      | not covered       | 100.04      |
| nand3b_1 | B to Y                       | rise | ss_cdm_10y | cdm 10 y | 192.23       | 11.8        | 1.5 ns, 0.08253 pF             | 24.2      | 1.5 ns, 0.0005 pF              | 41.17         | 14.3       | 197.92            | 16.4     | 15.1      | not covered       | 111.49      |
| mux2i_1  | A1 to Y when !A0&S           | rise | ss_cdm_10y | cdm 10 y | 214.91       | 13.4        | 1.5 ns, 0.04025 pF             | 24.2      | 1.5 ns, 0.0005 pF              | 63.20         | 16.3       | 211.59            | 16.7     | 16.2      | not covered       | 134.83      |
| mux2i_1  | A0 to Y when !A1&!S          | rise | ss_cdm_10y | cdm 10 y | 214.95       | 13.4        | 1.5 ns, 0.04026 pF             | 24.2      | 1.5 ns, 0.0005 pF              | 63.21         | 16.3       | 211.65            | 16.7     | 16.4      | not covered       | 134.86      |
| mux2i_1  | S to Y when !A0&A1           | rise | tt_10y     | cdm 10 y | 220.33       | 14.4        | 1.5 ns, 0.05883 pF             | 24.1      | 1.5 ns, 0.0005 pF              | 63.41         | 15.9       | 205.55            | 16.3     | 15.1      | not covered       | 143.95      |
| o311ai_2 | C1 to Y when !A1&A2&A3&B1    | rise | ff_cdm_10y | cdm 10 y | 127.43       | 10.1        | 1.5 ns, 0.1905 pF              | 24.1      | 1.5 ns, 0.0005 pF              | 30.14         | 13.3       | 132.80            | 14.6     | 11.1      | not covered       | 64.25       |
| o311ai_2 | C1 to Y when A1&!A2&A3&B1    | rise | ff_cdm_10y | cdm 10 y | 127.43       | 10.1        | 1.5 ns, 0.1905 pF              | 24.1      | 1.5 ns, 0.0005 pF              | 30.14         | 13.3       | 132.80            | 14.6     | 11.1      | not covered       | 64.25       |
| o311ai_2 | C1 to Y when A1&!A2&!A3&B1   | rise | ff_cdm_10y | cdm 10 y | 127.39       | 10.1        | 1.5 ns, 0.1905 pF              | 23.9      | 1.5 ns, 0.0005 pF              | 29.95         | 13.2       | 133.42            | 14.4     | 10.8      | not covered       | 64.20       |
| o311ai_2 | C1 to Y when !A1&A2&!A3&B1   | rise | ff_cdm_10y | cdm 10 y | 127.39       | 10.1        | 1.5 ns, 0.1905 pF              | 23.9      | 1.5 ns, 0.0005 pF              | 29.95         | 13.2       | 133.19            | 14.5     | 10.8      | not covered       | 64.20       |
| o311ai_2 | C1 to Y when A1&A2&A3&B1     | rise | ff_cdm_10y | cdm 10 y | 127.37       | 10.1        | 1.5 ns, 0.1905 pF              | 23.7      | 1.5 ns, 0.0005 pF              | 30.10         | 13.3       | 132.80            | 14.6     | 11.1      | not covered       | 64.19       |
| mux2i_1  | S to Y when !A0&A1           | rise | ss_cdm_10y | cdm 10 y | 237.98       | 15.0        | 1.5 ns, 0.04074 pF             | 23.2      | 1.5 ns, 0.0005 pF              | 64.59         | 16.5       | 217.04            | 17.1     | 16.1      | not covered       | 158.41      |
| nand2_1  | A to Y                       | rise | ff_cdm_10y | cdm 10 y | 130.65       | 10.2        | 1.5 ns, 0.09902 pF             | 23.0      | 1.5 ns, 0.0005 pF              | 30.34         | 13.0       | 137.68            | 14.6     | 11.9      | not covered       | 66.31       |
| nand3b_1 | C to Y                       | rise | tt_10y     | cdm 10 y | 184.46       | 11.4        | 1.5 ns, 0.1201 pF              | 22.9      | 1.5 ns, 0.0005 pF              | 39.37         | 14.4       | 197.49            | 15.4     | 14.0      | not covered       | 103.49      |
| o311ai_2 | C1 to Y when A1&A2&!A3&B1    | rise | ff_cdm_10y | cdm 10 y | 127.26       | 10.1        | 1.5 ns, 0.1905 pF              | 22.9      | 1.5 ns, 0.0005 pF              | 29.83         | 13.2       | 133.19            | 14.5     | 10.8      | not covered       | 64.06       |
| mux2i_1  | A1 to Y when !A0&S           | rise | tt_10y     | cdm 10 y | 197.80       | 12.8        | 1.5 ns, 0.0577 pF              | 22.6      | 1.5 ns, 0.0005 pF              | 56.26         | 15.4       | 199.66            | 16.0     | 15.0      | not covered       | 120.61      |
| mux2i_1  | A0 to Y when !A1&!S          | rise | tt_10y     | cdm 10 y | 197.80       | 12.8        | 1.5 ns, 0.0577 pF              | 22.6      | 1.5 ns, 0.0005 pF              | 56.27         | 15.4       | 199.66            | 16.0     | 15.2      | not covered       | 120.61      |
| o311ai_2 | A1 to Y                      | rise | tt_10y     | cdm 10 y | 242.05       | 16.2        | 1.5 ns, 0.07505 pF             | 22.3      | 1.5 ns, 0.0005 pF              | 64.34         | 16.7       | 209.76            | 16.5     | 16.0      | not covered       | 167.43      |
| o311ai_2 | B1 to Y when !A1&!A2&A3&C1   | rise | ff_cdm_10y | cdm 10 y | 128.01       | 10.1        | 1.5 ns, 0.1891 pF              | 22.3      | 1.5 ns, 0.0005 pF              | 31.83         | 13.2       | 132.88            | 14.7     | 11.2      | not covered       | 64.68       |
| nand3b_1 | C to Y                       | rise | ss_cdm_10y | cdm 10 y | 194.88       | 11.9        | 1.5 ns, 0.08285 pF             | 21.9      | 1.5 ns, 0.0005 pF              | 43.97         | 14.6       | 200.23            | 16.4     | 15.5      | not covered       | 113.35      |
| nand3b_1 | B to Y                       | rise | ff_cdm_10y | cdm 10 y | 131.25       | 10.2        | 1.5 ns, 0.09795 pF             | 21.9      | 1.5 ns, 0.0005 pF              | 35.35         | 13.1       | 137.58            | 14.6     | 12.2      | not covered       | 66.81       |
| mux2i_1  | A1 to Y when A0&S            | rise | ss_cdm_10y | cdm 10 y | 220.74       | 13.6        | 1.5 ns, 0.04025 pF             | 21.7      | 1.5 ns, 0.0005 pF              | 67.81         | 16.5       | 214.35            | 17.1     | 16.8      | not covered       | 139.34      |
| mux2i_1  | A0 to Y when A1&!S           | rise | ss_cdm_10y | cdm 10 y | 220.76       | 13.6        | 1.5 ns, 0.04026 pF             | 21.7      | 1.5 ns, 0.0005 pF              | 67.80         | 16.5       | 214.40            | 17.1     | 16.9      | not covered       | 139.35      |
| o311ai_2 | B1 to Y when A1&!A2&!A3&C1   | rise | ff_cdm_10y | cdm 10 y | 127.83       | 10.1        | 1.5 ns, 0.1891 pF              | 21.6      | 1.5 ns, 0.0005 pF              | 31.55         | 13.0       | 133.50            | 14.4     | 10.9      | not covered       | 64.48       |
| o311ai_2 | B1 to Y when !A1&A2&!A3&C1   | rise | ff_cdm_10y | cdm 10 y | 127.84       | 10.1        | 1.5 ns, 0.1891 pF              | 21.6      | 1.5 ns, 0.0005 pF              | 31.54         | 13.0       | 133.26            | 14.5     | 10.9      | not covered       | 64.49       |
| mux2i_1  | A0 to Y when A1&!S           | rise | tt_10y     | cdm 10 y | 201.60       | 12.9        | 1.5 ns, 0.0577 pF              | 21.6      | 1.5 ns, 0.0005 pF              | 60.25         | 15.6       | 201.52            | 16.2     | 15.8      | not covered       | 123.50      |
| mux2i_1  | A1 to Y when A0&S            | rise | tt_10y     | cdm 10 y | 201.62       | 12.9        | 1.5 ns, 0.0577 pF              | 21.6      | 1.5 ns, 0.0005 pF              | 60.25         | 15.6       | 201.52            | 16.2     | 15.5      | not covered       | 123.51      |
| o311ai_2 | A1 to Y                      | rise | ff_cdm_10y | cdm 10 y | 183.59       | 16.4        | 1.5 ns, 0.06215 pF             | 21.6      | 1.5 ns, 0.0005 pF              | 67.17         | 17.1       | 146.42            | 16.9     | 16.1      | not covered       | 127.57      |
| o311ai_2 | B1 to Y when !A1&A2&A3&C1    | rise | ff_cdm_10y | cdm 10 y | 127.86       | 10.1        | 1.5 ns, 0.1891 pF              | 21.5      | 1.5 ns, 0.0005 pF              | 31.71         | 13.2       | 132.89            | 14.7     | 11.2      | not covered       | 64.52       |
| o311ai_2 | B1 to Y when A1&!A2&A3&C1    | rise | ff_cdm_10y | cdm 10 y | 127.86       | 10.1        | 1.5 ns, 0.1891 pF              | 21.5      | 1.5 ns, 0.0005 pF              | 31.71         | 13.2       | 132.89            | 14.7     | 11.2      | not covered       | 64.52       |
| buf_1    | A to X                       | fall | tt_10y     | cdm 10 y | 76.38        | 16.2        | 1.5 ns, 0.02176 pF             | 21.4      | 1.5 ns, 0.0005 pF              | 16.54         | 8.4        | 2.00              | 5.9      | 5.1       | not covered       | 56.32       |
| mux2i_1  | S to Y when !A0&A1           | rise | ff_cdm_10y | cdm 10 y | 166.09       | 14.0        | 1.5 ns, 0.04904 pF             | 21.3      | 1.5 ns, 0.0005 pF              | 48.82         | 15.7       | 144.11            | 16.4     | 14.8      | not covered       | 106.70      |
| o311ai_2 | B1 to Y when A1&A2&A3&C1     | rise | ff_cdm_10y | cdm 10 y | 127.82       | 10.1        | 1.5 ns, 0.1891 pF              | 21.3      | 1.5 ns, 0.0005 pF              | 31.67         | 13.2       | 132.88            | 14.7     | 11.2      | not covered       | 64.48       |
| buf_1    | A to X                       | fall | ss_cdm_10y | cdm 10 y | 95.06        | 16.1        | 1.5 ns, 0.01706 pF             | 21.2      | 1.5 ns, 0.0005 pF              | 12.31         | 8.3        | 1.07              | 2.6      | 5.2       | not covered       | 71.65       |
| o311ai_2 | B1 to Y when A1&A2&!A3&C1    | rise | ff_cdm_10y | cdm 10 y | 127.69       | 10.1        | 1.5 ns, 0.1891 pF              | 20.9      | 1.5 ns, 0.0005 pF              | 31.43         | 13.0       | 133.26            | 14.5     | 10.9      | not covered       | 64.34       |
| inv_1    | A to Y                       | rise | ff_cdm_10y | cdm 10 y | 130.31       | 10.1        | 1.5 ns, 0.09928 pF             | 20.8      | 1.5 ns, 0.0005 pF              | 27.54         | 13.3       | 137.71            | 14.6     | 11.8      | not covered       | 65.95       |
| nand2_1  | B to Y                       | rise | ff_cdm_10y | cdm 10 y | 131.00       | 10.2        | 1.5 ns, 0.09822 pF             | 20.8      | 1.5 ns, 0.0005 pF              | 26.33         | 12.9       | 137.61            | 14.7     | 11.8      | not covered       | 66.54       |
| o311ai_2 | A2 to Y                      | rise | tt_10y     | cdm 10 y | 233.55       | 15.0        | 1.5 ns, 0.0748 pF              | 20.6      | 1.5 ns, 0.0005 pF              | 62.64         | 16.6       | 209.11            | 16.5     | 16.2      | not covered       | 155.50      |
| nand3b_1 | C to Y                       | rise | ff_cdm_10y | cdm 10 y | 131.66       | 10.2        | 1.5 ns, 0.09721 pF             | 20.4      | 1.5 ns, 0.0005 pF              | 36.49         | 13.2       | 137.55            | 14.7     | 12.5      | not covered       | 67.08       |
| mux2i_1  | S to Y when A0&!A1           | fall | tt_10y     | cdm 10 y | 77.89        | 12.3        | 1.5 ns, 0.0443 pF              | 19.8      | 1.5 ns, 0.0005 pF              | 16.40         | 6.7        | 0.55              | 0.7      | 3.3       | not covered       | 56.98       |
| a2bb2o_4 | B2 to X when A1_N&A2_N&B1    | fall | tt_10y     | cdm 10 y | 100.87       | 10.2        | 1.5 ns, 0.4922 pF              | 19.6      | 1.5 ns, 0.0005 pF              | 22.79         | 11.6       | 2.58              | 2.8      | 11.3      | not covered       | 73.82       |
| a2bb2o_4 | B2 to X when !A1_N&A2_N&B1   | fall | tt_10y     | cdm 10 y | 100.89       | 10.2        | 1.5 ns, 0.4922 pF              | 19.6      | 1.5 ns, 0.0005 pF              | 22.82         | 11.5       | 2.58              | 2.8      | 11.2      | not covered       | 73.83       |
| a2bb2o_4 | B2 to X when A1_N&!A2_N&B1   | fall | tt_10y     | cdm 10 y | 100.89       | 10.2        | 1.5 ns, 0.4922 pF              | 19.6      | 1.5 ns, 0.0005 pF              | 22.82         | 11.5       | 2.58              | 2.8      | 11.2      | not covered       | 73.83       |
| o311ai_2 | A2 to Y                      | rise | ff_cdm_10y | cdm 10 y | 174.38       | 14.4        | 1.5 ns, 0.06193 pF             | 19.5      | 1.5 ns, 0.0005 pF              | 57.35         | 16.6       | 145.94            | 16.9     | 16.3      | not covered       | 114.00      |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&!B2 | rise | tt_10y     | cdm 10 y | 241.11       | 17.2        | 1.5 ns, 0.4932 pF              | 19.4      | 1.5 ns, 0.0005 pF              | 35.78         | 12.7       | 199.52            | 15.3     | 10.3      | not covered       | 170.96      |
| a2bb2o_4 | A1_N to X when !A2_N&B1&!B2  | rise | tt_10y     | cdm 10 y | 241.06       | 17.2        | 1.5 ns, 0.4932 pF              | 19.4      | 1.5 ns, 0.0005 pF              | 35.77         | 12.7       | 199.52            | 15.3     | 10.2      | not covered       | 170.90      |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&B2  | rise | tt_10y     | cdm 10 y | 241.42       | 17.1        | 1.5 ns, 0.4932 pF              | 19.4      | 1.5 ns, 0.0005 pF              | 36.18         | 12.7       | 199.52            | 15.3     | 10.3      | not covered       | 170.91      |
| a2bb2o_4 | B2 to X when A1_N&A2_N&B1    | fall | ff_cdm_10y | cdm 10 y | 85.75        | 11.8        | 1.5 ns, 0.399 pF               | 19.1      | 1.5 ns, 0.0005 pF              | 25.28         | 11.8       | 2.50              | 5.4      | 11.1      | not covered       | 60.69       |
| a2bb2o_4 | B2 to X when !A1_N&A2_N&B1   | fall | ff_cdm_10y | cdm 10 y | 85.77        | 11.8        | 1.5 ns, 0.399 pF               | 19.1      | 1.5 ns, 0.0005 pF              | 25.29         | 11.8       | 2.50              | 5.4      | 11.1      | not covered       | 60.69       |
| a2bb2o_4 | B2 to X when A1_N&!A2_N&B1   | fall | ff_cdm_10y | cdm 10 y | 85.77        | 11.8        | 1.5 ns, 0.399 pF               | 19.1      | 1.5 ns, 0.0005 pF              | 25.29         | 11.8       | 2.50              | 5.4      | 11.1      | not covered       | 60.69       |
| mux2i_1  | S to Y when A0&!A1           | fall | ss_cdm_10y | cdm 10 y | 94.55        | 13.6        | 1.5 ns, 0.02173 pF             | 19.1      | 1.5 ns, 0.0005 pF              | 11.29         | 5.8        | -0.69             | -1.6     | 3.0       | not covered       | 69.31       |
| o311ai_2 | A3 to Y                      | rise | tt_10y     | cdm 10 y | 215.69       | 13.8        | 1.5 ns, 0.07422 pF             | 19.1      | 0.01 ns, 0.0005 pF             | 57.80         | 16.5       | 207.60            | 16.5     | 17.2      | not covered       | 137.57      |
| o311ai_2 | A3 to Y                      | rise | ff_cdm_10y | cdm 10 y | 151.78       | 12.6        | 1.5 ns, 0.06133 pF             | 18.7      | 0.01 ns, 0.0005 pF             | 54.84         | 15.7       | 144.80            | 17.0     | 17.3      | not covered       | 91.50       |
| a2bb2o_4 | B1 to X when A1_N&A2_N&B2    | fall | tt_10y     | cdm 10 y | 104.26       | 10.2        | 1.5 ns, 0.4925 pF              | 18.6      | 1.5 ns, 0.0005 pF              | 26.35         | 12.0       | 2.73              | 2.9      | 12.1      | not covered       | 74.73       |
| a2bb2o_4 | B1 to X when !A1_N&A2_N&B2   | fall | tt_10y     | cdm 10 y | 104.29       | 10.2        | 1.5 ns, 0.4925 pF              | 18.6      | 1.5 ns, 0.0005 pF              | 26.38         | 12.0       | 2.71              | 2.9      | 12.0      | not covered       | 74.74       |
| a2bb2o_4 | B1 to X when A1_N&!A2_N&B2   | fall | tt_10y     | cdm 10 y | 104.29       | 10.2        | 1.5 ns, 0.4925 pF              | 18.6      | 1.5 ns, 0.0005 pF              | 26.38         | 12.0       | 2.71              | 2.9      | 12.0      | not covered       | 74.74       |
| mux2i_1  | A0 to Y when A1&!S           | rise | ff_cdm_10y | cdm 10 y | 143.73       | 11.7        | 1.5 ns, 0.04834 pF             | 18.5      | 1.5 ns, 0.0005 pF              | 47.57         | 15.2       | 142.11            | 16.4     | 15.4      | not covered       | 82.45       |
| mux2i_1  | A1 to Y when A0&S            | rise | ff_cdm_10y | cdm 10 y | 143.73       | 11.7        | 1.5 ns, 0.04834 pF             | 18.5      | 1.5 ns, 0.0005 pF              | 47.56         | 15.2       | 142.11            | 16.4     | 15.2      | not covered       | 82.45       |
| a2bb2o_4 | B1 to X when A1_N&A2_N&B2    | fall | ff_cdm_10y | cdm 10 y | 90.08        | 11.9        | 1.5 ns, 0.3992 pF              | 18.5      | 1.5 ns, 0.0005 pF              | 27.33         | 12.0       | 2.75              | 5.8      | 11.8      | not covered       | 62.99       |
| a2bb2o_4 | B1 to X when !A1_N&A2_N&B2   | fall | ff_cdm_10y | cdm 10 y | 90.10        | 11.9        | 1.5 ns, 0.3992 pF              | 18.5      | 1.5 ns, 0.0005 pF              | 27.34         | 12.0       | 2.75              | 5.8      | 11.8      | not covered       | 63.00       |
| a2bb2o_4 | B1 to X when A1_N&!A2_N&B2   | fall | ff_cdm_10y | cdm 10 y | 90.10        | 11.9        | 1.5 ns, 0.3992 pF              | 18.5      | 1.5 ns, 0.0005 pF              | 27.34         | 12.0       | 2.75              | 5.8      | 11.8      | not covered       | 63.00       |
| buf_1    | A to X                       | fall | ff_cdm_10y | cdm 10 y | 54.98        | 14.5        | 1.5 ns, 0.01977 pF             | 18.4      | 1.5 ns, 0.0005 pF              | 16.36         | 10.4       | 1.71              | 2.9      | 5.1       | not covered       | 38.35       |
| mux2i_1  | S to Y when A0&!A1           | rise | ss_cdm_10y | cdm 10 y | 185.61       | 17.8        | 0.08563 ns, 0.04074 pF         | 18.3      | 0.01 ns, 0.04074 pF            | 32.43         | 13.6       | 216.96            | 17.1     | 15.0      | not covered       | 134.90      |
| ebufn_8  | TE_B to Z enable             | fall | tt_10y     | cdm 10 y | 93.66        | 10.5        | 1.5 ns, 0.4647 pF external     | 18.2      | 1.5 ns, 0.0005 pF external     | 16.14         | 10.0       | 1.99              | 2.0      | 8.0       | not covered       | 64.55       |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&!B2 | rise | ff_cdm_10y | cdm 10 y | 167.63       | 15.6        | 1.5 ns, 0.3996 pF              | 18.1      | 1.5 ns, 0.0005 pF              | 44.19         | 13.5       | 138.59            | 14.6     | 10.1      | not covered       | 113.79      |
| a2bb2o_4 | A1_N to X when !A2_N&B1&!B2  | rise | ff_cdm_10y | cdm 10 y | 167.59       | 15.6        | 1.5 ns, 0.3996 pF              | 18.1      | 1.5 ns, 0.0005 pF              | 44.16         | 13.5       | 138.59            | 14.6     | 10.1      | not covered       | 113.74      |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&B2  | rise | ff_cdm_10y | cdm 10 y | 167.94       | 15.5        | 1.5 ns, 0.3996 pF              | 18.0      | 1.5 ns, 0.0005 pF              | 44.51         | 13.5       | 138.59            | 14.6     | 10.1      | not covered       | 113.83      |
| mux2i_1  | A1 to Y when !A0&S           | rise | ff_cdm_10y | cdm 10 y | 141.08       | 11.7        | 1.5 ns, 0.04834 pF             | 18.0      | 1.5 ns, 0.0009607 pF           | 43.64         | 14.9       | 140.74            | 16.1     | 14.6      | not covered       | 80.54       |
| mux2i_1  | A0 to Y when !A1&!S          | rise | ff_cdm_10y | cdm 10 y | 141.08       | 11.7        | 1.5 ns, 0.04834 pF             | 18.0      | 1.5 ns, 0.0009607 pF           | 43.64         | 14.9       | 140.74            | 16.1     | 14.9      | not covered       | 80.54       |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&B2  | rise | tt_10y     | cdm 10 y | 232.45       | 16.5        | 1.5 ns, 0.4932 pF              | 17.6      | 1.5 ns, 0.0005 pF              | 34.50         | 12.5       | 199.51            | 15.3     | 10.3      | not covered       | 161.92      |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&!B2 | rise | tt_10y     | cdm 10 y | 231.80       | 16.5        | 1.5 ns, 0.4932 pF              | 17.6      | 1.5 ns, 0.0005 pF              | 34.11         | 12.6       | 199.51            | 15.3     | 10.2      | not covered       | 161.64      |
| a2bb2o_4 | A2_N to X when !A1_N&B1&!B2  | rise | tt_10y     | cdm 10 y | 231.77       | 16.5        | 1.5 ns, 0.4932 pF              | 17.5      | 1.5 ns, 0.0005 pF              | 34.09         | 12.6       | 199.51            | 15.3     | 10.2      | not covered       | 161.59      |
| mux2i_1  | S to Y when A0&!A1           | rise | tt_10y     | cdm 10 y | 168.55       | 17.4        | 0.01 ns, 0.05883 pF            | 17.4      | 0.01 ns, 0.05883 pF            | 29.78         | 13.4       | 205.59            | 16.3     | 14.0      | not covered       | 120.10      |
| ebufn_8  | TE_B to Z enable             | fall | ff_cdm_10y | cdm 10 y | 76.36        | 11.6        | 1.5 ns, 0.3908 pF external     | 17.3      | 1.5 ns, 0.0005 pF external     | 11.51         | 9.4        | 3.96              | 3.2      | 8.0       | not covered       | 48.27       |
| fa_1     | CIN to SUM when A&B          | fall | tt_10y     | cdm 10 y | 96.91        | 9.2         | 1.5 ns, 0.1229 pF              | 17.1      | 1.5 ns, 0.0005 pF              | 30.42         | 10.4       | 3.80              | 2.7      | 9.2       | not covered       | 66.52       |
| mux2i_1  | S to Y when A0&!A1           | fall | ff_cdm_10y | cdm 10 y | 56.70        | 12.0        | 1.5 ns, 0.03726 pF             | 17.0      | 1.5 ns, 0.0005 pF              | 16.49         | 9.6        | 0.86              | 1.5      | 3.7       | not covered       | 38.47       |
| nand3b_1 | A_N to Y                     | rise | ss_cdm_10y | cdm 10 y | 158.22       | 15.2        | 0.3584 ns, 0.0846 pF           | 17.0      | 0.01 ns, 0.0846 pF             | 16.26         | 9.0        | 201.15            | 16.4     | 10.8      | not covered       | 111.10      |
| ebufn_8  | A to Z                       | rise | tt_10y     | cdm 10 y | 170.16       | 15.9        | 0.2668 ns, 0.4734 pF external  | 17.0      | 0.01 ns, 0.4734 pF external    | 7.35          | 6.3        | 208.60            | 16.2     | 13.4      | not covered       | 119.78      |
| mux2i_1  | S to Y when A0&!A1           | rise | ff_cdm_10y | cdm 10 y | 111.80       | 16.5        | 0.04185 ns, 0.04904 pF         | 16.7      | 0.01 ns, 0.04904 pF            | 15.87         | 12.7       | 144.11            | 16.4     | 13.6      | not covered       | 78.32       |
| buf_1    | A to X                       | rise | ss_cdm_10y | cdm 10 y | 159.38       | 15.6        | 0.1752 ns, 0.06999 pF          | 16.5      | 0.01 ns, 0.06999 pF            | 13.56         | 9.0        | 203.90            | 15.7     | 11.5      | not covered       | 110.89      |
| ebufn_8  | A to Z                       | rise | ff_cdm_10y | cdm 10 y | 112.49       | 15.6        | 0.1752 ns, 0.3941 pF external  | 16.4      | 0.01 ns, 0.3941 pF external    | 6.69          | 6.3        | 145.35            | 16.3     | 13.3      | not covered       | 78.11       |
| fa_1     | A to SUM when !B&!CIN        | fall | tt_10y     | cdm 10 y | 118.36       | 9.9         | 1.5 ns, 0.1231 pF              | 16.3      | 1.5 ns, 0.0005 pF              | 51.04         | 12.5       | 5.67              | 12.5     | 11.9      | not covered       | 77.72       |
| fa_1     | B to SUM when A&CIN          | fall | tt_10y     | cdm 10 y | 101.61       | 9.3         | 1.5 ns, 0.123 pF               | 16.2      | 1.5 ns, 0.0005 pF              | 35.41         | 11.4       | 3.26              | 2.5      | 10.8      | not covered       | 68.15       |
| nand3b_1 | A_N to Y                     | fall | tt_10y     | cdm 10 y | 80.60        | 11.4        | 1.5 ns, 0.02547 pF             | 16.1      | 1.5 ns, 0.0005 pF              | 12.32         | 7.2        | 1.68              | 3.2      | 5.1       | not covered       | 54.42       |
| ebufn_8  | A to Z                       | fall | tt_10y     | cdm 10 y | 89.75        | 9.8         | 1.5 ns, 0.4734 pF external     | 16.1      | 1.5 ns, 0.0005 pF external     | 17.43         | 9.1        | 2.23              | 4.1      | 7.8       | not covered       | 59.84       |
| fa_1     | B to COUT when A&!CIN        | fall | tt_10y     | cdm 10 y | 102.14       | 8.9         | 1.5 ns, 0.1229 pF              | 15.7      | 1.5 ns, 0.0005 pF              | 35.02         | 10.7       | 5.41              | 3.5      | 9.8       | not covered       | 65.68       |
| nand3b_1 | A_N to Y                     | rise | tt_10y     | cdm 10 y | 148.53       | 15.0        | 0.1752 ns, 0.1227 pF           | 15.7      | 0.01 ns, 0.1227 pF             | 8.95          | 8.7        | 199.35            | 15.3     | 10.0      | not covered       | 100.96      |
| ebufn_8  | A to Z                       | fall | ff_cdm_10y | cdm 10 y | 74.83        | 11.1        | 1.5 ns, 0.3941 pF external     | 15.6      | 1.5 ns, 0.0005 pF external     | 17.28         | 9.2        | 3.45              | 5.3      | 7.6       | not covered       | 47.49       |
| fa_1     | A to SUM when B&CIN          | fall | tt_10y     | cdm 10 y | 105.48       | 9.3         | 1.5 ns, 0.1231 pF              | 15.5      | 1.5 ns, 0.0005 pF              | 37.16         | 11.6       | 3.78              | 12.9     | 11.5      | not covered       | 69.12       |
| nand3b_1 | A_N to Y                     | fall | ss_cdm_10y | cdm 10 y | 107.12       | 11.1        | 1.5 ns, 0.01953 pF             | 15.4      | 1.5 ns, 0.0005 pF              | 19.37         | 8.3        | 1.56              | 3.9      | 6.5       | not covered       | 71.88       |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&B2  | rise | ff_cdm_10y | cdm 10 y | 156.73       | 14.5        | 1.5 ns, 0.3996 pF              | 15.3      | 1.5 ns, 0.0005 pF              | 41.13         | 12.9       | 138.59            | 14.6     | 10.1      | not covered       | 102.65      |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&!B2 | rise | ff_cdm_10y | cdm 10 y | 156.13       | 14.5        | 1.5 ns, 0.3996 pF              | 15.3      | 1.5 ns, 0.0005 pF              | 40.62         | 13.0       | 138.60            | 14.6     | 10.0      | not covered       | 102.34      |
| buf_1    | A to X                       | rise | tt_10y     | cdm 10 y | 144.61       | 14.9        | 0.08563 ns, 0.09845 pF         | 15.3      | 0.01 ns, 0.09845 pF            | 8.78          | 8.7        | 192.53            | 14.7     | 10.3      | not covered       | 97.20       |
| a2bb2o_4 | A2_N to X when !A1_N&B1&!B2  | rise | ff_cdm_10y | cdm 10 y | 156.12       | 14.5        | 1.5 ns, 0.3996 pF              | 15.3      | 1.5 ns, 0.0005 pF              | 40.61         | 12.9       | 138.59            | 14.6     | 10.0      | not covered       | 102.31      |
| fa_1     | CIN to SUM when !A&!B        | rise | tt_10y     | cdm 10 y | 149.45       | 14.0        | 0.5458 ns, 0.1229 pF           | 15.2      | 0.01 ns, 0.1229 pF             | 12.74         | 7.0        | 198.90            | 15.3     | 8.7       | not covered       | 99.68       |
| fa_1     | B to SUM when !A&!CIN        | rise | tt_10y     | cdm 10 y | 148.18       | 14.0        | 0.3584 ns, 0.123 pF            | 15.1      | 0.01 ns, 0.123 pF              | 10.74         | 6.2        | 199.08            | 15.3     | 7.7       | not covered       | 99.14       |
| fa_1     | B to SUM when !A&CIN         | rise | tt_10y     | cdm 10 y | 250.39       | 14.0        | 1.5 ns, 0.123 pF               | 15.1      | 0.01 ns, 0.123 pF              | 72.16         | 12.3       | 199.06            | 15.3     | 12.4      | not covered       | 160.78      |
| fa_1     | CIN to COUT when !A&B        | rise | tt_10y     | cdm 10 y | 149.65       | 13.8        | 0.3584 ns, 0.1231 pF           | 15.0      | 0.01 ns, 0.1231 pF             | 11.63         | 6.6        | 199.19            | 15.3     | 8.6       | not covered       | 99.57       |
| fa_1     | A to SUM when !B&!CIN        | rise | tt_10y     | cdm 10 y | 148.00       | 15.0        | 0.01 ns, 0.1231 pF             | 15.0      | 0.01 ns, 0.1231 pF             | 10.13         | 6.1        | 199.25            | 15.3     | 8.0       | not covered       | 98.78       |
| a2bb2o_4 | B2 to X when !A1_N&A2_N&B1   | rise | tt_10y     | cdm 10 y | 147.83       | 14.6        | 0.08563 ns, 0.4922 pF          | 15.0      | 0.01 ns, 0.4922 pF             | 4.58          | 3.9        | 199.19            | 15.3     | 5.1       | not covered       | 98.56       |
| a2bb2o_4 | B2 to X when A1_N&!A2_N&B1   | rise | tt_10y     | cdm 10 y | 147.83       | 14.6        | 0.08563 ns, 0.4922 pF          | 15.0      | 0.01 ns, 0.4922 pF             | 4.58          | 3.9        | 199.19            | 15.3     | 5.1       | not covered       | 98.56       |
| a2bb2o_4 | B2 to X when A1_N&A2_N&B1    | rise | tt_10y     | cdm 10 y | 147.83       | 14.6        | 0.08563 ns, 0.4922 pF          | 15.0      | 0.01 ns, 0.4922 pF             | 4.58          | 3.9        | 199.19            | 15.3     | 5.1       | not covered       | 98.55       |
| fa_1     | A to COUT when B&!CIN        | fall | tt_10y     | cdm 10 y | 106.34       | 9.0         | 1.5 ns, 0.1231 pF              | 15.0      | 1.5 ns, 0.0005 pF              | 39.52         | 11.4       | 4.94              | 3.3      | 11.2      | not covered       | 67.05       |
| fa_1     | B to COUT when !A&CIN        | rise | tt_10y     | cdm 10 y | 149.61       | 13.7        | 0.5458 ns, 0.1229 pF           | 15.0      | 0.01 ns, 0.1229 pF             | 12.97         | 6.5        | 198.87            | 15.3     | 7.8       | not covered       | 99.14       |
| fa_1     | CIN to COUT when A&!B        | rise | tt_10y     | cdm 10 y | 148.35       | 14.6        | 0.08563 ns, 0.1231 pF          | 15.0      | 0.01 ns, 0.1231 pF             | 9.16          | 5.6        | 199.22            | 15.3     | 8.0       | not covered       | 98.76       |
| fa_1     | A to SUM when !B&CIN         | rise | tt_10y     | cdm 10 y | 254.90       | 14.9        | 1.5 ns, 0.1231 pF              | 15.0      | 0.01 ns, 0.1231 pF             | 71.23         | 12.7       | 199.23            | 15.3     | 12.1      | not covered       | 169.10      |
| a2bb2o_4 | B1 to X when A1_N&A2_N&B2    | rise | tt_10y     | cdm 10 y | 147.94       | 14.3        | 0.1752 ns, 0.4925 pF           | 15.0      | 0.01 ns, 0.4925 pF             | 4.66          | 4.2        | 199.31            | 15.3     | 5.6       | not covered       | 98.45       |
| a2bb2o_4 | B1 to X when !A1_N&A2_N&B2   | rise | tt_10y     | cdm 10 y | 147.93       | 14.3        | 0.1752 ns, 0.4925 pF           | 15.0      | 0.01 ns, 0.4925 pF             | 4.66          | 4.2        | 199.30            | 15.3     | 5.6       | not covered       | 98.44       |
| a2bb2o_4 | B1 to X when A1_N&!A2_N&B2   | rise | tt_10y     | cdm 10 y | 147.93       | 14.3        | 0.1752 ns, 0.4925 pF           | 15.0      | 0.01 ns, 0.4925 pF             | 4.66          | 4.2        | 199.30            | 15.3     | 5.6       | not covered       | 98.44       |
| fa_1     | B to SUM when A&!CIN         | rise | tt_10y     | cdm 10 y | 248.37       | 14.9        | 1.5 ns, 0.123 pF               | 14.9      | 1.5 ns, 0.123 pF               | 62.91         | 11.6       | 199.09            | 15.3     | 10.4      | not covered       | 165.24      |
| fa_1     | CIN to SUM when !A&B         | rise | tt_10y     | cdm 10 y | 248.35       | 14.1        | 1.5 ns, 0.1229 pF              | 14.9      | 0.01 ns, 0.1229 pF             | 67.17         | 11.9       | 198.92            | 15.3     | 11.9      | not covered       | 160.12      |
| fa_1     | A to COUT when !B&CIN        | rise | tt_10y     | cdm 10 y | 148.54       | 13.8        | 0.3584 ns, 0.1231 pF           | 14.9      | 0.01 ns, 0.1231 pF             | 11.02         | 6.1        | 199.21            | 15.3     | 7.9       | not covered       | 98.66       |
| fa_1     | A to COUT when B&!CIN        | rise | tt_10y     | cdm 10 y | 148.43       | 14.3        | 0.1752 ns, 0.1231 pF           | 14.9      | 0.01 ns, 0.1231 pF             | 10.65         | 6.1        | 199.21            | 15.3     | 7.9       | not covered       | 98.57       |
| fa_1     | B to COUT when A&!CIN        | rise | tt_10y     | cdm 10 y | 147.90       | 14.5        | 0.08563 ns, 0.1229 pF          | 14.9      | 0.01 ns, 0.1229 pF             | 8.67          | 5.3        | 198.88            | 15.3     | 7.1       | not covered       | 98.09       |
| fa_1     | A to SUM when B&!CIN         | rise | tt_10y     | cdm 10 y | 253.23       | 14.8        | 1.5 ns, 0.1231 pF              | 14.8      | 0.01 ns, 0.1231 pF             | 68.86         | 12.4       | 199.25            | 15.3     | 11.6      | not covered       | 167.77      |
| fa_1     | A to COUT when !B&CIN        | fall | tt_10y     | cdm 10 y | 106.56       | 9.0         | 1.5 ns, 0.1231 pF              | 14.8      | 1.5 ns, 0.0005 pF              | 40.55         | 11.4       | 4.94              | 3.3      | 11.4      | not covered       | 66.75       |
| fa_1     | B to SUM when A&CIN          | rise | tt_10y     | cdm 10 y | 148.05       | 14.1        | 0.1752 ns, 0.123 pF            | 14.7      | 0.01 ns, 0.123 pF              | 9.82          | 5.4        | 199.07            | 15.3     | 6.7       | not covered       | 97.72       |
| fa_1     | CIN to SUM when A&B          | rise | tt_10y     | cdm 10 y | 147.80       | 14.4        | 0.08563 ns, 0.1229 pF          | 14.7      | 0.01 ns, 0.1229 pF             | 8.33          | 5.0        | 198.97            | 15.3     | 7.1       | not covered       | 97.38       |
| fa_1     | A to SUM when B&CIN          | rise | tt_10y     | cdm 10 y | 148.51       | 13.8        | 0.3584 ns, 0.1231 pF           | 14.7      | 0.01 ns, 0.1231 pF             | 11.40         | 5.7        | 199.30            | 15.3     | 7.0       | not covered       | 97.78       |
| fa_1     | CIN to SUM when A&!B         | rise | tt_10y     | cdm 10 y | 240.96       | 14.0        | 1.5 ns, 0.1229 pF              | 14.6      | 0.01 ns, 0.1229 pF             | 59.84         | 10.8       | 198.93            | 15.3     | 10.7      | not covered       | 154.78      |
| fa_1     | CIN to SUM when !A&!B        | fall | tt_10y     | cdm 10 y | 108.42       | 8.3         | 1.5 ns, 0.1229 pF              | 14.5      | 0.01 ns, 0.0005 pF             | 51.02         | 10.9       | 5.69              | 12.5     | 12.8      | not covered       | 61.33       |
| fa_1     | B to SUM when !A&!CIN        | fall | tt_10y     | cdm 10 y | 114.25       | 9.1         | 1.5 ns, 0.123 pF               | 14.4      | 1.5 ns, 0.0005 pF              | 51.49         | 11.9       | 5.69              | 12.6     | 12.0      | not covered       | 70.63       |
| fa_1     | CIN to SUM when A&B          | fall | ff_cdm_10y | cdm 10 y | 65.31        | 8.8         | 1.5 ns, 0.09965 pF             | 14.4      | 1.5 ns, 0.0005 pF              | 22.62         | 9.4        | 2.47              | 1.5      | 7.5       | not covered       | 40.96       |
| fa_1     | B to SUM when A&CIN          | fall | ff_cdm_10y | cdm 10 y | 70.42        | 9.1         | 1.5 ns, 0.09971 pF             | 14.0      | 1.5 ns, 0.0005 pF              | 23.72         | 9.9        | 2.20              | 4.6      | 8.8       | not covered       | 43.18       |
| buf_1    | A to X                       | rise | ff_cdm_10y | cdm 10 y | 95.44        | 13.7        | 0.04185 ns, 0.08605 pF         | 13.9      | 0.01 ns, 0.08605 pF            | 3.48          | 7.2        | 136.13            | 14.2     | 9.9       | not covered       | 60.98       |
| nand3b_1 | A_N to Y                     | rise | ff_cdm_10y | cdm 10 y | 95.23        | 13.5        | 0.08563 ns, 0.09937 pF         | 13.8      | 0.01 ns, 0.09937 pF            | 4.93          | 7.8        | 138.52            | 14.6     | 9.7       | not covered       | 60.62       |
| fa_1     | B to COUT when !A&CIN        | fall | tt_10y     | cdm 10 y | 102.95       | 8.1         | 1.5 ns, 0.1229 pF              | 13.7      | 0.01 ns, 0.0005 pF             | 42.28         | 10.2       | 4.94              | 3.3      | 11.8      | not covered       | 58.89       |
| fa_1     | A to SUM when !B&!CIN        | fall | ff_cdm_10y | cdm 10 y | 77.14        | 9.2         | 1.5 ns, 0.09977 pF             | 13.6      | 1.5 ns, 0.0005 pF              | 33.22         | 10.5       | 3.42              | 8.5      | 9.7       | not covered       | 46.07       |
| fa_1     | CIN to COUT when A&!B        | fall | tt_10y     | cdm 10 y | 96.12        | 7.9         | 1.5 ns, 0.1231 pF              | 13.6      | 1.5 ns, 0.0005 pF              | 33.04         | 9.5        | 5.68              | 3.6      | 9.9       | not covered       | 57.25       |
| fa_1     | A to SUM when B&CIN          | fall | ff_cdm_10y | cdm 10 y | 73.93        | 9.1         | 1.5 ns, 0.09977 pF             | 13.6      | 1.5 ns, 0.0005 pF              | 26.16         | 10.1       | 2.46              | 5.0      | 9.4       | not covered       | 44.62       |
| fa_1     | B to COUT when A&!CIN        | fall | ff_cdm_10y | cdm 10 y | 70.59        | 8.7         | 1.5 ns, 0.09969 pF             | 13.5      | 1.5 ns, 0.0005 pF              | 24.07         | 9.5        | 3.48              | 2.0      | 8.0       | not covered       | 41.70       |
| fa_1     | CIN to SUM when !A&!B        | rise | ff_cdm_10y | cdm 10 y | 95.50        | 13.0        | 0.1752 ns, 0.09965 pF          | 13.4      | 0.01 ns, 0.09965 pF            | 6.23          | 6.5        | 138.37            | 14.6     | 8.6       | not covered       | 59.83       |
| fa_1     | B to SUM when !A&!CIN        | rise | ff_cdm_10y | cdm 10 y | 94.94        | 12.8        | 0.1752 ns, 0.09971 pF          | 13.4      | 0.01 ns, 0.09971 pF            | 5.85          | 6.1        | 138.35            | 14.6     | 7.6       | not covered       | 59.50       |
| fa_1     | CIN to COUT when !A&B        | rise | ff_cdm_10y | cdm 10 y | 95.78        | 12.7        | 0.1752 ns, 0.09976 pF          | 13.4      | 0.01 ns, 0.09976 pF            | 8.00          | 6.1        | 138.42            | 14.6     | 8.5       | not covered       | 59.76       |
| fa_1     | A to SUM when !B&!CIN        | rise | ff_cdm_10y | cdm 10 y | 94.87        | 13.3        | 0.01 ns, 0.09977 pF            | 13.3      | 0.01 ns, 0.09977 pF            | 5.81          | 5.8        | 138.43            | 14.6     | 8.0       | not covered       | 59.29       |
| a2bb2o_4 | B2 to X when !A1_N&A2_N&B1   | rise | ff_cdm_10y | cdm 10 y | 94.72        | 13.1        | 0.04185 ns, 0.399 pF           | 13.3      | 0.01 ns, 0.399 pF              | 2.95          | 3.3        | 138.43            | 14.6     | 4.9       | not covered       | 59.12       |
| a2bb2o_4 | B2 to X when A1_N&!A2_N&B1   | rise | ff_cdm_10y | cdm 10 y | 94.72        | 13.1        | 0.04185 ns, 0.399 pF           | 13.3      | 0.01 ns, 0.399 pF              | 2.95          | 3.3        | 138.43            | 14.6     | 4.9       | not covered       | 59.12       |
| a2bb2o_4 | B2 to X when A1_N&A2_N&B1    | rise | ff_cdm_10y | cdm 10 y | 94.72        | 13.1        | 0.04185 ns, 0.399 pF           | 13.3      | 0.01 ns, 0.399 pF              | 2.95          | 3.3        | 138.43            | 14.6     | 4.9       | not covered       | 59.12       |
| fa_1     | CIN to COUT when !A&B        | fall | tt_10y     | cdm 10 y | 102.10       | 8.2         | 1.5 ns, 0.1231 pF              | 13.3      | 0.01 ns, 0.0005 pF             | 38.63         | 10.0       | 4.94              | 3.3      | 11.6      | not covered       | 59.03       |
| fa_1     | B to COUT when !A&CIN        | rise | ff_cdm_10y | cdm 10 y | 95.70        | 12.8        | 0.1752 ns, 0.09969 pF          | 13.3      | 0.01 ns, 0.09969 pF            | 8.18          | 6.4        | 138.37            | 14.6     | 7.6       | not covered       | 59.55       |
| fa_1     | CIN to COUT when A&!B        | rise | ff_cdm_10y | cdm 10 y | 95.06        | 12.9        | 0.08563 ns, 0.09976 pF         | 13.3      | 0.01 ns, 0.09976 pF            | 6.61          | 5.4        | 138.42            | 14.6     | 8.1       | not covered       | 59.27       |
| a2bb2o_4 | B1 to X when !A1_N&A2_N&B2   | rise | ff_cdm_10y | cdm 10 y | 94.79        | 12.9        | 0.08563 ns, 0.3992 pF          | 13.3      | 0.01 ns, 0.3992 pF             | 3.33          | 3.5        | 138.48            | 14.6     | 5.6       | not covered       | 59.03       |
| a2bb2o_4 | B1 to X when A1_N&!A2_N&B2   | rise | ff_cdm_10y | cdm 10 y | 94.79        | 12.9        | 0.08563 ns, 0.3992 pF          | 13.3      | 0.01 ns, 0.3992 pF             | 3.33          | 3.5        | 138.48            | 14.6     | 5.6       | not covered       | 59.03       |
| a2bb2o_4 | B1 to X when A1_N&A2_N&B2    | rise | ff_cdm_10y | cdm 10 y | 94.78        | 12.9        | 0.08563 ns, 0.3992 pF          | 13.3      | 0.01 ns, 0.3992 pF             | 3.33          | 3.5        | 138.48            | 14.6     | 5.6       | not covered       | 59.03       |
| fa_1     | B to SUM when A&!CIN         | rise | ff_cdm_10y | cdm 10 y | 164.84       | 13.3        | 1.5 ns, 0.09971 pF             | 13.3      | 1.5 ns, 0.09971 pF             | 44.65         | 10.7       | 138.35            | 14.6     | 9.2       | not covered       | 102.68      |
| fa_1     | A to SUM when !B&CIN         | rise | ff_cdm_10y | cdm 10 y | 170.26       | 13.3        | 1.5 ns, 0.09977 pF             | 13.3      | 1.5 ns, 0.09977 pF             | 49.13         | 11.2       | 138.43            | 14.6     | 10.5      | not covered       | 106.04      |
| fa_1     | A to COUT when B&!CIN        | rise | ff_cdm_10y | cdm 10 y | 95.13        | 12.9        | 0.08563 ns, 0.0998 pF          | 13.3      | 0.01 ns, 0.0998 pF             | 5.94          | 5.7        | 138.47            | 14.6     | 7.9       | not covered       | 59.22       |
| fa_1     | A to COUT when !B&CIN        | rise | ff_cdm_10y | cdm 10 y | 95.19        | 12.7        | 0.1752 ns, 0.0998 pF           | 13.3      | 0.01 ns, 0.0998 pF             | 5.98          | 5.7        | 138.46            | 14.6     | 7.9       | not covered       | 59.23       |
| fa_1     | B to SUM when !A&CIN         | rise | ff_cdm_10y | cdm 10 y | 170.04       | 12.6        | 1.5 ns, 0.09971 pF             | 13.2      | 0.01 ns, 0.09971 pF            | 46.82         | 10.8       | 138.37            | 14.6     | 10.6      | not covered       | 102.38      |
| fa_1     | B to COUT when A&!CIN        | rise | ff_cdm_10y | cdm 10 y | 94.86        | 12.8        | 0.08563 ns, 0.09969 pF         | 13.2      | 0.01 ns, 0.09969 pF            | 6.00          | 4.9        | 138.30            | 14.6     | 7.1       | not covered       | 58.96       |
| fa_1     | A to SUM when B&!CIN         | rise | ff_cdm_10y | cdm 10 y | 168.76       | 13.2        | 1.5 ns, 0.09977 pF             | 13.2      | 1.5 ns, 0.09977 pF             | 47.67         | 11.0       | 138.44            | 14.6     | 10.0      | not covered       | 104.80      |
| fa_1     | B to SUM when A&CIN          | rise | ff_cdm_10y | cdm 10 y | 95.04        | 12.8        | 0.08563 ns, 0.09971 pF         | 13.1      | 0.01 ns, 0.09971 pF            | 6.04          | 5.0        | 138.37            | 14.6     | 7.0       | not covered       | 58.82       |
| fa_1     | A to COUT when B&!CIN        | fall | ff_cdm_10y | cdm 10 y | 74.74        | 8.8         | 1.5 ns, 0.0998 pF              | 13.1      | 1.5 ns, 0.0005 pF              | 27.02         | 9.9        | 3.16              | 3.2      | 9.2       | not covered       | 43.44       |
| fa_1     | CIN to SUM when A&B          | rise | ff_cdm_10y | cdm 10 y | 94.75        | 13.0        | 0.04185 ns, 0.09965 pF         | 13.1      | 0.01 ns, 0.09965 pF            | 4.64          | 4.0        | 138.35            | 14.6     | 7.4       | not covered       | 58.60       |
| fa_1     | CIN to SUM when !A&B         | rise | ff_cdm_10y | cdm 10 y | 168.12       | 12.6        | 1.5 ns, 0.09965 pF             | 13.1      | 0.01 ns, 0.09965 pF            | 45.65         | 10.4       | 138.28            | 14.6     | 10.3      | not covered       | 101.57      |
| fa_1     | A to SUM when B&CIN          | rise | ff_cdm_10y | cdm 10 y | 95.14        | 12.7        | 0.1752 ns, 0.09977 pF          | 13.1      | 0.01 ns, 0.09977 pF            | 6.11          | 5.7        | 138.46            | 14.6     | 7.2       | not covered       | 58.75       |
| fa_1     | A to COUT when !B&CIN        | fall | ff_cdm_10y | cdm 10 y | 75.27        | 8.8         | 1.5 ns, 0.0998 pF              | 13.0      | 1.5 ns, 0.0005 pF              | 27.36         | 10.0       | 3.15              | 3.2      | 9.4       | not covered       | 43.63       |
| fa_1     | CIN to SUM when A&!B         | rise | ff_cdm_10y | cdm 10 y | 162.12       | 12.5        | 1.5 ns, 0.09965 pF             | 12.9      | 0.01 ns, 0.09965 pF            | 41.72         | 9.8        | 138.28            | 14.6     | 9.4       | not covered       | 97.30       |
| nand3b_1 | A_N to Y                     | fall | ff_cdm_10y | cdm 10 y | 53.03        | 10.1        | 1.5 ns, 0.02191 pF             | 12.9      | 1.5 ns, 0.0005 pF              | 20.74         | 7.2        | 2.19              | 5.4      | 4.4       | not covered       | 31.12       |
| fa_1     | B to SUM when !A&!CIN        | fall | ff_cdm_10y | cdm 10 y | 78.70        | 8.7         | 1.5 ns, 0.09971 pF             | 12.3      | 1.5 ns, 0.001065 pF            | 31.25         | 10.3       | 3.43              | 8.6      | 9.7       | not covered       | 44.05       |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&B2  | fall | tt_10y     | cdm 10 y | 22.85        | 3.9         | 0.01 ns, 0.4932 pF             | 12.0      | 0.01 ns, 0.0005 pF             | 18.15         | 8.4        | 2.73              | 2.9      | 11.0      | not covered       | 10.68       |
| fa_1     | CIN to COUT when A&!B        | fall | ff_cdm_10y | cdm 10 y | 69.60        | 7.9         | 1.5 ns, 0.09976 pF             | 11.7      | 1.5 ns, 0.0005 pF              | 19.52         | 8.1        | 3.83              | 1.9      | 8.0       | not covered       | 36.42       |
| fa_1     | CIN to SUM when !A&!B        | fall | ff_cdm_10y | cdm 10 y | 78.14        | 8.2         | 1.5 ns, 0.09965 pF             | 11.7      | 0.01 ns, 0.001065 pF           | 29.04         | 9.4        | 4.05              | 5.3      | 10.4      | not covered       | 39.62       |
| fa_1     | CIN to COUT when !A&B        | fall | ff_cdm_10y | cdm 10 y | 75.19        | 8.3         | 1.5 ns, 0.09976 pF             | 11.6      | 1.5 ns, 0.001065 pF            | 22.93         | 8.8        | 3.82              | 5.0      | 9.5       | not covered       | 39.36       |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&B2  | fall | ff_cdm_10y | cdm 10 y | 18.00        | 4.8         | 0.01 ns, 0.3996 pF             | 11.5      | 0.01 ns, 0.003375 pF           | 12.26         | 7.2        | 2.59              | 4.1      | 10.6      | not covered       | 7.94        |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&B2  | fall | tt_10y     | cdm 10 y | 22.44        | 3.8         | 0.01 ns, 0.4932 pF             | 11.4      | 0.01 ns, 0.0005 pF             | 17.75         | 7.5        | 2.72              | 2.9      | 11.0      | not covered       | 10.12       |
| fa_1     | B to COUT when !A&CIN        | fall | ff_cdm_10y | cdm 10 y | 76.18        | 8.3         | 1.5 ns, 0.09969 pF             | 11.4      | 1.5 ns, 0.001065 pF            | 24.74         | 9.1        | 3.77              | 4.9      | 9.6       | not covered       | 39.56       |
| a2bb2o_4 | A2_N to X when !A1_N&B1&!B2  | fall | tt_10y     | cdm 10 y | 19.03        | 3.4         | 0.01 ns, 0.4932 pF             | 11.3      | 0.01 ns, 0.0005 pF             | 14.70         | 7.5        | 2.58              | 2.8      | 10.2      | not covered       | 8.12        |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&B2  | fall | ff_cdm_10y | cdm 10 y | 17.72        | 4.7         | 0.01 ns, 0.3996 pF             | 11.1      | 0.01 ns, 0.003375 pF           | 12.14         | 7.3        | 2.59              | 4.1      | 10.4      | not covered       | 7.55        |
| a2bb2o_4 | A2_N to X when !A1_N&B1&!B2  | fall | ff_cdm_10y | cdm 10 y | 14.96        | 4.2         | 0.01 ns, 0.3996 pF             | 10.9      | 0.01 ns, 0.001299 pF           | 10.00         | 6.4        | 2.37              | 3.8      | 9.8       | not covered       | 6.01        |
| a2bb2o_4 | A1_N to X when !A2_N&B1&!B2  | fall | tt_10y     | cdm 10 y | 18.62        | 3.3         | 0.01 ns, 0.4932 pF             | 10.7      | 0.01 ns, 0.0005 pF             | 14.25         | 6.5        | 2.57              | 2.8      | 10.1      | not covered       | 7.55        |
| a2bb2o_4 | A1_N to X when !A2_N&B1&!B2  | fall | ff_cdm_10y | cdm 10 y | 14.69        | 4.1         | 0.01 ns, 0.3996 pF             | 10.4      | 0.01 ns, 0.001299 pF           | 9.80          | 6.5        | 2.37              | 3.8      | 9.7       | not covered       | 5.64        |
| fa_1     | B to SUM when !A&CIN         | fall | tt_10y     | cdm 10 y | 33.70        | 4.7         | 0.02046 ns, 0.123 pF           | 10.3      | 0.01 ns, 0.001098 pF           | 28.29         | 6.9        | 4.14              | 14.4     | 9.2       | not covered       | 14.39       |
| fa_1     | CIN to SUM when !A&B         | fall | tt_10y     | cdm 10 y | 33.18        | 4.7         | 0.02046 ns, 0.1229 pF          | 10.3      | 0.01 ns, 0.001098 pF           | 27.07         | 6.7        | 3.77              | 12.9     | 9.5       | not covered       | 14.11       |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&!B2 | fall | tt_10y     | cdm 10 y | 13.57        | 2.6         | 0.01 ns, 0.4932 pF             | 10.0      | 0.01 ns, 0.0005 pF             | 10.60         | 6.3        | 1.82              | 2.1      | 9.1       | not covered       | 5.22        |
| a2bb2o_4 | A2_N to X when !A1_N&!B1&!B2 | fall | ff_cdm_10y | cdm 10 y | 10.50        | 3.2         | 0.01 ns, 0.3996 pF             | 9.5       | 0.01 ns, 0.001299 pF           | 7.09          | 5.3        | 1.77              | 3.1      | 8.4       | not covered       | 3.63        |
| fa_1     | A to SUM when !B&CIN         | fall | tt_10y     | cdm 10 y | 28.73        | 4.2         | 0.02046 ns, 0.1231 pF          | 9.4       | 0.01 ns, 0.0005 pF             | 24.50         | 6.0        | 3.26              | 2.4      | 8.8       | not covered       | 10.95       |
| fa_1     | CIN to SUM when A&!B         | fall | tt_10y     | cdm 10 y | 27.78        | 4.1         | 0.02046 ns, 0.1229 pF          | 9.3       | 0.01 ns, 0.001098 pF           | 21.76         | 5.4        | 3.60              | 13.6     | 8.6       | not covered       | 10.37       |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&!B2 | fall | tt_10y     | cdm 10 y | 13.20        | 2.5         | 0.01 ns, 0.4932 pF             | 9.3       | 0.01 ns, 0.0005 pF             | 10.12         | 5.2        | 1.80              | 2.1      | 9.1       | not covered       | 4.67        |
| a2bb2o_4 | A1_N to X when !A2_N&!B1&!B2 | fall | ff_cdm_10y | cdm 10 y | 10.25        | 3.1         | 0.01 ns, 0.3996 pF             | 8.9       | 0.01 ns, 0.001299 pF           | 6.91          | 5.0        | 1.78              | 3.2      | 8.3       | not covered       | 3.27        |
| inv_1    | A to Y                       | rise | ss_vdm_10y | vdm 10 y | 55.05        | 3.3         | 1.5 ns, 0.08823 pF             | 8.8       | 1.5 ns, 0.0005 pF              | 11.47         | 4.0        | 56.42             | 4.4      | 3.9       | not covered       | 10.84       |
| nand2_1  | A to Y                       | rise | ss_vdm_10y | vdm 10 y | 55.09        | 3.3         | 1.5 ns, 0.08795 pF             | 8.5       | 1.5 ns, 0.0005 pF              | 11.96         | 4.0        | 56.41             | 4.4      | 4.0       | not covered       | 10.83       |
| fa_1     | CIN to SUM when !A&B         | fall | ff_cdm_10y | cdm 10 y | 19.00        | 4.3         | 0.01 ns, 0.09965 pF            | 8.4       | 0.01 ns, 0.00227 pF            | 13.91         | 5.2        | 2.69              | 11.1     | 7.8       | not covered       | 6.28        |
| fa_1     | B to SUM when !A&CIN         | fall | ff_cdm_10y | cdm 10 y | 19.20        | 4.3         | 0.01 ns, 0.09971 pF            | 8.3       | 0.01 ns, 0.00227 pF            | 14.75         | 5.8        | 2.45              | 9.6      | 7.4       | not covered       | 6.23        |
| fa_1     | A to SUM when B&!CIN         | fall | tt_10y     | cdm 10 y | 23.70        | 3.5         | 0.01 ns, 0.1231 pF             | 8.2       | 0.01 ns, 0.0005 pF             | 17.29         | 4.9        | 4.68              | 3.3      | 6.9       | not covered       | 6.45        |
| fa_1     | B to SUM when A&!CIN         | fall | tt_10y     | cdm 10 y | 23.10        | 3.4         | 0.04185 ns, 0.123 pF           | 8.0       | 0.01 ns, 0.0005 pF             | 16.97         | 4.5        | 4.31              | 3.0      | 6.6       | not covered       | 6.17        |
| fa_1     | A to SUM when !B&CIN         | fall | ff_cdm_10y | cdm 10 y | 16.34        | 3.9         | 0.01 ns, 0.09977 pF            | 7.7       | 0.01 ns, 0.001065 pF           | 12.66         | 5.0        | 2.14              | 2.5      | 7.3       | not covered       | 4.59        |
| ebufn_8  | TE_B to Z disable            | fall | ff_cdm_10y | cdm 10 y | 3.44         | 7.7         | 0.04185 ns, 0.0005 pF external | 7.7       | 0.04185 ns, 0.0005 pF external | -0.44         | -1.1       | scalar, no change |          | -10.5     | not covered       | 1.22        |
| fa_1     | CIN to SUM when A&!B         | fall | ff_cdm_10y | cdm 10 y | 15.81        | 3.8         | 0.01 ns, 0.09965 pF            | 7.6       | 0.01 ns, 0.001065 pF           | 10.45         | 4.1        | 2.13              | 2.5      | 7.0       | not covered       | 4.30        |
| ebufn_8  | TE_B to Z disable            | fall | tt_10y     | cdm 10 y | 4.07         | 7.6         | 0.02046 ns, 0.0005 pF external | 7.6       | 0.02046 ns, 0.0005 pF external | -5.55         | 0.4        | scalar, no change |          | -6.2      | not covered       | 1.39        |
| nand2_1  | B to Y                       | rise | ss_vdm_10y | vdm 10 y | 55.33        | 3.3         | 1.5 ns, 0.08728 pF             | 7.2       | 1.5 ns, 0.0005 pF              | 11.74         | 4.0        | 56.45             | 4.4      | 4.0       | not covered       | 8.74        |
| nand3b_1 | B to Y                       | rise | ss_vdm_10y | vdm 10 y | 53.16        | 3.3         | 1.5 ns, 0.08253 pF             | 7.1       | 1.5 ns, 0.0005 pF              | 11.63         | 4.0        | 53.61             | 4.4      | 4.1       | not covered       | 8.49        |
| mux2i_1  | A0 to Y when !A1&!S          | rise | ss_vdm_10y | vdm 10 y | 59.20        | 3.7         | 1.5 ns, 0.04026 pF             | 7.0       | 1.5 ns, 0.0005 pF              | 17.89         | 4.5        | 57.01             | 4.5      | 4.4       | not covered       | 7.63        |
| mux2i_1  | A1 to Y when !A0&S           | rise | ss_vdm_10y | vdm 10 y | 59.19        | 3.7         | 1.5 ns, 0.04025 pF             | 7.0       | 1.5 ns, 0.0005 pF              | 17.89         | 4.5        | 56.99             | 4.5      | 4.4       | not covered       | 7.62        |
| mux2i_1  | S to Y when !A0&A1           | rise | ss_vdm_10y | vdm 10 y | 65.83        | 4.1         | 1.5 ns, 0.04074 pF             | 6.8       | 1.5 ns, 0.0005 pF              | 18.04         | 4.5        | 58.45             | 4.6      | 4.4       | not covered       | 8.81        |
| fa_1     | A to SUM when B&!CIN         | fall | ff_cdm_10y | cdm 10 y | 13.02        | 3.1         | 0.01 ns, 0.09977 pF            | 6.6       | 0.01 ns, 0.0005 pF             | 9.15          | 3.8        | 2.76              | 1.7      | 5.6       | not covered       | 2.28        |
| fa_1     | B to SUM when A&!CIN         | fall | ff_cdm_10y | cdm 10 y | 12.77        | 3.1         | 0.02046 ns, 0.09971 pF         | 6.5       | 0.01 ns, 0.0005 pF             | 8.81          | 3.3        | 2.62              | 1.6      | 5.3       | not covered       | 2.11        |
| nand3b_1 | C to Y                       | rise | ss_vdm_10y | vdm 10 y | 53.88        | 3.3         | 1.5 ns, 0.08285 pF             | 6.4       | 1.5 ns, 0.0005 pF              | 12.22         | 4.0        | 54.23             | 4.4      | 4.2       | not covered       | 6.69        |
| mux2i_1  | A1 to Y when A0&S            | rise | ss_vdm_10y | vdm 10 y | 60.79        | 3.7         | 1.5 ns, 0.04025 pF             | 6.3       | 1.5 ns, 0.0005 pF              | 18.99         | 4.6        | 57.73             | 4.6      | 4.5       | not covered       | 6.26        |
| mux2i_1  | A0 to Y when A1&!S           | rise | ss_vdm_10y | vdm 10 y | 60.80        | 3.7         | 1.5 ns, 0.04026 pF             | 6.3       | 1.5 ns, 0.0005 pF              | 18.98         | 4.6        | 57.74             | 4.6      | 4.6       | not covered       | 6.26        |
| buf_1    | A to X                       | fall | ss_vdm_10y | vdm 10 y | 27.80        | 4.7         | 1.5 ns, 0.01706 pF             | 6.2       | 1.5 ns, 0.0005 pF              | 3.61          | 2.3        | 0.37              | 0.9      | 1.4       | not covered       | 5.31        |
| mux2i_1  | S to Y when A0&!A1           | fall | ss_vdm_10y | vdm 10 y | 27.65        | 4.0         | 1.5 ns, 0.02173 pF             | 5.6       | 1.5 ns, 0.0005 pF              | 3.32          | 1.6        | -0.22             | -0.4     | 0.8       | not covered       | 2.82        |
| mux2i_1  | S to Y when A0&!A1           | rise | ss_vdm_10y | vdm 10 y | 50.17        | 4.8         | 0.08563 ns, 0.04074 pF         | 5.0       | 0.01 ns, 0.04074 pF            | 8.48          | 3.7        | 58.43             | 4.6      | 4.1       | open (wired view) |             |
| nand3b_1 | A_N to Y                     | rise | ss_vdm_10y | vdm 10 y | 42.95        | 4.1         | 0.3584 ns, 0.0846 pF           | 4.6       | 0.01 ns, 0.0846 pF             | 4.30          | 2.5        | 54.47             | 4.4      | 2.9       | open (wired view) |             |
| nand3b_1 | A_N to Y                     | fall | ss_vdm_10y | vdm 10 y | 31.60        | 3.3         | 1.5 ns, 0.01953 pF             | 4.5       | 1.5 ns, 0.0005 pF              | 5.31          | 2.3        | 0.40              | 0.8      | 1.7       | open (wired view) |             |
| buf_1    | A to X                       | rise | ss_vdm_10y | vdm 10 y | 43.35        | 4.3         | 0.1752 ns, 0.06999 pF          | 4.5       | 0.01 ns, 0.06999 pF            | 3.38          | 2.4        | 55.34             | 4.3      | 3.1       | open (wired view) |             |
| nand3b_1 | C to Y                       | fall | ff_vdm_10y | vdm 10 y | 0.55         | 0.4         | 0.04185 ns, 0.02157 pF         | 0.9       | 0.1752 ns, 0.0005 pF           | 0.07          | 0.1        | 4.41              | 1.9      | 2.1       | covered           |             |
| nand3b_1 | B to Y                       | fall | ff_vdm_10y | vdm 10 y | 0.54         | 0.3         | 0.02046 ns, 0.03388 pF         | 0.7       | 0.04185 ns, 0.001063 pF        | -0.13         | -0.0       | 8.35              | 3.6      | 3.0       | covered           |             |
| o311ai_2 | A3 to Y                      | fall | ff_vdm_10y | vdm 10 y | 0.19         | 0.4         | 0.1752 ns, 0.001976 pF         | 0.5       | 0.1752 ns, 0.0009939 pF        | -0.83         | -0.7       | 2.43              | 0.9      | 6.2       | covered           |             |
| nand3b_1 | C to Y                       | fall | ss_cdm_10y | cdm 10 y | 0.58         | 0.4         | 0.1304 ns, 0.004468 pF         | 0.5       | 0.08563 ns, 0.002153 pF        | 0.27          | 0.1        | 0.60              | 0.6      | 0.2       | covered           |             |
| nand3b_1 | B to Y                       | fall | ss_cdm_10y | cdm 10 y | 0.49         | 0.4         | 0.08563 ns, 0.004461 pF        | 0.4       | 0.08563 ns, 0.002151 pF        | 0.14          | 0.0        | 1.30              | 0.6      | 0.2       | covered           |             |
| o311ai_2 | B1 to Y when !A1&!A2&A3&C1   | fall | ff_vdm_10y | vdm 10 y | 0.08         | 0.3         | 0.04185 ns, 0.0005 pF          | 0.3       | 0.04185 ns, 0.0005 pF          | -0.68         | -0.6       | 8.41              | 3.7      | 5.5       | covered           |             |
| nand3b_1 | C to Y                       | fall | tt_10y     | cdm 10 y | 0.26         | 0.3         | 0.08563 ns, 0.005239 pF        | 0.3       | 0.08563 ns, 0.001744 pF        | 0.02          | 0.0        | 1.43              | 0.7      | 0.3       | covered           |             |
| o311ai_2 | B1 to Y when !A1&A2&A3&C1    | fall | ff_vdm_10y | vdm 10 y | 0.07         | 0.3         | 0.04185 ns, 0.0005 pF          | 0.3       | 0.04185 ns, 0.0005 pF          | -0.58         | -0.6       | 7.59              | 3.5      | 5.8       | covered           |             |
| o311ai_2 | B1 to Y when A1&!A2&A3&C1    | fall | ff_vdm_10y | vdm 10 y | 0.07         | 0.3         | 0.04185 ns, 0.0005 pF          | 0.3       | 0.04185 ns, 0.0005 pF          | -0.58         | -0.6       | 7.59              | 3.5      | 5.8       | covered           |             |
| o311ai_2 | B1 to Y when A1&A2&A3&C1     | fall | ff_vdm_10y | vdm 10 y | 0.06         | 0.3         | 0.04185 ns, 0.0005 pF          | 0.3       | 0.04185 ns, 0.0005 pF          | -0.55         | -0.6       | 7.27              | 3.4      | 5.9       | covered           |             |
| nand3b_1 | B to Y                       | fall | tt_10y     | cdm 10 y | 0.19         | 0.2         | 0.04185 ns, 0.008373 pF        | 0.3       | 0.04185 ns, 0.001095 pF        | -0.12         | -0.0       | 3.69              | 1.7      | 0.3       | covered           |             |
| nand2_1  | B to Y                       | fall | ff_vdm_10y | vdm 10 y | 0.06         | 0.3         | 0.04185 ns, 0.0005 pF          | 0.3       | 0.04185 ns, 0.0005 pF          | -0.43         | -0.4       | 6.58              | 2.9      | 0.4       | covered           |             |
| nand3b_1 | C to Y                       | fall | ff_cdm_10y | cdm 10 y | 0.12         | 0.2         | 0.08563 ns, 0.007472 pF        | 0.2       | 0.04185 ns, 0.001062 pF        | -0.05         | -0.0       | 2.60              | 1.0      | 0.2       | covered           |             |
| nand3b_1 | B to Y                       | fall | ff_cdm_10y | cdm 10 y | 0.09         | 0.1         | 0.02046 ns, 0.01594 pF         | 0.2       | 0.04185 ns, 0.002259 pF        | -0.17         | -0.1       | 4.27              | 1.7      | 0.4       | covered           |             |
| nand3b_1 | C to Y                       | fall | ss_vdm_10y | vdm 10 y | 0.16         | 0.1         | 0.1304 ns, 0.004468 pF         | 0.1       | 0.08563 ns, 0.002153 pF        | 0.06          | 0.0        | 0.16              | 0.2      | 0.0       | covered           |             |
| nand3b_1 | B to Y                       | fall | ss_vdm_10y | vdm 10 y | 0.13         | 0.1         | 0.08563 ns, 0.004461 pF        | 0.1       | 0.08563 ns, 0.002151 pF        | 0.03          | 0.0        | 0.53              | 0.2      | 0.0       | covered           |             |
| o311ai_2 | A3 to Y                      | fall | tt_10y     | cdm 10 y | 0.07         | 0.1         | 0.1752 ns, 0.001021 pF         | 0.1       | 0.1752 ns, 0.0005 pF           | -0.36         | -0.3       | 0.85              | 0.4      | 1.5       | covered           |             |
| nand2_1  | B to Y                       | fall | ss_cdm_10y | cdm 10 y | 0.05         | 0.1         | 0.1752 ns, 0.0005 pF           | 0.1       | 0.1752 ns, 0.0005 pF           | -0.29         | -0.1       | 1.47              | 0.9      | -0.6      | covered           |             |
| o311ai_2 | C1 to Y when !A1&!A2&A3&B1   | fall | ff_vdm_10y | vdm 10 y | 0.01         | 0.0         | 0.04185 ns, 0.002731 pF        | 0.0       | 0.04185 ns, 0.002731 pF        | -0.94         | -0.9       | 14.46             | 5.6      | 11.6      | covered           |             |
| nand2_1  | B to Y                       | fall | tt_10y     | cdm 10 y | 0.01         | 0.0         | 0.08563 ns, 0.0005 pF          | 0.0       | 0.08563 ns, 0.0005 pF          | -0.24         | -0.1       | 3.48              | 2.1      | -0.7      | covered           |             |
| o311ai_2 | A3 to Y                      | fall | ff_cdm_10y | cdm 10 y | 0.01         | 0.0         | 0.08563 ns, 0.0009939 pF       | 0.0       | 0.08563 ns, 0.0009939 pF       | -0.33         | -0.4       | 1.59              | 0.6      | 1.2       | covered           |             |
| o311ai_2 | B1 to Y when !A1&!A2&A3&C1   | fall | tt_10y     | cdm 10 y | 0.01         | 0.0         | 0.08563 ns, 0.0005 pF          | 0.0       | 0.08563 ns, 0.0005 pF          | -0.33         | -0.2       | 3.85              | 2.0      | 1.0       | covered           |             |
| o311ai_2 | B1 to Y when A1&A2&A3&C1     | fall | tt_10y     | cdm 10 y | 0.01         | 0.0         | 0.08563 ns, 0.0005 pF          | 0.0       | 0.08563 ns, 0.0005 pF          | -0.27         | -0.2       | 3.65              | 2.0      | 1.3       | covered           |             |
| o311ai_2 | B1 to Y when !A1&A2&A3&C1    | fall | tt_10y     | cdm 10 y | 0.01         | 0.0         | 0.08563 ns, 0.0005 pF          | 0.0       | 0.08563 ns, 0.0005 pF          | -0.28         | -0.2       | 3.64              | 1.8      | 1.2       | covered           |             |
| o311ai_2 | B1 to Y when A1&!A2&A3&C1    | fall | tt_10y     | cdm 10 y | 0.01         | 0.0         | 0.08563 ns, 0.0005 pF          | 0.0       | 0.08563 ns, 0.0005 pF          | -0.28         | -0.2       | 3.64              | 1.8      | 1.2       | covered           |             |
| nand2_1  | B to Y                       | fall | ss_vdm_10y | vdm 10 y | 0.01         | 0.0         | 0.1752 ns, 0.0005 pF           | 0.0       | 0.1752 ns, 0.0005 pF           | -0.09         | -0.0       | 0.59              | 0.4      | -0.3      | covered           |             |
| o311ai_2 | B1 to Y when !A1&!A2&A3&C1   | fall | ff_cdm_10y | cdm 10 y | 0.00         | 0.0         | 0.04185 ns, 0.001167 pF        | 0.0       | 0.04185 ns, 0.0005 pF          | -0.27         | -0.3       | 4.27              | 1.5      | 0.9       | covered           |             |
| nand2_1  | A to Y                       | fall | ss_cdm_10y | cdm 10 y | 0.00         | 0.0         | 0.08563 ns, 0.001046 pF        | 0.0       | 0.08563 ns, 0.001046 pF        | -0.35         | -0.1       | 7.81              | 4.8      | 0.8       | covered           |             |
| o311ai_2 | B1 to Y when !A1&A2&A3&C1    | fall | ff_cdm_10y | cdm 10 y | 0.00         | 0.0         | 0.04185 ns, 0.001167 pF        | 0.0       | 0.04185 ns, 0.001167 pF        | -0.27         | -0.3       | 3.85              | 1.5      | 1.0       | covered           |             |
| o311ai_2 | B1 to Y when A1&!A2&A3&C1    | fall | ff_cdm_10y | cdm 10 y | 0.00         | 0.0         | 0.04185 ns, 0.001167 pF        | 0.0       | 0.04185 ns, 0.001167 pF        | -0.27         | -0.3       | 3.85              | 1.5      | 1.0       | covered           |             |
| ebufn_8  | TE_B to Z disable            | rise | tt_10y     | cdm 10 y | -0.00        | -0.0        | 0.1752 ns, 0.0005 pF external  | -0.0      | 0.1752 ns, 0.0005 pF external  | -0.15         | -0.2       | scalar, no change |          | 3.0       | open (wired view) |             |
| o311ai_2 | B1 to Y when A1&A2&A3&C1     | fall | ff_cdm_10y | cdm 10 y | -0.00        | -0.0        | 0.04185 ns, 0.001167 pF        | -0.0      | 0.04185 ns, 0.001167 pF        | -0.27         | -0.3       | 3.65              | 1.4      | 1.0       | covered           |             |
| inv_1    | A to Y                       | fall | ss_cdm_10y | cdm 10 y | -0.00        | -0.0        | 0.08563 ns, 0.00162 pF         | -0.0      | 0.08563 ns, 0.00162 pF         | -0.20         | -0.1       | 7.84              | 5.6      | 2.8       | covered           |             |
| inv_1    | A to Y                       | fall | ss_vdm_10y | vdm 10 y | -0.01        | -0.0        | 0.04185 ns, 0.001047 pF        | -0.0      | 1.117 ns, 0.08823 pF           | -0.06         | -0.0       | 2.35              | 1.5      | 0.7       | covered           |             |
| nand2_1  | A to Y                       | fall | ss_vdm_10y | vdm 10 y | -0.00        | -0.0        | 0.04185 ns, 0.0005 pF          | -0.0      | 0.7332 ns, 0.08795 pF          | -0.11         | -0.0       | 2.35              | 1.3      | 0.2       | covered           |             |
| o311ai_2 | C1 to Y when !A1&A2&A3&B1    | fall | ff_vdm_10y | vdm 10 y | -0.00        | -0.0        | 0.04185 ns, 0.002731 pF        | -0.0      | 0.04185 ns, 0.002731 pF        | -0.93         | -0.8       | 13.17             | 5.4      | 11.6      | covered           |             |
| o311ai_2 | C1 to Y when A1&!A2&A3&B1    | fall | ff_vdm_10y | vdm 10 y | -0.00        | -0.0        | 0.04185 ns, 0.002731 pF        | -0.0      | 0.04185 ns, 0.002731 pF        | -0.93         | -0.8       | 13.17             | 5.4      | 11.6      | covered           |             |
| ebufn_8  | TE_B to Z disable            | rise | ff_cdm_10y | cdm 10 y | -0.01        | -0.0        | 0.08563 ns, 0.0005 pF external | -0.0      | 0.08563 ns, 0.0005 pF external | -0.03         | -0.0       | scalar, no change |          | 1.7       | open (wired view) |             |
| mux2i_1  | A1 to Y when A0&S            | fall | ss_vdm_10y | vdm 10 y | -0.03        | -0.1        | 0.08563 ns, 0.0009359 pF       | -0.0      | 0.7332 ns, 0.04025 pF          | -0.16         | -0.1       | 2.78              | 1.1      | -0.3      | covered           |             |
| mux2i_1  | A0 to Y when A1&!S           | fall | ss_vdm_10y | vdm 10 y | -0.03        | -0.1        | 0.08563 ns, 0.0009359 pF       | -0.0      | 0.7332 ns, 0.04026 pF          | -0.17         | -0.1       | 2.79              | 1.2      | 0.1       | covered           |             |
| nand2_1  | B to Y                       | fall | ff_cdm_10y | cdm 10 y | -0.00        | -0.0        | 0.04185 ns, 0.001063 pF        | -0.0      | 0.04185 ns, 0.001063 pF        | -0.17         | -0.2       | 3.26              | 1.2      | -0.4      | covered           |             |
| inv_1    | A to Y                       | fall | tt_10y     | cdm 10 y | -0.03        | -0.1        | 0.04185 ns, 0.00175 pF         | -0.0      | 0.5458 ns, 0.1218 pF           | -0.25         | -0.3       | 5.85              | 3.1      | 2.5       | covered           |             |
| nand2_1  | A to Y                       | fall | tt_10y     | cdm 10 y | -0.02        | -0.1        | 0.04185 ns, 0.001096 pF        | -0.0      | 0.5458 ns, 0.1216 pF           | -0.28         | -0.2       | 6.70              | 3.1      | 1.0       | covered           |             |
| o311ai_2 | C1 to Y when A1&A2&A3&B1     | fall | tt_10y     | cdm 10 y | -0.02        | -0.1        | 0.04185 ns, 0.002055 pF        | -0.0      | 0.5458 ns, 0.2361 pF           | -0.36         | -0.4       | 6.92              | 3.1      | 3.7       | covered           |             |
| o311ai_2 | C1 to Y when !A1&A2&A3&B1    | fall | tt_10y     | cdm 10 y | -0.02        | -0.1        | 0.04185 ns, 0.002055 pF        | -0.0      | 0.5458 ns, 0.2361 pF           | -0.37         | -0.4       | 7.06              | 3.5      | 3.5       | covered           |             |
| o311ai_2 | C1 to Y when A1&!A2&A3&B1    | fall | tt_10y     | cdm 10 y | -0.02        | -0.1        | 0.04185 ns, 0.002055 pF        | -0.0      | 0.5458 ns, 0.2361 pF           | -0.37         | -0.4       | 7.06              | 3.5      | 3.5       | covered           |             |
| o311ai_2 | C1 to Y when !A1&!A2&A3&B1   | fall | tt_10y     | cdm 10 y | -0.02        | -0.0        | 0.04185 ns, 0.002055 pF        | -0.0      | 0.5458 ns, 0.2361 pF           | -0.40         | -0.4       | 7.46              | 3.5      | 3.1       | covered           |             |
| o311ai_2 | C1 to Y when A1&A2&A3&B1     | fall | ff_vdm_10y | vdm 10 y | -0.01        | -0.0        | 0.04185 ns, 0.002731 pF        | -0.0      | 0.04185 ns, 0.002731 pF        | -0.93         | -0.8       | 12.67             | 5.2      | 11.5      | covered           |             |
| inv_1    | A to Y                       | fall | ff_cdm_10y | cdm 10 y | -0.03        |             | 0.01 ns, 0.0005 pF             | -0.0      | 0.2668 ns, 0.09928 pF          | -0.57         | -0.4       | 3.47              | 1.1      | 2.5       | covered           |             |
| nand2_1  | A to Y                       | fall | ff_cdm_10y | cdm 10 y | -0.03        | -0.2        | 0.02046 ns, 0.001064 pF        | -0.0      | 0.2668 ns, 0.09902 pF          | -0.36         | -0.3       | 4.88              | 1.6      | 1.1       | covered           |             |
| o311ai_2 | C1 to Y when A1&A2&A3&B1     | fall | ff_cdm_10y | cdm 10 y | -0.03        | -0.2        | 0.02046 ns, 0.001169 pF        | -0.0      | 0.2668 ns, 0.1905 pF           | -0.61         | -0.4       | 5.34              | 1.8      | 2.6       | covered           |             |
| o311ai_2 | C1 to Y when !A1&A2&A3&B1    | fall | ff_cdm_10y | cdm 10 y | -0.03        | -0.2        | 0.02046 ns, 0.001169 pF        | -0.0      | 0.2668 ns, 0.1905 pF           | -0.61         | -0.4       | 5.48              | 1.8      | 2.6       | covered           |             |
| o311ai_2 | C1 to Y when A1&!A2&A3&B1    | fall | ff_cdm_10y | cdm 10 y | -0.03        | -0.2        | 0.02046 ns, 0.001169 pF        | -0.0      | 0.2668 ns, 0.1905 pF           | -0.61         | -0.4       | 5.48              | 1.8      | 2.6       | covered           |             |
| o311ai_2 | C1 to Y when !A1&!A2&A3&B1   | fall | ff_cdm_10y | cdm 10 y | -0.02        | -0.1        | 0.02046 ns, 0.001169 pF        | -0.0      | 0.2668 ns, 0.1905 pF           | -0.62         | -0.4       | 6.12              | 2.0      | 2.6       | covered           |             |
| mux2i_1  | A1 to Y when A0&S            | fall | ss_cdm_10y | cdm 10 y | -0.08        | -0.1        | 0.08563 ns, 0.0009359 pF       | -0.1      | 0.7332 ns, 0.04025 pF          | -0.52         | -0.3       | 8.92              | 3.7      | -0.6      | covered           |             |
| mux2i_1  | A1 to Y when A0&S            | fall | tt_10y     | cdm 10 y | -0.10        | -0.3        | 0.04185 ns, 0.0009853 pF       | -0.1      | 0.5458 ns, 0.0577 pF           | -0.37         | -0.4       | 6.96              | 3.5      | -0.7      | covered           |             |
| mux2i_1  | A0 to Y when A1&!S           | fall | ss_cdm_10y | cdm 10 y | -0.08        | -0.1        | 0.08563 ns, 0.0009359 pF       | -0.1      | 0.7332 ns, 0.04026 pF          | -0.53         | -0.3       | 8.92              | 3.7      | 0.6       | covered           |             |
| mux2i_1  | A0 to Y when A1&!S           | fall | tt_10y     | cdm 10 y | -0.10        | -0.3        | 0.04185 ns, 0.0009853 pF       | -0.1      | 0.5458 ns, 0.0577 pF           | -0.38         | -0.4       | 6.96              | 3.5      | 0.8       | covered           |             |
| mux2i_1  | S to Y when !A0&A1           | fall | ss_vdm_10y | vdm 10 y | -0.34        | -0.5        | 0.08563 ns, 0.0009375 pF       | -0.1      | 1.117 ns, 0.04074 pF           | -0.41         | -0.3       | -0.30             | -0.9     | 0.2       | open (wired view) |             |
| mux2i_1  | A1 to Y when !A0&S           | fall | ss_vdm_10y | vdm 10 y | -0.34        | -0.5        | 0.08563 ns, 0.0009359 pF       | -0.1      | 1.117 ns, 0.04025 pF           | -0.49         | -0.3       | 0.07              | 0.0      | -0.5      | covered           |             |
| mux2i_1  | A0 to Y when !A1&!S          | fall | ss_vdm_10y | vdm 10 y | -0.34        | -0.5        | 0.08563 ns, 0.0009359 pF       | -0.1      | 1.117 ns, 0.04026 pF           | -0.49         | -0.3       | 0.07              | 0.0      | -0.2      | covered           |             |
| mux2i_1  | A1 to Y when A0&S            | fall | ff_cdm_10y | cdm 10 y | -0.09        | -0.5        | 0.02046 ns, 0.0009607 pF       | -0.1      | 0.3584 ns, 0.04834 pF          | -0.55         | -0.5       | 3.80              | 1.2      | -0.4      | covered           |             |
| mux2i_1  | A0 to Y when A1&!S           | fall | ff_cdm_10y | cdm 10 y | -0.09        | -0.5        | 0.02046 ns, 0.0009607 pF       | -0.1      | 0.3584 ns, 0.04834 pF          | -0.56         | -0.5       | 3.80              | 1.2      | 1.0       | covered           |             |
| inv_1    | A to Y                       | fall | ff_vdm_10y | vdm 10 y | -0.05        | -0.3        | 0.04185 ns, 0.002267 pF        | -0.1      | 0.3584 ns, 0.09928 pF          | -0.87         | -0.7       | 8.61              | 3.8      | 11.4      | covered           |             |
| nand2_1  | A to Y                       | fall | ff_vdm_10y | vdm 10 y | -0.02        | -0.1        | 0.04185 ns, 0.001064 pF        | -0.1      | 0.5458 ns, 0.09902 pF          | -0.55         | -0.6       | 11.76             | 5.0      | 6.4       | covered           |             |
| o311ai_2 | B1 to Y when A1&A2&!A3&C1    | fall | tt_10y     | cdm 10 y | -0.78        | -1.0        | 0.08563 ns, 0.006982 pF        | -0.1      | 1.117 ns, 0.2348 pF            | -1.05         | -1.1       | 0.56              | 0.2      | 0.0       | covered           |             |
| o311ai_2 | B1 to Y when !A1&A2&!A3&C1   | fall | tt_10y     | cdm 10 y | -0.91        | -1.2        | 0.08563 ns, 0.004941 pF        | -0.1      | 1.117 ns, 0.2348 pF            | -1.23         | -1.1       | 0.49              | 0.2      | -0.3      | covered           |             |
| o311ai_2 | C1 to Y when A1&A2&!A3&B1    | fall | tt_10y     | cdm 10 y | -0.72        | -2.0        | 0.04185 ns, 0.0005 pF          | -0.1      | 1.117 ns, 0.2361 pF            | -1.28         | -1.6       | 2.81              | 1.0      | 2.1       | covered           |             |
| o311ai_2 | C1 to Y when !A1&A2&!A3&B1   | fall | tt_10y     | cdm 10 y | -0.85        | -1.2        | 0.08563 ns, 0.004951 pF        | -0.1      | 0.9249 ns, 0.2361 pF           | -1.38         | -1.6       | 2.89              | 1.0      | 1.4       | covered           |             |
| o311ai_2 | B1 to Y when A1&A2&!A3&C1    | fall | ff_cdm_10y | cdm 10 y | -0.50        | -1.3        | 0.04185 ns, 0.004545 pF        | -0.1      | 0.5458 ns, 0.1891 pF           | -0.93         | -1.3       | 2.24              | 0.9      | 0.1       | covered           |             |
| o311ai_2 | B1 to Y when !A1&A2&!A3&C1   | fall | ff_cdm_10y | cdm 10 y | -0.58        | -0.7        | 0.08563 ns, 0.01486 pF         | -0.1      | 0.5458 ns, 0.1891 pF           | -0.99         | -1.4       | 2.51              | 0.9      | -0.1      | covered           |             |
| o311ai_2 | C1 to Y when A1&A2&!A3&B1    | fall | ff_cdm_10y | cdm 10 y | -0.47        | -1.3        | 0.04185 ns, 0.004558 pF        | -0.1      | 0.5458 ns, 0.1905 pF           | -1.24         | -1.6       | 3.72              | 1.2      | 1.9       | covered           |             |
| o311ai_2 | C1 to Y when !A1&A2&!A3&B1   | fall | ff_cdm_10y | cdm 10 y | -0.56        | -1.4        | 0.04185 ns, 0.004558 pF        | -0.1      | 0.5458 ns, 0.1905 pF           | -1.31         | -1.6       | 4.07              | 1.3      | 1.6       | covered           |             |
| mux2i_1  | S to Y when !A0&A1           | fall | tt_10y     | cdm 10 y | -0.69        | -1.7        | 0.04185 ns, 0.000988 pF        | -0.2      | 0.7332 ns, 0.05883 pF          | -0.80         | -1.0       | 0.42              | 0.2      | 1.1       | open (wired view) |             |
| o311ai_2 | B1 to Y when A1&!A2&!A3&C1   | fall | tt_10y     | cdm 10 y | -1.68        | -1.1        | 0.1752 ns, 0.01681 pF          | -0.2      | 1.5 ns, 0.2348 pF              | -2.07         | -1.7       | -1.27             | -0.4     | -1.2      | covered           |             |
| mux2i_1  | A1 to Y when !A0&S           | fall | tt_10y     | cdm 10 y | -0.68        | -1.9        | 0.04185 ns, 0.0005 pF          | -0.2      | 0.7332 ns, 0.0577 pF           | -1.11         | -1.4       | 1.86              | 0.7      | -1.5      | covered           |             |
| mux2i_1  | A0 to Y when !A1&!S          | fall | tt_10y     | cdm 10 y | -0.68        | -1.9        | 0.04185 ns, 0.0005 pF          | -0.2      | 0.7332 ns, 0.0577 pF           | -1.11         | -1.4       | 1.86              | 0.7      | -0.1      | covered           |             |
| o311ai_2 | C1 to Y when A1&!A2&!A3&B1   | fall | tt_10y     | cdm 10 y | -1.59        | -2.0        | 0.08563 ns, 0.004951 pF        | -0.2      | 1.5 ns, 0.2361 pF              | -2.21         | -2.2       | 0.27              | 0.1      | 0.4       | covered           |             |
| mux2i_1  | A1 to Y when A0&S            | fall | ff_vdm_10y | vdm 10 y | -0.23        | -0.6        | 0.08563 ns, 0.002696 pF        | -0.2      | 0.3584 ns, 0.04834 pF          | -0.89         | -1.2       | 9.97              | 4.3      | 0.6       | covered           |             |
| mux2i_1  | A0 to Y when A1&!S           | fall | ff_vdm_10y | vdm 10 y | -0.24        | -1.1        | 0.04185 ns, 0.0009607 pF       | -0.2      | 0.3584 ns, 0.04834 pF          | -0.89         | -1.2       | 9.97              | 4.3      | 5.8       | covered           |             |
| mux2i_1  | S to Y when !A0&A1           | fall | ff_cdm_10y | cdm 10 y | -0.45        | -1.2        | 0.04185 ns, 0.003569 pF        | -0.2      | 0.3584 ns, 0.04904 pF          | -0.88         | -1.3       | 1.62              | 0.6      | 1.2       | open (wired view) |             |
| mux2i_1  | S to Y when !A0&A1           | fall | ss_cdm_10y | cdm 10 y | -1.18        | -1.6        | 0.08563 ns, 0.0009375 pF       | -0.2      | 1.117 ns, 0.04074 pF           | -1.38         | -1.1       | -0.97             | -3.1     | 0.9       | open (wired view) |             |
| o311ai_2 | B1 to Y when A1&!A2&!A3&C1   | fall | ff_cdm_10y | cdm 10 y | -1.06        | -1.4        | 0.08563 ns, 0.01061 pF         | -0.2      | 0.7332 ns, 0.1891 pF           | -1.60         | -2.1       | 1.21              | 0.4      | -0.9      | covered           |             |
| mux2i_1  | A1 to Y when !A0&S           | fall | ss_cdm_10y | cdm 10 y | -1.13        | -1.6        | 0.08563 ns, 0.0009359 pF       | -0.2      | 1.117 ns, 0.04025 pF           | -1.65         | -1.1       | -0.12             | -0.0     | -1.5      | covered           |             |
| mux2i_1  | A0 to Y when !A1&!S          | fall | ss_cdm_10y | cdm 10 y | -1.14        | -1.6        | 0.08563 ns, 0.0009359 pF       | -0.2      | 1.117 ns, 0.04026 pF           | -1.68         | -1.2       | -0.12             | -0.0     | -0.4      | covered           |             |
| o311ai_2 | C1 to Y when A1&!A2&!A3&B1   | fall | ff_cdm_10y | cdm 10 y | -0.99        | -2.7        | 0.04185 ns, 0.002731 pF        | -0.2      | 0.7332 ns, 0.1905 pF           | -1.90         | -2.4       | 2.53              | 0.8      | 0.9       | covered           |             |
| mux2i_1  | A1 to Y when !A0&S           | fall | ff_cdm_10y | cdm 10 y | -0.47        | -1.3        | 0.04185 ns, 0.002696 pF        | -0.2      | 0.3584 ns, 0.04834 pF          | -1.20         | -1.5       | 2.27              | 0.7      | -1.1      | covered           |             |
| mux2i_1  | A0 to Y when !A1&!S          | fall | ff_cdm_10y | cdm 10 y | -0.47        | -1.3        | 0.04185 ns, 0.002696 pF        | -0.2      | 0.3584 ns, 0.04834 pF          | -1.20         | -1.5       | 2.27              | 0.7      | 0.1       | covered           |             |
| o311ai_2 | A2 to Y                      | fall | tt_10y     | cdm 10 y | -0.98        | -1.0        | 0.1752 ns, 0.004276 pF         | -0.2      | 0.7332 ns, 0.0748 pF           | -1.24         | -1.3       | -0.83             | -3.1     | -0.7      | covered           |             |
| o311ai_2 | A2 to Y                      | fall | ff_cdm_10y | cdm 10 y | -0.62        | -1.2        | 0.08563 ns, 0.003944 pF        | -0.3      | 0.3584 ns, 0.06193 pF          | -0.85         | -1.4       | 0.40              | 0.1      | -0.6      | covered           |             |
| o311ai_2 | C1 to Y when A1&A2&!A3&B1    | fall | ff_vdm_10y | vdm 10 y | -1.48        | -4.1        | 0.04185 ns, 0.004558 pF        | -0.3      | 0.7332 ns, 0.1905 pF           | -3.20         | -4.5       | 6.50              | 2.2      | 9.1       | covered           |             |
| o311ai_2 | B1 to Y when A1&A2&!A3&C1    | fall | ff_vdm_10y | vdm 10 y | -1.61        | -4.1        | 0.04185 ns, 0.004545 pF        | -0.3      | 0.7332 ns, 0.1891 pF           | -2.54         | -3.8       | 2.47              | 0.9      | 2.9       | covered           |             |
| o311ai_2 | B1 to Y when !A1&A2&!A3&C1   | fall | ff_vdm_10y | vdm 10 y | -1.87        | -2.3        | 0.08563 ns, 0.01486 pF         | -0.3      | 0.9249 ns, 0.1891 pF           | -2.76         | -3.8       | 2.63              | 0.9      | 2.2       | covered           |             |
| o311ai_2 | C1 to Y when !A1&A2&!A3&B1   | fall | ff_vdm_10y | vdm 10 y | -1.74        | -4.4        | 0.04185 ns, 0.004558 pF        | -0.3      | 0.7332 ns, 0.1905 pF           | -3.40         | -4.5       | 7.15              | 2.8      | 8.3       | covered           |             |
| o311ai_2 | A1 to Y                      | fall | tt_10y     | cdm 10 y | -1.72        | -1.1        | 0.1752 ns, 0.01793 pF          | -0.4      | 0.7332 ns, 0.07505 pF          | -1.95         | -2.0       | -1.54             | -4.5     | -0.5      | covered           |             |
| o311ai_2 | A1 to Y                      | fall | ff_cdm_10y | cdm 10 y | -1.07        | -0.7        | 0.1752 ns, 0.03121 pF          | -0.4      | 0.3584 ns, 0.06215 pF          | -1.79         | -2.5       | -0.53             | -0.2     | -0.5      | covered           |             |
| o311ai_2 | C1 to Y when A1&!A2&!A3&B1   | fall | ff_vdm_10y | vdm 10 y | -2.92        | -12.8       | 0.02046 ns, 0.0005 pF          | -0.6      | 0.9249 ns, 0.1905 pF           | -5.36         | -7.1       | 2.59              | 0.8      | 6.1       | covered           |             |
| mux2i_1  | S to Y when !A0&A1           | fall | ff_vdm_10y | vdm 10 y | -1.42        | -3.6        | 0.04185 ns, 0.003569 pF        | -0.6      | 0.3584 ns, 0.04904 pF          | -2.47         | -3.8       | 1.60              | 0.7      | 6.7       | open (wired view) |             |
| o311ai_2 | B1 to Y when A1&!A2&!A3&C1   | fall | ff_vdm_10y | vdm 10 y | -3.14        | -11.5       | 0.02046 ns, 0.0005 pF          | -0.6      | 0.9249 ns, 0.1891 pF           | -4.60         | -6.2       | -0.82             | -0.3     | -0.2      | covered           |             |
| mux2i_1  | A1 to Y when !A0&S           | fall | ff_vdm_10y | vdm 10 y | -1.52        | -3.9        | 0.04185 ns, 0.003547 pF        | -0.6      | 0.3584 ns, 0.04834 pF          | -3.14         | -4.0       | 3.72              | 1.3      | -1.8      | covered           |             |
| mux2i_1  | A0 to Y when !A1&!S          | fall | ff_vdm_10y | vdm 10 y | -1.53        | -4.0        | 0.04185 ns, 0.003547 pF        | -0.6      | 0.3584 ns, 0.04834 pF          | -3.14         | -4.0       | 3.72              | 1.3      | 2.7       | covered           |             |
| o311ai_2 | A2 to Y                      | fall | ff_vdm_10y | vdm 10 y | -2.03        | -3.9        | 0.08563 ns, 0.003944 pF        | -0.9      | 0.5458 ns, 0.06193 pF          | -2.61         | -4.2       | -0.95             | -0.3     | -0.0      | covered           |             |
| o311ai_2 | A1 to Y                      | fall | ff_vdm_10y | vdm 10 y | -3.26        | -10.6       | 0.02046 ns, 0.0005 pF          | -1.4      | 0.5458 ns, 0.06215 pF          | -5.33         | -7.2       | -2.63             | -10.5    | 0.7       | covered           |             |

## 3. Notes

96 rows are covered, 317 are not covered and 11 are open until the wired view is built.

The following arcs age on an internal node, as read from the plain netlist of the fresh corner:

- a2bb2o_4 A1_N to X
- a2bb2o_4 A2_N to X
- a2bb2o_4 B1 to X
- a2bb2o_4 B2 to X
- buf_1 A to X
- ebufn_8 A to Z
- ebufn_8 TE_B to Z
- fa_1 A to COUT
- fa_1 A to SUM
- fa_1 B to COUT
- fa_1 B to SUM
- fa_1 CIN to COUT
- fa_1 CIN to SUM
- mux2i_1 S to Y
- nand3b_1 A_N to Y

The transition tables of three_state_disable groups are scalar zero, so those rows have no slew change.

Loads of three-state outputs are given as external load.

The following were left out on rows of the pending list:

- ebufn_8 at ss left out, snag:liberty:sky130_fd_sc_hd__ebufn_8/ss/present on signoff/pending:10: kit median: ebufn_8 39.86% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54)
- a2bb2o_4 at ss left out, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ss/present on signoff/pending:13: kit median: a2bb2o_4 32.35% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54)
- fa_1 at ss left out, snag:liberty:sky130_fd_sc_hd__fa_1/ss/present on signoff/pending:16: kit median: fa_1 36.13% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54)
- o311ai_2 at ss left out, snag:liberty:sky130_fd_sc_hd__o311ai_2/ss/present on signoff/pending:19: kit median: o311ai_2 35.52% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54)
- ebufn_8 at ss_cdm_10y left out, snag:liberty:sky130_fd_sc_hd__ebufn_8/ss_cdm_10y/present on signoff/pending:11: kit median: ebufn_8 39.86% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss
- a2bb2o_4 at ss_cdm_10y left out, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ss_cdm_10y/present on signoff/pending:14: kit median: a2bb2o_4 32.35% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss
- fa_1 at ss_cdm_10y left out, snag:liberty:sky130_fd_sc_hd__fa_1/ss_cdm_10y/present on signoff/pending:17: kit median: fa_1 36.13% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss
- o311ai_2 at ss_cdm_10y left out, snag:liberty:sky130_fd_sc_hd__o311ai_2/ss_cdm_10y/present on signoff/pending:20: kit median: o311ai_2 35.52% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss
- ebufn_8 at ss_vdm_10y left out, snag:liberty:sky130_fd_sc_hd__ebufn_8/ss_vdm_10y/present on signoff/pending:12: kit median: ebufn_8 39.86% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss
- a2bb2o_4 at ss_vdm_10y left out, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ss_vdm_10y/present on signoff/pending:15: kit median: a2bb2o_4 32.35% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss
- fa_1 at ss_vdm_10y left out, snag:liberty:sky130_fd_sc_hd__fa_1/ss_vdm_10y/present on signoff/pending:18: kit median: fa_1 36.13% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss
- o311ai_2 at ss_vdm_10y left out, snag:liberty:sky130_fd_sc_hd__o311ai_2/ss_vdm_10y/present on signoff/pending:21: kit median: o311ai_2 35.52% at ss against 25%, with the pooled median of every characterised cell 31.96% (signoff/measure.toml at b29ef54); left out with its fresh corner ss
- ebufn_8 at ff_vdm_10y left out, *:liberty:sky130_fd_sc_hd__ebufn_8/ff_vdm_10y/present on signoff/pending:9: the TE_B to Z three_state_disable cell_fall table gives 52.50 ps between grid points (TE_B slew 55.19 ps) where ngspice gives 59.09 ps, 6.59 ps apart against the 2.95 ps allowed, after the refinement gave the slew axis its eight added points, in snag run --cells ci at 97af2f2; the measured disable time drops from 59.03 ps at 54.85 ps slew to 45.97 ps at 55.53 ps, a step that no added grid point resolves; left out of the ff_vdm_10y library until the disable time holds between its grid points
