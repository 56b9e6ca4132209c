namespace eval acorn::char {
    # slew is 20 % to 80 %, so a straight ramp is slew / 0.6 from rail to rail
    variable slew_low 0.2
    variable slew_high 0.8
    variable slews {0.01 1.5}
    variable points 7
    variable least_load 0.0005
    # Each drive's load limit is the last load of its grid and its
    # max_capacitance. The ss rise transitions of the drive 1 cells of ca989e5
    # with 1.5 ns input slew were 0.64 to 0.66 ns at 0.058 pF and 1.54 to 1.55
    # ns at 0.15 pF, so they reached the 1.5 ns max_transition at 0.145 to
    # 0.146 pF; the grid ends at 0.14 pF, and drive 2 is set at twice that.
    variable load_limit {1 0.14 2 0.28}

    # walking edges and the state before a measured edge
    variable walk_slew 0.05
    variable rail_margin 0.10

    # A transient stops this long after its measured edge starts: the input
    # ramp, then the output's own time at the load. At the stop, Z must lie
    # within settle_margin of its rail, or the run fails.
    variable settle {
        tt {intrinsic 0.6 resistance 24.0}
        ss {intrinsic 1.2 resistance 40.0}
    }
    variable settle_margin 0.02
    variable pin_slew 0.1

    # Transient step in ns. An edge of Z read between few time points reads
    # slow, by up to 1.6 % over six steps and 30 % over one, so a measured
    # edge (20 % to 80 %) shorter than edge_steps steps is simulated again at
    # its slew over refined_steps. The margin between the two covers a first
    # reading 30 % slow.
    variable time_step 0.02
    variable edge_steps 6
    variable refined_steps 8
    variable refinements 2
}

proc acorn::char::geometric {first last count} {
    set ratio [expr {pow(double($last) / $first, 1.0 / ($count - 1))}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$index == $count - 1 ? double($last) : $first * pow($ratio, $index)}]
    }
    return $values
}

proc acorn::char::slew_index {} {
    variable slews
    variable points
    geometric {*}$slews $points
}

proc acorn::char::load_index {drive} {
    variable least_load
    variable load_limit
    variable points
    if {![dict exists $load_limit $drive]} {
        error "acorn: no load limit for drive '$drive'"
    }
    geometric $least_load [dict get $load_limit $drive] $points
}

proc acorn::char::ramp {slew} {
    variable slew_low
    variable slew_high
    expr {$slew / ($slew_high - $slew_low)}
}

# time from the start of a measured edge to the stop, in ns, load in pF
proc acorn::char::settle_time {corner slew load} {
    variable settle
    if {![dict exists $settle $corner]} {
        error "acorn: unknown corner '$corner' (corners: [join [dict keys $settle] {, }])"
    }
    set rule [dict get $settle $corner]
    expr {[ramp $slew] + [dict get $rule intrinsic] + [dict get $rule resistance] * $load}
}

# The step in ns for a run again after a run at step whose edge of Z took
# slew ns, or empty when that edge spans edge_steps steps or more.
proc acorn::char::finer_step {step slew} {
    variable edge_steps
    variable refined_steps
    if {![string is double -strict $slew] || $slew <= 0} {
        error "acorn: an edge of Z of '$slew' ns gives no time step"
    }
    if {$slew >= $edge_steps * $step} {
        return ""
    }
    format %.4g [expr {double($slew) / $refined_steps}]
}

# states of a cell

proc acorn::char::vector {pins high} {
    set values [dict create]
    foreach pin $pins {
        dict set values $pin [expr {$pin in $high}]
    }
    return $values
}

proc acorn::char::sets {definition high} {
    acorn::network::reference_true $definition [vector [dict get $definition pins] $high]
}

# Side states of a DATA arc: the other inputs asserted, as a list, for which
# the input completes the set function from Z low.
proc acorn::char::side_states {definition pin} {
    set pins [dict get $definition pins]
    if {$pin ni $pins} {
        error "acorn: [dict get $definition name] has no input '$pin'"
    }
    set others [lsearch -all -inline -not -exact $pins $pin]
    set states {}
    foreach values [acorn::network::vectors $others] {
        set high [lmap other $others {expr {[dict get $values $other] ? $other : [continue]}}]
        if {[sets $definition $high]} continue
        if {![sets $definition [concat $high [list $pin]]]} continue
        lappend states $high
    }
    return $states
}

