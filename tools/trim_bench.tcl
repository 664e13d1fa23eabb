source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 100e-9
    variable warmup_periods 10
    variable vcm 0.9
    variable vdd 1.8
    variable channel ""
    variable marker 0
    variable next_period 0
    variable stopped_at 0.0
    variable started 0
    variable p2e_offset 5e-9
    variable levels_now {0.9 0.9}
    variable trim_now {}
    variable measures 0
    variable vref 0.6
    variable backend ""
    variable folder ""
    variable log ""
    variable transcript ""
}

proc bench::setting {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

# NGSPICE SESSION
# One ngspice process in pipe mode holds the models and the mismatch draw of this sample. The
# transient is paused at the end of each batch, the input and trim tables are rewritten, and
# the run resumes, so the circuit is never reset.
proc bench::start {deck} {
    variable channel
    set channel [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    bench::command "set norefvalue\noption klu"
}

# Sends lines and returns ngspice's answer up to a marker. Errors from ngspice end the run.
proc bench::command {lines} {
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
            || [regexp -nocase {timestep too small|singular matrix|simulation interrupted due to error} $line]} {
            error "ngspice: $line"
        }
    }
    return $answer
}

# CPU seconds of the ngspice process so far, from /proc because rusage prints none in pipe mode
proc bench::cpu_seconds {} {
    variable channel
    set stat [open /proc/[pid $channel]/stat]
    set fields [split [lindex [split [read $stat] )] end]]
    close $stat
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / double([exec getconf CLK_TCK])}]
}

proc bench::finish {} {
    variable channel
    if {$channel ne ""} {
        catch {puts $channel quit}
        catch {close $channel}
        set channel ""
    }
}

# Runs the transient on to the given time and leaves it paused at the first step after it
proc bench::run_to {time} {
    variable stopped_at
    variable started
    set lines "delete all\nstop when time > $time"
    if {$started} {
        append lines "\nresume"
    } else {
        append lines "\ntran 0.1n 1m 0 1n"
        set started 1
    }
    append lines "\nlet time_now = time\[length(time) - 1\]\nprint time_now"
    set answer [bench::command $lines]
    set reached 0
    set now ""
    foreach line $answer {
        if {[string match "*condition met*" $line]} {
            set reached 1
        }
        regexp {time_now\s*=\s*(\S+)} $line -> now
    }
    if {!$reached || ![string is double -strict $now] || $now < $time} {
        error "the transient did not reach [format %.4g $time] s:\n[join [lrange $answer end-10 end] \n]"
    }
    set stopped_at $now
}

# Measures one value for each name, failing when ngspice prints none for one of them.
proc bench::measure {commands names} {
    set answer [bench::command [join $commands \n]]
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
proc bench::table {start present values} {
    variable period
    set points [list 0 $present]
    set time $start
    foreach value $values {
        lappend points [format %.12g $time] $present [format %.12g [expr {$time + 1e-9}]] [format %.9f $value]
        set present $value
        set time [expr {$time + $period}]
    }
    return "\[ [join $points { }] \]"
}

# TRIM CODE
proc bench::set_code {code} {
    variable trim_now
    variable vdd
    set lines {}
    set change [bench::change_time]
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
        set present [expr {[dict exists $trim_now $bit] ? [dict get $trim_now $bit] : $level}]
        lappend lines "alter @vt${bit}_src\[pwl\] = \[ 0 $present [format %.12g $change] $present [format %.12g [expr {$change + 1e-9}]] $level \]"
        dict set trim_now $bit $level
    }
    bench::command [join $lines \n]
}

# CONVERSIONS
# Stage 2 samples the residue of the level sampled in period P at the fall of p2e, just after
# the clock edge that starts period P + 1 (p2e_offset, measured in the warm-up). A batch stops
# 0.5 ns after that fall, and the next level comes 1 ns after it, before p1 rises.
proc bench::change_time {} {
    variable next_period
    variable period
    variable stopped_at
    variable p2e_offset
    return [expr {max($next_period * $period + $p2e_offset + 1e-9, $stopped_at + 0.2e-9)}]
}

