#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
foreach part {tcl/rules.tcl tcl/network.tcl char/spice.tcl char/char.tcl benches/zb.tcl} {
    source [file join $root $part]
}

namespace eval margin {
    # pulse time constants in ps, search bounds in fC and the step count
    variable rise 5.0
    variable fall 50.0
    variable bounds {0.25 64.0}
    variable steps 12

    # walk edges and their spacing, the pulse after the last edge and the
    # sample after the pulse, in ns
    variable first_edge 1.0
    variable spacing 1.0
    variable edge 0.05
    variable settle 1.5
    variable window 1.5
    variable load 5f

    # Z before the pulse within this fraction of VDD of its held rail
    variable rail_margin 0.10
    # the pulse's charge on the solver's own points against (fall - rise)
    variable shape_tolerance 0.01
    # a trial's charge against the midpoint of the bracket that the earlier
    # trials leave, relative; the log carries six digits
    variable midpoint_tolerance 1e-4

    # the kit's latch and its storage node, named as in the kit's netlist
    variable latch sky130_fd_sc_hd__dlxtp_1
    variable latch_node a_560_47

    # the hand check: C (Vtrip - V0) against the search with the Z-gated
    # hold device held off
    variable hand_tolerance 0.20

    variable runs [file join $::root build hold_margin]
    if {[info exists ::env(MARGIN_RUNS)] && $::env(MARGIN_RUNS) ne ""} {
        set runs $::env(MARGIN_RUNS)
    }
}

proc margin::fail {message} {
    return -code error "margin: $message"
}

proc margin::ns {value} {
    format %.6gn $value
}

# holding states

# non-empty sets of inputs, fewest first, each set and equals in port order
proc margin::high_sets {pins} {
    set result {}
    for {set size 1} {$size <= [llength $pins]} {incr size} {
        set sets {}
        foreach values [acorn::network::vectors $pins] {
            set high [lmap pin $pins {expr {[dict get $values $pin] ? $pin : [continue]}}]
            if {[llength $high] == $size} {
                lappend sets $high
            }
        }
        lappend result {*}[lreverse $sets]
    }
    return $result
}

# Every holding state of a gate as a dict with its walk, a list of edges that
# each move some inputs together. For Z high every input rises as one DATA
# wavefront and those outside `high` fall; for Z low `high` rises. In both the
# set function of `high` is false, so only the hold network keeps Z.
proc margin::gate_states {cell definition} {
    set pins [dict get $definition pins]
    if {![acorn::char::sets $definition $pins]} {
        fail "$cell is not set with every input DATA"
    }

    # every input sets the gate alone, so it has no hold network and no
    # holding state
    if {![acorn::network::holds $definition]} {
        return {}
    }

    set states {}
    foreach held {1 0} {
        foreach high [high_sets $pins] {
            if {[acorn::char::sets $definition $high]} continue
            if {$held} {
                set walk [list [lmap pin $pins {list $pin 1}] \
                    [lmap pin $pins {expr {$pin in $high ? [continue] : [list $pin 0]}}]]
            } else {
                set walk [list [lmap pin $high {list $pin 1}]]
            }
            set tag [string tolower "${cell}_z${held}_[join $high {}]"]
            lappend states [dict create tag $tag cell $cell held $held high $high walk $walk \
                pins $pins node zb sense [expr {$held ? 1 : -1}] output Z]
        }
    }
    return $states
}

# The latch takes D while GATE is high and holds it once GATE falls; D then
# stays or moves on. Q has the storage node's sense.
proc margin::latch_states {} {
    variable latch
    variable latch_node
    set states {}
    foreach stored {1 0} {
        foreach data {1 0} {
            set walk [list [concat [expr {$stored ? {{D 1}} : {}}] {{GATE 1}}] {{GATE 0}}]
            if {$data != $stored} {
                lappend walk [list [list D $data]]
            }
            lappend states [dict create tag dlxtp_1_q${stored}_d$data cell $latch held $stored \
                high [expr {$data ? {D} : {}}] walk $walk pins {D GATE} node $latch_node \
                sense [expr {$stored ? -1 : 1}] output Q]
        }
    }
    return $states
}

