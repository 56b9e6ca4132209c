source [file join [file dirname [file normalize [info script]]] helpers.tcl]
foreach part {char/spice.tcl char/char.tcl char/session.tcl char/characterise.tcl char/liberty.tcl} {
    source [file join $root $part]
}
set stored [file join $cases char]

proc stored_values {name} {
    set lines [split [read_file [file join $::stored $name.out]] \n]
    acorn::session::measures $lines $name
}

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# grid

test grid-slews {input slews run from 0.01 to 1.5 ns in seven geometric steps} {
    set slews [acorn::char::slew_index]
    list [llength $slews] [lindex $slews 0] [lindex $slews end] \
        [close_to [expr {[lindex $slews 3] / [lindex $slews 2]}] [expr {[lindex $slews 1] / [lindex $slews 0]}]]
} {7 0.01 1.5 1}

test grid-loads {drive 1 loads run from 0.5 fF to the 0.14 pF limit} {
    set loads [acorn::char::load_index 1]
    list [llength $loads] [lindex $loads 0] [lindex $loads end]
} {7 0.0005 0.14}

test grid-drive {a drive with no load limit fails} -body {
    acorn::char::load_index 4
} -returnCodes error -result {acorn: no load limit for drive '4'}

test settle-rule {the stop follows the ramp, the corner's intrinsic time and the load} {
    set tt [acorn::char::settle_time tt 0.1 0.005]
    set ss [acorn::char::settle_time ss 0.6 0.15]
    list [close_to $tt [expr {0.1 / 0.6 + 0.6 + 24.0 * 0.005}]] \
        [close_to $ss [expr {0.6 / 0.6 + 1.2 + 40.0 * 0.15}]]
} {1 1}

test settle-corner {an unknown corner stops with one line naming it} -body {
    acorn::char::settle_time ff 0.1 0.005
} -returnCodes error -result {acorn: unknown corner 'ff' (corners: tt, ss)}

# states

test sides-th23 {TH23's A completes the threshold with B alone or C alone} {
    acorn::char::side_states [gate_definition th23] A
} {C B}

test sides-th34w2 {TH34w2's weighted A completes it with one or two other inputs} {
    acorn::char::side_states [gate_definition th34w2] A
} {D C {C D} B {B D} {B C}}

test sides-th34w2-b {TH34w2's B completes it with A, or with C and D} {
    lsort [acorn::char::side_states [gate_definition th34w2] B]
} {A {C D}}

test sides-th24comp {TH24comp's A completes (A+B)(C+D) with B low and C or D high} {
    acorn::char::side_states [gate_definition th24comp] A
} {D C {C D}}

test sides-unknown {an input the gate does not have fails} -body {
    acorn::char::side_states [gate_definition th22] C
} -returnCodes error -result {acorn: th22 has no input 'C'}

test leakage-th23 {TH23 has eleven leakage states, two for each holding vector} {
    set definition [gate_definition th23]
    set whens [lmap state [acorn::char::leakage_states $definition] {
        acorn::char::when $definition {*}$state
    }]
    list [llength $whens] [expr {"A&!B&!C&Z" in $whens}] [expr {"A&!B&!C&!Z" in $whens}] \
        [expr {"A&B&!C" in $whens}] [expr {"!A&!B&!C" in $whens}]
} {11 1 1 1 1}

test walk-held-high {a held DATA state is reached by setting every input, then releasing} {
    set definition [gate_definition th23]
    set steps [acorn::char::walk_to $definition {A} 1]
    list $steps [acorn::char::follow $definition $steps]
} {{{A 1} {B 1} {C 1} {B 0} {C 0}} {0 1 1 1 1}}

test walk-held-low {a held NULL state is reached by raising its inputs from NULL} {
    set definition [gate_definition th23]
    set steps [acorn::char::walk_to $definition {A} 0]
    list $steps [acorn::char::follow $definition $steps]
} {{{A 1}} 0}

test walk-impossible {Z cannot be held low with the set function true} -body {
    acorn::char::walk_to [gate_definition th23] {B C} 0
} -returnCodes error -result {acorn: th23 cannot hold Z low with B, C asserted}

test run-null {a NULL arc starts from Z high with every other input NULL} {
    set run [acorn::char::null_run [gate_definition th23] B]
    list [dict get $run steps] [dict get $run before] [dict get $run after]
} {{{A 1} {B 1} {C 1} {A 0} {C 0} {B 0}} 1 0}

# time step: an edge of Z must span 6 steps, else it is run again at an
# eighth of its slew

foreach {name slew step result} {
    at-limit 0.12 0.02 {}
    past-limit 0.1199 0.02 0.01499
    refined-at-limit 0.0225 0.00375 {}
    refined-past-limit 0.0224 0.00375 0.0028
} {
    test edge-$name "an edge of [expr {$slew * 1e3}] ps at a [expr {$step * 1e3}] ps step [expr {$result eq {} ? {is kept} : {is run again}}]" {
        acorn::char::finer_step $step $slew
    } $result
}

