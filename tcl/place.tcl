namespace eval acorn::place {
    variable search_limit 400000
    variable keep_orders 400
    variable extra_chains 3
}

# A column is one poly line carrying an nfet below and a pfet above with the
# same gate. A chain is a run of columns whose neighbours share diffusion in
# both rows. Orders are searched depth first, from the fewest chains up,
# trying the gate of the previous column first so that inputs cluster.
proc acorn::place::orders {nDevices pDevices} {
    variable search_limit
    variable keep_orders
    variable extra_chains
    set count [llength $nDevices]
    if {$count != [llength $pDevices]} {
        error "acorn: the n and p networks have [llength $nDevices] and [llength $pDevices] devices"
    }
    set nGates [lsort [lmap device $nDevices {dict get $device gate}]]
    set pGates [lsort [lmap device $pDevices {dict get $device gate}]]
    if {$nGates ne $pGates} {
        error "acorn: the n and p networks have different gate inputs"
    }

    set found {}
    set fewest 0
    for {set chains 1} {$chains <= $count} {incr chains} {
        set state [dict create steps 0 found {} limit $chains]
        Extend $nDevices $pDevices [lsearch -all $nDevices *] [lsearch -all $pDevices *] {} {} {} state
        set more [dict get $state found]
        if {[llength $more] > 0 && $fewest == 0} {
            set fewest $chains
        }
        lappend found {*}$more
        if {$fewest > 0 && $chains >= $fewest + $extra_chains} break
    }
    if {[llength $found] == 0} {
        error "acorn: no device order found within $search_limit steps"
    }
    return $found
}

proc acorn::place::Extend {nDevices pDevices nLeft pLeft chain chains nodes stateVar} {
    variable search_limit
    variable keep_orders
    upvar 1 $stateVar state
    if {[dict get $state steps] >= $search_limit || [llength [dict get $state found]] >= $keep_orders} {
        return
    }
    dict incr state steps
    if {[llength $nLeft] == 0} {
        if {[llength $chains] + 1 == [dict get $state limit]} {
            dict lappend state found [list {*}$chains $chain]
        }
        return
    }

    # continue the chain
    if {[llength $chain] > 0} {
        lassign $nodes nNode pNode
        set previous [dict get [lindex $nDevices [lindex $chain end 0]] gate]
        set moves {}
        foreach ni $nLeft {
            set nDevice [lindex $nDevices $ni]
            set nNext [Other $nDevice $nNode]
            if {$nNext eq ""} continue
            foreach pi $pLeft {
                set pDevice [lindex $pDevices $pi]
                if {[dict get $pDevice gate] ne [dict get $nDevice gate]} continue
                set pNext [Other $pDevice $pNode]
                if {$pNext eq ""} continue
                set rank [expr {[dict get $nDevice gate] eq $previous ? 0 : 1}]
                lappend moves [list $rank $ni $pi $nNext $pNext]
            }
        }
        foreach move [lsort -integer -index 0 $moves] {
            lassign $move rank ni pi nNext pNext
            set column [list $ni $nNode $nNext $pi $pNode $pNext]
            Extend $nDevices $pDevices [Remove $nLeft $ni] [Remove $pLeft $pi] \
                [list {*}$chain $column] $chains [list $nNext $pNext] state
        }
    }

    # start a new chain
    set used [expr {[llength $chains] + ([llength $chain] > 0)}]
    if {$used >= [dict get $state limit]} {
        return
    }
    set closed $chains
    if {[llength $chain] > 0} {
        lappend closed $chain
    }
    foreach ni $nLeft {
        set nDevice [lindex $nDevices $ni]
        foreach pi $pLeft {
            set pDevice [lindex $pDevices $pi]
            if {[dict get $pDevice gate] ne [dict get $nDevice gate]} continue
            foreach nFlip {0 1} {
                foreach pFlip {0 1} {
                    set nEnds [Ends $nDevice $nFlip]
                    set pEnds [Ends $pDevice $pFlip]
                    set column [list $ni {*}$nEnds $pi {*}$pEnds]
                    Extend $nDevices $pDevices [Remove $nLeft $ni] [Remove $pLeft $pi] \
                        [list $column] $closed [list [lindex $nEnds 1] [lindex $pEnds 1]] state
                }
            }
        }
    }
}

proc acorn::place::Other {device node} {
    if {[dict get $device upper] eq $node} {
        return [dict get $device lower]
    }
    if {[dict get $device lower] eq $node} {
        return [dict get $device upper]
    }
    return ""
}

proc acorn::place::Ends {device flip} {
    if {$flip} {
        return [list [dict get $device lower] [dict get $device upper]]
    }
    return [list [dict get $device upper] [dict get $device lower]]
}

