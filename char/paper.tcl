# The paper's bench (the specification's section "Characterisation
# method"): each cell and its kit neighbour on the same bench in the same
# run, with inverter drivers of the FO4 slope on their own supplies and 14
# sg13g2_inv_1 on the slower output. Run by signoff's [[bench]] entries
# dffms, lat, rmux4 and rbuf, once for each corner, from the project's root
# with SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_VDD set:
#
#     tclsh char/paper.tcl dffms
#
# Prints "name = value" lines and exits non-zero on any failure.

namespace eval paper {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable inverter sg13g2_inv_1
    variable loads 14              ;# sg13g2_inv_1 on the slower output, one instance with m=14
    variable fanout 4              ;# a routing mux's data driver feeds four instances
    variable period 32             ;# clock period of an energy run, in FO4 delays
    variable cycles 2              ;# whole clock cycles of an energy run, after one to start
    variable typical typ_1p20V_25C

    # BENCHES
    # Each bench pairs our cell with the kit's nearest one.
    variable benches {
        dffms {cell cfg_dffms_1 kit sg13g2_dfrbp_1}
        lat   {cell cfg_lat_1 kit sg13g2_dlhq_1}
        rmux4 {cell rmux4_1 kit sg13g2_mux4_1}
        rbuf  {cell rbuf_2 kit sg13g2_buf_2}
    }

    # PIN MAPS
    # kind, data and clock (or select) pins, outputs with their functions,
    # and pins tied to a rail. RESET_B of sg13g2_dfrbp_1 is tied high.
    variable cells {
        cfg_dffms_1    {kind ff data D clock CLK functions {Q IQ QN IQN} ties {}}
        sg13g2_dfrbp_1 {kind ff data D clock CLK functions {Q IQ Q_N IQN} ties {RESET_B vdd}}
        cfg_lat_1      {kind latch data D clock GATE functions {Q IQ} ties {}}
        sg13g2_dlhq_1  {kind latch data D clock GATE functions {Q IQ} ties {}}
        rmux4_1        {kind mux data {A0 A1 A2 A3} select {S0 S1} output X ties {}}
        sg13g2_mux4_1  {kind mux data {A0 A1 A2 A3} select {S0 S1} output X ties {}}
        rbuf_2         {kind buffer data A output X ties {}}
        sg13g2_buf_2   {kind buffer data A output X ties {}}
    }

    variable record        ;# pin crossings of each search probe, by job, edge and time
    array set record {}
}

source [file join $paper::root char ngspice.tcl]
source [file join $paper::root char benches.tcl]
source [file join $paper::root char search.tcl]
source [file join $paper::root char jobs.tcl]
source [file join $paper::root char summary.tcl]

# FIGURES
# Every figure goes through these, so that a missing or garbled one stops
# the bench rather than print.
proc paper::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "figure $name is '$value', not a number"
    }
    return $value
}

# The greater of two figures; either missing is an error.
proc paper::worse {name first second} {
    paper::number $name $first
    paper::number $name $second
    return [expr {max($first, $second)}]
}

# Ours over the kit's. A kit figure that is missing, zero or negative gives
# no ratio.
proc paper::ratio {name ours kit} {
    paper::number "$name (ours)" $ours
    paper::number "$name (kit)" $kit
    if {$kit <= 0} {
        error "ratio $name: the kit's figure is $kit"
    }
    return [expr {double($ours) / $kit}]
}

# The energy ratio is the greatest of three, each ours over the kit's in
# one regime: data activity 1, holding 0 and holding 1. Each argument is a
# dict of regime to energy per cycle.
proc paper::energy_ratio {ours kit} {
    set greatest ""
    foreach regime {active hold0 hold1} {
        foreach {who energies} [list ours $ours kit $kit] {
            if {![dict exists $energies $regime]} {
                error "energy ratio: $who has no energy for $regime"
            }
        }
        set ratio [paper::ratio "energy $regime" [dict get $ours $regime] [dict get $kit $regime]]
        dict set ratios $regime $ratio
        if {$greatest eq "" || $ratio > $greatest} {
            set greatest $ratio
        }
    }
    return [dict create greatest $greatest ratios $ratios]
}

# The output with the longer delay: each candidate is {pin rise fall}, the
# slower edge counts, and a tie keeps the first.
proc paper::slower_output {candidates} {
    return [char::slowest $candidates]
}

# The worst of a list of cases, each {case rise fall}: the case whose slower
# edge is the slowest, with that delay. A tie keeps the first.
proc paper::worst_case {candidates} {
    set chosen [char::slowest $candidates]
    foreach candidate $candidates {
        lassign $candidate state rise fall
        if {$state eq $chosen} {
            return [list $chosen [expr {max($rise, $fall)}]]
        }
    }
}

