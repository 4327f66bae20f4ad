namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ngspice ngspice
    variable seed 1
    variable options {reltol=1e-4 trtol=1}

    # Setup and hold probes, here and in block/holdcheck.tcl, from the
    # settings study of char/study.tcl (doc/characterisation.md).
    variable search_options {reltol=1e-4 trtol=1}
    variable search_step 2e-12
    variable sections {tt mos_tt ss mos_ss ff mos_ff}
}

# CORNERS
# The corners are those of the locked limits, read from their [[corner]]
# tables. Every corner must give a name, a process, a supply and a temperature.
proc char::corners {path} {
    if {![file exists $path]} {
        error "no limits file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set corners {}
    set current {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners [char::corner_entry $current $path]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: unparsed line in a corner: $line"
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [char::corner_entry $current $path]
    }
    if {[llength $corners] == 0} {
        error "$path: no corner"
    }
    return $corners
}

proc char::corner_entry {corner path} {
    variable sections
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path: corner [dict get $corner name]: $key is not a number"
        }
    }
    if {![dict exists $sections [dict get $corner process]]} {
        error "$path: corner [dict get $corner name]: unknown process [dict get $corner process]"
    }
    dict set corner section [dict get $sections [dict get $corner process]]
    return [dict filter $corner key name process vdd temp section]
}

proc char::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# RUN FOLDER
# Each run gets the kit's .spiceinit beside its deck. The .spiceinit finds
# the models and OSDI libraries through PDK, which the machine sets to
# another kit, so every ngspice starts with PDK=ihp-sg13g2 of its own.
proc char::folder {path} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        error "no ngspice start file $init"
    }
    file mkdir $path
    file copy -force $init [file join $path .spiceinit]
    return $path
}

proc char::command {deck} {
    variable ngspice
    return [list env PDK=ihp-sg13g2 {*}$ngspice -p $deck]
}

# DECK HEADER
proc char::header {title netlists corner {settings ""}} {
    variable options
    if {$settings eq ""} {
        set settings $options
    }
    set lines [list "* $title"]
    foreach netlist $netlists {
        if {![file exists $netlist]} {
            error "no netlist $netlist"
        }
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines ".lib cornerMOSlv.lib [dict get $corner section]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".options $settings"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Vss vss 0 0"
    return $lines
}

# The port order of a subcircuit, from its .subckt line.
proc char::ports {netlist cell} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [string trim $ports]
        }
    }
    error "$netlist: no subcircuit $cell"
}

# SESSION
# One ngspice process in pipe mode runs every probe of a table or search.
# Results come back as "@@ key value" lines, and a marker line ends each
# exchange. A measure that fails leaves its value empty, which is an error
# unless the caller lists it as one that may fail.
proc char::open_session {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {open "|[char::command [file tail $deck]] 2>@1" r+} channel]
    cd $here
    if {$status} {
        error "$deck: ngspice does not start: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel deck $deck log [open $log w] count 0 traniter 0]
    char::send session {set num_threads=1} "set rndseed=$char::seed"
    return $session
}

proc char::send {sessionName args} {
    upvar 1 $sessionName session
    return [char::exchange session $args {}]
}

proc char::exchange {sessionName commands mayFail} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    set deck [dict get $session deck]
    set log [dict get $session log]
    dict incr session count
    set marker "@@end [dict get $session count]"

    foreach command $commands {
        puts $log "> $command"
        if {[catch {puts $channel $command} message]} {
            char::abandon session
            error "$deck: ngspice stopped: $message"
        }
    }
    puts $channel "echo \"$marker\""

    set results [dict create]
    set errors {}
    while 1 {
        if {[gets $channel line] < 0} {
            error "$deck: [char::ended session]"
        }
        puts $log $line
        set line [string trimright $line]
        if {$line eq $marker} break
        if {[string match "@@*" $line]} {
            if {![regexp {^@@ ([A-Za-z][\w.]*) ?(.*)$} $line -> key value]} {
                char::abandon session
                error "$deck: unparsed output line: $line"
            }
            set value [string trim $value]
            if {$value ne "" && ![string is double -strict $value]} {
                char::abandon session
                error "$deck: unparsed output line: $line"
            }
            dict set results $key $value
            continue
        }
        if {[regexp {^Transient iterations = (\d+)$} $line -> iterations]} {
            dict set session traniter $iterations
            dict set results @traniter $iterations
            continue
        }
        if {[regexp -nocase {error|failed|too small|singular|abort} $line]} {
            lappend errors $line
        }
    }

    # FAILED MEASURES
    foreach line $errors {
        set allowed 0
        foreach name $mayFail {
            if {[regexp -nocase "(measure\\s+$name\\s)|(meas\\s+tran\\s+$name\\s)|(&$name: no such variable)" $line]} {
                set allowed 1
            }
        }
        if {!$allowed} {
            char::abandon session
            error "$deck: ngspice: $line"
        }
    }
    dict for {key value} $results {
        if {$value eq "" && $key ni $mayFail} {
            char::abandon session
            error "$deck: measure $key has no value"
        }
    }
    return $results
}

proc char::close_session {sessionName} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    catch {puts $channel quit}
    set status [catch {close $channel} message options]
    close [dict get $session log]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[dict get $session deck]: ngspice exited with status [lindex $code 2]"
        }
        if {![string match "*child killed*" $message] && ![string match "*broken pipe*" $message]} {
            error "[dict get $session deck]: ngspice: $message"
        }
    }
}

# The exit of an ngspice that stopped answering, for the error message.
proc char::ended {sessionName} {
    upvar 1 $sessionName session
    fconfigure [dict get $session channel] -blocking 1
    set status [catch {close [dict get $session channel]} message options]
    catch {close [dict get $session log]}
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        return "ngspice ended with status [lindex [dict get $options -errorcode] 2] before the results"
    }
    return "ngspice ended before the results"
}

proc char::abandon {sessionName} {
    upvar 1 $sessionName session
    catch {close [dict get $session channel]}
    catch {close [dict get $session log]}
}

# MEASURE COMMANDS
# A request is a list of {key command} pairs. Each command is a meas line
# whose result is echoed under its key. ngspice counts the transient
# iterations of a session from its start, and every analysis reads the
# count again into the session's traniter, so that a run's cost is the
# difference.
proc char::measure {sessionName analysis requests {mayFail {}}} {
    upvar 1 $sessionName session
    set commands [list $analysis "rusage traniter"]
    foreach {key command} $requests {
        lappend commands "meas tran $key $command"
    }
    foreach {key command} $requests {
        lappend commands "echo \"@@ $key \$&$key\""
    }
    lappend commands "destroy all"
    set results [char::exchange session $commands $mayFail]
    if {![dict exists $results @traniter]} {
        char::abandon session
        error "[dict get $session deck]: no count of transient iterations after $analysis"
    }
    dict unset results @traniter
    foreach {key command} $requests {
        if {![dict exists $results $key]} {
            char::abandon session
            error "[dict get $session deck]: measure $key gave no line"
        }
    }
    return $results
}

proc char::spice_number {value} {
    return [format %.8g $value]
}
