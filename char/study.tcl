set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here summary.tcl]

namespace eval char::study {
    variable reference {1e-4 1e-12}                  ;# reltol, largest step
    variable settings {
        {1e-3 10e-12} {1e-3 7e-12} {1e-3 5e-12} {1e-3 2e-12}
        {1e-4 10e-12} {1e-4 7e-12} {1e-4 5e-12} {1e-4 2e-12}
    }
    variable least_span 10     ;# ps each side of the least-D-Q time
    variable hold_span 30      ;# ps each side of the hold
    variable scatter_bound 0.01  ;# ps rms about a cubic
    variable hold_bound 2.0      ;# ps from the reference's hold
    variable band 2.0            ;# ps of the reference's least D-Q, in which the error counts
    variable tail_slope 0.01     ;# ps of D-Q for each ps of the opposite transition near the hold
    variable flat 0.05           ;# ps/ps, the steepest hold-tail point that counts as flat
    variable fewest 8            ;# captured points of a fit
    variable base build/study
}

# CASES
# cfg_dffms_1 for both data edges at every corner and cfg_lat_1 at the
# typical corner, each with data and clock at 18.6 ps and at 96.6 ps. A
# case is {cell corner edge slew}, the slew in ps.
proc char::study::cases {corners} {
    set cases {}
    foreach corner $corners {
        foreach cell {cfg_dffms_1 cfg_lat_1} {
            if {$cell eq "cfg_lat_1" && $corner ne $char::typical} continue
            foreach slew {18.6 96.6} {
                foreach edge {1 0} {
                    lappend cases [list $cell $corner $edge $slew]
                }
            }
        }
    }
    return $cases
}

proc char::study::setting_name {setting} {
    lassign $setting reltol step
    return "reltol [format %g $reltol], [format %g [expr {$step * 1e12}]] ps"
}

proc char::study::case_name {case} {
    lassign $case cell corner edge slew
    return "$cell $corner [expr {$edge ? "rising" : "falling"}] D, $slew ps"
}

proc char::study::folder {case setting} {
    variable base
    lassign $case cell corner edge slew
    lassign $setting reltol step
    return [file normalize [file join $base $cell $corner [expr {$edge ? "rise" : "fall"}]_$slew \
        [format %g $reltol]_[format %g [expr {$step * 1e12}]]ps]]
}

# JOB
# One search at the setting, then the 1 ps sweeps around the centres: the
# reference's least-D-Q time, the time of the hold probes' first
# transition, and its hold. The reference's own job has no centres and
# sweeps around its own figures. Each probe's line in sweep.txt holds its
# region, time (ps), pass, D-Q (ps) and transient iterations.
proc char::study::job {path} {
    variable least_span
    variable hold_span
    set handle [open $path]
    set job [read $handle]
    close $handle
    lassign [dict get $job setting] reltol step
    set char::search_options "reltol=$reltol trtol=1"
    set char::search_step $step
    dasizer::load [dict get $job cell]

    set edgeName [expr {[dict get $job edge] ? "rise" : "fall"}]
    set search [dict get [char::search_job [dict replace $job edges [dict get $job edge]]] $edgeName]
    set centres [dict get $job centres]
    if {$centres eq ""} {
        set centres [dict create least_time [dict get $search least_time] first [dict get $search first] \
            hold [dict get $search hold]]
    }

    set session [char::probe_session [dict replace $job name sweep]]
    set lines {"# region time_ps pass dq_ps iterations"}
    set leastCentre [expr {round([dict get $centres least_time] * 1e12)}]
    set holdCentre [expr {round([dict get $centres hold] * 1e12)}]
    foreach {region centre span} [list least $leastCentre $least_span hold $holdCentre $hold_span] {
        for {set time [expr {$centre - $span}]} {$time <= $centre + $span} {incr time} {
            set before [dict get $session traniter]
            if {$region eq "least"} {
                set result [char::search_probe session $job [expr {$time * 1e-12}]]
            } else {
                set result [char::search_probe session $job [dict get $centres first] [expr {$time * 1e-12}]]
            }
            set dq [expr {[dict get $result pass] ? [format %.4f [expr {[dict get $result dq] * 1e12}]] : "-"}]
            lappend lines "$region $time [dict get $result pass] $dq [expr {[dict get $session traniter] - $before}]"
        }
    }
    char::close_session session
    char::write_lines [file join [file dirname $path] sweep.txt] $lines

    set result [dict create search [dict remove $search history] centres $centres]
    set handle [open [file join [file dirname $path] result.tcl] w]
    puts $handle $result
    close $handle
}

