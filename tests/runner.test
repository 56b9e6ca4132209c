source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc run_all {misses} {
    set folder [file join $::cases runner]
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
        $folder [file join $folder $misses] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $status [lindex $lines end]
}

test runner-1 {a file with two failures, only the first listed, fails the run} {
    run_all misses.txt
} {1 {1 passed, 2 failed, 1 skipped}}

test runner-2 {the same file with both failures listed passes, and the skipped case is counted} {
    run_all misses_both.txt
} {0 {1 passed, 2 failed, 1 skipped}}

test runner-3 {a listed miss without a reason stops the run} {
    run_all misses_reasonless.txt
} {1 {all: misses_reasonless.txt line 1 lists 'first-wrong' with no reason}}

test runner-4 {a missing list of misses leaves every failure unexpected} {
    run_all no_such_file.txt
} {1 {1 passed, 2 failed, 1 skipped}}

cleanupTests
