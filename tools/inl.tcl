namespace eval inl {}

# Endpoint line through the mean code at the lowest and at the highest level.
proc inl::endpoint_line {points} {
    if {[llength $points] < 2} {
        error "fewer than two points"
    }
    set lowest Inf
    set highest -Inf
    foreach point $points {
        lassign $point level code
        set lowest [expr {min($lowest, $level)}]
        set highest [expr {max($highest, $level)}]
    }
    if {$highest == $lowest} {
        error "every point is at one input level"
    }
    foreach end {low high} level [list $lowest $highest] {
        set sum 0.0
        set count 0
        foreach point $points {
            if {[lindex $point 0] == $level} {
                set sum [expr {$sum + [lindex $point 1]}]
                incr count
            }
        }
        set mean($end) [expr {$sum / $count}]
    }
    set slope [expr {($mean(high) - $mean(low)) / ($highest - $lowest)}]
    if {$slope == 0} {
        error "the codes at both ends are equal"
    }
    return [list $lowest $mean(low) $slope]
}

proc inl::deviations {points} {
    lassign [inl::endpoint_line $points] origin offset slope
    set result {}
    foreach point $points {
        lassign $point level code
        lappend result [expr {$code - $offset - $slope * ($level - $origin)}]
    }
    return $result
}

proc inl::largest {points} {
    set worst 0.0
    foreach deviation [inl::deviations $points] {
        set worst [expr {max($worst, abs($deviation))}]
    }
    return $worst
}
