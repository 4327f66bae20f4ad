namespace eval char {
    variable sharp 20e-12      ;# full ramp of preparing edges
    variable quiet 0.2e-9      ;# window of a leakage reading
}

# WAVEFORMS
# An input is a start level and a list of transitions {t50 slew step}, each a
# straight ramp whose 20% to 80% time is slew, so its full length is
# slew/0.6, centred on t50. The ramps add, so an opposite transition that
# starts before the first has ended cuts it short, as a hold probe needs.
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

proc char::waveform {start transitions vdd} {
    set times {}
    foreach transition $transitions {
        lassign $transition t50 slew step
        set length [char::ramp $slew]
        lappend times [expr {$t50 - $length / 2}] [expr {$t50 + $length / 2}]
    }
    set times [lsort -real -unique $times]
    if {[llength $times] && [lindex $times 0] <= 0} {
        error "an input transition starts at or before time 0"
    }

    set pairs [list 0 [expr {$start * $vdd}]]
    foreach time $times {
        set level $start
        foreach transition $transitions {
            lassign $transition t50 slew step
            set length [char::ramp $slew]
            set share [expr {($time - ($t50 - $length / 2)) / $length}]
            set share [expr {min(1.0, max(0.0, $share))}]
            set level [expr {$level + $step * $share}]
        }
        if {$level < -1e-9 || $level > 1 + 1e-9} {
            error "an input waveform leaves the rails at [char::spice_number $time] s"
        }
        lappend pairs $time [expr {$level * $vdd}]
    }
    return $pairs
}

# Each input is a PWL source whose points are replaced before every probe
# with alter, which needs no reset, so the deck is parsed once.
proc char::pwl_source {pin} {
    set node [string tolower $pin]
    return [list "V$node $node 0 pwl(0 0 1 0)"]
}

proc char::pwl_command {pin pairs} {
    set points {}
    foreach {time level} $pairs {
        lappend points [char::spice_number $time] [char::spice_number $level]
    }
    return "alter @v[string tolower $pin]\[pwl\] = \[ [join $points { }] \]"
}

# DECK
# The cell is instantiated as x1 with its pins on nodes of the same names;
# every input has a PWL source and every output a load capacitor.
proc char::write_deck {path title cell netlist corner inputs outputs {extra {}} {settings ""}} {
    set lines [char::header $title [list $netlist] $corner $settings]
    set ports [char::ports $netlist $cell]
    lappend lines "x1 [string tolower $ports] $cell"
    foreach pin $inputs {
        lappend lines {*}[char::pwl_source $pin]
    }
    foreach pin $outputs {
        set node [string tolower $pin]
        lappend lines "Cload_$node $node 0 1f"
    }
    lappend lines {*}$extra
    lappend lines .end
    return [char::write_lines $path $lines]
}

proc char::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Sets every input's waveform and every output's load for the next probe.
proc char::set_inputs {sessionName waves loads vdd} {
    upvar 1 $sessionName session
    set commands {}
    dict for {pin wave} $waves {
        lassign $wave start transitions
        lappend commands [char::pwl_command $pin [char::waveform $start $transitions $vdd]]
    }
    dict for {pin load} $loads {
        lappend commands "alter cload_[string tolower $pin] = [char::spice_number $load]"
    }
    char::exchange session $commands {}
}

# MEASURE LINES
proc char::node {pin} {
    return "v([string tolower $pin])"
}

proc char::direction {rising} {
    return [expr {$rising ? "rise" : "fall"}]
}

# 50% delay from an input crossing to the first output crossing after td.
proc char::delay_request {input inRising output outRising vdd td} {
    set half [expr {$vdd / 2}]
    return "trig [char::node $input] val=$half [char::direction $inRising]=1 td=$td\
        targ [char::node $output] val=$half [char::direction $outRising]=1 td=$td"
}

# 20% to 80% transition of the first output edge after td.
proc char::slew_request {output rising vdd td} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set node [char::node $output]
    if {$rising} {
        return "trig $node val=$low rise=1 td=$td targ $node val=$high rise=1 td=$td"
    }
    return "trig $node val=$high fall=1 td=$td targ $node val=$low fall=1 td=$td"
}

proc char::level_request {pin time} {
    return "find [char::node $pin] at=$time"
}

proc char::charge_request {source from to} {
    return "integ i($source) from=$from to=$to"
}

proc char::current_request {source from to} {
    return "avg i($source) from=$from to=$to"
}

# A level must lie within 10% of the rail it should reach.
proc char::settled {level high vdd} {
    if {$high} {
        return [expr {$level >= 0.9 * $vdd}]
    }
    return [expr {$level <= 0.1 * $vdd}]
}

# Time for an output to settle after its input edge, scaled with the
# corner's FO4 delay. Every bench checks the levels at its end.
proc char::settle {load fo4} {
    return [expr {0.3e-9 + 6 * $fo4 + 12e-9 * $load / 1e-12 * $fo4 / 64e-12}]
}

# The time that a search probe's preparation leaves its outputs to settle.
proc char::probe_settle {load fo4} {
    return [expr {0.2e-9 + 6 * $fo4 + 6e-9 * $load / 1e-12 * $fo4 / 64e-12}]
}

# The time after a search probe's last edge. It covers the output's
# transition after the clock and a flip that an opposite transition after
# the clock can still cause, which comes about one D-Q (7 FO4) after it.
# Only a capture near the least D-Q must settle in it; a later one fails its
# level check and counts as outside the margin, which it is in either case.
proc char::probe_tail {load fo4} {
    return [expr {0.1e-9 + 7 * $fo4 + 3e-9 * $load / 1e-12 * $fo4 / 64e-12}]
}
