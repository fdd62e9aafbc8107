# Characterisation cost

Written by `snag report characterisation` from `build/char/*/*.json` of the flow run at commit eedecbc. Core-seconds are the CPU time of the ngspice processes, one thread each. The model load time is ngspice's own netloadtime, and the per-transient figure is the batch time less its model loads, over its transients.

| corner | cell | model loads | transients | core-s | core-s per load | core-s per transient |
|---|---|---|---|---|---|---|
| tt | inv_1 | 3 | 308 | 44.1 | 7.82 | 0.067 |
| tt | nand3b_1 | 3 | 754 | 128.2 | 7.44 | 0.140 |
| tt_10y | inv_1 | 4 | 315 | 53.8 | 8.25 | 0.066 |
| tt_10y | nand3b_1 | 4 | 775 | 150.5 | 8.76 | 0.149 |

Total: 376.6 core-seconds (6.3 core-minutes).
