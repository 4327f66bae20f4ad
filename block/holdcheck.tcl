# Run by signoff's [[bench]] holdcheck, once for each corner, from the
# project's root with SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_VDD set. Prints "name = value" lines and exits
# non-zero on any failure.

namespace eval holdcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable results build/block/results/ihp-sg13g2/cfg_switchbox/base
    variable flop cfg_dffms_1
    variable window 250e-12     ;# reach of the wrong-capture bisection past the slack
    variable period 1.5e-9      ;# clock period of the simulated chain
    variable prepare 0.5e-9     ;# capture edges before the raced one come this early
    variable tail 1e-9          ;# simulated time after the raced edge
    variable step 10e-12        ;# transient step
}

source [file join $holdcheck::root char ngspice.tcl]
source [file join $holdcheck::root char benches.tcl]
source [file join $holdcheck::root char search.tcl]
source [file join $holdcheck::root char summary.tcl]

# LIBERTY
# The corner's Liberty: the kit's standard cells and the project's cells.
proc holdcheck::liberty {corner} {
    variable root
    global env
    set files [list \
        [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib] \
        [file join $root lib dasizer_$corner.lib]]
    foreach path $files {
        if {![file exists $path]} {
            error "no Liberty file $path"
        }
    }
    return $files
}

# STA SCRIPT
# Reports every flop-to-flop hold path of the chain, one for each endpoint,
# then the net of each chain flop's Q with its load pins.
proc holdcheck::sta_script {path libraries odb sdc spef} {
    variable flop
    set lines {}
    foreach library $libraries {
        lappend lines "read_liberty {$library}"
    }
    lappend lines \
        "read_db {$odb}" \
        "read_sdc {$sdc}" \
        "read_spef {$spef}" \
        "set_propagated_clock \[all_clocks\]" \
        "set flops \[get_cells -filter {ref_name == $flop} *\]" \
        "if {\[llength \$flops\] == 0} { puts {holdcheck: no $flop in the block}; exit 1 }" \
        "puts {holdcheck: open}" \
        "foreach pin \[get_pins -of_objects \[get_cells *\] -filter {direction == output}\] {" \
        "    if {\[get_nets -quiet -of_objects \$pin\] in {NULL {}}} { puts \[get_full_name \$pin\] }" \
        "}" \
        "puts {holdcheck: annotation}" \
        "report_parasitic_annotation -report_unannotated" \
        "puts {holdcheck: paths}" \
        "report_checks -path_delay min -from \$flops -to \$flops -group_path_count 1000 -endpoint_path_count 1\
            -format full_clock_expanded -fields {slew cap input_pins} -digits 4" \
        "puts {holdcheck: nets}" \
        "foreach pin \[get_pins -of_objects \$flops -filter {lib_pin_name == Q}\] {" \
        "    report_net -digits 6 \[get_full_name \[get_nets -of_objects \$pin\]\]" \
        "}" \
        "puts {holdcheck: end}" \
        "exit 0"
    return [char::write_lines $path $lines]
}

proc holdcheck::run_sta {folder corner} {
    variable root
    variable results
    set odb [file join $root $results 6_final.odb]
    set sdc [file join $root $results 6_final.sdc]
    set spef [file join $root $results 6_final.spef]
    foreach path [list $odb $sdc $spef] {
        if {![file exists $path]} {
            error "no routed block file $path (make block)"
        }
    }
    set script [holdcheck::sta_script [file join $folder sta.tcl] [holdcheck::liberty $corner] $odb $sdc $spef]
    set report [file join $folder sta.rpt]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $script > $report 2>@1} message]} {
        error "OpenSTA failed on $script (report $report): $message"
    }
    return $report
}

