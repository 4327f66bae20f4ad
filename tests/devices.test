source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl dasizer.tcl]

set work [file join $scratch devices]
file mkdir $work

# HELPERS
# The inverter case cell is read with sizes written for each case.
proc sized {name values} {
    global cases work
    set path [file join $work $name.tcl]
    set handle [open $path w]
    puts $handle [list dasizer::sizes $name $values]
    close $handle
    dasizer::read_cell $name [file join $cases cells $name.tcl] $path
}

proc read_case {name} {
    global cases
    dasizer::read_cell $name [file join $cases cells $name.tcl] [file join $cases sizes $name.tcl]
}

proc widths {name} {
    lmap device [dasizer::devices $name] {list [dict get $device name] [dict get $device width] [dict get $device fingers]}
}

proc pdk_root_with {value} {
    global env root work
    set script [file join $work pdk_root.tcl]
    set handle [open $script w]
    puts $handle [list source [file join $root tcl dasizer.tcl]]
    puts $handle {puts [dasizer::pdk_root]}
    close $handle

    # The child inherits the changed environment, which is put back afterwards.
    set saved $env(PDK_ROOT)
    if {$value eq "unset"} {
        unset env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $value
    }
    try {
        return [run [info nameofexecutable] $script]
    } finally {
        set env(PDK_ROOT) $saved
    }
}

# WIDTH LIMITS
test devices-width-below {0.14 um is below the least width} -body {
    sized inverter {wn 0.14 wp 0.84 nf 1}
    dasizer::devices inverter
} -returnCodes error -result {device MN: width 0.14 um is below 0.15 um}

test devices-width-least {0.15 um is the least width} -body {
    sized inverter {wn 0.15 wp 0.84 nf 1}
    widths inverter
} -result {{MN 0.15 1} {MP 0.84 1}}

test devices-width-off-grid {0.155 um is off the 10 nm grid} -body {
    sized inverter {wn 0.155 wp 0.84 nf 1}
    dasizer::devices inverter
} -returnCodes error -result {device MN: width 0.155 um is off the 10 nm grid}

test devices-width-on-grid {0.16 um is on the grid} -body {
    sized inverter {wn 0.16 wp 0.84 nf 1}
    widths inverter
} -result {{MN 0.16 1} {MP 0.84 1}}

test devices-width-not-number {a width that is not a number fails} -body {
    sized inverter {wn 0.5u wp 0.84 nf 1}
    dasizer::devices inverter
} -returnCodes error -result {device MN: width wn = '0.5u' is not a number}

# FINGER LIMITS
test devices-fingers-zero {0 fingers fails} -body {
    sized inverter {wn 0.55 wp 0.84 nf 0}
    dasizer::devices inverter
} -returnCodes error -result {device MN: finger count 0 is below 1}

test devices-fingers-one {1 finger is the least} -body {
    sized inverter {wn 0.55 wp 0.84 nf 1}
    widths inverter
} -result {{MN 0.55 1} {MP 0.84 1}}

test devices-fingers-fraction {a finger count that is not whole fails} -body {
    sized inverter {wn 0.55 wp 0.84 nf 1.5}
    dasizer::devices inverter
} -returnCodes error -result {device MN: finger count nf = '1.5' is not a whole number}

# SIZES NOT GIVEN OR GARBLED
test devices-size-missing {a size the sizes do not give fails} -body {
    sized inverter {wp 0.84 nf 1}
    dasizer::devices inverter
} -returnCodes error -result {device MN: size wn is not given in the sizes of inverter}

test devices-sizes-odd {sizes that are not name value pairs fail} -body {
    sized inverter {wn 0.55 wp nf 1}
} -returnCodes error -result {sizes of inverter: odd number of words, expected name value pairs}

test devices-no-size-file {a missing size file fails} -body {
    set path [file join $work none.tcl]
    file delete $path
    dasizer::read_cell inverter [file join $cases cells inverter.tcl] $path
} -returnCodes error -match glob -result {cell inverter: no file *none.tcl}

# TABLE ROWS
test devices-repeated {a device named twice fails} -body {
    read_case twice
    dasizer::devices twice
} -returnCodes error -result {device MN: named twice in twice}

test devices-unknown-type {a device type the package does not draw fails} -body {
    read_case unknown_type
    dasizer::devices unknown_type
} -returnCodes error -result {device MN: unknown type sg13_hv_nmos}

test devices-seven-fields {a row of 7 fields fails} -body {
    read_case seven_fields
    dasizer::devices seven_fields
} -returnCodes error -result {cell seven_fields: device row 'MN sg13_lv_nmos Y A VSS VSS wn' has 7 fields, expected 8}

# CELL NAMES
test devices-unknown-cell {an unknown cell name fails} -body {
    dasizer::load no_such_cell
} -returnCodes error -match glob -result {unknown cell no_such_cell: *}

test devices-not-loaded {a cell that was never read fails} -body {
    dasizer::devices no_such_cell
} -returnCodes error -result {unknown cell no_such_cell: not loaded}

# PDK_ROOT
test devices-pdk-root {PDK_ROOT with the kit is returned} -body {
    pdk_root_with $env(PDK_ROOT)
} -result [list 0 $env(PDK_ROOT)]

test devices-pdk-root-unset {PDK_ROOT unset fails} -body {
    pdk_root_with unset
} -match glob -result {1 {PDK_ROOT is not set*}}

test devices-pdk-root-empty {PDK_ROOT empty fails} -body {
    pdk_root_with ""
} -match glob -result {1 {PDK_ROOT is not set*}}

test devices-pdk-root-nokit {PDK_ROOT without ihp-sg13g2 fails} -body {
    set folder [file join $work nokit]
    file delete -force $folder
    file mkdir $folder
    pdk_root_with $folder
} -match glob -result "1 {no ihp-sg13g2 kit in PDK_ROOT ([file join $work nokit])*}"

cleanupTests
