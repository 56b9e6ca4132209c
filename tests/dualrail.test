source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools dualrail.tcl]

foreach function {or and xor} {
    test table-$function "the thesis's dual-rail [string toupper $function] table holds over every DATA row and the NULL wavefront" {
        dualrail::check [dualrail::read_case [file join $cases $function.rail]]
    } {}
}

# with B and C exchanged, THand0 sees X0 X1 + X1 Y0 + X0 Y1, which is false
# at X=0, Y=0, so Z0 never asserts in that row and only there
test table-wrong {AND with THand0's B and C exchanged never asserts Z0 at X=0, Y=0} {
    set mismatches [dualrail::check [dualrail::read_case [file join $cases and_wrong.rail]]]
    list [lsort -unique [lmap line $mismatches {lindex [split $line :] 0}]] \
        [expr {"D X D X D X: DATA gives Z0 0 Z1 0" in $mismatches}]
} {{{D X D X D X}} 1}

foreach {name text result} {
    and_empty "an empty table" {dualrail: the table has no rows}
    and_missing_row "a table without the row X=1, Y=1" {dualrail: no row for input X=1 Y=1}
    and_twice "a table with one input combination twice" {dualrail: input X=0 Y=1 has two rows}
    and_both_rails "a row with an input on both rails" {dualrail: row 'X D D D X D' puts input Y on both rails}
} {
    test table-$name "$text fails" -body {
        dualrail::check [dualrail::read_case [file join $cases $name.rail]]
    } -returnCodes error -result $result
}

test table-neither {a row with an input on neither rail fails} -body {
    dualrail::check {inputs {X Y} outputs {Z0 {th22 {A X0 B Y0}}} table {{D X D X D} {D X X D X} {X D D X X} {X D X X X}}}
} -returnCodes error -result {dualrail: row 'X D X X X' puts input Y on neither rail}

test table-columns {a row one column short fails} -body {
    dualrail::check {inputs {X Y} outputs {Z0 {th22 {A X0 B Y0}}} table {{D X D X D} {D X X D}}}
} -returnCodes error -result {dualrail: table row 'D X X D' has 4 columns}

test table-garbled {a table mark that is neither D nor X fails} -body {
    dualrail::check [dualrail::read_case [file join $cases xor_garbled.rail]]
} -returnCodes error -result {dualrail: 'Q' in row 'D X X D X Q' is neither D nor X}

test table-missing {a case without its table fails} -body {
    dualrail::check {inputs {X Y} outputs {}}
} -returnCodes error -result {dualrail: the case has no 'table'}

test table-unmapped {a gate pin with no rail fails} -body {
    dualrail::check {inputs {X Y} outputs {Z0 {th22 {A X0}} Z1 {th22 {A X1 B Y1}}} \
        table {{D X D X D X} {D X X D D X} {X D D X D X} {X D X D X D}}}
} -returnCodes error -result {dualrail: Z0 maps no rail to pin B of th22}

test hold-1 {a gate holds DATA while any input is still asserted, and sets only on its function} {
    set definition [gate_definition th23]
    list [dualrail::step $definition {A 1 B 0 C 0} 1] [dualrail::step $definition {A 1 B 0 C 0} 0] \
        [dualrail::step $definition {A 0 B 0 C 0} 1] [dualrail::step $definition {A 1 B 1 C 0} 0]
} {1 0 0 1}

cleanupTests
