source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] inl.tcl]
source [file join [file dirname [info script]] wakeup.tcl]

# first sample and codes a level, as benches/wakeup.sp sets them
set warmup 2
set codes_per_level 2
set tolerance 1

records::main {
    set levels [inl::read_codes [file join [records::run_folder] codes.txt] 16 $codes_per_level]
    set conversions {}
    set sample $warmup
    foreach level $levels {
        lassign $level label vin codes
        foreach code $codes {
            set ideal [wakeup::ideal_code $vin]
            puts [format "sample %2d  vin %+.6f V  code %4d  ideal %4d%s" $sample $vin $code $ideal \
                [expr {abs($code - $ideal) > $tolerance ? "  wrong" : ""}]]
            lappend conversions [list $sample $vin $code]
            incr sample
        }
    }
    set first [wakeup::first_right $conversions $tolerance]
    records::figure wakeup_conversions $first
    records::figure wakeup_us [expr {$first * 0.1}]
}
