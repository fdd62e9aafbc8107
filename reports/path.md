# Path replay

Each graded cell has one timed path of five stages, built from that cell and the support cells (inv_1, buf_1, nand2_1) with its side inputs tied so that the arc is sensitised. OpenSTA times the path with the library of each corner and writes it with `write_path_spice`. `snag path` points the deck at the corner's netlists, fresh or aged, adds the output load and the temperature, raises the net resistors to 1 ohm and sets the stop time from the arrival. ngspice then gives the delay from the input's 50% crossing to the output's. The replayed delay must lie within 10% of OpenSTA's arrival for every path, edge and corner, and a miss fails the step. Each section is renewed by its own run, and the other is kept as it stands.

## 1. CI sample

Written by `snag report path` from `build/path/paths.csv` of `snag path --cells ci` at commit fb1eac7, design `tests/cases/designs/path_ci.v`. Corners replayed: tt, ss, ff, tt_10y, ss_cdm_10y, ss_vdm_10y, ff_cdm_10y, ff_vdm_10y.

Left out on the pending list:

- ff_vdm_10y: path path_ebufn_8 left out with its cell, *:liberty:sky130_fd_sc_hd__ebufn_8/ff_vdm_10y/present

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
| ff_vdm_10y | 2       | -0.58           | path_nand3b_1 | fall       | pass    |

No replay misses the gate.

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

### 1.3 Against the findings

The sums of the median and of the worst Δ over their grids of the timing groups that the path's five stages use, from `reports/findings.csv` (written by python3 -m snag grade at commit fb1eac7, derate 0.05, noise 0.2 ps), are set beside the path slowdown below. Where an arc has one group per side state, the stage uses the group of its tied inputs. Delays are in ps.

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
| path_nand3b_1 | rise       | ff_cdm_10y | 18.6      | 18.8     | 57.5                | 374.5              |
| path_nand3b_1 | fall       | ff_cdm_10y | 16.7      | 16.6     | 64.8                | 335.5              |
| path_ebufn_8  | rise       | ff_cdm_10y | 22.1      | 21.8     | 51.2                | 396.0              |
| path_ebufn_8  | fall       | ff_cdm_10y | 19.1      | 18.8     | 66.4                | 352.7              |
| path_nand3b_1 | rise       | ff_vdm_10y | 73.7      | 74.0     | 208.8               | 1438.1             |
| path_nand3b_1 | fall       | ff_vdm_10y | 62.1      | 61.1     | 231.8               | 1275.0             |

## 2. Whole library

Written by `snag report path` from `build/path/paths.csv` of `snag path --cells library` at commit 5ead2d1, design `tests/cases/designs/path.v`. Corners replayed: tt, ss, ff, tt_10y, ss_cdm_10y, ss_vdm_10y, ff_cdm_10y, ff_vdm_10y.

Left out on the pending list:

- ss: path path_ebufn_8 left out with its cell, snag:liberty:sky130_fd_sc_hd__ebufn_8/ss/present
- ss: path path_a2bb2o_4 left out with its cell, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ss/present
- ss: path path_fa_1 left out with its cell, snag:liberty:sky130_fd_sc_hd__fa_1/ss/present
- ss: path path_o311ai_2 left out with its cell, snag:liberty:sky130_fd_sc_hd__o311ai_2/ss/present
- ss_cdm_10y: path path_ebufn_8 left out with its cell, snag:liberty:sky130_fd_sc_hd__ebufn_8/ss_cdm_10y/present
- ss_cdm_10y: path path_a2bb2o_4 left out with its cell, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ss_cdm_10y/present
- ss_cdm_10y: path path_fa_1 left out with its cell, snag:liberty:sky130_fd_sc_hd__fa_1/ss_cdm_10y/present
- ss_cdm_10y: path path_o311ai_2 left out with its cell, snag:liberty:sky130_fd_sc_hd__o311ai_2/ss_cdm_10y/present
- ss_vdm_10y: path path_ebufn_8 left out with its cell, snag:liberty:sky130_fd_sc_hd__ebufn_8/ss_vdm_10y/present
- ss_vdm_10y: path path_a2bb2o_4 left out with its cell, snag:liberty:sky130_fd_sc_hd__a2bb2o_4/ss_vdm_10y/present
- ss_vdm_10y: path path_fa_1 left out with its cell, snag:liberty:sky130_fd_sc_hd__fa_1/ss_vdm_10y/present
- ss_vdm_10y: path path_o311ai_2 left out with its cell, snag:liberty:sky130_fd_sc_hd__o311ai_2/ss_vdm_10y/present
- ff_vdm_10y: path path_ebufn_8 left out with its cell, *:liberty:sky130_fd_sc_hd__ebufn_8/ff_vdm_10y/present

