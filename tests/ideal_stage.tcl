namespace eval ideal {}

# BACK END
# Stages 2 to 8 (1.5 bit) and the 2-bit flash, with comparators that switch on a strict excess.
proc ideal::backend {residue vref} {
    set code 0
    set bits {}
    for {set stage 2} {$stage <= 8} {incr stage} {
        set d [expr {($residue > $vref / 4.0) + ($residue > -$vref / 4.0)}]
        lappend bits $d
        incr code [expr {$d << (9 - $stage)}]
        set residue [expr {2.0 * $residue - ($d - 1) * $vref}]
    }
    set flash [expr {($residue > $vref / 2.0) + ($residue > 0.0) + ($residue > -$vref / 2.0)}]
    lappend bits $flash
    incr code $flash
    return [list $code $bits]
}

# STAGE 1
# A flip-around stage whose jump gain 2 Cs/Cf is off by error_pct + step_pct (code - 8),
# with comparator thresholds moved by offset_high and offset_low (volts), further by
# offset_step (volts) a trim code, or by step_high and step_low for one comparator alone.
# With memory set, each comparator has that much hysteresis (volts) about its threshold,
# which follows the previous conversion of the same search. With stray_every N, every Nth
# conversion within stray_band (volts) below a threshold decides as if above it. With
# noise_band set, a decision within half that band (volts) of a threshold is drawn from a
# fixed-seed sequence, high with a probability that rises linearly across the band.
namespace eval ideal {
    variable previous {}
    variable count 0
    variable seed 12345
}

proc ideal::draw {} {
    variable seed
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    return [expr {$seed / 2147483648.0}]
}

proc ideal::stage_convert {parameters code levels} {
    variable previous
    variable count
    set vref 0.6
    set offset_high 0.0
    set offset_low 0.0
    set error_pct 0.0
    set step_pct -0.1
    set offset_step 0.0
    set memory 0.0
    set stray_every 0
    set stray_band 0.0015
    set noise_band 0.0
    dict with parameters {}
    if {![info exists step_high]} {
        set step_high $offset_step
    }
    if {![info exists step_low]} {
        set step_low $offset_step
    }
    set ratio [expr {1.0 + ($error_pct + $step_pct * ($code - 8)) / 100.0}]
    set results {}
    foreach vin $levels {
        set threshold_high [expr {$vref / 4.0 + $offset_high + $step_high * ($code - 8)}]
        set threshold_low [expr {-$vref / 4.0 + $offset_low + $step_low * ($code - 8)}]
        if {$previous ne ""} {
            set threshold_high [expr {$threshold_high + ($previous > $threshold_high ? -$memory : $memory)}]
            set threshold_low [expr {$threshold_low + ($previous > $threshold_low ? -$memory : $memory)}]
        }
        set previous $vin
        set high [expr {$vin > $threshold_high}]
        set low [expr {$vin > $threshold_low}]
        if {$stray_every > 0} {
            foreach name {high low} threshold [list $threshold_high $threshold_low] {
                if {$vin < $threshold && $vin > $threshold - $stray_band && [incr count] % $stray_every == 0} {
                    set $name 1
                }
            }
        }
        if {$noise_band > 0} {
            foreach name {high low} threshold [list $threshold_high $threshold_low] {
                set distance [expr {$vin - $threshold}]
                if {abs($distance) < $noise_band / 2.0} {
                    set $name [expr {[ideal::draw] < 0.5 + $distance / $noise_band}]
                }
            }
        }
        set d [expr {$high + $low}]
        set residue [expr {(1.0 + $ratio) * $vin - $ratio * ($d - 1) * $vref}]
        set value [expr {256 * $d + [lindex [ideal::backend $residue $vref] 0]}]
        lappend results [list $d [expr {min(1023, max(0, $value))}]]
    }
    return $results
}

proc ideal::true_error {parameters code} {
    set error_pct 0.0
    set step_pct -0.1
    dict with parameters {}
    return [expr {$error_pct + $step_pct * ($code - 8)}]
}
