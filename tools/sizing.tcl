#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {tcl/acorn.tcl char/spice.tcl} {
    source [file join $root $part]
}

namespace eval sizing {
    variable slew 0.1e-9
    variable load 5e-15
    variable period 2e-9
    variable corners {tt ss}
    variable grid {
        0.42 {0.64 0.84 1.00 1.10}
        0.50 {0.64 0.84 1.00 1.10}
        0.60 {0.64 0.84 1.00}
    }
    variable margin 0.03
}

# the gate as a subcircuit from its networks, with the given network widths
proc sizing::netlist {definition wn wp} {
    set length [acorn::rules::get gate_length]
    set networks [acorn::network::build $definition]
    set pins [dict get $definition pins]
    set lines [list ".subckt dut [join $pins { }] Z VPWR VGND"]
    foreach key {set hold1 reset hold0} {
        foreach device [dict get $networks $key] {
            if {[dict get $device type] eq "n"} {
                set model sky130_fd_pr__nfet_01v8
                set body VGND
                set w $wn
            } else {
                set model sky130_fd_pr__pfet_01v8
                set body VPWR
                set w $wp
            }
            lappend lines "X[dict get $device name] [dict get $device upper] [dict get $device gate] [dict get $device lower] $body $model w=$w l=$length"
        }
    }
    lappend lines "Xinv_n Z Zb VGND VGND sky130_fd_pr__nfet_01v8 w=[acorn::rules::get inv_wn] l=$length"
    lappend lines "Xinv_p Z Zb VPWR VPWR sky130_fd_pr__pfet_01v8 w=[acorn::rules::get inv_wp] l=$length"
    lappend lines ".ends dut"
    join $lines \n
}

# Every side set of the least size that an input completes, as {pin side}.
# Inputs follow the pin order, and so do side sets: vectors counts with the
# first pin as the top bit, so among sets of one size a higher code holds an
# earlier pin.
proc sizing::arcs {definition} {
    set pins [dict get $definition pins]
    set arcs {}
    foreach pin $pins {
        set others [lsearch -all -inline -not -exact $pins $pin]
        set least {}
        set size [llength $pins]
        foreach values [lreverse [acorn::network::vectors $others]] {
            set side [lmap other $others {expr {[dict get $values $other] ? $other : [continue]}}]
            if {[llength $side] > $size} continue

            set before [dict create]
            foreach other $pins {dict set before $other [expr {$other in $side}]}
            set after $before
            dict set after $pin 1
            if {[acorn::network::reference_true $definition $before] ||
                ![acorn::network::reference_true $definition $after]} continue

            if {[llength $side] < $size} {
                set size [llength $side]
                set least {}
            }
            lappend least [list $pin $side]
        }
        lappend arcs {*}$least
    }
    return $arcs
}

# measurement suffix of each arc: the input and its count, a_1, a_2, ...
proc sizing::suffixes {arcs} {
    set count [dict create]
    lmap arc $arcs {
        set pin [lindex $arc 0]
        dict incr count $pin
        format %s_%d [string tolower $pin] [dict get $count $pin]
    }
}

