source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools pin_access.tcl]

set slices [file join $cases slice]

# a fresh Magic session that calls the package once and reports the error line
proc slice_error {call {out {}}} {
    if {$out eq ""} {
        set out [scratch_dir slice-error-out]
    }
    set script [join [list \
        "source [file join $::root tcl acorn.tcl]" \
        "if {\[catch {$call -out $out} message\]} {puts \"ERROR:\$message\"} else {puts OK}"] \n]
    lassign [run_magic $script] status output
    set lines [tagged $output ERROR:]
    list [lindex $lines 0] [llength $lines] [glob -nocomplain -directory $out *]
}

proc tree_sum {folder} {
    set sums {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        lappend sums [file tail $path] [file size $path] [file mtime $path]
    }
    return $sums
}

# an output root holding the committed leaf views, so that slices tile them
proc leaf_root {name} {
    set out [scratch_dir $name]
    foreach folder {mag lef} {
        file mkdir [file join $out $folder]
        foreach path [glob -directory [file join $::root $folder] *] {
            if {[string match fa* [file tail $path]]} continue
            file copy $path [file join $out $folder]
        }
    }
    return $out
}

proc build_slice {out bits} {
    set script [join [list \
        "source [file join $::root tcl acorn.tcl]" \
        "acorn::slice fa -bits $bits -out $out" \
        "acorn::views fa$bits -out $out"] \n]
    lassign [run_magic $script] status output
    if {$status} {
        error "fa$bits did not build: [lindex [split [string trim $output] \n] end]"
    }
}

# LEF size and pins through the pin-access reader's parser
proc lef_macro {path} {
    set macro [pins::read_lef $path]
    list {*}[dict get $macro size] [dict get $macro pins]
}

proc on_track {value offset pitch} {
    set steps [expr {($value - $offset) / $pitch}]
    expr {abs($steps - round($steps)) < 1e-6}
}

# every place where a macro pin breaks the macro table
proc pin_faults {path bits} {
    lassign [lef_macro $path] width height pins
    set pitch [acorn::rules::height]
    set faults {}
    if {abs($height - $bits * $pitch) > 1e-6} {
        lappend faults "height $height"
    }
    foreach port [acorn::slices::ports $bits] {
        if {![dict exists $pins $port]} {
            lappend faults "$port missing"
            continue
        }
        if {$port in {VPWR VGND}} continue
        set rects [dict get $pins $port]
        if {[llength $rects] != 1} {
            lappend faults "$port has [llength $rects] shapes"
            continue
        }
        lassign [lindex $rects 0] layer x1 y1 x2 y2
        if {[regexp {^([AB][01]|S[01])\[(\d+)\]$} $port -> bus bit]} {
            set centre [expr {($y1 + $y2) / 2.0}]
            set edge [expr {[string match S* $bus] ? abs($x2 - $width) < 1e-6 : $x1 == 0}]
            if {$layer ne "met3" || !$edge || ![on_track $centre 0.34 0.68]
                || $y1 < $bit * $pitch || $y2 > ($bit + 1) * $pitch} {
                lappend faults "$port at $layer $x1 $y1 $x2 $y2"
            }
        } else {
            set centre [expr {($x1 + $x2) / 2.0}]
            set edge [expr {[string match CI* $port] ? $y1 == 0 : abs($y2 - $height) < 1e-6}]
            if {$layer ne "met2" || !$edge || ![on_track $centre 0.23 0.46]} {
                lappend faults "$port at $layer $x1 $y1 $x2 $y2"
            }
        }
    }
    if {[dict size $pins] != [llength [acorn::slices::ports $bits]]} {
        lappend faults "[dict size $pins] pins"
    }
    return $faults
}

# argument checks
set before [list [tree_sum [file join $root mag]] [tree_sum [file join $root lef]] [tree_sum [file join $root cdl]]]

test slice-error-1 {an unknown slice stops with one line and writes nothing} {
    slice_error {acorn::slice fb -bits 4}
} {{acorn: unknown slice 'fb' (slices: fa)} 1 {}}

