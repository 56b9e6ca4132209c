#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
foreach part {char/spice.tcl char/session.tcl} {
    source [file join $root $part]
}

namespace eval zb {
    variable current 2e-6
    variable kit sky130A

    # walk edges and step spacing, in ns
    variable edge 0.05
    variable spacing 2.0
    variable first_step 1.0
    variable timestep 0.005

    # the held state: Z and zb within this fraction of VDD of their rails
    variable rail_margin 0.10

    # current window of the hand check, in flip times
    variable window 3.0
    variable flip_tolerance 0.30
    variable shift_factor 2.0

    variable parameters {vds cgg cgd cgs cdg cdd cds csg csd css cgdo cgso cgbo capbd capbs}

    variable runs [file join $::root build zb]
    if {[info exists ::env(ZB_RUNS)] && $::env(ZB_RUNS) ne ""} {
        set runs $::env(ZB_RUNS)
    }
}

proc zb::fail {message} {
    return -code error "zb: $message"
}

# netlists

proc zb::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} \
            $text -> mantissa suffix]} {
        fail "'$text' is not a number"
    }
    set scale [dict get {{} 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} \
        [string tolower $suffix]]
    expr {double($mantissa) * $scale}
}

# Lines of a netlist text as {number text}, continuations joined
proc zb::logical_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lassign [lindex $lines end] first joined
            lset lines end [list $first "$joined [string range $line 1 end]"]
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# The subcircuit of an extracted netlist: cell, ports, kit transistors and
# capacitors, and the name of its state net. Any other line fails.
proc zb::parse_netlist {text where} {
    set cell ""
    set ended 0
    set devices {}
    set capacitors {}
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".end"} continue
        if {$ended} {
            fail "$where line $number follows .ends: $line"
        }
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                fail "$where holds more than one subcircuit"
            }
            if {[llength $words] < 2} {
                fail "$where line $number names no subcircuit"
            }
            set cell [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$cell eq ""} {
            fail "$where line $number lies outside a subcircuit: $line"
        }
        if {$first eq ".ends"} {
            set ended 1
            continue
        }
        switch -glob -- $first {
            x* {
                lassign $words name drain gate source bulk model
                set settings [lrange $words 6 end]
                if {[llength $words] < 6 || ![regexp {^sky130_fd_pr__([np])fet_01v8$} $model -> type]
                        || [llength [lsearch -all -inline -not -glob $settings *=*]] > 0} {
                    fail "$where line $number is no kit transistor: $line"
                }
                lappend devices [dict create name $name type $type model $model \
                    d $drain g $gate s $source b $bulk]
            }
            c* {
                if {[llength $words] != 4} {
                    fail "$where line $number is no capacitor: $line"
                }
                lassign $words name a b value
                if {[catch {number $value} farads]} {
                    fail "$where line $number has no capacitance: $line"
                }
                lappend capacitors [list $name $a $b $farads]
            }
            default {
                fail "$where line $number is not understood: $line"
            }
        }
    }
    if {$cell eq ""} {
        fail "$where holds no subcircuit"
    }
    if {!$ended} {
        fail "$where has no .ends"
    }

    set state ""
    set nets $ports
    foreach device $devices {
        lappend nets {*}[dict values [dict filter $device key d g s b]]
    }
    foreach capacitor $capacitors {
        lappend nets {*}[lrange $capacitor 1 2]
    }
    foreach net $nets {
        if {[string equal -nocase $net zb]} {
            set state $net
            break
        }
    }
    if {$state eq ""} {
        fail "$where has no net zb"
    }
    dict create cell $cell ports $ports devices $devices capacitors $capacitors \
        state $state path $where
}

proc zb::read_netlist {path} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    parse_netlist $text $path
}

# every port other than Z and the rails, in port order
proc zb::inputs {netlist} {
    set ports [dict get $netlist ports]
    foreach port {Z VPWR VGND} {
        if {$port ni $ports} {
            fail "[dict get $netlist cell] in [dict get $netlist path] has no port $port"
        }
    }
    set pins [lmap port $ports {expr {$port in {Z VPWR VGND} ? [continue] : $port}}]
    if {[llength $pins] == 0} {
        fail "[dict get $netlist cell] in [dict get $netlist path] has no inputs"
    }
    return $pins
}

