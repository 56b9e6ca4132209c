source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools study.tcl]

# rows {cell variant corner data null energy caps leakage}
proc study_row {variant corner data null {caps {A 4.0 B 6.0}}} {
    list th23_1 $variant $corner $data $null 70.0 $caps 0.5
}

test study-widen {a widened nfet by hand: area with the width, perimeter by twice the shared growth} -body {
    # a diffusion of its own on the drain (0.29 um long), half of a shared one on the source
    set device [acorn::study::device "X5 zb B set_n2 VGND sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15"]
    acorn::study::line [acorn::study::widen $device 0.60]
} -result {X5 zb B set_n2 VGND sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.15}

test study-share-zb {drains on zb with a diffusion of their own are shared in pairs, an odd one keeps its own} -body {
    set lines {
        "X5 zb B set_n2 VGND sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15"
        "X4 zb B hold1_n VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15"
        "X7 set_n1 A zb VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15"
        "X16 hold0_n2 B zb VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15"
    }
    set devices [dict create]
    set index 0
    foreach line $lines {dict set devices [incr index] [acorn::study::device $line]}
    dict for {index device} [acorn::study::share_zb $devices] {
        set parameters [dict get $device parameters]
        lappend result [dict get $device name] [dict get $parameters ad] [dict get $parameters as]
    }
    set result
} -result {X5 0.0609 0.0609 X4 0.0609 0.0609 X7 0.0609 0.0609 X16 0.145 0.29}

test study-roles-network {a network nfet widened by the nfet change, the inverter left alone} -body {
    set text ".subckt th23_1 A B C Z VPWR VGND
X4 zb B hold1_n VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X19 Z zb VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
.ends"
    lmap line [split [acorn::study::variant $text th23_1 th23_1_wide {{nfet 0.60}} {A B C}] \n] {
        lindex [regexp -inline {w=\S+} $line] 0
    }
} -result {{} w=0.6 w=0.65 {}}

test study-roles {set, hold and inverter devices of th23_1 by their nodes} -body {
    set lines {
        "X0 set_n2 C VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15"
        "X4 zb B hold1_n VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15"
        "X9 VGND Z hold1_n VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15"
        "X6 reset_n1 A zb VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15"
        "X19 Z zb VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15"
        "X18 Z zb VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"
    }
    lmap line $lines {acorn::study::role [acorn::study::device $line] {A B C}}
} -result {set hold_n hold_n network_p inverter_n inverter_p}

test study-device-garbled {a garbled device parameter fails} -body {
    acorn::study::device "X0 set_n2 C VGND VGND sky130_fd_pr__nfet_01v8 ad=0.06x9 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15"
} -returnCodes error -result {acorn: parameter 'ad=0.06x9' of X0 is not a number}

test study-device-short {a device without its areas fails} -body {
    acorn::study::device "X0 set_n2 C VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
} -returnCodes error -result {acorn: device X0 has no ad}

test study-variant-missing {a netlist without the cell fails} -body {
    acorn::study::variant ".subckt th22_1 A B Z VPWR VGND\n.ends" th23_1 th23_1_zb zb {A B C}
} -returnCodes error -result {acorn: the netlist has no subcircuit th23_1}

test study-choose-first {the lesser slowest arc at ss, better variant first} -body {
    set rows [list [study_row base ss 470 500] [study_row inverter ss 470 480] [study_row zb ss 465 490]]
    acorn::study::choose $rows th23_1
} -result {inverter 480 500}

test study-choose-second {the lesser slowest arc at ss, better variant second} -body {
    set rows [list [study_row base ss 470 500] [study_row zb ss 465 490] [study_row inverter ss 470 480]]
    acorn::study::choose $rows th23_1
} -result {inverter 480 500}

test study-choose-capacitance {a pin just past a quarter more capacitance is refused, one just inside is taken} -body {
    set past [list [study_row base ss 470 500] [study_row nfet60 ss 350 490 {A 4.0 B 7.51}]]
    set inside [list [study_row base ss 470 500] [study_row nfet60 ss 350 490 {A 4.0 B 7.49}]]
    list [lindex [acorn::study::choose $past th23_1] 0] [lindex [acorn::study::choose $inside th23_1] 0]
} -result {base nfet60}

test study-choose-undrawn {a variant that the template cannot draw is not taken} -body {
    acorn::study::choose [list [study_row base ss 470 500] [study_row set60 ss 350 480] \
        [study_row zb ss 470 495]] th23_1
} -result {zb 495 500}

test study-choose-slower {a variant slower than the drawn cell is not taken} -body {
    acorn::study::choose [list [study_row base ss 470 500] [study_row hvt ss 530 610]] th23_1
} -result {base 500 500}

test study-rows-garbled {a garbled row fails} -body {
    set folder [scratch_dir study-rows]
    write_file [file join $folder rows] "th23_1 base ss 470.0 5x0 70.0 {A 4.0} 0.5\n"
    acorn::study::read_rows [list [file join $folder rows]]
} -returnCodes error -match glob -result {acorn: '5x0' in *rows is not a number}

test study-rows-missing {missing rows fail} -body {
    acorn::study::read_rows [list [file join $root build tests absent rows]]
} -returnCodes error -match glob -result {acorn: no study rows *absent/rows}

test study-table-missing {a variant missing at a corner fails the table} -body {
    set rows {}
    foreach cell {th22_1 th23_1 th34w2_1 thand0_1 th24comp_1} {
        foreach variant [dict keys $acorn::study::variants] {
            foreach corner {tt ss} {
                if {$cell eq "th24comp_1" && $variant eq "zb" && $corner eq "tt"} continue
                lappend rows [list $cell $variant $corner 300.0 320.0 70.0 {A 4.0} 0.5]
            }
        }
    }
    acorn::study::table $rows
} -returnCodes error -result {acorn: no row of th24comp_1 zb at tt}

cleanupTests
