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

# Calls that the package must refuse, run one after the other in one Magic
# session, each with its own output root, as {name call out}. The result of
# each is {error-line line-count lines-in-it written}.
proc refusals {cases} {
    set calls {}
    foreach {name call out} $cases {
        lappend calls "if {\[catch {$call -out $out} message\]} {puts \"ERROR:$name:\[string map {\\n \\\\n} \$message\]\"}"
    }
    lassign [run_magic "source [file join $::root tcl acorn.tcl]\n[join $calls \n]"] status output
    set result [dict create]
    foreach {name call out} $cases {
        set lines [tagged $output ERROR:$name:]
        set line [string map {\\n \n} [lindex $lines 0]]
        dict set result $name [list $line [llength $lines] [llength [split $line \n]] \
            [glob -nocomplain -directory $out *]]
    }
    return $result
}

set blocked [scratch_dir blocked]
write_file [file join $blocked plain] ""
set magFile [scratch_dir mag-file]
write_file [file join $magFile mag] ""
set overlap [scratch_dir extraction-errors]
file mkdir [file join $overlap mag]
foreach name {overlap polybox tapbox} {
    file copy [file join $cases views $name.mag] [file join $overlap mag]
}
file delete -force [file join $root build work th22_1]
set refused [refusals [list \
    error-1 {acorn::gate th99 -drive 1} [scratch_dir error-1] \
    error-2 {acorn::gate th22 -drive 0} [scratch_dir error-2] \
    error-3 {acorn::gate th22 -drive 3} [scratch_dir error-3] \
    error-6 {acorn::gate th22} [scratch_dir error-6] \
    error-7 {acorn::views th99_1} [scratch_dir error-7] \
    error-9 {acorn::gate th22 -drive 1} [file join $blocked plain views] \
    error-drive-2 {acorn::gate th23 -drive 2} [scratch_dir error-drive-2] \
    error-not-drawn {acorn::gate th24w2 -drive 2} [scratch_dir error-not-drawn] \
    error-mag-file {acorn::gate th22 -drive 1} $magFile \
    error-extraction {acorn::views overlap} $overlap]]

test error-1 {an unknown gate stops with one line and writes nothing} {
    dict get $refused error-1
} {{acorn: unknown gate 'th99'} 1 1 {}}

test error-2 {drive 0 stops with one line and writes nothing} {
    dict get $refused error-2
} {{acorn: unknown drive '0' for th22 (drives: 1, 2)} 1 1 {}}

test error-3 {drive 3 stops with one line and writes nothing} {
    dict get $refused error-3
} {{acorn: unknown drive '3' for th22 (drives: 1, 2)} 1 1 {}}

test error-4 {a missing PDK_ROOT stops with one line and writes nothing} {
    gate_error {acorn::gate th22 -drive 1} {unset ::env(PDK_ROOT)}
} {{acorn: PDK_ROOT is not set} 1 1 {}}

test error-5 {a kit other than sky130A stops with one line and writes nothing} {
    gate_error {acorn::gate th22 -drive 1} {} {PDK=nokit}
} {{acorn: kit 'nokit' is not sky130A} 1 1 {}}

test error-6 {a missing -drive stops with one line} {
    dict get $refused error-6
} {{acorn: gate th22 needs -drive} 1 1 {}}

test error-7 {views of a cell that is not drawn stop with one line} -body {
    dict get $refused error-7
} -match glob -result {{acorn: no layout of 'th99_1' in *} 1 1 {}}

test error-8 {make lib without PDK_ROOT stops with one line} -body {
    set status [catch {exec env -u PDK_ROOT make -s -C $root lib OUT=[scratch_dir make-out] 2>@1} output]
    list $status [string trim $output]
} -match glob -result {1 {acorn: PDK_ROOT is not set*}}

