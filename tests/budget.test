source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl dasizer.tcl]

set lefs [file join $cases lef]
foreach name {split inverter} {
    dasizer::read_cell $name [file join $cases cells $name.tcl] [file join $cases sizes $name.tcl]
}

# SITES FROM THE LEF
test budget-sites {a LEF of 2.400 um is 5 sites} -body {
    dasizer::lef_sites [file join $lefs five_sites.lef]
} -result 5

test budget-off-site {a width of 2.41 um is not whole sites} -body {
    dasizer::lef_sites [file join $lefs off_site.lef]
} -returnCodes error -match glob -result {*off_site.lef: width 2.410 um is not a whole number of 0.480 um sites}

test budget-no-size {a LEF without a SIZE line fails} -body {
    dasizer::lef_sites [file join $lefs no_size.lef]
} -returnCodes error -match glob -result {*no_size.lef: no SIZE line}

test budget-garbled-size {a LEF with a garbled SIZE fails and names the file} -body {
    dasizer::lef_sites [file join $lefs garbled_size.lef]
} -returnCodes error -match glob -result {*garbled_size.lef*}

test budget-no-lef {a missing LEF fails} -body {
    set path [file join $scratch none.lef]
    file delete $path
    dasizer::lef_sites $path
} -returnCodes error -match glob -result {no LEF file *none.lef}

# BUDGET
# The split case cell has a budget of 5 sites.
test budget-at {5 sites pass a budget of 5} -body {
    dasizer::check_budget split [file join $lefs five_sites.lef]
} -result 5

test budget-over {6 sites fail a budget of 5} -body {
    dasizer::check_budget split [file join $lefs six_sites.lef]
} -returnCodes error -result {cell split: 6 sites, over its budget of 5}

test budget-none {a cell file without a budget fails} -body {
    dasizer::check_budget inverter [file join $lefs five_sites.lef]
} -returnCodes error -result {cell inverter: no site budget in its cell file}

test budget-other-cell {the LEF of another cell fails} -body {
    dasizer::check_budget split [file join $lefs other_cell.lef]
} -returnCodes error -match glob -result {*inverter*}

# COMMITTED LEFS
# Every cell with a cell file must have a committed LEF within its budget.
foreach cellFile [lsort [glob -nocomplain -directory [file join $root tcl cells] *.tcl]] {
    set name [file rootname [file tail $cellFile]]
    test budget-committed-$name "lef/$name.lef is within the budget of $name" -body {
        dasizer::load $name
        set path [file join $root lef $name.lef]
        if {![file exists $path]} {
            error "no committed lef/$name.lef"
        }
        dasizer::check_budget $name $path
    } -match regexp -result {^[0-9]+$}
}


# METAL INSET
# Every side keeps its Metal1, rails aside, 0.14 um from the cell's edge.
# GatPoly nearer a side does not count.
test budget-inset-at {Metal1 0.140 um from both sides passes} -body {
    dasizer::check_inset split [file join $lefs inset_at.lef]
} -result {0.140 0.140}

test budget-inset-left-past {Metal1 0.135 um from the left side fails} -body {
    dasizer::check_inset split [file join $lefs inset_left_past.lef]
} -returnCodes error -result {cell split: Metal1 0.135 um from its left side, nearer than 0.14 um}

test budget-inset-right-past {Metal1 0.135 um from the right side fails} -body {
    dasizer::check_inset split [file join $lefs inset_right_past.lef]
} -returnCodes error -result {cell split: Metal1 0.135 um from its right side, nearer than 0.14 um}

test budget-inset-garbled {a garbled Metal1 rectangle fails} -body {
    dasizer::lef_inset [file join $lefs inset_garbled.lef]
} -returnCodes error -match glob -result {*inset_garbled.lef: unparsed Metal1 rectangle: RECT 1.500 1.290 2.2x0 1.550 ;}

test budget-inset-rails-only {a LEF with no Metal1 besides the rails fails} -body {
    dasizer::lef_inset [file join $lefs five_sites.lef]
} -returnCodes error -match glob -result {*five_sites.lef: no Metal1 besides the rails}

# The committed views keep the inset.
foreach name {cfg_dffms_1 cfg_lat_1 rmux4_1 rbuf_2} {
    test budget-inset-committed-$name "the committed $name keeps its Metal1 0.14 um from its sides" -body {
        llength [dasizer::check_inset $name [file join $root lef $name.lef]]
    } -result 2
}

cleanupTests
