#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# LISTED MISSES
# A case named in tests/misses is expected to fail for the reason given there.
# It is counted apart and does not fail the run, but one that passes does.
set misses [dict create]
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "tests/misses: unparsed line: $line"
            exit 2
        }
        dict set misses $name $reason
    }
    close $handle
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $here"
    exit 2
}
if {[llength $argv] > 0} {
    set files [lmap pattern $argv {file join $here $pattern.test}]
}

set passed 0
set failed 0
set missed 0
set failures {}
set seenMisses {}

foreach file $files {
    set name [file rootname [file tail $file]]
    puts "== $name"
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no result line, counted as one failure"
        incr failed
        lappend failures "$name (crashed)"
        continue
    }
    incr passed $pass

    # SKIPPED CASES COUNT AS FAILED
    if {$skip > 0} {
        incr failed $skip
        lappend failures "$name ($skip skipped)"
    }

    set failedNames [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    foreach {-> test} $failedNames {
        if {[dict exists $misses $test]} {
            incr missed
            lappend seenMisses $test
        } else {
            incr failed
            lappend failures $test
        }
    }
    if {[llength $failedNames] / 2 != $fail} {
        puts "$name: $fail failed but [expr {[llength $failedNames] / 2}] named"
        incr failed
        lappend failures "$name (count)"
    }
}

# A LISTED MISS THAT NOW PASSES
if {[llength $argv] == 0} {
    foreach test [dict keys $misses] {
        if {$test ni $seenMisses} {
            incr failed
            lappend failures "$test (listed miss did not fail: take it off tests/misses)"
        }
    }
}

foreach test $seenMisses {
    puts "listed miss: $test: [dict get $misses $test]"
}
foreach test $failures {
    puts "failed: $test"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
