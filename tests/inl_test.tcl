source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools inl.tcl]

set cases [file join $test::root tests cases inl]

proc points_on_line {deviations} {
    set points {}
    for {set k 0} {$k < 16} {incr k} {
        foreach j {0 1} {
            set extra [expr {[dict exists $deviations $k,$j] ? [dict get $deviations $k,$j] : 0}]
            lappend points [list [expr {$k * 0.1}] [expr {100 + 50 * $k + $extra}]]
        }
    }
    return $points
}

# KNOWN LINES
test::near exact_line [inl::largest [points_on_line {}]] 0.0 1e-9
test::near positive_worst [inl::largest [points_on_line {7,0 3 10,1 -2}]] 3.0 1e-9
test::near negative_worst [inl::largest [points_on_line {7,0 2 10,1 -3}]] 3.0 1e-9
test::near second_code_counts [inl::largest [points_on_line {7,1 3}]] 3.0 1e-9
test::near reversed_order [inl::largest [lreverse [points_on_line {7,0 2 10,1 -3}]]] 3.0 1e-9

# Raising both codes of the lowest level moves the line's start to their mean (101), which
# leaves level 7 about 1.53 LSB below the line.
set shifted [points_on_line {0,0 1 0,1 1 7,0 -1}]
test::near endpoint_mean [inl::largest $shifted] [expr {abs(449 - (101 + 749.0 / 15 * 7))}] 1e-9
set signs [inl::deviations [points_on_line {7,0 3 10,1 -2}]]
test::near deviation_sign_high [lindex $signs 14] 3.0 1e-9
test::near deviation_sign_low [lindex $signs 21] -2.0 1e-9

# BAD INPUT
test::fails one_level {inl::largest {{0.1 5} {0.1 6}}} "*one input level*"
test::fails single_point {inl::largest {{0.1 5}}} "*fewer than two*"
test::fails flat_codes {inl::largest {{0.0 5} {0.1 6} {0.2 5}}} "*equal*"

# POST SCRIPT
set result [test::post inl_post.tcl [file join $cases good]]
test::figure post_good $result inl_lsb 2.0 1e-6
test::equal post_good_levels [regexp -all -line {^level } [dict get $result output]] 16
foreach bad {fifteen_levels three_codes fractional_code code_over_range garbled vin_mismatch comments_only} {
    test::post_fails post_$bad inl_post.tcl [file join $cases $bad]
}
test::post_fails post_missing_file inl_post.tcl [file join [test::scratch] nothing_here]

test::done
