source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char paper.tcl]
source [file join $root tests stub_ngspice.tcl]

set here [file join $cases paper]
set typical {name typ_1p20V_25C process tt vdd 1.2 temp 25 section mos_tt}
set fo4 {delay 64e-12 slew 66.2e-12 load 40.14e-15}

# RATIOS
# The made-up case of the specification's review: ours 50, 10 and 12 fJ at
# activity 1, holding 0 and holding 1 against the kit's 60, 8 and 13 fJ.
# The ratios are 0.833, 1.25 and 0.923, and the greatest is 1.25.
proc energies {active hold0 hold1} {
    return [dict create active [expr {$active * 1e-15}] hold0 [expr {$hold0 * 1e-15}] hold1 [expr {$hold1 * 1e-15}]]
}

test paper-energy-ratio-greatest {the greatest of the three regimes' ratios} -body {
    format %.4f [dict get [paper::energy_ratio [energies 50 10 12] [energies 60 8 13]] greatest]
} -result 1.2500

test paper-energy-ratio-greatest-active {the greatest in another regime, the other order of sizes} -body {
    format %.4f [dict get [paper::energy_ratio [energies 72 8 12] [energies 60 10 13]] greatest]
} -result 1.2000

test paper-energy-ratio-greatest-hold1 {the greatest in the last regime} -body {
    format %.4f [dict get [paper::energy_ratio [energies 50 8 15] [energies 60 10 12]] greatest]
} -result 1.2500

test paper-energy-ratio-kit-missing {a regime that the kit lacks gives no ratio} -body {
    paper::energy_ratio [energies 50 10 12] [dict remove [energies 60 8 13] hold1]
} -returnCodes error -result {energy ratio: kit has no energy for hold1}

