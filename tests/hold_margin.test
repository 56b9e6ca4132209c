source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set bench [file join $root benches hold_margin.tcl]
source $bench
set stored [file join $cases hold_margin]

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-30, abs($expected))}
}

# A deck table and the trial log that the deck's search writes for cells
# whose output flips from a given charge up. Each state is {tag held qcrit};
# edits patch single records: {trial tag field value}, with fields charge,
# z0, z1 and v0.
proc search_case {name states args} {
    set options [dict merge {low 0.25 high 64.0 steps 12 vdd 1.8 shape 4.5e-11 edits {} drop {}} $args]
    dict with options {}
    set folder [scratch_dir margin-$name]
    set lines [list "* $name" "*@ pulse 5.0 50.0" "*@ bounds $low $high" "*@ steps $steps" \
        "*@ times 4.45 4.5 6.0"]
    set bounds [dict create]
    foreach state $states {
        lassign $state tag held
        lappend lines "*@ state $tag cell_[lindex [split $tag _] 0] $held"
        dict set bounds $tag [list $low $high]
    }
    write_file [file join $folder case.sp] [join $lines \n]\n
    set log {}
    for {set trial 1} {$trial <= $steps + 2} {incr trial} {
        if {"$trial" in $drop} continue
        lappend log [format "shape %d %.6g" $trial $shape]
        foreach state $states {
            lassign $state tag held qcrit
            lassign [dict get $bounds $tag] lower upper
            set charge [expr {$trial == 1 ? $lower : ($trial == 2 ? $upper : ($lower + $upper) / 2.0)}]
            set flip [expr {$charge >= $qcrit}]
            set record [dict create charge $charge z0 [expr {$held * $vdd}] \
                z1 [expr {($flip ? !$held : $held) * $vdd}] v0 [expr {$held ? 0.001 : $vdd - 0.001}]]
            foreach edit $edits {
                lassign $edit at which field value
                if {$at == $trial && $which eq $tag} {
                    dict set record $field $value
                }
            }
            if {$trial > 2} {
                dict set bounds $tag [expr {$flip ? [list $lower $charge] : [list $charge $upper]}]
            }
            set values [lmap field {charge z0 z1 v0} {
                set value [dict get $record $field]
                if {[regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $value]} {
                    format %.6g $value
                } else {
                    set value
                }
            }]
            lappend log "trial $trial $tag [join $values { }]"
        }
    }
    write_file [file join $folder hold_margin.trials] [join $log \n]\n
    return $folder
}

proc check_case {folder {vdd 1.8}} {
    margin::check [file join $folder case.sp] $folder $vdd
}

proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    return ""
}

