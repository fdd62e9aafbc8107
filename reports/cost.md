# Characterisation cost

Written by `snag report cost` from `build/char/*/*.json` of the flow run at commit 3a11610. Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, which is elapsed time, not CPU time. The per-transient figure is the batch's CPU time less the elapsed time of its model loads, over its transients, so it is approximate. Peak memory is the largest resident size of one ngspice process.

| corner | cell | model loads | transients | core-s | s per load | core-s per transient | peak MB |
|---|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 308 | 19.4 | 0.21 | 0.061 | 44 |
| tt | buf_1 | 2 | 158 | 21.3 | 0.20 | 0.132 | 41 |
| tt | nand2_1 | 3 | 616 | 50.4 | 0.23 | 0.081 | 45 |
| tt | nand3b_1 | 3 | 756 | 106.9 | 0.23 | 0.141 | 48 |
| tt | ebufn_8 | 3 | 689 | 138.0 | 0.19 | 0.199 | 50 |
| ss | inv_1 | 3 | 306 | 17.2 | 0.19 | 0.054 | 44 |
| ss | buf_1 | 2 | 136 | 18.5 | 0.18 | 0.133 | 41 |
| ss | nand2_1 | 3 | 508 | 40.0 | 0.20 | 0.078 | 46 |
| ss | nand3b_1 | 3 | 544 | 79.6 | 0.23 | 0.145 | 48 |
| ss | ebufn_8 | 2 | 543 | 109.0 | 0.20 | 0.200 | 43 |
| ff | inv_1 | 3 | 310 | 21.9 | 0.19 | 0.069 | 44 |
| ff | buf_1 | 3 | 254 | 36.5 | 0.20 | 0.141 | 45 |
| ff | nand2_1 | 3 | 612 | 57.3 | 0.26 | 0.092 | 47 |
| ff | nand3b_1 | 3 | 844 | 138.8 | 0.26 | 0.164 | 50 |
| ff | ebufn_8 | 3 | 797 | 165.6 | 0.22 | 0.207 | 52 |
| tt_10y | inv_1 | 4 | 315 | 19.9 | 0.19 | 0.061 | 44 |
| tt_10y | buf_1 | 3 | 165 | 23.5 | 0.20 | 0.139 | 41 |
| tt_10y | nand2_1 | 4 | 630 | 54.4 | 0.24 | 0.085 | 46 |
| tt_10y | nand3b_1 | 4 | 777 | 116.0 | 0.25 | 0.148 | 48 |
| tt_10y | ebufn_8 | 4 | 712 | 144.6 | 0.23 | 0.202 | 52 |
| ss_cdm_10y | inv_1 | 4 | 313 | 19.5 | 0.22 | 0.060 | 44 |
| ss_cdm_10y | buf_1 | 3 | 143 | 19.7 | 0.20 | 0.133 | 41 |
| ss_cdm_10y | nand2_1 | 4 | 522 | 44.2 | 0.24 | 0.083 | 47 |
| ss_cdm_10y | nand3b_1 | 4 | 565 | 83.0 | 0.22 | 0.145 | 50 |
| ss_cdm_10y | ebufn_8 | 3 | 566 | 118.9 | 0.25 | 0.209 | 43 |
| ss_vdm_10y | inv_1 | 1 | 145 | 8.4 | 0.22 | 0.057 | 53 |
| ss_vdm_10y | buf_1 | 1 | 73 | 10.4 | 0.23 | 0.140 | 45 |
| ss_vdm_10y | nand2_1 | 1 | 242 | 22.7 | 0.22 | 0.093 | 53 |
| ss_vdm_10y | nand3b_1 | 1 | 271 | 43.8 | 0.26 | 0.161 | 54 |
| ss_vdm_10y | ebufn_8 | 1 | 268 | 55.0 | 0.26 | 0.204 | 52 |
| ff_cdm_10y | inv_1 | 1 | 145 | 9.8 | 0.26 | 0.066 | 53 |
| ff_cdm_10y | buf_1 | 1 | 121 | 19.0 | 0.20 | 0.155 | 53 |
| ff_cdm_10y | nand2_1 | 1 | 290 | 29.8 | 0.24 | 0.102 | 53 |
| ff_cdm_10y | nand3b_1 | 1 | 399 | 72.6 | 0.26 | 0.181 | 54 |
| ff_cdm_10y | ebufn_8 | 1 | 367 | 73.0 | 0.27 | 0.198 | 54 |
| ff_vdm_10y | inv_1 | 4 | 317 | 21.2 | 0.21 | 0.064 | 45 |
| ff_vdm_10y | buf_1 | 4 | 261 | 39.6 | 0.22 | 0.148 | 45 |
| ff_vdm_10y | nand2_1 | 4 | 626 | 63.7 | 0.22 | 0.100 | 47 |
| ff_vdm_10y | nand3b_1 | 4 | 865 | 142.6 | 0.22 | 0.164 | 50 |
| ff_vdm_10y | ebufn_8 | 4 | 820 | 172.6 | 0.24 | 0.209 | 52 |

The totals by corner and by cell are given below.

| group | core-s |
|---|---|
| tt | 336.0 |
| ss | 264.3 |
| ff | 420.0 |
| tt_10y | 358.4 |
| ss_cdm_10y | 285.4 |
| ss_vdm_10y | 140.3 |
| ff_cdm_10y | 204.2 |
| ff_vdm_10y | 439.7 |
| inv_1 | 137.3 |
| buf_1 | 188.5 |
| nand2_1 | 362.6 |
| nand3b_1 | 783.3 |
| ebufn_8 | 976.6 |

Total: 2448.3 core-seconds (40.8 core-minutes) in 109 model loads (0.22 s each) and 17299 transients (about 0.140 core-s each). Peak memory 54 MB.

Timed runs of `.ci/run` on a clean clone with an empty HOME, from `reports/ci_wall.csv`, which `bash tests/time_ci CORES` appends to:

| commit | cores | wall time | exit | verdict | timed by |
|---|---|---|---|---|---|
| 9c577f6 | 2 | 9.3 min | 0 | SIGNOFF OPEN | the shell's time command before tests/time_ci existed |
| 5ee2663 | 2 | 25.0 min | 0 | SIGNOFF OPEN | tests/time_ci |
| ec10c75 | 8 | 8.8 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 90e1e08 | 2 | 25.4 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 3a11610 | 2 | 25.8 min | 0 | SIGNOFF OPEN | tests/time_ci |