test paper-energy-ratio-kit-zero {a zero energy of the kit gives no ratio} -body {
    paper::energy_ratio [energies 50 10 12] [energies 60 0 13]
} -returnCodes error -result {ratio energy hold0: the kit's figure is 0.0}

test paper-ratio {ours over the kit's} -body {
    format %.4f [paper::ratio delay 426.42e-12 351.76e-12]
} -result 1.2122

test paper-ratio-kit-missing {an empty kit figure gives no ratio} -body {
    paper::ratio delay 426.42e-12 ""
} -returnCodes error -result {figure delay (kit) is '', not a number}

test paper-ratio-kit-zero {a zero kit figure gives no ratio} -body {
    paper::ratio delay 426.42e-12 0
} -returnCodes error -result {ratio delay: the kit's figure is 0}

test paper-ratio-kit-nan {a kit figure that ngspice printed as nan gives no ratio} -body {
    paper::ratio delay 426.42e-12 nan
} -returnCodes error -result {figure delay (kit) is 'nan', not a number}

test paper-ratio-ours-missing {an empty figure of ours gives no ratio} -body {
    paper::ratio delay "" 351.76e-12
} -returnCodes error -result {figure delay (ours) is '', not a number}

test paper-print-nan {a figure that is not a number is never printed} -body {
    paper::print dq_ratio nan
} -returnCodes error -result {figure dq_ratio is 'nan', not a number}

test paper-print-inf {an infinite figure is never printed} -body {
    paper::print dq_ratio inf
} -returnCodes error -result {figure dq_ratio is 'inf', not a number}

# SHARED ENERGY
test paper-shared-energy {a mux's own supply and a quarter of the driver's} -body {
    paper::fj [paper::shared_energy 72e-15 64e-15 4]
} -result 88.000

test paper-shared-energy-missing {a missing driver energy gives no shared energy} -body {
    paper::shared_energy 72e-15 "" 4
} -returnCodes error -result {figure driver energy is '', not a number}

# WORSE OF
test paper-worse {the greater, first larger} -body {
    paper::worse D-Q 437.16e-12 360.35e-12
} -result 4.3716e-10

test paper-worse-reversed {the greater, second larger} -body {
    paper::worse D-Q 360.35e-12 437.16e-12
} -result 4.3716e-10

test paper-worse-missing {a missing edge gives no worse-of} -body {
    paper::worse D-Q 360.35e-12 ""
} -returnCodes error -result {figure D-Q is '', not a number}

# SLOWER OUTPUT
test paper-slower-output {the output whose slower edge is the slowest} -body {
    paper::slower_output {{Q 376e-12 350e-12} {QN 338e-12 330e-12}}
} -result Q

test paper-slower-output-reversed {the same outputs in the other order} -body {
    paper::slower_output {{QN 338e-12 330e-12} {Q 376e-12 350e-12}}
} -result Q

test paper-slower-output-falling {the slower edge of the other output decides} -body {
    paper::slower_output {{Q 300e-12 350e-12} {QN 338e-12 351e-12}}
} -result QN

test paper-slower-output-tie {a tie keeps the first} -body {
    paper::slower_output {{QN 338e-12 350e-12} {Q 350e-12 300e-12}}
} -result QN

test paper-slower-output-missing {a missing delay stops the choice} -body {
    paper::slower_output {{Q 376e-12 ""} {QN 338e-12 330e-12}}
} -returnCodes error -result {side state {Q}: delay '' is not a number}

# WORST INPUT AND SIDE STATE
test paper-worst-case {the worst input and side state with its delay} -body {
    paper::worst_case {{{A0 {A1 0}} 300e-12 310e-12} {{A2 {A1 1}} 320e-12 305e-12} {{A1 {A0 0}} 290e-12 315e-12}}
} -result {{A2 {A1 1}} 3.2e-10}

test paper-worst-case-reversed {the same cases in the other order} -body {
    paper::worst_case {{{A1 {A0 0}} 290e-12 315e-12} {{A2 {A1 1}} 320e-12 305e-12} {{A0 {A1 0}} 300e-12 310e-12}}
} -result {{A2 {A1 1}} 3.2e-10}

test paper-worst-case-falling {a falling edge can be the worst} -body {
    paper::worst_case {{{A0 {A1 0}} 300e-12 330e-12} {{A2 {A1 1}} 320e-12 305e-12}}
} -result {{A0 {A1 0}} 3.3e-10}

test paper-side-states {every level of the other data pins} -body {
    llength [paper::side_states {A1 A2 A3}]
} -result 8

test paper-selection {the selects that pick A2 (X = A2 when S0 low and S1 high)} -body {
    paper::selection {cell rmux4_1 data {A0 A1 A2 A3}} A2
} -result {S0 0 S1 1}

test paper-selection-unknown {a pin that is no data pin} -body {
    paper::selection {cell rmux4_1 data {A0 A1 A2 A3}} S0
} -returnCodes error -result {S0 is not a data pin of rmux4_1}

# INPUTS
test paper-kit-netlist-missing {a bench whose kit netlist is missing fails with its path} -body {
    set places [dict create cfg_dffms_1 [file join $here inverter.spice] \
        sg13g2_dfrbp_1 [file join $here nokit.spice] sg13g2_inv_1 [file join $here inverter.spice]]
    catch {paper::bench dffms $typical $typical $fo4 $fo4 $places "" [file join $scratch paper missing]} message
    set message
} -match glob -result "*tests/cases/paper/nokit.spice*"

test paper-unknown-bench {a bench that is not one of the four} -body {
    paper::bench nokit $typical $typical $fo4 $fo4 {} "" [file join $scratch paper unknown]
} -returnCodes error -result {unknown paper bench 'nokit'}

# The reader is char's summary reader, whose garbled and missing cases are
# in tests/char.test.
test paper-fo4 {the corner's FO4 row, in s and F} -body {
    dict map {key value} [paper::fo4 [file join $cases char summary.md] typ_1p20V_25C] {format %.4g $value}
} -result {delay 6.4e-11 slew 6.62e-11 load 4.014e-14}

test paper-fo4-missing-corner {a corner without a row} -body {
    paper::fo4 [file join $cases char summary.md] fast_1p32V_m40C
} -returnCodes error -result {no FO4 of corner fast_1p32V_m40C in the characterisation summary}

# DECK LINES
test paper-instance {the ports in the netlist's order, a multiplier} -body {
    paper::instance xload sg13g2_inv_1 [file join $here inverter.spice] {A q Y load_out VDD vload VSS vss} 14
} -result {xload load_out q vload vss sg13g2_inv_1 m=14}

test paper-driven {a driver's input moves opposite to its pin} -body {
    paper::driven 0 {{1e-9 66e-12 1} {2e-9 66e-12 -1}}
} -result {1 {{1e-9 66e-12 -1} {2e-9 66e-12 1}}}

# SEARCH PROBE
# A probe on the stub session: D-Q is the later output's crossing less the
# data pin's, and the record keeps the pins' data-to-clock time, Clk-Q and
# the opposite transition's time after the clock.
set probeJob [dict create name cfg_dffms_1 cell cfg_dffms_1 kind ff data D clock CLK \
    functions {Q IQ QN IQN} corner $typical fo4 $fo4 edge 1 data_slew 66.2e-12 clock_slew 66.2e-12]

proc probe_measures {q} {
    return [dict create data_cross 1.00e-9 clock_cross 1.05e-9 opposite_cross 1.20e-9 \
        cross_q $q cross_qn 1.40e-9 start_q 0 start_qn 1.2 level_q 1.2 level_qn 0]
}

test paper-probe-crossings {D-Q and the record at the pins} -body {
    set session [stub_ngspice::session [probe_measures 1.45e-9]]
    set result [paper::search_probe session $probeJob 50e-12 150e-12]
    set record [paper::crossings $probeJob 1 50e-12 150e-12]
    list [paper::ps [dict get $result dq]] [dict map {key value} $record {paper::ps $value}]
} -result {450.00 {data_clock 50.00 clock_output 400.00 dq 450.00 clock_opposite 150.00}}

test paper-probe-later-output {the later of the two outputs sets D-Q} -body {
    set session [stub_ngspice::session [probe_measures 1.35e-9]]
    paper::ps [dict get [paper::search_probe session $probeJob 50e-12] dq]
} -result 400.00

test paper-probe-missing-crossing {a capture without an output's crossing stops the search} -body {
    set session [stub_ngspice::session [dict remove [probe_measures 1.45e-9] cross_q]]
    paper::search_probe session $probeJob 50e-12
} -returnCodes error -result {stub.sp: a capture at 50.00 ps without its crossings}

test paper-probe-no-record {a time that no capturing probe took} -body {
    paper::crossings $probeJob 1 51e-12
} -returnCodes error -result {cfg_dffms_1: no capturing probe at 51.00 ps}

# CYCLES
test paper-cycles-short {a run that ends before its last cycle fails} -body {
    paper::check_cycles {1.2 0.0 ""} {1 0 1} 1.2 run
} -returnCodes error -result {run: the run ended before its last whole cycle}

test paper-cycles-fewer {fewer boundaries than the stated cycles fail} -body {
    paper::check_cycles {1.2 0.0} {1 0 1} 1.2 run
} -returnCodes error -result {run: 2 cycle boundaries measured against 3}

test paper-cycles-lost {a capture lost at a boundary fails} -body {
    paper::check_cycles {1.2 1.2 1.2} {1 0 1} 1.2 run
} -returnCodes error -result {run: the output is not at its stored level at a cycle boundary}

test paper-cycles-whole {an energy run needs a whole number of cycles} -body {
    paper::clock_times 64e-12 1.5
} -returnCodes error -result {an energy run needs a whole number of cycles, not '1.5'}

test paper-cycles-window {the window spans the stated cycles and starts before the second edge} -body {
    set times [paper::clock_times 64e-12 2]
    list [paper::ps [expr {[dict get $times to] - [dict get $times from]}]] \
        [paper::ps [expr {[lindex [dict get $times edges] 1] - [dict get $times from]}]]
} -result {4096.00 768.00}

# A run on the stub session whose ngspice stopped before the last cycle
# boundary: the level there comes back empty, and the run fails.
proc clock_measures {job levels} {
    set measures [dict create vdd -60e-15 vdata -2.5e-15 vclock -10e-15]
    foreach {pin function} [dict get $job functions] {
        set node [string tolower $pin]
        set index 0
        foreach level $levels {
            if {$level ne ""} {
                dict set measures level_${node}_$index [expr {[char::inverted $function] ? 1.2 - $level : $level}]
            }
            incr index
        }
        foreach k {1 2} {
            dict set measures clkq_${node}_$k 300e-12
        }
    }
    return $measures
}

set stubJob [dict create cell cfg_dffms_1 kind ff data D clock CLK functions {Q IQ QN IQN} \
    corner $typical fo4 $fo4]

test paper-clock-run-stub {a whole run: energy per cycle from the three supplies} -body {
    set session [stub_ngspice::session [clock_measures $stubJob {1.2 0 1.2}]]
    set run [paper::clock_run session $stubJob active]
    list [paper::fj [dict get $run total]] [paper::fj [dict get $run vdd]]
} -result {43.500 36.000}

test paper-clock-run-short {a run that stopped before its last cycle boundary fails} -body {
    set session [stub_ngspice::session [clock_measures $stubJob {1.2 0 ""}]]
    paper::clock_run session $stubJob active
} -returnCodes error -result {stub.sp: measure level_q_2 has no value}

test paper-clock-run-fewer-cycles {an active run of one cycle has no falling output} -body {
    set session [stub_ngspice::session [clock_measures $stubJob {1.2 0}]]
    paper::clock_run session $stubJob active 1
} -returnCodes error -result {an energy run at activity 1 needs at least 2 cycles, for a rising and a falling output}

cleanupTests
