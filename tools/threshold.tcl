namespace eval threshold {
    variable read_delay 20e-9
}

# DECISIONS
# One decision a fall of the latch phase p1e: the input at the fall and each listed output
# read_delay later. Returns a list of {time vin levels}, each level 0 or 1.
proc threshold::decisions {table input outputs} {
    variable read_delay
    foreach name [list time p1e $input {*}$outputs] {
        if {![dict exists $table $name]} {
            error "the record has no column $name"
        }
    }
    set times [dict get $table time]
    set clock [dict get $table p1e]
    set high_level [tcl::mathfunc::max {*}$clock]
    if {$high_level < 1.0} {
        error [format "p1e never rises above %.3f V" $high_level]
    }
    set half [expr {$high_level / 2.0}]
    set end [lindex $times end]

    set decisions {}
    set previous_time [lindex $times 0]
    set previous [lindex $clock 0]
    foreach t [lrange $times 1 end] v [lrange $clock 1 end] {
        if {$previous >= $half && $v < $half} {
            set fall [expr {$previous_time + ($previous - $half) / ($previous - $v) * ($t - $previous_time)}]
            set read [expr {$fall + $read_delay}]
            if {$read > $end} {
                break
            }
            set levels {}
            foreach name $outputs {
                set level [records::value_at $times [dict get $table $name] $read]
                if {$level > 0.1 * $high_level && $level < 0.9 * $high_level} {
                    error [format "%s undecided (%.3f V) %.1f ns after the latch at %.4f us" \
                        $name $level [expr {$read_delay * 1e9}] [expr {$fall * 1e6}]]
                }
                lappend levels [expr {$level > $half}]
            }
            lappend decisions [list $fall [records::value_at $times [dict get $table $input] $fall] $levels]
        }
        set previous_time $t
        set previous $v
    }
    if {[llength $decisions] == 0} {
        error "p1e never falls in the record"
    }
    return $decisions
}

# THRESHOLD OF ONE COMPARATOR
# On a rising input between low and high volts, the first output must step from 0 to 1
# exactly once while every other output holds its expected level, and the decisions must
# reach both ends of the ramp (low_end and high_end), so a run cut short fails. The
# threshold is the middle of the two inputs either side of the step.
proc threshold::crossing {decisions names low high low_end high_end expected} {
    set name [lindex $names 0]
    set first ""
    set below ""
    set above ""
    set count 0
    set previous_vin ""
    foreach decision $decisions {
        lassign $decision t vin levels
        if {$vin < $low || $vin > $high} {
            continue
        }
        if {$previous_vin ne "" && $vin < $previous_vin - 1e-6} {
            error [format "the input falls from %.4f to %.4f V while %s crosses" $previous_vin $vin $name]
        }
        set previous_vin $vin
        if {$first eq ""} {
            set first $vin
        }
        incr count
        foreach other [lrange $names 1 end] level [lrange $levels 1 end] want $expected {
            if {$level != $want} {
                error [format "%s reads %d at %.4f V while %s crosses, expected %d" $other $level $vin $name $want]
            }
        }
        if {[lindex $levels 0]} {
            if {$above eq ""} {
                set above $vin
            }
        } elseif {$above ne ""} {
            error [format "%s falls back to 0 at %.4f V after rising at %.4f V" $name $vin $above]
        } else {
            set below $vin
        }
    }
    if {$count < 4} {
        error [format "only %d decisions of %s between %.3f and %.3f V" $count $name $low $high]
    }
    if {$first > $low_end || $previous_vin < $high_end} {
        error [format "the decisions of %s cover %.4f to %.4f V, short of its ramp from %.4f to %.4f V" \
            $name $first $previous_vin $low_end $high_end]
    }
    if {$below eq ""} {
        error [format "%s is already 1 at the start of its ramp (%.3f V)" $name $low]
    }
    if {$above eq ""} {
        error [format "%s never rises on its ramp up to %.3f V" $name $high]
    }
    return [expr {($below + $above) / 2.0}]
}

# Offsets of both thresholds from the ideal plus and minus Vref/4, in volts. Input a ramps
# across the high threshold and input b across the low one, each over reach either side.
proc threshold::offsets {table vref {reach 0.06}} {
    set quarter [expr {$vref / 4.0}]
    set span [expr {$reach + 0.02}]
    set tolerance 1e-3
    set high_side [threshold::decisions $table vina {hia loa}]
    set low_side [threshold::decisions $table vinb {lob hib}]
    set high [threshold::crossing $high_side {hia loa} [expr {$quarter - $span}] [expr {$quarter + $span}] \
        [expr {$quarter - $reach + $tolerance}] [expr {$quarter + $reach - $tolerance}] 1]
    set low [threshold::crossing $low_side {lob hib} [expr {-$quarter - $span}] [expr {-$quarter + $span}] \
        [expr {-$quarter - $reach + $tolerance}] [expr {-$quarter + $reach - $tolerance}] 0]
    return [dict create low [expr {$low + $quarter}] high [expr {$high - $quarter}] \
        decisions [llength $high_side]]
}
