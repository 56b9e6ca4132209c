# Stand-in for ngspice -b in tests/hold_margin.test: "fail" exits 1 as a
# crashed run does, "error" prints an ngspice error and exits 0.
lassign $argv mode deck
switch -- $mode {
    fail {
        puts "ngspice stopped"
        exit 1
    }
    error {
        puts "Circuit: * deck"
        puts "Error: unknown subckt: th23_1"
        exit 0
    }
}
exit 2
