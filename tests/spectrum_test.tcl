source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools spectrum.tcl]

set folder [test::scratch]
set cases [file join $test::root tests cases spectrum]
set count 4096
set pi [expr {acos(-1.0)}]

# Seeded Gaussian noise with no DC and nothing in the listed bins, scaled to exactly rms, so
# every bin but those holds it and the expected figures follow from the amplitudes alone.
proc noise {count rms seed bins} {
    set state $seed
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(6364136223846793005 * $state + 1442695040888963407) % 18446744073709551616}]
        set first [expr {(($state >> 11) + 0.5) / 9007199254740992.0}]
        set state [expr {(6364136223846793005 * $state + 1442695040888963407) % 18446744073709551616}]
        set second [expr {(($state >> 11) + 0.5) / 9007199254740992.0}]
        lappend values [expr {sqrt(-2.0 * log($first)) * cos(2.0 * $::pi * $second)}]
    }

    # MEAN AND BINS REMOVED
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set values [lmap value $values {expr {$value - $mean}}]
    foreach bin $bins {
        set c 0.0
        set s 0.0
        set n 0
        foreach value $values {
            set phase [expr {2.0 * $::pi * $bin * $n / $count}]
            set c [expr {$c + $value * cos($phase)}]
            set s [expr {$s + $value * sin($phase)}]
            incr n
        }
        set c [expr {2.0 * $c / $count}]
        set s [expr {2.0 * $s / $count}]
        set cleaned {}
        set n 0
        foreach value $values {
            set phase [expr {2.0 * $::pi * $bin * $n / $count}]
            lappend cleaned [expr {$value - $c * cos($phase) - $s * sin($phase)}]
            incr n
        }
        set values $cleaned
    }

    set square 0.0
    foreach value $values {
        set square [expr {$square + $value * $value}]
    }
    set scale [expr {$rms / sqrt($square / $count)}]
    return [lmap value $values {expr {$value * $scale}}]
}

# A sine of the given amplitude at bin with harmonics {order dBc ...}, plus the noise
proc record {name amplitude bin harmonics noise_values} {
    set lines {}
    for {set n 0} {$n < $::count} {incr n} {
        set phase [expr {2.0 * $::pi * $bin * $n / $::count + 0.3}]
        set value [expr {512.0 + $amplitude * sin($phase) + [lindex $noise_values $n]}]
        foreach {order level} $harmonics {
            set value [expr {$value + $amplitude * pow(10.0, $level / 20.0) * sin($order * $phase + 1.1)}]
        }
        lappend lines [format %.12f $value]
    }
    set path [file join $::folder $name.txt]
    test::write $path [join $lines \n]\n
    return $path
}

# Expected SNDR and SFDR from the amplitudes
proc expected {harmonics rms} {
    set distortion 0.0
    set worst -1000.0
    foreach {order level} $harmonics {
        set distortion [expr {$distortion + pow(10.0, $level / 10.0)}]
        set worst [expr {max($worst, $level)}]
    }
    set signal 0.5
    set rest [expr {$signal * $distortion + $rms * $rms / (400.0 * 400.0)}]
    return [list [expr {10.0 * log10($signal / $rest)}] [expr {-$worst}]]
}

set bin 101
set rms 0.283
set quiet [noise $count $rms 17 [list $bin [expr {2 * $bin}] [expr {3 * $bin}]]]

# KNOWN FIGURES
# Amplitude 400 codes, noise 0.283 codes rms, a third harmonic at -70 dBc
set path [record third 400.0 $bin {3 -70.0} $quiet]
lassign [expected {3 -70.0} $rms] sndr sfdr
set result [test::value third {spectrum::measure $path $count $bin}]
if {$result ne ""} {
    test::near third_sndr [dict get $result sndr_db] $sndr 0.1
    test::near third_sfdr [dict get $result sfdr_db] $sfdr 0.1
    test::equal third_spur_bin [dict get $result spur_bin] 303
}
puts "  expected SNDR [format %.3f $sndr] dB, SFDR [format %.3f $sfdr] dB"

# Twice the noise power is 3 dB less SNDR where the noise dominates
lassign [expected {3 -90.0} [expr {$rms * sqrt(2.0)}]] sndr sfdr
set path [record louder 400.0 $bin {3 -90.0} [lmap value $quiet {expr {$value * sqrt(2.0)}}]]
set result [test::value louder {spectrum::measure $path $count $bin}]
if {$result ne ""} {
    test::near louder_sndr [dict get $result sndr_db] $sndr 0.1
}

# The larger of two spurs sets SFDR, in either order
foreach {name harmonics spur} {second_larger {2 -70.0 3 -75.0} 202 third_larger {2 -75.0 3 -70.0} 303} {
    set path [record $name 400.0 $bin $harmonics $quiet]
    lassign [expected $harmonics $rms] sndr sfdr
    set result [test::value $name {spectrum::measure $path $count $bin}]
    if {$result ne ""} {
        test::near ${name}_sndr [dict get $result sndr_db] $sndr 0.1
        test::near ${name}_sfdr [dict get $result sfdr_db] $sfdr 0.1
        test::equal ${name}_spur_bin [dict get $result spur_bin] $spur
    }
}

# COMMAND
set path [file join $folder third.txt]
set status [catch {exec tclsh [file join $test::root tools spectrum.tcl] $path $count $bin 2>@1} output]
test::equal command_status $status 0
lassign [expected {3 -70.0} $rms] sndr sfdr
test::report command_figures [expr {[regexp {sndr_db = (\S+)} $output -> printed]
                                    && abs($printed - $sndr) < 0.1}] $output

# BAD RECORDS
test::fails missing {spectrum::measure [file join $folder nothing.txt] $count $bin} *missing*
set short [file join $folder short.txt]
test::write $short [join [lrange [records::read_lines [file join $folder third.txt]] 0 4000] \n]
test::fails short {spectrum::measure $short $count $bin} "*4001 samples, expected 4096*"
test::fails garbled {spectrum::measure [file join $cases garbled.txt] 64 5} "*line 3*not a number*"
test::fails wrong_bin {spectrum::measure [file join $folder third.txt] $count 103} "*largest bin is 101*"
test::fails bin_zero {spectrum::measure [file join $folder third.txt] $count 0} "*outside*"
set status [catch {exec tclsh [file join $test::root tools spectrum.tcl] $short $count $bin 2>@1} output]
test::report command_fails [expr {$status != 0 && ![string match "*sndr_db*" $output]}] $output

test::done
