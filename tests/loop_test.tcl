source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools records.tcl]
source [file join $test::root tools loop.tcl]

set pi [expr {acos(-1.0)}]

# KNOWN LOOP
# The amplifier is -A(s) H vb behind Za at the probe's amplifier side and the feedback side
# loads the probe with Zb, so T = A H Zb / (Za + Zb) while Tv = A H + Za/Zb and
# Ti = (1 + A H) Zb/Za differ from it and from each other.
proc amplifier {loop frequency} {
    dict with loop {}
    set s [list 0.0 [expr {2.0 * $::pi * $frequency}]]
    set first [loop::add {1.0 0.0} [loop::multiply $s [list [expr {1.0 / (2.0 * $::pi * $f1)}] 0.0]]]
    set second [loop::add {1.0 0.0} [loop::multiply $s [list [expr {1.0 / (2.0 * $::pi * $f2)}] 0.0]]]
    return [loop::divide [list [expr {$a0 * $h}] 0.0] [loop::multiply $first $second]]
}

proc probe_phasors {loop frequency} {
    dict with loop {}
    set ah [amplifier $loop $frequency]
    set one {1.0 0.0}

    # voltage run, vb = va + vx with vx = 1
    set vb [loop::divide $one [loop::add [loop::add $one $ah] [list [expr {$za / $zb}] 0.0]]]
    set va [loop::add $vb {-1.0 0.0}]
    set i [loop::multiply $vb [list [expr {1.0 / $zb}] 0.0]]
    set voltage [list $va $vb $i $i]

    # current run, ib = ia + ix with ix = 1 mA
    set admittance [loop::add [list [expr {1.0 / $zb}] 0.0] \
        [loop::multiply [loop::add $one $ah] [list [expr {1.0 / $za}] 0.0]]]
    set v [loop::divide {1e-3 0.0} $admittance]
    set ia [loop::multiply [loop::multiply {-1.0 0.0} [loop::add $one $ah]] \
        [loop::multiply $v [list [expr {1.0 / $za}] 0.0]]]
    set ib [loop::multiply $v [list [expr {1.0 / $zb}] 0.0]]
    set current [list $v $v $ia $ib]
    return [list $voltage $current]
}

# Writes both runs as wrdata tables, each tone injected at its own amplitude and phase.
proc write_records {folder mode loop tones step stop} {
    set offsets {0.9 0.9 2e-5 2e-5}
    set scale {4e-3 4e-3 4e-3 4e-3}
    foreach run {v i} {
        set channel [open [file join $folder loop_${mode}_$run.txt] w]
        puts $channel " time            v(va)           v(vb)           i(vprobe_a)     i(vprobe_b)"
        set components {}
        set k 0
        foreach frequency $tones {
            lassign [probe_phasors $loop $frequency] voltage current
            set phasors [expr {$run eq "v" ? $voltage : $current}]
            set rotation [list [expr {cos(0.7 * $k)}] [expr {sin(0.7 * $k)}]]
            lappend components [list $frequency [lmap p $phasors {loop::multiply $p $rotation}]]
            incr k
        }
        set count [expr {int(round($stop / $step))}]
        for {set n 0} {$n <= $count} {incr n} {
            set t [expr {$n * $step}]
            set row [list $t]
            foreach column {0 1 2 3} offset $offsets amplitude $scale {
                set value $offset
                foreach component $components {
                    lassign $component frequency phasors
                    lassign [lindex $phasors $column] re im
                    set angle [expr {2.0 * $::pi * $frequency * $t}]
                    set value [expr {$value + $amplitude * ($re * cos($angle) - $im * sin($angle))}]
                }
                lappend row $value
            }
            puts $channel [join [lmap x $row {format " %.8e" $x}] ""]
        }
        close $channel
    }
}

proc write_tones {folder start stop tones} {
    set text "$start $stop\n"
    foreach frequency $tones {
        append text "$frequency\n"
    }
    test::write [file join $folder loop_tones.txt] $text
}

