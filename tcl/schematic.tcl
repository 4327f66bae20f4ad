source [file join [file dirname [file normalize [info script]]] dasizer.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tcl/schematic.tcl FOLDER CELL..."
    exit 2
}
set folder [lindex $argv 0]
if {[catch {
    foreach name [lrange $argv 1 end] {
        dasizer::load $name
        dasizer::write_cdl $name [file join $folder $name.cdl]
    }
} message]} {
    puts stderr "dasizer: $message"
    exit 1
}
