package provide dasizer 0.1

namespace eval dasizer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable descriptions [dict create]
    variable sizes [dict create]
    variable sources [dict create]
    variable types {sg13_lv_nmos sg13_lv_pmos}
    variable least_width 0.15
}

# CELL AND SIZE FILES
# A cell file calls dasizer::cell, a size file dasizer::sizes.

proc dasizer::cell {name description} {
    variable descriptions
    foreach key {pins devices columns} {
        if {![dict exists $description $key]} {
            error "cell $name: no $key in its description"
        }
    }
    dict set descriptions $name $description
}

proc dasizer::sizes {name values} {
    variable sizes
    if {[llength $values] % 2} {
        error "sizes of $name: odd number of words, expected name value pairs"
    }
    dict set sizes $name $values
}

proc dasizer::read_cell {name cellFile sizeFile} {
    variable descriptions
    variable sizes
    variable sources
    foreach file [list $cellFile $sizeFile] {
        if {![file exists $file]} {
            error "cell $name: no file $file"
        }
    }
    dict unset descriptions $name
    dict unset sizes $name
    uplevel #0 [list source $sizeFile]
    uplevel #0 [list source $cellFile]
    if {![dict exists $descriptions $name]} {
        error "cell $name: $cellFile does not describe $name"
    }
    if {![dict exists $sizes $name]} {
        error "cell $name: $sizeFile gives no sizes for $name"
    }
    dict set sources $name [list [dasizer::relative $cellFile] [dasizer::relative $sizeFile]]
    return $name
}

# A path inside the project, as seen from its root.
proc dasizer::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc dasizer::load {name} {
    variable root
    set cellFile [file join $root tcl cells $name.tcl]
    if {![file exists $cellFile]} {
        error "unknown cell $name: no tcl/cells/$name.tcl"
    }
    dasizer::read_cell $name $cellFile [file join $root tcl sizes $name.tcl]
}

proc dasizer::description {name {key ""}} {
    variable descriptions
    if {![dict exists $descriptions $name]} {
        error "unknown cell $name: not loaded"
    }
    if {$key eq ""} {
        return [dict get $descriptions $name]
    }
    if {![dict exists $descriptions $name $key]} {
        return {}
    }
    return [dict get $descriptions $name $key]
}

proc dasizer::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "no ihp-sg13g2 kit in PDK_ROOT ($env(PDK_ROOT))"
    }
    return $env(PDK_ROOT)
}

# DEVICE TABLE
# Each row: name type drain gate source body width-size finger-size.
# Returns the rows as dicts with the widths and fingers resolved.

proc dasizer::size_value {name device key} {
    variable sizes
    set values [dict get $sizes $name]
    if {[string is double -strict $key]} {
        return $key
    }
    if {![dict exists $values $key]} {
        error "device $device: size $key is not given in the sizes of $name"
    }
    return [dict get $values $key]
}

proc dasizer::devices {name} {
    variable types
    variable least_width
    set rows {}
    set seen {}
    foreach line [split [dasizer::description $name devices] \n] {
        set row [string trim $line]
        if {$row eq "" || [string index $row 0] eq "#"} continue
        if {[llength $row] != 8} {
            error "cell $name: device row '$row' has [llength $row] fields, expected 8"
        }
        lassign $row device type drain gate source body widthKey fingerKey
        if {$device in $seen} {
            error "device $device: named twice in $name"
        }
        lappend seen $device
        if {$type ni $types} {
            error "device $device: unknown type $type"
        }

        # WIDTH
        set width [dasizer::size_value $name $device $widthKey]
        if {![string is double -strict $width]} {
            error "device $device: width $widthKey = '$width' is not a number"
        }
        if {$width < $least_width - 1e-9} {
            error "device $device: width $width um is below $least_width um"
        }
        set grid [expr {$width * 100.0}]
        if {abs($grid - round($grid)) > 1e-6} {
            error "device $device: width $width um is off the 10 nm grid"
        }

        # FINGERS
        set fingers [dasizer::size_value $name $device $fingerKey]
        if {![string is integer -strict $fingers]} {
            error "device $device: finger count $fingerKey = '$fingers' is not a whole number"
        }
        if {$fingers < 1} {
            error "device $device: finger count $fingers is below 1"
        }

        lappend rows [dict create name $device type $type drain $drain gate $gate \
                source $source body $body width [expr {round($grid) / 100.0}] fingers $fingers]
    }
    if {[llength $rows] == 0} {
        error "cell $name: no devices"
    }
    return $rows
}

proc dasizer::ports {name} {
    set ports {}
    foreach {pin direction} [dasizer::description $name pins] {
        if {$direction ni {input output}} {
            error "cell $name: pin $pin has direction '$direction', expected input or output"
        }
        lappend ports $pin
    }
    return [concat $ports VDD VSS]
}

set dasizer::here [file dirname [file normalize [info script]]]
source [file join $dasizer::here template.tcl]
source [file join $dasizer::here views.tcl]
source [file join $dasizer::here draw.tcl]
