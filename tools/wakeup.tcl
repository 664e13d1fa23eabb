namespace eval wakeup {}

# Ideal code of a differential input at code centres, Vref 0.6 V.
proc wakeup::ideal_code {vin {vref 0.6}} {
    return [expr {int(floor(($vin / (2.0 * $vref) + 0.5) * 1024))}]
}

# Conversions are {sample vin code}. Returns the first sample from which every code is within
# tolerance of its ideal code. The last conversion must be right, or the run never woke up.
proc wakeup::first_right {conversions tolerance} {
    if {[llength $conversions] == 0} {
        error "no conversions"
    }
    set conversions [lsort -integer -index 0 $conversions]
    set first [lindex $conversions 0 0]
    foreach conversion $conversions {
        lassign $conversion sample vin code
        if {abs($code - [wakeup::ideal_code $vin]) > $tolerance} {
            set first [expr {$sample + 1}]
        }
    }
    if {$first > [lindex $conversions end 0]} {
        error "the last conversion (sample [lindex $conversions end 0]) is still wrong"
    }
    return $first
}
