# RULES
# Taken from the generator's own rule set, so that stacks and contacts drawn
# here match what sg13g2::sg13_lv_nmos_draw draws. The rule set lacks the
# pSD rules, so the one that sets the rows is given here.

namespace eval ::dasizer {
    variable psd_gate_space 0.30   ;# pSD.i and pSD.j, gate to pSD edge
    variable metal_area 0.09       ;# M1.d, least Metal1 area in um2
    variable metal_inset 0.14      ;# least Metal1 distance from a cell side
}

proc dasizer::rule {key} {
    if {![info exists ::sg13g2::ruleset]} {
        error "the SG13G2 device generators are not loaded: run inside Magic with the kit's magicrc"
    }
    return [dict get $::sg13g2::ruleset $key]
}

proc dasizer::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc dasizer::pitches {} {
    set gate [dict get [sg13g2::sg13_lv_nmos_defaults] lmin]
    set half [expr {$gate / 2.0}]
    set edge [expr {[dasizer::rule contact_size] / 2.0 + [dasizer::rule diff_surround]}]
    set contactGate [expr {[dasizer::rule gate_to_diffcont] + $half}]

    # A gate beside a contact that is taller than its own device sits further
    # out, so that its poly end keeps the poly-to-Activ space from the taller
    # diffusion around the contact.
    set tallStep [expr {[dasizer::rule diff_poly_space] - ([dasizer::rule gate_to_diffcont] - $edge)}]

    return [dict create \
        gate $gate \
        edge $edge \
        contact_gate $contactGate \
        gate_gate [expr {[dasizer::rule poly_spacing] + $gate}] \
        contact_break [expr {$edge + [dasizer::rule diff_spacing] / 2.0}] \
        contact_pass [expr {$edge + [dasizer::rule diff_poly_space] + $half}] \
        tall_step [expr {max(0.0, $tallStep)}] \
        extension [dasizer::rule gate_extension] \
        metal [dasizer::rule contact_size] \
        metal_end [dasizer::rule metal_surround]]
}

# ROW PLAN
# N devices stand on a common bottom edge, P devices hang from a common top
# edge. The defaults keep drain contacts one metal space from the rails.

proc dasizer::row_plan {name} {
    variable psd_gate_space
    set metalEnd [dasizer::rule metal_surround]
    set enclosure [dasizer::rule diff_surround]
    set space [dasizer::rule metal_spacing]
    namespace upvar ::dasizer::template vss_rail vss vdd_rail vdd psd psd
    set nbase [expr {max([lindex $vss 1] + $space + $metalEnd - $enclosure, [lindex $psd 0 1] + $psd_gate_space)}]
    set ptop [expr {min([lindex $vdd 0] - $space - $metalEnd + $enclosure, [lindex $psd 1 1] - $psd_gate_space)}]
    set plan [dict create nbase [dasizer::grid $nbase] ptop [dasizer::grid $ptop]]
    foreach key {nbase ptop} {
        set given [dasizer::description $name $key]
        if {$given ne ""} {
            dict set plan $key $given
        }
    }
    return $plan
}

# PLACEMENT
# The columns list gives, left to right, what each row holds at one x: a net
# (a contact), a device (its gate, one column per finger once expanded), "|"
# (a diffusion break), "!" (a break that a poly line can rise through) or "-"
# (nothing). Returns a dict of everything drawn.

proc dasizer::token_kind {devices token} {
    if {$token eq "-"} { return empty }
    if {$token eq "|"} { return break }
    if {$token eq "!"} { return pass }
    if {[dict exists $devices $token]} { return gate }
    return contact
}

