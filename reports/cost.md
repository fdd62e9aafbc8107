# Characterisation cost

Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, which is elapsed time, not CPU time. The per-transient figure is the batch's CPU time less the elapsed time of its model loads, over its transients, so it is approximate. Peak memory is ngspice's own figure, the "Maximum ngspice program size" that `rusage` prints at the end of each batch, and every ngspice process must stay under 400 MB. A section whose opening paragraph does not name this figure gives the largest ru_maxrss of the ngspice child instead, which counts the resident size of the Python parent at the fork. Each section is renewed by its own command, and the other is kept as it stands, because the two runs are made in different trees.

## 1. CI sample

Written by `snag report cost --cells ci` from `build/char/*/*.json` of the flow run at commit fb1eac7. Peak memory is ngspice's own "Maximum ngspice program size" of each batch. The cost of each corner and cell is given below.

| corner | cell | batches | reused | model loads | transients | core-s | s per load | core-s per transient | peak MB |
|---|---|---|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 0 | 3 | 308 | 7.6 | 0.08 | 0.024 | 26 |
| tt | buf_1 | 2 | 0 | 2 | 158 | 10.2 | 0.08 | 0.064 | 27 |
| tt | nand2_1 | 3 | 0 | 3 | 616 | 26.9 | 0.10 | 0.043 | 28 |
| tt | nand3b_1 | 3 | 0 | 3 | 728 | 69.4 | 0.13 | 0.095 | 31 |
| tt | ebufn_8 | 3 | 0 | 3 | 689 | 76.3 | 0.12 | 0.110 | 32 |
| ss | inv_1 | 3 | 0 | 3 | 306 | 7.7 | 0.08 | 0.024 | 26 |
| ss | buf_1 | 2 | 0 | 2 | 136 | 8.9 | 0.08 | 0.064 | 27 |
| ss | nand2_1 | 3 | 0 | 3 | 508 | 26.2 | 0.12 | 0.051 | 29 |
| ss | nand3b_1 | 3 | 0 | 3 | 544 | 59.2 | 0.12 | 0.108 | 32 |
| ss | ebufn_8 | 2 | 0 | 2 | 543 | 50.9 | 0.10 | 0.093 | 32 |
| ff | inv_1 | 3 | 0 | 3 | 310 | 9.6 | 0.08 | 0.030 | 26 |
| ff | buf_1 | 3 | 0 | 3 | 254 | 16.2 | 0.09 | 0.063 | 27 |
| ff | nand2_1 | 4 | 0 | 4 | 742 | 43.2 | 0.13 | 0.058 | 29 |
| ff | nand3b_1 | 3 | 0 | 3 | 844 | 91.0 | 0.13 | 0.107 | 32 |
| ff | ebufn_8 | 7 | 0 | 7 | 1045 | 110.4 | 0.14 | 0.105 | 32 |
| tt_10y | inv_1 | 4 | 0 | 4 | 315 | 8.2 | 0.10 | 0.025 | 26 |
| tt_10y | buf_1 | 3 | 0 | 3 | 165 | 9.7 | 0.09 | 0.057 | 28 |
| tt_10y | nand2_1 | 4 | 0 | 4 | 630 | 30.1 | 0.10 | 0.047 | 29 |
| tt_10y | nand3b_1 | 4 | 0 | 4 | 749 | 75.3 | 0.13 | 0.100 | 32 |
| tt_10y | ebufn_8 | 4 | 0 | 4 | 712 | 83.1 | 0.15 | 0.116 | 32 |
| ss_cdm_10y | inv_1 | 4 | 0 | 4 | 313 | 8.2 | 0.09 | 0.025 | 26 |
| ss_cdm_10y | buf_1 | 3 | 0 | 3 | 143 | 10.2 | 0.11 | 0.069 | 28 |
| ss_cdm_10y | nand2_1 | 4 | 0 | 4 | 522 | 28.1 | 0.12 | 0.053 | 29 |
| ss_cdm_10y | nand3b_1 | 4 | 0 | 4 | 565 | 63.7 | 0.13 | 0.112 | 32 |
| ss_cdm_10y | ebufn_8 | 3 | 0 | 3 | 566 | 54.5 | 0.13 | 0.096 | 32 |
| ss_vdm_10y | inv_1 | 1 | 0 | 1 | 145 | 4.2 | 0.12 | 0.028 | 27 |
| ss_vdm_10y | buf_1 | 1 | 0 | 1 | 73 | 4.1 | 0.09 | 0.055 | 27 |
| ss_vdm_10y | nand2_1 | 1 | 0 | 1 | 242 | 17.9 | 0.19 | 0.073 | 29 |
| ss_vdm_10y | nand3b_1 | 1 | 0 | 1 | 271 | 37.4 | 0.20 | 0.137 | 31 |
| ss_vdm_10y | ebufn_8 | 1 | 0 | 1 | 268 | 30.8 | 0.10 | 0.115 | 31 |
| ff_cdm_10y | inv_1 | 1 | 0 | 1 | 145 | 5.9 | 0.13 | 0.040 | 26 |
| ff_cdm_10y | buf_1 | 1 | 0 | 1 | 121 | 14.3 | 0.11 | 0.117 | 28 |
| ff_cdm_10y | nand2_1 | 1 | 0 | 1 | 339 | 27.2 | 0.20 | 0.080 | 30 |
| ff_cdm_10y | nand3b_1 | 1 | 0 | 1 | 399 | 58.8 | 0.23 | 0.147 | 32 |
| ff_cdm_10y | ebufn_8 | 1 | 0 | 1 | 455 | 76.6 | 0.25 | 0.168 | 33 |
| ff_vdm_10y | inv_1 | 4 | 0 | 4 | 317 | 10.0 | 0.09 | 0.030 | 26 |
| ff_vdm_10y | buf_1 | 4 | 0 | 4 | 261 | 17.5 | 0.10 | 0.066 | 28 |
| ff_vdm_10y | nand2_1 | 5 | 0 | 5 | 756 | 46.6 | 0.14 | 0.061 | 29 |
| ff_vdm_10y | nand3b_1 | 4 | 0 | 4 | 865 | 94.0 | 0.14 | 0.108 | 32 |
| ff_vdm_10y | ebufn_8 | 8 | 0 | 8 | 1068 | 113.7 | 0.16 | 0.105 | 32 |

