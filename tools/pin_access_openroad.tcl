# usage: [ACORN_LEF=FOLDER] [ACORN_CELLS="CELL ..."] [ACORN_REPORT=FILE] openroad -exit -no_init tools/pin_access_openroad.tcl
set status 0
if {[catch {
    source [file join [file dirname [file dirname [file normalize [info script]]]] tcl acorn.tcl]

    namespace eval pa {
        variable nets 0
    }

    proc pa::setting {key default} {
        if {[info exists ::env($key)] && $::env($key) ne ""} {
            return $::env($key)
        }
        return $default
    }

    proc pa::dbu {um} {
        expr {round($um * [[[ord::get_db] getTech] getDbUnitsPerMicron])}
    }

    # the orientations that a macro's SYMMETRY allows
    proc pa::orients {master} {
        set found R0
        if {[$master getSymmetryX]} {
            lappend found MX
        }
        if {[$master getSymmetryY]} {
            lappend found MY
        }
        if {[$master getSymmetryX] && [$master getSymmetryY]} {
            lappend found R180
        }
        return $found
    }

    # A LEF that fails to parse only leaves an ODB message id in the Tcl
    # error, so the file name is put back into the line.
    proc pa::read_cells {folder cells} {
        if {![file isdirectory $folder]} {
            error "no LEF folder $folder"
        }
        if {$cells eq ""} {
            set paths [lsort [glob -nocomplain -directory $folder *.lef]]
            if {[llength $paths] == 0} {
                error "no LEF files in $folder"
            }
        } else {
            set paths {}
            foreach cell $cells {
                set path [file join $folder $cell.lef]
                if {![file isfile $path]} {
                    error "no LEF for $cell in $folder"
                }
                lappend paths $path
            }
        }
        set db [ord::get_db]
        set masters {}
        foreach path $paths {
            set before [llength [$db getLibs]]
            if {[catch {read_lef $path} message]} {
                error "[file tail $path] could not be read ($message)"
            }
            set libs [lrange [$db getLibs] $before end]
            set count 0
            foreach lib $libs {
                foreach master [$lib getMasters] {
                    lappend masters $master
                    incr count
                }
            }
            if {$count == 0} {
                error "[file tail $path] holds no macro"
            }
        }
        return $masters
    }

    # The block has a margin of two met2 pitches at the sides and of one
    # slice below and above.  Leaf cells share two rows, the lower one R0 and
    # the upper one MX, as the slices stack them; taller macros go above.
    proc pa::build {masters} {
        set db [ord::get_db]
        set tech [$db getTech]
        set pitch [dbu [acorn::rules::get m2_pitch]]
        set height [dbu [acorn::rules::height]]
        set gap [expr {2 * $pitch}]

        set lib [odb::dbLib_create $db acorn_rows $tech]
        set site [odb::dbSite_create $lib slice]
        $site setWidth $pitch
        $site setHeight $height
        $site setClass CORE
        set chip [odb::dbChip_create $db $tech]
        set block [odb::dbBlock_create $chip acorn_pin_access]

        set upright {}
        set flipped {}
        set tall {}
        foreach master $masters {
            foreach orient [orients $master] {
                if {[$master getHeight] != $height} {
                    lappend tall [list $master $orient]
                } elseif {$orient in {R0 MY}} {
                    lappend upright [list $master $orient]
                } else {
                    lappend flipped [list $master $orient]
                }
            }
        }

        set right 0
        set rows [list $height $upright [expr {2 * $height}] $flipped]
        foreach {y placed} $rows {
            set x $gap
            foreach item $placed {
                lassign $item master orient
                place $block $master $orient $x $y
                set step [expr {(([$master getWidth] + $pitch - 1) / $pitch) * $pitch}]
                incr x [expr {$step + $gap}]
            }
            set right [expr {max($right, $x)}]
        }
        set y [expr {3 * $height}]
        foreach item $tall {
            lassign $item master orient
            place $block $master $orient $gap $y
            set step [expr {(([$master getHeight] + $height - 1) / $height) * $height}]
            incr y $step
            set right [expr {max($right, 2 * $gap + [$master getWidth])}]
        }
        set top [expr {$y + $height}]

        set sites [expr {($right - 2 * $gap) / $pitch}]
        odb::dbRow_create $block slice_r0 $site $gap $height R0 HORIZONTAL $sites $pitch
        odb::dbRow_create $block slice_mx $site $gap [expr {2 * $height}] MX HORIZONTAL $sites $pitch
        $block setDieArea [odb::new_Rect 0 0 $right $top]
        return $block
    }

    # one net for each signal pin, so that pin access does not skip it
    proc pa::place {block master orient x y} {
        variable nets
        set inst [odb::dbInst_create $block $master [$master getName]_$orient]
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        foreach iterm [$inst getITerms] {
            if {[[$iterm getMTerm] getSigType] in {POWER GROUND}} continue
            set net [odb::dbNet_create $block net[incr nets]]
            $iterm connect $net
        }
    }

    # template tracks on met1 to met3, the kit's own on li1, met4 and met5
    proc pa::tracks {} {
        set m1 [list [acorn::rules::get m1_pitch] [acorn::rules::get m1_offset]]
        set m2 [list [acorn::rules::get m2_pitch] [acorn::rules::get m2_offset]]
        set m3 [list [acorn::rules::get m3_pitch] [acorn::rules::get m3_offset]]
        make_tracks li1
        foreach {layer across along} [list met1 $m2 $m1 met2 $m2 $m1 met3 $m2 $m3] {
            make_tracks $layer -x_pitch [lindex $across 0] -x_offset [lindex $across 1] \
                -y_pitch [lindex $along 0] -y_offset [lindex $along 1]
        }
        make_tracks met4
        make_tracks met5
    }

    # DRT-0073 stops an instance at its first pin with no access point, so
    # that pin is disconnected and pin access runs again until none is left.
    proc pa::run {block logPath} {
        set handle [open $logPath w]
        try {
            return [rounds $block $handle $logPath]
        } finally {
            close $handle
        }
    }

    proc pa::rounds {block handle logPath} {
        set missing [dict create]
        set instances [llength [$block getInsts]]
        set limit [expr {[llength [$block getNets]] + 1}]
        for {set round 1} {$round <= $limit} {incr round} {
            set log ""
            set failed [catch {tee -quiet -variable log {pin_access -verbose 1}} message]
            puts $handle "# round $round\n$log"
            if {![regexp {Number of unique instances = (\d+)} $log -> unique]} {
                error "pin access printed no count of unique instances (see $logPath)"
            }
            if {$unique != $instances} {
                error "pin access merged $instances instances into $unique unique ones, so their results cannot be told apart"
            }
            if {!$failed} {
                if {![regexp {Complete pin access} $log]} {
                    error "pin access returned without completing (see $logPath)"
                }
                return $missing
            }
            set found [regexp -all -inline {No access point for ([^/\s]+)/(\S+) \(} $log]
            if {[llength $found] == 0} {
                error "pin access stopped with $message (see $logPath)"
            }
            foreach {- instName pin} $found {
                set inst [$block findInst $instName]
                if {$inst eq "NULL" || [set iterm [$inst findITerm $pin]] eq "NULL"} {
                    error "pin access named $instName/$pin, which is not in the block"
                }
                dict lappend missing $instName $pin
                $iterm disconnect
            }
        }
        error "pin access still failed after $limit rounds (see $logPath)"
    }

    # Every pin still connected must own an access point, because pin access
    # keeps them per master pin and not per instance.
    proc pa::check_points {block} {
        set owned [dict create]
        foreach point [$block getAccessPoints] {
            set mterm [[$point getMPin] getMTerm]
            dict set owned [[$mterm getMaster] getName]/[$mterm getName] 1
        }
        foreach inst [$block getInsts] {
            foreach iterm [$inst getITerms] {
                if {[$iterm getNet] eq "NULL"} continue
                set key [[$inst getMaster] getName]/[[$iterm getMTerm] getName]
                if {![dict exists $owned $key]} {
                    error "pin access reported no error but stored no access point for $key"
                }
            }
        }
    }

    proc pa::report {masters missing} {
        set lines [list [format "%-12s %-6s %5s %10s  %s" cell orient pins no_access pins_without_access]]
        set placed 0
        set distinct [dict create]
        foreach master $masters {
            set cell [$master getName]
            set pins 0
            foreach mterm [$master getMTerms] {
                if {[$mterm getSigType] ni {POWER GROUND}} {
                    incr pins
                }
            }
            foreach orient [orients $master] {
                set without {}
                if {[dict exists $missing ${cell}_$orient]} {
                    set without [lsort [dict get $missing ${cell}_$orient]]
                }
                foreach pin $without {
                    dict set distinct $cell/$pin 1
                }
                incr placed [llength $without]
                set line [format "%-12s %-6s %5d %10d  %s" $cell $orient $pins [llength $without] [join $without " "]]
                lappend lines [string trimright $line]
            }
        }
        lappend lines "openroad_no_access_placed = $placed"
        lappend lines "openroad_no_access = [dict size $distinct]"
        join $lines \n
    }

    set root $acorn::root
    set folder [file normalize [pa::setting ACORN_LEF [file join $root lef]]]
    set cells [pa::setting ACORN_CELLS ""]
    set reportPath [file normalize [pa::setting ACORN_REPORT [file join $root build pin_openroad report.txt]]]
    set scratch [file dirname $reportPath]
    file mkdir $scratch

    set techLef [file join [acorn::kit_folder] libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    if {![file isfile $techLef]} {
        error "no technology LEF $techLef"
    }
    read_lef $techLef
    set masters [pa::read_cells $folder $cells]

    set block [pa::build $masters]
    pa::tracks
    write_def [file join $scratch pin_access.def]

    # pin access runs over unique instances, one thread each
    if {![catch {exec nproc} cores] && [string is integer -strict $cores]} {
        set_thread_count $cores
    }

    # routing on the template's layers
    set_routing_layers -signal met1-met3
    set missing [pa::run $block [file join $scratch pin_access.log]]
    pa::check_points $block

    set text [pa::report $masters $missing]
    set handle [open $reportPath w]
    puts $handle $text
    close $handle
    puts $text
} message]} {
    puts stderr "pin_access_openroad: $message"
    set status 1
}
exit $status
