namespace eval char {
    variable index_sizes {slew 5 load 5 constraint 3}
    variable delay_types {combinational rising_edge falling_edge}
    variable constraint_types {setup_rising hold_rising setup_falling hold_falling}
    variable senses {positive_unate negative_unate non_unate}
    variable first_line "/* Written by char/liberty.tcl from ngspice runs on the netlists that signoff extract writes. Do not edit. */"
}

# FAULTS
# Every message starts with the cell and the group, and names the table when
# there is one.

proc char::fail {cell args} {
    set parts {}
    foreach part $args {
        if {$part ne ""} {
            lappend parts $part
        }
    }
    error "cell $cell: [join $parts {: }]"
}

# Tcl's own test for a double also takes Inf, NaN and hexadecimal, and expr
# reads an integer with a leading zero as octal, so both are refused here.
proc char::is_number {value} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && ![regexp {^[-+]?0[0-9]+$} $value]}]
}

proc char::check_dict {cell group value} {
    if {[catch {dict size $value}]} {
        char::fail $cell $group "'$value' is not a dict"
    }
}

proc char::need {cell group values key} {
    if {![dict exists $values $key]} {
        char::fail $cell $group "$key is missing"
    }
    return [dict get $values $key]
}

proc char::need_number {cell group values key} {
    set value [char::need $cell $group $values $key]
    if {![char::is_number $value]} {
        char::fail $cell $group $key "'$value' is not a number"
    }
    return $value
}

proc char::check_values {cell group table values count what} {
    if {[catch {llength $values} length]} {
        char::fail $cell $group $table "$what is not a list"
    }
    if {$length != $count} {
        char::fail $cell $group $table "$what has $length values, not $count"
    }
    set position 0
    foreach value $values {
        incr position
        if {![char::is_number $value]} {
            char::fail $cell $group $table "$what, value $position is '$value', not a number"
        }
    }
}

proc char::check_grid {cell group table values rows columns} {
    if {[catch {llength $values} length]} {
        char::fail $cell $group $table "not a list of rows"
    }
    if {$length != $rows} {
        char::fail $cell $group $table "$length rows, not $rows"
    }
    set row 0
    foreach values $values {
        incr row
        char::check_values $cell $group $table $values $columns "row $row"
    }
}