# REPORT
# Reads the paths and nets of an OpenSTA report. A path is a dict with
# start, end, slack, hold (the library hold time), and for each of
# launch_clock, capture_clock, q and d a dict of time, slew, edge (rise or
# fall), pin and cell; q also gives cap, the load OpenSTA sees. A net is a
# dict with name, driver, total (capacitance) and loads, each load {pin
# cell capacitance}, kept by its driver pin. Times are in ns and capacitances in pF. Every line of
# a section must be one that is understood, and every path and net must
# give every field.
proc holdcheck::read_report {path} {
    if {![file exists $path]} {
        error "no OpenSTA report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [holdcheck::parse_report $text $path]
}

proc holdcheck::parse_report {text source} {
    set section none
    set paths {}
    set nets [dict create]
    set path {}
    set net {}
    set seen {}
    set open {}
    set annotation {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp {^\[(WARNING|ERROR)} $trimmed]} {
            error "$source: OpenSTA says: $trimmed"
        }
        switch -- $trimmed {
            "holdcheck: open" {
                lappend seen open
                set section open
                continue
            }
            "holdcheck: annotation" {
                lappend seen annotation
                set section annotation
                continue
            }
            "holdcheck: paths" {
                holdcheck::check_annotation $annotation $open $source
                lappend seen paths
                set section paths
                continue
            }
            "holdcheck: nets" {
                holdcheck::close_path paths path $source
                lappend seen nets
                set section nets
                continue
            }
            "holdcheck: end" {
                holdcheck::close_net nets net $source
                lappend seen end
                set section done
                continue
            }
        }
        switch -- $section {
            open {
                if {$trimmed ne ""} {
                    lappend open $trimmed
                }
            }
            annotation { lappend annotation $trimmed }
            paths { holdcheck::path_line paths path $trimmed $source }
            nets { holdcheck::net_line nets net $trimmed $source }
            done {
                if {$trimmed ne ""} {
                    error "$source: unparsed line after the end: $trimmed"
                }
            }
        }
    }
    if {$seen ne {open annotation paths nets end}} {
        error "$source: the report is not complete (sections: [join $seen {, }])"
    }
    if {[llength $paths] == 0} {
        error "$source: no hold path between chain flip-flops"
    }
    return [list $paths $nets]
}

# Every driver must carry parasitics from the SPEF, or OpenSTA would time
# its net on pin capacitance alone. An output with no net at all (the
# flip-flops' QN in this block) is listed as open and has none to carry.
proc holdcheck::check_annotation {lines open source} {
    set found 0
    set list ""
    foreach line $lines {
        if {$line eq ""} continue
        if {[regexp {^Found ([0-9]+) unannotated drivers\.$} $line -> count]} {
            set found 1
            set list unannotated
            set listed 0
            continue
        }
        if {[regexp {^Found ([0-9]+) partially unannotated drivers\.$} $line -> partial]} {
            if {$partial > 0} {
                error "$source: $partial drivers carry parasitics in part"
            }
            set list ""
            continue
        }
        if {$list eq "unannotated" && [regexp {^\S+$} $line]} {
            set pin [string map {\\ {}} $line]
            if {$pin ni $open} {
                error "$source: $pin drives a net without parasitics"
            }
            incr listed
            continue
        }
        error "$source: unparsed line in the annotation report: $line"
    }
    if {!$found} {
        error "$source: the annotation report gives no count of unannotated drivers"
    }
    if {$listed != $count} {
        error "$source: $count unannotated drivers counted and $listed listed"
    }
}

