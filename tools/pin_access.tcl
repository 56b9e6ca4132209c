#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
source [file join $root tcl rules.tcl]
source [file join $root tcl abut.tcl]
source [file join $root tcl slices connect.tcl]

namespace eval pins {
    # positions are compared in grid steps
    variable tolerance 0.001
}

proc pins::fail {message} {
    return -code error -errorcode PINS "pin_access: $message"
}

proc pins::rule {key} {
    acorn::rules::get $key
}

# A macro as {size {w h} pins {name {{layer x1 y1 x2 y2} ...}} obs {...}}
proc pins::read_lef {path} {
    if {![file isfile $path] || [catch {open $path r} handle]} {
        fail "no LEF $path"
    }
    set lines [split [read $handle] \n]
    close $handle
    set name [file tail $path]
    set macro ""
    set size {}
    set pins [dict create]
    set obs {}
    set section ""
    set pin ""
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "$name line $number"
        if {$macro eq ""} {
            if {[regexp {^MACRO (\S+)$} $line -> macro]} continue
            if {[regexp {^(VERSION|NOWIREEXTENSIONATPIN|DIVIDERCHAR|BUSBITCHARS) } $line]} continue
            fail "$where is not a LEF header line: '$line'"
        }
        if {[regexp {^SIZE ([-0-9.]+) BY ([-0-9.]+) ;$} $line -> width height]} {
            set size [list $width $height]
        } elseif {[regexp {^PIN (\S+)$} $line -> pin]} {
            set section pin
            set layer ""
            dict set pins $pin {}
        } elseif {$line eq "OBS"} {
            set section obs
            set layer ""
        } elseif {[regexp {^LAYER (\S+) ;$} $line -> layer]} {
            if {$section eq ""} {
                fail "$where has a LAYER outside a PIN or OBS"
            }
        } elseif {[regexp {^RECT } $line]} {
            if {![regexp {^RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;$} $line -> x1 y1 x2 y2]
                || ![string is double -strict $x1] || ![string is double -strict $y1]
                || ![string is double -strict $x2] || ![string is double -strict $y2]} {
                fail "$where is not a rectangle: '$line'"
            }
            if {$layer eq ""} {
                fail "$where has a RECT with no LAYER"
            }
            set shape [list $layer $x1 $y1 $x2 $y2]
            if {$section eq "pin"} {
                dict lappend pins $pin $shape
            } else {
                lappend obs $shape
            }
        } elseif {[regexp {^END (\S+)$} $line -> ended]} {
            if {$section eq "pin" && $ended eq $pin} {
                set section ""
            } elseif {$ended eq $macro} {
                if {[llength $size] != 2} {
                    fail "$name has no SIZE"
                }
                return [dict create name $macro size $size pins $pins obs $obs]
            } elseif {$ended ne "LIBRARY"} {
                fail "$where ends '$ended', which is not open"
            }
        } elseif {$line eq "END"} {
            if {$section eq "obs"} {
                set section ""
            }
        } elseif {[regexp {^(CLASS|FOREIGN|ORIGIN|SYMMETRY|SITE|DIRECTION|USE|SHAPE|PORT|ANTENNA\S*) } $line]
                  || $line eq "PORT"} {
        } else {
            fail "$where is not read: '$line'"
        }
    }
    fail "$name ends before END $macro"
}

proc pins::on_grid {value offset pitch} {
    variable tolerance
    set steps [expr {($value - $offset) / $pitch}]
    expr {abs($steps - round($steps)) * $pitch < $tolerance}
}

proc pins::overlaps {a1 a2 b1 b2} {
    expr {$a1 < $b2 && $b1 < $a2}
}

# every shape of the macro on a layer other than the pin's own shape
proc pins::others {macro layer skip} {
    set found {}
    dict for {name shapes} [dict get $macro pins] {
        foreach shape $shapes {
            if {$shape eq $skip} continue
            if {[lindex $shape 0] eq $layer} {
                lappend found $shape
            }
        }
    }
    foreach shape [dict get $macro obs] {
        if {[lindex $shape 0] eq $layer} {
            lappend found $shape
        }
    }
    return $found
}

