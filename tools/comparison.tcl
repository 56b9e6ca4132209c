#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl acorn.tcl]
source [file join $root char characterise.tcl]

namespace eval acorn::compare {
    # The kit cells a drawn cell can be set beside, each with the reason a
    # user would pick it. The kit has no C-element, so TH33 meets the AND of
    # its set function.
    variable kit_functions {
        sky130_fd_sc_hd__maj3_1 {pins {A B C} output X set {A*B+A*C+B*C}
            reason {the kit gate that a user would otherwise pick for a majority of three}}
        sky130_fd_sc_hd__or2_1 {pins {A B} output X set {A+B}
            reason {the kit gate that a user would otherwise pick for an OR of two}}
        sky130_fd_sc_hd__or3_1 {pins {A B C} output X set {A+B+C}
            reason {the kit gate that a user would otherwise pick for an OR of three}}
        sky130_fd_sc_hd__and3_1 {pins {A B C} output X set {A*B*C}
            reason {the combinational gate with the same set function. The kit has no\
C-element, and the AND of three is what a user would place for the same DATA function\
without the hold networks, so the figures show what the hysteresis costs}}
    }

    # slew in ns (20 % to 80 %) and load in pF; the first point is the one
    # the kit's Liberty is held against, the rest are the grid's corners
    variable points {{0.1 0.005} {0.01 0.0005} {0.01 0.15} {1.5 0.0005} {1.5 0.15}}
    variable liberty_bound 0.15

    # Transient step in ns. The fastest output edges of the grid's first
    # points take about 25 ps, and an edge read over fewer than eight steps
    # reads slow (doc/characterisation.rst, Time step).
    variable time_step 0.0025
    variable liberty_names {tt sky130_fd_sc_hd__tt_025C_1v80 ss sky130_fd_sc_hd__ss_100C_1v60}
}

# cells

proc acorn::compare::read_netlist {path name} {
    if {![file exists $path]} {
        error "acorn: no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "acorn: $path has no subcircuit $name"
    }
    if {![regexp -line {^\.ends} $text]} {
        error "acorn: $path ends before the subcircuit $name does"
    }
    return [regexp -all -inline {\S+} $ports]
}

# A cell as the deck needs it: id, subcircuit, netlist, ports, pins,
# output, and either a threshold definition or a set function. A variant
# of a drawn cell names its gate.
proc acorn::compare::cell {id name netlist {gate {}}} {
    variable kit_functions
    set ports [read_netlist $netlist $name]
    if {$gate ne ""} {
        set definition [acorn::network::definition $::root $gate]
        set kind threshold
        set output Z
    } elseif {[dict exists $kit_functions $name]} {
        set spec [dict get $kit_functions $name]
        set definition [dict create name $name pins [dict get $spec pins] \
            set [dict get $spec set] equation [dict get $spec set]]
        set kind function
        set output [dict get $spec output]
    } elseif {[regexp {^([a-z0-9]+)_(\d+)$} $name -> gate]} {
        set definition [acorn::network::definition $::root $gate]
        set kind threshold
        set output Z
    } else {
        error "acorn: '$name' is neither a drawn cell nor a kit cell of the comparison"
    }
    acorn::network::check $definition
    foreach port [concat [dict get $definition pins] [list $output]] {
        if {$port ni $ports} {
            error "acorn: subcircuit $name in $netlist has no port $port"
        }
    }
    foreach port $ports {
        if {$port ni [concat [dict get $definition pins] [list $output] {VPWR VPB VGND VNB}]} {
            error "acorn: subcircuit $name in $netlist has an unknown port $port"
        }
    }
    dict create id $id name $name netlist $netlist ports $ports kind $kind \
        definition $definition pins [dict get $definition pins] output $output
}

# A pair is a drawn cell and a kit cell with the same pins and set function.
proc acorn::compare::check_pair {drawn kit} {
    variable kit_functions
    if {$drawn ni $acorn::drawn} {
        error "acorn: '$drawn' in the comparison is not a drawn cell (drawn: [join $acorn::drawn {, }])"
    }
    if {![dict exists $kit_functions $kit]} {
        error "acorn: '$kit' is not a kit cell of the comparison (kit cells: [join [dict keys $kit_functions] {, }])"
    }
    regexp {^([a-z0-9]+)_\d+$} $drawn -> gate
    set definition [acorn::network::definition $::root $gate]
    set pins [dict get $definition pins]
    set spec [dict get $kit_functions $kit]
    if {[dict get $spec pins] ne $pins} {
        error "acorn: $drawn has inputs [join $pins {, }] and $kit [join [dict get $spec pins] {, }]"
    }
    set function [dict create name $kit pins $pins set [dict get $spec set] equation [dict get $spec set]]
    foreach values [acorn::network::vectors $pins] {
        if {[acorn::network::reference_true $definition $values] != [acorn::network::reference_true $function $values]} {
            error "acorn: $kit does not compute the set function of $drawn ([dict get $definition set])"
        }
    }
}

# pairs written drawn:kit, as make passes them; returns {drawn kit ...}
proc acorn::compare::read_pairs {words} {
    if {[llength $words] == 0} {
        error "acorn: no pairs to compare"
    }
    set pairs {}
    foreach word $words {
        if {![regexp {^([^:]+):([^:]+)$} $word -> drawn kit]} {
            error "acorn: '$word' is not a pair written DRAWN:KIT"
        }
        if {[dict exists $pairs $drawn]} {
            error "acorn: $drawn is compared twice"
        }
        check_pair $drawn $kit
        dict set pairs $drawn $kit
    }
    return $pairs
}

proc acorn::compare::value {cell high} {
    acorn::char::sets [dict get $cell definition] $high
}

# Cycles of a cell, each a list of steps {pin level measure}. A threshold
# gate raises the side state and the input (DATA), lowers the side state
# (Z holds) and lowers the input last (NULL). A gate without hold networks
# has an empty side state, so its cycle is the input's rise and fall. A kit
# gate raises the side state and the input (rise), lowers the input (fall)
# and then the side.
proc acorn::compare::cycles {cell} {
    set definition [dict get $cell definition]
    set cycles {}
    foreach pin [dict get $cell pins] {
        set sides [acorn::char::side_states $definition $pin]
        if {[llength $sides] == 0} {
            error "acorn: [dict get $cell name] input $pin completes no side state"
        }
        foreach side $sides {
            set steps {}
            foreach other $side {lappend steps [list $other 1 {}]}
            if {[dict get $cell kind] eq "threshold"} {
                lappend steps [list $pin 1 [list data $pin $side]]
                foreach other $side {lappend steps [list $other 0 {}]}
                lappend steps [list $pin 0 [list null $pin {}]]
            } else {
                lappend steps [list $pin 1 [list data $pin $side]]
                lappend steps [list $pin 0 [list null $pin $side]]
                foreach other $side {lappend steps [list $other 0 {}]}
            }
            lappend cycles $steps
        }
    }
    return $cycles
}