# SWEEP FILE
# region to a list of {time pass dq iterations}, each region a whole run of
# 1 ps points. A garbled line, an unknown region, a repeated or missing
# point, or a region of other than count points fails.
proc char::study::read_sweep {path counts} {
    if {![file exists $path]} {
        error "no sweep $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set regions [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields region time pass dq iterations
        if {[llength $fields] != 5 || ![dict exists $counts $region] || ![string is entier -strict $time]
                || $pass ni {0 1} || ![string is entier -strict $iterations] || $iterations <= 0
                || ($pass && ![string is double -strict $dq]) || (!$pass && $dq ne "-")} {
            error "$path: garbled line: $line"
        }
        if {[dict exists $regions $region $time]} {
            error "$path: $region point at $time ps appears twice"
        }
        dict set regions $region $time [list $time $pass $dq $iterations]
    }
    set sweeps [dict create]
    dict for {region count} $counts {
        if {![dict exists $regions $region]} {
            error "$path: no $region points"
        }
        set times [lsort -integer [dict keys [dict get $regions $region]]]
        for {set time [lindex $times 0]} {$time <= [lindex $times end]} {incr time} {
            if {![dict exists $regions $region $time]} {
                error "$path: $region point at $time ps is missing"
            }
        }
        if {[llength $times] != $count} {
            error "$path: [llength $times] $region points, not $count"
        }
        dict set sweeps $region [lmap time $times {dict get $regions $region $time}]
    }
    return $sweeps
}

# SCATTER
# The rms and greatest residual of the captured points' D-Q about their
# least-squares cubic, in ps, and the count of points without a capture.
proc char::study::scatter {points} {
    variable fewest
    set xs {}
    set ys {}
    set lost 0
    foreach point $points {
        lassign $point time pass dq
        if {!$pass} {
            incr lost
            continue
        }
        lappend xs $time
        lappend ys $dq
    }
    if {[llength $xs] < $fewest} {
        error "[llength $xs] captured points, fewer than the $fewest that a cubic fit needs"
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set middle [expr {($low + $high) / 2.0}]
    set half [expr {max(($high - $low) / 2.0, 1.0)}]
    set us [lmap x $xs {expr {($x - $middle) / $half}}]

    # NORMAL EQUATIONS
    set matrix {}
    for {set row 0} {$row < 4} {incr row} {
        set line {}
        for {set column 0} {$column < 4} {incr column} {
            set sum 0.0
            foreach u $us {
                set sum [expr {$sum + $u ** ($row + $column)}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach u $us y $ys {
            set sum [expr {$sum + $y * $u ** $row}]
        }
        lappend line $sum
        lappend matrix $line
    }
    set coefficients [char::study::solve $matrix]

    set squares 0.0
    set greatest 0.0
    foreach u $us y $ys {
        set fit 0.0
        foreach coefficient $coefficients power {0 1 2 3} {
            set fit [expr {$fit + $coefficient * $u ** $power}]
        }
        set residual [expr {$y - $fit}]
        set squares [expr {$squares + $residual ** 2}]
        set greatest [expr {max($greatest, abs($residual))}]
    }
    return [dict create rms [expr {sqrt($squares / [llength $us])}] greatest $greatest lost $lost]
}

# Gaussian elimination with partial pivoting on an augmented matrix.
proc char::study::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "singular fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            set line {}
            foreach value [lindex $matrix $row] top [lindex $matrix $column] {
                lappend line [expr {$value - $factor * $top}]
            }
            lset matrix $row $line
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row end] / [lindex $matrix $row $row]}]
    }
    return $solution
}

