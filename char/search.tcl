namespace eval char::search {
    variable least_limit 24       ;# probes of the least-D-Q search
    variable bisection_limit 16
    variable scan_limit 64        ;# grid points of the hold scan
    variable moves 8              ;# one-FO4 moves of a far end that is not flat
    variable restarts 8           ;# setup bisections again from a lower D-Q
    variable tolerance 0.5e-12    ;# least-D-Q and bisection resolution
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

# BRACKET
# The setup bracket reaches 3 FO4 and both full ramps before the clock edge,
# and its near end has the data cross one FO4 after the clock ramp has
# ended. The hold grid reaches no further before the edge than the far end.
proc char::search::reach {fo4 dataRamp clockRamp} {
    return [expr {3 * $fo4 + $dataRamp + $clockRamp}]
}

proc char::search::near_end {fo4 clockRamp} {
    return [expr {-($clockRamp / 2 + $fo4)}]
}

# A probe is good when it captures with D-Q within the margin of the least
# either way: a D-Q that an opposite transition shortens is the optimistic
# side of the next stage's hold check.
proc char::search::within {pass dq least} {
    variable margin
    return [expr {$pass && $dq <= $least + $margin && $dq >= $least - $margin}]
}

proc char::search::ps {time} {
    return [format %.2f [expr {$time * 1e12}]]
}

proc char::search::bracket {near far} {
    return "bracket [char::search::ps $near] ps to [char::search::ps $far] ps"
}

# A bracket that fails its end checks raises an error with the code
# CHAR BRACKET, which a warm start catches to fall back to the full one.
proc char::search::refuse {message} {
    return -code error -errorcode {CHAR BRACKET} $message
}

# SETUP
# The probe's time is the data-to-clock time. The far end must lie in the
# region where the clock alone sets the output: one FO4 further out, D-Q
# changes by slope times FO4 within the margin (slope 1 for a flip-flop,
# whose D-Q grows with early data, and 0 for a latch, which is
# transparent there). The near end must fail to capture.
#
# warm is the least-D-Q time of the other data edge at the same slews, or
# empty. Its bracket of one FO4 each side is tried first, and the full
# bracket only when it fails its end checks.
proc char::search::setup {probe near far fo4 slope {warm ""}} {
    set history {}
    set count 0
    set start ""
    if {$warm ne ""} {
        set start warm
        set status [catch {char::search::bracketed $probe [expr {$warm - $fo4}] [expr {$warm + $fo4}] \
            $fo4 $slope} result options]
        if {$status && [dict get $options -errorcode] ne {CHAR BRACKET}} {
            return -options $options $result
        }
        if {$status} {
            set start "fell back: $result"
        }
    }
    if {$warm eq "" || $status} {
        set result [char::search::bracketed $probe $near $far $fo4 $slope]
    }
    dict set result least_probes $count
    dict set result start $start
    return $result
}

# One search inside one bracket. Its probes add to the caller's count, so
# that those of a refused bracket are counted too; the history it returns
# is its own.
proc char::search::bracketed {probe near far fo4 slope} {
    variable margin
    variable moves
    variable restarts
    upvar 1 count count history history
    set start [llength $history]

    # BRACKET ENDS
    # The near end goes first, so that a warm bracket that fails there
    # costs one probe.
    set span [char::search::bracket $near $far]
    lassign [char::search::counted $probe $near] passNear dqNear
    if {$passNear} {
        char::search::refuse "setup: the near end still captures, $span"
    }
    lassign [char::search::counted $probe $far] passFar dqFar
    if {!$passFar} {
        char::search::refuse "setup: the far end fails to capture, $span"
    }
    for {set move 0} {1} {incr move} {
        set out [expr {$far + $fo4}]
        lassign [char::search::counted $probe $out] passOut dqOut
        if {!$passOut} {
            char::search::refuse "setup: one FO4 past the far end fails to capture, $span"
        }
        set change [expr {($dqOut - $dqFar) - $slope * $fo4}]
        if {abs($change) <= $margin} break
        if {$move == $moves} {
            char::search::refuse "setup: the far end is not flat after $moves moves\
                ([char::search::ps $change] ps one FO4 further out), [char::search::bracket $near $far]"
        }
        set far $out
        set dqFar $dqOut
    }
    set span [char::search::bracket $near $far]

    # LEAST D-Q
    lassign [char::search::least $probe $near $far $span] best bestTime
    char::search::single_minimum [lrange $history $start end] $best $span

    # LATEST TIME WITHIN THE MARGIN
    # The bisection starts from the latest probe already made that lies
    # outside the margin on the clock's side of the least D-Q. A latch's D-Q
    # can dip below its plateau just before the enable closes, where no
    # golden-section probe need land (cfg_lat_1 at typ_1p20V_25C with 96.6 ps
    # data and 18.6 ps enable slews: 292.0 ps against 294.0 ps on the
    # plateau). A bisection probe more than a tenth of the margin below the
    # least makes it the least, and the bisection runs again from there.
    set probes {}
    set steps 0
    for {set round 0} {1} {incr round} {
        set good $bestTime
        set bad $near
        foreach {time pass dq} [concat [lrange $history $start end] $probes] {
            if {$time < $good && $time > $bad && ![char::search::within $pass $dq $best]} {
                set bad $time
            }
        }
        lassign [char::search::bisect setup $probe $good $bad $best] good more found
        incr steps $more
        lappend probes {*}$found
        lassign [char::search::lowest $found] lowest lowestTime
        if {$lowest eq "" || $lowest >= $best - $margin / 10} break
        if {$round == $restarts} {
            error "setup: D-Q still falls below the least after $restarts new starts, [char::search::bracket $near $far]"
        }
        set best $lowest
        set bestTime $lowestTime
    }
    return [dict create setup $good least $best least_time $bestTime \
        early_output [expr {$dqOut - $out}] far $far setup_probes $steps \
        history [concat [lrange $history $start end] $probes]]
}

# The least D-Q of the captures in a history and its time, or empty.
proc char::search::lowest {history} {
    set lowest ""
    set lowestTime ""
    foreach {time pass dq} $history {
        if {$pass && ($lowest eq "" || $dq < $lowest)} {
            set lowest $dq
            set lowestTime $time
        }
    }
    return [list $lowest $lowestTime]
}

# A probe of the bracket checks or the least-D-Q search, counted and kept.
proc char::search::counted {probe time} {
    upvar 1 count count history history
    incr count
    lassign [char::search::call $probe $time] pass dq
    lappend history $time $pass $dq
    return [list $pass $dq]
}

# Golden-section search for the least D-Q between near and far, to the
# tolerance. A failed capture counts as an infinite D-Q. Returns the least
# D-Q of all its probes and its time.
proc char::search::least {probe near far span} {
    variable tolerance
    variable rounding
    variable ratio
    upvar 1 count count history history
    set used 0
    set best ""
    set bestTime ""
    set low $near
    set high $far
    set inner [expr {$high - $ratio * ($high - $low)}]
    set outer [expr {$low + $ratio * ($high - $low)}]
    set innerValue [char::search::least_probe $probe $inner $span]
    set outerValue [char::search::least_probe $probe $outer $span]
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
        set ${side}Value [char::search::least_probe $probe $time $span]
    }
    if {$best eq ""} {
        error "setup: no probe inside the bracket captured, $span"
    }
    return [list $best $bestTime]
}

