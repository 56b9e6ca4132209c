#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools comparison.tcl]

namespace eval acorn::study {
    # Each variant is a list of changes to the extracted netlist. The
    # template draws every network nfet of a gate at one width and only
    # pfet_01v8, so a set network wider than the hold network and hvt pfets
    # are measured but cannot be chosen. The larger inverter is the widest
    # that routes in every core gate: with a 0.80 um nfet, a 1.10 um pfet
    # leaves TH22 no device order that routes.
    variable variants {
        base {}
        set60 {{set 0.60}}
        set80 {{set 0.80}}
        nfet60 {{nfet 0.60}}
        inverter {{inverter 0.80 1.05}}
        zb {zb}
        inverter_zb {{inverter 0.80 1.05} zb}
        nfet60_inverter {{nfet 0.60} {inverter 0.80 1.05}}
        nfet60_inverter_zb {{nfet 0.60} {inverter 0.80 1.05} zb}
        set60_inverter_zb {{set 0.60} {inverter 0.80 1.05} zb}
        hvt {hvt}
    }
    variable undrawn {set60 set80 set60_inverter_zb hvt}
    variable point {0.1 0.005}
    variable capacitance_limit 1.25
}

# one device line of an extracted netlist: name, nodes, model, parameters
proc acorn::study::device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "acorn: device line '$line' is too short"
    }
    lassign $words name drain gate source body model
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=([-0-9.eE+]+)$} $word -> key value]} {
            error "acorn: parameter '$word' of $name is not a number"
        }
        dict set parameters $key $value
    }
    foreach key {w ad as pd ps} {
        if {![dict exists $parameters $key]} {
            error "acorn: device $name has no $key"
        }
    }
    dict create name $name drain $drain gate $gate source $source body $body model $model \
        parameters $parameters
}

proc acorn::study::line {device} {
    set words [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device body] [dict get $device model]]
    dict for {key value} [dict get $device parameters] {
        lappend words $key=[format %.6g $value]
    }
    join $words " "
}

proc acorn::study::role {device pins} {
    set nodes [list [dict get $device drain] [dict get $device source]]
    set nfet [string match *nfet* [dict get $device model]]
    if {[dict get $device gate] eq "zb"} {
        return [expr {$nfet ? "inverter_n" : "inverter_p"}]
    }
    if {!$nfet} {
        return network_p
    }
    if {[dict get $device gate] in $pins && [llength [lsearch -all -glob $nodes hold1_*]] == 0} {
        return set
    }
    return hold_n
}

# Widen a device as the layout would: area grows with the width, and the
# perimeter by twice the growth times the device's share of its diffusion.
proc acorn::study::widen {device width} {
    set parameters [dict get $device parameters]
    set old [dict get $parameters w]
    foreach side {d s} {
        set area [dict get $parameters a$side]
        set perimeter [dict get $parameters p$side]
        set share [expr {($perimeter / 2.0 - $area / $old) / $old}]
        dict set parameters a$side [expr {$area * $width / $old}]
        dict set parameters p$side [expr {$perimeter + 2.0 * $share * ($width - $old)}]
    }
    dict set parameters w $width
    dict set device parameters $parameters
}

# sides of a device that hold a diffusion of their own on zb
proc acorn::study::single_zb {device} {
    set parameters [dict get $device parameters]
    set width [dict get $parameters w]
    set sides {}
    foreach side {d s} node [list [dict get $device drain] [dict get $device source]] {
        if {$node ne "zb"} continue
        set area [dict get $parameters a$side]
        set perimeter [dict get $parameters p$side]
        if {($perimeter / 2.0 - $area / $width) / $width > 0.75} {
            lappend sides $side
        }
    }
    return $sides
}

# Drains on zb that hold a diffusion of their own are shared in pairs within
# a row, as a device order with the fewest Zb contacts draws them, and each
# of a pair keeps half its area and perimeter. An odd one out keeps its own.
# Devices are index -> device, in netlist order.
proc acorn::study::share_zb {devices} {
    set singles [dict create n {} p {}]
    dict for {index device} $devices {
        set row [expr {[string match *nfet* [dict get $device model]] ? "n" : "p"}]
        foreach side [single_zb $device] {
            dict lappend singles $row [list $index $side]
        }
    }
    dict for {row list} $singles {
        set count [expr {[llength $list] / 2 * 2}]
        foreach item [lrange $list 0 [expr {$count - 1}]] {
            lassign $item index side
            set parameters [dict get $devices $index parameters]
            dict set parameters a$side [expr {[dict get $parameters a$side] / 2.0}]
            dict set parameters p$side [expr {[dict get $parameters p$side] / 2.0}]
            dict set devices $index parameters $parameters
        }
    }
    return $devices
}