proc paper::ps {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

proc paper::fj {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

proc paper::ff {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

# PRINTING
# Figures go to standard output as "name = value".
proc paper::print {name value} {
    paper::number $name $value
    puts "$name = $value"
}

# INPUTS
# A netlist that is missing stops the bench with its path.
proc paper::netlist {path} {
    if {![file exists $path]} {
        error "no netlist $path (signoff extract writes the kit's into build/extracted)"
    }
    return [file normalize $path]
}

# The corner's FO4 delay and slope and the bench load, from the summary that
# char/ wrote (reports/char/summary.md), in seconds and farads.
proc paper::fo4 {summary corner} {
    return [char::summary::corner [char::summary::read $summary] $corner]
}

# DECK
# A circuit is a list of instances {name cell netlist pins multiplier};
# pins maps each port to a node, and a port left out takes its own name in
# lower case. Sources are the PWL inputs and the fixed levels.
proc paper::instance {name cell netlist pins {multiplier 1}} {
    set nodes {}
    foreach port [char::ports $netlist $cell] {
        if {[dict exists $pins $port]} {
            lappend nodes [dict get $pins $port]
        } else {
            lappend nodes [string tolower $port]
        }
    }
    set line "$name $nodes $cell"
    if {$multiplier != 1} {
        append line " m=$multiplier"
    }
    return $line
}

# The supplies: the cell's VDD, the data driver's, the clock or select
# driver's, the other mux instances' and the loads'. Only the first three
# are counted in a cell's energy.
proc paper::supplies {} {
    return {
        "Vdd vdd 0 {vdd}"
        "Vss vss 0 0"
        "Vdata vdata 0 {vdd}"
        "Vclock vclock 0 {vdd}"
        "Vothers vothers 0 {vdd}"
        "Vload vload 0 {vdd}"
    }
}

# The header is signoff's ($SIGNOFF_HEADER: models, seed, temperature and
# vdd) or, where the job names none, char's for the corner.
proc paper::write_deck {path title job lines {settings ""}} {
    if {$settings eq ""} {
        set settings $char::options
    }
    set deck [list "* $title"]
    set header [dict get $job header]
    if {$header eq ""} {
        set corner [dict get $job corner]
        lappend deck ".lib cornerMOSlv.lib [dict get $corner section]" \
            ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    } else {
        if {![file exists $header]} {
            error "no deck header $header"
        }
        lappend deck ".include [file normalize $header]"
    }
    foreach netlist [lsort -unique [dict get $job netlists]] {
        lappend deck ".include [paper::netlist $netlist]"
    }
    lappend deck ".options $settings" {*}[paper::supplies] {*}$lines .end
    return [char::write_lines $path $deck]
}

proc paper::session {job name title lines {settings ""}} {
    set folder [char::folder [dict get $job folder]]
    set deck [paper::write_deck [file join $folder $name.sp] $title $job $lines $settings]
    return [char::open_session $deck]
}

# A driver's input moves opposite to the pin it drives: the PWL of node
# NAME_in takes the pin's waveform inverted.
proc paper::driven {start transitions} {
    return [list [expr {!$start}] [lmap transition $transitions {
        lassign $transition t50 slew step
        list $t50 $slew [expr {-$step}]
    }]]
}

proc paper::driver {name pin supply inverter} {
    return [paper::instance x$name $paper::inverter $inverter [dict create A ${pin}_in Y $pin VDD $supply VSS vss]]
}

# STORAGE CIRCUIT
# The cell as x1; its data and clock pins each from an sg13g2_inv_1 on its
# own supply; the loads on the output that the job names, the other outputs
# open.
proc paper::storage_circuit {job} {
    set cell [dict get $job cell]
    set data [string tolower [dict get $job data]]
    set clock [string tolower [dict get $job clock]]
    set pins [dict merge [dict get $job ties] [dict create VDD vdd VSS vss]]
    set lines [list [paper::instance x1 $cell [dict get $job netlist] $pins]]
    lappend lines [paper::driver data $data vdata [dict get $job inverter]] \
        [paper::driver clock $clock vclock [dict get $job inverter]] \
        [paper::instance xload $paper::inverter [dict get $job inverter] \
            [dict create A [string tolower [dict get $job load]] Y load_out VDD vload VSS vss] $paper::loads]
    lappend lines {*}[char::pwl_source ${data}_in] {*}[char::pwl_source ${clock}_in]
    return $lines
}

# The nodes whose levels a settled start sets: the cell's inner nodes, its
# pins and the load's output.
proc paper::storage_nodes {job} {
    set nodes [lmap node [char::internal_nodes [dict get $job netlist] [dict get $job cell]] {string cat x1. $node}]
    lappend nodes [string tolower [dict get $job data]] [string tolower [dict get $job clock]]
    foreach {pin function} [dict get $job functions] {
        lappend nodes [string tolower $pin]
    }
    lappend nodes load_out
    return $nodes
}

# Waveforms of the pins, set through their drivers.
proc paper::set_pins {sessionName job waves} {
    upvar 1 $sessionName session
    set inputs [dict create]
    dict for {pin wave} $waves {
        dict set inputs [string tolower $pin]_in [paper::driven {*}$wave]
    }
    char::set_inputs session $inputs {} [dict get $job corner vdd]
}

# SETTLED START
# As char::probe_session, on the paper's circuit: a preparation run stores
# the opposite of the captured value and reads every node's level, and the
# probe deck starts from those levels.
proc paper::probe_session {job} {
    set vdd [dict get $job corner vdd]
    set fo4 [dict get $job fo4 delay]
    set load [dict get $job fo4 load]
    set settled [expr {0.2e-9 + [char::probe_settle $load $fo4] + $fo4}]
    set ready [expr {$settled - $char::lead}]
    set edge [dict get $job edge]
    set name "[dict get $job name]_[expr {$edge ? "rise" : "fall"}]"
    set circuit [paper::storage_circuit $job]

    # PREPARATION
    set session [paper::session $job ${name}_prepare "[dict get $job cell] paper bench preparation" \
        $circuit $char::search_options]
    set clockWave [list [char::clock_start $job] {}]
    if {[dict get $job kind] eq "ff"} {
        set clockWave [list 0 [list [list 0.1e-9 $char::sharp 1] [list 0.5e-9 $char::sharp -1]]]
    }
    paper::set_pins session $job [dict create [dict get $job clock] $clockWave \
        [dict get $job data] [list [expr {!$edge}] {}]]
    set nodes [paper::storage_nodes $job]
    set requests {}
    foreach node $nodes {
        lappend requests level_[string map {. _} $node] "find v($node) at=$ready"
    }
    set values [char::measure session [char::transient $char::search_step $ready] $requests]
    set iterations [dict get $session traniter]
    char::close_session session

    # PROBE DECK
    foreach node $nodes {
        lappend circuit ".ic v($node)=[dict get $values level_[string map {. _} $node]]"
    }
    set session [paper::session $job $name "[dict get $job cell] paper bench setup and hold" \
        $circuit $char::search_options]
    dict set session prepare_traniter $iterations
    return $session
}

# SEARCH PROBE
# As char::search_probe, with the waveforms at the drivers' inputs. The
# probe's times are those of the drivers' inputs; each probe records the
# pins' own crossings, from which the figures are read: the data-to-clock
# time, Clk-Q (the later output) and the opposite transition's time after
# the clock.
proc paper::search_probe {sessionName job before {after ""}} {
    upvar 1 $sessionName session
    variable record
    set vdd [dict get $job corner vdd]
    set half [expr {$vdd / 2}]
    set fo4 [dict get $job fo4 delay]
    set clock [dict get $job clock]
    set data [dict get $job data]
    set value [dict get $job edge]
    set dataRamp [char::ramp [dict get $job data_slew]]
    set clockRamp [char::ramp [dict get $job clock_slew]]
    set load [dict get $job fo4 load]

    set edge [expr {$char::lead + $fo4 + max($dataRamp / 2 + $before, $clockRamp / 2)}]
    set last [expr {$edge + $clockRamp / 2}]
    set step1 [expr {$value ? 1 : -1}]
    set moves [list [list [expr {$edge - $before}] [dict get $job data_slew] $step1]]
    if {$after ne ""} {
        lappend moves [list [expr {$edge + $after}] [dict get $job data_slew] [expr {-$step1}]]
        set last [expr {max($last, $edge + $after + $dataRamp / 2)}]
    }
    set stop [expr {$last + $fo4 + [char::probe_tail $load $fo4]}]

    set clockRises [expr {[dict get $job kind] eq "ff"}]
    set clockWave [list [char::clock_start $job] [list [list $edge [dict get $job clock_slew] \
        [expr {$clockRises ? 1 : -1}]]]]
    paper::set_pins session $job [dict create $clock $clockWave $data [list [expr {!$value}] $moves]]

    set start [expr {$char::lead / 2}]
    set requests [list \
        data_cross "when [char::node $data]=$half [char::direction $value]=1 td=$start" \
        clock_cross "when [char::node $clock]=$half [char::direction $clockRises]=1 td=$start"]
    set mayFail {data_cross}
    if {$after ne ""} {
        lappend requests opposite_cross "when [char::node $data]=$half [char::direction [expr {!$value}]]=1 td=$start"
        lappend mayFail opposite_cross
    }
    foreach {pin function} [dict get $job functions] {
        set node [string tolower $pin]
        set rises [expr {[char::inverted $function] ? !$value : $value}]
        lappend requests cross_$node "when [char::node $pin]=$half [char::direction $rises]=1 td=$start" \
            start_$node [char::level_request $pin $start] \
            level_$node [char::level_request $pin $stop]
        lappend mayFail cross_$node
    }
    set values [char::measure session [char::transient $char::search_step $stop] $requests $mayFail]

    set pass 1
    set crossings {}
    foreach {pin function} [dict get $job functions] {
        set node [string tolower $pin]
        set rises [expr {[char::inverted $function] ? !$value : $value}]
        if {![char::settled [dict get $values start_$node] [expr {!$rises}] $vdd]} {
            error "[dict get $session deck]: $pin does not start from the opposite value"
        }
        if {![char::settled [dict get $values level_$node] $rises $vdd]} {
            set pass 0
        }
        lappend crossings [dict get $values cross_$node]
    }
    set dq ""
    set dataCross [dict get $values data_cross]
    if {$pass} {
        foreach cross [concat $crossings [list $dataCross]] {
            if {![string is double -strict $cross]} {
                error "[dict get $session deck]: a capture at [paper::ps $before] ps without its crossings"
            }
        }
        set later [tcl::mathfunc::max {*}$crossings]
        set dq [expr {$later - $dataCross}]
        set clockCross [dict get $values clock_cross]
        set crossings [dict create data_clock [expr {$clockCross - $dataCross}] \
            clock_output [expr {$later - $clockCross}] dq $dq]
        if {$after ne "" && [string is double -strict [dict get $values opposite_cross]]} {
            dict set crossings clock_opposite [expr {[dict get $values opposite_cross] - $clockCross}]
        }
        set record([list [dict get $job name] $value $before $after]) $crossings
    }
    return [dict create pass $pass dq $dq]
}

# The pins' crossings of a probe that the search made.
proc paper::crossings {job edge before {after ""}} {
    variable record
    set key [list [dict get $job name] $edge $before $after]
    if {![info exists record($key)]} {
        error "[dict get $job cell]: no capturing probe at [paper::ps $before] ps[expr {$after eq "" ? "" : " and [paper::ps $after] ps"}]"
    }
    return $record($key)
}

# CLOCK RUN
# The clock runs for one cycle to start and then the stated whole cycles,
# each rising edge (a flip-flop's CLK, a latch's GATE opening) at a whole
# period, with data a quarter period before it. Each cycle's window starts
# three eighths of a period before its edge, an eighth after the last
# falling edge and an eighth before the data moves. Data toggles every
# cycle at activity 1 and holds its level otherwise.
proc paper::clock_times {fo4 cycles} {
    variable period
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "an energy run needs a whole number of cycles, not '$cycles'"
    }
    set length [expr {$period * $fo4}]
    set first $length
    set edges {}
    for {set k 0} {$k <= $cycles} {incr k} {
        lappend edges [expr {$first + $k * $length}]
    }
    set from [expr {[lindex $edges 1] - 3 * $length / 8}]
    set to [expr {$from + $cycles * $length}]
    return [dict create period $length edges $edges from $from to $to cycles $cycles]
}

# The window's cycles, counted back from the run: the captured level at
# each cycle's start must be the level that the regime stores there, so a
# run that stops short of its cycles, or loses a capture, fails.
proc paper::check_cycles {levels expected vdd where} {
    if {[llength $levels] != [llength $expected]} {
        error "$where: [llength $levels] cycle boundaries measured against [llength $expected]"
    }
    foreach level $levels high $expected {
        if {![string is double -strict $level]} {
            error "$where: the run ended before its last whole cycle"
        }
        if {![char::settled $level $high $vdd]} {
            error "$where: the output is not at its stored level at a cycle boundary"
        }
    }
}

# One run in a regime (active, hold0 or hold1). Returns the energy per
# cycle from each counted supply and Clk-Q of each output edge.
proc paper::clock_run {sessionName job regime {cycles ""}} {
    upvar 1 $sessionName session
    if {$cycles eq ""} {
        set cycles $paper::cycles
    }
    set vdd [dict get $job corner vdd]
    set half [expr {$vdd / 2}]
    set fo4 [dict get $job fo4 delay]
    set slew [dict get $job fo4 slew]
    set times [paper::clock_times $fo4 $cycles]
    if {$regime eq "active" && $cycles < 2} {
        error "an energy run at activity 1 needs at least 2 cycles, for a rising and a falling output"
    }
    set length [dict get $times period]
    set clock [dict get $job clock]
    set data [dict get $job data]

    # WAVEFORMS
    set clockMoves {}
    foreach edge [dict get $times edges] {
        lappend clockMoves [list $edge $slew 1] [list [expr {$edge + $length / 2}] $slew -1]
    }
    switch -- $regime {
        active { set start 0 }
        hold0 { set start 0 }
        hold1 { set start 1 }
        default { error "unknown regime $regime" }
    }
    set dataMoves {}
    set stored {}
    set level $start
    foreach edge [dict get $times edges] {
        if {$regime eq "active"} {
            set level [expr {!$level}]
            lappend dataMoves [list [expr {$edge - $length / 4}] $slew [expr {$level ? 1 : -1}]]
        }
        lappend stored $level
    }
    paper::set_pins session $job [dict create $clock [list 0 $clockMoves] $data [list $start $dataMoves]]

    # MEASURES
    set from [dict get $times from]
    set to [dict get $times to]
    set requests [list \
        vdd [char::charge_request vdd $from $to] \
        vdata [char::charge_request vdata $from $to] \
        vclock [char::charge_request vclock $from $to]]
    set boundaries {}
    for {set k 0} {$k <= $cycles} {incr k} {
        lappend boundaries [expr {$from + $k * $length}]
    }
    foreach {pin function} [dict get $job functions] {
        set node [string tolower $pin]
        set index 0
        foreach boundary $boundaries {
            lappend requests level_${node}_$index [char::level_request $pin $boundary]
            incr index
        }
        if {$regime eq "active"} {
            foreach k {1 2} {
                set edge [lindex [dict get $times edges] $k]
                set rises [expr {[lindex $stored $k] ^ [char::inverted $function]}]
                lappend requests clkq_${node}_$k "trig [char::node $clock] val=$half rise=1 td=[expr {$edge - $length / 4}]\
                    targ [char::node $pin] val=$half [char::direction $rises]=1 td=[expr {$edge - $length / 4}]"
            }
        }
    }
    set values [char::measure session [char::transient $char::step $to] $requests]

    # CYCLES
    foreach {pin function} [dict get $job functions] {
        set node [string tolower $pin]
        set levels {}
        set expected {}
        for {set index 0} {$index <= $cycles} {incr index} {
            lappend levels [dict get $values level_${node}_$index]
            lappend expected [expr {[lindex $stored $index] ^ [char::inverted $function]}]
        }
        paper::check_cycles $levels $expected $vdd "[dict get $session deck] $regime $pin"
    }

    set result [dict create]
    foreach supply {vdd vdata vclock} {
        dict set result $supply [expr {-[dict get $values $supply] * $vdd / $cycles}]
    }
    dict set result total [expr {[dict get $result vdd] + [dict get $result vdata] + [dict get $result vclock]}]
    if {$regime eq "active"} {
        foreach {pin function} [dict get $job functions] {
            set node [string tolower $pin]
            foreach k {1 2} {
                set rises [expr {[lindex $stored $k] ^ [char::inverted $function]}]
                dict set result clkq $pin [char::direction $rises] [dict get $values clkq_${node}_$k]
            }
        }
    }
    return $result
}

# STORAGE CELLS
proc paper::cell_job {cell corner fo4 netlist inverter header folder} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no pin map for $cell"
    }
    set job [dict merge [dict get $cells $cell] [dict create type search name $cell cell $cell \
        corner $corner fo4 $fo4 netlist [paper::netlist $netlist] inverter [paper::netlist $inverter] \
        header $header folder [file normalize $folder]]]
    dict set job netlists [list [dict get $job netlist] [dict get $job inverter]]
    if {[dict get $job kind] in {ff latch}} {
        dict set job outputs [dict keys [dict get $job functions]]
        dict set job probe [dict create]
        dict set job load [lindex [dict get $job outputs] 0]
        dict set job loads [dict create]
        dict set job edges {1 0}
        dict set job data_slew [dict get $fo4 slew]
        dict set job clock_slew [dict get $fo4 slew]
        dict set job opener paper::probe_session
        dict set job prober paper::search_probe
    }
    return $job
}

