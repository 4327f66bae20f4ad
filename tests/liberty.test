source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char liberty.tcl]
source [file join $root tests liberty_tables.tcl]

set work [file join $scratch liberty]
file mkdir $work
set typical {name typ_1p20V_25C process tt vdd 1.2 temp 25}

# HELPERS
# A case file is a script whose last command returns the cell dict.
proc read_case {name} {
    global cases
    source [file join $cases char $name.tcl]
}

proc trimmed {text} {
    lmap line [split $text \n] {string trim $line}
}

proc absent_lines {text wanted} {
    set have [trimmed $text]
    set absent {}
    foreach line $wanted {
        if {$line ni $have} {
            lappend absent $line
        }
    }
    return $absent
}

proc pin_attribute {text cell pin key} {
    set place none
    foreach line [trimmed $text] {
        if {$line eq "cell ($cell) \{"} {
            set place cell
        } elseif {$place eq "cell" && $line eq "pin ($pin) \{"} {
            set place pin
        } elseif {$place eq "pin" && [regexp "^$key : (.*);\$" $line -> value]} {
            return $value
        }
    }
    error "no $key in pin $pin of $cell"
}

proc with_arc {cell list position key value} {
    set arcs [dict get $cell $list]
    lset arcs $position [dict replace [lindex $arcs $position] $key $value]
    dict set cell $list $arcs
    return $cell
}

# Runs write_liberty on a path that does not exist, and returns the status,
# the message, whether the path exists and any temporary file left behind.
proc refused {cells} {
    global work typical
    set path [file join $work refused.lib]
    file delete $path
    set status [catch {char::write_liberty $typical $cells $path} message]
    list $status $message [file exists $path] [glob -nocomplain -directory $work *.tmp]
}

proc specify_text {cell model slew load} {
    global work
    set path [file join $work [dict get $cell cell].v]
    file delete $path
    char::specify $cell $model $path $slew $load
    return [contents $path]
}

proc specify_body {text} {
    set body {}
    set inside 0
    foreach line [trimmed $text] {
        if {$line eq "endspecify"} {
            set inside 0
        }
        if {$inside} {
            lappend body $line
        }
        if {$line eq "specify"} {
            set inside 1
        }
    }
    return $body
}

set flop [read_case cfg_dffms_1]
set latch [read_case cfg_lat_1]
set mux [read_case rmux4_1]
set model [file join $root verilog cfg_dffms_1.v]

# LIBRARY
test liberty-library {a library of a flip-flop and a latch holds the header, storage and pin lines} -body {
    set path [file join $work two.lib]
    file delete $path
    char::write_liberty $typical [list $flop $latch] $path
    set text [contents $path]
    list [lindex [split $text \n] 0] [absent_lines $text {
        "library (dasizer_typ_1p20V_25C) \{"
        "delay_model : table_lookup;"
        "time_unit : \"1ns\";"
        "capacitive_load_unit (1, pf);"
        "leakage_power_unit : \"1pW\";"
        "input_threshold_pct_rise : 50;"
        "input_threshold_pct_fall : 50;"
        "output_threshold_pct_rise : 50;"
        "output_threshold_pct_fall : 50;"
        "slew_lower_threshold_pct_rise : 20;"
        "slew_lower_threshold_pct_fall : 20;"
        "slew_upper_threshold_pct_rise : 80;"
        "slew_upper_threshold_pct_fall : 80;"
        "nom_process : 1;"
        "nom_voltage : 1.2;"
        "nom_temperature : 25;"
        "operating_conditions (dasizer_typ_1p20V_25C) \{"
        "default_operating_conditions : dasizer_typ_1p20V_25C;"
        "default_max_transition : 2.5;"
        "default_max_capacitance : 0.3;"
        "lu_table_template (delay_template_5x5) \{"
        "power_lut_template (power_template_5x5) \{"
        "power_lut_template (passive_template_5) \{"
        "lu_table_template (constraint_template_3x3) \{"
        "cell (cfg_dffms_1) \{"
        "area : 39.9168;"
        "ff (IQ, IQN) \{"
        "next_state : \"D\";"
        "clocked_on : \"CLK\";"
        "cell (cfg_lat_1) \{"
        "latch (IQ, IQN) \{"
        "enable : \"GATE\";"
        "data_in : \"D\";"
        "clock : true;"
        "function : \"IQN\";"
        "timing_type : rising_edge;"
        "timing_sense : non_unate;"
        "timing_type : setup_rising;"
        "timing_type : hold_falling;"
        "rise_capacitance_range (0.00133, 0.0016);"
        "when : \"!CLK&D&!Q\";"
        "cell_rise (delay_template_5x5) \{"
        "rise_constraint (constraint_template_3x3) \{"
        "rise_power (passive_template_5) \{"
        "\"0.1124, 0.12, 0.136, 0.184, 0.232\", \\"
    }]
} -result {{/* Written by char/liberty.tcl from ngspice runs on the netlists that signoff extract writes. Do not edit. */} {}}

