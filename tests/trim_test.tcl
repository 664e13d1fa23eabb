source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] ideal_stage.tcl]
source [file join $test::root tools trim.tcl]

# Best code over the whole range, for comparison with the search
proc best_code {parameters} {
    set best 0
    for {set code 1} {$code < 16} {incr code} {
        if {abs([ideal::true_error $parameters $code]) < abs([ideal::true_error $parameters $best])} {
            set best $code
        }
    }
    return $best
}

proc check_search {name parameters expected_code} {
    set result [test::value $name {trim::search [list ideal::stage_convert $parameters] \
        vref [expr {[dict exists $parameters vref] ? [dict get $parameters vref] : 0.6}]}]
    if {$result eq ""} {
        return
    }
    test::equal ${name}_code [dict get $result code] $expected_code
    test::near ${name}_trimmed [dict get $result gain_error_pct] [ideal::true_error $parameters $expected_code] 0.02
    test::near ${name}_untrimmed [dict get $result untrimmed_error_pct] [ideal::true_error $parameters 8] 0.02
    return $result
}

# KNOWN GAIN ERRORS
check_search positive_error {error_pct 0.43 step_pct -0.1} 12
check_search negative_error {error_pct -0.37 step_pct -0.1} 4
check_search positive_error_rising_trim {error_pct 0.43 step_pct 0.1} 4
check_search negative_error_rising_trim {error_pct -0.37 step_pct 0.1} 12
check_search no_error {error_pct 0.02 step_pct -0.1} 8

# ENDS OF THE RANGE
check_search top_end_falling {error_pct 1.2 step_pct -0.1} 15
check_search bottom_end_falling {error_pct -1.1 step_pct -0.1} 0
check_search top_end_rising {error_pct -1.0 step_pct 0.1} 15
check_search bottom_end_rising {error_pct 1.0 step_pct 0.1} 0
check_search bottom_code_best {error_pct -0.77 step_pct -0.1} 0
check_search top_code_best {error_pct 0.68 step_pct -0.1} 15

# COMPARATOR OFFSETS
check_search offsets_both_up {error_pct 0.31 offset_high 0.06 offset_low 0.06} 11
check_search offsets_both_down {error_pct 0.31 offset_high -0.06 offset_low -0.06} 11
check_search offsets_apart {error_pct -0.52 offset_high 0.055 offset_low -0.058} 3
check_search offsets_together {error_pct -0.52 offset_high -0.06 offset_low 0.06 step_pct 0.1} 13
# MOVING TRANSITIONS
# A shift of 0.4 mV over the trim range stays inside the guard. One of 0.8 mV at code 0 puts
# a few fine steps on the other side, which then join that side's average.
check_search moving_transition_up {error_pct 0.43 offset_step 0.00005} 12
check_search moving_transition_down {error_pct -0.37 step_pct 0.1 offset_step -0.00005} 12
foreach {name parameters} {
    flipped_steps_falling {error_pct -0.77 step_pct -0.1 offset_step 0.0001}
    flipped_steps_rising {error_pct 0.77 step_pct 0.1 offset_step -0.0001}
} {
    set result [test::value $name {trim::search [list ideal::stage_convert $parameters]}]
    if {$result ne ""} {
        test::equal ${name}_code [dict get $result code] 0
        test::near ${name}_trimmed [dict get $result gain_error_pct] [ideal::true_error $parameters 0] 0.03
    }
}

# A transition that leaves its fine windows when the code changes is bisected again there.
# The lower one moving 0.4 mV a code stands 1.6 mV off at code 4, past the whole window.
proc check_moving {name parameters expected_code} {
    set result [check_search $name $parameters $expected_code]
    if {$result ne ""} {
        test::report ${name}_rebisected [expr {[dict exists $result rebisections] && [dict get $result rebisections] > 0}] \
            "no transition was bisected again"
    }
}
check_moving lower_leaves_window {error_pct -0.4 step_low 0.0004} 4
check_moving upper_leaves_window {error_pct 0.43 step_high -0.0004} 12
check_moving both_leave_apart {error_pct -0.4 step_low 0.0005 step_high -0.0005} 4
check_moving both_leave_together {error_pct 0.52 offset_step 0.0003} 13
check_moving lower_beyond_local_reach {error_pct -0.4 step_low 0.003} 4
check_moving upper_beyond_local_reach_rising {error_pct 0.37 step_pct 0.1 step_high 0.004} 4
test::fails transition_leaves_whole_window {trim::search [list ideal::stage_convert {error_pct -0.4 step_low 0.02}]} \
    "*lower stage-1 transition is not between*code*"

# A comparator that decides high on every third conversion within 1.5 mV below its threshold
# leaves scattered strays in the windows below the transitions. They are not a moved transition, so nothing is
# bisected again, and each joins the side that its own bits give.
foreach {name parameters expected} {
    scattered_strays_falling {error_pct -0.37 stray_every 3} 4
    scattered_strays_rising {error_pct 0.43 stray_every 3 step_pct 0.1} 4
} {
    set result [test::value $name {trim::search [list ideal::stage_convert $parameters]}]
    if {$result ne ""} {
        test::equal ${name}_code [dict get $result code] $expected
        test::near ${name}_trimmed [dict get $result gain_error_pct] [ideal::true_error $parameters $expected] 0.03
        test::equal ${name}_not_rebisected [dict get $result rebisections] 0
    }
}

