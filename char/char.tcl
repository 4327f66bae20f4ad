set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl dasizer.tcl]
foreach part {ngspice benches search cells jobs pool liberty} {
    source [file join $here $part.tcl]
}

namespace eval char {
    variable slew_points {0 1 3 5 6}       ;# of the kit's 7-point delay index
    variable load_points {0 1 3 5 6}
    variable typical typ_1p20V_25C

    # The setup and hold index: 18.6 and 96.6 ps of the kit's delay index
    # and 516.4 ps of its constraint index, each template's index_1.
    variable constraint_points {
        TIMING_DELAY_7x7ds1 0 TIMING_DELAY_7x7ds1 1 CONSTRAINT_4x4 1
    }
}

# KIT INDEX
# The tables take their index points from the kit's Liberty of the corner.
proc char::kit_index {corner} {
    variable slew_points
    variable load_points
    variable constraint_points
    set path [char::kit_liberty $corner]
    set handle [open $path]
    set text [read $handle]
    close $handle

    set axes [dict create]
    foreach template {TIMING_DELAY_7x7ds1 CONSTRAINT_4x4} {
        set pattern [format {lu_table_template \(%s\) \{[^\}]*index_1 \("([^"]*)"\);[^\}]*index_2 \("([^"]*)"\);} $template]
        if {![regexp $pattern $text -> first second]} {
            error "$path: no template $template with two indices"
        }
        dict set axes $template [list [split [string map {" " ""} $first] ,] [split [string map {" " ""} $second] ,]]
    }
    set delay [dict get $axes TIMING_DELAY_7x7ds1]
    set index [dict create \
        slew [lmap point $slew_points {char::pick [lindex $delay 0] $point $path}] \
        load [lmap point $load_points {char::pick [lindex $delay 1] $point $path}]]
    dict set index constraint [lmap {template point} $constraint_points {
        char::pick [lindex [dict get $axes $template] 0] $point $path
    }]
    return $index
}

proc char::pick {values position path} {
    set value [lindex $values $position]
    if {![string is double -strict $value]} {
        error "$path: index point $position is '$value'"
    }
    return $value
}

# CELL LIST
proc char::library_cells {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "$path: no cells list"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} $list]
}

# JOBS
proc char::job_base {cell corner fo4 index folder type name} {
    set netlist [file normalize [file join build extracted $cell.spice]]
    set outputs [char::outputs $cell]
    set probe [dict create]
    foreach pin $outputs {
        dict set probe $pin $pin
    }
    set job [dict create type $type name $name cell $cell corner $corner fo4 $fo4 \
        index [dict map {key values} $index {lmap value $values {expr {$value * ($key eq "load" ? 1e-12 : 1e-9)}}}] \
        netlist $netlist folder [file normalize $folder] \
        inputs [char::inputs $cell] outputs $outputs probe $probe \
        functions [char::liberty_data $cell functions] kind [char::kind $cell]]
    set sequential [char::liberty_data $cell sequential]
    if {$sequential ne ""} {
        set statement [lrange $sequential 2 end]
        if {[dict exists $statement clocked_on]} {
            dict set job clock [dict get $statement clocked_on]
            dict set job data [dict get $statement next_state]
        } else {
            dict set job clock [dict get $statement enable]
            dict set job data [dict get $statement data_in]
        }
    }
    return $job
}

proc char::write_job {job} {
    set folder [dict get $job folder]
    file mkdir $folder
    file delete -force [file join $folder result.tcl]
    set path [file join $folder job.tcl]
    set handle [open $path w]
    puts $handle $job
    close $handle
    return [list "[dict get $job cell]/[dict get $job name] at [dict get $job corner name]" \
        [list [info nameofexecutable] [file join $::here job.tcl] $path] [file join $folder job.log]]
}

proc char::read_result {job} {
    return [char::job_file $job result.tcl result]
}

