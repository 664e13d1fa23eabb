source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools records.tcl]
source [file join $test::root tools blocks.tcl]
source [file join $test::root tools threshold.tcl]

set cases [file join $test::root tests cases blocks]
set folder [test::scratch]

# TRANSFER FIT
# Residues solved from r = G vin - D J + offset - k r^3 at the bench's inputs, with D from the
# ideal thresholds at +-0.15 V
proc residue {vin gain jump offset cubic} {
    set level [expr {$vin > 0.15 ? 1 : ($vin < -0.15 ? -1 : 0)}]
    set r [expr {$gain * $vin - $level * $jump + $offset}]
    for {set k 0} {$k < 60} {incr k} {
        set r [expr {$gain * $vin - $level * $jump + $offset - $cubic * $r * $r * $r}]
    }
    return [list $vin $level $r]
}

set inputs {0 0.10 -0.10 0.20 -0.20 0.40 -0.40 0.50 -0.50 0.58 -0.58}
foreach {name gain jump offset cubic} {
    high 2.002 0.5995 3e-4 0.01
    low 1.997 0.6007 -4e-4 -0.02
} {
    set points [lmap vin $inputs {residue $vin $gain $jump $offset $cubic}]
    set fit [test::value fit_$name {blocks::transfer_fit $points}]
    if {$fit ne ""} {
        test::near fit_${name}_gain [dict get $fit gain] $gain 1e-7
        test::near fit_${name}_jump [dict get $fit jump] $jump 1e-7
        test::near fit_${name}_offset [dict get $fit offset] $offset 1e-8
        test::near fit_${name}_cubic [dict get $fit cubic] $cubic 1e-5
        test::near fit_${name}_worst [dict get $fit worst] 0 1e-9
    }
}

set points [lmap vin $inputs {residue $vin 2.0 0.6 0 0}]
test::fails fit_missing_segment {
    blocks::transfer_fit [lsearch -all -inline -not -index 1 $points -1]
} "*DAC level -1*"
test::fails fit_wrong_level {
    blocks::transfer_fit [linsert $points 0 {0.3 2 0.0}]
} "*not -1, 0 or +1*"
test::fails fit_singular {
    blocks::least_squares {{1 2 3} {2 4 6} {3 6 9}}
} "*singular*"

# SETTLING
# Errors from the parameter file's settling formula at 47 ns, in the slewing and the linear
# regime, must give back the tau they were made with.
foreach {name r slew tau} {
    slewing 0.56 150e6 3e-9
    slewing_negative -0.56 150e6 4e-9
    linear 0.2 150e6 2e-9
} {
    set error [blocks::settling_error $r 47e-9 $slew $tau]
    test::near tau_$name [blocks::tau $r $error 47e-9 $slew] $tau [expr {$tau * 1e-6}]
}
test::near error_sign [expr {[blocks::settling_error -0.56 47e-9 150e6 4e-9] < 0}] 1 0
test::fails tau_unsettled {blocks::tau 0.5 0.6 47e-9 150e6} "*not below*"

# The worse of two steps in both orders: the smaller slew and the larger tau
set fast [list 0.56 [blocks::settling_error 0.56 47e-9 200e6 3e-9] 200e6]
set slow [list -0.56 [blocks::settling_error -0.56 47e-9 120e6 4e-9] 120e6]
foreach {name steps} [list slow_last [list $fast $slow] slow_first [list $slow $fast]] {
    set result [test::value settling_$name {blocks::settling $steps 47e-9}]
    if {$result ne ""} {
        test::near settling_${name}_slew [dict get $result slew] 120e6 1
        # with the fast step's slew lowered to 120 V/us its tau comes out above 3 ns, but the
        # slow step's 4 ns stays the larger
        test::near settling_${name}_tau [dict get $result tau] 4e-9 1e-14
    }
}
test::fails settling_one_sign {blocks::settling [list $fast $fast] 47e-9} "*each sign*"

# A residue that slews at 150 V/us from 0 to 0.45 V, then settles exponentially with 2 ns
set times {}
set values {}
for {set k 0} {$k <= 600} {incr k} {
    set t [expr {$k * 0.1e-9}]
    lappend times $t
    if {$t < 3e-9} {
        lappend values [expr {150e6 * $t}]
    } else {
        lappend values [expr {0.56 - 0.11 * exp(-($t - 3e-9) / 2e-9)}]
    }
}
test::near slew_known [blocks::slew $times $values 0 50e-9] 150e6 1.5e6
test::fails slew_flat {blocks::slew $times [lrepeat 601 0.2] 0 50e-9} "*never moves*"