# A state dict such as {CLK 0 D 1} becomes the Liberty condition !CLK&D.
proc char::condition {cell group pins state} {
    char::check_dict $cell $group $state
    set terms {}
    dict for {pin level} $state {
        if {![dict exists $pins $pin]} {
            char::fail $cell $group "the state names $pin, which is no pin of the cell"
        }
        if {$level ni {0 1}} {
            char::fail $cell $group "the state gives $pin the level '$level', not 0 or 1"
        }
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# CELL CHECKS

proc char::check_index {cell index} {
    variable index_sizes
    char::check_dict $cell index $index
    dict for {axis count} $index_sizes {
        set values [char::need $cell index $index $axis]
        char::check_values $cell index $axis $values $count "the index"
        for {set i 1} {$i < $count} {incr i} {
            if {[lindex $values $i] <= [lindex $values $i-1]} {
                char::fail $cell index $axis "the index does not rise: $values"
            }
        }
    }
    foreach axis {slew constraint} {
        if {[lindex [dict get $index $axis] 0] <= 0} {
            char::fail $cell index $axis "the index starts at zero or below"
        }
    }
    if {[lindex [dict get $index load] 0] < 0} {
        char::fail $cell index load "the index starts below zero"
    }
}

proc char::check_pins {cell pins} {
    char::check_dict $cell pins $pins
    if {[dict size $pins] == 0} {
        char::fail $cell pins "the cell has no pins"
    }
    dict for {pin values} $pins {
        set group "pin $pin"
        char::check_dict $cell $group $values
        set direction [char::need $cell $group $values direction]
        switch -- $direction {
            input {
                foreach key {rise_capacitance fall_capacitance} {
                    char::need_number $cell $group $values $key
                }
                foreach key {rise_capacitance_range fall_capacitance_range} {
                    if {[dict exists $values $key]} {
                        char::check_values $cell $group $key [dict get $values $key] 2 "the range"
                    }
                }
                if {[dict exists $values clock] && ![string is boolean -strict [dict get $values clock]]} {
                    char::fail $cell $group clock "'[dict get $values clock]' is not 0 or 1"
                }
                if {[dict exists $values max_transition]} {
                    char::need_number $cell $group $values max_transition
                }
            }
            output {
                if {[string trim [char::need $cell $group $values function]] eq ""} {
                    char::fail $cell $group "the function is empty"
                }
                if {[dict exists $values max_capacitance]} {
                    char::need_number $cell $group $values max_capacitance
                }
            }
            default {
                char::fail $cell $group "direction '$direction' is neither input nor output"
            }
        }
    }
}

proc char::check_sequential {cell sequential} {
    if {$sequential eq ""} {
        return
    }
    char::check_dict $cell sequential $sequential
    set kinds {}
    foreach kind {ff latch} {
        if {[dict exists $sequential $kind]} {
            lappend kinds $kind
        }
    }
    if {[llength $kinds] != 1} {
        char::fail $cell sequential "it must hold exactly one of ff and latch"
    }
    set kind [lindex $kinds 0]
    set keys [dict get {ff {next_state clocked_on} latch {data_in enable}} $kind]
    set names [dict get $sequential $kind]
    if {[llength $names] != 2} {
        char::fail $cell $kind "it must name two states, not '$names'"
    }
    foreach key $keys {
        if {[string trim [char::need $cell $kind $sequential $key]] eq ""} {
            char::fail $cell $kind "$key is empty"
        }
    }
    foreach key [dict keys $sequential] {
        if {$key ne $kind && $key ni $keys} {
            char::fail $cell $kind "unknown key $key"
        }
    }
}

proc char::check_leakage {cell pins leakage} {
    if {[llength $leakage] == 0} {
        char::fail $cell leakage "no leakage state is given"
    }
    set position 0
    foreach entry $leakage {
        set group "leakage [incr position]"
        char::check_dict $cell $group $entry
        char::condition $cell $group $pins [char::need $cell $group $entry state]
        char::need_number $cell $group $entry value
    }
}

proc char::timing_group {arc position} {
    foreach key {pin related type} {
        if {![dict exists $arc $key]} {
            return "timing $position"
        }
    }
    return "timing of [dict get $arc pin] from [dict get $arc related] ([dict get $arc type])"
}

proc char::power_group {arc position} {
    if {![dict exists $arc pin]} {
        return "internal_power $position"
    }
    if {[dict exists $arc related]} {
        return "internal_power of [dict get $arc pin] from [dict get $arc related]"
    }
    return "internal_power of [dict get $arc pin] (passive)"
}

proc char::check_timing {cell pins timing} {
    variable delay_types
    variable constraint_types
    variable senses
    set pairs [dict create]
    set position 0
    foreach arc $timing {
        incr position
        char::check_dict $cell "timing $position" $arc
        set group [char::timing_group $arc $position]
        foreach key {pin related type} {
            set $key [char::need $cell $group $arc $key]
        }
        if {![dict exists $pins $pin]} {
            char::fail $cell $group "$pin is no pin of the cell"
        }
        if {![dict exists $pins $related] || [dict get $pins $related direction] ne "input"} {
            char::fail $cell $group "$related is no input pin of the cell"
        }
        if {[dict exists $arc when]} {
            set when [char::condition $cell $group $pins [dict get $arc when]]
            if {$when ne ""} {
                append group " when $when"
            }
        }
        set direction [dict get $pins $pin direction]
        if {$type in $delay_types} {
            if {$direction ne "output"} {
                char::fail $cell $group "a delay arc must end on an output, and $pin is an $direction"
            }
            set sense [char::need $cell $group $arc sense]
            if {$sense ni $senses} {
                char::fail $cell $group "sense '$sense' is not one of [join $senses {, }]"
            }
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                char::check_grid $cell $group $table [char::need $cell $group $arc $table] 5 5
            }
        } elseif {$type in $constraint_types} {
            if {$direction ne "input"} {
                char::fail $cell $group "a constraint must be on an input, and $pin is an $direction"
            }
            foreach table {rise_constraint fall_constraint} {
                char::check_grid $cell $group $table [char::need $cell $group $arc $table] 3 3
            }
        } else {
            char::fail $cell $group "type '$type' is not one of [join [concat $delay_types $constraint_types] {, }]"
        }
        if {$type in $delay_types} {
            dict lappend pairs [list $pin $related $type] $sense
        }
    }

    # A pin pair has one delay group, or one of each unate sense.
    dict for {pair pairSenses} $pairs {
        if {[llength $pairSenses] == 1 || [lsort $pairSenses] eq {negative_unate positive_unate}} continue
        lassign $pair pin related type
        char::fail $cell "timing of $pin from $related ($type)" \
            "groups of the senses [join $pairSenses {, }], where one group or one of each unate sense is allowed"
    }
}

proc char::check_power {cell pins power} {
    set position 0
    foreach arc $power {
        incr position
        char::check_dict $cell "internal_power $position" $arc
        set group [char::power_group $arc $position]
        set pin [char::need $cell $group $arc pin]
        if {![dict exists $pins $pin]} {
            char::fail $cell $group "$pin is no pin of the cell"
        }
        if {[dict exists $arc when]} {
            set when [char::condition $cell $group $pins [dict get $arc when]]
            if {$when ne ""} {
                append group " when $when"
            }
        }
        if {[dict exists $arc related]} {
            set related [dict get $arc related]
            if {![dict exists $pins $related] || [dict get $pins $related direction] ne "input"} {
                char::fail $cell $group "$related is no input pin of the cell"
            }
            if {[dict get $pins $pin direction] ne "output"} {
                char::fail $cell $group "a power arc with a related pin must end on an output"
            }
            foreach table {rise_power fall_power} {
                char::check_grid $cell $group $table [char::need $cell $group $arc $table] 5 5
            }
        } else {
            foreach table {rise_power fall_power} {
                char::check_values $cell $group $table [char::need $cell $group $arc $table] 5 "the table"
            }
        }
    }
}

proc char::check_cell {cell} {
    if {[catch {dict size $cell}] || ![dict exists $cell cell]} {
        error "a cell dict without a cell name: [string range $cell 0 60]"
    }
    set name [dict get $cell cell]
    foreach key {area index pins leakage timing power} {
        char::need $name "" $cell $key
    }
    char::need_number $name "" $cell area
    char::check_index $name [dict get $cell index]
    set pins [dict get $cell pins]
    char::check_pins $name $pins
    if {[dict exists $cell sequential]} {
        char::check_sequential $name [dict get $cell sequential]
    }
    char::check_leakage $name $pins [dict get $cell leakage]
    char::check_timing $name $pins [dict get $cell timing]
    char::check_power $name $pins [dict get $cell power]
}

proc char::check_corner {corner} {
    if {[catch {dict size $corner}]} {
        error "corner: '$corner' is not a dict"
    }
    if {![dict exists $corner name] || [dict get $corner name] eq ""} {
        error "corner: name is missing"
    }
    set name [dict get $corner name]
    foreach key {vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner $name: $key is missing"
        }
        if {![char::is_number [dict get $corner $key]]} {
            error "corner $name: $key '[dict get $corner $key]' is not a number"
        }
    }
}

