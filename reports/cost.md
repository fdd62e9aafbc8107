# Characterisation cost

Written by `snag report cost` from `build/char/*/*.json` of the flow run at commit 952d0a4. Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, and the per-transient figure is the batch time less its model loads, over its transients.

| corner | cell | model loads | transients | core-s | core-s per load | core-s per transient |
|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 308 | 38.8 | 7.08 | 0.057 |
| tt | nand3b_1 | 3 | 754 | 133.5 | 7.29 | 0.148 |
| tt_10y | inv_1 | 4 | 315 | 47.4 | 7.09 | 0.060 |
| tt_10y | nand3b_1 | 4 | 775 | 149.6 | 8.35 | 0.150 |

Total: 369.2 core-seconds (6.2 core-minutes).