# Z after each step: a threshold gate holds between its sets, a kit gate
# follows its function.
proc acorn::compare::trace {cell steps} {
    set steps [lmap step $steps {lrange $step 0 1}]
    if {[dict get $cell kind] eq "threshold"} {
        return [acorn::char::follow [dict get $cell definition] $steps]
    }
    lmap high [acorn::char::asserted $steps] {value $cell $high}
}

# deck

proc acorn::compare::ns {value} {
    format %.6gn $value
}

proc acorn::compare::node {cell pin} {
    string tolower "${pin}_[dict get $cell id]"
}

proc acorn::compare::instance {cell} {
    set id [dict get $cell id]
    set nodes {}
    foreach port [dict get $cell ports] {
        switch -- $port {
            VPWR - VPB {lappend nodes pwr_$id}
            VGND - VNB {lappend nodes 0}
            default {lappend nodes [node $cell $port]}
        }
    }
    set lines [list "x$id [join $nodes { }] [dict get $cell name]" \
        "vpwr_$id pwr_$id 0 \{vdd\}" \
        "cload_$id [node $cell [dict get $cell output]] 0 5f"]
    foreach pin [dict get $cell pins] {
        lappend lines "v[node $cell $pin] [node $cell $pin] 0 pwl(0 0)"
    }
    return $lines
}

# One transient at one point: every cell runs its cycles one step after
# another, each step lasting the characteriser's settle time. Returns the
# commands and the plan of every step.
proc acorn::compare::transient {cells point index corner vdd} {
    lassign $point slew load
    set length [acorn::char::settle_time $corner $slew $load]
    set ramp [acorn::char::ramp $slew]
    set start 0.2
    set commands [list "destroy all"]
    set plan {}
    set stop 0
    foreach cell $cells {
        set levels [dict create]
        set waves [dict create]
        foreach pin [dict get $cell pins] {
            dict set levels $pin 0
            dict set waves $pin [list 0 0]
        }
        set time $start
        set number 0
        set cycleNumber 0
        foreach cycle [cycles $cell] {
            set expected [trace $cell $cycle]
            foreach step $cycle z $expected {
                lassign $step pin level measure
                dict lappend waves $pin [ns $time] [expr {[dict get $levels $pin] * $vdd}] \
                    [ns [expr {$time + $ramp}]] [expr {$level * $vdd}]
                dict set levels $pin $level
                lappend plan [dict create cell [dict get $cell id] point $index number $number \
                    cycle $cycleNumber pin $pin level $level measure $measure z $z \
                    from $time to [expr {$time + $length}]]
                set time [expr {$time + $length}]
                incr number
            }
            incr cycleNumber
        }
        set stop [expr {max($stop, $time)}]
        foreach pin [dict get $cell pins] {
            lappend commands "alter @v[node $cell $pin]\[pwl\] = \[ [join [dict get $waves $pin] { }] \]"
        }
        lappend commands "alter cload_[dict get $cell id] = ${load}p"
    }
    lappend commands "tran [ns [expr {min($acorn::compare::time_step, $ramp / 4)}]] [ns [expr {$stop + 0.05}]]"

    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set byId [dict create]
    foreach cell $cells {
        dict set byId [dict get $cell id] $cell
    }
    foreach step $plan {
        set cell [dict get $byId [dict get $step cell]]
        set id [dict get $cell id]
        set name m_${id}_p${index}_s[dict get $step number]
        set output v([node $cell [dict get $cell output]])
        set from [ns [dict get $step from]]
        set to [ns [dict get $step to]]
        lappend commands "meas tran ${name}_z find $output at=$to" \
            "meas tran ${name}_q integ i(vpwr_$id) from=$from to=$to"
        if {[dict get $step measure] ne ""} {
            set input v([node $cell [dict get $step pin]])
            set sense [expr {[dict get $step level] ? "rise" : "fall"}]
            lappend commands \
                "meas tran ${name}_d trig $input val=$half td=$from $sense=1 targ $output val=$half td=$from $sense=1"
            if {$sense eq "rise"} {
                lappend commands "meas tran ${name}_t trig $output val=$low td=$from rise=1 targ $output val=$high td=$from rise=1"
            } else {
                lappend commands "meas tran ${name}_t trig $output val=$high td=$from fall=1 targ $output val=$low td=$from fall=1"
            }
        }
    }
    list $commands $plan
}

# Pin capacitance at the first point: each input rises and falls alone.
proc acorn::compare::pin_transient {cells corner vdd} {
    variable points
    lassign [lindex $points 0] slew load
    set length [acorn::char::settle_time $corner $slew $load]
    set ramp [acorn::char::ramp $slew]
    set commands [list "destroy all"]
    set stop 0
    set measures {}
    foreach cell $cells {
        set time 0.2
        foreach pin [dict get $cell pins] {
            set rise $time
            set fall [expr {$time + $length}]
            set time [expr {$fall + $length}]
            lappend commands "alter @v[node $cell $pin]\[pwl\] = \[ 0 0 [ns $rise] 0 [ns [expr {$rise + $ramp}]] $vdd [ns $fall] $vdd [ns [expr {$fall + $ramp}]] 0 \]"
            set source v[node $cell $pin]
            set name m_[dict get $cell id]_pin_[string tolower $pin]
            lappend measures "meas tran ${name}_r integ i($source) from=[ns $rise] to=[ns $fall]" \
                "meas tran ${name}_f integ i($source) from=[ns $fall] to=[ns $time]" \
                "meas tran ${name}_z find v([node $cell [dict get $cell output]]) at=[ns $time]"
        }
        set stop [expr {max($stop, $time)}]
        lappend commands "alter cload_[dict get $cell id] = ${load}p"
    }
    lappend commands "tran [ns [expr {min($acorn::compare::time_step, $ramp / 4)}]] [ns [expr {$stop + 0.05}]]"
    concat $commands $measures
}

