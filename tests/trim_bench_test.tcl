source [file join [file dirname [info script]] harness.tcl]

set cases [file join $test::root tests cases trim_bench]
set folder [test::scratch]

# Runs the trim bench on the ideal fixture cells with one of the fixture headers
proc run_bench {name header {netlist ""}} {
    set run [file join $::folder $name]
    file mkdir $run
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $run SIGNOFF_HEADER [file join $::cases $header.spice] \
        SIGNOFF_NETLIST [expr {$netlist eq "" ? [file join $::cases cells.spice] : $netlist}] \
        SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt SIGNOFF_SEED 1]
    set status 0
    if {[catch {exec tclsh [file join $::test::root tools trim_bench.tcl] 2>@1} output]} {
        set status 1
    }
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [dict create status $status figures $figures output $output]
}

proc check_figure {name result figure expected tolerance} {
    if {![dict exists $result figures $figure]} {
        test::report $name 0 "no $figure: [string trim [dict get $result output]]"
        return
    }
    test::near $name [dict get $result figures $figure] $expected $tolerance
}

# KNOWN STAGES
# Gain error 0.3 % at code 8 falling 0.1 % a code: code 11 is exact.
set result [run_bench falling header_falling]
test::equal falling_status [dict get $result status] 0
check_figure falling_code $result trim_code 11 0
check_figure falling_trimmed $result gain_error_pct 0.0 0.025
check_figure falling_untrimmed $result untrimmed_error_pct 0.3 0.025
check_figure falling_untrimmed_signed $result untrimmed_signed_pct 0.3 0.025

# Gain error -0.43 % at code 8 rising 0.1 % a code, comparators 41 mV low: code 12 leaves -0.03 %.
set result [run_bench rising header_rising]
test::equal rising_status [dict get $result status] 0
check_figure rising_code $result trim_code 12 0
check_figure rising_trimmed $result gain_error_pct -0.03 0.025
check_figure rising_untrimmed $result untrimmed_error_pct 0.43 0.025
check_figure rising_untrimmed_signed $result untrimmed_signed_pct -0.43 0.025

# FAILURES
foreach {name header netlist} [list \
    offset_beyond_window header_offset "" \
    missing_netlist header_falling [file join $folder nothing_here.spice]] {
    set result [run_bench $name $header $netlist]
    test::report $name [expr {[dict get $result status] != 0 && [dict size [dict get $result figures]] == 0}] \
        "exit [dict get $result status]: [string trim [dict get $result output]]"
}

test::done
