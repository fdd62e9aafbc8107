# Ageing findings

Written by `python3 -m snag grade` at commit d36cd3c.

## 1. Rule

Each aged corner is compared with the fresh corner of its process (tt with tt_10y, ss with ss_cdm_10y and ss_vdm_10y, ff with ff_cdm_10y and ff_vdm_10y), from the written Liberty files. Timing groups are matched on related pin, timing type, timing sense and condition, and every delay table (cell_rise, cell_fall) and output slew table (rise_transition, fall_transition) is compared at its grid points. Both libraries must have the same slew axis and the same load axis, otherwise the pair is refused. The load index of a three-state output is its total net capacitance, which includes the pin's own capacitance and so changes with age. Its loads are therefore compared and reported as the external load, the index less the pin capacitance of each library.

The change at a point is Δ = aged − fresh in ps. A percentage Δ/fresh is given only where the fresh value is at least 10 ps, because a ratio near or below zero delay means nothing. Each row gives the largest Δ with its point and its percentage there, the largest percentage with its point, the median Δ over every point and the median percentage over the points that have one. The slew change is the largest Δ of the transition table of the same edge, with its percentage under the same rule.

A flat late derate of D = 0.05 covers a delay row when aged ≤ (1 + D)·fresh + ε at every point, with ε = 0.2 ps. A negative delay is scaled as set_timing_derate scales it. ε bounds the numerical noise of the aged-to-fresh difference. The step-halving test of inv_1 at ff and ff_vdm_10y at the fastest point of the library (10 ps, 0.5 fF) holds the change of aged − fresh at half the step below it. ε is not the 2 ps accuracy bound of a table. A row that is not covered gives its margin, the largest aged − (1 + D)·fresh in ps. Only the delay decides the verdict, as a delay derate does not scale slews.

An arc ages on an internal node when it passes through a stage of the cell that holds a PMOS and drives a node which is no pin of the cell and gates a device. Such an arc reads "open (wired view)" when the plain tables pass, because the plain netlist has no wiring or junction capacitance on that node, and "not covered" with its margin when they miss. The node between series devices of one stage does not count, because its missing capacitance slows the fresh and the aged stage alike.

The dcalc column is the slowdown that OpenSTA's report_dcalc gives for the same arc and edge in grade.v, where each input is driven by a support cell and each output is loaded by support-cell inputs. report_dcalc prints each timing group of a non-unate arc as its own block with its sense and without its condition, so each group takes the figure of its own sense.

## 2. Findings

The worst row of each cell is given below with the number of its rows that the derate does not cover.

| cell     | worst arc          | edge | corner     | worst (%) | worst Δ (ps) | verdict     | rows | not covered |
|----------|--------------------|------|------------|-----------|--------------|-------------|------|-------------|
| ebufn_8  | TE_B to Z enable   | rise | ff_vdm_10y | 286.4     | 634.82       | not covered | 18   | 15          |
| nand2_1  | A to Y             | rise | ff_vdm_10y | 81.2      | 491.48       | not covered | 12   | 6           |
| o311ai_2 | C1 to Y            | rise | ff_vdm_10y | 81.1      | 478.41       | not covered | 30   | 15          |
| nand3b_1 | B to Y             | rise | ff_vdm_10y | 78.2      | 493.34       | not covered | 18   | 12          |
| inv_1    | A to Y             | rise | ff_vdm_10y | 75.8      | 490.88       | not covered | 6    | 3           |
| buf_1    | A to X             | fall | ff_vdm_10y | 67.8      | 203.75       | not covered | 6    | 6           |
| fa_1     | CIN to COUT        | rise | ff_vdm_10y | 52.8      | 378.02       | not covered | 54   | 54          |
| mux2i_1  | S to Y when !A0&A1 | rise | tt_10y     | 24.1      | 220.33       | not covered | 16   | 10          |

The 160 rows below are sorted by worst slowdown, the largest percentage first and rows without a percentage last by their largest Δ.

