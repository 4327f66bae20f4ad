source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root block holdcheck.tcl]
source [file join $root tests stub_ngspice.tcl]

# PERIOD SEARCH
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
# 351.84 ps (48 steps), an added delay of -151.84 ps. The period is 1.5 ns.
proc grid_search {probe} {
    dict get [holdcheck::period_search $probe 500e-12 300e-12 300e-12 64e-12 18.6e-12 1.5e-9] slack
}

test holdcheck-search {the search ends within the tolerance of the 1 ps point} -body {
    # Clk-Q is 1 ps above 300 ps at 62 ps of added delay.
    set slack [grid_search capture]
    expr {abs($slack * 1e12 - 62) <= 0.5}
} -result 1

test holdcheck-search-hold {the period run's hold is the clock-to-data time at the slack} -body {
    set found [holdcheck::period_search capture 500e-12 300e-12 300e-12 64e-12 18.6e-12 1.5e-9]
    format %.2f [expr {([dict get $found hold] + [dict get $found slack]) * 1e12}]
} -result 200.00

test holdcheck-search-hump {the first failure is found under a hump} -body {
    set slack [grid_search humped]
    expr {abs($slack * 1e12 - 120) <= 0.5}
} -result 1

test holdcheck-search-offset {the slack does not depend on where the raced data arrives} -body {
    lmap arrival {500e-12 523.7e-12} {
        set found [holdcheck::period_search humped $arrival 300e-12 300e-12 64e-12 18.6e-12 1.5e-9]
        expr {abs([dict get $found slack] * 1e12 - 120) <= 0.5}
    }
} -result {1 1}

# The bisection and scan limits are char's, tested in tests/char.test.
# From the safe end to the near end at -750 ps lie 150 grid points, so a
# capture that always meets the criterion stops at the scan limit.
test holdcheck-grid-never-fails {a capture that always meets the criterion fails at the scan limit} -body {
    grid_search always_good
} -returnCodes error -result {hold: the scan needs more than 64 grid points, bracket -750.00 ps to 351.84 ps}

test holdcheck-grid-never-meets {a capture that never meets the criterion fails at the scan limit} -body {
    grid_search never_good
} -returnCodes error -result {hold: the scan needs more than 64 grid points, bracket -750.00 ps to 351.84 ps}

# LEAST-D-Q SEARCH
# A flip-flop's D-Q in data-to-clock times: failing below 40 ps, least
# (350 ps) at 60 ps, and growing with early data one for one from 100 ps.
proc flop_dq {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 40} {
        return [dict create pass 0 dq ""]
    }
    set dq [expr {$ps < 100 ? 350 + ($ps - 60) ** 2 / 80.0 : 370 + ($ps - 100)}]
    return [dict create pass 1 dq [expr {$dq * 1e-12}]]
}

# The same D-Q, whose early side grows by half a ps for each ps, so that
# the far end never sets the output by the clock alone.
proc sloped_dq {time} {
    set ps [expr {$time * 1e12}]
    if {$ps < 40} {
        return [dict create pass 0 dq ""]
    }
    set dq [expr {$ps < 100 ? 350 + ($ps - 60) ** 2 / 80.0 : 370 + 0.5 * ($ps - 100)}]
    return [dict create pass 1 dq [expr {$dq * 1e-12}]]
}

test holdcheck-least-search {the least D-Q and its time on the path} -body {
    set found [holdcheck::least_search flop_dq 64e-12 18.6e-12 18.6e-12]
    list [format %.1f [expr {[dict get $found least] * 1e12}]] [expr {abs([dict get $found least_time] * 1e12 - 60) < 1}]
} -result {350.0 1}

test holdcheck-least-not-flat {a far end whose D-Q never grows with the clock alone stops the search} -body {
    holdcheck::least_search sloped_dq 64e-12 18.6e-12 18.6e-12
} -returnCodes error -match glob -result {setup: the far end is not flat after 8 moves *}

