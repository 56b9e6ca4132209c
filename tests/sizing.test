source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root char spice.tcl]
source [file join $root tools sizing.tcl]

test arcs-1 {each input's DATA arc starts from the fewest other inputs it completes} {
    list [sizing::arcs [gate_definition th23]] [sizing::arcs [gate_definition th34w2]]
} {{{A C} {B C} {C B}} {{A D} {B A} {C A} {D A}}}

test arcs-2 {B of TH34w2 needs A, not two of C and D, whichever comes first in the pins} {
    set definition [gate_definition th34w2]
    dict set definition pins {D C B A}
    lsearch -inline -index 0 [sizing::arcs $definition] B
} {B A}

test collect-1 {the slowest arc is taken, in either order} {
    set values {m_zlow_a 0 m_data_a 2e-10 m_zhigh_a 1.8 m_null_a 1e-10
                m_zlow_b 0 m_data_b 1e-10 m_zhigh_b 1.8 m_null_b 3e-10}
    list [sizing::collect $values {{A B} {B A}} 1.8 here] [sizing::collect $values {{B A} {A B}} 1.8 here]
} {{2e-10 3e-10} {2e-10 3e-10}}

test collect-2 {Z just above 10 % of VDD before a DATA arc fails} -body {
    sizing::collect {m_zlow_a 0.181 m_data_a 2e-10 m_zhigh_a 1.8 m_null_a 1e-10} {{A B}} 1.8 here
} -returnCodes error -result {sizing: Z is not at its rail before the arcs of a in here}

test collect-3 {Z just below 90 % of VDD before a NULL arc fails} -body {
    sizing::collect {m_zlow_a 0.179 m_data_a 2e-10 m_zhigh_a 1.619 m_null_a 1e-10} {{A B}} 1.8 here
} -returnCodes error -result {sizing: Z is not at its rail before the arcs of a in here}

test collect-4 {a missing measurement fails} -body {
    sizing::collect {m_zlow_a 0 m_data_a 2e-10 m_zhigh_a 1.8} {{A B}} 1.8 here
} -returnCodes error -result {acorn: measurement m_null_a is missing from here}

test parse-1 {a measurement that ngspice could not make fails} -body {
    acorn::spice::parse " .meas tran m_bad trig v(a) val=0.9 rise=3 targ v(b) val=0.9 rise=1 failed!" here
} -returnCodes error -result {acorn: measurement m_bad failed in here}

test parse-2 {measurements are read by name, other lines are left} {
    acorn::spice::parse "Doing analysis at TEMP = 25.000000\nm_d                 =  7.344776e-11 targ=  1.1e-09 trig=  1.05e-09" here
} {m_d 7.344776e-11}

test corner-1 {an unknown corner fails with one line} -body {
    acorn::spice::corner ff
} -returnCodes error -result {acorn: unknown corner 'ff' (corners: tt, ss)}

# the 50 % delay of an RC step response is RC ln 2 (69.3 ps for 10 kohm and 10 fF)
test hand-1 {the delay measurement matches RC ln 2 on a rising and a falling step} {
    set deck [join [list "* rc" [acorn::spice::models tt] \
        "V1 a 0 PWL(0 0 1n 0 1.001n 1.8 3n 1.8 3.001n 0)" "R1 a b 10k" "C1 b 0 10f" \
        ".tran 0.1p 5n 0 1p" \
        ".meas tran m_rise TRIG v(a) VAL=0.9 RISE=1 TARG v(b) VAL=0.9 RISE=1" \
        ".meas tran m_fall TRIG v(a) VAL=0.9 FALL=1 TARG v(b) VAL=0.9 FALL=1" ".end"] \n]
    set values [acorn::spice::run [scratch_dir rc] $deck]
    set expected [expr {10e3 * 10e-15 * log(2)}]
    lmap name {m_rise m_fall} {expr {abs([dict get $values $name] / $expected - 1) < 0.02}}
} {1 1}

# a second simulation of TH22's A arcs: the output's 50 % crossing time found
# with WHEN, less the input's 50 % time known from its ramp
test second-1 {TH22's DATA and NULL delays of the sweep agree with a second simulation} {
    set definition [gate_definition th22]
    lassign [sizing::deck $definition tt 0.50 1.00] deck arcs
    set values [acorn::spice::run [scratch_dir th22-sweep] $deck]
    set ramp [expr {$sizing::slew / 0.6}]
    set rise [expr {2 * $sizing::period + $ramp / 2}]
    set fall [expr {4 * $sizing::period + $ramp / 2}]
    set second [string map [list ".end" [join [list \
        ".meas tran m_when_rise WHEN v(z)=0.9 RISE=1" \
        ".meas tran m_when_fall WHEN v(z)=0.9 FALL=1" ".end"] \n]] $deck]
    set other [acorn::spice::run [scratch_dir th22-second] $second]
    set data [expr {[dict get $other m_when_rise] - $rise}]
    set null [expr {[dict get $other m_when_fall] - $fall}]
    list [expr {abs($data / [dict get $values m_data_a] - 1) < 0.02}] \
        [expr {abs($null / [dict get $values m_null_a] - 1) < 0.02}]
} {1 1}

cleanupTests
