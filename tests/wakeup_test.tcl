source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools records.tcl]
source [file join $test::root tools wakeup.tcl]

# IDEAL CODES
test::equal ideal_mid [wakeup::ideal_code 0.0005859375] 512
test::equal ideal_low [wakeup::ideal_code [expr {(8.5 - 512) * 1.2 / 1024}]] 8
test::equal ideal_high [wakeup::ideal_code [expr {(1013.5 - 512) * 1.2 / 1024}]] 1013

# Conversions at code centres of codes 8 + 67 k, with wrong codes at the given samples.
proc conversions {wrong} {
    set result {}
    for {set sample 2} {$sample < 34} {incr sample} {
        set code [expr {8 + 67 * (($sample - 2) / 2)}]
        set vin [expr {($code + 0.5 - 512) * 1.2 / 1024}]
        if {[dict exists $wrong $sample]} {
            set code [expr {$code + [dict get $wrong $sample]}]
        }
        lappend result [list $sample $vin $code]
    }
    return $result
}

# FIRST RIGHT SAMPLE
test::equal all_right [wakeup::first_right [conversions {}] 1] 2
test::equal one_code_off_allowed [wakeup::first_right [conversions {5 1 9 -1}] 1] 2
test::equal last_wrong_counts [wakeup::first_right [conversions {3 -120 11 2}] 1] 12
test::equal last_wrong_counts_reversed [wakeup::first_right [lreverse [conversions {3 -120 11 2}]] 1] 12
test::equal wrong_low_side [wakeup::first_right [conversions {7 -2}] 1] 8
test::fails never_right {wakeup::first_right [conversions {33 5}] 1} "*still wrong*"
test::fails empty {wakeup::first_right {} 1} "*no conversions*"

# POST SCRIPT
# The first three levels read mid-scale, as a weak signal switch leaves them.
set folder [test::scratch]
set lines {"# level vin_v code"}
foreach conversion [conversions {2 500 3 433 4 366 5 299 6 232 7 165}] {
    lassign $conversion sample vin code
    lappend lines "[expr {($sample - 2) / 2}] $vin $code"
}
test::write [file join $folder good codes.txt] [join $lines \n]\n
set result [test::post wakeup_post.tcl [file join $folder good]]
test::figure post_conversions $result wakeup_conversions 8 0
test::figure post_time $result wakeup_us 0.8 1e-9
file mkdir [file join $folder missing]
test::post_fails post_missing_file wakeup_post.tcl [file join $folder missing]

test::done
