# Stand-in for ngspice -p in tests/zb.test. Instance values come from a
# stored operating point (of th23_1 as xdut, or th12_1 as xth12_1), whatever
# the instance is called in the deck. Measures follow the held state: Z at
# VDD, zb at 1 mV, then 8.5 mV with the current on, and the flip after a given
# time in ns.
lassign $argv stored mode flip deck
fconfigure stdout -buffering line

set vdd 1.8
set handle [open $deck r]
foreach line [split [read $handle] \n] {
    regexp -nocase {^vpwr\s+\S+\s+\S+\s+(\S+)} $line -> vdd
}
close $handle

set values [dict create]
set handle [open $stored r]
foreach line [split [read $handle] \n] {
    if {[regexp {^@m\.[^.]+\.(\S+)\s*=\s*(\S+)} $line -> name value]} {
        dict set values $name $value
    }
}
close $handle

proc measure {name} {
    global vdd mode flip
    switch -glob -- $name {
        *_start {return 0.0}
        *_zbend {return 0.0085}
        *_zb {return 0.001}
        *_z - *_zend {return [expr {$mode eq "flipped" ? 0.0 : $vdd}]}
        m_flip {return ${flip}e-9}
    }
    return 0.0
}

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
            puts "$name = [measure $name]"
        }
        "print m_*" {
            foreach name [lrange $line 1 end] {
                puts "$name = [expr {[string match *_opz $name] ? $vdd : 1e-6}]"
            }
        }
        "print @*" {
            foreach item [lrange $line 1 end] {
                regexp {^@m\.[^.]+\.(.*)$} $item -> key
                if {![dict exists $values $key]} {
                    puts "Error: no such device or model name [lindex [split $item {[}] 0]"
                    continue
                }
                set value [dict get $values $key]
                if {$mode eq "garbled" && [string match *capbs* $key]} {
                    set value [string range $value 0 end-2]
                }
                puts "$item = $value"
            }
        }
    }
}