# DECKS
set deckNetlist [file join $scratch holdcheck_cells.spice]
put $deckNetlist ".subckt cfg_dffms_1 D CLK Q QN VDD VSS\n.ends\n"
set deckHeader [file join $scratch holdcheck_header.spice]
put $deckHeader "* header\n"
set deckWire [dict create capacitance 1.0e-15 path 82.5]

proc deck_lines {driver loads} {
    global scratch deckNetlist deckHeader deckWire
    set path [holdcheck::write_deck [file join $scratch holdcheck_$driver.sp] $deckHeader $deckNetlist \
        $deckWire $loads $driver]
    return [lmap line [split [contents $path] \n] {
        if {![regexp {^[xCRV]} $line]} continue
        set line
    }]
}

test holdcheck-deck-chain {the chain deck has both flip-flops, the pi wire, the capture's Q load and QN open} -body {
    deck_lines launch [dict create far 2e-15 q 6e-15 qn ""]
} -result {{Vdd vdd 0 {vdd}} {Vss vss 0 0} {xlaunch d_launch clk_launch q_launch qn_launch vdd vss cfg_dffms_1} {xcapture d_capture clk_capture q_capture qn_capture vdd vss cfg_dffms_1} {Cnear q_launch 0 5e-16} {Rwire q_launch d_capture 82.5} {Cfar d_capture 0 2.5e-15} {Cload_q_capture q_capture 0 6e-15} {Vd_launch d_launch 0 pwl(0 0 1 0)} {Vclk_launch clk_launch 0 pwl(0 0 1 0)} {Vclk_capture clk_capture 0 pwl(0 0 1 0)}}

test holdcheck-deck-capture {the capture deck drives the wire's launch end and loads Q and QN} -body {
    deck_lines ramp [dict create far 2e-15 q 40.14e-15 qn 5e-15]
} -result {{Vdd vdd 0 {vdd}} {Vss vss 0 0} {xcapture d_capture clk_capture q_capture qn_capture vdd vss cfg_dffms_1} {Cnear q_launch 0 5e-16} {Rwire q_launch d_capture 82.5} {Cfar d_capture 0 2.5e-15} {Cload_q_capture q_capture 0 4.014e-14} {Cload_qn_capture qn_capture 0 5e-15} {Vq_launch q_launch 0 pwl(0 0 1 0)} {Vclk_capture clk_capture 0 pwl(0 0 1 0)}}

test holdcheck-deck-driver {an unknown driver fails} -body {
    deck_lines buffer [dict create far 0 q 0 qn ""]
} -returnCodes error -result {unknown driver buffer}

test holdcheck-deck-tolerances {both decks run at the tolerances of char's setup and hold probes} -body {
    deck_lines launch [dict create far 0 q 1e-15 qn ""]
    regexp -line {^\.options (.*)$} [contents [file join $scratch holdcheck_launch.sp]] -> options
    expr {$options eq $char::search_options}
} -result 1

# HOLD RUNS
# The raced transition sits at 4.5 ns. Two unequal moves of the capture,
# each way, move the kept transition with it and leave the raced one.
set setting [dict create vdd 1.2 rising 1 period 10e-9 data_slew 31.7e-12 \
    launch_clock [dict create time 172.5e-12 slew 30.7e-12] \
    capture_clock [dict create time 173.3e-12 slew 30.7e-12]]

proc hold_edges {time} {
    global setting
    set plan [holdcheck::hold_run $setting 53e-12 $time]
    lassign [dict get $plan waves q_launch] start moves
    set clock [lindex [dict get $plan waves clk_capture] 1]
    return [list [lindex $moves 0 0] [lindex $moves 1 0] [lindex $clock end-1 0] [dict get $plan capture]]
}

proc moved {from to} {
    lassign [hold_edges $from] keptFrom racedFrom clockFrom
    lassign [hold_edges $to] keptTo racedTo clockTo
    return [list [format %.3f [expr {($keptTo - $keptFrom) * 1e12}]] \
        [format %.3f [expr {($racedTo - $racedFrom) * 1e12}]] \
        [format %.3f [expr {($clockTo - $clockFrom) * 1e12}]]]
}

