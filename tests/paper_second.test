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

# LEAST D-Q AGAINST A 1 PS SWEEP
# The bench's least-D-Q search on cfg_dffms_1 (the setup part of char's
# search, through the paper bench's probe), against a deck written here
# apart from char/paper.tcl that sweeps the data-to-clock time of the
# drivers' inputs in 1 ps steps with the same drivers and loads, each point
# a whole run from time 0 whose clock pulse first stores the opposite value.
proc bench_least {edge} {
    global fo4
    set job [dict replace [flop_job] edge $edge]
    set ramp [char::ramp [dict get $job clock_slew]]
    set delay [dict get $fo4 delay]
    set ::char::search_session [paper::probe_session $job]
    set probe [list paper::search_probe ::char::search_session $job]
    set setup [char::search::setup $probe [char::search::near_end $delay $ramp] \
        [char::search::reach $delay [char::ramp [dict get $job data_slew]] $ramp] $delay 1]
    char::close_session ::char::search_session
    return [list [dict get $setup least] [dict get $setup least_time]]
}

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
        ".param before=50p edge=2.5n ramp=[format %.6g $ramp]" \
        "Vdd vdd 0 $vdd" "Vss vss 0 0" "Vdata vdata 0 $vdd" "Vclock vclock 0 $vdd" "Vload vload 0 $vdd" \
        "x1 $ports cfg_dffms_1" \
        "xdata d d_in vdata vss sg13g2_inv_1" \
        "xclock clk clk_in vclock vss sg13g2_inv_1" \
        "xload load_out q vload vss sg13g2_inv_1 m=14" \
        "Vclk_in clk_in 0 pwl(0 $vdd 0.2n $vdd 0.22n 0 0.62n 0 0.64n $vdd {edge-ramp/2} $vdd {edge+ramp/2} 0)" \
        "Vd_in d_in 0 pwl(0 $high {edge-before-ramp/2} $high {edge-before+ramp/2} $low)" \
        ".control" "set num_threads=1" "foreach t $times" "alterparam before = \$t" "reset" \
        "tran 2p 4n" \
        "meas tran d_cross when v(d)=[expr {$vdd / 2}] $qRise=1 td=1.5n" \
        "meas tran q_cross when v(q)=[expr {$vdd / 2}] $qRise=1 td=1.5n" \
        "meas tran qn_cross when v(qn)=[expr {$vdd / 2}] $qnRise=1 td=1.5n" \
        "echo \"@@ \$t \$&d_cross \$&q_cross \$&qn_cross\"" "end" ".endc" ".end"]
    char::write_lines $path $lines
}

proc sweep_least {edge around} {
    global work
    set folder [char::folder [file join $work sweep_$edge]]
    set centre [expr {round($around * 1e12)}]
    set times [lmap k [lsort -integer [list {*}[lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {$centre - $k}}] \
        {*}[lmap k {1 2 3 4 5 6 7 8 9 10} {expr {$centre + $k}}]]] {string cat $k p}]
    set deck [sweep_deck [file join $folder sweep.sp] $edge $times]
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b sweep.sp 2>@1} output]
    cd $here
    set points {}
    foreach line [split $output \n] {
        if {![regexp {^@@ (\S+) (\S+) (\S+) (\S+)$} $line -> time data q qn]} continue
        foreach value [list $data $q $qn] {
            if {![string is double -strict $value]} {
                error "sweep point $time: crossing '$value'"
            }
        }
        lappend points [list $time [expr {max($q, $qn) - $data}]]
    }
    if {[llength $points] != [llength $times]} {
        error "sweep: [llength $points] points of [llength $times] (status $status)"
    }
    set least [lindex [lsort -real -index 1 $points] 0]
    if {[lindex $least 0] in [list [lindex $times 0] [lindex $times end]]} {
        error "sweep: the least D-Q lies at an end of the sweep, [lindex $least 0]"
    }
    return [lindex $least 1]
}

foreach edge {1 0} name {rise fall} {
    test paper-second-least-dq-$name "cfg_dffms_1's least D-Q, D $name, against a 1 ps sweep, within 2 ps" -body {
        lassign [bench_least $edge] least time
        set swept [sweep_least $edge $time]
        set difference [expr {($least - $swept) * 1e12}]
        if {abs($difference) > 2} {
            error "bench [paper::ps $least] ps, sweep [paper::ps $swept] ps"
        }
        format %.0f [expr {abs($difference) <= 2}]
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
# rmux4_1's data runs at fanout 4 give the worst case; its shared energy
# (own supply and a quarter of the driver's) must lie within 2% of the four
# instances' supplies and the driver's together over four.
set muxJob [paper::cell_job rmux4_1 $corner $fo4 [file join $extracted rmux4_1.spice] $inverter "" \
    [file join $work rmux4_1]]
set muxRuns [paper::mux_runs $muxJob 4 0]
set muxRun [dict get $muxRuns run]

test paper-second-shared-energy {the shared energy against all four instances and the driver over four, within 2%} -body {
    set shared [paper::shared_energy [dict get $muxRun vdd] [dict get $muxRun vdata] 4]
    set together [expr {([dict get $muxRun vdd] + [dict get $muxRun vothers] + [dict get $muxRun vdata]) / 4}]
    if {abs($shared / $together - 1) > 0.02} {
        error "shared [paper::fj $shared] fJ against [paper::fj $together] fJ"
    }
    expr {abs($shared / $together - 1) <= 0.02}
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
