source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl dasizer.tcl]
foreach part {ngspice benches search cells jobs pool} {
    source [file join $root char $part.tcl]
}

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

# SETUP SEARCH
test char-flop-setup {golden section finds the flop's least D-Q and bisection its setup} -body {
    set result [char::search::setup flop -100e-12 254e-12 64e-12 1]
    # D-Q = t + 200 + 200/(t - 39) is least at t = 39 + sqrt(200) = 53.14 ps
    # (267.28 ps); it is 1 ps above that at t = 49.92 ps.
    list [expr {abs([dict get $result least_time] * 1e12 - 53.14) < 0.5}] \
        [format %.2f [expr {[dict get $result least] * 1e12}]] \
        [expr {abs([dict get $result setup] * 1e12 - 49.92) < 0.5}]
} -result {1 267.28 1}

test char-latch-setup {a latch's setup is the end of its flat plateau} -body {
    set result [char::search::setup latch -100e-12 400e-12 64e-12 0]
    # 1 ps above the plateau of 120 ps is reached at 58 ps.
    list [format %.2f [expr {[dict get $result least] * 1e12}]] \
        [expr {abs([dict get $result setup] * 1e12 - 58) < 0.5}]
} -result {120.00 1}

test char-far-not-flat {a far end that is not flat stops the search and prints the bracket} -body {
    char::search::setup steep -100e-12 80e-12 64e-12 1
} -returnCodes error -match glob -result {setup: the far end is not flat (* ps one FO4 further out), bracket -100.00 ps to 80.00 ps}

test char-near-captures {a near end that still captures stops the search and prints the bracket} -body {
    char::search::setup flop 45e-12 254e-12 64e-12 1
} -returnCodes error -result {setup: the near end still captures, bracket 45.00 ps to 254.00 ps}

test char-far-fails {a far end that does not capture stops the search} -body {
    char::search::setup flop -100e-12 20e-12 10e-12 1
} -returnCodes error -result {setup: the far end fails to capture, bracket -100.00 ps to 20.00 ps}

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
    set char::search::golden_limit 23
    set status [catch {char::search::setup latch -80e-12 29920e-12 1e-12 0} message]
    set char::search::golden_limit 24
    list $status [string match {*more than 23 probes*} $message]
} -result {1 1}

# The setup bisection of the same search needs 15 probes: it passes with a
# limit of 15 and fails with 14.
test char-setup-bisection-met {setup bisection with exactly its limit passes} -body {
    set char::search::bisection_limit 15
    set status [catch {char::search::setup latch -80e-12 29920e-12 1e-12 0} message]
    set char::search::bisection_limit 16
    list $status [expr {abs([dict get $message setup] * 1e12 - 58) < 0.5}]
} -result {0 1}

test char-setup-bisection-exceeded {setup bisection one probe short of its need fails} -body {
    set char::search::bisection_limit 14
    set status [catch {char::search::setup latch -80e-12 29920e-12 1e-12 0} message]
    set char::search::bisection_limit 16
    list $status [string match {setup: bisection needs more than 14 probes, bracket *} $message]
} -result {1 1}

# Bisection halves 32768 x 0.5 ps = 16.38 ns to 0.5 ps in exactly 15 steps
# and 16 from twice that.
test char-hold-limit-met {hold bisection within 16 probes passes} -body {
    set result [char::search::hold hold_curve 0 32768e-12 300e-12]
    expr {abs([dict get $result hold] * 1e12 - 17.5) < 0.6}
} -result 1

test char-hold-limit-exceeded {hold bisection that needs a 17th probe fails} -body {
    char::search::hold hold_curve 0 65537e-12 300e-12
} -returnCodes error -match glob -result {hold: bisection needs more than 16 probes, bracket *}

test char-hold-far {a hold bracket whose far end disturbs the capture fails} -body {
    char::search::hold hold_curve 0 10e-12 300e-12
} -returnCodes error -result {hold: the far end disturbs the capture, bracket 0.00 ps to 10.00 ps}

test char-hold-near {a hold bracket whose near end leaves the capture alone fails} -body {
    char::search::hold hold_curve 30e-12 100e-12 300e-12
} -returnCodes error -result {hold: the near end does not disturb the capture, bracket 30.00 ps to 100.00 ps}

test char-hold-value {hold is the least time that keeps D-Q within 1 ps} -body {
    set result [char::search::hold hold_curve -50e-12 500e-12 300e-12]
    # 300 + (20 - t) * 0.4 = 301 at t = 17.5 ps.
    expr {abs([dict get $result hold] * 1e12 - 17.5) < 0.5}
} -result 1

# END OF A LATCH'S PLATEAU
# History entries are time, pass and D-Q; the least D-Q is 120 ps.
test char-plateau-end {the earliest probe within half a ps of the least is the plateau's end} -body {
    char::search::plateau_end {60e-12 1 120.3e-12 50e-12 1 120.8e-12 80e-12 1 120e-12 20e-12 0 {}} 120e-12
} -result 60e-12

test char-plateau-end-reversed {the same history in the other order} -body {
    char::search::plateau_end {20e-12 0 {} 80e-12 1 120e-12 50e-12 1 120.8e-12 60e-12 1 120.3e-12} 120e-12
} -result 60e-12

test char-plateau-end-none {a history with no probe within half a ps fails} -body {
    char::search::plateau_end {50e-12 1 120.8e-12 20e-12 0 {}} 120e-12
} -returnCodes error -result {no probe within 0.50 ps of the least D-Q}

# PROBE RESULTS
test char-capture-without-dq {a probe that captures without a D-Q is a bench fault} -body {
    char::search::call {apply {{time} {dict create pass 1 dq ""}}} 1e-12
} -returnCodes error -result {probe at 1.00 ps captured but gave no D-Q}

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

test char-slowest-garbled {a side state without a number fails} -body {
    char::slowest {{{A 0} 2.0e-10 n/a}}
} -returnCodes error -result {side state {A 0}: delay 'n/a' is not a number}

test char-slowest-empty {no side state fails} -body {
    char::slowest {}
} -returnCodes error -result {no side state to choose from}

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
    return [lsort [regexp -all -inline {related_pin : "[^"]+";\s+timing_sense : \w+;\s+timing_type : \w+;\s+when : "[^"]+"} $body]]
}

test char-mux-groups-corners {rmux4_1's timing groups agree at the three corners} -body {
    set groups [timing_groups [file join $root lib dasizer_typ_1p20V_25C.lib] rmux4_1]
    list [llength $groups] \
        [expr {[timing_groups [file join $root lib dasizer_slow_1p08V_125C.lib] rmux4_1] eq $groups}] \
        [expr {[timing_groups [file join $root lib dasizer_fast_1p32V_m40C.lib] rmux4_1] eq $groups}]
} -result {8 1 1}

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
        edge 1 data_slew 18.6e-12 clock_slew 18.6e-12]
    char::search_job $job
} -returnCodes error -match glob -result {*misnamed.sp: ngspice: Error: no such vector as v(x1/n).}

cleanupTests
