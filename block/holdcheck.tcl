# Run by signoff's [[bench]] holdcheck, once for each corner, from the
# project's root with SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_VDD set. Prints "name = value" lines and exits
# non-zero on any failure.

namespace eval holdcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable results build/block/results/ihp-sg13g2/cfg_switchbox/base
    variable flop cfg_dffms_1
    variable lead 0.5e-9         ;# first launch edge
    variable spacing 1.5e-9      ;# from the first launch edge to the second
    variable raced 4.5e-9        ;# raced transition of a run at the Liberty's condition
    variable prepare 0.5e-9      ;# the capture's preparing edge comes this long before the kept launch
    variable early 0.5e-9        ;# launch data moves this long after a launch edge
    variable pulse 0.5e-9        ;# high time of a last clock pulse
    variable tail 1e-9           ;# simulated time after the last capture edge
    variable other_load 5e-15    ;# on the output without the bench load, as char/ has it
    variable runs {}
    variable chain_session {}
    variable capture_session {}
}

source [file join $holdcheck::root char ngspice.tcl]
source [file join $holdcheck::root char benches.tcl]
source [file join $holdcheck::root char search.tcl]
source [file join $holdcheck::root char summary.tcl]
source [file join $holdcheck::root block sta_report.tcl]
source [file join $holdcheck::root block spef.tcl]

# LIBERTY
# The corner's Liberty: the kit's standard cells and the project's cells.
proc holdcheck::liberty {corner} {
    variable root
    global env
    set files [list \
        [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib] \
        [file join $root lib dasizer_$corner.lib]]
    foreach path $files {
        if {![file exists $path]} {
            error "no Liberty file $path"
        }
    }
    return $files
}

proc holdcheck::run_sta {folder corner} {
    variable root
    variable results
    set odb [file join $root $results 6_final.odb]
    set sdc [file join $root $results 6_final.sdc]
    set spef [file join $root $results 6_final.spef]
    foreach path [list $odb $sdc $spef] {
        if {![file exists $path]} {
            error "no routed block file $path (make block)"
        }
    }
    set script [sta_report::script [file join $folder sta.tcl] [holdcheck::liberty $corner] $odb $sdc $spef]
    set report [file join $folder sta.rpt]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $script > $report 2>@1} message]} {
        error "OpenSTA failed on $script (report $report): $message"
    }
    return $report
}

# DECKS
# The chain deck holds the launch and capture flip-flops with the wire
# between them, and the capture's QN is open as in the block. The capture
# deck drives the wire's launch end with a ramp of OpenSTA's D slew in place
# of the launch, because a launch flip-flop cannot send the kept value and
# its opposite as little as hold plus setup apart, and loads the capture's
# outputs as char/ does when it characterises the hold. loads gives far
# (the net's other pins), q and qn, empty for an open pin. Every source is
# set before each run.
proc holdcheck::write_deck {path header netlist wire loads driver} {
    variable flop
    foreach file [list $header $netlist] {
        if {![file exists $file]} {
            error "no file $file"
        }
    }
    set ports [char::ports $netlist $flop]
    set map [dict create VDD vdd VSS vss]
    set lines [list "* holdcheck: chain hold path, $driver driven" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        ".options $char::search_options" \
        "Vdd vdd 0 {vdd}" \
        "Vss vss 0 0"]
    set instances {xcapture {D d_capture CLK clk_capture Q q_capture QN qn_capture}}
    switch -- $driver {
        launch {
            set instances [concat {xlaunch {D d_launch CLK clk_launch Q q_launch QN qn_launch}} $instances]
            set sources {d_launch clk_launch clk_capture}
        }
        ramp {
            set sources {q_launch clk_capture}
        }
        default {
            error "unknown driver $driver"
        }
    }
    foreach {name pins} $instances {
        set nodes {}
        foreach port $ports {
            if {[dict exists $pins $port]} {
                lappend nodes [dict get $pins $port]
            } elseif {[dict exists $map $port]} {
                lappend nodes [dict get $map $port]
            } else {
                error "$netlist: unknown port $port of $flop"
            }
        }
        lappend lines "$name $nodes $flop"
    }

    # WIRE
    # A pi model of the net's capacitance and the resistance from the
    # launch Q to the capture D; the other load pins sit at the far end.
    set half [expr {[dict get $wire capacitance] / 2}]
    lappend lines \
        "Cnear q_launch 0 [char::spice_number $half]" \
        "Rwire q_launch d_capture [char::spice_number [expr {max([dict get $wire path], 1e-3)}]]" \
        "Cfar d_capture 0 [char::spice_number [expr {$half + [dict get $loads far]}]]"
    foreach pin {q qn} {
        if {[dict get $loads $pin] ne ""} {
            lappend lines "Cload_${pin}_capture ${pin}_capture 0 [char::spice_number [dict get $loads $pin]]"
        }
    }
    foreach pin $sources {
        lappend lines {*}[char::pwl_source $pin]
    }
    lappend lines .end
    return [char::write_lines $path $lines]
}

