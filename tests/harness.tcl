namespace eval test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable suite [file rootname [file tail $::argv0]]
}

proc test::report {name ok detail} {
    variable suite
    if {$ok} {
        puts "pass $suite/$name"
    } else {
        puts "FAIL $suite/$name: $detail"
    }
}

proc test::near {name value expected tolerance} {
    if {![string is double -strict $value]} {
        test::report $name 0 "got '$value', expected $expected"
        return
    }
    set ok [expr {abs($value - $expected) <= $tolerance}]
    test::report $name $ok [format "got %.6g, expected %.6g within %.3g" $value $expected $tolerance]
}

proc test::equal {name value expected} {
    test::report $name [expr {$value eq $expected}] "got '$value', expected '$expected'"
}

# The script must raise an error whose message matches the pattern.
proc test::fails {name script {pattern *}} {
    if {[catch {uplevel 1 $script} message]} {
        test::report $name [string match -nocase $pattern $message] "error '$message' does not match '$pattern'"
    } else {
        test::report $name 0 "no error, returned '$message'"
    }
}

# The script must run without error and return a value for the checks that follow.
proc test::value {name script} {
    if {[catch {uplevel 1 $script} message]} {
        test::report $name 0 "error: $message"
        return ""
    }
    return $message
}

# Runs a post script in a run folder. Returns exit status, figures and output.
proc test::post {script folder} {
    variable root
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status 0
    if {[catch {exec tclsh [file join $root tools $script] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    unset ::env(SIGNOFF_DIR)
    if {$saved ne ""} {
        array set ::env $saved
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status figures $figures output $output]
}

# A post script that must fail: non-zero exit, a message, and no figure.
proc test::post_fails {name script folder} {
    set result [test::post $script $folder]
    set ok [expr {[dict get $result status] > 0 && [dict size [dict get $result figures]] == 0
                  && [string match -nocase *error* [dict get $result output]]}]
    test::report $name $ok "exit [dict get $result status], output: [string trim [dict get $result output]]"
}

proc test::figure {name result figure expected tolerance} {
    if {[dict get $result status] != 0} {
        test::report $name 0 "exit [dict get $result status]: [string trim [dict get $result output]]"
        return
    }
    if {![dict exists $result figures $figure]} {
        test::report $name 0 "no figure $figure in: [string trim [dict get $result output]]"
        return
    }
    test::near $name [dict get $result figures $figure] $expected $tolerance
}

proc test::scratch {} {
    variable root
    variable suite
    set folder [file join $root build tests $suite]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc test::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc test::done {} {
    variable suite
    puts "end $suite"
}

proc test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a NAME VALUE parameter file in a folder, with some values replaced or lines dropped
proc test::variant {source folder name changes {dropped {}}} {
    set lines {}
    foreach line [split [test::read_text $source] \n] {
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {$key in $dropped} {
            continue
        }
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        lappend lines $line
    }
    set path [file join $folder $name.parameters]
    test::write $path [join $lines \n]
    return $path
}
