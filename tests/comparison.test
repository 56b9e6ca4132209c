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
        area {th23_1 24.3984 sky130_fd_sc_hd__maj3_1 10.0096}]
    write_file [file join $folder tt.result] $result
    set status [catch {exec tclsh $tool doc [file join $folder page.rst] {make comparison} \
        [file join $folder tt.result] 2>@1} output]
    list $status [file exists [file join $folder page.rst]] \
        [lsearch -inline [split $output \n] sky130_fd_sc_hd__maj3_1*]
} -result {1 1 {sky130_fd_sc_hd__maj3_1 A cell_fall at tt: 400 simulated against 300 in its Liberty}}

cleanupTests
