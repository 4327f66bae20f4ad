namespace eval char {
    variable step 20e-12          ;# largest time step of tables and input benches
    variable probe_load 5e-15     ;# on the outputs that do not carry the bench load in a search
    variable lead 50e-12          ;# from a probe's settled start to its first edge
}

# A transient that runs 50 ps past the last measured time, so that a
# measure at the stop time lies inside it.
proc char::transient {step stop} {
    return "tran $step [char::spice_number [expr {$stop + 50e-12}]]"
}

# An output whose function is the inverse state variable (IQN).
proc char::inverted {function} {
    return [string match *N $function]
}

# KIT FIGURES
# The bench load is the input capacitance of 14 sg13g2_inv_1, as the kit's
# Liberty of the corner gives it.
proc char::kit_liberty {corner} {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_[dict get $corner name].lib]
    if {![file exists $path]} {
        error "no kit Liberty $path"
    }
    return $path
}

proc char::inverter_capacitance {corner} {
    set path [char::kit_liberty $corner]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "cell (sg13g2_inv_1)" $text]
    if {$start < 0} {
        error "$path: no cell sg13g2_inv_1"
    }
    set text [string range $text $start end]
    if {![regexp {pin \(A\)\s*\{[^\}]*?\mcapacitance\s*:\s*([0-9.eE+-]+)\s*;} $text -> value]} {
        error "$path: no input capacitance of sg13g2_inv_1"
    }
    return [expr {$value * 1e-12}]
}