# LIBERTY TEXT

proc char::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

proc char::numbers {values} {
    return [join [lmap value $values {char::number $value}] ", "]
}

proc char::table_lines {indent kind template rows index1 {index2 ""}} {
    set inner "$indent  "
    set lines [list "$indent$kind ($template) \{"]
    lappend lines "${inner}index_1 (\"[char::numbers $index1]\");"
    if {$index2 ne ""} {
        lappend lines "${inner}index_2 (\"[char::numbers $index2]\");"
    }
    lappend lines "${inner}values ( \\"
    set last [expr {[llength $rows] - 1}]
    for {set row 0} {$row <= $last} {incr row} {
        set tail [expr {$row < $last ? ", \\" : " \\"}]
        lappend lines "$inner  \"[char::numbers [lindex $rows $row]]\"$tail"
    }
    lappend lines "${inner});" "$indent\}"
    return $lines
}

proc char::header_lines {corner index} {
    set library dasizer_[dict get $corner name]
    set vdd [char::number [dict get $corner vdd]]
    set temp [char::number [dict get $corner temp]]
    set slews [dict get $index slew]
    set loads [dict get $index load]
    set lines [list "library ($library) \{"]
    foreach line [list \
            "delay_model : table_lookup;" \
            "time_unit : \"1ns\";" \
            "voltage_unit : \"1V\";" \
            "current_unit : \"1uA\";" \
            "leakage_power_unit : \"1pW\";" \
            "pulling_resistance_unit : \"1kohm\";" \
            "capacitive_load_unit (1, pf);" \
            "input_threshold_pct_rise : 50;" \
            "input_threshold_pct_fall : 50;" \
            "output_threshold_pct_rise : 50;" \
            "output_threshold_pct_fall : 50;" \
            "slew_lower_threshold_pct_rise : 20;" \
            "slew_lower_threshold_pct_fall : 20;" \
            "slew_upper_threshold_pct_rise : 80;" \
            "slew_upper_threshold_pct_fall : 80;" \
            "slew_derate_from_library : 1;" \
            "nom_process : 1;" \
            "nom_voltage : $vdd;" \
            "nom_temperature : $temp;" \
            "operating_conditions ($library) \{" \
            "  process : 1;" \
            "  temperature : $temp;" \
            "  voltage : $vdd;" \
            "\}" \
            "default_operating_conditions : $library;" \
            "default_max_transition : [char::number [lindex $slews end]];" \
            "default_max_capacitance : [char::number [lindex $loads end]];"] {
        lappend lines "  $line"
    }

    # TEMPLATES
    foreach {kind name variables} {
        lu_table_template delay_template_5x5 {input_net_transition slew total_output_net_capacitance load}
        power_lut_template power_template_5x5 {input_transition_time slew total_output_net_capacitance load}
        power_lut_template passive_template_5 {input_transition_time slew}
        lu_table_template constraint_template_3x3 {constrained_pin_transition constraint related_pin_transition constraint}
    } {
        lappend lines "  $kind ($name) \{"
        set number 0
        foreach {variable axis} $variables {
            lappend lines "    variable_[incr number] : $variable;"
        }
        set number 0
        foreach {variable axis} $variables {
            lappend lines "    index_[incr number] (\"[char::numbers [dict get $index $axis]]\");"
        }
        lappend lines "  \}"
    }
    return $lines
}

