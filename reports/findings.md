# Ageing findings

Written by `python3 -m snag grade` at commit 0c87ba6.

## 1. Rule

Each aged corner is compared with the fresh corner of its process (tt with tt_10y, ss with ss_cdm_10y and ss_vdm_10y, ff with ff_cdm_10y and ff_vdm_10y), from the written Liberty files. Timing groups are matched on related pin, timing type, timing sense and condition, and every delay table (cell_rise, cell_fall) and output slew table (rise_transition, fall_transition) is compared at its grid points. Both libraries must have the same slew axis and the same load axis, otherwise the pair is refused. The load index of a three-state output is its total net capacitance, which includes the pin's own capacitance and so changes with age. Its loads are therefore compared and reported as the external load, the index less the pin capacitance of each library.

The change at a point is Δ = aged − fresh in ps. A percentage Δ/fresh is given only where the fresh value is at least 10 ps, because a ratio near or below zero delay means nothing. Each row gives the largest Δ with its point and its percentage there, the largest percentage with its point, the median Δ over every point and the median percentage over the points that have one. The slew change is the largest Δ of the transition table of the same edge, with its percentage under the same rule.

A flat late derate of D = 0.05 covers a delay row when aged ≤ (1 + D)·fresh + ε at every point, with ε = 0.2 ps. A negative delay is scaled as set_timing_derate scales it. ε bounds the numerical noise of the aged-to-fresh difference. The step-halving test of inv_1 at ff and ff_vdm_10y at the fastest point of the library (10 ps, 0.5 fF) holds the change of aged − fresh at half the step below it. ε is not the 2 ps accuracy bound of a table. A row that is not covered gives its margin, the largest aged − (1 + D)·fresh in ps. An arc whose ageing PMOS drives an internal node of the cell reads "open (wired view)" when the plain tables pass, because the plain netlist has no wiring capacitance on that node, and "not covered" with its margin when they miss. Only the delay decides the verdict, as a delay derate does not scale slews.

## 2. Findings

The 100 rows below are sorted by worst slowdown, the largest percentage first and rows without a percentage last by their largest Δ.

