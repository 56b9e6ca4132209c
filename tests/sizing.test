source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root char spice.tcl]
source [file join $root tools sizing.tcl]

# measurement values for a list of arcs, from {pin side} -> {data null}
# delays; Z sits at its rails unless low or high is given
proc arc_values {arcs delays {low 0} {high 1.8}} {
    set values {}
    foreach arc $arcs suffix [sizing::suffixes $arcs] {
        lassign [dict get $delays $arc] data null
        lappend values m_zlow_$suffix $low m_data_$suffix $data m_zhigh_$suffix $high m_null_$suffix $null
    }
    return $values
}

# the row files of the TH22 case, one for each point, with changes
proc th22_rows {name {changes {}}} {
    set folder [scratch_dir $name]
    foreach line [split [string trim [read_file [file join $::cases sizing_th22.rows]]] \n] {
        set token [join [lrange $line 0 3] _]
        if {[dict exists $changes $token]} {
            set line [dict get $changes $token]
            if {$line eq "-"} continue
        }
        write_file [file join $folder $token.row] $line\n
    }
    return $folder
}

test arcs-1 {each input has every side set of the least size that it completes, in pin order} {
    list [sizing::arcs [gate_definition th23]] [sizing::arcs [gate_definition th34w2]]
} {{{A B} {A C} {B A} {B C} {C A} {C B}} {{A B} {A C} {A D} {B A} {C A} {D A}}}

test arcs-2 {B of TH34w2 needs A, not C and D together, whatever the pin order} {
    set definition [gate_definition th34w2]
    dict set definition pins {D C B A}
    list [lsearch -all -inline -index 0 [sizing::arcs $definition] B] [sizing::arcs $definition]
} {{{B A}} {{D A} {C A} {B A} {A D} {A C} {A B}}}

test arcs-3 {THand0 and TH24comp arcs follow their set equations} {
    list [sizing::arcs [gate_definition thand0]] [sizing::arcs [gate_definition th24comp]]
} {{{A B} {A D} {B A} {B C} {C B} {D A}} {{A C} {A D} {B C} {B D} {C A} {C B} {D A} {D B}}}

test arcs-4 {three of four inputs: every pair of the others is a side set} {
    sizing::arcs [dict create name th34 threshold 3 weights {A 1 B 1 C 1 D 1} pins {A B C D}]
} {{A {B C}} {A {B D}} {A {C D}} {B {A C}} {B {A D}} {B {C D}} {C {A B}} {C {A D}} {C {B D}} {D {A B}} {D {A C}} {D {B C}}}

test deck-1 {every arc has its own measurements} {
    lassign [sizing::deck [gate_definition th23] tt 0.42 1.00] deck arcs
    lsort [regexp -all -inline {m_data_[a-z]_[0-9]+} $deck]
} {m_data_a_1 m_data_a_2 m_data_b_1 m_data_b_2 m_data_c_1 m_data_c_2}

test netlist-1 {the output inverter takes its widths from the rule table} {
    regexp -all -inline {Xinv_\S+ [^\n]* w=[^ \n]+} [sizing::netlist [gate_definition th22] 0.50 1.00]
} {{Xinv_n Z Zb VGND VGND sky130_fd_pr__nfet_01v8 w=0.80} {Xinv_p Z Zb VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.05}}

test collect-1 {the slowest DATA and NULL arc is taken, in either order} {
    set delays {{A B} {2e-10 1e-10} {A C} {3e-10 1e-10} {B A} {1e-10 4e-10} {B C} {1e-10 2e-10}}
    set forward {{A B} {A C} {B A} {B C}}
    set backward [lreverse $forward]
    list [sizing::collect [arc_values $forward $delays] $forward 1.8 here] \
        [sizing::collect [arc_values $backward $delays] $backward 1.8 here]
} {{3e-10 4e-10} {3e-10 4e-10}}

test collect-2 {Z just above 10 % of VDD before a DATA arc fails} -body {
    sizing::collect [arc_values {{A B}} {{A B} {2e-10 1e-10}} 0.181] {{A B}} 1.8 here
} -returnCodes error -result {sizing: Z is 0.181 V, above 10 % of VDD (1.8 V), before the DATA arc of A with side inputs B in here}

test collect-3 {Z just below 90 % of VDD before a NULL arc fails} -body {
    sizing::collect [arc_values {{A B}} {{A B} {2e-10 1e-10}} 0 1.619] {{A B}} 1.8 here
} -returnCodes error -result {sizing: Z is 1.619 V, below 90 % of VDD (1.8 V), before the NULL arc of A with side inputs B in here}

