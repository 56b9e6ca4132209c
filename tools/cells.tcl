#!/usr/bin/env tclsh
# prints a cell list of the library: drawn or release
set root [file dirname [file dirname [file normalize [info script]]]]
set handle [open [file join $root tcl acorn.tcl] r]
set text [read $handle]
close $handle
set which [lindex $argv 0]
if {$which ni {drawn release}} {
    puts stderr "cells: usage: cells.tcl drawn|release"
    exit 2
}
set pattern "variable $which \\{(\[^\}\]*)\\}"
if {![regexp $pattern $text -> cells]} {
    puts stderr "cells: no '$which' list in tcl/acorn.tcl"
    exit 1
}
puts [join [regexp -all -inline {\S+} $cells] " "]