# A sweep and the reference's must hold the same times.
proc char::study::aligned {points reference} {
    if {[llength $points] != [llength $reference]} {
        error "[llength $points] points against the reference's [llength $reference]"
    }
    foreach point $points other $reference {
        if {[lindex $point 0] != [lindex $other 0]} {
            error "a point at [lindex $point 0] ps against the reference's at [lindex $other 0] ps"
        }
    }
}

# DIFFERENCE FROM THE REFERENCE
# The curves themselves are not cubic over a sweep: D-Q rises steeply
# toward the setup failure inside the least-D-Q region, and a hold tail can
# carry a push-out bump or lose its capture. Where D-Q rises by tens of ps
# for each ps, a jitter of the crossing times of a few thousandths of a ps
# reads as tenths of a ps of D-Q, and decides nothing, since those points
# lie far outside the margin. The error of a setting is therefore the
# scatter of its D-Q less the reference's at the same times, about a cubic
# that takes up a smooth offset, over the points whose reference D-Q lies
# within the band of the reference's least, where an error can move a
# decision. Points captured by only one of the two are counted apart.
proc char::study::difference {points reference least band} {
    char::study::aligned $points $reference
    set result {}
    set unlike 0
    foreach point $points other $reference {
        lassign $point time pass dq iterations
        lassign $other otherTime otherPass otherDq
        if {$pass != $otherPass} {
            incr unlike
            continue
        }
        if {$pass && abs($otherDq - $least) <= $band} {
            lappend result [list $time 1 [expr {$dq - $otherDq}] $iterations]
        }
    }
    return [dict create points $result unlike $unlike]
}

# OFFSET ON THE HOLD TAIL
# A hold is decided where the tail's D-Q, less its own search's least,
# crosses the margin, and the tail falls by about tail_slope ps for each ps.
# A smooth offset of the tail from the reference's, relative to each least,
# moves a hold that lands there by the offset over tail_slope, and a fit
# takes such an offset up, so it is bounded apart: over the flat points of
# the hold tail (captured in both, the reference within the margin of its
# least, and its D-Q changing by at most flat ps for each ps there), the
# greatest size of (D-Q less the least) less the reference's, in ps.
proc char::study::tail_offset {points reference least referenceLeast} {
    variable flat
    set margin [expr {$char::search::margin * 1e12}]
    char::study::aligned $points $reference
    set greatest 0.0
    set counted 0
    for {set i 1} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] time pass dq
        lassign [lindex $reference $i] otherTime otherPass otherDq
        lassign [lindex $reference $i-1] -> beforePass beforeDq
        lassign [lindex $reference $i+1] -> afterPass afterDq
        if {!$pass || !$otherPass || !$beforePass || !$afterPass} continue
        if {abs($otherDq - $referenceLeast) > $margin || abs($afterDq - $beforeDq) / 2.0 > $flat} continue
        incr counted
        set greatest [expr {max($greatest, abs(($dq - $least) - ($otherDq - $referenceLeast)))}]
    }
    return [list $greatest $counted]
}

# CHOICE
# Each row is {setting cost rms hold offset}: the transient iterations of
# the sweeps, and over every case the worst rms scatter, the worst hold
# difference from the reference and the worst offset of the hold tail, in
# ps. The offset's bound is the hold's over the tail's slope: an offset of
# hold_bound times tail_slope moves a hold on the tail by hold_bound. The
# cheapest setting within all three bounds is chosen, a tie going to the
# first.
proc char::study::choose {rows} {
    variable scatter_bound
    variable hold_bound
    variable tail_slope
    set offsetBound [expr {$hold_bound * $tail_slope}]
    set chosen ""
    foreach row $rows {
        lassign $row setting cost rms hold offset
        foreach value [list $cost $rms $hold $offset] {
            if {![string is double -strict $value]} {
                error "setting {$setting}: '$value' is not a number"
            }
        }
        if {$rms > $scatter_bound || abs($hold) > $hold_bound || $offset > $offsetBound * (1 + 1e-9)} continue
        if {$chosen eq "" || $cost < $chosenCost} {
            set chosen $setting
            set chosenCost $cost
        }
    }
    if {$chosen eq ""} {
        error "no setting keeps the scatter within $scatter_bound ps rms, the hold within $hold_bound ps\
            and the tail's offset within [format %g $offsetBound] ps of the reference"
    }
    return $chosen
}