foreach {name slew} {garbled failed zero 0.0 negative -0.01 empty {}} {
    test edge-$name "an edge of Z of '$slew' ns fails" -body {
        acorn::char::finer_step 0.02 $slew
    } -returnCodes error -result "acorn: an edge of Z of '$slew' ns gives no time step"
}

# simulate on a stand-in session whose edge of Z takes edge(step) ps, both in
# ps; returns the steps asked for, in ns, and the step and slew kept
proc stepped_run {edge} {
    set ::asked {}
    rename acorn::session::ask acorn::session::ask_saved
    proc acorn::session::ask {sessionVar commands} [string map [list @edge [list $edge]] {
        regexp {^tran (\S+)n } [lsearch -inline -glob $commands "tran *"] -> step
        lappend ::asked $step
        set slew [apply @edge [expr {$step * 1e3}]]
        list "m_zpre = 0.0" "m_zend = 1.8" "m_delay = 1.0e-10" "m_slew = [expr {$slew * 1e-12}]" \
            "m_charge = -1.0e-14"
    }]
    try {
        set run [acorn::char::data_run [gate_definition th12] B {}]
        dict set run measured 0
        set session {}
        set values [acorn::char::simulate session th12_1 $run {A B} tt 1.8 0.2823108 0.0005]
    } finally {
        rename acorn::session::ask {}
        rename acorn::session::ask_saved acorn::session::ask
    }
    list $::asked [dict get $values step] [format %.2f [expr {[dict get $values m_slew] * 1e12}]]
}

test stepped-slow {an edge of 200 ps at the 20 ps step is run once} {
    stepped_run {{step} {expr {200.0}}}
} {0.02 0.02 200.00}

test stepped-at-limit {an edge of exactly 120 ps at the 20 ps step is run once} {
    stepped_run {{step} {expr {120.0}}}
} {0.02 0.02 120.00}

test stepped-fast {an edge read at 30 ps between 20 ps steps, 25 ps at a fine step, is run again at 3.75 ps} {
    stepped_run {{step} {expr {25.0 + $step / 4.0}}}
} {{0.02 0.00375} 0.00375 25.94}

test stepped-twice {an edge first read 40 % slow is run a third time} {
    stepped_run {{step} {expr {$step > 10 ? 30.0 : 21.4}}}
} {{0.02 0.00375 0.002675} 0.002675 21.40}

# 60 ps at 20 ps, 22.5 ps at 7.5 ps, then 8.436 ps at 2.812 ps, an eighth
# of 22.5 ps rounded to four digits
test stepped-never {an edge that never spans 6 steps fails after two finer runs} -body {
    stepped_run {{step} {expr {3.0 * $step}}}
} -returnCodes error -result {acorn: th12_1 data B with {} at 0.2823 ns, 0.0005 pF has an edge of Z of 8.436 ps, under 6 time steps of 2.812 ps after 2 finer runs}

# run checks, with the limits of the rail and the settle rule

foreach {name zpre before result} {
    low-inside 0.1799 0 ok
    low-past 0.1801 0 fail
    high-inside 1.6201 1 ok
    high-past 1.6199 1 fail
} {
    test rail-$name "Z at [expr {$zpre}] V before an edge from [expr {$before ? {high} : {low}}] is [expr {$result eq {ok} ? {accepted} : {refused}}]" {
        set status [catch {acorn::char::check_run run [dict create m_zpre $zpre m_zend [expr {$before ? 0.0 : 1.8}]] 1.8 $before [expr {!$before}]} message]
        expr {$status ? [string match "*found Z at*before the edge*" $message] ? "fail" : $message : "ok"}
    } $result
}

foreach {name zend after result} {
    high-inside 1.7641 1 ok
    high-past 1.7639 1 fail
    low-inside 0.0359 0 ok
    low-past 0.0361 0 fail
} {
    test settle-$name "Z at $zend V at the stop is [expr {$result eq {ok} ? {settled} : {not settled}}]" {
        set status [catch {acorn::char::check_run run [dict create m_zpre [expr {$after ? 0.0 : 1.8}] m_zend $zend] 1.8 [expr {!$after}] $after} message]
        expr {$status ? [string match "*did not settle*" $message] ? "fail" : $message : "ok"}
    } $result
}

test check-missing {a run with no level of Z before the edge fails} -body {
    acorn::char::check_run run {m_zend 1.8} 1.8 0 1
} -returnCodes error -result {acorn: run has no measurement m_zpre}

# stored session output of th23_1

test stored-data {a stored DATA arc of th23_1 passes its checks and reads 272.9 ps} {
    set values [stored_values data_a_b]
    acorn::char::check_run stored $values 1.8 0 1
    acorn::session::complete $values {m_delay m_slew m_charge} stored
    format %.1f [expr {[dict get $values m_delay] * 1e12}]
} {272.9}

test stored-short {the same run stopped 0.5 ns after its edge has not settled} -body {
    acorn::char::check_run stored [stored_values data_a_b_short] 1.8 0 1
} -returnCodes error -result {acorn: stored did not settle, Z at 1.683 V at the stop, expected 1.80 V}