# CLOCKS
# A clock rises at each of its times and falls halfway to the next rise,
# or a pulse after the last. A pulse shorter than its own ramp would never
# reach the rails.
proc holdcheck::clock_wave {rises slew} {
    variable pulse
    set ramp [char::ramp $slew]
    set transitions {}
    foreach rise $rises next [lrange $rises 1 end] {
        set fall [expr {$next eq "" ? $rise + $pulse : ($rise + $next) / 2}]
        if {$fall - $rise < $ramp} {
            error "holdcheck: a clock pulse of [char::search::ps [expr {$fall - $rise}]] ps at\
                [char::search::ps $rise] ps is shorter than its [char::search::ps $ramp] ps ramp"
        }
        lappend transitions [list $rise $slew 1] [list $fall $slew -1]
    }
    return [list 0 $transitions]
}

# Data that starts at the opposite of the kept value and moves at each of
# its times, first to the kept value.
proc holdcheck::data_wave {kept moves slew} {
    set transitions {}
    set sign [expr {$kept ? 1 : -1}]
    foreach move $moves {
        lappend transitions [list $move $slew $sign]
        set sign [expr {-$sign}]
    }
    return [list [expr {1 - $kept}] $transitions]
}

# RUNS
# A run is a dict of the input waves, the kept value (0 or 1), the capture
# edge, the times after which the kept and the raced transitions reach the
# capture D (raced empty where none follows), base (the time that OpenSTA
# counts as 0) and stop. The capture first takes the opposite of the kept
# value at a preparing edge.
proc holdcheck::kept_value {setting} {
    return [expr {[dict get $setting rising] ? 0 : 1}]
}

proc holdcheck::plan {waves capture keptFrom raceFrom base} {
    variable tail
    return [dict create waves $waves capture $capture kept_from $keptFrom race_from $raceFrom base $base \
        stop [expr {$capture + $tail}]]
}

# The chain at the block's own clock: the kept value is launched a whole
# period before the raced one, with early data, and the raced capture edge
# comes delay after OpenSTA's capture clock arrival. Without the race the
# launch sends the kept value again.
proc holdcheck::period_run {setting race delay} {
    variable lead
    variable spacing
    variable prepare
    variable early
    set first [expr {$lead + $spacing}]
    set raced [expr {$first + [dict get $setting period]}]
    set base [expr {$raced - [dict get $setting launch_clock time]}]
    set capture [expr {$base + [dict get $setting capture_clock time] + $delay}]
    set moves [list [expr {$lead + $early}]]
    if {$race} {
        lappend moves [expr {$first + $early}]
    }
    set launchSlew [dict get $setting launch_clock slew]
    set launchRamp [char::ramp $launchSlew]
    set waves [dict create \
        d_launch [holdcheck::data_wave [holdcheck::kept_value $setting] $moves $char::sharp] \
        clk_launch [holdcheck::clock_wave [list $lead $first $raced] $launchSlew] \
        clk_capture [holdcheck::clock_wave [list [expr {$first - $prepare}] $capture] \
            [dict get $setting capture_clock slew]]]
    return [holdcheck::plan $waves $capture [expr {$first - $launchRamp}] \
        [expr {$race ? $raced - $launchRamp : ""}] $base]
}

