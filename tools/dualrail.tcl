#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
source [file join $root tcl rules.tcl]
source [file join $root tcl network.tcl]

namespace eval dualrail {}

# set on the function, reset when every input is NULL, else held
proc dualrail::step {definition inputs z} {
    if {[acorn::network::reference_true $definition $inputs]} {
        return 1
    }
    foreach pin [dict get $definition pins] {
        if {[dict get $inputs $pin]} {
            return $z
        }
    }
    return 0
}

proc dualrail::outputs {case rails state} {
    set next {}
    dict for {output built} [dict get $case outputs] {
        lassign $built gate mapping
        set definition [acorn::network::definition $::root $gate]
        set inputs {}
        foreach pin [dict get $definition pins] {
            if {![dict exists $mapping $pin]} {
                error "dualrail: $output maps no rail to pin $pin of $gate"
            }
            dict set inputs $pin [dict get $rails [dict get $mapping $pin]]
        }
        dict set next $output [step $definition $inputs [dict get $state $output]]
    }
    return $next
}

proc dualrail::null_state {case} {
    set state {}
    foreach output [dict keys [dict get $case outputs]] {
        dict set state $output 0
    }
    return $state
}

# Each DATA row is reached from NULL with each input arriving alone first,
# when the outputs must stay NULL, and left with each input leaving alone
# first, when they must hold DATA.
proc dualrail::check {case} {
    foreach key {inputs outputs table} {
        if {![dict exists $case $key]} {
            error "dualrail: the case has no '$key'"
        }
    }
    set inputs [dict get $case inputs]
    set outputNames [dict keys [dict get $case outputs]]
    covered $inputs $outputNames [dict get $case table]
    set mismatches {}
    foreach row [dict get $case table] {
        set data {}
        set index 0
        foreach input $inputs {
            foreach rail {0 1} {
                dict set data $input$rail [expr {[lindex $row $index] eq "D"}]
                incr index
            }
        }
        set expected {}
        foreach output $outputNames {
            dict set expected $output [expr {[lindex $row $index] eq "D"}]
            incr index
        }
        foreach first $inputs {
            set state [null_state $case]
            set rails [Rails $inputs]
            set rails [dict merge $rails [Only $data $first]]
            set state [outputs $case $rails $state]
            if {$state ne [null_state $case]} {
                lappend mismatches "$row: $first alone gives $state"
            }
            set rails $data
            set state [outputs $case $rails $state]
            if {$state ne $expected} {
                lappend mismatches "$row: DATA gives $state"
            }
            set rails [dict merge $rails [Only [Rails $inputs] $first]]
            set state [outputs $case $rails $state]
            if {$state ne $expected} {
                lappend mismatches "$row: $first leaving first gives $state"
            }
            set state [outputs $case [Rails $inputs] $state]
            if {$state ne [null_state $case]} {
                lappend mismatches "$row: NULL gives $state"
            }
        }
    }
    return [lsort -unique $mismatches]
}

# one row for each input combination
proc dualrail::covered {inputs outputNames table} {
    if {[llength $table] == 0} {
        error "dualrail: the table has no rows"
    }
    set seen [dict create]
    foreach row $table {
        if {[llength $row] != 2 * [llength $inputs] + [llength $outputNames]} {
            error "dualrail: table row '$row' has [llength $row] columns"
        }
        foreach mark $row {
            if {$mark ni {D X}} {
                error "dualrail: '$mark' in row '$row' is neither D nor X"
            }
        }
        set values {}
        set index 0
        foreach input $inputs {
            set pair [lrange $row $index [expr {$index + 1}]]
            switch -- $pair {
                {D X} {lappend values $input=0}
                {X D} {lappend values $input=1}
                default {error "dualrail: row '$row' puts input $input on [expr {$pair eq {D D} ? {both rails} : {neither rail}}]"}
            }
            incr index 2
        }
        if {[dict exists $seen $values]} {
            error "dualrail: input [join $values { }] has two rows"
        }
        dict set seen $values 1
    }
    foreach vector [acorn::network::vectors $inputs] {
        set values [lmap {input value} $vector {string cat $input = $value}]
        if {![dict exists $seen $values]} {
            error "dualrail: no row for input [join $values { }]"
        }
    }
}

proc dualrail::read_case {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set kept [lmap line $lines {expr {[string match "#*" [string trim $line]] ? [continue] : $line}}]
    set case [join $kept \n]
    if {[catch {dict size $case}]} {
        error "dualrail: $path is not a case of inputs, outputs and table"
    }
    return $case
}

proc dualrail::Rails {inputs} {
    set rails {}
    foreach input $inputs {
        dict set rails ${input}0 0
        dict set rails ${input}1 0
    }
    return $rails
}

proc dualrail::Only {rails input} {
    dict filter $rails key ${input}0 ${input}1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "dualrail: usage: dualrail.tcl CASE..."
        exit 2
    }
    set failed 0
    foreach path $argv {
        if {[catch {
            set mismatches [dualrail::check [dualrail::read_case $path]]
        } message]} {
            puts stderr $message
            exit 1
        }
        puts "[file tail $path]: [llength $mismatches] mismatches"
        foreach line $mismatches {puts "  $line"}
        if {[llength $mismatches] > 0} {set failed 1}
    }
    exit $failed
}