# The output that carries the loads, chosen at the typical corner: each
# output in turn carries them, the others open, and its slower Clk-Q with
# early data is its delay. Returns the chosen pin and the candidates.
proc paper::choose_output {job} {
    set outputs [dict get $job outputs]
    if {[llength $outputs] == 1} {
        return [list [lindex $outputs 0] {}]
    }
    set candidates {}
    foreach pin $outputs {
        set loaded [dict replace $job load $pin]
        set session [paper::session $loaded choose_$pin "[dict get $job cell] loads on $pin" \
            [paper::storage_circuit $loaded]]
        set run [paper::clock_run session $loaded active]
        char::close_session session
        set clkq [dict get $run clkq $pin]
        lappend candidates [list $pin [dict get $clkq rise] [dict get $clkq fall]]
    }
    return [list [paper::slower_output $candidates] $candidates]
}

# Energy per cycle in the three regimes, and Clk-Q with early data, the
# worse over outputs and edges.
proc paper::storage_energy {job} {
    set session [paper::session $job clock "[dict get $job cell] paper bench clock runs" [paper::storage_circuit $job]]
    set result [dict create]
    foreach regime {active hold0 hold1} {
        set run [paper::clock_run session $job $regime]
        dict set result energy $regime [dict get $run total]
        dict set result parts $regime [dict filter $run key vdd vdata vclock]
        if {$regime eq "active"} {
            set clkq ""
            dict for {pin edges} [dict get $run clkq] {
                dict for {edge delay} $edges {
                    set clkq [expr {$clkq eq "" ? $delay : [paper::worse "Clk-Q" $clkq $delay]}]
                }
            }
            dict set result clkq $clkq
        }
    }
    dict set result iterations [dict get $session traniter]
    char::close_session session
    return $result
}