proc dasizer::expand_columns {name devices} {
    set expanded {}
    set index 0
    set placed {}
    foreach column [dasizer::description $name columns] {
        foreach token [lrange $column 0 1] {
            if {[dict exists $devices $token]} {
                if {$token in $placed} {
                    error "cell $name: device $token stands in two columns"
                }
                lappend placed $token
            }
        }
        if {[llength $column] < 2 || [llength $column] % 2} {
            error "cell $name: column $index '$column' needs a P and an N entry and option pairs"
        }
        lassign $column ptoken ntoken
        set options [lrange $column 2 end]
        foreach {key value} $options {
            if {$key ni {gap label}} {
                error "cell $name: column $index has unknown option $key"
            }
        }

        # ROWS OF EACH DEVICE
        set fingers {}
        foreach row {P N} token [list $ptoken $ntoken] {
            set kind [dasizer::token_kind $devices $token]
            if {$kind eq "gate"} {
                set type [dict get $devices $token type]
                set wanted [expr {$row eq "P" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
                if {$type ne $wanted} {
                    error "cell $name: device $token ($type) stands in the $row row"
                }
                lappend fingers [dict get $devices $token fingers]
            }
        }
        set count [expr {[llength $fingers] ? [lindex $fingers 0] : 1}]
        foreach finger $fingers {
            if {$finger != $count} {
                error "cell $name: column $index pairs devices of $count and $finger fingers"
            }
        }
        foreach row {P N} token [list $ptoken $ntoken] {
            set kind [dasizer::token_kind $devices $token]
            if {$count > 1 && $kind ni {gate empty}} {
                error "cell $name: column $index has $token beside a device of $count fingers"
            }
        }

        # FINGERS
        # Fingers alternate with contacts whose nets follow from the left
        # neighbour, which is settled once the rows are walked.
        for {set finger 0} {$finger < 2 * $count - 1} {incr finger} {
            set entry [dict create index $index]
            if {$finger == 0} {
                foreach {key value} $options {
                    dict set entry $key $value
                }
            }
            foreach row {P N} token [list $ptoken $ntoken] {
                set kind [dasizer::token_kind $devices $token]
                if {$kind eq "gate"} {
                    if {$finger % 2 == 0} {
                        dict set entry $row [list gate $token [expr {$finger / 2}]]
                    } else {
                        dict set entry $row [list contact ? $token]
                    }
                } elseif {$kind eq "contact"} {
                    dict set entry $row [list contact $token]
                } else {
                    dict set entry $row [list $kind]
                }
            }
            lappend expanded $entry
        }
        incr index
    }
    foreach device [dict keys $devices] {
        if {$device ni $placed} {
            error "cell $name: device $device is in no column"
        }
    }
    return $expanded
}

# Walk one row: settle finger contact nets, check every device against its
# neighbours and give each contact the height of its tallest neighbour.
proc dasizer::walk_row {name devices expanded row} {
    set tokens {}
    foreach entry $expanded {
        lappend tokens [dict get $entry $row]
    }
    set count [llength $tokens]

    # FINGER CONTACT NETS
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tokens $i] kind net
        if {$kind ne "contact" || $net ne "?"} continue
        set left [lindex $tokens [expr {$i - 1}]]
        set leftNet [dasizer::terminal_left $name $devices $tokens [expr {$i - 1}]]
        set device [lindex $left 1]
        lset tokens $i [list contact [dasizer::other_terminal $name $devices $device $leftNet]]
    }

    # NEIGHBOURS
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tokens $i] kind what finger
        if {$kind ne "gate"} continue
        set left [dasizer::neighbour $tokens $i -1]
        set right [dasizer::neighbour $tokens $i 1]
        foreach side {left right} {
            set other [set $side]
            if {$other eq "" || [lindex $tokens $other 0] ne "contact" && [lindex $tokens $other 0] ne "gate"} {
                error "cell $name: device $what has no diffusion on its $side in the $row row"
            }
        }
        set leftNet [dasizer::side_net $name $devices $tokens $i $left]
        set rightNet [dasizer::side_net $name $devices $tokens $i $right]
        set terminals [list [dict get $devices $what drain] [dict get $devices $what source]]
        if {[lsort [list $leftNet $rightNet]] ne [lsort $terminals]} {
            error "cell $name: device $what finger $finger joins $leftNet and $rightNet in the layout but [join $terminals { and }] in the device table"
        }
    }

    # CONTACT HEIGHTS AND RUNS
    set heights {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tokens $i] kind what
        if {$kind ne "contact"} {
            lappend heights 0
            continue
        }
        set tallest 0
        foreach step {-1 1} {
            set other [dasizer::neighbour $tokens $i $step]
            if {$other eq ""} continue
            lassign [lindex $tokens $other] otherKind otherWhat
            if {$otherKind eq "contact"} {
                error "cell $name: contacts $what and $otherWhat in the $row row have no gate between them"
            }
            if {$otherKind eq "gate"} {
                set tallest [expr {max($tallest, [dict get $devices $otherWhat width])}]
            }
        }
        if {$tallest == 0} {
            error "cell $name: contact $what in the $row row touches no device"
        }

        # A contact beside a device narrower than a contact and its Activ
        # enclosure is drawn as a dogbone of that height, and must count so.
        set dogbone [dasizer::grid [expr {[dasizer::rule contact_size] + 2 * [dasizer::rule diff_surround]}]]
        lappend heights [expr {max($tallest, $dogbone)}]
    }
    return [list $tokens $heights]
}