proc char::job_file {job name what} {
    set path [file join [dict get $job folder] $name]
    if {![file exists $path]} {
        error "no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A stored arcs result must carry the side states that the typical corner
# chose, or the corners' Liberty files would disagree in their groups (a
# result kept from an older run with -write 1, say).
proc char::check_sides {job result} {
    set arcs [dict get $result arcs]
    set groups [dict get $job groups]
    set where "[dict get $job cell] at [dict get $job corner name]"
    if {[llength $arcs] != [llength $groups]} {
        error "$where: [llength $arcs] arc groups in the result against [llength $groups] side-state groups; run the corner again"
    }
    foreach arc $arcs group $groups {
        foreach key {related pin sense when} {
            if {[dict get $arc $key] ne [dict get $group $key]} {
                error "$where: the arcs of [dict get $group related] to [dict get $group pin] have $key '[dict get $arc $key]', not the typical corner's '[dict get $group $key]'; run the corner again"
            }
        }
    }
}

proc char::cell_jobs {cell corner fo4 index base sides {benchOutputs {}}} {
    set folder [file join $base [dict get $corner name] $cell]
    set kind [char::kind $cell]
    set jobs {}
    lappend jobs [char::job_base $cell $corner $fo4 $index [file join $folder inputs] inputs inputs]
    if {$kind eq "combinational"} {
        set job [char::job_base $cell $corner $fo4 $index [file join $folder arcs] arcs arcs]
        if {![dict exists $sides $cell]} {
            error "$cell: no side states from the typical corner"
        }
        dict set job groups [dict get $sides $cell]
        lappend jobs $job
        return $jobs
    }
    lappend jobs [char::job_base $cell $corner $fo4 $index [file join $folder clocked] clocked clocked]
    if {![dict exists $benchOutputs $cell]} {
        error "$cell: no bench output from the typical corner"
    }
    set loads [char::search_loads [char::outputs $cell] [dict get $benchOutputs $cell] [dict get $fo4 load]]
    set slews [dict get $index constraint]
    foreach dataSlew $slews {
        foreach clockSlew $slews {
            set name search_${dataSlew}_$clockSlew
            set job [char::job_base $cell $corner $fo4 $index [file join $folder $name] search $name]
            dict set job edges {1 0}
            dict set job loads $loads
            dict set job data_slew [expr {$dataSlew * 1e-9}]
            dict set job clock_slew [expr {$clockSlew * 1e-9}]
            lappend jobs $job
        }
    }
    return $jobs
}

# The kit's flip-flop, with RESET_B high, for the report's comparison.
proc char::kit_flop {corner fo4 base name} {
    return [dict create type search name $name cell sg13g2_dfrbp_1 kit 1 \
        corner $corner fo4 $fo4 netlist [file normalize build/extracted/sg13g2_dfrbp_1.spice] \
        folder [file normalize [file join $base [dict get $corner name] sg13g2_dfrbp_1 $name]] \
        inputs {D CLK RESET_B} outputs {Q Q_N} probe {Q Q Q_N Q_N} \
        functions {Q IQ Q_N IQN} kind ff clock CLK data D ties {RESET_B 1}]
}

# A storage cell's clock and data pins are limited to the last point of the
# setup and hold index, so that STA and the flow's repair keep their slews
# where the constraint tables hold. Other pins take the writer's default.
proc char::transition_limit {pin clock data index} {
    if {$pin ni [list $clock $data]} {
        return ""
    }
    return [lindex [dict get $index constraint] end]
}

# CELL DICT
# Turns one corner's results into the Liberty writer's cell dict, in ns, pF,
# pJ and pW.
proc char::scale {matrix factor} {
    return [lmap row $matrix {lmap value $row {expr {$value * $factor}}}]
}

proc char::assemble {cell corner index results} {
    set kind [char::kind $cell]
    set sequential [char::liberty_data $cell sequential]
    set functions [char::liberty_data $cell functions]
    set cellDict [dict create cell $cell area [char::area $cell] index $index sequential $sequential]

    # PINS
    set inputs [dict get $results inputs]
    set pins [dict create]
    foreach pin [char::inputs $cell] {
        set data [dict get $inputs pins $pin]
        set entry [dict create direction input \
            rise_capacitance [expr {[dict get $data rise_capacitance] * 1e12}] \
            fall_capacitance [expr {[dict get $data fall_capacitance] * 1e12}] \
            rise_capacitance_range [lmap value [dict get $data rise_range] {expr {$value * 1e12}}] \
            fall_capacitance_range [lmap value [dict get $data fall_range] {expr {$value * 1e12}}]]
        if {$kind ne "combinational" && [dict get $results clock] eq $pin} {
            dict set entry clock 1
        }
        if {$kind ne "combinational"} {
            set limit [char::transition_limit $pin [dict get $results clock] [dict get $results data] $index]
            if {$limit ne ""} {
                dict set entry max_transition $limit
            }
        }
        dict set pins $pin $entry
    }
    foreach {pin function} $functions {
        dict set pins $pin [dict create direction output function $function]
    }
    dict set cellDict pins $pins

    # LEAKAGE
    dict set cellDict leakage [lmap entry [dict get $inputs leakage] {
        dict create state [lindex $entry 0] value [expr {[lindex $entry 1] * 1e12}]
    }]

    # DELAY ARCS AND THEIR ENERGY
    set timing {}
    set power {}
    foreach arc [dict get $results arcs] {
        set tables [dict get $arc tables]
        set related [dict get $arc related]
        set type combinational
        if {$kind ne "combinational" && $related eq [dict get $results clock]} {
            set type rising_edge
        }
        set when [dict get $arc when]
        lappend timing [dict create pin [dict get $arc pin] related $related type $type \
            sense [dict get $arc sense] when $when \
            cell_rise [char::scale [dict get $tables rise] 1e9] \
            rise_transition [char::scale [dict get $tables rise_slew] 1e9] \
            cell_fall [char::scale [dict get $tables fall] 1e9] \
            fall_transition [char::scale [dict get $tables fall_slew] 1e9]]
        lappend power [dict create pin [dict get $arc pin] related $related when $when \
            rise_power [char::scale [dict get $tables rise_energy] 1e12] \
            fall_power [char::scale [dict get $tables fall_energy] 1e12]]
    }

    # INPUT ENERGY
    foreach pin [char::inputs $cell] {
        set data [dict get $inputs pins $pin]
        if {![dict exists $data passive]} continue
        set passive [dict get $data passive]
        lappend power [dict create pin $pin when [dict get $passive when] \
            rise_power [lmap value [dict get $passive rise] {expr {$value * 1e12}}] \
            fall_power [lmap value [dict get $passive fall] {expr {$value * 1e12}}]]
    }

    # SETUP AND HOLD
    if {$kind ne "combinational"} {
        set edge [expr {$kind eq "ff" ? "rising" : "falling"}]
        set searches [dict get $results searches]
        foreach check {setup hold} {
            set entry [dict create pin [dict get $results data] related [dict get $results clock] \
                type ${check}_$edge]
            foreach direction {rise fall} {
                set captured [char::captured_edge $check $direction]
                set rows {}
                foreach dataSlew [dict get $index constraint] {
                    set row {}
                    foreach clockSlew [dict get $index constraint] {
                        set search [dict get $searches ${dataSlew}_$clockSlew $captured]
                        lappend row [expr {[dict get $search $check] * 1e9}]
                    }
                    lappend rows $row
                }
                dict set entry ${direction}_constraint $rows
            }
            lappend timing $entry
        }
    }
    dict set cellDict timing $timing
    dict set cellDict power $power
    return $cellDict
}

# MAIN
proc char::main {arguments} {
    variable typical
    set size ""
    set only {}
    set cornerNames {}
    set base build/char
    set run 1
    foreach {option value} $arguments {
        switch -- $option {
            -jobs { set size $value }
            -write { set run [expr {!$value}] }
            -cells { set only $value }
            -corners { set cornerNames $value }
            default { error "unknown option $option" }
        }
    }
    if {$size eq ""} {
        set size [char::pool::cores]
    }

    set allCorners [char::corners signoff/dasizer.limits.toml]
    set corners $allCorners
    if {[llength $cornerNames]} {
        set corners [lmap name $cornerNames {char::corner $allCorners $name}]
    }
    set typicalCorner [char::corner $allCorners $typical]
    set cells [char::library_cells signoff/dasizer.toml]
    if {[llength $only]} {
        set cells $only
    }
    foreach cell $cells {
        dasizer::load $cell
    }

    # EXTRACTION
    if {$run} {
        # The kit's cells: the bench's inverter and every kit neighbour, the
        # latter for the searches on sg13g2_dfrbp_1 and the paper benches
        # (char/paper.tcl).
        set kit {sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_mux4_1 sg13g2_buf_2}
        puts "char: signoff extract $cells $kit"
        exec signoff extract signoff/dasizer.toml {*}$cells {*}$kit >@ stdout 2>@ stderr
    }

    # FO4 OF EACH CORNER
    set fo4Jobs {}
    set fo4Corners $corners
    if {$typical ni [lmap corner $corners {dict get $corner name}]} {
        lappend fo4Corners $typicalCorner
    }
    foreach corner $fo4Corners {
        set folder [file join $base [dict get $corner name] sg13g2_inv_1 fo4]
        lappend fo4Jobs [dict create type fo4 name fo4 cell sg13g2_inv_1 corner $corner \
            folder [file normalize $folder] netlist [file normalize build/extracted/sg13g2_inv_1.spice]]
    }
    if {$run} {
        char::pool::run [lmap job $fo4Jobs {char::write_job $job}] $size
    }
    set fo4 [dict create]
    foreach job $fo4Jobs {
        dict set fo4 [dict get $job corner name] [char::read_result $job]
    }

    # SIDE STATES
    # The typical corner chooses the when of every combinational group for
    # all corners.
    set stateJobs {}
    foreach cell $cells {
        if {[char::kind $cell] ne "combinational"} continue
        set job [char::job_base $cell $typicalCorner [dict get $fo4 $typical] [char::kit_index $typicalCorner] \
            [file join $base $typical $cell states] states states]
        dict set job groups [char::arc_groups $cell]
        lappend stateJobs $job
    }
    if {$run} {
        char::pool::run [lmap job $stateJobs {char::write_job $job}] $size
    }
    set sides [dict create]
    foreach job $stateJobs {
        dict set sides [dict get $job cell] [dict get [char::read_result $job] groups]
    }

    # BENCH OUTPUTS
    # The typical corner chooses the output that carries the bench load in
    # the setup and hold searches of every corner.
    set outputJobs {}
    foreach cell $cells {
        if {[char::kind $cell] eq "combinational"} continue
        set job [char::job_base $cell $typicalCorner [dict get $fo4 $typical] [char::kit_index $typicalCorner] \
            [file join $base $typical $cell output] output output]
        lappend outputJobs $job
    }
    lappend outputJobs [dict replace [char::kit_flop $typicalCorner [dict get $fo4 $typical] $base output] type output]
    if {$run} {
        char::pool::run [lmap job $outputJobs {char::write_job $job}] $size
    }
    set benchOutputs [dict create]
    foreach job $outputJobs {
        set result [char::read_result $job]
        dict set benchOutputs [dict get $job cell] [dict get $result output]
        puts "char: [dict get $job cell] carries the bench load on [dict get $result output]\
            (delays when loaded, in ps: [char::output_delays $result])"
    }

    # CELL JOBS
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set index [char::kit_index $corner]
        dict set indices $name $index
        foreach cell $cells {
            lappend jobs {*}[char::cell_jobs $cell $corner [dict get $fo4 $name] $index $base $sides $benchOutputs]
        }
    }
    # KIT FLIP-FLOP
    # The same searches on sg13g2_dfrbp_1 at the typical corner, for the
    # report only.
    foreach corner $corners {
        if {[dict get $corner name] ne $typical} continue
        set slew [lindex [dict get $indices $typical constraint] 0]
        set job [char::kit_flop $corner [dict get $fo4 $typical] $base search_${slew}_$slew]
        dict set job edges {1 0}
        dict set job loads [char::search_loads {Q Q_N} [dict get $benchOutputs sg13g2_dfrbp_1] \
            [dict get $fo4 $typical load]]
        dict set job data_slew [expr {$slew * 1e-9}]
        dict set job clock_slew [expr {$slew * 1e-9}]
        lappend jobs $job
    }

    # Longest first, so that the searches do not trail at the end.
    set ordered [concat [lsearch -all -inline -regexp $jobs {type search}] \
        [lsearch -all -inline -not -regexp $jobs {type search}]]
    if {$run} {
        puts "char: [llength $ordered] jobs on $size workers"
        char::pool::run [lmap job $ordered {char::write_job $job}] $size
    }

    # LIBERTY OF EACH CORNER
    file mkdir build/lib build/verilog
    foreach corner $corners {
        set name [dict get $corner name]
        set cellDicts {}
        foreach cell $cells {
            set results [dict create arcs {} searches {}]
            foreach job $jobs {
                if {[dict get $job cell] ne $cell || [dict get $job corner name] ne $name} continue
                if {[dict exists $job kit]} continue
                set result [char::read_result $job]
                switch -- [dict get $job type] {
                    inputs { dict set results inputs $result }
                    arcs {
                        char::check_sides $job $result
                        dict lappend results arcs {*}[dict get $result arcs]
                    }
                    clocked { dict lappend results arcs {*}[dict get $result arcs] }
                    search {
                        dict set results searches [char::search_key $job] $result
                    }
                }
                if {[dict exists $job clock]} {
                    dict set results clock [dict get $job clock]
                    dict set results data [dict get $job data]
                }
            }
            lappend cellDicts [char::assemble $cell $corner [dict get $indices $name] $results]
        }
        set path build/lib/dasizer_$name.lib
        char::write_liberty $corner $cellDicts $path
        puts "char: wrote $path"
        dict set libraries $name $cellDicts
        if {$name eq $typical} {
            foreach cellDict $cellDicts {
                set cell [dict get $cellDict cell]
                char::specify $cellDict verilog/$cell.v build/verilog/$cell.v \
                    [expr {[dict get $fo4 $name slew] * 1e9}] [expr {[dict get $fo4 $name load] * 1e12}]
                puts "char: wrote build/verilog/$cell.v"
            }
        }
    }
    char::report $corners $cells $jobs $fo4 [concat $fo4Jobs $stateJobs $outputJobs] $libraries
}

proc char::search_key {job} {
    return [char::index_text [dict get $job data_slew]]_[char::index_text [dict get $job clock_slew]]
}

proc char::index_text {seconds} {
    return [format %g [expr {$seconds * 1e9}]]
}

# A cell's area is its LEF width times the 3.78 um row.
proc char::area {cell} {
    set sites [dasizer::lef_sites [file join build lef $cell.lef]]
    return [format %.4f [expr {$sites * 0.48 * 3.78}]]
}

# REPORT
# reports/char/summary.md: the FO4 of each corner, the bench outputs, every
# search with its probes, the CPU time of the runs, and the setup and hold
# tables against the committed Liberty files.
proc char::ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# Each output's slower edge from the clock when it carried the bench load.
proc char::output_delays {result} {
    set delays [lmap candidate [dict get $result candidates] {
        lassign $candidate pin rise fall
        format "%s %.1f" $pin [expr {max($rise, $fall) * 1e12}]
    }]
    return [expr {[llength $delays] ? [join $delays {, }] : "one output"}]
}

proc char::job_time {job} {
    set times [char::job_file $job time.txt "run time"]
    if {[catch {dict get $times cpu_ms} cpu] || ![string is entier -strict $cpu]} {
        error "[file join [dict get $job folder] time.txt]: no CPU time"
    }
    return $cpu
}

# A constraint table's edge is that of the data transition that it
# constrains, which OpenSTA matches with the data arrival's edge: for setup
# the transition to the captured value before the clock, for hold the
# opposite transition after it. A search is keyed by the captured value's
# edge.
proc char::captured_edge {check direction} {
    switch -- $check {
        setup { return $direction }
        hold { return [dict get {rise fall fall rise} $direction] }
    }
    error "unknown check $check"
}

# The setup and hold tables of a Liberty file that char/liberty.tcl wrote:
# cell, check, direction to a dict of index_1, index_2 and rows of values,
# in ns. A missing file gives none.
proc char::committed_constraints {path} {
    set found [dict create]
    if {![file exists $path]} {
        return $found
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cells [regexp -all -inline -indices {\n  cell \(([A-Za-z0-9_]+)\)} $text]
    set starts [lmap {whole name} $cells {lindex $whole 0}]
    lappend starts [string length $text]
    set index 0
    foreach {whole name} $cells {
        set cell [string range $text {*}$name]
        set body [string range $text [lindex $starts $index] [lindex $starts [incr index]]]
        set table {_constraint \([^)]*\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\);\s*\}}
        set pattern "timing_type : (setup|hold)_\\w+;\\s*rise$table\\s*fall$table"
        foreach {all check rise1 rise2 rise fall1 fall2 fall} [regexp -all -inline $pattern $body] {
            foreach direction {rise fall} first [list $rise1 $fall1] second [list $rise2 $fall2] values [list $rise $fall] {
                set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {
                    split [string map {{"} {} { } {}} $row] ,
                }]
                dict set found $cell $check $direction [dict create index_1 [split [string map {{ } {}} $first] ,] \
                    index_2 [split [string map {{ } {}} $second] ,] rows $rows]
            }
        }
    }
    return $found
}

# The committed entry at a data and a clock slew, or empty where the
# committed table has no such index point.
proc char::committed_entry {table dataSlew clockSlew} {
    set row [lsearch -real -exact [dict get $table index_1] $dataSlew]
    set column [lsearch -real -exact [dict get $table index_2] $clockSlew]
    if {$row < 0 || $column < 0} {
        return ""
    }
    return [lindex [dict get $table rows] $row $column]
}

proc char::report {corners cells jobs fo4 benchJobs cellDicts} {
    variable typical
    set lines [list "<!-- Written by char/char.tcl (make lib) from the runs in build/char; do not edit. -->" \
        "# Characterisation summary" "" \
        "Each corner's FO4 is the middle of three sg13g2_inv_1 loaded by four; the bench load is 14 sg13g2_inv_1 inputs by the kit's Liberty." "" \
        "| corner | FO4 delay (ps) | FO4 slope, 20% to 80% (ps) | bench load (fF) |" "|---|---|---|---|"]
    foreach corner $corners {
        set name [dict get $corner name]
        lappend lines "| $name | [char::ps [dict get $fo4 $name delay]] | [char::ps [dict get $fo4 $name slew]] | [format %.2f [expr {[dict get $fo4 $name load] * 1e15}]] |"
    }

    # BENCH OUTPUTS
    lappend lines "" "## Bench output" "" \
        "At $typical each output in turn carries the bench load and the others 5 fF; its delay is the slower of its edges from the clock at the FO4 slope. The output with the longer delay carries the bench load in every setup and hold search." "" \
        "| cell | output with the bench load | delays when loaded (ps) |" "|---|---|---|"
    foreach job $benchJobs {
        if {[dict get $job type] ne "output"} continue
        set result [char::read_result $job]
        lappend lines "| [dict get $job cell] | [dict get $result output] | [char::output_delays $result] |"
    }

    # SEARCHES
    lappend lines "" "## Setup and hold searches" "" \
        "D is the edge of the data transition to the captured value. A row's setup goes into the Liberty's table for that edge, and its hold into the table for the opposite edge, the transition after the clock that OpenSTA's hold check looks up. D-Q is the later of the outputs. Probes are counted for the least-D-Q search with its bracket checks, the setup bisection, and the hold's grid scan with its bisection. The start is warm where the other data edge's least-D-Q time gave the bracket, and full otherwise. Iterations are ngspice's transient iterations of the search, its preparation run included. The headroom is the margin less the largest distance of D-Q from the least over the passing probes from the hold outward: where it is a few hundredths of a ps, an error of the simulated D-Q that small can move the hold to another crossing of the margin. sg13g2_dfrbp_1 runs through the same searches with RESET_B high." "" \
        "| cell | corner | data slew (ps) | clock slew (ps) | D | least D-Q (ps) | at data-to-clock (ps) | setup (ps) | hold (ps) | headroom (ps) | grid step (ps) | safe end (ps) | start | probes: least D-Q, setup, hold | iterations |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set probes [dict create]
    set iterations [dict create]
    foreach job $jobs {
        if {[dict get $job type] ne "search"} continue
        set result [char::read_result $job]
        dict for {direction search} $result {
            set start [dict get $search start]
            set start [expr {$start eq "" ? "full" : ($start eq "warm" ? "warm" : "full after warm")}]
            set count [expr {[dict get $search least_probes] + [dict get $search setup_probes] + [dict get $search hold_probes]}]
            dict incr probes [dict get $job corner name] $count
            dict incr iterations [dict get $job corner name] [dict get $search iterations]
            lappend lines "| [dict get $job cell] | [dict get $job corner name] |\
                [char::ps [dict get $job data_slew]] | [char::ps [dict get $job clock_slew]] |\
                [expr {$direction eq "rise" ? "rising" : "falling"}] |\
                [char::ps [dict get $search least]] | [char::ps [dict get $search least_time]] |\
                [char::ps [dict get $search setup]] | [char::ps [dict get $search hold]] |\
                [format %.3f [expr {[dict get $search headroom] * 1e12}]] | [char::ps [dict get $search grid_step]] | [char::ps [dict get $search safe]] | $start |\
                [dict get $search least_probes], [dict get $search setup_probes], [dict get $search hold_probes] |\
                [dict get $search iterations] |"
        }
    }

    # RUN TIME
    lappend lines "" "## Run time" "" \
        "CPU time of each job and of the ngspice runs it closed, read from /proc, summed by corner and kind. The FO4, side-state and bench-output runs are counted once, in the total." "" \
        "| corner | search probes | search iterations | iterations per probe | searches (s) | tables and inputs (s) |" "|---|---|---|---|---|---|"
    set total 0
    foreach job $benchJobs {
        incr total [char::job_time $job]
    }
    foreach corner $corners {
        set name [dict get $corner name]
        set tables 0
        set searches 0
        foreach job $jobs {
            if {[dict get $job corner name] ne $name} continue
            set milliseconds [char::job_time $job]
            if {[dict get $job type] eq "search"} {
                incr searches $milliseconds
            } else {
                incr tables $milliseconds
            }
        }
        incr total [expr {$tables + $searches}]
        lappend lines "| $name | [dict get $probes $name] | [dict get $iterations $name] |\
            [expr {[dict get $iterations $name] / [dict get $probes $name]}] | [expr {$searches / 1000}] | [expr {$tables / 1000}] |"
    }
    lappend lines "" "In all [format %.1f [expr {$total / 60000.0}]] core-minutes."

    # AGAINST THE COMMITTED TABLES
    # Entries are matched by their index values, so an index point that only
    # one of the two files has shows the built value alone.
    lappend lines "" "## Setup and hold tables against the committed Liberty" "" \
        "Each entry is the committed value, the built one and the difference, in ps, where the committed file has the same index point, and the built value alone where it has not." ""
    set clockSlews [dict get [lindex [dict get $cellDicts [dict get [lindex $corners 0] name]] 0] index constraint]
    lappend lines "| cell | corner | check | D | data slew (ns) | [join [lmap slew $clockSlews {format "clock slew %s ns" $slew}] { | }] |" \
        "|---|---|---|---|---|[string repeat ---| [llength $clockSlews]]"
    set largest [dict create setup "" hold ""]
    foreach corner $corners {
        set name [dict get $corner name]
        set committed [char::committed_constraints lib/dasizer_$name.lib]
        foreach cellDict [dict get $cellDicts $name] {
            set cell [dict get $cellDict cell]
            if {[dict get $cellDict index constraint] ne $clockSlews} {
                error "$cell at $name: constraint index [dict get $cellDict index constraint] against $clockSlews"
            }
            foreach entry [dict get $cellDict timing] {
                if {![regexp {^(setup|hold)_} [dict get $entry type] -> check]} continue
                foreach direction {rise fall} {
                    set old [dict create index_1 {} index_2 {} rows {}]
                    if {[dict exists $committed $cell $check $direction]} {
                        set old [dict get $committed $cell $check $direction]
                    }
                    foreach row [dict get $entry ${direction}_constraint] slew $clockSlews {
                        set cells {}
                        foreach value $row clockSlew $clockSlews {
                            set before [char::committed_entry $old $slew $clockSlew]
                            if {$before eq ""} {
                                lappend cells "- / [format %.1f [expr {$value * 1e3}]]"
                                continue
                            }
                            set change [expr {($value - $before) * 1e3}]
                            lappend cells [format "%.1f / %.1f / %+.1f" [expr {$before * 1e3}] [expr {$value * 1e3}] $change]
                            set top [dict get $largest $check]
                            if {$top eq "" || abs($change) > abs([lindex $top 0])} {
                                dict set largest $check [list $change "$cell $name $direction, data slew $slew ns, clock slew $clockSlew ns"]
                            }
                        }
                        lappend lines "| $cell | $name | $check | [expr {$direction eq "rise" ? "rising" : "falling"}] | $slew | [join $cells { | }] |"
                    }
                }
            }
        }
    }
    dict for {check top} $largest {
        if {$top ne ""} {
            lappend lines "" "The largest change of a $check entry is [format %+.1f [lindex $top 0]] ps, at [lindex $top 1]."
        }
    }

    file mkdir reports/char
    set handle [open reports/char/summary.md w]
    puts $handle [join $lines \n]
    close $handle
    puts "char: wrote reports/char/summary.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
