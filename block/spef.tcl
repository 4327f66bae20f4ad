namespace eval spef {}

# SPEF
# A net's total capacitance, the sum of its resistances and the resistance
# of the path from one of its pins to another, in farads and ohms. Pins are
# named instance/pin, and names are compared without their escapes.
proc spef::net {path name from to} {
    if {![file exists $path]} {
        error "no SPEF file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [spef::parse $text $name $from $to $path]
}

proc spef::parse {text name from to source} {
    set units {}
    set names [dict create]
    set wanted [string map {\\ {}} $name]
    set state header
    set part ""
    set found 0
    set capacitance ""
    set resistors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} continue
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> value unit]} {
            dict set units C [expr {$value * [spef::scale $unit F $source]}]
            continue
        }
        if {[regexp {^\*R_UNIT\s+(\S+)\s+(\S+)$} $line -> value unit]} {
            dict set units R [expr {$value * [spef::scale $unit OHM $source]}]
            continue
        }
        if {$line eq "*NAME_MAP"} {
            set state names
            continue
        }
        if {$state eq "names" && [regexp {^(\*[0-9]+)\s+(\S+)$} $line -> key value]} {
            dict set names $key [string map {\\ {}} $value]
            continue
        }
        if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> key total]} {
            set state [expr {[spef::name $names $key] eq $wanted ? "inside" : "other"}]
            set part ""
            if {$state eq "inside"} {
                if {$found} {
                    error "$source: net $name appears twice"
                }
                set found 1
                set capacitance $total
            }
            continue
        }
        if {$state ne "inside"} continue
        if {$line eq "*END"} {
            set state other
            continue
        }
        if {$line in {*CONN *CAP *RES}} {
            set part $line
            continue
        }
        if {$part eq "*RES"} {
            if {![regexp {^[0-9]+\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> first second value]
                    || ![string is double -strict $value]} {
                error "$source: unparsed resistor of net $name: $line"
            }
            lappend resistors [spef::node $names $first "$source: net $name"] \
                [spef::node $names $second "$source: net $name"] $value
        }
    }
    if {!$found} {
        error "$source: no net $name"
    }
    foreach unit {C R} {
        if {![dict exists $units $unit]} {
            error "$source: no *${unit}_UNIT line"
        }
    }
    if {![string is double -strict $capacitance]} {
        error "$source: net $name: total capacitance '$capacitance' is not a number"
    }
    set sum 0.0
    foreach {first second value} $resistors {
        set sum [expr {$sum + $value}]
    }
    set path [spef::tree_path $resistors [string map {\\ {}} $from] [string map {\\ {}} $to] "$source: net $name"]
    return [dict create \
        capacitance [expr {$capacitance * [dict get $units C]}] \
        resistance [expr {$sum * [dict get $units R]}] \
        path [expr {$path * [dict get $units R]}]]
}

proc spef::name {names key} {
    set key [string map {\\ {}} $key]
    if {[dict exists $names $key]} {
        return [dict get $names $key]
    }
    return $key
}

# A node is instance:pin or net:index; it becomes instance/pin. A node
# with an empty name on either side of its colon fails.
proc spef::node {names node source} {
    set at [string last : $node]
    if {$at < 0} {
        return [spef::name $names $node]
    }
    set owner [string range $node 0 [expr {$at - 1}]]
    set pin [string range $node [expr {$at + 1}] end]
    if {$owner eq "" || $pin eq ""} {
        error "$source: node '$node' has an empty name"
    }
    return "[spef::name $names $owner]/$pin"
}

# The resistance between two nodes of a resistor tree, by a walk from the
# first. A node that no resistor reaches fails.
proc spef::tree_path {resistors from to source} {
    set links [dict create]
    foreach {first second value} $resistors {
        dict lappend links $first [list $second $value]
        dict lappend links $second [list $first $value]
    }
    foreach node [list $from $to] {
        if {![dict exists $links $node]} {
            error "$source: no resistor reaches $node"
        }
    }
    set distance [dict create $from 0.0]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach link [dict get $links $node] {
            lassign $link next value
            if {![dict exists $distance $next]} {
                dict set distance $next [expr {[dict get $distance $node] + $value}]
                lappend queue $next
            }
        }
    }
    if {![dict exists $distance $to]} {
        error "$source: no resistor path from $from to $to"
    }
    return [dict get $distance $to]
}

proc spef::scale {unit base source} {
    set prefixes {"" 1 K 1e3 M 1e-3 U 1e-6 N 1e-9 P 1e-12 F 1e-15}
    foreach {prefix value} $prefixes {
        if {[string toupper $unit] eq "$prefix$base"} {
            return $value
        }
    }
    error "$source: unknown unit $unit"
}
