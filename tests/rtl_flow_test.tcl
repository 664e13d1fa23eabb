source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools rtl_flow.tcl]

set cases [file join $test::root tests cases rtl]
set folder [test::scratch]

# SLACK REPORTS
set slacks [test::value corners_good {flow::slacks [file join $cases corners_good.rpt] {slow fast}}]
if {$slacks ne ""} {
    test::near good_setup_slow [dict get $slacks slow setup] 12.9062 1e-9
    test::near good_hold_slow [dict get $slacks slow hold] 1.0625 1e-9
    test::near good_setup_fast [dict get $slacks fast setup] 14.2441 1e-9
    test::near good_hold_fast [dict get $slacks fast hold] 0.1898 1e-9
}

set slacks [test::value corners_negative {flow::slacks [file join $cases corners_negative.rpt] {slow fast}}]
if {$slacks ne ""} {
    test::near negative_setup_slow [dict get $slacks slow setup] -1.5 1e-9
    test::near negative_hold_slow [dict get $slacks slow hold] 0.25 1e-9
    test::near negative_hold_fast [dict get $slacks fast hold] -0.0421 1e-9
}

test::fails corners_missing_fast {flow::slacks [file join $cases corners_missing_fast.rpt] {slow fast}} "*no setup slack at the fast corner*"
test::fails corners_garbled {flow::slacks [file join $cases corners_garbled.rpt] {slow fast}} "*not a number*"
test::fails corners_unconstrained {flow::slacks [file join $cases corners_unconstrained.rpt] {slow fast}} "*no path is constrained*"
test::fails corners_twice {flow::slacks [file join $cases corners_twice.rpt] {slow fast}} "*given twice*"
test::fails corners_missing_file {flow::slacks [file join $cases nothing.rpt] {slow fast}} "*missing or unreadable*"

# ROUTING REPORTS
test::equal drc_clean [test::value drc_clean {flow::violations [file join $cases drc_clean.rpt]}] 0
test::equal drc_three [test::value drc_three {flow::violations [file join $cases drc_three.rpt]}] 3
test::fails drc_garbled {flow::violations [file join $cases drc_garbled.rpt]} "*unexpected line*"
test::fails drc_missing_file {flow::violations [file join $cases nothing.rpt]} "*missing or unreadable*"

# FLOW SETTINGS
# The timing script reads the Liberty files that the flow itself was given.
set saved [array get ::env *_LIB_FILES]
test::value libraries {flow::libraries [file join $test::root flow config.mk]}
test::equal slow_library [file tail [lindex [array get ::env SLOW_LIB_FILES] 1]] sky130_fd_sc_hd__ss_100C_1v60.lib
test::equal fast_library [file tail [lindex [array get ::env FAST_LIB_FILES] 1]] sky130_fd_sc_hd__ff_n40C_1v95.lib

set script [test::value sta_script {flow::sta_script /results /flow/constraint.sdc}]
foreach corner {slow fast} {
    test::equal sta_reads_$corner [regexp -line "^read_liberty -corner $corner \\S+" $script] 1
    test::equal sta_reports_$corner [regexp "worst_slack -corner $corner -max.*worst_slack -corner $corner -min" $script] 1
}
test::equal sta_reads_parasitics [regexp -line {^read_spef /results/6_final.spef$} $script] 1
array unset ::env *_LIB_FILES
array set ::env $saved

set missing [file join $folder missing.mk]
test::write $missing "export SLOW_LIB_FILES = /slow.lib\n"
test::fails libraries_missing {flow::libraries $missing} "*sets no FAST_LIB_FILES*"
array unset ::env *_LIB_FILES
array set ::env $saved

set sdc [records::read_lines [file join $test::root flow constraint.sdc]]
test::equal derate_early [expr {[lsearch -regexp $sdc {^set_timing_derate -early 0\.95$}] >= 0}] 1
test::equal derate_late [expr {[lsearch -regexp $sdc {^set_timing_derate -late 1\.05$}] >= 0}] 1
test::equal period [expr {[lsearch -regexp $sdc {^create_clock -name clk_dig -period 100 }] >= 0}] 1

# CPU TIME OF A CHILD
set result [test::value timed_status {rtl::timed sh -c {exit 3}}]
test::equal timed_status_kept [lindex $result 0] 3
set result [test::value timed_cpu {rtl::timed sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo done}}]
test::equal timed_output [lindex $result 1] done
test::report timed_counts_cpu [expr {[lindex $result 2] > 0.01}] "CPU time [lindex $result 2] s for a busy loop"

test::done