proc char::when_lines {cell arc} {
    if {![dict exists $arc when]} {
        return {}
    }
    set when [char::condition [dict get $cell cell] when [dict get $cell pins] [dict get $arc when]]
    if {$when eq ""} {
        return {}
    }
    return [list "        when : \"$when\";"]
}

proc char::timing_lines {cell arc} {
    variable constraint_types
    set index [dict get $cell index]
    set type [dict get $arc type]
    set lines [list "      timing () \{" "        related_pin : \"[dict get $arc related]\";"]
    if {$type ni $constraint_types} {
        lappend lines "        timing_sense : [dict get $arc sense];"
    }
    lappend lines "        timing_type : $type;"
    lappend lines {*}[char::when_lines $cell $arc]
    if {$type in $constraint_types} {
        foreach table {rise_constraint fall_constraint} {
            lappend lines {*}[char::table_lines "        " $table constraint_template_3x3 \
                [dict get $arc $table] [dict get $index constraint] [dict get $index constraint]]
        }
    } else {
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines {*}[char::table_lines "        " $table delay_template_5x5 \
                [dict get $arc $table] [dict get $index slew] [dict get $index load]]
        }
    }
    lappend lines "      \}"
    return $lines
}

# UNCONDITIONAL DELAY GROUPS
# OpenSTA disables an arc whose when the constants on the other pins rule
# out, so every pin pair keeps a delay group without one. A pair with one
# group, whose tables are those of its slowest side state, is written
# without its when. A binate input's two groups keep theirs, and a non_unate
# group without a when follows them.
proc char::delay_groups {timing} {
    variable delay_types
    set pairs [dict create]
    foreach arc $timing {
        if {[dict get $arc type] in $delay_types} {
            dict lappend pairs [list [dict get $arc pin] [dict get $arc related] [dict get $arc type]] $arc
        }
    }
    set groups {}
    foreach arc $timing {
        if {[dict get $arc type] ni $delay_types} {
            lappend groups $arc
            continue
        }
        set pair [list [dict get $arc pin] [dict get $arc related] [dict get $arc type]]
        if {![dict exists $pairs $pair]} continue
        set members [dict get $pairs $pair]
        dict unset pairs $pair
        if {[llength $members] == 1} {
            lappend groups [dict remove $arc when]
            continue
        }
        lassign $members positive negative
        if {[dict get $positive sense] ne "positive_unate"} {
            lassign $members negative positive
        }
        lappend groups {*}$members [char::slower_group $positive $negative]
    }
    return $groups
}