# One line of the path section. Lines that carry no figure the check uses
# are named here; any other line is an error.
proc holdcheck::path_line {pathsName pathName line source} {
    upvar 1 $pathsName paths $pathName path
    variable flop
    set number {-?[0-9]+\.[0-9]+}

    if {$line eq "" || [regexp {^-+$} $line] || [regexp {^=+} $line]} return
    if {[regexp {^Startpoint: (\S+)(?: \(.*\))?$} $line -> start]} {
        holdcheck::close_path paths path $source
        set path [dict create start $start]
        return
    }
    if {$path eq {}} {
        if {$line eq "No paths found."} return
        error "$source: unparsed line outside a path: $line"
    }
    if {[regexp {^Endpoint: (\S+)(?: \(.*\))?$} $line -> end]} {
        dict set path end $end
        return
    }
    if {[regexp {^\(rising edge-triggered flip-flop clocked by \S+\)$} $line]} return
    if {[regexp {^Path Group: \S+$} $line] || $line eq "Path Type: min"} return
    if {[regexp {^Cap\s+Slew\s+Delay\s+Time\s+Description$} $line]} return

    # SUMMARY LINES: [delay] time label, some of them kept
    foreach {label key} {
        {data arrival time} {}
        {data required time} {}
        {clock \S+ \(rise edge\)} {}
        {clock source latency} {}
        {clock uncertainty} uncertainty
        {clock reconvergence pessimism} reconvergence
        {library hold time} hold
        {slack \((?:MET|VIOLATED)\)} slack
    } {
        if {[regexp "^(?:($number)\\s+)?($number)\\s+$label$" $line -> delay time]} {
            if {$key eq "slack"} {
                dict set path slack $time
            } elseif {$key ne ""} {
                dict set path $key $delay
            }
            return
        }
    }

    # PIN LINES: [cap] slew delay time edge pin (cell)
    if {[regexp "^(?:($number)\\s+)?($number)\\s+($number)\\s+($number) (\\^|v) (\\S+) \\((\\S+)\\)$" $line \
            -> cap slew delay time edge pin cell]} {
        set entry [dict create time $time slew $slew edge [expr {$edge eq "^" ? "rise" : "fall"}] pin $pin cell $cell]
        if {$cap ne ""} {
            dict set entry cap $cap
        }
        if {$cell eq "in"} {
            return
        }
        if {$cell eq $flop && [string match */CLK $pin]} {
            if {![dict exists $path launch_clock]} {
                dict set path launch_clock $entry
            } else {
                dict set path capture_clock $entry
            }
        } elseif {$cell eq $flop && [string match */Q $pin] && ![dict exists $path d]} {
            dict set path q $entry
        } elseif {$cell eq $flop && [string match */D $pin] && ![dict exists $path d]} {
            dict set path d $entry
        }
        return
    }
    error "$source: unparsed line in a path: $line"
}

proc holdcheck::close_path {pathsName pathName source} {
    upvar 1 $pathsName paths $pathName path
    if {$path eq {}} return
    foreach key {start end slack hold launch_clock capture_clock q d} {
        if {![dict exists $path $key]} {
            error "$source: the path from [dict get $path start] gives no $key"
        }
    }
    lappend paths $path
    set path {}
}

# One line of the net section: report_net's name, total capacitance, driver
# and load pins. A capacitance given as a range counts at its greater end.
proc holdcheck::net_line {netsName netName line source} {
    upvar 1 $netsName nets $netName net
    set number {-?[0-9]+(?:\.[0-9]+)?(?:e-?[0-9]+)?}
    if {$line eq ""} return
    if {[regexp {^Net (\S+)$} $line -> name]} {
        holdcheck::close_net nets net $source
        set net [dict create name $name loads {}]
        return
    }
    if {$net eq {}} {
        error "$source: unparsed line outside a net: $line"
    }
    if {[regexp "^Total capacitance: ($number)(?:-($number))?$" $line -> low high]} {
        dict set net total [expr {$high eq "" ? $low : max($low, $high)}]
        return
    }
    if {[regexp "^(Pin|Wire) capacitance: ($number)(?:-($number))?$" $line]} return
    if {[regexp {^Number of (drivers|loads|pins): [0-9]+$} $line]} return
    if {$line in {"Driver pins" "Load pins"}} {
        dict set net list $line
        return
    }
    set pinLine "^(\\S+) (input|output) \\((\\S+)\\)(?: ($number)(?:-($number))?)?(?: \\($number, $number\\))?$"
    if {[regexp $pinLine $line -> pin direction cell low high]} {
        if {![dict exists $net list]} {
            error "$source: pin line before its list: $line"
        }
        if {[dict get $net list] eq "Driver pins"} {
            if {[dict exists $net driver]} {
                error "$source: net [dict get $net name] has two drivers"
            }
            dict set net driver $pin
            return
        }
        if {$low eq ""} {
            error "$source: load pin $pin gives no capacitance"
        }
        set cap [expr {$high eq "" ? $low : max($low, $high)}]
        dict lappend net loads [list $pin $cell $cap]
        return
    }
    error "$source: unparsed line in a net: $line"
}

