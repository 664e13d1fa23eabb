source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] threshold.tcl]

records::main {
    set table [records::read_table [file join [records::run_folder] thresholds.txt] {time p1e hia loa vina hib lob vinb}]
    set result [threshold::offsets $table 0.6]
    puts [format "%d latch decisions" [dict get $result decisions]]
    records::figure offset_low_mv [expr {[dict get $result low] * 1e3}]
    records::figure offset_high_mv [expr {[dict get $result high] * 1e3}]
}