# At each point and output edge the delay and transition of the slower of
# the two groups.
proc char::slower_group {positive negative} {
    set group [dict create pin [dict get $positive pin] related [dict get $positive related] \
        type [dict get $positive type] sense non_unate]
    foreach {delay transition} {cell_rise rise_transition cell_fall fall_transition} {
        set delays {}
        set transitions {}
        foreach positiveRow [dict get $positive $delay] negativeRow [dict get $negative $delay] \
                positiveSlews [dict get $positive $transition] negativeSlews [dict get $negative $transition] {
            set delayRow {}
            set slewRow {}
            foreach positiveDelay $positiveRow negativeDelay $negativeRow \
                    positiveSlew $positiveSlews negativeSlew $negativeSlews {
                if {$negativeDelay > $positiveDelay} {
                    lappend delayRow $negativeDelay
                    lappend slewRow $negativeSlew
                } else {
                    lappend delayRow $positiveDelay
                    lappend slewRow $positiveSlew
                }
            }
            lappend delays $delayRow
            lappend transitions $slewRow
        }
        dict set group $delay $delays
        dict set group $transition $transitions
    }
    return $group
}

proc char::power_lines {cell arc} {
    set index [dict get $cell index]
    set lines [list "      internal_power () \{"]
    if {[dict exists $arc related]} {
        lappend lines "        related_pin : \"[dict get $arc related]\";"
    }
    lappend lines {*}[char::when_lines $cell $arc]
    foreach table {rise_power fall_power} {
        if {[dict exists $arc related]} {
            lappend lines {*}[char::table_lines "        " $table power_template_5x5 \
                [dict get $arc $table] [dict get $index slew] [dict get $index load]]
        } else {
            lappend lines {*}[char::table_lines "        " $table passive_template_5 \
                [list [dict get $arc $table]] [dict get $index slew]]
        }
    }
    lappend lines "      \}"
    return $lines
}

