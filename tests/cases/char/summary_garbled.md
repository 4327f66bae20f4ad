# Characterisation summary

| corner | FO4 delay (ps) | FO4 slope, 20% to 80% (ps) | bench load (fF) |
|---|---|---|---|
| typ_1p20V_25C | 64.0 | 66.2 | 40.14 |
| slow_1p08V_125C | 100.5 | 100,5 | 37.84 |

## Bench output

| cell | output with the bench load | delays when loaded (ps) |
|---|---|---|
| cfg_dffms_1 | Q | Q 404.8, QN 371.7 |
| cfg_lat_1 | Q | one output |
