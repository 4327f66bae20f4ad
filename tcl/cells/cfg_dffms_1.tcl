dasizer::cell cfg_dffms_1 {
    pins {D input CLK input Q output QN output}
    function {Q = D on the rising edge of CLK, QN = !Q}
    budget 24
    neighbour {sg13g2_dfrbp_1 {D D CLK CLK Q Q QN Q_N} {RESET_B VDD}}
    liberty {
        sequential {ff {IQ IQN} next_state D clocked_on CLK}
        functions {Q IQ QN IQN}
    }

    # Two poly lanes carry the clocks: CLKN above the P row, CLKP below the
    # N row. The rows stay clear of them, so they are lower than usual.
    nbase 0.71
    ptop 3.07

    devices {
        MNC1  sg13_lv_nmos CLKN CLK  VSS VSS wn_clock 1
        MPC1  sg13_lv_pmos CLKN CLK  VDD VDD wp_clock 1
        MNC2  sg13_lv_nmos CLKP CLKN VSS VSS wn_clock 1
        MPC2  sg13_lv_pmos CLKP CLKN VDD VDD wp_clock 1
        MNI   sg13_lv_nmos DB   D    VSS VSS wn_input 1
        MPI   sg13_lv_pmos DB   D    VDD VDD wp_input 1
        MNMT  sg13_lv_nmos M    CLKN DB  VSS wn_mpass 1
        MPMT  sg13_lv_pmos M    CLKP DB  VDD wp_mpass 1
        MNMF1 sg13_lv_nmos M    CLKP mkn VSS wn_mkeep 1
        MNMF2 sg13_lv_nmos mkn  MB   VSS VSS wn_mkeep 1
        MPMF1 sg13_lv_pmos M    CLKN mkp VDD wp_mkeep 1
        MPMF2 sg13_lv_pmos mkp  MB   VDD VDD wp_mkeep 1
        MNM   sg13_lv_nmos MB   M    VSS VSS wn_mloop 1
        MPM   sg13_lv_pmos MB   M    VDD VDD wp_mloop 1
        MNST  sg13_lv_nmos S    CLKP MB  VSS wn_spass 1
        MPST  sg13_lv_pmos S    CLKN MB  VDD wp_spass 1
        MNSF1 sg13_lv_nmos S    SB   skn VSS wn_skeep 1
        MNSF2 sg13_lv_nmos skn  CLKN VSS VSS wn_skeep 1
        MPSF1 sg13_lv_pmos S    CLKP skp VDD wp_skeep 1
        MPSF2 sg13_lv_pmos skp  SB   VDD VDD wp_skeep 1
        MNS   sg13_lv_nmos SB   S    VSS VSS wn_sloop 1
        MPS   sg13_lv_pmos SB   S    VDD VDD wp_sloop 1
        MNQN  sg13_lv_nmos QN   S    VSS VSS wn_out   1
        MPQN  sg13_lv_pmos QN   S    VDD VDD wp_out   1
        MNX   sg13_lv_nmos X    S    VSS VSS wn_qpre  1
        MPX   sg13_lv_pmos X    S    VDD VDD wp_qpre  1
        MNQ   sg13_lv_nmos Q    X    VSS VSS wn_out   1
        MPQ   sg13_lv_pmos Q    X    VDD VDD wp_out   1
    }

    columns {
        {CLKN  CLKN}
        {MPC1  MNC1}
        {VDD   VSS}
        {MPC2  MNC2}
        {CLKP  CLKP}
        {|     !     label clkp_riser}
        {VDD   VSS}
        {MPI   MNI}
        {DB    DB}
        {-     !     label master_riser}
        {-     DB}
        {MPMT  MNMT}
        {M     M}
        {MPMF1 MNMF1}
        {mkp   mkn}
        {MPMF2 MNMF2}
        {VDD   VSS}
        {MPM   MNM}
        {MB    MB}
        {MPST  MNST}
        {S     S}
        {MPSF1 MNSF1}
        {skp   skn}
        {MPSF2 MNSF2}
        {VDD   VSS}
        {!     -     label slave_drop}
        {VDD   -}
        {MPS   MNS}
        {SB    SB}
        {|     |}
        {QN    QN}
        {MPQN  MNQN}
        {VDD   VSS}
        {MPX   MNX}
        {X     X}
        {|     |}
        {VDD   VSS}
        {MPQ   MNQ}
        {Q     Q}
    }

    wiring {
        # LANES
        # Gates of the right phase for their row reach the lanes directly.
        # The other clocked gates take the lane of the other row through a
        # riser in a row gap or through a neighbour's gate poly.
        set top [lane top]
        set bottom [lane bottom]
        poly [gate MPC2] $top [column slave_drop] $top
        poly [column clkp_riser] $bottom [gate MNST] $bottom
        foreach device {MPC2 MPMF1 MPST MNMF1 MNST} {
            to_lane $device
        }

        # Middle levels: poly crossings, then Metal1 runs and pads.
        set low 1.58
        set high 1.95
        set lower 1.37
        set middle 1.76
        set upper 2.10
        set slave_upper 2.16
        set pin 1.42

        # CLOCK GENERATOR
        set clkn [contact P CLKN]
        set clkp [contact P CLKP]
        strap CLKN $clkn
        strap CLKP $clkp
        set pad [gate_contact MPC2 $upper v -0.09]
        metal CLKN $clkn $upper $pad $upper
        set riser [column clkp_riser]
        poly $riser $bottom $riser $slave_upper
        metal CLKP $clkp $slave_upper $riser $slave_upper
        poly_contact $riser $slave_upper h
        gate_contact MPC1 $pin v 0.10
        pin CLK [expr {[gate MPC1] + 0.02}] 1.29 [expr {[gate MPC1] + 0.46}] 1.55

        # INPUT
        gate_contact MPI $pin v -0.10
        pin D [expr {[gate MPI] - 0.42}] 1.29 [expr {[gate MPI] - 0.02}] 1.55
        set db [contact P DB]
        strap DB $db
        metal DB $db 0.92 [contact N DB 1] 0.92

        # MASTER CLOCKS
        # CLKP rises from the lower lane beside DB to the P pass gate; CLKN
        # comes down the keeper's P gate and crosses under the M strap to the
        # N pass gate.
        set riser [column master_riser]
        set pass [gate MPMT]
        poly $riser $bottom $riser $high $pass $high $pass [bottom MPMT]
        set keeper [gate MPMF1]
        poly $keeper [bottom MPMF1] $keeper $low $pass $low $pass [top MNMT]

        # MASTER LOOP
        set m [contact P M]
        set mb [contact P MB]
        strap M $m
        strap MB $mb
        set pad [gate_contact MPM $upper v -0.10]
        metal M $m $upper $pad $upper
        set pad [gate_contact MPMF2 $lower h]
        metal MB $mb $lower $pad $lower

        # SLAVE CLOCKS
        # CLKP rises in the slave pass gate's N poly and crosses under the S
        # strap to the keeper's P gate; CLKN comes down through the P row gap
        # to the keeper's N gate.
        set pass [gate MNST]
        set keeper [gate MPSF1]
        poly $pass [top MNST] $pass $high $keeper $high $keeper [bottom MPSF1]
        set drop [column slave_drop]
        poly $drop $top $drop $low [gate MNSF2] $low [gate MNSF2] [top MNSF2]

        # SLAVE LOOP
        set s [contact P S]
        set sb [contact P SB]
        strap S $s
        strap SB $sb
        set pad [gate_contact MPS $middle v -0.10]
        metal S $s $middle $pad $middle
        set pad [gate_contact MNSF1 $lower v 0.10]
        metal SB $sb $lower $pad $lower
        set pad [gate_contact MPSF2 $slave_upper h]
        metal SB $sb $slave_upper $pad $slave_upper

        # OUTPUTS
        # S reaches the QN inverter and the inverter before Q in poly, under
        # the SB and QN straps. Q has its own inverter pair, so that its delay
        # does not depend on the load on QN.
        poly [gate MPS] $middle [gate MPX] $middle
        set qn [contact P QN]
        set x [contact P X]
        set q [contact P Q]
        strap X $x
        set pad [gate_contact MPQ $middle v -0.10]
        metal X $x $middle $pad $middle
        pin QN [expr {$qn - 0.08}] [expr {$nbase + 0.07}] [expr {$qn + 0.08}] [expr {$ptop - 0.07}]
        pin Q [expr {$q - 0.08}] [expr {$nbase + 0.07}] [expr {$q + 0.08}] [expr {$ptop - 0.07}]
    }
}