# Every input rises, then every input but the first falls, so the first
# alone holds Z high.
proc zb::walk {pins} {
    set steps {}
    foreach pin $pins {
        lappend steps [list $pin 1]
    }
    foreach pin [lrange $pins 1 end] {
        lappend steps [list $pin 0]
    }
    return $steps
}

proc zb::held_levels {pins} {
    set levels [dict create]
    foreach pin $pins {
        dict set levels $pin [expr {$pin eq [lindex $pins 0]}]
    }
    return $levels
}

# pwl points of each input in ns and V, and the time of the held state
proc zb::schedule {pins vdd} {
    variable edge
    variable spacing
    variable first_step
    set points [dict create]
    set level [dict create]
    foreach pin $pins {
        dict set points $pin {0 0}
        dict set level $pin 0
    }
    set time $first_step
    foreach step [walk $pins] {
        lassign $step pin value
        dict lappend points $pin $time [expr {[dict get $level $pin] * $vdd}] \
            [expr {$time + $edge}] [expr {$value * $vdd}]
        dict set level $pin $value
        set time [expr {$time + $spacing}]
    }
    list $points $time
}

# A gate holds Z when some device has its gate on Z. A gate that every input
# sets alone (TH12, TH13) is a static OR with no hold network at all.
proc zb::holds {netlist} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device g] eq "Z"} {
            return 1
        }
    }
    return 0
}

# Z-gated hold1 nfet: gate Z, one end on VGND, and its other end shared only
# with input nfets whose other end is zb
proc zb::hold_path {netlist} {
    if {![holds $netlist]} {
        fail "[dict get $netlist cell] in [dict get $netlist path] has no hold network (no device is gated by Z), so it has no hold path"
    }
    set state [dict get $netlist state]
    set pins [inputs $netlist]
    set devices [dict get $netlist devices]
    set found {}
    foreach device $devices {
        if {[dict get $device type] ne "n" || [dict get $device g] ne "Z"} continue
        set ends [list [dict get $device d] [dict get $device s]]
        if {"VGND" ni $ends} continue
        set node [lindex [lsearch -all -inline -not -exact $ends VGND] 0]
        if {$node eq "" || $node eq $state} continue
        set branches {}
        set other 0
        foreach neighbour $devices {
            if {[dict get $neighbour name] eq [dict get $device name]} continue
            set terminals [list [dict get $neighbour d] [dict get $neighbour g] \
                [dict get $neighbour s] [dict get $neighbour b]]
            if {$node ni $terminals} continue
            if {[dict get $neighbour type] eq "n" && [dict get $neighbour g] in $pins
                    && [lsort [list [dict get $neighbour d] [dict get $neighbour s]]] eq [lsort [list $state $node]]} {
                lappend branches [list [dict get $neighbour name] [dict get $neighbour g]]
            } else {
                set other 1
            }
        }
        if {!$other && [llength $branches] > 0} {
            lappend found [dict create device [dict get $device name] node $node branches $branches]
        }
    }
    if {[llength $found] != 1} {
        fail "[dict get $netlist path] has [llength $found] Z-gated hold1 nfets, expected one"
    }
    lindex $found 0
}

# the netlist text with the gate of one device tied to VGND
proc zb::held_off {text device} {
    set lines [split $text \n]
    set index -1
    foreach line $lines {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $device]} break
    }
    if {![string equal -nocase [lindex $words 0] $device]} {
        fail "no line for $device"
    }
    if {[llength $words] < 6} {
        fail "the line of $device is cut short"
    }
    lset words 2 VGND
    lset lines $index [join $words " "]
    join $lines \n
}

# capacitance

# zb and the nets that devices conducting in the held state join to it, short
# of a rail. The held state has the first input alone high, Z high and zb
# low. A gate without its holding path carries these nets along with zb (the
# nodes behind the first input's nfets), so they count in its capacitance.
proc zb::group {netlist} {
    set state [dict get $netlist state]
    set levels [held_levels [inputs $netlist]]
    dict set levels Z 1
    dict set levels VPWR 1
    dict set levels VGND 0
    dict set levels $state 0
    set group [list $state]
    set grown 1
    while {$grown} {
        set grown 0
        foreach device [dict get $netlist devices] {
            set gate [dict get $device g]
            if {![dict exists $levels $gate]} continue
            if {[dict get $levels $gate] != ([dict get $device type] eq "n")} continue
            set drain [dict get $device d]
            set source [dict get $device s]
            foreach {from to} [list $drain $source $source $drain] {
                if {$from in $group && $to ni $group && $to ni {VPWR VGND}} {
                    lappend group $to
                    set grown 1
                }
            }
        }
    }
    return $group
}

