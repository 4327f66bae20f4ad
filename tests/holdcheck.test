source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root block holdcheck.tcl]
source [file join $root char liberty.tcl]

set report [file join $cases holdcheck typ.rpt]
set typicalLiberty [file join $root lib dasizer_typ_1p20V_25C.lib]

# REPORT VARIANTS
# Each is the typical report with one change, written to the scratch folder.
proc variant {name from to} {
    global report scratch
    set text [contents $report]
    set at [string first $from $text]
    if {$at < 0} {
        error "the typical report has no '$from'"
    }
    set path [file join $scratch holdcheck_$name.rpt]
    put $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    return $path
}

proc path_with {start slack} {
    return [dict create start $start end $start.next slack $slack]
}

# READING OPENSTA'S REPORT
test holdcheck-report-paths {the typical report gives every chain path and the worst one} -body {
    lassign [holdcheck::read_report $report] paths nets
    set worst [holdcheck::worst $paths]
    list [llength $paths] [dict size $nets] [dict get $worst start] [dict get $worst end] \
        [dict get $worst slack] [dict get $worst hold] [dict get $worst q edge] [dict get $worst d edge] \
        [dict get $worst launch_clock time] [dict get $worst capture_clock time] [dict get $worst q cap]
} -result {15 16 {stage[9].flop} {stage[10].flop} 0.0903 0.1444 fall fall 0.1725 0.1746 0.0050}

test holdcheck-report-net {the worst path's net gives its driver and both load pins} -body {
    lassign [holdcheck::read_report $report] paths nets
    set net [dict get $nets {stage[9].flop/Q}]
    list [dict get $net name] [dict get $net loads]
} -result {{chain[10]} {{{stage[10].flop/D} cfg_dffms_1 0.002017} {{stage[9].shadow/D} cfg_lat_1 0.002015}}}

test holdcheck-report-missing {a missing report fails} -body {
    holdcheck::read_report [file join $scratch no_such_report.rpt]
} -returnCodes error -match glob -result {no OpenSTA report *}

test holdcheck-report-no-path {a report with no hold path fails} -body {
    set text [contents $report]
    set paths [string first "holdcheck: paths" $text]
    set nets [string first "holdcheck: nets" $text]
    set path [file join $scratch holdcheck_no_path.rpt]
    put $path "[string range $text 0 [expr {$paths + 16}]]No paths found.\n[string range $text $nets end]"
    holdcheck::read_report $path
} -returnCodes error -match glob -result {*: no hold path between chain flip-flops}

test holdcheck-report-garbled {a garbled line in a path fails} -body {
    holdcheck::read_report [variant garbled "library hold time" "library hold tim"]
} -returnCodes error -match glob -result {*: unparsed line in a path: *library hold tim}

test holdcheck-report-garbled-net {a garbled line in a net fails} -body {
    holdcheck::read_report [variant garbled_net "Number of loads: 2" "Number of load 2"]
} -returnCodes error -match glob -result {*: unparsed line in a net: Number of load 2}

test holdcheck-report-cut {a report cut before its end fails} -body {
    holdcheck::read_report [variant cut "holdcheck: end" ""]
} -returnCodes error -match glob -result {*: the report is not complete (sections: open, annotation, paths, nets)}

test holdcheck-report-no-hold {a path with no library hold time fails} -body {
    set text [contents $report]
    set path [file join $scratch holdcheck_no_hold.rpt]
    put $path [regsub -all {\n[^\n]*library hold time} $text ""]
    holdcheck::read_report $path
} -returnCodes error -match glob -result {*: the path from stage*.flop gives no hold}

test holdcheck-report-warning {a warning inside the path section fails} -body {
    holdcheck::read_report [variant warning "holdcheck: paths\n" "holdcheck: paths\n\[WARNING STA-0168\] unknown field.\n"]
} -returnCodes error -match glob -result {*: OpenSTA says: \[WARNING STA-0168\] unknown field.}

test holdcheck-report-early-warning {a warning before the first section fails} -body {
    holdcheck::read_report [variant early_warning "holdcheck: annotation\n" "\[WARNING ORD-0039\] .openroad ignored with -no_init\nholdcheck: annotation\n"]
} -returnCodes error -match glob -result {*: OpenSTA says: \[WARNING ORD-0039\] .openroad ignored with -no_init}

test holdcheck-report-unannotated {a connected driver without parasitics fails} -body {
    holdcheck::read_report [variant unannotated "Found 16 unannotated drivers.\n" \
        "Found 17 unannotated drivers.\n stage\\\[3\\\].flop/Q\n"]
} -returnCodes error -match glob -result {*: stage\[3\].flop/Q drives a net without parasitics}

