#!/usr/bin/env tclsh
# runs every tests/*.test in its own tclsh and sums the results
set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses.txt]]} {
    set handle [open [file join $here misses.txt] r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

set passed 0
set failed 0
set listed {}
set unexpected {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        lappend unexpected [file tail $file]
        continue
    }
    incr passed $pass
    incr failed $fail
    foreach {- name} [regexp -all -inline {==== (\S+) .* FAILED} $output] {
        if {$name in $misses} {
            lappend listed $name
        } else {
            lappend unexpected $name
        }
    }
}
if {[llength $listed] > 0} {
    puts "listed misses: [join $listed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
