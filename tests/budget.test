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

cleanupTests
