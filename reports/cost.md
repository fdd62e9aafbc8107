# Characterisation cost

Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, which is elapsed time, not CPU time. The per-transient figure is the batch's CPU time less the elapsed time of its model loads, over its transients, so it is approximate. Peak memory is the largest ru_maxrss that os.wait4 gives for one ngspice process. Linux counts in it the resident size of the Python process at the fork, so it bounds ngspice's own peak from above. Each section is renewed by its own command, and the other is kept as it stands, because the two runs are made in different trees.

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

Written by `snag report cost --cells library` from `build/char/*/*.json` of the flow run at commit 78ffb9f.

The core-minutes of each cell at each corner are given below, with each cell's total and its share of the whole.

| cell     | tt    | ss    | ff    | tt_10y | ss_cdm_10y | ss_vdm_10y | ff_cdm_10y | ff_vdm_10y | total | share (%) |
|----------|-------|-------|-------|--------|------------|------------|------------|------------|-------|-----------|
| inv_1    | 0.27  | 0.29  | 0.25  | 0.31   | 0.29       | 0.16       | 0.18       | 0.32       | 2.1   | 0.5       |
| buf_1    | 0.26  | 0.23  | 0.53  | 0.27   | 0.23       | 0.11       | 0.25       | 0.49       | 2.4   | 0.6       |
| nand2_1  | 0.66  | 0.51  | 0.73  | 0.66   | 0.54       | 0.29       | 0.36       | 0.77       | 4.5   | 1.1       |
| nand3b_1 | 1.27  | 0.99  | 1.59  | 1.37   | 1.07       | 0.50       | 0.84       | 1.88       | 9.5   | 2.3       |
| ebufn_8  | 1.54  | 1.24  | 2.03  | 1.67   | 1.37       | 0.79       | 0.91       | 2.24       | 11.8  | 2.8       |
| mux2i_1  | 4.42  | 2.70  | 5.75  | 4.66   | 3.15       | 1.71       | 2.28       | 6.04       | 30.7  | 7.4       |
| a2bb2o_4 | 8.32  | 7.80  | 11.82 | 8.99   | 8.44       | 4.88       | 5.11       | 12.40      | 67.7  | 16.3      |
| fa_1     | 25.84 | 24.80 | 34.44 | 28.36  | 27.36      | 14.37      | 18.54      | 36.36      | 210.1 | 50.6      |
| o311ai_2 | 10.87 | 8.78  | 12.99 | 11.03  | 9.37       | 3.84       | 5.78       | 13.61      | 76.3  | 18.4      |
| total    | 53.44 | 47.35 | 70.12 | 57.32  | 51.83      | 26.64      | 34.25      | 74.10      | 415.1 | 100.0     |

The model loads, transients and memory of each cell over all its corners are given below.

| cell     | model loads | s per load | transients | core-s per transient | peak MB |
|----------|-------------|------------|------------|----------------------|---------|
| inv_1    | 23          | 0.18       | 2159       | 0.056                | 131     |
| buf_1    | 19          | 0.17       | 1311       | 0.106                | 131     |
| nand2_1  | 23          | 0.19       | 4046       | 0.066                | 148     |
| nand3b_1 | 23          | 0.20       | 5021       | 0.113                | 148     |
| ebufn_8  | 21          | 0.16       | 4762       | 0.148                | 155     |
| mux2i_1  | 23          | 0.24       | 10358      | 0.177                | 169     |
| a2bb2o_4 | 17          | 0.29       | 11486      | 0.353                | 168     |
| fa_1     | 19          | 0.40       | 19944      | 0.632                | 170     |
| o311ai_2 | 25          | 0.41       | 32841      | 0.139                | 169     |

The whole library took 24903.7 core-seconds (415.1 core-minutes) in 193 model loads (0.25 s each) and 91928 transients (about 0.270 core-s each). That is 115.1 core-minutes over the plan's budget of 300 core-minutes for the whole library. fa_1 dominates the cost, with 210.1 of 415.1 core-minutes (50.6%) in 19 model loads and 19944 transients. The plan expected it to take about half. The largest ngspice process took 170 MB (fa_1 at ff_cdm_10y).

Timed runs of `snag run` and `signoff run signoff/snag.toml` on a clean clone with an empty HOME, from `reports/library_wall.csv`, which `bash tests/time_library CORES` appends to, are given below. Times are wall minutes.

| commit  | cores | flow | signoff | exit | signoff's last line                                                                         |
|---------|-------|------|---------|------|---------------------------------------------------------------------------------------------|
| c0080cf | 8     | 83.0 | 1.0     | 0    | SIGNOFF OPEN snag (not signed off): 5 passed; open: arcs, spec; not applicable: lock, goals |
| 78ffb9f | 6     | 81.8 | 1.3     | 0    | SIGNOFF OPEN snag (not signed off): 5 passed; open: arcs, spec; not applicable: lock, goals |

The timed run of commit 78ffb9f took 81.8 minutes for the flow and 1.3 minutes for signoff on 6 cores, and exited 0.
