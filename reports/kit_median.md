# Kit median error

Written by `snag report reference` from `build/signoff/ci/report.json` and signoff's reference tables of the run of `signoff run signoff/ci.toml` at commit eedecbc. The pooled median is signoff's own figure and the gate. The per-cell medians and the medians of rising and falling outputs are taken from the same rows and are not judged.

## tt

signoff's pooled median over 2016 entries is 7.79% against the specification's 25% for plain netlists. The groups below take the same entries.

| group | entries | median (%) |
|---|---|---|
| inv_1 | 576 | 11.29 |
| output falling | 1008 | 7.46 |
| output rising | 1008 | 8.21 |
| nand3b_1 | 1440 | 7.06 |
