# Characterisation cost

Written by `snag report cost` from `build/char/*/*.json` of the flow run at commit 90e1e08. Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, which is elapsed time, not CPU time. The per-transient figure is the batch's CPU time less the elapsed time of its model loads, over its transients, so it is approximate. Peak memory is the largest resident size of one ngspice process.

| corner | cell | model loads | transients | core-s | s per load | core-s per transient | peak MB |
|---|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 308 | 17.9 | 0.19 | 0.056 | 44 |
| tt | buf_1 | 2 | 158 | 20.2 | 0.20 | 0.125 | 41 |
| tt | nand2_1 | 3 | 616 | 45.5 | 0.17 | 0.073 | 46 |
| tt | nand3b_1 | 3 | 756 | 98.9 | 0.17 | 0.130 | 48 |
| tt | ebufn_8 | 3 | 689 | 140.8 | 0.24 | 0.203 | 50 |
| ss | inv_1 | 3 | 306 | 18.3 | 0.20 | 0.058 | 44 |
| ss | buf_1 | 2 | 136 | 16.9 | 0.15 | 0.122 | 42 |
| ss | nand2_1 | 3 | 508 | 38.0 | 0.13 | 0.074 | 46 |
| ss | nand3b_1 | 3 | 544 | 81.2 | 0.22 | 0.148 | 49 |
| ss | ebufn_8 | 2 | 543 | 87.1 | 0.16 | 0.160 | 43 |
| ff | inv_1 | 3 | 310 | 23.2 | 0.21 | 0.073 | 44 |
| ff | buf_1 | 3 | 254 | 35.4 | 0.15 | 0.138 | 45 |
| ff | nand2_1 | 3 | 612 | 61.0 | 0.24 | 0.098 | 47 |
| ff | nand3b_1 | 3 | 844 | 153.9 | 0.25 | 0.181 | 50 |
| ff | ebufn_8 | 3 | 797 | 163.6 | 0.20 | 0.205 | 52 |
| tt_10y | inv_1 | 4 | 315 | 19.2 | 0.21 | 0.058 | 44 |
| tt_10y | buf_1 | 3 | 165 | 22.6 | 0.21 | 0.133 | 42 |
| tt_10y | nand2_1 | 4 | 630 | 41.8 | 0.17 | 0.065 | 46 |
| tt_10y | nand3b_1 | 4 | 777 | 114.9 | 0.20 | 0.147 | 49 |
| tt_10y | ebufn_8 | 4 | 712 | 139.0 | 0.25 | 0.194 | 52 |
| ss_cdm_10y | inv_1 | 4 | 313 | 18.9 | 0.17 | 0.058 | 44 |
| ss_cdm_10y | buf_1 | 3 | 143 | 17.6 | 0.17 | 0.120 | 42 |
| ss_cdm_10y | nand2_1 | 4 | 522 | 44.8 | 0.24 | 0.084 | 47 |
| ss_cdm_10y | nand3b_1 | 4 | 565 | 94.7 | 0.23 | 0.166 | 49 |
| ss_cdm_10y | ebufn_8 | 3 | 566 | 105.9 | 0.15 | 0.186 | 44 |
| ss_vdm_10y | inv_1 | 1 | 145 | 12.4 | 0.33 | 0.083 | 52 |
| ss_vdm_10y | buf_1 | 1 | 73 | 7.7 | 0.12 | 0.103 | 45 |
| ss_vdm_10y | nand2_1 | 1 | 242 | 22.8 | 0.38 | 0.093 | 53 |
| ss_vdm_10y | nand3b_1 | 1 | 271 | 44.7 | 0.17 | 0.164 | 54 |
| ss_vdm_10y | ebufn_8 | 1 | 268 | 65.7 | 0.27 | 0.244 | 52 |
| ff_cdm_10y | inv_1 | 1 | 145 | 12.9 | 0.30 | 0.087 | 52 |
| ff_cdm_10y | buf_1 | 1 | 121 | 23.9 | 0.22 | 0.196 | 53 |
| ff_cdm_10y | nand2_1 | 1 | 290 | 28.9 | 0.24 | 0.099 | 54 |
| ff_cdm_10y | nand3b_1 | 1 | 399 | 63.9 | 0.28 | 0.159 | 54 |
| ff_cdm_10y | ebufn_8 | 1 | 367 | 55.0 | 0.28 | 0.149 | 55 |
| ff_vdm_10y | inv_1 | 4 | 317 | 22.7 | 0.20 | 0.069 | 45 |
| ff_vdm_10y | buf_1 | 4 | 261 | 39.6 | 0.17 | 0.149 | 46 |
| ff_vdm_10y | nand2_1 | 4 | 626 | 63.4 | 0.26 | 0.100 | 48 |
| ff_vdm_10y | nand3b_1 | 4 | 865 | 164.3 | 0.23 | 0.189 | 50 |
| ff_vdm_10y | ebufn_8 | 4 | 820 | 186.0 | 0.23 | 0.226 | 53 |

The totals by corner and by cell are given below.

| group | core-s |
|---|---|
| tt | 323.4 |
| ss | 241.4 |
| ff | 437.1 |
| tt_10y | 337.5 |
| ss_cdm_10y | 281.9 |
| ss_vdm_10y | 153.3 |
| ff_cdm_10y | 184.7 |
| ff_vdm_10y | 476.0 |
| inv_1 | 145.6 |
| buf_1 | 183.8 |
| nand2_1 | 346.1 |
| nand3b_1 | 816.5 |
| ebufn_8 | 943.1 |

Total: 2435.1 core-seconds (40.6 core-minutes) in 109 model loads (0.21 s each) and 17299 transients (about 0.139 core-s each). Peak memory 55 MB.

Timed runs of `.ci/run` on a clean clone with an empty HOME, from `reports/ci_wall.csv`, which `bash tests/time_ci CORES` appends to:

| commit | cores | wall time | exit | verdict | timed by |
|---|---|---|---|---|---|
| 9c577f6 | 2 | 9.3 min | 0 | SIGNOFF OPEN | the shell's time command before tests/time_ci existed |
| 5ee2663 | 2 | 25.0 min | 0 | SIGNOFF OPEN | tests/time_ci |
| ec10c75 | 8 | 8.8 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 90e1e08 | 2 | 25.4 min | 0 | SIGNOFF OPEN | tests/time_ci |