# Setup and hold by char's searches on the paper's circuit, read back at
# the pins: each edge's least D-Q and where it lies, setup, hold, and a
# flip-flop's Clk-Q push-out at the setup point over Clk-Q with early data
# (the probe one FO4 past the far end of the bracket). A latch has no
# push-out: its search's edge is the enable closing, and its output follows
# the data, with D-Q within the margin of the least at the setup point by
# the setup's own definition. Nor does a latch print where its least D-Q
# lies: on its flat plateau that is wherever the golden section stopped.
proc paper::storage_search {job} {
    set results [char::search_job $job]
    set figures [dict create]
    set iterations 0
    foreach edge {1 0} name {rise fall} {
        set search [dict get $results $name]
        set least [paper::crossings $job $edge [dict get $search least_time]]
        set setup [paper::crossings $job $edge [dict get $search setup]]
        set early [paper::crossings $job $edge [expr {[dict get $search far] + [dict get $job fo4 delay]}]]
        set hold [paper::crossings $job $edge [dict get $search first] [dict get $search hold]]
        if {![dict exists $hold clock_opposite]} {
            error "[dict get $job cell]: the hold probe has no opposite data crossing"
        }
        dict set figures $name [dict create \
            least_dq [dict get $search least] \
            setup [dict get $setup data_clock] \
            hold [dict get $hold clock_opposite]]
        if {[dict get $job kind] eq "ff"} {
            dict set figures $name least_time [dict get $least data_clock]
            dict set figures $name pushout [expr {[dict get $setup clock_output] - [dict get $early clock_output]}]
        }
        incr iterations [dict get $search iterations]
    }
    dict set figures iterations $iterations
    return $figures
}