test error-9 {an output root through a file stops with one line naming it and leaves nothing} -body {
    list {*}[lrange [dict get $refused error-9] 0 1] [lmap path [glob -directory $blocked *] {file tail $path}] \
        [file exists [file join $root build work th22_1]]
} -match glob -result {{acorn: cannot write the output root '*/blocked/plain/views'} 1 plain 0}

test error-drive-2 {a drive that is not drawn and checked stops with one line and writes nothing} {
    dict get $refused error-drive-2
} {{acorn: th23_2 is not drawn and checked; th23 comes as th23_1} 1 1 {}}

test error-not-drawn {a release cell not drawn yet says so and names the drawn gates} {
    dict get $refused error-not-drawn
} {{acorn: th24w2_2 is a release cell that is not drawn yet (drawn gates: th12, th13, th22, th23, th24comp, th33, th34w2, thand0)} 1 1 {}}

test error-mag-file {an output root whose mag is a file stops with one line and leaves only that file} -body {
    set result [dict get $refused error-mag-file]
    list [lindex $result 0] [lindex $result 1] [lmap path [lindex $result 3] {file tail $path}]
} -match glob -result {{acorn: cannot write the folder '*/mag-file/mag'} 1 mag}

# two leaf cells whose poly and tap overlap across the hierarchy, which
# Magic's extraction counts as an error
test error-extraction {views of a layout that extracts with errors stop with one line and publish nothing} -body {
    set result [dict get $refused error-extraction]
    list [lindex $result 0] [lindex $result 1] [lmap path [lindex $result 3] {file tail $path}]
} -match glob -result {{acorn: extraction of overlap gives 1 errors, the first 'Illegal overlap between * (types do not connect)'; nothing was written} 1 mag}

test error-drc {a cell with a DRC error in Magic is refused with one line} {
    lassign [run_magic "source [file join $root tcl acorn.tcl]
units internal
snap internal
cellname create sliver
load sliver
box values 0 0 10 10
paint metal1
if {\[catch {acorn::drc_clean sliver} message\]} {puts \"ERROR:\$message\"}"] status output
    tagged $output ERROR:
} {{acorn: sliver has 2 DRC errors in Magic; nothing was written}}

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

# a copy of the first build's layouts and abstracts
proc copy_build {name} {
    set out [scratch_dir $name]
    foreach folder {mag lef} {
        file copy [file join [first_build] $folder] [file join $out $folder]
    }
    return $out
}

# The second build: the narrowest and the widest cell again, into a copy of
# the first build whose layouts and abstracts are dated back, and then fa1 in
# the same Magic session. The extracted SPICE is left out of the comparisons,
# because ext2spice orders its capacitors differently from one session to the
# next.
proc second_build {} {
    if {![info exists ::second]} {
        set out [copy_build build-2]
        set cells [extremes $acorn::drawn]
        set files [concat [glob -directory [file join $out mag] *.mag] [glob -directory [file join $out lef] *.lef]]
        foreach path $files {file mtime $path 1000000000}
        set calls [lmap cell $cells {
            regexp {^(.+)_([0-9]+)$} $cell -> gate drive
            string cat "acorn::gate $gate -drive $drive -out $out\nacorn::views $cell -out $out"
        }]
        lassign [run_magic "source [file join $::root tcl acorn.tcl]\n[join $calls \n]
acorn::slice fa -bits 1 -out $out
puts DONE"] status output
        set ::second [dict create out $out cells $cells files $files status $status output $output]
    }
    return $::second
}

test build-2 {the narrowest and the widest cell build to the same bytes twice} {
    set second [second_build]
    set differ {}
    foreach cell [dict get $second cells] {
        foreach path [list mag/$cell.mag lef/$cell.lef] {
            if {[read_file [file join [first_build] $path]] ne [read_file [file join [dict get $second out] $path]]} {
                lappend differ $path
            }
        }
    }
    list [dict get $second status] [llength [tagged [dict get $second output] DONE]] \
        [llength [lsort -unique [dict get $second cells]]] $differ
} {0 1 2 {}}

test rebuild-equal {a rebuild that writes equal bytes leaves every layout and abstract and its time alone} {
    set second [second_build]
    lmap path [dict get $second files] {expr {[file mtime $path] == 1000000000 ? [continue] : [file tail $path]}}
} {}

test session-one-copy {a slice after gates of its leaf cells in one Magic session loads each device cell once} {
    set second [second_build]
    list [expr {[llength [lsearch -all -inline -regexp [dict get $second cells] {^(th23_1|th34w2_1)$}]] > 0}] \
        [file exists [file join [dict get $second out] mag fa1.mag]] \
        [lsearch -all -inline -regexp [split [dict get $second output] \n] {Duplicate cell|name conflict}]
} {1 1 {}}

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

test subtree-missing {views of a cell with a device layout missing stop with one line and publish nothing} -body {
    set out [copy_build subtree-missing]
    set devices [lsort [glob -tails -directory [file join $out mag] sky130_fd_pr__pfet_*.mag]]
    set used [regexp -all -inline -line {^use (sky130_fd_pr__pfet_\S+)} [read_file [file join $out mag th23_1.mag]]]
    set gone [lindex $used 1].mag
    file delete [file join $out mag $gone]
    set lef [file join $out lef th23_1.lef]
    file mtime $lef 1000000000
    set result [gate_error {acorn::views th23_1} {} {} $out]
    list [string map [list $gone DEVICE] [lindex $result 0]] [lindex $result 1] \
        [lsort [lmap path [lindex $result 3] {file tail $path}]] [file mtime $lef]
} -match glob -result {{acorn: the layout of * is missing from */subtree-missing/mag; nothing was written} 1 {lef mag} 1000000000}

# processes whose environment names the output root
proc builders {out} {
    set found {}
    foreach folder [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {open [file join $folder environ] rb} handle]} continue
        set environment [split [read $handle] \0]
        close $handle
        if {"ACORN_OUT=$out" in $environment} {
            lappend found [file tail $folder]
        }
    }
    return $found
}

