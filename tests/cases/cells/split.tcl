dasizer::cell split {
    pins {A input B input Y output Z output}
    budget 5

    devices {
        MN0 sg13_lv_nmos Y A VSS VSS wn 1
        MP0 sg13_lv_pmos Y A VDD VDD wp 1
        MN1 sg13_lv_nmos Z B VSS VSS wn 1
        MP1 sg13_lv_pmos Z B VDD VDD wp 1
    }

    columns {
        {VDD VSS}
        {MP0 MN0}
        {Y   Y}
        {|   |}
        {VDD VSS}
        {MP1 MN1}
        {Z   Z}
    }
}
