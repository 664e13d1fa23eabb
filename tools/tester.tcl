namespace eval tester {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 100e-9
    variable warmup_periods 10
    variable latency 6
    variable vcm 0.9
    variable vdd 1.8
    variable vref 0.6
    variable next_period 0
    variable levels_now {0.9 0.9}
    variable test_now 0.0
    variable measures 0
    variable log ""
}

# PIN TABLES
# A change lands 1 ns into a period, early in p1, so stage 1 tracks it for the whole phase.
proc tester::change_time {} {
    variable next_period
    variable period
    return [expr {max($next_period * $period + 1e-9, $session::stopped_at + 0.2e-9)}]
}

# CONVERSIONS
# Each level is held for two samples. The first is read with test high, which puts its stage-1
# bits on code[1:0], the second with test low for the whole code. The output register takes
# test with the code of sample s in period s + latency - 1, and the code is read 25 ns into
# period s + latency. A batch ends after its last code is read.
proc tester::batch {levels} {
    variable period
    variable next_period
    variable levels_now
    variable test_now
    variable vcm
    variable vdd
    variable latency

    set first $next_period
    set start [tester::change_time]
    set samples {}
    foreach level $levels {
        lappend samples $level $level
    }
    lassign $levels_now present_p present_n
    set positive [lmap level $samples {expr {$vcm + $level / 2.0}}]
    set negative [lmap level $samples {expr {$vcm - $level / 2.0}}]
    set tests {}
    foreach level $levels {
        lappend tests $vdd 0.0
    }
    set test_start [expr {$start + ($latency - 1) * $period}]
    session::command [join [list \
        "alter @vinp_src\[pwl\] = [session::table $start $present_p $positive $period]" \
        "alter @vinn_src\[pwl\] = [session::table $start $present_n $negative $period]" \
        "alter @vtest_src\[pwl\] = [session::table $test_start $test_now $tests $period]"] \n]
    set levels_now [list [lindex $positive end] [lindex $negative end]]
    set test_now 0.0

    set last [expr {$first + [llength $samples] - 1}]
    session::run_to [expr {($last + $latency) * $period + 30e-9}]
    set next_period [expr {$last + $latency + 1}]
    return $first
}

# Code and valid of each sample from the first on
proc tester::read {first count} {
    variable period
    variable latency
    variable measures
    set bits {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend bits "(v(c$bit) gt 0.9)*[expr {1 << $bit}]"
    }
    set commands [list "let code = [join $bits { + }]"]
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        incr measures
        set at [format %.12g [expr {($first + $k + $latency) * $period + 25e-9}]]
        lappend commands "meas tran code_$measures find code at=$at" "meas tran valid_$measures find v(valid) at=$at"
        lappend names code_$measures valid_$measures
    }
    set results {}
    foreach {code valid} [session::measure $commands $names] {
        if {$valid < 0.9} {
            error "valid is low when a code is read"
        }
        lappend results [expr {int(round($code))}]
    }
    return $results
}

# Stage-1 bits from the test-mode code and the whole code of the same level. Both samples of a
# level give one corrected code, so their upper bits differ by one step at most.
proc tester::pair {test_code code} {
    set bits [expr {$test_code & 3}]
    if {abs(($test_code >> 2) - ($code >> 2)) > 1} {
        error "the test-mode code $test_code and the code $code of one level disagree"
    }
    return [list $bits $code]
}

# The convert command of the trim search
proc tester::convert {code levels} {
    variable code_now
    variable log
    if {![info exists code_now] || $code != $code_now} {
        session::set_code $code [tester::change_time] $tester::vdd
        set code_now $code
        tester::batch [lrange $levels 0 0]
    }
    set first [tester::batch $levels]
    set codes [tester::read $first [expr {2 * [llength $levels]}]]
    set results {}
    foreach level $levels {test_code normal_code} $codes {
        set result [tester::pair $test_code $normal_code]
        lappend results $result
        puts $log [format "%2d %+.7f %d %4d %4d" $code $level [lindex $result 0] $test_code $normal_code]
    }
    flush $log
    return $results
}
