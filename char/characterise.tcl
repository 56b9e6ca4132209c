#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
foreach part {tcl/rules.tcl tcl/network.tcl char/spice.tcl char/char.tcl char/session.tcl} {
    source [file join $root $part]
}

# pwl points of each input and the times of a run's steps, in ns
proc acorn::char::schedule {run pins corner slew load} {
    variable walk_slew
    set spacing [settle_time $corner $walk_slew $load]
    set measured [dict get $run measured]
    set time 0.1
    set level [dict create]
    set points [dict create]
    foreach pin $pins {
        dict set level $pin 0
        dict set points $pin {0 0}
    }
    set times {}
    set index 0
    foreach step [dict get $run steps] {
        lassign $step pin value
        set edge [expr {$index in $measured ? [ramp $slew] : [ramp $walk_slew]}]
        set wait [expr {$index in $measured ? [settle_time $corner $slew $load] : $spacing}]
        dict lappend points $pin $time [dict get $level $pin] [expr {$time + $edge}] $value
        dict set level $pin $value
        lappend times $time
        set time [expr {$time + $wait}]
        incr index
    }
    list $points $times $time
}

proc acorn::char::ns {value} {
    format %.6gn $value
}

# ngspice commands of one run, and the stop time; the step is in ns
proc acorn::char::commands {run pins corner vdd slew load {step ""}} {
    if {$step eq ""} {
        set step $acorn::char::time_step
    }
    lassign [schedule $run $pins $corner $slew $load] points times stop
    set commands [list "destroy all"]
    foreach pin $pins {
        set values [lmap value [dict get $points $pin] {expr {$value}}]
        set scaled {}
        foreach {time level} $values {
            lappend scaled [ns $time] [expr {$level * $vdd}]
        }
        lappend commands "alter @v[string tolower $pin]\[pwl\] = \[ [join $scaled { }] \]"
    }
    lappend commands "alter cload = ${load}p" "tran [ns $step] [ns [expr {$stop + 0.05}]]"

    set half [format %.6g [expr {$vdd / 2.0}]]
    set low [format %.6g [expr {$vdd * $acorn::char::slew_low}]]
    set high [format %.6g [expr {$vdd * $acorn::char::slew_high}]]
    set input v([string tolower [dict get $run pin]])
    switch -- [dict get $run kind] {
        data - null {
            set edge [lindex $times end]
            set sense [expr {[dict get $run kind] eq "data" ? "rise" : "fall"}]
            lappend commands \
                "meas tran m_zpre find v(z) at=[ns $edge]" \
                "meas tran m_zend find v(z) at=[ns $stop]" \
                "meas tran m_delay trig $input val=$half td=[ns $edge] $sense=1 targ v(z) val=$half td=[ns $edge] $sense=1"
            if {$sense eq "rise"} {
                lappend commands "meas tran m_slew trig v(z) val=$low td=[ns $edge] rise=1 targ v(z) val=$high td=[ns $edge] rise=1"
            } else {
                lappend commands "meas tran m_slew trig v(z) val=$high td=[ns $edge] fall=1 targ v(z) val=$low td=[ns $edge] fall=1"
            }
            lappend commands "meas tran m_charge integ i(vpwr) from=[ns $edge] to=[ns $stop]"
            set window [expr {$stop - $edge}]
        }
        pin {
            lassign $times rise fall
            lappend commands \
                "meas tran m_zpre find v(z) at=[ns $rise]" \
                "meas tran m_zend find v(z) at=[ns $stop]" \
                "meas tran m_qrise integ i(v[string tolower [dict get $run pin]]) from=[ns $rise] to=[ns $fall]" \
                "meas tran m_qfall integ i(v[string tolower [dict get $run pin]]) from=[ns $fall] to=[ns $stop]"
            set window 0
        }
        leakage {
            lappend commands \
                "meas tran m_zpre find v(z) at=[ns $stop]" \
                "meas tran m_zend find v(z) at=[ns $stop]" \
                "meas tran m_zb find v(xdut.$acorn::char::state_node) at=[ns $stop]"
            set window 0
        }
    }
    list $commands $window
}

proc acorn::char::describe {cell run slew load} {
    set text "$cell [dict get $run kind]"
    if {[dict get $run pin] ne ""} {append text " [dict get $run pin]"}
    if {[dict get $run kind] in {data leakage}} {
        append text " with {[join [dict get $run side] { }]}"
    }
    if {[dict get $run kind] eq "leakage"} {append text " Z=[dict get $run after]"}
    if {[dict get $run kind] in {data null}} {
        append text " at [format %.4g $slew] ns, [format %.4g $load] pF"
    }
    return $text
}

