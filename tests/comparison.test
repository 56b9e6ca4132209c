source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set tool [file join $root tools comparison.tcl]
source $tool
set stored [file join $cases comparison]

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-30, abs($expected))}
}

proc case_cell {id name} {
    acorn::compare::cell $id $name [file join $::stored $name.spice]
}

# measurements of a run in which every step settles where the plan says,
# with every delay, slew and charge the same; edits override single names
proc settled_values {cells plans vdd args} {
    set values [dict create]
    foreach step $plans {
        set name m_[dict get $step cell]_p[dict get $step point]_s[dict get $step number]
        dict set values ${name}_z [expr {[dict get $step z] * $vdd}]
        dict set values ${name}_q -1e-14
        dict set values ${name}_d 1e-10
        dict set values ${name}_t 5e-11
    }
    foreach cell $cells {
        set id [dict get $cell id]
        foreach pin [dict get $cell pins] {
            set name m_${id}_pin_[string tolower $pin]
            dict set values ${name}_r -5.4e-15
            dict set values ${name}_f 5.4e-15
            dict set values ${name}_z 0.0
        }
        foreach key {0 1 0_low 1_low} {
            dict set values m_${id}_leak$key 1e-10
            dict set values m_${id}_leak${key}_z [expr {[string index $key 0] * $vdd}]
        }
    }
    dict merge $values {*}$args
}