# The least-D-Q run in the capture deck: the kept value crosses at the
# launch end time before the capture edge, and no opposite transition
# follows.
proc holdcheck::least_run {setting time} {
    variable lead
    variable spacing
    set kept [expr {$lead + $spacing}]
    set capture [expr {$kept + $time}]
    return [holdcheck::capture_plan $setting [list $kept] $capture]
}

# The run at the Liberty's condition in the capture deck. The raced
# transition stays put. The capture edge comes time before it, and the kept
# transition first before the capture edge, so the two move together.
proc holdcheck::hold_run {setting first time} {
    variable lead
    variable spacing
    variable raced
    set capture [expr {$raced - $time}]
    set kept [expr {$capture - $first}]
    if {$kept < $lead + $spacing} {
        error "holdcheck: at [char::search::ps $time] ps clock-to-data the kept transition\
            ([char::search::ps $kept] ps) comes within [char::search::ps $spacing] ps of the preparing edge"
    }
    return [holdcheck::capture_plan $setting [list $kept $raced] $capture]
}

proc holdcheck::capture_plan {setting moves capture} {
    variable lead
    set slew [dict get $setting data_slew]
    set ramp [char::ramp $slew]
    set waves [dict create \
        q_launch [holdcheck::data_wave [holdcheck::kept_value $setting] $moves $slew] \
        clk_capture [holdcheck::clock_wave [list $lead $capture] [dict get $setting capture_clock slew]]]
    set keptFrom [expr {[lindex $moves 0] - $ramp}]
    set raceFrom [expr {[llength $moves] > 1 ? [lindex $moves 1] - $ramp : ""}]
    return [holdcheck::plan $waves $capture $keptFrom $raceFrom ""]
}

# One run in an open session. The capture must hold the opposite value
# before its edge, or the run says nothing. It passes when Q and QN end
# within 10% of the kept value's rails. Clk-Q is the later of Q and QN's
# crossings less the capture edge, and D-Q the same less the kept
# transition's crossing at the capture D. A run whose data never makes a
# transition that it should fails on its measure.
proc holdcheck::run {sessionName setting plan} {
    upvar 1 $sessionName session
    set step $char::search_step
    set vdd [dict get $setting vdd]
    set half [expr {$vdd / 2}]
    set kept [holdcheck::kept_value $setting]
    set raced [expr {1 - $kept}]
    set capture [dict get $plan capture]
    set stop [dict get $plan stop]
    set before [expr {$capture - [char::ramp [dict get $setting capture_clock slew]] / 2}]

    set commands {}
    dict for {pin wave} [dict get $plan waves] {
        lappend commands [char::pwl_command $pin [char::waveform {*}$wave $vdd]]
    }
    char::exchange session $commands {}

    set requests [list \
        kept_at "when v(d_capture)=$half [char::direction $kept]=1 td=[char::spice_number [dict get $plan kept_from]]" \
        q_at "when v(q_capture)=$half [char::direction $kept]=1 td=[char::spice_number $before]" \
        qn_at "when v(qn_capture)=$half [char::direction $raced]=1 td=[char::spice_number $before]" \
        q_before [char::level_request q_capture $before] \
        q_end [char::level_request q_capture [expr {$stop - $step}]] \
        qn_end [char::level_request qn_capture [expr {$stop - $step}]]]
    if {[dict get $plan race_from] ne ""} {
        set from [char::spice_number [dict get $plan race_from]]
        lappend requests \
            race_at "when v(d_capture)=$half [char::direction $raced]=1 td=$from" \
            race_slew [char::slew_request d_capture $raced $vdd $from]
    }
    set analysis "tran [char::spice_number $step] [char::spice_number $stop]"
    set result [char::measure session $analysis $requests {q_at qn_at}]
    return [holdcheck::judge $result $kept $capture $vdd [dict get $session deck]]
}

