#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools comparison.tcl]
source [file join $root char liberty.tcl]

namespace eval wait {
    # time from the start of the last walking edge to the start of the
    # measured NULL edge, in ns
    variable hold 1000.0

    # input slew in ns and load in pF
    variable points {{0.01 0.0005} {0.1 0.005}}

    # Largest step over the hold, and the tick spacing that bounds the step
    # inside the walks and inside the measured edges, where the fastest edge
    # of Z takes about 25 ps. Every arc's run sees every tick, so the walks
    # take 50 ps rather than the characteriser's 20 ps. With these three
    # against 20 ps, 2.5 ps and 1 ns together no delay moved by more than
    # 0.2 ps at tt and 0.1 ps at ss.
    variable hold_step 10.0
    variable walk_step 0.05
    variable edge_step 0.005

    # the bound of sign-off's arcs check: 5 % or 2 ps, whichever is larger
    variable share 0.05
    variable least_ps 2.0

    variable results null_wait.arcs
}

proc wait::fail {message} {
    return -code error "wait: $message"
}

# A source of zeros with a corner every step ns from first to last, so that
# the solver takes no longer step inside that window.
proc wait::ticks {source first last step} {
    set count [expr {int(ceil(($last - $first) / $step)) + 1}]
    list "let tick_index = vector([expr {2 * $count}])" \
        "let tick_half = floor(tick_index / 2)" \
        "let tick_times = (tick_half * [format %.6g $step] + [format %.6g $first]) * 1e-9 * (1 - tick_index + 2 * tick_half)" \
        "alter @$source\[pwl\] = tick_times"
}

# arcs of the deck as {name cell pin slew load}
proc wait::arcs {cells} {
    variable points
    set arcs {}
    foreach cell $cells {
        if {![regexp {^([a-z0-9]+)_(\d+)$} $cell -> gate]} {
            fail "'$cell' is not a cell name"
        }
        set definition [acorn::network::definition $::root $gate]
        foreach pin [dict get $definition pins] {
            set index 0
            foreach point $points {
                lappend arcs [list ${cell}_[string tolower $pin]_[incr index] $cell $pin {*}$point]
            }
        }
    }
    return $arcs
}

# The characteriser's NULL run of an arc with the hold before its measured
# edge: {points edge stop walked}, times in ns from the run's own start, the
# points as pin -> {time level ...} in units of VDD.
proc wait::held_run {cell pin corner slew load} {
    variable hold
    regexp {^([a-z0-9]+)_} $cell -> gate
    set definition [acorn::network::definition $::root $gate]
    set pins [dict get $definition pins]
    set run [acorn::char::null_run $definition $pin]
    dict set run measured [expr {[llength [dict get $run steps]] - 1}]
    lassign [acorn::char::schedule $run $pins $corner $slew $load] points times
    set edge [lindex $times end]
    set last [lindex $times end-1]
    set shift [expr {$last + $hold - $edge}]
    set held [dict create]
    dict for {name values} $points {
        set moved {}
        foreach {time level} $values {
            if {$time >= $edge} {
                set time [expr {$time + $shift}]
            }
            lappend moved $time $level
        }
        dict set held $name $moved
    }
    set spacing [acorn::char::settle_time $corner $acorn::char::walk_slew $load]
    list $held [expr {$edge + $shift}] \
        [expr {$edge + $shift + [acorn::char::settle_time $corner $slew $load]}] \
        [expr {$last + $spacing}]
}

# Control lines of one corner. Every arc's measured edge starts at the same
# time, so one window of fine ticks serves them all; each walk starts as
# much later as it is shorter, from the same NULL state.
proc wait::corner_lines {arcs corner} {
    variable hold
    variable hold_step
    variable walk_step
    variable edge_step
    variable results
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set runs [dict create]
    set latest 0.0
    foreach arc $arcs {
        lassign $arc name cell pin slew load
        set held [held_run $cell $pin $corner $slew $load]
        dict set runs $name $held
        set latest [expr {max($latest, [lindex $held 1])}]
    }
    set start [expr {ceil($latest)}]

    set lines {}
    set walked 0.0
    set stop $start
    dict for {name held} $runs {
        lassign $held points edge finish last
        set offset [expr {$start - $edge}]
        set walked [expr {max($walked, $last + $offset)}]
        set stop [expr {max($stop, $finish + $offset)}]
        dict for {pin values} $points {
            set shifted [list 0 0]
            foreach {time level} [lrange $values 2 end] {
                lappend shifted [acorn::char::ns [expr {$time + $offset}]] [format %.6g [expr {$level * $vdd}]]
            }
            lappend lines "alter @v[string tolower $pin]_$name\[pwl\] = \[ [join $shifted { }] \]"
        }
    }
    set end [expr {$stop + 0.05}]
    foreach source {vtick_walk vtick_edge} first [list 0.0 $start] last [list $walked $end] \
            step [list $walk_step $edge_step] {
        lappend lines {*}[ticks $source $first $last $step]
    }
    lappend lines "tran [acorn::char::ns $walk_step] [acorn::char::ns $end] 0 [acorn::char::ns $hold_step]" \
        "echo corner $corner > $results"
    set half [format %.6g [expr {$vdd / 2.0}]]
    foreach arc $arcs {
        lassign $arc name cell pin slew load
        lassign [dict get $runs $name] points edge finish
        set input v([string tolower $pin]_$name)
        lappend lines \
            "meas tran w_zpre_$name find v(z_$name) at=[acorn::char::ns $start]" \
            "meas tran w_zend_$name find v(z_$name) at=[acorn::char::ns [expr {$finish + $start - $edge}]]" \
            "meas tran w_delay_$name trig $input val=$half td=[acorn::char::ns $start] fall=1 targ v(z_$name) val=$half td=[acorn::char::ns $start] fall=1" \
            "echo arc $name \$&w_zpre_$name \$&w_zend_$name \$&w_delay_$name >> $results"
    }
    return $lines
}

