source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools records.tcl]
source [file join $test::root tools replica.tcl]

set pi [expr {acos(-1.0)}]

# SYNTHETIC RECORD
# Each cell answers both steps like a second-order loop of damping zeta at 30 MHz, which
# overshoots by exp(-pi zeta / sqrt(1 - zeta^2)).
proc second_order {t zeta} {
    if {$t <= 0} {
        return 0.0
    }
    set omega [expr {2.0 * $::pi * 30e6}]
    set damped [expr {$omega * sqrt(1.0 - $zeta * $zeta)}]
    return [expr {1.0 - exp(-$zeta * $omega * $t) * (cos($damped * $t)
        + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($damped * $t))}]
}

proc overshoot {zeta} {
    return [expr {100.0 * exp(-$::pi * $zeta / sqrt(1.0 - $zeta * $zeta))}]
}

# zetas: {rising falling} for each of the three cells
proc write_record {folder zetas {columns {time mdac1 mdac2 mdac3}} {size 4e-3}} {
    set lines [list [join $columns " "]]
    for {set n 0} {$n <= 5000} {incr n} {
        set t [expr {$n * 2e-10}]
        set row [list $t]
        foreach pair $zetas base {0.61 0.62 0.63} {
            lassign $pair rising falling
            lappend row [expr {$base + $size * ([second_order [expr {$t - 400e-9}] $rising]
                - [second_order [expr {$t - 700e-9}] $falling])}]
        }
        lappend lines [join [lmap value [lrange $row 0 [expr {[llength $columns] - 1}]] {format %.9e $value}] " "]
    }
    test::write [file join $folder replica.txt] [join $lines \n]\n
    test::write [file join $folder replica_steps.txt] "400e-9 700e-9 1e-6\n"
}

set folder [test::scratch]

# KNOWN ANSWERS
foreach {name zetas worst} {
    mdac1_rising  {{0.45 0.7} {0.6 0.6} {0.8 0.8}} 0.45
    mdac3_falling {{0.7 0.7} {0.6 0.65} {0.8 0.5}} 0.5
    mdac2_only    {{0.9 0.9} {0.55 0.9} {0.9 0.9}} 0.55
} {
    set case [file join $folder $name]
    write_record $case $zetas
    test::figure $name [test::post replica_post.tcl $case] overshoot_pct [overshoot $worst] 0.05
}

# A response without overshoot reads zero
set case [file join $folder overdamped]
write_record $case {{0.95 0.95} {0.95 0.95} {0.95 0.95}}
test::figure overdamped [test::post replica_post.tcl $case] overshoot_pct [overshoot 0.95] 0.05

# BAD RECORDS
set case [file join $folder ringing]
write_record $case {{0.6 0.6} {0.02 0.6} {0.6 0.6}}
test::post_fails ringing replica_post.tcl $case

set case [file join $folder no_response]
write_record $case {{0.6 0.6} {0.6 0.6} {0.6 0.6}} {time mdac1 mdac2 mdac3} 1e-4
test::post_fails no_response replica_post.tcl $case

set case [file join $folder missing_column]
write_record $case {{0.6 0.6} {0.6 0.6} {0.6 0.6}} {time mdac1 mdac2}
test::post_fails missing_column replica_post.tcl $case

set case [file join $folder missing_steps]
write_record $case {{0.6 0.6} {0.6 0.6} {0.6 0.6}}
file delete [file join $case replica_steps.txt]
test::post_fails missing_steps replica_post.tcl $case

set case [file join $folder steps_outside]
write_record $case {{0.6 0.6} {0.6 0.6} {0.6 0.6}}
test::write [file join $case replica_steps.txt] "400e-9 700e-9 2e-6\n"
test::post_fails steps_outside replica_post.tcl $case

set case [file join $folder garbled]
write_record $case {{0.6 0.6} {0.6 0.6} {0.6 0.6}}
test::write [file join $case replica_steps.txt] "400e-9 7OOe-9 1e-6\n"
test::post_fails garbled replica_post.tcl $case

test::done
