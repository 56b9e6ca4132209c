namespace eval acorn {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable release {
        th22_1 th23_1 th34w2_1 thand0_1 th24comp_1
        th12_1 th13_1 th33_1 th23w2_1 th24w2_1 thxor0_1 th24w2_2
    }
    variable drawn {th22_1 th23_1 th34w2_1 thand0_1 th24comp_1 th12_1 th13_1 th33_1}
    variable drives {1 2}
}

foreach part {rules network place wire abut slices/connect slices/fa} {
    source [file join $acorn::root tcl $part.tcl]
}

proc acorn::gate_names {} {
    variable root
    network::names $root
}

# kit folder
proc acorn::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "acorn: PDK_ROOT is not set"
    }
    set kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne "" && $::env(PDK) ne $kit} {
        error "acorn: kit '$::env(PDK)' is not $kit"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $folder libs.tech magic]]} {
        error "acorn: no $kit kit under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $folder
}

proc acorn::magicrc {} {
    file join [kit_folder] libs.tech magic sky130A.magicrc
}

proc acorn::check_kit {} {
    kit_folder
    if {[info commands ::magic::gencell_makecell] eq "" || [tech name] ne "sky130A"} {
        error "acorn: Magic must be started with the sky130A startup file"
    }
}

# output root
proc acorn::output_root {out} {
    if {[catch {file mkdir $out}] || ![file isdirectory $out] || ![file writable $out]} {
        error "acorn: cannot write the output root '$out'"
    }
    file normalize $out
}

proc acorn::options {arguments allowed} {
    variable root
    set options [dict create -out $root]
    foreach {key value} $arguments {
        if {$key ni $allowed} {
            error "acorn: unknown option '$key'"
        }
        if {$value eq ""} {
            error "acorn: option '$key' needs a value"
        }
        dict set options $key $value
    }
    if {[llength $arguments] % 2} {
        error "acorn: option '[lindex $arguments end]' needs a value"
    }
    return $options
}

# definition with networks and drive, of a cell that drawn_cell accepts
proc acorn::definition {gate drive} {
    variable root
    set definition [network::definition $root $gate]
    set networks [network::build $definition]
    dict set definition drive $drive
    dict set definition cell ${gate}_$drive
    dict set definition wn_inv [rules::get inv_wn]
    dict set definition wp_inv [rules::get inv_wp]
    dict set definition n_devices [concat [dict get $networks set] [dict get $networks hold1]]
    dict set definition p_devices [concat [dict get $networks reset] [dict get $networks hold0]]
    foreach key {wn wp} limit {nrow_wmax prow_wmax} {
        set w [dict get $definition $key]
        if {$w < [rules::get wmin] || $w > [rules::get $limit]} {
            error "acorn: $gate $key $w um is outside [rules::get wmin] to [rules::get $limit] um"
        }
    }
    return $definition
}

# a cell that the package may write: drawn and checked
proc acorn::drawn_cell {gate drive} {
    variable release
    variable drawn
    variable drives
    set gates [lsort -unique [lmap cell $drawn {regsub {_[0-9]+$} $cell {}}]]
    set released [lsort -unique [lmap cell $release {regsub {_[0-9]+$} $cell {}}]]
    if {$gate ni [gate_names] && $gate ni $released} {
        error "acorn: unknown gate '$gate'"
    }
    if {$drive ni $drives} {
        error "acorn: unknown drive '$drive' for $gate (drives: [join $drives {, }])"
    }
    set cell ${gate}_$drive
    if {$cell in $drawn} {
        return $cell
    }
    if {$cell in $release} {
        error "acorn: $cell is a release cell that is not drawn yet (drawn gates: [join $gates {, }])"
    }
    error "acorn: $cell is not drawn and checked; $gate comes as [join [lsearch -all -inline -glob $release ${gate}_*] { and }]"
}

