namespace eval char::pool {
    variable running [dict create]
    variable failed {}
    variable done 0
}

# POOL
# Runs each job as its own process, at most size at a time. A job is
# {name command log}. The first failure stops new starts; the jobs already
# running finish, and the error names every failed job and its log.
proc char::pool::run {jobs size} {
    variable running
    variable failed
    variable done
    if {![string is integer -strict $size] || $size < 1} {
        error "pool size '$size' is not a positive count"
    }
    set running [dict create]
    set failed {}
    set queue $jobs

    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $size && [llength $failed] == 0} {
            set queue [lassign $queue job]
            char::pool::start $job
        }
        if {[dict size $running] == 0} break
        vwait char::pool::done
    }
    if {[llength $failed]} {
        error "[llength $failed] job(s) failed:\n[join $failed \n]"
    }
}

proc char::pool::start {job} {
    variable running
    lassign $job name command log
    file mkdir [file dirname $log]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    dict set running $channel [linsert $job end [open $log w]]
    fileevent $channel readable [list char::pool::finish $channel]
}

proc char::pool::finish {channel} {
    variable running
    variable failed
    variable done
    set job [dict get $running $channel]
    lassign $job name command log output
    puts -nonewline $output [read $channel]
    if {![eof $channel]} return
    dict unset running $channel
    close $output
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed "$name: see $log"
    }
    incr done
}

proc char::pool::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    error "cannot count the cores (nproc); give the pool size with -jobs"
}
