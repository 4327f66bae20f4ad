#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here runner.tcl]

# LISTED MISSES
# A case named in tests/misses is expected to fail in the way given there.
# It is counted apart and does not fail the run; one that fails another way
# or passes does.
if {[catch {runner::read_misses [file join $here misses]} misses]} {
    puts stderr $misses
    exit 2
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
set failures {}
set caseFailures [dict create]

foreach file $files {
    set name [file rootname [file tail $file]]
    puts "== $name"
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no result line, counted as one failure"
        lappend failures "$name (crashed)"
        continue
    }
    incr passed $pass

    # SKIPPED CASES COUNT AS FAILED
    if {$skip > 0} {
        lappend failures "$name ($skip skipped)"
    }

    set found [runner::failures $output]
    if {[dict size $found] != $fail} {
        puts "$name: $fail failed but [dict size $found] named"
        lappend failures "$name (count)"
    }
    set caseFailures [dict merge $caseFailures $found]
}

set judged [runner::judge $misses $caseFailures [expr {[llength $argv] == 0}]]
lappend failures {*}[dict get $judged failed]
foreach test [dict get $judged counted] {
    puts "listed miss: $test: [dict get $misses $test reason]"
}
foreach test $failures {
    puts "failed: $test"
}
puts "$passed passed, [llength $failures] failed"
exit [expr {[llength $failures] > 0}]