# Leakage at every input low and every input high, from the operating
# point, first at ngspice's default gmin as the characteriser runs and then
# at 1e-15 S, where the kit cell's leakage is no longer mostly gmin's.
proc acorn::compare::leakage_commands {cells vdd} {
    set commands {}
    foreach suffix {{} _low} {
        if {$suffix eq "_low"} {lappend commands "option gmin=1e-15"}
        foreach level {0 1} {
            lappend commands "destroy all"
            foreach cell $cells {
                foreach pin [dict get $cell pins] {
                    lappend commands "alter @v[node $cell $pin]\[pwl\] = \[ 0 [expr {$level * $vdd}] \]"
                }
            }
            lappend commands op
            foreach cell $cells {
                set id [dict get $cell id]
                set name m_${id}_leak$level$suffix
                lappend commands "let $name = -$vdd * i(vpwr_$id)" "print $name" \
                    "let ${name}_z = v([node $cell [dict get $cell output]])" "print ${name}_z"
            }
        }
    }
    return $commands
}

proc acorn::compare::deck {cells corner} {
    variable points
    set setting [acorn::spice::corner $corner]
    set vdd [dict get $setting vdd]
    set lines [list "* kit comparison: [join [lmap cell $cells {dict get $cell name}] { and }] at $corner" \
        "* written by tools/comparison.tcl" \
        [acorn::spice::models $corner] \
        ".param vdd=$vdd" ".temp [dict get $setting temp]" ".options klu"]
    foreach cell $cells {
        lappend lines ".include [file normalize [dict get $cell netlist]]"
    }
    foreach cell $cells {
        lappend lines {*}[instance $cell]
    }
    lappend lines ".control"
    set saved {}
    foreach cell $cells {
        lappend saved v([node $cell [dict get $cell output]]) vpwr_[dict get $cell id]#branch
        foreach pin [dict get $cell pins] {
            lappend saved v([node $cell $pin]) v[node $cell $pin]#branch
        }
    }
    lappend lines "save [join $saved { }]"
    set plans {}
    set index 0
    foreach point $points {
        lassign [transient $cells $point $index $corner $vdd] commands plan
        lappend lines {*}$commands
        lappend plans {*}$plan
        incr index
    }
    lappend lines {*}[pin_transient $cells $corner $vdd] {*}[leakage_commands $cells $vdd] \
        quit ".endc" ".end"
    list [join $lines \n] $plans
}

# results

# The slowest of {key delay} entries as {key delay}; an equal delay keeps
# the first.
proc acorn::compare::slowest {entries} {
    set key [acorn::char::slowest $entries]
    foreach {item delay} $entries {
        if {$item eq $key} {
            return [list $key $delay]
        }
    }
}

proc acorn::compare::measured {values name} {
    if {![dict exists $values $name]} {
        error "acorn: measurement $name is missing from the run"
    }
    dict get $values $name
}

# Figures of one cell from the run's measurements: every arc at every
# point, the cycle energy, pin capacitance and leakage. Every step must end
# with Z within 2 % of its rail, and a measured step must start with Z
# within 10 % of the other rail.
proc acorn::compare::figures {cell plans values corner} {
    variable points
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set id [dict get $cell id]
    set arcs {}
    set cycles [dict create]
    set previous 0.0
    foreach step $plans {
        if {[dict get $step cell] ne $id} continue
        set index [dict get $step point]
        set name m_${id}_p${index}_s[dict get $step number]
        if {[dict get $step number] == 0} {set previous 0.0}
        set z [measured $values ${name}_z]
        set rail [expr {[dict get $step z] * $vdd}]
        if {abs($z - $rail) > $acorn::char::settle_margin * $vdd} {
            error "acorn: [dict get $cell name] step [dict get $step number] at point $index ends with Z at [format %.3f $z] V, expected [format %.2f $rail] V"
        }
        set charge [measured $values ${name}_q]
        set energy [expr {-$charge * $vdd * 1e15}]
        dict set cycles [list $index [dict get $step cycle]] \
            [expr {[dict exists $cycles [list $index [dict get $step cycle]]] ? [dict get $cycles [list $index [dict get $step cycle]]] + $energy : $energy}]
        if {[dict get $step measure] ne ""} {
            lassign [dict get $step measure] kind pin side
            set before [expr {$kind eq "data" ? 0.0 : $vdd}]
            if {abs($previous - $before) > $acorn::char::rail_margin * $vdd} {
                error "acorn: [dict get $cell name] $kind arc of $pin at point $index starts with Z at [format %.3f $previous] V"
            }
            lassign [lindex $points $index] slew load
            set internal $energy
            if {$kind eq "data"} {
                set internal [expr {$energy - $load * 1e-12 * $vdd * ($z - $previous) * 1e15}]
            }
            lappend arcs [dict create point $index kind $kind pin $pin side $side \
                delay [expr {[measured $values ${name}_d] * 1e12}] \
                slew [expr {[measured $values ${name}_t] * 1e12}] energy $internal]
        }
        set previous $z
    }
    set cycle [dict create]
    dict for {key energy} $cycles {
        lassign $key index
        dict lappend cycle $index $energy
    }
    set capacitance [dict create]
    foreach pin [dict get $cell pins] {
        set name m_${id}_pin_[string tolower $pin]
        if {abs([measured $values ${name}_z]) > $acorn::char::settle_margin * $vdd} {
            error "acorn: [dict get $cell name] Z moved when $pin switched alone"
        }
        dict set capacitance $pin [list \
            [expr {abs([measured $values ${name}_r]) / $vdd * 1e15}] \
            [expr {abs([measured $values ${name}_f]) / $vdd * 1e15}]]
    }
    set leakage [dict create]
    foreach suffix {{} _low} {
        foreach level {0 1} {
            set z [measured $values m_${id}_leak$level${suffix}_z]
            if {abs($z - $level * $vdd) > $acorn::char::settle_margin * $vdd} {
                error "acorn: [dict get $cell name] holds Z at [format %.3f $z] V with every input at $level"
            }
            dict set leakage $level$suffix [expr {[measured $values m_${id}_leak$level$suffix] * 1e9}]
        }
    }
    dict create name [dict get $cell name] pins [dict get $cell pins] arcs $arcs \
        cycle [dict map {index list} $cycle {expr {[tcl::mathop::+ {*}$list] / [llength $list]}}] \
        capacitance $capacitance leakage $leakage
}

