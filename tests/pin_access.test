source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools pin_access.tcl]

set stored [file join $cases pins]

# a views folder holding copies of stored LEFs, each changed by the given
# {cell {from to ...}} pairs
proc views {name changes {cells {th23_1 th22_1 fa4}}} {
    set folder [scratch_dir pins-$name]
    file mkdir [file join $folder lef]
    foreach cell $cells {
        set text [read_file [file join $::stored $cell.lef]]
        if {[dict exists $changes $cell]} {
            foreach {from to} [dict get $changes $cell] {
                set at [string first $from $text]
                if {$at < 0} {
                    error "no '$from' in $cell.lef"
                }
                set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
            }
        }
        write_file [file join $folder lef $cell.lef] $text
    }
    return $folder
}

proc faults {name changes {cells {th23_1 th22_1 fa4}}} {
    pins::check [views $name $changes $cells] $cells
}

# an OBS shape added to th23_1
proc blocked {layer rect} {
    list th23_1 [list "  OBS\n" "  OBS\n      LAYER $layer ;\n        RECT $rect ;\n"]
}

test stored-clean {the stored th23_1, th22_1 and fa4 have no fault} {
    faults clean {}
} {}

test committed-clean {the committed LEFs of every drawn cell and fa4 have no fault} {
    pins::check $root [concat [exec [info nameofexecutable] [file join $root tools cells.tcl] drawn] fa4]
} {}

# on track
test track-off {a pin 0.005 um off its met2 track is off track} {
    faults off {th23_1 {{RECT 0.560 1.550 0.820 2.710} {RECT 0.565 1.550 0.825 2.710}}}
} {{th23_1 A off_track {centre x = 0.695 um is not on a met2 track}}}

test track-narrow {a pin 0.005 um narrower than the rule is off track} {
    faults narrow {th23_1 {{RECT 0.560 1.550 0.820 2.710} {RECT 0.565 1.550 0.815 2.710}}}
} {{th23_1 A off_track {0.250 um wide, less than 0.260 um}}}

test edge-bottom-past {a pin 0.065 um from the bottom edge is off track} {
    faults bottom-past {th23_1 {{RECT 5.160 0.350 5.420 3.730} {RECT 5.160 0.065 5.420 3.730}}}
} {{th23_1 Z off_track {0.065 um from the bottom edge, less than 0.070 um}}}

test edge-bottom-inside {a pin 0.070 um from the bottom edge passes} {
    faults bottom-inside {th23_1 {{RECT 5.160 0.350 5.420 3.730} {RECT 5.160 0.070 5.420 3.730}}}
} {}

test edge-top-past {a pin 0.065 um from the top edge is off track} {
    faults top-past {th23_1 {{RECT 5.160 0.350 5.420 3.730} {RECT 5.160 0.350 5.420 4.015}}}
} {{th23_1 Z off_track {0.065 um from the top edge, less than 0.070 um}}}

test edge-top-inside {a pin 0.070 um from the top edge passes} {
    faults top-inside {th23_1 {{RECT 5.160 0.350 5.420 3.730} {RECT 5.160 0.350 5.420 4.010}}}
} {}

# reachable
test block-top {met2 on the pin's track just inside the top edge makes it unreachable} {
    faults block-top [blocked met2 {0.560 3.950 0.820 4.010}]
} {{th23_1 A unreachable {met2 at y = 3.950 um lies on its track towards the top edge}}}

test block-bottom {met2 on the pin's track just inside the bottom edge makes it unreachable} {
    faults block-bottom [blocked met2 {0.560 0.070 0.820 0.130}]
} {{th23_1 A unreachable {met2 at y = 0.130 um lies on its track towards the bottom edge}}}

test block-beside {met2 beside the pin's track at the least spacing leaves the pin reachable} {
    faults block-beside [blocked met2 {0.100 3.950 0.420 4.010}]
} {}

test block-beside-closer {met2 0.005 um closer than the least spacing blocks the track} {
    faults block-beside-closer [blocked met2 {0.100 3.950 0.425 4.010}]
} {{th23_1 A unreachable {met2 at y = 3.950 um lies on its track towards the top edge}}}

test block-met3 {met3 over tracks 2 and 3 leaves the inputs unreachable and Z, which crosses tracks 1 to 4, reachable} {
    lmap fault [faults block-met3 [blocked met3 {0.000 1.530 5.980 2.550}]] {lrange $fault 1 3}
} {{A unreachable {every met3 track over it is taken}} {B unreachable {every met3 track over it is taken}} {C unreachable {every met3 track over it is taken}}}

test block-met3-one {met3 over one of the two tracks leaves the pins reachable} {
    faults block-met3-one [blocked met3 {0.000 1.530 5.980 1.870}]
} {}

test pin-missing {a port of the schematic that the LEF lacks is unreachable} {
    faults pin-missing {th23_1 {{PIN C} {PIN X} {END C} {END X}}}
} {{th23_1 C unreachable {missing from the LEF}}}

# two cells with one and two faults, in both orders
set unequal {
    th23_1 {{RECT 0.560 1.550 0.820 2.710} {RECT 0.565 1.550 0.825 2.710}}
    th22_1 {{RECT 0.560 1.370 0.820 2.530} {RECT 0.560 0.060 0.820 2.530} {RECT 1.480 1.370 1.740 2.530} {RECT 1.485 1.370 1.745 2.530}}
}