proc char::search::least_probe {probe time span} {
    variable least_limit
    upvar 1 count count history history used used best best bestTime bestTime
    if {[incr used] > $least_limit} {
        error "setup: golden-section search needs more than $least_limit probes, $span"
    }
    lassign [char::search::counted $probe $time] pass dq
    if {$pass && ($best eq "" || $dq < $best)} {
        set best $dq
        set bestTime $time
    }
    return [expr {$pass ? $dq : Inf}]
}

# A golden-section search keeps the lowest of its own probes, so it can
# only miss a lower minimum that lies outside them. A bracket-end probe more
# than a tenth of the margin below the least shows one, and the search
# stops rather than return the wrong minimum. This guards a latch, whose
# far end lies on its plateau; a flip-flop's far end sits about a clock-to-
# data time above the least and can never trip it. A second minimum that no
# probe touched stays unseen.
proc char::search::single_minimum {history least span} {
    variable margin
    foreach {time pass dq} $history {
        if {$pass && $dq < $least - $margin / 10} {
            error "setup: D-Q of [char::search::ps $dq] ps at [char::search::ps $time] ps lies below the least\
                [char::search::ps $least] ps that the search found, so D-Q has a second minimum, $span"
        }
    }
}

# HOLD
# The probe's time is that of the opposite data transition after the clock
# edge (clock-to-data, 50% crossings). The criterion is not monotonic, so
# the probes lie on a fixed grid of step one tenth of the FO4 delay plus
# one twentieth of the data slew, counted from the clock's crossing. The
# scan starts at the safe end and moves toward the edge until a probe fails,
# and bisection between that point and the passing one before it gives the
# hold.
proc char::search::grid_step {fo4 slew} {
    return [expr {$fo4 / 10.0 + $slew / 20.0}]
}