proc wait::deck {cells} {
    variable hold
    set arcs [arcs $cells]
    set lines [list "* NULL-wait bench: NULL arcs of [join $cells {, }] after [format %g $hold] ns with the other inputs NULL" \
        "* written by benches/null_wait.tcl from the gate table; do not edit" \
        "*@ hold [format %g $hold]"]
    foreach arc $arcs {
        lappend lines "*@ arc [join $arc { }]"
    }
    lappend lines ".options klu" ".csparam vdd_level = {vdd}" "vpwr vpwr 0 {vdd}" "vgnd vgnd 0 0" \
        "vtick_walk tick_walk 0 pwl(0 0 1 0)" "vtick_edge tick_edge 0 pwl(0 0 1 0)"
    foreach arc $arcs {
        lassign $arc name cell pin slew load
        regexp {^([a-z0-9]+)_} $cell -> gate
        set pins [dict get [acorn::network::definition $::root $gate] pins]
        lappend lines "* $cell $pin at [format %g $slew] ns and [format %g [expr {$load * 1e3}]] fF"
        set nodes {}
        foreach input $pins {
            set node [string tolower $input]_$name
            lappend lines "v$node $node 0 pwl(0 0 1 0)"
            lappend nodes $node
        }
        lappend lines "x$name [join $nodes { }] z_$name vpwr vgnd $cell" \
            "cz_$name z_$name 0 [format %g [expr {$load * 1e3}]]f"
    }

    # the supply tells the corners apart
    lappend lines .control
    foreach arc $arcs {
        lassign $arc name cell pin
        lappend lines "save v(z_$name) v([string tolower $pin]_$name)"
    }
    foreach corner [dict keys $acorn::spice::corners] {
        set vdd [dict get [acorn::spice::corner $corner] vdd]
        lappend lines "if abs(vdd_level - $vdd) < 0.001" {*}[corner_lines $arcs $corner] end
    }
    lappend lines .endc .end
    join $lines \n
}

proc wait::write_deck {path cells} {
    set text [deck $cells]
    set handle [open $path.tmp w]
    puts $handle $text
    close $handle
    file rename -force $path.tmp $path
}

# the arcs that the deck lists, from its *@ lines
proc wait::deck_arcs {path} {
    if {![file exists $path]} {
        fail "no deck $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set arcs {}
    foreach line [split $text \n] {
        if {[regexp {^\*@ arc (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> name cell pin slew load]} {
            lappend arcs [list $name $cell $pin $slew $load]
        }
    }
    if {[llength $arcs] == 0} {
        fail "$path lists no arcs"
    }
    return $arcs
}

# The deck's results as name -> {zpre zend delay}, for the corner that the
# run names; every arc once, every value a number.
proc wait::read_results {path arcs corner} {
    if {![file exists $path]} {
        fail "no results $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![regexp {^corner (\S+)$} [lindex $lines 0] -> ran]} {
        fail "$path does not start with its corner"
    }
    if {$ran ne $corner} {
        fail "$path holds the $ran corner, not $corner"
    }
    set names [lmap arc $arcs {lindex $arc 0}]
    set results [dict create]
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5 || [lindex $words 0] ne "arc"} {
            fail "unreadable line in $path: $line"
        }
        lassign $words - name zpre zend delay
        if {$name ni $names} {
            fail "$path holds an arc $name that the deck does not list"
        }
        if {[dict exists $results $name]} {
            fail "$path holds arc $name twice"
        }
        foreach value [list $zpre $zend $delay] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                fail "arc $name in $path reads '$value'"
            }
        }
        dict set results $name [list $zpre $zend $delay]
    }
    foreach name $names {
        if {![dict exists $results $name]} {
            fail "$path lacks arc $name"
        }
    }
    return $results
}

