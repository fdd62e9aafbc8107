# Path replay

Each graded cell has one timed path of five stages, built from that cell and the support cells (inv_1, buf_1, nand2_1) with its side inputs tied so that the arc is sensitised. OpenSTA times the path with the library of each corner and writes it with `write_path_spice`. `snag path` points the deck at the corner's netlists, fresh or aged, adds the output load and the temperature, raises the net resistors to 1 ohm and sets the stop time from the arrival. ngspice then gives the delay from the input's 50% crossing to the output's. The replayed delay must lie within 10% of OpenSTA's arrival for every path, edge and corner, and a miss fails the step. Each section is renewed by its own run, and the other is kept as it stands.

## 1. CI sample

Written by `snag report path` from `build/path/paths.csv` of `snag path --cells ci` at commit 4e82e8e, design `tests/cases/designs/path_ci.v`. Corners replayed: tt, ss, ff, tt_10y, ss_cdm_10y, ss_vdm_10y, ff_cdm_10y, ff_vdm_10y.

### 1.1 Accuracy

The worst error at each corner is given below, as replayed delay over OpenSTA's arrival less one. The gate is 10%.

| corner     | replays | worst error (%) | path          | input edge | verdict |
|------------|---------|-----------------|---------------|------------|---------|
| tt         | 4       | +1.21           | path_ebufn_8  | fall       | pass    |
| ss         | 4       | +1.99           | path_ebufn_8  | fall       | pass    |
| ff         | 4       | -0.29           | path_nand3b_1 | fall       | pass    |
| tt_10y     | 4       | +0.94           | path_ebufn_8  | fall       | pass    |
| ss_cdm_10y | 4       | +1.84           | path_nand3b_1 | fall       | pass    |
| ss_vdm_10y | 4       | +1.93           | path_nand3b_1 | fall       | pass    |
| ff_cdm_10y | 4       | -0.33           | path_nand3b_1 | fall       | pass    |
| ff_vdm_10y | 4       | -0.67           | path_ebufn_8  | rise       | pass    |

### 1.2 Path slowdown

The slowdown of each path at each aged corner is given below, aged less fresh, by OpenSTA's arrival and by the replay. Delays are in ps. A flat late derate of 5% covers the path where both aged delays are at most 1.05 times the fresh ones.

| path          | input edge | corner     | OpenSTA fresh | OpenSTA aged | replay fresh | replay aged | OpenSTA Δ | OpenSTA Δ (%) | replay Δ | replay Δ (%) | 5% covers |
|---------------|------------|------------|---------------|--------------|--------------|-------------|-----------|---------------|----------|--------------|-----------|
| path_nand3b_1 | rise       | tt_10y     | 321.3         | 348.7        | 323.0        | 351.0       | 27.4      | 8.54          | 28.0     | 8.66         | no        |
| path_nand3b_1 | fall       | tt_10y     | 280.9         | 302.2        | 283.0        | 303.9       | 21.4      | 7.60          | 20.9     | 7.40         | no        |
| path_ebufn_8  | rise       | tt_10y     | 321.8         | 352.2        | 324.8        | 354.7       | 30.4      | 9.44          | 30.0     | 9.23         | no        |
| path_ebufn_8  | fall       | tt_10y     | 310.3         | 334.8        | 314.0        | 338.0       | 24.6      | 7.92          | 24.0     | 7.64         | no        |
| path_nand3b_1 | rise       | ss_cdm_10y | 495.5         | 543.4        | 501.1        | 550.7       | 47.9      | 9.67          | 49.6     | 9.90         | no        |
| path_nand3b_1 | fall       | ss_cdm_10y | 408.5         | 440.0        | 416.5        | 448.1       | 31.6      | 7.73          | 31.7     | 7.60         | no        |
| path_ebufn_8  | rise       | ss_cdm_10y | 472.5         | 520.7        | 481.4        | 529.1       | 48.2      | 10.19         | 47.7     | 9.92         | no        |
| path_ebufn_8  | fall       | ss_cdm_10y | 447.5         | 484.8        | 456.4        | 492.9       | 37.3      | 8.35          | 36.5     | 8.00         | no        |
| path_nand3b_1 | rise       | ss_vdm_10y | 495.5         | 508.4        | 501.1        | 514.6       | 13.0      | 2.62          | 13.5     | 2.70         | yes       |
| path_nand3b_1 | fall       | ss_vdm_10y | 408.5         | 417.1        | 416.5        | 425.2       | 8.6       | 2.12          | 8.7      | 2.09         | yes       |
| path_ebufn_8  | rise       | ss_vdm_10y | 472.5         | 485.6        | 481.4        | 494.4       | 13.1      | 2.77          | 13.0     | 2.70         | yes       |
| path_ebufn_8  | fall       | ss_vdm_10y | 447.5         | 457.7        | 456.4        | 466.4       | 10.2      | 2.29          | 10.0     | 2.19         | yes       |
| path_nand3b_1 | rise       | ff_cdm_10y | 233.6         | 252.2        | 233.1        | 252.0       | 18.6      | 7.96          | 18.8     | 8.07         | no        |
| path_nand3b_1 | fall       | ff_cdm_10y | 216.0         | 232.7        | 215.4        | 232.0       | 16.7      | 7.73          | 16.6     | 7.69         | no        |
| path_ebufn_8  | rise       | ff_cdm_10y | 248.8         | 270.9        | 248.2        | 270.0       | 22.1      | 8.90          | 21.8     | 8.78         | no        |
| path_ebufn_8  | fall       | ff_cdm_10y | 240.6         | 259.7        | 240.6        | 259.5       | 19.1      | 7.93          | 18.8     | 7.83         | no        |
| path_nand3b_1 | rise       | ff_vdm_10y | 233.6         | 307.4        | 233.1        | 307.1       | 73.7      | 31.57         | 74.0     | 31.74        | no        |
| path_nand3b_1 | fall       | ff_vdm_10y | 216.0         | 278.1        | 215.4        | 276.5       | 62.1      | 28.73         | 61.1     | 28.36        | no        |
| path_ebufn_8  | rise       | ff_vdm_10y | 248.8         | 336.4        | 248.2        | 334.1       | 87.6      | 35.22         | 85.9     | 34.61        | no        |
| path_ebufn_8  | fall       | ff_vdm_10y | 240.6         | 312.9        | 240.6        | 311.1       | 72.3      | 30.03         | 70.5     | 29.30        | no        |

