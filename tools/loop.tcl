namespace eval loop {
    variable pi [expr {acos(-1.0)}]
}

# COMPLEX ARITHMETIC
proc loop::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loop::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc loop::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc loop::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc loop::degrees {a} {
    variable pi
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / $pi}]
}

# TONE PHASOR
# Trapezoidal DFT of one column over [start, stop], with the window's ends interpolated.
# Whole periods in the window keep the other tones and any constant out of the result.
proc loop::phasor {times values frequency start stop} {
    variable pi
    set last [expr {[llength $times] - 1}]
    if {$start < [lindex $times 0] || $stop > [lindex $times $last] || $stop <= $start} {
        error "window $start to $stop is not inside the record ([lindex $times 0] to [lindex $times $last])"
    }
    set omega [expr {2.0 * $pi * $frequency}]
    set points [list [list $start [records::value_at $times $values $start]]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [records::value_at $times $values $stop]]
    set re 0.0
    set im 0.0
    lassign [lindex $points 0] t0 v0
    set c0 [expr {$v0 * cos($omega * $t0)}]
    set s0 [expr {-$v0 * sin($omega * $t0)}]
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set c1 [expr {$v1 * cos($omega * $t1)}]
        set s1 [expr {-$v1 * sin($omega * $t1)}]
        set re [expr {$re + 0.5 * ($c0 + $c1) * ($t1 - $t0)}]
        set im [expr {$im + 0.5 * ($s0 + $s1) * ($t1 - $t0)}]
        set t0 $t1
        set c0 $c1
        set s0 $s1
    }
    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

# LOOP GAIN
# va and vb are the probe's amplifier and feedback sides, ia flows from the amplifier side
# into the probe and ib out of the probe into the feedback side. Returns {frequency T} pairs.
proc loop::gain {voltage_run current_run tones start stop} {
    foreach run [list $voltage_run $current_run] {
        foreach column {time va vb ia ib} {
            if {![dict exists $run $column]} {
                error "column $column is missing"
            }
        }
    }
    set result {}
    foreach frequency $tones {
        if {$frequency <= 0 || ($stop - $start) * $frequency < 1.0} {
            error "tone $frequency Hz has no whole period in the window"
        }
        foreach column {va vb} {
            set v($column) [loop::phasor [dict get $voltage_run time] [dict get $voltage_run $column] $frequency $start $stop]
        }
        foreach column {ia ib} {
            set i($column) [loop::phasor [dict get $current_run time] [dict get $current_run $column] $frequency $start $stop]
        }
        set minus_one {-1.0 0.0}
        set voltage_ratio [loop::multiply $minus_one [loop::divide $v(va) $v(vb)]]
        set current_ratio [loop::multiply $minus_one [loop::divide $i(ia) $i(ib)]]

        # Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
        set numerator [loop::add [loop::multiply $voltage_ratio $current_ratio] $minus_one]
        set denominator [loop::add [loop::add $voltage_ratio $current_ratio] {2.0 0.0}]
        lappend result [list $frequency [loop::divide $numerator $denominator]]
    }
    return [lsort -real -index 0 $result]
}

# UNITY CROSSING
# Interpolates |T| and the unwrapped phase in log frequency at the first fall through one.
proc loop::margin {response} {
    if {[llength $response] < 2} {
        error "fewer than two tones"
    }
    set phases {}
    set previous {}
    foreach point $response {
        set phase [loop::degrees [lindex $point 1]]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous <= -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    for {set k 1} {$k < [llength $response]} {incr k} {
        lassign [lindex $response [expr {$k - 1}]] f0 t0
        lassign [lindex $response $k] f1 t1
        set m0 [loop::magnitude $t0]
        set m1 [loop::magnitude $t1]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set x [expr {log($m0) / (log($m0) - log($m1))}]
            set crossing [expr {exp(log($f0) + $x * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$k - 1}]]
            set p1 [lindex $phases $k]
            set phase [expr {$p0 + $x * ($p1 - $p0)}]
            return [dict create ugf_hz $crossing pm_deg [expr {180.0 + $phase}] phase_deg $phase]
        }
    }
    error "no unity crossing of |T| between [lindex $response 0 0] and [lindex $response end 0] Hz"
}

# Reads a tone file: the window on the first line, then one frequency a line.
proc loop::read_tones {path} {
    set row 0
    set window {}
    set tones {}
    foreach line [records::read_lines $path] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {$window eq ""} {
            if {[llength $fields] != 2} {
                error "$path line $row: expected t_start t_stop"
            }
            set window [lmap field $fields {records::number $field "$path line $row"}]
            if {[lindex $window 1] <= [lindex $window 0]} {
                error "$path line $row: the window ends before it starts"
            }
            continue
        }
        if {[llength $fields] != 1} {
            error "$path line $row: expected one frequency"
        }
        lappend tones [records::number [lindex $fields 0] "$path line $row"]
    }
    if {$window eq ""} {
        error "$path: no window"
    }
    if {[llength $tones] < 2} {
        error "$path: fewer than two tones"
    }
    lassign $window start stop
    foreach frequency $tones {
        set periods [expr {($stop - $start) * $frequency}]
        if {$frequency <= 0 || $periods < 0.5 || abs($periods - round($periods)) > 1e-3} {
            error "$path: tone $frequency Hz is not a whole number of periods in the window"
        }
    }
    return [list $start $stop $tones]
}
