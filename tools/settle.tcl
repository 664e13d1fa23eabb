namespace eval settle {
    variable read_delay 45e-9
    variable final_delay 1e-6
    variable quiescent_lead 5e-9
    variable least_step 0.1
}

# Interpolated times where a column crosses its threshold in the given direction
proc settle::crossings {times values threshold direction} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($direction eq "rise" && $v0 < $threshold && $v1 >= $threshold)
            || ($direction eq "fall" && $v0 >= $threshold && $v1 < $threshold)} {
            lappend result [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc settle::half_high {values name} {
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= 0} {
        error "$name never goes high"
    }
    return [expr {$high / 2.0}]
}

proc settle::first_after {list t} {
    foreach value $list {
        if {$value > $t} {
            return $value
        }
    }
    return ""
}

proc settle::analyze {table} {
    variable read_delay
    variable final_delay
    variable quiescent_lead
    foreach column {time p2 p2e vres} {
        if {![dict exists $table $column]} {
            error "column $column is missing"
        }
    }
    set times [dict get $table time]
    set end [lindex $times end]
    set p2 [dict get $table p2]
    set p2e [dict get $table p2e]
    set vres [dict get $table vres]

    set rises [settle::crossings $times $p2 [settle::half_high $p2 p2] rise]
    set falls [settle::crossings $times $p2 [settle::half_high $p2 p2] fall]
    set early_falls [settle::crossings $times $p2e [settle::half_high $p2e p2e] fall]
    if {[llength $rises] == 0} {
        error "p2 never rises"
    }

    # EARLY PHASE TIMING
    set shortest Inf
    foreach rise $rises {
        set early_fall [settle::first_after $early_falls $rise]
        if {$early_fall ne ""} {
            set shortest [expr {min($shortest, $early_fall - $rise)}]
        }
    }
    if {$shortest == Inf} {
        error "p2e never falls after a p2 rise"
    }

    # LONG PHASES
    # The residue is read where stage 2 would sample it: 45 ns after p2 rises, or earlier
    # when the early phase of a normal period falls sooner.
    set delay [expr {min($read_delay, $shortest)}]
    set phases {}
    set worst 0.0
    foreach rise $rises {
        set fall [settle::first_after $falls $rise]
        if {$fall eq ""} {
            set fall $end
        }
        if {$fall - $rise < $final_delay} {
            continue
        }
        set start [records::value_at $times $vres [expr {$rise - $quiescent_lead}]]
        set early [records::value_at $times $vres [expr {$rise + $delay}]]
        set final [records::value_at $times $vres [expr {$rise + $final_delay}]]
        set error [expr {$early - $final}]
        lappend phases [dict create rise $rise start $start early $early final $final error $error]
        set worst [expr {max($worst, abs($error))}]
    }
    if {[llength $phases] < 2} {
        error "[llength $phases] amplify phases held 1 us or longer, expected at least two"
    }
    return [dict create error_v $worst p2_to_p2e_s $shortest read_delay_s $delay phases $phases]
}

# CLASS AB
# In a phase whose residue rises, op is pulled up by its PMOS and on pulled down by its NMOS,
# and the reverse when it falls. Each device's peak over the read interval is divided by its
# current just before p2 rises. The figure is the smallest of these over every long phase.
proc settle::class_ab {table result} {
    variable quiescent_lead
    variable least_step
    foreach column {up_p up_n down_p down_n} {
        if {![dict exists $table $column]} {
            error "column $column is missing"
        }
    }
    set times [dict get $table time]
    set delay [dict get $result read_delay_s]
    set worst Inf
    set signs {}
    set ratios {}
    foreach phase [dict get $result phases] {
        set rise [dict get $phase rise]
        set step [expr {[dict get $phase final] - [dict get $phase start]}]
        if {abs($step) < $least_step} {
            error [format "long phase at %.3f us steps %.4f V, not a full-scale residue" \
                [expr {$rise * 1e6}] $step]
        }
        if {$step > 0} {
            set devices {up_p down_n}
            lappend signs positive
        } else {
            set devices {up_n down_p}
            lappend signs negative
        }
        set entry [dict create rise $rise]
        foreach device $devices {
            set values [dict get $table $device]
            set quiescent [records::value_at $times $values [expr {$rise - $quiescent_lead}]]
            if {$quiescent <= 0} {
                error [format "%s carries no quiescent current before the phase at %.3f us" \
                    $device [expr {$rise * 1e6}]]
            }
            set peak [records::value_at $times $values $rise]
            set stop [expr {$rise + $delay}]
            foreach t $times value $values {
                if {$t > $rise && $t <= $stop} {
                    set peak [expr {max($peak, $value)}]
                }
            }
            set ratio [expr {$peak / $quiescent}]
            dict set entry $device $ratio
            set worst [expr {min($worst, $ratio)}]
        }
        lappend ratios $entry
    }
    if {"positive" ni $signs || "negative" ni $signs} {
        error "the long phases step only [lsort -unique $signs], expected both signs"
    }
    return [dict create ratio $worst phases $ratios]
}
