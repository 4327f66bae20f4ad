source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl dasizer.tcl]
foreach part {ngspice benches search cells jobs pool summary} {
    source [file join $root char $part.tcl]
}
source [file join $root char char.tcl]

set work [file join $scratch char]
file mkdir $work
set typical {name typ_1p20V_25C process tt vdd 1.2 temp 25 section mos_tt}

# SYNTHETIC CURVES
# Times in seconds. A flip-flop's D-Q grows with early data and is pushed
# out near its failure at 40 ps; a latch's is flat at 120 ps while it is
# transparent and rises below 60 ps.
proc flop {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 40} {
        return [dict create pass 0 dq ""]
    }
    return [dict create pass 1 dq [expr {($ps + 200 + 200 / ($ps - 39)) * 1e-12}]]
}

proc latch {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 30} {
        return [dict create pass 0 dq ""]
    }
    set dq [expr {$ps < 60 ? 120 + (60 - $ps) * 0.5 : 120}]
    return [dict create pass 1 dq [expr {$dq * 1e-12}]]
}

# A flip-flop's D-Q that rises without a minimum towards the clock: its
# far end is not flat.
proc steep {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 40} {
        return [dict create pass 0 dq ""]
    }
    return [dict create pass 1 dq [expr {($ps + 200 + 20000 / ($ps - 39)) * 1e-12}]]
}

# A hold curve: D-Q of 300 ps until the opposite transition comes within
# 20 ps after the edge, where it is pushed out, and no capture before 5 ps.
proc hold_curve {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 5} {
        return [dict create pass 0 dq ""]
    }
    set dq [expr {$ps < 20 ? 300 + (20 - $ps) * 0.4 : 300}]
    return [dict create pass 1 dq [expr {$dq * 1e-12}]]
}

# A flip-flop's D-Q that is flat, by the slope-1 test over one FO4 of
# 64 ps, only from 580 ps out: D-Q = t + 200 + 0.05 max(0, 600 - t).
proc late_flat {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 40} {
        return [dict create pass 0 dq ""]
    }
    return [dict create pass 1 dq [expr {($ps + 200 + 0.05 * max(0, 600 - $ps)) * 1e-12}]]
}

# Two minima: a wide basin of 121.5 ps at 150 ps, a hump of 124.7 ps at
# 330 ps and the transparent plateau of 120 ps from 380 ps out, which only
# the bracket's far end reaches.
proc two_minima {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 30} {
        return [dict create pass 0 dq ""]
    }
    if {$ps < 330} {
        set dq [expr {121.5 + (($ps - 150) / 100.0) ** 2}]
    } elseif {$ps < 380} {
        set dq [expr {124.74 - ($ps - 330) * 4.74 / 50}]
    } else {
        set dq 120.0
    }
    return [dict create pass 1 dq [expr {$dq * 1e-12}]]
}

# The same with its lower minimum a dip of 2 ps width to 110 ps at 251 ps,
# between the probes, and the plateau at 121.6 ps.
proc hidden_minimum {time} {
    set ps [expr {$time * 1e12}]
    set result [two_minima $time]
    if {[dict get $result pass] && $ps >= 380} {
        dict set result dq 121.6e-12
    }
    if {$ps >= 250 && $ps <= 252} {
        dict set result dq 110e-12
    }
    return $result
}

# SETUP SEARCH
test char-flop-setup {golden section finds the flop's least D-Q and bisection its setup} -body {
    set result [char::search::setup flop -100e-12 254e-12 64e-12 1]
    # D-Q = t + 200 + 200/(t - 39) is least at t = 39 + sqrt(200) = 53.14 ps
    # (267.28 ps); it is 1 ps above that at t = 49.92 ps.
    list [expr {abs([dict get $result least_time] * 1e12 - 53.14) < 0.5}] \
        [format %.2f [expr {[dict get $result least] * 1e12}]] \
        [expr {abs([dict get $result setup] * 1e12 - 49.92) < 0.5}] [dict get $result start]
} -result {1 267.28 1 {}}

test char-latch-setup {a latch's setup is the end of its flat plateau} -body {
    set result [char::search::setup latch -100e-12 400e-12 64e-12 0]
    # 1 ps above the plateau of 120 ps is reached at 58 ps.
    list [format %.2f [expr {[dict get $result least] * 1e12}]] \
        [expr {abs([dict get $result setup] * 1e12 - 58) < 0.5}]
} -result {120.00 1}

# A latch whose D-Q dips 2 ps below its 120 ps plateau from 58 to 64 ps,
# just before it rises toward its failure below 30 ps. The golden-section
# probes of this bracket land on the plateau, and the dip is found by the
# setup bisection: the least is the dip's 118 ps, and the setup is the dip's
# end at 58 ps, since D-Q jumps from 118 to 120 ps there.
proc dipped {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 30} {
        return [dict create pass 0 dq ""]
    }
    if {$ps >= 58 && $ps <= 64} {
        return [dict create pass 1 dq 118e-12]
    }
    set dq [expr {$ps < 58 ? 120 + (58 - $ps) * 0.5 : 120}]
    return [dict create pass 1 dq [expr {$dq * 1e-12}]]
}

test char-latch-dip {a dip below the plateau that only the setup bisection finds becomes the least} -body {
    set result [char::search::setup dipped -100e-12 400e-12 64e-12 0]
    list [format %.2f [expr {[dict get $result least] * 1e12}]] \
        [expr {abs([dict get $result setup] * 1e12 - 58) < 0.5}] \
        [expr {[dict get $result least_time] * 1e12 >= 58 && [dict get $result least_time] * 1e12 <= 64}]
} -result {118.00 1 1}

# The dip needs one new start: with none allowed the search stops, and with
# one it finishes.
test char-latch-dip-limit {a dip that needs one new start stops a search that allows none} -body {
    set char::search::restarts 0
    set status [catch {char::search::setup dipped -100e-12 400e-12 64e-12 0} message]
    set char::search::restarts 8
    list $status $message
} -result {1 {setup: D-Q still falls below the least after 0 new starts, bracket -100.00 ps to 400.00 ps}}

