source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl dasizer.tcl]
foreach part {ngspice benches search cells jobs} {
    source [file join $root char $part.tcl]
}
source [file join $root tests stub_ngspice.tcl]

set work [file join $scratch points]
file mkdir $work
set typical {name typ_1p20V_25C process tt vdd 1.2 temp 25 section mos_tt}

# STUB RECORDS
# The points of the PWL sent for a pin, in ps and V.
proc sent_points {pin} {
    set command [lindex [stub_ngspice::sent_with "alter @v$pin"] end]
    if {![regexp {\[ (.*) \]$} $command -> points]} {
        error "no PWL sent for $pin"
    }
    return [lmap {time level} $points {list [format %.2f [expr {$time * 1e12}]] [format %.3f $level]}]
}

# The meas line sent for a key.
proc sent_measure {key} {
    set lines [stub_ngspice::sent_with "meas tran $key "]
    if {[llength $lines] != 1} {
        error "[llength $lines] meas lines for $key"
    }
    return [lindex $lines 0]
}

# The time of an "at=" in a meas line, in ps.
proc sent_at {key} {
    if {![regexp {at=(\S+)} [sent_measure $key] -> time]} {
        error "no at= in the measure $key"
    }
    return [format %.2f [expr {$time * 1e12}]]
}

# SEARCH PROBE
# A flip-flop with 30 ps data (a 50 ps ramp) and 60 ps clock (100 ps)
# transitions, the bench load of 40 fF on Q and 5 fF on QN, at an FO4 of
# 64 ps. The probe's window opens at char::lead, 50 ps.
set probeJob [dict create corner $typical fo4 {delay 64e-12} clock CLK data D edge 1 kind ff \
    data_slew 30e-12 clock_slew 60e-12 loads {Q 40e-15 QN 5e-15} \
    functions {Q IQ QN IQN} probe {Q Q QN QN} outputs {Q QN}]
set probeMeasures {dq_q 4.4e-10 dq_qn 4.1e-10 start_q 0 start_qn 1.2 level_q 1.2 level_qn 0}

proc stub_probe {before after {job ""} {measures ""}} {
    global probeJob probeMeasures
    if {$job eq ""} {
        set job $probeJob
    }
    if {$measures eq ""} {
        set measures $probeMeasures
    }
    set session [stub_ngspice::session $measures]
    set result [char::search_probe session $job $before $after]
    char::close_session session
    return $result
}

test points-probe-inverted-edge {QN's D-Q is taken on its own falling edge for a rising captured value} -body {
    stub_probe 100e-12 ""
    list [regexp {targ v\(q\) val=0\.6 rise=1} [sent_measure dq_q]] \
        [regexp {targ v\(qn\) val=0\.6 fall=1} [sent_measure dq_qn]] \
        [regexp {trig v\(d\) val=0\.6 rise=1} [sent_measure dq_qn]]
} -result {1 1 1}

test points-probe-inverted-edge-falling {and on its rising edge for a falling captured value} -body {
    stub_probe 100e-12 "" [dict replace $probeJob edge 0] \
        [dict replace $probeMeasures start_q 1.2 start_qn 0 level_q 0 level_qn 1.2]
    list [regexp {targ v\(q\) val=0\.6 fall=1} [sent_measure dq_q]] \
        [regexp {targ v\(qn\) val=0\.6 rise=1} [sent_measure dq_qn]]
} -result {1 1}

# At 0 ps data-to-clock the clock's 100 ps ramp is the earlier one and
# starts at 50 ps; the data's 50 ps ramp is centred on the clock's
# crossing at 100 ps. With data 100 ps early the data's ramp starts at
# 50 ps, and the clock crosses at 175 ps.
test points-probe-earlier-ramp-clock {the earlier ramp, the clock's, starts where the window opens} -body {
    stub_probe 0 ""
    list [sent_points clk] [sent_points d]
} -result {{{0.00 0.000} {50.00 0.000} {150.00 1.200}} {{0.00 0.000} {75.00 0.000} {125.00 1.200}}}

test points-probe-earlier-ramp-data {the earlier ramp, the data's, starts where the window opens} -body {
    stub_probe 100e-12 ""
    list [sent_points clk] [sent_points d]
} -result {{{0.00 0.000} {125.00 0.000} {225.00 1.200}} {{0.00 0.000} {50.00 0.000} {100.00 1.200}}}

# A hold probe whose data returns 1 ns after the clock's crossing at
# 100 ps: the return's ramp ends at 1125 ps, and the probe's tail of
# 0.1 ns, 7 FO4 and 3 ns/pF of the 40 fF load (668 ps) ends it at 1793 ps,
# where the final levels are read. The transient runs 50 ps further.
test points-probe-return-settles {a hold probe runs until its data's return has settled} -body {
    stub_probe 0 1e-9
    list [sent_at level_q] [sent_at level_qn] \
        [format %.2f [expr {[lindex [lindex [stub_ngspice::sent_with "tran "] 0] 2] * 1e12}]]
} -result {1793.00 1793.00 1843.00}

