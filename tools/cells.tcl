#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl acorn.tcl]

set which [lindex $argv 0]
if {[llength $argv] != 1 || $which ni {drawn release}} {
    puts stderr "cells: usage: cells.tcl drawn|release"
    exit 2
}
puts [join [set acorn::$which] " "]