# STAGE RECORD
# A stage run in miniature: the amplify phase high from 50 to 98 ns of three normal periods,
# the next stage's early phase falling 46 ns after each rise, then one sample a 150 ns phase.
# The residue steps to its target at each rise, and the digits hold D + 1.
proc stage_record {path targets {common 0.9} {rows ""}} {
    set starts {}
    set t 300e-9
    foreach target $targets {
        lappend starts $t
        set t [expr {$t + 200e-9}]
    }
    set end $t
    set lines [list "time sampling amplify next residue common digit1 digit0 xp xn op on o1p o1n ctrl pgp pgn ibias"]
    set count 0
    for {set k 0} {$k * 1e-9 <= $end} {incr k} {
        set t [expr {$k * 1e-9}]
        set amplify 0.0
        set next 0.0
        set sampling 0.0
        set residue 0.0
        set digits {0.0 1.8}
        if {$t < 300e-9} {
            set phase [expr {fmod($t, 100e-9)}]
            set amplify [expr {$phase >= 50e-9 && $phase < 98e-9 ? 1.8 : 0.0}]
            set next [expr {$phase >= 50e-9 && $phase < 96e-9 ? 1.8 : 0.0}]
            set sampling [expr {$phase < 47e-9 ? 1.8 : 0.0}]
        } else {
            foreach start $starts target $targets {
                set phase [expr {$t - $start}]
                if {$phase >= 0 && $phase < 200e-9} {
                    set sampling [expr {$phase < 47e-9 ? 1.8 : 0.0}]
                    if {$phase >= 50e-9 && $phase < 198e-9} {
                        set amplify 1.8
                        set residue [expr {$phase >= 60e-9 ? [lindex $target 1] : 0.0}]
                        # 1 mV left until the amplify time
                        if {$phase < 97e-9} {
                            set residue [expr {$residue + 0.001}]
                        }
                    }
                    if {$phase >= 50e-9 && $phase < 196e-9} {
                        set next 1.8
                    }
                    set digits [lindex {{0.0 0.0} {0.0 1.8} {1.8 0.0}} [expr {[lindex $target 0] + 1}]]
                }
            }
        }
        lappend lines [join [list $t $sampling $amplify $next $residue $common {*}$digits \
            0.5 0.5 0.9 0.9 0.6 0.6 0.66 0.55 0.55 1e-5] " "]
        incr count
        if {$rows ne "" && $count >= $rows} {
            break
        }
    }
    test::write $path "[join $lines \n]\n"
}

set columns {time sampling amplify next residue common digit1 digit0 xp xn op on o1p o1n ctrl pgp pgn ibias}
stage_record [file join $folder stage.txt] {{1 0.2} {-1 -0.3} {0 0.05}}
set table [records::read_table [file join $folder stage.txt] $columns]
set result [test::value stage_samples {blocks::stage_samples $table {0.5 -0.45 0.025}}]
if {$result ne ""} {
    test::near stage_amplify_time [dict get $result amplify_time] 46e-9 0.6e-9
    set samples [dict get $result samples]
    test::equal stage_digits [lmap sample $samples {dict get $sample digit}] {2 0 1}
    test::near stage_final [dict get [lindex $samples 1] final] -0.3 1e-9
    test::near stage_early_error [expr {[dict get [lindex $samples 0] early] - [dict get [lindex $samples 0] final]}] 0.001 1e-6
}
test::fails stage_inputs_short {blocks::stage_samples $table {0.5 -0.45}} "*3 long amplify phases for 2 inputs*"

foreach {name common ok} {cm_9mv 0.909 1 cm_11mv 0.911 0 cm_minus_11mv 0.889 0} {
    stage_record [file join $folder $name.txt] {{1 0.2} {-1 -0.3}} $common
    set table [records::read_table [file join $folder $name.txt] $columns]
    if {$ok} {
        test::value stage_$name {blocks::stage_samples $table {0.5 -0.45}}
        test::report stage_$name 1 ""
    } else {
        test::fails stage_$name {blocks::stage_samples $table {0.5 -0.45}} "*common mode*"
    }
}

# a record cut off in its second sample
stage_record [file join $folder cut.txt] {{1 0.2} {-1 -0.3}} 0.9 450
set table [records::read_table [file join $folder cut.txt] $columns]
test::fails stage_cut {blocks::stage_samples $table {0.5 -0.45}} "*long amplify phases*"
test::fails stage_garbled {records::read_table [file join $cases garbled_stage.txt] $columns} "*not a number*"
test::fails stage_missing {records::read_table [file join $cases no_such_record.txt] $columns} "*missing*"
set table [records::read_table [file join $folder stage.txt] $columns]
test::fails stage_no_column {blocks::stage_samples [dict remove $table digit0] {0.5 -0.45 0.025}} "*no column digit0*"

# THRESHOLDS
# The flash copy that ramps across 0 V: middle steps at +3 mV while high stays 0 and low 1.
set decisions {}
for {set k 0} {$k <= 24} {incr k} {
    set vin [expr {-0.036 + 0.003 * $k}]
    lappend decisions [list [expr {$k * 100e-9}] $vin [list [expr {$vin > 0.004}] 0 1]]
}
test::near flash_middle [threshold::crossing $decisions {mid_middle mid_high mid_low} -0.056 0.056 -0.035 0.035 {0 1}] 0.0045 1e-9
test::fails flash_other_wrong {
    threshold::crossing $decisions {mid_middle mid_high mid_low} -0.056 0.056 -0.035 0.035 {1 1}
} "*reads 0*"

