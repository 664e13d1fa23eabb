source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools records.tcl]
source [file join $test::root tools session.tcl]
source [file join $test::root tools tester.tcl]

# A session stand-in that keeps the commands and answers measures from a table of codes a sample
set sent {}
set stopped {}
proc session::command {lines} {
    lappend ::sent {*}[split $lines \n]
    return {}
}
proc session::run_to {time} {
    lappend ::stopped $time
    set session::stopped_at $time
}
proc session::measure {commands names} {
    set values {}
    foreach name $names command [lrange $commands 1 end] {
        regexp {at=(\S+)} $command -> at
        set sample [expr {int(round(($at - 25e-9) / 100e-9)) - 6}]
        if {[string match code_* $name]} {
            lappend values [dict get $::codes $sample]
        } else {
            lappend values 1.8
        }
    }
    return $values
}

# Finds the PWL table of a source in the sent lines as {time value ...}
proc table_of {source} {
    set found {}
    foreach line $::sent {
        if {[regexp "^alter @${source}\\\[pwl\\\] = \\\[ (.*) \\\]$" $line -> points]} {
            set found $points
        }
    }
    return $found
}

# value of a PWL table at a time
proc table_at {points t} {
    set value [lindex $points 1]
    foreach {time level} $points {
        if {$time <= $t} {
            set value $level
        }
    }
    return $value
}

# BATCH TIMING
# Levels -0.2 and 0.3 V from period 12: samples 12 and 13 hold -0.2 V, 14 and 15 hold 0.3 V.
set tester::next_period 12
set session::stopped_at 1.1e-6
set first [tester::batch {-0.2 0.3}]
test::equal first_sample $first 12
test::near level_in_sample_12 [table_at [table_of vinp_src] 1.2455e-6] 0.8 1e-9
test::near level_in_sample_13 [table_at [table_of vinp_src] 1.3455e-6] 0.8 1e-9
test::near level_in_sample_14 [table_at [table_of vinn_src] 1.4455e-6] 0.75 1e-9
test::near level_before_batch [table_at [table_of vinp_src] 1.15e-6] 0.9 1e-9

# Sample s is registered in period s + 5: test high for 12 and 14, low for 13 and 15.
test::near test_sample_12 [table_at [table_of vtest_src] 1.77e-6] 1.8 1e-9
test::near test_sample_13 [table_at [table_of vtest_src] 1.87e-6] 0.0 1e-9
test::near test_sample_14 [table_at [table_of vtest_src] 1.97e-6] 1.8 1e-9
test::near test_before [table_at [table_of vtest_src] 1.65e-6] 0.0 1e-9
test::near stop_after_last_code [lindex $stopped end] 2.13e-6 1e-15
test::equal next_batch $tester::next_period 22

# READ AND PAIR
set codes {12 514 13 517 14 1023 15 1020}
test::equal read_order [tester::read 12 4] {514 517 1023 1020}
test::equal pair_middle [tester::pair 513 514] {1 514}
test::equal pair_low [tester::pair 40 43] {0 43}
test::equal pair_high [tester::pair 1022 1021] {2 1021}
test::fails pair_disagree {tester::pair 514 530} "*disagree*"

set codes {12 514 13 517}
proc session::measure {commands names} {
    return [lrepeat [llength $names] 0.3]
}
test::fails valid_low {tester::read 12 2} "*valid is low*"

test::done
