source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches wavefront.tcl]
set stored [file join $cases wavefront]

# th22_1's steps in tests/cases/wavefront/steps.sp: A rises and is held, B
# rises and sets Z, A falls and Z is held, B falls and resets Z
set steps [dict get [wavefront::table [file join $stored steps.sp]] th22_1]
set levels {-1 0 0 0 1 1 2 1 3 0}

# a waveform from {time value} corners, sampled every 0.1 ns
proc waveform {corners} {
    set times {}
    set values {}
    for {set tenth 0} {$tenth <= 300} {incr tenth} {
        set time [expr {$tenth / 10.0}]
        set value 0.0
        foreach {at level} $corners {
            if {$time >= $at} {set value $level}
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

proc mismatches {corners} {
    lassign [waveform $corners] times values
    wavefront::compare th22_1 $::steps $::levels $times $values 1.8
}

set good {0 0.0 11.5 1.8 25.5 0.0}

# vectors

test steps-th23 {TH23's steps take every one-input step of its wavefronts} {
    set definition [gate_definition th23]
    set taken {}
    foreach cycle [wavefront::cycles $definition] {
        lappend taken {*}[wavefront::cycle_edges $definition {*}$cycle]
    }
    set missing {}
    foreach edge [wavefront::edges $definition] {
        if {$edge ni $taken} {lappend missing $edge}
    }
    list [llength [wavefront::edges $definition]] $missing
} {27 {}}

test steps-held {TH23's steps hold with Z high after A alone remains, and with Z low on A alone} {
    set th23Steps [wavefront::steps [gate_definition th23]]
    set high {}
    set found {}
    foreach step $th23Steps {
        lassign $step pin value z hold
        if {$value} {lappend high $pin} else {set high [lsearch -all -inline -not -exact $high $pin]}
        if {$high eq "A" && $hold} {lappend found $z}
    }
    lsort -unique $found
} {0 1}

test steps-monotonic {inputs only rise until Z's wavefront turns, then only fall to NULL} {
    set bad 0
    set high {}
    set falling 0
    foreach step [wavefront::steps [gate_definition th34w2]] {
        lassign $step pin value
        if {$value && $falling} {incr bad}
        if {!$value} {set falling 1}
        if {$value} {lappend high $pin} else {set high [lsearch -all -inline -not -exact $high $pin]}
        if {[llength $high] == 0} {set falling 0}
    }
    set bad
} 0

# The new gates, counted by hand. TH12 takes 4 rises and 4 falls, and its two
# cycles differ in the input that rises second. TH13 takes 12 of each; the six
# rises from one DATA input need a cycle each and the three from two need
# whole cycles, so 3 of 6 steps and 3 of 4 give 30. Neither ends a step held.
# TH33 takes 12 rises and 21 falls: 3 from all DATA, 12 from a pair with Z
# high or low and 6 from one input with Z high or low. A fall from a pair
# with Z low needs a cycle of that pair, and with Z high a whole cycle, so 6
# cycles of 6 steps and 6 of 4 give 60. A whole cycle holds after its first
# two rises (Z low) and first two falls (Z high), a cycle of a pair after
# both rises and its first fall (Z low), so 42 hold steps, 12 with Z high.
foreach {gate expected} {
    th12 {8 2 8 0}
    th13 {24 6 30 0}
    th33 {33 12 60 42}
} {
    test steps-count-$gate "[string toupper $gate]'s steps to take, cycles, steps in the deck and hold steps" {
        set definition [gate_definition $gate]
        set gateSteps [wavefront::steps $definition]
        set holds 0
        foreach step $gateSteps {
            incr holds [lindex $step 3]
        }
        list [llength [wavefront::edges $definition]] [llength [wavefront::cycles $definition]] \
            [llength $gateSteps] $holds
    } $expected

    test steps-taken-$gate "[string toupper $gate]'s cycles take every one of its steps" {
        set definition [gate_definition $gate]
        set taken {}
        foreach cycle [wavefront::cycles $definition] {
            lappend taken {*}[wavefront::cycle_edges $definition {*}$cycle]
        }
        lmap edge [wavefront::edges $definition] {expr {$edge in $taken ? [continue] : $edge}}
    } {}
}

test steps-th33-held {TH33 holds exactly while one or two inputs are DATA, 30 times low and 12 high} {
    set high {}
    set wrong 0
    set held {0 0}
    foreach step [wavefront::steps [gate_definition th33]] {
        lassign $step pin value z hold
        if {$value} {lappend high $pin} else {set high [lsearch -all -inline -not -exact $high $pin]}
        if {$hold != ([llength $high] == 1 || [llength $high] == 2)} {incr wrong}
        if {$hold} {lset held $z [expr {[lindex $held $z] + 1}]}
    }
    list $wrong $held
} {0 {30 12}}

# the comparison

test compare-good {Z that follows the model gives no mismatch} {
    mismatches $::good
} {}

test compare-rail-inside {Z 0.179 V below its rail at a sample passes} {
    mismatches {0 0.0 11.5 1.8 14.0 1.621 15.0 1.8 25.5 0.0}
} {}

test compare-rail-past {Z 0.181 V below its rail at a sample is a mismatch} {
    mismatches {0 0.0 11.5 1.8 14.0 1.619 15.0 1.8 25.5 0.0}
} {{th22_1 step 1: Z at 1.619 V, the model gives 1}}

test compare-rail-low-past {Z 0.181 V above the low rail at a sample is a mismatch} {
    mismatches {0 0.0 8.0 0.181 11.5 1.8 25.5 0.0}
} {{th22_1 step 0: Z at 0.181 V, the model gives 0}}

test compare-glitch {a dip between samples of a held step is a mismatch} {
    mismatches {0 0.0 11.5 1.8 20.0 0.5 20.5 1.8 25.5 0.0}
} {{th22_1 step 2: Z leaves the band of its rail within the step}}

test compare-double {a switching step that crosses VDD/2 three times is a mismatch} {
    mismatches {0 0.0 11.5 1.8 12.0 0.2 12.5 1.8 25.5 0.0}
} {{th22_1 step 1: Z crosses VDD/2 3 times within the step}}

test compare-flipped {a held step whose Z flips is a mismatch} {
    mismatches {0 0.0 11.5 1.8 18.0 0.0 25.5 0.0}
} {{th22_1 step 2: Z at 0.000 V, the model gives 1}}

test compare-short {waveforms that end before a sample fail} -body {
    lassign [waveform $::good] times values
    wavefront::compare th22_1 $::steps $::levels [lrange $times 0 270] [lrange $values 0 270] 1.8
} -returnCodes error -result {wavefront: the waveforms of th22_1 end before the sample of step 3 at 28.900 ns}

test compare-model-x {a model level that is x is a mismatch} {
    lassign [waveform $::good] times values
    wavefront::compare th22_1 $::steps {-1 0 0 0 1 x 2 1 3 0} $times $values 1.8
} {{th22_1 step 1: the model gives x}}

test sample-between {a sample between two points is interpolated, and none past the end} {
    list [wavefront::at {0.0 1.0 2.0} {0.0 1.8 1.8} 0.5] [wavefront::at {0.0 1.0} {0.0 1.8} 1.5] \
        [format %.3f [wavefront::at {0.0 1.0 2.0} {0.0 1.8 0.0} 1.75]]
} {0.9 {} 0.450}

test report-orders {counts of two cells add up in either order} {
    list [wavefront::report {th22_1 2 th23_1 0}] [wavefront::report {th23_1 0 th22_1 2}]
} [list "mismatches_th22_1 = 2\nmismatches_th23_1 = 0\nmismatches = 2" \
    "mismatches_th23_1 = 0\nmismatches_th22_1 = 2\nmismatches = 2"]

test report-garbled {a count that is no count fails} -body {
    wavefront::report {th22_1 -1}
} -returnCodes error -result {wavefront: count '-1' of th22_1 is not a count}

# hold steps

test hold-longest {the hold step is three times the longest flip time, in either order} {
    set path [file join [scratch_dir wavefront-flips] flips.txt]
    write_file $path "th22_1 7.3 2.9\nth23_1 8.5 4.01\n"
    set first [wavefront::hold_length $path {th22_1 th23_1}]
    write_file $path "th23_1 8.5 4.01\nth22_1 7.3 2.9\n"
    list $first [wavefront::hold_length $path {th22_1 th23_1}] [lindex [wavefront::hold_length $path {th22_1}] 0]
} {{13 4.01 th23_1} {13 4.01 th23_1} 9}

test hold-corners {of a cell's flip times at two corners the longer counts, in either order} {
    set path [file join [scratch_dir wavefront-flips] flips.txt]
    write_file $path "th23_1 8.5 3.39\nth23_1 8.2 3.71\n"
    set first [wavefront::hold_length $path {th23_1}]
    write_file $path "th23_1 8.2 3.71\nth23_1 8.5 3.39\n"
    list $first [wavefront::hold_length $path {th23_1}]
} {{12 3.71 th23_1} {12 3.71 th23_1}}

test hold-whole {three flip times of exactly 4 ns give a 12 ns step} {
    set path [file join [scratch_dir wavefront-flips] flips.txt]
    write_file $path "th23_1 8.5 4.0\n"
    lindex [wavefront::hold_length $path {th23_1}] 0
} 12

test hold-missing-cell {a cell with no flip time fails} -body {
    set path [file join [scratch_dir wavefront-flips] flips.txt]
    write_file $path "th22_1 7.3 2.9\n"
    wavefront::hold_length $path {th22_1 th23_1}
} -returnCodes error -match glob -result {wavefront: *flips.txt gives no flip time for th23_1}

test hold-garbled {a garbled flip time fails} -body {
    set path [file join [scratch_dir wavefront-flips] flips.txt]
    write_file $path "th22_1 7.3 fast\n"
    wavefront::hold_length $path {th22_1}
} -returnCodes error -match glob -result {wavefront: *flips.txt has a garbled line 'th22_1 7.3 fast'}

# hold steps and gates without a hold network

test hold-cells {TH12 and TH13 take no hold step, so only th22_1 and th33_1 count} {
    wavefront::holding {th12_1 th22_1 th13_1 th33_1}
} {th22_1 th33_1}

test hold-cell-name {a name that is no cell fails} -body {
    wavefront::holding {TH12}
} -returnCodes error -result {wavefront: 'TH12' is not a cell name}

test hold-static-unused {the flip time of th12_1 is not used, longer or shorter, in either order} {
    set path [file join [scratch_dir wavefront-flips] flips.txt]
    set found {}
    foreach text {"th12_1 4.9 5.2\nth33_1 7.5 3.38\n" "th33_1 7.5 3.38\nth12_1 4.9 5.2\n"
            "th12_1 4.9 1.9\nth33_1 7.5 3.38\n" "th33_1 7.5 3.38\nth12_1 4.9 1.9\n"} {
        write_file $path $text
        lappend found [wavefront::hold_length $path [wavefront::holding {th12_1 th33_1}]]
    }
    set found
} {{11 3.38 th33_1} {11 3.38 th33_1} {11 3.38 th33_1} {11 3.38 th33_1}}

test hold-static-absent {a cell without hold steps needs no flip time} {
    set path [file join [scratch_dir wavefront-flips] flips.txt]
    write_file $path "th22_1 7.3 2.9\n"
    wavefront::hold_length $path [wavefront::holding {th13_1 th22_1}]
} {9 2.9 th22_1}

test hold-static-write {the deck's hold step follows th33_1 when th12_1's flip time is longer} {
    set folder [scratch_dir wavefront-static]
    write_file [file join $folder flips.txt] "th12_1 4.9 5.2\nth33_1 7.5 3.38\n"
    wavefront::main [list write [file join $folder deck.sp] [file join $folder flips.txt] th12_1 th33_1]
    set text [read_file [file join $folder deck.sp]]
    list [lindex [split $text \n] 2] [regexp -all -line {^\*@ hold 11$} $text]
} {{* hold steps of 11 ns: three times the longest flip time of Zb, 3.380 ns in th33_1} 1}

test hold-static-deck {a deck of TH12 and TH13 alone has no hold step and no disturbance} {
    set folder [scratch_dir wavefront-static]
    write_file [file join $folder flips.txt] "th12_1 4.9 5.2\n"
    wavefront::main [list write [file join $folder deck.sp] [file join $folder flips.txt] th12_1 th13_1]
    set text [read_file [file join $folder deck.sp]]
    list [lindex [split $text \n] 2] [regexp -all -line {^\*@ hold 0$} $text] \
        [regexp -all -line {^ihold_th1[23]_1 0 xth1[23]_1\.zb pwl\(0 0\)$} $text] \
        [regexp -all -line {^\*@ step \S+ .* 1$} $text]
} {{* no hold steps: every input of each cell sets it alone} 1 2 0}

# the committed deck: the steps of each cell are its gate's, and the 2 uA
# disturbance covers each hold step from 0.3 ns after its edge to its end, and
# nothing else

# the disturbance of a cell in a deck as {on off amount}, times in ns
proc disturbance {text cell} {
    if {![regexp -line "^ihold_$cell 0 x$cell\\.zb pwl\\((.*)\\)\$" $text -> points]} {
        error "no disturbance for $cell"
    }
    set windows {}
    foreach {on - - amount - - off -} [lrange $points 2 end] {
        lappend windows [list [string trimright $on n] [string trimright $off n] $amount]
    }
    return $windows
}

test deck-committed-steps {the committed deck gives every gate its own steps, and the new ones their counts} {
    set table [wavefront::table [file join $root benches wavefront.sp]]
    set differ {}
    dict for {cell rows} $table {
        regexp {^([a-z0-9]+)_} $cell -> gate
        set own [lmap step [wavefront::steps [gate_definition $gate]] {list {*}[lrange $step 0 1] [lindex $step 3]}]
        if {[lmap row $rows {lrange $row 0 2}] ne $own} {
            lappend differ $cell
        }
    }
    set counts [lmap cell {th12_1 th13_1 th33_1} {
        set holds 0
        foreach row [dict get $table $cell] {
            incr holds [lindex $row 2]
        }
        list $cell [llength [dict get $table $cell]] $holds
    }]
    list $differ $counts
} {{} {{th12_1 8 0} {th13_1 30 0} {th33_1 60 42}}}

test deck-committed-disturbance {the committed deck disturbs every cell on its hold steps alone, against Z} {
    set path [file join $root benches wavefront.sp]
    set text [read_file $path]
    set wrong {}
    set counts {}
    dict for {cell rows} [wavefront::table $path] {
        regexp {^([a-z0-9]+)_} $cell -> gate
        set expected {}
        foreach row $rows step [wavefront::steps [gate_definition $gate]] {
            lassign $row pin value hold start stop
            if {!$hold} continue
            lappend expected [list [expr {$start + 0.3}] $stop [expr {[lindex $step 2] ? 2e-6 : -2e-6}]]
        }
        set found [disturbance $text $cell]
        if {[llength $found] != [llength $expected]} {
            lappend wrong "$cell has [llength $found] windows for [llength $expected] hold steps"
            continue
        }
        foreach window $found want $expected {
            lassign $window on off amount
            lassign $want wantOn wantOff wantAmount
            if {abs($on - $wantOn) > 1e-6 || abs($off - $wantOff) > 1e-6 || $amount != $wantAmount} {
                lappend wrong "$cell: $window where $want belongs"
            }
        }
        lappend counts $cell [llength $found]
    }
    list $wrong [dict get $counts th12_1] [dict get $counts th13_1] [dict get $counts th33_1]
} {{} 0 0 42}

# inputs

test input-data-missing {missing waveforms fail} -body {
    wavefront::waveforms [file join $stored nothere.data]
} -returnCodes error -match glob -result {wavefront: no waveforms */nothere.data}

test input-data-garbled {a value that is no number fails} -body {
    wavefront::waveforms [file join $stored garbled.data]
} -returnCodes error -match glob -result {wavefront: *garbled.data row 2 holds 'nan'}

test input-data-header {waveforms without their names fail} -body {
    wavefront::waveforms [file join $stored noheader.data]
} -returnCodes error -match glob -result {wavefront: *noheader.data has no header of names}

test input-step-garbled {a step line with a time in no unit fails} -body {
    wavefront::table [file join $stored garbled_step.sp]
} -returnCodes error -match glob -result {wavefront: *garbled_step.sp has a garbled step line*}

test input-step-gap {a step table with step 1 missing fails} -body {
    wavefront::table [file join $stored steps_gap.sp]
} -returnCodes error -match glob -result {wavefront: *steps_gap.sp gives th22_1 step 2 where step 1 comes next}

test input-step-first {a step table that starts at step 1 fails} -body {
    wavefront::table [file join $stored steps_from_one.sp]
} -returnCodes error -match glob -result {wavefront: *steps_from_one.sp gives th22_1 step 1 where step 0 comes next}

test input-deck-missing {a missing deck fails} -body {
    wavefront::table [file join $stored nothere.sp]
} -returnCodes error -match glob -result {wavefront: no deck */nothere.sp}

test model-th22 {the committed th22_1 model gives the step rule's levels} {
    wavefront::model th22_1 {A B} $::steps [file join $root verilog] [scratch_dir wavefront-model]
} {-1 0 0 0 1 1 2 1 3 0}

test model-iverilog-fails {a model that iverilog cannot compile fails} -body {
    wavefront::model th22_1 {A B} $::steps $stored [scratch_dir wavefront-broken]
} -returnCodes error -match glob -result {wavefront: iverilog failed on th22_1: *}

test model-missing {a missing model fails} -body {
    wavefront::model th23_1 {A B C} $::steps $stored [scratch_dir wavefront-missing]
} -returnCodes error -match glob -result {wavefront: no Verilog model */th23_1.v}

cleanupTests
