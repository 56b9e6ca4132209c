namespace eval acorn::spice {
    # ngspice in batch mode; tests put a stand-in here
    variable batch {ngspice -b}
    variable corners {
        tt {process tt vdd 1.8 temp 25}
        ss {process ss vdd 1.6 temp 100}
    }
}

proc acorn::spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "acorn: unknown corner '$name' (corners: [join [dict keys $corners] {, }])"
    }
    dict get $corners $name
}

proc acorn::spice::models {name} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "acorn: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $library]} {
        error "acorn: no sky130A models under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return ".lib $library [dict get [corner $name] process]"
}

# a run folder with its deck and one ngspice thread
proc acorn::spice::prepare {folder name deck} {
    file mkdir $folder
    set handle [open [file join $folder $name] w]
    puts $handle $deck
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    close $handle
}

# Run one deck in its own folder with one ngspice thread. The deck prints
# "name = value" lines; they come back as a dict. A run that fails, or a
# measurement that ngspice could not make, stops with one line.
proc acorn::spice::run {folder deck} {
    prepare $folder deck.sp $deck
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$acorn::spice::batch deck.sp 2>@1} output]
    cd $here
    set handle [open [file join $folder run.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        error "acorn: ngspice failed on [file join $folder deck.sp], see run.log"
    }
    parse $output [file join $folder run.log]
}

# measurements are named m_...; ngspice prints "m_name = value ..." or
# "m_name = failed"
proc acorn::spice::parse {output where} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*\.meas\S*\s+\S+\s+(m_[A-Za-z0-9_]*)\s.*failed} $line -> name]} {
            error "acorn: measurement [string tolower $name] failed in $where"
        }
        if {![regexp {^\s*(m_[A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "acorn: measurement $name failed in $where"
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

# every named measurement must be there
proc acorn::spice::require {values names where} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "acorn: measurement $name is missing from $where"
        }
    }
    return $values
}
