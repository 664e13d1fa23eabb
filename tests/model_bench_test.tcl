source [file join [file dirname [info script]] harness.tcl]

set folder [test::scratch]
set cases [file join $test::root tests cases model]
set ideal [file join $cases ideal.txt]

proc variant {name changes {dropped {}}} {
    return [test::variant $::ideal $::folder $name $changes $dropped]
}

# Runs the bench in its own folder with the given environment. Returns status, figures, output.
proc run_bench {name environment} {
    set run [file join $::folder $name]
    file mkdir $run
    set keys {MODEL_BENCH_PARAMETERS FIN SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set saved [array get ::env]
    foreach key $keys {
        unset -nocomplain ::env($key)
    }
    array set ::env $environment
    set ::env(SIGNOFF_DIR) $run
    set status 0
    if {[catch {exec tclsh [file join $test::root tools model_bench.tcl] 2>@1} output]} {
        set status 1
    }
    foreach key $keys {
        unset -nocomplain ::env($key)
        if {[dict exists $saved $key]} {
            set ::env($key) [dict get $saved $key]
        }
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [dict create status $status figures $figures output $output]
}

# The last lines of a run, for a failure's message
proc tail {result} {
    return [join [lrange [split [string trim [dict get $result output]] \n] end-3 end] " | "]
}

proc failed {name result pattern} {
    set ok [expr {[dict get $result status] != 0 && [dict size [dict get $result figures]] == 0
                  && [string match -nocase $pattern [dict get $result output]]}]
    test::report $name $ok "exit [dict get $result status]: [tail $result]"
}

# IDEAL CONVERTER
# Quantization alone at -0.5 dBFS: 6.02 x 10 + 1.76 - 0.5 = 61.46 dB
set result [run_bench ideal [list MODEL_BENCH_PARAMETERS $ideal]]
test::figure ideal_sndr $result sndr_db 61.46 0.3
test::report ideal_sfdr [expr {[dict exists $result figures sfdr_db] && [dict get $result figures sfdr_db] > 75}] \
    [tail $result]
test::report ideal_cpu [expr {[dict exists $result figures cpu_s] && [dict get $result figures cpu_s] > 0
                              && [dict get $result figures cpu_s] < 60}] [dict get $result figures]
test::report ideal_bin [string match "*bin 2011 *" [dict get $result output]] [tail $result]
test::report ideal_prints_parameters [string match "*mdac3_tau 1e-12*" [dict get $result output]] ""
test::report ideal_spectrum_file [file exists [file join $folder ideal spectrum.txt]] ""

# KNOWN NOISE
# 0.5 mV rms sampled at stage 1 against the quantization noise of a 1.2 V / 1024 step:
# 10 log10((A^2 / 2) / (q^2 / 12 + 0.5e-3^2)) with A = 0.6 x 10^(-0.5/20)
set amplitude [expr {0.6 * pow(10.0, -0.025)}]
set step [expr {1.2 / 1024.0}]
set sndr [expr {10.0 * log10($amplitude ** 2 / 2.0 / ($step ** 2 / 12.0 + 0.5e-3 ** 2))}]
set result [run_bench noisy [list MODEL_BENCH_PARAMETERS [variant noisy {mdac1_sampling_noise 0.5e-3}]]]
test::figure noisy_sndr $result sndr_db $sndr 0.3
puts "  expected SNDR with noise [format %.2f $sndr] dB"

# KNOWN DISTORTION
# sampled = v + a3 v^3 puts a third harmonic at a3 A^2 / 4 of the signal, -60 dBc for this a3.
# 3 x 2011 folds to bin 6033 - 4096 = 1937.
set a3 [expr {4.0e-3 / $amplitude ** 2}]
set result [run_bench cubic [list MODEL_BENCH_PARAMETERS [variant cubic [dict create input_a3 $a3]]]]
set sfdr [expr {-20.0 * log10($a3 * $amplitude ** 2 / 4.0 / (1.0 + 0.75 * $a3 * $amplitude ** 2))}]
test::figure cubic_sfdr $result sfdr_db $sfdr 0.5
test::report cubic_spur [string match "*spur in bin 1937 *" [dict get $result output]] [tail $result]

# FREQUENCY
# 1 MHz is bin 409.6, and 409 is prime
set result [run_bench one_mhz [list MODEL_BENCH_PARAMETERS $ideal FIN 1M]]
test::report one_mhz_bin [expr {[dict get $result status] == 0 && [string match "*bin 409 *" [dict get $result output]]}] \
    [tail $result]
failed fin_garbled [run_bench fin_garbled [list MODEL_BENCH_PARAMETERS $ideal FIN 4.9Mhz]] "*not a frequency*"
failed fin_nyquist [run_bench fin_nyquist [list MODEL_BENCH_PARAMETERS $ideal FIN 5.1M]] "*half the sampling rate*"

# FAILURES
failed block_runs_unavailable [run_bench no_block_runs {}] "*block runs*"
failed parameters_garbled [run_bench garbled [list MODEL_BENCH_PARAMETERS [variant garbled {mdac2_gain 2.0.1}]]] \
    "*2.0.1*not a number*"
failed parameters_no_input_gain [run_bench no_input_gain [list MODEL_BENCH_PARAMETERS [variant no_input_gain {} input_gain]]] \
    "*has no input_gain*"
failed parameters_missing_file [run_bench missing_file [list MODEL_BENCH_PARAMETERS [file join $folder nothing.txt]]] \
    "*nothing.txt*"

# PLOT
set picture [file join $folder ideal spectrum.png]
set status [catch {exec tclsh [file join $test::root tools model_plot.tcl] [file join $folder ideal spectrum.txt] $picture 2>@1} output]
test::report plot_written [expr {!$status && [file size $picture] > 1000}] $output
set status [catch {exec tclsh [file join $test::root tools model_plot.tcl] \
    [file join $cases spectrum_no_figures.txt] [file join $folder no_figures.png] 2>@1} output]
test::report plot_needs_figures [expr {$status && [string match "*no sndr_db*" $output]}] $output

test::done
