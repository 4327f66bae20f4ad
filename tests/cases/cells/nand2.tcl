dasizer::cell nand2 {
    pins {B input A input Y output}

    devices {
        MN0 sg13_lv_nmos Y  A n1  VSS wn   1
        MN1 sg13_lv_nmos n1 B VSS VSS wn   1
        MP0 sg13_lv_pmos Y  A VDD VDD wp   nf_p
        MP1 sg13_lv_pmos Y  B VDD VDD 0.42 1
    }

    columns {
        {Y   Y}
        {MP0 -}
        {VDD MN0}
        {MP1 MN1}
        {Y   VSS}
    }
}
