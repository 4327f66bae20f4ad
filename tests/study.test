source [file join [file dirname [file normalize [info script]]] common.tcl]
set argv {}
source [file join $root char study.tcl]

set work [file join $scratch study]
file mkdir $work

# SYNTHETIC SWEEP
# A cubic with an alternating error of 0.02 ps on every point, so that the
# stated scatter is 0.02 ps rms. A time in lost has no capture.
proc synthetic {least hold {lost {}}} {
    set lines {"# region time_ps pass dq_ps iterations"}
    foreach {region centre span} [list least $least 10 hold $hold 30] {
        for {set time [expr {$centre - $span}]} {$time <= $centre + $span} {incr time} {
            set x [expr {($time - $centre) / 10.0}]
            set error [expr {($time % 2 ? -1 : 1) * 0.02}]
            set dq [expr {440 + 0.3 * $x - 0.05 * $x ** 2 + 0.004 * $x ** 3 + $error}]
            set pass [expr {$time ni $lost}]
            lappend lines "$region $time $pass [expr {$pass ? [format %.4f $dq] : "-"}] [expr {500 + $time}]"
        }
    }
    return $lines
}

proc sweep_file {name lines} {
    global work
    set path [file join $work $name]
    put $path [join $lines \n]\n
    return $path
}

set counts {least 21 hold 61}

test study-scatter-stated {the stated scatter of 0.02 ps rms is reported within 1%} -body {
    set sweeps [char::study::read_sweep [sweep_file stated.txt [synthetic 51 136]] $counts]
    lmap region {least hold} {
        expr {abs([dict get [char::study::scatter [dict get $sweeps $region]] rms] - 0.02) <= 0.0002}
    }
} -result {1 1}

test study-scatter-smooth {a cubic without error has no scatter} -body {
    set points {}
    for {set time 0} {$time <= 20} {incr time} {
        lappend points [list $time 1 [expr {100 + 0.5 * $time - 0.01 * $time ** 3}] 500]
    }
    expr {[dict get [char::study::scatter $points] rms] < 1e-9}
} -result 1

test study-scatter-lost {a point without a capture is left out of the fit and counted} -body {
    set sweeps [char::study::read_sweep [sweep_file lost.txt [synthetic 51 136 {106 107}]] $counts]
    set fit [char::study::scatter [dict get $sweeps hold]]
    list [dict get $fit lost] [expr {abs([dict get $fit rms] - 0.02) <= 0.0002}]
} -result {2 1}

test study-scatter-few {a sweep with fewer captured points than a fit needs fails} -body {
    set lines [synthetic 51 136 {41 42 43 44 45 46 47 48 49 50 51 52 53 54}]
    char::study::scatter [dict get [char::study::read_sweep [sweep_file few.txt $lines] $counts] least]
} -returnCodes error -result {7 captured points, fewer than the 8 that a cubic fit needs}

test study-sweep-missing {a sweep with a missing point fails} -body {
    set lines [synthetic 51 136]
    set index [lsearch $lines "hold 140 *"]
    char::study::read_sweep [sweep_file missing.txt [lreplace $lines $index $index]] $counts
} -returnCodes error -match glob -result {*missing.txt: hold point at 140 ps is missing}

test study-sweep-missing-end {a sweep that stops one point short fails} -body {
    set lines [synthetic 51 136]
    char::study::read_sweep [sweep_file short.txt [lrange $lines 0 end-1]] $counts
} -returnCodes error -match glob -result {*short.txt: 60 hold points, not 61}

test study-sweep-garbled {a sweep with a garbled line fails} -body {
    set lines [synthetic 51 136]
    set index [lsearch $lines "least 45 *"]
    char::study::read_sweep [sweep_file garbled.txt [lreplace $lines $index $index "least 45 1 44O.1 545"]] $counts
} -returnCodes error -match glob -result {*garbled.txt: garbled line: least 45 1 44O.1 545}