test char-latch-dip-limit-met {the same dip finishes a search that allows one} -body {
    set char::search::restarts 1
    set status [catch {char::search::setup dipped -100e-12 400e-12 64e-12 0} message]
    set char::search::restarts 8
    list $status [format %.2f [expr {[dict get $message least] * 1e12}]]
} -result {0 118.00}

# The clock-to-output time with early data is D-Q one FO4 past the far end
# less that time: 254 + 64 + 200 + 200/279 - 318 = 200.72 ps.
test char-early-output {the far end gives the output's time with early data} -body {
    set result [char::search::setup flop -100e-12 254e-12 64e-12 1]
    format %.2f [expr {[dict get $result early_output] * 1e12}]
} -result 200.72

test char-near-captures {a near end that still captures stops the search and prints the bracket} -body {
    char::search::setup flop 45e-12 254e-12 64e-12 1
} -returnCodes error -result {setup: the near end still captures, bracket 45.00 ps to 254.00 ps}

test char-far-fails {a far end that does not capture stops the search} -body {
    char::search::setup flop -100e-12 20e-12 10e-12 1
} -returnCodes error -result {setup: the far end fails to capture, bracket -100.00 ps to 20.00 ps}

# FAR END MOVES
# late_flat is flat from a far end of 580 ps: from 70 ps the far end moves
# out exactly 8 times (582 ps), from 60 ps it needs a ninth (636 ps).
test char-far-moves-eight {a far end that needs 8 moves of one FO4 is taken} -body {
    set result [char::search::setup late_flat -100e-12 70e-12 64e-12 1]
    format %.2f [expr {[dict get $result far] * 1e12}]
} -result 582.00

test char-far-moves-nine {a far end that needs a ninth move stops the search} -body {
    char::search::setup late_flat -100e-12 60e-12 64e-12 1
} -returnCodes error -result {setup: the far end is not flat after 8 moves (-1.40 ps one FO4 further out), bracket -100.00 ps to 572.00 ps}

# WARM START
# The bracket of one FO4 either side of the other edge's least-D-Q time is
# taken where its ends pass their checks, and the full one where they fail.
test char-warm-start {a warm start near the least D-Q keeps its bracket} -body {
    set result [char::search::setup flop -100e-12 254e-12 64e-12 1 60e-12]
    list [dict get $result start] [expr {abs([dict get $result least_time] * 1e12 - 53.14) < 0.5}]
} -result {warm 1}

test char-warm-fall-back {a warm bracket whose near end still captures falls back to the full one} -body {
    set result [char::search::setup flop -100e-12 254e-12 64e-12 1 200e-12]
    list [dict get $result start] [expr {abs([dict get $result least_time] * 1e12 - 53.14) < 0.5}] \
        [expr {abs([dict get $result setup] * 1e12 - 49.92) < 0.5}]
} -result {{fell back: setup: the near end still captures, bracket 136.00 ps to 264.00 ps} 1 1}

# The refused bracket's near end, its only probe, counts with the full
# search's.
test char-warm-fall-back-count {the probe of a refused warm bracket is counted} -body {
    set full [char::search::setup flop -100e-12 254e-12 64e-12 1]
    set warm [char::search::setup flop -100e-12 254e-12 64e-12 1 200e-12]
    expr {[dict get $warm least_probes] - [dict get $full least_probes]}
} -result 1

# The kept transition of the hold probes sits on whole ps: 45.1 ps and
# 45.6 ps go to 45 and 46 ps, and -0.4 ps to 0.
test char-kept-whole-ps {the kept transition is rounded to whole ps} -body {
    lmap time {45.1e-12 45.6e-12 -0.4e-12} {format %.3f [expr {[char::search::whole_ps $time] * 1e12}]}
} -result {45.000 46.000 0.000}

test char-warm-other-error {an error of the bench in the warm bracket is not a fall back} -body {
    char::search::setup {apply {{time} {error "ngspice stopped"}}} -100e-12 254e-12 64e-12 1 60e-12
} -returnCodes error -result {ngspice stopped}

# TWO MINIMA
test char-two-minima {a lower D-Q at the bracket's far end stops the search} -body {
    char::search::setup two_minima -80e-12 400e-12 64e-12 0
} -returnCodes error -match glob -result {setup: D-Q of 120.00 ps at 400.00 ps lies below the least 121.50 ps that the search found, so D-Q has a second minimum, bracket -80.00 ps to 400.00 ps}

# A minimum that no probe touches cannot be seen; the search should stop
# here and returns the wider basin instead.
test char-two-minima-unseen {a narrow lower minimum between the probes stops the search} -body {
    char::search::setup hidden_minimum -80e-12 400e-12 64e-12 0
} -returnCodes error -match glob -result {setup: D-Q of 110.00 ps at *}

# PROBE LIMITS
# Golden section from a bracket of width W needs n probes where W times
# 0.618 to the power n - 1 is at most 0.5 ps: 24 probes reach 0.5 ps from
# 30 ns but not from 31 ns.
test char-golden-limit-met {golden section with exactly 24 probes passes} -body {
    set result [char::search::setup latch -80e-12 29920e-12 1e-12 0]
    format %.2f [expr {[dict get $result least] * 1e12}]
} -result 120.00

test char-golden-limit-exceeded {golden section that needs a 25th probe fails} -body {
    char::search::setup latch -80e-12 50000e-12 1e-12 0
} -returnCodes error -match glob -result {setup: golden-section search needs more than 24 probes, bracket -80.00 ps to 50000.00 ps}

test char-golden-count {the count of golden probes at the limit is exactly 24} -body {
    set char::search::least_limit 23
    set status [catch {char::search::setup latch -80e-12 29920e-12 1e-12 0} message]
    set char::search::least_limit 24
    list $status [string match {*more than 23 probes*} $message]
} -result {1 1}