# waits up to count polls of 0.1 s for an expression to come true
proc poll {count condition} {
    for {set index 0} {$index < $count} {incr index} {
        if {[uplevel 1 [list expr $condition]]} {return 1}
        after 100
    }
    return 0
}

test interrupted-build {make stopped during the cell step leaves every layout in place and no Magic running} -body {
    set out [copy_build interrupted]
    set before [lsort [glob -tails -directory [file join $out mag] *.mag]]
    set work [file join $out build work]
    set make [exec make -C $root -s cells OUT=$out >& [file join $out make.log] &]
    set started [poll 600 {[file exists $work]}]
    exec kill -TERM {*}$make
    set ended [poll 100 {[llength [builders $out]] == 0}]
    foreach pid [builders $out] {catch {exec kill -KILL $pid}}
    set after [lsort [glob -tails -directory [file join $out mag] *.mag]]
    list $started $ended [expr {$before eq $after}] [lmap name $before {expr {$name in $after ? [continue] : $name}}]
} -result {1 1 1 {}}

test unused-devices {a device layout that no layout uses is removed, the used ones stay} -body {
    set out [copy_build unused-devices]
    set folder [file join $out mag]
    write_file [file join $folder sky130_fd_pr__nfet_01v8_UNUSED.mag] "magic\ntech sky130A\n<< end >>\n"
    set before [llength [glob -directory $folder *.mag]]
    set removed [lmap path [acorn::unused_devices $folder] {file tail $path}]
    list $removed [expr {$before - [llength [glob -directory $folder *.mag]]}] [acorn::unused_devices $folder]
} -result {sky130_fd_pr__nfet_01v8_UNUSED.mag 1 {}}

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
        if {![regexp {string FIXED_BBOX 0 0 ([0-9]+) 816} $mag -> units] || abs($units * 0.005 - $width) > 1e-9} {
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
