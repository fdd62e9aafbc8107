# Kit median error

Written by `snag report reference` from `build/signoff/ci/report.json` and signoff's reference tables of the run of `signoff run signoff/ci.toml` at commit 5ee2663. The pooled median is signoff's own figure, and signoff judges it. The medians by cell and by output edge are computed here from the same tables and are reported, not judged.

## tt

signoff reports a pooled median error of 8.44% at tt. The medians below are taken from the 3808 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 320 | 11.88 |
| ebufn_8 | 320 | 20.58 |
| inv_1 | 576 | 11.27 |
| nand2_1 | 1152 | 6.26 |
| nand3b_1 | 1440 | 7.10 |
| output rising | 1904 | 10.15 |
| output falling | 1904 | 7.04 |

## ss

signoff reports a pooled median error of 21.58% at ss. The medians below are taken from the 3204 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 288 | 23.55 |
| ebufn_8 | 308 | 30.48 |
| inv_1 | 576 | 17.24 |
| nand2_1 | 960 | 15.93 |
| nand3b_1 | 1072 | 22.83 |
| output rising | 1602 | 12.69 |
| output falling | 1602 | 25.53 |

## ff

signoff reports a pooled median error of 12.49% at ff. The medians below are taken from the 4276 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 480 | 8.25 |
| ebufn_8 | 484 | 14.67 |
| inv_1 | 576 | 15.35 |
| nand2_1 | 1152 | 13.40 |
| nand3b_1 | 1584 | 11.67 |
| output rising | 2138 | 15.35 |
| output falling | 2138 | 10.11 |
