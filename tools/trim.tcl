namespace eval trim {
    variable defaults {
        vref 0.6
        window_fraction 0.125
        bisection_steps 11
        fine_steps 16
        guard_lsb 0.5
        probe_steps 4
        middle_code 8
        code_bits 4
    }
}

# CONVERSIONS
# The convert command takes a trim code and a list of differential input levels and returns
# one {stage-1 bits, 10-bit code} pair for each level, in order.
proc trim::convert {state code levels} {
    upvar 1 $state search
    set results [{*}[dict get $search convert] $code $levels]
    if {[llength $results] != [llength $levels]} {
        error "convert returned [llength $results] results for [llength $levels] levels"
    }
    foreach result $results level $levels {
        if {[llength $result] != 2} {
            error "convert returned '$result' for $level V, expected stage-1 bits and a code"
        }
        lassign $result bits value
        if {![string is entier -strict $bits] || $bits < 0 || $bits > 2} {
            error "convert returned stage-1 bits '$bits' for $level V"
        }
        if {![string is entier -strict $value] || $value < 0 || $value > 1023} {
            error "convert returned code '$value' for $level V"
        }
    }
    dict incr search conversions [llength $levels]
    return $results
}

# TRANSITIONS
# Bisects both stage-1 transitions at once. The upper one is where the bits reach 2, the
# lower one where they leave 0. Returns a {low high bits_below} bracket for each, lower first.
proc trim::find_transitions {state} {
    upvar 1 $state search
    set vref [dict get $search vref]
    set half_window [expr {[dict get $search window_fraction] * $vref}]
    set centres [list [expr {-$vref / 4.0}] [expr {$vref / 4.0}]]
    set below {0 1}
    set brackets {}
    set ends {}
    foreach centre $centres {
        lappend brackets [list [expr {$centre - $half_window}] [expr {$centre + $half_window}]]
        lappend ends [expr {$centre - $half_window}] [expr {$centre + $half_window}]
    }

    set results [trim::convert search [dict get $search middle_code] $ends]
    foreach bracket $brackets name {lower upper} bits_below $below index {0 2} {
        set low_bits [lindex $results $index 0]
        set high_bits [lindex $results [expr {$index + 1}] 0]
        if {$low_bits != $bits_below || $high_bits != $bits_below + 1} {
            error [format "the %s stage-1 transition is not within %.1f mV of its threshold (bits %s at %.4f V, %s at %.4f V)" \
                $name [expr {$half_window * 1e3}] $low_bits [lindex $bracket 0] $high_bits [lindex $bracket 1]]
        }
    }

    for {set step 0} {$step < [dict get $search bisection_steps]} {incr step} {
        set middles [lmap bracket $brackets {expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}}]
        set results [trim::convert search [dict get $search middle_code] $middles]
        set updated {}
        foreach bracket $brackets middle $middles result $results bits_below $below {
            if {[lindex $result 0] > $bits_below} {
                lappend updated [list [lindex $bracket 0] $middle]
            } else {
                lappend updated [list $middle [lindex $bracket 1]]
            }
        }
        set brackets $updated
    }
    return [lmap bracket $brackets bits_below $below {linsert $bracket end $bits_below}]
}