test collect-4 {Z just inside 10 % and 90 % of VDD passes} {
    sizing::collect [arc_values {{A B}} {{A B} {2e-10 1e-10}} 0.179 1.621] {{A B}} 1.8 here
} {2e-10 1e-10}

test collect-5 {a missing measurement fails} -body {
    set values [arc_values {{A B} {A C}} {{A B} {2e-10 1e-10} {A C} {2e-10 1e-10}}]
    sizing::collect [dict remove $values m_null_a_2] {{A B} {A C}} 1.8 here
} -returnCodes error -result {acorn: measurement m_null_a_2 is missing from here}

test collect-6 {a garbled value fails} -body {
    sizing::collect [arc_values {{A B}} {{A B} {2e-1O 1e-10}}] {{A B}} 1.8 here
} -returnCodes error -result {sizing: measurement m_data_a_1 is '2e-1O', not a delay, in here}

test collect-7 {a delay that is not positive fails} -body {
    sizing::collect [arc_values {{A B}} {{A B} {2e-10 -1e-12}}] {{A B}} 1.8 here
} -returnCodes error -result {sizing: measurement m_null_a_1 is '-1e-12', not a delay, in here}

test choose-1 {a smaller point just inside 3 % of the fastest is chosen, in either order} {
    set points {{0.42 0.64 102.9} {0.60 1.00 100.0}}
    list [sizing::choose $points] [sizing::choose [lreverse $points]]
} {{0.42 0.64 102.9} {0.42 0.64 102.9}}

test choose-2 {a smaller point just past 3 % of the fastest is passed over, in either order} {
    set points {{0.42 0.64 103.1} {0.60 1.00 100.0}}
    list [sizing::choose $points] [sizing::choose [lreverse $points]]
} {{0.60 1.00 100.0} {0.60 1.00 100.0}}

test choose-3 {of the points within 3 %, the smallest wn + wp wins, in either order} {
    set points {{0.50 1.00 101.0} {0.42 1.00 102.0} {0.50 1.10 100.0} {0.42 0.64 110.0}}
    list [sizing::choose $points] [sizing::choose [lreverse $points]]
} {{0.42 1.00 102.0} {0.42 1.00 102.0}}

test choose-4 {a tie in wn + wp goes to the lower worst delay, in either order} {
    set points {{0.60 1.00 100.5} {0.50 1.10 100.9} {0.42 0.64 200.0}}
    list [sizing::choose $points] [sizing::choose [lreverse $points]]
} {{0.60 1.00 100.5} {0.60 1.00 100.5}}

test choose-5 {a tie in wn + wp and in delay goes to the smaller wn, in either order} {
    set points {{0.60 1.00 100.0} {0.50 1.10 100.0}}
    list [sizing::choose $points] [sizing::choose [lreverse $points]]
} {{0.50 1.10 100.0} {0.50 1.10 100.0}}

test choose-6 {no points fails} -body {
    sizing::choose {}
} -returnCodes error -result {sizing: no points to choose from}

test grid-1 {the grid covers the gates of the drawn cells at tt and ss over eleven sizes each} {
    set tokens [exec [info nameofexecutable] [file join $root tools sizing.tcl] grid]
    list [sizing::gates] [llength $tokens] [lindex $tokens 0] [lindex $tokens end] \
        [expr {"th23_ss_0.42_1.00" in $tokens}] [expr {"th23_ss_0.60_1.10" in $tokens}]
} {{th22 th23 th34w2 thand0 th24comp th12 th13 th33} 176 th22_tt_0.42_0.64 th33_ss_0.60_1.00 1 0}

test table-1 {the rows give the csv-table with the chosen point in bold} {
    sizing::table [th22_rows table-good] th22
} {TH22
----

.. csv-table:: TH22 network sizes, slowest DATA and NULL arc in ps
   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"

   0.42, 0.64, 145.1, 179.3, 212.9, 257.1, 257.1
   0.42, 0.84, 150.4, 164.7, 221.9, 233.1, 233.1
   0.42, 1.00, 154.5, 158.3, 229.0, 222.8, 229.0
   0.42, 1.10, 156.9, 154.5, 233.1, 217.1, 233.1
   0.50, 0.64, 139.4, 182.8, 197.4, 262.3, 262.3
   0.50, 0.84, 144.2, 167.6, 205.1, 237.3, 237.3
   **0.50**, **1.00**, 147.9, 160.8, 211.1, 226.4, **226.4**
   0.50, 1.10, 150.1, 156.8, 214.6, 220.4, 220.4
   0.60, 0.64, 133.0, 187.5, 185.9, 268.9, 268.9
   0.60, 0.84, 137.3, 171.0, 192.5, 242.5, 242.5
   0.60, 1.00, 140.7, 163.9, 197.7, 230.9, 230.9

The chosen sizes are wn = 0.50 um and wp = 1.00 um (in bold).}

