# A made-up characterisation summary for the paper bench's FO4 reader.

| corner | FO4 delay (ps) | FO4 slope, 20% to 80% (ps) | bench load (fF) |
|---|---|---|---|
| typ_1p20V_25C | 64.0 | 66.2 | 40.14 |
| slow_1p08V_125C | 100.5 | n/a | 37.84 |
