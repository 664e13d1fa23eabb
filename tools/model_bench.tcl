source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
source [file join [file dirname [info script]] model_run.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable count 4096
    variable rate 10e6
    variable level_dbfs -0.5
    variable seed 1
    variable full_scale_code 512.0   ;# code amplitude of a sine at ±Vref
}

# A frequency such as 4.9M, 4900k or 4.9e6, in Hz
proc bench::frequency {text} {
    set scales {"" 1.0 k 1e3 K 1e3 M 1e6 G 1e9}
    if {![regexp {^([0-9.eE+-]+?)([kKMG]?)$} [string trim $text] -> number suffix]
        || ![string is double -strict $number]} {
        error "FIN '$text' is not a frequency (for example 4.9M)"
    }
    set value [expr {$number * [dict get $scales $suffix]}]
    if {$value <= 0.0} {
        error "FIN '$text' is not a positive frequency"
    }
    return $value
}

proc bench::prime {n} {
    if {$n < 2} {
        return 0
    }
    for {set d 2} {$d * $d <= $n} {incr d} {
        if {$n % $d == 0} {
            return 0
        }
    }
    return 1
}

# Prime bin nearest the frequency, the lower one on a tie
proc bench::signal_bin {frequency} {
    variable count
    variable rate
    set target [expr {$frequency * $count / $rate}]
    if {$target >= $count / 2} {
        error "FIN [format %.4g $frequency] Hz is not below half the sampling rate"
    }
    set best 0
    for {set k 2} {$k < $count / 2} {incr k} {
        if {[bench::prime $k] && ($best == 0 || abs($k - $target) < abs($best - $target))} {
            set best $k
        }
    }
    return $best
}

# RECORD
# The source is taken input_delay before each sampling instant, which is where stage 1's input
# network takes it.
proc bench::write_record {path amplitude bin delay} {
    variable count
    variable rate
    set pi [expr {acos(-1.0)}]
    set frequency [expr {$bin * $rate / $count}]
    set lines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend lines [format %.12e [expr {$amplitude * sin(2.0 * $pi * $frequency * ($n / $rate - $delay))}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

records::main {
    set folder [file normalize [records::run_folder]]
    if {[info exists ::env(MODEL_BENCH_PARAMETERS)] && $::env(MODEL_BENCH_PARAMETERS) ne ""} {
        set ::env(MODEL_BENCH_PARAMETERS) [file normalize $::env(MODEL_BENCH_PARAMETERS)]
    }
    cd $folder
    set frequency 4.9e6
    if {[info exists ::env(FIN)] && $::env(FIN) ne ""} {
        set frequency [bench::frequency $::env(FIN)]
    }
    set bin [bench::signal_bin $frequency]

    set parameters [modelrun::block_runs $folder model]
    set values [modelrun::parameters $parameters {vref input_delay trim_code}]

    set vref [dict get $values vref]
    set amplitude [expr {$vref * pow(10.0, $bench::level_dbfs / 20.0)}]
    set signal [expr {$bin * $bench::rate / $bench::count}]
    puts [format "record: %d samples at %.4g MHz, bin %d (%.6f MHz), %.1f dBFS (%.6f V peak), seed %d" \
        $bench::count [expr {$bench::rate / 1e6}] $bin [expr {$signal / 1e6}] $bench::level_dbfs \
        $amplitude $bench::seed]
    bench::write_record [file join $folder model_input.txt] $amplitude $bin [dict get $values input_delay]
    set codes [modelrun::codes $folder $parameters $bench::count \
        [list +noise=1 +tracking=1 +seed=$bench::seed]]
    set channel [open [file join $folder record.txt] w]
    puts $channel [join $codes \n]
    close $channel

    # SPECTRUM
    set powers [spectrum::bin_powers [spectrum::read_record [file join $folder record.txt] $bench::count]]
    set result [spectrum::figures $powers $bin]
    set levels [spectrum::dbfs $powers $bench::full_scale_code]
    set lines [list "# sndr_db [dict get $result sndr_db]" "# sfdr_db [dict get $result sfdr_db]" \
        "# bin frequency_hz dbfs"]
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lappend lines [format "%d %.6e %.3f" $k [expr {$k * $bench::rate / $bench::count}] [lindex $levels $k]]
    }
    set channel [open [file join $folder spectrum.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [format "largest spur in bin %d (%.6f MHz)" [dict get $result spur_bin] \
        [expr {[dict get $result spur_bin] * $bench::rate / $bench::count / 1e6}]]
    puts "noise: amplifier terms are estimates from .noise, kT/C from the sampled capacitance"

    records::figure sndr_db [dict get $result sndr_db]
    records::figure sfdr_db [dict get $result sfdr_db]
    records::figure cpu_s [modelrun::cpu_seconds]
}
