source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests sweep.tcl]
source [file join $root tests liberty_tables.tcl]

set liberty [file join $root lib dasizer_typ_1p20V_25C.lib]
set tolerance 2.0   ;# ps

# PARSING
set deck bench.sp
set measured {
    {tclk                =  6.500000e-10}
    {tdata               =  5.990000e-10}
    {meas tran tq when v(q)=0.6 cross=last td=450p failed!}
    {tqn                 =  9.267300e-10}
}

test second-parse-results {results are read, and a failure an optional measure reports is allowed} -body {
    sweep::parse $deck $measured {tclk tdata tq tqn} {tq tqn}
} -result {tclk 6.500000e-10 tdata 5.990000e-10 tqn 9.267300e-10}

test second-parse-garbled {a garbled result line fails} -body {
    sweep::parse $deck [lreplace $measured 1 1 {tdata               =  5.99000e-1O}] {tclk tdata tq tqn} {tq tqn}
} -returnCodes error -result {bench.sp: garbled result line: tdata               =  5.99000e-1O}

test second-parse-missing {a missing measure that may not fail fails} -body {
    sweep::parse $deck [lreplace $measured 0 0] {tclk tdata tq tqn} {tq tqn}
} -returnCodes error -result {bench.sp: no result line for tclk}

test second-parse-silent {an optional measure neither measured nor reported as failed fails} -body {
    sweep::parse $deck [lreplace $measured 2 2] {tclk tdata tq tqn} {tq tqn}
} -returnCodes error -result {bench.sp: tq neither measured nor reported as failed}

test second-marker-unparsed {an unparsed marker line fails} -body {
    set channel [open [list | [info nameofexecutable] << "puts {tq = 1e-9}; puts {@@point one}"]]
    set status [catch {sweep::collect $channel $deck 1} message]
    catch {close $channel}
    list $status $message
} -result {1 {bench.sp: unparsed marker line: @@point one}}

test second-exit {an ngspice that ends before the marker fails with its exit code} -body {
    set channel [open [list | [info nameofexecutable] << "puts {tq = 1e-9}; exit 3"]]
    sweep::collect $channel $deck 1
} -returnCodes error -result {bench.sp: ngspice ended (exit 3) before the marker of point 1}

# LIBERTY
proc first_number {list} {
    return [lindex [regexp -all -inline {[-+0-9.eE]+} $list] 0]
}

# Entry at row 0, column 0, in ns
proc liberty_constraint {path type table} {
    set library [liberty_library $path]
    set cell [liberty_group $library cell cfg_dffms_1 $path]
    set pin [liberty_group $cell pin D "cell cfg_dffms_1"]

    set found {}
    foreach {name arguments body} [liberty_groups $pin] {
        if {$name ne "timing" || [liberty_attribute $body timing_type] ne $type
                || [liberty_attribute $body related_pin] ne "CLK"} continue
        foreach {inner template values} [liberty_groups $body] {
            if {$inner eq $table} {
                lappend found $template $values
            }
        }
    }
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] tables $table in the $type timing of pin D"
    }
    lassign $found template values

    # INDEX CHECK
    # The bench runs at the first index of both slews, so row 0, column 0
    # must stand for 18.6 ps data and clock slews.
    foreach index {index_1 index_2} {
        set axis [liberty_attribute $values $index]
        if {$axis eq "" && $template ne "scalar"} {
            set axis [liberty_attribute [liberty_group $library lu_table_template $template $path] $index]
        }
        if {$axis eq "" || abs([first_number $axis] - 0.0186) > 1e-6} {
            error "$type $table: $index starts at '[first_number $axis]', not 0.0186 ns"
        }
    }
    set value [first_number [liberty_attribute $values values]]
    if {![string is double -strict $value]} {
        error "$type $table: no values"
    }
    return $value
}

set case [file join $cases liberty second.lib]