# first device order that routes
proc acorn::plan {definition} {
    set pinNets [list {*}[dict get $definition pins] Z]
    set nDevices [dict get $definition n_devices]
    foreach order [place::ranked [place::orders $nDevices [dict get $definition p_devices]] $nDevices] {
        set geometry [place::geometry $definition $order]
        set routing [wire::route $geometry $pinNets]
        if {$routing ne ""} {
            return [dict create order $order geometry $geometry routing $routing]
        }
    }
    error "acorn: [dict get $definition cell] does not route in the slice template"
}

proc acorn::gate {gate args} {
    set options [options $args {-drive -out}]
    if {![dict exists $options -drive]} {
        error "acorn: gate $gate needs -drive"
    }
    drawn_cell $gate [dict get $options -drive]
    check_kit
    set definition [definition $gate [dict get $options -drive]]
    set plan [plan $definition]
    set cell [dict get $definition cell]
    set out [output_root [dict get $options -out]]
    set magFolder [folder [file join $out mag]]
    set work [scratch $out $cell]
    try {
        draw $definition $plan
        set files [write_cell $cell $work]
        drc_clean $cell
        publish $files $magFolder
    } finally {
        unscratch $out $work
    }
    return $cell
}

# a tiled macro from the leaf cells under the output root
proc acorn::slice {kind args} {
    set options [options $args {-bits -out}]
    if {![dict exists $options -bits]} {
        error "acorn: slice $kind needs -bits"
    }
    set bits [slices::check $kind [dict get $options -bits]]
    check_kit
    set out [output_root [dict get $options -out]]
    set cell $kind$bits
    set magFolder [file join $out mag]
    foreach instance [slices::bit $kind] {
        set leaf [lindex $instance 1]
        foreach path [list [file join $magFolder $leaf.mag] [file join $out lef $leaf.lef]] {
            if {![file exists $path]} {
                error "acorn: slice $kind needs $path"
            }
        }
        subtree $leaf $magFolder
    }
    folder $magFolder
    set work [scratch $out $cell]
    try {
        units internal
        snap internal
        addpath $magFolder
        if {[cellname list exists $cell] ne "" && [cellname list exists $cell] != 0} {
            cellname delete $cell
        }
        cellname create $cell
        load $cell
        set width [slices::${kind}::draw $bits [file join $out lef]]
        set height [expr {$bits * [rules::iu [rules::height]]}]
        property FIXED_BBOX "0 0 [rules::iu $width] $height"
        property LEFclass BLOCK
        box values 0 0 0 0
        set here [pwd]
        cd $work
        try {
            save $cell
        } finally {
            cd $here
        }
        drc_clean $cell
        set path [file join $work $cell.mag]
        normalise $path
        publish [list $path] $magFolder
    } finally {
        unscratch $out $work
    }
    return $cell
}

proc acorn::scratch {out name} {
    set work [file join [folder [file join $out build work]] $name]
    file delete -force $work
    if {[catch {file mkdir $work}]} {
        error "acorn: cannot write the folder '[file dirname $work]'"
    }
    return $work
}

# the work folder goes, and build/work and build with it when left empty
proc acorn::unscratch {out work} {
    file delete -force $work
    foreach path [list [file join $out build work] [file join $out build]] {
        if {[file isdirectory $path] && [llength [glob -nocomplain -directory $path * .*]] <= 2} {
            catch {file delete $path}
        }
    }
}

# A folder that a writer will write into: it, or the first of its parents
# that exists, must be a writable folder. Nothing is made here.
proc acorn::folder {path} {
    set probe $path
    while {![file exists $probe] && [file dirname $probe] ne $probe} {
        set probe [file dirname $probe]
    }
    if {![file isdirectory $probe] || ![file writable $probe]} {
        error "acorn: cannot write the folder '$path'"
    }
    return $path
}

# Magic's own DRC, in the style the kit's startup file sets, on the cell and
# everything under it. It runs after the save, because the check leaves its
# marks in the cell.
proc acorn::drc_clean {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    select clear
    if {$count > 0} {
        error "acorn: $cell has $count DRC errors in Magic; nothing was written"
    }
}