# The arcs default to the definition's own. A test passes arcs taken with
# another pin order, so that only the arc choice differs from the netlist.
proc sizing::deck {definition corner wn wp {arcs {}}} {
    variable slew
    variable load
    variable period
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set temp [dict get [acorn::spice::corner $corner] temp]
    set ramp [expr {$slew / 0.6}]
    set pins [dict get $definition pins]
    if {[llength $arcs] == 0} {
        set arcs [arcs $definition]
    }

    # each arc from all NULL: side inputs rise, the input rises, side inputs
    # fall, the input falls
    set waves [dict create]
    foreach pin $pins {dict set waves $pin [list 0 0]}
    set time $period
    set measures {}
    set half [expr {$vdd / 2}]
    foreach arc $arcs suffix [suffixes $arcs] {
        lassign $arc pin side
        foreach step {rise-side rise fall-side fall} {
            set moving [expr {[string match *-side $step] ? $side : [list $pin]}]
            set level [expr {[string match rise* $step] ? $vdd : 0}]
            foreach input $moving {
                set old [expr {$level == 0 ? $vdd : 0}]
                dict lappend waves $input [format %.4e $time] $old [format %.4e [expr {$time + $ramp}]] $level
            }
            set start [format %.4e [expr {$time - 0.05e-9}]]
            if {$step eq "rise"} {
                lappend measures ".meas tran m_zlow_$suffix FIND v(z) AT=$start" \
                    ".meas tran m_data_$suffix TRIG v($pin) VAL=$half RISE=1 TD=$start TARG v(z) VAL=$half RISE=1 TD=$start"
            } elseif {$step eq "fall"} {
                lappend measures ".meas tran m_zhigh_$suffix FIND v(z) AT=$start" \
                    ".meas tran m_null_$suffix TRIG v($pin) VAL=$half FALL=1 TD=$start TARG v(z) VAL=$half FALL=1 TD=$start"
            }
            set time [expr {$time + $period}]
        }
    }

    set lines [list "* sizing sweep: [dict get $definition name] wn=$wn wp=$wp at $corner" \
                   [acorn::spice::models $corner] ".temp $temp" [netlist $definition $wn $wp] \
                   "Vdd vpwr 0 $vdd" "Vss vgnd 0 0"]
    foreach pin $pins {
        lappend lines "V$pin $pin 0 PWL([dict get $waves $pin])"
    }
    lappend lines "Xdut [join $pins { }] z vpwr vgnd dut" "Cload z 0 $load" \
        ".tran 2p [format %.4e $time] 0 10p" {*}$measures ".end"
    list [join $lines \n] $arcs
}

# the slowest DATA and NULL delay over every arc, once Z is found at its
# rail before each measured edge
proc sizing::collect {values arcs vdd where} {
    set data 0
    set null 0
    foreach arc $arcs suffix [suffixes $arcs] {
        lassign $arc pin side
        set names [lmap kind {zlow data zhigh null} {string cat m_ $kind _ $suffix}]
        acorn::spice::require $values $names $where
        lassign [lmap name $names {dict get $values $name}] low rise high fall
        foreach name $names value [list $low $rise $high $fall] delay {0 1 0 1} {
            if {![string is double -strict $value] || ($delay && $value <= 0)} {
                error "sizing: measurement $name is '$value', not a [expr {$delay ? {delay} : {voltage}}], in $where"
            }
        }

        set arcName "arc of $pin with side inputs [join $side { }]"
        if {$low > 0.1 * $vdd} {
            error "sizing: Z is $low V, above 10 % of VDD ($vdd V), before the DATA $arcName in $where"
        }
        if {$high < 0.9 * $vdd} {
            error "sizing: Z is $high V, below 90 % of VDD ($vdd V), before the NULL $arcName in $where"
        }
        set data [expr {max($data, $rise)}]
        set null [expr {max($null, $fall)}]
    }
    list $data $null
}

proc sizing::run {gate corner wn wp} {
    foreach width [list $wn $wp] {
        if {![string is double -strict $width] || $width <= 0} {
            error "sizing: width '$width' is not a positive number of um"
        }
    }
    set wn [format %.2f $wn]
    set wp [format %.2f $wp]
    set definition [acorn::network::definition $::root $gate]
    lassign [deck $definition $corner $wn $wp] deck arcs
    set folder [file join $::root build sizing $gate-$corner-$wn-$wp]
    set values [acorn::spice::run $folder $deck]
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    lassign [collect $values $arcs $vdd $folder] data null
    format "%s %s %s %s %.1f %.1f" $gate $corner $wn $wp [expr {$data * 1e12}] [expr {$null * 1e12}]
}

# the gates of the drawn cells
proc sizing::gates {} {
    set gates {}
    foreach cell $acorn::drawn {
        set gate [regsub {_[0-9]+$} $cell {}]
        if {$gate ni $gates} {
            lappend gates $gate
        }
    }
    return $gates
}

# every point of the sweep as {gate corner wn wp}
proc sizing::points {{gates {}}} {
    variable corners
    variable grid
    if {[llength $gates] == 0} {
        set gates [gates]
    }
    set points {}
    foreach gate $gates {
        foreach corner $corners {
            dict for {wn wps} $grid {
                foreach wp $wps {
                    lappend points [list $gate $corner $wn $wp]
                }
            }
        }
    }
    return $points
}

