namespace eval acorn::slices {
    variable folder [file dirname [file normalize [info script]]]
    variable bit_nets {A0 A1 B0 B1 CI0 CI1 CO0 CO1 S0 S1}
    variable kinds {fa}
}

proc acorn::slices::check {slice bits} {
    variable kinds
    if {$slice ni $kinds} {
        error "acorn: unknown slice '$slice' (slices: [join $kinds {, }])"
    }
    if {![string is digit -strict $bits] || [scan $bits %d] < 1} {
        error "acorn: bit count '$bits' is not a whole number from 1 up"
    }
    scan $bits %d
}

# instances of one bit as {name cell orientation {pin net ...}}
proc acorn::slices::bit {slice {path ""}} {
    variable folder
    variable bit_nets
    if {$path eq ""} {
        set path [file join $folder $slice.list]
    }
    if {[catch {open $path r} handle]} {
        error "acorn: no connection list [file tail $path] for slice '$slice'"
    }
    set text [read $handle]
    close $handle
    set instances {}
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name cell orientation
        if {[llength $fields] < 5 || $orientation ni {R0 MY}} {
            error "acorn: [file tail $path] line $number is not 'instance cell R0|MY pin=net ...'"
        }
        if {$name in $names} {
            error "acorn: [file tail $path] line $number repeats instance '$name'"
        }
        lappend names $name
        set pins {}
        foreach pair [lrange $fields 3 end] {
            if {![regexp {^([A-Za-z]\w*)=(\w+)$} $pair -> pin net] || [dict exists $pins $pin]} {
                error "acorn: [file tail $path] line $number has a bad connection '$pair'"
            }
            if {$net ni $bit_nets} {
                error "acorn: [file tail $path] line $number names '$net', which is not a net of the bit"
            }
            dict set pins $pin $net
        }
        lappend instances [list $name $cell $orientation $pins]
    }
    if {[llength $instances] == 0} {
        error "acorn: [file tail $path] holds no instance"
    }
    return $instances
}

# the macro net of a bit net in bit i of n
proc acorn::slices::net {net i n} {
    switch -- $net {
        CI0 - CI1 {
            set rail [string index $net end]
            expr {$i == 0 ? "CI$rail" : "C$rail\[$i\]"}
        }
        CO0 - CO1 {
            set rail [string index $net end]
            expr {$i == $n - 1 ? "CO$rail" : "C$rail\[[expr {$i + 1}]\]"}
        }
        default {
            return "$net\[$i\]"
        }
    }
}

# macro ports in schematic order
proc acorn::slices::ports {n} {
    set ports {}
    foreach bus {A0 A1 B0 B1} {
        for {set i 0} {$i < $n} {incr i} {lappend ports "$bus\[$i\]"}
    }
    lappend ports CI0 CI1
    foreach bus {S0 S1} {
        for {set i 0} {$i < $n} {incr i} {lappend ports "$bus\[$i\]"}
    }
    lappend ports CO0 CO1 VPWR VGND
}

proc acorn::slices::cdl {slice n pinOrders {path ""}} {
    set cell $slice$n
    set lines [list "* $cell: $n-bit dual-rail ripple adder of $slice bit slices" \
                   "* written by tools/slice_cdl.tcl from tcl/slices/$slice.list; do not edit" \
                   ".subckt $cell [join [ports $n] { }]"]
    for {set i 0} {$i < $n} {incr i} {
        foreach instance [bit $slice $path] {
            lassign $instance name leaf orientation pins
            if {![dict exists $pinOrders $leaf]} {
                error "acorn: no port list of '$leaf'"
            }
            set nets {}
            foreach port [dict get $pinOrders $leaf] {
                if {$port in {VPWR VGND}} {
                    lappend nets $port
                } elseif {[dict exists $pins $port]} {
                    lappend nets [net [dict get $pins $port] $i $n]
                } else {
                    error "acorn: the $slice list leaves pin $port of $leaf unconnected"
                }
            }
            if {[dict size $pins] != [llength $nets] - 2} {
                error "acorn: the $slice list names a pin that $leaf does not have"
            }
            lappend lines "Xbit${i}_$name [join $nets { }] $leaf"
        }
    }
    lappend lines ".ends $cell"
    join $lines \n
}

# macro pin layers: per-bit pins on met3, carries on met2; none for a leaf
proc acorn::slices::pin_layers {cell} {
    variable kinds
    set layers [dict create]
    foreach kind $kinds {
        if {![regexp "^${kind}(\\d+)\$" $cell -> bits]} continue
        foreach port [ports $bits] {
            if {$port in {VPWR VGND}} continue
            dict set layers $port [expr {[string match {C[IO]*} $port] ? "met2" : "met3"}]
        }
    }
    return $layers
}