# every layout under a cell must be in the folder, or Magic would load an
# empty cell in its place
proc acorn::subtree {cell folder {seen {}}} {
    set path [file join $folder $cell.mag]
    if {![file exists $path]} {
        error "acorn: the layout of $cell is missing from $folder; nothing was written"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    lappend seen $cell
    foreach {- child} [regexp -all -inline -line {^use (\S+)} $text] {
        if {$child ni $seen} {
            set seen [subtree $child $folder $seen]
        }
    }
    return $seen
}

proc acorn::draw {definition plan} {
    set cell [dict get $definition cell]
    set geometry [dict get $plan geometry]
    set routing [dict get $plan routing]
    set width [dict get $geometry width]
    set height [rules::iu [rules::height]]

    units internal
    snap internal
    if {[cellname list exists $cell] ne "" && [cellname list exists $cell] != 0} {
        cellname delete $cell
    }
    cellname create $cell
    load $cell
    place::draw_frame $width
    place::draw_devices $geometry
    load $cell
    wire::draw [wire::rail_stubs $geometry]
    wire::draw [wire::poly_columns $geometry [dict get $routing levels]]
    wire::draw [dict get $routing shapes]
    set pins [wire::pin_shapes $routing]
    wire::draw $pins

    # ports in schematic order
    set index 0
    foreach net [list {*}[dict get $definition pins] Z] {
        foreach pin $pins {
            lassign $pin layer pinNet x1 y1 x2 y2
            if {$pinNet ne $net} continue
            set class [expr {$net eq "Z" ? "output" : "input"}]
            wire::label_port $net metal2 $x1 $y1 $x2 $y2 [incr index] $class signal
        }
    }
    set rail [expr {[rules::iu [rules::get rail_width]] / 2}]
    wire::label_port VPWR metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] [incr index] inout power
    wire::label_port VGND metal1 0 [expr {-$rail}] $width $rail [incr index] inout ground

    # Zb is named for benches on the feed-through, half a track above its
    # n-row track, where the bar runs between two mcons
    set feed [dict get $geometry feed]
    set y [wire::track_y [dict get $routing tracks Zb,n]]
    set labelY [expr {$y + [rules::iu [rules::get m1_pitch]] / 2}]
    box values $feed $labelY $feed $labelY
    label Zb c locali

    property FIXED_BBOX "0 0 $width $height"
    property LEFclass BLOCK
    property LEFsymmetry "X Y"
    box values 0 0 0 0
}

# cell and device cells, timestamps zeroed
proc acorn::write_cell {cell work} {
    set files {}
    set here [pwd]
    cd $work
    try {
        load $cell
        foreach child [lsort -unique [cellname list children $cell]] {
            load $child
            save $child
            lappend files [file join $work $child.mag]
        }
        load $cell
        save $cell
        lappend files [file join $work $cell.mag]
    } finally {
        cd $here
    }
    foreach path $files {
        normalise $path
    }
    return $files
}