proc acorn::place::Remove {items item} {
    set index [lsearch -exact $items $item]
    lreplace $items $index $index
}

# contact nodes of one row
proc acorn::place::row_contacts {order row} {
    set offset [expr {$row eq "n" ? 1 : 4}]
    set result {}
    foreach chain $order {
        set nodes [list [lindex $chain 0 $offset]]
        foreach column $chain {
            lappend nodes [lindex $column [expr {$offset + 1}]]
        }
        lappend result $nodes
    }
    return $result
}

# Wiring an order needs: the most nets side by side in the n row, the p row
# and the channel, and the wire length in contact steps. Zb leaves both rows
# at the right end; consecutive columns of one gate share a contact.
proc acorn::place::demand {order gates} {
    set densities {}
    set total 0
    foreach row {n p} {
        set spans [dict create]
        set position 0
        foreach nodes [row_contacts $order $row] {
            foreach node $nodes {
                if {$node ni {VGND VPWR}} {
                    Stretch spans $node $position
                }
                incr position 2
            }
            incr position 2
        }
        if {[dict exists $spans Zb]} {
            Stretch spans Zb $position
        }
        lassign [Density $spans] peak length
        lappend densities $peak
        incr total $length
    }
    set spans [dict create]
    set position 1
    foreach chain $order {
        foreach column $chain {
            Stretch spans [dict get [lindex $gates [lindex $column 0]] gate] $position
            incr position 2
        }
        incr position 2
    }
    # Z reaches the inverter
    Stretch spans Z $position
    lassign [Density $spans] peak length
    lappend densities $peak
    incr total $length
    list {*}$densities $total
}

proc acorn::place::Stretch {spansVar node position} {
    upvar 1 $spansVar spans
    if {[dict exists $spans $node]} {
        dict set spans $node [list [lindex [dict get $spans $node] 0] $position]
    } else {
        dict set spans $node [list $position $position]
    }
}

proc acorn::place::Density {spans} {
    set events {}
    set length 0
    dict for {node span} $spans {
        lassign $span first last
        if {$first == $last} continue
        incr length [expr {$last - $first}]
        lappend events [list $first 1] [list [expr {$last + 1}] -1]
    }
    set depth 0
    set peak 0
    foreach event [lsort -integer -index 0 [lsort -integer -index 1 $events]] {
        incr depth [lindex $event 1]
        if {$depth > $peak} {set peak $depth}
    }
    list $peak $length
}

proc acorn::place::R {key} {
    acorn::rules::iu [acorn::rules::get $key]
}

# Orders by what they ask of the template: nets that fill or pass the tracks
# of each band first, then chains, then Zb contacts (each is a diffusion on
# the state node), then reset nodes split over two diffusions, then the
# densest band, then wire length.
# A band that is exactly full counts as one over. The gate band shares
# tracks 3 and 7 with the device rows, so a full band seldom routes, and with
# full bands ranked as fitting, make cells chose the same five layouts but
# took 16 minutes where make lib takes 26 s, the router spending its bound on
# each full order before it reached one that routes.
proc acorn::place::ranked {order_list gates} {
    set scored {}
    set index 0
    foreach order $order_list {
        lappend scored [list {*}[score $order $gates] $index $order]
        incr index
    }
    set sorted $scored
    foreach key {6 5 4 3 2 1 0} {
        set sorted [lsort -integer -index $key $sorted]
    }
    lmap item $sorted {lindex $item 7}
}

# the ranking keys of one order: over, chains, Zb contacts, split reset
# nodes, peak, length
proc acorn::place::score {order gates} {
    set capacity [list [llength [acorn::rules::get tracks_n]] \
                      [llength [acorn::rules::get tracks_p]] \
                      [llength [acorn::rules::get tracks_gate]]]
    lassign [demand $order $gates] nPeak pPeak gPeak total
    set over 0
    foreach peak [list $nPeak $pPeak $gPeak] limit $capacity {
        incr over [expr {max(0, $peak - $limit + 1)}]
    }
    list $over [llength $order] [zb_contacts $order] [split_reset $order] \
        [expr {max($nPeak, $pPeak, $gPeak)}] $total
}

# Diffusions past the first of each inner node of the reset chain. A split
# node carries a second junction and the wire between them, and when the
# last input to fall lies beyond it on the chain the node hangs on a low Zb
# through the NULL inputs' pfets and leaks toward it while the gate waits,
# so its charge slows the NULL edge by an amount that grows with the wait.
proc acorn::place::split_reset {order} {
    set nodes [join [row_contacts $order p]]
    set count 0
    foreach node [lsort -unique $nodes] {
        if {[string match reset_n* $node]} {
            incr count [expr {[llength [lsearch -all -exact $nodes $node]] - 1}]
        }
    }
    return $count
}