test stored-wrong-state {a run whose side state already set Z stops on Z before the edge} -body {
    acorn::char::check_run stored [stored_values data_a_bc] 1.8 0 1
} -returnCodes error -result {acorn: stored found Z at 1.800 V before the edge, expected 0.00 V}

test stored-failed {a measure that ngspice could not make fails once the state checks pass} -body {
    set values [stored_values data_a_bc]
    acorn::session::complete $values {m_delay} stored
} -returnCodes error -result {acorn: measurement m_delay failed in stored}

test stored-leakage {the held operating point of A with Z high keeps Z and gives its power} {
    set walk [stored_values leakage_a_z]
    set held [stored_values leakage_a_z_op]
    acorn::char::check_run stored $walk 1.8 1 1
    list [dict get $held m_opz] [format %.1f [expr {[dict get $held m_power] * 1e12}]]
} {1.800000e+00 727.1}

# Fast edges as the characteriser runs them, then the same deck at a 0.25 ps
# step. th12_1's NULL arc of B at tt, 0.2823 ns and 0.5 fF, and th13_1's DATA
# arc of C at ss, 0.02305 ns and 0.5 fF, read 30.17 ps and 44.07 ps at the 20
# ps step alone; signoff's arcs check gave 25.19 ps and 40.28 ps there.
proc stored_runs {name} {
    set runs {}
    set lines {}
    foreach line [lrange [split [read_file [file join $::stored $name.out]] \n] 1 end] {
        if {[regexp {^ngspice \d+ -> destroy all} $line] && [llength $lines]} {
            lappend runs $lines
            set lines {}
        }
        lappend lines $line
    }
    lappend runs $lines
    lmap lines $runs {
        if {![regexp -line {^ngspice \d+ -> tran (\S+)n } [join $lines \n] -> step]} {
            error "a run of $name has no tran line"
        }
        list $step [acorn::session::measures $lines $name]
    }
}

proc fast_edge {name} {
    set runs [stored_runs $name]
    set steps {}
    set expected [list $acorn::char::time_step]
    foreach run $runs {
        lassign $run step values
        lappend steps $step
        set slew [expr {[dict get $values m_slew] * 1e9}]
        lappend expected [acorn::char::finer_step $step $slew]
    }
    lassign [lindex [stored_runs ${name}_fine] 0] fine reference
    set first [expr {[dict get [lindex $runs 0 1] m_slew] * 1e12}]
    set kept [expr {$slew * 1e3}]
    set fine [expr {[dict get $reference m_slew] * 1e12}]
    list [expr {[concat $steps {{}}] eq $expected}] [llength $runs] \
        [format %.2f $first] [format %.2f $kept] [format %.2f $fine] \
        [expr {abs($kept / $fine - 1.0) < 0.01}] [expr {$first / $fine - 1.0 > 0.05}]
}

test fast-th12 {th12_1's NULL edge of B, more than 5 % slow at the 20 ps step, is run again at an eighth of its slew and then lies within 1 % of the fine step} {
    fast_edge fast_th12_null_b
} {1 2 30.17 25.22 25.10 1 1}

test fast-th13 {th13_1's DATA edge of C at ss, more than 5 % slow at the 20 ps step, is run again at an eighth of its slew and then lies within 1 % of the fine step} {
    fast_edge fast_th13_data_c
} {1 2 44.07 40.23 40.01 1 1}

test fast-garbled {a stored run without its tran line fails} -body {
    set name fast_garbled
    write_file [file join [scratch_dir char-fast] $name.out] "* header\nngspice 2 -> destroy all\nm_slew = 2.5e-11\n"
    set ::stored_saved $::stored
    set ::stored [file join $root build tests char-fast]
    try {
        stored_runs $name
    } finally {
        set ::stored $::stored_saved
    }
} -returnCodes error -result {a run of fast_garbled has no tran line}

# The step survey of steps.tcl: each line the slews of one arc at one grid
# point at steps of 20, 10, 5 and 2.5 ps and at the 1 ps reference.
proc step_survey {path} {
    if {![file exists $path]} {
        error "step survey: no file $path"
    }
    set entries {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} size] || $size != 11
                || [llength [lmap slew [lrange $line 6 end] {
                    expr {[string is double -strict $slew] && $slew > 0 ? $slew : [continue]}
                }]] != 5} {
            error "step survey: garbled line '[string range $line 0 40]'"
        }
        lappend entries [lrange $line 6 end]
    }
    if {[llength $entries] == 0} {
        error "step survey: $path holds no entries"
    }
    return $entries
}

# greatest slow and fast deviation from the reference, in %, of readings
# whose edge spans from `least` up to but not including `most` steps
proc step_deviation {entries least most} {
    set slowest -100.0
    set fastest 100.0
    set count 0
    foreach slews $entries {
        set reference [lindex $slews end]
        foreach step {20 10 5 2.5} slew [lrange $slews 0 end-1] {
            set span [expr {double($slew) / $step}]
            if {$span < $least || $span >= $most} continue
            set deviation [expr {(double($slew) / $reference - 1.0) * 100.0}]
            set slowest [expr {max($slowest, $deviation)}]
            set fastest [expr {min($fastest, $deviation)}]
            incr count
        }
    }
    list $count [format %.2f $slowest] [format %.2f $fastest]
}