# Slowest arc of a kind at a point, over every pin and side state.
proc acorn::compare::worst {figures kind index} {
    set entries {}
    foreach arc [dict get $figures arcs] {
        if {[dict get $arc kind] ne $kind || [dict get $arc point] != $index} continue
        lappend entries $arc [dict get $arc delay]
    }
    lindex [slowest $entries] 0
}

# kit Liberty

proc acorn::compare::liberty_file {corner} {
    variable liberty_names
    if {![dict exists $liberty_names $corner]} {
        error "acorn: no kit Liberty for corner '$corner'"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "acorn: PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $liberty_names $corner].lib
}

proc acorn::compare::numbers {text} {
    set list [split [string map {\\ {} \" {} \n { }} $text] ", "]
    set result {}
    foreach item $list {
        if {$item eq ""} continue
        if {![string is double -strict $item]} {
            error "acorn: '$item' in a Liberty table is not a number"
        }
        lappend result $item
    }
    return $result
}

# A cell of a Liberty file: its delay, transition and energy tables as
# {pin kind} -> {index_1 index_2 values}, its input capacitance as
# pin -> {rise fall} and its leakage as condition -> value.
proc acorn::compare::liberty_cell {path cell} {
    if {![file exists $path]} {
        error "acorn: no Liberty $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "acorn: $path has no cell $cell"
    }
    set end [string first "\n    cell (" $text [expr {$start + 1}]]
    if {$end < 0} {set end [string length $text]}
    set body [string range $text $start $end]

    set tables [dict create]
    foreach group [Groups $body {(?:timing|internal_power)\s*\(\s*\)\s*\{}] {
        if {![regexp {related_pin : "([^"]+)"} $group -> pin]} continue
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set pattern [string map [list KIND $kind] {KIND\s*\([^)]*\)\s*\{\s*index_1\s*\("([^"]*)"\);\s*index_2\s*\("([^"]*)"\);\s*values\s*\(([^)]*)\);}]
            if {[regexp $pattern $group -> first second values]} {
                dict set tables [list $pin $kind] [list [numbers $first] [numbers $second] [numbers $values]]
            }
        }
    }
    if {[dict size $tables] == 0} {
        error "acorn: $cell in $path has no timing tables"
    }
    foreach key [dict keys $tables] {
        lassign $key pin
        foreach kind {cell_rise cell_fall} {
            if {![dict exists $tables [list $pin $kind]]} {
                error "acorn: $cell in $path has no $kind table for pin $pin"
            }
        }
    }

    set capacitance [dict create]
    foreach group [Groups $body {pin\s*\("[^"]+"\)\s*\{}] {
        regexp {pin\s*\("([^"]+)"\)} $group -> pin
        if {[regexp {rise_capacitance : ([-0-9.eE+]+);} $group -> rise]
                && [regexp {fall_capacitance : ([-0-9.eE+]+);} $group -> fall]} {
            dict set capacitance $pin [list $rise $fall]
        }
    }
    set leakage [dict create]
    foreach {all value condition} [regexp -all -inline {leakage_power\s*\(\s*\)\s*\{\s*value : ([-0-9.eE+]+);\s*when : "([^"]*)";} $body] {
        dict set leakage $condition $value
    }
    dict create tables $tables capacitance $capacitance leakage $leakage
}

proc acorn::compare::Groups {body pattern} {
    set starts [lmap pair [regexp -all -indices -inline $pattern $body] {lindex $pair 0}]
    lappend starts [string length $body]
    set groups {}
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        lappend groups [string range $body $start [expr {$next - 1}]]
    }
    return $groups
}

# bilinear, inside the table only
proc acorn::compare::interpolate {table slew load} {
    lassign $table first second values
    if {[llength $values] != [llength $first] * [llength $second]} {
        error "acorn: a Liberty table holds [llength $values] values for a [llength $first] by [llength $second] grid"
    }
    set row [Bracket $first $slew slew]
    set column [Bracket $second $load load]
    set x0 [lindex $first $row]
    set x1 [lindex $first $row+1]
    set y0 [lindex $second $column]
    set y1 [lindex $second $column+1]
    set width [llength $second]
    set v00 [lindex $values [expr {$row * $width + $column}]]
    set v01 [lindex $values [expr {$row * $width + $column + 1}]]
    set v10 [lindex $values [expr {($row + 1) * $width + $column}]]
    set v11 [lindex $values [expr {($row + 1) * $width + $column + 1}]]
    set u [expr {($slew - $x0) / ($x1 - $x0)}]
    set v [expr {($load - $y0) / ($y1 - $y0)}]
    expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}
}

proc acorn::compare::Bracket {index value what} {
    set count [llength $index]
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "acorn: $what $value lies outside the Liberty table ([lindex $index 0] to [lindex $index end])"
    }
    for {set position 0} {$position < $count - 2} {incr position} {
        if {$value <= [lindex $index $position+1]} break
    }
    return $position
}

# The slowest DATA (rise) and NULL (fall) arc of each input at the first
# point against a Liberty, interpolated: the delays, and for the drawn cell
# also the slews, energies, pin capacitance and the leakage with every input
# low and every input high. Each row is {item simulated liberty ratio pass}.
proc acorn::compare::liberty_check {figures liberty kinds} {
    variable liberty_bound
    variable points
    lassign [lindex $points 0] slew load
    set tables [dict get $liberty tables]
    set rows {}
    set pins [dict get $figures pins]
    foreach pin $pins {
        foreach kind {data null} edge {rise fall} {
            set entries {}
            foreach arc [dict get $figures arcs] {
                if {[dict get $arc point] == 0 && [dict get $arc pin] eq $pin && [dict get $arc kind] eq $kind} {
                    lappend entries $arc [dict get $arc delay]
                }
            }
            set arc [lindex [slowest $entries] 0]
            foreach table [list cell_$edge ${edge}_transition ${edge}_power] \
                    key {delay slew energy} scale {1e3 1e3 1e3} {
                if {$table ni $kinds} continue
                if {![dict exists $tables [list $pin $table]]} {
                    error "acorn: the Liberty of [dict get $figures name] has no $table table for pin $pin"
                }
                set expected [expr {[interpolate [dict get $tables [list $pin $table]] $slew $load] * $scale}]
                lappend rows [Row "$pin $table" [dict get $arc $key] $expected]
            }
        }
        if {"capacitance" in $kinds} {
            if {![dict exists $liberty capacitance $pin]} {
                error "acorn: the Liberty of [dict get $figures name] gives no capacitance for pin $pin"
            }
            foreach edge {rise fall} simulated [dict get $figures capacitance $pin] \
                    expected [dict get $liberty capacitance $pin] {
                lappend rows [Row "$pin ${edge}_capacitance" $simulated [expr {$expected * 1e3}]]
            }
        }
    }
    if {"leakage" in $kinds} {
        foreach level {0 1} {
            set condition [join [lmap pin $pins {expr {$level ? $pin : "!$pin"}}] &]
            if {![dict exists $liberty leakage $condition]} {
                error "acorn: the Liberty of [dict get $figures name] gives no leakage for $condition"
            }
            lappend rows [Row "leakage $condition" [dict get $figures leakage $level] \
                [dict get $liberty leakage $condition]]
        }
    }
    return $rows
}

proc acorn::compare::Row {item simulated expected} {
    variable liberty_bound
    set ratio [expr {$simulated / $expected}]
    list $item $simulated $expected $ratio [expr {abs($ratio - 1.0) <= $liberty_bound}]
}

# The cycle energy at the heaviest load less the load's C VDD^2 against the
# same at the lightest load, at each slew of the grid's corners: the load
# term of the energy, checked by hand.
proc acorn::compare::balance {figures corner} {
    variable points
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set rows {}
    foreach {light heavy} {1 2 3 4} {
        lassign [lindex $points $light] slew lightLoad
        lassign [lindex $points $heavy] heavySlew heavyLoad
        if {$slew != $heavySlew || $lightLoad >= $heavyLoad} {
            error "acorn: points $light and $heavy are not one slew at two loads"
        }
        set internal [expr {[dict get $figures cycle $heavy] - $heavyLoad * $vdd * $vdd * 1e3}]
        set expected [expr {[dict get $figures cycle $light] - $lightLoad * $vdd * $vdd * 1e3}]
        lappend rows [Row "cycle at $slew ns" $internal $expected]
    }
    return $rows
}

# rows of every Liberty check that lie outside the bound, as lines
proc acorn::compare::failures {results} {
    set lines {}
    foreach result $results {
        foreach key {liberty own drawn_balance kit_balance} {
            set name [dict get $result [expr {$key in {liberty kit_balance} ? "kit" : "drawn"}] name]
            foreach row [dict get $result $key] {
                lassign $row item simulated expected ratio pass
                if {!$pass} {
                    lappend lines "$name $item at [dict get $result corner]: [format %.4g $simulated] simulated against [format %.4g $expected] in its Liberty"
                }
            }
        }
    }
    return $lines
}

# area in um2: the LEF's size for a drawn cell, the Liberty's for a kit cell
proc acorn::compare::area {name lef liberty} {
    if {[string match sky130_fd_sc_hd__* $name]} {
        if {![file exists $liberty]} {
            error "acorn: no Liberty $liberty"
        }
        set handle [open $liberty r]
        set text [read $handle]
        close $handle
        set start [string first "cell (\"$name\")" $text]
        if {$start < 0 || ![regexp -start $start {area : ([0-9.]+);} $text -> value]} {
            error "acorn: $liberty gives no area for $name"
        }
        return $value
    }
    expr {[acorn::char::lef_width $lef $name] * [acorn::rules::height]}
}

# pfet models of a subcircuit, for the page
proc acorn::compare::pfets {netlist name} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set inside 0
    set models {}
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            break
        } elseif {$inside && [regexp {^[XxMm]\S*\s.*\s(sky130_fd_pr__pfet\w*)\s} $line -> model]} {
            lappend models $model
        }
    }
    if {!$inside} {
        error "acorn: $netlist has no subcircuit $name"
    }
    set models [lsort -unique $models]
    if {[llength $models] == 0} {
        error "acorn: subcircuit $name in $netlist has no pfet"
    }
    return $models
}