proc char::pin_lines {cell pin} {
    set index [dict get $cell index]
    set values [dict get $cell pins $pin]
    set lines [list "    pin ($pin) \{"]
    if {[dict get $values direction] eq "input"} {
        set rise [dict get $values rise_capacitance]
        set fall [dict get $values fall_capacitance]
        set limit [lindex [dict get $index slew] end]
        if {[dict exists $values max_transition]} {
            set limit [dict get $values max_transition]
        }
        lappend lines "      direction : input;"
        if {[dict exists $values clock] && [dict get $values clock]} {
            lappend lines "      clock : true;"
        }
        lappend lines "      max_transition : [char::number $limit];"
        lappend lines "      capacitance : [char::number [expr {max($rise, $fall)}]];"
        foreach edge {rise fall} {
            lappend lines "      ${edge}_capacitance : [char::number [dict get $values ${edge}_capacitance]];"
            if {[dict exists $values ${edge}_capacitance_range]} {
                lappend lines "      ${edge}_capacitance_range ([char::numbers [dict get $values ${edge}_capacitance_range]]);"
            }
        }
    } else {
        set limit [lindex [dict get $index load] end]
        if {[dict exists $values max_capacitance]} {
            set limit [dict get $values max_capacitance]
        }
        lappend lines "      direction : output;"
        lappend lines "      function : \"[dict get $values function]\";"
        lappend lines "      max_capacitance : [char::number $limit];"
    }
    foreach arc [char::delay_groups [dict get $cell timing]] {
        if {[dict get $arc pin] eq $pin} {
            lappend lines {*}[char::timing_lines $cell $arc]
        }
    }
    foreach arc [dict get $cell power] {
        if {[dict get $arc pin] eq $pin} {
            lappend lines {*}[char::power_lines $cell $arc]
        }
    }
    lappend lines "    \}"
    return $lines
}

proc char::cell_lines {cell} {
    set name [dict get $cell cell]
    set pins [dict get $cell pins]
    set leakage [dict get $cell leakage]
    set total 0.0
    foreach entry $leakage {
        set total [expr {$total + [dict get $entry value]}]
    }
    set lines [list "  cell ($name) \{"]
    lappend lines "    area : [char::number [dict get $cell area]];"
    lappend lines "    cell_leakage_power : [char::number [expr {$total / [llength $leakage]}]];"
    foreach entry $leakage {
        lappend lines "    leakage_power () \{"
        lappend lines "      value : [char::number [dict get $entry value]];"
        set when [char::condition $name leakage $pins [dict get $entry state]]
        if {$when ne ""} {
            lappend lines "      when : \"$when\";"
        }
        lappend lines "    \}"
    }

    # STORAGE
    set sequential {}
    if {[dict exists $cell sequential]} {
        set sequential [dict get $cell sequential]
    }
    if {$sequential ne ""} {
        if {[dict exists $sequential ff]} {
            set kind ff
            set keys {next_state clocked_on}
        } else {
            set kind latch
            set keys {enable data_in}
        }
        lappend lines "    $kind ([join [dict get $sequential $kind] {, }]) \{"
        foreach key $keys {
            lappend lines "      $key : \"[dict get $sequential $key]\";"
        }
        lappend lines "    \}"
    }

    foreach pin [dict keys $pins] {
        lappend lines {*}[char::pin_lines $cell $pin]
    }
    lappend lines "  \}"
    return $lines
}

proc char::same_numbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