# The next non-empty token within the same diffusion run, or "".
proc dasizer::neighbour {tokens index step} {
    for {set i [expr {$index + $step}]} {$i >= 0 && $i < [llength $tokens]} {incr i $step} {
        set kind [lindex $tokens $i 0]
        if {$kind eq "empty"} continue
        if {$kind in {break pass}} { return "" }
        return $i
    }
    return ""
}

proc dasizer::side_net {name devices tokens gate other} {
    lassign [lindex $tokens $other] kind what
    if {$kind eq "contact"} {
        return $what
    }

    # STACK JOINT
    set device [lindex $tokens $gate 1]
    set mine [list [dict get $devices $device drain] [dict get $devices $device source]]
    set theirs [list [dict get $devices $what drain] [dict get $devices $what source]]
    set shared [lmap net $mine {expr {$net in $theirs ? $net : [continue]}}]
    if {[llength $shared] != 1} {
        error "cell $name: stacked devices $device and $what share [llength $shared] nets, expected 1"
    }
    if {[dict get $devices $device width] != [dict get $devices $what width]} {
        error "cell $name: stacked devices $device and $what differ in width"
    }
    return [lindex $shared 0]
}

proc dasizer::terminal_left {name devices tokens index} {
    set left [dasizer::neighbour $tokens $index -1]
    if {$left eq "" || [lindex $tokens $left 0] ne "contact"} {
        error "cell $name: a multi-finger device must have a contact on its left"
    }
    return [lindex $tokens $left 1]
}

proc dasizer::other_terminal {name devices device net} {
    set drain [dict get $devices $device drain]
    set source [dict get $devices $device source]
    if {$net eq $drain} { return $source }
    if {$net eq $source} { return $drain }
    error "cell $name: device $device has $net on its left, which is neither its drain nor its source"
}

proc dasizer::place {name} {
    set pitch [dasizer::pitches]
    set devices [dict create]
    foreach device [dasizer::devices $name] {
        dict set devices [dict get $device name] $device
    }
    set plan [dasizer::row_plan $name]
    dasizer::check_wells $name $devices $plan
    set expanded [dasizer::expand_columns $name $devices]
    set rows [dict create]
    foreach row {P N} {
        dict set rows $row [dasizer::walk_row $name $devices $expanded $row]
    }

    # X POSITIONS
    set xs {}
    set last [dict create P {} N {}]
    set x 0.0
    set first 1
    foreach entry $expanded {
        set i [llength $xs]
        set wanted [expr {$first ? [dict get $pitch contact_break] : $x}]
        foreach row {P N} {
            lassign [dict get $rows $row] tokens heights
            set token [lindex $tokens $i]
            set kind [lindex $token 0]
            if {$kind eq "empty"} continue
            set previous [dict get $last $row]
            if {$previous ne ""} {
                lassign $previous previousIndex previousX
                set distance [dasizer::distance $name $devices $tokens $heights $previousIndex $i $pitch]
                set wanted [expr {max($wanted, $previousX + $distance)}]
            }
        }
        if {[dict exists $entry gap]} {
            set wanted [expr {$wanted + [dict get $entry gap]}]
        }
        set x [dasizer::grid $wanted]
        lappend xs $x
        foreach row {P N} {
            lassign [dict get $rows $row] tokens
            if {[lindex $tokens $i 0] ne "empty"} {
                dict set last $row [list $i $x]
            }
        }
        set first 0
    }

    # WIDTH IN SITES
    # The Metal1 that the kit's generator draws around an end contact (its
    # horizontal enclosure) stops short of the column's end by the break
    # less the contact's half width and that enclosure. Two cfg_dffms_1
    # with Metal1 0.125 um from their sides left the router no room for a
    # Via1 on Q, whose Metal1 came 0.08 um past the pin against the 0.18 um
    # of M1.b. The width keeps 0.14 um on both sides, the least of the kit
    # neighbours, which two of our cells abutted leave with 0.02 um to
    # spare. The shift below rounds down to 0.01 um, so the margin rounds
    # up to it. Wiring can still come nearer; the build checks the LEF.
    set right 0.0
    foreach row {P N} {
        lassign [dict get $last $row] index lastX
        if {$index eq ""} continue
        lassign [dict get $rows $row] tokens
        if {[lindex $tokens $index 0] ne "contact"} {
            error "cell $name: the $row row does not end with a contact"
        }
        set right [expr {max($right, $lastX + [dict get $pitch contact_break])}]
    }
    set site $::dasizer::template::site_width
    set recess [expr {[dict get $pitch contact_break] - [dict get $pitch metal] / 2.0 - [dict get $pitch metal_end]}]
    set margin [expr {ceil(max(0.0, $::dasizer::metal_inset - $recess) * 100.0 - 1e-6) / 100.0}]
    set sites [expr {int(ceil(($right + 2 * $margin) / $site - 1e-9))}]
    set width [dasizer::grid [expr {$sites * $site}]]
    set shift [expr {floor(($width - $right) / 2.0 * 100.0 + 1e-6) / 100.0}]
    set xs [lmap x $xs {dasizer::grid [expr {$x + $shift}]}]

    # LABELS
    set labels [dict create]
    foreach entry $expanded x $xs {
        if {[dict exists $entry label]} {
            dict set labels [dict get $entry label] $x
        }
    }

    return [dict create name $name devices $devices columns $expanded rows $rows \
        xs $xs width $width sites $sites labels $labels plan $plan pitch $pitch]
}

