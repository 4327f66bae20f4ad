<!-- Written by char/char.tcl (make lib) from the runs in build/char; do not edit. -->
# Characterisation summary

Each corner's FO4 is the middle of three sg13g2_inv_1 loaded by four; the bench load is 14 sg13g2_inv_1 inputs by the kit's Liberty.

| corner | FO4 delay (ps) | FO4 slope, 20% to 80% (ps) | bench load (fF) |
|---|---|---|---|
| typ_1p20V_25C | 64.0 | 66.2 | 40.14 |
| slow_1p08V_125C | 100.5 | 100.5 | 37.84 |
| fast_1p32V_m40C | 42.1 | 46.2 | 42.81 |

## Bench output

At typ_1p20V_25C each output in turn carries the bench load and the others 5 fF; its delay is the slower of its edges from the clock at the FO4 slope. The output with the longer delay carries the bench load in every setup and hold search.

| cell | output with the bench load | delays when loaded (ps) |
|---|---|---|
| cfg_dffms_1 | Q | Q 404.8, QN 371.7 |
| cfg_lat_1 | Q | one output |
| sg13g2_dfrbp_1 | Q | Q 287.6, Q_N 274.1 |

## Setup and hold searches

D-Q is the later of the outputs. Probes are counted for the least-D-Q search with its bracket checks, the setup bisection, and the hold's grid scan with its bisection. The start is warm where the other data edge's least-D-Q time gave the bracket, and full otherwise. sg13g2_dfrbp_1 runs through the same searches with RESET_B high.

