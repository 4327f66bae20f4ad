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

D is the edge of the data transition to the captured value. A row's setup goes into the Liberty's table for that edge, and its hold into the table for the opposite edge, the transition after the clock that OpenSTA's hold check looks up. D-Q is the later of the outputs. Probes are counted for the least-D-Q search with its bracket checks, the setup bisection, and the hold's grid scan with its bisection. The start is warm where the other data edge's least-D-Q time gave the bracket, and full otherwise. Iterations are ngspice's transient iterations of the search, its preparation run included. The headroom is the margin less the largest distance of D-Q from the least over the passing probes from the hold outward: where it is a few hundredths of a ps, an error of the simulated D-Q that small can move the hold to another crossing of the margin. sg13g2_dfrbp_1 runs through the same searches with RESET_B high.

| cell | corner | data slew (ps) | clock slew (ps) | D | least D-Q (ps) | at data-to-clock (ps) | setup (ps) | hold (ps) | headroom (ps) | grid step (ps) | safe end (ps) | start | probes: least D-Q, setup, hold | iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 18.6 | rising | 444.5 | 50.8 | 47.1 | 134.2 | 0.061 | 7.3 | 432.3 | full | 18, 5, 46 | 97842 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 18.6 | falling | 370.4 | 45.2 | 40.4 | 132.8 | 0.239 | 7.3 | 366.3 | warm | 16, 5, 37 | 78556 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 96.6 | rising | 455.4 | 30.9 | 27.2 | 164.8 | 0.045 | 7.3 | 468.9 | full | 19, 5, 47 | 107209 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 96.6 | falling | 372.3 | 12.1 | 8.4 | 166.7 | 0.072 | 7.3 | 403.0 | warm | 16, 5, 38 | 85193 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 516.4 | rising | 521.9 | -26.2 | -31.0 | 297.6 | 0.048 | 7.3 | 593.5 | full | 21, 4, 46 | 162957 |
| cfg_dffms_1 | typ_1p20V_25C | 18.6 | 516.4 | falling | 389.7 | -101.3 | -104.7 | 297.6 | 0.112 | 7.3 | 527.5 | full after warm | 22, 4, 37 | 142350 |
| cfg_dffms_1 | typ_1p20V_25C | 96.6 | 18.6 | rising | 477.5 | 83.8 | 79.7 | 121.7 | 0.013 | 11.2 | 370.5 | full | 19, 4, 29 | 80844 |
| cfg_dffms_1 | typ_1p20V_25C | 96.6 | 18.6 | falling | 402.3 | 77.5 | 73.1 | 116.1 | 0.537 | 11.2 | 303.1 | warm | 16, 5, 23 | 65257 |
| cfg_dffms_1 | typ_1p20V_25C | 96.6 | 96.6 | rising | 487.9 | 63.2 | 59.3 | 111.6 | 0.002 | 11.2 | 404.2 | full | 19, 4, 33 | 89317 |
| cfg_dffms_1 | typ_1p20V_25C | 96.6 | 96.6 | falling | 403.9 | 44.0 | 40.3 | 150.5 | 0.477 | 11.2 | 336.8 | warm | 16, 4, 23 | 64836 |
| cfg_dffms_1 | typ_1p20V_25C | 96.6 | 516.4 | rising | 553.7 | 5.3 | 0.4 | 288.7 | 0.046 | 11.2 | 527.6 | full | 21, 4, 28 | 122702 |
| cfg_dffms_1 | typ_1p20V_25C | 96.6 | 516.4 | falling | 420.1 | -71.0 | -74.5 | 275.1 | 0.291 | 11.2 | 460.3 | full after warm | 22, 4, 23 | 111745 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 18.6 | rising | 592.4 | 194.2 | 188.8 | 425.8 | 0.955 | 32.2 | 676.5 | full | 21, 5, 16 | 103050 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 18.6 | falling | 509.8 | 187.0 | 183.1 | 445.7 | 0.358 | 32.2 | 676.5 | warm | 16, 4, 16 | 91264 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 96.6 | rising | 598.9 | 168.1 | 163.1 | 451.3 | 0.956 | 32.2 | 708.7 | full | 21, 5, 16 | 104874 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 96.6 | falling | 510.5 | 152.1 | 148.2 | 479.9 | 0.234 | 32.2 | 708.7 | warm | 16, 4, 16 | 91910 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 516.4 | rising | 658.6 | 104.4 | 99.0 | 516.4 | 0.939 | 32.2 | 773.1 | full | 22, 5, 16 | 119175 |
| cfg_dffms_1 | typ_1p20V_25C | 516.4 | 516.4 | falling | 523.4 | 32.0 | 28.0 | 599.2 | 0.708 | 32.2 | 837.6 | full after warm | 23, 4, 16 | 118800 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 18.6 | rising | 240.0 | 92.1 | 74.5 | 130.0 | 0.171 | 7.3 | 212.5 | full | 18, 7, 17 | 54383 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 18.6 | falling | 261.1 | 211.9 | 198.7 | 23.4 | 0.455 | 7.3 | 109.9 | warm | 19, 6, 17 | 56531 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 96.6 | rising | 239.5 | 56.1 | 39.8 | 164.4 | 0.333 | 7.3 | 249.1 | full | 19, 6, 17 | 56977 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 96.6 | falling | 261.1 | 188.1 | 173.3 | 52.2 | 0.558 | 7.3 | 131.9 | warm | 19, 7, 16 | 57704 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 516.4 | rising | 240.3 | 259.0 | 127.3 | 32.5 | 0.411 | 7.3 | 109.9 | full | 21, 20, 16 | 135283 |
| cfg_lat_1 | typ_1p20V_25C | 18.6 | 516.4 | falling | 262.5 | 460.1 | 232.0 | 99.4 | 0.688 | 7.3 | 51.3 | full after warm | 22, 10, 12 | 96852 |
| cfg_lat_1 | typ_1p20V_25C | 96.6 | 18.6 | rising | 272.6 | 260.9 | 237.7 | 10.5 | 0.095 | 11.2 | 11.2 | full | 19, 7, 7 | 50427 |
| cfg_lat_1 | typ_1p20V_25C | 96.6 | 18.6 | falling | 292.4 | 247.9 | 229.7 | 41.0 | 0.472 | 11.2 | 44.9 | full after warm | 20, 15, 7 | 63689 |
| cfg_lat_1 | typ_1p20V_25C | 96.6 | 96.6 | rising | 271.9 | 89.7 | 72.7 | 145.6 | 0.035 | 11.2 | 179.6 | full | 19, 6, 10 | 51945 |
| cfg_lat_1 | typ_1p20V_25C | 96.6 | 96.6 | falling | 292.4 | 219.9 | 204.4 | 62.1 | 0.690 | 11.2 | 67.4 | warm | 19, 7, 7 | 50203 |
| cfg_lat_1 | typ_1p20V_25C | 96.6 | 516.4 | rising | 272.6 | 348.4 | 162.9 | 54.0 | 0.245 | 11.2 | 56.1 | full | 21, 9, 7 | 82489 |
| cfg_lat_1 | typ_1p20V_25C | 96.6 | 516.4 | falling | 293.8 | 488.5 | 259.0 | 69.8 | 0.721 | 11.2 | -11.2 | full after warm | 22, 10, 14 | 104107 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 18.6 | rising | 404.8 | 399.1 | 369.5 | 342.3 | 0.304 | 32.2 | 515.4 | full | 21, 16, 14 | 139936 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 18.6 | falling | 414.2 | 365.6 | 352.8 | 361.2 | 0.736 | 32.2 | 515.4 | full after warm | 22, 6, 13 | 104449 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 96.6 | rising | 404.0 | 222.7 | 199.8 | 473.4 | 0.523 | 32.2 | 676.5 | full | 21, 17, 15 | 146390 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 96.6 | falling | 414.4 | 342.0 | 327.5 | 382.8 | 0.163 | 32.2 | 547.6 | warm | 19, 6, 14 | 100949 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 516.4 | rising | 404.9 | 993.6 | 309.6 | 282.1 | 0.319 | 32.2 | 451.0 | full | 22, 12, 14 | 168970 |
| cfg_lat_1 | typ_1p20V_25C | 516.4 | 516.4 | falling | 415.6 | 476.5 | 355.6 | 346.1 | 0.231 | 32.2 | 483.2 | full after warm | 23, 9, 13 | 133976 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 18.6 | rising | 705.7 | 88.1 | 82.7 | 275.1 | 0.133 | 11.0 | 691.5 | full | 19, 5, 44 | 136478 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 18.6 | falling | 597.2 | 74.8 | 68.6 | 243.2 | 0.274 | 11.0 | 592.7 | warm | 17, 5, 38 | 116473 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 96.6 | rising | 712.1 | 64.1 | 59.2 | 305.6 | 0.023 | 11.0 | 724.5 | full | 19, 4, 45 | 141184 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 96.6 | falling | 596.4 | 37.5 | 32.3 | 280.2 | 0.156 | 11.0 | 625.7 | warm | 17, 5, 38 | 119547 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 516.4 | rising | 797.1 | -13.0 | -19.0 | 467.5 | 0.058 | 11.0 | 889.1 | full | 21, 5, 45 | 200156 |
| cfg_dffms_1 | slow_1p08V_125C | 18.6 | 516.4 | falling | 616.9 | -113.1 | -117.8 | 450.4 | 0.307 | 11.0 | 801.3 | full after warm | 22, 4, 38 | 177438 |
| cfg_dffms_1 | slow_1p08V_125C | 96.6 | 18.6 | rising | 740.7 | 123.2 | 117.6 | 255.2 | 0.206 | 14.9 | 624.8 | full | 19, 4, 31 | 115071 |
| cfg_dffms_1 | slow_1p08V_125C | 96.6 | 18.6 | falling | 631.4 | 109.0 | 103.1 | 213.9 | 0.312 | 14.9 | 535.6 | warm | 17, 5, 28 | 103579 |
| cfg_dffms_1 | slow_1p08V_125C | 96.6 | 96.6 | rising | 746.9 | 98.8 | 93.7 | 285.4 | 0.198 | 14.9 | 669.4 | full | 20, 4, 32 | 123397 |
| cfg_dffms_1 | slow_1p08V_125C | 96.6 | 96.6 | falling | 630.7 | 71.8 | 66.9 | 249.2 | 0.125 | 14.9 | 565.3 | warm | 17, 4, 28 | 102316 |
| cfg_dffms_1 | slow_1p08V_125C | 96.6 | 516.4 | rising | 831.7 | 21.7 | 15.6 | 446.8 | 0.228 | 14.9 | 833.1 | full | 22, 5, 32 | 167047 |
| cfg_dffms_1 | slow_1p08V_125C | 96.6 | 516.4 | falling | 650.5 | -79.8 | -84.4 | 421.2 | 0.341 | 14.9 | 729.0 | full after warm | 23, 5, 27 | 152677 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 18.6 | rising | 896.0 | 275.7 | 269.3 | 424.8 | 0.397 | 35.9 | 609.7 | full | 21, 5, 14 | 115918 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 18.6 | falling | 776.8 | 257.5 | 252.0 | 463.2 | 0.207 | 35.9 | 609.7 | warm | 17, 6, 13 | 103746 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 96.6 | rising | 899.5 | 245.9 | 240.1 | 453.9 | 0.652 | 35.9 | 645.6 | full | 21, 4, 14 | 115798 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 96.6 | falling | 776.3 | 219.9 | 214.6 | 498.2 | 0.237 | 35.9 | 645.6 | warm | 17, 5, 13 | 101878 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 516.4 | rising | 977.4 | 162.1 | 155.5 | 542.5 | 0.913 | 35.9 | 717.3 | full | 22, 4, 13 | 125905 |
| cfg_dffms_1 | slow_1p08V_125C | 516.4 | 516.4 | falling | 790.5 | 59.9 | 55.0 | 656.8 | 0.670 | 35.9 | 824.9 | full after warm | 23, 5, 13 | 129843 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 18.6 | rising | 371.9 | 157.5 | 132.8 | 186.9 | 0.824 | 11.0 | 318.3 | full | 19, 8, 18 | 81588 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 18.6 | falling | 407.7 | 334.3 | 318.5 | 34.3 | 0.392 | 11.0 | 175.6 | warm | 20, 6, 19 | 86353 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 96.6 | rising | 372.2 | 357.4 | 301.4 | 31.2 | 0.140 | 11.0 | 131.7 | full | 19, 8, 16 | 85722 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 96.6 | falling | 407.5 | 302.1 | 286.4 | 66.2 | 0.233 | 11.0 | 197.6 | full after warm | 20, 6, 18 | 85227 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 516.4 | rising | 372.3 | 401.8 | 232.1 | 73.4 | 0.271 | 11.0 | 175.6 | full | 21, 10, 16 | 120301 |
| cfg_lat_1 | slow_1p08V_125C | 18.6 | 516.4 | falling | 409.6 | 415.8 | 305.1 | 127.6 | 0.786 | 11.0 | 153.7 | full after warm | 22, 9, 9 | 103379 |
| cfg_lat_1 | slow_1p08V_125C | 96.6 | 18.6 | rising | 406.4 | 191.6 | 167.3 | 179.4 | 0.373 | 14.9 | 267.8 | full | 19, 8, 12 | 76415 |
| cfg_lat_1 | slow_1p08V_125C | 96.6 | 18.6 | falling | 441.3 | 368.4 | 352.1 | 86.9 | 0.093 | 14.9 | 104.1 | warm | 20, 6, 8 | 70377 |
| cfg_lat_1 | slow_1p08V_125C | 96.6 | 96.6 | rising | 406.2 | 147.4 | 126.9 | 206.9 | 0.050 | 14.9 | 297.5 | full | 20, 6, 13 | 77828 |
| cfg_lat_1 | slow_1p08V_125C | 96.6 | 96.6 | falling | 441.1 | 336.1 | 320.0 | 114.8 | 0.146 | 14.9 | 148.8 | warm | 20, 6, 9 | 73358 |
| cfg_lat_1 | slow_1p08V_125C | 96.6 | 516.4 | rising | 406.7 | 432.7 | 269.6 | 27.9 | 0.188 | 14.9 | 89.3 | full | 22, 9, 11 | 111587 |
| cfg_lat_1 | slow_1p08V_125C | 96.6 | 516.4 | falling | 443.1 | 462.8 | 337.9 | 94.8 | 0.952 | 14.9 | 74.4 | full after warm | 23, 10, 8 | 110451 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 18.6 | rising | 569.7 | 366.8 | 333.3 | 443.3 | 0.749 | 35.9 | 538.0 | full | 21, 7, 11 | 111655 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 18.6 | falling | 591.8 | 518.8 | 502.5 | 346.9 | 0.317 | 35.9 | 358.6 | warm | 19, 6, 9 | 100975 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 96.6 | rising | 569.9 | 341.9 | 296.9 | 492.3 | 0.328 | 35.9 | 573.8 | full | 21, 18, 11 | 159827 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 96.6 | falling | 591.6 | 487.5 | 470.9 | 375.7 | 0.479 | 35.9 | 394.5 | warm | 19, 7, 9 | 104307 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 516.4 | rising | 570.1 | 1047.3 | 193.9 | 601.3 | 0.254 | 35.9 | 681.4 | full | 22, 12, 11 | 176184 |
| cfg_lat_1 | slow_1p08V_125C | 516.4 | 516.4 | falling | 593.6 | 595.2 | 474.2 | 361.4 | 0.614 | 35.9 | 394.5 | full after warm | 23, 20, 9 | 202682 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 18.6 | rising | 289.5 | 32.6 | 29.6 | 48.5 | 0.045 | 5.1 | 277.5 | full | 17, 4, 50 | 75380 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 18.6 | falling | 245.6 | 25.4 | 22.2 | 52.7 | 0.058 | 5.1 | 241.6 | warm | 15, 4, 42 | 61371 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 96.6 | rising | 302.5 | 17.0 | 13.8 | 78.4 | 0.055 | 5.1 | 308.4 | full | 19, 4, 50 | 85260 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 96.6 | falling | 249.2 | -3.2 | -5.9 | 83.8 | 0.111 | 5.1 | 272.4 | warm | 15, 4, 42 | 68441 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 516.4 | rising | 347.8 | -24.7 | -28.7 | 186.6 | 0.047 | 5.1 | 400.9 | full | 21, 4, 47 | 144046 |
| cfg_dffms_1 | fast_1p32V_m40C | 18.6 | 516.4 | falling | 262.3 | -81.0 | -83.4 | 167.4 | 0.040 | 5.1 | 359.8 | full after warm | 22, 3, 43 | 134867 |
| cfg_dffms_1 | fast_1p32V_m40C | 96.6 | 18.6 | rising | 317.9 | 60.5 | 57.5 | 78.2 | 0.296 | 9.0 | 217.0 | full | 18, 3, 22 | 51773 |
| cfg_dffms_1 | fast_1p32V_m40C | 96.6 | 18.6 | falling | 272.8 | 53.3 | 50.1 | 91.5 | 0.752 | 9.0 | 180.8 | warm | 15, 4, 16 | 39955 |
| cfg_dffms_1 | fast_1p32V_m40C | 96.6 | 96.6 | rising | 329.8 | 43.6 | 40.4 | 95.5 | 0.294 | 9.0 | 244.1 | full | 19, 4, 23 | 57351 |
| cfg_dffms_1 | fast_1p32V_m40C | 96.6 | 96.6 | falling | 275.7 | 23.6 | 20.5 | 120.6 | 0.605 | 9.0 | 207.9 | warm | 15, 5, 16 | 41918 |
| cfg_dffms_1 | fast_1p32V_m40C | 96.6 | 516.4 | rising | 374.0 | 0.9 | -3.3 | 158.8 | 0.114 | 9.0 | 334.5 | full | 21, 4, 26 | 103049 |
| cfg_dffms_1 | fast_1p32V_m40C | 96.6 | 516.4 | falling | 287.3 | -56.1 | -58.8 | 202.8 | 0.491 | 9.0 | 298.3 | full after warm | 22, 4, 17 | 86526 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 18.6 | rising | 396.1 | 133.8 | 129.5 | 426.5 | 0.972 | 30.0 | 750.7 | full | 20, 5, 18 | 97851 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 18.6 | falling | 344.0 | 125.2 | 122.5 | 439.6 | 0.702 | 30.0 | 750.7 | warm | 15, 3, 18 | 83248 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 96.6 | rising | 404.8 | 113.3 | 109.1 | 448.5 | 0.185 | 30.0 | 750.7 | full | 21, 4, 18 | 99159 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 96.6 | falling | 346.4 | 95.5 | 92.4 | 470.6 | 0.651 | 30.0 | 780.7 | warm | 15, 4, 18 | 85694 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 516.4 | rising | 445.4 | 67.4 | 63.3 | 501.1 | 0.533 | 30.0 | 810.7 | full | 22, 5, 18 | 112176 |
| cfg_dffms_1 | fast_1p32V_m40C | 516.4 | 516.4 | falling | 356.3 | 12.9 | 9.6 | 551.8 | 0.926 | 30.0 | 870.8 | full after warm | 23, 4, 18 | 111883 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 18.6 | rising | 164.3 | 61.7 | 47.8 | 76.8 | 0.018 | 5.1 | 133.6 | full | 17, 6, 17 | 39392 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 18.6 | falling | 173.7 | 139.1 | 127.9 | 19.6 | 0.302 | 5.1 | 72.0 | warm | 17, 5, 16 | 38325 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 96.6 | rising | 164.0 | 38.6 | 23.1 | 108.3 | 0.334 | 5.1 | 164.5 | full | 19, 6, 16 | 44070 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 96.6 | falling | 173.8 | 122.6 | 110.4 | 36.3 | 0.726 | 5.1 | 87.4 | warm | 17, 6, 15 | 40081 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 516.4 | rising | 164.8 | 267.7 | 93.9 | 19.6 | 0.376 | 5.1 | 66.8 | full | 21, 11, 15 | 90966 |
| cfg_lat_1 | fast_1p32V_m40C | 18.6 | 516.4 | falling | 174.7 | 448.7 | 194.1 | 65.5 | 0.523 | 5.1 | 30.8 | full after warm | 22, 10, 12 | 87163 |
| cfg_lat_1 | fast_1p32V_m40C | 96.6 | 18.6 | rising | 192.6 | 89.9 | 76.3 | 85.9 | 0.427 | 9.0 | 81.4 | full | 18, 6, 7 | 34734 |
| cfg_lat_1 | fast_1p32V_m40C | 96.6 | 18.6 | falling | 200.9 | 166.4 | 155.0 | 37.6 | 0.683 | 9.0 | 0.0 | warm | 17, 6, 11 | 39484 |
| cfg_lat_1 | fast_1p32V_m40C | 96.6 | 96.6 | rising | 192.4 | 67.2 | 52.0 | 118.1 | 0.476 | 9.0 | 108.5 | full | 19, 6, 8 | 39171 |
| cfg_lat_1 | fast_1p32V_m40C | 96.6 | 96.6 | falling | 201.0 | 151.1 | 137.8 | 59.3 | 0.337 | 9.0 | 27.1 | warm | 17, 6, 10 | 39437 |
| cfg_lat_1 | fast_1p32V_m40C | 96.6 | 516.4 | rising | 193.1 | 313.9 | 122.3 | 29.7 | 0.451 | 9.0 | 0.0 | full | 21, 11, 10 | 83693 |
| cfg_lat_1 | fast_1p32V_m40C | 96.6 | 516.4 | falling | 201.9 | 473.2 | 213.5 | 39.8 | 0.845 | 9.0 | -36.2 | full after warm | 22, 10, 15 | 95603 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 18.6 | rising | 291.2 | 353.2 | 260.1 | 354.2 | 0.324 | 30.0 | 600.6 | full | 20, 10, 16 | 117014 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 18.6 | falling | 289.5 | 250.5 | 243.6 | 378.2 | 0.565 | 30.0 | 630.6 | full after warm | 21, 15, 16 | 125074 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 96.6 | rising | 289.0 | 149.7 | 138.9 | 468.7 | 0.459 | 30.0 | 720.7 | full | 21, 6, 16 | 98033 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 96.6 | falling | 289.8 | 233.7 | 226.0 | 404.4 | 0.526 | 30.0 | 660.6 | warm | 17, 5, 16 | 88194 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 516.4 | rising | 291.2 | 474.5 | 236.3 | 364.1 | 0.531 | 30.0 | 600.6 | full | 22, 10, 15 | 127929 |
| cfg_lat_1 | fast_1p32V_m40C | 516.4 | 516.4 | falling | 290.4 | 432.6 | 272.4 | 342.0 | 0.405 | 30.0 | 570.5 | full after warm | 23, 10, 15 | 130214 |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 18.6 | 18.6 | rising | 445.5 | 148.9 | 142.4 | 111.3 | 0.128 | 7.3 | 322.4 | full | 18, 5, 34 | 85256 |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 18.6 | 18.6 | falling | 413.1 | 151.6 | 147.3 | 78.3 | 0.295 | 7.3 | 300.4 | warm | 16, 4, 36 | 81427 |

