namespace eval acorn::network {}
namespace eval acorn::gates {}

# defined gates
proc acorn::network::names {root} {
    lsort [lmap path [glob -nocomplain -directory [file join $root tcl gates] *.tcl] {
        file rootname [file tail $path]
    }]
}

proc acorn::network::definition {root gate} {
    set path [file join $root tcl gates $gate.tcl]
    if {![file exists $path]} {
        error "acorn: unknown gate '$gate'"
    }
    uplevel #0 [list source $path]
    ::acorn::gates::$gate
}

# factored series-parallel form, such as A*(B+C)+B*C
proc acorn::network::parse {text} {
    set tokens [regexp -all -inline {[A-Za-z][A-Za-z0-9_]*|[()+*]|\S} $text]
    if {[llength $tokens] == 0} {
        error "acorn: empty set expression"
    }
    set position 0
    set tree [ParseSum $tokens position $text]
    if {$position != [llength $tokens]} {
        error "acorn: unexpected '[lindex $tokens $position]' in set expression '$text'"
    }
    return $tree
}

proc acorn::network::ParseSum {tokens positionVar text} {
    upvar 1 $positionVar position
    ParseJoined or + ParseProduct $tokens position $text
}

proc acorn::network::ParseProduct {tokens positionVar text} {
    upvar 1 $positionVar position
    ParseJoined and * ParseFactor $tokens position $text
}

proc acorn::network::ParseJoined {kind operator part tokens positionVar text} {
    upvar 1 $positionVar position
    set parts [list [$part $tokens position $text]]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        lappend parts [$part $tokens position $text]
    }
    if {[llength $parts] == 1} {
        return [lindex $parts 0]
    }
    return [list $kind {*}$parts]
}

proc acorn::network::ParseFactor {tokens positionVar text} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {$token eq "("} {
        incr position
        set tree [ParseSum $tokens position $text]
        if {[lindex $tokens $position] ne ")"} {
            error "acorn: missing ')' in set expression '$text'"
        }
        incr position
        return $tree
    }
    if {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $token]} {
        incr position
        return [list var $token]
    }
    if {$token eq ""} {
        error "acorn: set expression '$text' ends early"
    }
    error "acorn: unexpected '$token' in set expression '$text'"
}

proc acorn::network::variables {tree} {
    if {[lindex $tree 0] eq "var"} {
        return [list [lindex $tree 1]]
    }
    set names {}
    foreach child [lrange $tree 1 end] {
        foreach name [variables $child] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return $names
}

proc acorn::network::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        var {
            return [dict get $values [lindex $tree 1]]
        }
        and {
            foreach child [lrange $tree 1 end] {
                if {![evaluate $child $values]} {
                    return 0
                }
            }
            return 1
        }
        or {
            foreach child [lrange $tree 1 end] {
                if {[evaluate $child $values]} {
                    return 1
                }
            }
            return 0
        }
    }
    error "acorn: bad network tree '$tree'"
}

proc acorn::network::dual {tree} {
    switch -- [lindex $tree 0] {
        var {return $tree}
        and {set kind or}
        or {set kind and}
        default {error "acorn: bad network tree '$tree'"}
    }
    set children {}
    foreach child [lrange $tree 1 end] {
        lappend children [dual $child]
    }
    return [list $kind {*}$children]
}

proc acorn::network::format_tree {tree} {
    switch -- [lindex $tree 0] {
        var {return [lindex $tree 1]}
        and {
            set parts {}
            foreach child [lrange $tree 1 end] {
                set text [format_tree $child]
                if {[lindex $child 0] eq "or"} {
                    set text "($text)"
                }
                lappend parts $text
            }
            return [join $parts *]
        }
        or {
            set parts {}
            foreach child [lrange $tree 1 end] {
                lappend parts [format_tree $child]
            }
            return [join $parts +]
        }
    }
}

# input vectors, first pin most significant
proc acorn::network::vectors {pins} {
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set values [lindex $pins $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $values
    }
    return $result
}

proc acorn::network::threshold_true {definition values} {
    set sum 0
    dict for {pin weight} [dict get $definition weights] {
        incr sum [expr {$weight * [dict get $values $pin]}]
    }
    expr {$sum >= [dict get $definition threshold]}
}

# function of the set network
proc acorn::network::reference_true {definition values} {
    if {[dict exists $definition equation]} {
        return [evaluate [parse [dict get $definition equation]] $values]
    }
    threshold_true $definition $values
}

