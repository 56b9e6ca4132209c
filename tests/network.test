source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc device_rows {devices} {
    lmap device $devices {
        list [dict get $device gate] [dict get $device upper] [dict get $device lower]
    }
}

# next Z of a threshold gate with hysteresis
proc next_z {definition values z} {
    if {[acorn::network::reference_true $definition $values]} {
        return 1
    }
    set any 0
    foreach pin [dict get $definition pins] {
        if {[dict get $values $pin]} {set any 1}
    }
    expr {$any ? $z : 0}
}

test parse-1 {a factored form parses into and/or trees} {
    acorn::network::parse {A*(B+C)+B*C}
} {or {and {var A} {or {var B} {var C}}} {and {var B} {var C}}}

test parse-2 {a garbled set expression stops with one line} -body {
    acorn::network::check [read_file [file join $cases garbled_expression.gate]]
} -returnCodes error -match glob -result {acorn: set expression 'A\*(B+' ends early}

test check-1 {a set expression one term short of TH23 is refused} -body {
    acorn::network::check [read_file [file join $cases th23_short.gate]]
} -returnCodes error -result {acorn: th23 set expression 'A*B+B*C' gives 0 at A=1 B=0 C=1, the gate's function gives 1}

test check-2 {a set expression one term short of TH34w2 is refused} -body {
    acorn::network::check [read_file [file join $cases th34w2_short.gate]]
} -returnCodes error -match glob -result {acorn: th34w2 set expression 'A\*(B+C)+B\*C\*D' gives 0 at A=1 B=0 C=0 D=1,*}

test check-3 {weights must name every pin} -body {
    acorn::network::check [read_file [file join $cases th22_weights_missing.gate]]
} -returnCodes error -result {acorn: th22 weights must name every pin once}

test check-4 {a set form that differs from the thesis equation is refused} -body {
    acorn::network::check [read_file [file join $cases thand0_wrong.gate]]
} -returnCodes error -match glob -result {acorn: thand0 set expression *}

test check-5 {TH34w2's weighted input A is first and carries weight 2} -body {
    set definition [gate_definition th34w2]
    list [lindex [dict get $definition pins] 0] [dict get $definition weights A]
} -result {A 2}

test check-6 {moving A's weight to B changes the function and is refused} -body {
    set definition [gate_definition th34w2]
    dict set definition weights {A 1 B 2 C 1 D 1}
    acorn::network::check $definition
} -returnCodes error -match glob -result {acorn: th34w2 set expression * gives 0 at A=0 B=1 C=0 D=1, the gate?s function gives 1}

test order-1 {TH22: the first factor next to Zb, hold1's Z device next to VGND and hold0's next to Zb, reset from A to VPWR} {
    set networks [acorn::network::build [gate_definition th22]]
    list [device_rows [dict get $networks set]] [device_rows [dict get $networks hold1]] \
        [device_rows [dict get $networks reset]] [device_rows [dict get $networks hold0]]
} {{{A Zb setn1} {B setn1 VGND}} {{A Zb h1} {B Zb h1} {Z h1 VGND}} {{A Zb reset_n1} {B reset_n1 VPWR}} {{Z Zb h0} {A h0 VPWR} {B h0 VPWR}}}

test order-2 {TH23: set A*(B+C)+B*C, and hold0 its dual (A+B*C)*(B+C) below the Z device} {
    set networks [acorn::network::build [gate_definition th23]]
    list [device_rows [dict get $networks set]] [device_rows [dict get $networks hold0]] \
        [device_rows [dict get $networks reset]]
} {{{A Zb setn1} {B setn1 VGND} {C setn1 VGND} {B Zb setn2} {C setn2 VGND}} {{Z Zb h0} {A h0 hold0_n1} {B h0 hold0_n2} {C hold0_n2 hold0_n1} {B hold0_n1 VPWR} {C hold0_n1 VPWR}} {{A Zb reset_n1} {B reset_n1 reset_n2} {C reset_n2 VPWR}}}

test dual-1 {the dual swaps and with or and keeps the factor order} {
    acorn::network::format_tree [acorn::network::dual [acorn::network::parse {A*(B+C+D)+B*C*D}]]
} {(A+B*C*D)*(B+C+D)}

# devices of every network and the output inverter of drive 1
proc device_count {gate} {
    set networks [acorn::network::build [gate_definition $gate]]
    set count 2
    foreach key {set hold1 reset hold0} {
        incr count [llength [dict get $networks $key]]
    }
    return $count
}

test count-or {TH12 and TH13 are static ORs: set and reset only, with the inverter} {
    list [device_count th12] [device_count th13]
} {6 8}

test count-th33 {TH33 keeps every network: 3 set, 4 hold1, 3 reset, 4 hold0 and 2} {
    device_count th33
} 16

test count-core {the core gates keep their counts} {
    lmap gate {th22 th23 th34w2 thand0 th24comp} {device_count $gate}
} {12 20 26 22 20}

test hold-none {no hold network when every input sets the gate alone} {
    set networks [acorn::network::build [gate_definition th12]]
    list [dict get $networks hold1] [dict get $networks hold0] \
        [acorn::network::holds [gate_definition th12]] [acorn::network::holds [gate_definition th33]]
} {{} {} 0 1}

test hold-weighted {an input that reaches the threshold alone gets no hold1 device} {
    set definition [dict create name tw threshold 2 weights {A 2 B 1 C 1} pins {A B C} set {A+B*C}]
    set networks [acorn::network::build $definition]
    device_rows [dict get $networks hold1]
} {{B Zb h1} {C Zb h1} {Z h1 VGND}}

test hold-weight-below {weight one short of the threshold keeps its hold1 device} {
    set definition [dict create name tw threshold 3 weights {A 2 B 1 C 1} pins {A B C} set {A*(B+C)}]
    set networks [acorn::network::build $definition]
    lmap device [dict get $networks hold1] {dict get $device gate}
} {A B C Z}

test hold-equation {a gate given by an equation keeps every input in hold1} {
    set networks [acorn::network::build [gate_definition thand0]]
    lmap device [dict get $networks hold1] {dict get $device gate}
} {A B C D Z}

test order-th12 {TH12: both set nfets on Zb, reset from A to VPWR} {
    set networks [acorn::network::build [gate_definition th12]]
    list [device_rows [dict get $networks set]] [device_rows [dict get $networks reset]]
} {{{A Zb VGND} {B Zb VGND}} {{A Zb reset_n1} {B reset_n1 VPWR}}}

foreach gate [acorn::gate_names] {
    test complement-$gate "$gate: pull-down and pull-up are exact complements and hold the state" {
        set definition [gate_definition $gate]
        set networks [acorn::network::build $definition]
        set down [concat [dict get $networks set] [dict get $networks hold1]]
        set up [concat [dict get $networks reset] [dict get $networks hold0]]
        set bad {}
        foreach values [acorn::network::vectors [dict get $definition pins]] {
            foreach z {0 1} {
                dict set values Z $z
                set pullDown [acorn::network::conducts $down VGND $values]
                set pullUp [acorn::network::conducts $up VPWR $values]
                if {$pullDown == $pullUp || $pullDown != [next_z $definition $values $z]} {
                    lappend bad $values
                }
            }
        }
        set bad
    } {}
}

cleanupTests
