package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch

# RUN A COMMAND
# Returns the exit code and the combined output, never raises.
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 255 $output]
}

# FILES
proc contents {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc put {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Lines of a tool's output that warn or report an error
proc complaints {output} {
    regexp -all -inline -line -nocase {^.*(?:warning|error).*$} $output
}
