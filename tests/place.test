source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $scratch place]
file mkdir $work

# ONE MAGIC RUN
# Every case is placed or built in one Magic start, which prints one line
# per case. A case without its line fails.
set placements {
    inverter fingers stack split tall_left tall_right long_n long_p
    wrong_row no_gate stack_width stack_nets wrong_net gate_first finger_beside
    unplaced placed_twice dogbone tall_n too_tall_n tall_p too_tall_p
    inset_at inset_past inset_odd
}
set builds {narrow wrong_row inverter}

set script [file join $work batch.tcl]
set handle [open $script w]
puts $handle [list set root $root]
puts $handle [list set cases $cases]
puts $handle [list set work $work]
puts $handle [list set placements $placements]
puts $handle [list set builds $builds]
puts $handle {
source [file join $root tcl dasizer.tcl]

# A case without a cell file of its own is the inverter at other sizes.
proc read_case {name} {
    global cases
    set sizes [file join $cases sizes $name.tcl]
    set cell [file join $cases cells $name.tcl]
    if {![file exists $cell]} {
        return [dasizer::read_cell inverter [file join $cases cells inverter.tcl] $sizes]
    }
    return [dasizer::read_cell $name $cell $sizes]
}

foreach name $placements {
    if {[catch {dasizer::place [read_case $name]} placement]} {
        puts [list @case $name error [string map {\n " "} $placement]]
        continue
    }
    set result [dict create xs [dict get $placement xs] sites [dict get $placement sites]]
    foreach row {P N} {
        lassign [dict get $placement rows $row] tokens heights
        dict set result $row $tokens
        dict set result heights$row $heights
    }
    puts [list @case $name ok $result]
}

# A build that fails must leave no cell and no GDS.
foreach name $builds {
    set gds [file join $work $name.gds]
    file delete $gds
    set status [catch {
        read_case $name
        dasizer::build $name
        dasizer::write_gds $name $gds
    } message]
    set drawn [expr {[lsearch -exact [magic::cellname list allcells] $name] >= 0}]
    puts [list @build $name $status [string map {\n " "} $message] $drawn [file exists $gds]]
}
flush stdout
exit 0
}
close $handle

set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lassign [run magic -dnull -noconsole -rcfile $rc $script < /dev/null] status output
set results [dict create]
foreach line [split $output \n] {
    if {[string match "@case *" $line] || [string match "@build *" $line]} {
        dict set results [lindex $line 0] [lindex $line 1] [lrange $line 2 end]
    }
}

# HELPERS
proc placed {name} {
    global results status output
    if {![dict exists $results @case $name]} {
        error "no placement of $name (magic exit $status): [string range $output end-2000 end]"
    }
    return [dict get $results @case $name]
}

proc layout {name} {
    lassign [placed $name] outcome result
    if {$outcome ne "ok"} {
        error $result
    }
    return $result
}

proc built {name} {
    global results status output
    if {![dict exists $results @build $name]} {
        error "no build of $name (magic exit $status): [string range $output end-2000 end]"
    }
    return [dict get $results @build $name]
}

# Distances between successive columns, in um.
proc steps {name {from 0} {to end}} {
    set xs [lrange [dict get [layout $name] xs] $from $to]
    set steps {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        lappend steps [format %.3f [expr {$right - $left}]]
    }
    return $steps
}

# PLAIN INVERTER
test place-inverter {contacts sit 0.255 from the gate} -body {
    steps inverter
} -result {0.255 0.255}

test place-inverter-sites {the inverter is 3 sites with equal margins} -body {
    set result [layout inverter]
    set xs [dict get $result xs]
    set width [expr {[dict get $result sites] * 0.48}]
    set left [expr {[lindex $xs 0] - 0.255}]
    set right [expr {$width - [lindex $xs end] - 0.255}]
    list [dict get $result sites] [format %.3f $left] [format %.3f $right]
} -result {3 0.210 0.210}

test place-fingers {fingers of one device alternate drain and source} -body {
    set result [layout fingers]
    list [dict get $result P] [steps fingers]
} -result {{{contact VDD} {gate MP 0} {contact Y} {gate MP 1} {contact VDD}} {0.255 0.255 0.255 0.255}}

# NARROW DEVICES
# Contacts beside a device under 0.30 um are dogbones 0.30 um tall, so the
# gate keeps the poly-to-Activ space from them.
test place-dogbone {a 0.28 um device sits 0.285 from its 0.30 um contacts} -body {
    set result [layout dogbone]
    list [steps dogbone] [dict get $result heightsN] [dict get $result heightsP]
} -result {{0.285 0.285} {0.3 0 0.3} {0.3 0 0.3}}

# WELL SPACING
test place-tall-n {an N device may end 0.31 um below the NWell edge} -body {
    lindex [placed tall_n] 0
} -result ok

test place-too-tall-n {an N device 10 nm taller fails} -body {
    placed too_tall_n
} -result {error {cell inverter: device MN ends at 1.450 um, above 1.440 um where the NWell keeps off}}