proc holdcheck::judge {result kept capture vdd deck} {
    set raced [expr {1 - $kept}]
    if {![char::settled [dict get $result q_before] $raced $vdd]} {
        error "$deck: the capture does not hold the opposite value before its edge"
    }
    set pass [expr {[char::settled [dict get $result q_end] $kept $vdd]
                    && [char::settled [dict get $result qn_end] $raced $vdd]}]
    set judged [dict create pass $pass clkq "" dq "" kept_at [dict get $result kept_at] capture $capture]
    foreach key {race_at race_slew} {
        if {[dict exists $result $key]} {
            dict set judged $key [dict get $result $key]
        }
    }
    if {!$pass} {
        return $judged
    }
    set later [char::worse [dict get $result q_at] [dict get $result qn_at]]
    if {$later eq ""} {
        error "$deck: the capture kept its value without a Q and QN crossing"
    }
    dict set judged clkq [expr {$later - $capture}]
    dict set judged dq [expr {$later - [dict get $result kept_at]}]
    return $judged
}

# PROBES
# A search's probe: one run in its deck's session, kept by its kind and
# time. The period run's criterion is on Clk-Q, whose kept value is a
# period old; the others are on D-Q.
proc holdcheck::probe {kind setting arguments time} {
    variable runs
    set deck [expr {$kind eq "period" ? "chain" : "capture"}]
    upvar #0 holdcheck::${deck}_session session
    set result [holdcheck::run session $setting [holdcheck::${kind}_run $setting {*}$arguments $time]]
    dict set runs $kind $time $result
    set measure [expr {$kind eq "period" ? "clkq" : "dq"}]
    return [dict create pass [dict get $result pass] dq [dict get $result $measure]]
}

proc holdcheck::recorded {kind time} {
    variable runs
    if {![dict exists $runs $kind $time]} {
        error "holdcheck: no $kind run at [char::search::ps $time] ps"
    }
    return [dict get $runs $kind $time]
}

# SEARCHES
# The least-D-Q search is char's on the bracket that char/ sets for a
# flip-flop, in data-to-clock times.
proc holdcheck::least_search {probe fo4 dataSlew clockSlew} {
    set clockRamp [char::ramp $clockSlew]
    set reach [char::search::reach $fo4 [char::ramp $dataSlew] $clockRamp]
    return [char::search::setup $probe [char::search::near_end $fo4 $clockRamp] $reach $fo4 1]
}

# The hold is char's procedure on its grid of clock-to-data times, with
# the kept transition first before the edge and the captured output's
# transition with early data (output) placing the safe end. The grid never
# reaches past the kept transition.
proc holdcheck::hold_search {probe least first output fo4 dataSlew clockSlew} {
    set dataRamp [char::ramp $dataSlew]
    set reach [char::search::reach $fo4 $dataRamp [char::ramp $clockSlew]]
    set step [char::search::grid_step $fo4 $dataSlew]
    set safe [char::search::safe_end $step $dataRamp $output $fo4 $first]
    return [char::search::hold $probe $step $safe [expr {max(-$reach, -$first)}] $least]
}

# The period run's search, on the same grid. The raced transition reaches
# the capture D at the same time (arrival) in every probe, so a
# clock-to-data time t is an added delay of arrival - capture - t. Its
# criterion is Clk-Q within 1 ps of the race-free Clk-Q (baseline), and the
# slack is the added delay at the boundary.
proc holdcheck::period_search {probe arrival capture baseline fo4 slew period} {
    set step [char::search::grid_step $fo4 $slew]
    set safe [char::search::safe_end $step [char::ramp $slew] $baseline $fo4 $period]
    set timed [list holdcheck::delay_probe $probe [expr {$arrival - $capture}]]
    set hold [char::search::hold $timed $step $safe [expr {-$period / 2}] $baseline]
    return [dict create slack [expr {$arrival - $capture - [dict get $hold hold]}] hold [dict get $hold hold]]
}

proc holdcheck::delay_probe {probe offset time} {
    return [{*}$probe [expr {$offset - $time}]]
}

