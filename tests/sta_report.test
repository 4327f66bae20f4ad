source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root block sta_report.tcl]
source [file join $root tests liberty_tables.tcl]
source [file join $root char char.tcl]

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
    set path [file join $scratch sta_report_$name.rpt]
    put $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    return $path
}

proc paths_and_nets {timing} {
    return [list [dict get $timing paths] [dict get $timing nets]]
}

proc path_with {start slack} {
    return [dict create start $start end $start.next slack $slack]
}

# READING OPENSTA'S REPORT
test sta-report-report-paths {the typical report gives every chain path and the worst one} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    set worst [sta_report::worst $paths]
    list [llength $paths] [dict size $nets] [dict get $worst start] [dict get $worst end] \
        [dict get $worst slack] [dict get $worst hold] [dict get $worst q edge] [dict get $worst d edge] \
        [dict get $worst launch_clock time] [dict get $worst capture_clock time] [dict get $worst q cap]
} -result {15 16 {stage[3].flop} {stage[4].flop} 0.0963 0.1367 fall fall 0.1731 0.1764 0.0047}

test sta-report-report-net {the worst path's net gives its driver and both load pins} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    set net [dict get $nets {stage[9].flop/Q}]
    list [dict get $net name] [dict get $net loads]
} -result {{chain[10]} {{{stage[10].flop/D} cfg_dffms_1 0.002017} {{stage[9].shadow/D} cfg_lat_1 0.002015}}}

test sta-report-report-missing {a missing report fails} -body {
    sta_report::load [file join $scratch no_such_report.rpt]
} -returnCodes error -match glob -result {no OpenSTA report *}

test sta-report-report-no-path {a report with no hold path fails} -body {
    set text [contents $report]
    set paths [string first "holdcheck: paths" $text]
    set nets [string first "holdcheck: nets" $text]
    set path [file join $scratch sta_report_no_path.rpt]
    put $path "[string range $text 0 [expr {$paths + 16}]]No paths found.\n[string range $text $nets end]"
    sta_report::load $path
} -returnCodes error -match glob -result {*: no hold path between chain flip-flops}

test sta-report-report-garbled {a garbled line in a path fails} -body {
    sta_report::load [variant garbled "library hold time" "library hold tim"]
} -returnCodes error -match glob -result {*: unparsed line in a path: *library hold tim}

test sta-report-report-garbled-net {a garbled line in a net fails} -body {
    sta_report::load [variant garbled_net "Number of loads: 2" "Number of load 2"]
} -returnCodes error -match glob -result {*: unparsed line in a net: Number of load 2}

test sta-report-report-cut {a report cut before its end fails} -body {
    sta_report::load [variant cut "holdcheck: end" ""]
} -returnCodes error -match glob -result {*: the report is not complete (sections: open, clocks, annotation, paths, nets)}

test sta-report-report-no-hold {a path with no library hold time fails} -body {
    set text [contents $report]
    set path [file join $scratch sta_report_no_hold.rpt]
    put $path [regsub -all {\n[^\n]*library hold time} $text ""]
    sta_report::load $path
} -returnCodes error -match glob -result {*: the path from stage*.flop gives no hold}

test sta-report-report-warning {a warning inside the path section fails} -body {
    sta_report::load [variant warning "holdcheck: paths\n" "holdcheck: paths\n\[WARNING STA-0168\] unknown field.\n"]
} -returnCodes error -match glob -result {*: OpenSTA says: \[WARNING STA-0168\] unknown field.}

test sta-report-report-early-warning {a warning before the first section fails} -body {
    sta_report::load [variant early_warning "holdcheck: annotation\n" "\[WARNING ORD-0039\] .openroad ignored with -no_init\nholdcheck: annotation\n"]
} -returnCodes error -match glob -result {*: OpenSTA says: \[WARNING ORD-0039\] .openroad ignored with -no_init}

test sta-report-report-unannotated {a connected driver without parasitics fails} -body {
    sta_report::load [variant unannotated "Found 16 unannotated drivers.\n" \
        "Found 17 unannotated drivers.\n stage\\\[3\\\].flop/Q\n"]
} -returnCodes error -match glob -result {*: stage\[3\].flop/Q drives a net without parasitics}

test sta-report-report-open-missing {an unannotated QN that is not listed as open fails} -body {
    sta_report::load [variant open_missing "holdcheck: open\nstage\[0\].flop/QN\n" "holdcheck: open\n"]
} -returnCodes error -match glob -result {*: stage\[0\].flop/QN drives a net without parasitics}

test sta-report-report-count-mismatch {a count of unannotated drivers that the list does not give fails} -body {
    sta_report::load [variant count "Found 16 unannotated drivers." "Found 15 unannotated drivers."]
} -returnCodes error -match glob -result {*: 15 unannotated drivers counted and 16 listed}

test sta-report-report-partly-annotated {a driver with parasitics in part fails} -body {
    sta_report::load [variant partly "Found 0 partially unannotated drivers." "Found 2 partially unannotated drivers."]
} -returnCodes error -match glob -result {*: 2 drivers carry parasitics in part}

