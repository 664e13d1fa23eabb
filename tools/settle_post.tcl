source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] settle.tcl]

records::main {
    set columns {time p2 p2e vres up_p up_n down_p down_n}
    set table [records::read_table [file join [records::run_folder] settle.txt] $columns]
    set result [settle::analyze $table]
    set class_ab [settle::class_ab $table $result]
    set delay_ns [expr {[dict get $result read_delay_s] * 1e9}]
    foreach phase [dict get $result phases] ratios [dict get $class_ab phases] {
        dict with phase {}
        puts [format "long phase at %8.3f us  vres %+.6f V at %.2f ns, %+.6f V at 1 us, error %+.4f mV" \
            [expr {$rise * 1e6}] $early $delay_ns $final [expr {$error * 1e3}]]
        foreach device {up_p up_n down_p down_n} {
            if {[dict exists $ratios $device]} {
                puts [format "    %-6s peak over quiescent %.3f" $device [dict get $ratios $device]]
            }
        }
    }
    records::figure error_mv [expr {[dict get $result error_v] * 1e3}]
    records::figure p2_to_p2e_ns [expr {[dict get $result p2_to_p2e_s] * 1e9}]
    records::figure classab_ratio [dict get $class_ab ratio]
}
