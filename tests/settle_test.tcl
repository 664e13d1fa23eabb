source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools records.tcl]
source [file join $test::root tools settle.tcl]

# SYNTHETIC RECORD
# Each phase is {p2 rise, p2 fall, p2e fall, final residue, step}. The residue starts at
# final + step when p2 rises and decays with 10 ns, so it reads step e^-4.5 off at 45 ns.
proc edge {t at rising} {
    set x [expr {($t - $at) / 1e-9 + 0.5}]
    set x [expr {min(1.0, max(0.0, $x))}]
    return [expr {$rising ? $x : 1.0 - $x}]
}

proc write_settle {path phases stop {columns {time p2 p2e vres}}} {
    set vdd 1.8
    set channel [open $path w]
    puts $channel [join [lmap c $columns {format %-16s $c}] ""]
    set count [expr {int(round($stop / 2e-10))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * 2e-10}]
        set p2 0.0
        set p2e 0.0
        set vres 0.0
        foreach phase $phases {
            lassign $phase rise fall early_fall final step
            if {$t >= $rise - 1e-9 && $t <= $fall + 1e-9} {
                set p2 [expr {$vdd * min([edge $t $rise 1], [edge $t $fall 0])}]
                set p2e [expr {$vdd * min([edge $t $rise 1], [edge $t $early_fall 0])}]
            }
            if {$t >= $rise} {
                set vres [expr {$final + $step * exp(-($t - $rise) / 1e-8)}]
            }
        }
        set row [dict create time $t p2 $p2 p2e $p2e vres $vres]
        puts $channel [join [lmap c $columns {format " %.8e" [dict get $row $c]}] ""]
    }
    close $channel
}

set decay [expr {exp(-4.5)}]
set short {{52e-9 98e-9 97.5e-9 0.1 0.01} {152e-9 198e-9 197.3e-9 -0.1 0.01} {252e-9 298e-9 297.6e-9 0.2 0.01}}
set long_a {452e-9 1552e-9 1551e-9 0.5 0.072}
set long_b {1752e-9 2852e-9 2851e-9 -0.5 -0.099}
set middle {{1652e-9 1698e-9 1697.4e-9 0.0 0.01}}
set early_rise 152e-9
set early_fall 197.3e-9
set folder [test::scratch]

# KNOWN ANSWERS
foreach {name phases worst} [list \
    negative_last [concat $short [list $long_a] $middle [list $long_b]] [expr {0.099 * $decay}] \
    negative_first [concat $short [list [lreplace $long_a 4 4 -0.099]] $middle [list [lreplace $long_b 4 4 0.072]]] [expr {0.099 * $decay}] \
    positive_worst [concat $short [list [lreplace $long_a 4 4 0.099]] $middle [list [lreplace $long_b 4 4 -0.072]]] [expr {0.099 * $decay}]] {
    set case [file join $folder $name]
    file mkdir $case
    write_settle [file join $case settle.txt] $phases 3e-6
    set result [test::post settle_post.tcl $case]
    test::figure ${name}_error $result error_mv [expr {$worst * 1e3}] 0.005
    test::figure ${name}_p2_to_p2e $result p2_to_p2e_ns [expr {($early_fall - $early_rise) * 1e9}] 0.01
}

# Reading at the p2e fall (48 ns here) instead of 45 ns would report 0.81 mV, not 1.10 mV.
set case [file join $folder late_p2e]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short \
    [list [lreplace $long_a 1 2 [expr {52e-9 + 452e-9 + 1e-6}] 500e-9]] \
    [list [lreplace $long_b 1 2 [expr {1752e-9 + 1e-6 + 50e-9}] 1800e-9]]] 3e-6
set result [test::post settle_post.tcl $case]
test::figure late_p2e_error $result error_mv [expr {0.099 * $decay * 1e3}] 0.005
test::figure late_p2e_timing $result p2_to_p2e_ns 45.3 0.01

# The shortest early phase comes last here, after the 45.3 ns one
set case [file join $folder shortest_last]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short [list $long_a] \
    [list [lreplace [lindex $middle 0] 2 2 1697.1e-9]] [list $long_b]] 3e-6
test::figure shortest_last_timing [test::post settle_post.tcl $case] p2_to_p2e_ns 45.1 0.01

# A phase still high when the record ends counts once it has lasted 1 us
set case [file join $folder open_end]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short [list $long_a] [list {1752e-9 4e-6 4e-6 -0.5 -0.099}]] 2.8e-6
test::figure open_end_error [test::post settle_post.tcl $case] error_mv [expr {0.099 * $decay * 1e3}] 0.005

# BAD RECORDS
set case [file join $folder one_long_phase]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short [list $long_a]] 1.7e-6
test::post_fails one_long_phase settle_post.tcl $case

set case [file join $folder missing_column]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short [list $long_a $long_b]] 3e-6 {time p2 vres}
test::post_fails missing_column settle_post.tcl $case

set case [file join $folder garbled]
file mkdir $case
file copy [file join $folder negative_last settle.txt] $case
set path [file join $case settle.txt]
set channel [open $path a]
puts $channel " 3.00010000e-06 1.8 nan 0.1"
close $channel
test::post_fails garbled settle_post.tcl $case

set case [file join $folder no_clock]
file mkdir $case
write_settle [file join $case settle.txt] {} 3e-6
test::post_fails no_clock settle_post.tcl $case

test::post_fails missing_file settle_post.tcl [file join $folder nothing_here]

test::done
