set status [catch {
    source [file join [file dirname [file normalize [info script]]] dasizer.tcl]
    set out $env(DASIZER_OUT)
    foreach name $env(DASIZER_CELLS) {
        dasizer::load $name
        set placement [dasizer::build $name]
        dasizer::write_gds $name [file join $out gds $name.gds]
        dasizer::write_lef $name [file join $out lef $name.lef]
        dasizer::check_inset $name [file join $out lef $name.lef]
        puts "dasizer: $name [dict get $placement sites] sites"
    }
} message]
# Magic's exit does not flush a piped stdout.
flush stdout
if {$status} {
    puts stderr "dasizer: $message\n$::errorInfo"
    flush stderr
    exit 1
}
exit 0