test holdcheck-report-open-missing {an unannotated QN that is not listed as open fails} -body {
    holdcheck::read_report [variant open_missing "holdcheck: open\nstage\[0\].flop/QN\n" "holdcheck: open\n"]
} -returnCodes error -match glob -result {*: stage\[0\].flop/QN drives a net without parasitics}

test holdcheck-report-count-mismatch {a count of unannotated drivers that the list does not give fails} -body {
    holdcheck::read_report [variant count "Found 16 unannotated drivers." "Found 15 unannotated drivers."]
} -returnCodes error -match glob -result {*: 15 unannotated drivers counted and 16 listed}

test holdcheck-report-partly-annotated {a driver with parasitics in part fails} -body {
    holdcheck::read_report [variant partly "Found 0 partially unannotated drivers." "Found 2 partially unannotated drivers."]
} -returnCodes error -match glob -result {*: 2 drivers carry parasitics in part}

test holdcheck-report-no-annotation {a report without the annotation count fails} -body {
    set text [contents $report]
    set path [file join $scratch holdcheck_no_annotation.rpt]
    put $path [regsub {Found 16 unannotated drivers\..*partially unannotated drivers\.\n} $text ""]
    holdcheck::read_report $path
} -returnCodes error -match glob -result {*: the annotation report gives no count of unannotated drivers}

test holdcheck-report-load-without-capacitance {a load pin without capacitance fails} -body {
    holdcheck::read_report [variant no_pin_cap " input (cfg_lat_1) 0.001973-0.002015" " input (cfg_lat_1)"]
} -returnCodes error -match glob -result {*: load pin stage*.shadow/D gives no capacitance}

# WORST PATH
test holdcheck-worst-first-order {the lesser slack is chosen when it comes first} -body {
    dict get [holdcheck::worst [list [path_with a 0.030] [path_with b 0.050]]] start
} -result a

test holdcheck-worst-second-order {the lesser slack is chosen when it comes second} -body {
    dict get [holdcheck::worst [list [path_with b 0.050] [path_with a 0.030]]] start
} -result a

test holdcheck-worst-negative {a negative slack is the worst} -body {
    dict get [holdcheck::worst [list [path_with b 0.010] [path_with a -0.001]]] start
} -result a

test holdcheck-worst-tie {of two equal slacks the first is kept} -body {
    dict get [holdcheck::worst [list [path_with a 0.030] [path_with b 0.030]]] start
} -result a

test holdcheck-worst-garbled {a slack that is not a number fails} -body {
    holdcheck::worst [list [path_with a 0.030] [path_with b 0.0x3]]
} -returnCodes error -result {path from b: slack '0.0x3' is not a number}

test holdcheck-worst-empty {no path to choose from fails} -body {
    holdcheck::worst {}
} -returnCodes error -result {no path to choose from}

# SPEF
# A branched net: the launch Q feeds the shadow latch's D on one branch and
# the capture D on the other, so the path resistance to the capture
# (10 + 80.5 + 38.1 ohm) is less than the sum of the resistors.
set spef {*SPEF "IEEE 1481-1998"
*DESIGN "cfg_switchbox"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 chain\[3\]
*2 chain\[4\]
*3 stage\[3\].flop
*4 stage\[4\].flop
*5 stage\[3\].shadow

*D_NET *1 0.0010
*CONN
*I stage\[2\].flop:Q O
*CAP
1 *1:1 0.0010
*RES
1 *1:1 *1:2 50.0
*END

*D_NET *2 0.0035
*CONN
*I *3:Q O
*I *4:D I
*I *5:D I
*CAP
1 *2:1 0.0015
2 *2:2 0.0020
*RES
1 *3:Q *2:1 10.0
2 *2:1 *2:2 80.5
3 *2:2 *4:D 38.1
4 *2:1 *5:D 25.0
*END
}
set from {stage[3].flop/Q}
set to {stage[4].flop/D}

test holdcheck-spef-net {a net's total capacitance, summed resistance and path resistance} -body {
    set wire [holdcheck::parse_spef $spef {chain[4]} $from $to test]
    list [format %.3g [dict get $wire capacitance]] [format %.1f [dict get $wire resistance]] \
        [format %.1f [dict get $wire path]]
} -result {3.5e-15 153.6 128.6}

test holdcheck-spef-branch {the path to the shadow latch takes its own branch} -body {
    format %.1f [dict get [holdcheck::parse_spef $spef {chain[4]} $from {stage[3].shadow/D} test] path]
} -result 35.0

