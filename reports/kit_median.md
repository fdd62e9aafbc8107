# Kit median error

Written by `snag report reference` from `build/signoff/ci/report.json` and signoff's reference tables of the run of `signoff run signoff/ci.toml` at commit 725026f. The pooled median is signoff's own figure, and signoff judges it. The medians by cell and by output edge are computed here from the same tables and are reported, not judged.

## tt

signoff reports a pooled median error of 7.72% at tt. The medians below are taken from the 2016 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| inv_1 | 576 | 11.27 |
| nand3b_1 | 1440 | 7.10 |
| output rising | 1008 | 8.11 |
| output falling | 1008 | 7.44 |
