source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches fa1.tcl]
source [file join $root tools dualrail.tcl]
source [file join $root tcl slices connect.tcl]
set stored [file join $cases fa1]
set script [file join $root benches fa1.tcl]
set deck [file join $stored small.sp]
set typical [file join $root lib acorn_tt_025C_1v80.lib]
set slow [file join $root lib acorn_ss_100C_1v60.lib]

# The stand-in deck holds three walks at spacings of 1 ns, so walk k's
# inputs arrive from 1 + 6k ns and its DATA and NULL samples fall at
# 3.9 + 6k and 6.9 + 6k ns. In good.data the carry rail rises 0.3 ns after
# the second input and the sum rail 0.4 ns after the third.

proc check_stored {name {vdd 1.8}} {
    fa1::check $::deck [file join $::stored $name] $vdd
}

# good.data with rows added, a row at the time of a stored one replacing it
proc with_rows {path rows} {
    set lines [split [string trim [read_file [file join $::stored good.data]]] \n]
    set body [dict create]
    foreach line [concat [lrange $lines 1 end] $rows] {
        dict set body [expr {[lindex $line 0]}] $line
    }
    set sorted [lsort -real -index 0 [dict values $body]]
    write_file $path [join [concat [list [lindex $lines 0]] $sorted] \n]\n
}

# walk 0's DATA rows of good.data, v(co0) asserted, at a time with v(s0_0)
# at a level
proc data_row {time level} {
    list $time $level 0.0012 1.799 0.0012
}