# one pair at one corner: deck, run, figures and the Liberty checks
proc acorn::compare::run {folder corner drawn drawnNetlist kit kitNetlist lef drawnLiberty} {
    check_pair $drawn $kit
    set cells [list [cell c0 $drawn $drawnNetlist] [cell c1 $kit $kitNetlist]]
    lassign [deck $cells $corner] text plans
    set values [acorn::spice::run $folder $text]
    set result [dict create corner $corner]
    foreach cell $cells key {drawn kit} {
        dict set result $key [figures $cell $plans $values $corner]
    }
    dict set result liberty [liberty_check [dict get $result kit] \
        [liberty_cell [liberty_file $corner] $kit] {cell_rise cell_fall}]
    dict set result own [liberty_check [dict get $result drawn] [liberty_cell $drawnLiberty $drawn] \
        {cell_rise cell_fall rise_transition fall_transition rise_power fall_power capacitance leakage}]
    dict set result drawn_balance [balance [dict get $result drawn] $corner]
    dict set result kit_balance [balance [dict get $result kit] $corner]
    dict set result area [dict create $drawn [area $drawn $lef {}] \
        $kit [area $kit {} [liberty_file $corner]]]
    dict set result pfets [dict create $drawn [pfets $drawnNetlist $drawn] $kit [pfets $kitNetlist $kit]]
    return $result
}

proc acorn::compare::read_result {path} {
    if {![file exists $path]} {
        error "acorn: no comparison result $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}]} {
        error "acorn: $path is not a comparison result"
    }
    foreach key {corner drawn kit liberty own drawn_balance kit_balance area pfets} {
        if {![dict exists $text $key]} {
            error "acorn: $path is not a comparison result (no $key)"
        }
    }
    return $text
}

# document

# The tree the runs were made in: a commit, or the working tree when
# tracked files differ from it, since the page is then committed with them.
proc acorn::compare::tree {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} commit]} {
        error "acorn: cannot read the commit of $::root"
    }
    if {[catch {exec git -C $::root status --porcelain --untracked-files=no} changes]} {
        error "acorn: cannot read the state of the tree of $::root"
    }
    if {$changes ne ""} {
        return "the working tree of this change"
    }
    return "the tree of commit $commit"
}

proc acorn::compare::fixed {value {digits 1}} {
    format %.${digits}f $value
}

proc acorn::compare::side_text {side} {
    if {[llength $side] == 0} {return "none"}
    join $side ", "
}