# 120 ps over 20 ps steps is six steps and counts, 119.9 ps does not; the
# greatest and least deviation are found in either order
test step-deviation-limits {a reading of exactly six steps counts, one just under does not} {
    list [step_deviation {{120 50 50 50 100} {119.9 50 50 50 100}} 6 1e9] \
        [step_deviation {{119.9 50 50 50 100} {120 50 50 50 100}} 6 1e9] \
        [step_deviation {{120 50 50 50 100}} 0 6]
} {{5 20.00 -50.00} {5 20.00 -50.00} {1 -50.00 -50.00}}

set surveyed [file join $stored steps.txt]

test step-survey-count {the survey holds every arc of the drawn cells at three loads and seven slews, at tt and ss} {
    set arcs 0
    foreach cell $acorn::drawn {
        incr arcs [expr {2 * [llength [dict get [gate_definition [regsub {_[0-9]+$} $cell {}]] pins]]}]
    }
    list [llength [step_survey $surveyed]] [expr {2 * $arcs * 21}]
} {2100 2100}

test step-survey-kept {an edge over six steps or more reads within 1.6 % of the 1 ps step, and never more than 0.5 % fast} {
    step_deviation [step_survey $surveyed] $acorn::char::edge_steps 1e9
} {6483 1.55 -0.34}

test step-survey-short {an edge over fewer than two steps reads up to 30 % slow} {
    step_deviation [step_survey $surveyed] 0 2
} {128 28.97 4.18}

test step-survey-garbled {a survey line with a slew that is no number fails} -body {
    set path [file join [scratch_dir char-steps] garbled.txt]
    write_file $path "th12_1 tt data A 0 0 30.2 26.3 failed 25.2 25.1\n"
    step_survey $path
} -returnCodes error -result {step survey: garbled line 'th12_1 tt data A 0 0 30.2 26.3 failed 25.'}

test step-survey-missing {a missing survey fails} -body {
    step_survey [file join $stored nothere.txt]
} -returnCodes error -match glob -result {step survey: no file */nothere.txt}

test measures-garbled {a measurement that is no number fails} -body {
    acorn::session::measures {{m_delay = nan(ind)}} garbled
} -returnCodes error -result {acorn: measurement m_delay reads 'nan(ind)' in garbled}

test measures-error {an ngspice error line fails} -body {
    acorn::session::measures {{Error: no such vector z}} run
} -returnCodes error -result {acorn: ngspice error in run: Error: no such vector z}

# selection and energy

test slowest-orders {the slowest run is kept in either order} {
    list [acorn::char::slowest {b 2.0e-10 c 1.0e-10}] [acorn::char::slowest {c 1.0e-10 b 2.0e-10}]
} {b b}

test slowest-equal {of two equal delays the first is kept} {
    acorn::char::slowest {c 1.0e-10 b 1.0e-10}
} {c}

test slowest-garbled {a delay that is no number fails} -body {
    acorn::char::slowest {b 2.0e-10 c failed}
} -returnCodes error -result {acorn: delay 'failed' of c is not a number}

test slowest-empty {no runs fails} -body {
    acorn::char::slowest {}
} -returnCodes error -result {acorn: no runs to choose the slowest from}

set survey {
    {0.01 0.0005 {B} 2.0e-10} {0.01 0.0005 {C} 1.5e-10}
    {1.5 0.15 {C} 9.0e-10} {1.5 0.15 {B} 8.0e-10}
}
test slowest-held {a table that holds each surveyed point's slowest side state passes} {
    acorn::char::check_slowest arc $survey {0.01 1.5} {0.0005 0.15} {{0.2 0.5} {0.6 0.9}}
} {}

test slowest-not-held {a table below a surveyed point's slowest side state fails} -body {
    acorn::char::check_slowest arc $survey {0.01 1.5} {0.0005 0.15} {{0.2 0.5} {0.6 0.8}}
} -returnCodes error -result {acorn: arc table gives 800.0 ps at 1.5 ns, 0.15 pF, but side state {C} takes 900.0 ps}

test slowest-not-held-first {the same with the slower side state listed second at the other point} -body {
    acorn::char::check_slowest arc $survey {0.01 1.5} {0.0005 0.15} {{0.15 0.5} {0.6 0.9}}
} -returnCodes error -result {acorn: arc table gives 150.0 ps at 0.01 ns, 0.0005 pF, but side state {B} takes 200.0 ps}

test slowest-tolerance {a table 0.1 ps below a surveyed state passes, 0.11 ps below fails} -body {
    set one {{0.01 0.0005 {B} 2.0e-10}}
    acorn::char::check_slowest arc $one {0.01} {0.0005} {{0.1999}}
    acorn::char::check_slowest arc $one {0.01} {0.0005} {{0.19989}}
} -returnCodes error -result {acorn: arc table gives 199.9 ps at 0.01 ns, 0.0005 pF, but side state {B} takes 200.0 ps}