| cell     | arc               | edge | corner     | ageing   | worst Δ (ps) | worst Δ (%) | at slew, load                  | worst (%) | at slew, load                  | median Δ (ps) | median (%) | slew Δ (ps)       | slew (%) | dcalc (%) | 5% derate         | margin (ps) |
|----------|-------------------|------|------------|----------|--------------|-------------|--------------------------------|-----------|--------------------------------|---------------|------------|-------------------|----------|-----------|-------------------|-------------|
| ebufn_8  | TE_B to Z enable  | rise | ff_vdm_10y | vdm 10 y | 634.82       | 53.7        | 1.5 ns, 0.3908 pF external     | 286.4     | 1.5 ns, 0.0005 pF external     | 129.60        | 60.0       | 602.38            | 68.1     | 59.7      | not covered       | 575.73      |
| ebufn_8  | TE_B to Z enable  | rise | ff_cdm_10y | cdm 10 y | 167.64       | 14.2        | 1.5 ns, 0.3908 pF external     | 93.8      | 1.5 ns, 0.0005 pF external     | 33.93         | 15.6       | 144.15            | 16.3     | 14.7      | not covered       | 108.55      |
| nand2_1  | A to Y            | rise | ff_vdm_10y | vdm 10 y | 491.48       | 38.2        | 1.5 ns, 0.09902 pF             | 81.2      | 1.5 ns, 0.0005 pF              | 98.67         | 48.1       | 550.04            | 58.5     | 46.7      | not covered       | 427.14      |
| nand3b_1 | B to Y            | rise | ff_vdm_10y | vdm 10 y | 493.34       | 38.3        | 1.5 ns, 0.09795 pF             | 78.2      | 1.5 ns, 0.0005 pF              | 126.55        | 49.0       | 549.67            | 58.5     | 48.2      | not covered       | 428.90      |
| inv_1    | A to Y            | rise | ff_vdm_10y | vdm 10 y | 490.88       | 38.1        | 1.5 ns, 0.09928 pF             | 75.8      | 1.117 ns, 0.0005 pF            | 100.12        | 49.4       | 550.16            | 58.5     | 46.5      | not covered       | 426.52      |
| nand2_1  | B to Y            | rise | ff_vdm_10y | vdm 10 y | 492.92       | 38.2        | 1.5 ns, 0.09822 pF             | 75.8      | 1.5 ns, 0.0005 pF              | 103.03        | 47.6       | 549.80            | 58.5     | 46.0      | not covered       | 428.46      |
| nand3b_1 | C to Y            | rise | ff_vdm_10y | vdm 10 y | 495.03       | 38.3        | 1.5 ns, 0.09721 pF             | 73.6      | 1.5 ns, 0.0005 pF              | 130.55        | 48.7       | 549.54            | 58.5     | 49.3      | not covered       | 430.45      |
| ebufn_8  | A to Z            | rise | ff_vdm_10y | vdm 10 y | 467.47       | 64.8        | 0.1752 ns, 0.3941 pF external  | 68.2      | 0.01 ns, 0.3941 pF external    | 36.89         | 29.4       | 607.41            | 68.1     | 54.8      | not covered       | 432.63      |
| buf_1    | A to X            | fall | ff_vdm_10y | vdm 10 y | 203.75       | 46.0        | 1.5 ns, 0.04124 pF             | 67.8      | 1.5 ns, 0.0005 pF              | 55.83         | 35.8       | 7.97              | 8.3      | 19.9      | not covered       | 183.47      |
| ebufn_8  | TE_B to Z enable  | fall | ff_vdm_10y | vdm 10 y | 266.35       | 40.7        | 1.5 ns, 0.3908 pF external     | 62.3      | 1.5 ns, 0.0005 pF external     | 46.81         | 35.2       | 11.48             | 9.1      | 30.5      | not covered       | 233.66      |
| ebufn_8  | A to Z            | fall | ff_vdm_10y | vdm 10 y | 259.06       | 38.5        | 1.5 ns, 0.3941 pF external     | 55.1      | 1.5 ns, 0.0005 pF external     | 57.65         | 33.2       | 10.49             | 8.2      | 29.3      | not covered       | 226.67      |
| buf_1    | A to X            | rise | ff_vdm_10y | vdm 10 y | 377.12       | 53.8        | 0.08563 ns, 0.08605 pF         | 54.8      | 0.01 ns, 0.08605 pF            | 15.87         | 32.0       | 542.00            | 56.6     | 39.3      | not covered       | 342.23      |
| nand3b_1 | A_N to Y          | rise | ff_vdm_10y | vdm 10 y | 376.62       | 53.4        | 0.08563 ns, 0.09937 pF         | 54.5      | 0.01 ns, 0.09937 pF            | 20.53         | 33.6       | 553.40            | 58.5     | 37.9      | not covered       | 341.50      |
| ebufn_8  | TE_B to Z enable  | rise | tt_10y     | cdm 10 y | 218.27       | 14.3        | 1.5 ns, 0.4647 pF external     | 53.9      | 1.5 ns, 0.0005 pF external     | 45.41         | 15.5       | 204.80            | 16.2     | 14.8      | not covered       | 142.17      |
| nand3b_1 | A_N to Y          | fall | ff_vdm_10y | vdm 10 y | 192.47       | 36.6        | 1.5 ns, 0.02191 pF             | 46.9      | 1.5 ns, 0.0005 pF              | 70.90         | 25.7       | 6.28              | 15.6     | 17.5      | not covered       | 167.76      |
| ebufn_8  | TE_B to Z disable | fall | ff_vdm_10y | vdm 10 y | 16.47        | 39.0        | 0.0528 ns, 0.0005 pF external  | 39.0      | 0.0528 ns, 0.0005 pF external  | -10.57        | -29.4      | scalar, no change |          | -36.8     | not covered       | 14.36       |
| ebufn_8  | TE_B to Z enable  | rise | ss_cdm_10y | cdm 10 y | 234.58       | 14.8        | 1.5 ns, 0.3256 pF external     | 38.0      | 1.5 ns, 0.0005 pF external     | 37.57         | 15.5       | 216.59            | 17.0     | 15.5      | not covered       | 155.33      |
| inv_1    | A to Y            | rise | ss_cdm_10y | cdm 10 y | 199.20       | 11.9        | 1.5 ns, 0.08823 pF             | 30.5      | 1.5 ns, 0.0005 pF              | 40.21         | 14.2       | 208.30            | 16.4     | 14.5      | not covered       | 116.64      |
| nand2_1  | A to Y            | rise | ss_cdm_10y | cdm 10 y | 199.35       | 11.9        | 1.5 ns, 0.08795 pF             | 29.4      | 1.5 ns, 0.0005 pF              | 42.14         | 14.3       | 208.27            | 16.4     | 14.6      | not covered       | 116.78      |
| nand2_1  | A to Y            | rise | tt_10y     | cdm 10 y | 183.03       | 11.4        | 1.5 ns, 0.1216 pF              | 27.7      | 1.5 ns, 0.0005 pF              | 41.48         | 14.1       | 197.12            | 15.4     | 13.2      | not covered       | 102.46      |
| inv_1    | A to Y            | rise | tt_10y     | cdm 10 y | 182.81       | 11.4        | 1.5 ns, 0.1218 pF              | 27.3      | 1.5 ns, 0.0005 pF              | 35.63         | 14.2       | 197.04            | 15.4     | 13.1      | not covered       | 102.28      |
| nand2_1  | B to Y            | rise | ss_cdm_10y | cdm 10 y | 200.23       | 12.0        | 1.5 ns, 0.08728 pF             | 24.8      | 1.5 ns, 0.0005 pF              | 41.66         | 14.3       | 208.42            | 16.4     | 14.6      | not covered       | 117.22      |
| nand3b_1 | B to Y            | rise | tt_10y     | cdm 10 y | 183.79       | 11.4        | 1.5 ns, 0.1207 pF              | 24.8      | 1.5 ns, 0.0005 pF              | 46.33         | 14.3       | 197.32            | 15.4     | 13.7      | not covered       | 103.01      |
| nand2_1  | B to Y            | rise | tt_10y     | cdm 10 y | 183.60       | 11.4        | 1.5 ns, 0.1209 pF              | 24.7      | 1.5 ns, 0.0005 pF              | 44.20         | 13.9       | 197.22            | 15.4     | 13.1      | not covered       | 102.86      |
| nand3b_1 | B to Y            | rise | ss_cdm_10y | cdm 10 y | 192.23       | 11.8        | 1.5 ns, 0.08253 pF             | 24.2      | 1.5 ns, 0.0005 pF              | 41.17         | 14.3       | 197.92            | 16.4     | 15.1      | not covered       | 111.49      |
| nand2_1  | A to Y            | rise | ff_cdm_10y | cdm 10 y | 130.65       | 10.2        | 1.5 ns, 0.09902 pF             | 23.0      | 1.5 ns, 0.0005 pF              | 27.59         | 13.0       | 137.68            | 14.6     | 11.8      | not covered       | 66.31       |
| nand3b_1 | C to Y            | rise | tt_10y     | cdm 10 y | 184.46       | 11.4        | 1.5 ns, 0.1201 pF              | 22.9      | 1.5 ns, 0.0005 pF              | 47.52         | 14.4       | 197.49            | 15.4     | 14.0      | not covered       | 103.49      |
| nand3b_1 | C to Y            | rise | ss_cdm_10y | cdm 10 y | 194.86       | 11.9        | 1.5 ns, 0.08284 pF             | 21.9      | 1.5 ns, 0.0005 pF              | 43.97         | 14.6       | 200.20            | 16.4     | 15.5      | not covered       | 113.33      |
| nand3b_1 | B to Y            | rise | ff_cdm_10y | cdm 10 y | 131.25       | 10.2        | 1.5 ns, 0.09795 pF             | 21.9      | 1.5 ns, 0.0005 pF              | 35.35         | 13.1       | 137.58            | 14.6     | 12.2      | not covered       | 66.81       |
| buf_1    | A to X            | fall | tt_10y     | cdm 10 y | 76.38        | 16.2        | 1.5 ns, 0.02176 pF             | 21.4      | 1.5 ns, 0.0005 pF              | 16.54         | 8.4        | 2.00              | 5.9      | 5.1       | not covered       | 56.32       |
| buf_1    | A to X            | fall | ss_cdm_10y | cdm 10 y | 95.06        | 16.1        | 1.5 ns, 0.01706 pF             | 21.2      | 1.5 ns, 0.0005 pF              | 12.31         | 8.3        | 1.07              | 2.6      | 5.2       | not covered       | 71.65       |
| inv_1    | A to Y            | rise | ff_cdm_10y | cdm 10 y | 130.31       | 10.1        | 1.5 ns, 0.09928 pF             | 20.8      | 1.5 ns, 0.0005 pF              | 27.54         | 13.3       | 137.71            | 14.6     | 11.8      | not covered       | 65.95       |
| nand2_1  | B to Y            | rise | ff_cdm_10y | cdm 10 y | 131.00       | 10.2        | 1.5 ns, 0.09822 pF             | 20.8      | 1.5 ns, 0.0005 pF              | 28.56         | 12.8       | 137.61            | 14.7     | 11.8      | not covered       | 66.54       |
| nand3b_1 | C to Y            | rise | ff_cdm_10y | cdm 10 y | 131.66       | 10.2        | 1.5 ns, 0.09721 pF             | 20.4      | 1.5 ns, 0.0005 pF              | 36.49         | 13.2       | 137.55            | 14.7     | 12.5      | not covered       | 67.08       |
| buf_1    | A to X            | fall | ff_cdm_10y | cdm 10 y | 54.98        | 14.5        | 1.5 ns, 0.01977 pF             | 18.4      | 1.5 ns, 0.0005 pF              | 16.36         | 10.4       | 1.71              | 2.9      | 5.1       | not covered       | 38.35       |
| ebufn_8  | TE_B to Z enable  | fall | tt_10y     | cdm 10 y | 93.53        | 10.5        | 1.5 ns, 0.4647 pF external     | 18.3      | 1.5 ns, 0.0005 pF external     | 15.98         | 10.0       | 2.02              | 2.0      | 7.9       | not covered       | 64.56       |
| ebufn_8  | A to Z            | rise | ss_cdm_10y | cdm 10 y | 184.42       | 15.8        | 0.3584 ns, 0.3273 pF external  | 17.7      | 0.01 ns, 0.3273 pF external    | 13.76         | 7.2        | 217.71            | 17.0     | 14.2      | not covered       | 131.85      |
| ebufn_8  | TE_B to Z enable  | fall | ff_cdm_10y | cdm 10 y | 76.10        | 11.6        | 1.5 ns, 0.3908 pF external     | 17.4      | 1.5 ns, 0.0005 pF external     | 12.70         | 9.5        | 4.01              | 3.2      | 8.0       | not covered       | 48.10       |
| nand3b_1 | A_N to Y          | rise | ss_cdm_10y | cdm 10 y | 158.22       | 15.2        | 0.3584 ns, 0.0846 pF           | 17.0      | 0.01 ns, 0.0846 pF             | 16.26         | 9.0        | 201.15            | 16.4     | 10.8      | not covered       | 111.10      |
| ebufn_8  | A to Z            | rise | tt_10y     | cdm 10 y | 170.16       | 15.9        | 0.2668 ns, 0.4734 pF external  | 17.0      | 0.01 ns, 0.4734 pF external    | 7.35          | 6.3        | 208.60            | 16.2     | 13.4      | not covered       | 119.78      |
| buf_1    | A to X            | rise | ss_cdm_10y | cdm 10 y | 159.38       | 15.6        | 0.1752 ns, 0.06999 pF          | 16.5      | 0.01 ns, 0.06999 pF            | 13.56         | 9.0        | 203.90            | 15.7     | 11.5      | not covered       | 110.89      |
| ebufn_8  | A to Z            | rise | ff_cdm_10y | cdm 10 y | 112.49       | 15.6        | 0.1752 ns, 0.3941 pF external  | 16.4      | 0.01 ns, 0.3941 pF external    | 6.69          | 6.3        | 145.35            | 16.3     | 13.3      | not covered       | 78.11       |
| ebufn_8  | TE_B to Z enable  | fall | ss_cdm_10y | cdm 10 y | 106.27       | 9.8         | 1.5 ns, 0.3256 pF external     | 16.3      | 1.5 ns, 0.0005 pF external     | 22.85         | 9.8        | 2.42              | 2.4      | 8.0       | not covered       | 72.21       |
| nand3b_1 | A_N to Y          | fall | tt_10y     | cdm 10 y | 80.60        | 11.4        | 1.5 ns, 0.02547 pF             | 16.1      | 1.5 ns, 0.0005 pF              | 12.32         | 7.2        | 1.68              | 3.2      | 5.1       | not covered       | 54.42       |
| ebufn_8  | A to Z            | fall | tt_10y     | cdm 10 y | 89.75        | 9.8         | 1.5 ns, 0.4734 pF external     | 16.1      | 1.5 ns, 0.0005 pF external     | 17.43         | 9.1        | 2.23              | 4.1      | 7.8       | not covered       | 59.84       |
| nand3b_1 | A_N to Y          | rise | tt_10y     | cdm 10 y | 148.53       | 15.0        | 0.1752 ns, 0.1227 pF           | 15.7      | 0.01 ns, 0.1227 pF             | 8.95          | 8.7        | 199.35            | 15.3     | 10.0      | not covered       | 100.96      |
| ebufn_8  | A to Z            | fall | ff_cdm_10y | cdm 10 y | 74.83        | 11.1        | 1.5 ns, 0.3941 pF external     | 15.6      | 1.5 ns, 0.0005 pF external     | 17.28         | 9.2        | 3.45              | 5.3      | 7.6       | not covered       | 47.49       |
| nand3b_1 | A_N to Y          | fall | ss_cdm_10y | cdm 10 y | 107.12       | 11.1        | 1.5 ns, 0.01953 pF             | 15.4      | 1.5 ns, 0.0005 pF              | 19.37         | 8.3        | 1.56              | 3.9      | 6.5       | not covered       | 71.88       |
| buf_1    | A to X            | rise | tt_10y     | cdm 10 y | 144.61       | 14.9        | 0.08563 ns, 0.09845 pF         | 15.3      | 0.01 ns, 0.09845 pF            | 8.78          | 8.7        | 192.53            | 14.7     | 10.3      | not covered       | 97.20       |
| ebufn_8  | TE_B to Z disable | fall | ss_cdm_10y | cdm 10 y | 11.14        | 14.8        | 0.04185 ns, 0.0005 pF external | 14.8      | 0.04185 ns, 0.0005 pF external | -3.20         | 0.2        | scalar, no change |          | -1.8      | not covered       | 7.38        |
| ebufn_8  | A to Z            | fall | ss_cdm_10y | cdm 10 y | 99.88        | 11.1        | 1.5 ns, 0.1296 pF external     | 14.4      | 1.5 ns, 0.0005 pF external     | 20.48         | 9.2        | 2.59              | 10.4     | 8.0       | not covered       | 64.27       |
| buf_1    | A to X            | rise | ff_cdm_10y | cdm 10 y | 95.44        | 13.7        | 0.04185 ns, 0.08605 pF         | 13.9      | 0.01 ns, 0.08605 pF            | 3.48          | 7.2        | 136.13            | 14.2     | 9.9       | not covered       | 60.98       |
| nand3b_1 | A_N to Y          | rise | ff_cdm_10y | cdm 10 y | 95.23        | 13.5        | 0.08563 ns, 0.09937 pF         | 13.8      | 0.01 ns, 0.09937 pF            | 4.93          | 7.8        | 138.52            | 14.6     | 9.7       | not covered       | 60.62       |
| nand3b_1 | A_N to Y          | fall | ff_cdm_10y | cdm 10 y | 53.03        | 10.1        | 1.5 ns, 0.02191 pF             | 12.9      | 1.5 ns, 0.0005 pF              | 20.74         | 7.2        | 2.19              | 5.4      | 4.4       | not covered       | 31.12       |
| ebufn_8  | TE_B to Z enable  | rise | ss_vdm_10y | vdm 10 y | 64.94        | 4.1         | 1.5 ns, 0.3256 pF external     | 11.4      | 1.5 ns, 0.0005 pF external     | 10.46         | 4.3        | 58.34             | 4.6      | 4.2       | not covered       | 19.55       |
| inv_1    | A to Y            | rise | ss_vdm_10y | vdm 10 y | 55.05        | 3.3         | 1.5 ns, 0.08823 pF             | 8.8       | 1.5 ns, 0.0005 pF              | 11.47         | 4.0        | 56.42             | 4.4      | 3.9       | not covered       | 10.84       |
| nand2_1  | A to Y            | rise | ss_vdm_10y | vdm 10 y | 55.09        | 3.3         | 1.5 ns, 0.08795 pF             | 8.5       | 1.5 ns, 0.0005 pF              | 11.96         | 4.0        | 56.41             | 4.4      | 4.0       | not covered       | 10.83       |
| ebufn_8  | TE_B to Z disable | fall | ff_cdm_10y | cdm 10 y | 3.44         | 7.7         | 0.04185 ns, 0.0005 pF external | 7.7       | 0.04185 ns, 0.0005 pF external | -5.13         | -14.1      | scalar, no change |          | -10.5     | not covered       | 1.22        |
| ebufn_8  | TE_B to Z disable | fall | tt_10y     | cdm 10 y | 4.07         | 7.6         | 0.02046 ns, 0.0005 pF external | 7.6       | 0.02046 ns, 0.0005 pF external | -5.55         | 0.4        | scalar, no change |          | -6.2      | not covered       | 1.39        |
| nand2_1  | B to Y            | rise | ss_vdm_10y | vdm 10 y | 55.33        | 3.3         | 1.5 ns, 0.08728 pF             | 7.3       | 1.5 ns, 0.0005 pF              | 11.76         | 4.0        | 56.45             | 4.4      | 4.0       | not covered       | 8.89        |
| nand3b_1 | B to Y            | rise | ss_vdm_10y | vdm 10 y | 53.16        | 3.3         | 1.5 ns, 0.08253 pF             | 7.1       | 1.5 ns, 0.0005 pF              | 11.63         | 4.0        | 53.61             | 4.4      | 4.1       | not covered       | 8.54        |
| nand3b_1 | C to Y            | rise | ss_vdm_10y | vdm 10 y | 53.88        | 3.3         | 1.5 ns, 0.08284 pF             | 6.4       | 1.5 ns, 0.0005 pF              | 12.22         | 4.0        | 54.22             | 4.4      | 4.2       | not covered       | 6.69        |
| buf_1    | A to X            | fall | ss_vdm_10y | vdm 10 y | 27.80        | 4.7         | 1.5 ns, 0.01706 pF             | 6.2       | 1.5 ns, 0.0005 pF              | 3.61          | 2.3        | 0.37              | 0.9      | 1.4       | not covered       | 5.31        |
| ebufn_8  | TE_B to Z enable  | fall | ss_vdm_10y | vdm 10 y | 31.28        | 2.9         | 1.5 ns, 0.3256 pF external     | 4.8       | 1.5 ns, 0.0005 pF external     | 6.44          | 2.8        | 0.66              | 0.7      | 2.2       | open (wired view) |             |
| ebufn_8  | A to Z            | rise | ss_vdm_10y | vdm 10 y | 49.85        | 4.3         | 0.3584 ns, 0.3273 pF external  | 4.8       | 0.01 ns, 0.3273 pF external    | 3.61          | 2.0        | 58.64             | 4.6      | 3.8       | open (wired view) |             |
| nand3b_1 | A_N to Y          | rise | ss_vdm_10y | vdm 10 y | 42.95        | 4.1         | 0.3584 ns, 0.0846 pF           | 4.6       | 0.01 ns, 0.0846 pF             | 4.30          | 2.5        | 54.47             | 4.4      | 2.9       | open (wired view) |             |
| nand3b_1 | A_N to Y          | fall | ss_vdm_10y | vdm 10 y | 31.60        | 3.3         | 1.5 ns, 0.01953 pF             | 4.5       | 1.5 ns, 0.0005 pF              | 5.31          | 2.3        | 0.40              | 0.8      | 1.7       | open (wired view) |             |
| buf_1    | A to X            | rise | ss_vdm_10y | vdm 10 y | 43.35        | 4.3         | 0.1752 ns, 0.06999 pF          | 4.5       | 0.01 ns, 0.06999 pF            | 3.38          | 2.4        | 55.34             | 4.3      | 3.1       | open (wired view) |             |
| ebufn_8  | A to Z            | fall | ss_vdm_10y | vdm 10 y | 29.45        | 3.3         | 1.5 ns, 0.1296 pF external     | 4.2       | 1.5 ns, 0.0005 pF external     | 5.66          | 2.7        | 0.69              | 2.8      | 2.2       | open (wired view) |             |
| ebufn_8  | TE_B to Z disable | fall | ss_vdm_10y | vdm 10 y | 2.73         | 3.6         | 0.04185 ns, 0.0005 pF external | 3.6       | 0.04185 ns, 0.0005 pF external | -1.35         | -0.5       | scalar, no change |          | -0.6      | open (wired view) |             |
| nand3b_1 | C to Y            | fall | ff_vdm_10y | vdm 10 y | 0.51         | 0.5         | 0.04185 ns, 0.01586 pF         | 0.9       | 0.08563 ns, 0.0005 pF          | 0.04          | 0.1        | 4.89              | 2.1      | 2.0       | covered           |             |
| nand3b_1 | B to Y            | fall | ff_vdm_10y | vdm 10 y | 0.49         | 0.2         | 0.02046 ns, 0.04609 pF         | 0.6       | 0.04185 ns, 0.001063 pF        | -0.15         | -0.0       | 8.66              | 3.8      | 3.0       | covered           |             |
| nand3b_1 | C to Y            | fall | ss_cdm_10y | cdm 10 y | 0.57         | 0.4         | 0.1304 ns, 0.004468 pF         | 0.4       | 0.08563 ns, 0.002153 pF        | 0.26          | 0.1        | 0.60              | 0.6      | 0.2       | covered           |             |
| nand3b_1 | B to Y            | fall | ss_cdm_10y | cdm 10 y | 0.49         | 0.4         | 0.08563 ns, 0.004461 pF        | 0.4       | 0.08563 ns, 0.002151 pF        | 0.13          | 0.0        | 1.34              | 0.6      | 0.2       | covered           |             |
| nand3b_1 | C to Y            | fall | tt_10y     | cdm 10 y | 0.24         | 0.3         | 0.08563 ns, 0.005239 pF        | 0.3       | 0.08563 ns, 0.001744 pF        | -0.04         | -0.0       | 1.72              | 0.8      | 0.3       | covered           |             |
| nand3b_1 | B to Y            | fall | tt_10y     | cdm 10 y | 0.18         | 0.2         | 0.04185 ns, 0.008373 pF        | 0.3       | 0.04185 ns, 0.001095 pF        | -0.13         | -0.0       | 3.95              | 2.0      | 0.3       | covered           |             |
| nand2_1  | B to Y            | fall | ff_vdm_10y | vdm 10 y | 0.05         | 0.3         | 0.04185 ns, 0.0005 pF          | 0.3       | 0.04185 ns, 0.0005 pF          | -0.45         | -0.4       | 6.91              | 3.4      | 0.3       | covered           |             |
| nand3b_1 | C to Y            | fall | ff_cdm_10y | cdm 10 y | 0.11         | 0.2         | 0.08563 ns, 0.007472 pF        | 0.2       | 0.04185 ns, 0.001062 pF        | -0.06         | -0.0       | 2.74              | 1.0      | 0.1       | covered           |             |
| nand3b_1 | B to Y            | fall | ff_cdm_10y | cdm 10 y | 0.09         | 0.1         | 0.02046 ns, 0.02168 pF         | 0.2       | 0.04185 ns, 0.002259 pF        | -0.18         | -0.1       | 4.37              | 1.7      | 0.4       | covered           |             |
| nand3b_1 | C to Y            | fall | ss_vdm_10y | vdm 10 y | 0.15         | 0.1         | 0.1304 ns, 0.004468 pF         | 0.1       | 0.08563 ns, 0.002153 pF        | 0.05          | 0.0        | 0.16              | 0.2      | 0.0       | covered           |             |
| nand3b_1 | B to Y            | fall | ss_vdm_10y | vdm 10 y | 0.13         | 0.1         | 0.08563 ns, 0.004461 pF        | 0.1       | 0.08563 ns, 0.002151 pF        | 0.03          | 0.0        | 0.56              | 0.3      | 0.0       | covered           |             |
| ebufn_8  | TE_B to Z disable | rise | ss_cdm_10y | cdm 10 y | 0.10         | 0.1         | 0.01 ns, 0.0005 pF external    | 0.1       | 0.01 ns, 0.0005 pF external    | -0.05         | -0.0       | scalar, no change |          | 4.8       | open (wired view) |             |
| ebufn_8  | TE_B to Z disable | rise | ff_vdm_10y | vdm 10 y | 0.07         | 0.1         | 0.1752 ns, 0.0005 pF external  | 0.1       | 0.1752 ns, 0.0005 pF external  | -0.36         | -0.6       | scalar, no change |          | 7.3       | open (wired view) |             |
| nand2_1  | B to Y            | fall | ss_cdm_10y | cdm 10 y | 0.05         | 0.1         | 0.1752 ns, 0.0005 pF           | 0.1       | 0.1752 ns, 0.0005 pF           | -0.30         | -0.1       | 1.56              | 0.8      | -0.6      | covered           |             |
| ebufn_8  | TE_B to Z disable | rise | ss_vdm_10y | vdm 10 y | 0.04         | 0.0         | 0.01 ns, 0.0005 pF external    | 0.0       | 0.01 ns, 0.0005 pF external    | -0.03         | -0.0       | scalar, no change |          | 1.3       | open (wired view) |             |
| nand2_1  | B to Y            | fall | tt_10y     | cdm 10 y | 0.01         | 0.0         | 0.08563 ns, 0.0005 pF          | 0.0       | 0.08563 ns, 0.0005 pF          | -0.24         | -0.1       | 3.75              | 2.2      | -0.7      | covered           |             |
| nand2_1  | B to Y            | fall | ss_vdm_10y | vdm 10 y | 0.01         | 0.0         | 0.1752 ns, 0.0005 pF           | 0.0       | 0.1752 ns, 0.0005 pF           | -0.10         | -0.0       | 0.62              | 0.3      | -0.3      | covered           |             |
| nand2_1  | A to Y            | fall | ss_cdm_10y | cdm 10 y | 0.00         | 0.0         | 0.08563 ns, 0.001046 pF        | 0.0       | 0.08563 ns, 0.001046 pF        | -0.35         | -0.1       | 7.81              | 4.8      | 0.8       | covered           |             |
| ebufn_8  | TE_B to Z disable | rise | tt_10y     | cdm 10 y | -0.00        | -0.0        | 0.1752 ns, 0.0005 pF external  | -0.0      | 0.1752 ns, 0.0005 pF external  | -0.15         | -0.2       | scalar, no change |          | 3.0       | open (wired view) |             |
| inv_1    | A to Y            | fall | ss_cdm_10y | cdm 10 y | -0.00        | -0.0        | 0.08563 ns, 0.00162 pF         | -0.0      | 0.08563 ns, 0.00162 pF         | -0.20         | -0.1       | 7.84              | 5.6      | 2.8       | covered           |             |
| inv_1    | A to Y            | fall | ss_vdm_10y | vdm 10 y | -0.01        | -0.0        | 0.04185 ns, 0.001047 pF        | -0.0      | 1.117 ns, 0.08823 pF           | -0.06         | -0.0       | 2.35              | 1.5      | 0.7       | covered           |             |
| nand2_1  | A to Y            | fall | ss_vdm_10y | vdm 10 y | -0.00        | -0.0        | 0.04185 ns, 0.0005 pF          | -0.0      | 0.7332 ns, 0.08795 pF          | -0.11         | -0.0       | 2.35              | 1.3      | 0.2       | covered           |             |
| ebufn_8  | TE_B to Z disable | rise | ff_cdm_10y | cdm 10 y | -0.01        | -0.0        | 0.08563 ns, 0.0005 pF external | -0.0      | 0.08563 ns, 0.0005 pF external | -0.05         | -0.1       | scalar, no change |          | 1.7       | open (wired view) |             |
| inv_1    | A to Y            | fall | tt_10y     | cdm 10 y | -0.03        | -0.1        | 0.04185 ns, 0.00175 pF         | -0.0      | 0.5458 ns, 0.1218 pF           | -0.25         | -0.3       | 5.85              | 3.1      | 2.5       | covered           |             |
| nand2_1  | A to Y            | fall | tt_10y     | cdm 10 y | -0.02        | -0.1        | 0.04185 ns, 0.001096 pF        | -0.0      | 0.5458 ns, 0.1216 pF           | -0.28         | -0.2       | 6.70              | 3.1      | 1.0       | covered           |             |
| nand2_1  | B to Y            | fall | ff_cdm_10y | cdm 10 y | -0.01        | -0.0        | 0.04185 ns, 0.001063 pF        | -0.0      | 0.04185 ns, 0.001063 pF        | -0.17         | -0.2       | 3.33              | 1.3      | -0.4      | covered           |             |
| inv_1    | A to Y            | fall | ff_cdm_10y | cdm 10 y | -0.03        |             | 0.01 ns, 0.0005 pF             | -0.0      | 0.2668 ns, 0.09928 pF          | -0.57         | -0.4       | 3.47              | 1.1      | 2.5       | covered           |             |
| nand2_1  | A to Y            | fall | ff_cdm_10y | cdm 10 y | -0.03        | -0.2        | 0.02046 ns, 0.001064 pF        | -0.0      | 0.2668 ns, 0.09902 pF          | -0.26         | -0.3       | 4.88              | 1.6      | 1.1       | covered           |             |
| inv_1    | A to Y            | fall | ff_vdm_10y | vdm 10 y | -0.05        | -0.3        | 0.04185 ns, 0.002267 pF        | -0.1      | 0.3584 ns, 0.09928 pF          | -0.87         | -0.7       | 8.61              | 3.8      | 11.4      | covered           |             |
| nand2_1  | A to Y            | fall | ff_vdm_10y | vdm 10 y | -0.02        | -0.1        | 0.04185 ns, 0.001064 pF        | -0.1      | 0.5458 ns, 0.09902 pF          | -0.50         | -0.5       | 11.76             | 5.0      | 6.4       | covered           |             |

## 3. Notes

25 rows are covered, 63 are not covered and 12 are open until the wired view is built.

The following arcs age on an internal node, as read from the plain netlist of the fresh corner:

- buf_1 A to X
- ebufn_8 A to Z
- ebufn_8 TE_B to Z
- nand3b_1 A_N to Y

The transition tables of three_state_disable groups are scalar zero, so those rows have no slew change.

Loads of three-state outputs are given as external load.