# Nets are kept by their driver pin.
proc holdcheck::close_net {netsName netName source} {
    upvar 1 $netsName nets $netName net
    if {$net eq {}} return
    foreach key {driver total} {
        if {![dict exists $net $key]} {
            error "$source: net [dict get $net name] gives no $key"
        }
    }
    if {[llength [dict get $net loads]] == 0} {
        error "$source: net [dict get $net name] gives no load pin"
    }
    dict set nets [dict get $net driver] $net
    set net {}
}

# WORST PATH
# The path of least slack; of two equal slacks the first is kept.
proc holdcheck::worst {paths} {
    if {[llength $paths] == 0} {
        error "no path to choose from"
    }
    set chosen {}
    foreach path $paths {
        set slack [dict get $path slack]
        if {![string is double -strict $slack]} {
            error "path from [dict get $path start]: slack '$slack' is not a number"
        }
        if {$chosen eq {} || $slack < [dict get $chosen slack]} {
            set chosen $path
        }
    }
    return $chosen
}

# SPEF
# A net's total capacitance, the sum of its resistances and the resistance
# of the path from one of its pins to another, in farads and ohms. Pins are
# named instance/pin, and names are compared without their escapes.
proc holdcheck::spef_net {path name from to} {
    if {![file exists $path]} {
        error "no SPEF file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [holdcheck::parse_spef $text $name $from $to $path]
}

proc holdcheck::parse_spef {text name from to source} {
    set units {}
    set names [dict create]
    set wanted [string map {\\ {}} $name]
    set state header
    set part ""
    set found 0
    set capacitance ""
    set resistors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} continue
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> value unit]} {
            dict set units C [expr {$value * [holdcheck::scale $unit F $source]}]
            continue
        }
        if {[regexp {^\*R_UNIT\s+(\S+)\s+(\S+)$} $line -> value unit]} {
            dict set units R [expr {$value * [holdcheck::scale $unit OHM $source]}]
            continue
        }
        if {$line eq "*NAME_MAP"} {
            set state names
            continue
        }
        if {$state eq "names" && [regexp {^(\*[0-9]+)\s+(\S+)$} $line -> key value]} {
            dict set names $key [string map {\\ {}} $value]
            continue
        }
        if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> key total]} {
            set state [expr {[holdcheck::spef_name $names $key] eq $wanted ? "inside" : "other"}]
            set part ""
            if {$state eq "inside"} {
                if {$found} {
                    error "$source: net $name appears twice"
                }
                set found 1
                set capacitance $total
            }
            continue
        }
        if {$state ne "inside"} continue
        if {$line eq "*END"} {
            set state other
            continue
        }
        if {$line in {*CONN *CAP *RES}} {
            set part $line
            continue
        }
        if {$part eq "*RES"} {
            if {![regexp {^[0-9]+\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> first second value]
                    || ![string is double -strict $value]} {
                error "$source: unparsed resistor of net $name: $line"
            }
            lappend resistors [holdcheck::spef_node $names $first] [holdcheck::spef_node $names $second] $value
        }
    }
    if {!$found} {
        error "$source: no net $name"
    }
    foreach unit {C R} {
        if {![dict exists $units $unit]} {
            error "$source: no *${unit}_UNIT line"
        }
    }
    if {![string is double -strict $capacitance]} {
        error "$source: net $name: total capacitance '$capacitance' is not a number"
    }
    set sum 0.0
    foreach {first second value} $resistors {
        set sum [expr {$sum + $value}]
    }
    set path [holdcheck::tree_path $resistors [string map {\\ {}} $from] [string map {\\ {}} $to] "$source: net $name"]
    return [dict create \
        capacitance [expr {$capacitance * [dict get $units C]}] \
        resistance [expr {$sum * [dict get $units R]}] \
        path [expr {$path * [dict get $units R]}]]
}

