source [file join [file dirname [file normalize [info script]]] common.tcl]

# A contact on a node that nothing else touches grows its Metal1 to the least
# area. On the default rows a 0.30 um device leaves no room toward the rail,
# so the stub must stop one Metal1 space short of it and grow inward.

set work [file join $scratch contacts]
file mkdir $work
set gds [file join $work keeper.gds]
file delete $gds

set script [file join $work draw.tcl]
set handle [open $script w]
puts $handle [list set root $root]
puts $handle [list set cases $cases]
puts $handle [list set gds $gds]
puts $handle {
source [file join $root tcl dasizer.tcl]
dasizer::read_cell keeper [file join $cases cells keeper.tcl] [file join $cases sizes keeper.tcl]
set placement [dasizer::build keeper]
dasizer::write_gds keeper $gds
foreach contact [dasizer::contact_tokens $placement] {
    lassign $contact row index net x bottom top
    if {$net in {n p}} {
        puts [list @contact $net $x [expr {($bottom + $top) / 2.0}]]
    }
}
flush stdout
exit 0
}
close $handle

set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lassign [run magic -dnull -noconsole -rcfile $rc $script < /dev/null] status output
set points [dict create]
foreach line [split $output \n] {
    if {[string match "@contact *" $line]} {
        dict set points [lindex $line 1] [lrange $line 2 3]
    }
}

set measure [file join $work measure.py]
set handle [open $measure w]
puts $handle {import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
metal = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(8, 0))).merged()
x, y = round(float(sys.argv[2]) * 1000), round(float(sys.argv[3]) * 1000)
stub = [polygon for polygon in metal.each() if polygon.inside(db.Point(x, y))]
if len(stub) != 1:
    sys.exit(f"{len(stub)} Metal1 shapes at {sys.argv[2]} {sys.argv[3]}")
box = stub[0].bbox()
print(f"{box.bottom / 1000:.3f} {box.top / 1000:.3f} {stub[0].area() / 1e6:.4f}")
}
close $handle

proc stub {net} {
    global gds measure points env status output
    if {![dict exists $points $net] || ![file exists $gds]} {
        error "no build of keeper (magic exit $status): [string range $output end-1500 end]"
    }
    lassign [run $env(PYTHON_EXE) $measure $gds {*}[dict get $points $net]] code result
    if {$code != 0} {
        error $result
    }
    return $result
}

test contacts-n-stub {the N stub stops 0.18 um above VSS and still holds 0.09 um2} -body {
    lassign [stub n] bottom top area
    list $bottom [expr {$area >= 0.09}]
} -result {0.400 1}

test contacts-p-stub {the P stub stops 0.18 um below VDD and still holds 0.09 um2} -body {
    lassign [stub p] bottom top area
    list $top [expr {$area >= 0.09}]
} -result {3.380 1}

cleanupTests
