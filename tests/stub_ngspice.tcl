# STUB NGSPICE SESSION
# A session whose channel is held in this process. It keeps every line that
# it is sent and answers each echo as ngspice in pipe mode would, with
# $&key replaced by the fixed measure of that key. A key without a measure
# answers empty, as a failed measure does. Each count of transient
# iterations is 100 more than the one before.
namespace eval stub_ngspice {
    variable sent {}
    variable measures {}
    variable pending ""
    variable output ""
    variable iterations 0
}

proc stub_ngspice::session {measures} {
    variable sent
    variable pending
    variable output
    set sent {}
    set pending ""
    set output ""
    set stub_ngspice::measures $measures
    set stub_ngspice::iterations 0
    set channel [chan create {read write} stub_ngspice::handler]
    fconfigure $channel -buffering line -translation lf
    return [dict create channel $channel deck stub.sp log [open /dev/null w] count 0]
}

proc stub_ngspice::handler {command channel args} {
    variable pending
    variable output
    switch -- $command {
        initialize {
            return {initialize finalize watch read write}
        }
        finalize - watch {
            return
        }
        write {
            set data [lindex $args 0]
            append pending $data
            while {[set end [string first \n $pending]] >= 0} {
                stub_ngspice::line [string range $pending 0 [expr {$end - 1}]]
                set pending [string range $pending [expr {$end + 1}] end]
            }
            return [string length $data]
        }
        read {
            set count [lindex $args 0]
            set chunk [string range $output 0 [expr {$count - 1}]]
            set output [string range $output $count end]
            return $chunk
        }
    }
}

proc stub_ngspice::line {line} {
    variable sent
    variable measures
    variable output
    variable iterations
    lappend sent $line
    if {$line eq "rusage traniter"} {
        append output "Transient iterations = [incr iterations 100]\n"
        return
    }
    if {![regexp {^echo "(.*)"$} $line -> text]} return
    while {[regexp {\$&([A-Za-z][\w.]*)} $text match key]} {
        set value [expr {[dict exists $measures $key] ? [dict get $measures $key] : ""}]
        set text [string map [list $match $value] $text]
    }
    append output $text\n
}

# The lines sent that start with a prefix.
proc stub_ngspice::sent_with {prefix} {
    variable sent
    return [lsearch -all -inline -glob $sent "$prefix*"]
}