# Faults of one leaf pin as {kind reason}: off_track or unreachable.
proc pins::leaf_pin {macro pin} {
    variable tolerance
    lassign [dict get $macro size] width height
    set shapes [lsearch -all -inline -index 0 [dict get $macro pins $pin] met2]
    if {[llength $shapes] == 0} {
        return {unreachable "no met2 shape"}
    }
    if {[llength $shapes] > 1} {
        return [list unreachable "[llength $shapes] met2 shapes, one is allowed"]
    }
    set shape [lindex $shapes 0]
    lassign $shape - x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    set edge [rule pin_edge]
    if {![on_grid $centre [rule m2_offset] [rule m2_pitch]]} {
        return [list off_track [format "centre x = %.3f um is not on a met2 track" $centre]]
    }
    if {$x2 - $x1 < [rule pin_width] - $tolerance} {
        return [list off_track [format "%.3f um wide, less than %.3f um" [expr {$x2 - $x1}] [rule pin_width]]]
    }
    if {$y1 < $edge - $tolerance} {
        return [list off_track [format "%.3f um from the bottom edge, less than %.3f um" $y1 $edge]]
    }
    if {$height - $y2 < $edge - $tolerance} {
        return [list off_track [format "%.3f um from the top edge, less than %.3f um" [expr {$height - $y2}] $edge]]
    }

    # met2 along the track towards both edges
    set space [rule m2_space]
    foreach other [others $macro met2 $shape] {
        lassign $other - ox1 oy1 ox2 oy2
        if {![overlaps [expr {$x1 - $space}] [expr {$x2 + $space}] $ox1 $ox2]} continue
        if {$oy1 >= $y2} {
            return [list unreachable [format "met2 at y = %.3f um lies on its track towards the top edge" $oy1]]
        }
        if {$oy2 <= $y1} {
            return [list unreachable [format "met2 at y = %.3f um lies on its track towards the bottom edge" $oy2]]
        }
        return [list unreachable "met2 overlaps its track beside the pin"]
    }

    # a free met3 track over the pin
    set half [expr {[rule m3_width] / 2.0}]
    set reach [rule pin_met3_reach]
    set crossed 0
    for {set index 0} {[acorn::rules::m3_track $index] < $height} {incr index} {
        set y [acorn::rules::m3_track $index]
        if {$y - $reach < $y1 - $tolerance || $y + $reach > $y2 + $tolerance} continue
        incr crossed
        set blocked 0
        foreach other [others $macro met3 {}] {
            lassign $other - ox1 oy1 ox2 oy2
            if {[overlaps [expr {$y - $half}] [expr {$y + $half}] $oy1 $oy2]} {
                set blocked 1
            }
        }
        if {!$blocked} {
            return {}
        }
    }
    if {$crossed == 0} {
        return {unreachable "crosses no met3 track"}
    }
    return {unreachable "every met3 track over it is taken"}
}

# Faults of one macro pin: carries on met2 at an edge, the rest on a met3
# track of their own bit reaching their side edge.
proc pins::macro_pin {macro pin} {
    variable tolerance
    lassign [dict get $macro size] width height
    set shapes [dict get $macro pins $pin]
    set carry [string match {C[IO]*} $pin]
    set layer [expr {$carry ? "met2" : "met3"}]
    set own [lsearch -all -inline -index 0 $shapes $layer]
    if {[llength $own] != 1} {
        return [list unreachable "[llength $own] $layer shapes, one is needed"]
    }
    set shape [lindex $own 0]
    lassign $shape - x1 y1 x2 y2
    if {$carry} {
        set centre [expr {($x1 + $x2) / 2.0}]
        if {![on_grid $centre [rule m2_offset] [rule m2_pitch]]} {
            return [list off_track [format "centre x = %.3f um is not on a met2 track" $centre]]
        }
        set edge [expr {[string match CI* $pin] ? $y1 : $height - $y2}]
        if {abs($edge) > $tolerance} {
            return [list unreachable [format "%.3f um short of its edge" $edge]]
        }
        return {}
    }
    if {![regexp {\[(\d+)\]$} $pin -> bit]} {
        return {unreachable "no bit index"}
    }
    set pitch [acorn::rules::height]
    set centre [expr {($y1 + $y2) / 2.0}]
    if {![on_grid $centre [rule m3_offset] [rule m3_pitch]]
        || $y1 < $bit * $pitch - $tolerance || $y2 > ($bit + 1) * $pitch + $tolerance} {
        return [list off_track [format "centre y = %.3f um is not on a met3 track of bit %d" $centre $bit]]
    }
    set output [string match S* $pin]
    set gap [expr {$output ? $width - $x2 : $x1}]
    if {abs($gap) > $tolerance} {
        return [list unreachable [format "%.3f um short of the %s edge" $gap [expr {$output ? "right" : "left"}]]]
    }
    return {}
}

