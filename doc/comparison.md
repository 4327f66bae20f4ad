<!-- Written by char/comparison.tcl from the paper benches of the CI of commit 70f8af6; do not edit. -->
# Comparison with the kit's cells

Each cell and its kit neighbour run on the paper's bench in the same run of char/paper.tcl (doc/characterisation.md, section Paper benches), at every corner, inside `signoff run` of the CI of commit 70f8af6. A cell entry is ours / the kit's; a ratio is ours over the kit's. Widths are the LEF's, in 0.48 um sites of the 3.78 um row.

## cfg_dffms_1 against sg13g2_dfrbp_1 (RESET_B high)

cfg_dffms_1 is 23 sites (41.73 um2), sg13g2_dfrbp_1 29 sites (52.62 um2).

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| D-Q, least, worse edge (ps) | 437.16 / 435.07 | 700.38 / 702.33 | 281.02 / 284.08 |
| where it lies, data to clock (ps) | 53.14 / 146.59 | 91.76 / 252.07 | 33.40 / 95.35 |
| setup, D rising (ps) | 49.49 / 140.63 | 87.02 / 244.20 | 30.70 / 90.29 |
| setup, D falling (ps) | 36.41 / 142.19 | 61.22 / 237.57 | 20.45 / 84.28 |
| hold, D rising (ps) | 143.36 / 121.83 | 297.96 / 220.63 | 31.10 / 42.75 |
| hold, D falling (ps) | 142.82 / 84.09 | 260.26 / 141.61 | 52.11 / 50.38 |
| Clk-Q, early data, worse edge (ps) | 376.05 / 258.91 | 595.40 / 403.93 | 241.91 / 169.63 |
| Clk-Q push-out at the setup point, worse edge (ps) | 17.19 / 36.99 | 26.05 / 56.06 | 11.53 / 25.39 |
| energy per cycle, activity 1 (fJ) | 80.093 / 95.805 | 63.480 / 76.034 | 100.187 / 118.846 |
| energy per cycle, holding 0 (fJ) | 22.889 / 29.766 | 18.365 / 23.849 | 28.270 / 36.829 |
| energy per cycle, holding 1 (fJ) | 23.097 / 29.930 | 18.475 / 23.812 | 28.516 / 36.874 |
| D-Q ratio | 1.0048 | 0.9972 | 0.9892 |
| energy ratio, activity 1 | 0.8360 | 0.8349 | 0.8430 |
| energy ratio, holding 0 | 0.7689 | 0.7700 | 0.7676 |
| energy ratio, holding 1 | 0.7717 | 0.7758 | 0.7733 |
| energy ratio, greatest | 0.8360 | 0.8349 | 0.8430 |

At typ_1p20V_25C cfg_dffms_1's least D-Q is 437.16 ps against 435.07 ps, a ratio of 1.0048. Its master samples D through one transmission gate, so its least D-Q lies 53.14 ps before the clock against 146.59 ps, and its Clk-Q with early data is 376.05 ps against 258.91 ps, since Q leaves the slave node through two inverters. It takes less energy in every regime (greatest ratio 0.8360), with 28 transistors against 34 and no reset.

## cfg_lat_1 against sg13g2_dlhq_1

