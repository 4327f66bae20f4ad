dasizer::cell tall_n {
    pins {A input Y output}

    devices {
        MN sg13_lv_nmos Y A VSS VSS wn 1
        MP sg13_lv_pmos Y A VDD VDD wp 1
    }

    columns {
        {VDD VSS}
        {MP  MN}
        {Y   Y}
    }
}
