# Multiplexer case of the Liberty writer. The values are of a plausible size
# and were not measured. Each select pin has a positive and a negative group,
# whose delays cross over at slew 0.1 ns and load 0.02 pF.

set index {
    slew {0.02 0.1 0.3 1.0 2.5}
    load {0.001 0.02 0.06 0.18 0.3}
    constraint {0.02 0.5 2.5}
}

# TABLES
set data_rise {
    {0.1224 0.1305 0.1474 0.1983 0.2492}
    {0.1304 0.1388 0.1564 0.2092 0.2620}
    {0.1505 0.1596 0.1788 0.2364 0.2940}
    {0.2206 0.2324 0.2572 0.3316 0.4060}
    {0.3709 0.3884 0.4252 0.5356 0.6460}
}
set data_fall {
    {0.1321 0.1385 0.1518 0.1919 0.2320}
    {0.1394 0.1460 0.1600 0.2020 0.2440}
    {0.1574 0.1648 0.1804 0.2272 0.2740}
    {0.2205 0.2306 0.2518 0.3154 0.3790}
    {0.3558 0.3716 0.4048 0.5044 0.6040}
}
set select_positive_rise {
    {0.1944 0.2020 0.2180 0.2660 0.3140}
    {0.2024 0.2100 0.2260 0.2740 0.3220}
    {0.2224 0.2300 0.2460 0.2940 0.3420}
    {0.2924 0.3000 0.3160 0.3640 0.4120}
    {0.4424 0.4500 0.4660 0.5140 0.5620}
}
set select_positive_fall {
    {0.1644 0.1720 0.1880 0.2360 0.2840}
    {0.1724 0.1800 0.1960 0.2440 0.2920}
    {0.1924 0.2000 0.2160 0.2640 0.3120}
    {0.2624 0.2700 0.2860 0.3340 0.3820}
    {0.4124 0.4200 0.4360 0.4840 0.5320}
}
set select_negative_rise {
    {0.1794 0.1870 0.2030 0.2510 0.2990}
    {0.1874 0.1950 0.2110 0.2590 0.3070}
    {0.2074 0.2150 0.2310 0.2790 0.3270}
    {0.2774 0.2850 0.3010 0.3490 0.3970}
    {0.4274 0.4350 0.4510 0.4990 0.5470}
}
set select_negative_fall {
    {0.1834 0.1910 0.2070 0.2550 0.3030}
    {0.1914 0.1990 0.2150 0.2630 0.3110}
    {0.2114 0.2190 0.2350 0.2830 0.3310}
    {0.2814 0.2890 0.3050 0.3530 0.4010}
    {0.4314 0.4390 0.4550 0.5030 0.5510}
}
set x_rise_transition {
    {0.0320 0.0482 0.0822 0.1842 0.2862}
    {0.0368 0.0530 0.0870 0.1890 0.2910}
    {0.0488 0.0650 0.0990 0.2010 0.3030}
    {0.0909 0.1070 0.1410 0.2430 0.3450}
    {0.1808 0.1970 0.2310 0.3330 0.4350}
}
set x_fall_transition {
    {0.0264 0.0378 0.0618 0.1338 0.2058}
    {0.0296 0.0410 0.0650 0.1370 0.2090}
    {0.0376 0.0490 0.0730 0.1450 0.2170}
    {0.0656 0.0770 0.1010 0.1730 0.2450}
    {0.1256 0.1370 0.1610 0.2330 0.3050}
}
set data_rise_power {
    {0.00241 0.00242 0.00243 0.00246 0.00250}
    {0.00245 0.00246 0.00247 0.00250 0.00254}
    {0.00255 0.00256 0.00257 0.00260 0.00264}
    {0.00290 0.00291 0.00292 0.00295 0.00299}
    {0.00365 0.00366 0.00367 0.00370 0.00374}
}
set data_fall_power {
    {0.00221 0.00221 0.00223 0.00226 0.00230}
    {0.00224 0.00225 0.00226 0.00229 0.00233}
    {0.00232 0.00233 0.00234 0.00237 0.00241}
    {0.00260 0.00261 0.00262 0.00265 0.00269}
    {0.00320 0.00321 0.00322 0.00325 0.00329}
}
set select_rise_power {
    {0.00411 0.00412 0.00413 0.00417 0.00420}
    {0.00417 0.00418 0.00419 0.00422 0.00426}
    {0.00431 0.00432 0.00433 0.00436 0.00440}
    {0.00480 0.00481 0.00482 0.00485 0.00489}
    {0.00585 0.00586 0.00587 0.00590 0.00594}
}
set select_fall_power {
    {0.00391 0.00392 0.00393 0.00397 0.00400}
    {0.00396 0.00397 0.00398 0.00401 0.00405}
    {0.00408 0.00409 0.00410 0.00413 0.00417}
    {0.00450 0.00451 0.00452 0.00455 0.00459}
    {0.00540 0.00541 0.00542 0.00545 0.00549}
}

# ARCS
set timing {}
set power {}
foreach pin {A0 A1 A2 A3} {
    lappend timing [list pin X related $pin type combinational sense positive_unate when {} \
        cell_rise $data_rise rise_transition $x_rise_transition \
        cell_fall $data_fall fall_transition $x_fall_transition]
    lappend power [list pin X related $pin rise_power $data_rise_power fall_power $data_fall_power]
}
foreach {pin positive negative} {
    S0 {A0 0 A1 1 S1 0} {A0 1 A1 0 S1 0}
    S1 {A0 0 A2 1 S0 0} {A0 1 A2 0 S0 0}
} {
    lappend timing [list pin X related $pin type combinational sense positive_unate when $positive \
        cell_rise $select_positive_rise rise_transition $x_rise_transition \
        cell_fall $select_positive_fall fall_transition $x_fall_transition]
    lappend timing [list pin X related $pin type combinational sense negative_unate when $negative \
        cell_rise $select_negative_rise rise_transition $x_rise_transition \
        cell_fall $select_negative_fall fall_transition $x_fall_transition]
    lappend power [list pin X related $pin rise_power $select_rise_power fall_power $select_fall_power]
}

# CELL
list cell rmux4_1 area 34.4736 index $index \
    pins {
        A0 {direction input rise_capacitance 0.0021 fall_capacitance 0.0019 rise_capacitance_range {0.0015 0.0104}}
        A1 {direction input rise_capacitance 0.0021 fall_capacitance 0.0019}
        A2 {direction input rise_capacitance 0.0021 fall_capacitance 0.0019}
        A3 {direction input rise_capacitance 0.0021 fall_capacitance 0.0019}
        S0 {direction input rise_capacitance 0.0034 fall_capacitance 0.0036}
        S1 {direction input rise_capacitance 0.0031 fall_capacitance 0.0029}
        X {direction output function "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)"}
    } \
    sequential {} \
    leakage {
        {state {S1 0 S0 0 A3 0 A2 0 A1 0 A0 0} value 346.8}
        {state {S1 0 S0 1 A3 0 A2 0 A1 1 A0 0} value 490.8}
        {state {S1 1 S0 1 A3 1 A2 1 A1 1 A0 1} value 393.8}
    } \
    timing $timing power $power