proc zb::wire_capacitance {netlist nets} {
    set sum 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor name a b farads
        if {($a in $nets) != ($b in $nets)} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

# devices with a terminal on a group of nets, each with those terminals
# among d, g, s
proc zb::group_devices {netlist nets} {
    set found {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device b] in $nets} {
            fail "[dict get $netlist path] has [dict get $device name] with its body on [dict get $device b]"
        }
        set terminals [lmap terminal {g d s} {
            expr {[dict get $device $terminal] in $nets ? $terminal : [continue]}
        }]
        if {[llength $terminals] > 0} {
            lappend found [dict get $device name] $terminals
        }
    }
    return $found
}

proc zb::instance {prefix netlist name} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {
            return [string tolower "m.$prefix.$name.m[dict get $device model]"]
        }
    }
    fail "[dict get $netlist path] has no device $name"
}

# The capacitance that ngspice stamps between the terminals on zb and the
# rest, from the instance values of one device. BSIM4 reports its intrinsic
# capacitances in its own orientation, which swaps drain and source when vds
# is negative, so those terms swap here too. Overlap and junction terms
# always belong to the named terminal.
proc zb::device_capacitance {terminals values} {
    variable parameters
    foreach name $parameters {
        if {![dict exists $values $name]} {
            fail "no value $name"
        }
        set $name [dict get $values $name]
    }
    set m(g,g) [expr {$cgg + $cgdo + $cgso + $cgbo}]
    if {$vds >= 0} {
        set m(g,d) [expr {$cgd - $cgdo}]
        set m(g,s) [expr {$cgs - $cgso}]
        set m(d,g) [expr {$cdg - $cgdo}]
        set m(d,d) [expr {$cdd + $capbd + $cgdo}]
        set m(d,s) $cds
        set m(s,g) [expr {$csg - $cgso}]
        set m(s,d) $csd
        set m(s,s) [expr {$css + $capbs + $cgso}]
    } else {
        set m(g,d) [expr {$cgs - $cgdo}]
        set m(g,s) [expr {$cgd - $cgso}]
        set m(d,g) [expr {$csg - $cgdo}]
        set m(d,d) [expr {$css + $capbd + $cgdo}]
        set m(d,s) $csd
        set m(s,g) [expr {$cdg - $cgso}]
        set m(s,d) $cds
        set m(s,s) [expr {$cdd + $capbs + $cgso}]
    }
    set sum 0.0
    foreach row $terminals {
        foreach column $terminals {
            set sum [expr {$sum + $m($row,$column)}]
        }
    }
    return $sum
}

# "@name[parameter] = value" lines of ngspice print, as name -> parameter -> value
proc zb::instance_values {lines where} {
    set values [dict create]
    foreach line $lines {
        if {[regexp {^\s*Error\M} $line] || [regexp {^\s*ngspice\s+\d+\s*->\s*Error} $line]} {
            fail "ngspice error in $where: [string trim $line]"
        }
        if {![regexp {^\s*@(\S+)\[(\w+)\]\s*=\s*(\S*)\s*$} $line -> name parameter value]} continue
        if {![string is double -strict $value]} {
            fail "$where reads '$value' for $name $parameter"
        }
        dict set values [string tolower $name] [string tolower $parameter] $value
    }
    return $values
}

proc zb::device_values {values instance where} {
    if {![dict exists $values $instance]} {
        fail "$where has no values of $instance"
    }
    dict get $values $instance
}

# C of a group of nets at the held operating point: the extracted capacitors
# from the group to any other net, and each device's block over its terminals
# in the group, so that a device between two nets of the group counts only
# towards the rest. Returns {total terms}.
proc zb::group_capacitance {netlist nets prefix values where} {
    set wire [wire_capacitance $netlist $nets]
    set terms [list wire $wire]
    set total $wire
    foreach {name terminals} [group_devices $netlist $nets] {
        set device [device_values $values [instance $prefix $netlist $name] $where]
        if {[catch {device_capacitance $terminals $device} farads]} {
            fail "$where, $name: [regsub {^zb: } $farads {}]"
        }
        lappend terms "$name [join $terminals {}]" $farads
        set total [expr {$total + $farads}]
    }
    list $total $terms
}

