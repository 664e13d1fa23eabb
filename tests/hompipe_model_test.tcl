source [file join [file dirname [info script]] harness.tcl]

set folder [test::scratch]
set cases [file join $test::root tests cases model]
set ideal [file join $cases ideal.txt]
set image [file join $folder model.vvp]
set probe [file join $folder probe.vvp]
set sources [lsort [glob [file join $test::root model *.sv]]]

# Runs the model driver. Returns {status lines output}, lines being the code file's rows.
proc run_model {name samples parameters args} {
    set input [file join $::folder $name.txt]
    set output [file join $::folder $name.codes]
    test::write $input [join $samples \n]\n
    file delete $output
    set status [catch {exec vvp -n $::image +samples=$input +codes=$output \
                           +model_parameters=$parameters {*}$args 2>@1} message]
    set lines {}
    if {!$status && [file exists $output]} {
        set lines [lrange [split [test::read_text $output] \n] 0 end-1]
    }
    return [list $status $lines $message]
}

proc variant {name changes {dropped {}}} {
    return [test::variant $::ideal $::folder $name $changes $dropped]
}

proc codes {lines} {
    return [lmap line $lines {lindex $line end}]
}

# Input at the centre of a code of the ideal converter
proc centre {code} {
    return [format %.9f [expr {(($code + 0.5) / 1024.0 - 0.5) * 1.2}]]
}

if {[catch {exec iverilog -g2012 -s model_driver -o $image {*}$sources 2>@1} message]
    || [catch {exec iverilog -g2012 -s probe -o $probe [file join $cases probe.sv] {*}$sources 2>@1} message]} {
    test::report compile 0 $message
    test::done
    exit
}
test::report compile 1 ""

# IDEAL CODES
set expected {0 3 100 255 256 257 300 383 384 511 512 639 640 700 767 768 900 1020 1023}
lassign [run_model ideal [lmap code $expected {centre $code}] $ideal] status lines message
test::equal ideal_status $status 0
test::equal ideal_codes [codes $lines] $expected
test::equal ideal_digits_512 [lrange [lindex $lines 10] 0 end-1] "1 1 1 1 1 1 1 1 2"
test::equal ideal_digits_0 [lrange [lindex $lines 0] 0 end-1] "0 0 0 0 0 0 0 0 0"
test::report ideal_trim_code [string match "*trim code 8 held*" $message] $message

# STAGE-1 GAIN ERROR
# Gain 2s and jump 0.6s give a residue s (2v - 0.6D), which the ideal back end reads as
# floor(256 + 256 r / 0.6), so code = 256 (D + 1) + floor(256 + 256 s (2v - 0.6D) / 0.6).
proc by_hand {v s} {
    set level [expr {$v > 0.15 ? 1 : ($v < -0.15 ? -1 : 0)}]
    set position [expr {256.0 + 256.0 * $s * (2.0 * $v - 0.6 * $level) / 0.6}]
    set margin [expr {$position - floor($position)}]
    if {$margin < 0.05 || $margin > 0.95} {
        error "level $v sits too close to a code edge ($position)"
    }
    return [expr {256 * ($level + 1) + int(floor($position))}]
}

foreach {name gain jump levels} {
    high 2.004 0.6012 {0.1498 0.1502 -0.1502 -0.1498 0.58 -0.58}
    low  1.996 0.5988 {0.149 0.151 -0.149 -0.151}
} {
    set s [expr {$gain / 2.0}]
    set parameters [variant gain_$name [dict create mdac1_gain $gain mdac1_jump $jump]]
    set hand [lmap v $levels {by_hand $v $s}]
    set plain [lmap v $levels {expr {int(floor(($v / 1.2 + 0.5) * 1024))}}]
    set moved 0
    foreach a $hand b $plain {
        incr moved [expr {$a != $b}]
    }
    test::equal gain_${name}_moves_every_level $moved [llength $levels]
    lassign [run_model gain_$name $levels $parameters] status lines message
    test::equal gain_${name}_codes [codes $lines] $hand
}
puts "  gain 2.004 by hand: [lmap v {0.1498 0.1502 -0.1502 -0.1498 0.58 -0.58} {by_hand $v 1.002}]"