test study-sweep-absent {a sweep file that does not exist fails} -body {
    char::study::read_sweep [file join $work absent.txt] $counts
} -returnCodes error -match glob -result {no sweep *absent.txt}

# DIFFERENCE FROM THE REFERENCE
# Points are {time pass dq iterations}; the reference's least is 440 ps and
# the band 2 ps.
set reference {{10 1 439.0 500} {11 1 442.5 500} {12 1 441.0 500} {13 0 - 500} {14 1 440.0 500}}

test study-difference {points captured in both and inside the band give their difference} -body {
    set points {{10 1 439.25 400} {11 1 442.0 400} {12 1 440.5 400} {13 0 - 400} {14 1 440.1 400}}
    set result [char::study::difference $points $reference 440.0 2.0]
    list [lmap point [dict get $result points] {format "%d %.2f" [lindex $point 0] [lindex $point 2]}] \
        [dict get $result unlike]
} -result {{{10 0.25} {12 -0.50} {14 0.10}} 0}

test study-difference-band-edge {a reference D-Q at exactly the band's edge counts, one just past it does not} -body {
    set edge {{10 1 442.0 500} {11 1 442.01 500} {12 1 437.99 500} {13 1 438.0 500}}
    set result [char::study::difference $edge $edge 440.0 2.0]
    lmap point [dict get $result points] {lindex $point 0}
} -result {10 13}

test study-difference-unlike {a point that only one of the two captures is counted apart} -body {
    set points {{10 1 439.0 400} {11 1 442.5 400} {12 0 - 400} {13 1 450.0 400} {14 1 440.0 400}}
    dict get [char::study::difference $points $reference 440.0 2.0] unlike
} -result 2

