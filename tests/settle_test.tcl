source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools records.tcl]
source [file join $test::root tools settle.tcl]

# SYNTHETIC RECORD
# Each phase is {p2 rise, p2 fall, p2e fall, final residue, step, ratios}. The residue starts at
# final + step when p2 rises and decays with 10 ns, so it reads step e^-4.5 off at 45 ns.
# Each output device in the ratios dict peaks at that multiple of its quiescent current 10 ns
# after the rise.
proc edge {t at rising} {
    set x [expr {($t - $at) / 1e-9 + 0.5}]
    set x [expr {min(1.0, max(0.0, $x))}]
    return [expr {$rising ? $x : 1.0 - $x}]
}

set quiescent {up_p 80e-6 up_n 82e-6 down_p 120e-6 down_n 118e-6}
set all_columns {time p2 p2e vres up_p up_n down_p down_n}

proc write_settle {path phases stop {columns {}}} {
    if {$columns eq ""} {
        set columns $::all_columns
    }
    set vdd 1.8
    set channel [open $path w]
    puts $channel [join [lmap c $columns {format %-16s $c}] ""]
    set count [expr {int(round($stop / 2e-10))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * 2e-10}]
        set row [dict create time $t p2 0.0 p2e 0.0 vres 0.0]
        dict for {device current} $::quiescent {
            dict set row $device $current
        }
        foreach phase $phases {
            lassign $phase rise fall early_fall final step ratios
            if {$t >= $rise - 1e-9 && $t <= $fall + 1e-9} {
                dict set row p2 [expr {$vdd * min([edge $t $rise 1], [edge $t $fall 0])}]
                dict set row p2e [expr {$vdd * min([edge $t $rise 1], [edge $t $early_fall 0])}]
            }
            if {$t >= $rise} {
                dict set row vres [expr {$final + $step * exp(-($t - $rise) / 1e-8)}]
            }
            if {$t >= $rise && $t <= $fall} {
                set bump [expr {exp(-pow(($t - $rise - 1e-8) / 4e-9, 2))}]
                dict for {device ratio} $ratios {
                    dict set row $device [expr {[dict get $::quiescent $device] * (1.0 + ($ratio - 1.0) * $bump)}]
                }
            }
        }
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

# An early phase that falls 44 ns after p2 rises moves the reading there, 1.22 mV rather than 1.10
set case [file join $folder early_p2e]
file mkdir $case
write_settle [file join $case settle.txt] [concat [lreplace $short 1 1 {152e-9 198e-9 196e-9 -0.1 0.01}] \
    [list $long_a] $middle [list $long_b]] 3e-6
set result [test::post settle_post.tcl $case]
test::figure early_p2e_error $result error_mv [expr {0.099 * exp(-4.4) * 1e3}] 0.005
test::figure early_p2e_timing $result p2_to_p2e_ns 44.0 0.01

# CLASS AB
# A positive phase is read on up_p and down_n, a negative one on up_n and down_p. The other
# two devices carry lower ratios, so reading the side that does not slew shows.
foreach {name positive negative expected} {
    pmos_lower      {up_p 2.5 down_n 3.0} {up_n 2.8 down_p 3.1} 2.5
    nmos_lower      {up_p 3.0 down_n 2.5} {up_n 3.1 down_p 2.8} 2.5
    negative_pmos   {up_p 3.0 down_n 3.2} {up_n 2.2 down_p 2.9} 2.2
    negative_nmos   {up_p 3.0 down_n 3.2} {up_n 2.9 down_p 2.3} 2.3
    other_side_low  {up_p 2.5 down_n 3.0 up_n 1.3 down_p 1.1} {up_n 2.6 down_p 2.7 up_p 1.05 down_n 1.15} 2.5
    other_side_high {up_p 2.5 down_n 3.0 up_n 4.0 down_p 4.0} {up_n 2.6 down_p 2.7 up_p 4.0 down_n 4.0} 2.5
} {
    set case [file join $folder classab_$name]
    file mkdir $case
    write_settle [file join $case settle.txt] [concat $short [list [concat $long_a [list $positive]]] \
        $middle [list [concat $long_b [list $negative]]]] 3e-6
    test::figure classab_$name [test::post settle_post.tcl $case] classab_ratio $expected 0.002
}

# Negative phase first
set case [file join $folder classab_negative_first]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short \
    [list [concat [lreplace $long_a 3 3 -0.5] [list {up_n 2.7 down_p 2.5 up_p 1.1}]]] \
    [list [concat [lreplace $long_b 3 3 0.5] [list {up_p 2.6 down_n 3.0 down_p 1.1}]]]] 3e-6
test::figure classab_negative_first [test::post settle_post.tcl $case] classab_ratio 2.5 0.002

# BAD RECORDS
set case [file join $folder one_long_phase]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short [list $long_a]] 1.7e-6
test::post_fails one_long_phase settle_post.tcl $case

set case [file join $folder missing_column]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short [list $long_a $long_b]] 3e-6 {time p2 vres}
test::post_fails missing_column settle_post.tcl $case

set case [file join $folder missing_device]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short [list $long_a] $middle [list $long_b]] 3e-6 \
    {time p2 p2e vres up_p up_n down_p}
test::post_fails missing_device settle_post.tcl $case

# Two positive long phases give no reading of the negative side
set case [file join $folder one_sign]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short [list $long_a] $middle [list [lreplace $long_b 3 3 0.5]]] 3e-6
test::post_fails one_sign settle_post.tcl $case

# A long phase that does not step cannot tell which side slews
set case [file join $folder no_step]
file mkdir $case
write_settle [file join $case settle.txt] [concat $short [list [lreplace $long_a 3 3 0.2]] $middle [list $long_b]] 3e-6
test::post_fails no_step settle_post.tcl $case

set case [file join $folder garbled]
file mkdir $case
file copy [file join $folder negative_last settle.txt] $case
set path [file join $case settle.txt]
set channel [open $path a]
puts $channel " 3.00010000e-06 1.8 nan 0.1 1e-4 1e-4 1e-4 1e-4"
close $channel
test::post_fails garbled settle_post.tcl $case

set case [file join $folder no_clock]
file mkdir $case
write_settle [file join $case settle.txt] {} 3e-6
test::post_fails no_clock settle_post.tcl $case

test::post_fails missing_file settle_post.tcl [file join $folder nothing_here]

test::done
