#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
source [file join $root tcl rules.tcl]
source [file join $root tcl network.tcl]

namespace eval dualrail {}

# set on the function, reset when every input is NULL, else held
proc dualrail::step {definition inputs z} {
    if {[acorn::network::reference_true $definition $inputs]} {
        return 1
    }
    foreach pin [dict get $definition pins] {
        if {[dict get $inputs $pin]} {
            return $z
        }
    }
    return 0
}

# An output may drive another gate (the carry of an adder), so the gates are
# evaluated again until no output changes.
proc dualrail::outputs {case rails state} {
    set passes [expr {[dict size [dict get $case outputs]] + 1}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set next [Pass $case $rails $state]
        if {$next eq $state} {
            return $next
        }
        set state $next
    }
    error "dualrail: the outputs do not settle at [Shown $rails]"
}

proc dualrail::Pass {case rails state} {
    set next {}
    dict for {output built} [dict get $case outputs] {
        lassign $built gate mapping
        set definition [Definition $gate]
        set inputs {}
        foreach pin [dict get $definition pins] {
            if {![dict exists $mapping $pin]} {
                error "dualrail: $output maps no rail to pin $pin of $gate"
            }
            set net [dict get $mapping $pin]
            if {[dict exists $rails $net]} {
                dict set inputs $pin [dict get $rails $net]
            } elseif {[dict exists $state $net]} {
                dict set inputs $pin [dict get $state $net]
            } else {
                error "dualrail: $output maps '$net', which is neither a rail nor an output, to pin $pin of $gate"
            }
        }
        dict set next $output [step $definition $inputs [dict get $state $output]]
    }
    return $next
}

# each gate file is sourced once, because the walks evaluate the gates
# thousands of times
proc dualrail::Definition {gate} {
    variable definitions
    if {![info exists definitions($gate)]} {
        set definitions($gate) [acorn::network::definition $::root $gate]
    }
    return $definitions($gate)
}

proc dualrail::Shown {values} {
    join [lmap {name value} $values {string cat $name = $value}] { }
}

proc dualrail::null_state {case} {
    set state {}
    foreach output [dict keys [dict get $case outputs]] {
        dict set state $output 0
    }
    return $state
}

# Each DATA row is reached from NULL with each input arriving alone first,
# when the outputs must stay NULL, and left with each input leaving alone
# first, when they must hold DATA.
proc dualrail::check {case} {
    foreach key {inputs outputs table} {
        if {![dict exists $case $key]} {
            error "dualrail: the case has no '$key'"
        }
    }
    set inputs [dict get $case inputs]
    set outputNames [dict keys [dict get $case outputs]]
    covered $inputs $outputNames [dict get $case table]
    set mismatches {}
    foreach row [dict get $case table] {
        set data {}
        set index 0
        foreach input $inputs {
            foreach rail {0 1} {
                dict set data $input$rail [expr {[lindex $row $index] eq "D"}]
                incr index
            }
        }
        set expected {}
        foreach output $outputNames {
            dict set expected $output [expr {[lindex $row $index] eq "D"}]
            incr index
        }
        foreach first $inputs {
            set state [null_state $case]
            set rails [Rails $inputs]
            set rails [dict merge $rails [Only $data $first]]
            set state [outputs $case $rails $state]
            if {$state ne [null_state $case]} {
                lappend mismatches "$row: $first alone gives $state"
            }
            set rails $data
            set state [outputs $case $rails $state]
            if {$state ne $expected} {
                lappend mismatches "$row: DATA gives $state"
            }
            set rails [dict merge $rails [Only [Rails $inputs] $first]]
            set state [outputs $case $rails $state]
            if {$state ne $expected} {
                lappend mismatches "$row: $first leaving first gives $state"
            }
            set state [outputs $case [Rails $inputs] $state]
            if {$state ne [null_state $case]} {
                lappend mismatches "$row: NULL gives $state"
            }
        }
    }
    return [lsort -unique $mismatches]
}

