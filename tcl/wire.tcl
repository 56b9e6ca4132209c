namespace eval acorn::wire {
    # candidate placements tried for one cell and one set of contact levels
    variable route_limit 4000
    variable pin_choices 10
    # spacing between shapes of one layer, internal units
    variable space
}

proc acorn::wire::R {key} {
    acorn::rules::iu [acorn::rules::get $key]
}

proc acorn::wire::init_space {} {
    variable space
    array set space [list \
        li [R li_space] met1 [R m1_space] poly [R poly_space] \
        mcon [R mcon_space] via1 [R via1_space] met2 [R m2_space] pc [R licon_space]]
}

proc acorn::wire::track_y {index} {
    acorn::rules::iu [acorn::rules::m1_track $index]
}

# Shapes are {layer net x1 y1 x2 y2}. Two shapes clash when they overlap on
# different nets, or when they are apart by less than the layer's spacing,
# measured corner to corner where they do not face each other (as Magic and
# the kit's deck measure it).
proc acorn::wire::clash {a b} {
    variable space
    lassign $a layer netA ax1 ay1 ax2 ay2
    lassign $b layerB netB bx1 by1 bx2 by2
    if {$layer ne $layerB} {
        return 0
    }
    set gapX [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set gapY [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$gapX <= 0 && $gapY <= 0} {
        return [expr {$netA ne $netB}]
    }
    set limit $space($layer)
    if {$gapX > 0 && $gapY > 0} {
        return [expr {$gapX * $gapX + $gapY * $gapY < $limit * $limit}]
    }
    expr {$gapX < $limit && $gapY < $limit}
}

# Placed shapes are kept in a dict keyed by layer and a bucket of x, each
# shape under every bucket that it reaches within its spacing.
proc acorn::wire::bucket_keys {layer x1 x2} {
    variable space
    set size [R route_bucket]
    set keys {}
    for {set bucket [expr {($x1 - $space($layer)) / $size}]} {$bucket <= ($x2 + $space($layer)) / $size} {incr bucket} {
        lappend keys $layer,$bucket
    }
    return $keys
}

proc acorn::wire::fits {shapes placed width} {
    variable space
    set own {}
    foreach shape $shapes {
        foreach other $own {
            if {[clash $shape $other]} {
                return 0
            }
        }
        lappend own $shape
        lassign $shape layer net x1 y1 x2 y2
        set limit $space($layer)
        set half [expr {$limit / 2}]
        if {$x1 < $half || $x2 > $width - $half} {
            return 0
        }
        set size [R route_bucket]
        for {set bucket [expr {$x1 / $size}]} {$bucket <= $x2 / $size} {incr bucket} {
            if {![dict exists $placed $layer,$bucket]} continue
            foreach other [dict get $placed $layer,$bucket] {
                lassign $other otherLayer otherNet bx1 by1 bx2 by2
                set gapX [expr {max($bx1 - $x2, $x1 - $bx2)}]
                if {$gapX >= $limit} continue
                set gapY [expr {max($by1 - $y2, $y1 - $by2)}]
                if {$gapY >= $limit} continue
                if {$gapX <= 0 && $gapY <= 0 && $net eq $otherNet} continue
                if {$gapX > 0 && $gapY > 0 && $gapX * $gapX + $gapY * $gapY >= $limit * $limit} continue
                return 0
            }
        }
    }
    return 1
}

proc acorn::wire::add_shapes {placed shapes} {
    foreach shape $shapes {
        lassign $shape layer net x1 y1 x2 y2
        foreach key [bucket_keys $layer $x1 $x2] {
            dict lappend placed $key $shape
        }
    }
    return $placed
}

proc acorn::wire::mcon_at {net x y} {
    set half [expr {[R mcon_size] / 2}]
    set long [expr {$half + [R mcon_m1_long]}]
    set short [expr {$half + [R mcon_m1_short]}]
    list \
        [list mcon $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
        [list met1 $net [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]]
}

proc acorn::wire::via1_at {net x y} {
    set half [expr {[R via1_size] / 2}]
    set long [expr {$half + [R via1_m1_long]}]
    list \
        [list via1 $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
        [list met1 $net [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]]
}

proc acorn::wire::li_bar {net x y1 y2} {
    set half [expr {[R li_width] / 2}]
    list li $net [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# fixed shapes
proc acorn::wire::fixed {geometry levels} {
    set width [dict get $geometry width]
    set height [acorn::rules::iu [acorn::rules::height]]
    set rail [expr {[R rail_width] / 2}]
    set shapes {}
    foreach {net y} [list VGND 0 VPWR $height] {
        foreach layer {li met1} {
            lappend shapes [list $layer $net 0 [expr {$y - $rail}] $width [expr {$y + $rail}]]
        }
    }
    foreach contact [dict get $geometry contacts] {
        lappend shapes [li_bar [dict get $contact node] [dict get $contact x] \
                            [dict get $contact bottom] [dict get $contact top]]
    }
    lappend shapes {*}[rail_stubs $geometry]
    set polyLow [expr {[R nrow_bottom] - [R poly_ext]}]
    set polyHigh [expr {[R prow_top] + [R poly_ext]}]
    set halfGate [expr {[R gate_length] / 2}]
    foreach column [dict get $geometry columns] {
        set x [dict get $column x]
        lappend shapes [list poly [dict get $column net] [expr {$x - $halfGate}] $polyLow [expr {$x + $halfGate}] $polyHigh]
    }
    lappend shapes {*}[gate_contacts $geometry $levels]
    return $shapes
}

# gate contacts and poly bars
proc acorn::wire::gate_contacts {geometry levels} {
    set halfPc [expr {[R pc_size] / 2}]
    set padX [expr {$halfPc + [R pc_poly_x]}]
    set padY [expr {$halfPc + [R pc_poly_y]}]
    set liY [expr {$halfPc + [R li_over_cut]}]
    set shapes {}
    foreach group [groups $geometry $levels] {
        lassign $group net level first last
        lappend shapes [list poly $net [expr {$first - $padX}] [expr {$level - $padY}] [expr {$last + $padX}] [expr {$level + $padY}]]
        lappend shapes [list pc $net [expr {$first - $halfPc}] [expr {$level - $halfPc}] [expr {$first + $halfPc}] [expr {$level + $halfPc}]]
        lappend shapes [li_bar $net $first [expr {$level - $liY}] [expr {$level + $liY}]]
    }
    return $shapes
}

# groups as {net level first last}
proc acorn::wire::groups {geometry levels} {
    set result {}
    set current -1
    foreach column [dict get $geometry columns] level $levels {
        set group [dict get $column group]
        if {$group != $current} {
            lappend result [list [dict get $column net] $level [dict get $column x] [dict get $column x]]
            set current $group
        } else {
            lset result end 3 [dict get $column x]
        }
    }
    return $result
}

# rail stubs
proc acorn::wire::rail_stubs {geometry} {
    set height [acorn::rules::iu [acorn::rules::height]]
    set shapes {}
    foreach contact [dict get $geometry contacts] {
        set node [dict get $contact node]
        set x [dict get $contact x]
        if {$node eq "VGND"} {
            lappend shapes [li_bar $node $x 0 [dict get $contact top]]
        } elseif {$node eq "VPWR"} {
            lappend shapes [li_bar $node $x [dict get $contact bottom] $height]
        }
    }
    return $shapes
}

# one segment for each net and band
proc acorn::wire::segments {geometry levels pinNets} {
    set segments {}
    foreach row {n p} {
        set nodes [dict create]
        foreach contact [dict get $geometry contacts] {
            if {[dict get $contact row] ne $row} continue
            set node [dict get $contact node]
            if {$node in {VGND VPWR}} continue
            dict lappend nodes $node $contact
        }
        dict for {node list} $nodes {
            set exits {}
            if {$node eq "Zb"} {
                set exits [list feed]
            } elseif {$node in $pinNets} {
                set exits [list pin]
            } elseif {[llength $list] < 2} {
                continue
            }
            set terminals {}
            foreach contact $list {
                lappend terminals [list contact [dict get $contact x] [dict get $contact bottom] [dict get $contact top]]
            }
            lappend segments [dict create band $row net $node terminals $terminals exits $exits]
        }
    }
    set gates [dict create]
    foreach group [groups $geometry $levels] {
        lassign $group net level first
        dict lappend gates $net [list gate $first $level]
    }
    dict for {net terminals} $gates {
        if {$net eq "Zb"} {
            set exits [list feed]
        } else {
            set exits [list pin]
        }
        lappend segments [dict create band g net $net terminals $terminals exits $exits]
    }
    return $segments
}

proc acorn::wire::segment_shapes {segment track pinX feedX} {
    set y [track_y $track]
    set net [dict get $segment net]
    set halfMcon [expr {[R mcon_size] / 2}]
    set halfLi [expr {[R pc_size] / 2 + [R li_over_cut]}]
    set shapes {}
    set xs {}
    foreach terminal [dict get $segment terminals] {
        set x [lindex $terminal 1]
        lappend xs $x
        lappend shapes {*}[mcon_at $net $x $y]
        if {[lindex $terminal 0] eq "contact"} {
            lassign $terminal kind x bottom top
            lappend shapes [li_bar $net $x [expr {min($bottom, $y - $halfMcon)}] [expr {max($top, $y + $halfMcon)}]]
        } else {
            set level [lindex $terminal 2]
            lappend shapes [li_bar $net $x [expr {min($level - $halfLi, $y - $halfMcon)}] \
                                [expr {max($level + $halfLi, $y + $halfMcon)}]]
        }
    }
    foreach exit [dict get $segment exits] {
        if {$exit eq "pin"} {
            lappend xs $pinX
            lappend shapes {*}[via1_at $net $pinX $y]
        } else {
            lappend xs $feedX
            lappend shapes {*}[mcon_at $net $feedX $y]
        }
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set half [expr {[R m1_width] / 2}]
    lappend shapes [list met1 $net $low [expr {$y - $half}] $high [expr {$y + $half}]]

    # a pad that ends closer to the next than the met1 spacing is stretched
    # to meet it, to leave no notch
    set others [lsearch -all -inline -not -index 0 $shapes met1]
    set pads [lsort -integer -index 2 [lsearch -all -inline -index 0 $shapes met1]]
    set kept {}
    foreach pad $pads {
        set index 0
        foreach earlier $kept {
            set gap [expr {[lindex $pad 2] - [lindex $earlier 4]}]
            if {$gap > 0 && $gap < [R m1_space]} {
                lset kept $index 4 [lindex $pad 2]
            }
            incr index
        }
        lappend kept $pad
    }
    concat $others $kept
}

proc acorn::wire::band_tracks {band} {
    switch -- $band {
        n {return [acorn::rules::get tracks_n]}
        p {return [lreverse [acorn::rules::get tracks_p]]}
        g {return [acorn::rules::get tracks_gate]}
    }
}

# met2 tracks for a pin, cheapest first: the wire each band's segment
# would add to reach the pin
proc acorn::wire::pin_candidates {segments net width} {
    set spans {}
    foreach segment $segments {
        if {[dict get $segment net] ne $net} continue
        set xs [lmap terminal [dict get $segment terminals] {lindex $terminal 1}]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set pitch [R m2_pitch]
    set offset [R m2_offset]
    set candidates {}
    for {set x $offset} {$x <= $width - $offset} {incr x $pitch} {
        set cost 0
        foreach span $spans {
            lassign $span low high
            incr cost [expr {max(0, $low - $x) + max(0, $x - $high)}]
        }
        lappend candidates [list $cost $x]
    }
    lmap item [lsort -integer -index 0 $candidates] {lindex $item 1}
}

# Route a cell: gate contact levels alternate along each chain; every segment
# takes a track of its band, every pin a met2 track, depth first.
proc acorn::wire::route {geometry pinNets} {
    variable route_limit
    init_space
    set levelsAt [lmap value [acorn::rules::get pc_levels] {acorn::rules::iu $value}]
    set chainCount [expr {[lindex [dict get $geometry columns] end] eq "" ? 0 :
                          [dict get [lindex [dict get $geometry columns] end] chain] + 1}]
    for {set flips 0} {$flips < (1 << $chainCount)} {incr flips} {
        set levels {}
        foreach column [dict get $geometry columns] {
            set flip [expr {($flips >> [dict get $column chain]) & 1}]
            lappend levels [lindex $levelsAt [expr {[dict get $column parity] ^ $flip}]]
        }
        set placed [add_shapes {} [fixed $geometry $levels]]
        set segments [Ordered [segments $geometry $levels $pinNets]]
        set state [dict create tries 0 result {} busy {}]
        Assign $geometry $segments 0 $placed {} {} state
        if {[dict get $state result] ne ""} {
            lassign [dict get $state result] added tracks pins
            return [dict create levels $levels shapes $added tracks $tracks pins $pins]
        }
    }
    return {}
}

proc acorn::wire::Ordered {segments} {
    set keyed {}
    foreach segment $segments {
        set net [dict get $segment net]
        set band [dict get $segment band]
        if {$band eq "g"} {
            set rank 3
        } elseif {$net eq "Zb"} {
            set rank 0
        } elseif {$net eq "Z"} {
            set rank 1
        } else {
            set rank 2
        }
        set xs [lmap terminal [dict get $segment terminals] {lindex $terminal 1}]
        lappend keyed [list $rank [tcl::mathfunc::min {*}$xs] $segment]
    }
    lmap item [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] {lindex $item 2}
}

proc acorn::wire::Assign {geometry segments index placed tracks pins stateVar {added {}}} {
    variable route_limit
    variable pin_choices
    upvar 1 $stateVar state
    if {[dict get $state result] ne "" || [dict get $state tries] >= $route_limit} {
        return
    }
    set width [dict get $geometry width]
    set feedX [dict get $geometry feed]
    if {$index == [llength $segments]} {
        dict set state result [list $added $tracks $pins]
        return
    }
    set segment [lindex $segments $index]
    set net [dict get $segment net]
    set band [dict get $segment band]

    # Zb feed-through
    set feedOther {}
    if {$net eq "Zb" && $band eq "p" && [dict exists $tracks Zb,n]} {
        set feedOther [track_y [dict get $tracks Zb,n]]
    } elseif {$net eq "Zb" && $band eq "n" && [dict exists $tracks Zb,p]} {
        set feedOther [track_y [dict get $tracks Zb,p]]
    }

    if {"pin" in [dict get $segment exits]} {
        if {[dict exists $pins $net]} {
            set pinChoices [list [dict get $pins $net]]
        } else {
            set taken [dict values $pins]
            set pinChoices {}
            foreach x [pin_candidates $segments $net $width] {
                if {$x ni $taken} {lappend pinChoices $x}
                if {[llength $pinChoices] == $pin_choices} break
            }
        }
    } else {
        set pinChoices [list {}]
    }

    set xs [lmap terminal [dict get $segment terminals] {lindex $terminal 1}]
    if {"feed" in [dict get $segment exits]} {
        lappend xs $feedX
    }
    set reach [expr {[R via1_size] / 2 + [R via1_m1_long]}]
    set gap [R m1_space]
    foreach track [band_tracks $band] {
        set taken {}
        if {[dict exists $state busy $track]} {
            set taken [dict get $state busy $track]
        }
        foreach pinX $pinChoices {
            set low [tcl::mathfunc::min {*}$xs {*}$pinX]
            set high [tcl::mathfunc::max {*}$xs {*}$pinX]
            set free 1
            foreach interval $taken {
                lassign $interval otherLow otherHigh otherNet
                if {$otherNet ne $net && $low - $reach < $otherHigh + $reach + $gap && $otherLow - $reach < $high + $reach + $gap} {
                    set free 0
                    break
                }
            }
            if {!$free} continue
            dict incr state tries
            if {[dict get $state tries] > $route_limit} return
            set shapes [segment_shapes $segment $track $pinX $feedX]
            if {$feedOther ne ""} {
                set y [track_y $track]
                set halfCut [expr {[R mcon_size] / 2}]
                lappend shapes [li_bar Zb $feedX [expr {min($y, $feedOther) - $halfCut}] \
                                    [expr {max($y, $feedOther) + $halfCut}]]
            }
            if {![fits $shapes $placed $width]} continue
            set nextPins $pins
            if {$pinX ne ""} {dict set nextPins $net $pinX}
            set saved [dict get $state busy]
            set busy $saved
            dict lappend busy $track [list $low $high $net]
            dict set state busy $busy
            Assign $geometry $segments [expr {$index + 1}] [add_shapes $placed $shapes] \
                [dict replace $tracks $net,$band $track] $nextPins state [list {*}$added {*}$shapes]
            if {[dict get $state result] ne ""} return
            dict set state busy $saved
        }
    }
}

proc acorn::wire::magic_type {layer} {
    dict get {li locali met1 metal1 met2 metal2 poly poly mcon mcon via1 via1 pc pc} $layer
}

# wires first, then contacts, so a later wire never paints over a cut
proc acorn::wire::draw {shapes} {
    foreach pass {{poly li met1 met2} {pc mcon via1}} {
        foreach shape $shapes {
            lassign $shape layer net x1 y1 x2 y2
            if {$layer ni $pass} continue
            box values $x1 $y1 $x2 $y2
            paint [magic_type $layer]
        }
    }
}

# poly across the channel
proc acorn::wire::poly_columns {geometry levels} {
    set shapes {}
    set nBottom [R nrow_bottom]
    set pTop [R prow_top]
    set halfGate [expr {[R gate_length] / 2}]
    set overlap [expr {[R poly_ext] / 2}]
    foreach column [dict get $geometry columns] {
        set x [dict get $column x]
        set low [expr {$nBottom + [dict get $column wn] + $overlap}]
        set high [expr {$pTop - [dict get $column wp] - $overlap}]
        lappend shapes [list poly [dict get $column net] [expr {$x - $halfGate}] $low [expr {$x + $halfGate}] $high]
    }
    lappend shapes {*}[gate_contacts $geometry $levels]
    return $shapes
}

# met2 pins
proc acorn::wire::pin_shapes {routing} {
    set half [expr {[R pin_width] / 2}]
    set viaHalf [expr {[R via1_size] / 2 + [R via1_m1_long]}]
    set reach [R pin_met3_reach]
    set crossing [lmap index [acorn::rules::get pin_met3] {
        set y [acorn::rules::iu [acorn::rules::m3_track $index]]
        list [expr {$y - $reach}] [expr {$y + $reach}]
    }]
    set low [lindex $crossing 0 0]
    set high [lindex $crossing 1 1]
    set result {}
    dict for {net x} [dict get $routing pins] {
        set pinLow $low
        set pinHigh $high
        dict for {key track} [dict get $routing tracks] {
            lassign [split $key ,] trackNet band
            if {$trackNet ne $net} continue
            set y [track_y $track]
            set pinLow [expr {min($pinLow, $y - $viaHalf)}]
            set pinHigh [expr {max($pinHigh, $y + $viaHalf)}]
        }
        edge_clear $net $pinLow $pinHigh
        lappend result [list met2 $net [expr {$x - $half}] $pinLow [expr {$x + $half}] $pinHigh]
    }
    return $result
}

# a stacked neighbour's same pin lies on the same track across the edge
proc acorn::wire::edge_clear {net low high} {
    set edge [R pin_edge]
    set height [acorn::rules::iu [acorn::rules::height]]
    if {$low < $edge} {
        error "acorn: pin $net comes closer than [acorn::rules::get pin_edge] um to the bottom edge"
    }
    if {$high > $height - $edge} {
        error "acorn: pin $net comes closer than [acorn::rules::get pin_edge] um to the top edge"
    }
}

proc acorn::wire::label_port {text layer x1 y1 x2 y2 index class use} {
    box values $x1 $y1 $x2 $y2
    label $text c $layer
    select clear
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}