test table-2 {a missing row fails} -body {
    set folder [th22_rows table-missing {th22_ss_0.50_1.00 -}]
    sizing::table $folder th22
} -returnCodes error -match glob -result {sizing: no row for th22 ss 0.50 1.00 (*th22_ss_0.50_1.00.row)}

test table-3 {a row of the wrong shape fails} -body {
    set folder [th22_rows table-short {th22_tt_0.42_0.64 {th22 tt 0.42 0.64 145.1}}]
    sizing::table $folder th22
} -returnCodes error -match glob -result {sizing: *th22_tt_0.42_0.64.row is not a row of th22 tt 0.42 0.64 (gate corner wn wp data null): 'th22 tt 0.42 0.64 145.1'}

test table-4 {a row of another point fails} -body {
    set folder [th22_rows table-other {th22_tt_0.42_0.64 {th22 ss 0.42 0.64 145.1 179.3}}]
    sizing::table $folder th22
} -returnCodes error -match glob -result {sizing: *th22_tt_0.42_0.64.row is not a row of th22 tt 0.42 0.64 *}

test table-5 {a garbled number fails} -body {
    set folder [th22_rows table-garbled {th22_ss_0.60_0.84 {th22 ss 0.60 0.84 192.5 242,5}}]
    sizing::table $folder th22
} -returnCodes error -match glob -result {sizing: *th22_ss_0.60_0.84.row has '242,5' where a delay in ps belongs}

test table-6 {a row file off the grid fails} -body {
    set folder [th22_rows table-stray]
    write_file [file join $folder th22_ss_0.70_1.00.row] "th22 ss 0.70 1.00 190.0 220.0\n"
    sizing::table $folder th22
} -returnCodes error -match glob -result {sizing: *th22_ss_0.70_1.00.row is not a point of the grid}

test parse-1 {a measurement that ngspice could not make fails} -body {
    acorn::spice::parse " .meas tran m_bad trig v(a) val=0.9 rise=3 targ v(b) val=0.9 rise=1 failed!" here
} -returnCodes error -result {acorn: measurement m_bad failed in here}

test parse-2 {measurements are read by name, other lines are left} {
    acorn::spice::parse "Doing analysis at TEMP = 25.000000\nm_d                 =  7.344776e-11 targ=  1.1e-09 trig=  1.05e-09" here
} {m_d 7.344776e-11}

test corner-1 {an unknown corner fails with one line} -body {
    acorn::spice::corner ff
} -returnCodes error -result {acorn: unknown corner 'ff' (corners: tt, ss)}

# The 50 % delay of an RC step response is RC ln 2 (69.3 ps for 10 kohm and
# 10 fF). The deck holds no device, so it loads no models.
test hand-1 {the delay measurement matches RC ln 2 on a rising and a falling step} {
    set deck [join [list "* rc" \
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
    list [expr {abs($data / [dict get $values m_data_a_1] - 1) < 0.02}] \
        [expr {abs($null / [dict get $values m_null_a_1] - 1) < 0.02}]
} {1 1}

# the arcs differ only in their choice, so both decks use the canonical netlist
test order-1 {TH23 at ss, 0.42 and 1.00: pins A B C and C B A give one arc set and one worst DATA delay} {
    set definition [gate_definition th23]
    set reversed $definition
    dict set reversed pins {C B A}
    set worst {}
    set sets {}
    foreach name {forward reversed} from [list $definition $reversed] {
        set arcs [sizing::arcs $from]
        lassign [sizing::deck $definition ss 0.42 1.00 $arcs] deck
        set folder [scratch_dir th23-$name]
        set values [acorn::spice::run $folder $deck]
        lappend worst [lindex [sizing::collect $values $arcs 1.6 $folder] 0]
        lappend sets [lsort [lmap arc $arcs {list [lindex $arc 0] [lsort [lindex $arc 1]]}]]
    }
    list [expr {[lindex $sets 0] eq [lindex $sets 1]}] [expr {abs([lindex $worst 0] / [lindex $worst 1] - 1) < 0.005}]
} {1 1}

cleanupTests
