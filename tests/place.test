source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc networks_of {gate} {
    set networks [acorn::network::build [gate_definition $gate]]
    list [concat [dict get $networks set] [dict get $networks hold1]] \
        [concat [dict get $networks reset] [dict get $networks hold0]]
}

# every column pairs devices of one gate; neighbours in a chain share a node
proc order_errors {nDevices pDevices order} {
    set errors {}
    set used {}
    foreach chain $order {
        set previous {}
        foreach column $chain {
            lassign $column ni nLeft nRight pi pLeft pRight
            lappend used n$ni p$pi
            if {[dict get [lindex $nDevices $ni] gate] ne [dict get [lindex $pDevices $pi] gate]} {
                lappend errors "column $column pairs two gates"
            }
            if {$previous ne "" && ([lindex $previous 2] ne $nLeft || [lindex $previous 5] ne $pLeft)} {
                lappend errors "column $column does not continue its chain"
            }
            set previous $column
        }
    }
    if {[llength [lsort -unique $used]] != [llength $nDevices] + [llength $pDevices]} {
        lappend errors "not every device is placed once"
    }
    return $errors
}

foreach gate [acorn::gate_names] {
    test orders-$gate "$gate: orders pair every device once in continuous chains" {
        lassign [networks_of $gate] nDevices pDevices
        set orders [acorn::place::orders $nDevices $pDevices]
        set errors {}
        foreach order [lrange $orders 0 49] {
            lappend errors {*}[order_errors $nDevices $pDevices $order]
        }
        list [expr {[llength $orders] > 0}] $errors
    } {1 {}}
}

test orders-single {TH22 and TH23 each fit one chain} {
    lmap gate {th22 th23} {
        lassign [networks_of $gate] nDevices pDevices
        llength [lindex [acorn::place::orders $nDevices $pDevices] 0]
    }
} {1 1}

test orders-mismatch {networks with different gate inputs are refused} -body {
    lassign [networks_of th22] nDevices pDevices
    acorn::place::orders $nDevices [lrange $pDevices 1 end]
} -returnCodes error -result {acorn: the n and p networks have 5 and 4 devices}

test density-1 {the densest point counts nets side by side, in either order of the spans} {
    list [acorn::place::Density {a {0 10} b {5 20} c {12 30}}] \
        [acorn::place::Density {c {12 30} b {5 20} a {0 10}}]
} {{2 43} {2 43}}

test density-2 {spans that only touch count once at the shared point} {
    acorn::place::Density {a {0 10} b {10 20}}
} {2 20}

test ranked-1 {the order with fewer nets past a band's tracks comes first, in either input order} -body {
    lassign [networks_of th23] nDevices pDevices
    set orders [lrange [acorn::place::orders $nDevices $pDevices] 0 39]
    set first [lindex [acorn::place::ranked $orders $nDevices] 0]
    set again [lindex [acorn::place::ranked [lreverse $orders] $nDevices] 0]
    list [acorn::place::demand $first $nDevices] [expr {[acorn::place::demand $first $nDevices] eq [acorn::place::demand $again $nDevices]}]
} -match glob -result {{2 * * *} 1}

test zb-contacts {Zb contacts are counted in both rows, a shared one once} {
    set order {
        {{0 Zb set_n1 0 Zb reset_n1} {1 set_n1 VGND 1 reset_n1 VPWR}}
        {{2 Zb hold1_n 2 VPWR Zb}}
    }
    acorn::place::zb_contacts $order
} 4

test split-reset {a reset node in two diffusions counts once past the first, a Zb or hold node not at all} {
    set split {
        {{0 Zb set_n1 0 Zb reset_n1} {1 set_n1 VGND 1 reset_n1 reset_n2}}
        {{2 Zb hold1_n 2 reset_n2 VPWR} {3 hold1_n Zb 3 VPWR Zb}}
    }
    set whole {
        {{0 Zb set_n1 0 Zb reset_n1} {1 set_n1 VGND 1 reset_n1 reset_n2} {2 VGND hold1_n 2 reset_n2 VPWR}}
    }
    list [acorn::place::split_reset $split] [acorn::place::split_reset $whole]
} {1 0}

# keys compared as lists of integers, the first that differs decides
proc keys_before {a b} {
    foreach x $a y $b {
        if {$x < $y} {return 1}
        if {$x > $y} {return 0}
    }
    return 1
}

test ranked-zb {THand0's orders come by band fit, chains and then Zb contacts, in either input order} -body {
    lassign [networks_of thand0] nDevices pDevices
    set orders [lrange [acorn::place::orders $nDevices $pDevices] 0 199]
    set found {}
    foreach list [list $orders [lreverse $orders]] {
        set previous {}
        set sorted 1
        foreach order [acorn::place::ranked $list $nDevices] {
            set keys [list {*}[lrange [acorn::place::score $order $nDevices] 0 1] \
                [acorn::place::zb_contacts $order]]
            if {$previous ne "" && ![keys_before $previous $keys]} {set sorted 0}
            set previous $keys
        }
        lappend found $sorted [acorn::place::zb_contacts [lindex [acorn::place::ranked $list $nDevices] 0]]
    }
    set zb [lsort -integer -unique [lmap order $orders {acorn::place::zb_contacts $order}]]
    list $found [expr {[llength $zb] > 1}]
} -result {{1 4 1 4} 1}

test ranked-split {THand0's orders with equal fit, chains and Zb contacts come by split reset nodes, in either input order} -body {
    lassign [networks_of thand0] nDevices pDevices
    set orders [lrange [acorn::place::orders $nDevices $pDevices] 0 199]
    set found {}
    foreach list [list $orders [lreverse $orders]] {
        set previous {}
        set sorted 1
        foreach order [acorn::place::ranked $list $nDevices] {
            set keys [lrange [acorn::place::score $order $nDevices] 0 3]
            if {$previous ne "" && ![keys_before $previous $keys]} {set sorted 0}
            set previous $keys
        }
        lappend found $sorted
    }
    set split [lsort -integer -unique [lmap order $orders {acorn::place::split_reset $order}]]
    list $found [expr {[llength $split] > 1}]
} -result {{1 1} 1}

cleanupTests
