source [file join [file dirname [file normalize [info script]]] common.tcl]

set python $env(PYTHON_EXE)
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set work [file join $scratch template]
file mkdir $work

# HELPERS
proc measure {args} {
    global python root work
    set outputs [list [file join $work template.tcl] [file join $work template.md]]
    file delete {*}$outputs
    run $python [file join $root tech measure_kit.py] {*}$args \
        --tcl [lindex $outputs 0] --md [lindex $outputs 1]
}

proc edited {script name args} {
    global python cases kit work
    set gds [file join $work $name.gds]
    lassign [run $python [file join $cases $script] $kit $gds {*}$args] status output
    if {$status != 0} {
        error $output
    }
    return $gds
}

proc fails {result pattern} {
    lassign $result status output
    if {$status == 1 && [string match $pattern $output] && ![string match *Traceback* $output]} {
        return 1
    }
    return "exit $status: $output"
}

proc contents {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# KIT AS COMMITTED
test template-remeasure {measuring the kit again gives the committed files} -body {
    lassign [measure] status output
    if {$status != 0} {
        return $output
    }
    list [expr {[contents [file join $work template.tcl]] eq [contents [file join $root tcl template.tcl]]}] \
        [expr {[contents [file join $work template.md]] eq [contents [file join $root doc template.md]]}]
} -result {1 1}

# EDGES MOVED AT A SIDE
test template-moved-psd {pSD moved up at the right side of sg13g2_dlhq_1 fails} -body {
    set gds [edited move_edge.py psd sg13g2_dlhq_1 14/0 right bottom 0.01 --at 2.0]
    fails [measure --gds $gds] {*pSD (14/0)*right side*sg13g2_dlhq_1 -0.180..0.180, 1.770..3.600*}
} -result 1

test template-moved-nwell {NWell moved down at the left side of sg13g2_inv_1 fails} -body {
    set gds [edited move_edge.py nwell sg13g2_inv_1 31/0 left bottom -0.01]
    fails [measure --gds $gds] {*NWell (31/0)*left side*sg13g2_inv_1 1.740..4.170*}
} -result 1

test template-moved-rail {VDD rail of sg13g2_buf_2 moved up fails} -body {
    set gds [edited move_edge.py rail sg13g2_buf_2 8/0 left top 0.01 --at 3.78]
    fails [measure --gds $gds] {*Metal1 (8/0)*sg13g2_buf_2 -0.220..0.220, 3.560..4.010*}
} -result 1

# OVERHANG BELOW THE LEAST
test template-overhang {a smaller NWell overhang on sg13g2_inv_1 becomes the template's} -body {
    set gds [edited move_edge.py overhang sg13g2_inv_1 31/0 right right -0.01]
    lassign [measure --gds $gds] status output
    if {$status != 0} {
        return $output
    }
    set child [interp create]
    $child eval [list source [file join $work template.tcl]]
    set overhang [$child eval {set dasizer::template::nwell_overhang}]
    interp delete $child
    return $overhang
} -result 0.230

# UNREADABLE INPUTS
test template-no-gds {a missing GDS fails} -body {
    set gds [file join $work none.gds]
    file delete $gds
    fails [measure --gds $gds] {*GDS not found*none.gds*}
} -result 1

test template-no-cell {a GDS without sg13g2_dfrbp_1 fails} -body {
    set gds [edited drop_cell.py no-dfrbp sg13g2_dfrbp_1]
    fails [measure --gds $gds] {*cell sg13g2_dfrbp_1 is missing*}
} -result 1

test template-garbled {a garbled GDS fails} -body {
    set gds [file join $work garbled.gds]
    set handle [open $gds w]
    puts $handle "not a GDS stream"
    close $handle
    fails [measure --gds $gds] {*garbled.gds*}
} -result 1

cleanupTests