# OPERATING POINT
set transient {xp 0.50 xn 0.50 op 0.90 on 0.90 o1p 0.60 o1n 0.60}
foreach {name node shift ok} {
    first_9mv xp 0.009 1
    last_9mv o1n -0.009 1
    first_11mv xp 0.011 0
    last_11mv o1n -0.011 0
} {
    set operating [dict replace $transient $node [expr {[dict get $transient $node] + $shift}]]
    # the other nodes 2 mV off, so the check must pick the larger difference in either order
    dict for {other value} $operating {
        if {$other ne $node} {
            dict set operating $other [expr {$value + 0.002}]
        }
    }
    if {$ok} {
        set found [test::value operating_$name {blocks::operating_check $transient $operating}]
        test::equal operating_${name}_node [lindex $found 1] $node
    } else {
        test::fails operating_$name {blocks::operating_check $transient $operating} "*off the transient at $node*"
    }
}
test::fails operating_missing {blocks::operating_check $transient [dict remove $transient o1p]} "*no operating point for o1p*"

# INPUT NETWORK
# Fifteen samples of a 4.667 MHz source of 0.6 V through a network of known gain, delay and
# curvature, at the clock's p1e falls.
foreach {name gain delay a2 a3} {
    positive 0.9985 1.2e-9 0.002 -0.004
    negative 0.9991 0.8e-9 -0.003 0.005
} {
    set frequency [expr {10e6 * 7 / 15.0}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set times {}
    set values {}
    for {set k 2} {$k < 17} {incr k} {
        set t [expr {$k * 100e-9 + 48e-9}]
        set v [expr {0.6 * sin($omega * ($t - $delay))}]
        lappend times $t
        lappend values [expr {1e-4 + $gain * $v + $a2 * $v * $v + $a3 * $v * $v * $v}]
    }
    set fit [test::value input_$name {blocks::input_fit $times $values 0.6 $frequency}]
    if {$fit ne ""} {
        test::near input_${name}_gain [dict get $fit gain] $gain 1e-6
        test::near input_${name}_delay [dict get $fit delay] $delay 2e-12
        test::near input_${name}_a2 [dict get $fit a2] $a2 1e-5
        test::near input_${name}_a3 [dict get $fit a3] $a3 1e-5
    }
}
test::fails input_short {blocks::input_fit [lrange $times 0 5] [lrange $values 0 5] 0.6 $frequency} "*at least 9*"

# kT/C of 1 pF a side at 85 C
test::near sampling_noise [blocks::sampling_noise 1e-12 85] 99.43e-6 0.05e-6
test::fails sampling_noise_zero {blocks::sampling_noise 0 27} "*not positive*"

# PARAMETER FILE
set path [file join $folder parameters.txt]
set values {vref 0.5996 mdac1_gain 1.9994 trim_code 8}
test::value write {blocks::write_parameters $path $values {vref mdac1_gain trim_code}}
set back [test::value read_back {blocks::read_pairs $path}]
test::equal read_back_names [dict keys $back] {vref mdac1_gain trim_code}
test::near read_back_gain [dict get $back mdac1_gain] 1.9994 1e-12
test::fails write_missing {blocks::write_parameters $path $values {vref mdac1_gain trim_code mdac1_jump}} "*mdac1_jump was not measured*"
test::fails write_unknown {blocks::write_parameters $path $values {vref trim_code}} "*mdac1_gain is not one*"
test::fails write_not_number {blocks::write_parameters $path {vref nan} {vref}} "*not*number*"
test::fails read_repeated {blocks::read_pairs [file join $cases repeated.txt]} "*given twice*"
test::fails read_garbled {blocks::read_pairs [file join $cases garbled_pairs.txt]} "*expected a name and a value*"
test::fails read_empty {blocks::read_pairs [file join $cases empty.txt]} "*: empty"

# COMMAND
# Runs the tool in a scratch folder with the given environment; it must fail with a message.
proc command_fails {name arguments environment pattern} {
    set settings {}
    foreach {variable value} $environment {
        lappend settings $variable=$value
    }
    set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR {*}$settings \
        tclsh [file join $test::root tools block_runs.tcl] {*}$arguments 2>@1} output]
    test::report $name [expr {$status && [string match $pattern $output]}] "exit $status: $output"
}
command_fails command_no_set {} {} "*usage*"
command_fails command_wrong_set {spectrum out.txt} {} "*usage*"
command_fails command_no_header {model out.txt} [list SIGNOFF_DIR $folder] "*SIGNOFF_HEADER is not set*"
command_fails command_missing_netlist {model out.txt} [list SIGNOFF_DIR $folder \
    SIGNOFF_HEADER [file join $cases empty.txt] SIGNOFF_NETLIST [file join $cases no_such_netlist.spice]] \
    "*SIGNOFF_NETLIST names a missing file*"
command_fails command_no_temperature {model out.txt} [list SIGNOFF_DIR $folder \
    SIGNOFF_HEADER [file join $cases empty.txt] SIGNOFF_NETLIST [file join $cases empty.txt]] \
    "*sets no .temp*"

test::done
