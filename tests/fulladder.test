source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools dualrail.tcl]
namespace eval acorn {}
source [file join $root tcl slices connect.tcl]

set table11 [file join $root tests fixtures full_adder_table11.txt]
set adder [file join $cases fulladder]
set models [file join $root verilog]

# the case of a connection list against a table; lists other than
# tcl/slices/fa.list are read from tests/cases/fulladder
proc adder_case {slice {table {}}} {
    if {$table eq ""} {
        set table $::table11
    }
    set path ""
    if {$slice ne "fa"} {
        set path [file join $::adder $slice.list]
    }
    set instances [acorn::slices::bit fa $path]
    set read [dualrail::read_table $table]
    dualrail::slice_case $instances [dict get $read columns] [dict get $read table]
}

# input rows of the mismatch lines
proc failing_rows {mismatches} {
    lsort -unique [lmap line $mismatches {lindex [split $line :] 0}]
}

# the thesis's table

test table11-adds {every row of Table 11 is A + B + Ci = 2 Co + S in binary} {
    set table [dict get [adder_case fa] table]
    set wrong {}
    foreach row $table {
        set values [lmap {zero one} $row {expr {$one eq "D"}}]
        lassign $values a b carryIn sum carryOut
        if {$a + $b + $carryIn != 2 * $carryOut + $sum} {
            lappend wrong $row
        }
    }
    list [llength $table] $wrong
} {8 {}}

# the fa bit on the gate definitions

test definitions-table {the fa bit gives every row of Table 11 from NULL and returns to NULL} {
    dualrail::check [adder_case fa]
} {}

test definitions-wavefronts {the fa bit follows Table 11 through every arrival and departure order} {
    dualrail::wavefronts [adder_case fa]
} {}

# the fa bit on the Verilog models

test models-wavefronts {th23_1 and th34w2_1 wired as fa.list follow Table 11 through every order} {
    dualrail::model_wavefronts [adder_case fa] $models [scratch_dir fulladder/fa]
} {}

test models-agree {the models give the outputs of the gate definitions after every step of every walk} {
    set case [adder_case fa]
    set differing 0
    foreach walk [dualrail::walks $case] states [dualrail::model_traces $case $models [scratch_dir fulladder/agree]] {
        if {$states ne [dualrail::trace $case $walk]} {
            incr differing
        }
    }
    set differing
} 0

# the printed S1

set printedRows {{D X D X D X D X D X} {D X D X X D X D D X} {X D X D D X D X X D} {X D X D X D X D X D}}

test printed-s1-table {S1 with Ci0 fails at A B Ci = 000 and 110, where S0 and S1 both assert, and at 001 and 111, where neither does} {
    set mismatches [dualrail::check [adder_case printed_s1]]
    list [expr {[failing_rows $mismatches] eq $printedRows}] \
        [expr {"D X D X D X D X D X: DATA gives S0 1 S1 1 CO0 1 CO1 0" in $mismatches}] \
        [expr {"D X D X X D X D D X: DATA gives S0 0 S1 0 CO0 1 CO1 0" in $mismatches}] \
        [expr {"X D X D D X D X X D: DATA gives S0 1 S1 1 CO0 0 CO1 1" in $mismatches}] \
        [expr {"X D X D X D X D X D: DATA gives S0 0 S1 0 CO0 0 CO1 1" in $mismatches}]
} {1 1 1 1 1}

test printed-s1-models {the models with the printed S1 fail on the same four rows, assert S1 early at 010 and 100, and agree with the definitions} {
    set case [adder_case printed_s1]
    set mismatches [dualrail::model_wavefronts $case $models [scratch_dir fulladder/printed_s1]]
    list [expr {[failing_rows $mismatches] eq [lsort [list {*}$printedRows {D X X D D X X D D X} {X D D X D X X D D X}]]}] \
        [lsearch -all -inline $mismatches {D X X D D X*}] [lsearch -all -inline $mismatches {X D D X D X*}] \
        [expr {$mismatches eq [dualrail::wavefronts $case]}]
} {1 {{D X X D D X X D D X: A CI in gives S0 0 S1 1 CO0 1 CO1 0} {D X X D D X X D D X: CI A in gives S0 0 S1 1 CO0 1 CO1 0}} {{X D D X D X X D D X: B CI in gives S0 0 S1 1 CO0 1 CO1 0} {X D D X D X X D D X: CI B in gives S0 0 S1 1 CO0 1 CO1 0}} 1}

# a wrong list

test sums-exchanged-table {fa.list with S0 and S1 exchanged fails every row} {
    llength [failing_rows [dualrail::check [adder_case sums_exchanged]]]
} 8

test sums-exchanged-models {the models with S0 and S1 exchanged fail every row} {
    llength [failing_rows [dualrail::model_wavefronts [adder_case sums_exchanged] $models [scratch_dir fulladder/sums_exchanged]]]
} 8

# damaged copies of Table 11

foreach {name text result} {
    short_row "a row one mark short" {dualrail: table11_short_row.txt line 5 has 9 columns, its header 10}
    garbled "a mark that is neither D nor X" {dualrail: '0' in row 'X D D X X D D X X 0' is neither D nor X}
    missing_row "a table without the row A=1, B=1, Ci=1" {dualrail: no row for input A=1 B=1 CI=1}
    both_rails "a row with B on both rails" {dualrail: row 'D X D D X D D X X D' puts input B on both rails}
} {
    test table11-$name "Table 11 with $text fails" -body {
        adder_case fa [file join $adder table11_$name.txt]
    } -returnCodes error -result $result
}

test table11-none {a table file that is not there fails} -body {
    adder_case fa [file join $adder table11_none.txt]
} -returnCodes error -result {dualrail: cannot read table11_none.txt}

cleanupTests
