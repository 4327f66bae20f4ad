dasizer::cell cfg_lat_1 {
    pins {D input GATE input Q output}
    function {Q = D while GATE is high, held while GATE is low}
    budget 16
    neighbour {sg13g2_dlhq_1 {D D GATE GATE Q Q}}
    liberty {
        sequential {latch {IQ IQN} data_in D enable GATE}
        functions {Q IQ}
    }

    # Two poly lanes carry the gate phases: GN above the P row and GP below
    # the N row, as the clocks of cfg_dffms_1 do.
    nbase 0.71
    ptop 3.07

    devices {
        MNC1 sg13_lv_nmos GN  GATE VSS VSS wn_clock 1
        MPC1 sg13_lv_pmos GN  GATE VDD VDD wp_clock 1
        MNC2 sg13_lv_nmos GP  GN   VSS VSS wn_clock 1
        MPC2 sg13_lv_pmos GP  GN   VDD VDD wp_clock 1
        MNI  sg13_lv_nmos DB  D    VSS VSS wn_input 1
        MPI  sg13_lv_pmos DB  D    VDD VDD wp_input 1
        MNT  sg13_lv_nmos M   GP   DB  VSS wn_pass  1
        MPT  sg13_lv_pmos M   GN   DB  VDD wp_pass  1
        MNF1 sg13_lv_nmos M   MB   kn  VSS wn_keep  1
        MNF2 sg13_lv_nmos kn  GN   VSS VSS wn_keep  1
        MPF1 sg13_lv_pmos M   GP   kp  VDD wp_keep  1
        MPF2 sg13_lv_pmos kp  MB   VDD VDD wp_keep  1
        MNL  sg13_lv_nmos MB  M    VSS VSS wn_loop  1
        MPL  sg13_lv_pmos MB  M    VDD VDD wp_loop  1
        MNQ  sg13_lv_nmos Q   M    VSS VSS wn_out   1
        MPQ  sg13_lv_pmos Q   M    VDD VDD wp_out   1
    }

    columns {
        {GN   GN}
        {MPC1 MNC1}
        {VDD  VSS}
        {MPC2 MNC2}
        {GP   GP}
        {|    !    label gp_riser}
        {VDD  VSS}
        {MPI  MNI}
        {DB   DB}
        {MPT  MNT}
        {M    M}
        {MPF1 MNF1}
        {kp   kn}
        {MPF2 MNF2}
        {VDD  VSS}
        {!    -    label drop}
        {VDD  -}
        {MPL  MNL}
        {MB   MB}
        {|    |}
        {Q    Q}
        {MPQ  MNQ}
        {VDD  VSS}
    }

    wiring {
        # LANES
        set top [lane top]
        set bottom [lane bottom]
        poly [gate MPC2] $top [column drop] $top
        poly [column gp_riser] $bottom [gate MNT] $bottom
        foreach device {MPC2 MPT MNT} {
            to_lane $device
        }

        set low 1.58
        set high 1.95
        set lower 1.37
        set middle 1.76
        set upper 2.10
        set riser_level 2.16
        set pin 1.42

        # GATE PHASES
        set gn [contact P GN]
        set gp [contact P GP]
        strap GN $gn
        strap GP $gp
        set pad [gate_contact MPC2 $upper v -0.09]
        metal GN $gn $upper $pad $upper
        set riser [column gp_riser]
        poly $riser $bottom $riser $riser_level
        metal GP $gp $riser_level $riser $riser_level
        poly_contact $riser $riser_level h
        gate_contact MPC1 $pin v 0.10
        pin GATE [expr {[gate MPC1] + 0.02}] 1.29 [expr {[gate MPC1] + 0.46}] 1.55

        # INPUT
        gate_contact MPI $pin v -0.10
        pin D [expr {[gate MPI] - 0.42}] 1.29 [expr {[gate MPI] - 0.02}] 1.55
        strap DB [contact P DB]

        # KEEPER PHASES
        # GP rises in the pass gate's N poly and crosses under the M strap to
        # the keeper's P gate; GN comes down through the P row gap to the
        # keeper's N gate.
        set pass [gate MNT]
        set keeper [gate MPF1]
        poly $pass [top MNT] $pass $high $keeper $high $keeper [bottom MPF1]
        set drop [column drop]
        poly $drop $top $drop $low [gate MNF2] $low [gate MNF2] [top MNF2]

        # LOOP
        set m [contact P M]
        set mb [contact P MB]
        strap M $m
        strap MB $mb
        set pad [gate_contact MPL $middle v -0.10]
        metal M $m $middle $pad $middle
        set pad [gate_contact MNF1 $lower v 0.10]
        metal MB $mb $lower $pad $lower
        set pad [gate_contact MPF2 $riser_level h]
        metal MB $mb $riser_level $pad $riser_level

        # OUTPUT
        # M reaches the output inverter's gate in poly, under the MB and Q
        # straps.
        poly [gate MPL] $middle [gate MPQ] $middle
        set q [contact P Q]
        pin Q [expr {$q - 0.08}] [expr {$nbase + 0.07}] [expr {$q + 0.08}] [expr {$ptop - 0.07}]
    }
}
