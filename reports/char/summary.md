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

D is the edge of the data transition to the captured value. A row's setup goes into the Liberty's table for that edge, and its hold into the table for the opposite edge, the transition after the clock that OpenSTA's hold check looks up. D-Q is the later of the outputs. Probes are counted for the least-D-Q search with its bracket checks, the setup bisection, and the hold's grid scan with its bisection. The start is warm where the other data edge's least-D-Q time gave the bracket, and full otherwise. sg13g2_dfrbp_1 runs through the same searches with RESET_B high.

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
| cfg_dffms_1 | typ_1p20V_25C | setup | rising | 0.0186 | 46.8 / 46.8 / +0.0 | -31.9 / -31.8 / +0.0 | -166.2 / -166.2 / -0.0 |
| cfg_dffms_1 | typ_1p20V_25C | setup | rising | 0.51636 | 189.6 / 189.6 / -0.0 | 99.2 / 99.2 / +0.0 | -38.1 / -38.1 / -0.0 |
| cfg_dffms_1 | typ_1p20V_25C | setup | rising | 2.5074 | 397.1 / 397.1 / +0.0 | 304.8 / 304.8 / -0.0 | 169.7 / 169.7 / +0.0 |
| cfg_dffms_1 | typ_1p20V_25C | setup | falling | 0.0186 | 40.8 / 40.8 / -0.0 | -105.2 / -105.2 / +0.0 | -315.7 / -315.7 / +0.0 |
| cfg_dffms_1 | typ_1p20V_25C | setup | falling | 0.51636 | 183.7 / 183.7 / -0.0 | 28.3 / 28.3 / -0.0 | -195.0 / -195.0 / +0.0 |
| cfg_dffms_1 | typ_1p20V_25C | setup | falling | 2.5074 | 370.4 / 370.4 / -0.0 | 227.5 / 227.5 / -0.0 | -1.2 / -1.2 / +0.0 |
| cfg_dffms_1 | typ_1p20V_25C | hold | rising | 0.0186 | 136.5 / 132.8 / -3.7 | 299.9 / 299.0 / -0.9 | 593.9 / 552.7 / -41.2 |
| cfg_dffms_1 | typ_1p20V_25C | hold | rising | 0.51636 | 424.6 / 444.0 / +19.4 | 515.9 / 598.5 / +82.5 | 668.2 / 815.2 / +147.0 |
| cfg_dffms_1 | typ_1p20V_25C | hold | rising | 2.5074 | 2074.5 / 2093.1 / +18.5 | 2193.4 / 2246.0 / +52.5 | 2376.2 / 2481.9 / +105.8 |
| cfg_dffms_1 | typ_1p20V_25C | hold | falling | 0.0186 | 132.8 / 136.5 / +3.7 | 299.0 / 299.9 / +0.9 | 552.7 / 593.9 / +41.2 |
| cfg_dffms_1 | typ_1p20V_25C | hold | falling | 0.51636 | 444.0 / 424.6 / -19.4 | 598.5 / 515.9 / -82.5 | 815.2 / 668.2 / -147.0 |
| cfg_dffms_1 | typ_1p20V_25C | hold | falling | 2.5074 | 2093.1 / 2074.6 / -18.5 | 2246.0 / 2193.4 / -52.5 | 2481.9 / 2376.2 / -105.8 |
| cfg_lat_1 | typ_1p20V_25C | setup | rising | 0.0186 | 75.2 / 75.2 / -0.0 | 120.7 / 120.7 / +0.0 | 242.1 / 242.1 / +0.0 |
| cfg_lat_1 | typ_1p20V_25C | setup | rising | 0.51636 | 368.2 / 368.2 / -0.0 | 310.3 / 310.3 / +0.0 | 404.3 / 404.3 / +0.0 |
| cfg_lat_1 | typ_1p20V_25C | setup | rising | 2.5074 | 442.5 / 442.5 / -0.0 | 660.7 / 660.7 / -0.0 | 851.9 / 851.9 / +0.0 |
| cfg_lat_1 | typ_1p20V_25C | setup | falling | 0.0186 | 198.8 / 198.8 / -0.0 | 230.2 / 230.2 / -0.0 | 914.5 / 914.5 / -0.0 |
| cfg_lat_1 | typ_1p20V_25C | setup | falling | 0.51636 | 353.2 / 353.2 / +0.0 | 356.0 / 356.0 / -0.0 | 821.6 / 821.6 / -0.0 |
| cfg_lat_1 | typ_1p20V_25C | setup | falling | 2.5074 | 617.6 / 617.6 / -0.0 | 576.6 / 576.6 / -0.0 | 914.9 / 914.9 / +0.0 |
| cfg_lat_1 | typ_1p20V_25C | hold | rising | 0.0186 | 130.0 / 24.7 / -105.3 | 33.4 / 99.8 / +66.4 | 11.4 / 228.5 / +217.0 |
| cfg_lat_1 | typ_1p20V_25C | hold | rising | 0.51636 | 327.2 / 362.4 / +35.2 | 282.4 / 349.1 / +66.7 | 43.0 / 92.4 / +49.3 |
| cfg_lat_1 | typ_1p20V_25C | hold | rising | 2.5074 | 2112.1 / 2056.8 / -55.3 | 1969.5 / 2060.7 / +91.1 | 1731.8 / 1328.7 / -403.0 |
| cfg_lat_1 | typ_1p20V_25C | hold | falling | 0.0186 | 24.7 / 130.0 / +105.3 | 99.8 / 33.4 / -66.4 | 228.5 / 11.4 / -217.0 |
| cfg_lat_1 | typ_1p20V_25C | hold | falling | 0.51636 | 362.4 / 327.2 / -35.2 | 349.1 / 282.4 / -66.7 | 92.4 / 43.0 / -49.3 |
| cfg_lat_1 | typ_1p20V_25C | hold | falling | 2.5074 | 2056.8 / 2112.1 / +55.3 | 2060.7 / 1969.5 / -91.1 | 1328.7 / 1731.8 / +403.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | rising | 0.0186 | 82.7 / 82.7 / +0.0 | -19.8 / -19.8 / -0.0 | -213.3 / -213.3 / +0.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | rising | 0.51636 | 270.1 / 270.1 / +0.0 | 155.9 / 155.9 / -0.0 | -44.3 / -44.3 / +0.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | rising | 2.5074 | 597.3 / 597.3 / -0.0 | 469.7 / 469.7 / +0.0 | 262.2 / 262.2 / -0.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | falling | 0.0186 | 68.9 / 68.9 / -0.0 | -118.6 / -118.6 / -0.0 | -444.9 / -444.9 / +0.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | falling | 0.51636 | 253.1 / 253.1 / -0.0 | 55.1 / 55.1 / -0.0 | -282.8 / -282.8 / -0.0 |
| cfg_dffms_1 | slow_1p08V_125C | setup | falling | 2.5074 | 553.0 / 553.0 / -0.0 | 362.7 / 362.7 / -0.0 | 9.8 / 9.8 / +0.0 |
| cfg_dffms_1 | slow_1p08V_125C | hold | rising | 0.0186 | 274.8 / 242.9 / -31.9 | 468.6 / 450.4 / -18.2 | 892.2 / 842.8 / -49.4 |
| cfg_dffms_1 | slow_1p08V_125C | hold | rising | 0.51636 | 423.9 / 461.5 / +37.5 | 542.5 / 656.5 / +114.0 | 820.7 / 990.2 / +169.5 |
| cfg_dffms_1 | slow_1p08V_125C | hold | rising | 2.5074 | 2075.7 / 2114.0 / +38.4 | 2224.3 / 2310.8 / +86.5 | 2466.9 / 2663.9 / +197.0 |
| cfg_dffms_1 | slow_1p08V_125C | hold | falling | 0.0186 | 242.9 / 274.8 / +31.9 | 450.4 / 468.6 / +18.2 | 842.8 / 892.2 / +49.4 |
| cfg_dffms_1 | slow_1p08V_125C | hold | falling | 0.51636 | 461.5 / 423.9 / -37.5 | 656.5 / 542.5 / -114.0 | 990.2 / 820.7 / -169.5 |
| cfg_dffms_1 | slow_1p08V_125C | hold | falling | 2.5074 | 2114.0 / 2075.7 / -38.3 | 2310.8 / 2224.3 / -86.5 | 2663.9 / 2466.9 / -197.0 |
| cfg_lat_1 | slow_1p08V_125C | setup | rising | 0.0186 | 132.9 / 132.9 / +0.0 | 233.8 / 233.8 / -0.0 | 342.0 / 342.0 / -0.0 |
| cfg_lat_1 | slow_1p08V_125C | setup | rising | 0.51636 | 335.4 / 335.4 / -0.0 | 193.9 / 193.9 / -0.0 | 519.2 / 519.2 / -0.0 |
| cfg_lat_1 | slow_1p08V_125C | setup | rising | 2.5074 | 671.6 / 671.6 / -0.0 | 515.4 / 515.4 / -0.0 | 1101.2 / 1101.2 / -0.0 |
| cfg_lat_1 | slow_1p08V_125C | setup | falling | 0.0186 | 318.6 / 318.6 / +0.0 | 306.8 / 306.8 / +0.0 | 1248.4 / 1248.4 / +0.0 |
| cfg_lat_1 | slow_1p08V_125C | setup | falling | 0.51636 | 503.4 / 503.4 / -0.0 | 455.7 / 455.7 / +0.0 | 1103.4 / 1103.4 / -0.0 |
| cfg_lat_1 | slow_1p08V_125C | setup | falling | 2.5074 | 884.3 / 884.3 / -0.0 | 816.2 / 816.2 / -0.0 | 1214.9 / 1214.9 / +0.0 |
| cfg_lat_1 | slow_1p08V_125C | hold | rising | 0.0186 | 186.9 / 32.9 / -154.0 | 58.0 / 128.6 / +70.7 | 11.0 / 333.4 / +322.4 |
| cfg_lat_1 | slow_1p08V_125C | hold | rising | 0.51636 | 444.4 / 346.3 / -98.1 | 601.0 / 357.0 / -244.0 | 141.5 / 158.6 / +17.1 |
| cfg_lat_1 | slow_1p08V_125C | hold | rising | 2.5074 | 2136.0 / 1997.4 / -138.6 | 2308.2 / 2067.2 / -240.9 | 1620.8 / 1585.6 / -35.2 |
| cfg_lat_1 | slow_1p08V_125C | hold | falling | 0.0186 | 32.9 / 186.9 / +154.0 | 128.6 / 58.0 / -70.7 | 333.4 / 11.0 / -322.4 |
| cfg_lat_1 | slow_1p08V_125C | hold | falling | 0.51636 | 346.3 / 444.4 / +98.1 | 357.0 / 601.0 / +244.0 | 158.6 / 141.5 / -17.1 |
| cfg_lat_1 | slow_1p08V_125C | hold | falling | 2.5074 | 1997.4 / 2136.0 / +138.6 | 2067.2 / 2308.2 / +240.9 | 1585.6 / 1620.8 / +35.2 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | rising | 0.0186 | 29.3 / 29.3 / -0.0 | -29.7 / -29.7 / -0.0 | -119.5 / -119.5 / +0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | rising | 0.51636 | 129.8 / 129.8 / -0.0 | 63.3 / 63.3 / +0.0 | -26.2 / -26.2 / +0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | rising | 2.5074 | 264.6 / 264.6 / -0.0 | 202.8 / 202.8 / +0.0 | 123.2 / 123.2 / -0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | falling | 0.0186 | 22.1 / 22.1 / -0.0 | -83.6 / -83.6 / +0.0 | -220.8 / -220.8 / +0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | falling | 0.51636 | 122.3 / 122.3 / +0.0 | 9.8 / 9.8 / +0.0 | -137.7 / -137.7 / +0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | falling | 2.5074 | 231.2 / 231.2 / -0.0 | 132.7 / 132.7 / +0.0 | -14.0 / -14.0 / +0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | rising | 0.0186 | 50.1 / 51.4 / +1.3 | 178.0 / 201.1 / +23.1 | 397.7 / 355.6 / -42.1 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | rising | 0.51636 | 426.5 / 437.3 / +10.8 | 500.1 / 551.3 / +51.1 | 616.5 / 697.7 / +81.2 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | rising | 2.5074 | 2076.3 / 2086.9 / +10.6 | 2167.2 / 2194.8 / +27.6 | 2301.8 / 2348.6 / +46.8 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | falling | 0.0186 | 51.4 / 50.1 / -1.3 | 201.1 / 178.0 / -23.1 | 355.6 / 397.7 / +42.1 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | falling | 0.51636 | 437.3 / 426.5 / -10.8 | 551.3 / 500.1 / -51.1 | 697.7 / 616.5 / -81.2 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | falling | 2.5074 | 2086.9 / 2076.3 / -10.6 | 2194.8 / 2167.2 / -27.6 | 2348.6 / 2301.8 / -46.8 |
| cfg_lat_1 | fast_1p32V_m40C | setup | rising | 0.0186 | 48.5 / 48.5 / -0.0 | 95.1 / 95.1 / -0.0 | 217.3 / 217.3 / -0.0 |
| cfg_lat_1 | fast_1p32V_m40C | setup | rising | 0.51636 | 258.5 / 258.5 / +0.0 | 236.7 / 236.7 / +0.0 | 371.1 / 371.1 / +0.0 |
| cfg_lat_1 | fast_1p32V_m40C | setup | rising | 2.5074 | 297.7 / 297.7 / +0.0 | 221.9 / 221.9 / +0.0 | 747.9 / 747.9 / -0.0 |
| cfg_lat_1 | fast_1p32V_m40C | setup | falling | 0.0186 | 127.7 / 127.7 / -0.0 | 194.8 / 194.8 / -0.0 | 739.1 / 739.1 / -0.0 |
| cfg_lat_1 | fast_1p32V_m40C | setup | falling | 0.51636 | 240.5 / 240.5 / -0.0 | 272.8 / 272.8 / +0.0 | 704.3 / 704.3 / -0.0 |
| cfg_lat_1 | fast_1p32V_m40C | setup | falling | 2.5074 | 419.8 / 419.8 / +0.0 | 403.3 / 403.3 / -0.0 | 760.1 / 760.1 / +0.0 |
| cfg_lat_1 | fast_1p32V_m40C | hold | rising | 0.0186 | 76.8 / 18.3 / -58.5 | -15.4 / 65.5 / +80.9 | -5.8 / 139.7 / +145.5 |
| cfg_lat_1 | fast_1p32V_m40C | hold | rising | 0.51636 | 353.8 / 387.5 / +33.8 | 356.6 / 322.3 / -34.2 | -21.6 / 38.9 / +60.5 |
| cfg_lat_1 | fast_1p32V_m40C | hold | rising | 2.5074 | 2099.3 / 2035.8 / -63.5 | 2189.2 / 2065.4 / -123.8 | 1372.7 / 1543.8 / +171.1 |
| cfg_lat_1 | fast_1p32V_m40C | hold | falling | 0.0186 | 18.3 / 76.8 / +58.5 | 65.5 / -15.4 / -80.9 | 139.7 / -5.8 / -145.5 |
| cfg_lat_1 | fast_1p32V_m40C | hold | falling | 0.51636 | 387.5 / 353.8 / -33.8 | 322.3 / 356.6 / +34.3 | 38.9 / -21.6 / -60.5 |
| cfg_lat_1 | fast_1p32V_m40C | hold | falling | 2.5074 | 2035.8 / 2099.3 / +63.5 | 2065.4 / 2189.2 / +123.8 | 1543.8 / 1372.7 / -171.1 |

The largest change is +403.0 ps, at cfg_lat_1 typ_1p20V_25C hold fall, data slew 2.5074 ns, clock slew 2.5074 ns.