# FO4
# The middle of three sg13g2_inv_1, each loaded by four, gives the FO4
# delay and slope of the corner, each the mean of rise and fall.
proc char::fo4_job {job} {
    set corner [dict get $job corner]
    set folder [char::folder [dict get $job folder]]
    set netlist [dict get $job netlist]
    set vdd [dict get $corner vdd]

    set lines [char::header "FO4 of sg13g2_inv_1" [list $netlist] $corner]
    lappend lines {*}[char::pwl_source IN]
    set stage 0
    foreach {from to} {in n1 n1 n2 n2 n3} {
        lappend lines "xstage$stage $to $from vdd vss sg13g2_inv_1"
        for {set load 0} {$load < 3} {incr load} {
            lappend lines "xload${stage}_$load dummy${stage}_$load $to vdd vss sg13g2_inv_1"
        }
        incr stage
    }
    for {set load 0} {$load < 4} {incr load} {
        lappend lines "xend$load end$load n3 vdd vss sg13g2_inv_1"
    }
    lappend lines .end
    set deck [file join $folder fo4.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    set session [char::open_session $deck]
    set waves [dict create IN [list 0 [list {0.5e-9 50e-12 1} {2.5e-9 50e-12 -1}]]]
    char::set_inputs session $waves {} $vdd
    set requests [list \
        rise [char::delay_request n1 0 n2 1 $vdd 0] \
        fall [char::delay_request n1 1 n2 0 $vdd 0] \
        rise_slew [char::slew_request n2 1 $vdd 0] \
        fall_slew [char::slew_request n2 0 $vdd 0]]
    set values [char::measure session "tran $char::step 4.5n" $requests]
    char::close_session session

    dict with values {
        set result [dict create \
            delay [expr {($rise + $fall) / 2}] \
            slew [expr {($rise_slew + $fall_slew) / 2}] \
            load [expr {14 * [char::inverter_capacitance $corner]}]]
    }
    return $result
}

# An output of a few fF switches in about 30 ps, which a 20 ps step
# resolves to within 9% only; heavier loads switch slowly enough for it.
proc char::table_step {load} {
    variable step
    if {$load < 30e-15} {
        return [expr {$step / 2}]
    }
    return $step
}

# COMBINATIONAL POINT
# The input rises and falls once at the slew; the output is loaded with the
# load. Energies are taken from the cell's VDD over each edge's window, less
# leakage and, where the output rises, the load's C V^2.
proc char::comb_point {sessionName job input output sense state slew load} {
    upvar 1 $sessionName session
    variable step
    variable quiet
    set vdd [dict get $job corner vdd]
    set fo4 [dict get $job fo4 delay]

    set ramp [char::ramp $slew]
    set settle [char::settle $load $fo4]
    set first 0.3e-9
    set second [expr {$first + $ramp + $settle}]
    set stop [expr {$second + $ramp + $settle}]

    set waves [dict create $input [list 0 [list \
        [list [expr {$first + $ramp / 2}] $slew 1] \
        [list [expr {$second + $ramp / 2}] $slew -1]]]]
    dict for {pin level} $state {
        dict set waves $pin [list $level {}]
    }
    set loads [dict create]
    foreach pin [dict get $job outputs] {
        dict set loads $pin $load
    }
    char::set_inputs session $waves $loads $vdd

    set rises [expr {$sense eq "positive_unate"}]
    set requests [list \
        delay1 [char::delay_request $input 1 $output $rises $vdd 0] \
        slew1 [char::slew_request $output $rises $vdd 0] \
        delay2 [char::delay_request $input 0 $output [expr {!$rises}] $vdd $second] \
        slew2 [char::slew_request $output [expr {!$rises}] $vdd $second] \
        charge1 [char::charge_request vdd $first $second] \
        charge2 [char::charge_request vdd $second $stop] \
        idle0 [char::current_request vdd [expr {$first - $quiet}] $first] \
        idle1 [char::current_request vdd [expr {$second - $quiet}] $second] \
        idle2 [char::current_request vdd [expr {$stop - $quiet}] $stop] \
        level1 [char::level_request $output $second] \
        level2 [char::level_request $output $stop]]
    set values [char::measure session [char::transient [char::table_step $load] $stop] $requests]

    dict with values {}
    if {![char::settled $level1 $rises $vdd] || ![char::settled $level2 [expr {!$rises}] $vdd]} {
        error "[dict get $session deck]: $output does not settle at slew [char::spice_number $slew] load [char::spice_number $load]"
    }
    set energy1 [expr {-$charge1 * $vdd + ($idle0 + $idle1) / 2 * $vdd * ($second - $first)}]
    set energy2 [expr {-$charge2 * $vdd + ($idle1 + $idle2) / 2 * $vdd * ($stop - $second)}]
    set swing [expr {$load * $vdd * $vdd}]
    if {$rises} {
        return [dict create rise $delay1 rise_slew $slew1 fall $delay2 fall_slew $slew2 \
            rise_energy [expr {$energy1 - $swing}] fall_energy $energy2]
    }
    return [dict create fall $delay1 fall_slew $slew1 rise $delay2 rise_slew $slew2 \
        fall_energy $energy1 rise_energy [expr {$energy2 - $swing}]]
}

# Runs a point over the slew and load index and returns the tables, rows
# over slew and columns over load.
proc char::tables {pointCommand slews loads keys} {
    set tables [dict create]
    foreach slew $slews {
        set rows [dict create]
        foreach load $loads {
            set point [{*}$pointCommand $slew $load]
            foreach key $keys {
                dict lappend rows $key [dict get $point $key]
            }
        }
        foreach key $keys {
            dict lappend tables $key [dict get $rows $key]
        }
    }
    return $tables
}

proc char::open_cell_session {job title {name ""} {extra {}} {settings ""}} {
    set folder [char::folder [dict get $job folder]]
    if {$name eq ""} {
        set name [dict get $job name]
    }
    set deck [file join $folder $name.sp]
    char::write_deck $deck $title [dict get $job cell] [dict get $job netlist] \
        [dict get $job corner] [dict get $job inputs] [dict get $job outputs] $extra $settings
    return [char::open_session $deck]
}

# SIDE STATES
# Each group's side states are timed at the bench point of the typical
# corner, and the slowest gives the group's when at every corner, so that
# the three Liberty files carry the same timing groups.
proc char::states_job {job} {
    variable session
    set session [char::open_cell_session $job "[dict get $job cell] side states"]
    set benchSlew [dict get $job fo4 slew]
    set benchLoad [dict get $job fo4 load]
    set chosen {}
    foreach group [dict get $job groups] {
        dict with group {}
        set candidates {}
        foreach state $states {
            set point [char::comb_point ::char::session $job $related $pin $sense $state $benchSlew $benchLoad]
            lappend candidates [list $state [dict get $point rise] [dict get $point fall]]
        }
        lappend chosen [dict create related $related pin $pin sense $sense when [char::slowest $candidates] \
            candidates $candidates]
    }
    char::close_session session
    return [dict create groups $chosen]
}

# COMBINATIONAL ARCS
# The tables of each group at the when that the side states chose.
proc char::arcs_job {job} {
    variable session
    set session [char::open_cell_session $job "[dict get $job cell] arcs"]
    set keys {rise rise_slew fall fall_slew rise_energy fall_energy}
    set arcs {}
    foreach group [dict get $job groups] {
        dict with group {}
        set tables [char::tables [list char::comb_point ::char::session $job $related $pin $sense $when] \
            [dict get $job index slew] [dict get $job index load] $keys]
        lappend arcs [dict create related $related pin $pin sense $sense when $when tables $tables]
    }
    char::close_session session
    return [dict create arcs $arcs]
}

# Pins that a kit cell ties off (RESET_B of sg13g2_dfrbp_1) hold their level.
proc char::tie {job waves} {
    if {[dict exists $job ties]} {
        dict for {pin level} [dict get $job ties] {
            dict set waves $pin [list $level {}]
        }
    }
    return $waves
}

# CLOCKED POINT
# The storage is first loaded with 0. Data then rises, an active clock edge
# at the slew captures 1, the clock returns, data falls and a second active
# edge captures 0. A flip-flop's clock starts low with a sharp pulse; a
# latch's enable starts high and closes sharply.
proc char::clocked_point {sessionName job slew load {pinLoads {}}} {
    upvar 1 $sessionName session
    variable step
    variable quiet
    variable sharp
    set vdd [dict get $job corner vdd]
    set fo4 [dict get $job fo4 delay]
    set clock [dict get $job clock]
    set data [dict get $job data]
    set outputs [dict get $job functions]

    set loads [dict create]
    foreach pin [dict get $job outputs] {
        dict set loads $pin $load
    }
    set loads [dict merge $loads $pinLoads]
    set heaviest [tcl::mathfunc::max {*}[dict values $loads]]

    set ramp [char::ramp $slew]
    set settle [char::settle $heaviest $fo4]
    set back [expr {$ramp + 0.5e-9 + 10 * $fo4}]
    set capture1 [expr {0.6e-9 + $settle}]
    set return1 [expr {$capture1 + $ramp + $settle}]
    set dataFall [expr {$return1 + $back + 0.1e-9}]
    set capture0 [expr {$dataFall + 0.3e-9}]
    set return0 [expr {$capture0 + $ramp + $settle}]
    set stop [expr {$return0 + $back}]

    if {[dict get $job kind] eq "ff"} {
        set clockWave [list 0 [list [list 0.15e-9 $sharp 1] [list 0.45e-9 $sharp -1]]]
    } else {
        set clockWave [list 1 [list [list 0.15e-9 $sharp -1]]]
    }
    lassign $clockWave start transitions
    foreach {time direction} [list $capture1 1 $return1 -1 $capture0 1 $return0 -1] {
        lappend transitions [list [expr {$time + $ramp / 2}] $slew $direction]
    }
    set waves [dict create $clock [list $start $transitions] \
        $data [list 0 [list [list 0.7e-9 $sharp 1] [list $dataFall $sharp -1]]]]
    set waves [char::tie $job $waves]
    char::set_inputs session $waves $loads $vdd

    set requests [list \
        charge1 [char::charge_request vdd $capture1 $return1] \
        charge0 [char::charge_request vdd $capture0 $return0] \
        idle1a [char::current_request vdd [expr {$capture1 - $quiet}] $capture1] \
        idle1b [char::current_request vdd [expr {$return1 - $quiet}] $return1] \
        idle0a [char::current_request vdd [expr {$capture0 - $quiet}] $capture0] \
        idle0b [char::current_request vdd [expr {$return0 - $quiet}] $return0]]
    foreach {pin function} $outputs {
        set inverted [char::inverted $function]
        set node [string tolower $pin]
        lappend requests \
            ${node}_capture1 [char::delay_request $clock 1 $pin [expr {!$inverted}] $vdd $capture1] \
            ${node}_slew1 [char::slew_request $pin [expr {!$inverted}] $vdd $capture1] \
            ${node}_capture0 [char::delay_request $clock 1 $pin $inverted $vdd $capture0] \
            ${node}_slew0 [char::slew_request $pin $inverted $vdd $capture0] \
            ${node}_level [char::level_request $pin $capture1] \
            ${node}_level1 [char::level_request $pin $return1] \
            ${node}_level0 [char::level_request $pin $return0]
    }
    set values [char::measure session [char::transient [char::table_step $heaviest] $stop] $requests]

    # Each capture charges the loads of the outputs that rise in it.
    set result [dict create]
    set swing1 0.0
    set swing0 0.0
    foreach {pin function} $outputs {
        set swing [expr {[dict get $loads $pin] * $vdd * $vdd}]
        if {[char::inverted $function]} {
            set swing0 [expr {$swing0 + $swing}]
        } else {
            set swing1 [expr {$swing1 + $swing}]
        }
    }
    set energy1 [expr {-[dict get $values charge1] * $vdd \
        + ([dict get $values idle1a] + [dict get $values idle1b]) / 2 * $vdd * ($return1 - $capture1) - $swing1}]
    set energy0 [expr {-[dict get $values charge0] * $vdd \
        + ([dict get $values idle0a] + [dict get $values idle0b]) / 2 * $vdd * ($return0 - $capture0) - $swing0}]
    foreach {pin function} $outputs {
        set inverted [char::inverted $function]
        set node [string tolower $pin]
        if {![char::settled [dict get $values ${node}_level] $inverted $vdd]
            || ![char::settled [dict get $values ${node}_level1] [expr {!$inverted}] $vdd]
            || ![char::settled [dict get $values ${node}_level0] $inverted $vdd]} {
            error "[dict get $session deck]: $pin does not settle at slew [char::spice_number $slew] load [char::spice_number $load]"
        }
        set one [expr {$inverted ? "fall" : "rise"}]
        set zero [expr {$inverted ? "rise" : "fall"}]
        dict set result $pin $one [dict get $values ${node}_capture1]
        dict set result $pin ${one}_slew [dict get $values ${node}_slew1]
        dict set result $pin ${one}_energy $energy1
        dict set result $pin $zero [dict get $values ${node}_capture0]
        dict set result $pin ${zero}_slew [dict get $values ${node}_slew0]
        dict set result $pin ${zero}_energy $energy0
    }
    return $result
}

proc char::clocked_job {job} {
    variable session
    set session [char::open_cell_session $job "[dict get $job cell] clocked arcs"]
    set keys {rise rise_slew fall fall_slew rise_energy fall_energy}
    set slews [dict get $job index slew]
    set loads [dict get $job index load]

    set arcs {}
    set tables [dict create]
    foreach slew $slews {
        foreach load $loads {
            set point [char::clocked_point session $job $slew $load]
            dict for {pin values} $point {
                foreach key $keys {
                    dict set tables $pin $key $slew $load [dict get $values $key]
                }
            }
        }
    }
    foreach {pin function} [dict get $job functions] {
        set pinTables [dict create]
        foreach key $keys {
            set rows {}
            foreach slew $slews {
                set row {}
                foreach load $loads {
                    lappend row [dict get $tables $pin $key $slew $load]
                }
                lappend rows $row
            }
            dict set pinTables $key $rows
        }
        lappend arcs [dict create related [dict get $job clock] pin $pin \
            sense non_unate when {} tables $pinTables]
    }

    # LATCH DATA ARC
    if {[dict get $job kind] eq "latch"} {
        set state [dict create [dict get $job clock] 1]
        set pin [lindex [dict get $job functions] 0]
        set tables [char::tables [list char::comb_point ::char::session $job [dict get $job data] $pin positive_unate $state] \
            $slews $loads $keys]
        lappend arcs [dict create related [dict get $job data] pin $pin \
            sense positive_unate when {} tables $tables]
    }
    char::close_session session
    return [dict create arcs $arcs]
}

# PREPARATION
# Input waveforms that leave a cell at the given input levels with the
# given value stored, all edges sharp and done by 1 ns. A flip-flop stores
# through a clock pulse, a latch while its enable is still high.
proc char::prepare {job levels stored} {
    variable sharp
    set kind [dict get $job kind]
    set waves [dict create]
    if {$kind eq "combinational"} {
        dict for {pin level} $levels {
            dict set waves $pin [list $level {}]
        }
        return $waves
    }
    set clock [dict get $job clock]
    set data [dict get $job data]
    set clockLevel [dict get $levels $clock]
    set dataLevel [dict get $levels $data]
    set dataMoves {}
    if {$kind eq "ff"} {
        set clockMoves [list [list 0.15e-9 $sharp 1] [list 0.45e-9 $sharp -1]]
        if {$clockLevel} {
            lappend clockMoves [list 0.7e-9 $sharp 1]
        }
        if {$dataLevel != $stored} {
            lappend dataMoves [list 0.95e-9 $sharp [expr {$dataLevel - $stored}]]
        }
        dict set waves $clock [list 0 $clockMoves]
    } else {
        set clockMoves [list [list 0.15e-9 $sharp -1]]
        if {$dataLevel != $stored} {
            lappend dataMoves [list 0.45e-9 $sharp [expr {$dataLevel - $stored}]]
        }
        if {$clockLevel} {
            lappend clockMoves [list 0.7e-9 $sharp 1]
        }
        dict set waves $clock [list 1 $clockMoves]
    }
    dict set waves $data [list $stored $dataMoves]
    dict for {pin level} $levels {
        if {![dict exists $waves $pin]} {
            dict set waves $pin [list $level {}]
        }
    }
    return $waves
}

# INPUT POINT
# The cell is brought into a state (the other inputs' levels and, for a
# storage cell, the stored value), then the input rises and falls once.
# The charge that its source delivers gives the capacitance, and VDD's
# energy over each edge, less leakage, the input's own energy where no
# output moves.
proc char::input_point {sessionName job input state stored slew} {
    upvar 1 $sessionName session
    variable step
    variable quiet
    set vdd [dict get $job corner vdd]
    set fo4 [dict get $job fo4 delay]
    set load [dict get $job fo4 load]

    set levels [dict merge $state [dict create $input 0]]
    set waves [char::prepare $job $levels $stored]

    # MEASURED EDGES
    set ramp [char::ramp $slew]
    set settle [char::settle $load $fo4]
    set rise [expr {1.0e-9 + $settle}]
    set fall [expr {$rise + $ramp + $settle}]
    set stop [expr {$fall + $ramp + $settle}]
    lassign [dict get $waves $input] start moves
    lappend moves [list [expr {$rise + $ramp / 2}] $slew 1] [list [expr {$fall + $ramp / 2}] $slew -1]
    dict set waves $input [list $start $moves]
    set loads [dict create]
    foreach pin [dict get $job outputs] {
        dict set loads $pin $load
    }
    char::set_inputs session $waves $loads $vdd

    set source v[string tolower $input]
    set requests [list \
        input_rise [char::charge_request $source $rise $fall] \
        input_fall [char::charge_request $source $fall $stop] \
        supply_rise [char::charge_request vdd $rise $fall] \
        supply_fall [char::charge_request vdd $fall $stop] \
        idle0 [char::current_request vdd [expr {$rise - $quiet}] $rise] \
        idle1 [char::current_request vdd [expr {$fall - $quiet}] $fall] \
        idle2 [char::current_request vdd [expr {$stop - $quiet}] $stop]]
    foreach pin [dict get $job outputs] {
        set node [string tolower $pin]
        lappend requests ${node}_0 [char::level_request $pin $rise] \
            ${node}_1 [char::level_request $pin $fall] \
            ${node}_2 [char::level_request $pin $stop]
    }
    set values [char::measure session [char::transient $step $stop] $requests]

    # OUTPUT MOVES
    set active_rise 0
    set active_fall 0
    foreach pin [dict get $job outputs] {
        set node [string tolower $pin]
        set before [expr {[dict get $values ${node}_0] > $vdd / 2}]
        set high [expr {[dict get $values ${node}_1] > $vdd / 2}]
        set after [expr {[dict get $values ${node}_2] > $vdd / 2}]
        foreach value [list ${node}_0 ${node}_1 ${node}_2] level [list $before $high $after] {
            if {![char::settled [dict get $values $value] $level $vdd]} {
                error "[dict get $session deck]: $pin is between the rails in state {$levels}"
            }
        }
        if {$before != $high} { set active_rise 1 }
        if {$high != $after} { set active_fall 1 }
    }

    dict with values {}
    set result [dict create \
        rise_capacitance [expr {abs($input_rise) / $vdd}] \
        fall_capacitance [expr {abs($input_fall) / $vdd}] \
        active_rise $active_rise active_fall $active_fall \
        rise_energy [expr {-$supply_rise * $vdd + ($idle0 + $idle1) / 2 * $vdd * ($fall - $rise)}] \
        fall_energy [expr {-$supply_fall * $vdd + ($idle1 + $idle2) / 2 * $vdd * ($stop - $fall)}]]
    return $result
}

# The states in which an input is toggled: the other inputs' levels and the
# stored value. A latch that is open stores its data.
proc char::input_states {job input} {
    set others [lsearch -all -inline -exact -not [dict get $job inputs] $input]
    set kind [dict get $job kind]
    set states {}
    foreach state [char::states $others] {
        if {$kind eq "combinational"} {
            lappend states [list $state 0]
            continue
        }
        foreach stored {0 1} {
            if {$kind eq "latch"} {
                set levels [dict merge $state [dict create $input 0]]
                if {[dict get $levels [dict get $job clock]] && [dict get $levels [dict get $job data]] != $stored} {
                    continue
                }
            }
            lappend states [list $state $stored]
        }
    }
    return $states
}

# Every full state of the inputs and, for a storage cell, the stored value.
proc char::leakage_states {job} {
    set kind [dict get $job kind]
    set states {}
    foreach state [char::states [dict get $job inputs]] {
        if {$kind eq "combinational"} {
            lappend states $state
            continue
        }
        foreach stored {0 1} {
            if {$kind eq "latch" && [dict get $state [dict get $job clock]]
                && [dict get $state [dict get $job data]] != $stored} {
                continue
            }
            lappend states [dict merge $state [dict create [lindex [dict get $job functions] 0] $stored]]
        }
    }
    return $states
}

proc char::state_key {state} {
    return [lsort -stride 2 -index 0 $state]
}

proc char::inputs_job {job} {
    variable session
    set session [char::open_cell_session $job "[dict get $job cell] inputs"]
    set benchSlew [dict get $job fo4 slew]
    set storedPin [lindex [dict get $job functions] 0]

    set pins {}
    set leakage [dict create]
    foreach input [dict get $job inputs] {
        set points {}
        foreach entry [char::input_states $job $input] {
            lassign $entry state stored
            set point [char::input_point session $job $input $state $stored $benchSlew]
            lappend points [list $state $stored $point]
        }

        # CAPACITANCE
        set pin [dict create]
        foreach edge {rise fall} {
            set values {}
            foreach entry $points {
                lappend values [dict get [lindex $entry 2] ${edge}_capacitance]
            }
            set values [lsort -real $values]
            dict set pin ${edge}_capacitance [lindex $values end]
            dict set pin ${edge}_range [list [lindex $values 0] [lindex $values end]]
        }

        # PASSIVE ENERGY
        set chosen ""
        foreach entry $points {
            lassign $entry state stored point
            if {[dict get $point active_rise] || [dict get $point active_fall]} continue
            set energy [expr {[dict get $point rise_energy] + [dict get $point fall_energy]}]
            if {$chosen eq "" || $energy > $chosenEnergy} {
                set chosen [list $state $stored]
                set chosenEnergy $energy
            }
        }
        if {$chosen ne ""} {
            lassign $chosen state stored
            set rises {}
            set falls {}
            foreach slew [dict get $job index slew] {
                set point [char::input_point session $job $input $state $stored $slew]
                lappend rises [dict get $point rise_energy]
                lappend falls [dict get $point fall_energy]
            }
            set when $state
            if {[dict get $job kind] ne "combinational"} {
                dict set when $storedPin $stored
            }
            dict set pin passive [dict create when $when rise $rises fall $falls]
        }
        dict set pins $input $pin
    }

    # LEAKAGE
    # Each state is held for 10 us after its last edge, and the supply
    # current over the last microsecond is the leakage. Weakly driven nodes
    # of the storage cells settle over microseconds and read several times
    # their leakage at 5 ns. Only the end matters, so the step is coarse.
    set table {}
    set vdd [dict get $job corner vdd]
    foreach state [char::leakage_states $job] {
        set levels [dict filter $state key {*}[dict get $job inputs]]
        set stored 0
        if {[dict get $job kind] ne "combinational"} {
            set stored [dict get $state $storedPin]
        }
        char::set_inputs session [char::prepare $job $levels $stored] {} $vdd
        set requests [list idle [char::current_request vdd 9e-6 10e-6]]
        foreach {pin function} [dict get $job functions] {
            lappend requests level_[string tolower $pin] [char::level_request $pin 10e-6]
        }
        set values [char::measure session "tran 100p 10.01u 0 100n" $requests]
        if {[dict get $job kind] ne "combinational"} {
            set level [dict get $values level_[string tolower $storedPin]]
            if {![char::settled $level $stored $vdd]} {
                error "[dict get $session deck]: $storedPin does not hold $stored in state {$state}"
            }
        }
        lappend table [list $state [expr {-[dict get $values idle] * $vdd}]]
    }
    char::close_session session
    return [dict create pins $pins leakage $table]
}

# BENCH OUTPUT
# The output with the longer delay carries the bench load in the setup and
# hold searches. Each output in turn carries it at the typical corner, the
# others 5 fF, and its slower edge from the clock at the FO4 slope is its
# delay; the slowest output is kept at every corner, a tie keeping the first.
proc char::output_job {job} {
    variable session
    variable probe_load
    set outputs [dict get $job outputs]
    set benchLoad [dict get $job fo4 load]
    set candidates {}
    if {[llength $outputs] > 1} {
        set session [char::open_cell_session $job "[dict get $job cell] bench output"]
        foreach pin $outputs {
            set loads [dict create]
            foreach other $outputs {
                dict set loads $other [expr {$other eq $pin ? $benchLoad : $probe_load}]
            }
            set point [char::clocked_point session $job [dict get $job fo4 slew] $probe_load $loads]
            lappend candidates [list $pin [dict get $point $pin rise] [dict get $point $pin fall]]
        }
        char::close_session session
        set chosen [char::slowest $candidates]
    } else {
        set chosen [lindex $outputs 0]
    }
    return [dict create output $chosen candidates $candidates]
}

# The search loads: the bench load on the chosen output, 5 fF on the others.
proc char::search_loads {outputs chosen benchLoad} {
    variable probe_load
    if {$chosen ni $outputs} {
        error "bench output '$chosen' is not one of $outputs"
    }
    set loads [dict create]
    foreach pin $outputs {
        dict set loads $pin [expr {$pin eq $chosen ? $benchLoad : $probe_load}]
    }
    return $loads
}

# SEARCH PROBE
# The storage first holds the opposite of the captured value. Data then
# moves to that value at time before the active clock edge (the
# data-to-clock time), and, for a hold probe, back again at after past the
# edge. A probe passes when every output ends within 10% of its captured
# rail; D-Q is the later of the outputs' crossings less the data's first
# crossing. Only the D-Q measures may fail: a missing level stops the run.
# The session is one of char::probe_session, whose deck starts the cell
# settled, so the window opens the lead time before the first edge.
proc char::search_probe {sessionName job before {after ""}} {
    upvar 1 $sessionName session
    variable search_step
    variable lead
    set vdd [dict get $job corner vdd]
    set fo4 [dict get $job fo4 delay]
    set clock [dict get $job clock]
    set data [dict get $job data]
    set value [dict get $job edge]
    set dataRamp [char::ramp [dict get $job data_slew]]
    set clockRamp [char::ramp [dict get $job clock_slew]]

    set loads [dict get $job loads]
    set heaviest [tcl::mathfunc::max {*}[dict values $loads]]
    set edge [expr {$lead + max($dataRamp / 2 + $before, $clockRamp / 2)}]
    set last [expr {$edge + $clockRamp / 2}]
    set step1 [expr {$value ? 1 : -1}]
    set moves [list [list [expr {$edge - $before}] [dict get $job data_slew] $step1]]
    if {$after ne ""} {
        lappend moves [list [expr {$edge + $after}] [dict get $job data_slew] [expr {-$step1}]]
        set last [expr {max($last, $edge + $after + $dataRamp / 2)}]
    }
    set stop [expr {$last + [char::probe_tail $heaviest $fo4]}]

    set clockWave [list [char::clock_start $job] [list [list $edge [dict get $job clock_slew] \
        [expr {[dict get $job kind] eq "ff" ? 1 : -1}]]]]
    set waves [char::tie $job [dict create $clock $clockWave $data [list [expr {!$value}] $moves]]]
    char::set_inputs session $waves $loads $vdd

    set requests {}
    set mayFail {}
    set start [expr {$lead / 2}]
    foreach {pin function} [dict get $job functions] {
        set node [string tolower $pin]
        set rises [expr {[char::inverted $function] ? !$value : $value}]
        lappend requests dq_$node [char::delay_request $data $value [dict get $job probe $pin] $rises $vdd $start] \
            start_$node [char::level_request [dict get $job probe $pin] $start] \
            level_$node [char::level_request [dict get $job probe $pin] $stop]
        lappend mayFail dq_$node
    }
    set values [char::measure session [char::transient $search_step $stop] $requests $mayFail]

    set pass 1
    set dq ""
    set first 1
    foreach {pin function} [dict get $job functions] {
        set node [string tolower $pin]
        set rises [expr {[char::inverted $function] ? !$value : $value}]
        if {![char::settled [dict get $values start_$node] [expr {!$rises}] $vdd]} {
            error "[dict get $session deck]: $pin does not start from the opposite value"
        }
        if {![char::settled [dict get $values level_$node] $rises $vdd]} {
            set pass 0
        }
        set delay [dict get $values dq_$node]
        set dq [expr {$first ? $delay : [char::worse $dq $delay]}]
        set first 0
    }
    if {!$pass} {
        set dq ""
    }
    return [dict create pass $pass dq $dq]
}

# The clock's level between probes: low for a flip-flop, an open enable
# for a latch.
proc char::clock_start {job} {
    return [expr {[dict get $job kind] eq "ff" ? 0 : 1}]
}

# SETTLED START
# A flip-flop stores the opposite of the captured value through a clock
# pulse at 0.1 ns, a latch while its enable is open, and the outputs then
# settle under their loads. One run of that preparation for each data edge
# reads the level of every node at the lead time before the settled
# instant, and the probes' deck starts from those levels as initial
# conditions. The levels must be taken from the run, not from an operating
# point: a node that no device drives (a feedback stack between two off
# transistors) keeps what the preparation left it, and at typ_1p20V_25C
# cfg_dffms_1's D-Q moved by 0.1 ps where the operating point set them.
proc char::probe_session {job} {
    variable search_step
    variable search_options
    variable sharp
    variable lead
    set vdd [dict get $job corner vdd]
    set fo4 [dict get $job fo4 delay]
    set loads [dict get $job loads]
    set heaviest [tcl::mathfunc::max {*}[dict values $loads]]
    set settled [expr {0.2e-9 + [char::probe_settle $heaviest $fo4]}]
    set ready [expr {$settled - $lead}]
    set edge [dict get $job edge]
    set name "[dict get $job name]_[expr {$edge ? "rise" : "fall"}]"

    # PREPARATION
    set session [char::open_cell_session $job "[dict get $job cell] preparation" ${name}_prepare {} $search_options]
    set clockWave [list [char::clock_start $job] {}]
    if {[dict get $job kind] eq "ff"} {
        set clockWave [list 0 [list [list 0.1e-9 $sharp 1] [list 0.5e-9 $sharp -1]]]
    }
    set waves [char::tie $job [dict create [dict get $job clock] $clockWave \
        [dict get $job data] [list [expr {!$edge}] {}]]]
    char::set_inputs session $waves $loads $vdd
    set nodes {}
    foreach node [char::internal_nodes [dict get $job netlist] [dict get $job cell]] {
        lappend nodes x1.$node
    }
    foreach pin [dict get $job outputs] {
        lappend nodes [string tolower $pin]
    }
    set requests {}
    foreach node $nodes {
        lappend requests level_[string map {. _} $node] "find v($node) at=$ready"
    }
    set values [char::measure session [char::transient $search_step $ready] $requests]
    set iterations [dict get $session traniter]
    char::close_session session

    # PROBE DECK
    set conditions {}
    foreach node $nodes {
        lappend conditions ".ic v($node)=[dict get $values level_[string map {. _} $node]]"
    }
    set session [char::open_cell_session $job "[dict get $job cell] setup and hold" $name $conditions $search_options]
    dict set session prepare_traniter $iterations
    return $session
}

# The nodes of a subcircuit that are not its ports, from its device and
# capacitor lines. An instance of another subcircuit would keep its own
# nodes out of the list and leave them to the operating point, so every
# instance must be one of the kit's transistors.
proc char::internal_nodes {netlist cell} {
    set handle [open $netlist]
    set lines [split [read $handle] \n]
    close $handle
    set ports [char::ports $netlist $cell]
    set nodes {}
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index $line 0] eq "*"} continue
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        switch -glob -- $first {
            x* {
                set terminals {}
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} break
                    lappend terminals $field
                }
                set model [lindex $terminals end]
                if {$model ni {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}} {
                    error "$netlist: $cell instantiates $model, which is not a transistor of the kit"
                }
                set terminals [lrange $terminals 0 end-1]
            }
            c* - r* { set terminals [lrange $fields 1 2] }
            default { error "$netlist: unknown element in $cell: $line" }
        }
        foreach node $terminals {
            if {![regexp {^\w+$} $node]} {
                error "$netlist: node name '$node' in $cell"
            }
            if {$node ni $ports && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    if {[llength $nodes] == 0} {
        error "$netlist: no inner node in $cell"
    }
    return $nodes
}

# SETUP AND HOLD
# The setup bracket reaches 3 FO4 and both full ramps from the clock edge,
# and its near end has the data cross one FO4 after the clock ramp has
# ended. The job searches each data edge in turn, the second warm-started
# from the first's least-D-Q time. The hold probes keep the first transition
# at the least D-Q, or at the end of a latch's plateau, rounded to whole ps
# as the sweep of tests/second.test places it, and scan the grid from its
# safe end; the captured output's transition that places the safe
# end is a flip-flop's with early data (one FO4 past the far end of the
# setup bracket) and a latch's at the end of its plateau, because a latch's
# output follows early data while it is transparent. The hold grid never
# reaches past the first transition.
#
# The paper benches run the same searches on their own decks: a job may
# name its own session opener and probe, each called as char's are.
proc char::search_job {job} {
    variable search_session
    set opener char::probe_session
    set prober char::search_probe
    if {[dict exists $job opener]} {
        set opener [dict get $job opener]
        set prober [dict get $job prober]
    }
    set fo4 [dict get $job fo4 delay]
    set dataSlew [dict get $job data_slew]
    set dataRamp [char::ramp $dataSlew]
    set clockRamp [char::ramp [dict get $job clock_slew]]
    set reach [char::search::reach $fo4 $dataRamp $clockRamp]
    set slope [expr {[dict get $job kind] eq "ff" ? 1 : 0}]
    set step [char::search::grid_step $fo4 $dataSlew]

    set results [dict create]
    set warm ""
    foreach edge [dict get $job edges] {
        set edgeJob [dict replace $job edge $edge]
        set search_session [$opener $edgeJob]
        set probe [list $prober ::char::search_session $edgeJob]
        set setup [char::search::setup $probe [char::search::near_end $fo4 $clockRamp] $reach $fo4 $slope $warm]
        set least [dict get $setup least]
        set first [dict get $setup least_time]
        set output [dict get $setup early_output]
        if {[dict get $job kind] eq "latch"} {
            lassign [char::search::plateau_end [dict get $setup history] $least] first firstDq
            set output [expr {$firstDq - $first}]
        }
        set first [char::search::whole_ps $first]
        set warm [dict get $setup least_time]

        set safe [char::search::safe_end $step $dataRamp $output $fo4 $first]
        set probe [list $prober ::char::search_session $edgeJob $first]
        set hold [char::search::hold $probe $step $safe [expr {max(-$reach, -$first)}] $least]
        set iterations [expr {[dict get $search_session prepare_traniter] + [dict get $search_session traniter]}]
        char::close_session search_session
        dict set results [expr {$edge ? "rise" : "fall"}] [dict merge [dict remove $setup history] \
            [dict remove $hold history] [dict create first $first output $output iterations $iterations]]
    }
    return $results
}

# JOB FILES
# A job is a dict in job.tcl of its folder; its result goes to result.tcl.
proc char::run_job {path} {
    set handle [open $path]
    set job [read $handle]
    close $handle
    set name [dict get $job cell]
    if {[dict get $job type] ne "fo4" && ![dict exists $job kit]} {
        dasizer::load $name
    }
    set start [clock milliseconds]
    switch -- [dict get $job type] {
        fo4 { set result [char::fo4_job $job] }
        output { set result [char::output_job $job] }
        states { set result [char::states_job $job] }
        arcs { set result [char::arcs_job $job] }
        clocked { set result [char::clocked_job $job] }
        inputs { set result [char::inputs_job $job] }
        search { set result [char::search_job $job] }
        default { error "$path: unknown job type [dict get $job type]" }
    }
    set times [file join [file dirname $path] time.txt]
    set handle [open $times w]
    puts $handle [dict create wall_ms [expr {[clock milliseconds] - $start}] cpu_ms [char::cpu_ms]]
    close $handle
    set output [file join [file dirname $path] result.tcl]
    set handle [open $output.part w]
    puts $handle $result
    close $handle
    file rename -force $output.part $output
    return $output
}

# CPU TIME
# The job's own CPU time and that of the ngspice processes it has closed,
# from /proc, in ms.
proc char::cpu_ms {} {
    set path /proc/self/stat
    if {[catch {open $path} handle]} {
        error "cannot read $path for the CPU time: $handle"
    }
    set text [read $handle]
    close $handle
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set ticks [lrange $fields 11 14]
    if {[llength $ticks] != 4} {
        error "$path: no CPU times in '$text'"
    }
    foreach tick $ticks {
        if {![string is entier -strict $tick]} {
            error "$path: no CPU times in '$text'"
        }
    }
    if {[catch {exec getconf CLK_TCK} rate] || ![string is integer -strict $rate] || $rate <= 0} {
        error "cannot read the clock tick rate (getconf CLK_TCK)"
    }
    return [expr {([tcl::mathop::+ {*}$ticks] * 1000) / $rate}]
}
