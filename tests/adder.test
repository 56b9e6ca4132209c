source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches adder.tcl]
set stored [file join $cases adder]
set script [file join $root benches adder.tcl]
set deck [file join $stored small.sp]
set typical [file join $root lib acorn_tt_025C_1v80.lib]
set slow [file join $root lib acorn_ss_100C_1v60.lib]

proc check_stored {name {vdd 1.8}} {
    adder::check $::deck [file join $::stored $name] $vdd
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

# addition 0's DATA row of good.data at a time, with v(s1_1) at a level
proc data_row {time level} {
    list $time 1.799 0.0012 0.0012 0.0012 0.0012 $level 1.799 1.799 1.799 0.0012
}

# the bench script as a command, with only the given SIGNOFF variables
proc run_adder {environment args} {
    set command [list env -u SIGNOFF_DIR -u SIGNOFF_VDD -u SIGNOFF_CORNER -u SIGNOFF_TEMP \
        {*}$environment [info nameofexecutable] $::script {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
}

proc bilinear {slew load slew0 slew1 load0 load1 v00 v01 v10 v11} {
    set u [expr {($slew - $slew0) / ($slew1 - $slew0)}]
    set v [expr {($load - $load0) / ($load1 - $load0)}]
    expr {(1 - $u) * ((1 - $v) * $v00 + $v * $v01) + $u * ((1 - $v) * $v10 + $v * $v11)}
}

# the checker

test check-good {results that follow the sums give no error} {
    check_stored good.data
} {}

test check-wrong-bit {a sum bit on the wrong rail is an error} {
    check_stored wrong_bit.data
} {{addition 0 (A=5 B=9 ci=0) DATA: S[2] is 0, expected 1 (rail 0 at 1.799 V, rail 1 at 0.001 V)}}

test check-both-rails {a carry out with both rails asserted is incomplete} {
    check_stored both_rails.data
} {{addition 1 (A=15 B=1 ci=0) DATA: CO is incomplete, expected 1 (rail 0 at 1.799 V, rail 1 at 1.799 V)}}

test check-neither-rail {a sum bit with neither rail asserted is incomplete} {
    check_stored neither_rail.data
} {{addition 2 (A=10 B=7 ci=1) DATA: S[3] is incomplete, expected 0 (rail 0 at 0.001 V, rail 1 at 0.001 V)}}

test check-missed-null {a rail still asserted at the end of a NULL phase is an error} {
    check_stored stuck_null.data
} {{addition 1 (A=15 B=1 ci=0) NULL: S[0] has not returned to NULL (rail 0 at 1.799 V, rail 1 at 0.001 V)}}

test check-late {a rail that rises after the sample, 0.1 ns before the NULL edge, is an error} {
    set path [file join [scratch_dir adder-late] late.data]
    with_rows $path [list [data_row 3e-9 0.0012] [data_row 3.92e-9 0.0012] [data_row 3.95e-9 1.799]]
    adder::check $::deck $path 1.8
} {{addition 0 (A=5 B=9 ci=0) DATA: S[1] is incomplete, expected 1 (rail 0 at 0.001 V, rail 1 at 0.001 V)}}

test check-in-time {a rail that rises just before the sample passes} {
    set path [file join [scratch_dir adder-late] in_time.data]
    with_rows $path [list [data_row 3e-9 0.0012] [data_row 3.85e-9 0.0012] [data_row 3.88e-9 1.799]]
    adder::check $::deck $path 1.8
} {}

test check-glitch-dip {an asserted rail that dips below VDD/2 and recovers before the sample is an error} {
    set path [file join [scratch_dir adder-glitch] dip.data]
    with_rows $path [list [data_row 3.3e-9 0.2] [data_row 3.5e-9 1.799]]
    adder::check $::deck $path 1.8
} {{addition 0 (A=5 B=9 ci=0) DATA: S[1] glitches on rail 1}}

test check-glitch-wrong-rail {a pulse on the other rail in a DATA phase is an error} {
    set path [file join [scratch_dir adder-glitch] pulse.data]
    with_rows $path [list {2.5e-9 0.0012 0.0012 0.0012 0.0012 1.79 0.0012 0.0012 0.0012 0.0012 0.0012}]
    adder::check $::deck $path 1.8
} {{addition 0 (A=5 B=9 ci=0) DATA: S[0] glitches on rail 1}}

test check-glitch-null {a pulse in a NULL phase that is over by the sample is an error} {
    set path [file join [scratch_dir adder-glitch] null.data]
    with_rows $path [list {5.0e-9 0.0012 0.0012 0.0012 0.0012 1.79 0.0012 0.0012 0.0012 0.0012 0.0012} \
        {5.4e-9 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012}]
    adder::check $::deck $path 1.8
} {{addition 0 (A=5 B=9 ci=0) NULL: S[0] glitches on rail 1}}

test check-glitch-below-half {a pulse that stays below VDD/2 is no error} {
    set path [file join [scratch_dir adder-glitch] small.data]
    with_rows $path [list {5.0e-9 0.0012 0.0012 0.0012 0.0012 0.85 0.0012 0.0012 0.0012 0.0012 0.0012} \
        {5.4e-9 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012 0.0012}]
    adder::check $::deck $path 1.8
} {}

test check-short {a run that ends before the last sample fails} -body {
    check_stored short.data
} -returnCodes error -match glob -result {adder: *short.data ends before the NULL sample of addition 2 at 13.900 ns}

test check-missing {a missing data file fails} -body {
    check_stored nothere.data
} -returnCodes error -match glob -result {adder: no waveforms */nothere.data}

test check-garbled {a value that is no number fails} -body {
    check_stored garbled.data
} -returnCodes error -match glob -result {adder: *garbled.data row 6 holds 'nan'}

test check-no-column {a missing output column fails} -body {
    check_stored no_column.data
} -returnCodes error -match glob -result {adder: *no_column.data has no column v(co1)}

test check-supply {a supply that is no voltage fails} -body {
    check_stored good.data 1.8V
} -returnCodes error -result {adder: supply '1.8V' is not a voltage}

test check-corner {the phase lengths of the corner whose supply is nearest are taken} {
    lassign [adder::table $::deck] corners
    lmap vdd {1.8 1.75 1.62 1.6} {dict get [adder::corner_for $corners $vdd] data}
} {2 2 3 3}

# levels at a 1.8 V supply: above 1.62 V is asserted, below 0.18 V is low

test level-high-inside {an asserted rail at 1.621 V passes} {
    adder::judge DATA 1 0.0 1.621 1.8
} {}

test level-high-past {an asserted rail at 1.619 V is incomplete} {
    adder::judge DATA 1 0.0 1.619 1.8
} {is incomplete, expected 1 (rail 0 at 0.000 V, rail 1 at 1.619 V)}

test level-low-inside {the other rail at 0.179 V passes} {
    adder::judge DATA 0 1.8 0.179 1.8
} {}

test level-low-past {the other rail at 0.181 V is incomplete} {
    adder::judge DATA 0 1.8 0.181 1.8
} {is incomplete, expected 0 (rail 0 at 1.800 V, rail 1 at 0.181 V)}

test level-null-inside {a NULL output with both rails at 0.179 V passes} {
    adder::judge NULL 1 0.179 0.179 1.8
} {}

test level-null-past {a NULL output with a rail at 0.181 V has not returned} {
    adder::judge NULL 1 0.181 0.0 1.8
} {has not returned to NULL (rail 0 at 0.181 V, rail 1 at 0.000 V)}

# the deck's table

test table-garbled {an addition line out of order fails} -body {
    set path [file join [scratch_dir adder-table] garbled.sp]
    write_file $path "* deck\n*@ corner tt 1.8 2 2\n*@ addition 0 5 9 0\n*@ addition 2 15 1 0\n"
    adder::table $path
} -returnCodes error -match glob -result {adder: *garbled.sp has a garbled addition line '*@ addition 2 15 1 0'}

test table-range {an operand past 15 fails} -body {
    set path [file join [scratch_dir adder-table] range.sp]
    write_file $path "* deck\n*@ corner tt 1.8 2 2\n*@ addition 0 16 9 0\n"
    adder::table $path
} -returnCodes error -match glob -result {adder: *range.sp has a garbled addition line*}

test table-no-corner {a deck without corner lines fails} -body {
    set path [file join [scratch_dir adder-table] bare.sp]
    write_file $path "* deck\n*@ addition 0 5 9 0\n"
    adder::table $path
} -returnCodes error -match glob -result {adder: *bare.sp has no corner lines}

test table-missing {a missing deck fails} -body {
    adder::table [file join $stored nothere.sp]
} -returnCodes error -match glob -result {adder: no deck */nothere.sp}

# the command

test main-errors {the check prints one line per error and the count} {
    set folder [scratch_dir adder-main]
    file copy [file join $stored wrong_bit.data] [file join $folder adder.data]
    run_adder [list SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8] check $deck
} {0 {# addition 0 (A=5 B=9 ci=0) DATA: S[2] is 0, expected 1 (rail 0 at 1.799 V, rail 1 at 0.001 V)
errors = 1}}

test main-clean {a clean run prints errors = 0} {
    set folder [scratch_dir adder-main]
    file copy [file join $stored good.data] [file join $folder adder.data]
    run_adder [list SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8] check $deck
} {0 {errors = 0}}

test main-no-folder {the check without SIGNOFF_DIR fails} {
    run_adder {SIGNOFF_VDD=1.8} check $deck
} {1 {adder: SIGNOFF_DIR is not set}}

test main-no-supply {the check without SIGNOFF_VDD fails} {
    run_adder [list SIGNOFF_DIR=[scratch_dir adder-main]] check $deck
} {1 {adder: SIGNOFF_VDD is not set}}

test main-no-data {the check of a folder without data fails and prints no count} -body {
    run_adder [list SIGNOFF_DIR=[scratch_dir adder-main] SIGNOFF_VDD=1.8] check $deck
} -match glob -result {1 {adder: no waveforms */adder.data}}

# the writer

test additions-quarters {each quarter holds 128 additions, and the four every (A, B, ci) once} {
    set all {}
    set counts {}
    foreach carry {0 1} {
        foreach top {0 1} {
            set additions [adder::additions $carry $top]
            lappend counts [llength $additions]
            lappend all {*}$additions
        }
    }
    list $counts [llength $all] [llength [lsort -unique $all]]
} {{128 128 128 128} 512 512}

test write-decks {the written quarter decks hold 512 additions once, each input asserted as its table says} {
    set folder [scratch_dir adder-write]
    set phases [adder::write $folder [list $typical $slow]]
    set all {}
    set wrong {}
    foreach carry {0 1} {
        foreach top {0 1} {
            set path [file join $folder adder_ci${carry}_a$top.sp]
            lassign [adder::table $path] corners additions
            lappend all {*}$additions
            foreach addition $additions {
                if {[lindex $addition 2] != $carry || [lindex $addition 0] >> 3 != $top} {
                    lappend wrong $addition
                }
            }
            foreach line [split [read_file $path] \n] {
                if {![regexp {^v(a|b|ci)(\d)_?(\d?) \S+ 0 pwl\((.*)\)$} $line -> operand rail bit points]} continue
                set port [expr {$operand eq "ci" ? "CI$rail" : "[string toupper $operand]$rail\[$bit\]"}]
                set expected 0
                foreach addition $additions {
                    incr expected [adder::asserted $port $addition]
                }
                if {[regexp -all {\{vdd\}} $points] != 2 * $expected} {
                    lappend wrong "$port in [file tail $path]"
                }
            }
            if {$corners ne [dict map {name entry} $phases {dict filter $entry key vdd data null}]} {
                lappend wrong "corners of [file tail $path]"
            }
        }
    }
    list [llength $all] [llength [lsort -unique $all]] $wrong [lsort [glob -tails -directory $folder *.sp]]
} {512 512 {} {adder_chain.sp adder_ci0_a0.sp adder_ci0_a1.sp adder_ci1_a0.sp adder_ci1_a1.sp}}

test write-phase-param {a deck selects each corner's phase lengths by the supply} {
    set folder [scratch_dir adder-write]
    set phases [adder::write $folder [list $typical $slow]]
    set text [read_file [file join $folder adder_ci0_a0.sp]]
    set found {}
    foreach kind {data null} {
        if {![regexp "\n.param ${kind}_phase = \\{vdd > (\\S+) \\? (\[0-9.\]+)n : (\[0-9.\]+)n\\}\n" $text -> split tt ss]} {
            error "no $kind phase parameter"
        }
        lappend found $split [expr {$tt == [dict get $phases tt $kind] && $ss == [dict get $phases ss $kind]}]
    }
    set found
} {1.7 1 1.7 1}

test write-chain {every addition of the chain deck ripples its carry through the four bits, with either carry in} {
    set folder [scratch_dir adder-write]
    adder::write $folder [list $typical $slow]
    lassign [adder::table [file join $folder adder_chain.sp]] - additions
    list [lmap addition $additions {expr {[lindex $addition 0] ^ [lindex $addition 1]}}] \
        [lsort -unique [lmap addition $additions {lindex $addition 2}]]
} {{15 15 15 15} {0 1}}

test write-solver-save {the decks use KLU, a quarter saves exactly the vectors it writes, the chain deck those it measures and the VPWR current} {
    set folder [scratch_dir adder-write]
    adder::write $folder [list $typical $slow]
    set found {}
    foreach name {adder_ci0_a0 adder_ci1_a1 adder_chain} {
        set lines [split [read_file [file join $folder $name.sp]] \n]
        set saves [lsearch -all -inline -glob $lines ".save *"]
        set probed {}
        foreach line $lines {
            if {[regexp {^wrdata adder.data (.*)$} $line -> vectors]} {
                lappend probed {*}$vectors
            } elseif {[regexp {^meas tran \S+ (when (\S+)=|integ (\S+) )} $line -> - column current]} {
                lappend probed {*}$column {*}$current
            }
        }
        lappend found [llength [lsearch -all -exact $lines ".options klu"]] [llength $saves] \
            [expr {[lsort [lrange [lindex $saves 0] 1 end]] eq [lsort -unique $probed]}] \
            [expr {[lsearch -exact $lines [lindex $saves 0]] < [lsearch -exact $lines .control]}]
    }
    set found
} {1 1 1 1 1 1 1 1 1 1 1 1}

test write-missing-liberty {the writer fails on a missing Liberty file and writes no deck} {
    set folder [file join [scratch_dir adder-write-missing] decks]
    lassign [run_adder {} write $folder [file join $stored nothere.lib] $slow] status output
    list $status [string match "adder: cannot read Liberty file '*nothere.lib'" $output] [file exists $folder]
} {1 1 0}

test write-swapped {Liberty files given in the wrong order fail} -body {
    adder::phases [list $slow $typical]
} -returnCodes error -result {adder: acorn_ss_100C_1v60.lib is made for 1.6 V, not tt's 1.8 V}

# phase lengths from the Liberty

test phase-slow-carry {a carry stage slower than the sum stage counts four times} {
    set liberty [adder::liberty [file join $stored slow_carry.lib]]
    set circuits [adder::circuits]
    lmap arc {DATA NULL} {
        lassign [adder::longest $liberty $circuits fa4 $arc] arrival net
        list [format %.3f $arrival] $net [adder::phase_length $arrival]
    }
} {{3.900 {S1[3]} 5.5} {2.200 {S1[3]} 3}}

test phase-slow-sum {a sum stage slower than the carry stage counts once} {
    set liberty [adder::liberty [file join $stored slow_sum.lib]]
    set circuits [adder::circuits]
    lmap arc {DATA NULL} {
        lassign [adder::longest $liberty $circuits fa4 $arc] arrival net
        list [format %.3f $arrival] $net [adder::phase_length $arrival]
    }
} {{2.100 {S1[3]} 3} {1.300 {S1[3]} 2}}

test phase-rounding {1.3 times the path is rounded up to a half ns} {
    lmap arrival {5.0 5.0001 1.3} {adder::phase_length $arrival}
} {6.5 7 2}

test phase-zero {a path without delay fails} -body {
    adder::phase_length 0
} -returnCodes error -result {adder: path delay '0' is not a delay}

test phase-loads {the carry nets carry three inputs and the wire, the carry out also the output load, the sum only the output load} {
    set liberty [adder::liberty [file join $stored slow_sum.lib]]
    set stages [adder::path $liberty [adder::circuits] fa4 [adder::chain_nets 1] DATA]
    lmap stage $stages {list [lindex $stage 1] [lindex $stage 2] [lindex $stage 3] [format %.4f [lindex $stage 4]]}
} {{th23_1 B {C1[1]} 0.0270} {th23_1 B {C1[2]} 0.0270} {th23_1 B {C1[3]} 0.0270} {th23_1 B CO1 0.0230} {th34w2_1 A {S0[3]} 0.0100}}

# The DATA path of the committed tt Liberty as a hand calculation from the
# table values, written out below. Loads: a carry net holds th23_1 B
# (6.767583 fF), th34w2_1 B (7.515333 fF), th34w2_1 A (5.087336 fF) and 8 fF
# of wire; the carry out, which runs to the last sum gate, th34w2_1 A, the
# wire and the 10 fF output load; S[3], which runs to no cell, the output
# load alone. The first input slew is 0.6 times the 50 ps ramp. The first
# stage lies between slews 0.02305058 and 0.05313293 ns, the others between
# 0.1224745 and 0.2823108 ns; the carry stages lie between loads 0.02139975
# and 0.05473541 pF and the sum stage between 0.0083666 and 0.02139975 pF.
# The four table values around each point are below, in the order (low slew,
# low load), (low slew, high load), (high slew, low load), (high slew, high
# load).
test liberty-hand {the tt DATA path of the committed Liberty agrees with a hand calculation} {
    set carry [expr {0.006767583 + 0.007515333 + 0.005087336 + 0.008}]
    set out [expr {0.005087336 + 0.008 + 0.010}]
    set far 0.010
    set low {0.1224745 0.2823108 0.02139975 0.05473541}

    # th23_1 B cell_rise and rise_transition
    set first {0.02305058 0.05313293 0.02139975 0.05473541}
    set delay1 [bilinear 0.03 $carry {*}$first 0.3665533 0.545793 0.3774479 0.5566723]
    set slew1 [bilinear 0.03 $carry {*}$first 0.2132174 0.4654376 0.2131178 0.4653805]
    set delay2 [bilinear $slew1 $carry {*}$low 0.4009908 0.5801994 0.455116 0.6341329]
    set slew2 [bilinear $slew1 $carry {*}$low 0.2132997 0.4653011 0.2133478 0.4653199]
    set delay3 [bilinear $slew2 $carry {*}$low 0.4009908 0.5801994 0.455116 0.6341329]
    set slew3 [bilinear $slew2 $carry {*}$low 0.2132997 0.4653011 0.2133478 0.4653199]
    set delay4 [bilinear $slew3 $out {*}$low 0.4009908 0.5801994 0.455116 0.6341329]
    set slew4 [bilinear $slew3 $out {*}$low 0.2132997 0.4653011 0.2133478 0.4653199]

    # th34w2_1 A cell_rise
    set delay5 [bilinear $slew4 $far 0.1224745 0.2823108 0.0083666 0.02139975 0.2594795 0.3342153 0.3153599 0.3897667]

    set hand [expr {$delay1 + $delay2 + $delay3 + $delay4 + $delay5}]
    set found [lindex [adder::longest [adder::liberty $::typical] [adder::circuits] fa4 DATA] 0]
    list [format %.4f $hand] [format %.4f $delay5] [expr {abs($found - $hand) < 1e-9}]
} {2.1205 0.3050 1}

test liberty-missing {a missing Liberty file fails} -body {
    adder::liberty [file join $stored nothere.lib]
} -returnCodes error -match glob -result {adder: cannot read Liberty file '*nothere.lib'}

test liberty-garbled {a Liberty file cut off inside a group fails} -body {
    adder::liberty [file join $stored garbled.lib]
} -returnCodes error -match glob -result {adder: garbled.lib: group * is never closed}

# the chain deck against the Liberty

test chain-deviation {the chain cycle is compared with the DATA and NULL paths of the supply's Liberty} {
    set figures [adder::figures [file join $stored chain.figures]]
    lassign [adder::chain_compare $figures [list [file join $stored slow_sum.lib]] 1.8] sum deviation
    list [format %.3f $sum] [format %.2f $deviation]
} {3.400 10.00}

test chain-no-liberty {a supply that no Liberty file is made for fails} -body {
    set figures [adder::figures [file join $stored chain.figures]]
    adder::chain_compare $figures [list [file join $stored slow_sum.lib]] 1.6
} -returnCodes error -result {adder: no Liberty file is made for 1.6 V}

test chain-garbled {a figure that ngspice could not measure fails} -body {
    adder::figures [file join $stored chain_garbled.figures]
} -returnCodes error -match glob -result {adder: *chain_garbled.figures has a garbled line 'cycle_ns = failed'}

test chain-main {the chain command prints the Liberty cycle and the deviation} {
    set folder [scratch_dir adder-chain]
    file copy [file join $stored chain.figures] [file join $folder adder_chain.figures]
    run_adder [list SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8] chain [file join $stored slow_sum.lib] $slow
} {0 {liberty_cycle_ns = 3.4000
cycle_deviation_pct = 10.00}}

test chain-missing {a run that left no figures fails} -body {
    run_adder [list SIGNOFF_DIR=[scratch_dir adder-chain] SIGNOFF_VDD=1.8] chain $typical $slow
} -match glob -result {1 {adder: no figures */adder_chain.figures}}

# old and new runs of a deck

test compare-shift {crossings are paired in order, and the largest shift of each column is given} {
    lmap row [adder::compare [file join $stored compare_old.data] [file join $stored compare_shifted.data] 1.8] {
        lassign $row column before after shift
        list $column $before $after [format %.1f [expr {$shift * 1000}]]
    }
} {{v(s0_0) 2 2 7.0} {v(co1) 2 2 10.0}}

test compare-same {a run against itself shifts nothing} {
    adder::compare [file join $stored good.data] [file join $stored good.data] 1.8
} {{v(s0_0) 6 6 0.0} {v(s0_1) 2 2 0.0} {v(s0_2) 4 4 0.0} {v(s0_3) 4 4 0.0} {v(s1_0) 0 0 0.0}\
 {v(s1_1) 4 4 0.0} {v(s1_2) 2 2 0.0} {v(s1_3) 2 2 0.0} {v(co0) 2 2 0.0} {v(co1) 4 4 0.0}}

test compare-extra {a column with an extra crossing is not paired} {
    adder::compare [file join $stored compare_old.data] [file join $stored compare_extra.data] 1.8
} {{v(s0_0) 2 3 {}} {v(co1) 2 2 0.0}}

test compare-direction {a column whose crossings run the other way is not paired} {
    adder::compare [file join $stored compare_old.data] [file join $stored compare_inverted.data] 1.8
} {{v(s0_0) 2 2 0.0} {v(co1) 2 2 {}}}

test compare-columns {runs with different columns fail} -body {
    adder::compare [file join $stored compare_old.data] [file join $stored compare_other.data] 1.8
} -returnCodes error -match glob -result {adder: *compare_old.data and *compare_other.data hold different columns}

test compare-missing {a missing run fails} -body {
    adder::compare [file join $stored compare_old.data] [file join $stored nothere.data] 1.8
} -returnCodes error -match glob -result {adder: no waveforms */nothere.data}

test compare-garbled {a garbled run fails} -body {
    adder::compare [file join $stored good.data] [file join $stored garbled.data] 1.8
} -returnCodes error -match glob -result {adder: *garbled.data row 6 holds 'nan'}

test compare-supply {a supply that is no voltage fails} -body {
    adder::compare [file join $stored good.data] [file join $stored good.data] 0
} -returnCodes error -result {adder: supply '0' is not a voltage}

test compare-main {the compare command prints each column, the unpaired count and the largest shift} {
    run_adder {} compare [file join $stored compare_old.data] [file join $stored compare_extra.data] 1.8
} {0 {v(s0_0) crossings 2 3, not paired
v(co1) crossings 2 2, largest shift 0.0 ps
unpaired_columns = 1
largest_shift_ps = 0.0}}

test compare-usage {the compare command without a supply fails} {
    run_adder {} compare [file join $stored compare_old.data] [file join $stored compare_old.data]
} {1 {adder: usage: adder.tcl compare OLD_DATA NEW_DATA VDD}}

cleanupTests
