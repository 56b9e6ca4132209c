# Stand-in for ngspice -p in tests/char.test: answers echo, and answers each
# meas as the mode asks. crash leaves at the first tran.
set mode [lindex $argv 0]
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    switch -glob -- $line {
        "echo *" {puts [string range $line 5 end]}
        "quit" {exit 0}
        "tran *" {
            if {$mode eq "crash"} {
                puts "ngspice: segmentation fault"
                exit 139
            }
        }
        "meas *" {
            set name [lindex $line 2]
            switch -- $mode {
                failed {puts " $line failed!"}
                garbled {puts "$name = nan(ind)"}
                error {puts "Error: no such vector z"}
                default {puts "$name = 0.0"}
            }
        }
    }
}