test survey-points {the survey takes the grid's corners, centre and mid-edges} {
    acorn::char::survey_points {1 2 3 4 5 6 7} {10 20 30 40 50 60 70}
} {{1 10} {1 40} {1 70} {4 10} {4 40} {4 70} {7 10} {7 40} {7 70}}

# near ties: a state within 2 ps of the slowest at any surveyed point is swept
foreach {name b c chosen} {
    c-inside 2.0e-10 1.9801e-10 {B C}
    c-past 2.0e-10 1.9799e-10 {B}
    b-inside 1.9801e-10 2.0e-10 {B C}
    b-past 1.9799e-10 2.0e-10 {C}
} {
    test near-$name "B at $b s and C at $c s: [join $chosen {, }] swept" {
        acorn::char::near_slowest [list [list 0.01 0.0005 {B} $b] [list 0.01 0.0005 {C} $c]]
    } $chosen
}

test near-other-point {a state slowest at one point only is swept} {
    acorn::char::near_slowest {{0.01 0.0005 {B} 2.0e-10} {0.01 0.0005 {C} 1.0e-10}
        {1.5 0.15 {B} 8.0e-10} {1.5 0.15 {C} 9.0e-10}}
} {B C}

test near-garbled {a survey delay that is no number fails} -body {
    acorn::char::near_slowest {{0.01 0.0005 {B} failed}}
} -returnCodes error -result {acorn: delay 'failed' of side state {B} is not a number}

test near-short {a survey entry without its delay fails} -body {
    acorn::char::near_slowest {{0.01 0.0005 {B}}}
} -returnCodes error -result {acorn: survey entry '0.01 0.0005 {B}' is not {slew load side delay}}

test near-empty {no survey fails} -body {
    acorn::char::near_slowest {}
} -returnCodes error -result {acorn: no survey to choose the side states from}

# The stand-in of design review R22: on TH23's pin A, side state {B} is
# slowest at the grid's four corners, and {C} is 20 ps slower than {B} at
# every other point. {B} takes 167.8 ps at the centre, 0.1224745 ns and
# 8.660254 fF, where the table must hold {C}'s 187.8 ps.
proc standin_delay {side slew load slews loads} {
    set b [expr {167.8e-12 + 100e-12 * ($slew - 0.1224745) + 1e-9 * ($load - 0.008660254)}]
    set corner [expr {$slew in [list [lindex $slews 0] [lindex $slews end]]
        && $load in [list [lindex $loads 0] [lindex $loads end]]}]
    if {$side eq "B"} {return $b}
    expr {$corner ? $b - 10e-12 : $b + 20e-12}
}

proc standin_arc {} {
    set slews [acorn::char::geometric 0.01 1.5 7]
    set loads [acorn::char::geometric 0.0005 0.15 7]
    rename acorn::char::simulate acorn::char::simulate_saved
    proc acorn::char::simulate {sessionVar cell run pins corner vdd slew load} [string map \
        [list @slews [list $slews] @loads [list $loads]] {
        set delay [standin_delay [dict get $run side] $slew $load @slews @loads]
        dict create m_delay $delay m_slew 1e-10 m_charge -1e-14 m_zpre 0.0 m_zend $vdd window 1.0 step 0.02
    }]
    set leakage [dict create {{A B} 1} 0.0 {{A C} 1} 0.0]
    set session {}
    try {
        set data [acorn::char::data_arc session th23_1 [gate_definition th23] A {A B C} tt 1.8 \
            $slews $loads $leakage]
    } finally {
        rename acorn::char::simulate {}
        rename acorn::char::simulate_saved acorn::char::simulate
    }
    return $data
}

test standin-centre {the table holds {C}'s 187.8 ps at the centre, where {B} takes 167.8 ps} {
    set data [standin_arc]
    list [format %.1f [expr {[lindex [dict get $data delay] 3 3] * 1e3}]] [lindex [dict get $data side] 3 3]
} {187.8 C}

test standin-corners {{B} stays at the corners, 10 ps above {C}} {
    set data [standin_arc]
    lmap {row column} {0 0 0 6 6 0 6 6} {lindex [dict get $data side] $row $column}
} {B B B B}

# 10 fC from a 1.8 V supply is 18 fJ; a 5 fF load lifted by 1.8 V takes 16.2
# fJ of it, and lifted by 1.7946 V 16.15 fJ
test energy-hand {arc energy against a hand calculation} {
    list [format %.4f [acorn::char::energy -1e-14 1.8 0.0 2.0 0.005 1.8]] \
        [format %.4f [acorn::char::energy -1e-14 1.8 0.0 2.0 0.005 0.0]] \
        [format %.7f [acorn::char::energy -1e-14 1.8 1000.0 2.0 0.005 0.0]] \
        [format %.7f [acorn::char::energy -1e-14 1.8 0.0 2.0 0.005 1.7946]]
} {0.0018 0.0180 0.0160000 0.0018486}

