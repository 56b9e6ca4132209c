#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval acorn {}
foreach part {tcl/rules.tcl tcl/network.tcl char/spice.tcl char/char.tcl} {
    source [file join $root $part]
}

namespace eval acorn::liberty {
    variable max_transition 1.5
}

# acorn_tt_025C_1v80 from the corner's temperature and supply
proc acorn::liberty::name {corner} {
    set setting [acorn::spice::corner $corner]
    set millivolts [expr {round([dict get $setting vdd] * 1000)}]
    format "acorn_%s_%03dC_%dv%02d" $corner [dict get $setting temp] \
        [expr {$millivolts / 1000}] [expr {($millivolts % 1000) / 10}]
}

proc acorn::liberty::number {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "acorn: '$value' is not a number"
    }
    format %.7g $value
}

proc acorn::liberty::row {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc acorn::liberty::table {kind template slews loads values indent} {
    if {[llength $values] != [llength $slews]} {
        error "acorn: $kind table has [llength $values] rows for [llength $slews] slews"
    }
    foreach line $values {
        if {[llength $line] != [llength $loads]} {
            error "acorn: $kind table row has [llength $line] entries for [llength $loads] loads"
        }
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind (\"$template\") \{" \
        "$pad    index_1 ([row $slews]);" \
        "$pad    index_2 ([row $loads]);"]
    set rows [lmap line $values {row $line}]
    lappend lines "$pad    values ([join $rows ", \\\n$pad            "]);" "$pad\}"
    join $lines \n
}

# set rows go high, all NULL goes low, any other vector holds
proc acorn::liberty::statetable {definition} {
    set pins [dict get $definition pins]
    set rows {}
    foreach values [acorn::network::vectors $pins] {
        set levels [lmap pin $pins {expr {[dict get $values $pin] ? "H" : "L"}}]
        set high [lmap pin $pins {expr {[dict get $values $pin] ? $pin : [continue]}}]
        if {[acorn::char::sets $definition $high]} {
            set next H
        } elseif {[llength $high] == 0} {
            set next L
        } else {
            set next N
        }
        lappend rows "[join $levels { }] : - : $next"
    }
    return $rows
}

# Z's function: the set expression of a gate that holds nothing, else the
# statetable's IQ
proc acorn::liberty::output_function {definition} {
    if {[acorn::network::holds $definition]} {
        return IQ
    }
    expression [acorn::network::parse [dict get $definition set]]
}

proc acorn::liberty::expression {tree} {
    switch -- [lindex $tree 0] {
        var {
            return [lindex $tree 1]
        }
        or {
            return [join [lmap child [lrange $tree 1 end] {expression $child}] " | "]
        }
        and {
            set parts [lmap child [lrange $tree 1 end] {
                expr {[lindex $child 0] eq "or" ? "([expression $child])" : [expression $child]}
            }]
            return [join $parts " & "]
        }
    }
    error "acorn: bad network tree '$tree'"
}

# The cell's leakage in nW with each input vector equally likely, from its
# states as {when value} pairs: a vector that holds has two states, Z high and
# Z low, named by a last term Z or !Z, which are averaged first.
proc acorn::liberty::mean_leakage {cell states} {
    if {[llength $states] == 0 || [llength $states] % 2} {
        error "acorn: $cell has no leakage states, or one without its value"
    }
    set vectors [dict create]
    foreach {when value} $states {
        number $value
        regsub {&!?Z$} $when {} vector
        dict lappend vectors $vector $value
    }
    set total 0.0
    dict for {vector values} $vectors {
        if {[llength $values] > 2} {
            error "acorn: $cell has [llength $values] leakage states for the vector $vector"
        }
        set total [expr {$total + [::tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    expr {$total / [dict size $vectors]}
}

# max_capacitance is the last load of the grid, which is cut so that no
# transition table reaches max_transition at or below it: an entry past it
# stops the writer.
proc acorn::liberty::check_transitions {data} {
    variable max_transition
    set cell [dict get $data cell]
    set slews [dict get $data slews]
    set loads [dict get $data loads]
    foreach pin [dict get $data pins] {
        foreach {arc kind} {data rise_transition null fall_transition} {
            set row 0
            foreach line [dict get $data arcs $pin $arc slew] {
                set column 0
                foreach value $line {
                    if {$value > $max_transition} {
                        error "acorn: $cell $kind of $pin reaches [format %.5g $value] ns at [format %.4g [lindex $slews $row]] ns and [format %.4g [lindex $loads $column]] pF, past the max_transition of [number $max_transition] ns at or below max_capacitance [number [lindex $loads end]] pF"
                    }
                    incr column
                }
                incr row
            }
        }
    }
}

proc acorn::liberty::cell {data} {
    variable max_transition
    check_transitions $data
    set cell [dict get $data cell]
    set definition [acorn::network::definition $::root [dict get $data gate]]
    set pins [dict get $data pins]
    set slews [dict get $data slews]
    set loads [dict get $data loads]

    set lines [list "    cell (\"$cell\") \{" \
        "        area : [number [dict get $data area]];"]
    lappend lines "        cell_leakage_power : [number [mean_leakage $cell [dict get $data leakage]]];"
    foreach {when value} [dict get $data leakage] {
        lappend lines "        leakage_power () \{" \
            "            value : [number $value];" \
            "            when : \"$when\";" \
            "        \}"
    }
    lappend lines \
        "        pg_pin (\"VPWR\") \{" \
        "            pg_type : \"primary_power\";" \
        "            voltage_name : \"VPWR\";" \
        "        \}" \
        "        pg_pin (\"VGND\") \{" \
        "            pg_type : \"primary_ground\";" \
        "            voltage_name : \"VGND\";" \
        "        \}"
    if {[acorn::network::holds $definition]} {
        set rows [statetable $definition]
        lappend lines "        statetable (\"[join $pins { }]\", \"IQ\") \{" \
            "            table : \"[join $rows ", \\\n                     "]\";" \
            "        \}" \
            "        pin (\"IQ\") \{" \
            "            direction : \"internal\";" \
            "            internal_node : \"IQ\";" \
            "        \}"
    }

    foreach pin $pins {
        set capacitance [dict get $data capacitance $pin]
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "            max_transition : [number $max_transition];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "        \}"
    }

    # A holding Z takes function rather than state_function, because OpenSTA
    # leaves an output that carries only a state_function without a function.
    lappend lines "        pin (\"Z\") \{" \
        "            direction : \"output\";" \
        "            function : \"[output_function $definition]\";" \
        "            max_capacitance : [number [lindex $loads end]];" \
        "            max_transition : [number $max_transition];" \
        "            power_down_function : \"(!VPWR + VGND)\";" \
        "            related_power_pin : \"VPWR\";" \
        "            related_ground_pin : \"VGND\";"
    foreach pin $pins {
        set arcs [dict get $data arcs $pin]
        lappend lines "            internal_power () \{" \
            "                related_pin : \"$pin\";" \
            [table rise_power energy_7x7 $slews $loads [dict get $arcs data energy] 16] \
            [table fall_power energy_7x7 $slews $loads [dict get $arcs null energy] 16] \
            "            \}"
    }
    foreach pin $pins {
        set arcs [dict get $data arcs $pin]
        foreach {arc type delay slew} {
            data combinational_rise cell_rise rise_transition
            null combinational_fall cell_fall fall_transition
        } {
            lappend lines "            timing () \{" \
                "                related_pin : \"$pin\";" \
                "                timing_sense : \"positive_unate\";" \
                "                timing_type : \"$type\";" \
                [table $delay delay_7x7 $slews $loads [dict get $arcs $arc delay] 16] \
                [table $slew delay_7x7 $slews $loads [dict get $arcs $arc slew] 16] \
                "            \}"
        }
    }
    lappend lines "        \}" "    \}"
    join $lines \n
}

proc acorn::liberty::library {corner cells} {
    variable max_transition
    set name [name $corner]
    set setting [acorn::spice::corner $corner]
    set vdd [dict get $setting vdd]
    set temp [dict get $setting temp]
    set conditions [string range $name [string length acorn_] end]
    set index "\"1, 2, 3, 4, 5, 6, 7\""
    set lines [list \
        "/* generated by char/liberty.tcl from char/characterise.tcl runs on the extracted netlists; do not edit */" \
        "library (\"$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    default_max_transition : [number $max_transition];" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_inout_pin_cap : 0;" \
        "    default_cell_leakage_power : 0;" \
        "    default_fanout_load : 1;" \
        "    nom_process : 1;" \
        "    nom_temperature : [number $temp];" \
        "    nom_voltage : [number $vdd];" \
        "    default_operating_conditions : \"$conditions\";" \
        "    operating_conditions (\"$conditions\") \{" \
        "        process : 1;" \
        "        temperature : [number $temp];" \
        "        voltage : [number $vdd];" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    voltage_map (\"VPWR\", [number $vdd]);" \
        "    voltage_map (\"VGND\", 0);" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    lu_table_template (\"delay_7x7\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ($index);" \
        "        index_2 ($index);" \
        "    \}" \
        "    power_lut_template (\"energy_7x7\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ($index);" \
        "        index_2 ($index);" \
        "    \}"]
    foreach data $cells {
        if {[dict get $data corner] ne $corner} {
            error "acorn: [dict get $data cell] was characterised at [dict get $data corner], not $corner"
        }
        lappend lines [cell $data]
    }
    lappend lines "\}"
    join $lines \n
}

# a characterisation result, as written by char/characterise.tcl
proc acorn::liberty::read_result {path} {
    if {![file exists $path]} {
        error "acorn: no characterisation result $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set data [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} size] || $size != 2} {
            error "acorn: $path has a garbled line '[string range $line 0 40]'"
        }
        dict set data {*}$line
    }
    foreach key {cell gate corner pins slews loads area leakage capacitance arcs} {
        if {![dict exists $data $key]} {
            error "acorn: $path has no '$key'"
        }
    }
    return $data
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "liberty: usage: liberty.tcl CORNER OUTPUT RESULT..."
        exit 2
    }
    set arguments [lassign $argv corner output]
    if {[catch {
        set cells [lmap path $arguments {acorn::liberty::read_result $path}]
        set text [acorn::liberty::library $corner $cells]
    } message]} {
        puts stderr $message
        exit 1
    }
    file mkdir [file dirname $output]
    set handle [open $output.tmp w]
    puts $handle $text
    close $handle
    file rename -force $output.tmp $output
}