# The least-D-Q probes are the golden section's 24 and the three bracket
# checks.
test char-least-probes {the least-D-Q search of the limit case counts 27 probes} -body {
    dict get [char::search::setup latch -80e-12 29920e-12 1e-12 0] least_probes
} -result 27

# The setup bisection of the same search needs 15 probes: it passes with a
# limit of 15 and fails with 14.
test char-setup-bisection-met {setup bisection with exactly its limit passes} -body {
    set char::search::bisection_limit 15
    set status [catch {char::search::setup latch -80e-12 29920e-12 1e-12 0} message]
    set char::search::bisection_limit 16
    list $status [expr {abs([dict get $message setup] * 1e12 - 58) < 0.5}] [dict get $message setup_probes]
} -result {0 1 15}

test char-setup-bisection-exceeded {setup bisection one probe short of its need fails} -body {
    set char::search::bisection_limit 14
    set status [catch {char::search::setup latch -80e-12 29920e-12 1e-12 0} message]
    set char::search::bisection_limit 16
    list $status [string match {setup: bisection needs more than 14 probes, bracket *} $message]
} -result {1 1}

# HOLD GRID
# Step: FO4/10 + data slew/20. Safe end: the first grid point where the
# opposite ramp ends one FO4 after the output, or where it starts as the
# kept ramp ends, whichever is later. Hand values:
#   typ, FO4 64.0 ps, slew 18.6 ps: step 6.40 + 0.93 = 7.33 ps; output
#     380 ps, ramp 31 ps, first 50 ps: 380 + 64 - 15.5 = 428.5 ps,
#     58.46 steps, so 59 x 7.33 = 432.47 ps.
#   typ, slew 2507.4 ps: step 6.40 + 125.37 = 131.77 ps; ramp 4179 ps,
#     first 400 ps: 4179 - 400 = 3779 ps, 28.68 steps, so 29 x 131.77 =
#     3821.33 ps.
#   slow, FO4 100.5 ps, slew 18.6 ps: step 10.05 + 0.93 = 10.98 ps;
#     output 600 ps: 600 + 100.5 - 15.5 = 685 ps, 62.39 steps, so 63 x
#     10.98 = 691.74 ps.
#   slow, slew 2507.4 ps: step 10.05 + 125.37 = 135.42 ps; first 600 ps:
#     4179 - 600 = 3579 ps, 26.43 steps, so 27 x 135.42 = 3656.34 ps.
test char-grid-typical {grid step and safe end at typ for 18.6 ps and 2.5 ns data slews} -body {
    set fast [char::search::grid_step 64.0e-12 18.6e-12]
    set slow [char::search::grid_step 64.0e-12 2507.4e-12]
    lmap value [list $fast [char::search::safe_end $fast 31e-12 380e-12 64.0e-12 50e-12] \
        $slow [char::search::safe_end $slow 4179e-12 380e-12 64.0e-12 400e-12]] {
        format %.2f [expr {$value * 1e12}]
    }
} -result {7.33 432.47 131.77 3821.33}

test char-grid-slow {grid step and safe end at slow for 18.6 ps and 2.5 ns data slews} -body {
    set fast [char::search::grid_step 100.5e-12 18.6e-12]
    set slow [char::search::grid_step 100.5e-12 2507.4e-12]
    lmap value [list $fast [char::search::safe_end $fast 31e-12 600e-12 100.5e-12 50e-12] \
        $slow [char::search::safe_end $slow 4179e-12 600e-12 100.5e-12 600e-12]] {
        format %.2f [expr {$value * 1e12}]
    }
} -result {10.98 691.74 135.42 3656.34}

# A latch's output that followed its data 200 ps before the enable closed
# counts at the enable's crossing: 64 - 15.5 = 48.5 ps, so 7 x 7.33 ps.
test char-grid-latch {an output before the clock's crossing counts at the crossing} -body {
    format %.2f [expr {[char::search::safe_end 7.33e-12 31e-12 -200e-12 64e-12 100e-12] * 1e12}]
} -result 51.31

test char-grid-step-zero {a grid step that is not positive fails} -body {
    char::search::safe_end 0 31e-12 380e-12 64e-12 50e-12
} -returnCodes error -result {hold: grid step 0.00 ps is not positive}

# HOLD SCAN
test char-hold-value {hold is the least time that keeps D-Q within 1 ps} -body {
    set result [char::search::hold hold_curve 7.33e-12 102.62e-12 -50e-12 300e-12]
    # 300 + (20 - t) * 0.4 = 301 at t = 17.5 ps.
    expr {abs([dict get $result hold] * 1e12 - 17.5) < 0.5}
} -result 1

# From 102.62 ps (14 steps) down to 14.66 ps (2 steps), the first to fail,
# are 13 grid probes; bisection of 7.33 ps to 0.5 ps takes 4 more.
test char-hold-probes {the hold scan's probe count} -body {
    set result [char::search::hold hold_curve 7.33e-12 102.62e-12 -50e-12 300e-12]
    list [dict get $result hold_scan] [dict get $result hold_probes]
} -result {13 17}

# A hump: the criterion fails below 20 ps, passes to 60 ps, fails again to
# 80 ps (D-Q 2 ps out) and passes after it. The hold is the hump's far edge.
proc hump {width time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 5} {
        return [dict create pass 0 dq ""]
    }
    set dq 300.0
    if {$ps < 20 || ($ps >= 60 && $ps < 60 + $width)} {
        set dq 302.0
    }
    return [dict create pass 1 dq [expr {$dq * 1e-12}]]
}

test char-hold-hump {the hold is the far edge of a bump that the grid reaches} -body {
    set result [char::search::hold {hump 20} 7.33e-12 197.91e-12 -50e-12 300e-12]
    expr {abs([dict get $result hold] * 1e12 - 80) <= 0.5}
} -result 1