proc margin::states {cells {latch 1}} {
    set states {}
    foreach cell $cells {
        if {![regexp {^([a-z0-9]+)_(\d+)$} $cell -> gate drive]} {
            fail "'$cell' is not a cell name"
        }
        if {[catch {acorn::network::definition $::root $gate} definition]} {
            fail "unknown gate '$gate' of cell '$cell'"
        }
        lappend states {*}[gate_states $cell $definition]
    }
    if {$latch} {
        lappend states {*}[latch_states]
    }
    return $states
}

# times of a state's walk in ns: one edge a spacing, all states together
proc margin::timing {states} {
    variable first_edge
    variable spacing
    variable settle
    variable window
    set longest 0
    foreach state $states {
        set longest [expr {max($longest, [llength [dict get $state walk]])}]
    }
    set inject [expr {$first_edge + ($longest - 1) * $spacing + $settle}]
    dict create inject $inject before [expr {$inject - 0.05}] stop [expr {$inject + $window}]
}

# The unit double exponential from the pulse's start, as pwl points that the
# solver must take. Their integral is (fall - rise) within 0.3 %.
proc margin::shape_points {start} {
    variable rise
    variable fall
    set points [list 0 0 [ns $start] 0]
    set time 0.0
    foreach {until step} {15 1 50 2.5 150 5 300 10 600 25} {
        while {$time < $until - 1e-9} {
            set time [expr {$time + $step}]
            set value [expr {exp(-$time / $fall) - exp(-$time / $rise)}]
            lappend points [ns [expr {$start + $time * 1e-3}]] [format %.6g $value]
        }
    }
    lappend points [ns [expr {$start + ($time + 10) * 1e-3}]] 0
    return $points
}

proc margin::pwl {pin walk} {
    variable first_edge
    variable spacing
    variable edge
    set points {0 0}
    set level 0
    set time $first_edge
    foreach moves $walk {
        foreach move $moves {
            lassign $move name value
            if {$name ne $pin} continue
            lappend points [ns $time] [expr {$level ? "\{vdd\}" : 0}] \
                [ns [expr {$time + $edge}]] [expr {$value ? "\{vdd\}" : 0}]
            set level $value
        }
        set time [expr {$time + $spacing}]
    }
    return "pwl([join $points { }])"
}

# the netlist lines of one state: its sources, the cell, its load and the
# pulse against the held level
proc margin::state_lines {state} {
    variable load
    variable rise
    variable fall
    set tag [dict get $state tag]
    set lines [list "* [dict get $state cell], [dict get $state output] held [dict get $state held], high: [expr {[llength [dict get $state high]] ? [join [dict get $state high] { }] : {none}}]"]
    foreach pin [dict get $state pins] {
        lappend lines "v[string tolower $pin]_$tag [string tolower $pin]_$tag 0 [pwl $pin [dict get $state walk]]"
    }
    set output [string tolower "[dict get $state output]_$tag"]
    if {[dict get $state cell] eq $margin::latch} {
        lappend lines "x$tag d_$tag gate_$tag vgnd vgnd vpwr vpwr $output [dict get $state cell]"
    } else {
        lappend lines "x$tag [join [lmap pin [dict get $state pins] {string tolower ${pin}_$tag}] { }] $output vpwr vgnd [dict get $state cell]"
    }
    set node "x$tag.[dict get $state node]"
    set scale [format %.6g [expr {1e-15 / (($fall - $rise) * 1e-12)}]]
    set ends [expr {[dict get $state sense] > 0 ? "0 $node" : "$node 0"}]
    lappend lines "c$output $output 0 $load" "vq_$tag charge_$tag 0 dc 0" \
        "bq_$tag $ends i = v(charge_$tag) * $scale * v(shape)"
    return $lines
}

