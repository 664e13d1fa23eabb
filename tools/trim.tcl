namespace eval trim {
    variable defaults {
        vref 0.6
        window_fraction 0.125
        bisection_steps 11
        local_lsb 4
        local_steps 7
        fine_steps 16
        guard_lsb 0.5
        probe_steps 4
        rebisection_limit 2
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

proc trim::lsb {search} {
    return [expr {2.0 * [dict get $search vref] / 1024.0}]
}

# TRANSITIONS
# The upper transition is where the stage-1 bits reach 2, the lower one where they leave 0.
# Each is kept as a {low high bits_below} bracket in the search state, lower first.
proc trim::bits_below {index} {
    return [lindex {0 1} $index]
}

proc trim::name {index} {
    return [lindex {lower upper} $index]
}

# Converts both ends of each start bracket and tells whether every one holds its transition.
# With strict set, a bracket that does not is an error.
proc trim::holds {state code indices starts strict} {
    upvar 1 $state search
    set ends {}
    foreach start $starts {
        lappend ends {*}$start
    }
    set results [trim::convert search $code $ends]
    set position 0
    foreach index $indices start $starts {
        set below [trim::bits_below $index]
        set low_bits [lindex $results $position 0]
        set high_bits [lindex $results [expr {$position + 1}] 0]
        incr position 2
        if {$low_bits != $below || $high_bits != $below + 1} {
            if {!$strict} {
                return 0
            }
            error [format "the %s stage-1 transition is not between %.4f V and %.4f V at code %d (bits %s and %s)" \
                [trim::name $index] {*}$start $code $low_bits $high_bits]
        }
    }
    return 1
}

# Bisects the listed transitions at one code from brackets that hold them, all of them in
# each conversion batch.
proc trim::bisect {state code indices starts steps} {
    upvar 1 $state search

    set brackets $starts
    for {set step 0} {$step < $steps} {incr step} {
        set middles [lmap bracket $brackets {expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}}]
        set results [trim::convert search $code $middles]
        set updated {}
        foreach bracket $brackets middle $middles result $results index $indices {
            if {[lindex $result 0] > [trim::bits_below $index]} {
                lappend updated [list [lindex $bracket 0] $middle]
            } else {
                lappend updated [list $middle [lindex $bracket 1]]
            }
        }
        set brackets $updated
    }
    foreach index $indices bracket $brackets {
        dict set search brackets $index [linsert $bracket end [trim::bits_below $index]]
    }
}

# Both transitions from a window of window_fraction Vref about each nominal threshold
proc trim::find_transitions {state code} {
    upvar 1 $state search
    set vref [dict get $search vref]
    set half_window [expr {[dict get $search window_fraction] * $vref}]
    set starts {}
    foreach centre [list [expr {-$vref / 4.0}] [expr {$vref / 4.0}]] {
        lappend starts [list [expr {$centre - $half_window}] [expr {$centre + $half_window}]]
    }
    dict set search brackets {}
    trim::holds search $code {0 1} $starts 1
    trim::bisect search $code {0 1} $starts [dict get $search bisection_steps]
}

# A transition that moved out of its fine windows is bisected again at the present code,
# first within local_lsb of its last bracket and, when it has gone further, over the whole
# window.
proc trim::rebisect {state code index} {
    upvar 1 $state search
    dict incr search rebisections
    lassign [dict get $search brackets $index] low high
    set reach [expr {[dict get $search local_lsb] * [trim::lsb $search]}]
    set start [list [expr {$low - $reach}] [expr {$high + $reach}]]
    if {[trim::holds search $code [list $index] [list $start] 0]} {
        trim::bisect search $code [list $index] [list $start] [dict get $search local_steps]
        return
    }
    set vref [dict get $search vref]
    set centre [expr {($index == 0 ? -$vref : $vref) / 4.0}]
    set half_window [expr {[dict get $search window_fraction] * $vref}]
    set start [list [expr {$centre - $half_window}] [expr {$centre + $half_window}]]
    trim::holds search $code [list $index] [list $start] 1
    trim::bisect search $code [list $index] [list $start] [dict get $search bisection_steps]
}

# GAIN AT ONE CODE
# Averages the back-end code over one back-end LSB on each side of a transition and
# extrapolates both sides to a common level. The windows keep guard_lsb from the bisected
# bracket. A transition that has moved with the code leaves a run of conversions on the wrong
# side at the inner end of a window, or a side with fewer than half a window: it is bisected
# again at this code and its windows repeated, at most rebisection_limit times. A single
# conversion on the wrong side comes from the comparator's memory of the previous samples
# and joins the side that its own stage-1 bits give. The slope uses the nominal gain of 2,
# which moves the estimate by less than 0.01 % for a gain error of 1 %.
proc trim::window_levels {search bracket steps} {
    set lsb [trim::lsb $search]
    set step [expr {$lsb / $steps}]
    set guard [expr {[dict get $search guard_lsb] * $lsb}]
    lassign $bracket low high
    set levels {}
    for {set k 0} {$k < $steps} {incr k} {
        lappend levels [expr {$low - $guard - ($k + 0.5) * $step}]
    }
    for {set k 0} {$k < $steps} {incr k} {
        lappend levels [expr {$high + $guard + ($k + 0.5) * $step}]
    }
    return $levels
}

# Returns whether the transition has moved into a window, the jump in back-end codes (empty
# when a side holds fewer than half a window) and the count on each side.
proc trim::jump {search bracket levels results steps} {
    lassign $bracket low high bits_below
    set slope [expr {512.0 / [dict get $search vref]}]
    foreach side {below above} {
        set count($side) 0
        set level_sum($side) 0.0
        set code_sum($side) 0.0
    }
    set sides {}
    foreach result $results level $levels {
        lassign $result bits value
        if {$bits == $bits_below} {
            set side below
        } elseif {$bits == $bits_below + 1} {
            set side above
        } else {
            error [format "stage-1 bits %s at %.6f V next to the transition at %.6f V" \
                $bits $level [expr {($low + $high) / 2.0}]]
        }
        lappend sides $side
        incr count($side)
        set level_sum($side) [expr {$level_sum($side) + $level}]
        set code_sum($side) [expr {$code_sum($side) + $value - 256 * $bits}]
    }

    # each window starts at its inner end, next to the transition
    set moved [expr {([lindex $sides 0] eq "above" && [lindex $sides 1] eq "above")
        || ([lindex $sides $steps] eq "below" && [lindex $sides [expr {$steps + 1}]] eq "below")}]
    foreach side {below above} {
        if {$count($side) < $steps / 2} {
            return [list 1 {} $count(below) $count(above)]
        }
        set centre($side) [expr {$level_sum($side) / $count($side)}]
        set mean($side) [expr {$code_sum($side) / $count($side)}]
    }
    set jump [expr {$mean(below) - $mean(above) + $slope * ($centre(above) - $centre(below))}]
    return [list $moved $jump $count(below) $count(above)]
}

# A comparator that flickers over a few millivolts can leave one side short of half a window
# however often the transition is bisected. That side's window is then continued outward by
# one more window, where its own bits are far from the flicker. Returns the jump (empty when a
# side is still short) and the count on each side.
proc trim::extend {state code bracket levels results steps below above} {
    upvar 1 $state search
    set lsb [trim::lsb $search]
    set step [expr {$lsb / $steps}]
    set guard [expr {[dict get $search guard_lsb] * $lsb}]
    lassign $bracket low high
    set extra {}
    for {set k $steps} {$k < 2 * $steps} {incr k} {
        if {$below < $above} {
            lappend extra [expr {$low - $guard - ($k + 0.5) * $step}]
        } else {
            lappend extra [expr {$high + $guard + ($k + 0.5) * $step}]
        }
    }
    set more [trim::convert search $code $extra]
    lassign [trim::jump $search $bracket [concat $levels $extra] [concat $results $more] $steps] \
        moved jump below above
    return [list $jump $below $above]
}

# Gain error in percent at one code from the listed transitions
proc trim::gain_error {state code indices steps} {
    upvar 1 $state search
    set pending $indices
    set jumps [dict create]
    for {set round 0} {[llength $pending] > 0} {incr round} {
        set levels {}
        foreach index $pending {
            lappend levels {*}[trim::window_levels $search [dict get $search brackets $index] $steps]
        }
        set results [trim::convert search $code $levels]
        set last $pending
        set pending {}
        foreach index $last {
            set span [expr {2 * $steps}]
            set first [expr {[lsearch $last $index] * $span}]
            set bracket [dict get $search brackets $index]
            lassign [trim::jump $search $bracket [lrange $levels $first [expr {$first + $span - 1}]] \
                [lrange $results $first [expr {$first + $span - 1}]] $steps] moved jump below above
            if {$moved && $round < [dict get $search rebisection_limit]} {
                trim::rebisect search $code $index
                lappend pending $index
                continue
            }
            if {$jump eq ""} {
                lassign [trim::extend search $code $bracket [lrange $levels $first [expr {$first + $span - 1}]] \
                    [lrange $results $first [expr {$first + $span - 1}]] $steps $below $above] jump below above
            }
            if {$jump eq ""} {
                error [format "only %d conversions below and %d above the %s transition at %.6f V at code %d" \
                    $below $above [trim::name $index] [expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}] $code]
            }
            dict set jumps $index $jump
        }
    }
    set gain [expr {[tcl::mathop::+ {*}[dict values $jumps]] / [dict size $jumps] / 128.0}]
    return [expr {($gain / 2.0 - 1.0) * 100.0}]
}