proc holdcheck::spef_name {names key} {
    set key [string map {\\ {}} $key]
    if {[dict exists $names $key]} {
        return [dict get $names $key]
    }
    return $key
}

# A node is instance:pin or net:index; it becomes instance/pin.
proc holdcheck::spef_node {names node} {
    set at [string last : $node]
    if {$at < 0} {
        return [holdcheck::spef_name $names $node]
    }
    return "[holdcheck::spef_name $names [string range $node 0 [expr {$at - 1}]]]/[string range $node [expr {$at + 1}] end]"
}

# The resistance between two nodes of a resistor tree, by a walk from the
# first. A node that no resistor reaches fails.
proc holdcheck::tree_path {resistors from to source} {
    set links [dict create]
    foreach {first second value} $resistors {
        dict lappend links $first [list $second $value]
        dict lappend links $second [list $first $value]
    }
    foreach node [list $from $to] {
        if {![dict exists $links $node]} {
            error "$source: no resistor reaches $node"
        }
    }
    set distance [dict create $from 0.0]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach link [dict get $links $node] {
            lassign $link next value
            if {![dict exists $distance $next]} {
                dict set distance $next [expr {[dict get $distance $node] + $value}]
                lappend queue $next
            }
        }
    }
    if {![dict exists $distance $to]} {
        error "$source: no resistor path from $from to $to"
    }
    return [dict get $distance $to]
}

proc holdcheck::scale {unit base source} {
    set prefixes {"" 1 K 1e3 M 1e-3 U 1e-6 N 1e-9 P 1e-12 F 1e-15}
    foreach {prefix value} $prefixes {
        if {[string toupper $unit] eq "$prefix$base"} {
            return $value
        }
    }
    error "$source: unknown unit $unit"
}

# DECK
# Launch and capture flip-flops with the wire between them. The launch D,
# both clocks and the loads are set before each probe.
proc holdcheck::write_deck {path header netlist wire loads} {
    variable flop
    foreach file [list $header $netlist] {
        if {![file exists $file]} {
            error "no file $file"
        }
    }
    set ports [char::ports $netlist $flop]
    set map [dict create VDD vdd VSS vss]
    set lines [list "* holdcheck: chain hold path" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "Vdd vdd 0 {vdd}" \
        "Vss vss 0 0"]
    foreach {name pins} {xlaunch {D d_launch CLK clk_launch Q q_launch QN qn_launch}
                         xcapture {D d_capture CLK clk_capture Q q_capture QN qn_capture}} {
        set nodes {}
        foreach port $ports {
            if {[dict exists $pins $port]} {
                lappend nodes [dict get $pins $port]
            } elseif {[dict exists $map $port]} {
                lappend nodes [dict get $map $port]
            } else {
                error "$netlist: unknown port $port of $flop"
            }
        }
        lappend lines "$name $nodes $flop"
    }

    # WIRE
    # A pi model of the net's capacitance and the resistance from the
    # launch Q to the capture D; the other load pins sit at the far end.
    set half [expr {[dict get $wire capacitance] / 2}]
    lappend lines \
        "Cnear q_launch 0 [char::spice_number $half]" \
        "Rwire q_launch d_capture [char::spice_number [expr {max([dict get $wire path], 1e-3)}]]" \
        "Cfar d_capture 0 [char::spice_number [expr {$half + [dict get $loads far]}]]" \
        "Cload_q_capture q_capture 0 [char::spice_number [dict get $loads q]]"
    foreach pin {d_launch clk_launch clk_capture} {
        lappend lines {*}[char::pwl_source $pin]
    }
    lappend lines .end
    return [char::write_lines $path $lines]
}

