namespace eval acorn::session {
    # ngspice reads commands from its standard input after -p; tests put a
    # stand-in here
    variable command {ngspice -p}
}

# ports of the netlist's cell, in order
proc acorn::session::ports {netlist cell} {
    if {![file exists $netlist]} {
        error "acorn: no netlist $netlist"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports] && $name eq $cell} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "acorn: $netlist holds no subcircuit $cell"
}

# the state node, named zb in the schematic and in any case by extraction
proc acorn::session::state_node {netlist cell} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string equal -nocase $word zb]} {
                return $word
            }
        }
    }
    error "acorn: $netlist has no net Zb in $cell"
}

# Deck of a session: the cell, a source for each input and the load on Z.
# The nodesets only choose which of a holding vector's two states an
# operating point finds; the leakage runs set them from the walk.
proc acorn::session::deck {cell netlist ports inputs corner} {
    set setting [acorn::spice::corner $corner]
    set vdd [dict get $setting vdd]
    set lines [list "* $cell at $corner, characterisation session" \
        [acorn::spice::models $corner] \
        ".include [file normalize $netlist]" \
        ".temp [dict get $setting temp]" \
        "vpwr VPWR 0 $vdd" \
        "vgnd VGND 0 0"]
    foreach port $ports {
        if {$port in $inputs || $port in {Z VPWR VGND}} continue
        error "acorn: $cell has a port $port that is neither an input, Z nor a supply"
    }
    foreach port [concat $inputs Z VPWR VGND] {
        if {$port ni $ports} {
            error "acorn: $cell in $netlist has no port $port"
        }
    }
    foreach pin $inputs {
        lappend lines "v[string tolower $pin] $pin 0 pwl(0 0 1 0)"
    }
    lappend lines "cload Z 0 0.5f" "xdut [join $ports { }] $cell" \
        ".param zset=0 zbset=$vdd" \
        ".nodeset v(Z)=\{zset\} v(xdut.[state_node $netlist $cell])=\{zbset\}" ".end"
    join $lines \n
}

proc acorn::session::start {folder deck} {
    variable command
    acorn::spice::prepare $folder session.sp $deck
    set here [pwd]
    cd $folder
    set status [catch {open "|$command session.sp 2>@1" r+} channel]
    cd $here
    if {$status} {
        error "acorn: ngspice did not start in $folder: $channel"
    }
    fconfigure $channel -buffering line
    set log [open [file join $folder session.log] w]
    set session [dict create channel $channel log $log folder $folder count 0]
    ask session {}
    return $session
}

# A session on a cell's extracted netlist, with the characteriser pointed at
# the cell's state node
proc acorn::session::open_cell {folder cell netlist pins corner} {
    set ports [ports $netlist $cell]
    set ::acorn::char::state_node [state_node $netlist $cell]
    start $folder [deck $cell $netlist $ports $pins $corner]
}

# Send commands and read up to a marker. ngspice echoes each command after
# its prompt, so the marker counts only on a line of its own.
proc acorn::session::ask {sessionVar commands} {
    upvar 1 $sessionVar session
    dict incr session count
    set marker "@@acorn[dict get $session count]"
    set channel [dict get $session channel]
    set log [dict get $session log]
    if {[catch {
        foreach command $commands {puts $channel $command}
        puts $channel "echo $marker"
    } message]} {
        error "acorn: ngspice stopped in [dict get $session folder], see session.log"
    }
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {[string trim $line] eq $marker} {
            return $lines
        }
        lappend lines $line
    }
    flush $log
    error "acorn: ngspice stopped in [dict get $session folder], see session.log"
}

proc acorn::session::stop {sessionVar} {
    upvar 1 $sessionVar session
    set channel [dict get $session channel]
    catch {puts $channel quit}
    catch {close $channel}
    close [dict get $session log]
}

# Measurements of one run: "m_name = value" lines. A measure that ngspice
# could not make is listed under "failed", for the caller to report after
# its own checks; an ngspice error or a value that is no number stops here.
proc acorn::session::measures {lines where} {
    set values [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.?meas\S*\s+\S+\s+(m_\w+)\s.*failed} $line -> name]
            || [regexp -nocase {^\s*Error:\s*measure\s+(m_\w+)\M} $line -> name]} {
            set name [string tolower $name]
            if {![dict exists $values failed] || $name ni [dict get $values failed]} {
                dict lappend values failed $name
            }
            continue
        }
        if {[regexp {^\s*Error\M} $line] || [regexp {^\s*ngspice\s+\d+\s*->\s*Error} $line]} {
            error "acorn: ngspice error in $where: [string trim $line]"
        }
        if {![regexp {^\s*(m_\w+)\s*=\s*(\S+)} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "acorn: measurement $name reads '$value' in $where"
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

# every measurement made, and each of those named
proc acorn::session::complete {values names where} {
    if {[dict exists $values failed]} {
        error "acorn: measurement [lindex [dict get $values failed] 0] failed in $where"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "acorn: $where has no measurement $name"
        }
    }
    return $values
}
