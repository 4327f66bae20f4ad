source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl dasizer.tcl]
foreach part {ngspice benches search cells jobs} {
    source [file join $root char $part.tcl]
}

set work [file join $scratch kit_search]
file mkdir $work

# SEARCH ON THE KIT'S FLIP-FLOP
# The architecture's measured case: sg13g2_dfrbp_1 at typ_1p20V_25C with
# 18.6 ps edges and 5 fF on Q, rising D, has its least D-Q of 348 ps at
# 150 ps data-to-clock. The edges are read as the Liberty benches read a
# transition, 18.6 ps from 20% to 80%. Q_N is not measured and RESET_B is
# tied high. One search serves both cases.
proc dfrbp_search {} {
    global root work result
    if {[info exists result]} {
        return $result
    }
    set status [catch {exec signoff extract [file join $root signoff dasizer.toml] sg13g2_dfrbp_1 2>@1} output]
    if {$status} {
        error "signoff extract: $output"
    }
    set corner [char::corner [char::corners [file join $root signoff dasizer.limits.toml]] typ_1p20V_25C]
    set fo4 [dict create delay 64e-12 slew 66e-12 load 40e-15]
    set job [dict create type search name dfrbp cell sg13g2_dfrbp_1 corner $corner fo4 $fo4 \
        netlist [file join $root build extracted sg13g2_dfrbp_1.spice] \
        folder [file join $work dfrbp] inputs {D CLK RESET_B} outputs {Q} probe {Q Q} \
        functions {Q IQ} kind ff clock CLK data D ties {RESET_B 1} \
        edge 1 data_slew 18.6e-12 clock_slew 18.6e-12]
    set result [char::search_job $job]
    puts "sg13g2_dfrbp_1: least D-Q [format %.1f [expr {[dict get $result least] * 1e12}]] ps\
        at [format %.1f [expr {[dict get $result least_time] * 1e12}]] ps,\
        setup [format %.1f [expr {[dict get $result setup] * 1e12}]] ps,\
        hold [format %.1f [expr {[dict get $result hold] * 1e12}]] ps"
    return $result
}

test kit-dfrbp-least-time {the search puts the least D-Q of sg13g2_dfrbp_1 at 150 ps within 2 ps} -body {
    set time [expr {[dict get [dfrbp_search] least_time] * 1e12}]
    expr {abs($time - 150) <= 2 ? "within" : "[format %.1f $time] ps"}
} -result within

test kit-dfrbp-least-dq {the search finds the least D-Q of sg13g2_dfrbp_1, 348 ps, within 2 ps} -body {
    set least [expr {[dict get [dfrbp_search] least] * 1e12}]
    expr {abs($least - 348) <= 2 ? "within" : "[format %.1f $least] ps"}
} -result within

# The same case on char's own bench: 5 fF on Q and on Q_N, and D-Q the
# later of the two, as the Liberty's searches run.
test kit-dfrbp-char-bench {on char's bench the least D-Q of sg13g2_dfrbp_1 is 348 ps at 150 ps within 2 ps} -body {
    set corner [char::corner [char::corners [file join $root signoff dasizer.limits.toml]] typ_1p20V_25C]
    set fo4 [dict create delay 64e-12 slew 66e-12 load 40e-15]
    set job [dict create type search name dfrbp_both cell sg13g2_dfrbp_1 corner $corner fo4 $fo4 \
        netlist [file join $root build extracted sg13g2_dfrbp_1.spice] \
        folder [file join $work dfrbp_both] inputs {D CLK RESET_B} outputs {Q Q_N} probe {Q Q Q_N Q_N} \
        functions {Q IQ Q_N IQN} kind ff clock CLK data D ties {RESET_B 1} \
        edge 1 data_slew 18.6e-12 clock_slew 18.6e-12]
    dfrbp_search
    set both [char::search_job $job]
    set least [expr {[dict get $both least] * 1e12}]
    set time [expr {[dict get $both least_time] * 1e12}]
    puts "sg13g2_dfrbp_1 on char's bench: least D-Q [format %.1f $least] ps at [format %.1f $time] ps"
    list [expr {abs($least - 348) <= 2}] [expr {abs($time - 150) <= 2}]
} -result {1 1}

cleanupTests