# Unity crossing and margin of the two-pole loop from the quadratic in w^2
proc two_pole_margin {loop} {
    dict with loop {}
    set k [expr {$a0 * $h * $zb / ($za + $zb)}]
    set w1 [expr {2.0 * $::pi * $f1}]
    set w2 [expr {2.0 * $::pi * $f2}]
    set b [expr {$w1 * $w1 + $w2 * $w2}]
    set c [expr {$w1 * $w1 * $w2 * $w2 * (1.0 - $k * $k)}]
    set u [expr {(-$b + sqrt($b * $b - 4.0 * $c)) / 2.0}]
    set w [expr {sqrt($u)}]
    set pm [expr {180.0 - (atan($w / $w1) + atan($w / $w2)) * 180.0 / $::pi}]
    return [list [expr {$w / (2.0 * $::pi)}] $pm]
}

set dm {a0 2000.0 f1 40e3 f2 60e6 h 0.45 za 2000.0 zb 6000.0}
set cm {a0 300.0 f1 100e3 f2 25e6 h 0.5 za 500.0 zb 250.0}
set tones {}
foreach megahertz {1 2 3 4 5 7 10 12 15 20 25 30 35 40 50 60 80 100 150 200} {
    lappend tones [expr {$megahertz * 1e6}]
}
set start 2e-7
set stop 1.2e-6
lassign [two_pole_margin $dm] ugf_dm pm_dm
lassign [two_pole_margin $cm] ugf_cm pm_cm
puts [format "known margins: dm %.2f deg at %.2f MHz, cm %.2f deg at %.2f MHz" $pm_dm [expr {$ugf_dm * 1e-6}] $pm_cm [expr {$ugf_cm * 1e-6}]]

# FORMULA AND MARGIN
set response {}
foreach frequency $tones {
    lassign [probe_phasors $dm $frequency] voltage current
    lassign $voltage va vb
    lassign $current - - ia ib
    set tv [loop::multiply {-1 0} [loop::divide $va $vb]]
    set ti [loop::multiply {-1 0} [loop::divide $ia $ib]]
    set t [loop::divide [loop::add [loop::multiply $tv $ti] {-1 0}] [loop::add [loop::add $tv $ti] {2 0}]]
    lappend response [list $frequency $t]
}
set exact [loop::multiply [amplifier $dm 20e6] [list [expr {6000.0 / 8000.0}] 0.0]]
set combined [lindex [lsearch -exact -index 0 -real -inline $response 20e6] 1]
test::near combination_real [lindex $combined 0] [lindex $exact 0] 1e-9
test::near combination_imaginary [lindex $combined 1] [lindex $exact 1] 1e-9
set margin [test::value margin_from_phasors {loop::margin $response}]
if {$margin ne ""} {
    test::near margin_pm [dict get $margin pm_deg] $pm_dm 0.1
    test::near margin_ugf [expr {[dict get $margin ugf_hz] * 1e-6}] [expr {$ugf_dm * 1e-6}] 0.05
}
test::fails margin_no_crossing {loop::margin [lrange $response 0 5]} "*no unity crossing*"

# TONE PHASOR
set times {}
set values {}
for {set n 0} {$n <= 2000} {incr n} {
    set t [expr {$n * 1e-9}]
    lappend times $t
    lappend values [expr {0.5 + 0.2 * cos(2 * $pi * 5e6 * $t - 0.3) + 0.1 * sin(2 * $pi * 7e6 * $t)}]
}
set p [loop::phasor $times $values 5e6 2e-7 1.2e-6]
test::near phasor_amplitude [loop::magnitude $p] 0.2 1e-4
test::near phasor_phase [loop::degrees $p] [expr {-0.3 * 180 / $pi}] 0.05
set p [loop::phasor $times $values 7e6 2e-7 1.2e-6]
test::near phasor_sine_phase [loop::degrees $p] -90.0 0.05
test::fails phasor_outside {loop::phasor $times $values 5e6 1e-6 3e-6} "*not inside*"