proc trim::evaluate {state code} {
    upvar 1 $state search
    if {![dict exists $search errors $code]} {
        dict set search errors $code [trim::gain_error search $code {0 1} [dict get $search fine_steps]]
    }
    return [dict get $search errors $code]
}

# SEARCH
# The gain moves almost linearly with the code. The middle code is measured first and a
# coarse look at both ends of the range gives the slope. The search then measures the code
# nearest the predicted zero and walks from it toward the zero until the error changes sign.
# Returns the code with the smallest error, that error and the error at the middle code, in
# percent.
proc trim::search {convert args} {
    variable defaults
    set search [dict merge $defaults $args]
    dict set search convert $convert
    dict set search conversions 0
    dict set search rebisections 0
    dict set search errors {}
    set top [expr {(1 << [dict get $search code_bits]) - 1}]
    set middle [dict get $search middle_code]

    trim::find_transitions search $middle
    set middle_error [trim::evaluate search $middle]

    # slope from a coarse look at both ends, on the upper transition
    set steps [dict get $search probe_steps]
    set rise [expr {[trim::gain_error search $top 1 $steps] - [trim::gain_error search 0 1 $steps]}]
    if {abs($rise) < 0.3} {
        error [format "the gain moves by only %.3f %% from code 0 to code %d" $rise $top]
    }
    set slope [expr {$rise / $top}]
    set direction [expr {$slope > 0 ? 1 : -1}]

    set predicted [expr {$middle - $middle_error / $slope}]
    set code [expr {min($top, max(0, round($predicted)))}]
    while {[trim::evaluate search $code] != 0.0} {
        set step [expr {$direction * [trim::evaluate search $code] > 0 ? -1 : 1}]
        set next [expr {$code + $step}]
        if {$next < 0 || $next > $top} {
            break
        }
        set crossed [expr {[trim::evaluate search $next] * [trim::evaluate search $code] <= 0}]
        set code $next
        if {$crossed} {
            break
        }
    }

    set chosen $middle
    dict for {candidate error} [dict get $search errors] {
        if {abs($error) < abs([dict get $search errors $chosen])} {
            set chosen $candidate
        }
    }
    return [dict create code $chosen gain_error_pct [dict get $search errors $chosen] \
        untrimmed_error_pct $middle_error conversions [dict get $search conversions] \
        rebisections [dict get $search rebisections] transitions [lmap index {0 1} {dict get $search brackets $index}] \
        errors [dict get $search errors]]
}