test second-liberty-reader {row 0, column 0 of each table is read, indexed by its template or by itself} -body {
    lmap {type table} {
        setup_rising rise_constraint setup_rising fall_constraint
        hold_rising rise_constraint hold_rising fall_constraint
    } {
        liberty_constraint $case $type $table
    }
} -result {0.047 0.041 0.148 0.13}

test second-liberty-missing {a missing table fails} -body {
    liberty_constraint $case setup_falling rise_constraint
} -returnCodes error -result {0 tables rise_constraint in the setup_falling timing of pin D}

# SWEEP
# tests/sweep.tcl has its own deck, probes and measures, and takes from
# char/ only the hold grid's step and safe end and the bench settings of
# reports/char/summary.md. The netlist is extracted again on every run, so
# the sweep never reads a stale one, into a folder of its own, because the
# other test files read build/extracted while this one runs.
set sweepResult ""
proc sweep_figures {} {
    global root sweepResult
    if {$sweepResult ne ""} {
        return -code [lindex $sweepResult 0] [lindex $sweepResult 1]
    }
    set sweepResult [list [catch {
        lassign [run make -C $root cells] status output
        if {$status != 0} {
            error "make cells (exit $status): [string range $output end-1500 end]"
        }
        set extracted [file join $root build tests second extracted]
        lassign [run signoff extract [file join $root signoff dasizer.toml] cfg_dffms_1 \
            --to $extracted --out [file join $root build tests second extract]] status output
        if {$status != 0} {
            error "signoff extract (exit $status): [string range $output end-1500 end]"
        }
        lassign [run [info nameofexecutable] [file join $root tests sweep.tcl] \
            -netlist [file join $extracted cfg_dffms_1.spice]] status output
        if {$status != 0} {
            error "tests/sweep.tcl (exit $status): [string range $output end-1500 end]"
        }
        puts $output
        set figures [dict create]
        foreach line [split [string trim $output] \n] {
            if {![regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
                error "tests/sweep.tcl: unparsed line: $line"
            }
            dict set figures $name $value
        }
        set figures
    } result] $result]
    return -code [lindex $sweepResult 0] [lindex $sweepResult 1]
}

test second-sweep {the sweep gives every figure in both directions} -body {
    set figures [sweep_figures]
    set missing {}
    foreach direction {rise fall} {
        foreach figure {least_dq least_dq_tdc setup hold first_failure safe_end early_output hold_points} {
            if {![dict exists $figures ${direction}_$figure]} {
                lappend missing ${direction}_$figure
            }
        }
    }
    set missing
} -result {}

# COMPARISON
# The sweep names a direction by the captured value's edge. A setup table
# has that edge, and a hold table the edge of the opposite transition after
# the clock.
foreach {figure type table} {
    rise_setup setup_rising rise_constraint
    fall_setup setup_rising fall_constraint
    rise_hold hold_rising fall_constraint
    fall_hold hold_rising rise_constraint
} {
    lassign [split $figure _] direction kind
    test second-$kind-$direction "$figure of the sweep equals the Liberty's $type $table within $tolerance ps" -body {
        set swept [dict get [sweep_figures] $figure]
        set listed [expr {1000 * [liberty_constraint $liberty $type $table]}]
        if {abs($swept - $listed) > $tolerance} {
            return "sweep $swept ps, Liberty $listed ps"
        }
        return within
    } -result within
}

# The sweep walks in from the safe end by 1 ps, so every point after its
# first failure passes. No clock-to-data time later than the Liberty's hold
# fails when that failure lies below the Liberty's hold.
foreach {direction table} {rise fall_constraint fall rise_constraint} {
    test second-no-later-failure-$direction "no $direction clock-to-data time from the Liberty's hold to the safe end fails" -body {
        set figures [sweep_figures]
        set listed [expr {1000 * [liberty_constraint $liberty hold_rising $table]}]
        set failure [dict get $figures ${direction}_first_failure]
        if {$failure >= $listed} {
            return "fails at $failure ps, Liberty hold $listed ps, safe end [dict get $figures ${direction}_safe_end] ps"
        }
        return none
    } -result none
}

cleanupTests