### 1.3 Against the findings

The sums of the median and of the worst Δ of the path's five arcs over their grids, from `reports/findings.csv` (written by python3 -m snag grade at commit 4e82e8e, derate 0.05, noise 0.2 ps), are set beside the path slowdown below. Delays are in ps.

| path          | input edge | corner     | OpenSTA Δ | replay Δ | sum of median arc Δ | sum of worst arc Δ |
|---------------|------------|------------|-----------|----------|---------------------|--------------------|
| path_nand3b_1 | rise       | tt_10y     | 27.4      | 28.0     | 71.1                | 552.8              |
| path_nand3b_1 | fall       | tt_10y     | 21.4      | 20.9     | 77.4                | 484.1              |
| path_ebufn_8  | rise       | tt_10y     | 30.4      | 30.0     | 70.4                | 561.8              |
| path_ebufn_8  | fall       | tt_10y     | 24.6      | 24.0     | 75.8                | 505.7              |
| path_nand3b_1 | rise       | ss_cdm_10y | 47.9      | 49.6     | 88.4                | 625.2              |
| path_nand3b_1 | fall       | ss_cdm_10y | 31.6      | 31.7     | 80.7                | 547.5              |
| path_ebufn_8  | rise       | ss_cdm_10y | 48.2      | 47.7     | 87.6                | 617.8              |
| path_ebufn_8  | fall       | ss_cdm_10y | 37.3      | 36.5     | 78.4                | 573.7              |
| path_nand3b_1 | rise       | ss_vdm_10y | 13.0      | 13.5     | 24.0                | 173.4              |
| path_nand3b_1 | fall       | ss_vdm_10y | 8.6       | 8.7      | 22.9                | 153.6              |
| path_ebufn_8  | rise       | ss_vdm_10y | 13.1      | 13.0     | 23.8                | 171.2              |
| path_ebufn_8  | fall       | ss_vdm_10y | 10.2      | 10.0     | 22.2                | 160.5              |
| path_nand3b_1 | rise       | ff_cdm_10y | 18.6      | 18.8     | 54.7                | 374.5              |
| path_nand3b_1 | fall       | ff_cdm_10y | 16.7      | 16.6     | 64.9                | 335.5              |
| path_ebufn_8  | rise       | ff_cdm_10y | 22.1      | 21.8     | 51.2                | 396.0              |
| path_ebufn_8  | fall       | ff_cdm_10y | 19.1      | 18.8     | 66.4                | 352.7              |
| path_nand3b_1 | rise       | ff_vdm_10y | 73.7      | 74.0     | 200.4               | 1438.1             |
| path_nand3b_1 | fall       | ff_vdm_10y | 62.1      | 61.1     | 231.8               | 1275.0             |
| path_ebufn_8  | rise       | ff_vdm_10y | 87.6      | 85.9     | 188.6               | 1504.1             |
| path_ebufn_8  | fall       | ff_vdm_10y | 72.3      | 70.5     | 247.8               | 1365.8             |

## 2. Whole library

The paths of mux2i_1, a2bb2o_4, fa_1 and o311ai_2 (`tests/cases/designs/path.v`) have not been replayed yet. They stand on `signoff/pending` as `plan:path-replay:library` until the release run makes them.
