source [file join [file dirname [info script]] harness.tcl]

set cases [file join $test::root tests cases threshold]
set folder [test::scratch]

# RECORDS
# The bench's ramps and clock: p1e falls 51.8 ns into each period, input a rises 3 mV a
# period from +90 to +210 mV and input b from -210 to -90 mV, and each comparator output
# follows its decision 3 ns after the fall. Options move the thresholds or break the record.
proc ramp {t start} {
    set t [expr {min(4.4e-6, max(0.4e-6, $t))}]
    return [expr {$start + 0.12 * ($t - 0.4e-6) / 4e-6}]
}

proc record {name args} {
    set options [dict merge {high 0.15 low -0.15 swap 0 chatter 0 undecided 0 stop 4.5e-6} $args]
    dict with options {}
    set lines [list "time p1e hia loa vina hib lob vinb"]
    set levels {0.0 0.0 0.0 0.0}
    set next $levels
    set decided_at -1.0
    for {set k 0} {1} {incr k} {
        set t [expr {$k * 0.5e-9}]
        if {$t > $stop} {
            break
        }
        set phase [expr {fmod($t, 100e-9)}]
        set p1e [expr {$phase > 4.6e-9 && $phase < 51.8e-9 ? 1.8 : 0.0}]
        set a [ramp $t 0.09]
        set b [ramp $t -0.21]
        if {abs($phase - 51.8e-9) < 0.25e-9} {
            set next [lmap vin [list $a $a $b $b] threshold [list $high $low $high $low] {
                expr {$vin > $threshold ? 1.8 : 0.0}
            }]
            if {$chatter && $a > $high + 0.02 && $a < $high + 0.03} {
                lset next 0 0.0
            }
            set decided_at $t
        }
        if {$decided_at >= 0 && $t >= $decided_at + 3e-9} {
            set levels $next
            if {$undecided && $t > 3e-6} {
                lset levels 3 0.9
            }
        }
        lassign $levels hia loa hib lob
        if {$swap} {
            lassign [list $loa $hia $lob $hib] hia loa hib lob
        }
        lappend lines [format "%.9e %.4f %.4f %.4f %.6f %.4f %.4f %.6f" $t $p1e $hia $loa $a $hib $lob $b]
    }
    set run [file join $::folder $name]
    test::write [file join $run thresholds.txt] "[join $lines \n]\n"
    return $run
}

# KNOWN THRESHOLDS
# The ramps resolve 3 mV, so each figure lies within 1.5 mV of the offset.
foreach {name high low} {
    ideal        0.15    -0.15
    both_inward  0.1431  -0.1428
    apart        0.1780  -0.1385
    apart_mirror 0.1615  -0.1920
} {
    set result [test::post threshold_post.tcl [record $name high $high low $low]]
    test::figure ${name}_high $result offset_high_mv [expr {($high - 0.15) * 1e3}] 1.5
    test::figure ${name}_low $result offset_low_mv [expr {($low + 0.15) * 1e3}] 1.5
}

# BROKEN RECORDS
test::post_fails outputs_swapped threshold_post.tcl [record outputs_swapped swap 1]
test::post_fails beyond_ramp threshold_post.tcl [record beyond_ramp high 0.212]
test::post_fails below_ramp threshold_post.tcl [record below_ramp low -0.215]
test::post_fails falls_back threshold_post.tcl [record falls_back chatter 1]
test::post_fails undecided threshold_post.tcl [record undecided undecided 1]
test::post_fails record_cut_short threshold_post.tcl [record record_cut_short stop 3e-6]
foreach name {garbled wrong_columns empty} {
    file mkdir [file join $folder $name]
    file copy -force [file join $cases $name.txt] [file join $folder $name thresholds.txt]
    test::post_fails $name threshold_post.tcl [file join $folder $name]
}
file mkdir [file join $folder missing]
test::post_fails missing threshold_post.tcl [file join $folder missing]

test::done
