<!-- Written by char/char.tcl (make lib) from the runs in build/char; do not edit. -->
# Characterisation summary

Each corner's FO4 is the middle of three sg13g2_inv_1 loaded by four; the bench load is 14 sg13g2_inv_1 inputs by the kit's Liberty.

| corner | FO4 delay (ps) | FO4 slope, 20% to 80% (ps) | bench load (fF) |
|---|---|---|---|
| typ_1p20V_25C | 64.0 | 66.2 | 40.14 |
| slow_1p08V_125C | 100.5 | 100.5 | 37.84 |
| fast_1p32V_m40C | 42.1 | 46.2 | 42.81 |

## Setup and hold

Data and clock slews of 18.6 ps, 5 fF on every output. D-Q is the later of the outputs; setup and hold are those of the Liberty tables. sg13g2_dfrbp_1 runs through the same searches with RESET_B high.

| cell | corner | D | least D-Q (ps) | at data-to-clock (ps) | setup (ps) | hold (ps) | probes |
|---|---|---|---|---|---|---|---|
| cfg_dffms_1 | typ_1p20V_25C | rising | 333.7 | 50.8 | 46.7 | 135.5 | 35 |
| cfg_dffms_1 | typ_1p20V_25C | falling | 286.9 | 44.9 | 40.5 | 132.2 | 35 |
| cfg_lat_1 | typ_1p20V_25C | rising | 114.8 | 103.0 | 83.0 | 15.1 | 36 |
| cfg_lat_1 | typ_1p20V_25C | falling | 143.6 | 113.8 | 105.7 | 18.9 | 36 |
| cfg_dffms_1 | slow_1p08V_125C | rising | 543.6 | 88.5 | 82.9 | 274.7 | 36 |
| cfg_dffms_1 | slow_1p08V_125C | falling | 465.9 | 73.7 | 67.5 | 240.9 | 35 |
| cfg_lat_1 | slow_1p08V_125C | rising | 186.0 | 168.6 | 148.9 | 2.0 | 38 |
| cfg_lat_1 | slow_1p08V_125C | falling | 227.7 | 186.3 | 173.6 | 23.3 | 38 |
| cfg_dffms_1 | fast_1p32V_m40C | rising | 213.6 | 32.3 | 29.5 | 47.4 | 32 |
| cfg_dffms_1 | fast_1p32V_m40C | falling | 185.7 | 25.9 | 22.6 | 51.1 | 33 |
| cfg_lat_1 | fast_1p32V_m40C | rising | 77.8 | 94.4 | 49.5 | 6.5 | 35 |
| cfg_lat_1 | fast_1p32V_m40C | falling | 92.3 | 73.0 | 64.4 | 14.3 | 33 |
| sg13g2_dfrbp_1 | typ_1p20V_25C | rising | 346.9 | 149.1 | 142.2 | 59.9 | 35 |
| sg13g2_dfrbp_1 | typ_1p20V_25C | falling | 333.5 | 151.2 | 146.7 | 78.6 | 34 |

## Run time

The wall time of each job as it recorded it, summed by corner and kind. It is CPU time only where the pool had a free core for each worker.

| corner | tables and inputs (s) | searches (s) |
|---|---|---|
| typ_1p20V_25C | 169 | 636 |
| slow_1p08V_125C | 193 | 595 |
| fast_1p32V_m40C | 154 | 609 |

In all 39.3 minutes of job time, FO4 and side-state runs aside.