# Every reachable pair of input vector and Z, as {high z}: a vector that
# sets the function has Z high, all NULL has Z low, any other holds either.
proc acorn::char::leakage_states {definition} {
    set pins [dict get $definition pins]
    set states {}
    foreach values [acorn::network::vectors $pins] {
        set high [lmap pin $pins {expr {[dict get $values $pin] ? $pin : [continue]}}]
        if {[sets $definition $high]} {
            lappend states [list $high 1]
        } elseif {[llength $high] == 0} {
            lappend states [list $high 0]
        } else {
            lappend states [list $high 1] [list $high 0]
        }
    }
    return $states
}

# Walks from all NULL, each a list of {pin level} steps, one at a time.
# Inputs rise in pin order; a held DATA state first rises every input.
proc acorn::char::walk_to {definition high z} {
    set pins [dict get $definition pins]
    set steps {}
    if {$z && ![sets $definition $high]} {
        foreach pin $pins {lappend steps [list $pin 1]}
        foreach pin $pins {
            if {$pin ni $high} {lappend steps [list $pin 0]}
        }
        return $steps
    }
    if {!$z && [sets $definition $high]} {
        error "acorn: [dict get $definition name] cannot hold Z low with [join $high {, }] asserted"
    }
    foreach pin $pins {
        if {$pin in $high} {lappend steps [list $pin 1]}
    }
    return $steps
}

# the inputs asserted after each {pin level} step, from all NULL
proc acorn::char::asserted {steps} {
    set high {}
    set result {}
    foreach step $steps {
        lassign $step pin level
        if {$level} {
            lappend high $pin
        } else {
            set high [lsearch -all -inline -not -exact $high $pin]
        }
        lappend result $high
    }
    return $result
}

# the expected Z after each step, from the gate's own rule
proc acorn::char::follow {definition steps} {
    set z 0
    set trace {}
    foreach high [asserted $steps] {
        if {[sets $definition $high]} {
            set z 1
        } elseif {[llength $high] == 0} {
            set z 0
        }
        lappend trace $z
    }
    return $trace
}

# the characteriser's runs, each a dict: kind, pin, side, steps, z before
# the measured step and the measured step itself (the last step)
proc acorn::char::data_run {definition pin side} {
    set steps [walk_to $definition $side 0]
    lappend steps [list $pin 1]
    dict create kind data pin $pin side $side steps $steps before 0 after 1
}

proc acorn::char::null_run {definition pin} {
    set steps [walk_to $definition [list $pin] 1]
    lappend steps [list $pin 0]
    dict create kind null pin $pin side {} steps $steps before 1 after 0
}

proc acorn::char::leakage_run {definition high z} {
    dict create kind leakage pin {} side $high steps [walk_to $definition $high $z] \
        before $z after $z
}

proc acorn::char::pin_run {definition pin} {
    dict create kind pin pin $pin side {} steps [list [list $pin 1] [list $pin 0]] \
        before 0 after [lindex [follow $definition [list [list $pin 1] [list $pin 0]]] end]
}

# Liberty condition of a leakage state, naming Z where the vector holds
proc acorn::char::when {definition high z} {
    set terms {}
    foreach pin [dict get $definition pins] {
        lappend terms [expr {$pin in $high ? $pin : "!$pin"}]
    }
    if {[llength $high] > 0 && ![sets $definition $high]} {
        lappend terms [expr {$z ? "Z" : "!Z"}]
    }
    join $terms &
}

# selection

# The slowest run at each point, from runs given as {key delay}; an equal
# delay keeps the first.
proc acorn::char::slowest {runs} {
    if {[llength $runs] == 0} {
        error "acorn: no runs to choose the slowest from"
    }
    set best {}
    set most {}
    foreach {key delay} $runs {
        if {![string is double -strict $delay]} {
            error "acorn: delay '$delay' of $key is not a number"
        }
        if {$most eq "" || $delay > $most} {
            set best $key
            set most $delay
        }
    }
    return $best
}

# The surveyed points of a grid, as {slew load} pairs: its four corners, its
# centre and the middles of its four edges.
proc acorn::char::survey_points {slews loads} {
    set points {}
    foreach row [list 0 [expr {[llength $slews] / 2}] [expr {[llength $slews] - 1}]] {
        foreach column [list 0 [expr {[llength $loads] / 2}] [expr {[llength $loads] - 1}]] {
            lappend points [list [lindex $slews $row] [lindex $loads $column]]
        }
    }
    return $points
}