# Applies one level a period and returns the first period of the batch
proc bench::apply {levels} {
    variable period
    variable next_period
    variable levels_now
    variable vcm
    variable p2e_offset

    set first $next_period
    set start [bench::change_time]
    lassign $levels_now present_p present_n
    set positive [lmap level $levels {expr {$vcm + $level / 2.0}}]
    set negative [lmap level $levels {expr {$vcm - $level / 2.0}}]
    bench::command [join [list \
        "alter @vinp_src\[pwl\] = [bench::table $start $present_p $positive]" \
        "alter @vinn_src\[pwl\] = [bench::table $start $present_n $negative]"] \n]
    set levels_now [list [lindex $positive end] [lindex $negative end]]
    set next_period [expr {$first + [llength $levels]}]
    bench::run_to [expr {$next_period * $period + $p2e_offset + 0.5e-9}]
    return $first
}

# Stage-1 bits and residue of each level of a batch
proc bench::collect {first levels} {
    variable period
    variable vdd
    variable measures

    # Stage 2 keeps the charge that its summing-node switch holds when it opens, as p2e falls
    # through about 1.3 V. The residue is read at 0.8 vdd, before that edge and before stage
    # 2's comparators latch and kick it.
    set half [expr {$vdd / 2.0}]
    set read_level [expr {0.8 * $vdd}]
    set commands [list "let residue = v(r1p) - v(r1n)"]
    set names {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        incr measures
        set after [format %.12g [expr {($first + $k) * $period + 60e-9}]]
        foreach {name expression} {r residue h v(b1) l v(b0)} {
            lappend commands "meas tran ${name}_$measures find $expression when v(p2e)=$read_level fall=1 td=$after"
            lappend names ${name}_$measures
        }
    }
    set values [bench::measure $commands $names]

    set results {}
    foreach {residue b1 b0} $values level $levels {
        foreach bit [list $b1 $b0] {
            if {$bit > 0.1 * $vdd && $bit < 0.9 * $vdd} {
                error [format "stage-1 bit undecided (%.3f V) at %.6f V" $bit $level]
            }
        }
        lappend results [list [expr {2 * ($b1 > $half) + ($b0 > $half)}] $residue]
    }
    return $results
}

# Back-end code of each residue from the model, at the on-chip Vref
proc bench::backend_codes {residues} {
    variable folder
    variable backend
    variable vref
    set input [file join $folder trim_residues.txt]
    set output [file join $folder trim_backend.txt]
    set channel [open $input w]
    foreach residue $residues {
        puts $channel [format %.9e $residue]
    }
    close $channel
    file delete $output
    exec vvp -n $backend +residues=$input +codes=$output +vref=$vref 2>@1
    set channel [open $output]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != [llength $residues]} {
        error "the back-end model returned [llength $lines] codes for [llength $residues] residues"
    }
    return [lmap line $lines {lindex $line end}]
}

# The convert command of the trim search
proc bench::convert {code levels} {
    variable code_now
    variable log
    if {![info exists code_now] || $code != $code_now} {
        bench::set_code $code
        set code_now $code

        # one settling period after a code change, not read
        bench::apply [lrange $levels 0 0]
    }
    set stage [bench::collect [bench::apply $levels] $levels]
    set codes [bench::backend_codes [lmap result $stage {lindex $result 1}]]
    set results {}
    foreach result $stage backend_code $codes level $levels {
        lassign $result bits residue
        set value [expr {min(1023, max(0, 256 * $bits + $backend_code))}]
        lappend results [list $bits $value]
        puts $log [format "%2d %+.7f %d %+.6f %3d %4d" $code $level $bits $residue $backend_code $value]
    }
    flush $log
    return $results
}