# The safe end is the first grid point from which the opposite ramp ends one
# FO4 after the captured output's transition (output, from the clock's
# crossing). A latch's output follows its data while the enable is open, so
# the transition counts no earlier than the enable's crossing. The safe end
# never lies before the point at which the opposite ramp starts as the kept
# value's own ramp ends: below it, at slow data slews, the two ramps overlap
# and the kept value never reaches its rail. first is the kept value's
# data-to-clock time and ramp its full 0-100% length.
proc char::search::safe_end {step ramp output fo4 first} {
    variable rounding
    if {$step <= 0} {
        error "hold: grid step [char::search::ps $step] ps is not positive"
    }
    set output [expr {max($output, 0.0)}]
    set reach [expr {max($output + $fo4 - $ramp / 2, $ramp - $first)}]
    set index [expr {int(ceil($reach / $step - $rounding))}]
    return [expr {$index * $step}]
}

# A safe end that a capture does not survive (a latch whose enable closes
# slowly is still open one FO4 after its output has followed the kept value)
# moves out along the grid to the first point that passes, and the hold lies
# between that point and the one before it.
proc char::search::hold {probe step safe near least} {
    variable scan_limit
    set index [expr {round($safe / $step)}]
    set count 0
    set history {}
    set direction -1
    set good ""
    while 1 {
        set time [expr {$index * $step}]
        if {$time <= $near} {
            error "hold: every grid point from [char::search::ps $safe] ps to the near end at\
                [char::search::ps $near] ps keeps the capture"
        }
        if {[incr count] > $scan_limit} {
            error "hold: the scan needs more than $scan_limit grid points, [char::search::bracket $near $safe]"
        }
        lassign [char::search::call $probe $time] pass dq
        lappend history $time $pass $dq
        set kept [char::search::within $pass $dq $least]
        if {$count == 1 && !$kept} {
            set direction 1
        }
        if {$direction < 0} {
            if {!$kept} {
                set bad $time
                break
            }
            set good $time
        } elseif {$kept} {
            set good $time
            set bad [expr {($index - 1) * $step}]
            break
        }
        incr index $direction
    }
    lassign [char::search::bisect hold $probe $good $bad $least] hold steps probes
    return [dict create hold $hold hold_probes [expr {$count + $steps}] hold_scan $count \
        grid_step $step safe $safe moved_out [expr {$direction > 0 ? $count - 1 : 0}] \
        headroom [char::search::headroom $history $hold $least] history [concat $history $probes]]
}

# How near the scan's grid points from the hold outward come to the margin:
# the margin less the largest distance of their D-Q from the least. The
# bisection's probes are left out, since the last of them lies on the
# margin by construction. Where the headroom is a few hundredths of a ps, an
# error of the simulated D-Q that small can move the hold to another
# crossing of the margin.
proc char::search::headroom {history hold least} {
    variable margin
    set closest 0.0
    foreach {time pass dq} $history {
        if {$time >= $hold && [char::search::within $pass $dq $least]} {
            set closest [expr {max($closest, abs($dq - $least))}]
        }
    }
    return [expr {$margin - $closest}]
}

# The hold depends on where the kept transition sits, which a search knows
# only to its tolerance, so it sits on whole ps. Two searches whose least
# times round apart still put it 1 ps apart.
proc char::search::whole_ps {time} {
    return [expr {round($time * 1e12) * 1e-12}]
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
            set chosenDq $dq
        }
    }
    if {$chosen eq ""} {
        error "no probe within [char::search::ps [expr {$margin / 2}]] ps of the least D-Q"
    }
    return [list $chosen $chosenDq]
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