# Every N device must end, and every P device start, one well enclosure from
# the template's NWell edge.
proc dasizer::check_wells {name devices plan} {
    set edge [lindex $::dasizer::template::nwell 0]
    set enclosure [dasizer::rule sub_surround]
    dict for {device record} $devices {
        set width [dict get $record width]
        if {[dict get $record type] eq "sg13_lv_nmos"} {
            set top [expr {[dict get $plan nbase] + $width}]
            if {$top > $edge - $enclosure + 1e-9} {
                error "cell $name: device $device ends at [dasizer::grid $top] um, above [dasizer::grid [expr {$edge - $enclosure}]] um where the NWell keeps off"
            }
        } else {
            set bottom [expr {[dict get $plan ptop] - $width}]
            if {$bottom < $edge + $enclosure - 1e-9} {
                error "cell $name: device $device starts at [dasizer::grid $bottom] um, below [dasizer::grid [expr {$edge + $enclosure}]] um inside the NWell"
            }
        }
    }
}

proc dasizer::distance {name devices tokens heights from to pitch} {
    set a [lindex $tokens $from 0]
    set b [lindex $tokens $to 0]
    switch -- "$a $b" {
        "contact gate" - "gate contact" {
            if {$a eq "contact"} {
                set contact $from
                set gate $to
            } else {
                set contact $to
                set gate $from
            }
            set distance [dict get $pitch contact_gate]
            set device [lindex $tokens $gate 1]
            if {[lindex $heights $contact] > [dict get $devices $device width] + 1e-9} {
                set distance [expr {$distance + [dict get $pitch tall_step]}]
            }
            return $distance
        }
        "gate gate" {
            return [dict get $pitch gate_gate]
        }
        "contact break" - "break contact" {
            return [dict get $pitch contact_break]
        }
        "contact pass" - "pass contact" {
            return [dict get $pitch contact_pass]
        }
        "break break" - "pass pass" - "break pass" - "pass break" {
            return 0.0
        }
        default {
            error "cell $name: a diffusion run starts or ends with a gate ($a then $b)"
        }
    }
}

# DRAWING IN MAGIC

proc dasizer::rect {layer x0 y0 x1 y1} {
    magic::box values [dasizer::grid [expr {min($x0, $x1)}]] [dasizer::grid [expr {min($y0, $y1)}]] \
        [dasizer::grid [expr {max($x0, $x1)}]] [dasizer::grid [expr {max($y0, $y1)}]]
    magic::paint $layer
}

proc dasizer::device_span {placement device} {
    set plan [dict get $placement plan]
    set width [dict get $placement devices $device width]
    if {[dict get $placement devices $device type] eq "sg13_lv_nmos"} {
        set bottom [dict get $plan nbase]
        return [list $bottom [expr {$bottom + $width}]]
    }
    set top [dict get $plan ptop]
    return [list [expr {$top - $width}] $top]
}

# Each gate as {row index device finger x}.
proc dasizer::gate_tokens {placement} {
    set found {}
    set xs [dict get $placement xs]
    foreach row {P N} {
        lassign [dict get $placement rows $row] tokens
        set index 0
        foreach token $tokens x $xs {
            if {[lindex $token 0] eq "gate"} {
                lappend found [list $row $index [lindex $token 1] [lindex $token 2] $x]
            }
            incr index
        }
    }
    return $found
}