# one row for each input combination
proc dualrail::covered {inputs outputNames table} {
    if {[llength $table] == 0} {
        error "dualrail: the table has no rows"
    }
    set seen [dict create]
    foreach row $table {
        if {[llength $row] != 2 * [llength $inputs] + [llength $outputNames]} {
            error "dualrail: table row '$row' has [llength $row] columns"
        }
        foreach mark $row {
            if {$mark ni {D X}} {
                error "dualrail: '$mark' in row '$row' is neither D nor X"
            }
        }
        set values {}
        set index 0
        foreach input $inputs {
            set pair [lrange $row $index [expr {$index + 1}]]
            switch -- $pair {
                {D X} {lappend values $input=0}
                {X D} {lappend values $input=1}
                default {error "dualrail: row '$row' puts input $input on [expr {$pair eq {D D} ? {both rails} : {neither rail}}]"}
            }
            incr index 2
        }
        if {[dict exists $seen $values]} {
            error "dualrail: input [join $values { }] has two rows"
        }
        dict set seen $values 1
    }
    foreach vector [acorn::network::vectors $inputs] {
        set values [lmap {input value} $vector {string cat $input = $value}]
        if {![dict exists $seen $values]} {
            error "dualrail: no row for input [join $values { }]"
        }
    }
}

proc dualrail::read_case {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set kept [lmap line $lines {expr {[string match "#*" [string trim $line]] ? [continue] : $line}}]
    set case [join $kept \n]
    if {[catch {dict size $case}]} {
        error "dualrail: $path is not a case of inputs, outputs and table"
    }
    return $case
}

# a table as printed: a header of rail names (A^0, C_i^1), then one row of
# D and X marks for each line
proc dualrail::read_table {path} {
    if {[catch {open $path r} handle]} {
        error "dualrail: cannot read [file tail $path]"
    }
    set lines [split [read $handle] \n]
    close $handle
    set columns {}
    set table {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $columns] == 0} {
            foreach field $fields {
                set column [string toupper [string map {^ {} _ {}} $field]]
                if {$column in $columns} {
                    error "dualrail: the header of [file tail $path] names $column twice"
                }
                lappend columns $column
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "dualrail: [file tail $path] line $number has [llength $fields] columns, its header [llength $columns]"
        }
        lappend table $fields
    }
    if {[llength $columns] == 0} {
        error "dualrail: [file tail $path] has no header"
    }
    dict create columns $columns table $table
}

# A case from the instances of a bit slice, each {name cell orientation
# {pin net ...}} with its output on pin Z. The table's columns are the rail
# pairs of the inputs, then the nets that the instances drive.
proc dualrail::slice_case {instances columns table} {
    set driven {}
    set cells {}
    foreach instance $instances {
        lassign $instance name cell orientation pins
        if {![dict exists $pins Z]} {
            error "dualrail: instance $name has no Z"
        }
        set net [dict get $pins Z]
        if {[dict exists $driven $net]} {
            error "dualrail: $net is driven twice"
        }
        if {![regexp {^(.+)_\d+$} $cell -> gate]} {
            set gate $cell
        }
        dict set driven $net [list $gate [dict remove $pins Z]]
        dict set cells $net $cell
    }

    set inputs {}
    set index 0
    while {$index < [llength $columns] && ![dict exists $driven [lindex $columns $index]]} {
        set pair [lrange $columns $index [expr {$index + 1}]]
        set input [string range [lindex $pair 0] 0 end-1]
        if {$pair ne [list ${input}0 ${input}1]} {
            error "dualrail: columns '[join $pair { }]' are not rails 0 and 1 of one input"
        }
        lappend inputs $input
        incr index 2
    }
    set outputs {}
    foreach column [lrange $columns $index end] {
        if {![dict exists $driven $column]} {
            error "dualrail: no instance drives $column"
        }
        dict set outputs $column [dict get $driven $column]
    }
    foreach net [dict keys $driven] {
        if {![dict exists $outputs $net]} {
            error "dualrail: the table has no column for $net"
        }
    }
    covered $inputs [dict keys $outputs] $table
    dict create inputs $inputs outputs $outputs table $table cells $cells
}

