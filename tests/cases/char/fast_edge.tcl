#!/usr/bin/env tclsh
# Writes the stored ngspice session output of fast edges that tests/char.test
# reads, from the netlists that `make lib` extracts:
#   tclsh tests/cases/char/fast_edge.tcl build/views/build/extracted
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
namespace eval acorn {}
foreach part {tcl/rules.tcl tcl/network.tcl char/spice.tcl char/char.tcl char/session.tcl} {
    source [file join $root $part]
}
source [file join $root char characterise.tcl]

set extracted [lindex $argv 0]
set fine 0.00025

proc store {name lines} {
    set handle [open [file join $::here $name.out] w]
    puts $handle "* ngspice 45 session output for tests/char.test, written by fast_edge.tcl"
    puts $handle [join $lines \n]
    close $handle
}

# every ask of the characteriser's own runs is kept
rename acorn::session::ask acorn::session::ask_direct
proc acorn::session::ask {sessionVar commands} {
    upvar 1 $sessionVar session
    set lines [acorn::session::ask_direct session $commands]
    lappend ::asked {*}$lines
    return $lines
}

# each case: name, cell, corner, run kind, pin, side, slew, load
foreach {name cell corner kind pin side slew load} {
    fast_th12_null_b th12_1 tt null B {} 0.2823108 0.0005
    fast_th13_data_c th13_1 ss data C {} 0.02305058 0.0005
} {
    regexp {^([a-z0-9]+)_} $cell -> gate
    set definition [acorn::network::definition $root $gate]
    set pins [dict get $definition pins]
    set netlist [file join $extracted $cell.spice]
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set folder [file join $root build tests char-fast-$name]
    set session [acorn::session::open_cell $folder $cell $netlist $pins $corner]
    if {$kind eq "data"} {
        set run [acorn::char::data_run $definition $pin $side]
    } else {
        set run [acorn::char::null_run $definition $pin]
    }
    dict set run measured [expr {[llength [dict get $run steps]] - 1}]

    # the runs as the characteriser makes them, then the same deck at a
    # fine step
    set ::asked {}
    acorn::char::simulate session $cell $run $pins $corner $vdd $slew $load
    store $name $::asked
    lassign [acorn::char::commands $run $pins $corner $vdd $slew $load $fine] commands
    store ${name}_fine [acorn::session::ask_direct session $commands]
    acorn::session::stop session
}
