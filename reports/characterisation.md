# Characterisation cost

Written by `snag report characterisation` from `build/char/*/*.json` of the flow run at commit d0f0c26 with uncommitted changes. Core-seconds are the CPU time of the ngspice processes, one thread each. The per-transient figure is the batch time less its model loads, over its transients.

| corner | cell | model loads | transients | core-s | core-s per load | core-s per transient |
|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 308 | 44.7 | 7.94 | 0.068 |
| tt | nand3b_1 | 3 | 754 | 124.2 | 7.97 | 0.133 |
| tt_10y | inv_1 | 4 | 315 | 50.5 | 7.26 | 0.068 |
| tt_10y | nand3b_1 | 4 | 775 | 156.3 | 8.00 | 0.160 |

Total: 375.8 core-seconds (6.3 core-minutes).