# The side states to sweep, from survey entries {slew load side delay} with
# delays in s: every state that comes within near (2 ps) of the slowest at
# any surveyed point, in the order of the survey.
proc acorn::char::near_slowest {survey {near 2e-12}} {
    if {[llength $survey] == 0} {
        error "acorn: no survey to choose the side states from"
    }
    set most [dict create]
    foreach entry $survey {
        if {[llength $entry] != 4} {
            error "acorn: survey entry '$entry' is not {slew load side delay}"
        }
        lassign $entry slew load side delay
        if {![string is double -strict $delay]} {
            error "acorn: delay '$delay' of side state {[join $side { }]} is not a number"
        }
        set key [list $slew $load]
        if {![dict exists $most $key] || $delay > [dict get $most $key]} {
            dict set most $key $delay
        }
    }
    set chosen {}
    foreach entry $survey {
        lassign $entry slew load side delay
        if {$delay >= [dict get $most [list $slew $load]] - $near && $side ni $chosen} {
            lappend chosen $side
        }
    }
    return $chosen
}

# The swept DATA table must hold every surveyed side state at each surveyed
# point, to within tolerance (ns); survey entries are {slew load side delay},
# delays in s and the table in ns.
proc acorn::char::check_slowest {name survey slews loads table {tolerance 1e-4}} {
    set most [dict create]
    foreach entry $survey {
        lassign $entry slew load side delay
        set key [list $slew $load]
        if {![dict exists $most $key] || $delay > [lindex [dict get $most $key] 0]} {
            dict set most $key [list $delay $side]
        }
    }
    dict for {key best} $most {
        lassign $key slew load
        lassign $best delay side
        set row [lsearch -exact -real $slews $slew]
        set column [lsearch -exact -real $loads $load]
        if {$row < 0 || $column < 0} {
            error "acorn: $name surveyed a point off the grid, $slew ns and $load pF"
        }
        set swept [lindex $table $row $column]
        if {$swept < $delay * 1e9 - $tolerance} {
            error "acorn: $name table gives [format %.1f [expr {$swept * 1e3}]] ps at $slew ns, $load pF, but side state {[join $side { }]} takes [format %.1f [expr {$delay * 1e12}]] ps"
        }
    }
}

# checks of a finished run, from its measurements: Z at its rail before the
# measured edge and settled at the stop
proc acorn::char::check_run {name values vdd before after} {
    variable rail_margin
    variable settle_margin
    foreach key {m_zpre m_zend} {
        if {[dict exists $values failed] && $key in [dict get $values failed]} {
            error "acorn: measurement $key failed in $name"
        }
    }
    if {![dict exists $values m_zpre]} {
        error "acorn: $name has no measurement m_zpre"
    }
    set zpre [dict get $values m_zpre]
    set rail [expr {$before ? $vdd : 0.0}]
    if {abs($zpre - $rail) > $rail_margin * $vdd} {
        error "acorn: $name found Z at [format %.3f $zpre] V before the edge, expected [format %.2f $rail] V"
    }
    if {![dict exists $values m_zend]} {
        error "acorn: $name has no measurement m_zend"
    }
    set zend [dict get $values m_zend]
    set rail [expr {$after ? $vdd : 0.0}]
    if {abs($zend - $rail) > $settle_margin * $vdd} {
        error "acorn: $name did not settle, Z at [format %.3f $zend] V at the stop, expected [format %.2f $rail] V"
    }
}

# Energy of an arc in pJ from the supply charge in C (ngspice's sign: a
# supply that delivers charge reads negative), less leakage over the window
# and less the charge delivered into the load over the same window, which is
# the load times lift, the rise of Z in V from the edge to the stop (zero for
# a falling Z), drawn from the supply at VDD.
proc acorn::char::energy {charge vdd leakage window load lift} {
    if {$lift < 0} {
        error "acorn: a rise of Z of $lift V is negative"
    }
    set supplied [expr {-$charge * $vdd * 1e12}]
    set leaked [expr {$leakage * 1e-9 * $window * 1e-9 * 1e12}]
    set loaded [expr {$load * 1e-12 * $lift * $vdd * 1e12}]
    expr {$supplied - $leaked - $loaded}
}
