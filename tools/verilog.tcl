#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl acorn.tcl]

namespace eval verilog {
    variable slew 0.1
    variable load 0.005
    variable arcs {
        DATA {timing_type combinational_rise table cell_rise}
        NULL {timing_type combinational_fall table cell_fall}
    }
}

proc verilog::fail {message} {
    return -code error -errorcode VERILOG "verilog: $message"
}

# Liberty tokens as {type text line}, type word, string or one of ( ) { } : ; ,
proc verilog::tokens {text where} {
    set tokens {}
    set position 0
    set line 1
    while {[regexp -start $position -indices {[^ \t\r\n]} $text found]} {
        set start [lindex $found 0]
        incr line [Newlines [string range $text $position [expr {$start - 1}]]]
        set position $start
        set char [string index $text $position]

        if {$char eq "\\"} {
            if {![regexp -start $position -indices {\\[ \t\r]*\n} $text found] || [lindex $found 0] != $position} {
                fail "$where line $line: stray backslash"
            }
            incr line
            set position [expr {[lindex $found 1] + 1}]
        } elseif {$char eq "/" && [string index $text $position+1] eq "*"} {
            set end [string first "*/" $text $position+2]
            if {$end < 0} {
                fail "$where line $line: comment is never closed"
            }
            incr line [Newlines [string range $text $position $end]]
            set position [expr {$end + 2}]
        } elseif {$char eq "\""} {
            set opened $line
            set value ""
            incr position
            while 1 {
                if {![regexp -start $position -indices {["\n\\]} $text found]} {
                    fail "$where line $opened: string is never closed"
                }
                set stop [lindex $found 0]
                append value [string range $text $position [expr {$stop - 1}]]
                set char [string index $text $stop]
                if {$char eq "\""} {
                    set position [expr {$stop + 1}]
                    break
                }
                if {$char eq "\n"} {
                    fail "$where line $opened: string is not closed before the end of the line"
                }
                if {[regexp -start $stop -indices {\\[ \t\r]*\n} $text found] && [lindex $found 0] == $stop} {
                    incr line
                    set position [expr {[lindex $found 1] + 1}]
                } else {
                    append value [string range $text $stop $stop+1]
                    set position [expr {$stop + 2}]
                }
            }
            lappend tokens [list string $value $opened]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list $char $char $line]
            incr position
        } else {
            regexp -start $position -indices {[^ \t\r\n(){}:;,"\\]+} $text found
            lappend tokens [list word [string range $text {*}$found] $line]
            set position [expr {[lindex $found 1] + 1}]
        }
    }
    return $tokens
}

proc verilog::Newlines {text} {
    regexp -all {\n} $text
}

# statements as dicts: kind group, simple or complex, with name, line and
# args (group, complex), value (simple) and body (group)
proc verilog::parse {text where} {
    set tokens [tokens $text $where]
    set index 0
    set statements [Statements $tokens index $where ""]
    if {$index < [llength $tokens]} {
        fail "$where line [lindex $tokens $index 2]: '\}' closes no group"
    }
    set libraries [lmap statement $statements {
        expr {[dict get $statement name] eq "library" && [dict get $statement kind] eq "group" ? $statement : [continue]}
    }]
    if {[llength $statements] != 1 || [llength $libraries] != 1} {
        fail "$where holds [llength $libraries] library groups and [llength $statements] statements at the top, not one library"
    }
    lindex $libraries 0
}

proc verilog::Statements {tokens indexVar where opener} {
    upvar 1 $indexVar index
    set statements {}
    while {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] type text line
        if {$type eq "\}"} {
            if {$opener eq ""} {
                return $statements
            }
            incr index
            return $statements
        }
        if {$type ne "word"} {
            fail "$where line $line: expected an attribute or group name, found '$text'"
        }
        incr index
        set name $text
        lassign [lindex $tokens $index] type text
        if {$type eq ":"} {
            incr index
            lassign [lindex $tokens $index] type value
            if {$type ni {word string}} {
                fail "$where line $line: attribute '$name' has no value"
            }
            incr index
            Expect $tokens index ";" $where $line "after attribute '$name'"
            lappend statements [dict create kind simple name $name value $value line $line]
        } elseif {$type eq "("} {
            incr index
            set args [Arguments $tokens index $where $line $name]
            lassign [lindex $tokens $index] type
            if {$type eq "\{"} {
                incr index
                set body [Statements $tokens index $where "'$name' opened at line $line"]
                lappend statements [dict create kind group name $name args $args line $line body $body]
            } else {
                Expect $tokens index ";" $where $line "after '$name (...)'"
                lappend statements [dict create kind complex name $name args $args line $line]
            }
        } else {
            fail "$where line $line: '$name' is followed by neither ':' nor '('"
        }
    }
    if {$opener ne ""} {
        fail "$where: group $opener is never closed"
    }
    return $statements
}

proc verilog::Expect {tokens indexVar wanted where line what} {
    upvar 1 $indexVar index
    if {[lindex $tokens $index 0] ne $wanted} {
        fail "$where line $line: expected '$wanted' $what"
    }
    incr index
}

proc verilog::Arguments {tokens indexVar where line name} {
    upvar 1 $indexVar index
    set args {}
    if {[lindex $tokens $index 0] eq ")"} {
        incr index
        return $args
    }
    while 1 {
        lassign [lindex $tokens $index] type text
        if {$type ni {word string}} {
            fail "$where line $line: bad argument list of '$name'"
        }
        lappend args $text
        incr index
        switch -- [lindex $tokens $index 0] {
            , {incr index}
            ) {incr index; return $args}
            default {fail "$where line $line: bad argument list of '$name'"}
        }
    }
}

proc verilog::read_liberty {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read Liberty file '$path'"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set where [file tail $path]
    set library [parse $text $where]
    Units $library $where
    dict create where $where library $library
}

# statements of a group by kind and name, and by argument if given
proc verilog::children {group kind name args} {
    lmap statement [dict get $group body] {
        if {[dict get $statement kind] ne $kind || [dict get $statement name] ne $name} continue
        if {[llength $args] && [lindex $args 0] ni [dict get $statement args]} continue
        set statement
    }
}

proc verilog::attribute {group name where} {
    set found [children $group simple $name]
    if {[llength $found] != 1} {
        fail "$where line [dict get $group line]: [dict get $group name] group has [llength $found] '$name' attributes, not one"
    }
    dict get [lindex $found 0] value
}

# delays in ns and loads in pF
proc verilog::Units {library where} {
    set time [attribute $library time_unit $where]
    if {$time ne "1ns"} {
        fail "$where gives time_unit '$time', not 1ns"
    }
    set found [children $library complex capacitive_load_unit]
    set load [expr {[llength $found] == 1 ? [dict get [lindex $found 0] args] : {}}]
    if {[llength $load] != 2 || ![Number [lindex $load 0]] || [lindex $load 0] != 1 || [string tolower [lindex $load 1]] ne "pf"} {
        fail "$where gives capacitive_load_unit '$load', not 1 pf"
    }
}

proc verilog::Number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc verilog::Numbers {text where line what} {
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![Number $item]} {
            fail "$where line $line: $what holds '$item', which is not a number"
        }
        lappend numbers [expr {double($item)}]
    }
    return $numbers
}

