# Flip-flop case of the Liberty writer. The values are of a plausible size and
# were not measured.

set index {
    slew {0.02 0.1 0.3 1.0 2.5}
    load {0.001 0.02 0.06 0.18 0.3}
    constraint {0.02 0.5 2.5}
}

# TABLES
set clock_q_rise {
    {0.1124 0.1200 0.1360 0.1840 0.2320}
    {0.1199 0.1280 0.1450 0.1960 0.2470}
    {0.1387 0.1480 0.1675 0.2260 0.2845}
    {0.2046 0.2180 0.2462 0.3310 0.4158}
    {0.3457 0.3680 0.4150 0.5560 0.6970}
}
set clock_q_fall {
    {0.1269 0.1327 0.1448 0.1813 0.2178}
    {0.1333 0.1394 0.1522 0.1906 0.2290}
    {0.1494 0.1562 0.1706 0.2138 0.2570}
    {0.2055 0.2150 0.2350 0.2950 0.3550}
    {0.3258 0.3410 0.3730 0.4690 0.5650}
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
set clock_qn_rise {
    {0.1624 0.1701 0.1863 0.2349 0.2835}
    {0.1704 0.1785 0.1955 0.2465 0.2975}
    {0.1905 0.1995 0.2185 0.2755 0.3325}
    {0.2606 0.2730 0.2990 0.3770 0.4550}
    {0.4110 0.4305 0.4715 0.5945 0.7175}
}
set clock_qn_fall {
    {0.1521 0.1583 0.1712 0.2101 0.2490}
    {0.1593 0.1658 0.1794 0.2202 0.2610}
    {0.1774 0.1846 0.1998 0.2454 0.2910}
    {0.2405 0.2504 0.2712 0.3336 0.3960}
    {0.3758 0.3914 0.4242 0.5226 0.6210}
}
set qn_rise_transition {
    {0.0341 0.0508 0.0860 0.1916 0.2972}
    {0.0389 0.0556 0.0908 0.1964 0.3020}
    {0.0509 0.0676 0.1028 0.2084 0.3140}
    {0.0929 0.1096 0.1448 0.2504 0.3560}
    {0.1829 0.1996 0.2348 0.3404 0.4460}
}
set qn_fall_transition {
    {0.0284 0.0402 0.0650 0.1394 0.2138}
    {0.0316 0.0434 0.0682 0.1426 0.2170}
    {0.0396 0.0514 0.0762 0.1506 0.2250}
    {0.0676 0.0794 0.1042 0.1786 0.2530}
    {0.1276 0.1394 0.1642 0.2386 0.3130}
}
set q_rise_power {
    {0.00522 0.00523 0.00525 0.00531 0.00537}
    {0.00528 0.00529 0.00531 0.00537 0.00543}
    {0.00544 0.00545 0.00547 0.00553 0.00559}
    {0.00600 0.00601 0.00603 0.00609 0.00615}
    {0.00720 0.00721 0.00723 0.00729 0.00735}
}
set q_fall_power {
    {0.00491 0.00492 0.00494 0.00499 0.00503}
    {0.00497 0.00498 0.00499 0.00504 0.00509}
    {0.00511 0.00512 0.00513 0.00518 0.00523}
    {0.00560 0.00561 0.00562 0.00567 0.00572}
    {0.00665 0.00666 0.00667 0.00672 0.00677}
}
set setup_rise {
    {0.0716 0.0524 -0.0276}
    {0.1292 0.1100 0.0300}
    {0.3692 0.3500 0.2700}
}
set setup_fall {
    {0.0914 0.0770 0.0170}
    {0.1394 0.1250 0.0650}
    {0.3394 0.3250 0.2650}
}
set hold_rise {
    {-0.0298 -0.0010 0.1190}
    {-0.0538 -0.0250 0.0950}
    {-0.1538 -0.1250 -0.0050}
}
set hold_fall {
    {-0.0194 0.0142 0.1542}
    {-0.0386 -0.0050 0.1350}
    {-0.1186 -0.0850 0.0550}
}

# CELL
list cell cfg_dffms_1 area 39.9168 index $index \
    pins {
        D {direction input rise_capacitance 0.00142 fall_capacitance 0.00168
            rise_capacitance_range {0.00133 0.0016} fall_capacitance_range {0.00161 0.00181}}
        CLK {direction input clock 1 rise_capacitance 0.00297 fall_capacitance 0.00254}
        Q {direction output function IQ}
        QN {direction output function IQN max_capacitance 0.25}
    } \
    sequential {ff {IQ IQN} next_state D clocked_on CLK} \
    leakage {
        {state {CLK 0 D 0 Q 0} value 210.5}
        {state {CLK 0 D 1 Q 0} value 230.25}
        {state {CLK 1 D 0 Q 1} value 198.75}
        {state {CLK 1 D 1 Q 1} value 260.5}
    } \
    timing [list \
        [list pin Q related CLK type rising_edge sense non_unate when {} \
            cell_rise $clock_q_rise rise_transition $q_rise_transition \
            cell_fall $clock_q_fall fall_transition $q_fall_transition] \
        [list pin QN related CLK type rising_edge sense non_unate when {} \
            cell_rise $clock_qn_rise rise_transition $qn_rise_transition \
            cell_fall $clock_qn_fall fall_transition $qn_fall_transition] \
        [list pin D related CLK type setup_rising rise_constraint $setup_rise fall_constraint $setup_fall] \
        [list pin D related CLK type hold_rising rise_constraint $hold_rise fall_constraint $hold_fall]] \
    power [list \
        [list pin Q related CLK when {} rise_power $q_rise_power fall_power $q_fall_power] \
        [list pin QN related CLK when {} rise_power $q_rise_power fall_power $q_fall_power] \
        {pin CLK when {D 0 Q 0} rise_power {0.002108 0.00214 0.00222 0.0025 0.0031} fall_power {0.001908 0.00194 0.00202 0.0023 0.0029}} \
        {pin CLK when {D 1 Q 1} rise_power {0.002208 0.00224 0.00232 0.0026 0.0032} fall_power {0.002008 0.00204 0.00212 0.0024 0.003}} \
        {pin D when {CLK 0} rise_power {0.000804 0.00082 0.00086 0.001 0.0013} fall_power {0.000704 0.00072 0.00076 0.0009 0.0012}}]
