source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] decks.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 100e-9
    variable warmup_periods 10
    variable vcm 0.9
    variable vdd 1.8
    variable next_period 0
    variable p2e_offset 5e-9
    variable levels_now {0.9 0.9}
    variable measures 0
    variable vref 0.6
    variable backend ""
    variable folder ""
    variable log ""
}

# CONVERSIONS
# Stage 2 samples the residue of the level sampled in period P at the fall of p2e, just after
# the clock edge that starts period P + 1 (p2e_offset, measured in the warm-up). A batch stops
# 0.5 ns after that fall, and the next level comes 1 ns after it, before p1 rises.
proc bench::change_time {} {
    variable next_period
    variable period
    variable p2e_offset
    return [expr {max($next_period * $period + $p2e_offset + 1e-9, $session::stopped_at + 0.2e-9)}]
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
    session::command [join [list \
        "alter @vinp_src\[pwl\] = [session::table $start $present_p $positive $period]" \
        "alter @vinn_src\[pwl\] = [session::table $start $present_n $negative $period]"] \n]
    set levels_now [list [lindex $positive end] [lindex $negative end]]
    set next_period [expr {$first + [llength $levels]}]
    session::run_to [expr {$next_period * $period + $p2e_offset + 0.5e-9}]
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
    set values [session::measure $commands $names]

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
        session::set_code $code [bench::change_time] $bench::vdd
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
    set bench::vdd [records::number [session::setting SIGNOFF_VDD 1.8] SIGNOFF_VDD]
    lassign [records::signoff_files] header netlist

    # back end
    set bench::backend [file join $bench::folder backend.vvp]
    exec iverilog -g2012 -o $bench::backend {*}[lsort [glob [file join $bench::root model *.sv]]] 2>@1

    # deck: the title, the corner's header and netlist, then the bench
    set deck [deck::prepare benches/trim_stage1.sp $bench::folder $header $netlist]

    cd $bench::folder
    set session::transcript [open [file join $bench::folder trim_ngspice.log] w]
    set bench::log [open [file join $bench::folder trim_conversions.txt] w]
    puts $bench::log "# code level_v bits residue_v backend_code code"

    set failed [catch {
        session::start $deck
        session::command "save v(p2e) v(r1p) v(r1n) v(b1) v(b0) v(vrefp) v(vrefn)"

        # warm-up at mid-scale, then the on-chip Vref and the p2e fall in the last warm-up period
        bench::apply [lrepeat $bench::warmup_periods 0.0]
        set last [expr {($bench::warmup_periods - 1) * $bench::period}]
        set window "from=$last to=[expr {$last + $bench::period}]"
        lassign [session::measure [list "meas tran onchip_vrefp avg v(vrefp) $window" \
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
        set cpu [session::cpu_seconds]
    } message options]
    session::finish
    close $bench::log
    close $session::transcript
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