# PROBE
# Three clock edges. The first two set the launch flip-flop to the value
# the capture must keep, and the capture flip-flop to its opposite; the
# capture's second edge comes early, clear of any race. At the third edge
# the launch Q makes the raced transition (race 1) or stays (race 0), and
# the capture edge is delayed by the added delay. Returns the capture's
# Clk-Q and whether Q and QN end at the kept value.
proc holdcheck::probe {sessionName setting delay race} {
    upvar 1 $sessionName session
    variable period
    variable prepare
    variable tail
    variable step
    set vdd [dict get $setting vdd]
    set rising [dict get $setting rising]
    set launch [dict get $setting launch_clock]
    set capture [dict get $setting capture_clock]
    set start [expr {$period / 2}]
    set sharp $char::sharp

    # The raced value is V1; the capture keeps V0.
    set kept [expr {$rising ? 0 : 1}]
    set raced [expr {1 - $kept}]
    set data [list [list [expr {$start + $period / 2}] $sharp [expr {$kept - $raced}]]]
    if {$race} {
        lappend data [list [expr {$start + 1.5 * $period}] $sharp [expr {$raced - $kept}]]
    }

    set launchTime [dict get $launch time]
    set captureTime [dict get $capture time]
    set launchEdges {}
    set captureEdges {}
    foreach edge {0 1 2} {
        set base [expr {$start + $edge * $period}]
        lappend launchEdges [list [expr {$base + $launchTime}] [dict get $launch slew] 1] \
            [list [expr {$base + $launchTime + $period / 2}] [dict get $launch slew] -1]
        set at [expr {$base + $captureTime}]
        if {$edge < 2} {
            set at [expr {$at - $prepare}]
        } else {
            set at [expr {$at + $delay}]
        }
        lappend captureEdges [list $at [dict get $capture slew] 1] \
            [list [expr {$at + $period / 2}] [dict get $capture slew] -1]
    }
    set raced_edge [lindex $captureEdges 4 0]

    set commands [list \
        [char::pwl_command d_launch [char::waveform $raced $data $vdd]] \
        [char::pwl_command clk_launch [char::waveform 0 $launchEdges $vdd]] \
        [char::pwl_command clk_capture [char::waveform 0 $captureEdges $vdd]]]
    char::exchange session $commands {}

    set stop [expr {$start + 2 * $period + $captureTime + $delay + $tail}]
    set half [expr {$vdd / 2}]
    set before [char::spice_number [expr {$raced_edge - [dict get $capture slew]}]]
    set requests [list \
        clkq "trig v(clk_capture) val=$half rise=1 td=$before targ v(q_capture) val=$half [char::direction $kept]=1 td=$before" \
        q_end [char::level_request q_capture [expr {$stop - $step}]] \
        qn_end [char::level_request qn_capture [expr {$stop - $step}]] \
        q_before [char::level_request q_capture $before]]
    set analysis "tran [char::spice_number $step] [char::spice_number $stop]"
    if {$race} {
        set launched [char::spice_number [expr {$start + 2 * $period + $launchTime - [dict get $launch slew]}]]
        lappend requests arrival "when v(d_capture)=$half [char::direction $rising]=1 td=$launched"
    }
    set result [char::measure session $analysis $requests clkq]

    set probe [holdcheck::judge $result $kept $vdd [dict get $session deck]]
    if {$race} {
        dict set probe arrival [expr {[dict get $result arrival] - ($start + 2 * $period)}]
    }
    return $probe
}

# A probe passes when Q and QN end within 10% of the kept value's rails.
# The capture must have held the opposite value before the raced edge, or
# the probe says nothing about the race.
proc holdcheck::judge {result kept vdd deck} {
    set raced [expr {1 - $kept}]
    if {![char::settled [dict get $result q_before] $raced $vdd]} {
        error "$deck: the capture does not hold the opposite value before the raced edge"
    }
    set pass [expr {[char::settled [dict get $result q_end] $kept $vdd]
                    && [char::settled [dict get $result qn_end] $raced $vdd]}]
    set clkq [dict get $result clkq]
    if {$pass && ![string is double -strict $clkq]} {
        error "$deck: the capture kept its value without a Q crossing"
    }
    return [dict create pass $pass dq $clkq]
}