The totals by corner and by cell are given below.

| group | core-s |
|---|---|
| tt | 190.5 |
| ss | 152.9 |
| ff | 270.4 |
| tt_10y | 206.4 |
| ss_cdm_10y | 164.7 |
| ss_vdm_10y | 94.4 |
| ff_cdm_10y | 182.9 |
| ff_vdm_10y | 281.8 |
| inv_1 | 61.3 |
| buf_1 | 91.1 |
| nand2_1 | 246.3 |
| nand3b_1 | 548.8 |
| ebufn_8 | 596.4 |

Total: 1544.1 core-seconds (25.7 core-minutes) in 119 model loads (0.12 s each) and 18136 transients (about 0.084 core-s each). Peak memory 33 MB. All 119 batches were run in ngspice by this flow run, none reused.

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

Written by `snag report cost --cells library` from `build/char/*/*.json` of the flow run at commit 5ead2d1. Peak memory is ngspice's own "Maximum ngspice program size" of each batch.

The core-minutes of each cell at each corner are given below, with each cell's total and its share of the whole.

| cell     | tt    | ss    | ff    | tt_10y | ss_cdm_10y | ss_vdm_10y | ff_cdm_10y | ff_vdm_10y | total | share (%) |
|----------|-------|-------|-------|--------|------------|------------|------------|------------|-------|-----------|
| inv_1    | 0.24  | 0.22  | 0.27  | 0.25   | 0.23       | 0.07       | 0.08       | 0.28       | 1.6   | 0.4       |
| buf_1    | 0.25  | 0.20  | 0.44  | 0.27   | 0.24       | 0.13       | 0.16       | 0.46       | 2.1   | 0.6       |
| nand2_1  | 0.57  | 0.54  | 0.77  | 0.58   | 0.57       | 0.20       | 0.39       | 0.75       | 4.4   | 1.2       |
| nand3b_1 | 1.11  | 0.93  | 1.42  | 1.22   | 0.99       | 0.64       | 0.93       | 1.45       | 8.7   | 2.4       |
| ebufn_8  | 1.33  | 1.24  | 2.09  | 1.44   | 1.29       | 0.39       | 1.06       | 2.26       | 11.1  | 3.0       |
| mux2i_1  | 3.28  | 2.43  | 4.69  | 3.49   | 2.66       | 0.89       | 2.28       | 5.02       | 24.7  | 6.8       |
| a2bb2o_4 | 6.91  | 6.54  | 10.16 | 7.43   | 6.90       | 4.50       | 4.98       | 11.00      | 58.4  | 16.0      |
| fa_1     | 21.94 | 21.87 | 28.20 | 23.51  | 23.59      | 13.97      | 17.16      | 30.74      | 181.0 | 49.7      |
| o311ai_2 | 10.42 | 8.25  | 12.52 | 10.64  | 8.91       | 3.73       | 4.82       | 13.14      | 72.4  | 19.9      |
| total    | 46.04 | 42.21 | 60.54 | 48.82  | 45.38      | 24.52      | 31.86      | 65.11      | 364.5 | 100.0     |