proc margin::trial_lines {states timing} {
    set lines [list "let hm_trial = hm_trial + 1"]
    foreach state $states {
        set tag [dict get $state tag]
        lappend lines "alter vq_$tag dc = \$&hm_q_$tag"
    }
    lappend lines "tran 0.1n [ns [dict get $timing stop]]" \
        "meas tran hm_shape integ v(shape) from=[ns [dict get $timing inject]] to=[ns [dict get $timing stop]] >> hold_margin.meas" \
        "echo shape \$&hm_trial \$&hm_shape >> hold_margin.trials"
    foreach state $states {
        set tag [dict get $state tag]
        set output [string tolower "v([dict get $state output]_$tag)"]
        lappend lines \
            "meas tran hm_z0_$tag find $output at=[ns [dict get $timing before]] >> hold_margin.meas" \
            "meas tran hm_z1_$tag find $output at=[ns [dict get $timing stop]] >> hold_margin.meas" \
            "meas tran hm_v0_$tag find v(x$tag.[dict get $state node]) at=[ns [dict get $timing inject]] >> hold_margin.meas" \
            "echo trial \$&hm_trial $tag \$&hm_q_$tag \$&hm_z0_$tag \$&hm_z1_$tag \$&hm_v0_$tag >> hold_margin.trials"
    }
    return $lines
}

# the body of a deck: the state table, the pulse, every state and the
# search, which the check replays from the trial log
proc margin::body {title states} {
    variable rise
    variable fall
    variable bounds
    variable steps
    set timing [timing $states]
    lassign $bounds low high
    set lines [list "* $title" "* written by benches/hold_margin.tcl from the gate table; do not edit" \
        "*@ pulse $rise $fall" "*@ bounds $low $high" "*@ steps $steps" \
        "*@ times [dict get $timing before] [dict get $timing inject] [dict get $timing stop]"]
    foreach state $states {
        lappend lines "*@ state [dict get $state tag] [dict get $state cell] [dict get $state held]"
    }
    lappend lines ".options klu" "vpwr vpwr 0 \{vdd\}" "vgnd vgnd 0 0" \
        "vshape shape 0 pwl([join [shape_points [dict get $timing inject]] { }])"
    foreach state $states {
        lappend lines {*}[state_lines $state]
    }
    lappend lines ".csparam vdd_level = \{vdd\}" ".control" "echo > hold_margin.meas" \
        "echo > hold_margin.trials" "let hm_trial = 0" "save v(shape)"
    foreach state $states {
        set tag [dict get $state tag]
        lappend lines [string tolower "save v([dict get $state output]_$tag) v(x$tag.[dict get $state node])"]
    }
    foreach state $states {
        set tag [dict get $state tag]
        lappend lines "let hm_lo_$tag = $low" "let hm_hi_$tag = $high" "let hm_q_$tag = $low"
    }
    lappend lines {*}[trial_lines $states $timing] "destroy all"
    foreach state $states {
        set tag [dict get $state tag]
        lappend lines "let hm_q_$tag = $high"
    }
    lappend lines {*}[trial_lines $states $timing] "destroy all" "repeat $steps"
    foreach state $states {
        set tag [dict get $state tag]
        lappend lines "let hm_q_$tag = (hm_lo_$tag + hm_hi_$tag) / 2"
    }
    set search [trial_lines $states $timing]
    foreach state $states {
        set tag [dict get $state tag]
        set sense [expr {[dict get $state held] ? "<" : ">"}]
        lappend search "if hm_z1_$tag $sense vdd_level / 2" "let hm_hi_$tag = hm_q_$tag" "else" \
            "let hm_lo_$tag = hm_q_$tag" "end"
    }
    lappend lines {*}$search "destroy all" "end" ".endc"
    return $lines
}

proc margin::write_atomic {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}

proc margin::write_deck {path cells} {
    set states [states $cells]
    set title "hold-margin bench: charge on the state node of [join $cells {, }] and $margin::latch"
    write_atomic $path "[join [body $title $states] \n]\n.end\n"
}

# the check

proc margin::read_text {path what} {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc margin::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$where holds '$text' where a number belongs"
    }
    return $text
}

