# Characterisation cost

Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, which is elapsed time, not CPU time. The per-transient figure is the batch's CPU time less the elapsed time of its model loads, over its transients, so it is approximate. Peak memory is the largest resident size of one ngspice process. Each section is renewed by its own command, and the other is kept as it stands, because the two runs are made in different trees.

## 1. CI sample

Written by `snag report cost` from `build/char/*/*.json` of the flow run at commit 0c87ba6. The cost of each corner and cell is given below.

| corner | cell | model loads | transients | core-s | s per load | core-s per transient | peak MB |
|---|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 308 | 17.9 | 0.17 | 0.056 | 44 |
| tt | buf_1 | 2 | 158 | 19.0 | 0.15 | 0.119 | 41 |
| tt | nand2_1 | 3 | 616 | 48.1 | 0.18 | 0.077 | 46 |
| tt | nand3b_1 | 3 | 756 | 113.6 | 0.19 | 0.149 | 48 |
| tt | ebufn_8 | 3 | 689 | 137.4 | 0.20 | 0.199 | 50 |
| ss | inv_1 | 3 | 306 | 17.1 | 0.17 | 0.054 | 44 |
| ss | buf_1 | 2 | 136 | 17.9 | 0.16 | 0.129 | 41 |
| ss | nand2_1 | 3 | 508 | 42.8 | 0.21 | 0.083 | 51 |
| ss | nand3b_1 | 3 | 544 | 69.2 | 0.24 | 0.126 | 48 |
| ss | ebufn_8 | 2 | 543 | 114.2 | 0.21 | 0.210 | 42 |
| ff | inv_1 | 3 | 310 | 19.4 | 0.18 | 0.061 | 45 |
| ff | buf_1 | 3 | 254 | 40.0 | 0.22 | 0.155 | 45 |
| ff | nand2_1 | 3 | 612 | 54.1 | 0.16 | 0.088 | 46 |
| ff | nand3b_1 | 3 | 844 | 142.8 | 0.22 | 0.168 | 49 |
| ff | ebufn_8 | 3 | 797 | 160.5 | 0.20 | 0.201 | 52 |
| tt_10y | inv_1 | 4 | 315 | 18.1 | 0.19 | 0.055 | 44 |
| tt_10y | buf_1 | 3 | 165 | 20.8 | 0.20 | 0.122 | 41 |
| tt_10y | nand2_1 | 4 | 630 | 59.6 | 0.28 | 0.093 | 46 |
| tt_10y | nand3b_1 | 4 | 777 | 110.5 | 0.20 | 0.141 | 48 |
| tt_10y | ebufn_8 | 4 | 712 | 147.7 | 0.21 | 0.206 | 51 |
| ss_cdm_10y | inv_1 | 4 | 313 | 16.5 | 0.18 | 0.050 | 45 |
| ss_cdm_10y | buf_1 | 3 | 143 | 17.5 | 0.19 | 0.118 | 41 |
| ss_cdm_10y | nand2_1 | 4 | 522 | 47.5 | 0.23 | 0.089 | 51 |
| ss_cdm_10y | nand3b_1 | 4 | 565 | 73.3 | 0.20 | 0.128 | 49 |
| ss_cdm_10y | ebufn_8 | 3 | 566 | 125.0 | 0.21 | 0.220 | 42 |
| ss_vdm_10y | inv_1 | 1 | 145 | 7.6 | 0.22 | 0.051 | 52 |
| ss_vdm_10y | buf_1 | 1 | 73 | 7.0 | 0.13 | 0.093 | 45 |
| ss_vdm_10y | nand2_1 | 1 | 242 | 17.6 | 0.25 | 0.072 | 54 |
| ss_vdm_10y | nand3b_1 | 1 | 271 | 42.7 | 0.26 | 0.156 | 53 |
| ss_vdm_10y | ebufn_8 | 1 | 268 | 48.5 | 0.23 | 0.180 | 47 |
| ff_cdm_10y | inv_1 | 1 | 145 | 9.9 | 0.20 | 0.067 | 53 |
| ff_cdm_10y | buf_1 | 1 | 121 | 14.9 | 0.20 | 0.121 | 53 |
| ff_cdm_10y | nand2_1 | 1 | 290 | 26.0 | 0.23 | 0.089 | 53 |
| ff_cdm_10y | nand3b_1 | 1 | 399 | 63.5 | 0.43 | 0.158 | 54 |
| ff_cdm_10y | ebufn_8 | 1 | 367 | 58.9 | 0.24 | 0.160 | 54 |
| ff_vdm_10y | inv_1 | 4 | 317 | 18.4 | 0.17 | 0.056 | 45 |
| ff_vdm_10y | buf_1 | 4 | 261 | 36.4 | 0.18 | 0.137 | 46 |
| ff_vdm_10y | nand2_1 | 4 | 626 | 53.4 | 0.18 | 0.084 | 47 |
| ff_vdm_10y | nand3b_1 | 4 | 865 | 155.3 | 0.21 | 0.179 | 50 |
| ff_vdm_10y | ebufn_8 | 4 | 820 | 165.9 | 0.23 | 0.201 | 52 |

The totals by corner and by cell are given below.

| group | core-s |
|---|---|
| tt | 336.0 |
| ss | 261.2 |
| ff | 416.7 |
| tt_10y | 356.8 |
| ss_cdm_10y | 279.9 |
| ss_vdm_10y | 123.3 |
| ff_cdm_10y | 173.2 |
| ff_vdm_10y | 429.3 |
| inv_1 | 124.9 |
| buf_1 | 173.4 |
| nand2_1 | 349.1 |
| nand3b_1 | 770.9 |
| ebufn_8 | 958.2 |