proc run_fa1 {environment args} {
    set command [list env -u SIGNOFF_DIR -u SIGNOFF_VDD -u SIGNOFF_CORNER -u SIGNOFF_TEMP \
        {*}$environment [info nameofexecutable] $::script {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
}

# the edge times of a written deck's input rails at the tt spacings, in ns
proc edges {text} {
    lassign [regexp -inline -line {^\*@ corner tt \S+ (\S+) (\S+)$} $text] - data null
    set names [list data_spacing $data null_spacing $null cycle [expr {3 * ($data + $null)}] ramp 0.05]
    set result [dict create]
    foreach {- net points} [regexp -all -inline -line {^v(\S+) \S+ 0 pwl\((.*)\)$} $text] {
        set times {}
        foreach {time level} [lrange $points 2 end] {
            lappend times [format %.4f [expr [string map $names [string trim $time \{\}]]]]
        }
        dict set result $net $times
    }
    list $data $null $result
}

# the walks of the full-adder test

test walks-fulladder {the bench walks every row of Table 11 in every arrival order and every departure order of the full-adder test, and every pair of orders} {
    set case [dualrail::slice_case [acorn::slices::bit fa] \
        {*}[dict values [dualrail::read_table [file join $root tests fixtures full_adder_table11.txt]]]]
    set tested {}
    foreach walk [dualrail::walks $case] {
        lassign $walk row arrival departure
        set values [lmap {zero one} [lrange $row 0 5] {expr {$one eq "D"}}]
        lappend tested [list {*}$values $arrival $departure]
    }
    set walks [fa1::walks]
    set outside [lmap walk $walks {expr {$walk in $tested ? [continue] : $walk}}]
    set results {}
    foreach columns {{0 1 2 3} {0 1 2 4} {3 4}} {
        set picked [lsort -unique [lmap walk $walks {lmap column $columns {lindex $walk $column}}]]
        set wanted [lsort -unique [lmap walk $tested {lmap column $columns {lindex $walk $column}}]]
        lappend results [expr {$picked eq $wanted}] [llength $picked]
    }
    list [dict get $case inputs] [llength $walks] [llength [lsort -unique $walks]] $outside $results
} {{A B CI} 48 48 {} {1 48 1 48 1 36}}

# the writer

test write-edges {each input rail of a walk rises in its arrival order and falls in its departure order} {
    set path [file join [scratch_dir fa1-write] fa1.sp]
    fa1::write $path [list $typical $slow]
    lassign [edges [read_file $path]] data null found
    set cycle [expr {3 * ($data + $null)}]
    set wrong {}
    set index 0
    foreach walk [fa1::walks] {
        lassign $walk a b carry arrival departure
        set start [expr {$null + $index * $cycle}]
        foreach input {A B CI} value [list $a $b $carry] {
            foreach rail {0 1} {
                set net [adder::net [fa1::port $input $rail]]
                set inside {}
                foreach time [dict get $found $net] {
                    if {$time >= $start - 1e-6 && $time < $start + $cycle - 1e-6} {
                        lappend inside $time
                    }
                }
                set expected {}
                if {$rail == $value} {
                    set in [expr {$start + [lsearch $arrival $input] * $data}]
                    set out [expr {$start + 3 * $data + [lsearch $departure $input] * $null}]
                    set expected [lmap time [list $in [expr {$in + 0.05}] $out [expr {$out + 0.05}]] {format %.4f $time}]
                }
                if {$inside ne $expected} {
                    lappend wrong "walk $index $net"
                }
            }
        }
        incr index
    }
    list [dict size $found] $wrong
} {6 {}}

test write-spacings {each corner's spacings are 1.3 times its longest Liberty path, through the carry, with its last transition, rounded up to a half ns} {
    dict map {name entry} [fa1::spacings [list $typical $slow]] {
        list [dict get $entry data] [dict get $entry null] [dict get $entry data_nets] [dict get $entry null_nets]
    }
} {tt {1.5 1.5 {CI0 CO0 {S1[0]}} {{B0[0]} CO0 {S1[0]}}} ss {2 1.5 {CI0 CO0 {S1[0]}} {{B0[0]} CO0 {S1[0]}}}}

# spacings on flat.lib, whose tables are flat: the carry path takes 0.65 ns
# DATA with a last transition of 0.12 ns, 1.3 times 0.77 ns being 1.001 ns

proc flat_spacing {arc {changes {}}} {
    set path [file join [scratch_dir fa1-flat] flat.lib]
    write_file $path [string map $changes [read_file [file join $::stored flat.lib]]]
    set liberty [adder::liberty $path]
    lassign [fa1::longest $liberty [fa1::circuits] $arc] time nets arrival transition
    list [format %.3f $arrival] [format %.3f $transition] $nets [adder::phase_length $time]
}

test spacing-path {the longest path runs through the carry to the weighted input of the other sum} {
    flat_spacing NULL
} {0.750 0.150 {{A0[0]} CO0 {S1[0]}} 1.5}

test spacing-past {a last transition that takes 1.3 times the path just past 1 ns gives 1.5 ns} {
    flat_spacing DATA
} {0.650 0.120 {{A0[0]} CO0 {S1[0]}} 1.5}

test spacing-inside {a last transition 1 ps shorter gives 1 ns} {
    flat_spacing DATA {{"0.12, 0.12"} {"0.119, 0.119"}}
} {0.650 0.119 {{A0[0]} CO0 {S1[0]}} 1}

test write-committed {benches/fa1.sp is what the writer gives for the committed Liberty files} {
    set path [file join [scratch_dir fa1-write] fa1.sp]
    fa1::write $path [list $typical $slow]
    expr {[read_file $path] eq [read_file [file join $root benches fa1.sp]]}
} 1

test write-missing-liberty {the writer fails on a missing Liberty file and writes no deck} {
    set path [file join [scratch_dir fa1-write-missing] decks fa1.sp]
    lassign [run_fa1 {} write $path [file join $stored nothere.lib] $slow] status output
    list $status [string match "fa1: cannot read Liberty file '*nothere.lib'" $output] [file exists $path]
} {1 1 0}

test write-swapped {Liberty files given in the wrong order fail} -body {
    fa1::spacings [list $slow $typical]
} -returnCodes error -result {fa1: acorn_ss_100C_1v60.lib is made for 1.6 V, not tt's 1.8 V}

# the deck's table

test table-order {a walk whose order names an input twice fails} -body {
    set path [file join [scratch_dir fa1-table] twice.sp]
    write_file $path "* deck\n*@ corner tt 1.8 1 1\n*@ walk 0 0 1 0 A-A-CI B-A-CI\n"
    fa1::table $path
} -returnCodes error -match glob -result {fa1: *twice.sp has a garbled walk line '*@ walk 0 0 1 0 A-A-CI B-A-CI'}

test table-sequence {a walk out of sequence fails} -body {
    set path [file join [scratch_dir fa1-table] sequence.sp]
    write_file $path "* deck\n*@ corner tt 1.8 1 1\n*@ walk 0 0 1 0 A-B-CI B-A-CI\n*@ walk 2 1 1 0 A-B-CI B-A-CI\n"
    fa1::table $path
} -returnCodes error -match glob -result {fa1: *sequence.sp has a garbled walk line '*@ walk 2 1 1 0 A-B-CI B-A-CI'}

test table-no-corner {a deck without corner lines fails} -body {
    set path [file join [scratch_dir fa1-table] bare.sp]
    write_file $path "* deck\n*@ walk 0 0 1 0 A-B-CI B-A-CI\n"
    fa1::table $path
} -returnCodes error -match glob -result {fa1: *bare.sp has no corner lines}

test table-missing {a missing deck fails} -body {
    fa1::table [file join $stored nothere.sp]
} -returnCodes error -match glob -result {fa1: no deck */nothere.sp}

# the checker

test check-good {results that follow the sums give no error} {
    check_stored good.data
} {}

test check-wrong-sum {a sum on the wrong rail is an error} {
    check_stored wrong_sum.data
} {{walk 1 (A=1 B=0 ci=1, in B CI A, out A B CI) DATA: S is 1, expected 0 (rail 0 at 0.001 V, rail 1 at 1.799 V)}}

test check-incomplete {a carry out with neither rail asserted is incomplete} {
    check_stored incomplete.data
} {{walk 2 (A=1 B=1 ci=1, in CI A B, out B A CI) DATA: CO is incomplete, expected 1 (rail 0 at 0.001 V, rail 1 at 0.001 V)}}

test check-missed-null {a rail still asserted at the NULL sample is an error} {
    check_stored stuck_null.data
} {{walk 0 (A=0 B=0 ci=0, in A B CI, out CI B A) NULL: CO has not returned to NULL (rail 0 at 1.799 V, rail 1 at 0.001 V)}}

test check-late {a sum that rises after the sample, 0.1 ns before the first input leaves, is an error} {
    set path [file join [scratch_dir fa1-late] late.data]
    with_rows $path [list [data_row 3.4e-9 0.0012] [data_row 3.45e-9 0.0012] [data_row 3.92e-9 0.0012] [data_row 3.95e-9 1.799]]
    fa1::check $deck $path 1.8
} {{walk 0 (A=0 B=0 ci=0, in A B CI, out CI B A) DATA: S is incomplete, expected 0 (rail 0 at 0.001 V, rail 1 at 0.001 V)}}

test check-in-time {a sum that rises just before the sample passes} {
    set path [file join [scratch_dir fa1-late] in_time.data]
    with_rows $path [list [data_row 3.4e-9 0.0012] [data_row 3.45e-9 0.0012] [data_row 3.85e-9 0.0012] [data_row 3.88e-9 1.799]]
    fa1::check $deck $path 1.8
} {}

test check-glitch {a pulse on the other carry rail while the inputs arrive is an error} {
    set path [file join [scratch_dir fa1-glitch] pulse.data]
    with_rows $path [list {2.45e-9 0.0012 0.0012 1.799 0.0012} {2.5e-9 0.0012 0.0012 1.799 1.79} \
        {2.6e-9 0.0012 0.0012 1.799 0.0012}]
    fa1::check $deck $path 1.8
} {{walk 0 (A=0 B=0 ci=0, in A B CI, out CI B A) DATA: CO glitches on rail 1}}

test check-short {a run that ends before the last sample fails} -body {
    check_stored short.data
} -returnCodes error -match glob -result {fa1: *short.data ends before the DATA sample of walk 2 at 15.900 ns}

test check-garbled {a value that is no number fails} -body {
    check_stored garbled.data
} -returnCodes error -match glob -result {fa1: *garbled.data row 7 holds 'nan'}

test check-missing {a missing data file fails} -body {
    check_stored nothere.data
} -returnCodes error -match glob -result {fa1: no waveforms */nothere.data}

test check-no-column {a missing output column fails} -body {
    check_stored no_column.data
} -returnCodes error -match glob -result {fa1: *no_column.data has no column v(co1)}

test check-supply {a supply that is no voltage fails} -body {
    check_stored good.data 1.8V
} -returnCodes error -result {fa1: supply '1.8V' is not a voltage}

# the command

test main-errors {the check prints one line per error and the count} {
    set folder [scratch_dir fa1-main]
    file copy [file join $stored wrong_sum.data] [file join $folder fa1.data]
    run_fa1 [list SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8] check $deck
} {0 {# walk 1 (A=1 B=0 ci=1, in B CI A, out A B CI) DATA: S is 1, expected 0 (rail 0 at 0.001 V, rail 1 at 1.799 V)
errors = 1}}

test main-clean {a clean run prints errors = 0} {
    set folder [scratch_dir fa1-main]
    file copy [file join $stored good.data] [file join $folder fa1.data]
    run_fa1 [list SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8] check $deck
} {0 {errors = 0}}

test main-no-folder {the check without SIGNOFF_DIR fails} {
    run_fa1 {SIGNOFF_VDD=1.8} check $deck
} {1 {fa1: SIGNOFF_DIR is not set}}

test main-no-data {the check of a folder without data fails and prints no count} -body {
    run_fa1 [list SIGNOFF_DIR=[scratch_dir fa1-main] SIGNOFF_VDD=1.8] check $deck
} -match glob -result {1 {fa1: no waveforms */fa1.data}}

test main-garbled {the check of a garbled data file fails and prints no count} -body {
    set folder [scratch_dir fa1-main]
    file copy [file join $stored garbled.data] [file join $folder fa1.data]
    run_fa1 [list SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8] check $deck
} -match glob -result {1 {fa1: *fa1.data row 7 holds 'nan'}}

cleanupTests
