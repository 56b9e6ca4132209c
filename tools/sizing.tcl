#!/usr/bin/env tclsh
# Network sizing sweep on the schematic: DATA and NULL delay of every input at
# 0.1 ns input slew and 5 fF load.
# usage: sizing.tcl GATE CORNER WN WP   prints one result line
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
foreach part {tcl/rules.tcl tcl/network.tcl char/spice.tcl} {
    source [file join $root $part]
}

namespace eval sizing {
    variable slew 0.1e-9
    variable load 5e-15
    variable period 2e-9
    variable inverter {wn 0.65 wp 1.0}
}

# the gate as a subcircuit from its networks, with the given network widths
proc sizing::netlist {definition wn wp} {
    variable inverter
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
            lappend lines "X[dict get $device name] [dict get $device upper] [dict get $device gate] [dict get $device lower] $body $model w=$w l=0.15"
        }
    }
    lappend lines "Xinv_n Z Zb VGND VGND sky130_fd_pr__nfet_01v8 w=[dict get $inverter wn] l=0.15"
    lappend lines "Xinv_p Z Zb VPWR VPWR sky130_fd_pr__pfet_01v8 w=[dict get $inverter wp] l=0.15"
    lappend lines ".ends dut"
    join $lines \n
}

# For each input, the side state with fewest other inputs that the input
# completes; its DATA arc rises from Z low and its NULL arc falls from Z high.
proc sizing::arcs {definition} {
    set pins [dict get $definition pins]
    set arcs {}
    foreach pin $pins {
        set others [lsearch -all -inline -not -exact $pins $pin]
        set subsets {}
        foreach values [acorn::network::vectors $others] {
            set chosen [lmap other $others {expr {[dict get $values $other] ? $other : [continue]}}]
            lappend subsets [list [llength $chosen] $chosen]
        }
        foreach item [lsort -integer -index 0 $subsets] {
            set side [lindex $item 1]
            set before [dict create]
            foreach other $pins {dict set before $other [expr {$other in $side}]}
            set after $before
            dict set after $pin 1
            if {![acorn::network::reference_true $definition $before] &&
                [acorn::network::reference_true $definition $after]} {
                lappend arcs [list $pin $side]
                break
            }
        }
    }
    return $arcs
}

proc sizing::deck {definition corner wn wp} {
    variable slew
    variable load
    variable period
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    set temp [dict get [acorn::spice::corner $corner] temp]
    set ramp [expr {$slew / 0.6}]
    set pins [dict get $definition pins]
    set arcs [arcs $definition]

    # each arc: side inputs rise, the input rises, side inputs fall, the input falls
    set waves [dict create]
    foreach pin $pins {dict set waves $pin [list 0 0]}
    set time $period
    set measures {}
    foreach arc $arcs {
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
                lappend measures ".meas tran m_zlow_$pin FIND v(z) AT=$start" \
                    ".meas tran m_data_$pin TRIG v($pin) VAL=[expr {$vdd / 2}] RISE=1 TD=$start TARG v(z) VAL=[expr {$vdd / 2}] RISE=1 TD=$start"
            } elseif {$step eq "fall"} {
                lappend measures ".meas tran m_zhigh_$pin FIND v(z) AT=$start" \
                    ".meas tran m_null_$pin TRIG v($pin) VAL=[expr {$vdd / 2}] FALL=1 TD=$start TARG v(z) VAL=[expr {$vdd / 2}] FALL=1 TD=$start"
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

# the slowest DATA and NULL arcs, after checking that Z sat at its rail
# before each measured edge
proc sizing::collect {values arcs vdd where} {
    set data 0
    set null 0
    foreach arc $arcs {
        set pin [string tolower [lindex $arc 0]]
        acorn::spice::require $values [list m_zlow_$pin m_data_$pin m_zhigh_$pin m_null_$pin] $where
        if {[dict get $values m_zlow_$pin] > 0.1 * $vdd || [dict get $values m_zhigh_$pin] < 0.9 * $vdd} {
            error "sizing: Z is not at its rail before the arcs of $pin in $where"
        }
        set data [expr {max($data, [dict get $values m_data_$pin])}]
        set null [expr {max($null, [dict get $values m_null_$pin])}]
    }
    list $data $null
}

proc sizing::run {gate corner wn wp} {
    set definition [acorn::network::definition $::root $gate]
    lassign [deck $definition $corner $wn $wp] deck arcs
    set folder [file join $::root build sizing $gate-$corner-$wn-$wp]
    set values [acorn::spice::run $folder $deck]
    set vdd [dict get [acorn::spice::corner $corner] vdd]
    lassign [collect $values $arcs $vdd $folder] data null
    format "%s %s %.2f %.2f %.1f %.1f" $gate $corner $wn $wp [expr {$data * 1e12}] [expr {$null * 1e12}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "sizing: usage: sizing.tcl GATE CORNER WN WP"
        exit 2
    }
    if {[catch {puts [sizing::run {*}$argv]} message]} {
        puts stderr $message
        exit 1
    }
}
