namespace eval char::search {
    variable golden_limit 24
    variable bisection_limit 16
    variable tolerance 0.5e-12    ;# golden-section and bisection resolution
    variable rounding 1e-9        ;# relative slack so that a width of exactly the tolerance ends a search
    variable margin 1e-12         ;# D-Q within this of its least value
    variable ratio [expr {(sqrt(5.0) - 1) / 2}]
}

# PROBES
# A probe is a command prefix called with one time. It returns a dict with
# pass (the final levels of every output are those of a capture) and dq (the
# D-Q delay, empty where the output never crossed). A capture without a D-Q
# is a fault of the bench, never a result.
proc char::search::call {probe time} {
    set result [{*}$probe $time]
    foreach key {pass dq} {
        if {![dict exists $result $key]} {
            error "probe at [char::search::ps $time] ps gave no $key"
        }
    }
    set pass [dict get $result pass]
    set dq [dict get $result dq]
    if {$pass ni {0 1}} {
        error "probe at [char::search::ps $time] ps gave pass $pass"
    }
    if {$pass && ![string is double -strict $dq]} {
        error "probe at [char::search::ps $time] ps captured but gave no D-Q"
    }
    return [list $pass $dq]
}

# A probe is good when it captures with D-Q within the margin of the least.
proc char::search::within {pass dq least} {
    variable margin
    return [expr {$pass && $dq <= $least + $margin}]
}

proc char::search::ps {time} {
    return [format %.2f [expr {$time * 1e12}]]
}

proc char::search::bracket {near far} {
    return "bracket [char::search::ps $near] ps to [char::search::ps $far] ps"
}

# SETUP
# The probe's time is the data-to-clock time. The far end must lie in the
# region where the clock alone sets the output: one FO4 further out, D-Q
# changes by slope times FO4 within the margin (slope 1 for a flip-flop,
# whose D-Q grows with early data, and 0 for a latch, which is
# transparent there). The near end must fail to capture.
proc char::search::setup {probe near far fo4 slope} {
    variable tolerance
    variable rounding
    variable margin
    variable ratio

    # BRACKET ENDS
    set span [char::search::bracket $near $far]
    lassign [char::search::call $probe $far] passFar dqFar
    lassign [char::search::call $probe [expr {$far + $fo4}]] passOut dqOut
    if {!$passFar || !$passOut} {
        error "setup: the far end fails to capture, $span"
    }
    set change [expr {($dqOut - $dqFar) - $slope * $fo4}]
    if {abs($change) > $margin} {
        error "setup: the far end is not flat ([char::search::ps $change] ps one FO4 further out), $span"
    }
    lassign [char::search::call $probe $near] passNear dqNear
    if {$passNear} {
        error "setup: the near end still captures, $span"
    }
    set history [list $near 0 ""]

    # LEAST D-Q
    set best ""
    set bestTime ""
    set low $near
    set high $far
    set inner [expr {$high - $ratio * ($high - $low)}]
    set outer [expr {$low + $ratio * ($high - $low)}]
    set count 0
    foreach time [list $inner $outer] {
        lappend values [char::search::golden_probe $probe $time $span]
    }
    lassign $values innerValue outerValue
    while {$high - $low > $tolerance * (1 + $rounding)} {
        if {$innerValue < $outerValue} {
            set high $outer
            set outer $inner
            set outerValue $innerValue
            set time [expr {$high - $ratio * ($high - $low)}]
            set side inner
        } else {
            set low $inner
            set inner $outer
            set innerValue $outerValue
            set time [expr {$low + $ratio * ($high - $low)}]
            set side outer
        }
        if {$high - $low <= $tolerance * (1 + $rounding)} break
        set $side $time
        set ${side}Value [char::search::golden_probe $probe $time $span]
    }
    if {$best eq ""} {
        error "setup: no probe inside the bracket captured, $span"
    }

    # LATEST TIME WITHIN THE MARGIN
    # The bisection starts from the latest probe already made that lies
    # outside the margin on the clock's side of the least D-Q.
    set good $bestTime
    set bad $near
    foreach {time pass dq} $history {
        if {$time < $good && $time > $bad && !($pass && $dq <= $best + $margin)} {
            set bad $time
        }
    }
    lassign [char::search::bisect setup $probe $good $bad $best] good steps probes
    lappend history {*}$probes
    return [dict create setup $good least $best least_time $bestTime \
        setup_probes [expr {3 + $count + $steps}] history $history]
}

