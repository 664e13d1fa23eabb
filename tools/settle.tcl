namespace eval settle {
    variable read_delay 45e-9
    variable final_delay 1e-6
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
        set early [records::value_at $times $vres [expr {$rise + $read_delay}]]
        set final [records::value_at $times $vres [expr {$rise + $final_delay}]]
        set error [expr {$early - $final}]
        lappend phases [list $rise $early $final $error]
        set worst [expr {max($worst, abs($error))}]
    }
    if {[llength $phases] < 2} {
        error "[llength $phases] amplify phases held 1 us or longer, expected at least two"
    }
    return [dict create error_v $worst p2_to_p2e_s $shortest phases $phases]
}