# one delay table as dict index_1 (slew), index_2 (load), values (rows by slew)
proc verilog::table {liberty cell pin arc} {
    variable arcs
    set where [dict get $liberty where]
    set library [dict get $liberty library]
    set type [dict get $arcs $arc timing_type]
    set name [dict get $arcs $arc table]
    set what "$cell $pin->Z $name"

    set cells [children $library group cell $cell]
    if {[llength $cells] == 0} {
        fail "$cell is not in $where"
    }
    if {[llength $cells] > 1} {
        fail "$cell is in $where [llength $cells] times"
    }
    set outputs [children [lindex $cells 0] group pin Z]
    if {[llength $outputs] != 1} {
        fail "$cell has [llength $outputs] pin Z groups in $where, not one"
    }
    set timings {}
    foreach timing [children [lindex $outputs 0] group timing] {
        if {[llength [children $timing simple related_pin]] != 1 || [llength [children $timing simple timing_type]] != 1} continue
        if {$pin in [attribute $timing related_pin $where] && [attribute $timing timing_type $where] eq $type} {
            lappend timings $timing
        }
    }
    if {[llength $timings] == 0} {
        fail "$cell has no $type arc from $pin to Z in $where"
    }
    if {[llength $timings] > 1} {
        fail "$cell has [llength $timings] $type arcs from $pin to Z in $where"
    }
    set tables [children [lindex $timings 0] group $name]
    if {[llength $tables] != 1} {
        fail "$cell $arc arc from $pin has [llength $tables] $name tables in $where, not one"
    }
    set group [lindex $tables 0]
    set line [dict get $group line]
    Template $library [dict get $group args] $where $line $what

    set table {}
    foreach key {index_1 index_2 values} {
        set found [children $group complex $key]
        if {[llength $found] != 1} {
            fail "$where line $line: $what has [llength $found] $key attributes, not one"
        }
        dict set table $key [dict get [lindex $found 0] args]
    }
    foreach key {index_1 index_2} {
        set text [dict get $table $key]
        if {[llength $text] != 1} {
            fail "$where line $line: $what $key is not one quoted list"
        }
        set numbers [Numbers [lindex $text 0] $where $line "$what $key"]
        for {set i 1} {$i < [llength $numbers]} {incr i} {
            if {[lindex $numbers $i] <= [lindex $numbers $i-1]} {
                fail "$where line $line: $what $key does not increase"
            }
        }
        dict set table $key $numbers
    }
    set rows [dict get $table values]
    set slews [llength [dict get $table index_1]]
    set loads [llength [dict get $table index_2]]
    if {[llength $rows] != $slews} {
        fail "$where line $line: $what has [llength $rows] values rows, index_1 has $slews"
    }
    set values {}
    foreach row $rows {
        set numbers [Numbers $row $where $line "$what values"]
        if {[llength $numbers] != $loads} {
            fail "$where line $line: $what has a values row of [llength $numbers] entries, index_2 has $loads"
        }
        lappend values $numbers
    }
    dict set table values $values
    return $table
}