| cell | corner | data slew (ps) | clock slew (ps) | D | least D-Q (ps) | at data-to-clock (ps) | setup (ps) | hold (ps) | grid step (ps) | safe end (ps) | start | probes: least D-Q, setup, hold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 18.6 | rising | 444.0 | 51.0 | 46.8 | 136.5 | 7.3 | 432.3 | full | 18, 5, 46 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 18.6 | falling | 370.2 | 45.1 | 40.8 | 132.8 | 7.3 | 366.3 | warm | 16, 5, 37 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 516.4 | rising | 521.1 | -27.4 | -31.8 | 299.9 | 7.3 | 593.5 | full | 21, 4, 46 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 516.4 | falling | 389.3 | -101.3 | -105.2 | 299.0 | 7.3 | 527.5 | full after warm | 22, 4, 37 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 2507.4 | rising | 652.2 | -162.9 | -166.2 | 593.9 | 7.3 | 864.5 | full | 24, 4, 42 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 2507.4 | falling | 434.0 | -312.7 | -315.7 | 552.7 | 7.3 | 769.3 | full after warm | 25, 3, 35 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 18.6 | rising | 592.4 | 194.7 | 189.6 | 424.6 | 32.2 | 676.5 | full | 21, 4, 16 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 18.6 | falling | 510.1 | 187.7 | 183.7 | 444.0 | 32.2 | 676.5 | warm | 16, 5, 16 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 516.4 | rising | 658.8 | 104.2 | 99.2 | 515.9 | 32.2 | 773.1 | full | 22, 5, 16 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 516.4 | falling | 523.7 | 32.2 | 28.3 | 598.5 | 32.2 | 837.6 | full after warm | 23, 4, 16 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 2507.4 | rising | 782.6 | -35.2 | -38.1 | 668.2 | 32.2 | 902.0 | full | 24, 3, 16 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 2507.4 | falling | 557.6 | -191.3 | -195.0 | 815.2 | 32.2 | 1063.1 | full after warm | 25, 4, 16 |
| cfg_dffms_1 | typ_1p20V_25C | 2507.4 | 18.6 | rising | 819.2 | 403.3 | 397.1 | 2074.6 | 131.8 | 3821.2 | full | 23, 6, 24 |
| cfg_dffms_1 | typ_1p20V_25C | 2507.4 | 18.6 | falling | 700.8 | 374.1 | 370.4 | 2093.1 | 131.8 | 3821.2 | warm | 16, 4, 24 |
| cfg_dffms_1 | typ_1p20V_25C | 2507.4 | 516.4 | rising | 881.8 | 311.0 | 304.8 | 2193.4 | 131.8 | 3953.0 | full | 24, 6, 24 |
| cfg_dffms_1 | typ_1p20V_25C | 2507.4 | 516.4 | falling | 720.7 | 232.1 | 227.5 | 2246.0 | 131.8 | 3953.0 | full after warm | 25, 4, 23 |
| cfg_dffms_1 | typ_1p20V_25C | 2507.4 | 2507.4 | rising | 999.8 | 172.7 | 169.7 | 2376.2 | 131.8 | 4084.8 | full | 25, 4, 23 |
| cfg_dffms_1 | typ_1p20V_25C | 2507.4 | 2507.4 | falling | 751.6 | 3.5 | -1.2 | 2481.9 | 131.8 | 4216.5 | full after warm | 26, 5, 24 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 18.6 | rising | 239.3 | 92.1 | 75.2 | 130.0 | 7.3 | 212.5 | full | 18, 7, 17 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 18.6 | falling | 260.5 | 210.6 | 198.8 | 24.7 | 7.3 | 109.9 | warm | 19, 6, 17 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 516.4 | rising | 239.8 | 711.0 | 120.7 | 33.4 | 7.3 | 109.9 | full | 21, 11, 16 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 516.4 | falling | 261.9 | 346.5 | 230.2 | 99.8 | 7.3 | 51.3 | full after warm | 22, 9, 12 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 2507.4 | rising | 239.5 | 716.5 | 242.1 | 11.4 | 7.3 | 51.3 | full | 24, 13, 11 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 2507.4 | falling | 262.0 | 1898.0 | 914.5 | 228.5 | 7.3 | 51.3 | full after warm | 25, 12, 30 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 18.6 | rising | 405.0 | 639.3 | 368.2 | 327.2 | 32.2 | 483.2 | full | 21, 10, 13 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 18.6 | falling | 414.4 | 367.3 | 353.2 | 362.4 | 32.2 | 515.4 | full after warm | 22, 6, 13 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 516.4 | rising | 405.0 | 993.6 | 310.3 | 282.4 | 32.2 | 451.0 | full | 22, 12, 14 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 516.4 | falling | 415.7 | 473.7 | 356.0 | 349.1 | 32.2 | 483.2 | full after warm | 23, 9, 13 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 2507.4 | rising | 405.0 | 2419.5 | 404.3 | 43.0 | 32.2 | 225.5 | full | 24, 14, 14 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 2507.4 | falling | 415.9 | 2223.9 | 821.6 | 92.4 | 32.2 | -193.3 | full after warm | 25, 12, 17 |
| cfg_lat_1 | typ_1p20V_25C | 2507.4 | 18.6 | rising | 722.5 | 1632.3 | 442.5 | 2112.1 | 131.8 | 3821.2 | full | 23, 12, 23 |
| cfg_lat_1 | typ_1p20V_25C | 2507.4 | 18.6 | falling | 686.3 | 1632.3 | 617.6 | 2056.8 | 131.8 | 3689.5 | full after warm | 24, 12, 23 |
| cfg_lat_1 | typ_1p20V_25C | 2507.4 | 516.4 | rising | 722.5 | 1692.8 | 660.7 | 1969.5 | 131.8 | 3557.7 | full | 24, 13, 23 |
| cfg_lat_1 | typ_1p20V_25C | 2507.4 | 516.4 | falling | 686.3 | 1692.8 | 576.6 | 2060.7 | 131.8 | 3689.5 | full after warm | 25, 13, 23 |
| cfg_lat_1 | typ_1p20V_25C | 2507.4 | 2507.4 | rising | 722.5 | 1599.5 | 851.9 | 1731.8 | 131.8 | 3294.2 | full | 25, 12, 22 |
| cfg_lat_1 | typ_1p20V_25C | 2507.4 | 2507.4 | falling | 686.3 | 1585.6 | 914.9 | 1328.7 | 131.8 | 2898.9 | full after warm | 26, 12, 22 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 18.6 | rising | 705.1 | 88.8 | 82.7 | 274.8 | 11.0 | 691.5 | full | 19, 5, 44 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 18.6 | falling | 596.7 | 75.3 | 68.9 | 242.9 | 11.0 | 592.7 | warm | 17, 5, 38 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 516.4 | rising | 796.4 | -12.7 | -19.8 | 468.6 | 11.0 | 889.1 | full | 21, 5, 45 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 516.4 | falling | 616.3 | -112.7 | -118.6 | 450.4 | 11.0 | 801.3 | full after warm | 22, 5, 38 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 2507.4 | rising | 1000.1 | -206.5 | -213.3 | 892.2 | 11.0 | 1284.3 | full | 24, 4, 42 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 2507.4 | falling | 678.9 | -441.5 | -444.9 | 842.8 | 11.0 | 1163.5 | full after warm | 25, 5, 36 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 18.6 | rising | 896.1 | 276.0 | 270.1 | 423.9 | 35.9 | 609.7 | full | 21, 5, 14 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 18.6 | falling | 777.0 | 258.4 | 253.1 | 461.5 | 35.9 | 609.7 | warm | 17, 4, 13 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 516.4 | rising | 977.5 | 162.3 | 155.9 | 542.5 | 35.9 | 717.3 | full | 22, 4, 13 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 516.4 | falling | 790.7 | 60.2 | 55.1 | 656.5 | 35.9 | 824.9 | full after warm | 23, 5, 13 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 2507.4 | rising | 1173.5 | -37.1 | -44.3 | 820.7 | 35.9 | 932.5 | full | 24, 4, 12 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 2507.4 | falling | 843.3 | -278.6 | -282.8 | 990.2 | 35.9 | 1147.7 | full after warm | 25, 4, 13 |
| cfg_dffms_1 | slow_1p08V_125C | 2507.4 | 18.6 | rising | 1249.5 | 605.7 | 597.3 | 2075.7 | 135.4 | 3656.2 | full | 23, 5, 22 |
| cfg_dffms_1 | slow_1p08V_125C | 2507.4 | 18.6 | falling | 1078.4 | 557.9 | 553.0 | 2114.0 | 135.4 | 3656.2 | warm | 17, 4, 22 |
| cfg_dffms_1 | slow_1p08V_125C | 2507.4 | 516.4 | rising | 1317.3 | 477.7 | 469.7 | 2224.3 | 135.4 | 3791.7 | full | 24, 5, 22 |
| cfg_dffms_1 | slow_1p08V_125C | 2507.4 | 516.4 | falling | 1095.2 | 367.7 | 362.7 | 2310.8 | 135.4 | 3927.1 | full after warm | 25, 4, 22 |
| cfg_dffms_1 | slow_1p08V_125C | 2507.4 | 2507.4 | rising | 1496.1 | 269.0 | 262.2 | 2466.9 | 135.4 | 3927.1 | full | 25, 6, 21 |
| cfg_dffms_1 | slow_1p08V_125C | 2507.4 | 2507.4 | falling | 1138.6 | 15.8 | 9.8 | 2663.9 | 135.4 | 4197.9 | full after warm | 26, 6, 22 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 18.6 | rising | 371.2 | 161.2 | 132.9 | 186.9 | 11.0 | 318.3 | full | 19, 8, 18 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 18.6 | falling | 407.1 | 336.9 | 318.6 | 32.9 | 11.0 | 164.6 | warm | 20, 6, 19 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 516.4 | rising | 371.5 | 379.1 | 233.8 | 58.0 | 11.0 | 175.6 | full | 21, 9, 17 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 516.4 | falling | 408.8 | 379.3 | 306.8 | 128.6 | 11.0 | 164.6 | full after warm | 22, 8, 10 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 2507.4 | rising | 371.2 | 743.0 | 342.0 | 11.0 | 11.0 | 87.8 | full | 24, 13, 14 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 2507.4 | falling | 409.5 | 2068.9 | 1248.4 | 333.4 | 11.0 | 87.8 | full after warm | 25, 12, 29 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 18.6 | rising | 569.7 | 366.8 | 335.4 | 444.4 | 35.9 | 538.0 | full | 21, 7, 11 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 18.6 | falling | 591.9 | 520.7 | 503.4 | 346.3 | 35.9 | 358.6 | warm | 19, 6, 9 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 516.4 | rising | 570.1 | 1047.3 | 193.9 | 601.0 | 35.9 | 681.4 | full | 22, 12, 11 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 516.4 | falling | 594.5 | 1047.3 | 455.7 | 357.0 | 35.9 | 394.5 | full after warm | 23, 11, 10 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 2507.4 | rising | 570.0 | 1106.3 | 519.2 | 141.5 | 35.9 | 179.3 | full | 24, 13, 10 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 2507.4 | falling | 594.4 | 2280.7 | 1103.4 | 158.6 | 35.9 | -322.8 | full after warm | 25, 12, 22 |
| cfg_lat_1 | slow_1p08V_125C | 2507.4 | 18.6 | rising | 1027.5 | 1651.5 | 671.6 | 2136.0 | 135.4 | 3520.8 | full | 23, 12, 21 |
| cfg_lat_1 | slow_1p08V_125C | 2507.4 | 18.6 | falling | 985.9 | 1651.5 | 884.3 | 1997.4 | 135.4 | 3385.4 | full after warm | 24, 12, 21 |
| cfg_lat_1 | slow_1p08V_125C | 2507.4 | 516.4 | rising | 1027.5 | 1712.0 | 515.4 | 2308.2 | 135.4 | 3791.7 | full | 24, 13, 21 |
| cfg_lat_1 | slow_1p08V_125C | 2507.4 | 516.4 | falling | 985.9 | 1712.0 | 816.2 | 2067.2 | 135.4 | 3385.4 | full after warm | 25, 13, 20 |
| cfg_lat_1 | slow_1p08V_125C | 2507.4 | 2507.4 | rising | 1027.5 | 1954.1 | 1101.2 | 1620.8 | 135.4 | 2843.7 | full | 25, 12, 20 |
| cfg_lat_1 | slow_1p08V_125C | 2507.4 | 2507.4 | falling | 985.7 | 1865.9 | 1214.9 | 1585.6 | 135.4 | 2843.7 | full after warm | 26, 12, 20 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 18.6 | rising | 289.4 | 32.3 | 29.3 | 50.1 | 5.1 | 277.5 | full | 17, 4, 50 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 18.6 | falling | 245.4 | 25.5 | 22.1 | 51.4 | 5.1 | 241.6 | warm | 15, 4, 43 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 516.4 | rising | 347.5 | -24.1 | -29.7 | 178.0 | 5.1 | 400.9 | full | 21, 4, 49 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 516.4 | falling | 262.2 | -81.8 | -83.6 | 201.1 | 5.1 | 359.8 | full after warm | 22, 3, 36 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 2507.4 | rising | 431.6 | -118.1 | -119.5 | 397.7 | 5.1 | 580.8 | full | 24, 3, 41 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 2507.4 | falling | 293.7 | -217.7 | -220.8 | 355.6 | 5.1 | 514.0 | full after warm | 25, 3, 36 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 18.6 | rising | 396.2 | 134.3 | 129.8 | 426.5 | 30.0 | 750.7 | full | 20, 5, 18 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 18.6 | falling | 344.3 | 125.7 | 122.3 | 437.3 | 30.0 | 750.7 | warm | 15, 4, 18 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 516.4 | rising | 445.6 | 67.4 | 63.3 | 500.1 | 30.0 | 810.7 | full | 22, 5, 18 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 516.4 | falling | 356.8 | 13.4 | 9.8 | 551.3 | 30.0 | 870.8 | full after warm | 23, 4, 18 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 2507.4 | rising | 527.1 | -24.9 | -26.2 | 616.5 | 30.0 | 900.8 | full | 24, 3, 17 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 2507.4 | falling | 378.6 | -134.6 | -137.7 | 697.7 | 30.0 | 1020.9 | full after warm | 25, 3, 18 |
| cfg_dffms_1 | fast_1p32V_m40C | 2507.4 | 18.6 | rising | 543.7 | 269.6 | 264.6 | 2076.3 | 129.6 | 4017.0 | full | 23, 4, 25 |
| cfg_dffms_1 | fast_1p32V_m40C | 2507.4 | 18.6 | falling | 458.2 | 234.9 | 231.2 | 2086.9 | 129.6 | 4017.0 | full after warm | 24, 5, 25 |
| cfg_dffms_1 | fast_1p32V_m40C | 2507.4 | 516.4 | rising | 596.8 | 206.8 | 202.8 | 2167.2 | 129.6 | 4017.0 | full | 24, 4, 25 |
| cfg_dffms_1 | fast_1p32V_m40C | 2507.4 | 516.4 | falling | 478.1 | 136.6 | 132.7 | 2194.8 | 129.6 | 4146.5 | full after warm | 25, 5, 26 |
| cfg_dffms_1 | fast_1p32V_m40C | 2507.4 | 2507.4 | rising | 684.4 | 124.9 | 123.2 | 2301.8 | 129.6 | 4146.5 | full | 25, 4, 25 |
| cfg_dffms_1 | fast_1p32V_m40C | 2507.4 | 2507.4 | falling | 500.0 | -9.0 | -14.0 | 2348.6 | 129.6 | 4276.1 | full after warm | 26, 4, 25 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 18.6 | rising | 163.9 | 65.3 | 48.5 | 76.8 | 5.1 | 133.6 | full | 17, 6, 17 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 18.6 | falling | 173.2 | 138.8 | 127.7 | 18.3 | 5.1 | 72.0 | warm | 17, 6, 16 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 516.4 | rising | 164.5 | 549.8 | 95.1 | -15.4 | 5.1 | 30.8 | full | 21, 11, 15 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 516.4 | falling | 174.1 | 441.6 | 194.8 | 65.5 | 5.1 | 30.8 | full after warm | 22, 10, 12 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 2507.4 | rising | 164.4 | 1864.7 | 217.3 | -5.8 | 5.1 | 30.8 | full | 24, 13, 13 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 2507.4 | falling | 174.3 | 2809.4 | 739.1 | 139.7 | 5.1 | 30.8 | full after warm | 25, 13, 27 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 18.6 | rising | 291.3 | 353.2 | 258.5 | 353.8 | 30.0 | 600.6 | full | 20, 10, 16 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 18.6 | falling | 290.6 | 353.2 | 240.5 | 387.5 | 30.0 | 630.6 | full after warm | 21, 10, 16 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 516.4 | rising | 291.3 | 486.6 | 236.7 | 356.6 | 30.0 | 600.6 | full | 22, 10, 16 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 516.4 | falling | 290.5 | 457.6 | 272.8 | 322.3 | 30.0 | 570.5 | full after warm | 23, 10, 16 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 2507.4 | rising | 291.3 | 2379.8 | 371.1 | -21.6 | 30.0 | 210.2 | full | 24, 14, 15 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 2507.4 | falling | 290.5 | 2127.2 | 704.3 | 38.9 | 30.0 | 30.0 | full after warm | 25, 12, 8 |
| cfg_lat_1 | fast_1p32V_m40C | 2507.4 | 18.6 | rising | 513.3 | 1620.7 | 297.7 | 2099.3 | 129.6 | 3887.4 | full | 23, 12, 24 |
| cfg_lat_1 | fast_1p32V_m40C | 2507.4 | 18.6 | falling | 469.8 | 1620.7 | 419.8 | 2035.8 | 129.6 | 3757.8 | full after warm | 24, 12, 24 |
| cfg_lat_1 | fast_1p32V_m40C | 2507.4 | 516.4 | rising | 513.3 | 1681.2 | 221.9 | 2189.2 | 129.6 | 4017.0 | full | 24, 13, 25 |
| cfg_lat_1 | fast_1p32V_m40C | 2507.4 | 516.4 | falling | 469.8 | 1681.2 | 403.3 | 2065.4 | 129.6 | 3887.4 | full after warm | 25, 13, 25 |
| cfg_lat_1 | fast_1p32V_m40C | 2507.4 | 2507.4 | rising | 513.3 | 1932.2 | 747.9 | 1372.7 | 129.6 | 3109.9 | full | 25, 12, 24 |
| cfg_lat_1 | fast_1p32V_m40C | 2507.4 | 2507.4 | falling | 469.8 | 4429.4 | 760.1 | 1543.8 | 129.6 | 3239.5 | full after warm | 26, 14, 24 |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 18.6 | 18.6 | rising | 445.0 | 148.6 | 142.4 | 60.0 | 7.3 | 322.4 | full | 18, 5, 41 |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 18.6 | 18.6 | falling | 412.8 | 151.4 | 146.7 | 80.6 | 7.3 | 300.4 | warm | 16, 4, 36 |