# The hold at the Liberty's condition in the open capture session: the
# least D-Q and its time, rounded to whole ps as char/ places the kept
# transition, then the hold search, whose boundary run gives the raced
# transition's crossing at the capture D less the capture edge.
proc holdcheck::liberty_hold {setting fo4} {
    set dataSlew [dict get $setting data_slew]
    set clockSlew [dict get $setting capture_clock slew]
    set setup [holdcheck::least_search [list holdcheck::probe least $setting {}] $fo4 $dataSlew $clockSlew]
    set first [char::search::whole_ps [dict get $setup least_time]]
    set hold [holdcheck::hold_search [list holdcheck::probe hold $setting [list $first]] \
        [dict get $setup least] $first [dict get $setup early_output] $fo4 $dataSlew $clockSlew]
    set boundary [holdcheck::recorded hold [dict get $hold hold]]
    return [dict create least [dict get $setup least] first $first \
        hold [expr {[dict get $boundary race_at] - [dict get $boundary capture]}]]
}

# ARRIVAL
# The chain as OpenSTA times it: the raced edge at OpenSTA's clock
# arrivals, with the launch data early. The race-free run gives the
# capture's Clk-Q (baseline), and the raced run the raced transition's
# crossing at the capture D from the time that OpenSTA counts as 0
# (arrival) and its slew.
proc holdcheck::arrival {sessionName setting} {
    upvar 1 $sessionName session
    set baseline [dict get [holdcheck::run session $setting [holdcheck::period_run $setting 0 0]] clkq]
    if {![string is double -strict $baseline]} {
        error "[dict get $session deck]: the race-free capture gives no Clk-Q"
    }
    set chain [holdcheck::period_run $setting 1 0]
    set raced [holdcheck::run session $setting $chain]
    return [dict create baseline $baseline arrival [expr {[dict get $raced race_at] - [dict get $chain base]}] \
        race_slew [dict get $raced race_slew]]
}

# SIGNS
# The signs agree when both simulated slacks have the sign of OpenSTA's;
# a slack of 0 is met.
proc holdcheck::sign_agree {staSlack simSlack periodSlack} {
    set met [expr {$staSlack >= 0}]
    return [expr {($simSlack >= 0) == $met && ($periodSlack >= 0) == $met}]
}

# The log line of the worst path: the wire's capacitance (F) and the other
# pins' (pF, as OpenSTA gives it) in fF.
proc holdcheck::path_line {corner worst} {
    set path [dict get $worst path]
    set wire [dict get $worst wire]
    return "holdcheck: $corner: worst path [dict get $path start] to [dict get $path end],\
        net [dict get $worst found net], [format %.2f [expr {[dict get $wire capacitance] * 1e15}]] fF of wire,\
        [format %.1f [dict get $wire path]] ohm to the capture,\
        [format %.2f [expr {[dict get $worst found far] * 1e3}]] fF of other pins,\
        clock period [dict get $worst period] ns"
}

# PATH
# The worst chain path at a corner: OpenSTA's report, the path, what the
# decks need from the report, and the wire from the SPEF.
proc holdcheck::worst_path {corner folder} {
    variable root
    variable results
    set report [holdcheck::run_sta $folder $corner]
    set timing [sta_report::load $report]
    set path [sta_report::worst [dict get $timing paths]]
    set found [sta_report::path_setting $path [dict get $timing nets] $report]
    set wire [spef::net [file join $root $results 6_final.spef] [dict get $found net] \
        [dict get $found driver] [dict get $found capture_pin]]
    return [dict create period [dict get $timing period] path $path found $found wire $wire]
}

# The decks' times and slews in seconds, and the race's direction.
proc holdcheck::setting {worst vdd} {
    set path [dict get $worst path]
    return [dict create vdd $vdd rising [expr {[dict get $path d edge] eq "rise"}] \
        period [expr {[dict get $worst period] * 1e-9}] \
        data_slew [expr {[dict get $path d slew] * 1e-9}] \
        launch_clock [dict create \
            time [expr {[dict get $path launch_clock time] * 1e-9}] \
            slew [expr {[dict get $path launch_clock slew] * 1e-9}]] \
        capture_clock [dict create \
            time [expr {[dict get $worst found capture_time] * 1e-9}] \
            slew [expr {[dict get $path capture_clock slew] * 1e-9}]]]
}

