# Characterisation cost

Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, which is elapsed time, not CPU time. The per-transient figure is the batch's CPU time less the elapsed time of its model loads, over its transients, so it is approximate. Peak memory is ngspice's own figure, the "Maximum ngspice program size" that `rusage` prints at the end of each batch, and every ngspice process must stay under 400 MB. A section whose opening paragraph does not name this figure gives the largest ru_maxrss of the ngspice child instead, which counts the resident size of the Python parent at the fork. Each section is renewed by its own command, and the other is kept as it stands, because the two runs are made in different trees.

## 1. CI sample

Written by `snag report cost --cells ci` from `build/char/*/*.json` of the flow run at commit c518ef8. Peak memory is ngspice's own "Maximum ngspice program size" of each batch. The cost of each corner and cell is given below.

| corner | cell | batches | reused | model loads | transients | core-s | s per load | core-s per transient | peak MB |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 0 | 3 | 308 | 16.0 | 0.18 | 0.050 | 26 |
| tt | buf_1 | 2 | 0 | 2 | 158 | 18.5 | 0.16 | 0.115 | 27 |
| tt | nand2_1 | 3 | 0 | 3 | 616 | 43.1 | 0.16 | 0.069 | 29 |
| tt | nand3b_1 | 3 | 0 | 3 | 756 | 100.6 | 0.21 | 0.132 | 31 |
| tt | ebufn_8 | 3 | 0 | 3 | 689 | 123.9 | 0.18 | 0.179 | 31 |
| ss | inv_1 | 3 | 0 | 3 | 306 | 15.4 | 0.17 | 0.049 | 26 |
| ss | buf_1 | 2 | 0 | 2 | 136 | 17.3 | 0.16 | 0.125 | 27 |
| ss | nand2_1 | 3 | 0 | 3 | 508 | 38.0 | 0.20 | 0.074 | 29 |
| ss | nand3b_1 | 3 | 0 | 3 | 544 | 78.9 | 0.21 | 0.144 | 32 |
| ss | ebufn_8 | 2 | 0 | 2 | 543 | 96.0 | 0.20 | 0.176 | 32 |
| ff | inv_1 | 3 | 0 | 3 | 310 | 17.0 | 0.16 | 0.053 | 26 |
| ff | buf_1 | 3 | 0 | 3 | 254 | 31.5 | 0.16 | 0.122 | 27 |
| ff | nand2_1 | 3 | 0 | 3 | 612 | 52.5 | 0.16 | 0.085 | 29 |
| ff | nand3b_1 | 3 | 0 | 3 | 844 | 120.2 | 0.17 | 0.142 | 32 |
| ff | ebufn_8 | 3 | 0 | 3 | 797 | 145.4 | 0.16 | 0.182 | 32 |
| tt_10y | inv_1 | 4 | 0 | 4 | 315 | 17.6 | 0.19 | 0.054 | 26 |
| tt_10y | buf_1 | 3 | 0 | 3 | 165 | 21.1 | 0.17 | 0.124 | 28 |
| tt_10y | nand2_1 | 4 | 0 | 4 | 630 | 47.1 | 0.17 | 0.074 | 29 |
| tt_10y | nand3b_1 | 4 | 0 | 4 | 777 | 109.4 | 0.19 | 0.140 | 32 |
| tt_10y | ebufn_8 | 4 | 0 | 4 | 712 | 131.3 | 0.19 | 0.183 | 32 |
| ss_cdm_10y | inv_1 | 4 | 0 | 4 | 313 | 16.1 | 0.20 | 0.049 | 26 |
| ss_cdm_10y | buf_1 | 3 | 0 | 3 | 143 | 18.4 | 0.19 | 0.124 | 28 |
| ss_cdm_10y | nand2_1 | 4 | 0 | 4 | 522 | 42.0 | 0.21 | 0.079 | 29 |
| ss_cdm_10y | nand3b_1 | 4 | 0 | 4 | 565 | 84.2 | 0.20 | 0.148 | 32 |
| ss_cdm_10y | ebufn_8 | 3 | 0 | 3 | 566 | 103.3 | 0.18 | 0.182 | 32 |
| ss_vdm_10y | inv_1 | 1 | 0 | 1 | 145 | 7.0 | 0.17 | 0.047 | 27 |
| ss_vdm_10y | buf_1 | 1 | 0 | 1 | 73 | 6.3 | 0.12 | 0.085 | 27 |
| ss_vdm_10y | nand2_1 | 1 | 0 | 1 | 242 | 17.9 | 0.18 | 0.073 | 29 |
| ss_vdm_10y | nand3b_1 | 1 | 0 | 1 | 271 | 39.3 | 0.17 | 0.144 | 31 |
| ss_vdm_10y | ebufn_8 | 1 | 0 | 1 | 268 | 48.8 | 0.23 | 0.181 | 31 |
| ff_cdm_10y | inv_1 | 1 | 0 | 1 | 145 | 7.8 | 0.17 | 0.053 | 26 |
| ff_cdm_10y | buf_1 | 1 | 0 | 1 | 121 | 12.2 | 0.16 | 0.099 | 28 |
| ff_cdm_10y | nand2_1 | 1 | 0 | 1 | 290 | 22.2 | 0.17 | 0.076 | 30 |
| ff_cdm_10y | nand3b_1 | 1 | 0 | 1 | 399 | 60.7 | 0.20 | 0.152 | 32 |
| ff_cdm_10y | ebufn_8 | 1 | 0 | 1 | 367 | 59.6 | 0.22 | 0.162 | 32 |
| ff_vdm_10y | inv_1 | 4 | 0 | 4 | 317 | 18.2 | 0.20 | 0.055 | 26 |
| ff_vdm_10y | buf_1 | 4 | 0 | 4 | 261 | 31.9 | 0.17 | 0.120 | 28 |
| ff_vdm_10y | nand2_1 | 4 | 0 | 4 | 626 | 54.9 | 0.20 | 0.086 | 29 |
| ff_vdm_10y | nand3b_1 | 4 | 0 | 4 | 865 | 133.6 | 0.21 | 0.153 | 32 |
| ff_vdm_10y | ebufn_8 | 4 | 0 | 4 | 820 | 154.7 | 0.20 | 0.188 | 32 |

