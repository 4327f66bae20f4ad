source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $scratch constants]
file mkdir $work
set corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}

# LIBERTY FILES
# Our committed Liberty beside the kit's standard cells of the same corner.
proc libraries {corner} {
    global env root
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set paths [list \
        [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib] \
        [file join $root lib dasizer_$corner.lib]]
    foreach path $paths {
        if {![file exists $path]} {
            error "no Liberty $path"
        }
    }
    return $paths
}

# REPORT READER
# One report_checks section: the edge at the pin and the arrival at out, or
# "no path" where OpenSTA found none.
proc path_through {report pin} {
    if {[string match "*No paths found.*" $report]} {
        return "no path"
    }
    if {![regexp -line {^Startpoint: in \(input port} $report]
        || ![regexp -line {^Endpoint: out \(output port} $report]} {
        error "a report without the path from in to out: [string range $report 0 200]"
    }
    set pattern "^\\s*\[-0-9.\]+\\s+\[-0-9.\]+\\s+(\\^|v)\\s+[string map {/ \\/} $pin] \\("
    if {![regexp -line $pattern $report -> edge]} {
        return "not through $pin"
    }
    if {![regexp -line {^\s+([-0-9.]+)\s+data arrival time$} $report -> arrival]} {
        error "a report without a data arrival time"
    }
    return [list through $pin [expr {$edge eq "^" ? "rise" : "fall"}] arrival $arrival]
}

# STA OF ONE CASE
# Runs OpenSTA on the case's netlist with the mux cell given, and returns the
# path from in to out for a rising and a falling input.
proc timed_paths {case corner muxCell} {
    global cases work
    set netlist [file join $work ${case}_${muxCell}.v]
    put $netlist [string map [list rmux4_1 $muxCell] [contents [file join $cases constants $case.v]]]
    set lines {}
    foreach library [libraries $corner] {
        lappend lines "read_liberty $library"
    }
    lappend lines "read_verilog [file join $cases constants output_stage.v]" "read_verilog $netlist" "link_design $case" \
        "read_sdc [file join $cases constants constraint.sdc]"
    foreach edge {rise fall} {
        lappend lines "puts \"== $edge\"" "report_checks -${edge}_from in -to out"
    }
    set script [file join $work ${case}_${muxCell}_$corner.sta]
    put $script [join $lines \n]\n

    lassign [run sta -no_init -no_splash -exit $script] status output
    if {$status != 0} {
        error "sta exits with $status: $output"
    }
    set warnings [complaints $output]
    if {[llength $warnings]} {
        error "sta: [join $warnings {; }]"
    }

    set sections [lrange [split [string map [list "\n== " \x00] "\n$output"] \x00] 1 end]
    if {[llength $sections] != 2} {
        error "sta printed no report of each edge: $output"
    }
    set paths {}
    foreach section $sections {
        lappend paths [lindex [split $section \n] 0] [path_through $section mux/X]
    }
    return $paths
}

proc summary {paths} {
    join [lmap {edge path} $paths {concat $edge [lrange $path 0 1]}] {; }
}

# PATHS THROUGH A MUX WITH CONSTANTS ON ITS OTHER PINS
# OpenSTA disables an arc whose when cannot hold under the constants, so
# each path that the mux's function allows must keep an arc without one.
foreach corner $corners {
    foreach case {tied three_to_one select select_inverted} {
        test constants-$case-$corner "the path through rmux4_1 in the case $case is timed at $corner" -body {
            summary [timed_paths $case $corner rmux4_1]
        } -result {rise through mux/X; fall through mux/X}

        test constants-$case-kit-$corner "the path through sg13g2_mux4_1 in the case $case is timed at $corner" -body {
            summary [timed_paths $case $corner sg13g2_mux4_1]
        } -result {rise through mux/X; fall through mux/X}
    }
}

# THE READER
test constants-reader-no-path {OpenSTA's word for no path reads as no path} -body {
    path_through "No paths found.\n" mux/X
} -result {no path}

test constants-reader-other-path {a path that does not pass the pin reads so} -body {
    path_through [contents [file join $cases constants report.txt]] mux2/X
} -result {not through mux2/X}

test constants-reader-path {a path through the pin gives its edge there and its arrival} -body {
    path_through [contents [file join $cases constants report.txt]] mux/X
} -match glob -result {through mux/X fall arrival 0.*}

test constants-reader-garbled {a report cut before its endpoint fails} -body {
    set report [contents [file join $cases constants report.txt]]
    path_through [string range $report 0 [string first Endpoint $report]-1] mux/X
} -returnCodes error -match glob -result {a report without the path from in to out*}

test constants-reader-no-arrival {a report without its data arrival time fails} -body {
    set report [contents [file join $cases constants report.txt]]
    path_through [regsub -all -line {^.*data arrival time$} $report {}] mux/X
} -returnCodes error -result {a report without a data arrival time}

test constants-missing-liberty {a corner with no Liberty fails} -body {
    timed_paths tied nokit_corner rmux4_1
} -returnCodes error -match glob -result {no Liberty *sg13g2_stdcell_nokit_corner.lib}

cleanupTests
