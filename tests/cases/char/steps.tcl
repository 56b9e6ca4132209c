#!/usr/bin/env tclsh
# Writes steps.txt, the slews of the first side state of every arc of the
# drawn cells at the three least loads and every input slew, at each step of
# the survey, for tests/char.test. Two cells run at once:
#   tclsh tests/cases/char/steps.tcl build/views/build/extracted
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
namespace eval acorn {}
foreach part {tcl/acorn.tcl char/spice.tcl char/char.tcl char/session.tcl} {
    source [file join $root $part]
}
source [file join $root char characterise.tcl]

# steps in ns, the last one the reference
set steps {0.02 0.01 0.005 0.0025 0.001}

# one cell at one corner, printed as lines
proc survey {extracted cell corner} {
    global root steps
    regexp {^([a-z0-9]+)_(\d+)$} $cell -> gate drive
    set definition [acorn::network::definition $root $gate]
    set pins [dict get $definition pins]
    set netlist [file join $extracted $cell.spice]
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set folder [file join $root build tests char-steps-$cell-$corner]
    set session [acorn::session::open_cell $folder $cell $netlist $pins $corner]
    set slews [acorn::char::slew_index]
    set loads [lrange [acorn::char::load_index $drive] 0 2]
    foreach pin $pins {
        set side [lindex [acorn::char::side_states $definition $pin] 0]
        foreach run [list [acorn::char::data_run $definition $pin $side] [acorn::char::null_run $definition $pin]] {
            dict set run measured [expr {[llength [dict get $run steps]] - 1}]
            foreach slew $slews row [iota [llength $slews]] {
                foreach load $loads column [iota [llength $loads]] {
                    set read {}
                    foreach step $steps {
                        lassign [acorn::char::commands $run $pins $corner $vdd $slew $load $step] commands
                        set values [acorn::session::measures [acorn::session::ask session $commands] $cell]
                        acorn::session::complete $values m_slew $cell
                        lappend read [format %.5g [expr {[dict get $values m_slew] * 1e12}]]
                    }
                    puts [list $cell $corner [dict get $run kind] $pin $row $column {*}$read]
                }
            }
        }
    }
    acorn::session::stop session
}

proc iota {count} {
    set numbers {}
    for {set i 0} {$i < $count} {incr i} {lappend numbers $i}
    return $numbers
}

if {[llength $argv] == 3} {
    survey {*}$argv
    exit 0
}

# cells of one size run side by side
proc size {cell} {
    llength [dict get [acorn::network::definition $::root [regsub {_[0-9]+$} $cell {}]] pins]
}

set extracted [file normalize [lindex $argv 0]]
set cells [lsort -decreasing -command {apply {{a b} {expr {[size $a] - [size $b]}}}} [lsort $acorn::drawn]]
set jobs {}
foreach corner {tt ss} {
    foreach cell $cells {lappend jobs [list $cell $corner]}
}
set lines {}
foreach {first second} $jobs {
    set channels {}
    foreach job [list $first $second] {
        if {$job eq ""} continue
        lappend channels [open "|[list [info nameofexecutable] [info script] $extracted {*}$job] 2>@stderr" r]
    }
    foreach channel $channels {
        lappend lines {*}[split [string trimright [read $channel] \n] \n]
        close $channel
    }
}
set handle [open [file join $here steps.txt] w]
puts $handle "# slews in ps at steps of [join [lmap step $steps {expr {$step * 1e3}}] {, }] ps, written by steps.tcl"
puts $handle "# cell corner kind pin slew-index load-index slews..."
puts $handle [join $lines \n]
close $handle
