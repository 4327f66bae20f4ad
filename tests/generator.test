source [file join [file dirname [file normalize [info script]]] common.tcl]

# The package draws stacks, and gates beside taller contacts, with its own
# procedure. Drawn for cells that the kit's generator can draw as well, both
# must give the same Activ, GatPoly and Cont.

set work [file join $scratch generator]
file mkdir $work
set cellsDrawn {inverter fingers}

set script [file join $work draw.tcl]
set handle [open $script w]
puts $handle [list set root $root]
puts $handle [list set cases $cases]
puts $handle [list set work $work]
puts $handle [list set cellsDrawn $cellsDrawn]
puts $handle {
source [file join $root tcl dasizer.tcl]
foreach name $cellsDrawn {
    dasizer::read_cell $name [file join $cases cells $name.tcl] [file join $cases sizes $name.tcl]
    set placement [dasizer::place $name]
    set generated [lmap device [dict keys [dict get $placement devices]] {dasizer::generated $placement $device}]
    dasizer::build $name
    dasizer::write_gds $name [file join $work $name.generator.gds]
    puts [list @generated $name $generated]
}
proc dasizer::generated {placement device} {
    return 0
}
foreach name $cellsDrawn {
    dasizer::build $name
    dasizer::write_gds $name [file join $work $name.own.gds]
}
flush stdout
exit 0
}
close $handle

set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
foreach name $cellsDrawn {
    file delete [file join $work $name.generator.gds] [file join $work $name.own.gds]
}
lassign [run magic -dnull -noconsole -rcfile $rc $script < /dev/null] status output

set compare [file join $work compare.py]
set handle [open $compare w]
puts $handle {import sys
import klayout.db as db

def region(path, layer):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()

for layer in [(1, 0), (5, 0), (6, 0)]:
    generated = region(sys.argv[1], layer)
    if generated.is_empty():
        sys.exit(f"{sys.argv[1]} has nothing on {layer[0]}/{layer[1]}")
    difference = generated ^ region(sys.argv[2], layer)
    print(f"{layer[0]}/{layer[1]} {difference.area()}")
}
close $handle

proc differences {name} {
    global work compare env
    set pair [lmap kind {generator own} {file join $work $name.$kind.gds}]
    foreach path $pair {
        if {![file exists $path]} {
            error "no $path"
        }
    }
    lassign [run $env(PYTHON_EXE) $compare {*}$pair] status output
    if {$status != 0} {
        error $output
    }
    return $output
}

foreach name $cellsDrawn {
    test generator-used-$name "the generator draws every device of $name" -body {
        if {![regexp "@generated $name \{(\[^\}\]*)\}" $output -> flags]} {
            error "no result for $name: [string range $output end-800 end]"
        }
        set flags
    } -result {1 1}

    test generator-same-$name "$name drawn by the generator and by the package's procedure" -body {
        differences $name
    } -result "1/0 0\n5/0 0\n6/0 0"
}

cleanupTests
