#!/usr/bin/env tclsh

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell cfg_dffms_1
    variable corner typ_1p20V_25C
    variable netlist [file join $root build extracted $cell.spice]
    variable folder [file join $root build second sweep]

    # BENCH, TIMES IN PS
    variable vdd 1.2
    variable slew 18.6             ;# 20-80 %, the Liberty's first index point
    variable ramp 31.0             ;# 0-100 % of that slew
    variable other 5f              ;# the output without the bench load
    variable preset {50 300}       ;# 50 % crossings of the clock pulse that stores the old value
    variable quiet 700             ;# the old value has settled under the bench load, data may move
    variable clock 1050            ;# 50 % crossing of the measured clock edge
    variable settle 800            ;# clock edge to the capture check
    variable early 300             ;# data-to-clock time of the early-data point

    # The hold rests on D-Q changes of a hundredth of a ps, so the sweep
    # runs at the settings of char/'s setup and hold probes, which the
    # settings study chose. At a 10 ps step and reltol 1e-4 its first
    # rising failure lay 1 ps later than at a 1 ps step. -step, -options and
    # -directions set them for a run by hand.
    variable step ""
    variable options ""
    variable directions {rise fall}

    # SWEEP
    variable coarse 10
    variable within 1.0
    variable setupStart 100
    variable passLimit 40          ;# points in one direction of one pass
    variable holdLimit 1000        ;# 1 ps points of one hold sweep

    # Set from the characterisation summary: the FO4 delay, and the loads of
    # Q and QN, the bench load on the output that carries it in char's
    # searches.
    variable fo4 ""
    variable loads {}

    variable channel ""
    variable deck ""
    variable count 0
    variable points [dict create]
    variable table {}
}

# The hold grid's step and safe end, the summary's reader and the simulator
# settings are char's own, so that the sweep covers the same safe side as
# the Liberty's search at the same accuracy.
source [file join $sweep::root char ngspice.tcl]
source [file join $sweep::root char search.tcl]
source [file join $sweep::root char summary.tcl]
set sweep::step [format %gp [expr {$char::search_step * 1e12}]]
set sweep::options $char::search_options

# DECK
proc sweep::deck_text {} {
    variable cell
    variable netlist
    variable vdd
    variable ramp
    variable loads
    variable preset
    variable clock
    variable settle
    set half [expr {$ramp / 2}]
    set clockWave [list 0 0]
    foreach {time from to} [list [lindex $preset 0] 0 $vdd [lindex $preset 1] $vdd 0 $clock 0 $vdd] {
        lappend clockWave [expr {$time - $half}]p $from [expr {$time + $half}]p $to
    }
    return [join [list \
        "* $cell setup and hold, 1 ps sweep" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".include $netlist" \
        ".temp 25" \
        ".options $sweep::options" \
        ".param v0=0 v1=$vdd tdata1=[expr {$clock - 100}]p tdata2=[expr {$clock + 2 * $settle}]p" \
        "" \
        "VSUPPLY vdd 0 $vdd" \
        "VGROUND vss 0 0" \
        "VCLK clk 0 PWL($clockWave)" \
        "VD d 0 PWL(0 {v0} {tdata1-${half}p} {v0} {tdata1+${half}p} {v1} {tdata2-${half}p} {v1} {tdata2+${half}p} {v0})" \
        "XDUT d clk q qn vdd vss $cell" \
        "CQ q 0 [dict get $loads Q]" \
        "CQN qn 0 [dict get $loads QN]" \
        "" \
        ".control" \
        "set num_threads=1" \
        ".endc" \
        ".end" \
        ""] \n]
}

# NGSPICE OUTPUT
# Reads up to the marker of point number; returns the lines before it.
proc sweep::collect {channel deck number} {
    set lines {}
    while {[gets $channel line] >= 0} {
        set text [string trim $line]
        if {[string match @@* $text]} {
            if {$text eq "@@point $number"} {
                return $lines
            }
            error "$deck: unparsed marker line: $text"
        }
        lappend lines $text
    }
    set status [catch {close $channel} message options]
    set code 0
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    error "$deck: ngspice ended (exit $code) before the marker of point $number"
}

