# Characterisation cost

Written by `snag report cost` from `build/char/*/*.json` of the flow run at commit 9c577f6 with uncommitted changes. Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, and the per-transient figure is the batch time less its model loads, over its transients. Peak memory is the largest resident size of one ngspice process.

| corner | cell | model loads | transients | core-s | core-s per load | core-s per transient | peak MB |
|---|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 308 | 16.5 | 0.17 | 0.052 | 56 |
| tt | buf_1 | 2 | 158 | 15.8 | 0.13 | 0.098 | 54 |
| tt | nand2_1 | 3 | 616 | 44.6 | 0.23 | 0.071 | 57 |
| tt | nand3b_1 | 3 | 756 | 97.2 | 0.24 | 0.128 | 62 |
| tt | ebufn_8 | 2 | 563 | 119.5 | 0.25 | 0.211 | 30 |
| ss | inv_1 | 3 | 306 | 15.2 | 0.16 | 0.048 | 55 |
| ss | buf_1 | 2 | 136 | 17.2 | 0.18 | 0.124 | 53 |
| ss | nand2_1 | 3 | 508 | 36.1 | 0.18 | 0.070 | 57 |
| ss | nand3b_1 | 3 | 544 | 70.4 | 0.21 | 0.128 | 59 |
| ss | ebufn_8 | 2 | 431 | 87.8 | 0.26 | 0.203 | 58 |
| ff | inv_1 | 3 | 310 | 19.3 | 0.16 | 0.061 | 56 |
| ff | buf_1 | 3 | 254 | 31.4 | 0.15 | 0.122 | 56 |
| ff | nand2_1 | 3 | 612 | 51.4 | 0.19 | 0.083 | 57 |
| ff | nand3b_1 | 3 | 844 | 126.4 | 0.23 | 0.149 | 61 |
| ff | ebufn_8 | 3 | 661 | 170.0 | 0.21 | 0.256 | 64 |
| tt_10y | inv_1 | 4 | 315 | 18.2 | 0.17 | 0.056 | 56 |
| tt_10y | buf_1 | 3 | 165 | 20.5 | 0.20 | 0.121 | 54 |
| tt_10y | nand2_1 | 4 | 630 | 50.4 | 0.22 | 0.079 | 57 |
| tt_10y | nand3b_1 | 4 | 777 | 107.0 | 0.23 | 0.137 | 62 |
| tt_10y | ebufn_8 | 3 | 584 | 132.0 | 0.18 | 0.225 | 30 |
| ss_cdm_10y | inv_1 | 4 | 313 | 18.5 | 0.19 | 0.057 | 56 |
| ss_cdm_10y | buf_1 | 3 | 143 | 16.4 | 0.18 | 0.111 | 53 |
| ss_cdm_10y | nand2_1 | 4 | 522 | 36.5 | 0.21 | 0.068 | 57 |
| ss_cdm_10y | nand3b_1 | 4 | 565 | 68.3 | 0.21 | 0.119 | 60 |
| ss_cdm_10y | ebufn_8 | 3 | 452 | 102.2 | 0.18 | 0.225 | 59 |
| ss_vdm_10y | inv_1 | 1 | 145 | 8.8 | 0.13 | 0.060 | 60 |
| ss_vdm_10y | buf_1 | 1 | 73 | 8.2 | 0.20 | 0.110 | 56 |
| ss_vdm_10y | nand2_1 | 1 | 242 | 22.2 | 0.33 | 0.091 | 62 |
| ss_vdm_10y | nand3b_1 | 1 | 271 | 42.6 | 0.28 | 0.156 | 63 |
| ss_vdm_10y | ebufn_8 | 1 | 230 | 57.1 | 0.14 | 0.248 | 64 |
| ff_cdm_10y | inv_1 | 1 | 145 | 9.9 | 0.20 | 0.067 | 62 |
| ff_cdm_10y | buf_1 | 1 | 121 | 17.1 | 0.37 | 0.138 | 62 |
| ff_cdm_10y | nand2_1 | 1 | 290 | 28.8 | 0.26 | 0.098 | 64 |
| ff_cdm_10y | nand3b_1 | 1 | 399 | 62.6 | 0.22 | 0.156 | 64 |
| ff_cdm_10y | ebufn_8 | 1 | 323 | 81.4 | 0.25 | 0.251 | 66 |
| ff_vdm_10y | inv_1 | 4 | 317 | 17.4 | 0.20 | 0.052 | 56 |
| ff_vdm_10y | buf_1 | 4 | 261 | 31.3 | 0.18 | 0.117 | 57 |
| ff_vdm_10y | nand2_1 | 4 | 626 | 51.8 | 0.23 | 0.081 | 58 |
| ff_vdm_10y | nand3b_1 | 4 | 865 | 123.1 | 0.23 | 0.141 | 61 |
| ff_vdm_10y | ebufn_8 | 4 | 682 | 168.7 | 0.20 | 0.246 | 65 |

The totals by corner and by cell are given below.

| group | core-s |
|---|---|
| tt | 293.6 |
| ss | 226.8 |
| ff | 398.5 |
| tt_10y | 328.2 |
| ss_cdm_10y | 241.8 |
| ss_vdm_10y | 138.9 |
| ff_cdm_10y | 199.8 |
| ff_vdm_10y | 392.3 |
| inv_1 | 123.9 |
| buf_1 | 157.9 |
| nand2_1 | 321.8 |
| nand3b_1 | 697.6 |
| ebufn_8 | 918.6 |

Total: 2219.8 core-seconds (37.0 core-minutes) in 107 model loads (0.20 s each) and 16463 transients (0.134 core-s each). Peak memory 66 MB.

Timed runs of `.ci/run` on a clean clone with an empty HOME, from `reports/ci_wall.csv`, which `bash tests/time_ci CORES` appends to:

| commit | cores | wall time | exit | verdict |
|---|---|---|---|---|
| 9c577f6 | 2 | 9.3 min | 0 | SIGNOFF OPEN |
