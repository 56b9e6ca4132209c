source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# a fresh Magic session that calls the package once and reports the error line
proc gate_error {call {prelude {}} {environment {}} {out {}}} {
    if {$out eq ""} {
        set out [scratch_dir error-out]
    }
    set script [join [list \
        "source [file join $::root tcl acorn.tcl]" \
        $prelude \
        "if {\[catch {$call -out $out} message\]} {puts \"ERROR:\$message\"} else {puts OK}"] \n]
    lassign [run_magic $script $environment] status output
    set lines [tagged $output ERROR:]
    set written [glob -nocomplain -directory $out *]
    list [lindex $lines 0] [llength $lines] [llength [split [lindex $lines 0] \n]] $written
}

proc tree_sum {folder} {
    set sums {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        lappend sums [file tail $path] [file size $path] [file mtime $path]
    }
    return $sums
}

set before [list [tree_sum [file join $root mag]] [tree_sum [file join $root lef]]]

test error-1 {an unknown gate stops with one line and writes nothing} {
    gate_error {acorn::gate th99 -drive 1}
} {{acorn: unknown gate 'th99'} 1 1 {}}

test error-2 {drive 0 stops with one line and writes nothing} {
    gate_error {acorn::gate th22 -drive 0}
} {{acorn: unknown drive '0' for th22 (drives: 1, 2)} 1 1 {}}

test error-3 {drive 3 stops with one line and writes nothing} {
    gate_error {acorn::gate th22 -drive 3}
} {{acorn: unknown drive '3' for th22 (drives: 1, 2)} 1 1 {}}

test error-4 {a missing PDK_ROOT stops with one line and writes nothing} {
    gate_error {acorn::gate th22 -drive 1} {unset ::env(PDK_ROOT)}
} {{acorn: PDK_ROOT is not set} 1 1 {}}

test error-5 {a kit other than sky130A stops with one line and writes nothing} {
    gate_error {acorn::gate th22 -drive 1} {} {PDK=nokit}
} {{acorn: kit 'nokit' is not sky130A} 1 1 {}}

test error-6 {a missing -drive stops with one line} {
    gate_error {acorn::gate th22}
} {{acorn: gate th22 needs -drive} 1 1 {}}

test error-7 {views of a cell that is not drawn stop with one line} -body {
    gate_error {acorn::views th99_1}
} -match glob -result {{acorn: no layout of 'th99_1' in *} 1 1 {}}

test error-8 {make lib without PDK_ROOT stops with one line} -body {
    set status [catch {exec env -u PDK_ROOT make -s -C $root lib OUT=[scratch_dir make-out] 2>@1} output]
    list $status [string trim $output]
} -match glob -result {1 {acorn: PDK_ROOT is not set*}}

test error-9 {an output root through a file stops with one line naming it and leaves nothing} -body {
    set folder [scratch_dir blocked]
    write_file [file join $folder plain] ""
    set out [file join $folder plain views]
    file delete -force [file join $root build work th22_1]
    set result [gate_error {acorn::gate th22 -drive 1} {} {} $out]
    list [lindex $result 0] [lindex $result 1] [lmap path [glob -directory $folder *] {file tail $path}] \
        [file exists [file join $root build work th22_1]]
} -match glob -result {{acorn: cannot write the output root '*/blocked/plain/views'} 1 plain 0}

test error-10 {the project's own views are untouched by the refused calls} {
    expr {[list [tree_sum [file join $root mag]] [tree_sum [file join $root lef]]] eq $before}
} 1

# Every drawn cell is built once. The narrowest and the widest are built a
# second time, and the two builds must agree byte for byte.
proc build {name cells} {
    set out [scratch_dir $name]
    set status [catch {exec env ACORN_OUT=$out ACORN_CELLS=$cells magic -dnull -noconsole \
        -rcfile [acorn::magicrc] [file join $::root tools build.tcl] </dev/null 2>@1} output]
    if {$status} {
        error "build of $cells failed: [lindex [split [string trim $output] \n] end]"
    }
    return $out
}

proc lef_width {out cell} {
    set lef [read_file [file join $out lef $cell.lef]]
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $lef -> width height]} {
        error "$cell has no SIZE in its LEF"
    }
    return $width
}

proc first_build {} {
    if {![info exists ::first]} {
        set ::first [build build-1 $acorn::drawn]
    }
    return $::first
}

proc extremes {cells} {
    set out [first_build]
    set sized [lmap cell $cells {list $cell [lef_width $out $cell]}]
    set sized [lsort -real -index 1 [lsort -index 0 $sized]]
    list [lindex $sized 0 0] [lindex $sized end 0]
}

test build-1 {every drawn cell builds, with its layout, LEF and extracted netlist under the output root} {
    set out [first_build]
    set missing {}
    foreach cell $acorn::drawn {
        foreach path [list mag/$cell.mag lef/$cell.lef build/pex/$cell.spice] {
            if {![file exists [file join $out $path]]} {lappend missing $path}
        }
    }
    list $missing [glob -nocomplain -directory [file join $out build work] *]
} {{} {}}

test build-2 {the narrowest and the widest cell build to the same bytes twice} {
    set cells [extremes $acorn::drawn]
    set second [build build-2 $cells]
    set differ {}
    foreach cell $cells {
        foreach path [list mag/$cell.mag lef/$cell.lef] {
            if {[read_file [file join [first_build] $path]] ne [read_file [file join $second $path]]} {
                lappend differ $path
            }
        }
    }
    list [llength [lsort -unique $cells]] $differ
} {2 {}}

test build-3 {the cells chosen for the second build are the narrowest and widest, in either order} {
    set cells [extremes $acorn::drawn]
    lassign [lmap cell $cells {lef_width [first_build] $cell}] narrow wide
    set outside {}
    foreach cell $acorn::drawn {
        set width [lef_width [first_build] $cell]
        if {$width < $narrow || $width > $wide} {lappend outside $cell}
    }
    list [expr {$cells eq [extremes [lreverse $acorn::drawn]]}] [expr {$narrow < $wide}] $outside
} {1 1 {}}

test geometry-1 {every cell is 4.08 um tall and a whole number of met2 pitches wide} {
    set wrong {}
    set out [first_build]
    foreach cell $acorn::drawn {
        set lef [read_file [file join $out lef $cell.lef]]
        if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $lef -> width height]} {
            lappend wrong "$cell has no SIZE"
            continue
        }
        set pitches [expr {$width / 0.46}]
        if {$height != 4.08 || abs($pitches - round($pitches)) > 1e-6} {
            lappend wrong "$cell is $width by $height"
        }
        set mag [read_file [file join $out mag $cell.mag]]
        if {![regexp {string FIXED_BBOX 0 0 ([0-9]+) 816} $mag -> units] || $units * 0.005 != $width} {
            lappend wrong "$cell FIXED_BBOX differs from its LEF"
        }
    }
    set wrong
} {}

test geometry-2 {Zb is a named net of every cell extracted by this build, for the benches} {
    set missing {}
    foreach cell $acorn::drawn {
        set netlist [read_file [file join [first_build] build pex $cell.spice]]
        if {![regexp {\sZb\s} $netlist]} {
            lappend missing $cell
        }
    }
    set missing
} {}

cleanupTests