The model loads, transients and memory of each cell over all its corners are given below.

| cell     | model loads | s per load | transients | core-s per transient | peak MB |
|----------|-------------|------------|------------|----------------------|---------|
| inv_1    | 23          | 0.16       | 2159       | 0.044                | 27      |
| buf_1    | 19          | 0.13       | 1311       | 0.096                | 28      |
| nand2_1  | 25          | 0.14       | 4355       | 0.059                | 30      |
| nand3b_1 | 23          | 0.15       | 4965       | 0.104                | 32      |
| ebufn_8  | 29          | 0.13       | 5346       | 0.124                | 33      |
| mux2i_1  | 23          | 0.17       | 10646      | 0.139                | 39      |
| a2bb2o_4 | 17          | 0.24       | 11648      | 0.301                | 50      |
| fa_1     | 19          | 0.31       | 19736      | 0.550                | 62      |
| o311ai_2 | 25          | 0.45       | 33961      | 0.128                | 75      |

The whole library took 21868.8 core-seconds (364.5 core-minutes) in 203 model loads (0.21 s each) and 94127 transients (about 0.232 core-s each). That is 64.5 core-minutes over the plan's budget of 300 core-minutes for the whole library. The largest share is fa_1's, 181.0 of 364.5 core-minutes (49.7%). The plan expected it to take about half. The largest ngspice process took 75 MB (o311ai_2 at ff_cdm_10y). 203 of 203 batches were reused from an earlier run, so their cost is that of the run that made them.

Timed runs of `snag run` and `signoff run signoff/snag.toml` with an empty HOME, on a clean clone or a kept tree (`SNAG_LIBRARY_TREE`), whose reused batches take no time, from `reports/library_wall.csv`, which `bash tests/time_library CORES` appends to, are given below. Times are wall minutes.

| commit  | cores | flow | signoff | exit | signoff's last line                                                                                                   |
|---------|-------|------|---------|------|-----------------------------------------------------------------------------------------------------------------------|
| c0080cf | 8     | 83.0 | 1.0     | 0    | SIGNOFF OPEN snag (not signed off): 5 passed; open: arcs, spec; not applicable: lock, goals                           |
| 78ffb9f | 6     | 81.8 | 1.3     | 0    | SIGNOFF OPEN snag (not signed off): 5 passed; open: arcs, spec; not applicable: lock, goals                           |
| 800ee82 | 6     | 1.7  | 1.4     | 1    | SIGNOFF FAIL snag (not signed off): 4 passed; failed: arcs; open: liberty, spec; not applicable: lock, goals          |
| 826d0f7 | 6     | 1.6  | 1.4     | 1    | SIGNOFF FAIL snag (not signed off): 3 passed; failed: rebuilt; open: liberty, arcs, spec; not applicable: lock, goals |
| daf752b | 6     | 1.7  | 1.4     | 0    | SIGNOFF OPEN snag (not signed off): 4 passed; open: liberty, arcs, spec; not applicable: lock, goals                  |
| 1ae3c9c | 6     | 1.7  | 1.5     | 0    | SIGNOFF OPEN snag (not signed off): 4 passed; open: liberty, arcs, spec; not applicable: lock, goals                  |
| b29ef54 | 6     | 73.9 | 0.8     | 1    | SIGNOFF FAIL snag (not signed off): 3 passed; failed: rebuilt; open: liberty, arcs, spec; not applicable: lock, goals |
| 606307b | 6     | 1.4  | 0.9     | 1    | SIGNOFF FAIL snag (not signed off): 4 passed; failed: arcs; open: liberty, spec; not applicable: lock, goals          |
| 3124d04 | 6     | 1.5  | 1.0     | 0    | SIGNOFF OPEN snag (not signed off): 4 passed; open: liberty, arcs, spec; not applicable: lock, goals                  |
| 97af2f2 | 6     | 7.2  | not run | 1    | none                                                                                                                  |
| 30b37df | 6     | 1.3  | 1.0     | 1    | SIGNOFF FAIL snag (not signed off): 3 passed; failed: rebuilt; open: liberty, arcs, spec; not applicable: lock, goals |
| 5ead2d1 | 6     | 1.3  | 0.9     | 0    | SIGNOFF OPEN snag (not signed off): 4 passed; open: liberty, arcs, spec; not applicable: lock, goals                  |

The timed run of commit 5ead2d1 took 1.3 minutes for the flow and 0.9 minutes for signoff on 6 cores, and exited 0.