# the largest input capacitance of a cell, rise or fall, as {pin value}
proc acorn::compare::largest_capacitance {figures} {
    set best {}
    dict for {pin pair} [dict get $figures capacitance] {
        foreach value $pair {
            if {![string is double -strict $value]} {
                error "acorn: capacitance '$value' of [dict get $figures name] pin $pin is not a number"
            }
            if {$best eq "" || $value > [lindex $best 1]} {
                set best [list $pin $value]
            }
        }
    }
    if {$best eq ""} {
        error "acorn: [dict get $figures name] has no input capacitance"
    }
    return $best
}

proc acorn::compare::holds {name} {
    regexp {^([a-z0-9]+)_\d+$} $name -> gate
    acorn::network::holds [acorn::network::definition $::root $gate]
}

proc acorn::compare::heading {title mark} {
    list $title [string repeat $mark [string length $title]] ""
}

proc acorn::compare::arc {figures index kind pin side} {
    foreach arc [dict get $figures arcs] {
        if {[dict get $arc point] == $index && [dict get $arc kind] eq $kind
                && [dict get $arc pin] eq $pin && [dict get $arc side] eq $side} {
            return $arc
        }
    }
    error "acorn: [dict get $figures name] has no $kind arc of $pin with {$side} at point $index"
}

proc acorn::compare::csv {header rows} {
    set lines [list ".. csv-table::" "   :header: [join [lmap item $header {format {"%s"} $item}] {, }]" ""]
    foreach row $rows {
        set cells {}
        foreach item $row {
            if {[string first , $item] >= 0} {
                set item "\"$item\""
            }
            lappend cells $item
        }
        lappend lines "   [join $cells {, }]"
    }
    lappend lines ""
    return $lines
}

proc acorn::compare::corner_text {result} {
    variable points
    set corner [dict get $result corner]
    set setting [acorn::spice::corner $corner]
    set drawn [dict get $result drawn]
    set kit [dict get $result kit]
    set ours [dict get $drawn name]
    set theirs [dict get $kit name]
    set lines [heading "$ours at [string toupper $corner] ([dict get $setting vdd] V, [dict get $setting temp] C)" ~]

    # arcs at the first point, paired by pin and side state
    lassign [lindex $points 0] slew load
    set rows {}
    set nulls {}
    set drawnArcs [lmap arc [dict get $drawn arcs] {expr {[dict get $arc point] == 0 ? $arc : [continue]}}]
    set kitArcs [lmap arc [dict get $kit arcs] {expr {[dict get $arc point] == 0 ? $arc : [continue]}}]
    set drawnData [lmap arc $drawnArcs {expr {[dict get $arc kind] eq "data" ? $arc : [continue]}}]
    set drawnNull [lmap arc $drawnArcs {expr {[dict get $arc kind] eq "null" ? $arc : [continue]}}]
    foreach data $drawnData null $drawnNull {
        set pin [dict get $data pin]
        set side [dict get $data side]
        set rise [arc $kit 0 data $pin $side]
        set fall [arc $kit 0 null $pin $side]
        lappend rows [list $pin [side_text $side] \
            [fixed [dict get $data delay]] [fixed [dict get $rise delay]] \
            [fixed [dict get $data slew]] [fixed [dict get $rise slew]] \
            [fixed [dict get $data energy] 2] [fixed [dict get $rise energy] 2]]
        lappend nulls [list $pin [side_text $side] \
            [fixed [dict get $null delay]] [fixed [dict get $fall delay]] \
            [fixed [dict get $null slew]] [fixed [dict get $fall slew]] \
            [fixed [dict get $null energy] 2] [fixed [dict get $fall energy] 2]]
    }
    lappend lines "Every DATA arc of $ours against the rise of $theirs with the same input and side\
state, at [fixed $slew 2] ns and [expr {$load * 1e3}] fF. Delays and slews are in ps, energies in fJ." ""
    lappend lines {*}[csv [list pin "side state" "DATA delay" "rise delay" "DATA slew" "rise slew" \
        "DATA energy" "rise energy"] $rows]
    if {[holds $ours]} {
        lappend lines "The NULL arc of $ours has no side state, because Z falls only when the last input\
falls. Each row holds the NULL arc that ended the same cycle as the row above, against the fall of\
$theirs with that side state held." ""
    } else {
        lappend lines "The NULL arc of $ours is the fall of the input that set it, with every other\
input low, against the fall of $theirs with the same input." ""
    }
    lappend lines {*}[csv [list pin "side state" "NULL delay" "fall delay" "NULL slew" "fall slew" \
        "NULL energy" "fall energy"] $nulls]

    # slowest arcs at every point
    set rows {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set row [list [fixed $slew 2] [fixed [expr {$load * 1e3}] 1]]
        foreach kind {data null} {
            set ourArc [worst $drawn $kind $index]
            set kitArc [worst $kit $kind $index]
            lappend row [fixed [dict get $ourArc delay]] [fixed [dict get $kitArc delay]] \
                [fixed [expr {[dict get $ourArc delay] / [dict get $kitArc delay]}] 2]
        }
        lappend row [fixed [dict get $drawn cycle $index]] [fixed [dict get $kit cycle $index]]
        lappend rows $row
        incr index
    }
    lappend lines "The slowest DATA and NULL arc of $ours over every input and side state against the\
slowest rise and fall of $theirs, at the first point and at the corners of the Liberty grid. The\
cycle energy is the mean over the cycles of the run. Delays are in ps and energies in fJ." ""
    lappend lines {*}[csv [list "slew (ns)" "load (fF)" "DATA" "rise" "ratio" "NULL" "fall" "ratio" \
        "cycle $ours" "cycle $theirs"] $rows]

    # pins and leakage
    set rows {}
    foreach cell [list $drawn $kit] {
        foreach pin [dict keys [dict get $cell capacitance]] {
            lassign [dict get $cell capacitance $pin] rise fall
            lappend rows [list [dict get $cell name] $pin [fixed $rise 2] [fixed $fall 2]]
        }
    }
    lappend lines "Input capacitance in fF, each input rising and falling alone at the first point." ""
    lappend lines {*}[csv [list cell pin rise fall] $rows]
    set rows {}
    foreach cell [list $drawn $kit] {
        lappend rows [list [dict get $cell name] \
            {*}[lmap key {0 1 0_low 1_low} {format %.4f [dict get $cell leakage $key]}]]
    }
    lappend lines "Leakage in nW from VPWR at the operating point, at ngspice's default gmin\
(1e-12 S, as the characteriser and the Liberty) and at 1e-15 S. At the default the kit cell's\
leakage is mostly the simulator's gmin, so the second pair is the one to compare." ""
    lappend lines {*}[csv [list cell "all low" "all high" "all low, gmin 1e-15" "all high, gmin 1e-15"] $rows]

    # Liberty checks
    set rows {}
    foreach key {liberty own} cell [list $theirs $ours] {
        foreach row [dict get $result $key] {
            lassign $row item simulated expected ratio pass
            lappend rows [list $cell $item [format %.4g $simulated] [format %.4g $expected] \
                [fixed $ratio 3] [expr {$pass ? "yes" : "no"}]]
        }
    }
    lappend lines "The slowest rise and fall of each input of $theirs at the first point against\
the kit's own Liberty for the corner, interpolated, and the same figures of $ours with its\
slews, energies, input capacitance and leakage against the project's Liberty. Units are those\
of the tables above. A ratio outside 0.85 to 1.15 fails the comparison." ""
    lappend lines {*}[csv [list cell item simulated Liberty ratio within] $rows]
    set rows {}
    foreach key {drawn_balance kit_balance} cell [list $ours $theirs] {
        foreach row [dict get $result $key] {
            lassign $row item simulated expected ratio pass
            lappend rows [list $cell $item [fixed $simulated] [fixed $expected] [fixed $ratio 3] \
                [expr {$pass ? "yes" : "no"}]]
        }
    }
    lappend lines "The load term of the energy by hand: the cycle energy at 150 fF less C VDD^2\
for the load against the same at 0.5 fF, in fJ, at each slew of the grid's corners. A ratio\
outside 0.85 to 1.15 fails the comparison." ""
    lappend lines {*}[csv [list cell item "heavy load" "light load" ratio within] $rows]
    return $lines
}

