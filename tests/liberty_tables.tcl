source [file join $root char liberty.tcl]

# LIBERTY TABLES
# A table of one arc of a cell, as its two indexes and its rows.
proc liberty_table {path cell pin related type table} {
    set text [contents $path]
    set at [string first "cell ($cell)" $text]
    if {$at < 0} {
        error "$path: no cell $cell"
    }
    set at [string first "pin ($pin)" $text $at]
    while 1 {
        set at [string first "related_pin : \"$related\";" $text $at]
        if {$at < 0} {
            error "$path: no $type arc of $cell/$pin"
        }
        set next [string first "timing_type : $type;" $text $at]
        if {$next >= 0 && $next - $at < 100} break
        incr at
    }
    set at [string first "$table (" $text $at]
    set end [string first "\}" $text $at]
    set body [string range $text $at $end]
    regexp {index_1 \("([^"]+)"\)} $body -> index1
    regexp {index_2 \("([^"]+)"\)} $body -> index2
    set rows [regexp -all -inline {"[^"]+"} [string range $body [string first values $body] end]]
    set values [lmap row $rows {split [string map {{"} {} " " {}} $row] ,}]
    return [list [split [string map {" " {}} $index1] ,] [split [string map {" " {}} $index2] ,] $values]
}

# Bilinear as OpenSTA's, by char's interpolation of the specify blocks.
proc interpolate {table x y} {
    lassign $table index1 index2 values
    return [char::interpolate $values $index1 $index2 $x $y]
}
