dasizer::cell rbuf_2 {
    pins {A input X output}
    function {X = A}
    budget 5
    neighbour {sg13g2_buf_2 {A A X X}}
    liberty {
        functions {X A}
    }

    devices {
        MN0 sg13_lv_nmos n1 A  VSS VSS wn_in  1
        MP0 sg13_lv_pmos n1 A  VDD VDD wp_in  1
        MN1 sg13_lv_nmos X  n1 VSS VSS wn_out nf_out
        MP1 sg13_lv_pmos X  n1 VDD VDD wp_out nf_out
    }

    columns {
        {n1  n1}
        {MP0 MN0 gap 0.13}
        {VDD VSS}
        {MP1 MN1}
        {VDD VSS}
    }

    wiring {
        set strap [contact P n1]
        set out [contact P X]
        set input [gate MP0]
        set track 1.46

        # FIRST STAGE OUTPUT TO BOTH OUTPUT FINGERS
        # The finger gates meet in poly under the output strap.
        metal n1 $strap 0.55 $strap 3.23
        set pad [expr {[gate MP1] - 0.14}]
        metal n1 $strap $track $pad $track
        poly [gate MP1] $track [gate MP1 1] $track
        poly_contact $pad $track h

        # INPUT
        gate_contact MP0 1.94 h 0.05
        pin A [expr {$input - 0.08}] 1.72 [expr {$out - 0.26}] 2.02

        # OUTPUT
        pin X [expr {$out - 0.08}] 0.55 [expr {$out + 0.08}] 3.23
    }
}