# HOLD
# The probe's time is that of the opposite data transition after the clock
# edge. The far end must leave the capture and its D-Q undisturbed, and the
# near end must disturb it.
proc char::search::hold {probe near far least} {
    set span [char::search::bracket $near $far]
    lassign [char::search::call $probe $far] pass dq
    if {![char::search::within $pass $dq $least]} {
        error "hold: the far end disturbs the capture, $span"
    }
    lassign [char::search::call $probe $near] pass dq
    if {[char::search::within $pass $dq $least]} {
        error "hold: the near end does not disturb the capture, $span"
    }

    lassign [char::search::bisect hold $probe $far $near $least] good steps
    return [dict create hold $good hold_probes [expr {2 + $steps}]]
}

# FIRST TRANSITION OF A LATCH'S HOLD
# The probe of the setup search nearest the clock edge whose D-Q lies
# within half the margin of the least. A latch's D-Q is flat, or dips
# slightly, towards the end of its transparency, so the least-D-Q time says
# little, and at the setup time itself D-Q already sits at the margin.
proc char::search::plateau_end {history least} {
    variable margin
    set chosen ""
    foreach {time pass dq} $history {
        if {!$pass || $dq > $least + $margin / 2} continue
        if {$chosen eq "" || $time < $chosen} {
            set chosen $time
        }
    }
    if {$chosen eq ""} {
        error "no probe within [char::search::ps [expr {$margin / 2}]] ps of the least D-Q"
    }
    return $chosen
}

# One probe of the golden-section search, counted against its limit. A
# failed capture counts as an infinite D-Q.
proc char::search::golden_probe {probe time span} {
    variable golden_limit
    upvar 1 count count history history best best bestTime bestTime
    if {[incr count] > $golden_limit} {
        error "setup: golden-section search needs more than $golden_limit probes, $span"
    }
    lassign [char::search::call $probe $time] pass dq
    lappend history $time $pass $dq
    if {$pass && ($best eq "" || $dq < $best)} {
        set best $dq
        set bestTime $time
    }
    return [expr {$pass ? $dq : Inf}]
}

# BISECTION
# Moves good and bad together until they lie within the tolerance.
# Returns the good end, the count of probes and their history.
proc char::search::bisect {search probe good bad least} {
    variable bisection_limit
    variable tolerance
    variable rounding
    set steps 0
    set history {}
    while {abs($good - $bad) > $tolerance * (1 + $rounding)} {
        if {[incr steps] > $bisection_limit} {
            error "$search: bisection needs more than $bisection_limit probes, [char::search::bracket [expr {min($good, $bad)}] [expr {max($good, $bad)}]]"
        }
        set time [expr {($good + $bad) / 2}]
        lassign [char::search::call $probe $time] pass dq
        lappend history $time $pass $dq
        if {[char::search::within $pass $dq $least]} {
            set good $time
        } else {
            set bad $time
        }
    }
    return [list $good $steps $history]
}

# WORST OF
# The later of two delays; a missing one makes the pair missing.
proc char::worse {first second} {
    if {![string is double -strict $first] || ![string is double -strict $second]} {
        return ""
    }
    return [expr {max($first, $second)}]
}

# The side state whose slower edge is the slowest. Each candidate is
# {state rise fall}; a tie keeps the first.
proc char::slowest {candidates} {
    if {[llength $candidates] == 0} {
        error "no side state to choose from"
    }
    set chosen ""
    foreach candidate $candidates {
        lassign $candidate state rise fall
        foreach value [list $rise $fall] {
            if {![string is double -strict $value]} {
                error "side state {$state}: delay '$value' is not a number"
            }
        }
        set delay [expr {max($rise, $fall)}]
        if {$chosen eq "" || $delay > $chosenDelay} {
            set chosen $state
            set chosenDelay $delay
        }
    }
    return $chosen
}