test sta-report-report-no-annotation {a report without the annotation count fails} -body {
    set text [contents $report]
    set path [file join $scratch sta_report_no_annotation.rpt]
    put $path [regsub {Found 16 unannotated drivers\..*partially unannotated drivers\.\n} $text ""]
    sta_report::load $path
} -returnCodes error -match glob -result {*: the annotation report gives no count of unannotated drivers}

test sta-report-report-load-without-capacitance {a load pin without capacitance fails} -body {
    sta_report::load [variant no_pin_cap " input (cfg_lat_1) 0.001973-0.002015" " input (cfg_lat_1)"]
} -returnCodes error -match glob -result {*: load pin stage*.shadow/D gives no capacitance}

test sta-report-no-arrival {a path without its data arrival line fails} -body {
    set text [contents $report]
    set path [file join $scratch sta_report_no_arrival.rpt]
    put $path [regsub -all {\n[^\n]*  data arrival time} $text ""]
    sta_report::load $path
} -returnCodes error -match glob -result {*: the path from stage*.flop gives no arrival}

test sta-report-arrival-elsewhere {a data arrival time that is not the D pin's fails} -body {
    sta_report::load [variant arrival "0.4081   data arrival time" "0.4091   data arrival time"]
} -returnCodes error -match glob -result {*: the path from stage\[3\].flop arrives at 0.4091 ns and reaches its D pin at 0.4081 ns}

# The arrival and the D pin's time are each rounded to 1e-4 ns, so one
# unit of the last digit between them is rounding, and two are not.
test sta-report-arrival-one-unit {an arrival one unit of the last digit from the D pin's time is read} -body {
    set paths [dict get [sta_report::load [variant arrival_one "0.4081   data arrival time" "0.4082   data arrival time"]] paths]
    dict get [sta_report::worst $paths] arrival
} -result 0.4082

test sta-report-arrival-one-unit-below {the same one unit below} -body {
    set paths [dict get [sta_report::load [variant arrival_below "0.4081   data arrival time" "0.4080   data arrival time"]] paths]
    dict get [sta_report::worst $paths] arrival
} -result 0.4080

test sta-report-arrival-two-units {an arrival two units from the D pin's time fails} -body {
    sta_report::load [variant arrival_two "0.4081   data arrival time" "0.4083   data arrival time"]
} -returnCodes error -match glob -result {*: the path from stage\[3\].flop arrives at 0.4083 ns and reaches its D pin at 0.4081 ns}

test sta-report-pin-before-list {a pin line before its net's Driver pins heading fails} -body {
    sta_report::load [variant pin_early "Net chain\[4\]\n" "Net chain\[4\]\n stage\[3\].flop/Q output (cfg_dffms_1) (70, 85)\n"]
} -returnCodes error -match glob -result {*: pin line before its list: stage\[3\].flop/Q output (cfg_dffms_1) (70, 85)}

test sta-report-period {the report gives the one clock's period} -body {
    dict get [sta_report::load $report] period
} -result 10.000000

test sta-report-two-clocks {a second clock fails} -body {
    sta_report::load [variant two_clocks "config_clock 10.000000\n" "config_clock 10.000000\nscan_clock 20.000000\n"]
} -returnCodes error -match glob -result {*: 2 clocks where the chain has one}

test sta-report-no-clock {a report without a clock fails} -body {
    sta_report::load [variant no_clock "config_clock 10.000000\n" ""]
} -returnCodes error -match glob -result {*: 0 clocks where the chain has one}

test sta-report-garbled-clock {a garbled clock line fails} -body {
    sta_report::load [variant garbled_clock "config_clock 10.000000" "config_clock 10,000000"]
} -returnCodes error -match glob -result {*: unparsed line in the clocks: config_clock 10,000000}

# WORST PATH
test sta-report-worst-first-order {the lesser slack is chosen when it comes first} -body {
    dict get [sta_report::worst [list [path_with a 0.030] [path_with b 0.050]]] start
} -result a

test sta-report-worst-second-order {the lesser slack is chosen when it comes second} -body {
    dict get [sta_report::worst [list [path_with b 0.050] [path_with a 0.030]]] start
} -result a

test sta-report-worst-negative {a negative slack is the worst} -body {
    dict get [sta_report::worst [list [path_with b 0.010] [path_with a -0.001]]] start
} -result a

test sta-report-worst-tie {of two equal slacks the first is kept} -body {
    dict get [sta_report::worst [list [path_with a 0.030] [path_with b 0.030]]] start
} -result a

test sta-report-worst-garbled {a slack that is not a number fails} -body {
    sta_report::worst [list [path_with a 0.030] [path_with b 0.0x3]]
} -returnCodes error -result {path from b: slack '0.0x3' is not a number}

test sta-report-worst-empty {no path to choose from fails} -body {
    sta_report::worst {}
} -returnCodes error -result {no path to choose from}

# PATH SETTING
test sta-report-setting {the worst path's net, loads and capture edge} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    set found [sta_report::path_setting [sta_report::worst $paths] $nets test]
    list [dict get $found net] [dict get $found far] [format %.4f [dict get $found capture_time]]
} -result {{chain[4]} 0.002015 0.1750}