The totals by corner and by cell are given below.

| group | core-s |
|---|---|
| tt | 302.1 |
| ss | 245.6 |
| ff | 366.5 |
| tt_10y | 326.5 |
| ss_cdm_10y | 264.0 |
| ss_vdm_10y | 119.3 |
| ff_cdm_10y | 162.4 |
| ff_vdm_10y | 393.4 |
| inv_1 | 115.3 |
| buf_1 | 157.2 |
| nand2_1 | 317.7 |
| nand3b_1 | 726.7 |
| ebufn_8 | 862.9 |

Total: 2179.8 core-seconds (36.3 core-minutes) in 109 model loads (0.18 s each) and 17299 transients (about 0.125 core-s each). Peak memory 32 MB. All 109 batches were run in ngspice by this flow run, none reused.

Timed runs of `.ci/run` on a clean clone with an empty HOME, from `reports/ci_wall.csv`, which `bash tests/time_ci CORES` appends to:

| commit | cores | wall time | exit | verdict | timed by |
|---|---|---|---|---|---|
| 9c577f6 | 2 | 9.3 min | 0 | SIGNOFF OPEN | the shell's time command before tests/time_ci existed |
| 5ee2663 | 2 | 25.0 min | 0 | SIGNOFF OPEN | tests/time_ci |
| ec10c75 | 8 | 8.8 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 90e1e08 | 2 | 25.4 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 3a11610 | 2 | 25.8 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 0c87ba6 | 2 | 25.3 min | 0 | SIGNOFF OPEN | tests/time_ci |
| 4e82e8e | 2 | 23.3 min | 0 | SIGNOFF OPEN | tests/time_ci |
| c518ef8 | 2 | 25.6 min | 0 | SIGNOFF OPEN | tests/time_ci |

## 2. Whole library

Written by `snag report cost --cells library` from `build/char/*/*.json` of the flow run at commit 1ae3c9c. Peak memory is ngspice's own "Maximum ngspice program size" of each batch.

The core-minutes of each cell at each corner are given below, with each cell's total and its share of the whole.