test holdcheck-spef-units {kilohms and femtofarads are scaled} -body {
    set text [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF" "*R_UNIT 1 OHM" "*R_UNIT 1 KOHM"} $spef]
    set wire [holdcheck::parse_spef $text {chain[4]} $from $to test]
    list [format %.3g [dict get $wire capacitance]] [format %.1f [dict get $wire path]]
} -result {3.5e-18 128600.0}

test holdcheck-spef-unknown-unit {an unknown unit fails} -body {
    holdcheck::parse_spef [string map {"*R_UNIT 1 OHM" "*R_UNIT 1 MEGA"} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: unknown unit MEGA}

test holdcheck-spef-missing-net {a net that the SPEF lacks fails} -body {
    holdcheck::parse_spef $spef {chain[9]} $from $to test
} -returnCodes error -result {test: no net chain[9]}

test holdcheck-spef-twice {a net that appears twice fails} -body {
    holdcheck::parse_spef [string map {"*D_NET *1 0.0010" "*D_NET *2 0.0010"} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: net chain[4] appears twice}

test holdcheck-spef-garbled {a garbled resistor of the net fails} -body {
    holdcheck::parse_spef [string map {"38.1" "38,1"} $spef] {chain[4]} $from $to test
} -returnCodes error -match glob -result {test: unparsed resistor of net chain\[4\]: *}

test holdcheck-spef-no-capacitance-unit {a SPEF with no capacitance unit fails} -body {
    holdcheck::parse_spef [string map {"*C_UNIT 1 PF" ""} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: no *C_UNIT line}

test holdcheck-spef-no-resistance-unit {a SPEF with no resistance unit fails} -body {
    holdcheck::parse_spef [string map {"*R_UNIT 1 OHM" ""} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: no *R_UNIT line}

test holdcheck-spef-unreached-pin {a capture pin that no resistor reaches fails} -body {
    holdcheck::parse_spef $spef {chain[4]} $from {stage[9].flop/D} test
} -returnCodes error -result {test: net chain[4]: no resistor reaches stage[9].flop/D}

test holdcheck-spef-missing-file {a missing SPEF fails} -body {
    holdcheck::spef_net [file join $scratch no_such.spef] {chain[4]} $from $to
} -returnCodes error -match glob -result {no SPEF file *}

# SEARCH
# A synthetic capture: Clk-Q of 300 ps with no race, pushed out once the
# added delay passes 60 ps, and the wrong value captured past 90 ps.
proc capture {delay} {
    set ps [expr {$delay * 1e12}]
    if {$ps > 90} {
        return [dict create pass 0 dq ""]
    }
    set clkq [expr {$ps > 60 ? 300 + ($ps - 60) * 0.5 : 300}]
    return [dict create pass 1 dq [expr {$clkq * 1e-12}]]
}

# The same capture with a hump: Clk-Q 1.1 ps late from 120 to 150 ps of
# added delay, back within 1 ps after it, and pushed out for good past 210
# ps, as the typical deck showed.
proc humped {delay} {
    set ps [expr {$delay * 1e12}]
    if {$ps > 260} {
        return [dict create pass 0 dq ""]
    }
    set clkq 300.0
    if {$ps >= 120 && $ps <= 150} {
        set clkq 301.1
    } elseif {$ps > 210} {
        set clkq [expr {300 + ($ps - 210) * 0.5}]
    }
    return [dict create pass 1 dq [expr {$clkq * 1e-12}]]
}

proc always_good {delay} {
    return [dict create pass 1 dq 300e-12]
}

proc never_good {delay} {
    return [dict create pass 0 dq ""]
}

# The search runs on char's hold grid in clock-to-data times: with the raced
# data at 500 ps and the capture edge at 300 ps, an added delay d is a
# clock-to-data time of 200 ps - d. With a race-free Clk-Q of 300 ps, FO4
# of 64 ps and an 18.6 ps D slew, the grid step is 7.33 ps and the safe end
# 351.84 ps (48 steps), an added delay of -151.84 ps.
proc grid_search {probe} {
    holdcheck::search $probe 500e-12 300e-12 300e-12 64e-12 18.6e-12
}

test holdcheck-search {the search ends within the tolerance of the 1 ps point} -body {
    # Clk-Q is 1 ps above 300 ps at 62 ps of added delay.
    set slack [grid_search capture]
    expr {abs($slack * 1e12 - 62) <= 0.5}
} -result 1

test holdcheck-search-hump {the first failure is found under a hump} -body {
    set slack [grid_search humped]
    expr {abs($slack * 1e12 - 120) <= 0.5}
} -result 1

test holdcheck-search-offset {the slack does not depend on where the raced data arrives} -body {
    lmap arrival {500e-12 523.7e-12} {
        set slack [holdcheck::search humped $arrival 300e-12 300e-12 64e-12 18.6e-12]
        expr {abs($slack * 1e12 - 120) <= 0.5}
    }
} -result {1 1}

test holdcheck-wrong-capture {the wrong value is captured past 90 ps} -body {
    set wrong [holdcheck::wrong_capture capture 62e-12]
    expr {abs($wrong * 1e12 - 90) <= 0.5}
} -result 1

# The bisection and scan limits are char's, tested in tests/char.test.
# From the safe end to the near end at -750 ps lie 150 grid points, so a
# capture that always meets the criterion stops at the scan limit.
test holdcheck-grid-never-fails {a capture that always meets the criterion fails at the scan limit} -body {
    grid_search always_good
} -returnCodes error -result {hold: the scan needs more than 64 grid points, bracket -750.00 ps to 351.84 ps}

test holdcheck-grid-never-meets {a capture that never meets the criterion fails at the scan limit} -body {
    grid_search never_good
} -returnCodes error -result {hold: the scan needs more than 64 grid points, bracket -750.00 ps to 351.84 ps}

test holdcheck-wrong-capture-never {a capture that never takes the wrong value fails} -body {
    holdcheck::wrong_capture always_good 62e-12
} -returnCodes error -result {holdcheck: the capture keeps its value at 562.00 ps of added delay}

# LEVELS
# Q must end within 10% of the kept value's rail and QN of the other.
proc levels {q qn} {
    return [dict create q_before 1.2 q_end $q qn_end $qn clkq 300e-12]
}

test holdcheck-level-inside {Q at 9.9% of the rail passes} -body {
    dict get [holdcheck::judge [levels 0.1188 1.2] 0 1.2 test] pass
} -result 1

test holdcheck-level-past {Q at 10.1% of the rail fails} -body {
    dict get [holdcheck::judge [levels 0.1212 1.2] 0 1.2 test] pass
} -result 0

test holdcheck-level-complement {QN at 89.9% of the rail fails} -body {
    dict get [holdcheck::judge [levels 0.0 1.0788] 0 1.2 test] pass
} -result 0

test holdcheck-level-before {a capture that did not hold the opposite value before the race fails} -body {
    holdcheck::judge [dict create q_before 0.6 q_end 0.0 qn_end 1.2 clkq 300e-12] 0 1.2 test
} -returnCodes error -result {test: the capture does not hold the opposite value before the raced edge}

# SIGNS
test holdcheck-sign-both-positive {two positive slacks agree} -body {
    holdcheck::sign_agree 90e-12 110e-12
} -result 1

test holdcheck-sign-sta-negative {a negative OpenSTA slack with a positive simulated one disagrees} -body {
    holdcheck::sign_agree -5e-12 20e-12
} -result 0

test holdcheck-sign-sim-negative {a positive OpenSTA slack with a negative simulated one disagrees} -body {
    holdcheck::sign_agree 20e-12 -5e-12
} -result 0

test holdcheck-sign-both-negative {two negative slacks agree} -body {
    holdcheck::sign_agree -20e-12 -5e-12
} -result 1

test holdcheck-sign-zero {a zero slack counts as met} -body {
    holdcheck::sign_agree 0.0 5e-12
} -result 1

# PATH SETTING
test holdcheck-setting {the worst path's net, loads and capture edge} -body {
    lassign [holdcheck::read_report $report] paths nets
    set found [holdcheck::path_setting [holdcheck::worst $paths] $nets test]
    list [dict get $found net] [dict get $found far] [format %.4f [dict get $found capture_time]]
} -result {{chain[10]} 0.002015 0.1732}

test holdcheck-setting-no-net {a driver with no net report fails} -body {
    lassign [holdcheck::read_report $report] paths nets
    holdcheck::path_setting [holdcheck::worst $paths] [dict remove $nets {stage[9].flop/Q}] test
} -returnCodes error -result {test: no net report for the driver stage[9].flop/Q}

test holdcheck-setting-not-a-load {a capture pin that is not a load of the net fails} -body {
    lassign [holdcheck::read_report $report] paths nets
    set path [holdcheck::worst $paths]
    dict set path d pin {stage[9].flop/D}
    holdcheck::path_setting $path $nets test
} -returnCodes error -result {test: the capture pin stage[9].flop/D is not a load of net chain[10]}

test holdcheck-setting-no-output {a capture whose output net is not reported fails} -body {
    lassign [holdcheck::read_report $report] paths nets
    holdcheck::path_setting [holdcheck::worst $paths] [dict remove $nets {stage[10].flop/Q}] test
} -returnCodes error -result {test: no net report for the capture's output stage[10].flop/Q}

test holdcheck-path-fields {a path without any one of its fields fails} -body {
    lassign [holdcheck::read_report $report] paths nets
    set full [lindex $paths 0]
    set messages {}
    foreach key {end slack hold launch_clock capture_clock q d} {
        set path [dict remove $full $key]
        set collected {}
        catch {holdcheck::close_path collected path test} message
        lappend messages $message
    }
    set messages
} -result {{test: the path from stage[9].flop gives no end} {test: the path from stage[9].flop gives no slack} {test: the path from stage[9].flop gives no hold} {test: the path from stage[9].flop gives no launch_clock} {test: the path from stage[9].flop gives no capture_clock} {test: the path from stage[9].flop gives no q} {test: the path from stage[9].flop gives no d}}

# HAND CALCULATION
# The worst typical path's slack from the Liberty tables by hand: Clk-Q of
# the launch at its clock slew and the Q load, plus the wire delay, less
# the clock skew, less the hold at the D and clock slews, each table
# interpolated in both indexes.
proc liberty_table {path cell pin related type table} {
    set text [contents $path]
    set at [string first "cell ($cell)" $text]
    if {$at < 0} {
        error "$path: no cell $cell"
    }
    set at [string first "pin ($pin)" $text $at]
    while 1 {
        set at [string first "related_pin : \"$related\";" $text $at]
        if {$at < 0} {
            error "$path: no $type arc of $cell/$pin"
        }
        set next [string first "timing_type : $type;" $text $at]
        if {$next >= 0 && $next - $at < 100} break
        incr at
    }
    set at [string first "$table (" $text $at]
    set end [string first "\}" $text $at]
    set body [string range $text $at $end]
    regexp {index_1 \("([^"]+)"\)} $body -> index1
    regexp {index_2 \("([^"]+)"\)} $body -> index2
    set rows [regexp -all -inline {"[^"]+"} [string range $body [string first values $body] end]]
    set values [lmap row $rows {split [string map {{"} {} " " {}} $row] ,}]
    return [list [split [string map {" " {}} $index1] ,] [split [string map {" " {}} $index2] ,] $values]
}

# Bilinear as OpenSTA's, by char's interpolation of the specify blocks.
proc interpolate {table x y} {
    lassign $table index1 index2 values
    return [char::interpolate $values $index1 $index2 $x $y]
}

test holdcheck-hand-slack {the typical slack by hand lies within 5 ps of OpenSTA's} -body {
    lassign [holdcheck::read_report $report] paths nets
    set path [holdcheck::worst $paths]
    set launch [dict get $path launch_clock]
    set capture [dict get $path capture_clock]
    set q [dict get $path q]
    set d [dict get $path d]

    # The worst path's Q falls, so Clk-Q is cell_fall; its D falls, so the
    # hold is the fall_constraint of hold_rising, D slew by CLK slew.
    set clkq [interpolate [liberty_table $typicalLiberty cfg_dffms_1 Q CLK rising_edge cell_[dict get $q edge]] \
        [dict get $launch slew] [dict get $q cap]]
    set hold [interpolate [liberty_table $typicalLiberty cfg_dffms_1 D CLK hold_rising [dict get $d edge]_constraint] \
        [dict get $d slew] [dict get $capture slew]]
    set wire [expr {[dict get $d time] - [dict get $q time]}]
    set skew [expr {[dict get $capture time] - [dict get $launch time]}]
    set slack [expr {$clkq + $wire - $skew - $hold}]
    expr {abs($slack - [dict get $path slack]) * 1e3 <= 5}
} -result 1

test holdcheck-hand-slack-swapped-edge {the rising tables instead would miss OpenSTA's slack by more than 5 ps} -body {
    lassign [holdcheck::read_report $report] paths nets
    set path [holdcheck::worst $paths]
    set launch [dict get $path launch_clock]
    set capture [dict get $path capture_clock]
    set q [dict get $path q]
    set d [dict get $path d]
    set clkq [interpolate [liberty_table $typicalLiberty cfg_dffms_1 Q CLK rising_edge cell_rise] \
        [dict get $launch slew] [dict get $q cap]]
    set hold [interpolate [liberty_table $typicalLiberty cfg_dffms_1 D CLK hold_rising rise_constraint] \
        [dict get $d slew] [dict get $capture slew]]
    set slack [expr {$clkq + [dict get $d time] - [dict get $q time] \
        - ([dict get $capture time] - [dict get $launch time]) - $hold}]
    expr {abs($slack - [dict get $path slack]) * 1e3 > 5}
} -result 1

cleanupTests
