#!/usr/bin/env tclsh
# Writes the stored ngspice session output that tests/char.test reads, from
# th23_1 extracted by `make lib OUT=build/views`:
#   tclsh tests/cases/char/logs.tcl build/views/build/extracted/th23_1.spice
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
namespace eval acorn {}
foreach part {tcl/rules.tcl tcl/network.tcl char/spice.tcl char/char.tcl char/session.tcl} {
    source [file join $root $part]
}
source [file join $root char characterise.tcl]

set netlist [lindex $argv 0]
set definition [acorn::network::definition $root th23]
set folder [file join $root build tests char-logs]
set session [acorn::session::open_cell $folder th23_1 $netlist {A B C} tt]

proc store {name lines} {
    set handle [open [file join $::here $name.out] w]
    puts $handle "* ngspice 45 session output for tests/char.test, written by logs.tcl"
    puts $handle [join $lines \n]
    close $handle
}

# a DATA arc as the characteriser runs it
set run [acorn::char::data_run $definition A {B}]
dict set run measured 1
lassign [acorn::char::commands $run {A B C} tt 1.8 0.1224745 0.00866] commands
store data_a_b [acorn::session::ask session $commands]

# commands of a run moved to stop a time after its measured edge starts,
# with the level of Z and the supply charge taken at the new stop
proc stopped {commands slew load after} {
    lmap command $commands {
        if {[string match "tran *" $command]} {
            regexp {tran (\S+) ([0-9.]+)n} $command -> step stop
            set edge [expr {$stop - 0.05 - [acorn::char::settle_time tt $slew $load]}]
            set stop [expr {$edge + $after}]
            string cat "tran $step " [acorn::char::ns $stop]
        } elseif {[regexp {m_zend|m_charge} $command]} {
            regsub {(at|to)=\S+} $command "\\1=[acorn::char::ns $stop]" command
            set command
        } else {
            set command
        }
    }
}

# the same run stopped 0.5 ns after the edge starts, before Z settles
store data_a_b_short [acorn::session::ask session [stopped $commands 0.1224745 0.00866 0.5]]

# A at 0.01 ns into 0.15 pF as the characteriser runs it, and the same run
# held until Z has settled, 9.2 ns after the edge starts
set run [acorn::char::data_run $definition A {B}]
dict set run measured 1
lassign [acorn::char::commands $run {A B C} tt 1.8 0.01 0.15] commands
store data_a_b_heavy [acorn::session::ask session $commands]
store data_a_b_settled [acorn::session::ask session [stopped $commands 0.01 0.15 9.2]]

# side state B and C already set Z, so Z is high before A moves; the walk
# refuses this state, so the run is written out by hand
set run [dict create kind data pin A side {B C} steps {{B 1} {C 1} {A 1}} before 0 after 1 measured 2]
lassign [acorn::char::commands $run {A B C} tt 1.8 0.1224745 0.00866] commands
store data_a_bc [acorn::session::ask session $commands]

# a held state and its operating point
set run [acorn::char::leakage_run $definition {A} 1]
dict set run measured {}
lassign [acorn::char::commands $run {A B C} tt 1.8 0.05 0.0005] commands
set lines [acorn::session::ask session $commands]
set values [acorn::session::measures $lines walk]
store leakage_a_z $lines
store leakage_a_z_op [acorn::session::ask session [acorn::char::operating_point $run {A B C} 1.8 $values]]
acorn::session::stop session