| cell     | tt    | ss    | ff    | tt_10y | ss_cdm_10y | ss_vdm_10y | ff_cdm_10y | ff_vdm_10y | total | share (%) |
|----------|-------|-------|-------|--------|------------|------------|------------|------------|-------|-----------|
| inv_1    | 0.28  | 0.25  | 0.24  | 0.28   | 0.25       | 0.10       | 0.10       | 0.31       | 1.8   | 0.3       |
| buf_1    | 0.30  | 0.21  | 0.50  | 0.30   | 0.27       | 0.14       | 0.26       | 0.56       | 2.5   | 0.5       |
| nand2_1  | 0.73  | 0.58  | 0.82  | 0.80   | 0.70       | 0.25       | 0.35       | 0.83       | 5.1   | 1.0       |
| nand3b_1 | 1.67  | 1.17  | 2.01  | 1.65   | 1.33       | 0.71       | 0.96       | 2.18       | 11.7  | 2.2       |
| ebufn_8  | 2.18  | 1.64  | 2.41  | 1.90   | 1.80       | 0.92       | 1.32       | 2.88       | 15.1  | 2.9       |
| mux2i_1  | 4.81  | 3.41  | 6.30  | 4.97   | 3.62       | 1.92       | 3.05       | 6.83       | 34.9  | 6.7       |
| a2bb2o_4 | 9.85  | 9.15  | 13.73 | 10.26  | 9.87       | 5.32       | 6.87       | 14.59      | 79.6  | 15.2      |
| fa_1     | 34.17 | 34.13 | 44.62 | 36.90  | 35.90      | 19.98      | 23.86      | 48.09      | 277.7 | 53.1      |
| o311ai_2 | 12.90 | 10.58 | 15.89 | 12.97  | 11.52      | 5.47       | 8.32       | 17.16      | 94.8  | 18.1      |
| total    | 66.89 | 61.14 | 86.53 | 70.03  | 65.27      | 34.81      | 45.09      | 93.45      | 523.2 | 100.0     |

The model loads, transients and memory of each cell over all its corners are given below.

| cell     | model loads | s per load | transients | core-s per transient | peak MB |
|----------|-------------|------------|------------|----------------------|---------|
| inv_1    | 23          | 0.18       | 2159       | 0.049                | 27      |
| buf_1    | 19          | 0.17       | 1311       | 0.114                | 28      |
| nand2_1  | 23          | 0.19       | 4046       | 0.074                | 30      |
| nand3b_1 | 23          | 0.20       | 5021       | 0.139                | 32      |
| ebufn_8  | 21          | 0.19       | 4762       | 0.189                | 32      |
| mux2i_1  | 23          | 0.23       | 10358      | 0.202                | 38      |
| a2bb2o_4 | 17          | 0.31       | 11486      | 0.416                | 50      |
| fa_1     | 19          | 0.41       | 19944      | 0.835                | 68      |
| o311ai_2 | 25          | 0.46       | 32841      | 0.173                | 71      |

The whole library took 31391.4 core-seconds (523.2 core-minutes) in 193 model loads (0.26 s each) and 91928 transients (about 0.341 core-s each). That is 223.2 core-minutes over the plan's budget of 300 core-minutes for the whole library. fa_1 dominates the cost, with 277.7 of 523.2 core-minutes (53.1%) in 19 model loads and 19944 transients. The plan expected it to take about half. The largest ngspice process took 71 MB (o311ai_2 at ff_cdm_10y). 193 of 193 batches were reused from an earlier run, so their cost is that of the run that made them.

Timed runs of `snag run` and `signoff run signoff/snag.toml` with an empty HOME, on a clean clone or a kept tree (`SNAG_LIBRARY_TREE`), whose reused batches take no time, from `reports/library_wall.csv`, which `bash tests/time_library CORES` appends to, are given below. Times are wall minutes.

| commit  | cores | flow | signoff | exit | signoff's last line                                                                                                   |
|---------|-------|------|---------|------|-----------------------------------------------------------------------------------------------------------------------|
| c0080cf | 8     | 83.0 | 1.0     | 0    | SIGNOFF OPEN snag (not signed off): 5 passed; open: arcs, spec; not applicable: lock, goals                           |
| 78ffb9f | 6     | 81.8 | 1.3     | 0    | SIGNOFF OPEN snag (not signed off): 5 passed; open: arcs, spec; not applicable: lock, goals                           |
| 800ee82 | 6     | 1.7  | 1.4     | 1    | SIGNOFF FAIL snag (not signed off): 4 passed; failed: arcs; open: liberty, spec; not applicable: lock, goals          |
| 826d0f7 | 6     | 1.6  | 1.4     | 1    | SIGNOFF FAIL snag (not signed off): 3 passed; failed: rebuilt; open: liberty, arcs, spec; not applicable: lock, goals |
| daf752b | 6     | 1.7  | 1.4     | 0    | SIGNOFF OPEN snag (not signed off): 4 passed; open: liberty, arcs, spec; not applicable: lock, goals                  |
| 1ae3c9c | 6     | 1.7  | 1.5     | 0    | SIGNOFF OPEN snag (not signed off): 4 passed; open: liberty, arcs, spec; not applicable: lock, goals                  |

The timed run of commit 1ae3c9c took 1.7 minutes for the flow and 1.5 minutes for signoff on 6 cores, and exited 0.