# The smallest wn + wp whose worst delay is within the margin of the fastest
# point. A tie in wn + wp goes to the lower worst delay, then to the smaller wn.
# Each point is {wn wp worst}; the chosen one comes back.
proc sizing::choose {points} {
    variable margin
    if {[llength $points] == 0} {
        error "sizing: no points to choose from"
    }
    set fastest [tcl::mathfunc::min {*}[lmap point $points {lindex $point 2}]]
    set keyed {}
    foreach point $points {
        lassign $point wn wp worst
        if {$worst > $fastest * (1 + $margin)} continue
        set sum [expr {round($wn * 100) + round($wp * 100)}]
        lappend keyed [list $sum $worst [expr {round($wn * 100)}] $point]
    }
    set keyed [lsort -integer -index 2 $keyed]
    set keyed [lsort -real -index 1 $keyed]
    set keyed [lsort -integer -index 0 $keyed]
    lindex $keyed 0 3
}

proc sizing::title {gate} {
    return TH[string range $gate 2 end]
}

# one row file: "gate corner wn wp data null", the delays in ps
proc sizing::read_row {path point} {
    if {![file exists $path]} {
        error "sizing: no row for [join $point { }] ($path)"
    }
    set handle [open $path r]
    set text [string trim [read $handle]]
    close $handle
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != 6 || [string first \n $text] >= 0 || [lrange $fields 0 3] ne $point} {
        error "sizing: $path is not a row of [join $point { }] (gate corner wn wp data null): '$text'"
    }
    foreach value [lrange $fields 4 5] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing: $path has '$value' where a delay in ps belongs"
        }
    }
    lrange $fields 4 5
}

# the csv-table of each gate from the row files in a folder, chosen point in bold
proc sizing::table {folder {gates {}}} {
    if {[llength $gates] == 0} {
        set gates [gates]
    }
    set points [points $gates]
    set tokens [lmap point $points {join $point _}]
    foreach path [lsort [glob -nocomplain -directory $folder *.row]] {
        if {[file rootname [file tail $path]] ni $tokens} {
            error "sizing: $path is not a point of the grid"
        }
    }

    set rows [dict create]
    foreach point $points token $tokens {
        dict set rows $point [read_row [file join $folder $token.row] $point]
    }

    variable grid
    set blocks {}
    foreach gate $gates {
        set lines {}
        set choices {}
        dict for {wn wps} $grid {
            foreach wp $wps {
                set worst [tcl::mathfunc::max {*}[dict get $rows [list $gate ss $wn $wp]]]
                lappend choices [list $wn $wp $worst]
            }
        }
        lassign [choose $choices] chosenWn chosenWp

        set title [title $gate]
        lappend lines $title [string repeat - [string length $title]] "" \
            ".. csv-table:: $title network sizes, slowest DATA and NULL arc in ps" \
            {   :header: "wn (um)", "wp (um)", "DATA tt", "NULL tt", "DATA ss", "NULL ss", "worst ss"} ""
        foreach choice $choices {
            lassign $choice wn wp worst
            set delays [lmap value [concat [dict get $rows [list $gate tt $wn $wp]] \
                                        [dict get $rows [list $gate ss $wn $wp]]] {format %.1f $value}]
            set fields [list $wn $wp {*}$delays [format %.1f $worst]]
            if {$wn eq $chosenWn && $wp eq $chosenWp} {
                foreach index {0 1 6} {
                    lset fields $index **[lindex $fields $index]**
                }
            }
            lappend lines "   [join $fields {, }]"
        }
        lappend lines "" "The chosen sizes are wn = $chosenWn um and wp = $chosenWp um (in bold)."
        lappend blocks [join $lines \n]
    }
    join $blocks \n\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [llength $argv],[lindex $argv 0] {
        1,grid {set command {join [lmap point [sizing::points] {join $point _}] { }}}
        2,table {set command {sizing::table [lindex $argv 1]}}
        4,grid - 4,table {set command {}}
        default {
            set command [expr {[llength $argv] == 4 ? {sizing::run {*}$argv} : {}}]
        }
    }
    if {$command eq ""} {
        puts stderr "sizing: usage: sizing.tcl GATE CORNER WN WP | grid | table FOLDER"
        exit 2
    }
    if {[catch {puts [eval $command]} message]} {
        puts stderr $message
        exit 1
    }
}