# GAIN AT ONE CODE
# Averages the back-end code over one back-end LSB on each side of a transition and
# extrapolates both sides to a common level. The transition moves a little with the trim code
# and with the previous samples, so both windows keep half an LSB from the bisected bracket
# and each conversion still joins the side that its own stage-1 bits give. The slope uses the
# nominal gain of 2, which moves the estimate by less than 0.01 % for a gain error of 1 %.
proc trim::gain_error {state code brackets steps} {
    upvar 1 $state search
    set vref [dict get $search vref]
    set lsb [expr {2.0 * $vref / 1024.0}]
    set step [expr {$lsb / $steps}]
    set guard [expr {[dict get $search guard_lsb] * $lsb}]
    set slope [expr {512.0 / $vref}]

    set levels {}
    foreach bracket $brackets {
        lassign $bracket low high
        for {set k 0} {$k < $steps} {incr k} {
            lappend levels [expr {$low - $guard - ($k + 0.5) * $step}]
        }
        for {set k 0} {$k < $steps} {incr k} {
            lappend levels [expr {$high + $guard + ($k + 0.5) * $step}]
        }
    }
    set results [trim::convert search $code $levels]

    set gains {}
    set index 0
    foreach bracket $brackets {
        lassign $bracket low high bits_below
        foreach side {below above} {
            set count($side) 0
            set level_sum($side) 0.0
            set code_sum($side) 0.0
        }
        for {set k 0} {$k < 2 * $steps} {incr k} {
            lassign [lindex $results $index] bits value
            set level [lindex $levels $index]
            incr index
            if {$bits == $bits_below} {
                set side below
            } elseif {$bits == $bits_below + 1} {
                set side above
            } else {
                error [format "stage-1 bits %s at %.6f V next to the transition at %.6f V" \
                    $bits $level [expr {($low + $high) / 2.0}]]
            }
            incr count($side)
            set level_sum($side) [expr {$level_sum($side) + $level}]
            set code_sum($side) [expr {$code_sum($side) + $value - 256 * $bits}]
        }
        foreach side {below above} {
            if {$count($side) < $steps / 2} {
                error [format "only %d of %d conversions %s the transition at %.6f V at code %d" \
                    $count($side) [expr {2 * $steps}] $side [expr {($low + $high) / 2.0}] $code]
            }
            set centre($side) [expr {$level_sum($side) / $count($side)}]
            set mean($side) [expr {$code_sum($side) / $count($side)}]
        }
        set jump [expr {$mean(below) - $mean(above) + $slope * ($centre(above) - $centre(below))}]
        lappend gains [expr {$jump / 128.0}]
    }
    set gain [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
    return [expr {($gain / 2.0 - 1.0) * 100.0}]
}

proc trim::evaluate {state code brackets} {
    upvar 1 $state search
    if {![dict exists $search errors $code]} {
        dict set search errors $code [trim::gain_error search $code $brackets [dict get $search fine_steps]]
    }
    return [dict get $search errors $code]
}

# SEARCH
# Returns the chosen code, its gain error and the gain error at the middle code, in percent.
proc trim::search {convert args} {
    variable defaults
    set search [dict merge $defaults $args]
    dict set search convert $convert
    dict set search conversions 0
    dict set search errors {}
    set top [expr {(1 << [dict get $search code_bits]) - 1}]

    set brackets [trim::find_transitions search]

    # Direction from a coarse look at both ends of the range
    set steps [dict get $search probe_steps]
    set upper [lrange $brackets 1 1]
    set rise [expr {[trim::gain_error search $top $upper $steps] - [trim::gain_error search 0 $upper $steps]}]
    if {abs($rise) < 0.3} {
        error [format "the gain moves by only %.3f %% from code 0 to code %d" $rise $top]
    }
    set direction [expr {$rise > 0 ? 1 : -1}]

    # Successive approximation, keeping a bit while the error is still on the low side
    set code 0
    for {set bit [expr {[dict get $search code_bits] - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {$direction * [trim::evaluate search $trial $brackets] <= 0} {
            set code $trial
        }
    }

    # The zero lies between code and code + 1, and both are measured except code 0.
    set chosen $code
    if {$code < $top} {
        set next [expr {$code + 1}]
        if {abs([trim::evaluate search $next $brackets]) < abs([trim::evaluate search $code $brackets])} {
            set chosen $next
        }
    }

    set middle [trim::evaluate search [dict get $search middle_code] $brackets]
    return [dict create code $chosen gain_error_pct [dict get $search errors $chosen] \
        untrimmed_error_pct $middle conversions [dict get $search conversions] \
        transitions $brackets errors [dict get $search errors]]
}