proc char::liberty {corner cells} {
    variable first_line
    variable index_sizes
    char::check_corner $corner
    if {[llength $cells] == 0} {
        error "corner [dict get $corner name]: no cells are given"
    }
    set names {}
    foreach cell $cells {
        char::check_cell $cell
        set name [dict get $cell cell]
        if {$name in $names} {
            error "cell $name is given twice"
        }
        lappend names $name
    }

    # The templates take the first cell's index, which every other cell must share.
    set first [lindex $cells 0]
    set index [dict get $first index]
    foreach cell [lrange $cells 1 end] {
        foreach axis [dict keys $index_sizes] {
            if {![char::same_numbers [dict get $index $axis] [dict get $cell index $axis]]} {
                char::fail [dict get $cell cell] index $axis \
                    "[dict get $cell index $axis] differs from [dict get $index $axis] of [dict get $first cell]"
            }
        }
    }

    set lines [list $first_line {*}[char::header_lines $corner $index]]
    foreach cell $cells {
        lappend lines {*}[char::cell_lines $cell]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# The text is built in full before the file is opened, and a temporary file
# is renamed over the path, so a fault leaves no file and no half-written one.
proc char::write_text {path text} {
    file mkdir [file dirname $path]
    set temporary "$path.[pid].tmp"
    set handle [open $temporary w]
    try {
        fconfigure $handle -translation lf
        puts -nonewline $handle $text
    } finally {
        close $handle
    }
    file rename -force $temporary $path
    return $path
}

proc char::write_liberty {corner cells path} {
    return [char::write_text $path [char::liberty $corner $cells]]
}

# SPECIFY

proc char::locate {index value} {
    set last [expr {[llength $index] - 2}]
    for {set i 0} {$i < $last && $value > [lindex $index $i+1]} {incr i} {}
    set low [lindex $index $i]
    set high [lindex $index $i+1]
    return [list $i [expr {($value - $low) / ($high - $low)}]]
}

proc char::interpolate {table index1 index2 x y} {
    lassign [char::locate $index1 $x] i t
    lassign [char::locate $index2 $y] j u
    set a [lindex $table $i $j]
    set b [lindex $table $i $j+1]
    set c [lindex $table $i+1 $j]
    set d [lindex $table $i+1 $j+1]
    return [expr {(1 - $t) * (1 - $u) * $a + (1 - $t) * $u * $b + $t * (1 - $u) * $c + $t * $u * $d}]
}

proc char::check_point {cell what value index axis} {
    if {![char::is_number $value]} {
        char::fail $cell specify "bench $what '$value' is not a number"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        char::fail $cell specify "bench $what $value lies outside the $axis index, [lindex $index 0] to [lindex $index end]"
    }
}

proc char::delay {value} {
    set text [format %.4f $value]
    if {$text eq "-0.0000"} {
        return 0.0000
    }
    return $text
}

# A function without its spaces and without the parentheses that enclose
# all of it, however deep: ((IQ)) is IQ, and (A)&(B) stays as it is.
proc char::bare {expression} {
    set text [string map {" " "" "\t" ""} $expression]
    while {[string index $text 0] eq "(" && [char::closing $text] == [string length $text] - 1} {
        set text [string range $text 1 end-1]
    }
    return $text
}

# The index of the parenthesis that closes the one at the start, or -1.
proc char::closing {text} {
    set depth 0
    for {set index 0} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            ( {
                incr depth
            }
            ) {
                incr depth -1
                if {$depth == 0} {
                    return $index
                }
            }
        }
    }
    return -1
}

# Returns the data pin, the state and its inverse of the ff or latch group.
proc char::storage {cell} {
    set name [dict get $cell cell]
    if {![dict exists $cell sequential] || [dict get $cell sequential] eq ""} {
        char::fail $name sequential "an edge arc needs a ff or latch group"
    }
    set sequential [dict get $cell sequential]
    foreach {kind key} {ff next_state latch data_in} {
        if {[dict exists $sequential $kind]} {
            set data [dict get $sequential $key]
            if {![dict exists $cell pins $data]} {
                char::fail $name $kind "$key '$data' is no pin, so it cannot be the data of an edge path"
            }
            return [list $data {*}[dict get $sequential $kind]]
        }
    }
}

# The polarity of an edge path is + when the output is the stored state and -
# when it is the inverse.
proc char::polarity {cell pin} {
    set function [char::bare [dict get $cell pins $pin function]]
    lassign [char::storage $cell] data state inverse
    if {$function in [list $state "!$inverse"]} {
        return +
    }
    if {$function in [list $inverse "!$state"]} {
        return -
    }
    char::fail [dict get $cell cell] "pin $pin" "function '$function' is neither $state nor $inverse, so the edge path has no polarity"
}