# A DATA or NULL run is made again at a finer step while its edge of Z is
# too short for the step, at most refinements times.
proc acorn::char::simulate {sessionVar cell run pins corner vdd slew load} {
    upvar 1 $sessionVar session
    variable time_step
    variable refinements
    set name [describe $cell $run $slew $load]
    switch -- [dict get $run kind] {
        data - null {set wanted {m_delay m_slew m_charge}}
        pin {set wanted {m_qrise m_qfall}}
        leakage {set wanted {m_zb}}
    }
    set step $time_step
    for {set made 0} {1} {incr made} {
        lassign [commands $run $pins $corner $vdd $slew $load $step] commands window
        set values [acorn::session::measures [acorn::session::ask session $commands] $name]
        check_run $name $values $vdd [dict get $run before] [dict get $run after]
        acorn::session::complete $values $wanted $name
        if {[dict get $run kind] ni {data null}} break
        set edge [expr {[dict get $values m_slew] * 1e9}]
        set finer [finer_step $step $edge]
        if {$finer eq ""} break
        if {$made == $refinements} {
            error "acorn: $name has an edge of Z of [format %.4g [expr {$edge * 1e3}]] ps, under $acorn::char::edge_steps time steps of [format %.4g [expr {$step * 1e3}]] ps after $refinements finer runs"
        }
        set step $finer
    }
    dict set values window $window
    dict set values step $step
    if {[dict get $run kind] eq "leakage"} {
        set where "$name, operating point"
        set held [acorn::session::measures [acorn::session::ask session \
            [operating_point $run $pins $vdd $values]] $where]
        acorn::session::complete $held {m_opz m_power} $where
        check_run $where [dict create m_zpre [dict get $held m_opz] \
            m_zend [dict get $held m_opz]] $vdd [dict get $run after] [dict get $run after]
        dict set values m_power [dict get $held m_power]
    }
    return $values
}

# The operating point of a walked state, which holds because the nodesets
# start Z and Zb where the walk left them. Leakage is the power of every
# source, inputs included.
proc acorn::char::operating_point {run pins vdd values} {
    set levels [dict create]
    foreach pin $pins {dict set levels $pin 0}
    foreach step [dict get $run steps] {
        dict set levels {*}$step
    }
    set commands [list "destroy all" \
        "alterparam zset=[dict get $values m_zend]" \
        "alterparam zbset=[dict get $values m_zb]" reset]
    set power "- $vdd * i(vpwr)"
    foreach pin $pins {
        set level [expr {[dict get $levels $pin] * $vdd}]
        lappend commands "alter @v[string tolower $pin]\[pwl\] = \[ 0 $level \]"
        append power " - $level * i(v[string tolower $pin])"
    }
    lappend commands op "let m_opz = v(z)" "let m_power = $power" "print m_opz m_power"
    return $commands
}

# Delay, slew and energy tables of one run kind over the grid, in ns and pJ.
# Each entry is the slowest of the runs at its point. Runs already made are
# taken from done, a dict keyed by {slew load side}.
proc acorn::char::sweep {sessionVar cell runs pins corner vdd slews loads leakage {done {}}} {
    upvar 1 $sessionVar session
    set tables [dict create delay {} slew {} energy {} side {} step {}]
    foreach slew $slews {
        set rows [dict create delay {} slew {} energy {} side {} step {}]
        foreach load $loads {
            set measured {}
            foreach run $runs {
                set key [list $slew $load [dict get $run side]]
                if {[dict exists $done $key]} {
                    set values [dict get $done $key]
                } else {
                    set values [simulate session $cell $run $pins $corner $vdd $slew $load]
                }
                lappend measured [list $run $values] [expr {[dict get $values m_delay]}]
            }
            lassign [slowest $measured] run values
            set rising [expr {[dict get $run kind] eq "data"}]
            set final [concat [dict get $run side] [list [dict get $run pin]]]
            set key [when_key $rising $final]
            set lift [expr {$rising ? [dict get $values m_zend] - [dict get $values m_zpre] : 0.0}]
            dict lappend rows delay [expr {[dict get $values m_delay] * 1e9}]
            dict lappend rows slew [expr {[dict get $values m_slew] * 1e9}]
            dict lappend rows energy [energy [dict get $values m_charge] $vdd \
                [dict get $leakage $key] [dict get $values window] $load $lift]
            dict lappend rows side [dict get $run side]
            dict lappend rows step [dict get $values step]
        }
        foreach key {delay slew energy side step} {
            dict lappend tables $key [dict get $rows $key]
        }
    }
    return $tables
}

