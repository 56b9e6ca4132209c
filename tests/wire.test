source [file join [file dirname [file normalize [info script]]] helpers.tcl]
acorn::wire::init_space

# shapes are {layer net x1 y1 x2 y2} in 0.005 um units
test clash-1 {li 0.17 um apart is clear} {
    acorn::wire::clash {li a 0 0 34 100} {li b 68 0 102 100}
} 0

test clash-2 {li 0.165 um apart clashes} {
    acorn::wire::clash {li a 0 0 34 100} {li b 67 0 101 100}
} 1

test clash-3 {met1 corners 0.10 by 0.11 um apart are clear, measured corner to corner} {
    acorn::wire::clash {met1 a 0 0 60 46} {met1 b 80 68 140 114}
} 0

test clash-4 {met1 corners 0.05 by 0.11 um apart clash} {
    acorn::wire::clash {met1 a 0 0 60 46} {met1 b 70 68 130 114}
} 1

test clash-5 {the same pair in the other order gives the same answer} {
    list [acorn::wire::clash {met1 b 70 68 130 114} {met1 a 0 0 60 46}] \
        [acorn::wire::clash {met1 b 80 68 140 114} {met1 a 0 0 60 46}]
} {1 0}

test clash-6 {overlap is a short between nets and a join within one} {
    list [acorn::wire::clash {met1 a 0 0 60 46} {met1 b 50 0 100 46}] \
        [acorn::wire::clash {met1 a 0 0 60 46} {met1 a 50 0 100 46}]
} {1 0}

test clash-7 {one net's shapes 0.10 um apart leave a notch} {
    acorn::wire::clash {met1 a 0 0 60 46} {met1 a 80 0 140 46}
} 1

test clash-8 {layers do not interact} {
    acorn::wire::clash {met1 a 0 0 60 46} {li b 0 0 60 46}
} 0

test clash-9 {a shape on an unknown layer stops the check} -body {
    acorn::wire::clash {metal9 a 0 0 60 46} {metal9 b 80 0 140 46}
} -returnCodes error -match glob -result {*metal9*}

test fits-1 {a shape closer to the slice edge than half its spacing does not fit} {
    list [acorn::wire::fits {{met1 a 13 0 60 46}} {} 1000] [acorn::wire::fits {{met1 a 14 0 60 46}} {} 1000] \
        [acorn::wire::fits {{met1 a 900 0 987 46}} {} 1000] [acorn::wire::fits {{met1 a 900 0 986 46}} {} 1000]
} {0 1 0 1}

test fits-2 {placed shapes are found in their buckets, far and near} {
    set placed [acorn::wire::add_shapes {} {{met1 a 0 100 2000 128}}]
    list [acorn::wire::fits {{met1 b 1500 142 1560 188}} $placed 4000] \
        [acorn::wire::fits {{met1 b 1500 156 1560 202}} $placed 4000]
} {0 1}

test pads-1 {pads of one track closer than the met1 spacing are joined} {
    set segment {band g net A terminals {{gate 100 306}} exits pin}
    set shapes [acorn::wire::segment_shapes $segment 6 180 0]
    list [lsearch -inline -index 0 [lsearch -all -inline -index 2 $shapes 71] met1] \
        [acorn::wire::fits $shapes {} 4000]
} {{met1 A 71 419 148 465} 1}

test pins-1 {the cheapest met2 track is chosen, whichever side the wire lies} {
    set left {{band g net A terminals {{gate 100 306} {gate 188 442}} exits pin}}
    set right {{band g net A terminals {{gate 900 306} {gate 988 442}} exits pin}}
    list [lindex [acorn::wire::pin_candidates $left A 1200] 0] [lindex [acorn::wire::pin_candidates $right A 1200] 0]
} {138 966}

test pins-2 {a pin whose via on track 0 reaches within 0.01 um of the bottom edge stops with one line} -body {
    acorn::wire::pin_shapes {pins {A 46} tracks {A,n 0}}
} -returnCodes error -result {acorn: pin A comes closer than 0.07 um to the bottom edge}

# the slice is 816 units tall; 13 units are 0.065 um and 14 are 0.070 um
foreach {name low high result} {
    bottom-past 13 500 {acorn: pin A comes closer than 0.07 um to the bottom edge}
    bottom-at 14 500 {}
    top-past 300 803 {acorn: pin A comes closer than 0.07 um to the top edge}
    top-at 300 802 {}
} {
    test pins-edge-$name "a pin [expr {[string match *past $name] ? {0.065} : {0.070}}] um from the [lindex [split $name -] 0] edge" -body {
        acorn::wire::edge_clear A $low $high
    } -returnCodes [expr {$result eq "" ? "ok" : "error"}] -result $result
}

test span-1 {a network contact keeps below the channel, an inverter contact takes the diffusion} {
    list [acorn::place::ContactSpan n 84 171] [acorn::place::ContactSpan n 130 {}] [acorn::place::ContactSpan p 168 577]
} {{102 162 100.000000} {102 208 100.000000} {577 707 90.277778}}

# a 0.84 um pfet is centred at 642 units; a limit of 626 leaves a contact of
# 32 units (0.16 um), one unit less than the 0.17 um cut, and 625 leaves 34
test span-2 {a device with room for a contact one grid step short of the cut is refused} -body {
    acorn::place::ContactSpan p 168 626
} -returnCodes error -result {acorn: a 0.84 um device has no room for a contact below the channel}

test span-3 {a device with room for exactly one contact cut is accepted} {
    lrange [acorn::place::ContactSpan p 168 625] 0 1
} {625 659}

test merge-1 {a shared contact keeps the larger li, in either order} {
    set small {row n x 100 node Zb bottom 86 top 178}
    set large {row n x 100 node Zb bottom 80 top 224}
    list [acorn::place::MergeContacts [list $small $large]] [acorn::place::MergeContacts [list $large $small]]
} {{{row n x 100 node Zb bottom 80 top 224}} {{row n x 100 node Zb bottom 80 top 224}}}

test merge-2 {a contact claimed by two nets stops with one line} -body {
    acorn::place::MergeContacts {{row n x 100 node Zb bottom 86 top 178} {row n x 100 node h1 bottom 86 top 178}}
} -returnCodes error -result {acorn: contact at n,100 joins Zb and h1}

cleanupTests