| cell     | arc                             | edge | corner     | ageing   | worst Δ (ps) | worst Δ (%) | at slew, load                  | worst (%) | at slew, load                  | median Δ (ps) | median (%) | slew Δ (ps)       | slew (%) | dcalc (%) | 5% derate         | margin (ps) |
|----------|---------------------------------|------|------------|----------|--------------|-------------|--------------------------------|-----------|--------------------------------|---------------|------------|-------------------|----------|-----------|-------------------|-------------|
| ebufn_8  | TE_B to Z enable                | rise | ff_vdm_10y | vdm 10 y | 634.82       | 53.7        | 1.5 ns, 0.3908 pF external     | 286.4     | 1.5 ns, 0.0005 pF external     | 129.60        | 60.0       | 602.38            | 68.1     | 59.7      | not covered       | 575.73      |
| ebufn_8  | TE_B to Z enable                | rise | ff_cdm_10y | cdm 10 y | 167.64       | 14.2        | 1.5 ns, 0.3908 pF external     | 93.8      | 1.5 ns, 0.0005 pF external     | 33.93         | 15.6       | 144.15            | 16.3     | 14.7      | not covered       | 108.55      |
| nand2_1  | A to Y                          | rise | ff_vdm_10y | vdm 10 y | 491.48       | 38.2        | 1.5 ns, 0.09902 pF             | 81.2      | 1.5 ns, 0.0005 pF              | 98.67         | 48.1       | 550.04            | 58.5     | 46.7      | not covered       | 427.14      |
| o311ai_2 | C1 to Y                         | rise | ff_vdm_10y | vdm 10 y | 478.41       | 37.9        | 1.5 ns, 0.1905 pF              | 81.1      | 1.5 ns, 0.0005 pF              | 114.00        | 49.0       | 532.52            | 57.4     | 43.0      | not covered       | 415.21      |
| o311ai_2 | A3 to Y                         | rise | ff_vdm_10y | vdm 10 y | 605.23       | 50.2        | 1.5 ns, 0.06133 pF             | 79.2      | 0.01 ns, 0.0005 pF             | 205.51        | 59.3       | 613.96            | 71.9     | 72.8      | not covered       | 544.95      |
| o311ai_2 | A1 to Y                         | rise | ff_vdm_10y | vdm 10 y | 710.21       | 63.4        | 1.5 ns, 0.06215 pF             | 78.6      | 1.5 ns, 0.0005 pF              | 243.78        | 67.2       | 621.32            | 71.8     | 67.6      | not covered       | 654.19      |
| nand3b_1 | B to Y                          | rise | ff_vdm_10y | vdm 10 y | 493.34       | 38.3        | 1.5 ns, 0.09795 pF             | 78.2      | 1.5 ns, 0.0005 pF              | 126.55        | 49.0       | 549.67            | 58.5     | 48.2      | not covered       | 428.90      |
| o311ai_2 | A2 to Y                         | rise | ff_vdm_10y | vdm 10 y | 678.53       | 56.2        | 1.5 ns, 0.06193 pF             | 76.7      | 0.01 ns, 0.06193 pF            | 219.39        | 63.7       | 619.31            | 71.8     | 68.3      | not covered       | 618.15      |
| o311ai_2 | B1 to Y                         | rise | ff_vdm_10y | vdm 10 y | 480.24       | 37.9        | 1.5 ns, 0.1891 pF              | 76.1      | 1.5 ns, 0.0005 pF              | 119.21        | 48.4       | 532.83            | 57.4     | 42.7      | not covered       | 416.89      |
| inv_1    | A to Y                          | rise | ff_vdm_10y | vdm 10 y | 490.88       | 38.1        | 1.5 ns, 0.09928 pF             | 75.8      | 1.117 ns, 0.0005 pF            | 100.12        | 49.4       | 550.16            | 58.5     | 46.5      | not covered       | 426.52      |
| nand2_1  | B to Y                          | rise | ff_vdm_10y | vdm 10 y | 492.92       | 38.2        | 1.5 ns, 0.09822 pF             | 75.8      | 1.5 ns, 0.0005 pF              | 103.03        | 47.6       | 549.80            | 58.5     | 46.0      | not covered       | 428.46      |
| nand3b_1 | C to Y                          | rise | ff_vdm_10y | vdm 10 y | 495.03       | 38.3        | 1.5 ns, 0.09721 pF             | 73.6      | 1.5 ns, 0.0005 pF              | 130.55        | 48.7       | 549.54            | 58.5     | 49.3      | not covered       | 430.45      |
| ebufn_8  | A to Z                          | rise | ff_vdm_10y | vdm 10 y | 467.47       | 64.8        | 0.1752 ns, 0.3941 pF external  | 68.2      | 0.01 ns, 0.3941 pF external    | 36.89         | 29.4       | 607.41            | 68.1     | 54.8      | not covered       | 432.63      |
| buf_1    | A to X                          | fall | ff_vdm_10y | vdm 10 y | 203.75       | 46.0        | 1.5 ns, 0.04124 pF             | 67.8      | 1.5 ns, 0.0005 pF              | 55.83         | 35.8       | 7.97              | 8.3      | 19.9      | not covered       | 183.47      |
| ebufn_8  | TE_B to Z enable                | fall | ff_vdm_10y | vdm 10 y | 266.35       | 40.7        | 1.5 ns, 0.3908 pF external     | 62.3      | 1.5 ns, 0.0005 pF external     | 46.81         | 35.2       | 11.48             | 9.1      | 30.5      | not covered       | 233.66      |
| ebufn_8  | A to Z                          | fall | ff_vdm_10y | vdm 10 y | 259.06       | 38.5        | 1.5 ns, 0.3941 pF external     | 55.1      | 1.5 ns, 0.0005 pF external     | 57.65         | 33.2       | 10.49             | 8.2      | 29.3      | not covered       | 226.67      |
| buf_1    | A to X                          | rise | ff_vdm_10y | vdm 10 y | 377.12       | 53.8        | 0.08563 ns, 0.08605 pF         | 54.8      | 0.01 ns, 0.08605 pF            | 15.87         | 32.0       | 542.00            | 56.6     | 39.3      | not covered       | 342.23      |
| nand3b_1 | A_N to Y                        | rise | ff_vdm_10y | vdm 10 y | 376.62       | 53.4        | 0.08563 ns, 0.09937 pF         | 54.5      | 0.01 ns, 0.09937 pF            | 20.53         | 33.6       | 553.40            | 58.5     | 37.9      | not covered       | 341.50      |
| ebufn_8  | TE_B to Z enable                | rise | tt_10y     | cdm 10 y | 218.27       | 14.3        | 1.5 ns, 0.4647 pF external     | 53.9      | 1.5 ns, 0.0005 pF external     | 45.41         | 15.5       | 204.80            | 16.2     | 14.8      | not covered       | 142.17      |
| fa_1     | CIN to COUT                     | rise | ff_vdm_10y | vdm 10 y | 378.02       | 49.5        | 0.2668 ns, 0.09976 pF          | 52.8      | 0.01 ns, 0.09976 pF            | 35.17         | 23.7       | 553.08            | 58.4     | 33.4      | not covered       | 341.77      |
| fa_1     | B to COUT                       | rise | ff_vdm_10y | vdm 10 y | 377.08       | 52.6        | 0.01 ns, 0.09969 pF            | 52.6      | 0.01 ns, 0.09969 pF            | 28.75         | 21.9       | 552.75            | 58.4     | 29.3      | not covered       | 341.21      |
| fa_1     | A to COUT                       | rise | ff_vdm_10y | vdm 10 y | 376.64       | 50.1        | 0.1752 ns, 0.0998 pF           | 52.4      | 0.01 ns, 0.0998 pF             | 26.32         | 23.7       | 553.22            | 58.5     | 31.5      | not covered       | 340.36      |
| fa_1     | B to SUM when (!A&CIN)|(A&!CIN) | rise | ff_vdm_10y | vdm 10 y | 635.27       | 46.9        | 1.5 ns, 0.09971 pF             | 52.3      | 0.01 ns, 0.09971 pF            | 176.79        | 41.3       | 552.79            | 58.5     | 42.1      | not covered       | 567.61      |
| fa_1     | B to SUM when (!A&!CIN)|(A&CIN) | rise | ff_vdm_10y | vdm 10 y | 376.04       | 50.7        | 0.08563 ns, 0.09971 pF         | 52.0      | 0.01 ns, 0.09971 pF            | 24.10         | 21.9       | 552.93            | 58.4     | 28.1      | not covered       | 339.67      |
| fa_1     | A to SUM when (!B&CIN)|(B&!CIN) | rise | ff_vdm_10y | vdm 10 y | 643.74       | 50.1        | 1.5 ns, 0.09977 pF             | 52.0      | 0.01 ns, 0.09977 pF            | 178.84        | 42.2       | 553.09            | 58.5     | 41.4      | not covered       | 579.52      |
| fa_1     | CIN to SUM when (!A&!B)|(A&B)   | rise | ff_vdm_10y | vdm 10 y | 375.12       | 51.3        | 0.04185 ns, 0.09965 pF         | 51.9      | 0.01 ns, 0.09965 pF            | 18.66         | 17.7       | 552.79            | 58.4     | 29.4      | not covered       | 338.83      |
| fa_1     | CIN to SUM when (!A&B)|(A&!B)   | rise | ff_vdm_10y | vdm 10 y | 629.28       | 47.3        | 1.5 ns, 0.09965 pF             | 51.9      | 0.01 ns, 0.09965 pF            | 166.01        | 39.2       | 552.45            | 58.5     | 40.9      | not covered       | 562.73      |
| fa_1     | A to SUM when (!B&!CIN)|(B&CIN) | rise | ff_vdm_10y | vdm 10 y | 376.52       | 50.1        | 0.1752 ns, 0.09977 pF          | 51.9      | 0.01 ns, 0.09977 pF            | 26.56         | 23.8       | 553.23            | 58.5     | 28.9      | not covered       | 339.76      |
| fa_1     | A to SUM when (!B&!CIN)|(B&CIN) | fall | ff_vdm_10y | vdm 10 y | 287.90       | 34.2        | 1.5 ns, 0.09977 pF             | 51.1      | 1.5 ns, 0.0005 pF              | 123.96        | 41.0       | 13.91             | 8.2      | 39.0      | not covered       | 248.03      |
| fa_1     | CIN to SUM when (!A&!B)|(A&B)   | fall | ff_vdm_10y | vdm 10 y | 273.71       | 28.9        | 1.5 ns, 0.09965 pF             | 47.5      | 0.01 ns, 0.0005 pF             | 115.72        | 34.4       | 13.95             | 30.6     | 42.0      | not covered       | 227.81      |
| fa_1     | A to COUT                       | fall | ff_vdm_10y | vdm 10 y | 269.75       | 31.7        | 1.5 ns, 0.0998 pF              | 47.2      | 1.5 ns, 0.0005 pF              | 101.02        | 37.4       | 13.51             | 13.8     | 37.3      | not covered       | 230.46      |
| nand3b_1 | A_N to Y                        | fall | ff_vdm_10y | vdm 10 y | 192.47       | 36.6        | 1.5 ns, 0.02191 pF             | 46.9      | 1.5 ns, 0.0005 pF              | 70.90         | 25.7       | 6.28              | 15.6     | 17.5      | not covered       | 167.76      |
| fa_1     | B to SUM when (!A&!CIN)|(A&CIN) | fall | ff_vdm_10y | vdm 10 y | 284.31       | 31.3        | 1.5 ns, 0.09971 pF             | 44.9      | 1.5 ns, 0.0005 pF              | 118.15        | 38.6       | 13.91             | 27.5     | 39.1      | not covered       | 241.03      |
| fa_1     | B to COUT                       | fall | ff_vdm_10y | vdm 10 y | 264.28       | 28.7        | 1.5 ns, 0.09969 pF             | 44.8      | 0.01 ns, 0.0005 pF             | 97.19         | 33.6       | 13.96             | 8.2      | 38.3      | not covered       | 220.63      |
| fa_1     | CIN to COUT                     | fall | ff_vdm_10y | vdm 10 y | 261.06       | 28.8        | 1.5 ns, 0.09976 pF             | 43.6      | 0.01 ns, 0.0005 pF             | 89.10         | 32.4       | 14.49             | 8.5      | 37.8      | not covered       | 218.25      |
| ebufn_8  | TE_B to Z disable               | fall | ff_vdm_10y | vdm 10 y | 16.47        | 39.0        | 0.0528 ns, 0.0005 pF external  | 39.0      | 0.0528 ns, 0.0005 pF external  | -10.57        | -29.4      | scalar, no change |          | -36.8     | not covered       | 14.36       |
| fa_1     | CIN to SUM when (!A&B)|(A&!B)   | fall | ff_vdm_10y | vdm 10 y | 76.37        | 17.4        | 0.01 ns, 0.09965 pF            | 33.5      | 0.01 ns, 0.001065 pF           | 56.58         | 22.4       | 10.77             | 36.0     | 31.0      | not covered       | 58.30       |
| fa_1     | B to SUM when (!A&CIN)|(A&!CIN) | fall | ff_vdm_10y | vdm 10 y | 77.05        | 17.4        | 0.01 ns, 0.09971 pF            | 33.2      | 0.01 ns, 0.001065 pF           | 58.99         | 23.8       | 10.18             | 6.3      | 29.7      | not covered       | 58.79       |
| fa_1     | A to SUM when (!B&CIN)|(B&!CIN) | fall | ff_vdm_10y | vdm 10 y | 65.88        | 15.6        | 0.01 ns, 0.09977 pF            | 30.9      | 0.01 ns, 0.001065 pF           | 51.84         | 21.1       | 10.73             | 6.7      | 29.4      | not covered       | 48.74       |
| nand2_1  | A to Y                          | rise | tt_10y     | cdm 10 y | 183.03       | 11.4        | 1.5 ns, 0.1216 pF              | 27.7      | 1.5 ns, 0.0005 pF              | 41.48         | 14.1       | 197.12            | 15.4     | 13.2      | not covered       | 102.46      |
| inv_1    | A to Y                          | rise | tt_10y     | cdm 10 y | 182.81       | 11.4        | 1.5 ns, 0.1218 pF              | 27.3      | 1.5 ns, 0.0005 pF              | 35.63         | 14.2       | 197.04            | 15.4     | 13.1      | not covered       | 102.28      |
| o311ai_2 | C1 to Y                         | rise | tt_10y     | cdm 10 y | 179.05       | 11.3        | 1.5 ns, 0.2361 pF              | 27.2      | 1.5 ns, 0.0005 pF              | 32.93         | 14.0       | 192.44            | 15.1     | 11.8      | not covered       | 99.65       |
| nand3b_1 | B to Y                          | rise | tt_10y     | cdm 10 y | 183.79       | 11.4        | 1.5 ns, 0.1207 pF              | 24.8      | 1.5 ns, 0.0005 pF              | 46.33         | 14.3       | 197.32            | 15.4     | 13.7      | not covered       | 103.01      |
| nand2_1  | B to Y                          | rise | tt_10y     | cdm 10 y | 183.60       | 11.4        | 1.5 ns, 0.1209 pF              | 24.7      | 1.5 ns, 0.0005 pF              | 44.20         | 13.9       | 197.22            | 15.4     | 13.1      | not covered       | 102.86      |
| o311ai_2 | B1 to Y                         | rise | tt_10y     | cdm 10 y | 179.68       | 11.3        | 1.5 ns, 0.2348 pF              | 24.5      | 1.5 ns, 0.0005 pF              | 42.46         | 13.8       | 192.61            | 15.1     | 12.1      | not covered       | 100.09      |
| mux2i_1  | S to Y when !A0&A1              | rise | tt_10y     | cdm 10 y | 220.33       | 14.4        | 1.5 ns, 0.05883 pF             | 24.1      | 1.5 ns, 0.0005 pF              | 63.41         | 15.9       | 205.55            | 16.3     | 15.1      | not covered       | 143.95      |
| nand2_1  | A to Y                          | rise | ff_cdm_10y | cdm 10 y | 130.65       | 10.2        | 1.5 ns, 0.09902 pF             | 23.0      | 1.5 ns, 0.0005 pF              | 27.59         | 13.0       | 137.68            | 14.6     | 11.8      | not covered       | 66.31       |
| nand3b_1 | C to Y                          | rise | tt_10y     | cdm 10 y | 184.46       | 11.4        | 1.5 ns, 0.1201 pF              | 22.9      | 1.5 ns, 0.0005 pF              | 47.52         | 14.4       | 197.49            | 15.4     | 14.0      | not covered       | 103.49      |
| o311ai_2 | C1 to Y                         | rise | ff_cdm_10y | cdm 10 y | 127.36       | 10.1        | 1.5 ns, 0.1905 pF              | 22.9      | 1.5 ns, 0.0005 pF              | 30.11         | 13.2       | 133.42            | 14.4     | 10.8      | not covered       | 64.16       |
| o311ai_2 | A1 to Y                         | rise | tt_10y     | cdm 10 y | 242.05       | 16.2        | 1.5 ns, 0.07505 pF             | 22.3      | 1.5 ns, 0.0005 pF              | 64.35         | 16.7       | 209.76            | 16.5     | 16.0      | not covered       | 167.43      |
| nand3b_1 | B to Y                          | rise | ff_cdm_10y | cdm 10 y | 131.25       | 10.2        | 1.5 ns, 0.09795 pF             | 21.9      | 1.5 ns, 0.0005 pF              | 35.35         | 13.1       | 137.58            | 14.6     | 12.2      | not covered       | 66.81       |
| mux2i_1  | A0 to Y                         | rise | tt_10y     | cdm 10 y | 201.60       | 12.9        | 1.5 ns, 0.0577 pF              | 21.6      | 1.5 ns, 0.0005 pF              | 60.29         | 15.6       | 199.66            | 16.0     | 15.8      | not covered       | 123.50      |
| mux2i_1  | A1 to Y                         | rise | tt_10y     | cdm 10 y | 201.62       | 12.9        | 1.5 ns, 0.0577 pF              | 21.6      | 1.5 ns, 0.0005 pF              | 60.29         | 15.6       | 199.66            | 16.0     | 15.5      | not covered       | 123.51      |
| o311ai_2 | A1 to Y                         | rise | ff_cdm_10y | cdm 10 y | 183.59       | 16.4        | 1.5 ns, 0.06215 pF             | 21.6      | 1.5 ns, 0.0005 pF              | 67.15         | 17.1       | 146.42            | 16.9     | 16.1      | not covered       | 127.57      |
| buf_1    | A to X                          | fall | tt_10y     | cdm 10 y | 76.38        | 16.2        | 1.5 ns, 0.02176 pF             | 21.4      | 1.5 ns, 0.0005 pF              | 16.54         | 8.4        | 2.00              | 5.9      | 5.1       | not covered       | 56.32       |
| mux2i_1  | S to Y when !A0&A1              | rise | ff_cdm_10y | cdm 10 y | 166.09       | 14.0        | 1.5 ns, 0.04904 pF             | 21.3      | 1.5 ns, 0.0005 pF              | 48.82         | 15.7       | 144.11            | 16.4     | 14.8      | not covered       | 106.70      |
| o311ai_2 | B1 to Y                         | rise | ff_cdm_10y | cdm 10 y | 127.80       | 10.1        | 1.5 ns, 0.1891 pF              | 20.9      | 1.5 ns, 0.0005 pF              | 32.36         | 13.0       | 133.50            | 14.4     | 10.9      | not covered       | 64.45       |
| inv_1    | A to Y                          | rise | ff_cdm_10y | cdm 10 y | 130.31       | 10.1        | 1.5 ns, 0.09928 pF             | 20.8      | 1.5 ns, 0.0005 pF              | 27.54         | 13.3       | 137.71            | 14.6     | 11.8      | not covered       | 65.95       |
| nand2_1  | B to Y                          | rise | ff_cdm_10y | cdm 10 y | 131.00       | 10.2        | 1.5 ns, 0.09822 pF             | 20.8      | 1.5 ns, 0.0005 pF              | 28.56         | 12.8       | 137.61            | 14.7     | 11.8      | not covered       | 66.54       |
| o311ai_2 | A2 to Y                         | rise | tt_10y     | cdm 10 y | 233.55       | 15.0        | 1.5 ns, 0.0748 pF              | 20.7      | 1.5 ns, 0.0005 pF              | 62.65         | 16.5       | 209.11            | 16.5     | 16.2      | not covered       | 155.50      |
| nand3b_1 | C to Y                          | rise | ff_cdm_10y | cdm 10 y | 131.66       | 10.2        | 1.5 ns, 0.09721 pF             | 20.4      | 1.5 ns, 0.0005 pF              | 36.49         | 13.2       | 137.55            | 14.7     | 12.5      | not covered       | 67.08       |
| mux2i_1  | S to Y when A0&!A1              | fall | tt_10y     | cdm 10 y | 77.89        | 12.3        | 1.5 ns, 0.0443 pF              | 19.8      | 1.5 ns, 0.0005 pF              | 16.39         | 6.7        | 0.55              | 0.7      | 3.3       | not covered       | 57.00       |
| o311ai_2 | A2 to Y                         | rise | ff_cdm_10y | cdm 10 y | 174.38       | 14.4        | 1.5 ns, 0.06193 pF             | 19.5      | 1.5 ns, 0.0005 pF              | 57.35         | 16.6       | 145.94            | 16.9     | 16.3      | not covered       | 114.00      |
| o311ai_2 | A3 to Y                         | rise | tt_10y     | cdm 10 y | 215.69       | 13.8        | 1.5 ns, 0.07422 pF             | 19.1      | 0.01 ns, 0.0005 pF             | 57.80         | 16.5       | 207.60            | 16.5     | 17.2      | not covered       | 137.57      |
| o311ai_2 | A3 to Y                         | rise | ff_cdm_10y | cdm 10 y | 151.78       | 12.6        | 1.5 ns, 0.06133 pF             | 18.7      | 0.01 ns, 0.0005 pF             | 54.82         | 15.7       | 144.80            | 17.0     | 17.2      | not covered       | 91.50       |
| mux2i_1  | A0 to Y                         | rise | ff_cdm_10y | cdm 10 y | 143.73       | 11.7        | 1.5 ns, 0.04834 pF             | 18.5      | 1.5 ns, 0.0005 pF              | 48.26         | 15.2       | 140.74            | 16.1     | 15.4      | not covered       | 82.45       |
| mux2i_1  | A1 to Y                         | rise | ff_cdm_10y | cdm 10 y | 143.73       | 11.7        | 1.5 ns, 0.04834 pF             | 18.5      | 1.5 ns, 0.0005 pF              | 48.27         | 15.2       | 140.74            | 16.1     | 15.2      | not covered       | 82.45       |
| buf_1    | A to X                          | fall | ff_cdm_10y | cdm 10 y | 54.98        | 14.5        | 1.5 ns, 0.01977 pF             | 18.4      | 1.5 ns, 0.0005 pF              | 16.36         | 10.4       | 1.71              | 2.9      | 5.1       | not covered       | 38.35       |
| ebufn_8  | TE_B to Z enable                | fall | tt_10y     | cdm 10 y | 93.53        | 10.5        | 1.5 ns, 0.4647 pF external     | 18.3      | 1.5 ns, 0.0005 pF external     | 15.98         | 10.0       | 2.02              | 2.0      | 7.9       | not covered       | 64.56       |
| mux2i_1  | S to Y when A0&!A1              | rise | tt_10y     | cdm 10 y | 168.46       | 17.4        | 0.01 ns, 0.05883 pF            | 17.4      | 0.01 ns, 0.05883 pF            | 29.68         | 13.3       | 205.59            | 16.3     | 14.0      | not covered       | 120.04      |
| ebufn_8  | TE_B to Z enable                | fall | ff_cdm_10y | cdm 10 y | 76.10        | 11.6        | 1.5 ns, 0.3908 pF external     | 17.4      | 1.5 ns, 0.0005 pF external     | 12.70         | 9.5        | 4.01              | 3.2      | 8.0       | not covered       | 48.10       |
| mux2i_1  | S to Y when A0&!A1              | fall | ff_cdm_10y | cdm 10 y | 56.70        | 12.0        | 1.5 ns, 0.03726 pF             | 17.0      | 1.5 ns, 0.0005 pF              | 16.49         | 9.6        | 0.74              | 1.6      | 3.7       | not covered       | 38.51       |
| ebufn_8  | A to Z                          | rise | tt_10y     | cdm 10 y | 170.16       | 15.9        | 0.2668 ns, 0.4734 pF external  | 17.0      | 0.01 ns, 0.4734 pF external    | 7.35          | 6.3        | 208.60            | 16.2     | 13.4      | not covered       | 119.78      |
| mux2i_1  | S to Y when A0&!A1              | rise | ff_cdm_10y | cdm 10 y | 111.76       | 16.5        | 0.04185 ns, 0.04904 pF         | 16.7      | 0.01 ns, 0.04904 pF            | 15.81         | 12.7       | 144.10            | 16.4     | 13.6      | not covered       | 78.28       |
| ebufn_8  | A to Z                          | rise | ff_cdm_10y | cdm 10 y | 112.49       | 15.6        | 0.1752 ns, 0.3941 pF external  | 16.4      | 0.01 ns, 0.3941 pF external    | 6.69          | 6.3        | 145.35            | 16.3     | 13.3      | not covered       | 78.11       |
| fa_1     | A to SUM when (!B&!CIN)|(B&CIN) | fall | tt_10y     | cdm 10 y | 118.35       | 9.9         | 1.5 ns, 0.1231 pF              | 16.3      | 1.5 ns, 0.0005 pF              | 51.04         | 12.5       | 5.67              | 12.5     | 11.9      | not covered       | 77.71       |
| nand3b_1 | A_N to Y                        | fall | tt_10y     | cdm 10 y | 80.60        | 11.4        | 1.5 ns, 0.02547 pF             | 16.1      | 1.5 ns, 0.0005 pF              | 12.32         | 7.2        | 1.68              | 3.2      | 5.1       | not covered       | 54.42       |
| ebufn_8  | A to Z                          | fall | tt_10y     | cdm 10 y | 89.75        | 9.8         | 1.5 ns, 0.4734 pF external     | 16.1      | 1.5 ns, 0.0005 pF external     | 17.43         | 9.1        | 2.23              | 4.1      | 7.8       | not covered       | 59.84       |
| nand3b_1 | A_N to Y                        | rise | tt_10y     | cdm 10 y | 148.53       | 15.0        | 0.1752 ns, 0.1227 pF           | 15.7      | 0.01 ns, 0.1227 pF             | 8.95          | 8.7        | 199.35            | 15.3     | 10.0      | not covered       | 100.96      |
| ebufn_8  | A to Z                          | fall | ff_cdm_10y | cdm 10 y | 74.83        | 11.1        | 1.5 ns, 0.3941 pF external     | 15.6      | 1.5 ns, 0.0005 pF external     | 17.28         | 9.2        | 3.45              | 5.3      | 7.6       | not covered       | 47.49       |
| buf_1    | A to X                          | rise | tt_10y     | cdm 10 y | 144.61       | 14.9        | 0.08563 ns, 0.09845 pF         | 15.3      | 0.01 ns, 0.09845 pF            | 8.78          | 8.7        | 192.53            | 14.7     | 10.3      | not covered       | 97.20       |
| fa_1     | B to SUM when (!A&CIN)|(A&!CIN) | rise | tt_10y     | cdm 10 y | 250.39       | 14.0        | 1.5 ns, 0.123 pF               | 15.1      | 0.01 ns, 0.123 pF              | 72.16         | 12.3       | 199.09            | 15.3     | 12.4      | not covered       | 160.78      |
| fa_1     | CIN to COUT                     | rise | tt_10y     | cdm 10 y | 149.63       | 13.8        | 0.3584 ns, 0.1231 pF           | 15.0      | 0.01 ns, 0.1231 pF             | 11.39         | 6.6        | 199.22            | 15.3     | 8.6       | not covered       | 99.57       |
| fa_1     | B to COUT                       | rise | tt_10y     | cdm 10 y | 148.84       | 14.9        | 0.02046 ns, 0.1229 pF          | 15.0      | 0.01 ns, 0.1229 pF             | 9.30          | 5.7        | 198.88            | 15.3     | 7.4       | not covered       | 99.16       |
| fa_1     | A to SUM when (!B&CIN)|(B&!CIN) | rise | tt_10y     | cdm 10 y | 254.90       | 14.9        | 1.5 ns, 0.1231 pF              | 15.0      | 0.01 ns, 0.1231 pF             | 71.23         | 12.7       | 199.25            | 15.3     | 12.1      | not covered       | 169.10      |
| fa_1     | CIN to SUM when (!A&B)|(A&!B)   | rise | tt_10y     | cdm 10 y | 248.36       | 14.1        | 1.5 ns, 0.1229 pF              | 14.9      | 0.01 ns, 0.1229 pF             | 67.17         | 11.9       | 198.93            | 15.3     | 11.9      | not covered       | 160.13      |
| fa_1     | A to COUT                       | rise | tt_10y     | cdm 10 y | 148.53       | 13.8        | 0.3584 ns, 0.1231 pF           | 14.9      | 0.01 ns, 0.1231 pF             | 10.95         | 6.1        | 199.21            | 15.3     | 7.9       | not covered       | 98.67       |
| fa_1     | A to COUT                       | fall | tt_10y     | cdm 10 y | 106.56       | 9.0         | 1.5 ns, 0.1231 pF              | 14.8      | 1.5 ns, 0.0005 pF              | 40.55         | 11.4       | 4.94              | 3.3      | 11.4      | not covered       | 66.75       |
| fa_1     | B to SUM when (!A&!CIN)|(A&CIN) | rise | tt_10y     | cdm 10 y | 148.05       | 14.1        | 0.1752 ns, 0.123 pF            | 14.7      | 0.01 ns, 0.123 pF              | 9.74          | 5.4        | 199.07            | 15.3     | 6.7       | not covered       | 97.73       |
| fa_1     | CIN to SUM when (!A&!B)|(A&B)   | rise | tt_10y     | cdm 10 y | 147.80       | 14.4        | 0.08563 ns, 0.1229 pF          | 14.7      | 0.01 ns, 0.1229 pF             | 8.33          | 5.0        | 198.97            | 15.3     | 7.1       | not covered       | 97.38       |
| fa_1     | A to SUM when (!B&!CIN)|(B&CIN) | rise | tt_10y     | cdm 10 y | 148.50       | 13.8        | 0.3584 ns, 0.1231 pF           | 14.7      | 0.01 ns, 0.1231 pF             | 11.29         | 5.7        | 199.30            | 15.3     | 7.0       | not covered       | 97.82       |
| fa_1     | CIN to SUM when (!A&!B)|(A&B)   | fall | tt_10y     | cdm 10 y | 108.42       | 8.3         | 1.5 ns, 0.1229 pF              | 14.5      | 0.01 ns, 0.0005 pF             | 51.02         | 10.9       | 5.69              | 12.5     | 12.8      | not covered       | 61.33       |
| fa_1     | B to SUM when (!A&!CIN)|(A&CIN) | fall | tt_10y     | cdm 10 y | 114.25       | 9.1         | 1.5 ns, 0.123 pF               | 14.4      | 1.5 ns, 0.0005 pF              | 51.50         | 11.9       | 5.69              | 12.6     | 12.0      | not covered       | 70.63       |
| buf_1    | A to X                          | rise | ff_cdm_10y | cdm 10 y | 95.44        | 13.7        | 0.04185 ns, 0.08605 pF         | 13.9      | 0.01 ns, 0.08605 pF            | 3.48          | 7.2        | 136.13            | 14.2     | 9.9       | not covered       | 60.98       |
| nand3b_1 | A_N to Y                        | rise | ff_cdm_10y | cdm 10 y | 95.23        | 13.5        | 0.08563 ns, 0.09937 pF         | 13.8      | 0.01 ns, 0.09937 pF            | 4.93          | 7.8        | 138.52            | 14.6     | 9.7       | not covered       | 60.62       |
| fa_1     | B to COUT                       | fall | tt_10y     | cdm 10 y | 102.95       | 8.1         | 1.5 ns, 0.1229 pF              | 13.7      | 0.01 ns, 0.0005 pF             | 42.28         | 10.2       | 5.41              | 3.5      | 11.8      | not covered       | 58.89       |
| fa_1     | A to SUM when (!B&!CIN)|(B&CIN) | fall | ff_cdm_10y | cdm 10 y | 77.14        | 9.2         | 1.5 ns, 0.09977 pF             | 13.6      | 1.5 ns, 0.0005 pF              | 33.22         | 10.5       | 3.42              | 8.5      | 9.7       | not covered       | 46.07       |
| fa_1     | CIN to COUT                     | rise | ff_cdm_10y | cdm 10 y | 95.52        | 13.2        | 0.04185 ns, 0.09976 pF         | 13.4      | 0.01 ns, 0.09976 pF            | 7.44          | 5.7        | 138.42            | 14.6     | 8.5       | not covered       | 59.76       |
| fa_1     | CIN to COUT                     | fall | tt_10y     | cdm 10 y | 102.09       | 8.2         | 1.5 ns, 0.1231 pF              | 13.3      | 0.01 ns, 0.0005 pF             | 38.63         | 10.0       | 5.69              | 3.6      | 11.6      | not covered       | 59.03       |
| fa_1     | B to COUT                       | rise | ff_cdm_10y | cdm 10 y | 95.32        | 13.3        | 0.01 ns, 0.09969 pF            | 13.3      | 0.01 ns, 0.09969 pF            | 6.31          | 5.0        | 138.37            | 14.6     | 7.1       | not covered       | 59.45       |
| fa_1     | A to COUT                       | rise | ff_cdm_10y | cdm 10 y | 95.18        | 12.7        | 0.1752 ns, 0.0998 pF           | 13.3      | 0.01 ns, 0.0998 pF             | 5.98          | 5.7        | 138.47            | 14.6     | 7.9       | not covered       | 59.23       |
| fa_1     | A to SUM when (!B&CIN)|(B&!CIN) | rise | ff_cdm_10y | cdm 10 y | 170.26       | 13.3        | 1.5 ns, 0.09977 pF             | 13.3      | 1.5 ns, 0.09977 pF             | 49.13         | 11.2       | 138.44            | 14.6     | 10.5      | not covered       | 106.04      |
| fa_1     | B to SUM when (!A&CIN)|(A&!CIN) | rise | ff_cdm_10y | cdm 10 y | 170.04       | 12.6        | 1.5 ns, 0.09971 pF             | 13.2      | 0.01 ns, 0.09971 pF            | 46.82         | 10.8       | 138.35            | 14.6     | 10.6      | not covered       | 102.38      |
| fa_1     | B to SUM when (!A&!CIN)|(A&CIN) | rise | ff_cdm_10y | cdm 10 y | 95.04        | 12.8        | 0.08563 ns, 0.09971 pF         | 13.1      | 0.01 ns, 0.09971 pF            | 6.04          | 5.0        | 138.37            | 14.6     | 7.0       | not covered       | 58.83       |
| fa_1     | CIN to SUM when (!A&!B)|(A&B)   | rise | ff_cdm_10y | cdm 10 y | 94.75        | 13.0        | 0.04185 ns, 0.09965 pF         | 13.1      | 0.01 ns, 0.09965 pF            | 4.64          | 4.0        | 138.35            | 14.6     | 7.4       | not covered       | 58.60       |
| fa_1     | CIN to SUM when (!A&B)|(A&!B)   | rise | ff_cdm_10y | cdm 10 y | 168.11       | 12.6        | 1.5 ns, 0.09965 pF             | 13.1      | 0.01 ns, 0.09965 pF            | 45.65         | 10.4       | 138.28            | 14.6     | 10.3      | not covered       | 101.56      |
| fa_1     | A to SUM when (!B&!CIN)|(B&CIN) | rise | ff_cdm_10y | cdm 10 y | 95.14        | 12.7        | 0.1752 ns, 0.09977 pF          | 13.1      | 0.01 ns, 0.09977 pF            | 6.11          | 5.7        | 138.46            | 14.6     | 7.2       | not covered       | 58.76       |
| fa_1     | A to COUT                       | fall | ff_cdm_10y | cdm 10 y | 75.27        | 8.8         | 1.5 ns, 0.0998 pF              | 13.0      | 1.5 ns, 0.0005 pF              | 27.36         | 10.0       | 3.16              | 3.2      | 9.4       | not covered       | 43.63       |
| nand3b_1 | A_N to Y                        | fall | ff_cdm_10y | cdm 10 y | 53.03        | 10.1        | 1.5 ns, 0.02191 pF             | 12.9      | 1.5 ns, 0.0005 pF              | 20.74         | 7.2        | 2.19              | 5.4      | 4.4       | not covered       | 31.12       |
| fa_1     | B to SUM when (!A&!CIN)|(A&CIN) | fall | ff_cdm_10y | cdm 10 y | 78.70        | 8.7         | 1.5 ns, 0.09971 pF             | 12.3      | 1.5 ns, 0.001065 pF            | 31.25         | 10.3       | 3.43              | 8.6      | 9.7       | not covered       | 44.05       |
| fa_1     | CIN to SUM when (!A&!B)|(A&B)   | fall | ff_cdm_10y | cdm 10 y | 78.14        | 8.2         | 1.5 ns, 0.09965 pF             | 11.7      | 0.01 ns, 0.001065 pF           | 29.04         | 9.4        | 4.05              | 5.3      | 10.4      | not covered       | 39.62       |
| fa_1     | CIN to COUT                     | fall | ff_cdm_10y | cdm 10 y | 75.19        | 8.3         | 1.5 ns, 0.09976 pF             | 11.6      | 1.5 ns, 0.001065 pF            | 22.93         | 8.8        | 3.83              | 1.9      | 9.5       | not covered       | 39.37       |
| fa_1     | B to COUT                       | fall | ff_cdm_10y | cdm 10 y | 76.18        | 8.3         | 1.5 ns, 0.09969 pF             | 11.4      | 1.5 ns, 0.001065 pF            | 24.74         | 9.1        | 3.77              | 4.9      | 9.6       | not covered       | 39.56       |
| fa_1     | B to SUM when (!A&CIN)|(A&!CIN) | fall | tt_10y     | cdm 10 y | 33.67        | 4.8         | 0.01 ns, 0.123 pF              | 10.3      | 0.01 ns, 0.001098 pF           | 28.13         | 6.9        | 4.16              | 2.9      | 9.2       | not covered       | 14.39       |
| fa_1     | CIN to SUM when (!A&B)|(A&!B)   | fall | tt_10y     | cdm 10 y | 33.16        | 4.7         | 0.02046 ns, 0.1229 pF          | 10.3      | 0.01 ns, 0.001098 pF           | 27.05         | 6.7        | 3.77              | 12.9     | 9.5       | not covered       | 14.11       |
| fa_1     | A to SUM when (!B&CIN)|(B&!CIN) | fall | tt_10y     | cdm 10 y | 28.73        | 4.2         | 0.02046 ns, 0.1231 pF          | 9.4       | 0.01 ns, 0.0005 pF             | 24.50         | 6.0        | 4.52              | 3.2      | 8.8       | not covered       | 10.96       |
| fa_1     | CIN to SUM when (!A&B)|(A&!B)   | fall | ff_cdm_10y | cdm 10 y | 19.00        | 4.3         | 0.01 ns, 0.09965 pF            | 8.4       | 0.01 ns, 0.00227 pF            | 13.91         | 5.2        | 2.68              | 11.0     | 7.8       | not covered       | 6.28        |
| fa_1     | B to SUM when (!A&CIN)|(A&!CIN) | fall | ff_cdm_10y | cdm 10 y | 19.19        | 4.3         | 0.01 ns, 0.09971 pF            | 8.3       | 0.01 ns, 0.00227 pF            | 14.58         | 5.8        | 2.57              | 1.6      | 7.4       | not covered       | 6.23        |
| fa_1     | A to SUM when (!B&CIN)|(B&!CIN) | fall | ff_cdm_10y | cdm 10 y | 16.34        | 3.9         | 0.01 ns, 0.09977 pF            | 7.7       | 0.01 ns, 0.001065 pF           | 12.63         | 5.0        | 2.72              | 1.7      | 7.3       | not covered       | 4.60        |
| ebufn_8  | TE_B to Z disable               | fall | ff_cdm_10y | cdm 10 y | 3.44         | 7.7         | 0.04185 ns, 0.0005 pF external | 7.7       | 0.04185 ns, 0.0005 pF external | -5.13         | -14.1      | scalar, no change |          | -10.5     | not covered       | 1.22        |
| ebufn_8  | TE_B to Z disable               | fall | tt_10y     | cdm 10 y | 4.07         | 7.6         | 0.02046 ns, 0.0005 pF external | 7.6       | 0.02046 ns, 0.0005 pF external | -5.55         | 0.4        | scalar, no change |          | -6.2      | not covered       | 1.39        |
| nand3b_1 | C to Y                          | fall | ff_vdm_10y | vdm 10 y | 0.51         | 0.5         | 0.04185 ns, 0.01586 pF         | 0.9       | 0.08563 ns, 0.0005 pF          | 0.04          | 0.1        | 4.89              | 2.1      | 2.0       | covered           |             |
| nand3b_1 | B to Y                          | fall | ff_vdm_10y | vdm 10 y | 0.49         | 0.2         | 0.02046 ns, 0.04609 pF         | 0.6       | 0.04185 ns, 0.001063 pF        | -0.15         | -0.0       | 8.66              | 3.8      | 3.0       | covered           |             |
| o311ai_2 | A3 to Y                         | fall | ff_vdm_10y | vdm 10 y | 0.15         | 0.4         | 0.1752 ns, 0.001976 pF         | 0.4       | 0.1752 ns, 0.001976 pF         | -0.88         | -0.8       | 2.71              | 1.1      | 6.2       | covered           |             |
| nand3b_1 | C to Y                          | fall | tt_10y     | cdm 10 y | 0.24         | 0.3         | 0.08563 ns, 0.005239 pF        | 0.3       | 0.08563 ns, 0.001744 pF        | -0.04         | -0.0       | 1.72              | 0.8      | 0.3       | covered           |             |
| nand3b_1 | B to Y                          | fall | tt_10y     | cdm 10 y | 0.18         | 0.2         | 0.04185 ns, 0.008373 pF        | 0.3       | 0.04185 ns, 0.001095 pF        | -0.13         | -0.0       | 3.95              | 2.0      | 0.3       | covered           |             |
| nand2_1  | B to Y                          | fall | ff_vdm_10y | vdm 10 y | 0.05         | 0.3         | 0.04185 ns, 0.0005 pF          | 0.3       | 0.04185 ns, 0.0005 pF          | -0.45         | -0.4       | 6.91              | 3.4      | 0.3       | covered           |             |
| nand3b_1 | C to Y                          | fall | ff_cdm_10y | cdm 10 y | 0.11         | 0.2         | 0.08563 ns, 0.007472 pF        | 0.2       | 0.04185 ns, 0.001062 pF        | -0.06         | -0.0       | 2.74              | 1.0      | 0.1       | covered           |             |
| nand3b_1 | B to Y                          | fall | ff_cdm_10y | cdm 10 y | 0.09         | 0.1         | 0.02046 ns, 0.02168 pF         | 0.2       | 0.04185 ns, 0.002259 pF        | -0.18         | -0.1       | 4.37              | 1.7      | 0.4       | covered           |             |
| o311ai_2 | A3 to Y                         | fall | tt_10y     | cdm 10 y | 0.06         | 0.1         | 0.1752 ns, 0.001021 pF         | 0.1       | 0.1752 ns, 0.0005 pF           | -0.37         | -0.3       | 1.05              | 0.5      | 1.5       | covered           |             |
| ebufn_8  | TE_B to Z disable               | rise | ff_vdm_10y | vdm 10 y | 0.07         | 0.1         | 0.1752 ns, 0.0005 pF external  | 0.1       | 0.1752 ns, 0.0005 pF external  | -0.36         | -0.6       | scalar, no change |          | 7.3       | open (wired view) |             |
| nand2_1  | B to Y                          | fall | tt_10y     | cdm 10 y | 0.01         | 0.0         | 0.08563 ns, 0.0005 pF          | 0.0       | 0.08563 ns, 0.0005 pF          | -0.24         | -0.1       | 3.75              | 2.2      | -0.7      | covered           |             |
| o311ai_2 | A3 to Y                         | fall | ff_cdm_10y | cdm 10 y | 0.00         | 0.0         | 0.08563 ns, 0.0009939 pF       | 0.0       | 0.08563 ns, 0.0009939 pF       | -0.35         | -0.4       | 1.66              | 0.6      | 1.2       | covered           |             |
| ebufn_8  | TE_B to Z disable               | rise | tt_10y     | cdm 10 y | -0.00        | -0.0        | 0.1752 ns, 0.0005 pF external  | -0.0      | 0.1752 ns, 0.0005 pF external  | -0.15         | -0.2       | scalar, no change |          | 3.0       | open (wired view) |             |
| ebufn_8  | TE_B to Z disable               | rise | ff_cdm_10y | cdm 10 y | -0.01        | -0.0        | 0.08563 ns, 0.0005 pF external | -0.0      | 0.08563 ns, 0.0005 pF external | -0.05         | -0.1       | scalar, no change |          | 1.7       | open (wired view) |             |
| inv_1    | A to Y                          | fall | tt_10y     | cdm 10 y | -0.03        | -0.1        | 0.04185 ns, 0.00175 pF         | -0.0      | 0.5458 ns, 0.1218 pF           | -0.25         | -0.3       | 5.85              | 3.1      | 2.5       | covered           |             |
| nand2_1  | A to Y                          | fall | tt_10y     | cdm 10 y | -0.02        | -0.1        | 0.04185 ns, 0.001096 pF        | -0.0      | 0.5458 ns, 0.1216 pF           | -0.28         | -0.2       | 6.70              | 3.1      | 1.0       | covered           |             |
| nand2_1  | B to Y                          | fall | ff_cdm_10y | cdm 10 y | -0.01        | -0.0        | 0.04185 ns, 0.001063 pF        | -0.0      | 0.04185 ns, 0.001063 pF        | -0.17         | -0.2       | 3.33              | 1.3      | -0.4      | covered           |             |
| inv_1    | A to Y                          | fall | ff_cdm_10y | cdm 10 y | -0.03        |             | 0.01 ns, 0.0005 pF             | -0.0      | 0.2668 ns, 0.09928 pF          | -0.57         | -0.4       | 3.47              | 1.1      | 2.5       | covered           |             |
| nand2_1  | A to Y                          | fall | ff_cdm_10y | cdm 10 y | -0.03        | -0.2        | 0.02046 ns, 0.001064 pF        | -0.0      | 0.2668 ns, 0.09902 pF          | -0.26         | -0.3       | 4.88              | 1.6      | 1.1       | covered           |             |
| inv_1    | A to Y                          | fall | ff_vdm_10y | vdm 10 y | -0.05        | -0.3        | 0.04185 ns, 0.002267 pF        | -0.1      | 0.3584 ns, 0.09928 pF          | -0.87         | -0.7       | 8.61              | 3.8      | 11.4      | covered           |             |
| nand2_1  | A to Y                          | fall | ff_vdm_10y | vdm 10 y | -0.02        | -0.1        | 0.04185 ns, 0.001064 pF        | -0.1      | 0.5458 ns, 0.09902 pF          | -0.50         | -0.5       | 11.76             | 5.0      | 6.4       | covered           |             |
| mux2i_1  | S to Y when !A0&A1              | fall | tt_10y     | cdm 10 y | -0.69        | -1.7        | 0.04185 ns, 0.000988 pF        | -0.2      | 0.7332 ns, 0.05883 pF          | -0.80         | -1.0       | 0.50              | 0.2      | 1.1       | open (wired view) |             |
| o311ai_2 | B1 to Y                         | fall | tt_10y     | cdm 10 y | -1.68        | -1.1        | 0.1752 ns, 0.01681 pF          | -0.2      | 1.5 ns, 0.2348 pF              | -2.07         | -1.7       | -1.18             | -0.4     | -1.2      | covered           |             |
| mux2i_1  | A1 to Y                         | fall | tt_10y     | cdm 10 y | -0.68        | -1.9        | 0.04185 ns, 0.0005 pF          | -0.2      | 0.7332 ns, 0.0577 pF           | -1.12         | -1.4       | 6.87              | 3.5      | -1.5      | covered           |             |
| mux2i_1  | A0 to Y                         | fall | tt_10y     | cdm 10 y | -0.68        | -1.9        | 0.04185 ns, 0.0005 pF          | -0.2      | 0.7332 ns, 0.0577 pF           | -1.12         | -1.4       | 6.87              | 3.5      | -0.1      | covered           |             |
| o311ai_2 | C1 to Y                         | fall | tt_10y     | cdm 10 y | -1.59        | -2.0        | 0.08563 ns, 0.004951 pF        | -0.2      | 1.5 ns, 0.2361 pF              | -2.21         | -2.2       | 0.27              | 0.1      | 0.4       | covered           |             |
| mux2i_1  | S to Y when !A0&A1              | fall | ff_cdm_10y | cdm 10 y | -0.45        | -1.2        | 0.04185 ns, 0.003569 pF        | -0.2      | 0.3584 ns, 0.04904 pF          | -0.89         | -1.3       | 1.61              | 0.6      | 1.2       | open (wired view) |             |
| o311ai_2 | B1 to Y                         | fall | ff_cdm_10y | cdm 10 y | -1.06        | -1.4        | 0.08563 ns, 0.01061 pF         | -0.2      | 0.7332 ns, 0.1891 pF           | -1.55         | -2.1       | 1.27              | 0.4      | -0.9      | covered           |             |
| o311ai_2 | C1 to Y                         | fall | ff_cdm_10y | cdm 10 y | -0.99        | -2.7        | 0.04185 ns, 0.002731 pF        | -0.2      | 0.7332 ns, 0.1905 pF           | -1.86         | -2.3       | 2.53              | 0.8      | 0.9       | covered           |             |
| mux2i_1  | A1 to Y                         | fall | ff_cdm_10y | cdm 10 y | -0.47        | -1.3        | 0.04185 ns, 0.002696 pF        | -0.2      | 0.3584 ns, 0.04834 pF          | -1.20         | -1.5       | 3.79              | 1.2      | -1.1      | covered           |             |
| mux2i_1  | A0 to Y                         | fall | ff_cdm_10y | cdm 10 y | -0.47        | -1.3        | 0.04185 ns, 0.002696 pF        | -0.2      | 0.3584 ns, 0.04834 pF          | -1.20         | -1.5       | 3.79              | 1.2      | 0.1       | covered           |             |
| o311ai_2 | A2 to Y                         | fall | tt_10y     | cdm 10 y | -0.98        | -1.0        | 0.1752 ns, 0.004276 pF         | -0.2      | 0.7332 ns, 0.0748 pF           | -1.24         | -1.3       | -0.81             | -0.2     | -0.7      | covered           |             |
| o311ai_2 | A2 to Y                         | fall | ff_cdm_10y | cdm 10 y | -0.62        | -1.2        | 0.08563 ns, 0.003944 pF        | -0.3      | 0.3584 ns, 0.06193 pF          | -0.87         | -1.5       | 0.53              | 0.2      | -0.6      | covered           |             |
| o311ai_2 | A1 to Y                         | fall | tt_10y     | cdm 10 y | -1.73        | -1.1        | 0.1752 ns, 0.01793 pF          | -0.4      | 0.7332 ns, 0.07505 pF          | -1.95         | -2.1       | -1.53             | -4.5     | -0.5      | covered           |             |
| o311ai_2 | A1 to Y                         | fall | ff_cdm_10y | cdm 10 y | -1.07        | -0.8        | 0.1752 ns, 0.03121 pF          | -0.4      | 0.3584 ns, 0.06215 pF          | -1.82         | -2.5       | -0.41             | -0.1     | -0.5      | covered           |             |
| o311ai_2 | C1 to Y                         | fall | ff_vdm_10y | vdm 10 y | -2.82        | -14.2       | 0.01 ns, 0.0005 pF             | -0.6      | 0.9249 ns, 0.1905 pF           | -5.32         | -6.8       | 8.62              | 3.3      | 6.0       | covered           |             |
| o311ai_2 | B1 to Y                         | fall | ff_vdm_10y | vdm 10 y | -2.88        | -11.9       | 0.01 ns, 0.0005 pF             | -0.6      | 0.9249 ns, 0.1891 pF           | -4.56         | -5.8       | 4.04              | 1.9      | -0.3      | covered           |             |
| o311ai_2 | A2 to Y                         | fall | ff_vdm_10y | vdm 10 y | -2.04        | -3.9        | 0.08563 ns, 0.003944 pF        | -0.9      | 0.5458 ns, 0.06193 pF          | -2.66         | -4.3       | -0.69             | -0.3     | -0.1      | covered           |             |
| o311ai_2 | A1 to Y                         | fall | ff_vdm_10y | vdm 10 y | -3.26        | -10.8       | 0.02046 ns, 0.0005 pF          | -1.4      | 0.5458 ns, 0.06215 pF          | -5.39         | -7.1       | -2.59             | -10.3    | 0.6       | covered           |             |

