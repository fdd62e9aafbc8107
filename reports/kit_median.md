# Kit median error

The pooled median is signoff's own figure, and signoff judges it. The medians by cell and by output edge are computed here from the same reference tables and are reported, not judged. Each section is renewed by its own command, and the other is kept as it stands, because the two runs are made in different trees.

## 1. CI sample

Written by `snag report reference` from `build/signoff/ci/report.json` and signoff's reference tables of the run of `signoff run signoff/ci.toml` at commit 0c87ba6.

### 1.1 tt

signoff reports a pooled median error of 9.65% at tt. The medians below are taken from the 4164 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 320 | 11.88 |
| ebufn_8 | 676 | 32.21 |
| inv_1 | 576 | 11.27 |
| nand2_1 | 1152 | 6.26 |
| nand3b_1 | 1440 | 7.10 |
| output rising | 2082 | 11.72 |
| output falling | 2082 | 7.82 |

### 1.2 ss

signoff reports a pooled median error of 22.95% at ss. The medians below are taken from the 3512 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 288 | 23.55 |
| ebufn_8 | 616 | 39.90 |
| inv_1 | 576 | 17.24 |
| nand2_1 | 960 | 15.93 |
| nand3b_1 | 1072 | 22.83 |
| output rising | 1756 | 14.13 |
| output falling | 1756 | 26.43 |

### 1.3 ff

signoff reports a pooled median error of 14.33% at ff. The medians below are taken from the 4668 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 480 | 8.25 |
| ebufn_8 | 876 | 25.81 |
| inv_1 | 576 | 15.35 |
| nand2_1 | 1152 | 13.40 |
| nand3b_1 | 1584 | 11.67 |
| output rising | 2334 | 17.83 |
| output falling | 2334 | 11.08 |

### 1.4 Disable tables

The three_state_disable tables of `build/lib` are compared with the kit's at every kit grid point inside our index ranges, by bilinear interpolation of our table. A table that does not change with load is read at the nearest load of its range. Kit points outside those ranges are counted and left out. An offset is ours minus the kit's, so a disable time earlier than the kit's is negative, and the percentage is taken of the kit's magnitude. The largest offset is the one of largest magnitude. The offsets are given below.

| corner | cell | table | compared | left out | median (ps) | largest (ps) | median (%) | largest (%) |
|---|---|---|---|---|---|---|---|---|
| tt | ebufn_8 | cell_rise | 49 | 0 | -4.04 | -67.89 | -3.66 | -26.74 |
| tt | ebufn_8 | cell_fall | 49 | 0 | 3.56 | 66.49 | 6.91 | 4745.80 |
| ss | ebufn_8 | cell_rise | 35 | 14 | -27.65 | -103.28 | -20.94 | -29.26 |
| ss | ebufn_8 | cell_fall | 35 | 14 | -0.47 | 28.89 | -0.60 | 241.44 |
| ff | ebufn_8 | cell_rise | 49 | 0 | 7.34 | 10.09 | 12.80 | 15.91 |
| ff | ebufn_8 | cell_fall | 49 | 0 | 7.87 | 74.48 | 20.50 | 1445.07 |

## 2. Whole library

Written by `snag report reference --cells library` from `build/signoff/snag/report.json` and the reference tables of the run of `signoff run signoff/snag.toml` at commit d36cd3c.

### 2.1 tt

signoff reports a pooled median error of 12.97% at tt. The medians below are taken from the 10740 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 320 | 11.88 |
| ebufn_8 | 676 | 32.21 |
| fa_1 | 2784 | 18.04 |
| inv_1 | 576 | 11.27 |
| mux2i_1 | 1872 | 7.16 |
| nand2_1 | 1152 | 6.26 |
| nand3b_1 | 1440 | 7.10 |
| o311ai_2 | 1920 | 18.45 |
| output rising | 5370 | 11.01 |
| output falling | 5370 | 15.21 |

### 2.2 ss

ss is left out of `signoff/snag.toml`, so signoff reports no median there. Its row `library:corner:ss` of `signoff/pending` reads: signoff's kit median error at ss is 28.40% for the nine cells against 25% (reference check of signoff/snag.toml as at e69bc29, ss included, on the characterisation of the run at c0080cf; per cell fa_1 33.79%, o311ai_2 32.84%, a2bb2o_4 31.22%, ebufn_8 39.90%), so ss is left out of the whole library's files and signoff/snag.toml; the CI sample keeps it at 22.95%

### 2.3 ff

signoff reports a pooled median error of 12.45% at ff. The medians below are taken from the 12880 entries of its reference table.

| group | entries | median (%) |
|---|---|---|
| buf_1 | 480 | 8.25 |
| ebufn_8 | 876 | 25.81 |
| fa_1 | 3220 | 12.05 |
| inv_1 | 576 | 15.35 |
| mux2i_1 | 2304 | 10.14 |
| nand2_1 | 1152 | 13.40 |
| nand3b_1 | 1584 | 11.67 |
| o311ai_2 | 2688 | 13.40 |
| output rising | 6440 | 13.35 |
| output falling | 6440 | 11.59 |