# INPUT NETWORK
# sampled = 0.99 v + 0.05 v^2 - 0.1 v^3, against the source v
set tracking [variant tracking [dict create input_gain 0.99 input_a2 0.05 input_a3 -0.1]]
set levels {0.4 -0.4 0.2}
set hand [lmap v $levels {
    expr {int(floor(((0.99 * $v + 0.05 * $v * $v - 0.1 * $v * $v * $v) / 1.2 + 0.5) * 1024))}
}]
lassign [run_model tracking_on $levels $tracking +tracking=1] status lines message
test::equal tracking_on_codes [codes $lines] $hand
lassign [run_model tracking_off $levels $tracking] status lines message
test::equal tracking_off_codes [codes $lines] [lmap v $levels {expr {int(floor(($v / 1.2 + 0.5) * 1024))}}]

# Without +tracking=1 and +noise=1 the input and noise terms are not needed
set bare [variant bare {} {input_gain input_delay input_a2 input_a3 input_frequency
    mdac1_amplifier_noise mdac2_amplifier_noise mdac3_amplifier_noise
    mdac1_sampling_noise mdac2_sampling_noise mdac3_sampling_noise}]
lassign [run_model bare [list [centre 700]] $bare] status lines message
test::equal bare_code [codes $lines] 700
lassign [run_model bare_tracking [list [centre 700]] $bare +tracking=1] status lines message
test::report bare_tracking_fails [expr {$status && [string match "*has no input_*" $message]}] $message
lassign [run_model bare_noise [list [centre 700]] $bare +noise=1 +seed=1] status lines message
test::report bare_noise_fails [expr {$status && [string match "*has no mdac*_noise*" $message]}] $message

# BAD PARAMETER FILES
set missing [variant missing {} {mdac2_tau}]
set repeated [file join $folder repeated.parameters]
test::write $repeated "[test::read_text $ideal]\nmdac1_gain 2.001\n"
set unknown [file join $folder unknown.parameters]
test::write $unknown "[test::read_text $ideal]\nmdac4_gain 2\n"
set garbled [variant garbled [dict create mdac3_offset 0.0x1]]
set wordy [variant wordy [dict create mdac1_cubic "0 0"]]
set bad_trim [variant bad_trim [dict create trim_code 7.5]]
foreach {name path pattern} [list \
    missing $missing "*has no mdac2_tau*" \
    repeated $repeated "*mdac1_gain is given twice*" \
    unknown $unknown "*unknown parameter mdac4_gain*" \
    garbled $garbled "*mdac3_offset value '0.0x1' is not a number*" \
    two_values $wordy "*not one NAME VALUE pair*" \
    trim_code $bad_trim "*trim_code 7.5*" \
    no_file [file join $folder nothing_here.txt] "*cannot read*"] {
    lassign [run_model $name [list [centre 512]] $path] status lines message
    test::report parameters_$name [expr {$status != 0 && [string match -nocase $pattern $message]}] "exit $status: $message"
}
set status [catch {exec vvp -n $image +samples=[file join $folder ideal.txt] 2>@1} message]
test::report parameters_not_named [expr {$status && [string match "*model_parameters*" $message]}] $message

# BAD SAMPLES
lassign [run_model garbled_samples {0.1 volts} $ideal] status lines message
test::report samples_garbled [expr {$status && [string match "*line 2*" $message]}] $message
lassign [run_model no_samples {} $ideal] status lines message
test::report samples_empty [expr {$status && [string match "*no sample*" $message]}] $message
set status [catch {exec vvp -n $image +model_parameters=$ideal 2>@1} message]
test::report samples_not_named [expr {$status && [string match "*samples*" $message]}] $message

