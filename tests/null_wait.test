source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches null_wait.tcl]
set stored [file join $cases null_wait]

proc case_check {folder {deck two_arcs.sp} {corner tt} {liberty small.lib}} {
    wait::check [file join $::stored $deck] [file join $::stored $folder] $corner 1.8 \
        [file join $::stored $liberty]
}

proc figure {text name} {
    regexp -line "^$name = (\\S+)$" $text -> value
    return $value
}

# the deck

test arcs-th22 {every input of a cell has an arc at each of the two points} {
    wait::arcs th22_1
} {{th22_1_a_1 th22_1 A 0.01 0.0005} {th22_1_a_2 th22_1 A 0.1 0.005} {th22_1_b_1 th22_1 B 0.01 0.0005} {th22_1_b_2 th22_1 B 0.1 0.005}}

test arcs-name {a cell name without a drive fails} -body {
    wait::arcs th22
} -returnCodes error -result {wait: 'th22' is not a cell name}

test held-th34w2 {TH34w2's A falls 1 us after D, which falls one settle spacing after C} {
    lassign [wait::held_run th34w2_1 A tt 0.01 0.0005] points edge stop walked
    set spacing [acorn::char::settle_time tt 0.05 0.0005]
    set d [lindex [dict get $points D] end-1]
    set c [lindex [dict get $points C] end-1]
    set a [lindex [dict get $points A] end-3]
    set d [expr {$d - 0.05 / 0.6}]
    set c [expr {$c - 0.05 / 0.6}]
    lmap value [list [expr {$d - $c - $spacing}] [expr {$a - $d - 1000.0}] [expr {$edge - $a}] \
        [expr {$stop - $edge - [acorn::char::settle_time tt 0.01 0.0005]}] \
        [expr {$walked - $d - $spacing}]] {expr {abs($value) < 1e-9}}
} {1 1 1 1 1}

test held-th12 {TH12's A, which sets the gate alone, falls 1 us after it rose} {
    lassign [wait::held_run th12_1 A ss 0.1 0.005] points edge
    list [dict get $points B] [format %.4f [expr {$edge - [lindex [dict get $points A] 2]}]]
} {{0 0} 1000.0000}

test deck-aligned {at each corner every arc's measured edge starts at the same time, after every walk} {
    set text [wait::deck {th22_1 th34w2_1}]
    set starts {}
    foreach {all td} [regexp -all -inline {meas tran w_delay_\S+ trig \S+ val=\S+ td=(\S+)} $text] {
        lappend starts $td
    }
    set first {}
    foreach {all name values} [regexp -all -inline {alter @v(\S+)\[pwl\] = \[ ([^\]]*) \]} $text] {
        lappend first [lindex $values 2]
    }
    list [llength $starts] [lsort -unique $starts] \
        [expr {[tcl::mathfunc::min {*}[lmap value $first {string trimright $value n}]] > 0}]
} {24 {1005n 1009n} 1}

test deck-corners {the deck runs a corner only on its own supply} {
    set text [wait::deck th12_1]
    list [regexp -all -line {^if abs\(vdd_level - 1.8\) < 0.001$} $text] \
        [regexp -all -line {^if abs\(vdd_level - 1.6\) < 0.001$} $text] \
        [regexp -all -line {^echo corner (tt|ss) > null_wait.arcs$} $text]
} {1 1 2}

test deck-ticks {at each corner the fine ticks start with the measured edges} {
    set text [wait::deck th12_1]
    set ticks [lmap {all first} [regexp -all -inline {let tick_times = \(tick_half \* 0.005 \+ (\S+)\)} $text] {
        set first
    }]
    set starts [lsort -unique [lmap {all td} [regexp -all -inline {w_delay_\S+ trig \S+ val=\S+ td=(\S+)n} $text] {
        set td
    }]]
    list $ticks $starts
} {{1001 1001} 1001}

test deck-committed {the committed deck is the one the writer gives for the drawn cells} {
    set folder [scratch_dir null-wait-deck]
    wait::write_deck [file join $folder null_wait.sp] $acorn::drawn
    expr {[read_file [file join $folder null_wait.sp]] eq [read_file [file join $root benches null_wait.sp]]}
} 1

# the bound

test within-share {5 % of a 100 ps table: just inside passes, just past fails, in both senses} {
    lmap value {104.9 105.1 95.1 94.9} {wait::within $value 100.0}
} {1 0 1 0}

test within-least {below 40 ps the 2 ps floor binds} {
    lmap value {31.9 32.1 28.1 27.9} {wait::within $value 30.0}
} {1 0 1 0}

test worst-orders {the furthest arc is found whichever comes first, slow or fast} {
    set slow {s th12_1 A 0.01 0.0005 103.0 100.0}
    set fast {f th12_1 B 0.01 0.0005 92.0 100.0}
    list [lindex [wait::worst [list $slow $fast]] 0] [lindex [wait::worst [list $fast $slow]] 0]
} {f f}