### 2.1 Accuracy

The worst error at each corner is given below, as replayed delay over OpenSTA's arrival less one. The gate is 10%.

| corner     | replays | worst error (%) | path          | input edge | verdict |
|------------|---------|-----------------|---------------|------------|---------|
| tt         | 12      | +1.24           | path_a2bb2o_4 | rise       | pass    |
| ss         | 4       | +1.96           | path_nand3b_1 | fall       | pass    |
| ff         | 12      | -1.47           | path_mux2i_1  | rise       | pass    |
| tt_10y     | 12      | +1.56           | path_o311ai_2 | fall       | pass    |
| ss_cdm_10y | 4       | +1.84           | path_nand3b_1 | fall       | pass    |
| ss_vdm_10y | 4       | +1.93           | path_nand3b_1 | fall       | pass    |
| ff_cdm_10y | 12      | -2.00           | path_mux2i_1  | rise       | pass    |
| ff_vdm_10y | 10      | -2.62           | path_mux2i_1  | rise       | pass    |

No replay misses the gate.

### 2.2 Path slowdown

The slowdown of each path at each aged corner is given below, aged less fresh, by OpenSTA's arrival and by the replay. Delays are in ps. A flat late derate of 5% covers the path where both aged delays are at most 1.05 times the fresh ones.