proc wait::within {simulated table} {
    variable share
    variable least_ps
    expr {abs($simulated - $table) <= max($share * $table, $least_ps)}
}

# the row furthest from its table, as a share of the table; rows are
# {name cell pin slew load simulated table}, delays in ps
proc wait::worst {rows} {
    if {[llength $rows] == 0} {
        fail "no arcs to judge"
    }
    set best {}
    foreach row $rows {
        lassign $row name cell pin slew load simulated table
        set deviation [expr {$simulated / $table - 1.0}]
        if {$best eq "" || abs($deviation) > abs([lindex $best end])} {
            set best [list {*}$row $deviation]
        }
    }
    return $best
}

# Rows of every arc against the Liberty, after the rails are checked: Z
# high before the edge and low at the stop, as the characteriser holds them.
proc wait::judge {arcs results liberty vdd} {
    set rows {}
    set cells [dict create]
    foreach arc $arcs {
        lassign $arc name cell pin slew load
        if {![dict exists $cells $cell]} {
            dict set cells $cell [dict get [acorn::compare::liberty_cell $liberty $cell] tables]
        }
        set tables [dict get $cells $cell]
        if {![dict exists $tables [list $pin cell_fall]]} {
            fail "$liberty has no cell_fall table for $cell pin $pin"
        }
        lassign [dict get $results $name] zpre zend delay
        if {abs($zpre - $vdd) > $acorn::char::rail_margin * $vdd} {
            fail "arc $name found Z at [format %.3f $zpre] V before the edge, expected [format %.2f $vdd] V"
        }
        if {abs($zend) > $acorn::char::settle_margin * $vdd} {
            fail "arc $name did not settle, Z at [format %.3f $zend] V at the stop"
        }
        if {$delay <= 0} {
            fail "arc $name has a delay of $delay s"
        }
        set table [expr {[acorn::compare::interpolate [dict get $tables [list $pin cell_fall]] $slew $load] * 1e3}]
        lappend rows [list $name $cell $pin $slew $load [expr {$delay * 1e12}] $table]
    }
    return $rows
}

proc wait::report {corner rows} {
    variable hold
    set lines {}
    set misses 0
    foreach row $rows {
        lassign $row name cell pin slew load simulated table
        set pass [within $simulated $table]
        if {!$pass} {incr misses}
        lappend lines [format "# %s %s at %s, %g ns and %g fF after %g ns NULL: %.1f ps against %.1f ps in the Liberty, %+.1f %%%s" \
            $cell $pin $corner $slew [expr {$load * 1e3}] $hold $simulated $table \
            [expr {($simulated / $table - 1.0) * 100.0}] [expr {$pass ? "" : ", outside 5 % or 2 ps"}]]
    }
    lassign [worst $rows] name cell pin slew load simulated table deviation
    lappend lines [format "# furthest from its table: %s %s at %g ns and %g fF" $cell $pin $slew \
        [expr {$load * 1e3}]] "misses = $misses" [format "worst_pct = %.2f" [expr {$deviation * 100.0}]]
    join $lines \n
}

# against the committed Liberty of the corner unless another is named
proc wait::check {deck folder corner vdd {liberty ""}} {
    variable results
    if {![dict exists $acorn::spice::corners $corner]} {
        fail "unknown corner '$corner' (corners: [join [dict keys $acorn::spice::corners] {, }])"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "supply '$vdd' is not a voltage"
    }
    set arcs [deck_arcs $deck]
    set found [read_results [file join $folder $results] $arcs $corner]
    if {$liberty eq ""} {
        set liberty [file join $::root lib [acorn::liberty::name $corner].lib]
    }
    report $corner [judge $arcs $found $liberty $vdd]
}

proc wait::main {arguments} {
    set usage "usage: null_wait.tcl write DECK CELL... | check DECK"
    set status [catch {
        switch -- [lindex $arguments 0] {
            write {
                if {[llength $arguments] < 3} {
                    fail $usage
                }
                write_deck [lindex $arguments 1] [lrange $arguments 2 end]
                set output ""
            }
            check {
                if {[llength $arguments] != 2} {
                    fail $usage
                }
                foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
                    if {![info exists ::env($name)] || $::env($name) eq ""} {
                        fail "$name is not set"
                    }
                }
                set output [check [lindex $arguments 1] $::env(SIGNOFF_DIR) \
                    $::env(SIGNOFF_CORNER) $::env(SIGNOFF_VDD)]
            }
            default {
                fail $usage
            }
        }
    } message]
    if {$status} {
        if {![regsub {^(acorn|wait): } $message {wait: } message]} {
            set message "wait: $message"
        }
        puts stderr [lindex [split $message \n] 0]
        return 1
    }
    if {$output ne ""} {
        puts $output
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [wait::main $argv]
}