# the deck's table: pulse, bounds, steps, times and states in order
proc margin::table {path} {
    set table [dict create states {}]
    foreach line [split [read_text $path deck] \n] {
        if {![string match "\*@ *" $line]} continue
        set words [lrange $line 1 end]
        set kind [lindex $words 0]
        set values [lrange $words 1 end]
        switch -- $kind {
            pulse - bounds {
                if {[llength $values] != 2} {
                    fail "$path has a garbled line '$line'"
                }
                dict set table $kind [lmap value $values {number $value "$path line '$line'"}]
            }
            times {
                if {[llength $values] != 3} {
                    fail "$path has a garbled line '$line'"
                }
                dict set table times [lmap value $values {number $value "$path line '$line'"}]
            }
            steps {
                if {[llength $values] != 1 || ![string is integer -strict $values] || $values < 1} {
                    fail "$path has a garbled line '$line'"
                }
                dict set table steps $values
            }
            state {
                lassign $values tag cell held
                if {[llength $values] != 3 || $held ni {0 1}} {
                    fail "$path has a garbled line '$line'"
                }
                if {[dict exists $table held $tag]} {
                    fail "$path lists state $tag twice"
                }
                dict lappend table states $tag
                dict set table held $tag $held
                dict set table cell $tag $cell
            }
            default {
                fail "$path has a garbled line '$line'"
            }
        }
    }
    foreach key {pulse bounds steps times} {
        if {![dict exists $table $key]} {
            fail "$path has no $key line"
        }
    }
    if {[llength [dict get $table states]] == 0} {
        fail "$path has no states"
    }
    lassign [dict get $table bounds] low high
    if {!($low < $high)} {
        fail "$path has bounds $low and $high out of order"
    }
    return $table
}