proc dualrail::permutations {items} {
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

# every row with every arrival order and every departure order
proc dualrail::walks {case} {
    set orders [permutations [dict get $case inputs]]
    set walks {}
    foreach row [dict get $case table] {
        foreach arrival $orders {
            foreach departure $orders {
                lappend walks [list $row $arrival $departure]
            }
        }
    }
    return $walks
}

# one {rail value} for each step, one input arriving or leaving at a time
proc dualrail::walk_steps {case walk} {
    lassign $walk row arrival departure
    set inputs [dict get $case inputs]
    set steps {}
    foreach input $arrival {
        lappend steps [list [RowRail $inputs $row $input] 1]
    }
    foreach input $departure {
        lappend steps [list [RowRail $inputs $row $input] 0]
    }
    return $steps
}

proc dualrail::RowRail {inputs row input} {
    set index [expr {2 * [lsearch -exact $inputs $input]}]
    expr {[lindex $row $index] eq "D" ? "${input}0" : "${input}1"}
}

# outputs after each step of a walk, from the gate definitions
proc dualrail::trace {case walk} {
    set rails [Rails [dict get $case inputs]]
    set state [null_state $case]
    set states {}
    foreach step [walk_steps $case $walk] {
        dict set rails {*}$step
        set state [outputs $case $rails $state]
        lappend states $state
    }
    return $states
}

# While inputs arrive, an output may only rise, and only on a rail that its
# row asserts; while they leave, it may only fall. The outputs are all DATA
# only once every input is in, and all NULL only once every input is out.
# As in check, every output still holds its DATA after the first input has
# left.
proc dualrail::judge {case walk states} {
    lassign $walk row arrival departure
    set count [llength $arrival]
    set names [dict keys [dict get $case outputs]]
    set wanted {}
    set index [expr {2 * $count}]
    foreach name $names {
        dict set wanted $name [expr {[lindex $row $index] eq "D"}]
        incr index
    }
    set null [null_state $case]

    set mismatches {}
    set previous $null
    set index 0
    foreach state $states {
        set arriving [expr {$index < $count}]
        set wrong 0
        foreach name $names {
            set value [dict get $state $name]
            set before [dict get $previous $name]
            if {$value ni {0 1}
                || ($value && ![dict get $wanted $name])
                || ($arriving && $before && !$value)
                || (!$arriving && !$before && $value)} {
                set wrong 1
            }
        }
        if {!$wrong} {
            if {$index == 2 * $count - 1} {
                set wrong [expr {$state ne $null}]
            } elseif {$index == $count - 1 || $index == $count} {
                set wrong [expr {$state ne $wanted}]
            } elseif {$arriving} {
                set wrong [Complete $state]
            } else {
                set wrong [expr {$state eq $null}]
            }
        }
        if {$wrong} {
            if {$arriving} {
                set event "[join [lrange $arrival 0 $index] { }] in"
            } else {
                set event "[join [lrange $departure 0 [expr {$index - $count}]] { }] out"
            }
            lappend mismatches "$row: $event gives $state"
        }
        set previous $state
        incr index
    }
    return $mismatches
}

# every dual-rail output (S from S0 and S1) has a rail asserted
proc dualrail::Complete {state} {
    set asserted {}
    dict for {name value} $state {
        dict lappend asserted [string range $name 0 end-1] $value
    }
    dict for {stem values} $asserted {
        if {1 ni $values} {
            return 0
        }
    }
    return 1
}

proc dualrail::wavefronts {case} {
    covered [dict get $case inputs] [dict keys [dict get $case outputs]] [dict get $case table]
    set mismatches {}
    foreach walk [walks $case] {
        lappend mismatches {*}[judge $case $walk [trace $case $walk]]
    }
    lsort -unique $mismatches
}

proc dualrail::model_wavefronts {case models folder} {
    set mismatches {}
    foreach walk [walks $case] states [model_traces $case $models $folder] {
        lappend mismatches {*}[judge $case $walk $states]
    }
    lsort -unique $mismatches
}

# The traces of every walk on the cells' Verilog models in iverilog, one rail
# changing at a time because a UDP sees inputs that change together in an
# order of the simulator's choosing.
proc dualrail::model_traces {case models folder} {
    covered [dict get $case inputs] [dict keys [dict get $case outputs]] [dict get $case table]
    set rails [dict keys [Rails [dict get $case inputs]]]
    set names [dict keys [dict get $case outputs]]
    set lines [list "`timescale 1ns/1ps" "module bench;"]
    foreach rail $rails {
        lappend lines "    reg $rail = 1'b0;"
    }
    lappend lines "    wire [join $names {, }];"
    set cells {}
    dict for {output built} [dict get $case outputs] {
        lassign $built gate mapping
        if {[dict exists $case cells $output]} {
            set cell [dict get $case cells $output]
        } else {
            set cell ${gate}_1
        }
        if {$cell ni $cells} {
            lappend cells $cell
        }
        set connections [lmap {pin net} $mapping {string cat . $pin ( $net )}]
        lappend lines "    $cell u_$output ([join $connections {, }], .Z($output));"
    }

    set walks [walks $case]
    set format [string repeat %b [llength $names]]
    lappend lines "    initial begin"
    foreach walk $walks {
        foreach step [walk_steps $case $walk] {
            lassign $step rail value
            lappend lines "        #1 $rail = 1'b$value;" \
                "        #1 \$display(\"$format\", [join $names {, }]);"
        }
    }
    lappend lines "        \$display(\"end\");" "    end" "endmodule"

    file mkdir $folder
    set bench [file join $folder bench.v]
    set handle [open $bench w]
    puts $handle [join $lines \n]
    close $handle
    set sources [lmap cell $cells {file join $models $cell.v}]
    foreach source $sources {
        if {![file exists $source]} {
            error "dualrail: no Verilog model $source"
        }
    }
    set program [file join $folder bench.vvp]
    if {[catch {exec iverilog -o $program $bench {*}$sources 2>@1} output]} {
        error "dualrail: iverilog failed: [lindex [split $output \n] 0]"
    }
    if {[catch {exec vvp -n $program 2>@1} output]} {
        error "dualrail: vvp failed: [lindex [split $output \n] 0]"
    }

    set levels {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^[01xz]+$} $line] && [string length $line] == [llength $names]} {
            lappend levels $line
        }
    }
    set steps 0
    foreach walk $walks {
        incr steps [expr {2 * [llength [lindex $walk 1]]}]
    }
    if {[llength $levels] != $steps || [lindex [split [string trim $output] \n] end] ne "end"} {
        error "dualrail: the bench gave [llength $levels] steps of $steps"
    }
    set traces {}
    set index 0
    foreach walk $walks {
        set states {}
        foreach step [walk_steps $case $walk] {
            set state {}
            foreach name $names value [split [lindex $levels $index] {}] {
                dict set state $name $value
            }
            lappend states $state
            incr index
        }
        lappend traces $states
    }
    return $traces
}

proc dualrail::Rails {inputs} {
    set rails {}
    foreach input $inputs {
        dict set rails ${input}0 0
        dict set rails ${input}1 0
    }
    return $rails
}

proc dualrail::Only {rails input} {
    dict filter $rails key ${input}0 ${input}1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "dualrail: usage: dualrail.tcl CASE..."
        exit 2
    }
    set failed 0
    foreach path $argv {
        if {[catch {
            set mismatches [dualrail::check [dualrail::read_case $path]]
        } message]} {
            puts stderr $message
            exit 1
        }
        puts "[file tail $path]: [llength $mismatches] mismatches"
        foreach line $mismatches {puts "  $line"}
        if {[llength $mismatches] > 0} {set failed 1}
    }
    exit $failed
}