# C of zb and its group, as {total terms}
proc zb::capacitance {netlist prefix values where} {
    group_capacitance $netlist [group $netlist] $prefix $values $where
}

proc zb::flip_time {capacitance vdd} {
    variable current
    expr {$capacitance * $vdd / 2.0 / $current}
}

# comparisons, each {ratio pass}

proc zb::compare_flip {measured expected} {
    variable flip_tolerance
    if {!($measured > 0) || !($expected > 0)} {
        fail "flip times $measured and $expected cannot be compared"
    }
    set ratio [expr {double($measured) / $expected}]
    list $ratio [expr {abs($ratio - 1.0) <= $flip_tolerance}]
}

proc zb::compare_shift {measured expected} {
    variable shift_factor
    if {!($measured > 0) || !($expected > 0)} {
        fail "shifts $measured and $expected cannot be compared"
    }
    set ratio [expr {double($measured) / $expected}]
    list $ratio [expr {$ratio <= $shift_factor && $ratio >= 1.0 / $shift_factor}]
}

# sessions

proc zb::models {corner} {
    variable kit
    if {[info exists ::env(PDK)] && $::env(PDK) ne "" && $::env(PDK) ne $kit} {
        fail "kit '$::env(PDK)' is not $kit"
    }
    acorn::spice::models $corner
}

# One deck for several cells. Each instance has its own input sources and,
# for the hand check, a current source into its zb; Z is left unloaded.
proc zb::deck {title corner instances with_current} {
    set setting [acorn::spice::corner $corner]
    set vdd [dict get $setting vdd]
    set lines [list "* $title" [models $corner]]
    foreach {tag netlist} $instances {
        lappend lines ".include [file normalize [dict get $netlist path]]"
    }
    lappend lines ".temp [dict get $setting temp]" "vpwr VPWR 0 $vdd" "vgnd VGND 0 0"
    set nodesets {}
    foreach {tag netlist} $instances {
        set nodes {}
        foreach port [dict get $netlist ports] {
            if {$port in {VPWR VGND}} {
                lappend nodes $port
                continue
            }
            lappend nodes [string tolower ${tag}_$port]
        }
        foreach pin [inputs $netlist] {
            lappend lines [string tolower "v${tag}_$pin ${tag}_$pin 0 pwl(0 0 1 0)"]
        }
        lappend lines "x$tag [join $nodes { }] [dict get $netlist cell]"
        if {$with_current} {
            lappend lines [string tolower "i$tag 0 x$tag.[dict get $netlist state] pwl(0 0 1 0)"]
        }
        lappend nodesets [string tolower "v(${tag}_z)=$vdd v(x$tag.[dict get $netlist state])=0"]
    }
    # the nodesets pick the held state for the operating point; the walk's
    # first point has every input low, where the gate has one state only
    lappend lines ".nodeset [join $nodesets { }]" ".end"
    join $lines \n
}

proc zb::ns {value} {
    format %.6gn $value
}

proc zb::pwl_text {points} {
    set text {}
    foreach {time level} $points {
        lappend text [ns $time] [format %.6g $level]
    }
    return "\[ [join $text { }] \]"
}

# The walk of every instance, with the current on from a given time in ns
# (or never), to a stop. Z and zb are measured at the start, at the held
# time and at the stop.
proc zb::walk_commands {instances vdd on stop} {
    variable current
    variable timestep
    variable first_step
    set commands [list "destroy all"]
    set held [dict create]
    foreach {tag netlist} $instances {
        lassign [schedule [inputs $netlist] $vdd] points time
        dict set held $tag $time
        dict for {pin values} $points {
            lappend commands [string tolower "alter @v${tag}_$pin\[pwl\] = [pwl_text $values]"]
        }
    }
    foreach {tag netlist} $instances {
        if {$on eq ""} break
        lappend commands "alter @i$tag\[pwl\] = [pwl_text [list 0 0 $on 0 [expr {$on + 0.001}] $current]]"
    }
    lappend commands "tran [ns $timestep] [ns [expr {$stop + 0.05}]]"
    foreach {tag netlist} $instances {
        set time [dict get $held $tag]
        set tag [string tolower $tag]
        set zb "v(x$tag.[string tolower [dict get $netlist state]])"
        lappend commands \
            "meas tran m_${tag}_start find v(${tag}_z) at=[ns [expr {$first_step / 2.0}]]" \
            "meas tran m_${tag}_z find v(${tag}_z) at=[ns $time]" \
            "meas tran m_${tag}_zb find $zb at=[ns $time]" \
            "meas tran m_${tag}_zend find v(${tag}_z) at=[ns $stop]" \
            "meas tran m_${tag}_zbend find $zb at=[ns $stop]"
    }
    return $commands
}

