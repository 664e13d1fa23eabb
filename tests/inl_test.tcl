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
set ::env(MODEL_BENCH_PARAMETERS) [file join $test::root tests cases model ideal.txt]
set good [file join [test::scratch] good]
file mkdir $good
file copy -force [file join $cases good codes.txt] $good
set result [test::post converter_post.tcl $good]
test::figure post_good $result inl_lsb 2.0 1e-6
test::equal post_good_levels [regexp -all -line {^level } [dict get $result output]] 16
foreach bad {fifteen_levels three_codes fractional_code code_over_range garbled vin_mismatch comments_only} {
    test::post_fails post_$bad converter_post.tcl [file join $cases $bad]
}
test::post_fails post_missing_file converter_post.tcl [file join [test::scratch] nothing_here]
unset ::env(MODEL_BENCH_PARAMETERS)

# MODEL AGAINST TRANSISTOR CODES
set levels {{0 -0.1 {400 401}} {1 0.2 {700 702}}}
test::equal model_equal [inl::model_error $levels {400 401 700 702}] 0
test::equal model_above [inl::model_error $levels {400 401 701 702}] 1
test::equal model_below [inl::model_error $levels {397 401 700 702}] 3
test::equal model_both_signs [inl::model_error $levels {402 401 699 702}] 2
test::equal model_both_signs_reversed [inl::model_error $levels {401 401 700 704}] 2
test::fails model_too_few {inl::model_error $levels {400 401 700}} "*3 model codes*"
test::fails model_too_many {inl::model_error $levels {400 401 700 702 5}} "*5 model codes*"

# CONVERTER POST WITH THE MODEL
# Ideal model parameters give the ideal code of each level, so the model error is the largest
# distance of the case's codes from their ideal codes.
source [file join $test::root tools wakeup.tcl]
set worst 0
foreach line [lrange [split [string trim [read [set channel [open [file join $cases good codes.txt]]]]] \n] 1 end] {
    lassign $line label vin code
    set worst [expr {max($worst, abs($code - [wakeup::ideal_code $vin]))}]
}
close $channel
set run [file join [test::scratch] converter]
file mkdir $run
file copy -force [file join $cases good codes.txt] [file join $run codes.txt]
set ::env(MODEL_BENCH_PARAMETERS) [file join $test::root tests cases model ideal.txt]
set result [test::post converter_post.tcl $run]
test::figure converter_inl $result inl_lsb 2.0 1e-6
test::figure converter_model_error $result model_error_lsb $worst 0
file delete [file join $run codes.txt]
test::post_fails converter_missing_codes converter_post.tcl $run
unset ::env(MODEL_BENCH_PARAMETERS)

test::done