# index_1 must be the input slew and index_2 the load
proc verilog::Template {library names where line what} {
    set templates [children $library group lu_table_template [lindex $names 0]]
    if {[llength $names] != 1 || [llength $templates] != 1} {
        fail "$where line $line: $what names template '[join $names ,]', which is not defined once"
    }
    set template [lindex $templates 0]
    foreach key {variable_1 variable_2} wanted {input_net_transition total_output_net_capacitance} {
        set variable [attribute $template $key $where]
        if {$variable ne $wanted} {
            fail "$where line $line: $what template [lindex $names 0] has $key $variable, not $wanted"
        }
    }
}

proc verilog::range {table} {
    set entries [concat {*}[dict get $table values]]
    list [tcl::mathfunc::min {*}$entries] [tcl::mathfunc::max {*}$entries]
}

proc verilog::inside {value table} {
    lassign [range $table] low high
    expr {double($value) >= $low && double($value) <= $high}
}

# bilinear, extended linearly past the grid
proc verilog::interpolate {table slew load} {
    set values [dict get $table values]
    lassign [Segment [dict get $table index_1] $slew] i u
    lassign [Segment [dict get $table index_2] $load] j v
    set i1 [expr {min($i + 1, [llength $values] - 1)}]
    set j1 [expr {min($j + 1, [llength [lindex $values 0]] - 1)}]
    set low [expr {(1 - $v) * [lindex $values $i $j] + $v * [lindex $values $i $j1]}]
    set high [expr {(1 - $v) * [lindex $values $i1 $j] + $v * [lindex $values $i1 $j1]}]
    expr {(1 - $u) * $low + $u * $high}
}

proc verilog::Segment {index x} {
    if {[llength $index] == 1} {
        return {0 0.0}
    }
    set i 0
    while {$i < [llength $index] - 2 && $x > [lindex $index $i+1]} {
        incr i
    }
    set x0 [lindex $index $i]
    set x1 [lindex $index $i+1]
    list $i [expr {($x - $x0) / ($x1 - $x0)}]
}

