set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl dasizer.tcl]
foreach part {ngspice benches search cells jobs} {
    source [file join $here $part.tcl]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh char/job.tcl JOBFILE"
    exit 2
}
if {[catch {char::run_job [lindex $argv 0]} message]} {
    puts stderr "char: $message"
    exit 1
}