test worst-orders-slow {a slow arc further out than a fast one is the worst in both orders} {
    set slow {s th12_1 A 0.01 0.0005 109.0 100.0}
    set fast {f th12_1 B 0.01 0.0005 96.0 100.0}
    list [lindex [wait::worst [list $slow $fast]] 0] [lindex [wait::worst [list $fast $slow]] 0]
} {s s}

test worst-none {no arcs fail} -body {
    wait::worst {}
} -returnCodes error -result {wait: no arcs to judge}

# the check on stored results against a made-up Liberty: 100 ps at the first
# point, and at 0.1 ns and 5 fF 0.1 + 0.2 u + 0.1 v ns with u = 0.09 / 0.19
# and v = 0.0045 / 0.0085, 247.68 ps

test check-pass {4.9 % slow and the interpolated table to the picosecond pass} {
    set text [case_check pass]
    list [figure $text misses] [figure $text worst_pct] \
        [regexp {th12_1 A at tt, 0.1 ns and 5 fF after 1000 ns NULL: 247.7 ps against 247.7 ps} $text]
} {0 4.90 1}

test check-slow {5.1 % slow is a miss} {
    set text [case_check slow]
    list [figure $text misses] [figure $text worst_pct] [regexp {outside 5 % or 2 ps} $text]
} {1 5.10 1}

test check-fast {5.1 % fast is a miss too} {
    set text [case_check fast]
    list [figure $text misses] [figure $text worst_pct]
} {1 -5.10}

foreach {name folder message} {
    missing nothere {wait: no results */nothere/null_wait.arcs}
    corner wrong_corner {wait: */null_wait.arcs holds the ss corner, not tt}
    no-corner no_corner {wait: */null_wait.arcs does not start with its corner}
    garbled garbled {wait: unreadable line in */null_wait.arcs: arc th12_1_a_1 1.8 0.0001}
    nan nan {wait: arc th12_1_a_1 in */null_wait.arcs reads 'nan'}
    missing-arc missing_arc {wait: */null_wait.arcs lacks arc th12_1_a_2}
    twice twice {wait: */null_wait.arcs holds arc th12_1_a_1 twice}
    unknown-arc unknown_arc {wait: */null_wait.arcs holds an arc th12_1_b_1 that the deck does not list}
    z-low z_low {wait: arc th12_1_a_1 found Z at 1.610 V before the edge, expected 1.80 V}
    unsettled unsettled {wait: arc th12_1_a_1 did not settle, Z at 0.037 V at the stop}
} {
    test check-$name "results that fail: $folder" -body [list case_check $folder] \
        -returnCodes error -match glob -result $message
}

test check-no-deck {a missing deck fails} -body {
    case_check pass nothere.sp
} -returnCodes error -match glob -result {wait: no deck */nothere.sp}

test check-no-arcs {a deck that lists no arcs fails} -body {
    case_check pass no_arcs.sp
} -returnCodes error -match glob -result {wait: */no_arcs.sp lists no arcs}

test check-no-liberty {a missing Liberty fails} -body {
    case_check pass two_arcs.sp tt nothere.lib
} -returnCodes error -match glob -result {acorn: no Liberty */nothere.lib}

test check-no-fall {a Liberty without the NULL table fails} -body {
    case_check pass two_arcs.sp tt no_fall.lib
} -returnCodes error -match glob -result {acorn: th12_1 in */no_fall.lib has no cell_fall table for pin A}

test check-corner {an unknown corner fails} -body {
    case_check pass two_arcs.sp ff
} -returnCodes error -result {wait: unknown corner 'ff' (corners: tt, ss)}

test main-environment {the check needs signoff's run folder} {
    set status [catch {exec env -u SIGNOFF_DIR SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
        [info nameofexecutable] [file join $root benches null_wait.tcl] \
        check [file join $stored two_arcs.sp] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} {1 {wait: SIGNOFF_DIR is not set}}

# The bench's arcs file of a signoff sim run at tt, and a plain deck of the
# same arc written out by hand and run at 20 ps steps throughout
# (tests/cases/null_wait/second.tcl)
test second-simulation {TH34w2's A after 1 us NULL at tt, 0.1 ns and 5 fF agrees with the second simulation within 1 %} {
    set bench [read_file [file join $stored bench_tt.arcs]]
    regexp -line {^arc th34w2_1_a_2 \S+ \S+ (\S+)$} $bench -> ran
    set second [read_file [file join $stored second_th34w2_a.out]]
    regexp -line {^m_delay\s*=\s*(\S+)} $second -> hand
    list [expr {abs($ran / $hand - 1.0) < 0.01}] [format %.1f [expr {$ran * 1e12}]] [format %.1f [expr {$hand * 1e12}]]
} {1 298.9 298.6}

cleanupTests