test place-tall-p {a P device may start 0.31 um inside the NWell edge} -body {
    lindex [placed tall_p] 0
} -result ok

test place-too-tall-p {a P device 10 nm taller fails} -body {
    placed too_tall_p
} -result {error {cell inverter: device MP starts at 2.050 um, below 2.060 um inside the NWell}}

# STACKS AND BREAKS
test place-stack {stacked gates are 0.31 apart} -body {
    steps stack
} -result {0.255 0.310 0.255}

test place-split {contacts either side of a diffusion break are 0.51 apart} -body {
    set result [layout split]
    list [steps split 2 4] [dict get $result sites]
} -result {{0.255 0.255} 5}

# TALLER CONTACT
# The Y contact takes the height of the wider device, in either order.
test place-tall-left {a gate left of a taller contact sits 0.285 from it} -body {
    set result [layout tall_left]
    list [steps tall_left] [dict get $result heightsN]
} -result {{0.255 0.285 0.255 0.255} {0.42 0 0.84 0 0.84}}

test place-tall-right {a gate right of a taller contact sits 0.285 from it} -body {
    set result [layout tall_right]
    list [steps tall_right] [dict get $result heightsN]
} -result {{0.255 0.255 0.285 0.255} {0.84 0 0.84 0 0.42}}

# METAL INSET
# An end contact's Metal1 lies 0.125 um inside the column's end, and every
# side keeps 0.14 um of Metal1 inset: a margin of 0.015 um, rounded up to
# the 0.01 um of the shift. A last contact at x = 1.145 um ends the columns
# at 1.40 um, 0.02 um a side short of 3 sites; 5 nm further needs a fourth
# site. With 0.045 um to share, the left side takes 0.02 um and the right
# 0.025 um.
proc insets {name} {
    set result [layout $name]
    set xs [dict get $result xs]
    set width [expr {[dict get $result sites] * 0.48}]
    list [dict get $result sites] [format %.3f [expr {[lindex $xs 0] - 0.255 + 0.125}]] \
        [format %.3f [expr {$width - [lindex $xs end] - 0.255 + 0.125}]]
}

test place-inset-at {a cell that leaves the margin keeps its sites} -body {
    insets inset_at
} -result {3 0.145 0.145}

test place-inset-past {a cell 5 nm wider takes one more site} -body {
    dict get [layout inset_past] sites
} -result 4

test place-inset-odd {an odd 5 nm of spare width goes to the right side} -body {
    insets inset_odd
} -result {3 0.145 0.150}

# LONGER ROW
# The width comes from whichever row ends further right.
test place-long-n {the N row ending last sets the width} -body {
    dict get [layout long_n] sites
} -result 4

test place-long-p {the P row ending last sets the width} -body {
    dict get [layout long_p] sites
} -result 4

# BAD PLACEMENTS
test place-wrong-row {an nmos in the P row fails} -body {
    placed wrong_row
} -result {error {cell wrong_row: device MN (sg13_lv_nmos) stands in the P row}}

test place-unplaced {a device in no column fails} -body {
    placed unplaced
} -result {error {cell unplaced: device MX is in no column}}

test place-placed-twice {a device in two columns fails} -body {
    placed placed_twice
} -result {error {cell placed_twice: device MP stands in two columns}}

test place-no-gate {two contacts with no gate between fail} -body {
    placed no_gate
} -result {error {cell no_gate: contacts Y and VDD in the P row have no gate between them}}

test place-stack-width {stacked devices of different widths fail} -body {
    placed stack_width
} -result {error {cell stack_width: stacked devices MN1 and MN2 differ in width}}

test place-stack-nets {stacked devices sharing no net fail} -body {
    placed stack_nets
} -result {error {cell stack_nets: stacked devices MN1 and MN2 share 0 nets, expected 1}}

test place-wrong-net {a contact net that is not the device's drain or source fails} -body {
    placed wrong_net
} -result {error {cell wrong_net: device MP finger 0 joins VDD and Z in the layout but Y and VDD in the device table}}

test place-gate-first {a row that starts with a gate fails} -body {
    placed gate_first
} -result {error {cell gate_first: device MP has no diffusion on its left in the P row}}

test place-finger-beside {a contact beside a device of 2 fingers fails} -body {
    placed finger_beside
} -result {error {cell finger_beside: column 1 has VSS beside a device of 2 fingers}}

# BUILDS
test place-build-narrow {a build with a 0.14 um device draws nothing} -body {
    built narrow
} -result {1 {device MN: width 0.14 um is below 0.15 um} 0 0}

test place-build-wrong-row {a build with a bad placement draws nothing} -body {
    built wrong_row
} -result {1 {cell wrong_row: device MN (sg13_lv_nmos) stands in the P row} 0 0}

test place-build-inverter {a good build draws its cell and writes its GDS} -body {
    lassign [built inverter] status message drawn written
    if {$status != 0} {
        error $message
    }
    list $drawn $written
} -result {1 1}

cleanupTests