test holdcheck-hold-run-move-in {a capture edge 7.33 ps later moves the kept transition with it} -body {
    moved 150e-12 142.67e-12
} -result {7.330 0.000 7.330}

test holdcheck-hold-run-move-out {a capture edge 7.33 ps earlier moves the kept transition with it} -body {
    moved 142.67e-12 150e-12
} -result {-7.330 0.000 -7.330}

test holdcheck-hold-run-long-in {a capture edge 23.9 ps later moves the kept transition with it} -body {
    moved 150e-12 126.1e-12
} -result {23.900 0.000 23.900}

test holdcheck-hold-run-long-out {a capture edge 23.9 ps earlier moves the kept transition with it} -body {
    moved 126.1e-12 150e-12
} -result {-23.900 0.000 -23.900}

test holdcheck-hold-run-place {the kept transition lies first before the capture edge and the raced one time after} -body {
    lassign [hold_edges 150e-12] kept raced clock capture
    list [format %.3f [expr {($capture - $kept) * 1e12}]] [format %.3f [expr {($raced - $capture) * 1e12}]] \
        [expr {$clock == $capture}]
} -result {53.000 150.000 1}

test holdcheck-hold-run-reach {a clock-to-data time that brings the kept transition to the preparing edge fails} -body {
    holdcheck::hold_run $setting 53e-12 2.5e-9
} -returnCodes error -match glob -result {holdcheck: at 2500.00 ps clock-to-data the kept transition (1947.00 ps) comes within 1500.00 ps of the preparing edge}

test holdcheck-period-run-race {the period run launches the kept value a whole period before the raced one} -body {
    set plan [holdcheck::period_run $setting 1 0]
    set launches [lmap transition [lindex [dict get $plan waves clk_launch] 1] {
        if {[lindex $transition 2] < 0} continue
        lindex $transition 0
    }]
    list [format %.1f [expr {([lindex $launches 2] - [lindex $launches 1]) * 1e12}]] \
        [format %.1f [expr {([dict get $plan capture] - [dict get $plan base]) * 1e12}]]
} -result {10000.0 173.3}

test holdcheck-clock-pulse {a clock pulse shorter than its ramp fails} -body {
    holdcheck::clock_wave {1e-9 1.05e-9} 30e-12
} -returnCodes error -result {holdcheck: a clock pulse of 25.00 ps at 1000.00 ps is shorter than its 50.00 ps ramp}

# LEVELS
# Q must end within 10% of the kept value's rail and QN of the other.
proc levels {q qn} {
    return [dict create q_before 1.2 q_end $q qn_end $qn kept_at 1e-9 q_at 1.4e-9 qn_at 1.38e-9]
}

test holdcheck-level-inside {Q at 9.9% of the rail passes} -body {
    dict get [holdcheck::judge [levels 0.1188 1.2] 0 1.1e-9 1.2 test] pass
} -result 1

test holdcheck-level-past {Q at 10.1% of the rail fails} -body {
    dict get [holdcheck::judge [levels 0.1212 1.2] 0 1.1e-9 1.2 test] pass
} -result 0

test holdcheck-level-complement {QN at 89.9% of the rail fails} -body {
    dict get [holdcheck::judge [levels 0.0 1.0788] 0 1.1e-9 1.2 test] pass
} -result 0

test holdcheck-level-before {a capture that did not hold the opposite value before the race fails} -body {
    holdcheck::judge [dict replace [levels 0.0 1.2] q_before 0.6] 0 1.1e-9 1.2 test
} -returnCodes error -result {test: the capture does not hold the opposite value before its edge}

test holdcheck-level-delays {Clk-Q and D-Q run to the later of Q and QN} -body {
    set judged [holdcheck::judge [levels 0.0 1.2] 0 1.1e-9 1.2 test]
    list [format %.1f [expr {[dict get $judged clkq] * 1e12}]] [format %.1f [expr {[dict get $judged dq] * 1e12}]]
} -result {300.0 400.0}