# FO4
# The middle inverter's rise and fall delays and slews from the stub,
# unequal on purpose: the FO4 delay and slope are their means.
proc stub_fo4 {measures} {
    global work typical root
    set netlist [file join $work inverter.spice]
    put $netlist ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
    set job [dict create corner $typical folder [file join $work fo4] netlist $netlist]
    rename char::open_session real_open_session
    proc char::open_session {deck} [list return [stub_ngspice::session $measures]]
    set status [catch {char::fo4_job $job} result]
    rename char::open_session {}
    rename real_open_session char::open_session
    if {$status} {
        error $result
    }
    return $result
}

test points-fo4-means {the FO4 delay and slope are the means of rise and fall} -body {
    set result [stub_fo4 {rise 60e-12 fall 70e-12 rise_slew 50e-12 fall_slew 84e-12}]
    list [format %.2f [expr {[dict get $result delay] * 1e12}]] [format %.2f [expr {[dict get $result slew] * 1e12}]]
} -result {65.00 67.00}

test points-fo4-means-reversed {the same with the larger values on the other edge} -body {
    set result [stub_fo4 {rise 70e-12 fall 60e-12 rise_slew 84e-12 fall_slew 50e-12}]
    list [format %.2f [expr {[dict get $result delay] * 1e12}]] [format %.2f [expr {[dict get $result slew] * 1e12}]]
} -result {65.00 67.00}

# COMBINATIONAL POINT
# A 60 ps input slew (100 ps ramp) and 10 fF at an FO4 of 64 ps settle in
# 0.3 ns, 6 FO4 and 12 ns/pF of the load scaled by FO4/64 ps, 804 ps. The
# input rises at 0.3 ns and falls at 1.204 ns, and the run stops at
# 2.108 ns. The first edge's energy is 60 fJ from the supply's 50 fC, less
# the mean of 1 and 3 uA drawn over 904 ps at 1.2 V (2.1696 fJ), less the
# load's 14.4 fJ: 43.4304 fJ. The second's is 24 fJ less the mean of 3 and
# 2 uA over 904 ps (2.712 fJ): 21.288 fJ.
set combJob [dict create corner $typical fo4 {delay 64e-12} outputs {X}]
set combMeasures {delay1 50e-12 slew1 40e-12 delay2 55e-12 slew2 45e-12 charge1 -50e-15 charge2 -20e-15
    idle0 -1e-6 idle1 -3e-6 idle2 -2e-6 level1 1.2 level2 0}

proc stub_comb {measures} {
    global combJob
    set session [stub_ngspice::session $measures]
    set status [catch {char::comb_point session $combJob A X positive_unate {} 60e-12 10e-15} result]
    catch {char::close_session session}
    if {$status} {
        error $result
    }
    return $result
}

test points-comb-energy {a combinational point's energies take the mean of their quiescent currents} -body {
    set result [stub_comb $combMeasures]
    list [format %.4f [expr {[dict get $result rise_energy] * 1e15}]] [format %.4f [expr {[dict get $result fall_energy] * 1e15}]]
} -result {43.4304 21.2880}

test points-comb-settles {a combinational point whose output settles at both edges is returned} -body {
    format %.2f [expr {[dict get [stub_comb $combMeasures] rise] * 1e12}]
} -result 50.00

test points-comb-unsettled {one whose output stays between the rails fails} -body {
    stub_comb [dict replace $combMeasures level2 0.5]
} -returnCodes error -result {stub.sp: X does not settle at slew 6e-11 load 1e-14}

# CLOCKED POINT
# The same slew and load on Q and QN. The first capture's clock edge rises
# from 1.404 ns (0.6 ns and the 804 ps of settling) to 1.504 ns, and
# returns from 2.308 to 2.408 ns. Its energy is 120 fJ from the supply's
# 100 fC, plus the mean of 1 and 3 uA (as the stub gives them) over the
# 904 ps from capture to return at 1.2 V (2.1696 fJ), less the 14.4 fJ of
# Q's load, which rises: 107.7696 fJ.
set clockedJob [dict create corner $typical fo4 {delay 64e-12} clock CLK data D kind ff \
    functions {Q IQ QN IQN} outputs {Q QN}]
set clockedMeasures {charge1 -100e-15 charge0 -80e-15 idle1a 1e-6 idle1b 3e-6 idle0a 1e-6 idle0b 1e-6
    q_capture1 3e-10 q_slew1 6e-11 q_capture0 3.1e-10 q_slew0 5e-11 q_level 0 q_level1 1.2 q_level0 0
    qn_capture1 2.8e-10 qn_slew1 5e-11 qn_capture0 2.9e-10 qn_slew0 5e-11 qn_level 1.2 qn_level1 0 qn_level0 1.2}

proc stub_clocked {} {
    global clockedJob clockedMeasures
    set session [stub_ngspice::session $clockedMeasures]
    set result [char::clocked_point session $clockedJob 60e-12 10e-15]
    char::close_session session
    return $result
}

test points-clocked-pulse {the first capture's clock pulse rises and falls at its hand times} -body {
    stub_clocked
    lrange [sent_points clk] 5 8
} -result {{1404.00 0.000} {1504.00 1.200} {2308.00 1.200} {2408.00 0.000}}

test points-clocked-energy {the first capture's energy takes the mean of its quiescent currents} -body {
    set result [stub_clocked]
    list [format %.4f [expr {[dict get $result Q rise_energy] * 1e15}]] \
        [format %.4f [expr {[dict get $result QN fall_energy] * 1e15}]]
} -result {107.7696 107.7696}

cleanupTests