proc paper::storage_cell {job} {
    set search [paper::storage_search $job]
    set energy [paper::storage_energy $job]
    set rise [dict get $search rise]
    set fall [dict get $search fall]
    set worse [expr {[dict get $rise least_dq] >= [dict get $fall least_dq] ? "rise" : "fall"}]
    set result [dict create \
        least_dq [paper::worse "least D-Q" [dict get $rise least_dq] [dict get $fall least_dq]] \
        edges [dict create rise $rise fall $fall] \
        clkq [dict get $energy clkq] \
        energy [dict get $energy energy] parts [dict get $energy parts] \
        iterations [expr {[dict get $search iterations] + [dict get $energy iterations]}]]
    if {[dict exists $rise pushout]} {
        dict set result least_time [dict get $search $worse least_time]
        dict set result pushout [paper::worse "push-out" [dict get $rise pushout] [dict get $fall pushout]]
    }
    return $result
}

proc paper::print_storage {cell figures} {
    paper::print ${cell}_least_dq_ps [paper::ps [dict get $figures least_dq]]
    if {[dict exists $figures least_time]} {
        paper::print ${cell}_least_dq_time_ps [paper::ps [dict get $figures least_time]]
    }
    dict for {edge values} [dict get $figures edges] {
        paper::print ${cell}_least_dq_${edge}_ps [paper::ps [dict get $values least_dq]]
        if {[dict exists $values least_time]} {
            paper::print ${cell}_least_dq_time_${edge}_ps [paper::ps [dict get $values least_time]]
        }
        paper::print ${cell}_setup_${edge}_ps [paper::ps [dict get $values setup]]
        paper::print ${cell}_hold_${edge}_ps [paper::ps [dict get $values hold]]
        if {[dict exists $values pushout]} {
            paper::print ${cell}_pushout_${edge}_ps [paper::ps [dict get $values pushout]]
        }
    }
    paper::print ${cell}_clkq_ps [paper::ps [dict get $figures clkq]]
    if {[dict exists $figures pushout]} {
        paper::print ${cell}_pushout_ps [paper::ps [dict get $figures pushout]]
    }
    dict for {regime energy} [dict get $figures energy] {
        paper::print ${cell}_energy_${regime}_fj [paper::fj $energy]
        dict for {supply part} [dict get $figures parts $regime] {
            paper::print ${cell}_energy_${regime}_${supply}_fj [paper::fj $part]
        }
    }
    paper::print ${cell}_iterations [dict get $figures iterations]
}

# ROUTING MUX
# The data driver feeds the driven data pin of fanout instances; the
# measured one, x1, takes it through a zero-volt source that gives its pin
# charge, has its selects from drivers on the clock supply and its own VDD.
# The others share one supply and fixed selects. The other data pins sit at
# fixed levels. Every output carries the loads.
proc paper::mux_circuit {job input fanout} {
    set cell [dict get $job cell]
    set netlist [dict get $job netlist]
    set inverter [dict get $job inverter]
    set pins [dict create $input data_x1 X x VDD vdd VSS vss]
    foreach pin [dict get $job select] {
        dict set pins $pin [string tolower $pin]
    }
    set lines [list [paper::instance x1 $cell $netlist $pins] "Vsense data data_x1 0"]
    for {set n 2} {$n <= $fanout} {incr n} {
        set pins [dict create $input data X x_$n VDD vothers VSS vss]
        foreach pin [dict get $job select] {
            dict set pins $pin [string tolower $pin]_other
        }
        lappend lines [paper::instance x$n $cell $netlist $pins]
    }
    lappend lines [paper::driver data data vdata $inverter]
    foreach pin [dict get $job select] {
        set node [string tolower $pin]
        lappend lines [paper::driver $node $node vclock $inverter] {*}[char::pwl_source ${node}_in] \
            {*}[char::pwl_source ${node}_other]
    }
    lappend lines {*}[char::pwl_source data_in]
    foreach pin [dict get $job data] {
        if {$pin ne $input} {
            lappend lines {*}[char::pwl_source $pin]
        }
    }
    for {set n 1} {$n <= $fanout} {incr n} {
        set out [expr {$n == 1 ? "x" : "x_$n"}]
        lappend lines [paper::instance xload$n $paper::inverter $inverter \
            [dict create A $out Y load_out$n VDD vload VSS vss] $paper::loads]
    }
    return $lines
}