# ports a cell must have: the schematic's, or the connection list's
proc pins::required {cell} {
    if {[regexp {^([a-z]+)([0-9]+)$} $cell -> slice bits]} {
        acorn::slices::check $slice $bits
        return [acorn::slices::ports $bits]
    }
    set path [file join $::root cdl $cell.cdl]
    if {![file exists $path]} {
        fail "no schematic cdl/$cell.cdl for $cell"
    }
    acorn::abut::cdl_ports $path $cell
}

# faults of every cell, as {cell pin kind reason}
proc pins::check {folder cells} {
    set faults {}
    foreach cell $cells {
        set path [file join $folder lef $cell.lef]
        if {![file exists $path]} {
            fail "$cell has no LEF in $folder/lef"
        }
        set macro [read_lef $path]
        if {[dict get $macro name] ne $cell} {
            fail "$path holds macro [dict get $macro name], not $cell"
        }
        dict for {pin shapes} [dict get $macro pins] {
            if {[llength $shapes] == 0} {
                fail "pin $pin of $cell has no shape"
            }
        }
        set slice [regexp {^[a-z]+[0-9]+$} $cell]
        foreach pin [required $cell] {
            if {$pin in {VPWR VGND}} continue
            if {![dict exists $macro pins $pin]} {
                lappend faults [list $cell $pin unreachable "missing from the LEF"]
                continue
            }
            set found [expr {$slice ? [macro_pin $macro $pin] : [leaf_pin $macro $pin]}]
            if {$found ne ""} {
                lappend faults [list $cell $pin {*}$found]
            }
        }
    }
    return $faults
}

# port list of a subcircuit in a SPICE netlist, continuation lines joined
proc pins::netlist_ports {path cell} {
    if {![file isfile $path] || [catch {open $path r} handle]} {
        fail "no netlist $path"
    }
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    fail "$path has no subcircuit $cell"
}

# The sign-off bench hands over fa4's extracted netlist, whose ports must be
# the connection list's, so the LEF is held to the circuit that is judged.
proc pins::same_ports {cell netlist} {
    set listed [required $cell]
    set found [netlist_ports $netlist $cell]
    if {$found ne $listed} {
        fail "the ports of $cell in [file tail $netlist] are not those of its connection list"
    }
}

proc pins::report {faults} {
    set counts [dict create off_track 0 unreachable 0]
    set lines {}
    foreach fault $faults {
        lassign $fault cell pin kind reason
        dict incr counts $kind
        lappend lines "# $cell $pin $kind: $reason"
    }
    lappend lines "off_track = [dict get $counts off_track]" "unreachable = [dict get $counts unreachable]"
    join $lines \n
}

proc pins::main {arguments} {
    if {[llength $arguments] < 1} {
        return -code error -errorcode {PINS USAGE} "pin_access: usage: pin_access.tcl VIEWS \[CELL ...\]"
    }
    set folder [lindex $arguments 0]
    set cells [lrange $arguments 1 end]
    if {[llength $cells] == 0} {
        set text [exec [info nameofexecutable] [file join $::root tools cells.tcl] drawn]
        set cells [concat $text fa4]
    }
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        foreach cell $cells {
            if {[regexp {^[a-z]+[0-9]+$} $cell]} {
                same_ports $cell $::env(SIGNOFF_NETLIST)
            }
        }
    }
    puts [report [check $folder $cells]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pins::main $argv} message options]} {
        puts stderr $message
        exit [expr {[dict get $options -errorcode] eq {PINS USAGE} ? 2 : 1}]
    }
}
