#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
source [file join $root tcl abut.tcl]
source [file join $root tcl slices connect.tcl]

lassign $argv out slice bits
if {[llength $argv] != 3} {
    puts stderr "slice_cdl: usage: slice_cdl.tcl OUT SLICE BITS"
    exit 2
}
if {[catch {
    set n [acorn::slices::check $slice $bits]
    set orders [dict create]
    foreach instance [acorn::slices::bit $slice] {
        set leaf [lindex $instance 1]
        set path [file join $root cdl $leaf.cdl]
        if {![file exists $path]} {
            error "acorn: no schematic cdl/$leaf.cdl"
        }
        dict set orders $leaf [acorn::abut::cdl_ports $path $leaf]
    }
    set text [acorn::slices::cdl $slice $n $orders]
    file mkdir [file join $out cdl]
    set work [file join $out build work $slice${n}_cdl]
    file mkdir $work
    set handle [open [file join $work $slice$n.cdl] w]
    puts $handle $text
    close $handle
    file rename -force [file join $work $slice$n.cdl] [file join $out cdl $slice$n.cdl]
    file delete -force $work
} message]} {
    puts stderr "slice_cdl: $message"
    exit 1
}