# Results grouped by drawn cell in the order given. Every pair must have
# results at the corners of the first pair, in the same order.
proc acorn::compare::group {results} {
    if {[llength $results] == 0} {
        error "acorn: no comparison results to write"
    }
    set groups [dict create]
    foreach result $results {
        set drawn [dict get $result drawn name]
        set kit [dict get $result kit name]
        check_pair $drawn $kit
        if {[dict exists $groups $drawn]} {
            set earlier [dict get $groups $drawn]
            if {[dict get [lindex $earlier 0] kit name] ne $kit} {
                error "acorn: $drawn is compared with both [dict get [lindex $earlier 0] kit name] and $kit"
            }
            if {[dict get $result corner] in [lmap item $earlier {dict get $item corner}]} {
                error "acorn: $drawn has two results at [dict get $result corner]"
            }
        }
        dict lappend groups $drawn $result
    }
    set corners [lmap item [lindex [dict values $groups] 0] {dict get $item corner}]
    dict for {drawn items} $groups {
        set these [lmap item $items {dict get $item corner}]
        if {$these ne $corners} {
            error "acorn: $drawn has results at [join $these {, }], the first pair at [join $corners {, }]"
        }
    }
    return $groups
}

proc acorn::compare::names {items} {
    if {[llength $items] < 2} {
        return [lindex $items 0]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc acorn::compare::pair_text {items} {
    variable kit_functions
    set first [lindex $items 0]
    set ours [dict get $first drawn name]
    set theirs [dict get $first kit name]
    set lines [heading "$ours against $theirs" -]
    set sentences [list "$ours is set beside $theirs, [dict get $kit_functions $theirs reason]."]
    if {[holds $ours]} {
        lappend sentences "$ours holds its output between DATA and NULL and $theirs does not, so $ours\
carries the hold networks and the larger area."
    } else {
        lappend sentences "$ours has no hold networks, because each input sets it alone, so it is a\
static OR with its output inverter, as $theirs is."
    }
    foreach result $items {
        set drawn [dict get $result drawn]
        set kit [dict get $result kit]
        set data [worst $drawn data 0]
        set rise [worst $kit data 0]
        set null [worst $drawn null 0]
        set fall [worst $kit null 0]
        set side [dict get $data side]
        set how [expr {[llength $side] ? "with [names $side]" : "alone"}]
        lappend sentences "At [dict get $result corner], 0.1 ns and 5 fF, the slowest DATA arc of $ours\
takes [fixed [dict get $data delay]] ps ([dict get $data pin] $how) against\
[fixed [dict get $rise delay]] ps for the slowest rise of $theirs\
([fixed [expr {[dict get $data delay] / [dict get $rise delay]}] 2] times), and its slowest NULL\
arc [fixed [dict get $null delay]] ps against [fixed [dict get $fall delay]] ps for the slowest\
fall. A cycle takes [fixed [dict get $drawn cycle 0]] fJ against [fixed [dict get $kit cycle 0]] fJ."
    }
    set pfets [dict get $first pfets]
    lappend sentences "The pfets of $ours are [names [dict get $pfets $ours]] and those of $theirs\
[names [dict get $pfets $theirs]]."
    lappend lines [join $sentences " "] ""
    foreach result $items {
        lappend lines {*}[corner_text $result]
    }
    return $lines
}

proc acorn::compare::write_doc {file command results} {
    variable kit_functions
    set groups [group $results]
    set lines [heading "Kit comparison" =]
    lappend lines "Each drawn cell below is set beside a cell of the kit's sky130_fd_sc_hd library\
that computes its set function, and the two are simulated together at each corner. Both netlists\
are extracted by ``signoff extract`` from their layouts, the drawn cell from the views under test\
and the kit cell from the kit's own layout. The figures are a report and not a limit." ""
    set rows {}
    set steady {}
    dict for {drawn items} $groups {
        set kit [dict get [lindex $items 0] kit name]
        lappend rows [list $drawn $kit "``[dict get $kit_functions $kit set]``" \
            [expr {[holds $drawn] ? "yes" : "none"}]]
        if {![holds $drawn]} {
            lappend steady $drawn
        }
    }
    lappend lines {*}[csv [list "drawn cell" "kit cell" "set function" "hold networks"] $rows]

    lappend lines \
"One ngspice deck for each pair and corner holds both cells, each with its own supply, inputs and\
load, and both start with every input low. Each cell runs one cycle for every input and every side\
state that lets the input complete the function, with every edge at the point's input slew\
(20 % to 80 %) and each step as long as the characteriser's settle time. A cycle of a drawn cell\
with hold networks raises the side state and then the input (the DATA arc), lowers the side state\
while Z holds, and lowers the input last (the NULL arc). A cycle of a kit cell raises the side\
state and the input (rise), lowers the input (fall) and then the side state. The run fails unless\
Z ends every step within 2 % of VDD of its rail and starts every measured arc within 10 % of the\
other rail. The transient steps at most [expr {$acorn::compare::time_step * 1e3}] ps, so that the fastest output edges, about\
25 ps, span eight steps or more." ""
    if {[llength $steady]} {
        lappend lines "[names $steady] [expr {[llength $steady] > 1 ? "have" : "has"}] no hold\
networks, because each input sets the gate alone. The side state of every DATA arc is then empty,\
and a cycle has no hold step. The input rises with every other input low (the DATA arc, Z rising)\
and falls again (the NULL arc, Z falling as the last input falls)." ""
    }
    lappend lines \
"Delays run from 50 % of the input to 50 % of the output, and slews from 20 % to 80 %. The energy\
of an arc is the supply's energy over its step, less the energy that the supply delivers into the\
load on a rising output (C VDD times the output's swing in the step), so it is the cell's internal\
energy with its leakage over the step. The cycle energy is the supply's energy over a whole cycle\
with the load included, averaged over the cycles of the run. Input capacitance is the charge of\
the input's source over its swing, with the other inputs low. Where the input sets the cell alone,\
the output switches during that swing, and the charge includes the output's coupling back to the\
input. Leakage is the supply's power at the operating point." "" \
"The second method holds the kit cell's slowest rise and fall of each input at 0.1 ns and 5 fF\
against the kit's own Liberty for the corner, and every figure of the drawn cell at that point\
against the project's Liberty, within 15 %. The load term of the cycle energy is checked by hand at\
the corners of the grid. A figure outside its bound fails ``make comparison`` after the page is\
written, and the page shows the row." "" \
"This page was written by ``$command`` (tools/comparison.tcl) from the runs of [tree]." ""

    lappend lines {*}[heading Summary -]
    set rows {}
    dict for {drawn items} $groups {
        set area [dict get [lindex $items 0] area]
        set kit [dict get [lindex $items 0] kit name]
        lappend rows [list $drawn [fixed [dict get $area $drawn] 2] $kit [fixed [dict get $area $kit] 2] \
            [fixed [expr {[dict get $area $drawn] / [dict get $area $kit]}] 2]]
    }
    lappend lines "Area in um2, from the drawn cell's LEF and the kit's Liberty." ""
    lappend lines {*}[csv [list "drawn cell" area "kit cell" area ratio] $rows]

    set delays {}
    set costs {}
    set leaks {}
    dict for {drawn items} $groups {
        foreach result $items {
            set corner [dict get $result corner]
            set ours [dict get $result drawn]
            set theirs [dict get $result kit]
            set row [list $drawn $corner]
            foreach kind {data null} {
                set ourArc [worst $ours $kind 0]
                set kitArc [worst $theirs $kind 0]
                lappend row [fixed [dict get $ourArc delay]] [fixed [dict get $kitArc delay]] \
                    [fixed [expr {[dict get $ourArc delay] / [dict get $kitArc delay]}] 2]
            }
            lappend delays $row
            lassign [largest_capacitance $ours] ourPin ourCapacitance
            lassign [largest_capacitance $theirs] kitPin kitCapacitance
            lappend costs [list $drawn $corner [fixed [dict get $ours cycle 0]] \
                [fixed [dict get $theirs cycle 0]] "[fixed $ourCapacitance 2] ($ourPin)" \
                "[fixed $kitCapacitance 2] ($kitPin)"]
            lappend leaks [list $drawn $corner \
                {*}[lmap key {0_low 1_low} {format %.4f [dict get $ours leakage $key]}] \
                {*}[lmap key {0_low 1_low} {format %.4f [dict get $theirs leakage $key]}]]
        }
    }
    lappend lines "The slowest DATA and NULL arc of each drawn cell over every input and side state\
against the slowest rise and fall of its kit cell, at 0.1 ns and 5 fF, in ps." ""
    lappend lines {*}[csv [list "drawn cell" corner DATA rise ratio NULL fall ratio] $delays]
    lappend lines "The cycle energy at the same point in fJ, and the largest input capacitance,\
rise or fall, in fF with its pin." ""
    lappend lines {*}[csv [list "drawn cell" corner cycle "kit cycle" "largest input" \
        "kit largest input"] $costs]
    lappend lines "Leakage in nW from VPWR at the operating point with every input low and with\
every input high, at gmin 1e-15 S (the tables of each corner give it at the default gmin too)." ""
    lappend lines {*}[csv [list "drawn cell" corner "all low" "all high" "kit all low" \
        "kit all high"] $leaks]

    dict for {drawn items} $groups {
        lappend lines {*}[pair_text $items]
    }
    set handle [open $file.tmp w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file rename -force $file.tmp $file
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "comparison: usage: comparison.tcl pairs DRAWN:KIT... | run FOLDER CORNER DRAWN NETLIST KIT NETLIST LEF LIBERTY | doc FILE COMMAND RESULT..."
    if {[catch {
        switch -- [lindex $argv 0] {
            pairs {
                acorn::compare::read_pairs [lrange $argv 1 end]
            }
            run {
                if {[llength $argv] != 9} {error $usage}
                lassign $argv - folder corner drawn drawnNetlist kit kitNetlist lef liberty
                set result [acorn::compare::run $folder $corner $drawn $drawnNetlist $kit $kitNetlist $lef $liberty]
                set handle [open [file join $folder $corner.result.tmp] w]
                puts $handle $result
                close $handle
                file rename -force [file join $folder $corner.result.tmp] [file join $folder $corner.result]
                puts "comparison: $drawn against $kit at $corner in [file join $folder $corner.result]"
            }
            doc {
                if {[llength $argv] < 4} {error $usage}
                lassign $argv - file command
                set results [lmap path [lrange $argv 3 end] {acorn::compare::read_result $path}]
                acorn::compare::write_doc $file $command $results
                set failed [acorn::compare::failures $results]
                if {[llength $failed]} {
                    error "acorn: outside the [expr {round($acorn::compare::liberty_bound * 100)}] % bound of its Liberty:\n[join $failed \n]"
                }
            }
            default {error $usage}
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
