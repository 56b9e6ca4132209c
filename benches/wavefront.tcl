#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
foreach part {tcl/rules.tcl tcl/network.tcl char/spice.tcl char/char.tcl} {
    source [file join $root $part]
}

namespace eval wavefront {
    # a step that changes Z, in ns
    variable switch_step 4.0
    variable edge 0.05
    variable load 5f
    variable current 2e-6
    # the disturbance starts after the input edge and stops before the next
    variable current_delay 0.3
    variable current_ramp 0.05
    variable rail_margin 0.10
    # a sample is taken this long before the next edge
    variable sample_lead 0.1
}

proc wavefront::fail {message} {
    return -code error "wavefront: $message"
}

proc wavefront::subsets {pins} {
    set result {}
    foreach values [acorn::network::vectors $pins] {
        lappend result [lmap pin $pins {expr {[dict get $values $pin] ? $pin : [continue]}}]
    }
    return $result
}

proc wavefront::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
}

proc wavefront::key {pins high} {
    join [lmap pin $pins {expr {$pin in $high ? 1 : 0}}] ""
}

# The one-input steps of monotonic wavefronts: in a DATA wavefront inputs
# only rise and Z is the set function; in a NULL wavefront inputs only fall
# and Z holds what the DATA wavefront left until every input is NULL.
proc wavefront::edges {definition} {
    set pins [dict get $definition pins]
    set edges {}
    foreach high [subsets $pins] {
        set z [acorn::char::sets $definition $high]
        foreach pin $pins {
            if {$pin in $high} continue
            lappend edges "D [key $pins $high] $pin"
        }
        if {[llength $high] == 0} continue
        foreach held [expr {$z ? {1} : {0 1}}] {
            foreach pin $high {
                lappend edges "N [key $pins $high] $held $pin"
            }
        }
    }
    return $edges
}

proc wavefront::cycle_edges {definition rise fall} {
    set pins [dict get $definition pins]
    set covered {}
    set high {}
    foreach pin $rise {
        lappend covered "D [key $pins $high] $pin"
        lappend high $pin
    }
    set held [acorn::char::sets $definition $high]
    foreach pin $fall {
        lappend covered "N [key $pins $high] $held $pin"
        set high [lsearch -all -inline -not -exact $high $pin]
    }
    return $covered
}

# Wavefront cycles that take every step at least once, chosen greedily:
# each adds the most steps not yet taken, the first of equals kept.
proc wavefront::cycles {definition} {
    set pins [dict get $definition pins]
    set candidates {}
    foreach high [subsets $pins] {
        if {[llength $high] == 0} continue
        foreach rise [permutations $high] {
            foreach fall [permutations $high] {
                lappend candidates [list $rise $fall [cycle_edges $definition $rise $fall]]
            }
        }
    }
    set open [dict create]
    foreach edge [edges $definition] {
        dict set open $edge 1
    }
    set chosen {}
    while {[dict size $open] > 0} {
        set best {}
        set most 0
        foreach candidate $candidates {
            set count 0
            foreach edge [lindex $candidate 2] {
                if {[dict exists $open $edge]} {incr count}
            }
            if {$count > $most} {
                set most $count
                set best $candidate
            }
        }
        if {$most == 0} {
            fail "[dict get $definition name] has steps that no wavefront takes: [join [dict keys $open] {, }]"
        }
        lappend chosen [lrange $best 0 1]
        foreach edge [lindex $best 2] {
            dict unset open $edge
        }
    }
    return $chosen
}

# Steps of a gate, each {pin level z hold}: z is the gate's own rule after
# the step, and a hold step ends with some input asserted and the set
# function false, so the hold network keeps Z.
proc wavefront::steps {definition} {
    set steps {}
    foreach cycle [cycles $definition] {
        lassign $cycle rise fall
        set high {}
        foreach pin $rise {
            lappend high $pin
            set z [acorn::char::sets $definition $high]
            lappend steps [list $pin 1 $z [expr {!$z}]]
        }
        foreach pin $fall {
            set high [lsearch -all -inline -not -exact $high $pin]
            if {[llength $high] == 0} {
                set z 0
            }
            lappend steps [list $pin 0 $z [expr {[llength $high] > 0 && ![acorn::char::sets $definition $high]}]]
        }
    }
    return $steps
}

proc wavefront::ns {value} {
    format %.6gn $value
}

