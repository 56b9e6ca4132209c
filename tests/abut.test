source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $cases abut seven_arrangements.tcl]

# placement case: 'width CELL UM' lines, then 'NAME CELL ORIENTATION X Y'
proc placement {name} {
    set widths [dict create]
    set instances {}
    foreach line [split [read_file [file join $::cases abut $name.placement]] \n] {
        if {[string trim $line] eq ""} continue
        if {[lindex $line 0] eq "width"} {
            dict set widths [lindex $line 1] [lindex $line 2]
        } else {
            lappend instances $line
        }
    }
    list $instances $widths
}

proc case_junctions {name} {
    lassign [placement $name] instances widths
    acorn::abut::junctions $instances $widths 4.08
}

# widths of the committed layouts
proc drawn_widths {} {
    set widths [dict create]
    foreach cell $acorn::drawn {
        regexp {FIXED_BBOX 0 0 (\d+) } [read_file [file join $::root mag $cell.mag]] -> units
        dict set widths $cell [acorn::rules::um $units]
    }
    return $widths
}

# the release's twelve names on the drawn widths, in turn
proc release_widths {} {
    set drawn [drawn_widths]
    set widths [dict create]
    set index 0
    foreach cell $acorn::release {
        dict set widths $cell [dict get $drawn [lindex $acorn::drawn [expr {$index % 5}]]]
        incr index
    }
    return $widths
}

test coverage-drawn {the array of the eight drawn cells holds every required junction and no other} {
    set widths [drawn_widths]
    set instances [acorn::abut::plan $acorn::drawn $widths 4.08]
    list [llength $instances] [llength [acorn::abut::required $acorn::drawn]] \
        [expr {[acorn::abut::junctions $instances $widths 4.08] eq [acorn::abut::required $acorn::drawn]}]
} {348 336 1}

test coverage-release {the array of twelve names holds every required junction and no other} {
    set widths [release_widths]
    set instances [acorn::abut::plan $acorn::release $widths 4.08]
    list [llength $instances] [llength [acorn::abut::required $acorn::release]] \
        [expr {[acorn::abut::junctions $instances $widths 4.08] eq [acorn::abut::required $acorn::release]}]
} {769 744 1}

test coverage-seven {the seven arrangements of every ordered pair hold exactly the same junctions} {
    set widths [drawn_widths]
    set instances [seven_arrangement_plan $acorn::drawn $widths 4.08]
    list [llength $instances] \
        [expr {[acorn::abut::junctions $instances $widths 4.08] eq [acorn::abut::required $acorn::drawn]}]
} {896 1}

test coverage-count {one row and one column take 5 n^2 + 2 n + 2 instances for n cells} {
    set widths [release_widths]
    lmap count {1 2 3 7 12} {
        set cells [lrange $acorn::release 0 [expr {$count - 1}]]
        expr {[llength [acorn::abut::plan $cells $widths 4.08 100000]] - (5 * $count * $count + 2 * $count + 2)}
    }
} {0 0 0 0 0}

test coverage-cut {rows and columns of at most 32 cells repeat one cell at each cut} {
    set widths [release_widths]
    set instances [acorn::abut::plan $acorn::release $widths 4.08]
    set lengths [dict create]
    foreach instance $instances {
        dict incr lengths [regsub {_[0-9]+$} [lindex $instance 0] ""]
    }
    list [dict size $lengths] [tcl::mathfunc::max {*}[dict values $lengths]] \
        [expr {[llength $instances] - 744 - [dict size $lengths]}]
} {25 32 0}

test coverage-short {rows and columns of two cells each still hold every junction} {
    set widths [drawn_widths]
    llength [acorn::abut::plan $acorn::drawn $widths 4.08 2]
} 672

test coverage-one {rows and columns of one cell fail} -body {
    acorn::abut::plan $acorn::drawn [drawn_widths] 4.08 1
} -returnCodes error -result {acorn: an abutment row or column of 1 cells holds no junction}

test coverage-no-pair {an array without its last side pair fails and names that junction} -body {
    set widths [drawn_widths]
    set instances [acorn::abut::plan $acorn::drawn $widths 4.08]
    set last [lindex [lsearch -all -inline -glob -index 0 $instances side_*] end]
    set instances [lsearch -all -inline -exact -not $instances $last]
    acorn::abut::check $acorn::drawn $instances $widths 4.08
} -returnCodes error -result {acorn: the abutment array misses {side {th22_1 left} {th33_1 left}}}