test liberty-corner {the slow corner sets the nominal and operating conditions} -body {
    set text [char::liberty {name slow_1p08V_125C process ss vdd 1.08 temp 125} [list $latch]]
    absent_lines $text {
        "library (dasizer_slow_1p08V_125C) \{"
        "nom_voltage : 1.08;"
        "nom_temperature : 125;"
        "temperature : 125;"
        "voltage : 1.08;"
        "default_operating_conditions : dasizer_slow_1p08V_125C;"
    }
} -result {}

test liberty-file {write_liberty writes what liberty returns} -body {
    set path [file join $work three.lib]
    char::write_liberty $typical [list $flop $latch $mux] $path
    expr {[contents $path] eq [char::liberty $typical [list $flop $latch $mux]]}
} -result 1

test liberty-limits {max_transition and max_capacitance are the last index values unless given} -body {
    set text [char::liberty $typical [list $flop]]
    list [pin_attribute $text cfg_dffms_1 D max_transition] \
        [pin_attribute $text cfg_dffms_1 Q max_capacitance] \
        [pin_attribute $text cfg_dffms_1 QN max_capacitance]
} -result {2.5 0.3 0.25}

test liberty-digits {numbers are written with 6 significant digits} -body {
    set cell [dict replace $latch area 25.40163987]
    dict set cell pins D rise_capacitance 0.00123456789
    set text [char::liberty $typical [list $cell]]
    list [absent_lines $text {"area : 25.4016;"}] [pin_attribute $text cfg_lat_1 D rise_capacitance]
} -result {{} 0.00123457}

test liberty-negative-zero {a value of -0.0 is written as 0} -body {
    list [char::number -0.0] [char::number -1e-12] [char::delay -0.00001]
} -result {0 -1e-12 0.0000}

# Every table repeats the index of its template on the lines just below its
# own. The three cases hold 94 tables.
test liberty-table-index {every table repeats its index} -body {
    set lines [trimmed [char::liberty $typical [list $flop $latch $mux]]]
    set tables 0
    set faults {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp {^(\w+) \((\w+)_template_\w+\) \{$} $line -> group kind] || [string match *_template $group]} {
            continue
        }
        incr tables
        set wanted [dict get {
            delay {{0.02, 0.1, 0.3, 1, 2.5} {0.001, 0.02, 0.06, 0.18, 0.3}}
            power {{0.02, 0.1, 0.3, 1, 2.5} {0.001, 0.02, 0.06, 0.18, 0.3}}
            passive {{0.02, 0.1, 0.3, 1, 2.5} {}}
            constraint {{0.02, 0.5, 2.5} {0.02, 0.5, 2.5}}
        } $kind]
        set found [list [lindex $lines $i+1] [lindex $lines $i+2]]
        set expected [list "index_1 (\"[lindex $wanted 0]\");"]
        lappend expected [expr {$kind eq "passive" ? "values ( \\" : "index_2 (\"[lindex $wanted 1]\");"}]
        if {$found ne $expected} {
            lappend faults "line [expr {$i + 1}]: $line"
        }
    }
    list $tables $faults
} -result {94 {}}

# FAULTS
# Each fault names the cell, the group and the table, and leaves no file.
test liberty-entry-missing {a row with an entry missing fails} -body {
    set table [dict get [lindex [dict get $flop timing] 0] cell_rise]
    lset table 2 [lrange [lindex $table 2] 0 3]
    refused [list [with_arc $flop timing 0 cell_rise $table] $latch]
} -result {1 {cell cfg_dffms_1: timing of Q from CLK (rising_edge): cell_rise: row 3 has 4 values, not 5} 0 {}}