# A bump from 60 to 63 ps lies between the grid points 58.64 and 65.97 ps,
# so the scan steps over it and the hold comes out at 20 ps. The grid's
# step sets this resolution; the case is listed in tests/misses.
test char-hold-narrow-bump {the hold is the far edge of a bump narrower than the grid step} -body {
    set result [char::search::hold {hump 3} 7.33e-12 197.91e-12 -50e-12 300e-12]
    expr {abs([dict get $result hold] * 1e12 - 63) <= 0.5 ? "at 63 ps" : "at [format %.1f [expr {[dict get $result hold] * 1e12}]] ps"}
} -result {at 63 ps}

# A safe end that disturbs the capture moves out to the first grid point
# that passes: 14.66 ps fails, 21.99 ps passes.
test char-hold-safe-fails {a failing safe end moves out along the grid} -body {
    set result [char::search::hold hold_curve 7.33e-12 14.66e-12 -50e-12 300e-12]
    list [expr {abs([dict get $result hold] * 1e12 - 17.5) < 0.5}] [dict get $result moved_out]
} -result {1 1}

# The scan limit is 64 grid points. With a step of 1 ps, the scan from
# 80 ps down to 17 ps, the first to fail, takes exactly 64; from 81 ps, 65.
test char-hold-scan-limit-met {a scan of exactly 64 grid points passes} -body {
    set result [char::search::hold hold_curve 1e-12 80e-12 -50e-12 300e-12]
    list [dict get $result hold_scan] [expr {abs([dict get $result hold] * 1e12 - 17.5) < 0.5}]
} -result {64 1}

test char-hold-scan-limit-exceeded {a scan that needs a 65th grid point fails} -body {
    char::search::hold hold_curve 1e-12 81e-12 -50e-12 300e-12
} -returnCodes error -result {hold: the scan needs more than 64 grid points, bracket -50.00 ps to 81.00 ps}

test char-hold-near {a scan that reaches the near end without a failure fails} -body {
    char::search::hold hold_curve 7.33e-12 102.62e-12 30e-12 300e-12
} -returnCodes error -result {hold: every grid point from 102.62 ps to the near end at 30.00 ps keeps the capture}

# The last grid step is bisected. A step of 2^16 times the tolerance needs
# exactly 16 probes, the limit; twice that needs 17.
test char-hold-bisection-met {hold bisection of exactly 16 probes passes} -body {
    set step [expr {0.5e-12 * 2**16}]
    set result [char::search::hold hold_curve $step $step -50e-12 300e-12]
    list [expr {[dict get $result hold_probes] - [dict get $result hold_scan]}] \
        [expr {abs([dict get $result hold] * 1e12 - 17.5) < 0.5}]
} -result {16 1}

test char-hold-bisection-exceeded {hold bisection that needs a 17th probe fails} -body {
    set step [expr {0.5e-12 * 2**17}]
    char::search::hold hold_curve $step $step -50e-12 300e-12
} -returnCodes error -match glob -result {hold: bisection needs more than 16 probes, bracket *}

# END OF A LATCH'S PLATEAU
# History entries are time, pass and D-Q; the least D-Q is 120 ps.
test char-plateau-end {the earliest probe within half a ps of the least is the plateau's end} -body {
    char::search::plateau_end {60e-12 1 120.3e-12 50e-12 1 120.8e-12 80e-12 1 120e-12 20e-12 0 {}} 120e-12
} -result {60e-12 120.3e-12}

test char-plateau-end-reversed {the same history in the other order} -body {
    char::search::plateau_end {20e-12 0 {} 80e-12 1 120e-12 50e-12 1 120.8e-12 60e-12 1 120.3e-12} 120e-12
} -result {60e-12 120.3e-12}

test char-plateau-end-none {a history with no probe within half a ps fails} -body {
    char::search::plateau_end {50e-12 1 120.8e-12 20e-12 0 {}} 120e-12
} -returnCodes error -result {no probe within 0.50 ps of the least D-Q}

# HOLD CRITERION
# A probe is good when it captures with D-Q within 1 ps of the least,
# either way.
# A flip-flop's D-Q that is least (200 ps) from 60 to 100 ps and sits at
# exactly 1 ps above it from 40 to 60 ps, where it is as good as the least.
# Its setup is the stretch's end nearest the clock.
proc margin_stretch {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 40} {
        return [dict create pass 0 dq ""]
    }
    if {$ps < 60} {
        return [dict create pass 1 dq [expr {200e-12 + $char::search::margin}]]
    }
    return [dict create pass 1 dq [expr {$ps > 100 ? ($ps + 100) * 1e-12 : 200e-12}]]
}

test char-margin-exact {a D-Q of exactly the least plus 1 ps counts as within the margin} -body {
    set result [char::search::setup margin_stretch -100e-12 254e-12 64e-12 1]
    list [format %.2f [expr {[dict get $result least] * 1e12}]] \
        [expr {abs([dict get $result setup] * 1e12 - 40) <= 0.5}]
} -result {200.00 1}

test char-margin-inside {D-Q 0.99 ps above the least meets the criterion} -body {
    char::search::within 1 300.99e-12 300e-12
} -result 1

test char-margin-past {D-Q 1.01 ps above the least fails the criterion} -body {
    char::search::within 1 301.01e-12 300e-12
} -result 0

test char-lowest {the least capture of a history, a failed probe left out} -body {
    char::search::lowest {50e-12 1 120e-12 40e-12 0 {} 60e-12 1 119e-12 70e-12 1 119.5e-12}
} -result {119e-12 60e-12}

test char-lowest-reversed {the same in the other order} -body {
    char::search::lowest {70e-12 1 119.5e-12 60e-12 1 119e-12 40e-12 0 {} 50e-12 1 120e-12}
} -result {119e-12 60e-12}

test char-lowest-none {a history without a capture gives no least} -body {
    char::search::lowest {40e-12 0 {}}
} -result {{} {}}

# The margin less the largest distance from the least of the scan's
# passing grid points from the hold outward; a failed probe and one before
# the hold do not count.
test char-headroom {the headroom is taken over the passing probes from the hold outward} -body {
    set history {150e-12 1 200.2e-12 100e-12 1 200.97e-12 80e-12 1 199.3e-12 120e-12 0 {} 90e-12 1 201.5e-12}
    format %.2f [expr {[char::search::headroom $history 100e-12 200e-12] * 1e12}]
} -result 0.03