# MAIN
records::main {
    set bench::folder [file normalize [records::run_folder]]
    set bench::vdd [records::number [bench::setting SIGNOFF_VDD 1.8] SIGNOFF_VDD]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {[bench::setting $name ""] eq ""} {
            error "$name is not set"
        }
        set path($name) [file normalize $::env($name)]
        if {![file readable $path($name)]} {
            error "$name names a missing file: $::env($name)"
        }
    }

    # back end
    set bench::backend [file join $bench::folder backend.vvp]
    exec iverilog -g2012 -o $bench::backend {*}[lsort [glob [file join $bench::root model *.sv]]] 2>@1

    # deck: the title, the corner's header and netlist, then the bench
    set source [records::read_lines [file join $bench::root benches trim_stage1.sp]]
    set deck [file join $bench::folder trim_stage1.cir]
    set channel [open $deck w]
    puts $channel [lindex $source 0]
    puts $channel ".include $path(SIGNOFF_HEADER)"
    puts $channel ".include $path(SIGNOFF_NETLIST)"
    foreach line [lrange $source 1 end] {
        puts $channel [string map [list {$ROOT} $bench::root] $line]
    }
    close $channel
    set init [file join $bench::folder .spiceinit]
    if {![file exists $init]} {
        set channel [open $init w]
        puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
        close $channel
    }

    cd $bench::folder
    set bench::transcript [open [file join $bench::folder trim_ngspice.log] w]
    set bench::log [open [file join $bench::folder trim_conversions.txt] w]
    puts $bench::log "# code level_v bits residue_v backend_code code"

    set failed [catch {
        bench::start $deck
        bench::command "save v(p2e) v(r1p) v(r1n) v(b1) v(b0) v(vrefp) v(vrefn)"

        # warm-up at mid-scale, then the on-chip Vref and the p2e fall in the last warm-up period
        bench::apply [lrepeat $bench::warmup_periods 0.0]
        set last [expr {($bench::warmup_periods - 1) * $bench::period}]
        set window "from=$last to=[expr {$last + $bench::period}]"
        lassign [bench::measure [list "meas tran onchip_vrefp avg v(vrefp) $window" \
            "meas tran onchip_vrefn avg v(vrefn) $window" \
            "meas tran p2e_fall when v(p2e)=[expr {$bench::vdd / 2}] fall=1 td=[expr {$last + 60e-9}]"] \
            {onchip_vrefp onchip_vrefn p2e_fall}] vrefp vrefn p2e_fall
        set bench::vref [expr {$vrefp - $vrefn}]
        set bench::p2e_offset [expr {$p2e_fall - $bench::warmup_periods * $bench::period}]
        if {$bench::p2e_offset < 0 || $bench::p2e_offset > 20e-9} {
            error [format "p2e falls %.2f ns after the clock edge" [expr {$bench::p2e_offset * 1e9}]]
        }
        if {abs($bench::vref - 0.6) > 0.01} {
            error [format "on-chip Vref is %.4f V" $bench::vref]
        }
        set bench::code_now 8

        set result [trim::search bench::convert vref $bench::vref]
        set cpu [bench::cpu_seconds]
    } message options]
    bench::finish
    close $bench::log
    close $bench::transcript
    if {$failed} {
        return -options $options $message
    }

    puts [format "on-chip Vref %.6f V, %d conversions, %d transitions bisected again, transitions %s" \
        $bench::vref [dict get $result conversions] [dict get $result rebisections] \
        [lmap bracket [dict get $result transitions] {format %+.5f [lindex $bracket 0]}]]
    dict for {code error} [dict get $result errors] {
        puts [format "code %2d gain error %+.4f %%" $code $error]
    }
    puts [format "CPU time %.1f s in ngspice" $cpu]

    # The spread row judges the size of the error at the middle code. Its sign goes beside it.
    set middle [dict get $result untrimmed_error_pct]
    records::figure gain_error_pct [dict get $result gain_error_pct]
    records::figure untrimmed_error_pct [expr {abs($middle)}]
    records::figure untrimmed_signed_pct $middle
    records::figure trim_code [dict get $result code]
}