# The select levels that pick a data input: X = A0 S0' S1' + A1 S0 S1' +
# A2 S0' S1 + A3 S0 S1.
proc paper::selection {job input} {
    set index [lsearch -exact [dict get $job data] $input]
    if {$index < 0} {
        error "$input is not a data pin of [dict get $job cell]"
    }
    return [dict create S0 [expr {$index & 1}] S1 [expr {($index >> 1) & 1}]]
}

# Levels of every input for a run: driven pins through their drivers,
# the rest ideal. moves gives the driven pins' waveforms.
proc paper::mux_inputs {sessionName job input sides selects moves} {
    upvar 1 $sessionName session
    set waves [dict create]
    dict for {pin level} $sides {
        dict set waves $pin [list $level {}]
    }
    dict for {pin level} [paper::selection $job $input] {
        dict set waves [string tolower $pin]_other [list $level {}]
    }
    dict for {pin level} $selects {
        dict set waves [string tolower $pin]_in [paper::driven $level {}]
    }
    dict for {node wave} $moves {
        dict set waves ${node}_in [paper::driven {*}$wave]
    }
    char::set_inputs session $waves {} [dict get $job corner vdd]
}

# Edge times of a run of two opposite edges: the first at first, each
# followed by the time to settle under the loads.
proc paper::two_edges {job} {
    set fo4 [dict get $job fo4 delay]
    set ramp [char::ramp [dict get $job fo4 slew]]
    set settle [char::settle [dict get $job fo4 load] $fo4]
    set first [expr {0.3e-9 + $ramp}]
    set second [expr {$first + $ramp + $settle}]
    set stop [expr {$second + $ramp + $settle}]
    return [dict create from [expr {$first - $ramp}] first $first middle [expr {$second - $ramp}] \
        second $second stop $stop]
}

# A data run: the driven input rises and falls with the other data pins at
# their side levels. Delays run from the driver's input to X; energies are
# those of each supply over both edges; the pin capacitance is the mean of
# the charge into x1's data pin on the two edges over vdd. The delay from
# the pin and the pin's slew are kept for the checks against the Liberty.
proc paper::mux_data_run {sessionName job input sides} {
    upvar 1 $sessionName session
    set vdd [dict get $job corner vdd]
    set half [expr {$vdd / 2}]
    set slew [dict get $job fo4 slew]
    set times [paper::two_edges $job]
    dict with times {}
    paper::mux_inputs session $job $input $sides [paper::selection $job $input] \
        [dict create data [list 0 [list [list $first $slew 1] [list $second $slew -1]]]]
    set requests [list \
        rise "trig v(data_in) val=$half fall=1 td=$from targ v(x) val=$half rise=1 td=$from" \
        fall "trig v(data_in) val=$half rise=1 td=$middle targ v(x) val=$half fall=1 td=$middle" \
        high [char::level_request X $middle] \
        low [char::level_request X $stop] \
        cell_charge [char::charge_request vdd $from $stop] \
        data_charge [char::charge_request vdata $from $stop] \
        others_charge [char::charge_request vothers $from $stop] \
        pin_rise [char::charge_request vsense $from $middle] \
        pin_fall [char::charge_request vsense $middle $stop] \
        pin_rise_delay "trig v(data) val=$half rise=1 td=$from targ v(x) val=$half rise=1 td=$from" \
        pin_fall_delay "trig v(data) val=$half fall=1 td=$middle targ v(x) val=$half fall=1 td=$middle" \
        pin_rise_slew [char::slew_request data 1 $vdd $from] \
        pin_fall_slew [char::slew_request data 0 $vdd $middle]]
    set values [char::measure session [char::transient $char::step $stop] $requests]
    dict with values {}
    if {![char::settled $high 1 $vdd] || ![char::settled $low 0 $vdd]} {
        error "[dict get $session deck]: X does not follow $input with sides {$sides}"
    }
    return [dict create rise $rise fall $fall \
        vdd [expr {-$cell_charge * $vdd}] vdata [expr {-$data_charge * $vdd}] vothers [expr {-$others_charge * $vdd}] \
        pin [expr {($pin_rise - $pin_fall) / 2 / $vdd}] \
        pin_delay [dict create rise $pin_rise_delay fall $pin_fall_delay] \
        pin_slew [dict create rise $pin_rise_slew fall $pin_fall_slew]]
}

# A select run: the driven input holds level, the select pin moves to pick
# the other input of its pair, which holds the opposite level, and back.
# The delays run from the select pin to X, keyed by X's edge.
proc paper::mux_select_run {sessionName job input select level others} {
    upvar 1 $sessionName session
    set vdd [dict get $job corner vdd]
    set half [expr {$vdd / 2}]
    set slew [dict get $job fo4 slew]
    set times [paper::two_edges $job]
    dict with times {}
    set selects [paper::selection $job $input]
    set bit [dict get $selects $select]
    set index [lsearch -exact [dict get $job data] $input]
    set pair [lindex [dict get $job data] [expr {$index ^ ($select eq "S0" ? 1 : 2)}]]
    set sides [dict create]
    foreach pin [dict get $job data] {
        if {$pin eq $input} continue
        dict set sides $pin [expr {$pin eq $pair ? !$level : $others}]
    }
    set node [string tolower $select]
    set step [expr {$bit ? -1 : 1}]
    set moves [dict create $node [list $bit [list [list $first $slew $step] [list $second $slew [expr {-$step}]]]] \
        data [list $level {}]]
    paper::mux_inputs session $job $input $sides [dict remove $selects $select] $moves
    set away [char::direction [expr {!$level}]]
    set back [char::direction $level]
    set requests [list \
        away "trig v($node) val=$half [char::direction [expr {!$bit}]]=1 td=$from targ v(x) val=$half $away=1 td=$from" \
        back "trig v($node) val=$half [char::direction $bit]=1 td=$middle targ v(x) val=$half $back=1 td=$middle" \
        moved [char::level_request X $middle] \
        returned [char::level_request X $stop]]
    set values [char::measure session [char::transient $char::step $stop] $requests]
    dict with values {}
    if {![char::settled $moved [expr {!$level}] $vdd] || ![char::settled $returned $level $vdd]} {
        error "[dict get $session deck]: X does not follow $select between $input and $pair"
    }
    return [dict create [expr {$level ? "fall" : "rise"}] $away [expr {$level ? "rise" : "fall"}] $back]
}