# Each contact as {row index net x bottom top}, the contact area itself.
proc dasizer::contact_tokens {placement} {
    set found {}
    set xs [dict get $placement xs]
    set plan [dict get $placement plan]
    set enclosure [dasizer::rule diff_surround]
    set size [dasizer::rule contact_size]
    foreach row {P N} {
        lassign [dict get $placement rows $row] tokens heights
        set index 0
        foreach token $tokens x $xs height $heights {
            if {[lindex $token 0] eq "contact"} {
                if {$row eq "N"} {
                    set bottom [expr {[dict get $plan nbase] + $enclosure}]
                    set top [expr {[dict get $plan nbase] + $height - $enclosure}]
                } else {
                    set bottom [expr {[dict get $plan ptop] - $height + $enclosure}]
                    set top [expr {[dict get $plan ptop] - $enclosure}]
                }

                # DOGBONE
                if {$top - $bottom < $size} {
                    set middle [expr {($top + $bottom) / 2.0}]
                    set bottom [expr {$middle - $size / 2.0}]
                    set top [expr {$middle + $size / 2.0}]
                }
                lappend found [list $row $index [lindex $token 1] $x $bottom $top]
            }
            incr index
        }
    }
    return $found
}

# A device goes to the kit's generator when every finger sits between two
# contacts of its own height. Stacks, and gates beside a taller contact, are
# drawn here with the generator's rule values.
proc dasizer::generated {placement device} {
    set pitch [dict get $placement pitch]
    set xs [dict get $placement xs]
    set width [dict get $placement devices $device width]
    foreach gate [dasizer::gate_tokens $placement] {
        lassign $gate row index name finger x
        if {$name ne $device} continue
        lassign [dict get $placement rows $row] tokens heights
        foreach step {-1 1} {
            set other [dasizer::neighbour $tokens $index $step]
            if {[lindex $tokens $other 0] ne "contact"} { return 0 }
            if {abs([lindex $heights $other] - $width) > 1e-9} { return 0 }
            if {abs(abs([lindex $xs $other] - $x) - [dict get $pitch contact_gate]) > 1e-6} { return 0 }
        }
    }
    return 1
}