## Run time

CPU time of each job and of the ngspice runs it closed, read from /proc, summed by corner and kind. The FO4, side-state and bench-output runs are counted once, in the total.

| corner | search probes | search iterations | iterations per probe | searches (s) | tables and inputs (s) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 1815 | 3659824 | 2016 | 515 | 90 |
| slow_1p08V_125C | 1693 | 4286667 | 2531 | 503 | 105 |
| fast_1p32V_m40C | 1651 | 2898525 | 1755 | 340 | 85 |

In all 27.5 core-minutes.

## Setup and hold tables against the committed Liberty

Each entry is the committed value, the built one and the difference, in ps, where the committed file has the same index point, and the built value alone where it has not.

| cell | corner | check | D | data slew (ns) | clock slew 0.0186 ns | clock slew 0.0966 ns | clock slew 0.51636 ns |
|---|---|---|---|---|---|---|---|
| cfg_dffms_1 | typ_1p20V_25C | setup | rising | 0.0186 | 46.8 / 47.1 / +0.2 | - / 27.2 | -31.9 / -31.0 / +0.8 |
| cfg_dffms_1 | typ_1p20V_25C | setup | rising | 0.0966 | - / 79.7 | - / 59.3 | - / 0.4 |
| cfg_dffms_1 | typ_1p20V_25C | setup | rising | 0.51636 | 189.6 / 188.8 / -0.8 | - / 163.1 | 99.2 / 99.0 / -0.3 |
| cfg_dffms_1 | typ_1p20V_25C | setup | falling | 0.0186 | 40.8 / 40.4 / -0.3 | - / 8.4 | -105.2 / -104.7 / +0.5 |
| cfg_dffms_1 | typ_1p20V_25C | setup | falling | 0.0966 | - / 73.1 | - / 40.3 | - / -74.5 |
| cfg_dffms_1 | typ_1p20V_25C | setup | falling | 0.51636 | 183.7 / 183.1 / -0.6 | - / 148.2 | 28.3 / 28.0 / -0.3 |
| cfg_dffms_1 | typ_1p20V_25C | hold | rising | 0.0186 | 132.8 / 132.8 / -0.0 | - / 166.7 | 299.0 / 297.6 / -1.4 |
| cfg_dffms_1 | typ_1p20V_25C | hold | rising | 0.0966 | - / 116.1 | - / 150.5 | - / 275.1 |
| cfg_dffms_1 | typ_1p20V_25C | hold | rising | 0.51636 | 444.0 / 445.7 / +1.8 | - / 479.9 | 598.5 / 599.2 / +0.8 |
| cfg_dffms_1 | typ_1p20V_25C | hold | falling | 0.0186 | 136.5 / 134.2 / -2.3 | - / 164.8 | 299.9 / 297.6 / -2.3 |
| cfg_dffms_1 | typ_1p20V_25C | hold | falling | 0.0966 | - / 121.7 | - / 111.6 | - / 288.7 |
| cfg_dffms_1 | typ_1p20V_25C | hold | falling | 0.51636 | 424.6 / 425.8 / +1.3 | - / 451.3 | 515.9 / 516.4 / +0.5 |
| cfg_lat_1 | typ_1p20V_25C | setup | rising | 0.0186 | 75.2 / 74.5 / -0.7 | - / 39.8 | 120.7 / 127.3 / +6.6 |
| cfg_lat_1 | typ_1p20V_25C | setup | rising | 0.0966 | - / 237.7 | - / 72.7 | - / 162.9 |
| cfg_lat_1 | typ_1p20V_25C | setup | rising | 0.51636 | 368.2 / 369.5 / +1.3 | - / 199.8 | 310.3 / 309.6 / -0.7 |
| cfg_lat_1 | typ_1p20V_25C | setup | falling | 0.0186 | 198.8 / 198.7 / -0.1 | - / 173.3 | 230.2 / 232.0 / +1.8 |
| cfg_lat_1 | typ_1p20V_25C | setup | falling | 0.0966 | - / 229.7 | - / 204.4 | - / 259.0 |
| cfg_lat_1 | typ_1p20V_25C | setup | falling | 0.51636 | 353.2 / 352.8 / -0.4 | - / 327.5 | 356.0 / 355.6 / -0.4 |
| cfg_lat_1 | typ_1p20V_25C | hold | rising | 0.0186 | 24.7 / 23.4 / -1.4 | - / 52.2 | 99.8 / 99.4 / -0.5 |
| cfg_lat_1 | typ_1p20V_25C | hold | rising | 0.0966 | - / 41.0 | - / 62.1 | - / 69.8 |
| cfg_lat_1 | typ_1p20V_25C | hold | rising | 0.51636 | 362.4 / 361.2 / -1.3 | - / 382.8 | 349.1 / 346.1 / -3.0 |
| cfg_lat_1 | typ_1p20V_25C | hold | falling | 0.0186 | 130.0 / 130.0 / +0.0 | - / 164.4 | 33.4 / 32.5 / -0.9 |
| cfg_lat_1 | typ_1p20V_25C | hold | falling | 0.0966 | - / 10.5 | - / 145.6 | - / 54.0 |
| cfg_lat_1 | typ_1p20V_25C | hold | falling | 0.51636 | 327.2 / 342.3 / +15.1 | - / 473.4 | 282.4 / 282.1 / -0.3 |
| cfg_dffms_1 | slow_1p08V_125C | setup | rising | 0.0186 | 82.7 / 82.7 / +0.0 | - / 59.2 | -19.8 / -19.0 / +0.8 |
| cfg_dffms_1 | slow_1p08V_125C | setup | rising | 0.0966 | - / 117.6 | - / 93.7 | - / 15.6 |
| cfg_dffms_1 | slow_1p08V_125C | setup | rising | 0.51636 | 270.1 / 269.3 / -0.8 | - / 240.1 | 155.9 / 155.5 / -0.5 |
| cfg_dffms_1 | slow_1p08V_125C | setup | falling | 0.0186 | 68.9 / 68.6 / -0.3 | - / 32.3 | -118.6 / -117.8 / +0.8 |
| cfg_dffms_1 | slow_1p08V_125C | setup | falling | 0.0966 | - / 103.1 | - / 66.9 | - / -84.4 |
| cfg_dffms_1 | slow_1p08V_125C | setup | falling | 0.51636 | 253.1 / 252.0 / -1.1 | - / 214.6 | 55.1 / 55.0 / -0.1 |
| cfg_dffms_1 | slow_1p08V_125C | hold | rising | 0.0186 | 242.9 / 243.2 / +0.3 | - / 280.2 | 450.4 / 450.4 / +0.0 |
| cfg_dffms_1 | slow_1p08V_125C | hold | rising | 0.0966 | - / 213.9 | - / 249.2 | - / 421.2 |
| cfg_dffms_1 | slow_1p08V_125C | hold | rising | 0.51636 | 461.5 / 463.2 / +1.7 | - / 498.2 | 656.5 / 656.8 / +0.3 |
| cfg_dffms_1 | slow_1p08V_125C | hold | falling | 0.0186 | 274.8 / 275.1 / +0.3 | - / 305.6 | 468.6 / 467.5 / -1.0 |
| cfg_dffms_1 | slow_1p08V_125C | hold | falling | 0.0966 | - / 255.2 | - / 285.4 | - / 446.8 |
| cfg_dffms_1 | slow_1p08V_125C | hold | falling | 0.51636 | 423.9 / 424.8 / +0.8 | - / 453.9 | 542.5 / 542.5 / +0.0 |
| cfg_lat_1 | slow_1p08V_125C | setup | rising | 0.0186 | 132.9 / 132.8 / -0.1 | - / 301.4 | 233.8 / 232.1 / -1.7 |
| cfg_lat_1 | slow_1p08V_125C | setup | rising | 0.0966 | - / 167.3 | - / 126.9 | - / 269.6 |
| cfg_lat_1 | slow_1p08V_125C | setup | rising | 0.51636 | 335.4 / 333.3 / -2.2 | - / 296.9 | 193.9 / 193.9 / -0.0 |
| cfg_lat_1 | slow_1p08V_125C | setup | falling | 0.0186 | 318.6 / 318.5 / -0.1 | - / 286.4 | 306.8 / 305.1 / -1.6 |
| cfg_lat_1 | slow_1p08V_125C | setup | falling | 0.0966 | - / 352.1 | - / 320.0 | - / 337.9 |
| cfg_lat_1 | slow_1p08V_125C | setup | falling | 0.51636 | 503.4 / 502.5 / -0.9 | - / 470.9 | 455.7 / 474.2 / +18.5 |
| cfg_lat_1 | slow_1p08V_125C | hold | rising | 0.0186 | 32.9 / 34.3 / +1.4 | - / 66.2 | 128.6 / 127.6 / -1.0 |
| cfg_lat_1 | slow_1p08V_125C | hold | rising | 0.0966 | - / 86.9 | - / 114.8 | - / 94.8 |
| cfg_lat_1 | slow_1p08V_125C | hold | rising | 0.51636 | 346.3 / 346.9 / +0.6 | - / 375.7 | 357.0 / 361.4 / +4.5 |
| cfg_lat_1 | slow_1p08V_125C | hold | falling | 0.0186 | 186.9 / 186.9 / +0.0 | - / 31.2 | 58.0 / 73.4 / +15.4 |
| cfg_lat_1 | slow_1p08V_125C | hold | falling | 0.0966 | - / 179.4 | - / 206.9 | - / 27.9 |
| cfg_lat_1 | slow_1p08V_125C | hold | falling | 0.51636 | 444.4 / 443.3 / -1.1 | - / 492.3 | 601.0 / 601.3 / +0.3 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | rising | 0.0186 | 29.3 / 29.6 / +0.4 | - / 13.8 | -29.7 / -28.7 / +1.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | rising | 0.0966 | - / 57.5 | - / 40.4 | - / -3.3 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | rising | 0.51636 | 129.8 / 129.5 / -0.3 | - / 109.1 | 63.3 / 63.3 / +0.0 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | falling | 0.0186 | 22.1 / 22.2 / +0.1 | - / -5.9 | -83.6 / -83.4 / +0.2 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | falling | 0.0966 | - / 50.1 | - / 20.5 | - / -58.8 |
| cfg_dffms_1 | fast_1p32V_m40C | setup | falling | 0.51636 | 122.3 / 122.5 / +0.2 | - / 92.4 | 9.8 / 9.6 / -0.2 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | rising | 0.0186 | 51.4 / 52.7 / +1.3 | - / 83.8 | 201.1 / 167.4 / -33.7 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | rising | 0.0966 | - / 91.5 | - / 120.6 | - / 202.8 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | rising | 0.51636 | 437.3 / 439.6 / +2.3 | - / 470.6 | 551.3 / 551.8 / +0.5 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | falling | 0.0186 | 50.1 / 48.5 / -1.6 | - / 78.4 | 178.0 / 186.6 / +8.7 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | falling | 0.0966 | - / 78.2 | - / 95.5 | - / 158.8 |
| cfg_dffms_1 | fast_1p32V_m40C | hold | falling | 0.51636 | 426.5 / 426.5 / -0.0 | - / 448.5 | 500.1 / 501.1 / +0.9 |
| cfg_lat_1 | fast_1p32V_m40C | setup | rising | 0.0186 | 48.5 / 47.8 / -0.7 | - / 23.1 | 95.1 / 93.9 / -1.2 |
| cfg_lat_1 | fast_1p32V_m40C | setup | rising | 0.0966 | - / 76.3 | - / 52.0 | - / 122.3 |
| cfg_lat_1 | fast_1p32V_m40C | setup | rising | 0.51636 | 258.5 / 260.1 / +1.6 | - / 138.9 | 236.7 / 236.3 / -0.4 |
| cfg_lat_1 | fast_1p32V_m40C | setup | falling | 0.0186 | 127.7 / 127.9 / +0.1 | - / 110.4 | 194.8 / 194.1 / -0.7 |
| cfg_lat_1 | fast_1p32V_m40C | setup | falling | 0.0966 | - / 155.0 | - / 137.8 | - / 213.5 |
| cfg_lat_1 | fast_1p32V_m40C | setup | falling | 0.51636 | 240.5 / 243.6 / +3.1 | - / 226.0 | 272.8 / 272.4 / -0.4 |
| cfg_lat_1 | fast_1p32V_m40C | hold | rising | 0.0186 | 18.3 / 19.6 / +1.3 | - / 36.3 | 65.5 / 65.5 / -0.0 |
| cfg_lat_1 | fast_1p32V_m40C | hold | rising | 0.0966 | - / 37.6 | - / 59.3 | - / 39.8 |
| cfg_lat_1 | fast_1p32V_m40C | hold | rising | 0.51636 | 387.5 / 378.2 / -9.4 | - / 404.4 | 322.3 / 342.0 / +19.7 |
| cfg_lat_1 | fast_1p32V_m40C | hold | falling | 0.0186 | 76.8 / 76.8 / -0.0 | - / 108.3 | -15.4 / 19.6 / +35.0 |
| cfg_lat_1 | fast_1p32V_m40C | hold | falling | 0.0966 | - / 85.9 | - / 118.1 | - / 29.7 |
| cfg_lat_1 | fast_1p32V_m40C | hold | falling | 0.51636 | 353.8 / 354.2 / +0.5 | - / 468.7 | 356.6 / 364.1 / +7.5 |

The largest change of a setup entry is +18.5 ps, at cfg_lat_1 slow_1p08V_125C fall, data slew 0.51636 ns, clock slew 0.51636 ns.

The largest change of a hold entry is +35.0 ps, at cfg_lat_1 fast_1p32V_m40C fall, data slew 0.0186 ns, clock slew 0.51636 ns.
