namespace eval loop {
    variable pi [expr {acos(-1.0)}]
    variable widest_step 1.15

    # Each grid is {bin, anchor bins, first dense bin, last bin, spacing bounds}. Its window is
    # one bin period long, so every tone runs a whole number of periods in it.
    variable grids {
        standard {0.5e6 {} 15 1250 1.10 1.15}
        fine     {0.25e6 {} 31 2600 1.05 1.075}
    }
    variable tone_start 155e-9
    variable window_start 0.4e-6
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
# Trapezoidal DFT over [start, stop], with the window's ends interpolated.
# Whole periods in the window keep the other tones and any constant out of the result.
proc loop::window {times columns start stop} {
    set last [expr {[llength $times] - 1}]
    if {$start < [lindex $times 0] || $stop > [lindex $times $last] || $stop <= $start} {
        error "window $start to $stop is not inside the record ([lindex $times 0] to [lindex $times $last])"
    }
    set first 0
    while {[lindex $times $first] <= $start} {
        incr first
    }
    set final $last
    while {[lindex $times $final] >= $stop} {
        incr final -1
    }
    set result [list [concat $start [lrange $times $first $final] $stop]]
    foreach values $columns {
        lappend result [concat [records::value_at $times $values $start] [lrange $values $first $final] \
            [records::value_at $times $values $stop]]
    }
    return $result
}

# Phasors of each column at one frequency, from a window made by loop::window
proc loop::phasors {window frequency} {
    variable pi
    set points [lindex $window 0]
    set columns [lrange $window 1 end]
    set omega [expr {2.0 * $pi * $frequency}]
    set start [lindex $points 0]
    set span [expr {[lindex $points end] - $start}]
    set cosines {}
    set sines {}
    set weights {}
    set count [llength $points]
    for {set n 0} {$n < $count} {incr n} {
        set t [lindex $points $n]
        lappend cosines [expr {cos($omega * $t)}]
        lappend sines [expr {-sin($omega * $t)}]
        set left [expr {$n > 0 ? $t - [lindex $points [expr {$n - 1}]] : 0.0}]
        set right [expr {$n < $count - 1 ? [lindex $points [expr {$n + 1}]] - $t : 0.0}]
        lappend weights [expr {($left + $right) / $span}]
    }
    set result {}
    foreach values $columns {
        set re 0.0
        set im 0.0
        foreach v $values c $cosines s $sines w $weights {
            set re [expr {$re + $w * $v * $c}]
            set im [expr {$im + $w * $v * $s}]
        }
        lappend result [list $re $im]
    }
    return $result
}

proc loop::phasor {times values frequency start stop} {
    return [lindex [loop::phasors [loop::window $times [list $values] $start $stop] $frequency] 0]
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
    set voltage_window [loop::window [dict get $voltage_run time] \
        [list [dict get $voltage_run va] [dict get $voltage_run vb]] $start $stop]
    set current_window [loop::window [dict get $current_run time] \
        [list [dict get $current_run ia] [dict get $current_run ib]] $start $stop]
    set result {}
    foreach frequency $tones {
        if {$frequency <= 0 || ($stop - $start) * $frequency < 1.0} {
            error "tone $frequency Hz has no whole period in the window"
        }
        lassign [loop::phasors $voltage_window $frequency] v(va) v(vb)
        lassign [loop::phasors $current_window $frequency] i(ia) i(ib)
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

# TONE GRID
# Tones sit on odd multiples of one bin, so every sum or difference of two tones lands on an
# even bin and only odd multiples remain to be avoided. After the anchors, each tone is the
# free odd bin nearest to the previous one times the mean of the spacing bounds. Where the bins
# are too coarse for the lower bound, the nearest free odd bin below the upper bound is taken.
proc loop::grid {anchors first last low_ratio high_ratio} {
    set tones {}
    foreach bin [concat $anchors $first] {
        if {$bin % 2 == 0 || $bin <= 0} {
            error "bin $bin is not a positive odd number"
        }
        lappend tones $bin
    }
    set target [expr {($low_ratio + $high_ratio) / 2.0}]
    while {[lindex $tones end] < $last} {
        set previous [lindex $tones end]
        set preferred {}
        set allowed {}
        for {set bin [expr {$previous + 1}]} {$bin <= $previous * $high_ratio} {incr bin} {
            if {$bin % 2 == 0} {
                continue
            }
            set free 1
            foreach tone $tones {
                if {$bin % $tone == 0} {
                    set free 0
                    break
                }
            }
            if {!$free} {
                continue
            }
            set candidate [list $bin [expr {abs($bin - $previous * $target)}]]
            lappend allowed $candidate
            if {$bin >= $previous * $low_ratio} {
                lappend preferred $candidate
            }
        }
        if {[llength $preferred] > 0} {
            lappend tones [lindex [lsort -real -index 1 $preferred] 0 0]
        } elseif {[llength $allowed] > 0} {
            lappend tones [lindex [lsort -real -index 1 $allowed] 0 0]
        } else {
            error "no free odd bin above $previous up to [expr {$previous * $high_ratio}]"
        }
    }
    set related [loop::relations $tones 1]
    if {[llength $related] > 0} {
        error "harmonic relations in bins: [join $related {; }]"
    }
    return $tones
}

# Returns {window start, window stop, tone frequencies} of a named grid
proc loop::tone_set {name} {
    variable grids
    variable window_start
    if {![dict exists $grids $name]} {
        error "no tone grid '$name' (known: [join [dict keys $grids] {, }])"
    }
    lassign [dict get $grids $name] bin anchors first last low_ratio high_ratio
    set bins [loop::grid $anchors $first $last $low_ratio $high_ratio]
    set tones [lmap number $bins {expr {$number * $bin}}]
    return [list $window_start [expr {$window_start + 1.0 / $bin}] $tones]
}

# Harmonic relations: a tone in the bin of a multiple, sum or difference of other tones
proc loop::relations {tones bin} {
    set found {}
    set sorted [lsort -real $tones]
    set count [llength $sorted]
    set tolerance [expr {0.5 * $bin}]
    for {set k 0} {$k < $count} {incr k} {
        set f [lindex $sorted $k]
        for {set j 0} {$j < $k} {incr j} {
            set g [lindex $sorted $j]
            set n [expr {round($f / $g)}]
            if {$n >= 2 && abs($f - $n * $g) < $tolerance} {
                lappend found [format "%.6g Hz is %d times %.6g Hz" $f $n $g]
            }
        }
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                if {$i == $k || $j == $k} {
                    continue
                }
                set a [lindex $sorted $i]
                set b [lindex $sorted $j]
                if {abs($f - ($a + $b)) < $tolerance} {
                    lappend found [format "%.6g Hz is %.6g + %.6g Hz" $f $a $b]
                }
                if {abs($f - ($b - $a)) < $tolerance} {
                    lappend found [format "%.6g Hz is %.6g - %.6g Hz" $f $b $a]
                }
            }
        }
    }
    return $found
}

# The grid must reach twice the highest crossover, and keep its tones at most max_ratio apart
# from 1.5 times below the lowest crossover up to there.
proc loop::check_spacing {tones crossovers max_ratio} {
    set sorted [lsort -real $tones]
    set low [tcl::mathfunc::min {*}$crossovers]
    set high [tcl::mathfunc::max {*}$crossovers]
    if {[lindex $sorted end] < 2.0 * $high} {
        error [format "the tones stop at %.4g MHz, below twice the crossover at %.4g MHz" \
            [expr {[lindex $sorted end] * 1e-6}] [expr {$high * 1e-6}]]
    }
    if {[lindex $sorted 0] > $low / 1.5} {
        error [format "the tones start at %.4g MHz, above the crossover at %.4g MHz divided by 1.5" \
            [expr {[lindex $sorted 0] * 1e-6}] [expr {$low * 1e-6}]]
    }
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b > $low / 1.5 && $a < 2.0 * $high && $b / $a > $max_ratio * (1.0 + 1e-9)} {
            error [format "tones %.4g and %.4g MHz lie %.1f%% apart near the crossovers (%.4g to %.4g MHz)" \
                [expr {$a * 1e-6}] [expr {$b * 1e-6}] [expr {($b / $a - 1.0) * 100.0}] \
                [expr {$low * 1e-6}] [expr {$high * 1e-6}]]
        }
    }
}

# Reads a response file written by loop_post.tcl: mode, frequency, real and imaginary T a line,
# with comment lines starting with #.
# Returns a dict from each mode to its {frequency T} pairs in rising frequency.
proc loop::read_response {path} {
    set row 0
    set result {}
    foreach line [records::read_lines $path] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 4} {
            error "$path line $row: expected mode, frequency, real and imaginary part"
        }
        lassign $fields mode frequency re im
        set point [list [records::number $frequency "$path line $row"] \
            [list [records::number $re "$path line $row"] [records::number $im "$path line $row"]]]
        dict lappend result $mode $point
    }
    if {[dict size $result] == 0} {
        error "$path: no tones"
    }
    dict for {mode points} $result {
        dict set result $mode [lsort -real -index 0 $points]
    }
    return $result
}
