namespace eval replica {
    variable average 50e-9
    variable least_excursion 1e-3
    variable settled 0.05
}

proc replica::mean {times values from to} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples between $from and $to"
    }
    return [expr {$sum / $count}]
}

# OVERSHOOT
# steps holds the times of the steps and the end of the record. Each step is judged from the
# mean over the 50 ns before it to the mean over the 50 ns before the next, and the overshoot
# is the peak beyond that final value in percent of the excursion.
proc replica::overshoots {times values steps} {
    variable average
    variable least_excursion
    variable settled
    if {[llength $steps] < 2} {
        error "expected step times and the end of the record"
    }
    if {[lindex $steps 0] - $average < [lindex $times 0] || [lindex $steps end] > [lindex $times end]} {
        error "the steps are not inside the record"
    }
    set result {}
    foreach start [lrange $steps 0 end-1] next [lrange $steps 1 end] {
        set before [replica::mean $times $values [expr {$start - $average}] $start]
        set after [replica::mean $times $values [expr {$next - $average}] $next]
        set excursion [expr {$after - $before}]
        if {abs($excursion) < $least_excursion} {
            error [format "the step at %.4g us moves the output by %.3g mV only" [expr {$start * 1e6}] [expr {$excursion * 1e3}]]
        }
        set peak $after
        set low Inf
        set high -Inf
        foreach t $times v $values {
            if {$t > $start && $t <= $next} {
                set peak [expr {$excursion > 0 ? max($peak, $v) : min($peak, $v)}]
            }
            if {$t >= $next - $average && $t <= $next} {
                set low [expr {min($low, $v)}]
                set high [expr {max($high, $v)}]
            }
        }
        if {$high - $low > $settled * abs($excursion)} {
            error [format "the step at %.4g us has not settled: %.3g mV of %.3g mV still moving" \
                [expr {$start * 1e6}] [expr {($high - $low) * 1e3}] [expr {$excursion * 1e3}]]
        }
        lappend result [list $start $excursion [expr {($peak - $after) / $excursion * 100.0}]]
    }
    return $result
}
