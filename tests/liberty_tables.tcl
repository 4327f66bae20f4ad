source [file join $root char liberty.tcl]

# LIBERTY READER
# The library group's body, without comments and line continuations.
proc liberty_library {path} {
    if {![file exists $path]} {
        error "no Liberty $path"
    }
    set text [contents $path]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set groups [liberty_groups $text]
    if {[lindex $groups 0] ne "library"} {
        error "$path: no library group"
    }
    return [lindex $groups 2]
}

# The groups of a group body, as name, arguments and body
proc liberty_groups {text} {
    set groups {}
    set start 0
    while {[regexp -start $start -indices {([A-Za-z_]\w*)\s*\(([^()]*)\)\s*\{} $text match name arguments]} {
        set depth 0
        for {set index [lindex $match 1]} {$index < [string length $text]} {incr index} {
            set character [string index $text $index]
            if {$character eq "\{"} {
                incr depth
            } elseif {$character eq "\}" && [incr depth -1] == 0} {
                break
            }
        }
        if {$depth != 0} {
            error "unbalanced group [string range $text {*}$name]"
        }
        lappend groups [string range $text {*}$name] \
            [string trim [string range $text {*}$arguments] " \t\""] \
            [string range $text [lindex $match 1]+1 $index-1]
        set start [expr {$index + 1}]
    }
    return $groups
}

proc liberty_group {text kind argument where} {
    set found {}
    foreach {name arguments body} [liberty_groups $text] {
        if {$name eq $kind && $arguments eq $argument} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] groups $kind ($argument) in $where"
    }
    return [lindex $found 0]
}

# Attributes of a group body, its inner groups left out
proc liberty_attribute {text name} {
    while {[regsub -all {\{[^{}]*\}} $text {} text]} {}
    if {[regexp "(?:^|\[\\s;\])$name\\s*:\\s*\"?(\[^\";\]*?)\"?\\s*;" $text -> value]} {
        return [string trim $value]
    }
    if {[regexp "(?:^|\[\\s;\])$name\\s*\\((\[^()\]*)\\)" $text -> value]} {
        return [string trim $value]
    }
    return ""
}

# LIBERTY TABLES
# A table of one arc of a cell, as its two indexes and its rows. An index
# that the table does not give comes from its template.
proc liberty_table {path cell pin related type table} {
    set library [liberty_library $path]
    set pinBody [liberty_group [liberty_group $library cell $cell $path] pin $pin "cell $cell"]
    set found {}
    foreach {name arguments body} [liberty_groups $pinBody] {
        if {$name ne "timing" || [liberty_attribute $body timing_type] ne $type
                || [liberty_attribute $body related_pin] ne $related} continue
        foreach {inner template values} [liberty_groups $body] {
            if {$inner eq $table} {
                lappend found $template $values
            }
        }
    }
    if {[llength $found] != 2} {
        error "$path: [expr {[llength $found] / 2}] tables $table in the $type timing of $cell/$pin from $related"
    }
    lassign $found template values
    set indexes {}
    foreach index {index_1 index_2} {
        set axis [liberty_attribute $values $index]
        if {$axis eq ""} {
            set axis [liberty_attribute [liberty_group $library lu_table_template $template $path] $index]
        }
        lappend indexes [liberty_numbers $axis "$cell/$pin $type $table $index"]
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} [liberty_attribute $values values]] {
        liberty_numbers $row "$cell/$pin $type $table values"
    }]
    if {[llength $rows] != [llength [lindex $indexes 0]]} {
        error "$path: $cell/$pin $type $table has [llength $rows] rows for [llength [lindex $indexes 0]] index_1 points"
    }
    return [list {*}$indexes $rows]
}

proc liberty_numbers {text where} {
    set numbers [split [string map {{"} {} " " {}} $text] ,]
    foreach number $numbers {
        if {![string is double -strict $number]} {
            error "$where: '$number' is not a number"
        }
    }
    return $numbers
}

# Bilinear as OpenSTA's, by char's interpolation of the specify blocks.
proc interpolate {table x y} {
    lassign $table index1 index2 values
    return [char::interpolate $values $index1 $index2 $x $y]
}
