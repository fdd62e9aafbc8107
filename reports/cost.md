# Characterisation cost

Written by `snag report cost` from `build/char/*/*.json` of the flow run at commit 5ee2663. Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, and the per-transient figure is the batch time less its model loads, over its transients. Peak memory is the largest resident size of one ngspice process.

| corner | cell | model loads | transients | core-s | core-s per load | core-s per transient | peak MB |
|---|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 308 | 19.9 | 0.18 | 0.063 | 44 |
| tt | buf_1 | 2 | 158 | 20.4 | 0.19 | 0.126 | 41 |
| tt | nand2_1 | 3 | 616 | 56.8 | 0.22 | 0.091 | 46 |
| tt | nand3b_1 | 3 | 756 | 107.5 | 0.24 | 0.141 | 48 |
| tt | ebufn_8 | 2 | 563 | 132.5 | 0.22 | 0.235 | 43 |
| ss | inv_1 | 3 | 306 | 17.3 | 0.17 | 0.055 | 44 |
| ss | buf_1 | 2 | 136 | 17.0 | 0.19 | 0.122 | 41 |
| ss | nand2_1 | 3 | 508 | 41.7 | 0.22 | 0.081 | 46 |
| ss | nand3b_1 | 3 | 544 | 78.7 | 0.23 | 0.143 | 49 |
| ss | ebufn_8 | 2 | 431 | 112.7 | 0.27 | 0.260 | 43 |
| ff | inv_1 | 3 | 310 | 22.1 | 0.23 | 0.069 | 45 |
| ff | buf_1 | 3 | 254 | 40.0 | 0.18 | 0.155 | 46 |
| ff | nand2_1 | 3 | 612 | 56.1 | 0.21 | 0.091 | 47 |
| ff | nand3b_1 | 3 | 844 | 132.3 | 0.21 | 0.156 | 50 |
| ff | ebufn_8 | 3 | 661 | 188.4 | 0.22 | 0.284 | 52 |
| tt_10y | inv_1 | 4 | 315 | 20.6 | 0.23 | 0.062 | 45 |
| tt_10y | buf_1 | 3 | 165 | 19.3 | 0.20 | 0.113 | 41 |
| tt_10y | nand2_1 | 4 | 630 | 58.2 | 0.23 | 0.091 | 46 |
| tt_10y | nand3b_1 | 4 | 777 | 114.4 | 0.23 | 0.146 | 49 |
| tt_10y | ebufn_8 | 3 | 584 | 140.4 | 0.16 | 0.240 | 43 |
| ss_cdm_10y | inv_1 | 4 | 313 | 19.5 | 0.21 | 0.060 | 44 |
| ss_cdm_10y | buf_1 | 3 | 143 | 17.8 | 0.22 | 0.120 | 41 |
| ss_cdm_10y | nand2_1 | 4 | 522 | 45.2 | 0.21 | 0.085 | 47 |
| ss_cdm_10y | nand3b_1 | 4 | 565 | 81.9 | 0.28 | 0.143 | 50 |
| ss_cdm_10y | ebufn_8 | 3 | 452 | 116.9 | 0.26 | 0.257 | 44 |
| ss_vdm_10y | inv_1 | 1 | 145 | 9.2 | 0.23 | 0.062 | 53 |
| ss_vdm_10y | buf_1 | 1 | 73 | 9.5 | 0.17 | 0.128 | 45 |
| ss_vdm_10y | nand2_1 | 1 | 242 | 20.4 | 0.25 | 0.083 | 53 |
| ss_vdm_10y | nand3b_1 | 1 | 271 | 45.9 | 0.24 | 0.168 | 54 |
| ss_vdm_10y | ebufn_8 | 1 | 230 | 62.7 | 0.30 | 0.271 | 52 |
| ff_cdm_10y | inv_1 | 1 | 145 | 10.8 | 0.21 | 0.073 | 53 |
| ff_cdm_10y | buf_1 | 1 | 121 | 18.0 | 0.21 | 0.147 | 53 |
| ff_cdm_10y | nand2_1 | 1 | 290 | 29.7 | 0.27 | 0.101 | 53 |
| ff_cdm_10y | nand3b_1 | 1 | 399 | 70.2 | 0.32 | 0.175 | 54 |
| ff_cdm_10y | ebufn_8 | 1 | 323 | 85.8 | 0.27 | 0.265 | 54 |
| ff_vdm_10y | inv_1 | 4 | 317 | 22.6 | 0.21 | 0.069 | 45 |
| ff_vdm_10y | buf_1 | 4 | 261 | 39.0 | 0.19 | 0.147 | 46 |
| ff_vdm_10y | nand2_1 | 4 | 626 | 63.1 | 0.23 | 0.099 | 48 |
| ff_vdm_10y | nand3b_1 | 4 | 865 | 146.1 | 0.24 | 0.168 | 50 |
| ff_vdm_10y | ebufn_8 | 4 | 682 | 190.8 | 0.25 | 0.278 | 52 |

The totals by corner and by cell are given below.

| group | core-s |
|---|---|
| tt | 337.0 |
| ss | 267.3 |
| ff | 438.9 |
| tt_10y | 352.8 |
| ss_cdm_10y | 281.4 |
| ss_vdm_10y | 147.7 |
| ff_cdm_10y | 214.6 |
| ff_vdm_10y | 461.5 |
| inv_1 | 142.0 |
| buf_1 | 181.1 |
| nand2_1 | 371.0 |
| nand3b_1 | 776.9 |
| ebufn_8 | 1030.2 |

Total: 2501.1 core-seconds (41.7 core-minutes) in 107 model loads (0.22 s each) and 16463 transients (0.150 core-s each). Peak memory 54 MB.

Timed runs of `.ci/run` on a clean clone with an empty HOME, from `reports/ci_wall.csv`, which `bash tests/time_ci CORES` appends to:

| commit | cores | wall time | exit | verdict |
|---|---|---|---|---|
| 9c577f6 | 2 | 9.3 min | 0 | SIGNOFF OPEN |
| 5ee2663 | 2 | 25.0 min | 0 | SIGNOFF OPEN |
| ec10c75 | 8 | 8.8 min | 0 | SIGNOFF OPEN |