test liberty-four-rows {a table of 4 rows fails} -body {
    set table [dict get [lindex [dict get $latch timing] 1] fall_transition]
    refused [list $flop [with_arc $latch timing 1 fall_transition [lrange $table 0 3]]]
} -result {1 {cell cfg_lat_1: timing of Q from GATE (rising_edge): fall_transition: 4 rows, not 5} 0 {}}

test liberty-not-number {a value that is not a number fails} -body {
    set table [dict get [lindex [dict get $flop timing] 2] rise_constraint]
    lset table 1 1 0.11x
    refused [list [with_arc $flop timing 2 rise_constraint $table]]
} -result {1 {cell cfg_dffms_1: timing of D from CLK (setup_rising): rise_constraint: row 2, value 2 is '0.11x', not a number} 0 {}}

test liberty-infinite {Inf is not taken as a number} -body {
    set leakage [dict get $latch leakage]
    lset leakage 1 [dict replace [lindex $leakage 1] value Inf]
    refused [list [dict replace $latch leakage $leakage]]
} -result {1 {cell cfg_lat_1: leakage 2: value: 'Inf' is not a number} 0 {}}

test liberty-index-missing {an index without its load axis fails} -body {
    refused [list [dict replace $latch index [dict remove [dict get $latch index] load]]]
} -result {1 {cell cfg_lat_1: index: load is missing} 0 {}}

# A slew or constraint index must start above 0 ps, and a load index at or
# above 0 pF.
foreach {axis values} {slew {0 0.1 0.3 1.0 2.5} constraint {0 0.5 2.5}} {
    test liberty-index-zero-$axis "a $axis index that starts at 0 fails, naming the index" -body {
        refused [list [dict replace $latch index [dict replace [dict get $latch index] $axis $values]]]
    } -result [list 1 "cell cfg_lat_1: index: $axis: the index starts at zero or below" 0 {}]
}

test liberty-index-zero-load {a load index that starts at 0 is written} -body {
    set cell [dict replace $latch index [dict replace [dict get $latch index] load {0 0.02 0.06 0.18 0.3}]]
    lindex [refused [list $cell]] 0
} -result 0

test liberty-no-index {a cell without an index fails} -body {
    refused [list $flop [dict remove $latch index]]
} -result {1 {cell cfg_lat_1: index is missing} 0 {}}

test liberty-index-differs {a second cell with another load index fails} -body {
    set cell $latch
    dict set cell index load {0.001 0.02 0.06 0.18 0.36}
    refused [list $flop $cell]
} -result {1 {cell cfg_lat_1: index: load: 0.001 0.02 0.06 0.18 0.36 differs from 0.001 0.02 0.06 0.18 0.3 of cfg_dffms_1} 0 {}}

test liberty-table-missing {a delay group without its fall_transition fails} -body {
    set timing [dict get $mux timing]
    lset timing 5 [dict remove [lindex $timing 5] fall_transition]
    refused [list [dict replace $mux timing $timing]]
} -result {1 {cell rmux4_1: timing of X from S0 (combinational) when A0&!A1&!S1: fall_transition is missing} 0 {}}

test liberty-passive-short {a passive power vector of 4 values fails} -body {
    set vector [dict get [lindex [dict get $flop power] 3] fall_power]
    refused [list [with_arc $flop power 3 fall_power [lrange $vector 1 end]]]
} -result {1 {cell cfg_dffms_1: internal_power of CLK (passive) when D&Q: fall_power: the table has 4 values, not 5} 0 {}}

test liberty-keeps-file {a failed write leaves an earlier file as it was} -body {
    set path [file join $work kept.lib]
    put $path "earlier\n"
    set cell [with_arc $flop timing 0 cell_fall {}]
    set status [catch {char::write_liberty $typical [list $cell] $path} message]
    list $status $message [contents $path]
} -result {1 {cell cfg_dffms_1: timing of Q from CLK (rising_edge): cell_fall: 0 rows, not 5} {earlier
}}