# trial lines as trial -> tag -> {charge z0 z1 v0}, and trial -> shape
proc margin::trials {path} {
    set trials [dict create]
    set shapes [dict create]
    set number 0
    foreach line [split [read_text $path "trial log"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $number"
        switch -- [lindex $words 0] {
            trial {
                if {[llength $words] != 7} {
                    fail "$where is garbled: $line"
                }
                lassign $words - trial tag charge z0 z1 v0
                if {![string is integer -strict $trial]} {
                    fail "$where is garbled: $line"
                }
                if {[dict exists $trials $trial $tag]} {
                    fail "$where repeats trial $trial of $tag"
                }
                dict set trials $trial $tag [lmap value [list $charge $z0 $z1 $v0] {number $value $where}]
            }
            shape {
                if {[llength $words] != 3 || ![string is integer -strict [lindex $words 1]]} {
                    fail "$where is garbled: $line"
                }
                dict set shapes [lindex $words 1] [number [lindex $words 2] $where]
            }
            default {
                fail "$where is garbled: $line"
            }
        }
    }
    list $trials $shapes
}

proc margin::at_rail {value level vdd} {
    variable rail_margin
    expr {abs($value - $level * $vdd) <= $rail_margin * $vdd}
}

# A trial flipped the output when it lies past VDD/2 at the sample, as the
# deck's search decides. Without its hold network a cell can still be on its
# way there, so no rail is asked for.
proc margin::flipped {held z1 vdd} {
    expr {$held ? $z1 < $vdd / 2.0 : $z1 > $vdd / 2.0}
}

# Replay the bisection of one state from its trials: the first must hold at
# the lower bound, the second flip at the upper bound, and each later one
# sit at the midpoint of what the earlier ones left. Returns {qcrit v0}.
proc margin::replay {tag held records low high steps vdd} {
    variable midpoint_tolerance
    variable rail_margin
    if {[llength $records] != $steps + 2} {
        fail "$tag has [llength $records] trials, expected [expr {$steps + 2}]"
    }
    set index 0
    set v0 ""
    foreach record $records {
        incr index
        lassign $record charge z0 z1 v
        set where "$tag, trial $index at [format %.4g $charge] fC,"
        if {![at_rail $z0 $held $vdd]} {
            fail "$where has its output at [format %.3f $z0] V before the pulse, not within [format %g [expr {100 * $rail_margin}]] % of VDD of [expr {$held ? {VDD} : {ground}}]"
        }
        set flip [flipped $held $z1 $vdd]
        if {$index == 1} {
            set expected $low
        } elseif {$index == 2} {
            set expected $high
        } else {
            set expected [expr {($low + $high) / 2.0}]
        }
        if {abs($charge - $expected) > $midpoint_tolerance * abs($expected)} {
            fail "$where should have been at [format %.6g $expected] fC"
        }
        if {$index == 1} {
            if {$flip} {
                fail "$tag flips at the lower bound, [format %g $low] fC, so the bounds do not bracket its flip"
            }
            set v0 $v
        } elseif {$index == 2} {
            if {!$flip} {
                fail "$tag does not flip at the upper bound, [format %g $high] fC, so the bounds do not bracket its flip"
            }
        } elseif {$flip} {
            set high $charge
        } else {
            set low $charge
        }
    }
    if {$high == [lindex $records 1 0]} {
        fail "$tag flips only at the upper bound, [format %g $high] fC, so its flip lies within the search's last step of it"
    }
    list $high $v0
}

proc margin::check_shapes {shapes count pulse} {
    variable shape_tolerance
    lassign $pulse rise fall
    set expected [expr {($fall - $rise) * 1e-12}]
    for {set trial 1} {$trial <= $count} {incr trial} {
        if {![dict exists $shapes $trial]} {
            fail "trial $trial has no pulse charge"
        }
        set ratio [expr {[dict get $shapes $trial] / $expected}]
        if {abs($ratio - 1.0) > $shape_tolerance} {
            fail "trial $trial drove [format %.4g [expr {$ratio * 100}]] % of the pulse's charge"
        }
    }
}

# Qcrit of every state, in the deck's order, as tag -> {cell held qcrit v0}
proc margin::results {table trials shapes vdd} {
    set steps [dict get $table steps]
    lassign [dict get $table bounds] low high
    set count [expr {$steps + 2}]
    if {[dict size $trials] != $count} {
        fail "the trial log holds [dict size $trials] trials, expected $count"
    }
    check_shapes $shapes $count [dict get $table pulse]
    set results [dict create]
    foreach tag [dict get $table states] {
        set records {}
        for {set trial 1} {$trial <= $count} {incr trial} {
            if {![dict exists $trials $trial]} {
                fail "the trial log has no trial $trial"
            }
            if {![dict exists $trials $trial $tag]} {
                fail "trial $trial has no line for $tag"
            }
            lappend records [dict get $trials $trial $tag]
        }
        lassign [replay $tag [dict get $table held $tag] $records $low $high $steps $vdd] qcrit v0
        dict set results $tag [list [dict get $table cell $tag] [dict get $table held $tag] $qcrit $v0]
    }
    dict for {trial lines} $trials {
        foreach tag [dict keys $lines] {
            if {$tag ni [dict get $table states]} {
                fail "trial $trial has a line for $tag, which the deck does not list"
            }
        }
    }
    return $results
}

# the least Qcrit among the states of the given cells, as {tag qcrit}; the
# first of equals is kept
proc margin::least {results cells} {
    set best {}
    dict for {tag result} $results {
        lassign $result cell held qcrit
        if {$cell ni $cells} continue
        if {$best eq "" || $qcrit < [lindex $best 1]} {
            set best [list $tag $qcrit]
        }
    }
    if {$best eq ""} {
        fail "no state of [join $cells {, }] was measured"
    }
    return $best
}

proc margin::figures {results} {
    variable latch
    set gates {}
    dict for {tag result} $results {
        set cell [lindex $result 0]
        if {$cell ne $latch && $cell ni $gates} {
            lappend gates $cell
        }
    }
    set lines {}
    dict for {tag result} $results {
        lassign $result cell held qcrit v0
        lappend lines [format "qcrit_%s_fc = %.4f" $tag $qcrit]
    }
    lassign [least $results $gates] tag qcrit
    lappend lines "# least: $tag" [format "qcrit_min_fc = %.4f" $qcrit]
    set latches [dict filter $results script {tag result} {expr {[lindex $result 0] eq $latch}}]
    if {[dict size $latches] > 0} {
        lassign [least $latches [list $latch]] tag qcrit
        lappend lines "# least of the latch: $tag" [format "latch_qcrit_min_fc = %.4f" $qcrit]
    }
    join $lines \n
}

proc margin::check {deck folder vdd} {
    set table [table $deck]
    lassign [trials [file join $folder hold_margin.trials]] trials shapes
    figures [results $table $trials $shapes $vdd]
}

# the hand check on th23_1

# a deck that runs the body on its own, with the kit's models and a netlist
proc margin::standalone {corner netlist body} {
    set setting [acorn::spice::corner $corner]
    set lines [list [lindex $body 0] [zb::models $corner] ".include [file normalize $netlist]" \
        ".temp [dict get $setting temp]" ".param vdd=[dict get $setting vdd]" {*}[lrange $body 1 end] ".end"]
    join $lines \n
}

# a deck in a fresh run folder; an error that ngspice reports but does not
# exit on stops it too
proc margin::run_deck {folder deck} {
    file delete -force $folder
    acorn::spice::run $folder $deck
    foreach line [split [read_text [file join $folder run.log] "ngspice log"] \n] {
        if {[regexp {^\s*Error\M} $line] || [regexp -nocase {^\s*\S*\s*error:} $line]} {
            fail "ngspice error in $folder: [string trim $line]"
        }
    }
}

# Vtrip of the output inverter: zb forced and swept with the inputs at the
# held state, until Z equals zb
proc margin::trip_deck {corner netlist cell pins levels} {
    set setting [acorn::spice::corner $corner]
    set vdd [dict get $setting vdd]
    set lines [list "* output inverter's switching point of $cell at $corner" [zb::models $corner] \
        ".include [file normalize $netlist]" ".temp [dict get $setting temp]" \
        "vpwr vpwr 0 $vdd" "vgnd vgnd 0 0"]
    foreach pin $pins {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 dc [expr {[dict get $levels $pin] * $vdd}]"
    }
    lappend lines "xdut [join [string tolower $pins] { }] z vpwr vgnd $cell" "cz z 0 $margin::load" \
        "vforce xdut.zb 0 dc 0" ".control" "dc vforce 0 $vdd 0.001" \
        "meas dc m_trip find v(z) when v(z)=v(xdut.zb)" ".endc" ".end"
    join $lines \n
}

# Nets that a conducting input nfet joins to zb in the held state. The
# injected charge spreads over them too, so they count in C.
proc margin::joined_nets {netlist pin} {
    set state [dict get $netlist state]
    set nets {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device type] ne "n" || [dict get $device g] ne $pin} continue
        set ends [list [dict get $device d] [dict get $device s]]
        if {$state ni $ends} continue
        set other [lindex [lsearch -all -inline -not -exact $ends $state] 0]
        if {$other ne "" && $other ni {VPWR VGND} && $other ni $nets} {
            lappend nets $other
        }
    }
    lsort $nets
}