# Deck for the named cells. The step table is written as comment lines,
# which the check reads back.
proc wavefront::deck {title cells holdLength} {
    variable switch_step
    variable edge
    variable load
    variable current
    variable current_delay
    variable current_ramp
    set lines [list "* $title" \
        "* written by benches/wavefront.tcl from the gate table; do not edit" \
        "*@ hold $holdLength" "*@ switch $switch_step" \
        "vpwr vpwr 0 \{vdd\}" "vgnd vgnd 0 0"]
    set probes {}
    set stop 0.0
    foreach cell $cells {
        if {![regexp {^([a-z0-9]+)_(\d+)$} $cell -> gate drive]} {
            fail "'$cell' is not a cell name"
        }
        set definition [acorn::network::definition $::root $gate]
        set pins [dict get $definition pins]
        set steps [steps $definition]
        set time 1.0
        set points [dict create]
        set level [dict create]
        foreach pin $pins {
            dict set points $pin {0 0}
            dict set level $pin 0
        }
        set drive {0 0}
        set index 0
        foreach step $steps {
            lassign $step pin value z hold
            set length [expr {$hold ? $holdLength : $switch_step}]
            dict lappend points $pin [ns $time] [expr {[dict get $level $pin] ? "\{vdd\}" : 0}] \
                [ns [expr {$time + $edge}]] [expr {$value ? "\{vdd\}" : 0}]
            dict set level $pin $value
            if {$hold} {
                set on [expr {$time + $current_delay}]
                set off [expr {$time + $length - $current_ramp}]
                set amount [expr {$z ? $current : -$current}]
                lappend drive [ns $on] 0 [ns [expr {$on + $current_ramp}]] $amount \
                    [ns $off] $amount [ns [expr {$off + $current_ramp}]] 0
            }
            lappend lines "*@ step $cell $index [ns $time] [ns [expr {$time + $length}]] $pin $value $hold"
            set time [expr {$time + $length}]
            incr index
        }
        lappend lines "* $cell"
        foreach pin $pins {
            lappend lines "v[string tolower $pin]_$cell [string tolower $pin]_$cell 0 pwl([join [dict get $points $pin] { }])"
        }
        lappend lines "x$cell [join [lmap pin $pins {string cat [string tolower $pin] _ $cell}] { }] z_$cell vpwr vgnd $cell" \
            "cz_$cell z_$cell 0 $load" \
            "ihold_$cell 0 x$cell.zb pwl([join $drive { }])"
        lappend probes "v(z_$cell)"
        set stop [expr {max($stop, $time)}]
    }
    lappend lines ".tran 0.2n [ns [expr {$stop + 1.0}]]" ".control" "set wr_singlescale" \
        "set wr_vecnames" "run" "wrdata wavefront.data [join $probes { }]" ".endc" ".end"
    join $lines \n
}

# the deck's step table
proc wavefront::table {path} {
    if {![file exists $path]} {
        fail "no deck $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cells [dict create]
    foreach line [split $text \n] {
        if {![string match "\*@ step *" $line]} continue
        if {[llength $line] != 9} {
            fail "$path has a garbled step line '$line'"
        }
        lassign $line - - cell index start stop pin value hold
        foreach number [list $index $value $hold] {
            if {![string is integer -strict $number]} {
                fail "$path has a garbled step line '$line'"
            }
        }
        set times {}
        foreach time [list $start $stop] {
            if {![regexp {^([0-9.eE+-]+)n$} $time -> number] || ![string is double -strict $number]} {
                fail "$path has a garbled step line '$line'"
            }
            lappend times $number
        }
        set count [expr {[dict exists $cells $cell] ? [llength [dict get $cells $cell]] : 0}]
        if {$index != $count} {
            fail "$path gives $cell step $index where step $count comes next"
        }
        dict lappend cells $cell [list $pin $value $hold {*}$times]
    }
    if {[dict size $cells] == 0} {
        fail "$path has no step table"
    }
    return $cells
}

# waveforms written by wrdata: a header of names, then time and values
proc wavefront::waveforms {path} {
    if {![file exists $path]} {
        fail "no waveforms $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        fail "$path has no header of names"
    }
    set columns [dict create]
    foreach name [lrange $names 1 end] {
        dict set columns $name {}
    }
    set times {}
    set count 0
    foreach line [lrange $lines 1 end] {
        incr count
        if {[llength $line] != [llength $names]} {
            fail "$path row $count has [llength $line] values for [llength $names] names"
        }
        foreach value $line {
            if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
                fail "$path row $count holds '$value'"
            }
        }
        lappend times [expr {[lindex $line 0] * 1e9}]
        foreach name [lrange $names 1 end] value [lrange $line 1 end] {
            dict lappend columns $name $value
        }
    }
    if {$count == 0} {
        fail "$path holds no rows"
    }
    list $times $columns
}