# ANALYSIS
# Reads every job's sweep and result and writes reports/char/study.md.
proc char::study::analyse {cases} {
    variable reference
    variable settings
    variable least_span
    variable hold_span
    variable scatter_bound
    variable hold_bound
    variable band
    variable tail_slope
    set counts [dict create least [expr {2 * $least_span + 1}] hold [expr {2 * $hold_span + 1}]]

    set lines [list "<!-- Written by char/study.tcl (tclsh char/study.tcl) from the runs in build/study; do not edit. -->" \
        "# Simulator settings study" "" \
        "Each case is one search of char/ at the setting and two 1 ps sweeps of the search bench, around the reference's least-D-Q time (plus and minus $least_span ps) and around its hold (plus and minus $hold_span ps). The reference is [char::study::setting_name $reference]. For each sweep the table gives the rms and greatest residual about a least-squares cubic, in ps, of D-Q itself over its captured points, and of D-Q less the reference's at the same times over the points captured in both whose reference D-Q lies within $band ps of the reference's least. Unlike captures counts the points that the setting and the reference do not both capture or both lose. The tail's offset is the greatest size of D-Q less the search's least, less the same of the reference, over the flat points of the hold tail within the margin of the reference's least, and the count of those points. The hold is the search's at the setting. Iterations are ngspice's transient iterations per sweep probe." "" \
        "| case | setting | least-D-Q region, about a cubic | less the reference's | hold tail, about a cubic | less the reference's | unlike captures | tail's offset (ps), points | hold (ps) | less the reference's (ps) | iterations per probe |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    set worst [dict create]
    foreach case $cases {
        set referenceResult [char::study::result $case $reference]
        set referenceHold [expr {[dict get $referenceResult search hold] * 1e12}]
        set referencePath [file join [char::study::folder $case $reference] sweep.txt]
        set referenceSweeps [char::study::read_sweep $referencePath $counts]
        foreach setting [concat [list $reference] $settings] {
            set result [char::study::result $case $setting]
            set path [file join [char::study::folder $case $setting] sweep.txt]
            set sweeps [char::study::read_sweep $path $counts]
            set cells {}
            set unlike 0
            set iterations 0
            set probes 0
            set rmsWorst 0.0
            foreach region {least hold} {
                set points [dict get $sweeps $region]
                if {[catch {char::study::scatter $points} fit]} {
                    error "$path, $region: $fit"
                }
                lappend cells [char::study::pair $fit]
                if {$setting eq $reference} {
                    lappend cells -
                } else {
                    set difference [char::study::difference $points [dict get $referenceSweeps $region] \
                        [expr {[dict get $referenceResult search least] * 1e12}] $band]
                    if {[catch {char::study::scatter [dict get $difference points]} fit]} {
                        error "$path, $region less the reference: $fit"
                    }
                    lappend cells [char::study::pair $fit]
                    incr unlike [dict get $difference unlike]
                    set rmsWorst [expr {max($rmsWorst, [dict get $fit rms])}]
                }
                foreach point $points {
                    incr iterations [lindex $point 3]
                    incr probes
                }
            }
            set hold [expr {[dict get $result search hold] * 1e12}]
            set change [expr {$hold - $referenceHold}]
            set offset 0.0
            set offsetCell -
            if {$setting ne $reference} {
                lassign [char::study::tail_offset [dict get $sweeps hold] [dict get $referenceSweeps hold] \
                    [expr {[dict get $result search least] * 1e12}] \
                    [expr {[dict get $referenceResult search least] * 1e12}]] offset flatPoints
                set offsetCell "[format %.4f $offset], $flatPoints"
            }
            lappend lines "| [char::study::case_name $case] | [char::study::setting_name $setting] | [join $cells { | }] |\
                $unlike | $offsetCell | [format %.1f $hold] | [format %+.1f $change] | [expr {$iterations / $probes}] |"
            if {$setting eq $reference} continue
            set name [char::study::setting_name $setting]
            if {![dict exists $worst $name]} {
                dict set worst $name [list $setting 0 0.0 0.0 0.0 0]
            }
            lassign [dict get $worst $name] -> cost rms largest worstOffset lost
            if {abs($change) > abs($largest)} {
                set largest $change
            }
            dict set worst $name [list $setting [expr {$cost + $iterations}] [expr {max($rms, $rmsWorst)}] $largest \
                [expr {max($worstOffset, $offset)}] [expr {$lost + $unlike}]]
        }
    }

    # CHOICE
    set rows {}
    set offsetBound [expr {$hold_bound * $tail_slope}]
    lappend lines "" "## Choice" "" \
        "Over every case: the worst rms scatter of either sweep's D-Q less the reference's, the hold difference of largest size, the worst offset of the hold tail, the unlike captures, and the transient iterations of all sweeps. The bounds are $scatter_bound ps rms, $hold_bound ps, and [format %g $offsetBound] ps for the offset, which moves a hold on a tail falling $tail_slope ps for each ps by $hold_bound ps." "" \
        "| setting | worst rms scatter (ps) | worst hold difference (ps) | worst tail offset (ps) | unlike captures | sweep iterations | within the bounds |" \
        "|---|---|---|---|---|---|---|"
    dict for {name row} $worst {
        lassign $row setting cost rms largest worstOffset lost
        lappend rows [lrange $row 0 4]
        set within [expr {$rms <= $scatter_bound && abs($largest) <= $hold_bound && $worstOffset <= $offsetBound * (1 + 1e-9) ? "yes" : "no"}]
        lappend lines "| $name | [format %.4f $rms] | [format %+.1f $largest] | [format %.4f $worstOffset] | $lost | $cost | $within |"
    }
    set status [catch {char::study::choose $rows} chosen]
    if {$status} {
        lappend lines "" "No setting is chosen: $chosen."
    } else {
        lappend lines "" "Chosen: [char::study::setting_name $chosen]."
    }
    file mkdir reports/char
    char::write_lines reports/char/study.md $lines
    puts "study: wrote reports/char/study.md"
    return [expr {$status ? "" : $chosen}]
}

proc char::study::pair {fit} {
    return "[format %.4f [dict get $fit rms]] / [format %.4f [dict get $fit greatest]]"
}

# BEFORE AND AFTER
# A change of the probe is compared on the sweeps of one setting, run once
# before the change under the folder before and once after it under the
# base. Each case gives the probes whose capture differs, the largest
# difference of D-Q, and the sweep iterations before and after, and the
# search's least D-Q, setup and hold less the earlier ones.
proc char::study::compare {cases setting before} {
    variable base
    variable least_span
    variable hold_span
    set counts [dict create least [expr {2 * $least_span + 1}] hold [expr {2 * $hold_span + 1}]]
    set after $base
    set lines [list "| case | unlike captures | largest D-Q difference (ps) | iterations before | after | least D-Q, setup, hold less the earlier (ps) |" \
        "|---|---|---|---|---|---|"]
    set largest 0.0
    set totals {0 0}
    foreach case $cases {
        set sweeps {}
        set searches {}
        foreach folder [list $before $after] {
            set base $folder
            lappend sweeps [char::study::read_sweep [file join [char::study::folder $case $setting] sweep.txt] $counts]
            lappend searches [dict get [char::study::result $case $setting] search]
        }
        set base $after
        set unlike 0
        set greatest 0.0
        set iterations {0 0}
        foreach region {least hold} {
            foreach old [dict get [lindex $sweeps 0] $region] new [dict get [lindex $sweeps 1] $region] {
                lassign $old time oldPass oldDq oldIterations
                lassign $new newTime newPass newDq newIterations
                if {$time != $newTime} {
                    error "[char::study::case_name $case]: a point at $newTime ps against the earlier one at $time ps"
                }
                lset iterations 0 [expr {[lindex $iterations 0] + $oldIterations}]
                lset iterations 1 [expr {[lindex $iterations 1] + $newIterations}]
                if {$oldPass != $newPass} {
                    incr unlike
                } elseif {$oldPass} {
                    set greatest [expr {max($greatest, abs($newDq - $oldDq))}]
                }
            }
        }
        set changes [lmap key {least setup hold} {
            format %+.2f [expr {([dict get [lindex $searches 1] $key] - [dict get [lindex $searches 0] $key]) * 1e12}]
        }]
        set largest [expr {max($largest, $greatest)}]
        lset totals 0 [expr {[lindex $totals 0] + [lindex $iterations 0]}]
        lset totals 1 [expr {[lindex $totals 1] + [lindex $iterations 1]}]
        lappend lines "| [char::study::case_name $case] | $unlike | [format %.4f $greatest] | [lindex $iterations 0] |\
            [lindex $iterations 1] | [join $changes {, }] |"
    }
    lappend lines "" "Largest D-Q difference [format %.4f $largest] ps; sweep iterations [lindex $totals 0] before and\
        [lindex $totals 1] after ([format %.2f [expr {double([lindex $totals 1]) / [lindex $totals 0]}]] times)."
    return [join $lines \n]
}

proc char::study::result {case setting} {
    return [char::job_file [dict create folder [char::study::folder $case $setting]] result.tcl "study result"]
}

# RUN
# The reference jobs first, whose figures centre every setting's sweeps.
proc char::study::main {arguments} {
    variable reference
    variable settings
    set size [char::pool::cores]
    set run 1
    foreach {option value} $arguments {
        switch -- $option {
            -jobs { set size $value }
            -write { set run [expr {!$value}] }
            -base { set char::study::base $value }
            -job { char::study::job $value; return }
            -compare {
                if {![regexp {reltol=(\S+)} $char::search_options -> reltol]} {
                    error "no reltol in the search options '$char::search_options'"
                }
                set corners [char::corners signoff/dasizer.limits.toml]
                puts [char::study::compare [char::study::cases [lmap corner $corners {dict get $corner name}]] \
                    [list $reltol $char::search_step] $value]
                return
            }
            default { error "unknown option $option" }
        }
    }
    set summary [char::summary::read reports/char/summary.md]
    set corners [char::corners signoff/dasizer.limits.toml]
    set cases [char::study::cases [lmap corner $corners {dict get $corner name}]]
    if {$run} {
        exec signoff extract signoff/dasizer.toml cfg_dffms_1 cfg_lat_1 >@ stdout 2>@ stderr
        foreach phase [list [list $reference] $settings] {
            set jobs {}
            foreach case $cases {
                foreach setting $phase {
                    set centres ""
                    if {$setting ne $reference} {
                        set centres [dict get [char::study::result $case $reference] centres]
                    }
                    lappend jobs [char::study::write_job $case $setting $centres $summary $corners]
                }
            }
            puts "study: [llength $jobs] jobs on $size workers"
            char::pool::run $jobs $size
        }
    }
    set chosen [char::study::analyse $cases]
    if {$chosen eq ""} {
        error "no setting meets both bounds (reports/char/study.md)"
    }
    puts "study: chosen [char::study::setting_name $chosen]"
}

proc char::study::write_job {case setting centres summary corners} {
    variable reference
    lassign $case cell cornerName edge slew
    set corner [char::corner $corners $cornerName]
    set fo4 [char::summary::corner $summary $cornerName]
    dasizer::load $cell
    set folder [char::study::folder $case $setting]
    set job [char::job_base $cell $corner $fo4 [char::kit_index $corner] $folder search study]
    dict set job loads [char::search_loads [char::outputs $cell] [char::summary::output $summary $cell] \
        [dict get $fo4 load]]
    dict set job data_slew [expr {$slew * 1e-12}]
    dict set job clock_slew [expr {$slew * 1e-12}]
    dict set job edge $edge
    dict set job setting $setting
    dict set job centres $centres
    file mkdir $folder
    file delete -force [file join $folder result.tcl] [file join $folder sweep.txt]
    set path [file join $folder job.tcl]
    set handle [open $path w]
    puts $handle $job
    close $handle
    return [list "[char::study::case_name $case], [char::study::setting_name $setting]" \
        [list [info nameofexecutable] [file join $::here study.tcl] -job $path] [file join $folder job.log]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::study::main $argv} message]} {
        puts stderr "study: $message"
        exit 1
    }
}
