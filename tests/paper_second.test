source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char paper.tcl]
source [file join $root tests liberty_tables.tcl]

# SECOND SIMULATIONS AND HAND CALCULATIONS OF THE PAPER BENCH
# Each kind of figure that the paper benches print and signoff does not
# simulate again is compared once at typ_1p20V_25C, on the netlists that
# signoff extract wrote into build/extracted, with char's header of the
# corner.
set work [file join $scratch paper_second]
file delete -force $work
file mkdir $work
set corner [char::corner [char::corners [file join $root signoff dasizer.limits.toml]] typ_1p20V_25C]
set vdd [dict get $corner vdd]
set fo4 [paper::fo4 [file join $root reports char summary.md] typ_1p20V_25C]
set extracted [file join $root build extracted]
set inverter [file join $extracted sg13g2_inv_1.spice]

proc flop_job {} {
    global corner fo4 extracted inverter work
    set job [paper::cell_job cfg_dffms_1 $corner $fo4 [file join $extracted cfg_dffms_1.spice] $inverter "" \
        [file join $work cfg_dffms_1]]
    return [dict replace $job load Q]
}

# LEAST D-Q, SETUP AND PUSH-OUT AGAINST A 1 PS SWEEP
# The bench's least-D-Q search on cfg_dffms_1 (the setup part of char's
# search, through the paper bench's probe), against a deck written here
# apart from char/paper.tcl that sweeps the data-to-clock time of the
# drivers' inputs in 1 ps steps with the same drivers and loads, each point
# a whole run from time 0 whose clock pulse first stores the opposite value.
proc sweep_deck {path edge times} {
    global corner extracted inverter fo4 vdd
    set cellNetlist [file join $extracted cfg_dffms_1.spice]
    set ramp [expr {[dict get $fo4 slew] / 0.6}]
    set ports [lmap port [char::ports $cellNetlist cfg_dffms_1] {string tolower $port}]
    set high [expr {$edge ? $vdd : 0}]
    set low [expr {$edge ? 0 : $vdd}]
    set qRise [expr {$edge ? "rise" : "fall"}]
    set qnRise [expr {$edge ? "fall" : "rise"}]
    set lines [list "* cfg_dffms_1 D-Q against data-to-clock time, 1 ps steps" \
        ".lib cornerMOSlv.lib [dict get $corner section]" ".temp [dict get $corner temp]" \
        ".include $cellNetlist" ".include $inverter" ".options reltol=1e-4 trtol=1" \
        ".param before=50p edge=3n ramp=[format %.6g $ramp]" \
        "Vdd vdd 0 $vdd" "Vss vss 0 0" "Vdata vdata 0 $vdd" "Vclock vclock 0 $vdd" "Vload vload 0 $vdd" \
        "x1 $ports cfg_dffms_1" \
        "xdata d d_in vdata vss sg13g2_inv_1" \
        "xclock clk clk_in vclock vss sg13g2_inv_1" \
        "xload load_out q vload vss sg13g2_inv_1 m=14" \
        "Vclk_in clk_in 0 pwl(0 $vdd 0.2n $vdd 0.22n 0 0.62n 0 0.64n $vdd {edge-ramp/2} $vdd {edge+ramp/2} 0)" \
        "Vd_in d_in 0 pwl(0 $high {edge-before-ramp/2} $high {edge-before+ramp/2} $low)" \
        ".control" "set num_threads=1" "foreach t $times" "alterparam before = \$t" "reset" \
        "tran 2p 4.5n" \
        "meas tran d_cross when v(d)=[expr {$vdd / 2}] $qRise=1 td=1.5n" \
        "meas tran q_cross when v(q)=[expr {$vdd / 2}] $qRise=1 td=1.5n" \
        "meas tran qn_cross when v(qn)=[expr {$vdd / 2}] $qnRise=1 td=1.5n" \
        "meas tran clk_cross when v(clk)=[expr {$vdd / 2}] rise=1 td=1.5n" \
        "echo \"@@ \$t \$&d_cross \$&q_cross \$&qn_cross \$&clk_cross\"" "end" ".endc" ".end"]
    char::write_lines $path $lines
}