test study-difference-times {sweeps at other times fail} -body {
    set points {{10 1 439.0 400} {11 1 442.5 400} {12 1 441.0 400} {13 0 - 400} {15 1 440.0 400}}
    char::study::difference $points $reference 440.0 2.0
} -returnCodes error -result {a point at 15 ps against the reference's at 14 ps}

test study-difference-count {sweeps of other lengths fail} -body {
    char::study::difference [lrange $reference 0 3] $reference 440.0 2.0
} -returnCodes error -result {4 points against the reference's 5}

# BEFORE AND AFTER
# The same case under two folders: after the change one hold point loses
# its capture, D-Q moves by 0.003 ps at most, and the hold by 0.5 ps.
proc study_case {folder lines search} {
    set char::study::base $folder
    set path [char::study::folder {cfg_dffms_1 typ_1p20V_25C 1 18.6} {1e-3 2e-12}]
    file mkdir $path
    put [file join $path sweep.txt] [join $lines \n]\n
    put [file join $path result.tcl] [list search $search centres {}]\n
}

test study-compare {unlike captures, the largest D-Q difference and the iterations are reported} -body {
    set lines [synthetic 51 136]
    study_case [file join $work before] $lines {least 444e-12 setup 47e-12 hold 136e-12}
    set changed {}
    foreach line $lines {
        if {[regexp {^(\w+) (\d+) 1 (\S+) (\d+)$} $line -> region time dq iterations]} {
            if {$region eq "hold" && $time == 120} {
                set line "hold 120 0 - [expr {$iterations / 2}]"
            } else {
                set line "$region $time 1 [format %.4f [expr {$dq + ($time % 3) * 0.0015}]] [expr {$iterations / 2}]"
            }
        }
        lappend changed $line
    }
    study_case [file join $work after] $changed {least 444e-12 setup 47e-12 hold 136.5e-12}
    set table [char::study::compare {{cfg_dffms_1 typ_1p20V_25C 1 18.6}} {1e-3 2e-12} [file join $work before]]
    set char::study::base build/study
    lindex [split $table \n] 2
} -result {| cfg_dffms_1 typ_1p20V_25C rising D, 18.6 ps | 1 | 0.0030 | 50367 | 25163 | +0.00, +0.00, +0.50 |}

# TAIL OFFSET
# A hold tail whose reference lies 0.5 ps above its least of 440 ps, flat
# at first and rising 0.2 ps for each ps at its end. The setting's least is
# 440.01 ps.
proc tail {offsets} {
    set points {}
    set reference {}
    foreach time {100 101 102 103 104 105 106} offset $offsets {
        set dq [expr {$time < 105 ? 440.5 - 0.01 * ($time - 100) : 440.46 + 0.2 * ($time - 104)}]
        lappend reference [list $time 1 $dq 500]
        lappend points [list $time 1 [expr {$dq + 0.01 + $offset}] 400]
    }
    return [list $points $reference]
}

test study-tail-offset {the greatest offset relative to each least over the flat points} -body {
    lassign [tail {0 0.005 -0.012 0.004 0.001 0.3 0}] points reference
    lassign [char::study::tail_offset $points $reference 440.01 440.0] offset counted
    list [format %.4f $offset] $counted
} -result {0.0120 3}

test study-tail-offset-bump {a smooth 0.05 ps bump in the difference is found whole} -body {
    lassign [tail {0.01 0.03 0.05 0.03 0.01 0 0}] points reference
    format %.4f [lindex [char::study::tail_offset $points $reference 440.01 440.0] 0]
} -result 0.0500

# With the reference's least at 439.475 ps (and the setting's 0.01 ps
# above it) the flat points lie 1.015, 1.005 and 0.995 ps above it: only
# the last lies within the margin.
test study-tail-offset-margin {a point whose reference lies just past the margin does not count} -body {
    lassign [tail {0 0.5 0.5 0.002 0 0 0}] points reference
    lassign [char::study::tail_offset $points $reference 439.485 439.475] offset counted
    list [format %.4f $offset] $counted
} -result {0.0020 1}

test study-tail-offset-times {a tail at other times fails} -body {
    lassign [tail {0 0 0 0 0 0 0}] points reference
    lset points 3 0 99
    char::study::tail_offset $points $reference 440.01 440.0
} -returnCodes error -result {a point at 99 ps against the reference's at 103 ps}

# CHOICE
# Rows are {setting iterations rms hold offset}. A is the cheapest and just
# past the scatter bound, B the next and just past the hold bound, G the
# next and just past the offset bound of 2 ps times 0.01 ps/ps, C the
# dearest within all three.
set a {a 100 0.0101 0.5 0.01}
set b {b 200 0.005 -2.01 0.01}
set g {g 250 0.005 1.0 0.0201}
set c {c 300 0.009 1.9 0.0199}

test study-choose-past-bounds {no setting just past a bound is chosen} -body {
    char::study::choose [list $a $b $g $c]
} -result c

test study-choose-past-bounds-reversed {the same in the other order} -body {
    char::study::choose [list $c $g $b $a]
} -result c

test study-choose-at-bounds {a setting at every bound is within them} -body {
    char::study::choose [list {d 400 0.01 -2.0 0.02} $c]
} -result c

test study-choose-cheaper {the cheaper of two settings within the bounds is chosen} -body {
    char::study::choose [list $c {e 250 0.01 2.0 0.02}]
} -result e

test study-choose-cheaper-reversed {the same in the other order} -body {
    char::study::choose [list {e 250 0.01 2.0 0.02} $c]
} -result e

test study-choose-none {no setting within the bounds fails} -body {
    char::study::choose [list $a $b $g]
} -returnCodes error -result {no setting keeps the scatter within 0.01 ps rms, the hold within 2.0 ps and the tail's offset within 0.02 ps of the reference}

test study-choose-garbled {a row with a garbled figure fails} -body {
    char::study::choose [list $c {f 250 0.0O5 1.0 0.01}]
} -returnCodes error -result {setting {f}: '0.0O5' is not a number}

cleanupTests