proc acorn::place::zb_contacts {order} {
    set count 0
    foreach row {n p} {
        foreach nodes [row_contacts $order $row] {
            incr count [llength [lsearch -all -exact $nodes Zb]]
        }
    }
    return $count
}

# Geometry of one gate cell in internal units. Network devices come in
# columns from the chosen order, then the output inverter with Zb fed
# through the gap in front of it.
proc acorn::place::geometry {definition order} {
    set step [R contact_step]
    set pitch [expr {2 * $step}]
    set diffEnd [R diff_end]
    set edge [R edge_diff]
    set wn [acorn::rules::iu [dict get $definition wn]]
    set wp [acorn::rules::iu [dict get $definition wp]]
    set drive [dict get $definition drive]
    set wnInv [acorn::rules::iu [dict get $definition wn_inv]]
    set wpInv [acorn::rules::iu [dict get $definition wp_inv]]
    set nDevices [dict get $definition n_devices]
    set pDevices [dict get $definition p_devices]

    # contact spans
    set nSpan [ContactSpan n $wn [R ncontact_top]]
    set pSpan [ContactSpan p $wp [R pcontact_bottom]]
    set nInvSpan [ContactSpan n $wnInv {}]
    set pInvSpan [ContactSpan p $wpInv {}]

    set x [expr {$edge + $diffEnd}]
    set columns {}
    set contacts {}
    set devices {}
    set chainIndex 0
    foreach chain $order {
        if {$chainIndex > 0} {
            incr x [R break_plain]
        }
        set first 1
        foreach column $chain {
            lassign $column ni nLeft nRight pi pLeft pRight
            set nDevice [lindex $nDevices $ni]
            set pDevice [lindex $pDevices $pi]
            if {$first} {
                lappend contacts [list n $x $nLeft $nSpan] [list p $x $pLeft $pSpan]
                set first 0
            }
            set gateX [expr {$x + $step}]
            lappend columns [dict create x $gateX net [dict get $nDevice gate] \
                                 chain $chainIndex wn $wn wp $wp]
            lappend devices [dict create type n name [dict get $nDevice name] x $gateX w $wn nf 1 \
                                 left $nLeft right $nRight gate [dict get $nDevice gate] \
                                 diffcov [lindex $nSpan 2]]
            lappend devices [dict create type p name [dict get $pDevice name] x $gateX w $wp nf 1 \
                                 left $pLeft right $pRight gate [dict get $pDevice gate] \
                                 diffcov [lindex $pSpan 2]]
            incr x $pitch
            lappend contacts [list n $x $nRight $nSpan] [list p $x $pRight $pSpan]
        }
        incr chainIndex
    }

    # output inverter and Zb feed-through
    set feedX [expr {$x + $pitch}]
    incr x [R break_feed]
    set inverterLeft $x
    for {set finger 0} {$finger < $drive} {incr finger} {
        set nLeft [expr {$finger % 2 ? "Z" : "VGND"}]
        set pLeft [expr {$finger % 2 ? "Z" : "VPWR"}]
        if {$finger == 0} {
            lappend contacts [list n $x $nLeft $nInvSpan] [list p $x $pLeft $pInvSpan]
        }
        lappend columns [dict create x [expr {$x + $step}] net Zb \
                             chain $chainIndex wn $wnInv wp $wpInv]
        incr x $pitch
        set nRight [expr {$finger % 2 ? "VGND" : "Z"}]
        set pRight [expr {$finger % 2 ? "VPWR" : "Z"}]
        lappend contacts [list n $x $nRight $nInvSpan] [list p $x $pRight $pInvSpan]
    }
    set inverterCentre [expr {($inverterLeft + $x) / 2}]
    lappend devices [dict create type n name inv_n x $inverterCentre w $wnInv nf $drive \
                         left VGND right Z gate Zb diffcov [lindex $nInvSpan 2]]
    lappend devices [dict create type p name inv_p x $inverterCentre w $wpInv nf $drive \
                         left VPWR right Z gate Zb diffcov [lindex $pInvSpan 2]]

    set m2 [R m2_pitch]
    set needed [expr {$x + $diffEnd + $edge}]
    set width [expr {(($needed + $m2 - 1) / $m2) * $m2}]

    # contacts
    set overCut [R li_over_cut]
    set contactList {}
    foreach contact $contacts {
        lassign $contact row cx node span
        lassign $span low high
        lappend contactList [dict create row $row x $cx node $node \
                                 bottom [expr {$low - $overCut}] top [expr {$high + $overCut}]]
    }
    dict create width $width columns [Groups $columns] contacts [MergeContacts $contactList] \
        devices $devices feed $feedX
}

