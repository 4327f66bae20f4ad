namespace eval runner {}

# LISTED MISSES
# tests/misses has one line for each case that is expected to fail:
#   name {what it gives} reason
# What a failed case gives is read from tcltest's report of it:
# "result: TEXT" for a wrong result (its lines joined by spaces),
# "error: MESSAGE" for an error where a result was due (the first line of
# the error), and "code N" for a body that returned with code N where an
# error was due.
proc runner::read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+\{([^{}]+)\}\s+(\S.*)$} $line -> name given reason]} {
            error "tests/misses: unparsed line: $line"
        }
        if {[dict exists $misses $name]} {
            error "tests/misses: $name is listed twice"
        }
        dict set misses $name [dict create given $given reason $reason]
    }
    return $misses
}

# The failed cases of one test file's output, each with what it gave.
proc runner::failures {output} {
    set failures [dict create]
    set name ""
    foreach line [split $output \n] {
        if {$name eq ""} {
            if {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
                set state header
                set result {}
                set given ""
            }
            continue
        }
        if {$line eq "==== $name FAILED"} {
            if {$given eq ""} {
                set given unknown
            }
            dict set failures $name $given
            set name ""
            continue
        }
        switch -glob -- $line {
            "---- Result was:" { set state result; continue }
            "---- Result should have been*" {
                set given "result: [join $result { }]"
                set state done
                continue
            }
            "---- Test completed normally; Return code was: *" {
                set given "code [lindex $line end]"
                continue
            }
            "---- errorInfo: *" {
                if {$given eq ""} {
                    set given "error: [string range $line 16 end]"
                }
                continue
            }
        }
        if {$state eq "result"} {
            lappend result $line
        }
    }
    return $failures
}

# Sorts the failures of a run: a listed miss that gives what the list says
# is counted as a miss, and any other failure, a listed miss that fails in
# another way among them, fails the run. With every file run, a listed
# miss that did not fail fails the run too, so that the list stays true.
proc runner::judge {misses failures complete} {
    set counted {}
    set failed {}
    dict for {name given} $failures {
        if {![dict exists $misses $name]} {
            lappend failed $name
        } elseif {[dict get $misses $name given] eq $given} {
            lappend counted $name
        } else {
            lappend failed "$name (listed miss gave '$given', not '[dict get $misses $name given]')"
        }
    }
    if {$complete} {
        foreach name [dict keys $misses] {
            if {![dict exists $failures $name]} {
                lappend failed "$name (listed miss did not fail: take it off tests/misses)"
            }
        }
    }
    return [dict create counted $counted failed $failed]
}