test energy-negative {a lift below zero fails} -body {
    acorn::char::energy -1e-14 1.8 0.0 2.0 0.005 -0.1
} -returnCodes error -result {acorn: a rise of Z of -0.1 V is negative}

# th23_1's A with {B} at 0.01 ns and 0.15 pF, in the characteriser's window
# and held until Z has settled: the two energies agree within 1 %
proc stored_energy {name} {
    set values [stored_values $name]
    regexp {m_charge\s+=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)} [read_file [file join $::stored $name.out]] -> from to
    set window [expr {($to - $from) * 1e9}]
    acorn::char::energy [dict get $values m_charge] 1.8 0.0 $window 0.15 \
        [expr {[dict get $values m_zend] - [dict get $values m_zpre]}]
}

test energy-heavy {the rise energy at 0.15 pF in the characteriser's window lies within 1 % of the settled run's} {
    set built [stored_energy data_a_b_heavy]
    set settled [stored_energy data_a_b_settled]
    list [expr {abs($built / $settled - 1.0) < 0.01}] [format %.5f $built] [format %.5f $settled]
} {1 0.01883 0.01893}

# the session

test session-missing {a missing netlist fails} -body {
    acorn::session::ports [file join $stored nothere.spice] th22_1
} -returnCodes error -match glob -result {acorn: no netlist */nothere.spice}

test session-no-cell {a netlist without the cell fails} -body {
    acorn::session::ports [file join $stored th22_1.spice] th23_1
} -returnCodes error -match glob -result {acorn: *th22_1.spice holds no subcircuit th23_1}

test session-extra-port {a port that is neither input, output nor supply fails} -body {
    set netlist [file join $stored extra_port.spice]
    acorn::session::deck th22_1 $netlist [acorn::session::ports $netlist th22_1] {A B} tt
} -returnCodes error -result {acorn: th22_1 has a port VPB that is neither an input, Z nor a supply}

proc fake_run {mode} {
    set folder [scratch_dir char-$mode]
    set netlist [file join $::stored th22_1.spice]
    set saved $acorn::session::command
    set acorn::session::command [list [info nameofexecutable] [file join $::stored fake_ngspice.tcl] $mode]
    set acorn::char::state_node zb
    set status [catch {
        set deck [acorn::session::deck th22_1 $netlist [acorn::session::ports $netlist th22_1] {A B} tt]
        set session [acorn::session::start $folder $deck]
        set run [acorn::char::data_run [gate_definition th22] A {B}]
        dict set run measured 1
        acorn::char::simulate session th22_1 $run {A B} tt 1.8 0.1 0.005
    } message]
    catch {acorn::session::stop session}
    set acorn::session::command $saved
    list $status $message
}

test session-crash {an ngspice that dies in a run fails} {
    fake_run crash
} [list 1 "acorn: ngspice stopped in [file join $root build tests char-crash], see session.log"]

test session-failed {a failed measure fails} {
    fake_run failed
} {1 {acorn: measurement m_zpre failed in th22_1 data A with {B} at 0.1 ns, 0.005 pF}}

test session-garbled {garbled output fails} {
    fake_run garbled
} {1 {acorn: measurement m_zpre reads 'nan(ind)' in th22_1 data A with {B} at 0.1 ns, 0.005 pF}}

test session-error {an ngspice error fails} {
    fake_run error
} {1 {acorn: ngspice error in th22_1 data A with {B} at 0.1 ns, 0.005 pF: Error: no such vector z}}

# Liberty writer

test liberty-names {Liberty files are named from the corner's temperature and supply} {
    list [acorn::liberty::name tt] [acorn::liberty::name ss]
} {acorn_tt_025C_1v80 acorn_ss_100C_1v60}

test liberty-corner {an unknown corner stops with one line naming it} -body {
    acorn::liberty::name ff
} -returnCodes error -result {acorn: unknown corner 'ff' (corners: tt, ss)}

test liberty-statetable {TH23's state table sets on two of three, resets on NULL and holds otherwise} {
    acorn::liberty::statetable [gate_definition th23]
} {{L L L : - : L} {L L H : - : N} {L H L : - : N} {L H H : - : H} {H L L : - : N} {H L H : - : H} {H H L : - : H} {H H H : - : H}}

# the internal node, on a made-up th22_1 on a 2 by 2 grid
set standin [acorn::liberty::read_result [file join $stored th22_1_standin.result]]

test liberty-internal-node {the cell declares the statetable's IQ as an internal pin, and Z follows it} {
    set text [acorn::liberty::cell $standin]
    set group "        pin (\"IQ\") \{\n            direction : \"internal\";\n            internal_node : \"IQ\";\n        \}"
    list [regexp -all {statetable \("A B", "IQ"\)} $text] [regexp -all {pin \("IQ"\)} $text] \
        [expr {[string first $group $text] >= 0}] [regexp -all {\n {12}function : "IQ";} $text]
} {1 1 1 1}

