namespace eval char::summary {}

# SUMMARY READER
# The FO4 table and the bench outputs of reports/char/summary.md, which
# char.tcl writes: corner to {delay slew load} in seconds and farads, and
# cell to the output that carries the bench load. Every row of either table
# must parse, and both tables must be there.
proc char::summary::read {path} {
    if {![file exists $path]} {
        error "no characterisation summary $path (make lib)"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set corners [dict create]
    set outputs [dict create]
    set table ""
    foreach line $lines {
        switch -glob -- $line {
            "| corner | FO4 delay (ps) |*" { set table fo4; continue }
            "| cell | output with the bench load |*" { set table output; continue }
            "|---*" continue
        }
        if {![string match "|*" $line]} {
            set table ""
            continue
        }
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        switch -- $table {
            fo4 {
                lassign $fields name delay slew load
                if {[llength $fields] != 4 || ![string is double -strict $delay]
                        || ![string is double -strict $slew] || ![string is double -strict $load]} {
                    error "$path: unparsed FO4 row: $line"
                }
                dict set corners $name [dict create delay [expr {$delay * 1e-12}] \
                    slew [expr {$slew * 1e-12}] load [expr {$load * 1e-15}]]
            }
            output {
                lassign $fields cell pin
                if {[llength $fields] != 3 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
                    error "$path: unparsed bench output row: $line"
                }
                dict set outputs $cell $pin
            }
        }
    }
    if {[dict size $corners] == 0} {
        error "$path: no FO4 table"
    }
    if {[dict size $outputs] == 0} {
        error "$path: no bench output table"
    }
    return [dict create corners $corners outputs $outputs]
}

proc char::summary::corner {summary name} {
    if {![dict exists $summary corners $name]} {
        error "no FO4 of corner $name in the characterisation summary"
    }
    return [dict get $summary corners $name]
}

proc char::summary::output {summary cell} {
    if {![dict exists $summary outputs $cell]} {
        error "no bench output of $cell in the characterisation summary"
    }
    return [dict get $summary outputs $cell]
}