test char-headroom-reversed {the same probes in the other order} -body {
    set history {90e-12 1 201.5e-12 120e-12 0 {} 80e-12 1 199.3e-12 100e-12 1 200.97e-12 150e-12 1 200.2e-12}
    format %.2f [expr {[char::search::headroom $history 100e-12 200e-12] * 1e12}]
} -result 0.03

test char-margin-below-inside {D-Q 0.99 ps below the least meets the criterion} -body {
    char::search::within 1 299.01e-12 300e-12
} -result 1

test char-margin-below-past {D-Q 1.01 ps below the least fails the criterion} -body {
    char::search::within 1 298.99e-12 300e-12
} -result 0

test char-margin-below-exact {D-Q of exactly the least less 1 ps meets the criterion} -body {
    char::search::within 1 [expr {300e-12 - $char::search::margin}] 300e-12
} -result 1

# A hold scan whose opposite transition shortens D-Q by 1.06 ps at 100 to
# 116 ps, as sg13g2_dfrbp_1's did on an inverter-driven bench, holds from
# beyond that dip, and a dip of 0.94 ps leaves the hold at the push-out.
proc dip {depth time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 40} {
        return [dict create pass 0 dq ""]
    }
    set dq [expr {$ps < 60 ? 203.0 : ($ps >= 100 && $ps <= 116 ? 200.0 - $depth : 200.0)}]
    return [dict create pass 1 dq [expr {$dq * 1e-12}]]
}

test char-hold-dip-past {a dip of 1.06 ps below the least fails the hold} -body {
    set result [char::search::hold {dip 1.06} 4e-12 200e-12 -50e-12 200e-12]
    expr {abs([dict get $result hold] * 1e12 - 116) <= 4}
} -result 1

test char-hold-dip-inside {a dip of 0.94 ps below the least does not} -body {
    set result [char::search::hold {dip 0.94} 4e-12 200e-12 -50e-12 200e-12]
    list [expr {abs([dict get $result hold] * 1e12 - 60) <= 4}] \
        [format %.2f [expr {[dict get $result headroom] * 1e12}]]
} -result {1 0.06}

test char-margin-no-capture {a failed capture fails the criterion} -body {
    char::search::within 0 "" 300e-12
} -result 0

# PROBE RESULTS
test char-capture-without-dq {a probe that captures without a D-Q is a bench fault} -body {
    char::search::call {apply {{time} {dict create pass 1 dq ""}}} 1e-12
} -returnCodes error -result {probe at 1.00 ps captured but gave no D-Q}

test char-probe-no-dq {a probe that gives only its pass flag fails at its time} -body {
    char::search::call {apply {{time} {dict create pass 1}}} 1e-12
} -returnCodes error -result {probe at 1.00 ps gave no dq}

test char-probe-garbled {a probe whose pass flag is neither 0 nor 1 fails} -body {
    char::search::call {apply {{time} {dict create pass maybe dq 1e-10}}} 1e-12
} -returnCodes error -result {probe at 1.00 ps gave pass maybe}

# WORST OF
test char-worse-q-first {the later of Q and QN, Q later} -body {
    char::worse 3.2e-10 2.9e-10
} -result 3.2e-10

test char-worse-qn-first {the later of Q and QN, QN later} -body {
    char::worse 2.9e-10 3.2e-10
} -result 3.2e-10

test char-worse-missing {a missing D-Q makes the pair missing} -body {
    list [char::worse "" 2e-10] [char::worse 2e-10 ""]
} -result {{} {}}

# BRACKET ENDS
# At FO4 64 ps with 31 ps data and 51 ps clock ramps the far end lies
# 192 + 31 + 51 ps before the edge and the near end 25.5 + 64 ps after it.
test char-bracket-ends {the bracket's ends by hand} -body {
    list [char::search::ps [char::search::reach 64e-12 31e-12 51e-12]] \
        [char::search::ps [char::search::near_end 64e-12 51e-12]]
} -result {274.00 -89.50}

# CONSTRAINT TABLE EDGES
# OpenSTA looks a hold up by the edge of the data transition after the
# clock, the opposite of the captured value's.
test char-table-edge-hold-rise {a rising hold table comes from the search that captures a falling value} -body {
    char::captured_edge hold rise
} -result fall

test char-table-edge-hold-fall {a falling hold table comes from the search that captures a rising value} -body {
    char::captured_edge hold fall
} -result rise

test char-table-edge-setup {a setup table comes from the search that captures its own edge} -body {
    list [char::captured_edge setup rise] [char::captured_edge setup fall]
} -result {rise fall}

test char-table-edge-unknown {an unknown check fails} -body {
    char::captured_edge recovery rise
} -returnCodes error -result {unknown check recovery}

test char-slowest-rise {the side state whose rise is the slowest delay wins} -body {
    char::slowest {{{A 0} 2.0e-10 1.5e-10} {{A 1} 2.4e-10 1.6e-10}}
} -result {A 1}

test char-slowest-rise-reversed {the same with the states in the other order} -body {
    char::slowest {{{A 1} 2.4e-10 1.6e-10} {{A 0} 2.0e-10 1.5e-10}}
} -result {A 1}

test char-slowest-fall {a slower fall outweighs a faster rise} -body {
    char::slowest {{{A 0} 2.0e-10 2.6e-10} {{A 1} 2.4e-10 1.6e-10}}
} -result {A 0}

test char-slowest-fall-reversed {the same with the states in the other order} -body {
    char::slowest {{{A 1} 2.4e-10 1.6e-10} {{A 0} 2.0e-10 2.6e-10}}
} -result {A 0}

test char-slowest-tie {of two states with equal slower edges the first is kept} -body {
    char::slowest {{{A 0} 2.0e-10 1.5e-10} {{A 1} 1.8e-10 2.0e-10}}
} -result {A 0}