# cells that hold nothing

test liberty-function-th12 {TH12's Z is the OR of its set expression} {
    acorn::liberty::output_function [gate_definition th12]
} {A | B}

test liberty-function-th13 {TH13's Z is the OR of its three inputs} {
    acorn::liberty::output_function [gate_definition th13]
} {A | B | C}

test liberty-function-holding {a holding gate's Z follows IQ, not its set expression} {
    lmap gate {th22 th33 th23} {acorn::liberty::output_function [gate_definition $gate]}
} {IQ IQ IQ}

test liberty-expression-nested {a sum inside a product is bracketed, a sum inside a sum is not} {
    list [acorn::liberty::expression [acorn::network::parse {A*(B+C)}]] \
        [acorn::liberty::expression [acorn::network::parse {(A+B)+C*D}]]
} {{A & (B | C)} {A | B | C & D}}

test liberty-function-garbled {a garbled set expression stops the writer} -body {
    acorn::liberty::output_function [read_file [file join $cases garbled_expression.gate]]
} -returnCodes error -result {acorn: set expression 'A*(B+' ends early}

test liberty-function-foreign {a set expression naming a pin the gate lacks stops the writer} -body {
    acorn::liberty::output_function [dict replace [gate_definition th12] set {A+C}]
} -returnCodes error -result {acorn: th12 set expression names 'C', which is not a pin}

test liberty-function-tree {a tree of an unknown kind fails} -body {
    acorn::liberty::expression {xor {var A} {var B}}
} -returnCodes error -result {acorn: bad network tree 'xor {var A} {var B}'}

set stateless [acorn::liberty::read_result [file join $stored th12_1_standin.result]]

