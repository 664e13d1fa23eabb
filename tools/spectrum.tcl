source [file join [file dirname [info script]] records.tcl]

namespace eval spectrum {}

# A coherent record, one value a line (blank lines allowed), which must hold exactly count values.
proc spectrum::read_record {path count} {
    set count [records::integer $count "record length"]
    set values {}
    set row 0
    foreach line [records::read_lines $path] {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        lappend values [records::number $line "$path line $row"]
    }
    if {[llength $values] != $count} {
        error "$path holds [llength $values] samples, expected $count"
    }
    return $values
}

# Mean-square power of each bin from DC to count/2, one-sided, so that a sine of amplitude A
# reads A^2/2 in its bin and the bins add up to the record's mean square.
proc spectrum::bin_powers {values} {
    set script {
import sys
import numpy
samples = numpy.array(sys.stdin.read().split(), dtype=float)
count = len(samples)
power = numpy.abs(numpy.fft.rfft(samples)) ** 2 / count ** 2
power[1:(count + 1) // 2] *= 2
print("\n".join(repr(float(p)) for p in power))
}
    set output [exec python3 -c $script << [join $values \n]]
    set powers {}
    foreach line [split [string trim $output] \n] {
        lappend powers [records::number $line "numpy's spectrum"]
    }
    if {[llength $powers] != [llength $values] / 2 + 1} {
        error "numpy returned [llength $powers] bins for [llength $values] samples"
    }
    return $powers
}

# SNDR and SFDR in dB with the signal in one bin and DC left out
proc spectrum::figures {powers bin} {
    set bin [records::integer $bin "signal bin"]
    set last [expr {[llength $powers] - 1}]
    if {$bin < 1 || $bin >= $last} {
        error "signal bin $bin is outside 1 to [expr {$last - 1}]"
    }
    set signal [lindex $powers $bin]

    # OTHER BINS
    set rest 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k <= $last} {incr k} {
        if {$k == $bin} {
            continue
        }
        set power [lindex $powers $k]
        set rest [expr {$rest + $power}]
        if {$power > $spur} {
            set spur $power
            set spur_bin $k
        }
    }

    if {$signal <= $spur} {
        error "the largest bin is $spur_bin, not the signal bin $bin: the record is not coherent at that bin"
    }
    if {$rest <= 0.0} {
        error "the record holds nothing but the signal, so SNDR is not defined"
    }
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $rest)}] \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        spur_bin $spur_bin]
}

# Each bin in dB against a full-scale sine of the given amplitude
proc spectrum::dbfs {powers amplitude} {
    set full [expr {$amplitude * $amplitude / 2.0}]
    set floor [expr {$full * 1e-20}]
    return [lmap power $powers {expr {10.0 * log10(max($power, $floor) / $full)}}]
}

proc spectrum::measure {path count bin} {
    set powers [spectrum::bin_powers [spectrum::read_record $path $count]]
    return [spectrum::figures $powers $bin]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    records::main {
        if {[llength $argv] != 3} {
            error "usage: tclsh tools/spectrum.tcl RECORD COUNT BIN"
        }
        lassign $argv path count bin
        set result [spectrum::measure $path $count $bin]
        records::figure sndr_db [dict get $result sndr_db]
        records::figure sfdr_db [dict get $result sfdr_db]
    }
}