proc dasizer::draw_generated {placement device} {
    set name [dict get $placement name]
    set record [dict get $placement devices $device]
    set xs {}
    foreach gate [dasizer::gate_tokens $placement] {
        if {[lindex $gate 2] eq $device} {
            lappend xs [lindex $gate 4]
        }
    }
    lassign [dasizer::device_span $placement $device] bottom top
    set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set y [expr {($bottom + $top) / 2.0}]

    # Metal1 only: no vias, no gate contacts, no guard ring.
    set type [dict get $record type]
    set parameters [dict merge [sg13g2::${type}_defaults] [dict create \
        w [dict get $record width] nf [dict get $record fingers] m 1 \
        topc 0 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]

    # The generator draws at the origin of the edit cell, so it draws into a
    # cell of its own, which is then placed and flattened into this one.
    set holder dasizer_device_$device
    magic::load $holder
    magic::box values 0 0 0 0
    sg13g2::${type}_draw $parameters
    magic::load $name
    magic::box values 0 0 0 0
    magic::flatten -doinplace [magic::getcell $holder child 0 0 parent [dasizer::grid $x] [dasizer::grid $y]]
    magic::cellname delete $holder
}

proc dasizer::draw_own {placement device} {
    set pitch [dict get $placement pitch]
    set xs [dict get $placement xs]
    set record [dict get $placement devices $device]
    set diffusion [expr {[dict get $record type] eq "sg13_lv_nmos" ? "ndiff" : "pdiff"}]
    lassign [dasizer::device_span $placement $device] bottom top
    set half [expr {[dict get $pitch gate] / 2.0}]
    set extension [dict get $pitch extension]
    foreach gate [dasizer::gate_tokens $placement] {
        lassign $gate row index name finger x
        if {$name ne $device} continue
        lassign [dict get $placement rows $row] tokens
        set ends {}
        foreach step {-1 1} {
            set other [dasizer::neighbour $tokens $index $step]
            set otherX [lindex $xs $other]
            if {[lindex $tokens $other 0] eq "contact"} {
                lappend ends [expr {$otherX + $step * [dict get $pitch edge]}]
            } else {
                lappend ends $otherX
            }
        }
        dasizer::rect $diffusion [lindex $ends 0] $bottom [lindex $ends 1] $top
        dasizer::rect poly [expr {$x - $half}] [expr {$bottom - $extension}] [expr {$x + $half}] [expr {$top + $extension}]
    }
}

proc dasizer::draw_contacts {placement} {
    variable metal_area
    set pitch [dict get $placement pitch]
    set half [expr {[dict get $pitch metal] / 2.0}]
    set edge [dict get $pitch edge]
    set end [dict get $pitch metal_end]
    set enclosure [dasizer::rule diff_surround]
    foreach contact [dasizer::contact_tokens $placement] {
        lassign $contact row index net x bottom top
        set diffusion [expr {$row eq "N" ? "ndiff" : "pdiff"}]
        set cut [expr {$row eq "N" ? "ndc" : "pdc"}]
        dasizer::rect $diffusion [expr {$x - $edge}] [expr {$bottom - $enclosure}] [expr {$x + $edge}] [expr {$top + $enclosure}]
        dasizer::rect $cut [expr {$x - $half}] $bottom [expr {$x + $half}] $top

        # A short contact's Metal1 grows to the least area, so that a
        # contact on a node that nothing else touches is legal. It grows
        # toward its rail as far as one Metal1 space, then toward the middle.
        set low [expr {$bottom - $end}]
        set high [expr {$top + $end}]
        set length [expr {ceil($metal_area / (2.0 * $half) * 100.0) / 100.0}]
        if {$net ni {VDD VSS} && $high - $low < $length} {
            set space [dasizer::rule metal_spacing]
            if {$row eq "N"} {
                set floor [expr {[lindex $::dasizer::template::vss_rail 1] + $space}]
                set low [expr {max($high - $length, $floor)}]
                set high [expr {max($high, $low + $length)}]
            } else {
                set ceiling [expr {[lindex $::dasizer::template::vdd_rail 0] - $space}]
                set high [expr {min($low + $length, $ceiling)}]
                set low [expr {min($low, $high - $length)}]
            }
        }
        dasizer::rect m1 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
}

# Gates of one net in both rows of a column are one poly strip.
proc dasizer::draw_joined_gates {placement} {
    set half [expr {[dict get $placement pitch gate] / 2.0}]
    set gates [dasizer::gate_tokens $placement]
    foreach pmos $gates {
        lassign $pmos row index device finger x
        if {$row ne "P"} continue
        foreach nmos $gates {
            lassign $nmos otherRow otherIndex other
            if {$otherRow ne "N" || $otherIndex != $index} continue
            if {[dict get $placement devices $device gate] ne [dict get $placement devices $other gate]} continue
            set low [lindex [dasizer::device_span $placement $other] 1]
            set high [lindex [dasizer::device_span $placement $device] 0]
            dasizer::rect poly [expr {$x - $half}] $low [expr {$x + $half}] $high
        }
    }
}

proc dasizer::draw_rail_straps {placement} {
    set half [expr {[dict get $placement pitch metal] / 2.0}]
    set end [dict get $placement pitch metal_end]
    foreach contact [dasizer::contact_tokens $placement] {
        lassign $contact row index net x bottom top
        if {$row eq "N" && $net eq "VSS"} {
            dasizer::rect m1 [expr {$x - $half}] [lindex $::dasizer::template::vss_rail 1] [expr {$x + $half}] [expr {$top + $end}]
        }
        if {$row eq "P" && $net eq "VDD"} {
            dasizer::rect m1 [expr {$x - $half}] [expr {$bottom - $end}] [expr {$x + $half}] [lindex $::dasizer::template::vdd_rail 0]
        }
    }
}

# ROW TEMPLATE

proc dasizer::draw_template {width} {
    namespace upvar ::dasizer::template vss_rail vss vdd_rail vdd ptie_activ ptie ntie_activ ntie \
        ptie_contact ptieContact ntie_contact ntieContact tie_contact_offset offset \
        tie_contact_pitch pitch contact_size size nwell nwell nwell_overhang nwellOverhang

    dasizer::rect m1 0 [lindex $vss 0] $width [lindex $vss 1]
    dasizer::rect m1 0 [lindex $vdd 0] $width [lindex $vdd 1]
    dasizer::rect psd 0 [lindex $ptie 0] $width [lindex $ptie 1]
    dasizer::rect nsd 0 [lindex $ntie 0] $width [lindex $ntie 1]
    for {set x $offset} {$x + $size <= $width + 1e-9} {set x [expr {$x + $pitch}]} {
        dasizer::rect psc $x [lindex $ptieContact 0] [expr {$x + $size}] [lindex $ptieContact 1]
        dasizer::rect nsc $x [lindex $ntieContact 0] [expr {$x + $size}] [lindex $ntieContact 1]
    }
    dasizer::rect nwell [expr {-$nwellOverhang}] [lindex $nwell 0] [expr {$width + $nwellOverhang}] [lindex $nwell 1]

}

# Magic makes its own pSD around devices and ties. The hints add the kit's
# bands from side to side, so that kit cells abut.
proc dasizer::set_properties {name width} {
    namespace upvar ::dasizer::template psd psd psd_overhang psdOverhang row_height height

    # Magic 8.3.629 keeps only the first rectangle of a MASKHINTS value set
    # on any cell but the first of a session. Each band therefore comes from
    # a cell of one rectangle, flattened into this one, which merges hints.
    # The holder also repeats the VSS rail, so that it is not an empty cell.
    set band 0
    foreach range $psd {
        set holder dasizer_psd_$band
        magic::load $holder
        dasizer::rect m1 0 [lindex $::dasizer::template::vss_rail 0] $width [lindex $::dasizer::template::vss_rail 1]
        magic::property MASKHINTS_PSD "[dasizer::grid [expr {-$psdOverhang}]] [dasizer::grid [lindex $range 0]]\
            [dasizer::grid [expr {$width + $psdOverhang}]] [dasizer::grid [lindex $range 1]]"
        magic::load $name
        magic::box values 0 0 0 0
        magic::flatten -doinplace [magic::getcell $holder child 0 0 parent 0 0]
        magic::cellname delete $holder
        incr band
    }
    magic::property FIXED_BBOX "0 0 [dasizer::grid $width] [dasizer::grid $height]"
    magic::property LEFclass CORE
    magic::property LEFsite CoreSite
    magic::property LEFsymmetry "X Y"
}

# WIRING
# The cell's wiring script runs in dasizer::draw with these commands.

namespace eval ::dasizer::draw {
    variable placement {}
    variable contacts {}
}

proc dasizer::draw::column {label} {
    variable placement
    if {![dict exists $placement labels $label]} {
        error "[dict get $placement name]: no column labelled $label"
    }
    return [dict get $placement labels $label]
}

proc dasizer::draw::gate {device {finger 0}} {
    variable placement
    foreach gate [dasizer::gate_tokens $placement] {
        lassign $gate row index name number x
        if {$name eq $device && $number == $finger} {
            return $x
        }
    }
    error "[dict get $placement name]: no finger $finger of $device in the columns"
}

proc dasizer::draw::contact {row net {occurrence 0}} {
    variable placement
    set count 0
    foreach contact [dasizer::contact_tokens $placement] {
        lassign $contact contactRow index contactNet x
        if {$contactRow eq $row && $contactNet eq $net} {
            if {$count == $occurrence} {
                return $x
            }
            incr count
        }
    }
    error "[dict get $placement name]: no contact $occurrence on $net in the $row row"
}

proc dasizer::draw::top {device} {
    variable placement
    return [lindex [dasizer::device_span $placement $device] 1]
}

proc dasizer::draw::bottom {device} {
    variable placement
    return [lindex [dasizer::device_span $placement $device] 0]
}

# A Metal1 strap from the N-row contact of a net to its P-row contact at x.
proc dasizer::draw::strap {net x} {
    variable placement
    set ends {}
    foreach row {N P} {
        foreach contact [dasizer::contact_tokens $placement] {
            lassign $contact contactRow index contactNet contactX bottom top
            if {$contactRow eq $row && $contactNet eq $net && abs($contactX - $x) < 1e-6} {
                lappend ends [expr {($bottom + $top) / 2.0}]
            }
        }
    }
    if {[llength $ends] != 2} {
        error "[dict get $placement name]: no contacts of $net in both rows at x $x"
    }
    metal $net $x [lindex $ends 0] $x [lindex $ends 1]
}

# Centre of the poly lane that runs above the P row or below the N row, one
# poly space from the tie Activ.
proc dasizer::draw::lane {side} {
    set half [expr {[dict get [sg13g2::sg13_lv_nmos_defaults] lmin] / 2.0}]
    set space [dasizer::rule diff_poly_space]
    switch -- $side {
        top { return [expr {[lindex $::dasizer::template::ntie_activ 0] - $space - $half}] }
        bottom { return [expr {[lindex $::dasizer::template::ptie_activ 1] + $space + $half}] }
    }
    error "lane: side is top or bottom, not $side"
}

# Runs a device's gate poly to the lane of its row.
proc dasizer::draw::to_lane {device} {
    variable placement
    set x [gate $device]
    if {[dict get $placement devices $device type] eq "sg13_lv_pmos"} {
        poly $x [top $device] $x [lane top]
    } else {
        poly $x [bottom $device] $x [lane bottom]
    }
}

proc dasizer::draw::path {layer width points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "a $layer path needs two or more points: $points"
    }
    set half [expr {$width / 2.0}]
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {abs($x0 - $x1) > 1e-9 && abs($y0 - $y1) > 1e-9} {
            error "a $layer path turns off the axes between ($x0 $y0) and ($x1 $y1)"
        }
        dasizer::rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# The net name documents the wire; connectivity is judged by LVS.
proc dasizer::draw::metal {net args} {
    path m1 [dasizer::rule contact_size] $args
}

proc dasizer::draw::poly {args} {
    path poly [dict get [sg13g2::sg13_lv_nmos_defaults] lmin] $args
}

# A poly contact with its pad; the Metal1 end cap lies along the given axis.
# The cuts are painted after all wiring, so that later poly cannot cover them.
proc dasizer::draw::poly_contact {x y {axis h}} {
    variable contacts
    set half [expr {[dasizer::rule contact_size] / 2.0}]
    set pad [expr {$half + [dasizer::rule poly_surround]}]
    set end [expr {$half + [dasizer::rule metal_surround]}]
    dasizer::rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    if {$axis eq "h"} {
        dasizer::rect m1 [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]
    } else {
        dasizer::rect m1 [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]
    }
    lappend contacts [list $x $y]
}

# Runs a device's gate poly from its diffusion to height y, and on by offset
# along x to a poly contact. Returns the contact's x.
proc dasizer::draw::gate_contact {device y {axis h} {offset 0}} {
    set x [gate $device]
    if {$y > [top $device]} {
        poly $x [top $device] $x $y
    } else {
        poly $x [bottom $device] $x $y
    }
    set pad [expr {$x + $offset}]
    if {$offset != 0} {
        poly $x $y $pad $y
    }
    poly_contact $pad $y $axis
    return $pad
}

proc dasizer::draw::pin {name x0 y0 x1 y1} {
    variable placement
    dasizer::rect m1 $x0 $y0 $x1 $y1
    dasizer::label_port $placement $name $x0 $y0 $x1 $y1
}

proc dasizer::label_port {placement name x0 y0 x1 y1} {
    set cell [dict get $placement name]
    set ports [dasizer::ports $cell]
    set number [expr {[lsearch -exact $ports $name] + 1}]
    if {$number == 0} {
        error "$cell: $name is not a port"
    }
    magic::box values [dasizer::grid $x0] [dasizer::grid $y0] [dasizer::grid $x1] [dasizer::grid $y1]
    magic::label $name c m1
    magic::port make $number
    switch -- $name {
        VDD { magic::port class inout; magic::port use power }
        VSS { magic::port class inout; magic::port use ground }
        default {
            set direction [dict get [dasizer::description $cell pins] $name]
            magic::port class $direction
            magic::port use signal
        }
    }
}

# BUILD

proc dasizer::build {name} {
    dasizer::pdk_root
    set placement [dasizer::place $name]
    set width [dict get $placement width]

    # FRESH CELL
    magic::load dasizer_empty
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        magic::cellname delete $name
    }
    magic::load $name
    magic::box values 0 0 0 0

    dasizer::draw_template $width

    # DEVICES
    set generated {}
    foreach device [dict keys [dict get $placement devices]] {
        if {[dasizer::generated $placement $device]} {
            lappend generated $device
        } else {
            dasizer::draw_own $placement $device
        }
    }
    dasizer::draw_joined_gates $placement
    foreach device $generated {
        dasizer::draw_generated $placement $device
    }
    dasizer::draw_contacts $placement
    dasizer::draw_rail_straps $placement

    # WIRING
    set ::dasizer::draw::placement $placement
    set ::dasizer::draw::contacts {}
    # The script runs as the body of a procedure, so that its variables
    # stay local to it.
    set plan [dict get $placement plan]
    proc ::dasizer::draw::wire {nbase ptop width} [dasizer::description $name wiring]
    ::dasizer::draw::wire [dict get $plan nbase] [dict get $plan ptop] $width
    set half [expr {[dasizer::rule contact_size] / 2.0}]
    foreach contact $::dasizer::draw::contacts {
        lassign $contact x y
        dasizer::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # RAIL PORTS AND ABSTRACT
    dasizer::label_port $placement VSS 0 [lindex $::dasizer::template::vss_rail 0] $width [lindex $::dasizer::template::vss_rail 1]
    dasizer::label_port $placement VDD 0 [lindex $::dasizer::template::vdd_rail 0] $width [lindex $::dasizer::template::vdd_rail 1]
    dasizer::set_properties $name $width
    magic::cellname delete dasizer_empty
    return $placement
}