test coverage-no-stack {an array without one stacked instance misses the junctions above and below it} -body {
    set widths [drawn_widths]
    set instances [acorn::abut::plan $acorn::drawn $widths 4.08]
    set instances [lsearch -all -inline -exact -index 0 -not $instances stack_1_10]
    acorn::abut::check $acorn::drawn $instances $widths 4.08
} -returnCodes error -result {acorn: the abutment array misses {bottom th24comp_1 thand0_1 0}, {top th24comp_1 th34w2_1 0}}

test coverage-extra {an array with a cell that the list does not name fails} -body {
    set widths [drawn_widths]
    acorn::abut::check [lrange $acorn::drawn 0 3] [acorn::abut::plan $acorn::drawn $widths 4.08] $widths 4.08
} -returnCodes error -match glob -result {acorn: the abutment array also holds {*th24comp_1*}*}

test required-empty {an empty cell list fails} -body {
    acorn::abut::required {}
} -returnCodes error -result {acorn: the abutment array needs at least one cell}

test required-twice {a cell listed twice fails} -body {
    acorn::abut::plan {a_1 b_1 a_1} {a_1 2.3 b_1 4.6} 4.08
} -returnCodes error -result {acorn: the abutment array lists a cell twice: a_1 b_1 a_1}

test required-one {one cell needs its three side junctions and four stacks} {
    acorn::abut::required {a_1}
} {{bottom a_1 a_1 0} {bottom a_1 a_1 1} {side {a_1 left} {a_1 left}} {side {a_1 left} {a_1 right}} {side {a_1 right} {a_1 right}} {top a_1 a_1 0} {top a_1 a_1 1}}

test walk-short {a walk that cannot reach every junction fails} -body {
    acorn::abut::Circuit a {a {{a 0}} b {{b 0}}}
} -returnCodes error -result {acorn: the abutment walk from a uses 1 of 2 junctions}

test junctions-touching {cells that touch side by side give the edges that meet} {
    case_junctions side_touching
} {{side {a_1 right} {b_1 right}}}

test junctions-near {a space of 2.995 um, under abut_gap, is named} {
    case_junctions side_near
} {{near left right}}

test junctions-apart {a space of exactly abut_gap is no junction} {
    case_junctions side_apart
} {}

test junctions-overlap {cells that overlap by one grid step fail} -body {
    case_junctions side_overlap
} -returnCodes error -result {acorn: instances left and right overlap}

test junctions-side-clash {an upright cell beside a flipped one is a clash} {
    case_junctions side_clash
} {{clash left right}}

test junctions-one-pitch {a stack shifted by one met2 pitch} {
    case_junctions stack_one_pitch
} {{top b_1 a_1 1}}

test junctions-two-pitches {a stack shifted by two pitches is not a required junction} {
    lassign [placement stack_two_pitches] instances widths
    list [acorn::abut::junctions $instances $widths 4.08] \
        [expr {[lindex [acorn::abut::junctions $instances $widths 4.08] 0] in [acorn::abut::required {a_1 b_1}]}]
} {{{top b_1 a_1 2}} 0}

test junctions-half-pitch {a stack shifted off the met2 grid gives its offset in um} {
    case_junctions stack_half_pitch
} {{top b_1 a_1 0.230um}}

test junctions-mirror {MX under R0 one pitch left is R0 under MX one pitch right, cells swapped} {
    case_junctions stack_left
} {{bottom a_1 b_1 1}}

test junctions-stack-clash {two upright cells stacked are a clash} {
    case_junctions stack_clash
} {{clash lower upper}}

test junctions-corner {cells that meet at a corner only are named} {
    case_junctions corner
} {{corner lower upper}}

test junctions-orientation {an orientation other than R0, MY, MX or R180 fails} -body {
    case_junctions garbled_orientation
} -returnCodes error -result {acorn: instance left has orientation 'R90', not R0, MY, MX or R180}

test junctions-entry {an entry without its y fails} -body {
    case_junctions garbled_entry
} -returnCodes error -result {acorn: placement entry 'left a_1 R0 0' is not 'name cell orientation x y'}

test junctions-name {an instance name used twice fails} -body {
    case_junctions name_twice
} -returnCodes error -result {acorn: instance name left is placed twice}

test junctions-width {a cell with no width fails} -body {
    case_junctions missing_width
} -returnCodes error -result {acorn: instance right is of cell b_1, which has no width}

test junctions-grid {a cell off the grid fails} -body {
    case_junctions off_grid
} -returnCodes error -result {acorn: 2.3025 um is off the 0.005 um grid}

test junctions-missing {a placement case that is not there fails} -body {
    case_junctions absent
} -returnCodes error -match glob -result {couldn't open "*absent.placement": no such file or directory}

cleanupTests
