# LOGIC
# Liberty expressions of the cell files use names, !, & and | (also * and +)
# and parentheses. A state is a dict of names to 0 or 1.
proc char::evaluate {expression state} {
    set text [string map {* & + |} $expression]
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|()]|\S} $text]
    set out {}
    foreach token $tokens {
        switch -- $token {
            ! { append out "!" }
            & { append out " && " }
            | { append out " || " }
            ( - ) { append out $token }
            default {
                if {![regexp {^[A-Za-z_]} $token]} {
                    error "expression '$expression': unknown token '$token'"
                }
                if {![dict exists $state $token]} {
                    error "expression '$expression': no level for $token"
                }
                append out [dict get $state $token]
            }
        }
    }
    return [expr "($out) ? 1 : 0"]
}

# Every assignment of 0 and 1 to the names, first name most significant.
proc char::states {names} {
    set states [list {}]
    foreach name $names {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [dict create $name 0]] \
                [dict merge $state [dict create $name 1]]
        }
        set states $next
    }
    return $states
}

# CELL DATA
proc char::pins {cell wanted} {
    set names {}
    foreach {pin direction} [dasizer::description $cell pins] {
        if {$direction eq $wanted} {
            lappend names $pin
        }
    }
    return $names
}

proc char::inputs {cell} {
    return [char::pins $cell input]
}

proc char::outputs {cell} {
    return [char::pins $cell output]
}

proc char::liberty_data {cell key} {
    set liberty [dasizer::description $cell liberty]
    if {![dict exists $liberty $key]} {
        return {}
    }
    return [dict get $liberty $key]
}

proc char::kind {cell} {
    set sequential [char::liberty_data $cell sequential]
    if {$sequential eq ""} {
        return combinational
    }
    return [lindex $sequential 0]
}

# COMBINATIONAL ARCS
# An arc group is a related input, an output and a sense. Its side states
# are the levels of the other inputs under which the input moves the
# output with that sense.
proc char::arc_groups {cell} {
    set functions [char::liberty_data $cell functions]
    set inputs [char::inputs $cell]
    set groups {}
    foreach {output function} $functions {
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            foreach sense {positive_unate negative_unate} {
                set states {}
                foreach state [char::states $others] {
                    set low [char::evaluate $function [dict merge $state [dict create $input 0]]]
                    set high [char::evaluate $function [dict merge $state [dict create $input 1]]]
                    if {$low == $high} continue
                    if {($high == 1) == ($sense eq "positive_unate")} {
                        lappend states $state
                    }
                }
                if {[llength $states]} {
                    lappend groups [dict create related $input pin $output sense $sense states $states]
                }
            }
        }
    }
    return $groups
}
