source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] replica.tcl]

records::main {
    set folder [records::run_folder]
    set cells {mdac1 mdac2 mdac3}
    set table [records::read_table [file join $folder replica.txt] [concat time $cells]]
    set steps {}
    foreach line [records::read_lines [file join $folder replica_steps.txt]] {
        foreach field [regexp -all -inline {\S+} $line] {
            lappend steps [records::number $field "replica_steps.txt"]
        }
    }
    set worst -Inf
    foreach cell $cells {
        foreach step [replica::overshoots [dict get $table time] [dict get $table $cell] $steps] {
            lassign $step start excursion overshoot
            puts [format "%s  step at %.3f us  vbcm moves %+.3f mV, overshoot %.2f%%" \
                $cell [expr {$start * 1e6}] [expr {$excursion * 1e3}] $overshoot]
            set worst [expr {max($worst, $overshoot)}]
        }
    }
    records::figure overshoot_pct $worst
}