# One part of a delay triple: the table's value at the nominal point,
# interpolated bilinearly and rounded to whole ps. Rounding at the edge of the
# table's range can leave it by a fraction of a ps, so the value is stepped
# back in by 1 ps where that happens.
proc verilog::delay {table what} {
    variable slew
    variable load
    lassign [range $table] low high
    set value [interpolate $table $slew $load]
    set ps [expr {round($value * 1000)}]
    while {[Ns [expr {$ps / 1000.0}]] < $low} {incr ps}
    while {[Ns [expr {$ps / 1000.0}]] > $high} {incr ps -1}
    set text [Ns [expr {$ps / 1000.0}]]
    if {![inside $text $table]} {
        fail "$what: no whole ps lies between $low and $high ns"
    }
    return $text
}

# A min:typ:max triple: the typical table's delay as minimum and typical and
# the slow table's as maximum, so that a simulation at either corner runs
# with that corner's delay.
proc verilog::triple {typical slow what} {
    set typ [delay $typical "$what, typical"]
    set max [delay $slow "$what, slow"]
    if {$max < $typ} {
        fail "$what: the slow Liberty's delay $max ns is below the typical's $typ ns; the typical Liberty comes first"
    }
    return $typ:$typ:$max
}

proc verilog::Ns {value} {
    format %.3f $value
}

# cell name to gate definition
proc verilog::definition {cell} {
    if {![regexp {^([a-z0-9]+)_([0-9]+)$} $cell -> gate drive]
        || $gate ni [acorn::network::names $::root] || $drive ni $acorn::drives} {
        fail "unknown cell '$cell'"
    }
    acorn::network::definition $::root $gate
}

# set on the function, reset when every input is NULL, else held
proc verilog::rows {definition} {
    set rows {}
    foreach values [acorn::network::vectors [dict get $definition pins]] {
        if {[acorn::network::reference_true $definition $values]} {
            set next 1
        } elseif {[tcl::mathop::+ {*}[dict values $values]] == 0} {
            set next 0
        } else {
            set next -
        }
        lappend rows [list [dict values $values] $next]
    }
    return $rows
}

# Z from the present inputs alone, for a gate that holds nothing. Every
# input sets it alone, so one row for each input asserted with the others
# left open keeps Z at 1 while another input is still unknown.
proc verilog::function_rows {definition} {
    foreach row [rows $definition] {
        if {[lindex $row 1] eq "-"} {
            fail "[dict get $definition name] holds at [join [lindex $row 0] {}], so it has no combinational table"
        }
    }
    set pins [dict get $definition pins]
    set result {}
    foreach pin $pins {
        lappend result [list [lmap other $pins {expr {$other eq $pin ? 1 : "?"}}] 1]
    }
    lappend result [list [lrepeat [llength $pins] 0] 0]
    return $result
}

proc verilog::model {cell liberties} {
    variable arcs
    variable slew
    variable load
    set definition [definition $cell]
    set pins [dict get $definition pins]
    set ports [join [concat $pins Z] ", "]
    if {[llength $liberties] != 2} {
        fail "a model takes two Liberty files, the typical and the slow, not [llength $liberties]"
    }
    set tails [lmap liberty $liberties {dict get $liberty where}]
    set gate [dict get $definition name]

    set paths {}
    foreach pin $pins {
        set delays {}
        foreach arc {DATA NULL} {
            lassign [lmap liberty $liberties {table $liberty $cell $pin $arc}] typical slow
            lappend delays [triple $typical $slow "$cell pin $pin $arc arc ([dict get $arcs $arc table])"]
        }
        lappend paths "        ($pin => Z) = ([join $delays {, }]);"
    }

    set lines {}
    lappend lines "// Generated by tools/verilog.tcl from tcl/gates/$gate.tcl and the Liberty files [join $tails { and }]. Do not edit."
    lappend lines "// Specify delays are min:typ:max at $slew ns input slew and $load pF load: minimum and typical from [lindex $tails 0], maximum from [lindex $tails 1], each interpolated bilinearly in its table and rounded to 1 ps."
    lappend lines "`timescale 1ns/1ps"
    lappend lines ""
    if {[acorn::network::holds $definition]} {
        set primitive ${cell}_state
        set instance state
        lappend lines "primitive $primitive (Z, [join $pins {, }]);"
        lappend lines "    output Z;"
        lappend lines "    input [join $pins {, }];"
        lappend lines "    reg Z;"
        lappend lines ""
        lappend lines "    initial Z = 1'b0;"
        lappend lines ""
        lappend lines "    table"
        lappend lines "    // [join $pins { }] : Z : Z+"
        foreach row [rows $definition] {
            lassign $row inputs next
            lappend lines "       [join $inputs { }] : ? : $next;"
        }
    } else {
        set primitive ${cell}_function
        set instance function_table
        lappend lines "primitive $primitive (Z, [join $pins {, }]);"
        lappend lines "    output Z;"
        lappend lines "    input [join $pins {, }];"
        lappend lines ""
        lappend lines "    table"
        lappend lines "    // [join $pins { }] : Z"
        foreach row [function_rows $definition] {
            lassign $row inputs next
            lappend lines "       [join $inputs { }] : $next;"
        }
    }
    lappend lines "    endtable"
    lappend lines "endprimitive"
    lappend lines ""
    lappend lines "`celldefine"
    lappend lines "module $cell ($ports);"
    lappend lines "    input [join $pins {, }];"
    lappend lines "    output Z;"
    lappend lines ""
    lappend lines "    $primitive $instance (Z, [join $pins {, }]);"
    lappend lines ""
    lappend lines "    specify"
    lappend lines {*}$paths
    lappend lines "    endspecify"
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return [join $lines \n]\n
}