# the netlist of one variant, with the subcircuit renamed
proc acorn::study::variant {text cell name changes pins} {
    set lines {}
    set devices [dict create]
    set found 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt\\s+$cell\\s" $line]} {
            regsub "^\\.subckt\\s+$cell\\s" $line ".subckt $name " line
            set found 1
        } elseif {[regexp {^X} $line]} {
            set device [device $line]
            set role [role $device $pins]
            foreach change $changes {
                switch -- [lindex $change 0] {
                    set {
                        if {$role eq "set"} {set device [widen $device [lindex $change 1]]}
                    }
                    nfet {
                        if {$role in {set hold_n}} {set device [widen $device [lindex $change 1]]}
                    }
                    inverter {
                        if {$role eq "inverter_n"} {set device [widen $device [lindex $change 1]]}
                        if {$role eq "inverter_p"} {set device [widen $device [lindex $change 2]]}
                    }
                    zb {}
                    hvt {
                        if {[dict get $device model] eq "sky130_fd_pr__pfet_01v8"} {
                            dict set device model sky130_fd_pr__pfet_01v8_hvt
                        }
                    }
                    default {error "acorn: unknown change '$change'"}
                }
            }
            dict set devices [llength $lines] $device
        }
        lappend lines $line
    }
    if {!$found} {
        error "acorn: the netlist has no subcircuit $cell"
    }
    if {"zb" in $changes} {
        set devices [share_zb $devices]
    }
    dict for {index device} $devices {
        lset lines $index [line $device]
    }
    join $lines \n
}

