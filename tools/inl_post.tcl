source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] inl.tcl]

set levels_expected 16
set codes_per_level 2
set code_limit 1023

records::main {
    set path [file join [records::run_folder] codes.txt]
    set row 0
    set order {}
    foreach line [records::read_lines $path] {
        incr row
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 3} {
            error "$path line $row: [llength $fields] fields, expected level, vin_v and code"
        }
        lassign $fields label vin code
        set label [records::integer $label "$path line $row"]
        set vin [records::number $vin "$path line $row"]
        set code [records::integer $code "$path line $row"]
        if {$code < 0 || $code > $code_limit} {
            error "$path line $row: code $code outside 0 to $code_limit"
        }
        if {![info exists level_vin($label)]} {
            lappend order $label
            set level_vin($label) $vin
            set level_codes($label) {}
        } elseif {abs($vin - $level_vin($label)) > 1e-6} {
            error "$path line $row: level $label at $vin V, earlier at $level_vin($label) V"
        }
        lappend level_codes($label) $code
    }

    if {[llength $order] != $levels_expected} {
        error "$path: [llength $order] levels, expected $levels_expected"
    }
    set points {}
    foreach label $order {
        if {[llength $level_codes($label)] != $codes_per_level} {
            error "$path: level $label has [llength $level_codes($label)] codes, expected $codes_per_level"
        }
        foreach code $level_codes($label) {
            lappend points [list $level_vin($label) $code]
        }
    }
    set deviations [inl::deviations $points]
    set worst [inl::largest $points]

    set index 0
    foreach label $order {
        set codes $level_codes($label)
        set errors [lrange $deviations $index [expr {$index + $codes_per_level - 1}]]
        incr index $codes_per_level
        puts [format "level %2d  vin %+.6f V  codes %s  inl %s" $label $level_vin($label) \
            [join [lmap c $codes {format %4d $c}] " "] [join [lmap e $errors {format %+.3f $e}] " "]]
    }
    records::figure inl_lsb $worst
}