test char-slowest-tie-reversed {the same with the states in the other order} -body {
    char::slowest {{{A 1} 1.8e-10 2.0e-10} {{A 0} 2.0e-10 1.5e-10}}
} -result {A 1}

test char-slowest-garbled {a side state without a number fails} -body {
    char::slowest {{{A 0} 2.0e-10 n/a}}
} -returnCodes error -result {side state {A 0}: delay 'n/a' is not a number}

test char-slowest-empty {no side state fails} -body {
    char::slowest {}
} -returnCodes error -result {no side state to choose from}

# BENCH OUTPUT
test char-search-loads {the bench load goes on the chosen output and 5 fF on the other} -body {
    char::search_loads {Q QN} QN 40e-15
} -result {Q 5e-15 QN 4e-14}

test char-search-loads-unknown {a bench output that the cell lacks fails} -body {
    char::search_loads {Q QN} Q_N 40e-15
} -returnCodes error -result {bench output 'Q_N' is not one of Q QN}

# SUMMARY READER
test char-summary {the summary gives each corner's FO4 and bench load and each bench output} -body {
    set summary [char::summary::read [file join $cases char summary.md]]
    set slow [char::summary::corner $summary slow_1p08V_125C]
    list [format %.1f [expr {[dict get $slow delay] * 1e12}]] [format %.2f [expr {[dict get $slow load] * 1e15}]] \
        [char::summary::output $summary cfg_dffms_1] [char::summary::output $summary cfg_lat_1]
} -result {100.5 37.84 Q Q}

test char-summary-garbled {a garbled FO4 row fails} -body {
    char::summary::read [file join $cases char summary_garbled.md]
} -returnCodes error -match glob -result {*summary_garbled.md: unparsed FO4 row: | slow_1p08V_125C | 100.5 | 100,5 | 37.84 |}

test char-summary-no-output {a summary without the bench output table fails} -body {
    char::summary::read [file join $cases char summary_no_output.md]
} -returnCodes error -match glob -result {*summary_no_output.md: no bench output table}

test char-summary-missing {a missing summary fails} -body {
    char::summary::read [file join $work none.md]
} -returnCodes error -match glob -result {no characterisation summary *none.md (make lib)}

test char-summary-no-corner {a corner the summary lacks fails} -body {
    char::summary::corner [char::summary::read [file join $cases char summary.md]] fast_1p32V_m40C
} -returnCodes error -result {no FO4 of corner fast_1p32V_m40C in the characterisation summary}

# COMMITTED TABLES
# The report compares the built setup and hold tables with those of the
# committed Liberty; the reader must find every one of them.
test char-committed-tables {the committed typical Liberty gives both storage cells' setup and hold tables} -body {
    set tables [char::committed_constraints [file join $root lib dasizer_typ_1p20V_25C.lib]]
    lmap cell {cfg_dffms_1 cfg_lat_1} {
        list $cell [lsort [dict keys [dict get $tables $cell]]] \
            [llength [dict get $tables $cell hold fall rows]] [llength [lindex [dict get $tables $cell setup rise rows] 2]] \
            [expr {[dict get $tables $cell hold fall index_1] eq [dict get $tables $cell setup rise index_2]}]
    }
} -result {{cfg_dffms_1 {hold setup} 3 3 1} {cfg_lat_1 {hold setup} 3 3 1}}

# A built entry is compared with the committed one at the same index values.
set committedTable {index_1 {0.0186 0.51636 2.5074} index_2 {0.0186 0.51636 2.5074}
    rows {{0.1 0.2 0.3} {0.4 0.5 0.6} {0.7 0.8 0.9}}}

test char-committed-entry {the committed entry is found by its data and clock slews} -body {
    list [char::committed_entry $committedTable 0.51636 0.0186] [char::committed_entry $committedTable 0.0186 0.51636]
} -result {0.4 0.2}

test char-committed-entry-absent {an index point that the committed table lacks gives no entry} -body {
    list [char::committed_entry $committedTable 0.0966 0.0186] [char::committed_entry $committedTable 0.0186 0.0966]
} -result {{} {}}

# SETUP AND HOLD INDEX
test char-kit-index {the setup and hold index is 18.6, 96.6 and 516.4 ps at every corner} -body {
    lsort -unique [lmap corner [char::corners [file join $root signoff dasizer.limits.toml]] {
        dict get [char::kit_index $corner] constraint
    }]
} -result {{0.0186 0.0966 0.51636}}

test char-transition-limit {a storage cell's clock and data pins take the last setup and hold index point} -body {
    set index {slew {0.0186 2.5074} constraint {0.0186 0.0966 0.51636}}
    lmap pin {D CLK Q} {char::transition_limit $pin CLK D $index}
} -result {0.51636 0.51636 {}}

test char-committed-tables-missing {a missing committed Liberty gives no tables} -body {
    char::committed_constraints [file join $work none.lib]
} -result {}

# RUN TIME OF A JOB
test char-job-time {a job's recorded CPU time is read} -body {
    set folder [file join $work time_good]
    file mkdir $folder
    put [file join $folder time.txt] "wall_ms 1200 cpu_ms 1130\n"
    char::job_time [dict create folder $folder]
} -result 1130

test char-job-time-garbled {a time file without a CPU time fails} -body {
    set folder [file join $work time_garbled]
    file mkdir $folder
    put [file join $folder time.txt] "1200 ms\n"
    char::job_time [dict create folder $folder]
} -returnCodes error -match glob -result {*time_garbled/time.txt: no CPU time}

test char-job-time-missing {a job without a time file fails} -body {
    char::job_time [dict create folder [file join $work time_none]]
} -returnCodes error -match glob -result {no run time *time_none/time.txt}

# CPU TIME
test char-cpu-time {the CPU time of this process is a count of ms} -body {
    string is entier -strict [char::cpu_ms]
} -result 1

