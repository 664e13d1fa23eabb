source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] settle.tcl]

records::main {
    set table [records::read_table [file join [records::run_folder] settle.txt] {time p2 p2e vres}]
    set result [settle::analyze $table]
    foreach phase [dict get $result phases] {
        lassign $phase rise early final error
        puts [format "long phase at %8.3f us  vres %+.6f V at 45 ns, %+.6f V at 1 us, error %+.4f mV" \
            [expr {$rise * 1e6}] $early $final [expr {$error * 1e3}]]
    }
    records::figure error_mv [expr {[dict get $result error_v] * 1e3}]
    records::figure p2_to_p2e_ns [expr {[dict get $result p2_to_p2e_s] * 1e9}]
}