proc acorn::normalise {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    regsub -all -line {^use (\S+) +(\S+) .*$} $text {use \1  \2} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Finished files go into place. A file equal to the one in place is dropped,
# so the one in place keeps its time and make rebuilds nothing after it. Magic
# is told where each cell now lives, so a later load finds one copy.
proc acorn::publish {files folder} {
    folder $folder
    file mkdir $folder
    foreach path $files {
        if {![file exists $path]} {
            error "acorn: [file tail $path] was not written; nothing was published"
        }
    }
    foreach path $files {
        set target [file join $folder [file tail $path]]
        if {[same_bytes $path $target]} {
            file delete $path
        } else {
            file rename -force $path $target
        }
        if {[file extension $path] eq ".mag"} {
            set cell [file rootname [file tail $path]]
            if {[cellname list exists $cell] ne "" && [cellname list exists $cell] != 0} {
                cellname filepath $cell [file normalize $folder]
            }
        }
    }
}

# device layouts that no other layout in the folder uses, removed
proc acorn::unused_devices {folder} {
    set used {}
    set devices {}
    foreach path [glob -nocomplain -directory $folder *.mag] {
        if {[string match sky130_fd_pr__* [file tail $path]]} {
            lappend devices $path
        }
        set handle [open $path r]
        foreach {- child} [regexp -all -inline -line {^use (\S+)} [read $handle]] {
            lappend used $child
        }
        close $handle
    }
    set removed {}
    foreach path [lsort $devices] {
        if {[file rootname [file tail $path]] ni $used} {
            file delete $path
            lappend removed $path
        }
    }
    return $removed
}

proc acorn::same_bytes {path target} {
    if {![file exists $target] || [file size $path] != [file size $target]} {
        return 0
    }
    set texts {}
    foreach file [list $path $target] {
        set handle [open $file rb]
        lappend texts [read $handle]
        close $handle
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
}

# LEF and extracted SPICE
proc acorn::views {cell args} {
    set options [options $args {-out}]
    check_kit
    set magFolder [file join [dict get $options -out] mag]
    if {![file exists [file join $magFolder $cell.mag]]} {
        error "acorn: no layout of '$cell' in $magFolder"
    }
    if {[regexp {^([a-z0-9]+)_([0-9]+)$} $cell -> gate drive]} {
        drawn_cell $gate $drive
    }
    subtree $cell $magFolder
    set out [output_root [dict get $options -out]]
    folder [file join $out lef]
    folder [file join $out build pex]
    set work [scratch $out $cell.views]
    try {
        WriteViews $cell $out $magFolder $work
    } finally {
        unscratch $out $work
    }
    return $cell
}

proc acorn::WriteViews {cell out magFolder work} {
    units internal
    snap internal
    addpath $magFolder
    load $cell -silent
    set folder [file join $work lef]
    file mkdir $folder
    lef write [file join $folder $cell.lef] -pinonly
    set lef [file join $folder $cell.lef]
    lef_pins $lef [slices::pin_layers $cell]

    set pex [file join $work pex]
    file mkdir $pex
    set here [pwd]
    cd $pex
    try {
        extract path $pex
        extract do all
        feedback clear
        extract all
        set errors [extraction_errors [file join $pex feedback.txt]]
        if {[llength $errors] > 0} {
            error "acorn: extraction of $cell gives [llength $errors] errors, the first '[lindex $errors 0]'; nothing was written"
        }
        ext2spice cthresh 0
        ext2spice subcircuit top on
        ext2spice format ngspice
        ext2spice -o [file join $pex $cell.spice] $cell
    } finally {
        cd $here
    }
    foreach path [glob -nocomplain -directory $pex *.ext] {
        file delete $path
    }

    set spice [file join $pex $cell.spice]
    foreach path [list $lef $spice] {
        if {![file exists $path]} {
            error "acorn: [file tail $path] of $cell was not written; nothing was published"
        }
    }
    publish [list $lef] [file join $out lef]
    publish [list $spice] [file join $out build pex]
}

# Extraction's feedback entries that are errors. Magic marks its warnings
# pale (a supply label on rails that the level above joins) and its errors
# in other styles.
proc acorn::extraction_errors {path} {
    feedback save $path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    file delete $path
    set errors {}
    foreach line [split $text \n] {
        if {![string match "feedback add *" $line]} continue
        if {![regexp {^feedback add "(.*)" (\S+)$} $line -> why style]} {
            error "acorn: unread feedback line '$line'"
        }
        if {$style ne "pale"} {
            lappend errors $why
        }
    }
    return $errors
}

# Magic writes every layer under a port label as PIN: keep signal pins on
# their own layer (met2 unless signalLayers names another) and power pins on
# met1, and put the rest under OBS
proc acorn::lef_pins {path {signalLayers {}}} {
    set handle [open $path r]
    set lines [split [read -nonewline $handle] \n]
    close $handle

    set output {}
    set moved {}
    set pin ""
    set use ""
    set layer ""
    set kept 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {[regexp {^PIN (\S+)} $trimmed -> pin]} {
            set use SIGNAL
            set kept 0
        } elseif {$pin ne "" && [regexp {^USE (\S+) ;} $trimmed -> use]} {
        } elseif {$pin ne "" && [regexp {^END (\S+)$} $trimmed -> name] && $name eq $pin} {
            if {$kept == 0} {
                error "acorn: pin $pin of [file tail $path] has no shape on [PinLayer $pin $use $signalLayers]"
            }
            set pin ""
            set layer ""
        } elseif {$pin ne "" && [regexp {^LAYER (\S+) ;} $trimmed -> layer]} {
            set keep [PinLayer $pin $use $signalLayers]
            if {$layer ne $keep} {
                continue
            }
        } elseif {$pin ne "" && $layer ne "" && [regexp {^RECT } $trimmed]} {
            set keep [PinLayer $pin $use $signalLayers]
            if {$layer ne $keep} {
                dict lappend moved $layer $trimmed
                continue
            }
            incr kept
        } elseif {$trimmed eq "OBS"} {
            lappend output $line
            dict for {movedLayer rects} $moved {
                lappend output "      LAYER $movedLayer ;"
                foreach rect $rects {
                    lappend output "        $rect"
                }
            }
            set moved {}
            continue
        }
        lappend output $line
    }
    if {[dict size $moved] > 0} {
        error "acorn: $path has pin geometry to move but no OBS section"
    }
    set handle [open $path w]
    puts $handle [join $output \n]
    close $handle
}

proc acorn::PinLayer {pin use signalLayers} {
    if {$use ne "SIGNAL"} {
        return met1
    }
    if {[dict exists $signalLayers $pin]} {
        return [dict get $signalLayers $pin]
    }
    return met2
}

# abutment array
proc acorn::abut_array {cells args} {
    set options [options $args {-out}]
    check_kit
    set out [output_root [dict get $options -out]]
    set magFolder [file join $out mag]
    units internal
    snap internal
    addpath $magFolder
    set widths [dict create]
    foreach cell $cells {
        if {![file exists [file join $magFolder $cell.mag]]} {
            error "acorn: no layout of '$cell' in $magFolder"
        }
        subtree $cell $magFolder
    }
    folder $magFolder
    foreach cell $cells {
        load $cell -silent
        lassign [property FIXED_BBOX] x1 y1 x2 y2
        dict set widths $cell [rules::um [expr {$x2 - $x1}]]
    }
    set height [rules::height]
    set work [scratch $out abut_all]
    try {
        DrawArray $cells $widths $height $work $magFolder
    } finally {
        unscratch $out $work
    }
    return abut_all
}

proc acorn::DrawArray {cells widths height work magFolder} {
    if {[cellname list exists abut_all] ne "" && [cellname list exists abut_all] != 0} {
        cellname delete abut_all
    }
    cellname create abut_all
    load abut_all
    set rail [expr {[rules::iu [rules::get rail_width]] / 2}]
    set h [rules::iu $height]
    foreach instance [abut::plan $cells $widths $height] {
        lassign $instance name cell orientation x y
        set px [rules::iu $x]
        set py [rules::iu $y]
        set w [rules::iu [dict get $widths $cell]]
        switch -- $orientation {
            R0 {getcell $cell child 0 0 parent $px $py}
            MY {getcell $cell h child $w 0 parent $px $py}
            MX {getcell $cell v child 0 $h parent $px $py}
        }
        identify $name
        select clear

        # Supply labels go on every rail piece, which the level above joins.
        # Each label gets its own copy of the rail metal, because Magic resizes
        # a label that has no paint under it in its own cell.
        set vgnd [expr {$orientation eq "MX" ? $py + $h : $py}]
        set vpwr [expr {$orientation eq "MX" ? $py : $py + $h}]
        foreach {net y index use} [list VPWR $vpwr 1 power VGND $vgnd 2 ground] {
            set box [list $px [expr {$y - $rail}] [expr {$px + $w}] [expr {$y + $rail}]]
            place::paint_box metal1 {*}$box
            wire::label_port $net metal1 {*}$box $index inout $use
        }
    }
    box values 0 0 0 0
    set here [pwd]
    cd $work
    try {
        save abut_all
    } finally {
        cd $here
    }
    drc_clean abut_all
    set path [file join $work abut_all.mag]
    normalise $path
    publish [list $path] $magFolder
}