proc acorn::network::check {definition} {
    set pins [dict get $definition pins]
    set tree [parse [dict get $definition set]]
    foreach name [variables $tree] {
        if {$name ni $pins} {
            error "acorn: [dict get $definition name] set expression names '$name', which is not a pin"
        }
    }
    if {![dict exists $definition equation]} {
        if {[dict get $definition threshold] < 1} {
            error "acorn: [dict get $definition name] threshold must be at least 1"
        }
        if {[lsort [dict keys [dict get $definition weights]]] ne [lsort $pins]} {
            error "acorn: [dict get $definition name] weights must name every pin once"
        }
    }
    foreach values [vectors $pins] {
        set wanted [reference_true $definition $values]
        set got [evaluate $tree $values]
        if {$wanted != $got} {
            set shown {}
            dict for {pin value} $values {lappend shown $pin=$value}
            error "acorn: [dict get $definition name] set expression '[dict get $definition set]' gives $got at [join $shown { }], the gate's function gives $wanted"
        }
    }
    return $tree
}

# devices of a series-parallel tree between two nodes; in a product the
# factor written first lies next to the upper node
proc acorn::network::realise {tree upper lower prefix stateVar} {
    upvar 1 $stateVar state
    switch -- [lindex $tree 0] {
        var {
            dict incr state devices
            set name $prefix[dict get $state devices]
            return [list [dict create name $name gate [lindex $tree 1] upper $upper lower $lower]]
        }
        or {
            set devices {}
            foreach child [lrange $tree 1 end] {
                lappend devices {*}[realise $child $upper $lower $prefix state]
            }
            return $devices
        }
        and {
            set children [lrange $tree 1 end]
            set devices {}
            set top $upper
            set index 0
            foreach child $children {
                incr index
                if {$index == [llength $children]} {
                    set bottom $lower
                } else {
                    dict incr state nodes
                    set bottom ${prefix}n[dict get $state nodes]
                }
                lappend devices {*}[realise $child $top $bottom $prefix state]
                set top $bottom
            }
            return $devices
        }
    }
    error "acorn: bad network tree '$tree'"
}

# inputs that do not raise the gate alone; the rest are set branches of their
# own and need no hold1 device
proc acorn::network::hold_inputs {definition tree} {
    set pins [dict get $definition pins]
    set result {}
    foreach pin $pins {
        set values {}
        foreach other $pins {
            dict set values $other [expr {$other eq $pin}]
        }
        if {![evaluate $tree $values]} {
            lappend result $pin
        }
    }
    return $result
}

# Set, hold1, reset and hold0 as device lists, each device with name, gate,
# upper and lower, upper being the node nearer Zb. The pull-down is the set
# function with Z fed back at weight m-1, so a gate whose every input sets it
# alone (m = 1) has no hold networks and is a static OR.
#
# hold0's Z-gated pfet lies next to Zb. With Z high it then cuts the network
# off from Zb, whose NULL inputs hold every inner node at VPWR instead of
# joining them to a low Zb, where they would leak down for as long as the
# gate waits and slow its NULL edge by that much.
proc acorn::network::build {definition} {
    set tree [check $definition]
    set pins [dict get $definition pins]

    set state {devices 0 nodes 0}
    set setDevices [typed [realise $tree Zb VGND set state] n]

    set holdOne {}
    set index 0
    foreach pin [hold_inputs $definition $tree] {
        lappend holdOne [dict create name hold1_[incr index] gate $pin upper Zb lower h1 type n]
    }

    set resetDevices {}
    set top Zb
    set index 0
    foreach pin $pins {
        incr index
        if {$index == [llength $pins]} {
            set bottom VPWR
        } else {
            set bottom reset_n$index
        }
        lappend resetDevices [dict create name reset$index gate $pin upper $top lower $bottom type p]
        set top $bottom
    }

    set holdZero {}
    if {[llength $holdOne] > 0} {
        lappend holdOne [dict create name hold1_z gate Z upper h1 lower VGND type n]
        set state {devices 0 nodes 0}
        set holdZero [list [dict create name hold0_z gate Z upper Zb lower h0 type p]]
        lappend holdZero {*}[typed [realise [dual $tree] h0 VPWR hold0_ state] p]
    }

    dict create tree $tree set $setDevices hold1 $holdOne reset $resetDevices hold0 $holdZero
}

# true when the gate holds its output, so it has a state
proc acorn::network::holds {definition} {
    expr {[llength [hold_inputs $definition [check $definition]]] > 0}
}

# path from Zb to a rail
proc acorn::network::conducts {devices rail values} {
    set on {}
    foreach device $devices {
        set gate [dict get $device gate]
        set level [dict get $values $gate]
        if {[dict get $device type] eq "p"} {
            set level [expr {!$level}]
        }
        if {$level} {
            lappend on [list [dict get $device upper] [dict get $device lower]]
        }
    }
    set reached [list Zb]
    set grown 1
    while {$grown} {
        set grown 0
        foreach edge $on {
            lassign $edge a b
            if {$a in $reached && $b ni $reached} {
                lappend reached $b
                set grown 1
            } elseif {$b in $reached && $a ni $reached} {
                lappend reached $a
                set grown 1
            }
        }
    }
    expr {$rail in $reached}
}

proc acorn::network::typed {devices type} {
    set result {}
    foreach device $devices {
        dict set device type $type
        lappend result $device
    }
    return $result
}
