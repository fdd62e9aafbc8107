# Characterisation cost

Written by `snag report cost` from `build/char/*/*.json` of the flow run at commit 725026f. Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, and the per-transient figure is the batch time less its model loads, over its transients.

| corner | cell | model loads | transients | core-s | core-s per load | core-s per transient |
|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 308 | 47.2 | 8.33 | 0.072 |
| tt | nand3b_1 | 3 | 756 | 132.6 | 8.79 | 0.140 |
| tt_10y | inv_1 | 4 | 315 | 60.0 | 9.32 | 0.072 |
| tt_10y | nand3b_1 | 4 | 777 | 149.6 | 8.94 | 0.146 |

Total: 389.3 core-seconds (6.5 core-minutes).