| path          | input edge | corner     | OpenSTA fresh | OpenSTA aged | replay fresh | replay aged | OpenSTA Δ | OpenSTA Δ (%) | replay Δ | replay Δ (%) | 5% covers |
|---------------|------------|------------|---------------|--------------|--------------|-------------|-----------|---------------|----------|--------------|-----------|
| path_nand3b_1 | rise       | tt_10y     | 321.3         | 348.7        | 323.0        | 351.0       | 27.4      | 8.54          | 28.0     | 8.66         | no        |
| path_nand3b_1 | fall       | tt_10y     | 280.9         | 302.2        | 283.0        | 303.9       | 21.4      | 7.60          | 20.9     | 7.40         | no        |
| path_ebufn_8  | rise       | tt_10y     | 321.8         | 352.2        | 324.8        | 354.7       | 30.4      | 9.44          | 30.0     | 9.23         | no        |
| path_ebufn_8  | fall       | tt_10y     | 310.3         | 334.8        | 314.0        | 338.0       | 24.6      | 7.92          | 24.0     | 7.64         | no        |
| path_mux2i_1  | rise       | tt_10y     | 285.9         | 307.6        | 283.1        | 302.9       | 21.7      | 7.58          | 19.8     | 7.00         | no        |
| path_mux2i_1  | fall       | tt_10y     | 290.1         | 315.3        | 291.3        | 316.4       | 25.2      | 8.68          | 25.1     | 8.62         | no        |
| path_a2bb2o_4 | rise       | tt_10y     | 340.6         | 364.9        | 344.8        | 369.6       | 24.3      | 7.14          | 24.8     | 7.19         | no        |
| path_a2bb2o_4 | fall       | tt_10y     | 383.7         | 423.7        | 382.6        | 421.3       | 39.9      | 10.41         | 38.7     | 10.12        | no        |
| path_fa_1     | rise       | tt_10y     | 551.7         | 615.0        | 556.4        | 619.7       | 63.3      | 11.48         | 63.3     | 11.37        | no        |
| path_fa_1     | fall       | tt_10y     | 344.0         | 368.5        | 344.6        | 369.1       | 24.5      | 7.12          | 24.5     | 7.09         | no        |
| path_o311ai_2 | rise       | tt_10y     | 394.0         | 433.4        | 394.1        | 432.8       | 39.4      | 10.00         | 38.7     | 9.82         | no        |
| path_o311ai_2 | fall       | tt_10y     | 332.9         | 358.8        | 336.9        | 364.4       | 25.9      | 7.79          | 27.5     | 8.15         | no        |
| path_nand3b_1 | rise       | ss_cdm_10y | 495.5         | 543.4        | 501.1        | 550.7       | 47.9      | 9.67          | 49.6     | 9.90         | no        |
| path_nand3b_1 | fall       | ss_cdm_10y | 408.5         | 440.0        | 416.5        | 448.1       | 31.6      | 7.73          | 31.7     | 7.60         | no        |
| path_mux2i_1  | rise       | ss_cdm_10y | 434.0         | 469.5        | 435.8        | 468.2       | 35.6      | 8.19          | 32.4     | 7.43         | no        |
| path_mux2i_1  | fall       | ss_cdm_10y | 417.4         | 454.6        | 422.9        | 460.6       | 37.2      | 8.90          | 37.7     | 8.93         | no        |
| path_nand3b_1 | rise       | ss_vdm_10y | 495.5         | 508.4        | 501.1        | 514.6       | 13.0      | 2.62          | 13.5     | 2.70         | yes       |
| path_nand3b_1 | fall       | ss_vdm_10y | 408.5         | 417.1        | 416.5        | 425.2       | 8.6       | 2.12          | 8.7      | 2.09         | yes       |
| path_mux2i_1  | rise       | ss_vdm_10y | 434.0         | 443.7        | 435.8        | 444.6       | 9.7       | 2.24          | 8.8      | 2.01         | yes       |
| path_mux2i_1  | fall       | ss_vdm_10y | 417.4         | 427.6        | 422.9        | 433.2       | 10.1      | 2.43          | 10.3     | 2.44         | yes       |
| path_nand3b_1 | rise       | ff_cdm_10y | 233.6         | 252.2        | 233.1        | 252.0       | 18.6      | 7.96          | 18.8     | 8.07         | no        |
| path_nand3b_1 | fall       | ff_cdm_10y | 216.0         | 232.7        | 215.4        | 232.0       | 16.7      | 7.73          | 16.6     | 7.69         | no        |
| path_ebufn_8  | rise       | ff_cdm_10y | 248.8         | 270.9        | 248.2        | 270.0       | 22.1      | 8.90          | 21.8     | 8.78         | no        |
| path_ebufn_8  | fall       | ff_cdm_10y | 240.6         | 259.7        | 240.6        | 259.5       | 19.1      | 7.93          | 18.8     | 7.83         | no        |
| path_mux2i_1  | rise       | ff_cdm_10y | 205.3         | 220.9        | 202.3        | 216.5       | 15.7      | 7.63          | 14.3     | 7.05         | no        |
| path_mux2i_1  | fall       | ff_cdm_10y | 226.7         | 246.9        | 225.6        | 245.4       | 20.2      | 8.91          | 19.9     | 8.82         | no        |
| path_a2bb2o_4 | rise       | ff_cdm_10y | 249.0         | 267.0        | 249.4        | 267.3       | 18.0      | 7.21          | 17.9     | 7.19         | no        |
| path_a2bb2o_4 | fall       | ff_cdm_10y | 303.0         | 333.0        | 300.5        | 330.2       | 30.0      | 9.91          | 29.8     | 9.91         | no        |
| path_fa_1     | rise       | ff_cdm_10y | 388.4         | 426.3        | 389.1        | 427.0       | 38.0      | 9.78          | 37.8     | 9.73         | no        |
| path_fa_1     | fall       | ff_cdm_10y | 261.4         | 280.6        | 260.4        | 279.9       | 19.2      | 7.35          | 19.5     | 7.47         | no        |
| path_o311ai_2 | rise       | ff_cdm_10y | 288.9         | 317.9        | 287.4        | 316.3       | 29.0      | 10.05         | 28.8     | 10.03        | no        |
| path_o311ai_2 | fall       | ff_cdm_10y | 256.0         | 276.8        | 257.4        | 279.1       | 20.8      | 8.13          | 21.8     | 8.46         | no        |
| path_nand3b_1 | rise       | ff_vdm_10y | 233.6         | 307.4        | 233.1        | 307.1       | 73.7      | 31.57         | 74.0     | 31.74        | no        |
| path_nand3b_1 | fall       | ff_vdm_10y | 216.0         | 278.1        | 215.4        | 276.5       | 62.1      | 28.73         | 61.1     | 28.36        | no        |
| path_mux2i_1  | rise       | ff_vdm_10y | 205.3         | 268.4        | 202.3        | 261.4       | 63.1      | 30.76         | 59.1     | 29.24        | no        |
| path_mux2i_1  | fall       | ff_vdm_10y | 226.7         | 303.3        | 225.6        | 300.1       | 76.6      | 33.77         | 74.6     | 33.06        | no        |
| path_a2bb2o_4 | rise       | ff_vdm_10y | 249.0         | 321.9        | 249.4        | 321.9       | 72.9      | 29.26         | 72.5     | 29.06        | no        |
| path_a2bb2o_4 | fall       | ff_vdm_10y | 303.0         | 418.9        | 300.5        | 413.9       | 115.9     | 38.24         | 113.5    | 37.77        | no        |
| path_fa_1     | rise       | ff_vdm_10y | 388.4         | 540.6        | 389.1        | 540.8       | 152.2     | 39.19         | 151.7    | 38.98        | no        |
| path_fa_1     | fall       | ff_vdm_10y | 261.4         | 333.8        | 260.4        | 332.8       | 72.5      | 27.73         | 72.3     | 27.77        | no        |
| path_o311ai_2 | rise       | ff_vdm_10y | 288.9         | 408.5        | 287.4        | 407.3       | 119.6     | 41.40         | 119.8    | 41.70        | no        |
| path_o311ai_2 | fall       | ff_vdm_10y | 256.0         | 335.8        | 257.4        | 339.4       | 79.8      | 31.17         | 82.1     | 31.89        | no        |