cfg_lat_1 is 14 sites (25.40 um2), sg13g2_dlhq_1 17 sites (30.84 um2).

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| D-Q, least, worse edge (ps) | 244.72 / 269.71 | 387.16 / 422.88 | 160.56 / 176.84 |
| setup, D rising (ps) | 77.96 / 121.37 | 309.53 / 194.67 | 49.87 / 75.70 |
| setup, D falling (ps) | 189.03 / 156.58 | 302.79 / 260.52 | 121.37 / 97.78 |
| hold, D rising (ps) | 113.00 / 17.45 | 26.81 / 49.18 | 77.86 / 2.60 |
| hold, D falling (ps) | 37.93 / -37.97 | 71.42 / -52.48 | 12.93 / -36.94 |
| Clk-Q, early data, worse edge (ps) | 288.17 / 258.31 | 458.14 / 410.72 | 188.76 / 171.78 |
| energy per cycle, activity 1 (fJ) | 64.080 / 80.315 | 50.675 / 63.785 | 79.943 / 99.805 |
| energy per cycle, holding 0 (fJ) | 18.635 / 26.665 | 14.973 / 21.328 | 23.056 / 32.788 |
| energy per cycle, holding 1 (fJ) | 18.646 / 26.489 | 14.913 / 21.191 | 23.023 / 32.607 |
| D-Q ratio | 0.9074 | 0.9155 | 0.9080 |
| energy ratio, activity 1 | 0.7979 | 0.7945 | 0.8010 |
| energy ratio, holding 0 | 0.6988 | 0.7020 | 0.7032 |
| energy ratio, holding 1 | 0.7039 | 0.7038 | 0.7061 |
| energy ratio, greatest | 0.7979 | 0.7945 | 0.8010 |

At typ_1p20V_25C cfg_lat_1's least D-Q is 244.72 ps against 269.71 ps (ratio 0.9074), and it takes less energy in every regime (greatest ratio 0.7979), with 16 transistors against 18. Its GATE-Q with early data is 288.17 ps against 258.31 ps, and its falling-D setup 189.03 ps against 156.58 ps.

## rmux4_1 against sg13g2_mux4_1

rmux4_1 is 19 sites (34.47 um2), sg13g2_mux4_1 21 sites (38.10 um2).

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| data to X from the driver's input, fanout 4, worst (ps) | 426.42 / 351.76 | 684.82 / 563.87 | 268.23 / 229.28 |
| select to X, worst (ps) | 301.08 / 330.07 | 478.52 / 528.54 | 193.20 / 213.42 |
| data pin capacitance on the bench (fF) | 10.336 / 2.948 | 10.386 / 2.860 | 10.426 / 3.103 |
| energy, own supply and a quarter of the driver's (fJ) | 88.175 / 93.722 | 69.472 / 74.057 | 110.372 / 116.977 |
| own supply (fJ) | 72.361 / 88.603 | 56.599 / 69.994 | 91.093 / 110.477 |
| data driver, whole (fJ) | 63.256 / 20.476 | 51.491 / 16.249 | 77.118 / 26.001 |
| data to X at fanout 1 (ps) | 306.48 / 324.26 | 487.25 / 519.15 | 195.87 / 209.98 |
| energy at fanout 1, own and the whole driver (fJ) | 90.410 / 96.068 | 71.423 / 75.961 | 113.186 / 120.076 |
| delay ratio | 1.2122 | 1.2145 | 1.1699 |
| energy ratio | 0.9408 | 0.9381 | 0.9435 |

At typ_1p20V_25C rmux4_1's worst delay at fanout 4 from the driver's input is 426.42 ps against 351.76 ps (ratio 1.2122). Its data pin is a pass-gate terminal of 10.336 fF against 2.948 fF, and the shared driver feeds four of them. At fanout 1 it is faster (306.48 ps against 324.26 ps). Its energy with a quarter of the driver's is 88.175 fJ against 93.722 fJ (ratio 0.9408), with 20 transistors against 26.

## rbuf_2 against sg13g2_buf_2

rbuf_2 is 5 sites (9.07 um2), sg13g2_buf_2 5 sites (9.07 um2).

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| A to X, worse edge (ps) | 102.73 / 105.69 | 160.57 / 165.39 | 68.56 / 70.61 |
| energy of a rising and a falling X (fJ) | 88.886 / 90.329 | 69.687 / 70.744 | 111.429 / 113.140 |
| delay ratio | 0.9720 | 0.9708 | 0.9709 |
| energy ratio | 0.9840 | 0.9851 | 0.9849 |

rbuf_2 is the same two-inverter circuit as sg13g2_buf_2, with 6 transistors against 6. At typ_1p20V_25C its delay ratio is 0.9720 and its energy ratio 0.9840.