# The DATA arc of one input: every side state in which the input completes
# the set function is simulated at the surveyed points, every state within
# 2 ps of the slowest at any of them is swept, and the table must then hold
# every surveyed state at every surveyed point.
proc acorn::char::data_arc {sessionVar cell definition pin pins corner vdd slews loads leakage} {
    upvar 1 $sessionVar session
    set candidates [dict create]
    foreach side [side_states $definition $pin] {
        set run [data_run $definition $pin $side]
        dict set run measured [expr {[llength [dict get $run steps]] - 1}]
        dict set candidates $side $run
    }
    if {[dict size $candidates] == 0} {
        error "acorn: $cell input $pin completes no side state"
    }
    set survey {}
    set done [dict create]
    foreach point [survey_points $slews $loads] {
        lassign $point slew load
        dict for {side run} $candidates {
            set values [simulate session $cell $run $pins $corner $vdd $slew $load]
            dict set done [list $slew $load $side] $values
            lappend survey [list $slew $load $side [dict get $values m_delay]]
        }
    }
    set chosen [lmap side [near_slowest $survey] {dict get $candidates $side}]
    set data [sweep session $cell $chosen $pins $corner $vdd $slews $loads $leakage $done]
    check_slowest "$cell DATA arc of $pin" $survey $slews $loads [dict get $data delay]
    dict set data survey $survey
    return $data
}

# leakage state after an arc: DATA ends with the side state and the input
# asserted, NULL ends all NULL
proc acorn::char::when_key {rising final} {
    if {$rising} {
        return [list [lsort $final] 1]
    }
    return [list {} 0]
}

proc acorn::char::characterise {cell corner netlist lef folder} {
    if {![regexp {^([a-z0-9]+)_(\d+)$} $cell -> gate drive]} {
        error "acorn: '$cell' is not a cell name"
    }
    set definition [acorn::network::definition $::root $gate]
    acorn::network::check $definition
    set setting [acorn::spice::corner $corner]
    set vdd [dict get $setting vdd]
    set pins [dict get $definition pins]
    set slews [slew_index]
    set loads [load_index $drive]
    set width [lef_width $lef $cell]
    set height [acorn::rules::height]

    set session [acorn::session::open_cell $folder $cell $netlist $pins $corner]
    set least [lindex $loads 0]

    # leakage in nW, each state walked from NULL
    set leakage [dict create]
    set leakages {}
    foreach state [leakage_states $definition] {
        lassign $state high z
        set run [leakage_run $definition $high $z]
        dict set run measured {}
        set values [simulate session $cell $run $pins $corner $vdd $acorn::char::walk_slew $least]
        set power [expr {[dict get $values m_power] * 1e9}]
        dict set leakage [list [lsort $high] $z] $power
        lappend leakages [when $definition $high $z] $power
    }

    # pin capacitance in pF, charge over swing
    set capacitance [dict create]
    foreach pin $pins {
        set run [pin_run $definition $pin]
        dict set run measured {0 1}
        set values [simulate session $cell $run $pins $corner $vdd $acorn::char::pin_slew $least]
        set rise [expr {abs([dict get $values m_qrise]) / $vdd * 1e12}]
        set fall [expr {abs([dict get $values m_qfall]) / $vdd * 1e12}]
        dict set capacitance $pin [dict create rise $rise fall $fall]
    }

    # DATA arcs from the survey, NULL arcs from their one state
    set arcs [dict create]
    foreach pin $pins {
        set data [data_arc session $cell $definition $pin $pins $corner $vdd $slews $loads $leakage]

        set run [null_run $definition $pin]
        dict set run measured [expr {[llength [dict get $run steps]] - 1}]
        set null [sweep session $cell [list $run] $pins $corner $vdd $slews $loads $leakage]
        dict set arcs $pin [dict create data $data null $null]
    }
    acorn::session::stop session

    dict create cell $cell gate $gate drive $drive corner $corner vdd $vdd \
        temp [dict get $setting temp] area [expr {$width * $height}] \
        pins $pins slews $slews loads $loads leakage $leakages \
        capacitance $capacitance arcs $arcs
}

proc acorn::char::lef_width {path cell} {
    if {![file exists $path]} {
        error "acorn: no LEF $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp "MACRO\\s+$cell\\M.*?\\n\\s*SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)" $text -> width height]} {
        error "acorn: $path gives no SIZE for $cell"
    }
    return $width
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "characterise: usage: characterise.tcl CELL CORNER NETLIST LEF RESULT"
        exit 2
    }
    lassign $argv cell corner netlist lef result
    set folder [file join [file dirname $result] $cell]
    set started [clock milliseconds]
    if {[catch {acorn::char::characterise $cell $corner $netlist $lef $folder} data]} {
        puts stderr $data
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set data seconds $seconds
    set handle [open $result.tmp w]
    puts $handle "# characterisation of $cell at $corner, written by char/characterise.tcl"
    dict for {key value} $data {
        puts $handle [list $key $value]
    }
    close $handle
    file rename -force $result.tmp $result
    puts "characterise: $cell at $corner in [format %.1f $seconds] s"
}