# Hysteresis larger than the guard puts the first conversions of a window on the wrong side
# however often the transition is bisected. The search must still end, within its limit of
# bisections, and choose the best code.
foreach {name parameters expected} {
    hysteresis_falling {error_pct -0.37 memory 0.0008} 4
    hysteresis_rising {error_pct -0.37 step_pct 0.1 memory 0.0008} 12
} {
    set result [test::value $name {trim::search [list ideal::stage_convert $parameters]}]
    if {$result ne ""} {
        test::equal ${name}_code [dict get $result code] $expected
        test::near ${name}_trimmed [dict get $result gain_error_pct] [ideal::true_error $parameters $expected] 0.03
        test::report ${name}_bounded [expr {[dict exists $result rebisections] && [dict get $result rebisections] <= 2 * 2 * 5}] \
            "[expr {[dict exists $result rebisections] ? [dict get $result rebisections] : {no}}] bisections again"
    }
}
# A noisy comparator whose decisions flicker over 8 to 10 mV about its threshold can leave one
# side of a transition short however often it is bisected. Each of these seeds did so on the
# upper or lower transition before the short side's window was extended. The result must stay
# within 0.1 % of 2 at a code next to the best one.
foreach {name seed band} {
    noisy_upper 1 0.010
    noisy_lower 7 0.008
    noisy_probe 2 0.008
} {
    set ideal::seed $seed
    set parameters [list error_pct -0.37 noise_band $band]
    set result [test::value $name {trim::search [list ideal::stage_convert $parameters]}]
    if {$result ne ""} {
        set code [dict get $result code]
        test::report ${name}_code [expr {$code == 4 || $code == 5}] "chose code $code, expected 4 or 5"
        test::near ${name}_trimmed [dict get $result gain_error_pct] [ideal::true_error $parameters $code] 0.07
        test::report ${name}_within_row [expr {abs([ideal::true_error $parameters $code]) < 0.1}] \
            "code $code leaves [ideal::true_error $parameters $code] %"
    }
}

test::fails offset_beyond_window {trim::search [list ideal::stage_convert {offset_high 0.08}]} "*upper stage-1 transition*"
test::fails offset_beyond_window_low {trim::search [list ideal::stage_convert {offset_low -0.08}]} "*lower stage-1 transition*"

# ON-CHIP VREF
check_search low_vref {vref 0.594 error_pct 0.26 step_pct -0.1} 11

# SWEEP WITH A STEP NEAR 0.1 %
# The estimate resolves about 1/16 of a code of jump (0.024 %), so the search may take either
# code of a near tie. It must land within that of the best code and within 0.1 % of 2.
set worse 0
set outside 0
set largest_estimate 0.0
set count 0
set largest 0
foreach step {-0.097 0.097 -0.104 0.104} {
    for {set tenth -75} {$tenth <= 75} {incr tenth 7} {
        set parameters [dict create error_pct [expr {$tenth / 100.0}] step_pct $step \
            offset_high [expr {0.004 * ($tenth % 13)}] offset_low [expr {-0.0037 * ($tenth % 11)}]]
        set result [trim::search [list ideal::stage_convert $parameters]]
        incr count
        set largest [expr {max($largest, [dict get $result conversions])}]
        set chosen [ideal::true_error $parameters [dict get $result code]]
        set best [ideal::true_error $parameters [best_code $parameters]]
        set estimate [expr {abs([dict get $result gain_error_pct] - $chosen)}]
        set largest_estimate [expr {max($largest_estimate, $estimate)}]
        if {abs($chosen) > abs($best) + 0.025} {
            incr worse
            puts "  sweep: $parameters chose [dict get $result code] ($chosen %), best [best_code $parameters] ($best %)"
        }
        if {abs($chosen) > 0.1} {
            incr outside
        }
    }
}
puts [format "  sweep: %d searches, at most %d conversions, estimates within %.4f %%" $count $largest $largest_estimate]
test::equal sweep_best_code $worse 0
test::equal sweep_within_limit $outside 0
test::report sweep_estimate [expr {$largest_estimate <= 0.025}] "estimate off by up to $largest_estimate %"

# Bisection (26), the middle code and two more codes of 64 each, and the slope (16)
test::report sweep_conversions [expr {$largest <= 234}] "up to $largest conversions a search"

# BROKEN CONVERTERS
proc no_trim {code levels} {
    return [ideal::stage_convert {step_pct 0.0} $code $levels]
}
proc short_answer {code levels} {
    return [lrange [ideal::stage_convert {} $code $levels] 1 end]
}
proc fractional_code {code levels} {
    return [lmap result [ideal::stage_convert {} $code $levels] {list [lindex $result 0] [expr {[lindex $result 1] + 0.5}]}]
}
proc bad_bits {code levels} {
    return [lmap result [ideal::stage_convert {} $code $levels] {list 3 [lindex $result 1]}]
}
proc failing {code levels} {
    error "simulation failed"
}
test::fails trim_without_effect {trim::search no_trim} "*gain moves by only*"
test::fails convert_short {trim::search short_answer} "*results for*"
test::fails convert_fractional {trim::search fractional_code} "*code*"
test::fails convert_bad_bits {trim::search bad_bits} "*bits*"
test::fails convert_error {trim::search failing} "*simulation failed*"

test::done