# UNCONDITIONAL DELAY GROUPS
# The related pin, sense, when and body of each delay group of the pin, read
# back from the written library by the tests' Liberty reader.
proc written_groups {cells cell pin} {
    global work typical
    set path [file join $work groups.lib]
    char::write_liberty $typical $cells $path
    set pinBody [liberty_group [liberty_group [liberty_library $path] cell $cell $path] pin $pin "cell $cell"]
    set groups {}
    foreach {name arguments body} [liberty_groups $pinBody] {
        if {$name eq "timing"} {
            lappend groups [list [liberty_attribute $body related_pin] [liberty_attribute $body timing_sense] \
                [liberty_attribute $body when] $body]
        }
    }
    return $groups
}

proc same_table {first second} {
    expr {[lmap row $first {join $row}] eq [lmap row $second {join $row}]}
}

proc non_unate_group {timing} {
    foreach arc [char::delay_groups $timing] {
        if {[dict get $arc sense] eq "non_unate"} {
            return $arc
        }
    }
    error "no non_unate group"
}

test liberty-mux-groups {every pin pair of the mux keeps a delay group without a when} -body {
    join [lmap group [written_groups [list $mux] rmux4_1 X] {lrange $group 0 2}] \n
} -result {A0 positive_unate {}
A1 positive_unate {}
A2 positive_unate {}
A3 positive_unate {}
S0 positive_unate !A0&A1&!S1
S0 negative_unate A0&!A1&!S1
S0 non_unate {}
S1 positive_unate !A0&A2&!S0
S1 negative_unate A0&!A2&!S0
S1 non_unate {}}

test liberty-lone-group-when {a pair's only group is written without its when} -body {
    set cell [with_arc $mux timing 0 when {A1 1 A2 0 A3 0 S0 0 S1 0}]
    lrange [lindex [written_groups [list $cell] rmux4_1 X] 0] 0 2
} -result {A0 positive_unate {}}

# In the case the positive group of S0 is slower in every rise and the
# negative group in every fall, and both share their transitions.
test liberty-slower-positive-first {the non_unate group takes the slower group's delays} -body {
    set timing [dict get $mux timing]
    set group [non_unate_group $timing]
    list [dict get $group related] \
        [same_table [dict get $group cell_rise] [dict get [lindex $timing 4] cell_rise]] \
        [same_table [dict get $group cell_fall] [dict get [lindex $timing 5] cell_fall]]
} -result {S0 1 1}

test liberty-slower-negative-first {the order of the select groups does not matter} -body {
    set timing [dict get $mux timing]
    set group [non_unate_group [lreplace $timing 4 5 [lindex $timing 5] [lindex $timing 4]]]
    list [dict get $group related] \
        [same_table [dict get $group cell_rise] [dict get [lindex $timing 4] cell_rise]] \
        [same_table [dict get $group cell_fall] [dict get [lindex $timing 5] cell_fall]]
} -result {S0 1 1}

# The negative group's first rise is made 0.00001 ns slower than the
# positive group's 0.1944 and given a transition of its own, so the first
# entry comes from the negative group and the second from the positive.
test liberty-slower-per-point {each entry takes the delay and transition of the slower group at that point} -body {
    set timing [dict get $mux timing]
    set negative [lindex $timing 5]
    dict set negative cell_rise [lreplace [dict get $negative cell_rise] 0 0 \
        [lreplace [lindex [dict get $negative cell_rise] 0] 0 0 0.19441]]
    dict set negative rise_transition [lreplace [dict get $negative rise_transition] 0 0 \
        [lreplace [lindex [dict get $negative rise_transition] 0] 0 0 0.0555]]
    set group [char::slower_group [lindex $timing 4] $negative]
    list [lrange [lindex [dict get $group cell_rise] 0] 0 1] [lrange [lindex [dict get $group rise_transition] 0] 0 1]
} -result {{0.19441 0.2020} {0.0555 0.0482}}