# SEARCH
# A probe meets the hold criterion when the capture keeps its value with
# Clk-Q within 1 ps of the race-free Clk-Q (char::search::within).
# The simulated slack is the least added delay at which the criterion
# fails. Clk-Q need not rise steadily with the delay: an opposite D edge
# during the capture's output transition can push Q out by a picosecond
# and then let it go, so the search is char's hold procedure on its fixed
# grid of clock-to-data times. The raced transition reaches the capture D
# at the same time (arrival) in every probe, so a clock-to-data time t is
# an added delay of arrival - capture - t. The safe end follows from the
# race-free Clk-Q (baseline), the corner's FO4 and the D slew; the kept
# value is a whole period early.
proc holdcheck::search {probe arrival capture baseline fo4 slew} {
    variable period
    set step [char::search::grid_step $fo4 $slew]
    set safe [char::search::safe_end $step [char::ramp $slew] $baseline $fo4 $period]
    set timed [list holdcheck::delay_probe $probe [expr {$arrival - $capture}]]
    set hold [char::search::hold $timed $step $safe [expr {-$period / 2}] $baseline]
    return [expr {$arrival - $capture - [dict get $hold hold]}]
}

proc holdcheck::delay_probe {probe offset time} {
    return [{*}$probe [expr {$offset - $time}]]
}

# The added delay at which the capture takes the raced value: from the
# simulated slack, by the level alone.
proc holdcheck::wrong_capture {probe slack} {
    variable window
    set good $slack
    set bad [expr {$slack + 2 * $window}]
    lassign [char::search::call $probe $bad] pass clkq
    if {$pass} {
        error "holdcheck: the capture keeps its value at [char::search::ps $bad] ps of added delay"
    }
    lassign [char::search::bisect holdcheck $probe $good $bad Inf] wrong steps history
    return $wrong
}

# PATH
# What the deck needs from the report: the launch net, the other load pins
# on it, the capture's own output load, and the capture edge as OpenSTA's
# required time places it (arrival plus uncertainty plus the reconvergence
# credit).
proc holdcheck::path_setting {path nets source} {
    set driver [dict get $path q pin]
    if {![dict exists $nets $driver]} {
        error "$source: no net report for the driver $driver"
    }
    set net [dict get $nets $driver]
    set capturePin [dict get $path d pin]
    if {$capturePin ni [lmap load [dict get $net loads] {lindex $load 0}]} {
        error "$source: the capture pin $capturePin is not a load of net [dict get $net name]"
    }
    set far 0.0
    foreach load [dict get $net loads] {
        lassign $load pin cell cap
        if {$pin ne $capturePin} {
            set far [expr {$far + $cap}]
        }
    }
    set captureOutput [regsub {/D$} $capturePin /Q]
    if {![dict exists $nets $captureOutput]} {
        error "$source: no net report for the capture's output $captureOutput"
    }
    set capture [dict get $path capture_clock time]
    foreach key {uncertainty reconvergence} {
        if {[dict exists $path $key]} {
            set capture [expr {$capture + [dict get $path $key]}]
        }
    }
    return [dict create net [dict get $net name] driver $driver capture_pin $capturePin \
        far $far output_load [dict get $nets $captureOutput total] capture_time $capture]
}

# The signs agree when both slacks are negative or neither is.
proc holdcheck::sign_agree {staSlack simSlack} {
    return [expr {($staSlack < 0) == ($simSlack < 0)}]
}

# MAIN
proc holdcheck::figure {name value} {
    puts "$name = [format %.2f $value]"
}

