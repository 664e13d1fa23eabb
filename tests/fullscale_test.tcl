source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools records.tcl]
source [file join $test::root tools fullscale.tcl]

# SYNTHETIC RECORD
# The clocks and input times follow the bench: p1e high from 1 to 49 ns of each period, p2e
# from 51 to 99 ns, and the samples applied every 100 ns from 375 ns. Each cell's residue for
# a sample sits in the 40 ns before the fall that reads it and is zero elsewhere. In the last
# nanosecond before the fall the clock edges kick it by 2% of the input.
set applied {375e-9 475e-9 575e-9 675e-9 775e-9 875e-9 975e-9 1075e-9}
set inputs {0.255 -0.255 0.345 -0.345 0.555 -0.555 0.595 -0.595}

proc edge {t at rising} {
    set x [expr {($t - $at) / 1e-9 + 0.5}]
    set x [expr {min(1.0, max(0.0, $x))}]
    return [expr {$rising ? $x : 1.0 - $x}]
}

proc clock {t high_from high_to} {
    set phase [expr {fmod($t, 1e-7)}]
    return [expr {1.8 * min([edge $phase $high_from 1], [edge $phase $high_to 0])}]
}

# Residue of one sample for the gains {small full} of the positive and negative segments
proc residue {x gains} {
    set sign [expr {$x > 0 ? 1 : -1}]
    lassign [expr {$sign > 0 ? [lindex $gains 0] : [lindex $gains 1]}] small full
    if {abs($x) < 0.45} {
        return [expr {$small * ($x - 0.30 * $sign)}]
    }
    return [expr {0.55 * $sign + $full * ($x - 0.575 * $sign)}]
}

# Read time of each sample for a cell sampled on one early phase and read on the other
proc read_time {applied sampling} {
    set period [expr {int(floor($applied / 1e-7))}]
    if {$sampling eq "p1e"} {
        return [expr {($period + 1) * 1e-7 + 99e-9}]
    }
    return [expr {($period + 1) * 1e-7 + 49e-9}]
}

# cells: a dict from column to {sampling phase, gains}
proc write_record {folder cells {columns {time p1e p2e residue_a residue_b residue_c}}} {
    set windows {}
    dict for {column spec} $cells {
        lassign $spec sampling gains
        foreach t $::applied x $::inputs {
            set read [read_time $t $sampling]
            set level [residue $x $gains]
            dict lappend windows $column [list [expr {$read - 40e-9}] [expr {$read - 1e-9}] $level]
            dict lappend windows $column [list [expr {$read - 1e-9}] [expr {$read + 0.5e-9}] \
                [expr {$level - 0.02 * $x}]]
        }
    }
    set lines [list [join $columns " "]]
    for {set n 0} {$n <= 6050} {incr n} {
        set t [expr {$n * 2e-10}]
        set row [dict create time $t p1e [clock $t 1e-9 49e-9] p2e [clock $t 51e-9 99e-9]]
        foreach column {residue_a residue_b residue_c} {
            set value 0.0
            if {[dict exists $windows $column]} {
                foreach window [dict get $windows $column] {
                    lassign $window from to level
                    if {$t >= $from && $t <= $to} {
                        set value $level
                    }
                }
            }
            dict set row $column $value
        }
        lappend lines [join [lmap c $columns {format %.9e [dict get $row $c]}] " "]
    }
    test::write [file join $folder fullscale.txt] [join $lines \n]\n
}

proc write_inputs {folder {inputs {}}} {
    if {$inputs eq ""} {
        set inputs $::inputs
    }
    set lines {}
    foreach t $::applied x $inputs {
        lappend lines "$t $x"
    }
    test::write [file join $folder fullscale_inputs.txt] [join $lines \n]\n
}

set folder [test::scratch]
set good_cells {
    residue_a {p1e {{2.0 1.998} {2.0 1.999}}}
    residue_b {p2e {{1.99 1.99159} {1.99 1.98881}}}
    residue_c {p1e {{1.995 1.9946} {1.995 1.99440}}}
}

# KNOWN ANSWERS
# mdac1 loses 0.1% on the positive side, mdac2 gains about 0.08% there against -0.06%, and mdac3
# loses 0.02% and 0.03%.
set case [file join $folder good]
write_record $case $good_cells
write_inputs $case
set result [test::post fullscale_post.tcl $case]
test::figure mdac1_worst $result mdac1_pct -0.1 1e-4
test::figure mdac2_worst $result mdac2_pct [expr {(1.99159 / 1.99 - 1.0) * 100.0}] 1e-4
test::figure mdac3_worst $result mdac3_pct [expr {(1.99440 / 1.995 - 1.0) * 100.0}] 1e-4
test::figure mdac1_gain $result mdac1_gain 2.0 1e-6
test::figure mdac2_gain $result mdac2_gain 1.99 1e-6

# The same with the signs of each cell swapped
set case [file join $folder swapped_signs]
write_record $case {
    residue_a {p1e {{2.0 1.999} {2.0 1.998}}}
    residue_b {p2e {{1.99 1.98881} {1.99 1.99159}}}
    residue_c {p1e {{1.995 1.99440} {1.995 1.9946}}}
}
write_inputs $case
set result [test::post fullscale_post.tcl $case]
test::figure swapped_mdac1 $result mdac1_pct -0.1 1e-4
test::figure swapped_mdac2 $result mdac2_pct [expr {(1.99159 / 1.99 - 1.0) * 100.0}] 1e-4
test::figure swapped_mdac3 $result mdac3_pct [expr {(1.99440 / 1.995 - 1.0) * 100.0}] 1e-4

# A cell read on the wrong phase finds other samples' residues or none
set case [file join $folder wrong_phase]
write_record $case [dict replace $good_cells residue_b {p1e {{1.99 1.99159} {1.99 1.98881}}}]
write_inputs $case
test::post_fails wrong_phase fullscale_post.tcl $case

# BAD INPUTS
set case [file join $folder inputs_rotated]
write_record $case $good_cells
write_inputs $case [concat [lrange $inputs 1 end] [lindex $inputs 0]]
test::post_fails inputs_rotated fullscale_post.tcl $case

set case [file join $folder three_on_a_side]
write_record $case $good_cells
write_inputs $case [lreplace $inputs 6 6 -0.2]
test::post_fails three_on_a_side fullscale_post.tcl $case

set case [file join $folder no_full_scale]
set low_inputs {0.255 -0.255 0.345 -0.345 0.355 -0.355 0.395 -0.395}
set saved $inputs
set inputs $low_inputs
write_record $case $good_cells
write_inputs $case
set inputs $saved
test::post_fails no_full_scale fullscale_post.tcl $case

set case [file join $folder missing_column]
write_record $case $good_cells {time p1e p2e residue_a residue_b}
write_inputs $case
test::post_fails missing_column fullscale_post.tcl $case

set case [file join $folder missing_inputs]
write_record $case $good_cells
test::post_fails missing_inputs fullscale_post.tcl $case

set case [file join $folder garbled]
write_record $case $good_cells
write_inputs $case
set channel [open [file join $case fullscale_inputs.txt] a]
puts $channel "1175e-9 0.3x"
close $channel
test::post_fails garbled fullscale_post.tcl $case

test::done
