source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set stored [file join $cases pin_openroad]

# An OpenROAD run of the script; returns {status lines}.  OpenROAD sends
# the Tcl stderr channel to its log on stdout, so the two are read as one.
# Pin access on fa4 alone takes about 100 s, so the committed LEFs are run
# for the drawn leaf cells only.
proc run_openroad {name folder {cells ""}} {
    set out [scratch_dir pin_openroad-$name]
    set command [list env ACORN_LEF=$folder ACORN_CELLS=$cells ACORN_REPORT=[file join $out report.txt] \
        openroad -exit -no_init [file join $::root tools pin_access_openroad.tcl]]
    set status [catch {exec {*}$command 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $status $lines
}

set committed [run_openroad committed [file join $root lef] $acorn::drawn]

test pin-openroad-1 {the committed leaf LEFs end with a count line holding a number} {
    lassign $committed status lines
    list $status [regexp {^openroad_no_access = \d+$} [lindex $lines end]]
} {0 1}

test pin-openroad-2 {every drawn cell is reported in R0 and MX} {
    lassign $committed status lines
    set missing {}
    foreach cell $acorn::drawn {
        foreach orient {R0 MX} {
            if {[lsearch -regexp $lines "^$cell +$orient "] < 0} {
                lappend missing $cell/$orient
            }
        }
    }
    list $status $missing
} {0 {}}

test pin-openroad-3 {a narrow pin and a pin boxed in by OBS have no access point in any orientation} {
    lassign [run_openroad no_access [file join $stored no_access]] status lines
    list $status {*}[lmap line [lrange $lines end-5 end] {join $line " "}]
} {0 {x_1 R0 3 2 A B} {x_1 MX 3 2 A B} {x_1 MY 3 2 A B} {x_1 R180 3 2 A B} {openroad_no_access_placed = 8} {openroad_no_access = 2}}

test pin-openroad-4 {a garbled LEF stops the script with one line naming it} {
    lassign [run_openroad garbled [file join $stored garbled]] status lines
    list $status [lindex $lines end]
} {1 {pin_access_openroad: x_1.lef could not be read (ODB-0292)}}

test pin-openroad-5 {a missing LEF folder stops the script} {
    set folder [file join [scratch_dir pin_openroad-none] lef]
    lassign [run_openroad missing $folder] status lines
    list $status [lindex $lines end]
} [list 1 "pin_access_openroad: no LEF folder [file join $root build tests pin_openroad-none lef]"]

test pin-openroad-6 {a cell without a LEF in the folder stops the script} {
    lassign [run_openroad unknown [file join $root lef] th99_1] status lines
    list $status [lindex $lines end]
} [list 1 "pin_access_openroad: no LEF for th99_1 in [file join $root lef]"]

cleanupTests