# C of zb alone and of zb with its joined nets, in fF, at the intact held
# operating point of zb.tcl
proc margin::hand_capacitance {netlist nets corner} {
    variable runs
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set where "[dict get $netlist cell] at $corner"
    set group [concat [list [dict get $netlist state]] $nets]
    set queries {}
    foreach {name terminals} [zb::group_devices $netlist $group] {
        lappend queries [zb::instance xdut $netlist $name] $zb::parameters
    }
    set instances [list dut $netlist]
    set folder [file join $runs hand-$corner-capacitance]
    set session [zb::open_session $folder [zb::deck "hold-margin hand check of $where, capacitance" \
        $corner $instances 0]]
    set status [catch {zb::held_values session $instances $vdd $queries $where} values]
    acorn::session::stop session
    if {$status} {
        return -code error $values
    }
    set alone [lindex [zb::group_capacitance $netlist [list [dict get $netlist state]] xdut $values $where] 0]
    set joined [lindex [zb::group_capacitance $netlist $group xdut $values $where] 0]
    list [expr {$alone * 1e15}] [expr {$joined * 1e15}]
}

proc margin::compare_hand {measured expected} {
    variable hand_tolerance
    if {!($measured > 0) || !($expected > 0)} {
        fail "charges $measured and $expected cannot be compared"
    }
    set ratio [expr {double($measured) / $expected}]
    list $ratio [expr {abs($ratio - 1.0) <= $hand_tolerance}]
}