# LOGIC
test char-mux-groups {rmux4_1 has one group a data pin and two a select pin} -body {
    dasizer::load rmux4_1
    set groups [char::arc_groups rmux4_1]
    lmap group $groups {list [dict get $group related] [dict get $group sense] [llength [dict get $group states]]}
} -result {{A0 positive_unate 8} {A1 positive_unate 8} {A2 positive_unate 8} {A3 positive_unate 8} {S0 positive_unate 8} {S0 negative_unate 8} {S1 positive_unate 8} {S1 negative_unate 8}}

# SIDE STATES
# The typical corner's choice reaches the arcs job of every corner.
test char-sides-every-corner {each corner's arcs job takes the chosen side states} -body {
    source [file join $root char char.tcl]
    dasizer::load rmux4_1
    set sides [dict create rmux4_1 [list [dict create related A0 pin X sense positive_unate when {A1 1 A2 0 A3 1 S0 0 S1 0}]]]
    lmap corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
        set jobs [char::cell_jobs rmux4_1 [list name $corner] {} {} $work $sides]
        set arcs [lsearch -inline -index 1 -exact [lmap job $jobs {list [dict get $job type] [dict get $job type] $job}] arcs]
        dict get [lindex [dict get [lindex $arcs 2] groups] 0] when
    }
} -result {{A1 1 A2 0 A3 1 S0 0 S1 0} {A1 1 A2 0 A3 1 S0 0 S1 0} {A1 1 A2 0 A3 1 S0 0 S1 0}}

test char-sides-missing {a combinational cell without side states fails} -body {
    char::cell_jobs rmux4_1 {name slow_1p08V_125C} {} {} $work {}
} -returnCodes error -result {rmux4_1: no side states from the typical corner}

# A stored arcs result against the typical corner's choice.
set chosen [dict create related A0 pin X sense positive_unate when {A1 1 A2 0 A3 1 S0 0 S1 0}]
set sideJob [dict create cell rmux4_1 corner {name slow_1p08V_125C} groups [list $chosen]]

test char-sides-agree {an arcs result with the chosen when passes} -body {
    char::check_sides $sideJob [dict create arcs [list [dict merge $chosen {tables {}}]]]
} -result {}

test char-sides-stale {an arcs result with another when fails and names the corner} -body {
    set stale [dict replace $chosen when {A1 0 A2 0 A3 1 S0 0 S1 0} tables {}]
    char::check_sides $sideJob [dict create arcs [list $stale]]
} -returnCodes error -result {rmux4_1 at slow_1p08V_125C: the arcs of A0 to X have when 'A1 0 A2 0 A3 1 S0 0 S1 0', not the typical corner's 'A1 1 A2 0 A3 1 S0 0 S1 0'; run the corner again}

test char-sides-count {an arcs result with a group missing fails} -body {
    char::check_sides $sideJob [dict create arcs {}]
} -returnCodes error -result {rmux4_1 at slow_1p08V_125C: 0 arc groups in the result against 1 side-state groups; run the corner again}

# The committed Liberty files give rmux4_1 the same timing groups at every
# corner, or OpenSTA pairs none of the differing groups across corners.
proc timing_groups {path cell} {
    set text [contents $path]
    set start [string first "cell ($cell)" $text]
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set body [string range $text $start $end]
    return [lsort [regexp -all -inline {related_pin : "[^"]+";\s+timing_sense : \w+;\s+timing_type : \w+;(?:\s+when : "[^"]+")?} $body]]
}

test char-mux-groups-corners {rmux4_1's timing groups agree at the three corners} -body {
    set groups [timing_groups [file join $root lib dasizer_typ_1p20V_25C.lib] rmux4_1]
    list [llength $groups] \
        [expr {[timing_groups [file join $root lib dasizer_slow_1p08V_125C.lib] rmux4_1] eq $groups}] \
        [expr {[timing_groups [file join $root lib dasizer_fast_1p32V_m40C.lib] rmux4_1] eq $groups}]
} -result {10 1 1}

test char-evaluate-token {an unknown token in a function fails} -body {
    char::evaluate {A0 ^ S0} {A0 1 S0 0}
} -returnCodes error -result {expression 'A0 ^ S0': unknown token '^'}

test char-evaluate-missing {a function naming a pin without a level fails} -body {
    char::evaluate {A0&S1} {A0 1}
} -returnCodes error -result {expression 'A0&S1': no level for S1}

# WAVEFORMS
test char-waveform-ramp {a ramp of 18.6 ps (20% to 80%) lasts 31 ps} -body {
    lmap value [char::waveform 0 {{100e-12 18.6e-12 1}} 1.2] {format %.4g $value}
} -result {0 0 8.45e-11 0 1.155e-10 1.2}

test char-waveform-overlap {an opposite ramp that starts early cuts the first short} -body {
    lmap value [char::waveform 0 {{100e-12 60e-12 1} {150e-12 60e-12 -1}} 1.0] {format %.4g $value}
} -result {0 0 5e-11 0 1e-10 0.5 1.5e-10 0.5 2e-10 0}

test char-waveform-rails {a waveform that leaves the rails fails} -body {
    char::waveform 1 {{100e-12 18.6e-12 1}} 1.2
} -returnCodes error -match glob -result {an input waveform leaves the rails at *}

# CORNERS
test char-corners {the locked corners give models, supply and temperature} -body {
    lmap corner [char::corners [file join $root signoff dasizer.limits.toml]] {
        dict values [dict filter $corner key name section vdd temp]
    }
} -result {{typ_1p20V_25C 1.2 25 mos_tt} {slow_1p08V_125C 1.08 125 mos_ss} {fast_1p32V_m40C 1.32 -40 mos_ff}}

test char-corner-missing {a corner without a supply fails} -body {
    set path [file join $work no_vdd.toml]
    put $path "\[\[corner\]\]\nname = \"typ\"\nprocess = \"tt\"\ntemp = 25\n"
    char::corners $path
} -returnCodes error -match glob -result {*no_vdd.toml: a corner has no vdd}