# POST SCRIPT
set folder [test::scratch]
foreach {name dm_loop cm_loop} [list dm_lower $dm $cm cm_lower $cm $dm] {
    set case [file join $folder $name]
    file mkdir $case
    write_tones $case $start $stop $tones
    write_records $case dm $dm_loop $tones 5e-10 $stop
    write_records $case cm $cm_loop $tones 5e-10 $stop
    set result [test::post loop_post.tcl $case]
    lassign [two_pole_margin $dm_loop] ugf_d pm_d
    lassign [two_pole_margin $cm_loop] ugf_c pm_c
    test::figure ${name}_pm_dm $result pm_dm_deg $pm_d 0.1
    test::figure ${name}_pm_cm $result pm_cm_deg $pm_c 0.1
    test::figure ${name}_pm $result pm_deg [expr {min($pm_d, $pm_c)}] 0.1
    test::figure ${name}_ugf_dm $result ugf_dm_mhz [expr {$ugf_d * 1e-6}] 0.05
    test::figure ${name}_ugf_cm $result ugf_cm_mhz [expr {$ugf_c * 1e-6}] 0.05
}

# BAD RECORDS
set good [file join $folder dm_lower]
proc bad_case {name edit} {
    set case [file join $::folder $name]
    file mkdir $case
    foreach file [glob -directory $::good *.txt] {
        file copy -force $file $case
    }
    apply [list {case} $edit] $case
    test::post_fails $name loop_post.tcl $case
}
bad_case missing_current_run {file delete [file join $case loop_cm_i.txt]}
bad_case missing_tones {file delete [file join $case loop_tones.txt]}
bad_case missing_column {
    set path [file join $case loop_dm_v.txt]
    set lines [split [string trimright [read [set channel [open $path]]] \n] \n]
    close $channel
    test::write $path [join [lmap line $lines {lrange [regexp -all -inline {\S+} $line] 0 3}] \n]\n
}
bad_case garbled_value {
    set path [file join $case loop_dm_i.txt]
    set lines [split [read [set channel [open $path]]] \n]
    close $channel
    lset lines 200 " 4.9750000e-08 0.9 0.9 x 1e-5"
    test::write $path [join $lines \n]
}
bad_case tones_below_crossing {
    write_tones $case $::start $::stop [lrange $::tones 0 5]
}
bad_case tone_not_whole {
    write_tones $case $::start $::stop [concat $::tones 2.5e6]
}
bad_case window_outside_record {
    write_tones $case $::start 2.4e-6 $::tones
}

# IDEAL LOOP IN NGSPICE
# The fixture deck holds the two loops above as ideal elements and pins down the probe's signs.
set case [file join $folder ngspice]
file mkdir $case
file copy -force [file join $test::root tests cases loop loop_ideal.sp] $case
if {[catch {exec sh -c "cd '$case' && ngspice -b loop_ideal.sp > ngspice.log 2>&1"} message]} {
    test::report ngspice_run 0 "ngspice failed: $message"
} else {
    set result [test::post loop_post.tcl $case]
    set dm_deck [dict create a0 2000.0 f1 [expr {1.0 / (2 * $pi * 1e6 * 3.979e-12)}] \
        f2 [expr {1.0 / (2 * $pi * 1e3 * 2.6526e-12)}] h 0.45 za 2000.0 zb 6000.0]
    set cm_deck [dict create a0 300.0 f1 [expr {1.0 / (2 * $pi * 1e6 * 1.5915e-12)}] \
        f2 [expr {1.0 / (2 * $pi * 1e3 * 6.3662e-12)}] h 0.5 za 500.0 zb 250.0]
    lassign [two_pole_margin $dm_deck] ugf_d pm_d
    lassign [two_pole_margin $cm_deck] ugf_c pm_c
    test::figure ngspice_pm_dm $result pm_dm_deg $pm_d 0.1
    test::figure ngspice_pm_cm $result pm_cm_deg $pm_c 0.1
    test::figure ngspice_ugf_dm $result ugf_dm_mhz [expr {$ugf_d * 1e-6}] 0.05
    test::figure ngspice_ugf_cm $result ugf_cm_mhz [expr {$ugf_c * 1e-6}] 0.05
}

test::done
