set here [file normalize [file dirname [info script]]]

# Cases that fail today and stay in until the cause is fixed
set listed_misses {}

set passed 0
set failed 0
set unlisted 0
foreach path [lsort [glob -directory $here *_test.tcl]] {
    set suite [file rootname [file tail $path]]
    set status 0
    if {[catch {exec tclsh $path 2>@1} output options]} {
        set status 1
    }
    set ended 0
    foreach line [split $output \n] {
        if {[regexp {^pass (\S+)} $line -> name]} {
            incr passed
            puts $line
            if {$name in $listed_misses} {
                puts "  note: $name is listed as a miss but passed"
            }
        } elseif {[regexp {^FAIL (\S+?):} $line -> name]} {
            incr failed
            if {$name in $listed_misses} {
                puts "miss [string range $line 5 end]"
            } else {
                incr unlisted
                puts $line
            }
        } elseif {$line eq "end $suite"} {
            set ended 1
        } elseif {[string trim $line] ne ""} {
            puts "  $line"
        }
    }
    if {$status || !$ended} {
        incr failed
        incr unlisted
        puts "FAIL $suite: the test file stopped early (exit status $status)"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