proc zb::held_time {instances vdd} {
    set latest 0
    foreach {tag netlist} $instances {
        set latest [expr {max($latest, [lindex [schedule [inputs $netlist] $vdd] 1])}]
    }
    return $latest
}

proc zb::ask {sessionVar commands where} {
    upvar 1 $sessionVar session
    set lines [acorn::session::ask session $commands]
    list $lines [acorn::session::measures $lines $where]
}

# Z high and zb low: within the rail margin, or below a given level
proc zb::check_held {where z zb vdd {ceiling {}}} {
    variable rail_margin
    if {$ceiling eq ""} {
        set ceiling [expr {$rail_margin * $vdd}]
    }
    if {$z < (1.0 - $rail_margin) * $vdd || $zb > $ceiling} {
        fail "$where is not held, Z at [format %.3f $z] V and zb at [format %.3f $zb] V"
    }
}

proc zb::check_walk {tag netlist values vdd {ceiling {}}} {
    variable rail_margin
    set where "[dict get $netlist cell] ([dict get $netlist path])"
    set tag [string tolower $tag]
    acorn::session::complete $values [list m_${tag}_start m_${tag}_z m_${tag}_zb] $where
    if {[dict get $values m_${tag}_start] > $rail_margin * $vdd} {
        fail "$where does not start with Z low, Z at [format %.3f [dict get $values m_${tag}_start]] V"
    }
    check_held "$where after its walk" [dict get $values m_${tag}_z] [dict get $values m_${tag}_zb] \
        $vdd $ceiling
}

# The held operating point of every instance: the inputs at their held
# levels, the nodesets start Z high and zb low. Prints the operating point
# and the instance values of the named devices.
proc zb::operating_point {instances vdd queries} {
    set commands [list "destroy all"]
    foreach {tag netlist} $instances {
        dict for {pin level} [held_levels [inputs $netlist]] {
            lappend commands [string tolower "alter @v${tag}_$pin\[pwl\] = \[ 0 [expr {$level * $vdd}] \]"]
        }
        if {[dict exists $netlist current]} {
            lappend commands "alter @i$tag\[pwl\] = \[ 0 0 \]"
        }
    }
    lappend commands op
    foreach {tag netlist} $instances {
        set tag [string tolower $tag]
        lappend commands "let m_${tag}_opz = v(${tag}_z)" \
            "let m_${tag}_opzb = v(x$tag.[string tolower [dict get $netlist state]])" \
            "print m_${tag}_opz m_${tag}_opzb"
    }
    foreach {instance parameters} $queries {
        lappend commands "print [join [lmap parameter $parameters {string cat @$instance \[$parameter\]}] { }]"
    }
    return $commands
}

proc zb::capacitance_queries {tag netlist} {
    variable parameters
    set queries {}
    foreach {name terminals} [group_devices $netlist [group $netlist]] {
        lappend queries [instance x$tag $netlist $name] $parameters
    }
    return $queries
}

# walk and operating point of the instances in an open session, returning
# instance values
proc zb::held_values {sessionVar instances vdd queries where} {
    upvar 1 $sessionVar session
    set stop [held_time $instances $vdd]
    lassign [ask session [walk_commands $instances $vdd {} $stop] "$where, walk"] lines values
    foreach {tag netlist} $instances {
        check_walk $tag $netlist $values $vdd
    }
    lassign [ask session [operating_point $instances $vdd $queries] "$where, operating point"] lines values
    foreach {tag netlist} $instances {
        set tag [string tolower $tag]
        acorn::session::complete $values [list m_${tag}_opz m_${tag}_opzb] "$where, operating point"
        check_held "[dict get $netlist cell] at its operating point" \
            [dict get $values m_${tag}_opz] [dict get $values m_${tag}_opzb] $vdd
    }
    instance_values $lines "$where, operating point"
}

proc zb::write_atomic {path text} {
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}