proc holdcheck::main {} {
    variable root
    variable results
    variable arrivals
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set folder [char::folder [file join $env(SIGNOFF_DIR) holdcheck]]

    # STA
    set report [holdcheck::run_sta $folder $corner]
    lassign [holdcheck::read_report $report] paths nets
    set path [holdcheck::worst $paths]
    set found [holdcheck::path_setting $path $nets $report]
    set wire [holdcheck::spef_net [file join $root $results 6_final.spef] [dict get $found net] \
        [dict get $found driver] [dict get $found capture_pin]]
    puts "holdcheck: $corner: worst path [dict get $path start] to [dict get $path end],\
        net [dict get $found net], [format %.2f [expr {[dict get $wire capacitance] * 1e15}]] fF of wire,\
        [format %.1f [dict get $wire path]] ohm to the capture,\
        [format %.2f [expr {[dict get $found far] * 1e3}]] fF of other pins"

    # DECK
    set loads [dict create far [expr {[dict get $found far] * 1e-12}] q [expr {[dict get $found output_load] * 1e-12}]]
    set deck [holdcheck::write_deck [file join $folder holdcheck.sp] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        $wire $loads]
    set setting [dict create vdd $env(SIGNOFF_VDD) rising [expr {[dict get $path d edge] eq "rise"}] \
        launch_clock [dict create \
            time [expr {[dict get $path launch_clock time] * 1e-9}] \
            slew [expr {[dict get $path launch_clock slew] * 1e-9}]] \
        capture_clock [dict create \
            time [expr {[dict get $found capture_time] * 1e-9}] \
            slew [expr {[dict get $path capture_clock slew] * 1e-9}]]]

    # SIMULATION
    set summary [char::summary::read [file join $root reports char summary.md]]
    set fo4 [dict get [char::summary::corner $summary $corner] delay]
    variable session [char::open_session $deck]
    set baseline [dict get [holdcheck::probe session $setting 0 0] dq]
    if {![string is double -strict $baseline]} {
        error "$deck: the race-free capture gives no Clk-Q"
    }
    set staSlack [expr {[dict get $path slack] * 1e-9}]
    set probe [list holdcheck::session_probe $setting]
    set arrivals [dict create]

    # The raced data's arrival, the same at every added delay
    holdcheck::session_probe $setting 0
    set simSlack [holdcheck::search $probe [dict get $arrivals 0] [dict get $setting capture_clock time] \
        $baseline $fo4 [expr {[dict get $path d slew] * 1e-9}]]
    set arrival [dict get $arrivals $simSlack]
    set wrong [holdcheck::wrong_capture $probe $simSlack]
    char::close_session session

    # FIGURES
    holdcheck::figure sta_slack_ps [expr {$staSlack * 1e12}]
    holdcheck::figure sim_slack_ps [expr {$simSlack * 1e12}]
    holdcheck::figure slack_error_ps [expr {($simSlack - $staSlack) * 1e12}]
    puts "sign_agree = [holdcheck::sign_agree $staSlack $simSlack]"
    holdcheck::figure wrong_capture_ps [expr {$wrong * 1e12}]

    # STUDY
    # The raced data reaches the capture D at the same time in every probe.
    # The simulated hold is its distance from the capture edge at the
    # simulated slack.
    set captureTime [dict get $setting capture_clock time]
    holdcheck::figure arrival_error_ps [expr {($arrival - [dict get $path d time] * 1e-9) * 1e12}]
    holdcheck::figure hold_liberty_ps [expr {[dict get $path hold] * 1e3}]
    holdcheck::figure hold_simulated_ps [expr {($arrival - $captureTime - $simSlack) * 1e12}]
    holdcheck::figure capture_clkq_ps [expr {$baseline * 1e12}]
}

# The probe of a search: the raced capture in the open session. The data
# arrival of each probe is kept by its delay.
proc holdcheck::session_probe {setting delay} {
    variable session
    variable arrivals
    set result [holdcheck::probe session $setting $delay 1]
    dict set arrivals $delay [dict get $result arrival]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {holdcheck::main} message]} {
        puts stderr "holdcheck: $message"
        exit 1
    }
}
