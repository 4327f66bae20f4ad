source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root block spef.tcl]

# A branched net: the launch Q feeds the shadow latch's D on one branch and
# the capture D on the other, so the path resistance to the capture
# (10 + 80.5 + 38.1 ohm) is less than the sum of the resistors.
set spef {*SPEF "IEEE 1481-1998"
*DESIGN "cfg_switchbox"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 chain\[3\]
*2 chain\[4\]
*3 stage\[3\].flop
*4 stage\[4\].flop
*5 stage\[3\].shadow

*D_NET *1 0.0010
*CONN
*I stage\[2\].flop:Q O
*CAP
1 *1:1 0.0010
*RES
1 *1:1 *1:2 50.0
*END

*D_NET *2 0.0035
*CONN
*I *3:Q O
*I *4:D I
*I *5:D I
*CAP
1 *2:1 0.0015
2 *2:2 0.0020
*RES
1 *3:Q *2:1 10.0
2 *2:1 *2:2 80.5
3 *2:2 *4:D 38.1
4 *2:1 *5:D 25.0
*END
}
set from {stage[3].flop/Q}
set to {stage[4].flop/D}

test spef-net {a net's total capacitance, summed resistance and path resistance} -body {
    set wire [spef::parse $spef {chain[4]} $from $to test]
    list [format %.3g [dict get $wire capacitance]] [format %.1f [dict get $wire resistance]] \
        [format %.1f [dict get $wire path]]
} -result {3.5e-15 153.6 128.6}

test spef-branch {the path to the shadow latch takes its own branch} -body {
    format %.1f [dict get [spef::parse $spef {chain[4]} $from {stage[3].shadow/D} test] path]
} -result 35.0

test spef-units {kilohms and femtofarads are scaled} -body {
    set text [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF" "*R_UNIT 1 OHM" "*R_UNIT 1 KOHM"} $spef]
    set wire [spef::parse $text {chain[4]} $from $to test]
    list [format %.3g [dict get $wire capacitance]] [format %.1f [dict get $wire path]]
} -result {3.5e-18 128600.0}

test spef-unknown-unit {an unknown unit fails} -body {
    spef::parse [string map {"*R_UNIT 1 OHM" "*R_UNIT 1 MEGA"} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: unknown unit MEGA}

# SPEF's M is milli, as in its MOHM.
test spef-milli {milliohms scale by 1e-3} -body {
    spef::scale MOHM OHM test
} -result 1e-3

test spef-prefix-undefined {a prefix that SPEF does not define fails} -body {
    spef::scale GOHM OHM test
} -returnCodes error -result {test: unknown unit GOHM}

test spef-missing-net {a net that the SPEF lacks fails} -body {
    spef::parse $spef {chain[9]} $from $to test
} -returnCodes error -result {test: no net chain[9]}

test spef-twice {a net that appears twice fails} -body {
    spef::parse [string map {"*D_NET *1 0.0010" "*D_NET *2 0.0010"} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: net chain[4] appears twice}

test spef-garbled {a garbled resistor of the net fails} -body {
    spef::parse [string map {"38.1" "38,1"} $spef] {chain[4]} $from $to test
} -returnCodes error -match glob -result {test: unparsed resistor of net chain\[4\]: *}

test spef-no-capacitance-unit {a SPEF with no capacitance unit fails} -body {
    spef::parse [string map {"*C_UNIT 1 PF" ""} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: no *C_UNIT line}

test spef-no-resistance-unit {a SPEF with no resistance unit fails} -body {
    spef::parse [string map {"*R_UNIT 1 OHM" ""} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: no *R_UNIT line}

test spef-unreached-pin {a capture pin that no resistor reaches fails} -body {
    spef::parse $spef {chain[4]} $from {stage[9].flop/D} test
} -returnCodes error -result {test: net chain[4]: no resistor reaches stage[9].flop/D}

test spef-empty-instance {a node with an empty instance name fails} -body {
    spef::parse [string map {"3 *2:2 *4:D 38.1" "3 *2:2 :D 38.1"} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: net chain[4]: node ':D' has an empty name}

test spef-empty-pin {a node with an empty pin name fails} -body {
    spef::parse [string map {"3 *2:2 *4:D 38.1" "3 *2: *4:D 38.1"} $spef] {chain[4]} $from $to test
} -returnCodes error -result {test: net chain[4]: node '*2:' has an empty name}

test spef-node-names {an instance pin and a net's inner node are mapped} -body {
    list [spef::node {*3 stage[3].flop *2 chain[4]} *3:Q test] [spef::node {*3 stage[3].flop *2 chain[4]} *2:7 test]
} -result {{stage[3].flop/Q} {chain[4]/7}}

test spef-missing-file {a missing SPEF fails} -body {
    spef::net [file join $scratch no_such.spef] {chain[4]} $from $to
} -returnCodes error -match glob -result {no SPEF file *}

cleanupTests