# A session in a fresh run folder, with files to place there first. The deck
# is built by the caller, so a deck that fails leaves the folder alone.
proc zb::open_session {folder deck {files {}}} {
    file delete -force $folder
    file mkdir $folder
    foreach {name text} $files {
        write_atomic [file join $folder $name] $text
    }
    acorn::session::start $folder $deck
}

# commands

# A cell without a hold network is measured like the rest, in the state that
# its first input sets rather than holds. The wavefront bench gives it no hold
# step, so its flip time is printed but sets nothing.
proc zb::capacitance_command {corner paths} {
    variable runs
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set instances {}
    set cells {}
    foreach path $paths {
        set netlist [read_netlist $path]
        set cell [dict get $netlist cell]
        if {$cell in $cells} {
            fail "$cell is given twice"
        }
        if {![regexp {^\w+$} $cell]} {
            fail "$path names its cell '$cell'"
        }
        inputs $netlist
        lappend cells $cell
        lappend instances $cell $netlist
    }
    set queries {}
    foreach {tag netlist} $instances {
        lappend queries {*}[capacitance_queries $tag $netlist]
    }
    set folder [file join $runs capacitance-$corner]
    set session [open_session $folder [deck "zb capacitance at $corner" $corner $instances 0]]
    set status [catch {held_values session $instances $vdd $queries "capacitance at $corner"} values]
    acorn::session::stop session
    if {$status} {
        return -code error $values
    }

    set lines {}
    set terms {}
    foreach {tag netlist} $instances {
        lassign [capacitance $netlist x$tag $values "[dict get $netlist cell] at $corner"] total parts
        lappend lines [format "%s %.3f %.3f" $tag [expr {$total * 1e15}] \
            [expr {[flip_time $total $vdd] * 1e9}]]
        foreach {term farads} $parts {
            lappend terms [format "%s %s %.4f" $tag $term [expr {$farads * 1e15}]]
        }
    }
    write_atomic [file join $folder terms.txt] [join $terms \n]\n
    return [join $lines \n]
}

# R_on of the hold path in the held state: the conducting input nfets in
# parallel, in series with the Z-gated nfet, each as 1/gds
proc zb::hold_resistance {netlist path levels prefix values where} {
    set conductance 0.0
    foreach branch [dict get $path branches] {
        lassign $branch name pin
        if {![dict get $levels $pin]} continue
        set gds [dict get [device_values $values [instance $prefix $netlist $name] $where] gds]
        set conductance [expr {$conductance + $gds}]
    }
    set gds [dict get [device_values $values [instance $prefix $netlist [dict get $path device]] $where] gds]
    if {!($conductance > 0) || !($gds > 0)} {
        fail "$where has a hold path that does not conduct"
    }
    expr {1.0 / $conductance + 1.0 / $gds}
}

proc zb::check_corner {netlist text corner} {
    variable runs
    variable current
    variable window
    set cell [dict get $netlist cell]
    set where "$cell at $corner"
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set path [hold_path $netlist]
    set pins [inputs $netlist]

    # intact: C and R_on at the held operating point, then the shift
    dict set netlist current 1
    set instances [list dut $netlist]
    set queries [capacitance_queries dut $netlist]
    foreach name [concat [dict get $path device] [lmap branch [dict get $path branches] {lindex $branch 0}]] {
        lappend queries [instance xdut $netlist $name] {gds vds id}
    }
    set folder [file join $runs check-$corner-intact]
    set session [open_session $folder [deck "zb hold check of $cell at $corner, intact" $corner $instances 1]]
    set status [catch {
        set values [held_values session $instances $vdd $queries "$where, intact"]
        lassign [capacitance $netlist xdut $values "$where, intact"] capacitance
        set flip [flip_time $capacitance $vdd]
        set resistance [hold_resistance $netlist $path [held_levels $pins] xdut $values "$where, intact"]
        set on [held_time $instances $vdd]
        set stop [expr {$on + $window * $flip * 1e9}]
        lassign [ask session [walk_commands $instances $vdd $on $stop] "$where, intact"] lines values
        check_walk dut $netlist $values $vdd
        acorn::session::complete $values {m_dut_zend m_dut_zbend} "$where, intact"
        check_held "$where, intact, with the current on" [dict get $values m_dut_zend] \
            [dict get $values m_dut_zbend] $vdd
        set shift [expr {[dict get $values m_dut_zbend] - [dict get $values m_dut_zb]}]
    } message]
    acorn::session::stop session
    if {$status} {
        return -code error $message
    }

    # held off: the time to VDD/2
    set folder [file join $runs check-$corner-open]
    set copy [held_off $text [dict get $path device]]
    set open [parse_netlist $copy [file join $folder open.spice]]
    dict set open current 1
    set instances [list dut $open]
    set session [open_session $folder \
        [deck "zb hold check of $cell at $corner, [dict get $path device] held off" $corner $instances 1] \
        [list open.spice $copy]]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set commands [walk_commands $instances $vdd $on $stop]
    lappend commands "meas tran m_flip trig at=[ns $on] targ v(xdut.[string tolower [dict get $open state]]) val=$half td=[ns $on] rise=1"
    set status [catch {
        lassign [ask session $commands "$where, held off"] lines values
        # Nothing holds zb here, and charge shared from the hold0 stack when the
        # last inputs fall lifts it before the current starts, so only a zb
        # below the flip level is required.
        check_walk dut $open $values $vdd [expr {$vdd / 2.0}]
        if {[dict exists $values failed] && "m_flip" in [dict get $values failed]} {
            fail "$where, held off: zb did not reach $half V within [format %g $window] flip times"
        }
        acorn::session::complete $values {m_flip} "$where, held off"
    } message]
    acorn::session::stop session
    if {$status} {
        return -code error $message
    }

    dict create cell $cell corner $corner capacitance $capacitance flip $flip \
        measured_flip [dict get $values m_flip] start [dict get $values m_dut_zb] resistance $resistance \
        expected_shift [expr {$resistance * $current}] shift $shift \
        device [dict get $path device]
}

