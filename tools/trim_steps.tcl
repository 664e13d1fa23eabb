source [file join [file dirname [info script]] settle.tcl]
source [file join [file dirname [info script]] blocks.tcl]

namespace eval trimsteps {
    variable codes 16
    variable read_after 60e-9
    variable misplaced 0.03
}

# The schedule the bench echoes: first, block, level and vdd, a name and a number a line
proc trimsteps::read_schedule {path} {
    set schedule [blocks::read_pairs $path]
    foreach name {first block level vdd} {
        if {![dict exists $schedule $name]} {
            error "$path: no $name"
        }
        if {[dict get $schedule $name] <= 0} {
            error "$path: $name must be positive"
        }
    }
    return $schedule
}

# RESIDUES
# Each block holds one code for two periods, the input at -level and then +level. A period's
# residue is read where p2e falls through 0.8 vdd after the period's amplify phase, as stage 2
# takes it.
proc trimsteps::residues {table schedule} {
    variable codes
    variable read_after
    variable misplaced
    foreach name {time p2e residue} {
        if {![dict exists $table $name]} {
            error "column $name is missing"
        }
    }
    dict with schedule {}
    set period [expr {$block / 2.0}]
    set times [dict get $table time]
    set falls [settle::crossings $times [dict get $table p2e] [expr {0.8 * $vdd}] fall]
    set result {}
    for {set k 0} {$k < 2 * $codes} {incr k} {
        set start [expr {$first + $k * $period}]
        set read [settle::first_after $falls [expr {$start + $read_after}]]
        if {$read eq "" || $read > $start + $period + $read_after} {
            error [format "no p2e fall reads the period at %.4g us" [expr {$start * 1e6}]]
        }
        set x [expr {$k % 2 ? $level : -$level}]
        set residue [records::value_at $times [dict get $table residue] $read]
        if {abs($residue - 2.0 * $x) > $misplaced} {
            error [format "residue %+.4f V at %.4g us for input %+.3f V, expected about %+.3f V" \
                $residue [expr {$read * 1e6}] $x [expr {2.0 * $x}]]
        }
        lappend result [list [expr {$k / 2}] $x $residue]
    }
    return $result
}

# Gain error of the residue slope against 2, in percent, for each code in order
proc trimsteps::gain_errors {residues} {
    variable codes
    set pairs [dict create]
    foreach entry $residues {
        lassign $entry code x residue
        dict lappend pairs $code [list $x $residue]
    }
    set errors {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $pairs $code] || [llength [dict get $pairs $code]] != 2} {
            error "code $code has no pair of residues"
        }
        lassign [lsort -real -index 0 [dict get $pairs $code]] low high
        lassign $low x_low r_low
        lassign $high x_high r_high
        if {$x_high <= $x_low} {
            error "code $code: both residues at one input"
        }
        lappend errors [expr {(($r_high - $r_low) / ($x_high - $x_low) / 2.0 - 1.0) * 100.0}]
    }
    return $errors
}

# STEPS
# A higher code adds feedback capacitance, so the gain must fall at every step. The figures are
# the count of steps that raise it, the step furthest from the mean step (as a fraction of the
# mean step, with its sign), and each bit's weight over its binary share of the range.
proc trimsteps::analyze {errors} {
    variable codes
    if {[llength $errors] != $codes} {
        error "[llength $errors] gain errors, expected $codes"
    }
    set mean [expr {([lindex $errors end] - [lindex $errors 0]) / double($codes - 1)}]
    if {$mean >= 0} {
        error [format "the gain does not fall from code 0 to code %d (%+.4f %% to %+.4f %%)" \
            [expr {$codes - 1}] [lindex $errors 0] [lindex $errors end]]
    }
    set rising 0
    set worst ""
    set worst_code ""
    for {set code 0} {$code < $codes - 1} {incr code} {
        set step [expr {[lindex $errors [expr {$code + 1}]] - [lindex $errors $code]}]
        if {$step > 0} {
            incr rising
        }
        set dnl [expr {$step / $mean - 1.0}]
        if {$worst eq "" || abs($dnl) > abs($worst)} {
            set worst $dnl
            set worst_code $code
        }
    }
    set shares {}
    set bits [expr {int(round(log($codes) / log(2)))}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set sum 0.0
        set count 0
        for {set code 0} {$code < $codes} {incr code} {
            if {$code & (1 << $bit)} {
                set sum [expr {$sum + [lindex $errors $code] - [lindex $errors [expr {$code & ~(1 << $bit)}]]}]
                incr count
            }
        }
        lappend shares [expr {$sum / $count / ($mean * (1 << $bit))}]
    }
    return [dict create mean_step $mean rising $rising step_dnl $worst worst_step $worst_code shares $shares]
}
