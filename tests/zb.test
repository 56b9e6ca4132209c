source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set bench [file join $root benches zb.tcl]
source $bench
set stored [file join $cases zb]
set fake [file join $stored fake_ngspice.tcl]

# The stand-in never reads the models, so an empty library in a scratch kit
# keeps these tests off the machine's own kit.
proc scratch_kit {} {
    set folder [scratch_dir zb-kit]
    set library [file join $folder sky130A libs.tech combined]
    file mkdir $library
    write_file [file join $library sky130.lib.spice] ""
    return $folder
}
set env(PDK_ROOT) [scratch_kit]
unset -nocomplain env(PDK)

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-30, abs($expected))}
}

proc stored_values {name} {
    zb::instance_values [split [read_file [file join $::stored $name.out]] \n] $name
}

proc case_netlist {name} {
    zb::read_netlist [file join $::stored $name.spice]
}

proc with_fake {mode flip script} {
    set acorn::session::command [list [info nameofexecutable] $::fake \
        [file join $::stored th23_1_tt_op.out] $mode $flip]
    set zb::runs [scratch_dir zb-runs]
    set status [catch {uplevel 1 $script} result options]
    set acorn::session::command {ngspice -p}
    return -options $options $result
}

# the bench as a command; returns {exit-code stdout stderr}
proc run_bench {environment args} {
    set folder [scratch_dir zb-cli]
    set output [file join $folder stdout]
    set errors [file join $folder stderr]
    set status [catch {
        exec env ZB_RUNS=[file join $folder runs] {*}$environment \
            [info nameofexecutable] $::bench {*}$args >$output 2>$errors
    } message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [string trim [read_file $output]] [string trim [read_file $errors]]
}

# comparisons, just inside and just past each limit

foreach {name ratio result} {
    inside-high 1.2999 PASS
    past-high 1.3001 FAIL
    inside-low 0.7001 PASS
    past-low 0.6999 FAIL
} {
    test flip-$name "a flip time at $ratio of C*(VDD/2)/I is a $result" {
        zb::verdict [lindex [zb::compare_flip [expr {3.390e-9 * $ratio}] 3.390e-9] 1]
    } $result
}

foreach {name ratio result} {
    inside-high 1.999 PASS
    past-high 2.001 FAIL
    inside-low 0.5001 PASS
    past-low 0.4999 FAIL
} {
    test shift-$name "a shift at $ratio of R_on*I is a $result" {
        zb::verdict [lindex [zb::compare_shift [expr {13.80e-3 * $ratio}] 13.80e-3] 1]
    } $result
}

test flip-ratio {the ratio is the measured time over the expected one} {
    format %.3f [lindex [zb::compare_flip 3.314e-9 3.390e-9] 0]
} {0.978}

test flip-none {a flip time of zero cannot be compared} -body {
    zb::compare_flip 0 3.390e-9
} -returnCodes error -result {zb: flip times 0 and 3.390e-9 cannot be compared}

test shift-negative {a shift against the current cannot be compared} -body {
    zb::compare_shift -1e-3 13.80e-3
} -returnCodes error -result {zb: shifts -1e-3 and 13.80e-3 cannot be compared}

# netlists

test netlist-missing {a netlist that is not there fails} -body {
    zb::read_netlist [file join $stored nowhere.spice]
} -returnCodes error -result "zb: no netlist [file join $stored nowhere.spice]"

test netlist-no-zb {a netlist without a net zb fails} -body {
    case_netlist no_zb
} -returnCodes error -result "zb: [file join $stored no_zb.spice] has no net zb"

test netlist-resistor {a line that is neither a kit transistor nor a capacitor fails} -body {
    case_netlist resistor
} -returnCodes error -result "zb: [file join $stored resistor.spice] line 10 is not understood: R0 zb VGND 12.5"

test netlist-bad-value {a capacitance that is no number fails} -body {
    case_netlist bad_value
} -returnCodes error -result "zb: [file join $stored bad_value.spice] line 10 has no capacitance: Cw1 zb VGND 0.25x"

test netlist-other-model {a transistor of another model fails} -body {
    zb::parse_netlist ".subckt cut A Z VPWR VGND\nX0 Z zb VGND VGND nfet w=1\n.ends\n" text
} -returnCodes error -result {zb: text line 2 is no kit transistor: X0 Z zb VGND VGND nfet w=1}

test netlist-no-ends {a subcircuit without .ends fails} -body {
    zb::parse_netlist ".subckt cut A Z VPWR VGND\nCw0 zb A 1f\n" text
} -returnCodes error -result {zb: text has no .ends}

test netlist-ports {a cell without a VGND port fails} -body {
    zb::inputs [zb::parse_netlist ".subckt cut A Z VPWR\nCw0 zb A 1f\n.ends\n" text]
} -returnCodes error -result {zb: cut in text has no port VGND}

test group-small {hold1_n joins zb through X2, which A holds on, and reset_n1 stays out behind X4, which A holds off} {
    zb::group [case_netlist small]
} {zb hold1_n}

test group-rail {the group stops at a rail: X3, on with Z high, does not bring VGND in} {
    expr {"VGND" in [zb::group [case_netlist small]]}
} 0

test wire-sum {every capacitor with one end in zb's group counts, with suffixes and a continued line, and one inside it does not} {
    set netlist [case_netlist small]
    format %.4f [expr {[zb::wire_capacitance $netlist [zb::group $netlist]] * 1e15}]
} {0.4000}

test wire-th23 {th23_1 has 2.752 fF of extracted capacitance on zb, set_n1 and hold1_n} {
    list [zb::group [case_netlist th23_1]] \
        [format %.3f [expr {[zb::wire_capacitance [case_netlist th23_1] [zb::group [case_netlist th23_1]]] * 1e15}]]
} {{zb set_n1 hold1_n} 2.752}

test state-devices {devices on zb's group with the terminals that touch it} {
    set netlist [case_netlist small]
    zb::group_devices $netlist [zb::group $netlist]
} {X0 g X1 g X2 {d s} X3 d X4 s}

test instance-name {a device's ngspice name inside the kit's subcircuit} {
    zb::instance xdut [case_netlist small] X4
} {m.xdut.x4.msky130_fd_pr__pfet_01v8}

# device capacitance: BSIM4 orientation follows the sign of vds

proc device {vds cdd css} {
    dict create vds $vds cgg 4e-16 cgd -2e-16 cgs -1.5e-16 cdg -2.1e-16 cdd $cdd cds -2e-17 \
        csg -2.2e-16 csd 1e-16 css $css cgdo 1e-16 cgso 1.1e-16 cgbo 1e-20 \
        capbd 1.9e-16 capbs 2.9e-16
}

foreach {name vds cdd css terminal expected} {
    forward-drain 1e-6 3e-16 1e-16 d 5.9e-16
    reverse-drain -1e-6 3e-16 1e-16 d 3.9e-16
    forward-drain-swapped 1e-6 1e-16 3e-16 d 3.9e-16
    reverse-drain-swapped -1e-6 1e-16 3e-16 d 5.9e-16
    forward-source 1e-6 3e-16 1e-16 s 5.0e-16
    reverse-source -1e-6 3e-16 1e-16 s 7.0e-16
} {
    test device-$name "the $terminal self-capacitance at vds $vds with cdd $cdd and css $css" {
        close_to [zb::device_capacitance $terminal [device $vds $cdd $css]] $expected
    } 1
}

test device-gate {the gate takes cgg and the three overlaps} {
    close_to [zb::device_capacitance g [device 1e-6 3e-16 1e-16]] [expr {4e-16 + 1e-16 + 1.1e-16 + 1e-20}]
} 1

test device-both {a device with drain and source on zb takes their block of the matrix} {
    close_to [zb::device_capacitance {d s} [device 1e-6 3e-16 1e-16]] \
        [expr {(3e-16 + 1.9e-16 + 1e-16) + (1e-16 + 2.9e-16 + 1.1e-16) - 2e-17 + 1e-16}]
} 1

test device-missing {a device value that ngspice did not give fails} -body {
    zb::device_capacitance d [dict remove [device 1e-6 3e-16 1e-16] capbd]
} -returnCodes error -result {zb: no value capbd}

# stored operating point of th23_1 at tt

test stored-capacitance {zb of th23_1 at tt holds 10.549 fF with set_n1 and hold1_n, 2.752 fF of it extracted} {
    lassign [zb::capacitance [case_netlist th23_1] xdut [stored_values th23_1_tt_op] stored] total terms
    list [format %.3f [expr {$total * 1e15}]] [format %.3f [expr {[dict get $terms wire] * 1e15}]] \
        [format %.4f [expr {[dict get $terms {X6 g}] * 1e15}]] [format %.4f [expr {[dict get $terms {X10 ds}] * 1e15}]] \
        [expr {[llength $terms] / 2}]
} {10.549 2.752 1.4293 1.1203 13}

test stored-resistance {the hold path of th23_1 at tt is X10 and X16 in series, 3.720 kOhm} {
    set netlist [case_netlist th23_1]
    format %.3f [expr {1e-3 * [zb::hold_resistance $netlist [zb::hold_path $netlist] \
        [zb::held_levels {A B C}] xdut [stored_values th23_1_tt_op] stored]}]
} {3.720}

test stored-cut {output cut inside a number fails} -body {
    stored_values th23_1_tt_op_cut
} -returnCodes error -result {zb: th23_1_tt_op_cut reads '5.532383e-' for m.xdut.x19.msky130_fd_pr__nfet_01v8 capbs}

test stored-error {an ngspice error in the output fails} -body {
    stored_values th23_1_tt_op_error
} -returnCodes error -result {zb: ngspice error in th23_1_tt_op_error: Error: no such device or model name m.xdut.x19.msky130_fd_pr__nfet_01v8}

test stored-missing-device {a device with no values fails} -body {
    set values [dict remove [stored_values th23_1_tt_op] m.xdut.x19.msky130_fd_pr__nfet_01v8]
    zb::capacitance [case_netlist th23_1] xdut $values stored
} -returnCodes error -result {zb: stored has no values of m.xdut.x19.msky130_fd_pr__nfet_01v8}

# walk and hold path

test walk-th23 {every input rises, then all but A fall} {
    zb::walk {A B C}
} {{A 1} {B 1} {C 1} {B 0} {C 0}}

test walk-levels {A alone is held high} {
    zb::held_levels {A B C}
} {A 1 B 0 C 0}

test hold-th23 {th23_1's Z-gated hold1 nfet is X16 with the three input branches} {
    set path [zb::hold_path [case_netlist th23_1]]
    list [dict get $path device] [dict get $path node] [dict get $path branches]
} {X16 hold1_n {{X0 B} {X5 C} {X10 A}}}

test hold-shared {a hold1 node shared with another device leaves no hold path} -body {
    set text [read_file [file join $stored small.spice]]
    zb::hold_path [zb::parse_netlist [string map {".ends" "X6 hold1_n A VPWR VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"} $text] text]
} -returnCodes error -result {zb: text has 0 Z-gated hold1 nfets, expected one}

test held-off {the copy ties X16's gate to VGND and changes no other line} {
    set text [read_file [file join $stored th23_1.spice]]
    set copy [zb::held_off $text X16]
    set changed {}
    foreach old [split $text \n] new [split $copy \n] {
        if {$old ne $new} {lappend changed $new}
    }
    set changed
} {{X16 hold1_n VGND VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15}}

# gates without a hold network

test holds-th23 {th23_1 has devices gated by Z, so it holds} {
    zb::holds [case_netlist th23_1]
} 1

test holds-th12 {th12_1, a static OR, has no device gated by Z} {
    zb::holds [case_netlist th12_1]
} 0

test hold-static {a netlist without a hold network has no hold path, and says so} -body {
    zb::hold_path [case_netlist th12_1]
} -returnCodes error -result "zb: th12_1 in [file join $stored th12_1.spice] has no hold network (no device is gated by Z), so it has no hold path"

test hold-z-pfet-only {a netlist with a Z-gated pfet but no Z-gated hold1 nfet is a broken hold network} -body {
    set text [read_file [file join $stored th23_1.spice]]
    zb::hold_path [zb::parse_netlist [string map {"X16 hold1_n Z VGND" "X16 hold1_n VGND VGND"} $text] text]
} -returnCodes error -result {zb: text has 0 Z-gated hold1 nfets, expected one}

# sessions with a stand-in ngspice

test fake-capacitance {the capacitance command prints cell, C in fF and t_flip in ns} {
    with_fake ok 3.7 {
        zb::capacitance_command tt [list [file join $stored th23_1.spice]]
    }
} {th23_1 10.549 4.747}

test fake-check {the check prints both comparisons at ss and tt} {
    with_fake ok 4.7 {
        lassign [zb::check_command [file join $stored th23_1.spice]] text pass
        list {*}[split $text \n] $pass
    }
} {{th23_1 ss flip: 4.700 ns with X16 held off from zb at 0.001 V, C*(VDD/2)/I 4.220 ns (C 10.549 fF), ratio 1.114, limits 0.70 to 1.30, PASS} {th23_1 ss shift: 7.50 mV intact, R_on*I 7.44 mV (R_on 3.720 kOhm), ratio 1.008, limits 0.50 to 2.00, PASS} {th23_1 tt flip: 4.700 ns with X16 held off from zb at 0.001 V, C*(VDD/2)/I 4.747 ns (C 10.549 fF), ratio 0.990, limits 0.70 to 1.30, PASS} {th23_1 tt shift: 7.50 mV intact, R_on*I 7.44 mV (R_on 3.720 kOhm), ratio 1.008, limits 0.50 to 2.00, PASS} 1}

test fake-check-fail {a slow flip prints FAIL and the command exits 1} -body {
    with_fake ok 6.2 {
        zb::main [list check [file join $stored th23_1.spice]]
    }
} -result 1 -match glob -output {*tt flip: 6.200 ns*ratio 1.306, limits 0.70 to 1.30, FAIL*}

test fake-static {the capacitance command measures th12_1 in the state that A sets} {
    set acorn::session::command [list [info nameofexecutable] $::fake \
        [file join $::stored th12_1_tt_op.out] ok 3.7]
    set zb::runs [scratch_dir zb-runs]
    set status [catch {zb::capacitance_command tt [list [file join $stored th12_1.spice]]} result]
    set acorn::session::command {ngspice -p}
    list $status $result
} {0 {th12_1 4.850 2.182}}

test fake-flipped {a walk that does not leave Z high fails} -body {
    with_fake flipped 3.7 {
        zb::capacitance_command tt [list [file join $stored th23_1.spice]]
    }
} -returnCodes error -match glob -result {zb: th23_1 (*th23_1.spice) after its walk is not held, Z at 0.000 V and zb at 0.001 V}

test fake-garbled {a garbled value in the session fails} -body {
    with_fake garbled 3.7 {
        zb::capacitance_command tt [list [file join $stored th23_1.spice]]
    }
} -returnCodes error -match glob -result {zb: capacitance at tt, operating point reads '*' for m.xth23_1.x0.msky130_fd_pr__nfet_01v8 capbs}

test fake-crash {an ngspice that stops fails} -body {
    with_fake crash 3.7 {
        zb::capacitance_command tt [list [file join $stored th23_1.spice]]
    }
} -returnCodes error -match glob -result {acorn: ngspice stopped in *}

# the command

test cli-usage {no command prints the usage and exits 2} {
    run_bench {}
} {2 {} {zb: usage: zb.tcl capacitance CORNER NETLIST... | check NETLIST}}

test cli-missing {a missing netlist prints one line, exits 1 and writes nothing} {
    lassign [run_bench {} capacitance tt [file join $stored nowhere.spice]] code output errors
    list $code $output $errors [file exists [file join $root build tests zb-cli runs]]
} [list 1 {} "zb: no netlist [file join $stored nowhere.spice]" 0]

test cli-corner {an unknown corner fails} {
    run_bench {} capacitance ff [file join $stored th23_1.spice]
} {1 {} {zb: unknown corner 'ff' (corners: tt, ss)}}

test cli-kit {a kit other than sky130A fails before any run} {
    lassign [run_bench {PDK=nokit} capacitance tt [file join $stored th23_1.spice]] code output errors
    list $code $output $errors [file exists [file join $root build tests zb-cli runs]]
} {1 {} {zb: kit 'nokit' is not sky130A} 0}

test cli-no-ngspice {without ngspice on the path the command fails} {
    lassign [run_bench {PATH=/nonexistent} capacitance tt [file join $stored th23_1.spice]] code output errors
    list $code $output [string match "zb: ngspice did not start in *" $errors]
} {1 {} 1}

test cli-check-static {check on a gate without a hold network prints one line, exits 1 and runs nothing} {
    lassign [run_bench {} check [file join $stored th12_1.spice]] code output errors
    list $code $output $errors [file exists [file join $root build tests zb-cli runs]]
} [list 1 {} "zb: th12_1 in [file join $stored th12_1.spice] has no hold network (no device is gated by Z), so it has no hold path" 0]

cleanupTests