foreach {name bits} {0 0 negative -1 fraction 2.5 word four empty {""}} {
    test slice-error-bits-$name "bit count $bits stops with one line naming it and writes nothing" {
        slice_error "acorn::slice fa -bits $bits"
    } [list [expr {$bits eq {""} ? "acorn: option '-bits' needs a value" : "acorn: bit count '$bits' is not a whole number from 1 up"}] 1 {}]
}

test slice-error-missing-bits {a missing -bits stops with one line} {
    slice_error {acorn::slice fa}
} {{acorn: slice fa needs -bits} 1 {}}

test slice-error-no-leaves {an output root without the leaf views stops with one line naming the first missing file} -body {
    set out [scratch_dir slice-no-leaves]
    lassign [slice_error {acorn::slice fa -bits 2} $out] line count written
    list $line $count [lmap path $written {file tail $path}]
} -match glob -result {{acorn: slice fa needs */mag/th23_1.mag} 1 {}}

test slice-error-untouched {the project's own views are untouched by the refused calls} {
    expr {[list [tree_sum [file join $root mag]] [tree_sum [file join $root lef]] [tree_sum [file join $root cdl]]] eq $before}
} 1

# connection list
foreach {name result} {
    bad_orientation {acorn: bad_orientation.list line 2 is not 'instance cell R0|MY pin=net ...'}
    repeated_instance {acorn: repeated_instance.list line 2 repeats instance 'co0'}
    unknown_net {acorn: unknown_net.list line 1 names 'CARRY', which is not a net of the bit}
    bad_pair {acorn: bad_pair.list line 1 has a bad connection 'B:CI0'}
    repeated_pin {acorn: repeated_pin.list line 1 has a bad connection 'A=CI0'}
    empty {acorn: empty.list holds no instance}
    no_pins {acorn: no_pins.list line 1 is not 'instance cell R0|MY pin=net ...'}
    missing {acorn: no connection list missing.list for slice 'fa'}
} {
    test list-$name "a connection list with $name fails with one line" -body {
        acorn::slices::bit fa [file join $slices $name.list]
    } -returnCodes error -result $result
}

test list-fa {the fa list places TH23 carries and TH34w2 sums, each net on the pins the adder equations give} {
    lmap instance [acorn::slices::bit fa] {
        lassign $instance name cell orientation pins
        list $name $cell [dict get $pins Z] [lsort [dict values [dict remove $pins Z]]]
    }
} {{co0 th23_1 CO0 {A0 B0 CI0}} {s0 th34w2_1 S0 {A0 B0 CI0 CO1}} {co1 th23_1 CO1 {A1 B1 CI1}} {s1 th34w2_1 S1 {A1 B1 CI1 CO0}}}

test list-weight {each sum gate takes the other rail's carry out on its weight-2 pin A} {
    lmap instance [acorn::slices::bit fa] {
        lassign $instance name cell orientation pins
        if {$cell ne "th34w2_1"} continue
        list $name [dict get $pins A]
    }
} {{s0 CO1} {s1 CO0}}

# schematic writer
set orders {th23_1 {A B C Z VPWR VGND} th34w2_1 {A B C D Z VPWR VGND}}

test cdl-carries {carries ripple from CI through C[1] to C[N-1] and out at CO} {
    set text [acorn::slices::cdl fa 3 $orders]
    lmap line [split $text \n] {
        if {![regexp {^Xbit(\d)_co([01]) (\S+) (\S+) (\S+) (\S+)} $line -> bit rail a ci b co]} continue
        list $bit $rail $ci $co
    }
} {{0 0 CI0 {C0[1]}} {0 1 CI1 {C1[1]}} {1 0 {C0[1]} {C0[2]}} {1 1 {C1[1]} {C1[2]}} {2 0 {C0[2]} CO0} {2 1 {C1[2]} CO1}}