test liberty-slower-written {the written non_unate group holds the slower delays} -body {
    set body [lindex [lsearch -inline -index 1 [written_groups [list $mux] rmux4_1 X] non_unate] 3]
    set rise [liberty_group $body cell_rise delay_template_5x5 "the non_unate group"]
    liberty_numbers [lindex [regexp -all -inline {"[^"]*"} [liberty_attribute $rise values]] 0] "the first row"
} -result {0.1944 0.202 0.218 0.266 0.314}

test liberty-pair-same-sense {two groups of one sense for a pin pair fail} -body {
    set timing [dict get $mux timing]
    set cell [dict replace $mux timing [lreplace $timing 5 5 [dict replace [lindex $timing 5] sense positive_unate]]]
    refused [list $cell]
} -result {1 {cell rmux4_1: timing of X from S0 (combinational): groups of the senses positive_unate, positive_unate, where one group or one of each unate sense is allowed} 0 {}}

test liberty-pair-three {a third group beside a binate pair fails} -body {
    set timing [dict get $mux timing]
    set extra [dict replace [lindex $timing 4] sense non_unate when {}]
    refused [list [dict replace $mux timing [linsert $timing 6 $extra]]]
} -result {1 {cell rmux4_1: timing of X from S0 (combinational): groups of the senses positive_unate, negative_unate, non_unate, where one group or one of each unate sense is allowed} 0 {}}

# LEAKAGE AND CAPACITANCE
test liberty-leakage-mean {cell_leakage_power is the mean of the states} -body {
    set text [char::liberty $typical [list $flop $latch $mux]]
    absent_lines $text {
        "cell_leakage_power : 225;"
        "cell_leakage_power : 160;"
        "cell_leakage_power : 410.467;"
    }
} -result {}

test liberty-capacitance-rise {capacitance is the rise value when it is the greater} -body {
    set cell $latch
    dict set cell pins D rise_capacitance 0.0031
    dict set cell pins D fall_capacitance 0.0024
    pin_attribute [char::liberty $typical [list $cell]] cfg_lat_1 D capacitance
} -result 0.0031

test liberty-capacitance-fall {capacitance is the fall value when it is the greater} -body {
    set cell $latch
    dict set cell pins D rise_capacitance 0.0024
    dict set cell pins D fall_capacitance 0.0031
    pin_attribute [char::liberty $typical [list $cell]] cfg_lat_1 D capacitance
} -result 0.0031

# SPECIFY DELAYS
# At slew 0.1 ns and load 0.06 pF the delays are the entries of row 2 and
# column 3.
test specify-index-point {at an index point the delays are table entries} -body {
    specify_body [specify_text $flop $model 0.1 0.06]
} -result {{(posedge CLK => (Q +: D)) = (0.1450, 0.1522);} {(posedge CLK => (QN -: D)) = (0.1955, 0.1794);} {$setuphold(posedge CLK, D, 0.0970, -0.0170);}}

# Slew 0.04 ns lies a quarter of the way along the first slew interval and
# load 0.04 pF half way along the second load interval, so the weights of
# the four entries are 0.375, 0.375, 0.125 and 0.125. The rise is
# 0.375 * 0.1200 + 0.375 * 0.1360 + 0.125 * 0.1280 + 0.125 * 0.1450
# = 0.13013, and the fall is 0.375 * 0.1327 + 0.375 * 0.1448
# + 0.125 * 0.1394 + 0.125 * 0.1522 = 0.14051.
test specify-between {between points the delays are interpolated bilinearly} -body {
    lindex [specify_body [specify_text $flop $model 0.04 0.04]] 0
} -result {(posedge CLK => (Q +: D)) = (0.1301, 0.1405);}

# A 2 by 2 table read at its far corner gives that entry. One step past it
# (t = u = 2) the table is extended along its last intervals, as OpenSTA
# does: 0.1 - 2 * 0.2 - 2 * 0.3 + 4 * 0.5 = 1.1.
test specify-interpolate-far-corner {a 2 by 2 table at its far corner and one step past} -body {
    set table {{0.10 0.20} {0.30 0.50}}
    lmap point {{0.3 0.03} {0.5 0.05}} {
        format %.4f [char::interpolate $table {0.1 0.3} {0.01 0.03} {*}$point]
    }
} -result {0.5000 1.1000}

# At slew 0.02 ns the constraints are the first entries, and the greater of
# rise and fall is taken: 0.0914 over 0.0716 for setup and -0.0194 over
# -0.0298 for hold.
test specify-setuphold {setup and hold are the greater of rise and fall} -body {
    lindex [specify_body [specify_text $flop $model 0.02 0.001]] end
} -result {$setuphold(posedge CLK, D, 0.0914, -0.0194);}

test specify-latch {a latch has its D path, a GATE edge path and negedge checks} -body {
    specify_body [specify_text $latch [file join $root verilog cfg_lat_1.v] 0.1 0.02]
} -result {{(D => Q) = (0.1100, 0.1014);} {(posedge GATE => (Q +: D)) = (0.1271, 0.1344);} {$setuphold(negedge GATE, D, 0.0720, -0.0140);}}

# At slew 0.1 ns and load 0.02 pF the positive group of S0 has the greater
# rise (0.2100 against 0.1950) and the negative group the greater fall
# (0.1990 against 0.1800).
test specify-select-positive-first {a select pin takes the greater rise and fall of its groups} -body {
    lsearch -inline -all [specify_body [specify_text $mux [file join $root verilog rmux4_1.v] 0.1 0.02]] (S0*
} -result {{(S0 => X) = (0.2100, 0.1990);}}

test specify-select-negative-first {the order of the select groups does not matter} -body {
    set timing [dict get $mux timing]
    set cell [dict replace $mux timing [lreplace $timing 4 5 [lindex $timing 5] [lindex $timing 4]]]
    lsearch -inline -all [specify_body [specify_text $cell [file join $root verilog rmux4_1.v] 0.1 0.02]] (S0*
} -result {{(S0 => X) = (0.2100, 0.1990);}}

test specify-lone-setup {a setup arc without its hold arc fails} -body {
    char::specify [dict replace $flop timing [lrange [dict get $flop timing] 0 2]] $model [file join $work lone.v] 0.1 0.02
} -returnCodes error -result {cell cfg_dffms_1: timing of D from CLK: a setup arc on the posedge of CLK has no hold arc to pair with}

test specify-no-storage {an edge arc in a cell without a ff or latch group fails} -body {
    char::specify [dict replace $flop sequential {}] $model [file join $work no_storage.v] 0.1 0.02
} -returnCodes error -result {cell cfg_dffms_1: sequential: an edge arc needs a ff or latch group}

# FUNCTIONS
test specify-function-parentheses {a function in two pairs of parentheses is its bare name} -body {
    list [char::bare ((IQ))] [char::bare "( (IQN) )"] [char::bare (A)&(B)] [char::bare ((A)&(B))] [char::bare ((IQ)]
} -result {IQ IQN (A)&(B) (A)&(B) ((IQ)}

test specify-function-parentheses-specify {a Q of function ((IQ)) has the delays of IQ} -body {
    set cell $flop
    dict set cell pins Q function ((IQ))
    expr {[specify_body [specify_text $cell $model 0.1 0.06]] eq [specify_body [specify_text $flop $model 0.1 0.06]]}
} -result 1

# SPECIFY LIMITS
# A module whose declaration is the text's first line.
test specify-first-line-module {a module declared on the first line gets its block just before endmodule} -body {
    char::place_specify buf "module buf (A, X);\n    assign X = A;\nendmodule\n" {{    specify} {    endspecify}}
} -result "module buf (A, X);\n    assign X = A;\n\n    specify\n    endspecify\nendmodule\n"

test specify-first-line-module-alone {the same with endmodule on the next line} -body {
    char::place_specify buf "module buf;\nendmodule" {{    specify} {    endspecify}}
} -result "module buf;\n\n    specify\n    endspecify\nendmodule"

test specify-slew-above {a bench slew above the index fails and writes nothing} -body {
    set path [file join $work above.v]
    file delete $path
    set status [catch {char::specify $flop $model $path 3.0 0.02} message]
    list $status $message [file exists $path]
} -result {1 {cell cfg_dffms_1: specify: bench slew 3.0 lies outside the slew index, 0.02 to 2.5} 0}

test specify-load-below {a bench load below the index fails} -body {
    char::specify $flop $model [file join $work below.v] 0.1 0.0005
} -returnCodes error -result {cell cfg_dffms_1: specify: bench load 0.0005 lies outside the load index, 0.001 to 0.3}

test specify-constraint-index {a slew inside the slew index but outside the constraint index fails} -body {
    set cell $flop
    dict set cell index constraint {0.05 0.5 2.5}
    char::specify $cell $model [file join $work constraint.v] 0.03 0.02
} -returnCodes error -result {cell cfg_dffms_1: specify: bench slew 0.03 lies outside the constraint index, 0.05 to 2.5}

# SPECIFY FILE
test specify-rerun {a rerun at the same point gives the same file, and another point comes back} -body {
    set first [file join $work rerun_first.v]
    set second [file join $work rerun_second.v]
    set other [file join $work rerun_other.v]
    set back [file join $work rerun_back.v]
    char::specify $flop $model $first 0.1 0.02
    char::specify $flop $first $second 0.1 0.02
    char::specify $flop $first $other 0.3 0.06
    char::specify $flop $other $back 0.1 0.02
    list [expr {[contents $second] eq [contents $first]}] \
        [expr {[contents $other] eq [contents $first]}] \
        [expr {[contents $back] eq [contents $first]}]
} -result {1 0 1}

test specify-in-place {OUT_PATH may be the model itself} -body {
    set path [file join $work in_place.v]
    file copy -force $model $path
    char::specify $flop $path $path 0.1 0.02
    set once [contents $path]
    char::specify $flop $path $path 0.1 0.02
    expr {[contents $path] eq $once}
} -result 1

set plain "// Case latch.\n`timescale 1ns/1ps\nmodule cfg_lat_1 (D, GATE, Q);\n    input D;\n    input GATE;\n    output Q;\n    reg state;\n\n    assign Q = state;\nendmodule\n// after the module"
set block "    // Written by char/liberty.tcl from the typical Liberty at a slew of 0.1 ns and a load of 0.02 pF.
    specify
        (D => Q) = (0.1100, 0.1014);
        (posedge GATE => (Q +: D)) = (0.1271, 0.1344);
        \$setuphold(negedge GATE, D, 0.0720, -0.0140);
    endspecify"

test specify-rest {the block goes before endmodule and the rest of the file is kept byte for byte} -body {
    set path [file join $work plain.v]
    put $path $plain
    set text [specify_text $latch $path 0.1 0.02]
    expr {$text eq [string map [list "state;\nendmodule" "state;\n\n$block\nendmodule"] $plain]}
} -result 1

test specify-replace {a hand-written block is replaced where it stands} -body {
    set path [file join $work hand.v]
    put $path [string map [list "    reg state;\n" "    reg state;\n    specify\n        (D => Q) = (1, 1);\n    endspecify\n"] $plain]
    set text [specify_text $latch $path 0.1 0.02]
    expr {$text eq [string map [list "    reg state;\n" "    reg state;\n\n$block\n"] $plain]}
} -result 1

test specify-no-timescale {a model without timescale 1ns fails} -body {
    set path [file join $work no_timescale.v]
    put $path [string map {"`timescale 1ns/1ps\n" ""} $plain]
    char::specify $latch $path [file join $work no_timescale_out.v] 0.1 0.02
} -returnCodes error -match glob -result {*no_timescale.v: the delays are in ns, and the file has no `timescale 1ns}

test specify-other-module {a model of another cell fails} -body {
    char::specify $flop [file join $root verilog cfg_lat_1.v] [file join $work other.v] 0.1 0.02
} -returnCodes error -match glob -result {*cfg_lat_1.v: no module cfg_dffms_1}

# READERS
# A missing tool fails the case, because a skipped reader would pass a
# library that no tool has read.
proc tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not on the PATH"
    }
}

set library [file join $work readers.lib]
char::write_liberty $typical [list $flop $latch $mux] $library

test liberty-opensta {OpenSTA reads the library with no warning} -body {
    tool sta
    set script [file join $work read.sta]
    put $script "read_liberty $library\nputs \"CELLS \[llength \[get_lib_cells */*\]\]\"\n"
    lassign [run sta -no_init -no_splash -exit $script] status output
    list $status [complaints $output] [regexp -inline {CELLS \d+} $output]
} -result {0 {} {{CELLS 3}}}

test liberty-yosys {Yosys reads the library with no warning} -body {
    tool yosys
    lassign [run yosys -p "read_liberty -lib $library"] status output
    list $status [complaints $output] [regexp -inline {Imported \d+ cell types} $output]
} -result {0 {} {{Imported 3 cell types}}}

test specify-iverilog {Icarus Verilog reads the models with their blocks} -body {
    tool iverilog
    set faults {}
    foreach cell [list $flop $latch $mux] {
        set name [dict get $cell cell]
        set path [file join $work readers_$name.v]
        char::specify $cell [file join $root verilog $name.v] $path 0.1 0.02
        lassign [run iverilog -o [file join $work readers_$name.vvp] $path] status output
        if {$status != 0 || $output ne ""} {
            lappend faults "$name: $output"
        }
    }
    return $faults
} -result {}

cleanupTests
