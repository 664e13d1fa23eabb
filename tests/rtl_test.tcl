source [file join [file dirname [info script]] harness.tcl]

set folder [test::scratch]
set design [file join $test::root rtl hompipe_correct.sv]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the correction logic with each FROM replaced by its TO, all of which must match
proc variant {name args} {
    set text [read_text $::design]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "variant $name: '$from' is not in the design"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::folder variants $name.sv]
    test::write $path $text
    return $path
}

# Runs a command bench in a run folder of its own, with the environment given
proc run {script name settings} {
    set run [file join $::folder runs $name]
    file mkdir $run
    set saved {}
    foreach {variable value} $settings {
        dict set saved $variable [expr {[info exists ::env($variable)] ? $::env($variable) : ""}]
        set ::env($variable) $value
    }
    set result [test::post $script $run]
    dict for {variable value} $saved {
        if {$value eq ""} {
            unset ::env($variable)
        } else {
            set ::env($variable) $value
        }
    }
    return $result
}

proc figure_at_least {name result figure least} {
    if {[dict get $result status] != 0 || ![dict exists $result figures $figure]} {
        test::report $name 0 "exit [dict get $result status]: [string trim [dict get $result output]]"
        return
    }
    set value [dict get $result figures $figure]
    test::report $name [expr {$value >= $least}] "$figure is $value, expected at least $least"
}

proc fails_to_run {name result pattern} {
    set output [dict get $result output]
    set ok [expr {[dict get $result status] > 0 && [dict size [dict get $result figures]] == 0
                  && [string match -nocase $pattern $output]}]
    test::report $name $ok "exit [dict get $result status], output: [string range [string trim $output] end-400 end]"
}

# SELF-CHECKING BENCH
# The bench compares 2789 codes less the 8 lost to the reset in the middle of the run.
set clean [run rtl_bench.tcl clean {}]
test::figure bench_clean_failures $clean failures 0 0
test::figure bench_clean_checked $clean checked 2781 0

set patch [read_text [file join $test::root tests cases faults stage1_alignment_short.patch]]
set faults [dict create \
    stage1_short [list \
        {logic [1:0] stage1_delay [4];} {logic [1:0] stage1_delay [3];} \
        {assign digit[1] = stage1_delay[3];} {assign digit[1] = stage1_delay[2];} \
        {for (int i = 0; i < 4; i++) stage1_delay[i] <= '0;} {for (int i = 0; i < 3; i++) stage1_delay[i] <= '0;} \
        {for (int i = 1; i < 4; i++) stage1_delay[i]} {for (int i = 1; i < 3; i++) stage1_delay[i]}] \
    stage23_long [list \
        {assign digit[2] = stage23_delay[2][3:2];} {assign digit[2] = stage23_delay[1][3:2];}] \
    weights_doubled [list \
        {sum = sum + ({9'd0, digit[k]} << (9 - k));} {sum = sum + ({9'd0, digit[k]} << (10 - k));}] \
    stage8_early [list \
        {assign digit[8] = captured[3:2];} {assign digit[8] = raw[3:2];}] \
    test_wrong_stage [list \
        {code <= test ? {clamped[9:2], digit[1]} : clamped;} {code <= test ? {clamped[9:2], digit[2]} : clamped;}] \
    test_swapped [list \
        {code <= test ? {clamped[9:2], digit[1]} : clamped;} {code <= test ? clamped : {clamped[9:2], digit[1]};}] \
    valid_early [list \
        {valid <= filled >= FILL[2:0] - 3'd1;} {valid <= filled >= FILL[2:0] - 3'd2;}] \
    valid_late [list \
        {valid <= filled >= FILL[2:0] - 3'd1;} {valid <= filled >= FILL[2:0];}] \
    valid_kept_in_reset [list \
        {      valid         <= 1'b0;} {}] \
]
dict for {name changes} $faults {
    set result [run rtl_bench.tcl $name [list HOMPIPE_RTL [variant $name {*}$changes]]]
    figure_at_least bench_catches_$name $result failures 1
}

# The planted fault and the stage1_short variant make the same change.
test::equal planted_fault_matches [expr {[string first {+  logic [1:0] stage1_delay [3];} $patch] >= 0
                                         && [string first {+  assign digit[1] = stage1_delay[2];} $patch] >= 0}] 1

# The ramp gives the same stage-1 digit for long runs, so the alignment fault shows on only a
# part of the codes, but the random part of the record catches it many times over.
set result [run rtl_bench.tcl stage1_short_count [list HOMPIPE_RTL [file join $folder variants stage1_short.sv]]]
figure_at_least bench_stage1_short_many $result failures 100

# MISSING OR GARBLED INPUTS
file mkdir [file join $folder empty_model]
fails_to_run bench_no_model [run rtl_bench.tcl no_model [list HOMPIPE_MODEL [file join $folder empty_model]]] "*model is missing*"

set broken [file join $folder variants broken.sv]
test::write $broken "[read_text $design]\nmodule broken (input logic a\n"
fails_to_run bench_compile_error [run rtl_bench.tcl compile_error [list HOMPIPE_RTL $broken]] "*iverilog stopped*"

set parameters [read_text [file join $test::root benches rtl_bench_parameters.txt]]
set garbled [file join $folder garbled_parameters.txt]
test::write $garbled [string map {"mdac2_gain            2.0" "mdac2_gain            two"} $parameters]
fails_to_run bench_garbled_parameters [run rtl_bench.tcl garbled [list HOMPIPE_PARAMETERS $garbled]] "*not a number*"

set short [file join $folder short_parameters.txt]
test::write $short [string map {"mdac3_tau             2e-9" ""} $parameters]
fails_to_run bench_missing_parameter [run rtl_bench.tcl short [list HOMPIPE_PARAMETERS $short]] "*has no mdac3_tau*"

fails_to_run bench_missing_parameter_file [run rtl_bench.tcl no_file [list HOMPIPE_PARAMETERS [file join $folder nothing.txt]]] "*missing or unreadable*"

set stuck [variant valid_stuck {valid <= filled >= FILL[2:0] - 3'd1;} {valid <= 1'b0;}]
fails_to_run bench_no_codes [run rtl_bench.tcl valid_stuck [list HOMPIPE_RTL $stuck]] "*no code was compared*"

# RESET TEST
# Without its reset, code is unknown at the check just after rst_n falls and at the four edges
# in reset (10 bits each). Without the reset of the fill count, valid is unknown at the five
# edges after release.
set clean [run rtl_reset.tcl reset_clean {}]
test::figure reset_clean $clean unknown_bits 0 0

set result [run rtl_reset.tcl code_not_reset [list HOMPIPE_RTL [variant code_not_reset {      code          <= '0;} {}]]]
test::figure reset_code_not_reset $result unknown_bits 50 0

set result [run rtl_reset.tcl count_not_reset [list HOMPIPE_RTL [variant count_not_reset {      filled        <= '0;} {}]]]
test::figure reset_count_not_reset $result unknown_bits 5 0

fails_to_run reset_compile_error [run rtl_reset.tcl reset_broken [list HOMPIPE_RTL $broken]] "*iverilog stopped*"
fails_to_run reset_missing_design [run rtl_reset.tcl reset_missing [list HOMPIPE_RTL [file join $folder nothing.sv]]] "*missing or unreadable*"

test::done