proc zb::verdict {pass} {
    expr {$pass ? "PASS" : "FAIL"}
}

proc zb::report {result} {
    variable flip_tolerance
    variable shift_factor
    set flip_limits [format "%.2f to %.2f" [expr {1.0 - $flip_tolerance}] [expr {1.0 + $flip_tolerance}]]
    set shift_limits [format "%.2f to %.2f" [expr {1.0 / $shift_factor}] $shift_factor]
    dict with result {
        lassign [compare_flip $measured_flip $flip] flip_ratio flip_pass
        lassign [compare_shift $shift $expected_shift] shift_ratio shift_pass
        set lines [list \
            [format "%s %s flip: %.3f ns with %s held off from zb at %.3f V, C*(VDD/2)/I %.3f ns (C %.3f fF), ratio %.3f, limits %s, %s" \
                $cell $corner [expr {$measured_flip * 1e9}] $device $start [expr {$flip * 1e9}] \
                [expr {$capacitance * 1e15}] $flip_ratio $flip_limits [verdict $flip_pass]] \
            [format "%s %s shift: %.2f mV intact, R_on*I %.2f mV (R_on %.3f kOhm), ratio %.3f, limits %s, %s" \
                $cell $corner [expr {$shift * 1e3}] [expr {$expected_shift * 1e3}] \
                [expr {$resistance * 1e-3}] $shift_ratio $shift_limits [verdict $shift_pass]]]
    }
    list [join $lines \n] [expr {$flip_pass && $shift_pass}]
}

proc zb::check_command {path} {
    set netlist [read_netlist $path]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    set pass 1
    foreach corner {ss tt} {
        lassign [report [check_corner $netlist $text $corner]] report_lines corner_pass
        lappend lines $report_lines
        set pass [expr {$pass && $corner_pass}]
    }
    list [join $lines \n] $pass
}

proc zb::main {arguments} {
    set usage "zb: usage: zb.tcl capacitance CORNER NETLIST... | check NETLIST"
    lassign $arguments command
    if {$command eq "capacitance" && [llength $arguments] >= 3} {
        set status [catch {capacitance_command [lindex $arguments 1] [lrange $arguments 2 end]} output]
        set pass 1
    } elseif {$command eq "check" && [llength $arguments] == 2} {
        set status [catch {check_command [lindex $arguments 1]} output]
        if {!$status} {
            lassign $output output pass
        }
    } else {
        puts stderr $usage
        return 2
    }
    if {$status} {
        if {![regsub {^(acorn|zb): } $output {zb: } output]} {
            set output "zb: $output"
        }
        puts stderr [lindex [split $output \n] 0]
        return 1
    }
    puts $output
    expr {$pass ? 0 : 1}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [zb::main $argv]
}
