source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char comparison.tcl]

set here [file join $cases comparison]

# LOGS
test comparison-figures {the figures of a bench log, comments left out} -body {
    comparison::figures [file join $here bench.txt]
} -result {cfg_dffms_1_least_dq_ps 437.16 sg13g2_dfrbp_1_least_dq_ps 435.07 dq_ratio 1.0048}

test comparison-figures-garbled {a line that is no figure stops the writer} -body {
    comparison::figures [file join $here garbled.txt]
} -returnCodes error -match glob -result {*unparsed line: sg13g2_dfrbp_1_least_dq_ps 435.07}

test comparison-figures-nan {a figure that is not a number stops the writer} -body {
    comparison::figures [file join $here nan.txt]
} -returnCodes error -match glob -result {*unparsed line: cfg_dffms_1_least_dq_ps = nan}

test comparison-figures-missing-log {a missing log stops the writer} -body {
    comparison::figures [file join $here nobench.txt]
} -returnCodes error -match glob -result {no bench log *nobench.txt}

test comparison-missing-figure {a figure that the run did not print} -body {
    comparison::get [comparison::figures [file join $here bench.txt]] energy_ratio "dffms at typ_1p20V_25C"
} -returnCodes error -result {dffms at typ_1p20V_25C: no figure energy_ratio}

# WIDTHS
test comparison-sites {a macro's width in sites} -body {
    comparison::sites [file join $here cells.lef] cfg_dffms_1
} -result 23

test comparison-sites-no-size {a macro without a SIZE} -body {
    comparison::sites [file join $here cells.lef] rbuf_2
} -returnCodes error -match glob -result {*no SIZE of rbuf_2}

test comparison-sites-no-macro {a macro that the LEF lacks} -body {
    comparison::sites [file join $here cells.lef] rmux4_1
} -returnCodes error -match glob -result {*no macro rmux4_1}

# TABLE
test comparison-table {ours and the kit's in each corner's column, and a ratio} -body {
    set figures [comparison::figures [file join $here bench.txt]]
    set logs [dict create typ_1p20V_25C $figures slow_1p08V_125C $figures fast_1p32V_m40C $figures]
    lrange [comparison::table $logs cfg_dffms_1 sg13g2_dfrbp_1 {{"D-Q (ps)" least_dq_ps} {"D-Q ratio" =dq_ratio}}] 2 end
} -result {{| D-Q (ps) | 437.16 / 435.07 | 437.16 / 435.07 | 437.16 / 435.07 |} {| D-Q ratio | 1.0048 | 1.0048 | 1.0048 |}}

# WORDS
test comparison-energy-words-less {every regime's ratio under 1} -body {
    comparison::energy_words {energy_ratio_active 0.83 energy_ratio_hold0 0.77 energy_ratio_hold1 0.78}
} -result {less energy in every regime}

test comparison-energy-words-one-over {one regime's ratio over 1 turns the sentence} -body {
    comparison::energy_words {energy_ratio_active 0.83 energy_ratio_hold0 1.02 energy_ratio_hold1 0.78}
} -result {more energy in at least one regime}

test comparison-energy-words-missing {a missing regime stops the writer} -body {
    comparison::energy_words {energy_ratio_active 0.83 energy_ratio_hold1 0.78}
} -returnCodes error -result {typ_1p20V_25C: no figure energy_ratio_hold0}

test comparison-sense {faster, slower or as fast by the ratio} -body {
    list [comparison::sense 0.95 faster slower same] [comparison::sense 1.05 faster slower same] \
        [comparison::sense 1.0 faster slower same]
} -result {faster slower same}

test comparison-devices {the transistors of one subcircuit} -body {
    comparison::devices [file join $cases paper inverter.spice] sg13g2_inv_1
} -result 2

test comparison-devices-none {a subcircuit that the netlist lacks} -body {
    comparison::devices [file join $cases paper inverter.spice] sg13g2_buf_2
} -returnCodes error -match glob -result {*no transistor in sg13g2_buf_2}

cleanupTests