test cdl-one-bit {a one-bit macro joins CI and CO through its own gates only} {
    set text [acorn::slices::cdl fa 1 $orders]
    list [regexp -all {C[01]\[} $text] [lindex [split $text \n] 2]
} {0 {.subckt fa1 A0[0] A1[0] B0[0] B1[0] CI0 CI1 S0[0] S1[0] CO0 CO1 VPWR VGND}}

test cdl-committed {cdl/fa4.cdl is what the writer gives for the committed list and leaf schematics} {
    set ports [dict create]
    foreach cell {th23_1 th34w2_1} {
        dict set ports $cell [acorn::abut::cdl_ports [file join $root cdl $cell.cdl] $cell]
    }
    expr {[acorn::slices::cdl fa 4 $ports] eq [string trimright [read_file [file join $root cdl fa4.cdl]] \n]}
} 1

test cdl-exchanged {the list with S0 and S1 exchanged gives a schematic that drives S1 from the S0 gate} {
    set text [acorn::slices::cdl fa 1 $orders [file join $slices s0_s1_exchanged.list]]
    regexp -line {^Xbit0_s0 .* (\S+) VPWR VGND th34w2_1$} $text -> out
    set out
} {S1[0]}

test cdl-unconnected {a leaf pin that the list leaves open fails} -body {
    acorn::slices::cdl fa 1 $orders [file join $slices unconnected_pin.list]
} -returnCodes error -result {acorn: the fa list leaves pin C of th23_1 unconnected}

test cdl-extra {a pin the leaf does not have fails} -body {
    acorn::slices::cdl fa 1 $orders [file join $slices extra_pin.list]
} -returnCodes error -result {acorn: the fa list names a pin that th23_1 does not have}

test cdl-script {tools/slice_cdl.tcl refuses a bit count of 0 with one line and writes nothing} -body {
    set out [scratch_dir slice-cdl]
    set status [catch {exec tclsh [file join $root tools slice_cdl.tcl] $out fa 0 2>@1} output]
    list $status [lindex [split $output \n] 0] [glob -nocomplain -directory $out *]
} -result {1 {slice_cdl: acorn: bit count '0' is not a whole number from 1 up} {}}

test pin-layers {macro pins take met3 per bit and met2 for carries; a leaf takes none} {
    list [dict get [acorn::slices::pin_layers fa2] {S1[1]}] [dict get [acorn::slices::pin_layers fa2] CO1] \
        [dict size [acorn::slices::pin_layers fa2]] [acorn::slices::pin_layers th23_1]
} {met3 met2 16 {}}

# tiled macros of one to four bits
set tiled [leaf_root slice-tiled]
foreach bits {1 2} {
    build_slice $tiled $bits
}

foreach bits {1 2} {
    test macro-$bits "fa$bits is $bits bit pitches tall, with every pin on its layer, track and edge" {
        pin_faults [file join $tiled lef fa$bits.lef] $bits
    } {}
}

test macro-committed {the committed fa4 LEF keeps every pin on its layer, track and edge} {
    pin_faults [file join $root lef fa4.lef] 4
} {}

test macro-odd-even {the carry out leaves on the up column after an even bit and on the down column after an odd one} {
    set columns {}
    foreach bits {1 2} {
        lassign [lef_macro [file join $tiled lef fa$bits.lef]] width height pins
        lappend columns [lindex [dict get $pins CO0] 0 1]
    }
    lappend columns [lindex [dict get [lindex [lef_macro [file join $tiled lef fa1.lef]] 2] CI0] 0 1]
} {5.620 6.080 6.080}

test macro-bytes {fa1 builds to the same bytes twice} {
    set first [read_file [file join $tiled mag fa1.mag]]
    set again [leaf_root slice-again]
    build_slice $again 1
    expr {[read_file [file join $again mag fa1.mag]] eq $first}
} 1

test macro-lef-pins {a macro pin with no shape on its own layer fails the LEF rewrite} -body {
    set path [file join [scratch_dir slice-lef] fa1.lef]
    set text [read_file [file join $tiled lef fa1.lef]]
    regsub {LAYER met3 ;(\s+RECT [^\n]+\n\s+END\s+END A0\[0\])} $text {LAYER met4 ;\1} text
    write_file $path $text
    acorn::lef_pins $path [acorn::slices::pin_layers fa1]
} -returnCodes error -result {acorn: pin A0[0] of fa1.lef has no shape on met3}

cleanupTests
