source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl dasizer.tcl]
foreach part {ngspice benches search cells jobs} {
    source [file join $root char $part.tcl]
}
source [file join $root tests liberty_tables.tcl]

set work [file join $scratch kit_search]
file mkdir $work

# SEARCH ON THE KIT'S FLIP-FLOP
# The architecture's measured case: sg13g2_dfrbp_1 at typ_1p20V_25C with
# full 18.6 ps ramps on D and CLK and 5 fF on Q and Q_N, rising D, has its
# least D-Q of 348 ps at 150 ps data-to-clock. A full ramp of 18.6 ps is a
# 20% to 80% transition of 11.16 ps. RESET_B is tied high. The case keeps
# its own loads, not the bench load of char's searches.
set fo4 [dict create delay 64e-12 slew 66e-12 load 40e-15]

proc dfrbp_job {name outputs loads} {
    global root work fo4
    set corner [char::corner [char::corners [file join $root signoff dasizer.limits.toml]] typ_1p20V_25C]
    set probe [dict create]
    set functions {}
    foreach pin $outputs {
        dict set probe $pin $pin
        lappend functions $pin [expr {$pin eq "Q" ? "IQ" : "IQN"}]
    }
    return [dict create type search name $name cell sg13g2_dfrbp_1 corner $corner fo4 $fo4 \
        netlist [file join $root build extracted sg13g2_dfrbp_1.spice] \
        folder [file join $work $name] inputs {D CLK RESET_B} outputs $outputs probe $probe \
        functions $functions kind ff clock CLK data D ties {RESET_B 1} \
        edges 1 loads $loads data_slew 11.16e-12 clock_slew 11.16e-12]
}

set searches [dict create]
proc dfrbp_search {name outputs loads} {
    global root searches
    if {[dict exists $searches $name]} {
        return [dict get $searches $name]
    }
    set status [catch {exec signoff extract [file join $root signoff dasizer.toml] sg13g2_dfrbp_1 2>@1} output]
    if {$status} {
        error "signoff extract: $output"
    }
    set result [dict get [char::search_job [dfrbp_job $name $outputs $loads]] rise]
    puts "sg13g2_dfrbp_1 ($name): least D-Q [format %.1f [expr {[dict get $result least] * 1e12}]] ps\
        at [format %.1f [expr {[dict get $result least_time] * 1e12}]] ps,\
        setup [format %.1f [expr {[dict get $result setup] * 1e12}]] ps,\
        hold [format %.1f [expr {[dict get $result hold] * 1e12}]] ps, far end\
        [format %.1f [expr {[dict get $result far] * 1e12}]] ps"
    dict set searches $name $result
    return $result
}

proc within_case {result} {
    set least [expr {[dict get $result least] * 1e12}]
    set time [expr {[dict get $result least_time] * 1e12}]
    if {abs($least - 348) <= 2 && abs($time - 150) <= 2} {
        return within
    }
    return "[format %.1f $least] ps at [format %.1f $time] ps"
}

test kit-dfrbp-char-bench {with 5 fF on Q and Q_N the search finds 348 ps at 150 ps within 2 ps} -body {
    within_case [dfrbp_search both {Q Q_N} {Q 5e-15 Q_N 5e-15}]
} -result within

# The same with Q_N open and D-Q taken on Q alone.
test kit-dfrbp-least-dq {with Q_N open the search finds 348 ps at 150 ps within 2 ps} -body {
    within_case [dfrbp_search open {Q} {Q 5e-15}]
} -result within

# HOLD TABLE EDGES
# The kit's own hold_rising tables of sg13g2_dfrbp_1 say which edge a table
# constrains. At 18.6 ps D and 516.4 ps CLK slews the rise_constraint is
# -2.7 ps and the fall_constraint +69.6 ps. D rising 2.7 ps before the clock
# must leave a captured 0 in place, while D falling there must disturb a
# captured 1, which the kit holds only from +69.6 ps. So rise_constraint is
# the hold of D rising after the clock, the edge that char/ now writes it
# for. The kept transition comes 300 ps before the clock.
proc kit_hold_probe {captured table} {
    global root env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set hold [interpolate [liberty_table $path sg13g2_dfrbp_1 D CLK hold_rising $table] 0.0186 0.51636]
    set job [dict replace [dfrbp_job hold_$captured$table {Q Q_N} {Q 5e-15 Q_N 5e-15}] \
        edge $captured data_slew 18.6e-12 clock_slew 516.36e-12]
    set session [char::probe_session $job]
    set result [char::search_probe session $job 300e-12 [expr {$hold * 1e-9}]]
    char::close_session session
    return [list [format %.1f [expr {$hold * 1e3}]] [dict get $result pass]]
}

test kit-hold-edge-rise {a captured 0 survives D rising at the kit's rise_constraint} -body {
    kit_hold_probe 0 rise_constraint
} -result {-2.7 1}

test kit-hold-edge-swapped {a captured 1 does not survive D falling at the kit's rise_constraint} -body {
    kit_hold_probe 1 rise_constraint
} -result {-2.7 0}

test kit-hold-edge-fall {a captured 1 survives D falling at the kit's fall_constraint} -body {
    kit_hold_probe 1 fall_constraint
} -result {69.6 1}

cleanupTests
