dasizer::cell tall_left {
    pins {A input Y output}

    devices {
        MN0 sg13_lv_nmos Y A VSS VSS wn_left  1
        MN1 sg13_lv_nmos Y A VSS VSS wn_right 1
        MP0 sg13_lv_pmos Y A VDD VDD wp 1
        MP1 sg13_lv_pmos Y A VDD VDD wp 1
    }

    columns {
        {VDD VSS}
        {MP0 MN0}
        {Y   Y}
        {MP1 MN1}
        {VDD VSS}
    }
}
