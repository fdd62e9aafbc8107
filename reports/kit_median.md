# Kit median error

The pooled median is signoff's own figure, and signoff judges it. The medians by cell and by output edge are computed here from the same reference tables and are reported, not judged. Each section is renewed by its own command, and the other is kept as it stands, because the two runs are made in different trees.

## 1. CI sample

Written by `snag report reference --cells ci` from `build/signoff/ci/report.json` and the reference tables of the run of `signoff run signoff/ci.toml` at commit fb1eac7.

### 1.1 tt

signoff reports a pooled median error of 9.74% at tt. The medians below are taken from the 4116 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 320 | 11.88 |
| ebufn_8 | 676 | 32.24 |
| inv_1 | 576 | 11.27 |
| nand2_1 | 1152 | 6.26 |
| nand3b_1 | 1392 | 7.17 |
| output rising | 2058 | 11.87 |
| output falling | 2058 | 7.78 |

### 1.2 ss

signoff reports a pooled median error of 22.95% at ss. The medians below are taken from the 3512 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 288 | 23.55 |
| ebufn_8 | 616 | 39.86 |
| inv_1 | 576 | 17.24 |
| nand2_1 | 960 | 15.91 |
| nand3b_1 | 1072 | 22.82 |
| output rising | 1756 | 14.13 |
| output falling | 1756 | 26.44 |

### 1.3 ff

signoff reports a pooled median error of 14.59% at ff. The medians below are taken from the 5024 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 480 | 8.25 |
| ebufn_8 | 1036 | 26.33 |
| inv_1 | 576 | 15.35 |
| nand2_1 | 1348 | 13.29 |
| nand3b_1 | 1584 | 11.84 |
| output rising | 2512 | 18.00 |
| output falling | 2512 | 11.59 |

### 1.4 Disable tables

The three_state_disable tables of `build/lib` are compared with the kit's at every kit grid point inside our index ranges, by bilinear interpolation of our table. A table that does not change with load is read at the nearest load of its range. Kit points outside those ranges are counted and left out. An offset is ours minus the kit's, so a disable time earlier than the kit's is negative, and the percentage is taken of the kit's magnitude. The largest offset is the one of largest magnitude. The offsets are given below.

| corner | cell | table | compared | left out | median (ps) | largest (ps) | median (%) | largest (%) |
|---|---|---|---|---|---|---|---|---|
| tt | ebufn_8 | cell_rise | 49 | 0 | -4.04 | -67.89 | -3.66 | -26.74 |
| tt | ebufn_8 | cell_fall | 49 | 0 | 3.56 | 66.49 | 6.91 | 4745.78 |
| ss | ebufn_8 | cell_rise | 35 | 14 | -27.65 | -103.28 | -20.94 | -29.26 |
| ss | ebufn_8 | cell_fall | 35 | 14 | -0.47 | 28.89 | -0.60 | 241.44 |
| ff | ebufn_8 | cell_rise | 49 | 0 | 7.34 | 10.09 | 12.80 | 15.91 |
| ff | ebufn_8 | cell_fall | 49 | 0 | 7.87 | 74.48 | 20.50 | 1445.07 |

## 2. Whole library

Written by `snag report reference --cells library` from `build/signoff/snag/report.json` and the reference tables of the run of `signoff run signoff/snag.toml` at commit 5ead2d1.

### 2.1 tt

signoff reports a pooled median error of 17.82% at tt. The medians below are taken from the 23652 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| a2bb2o_4 | 3264 | 16.97 |
| buf_1 | 320 | 11.88 |
| ebufn_8 | 676 | 32.24 |
| fa_1 | 5568 | 20.83 |
| inv_1 | 576 | 11.27 |
| mux2i_1 | 3024 | 8.18 |
| nand2_1 | 1152 | 6.26 |
| nand3b_1 | 1392 | 7.17 |
| o311ai_2 | 7680 | 24.80 |
| output rising | 11826 | 14.44 |
| output falling | 11826 | 22.17 |

### 2.2 ss

signoff reports a pooled median error of 21.64% at ss. The medians below are taken from the 4912 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 288 | 23.55 |
| inv_1 | 576 | 17.24 |
| mux2i_1 | 2016 | 24.66 |
| nand2_1 | 960 | 15.91 |
| nand3b_1 | 1072 | 22.82 |
| output rising | 2456 | 13.32 |
| output falling | 2456 | 27.69 |

### 2.3 ff

signoff reports a pooled median error of 11.62% at ff. The medians below are taken from the 28792 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| a2bb2o_4 | 3984 | 9.53 |
| buf_1 | 480 | 8.25 |
| ebufn_8 | 1036 | 26.33 |
| fa_1 | 6440 | 13.94 |
| inv_1 | 576 | 15.35 |
| mux2i_1 | 3648 | 10.27 |
| nand2_1 | 1348 | 13.29 |
| nand3b_1 | 1584 | 11.84 |
| o311ai_2 | 9696 | 10.58 |
| output rising | 14396 | 10.99 |
| output falling | 14396 | 12.18 |

### 2.4 Every characterised cell

Written from `build/signoff/measure/report.json` and its reference tables, the run of `signoff run signoff/measure.toml --only reference` on `build/lib/measure`, which `snag measure` wrote at commit 5ead2d1 with every characterised cell, whatever the pending list leaves out. The median of each cell at each fresh corner is given below in percent, with signoff's pooled median of all of them. signoff's bound is 25%.

| cell             | tt    | ss    | ff    |
|------------------|-------|-------|-------|
| inv_1            | 11.27 | 17.24 | 15.35 |
| buf_1            | 11.88 | 23.55 | 8.25  |
| nand2_1          | 6.26  | 15.91 | 13.29 |
| nand3b_1         | 7.17  | 22.82 | 11.84 |
| ebufn_8          | 32.24 | 39.86 | 26.33 |
| mux2i_1          | 8.18  | 24.66 | 10.27 |
| a2bb2o_4         | 16.97 | 32.35 | 9.53  |
| fa_1             | 20.83 | 36.13 | 13.94 |
| o311ai_2         | 24.80 | 35.52 | 10.58 |
| pooled (signoff) | 17.82 | 31.96 | 11.62 |

Where the pooled median misses, the cells above the bound are left out of the corner and its aged corners, and `signoff/snag.toml` judges the rest. The whole corner is left out only if the rest still misses. The rows of `signoff/pending` whose reason starts with "kit median:" take out what is given below.

| corner | pooled (%) | pool   | cells above the bound             | left out by the rule                                           |
|--------|------------|--------|-----------------------------------|----------------------------------------------------------------|
| tt     | 17.82      | passes | ebufn_8                           | none                                                           |
| ss     | 31.96      | misses | ebufn_8, a2bb2o_4, fa_1, o311ai_2 | ebufn_8, a2bb2o_4, fa_1, o311ai_2 (ss, ss_cdm_10y, ss_vdm_10y) |
| ff     | 11.62      | passes | ebufn_8                           | none                                                           |