test holdcheck-level-no-crossing {a capture that keeps its value without a crossing fails} -body {
    holdcheck::judge [dict replace [levels 0.0 1.2] q_at ""] 0 1.1e-9 1.2 test
} -returnCodes error -result {test: the capture kept its value without a Q and QN crossing}

# STUB SESSION
# The launch clock rises at 100 ps of OpenSTA's time and the capture clock
# at 200 ps, both with 30 ps slews (50 ps ramps). The chain's raced launch
# edge sits at 12.0 ns, so OpenSTA's 0 is at 11.9 ns and the raced capture
# edge at 12.1 ns plus the added delay. The capture keeps 0 against a
# rising race.
set stubSetting [dict create vdd 1.2 rising 1 period 10e-9 data_slew 30e-12 \
    launch_clock [dict create time 100e-12 slew 30e-12] \
    capture_clock [dict create time 200e-12 slew 30e-12]]
set stubMeasures [dict create q_before 1.2 q_end 0.0 qn_end 1.2 kept_at 2.02e-9 \
    q_at 12.35e-9 qn_at 12.33e-9 race_at 12.18e-9 race_slew 31e-12]

# The points of a source's PWL as ps and volts.
proc stub_points {pin} {
    set command [lindex [stub_ngspice::sent_with "alter @v$pin"] 0]
    if {![regexp {\[ (.*) \]$} $command -> points]} {
        error "no PWL sent for $pin"
    }
    return [lmap {time level} $points {list [format %.2f [expr {$time * 1e12}]] [format %.3f $level]}]
}

# Each measure sent, with its times in ps.
proc stub_windows {} {
    lmap line [stub_ngspice::sent_with "meas tran"] {
        foreach {match name value} [regexp -all -inline {(td|at)=(\S+)} $line] {
            set line [string map [list $match "$name=[format %.2f [expr {$value * 1e12}]]ps"] $line]
        }
        string range $line 10 end
    }
}

proc stub_run {plan} {
    global stubSetting stubMeasures
    set session [stub_ngspice::session $stubMeasures]
    set result [holdcheck::run session $stubSetting $plan]
    char::close_session session
    return $result
}

# The capture clock rises at the preparing edge (2.0 ns less 0.5 ns) and at
# 12.12 ns, falls halfway between them and 0.5 ns after the last, and each
# ramp takes 50 ps about its time.
test holdcheck-stub-clock-chain {the chain's capture clock at 20 ps of added delay} -body {
    stub_run [holdcheck::period_run $stubSetting 1 20e-12]
    stub_points clk_capture
} -result {{0.00 0.000} {1475.00 0.000} {1525.00 1.200} {6785.00 1.200} {6835.00 0.000} {12095.00 0.000} {12145.00 1.200} {12595.00 1.200} {12645.00 0.000}}

# The least run at 100 ps puts the kept transition at 2.0 ns and the capture
# edge at 2.1 ns, after the preparing edge at 0.5 ns.
test holdcheck-stub-clock-capture {the capture deck's clock at 100 ps data-to-clock} -body {
    stub_run [holdcheck::least_run $stubSetting 100e-12]
    stub_points clk_capture
} -result {{0.00 0.000} {475.00 0.000} {525.00 1.200} {1275.00 1.200} {1325.00 0.000} {2075.00 0.000} {2125.00 1.200} {2575.00 1.200} {2625.00 0.000}}

# The kept transition's measure opens as the kept launch edge's ramp starts
# (2.0 ns less 50 ps), the raced one's as the raced launch edge's ramp
# starts (12.0 ns less 50 ps), and Q's half a clock ramp before the capture
# edge. The end levels are read one 2 ps step before the stop, 1 ns after
# the capture edge.
test holdcheck-stub-windows {the chain's measures and their windows} -body {
    stub_run [holdcheck::period_run $stubSetting 1 20e-12]
    stub_windows
} -result {{kept_at when v(d_capture)=0.6 fall=1 td=1950.00ps} {q_at when v(q_capture)=0.6 fall=1 td=12095.00ps} {qn_at when v(qn_capture)=0.6 rise=1 td=12095.00ps} {q_before find v(q_capture) at=12095.00ps} {q_end find v(q_capture) at=13118.00ps} {qn_end find v(qn_capture) at=13118.00ps} {race_at when v(d_capture)=0.6 rise=1 td=11950.00ps} {race_slew trig v(d_capture) val=0.24 rise=1 td=11950.00ps targ v(d_capture) val=0.96 rise=1 td=11950.00ps}}

