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
# with comparator thresholds moved by offset_high and offset_low (volts) and both moved
# further by offset_step (volts) a trim code.
proc ideal::stage_convert {parameters code levels} {
    set vref 0.6
    set offset_high 0.0
    set offset_low 0.0
    set error_pct 0.0
    set step_pct -0.1
    set offset_step 0.0
    dict with parameters {}
    set shift [expr {$offset_step * ($code - 8)}]
    set ratio [expr {1.0 + ($error_pct + $step_pct * ($code - 8)) / 100.0}]
    set results {}
    foreach vin $levels {
        set high [expr {$vin > $vref / 4.0 + $offset_high + $shift}]
        set low [expr {$vin > -$vref / 4.0 + $offset_low + $shift}]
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
