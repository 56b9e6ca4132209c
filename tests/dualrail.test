source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools dualrail.tcl]

foreach function {or and xor} {
    test table-$function "the thesis's dual-rail [string toupper $function] table holds over every DATA row and the NULL wavefront" {
        dualrail::check [dualrail::read_case [file join $cases $function.rail]]
    } {}
}

test table-wrong {AND with THand0's B and C exchanged is caught} {
    llength [dualrail::check [dualrail::read_case [file join $cases and_wrong.rail]]]
} 3

test table-garbled {a table mark that is neither D nor X fails} -body {
    dualrail::check [dualrail::read_case [file join $cases xor_garbled.rail]]
} -returnCodes error -result {dualrail: 'Q' in row 'D X X D X Q' is neither D nor X}

test table-missing {a case without its table fails} -body {
    dualrail::check {inputs {X Y} outputs {}}
} -returnCodes error -result {dualrail: the case has no 'table'}

test table-unmapped {a gate pin with no rail fails} -body {
    dualrail::check {inputs {X Y} outputs {Z0 {th22 {A X0}} Z1 {th22 {A X1 B Y1}}} table {{D X D X D X}}}
} -returnCodes error -result {dualrail: Z0 maps no rail to pin B of th22}

test hold-1 {a gate holds DATA while any input is still asserted, and sets only on its function} {
    set definition [gate_definition th23]
    list [dualrail::step $definition {A 1 B 0 C 0} 1] [dualrail::step $definition {A 1 B 0 C 0} 0] \
        [dualrail::step $definition {A 0 B 0 C 0} 1] [dualrail::step $definition {A 1 B 1 C 0} 0]
} {1 0 0 1}

cleanupTests