# The race-free Clk-Q is 12.35 ns less the capture edge at 12.1 ns, and the
# arrival 12.18 ns less OpenSTA's 0 at 11.9 ns.
test holdcheck-stub-arrival {the arrival counts from OpenSTA's 0 and the baseline from the capture edge} -body {
    global stubSetting stubMeasures
    set session [stub_ngspice::session $stubMeasures]
    set chain [holdcheck::arrival session $stubSetting]
    char::close_session session
    lmap key {baseline arrival race_slew} {format %.2f [expr {[dict get $chain $key] * 1e12}]}
} -result {250.00 280.00 31.00}

# A least probe's measure is D-Q: 2.35 ns less the kept crossing at 2.02 ns.
# A period probe's is Clk-Q: 12.35 ns less the capture edge at 12.1 ns.
test holdcheck-stub-probes {a least probe gives D-Q and a period probe Clk-Q} -body {
    global stubSetting stubMeasures
    set holdcheck::capture_session [stub_ngspice::session [dict replace $stubMeasures q_at 2.35e-9 qn_at 2.33e-9]]
    set least [holdcheck::probe least $stubSetting {} 100e-12]
    char::close_session holdcheck::capture_session
    set holdcheck::chain_session [stub_ngspice::session $stubMeasures]
    set period [holdcheck::probe period $stubSetting {1} 0]
    char::close_session holdcheck::chain_session
    list [dict get $least pass] [format %.2f [expr {[dict get $least dq] * 1e12}]] \
        [dict get $period pass] [format %.2f [expr {[dict get $period dq] * 1e12}]]
} -result {1 330.00 1 250.00}

test holdcheck-stub-failed-measure {a measure that the stub leaves empty fails the run} -body {
    global stubSetting stubMeasures
    set session [stub_ngspice::session [dict remove $stubMeasures kept_at]]
    set status [catch {holdcheck::run session $stubSetting [holdcheck::least_run $stubSetting 100e-12]} message]
    list $status $message [lsearch -exact [chan names] [dict get $session channel]]
} -result {1 {stub.sp: measure kept_at has no value} -1}

# INPUTS OF THE CHECK
test holdcheck-no-routed-block {an empty results folder stops the check with the database's path} -body {
    set saved $holdcheck::results
    set holdcheck::results [file join $scratch holdcheck_empty_results]
    file mkdir $holdcheck::results
    set status [catch {holdcheck::run_sta $scratch typ_1p20V_25C} message]
    set holdcheck::results $saved
    list $status $message
} -result [list 1 "no routed block file [file join $scratch holdcheck_empty_results 6_final.odb] (make block)"]

test holdcheck-no-kit-liberty {a kit without its Liberty is named in the error} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch holdcheck_empty_pdk]
    file mkdir $env(PDK_ROOT)
    set status [catch {holdcheck::liberty typ_1p20V_25C} message]
    set env(PDK_ROOT) $saved
    list $status $message
} -result [list 1 "no Liberty file [file join $scratch holdcheck_empty_pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]"]