# The other data pins' levels: every combination.
proc paper::side_states {pins} {
    set states [list [dict create]]
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [dict replace $state $pin 0] [dict replace $state $pin 1]
        }
        set states $next
    }
    return $states
}

# The data runs of every input and side state at a fanout, and with
# selects, the select runs of every input, select pin, level and level of
# the other pair. Returns the worst data case with its run and delay, the
# worst select-to-X delay and the transient iterations.
proc paper::mux_runs {job fanout {selects 1}} {
    set candidates {}
    set runs [dict create]
    set selectDelay ""
    set iterations 0
    foreach input [dict get $job data] {
        set session [paper::session $job fanout${fanout}_$input "[dict get $job cell] fanout $fanout from $input" \
            [paper::mux_circuit $job $input $fanout]]
        set others [lsearch -all -inline -not -exact [dict get $job data] $input]
        foreach sides [paper::side_states $others] {
            set run [paper::mux_data_run session $job $input $sides]
            set state [list $input $sides]
            dict set runs $state $run
            lappend candidates [list $state [dict get $run rise] [dict get $run fall]]
        }
        if {$selects} {
            foreach select [dict get $job select] {
                foreach level {0 1} {
                    foreach others {0 1} {
                        set delays [paper::mux_select_run session $job $input $select $level $others]
                        dict for {edge delay} $delays {
                            set selectDelay [expr {$selectDelay eq "" ? $delay : [paper::worse "select delay" $selectDelay $delay]}]
                        }
                    }
                }
            }
        }
        incr iterations [dict get $session traniter]
        char::close_session session
    }
    lassign [paper::worst_case $candidates] worst delay
    return [dict create worst $worst delay $delay run [dict get $runs $worst] select_delay $selectDelay \
        iterations $iterations]
}

proc paper::mux_cell {job} {
    variable fanout
    set runs [paper::mux_runs $job $fanout]
    set run [dict get $runs run]
    lassign [dict get $runs worst] input sides

    # FANOUT 1
    set session [paper::session $job fanout1_$input "[dict get $job cell] fanout 1 from $input" \
        [paper::mux_circuit $job $input 1]]
    set single [paper::mux_data_run session $job $input $sides]
    set iterations [expr {[dict get $runs iterations] + [dict get $session traniter]}]
    char::close_session session

    return [dict create worst [dict get $runs worst] delay [dict get $runs delay] \
        edge [expr {[dict get $run rise] >= [dict get $run fall] ? "rise" : "fall"}] \
        select_delay [dict get $runs select_delay] pin [dict get $run pin] \
        energy [paper::mux_energy $run $fanout] \
        own [dict get $run vdd] driver [dict get $run vdata] others [dict get $run vothers] \
        fanout1_delay [paper::worse "fanout-1 delay" [dict get $single rise] [dict get $single fall]] \
        fanout1_energy [paper::mux_energy $single 1] \
        iterations $iterations]
}

# A mux's energy: its own supply and its share of the data driver's, which
# charges the selected paths of all the instances that it feeds.
proc paper::shared_energy {own driver fanout} {
    paper::number "own energy" $own
    paper::number "driver energy" $driver
    return [expr {$own + double($driver) / $fanout}]
}

proc paper::mux_energy {run fanout} {
    return [paper::shared_energy [dict get $run vdd] [dict get $run vdata] $fanout]
}

proc paper::print_mux {cell figures} {
    lassign [dict get $figures worst] input sides
    puts "# $cell: worst data-to-X from $input, X [dict get $figures edge], sides [list $sides]"
    paper::print ${cell}_delay_ps [paper::ps [dict get $figures delay]]
    paper::print ${cell}_select_delay_ps [paper::ps [dict get $figures select_delay]]
    paper::print ${cell}_data_pin_ff [paper::ff [dict get $figures pin]]
    paper::print ${cell}_energy_fj [paper::fj [dict get $figures energy]]
    paper::print ${cell}_energy_own_fj [paper::fj [dict get $figures own]]
    paper::print ${cell}_energy_driver_fj [paper::fj [dict get $figures driver]]
    paper::print ${cell}_energy_others_fj [paper::fj [dict get $figures others]]
    paper::print ${cell}_fanout1_delay_ps [paper::ps [dict get $figures fanout1_delay]]
    paper::print ${cell}_fanout1_energy_fj [paper::fj [dict get $figures fanout1_energy]]
    paper::print ${cell}_iterations [dict get $figures iterations]
}

# ROUTING BUFFER
# A rises and falls through its driver; the delay runs from the A pin to X.
proc paper::buffer_cell {job} {
    set vdd [dict get $job corner vdd]
    set half [expr {$vdd / 2}]
    set slew [dict get $job fo4 slew]
    set inverter [dict get $job inverter]
    set lines [list [paper::instance x1 [dict get $job cell] [dict get $job netlist] [dict create A a X x VDD vdd VSS vss]] \
        [paper::driver data a vdata $inverter] {*}[char::pwl_source a_in] \
        [paper::instance xload $paper::inverter $inverter [dict create A x Y load_out VDD vload VSS vss] $paper::loads]]
    set session [paper::session $job buffer "[dict get $job cell] paper bench" $lines]
    set times [paper::two_edges $job]
    dict with times {}
    char::set_inputs session [dict create a_in [paper::driven 0 [list [list $first $slew 1] [list $second $slew -1]]]] {} $vdd
    set requests [list \
        rise "trig v(a) val=$half rise=1 td=$from targ v(x) val=$half rise=1 td=$from" \
        fall "trig v(a) val=$half fall=1 td=$middle targ v(x) val=$half fall=1 td=$middle" \
        high [char::level_request X $middle] \
        low [char::level_request X $stop] \
        cell_charge [char::charge_request vdd $from $stop] \
        data_charge [char::charge_request vdata $from $stop]]
    set values [char::measure session [char::transient $char::step $stop] $requests]
    set iterations [dict get $session traniter]
    char::close_session session
    dict with values {}
    if {![char::settled $high 1 $vdd] || ![char::settled $low 0 $vdd]} {
        error "[dict get $job cell]: X does not follow A"
    }
    return [dict create delay [paper::worse "A-to-X delay" $rise $fall] rise $rise fall $fall \
        own [expr {-$cell_charge * $vdd}] driver [expr {-$data_charge * $vdd}] \
        energy [expr {-($cell_charge + $data_charge) * $vdd}] iterations $iterations]
}