# Z of the cell's Verilog model after each step, from iverilog
proc wavefront::model {cell pins steps verilog folder} {
    set source [file join $verilog $cell.v]
    if {![file exists $source]} {
        fail "no Verilog model $source"
    }
    file mkdir $folder
    set lines [list "`timescale 1ns/1ps" "module wavefront_tb;"]
    foreach pin $pins {
        lappend lines "    reg $pin = 1'b0;"
    }
    lappend lines "    wire Z;" \
        "    $cell dut ([join [lmap pin $pins {string cat . $pin ( $pin )}] {, }], .Z(Z));" \
        "    initial begin" "        #10 \$display(\"Z -1 %b\", Z);"
    set index 0
    foreach step $steps {
        lassign $step pin value
        lappend lines "        $pin = 1'b$value;" "        #10 \$display(\"Z $index %b\", Z);"
        incr index
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    set bench [file join $folder $cell.tb.v]
    set handle [open $bench w]
    puts $handle [join $lines \n]
    close $handle
    set program [file join $folder $cell.vvp]
    if {[catch {exec iverilog -o $program $bench $source 2>@1} output]} {
        fail "iverilog failed on $cell: [lindex [split $output \n] 0]"
    }
    if {[catch {exec vvp -n $program 2>@1} output]} {
        fail "vvp failed on $cell: [lindex [split $output \n] 0]"
    }
    set levels [dict create]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^Z (-?\d+) ([01xz])$} $line -> index level]} {
            dict set levels $index $level
        } elseif {![regexp {finish called} $line]} {
            fail "unexpected line from the model of $cell: '$line'"
        }
    }
    for {set index -1} {$index < [llength $steps]} {incr index} {
        if {![dict exists $levels $index]} {
            fail "the model of $cell gave no level after step $index"
        }
    }
    return $levels
}

# the waveform at a time, between its two nearest points; empty past its end
proc wavefront::at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$high < 0 || [lindex $times $high] < $time} {
        return ""
    }
    if {[lindex $times 0] >= $time} {
        return [lindex $values 0]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set before [lindex $times $low]
    set after [lindex $times $high]
    set share [expr {($time - $before) / ($after - $before)}]
    expr {[lindex $values $low] + $share * ([lindex $values $high] - [lindex $values $low])}
}

# Mismatches of one cell: at the sample before each next edge Z must lie
# within the margin of the model's rail, and within a step it must stay in
# that band where the model holds, or cross VDD/2 once where it switches.
proc wavefront::compare {cell steps levels times values vdd} {
    variable rail_margin
    variable sample_lead
    set band [expr {$rail_margin * $vdd}]
    set mismatches {}
    set first [lindex $steps 0 3]
    set windows [list [list -1 0.0 $first]]
    set index 0
    foreach step $steps {
        lappend windows [list $index [lindex $step 3] [lindex $step 4]]
        incr index
    }
    set position 0
    set count [llength $times]
    set before 0
    set trusted 1
    foreach window $windows {
        lassign $window index start stop
        set level [dict get $levels $index]
        if {$level ni {0 1}} {
            lappend mismatches "$cell step $index: the model gives $level"
            set trusted 0
            continue
        }
        set rail [expr {$level ? $vdd : 0.0}]
        set sample [expr {$stop - $sample_lead}]
        set held [expr {$level == $before}]
        set crossings 0
        set outside 0
        set above ""
        set found [at $times $values $sample]
        if {$found eq ""} {
            fail "the waveforms of $cell end before the sample of step $index at [format %.3f $sample] ns"
        }
        while {$position < $count && [lindex $times $position] < $start} {incr position}
        for {set point $position} {$point < $count && [lindex $times $point] <= $stop} {incr point} {
            set value [lindex $values $point]
            if {$held && abs($value - $rail) > $band} {
                set outside 1
            }
            set side [expr {$value > $vdd / 2.0}]
            if {$above ne "" && $side != $above} {incr crossings}
            set above $side
        }

        # a step that follows a mismatch is judged by its sample alone
        if {abs($found - $rail) > $band} {
            lappend mismatches "$cell step $index: Z at [format %.3f $found] V, the model gives $level"
            set trusted 0
        } elseif {$trusted && $held && $outside} {
            lappend mismatches "$cell step $index: Z leaves the band of its rail within the step"
        } elseif {$trusted && !$held && $crossings != 1} {
            lappend mismatches "$cell step $index: Z crosses VDD/2 $crossings times within the step"
        } else {
            set trusted 1
        }
        set before $level
    }
    return $mismatches
}

