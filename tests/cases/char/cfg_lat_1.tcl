# Latch case of the Liberty writer. The values are of a plausible size and
# were not measured.

set index {
    slew {0.02 0.1 0.3 1.0 2.5}
    load {0.001 0.02 0.06 0.18 0.3}
    constraint {0.02 0.5 2.5}
}

# TABLES
set data_q_rise {
    {0.0928 0.1001 0.1154 0.1615 0.2076}
    {0.1024 0.1100 0.1260 0.1740 0.2220}
    {0.1264 0.1348 0.1524 0.2052 0.2580}
    {0.2106 0.2216 0.2448 0.3144 0.3840}
    {0.3909 0.4076 0.4428 0.5484 0.6540}
}
set data_q_fall {
    {0.0873 0.0931 0.1052 0.1417 0.1782}
    {0.0953 0.1014 0.1142 0.1526 0.1910}
    {0.1154 0.1222 0.1366 0.1798 0.2230}
    {0.1855 0.1950 0.2150 0.2750 0.3350}
    {0.3358 0.3510 0.3830 0.4790 0.5750}
}
set gate_q_rise {
    {0.1122 0.1195 0.1349 0.1811 0.2273}
    {0.1194 0.1271 0.1433 0.1919 0.2405}
    {0.1375 0.1461 0.1643 0.2189 0.2735}
    {0.2006 0.2126 0.2378 0.3134 0.3890}
    {0.3360 0.3551 0.3953 0.5159 0.6365}
}
set gate_q_fall {
    {0.1219 0.1277 0.1398 0.1763 0.2128}
    {0.1283 0.1344 0.1472 0.1856 0.2240}
    {0.1444 0.1512 0.1656 0.2088 0.2520}
    {0.2005 0.2100 0.2300 0.2900 0.3500}
    {0.3208 0.3360 0.3680 0.4640 0.5600}
}
set q_rise_transition {
    {0.0320 0.0482 0.0822 0.1842 0.2862}
    {0.0368 0.0530 0.0870 0.1890 0.2910}
    {0.0488 0.0650 0.0990 0.2010 0.3030}
    {0.0909 0.1070 0.1410 0.2430 0.3450}
    {0.1808 0.1970 0.2310 0.3330 0.4350}
}
set q_fall_transition {
    {0.0264 0.0378 0.0618 0.1338 0.2058}
    {0.0296 0.0410 0.0650 0.1370 0.2090}
    {0.0376 0.0490 0.0730 0.1450 0.2170}
    {0.0656 0.0770 0.1010 0.1730 0.2450}
    {0.1256 0.1370 0.1610 0.2330 0.3050}
}
set data_rise_power {
    {0.00311 0.00312 0.00314 0.00318 0.00323}
    {0.00316 0.00317 0.00318 0.00323 0.00328}
    {0.00328 0.00329 0.00330 0.00335 0.00340}
    {0.00370 0.00371 0.00372 0.00377 0.00382}
    {0.00460 0.00461 0.00462 0.00467 0.00472}
}
set data_fall_power {
    {0.00281 0.00282 0.00283 0.00286 0.00290}
    {0.00285 0.00286 0.00287 0.00290 0.00294}
    {0.00295 0.00296 0.00297 0.00300 0.00304}
    {0.00330 0.00331 0.00332 0.00335 0.00339}
    {0.00405 0.00406 0.00407 0.00410 0.00414}
}
set gate_rise_power {
    {0.00361 0.00362 0.00364 0.00369 0.00373}
    {0.00367 0.00368 0.00369 0.00374 0.00379}
    {0.00381 0.00382 0.00383 0.00388 0.00393}
    {0.00430 0.00431 0.00432 0.00437 0.00442}
    {0.00535 0.00536 0.00537 0.00542 0.00547}
}
set gate_fall_power {
    {0.00331 0.00332 0.00333 0.00337 0.00340}
    {0.00336 0.00337 0.00338 0.00341 0.00345}
    {0.00348 0.00349 0.00350 0.00353 0.00357}
    {0.00390 0.00391 0.00392 0.00395 0.00399}
    {0.00480 0.00481 0.00482 0.00485 0.00489}
}
set setup_rise {
    {0.0510 0.0270 -0.0730}
    {0.0990 0.0750 -0.0250}
    {0.2990 0.2750 0.1750}
}
set setup_fall {
    {0.0664 0.0472 -0.0328}
    {0.1192 0.1000 0.0200}
    {0.3392 0.3200 0.2400}
}
set hold_rise {
    {-0.0248 -0.0008 0.0992}
    {-0.0440 -0.0200 0.0800}
    {-0.1240 -0.1000 0.0000}
}
set hold_fall {
    {-0.0148 0.0140 0.1340}
    {-0.0388 -0.0100 0.1100}
    {-0.1388 -0.1100 0.0100}
}

# CELL
list cell cfg_lat_1 area 25.4016 index $index \
    pins {
        Q {direction output function IQ}
        D {direction input rise_capacitance 0.00231 fall_capacitance 0.00225}
        GATE {direction input clock 1 rise_capacitance 0.00258 fall_capacitance 0.00169
            rise_capacitance_range {0.00233 0.00281} fall_capacitance_range {0.00169 0.00272}}
    } \
    sequential {latch {IQ IQN} data_in D enable GATE} \
    leakage {
        {state {D 0 GATE 0 Q 0} value 150}
        {state {D 1 GATE 1 Q 1} value 170}
    } \
    timing [list \
        [list pin Q related D type combinational sense positive_unate \
            cell_rise $data_q_rise rise_transition $q_rise_transition \
            cell_fall $data_q_fall fall_transition $q_fall_transition] \
        [list pin Q related GATE type rising_edge sense non_unate \
            cell_rise $gate_q_rise rise_transition $q_rise_transition \
            cell_fall $gate_q_fall fall_transition $q_fall_transition] \
        [list pin D related GATE type setup_falling rise_constraint $setup_rise fall_constraint $setup_fall] \
        [list pin D related GATE type hold_falling rise_constraint $hold_rise fall_constraint $hold_fall]] \
    power [list \
        [list pin Q related D rise_power $data_rise_power fall_power $data_fall_power] \
        [list pin Q related GATE rise_power $gate_rise_power fall_power $gate_fall_power] \
        {pin GATE when {D 0 Q 0} rise_power {0.001706 0.00173 0.00179 0.002 0.00245} fall_power {0.001506 0.00153 0.00159 0.0018 0.00225}} \
        {pin D when {GATE 0} rise_power {0.000604 0.00062 0.00066 0.0008 0.0011} fall_power {0.000504 0.00052 0.00056 0.0007 0.001}}]