proc paper::print_buffer {cell figures} {
    paper::print ${cell}_delay_ps [paper::ps [dict get $figures delay]]
    paper::print ${cell}_delay_rise_ps [paper::ps [dict get $figures rise]]
    paper::print ${cell}_delay_fall_ps [paper::ps [dict get $figures fall]]
    paper::print ${cell}_energy_fj [paper::fj [dict get $figures energy]]
    paper::print ${cell}_energy_own_fj [paper::fj [dict get $figures own]]
    paper::print ${cell}_energy_driver_fj [paper::fj [dict get $figures driver]]
    paper::print ${cell}_iterations [dict get $figures iterations]
}

# BENCH
# Both cells of a pair at one corner. places gives each cell's netlist and
# the inverter's; header is signoff's, or empty for char's. The storage
# cells' output with the loads comes from the typical corner.
proc paper::bench {name corner typical fo4 typicalFo4 places header folder} {
    variable benches
    if {![dict exists $benches $name]} {
        error "unknown paper bench '$name'"
    }
    set pair [dict get $benches $name]
    foreach cell [list [dict get $pair cell] [dict get $pair kit] $paper::inverter] {
        if {![dict exists $places $cell]} {
            error "no netlist named for $cell"
        }
        paper::netlist [dict get $places $cell]
    }
    set figures [dict create]
    foreach who {cell kit} {
        set cell [dict get $pair $who]
        set netlist [dict get $places $cell]
        set inverter [dict get $places $paper::inverter]
        set job [paper::cell_job $cell $corner $fo4 $netlist $inverter $header [file join $folder $cell]]
        switch -- [dict get $job kind] {
            ff - latch {
                set chooser [paper::cell_job $cell $typical $typicalFo4 $netlist $inverter "" \
                    [file join $folder $cell choose]]
                lassign [paper::choose_output $chooser] load candidates
                puts "# $cell: loads on $load at [dict get $typical name]"
                foreach candidate $candidates {
                    lassign $candidate pin rise fall
                    paper::print ${cell}_loaded_[string tolower $pin]_clkq_ps [paper::ps [expr {max($rise, $fall)}]]
                }
                dict set job load $load
                set result [paper::storage_cell $job]
                paper::print_storage $cell $result
            }
            mux {
                set result [paper::mux_cell $job]
                paper::print_mux $cell $result
            }
            buffer {
                set result [paper::buffer_cell $job]
                paper::print_buffer $cell $result
            }
        }
        dict set figures $who $result
    }

    # RATIOS
    set ours [dict get $figures cell]
    set kit [dict get $figures kit]
    if {[dict exists $ours least_dq]} {
        paper::print dq_ratio [format %.4f [paper::ratio "D-Q" [dict get $ours least_dq] [dict get $kit least_dq]]]
        set energy [paper::energy_ratio [dict get $ours energy] [dict get $kit energy]]
        dict for {regime ratio} [dict get $energy ratios] {
            paper::print energy_ratio_$regime [format %.4f $ratio]
        }
        paper::print energy_ratio [format %.4f [dict get $energy greatest]]
    } else {
        paper::print delay_ratio [format %.4f [paper::ratio "delay" [dict get $ours delay] [dict get $kit delay]]]
        paper::print energy_ratio [format %.4f [paper::ratio "energy" [dict get $ours energy] [dict get $kit energy]]]
    }
    return $figures
}

# MAIN
proc paper::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set (signoff runs this bench)"
    }
    return $env($name)
}

proc paper::main {argv} {
    variable root
    variable benches
    variable typical
    if {[llength $argv] != 1} {
        error "usage: tclsh char/paper.tcl BENCH, one of [dict keys $benches]"
    }
    set name [lindex $argv 0]
    if {![dict exists $benches $name]} {
        error "unknown paper bench '$name', not one of [dict keys $benches]"
    }
    set cornerName [paper::environment SIGNOFF_CORNER]
    set folder [paper::environment SIGNOFF_DIR]
    set header [paper::environment SIGNOFF_HEADER]
    set netlist [paper::environment SIGNOFF_NETLIST]
    # A run without mismatch samples has no SIGNOFF_SEED, and keeps char's
    # fixed seed.
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set char::seed $::env(SIGNOFF_SEED)
    }

    set corners [char::corners [file join $root signoff dasizer.limits.toml]]
    set corner [char::corner $corners $cornerName]
    set vdd [paper::environment SIGNOFF_VDD]
    if {abs($vdd - [dict get $corner vdd]) > 1e-9} {
        error "SIGNOFF_VDD $vdd is not the supply [dict get $corner vdd] of $cornerName"
    }
    set summary [file join $root reports char summary.md]

    set pair [dict get $benches $name]
    set places [dict create [dict get $pair cell] $netlist \
        [dict get $pair kit] [file join $root build extracted [dict get $pair kit].spice] \
        $paper::inverter [file join $root build extracted $paper::inverter.spice]]
    paper::bench $name $corner [char::corner $corners $typical] [paper::fo4 $summary $cornerName] \
        [paper::fo4 $summary $typical] $places $header [file join $folder paper]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {paper::main $argv} message]} {
        puts stderr "paper: $message"
        exit 1
    }
}