# Returns a dict of the measures named. A measure in optional may fail, but
# its failure must then be reported; any other missing one is an error.
proc sweep::parse {deck lines names {optional {}}} {
    set results [dict create]
    set failed {}
    foreach text $lines {
        if {[regexp {^(\w+)\s*=\s*(.*)$} $text -> name value] && $name in $names} {
            if {![string is double -strict $value]} {
                error "$deck: garbled result line: $text"
            }
            dict set results $name $value
        } elseif {[regexp {^meas\s+tran\s+(\w+)\s.*failed!$} $text -> name]} {
            lappend failed $name
        } elseif {[regexp {^Error:\s*measure\s+(\w+)\s} $text -> name]} {
            if {$name ni $optional} {
                error "$deck: measure $name failed: $text"
            }
        } elseif {[string match Error* $text]} {
            error "$deck: $text"
        }
    }
    foreach name $names {
        if {[dict exists $results $name]} continue
        if {$name ni $optional} {
            error "$deck: no result line for $name"
        }
        if {$name ni $failed} {
            error "$deck: $name neither measured nor reported as failed"
        }
    }
    return $results
}

# ONE POINT
# Data moves to its new level dataClock ps ahead of the clock edge and, for
# a hold point, back again holdTime ps after it.
proc sweep::point {direction dataClock {holdTime ""}} {
    variable points
    variable channel
    variable deck
    variable count
    variable table
    variable vdd
    variable ramp
    variable clock
    variable settle
    variable quiet
    variable step
    set key [list $direction $dataClock $holdTime]
    if {[dict exists $points $key]} {
        return [dict get $points $key]
    }

    set first [expr {$clock - $dataClock}]
    set second [expr {$holdTime eq "" ? $clock + 2 * $settle : $clock + $holdTime}]
    if {$first - $ramp / 2 < $quiet || $first - $ramp / 2 > $clock + $settle} {
        error "$deck: data edge at $first ps falls outside the bench"
    }
    if {$second - $first < $ramp} {
        error "$deck: data pulse from $first to $second ps is shorter than its ramps"
    }
    lassign [expr {$direction eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] oldLevel newLevel
    set stop [expr {$clock + $settle}]

    set names {tclk tdata tq tqn qstart qnstart qend qnend}
    set commands [list \
        "alterparam v0=$oldLevel" "alterparam v1=$newLevel" \
        "alterparam tdata1=${first}p" "alterparam tdata2=${second}p" \
        reset "tran $step ${stop}p" \
        "meas tran tclk when v(clk)=[expr {$vdd / 2}] rise=2" \
        "meas tran tdata when v(d)=[expr {$vdd / 2}] cross=1" \
        "meas tran tq when v(q)=[expr {$vdd / 2}] cross=last td=${quiet}p" \
        "meas tran tqn when v(qn)=[expr {$vdd / 2}] cross=last td=${quiet}p" \
        "meas tran qstart find v(q) at=${quiet}p" \
        "meas tran qnstart find v(qn) at=${quiet}p" \
        "meas tran qend find v(q) at=${stop}p" \
        "meas tran qnend find v(qn) at=${stop}p"]
    if {$holdTime ne ""} {
        lappend names thold
        lappend commands "meas tran thold when v(d)=[expr {$vdd / 2}] cross=2"
    }
    incr count
    lappend commands "destroy all" "echo @@point $count"
    puts $channel [join $commands \n]
    flush $channel
    set results [parse $deck [collect $channel $deck $count] $names {tq tqn}]

    # CAPTURE AND D-Q
    set new [expr {$direction eq "rise"}]
    if {![settled [dict get $results qstart] [dict get $results qnstart] [expr {!$new}]]} {
        error "$deck: point $count does not start from the old value"
    }
    set captured [settled [dict get $results qend] [dict get $results qnend] $new]
    set tdata [dict get $results tdata]
    set result [dict create captured $captured dq "" \
        tdc [expr {([dict get $results tclk] - $tdata) * 1e12}] th ""]
    if {$captured} {
        if {![dict exists $results tq] || ![dict exists $results tqn]} {
            error "$deck: point $count captured without a Q or QN crossing"
        }
        set latest [expr {max([dict get $results tq], [dict get $results tqn])}]
        dict set result dq [expr {($latest - $tdata) * 1e12}]
    }
    if {$holdTime ne ""} {
        dict set result th [expr {([dict get $results thold] - [dict get $results tclk]) * 1e12}]
    }
    dict set points $key $result
    lappend table [format "%-4s %4d %4s %d %s" $direction $dataClock \
        [expr {$holdTime eq "" ? "-" : $holdTime}] $captured \
        [expr {$captured ? [format %.2f [dict get $result dq]] : "-"}]]
    return $result
}

# Q within 10 % of the rail of value, QN of the other rail
proc sweep::settled {q qn value} {
    variable vdd
    set margin [expr {0.1 * $vdd}]
    if {$value} {
        return [expr {$q >= $vdd - $margin && $qn <= $margin}]
    }
    return [expr {$q <= $margin && $qn >= $vdd - $margin}]
}

proc sweep::good {result least} {
    variable within
    expr {[dict get $result captured] && [dict get $result dq] <= $least + $within}
}

proc sweep::dq {result} {
    expr {[dict get $result captured] ? [dict get $result dq] : Inf}
}

# LEAST D-Q AND SETUP
proc sweep::setup {direction} {
    variable coarse
    variable setupStart
    variable passLimit
    variable within
    variable deck

    # COARSE PASS
    # Down from the start until the capture fails, then up again while the
    # top point is still the least.
    if {![dict get [point $direction $setupStart] captured]} {
        error "$deck: $direction data not captured at $setupStart ps"
    }
    set best $setupStart
    set time $setupStart
    for {set index 0} {1} {incr index} {
        if {$index == $passLimit} {
            error "$deck: $direction data still captured at $time ps after $passLimit coarse points"
        }
        set result [point $direction $time]
        if {![dict get $result captured]} break
        if {[dq $result] < [dq [point $direction $best]]} {
            set best $time
        }
        incr time -$coarse
    }
    set top $setupStart
    for {set index 0} {$best == $top} {incr index} {
        if {$index == $passLimit} {
            error "$deck: $direction D-Q still falls at $top ps after $passLimit coarse points"
        }
        incr top $coarse
        if {[dq [point $direction $top]] < [dq [point $direction $best]]} {
            set best $top
        }
    }

    # FINE PASS
    set least [dq [point $direction $best]]
    set leastTime $best
    for {set time [expr {$best - $coarse + 1}]} {$time < $best + $coarse} {incr time} {
        set value [dq [point $direction $time]]
        if {$value < $least} {
            set least $value
            set leastTime $time
        }
    }

    # SETUP EDGE
    set setup $leastTime
    for {set index 0} {1} {incr index} {
        if {$index == $passLimit} {
            error "$deck: $direction D-Q still within $within ps at [expr {$setup - 1}] ps"
        }
        if {![good [point $direction [expr {$setup - 1}]] $least]} break
        incr setup -1
    }
    return [dict create least $least leastTime $leastTime \
        measuredTime [dict get [point $direction $leastTime] tdc] \
        setup [dict get [point $direction $setup] tdc]]
}

# EARLY DATA
# The later of Q and QN after the clock edge, with data well ahead of it.
proc sweep::early_output {direction} {
    variable early
    variable deck
    set result [point $direction $early]
    if {![dict get $result captured]} {
        error "$deck: $direction data not captured at $early ps"
    }
    return [expr {[dict get $result dq] - [dict get $result tdc]}]
}

# HOLD
# The first data edge stays at the least D-Q. The return edge starts at the
# safe end of char's hold grid and walks in by 1 ps to the first point that
# fails; every point after it passes, so the hold is the point before it.
proc sweep::hold {direction least leastTime} {
    variable holdLimit
    variable deck
    variable fo4
    variable slew
    variable ramp
    set output [early_output $direction]
    set step [char::search::grid_step [expr {$fo4 * 1e-12}] [expr {$slew * 1e-12}]]
    set safe [char::search::safe_end $step [expr {$ramp * 1e-12}] [expr {$output * 1e-12}] \
        [expr {$fo4 * 1e-12}] [expr {$leastTime * 1e-12}]]
    set start [expr {int(ceil($safe * 1e12 - 1e-6))}]
    if {![good [point $direction $leastTime $start] $least]} {
        error "$deck: $direction hold fails at the safe end, $start ps"
    }
    set time $start
    for {set index 0} {1} {incr index} {
        if {$index == $holdLimit} {
            error "$deck: $direction hold still passes at $time ps after $holdLimit points"
        }
        if {![good [point $direction $leastTime [expr {$time - 1}]] $least]} break
        incr time -1
    }
    return [dict create hold [dict get [point $direction $leastTime $time] th] \
        failure [expr {$time - 1}] safe $start output $output points [expr {$start - $time + 2}]]
}

# RUN
proc sweep::main {} {
    variable folder
    variable netlist
    variable cell
    variable channel
    variable deck
    variable table
    variable count
    global env

    variable corner
    variable fo4
    variable loads
    variable other
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist"
    }
    set summary [char::summary::read [file join $sweep::root reports char summary.md]]
    set figures [char::summary::corner $summary $corner]
    set fo4 [expr {[dict get $figures delay] * 1e12}]
    set benchOutput [char::summary::output $summary $cell]
    foreach pin {Q QN} {
        dict set loads $pin [expr {$pin eq $benchOutput ? "[format %.2f [expr {[dict get $figures load] * 1e15}]]f" : $other}]
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set deck [file join $folder $cell.sp]
    set handle [open $deck w]
    puts -nonewline $handle [deck_text]
    close $handle

    # The environment names another kit, and .spiceinit finds the models through PDK.
    set env(PDK) ihp-sg13g2
    cd $folder
    if {[catch {open [list | ngspice -p [file tail $deck] 2>@1] r+} channel]} {
        error "$deck: $channel"
    }
    fconfigure $channel -buffering line

    set figures {}
    foreach direction $sweep::directions {
        set setup [setup $direction]
        set hold [hold $direction [dict get $setup least] [dict get $setup leastTime]]
        lappend figures \
            ${direction}_least_dq [dict get $setup least] \
            ${direction}_least_dq_tdc [dict get $setup measuredTime] \
            ${direction}_setup [dict get $setup setup] \
            ${direction}_hold [dict get $hold hold] \
            ${direction}_first_failure [dict get $hold failure] \
            ${direction}_safe_end [dict get $hold safe] \
            ${direction}_early_output [dict get $hold output] \
            ${direction}_hold_points [dict get $hold points]
    }

    # QUIT
    puts $channel quit
    flush $channel
    while {[gets $channel line] >= 0} {}
    set code 0
    if {[catch {close $channel} message options]} {
        set code [expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
            ? [lindex [dict get $options -errorcode] 2] : $message}]
    }
    if {$code ne "0"} {
        error "$deck: ngspice exit $code"
    }

    set handle [open [file join $folder points.txt] w]
    puts $handle "# direction t_dc t_h captured D-Q (ps)"
    foreach row $table {
        puts $handle $row
    }
    close $handle

    foreach {name value} $figures {
        puts [format "%s = %.1f" $name $value]
    }
    puts "points = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach {option value} $argv {
        switch -- $option {
            -step { set sweep::step $value }
            -options { set sweep::options $value }
            -directions { set sweep::directions $value }
            -netlist { set sweep::netlist [file normalize $value] }
            default {
                puts stderr "sweep: unknown option $option"
                exit 2
            }
        }
    }
    if {[catch {sweep::main} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
