dasizer::cell stack_nets {
    pins {A input B input Y output}

    devices {
        MN1 sg13_lv_nmos Y  A n1  VSS wn 1
        MN2 sg13_lv_nmos n3 B VSS VSS wn 1
        MP1 sg13_lv_pmos n2 A VDD VDD wp 1
        MP2 sg13_lv_pmos Y  B n2  VDD wp 1
    }

    columns {
        {VDD Y}
        {MP1 MN1}
        {MP2 MN2}
        {Y   VSS}
    }
}