# Each deck's loads in farads. The chain has the block's, and the capture
# deck the bench load of the characterisation summary on the bench output
# and char/'s 5 fF on the other.
proc holdcheck::deck_loads {worst summary corner} {
    variable flop
    variable other_load
    set found [dict get $worst found]
    set far [expr {[dict get $found far] * 1e-12}]
    set bench [dict get [char::summary::corner $summary $corner] load]
    set benchOutput [char::summary::output $summary $flop]
    if {$benchOutput ni {Q QN}} {
        error "the bench output of $flop is $benchOutput, neither Q nor QN"
    }
    return [dict create \
        chain [dict create far $far q [expr {[dict get $found output_load] * 1e-12}] qn ""] \
        capture [dict create far $far \
            q [expr {$benchOutput eq "Q" ? $bench : $other_load}] \
            qn [expr {$benchOutput eq "QN" ? $bench : $other_load}]]]
}

# MAIN
proc holdcheck::figure {name value} {
    puts "$name = [format %.2f [expr {$value * 1e12}]]"
}

proc holdcheck::main {} {
    variable root
    variable runs
    variable chain_session
    variable capture_session
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set folder [char::folder [file join $env(SIGNOFF_DIR) holdcheck]]

    # STA
    set worst [holdcheck::worst_path $corner $folder]
    set path [dict get $worst path]
    set wire [dict get $worst wire]
    puts [holdcheck::path_line $corner $worst]

    # DECKS
    set setting [holdcheck::setting $worst $env(SIGNOFF_VDD)]
    set captureTime [dict get $setting capture_clock time]
    set dataSlew [dict get $setting data_slew]
    set clockSlew [dict get $setting capture_clock slew]
    set summary [char::summary::read [file join $root reports char summary.md]]
    set fo4 [dict get [char::summary::corner $summary $corner] delay]
    set loads [holdcheck::deck_loads $worst $summary $corner]
    set runs [dict create]
    foreach driver {launch ramp} name {chain capture} {
        set deck [holdcheck::write_deck [file join $folder $name.sp] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $wire [dict get $loads $name] $driver]
        set ${name}_session [char::open_session $deck]
    }

    # ARRIVAL
    set chain [holdcheck::arrival chain_session $setting]
    set baseline [dict get $chain baseline]
    set arrival [dict get $chain arrival]

    # PERIOD SLACK
    set period [holdcheck::period_search [list holdcheck::probe period $setting {1}] $arrival $captureTime \
        $baseline $fo4 $dataSlew [dict get $setting period]]
    char::close_session chain_session

    # HOLD AT THE LIBERTY'S CONDITION
    set liberty [holdcheck::liberty_hold $setting $fo4]
    set simulatedHold [dict get $liberty hold]
    char::close_session capture_session

    # FIGURES
    set staSlack [expr {[dict get $path slack] * 1e-9}]
    set simSlack [expr {$arrival - $captureTime - $simulatedHold}]
    set periodSlack [dict get $period slack]
    holdcheck::figure sta_slack_ps $staSlack
    holdcheck::figure sim_slack_ps $simSlack
    holdcheck::figure period_slack_ps $periodSlack
    holdcheck::figure slack_error_ps [expr {$simSlack - $staSlack}]
    holdcheck::figure arrival_error_ps [expr {$arrival - [dict get $path arrival] * 1e-9}]
    puts "sign_agree = [holdcheck::sign_agree $staSlack $simSlack $periodSlack]"
    holdcheck::figure hold_liberty_ps [expr {[dict get $path hold] * 1e-9}]
    holdcheck::figure hold_simulated_ps $simulatedHold
    holdcheck::figure hold_period_ps [dict get $period hold]

    # STUDY
    holdcheck::figure least_dq_ps [dict get $liberty least]
    holdcheck::figure least_dq_time_ps [dict get $liberty first]
    holdcheck::figure capture_clkq_ps $baseline
    holdcheck::figure data_slew_ps $dataSlew
    holdcheck::figure data_slew_error_ps [expr {[dict get $chain race_slew] - $dataSlew}]
    holdcheck::figure clock_slew_ps $clockSlew
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {holdcheck::main} message]} {
        puts stderr "holdcheck: $message"
        exit 1
    }
}
