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

# Writes both runs as wrdata tables over the window, each tone at its own amplitude and phase
proc write_records {folder mode loop tones start stop} {
    set step 5e-10
    set offsets {0.9 0.9 2e-5 2e-5}
    set scale {4e-3 4e-3 4e-3 4e-3}
    foreach run {v i} {
        set components {}
        set k 0
        foreach frequency $tones {
            lassign [probe_phasors $loop $frequency] voltage current
            set phasors [expr {$run eq "v" ? $voltage : $current}]
            set rotation [list [expr {cos(0.7 * $k)}] [expr {sin(0.7 * $k)}]]
            set parts {}
            foreach phasor $phasors amplitude $scale {
                lassign [loop::multiply $phasor $rotation] re im
                lappend parts [expr {$amplitude * $re}] [expr {$amplitude * $im}]
            }
            lappend components [list [expr {2.0 * $::pi * $frequency}] $parts]
            incr k
        }
        set lines [list " time            v(va)           v(vb)           i(vprobe_a)     i(vprobe_b)"]
        set first [expr {int(floor($start / $step)) - 2}]
        set last [expr {int(ceil($stop / $step)) + 2}]
        for {set n $first} {$n <= $last} {incr n} {
            set t [expr {$n * $step}]
            lassign $offsets a b c d
            foreach component $components {
                lassign $component omega parts
                set cosine [expr {cos($omega * $t)}]
                set sine [expr {sin($omega * $t)}]
                lassign $parts r0 i0 r1 i1 r2 i2 r3 i3
                set a [expr {$a + $r0 * $cosine - $i0 * $sine}]
                set b [expr {$b + $r1 * $cosine - $i1 * $sine}]
                set c [expr {$c + $r2 * $cosine - $i2 * $sine}]
                set d [expr {$d + $r3 * $cosine - $i3 * $sine}]
            }
            lappend lines [format " %.8e %.8e %.8e %.8e %.8e" $t $a $b $c $d]
        }
        test::write [file join $folder loop_${mode}_$run.txt] [join $lines \n]\n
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

# The two loops sit on the standard grid: the differential one crosses over near 58 MHz and the
# common-mode one near 95 MHz with the lower margin.
set dm {a0 2000.0 f1 100e3 f2 100e6 h 0.45 za 2000.0 zb 6000.0}
set cm {a0 300.0 f1 1e6 f2 150e6 h 0.5 za 2000.0 zb 6000.0}
lassign [loop::tone_set standard] start stop tones
lassign [two_pole_margin $dm] ugf_dm pm_dm
lassign [two_pole_margin $cm] ugf_cm pm_cm
puts [format "known margins: dm %.2f deg at %.2f MHz, cm %.2f deg at %.2f MHz" $pm_dm [expr {$ugf_dm * 1e-6}] $pm_cm [expr {$ugf_cm * 1e-6}]]

proc ugf_near {name result figure expected} {
    test::figure $name $result $figure [expr {$expected * 1e-6}] [expr {$expected * 2e-9}]
}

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
set frequency [lindex $tones 10]
set exact [loop::multiply [amplifier $dm $frequency] [list [expr {6000.0 / 8000.0}] 0.0]]
set combined [lindex [lsearch -exact -index 0 -real -inline $response $frequency] 1]
test::near combination_real [lindex $combined 0] [lindex $exact 0] 1e-9
test::near combination_imaginary [lindex $combined 1] [lindex $exact 1] 1e-9
set margin [test::value margin_from_phasors {loop::margin $response}]
if {$margin ne ""} {
    test::near margin_pm [dict get $margin pm_deg] $pm_dm 0.1
    test::near margin_ugf [expr {[dict get $margin ugf_hz] * 1e-6}] [expr {$ugf_dm * 1e-6}] [expr {$ugf_dm * 2e-9}]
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

# TONE GRID
test::equal grid_standard_free [loop::relations $tones [expr {1.0 / ($stop - $start)}]] {}
set widest 0.0
foreach a [lrange $tones 0 end-1] b [lrange $tones 1 end] {
    set widest [expr {max($widest, $b / $a)}]
}
test::report grid_standard_spacing [expr {$widest <= 1.15}] "consecutive tones lie up to $widest apart"
test::near grid_standard_bottom [lindex $tones 0] 7.5e6 1
test::near grid_standard_top [lindex $tones end] 650.5e6 1
lassign [loop::tone_set fine] fine_start fine_stop fine_tones
test::equal grid_fine_free [loop::relations $fine_tones [expr {1.0 / ($fine_stop - $fine_start)}]] {}
set widest 0.0
foreach a [lrange $fine_tones 0 end-1] b [lrange $fine_tones 1 end] {
    set widest [expr {max($widest, $b / $a)}]
}
test::report grid_fine_spacing [expr {$widest <= 1.075}] "fine tones up to $widest apart"
test::report grid_fine_reach [expr {[lindex $fine_tones end] >= [lindex $tones end]}] \
    "fine grid stops at [lindex $fine_tones end]"

# Each tone of a related triple is reported, so the checks look for one entry
proc relation_found {name tones expected} {
    set found [loop::relations $tones 1e6]
    test::report $name [expr {$expected in $found}] "'$expected' not among: $found"
}
relation_found relation_sum {3e6 5e6 8e6} {8e+06 Hz is 3e+06 + 5e+06 Hz}
relation_found relation_difference {4e6 6e6 11e6 17e6} {6e+06 Hz is 1.7e+07 - 1.1e+07 Hz}
relation_found relation_multiple {3e6 7e6 9e6} {9e+06 Hz is 3 times 3e+06 Hz}
relation_found relation_inside_bin {5e6 7e6 12.3e6} {1.23e+07 Hz is 5e+06 + 7e+06 Hz}
test::equal relation_outside_bin [loop::relations {5e6 7e6 12.6e6} 1e6] {}
test::equal relation_none [loop::relations {3e6 5e6 7e6 11e6} 1e6] {}
test::fails grid_even_bin {loop::grid {9 16} 41 200 1.10 1.15} "*not a positive odd*"
test::fails grid_related_anchors {loop::grid {9 27} 41 200 1.10 1.15} "*harmonic relations*"
test::fails grid_unknown {loop::tone_set coarse} "*no tone grid*"

test::value spacing_good {loop::check_spacing $tones {56e6 210e6} 1.15}
test::report spacing_good_passes 1 ""
test::fails spacing_beyond_top {loop::check_spacing $tones {56e6 330e6} 1.15} "*below twice the crossover*"
test::fails spacing_gap_near_crossover \
    {loop::check_spacing [lreplace $tones 17 17] {56e6 210e6} 1.15} "*apart near the crossovers*"
test::fails spacing_low_crossover {loop::check_spacing [lrange $tones 6 end] {12e6 210e6} 1.15} "*tones start at*"
test::value spacing_gap_far_below {loop::check_spacing [lreplace $tones 1 1] {56e6 210e6} 1.15}
test::report spacing_gap_far_below_passes 1 ""

# GENERATED TONE FILES
# The committed tone files must be exactly what the generator writes today.
foreach {name file} {standard loop_tones.inc fine loop_tones_fine.inc} {
    set path [file join $test::root benches $file]
    set written [test::value generate_$name {exec tclsh [file join $test::root tools loop_tones.tcl] $name}]
    set channel [open $path]
    set committed [string trimright [read $channel] \n]
    close $channel
    test::report committed_$name [expr {$written eq $committed}] "$file differs from tools/loop_tones.tcl $name"
}

# POST SCRIPT
set folder [test::scratch]
set records [file join $folder records]
file mkdir $records
foreach {name loop} [list dm $dm cm $cm] {
    file mkdir [file join $records $name]
    write_records [file join $records $name] $name $loop $tones $start $stop
}
foreach {name dm_loop cm_loop from_dm from_cm} [list dm_lower $cm $dm cm dm cm_lower $dm $cm dm cm] {
    set case [file join $folder $name]
    file mkdir $case
    write_tones $case $start $stop $tones
    foreach run {v i} {
        file copy -force [file join $records $from_dm loop_${from_dm}_$run.txt] [file join $case loop_dm_$run.txt]
        file copy -force [file join $records $from_cm loop_${from_cm}_$run.txt] [file join $case loop_cm_$run.txt]
    }
    set result [test::post loop_post.tcl $case]
    lassign [two_pole_margin $dm_loop] ugf_d pm_d
    lassign [two_pole_margin $cm_loop] ugf_c pm_c
    test::figure ${name}_pm_dm $result pm_dm_deg $pm_d 0.1
    test::figure ${name}_pm_cm $result pm_cm_deg $pm_c 0.1
    test::figure ${name}_pm $result pm_deg [expr {min($pm_d, $pm_c)}] 0.1
    ugf_near ${name}_ugf_dm $result ugf_dm_mhz $ugf_d
    ugf_near ${name}_ugf_cm $result ugf_cm_mhz $ugf_c
}
# BAD RECORDS
set good [file join $folder cm_lower]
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
    lset lines 200 " [lindex [lindex $lines 200] 0] 0.9 0.9 x 1e-5"
    test::write $path [join $lines \n]
}
bad_case tones_below_crossing {
    write_tones $case $::start $::stop [lrange $::tones 0 5]
}
bad_case tone_not_whole {
    write_tones $case $::start $::stop [concat $::tones 2.25e6]
}
bad_case harmonic_tone {
    write_tones $case $::start $::stop [lsort -real [concat $::tones 41e6]]
}
bad_case sparse_near_crossover {
    write_tones $case $::start $::stop [lreplace $::tones 17 17]
}
bad_case window_outside_record {
    write_tones $case $::start 4.4e-6 $::tones
}

# TONE SPACING ON RECORDED RESPONSES
# Tone responses of stage1_loop on the standard grid and of stage1_loop_fine on the grid with
# half its spacing, both at tt on the same schematic. Halving the spacing must move each
# margin by less than 1 degree.
set cases_folder [file join $test::root tests cases loop_spacing]
set standard [test::value spacing_read_standard {loop::read_response [file join $cases_folder standard_tt.txt]}]
set fine [test::value spacing_read_fine {loop::read_response [file join $cases_folder fine_tt.txt]}]
if {$standard ne "" && $fine ne ""} {
    foreach {grid response limit} [list standard $standard 1.15 fine $fine 1.075] {
        set frequencies [lmap point [dict get $response dm] {lindex $point 0}]
        set ratios [lmap a [lrange $frequencies 0 end-1] b [lrange $frequencies 1 end] {expr {$b / $a}}]
        test::report spacing_${grid}_grid [expr {[tcl::mathfunc::max {*}$ratios] <= $limit}] \
            "recorded $grid tones lie up to [tcl::mathfunc::max {*}$ratios] apart"
    }
    set lowest {}
    foreach mode {dm cm} {
        set coarse [test::value spacing_margin_standard_$mode {loop::margin [dict get $standard $mode]}]
        set dense [test::value spacing_margin_fine_$mode {loop::margin [dict get $fine $mode]}]
        if {$coarse ne "" && $dense ne ""} {
            set shift [expr {[dict get $dense pm_deg] - [dict get $coarse pm_deg]}]
            puts [format "spacing %s: %.3f deg on the standard grid, %.3f on the fine one" $mode \
                [dict get $coarse pm_deg] [dict get $dense pm_deg]]
            test::report spacing_shift_$mode [expr {abs($shift) < 1.0}] "margin moves by $shift deg"
            dict lappend lowest standard [dict get $coarse pm_deg]
            dict lappend lowest fine [dict get $dense pm_deg]
        }
    }
    if {[dict size $lowest] == 2} {
        set shift [expr {[tcl::mathfunc::min {*}[dict get $lowest fine]] - [tcl::mathfunc::min {*}[dict get $lowest standard]]}]
        test::report spacing_shift_pm [expr {abs($shift) < 1.0}] "lower margin moves by $shift deg"
    }
}
set case [file join $folder response_garbled]
file mkdir $case
test::write [file join $case response.txt] "dm 4.5e6 1.0 -2.0\ndm 7.5e6 1.0\n"
test::fails response_garbled {loop::read_response [file join $case response.txt]} "*expected mode*"
test::write [file join $case empty.txt] "# nothing\n"
test::fails response_empty {loop::read_response [file join $case empty.txt]} "*no tones*"

# IDEAL LOOP IN NGSPICE
# The fixture deck holds a fully differential loop of ideal elements behind the benches' own
# tone file and probe, which pins down the probe's signs in both modes.
set case [file join $folder ngspice]
file mkdir $case
file copy -force [file join $test::root tests cases loop loop_ideal.sp] $case
file copy -force [file join $test::root benches loop_tones.inc] $case
if {[catch {exec sh -c "cd '$case' && ngspice -b loop_ideal.sp > ngspice.log 2>&1"} message]} {
    test::report ngspice_run 0 "ngspice failed: $message"
} else {
    set result [test::post loop_post.tcl $case]
    set dm_deck [dict create a0 2000.0 f1 [expr {1.0 / (2 * $pi * 1e6 * 1.5915e-12)}] \
        f2 [expr {1.0 / (2 * $pi * 1e3 * 1.5915e-12)}] h 0.45 za 2000.0 zb 6000.0]
    set cm_deck [dict create a0 300.0 f1 [expr {1.0 / (2 * $pi * 1e6 * 159.15e-15)}] \
        f2 [expr {1.0 / (2 * $pi * 1e3 * 1.061e-12)}] h 0.5 za 2000.0 zb 6000.0]
    lassign [two_pole_margin $dm_deck] ugf_d pm_d
    lassign [two_pole_margin $cm_deck] ugf_c pm_c
    test::figure ngspice_pm_dm $result pm_dm_deg $pm_d 0.1
    test::figure ngspice_pm_cm $result pm_cm_deg $pm_c 0.1
    ugf_near ngspice_ugf_dm $result ugf_dm_mhz $ugf_d
    ugf_near ngspice_ugf_cm $result ugf_cm_mhz $ugf_c
}

test::done