test char-corner-garbled {a garbled line in a corner fails} -body {
    set path [file join $work garbled.toml]
    put $path "\[\[corner\]\]\nname = \"typ\"\nprocess tt\n"
    char::corners $path
} -returnCodes error -match glob -result {*garbled.toml: unparsed line in a corner: process tt}

test char-corner-process {a corner of an unknown process fails} -body {
    set path [file join $work process.toml]
    put $path "\[\[corner\]\]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 25\n"
    char::corners $path
} -returnCodes error -match glob -result {*process.toml: corner x: unknown process nokit}

# POOL
test char-pool-count {a pool size that is not a count fails} -body {
    char::pool::run {} 1.5
} -returnCodes error -result {pool size '1.5' is not a positive count}

test char-pool-failure {a failed job fails the pool and names its log} -body {
    set shell [info nameofexecutable]
    set good [file join $work good.tcl]
    set bad [file join $work bad.tcl]
    put $good "exit 0\n"
    put $bad "puts oops\nexit 4\n"
    set jobs [list [list good [list $shell $good] [file join $work good.log]] \
        [list bad [list $shell $bad] [file join $work bad.log]]]
    list [catch {char::pool::run $jobs 2} message] $message
} -match glob -result {1 {1 job(s) failed:
bad: see *bad.log}}

test char-pool-runs-all {every job of a pool runs} -body {
    set shell [info nameofexecutable]
    set jobs {}
    for {set index 0} {$index < 5} {incr index} {
        set script [file join $work touch$index.tcl]
        set mark [file join $work mark$index]
        file delete $mark
        put $script "close \[open [list $mark] w\]\n"
        lappend jobs [list job$index [list $shell $script] [file join $work touch$index.log]]
    }
    char::pool::run $jobs 2
    llength [glob -directory $work mark*]
} -result 5

# NGSPICE FAULTS
# A stub stands in for ngspice; the deck's title names its behaviour.
proc stub_session {mode} {
    global work cases
    set folder [char::folder [file join $work stub_$mode]]
    set deck [file join $folder stub.sp]
    put $deck "* stub $mode\n.end\n"
    set saved $char::ngspice
    set char::ngspice [list [info nameofexecutable] [file join $cases char ngspice_stub.tcl]]
    set status [catch {
        set session [char::open_session $deck]
        set values [char::measure session "tran 10p 1n" {delay {trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1}}]
        char::close_session session
        set values
    } message]
    set char::ngspice $saved
    return [list $status $message]
}

test char-stub-good {the stub's good mode gives a value} -body {
    stub_session good
} -result {0 {delay 1e-10}}

test char-ngspice-exit {a non-zero ngspice exit fails and names the deck} -body {
    stub_session exit
} -match glob -result {1 {*stub_exit/stub.sp: ngspice ended with status 3 before the results}}

test char-missing-measure {a missing measure fails and names the deck} -body {
    stub_session missing
} -match glob -result {1 {*stub_missing/stub.sp: ngspice: Error: &delay: no such variable.}}

test char-garbled-line {a garbled output line fails and names the deck} -body {
    stub_session garbled
} -match glob -result {1 {*stub_garbled/stub.sp: unparsed output line: @@ delay 1.2.3}}

test char-uncounted {an analysis without its count of transient iterations fails} -body {
    stub_session uncounted
} -match glob -result {1 {*stub_uncounted/stub.sp: no count of transient iterations after tran 10p 1n}}

# NGSPICE WITH THE KIT
# The parent's PDK names a kit that does not exist; char's own start must
# still find the models.
test char-pdk-nokit {ngspice loads the models with PDK=nokit in the parent} -body {
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) nokit
    set folder [char::folder [file join $work nokit]]
    set deck [file join $folder inverter.sp]
    set lines [char::header "inverter with PDK=nokit" [list [file join $root build extracted sg13g2_inv_1.spice]] $typical]
    lappend lines "Va a 0 pwl(0 0 100p 0 120p 1.2)" "x1 y a vdd vss sg13g2_inv_1" ".end"
    put $deck [join $lines \n]
    set session [char::open_session $deck]
    set values [char::measure session "tran 10p 500p" {level {find v(y) at=450p}}]
    char::close_session session
    set env(PDK) $saved
    expr {[dict get $values level] < 0.1}
} -result 1

# SETTLED START
# The nodes whose levels the preparation reads: every net of the cell that
# is not a port.
set flatCell {* two devices and a capacitor
.subckt pair A Y VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 Y n1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
C0 n1 n2 1f
.ends
}

test char-inner-nodes {the inner nodes come from the device and capacitor lines} -body {
    set path [file join $work pair.spice]
    put $path $flatCell
    char::internal_nodes $path pair
} -result {n1 n2}

test char-inner-nodes-hierarchy {an instance of another subcircuit fails} -body {
    set path [file join $work hierarchy.spice]
    put $path [string map {"C0 n1 n2 1f" "X2 n1 n3 VDD VSS inverter"} $flatCell]
    char::internal_nodes $path pair
} -returnCodes error -match glob -result {*hierarchy.spice: pair instantiates inverter, which is not a transistor of the kit}

# MISNAMED PROBE
# An extracted net x1/n is named x1_n; a probe on x1/n has no level, which
# must stop the search and never count as a failed capture.
test char-misnamed-probe {a probe on a misnamed node fails} -body {
    dasizer::load cfg_dffms_1
    set fo4 {delay 64e-12 slew 66e-12 load 40e-15}
    set job [dict create type search name misnamed cell cfg_dffms_1 corner $typical fo4 $fo4 \
        netlist [file join $root build extracted cfg_dffms_1.spice] \
        folder [file join $work misnamed] inputs {D CLK} outputs {Q QN} \
        probe {Q x1/n QN QN} functions {Q IQ QN IQN} kind ff clock CLK data D \
        edges 1 loads {Q 40e-15 QN 5e-15} data_slew 18.6e-12 clock_slew 18.6e-12]
    char::search_job $job
} -returnCodes error -match glob -result {*misnamed_rise.sp: ngspice: Error: no such vector as v(x1/n).}

cleanupTests