test count-order-1 {one fault in th23_1 and two in th22_1 count three} {
    pins::report [faults order-1 $unequal {th23_1 th22_1}]
} "# th23_1 A off_track: centre x = 0.695 um is not on a met2 track
# th22_1 A off_track: 0.060 um from the bottom edge, less than 0.070 um
# th22_1 B off_track: centre x = 1.615 um is not on a met2 track
off_track = 3
unreachable = 0"

test count-order-2 {the same cells in the other order count three} {
    lindex [split [pins::report [faults order-2 $unequal {th22_1 th23_1}]] \n] end-1
} {off_track = 3}

# the macro
test macro-carry-short {a carry in 0.1 um short of the bottom edge is unreachable} {
    faults carry-short {fa4 {{RECT 6.080 0.000 6.340 1.020} {RECT 6.080 0.100 6.340 1.020}}}
} {{fa4 CI0 unreachable {0.100 um short of its edge}}}

test macro-carry-off {a carry out 0.005 um off its met2 track is off track} {
    faults carry-off {fa4 {{RECT 16.660 13.940 16.920 16.320} {RECT 16.665 13.940 16.925 16.320}}}
} {{fa4 CO1 off_track {centre x = 16.795 um is not on a met2 track}}}

test macro-bit-off {a per-bit pin 0.1 um off its met3 track is off track} {
    faults bit-off {fa4 {{RECT 0.000 5.610 7.760 5.950} {RECT 0.000 5.710 7.760 6.050}}}
} {{fa4 {A0[1]} off_track {centre y = 5.880 um is not on a met3 track of bit 1}}}

test macro-bit-wrong-bit {a per-bit pin on a met3 track of another bit is off track} {
    faults bit-wrong {fa4 {{RECT 0.000 5.610 7.760 5.950} {RECT 0.000 2.210 7.760 2.550}}}
} {{fa4 {A0[1]} off_track {centre y = 2.380 um is not on a met3 track of bit 1}}}

test macro-bit-short {an output 0.2 um short of the right edge is unreachable} {
    faults bit-short {fa4 {{RECT 26.800 10.370 27.600 10.710} {RECT 26.800 10.370 27.400 10.710}}}
} {{fa4 {S1[2]} unreachable {0.200 um short of the right edge}}}

test macro-bit-missing {a macro pin missing from the LEF is unreachable} {
    faults bit-missing {fa4 {{PIN S1[2]} {PIN S9[2]} {END S1[2]} {END S9[2]}}}
} {{fa4 {S1[2]} unreachable {missing from the LEF}}}

# inputs that stop the reader
test stop-missing {a cell with no LEF stops the reader} -body {
    pins::check [views missing {} {th23_1}] {th23_1 th22_1}
} -returnCodes error -match glob -result {pin_access: th22_1 has no LEF in */lef}

test stop-garbled {a rectangle that is not four numbers stops the reader} -body {
    faults garbled {th23_1 {{RECT 0.560 1.550 0.820 2.710} {RECT 0.560 1.550 0.820 x}}}
} -returnCodes error -result {pin_access: th23_1.lef line 17 is not a rectangle: 'RECT 0.560 1.550 0.820 x ;'}

test stop-unread {a line the reader does not know stops it} -body {
    faults unread {th23_1 {{USE SIGNAL ;} {USE SIGNAL ;
    POLYGON 0 0 1 1 ;}}}
} -returnCodes error -result {pin_access: th23_1.lef line 14 is not read: 'POLYGON 0 0 1 1 ;'}

test stop-truncated {a LEF that ends inside its macro stops the reader} -body {
    set folder [views truncated {} {th23_1}]
    set path [file join $folder lef th23_1.lef]
    write_file $path [string range [read_file $path] 0 800]
    pins::check $folder th23_1
} -returnCodes error -result {pin_access: th23_1.lef ends before END th23_1}

test stop-no-shape {a pin with no shape stops the reader} -body {
    faults no-shape {th23_1 {{        RECT 1.020 1.550 1.280 2.530 ;
} {}}}
} -returnCodes error -result {pin_access: pin C of th23_1 has no shape}

test netlist-ports {fa4's ports in its extracted netlist are those of the connection list} {
    pins::same_ports fa4 [file join $stored fa4_ports.spice]
} {}

test netlist-port-missing {a netlist of fa4 without CO1 stops the reader} -body {
    pins::same_ports fa4 [file join $stored fa4_port_missing.spice]
} -returnCodes error -result {pin_access: the ports of fa4 in fa4_port_missing.spice are not those of its connection list}

test netlist-other-cell {a netlist without fa4 stops the reader} -body {
    pins::netlist_ports [file join $stored fa4_ports.spice] fa5
} -returnCodes error -match glob -result {pin_access: *fa4_ports.spice has no subcircuit fa5}

test command-line {the command prints both counts and exits 0 on the committed views} {
    set output [exec [info nameofexecutable] [file join $root tools pin_access.tcl] $root]
    lrange [split $output \n] end-1 end
} {{off_track = 0} {unreachable = 0}}

test command-fails {the command exits non-zero with one line for a missing views folder} {
    set status [catch {exec [info nameofexecutable] [file join $root tools pin_access.tcl] \
        [file join $root build no-such-views] th23_1 2>@1} output]
    list $status [lindex [split $output \n] 0]
} [list 1 "pin_access: th23_1 has no LEF in [file join $root build no-such-views]/lef"]

cleanupTests
