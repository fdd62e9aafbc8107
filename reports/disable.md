# Disable-arc accuracy

Written by `python3 -m snag disable` at commit 5ee2663.

## 1. Rule

Every three_state_disable table (cell_rise and cell_fall) is simulated directly at points between its grid lines that the characterisation never ran. The points lie 0.3 of the way along the slew interval and 0.7 along the load interval in log space, in the first, middle and last intervals of both axes and in the two intervals that pair the first of one axis with the last of the other. The bilinear interpolation of the written table must agree with the direct run within 5% of the direct value or 2 ps, whichever is larger. The disable time runs from the 50% crossing of the enable pin to the threshold crossing at the gate of the output stage's supply device.

## 2. Results

The points checked are listed in the table below.

| corner     | cell    | table     | slew (ns) | load (pF)   | table (ps) | direct (ps) | error (ps) | limit (ps) | result |
|------------|---------|-----------|-----------|-------------|------------|-------------|------------|------------|--------|
| tt         | ebufn_8 | cell_rise | 0.0123954 | 0.000990353 | 40.34      | 40.33       | 0.00       | 2.02       | pass   |
| tt         | ebufn_8 | cell_rise | 0.217141  | 0.0378763   | 100.60     | 102.28      | 1.69       | 5.11       | pass   |
| tt         | ebufn_8 | cell_rise | 1.21999   | 0.346708    | 173.11     | 173.85      | 0.75       | 8.69       | pass   |
| tt         | ebufn_8 | cell_rise | 0.0123954 | 0.346708    | 41.00      | 41.01       | 0.01       | 2.05       | pass   |
| tt         | ebufn_8 | cell_rise | 1.21999   | 0.000990353 | 171.97     | 172.72      | 0.75       | 8.64       | pass   |
| tt         | ebufn_8 | cell_fall | 0.0123954 | 0.000990353 | 0.08       | 0.08        | 0.00       | 2.00       | pass   |
| tt         | ebufn_8 | cell_fall | 0.217141  | 0.0378763   | 1.43       | 1.43        | 0.00       | 2.00       | pass   |
| tt         | ebufn_8 | cell_fall | 1.21999   | 0.346708    | 8.02       | 8.02        | 0.00       | 2.00       | pass   |
| tt         | ebufn_8 | cell_fall | 0.0123954 | 0.346708    | 0.08       | 0.08        | 0.00       | 2.00       | pass   |
| tt         | ebufn_8 | cell_fall | 1.21999   | 0.000990353 | 8.02       | 8.02        | 0.00       | 2.00       | pass   |
| ss         | ebufn_8 | cell_rise | 0.0123954 | 0.000955743 | 55.06      | 55.06       | 0.01       | 2.75       | pass   |
| ss         | ebufn_8 | cell_rise | 0.106138  | 0.0153539   | 94.59      | 95.13       | 0.54       | 4.76       | pass   |
| ss         | ebufn_8 | cell_rise | 1.21999   | 0.246659    | 306.75     | 307.79      | 1.04       | 15.39      | pass   |
| ss         | ebufn_8 | cell_rise | 0.0123954 | 0.246659    | 55.92      | 55.94       | 0.02       | 2.80       | pass   |
| ss         | ebufn_8 | cell_rise | 1.21999   | 0.000955743 | 305.43     | 306.40      | 0.97       | 15.32      | pass   |
| ss         | ebufn_8 | cell_fall | 0.0123954 | 0.000955743 | -0.32      | -0.32       | 0.00       | 2.00       | pass   |
| ss         | ebufn_8 | cell_fall | 0.106138  | 0.0153539   | -2.74      | -2.74       | 0.00       | 2.00       | pass   |
| ss         | ebufn_8 | cell_fall | 1.21999   | 0.246659    | -31.52     | -31.52      | 0.00       | 2.00       | pass   |
| ss         | ebufn_8 | cell_fall | 0.0123954 | 0.246659    | -0.32      | -0.32       | 0.00       | 2.00       | pass   |
| ss         | ebufn_8 | cell_fall | 1.21999   | 0.000955743 | -31.52     | -31.52      | 0.00       | 2.00       | pass   |
| ff         | ebufn_8 | cell_rise | 0.0123954 | 0.000973348 | 30.70      | 30.69       | 0.00       | 2.00       | pass   |
| ff         | ebufn_8 | cell_rise | 0.198739  | 0.0338798   | 69.55      | 70.02       | 0.47       | 3.50       | pass   |
| ff         | ebufn_8 | cell_rise | 1.21999   | 0.293745    | 62.34      | 62.83       | 0.49       | 3.14       | pass   |
| ff         | ebufn_8 | cell_rise | 0.0123954 | 0.293745    | 31.19      | 31.19       | 0.00       | 2.00       | pass   |
| ff         | ebufn_8 | cell_rise | 1.21999   | 0.000973348 | 61.36      | 61.87       | 0.51       | 3.09       | pass   |
| ff         | ebufn_8 | cell_fall | 0.0123954 | 0.000973348 | 0.15       | 0.15        | 0.00       | 2.00       | pass   |
| ff         | ebufn_8 | cell_fall | 0.198739  | 0.0338798   | 2.45       | 2.45        | 0.00       | 2.00       | pass   |
| ff         | ebufn_8 | cell_fall | 1.21999   | 0.293745    | 15.04      | 15.04       | 0.00       | 2.00       | pass   |
| ff         | ebufn_8 | cell_fall | 0.0123954 | 0.293745    | 0.15       | 0.15        | 0.00       | 2.00       | pass   |
| ff         | ebufn_8 | cell_fall | 1.21999   | 0.000973348 | 15.04      | 15.04       | 0.00       | 2.00       | pass   |
| tt_10y     | ebufn_8 | cell_rise | 0.0123954 | 0.000990353 | 40.20      | 40.20       | 0.00       | 2.01       | pass   |
| tt_10y     | ebufn_8 | cell_rise | 0.217141  | 0.0378763   | 100.45     | 102.16      | 1.71       | 5.11       | pass   |
| tt_10y     | ebufn_8 | cell_rise | 1.21999   | 0.346708    | 168.52     | 169.39      | 0.87       | 8.47       | pass   |
| tt_10y     | ebufn_8 | cell_rise | 0.0123954 | 0.346708    | 40.87      | 40.88       | 0.01       | 2.04       | pass   |
| tt_10y     | ebufn_8 | cell_rise | 1.21999   | 0.000990353 | 167.37     | 168.19      | 0.82       | 8.41       | pass   |
| tt_10y     | ebufn_8 | cell_fall | 0.0123954 | 0.000990353 | -0.80      | -0.80       | 0.00       | 2.00       | pass   |
| tt_10y     | ebufn_8 | cell_fall | 0.217141  | 0.0378763   | -14.09     | -14.09      | 0.00       | 2.00       | pass   |
| tt_10y     | ebufn_8 | cell_fall | 1.21999   | 0.346708    | -79.16     | -79.16      | 0.00       | 3.96       | pass   |
| tt_10y     | ebufn_8 | cell_fall | 0.0123954 | 0.346708    | -0.80      | -0.80       | 0.00       | 2.00       | pass   |
| tt_10y     | ebufn_8 | cell_fall | 1.21999   | 0.000990353 | -79.16     | -79.16      | 0.00       | 3.96       | pass   |
| ss_cdm_10y | ebufn_8 | cell_rise | 0.0123954 | 0.000955743 | 54.83      | 54.82       | 0.00       | 2.74       | pass   |
| ss_cdm_10y | ebufn_8 | cell_rise | 0.106138  | 0.0153539   | 94.51      | 95.06       | 0.54       | 4.75       | pass   |
| ss_cdm_10y | ebufn_8 | cell_rise | 1.21999   | 0.246659    | 304.52     | 305.55      | 1.03       | 15.28      | pass   |
| ss_cdm_10y | ebufn_8 | cell_rise | 0.0123954 | 0.246659    | 55.71      | 55.72       | 0.02       | 2.79       | pass   |
| ss_cdm_10y | ebufn_8 | cell_rise | 1.21999   | 0.000955743 | 303.18     | 304.19      | 1.02       | 15.21      | pass   |
| ss_cdm_10y | ebufn_8 | cell_fall | 0.0123954 | 0.000955743 | -1.24      | -1.24       | 0.00       | 2.00       | pass   |
| ss_cdm_10y | ebufn_8 | cell_fall | 0.106138  | 0.0153539   | -10.62     | -10.62      | 0.00       | 2.00       | pass   |
| ss_cdm_10y | ebufn_8 | cell_fall | 1.21999   | 0.246659    | -122.02    | -122.02     | 0.00       | 6.10       | pass   |
| ss_cdm_10y | ebufn_8 | cell_fall | 0.0123954 | 0.246659    | -1.24      | -1.24       | 0.00       | 2.00       | pass   |
| ss_cdm_10y | ebufn_8 | cell_fall | 1.21999   | 0.000955743 | -122.02    | -122.02     | 0.00       | 6.10       | pass   |
| ss_vdm_10y | ebufn_8 | cell_rise | 0.0123954 | 0.000955743 | 54.99      | 54.99       | 0.00       | 2.75       | pass   |
| ss_vdm_10y | ebufn_8 | cell_rise | 0.106138  | 0.0153539   | 94.57      | 95.10       | 0.54       | 4.76       | pass   |
| ss_vdm_10y | ebufn_8 | cell_rise | 1.21999   | 0.246659    | 305.93     | 306.97      | 1.04       | 15.35      | pass   |
| ss_vdm_10y | ebufn_8 | cell_rise | 0.0123954 | 0.246659    | 55.86      | 55.88       | 0.02       | 2.79       | pass   |
| ss_vdm_10y | ebufn_8 | cell_rise | 1.21999   | 0.000955743 | 304.60     | 305.59      | 0.99       | 15.28      | pass   |
| ss_vdm_10y | ebufn_8 | cell_fall | 0.0123954 | 0.000955743 | -0.60      | -0.60       | 0.00       | 2.00       | pass   |
| ss_vdm_10y | ebufn_8 | cell_fall | 0.106138  | 0.0153539   | -5.10      | -5.10       | 0.00       | 2.00       | pass   |
| ss_vdm_10y | ebufn_8 | cell_fall | 1.21999   | 0.246659    | -58.66     | -58.67      | 0.00       | 2.93       | pass   |
| ss_vdm_10y | ebufn_8 | cell_fall | 0.0123954 | 0.246659    | -0.60      | -0.60       | 0.00       | 2.00       | pass   |
| ss_vdm_10y | ebufn_8 | cell_fall | 1.21999   | 0.000955743 | -58.66     | -58.67      | 0.00       | 2.93       | pass   |
| ff_cdm_10y | ebufn_8 | cell_rise | 0.0123954 | 0.000973348 | 30.61      | 30.61       | 0.00       | 2.00       | pass   |
| ff_cdm_10y | ebufn_8 | cell_rise | 0.198739  | 0.0338798   | 69.32      | 69.80       | 0.48       | 3.49       | pass   |
| ff_cdm_10y | ebufn_8 | cell_rise | 1.21999   | 0.293745    | 53.45      | 54.02       | 0.57       | 2.70       | pass   |
| ff_cdm_10y | ebufn_8 | cell_rise | 0.0123954 | 0.293745    | 31.10      | 31.11       | 0.00       | 2.00       | pass   |
| ff_cdm_10y | ebufn_8 | cell_rise | 1.21999   | 0.000973348 | 52.45      | 53.03       | 0.58       | 2.65       | pass   |
| ff_cdm_10y | ebufn_8 | cell_fall | 0.0123954 | 0.000973348 | -0.73      | -0.73       | 0.00       | 2.00       | pass   |
| ff_cdm_10y | ebufn_8 | cell_fall | 0.198739  | 0.0338798   | -11.63     | -11.63      | 0.00       | 2.00       | pass   |
| ff_cdm_10y | ebufn_8 | cell_fall | 1.21999   | 0.293745    | -71.41     | -71.41      | 0.00       | 3.57       | pass   |
| ff_cdm_10y | ebufn_8 | cell_fall | 0.0123954 | 0.293745    | -0.73      | -0.73       | 0.00       | 2.00       | pass   |
| ff_cdm_10y | ebufn_8 | cell_fall | 1.21999   | 0.000973348 | -71.41     | -71.41      | 0.00       | 3.57       | pass   |
| ff_vdm_10y | ebufn_8 | cell_rise | 0.0123954 | 0.000973348 | 30.44      | 30.44       | 0.00       | 2.00       | pass   |
| ff_vdm_10y | ebufn_8 | cell_rise | 0.198739  | 0.0338798   | 69.23      | 69.72       | 0.49       | 3.49       | pass   |
| ff_vdm_10y | ebufn_8 | cell_rise | 1.21999   | 0.293745    | 46.40      | 47.11       | 0.71       | 2.36       | pass   |
| ff_vdm_10y | ebufn_8 | cell_rise | 0.0123954 | 0.293745    | 30.93      | 30.94       | 0.01       | 2.00       | pass   |
| ff_vdm_10y | ebufn_8 | cell_rise | 1.21999   | 0.000973348 | 45.32      | 46.04       | 0.72       | 2.30       | pass   |
| ff_vdm_10y | ebufn_8 | cell_fall | 0.0123954 | 0.000973348 | -2.48      | -2.48       | 0.00       | 2.00       | pass   |
| ff_vdm_10y | ebufn_8 | cell_fall | 0.198739  | 0.0338798   | -39.81     | -39.81      | 0.00       | 2.00       | pass   |
| ff_vdm_10y | ebufn_8 | cell_fall | 1.21999   | 0.293745    | -244.37    | -244.37     | 0.00       | 12.22      | pass   |
| ff_vdm_10y | ebufn_8 | cell_fall | 0.0123954 | 0.293745    | -2.48      | -2.48       | 0.00       | 2.00       | pass   |
| ff_vdm_10y | ebufn_8 | cell_fall | 1.21999   | 0.000973348 | -244.37    | -244.37     | 0.00       | 12.22      | pass   |

The worst error is 1.71 ps against a limit of 5.11 ps (0.33 of the limit), in cell_rise of ebufn_8 at tt_10y, slew 0.217141 ns and load 0.0378763 pF.
