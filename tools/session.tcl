namespace eval session {
    variable channel ""
    variable marker 0
    variable transcript ""
    variable stopped_at 0.0
    variable started 0
    variable trim_now {}
    variable stop_number ""
}

proc session::setting {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

# NGSPICE SESSION
# One ngspice process in pipe mode holds the models and the mismatch draw of this sample. The
# transient is paused at the end of each batch, the input and trim tables are rewritten, and
# the run resumes, so the circuit is never reset.
proc session::start {deck} {
    variable channel
    set channel [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    session::command "set norefvalue\nset numdgt=10\noption klu"
}

# Sends lines and returns ngspice's answer up to a marker. Errors from ngspice end the run.
proc session::command {lines} {
    variable channel
    variable marker
    variable transcript
    incr marker
    set tag "@@end $marker"
    foreach line [split $lines \n] {
        puts $channel $line
    }
    puts $channel "echo $tag"
    set answer {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended unexpectedly; last output:\n[join [lrange $answer end-20 end] \n]"
        }
        puts $transcript $line
        if {[string match "*$tag" $line] && ![string match "*echo $tag*" $line]} {
            break
        }
        lappend answer $line
    }
    foreach line $answer {
        if {[regexp -nocase {^(ngspice [0-9]+ -> )?\s*(error|fatal)\y} $line]
            || [regexp -nocase {timestep too small|singular matrix|simulation interrupted due to error|unable to open input file} $line]} {
            error "ngspice: $line"
        }
    }
    return $answer
}

# CPU seconds of the ngspice process so far, from /proc because rusage prints none in pipe mode
proc session::cpu_seconds {} {
    variable channel
    set stat [open /proc/[pid $channel]/stat]
    set fields [split [lindex [split [read $stat] )] end]]
    close $stat
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / double([exec getconf CLK_TCK])}]
}

proc session::finish {} {
    variable channel
    if {$channel ne ""} {
        catch {puts $channel quit}
        catch {close $channel}
        set channel ""
    }
}

# Runs the transient on to the given time and leaves it paused at the first step after it
proc session::run_to {time} {
    variable stopped_at
    variable started
    variable stop_number
    # The save list sits among the breakpoints, so only the last stop is deleted. With the
    # list gone ngspice keeps every node, which filled its 8 GB on the whole converter.
    set lines ""
    if {$stop_number ne ""} {
        append lines "delete $stop_number\n"
    }
    append lines "stop when time > $time"
    if {$started} {
        append lines "\nresume"
    } else {
        append lines "\ntran 0.1n 1m 0 1n"
        set started 1
    }
    append lines "\nlet time_now = time\[length(time) - 1\]\nprint time_now"
    set answer [session::command $lines]
    set reached 0
    set now ""
    foreach line $answer {
        if {[regexp {(\d+)\s*:\s*condition met} $line -> number]} {
            set reached 1
            set stop_number $number
        }
        regexp {time_now\s*=\s*(\S+)} $line -> now
    }
    if {!$reached || ![string is double -strict $now] || $now < $time} {
        error "the transient did not reach [format %.4g $time] s:\n[join [lrange $answer end-10 end] \n]"
    }
    set stopped_at $now
}

# Measures one value for each name, failing when ngspice prints none for one of them.
proc session::measure {commands names} {
    set answer [session::command [join $commands \n]]
    set values {}
    foreach line $answer {
        if {[regexp {^(?:ngspice [0-9]+ -> )?\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measure $name failed"
        }
        lappend result [records::number [dict get $values $name] "measure $name"]
    }
    return $result
}

# PWL table holding the present value up to the first change, then one level a period
proc session::table {start present values {period 100e-9}} {
    set points [list 0 $present]
    set time $start
    foreach value $values {
        lappend points [format %.12g $time] $present [format %.12g [expr {$time + 1e-9}]] [format %.9f $value]
        set present $value
        set time [expr {$time + $period}]
    }
    return "\[ [join $points { }] \]"
}

# Sets the trim pins' PWL sources (vt3_src to vt0_src) to a code from the given time on
proc session::set_code {code change vdd} {
    variable trim_now
    set lines {}
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
        set present [expr {[dict exists $trim_now $bit] ? [dict get $trim_now $bit] : $level}]
        lappend lines "alter @vt${bit}_src\[pwl\] = \[ 0 $present [format %.12g $change] $present [format %.12g [expr {$change + 1e-9}]] $level \]"
        dict set trim_now $bit $level
    }
    session::command [join $lines \n]
}
