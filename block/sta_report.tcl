namespace eval sta_report {
    variable flop cfg_dffms_1
}

# STA SCRIPT
# Reports the clocks, every flop-to-flop hold path of the chain, one for
# each endpoint, then the net of each chain flop's Q with its load pins.
proc sta_report::script {path libraries odb sdc spef} {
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
        "puts {holdcheck: clocks}" \
        "foreach clock \[all_clocks\] { puts \"\[get_full_name \$clock\] \[get_property \$clock period\]\" }" \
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
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# REPORT
# Reads the clock, paths and nets of an OpenSTA report into a dict with
# period (of the one clock), paths and nets. A path is a dict with start,
# end, slack, arrival (the data arrival time), hold (the library hold
# time), and for each of
# launch_clock, capture_clock, q and d a dict of time, slew, edge (rise or
# fall), pin and cell; q also gives cap, the load OpenSTA sees. A net is a
# dict with name, driver, total (capacitance) and loads, each load {pin
# cell capacitance}, kept by its driver pin. Times are in ns and capacitances in pF. Every line of
# a section must be one that is understood, and every path and net must
# give every field.
proc sta_report::load {path} {
    if {![file exists $path]} {
        error "no OpenSTA report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [sta_report::parse $text $path]
}

proc sta_report::parse {text source} {
    set section none
    set paths {}
    set nets [dict create]
    set path {}
    set net {}
    set seen {}
    set open {}
    set annotation {}
    set clocks [dict create]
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
            "holdcheck: clocks" {
                lappend seen clocks
                set section clocks
                continue
            }
            "holdcheck: annotation" {
                lappend seen annotation
                set section annotation
                continue
            }
            "holdcheck: paths" {
                sta_report::check_annotation $annotation $open $source
                lappend seen paths
                set section paths
                continue
            }
            "holdcheck: nets" {
                sta_report::close_path paths path $source
                lappend seen nets
                set section nets
                continue
            }
            "holdcheck: end" {
                sta_report::close_net nets net $source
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
            clocks {
                if {$trimmed eq ""} continue
                if {![regexp {^(\S+) ([0-9]+(?:\.[0-9]+)?)$} $trimmed -> name period]} {
                    error "$source: unparsed line in the clocks: $trimmed"
                }
                dict set clocks $name $period
            }
            annotation { lappend annotation $trimmed }
            paths { sta_report::path_line paths path $trimmed $source }
            nets { sta_report::net_line nets net $trimmed $source }
            done {
                if {$trimmed ne ""} {
                    error "$source: unparsed line after the end: $trimmed"
                }
            }
        }
    }
    if {$seen ne {open clocks annotation paths nets end}} {
        error "$source: the report is not complete (sections: [join $seen {, }])"
    }
    if {[dict size $clocks] != 1} {
        error "$source: [dict size $clocks] clocks where the chain has one"
    }
    if {[llength $paths] == 0} {
        error "$source: no hold path between chain flip-flops"
    }
    return [dict create period [lindex [dict values $clocks] 0] paths $paths nets $nets]
}

# Every driver must carry parasitics from the SPEF, or OpenSTA would time
# its net on pin capacitance alone. An output with no net at all (the
# flip-flops' QN in this block) is listed as open and has none to carry.
proc sta_report::check_annotation {lines open source} {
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
proc sta_report::path_line {pathsName pathName line source} {
    upvar 1 $pathsName paths $pathName path
    variable flop
    set number {-?[0-9]+\.[0-9]+}

    if {$line eq "" || [regexp {^-+$} $line] || [regexp {^=+} $line]} return
    if {[regexp {^Startpoint: (\S+)(?: \(.*\))?$} $line -> start]} {
        sta_report::close_path paths path $source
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
        {data arrival time} arrival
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
            } elseif {$key eq "arrival"} {
                # The slack summary repeats it with a minus sign.
                if {![dict exists $path arrival]} {
                    dict set path arrival $time
                }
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

proc sta_report::close_path {pathsName pathName source} {
    upvar 1 $pathsName paths $pathName path
    if {$path eq {}} return
    foreach key {start end slack arrival hold launch_clock capture_clock q d} {
        if {![dict exists $path $key]} {
            error "$source: the path from [dict get $path start] gives no $key"
        }
    }
    if {abs([dict get $path arrival] - [dict get $path d time]) > 1.5e-4} {
        error "$source: the path from [dict get $path start] arrives at [dict get $path arrival] ns\
            and reaches its D pin at [dict get $path d time] ns"
    }
    lappend paths $path
    set path {}
}

# One line of the net section: report_net's name, total capacitance, driver
# and load pins. A capacitance given as a range counts at its greater end.
proc sta_report::net_line {netsName netName line source} {
    upvar 1 $netsName nets $netName net
    set number {-?[0-9]+(?:\.[0-9]+)?(?:e-?[0-9]+)?}
    if {$line eq ""} return
    if {[regexp {^Net (\S+)$} $line -> name]} {
        sta_report::close_net nets net $source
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
proc sta_report::close_net {netsName netName source} {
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
proc sta_report::worst {paths} {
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

# PATH
# What the deck needs from the report: the launch net, the other load pins
# on it, the capture's own output load, and the capture edge as OpenSTA's
# required time places it (arrival plus uncertainty plus the reconvergence
# credit).
proc sta_report::path_setting {path nets source} {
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

