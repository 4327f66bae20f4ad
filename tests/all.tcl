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

# LANES
# The files run in two lanes at once: the 1 ps sweep of tests/second.test,
# which takes about half of the time, in one, and every other file in turn in
# the other, so that no two files that start Magic overlap.
set apart {second}
set lanes [dict create]
foreach file $files {
    dict lappend lanes [expr {[file rootname [file tail $file]] in $apart}] $file
}
set outputs [dict create]
set running 0

proc start_next {lane} {
    global lanes running
    set queue [dict get $lanes $lane]
    if {[llength $queue] == 0} return
    dict set lanes $lane [lrange $queue 1 end]
    set file [lindex $queue 0]
    set channel [open "|[list [info nameofexecutable] $file -verbose e] 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list read_file $channel $lane $file]
    incr running
}

proc read_file {channel lane file} {
    global outputs running
    dict append outputs $file [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr running -1
    start_next $lane
}

foreach lane [dict keys $lanes] {
    start_next $lane
}
while {$running > 0} {
    vwait running
}

set passed 0
set failures {}
set caseFailures [dict create]

foreach file $files {
    set name [file rootname [file tail $file]]
    puts "== $name"
    set output [string trimright [dict get $outputs $file] \n]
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
