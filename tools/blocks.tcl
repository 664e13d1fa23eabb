namespace eval blocks {
    variable boltzmann 1.380649e-23
    variable final_lead 1e-9
    variable slope_window 1e-9
    variable common_limit 0.010
    variable operating_limit 0.010
}

# LEAST SQUARES
# Solves min |A x - b| through the normal equations, with the columns scaled to unit size first.
# rows is a list of {a1 a2 ... b}. An empty or singular system is an error.
proc blocks::least_squares {rows} {
    if {[llength $rows] == 0} {
        error "no points to fit"
    }
    set count [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $count} {
        error "[llength $rows] points for $count unknowns"
    }
    for {set j 0} {$j < $count} {incr j} {
        set size 0.0
        foreach row $rows {
            set size [expr {max($size, abs([lindex $row $j]))}]
        }
        if {$size == 0} {
            error "unknown [expr {$j + 1}] of $count has no support in the points"
        }
        set scale($j) $size
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j <= $count} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows {
        set b [lindex $row end]
        for {set i 0} {$i < $count} {incr i} {
            set ai [expr {[lindex $row $i] / $scale($i)}]
            for {set j 0} {$j < $count} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + $ai * [lindex $row $j] / $scale($j)}]
            }
            set m($i,$count) [expr {$m($i,$count) + $ai * $b}]
        }
    }

    # elimination with partial pivoting
    for {set c 0} {$c < $count} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $count} {incr r} {
            if {abs($m($r,$c)) > abs($m($pivot,$c))} {
                set pivot $r
            }
        }
        if {abs($m($pivot,$c)) < 1e-12 * [llength $rows]} {
            error "the fit is singular: the points do not decide unknown [expr {$c + 1}] of $count"
        }
        if {$pivot != $c} {
            for {set j 0} {$j <= $count} {incr j} {
                set keep $m($c,$j)
                set m($c,$j) $m($pivot,$j)
                set m($pivot,$j) $keep
            }
        }
        for {set r 0} {$r < $count} {incr r} {
            if {$r == $c} {
                continue
            }
            set factor [expr {$m($r,$c) / $m($c,$c)}]
            for {set j $c} {$j <= $count} {incr j} {
                set m($r,$j) [expr {$m($r,$j) - $factor * $m($c,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$m($i,$count) / $m($i,$i) / $scale($i)}]
    }
    return $result
}

# PHASES
# Rising and falling half-level crossings of a clock column, as {rise fall} pairs. A phase still
# high at the end of the record is left out.
proc blocks::phases {times values name} {
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$high - $low < 1.0} {
        error [format "%s never switches (%.3f to %.3f V)" $name $low $high]
    }
    set half [expr {($high + $low) / 2.0}]
    set result {}
    set rise ""
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $half && $v1 >= $half} {
            set rise [expr {$t0 + ($half - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        } elseif {$v0 >= $half && $v1 < $half && $rise ne ""} {
            lappend result [list $rise [expr {$t0 + ($v0 - $half) * ($t1 - $t0) / ($v0 - $v1)}]]
            set rise ""
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc blocks::first_fall_after {phases t} {
    foreach phase $phases {
        if {[lindex $phase 1] > $t} {
            return [lindex $phase 1]
        }
    }
    error [format "no fall after %.2f ns" [expr {$t * 1e9}]]
}

proc blocks::column {table name} {
    if {![dict exists $table $name]} {
        error "the record has no column $name"
    }
    return [dict get $table $name]
}

# STAGE RECORD
# A stage run's record holds the amplify phase of the cell under test, the next stage's early
# sampling phase, the residue and the stage's bits. Normal periods give the amplify time
# (amplify rising to the next stage's sampling instant). Every amplify phase longer than
# long_phase is one sample: its residue at the amplify time, its final value just before the
# next stage samples, and its digit.
proc blocks::stage_samples {table inputs {long_phase 60e-9}} {
    variable final_lead
    variable common_limit
    set times [blocks::column $table time]
    set amplify [blocks::phases $times [blocks::column $table amplify] amplify]
    set next [blocks::phases $times [blocks::column $table next] next]
    set residue [blocks::column $table residue]
    set common [blocks::column $table common]
    set high [tcl::mathfunc::max {*}[blocks::column $table amplify]]

    set amplify_time Inf
    set long {}
    foreach phase $amplify {
        lassign $phase rise fall
        if {$fall - $rise > $long_phase} {
            lappend long $phase
        } else {
            set amplify_time [expr {min($amplify_time, [blocks::first_fall_after $next $rise] - $rise)}]
        }
    }
    if {$amplify_time == Inf} {
        error "no normal amplify phase to time"
    }
    if {[llength $long] != [llength $inputs]} {
        error "[llength $long] long amplify phases for [llength $inputs] inputs"
    }

    # common mode at the end of the reset before the first sample, before its sampling phase falls
    set start [lindex $long 0 0]
    set reset_end ""
    foreach phase [blocks::phases $times [blocks::column $table sampling] sampling] {
        if {[lindex $phase 1] < $start} {
            set reset_end [lindex $phase 1]
        }
    }
    if {$reset_end eq ""} {
        error "no sampling phase ends before the first sample is amplified"
    }
    set offset [expr {[records::value_at $times $common [expr {$reset_end - $final_lead}]] - 0.9}]
    if {abs($offset) > $common_limit} {
        error [format "output common mode %.1f mV off vcm at the end of reset" [expr {$offset * 1e3}]]
    }

    set samples {}
    foreach phase $long vin $inputs {
        lassign $phase rise fall
        set early_at [expr {$rise + $amplify_time}]
        set final_at [expr {[blocks::first_fall_after $next $rise] - $final_lead}]
        set digit 0
        foreach name {digit1 digit0} weight {2 1} {
            set level [records::value_at $times [blocks::column $table $name] $final_at]
            if {$level > 0.1 * $high && $level < 0.9 * $high} {
                error [format "%s undecided (%.3f V) at %.1f ns" $name $level [expr {$final_at * 1e9}]]
            }
            if {$level > 0.5 * $high} {
                incr digit $weight
            }
        }
        if {$digit > 2} {
            error [format "digit %d at %.1f ns, expected 0 to 2" $digit [expr {$final_at * 1e9}]]
        }
        lappend samples [dict create vin $vin digit $digit rise $rise fall $fall \
            early_at $early_at final_at $final_at \
            early [records::value_at $times $residue $early_at] \
            final [records::value_at $times $residue $final_at]]
    }
    return [dict create amplify_time $amplify_time samples $samples offset $offset]
}

# TRANSFER
# Fits r = G vin - D J + offset - k r^3 over the points {vin D r}. Every one of the three DAC
# levels needs two points, or the jump is not decided.
proc blocks::transfer_fit {points} {
    foreach level {-1 0 1} {
        set count($level) 0
    }
    set rows {}
    foreach point $points {
        lassign $point vin level r
        if {![info exists count($level)]} {
            error "DAC level '$level' is not -1, 0 or +1"
        }
        incr count($level)
        lappend rows [list $vin [expr {-$level}] 1.0 [expr {-$r * $r * $r}] $r]
    }
    foreach level {-1 0 1} {
        if {$count($level) < 2} {
            error "$count($level) points at DAC level $level, the fit needs two on every segment"
        }
    }
    lassign [blocks::least_squares $rows] gain jump offset cubic
    set worst 0.0
    foreach point $points {
        lassign $point vin level r
        set model [expr {$gain * $vin - $level * $jump + $offset - $cubic * $r * $r * $r}]
        set worst [expr {max($worst, abs($r - $model))}]
    }
    return [dict create gain $gain jump $jump offset $offset cubic $cubic worst $worst]
}

# SETTLING
# The steepest slope of the residue, over windows of slope_window, from start to stop.
proc blocks::slew {times values start stop} {
    variable slope_window
    set steepest 0.0
    for {set t $start} {$t + $slope_window <= $stop} {set t [expr {$t + $slope_window / 4.0}]} {
        set slope [expr {([records::value_at $times $values [expr {$t + $slope_window}]] \
            - [records::value_at $times $values $t]) / $slope_window}]
        set steepest [expr {max($steepest, abs($slope))}]
    }
    if {$steepest == 0} {
        error "the residue never moves"
    }
    return $steepest
}

# Settling error of the model after time t for a target r, as the parameter file defines it
proc blocks::settling_error {r t slew tau} {
    set size [expr {abs($r)}]
    set sign [expr {$r < 0 ? -1.0 : 1.0}]
    if {$size > $slew * $tau} {
        set slewing [expr {$size / $slew - $tau}]
        return [expr {$sign * $slew * $tau * exp(-($t - $slewing) / $tau)}]
    }
    return [expr {$r * exp(-$t / $tau)}]
}

# The tau at which the settling error's size at time t equals the measured one. The size grows
# with tau in both regimes, so bisection finds it.
proc blocks::tau {r error t slew} {
    set target [expr {abs($error)}]
    if {$target >= abs($r)} {
        error [format "a settling error of %.3g V is not below its residue of %.3g V" $target $r]
    }
    set low 1e-13
    set high $t
    if {abs([blocks::settling_error $r $t $slew $low]) >= $target} {
        return $low
    }
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {abs([blocks::settling_error $r $t $slew $middle]) < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Slew and tau from the full-scale samples of both signs: the smaller slew and the larger tau.
# Each step is {r error slew}.
proc blocks::settling {steps t} {
    set positive 0
    set negative 0
    foreach step $steps {
        if {[lindex $step 0] > 0} {
            incr positive
        } else {
            incr negative
        }
    }
    if {$positive == 0 || $negative == 0} {
        error "settling needs a full-scale step of each sign"
    }
    set slew Inf
    foreach step $steps {
        set slew [expr {min($slew, [lindex $step 2])}]
    }
    set tau 0.0
    foreach step $steps {
        lassign $step r error
        set tau [expr {max($tau, [blocks::tau $r $error $t $slew])}]
    }
    return [dict create slew $slew tau $tau]
}

# OPERATING POINT
# Each node of the noise run against the transient. Returns the largest difference, and fails
# when one is over the limit.
proc blocks::operating_check {transient operating {limit ""}} {
    variable operating_limit
    if {$limit eq ""} {
        set limit $operating_limit
    }
    set worst 0.0
    set where ""
    dict for {node value} $transient {
        if {![dict exists $operating $node]} {
            error "the noise run has no operating point for $node"
        }
        set difference [expr {[dict get $operating $node] - $value}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set where $node
        }
    }
    if {abs($worst) > $limit} {
        error [format "the noise run's operating point is %.1f mV off the transient at %s" \
            [expr {$worst * 1e3}] $where]
    }
    return [list $worst $where]
}

# Reads NAME VALUE lines into a dict. A # starts a comment.
proc blocks::read_pairs {path} {
    set result {}
    set row 0
    foreach line [records::read_lines $path] {
        incr row
        set line [lindex [split $line #] 0]
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path line $row: expected a name and a value, got '$line'"
        }
        lassign $fields name value
        if {[dict exists $result $name]} {
            error "$path line $row: $name is given twice"
        }
        dict set result $name [records::number $value "$path line $row"]
    }
    if {[dict size $result] == 0} {
        error "$path: empty"
    }
    return $result
}

# INPUT NETWORK
# Sampled values s at times t of a source A sin(2 pi f t). The phase of the fundamental, fitted
# with its second and third harmonics and an offset, gives the delay. The gain and the second-
# and third-order terms then come from s = c + g v + a2 v^2 + a3 v^3, v being the source's value
# the delay earlier.
proc blocks::input_fit {times values amplitude frequency} {
    if {[llength $times] < 9} {
        error "[llength $times] samples of the input, the fit needs at least 9"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set rows {}
    foreach t $times s $values {
        set x [expr {$omega * $t}]
        lappend rows [list [expr {sin($x)}] [expr {cos($x)}] 1.0 [expr {sin(2 * $x)}] \
            [expr {cos(2 * $x)}] [expr {sin(3 * $x)}] [expr {cos(3 * $x)}] $s]
    }
    lassign [blocks::least_squares $rows] in_phase quadrature
    set phase [expr {atan2($quadrature, $in_phase)}]
    set delay [expr {-$phase / $omega}]

    set rows {}
    foreach t $times s $values {
        set v [expr {$amplitude * sin($omega * ($t - $delay))}]
        lappend rows [list 1.0 $v [expr {$v * $v}] [expr {$v * $v * $v}] $s]
    }
    lassign [blocks::least_squares $rows] constant gain a2 a3
    set worst 0.0
    foreach t $times s $values {
        set v [expr {$amplitude * sin($omega * ($t - $delay))}]
        set worst [expr {max($worst, abs($s - ($constant + $gain * $v + $a2 * $v * $v + $a3 * $v * $v * $v)))}]
    }
    return [dict create gain $gain delay $delay a2 $a2 a3 $a3 constant $constant worst $worst]
}

# kT/C of a differential input sampled on C a side, input-referred, V rms
proc blocks::sampling_noise {capacitance celsius} {
    variable boltzmann
    if {$capacitance <= 0} {
        error "sampled capacitance $capacitance F is not positive"
    }
    return [expr {sqrt(2 * $boltzmann * ($celsius + 273.15) / $capacitance)}]
}

# PARAMETER FILE
# Writes NAME VALUE lines in the order of names. Every name must have exactly one finite value.
proc blocks::write_parameters {path parameters names} {
    set lines {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "parameter $name was not measured"
        }
        set value [records::number [dict get $parameters $name] $name]
        lappend lines [format "%s %.10g" $name $value]
    }
    dict for {name value} $parameters {
        if {$name ni $names} {
            error "parameter $name is not one of the file's names"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