test liberty-stateless {th12_1 is written with Z's function and without statetable or IQ} {
    set text [acorn::liberty::cell $stateless]
    list [regexp -all {statetable} $text] [regexp -all {IQ} $text] \
        [regexp -all {\n {12}function : "A \| B";} $text] [regexp -all {when : "[^"]*Z"} $text]
} {0 0 1 0}

# the stand-ins as one Liberty
proc standin_liberty {name {cells {}}} {
    if {[llength $cells] == 0} {
        set cells [list $::standin $::stateless]
    }
    set folder [scratch_dir char-$name]
    set path [file join $folder acorn_tt_025C_1v80.lib]
    write_file $path "[acorn::liberty::library tt $cells]\n"
    list $folder $path
}

# {status warnings lines}. A tool missing from PATH gives the status POSIX
# ENOENT rather than a skip, so its test fails.
proc tool_run {command} {
    set status [expr {[catch {exec {*}$command 2>@1} output options] ? [dict get $options -errorcode] : 0}]
    set lines [split $output \n]
    list $status [lsearch -all -inline -regexp -nocase $lines {^\s*(warning|error)}] $lines
}

test liberty-opensta {OpenSTA reads both written cells with no warning: th22_1 with IQ internal and Z's function IQ, th12_1 with no IQ and Z's function A+B} {
    lassign [standin_liberty opensta] folder path
    set script [file join $folder read.tcl]
    write_file $script "read_liberty {$path}\nreport_lib_cell acorn_tt_025C_1v80/th22_1\nreport_lib_cell acorn_tt_025C_1v80/th12_1\n"
    lassign [tool_run [list sta -no_init -exit $script]] status warnings lines
    list $status $warnings [lmap line [lsearch -all -inline -regexp $lines {^(Cell th|\s(IQ|Z) )}] {string trim $line}]
} {0 {} {{Cell th22_1} {IQ internal} {Z output function=IQ} {Cell th12_1} {Z output function=A+B}}}

test liberty-yosys {Yosys reads both written cells as blackboxes with no warning, and IQ is no port} {
    lassign [standin_liberty yosys] folder path
    set verilog [file join $folder blackbox.v]
    lassign [tool_run [list yosys -p "read_liberty -lib $path; write_verilog -blackboxes -noattr $verilog"]] \
        status warnings
    set modules [expr {[file exists $verilog] ? [lsearch -all -inline -regexp [split [read_file $verilog] \n] {^module }] : ""}]
    list $status $warnings $modules
} {0 {} {{module th12_1(A, B, Z);} {module th22_1(A, B, Z);}}}

test liberty-yosys-function {Yosys reads th12_1 as logic, not as a blackbox, with Z the OR of A and B} {
    lassign [standin_liberty yosys-function [list $stateless]] folder path
    set verilog [file join $folder logic.v]
    lassign [tool_run [list yosys -p "read_liberty $path; write_verilog -noattr $verilog"]] status warnings
    set assigns [expr {[file exists $verilog] ? [lsearch -all -inline -regexp [split [read_file $verilog] \n] {^\s*assign }] : ""}]
    list $status $warnings [lmap line $assigns {regsub -all {_[0-9]+_} [string trim $line] N}]
} {0 {} {{assign N = A | B;} {assign Z = N;}}}

# th22_1 at tt as characterised on the layouts of ca989e5, in nW: the mean
# over the four input vectors, each holding vector's two states averaged
# first, is (0.5258 + (0.4531 + 0.5332) / 2 + (0.7400 + 0.5381) / 2 + 0.0315)
# / 4 = (0.5258 + 0.49315 + 0.63905 + 0.0315) / 4 = 0.42238
test leakage-mean-hand {cell_leakage_power weighs each input vector once} {
    format %.5f [acorn::liberty::mean_leakage th22_1 {!A&!B 0.5258 !A&B&Z 0.4531 !A&B&!Z 0.5332
        A&!B&Z 0.7400 A&!B&!Z 0.5381 A&B 0.0315}]
} {0.42238}

test leakage-mean-order {the states in another order give the same mean} {
    format %.5f [acorn::liberty::mean_leakage th22_1 {A&B 0.0315 A&!B&!Z 0.5381 !A&B&Z 0.4531
        A&!B&Z 0.7400 !A&!B 0.5258 !A&B&!Z 0.5332}]
} {0.42238}

test leakage-mean-garbled {a leakage value that is no number fails} -body {
    acorn::liberty::mean_leakage th22_1 {!A&!B 0.5258 A&B failed}
} -returnCodes error -result {acorn: 'failed' is not a number}

test leakage-mean-nan {a leakage value that is not a number in ngspice's way fails} -body {
    acorn::liberty::mean_leakage th22_1 {!A&!B 0.5258 A&B nan}
} -returnCodes error -result {acorn: 'nan' is not a number}

test leakage-mean-odd {a leakage state without its value fails} -body {
    acorn::liberty::mean_leakage th22_1 {!A&!B 0.5258 A&B}
} -returnCodes error -result {acorn: th22_1 has no leakage states, or one without its value}

test leakage-mean-empty {no leakage states fails} -body {
    acorn::liberty::mean_leakage th22_1 {}
} -returnCodes error -result {acorn: th22_1 has no leakage states, or one without its value}

test leakage-mean-three {three states of one vector fail} -body {
    acorn::liberty::mean_leakage th22_1 {A&!B&Z 0.7 A&!B&!Z 0.5 A&!B 0.6}
} -returnCodes error -result {acorn: th22_1 has 3 leakage states for the vector A&!B}

# transitions against max_transition at or below max_capacitance, the last load
proc transition_data {worst} {
    set slew [list [list 0.1 0.5] [list 0.2 $worst]]
    dict create cell th22_1 pins {A} slews {0.01 1.5} loads {0.0005 0.14} \
        arcs [dict create A [dict create data [dict create slew $slew] null [dict create slew {{0.1 0.4} {0.2 1.2}}]]]
}

test transition-at-limit {a rise transition of 1.5 ns at the last load passes} {
    acorn::liberty::check_transitions [transition_data 1.5]
} {}

test transition-past-limit {a rise transition of 1.5001 ns at the last load stops the writer} -body {
    acorn::liberty::check_transitions [transition_data 1.5001]
} -returnCodes error -result {acorn: th22_1 rise_transition of A reaches 1.5001 ns at 1.5 ns and 0.14 pF, past the max_transition of 1.5 ns at or below max_capacitance 0.14 pF}

test liberty-table-rows {a table with a row missing fails} -body {
    acorn::liberty::table cell_rise delay_7x7 {0.01 1.5} {0.0005 0.15} {{0.1 0.2}} 0
} -returnCodes error -result {acorn: cell_rise table has 1 rows for 2 slews}

test liberty-table-columns {a table row one entry short fails} -body {
    acorn::liberty::table cell_rise delay_7x7 {0.01 1.5} {0.0005 0.15} {{0.1 0.2} {0.3}} 0
} -returnCodes error -result {acorn: cell_rise table row has 1 entries for 2 loads}

test liberty-result-missing {a missing characterisation result fails} -body {
    acorn::liberty::read_result [file join $stored nothere.result]
} -returnCodes error -match glob -result {acorn: no characterisation result */nothere.result}

test liberty-result-garbled {a garbled characterisation result fails} -body {
    set path [file join [scratch_dir char-result] garbled.result]
    write_file $path "cell th22_1\ngate \{th22\n"
    acorn::liberty::read_result $path
} -returnCodes error -match glob -result {acorn: *garbled.result has a garbled line 'gate *'}

test liberty-result-short {a characterisation result without its arcs fails} -body {
    set path [file join [scratch_dir char-result] short.result]
    write_file $path "cell th22_1\ngate th22\ncorner tt\npins {A B}\nslews {}\nloads {}\narea 1\nleakage {}\ncapacitance {}\n"
    acorn::liberty::read_result $path
} -returnCodes error -match glob -result {acorn: *short.result has no 'arcs'}

test make-corner {make stops on an unknown corner with one line naming it} {
    set status [catch {exec make -C $root -n liberty CORNERS=ff 2>@1} output]
    list $status [regexp -all {unknown corner} $output] \
        [string match "*acorn: unknown corner 'ff' (corners: tt, ss)*" $output]
} {1 1 1}

cleanupTests
