source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] inl.tcl]
source [file join [file dirname [info script]] model_run.tcl]

records::main {
    set folder [file normalize [records::run_folder]]
    cd $folder
    set levels [inl::read_codes [file join $folder codes.txt] 16 2]

    # LINEARITY
    set points [inl::points $levels]
    set deviations [inl::deviations $points]

    # MODEL AT THE SAME LEVELS
    # noiseless and without the input network, as the transistor run converts held levels
    set parameters [modelrun::block_runs $folder converter]
    set inputs [lmap point $points {format %.9e [lindex $point 0]}]
    set channel [open [file join $folder model_input.txt] w]
    puts $channel [join $inputs \n]
    close $channel
    set model_codes [modelrun::codes $folder $parameters [llength $inputs] {}]

    set index 0
    foreach level $levels {
        lassign $level label vin codes
        set count [llength $codes]
        set last [expr {$index + $count - 1}]
        puts [format "level %2d  vin %+.6f V  codes %s  inl %s  model %s" $label $vin \
            [join [lmap c $codes {format %4d $c}] " "] \
            [join [lmap e [lrange $deviations $index $last] {format %+.3f $e}] " "] \
            [join [lmap c [lrange $model_codes $index $last] {format %4d $c}] " "]]
        incr index $count
    }
    records::figure inl_lsb [inl::largest $points]
    records::figure model_error_lsb [inl::model_error $levels $model_codes]
    records::figure model_cpu_s [modelrun::cpu_seconds]
}