proc margin::hand_corner {netlist text corner} {
    variable runs
    set cell [dict get $netlist cell]
    if {![regexp {^([a-z0-9]+)_\d+$} $cell -> gate]} {
        fail "'$cell' is not a cell name"
    }
    set definition [acorn::network::definition $::root $gate]
    set pins [dict get $definition pins]
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set path [zb::hold_path $netlist]

    # zb's held state: the first input high alone, Z high
    set state {}
    foreach candidate [gate_states $cell $definition] {
        if {[dict get $candidate held] && [dict get $candidate high] eq [lrange $pins 0 0]} {
            set state $candidate
        }
    }
    if {$state eq ""} {
        fail "$cell has no holding state with [lindex $pins 0] high alone"
    }
    set found {}
    foreach {kind copy} [list intact $text open [zb::held_off $text [dict get $path device]]] {
        set folder [file join $runs hand-$corner-$kind]
        set spice [file join $runs hand-$corner-$kind.spice]
        write_atomic $spice $copy
        set body [body "hold-margin hand check of $cell at $corner, $kind" [list $state]]
        run_deck $folder [standalone $corner $spice $body]
        lassign [trials [file join $folder hold_margin.trials]] trials shapes
        set table [table [file join $folder deck.sp]]
        dict set found $kind [dict get [results $table $trials $shapes $vdd] [dict get $state tag]]
    }

    set nets [joined_nets $netlist [lindex $pins 0]]
    lassign [hand_capacitance $netlist $nets $corner] alone capacitance
    set folder [file join $runs hand-$corner-trip]
    set levels [dict create]
    foreach pin $pins {
        dict set levels $pin [expr {$pin eq [lindex $pins 0]}]
    }
    file delete -force $folder
    set values [acorn::spice::run $folder [trip_deck $corner [dict get $netlist path] $cell $pins $levels]]
    acorn::spice::require $values {m_trip} "$folder/run.log"
    set trip [dict get $values m_trip]

    lassign [dict get $found open] - - open v0
    lassign [dict get $found intact] - - intact
    set expected [expr {$capacitance * ($trip - $v0)}]
    dict create cell $cell corner $corner capacitance $capacitance trip $trip v0 $v0 \
        expected $expected open $open intact $intact device [dict get $path device] \
        tag [dict get $state tag] alone $alone nets $nets
}

proc margin::hand_report {result} {
    variable hand_tolerance
    dict with result {
        lassign [compare_hand $open $expected] ratio pass
        set bare [expr {$alone * ($trip - $v0)}]
        set lines [list \
            [format "%s %s %s: Qcrit %.3f fC with %s held off, C (Vtrip - V0) %.3f fC (C %.3f fF of zb, %s; Vtrip %.3f V, V0 %.3f V), ratio %.3f, limits %.2f to %.2f, %s" \
                $cell $corner $tag $open $device $expected $capacitance [join $nets {, }] $trip $v0 $ratio \
                [expr {1.0 - $hand_tolerance}] [expr {1.0 + $hand_tolerance}] [zb::verdict $pass]] \
            [format "%s %s %s: zb alone %.3f fF gives %.3f fC, ratio %.3f; intact Qcrit %.3f fC, %.2f times C (Vtrip - V0)" \
                $cell $corner $tag $alone $bare [expr {$open / $bare}] $intact [expr {$intact / $expected}]]]
    }
    list [join $lines \n] $pass
}

proc margin::hand_command {path} {
    set netlist [zb::read_netlist $path]
    set text [read_text $path netlist]
    set lines {}
    set pass 1
    foreach corner {ss tt} {
        lassign [hand_report [hand_corner $netlist $text $corner]] line corner_pass
        lappend lines $line
        set pass [expr {$pass && $corner_pass}]
    }
    list [join $lines \n] $pass
}

proc margin::environment {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
}

proc margin::main {arguments} {
    set usage "margin: usage: hold_margin.tcl write DECK CELL... | check DECK | hand NETLIST"
    set pass 1
    set status [catch {
        switch -- [lindex $arguments 0] {
            write {
                if {[llength $arguments] < 3} {
                    fail [string range $usage 8 end]
                }
                write_deck [lindex $arguments 1] [lrange $arguments 2 end]
                set output ""
            }
            check {
                if {[llength $arguments] != 2} {
                    fail [string range $usage 8 end]
                }
                environment {SIGNOFF_DIR SIGNOFF_VDD}
                set output [check [lindex $arguments 1] $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)]
            }
            hand {
                if {[llength $arguments] != 2} {
                    fail [string range $usage 8 end]
                }
                lassign [hand_command [lindex $arguments 1]] output pass
            }
            default {
                fail [string range $usage 8 end]
            }
        }
    } message]
    if {$status} {
        if {![regsub {^(acorn|zb|margin): } $message {margin: } message]} {
            set message "margin: $message"
        }
        puts stderr [lindex [split $message \n] 0]
        return 1
    }
    if {$output ne ""} {
        puts $output
    }
    expr {$pass ? 0 : 1}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [margin::main $argv]
}