# The diffusion contact of a device: gencell centres it on the device, inset
# by the diffusion's enclosure, and shrinks it by diffcov. A limit keeps the
# contact's li out of the channel. Returns {low high diffcov}.
proc acorn::place::ContactSpan {row w limit} {
    set nBottom [R nrow_bottom]
    set pTop [R prow_top]
    set inset [R diff_over_contact]
    if {$row eq "n"} {
        set centre [expr {$nBottom + $w / 2}]
    } else {
        set centre [expr {$pTop - $w / 2}]
    }
    set full [expr {$w / 2 - $inset}]
    set half $full
    if {$limit ne ""} {
        set room [expr {$row eq "n" ? $limit - $centre : $centre - $limit}]
        set half [expr {min($full, $room)}]
    }
    if {2 * $half < [R licon_size]} {
        error "acorn: a [acorn::rules::um $w] um device has no room for a contact below the channel"
    }
    set diffcov [format %.6f [expr {100.0 * $half / $full}]]
    list [expr {$centre - $half}] [expr {$centre + $half}] $diffcov
}

# gate contact groups
proc acorn::place::Groups {columns} {
    set result {}
    set group -1
    set previous {}
    foreach column $columns {
        set key [list [dict get $column chain] [dict get $column net]]
        if {$key ne $previous} {
            incr group
            if {[lindex $key 0] ne [lindex $previous 0]} {
                set parity 0
            } else {
                set parity [expr {1 - $parity}]
            }
            set previous $key
        }
        dict set column group $group
        dict set column parity $parity
        lappend result $column
    }
    return $result
}

# a contact shared by two devices of different widths keeps the larger li
proc acorn::place::MergeContacts {contactList} {
    set merged [dict create]
    foreach contact $contactList {
        set key [dict get $contact row],[dict get $contact x]
        if {[dict exists $merged $key]} {
            set old [dict get $merged $key]
            if {[dict get $old node] ne [dict get $contact node]} {
                error "acorn: contact at $key joins [dict get $old node] and [dict get $contact node]"
            }
            dict set old bottom [expr {min([dict get $old bottom], [dict get $contact bottom])}]
            dict set old top [expr {max([dict get $old top], [dict get $contact top])}]
            dict set merged $key $old
        } else {
            dict set merged $key $contact
        }
    }
    dict values $merged
}

proc acorn::place::paint_box {type x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $type
}

# rails, taps and well
proc acorn::place::draw_frame {width} {
    set height [acorn::rules::iu [acorn::rules::height]]
    set rail [expr {[R rail_width] / 2}]
    set tap [expr {[R tap_height] / 2}]
    set cut [expr {[acorn::rules::iu [acorn::rules::get mcon_size]] / 2}]
    set nwellTop [expr {$height + $tap + [R nwell_over_tap]}]

    set wellOver [R nwell_over_tap]
    paint_box nwell [expr {-$wellOver}] [R nwell_bottom] [expr {$width + $wellOver}] $nwellTop
    paint_box psubdiff 0 [expr {-$tap}] $width $tap
    paint_box nsubdiff 0 [expr {$height - $tap}] $width [expr {$height + $tap}]
    foreach y [list 0 $height] {
        paint_box locali 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        paint_box metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
    }
    for {set x [R tap_cut_offset]} {$x < $width} {incr x [R tap_cut_pitch]} {
        foreach {y contact} [list 0 psubdiffcont $height nsubdiffcont] {
            paint_box $contact [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
            paint_box mcon [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }
}

# one gencell for each device
proc acorn::place::draw_devices {geometry} {
    set nBottom [R nrow_bottom]
    set pTop [R prow_top]
    set top [cellname list self]
    foreach device [dict get $geometry devices] {
        set w [dict get $device w]
        set type [dict get $device type]
        set generator sky130::sky130_fd_pr__${type}fet_01v8
        set parameters [list w [format %.3f [acorn::rules::um $w]] l [acorn::rules::get gate_length] \
                            nf [dict get $device nf] m 1 diffcov [dict get $device diffcov] \
                            {*}[acorn::rules::get gencell_opts]]
        set cell [magic::gencell_makecell $generator {*}$parameters]
        load $top
        if {$type eq "n"} {
            set y [expr {$nBottom + $w / 2}]
        } else {
            set y [expr {$pTop - $w / 2}]
        }
        set x [dict get $device x]
        box values $x $y $x $y
        getcell $cell child 0 0 parent $x $y
        identify [dict get $device name]
        select clear
    }
}