### 2.3 Against the findings

The sums of the median and of the worst Δ over their grids of the timing groups that the path's five stages use, from `reports/findings.csv` (written by python3 -m snag grade at commit 5ead2d1, derate 0.05, noise 0.2 ps), are set beside the path slowdown below. Where an arc has one group per side state, the stage uses the group of its tied inputs. Delays are in ps.

| path          | input edge | corner     | OpenSTA Δ | replay Δ | sum of median arc Δ | sum of worst arc Δ |
|---------------|------------|------------|-----------|----------|---------------------|--------------------|
| path_nand3b_1 | rise       | tt_10y     | 27.4      | 28.0     | 71.1                | 552.8              |
| path_nand3b_1 | fall       | tt_10y     | 21.4      | 20.9     | 77.4                | 484.1              |
| path_ebufn_8  | rise       | tt_10y     | 30.4      | 30.0     | 70.4                | 561.8              |
| path_ebufn_8  | fall       | tt_10y     | 24.6      | 24.0     | 75.8                | 505.7              |
| path_mux2i_1  | rise       | tt_10y     | 21.7      | 19.8     | 81.1                | 418.7              |
| path_mux2i_1  | fall       | tt_10y     | 25.2      | 25.1     | 101.3               | 586.1              |
| path_a2bb2o_4 | rise       | tt_10y     | 24.3      | 24.8     | 60.6                | 462.1              |
| path_a2bb2o_4 | fall       | tt_10y     | 39.9      | 38.7     | 112.5               | 600.0              |
| path_fa_1     | rise       | tt_10y     | 63.3      | 63.3     | 109.8               | 590.6              |
| path_fa_1     | fall       | tt_10y     | 24.5      | 24.5     | 78.6                | 483.5              |
| path_o311ai_2 | rise       | tt_10y     | 39.4      | 38.7     | 89.1                | 463.0              |
| path_o311ai_2 | fall       | tt_10y     | 25.9      | 27.5     | 100.5               | 585.1              |
| path_nand3b_1 | rise       | ss_cdm_10y | 47.9      | 49.6     | 88.4                | 625.2              |
| path_nand3b_1 | fall       | ss_cdm_10y | 31.6      | 31.7     | 80.7                | 547.5              |
| path_mux2i_1  | rise       | ss_cdm_10y | 35.6      | 32.4     | 88.5                | 469.4              |
| path_mux2i_1  | fall       | ss_cdm_10y | 37.2      | 37.7     | 106.6               | 651.9              |
| path_nand3b_1 | rise       | ss_vdm_10y | 13.0      | 13.5     | 24.0                | 173.4              |
| path_nand3b_1 | fall       | ss_vdm_10y | 8.6       | 8.7      | 22.9                | 153.6              |
| path_mux2i_1  | rise       | ss_vdm_10y | 9.7       | 8.8      | 24.7                | 130.3              |
| path_mux2i_1  | fall       | ss_vdm_10y | 10.1      | 10.3     | 29.9                | 181.0              |
| path_nand3b_1 | rise       | ff_cdm_10y | 18.6      | 18.8     | 57.5                | 374.5              |
| path_nand3b_1 | fall       | ff_cdm_10y | 16.7      | 16.6     | 64.8                | 335.5              |
| path_ebufn_8  | rise       | ff_cdm_10y | 22.1      | 21.8     | 51.2                | 396.0              |
| path_ebufn_8  | fall       | ff_cdm_10y | 19.1      | 18.8     | 66.4                | 352.7              |
| path_mux2i_1  | rise       | ff_cdm_10y | 15.7      | 14.3     | 62.6                | 291.4              |
| path_mux2i_1  | fall       | ff_cdm_10y | 20.2      | 19.9     | 76.5                | 410.9              |
| path_a2bb2o_4 | rise       | ff_cdm_10y | 18.0      | 17.9     | 63.1                | 318.0              |
| path_a2bb2o_4 | fall       | ff_cdm_10y | 30.0      | 29.8     | 84.6                | 421.6              |
| path_fa_1     | rise       | ff_cdm_10y | 38.0      | 37.8     | 70.0                | 398.6              |
| path_fa_1     | fall       | ff_cdm_10y | 19.2      | 19.5     | 65.7                | 335.1              |
| path_o311ai_2 | rise       | ff_cdm_10y | 29.0      | 28.8     | 86.1                | 334.0              |
| path_o311ai_2 | fall       | ff_cdm_10y | 20.8      | 21.8     | 75.9                | 410.3              |
| path_nand3b_1 | rise       | ff_vdm_10y | 73.7      | 74.0     | 208.8               | 1438.1             |
| path_nand3b_1 | fall       | ff_vdm_10y | 62.1      | 61.1     | 231.8               | 1275.0             |
| path_mux2i_1  | rise       | ff_vdm_10y | 63.1      | 59.1     | 225.9               | 1133.4             |
| path_mux2i_1  | fall       | ff_vdm_10y | 76.6      | 74.6     | 275.7               | 1561.7             |
| path_a2bb2o_4 | rise       | ff_vdm_10y | 72.9      | 72.5     | 229.2               | 1231.2             |
| path_a2bb2o_4 | fall       | ff_vdm_10y | 115.9     | 113.5    | 307.5               | 1605.3             |
| path_fa_1     | rise       | ff_vdm_10y | 152.2     | 151.7    | 261.9               | 1533.6             |
| path_fa_1     | fall       | ff_vdm_10y | 72.5      | 72.3     | 236.5               | 1273.7             |
| path_o311ai_2 | rise       | ff_vdm_10y | 119.6     | 119.8    | 314.1               | 1291.0             |
| path_o311ai_2 | fall       | ff_vdm_10y | 79.8      | 82.1     | 273.5               | 1560.0             |
