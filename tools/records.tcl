namespace eval records {}

proc records::run_folder {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

proc records::number {text where} {
    if {![string is double -strict $text]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {$value != $value || abs($value) == Inf} {
        error "$where: '$text' is not a finite number"
    }
    return $value
}

proc records::integer {text where} {
    if {![string is entier -strict $text]} {
        error "$where: '$text' is not an integer"
    }
    return [expr {$text}]
}

proc records::read_lines {path} {
    if {![file readable $path]} {
        error "$path: missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from each wanted name to its column, found by position.
proc records::read_table {path names} {
    set lines [records::read_lines $path]
    set header {}
    set count [llength $names]
    for {set k 0} {$k < $count} {incr k} {
        set data($k) {}
    }
    set row 0
    foreach line $lines {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$header eq ""} {
            set header $fields
            if {[llength $header] != $count} {
                error "$path: header has [llength $header] columns ($header), expected $count ([join $names { }])"
            }
            if {[string tolower [lindex $header 0]] ne "time"} {
                error "$path: first column is '[lindex $header 0]', expected time"
            }
            continue
        }
        if {[llength $fields] != $count} {
            error "$path line $row: [llength $fields] fields, expected $count"
        }
        set k 0
        foreach field $fields {
            lappend data($k) [records::number $field "$path line $row"]
            incr k
        }
    }
    if {$header eq ""} {
        error "$path: empty"
    }
    if {[llength $data(0)] < 2} {
        error "$path: fewer than two rows of data"
    }
    set previous {}
    set k 0
    foreach t $data(0) {
        incr k
        if {$previous ne "" && $t <= $previous} {
            error "$path: time does not increase at data row $k"
        }
        set previous $t
    }
    set table {}
    set k 0
    foreach name $names {
        dict set table $name $data($k)
        incr k
    }
    return $table
}

# Linear interpolation of a sampled column at time t inside the record.
proc records::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t is outside the record ([lindex $times 0] to [lindex $times $last])"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# The corner's model header and the netlist of the listed cells, as signoff gives a command bench
proc records::signoff_files {} {
    set paths {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        set path [file normalize $::env($name)]
        if {![file readable $path]} {
            error "$name names a missing file: $::env($name)"
        }
        lappend paths $path
    }
    return $paths
}

proc records::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc records::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
