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

# {vin code} points of every conversion of read_codes' levels
proc inl::points {levels} {
    set points {}
    foreach level $levels {
        lassign $level label vin codes
        foreach code $codes {
            lappend points [list $vin $code]
        }
    }
    return $points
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

# The codes file of the converter deck: one "level vin_v code" line a conversion, levels in
# order. Returns {level vin {code ...}} for each level.
proc inl::read_codes {path levels_expected codes_per_level {code_limit 1023}} {
    set row 0
    set order {}
    foreach line [records::read_lines $path] {
        incr row
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 3} {
            error "$path line $row: [llength $fields] fields, expected level, vin_v and code"
        }
        lassign $fields label vin code
        set label [records::integer $label "$path line $row"]
        set vin [records::number $vin "$path line $row"]
        set code [records::integer $code "$path line $row"]
        if {$code < 0 || $code > $code_limit} {
            error "$path line $row: code $code outside 0 to $code_limit"
        }
        if {![info exists level_vin($label)]} {
            lappend order $label
            set level_vin($label) $vin
            set level_codes($label) {}
        } elseif {abs($vin - $level_vin($label)) > 1e-6} {
            error "$path line $row: level $label at $vin V, earlier at $level_vin($label) V"
        }
        lappend level_codes($label) $code
    }

    if {[llength $order] != $levels_expected} {
        error "$path: [llength $order] levels, expected $levels_expected"
    }
    set result {}
    foreach label $order {
        if {[llength $level_codes($label)] != $codes_per_level} {
            error "$path: level $label has [llength $level_codes($label)] codes, expected $codes_per_level"
        }
        lappend result [list $label $level_vin($label) $level_codes($label)]
    }
    return $result
}

# Largest code difference between the model and the transistors, level by level. Each level is
# {level vin {code ...}}, and the model codes come in the same order.
proc inl::model_error {levels model_codes} {
    set worst 0
    set index 0
    foreach level $levels {
        foreach code [lindex $level 2] {
            if {$index >= [llength $model_codes]} {
                error "[llength $model_codes] model codes for more conversions"
            }
            set worst [expr {max($worst, abs([lindex $model_codes $index] - $code))}]
            incr index
        }
    }
    if {$index != [llength $model_codes]} {
        error "[llength $model_codes] model codes for $index conversions"
    }
    return $worst
}
