# Writes doc/comparison.md from the paper benches' runs inside one signoff
# run (build/signoff/dasizer/spec/BENCH/CORNER/command.log) and the cells'
# LEF widths:
#
#     tclsh char/comparison.tcl -spec build/signoff/dasizer/spec -run "the CI of commit abc1234"
#
# The paragraphs are written here; their figures come from the run.

namespace eval comparison {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    variable site 0.48
    variable height 3.78
}

source [file join $comparison::root char paper.tcl]

# FIGURES
# The "name = value" lines of one run's log; any other line but a comment
# stops the writer.
proc comparison::figures {path} {
    if {![file exists $path]} {
        error "no bench log $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set figures [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || [catch {paper::number $name $value}]} {
            error "$path: unparsed line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

proc comparison::get {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where: no figure $name"
    }
    return [dict get $figures $name]
}

# The width in sites of a macro in a LEF file.
proc comparison::sites {path cell} {
    variable site
    if {![file exists $path]} {
        error "no LEF $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0} {
        error "$path: no macro $cell"
    }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $start end] -> width height]} {
        error "$path: no SIZE of $cell"
    }
    return [expr {round($width / $site)}]
}

# TABLES
# Rows are {label unit name}: a figure of each cell, "ours / kit's" in each
# corner's column; a row whose name starts with "=" is a ratio of the bench.
proc comparison::table {logs cell kit rows} {
    variable corners
    set lines [list "| figure | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"]
    foreach row $rows {
        lassign $row label name
        set cells {}
        foreach corner $corners {
            set figures [dict get $logs $corner]
            if {[string index $name 0] eq "="} {
                lappend cells [comparison::get $figures [string range $name 1 end] "$cell at $corner"]
            } else {
                lappend cells "[comparison::get $figures ${cell}_$name "$cell at $corner"] /\
                    [comparison::get $figures ${kit}_$name "$kit at $corner"]"
            }
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    return $lines
}

proc comparison::main {argv} {
    variable root
    variable corners
    variable site
    variable height
    set options [dict create -spec [file join $root build signoff dasizer spec] -run "" \
        -extracted [file join $root build extracted] -out [file join $root doc comparison.md]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    if {[dict get $options -run] eq ""} {
        error "-run must name the run that made the logs"
    }
    set kitLef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

    set storage {
        {"D-Q, least, worse edge (ps)" least_dq_ps}
        {"setup, D rising (ps)" setup_rise_ps}
        {"setup, D falling (ps)" setup_fall_ps}
        {"hold, D rising (ps)" hold_rise_ps}
        {"hold, D falling (ps)" hold_fall_ps}
        {"Clk-Q, early data, worse edge (ps)" clkq_ps}
        {"energy per cycle, activity 1 (fJ)" energy_active_fj}
        {"energy per cycle, holding 0 (fJ)" energy_hold0_fj}
        {"energy per cycle, holding 1 (fJ)" energy_hold1_fj}
        {"D-Q ratio" =dq_ratio}
        {"energy ratio, activity 1" =energy_ratio_active}
        {"energy ratio, holding 0" =energy_ratio_hold0}
        {"energy ratio, holding 1" =energy_ratio_hold1}
        {"energy ratio, greatest" =energy_ratio}
    }
    set flop [linsert [linsert $storage 6 {"Clk-Q push-out at the setup point, worse edge (ps)" pushout_ps}] \
        1 {"where it lies, data to clock (ps)" least_dq_time_ps}]
    set mux {
        {"data to X from the driver's input, fanout 4, worst (ps)" delay_ps}
        {"select to X, worst (ps)" select_delay_ps}
        {"data pin capacitance on the bench (fF)" data_pin_ff}
        {"energy, own supply and a quarter of the driver's (fJ)" energy_fj}
        {"own supply (fJ)" energy_own_fj}
        {"data driver, whole (fJ)" energy_driver_fj}
        {"data to X at fanout 1 (ps)" fanout1_delay_ps}
        {"energy at fanout 1, own and the whole driver (fJ)" fanout1_energy_fj}
        {"delay ratio" =delay_ratio}
        {"energy ratio" =energy_ratio}
    }
    set buffer {
        {"A to X, worse edge (ps)" delay_ps}
        {"energy of a rising and a falling X (fJ)" energy_fj}
        {"delay ratio" =delay_ratio}
        {"energy ratio" =energy_ratio}
    }

    set lines [list "<!-- Written by char/comparison.tcl from the paper benches of [dict get $options -run]; do not edit. -->" \
        "# Comparison with the kit's cells" "" \
        "Each cell and its kit neighbour run on the paper's bench in the same run of char/paper.tcl\
        (doc/characterisation.md, section Paper benches), at every corner, inside `signoff run` of\
        [dict get $options -run]. A cell entry is ours / the kit's; a ratio is ours over the kit's.\
        Widths are the LEF's, in 0.48 um sites of the 3.78 um row."]
    foreach {bench title rows} [list dffms "cfg_dffms_1 against sg13g2_dfrbp_1 (RESET_B high)" $flop \
            lat "cfg_lat_1 against sg13g2_dlhq_1" $storage \
            rmux4 "rmux4_1 against sg13g2_mux4_1" $mux \
            rbuf "rbuf_2 against sg13g2_buf_2" $buffer] {
        set pair [dict get $paper::benches $bench]
        set cell [dict get $pair cell]
        set kit [dict get $pair kit]
        set logs [dict create]
        foreach corner $corners {
            dict set logs $corner [comparison::figures [file join [dict get $options -spec] $bench $corner command.log]]
        }
        set ours [comparison::sites [file join $root lef $cell.lef] $cell]
        set theirs [comparison::sites $kitLef $kit]
        lappend lines "" "## $title" "" \
            "$cell is $ours sites ([format %.2f [expr {$ours * $site * $height}]] um2), $kit $theirs sites\
            ([format %.2f [expr {$theirs * $site * $height}]] um2)." ""
        lappend lines {*}[comparison::table $logs $cell $kit $rows]
        set devices [list [comparison::devices [file join [dict get $options -extracted] $cell.spice] $cell] \
            [comparison::devices [file join [dict get $options -extracted] $kit.spice] $kit]]
        lappend lines "" [comparison::paragraph $bench [dict get $logs typ_1p20V_25C] $cell $kit $devices]
    }

    set handle [open [dict get $options -out] w]
    puts $handle [join $lines \n]
    close $handle
    puts "comparison: wrote [dict get $options -out]"
}

# PARAGRAPHS
# Where each cell wins and loses, and why, by its circuit, at the typical
# corner. Each win or loss is read from the run's ratios, and the device
# counts from the netlists.
proc comparison::at {figures name} {
    return [comparison::get $figures $name typ_1p20V_25C]
}

# The transistors of a subcircuit in a netlist.
proc comparison::devices {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set count 0
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt { set inside [expr {[lindex $fields 1] eq $cell}] }
            .ends { set inside 0 }
            x* {
                if {$inside && [lsearch -regexp $fields {^sg13_(lv|hv)_(n|p)mos$}] >= 0} {
                    incr count
                }
            }
        }
    }
    if {$count == 0} {
        error "$path: no transistor in $cell"
    }
    return $count
}

# "less" or "more" by a ratio; a ratio of exactly 1 is neither.
proc comparison::sense {ratio less more same} {
    if {$ratio < 1} {
        return $less
    }
    if {$ratio > 1} {
        return $more
    }
    return $same
}

proc comparison::energy_words {figures} {
    set ratios [lmap regime {active hold0 hold1} {comparison::at $figures energy_ratio_$regime}]
    if {[tcl::mathfunc::max {*}$ratios] < 1} {
        return "less energy in every regime"
    }
    if {[tcl::mathfunc::min {*}$ratios] > 1} {
        return "more energy in every regime"
    }
    return "more energy in at least one regime"
}

proc comparison::paragraph {bench figures cell kit devices} {
    lassign $devices ours theirs
    switch -- $bench {
        dffms {
            return "At typ_1p20V_25C cfg_dffms_1's least D-Q is [comparison::at $figures ${cell}_least_dq_ps] ps\
                against [comparison::at $figures ${kit}_least_dq_ps] ps, a ratio of [comparison::at $figures dq_ratio].\
                Its master samples D through one transmission gate, so its least D-Q lies\
                [comparison::at $figures ${cell}_least_dq_time_ps] ps before the clock against\
                [comparison::at $figures ${kit}_least_dq_time_ps] ps, and its Clk-Q with early data is\
                [comparison::at $figures ${cell}_clkq_ps] ps against [comparison::at $figures ${kit}_clkq_ps] ps,\
                since Q leaves the slave node through two inverters. It takes [comparison::energy_words $figures]\
                (greatest ratio [comparison::at $figures energy_ratio]), with $ours transistors against $theirs\
                and no reset."
        }
        lat {
            return "At typ_1p20V_25C cfg_lat_1's least D-Q is [comparison::at $figures ${cell}_least_dq_ps] ps against\
                [comparison::at $figures ${kit}_least_dq_ps] ps (ratio [comparison::at $figures dq_ratio]), and it takes\
                [comparison::energy_words $figures] (greatest ratio [comparison::at $figures energy_ratio]), with\
                $ours transistors against $theirs. Its GATE-Q with early data is\
                [comparison::at $figures ${cell}_clkq_ps] ps against [comparison::at $figures ${kit}_clkq_ps] ps,\
                and its falling-D setup [comparison::at $figures ${cell}_setup_fall_ps] ps against\
                [comparison::at $figures ${kit}_setup_fall_ps] ps."
        }
        rmux4 {
            set fanout1 [expr {[comparison::at $figures ${cell}_fanout1_delay_ps] / [comparison::at $figures ${kit}_fanout1_delay_ps]}]
            return "At typ_1p20V_25C rmux4_1's worst delay at fanout 4 from the driver's input is\
                [comparison::at $figures ${cell}_delay_ps] ps against [comparison::at $figures ${kit}_delay_ps] ps\
                (ratio [comparison::at $figures delay_ratio]). Its data pin is a pass-gate terminal of\
                [comparison::at $figures ${cell}_data_pin_ff] fF against [comparison::at $figures ${kit}_data_pin_ff] fF,\
                and the shared driver feeds four of them. At fanout 1 it is\
                [comparison::sense $fanout1 faster slower "as fast"]\
                ([comparison::at $figures ${cell}_fanout1_delay_ps] ps against\
                [comparison::at $figures ${kit}_fanout1_delay_ps] ps). Its energy with a quarter of the driver's is\
                [comparison::at $figures ${cell}_energy_fj] fJ against [comparison::at $figures ${kit}_energy_fj] fJ\
                (ratio [comparison::at $figures energy_ratio]), with $ours transistors against $theirs."
        }
        rbuf {
            return "rbuf_2 is the same two-inverter circuit as sg13g2_buf_2, with $ours transistors against $theirs.\
                At typ_1p20V_25C its delay ratio is [comparison::at $figures delay_ratio] and its energy ratio\
                [comparison::at $figures energy_ratio]."
        }
    }
    error "no paragraph for bench $bench"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {comparison::main $argv} message]} {
        puts stderr "comparison: $message"
        exit 1
    }
}
