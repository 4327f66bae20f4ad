dasizer::cell rmux4_1 {
    pins {A0 input A1 input A2 input A3 input S0 input S1 input X output}
    function {X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)}
    budget 18
    neighbour {sg13g2_mux4_1 {A0 A0 A1 A1 A2 A2 A3 A3 S0 S0 S1 S1 X X}}
    liberty {
        functions {X {(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)}}
    }

    # Poly lanes carry S0 and S0B over the first level and S1 and S1B over
    # the second. Two Metal1 tracks run over and under the rows, between the
    # rows and the rails, and carry n01, n23 and y past the other pass gates.
    nbase 0.76
    ptop 3.02

    devices {
        MNS0 sg13_lv_nmos S0B S0  VSS VSS wn_select 1
        MPS0 sg13_lv_pmos S0B S0  VDD VDD wp_select 1
        MN0  sg13_lv_nmos n01 S0B A0  VSS wn_first  1
        MP0  sg13_lv_pmos n01 S0  A0  VDD wp_first  1
        MN1  sg13_lv_nmos n01 S0  A1  VSS wn_first  1
        MP1  sg13_lv_pmos n01 S0B A1  VDD wp_first  1
        MN2  sg13_lv_nmos n23 S0B A2  VSS wn_first  1
        MP2  sg13_lv_pmos n23 S0  A2  VDD wp_first  1
        MN3  sg13_lv_nmos n23 S0  A3  VSS wn_first  1
        MP3  sg13_lv_pmos n23 S0B A3  VDD wp_first  1
        MN4  sg13_lv_nmos y   S1B n01 VSS wn_second 1
        MP4  sg13_lv_pmos y   S1  n01 VDD wp_second 1
        MN5  sg13_lv_nmos y   S1  n23 VSS wn_second 1
        MP5  sg13_lv_pmos y   S1B n23 VDD wp_second 1
        MNY  sg13_lv_nmos yb  y   VSS VSS wn_restore 1
        MPY  sg13_lv_pmos yb  y   VDD VDD wp_restore 1
        MNX  sg13_lv_nmos X   yb  VSS VSS wn_out    1
        MPX  sg13_lv_pmos X   yb  VDD VDD wp_out    1
        MNS1 sg13_lv_nmos S1B S1  VSS VSS wn_select 1
        MPS1 sg13_lv_pmos S1B S1  VDD VDD wp_select 1
    }

    columns {
        {VDD  VSS}
        {MPS0 MNS0}
        {S0B  S0B}
        {|    |}
        {A0   A0}
        {MP0  MN0}
        {n01  n01}
        {MP1  MN1}
        {A1   A1}
        {!    |    label drop_first}
        {A3   A3}
        {MP3  MN3}
        {n23  n23}
        {MP2  MN2}
        {A2   A2}
        {|    |}
        {n01  n01}
        {MP4  MN4}
        {y    y}
        {MP5  MN5}
        {n23  n23}
        {!    |    label drop_second}
        {VDD  VSS  gap 0.21}
        {MPY  MNY}
        {yb   yb}
        {|    |}
        {VDD  VSS}
        {MPX  MNX}
        {X    X}
        {|    |}
        {S1B  S1B}
        {MPS1 MNS1}
        {VDD  VSS}
    }

    wiring {
        set top [lane top]
        set bottom [lane bottom]
        set low 1.54
        set high 1.85
        set over 3.26
        set under 0.52

        # FIRST LEVEL LANES
        # S0 above the P row and S0B below the N row. MP0 and MN0, MP2 and
        # MN2 take them directly; MP1 and MP3 take S0B from the N gate beside
        # them, and MN1 and MN3 take S0 from a drop between the two pairs.
        poly [gate MPS0] $top [gate MP2] $top
        foreach device {MPS0 MP0 MN0 MP2 MN2} {
            to_lane $device
        }
        poly [gate MN0] [top MN0] [gate MN0] $high [gate MP1] $high [gate MP1] [bottom MP1]
        poly [gate MN2] [top MN2] [gate MN2] $high [gate MP3] $high [gate MP3] [bottom MP3]
        set drop [column drop_first]
        poly $drop $top $drop $low
        poly [gate MN1] [top MN1] [gate MN1] $low [gate MN3] $low [gate MN3] [top MN3]

        gate_contact MPS0 1.73 v -0.10
        pin S0 [expr {[gate MPS0] - 0.42}] 1.60 [expr {[gate MPS0] - 0.02}] 1.86

        # FIRST LEVEL DATA
        # n01 leaves its pair on the track under the N row, n23 on the track
        # over the P row. The data pins are their straps.
        foreach net {A0 A1 A3 A2} {
            set x [contact P $net]
            strap $net $x
            pin $net [expr {$x - 0.08}] 1.60 [expr {$x + 0.08}] 2.10
        }
        set n01 [contact N n01]
        set n01_second [contact N n01 1]
        strap n01 $n01
        strap n01 $n01_second
        metal n01 $n01 [expr {$nbase + 0.10}] $n01 $under $n01_second $under $n01_second [expr {$nbase + 0.10}]
        set n23 [contact P n23]
        set n23_second [contact P n23 1]
        strap n23 $n23
        strap n23 $n23_second
        metal n23 $n23 [expr {$ptop - 0.10}] $n23 $over $n23_second $over $n23_second [expr {$ptop - 0.10}]

        # SECOND LEVEL LANES
        # S1 above the P row and S1B below the N row, from the select
        # inverter at the right end. MP5 takes S1B from MN4, and MN5 takes S1
        # from the drop beside n23.
        poly [gate MP4] $top [gate MPS1] $top
        foreach device {MP4 MN4 MPS1} {
            to_lane $device
        }
        poly [gate MN4] [top MN4] [gate MN4] $high [gate MP5] $high [gate MP5] [bottom MP5]
        set drop [column drop_second]
        poly $drop $top $drop $low [gate MN5] $low [gate MN5] [top MN5]

        gate_contact MPS1 1.77 v 0.10
        pin S1 [expr {[gate MPS1] + 0.02}] 1.64 [expr {[gate MPS1] + 0.42}] 1.90

        # SELECT INVERTER OUTPUTS
        # Each output reaches the lane under the N row through a poly contact
        # under its N contact, moved into the break beside it to keep a poly
        # space from the inverter's own gate. The contact is filled down to
        # the lane, which would otherwise leave a poly notch.
        foreach {net offset last} {S0B 0.14 MN2 S1B -0.14 MN4} {
            set x [contact N $net]
            set pad [expr {$x + $offset}]
            poly_contact $pad $under h
            path poly 0.30 [list $pad [expr {$bottom + 0.15}] $pad $under]
            poly $pad $bottom [gate $last] $bottom
            metal $net $x $under $x [expr {$nbase + 0.10}]
            strap $net $x
        }

        # SECOND LEVEL DATA AND OUTPUT
        # y leaves on the track under the N row and rises beside the drop to
        # the first output inverter, one Metal1 space clear of the n23 and
        # VSS contacts on either side; the gap before that VSS contact makes
        # the room.
        set y [contact P y]
        strap y $y
        set rise [expr {[contact N n23 1] + 0.39}]
        set pad [gate_contact MPY 1.60 h -0.14]
        metal y $y [expr {$nbase + 0.10}] $y $under $rise $under $rise 1.60 $pad 1.60
        set yb [contact P yb]
        strap yb $yb
        set pad [gate_contact MPX 1.72 h -0.14]
        metal yb $yb 1.72 $pad 1.72
        set x [contact P X]
        strap X $x
        pin X [expr {$x - 0.08}] 1.60 [expr {$x + 0.08}] 2.10
    }
}