proc wavefront::check {deck data vdd verilog folder} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "supply '$vdd' is not a voltage"
    }
    set cells [table $deck]
    lassign [waveforms $data] times columns
    set counts [dict create]
    set details {}
    dict for {cell steps} $cells {
        if {![regexp {^([a-z0-9]+)_(\d+)$} $cell -> gate]} {
            fail "'$cell' is not a cell name"
        }
        set pins [dict get [acorn::network::definition $::root $gate] pins]
        set name "v(z_$cell)"
        if {![dict exists $columns $name]} {
            fail "$data has no column $name"
        }
        set levels [model $cell $pins $steps $verilog $folder]
        set found [compare $cell $steps $levels $times [dict get $columns $name] $vdd]
        dict set counts $cell [llength $found]
        lappend details {*}$found
    }
    list $counts $details
}

# figures: a count for each cell, then their sum
proc wavefront::report {counts} {
    set lines {}
    set total 0
    dict for {cell count} $counts {
        if {![string is integer -strict $count] || $count < 0} {
            fail "count '$count' of $cell is not a count"
        }
        lappend lines "mismatches_$cell = $count"
        incr total $count
    }
    lappend lines "mismatches = $total"
    join $lines \n
}

# cells of the list that take hold steps; a gate that every input sets alone
# has none, so its flip time never sets the hold step
proc wavefront::holding {cells} {
    set result {}
    foreach cell $cells {
        if {![regexp {^([a-z0-9]+)_(\d+)$} $cell -> gate]} {
            fail "'$cell' is not a cell name"
        }
        foreach step [steps [acorn::network::definition $::root $gate]] {
            if {[lindex $step 3]} {
                lappend result $cell
                break
            }
        }
    }
    return $result
}

# Flip times from benches/zb.tcl, lines "CELL C_fF FLIP_NS" of every corner;
# a hold step lasts three times the longest flip time of the given cells,
# rounded up to a whole ns, or 0 without cells. The typical corner's is the
# longer, because VDD/2 grows more than Zb's capacitance shrinks.
proc wavefront::hold_length {path cells} {
    if {![file exists $path]} {
        fail "no flip times $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set flips [dict create]
    foreach line $lines {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]
            || ![string is double -strict [lindex $line 2]] || [lindex $line 2] <= 0} {
            fail "$path has a garbled line '$line'"
        }
        lassign $line cell - flip
        if {![dict exists $flips $cell] || $flip > [dict get $flips $cell]} {
            dict set flips $cell $flip
        }
    }
    set longest 0.0
    set slowest ""
    foreach cell $cells {
        if {![dict exists $flips $cell]} {
            fail "$path gives no flip time for $cell"
        }
        if {[dict get $flips $cell] > $longest} {
            set longest [dict get $flips $cell]
            set slowest $cell
        }
    }
    list [expr {int(ceil(3.0 * $longest))}] $longest $slowest
}

proc wavefront::main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        write {
            if {[llength $arguments] < 4} {
                fail "usage: wavefront.tcl write DECK FLIP_TIMES CELL..."
            }
            set cells [lassign $arguments - path flips]
            lassign [hold_length $flips [holding $cells]] hold longest slowest
            set text [deck "wavefront bench: [join $cells {, }] through DATA and NULL wavefronts" $cells $hold]
            if {$slowest eq ""} {
                set note "* no hold steps: every input of each cell sets it alone"
            } else {
                set note "* hold steps of $hold ns: three times the longest flip time of Zb, [format %.3f $longest] ns in $slowest"
            }
            set text [join [linsert [split $text \n] 2 $note] \n]
            set handle [open $path.tmp w]
            puts $handle $text
            close $handle
            file rename -force $path.tmp $path
        }
        check {
            if {[llength $arguments] != 3} {
                fail "usage: wavefront.tcl check DECK VERILOG_FOLDER"
            }
            lassign $arguments - deck verilog
            foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
                if {![info exists ::env($name)]} {
                    fail "$name is not set"
                }
            }
            set folder $::env(SIGNOFF_DIR)
            lassign [check $deck [file join $folder wavefront.data] $::env(SIGNOFF_VDD) \
                $verilog [file join $folder models]] counts details
            foreach line $details {
                puts "# $line"
            }
            puts [report $counts]
        }
        default {
            fail "usage: wavefront.tcl write|check ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wavefront::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