proc char::specify_lines {cell slew load} {
    variable delay_types
    set name [dict get $cell cell]
    set index [dict get $cell index]
    char::check_point $name slew $slew [dict get $index slew] slew
    char::check_point $name load $load [dict get $index load] load

    # Groups that share a pin pair, such as a select pin's positive and
    # negative groups, are written as one path with the greater delays.
    set paths [dict create]
    set limits [dict create]
    foreach arc [dict get $cell timing] {
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        set type [dict get $arc type]
        if {$type in $delay_types} {
            set edge [dict get {combinational "" rising_edge posedge falling_edge negedge} $type]
            set key [list $edge $related $pin]
            foreach table {cell_rise cell_fall} {
                set value [char::interpolate [dict get $arc $table] [dict get $index slew] [dict get $index load] $slew $load]
                if {![dict exists $paths $key $table] || $value > [dict get $paths $key $table]} {
                    dict set paths $key $table $value
                }
            }
        } else {
            char::check_point $name slew $slew [dict get $index constraint] constraint
            lassign [split $type _] check edge
            set key [list [dict get {rising posedge falling negedge} $edge] $related $pin]
            foreach table {rise_constraint fall_constraint} {
                set value [char::interpolate [dict get $arc $table] [dict get $index constraint] [dict get $index constraint] $slew $slew]
                if {![dict exists $limits $key $check] || $value > [dict get $limits $key $check]} {
                    dict set limits $key $check $value
                }
            }
        }
    }

    set lines {}
    dict for {key delays} $paths {
        lassign $key edge related pin
        set values "([char::delay [dict get $delays cell_rise]], [char::delay [dict get $delays cell_fall]])"
        if {$edge eq ""} {
            lappend lines "($related => $pin) = $values;"
        } else {
            set data [lindex [char::storage $cell] 0]
            lappend lines "($edge $related => ($pin [char::polarity $cell $pin]: $data)) = $values;"
        }
    }
    dict for {key checks} $limits {
        lassign $key edge related pin
        foreach check {setup hold} {
            if {![dict exists $checks $check]} {
                char::fail $name "timing of $pin from $related" "a [dict keys $checks] arc on the $edge of $related has no ${check} arc to pair with"
            }
        }
        lappend lines "\$setuphold($edge $related, $pin, [char::delay [dict get $checks setup]], [char::delay [dict get $checks hold]]);"
    }
    return $lines
}

# The block replaces an earlier one where it stands, together with the
# comment line above it, and otherwise goes just before endmodule.
proc char::place_specify {name text block} {
    set lines [split $text \n]
    set module -1
    set end -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {$module < 0 && [regexp {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} $line -> found] && $found eq $name} {
            set module $i
        } elseif {$module >= 0 && [regexp {^\s*endmodule\M} $line]} {
            set end $i
            break
        }
    }
    if {$module < 0} {
        error "no module $name"
    }
    if {$end < 0} {
        error "module $name has no endmodule line"
    }

    set at $end
    for {set i $module} {$i < $end} {incr i} {
        if {[regexp {^\s*specify\s*$} [lindex $lines $i]]} {
            set last $i
            while {$last < $end && ![regexp {^\s*endspecify\s*$} [lindex $lines $last]]} {
                incr last
            }
            if {$last == $end} {
                error "module $name: specify has no endspecify line"
            }
            set at $i
            if {$i > 0 && [regexp {^\s*//.*char/liberty\.tcl} [lindex $lines $i-1]]} {
                set at [expr {$i - 1}]
            }
            set lines [lreplace $lines $at $last]
            break
        }
    }
    if {$at > 0 && [string trim [lindex $lines $at-1]] ne ""} {
        set block [linsert $block 0 ""]
    }
    return [join [linsert $lines $at {*}$block] \n]
}

proc char::specify {cell verilogPath outPath slew load} {
    char::check_cell $cell
    set name [dict get $cell cell]
    set paths [char::specify_lines $cell $slew $load]

    set handle [open $verilogPath]
    set text [read $handle]
    close $handle
    if {![regexp {`timescale\s+1\s*ns\s*/} $text]} {
        error "$verilogPath: the delays are in ns, and the file has no `timescale 1ns"
    }

    set block [list "    // Written by char/liberty.tcl from the typical Liberty at a slew of [char::number $slew] ns and a load of [char::number $load] pF." "    specify"]
    foreach line $paths {
        lappend block "        $line"
    }
    lappend block "    endspecify"
    if {[catch {char::place_specify $name $text $block} result]} {
        error "$verilogPath: $result"
    }
    return [char::write_text $outPath $result]
}
