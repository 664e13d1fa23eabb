source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools records.tcl]
source [file join $test::root tools trim_steps.tcl]

# SYNTHETIC RECORD
# The bench's schedule: blocks of two 100 ns periods from 1.005 us, input -0.1 V then +0.1 V.
# p2e is high from 51 to 99 ns of each period. A period's residue stands from 59 ns until just
# after the p2e fall that reads it (98.7 ns), and 0.35 V everywhere else, so a read at the wrong
# edge or in the wrong period finds no residue of the right size.
set schedule_text "first 1.005e-06\nblock 2e-07\nlevel 0.1\nvdd 1.8\n"

proc p2e_at {t} {
    set phase [expr {fmod($t, 1e-7) / 1e-9}]
    set rise [expr {min(1.0, max(0.0, $phase - 50.5))}]
    set fall [expr {min(1.0, max(0.0, 99.5 - $phase))}]
    return [expr {1.8 * min($rise, $fall)}]
}

# errors: the gain error of each code in percent; sign -1 swaps the input's polarity
proc write_case {folder errors {sign 1} {end 4.25e-6} {columns {time p2e residue}}} {
    set lines [list [join $columns " "]]
    for {set n 0} {1} {incr n} {
        set t [expr {0.95e-6 + $n * 0.25e-9}]
        if {$t > $end} {
            break
        }
        set residue 0.35
        set k [expr {int(floor(($t - 1.0e-6) / 1e-7))}]
        set phase [expr {($t - 1.0e-6) - $k * 1e-7}]
        if {$k >= 0 && $k < 32 && $phase >= 59e-9 && $phase <= 99.5e-9} {
            set code [expr {$k / 2}]
            set x [expr {$k % 2 ? 0.1 : -0.1}]
            set residue [expr {$sign * 2.0 * (1.0 + [lindex $errors $code] / 100.0) * $x}]
        }
        set row [dict create time $t p2e [p2e_at $t] residue $residue]
        lappend lines [join [lmap c $columns {format %.9e [dict get $row $c]}] " "]
    }
    test::write [file join $folder trim_steps.txt] [join $lines \n]\n
    test::write [file join $folder trim_steps_schedule.txt] $::schedule_text
}

# Gain errors of a trim whose bits weigh the given units of a 0.05 % step, from +0.4 % at code 0
proc trim_errors {weights} {
    set errors {}
    for {set code 0} {$code < 16} {incr code} {
        set sum 0.0
        foreach weight $weights bit {0 1 2 3} {
            if {$code & (1 << $bit)} {
                set sum [expr {$sum + $weight}]
            }
        }
        lappend errors [expr {0.4 - 0.05 * $sum}]
    }
    return $errors
}

# Gain errors falling 0.05 % a step, with two steps scaled
proc scaled_steps {first first_scale second second_scale} {
    set errors {0.4}
    for {set code 0} {$code < 15} {incr code} {
        set step -0.05
        if {$code == $first} {
            set step [expr {$step * $first_scale}]
        } elseif {$code == $second} {
            set step [expr {$step * $second_scale}]
        }
        lappend errors [expr {[lindex $errors end] + $step}]
    }
    return $errors
}

set folder [test::scratch]

# KNOWN ANSWERS
# A binary trim: no rising step, every step the mean
set case [file join $folder binary]
set binary [trim_errors {1 2 4 8}]
write_case $case $binary
set result [test::post trim_steps_post.tcl $case]
test::figure binary_rising $result rising_steps 0 0
test::figure binary_dnl $result step_dnl 0.0 1e-3

set errors [test::value binary_errors {
    trimsteps::gain_errors [trimsteps::residues \
        [records::read_table [file join $case trim_steps.txt] {time p2e residue}] \
        [trimsteps::read_schedule [file join $case trim_steps_schedule.txt]]]
}]
test::near binary_code0 [lindex $errors 0] 0.4 1e-4
test::near binary_code15 [lindex $errors 15] -0.35 1e-4
test::near binary_code8 [lindex $errors 8] 0.0 1e-4

# Bits weighing 2.2, 2.6, 4 and 8 units: the gain rises at 3 to 4, 7 to 8 and 11 to 12, and
# the worst step (3 to 4) is -0.8 units against a mean of 1.12.
set case [file join $folder uneven]
write_case $case [trim_errors {2.2 2.6 4 8}]
set result [test::post trim_steps_post.tcl $case]
test::figure uneven_rising $result rising_steps 3 0
test::figure uneven_dnl $result step_dnl [expr {-0.8 / 1.12 - 1.0}] 1e-3
set analysis [trimsteps::analyze [trim_errors {2.2 2.6 4 8}]]
test::near uneven_share_t0 [lindex [dict get $analysis shares] 0] [expr {2.2 / 1.12}] 1e-6
test::near uneven_share_t1 [lindex [dict get $analysis shares] 1] [expr {2.6 / 2.24}] 1e-6
test::near uneven_share_t3 [lindex [dict get $analysis shares] 3] [expr {8 / 8.96}] 1e-6
test::equal uneven_worst_step [dict get $analysis worst_step] 3

# The worst step in both orders: a long step before a short one, and the reverse
set analysis [trimsteps::analyze [scaled_steps 2 1.4 9 0.7]]
test::near worst_long_first [dict get $analysis step_dnl] [expr {1.4 / (15.1 / 15) - 1}] 1e-6
test::equal worst_long_first_code [dict get $analysis worst_step] 2
set analysis [trimsteps::analyze [scaled_steps 2 0.6 9 1.3]]
test::near worst_short_first [dict get $analysis step_dnl] [expr {0.6 / (14.9 / 15) - 1}] 1e-6
test::equal worst_short_first_code [dict get $analysis worst_step] 2
set analysis [trimsteps::analyze [scaled_steps 2 1.3 9 0.6]]
test::near worst_short_last [dict get $analysis step_dnl] [expr {0.6 / (14.9 / 15) - 1}] 1e-6
test::equal worst_short_last_code [dict get $analysis worst_step] 9

# FAILURES
# The input's polarity swapped, so every residue has the wrong sign
set case [file join $folder swapped_input]
write_case $case $binary -1
test::post_fails swapped_input trim_steps_post.tcl $case

# A gain that rises with the code over the whole range
set case [file join $folder rising_overall]
write_case $case [lreverse $binary]
test::post_fails rising_overall trim_steps_post.tcl $case

# A record that stops before the last code
set case [file join $folder short_record]
write_case $case $binary 1 3.6e-6
test::post_fails short_record trim_steps_post.tcl $case

set case [file join $folder missing_column]
write_case $case $binary 1 4.25e-6 {time p2e}
test::post_fails missing_column trim_steps_post.tcl $case

set case [file join $folder missing_schedule]
write_case $case $binary
file delete [file join $case trim_steps_schedule.txt]
test::post_fails missing_schedule trim_steps_post.tcl $case

foreach name {schedule_garbled schedule_no_vdd} {
    set case [file join $folder $name]
    write_case $case $binary
    file copy -force [file join $test::root tests cases trim_steps $name.txt] \
        [file join $case trim_steps_schedule.txt]
    test::post_fails $name trim_steps_post.tcl $case
}

test::done
