#!/usr/bin/env tclsh
# Writes the second simulation of one NULL-wait arc that tests/null_wait.test
# holds against the bench, from the netlist that `make lib` extracts:
#   tclsh tests/cases/null_wait/second.tcl build/views/build/extracted/th34w2_1.spice
# TH34w2's A at tt, 0.1 ns and 5 fF, written out by hand as one plain deck:
# A, B, C and D rise and B, C and D fall one spacing apart with 0.05 ns
# edges, A falls 1 us after D, and the whole run takes 20 ps steps.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set netlist [file normalize [lindex $argv 0]]

set vdd 1.8
set walk [expr {0.05 / 0.6}]
set ramp [expr {0.1 / 0.6}]
set spacing [expr {$walk + 0.6 + 24.0 * 0.005}]
set rises {}
set time 0.1
foreach pin {A B C D} {
    dict set rises $pin $time
    set time [expr {$time + $spacing}]
}
set falls {}
foreach pin {B C D} {
    dict set falls $pin $time
    set time [expr {$time + $spacing}]
}
set edge [expr {[dict get $falls D] + 1000.0}]
dict set falls A $edge
set stop [expr {$edge + $ramp + 0.6 + 24.0 * 0.005 + 0.05}]

set lines [list "* second simulation of th34w2_1 A after 1 us NULL, tt" \
    ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".include $netlist" ".temp 25" "vpwr VPWR 0 $vdd" "vgnd VGND 0 0"]
foreach pin {A B C D} {
    set rise [dict get $rises $pin]
    set fall [dict get $falls $pin]
    set width [expr {$pin eq "A" ? $ramp : $walk}]
    lappend lines [format "v%s %s 0 pwl(0 0 %.6gn 0 %.6gn %g %.6gn %g %.6gn 0)" [string tolower $pin] $pin \
        $rise [expr {$rise + $walk}] $vdd $fall $vdd [expr {$fall + $width}]]
}
lappend lines "cload Z 0 5f" "xdut A B C D Z VPWR VGND th34w2_1" \
    [format ".tran 20p %.6gn 0 20p" $stop] \
    [format ".meas tran m_zpre find v(z) at=%.6gn" $edge] \
    [format ".meas tran m_delay trig v(a) val=0.9 td=%.6gn fall=1 targ v(z) val=0.9 td=%.6gn fall=1" $edge $edge] \
    ".end"

set folder [file join $root build tests null-wait-second]
file mkdir $folder
set handle [open [file join $folder deck.sp] w]
puts $handle [join $lines \n]
close $handle
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1"
close $handle
cd $folder
exec ngspice -b deck.sp > run.log 2>@1
set handle [open run.log r]
set kept {}
foreach line [split [read $handle] \n] {
    if {[regexp {^(m_\w+)\s*=} $line]} {lappend kept $line}
}
close $handle
set handle [open [file join $here second_th34w2_a.out] w]
puts $handle "* ngspice 45 output of the second simulation for tests/null_wait.test, written by second.tcl"
puts $handle [join $kept \n]
close $handle
