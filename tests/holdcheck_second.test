source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root block holdcheck.tcl]
source [file join $root tests liberty_tables.tcl]

set tolerance 5.0   ;# ps
set tableSlew 0.0186   ;# ns, the first point of both constraint indexes

# SECOND SIMULATION
# holdcheck's hold at the Liberty's condition on the worst chain path of a
# corner, run here through its own procedures on the capture deck, against
# the Liberty's hold for the path's D edge (the edge of the data arrival
# that OpenSTA checks), interpolated here. The routed block comes from make
# block, and the netlist is extracted again on every run.
set extracted ""
proc extract {} {
    global root extracted
    if {$extracted eq ""} {
        lassign [run signoff extract [file join $root signoff dasizer.toml] cfg_dffms_1] status output
        if {$status != 0} {
            error "signoff extract (exit $status): [string range $output end-1500 end]"
        }
        set extracted [file join $root build extracted cfg_dffms_1.spice]
    }
    return $extracted
}

# The hold of the worst path at corner, at the path's slews or at both
# slews set to slew (s). Returns the path and the hold in ps.
proc capture_hold {name {slew ""}} {
    global root env
    set corner [char::corner [char::corners [file join $root signoff dasizer.limits.toml]] $name]
    set netlist [extract]
    set folder [char::folder [file join $root build tests holdcheck_second $name]]
    set header [file join $folder header.spice]
    put $header [join [list \
        ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] [dict get $corner section]" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"] \n]
    set worst [holdcheck::worst_path $name $folder]
    set setting [holdcheck::setting $worst [dict get $corner vdd]]
    if {$slew ne ""} {
        dict set setting data_slew $slew
        dict set setting capture_clock slew $slew
    }
    set summary [char::summary::read [file join $root reports char summary.md]]
    set loads [holdcheck::deck_loads $worst $summary $name]
    set deck [holdcheck::write_deck [file join $folder capture.sp] $header $netlist \
        [dict get $worst wire] [dict get $loads capture] ramp]
    set holdcheck::capture_session [char::open_session $deck]
    set found [holdcheck::liberty_hold $setting [dict get [char::summary::corner $summary $name] delay]]
    char::close_session holdcheck::capture_session
    return [dict create path [dict get $worst path] hold [expr {[dict get $found hold] * 1e12}]]
}

# The Liberty's hold in ps for the path's D edge at a D and a clock slew
# (ns).
proc liberty_hold {name path dataSlew clockSlew} {
    global root
    set table [liberty_table [file join $root lib dasizer_$name.lib] cfg_dffms_1 D CLK hold_rising \
        [dict get $path d edge]_constraint]
    return [expr {1000 * [interpolate $table $dataSlew $clockSlew]}]
}

proc compared {simulated listed} {
    global tolerance
    if {abs($simulated - $listed) > $tolerance} {
        return "simulated [format %.2f $simulated] ps, Liberty [format %.2f $listed] ps"
    }
    return within
}

set pathResult ""
proc path_hold {} {
    global pathResult
    if {$pathResult eq ""} {
        set pathResult [list [catch {capture_hold typ_1p20V_25C} result] $result]
    }
    return -code [lindex $pathResult 0] [lindex $pathResult 1]
}

test holdcheck-second-interpolation {the interpolation here gives OpenSTA's library hold of the typical path} -body {
    set path [dict get [path_hold] path]
    set hand [liberty_hold typ_1p20V_25C $path [dict get $path d slew] [dict get $path capture_clock slew]]
    if {abs($hand - 1000 * [dict get $path hold]) > 0.5} {
        return "here $hand ps, OpenSTA [expr {1000 * [dict get $path hold]}] ps"
    }
    return same
} -result same

test holdcheck-second-path {the simulated hold of the worst typical path lies within 5 ps of the Liberty's} -body {
    set found [path_hold]
    set path [dict get $found path]
    compared [dict get $found hold] \
        [liberty_hold typ_1p20V_25C $path [dict get $path d slew] [dict get $path capture_clock slew]]
} -result within

# At the table's first point no interpolation comes in, so these two show
# how far the capture deck and char/'s bench agree on one hold.
foreach name {typ_1p20V_25C slow_1p08V_125C} {
    test holdcheck-second-table-$name "the capture deck's hold at 18.6 ps slews lies within 5 ps of the $name Liberty's" -body {
        set found [capture_hold $name [expr {$tableSlew * 1e-9}]]
        puts "holdcheck-second-table-$name: [format %.2f [dict get $found hold]] ps"
        compared [dict get $found hold] [liberty_hold $name [dict get $found path] $tableSlew $tableSlew]
    } -result within
}

# A swapped hold edge shows at the slow table point, where the two edges'
# entries lie 31.9 ps apart (274.8 and 242.9 ps). At the typical corner
# they lie 3.7 ps apart and at the typical path's slews 3 ps, inside the
# tolerance.

cleanupTests