# SETTLING
# Slewing: |r| 0.5 V above slew tau 0.2 V, so t_s = 5 ns - 2 ns = 3 ns and the error left after
# 10 ns is 0.2 exp(-7/2) = 6.0394766e-3 V.
proc settled {args} {
    set output [exec vvp -n $::probe {*}$args]
    if {![regexp {settled (\S+)} $output -> value]} {
        error "no settled value in: $output"
    }
    return $value
}
set common {+slew=1e8 +tau=2e-9 +amplify=10e-9}
test::near settle_slewing [test::value settle_slewing {settled +target=0.5 {*}$common}] 0.4939605234 1e-9
test::near settle_slewing_negative [test::value settle_slewing_negative {settled +target=-0.5 {*}$common}] -0.4939605234 1e-9
# Linear: 0.1 V below 0.2 V, so 0.1 (1 - exp(-5)) = 0.099326205
test::near settle_linear [test::value settle_linear {settled +target=0.1 {*}$common}] 0.0993262053 1e-9
# Still slewing at the end: 2 ns at 0.1 V/ns
test::near settle_unfinished [test::value settle_unfinished {settled +target=0.5 +slew=1e8 +tau=2e-9 +amplify=2e-9}] 0.2 1e-9

# Compression: r + 0.05 r^3 = 0.6 has the root 0.58974439
set output [test::value compress {exec vvp -n $probe +linear=0.6 +cubic=0.05}]
regexp {compressed (\S+)} $output -> root
test::near compress_root [expr {$root + 0.05 * $root ** 3}] 0.6 1e-12

# NOISE
set noisy [variant noisy [dict create mdac1_sampling_noise 0.002 mdac1_amplifier_noise 0.002 \
    mdac2_sampling_noise 0.001 mdac3_amplifier_noise 0.001]]
set ramp {}
for {set k 0} {$k < 64} {incr k} {
    lappend ramp [format %.6f [expr {-0.59 + 1.18 * $k / 63.0}]]
}
lassign [run_model seed_5 $ramp $noisy +noise=1 +seed=5] status first message
lassign [run_model seed_5_again $ramp $noisy +noise=1 +seed=5] status again message
lassign [run_model seed_6 $ramp $noisy +noise=1 +seed=6] status other message
lassign [run_model noise_off $ramp $noisy] status quiet message
lassign [run_model noise_ideal $ramp $ideal] status plain message
test::equal noise_count [llength $first] 64
test::equal noise_same_seed [codes $again] [codes $first]
test::report noise_other_seed [expr {[llength $other] == 64 && [codes $other] ne [codes $first]}] \
    "seed 6 gave the same codes as seed 5"
test::report noise_moves_codes [expr {[codes $first] ne [codes $plain]}] "noise on left every code ideal"
test::equal noise_off_codes [codes $quiet] [codes $plain]
lassign [run_model no_seed $ramp $noisy +noise=1] status lines message
test::report noise_needs_seed [expr {$status && [string match "*seed*" $message]}] $message

# RAW SKEW
# raw carries stage 1 of sample n, stages 2 and 3 of n-1, 4 and 5 of n-2, 6 and 7 of n-3,
# stage 8 and the flash of n-4.
set samples [lmap code {5 1000 300 777 64 900 420 611 250 999} {centre $code}]
set raw_path [file join $folder skew.raw]
lassign [run_model skew $samples $ideal +raw=$raw_path] status lines message
set raw [lrange [split [test::read_text $raw_path] \n] 0 end-1]
set age {0 1 1 2 2 3 3 4 4}
set wrong {}
for {set n 4} {$n < [llength $lines]} {incr n} {
    for {set position 0} {$position < 9} {incr position} {
        set want [lindex $lines [expr {$n - [lindex $age $position]}] $position]
        if {[lindex $raw $n $position] != $want} {
            lappend wrong "sample $n digit [expr {$position + 1}]"
        }
    }
}
test::equal skew_rows [llength $raw] [llength $samples]
test::equal skew_mismatches $wrong {}
test::report skew_differs_from_digits [expr {[lindex $raw 6] ne [lrange [lindex $lines 6] 0 end-1]}] \
    "raw equals digits, so the skew check has no teeth"

test::done
