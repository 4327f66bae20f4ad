dasizer::cell inset_odd {
    pins {A input Y output}

    devices {
        MN sg13_lv_nmos Y A VSS VSS wn nf
        MP sg13_lv_pmos Y A VDD VDD wp nf
    }

    columns {
        {VDD VSS}
        {MP  MN}
        {Y   Y   gap 0.375}
    }
}