test holdcheck-empty-corner {an empty SIGNOFF_CORNER stops the check with its name} -body {
    set names {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
    set saved [lmap name $names {expr {[info exists env($name)] ? [list $name $env($name)] : [list $name]}}]
    foreach name $names {
        set env($name) [file join $scratch $name]
    }
    set env(SIGNOFF_CORNER) ""
    set status [catch {holdcheck::main} message]
    foreach entry $saved {
        lassign $entry name value
        if {[llength $entry] == 2} {
            set env($name) $value
        } else {
            unset env($name)
        }
    }
    list $status $message
} -result {1 {SIGNOFF_CORNER is not set}}

# DATA WAVE
# A kept value of 1 is the capture of falling D's race: the data starts
# low, rises to the kept value and falls again, between the rails.
test holdcheck-data-wave-kept-one {data for a kept 1 starts low, rises and falls} -body {
    set wave [holdcheck::data_wave 1 {1e-9 2e-9} 30e-12]
    set levels [lmap {time level} [char::waveform {*}$wave 1.2] {format %.3f $level}]
    list $wave [lsort -unique -real $levels]
} -result {{0 {{1e-9 30e-12 1} {2e-9 30e-12 -1}}} {0.000 1.200}}

test holdcheck-data-wave-kept-zero {data for a kept 0 starts high, falls and rises} -body {
    holdcheck::data_wave 0 {1e-9 2e-9} 30e-12
} -result {1 {{1e-9 30e-12 -1} {2e-9 30e-12 1}}}

# LOG LINE
# The other pins' capacitance comes in pF from OpenSTA and is logged in fF.
test holdcheck-path-line {the log line gives the wire's and the other pins' capacitance in fF} -body {
    set worst [dict create period 10.000000 \
        path {start stage[3].flop end stage[4].flop} \
        found {net chain[4] far 0.0025} wire {capacitance 6.63e-16 path 82.5}]
    holdcheck::path_line typ_1p20V_25C $worst
} -result {holdcheck: typ_1p20V_25C: worst path stage[3].flop to stage[4].flop, net chain[4], 0.66 fF of wire, 82.5 ohm to the capture, 2.50 fF of other pins, clock period 10.000000 ns}

# HOLD SEARCH'S NEAR END
# With 18.6 ps slews and an FO4 of 64 ps the setup bracket reaches 254 ps;
# the kept transition 50 ps before the edge is the nearer, so the scan may
# go to 50 ps before the clock and no further. A probe that keeps the value
# everywhere fails there.
test holdcheck-hold-near-end {a hold scan that never fails stops at the lesser of the reach and the kept time} -body {
    holdcheck::hold_search {apply {{time} {dict create pass 1 dq 300e-12}}} 300e-12 50e-12 200e-12 \
        64e-12 18.6e-12 18.6e-12
} -returnCodes error -match glob -result {hold: every grid point from * ps to the near end at -50.00 ps keeps the capture}

test holdcheck-hold-near-end-reach {with the kept transition 300 ps before the edge the reach is the nearer} -body {
    holdcheck::hold_search {apply {{time} {dict create pass 1 dq 300e-12}}} 300e-12 300e-12 0 \
        64e-12 18.6e-12 18.6e-12
} -returnCodes error -match glob -result {hold: every grid point from * ps to the near end at -254.00 ps keeps the capture}

# SIGNS
test holdcheck-sign-all-positive {three positive slacks agree} -body {
    holdcheck::sign_agree 90e-12 110e-12 120e-12
} -result 1

test holdcheck-sign-sta-negative {a negative OpenSTA slack with positive simulated ones disagrees} -body {
    holdcheck::sign_agree -5e-12 20e-12 30e-12
} -result 0

test holdcheck-sign-sim-negative {a negative simulated slack with a positive period slack disagrees} -body {
    holdcheck::sign_agree 20e-12 -5e-12 30e-12
} -result 0

test holdcheck-sign-period-negative {a negative period slack with a positive simulated slack disagrees} -body {
    holdcheck::sign_agree 20e-12 30e-12 -5e-12
} -result 0

test holdcheck-sign-all-negative {three negative slacks agree} -body {
    holdcheck::sign_agree -20e-12 -5e-12 -1e-12
} -result 1

test holdcheck-sign-zero {a zero slack counts as met} -body {
    holdcheck::sign_agree 0.0 5e-12 0.0
} -result 1

cleanupTests
