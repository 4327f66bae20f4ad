# Stands in for ngspice in pipe mode. The deck's title line names the
# behaviour: exit (ends at once with status 3), missing (every echoed
# measure is empty, with ngspice's error line), garbled (every echoed
# measure reads 1.2.3), uncounted (no count of transient iterations) or
# good (every echoed measure reads 1e-10).
set deck [lindex $argv end]
set handle [open $deck]
gets $handle title
close $handle
regexp {\* stub (\w+)} $title -> mode
fconfigure stdout -buffering line

if {$mode eq "exit"} {
    exit 3
}
set iterations 0
while {[gets stdin line] >= 0} {
    if {$line eq "quit"} break
    if {$line eq "rusage traniter" && $mode ne "uncounted"} {
        puts "Transient iterations = [incr iterations 100]"
        continue
    }
    if {![regexp {^echo "(.*)"$} $line -> text]} continue
    if {[regexp {\$&(\w+)} $text -> name]} {
        switch -- $mode {
            missing {
                puts "Error: &$name: no such variable."
                set value ""
            }
            garbled { set value 1.2.3 }
            default { set value 1e-10 }
        }
        regsub {\$&\w+} $text $value text
    }
    puts $text
}
exit 0
