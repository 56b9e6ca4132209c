source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# a fresh Magic session that calls the package once and reports the error line
proc gate_error {call {prelude {}} {environment {}}} {
    set out [scratch_dir error-out]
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

test error-9 {the project's own views are untouched by the refused calls} {
    expr {[list [tree_sum [file join $root mag]] [tree_sum [file join $root lef]]] eq $before}
} 1

# two builds of every drawn cell, compared byte for byte
set builds {}
foreach run {1 2} {
    set out [scratch_dir build-$run]
    set status [catch {exec env ACORN_OUT=$out magic -dnull -noconsole \
        -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $root tools build.tcl] </dev/null 2>@1} output]
    lappend builds $out $status
}

test build-1 {every drawn cell builds} {
    list [lindex $builds 1] [lindex $builds 3]
} {0 0}

test build-2 {two builds give the same bytes} {
    set differ {}
    foreach folder {mag lef} {
        foreach path [lsort [glob -nocomplain -directory [file join [lindex $builds 0] $folder] *]] {
            set twin [file join [lindex $builds 2] $folder [file tail $path]]
            if {![file exists $twin] || [read_file $path] ne [read_file $twin]} {
                lappend differ $folder/[file tail $path]
            }
        }
    }
    set differ
} {}

test geometry-1 {every cell is 4.08 um tall and a whole number of met2 pitches wide} {
    set wrong {}
    source [file join $root tcl acorn.tcl]
    foreach cell $acorn::drawn {
        set lef [read_file [file join [lindex $builds 0] lef $cell.lef]]
        if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $lef -> width height]} {
            lappend wrong "$cell has no SIZE"
            continue
        }
        set pitches [expr {$width / 0.46}]
        if {$height != 4.08 || abs($pitches - round($pitches)) > 1e-6} {
            lappend wrong "$cell is $width by $height"
        }
        set mag [read_file [file join [lindex $builds 0] mag $cell.mag]]
        if {![regexp {string FIXED_BBOX 0 0 ([0-9]+) 816} $mag -> units] || $units * 0.005 != $width} {
            lappend wrong "$cell FIXED_BBOX differs from its LEF"
        }
    }
    set wrong
} {}

test geometry-2 {Zb is a named net of every extracted cell, for the benches} {
    set missing {}
    foreach cell $acorn::drawn {
        set netlist [read_file [file join $root build pex $cell.spice]]
        if {![regexp {\sZb\s} $netlist]} {
            lappend missing $cell
        }
    }
    set missing
} {}

cleanupTests