proc acorn::study::run {folder cell netlist corner} {
    variable variants
    variable point
    if {![regexp {^([a-z0-9]+)_(\d+)$} $cell -> gate]} {
        error "acorn: '$cell' is not a cell name"
    }
    if {![file exists $netlist]} {
        error "acorn: no netlist $netlist"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    file mkdir $folder
    set pins [dict get [acorn::network::definition $::root $gate] pins]
    set cells {}
    set index 0
    dict for {name changes} $variants {
        set path [file join $folder ${cell}_$name.spice]
        set handle [open $path w]
        puts $handle [variant $text $cell ${cell}_$name $changes $pins]
        close $handle
        lappend cells [acorn::compare::cell v$index ${cell}_$name $path $gate]
        incr index
    }
    set acorn::compare::points [list $point]
    lassign [acorn::compare::deck $cells $corner] deck plans
    set values [acorn::spice::run $folder $deck]
    set rows {}
    foreach item $cells name [dict keys $variants] {
        set figures [acorn::compare::figures $item $plans $values $corner]
        set data [acorn::compare::worst $figures data 0]
        set null [acorn::compare::worst $figures null 0]
        set pinCaps {}
        dict for {pin pair} [dict get $figures capacitance] {
            lappend pinCaps $pin [tcl::mathfunc::max {*}$pair]
        }
        lappend rows [list $cell $name $corner [dict get $data delay] [dict get $null delay] \
            [dict get $figures cycle 0] $pinCaps [dict get $figures leakage 0_low]]
    }
    return $rows
}

# rows {cell variant corner data null energy {pin capacitance ...} leakage}
proc acorn::study::read_rows {paths} {
    set rows {}
    foreach path $paths {
        if {![file exists $path]} {
            error "acorn: no study rows $path"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach line [split [string trim $text] \n] {
            if {[catch {llength $line} count] || $count != 8} {
                error "acorn: '$line' in $path is not a study row"
            }
            foreach field [concat [lrange $line 3 5] [lindex $line 7]] {
                if {![string is double -strict $field]} {
                    error "acorn: '$field' in $path is not a number"
                }
            }
            lappend rows $line
        }
    }
    return $rows
}

# The choice for one gate: the drawable variant with the least slowest arc
# at ss that beats the base there and raises no pin's capacitance by more
# than a quarter; the base when none does. Ties go to the earlier variant.
proc acorn::study::choose {rows cell} {
    variable capacitance_limit
    variable undrawn
    set base {}
    foreach row $rows {
        lassign $row rowCell name corner
        if {$rowCell eq $cell && $name eq "base" && $corner eq "ss"} {set base $row}
    }
    if {$base eq ""} {
        error "acorn: no base row of $cell at ss"
    }
    set baseWorst [expr {max([lindex $base 3], [lindex $base 4])}]
    set best base
    set bestWorst $baseWorst
    foreach row $rows {
        lassign $row rowCell name corner data null energy caps
        if {$rowCell ne $cell || $corner ne "ss" || $name eq "base" || $name in $undrawn} continue
        set worst [expr {max($data, $null)}]
        set within 1
        foreach {pin capacitance} $caps {
            set baseCap [dict get [lindex $base 6] $pin]
            if {$capacitance > $capacitance_limit * $baseCap} {set within 0}
        }
        if {$within && $worst < $bestWorst} {
            set best $name
            set bestWorst $worst
        }
    }
    list $best $bestWorst $baseWorst
}

proc acorn::study::table {rows} {
    variable variants
    set gates {}
    foreach row $rows {
        if {[lindex $row 0] ni $gates} {
            lappend gates [lindex $row 0]
        }
    }
    set lines {}
    foreach cell $gates {
        set title $cell
        lappend lines $title [string repeat ~ [string length $title]] ""
        lappend lines ".. csv-table:: $cell variants at 0.1 ns and 5 fF: slowest DATA and NULL arc in ps, cycle energy in fJ, largest pin capacitance in fF" \
            "   :header: \"variant\", \"DATA tt\", \"NULL tt\", \"DATA ss\", \"NULL ss\", \"worst ss\", \"cycle tt\", \"cycle ss\", \"pin tt\", \"pin ratio\"" ""
        set found [dict create]
        foreach row $rows {
            lassign $row rowCell name corner
            if {$rowCell eq $cell} {dict set found [list $name $corner] $row}
        }
        lassign [choose $rows $cell] chosen
        set baseCaps [lindex [dict get $found [list base tt]] 6]
        foreach name [dict keys $variants] {
            foreach corner {tt ss} {
                if {![dict exists $found [list $name $corner]]} {
                    error "acorn: no row of $cell $name at $corner"
                }
            }
            lassign [dict get $found [list $name tt]] - - - dataTT nullTT energyTT capsTT
            lassign [dict get $found [list $name ss]] - - - dataSS nullSS energySS
            set most 0
            set ratio 0
            foreach {pin capacitance} $capsTT {
                set most [expr {max($most, $capacitance)}]
                set ratio [expr {max($ratio, $capacitance / [dict get $baseCaps $pin])}]
            }
            set worst [format %.1f [expr {max($dataSS, $nullSS)}]]
            set label $name
            if {$name in $acorn::study::undrawn} {
                set label "$name (not drawn)"
            }
            if {$name eq $chosen} {
                set label "**$name**"
                set worst "**$worst**"
            }
            lappend lines "   [join [list $label [format %.1f $dataTT] [format %.1f $nullTT] \
                [format %.1f $dataSS] [format %.1f $nullSS] $worst [format %.1f $energyTT] \
                [format %.1f $energySS] [format %.2f $most] [format %.3f $ratio]] {, }]"
        }
        lappend lines ""
        if {$chosen eq "base"} {
            lappend lines "No variant of $cell beats the drawn cell's slowest arc at ss within the capacitance bound." ""
        } else {
            lappend lines "The chosen variant of $cell is $chosen (in bold)." ""
        }
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "study: usage: study.tcl run FOLDER CELL NETLIST CORNER | table ROWS..."
    if {[catch {
        switch -- [lindex $argv 0] {
            run {
                if {[llength $argv] != 5} {error $usage}
                lassign $argv - folder cell netlist corner
                set rows [acorn::study::run $folder $cell $netlist $corner]
                set handle [open [file join $folder rows.tmp] w]
                puts $handle [join $rows \n]
                close $handle
                file rename -force [file join $folder rows.tmp] [file join $folder rows]
            }
            table {
                if {[llength $argv] < 2} {error $usage}
                puts [acorn::study::table [acorn::study::read_rows [lrange $argv 1 end]]]
            }
            default {error $usage}
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
