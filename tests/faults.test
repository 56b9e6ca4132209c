source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# fault patches named by the sign-off configuration, in their order there
proc fault_patches {configuration} {
    set text [read_file $configuration]
    set patches {}
    foreach {- path} [regexp -all -inline -line {^patch\s*=\s*"([^"]+)"\s*$} $text] {
        if {$path ni $patches} {
            lappend patches $path
        }
    }
    if {[llength $patches] == 0} {
        error "$configuration names no fault patch"
    }
    return $patches
}

# {status output} of a dry run of a patch on the project's tree
proc dry_run {patch} {
    set status [catch {exec patch -p1 --dry-run --force -d $::root -i $patch 2>@1} output]
    list $status $output
}

# A fault patch must say what it is in its first line, and must apply to the
# tree as it stands, or the faults check replays nothing.
proc check_patch {patch} {
    if {![file exists $patch]} {
        error "[file tail $patch] does not exist"
    }
    set first [lindex [split [read_file $patch] \n] 0]
    if {![string match "Deliberate test bug*" $first]} {
        error "[file tail $patch] does not begin with 'Deliberate test bug'"
    }
    lassign [dry_run $patch] status output
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    if {$status || [regexp -line {FAILED|malformed|can't find file|Reversed} $output]} {
        error "[file tail $patch] does not apply: [lindex $lines end]"
    }
    return ok
}

set configuration [file join $root signoff acorn.toml]

test faults-listed {the configuration names every patch in tests/faults} {
    set named [lsort [lmap path [fault_patches $configuration] {file tail $path}]]
    set present [lsort [lmap path [glob -directory [file join $root tests faults] *.patch] {file tail $path}]]
    expr {$named eq $present ? "same" : "named $named, present $present"}
} same

foreach patch [fault_patches $configuration] {
    test apply-[file rootname [file tail $patch]] "$patch says it is a test bug and applies to the tree" {
        check_patch [file join $root $patch]
    } ok
}

test apply-stale {a patch whose context is gone fails} -body {
    check_patch [file join $cases faults stale_context.patch]
} -returnCodes error -result {stale_context.patch does not apply: 1 out of 1 hunk FAILED}

test apply-unmarked {a patch without the first line fails} -body {
    check_patch [file join $cases faults unmarked.patch]
} -returnCodes error -result {unmarked.patch does not begin with 'Deliberate test bug'}

test apply-garbled {a garbled patch fails} -body {
    check_patch [file join $cases faults garbled.patch]
} -returnCodes error -match glob -result {garbled.patch does not apply: *}

test apply-missing {a missing patch fails} -body {
    check_patch [file join $cases faults absent.patch]
} -returnCodes error -result {absent.patch does not exist}

test listed-none {a configuration that names no patch fails} -body {
    fault_patches [file join $cases faults no_faults.toml]
} -returnCodes error -match glob -result {*no_faults.toml names no fault patch}

cleanupTests