Total: 2376.4 core-seconds (39.6 core-minutes) in 109 model loads (0.20 s each) and 17299 transients (about 0.136 core-s each). Peak memory 54 MB.

Timed runs of `.ci/run` on a clean clone with an empty HOME, from `reports/ci_wall.csv`, which `bash tests/time_ci CORES` appends to:

| commit | cores | wall time | exit | verdict | timed by |
|---|---|---|---|---|---|
| 9c577f6 | 2 | 9.3 min | 0 | SIGNOFF OPEN | the shell's time command before tests/time_ci existed |
| 5ee2663 | 2 | 25.0 min | 0 | SIGNOFF OPEN | tests/time_ci |
| ec10c75 | 8 | 8.8 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 90e1e08 | 2 | 25.4 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 3a11610 | 2 | 25.8 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 0c87ba6 | 2 | 25.3 min | 0 | SIGNOFF OPEN | tests/time_ci |

## 2. Whole library

Written by `snag report cost --cells library` from `build/char/*/*.json` of the flow run at commit c0080cf.

The core-minutes of each cell at each corner are given below, with each cell's total and its share of the whole.

| cell     | tt    | ss    | ff    | tt_10y | ss_cdm_10y | ss_vdm_10y | ff_cdm_10y | ff_vdm_10y | total | share (%) |
|----------|-------|-------|-------|--------|------------|------------|------------|------------|-------|-----------|
| inv_1    | 0.30  | 0.30  | 0.35  | 0.33   | 0.33       | 0.16       | 0.18       | 0.36       | 2.3   | 0.5       |
| buf_1    | 0.34  | 0.28  | 0.60  | 0.35   | 0.31       | 0.16       | 0.24       | 0.63       | 2.9   | 0.6       |
| nand2_1  | 0.81  | 0.69  | 0.95  | 0.89   | 0.77       | 0.34       | 0.49       | 0.98       | 5.9   | 1.2       |
| nand3b_1 | 1.74  | 1.36  | 2.29  | 1.92   | 1.45       | 0.60       | 1.19       | 2.42       | 13.0  | 2.5       |
| ebufn_8  | 2.20  | 1.86  | 2.69  | 2.38   | 1.90       | 0.95       | 1.14       | 2.80       | 15.9  | 3.1       |
| mux2i_1  | 5.04  | 3.23  | 6.72  | 5.51   | 3.63       | 1.91       | 2.88       | 6.95       | 35.9  | 7.0       |
| a2bb2o_4 | 9.66  | 8.93  | 13.65 | 10.32  | 9.74       | 5.51       | 7.03       | 14.19      | 79.0  | 15.5      |
| fa_1     | 34.85 | 33.97 | 42.09 | 37.65  | 37.38      | 14.92      | 16.02      | 44.97      | 261.8 | 51.4      |
| o311ai_2 | 12.49 | 10.42 | 16.01 | 13.68  | 11.19      | 5.38       | 6.24       | 17.56      | 93.0  | 18.2      |
| total    | 67.44 | 61.04 | 85.34 | 73.01  | 66.69      | 29.93      | 35.40      | 90.85      | 509.7 | 100.0     |

The model loads, transients and memory of each cell over all its corners are given below.

| cell     | model loads | s per load | transients | core-s per transient | peak MB |
|----------|-------------|------------|------------|----------------------|---------|
| inv_1    | 23          | 0.22       | 2159       | 0.062                | 147     |
| buf_1    | 19          | 0.23       | 1311       | 0.129                | 147     |
| nand2_1  | 23          | 0.23       | 4046       | 0.086                | 147     |
| nand3b_1 | 23          | 0.27       | 5021       | 0.154                | 151     |
| ebufn_8  | 21          | 0.25       | 4762       | 0.200                | 159     |
| mux2i_1  | 23          | 0.30       | 10358      | 0.207                | 174     |
| a2bb2o_4 | 17          | 0.34       | 11486      | 0.412                | 170     |
| fa_1     | 19          | 0.43       | 19944      | 0.787                | 181     |
| o311ai_2 | 25          | 0.53       | 32841      | 0.169                | 180     |

The whole library took 30583.0 core-seconds (509.7 core-minutes) in 193 model loads (0.31 s each) and 91928 transients (about 0.332 core-s each). That is 209.7 core-minutes over the plan's budget of 300 core-minutes for the whole library. fa_1 dominates the cost, with 261.8 of 509.7 core-minutes (51.4%) in 19 model loads and 19944 transients. The plan expected it to take about half. The largest ngspice process took 181 MB (fa_1 at ff).

Timed runs of `snag run` and `signoff run signoff/snag.toml` on a clean clone with an empty HOME, from `reports/library_wall.csv`, which `bash tests/time_library CORES` appends to, are given below. Times are wall minutes.

| commit  | cores | flow | signoff | exit | signoff's last line                                                                         |
|---------|-------|------|---------|------|---------------------------------------------------------------------------------------------|
| c0080cf | 8     | 83.0 | 1.0     | 0    | SIGNOFF OPEN snag (not signed off): 5 passed; open: arcs, spec; not applicable: lock, goals |

The timed run of commit c0080cf took 83.0 minutes for the flow and 1.0 minutes for signoff on 8 cores, and exited 0.