# specify delays of a written model as dict pin {rise fall}, each a list
# {min typ max}
proc verilog::specify_delays {text} {
    if {![regexp {\n\s*specify\n(.*?)\n\s*endspecify\n} $text -> block]} {
        fail "the model has no specify block"
    }
    set delays {}
    set number {[0-9]+\.[0-9]{3}}
    set triple [string map [list N $number] {(N):(N):(N)}]
    foreach line [split $block \n] {
        if {![regexp "^\\s*\\((\\w+) => Z\\) = \\($triple, $triple\\);\$" $line -> pin \
                rise typ1 max1 fall typ2 max2]} {
            fail "unread specify line '[string trim $line]'"
        }
        dict set delays $pin [list [list $rise $typ1 $max1] [list $fall $typ2 $max2]]
    }
    return $delays
}

# every model is made before any file is written
proc verilog::write {out paths cells} {
    set liberties [lmap path $paths {read_liberty $path}]
    set seen {}
    set texts {}
    foreach cell $cells {
        if {$cell in $seen} {
            fail "cell '$cell' is named twice"
        }
        lappend seen $cell
        lappend texts $cell [model $cell $liberties]
    }

    if {[catch {file mkdir $out}] || ![file isdirectory $out] || ![file writable $out]} {
        fail "cannot write the output folder '$out'"
    }
    set written {}
    try {
        foreach {cell text} $texts {
            set temporary [file join $out .$cell.v.tmp]
            lappend written $temporary
            set handle [open $temporary w]
            puts -nonewline $handle $text
            close $handle
        }
        foreach {cell text} $texts {
            file rename -force [file join $out .$cell.v.tmp] [file join $out $cell.v]
        }
    } on error message {
        foreach path $written {
            file delete -force $path
        }
        fail "cannot write the models in '$out': $message"
    }
    lmap {cell text} $texts {file join $out $cell.v}
}

proc verilog::main {arguments} {
    set positional {}
    set cells $acorn::drawn
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        if {$argument eq "-cells"} {
            incr i
            if {$i >= [llength $arguments] || [llength [lindex $arguments $i]] == 0} {
                fail "-cells needs a list of cells"
            }
            set cells [lindex $arguments $i]
        } elseif {[string match -* $argument]} {
            fail "unknown option '$argument'"
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] != 3} {
        return -code error -errorcode {VERILOG USAGE} \
            "verilog: usage: verilog.tcl OUTFOLDER TYPICAL_LIBERTY SLOW_LIBERTY \[-cells \"CELL ...\"\]"
    }
    write [lindex $positional 0] [lrange $positional 1 end] $cells
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message options]} {
        if {![string match "verilog: *" $message]} {
            set message "verilog: $message"
        }
        puts stderr $message
        exit [expr {[dict get $options -errorcode] eq {VERILOG USAGE} ? 2 : 1}]
    }
}