# what a failed command printed, without the line that exec adds
proc tool_output {output} {
    join [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"] \n
}

proc arc {kind pin side delay {point 0}} {
    dict create point $point kind $kind pin $pin side $side delay $delay slew 50.0 energy 1.0
}

test comparison-cycles-threshold {a TH23 cycle holds Z through the side state's fall} -body {
    set cell [case_cell c0 th23_1]
    set cycles [acorn::compare::cycles $cell]
    list [llength $cycles] [lindex $cycles 0] [acorn::compare::trace $cell [lindex $cycles 0]]
} -result {6 {{C 1 {}} {A 1 {data A C}} {C 0 {}} {A 0 {null A {}}}} {0 1 1 0}}

test comparison-cycles-kit {a maj3 cycle falls with the side state held} -body {
    set cell [case_cell c1 sky130_fd_sc_hd__maj3_1]
    set cycles [acorn::compare::cycles $cell]
    list [llength $cycles] [lindex $cycles 0] [acorn::compare::trace $cell [lindex $cycles 0]]
} -result {6 {{C 1 {}} {A 1 {data A C}} {A 0 {null A C}} {C 0 {}}} {0 1 0 0}}

# Every input of TH12 and TH13 sets the gate alone, so the only side state
# is the empty one and a cycle is the input's rise and fall. TH33 sets only
# with all three inputs, so each input has the other two as its side state.
test comparison-cycles-th12 {TH12 raises and lowers each input alone, with no hold step} -body {
    set cell [case_cell c0 th12_1]
    set cycles [acorn::compare::cycles $cell]
    list $cycles [lmap cycle $cycles {acorn::compare::trace $cell $cycle}]
} -result {{{{A 1 {data A {}}} {A 0 {null A {}}}} {{B 1 {data B {}}} {B 0 {null B {}}}}} {{1 0} {1 0}}}

test comparison-cycles-th13 {TH13 raises and lowers each input alone, with no hold step} -body {
    set cell [case_cell c0 th13_1]
    set cycles [acorn::compare::cycles $cell]
    list $cycles [lmap cycle $cycles {acorn::compare::trace $cell $cycle}]
} -result {{{{A 1 {data A {}}} {A 0 {null A {}}}} {{B 1 {data B {}}} {B 0 {null B {}}}} {{C 1 {data C {}}} {C 0 {null C {}}}}} {{1 0} {1 0} {1 0}}}

test comparison-cycles-th33 {TH33 holds Z through both side inputs' fall} -body {
    set cell [case_cell c0 th33_1]
    set cycles [acorn::compare::cycles $cell]
    list [llength $cycles] [lindex $cycles 1] [lmap cycle $cycles {acorn::compare::trace $cell $cycle}]
} -result {3 {{A 1 {}} {C 1 {}} {B 1 {data B {A C}}} {A 0 {}} {C 0 {}} {B 0 {null B {}}}} {{0 0 1 1 1 0} {0 0 1 1 1 0} {0 0 1 1 1 0}}}

test comparison-cycles-or {or2 and or3 rise and fall with every other input low} -body {
    set two [case_cell c1 sky130_fd_sc_hd__or2_1]
    set three [case_cell c1 sky130_fd_sc_hd__or3_1]
    list [acorn::compare::cycles $two] [lindex [acorn::compare::cycles $three] 2] \
        [acorn::compare::trace $three [lindex [acorn::compare::cycles $three] 2]]
} -result {{{{A 1 {data A {}}} {A 0 {null A {}}}} {{B 1 {data B {}}} {B 0 {null B {}}}}} {{C 1 {data C {}}} {C 0 {null C {}}}} {1 0}}

test comparison-cycles-and3 {an and3 cycle falls with both side inputs held} -body {
    set cell [case_cell c1 sky130_fd_sc_hd__and3_1]
    set cycles [acorn::compare::cycles $cell]
    list [llength $cycles] [lindex $cycles 0] [acorn::compare::trace $cell [lindex $cycles 0]]
} -result {3 {{B 1 {}} {C 1 {}} {A 1 {data A {B C}}} {A 0 {null A {B C}}} {B 0 {}} {C 0 {}}} {0 0 1 0 0 0}}

test comparison-deck-no-hold {a TH12 deck measures every step it walks} -body {
    set cells [list [case_cell c0 th12_1] [case_cell c1 sky130_fd_sc_hd__or2_1]]
    lassign [acorn::compare::deck $cells tt] text plans
    set drawn [lmap step $plans {expr {[dict get $step cell] eq "c0" ? $step : [continue]}}]
    list [llength $plans] [llength $drawn] \
        [llength [lmap step $drawn {expr {[dict get $step measure] eq "" ? $step : [continue]}}]] \
        [regexp -line {^meas tran m_c0_p0_s1_d trig v\(a_c0\) val=0.9 td=\S+ fall=1 targ v\(z_c0\) val=0.9 td=\S+ fall=1$} $text] \
        [regexp -line {^xc1 a_c1 b_c1 0 0 pwr_c1 pwr_c1 x_c1 sky130_fd_sc_hd__or2_1$} $text]
} -result {40 20 0 1 1}

test comparison-step {every transient of a deck steps at most 2.5 ps, eight steps over the fastest edges} -body {
    set cells [list [case_cell c0 th12_1] [case_cell c1 sky130_fd_sc_hd__or2_1]]
    lassign [acorn::compare::deck $cells tt] text plans
    lsort -unique [regexp -all -inline -line {^tran \S+} $text]
} -result {{tran 0.0025n}}

test comparison-figures-no-hold {figures of a settled TH12 run} -body {
    set cells [list [case_cell c0 th12_1] [case_cell c1 sky130_fd_sc_hd__or2_1]]
    lassign [acorn::compare::deck $cells tt] text plans
    set figures [acorn::compare::figures [lindex $cells 0] $plans [settled_values $cells $plans 1.8] tt]
    set null [acorn::compare::worst $figures null 0]
    # each step 18 fJ, two steps a cycle; the NULL arc has no load term
    list [llength [dict get $figures arcs]] [dict get $null pin] [dict get $null side] \
        [format %.3f [dict get $null energy]] [format %.3f [dict get $figures cycle 0]]
} -result {20 A {} 18.000 36.000}

test comparison-deck {the deck holds both cells, each with its own supply and load} -body {
    set cells [list [case_cell c0 th23_1] [case_cell c1 sky130_fd_sc_hd__maj3_1]]
    lassign [acorn::compare::deck $cells tt] text plans
    list [regexp -line {^xc0 a_c0 b_c0 c_c0 z_c0 pwr_c0 0 th23_1$} $text] \
        [regexp -line {^xc1 a_c1 b_c1 c_c1 0 0 pwr_c1 pwr_c1 x_c1 sky130_fd_sc_hd__maj3_1$} $text] \
        [regexp -line {^meas tran m_c1_p0_s1_d trig v\(a_c1\) val=0.9 td=\S+ rise=1 targ v\(x_c1\) val=0.9 td=\S+ rise=1$} $text] \
        [regexp -line {^meas tran m_c0_p0_s3_d trig v\(a_c0\) val=0.9 td=\S+ fall=1 targ v\(z_c0\) val=0.9 td=\S+ fall=1$} $text] \
        [llength $plans]
} -result {1 1 1 1 240}

test comparison-netlist-missing {a missing netlist fails} -body {
    acorn::compare::cell c0 th23_1 [file join $stored absent.spice]
} -returnCodes error -match glob -result {acorn: no netlist *absent.spice}

test comparison-netlist-other-cell {a netlist without the subcircuit fails} -body {
    acorn::compare::cell c0 th23_1 [file join $stored sky130_fd_sc_hd__maj3_1.spice]
} -returnCodes error -match glob -result {acorn: *has no subcircuit th23_1}

test comparison-netlist-cut {a netlist that ends inside the subcircuit fails} -body {
    acorn::compare::cell c0 th23_1 [file join $stored no_ends.spice]
} -returnCodes error -match glob -result {acorn: *ends before the subcircuit th23_1 does}

test comparison-netlist-port {an unknown port fails} -body {
    acorn::compare::cell c0 th23_1 [file join $stored other_port.spice]
} -returnCodes error -match glob -result {acorn: *has an unknown port EXTRA}

test comparison-netlist-output {a missing output port fails} -body {
    acorn::compare::cell c0 th23_1 [file join $stored no_output.spice]
} -returnCodes error -match glob -result {acorn: *has no port Z}

test comparison-pair-unknown-kit {a pair with an unknown kit cell fails} -body {
    acorn::compare::read_pairs {th12_1:sky130_fd_sc_hd__xor2_1}
} -returnCodes error -result {acorn: 'sky130_fd_sc_hd__xor2_1' is not a kit cell of the comparison (kit cells: sky130_fd_sc_hd__maj3_1, sky130_fd_sc_hd__or2_1, sky130_fd_sc_hd__or3_1, sky130_fd_sc_hd__and3_1)}

test comparison-pair-undrawn {a pair naming an undrawn cell fails} -body {
    acorn::compare::read_pairs {th23_1:sky130_fd_sc_hd__maj3_1 th24w2_1:sky130_fd_sc_hd__or2_1}
} -returnCodes error -match glob -result {acorn: 'th24w2_1' in the comparison is not a drawn cell (drawn: *)}

test comparison-pair-pins {a kit cell with other inputs fails} -body {
    acorn::compare::read_pairs {th12_1:sky130_fd_sc_hd__and3_1}
} -returnCodes error -result {acorn: th12_1 has inputs A, B and sky130_fd_sc_hd__and3_1 A, B, C}

test comparison-pair-function {a kit cell with another function fails} -body {
    acorn::compare::read_pairs {th13_1:sky130_fd_sc_hd__and3_1}
} -returnCodes error -result {acorn: sky130_fd_sc_hd__and3_1 does not compute the set function of th13_1 (A+B+C)}

test comparison-pair-garbled {a pair not written DRAWN:KIT fails} -body {
    acorn::compare::read_pairs {th12_1}
} -returnCodes error -result {acorn: 'th12_1' is not a pair written DRAWN:KIT}

test comparison-pair-twice {a drawn cell compared twice fails} -body {
    acorn::compare::read_pairs {th12_1:sky130_fd_sc_hd__or2_1 th12_1:sky130_fd_sc_hd__or2_1}
} -returnCodes error -result {acorn: th12_1 is compared twice}

test comparison-pairs-none {an empty list of pairs fails} -body {
    acorn::compare::read_pairs {}
} -returnCodes error -result {acorn: no pairs to compare}

test comparison-pairs-make {the pairs of the make target are accepted} -body {
    acorn::compare::read_pairs {th23_1:sky130_fd_sc_hd__maj3_1 th12_1:sky130_fd_sc_hd__or2_1
        th13_1:sky130_fd_sc_hd__or3_1 th33_1:sky130_fd_sc_hd__and3_1}
} -result {th23_1 sky130_fd_sc_hd__maj3_1 th12_1 sky130_fd_sc_hd__or2_1 th13_1 sky130_fd_sc_hd__or3_1 th33_1 sky130_fd_sc_hd__and3_1}

test comparison-pairs-command {the command stops on an undrawn cell with one line} -body {
    set status [catch {exec tclsh $tool pairs th12_1:sky130_fd_sc_hd__or2_1 th23w2_1:sky130_fd_sc_hd__maj3_1 2>@1} output]
    set output [tool_output $output]
    list $status [llength [split $output \n]] [string match "acorn: 'th23w2_1' in the comparison is not a drawn cell*" $output]
} -result {1 1 1}

test comparison-run-undrawn {a run of an undrawn cell stops with one line and writes nothing} -body {
    set folder [file join [scratch_dir comparison-undrawn] run]
    set status [catch {exec tclsh $tool run $folder tt th24w2_1 [file join $stored th12_1.spice] \
        sky130_fd_sc_hd__or2_1 [file join $stored sky130_fd_sc_hd__or2_1.spice] none.lef none.lib 2>@1} output]
    set output [tool_output $output]
    list $status [llength [split $output \n]] [file exists $folder] \
        [string match "acorn: 'th24w2_1' in the comparison is not a drawn cell*" $output]
} -result {1 1 0 1}

test comparison-run-unknown-kit {a run against an unknown kit cell stops with one line and writes nothing} -body {
    set folder [file join [scratch_dir comparison-unknown] run]
    set status [catch {exec tclsh $tool run $folder tt th12_1 [file join $stored th12_1.spice] \
        sky130_fd_sc_hd__nor2_1 [file join $stored sky130_fd_sc_hd__or2_1.spice] none.lef none.lib 2>@1} output]
    list $status [file exists $folder] [tool_output $output]
} -result {1 0 {acorn: 'sky130_fd_sc_hd__nor2_1' is not a kit cell of the comparison (kit cells: sky130_fd_sc_hd__maj3_1, sky130_fd_sc_hd__or2_1, sky130_fd_sc_hd__or3_1, sky130_fd_sc_hd__and3_1)}}

test comparison-pfets {the pfet models of one subcircuit, each once} -body {
    list [acorn::compare::pfets [file join $stored devices.spice] th12_1] \
        [acorn::compare::pfets [file join $stored devices.spice] other]
} -result {{sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt} sky130_fd_pr__pfet_01v8_lvt}

test comparison-pfets-none {a subcircuit without a pfet fails} -body {
    acorn::compare::pfets [file join $stored th12_1.spice] th12_1
} -returnCodes error -match glob -result {acorn: subcircuit th12_1 in *th12_1.spice has no pfet}

test comparison-pfets-no-cell {a netlist without the subcircuit fails} -body {
    acorn::compare::pfets [file join $stored devices.spice] th13_1
} -returnCodes error -match glob -result {acorn: *devices.spice has no subcircuit th13_1}

test comparison-largest-first {the largest input capacitance, larger pin first} -body {
    acorn::compare::largest_capacitance {name x capacitance {A {2.9 2.7} B {2.6 2.8}}}
} -result {A 2.9}

test comparison-largest-second {the largest input capacitance, larger pin second and on its fall} -body {
    acorn::compare::largest_capacitance {name x capacitance {A {2.6 2.7} B {2.8 2.9}}}
} -result {B 2.9}

test comparison-largest-garbled {a capacitance that is not a number fails} -body {
    acorn::compare::largest_capacitance {name x capacitance {A {2.6 2.x}}}
} -returnCodes error -result {acorn: capacitance '2.x' of x pin A is not a number}

test comparison-slowest-first {the slower of two side states, slower first} -body {
    acorn::compare::slowest {{A B} 260.0 {A C} 250.0}
} -result {{A B} 260.0}

test comparison-slowest-second {the slower of two side states, slower second} -body {
    acorn::compare::slowest {{A B} 250.0 {A C} 260.0}
} -result {{A C} 260.0}

test comparison-slowest-garbled {a delay that is not a number fails} -body {
    acorn::compare::slowest {{A B} 250.0 {A C} 2x0}
} -returnCodes error -result {acorn: delay '2x0' of A C is not a number}

test comparison-worst-orders {the slowest DATA arc in both orders of the side states} -body {
    set one [dict create arcs [list [arc data A B 240.0] [arc data A C 291.0] [arc null A {} 400.0]]]
    set two [dict create arcs [list [arc data A B 291.0] [arc data A C 240.0] [arc null A {} 400.0]]]
    list [dict get [acorn::compare::worst $one data 0] side] [dict get [acorn::compare::worst $two data 0] side]
} -result {C B}

test comparison-interpolate {bilinear interpolation by hand} -body {
    set table {{0 1} {0 1} {0 1 2 3}}
    list [acorn::compare::interpolate $table 0.5 0.5] [acorn::compare::interpolate $table 0.25 0.75]
} -result {1.5 1.25}

test comparison-interpolate-outside {a point outside the table fails} -body {
    acorn::compare::interpolate {{0 1} {0 1} {0 1 2 3}} 1.5 0.5
} -returnCodes error -result {acorn: slew 1.5 lies outside the Liberty table (0 to 1)}

test comparison-bound {ratios just inside and just past 15 % on both sides} -body {
    lmap simulated {114.9 115.1 85.1 84.9} {lindex [acorn::compare::Row x $simulated 100.0] 4}
} -result {1 0 1 0}

test comparison-liberty-point {the kit cell against a Liberty point by hand, and one just past the bound} -body {
    set liberty [acorn::compare::liberty_cell [file join $stored kit.lib] sky130_fd_sc_hd__maj3_1]
    # 244.737 ps rise and 444.737 ps fall at 0.1 ns and 5 fF
    set inside [dict create name kit pins A arcs [list [arc data A B 244.737] [arc null A B 444.737]]]
    set past [dict create name kit pins A arcs [list [arc data A B 200.0] [arc data A C 281.6] \
        [arc null A B 444.737]]]
    set rows [acorn::compare::liberty_check $inside $liberty {cell_rise cell_fall}]
    set late [acorn::compare::liberty_check $past $liberty {cell_rise cell_fall}]
    list [lmap row $rows {format %.4f [lindex $row 3]}] [lmap row $late {lindex $row 4}] \
        [acorn::compare::failures [list [dict create corner tt drawn {name ours} kit {name kit} \
            liberty $late own {} drawn_balance {} kit_balance {}]]]
} -result {{1.0000 1.0000} {0 1} {{kit A cell_rise at tt: 281.6 simulated against 244.7 in its Liberty}}}

test comparison-liberty-missing-table {a Liberty cell without a fall table fails} -body {
    acorn::compare::liberty_cell [file join $stored kit_no_fall.lib] sky130_fd_sc_hd__maj3_1
} -returnCodes error -match glob -result {acorn: sky130_fd_sc_hd__maj3_1 in * has no cell_fall table for pin A}

test comparison-liberty-garbled {a garbled Liberty value fails} -body {
    acorn::compare::liberty_cell [file join $stored kit_garbled.lib] sky130_fd_sc_hd__maj3_1
} -returnCodes error -result {acorn: '0.6x0' in a Liberty table is not a number}

test comparison-liberty-no-cell {a Liberty without the cell fails} -body {
    acorn::compare::liberty_cell [file join $stored kit.lib] sky130_fd_sc_hd__maj3_4
} -returnCodes error -match glob -result {acorn: * has no cell sky130_fd_sc_hd__maj3_4}

test comparison-liberty-no-timing {a Liberty cell without timing fails} -body {
    acorn::compare::liberty_cell [file join $stored kit.lib] sky130_fd_sc_hd__or2_1
} -returnCodes error -match glob -result {acorn: sky130_fd_sc_hd__or2_1 in * has no timing tables}

test comparison-liberty-pins {pin capacitance and leakage from the Liberty} -body {
    set liberty [acorn::compare::liberty_cell [file join $stored kit.lib] sky130_fd_sc_hd__maj3_1]
    list [dict get $liberty capacitance] [dict get $liberty leakage]
} -result {{A {0.0028 0.0026}} {!A&!B&!C 0.002}}

test comparison-figures {figures of a settled run} -body {
    set cells [list [case_cell c0 th23_1] [case_cell c1 sky130_fd_sc_hd__maj3_1]]
    lassign [acorn::compare::deck $cells tt] text plans
    set figures [acorn::compare::figures [lindex $cells 0] $plans [settled_values $cells $plans 1.8] tt]
    set data [acorn::compare::worst $figures data 0]
    # rise energy: 18 fJ from the supply less 5 fF times 1.8 V times 1.8 V
    list [llength [dict get $figures arcs]] [dict get $data delay] \
        [format %.3f [dict get $data energy]] [format %.3f [dict get $figures cycle 0]] \
        [dict get $figures capacitance A]
} -result {60 100.0 1.800 72.000 {3.0 3.0}}

test comparison-figures-missing {a measurement missing from the log fails} -body {
    set cells [list [case_cell c0 th23_1] [case_cell c1 sky130_fd_sc_hd__maj3_1]]
    lassign [acorn::compare::deck $cells tt] text plans
    set values [dict remove [settled_values $cells $plans 1.8] m_c0_p2_s5_d]
    acorn::compare::figures [lindex $cells 0] $plans $values tt
} -returnCodes error -result {acorn: measurement m_c0_p2_s5_d is missing from the run}

test comparison-figures-unsettled {a step whose Z has not settled fails} -body {
    set cells [list [case_cell c0 th23_1] [case_cell c1 sky130_fd_sc_hd__maj3_1]]
    lassign [acorn::compare::deck $cells tt] text plans
    acorn::compare::figures [lindex $cells 1] $plans \
        [settled_values $cells $plans 1.8 [dict create m_c1_p0_s1_z 1.7]] tt
} -returnCodes error -result {acorn: sky130_fd_sc_hd__maj3_1 step 1 at point 0 ends with Z at 1.700 V, expected 1.80 V}

test comparison-log-garbled {a garbled ngspice log fails the run} -body {
    set folder [scratch_dir comparison-garbled]
    set stand [file join $folder ngspice]
    write_file $stand "#!/bin/sh\necho 'm_c0_p0_s0_z = 1.8x'\n"
    file attributes $stand -permissions 0755
    set saved $acorn::spice::batch
    set acorn::spice::batch [list $stand]
    set status [catch {acorn::compare::run $folder tt th23_1 [file join $stored th23_1.spice] \
        sky130_fd_sc_hd__maj3_1 [file join $stored sky130_fd_sc_hd__maj3_1.spice] {} {}} message]
    set acorn::spice::batch $saved
    list $status $message
} -match glob -result {1 {acorn: measurement m_c0_p0_s0_z failed in *run.log}}

test comparison-log-cut {a log that stops early fails the run} -body {
    set folder [scratch_dir comparison-cut]
    set stand [file join $folder ngspice]
    write_file $stand "#!/bin/sh\necho 'm_c0_p0_s0_z = 0'\n"
    file attributes $stand -permissions 0755
    set saved $acorn::spice::batch
    set acorn::spice::batch [list $stand]
    set status [catch {acorn::compare::run $folder tt th23_1 [file join $stored th23_1.spice] \
        sky130_fd_sc_hd__maj3_1 [file join $stored sky130_fd_sc_hd__maj3_1.spice] {} {}} message]
    set acorn::spice::batch $saved
    list $status $message
} -result {1 {acorn: measurement m_c0_p0_s0_q is missing from the run}}

test comparison-balance {the load term by hand} -body {
    # 0.15 pF at 1.8 V stores 486 fJ, 0.5 fF stores 1.62 fJ
    set figures [dict create cycle [dict create 1 31.62 2 516.0 3 32.62 4 548.0]]
    lmap row [acorn::compare::balance $figures tt] {list [lindex $row 0] [format %.3f [lindex $row 3]] [lindex $row 4]}
} -result {{{cycle at 0.01 ns} 1.000 1} {{cycle at 1.5 ns} 2.000 0}}

test comparison-result-garbled {a result file that is not a comparison fails} -body {
    set folder [scratch_dir comparison-result]
    write_file [file join $folder tt.result] "corner tt drawn"
    acorn::compare::read_result [file join $folder tt.result]
} -returnCodes error -match glob -result {acorn: *tt.result is not a comparison result}

test comparison-doc-fails {a result outside the bound writes the page and fails the command} -body {
    set folder [scratch_dir comparison-doc]
    set ours {}
    set theirs {}
    foreach point {0 1 2 3 4} {
        lappend ours [arc data A B 250.0 $point] [arc null A {} 300.0 $point]
        lappend theirs [arc data A B 180.0 $point] [arc null A B 400.0 $point]
    }
    set cycles {0 70.0 1 70.0 2 560.0 3 70.0 4 560.0}
    set figures [dict create name th23_1 pins A arcs $ours cycle $cycles \
        capacitance {A {4.0 4.0}} leakage {0 0.5 1 0.03 0_low 0.5 1_low 0.01}]
    set kit [dict create name sky130_fd_sc_hd__maj3_1 pins A arcs $theirs cycle $cycles \
        capacitance {A {2.7 2.7}} leakage {0 0.02 1 0.03 0_low 0.003 1_low 0.01}]
    set result [dict create corner tt drawn $figures kit $kit \
        liberty [list [list {A cell_fall} 400.0 300.0 1.333 0]] own {} drawn_balance {} kit_balance {} \
        area {th23_1 24.3984 sky130_fd_sc_hd__maj3_1 10.0096} \
        pfets {th23_1 sky130_fd_pr__pfet_01v8 sky130_fd_sc_hd__maj3_1 sky130_fd_pr__pfet_01v8_hvt}]
    write_file [file join $folder tt.result] $result
    set status [catch {exec tclsh $tool doc [file join $folder page.rst] {make comparison} \
        [file join $folder tt.result] 2>@1} output]
    list $status [file exists [file join $folder page.rst]] \
        [lsearch -inline [split $output \n] sky130_fd_sc_hd__maj3_1*]
} -result {1 1 {sky130_fd_sc_hd__maj3_1 A cell_fall at tt: 400 simulated against 300 in its Liberty}}

# a result with made-up figures: every DATA arc 250 ps against a 180 ps
# rise, every NULL arc 300 ps against a 400 ps fall
proc page_result {ours theirs corner pins sides} {
    set drawn {}
    set kit {}
    foreach point {0 1 2 3 4} {
        foreach pin $pins side $sides {
            lappend drawn [arc data $pin $side 250.0 $point] [arc null $pin {} 300.0 $point]
            lappend kit [arc data $pin $side 180.0 $point] [arc null $pin $side 400.0 $point]
        }
    }
    set cycles {0 70.0 1 70.0 2 560.0 3 70.0 4 560.0}
    set leakage {0 0.5 1 0.03 0_low 0.5 1_low 0.01}
    set capacitance [dict create]
    foreach pin [lsort -unique $pins] {
        dict set capacitance $pin {2.5 2.6}
    }
    dict create corner $corner \
        drawn [dict create name $ours pins $pins arcs $drawn cycle $cycles capacitance $capacitance leakage $leakage] \
        kit [dict create name $theirs pins $pins arcs $kit cycle $cycles capacitance $capacitance leakage $leakage] \
        liberty {} own {} drawn_balance {} kit_balance {} \
        area [dict create $ours 11.2608 $theirs 6.256] \
        pfets [dict create $ours sky130_fd_pr__pfet_01v8 $theirs sky130_fd_pr__pfet_01v8_hvt]
}

test comparison-page-no-hold {the page of a cell without hold networks never speaks of its holding} -body {
    set folder [scratch_dir comparison-page]
    set page [file join $folder page.rst]
    set results {}
    foreach corner {tt ss} {
        lappend results [page_result th23_1 sky130_fd_sc_hd__maj3_1 $corner {A B} {C C}] \
            [page_result th12_1 sky130_fd_sc_hd__or2_1 $corner {A B} {{} {}}]
    }
    acorn::compare::write_doc $page {make comparison} $results
    set text [read_file $page]
    list [regexp {th12_1 has no hold networks, because each input sets it alone} $text] \
        [regexp {th12_1 has no hold networks, because each input sets the gate alone} $text] \
        [regexp {th12_1 holds|th12_1\s+carries} $text] \
        [regexp {th23_1 holds its output between DATA and NULL} $text] \
        [regexp {DATA arc of th12_1\s+takes 250.0 ps \(A alone\)} $text] \
        [regexp {The NULL arc of th12_1 is the fall of the input that set it} $text] \
        [regexp {The NULL arc of th12_1 has no side state} $text] \
        [regexp -line {^   th12_1, sky130_fd_sc_hd__or2_1, ``A\+B``, none$} $text] \
        [regexp -line {^   th12_1, ss, 250.0, 180.0, 1.39, 300.0, 400.0, 0.75$} $text] \
        [regexp -line {^   A, none, 250.0, 180.0, 50.0, 50.0, 1.00, 1.00$} $text]
} -result {1 1 0 1 1 1 0 1 1 1}

test comparison-page-th33 {the page says why TH33 meets and3 and keeps a two-input side state in one cell} -body {
    set folder [scratch_dir comparison-page-th33]
    set page [file join $folder page.rst]
    acorn::compare::write_doc $page {make comparison} \
        [list [page_result th33_1 sky130_fd_sc_hd__and3_1 tt {A B C} {{B C} {A C} {A B}}]]
    set text [read_file $page]
    list [regexp {th33_1 is set beside sky130_fd_sc_hd__and3_1, the combinational gate with the same\s+set function. The kit has no\s+C-element} $text] \
        [regexp {th33_1 holds its output between DATA and NULL} $text] \
        [regexp {\(A with B and C\)} $text] \
        [regexp -line {^   A, "B, C", 250.0, 180.0, 50.0, 50.0, 1.00, 1.00$} $text]
} -result {1 1 1 1}

test comparison-page-corner-missing {a pair without a result at a corner of the first pair fails} -body {
    set folder [scratch_dir comparison-page-missing]
    acorn::compare::write_doc [file join $folder page.rst] {make comparison} [list \
        [page_result th23_1 sky130_fd_sc_hd__maj3_1 tt {A B} {C C}] \
        [page_result th23_1 sky130_fd_sc_hd__maj3_1 ss {A B} {C C}] \
        [page_result th12_1 sky130_fd_sc_hd__or2_1 tt {A B} {{} {}}]]
} -returnCodes error -result {acorn: th12_1 has results at tt, the first pair at tt, ss}

test comparison-page-two-kits {a drawn cell set beside two kit cells fails} -setup {
    set saved $acorn::compare::kit_functions
    dict set acorn::compare::kit_functions sky130_fd_sc_hd__or2_2 \
        [dict get $saved sky130_fd_sc_hd__or2_1]
} -body {
    set folder [scratch_dir comparison-page-kits]
    acorn::compare::write_doc [file join $folder page.rst] {make comparison} [list \
        [page_result th12_1 sky130_fd_sc_hd__or2_1 tt {A B} {{} {}}] \
        [page_result th12_1 sky130_fd_sc_hd__or2_2 ss {A B} {{} {}}]]
} -cleanup {
    set acorn::compare::kit_functions $saved
} -returnCodes error -result {acorn: th12_1 is compared with both sky130_fd_sc_hd__or2_1 and sky130_fd_sc_hd__or2_2}

test comparison-page-undrawn {a result of an undrawn cell writes no page} -body {
    set folder [scratch_dir comparison-page-undrawn]
    set status [catch {acorn::compare::write_doc [file join $folder page.rst] {make comparison} \
        [list [page_result th23w2_1 sky130_fd_sc_hd__maj3_1 tt {A B} {C C}]]} message]
    list $status [file exists [file join $folder page.rst]] [string match "acorn: 'th23w2_1' in the comparison is not a drawn cell*" $message]
} -result {1 0 1}

test comparison-result-no-pfets {a result without its pfet models fails} -body {
    set folder [scratch_dir comparison-result-pfets]
    write_file [file join $folder tt.result] [dict remove [page_result th12_1 sky130_fd_sc_hd__or2_1 tt {A B} {{} {}}] pfets]
    acorn::compare::read_result [file join $folder tt.result]
} -returnCodes error -match glob -result {acorn: *tt.result is not a comparison result (no pfets)}

cleanupTests