# OpenSTA gives a capacitance as its least and greatest value. The capture's
# output load and the other load pins take the greater, in either order.
test sta-report-setting-output-load {the capture's output load is the greater of its two values} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    set found [sta_report::path_setting [sta_report::worst $paths] $nets test]
    list [dict get $found output_load] [dict get $found far]
} -result {0.00638 0.002015}

test sta-report-setting-output-load-reversed {the same with each pair in the other order} -body {
    set path [variant load_reversed "Total capacitance: 0.006298-0.006380" "Total capacitance: 0.006380-0.006298"]
    put $path [string map {"stage[3].shadow/D input (cfg_lat_1) 0.001973-0.002015 (74, 85)"
        "stage[3].shadow/D input (cfg_lat_1) 0.002015-0.001973 (74, 85)"} [contents $path]]
    set reversed [regexp -all {0\.006380-0\.006298|0\.002015-0\.001973 \(74, 85\)} [contents $path]]
    lassign [paths_and_nets [sta_report::load $path]] paths nets
    set found [sta_report::path_setting [sta_report::worst $paths] $nets test]
    list $reversed [dict get $found output_load] [dict get $found far]
} -result {2 0.00638 0.002015}

test sta-report-setting-no-net {a driver with no net report fails} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    sta_report::path_setting [sta_report::worst $paths] [dict remove $nets {stage[3].flop/Q}] test
} -returnCodes error -result {test: no net report for the driver stage[3].flop/Q}

test sta-report-setting-not-a-load {a capture pin that is not a load of the net fails} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    set path [sta_report::worst $paths]
    dict set path d pin {stage[9].flop/D}
    sta_report::path_setting $path $nets test
} -returnCodes error -result {test: the capture pin stage[9].flop/D is not a load of net chain[4]}

test sta-report-setting-no-output {a capture whose output net is not reported fails} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    sta_report::path_setting [sta_report::worst $paths] [dict remove $nets {stage[4].flop/Q}] test
} -returnCodes error -result {test: no net report for the capture's output stage[4].flop/Q}

test sta-report-path-fields {a path without any one of its fields fails} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    set full [lindex $paths 0]
    set messages {}
    foreach key {end slack arrival hold launch_clock capture_clock q d} {
        set path [dict remove $full $key]
        set collected {}
        catch {sta_report::close_path collected path test} message
        lappend messages $message
    }
    set messages
} -result {{test: the path from stage[3].flop gives no end} {test: the path from stage[3].flop gives no slack} {test: the path from stage[3].flop gives no arrival} {test: the path from stage[3].flop gives no hold} {test: the path from stage[3].flop gives no launch_clock} {test: the path from stage[3].flop gives no capture_clock} {test: the path from stage[3].flop gives no q} {test: the path from stage[3].flop gives no d}}

# LIBERTY TABLES
# The hand calculation's reader against char's own reader of the committed
# tables, which shares no code with it.
test sta-report-liberty-table {a hold table reads as char's reader of the committed Liberty gives it} -body {
    lassign [liberty_table $typicalLiberty cfg_dffms_1 D CLK hold_rising rise_constraint] index1 index2 rows
    set committed [dict get [char::committed_constraints $typicalLiberty] cfg_dffms_1 hold rise]
    list $index1 [expr {$index1 eq $index2}] [expr {$rows eq [dict get $committed rows]}] \
        [expr {$index1 eq [dict get $committed index_1]}] [lindex $rows 0 0]
} -result {{0.0186 0.0966 0.51636} 1 1 1 0.132794}

test sta-report-liberty-table-missing {an arc that the cell lacks fails} -body {
    liberty_table $typicalLiberty cfg_dffms_1 D CLK hold_falling rise_constraint
} -returnCodes error -match glob -result {*: 0 tables rise_constraint in the hold_falling timing of cfg_dffms_1/D from CLK}

test sta-report-liberty-table-garbled {a value that is not a number fails} -body {
    set path [file join $scratch liberty_table_garbled.lib]
    put $path [string map {"0.132794, 0.166679" "0.132794, 0.16667S"} [contents $typicalLiberty]]
    liberty_table $path cfg_dffms_1 D CLK hold_rising rise_constraint
} -returnCodes error -result {cfg_dffms_1/D hold_rising rise_constraint values: '0.16667S' is not a number}

# HAND CALCULATION
# The worst typical path's slack from the Liberty tables by hand: Clk-Q of
# the launch at its clock slew and the Q load, plus the wire delay, less
# the clock skew, less the hold at the D and clock slews, each table
# interpolated in both indexes.
test sta-report-hand-slack {the typical slack by hand lies within 5 ps of OpenSTA's} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    set path [sta_report::worst $paths]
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

test sta-report-hand-slack-swapped-edge {the rising tables instead would miss OpenSTA's slack by more than 5 ps} -body {
    lassign [paths_and_nets [sta_report::load $report]] paths nets
    set path [sta_report::worst $paths]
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
