# Canned values files for latvolt report

`pump_2ua_all_rows.csv` is written by hand in the form that signoff leaves in `spec/values.csv`. It has the header `row,where,value,unit,netlist`, CRLF line ends and one line for each value, and it holds every row of `signoff/pump_2ua.limits.toml`. The plain rows have one value at each of the 15 corners, the `*_mc` rows have 40 samples at tt_room (`tt_room sample 1` to `tt_room sample 40`), and `area` has the single bounding-box line. No simulation made these numbers. They were chosen so that every row passes with a single worst value, placed in the middle of its row's lines:

| row | worst | where |
|---|---|---|
| vout | 1.7 V | ss_cold |
| efficiency | 12.6 % | ss_hot |
| startup | 82 us | ss_cold |
| ripple | 30.5 mV | ff_hot |
| `*_mc` | | tt_room sample 23 |
| area | 45000 um2 | bounding box |
| vin_min | 0.43 V | ss_cold |
| leakage | 0.62 nA | ff_hot |

The ripple worst gives the hand-calculated margin of the tests, 40 - 30.5 = 9.5 mV or 23.75 % of the limit. `tests/test_report.py` edits copies of this file to move values across the limits, drop rows and garble lines.