## 3. Notes

34 rows are covered, 121 are not covered and 5 are open until the wired view is built.

The following arcs age on an internal node, as read from the plain netlist of the fresh corner:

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

- a2bb2o_4 at tt left out, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/tt/present on signoff/pending:12: the a2bb2o_4 path of path.v from a falling input replays at 382.58 ps against OpenSTA's 426.45 ps (-10.29%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the tt library until the arc's timing depends on the side state
- a2bb2o_4 at tt_10y left out, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/tt_10y/present on signoff/pending:14: the a2bb2o_4 path of path.v from a falling input replays at 421.28 ps against OpenSTA's 473.52 ps (-11.03%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the tt_10y library until the arc's timing depends on the side state
- corner ss left out, library:corner:ss on signoff/pending:6: signoff's kit median error at ss is 28.40% for the nine cells against 25% (reference check of signoff/snag.toml as at e69bc29, ss included, on the characterisation of the run at c0080cf; per cell fa_1 33.79%, o311ai_2 32.84%, a2bb2o_4 31.22%, ebufn_8 39.90%), so ss is left out of the whole library's files and signoff/snag.toml; the CI sample keeps it at 22.95%
- corner ss_cdm_10y left out, library:corner:ss_cdm_10y on signoff/pending:7: left out with its fresh corner ss, whose kit median misses 25% for the nine cells (28.40%)
- corner ss_vdm_10y left out, library:corner:ss_vdm_10y on signoff/pending:8: left out with its fresh corner ss, whose kit median misses 25% for the nine cells (28.40%)
- a2bb2o_4 at ff left out, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ff/present on signoff/pending:13: the a2bb2o_4 path of path.v from a falling input replays at 300.46 ps against OpenSTA's 334.62 ps (-10.21%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the ff library until the arc's timing depends on the side state
- a2bb2o_4 at ff_cdm_10y left out, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ff_cdm_10y/present on signoff/pending:15: the a2bb2o_4 path of path.v from a falling input replays at 330.22 ps against OpenSTA's 369.81 ps (-10.71%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the ff_cdm_10y library until the arc's timing depends on the side state
- mux2i_1 at ff_vdm_10y left out, snag:liberty:sky130_fd_sc_hd__mux2i_1/ff_vdm_10y/present on signoff/pending:17: the mux2i_1 path of path.v from a rising input replays at 261.40 ps against OpenSTA's 296.27 ps (-11.77%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A0 to Y rise table holds the slowest side state (A1 high) and the path ties A1 low (design review R35); left out of the ff_vdm_10y library until the arc's timing depends on the side state
- a2bb2o_4 at ff_vdm_10y left out, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ff_vdm_10y/present on signoff/pending:16: the a2bb2o_4 path of path.v from a falling input replays at 413.95 ps against OpenSTA's 472.30 ps (-12.36%, gate 10%) in snag path --cells library of the release run at 78ffb9f, because the A1_N to X fall table holds the slowest side state (B2 high) and the path ties B1 and B2 low (design review R35); left out of the ff_vdm_10y library until the arc's timing depends on the side state