## Run time

CPU time of each job and of the ngspice runs it closed, read from /proc, summed by corner and kind. The FO4, side-state and bench-output runs are counted once, in the total.

| corner | search probes | searches (s) | tables and inputs (s) |
|---|---|---|---|
| typ_1p20V_25C | 2007 | 810 | 172 |
| slow_1p08V_125C | 1843 | 805 | 206 |
| fast_1p32V_m40C | 1926 | 778 | 163 |

In all 49.2 core-minutes.

## Setup and hold tables against the committed Liberty

Each entry is the committed value, the built one and the difference, in ps.

| cell | corner | check | D | data slew (ns) | clock slew 0.0186 ns | clock slew 0.51636 ns | clock slew 2.5074 ns |
|---|---|---|---|---|---|---|---|
| cfg_dffms_1 | typ_1p20V_25C | setup | rising | 0.0186 | 46.7 / 46.8 / +0.1 | -32.2 / -31.8 / +0.3 | -166.2 / -166.2 / -0.0 |
| cfg_dffms_1 | typ_1p20V_25C | setup | rising | 0.51636 | 189.6 / 189.6 / -0.0 | 99.1 / 99.2 / +0.1 | -38.1 / -38.1 / -0.0 |
| cfg_dffms_1 | typ_1p20V_25C | setup | rising | 2.5074 | 397.2 / 397.1 / -0.1 | 304.8 / 304.8 / -0.0 | 169.8 / 169.7 / -0.1 |
| cfg_dffms_1 | typ_1p20V_25C | setup | falling | 0.0186 | 40.5 / 40.8 / +0.2 | -105.2 / -105.2 / +0.0 | -315.7 / -315.7 / +0.0 |
| cfg_dffms_1 | typ_1p20V_25C | setup | falling | 0.51636 | 183.6 / 183.7 / +0.0 | 28.3 / 28.3 / +0.0 | -195.0 / -195.0 / +0.0 |
| cfg_dffms_1 | typ_1p20V_25C | setup | falling | 2.5074 | 370.5 / 370.4 / -0.1 | 227.5 / 227.5 / +0.1 | -1.3 / -1.2 / +0.1 |
| cfg_dffms_1 | typ_1p20V_25C | hold | rising | 0.0186 | 135.5 / 136.5 / +1.0 | 297.7 / 299.9 / +2.3 | 591.1 / 593.9 / +2.8 |
| cfg_dffms_1 | typ_1p20V_25C | hold | rising | 0.51636 | 424.7 / 424.6 / -0.1 | 515.6 / 515.9 / +0.4 | 668.2 / 668.2 / -0.0 |
| cfg_dffms_1 | typ_1p20V_25C | hold | rising | 2.5074 | 2074.8 / 2074.6 / -0.3 | 2193.6 / 2193.4 / -0.1 | 2375.7 / 2376.2 / +0.4 |
| cfg_dffms_1 | typ_1p20V_25C | hold | falling | 0.0186 | 132.2 / 132.8 / +0.6 | 296.0 / 299.0 / +3.0 | 549.3 / 552.7 / +3.4 |
| cfg_dffms_1 | typ_1p20V_25C | hold | falling | 0.51636 | 444.6 / 444.0 / -0.6 | 598.6 / 598.5 / -0.1 | 815.8 / 815.2 / -0.6 |
| cfg_dffms_1 | typ_1p20V_25C | hold | falling | 2.5074 | 2092.8 / 2093.1 / +0.2 | 2245.7 / 2246.0 / +0.2 | 2480.4 / 2481.9 / +1.5 |
| cfg_lat_1 | typ_1p20V_25C | setup | rising | 0.0186 | 83.0 / 75.2 / -7.8 | 45.4 / 120.7 / +75.3 | 182.8 / 242.1 / +59.3 |
| cfg_lat_1 | typ_1p20V_25C | setup | rising | 0.51636 | 242.4 / 368.2 / +125.8 | 215.2 / 310.3 / +95.1 | 327.2 / 404.3 / +77.1 |
| cfg_lat_1 | typ_1p20V_25C | setup | rising | 2.5074 | 512.7 / 442.5 / -70.2 | 522.9 / 660.7 / +137.8 | 787.0 / 851.9 / +64.9 |
| cfg_lat_1 | typ_1p20V_25C | setup | falling | 0.0186 | 105.7 / 198.8 / +93.1 | 215.3 / 230.2 / +15.0 | 914.9 / 914.5 / -0.4 |
| cfg_lat_1 | typ_1p20V_25C | setup | falling | 0.51636 | 249.8 / 353.2 / +103.4 | 315.4 / 356.0 / +40.6 | 776.7 / 821.6 / +44.9 |
| cfg_lat_1 | typ_1p20V_25C | setup | falling | 2.5074 | 465.5 / 617.6 / +152.1 | 492.2 / 576.6 / +84.4 | 859.6 / 914.9 / +55.4 |
| cfg_lat_1 | typ_1p20V_25C | hold | rising | 0.0186 | 15.1 / 130.0 / +114.9 | 2.7 / 33.4 / +30.7 | -3.3 / 11.4 / +14.7 |
| cfg_lat_1 | typ_1p20V_25C | hold | rising | 0.51636 | 417.1 / 327.2 / -89.9 | 365.1 / 282.4 / -82.8 | -12.8 / 43.0 / +55.8 |
| cfg_lat_1 | typ_1p20V_25C | hold | rising | 2.5074 | 2058.4 / 2112.1 / +53.7 | 1967.0 / 1969.5 / +2.5 | 1625.5 / 1731.8 / +106.2 |
| cfg_lat_1 | typ_1p20V_25C | hold | falling | 0.0186 | 18.9 / 24.7 / +5.8 | 95.9 / 99.8 / +3.9 | 226.2 / 228.5 / +2.3 |
| cfg_lat_1 | typ_1p20V_25C | hold | falling | 0.51636 | 399.6 / 362.4 / -37.1 | 235.3 / 349.1 / +113.8 | 88.8 / 92.4 / +3.5 |
| cfg_lat_1 | typ_1p20V_25C | hold | falling | 2.5074 | 2055.1 / 2056.8 / +1.7 | 2012.0 / 2060.7 / +48.7 | 1495.0 / 1328.7 / -166.3 |
| cfg_dffms_1 | slow_1p08V_125C | setup | rising | 0.0186 | 82.9 / 82.7 / -0.2 | -19.8 / -19.8 / -0.0 | -213.3 / -213.3 / +0.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | rising | 0.51636 | 270.1 / 270.1 / +0.0 | 155.9 / 155.9 / -0.0 | -44.3 / -44.3 / +0.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | rising | 2.5074 | 597.3 / 597.3 / +0.0 | 469.7 / 469.7 / +0.0 | 262.2 / 262.2 / -0.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | falling | 0.0186 | 67.5 / 68.9 / +1.4 | -118.6 / -118.6 / -0.0 | -445.0 / -444.9 / +0.1 |
| cfg_dffms_1 | slow_1p08V_125C | setup | falling | 0.51636 | 252.7 / 253.1 / +0.4 | 55.1 / 55.1 / +0.0 | -282.8 / -282.8 / -0.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | falling | 2.5074 | 553.0 / 553.0 / -0.1 | 362.7 / 362.7 / -0.0 | 9.7 / 9.8 / +0.1 |
| cfg_dffms_1 | slow_1p08V_125C | hold | rising | 0.0186 | 274.7 / 274.8 / +0.1 | 464.5 / 468.6 / +4.0 | 888.9 / 892.2 / +3.3 |
| cfg_dffms_1 | slow_1p08V_125C | hold | rising | 0.51636 | 424.1 / 423.9 / -0.1 | 541.8 / 542.5 / +0.6 | 818.6 / 820.7 / +2.1 |
| cfg_dffms_1 | slow_1p08V_125C | hold | rising | 2.5074 | 2075.8 / 2075.7 / -0.2 | 2224.6 / 2224.3 / -0.2 | 2466.1 / 2466.9 / +0.8 |
| cfg_dffms_1 | slow_1p08V_125C | hold | falling | 0.0186 | 240.9 / 242.9 / +2.0 | 446.8 / 450.4 / +3.6 | 838.6 / 842.8 / +4.2 |
| cfg_dffms_1 | slow_1p08V_125C | hold | falling | 0.51636 | 460.5 / 461.5 / +0.9 | 656.4 / 656.5 / +0.1 | 989.3 / 990.2 / +0.9 |
| cfg_dffms_1 | slow_1p08V_125C | hold | falling | 2.5074 | 2115.6 / 2114.0 / -1.6 | 2311.4 / 2310.8 / -0.6 | 2663.5 / 2663.9 / +0.4 |
| cfg_lat_1 | slow_1p08V_125C | setup | rising | 0.0186 | 148.9 / 132.9 / -16.0 | 71.7 / 233.8 / +162.1 | 246.6 / 342.0 / +95.4 |
| cfg_lat_1 | slow_1p08V_125C | setup | rising | 0.51636 | 346.1 / 335.4 / -10.6 | 273.6 / 193.9 / -79.7 | 402.5 / 519.2 / +116.7 |
| cfg_lat_1 | slow_1p08V_125C | setup | rising | 2.5074 | 744.0 / 671.6 / -72.5 | 726.2 / 515.4 / -210.8 | 970.3 / 1101.2 / +130.9 |
| cfg_lat_1 | slow_1p08V_125C | setup | falling | 0.0186 | 173.6 / 318.6 / +145.0 | 289.2 / 306.8 / +17.6 | 1238.1 / 1248.4 / +10.3 |
| cfg_lat_1 | slow_1p08V_125C | setup | falling | 0.51636 | 357.0 / 503.4 / +146.3 | 413.1 / 455.7 / +42.6 | 1127.5 / 1103.4 / -24.1 |
| cfg_lat_1 | slow_1p08V_125C | setup | falling | 2.5074 | 680.2 / 884.3 / +204.1 | 691.7 / 816.2 / +124.6 | 1141.6 / 1214.9 / +73.3 |
| cfg_lat_1 | slow_1p08V_125C | hold | rising | 0.0186 | 2.0 / 186.9 / +185.0 | 67.7 / 58.0 / -9.7 | -4.2 / 11.0 / +15.2 |
| cfg_lat_1 | slow_1p08V_125C | hold | rising | 0.51636 | 392.7 / 444.4 / +51.7 | 405.7 / 601.0 / +195.3 | 142.1 / 141.5 / -0.6 |
| cfg_lat_1 | slow_1p08V_125C | hold | rising | 2.5074 | 2028.8 / 2136.0 / +107.2 | 1914.2 / 2308.2 / +393.9 | 1440.8 / 1620.8 / +180.0 |
| cfg_lat_1 | slow_1p08V_125C | hold | falling | 0.0186 | 23.3 / 32.9 / +9.6 | 120.9 / 128.6 / +7.8 | 329.9 / 333.4 / +3.5 |
| cfg_lat_1 | slow_1p08V_125C | hold | falling | 0.51636 | 390.8 / 346.3 / -44.5 | 315.0 / 357.0 / +42.0 | 154.1 / 158.6 / +4.5 |
| cfg_lat_1 | slow_1p08V_125C | hold | falling | 2.5074 | 2071.5 / 1997.4 / -74.1 | 2019.4 / 2067.2 / +47.9 | 1476.6 / 1585.6 / +109.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | rising | 0.0186 | 29.5 / 29.3 / -0.3 | -29.7 / -29.7 / -0.0 | -119.5 / -119.5 / +0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | rising | 0.51636 | 129.8 / 129.8 / -0.0 | 63.3 / 63.3 / +0.0 | -26.4 / -26.2 / +0.2 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | rising | 2.5074 | 264.6 / 264.6 / -0.0 | 202.8 / 202.8 / +0.0 | 123.2 / 123.2 / -0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | falling | 0.0186 | 22.6 / 22.1 / -0.5 | -83.6 / -83.6 / +0.0 | -220.9 / -220.8 / +0.1 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | falling | 0.51636 | 122.7 / 122.3 / -0.3 | 10.0 / 9.8 / -0.2 | -137.8 / -137.7 / +0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | falling | 2.5074 | 231.2 / 231.2 / -0.0 | 132.9 / 132.7 / -0.2 | -14.0 / -14.0 / +0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | rising | 0.0186 | 47.4 / 50.1 / +2.7 | 177.9 / 178.0 / +0.1 | 396.6 / 397.7 / +1.0 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | rising | 0.51636 | 425.8 / 426.5 / +0.7 | 499.2 / 500.1 / +0.9 | 614.6 / 616.5 / +1.9 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | rising | 2.5074 | 2076.4 / 2076.3 / -0.0 | 2167.8 / 2167.2 / -0.6 | 2304.1 / 2301.8 / -2.2 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | falling | 0.0186 | 51.1 / 51.4 / +0.3 | 167.3 / 201.1 / +33.8 | 312.3 / 355.6 / +43.3 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | falling | 0.51636 | 437.4 / 437.3 / -0.1 | 551.7 / 551.3 / -0.4 | 697.1 / 697.7 / +0.5 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | falling | 2.5074 | 2086.4 / 2086.9 / +0.6 | 2195.0 / 2194.8 / -0.3 | 2347.9 / 2348.6 / +0.7 |
| cfg_lat_1 | fast_1p32V_m40C | setup | rising | 0.0186 | 49.5 / 48.5 / -0.9 | 45.1 / 95.1 / +50.0 | 189.3 / 217.3 / +28.0 |
| cfg_lat_1 | fast_1p32V_m40C | setup | rising | 0.51636 | 172.3 / 258.5 / +86.3 | 182.5 / 236.7 / +54.2 | 322.5 / 371.1 / +48.6 |
| cfg_lat_1 | fast_1p32V_m40C | setup | rising | 2.5074 | 355.4 / 297.7 / -57.8 | 402.8 / 221.9 / -180.9 | 753.6 / 747.9 / -5.6 |
| cfg_lat_1 | fast_1p32V_m40C | setup | falling | 0.0186 | 64.4 / 127.7 / +63.4 | 174.4 / 194.8 / +20.4 | 708.3 / 739.1 / +30.8 |
| cfg_lat_1 | fast_1p32V_m40C | setup | falling | 0.51636 | 169.5 / 240.5 / +71.0 | 234.9 / 272.8 / +37.9 | 625.6 / 704.3 / +78.7 |
| cfg_lat_1 | fast_1p32V_m40C | setup | falling | 2.5074 | 303.0 / 419.8 / +116.8 | 344.2 / 403.3 / +59.2 | 721.3 / 760.1 / +38.7 |
| cfg_lat_1 | fast_1p32V_m40C | hold | rising | 0.0186 | 6.5 / 76.8 / +70.3 | -0.5 / -15.4 / -14.9 | -13.3 / -5.8 / +7.5 |
| cfg_lat_1 | fast_1p32V_m40C | hold | rising | 0.51636 | 386.2 / 353.8 / -32.4 | 373.0 / 356.6 / -16.4 | -67.4 / -21.6 / +45.8 |
| cfg_lat_1 | fast_1p32V_m40C | hold | rising | 2.5074 | 2051.4 / 2099.3 / +48.0 | 1987.0 / 2189.2 / +202.1 | 1196.8 / 1372.7 / +175.9 |
| cfg_lat_1 | fast_1p32V_m40C | hold | falling | 0.0186 | 14.3 / 18.3 / +4.0 | 64.0 / 65.5 / +1.5 | 138.3 / 139.7 / +1.5 |
| cfg_lat_1 | fast_1p32V_m40C | hold | falling | 0.51636 | 408.5 / 387.5 / -21.0 | 305.5 / 322.3 / +16.8 | 36.0 / 38.9 / +2.9 |
| cfg_lat_1 | fast_1p32V_m40C | hold | falling | 2.5074 | 2047.1 / 2035.8 / -11.3 | 1980.3 / 2065.4 / +85.1 | 1173.2 / 1543.8 / +370.6 |

The largest change is +393.9 ps, at cfg_lat_1 slow_1p08V_125C hold rise, data slew 2.5074 ns, clock slew 0.51636 ns.