# the bench as a command; returns {exit-code stdout stderr}
proc run_bench {environment args} {
    set folder [scratch_dir margin-cli]
    set output [file join $folder stdout]
    set errors [file join $folder stderr]
    set status [catch {
        exec env MARGIN_RUNS=[file join $folder runs] {*}$environment \
            [info nameofexecutable] $::bench {*}$args >$output 2>$errors
    } message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [string trim [read_file $output]] [string trim [read_file $errors]]
}

# holding states

test states-count {every holding state of each core gate, and the latch's four} -body {
    lmap cell {th22_1 th23_1 th34w2_1 thand0_1 th24comp_1} {
        llength [margin::states [list $cell] 0]
    }
} -result {4 6 14 14 12}

# TH12 and TH13 are set by any one input, so they hold nothing. TH33 holds
# with one or two inputs DATA: three single inputs and three pairs, each with
# Z high and with Z low.
test states-new-gates {the new gates' holding states: none for TH12 and TH13, 12 for TH33} -body {
    lmap cell {th12_1 th13_1 th33_1} {
        llength [margin::states [list $cell] 0]
    }
} -result {0 0 12}

test states-th33 {TH33's states and walks: all rise and the rest fall for Z high, the set rises for Z low} -body {
    lmap state [margin::states {th33_1} 0] {
        list [dict get $state tag] [dict get $state walk]
    }
} -result {{th33_1_z1_a {{{A 1} {B 1} {C 1}} {{B 0} {C 0}}}} {th33_1_z1_b {{{A 1} {B 1} {C 1}} {{A 0} {C 0}}}} {th33_1_z1_c {{{A 1} {B 1} {C 1}} {{A 0} {B 0}}}} {th33_1_z1_ab {{{A 1} {B 1} {C 1}} {{C 0}}}} {th33_1_z1_ac {{{A 1} {B 1} {C 1}} {{B 0}}}} {th33_1_z1_bc {{{A 1} {B 1} {C 1}} {{A 0}}}} {th33_1_z0_a {{{A 1}}}} {th33_1_z0_b {{{B 1}}}} {th33_1_z0_c {{{C 1}}}} {th33_1_z0_ab {{{A 1} {B 1}}}} {th33_1_z0_ac {{{A 1} {C 1}}}} {th33_1_z0_bc {{{B 1} {C 1}}}}}

test states-drawn {the deck of every drawn cell holds 66 states: 62 of the gates and the latch's 4} -body {
    set states [margin::states $acorn::drawn]
    set cells {}
    foreach state $states {
        dict incr cells [dict get $state cell]
    }
    list [llength $states] [dict exists $cells th12_1] [dict exists $cells th13_1] [dict get $cells th33_1]
} -result {66 0 0 12}

test hand-static {the hand check of a gate without a hold network stops with one line} -body {
    set netlist [zb::read_netlist [file join $cases zb th12_1.spice]]
    margin::hand_corner $netlist [read_file [file join $cases zb th12_1.spice]] tt
} -returnCodes error -match glob -result {zb: th12_1 in */th12_1.spice has no hold network (no device is gated by Z), so it has no hold path}

test states-held {the walk of each state leaves its inputs high and its set function false} -body {
    set wrong {}
    foreach state [margin::states {th23_1 th34w2_1 thand0_1 th24comp_1 th33_1}] {
        set levels [dict create]
        foreach moves [dict get $state walk] {
            foreach move $moves {
                dict set levels {*}$move
            }
        }
        set high [lmap {pin level} $levels {expr {$level ? $pin : [continue]}}]
        if {$high ne [dict get $state high]} {
            lappend wrong [dict get $state tag]
        }
        if {[dict get $state cell] ne $margin::latch} {
            regexp {^([a-z0-9]+)_} [dict get $state cell] -> gate
            if {[acorn::char::sets [gate_definition $gate] $high]} {
                lappend wrong [dict get $state tag]
            }
        }
    }
    set wrong
} -result {}

test states-th23 {TH23's states, Z high and low with one input DATA} -body {
    lmap state [margin::states {th23_1} 0] {dict get $state tag}
} -result {th23_1_z1_a th23_1_z1_b th23_1_z1_c th23_1_z0_a th23_1_z0_b th23_1_z0_c}

test states-latch {the latch stores D and keeps it while D moves} -body {
    lmap state [margin::latch_states] {
        list [dict get $state tag] [dict get $state sense] [dict get $state walk]
    }
} -result {{dlxtp_1_q1_d1 -1 {{{D 1} {GATE 1}} {{GATE 0}}}} {dlxtp_1_q1_d0 -1 {{{D 1} {GATE 1}} {{GATE 0}} {{D 0}}}} {dlxtp_1_q0_d1 1 {{{GATE 1}} {{GATE 0}} {{D 1}}}} {dlxtp_1_q0_d0 1 {{{GATE 1}} {{GATE 0}}}}}

test states-unknown {an unknown gate stops with one line} -body {
    margin::states {th99_1}
} -returnCodes error -result {margin: unknown gate 'th99' of cell 'th99_1'}

test states-name {a name that is no cell stops} -body {
    margin::states {TH23}
} -returnCodes error -result {margin: 'TH23' is not a cell name}

# the deck

test deck-pulse {the pulse's pwl holds (fall - rise) of charge within 0.3 %} -body {
    set points [margin::shape_points 4.5]
    set sum 0.0
    foreach {t1 v1} [lrange $points 2 end-2] {t2 v2} [lrange $points 4 end] {
        if {$t2 eq ""} break
        set t1 [string trimright $t1 n]
        set t2 [string trimright $t2 n]
        set sum [expr {$sum + ($t2 - $t1) * 1e-9 * ($v1 + $v2) / 2.0}]
    }
    expr {abs($sum / 45e-12 - 1.0) < 0.003}
} -result 1

test deck-write {the deck lists every state, drives zb against the held level and reads back} -body {
    set folder [scratch_dir margin-deck]
    set path [file join $folder hold_margin.sp]
    margin::write_deck $path {th22_1}
    set text [read_file $path]
    set table [margin::table $path]
    list [dict get $table states] [dict get $table bounds] [dict get $table steps] \
        [regexp -line {^bq_th22_1_z1_a 0 xth22_1_z1_a\.zb i = } $text] \
        [regexp -line {^bq_th22_1_z0_a xth22_1_z0_a\.zb 0 i = } $text] \
        [regexp -line {^bq_dlxtp_1_q1_d0 xdlxtp_1_q1_d0\.a_560_47 0 i = } $text] \
        [regexp -all -line {^tran } $text] [regexp -line {^repeat 12$} $text]
} -result {{th22_1_z1_a th22_1_z1_b th22_1_z0_a th22_1_z0_b dlxtp_1_q1_d1 dlxtp_1_q1_d0 dlxtp_1_q0_d1 dlxtp_1_q0_d0} {0.25 64.0} 12 1 1 1 3 1}

test deck-committed {the committed deck is the one that the writer gives for the drawn cells} -body {
    set folder [scratch_dir margin-committed]
    margin::write_deck [file join $folder hold_margin.sp] $acorn::drawn
    expr {[read_file [file join $folder hold_margin.sp]] eq [read_file [file join $root benches hold_margin.sp]]}
} -result 1

# the search, replayed from the log

test search-stored {a stored run of th23_1 at ss with its hold device held off} -body {
    set output [margin::check [file join $stored open_ss.sp] [file join $stored open_ss] 1.6]
    figure $output qcrit_min_fc
} -result 8.6390

test search-least-first {unequal Qcrit of two states: the least is reported, listed first} -body {
    set output [check_case [search_case least-first {{a_z1 1 7.0} {b_z0 0 19.0}}]]
    list [figure $output qcrit_min_fc] [lsearch -inline [split $output \n] "# least*"]
} -result {7.0048 {# least: a_z1}}

test search-least-second {unequal Qcrit of two states: the least is reported, listed second} -body {
    set output [check_case [search_case least-second {{a_z1 1 19.0} {b_z0 0 7.0}}]]
    list [figure $output qcrit_min_fc] [lsearch -inline [split $output \n] "# least*"]
} -result {7.0048 {# least: b_z0}}

test search-resolution {Qcrit lies within one last step above the flip} -body {
    set output [check_case [search_case resolution {{a_z1 1 12.3456}}]]
    set qcrit [figure $output qcrit_a_z1_fc]
    expr {$qcrit >= 12.3456 && $qcrit - 12.3456 <= (64.0 - 0.25) / 4096}
} -result 1

test search-low-flips {bounds that do not bracket: the lower bound flips} -body {
    check_case [search_case low-flips {{a_z1 1 0.2}}]
} -returnCodes error -result {margin: a_z1 flips at the lower bound, 0.25 fC, so the bounds do not bracket its flip}

test search-high-holds {bounds that do not bracket: the upper bound holds} -body {
    check_case [search_case high-holds {{b_z0 0 64.5}}]
} -returnCodes error -result {margin: b_z0 does not flip at the upper bound, 64 fC, so the bounds do not bracket its flip}

test search-at-high {a flip at exactly the upper bound} -body {
    check_case [search_case at-high {{a_z1 1 64.0}}]
} -returnCodes error -result {margin: a_z1 flips only at the upper bound, 64 fC, so its flip lies within the search's last step of it}

test search-below-high {a flip just inside the upper bound is found} -body {
    figure [check_case [search_case below-high {{a_z1 1 63.96}}]] qcrit_a_z1_fc
} -result 63.9689

test search-midpoint {a trial away from the midpoint of the bracket fails} -body {
    check_case [search_case midpoint {{a_z1 1 10.0}} edits {{5 a_z1 charge 8.3}}]
} -returnCodes error -result {margin: a_z1, trial 5 at 8.3 fC, should have been at 8.21875 fC}

test search-walk-inside {Z 9 % of VDD off its rail before the pulse passes} -body {
    figure [check_case [search_case walk-inside {{a_z1 1 10.0}} edits {{4 a_z1 z0 1.638}}]] qcrit_a_z1_fc
} -result 10.0086

test search-walk-past {Z 11 % of VDD off its rail before the pulse fails} -body {
    check_case [search_case walk-past {{b_z0 0 10.0}} edits {{4 b_z0 z0 0.198}}]
} -returnCodes error -result {margin: b_z0, trial 4 at 16.19 fC, has its output at 0.198 V before the pulse, not within 10 % of VDD of ground}

test search-half {an output at VDD/2 after the pulse has not flipped, just past it has} -body {
    set holds [search_case half-holds {{a_z1 1 10.0}} edits {{2 a_z1 z1 0.9}}]
    set flips [search_case half-flips {{a_z1 1 10.0}} edits {{2 a_z1 z1 0.8999}}]
    list [catch {check_case $holds} message] $message [figure [check_case $flips] qcrit_a_z1_fc]
} -result {1 {margin: a_z1 does not flip at the upper bound, 64 fC, so the bounds do not bracket its flip} 10.0086}

test search-shape-inside {a pulse 0.9 % short of its charge passes} -body {
    figure [check_case [search_case shape-inside {{a_z1 1 10.0}} shape 4.4595e-11]] qcrit_min_fc
} -result 10.0086

test search-shape-past {a pulse 1.1 % short of its charge fails} -body {
    check_case [search_case shape-past {{a_z1 1 10.0}} shape 4.4505e-11]
} -returnCodes error -result {margin: trial 1 drove 98.9 % of the pulse's charge}

test search-shape-double {a pulse of twice its charge fails} -body {
    check_case [search_case shape-double {{a_z1 1 10.0}} shape 9e-11]
} -returnCodes error -result {margin: trial 1 drove 200 % of the pulse's charge}

test search-cut {a run that stopped partway leaves too few trials} -body {
    check_case [search_case cut {{a_z1 1 10.0}} drop {13 14}]
} -returnCodes error -result {margin: the trial log holds 12 trials, expected 14}

test search-missing-log {a run that wrote no trial log fails} -body {
    set folder [search_case missing {{a_z1 1 10.0}}]
    file delete [file join $folder hold_margin.trials]
    check_case $folder
} -returnCodes error -match glob -result {margin: no trial log */margin-missing/hold_margin.trials}

test search-garbled {a value that is no number fails} -body {
    check_case [search_case garbled {{a_z1 1 10.0}} edits {{3 a_z1 z1 nan}}]
} -returnCodes error -match glob -result {margin: */hold_margin.trials line 6 holds 'nan' where a number belongs}

test search-garbled-line {a line that is neither a trial nor a pulse fails} -body {
    set folder [search_case garbled-line {{a_z1 1 10.0}}]
    set path [file join $folder hold_margin.trials]
    write_file $path "[read_file $path]Error: no such vector\n"
    check_case $folder
} -returnCodes error -match glob -result {margin: */hold_margin.trials line 29 is garbled: Error: no such vector}

test search-missing-state {a trial without a line for a listed state fails} -body {
    set folder [search_case missing-state {{a_z1 1 10.0} {b_z0 0 12.0}}]
    set path [file join $folder hold_margin.trials]
    write_file $path [regsub -line {^trial 7 b_z0 .*\n} [read_file $path] {}]
    check_case $folder
} -returnCodes error -result {margin: trial 7 has no line for b_z0}

test search-extra-state {a line for a state the deck does not list fails} -body {
    set folder [search_case extra-state {{a_z1 1 10.0}}]
    set path [file join $folder hold_margin.trials]
    write_file $path "[read_file $path]trial 3 c_z1 1 1.8 1.8 0\n"
    check_case $folder
} -returnCodes error -result {margin: trial 3 has a line for c_z1, which the deck does not list}

test search-no-table {a deck without its state table fails} -body {
    set folder [search_case no-table {{a_z1 1 10.0}}]
    write_file [file join $folder case.sp] "* nothing\n*@ pulse 5.0 50.0\n*@ bounds 0.25 64.0\n*@ steps 12\n*@ times 4.45 4.5 6.0\n"
    check_case $folder
} -returnCodes error -match glob -result {margin: */case.sp has no states}

test search-garbled-table {a garbled state line fails} -body {
    set folder [search_case garbled-table {{a_z1 1 10.0}}]
    set path [file join $folder case.sp]
    write_file $path [string map {"cell_a 1" "cell_a high"} [read_file $path]]
    check_case $folder
} -returnCodes error -match glob -result {margin: */case.sp has a garbled line '\*@ state a_z1 cell_a high'}

test search-no-deck {a missing deck fails} -body {
    margin::table [file join $stored none.sp]
} -returnCodes error -match glob -result {margin: no deck */none.sp}

test least-equal {equal Qcrit keeps the first state} -body {
    margin::least [dict create s1 {c 1 5.0 0} s2 {c 0 5.0 0}] {c}
} -result {s1 5.0}

test least-none {no state of the named cells fails} -body {
    margin::least [dict create s1 {c 1 5.0 0}] {d}
} -returnCodes error -result {margin: no state of d was measured}

test figures-latch {the latch is reported apart and not in the least of the gates} -body {
    set output [margin::figures [dict create g_z1 {th23_1 1 20.0 0} l_q1 {sky130_fd_sc_hd__dlxtp_1 1 8.0 1.8}]]
    list [figure $output qcrit_min_fc] [figure $output latch_qcrit_min_fc]
} -result {20.0000 8.0000}

# the hand check's capacitance

test joined-th23 {the A and B nfets join hold1_n and a set node to zb} -body {
    set netlist [zb::read_netlist [file join $cases zb th23_1.spice]]
    list [margin::joined_nets $netlist A] [margin::joined_nets $netlist B]
} -result {{hold1_n set_n1} {hold1_n set_n2}}

test group-zb {zb with the nets that A's nfets join to it gives zb.tcl's 10.549 fF from the stored operating point} -body {
    set netlist [zb::read_netlist [file join $cases zb th23_1.spice]]
    set values [zb::instance_values [split [read_file [file join $cases zb th23_1_tt_op.out]] \n] stored]
    set group [list zb {*}[margin::joined_nets $netlist A]]
    list [format %.3f [expr {[lindex [zb::group_capacitance $netlist $group xdut $values stored] 0] * 1e15}]] \
        [format %.3f [expr {[lindex [zb::capacitance $netlist xdut $values stored] 0] * 1e15}]]
} -result {10.549 10.549}

# Device values with unequal drain and source terms, so that a swapped or
# dropped term shows in the sum.
proc group_values {} {
    set device [dict create vds 1e-6 cgg 2e-16 cgd 5e-17 cgs 6e-17 cdg 4e-17 cdd 1e-16 cds -2e-17 \
        csg 3e-17 csd -3e-17 css 1.5e-16 cgdo 6e-18 cgso 7e-18 cgbo 1e-20 capbd 4e-17 capbs 5e-17]
    set values [dict create]
    foreach name {x1 x2 x3} {
        dict set values m.xdut.$name.msky130_fd_pr__nfet_01v8 $device
    }
    return $values
}

test group-joined {capacitors inside the group drop out, a device between its nets counts its whole block} -body {
    set netlist [zb::read_netlist [file join $stored group.spice]]
    set farads [lindex [zb::group_capacitance $netlist {zb n1} xdut [group_values] case] 0]
    # wires 2f + 3f; X1 d and s 3.03e-16; X2 d 1.46e-16; X3 g 2.13e-16 + 1e-20
    close_to $farads [expr {5e-15 + 3.03e-16 + 1.46e-16 + 2.13e-16 + 1e-20}]
} -result 1

test group-alone {zb alone takes the capacitor to n1 and X1's drain only} -body {
    set netlist [zb::read_netlist [file join $stored group.spice]]
    set farads [lindex [zb::group_capacitance $netlist {zb} xdut [group_values] case] 0]
    close_to $farads [expr {3e-15 + 1.46e-16 + 2.13e-16 + 1e-20}]
} -result 1

test group-missing-values {a device without instance values fails} -body {
    set netlist [zb::read_netlist [file join $stored group.spice]]
    zb::group_capacitance $netlist {zb n1} xdut [dict remove [group_values] m.xdut.x2.msky130_fd_pr__nfet_01v8] case
} -returnCodes error -result {zb: case has no values of m.xdut.x2.msky130_fd_pr__nfet_01v8}

# the hand check's comparison, just inside and just past each limit

foreach {name measured result} {
    inside-high 1.1999 1
    past-high 1.2001 0
    inside-low 0.8001 1
    past-low 0.7999 0
} {
    test hand-$name "measured/expected $measured against 0.80 to 1.20" -body {
        lindex [margin::compare_hand $measured 1.0] 1
    } -result $result
}

test hand-zero {a charge of zero cannot be compared} -body {
    margin::compare_hand 0 5.0
} -returnCodes error -result {margin: charges 0 and 5.0 cannot be compared}

test hand-ngspice-fails {ngspice that exits with an error stops the hand check} -body {
    set margin::runs [scratch_dir margin-fails]
    set acorn::spice::batch [list [info nameofexecutable] [file join $stored fake_ngspice.tcl] fail]
    set status [catch {margin::run_deck [file join $margin::runs deck] "* deck\n.end\n"} message]
    set acorn::spice::batch {ngspice -b}
    list $status $message
} -match glob -result {1 {acorn: ngspice failed on */deck/deck.sp, see run.log}}

test hand-ngspice-error {an ngspice error in the output stops the hand check} -body {
    set margin::runs [scratch_dir margin-error]
    set acorn::spice::batch [list [info nameofexecutable] [file join $stored fake_ngspice.tcl] error]
    set status [catch {margin::run_deck [file join $margin::runs deck] "* deck\n.end\n"} message]
    set acorn::spice::batch {ngspice -b}
    list $status $message
} -match glob -result {1 {margin: ngspice error in */deck: Error: unknown subckt: th23_1}}

# the command

test command-usage {no arguments: the usage line and exit 1} -body {
    run_bench {}
} -result {1 {} {margin: usage: hold_margin.tcl write DECK CELL... | check DECK | hand NETLIST}}

test command-check-environment {check without the sign-off run's folder} -body {
    run_bench {SIGNOFF_DIR= SIGNOFF_VDD=1.8} check [file join $stored open_ss.sp]
} -result {1 {} {margin: SIGNOFF_DIR is not set}}

test command-check {check prints the figures of a stored run} -body {
    lassign [run_bench [list SIGNOFF_DIR=[file join $stored open_ss] SIGNOFF_VDD=1.6] check \
        [file join $stored open_ss.sp]] code output errors
    list $code [figure $output qcrit_min_fc] $errors
} -result {0 8.6390 {}}

test command-hand-missing {the hand check of a missing netlist} -body {
    run_bench {} hand [file join $stored none.spice]
} -match glob -result {1 {} {margin: no netlist */none.spice}}

test command-write-unknown {an unknown cell writes nothing} -body {
    set folder [scratch_dir margin-write]
    set result [run_bench {} write [file join $folder deck.sp] th22_1 th99_1]
    lappend result [glob -nocomplain -directory $folder *]
} -result {1 {} {margin: unknown gate 'th99' of cell 'th99_1'} {}}

cleanupTests
