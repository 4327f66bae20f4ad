dasizer::cell keeper {
    pins {A input B input Y output}

    devices {
        MN1 sg13_lv_nmos Y  A VSS VSS wn 1
        MN2 sg13_lv_nmos Y  B n   VSS wn 1
        MN3 sg13_lv_nmos n  A VSS VSS wn 1
        MP1 sg13_lv_pmos Y  A VDD VDD wp 1
        MP2 sg13_lv_pmos Y  B p   VDD wp 1
        MP3 sg13_lv_pmos p  A VDD VDD wp 1
    }

    columns {
        {VDD VSS}
        {MP1 MN1}
        {Y   Y}
        {MP2 MN2}
        {p   n}
        {MP3 MN3}
        {VDD VSS}
    }
}