# Each point of the sweep at the pins: data-to-clock, D-Q and Clk-Q (the
# later output), with a point of early data 8 FO4 out.
proc sweep {edge around} {
    global work fo4
    set folder [char::folder [file join $work sweep_$edge]]
    set centre [expr {round($around * 1e12)}]
    set early [expr {round(($around + 8 * [dict get $fo4 delay]) * 1e12)}]
    set times {}
    for {set k -10} {$k <= 10} {incr k} {
        lappend times [expr {$centre + $k}]p
    }
    lappend times ${early}p
    set deck [sweep_deck [file join $folder sweep.sp] $edge $times]
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b sweep.sp 2>@1} output]
    cd $here
    set points {}
    foreach line [split $output \n] {
        if {![regexp {^@@ (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> time data q qn clock]} continue
        foreach value [list $data $q $qn $clock] {
            if {![string is double -strict $value]} {
                error "sweep point $time: crossing '$value'"
            }
        }
        set later [expr {max($q, $qn)}]
        lappend points [dict create time $time data_clock [expr {$clock - $data}] dq [expr {$later - $data}] \
            clkq [expr {$later - $clock}]]
    }
    if {[llength $points] != [llength $times]} {
        error "sweep: [llength $points] points of [llength $times] (status $status)"
    }
    return $points
}

# The sweep's least D-Q, not at an end of the 1 ps points.
proc sweep_least {points} {
    set fine [lrange $points 0 end-1]
    set least [lindex [lsort -real -command {apply {{a b} {expr {[dict get $a dq] < [dict get $b dq] ? -1 : 1}}}} $fine] 0]
    if {$least eq [lindex $fine 0] || $least eq [lindex $fine end]} {
        error "sweep: the least D-Q lies at an end of the sweep, [dict get $least time]"
    }
    return $least
}

# The setup of the sweep: the data-to-clock time at the pins of the point
# nearest the clock whose D-Q lies within 1 ps of the sweep's least.
proc sweep_setup {points} {
    set least [dict get [sweep_least $points] dq]
    set nearest [lindex [lsort -real -command {apply {{a b} {expr {[dict get $a data_clock] < [dict get $b data_clock] ? -1 : 1}}}} \
        [lrange $points 0 end-1]] 0]
    if {[dict get $nearest dq] <= $least + 1e-12} {
        error "sweep: the point nearest the clock still lies within 1 ps of the least"
    }
    set setup ""
    foreach point [lrange $points 0 end-1] {
        if {[dict get $point dq] <= $least + 1e-12 && ($setup eq "" || [dict get $point data_clock] < $setup)} {
            set setup [dict get $point data_clock]
        }
    }
    return $setup
}

# Clk-Q of the sweep at a data-to-clock time, between its two nearest points.
proc sweep_clkq {points time} {
    set fine [lsort -real -command {apply {{a b} {expr {[dict get $a data_clock] < [dict get $b data_clock] ? -1 : 1}}}} \
        [lrange $points 0 end-1]]
    foreach low [lrange $fine 0 end-1] high [lrange $fine 1 end] {
        set t0 [dict get $low data_clock]
        set t1 [dict get $high data_clock]
        if {$time >= $t0 && $time <= $t1} {
            set share [expr {($time - $t0) / ($t1 - $t0)}]
            return [expr {[dict get $low clkq] + $share * ([dict get $high clkq] - [dict get $low clkq])}]
        }
    }
    error "sweep: [paper::ps $time] ps lies outside the sweep"
}

# The bench's figures of a data edge, read at the pins as the bench reads
# them: the least D-Q, the setup and the push-out over the probe one FO4
# past the bracket's far end.
proc bench_figures {edge} {
    global fo4
    set job [dict replace [flop_job] edge $edge]
    set ramp [char::ramp [dict get $job clock_slew]]
    set delay [dict get $fo4 delay]
    set ::char::search_session [paper::probe_session $job]
    set probe [list paper::search_probe ::char::search_session $job]
    set setup [char::search::setup $probe [char::search::near_end $delay $ramp] \
        [char::search::reach $delay [char::ramp [dict get $job data_slew]] $ramp] $delay 1]
    char::close_session ::char::search_session
    set atSetup [paper::crossings $job $edge [dict get $setup setup]]
    set early [paper::crossings $job $edge [expr {[dict get $setup far] + $delay}]]
    return [dict create least [dict get $setup least] least_time [dict get $setup least_time] \
        setup [dict get $atSetup data_clock] \
        pushout [expr {[dict get $atSetup clock_output] - [dict get $early clock_output]}]]
}

foreach edge {1 0} name {rise fall} {
    set bench [bench_figures $edge]
    set points [sweep $edge [dict get $bench least_time]]

    test paper-second-least-dq-$name "cfg_dffms_1's least D-Q, D $name, against a 1 ps sweep, within 2 ps" -body {
        set swept [dict get [sweep_least $points] dq]
        if {abs([dict get $bench least] - $swept) > 2e-12} {
            error "bench [paper::ps [dict get $bench least]] ps, sweep [paper::ps $swept] ps"
        }
        expr {abs([dict get $bench least] - $swept) <= 2e-12}
    } -result 1

    test paper-second-setup-$name "cfg_dffms_1's setup at the pins, D $name, against the sweep, within 2 ps" -body {
        set swept [sweep_setup $points]
        if {abs([dict get $bench setup] - $swept) > 2e-12} {
            error "bench [paper::ps [dict get $bench setup]] ps, sweep [paper::ps $swept] ps"
        }
        expr {abs([dict get $bench setup] - $swept) <= 2e-12}
    } -result 1

    # The sweep's Clk-Q at the bench's setup, less its Clk-Q with early data.
    test paper-second-pushout-$name "cfg_dffms_1's Clk-Q push-out, D $name, against the sweep, within 1 ps" -body {
        set swept [expr {[sweep_clkq $points [dict get $bench setup]] - [dict get [lindex $points end] clkq]}]
        if {abs([dict get $bench pushout] - $swept) > 1e-12} {
            error "bench [paper::ps [dict get $bench pushout]] ps, sweep [paper::ps $swept] ps"
        }
        expr {abs([dict get $bench pushout] - $swept) <= 1e-12}
    } -result 1
}

# ENERGY PER CYCLE OVER EIGHT CYCLES
# The bench's run of two cycles against the same deck run over eight cycles
# and averaged, within 2%.
set job [flop_job]
set session [paper::session $job energy "cfg_dffms_1 energy check" [paper::storage_circuit $job]]
set two [paper::clock_run session $job active]
set eight [paper::clock_run session $job active 8]
set hold0 [paper::clock_run session $job hold0]
char::close_session session

test paper-second-energy-eight-cycles {activity 1: two cycles against eight, within 2%} -body {
    set ratio [expr {[dict get $two total] / [dict get $eight total]}]
    if {abs($ratio - 1) > 0.02} {
        error "[paper::fj [dict get $two total]] fJ against [paper::fj [dict get $eight total]] fJ"
    }
    expr {abs($ratio - 1) <= 0.02}
} -result 1

# CLOCK DRIVER'S ENERGY
# At zero activity the clock driver charges the CLK pin and its own output
# once a cycle: C V^2 of the CLK pin capacitance of the typical Liberty,
# plus the energy of one cycle of the same driver with its output open (a
# run of a deck written here), within 25%.
proc open_driver_energy {} {
    global work corner inverter fo4 vdd
    set folder [char::folder [file join $work driver]]
    set ramp [expr {[dict get $fo4 slew] / 0.6}]
    set lines [list "* sg13g2_inv_1 with its output open, one clock cycle" \
        ".lib cornerMOSlv.lib [dict get $corner section]" ".temp [dict get $corner temp]" \
        ".include $inverter" ".options reltol=1e-4 trtol=1" \
        "Vclock vclock 0 $vdd" "Vss vss 0 0" "xclock clk clk_in vclock vss sg13g2_inv_1" \
        "Vclk_in clk_in 0 pwl(0 $vdd [expr {0.5e-9 - $ramp / 2}] $vdd [expr {0.5e-9 + $ramp / 2}] 0\
            [expr {1.5e-9 - $ramp / 2}] 0 [expr {1.5e-9 + $ramp / 2}] $vdd)" \
        ".control" "set num_threads=1" "tran 2p 2.5n" "meas tran charge integ i(vclock) from=0.2n to=2.4n" \
        "echo \"@@ \$&charge\"" ".endc" ".end"]
    char::write_lines [file join $folder driver.sp] $lines
    set here [pwd]
    cd $folder
    catch {exec env PDK=ihp-sg13g2 ngspice -b driver.sp 2>@1} output
    cd $here
    if {![regexp -line {^@@ (\S+)$} $output -> charge] || ![string is double -strict $charge]} {
        error "no charge of the open driver"
    }
    return [expr {-$charge * $vdd}]
}

test paper-second-clock-driver {the clock driver's energy at zero activity against C V^2, within 25%} -body {
    set library [liberty_library [file join $root lib dasizer_typ_1p20V_25C.lib]]
    set pin [liberty_group [liberty_group $library cell cfg_dffms_1 lib/dasizer_typ_1p20V_25C.lib] pin CLK cfg_dffms_1]
    set capacitance [expr {[liberty_attribute $pin capacitance] * 1e-12}]
    set hand [expr {$capacitance * $vdd * $vdd + [open_driver_energy]}]
    set bench [dict get $hold0 vclock]
    if {abs($bench / $hand - 1) > 0.25} {
        error "bench [paper::fj $bench] fJ against [paper::fj $hand] fJ"
    }
    expr {abs($bench / $hand - 1) <= 0.25}
} -result 1

# THE MUX'S SHARED ENERGY AND ITS DELAY
# The bench's shared energy (its own supply and a quarter of the driver's,
# as paper::mux_energy prints it) against a deck written here: the driver
# and four instances, each on its own supply, with every supply's energy
# over the same edges divided by four, within 2%. rmux4_1 runs at its worst
# case, sg13g2_mux4_1 from A0 with the other data pins low. A driver charged
# whole to one instance must fail the same comparison.
proc fanout_energy {cell input sides times} {
    global work corner extracted inverter fo4 vdd
    set netlist [file join $extracted $cell.spice]
    set folder [char::folder [file join $work fanout_$cell]]
    set ramp [expr {[dict get $fo4 slew] / 0.6}]
    set index [string index $input 1]
    set levels [dict create S0 [expr {$index & 1}] S1 [expr {$index >> 1}]]
    dict for {pin level} $sides {
        dict set levels $pin $level
    }
    set lines [list "* $cell at fanout 4, every supply apart" \
        ".lib cornerMOSlv.lib [dict get $corner section]" ".temp [dict get $corner temp]" \
        ".include $netlist" ".include $inverter" ".options reltol=1e-4 trtol=1" \
        "Vss vss 0 0" "Vdata vdata 0 $vdd" "Vload vload 0 $vdd" "xdata data data_in vdata vss sg13g2_inv_1"]
    dict for {pin level} $levels {
        lappend lines "V[string tolower $pin] [string tolower $pin] 0 [expr {$level * $vdd}]"
    }
    for {set n 1} {$n <= 4} {incr n} {
        set nodes [lmap port [char::ports $netlist $cell] {
            switch -- $port {
                VDD { string cat vdd$n }
                VSS { string cat vss }
                X { string cat x$n }
                default { expr {$port eq $input ? "data" : [string tolower $port]} }
            }
        }]
        lappend lines "Vdd$n vdd$n 0 $vdd" "x$n $nodes $cell" "xload$n load$n x$n vload vss sg13g2_inv_1 m=14"
    }
    dict with times {}
    lappend lines "Vdata_in data_in 0 pwl(0 $vdd [expr {$first - $ramp / 2}] $vdd [expr {$first + $ramp / 2}] 0\
            [expr {$second - $ramp / 2}] 0 [expr {$second + $ramp / 2}] $vdd)" \
        ".control" "set num_threads=1" "tran 20p [expr {$stop + 50e-12}]"
    set names {vdata vdd1 vdd2 vdd3 vdd4}
    foreach name $names {
        lappend lines "meas tran $name integ i($name) from=$from to=$stop"
    }
    lappend lines "echo \"@@ [join [lmap name $names {string cat {$&} $name}] { }]\"" ".endc" ".end"
    char::write_lines [file join $folder fanout.sp] $lines
    set here [pwd]
    cd $folder
    catch {exec env PDK=ihp-sg13g2 ngspice -b fanout.sp 2>@1} output
    cd $here
    if {![regexp -line {^@@ (.*)$} $output -> charges] || [llength $charges] != 5} {
        error "no charges from the fanout deck of $cell"
    }
    set total 0.0
    foreach charge $charges {
        if {![string is double -strict $charge]} {
            error "fanout deck of $cell: charge '$charge'"
        }
        set total [expr {$total - $charge * $vdd}]
    }
    return $total
}

set muxJob [paper::cell_job rmux4_1 $corner $fo4 [file join $extracted rmux4_1.spice] $inverter "" \
    [file join $work rmux4_1]]
set muxRuns [paper::mux_runs $muxJob 4 0]
set muxRun [dict get $muxRuns run]
set kitJob [paper::cell_job sg13g2_mux4_1 $corner $fo4 [file join $extracted sg13g2_mux4_1.spice] $inverter "" \
    [file join $work sg13g2_mux4_1]]
set session [paper::session $kitJob fanout4_A0 "sg13g2_mux4_1 fanout 4 from A0" [paper::mux_circuit $kitJob A0 4]]
set kitSides {A1 0 A2 0 A3 0}
set kitRun [paper::mux_data_run session $kitJob A0 $kitSides]
char::close_session session

foreach {cell job run state} [list rmux4_1 $muxJob $muxRun [dict get $muxRuns worst] \
        sg13g2_mux4_1 $kitJob $kitRun [list A0 $kitSides]] {
    lassign $state input sides
    set separate [expr {[fanout_energy $cell $input $sides [paper::two_edges $job]] / 4}]

    test paper-second-shared-energy-$cell "$cell's shared energy against the driver and four instances over four, within 2%" -body {
        set shared [paper::mux_energy $run 4]
        if {abs($shared / $separate - 1) > 0.02} {
            error "bench [paper::fj $shared] fJ against [paper::fj $separate] fJ"
        }
        expr {abs($shared / $separate - 1) <= 0.02}
    } -result 1

    test paper-second-whole-driver-$cell "$cell: the whole driver charged to one instance fails the comparison" -body {
        expr {abs([paper::mux_energy $run 1] / $separate - 1) > 0.02}
    } -result 1
}

# rmux4_1's delay from its data pin to X in its worst case against its own
# table in the typical Liberty at the pin's slew on the bench and the bench
# load, within 5%.
test paper-second-mux-pin-delay {rmux4_1 from the pin at the bench's pin slew against its table, within 5%} -body {
    lassign [dict get $muxRuns worst] input sides
    set edge [expr {[dict get $muxRun rise] >= [dict get $muxRun fall] ? "rise" : "fall"}]
    set ours [file join $root lib dasizer_typ_1p20V_25C.lib]
    set table [liberty_table $ours rmux4_1 X $input combinational cell_$edge]
    set hand [expr {[interpolate $table [expr {[dict get $muxRun pin_slew $edge] * 1e9}] \
        [expr {[dict get $fo4 load] * 1e12}]] * 1e-9}]
    set bench [dict get $muxRun pin_delay $edge]
    if {abs($bench / $hand - 1) > 0.05} {
        error "bench [paper::ps $bench] ps against [paper::ps $hand] ps ($input, X $edge)"
    }
    expr {abs($bench / $hand - 1) <= 0.05}
} -result 1

# The worst data-to-X delay against the typical Liberty: the kit's
# sg13g2_inv_1 tables at the FO4 slope and four of rmux4_1's data pin
# capacitances, then rmux4_1's table at the driver's output slew and the
# bench load, within 5%.
test paper-second-mux-delay {the worst data-to-X at fanout 4 against the Liberty tables, within 5%} -body {
    lassign [dict get $muxRuns worst] input sides
    set edge [expr {[dict get $muxRun rise] >= [dict get $muxRun fall] ? "rise" : "fall"}]
    set ours [file join $root lib dasizer_typ_1p20V_25C.lib]
    set kit [char::kit_liberty $corner]
    set library [liberty_library $ours]
    set pin [liberty_group [liberty_group $library cell rmux4_1 $ours] pin $input rmux4_1]
    set capacitance [liberty_attribute $pin ${edge}_capacitance]
    set slew [expr {[dict get $fo4 slew] * 1e9}]
    set load [expr {4 * $capacitance}]
    set driverDelay [interpolate [liberty_table $kit sg13g2_inv_1 Y A combinational cell_$edge] $slew $load]
    set driverSlew [interpolate [liberty_table $kit sg13g2_inv_1 Y A combinational ${edge}_transition] $slew $load]
    set muxDelay [interpolate [liberty_table $ours rmux4_1 X $input combinational cell_$edge] \
        $driverSlew [expr {[dict get $fo4 load] * 1e12}]]
    set hand [expr {($driverDelay + $muxDelay) * 1e-9}]
    set bench [dict get $muxRuns delay]
    if {abs($bench / $hand - 1) > 0.05} {
        error "bench [paper::ps $bench] ps against [paper::ps $hand] ps ($input, X $edge)"
    }
    expr {abs($bench / $hand - 1) <= 0.05}
} -result 1

cleanupTests
