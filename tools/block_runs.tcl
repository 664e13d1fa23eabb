source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] threshold.tcl]

namespace eval runs {
    # Up to three runs at once (BLOCK_PARALLEL sets another count). signoff counts a bench as one
    # core, but in the faults a model bench at each corner is all that runs, and one run at a time
    # left most cores idle for 20 minutes.
    variable parallel 3
    variable queue {}
    variable running 0
    variable results [dict create]
    variable output
    variable folder ""
    variable header ""
    variable netlist ""
}

# PARAMETERS
# name, unit, run, and whether the set converter keeps it
set parameters {
    vref V thresholds 1
    input_gain ratio input 0
    input_delay s input 0
    input_a2 1/V input 0
    input_a3 1/V^2 input 0
    input_frequency Hz input 0
}
foreach cell {mdac1 mdac2 mdac3} {
    set run [expr {$cell eq "mdac1" ? "stage1" : "stage23"}]
    lappend parameters \
        ${cell}_gain ratio $run 1 \
        ${cell}_jump V $run 1 \
        ${cell}_offset V $run 1 \
        ${cell}_cubic 1/V^2 $run 1 \
        ${cell}_threshold_high V thresholds 1 \
        ${cell}_threshold_low V thresholds 1 \
        ${cell}_amplify_time s $run 1 \
        ${cell}_slew V/s $run 1 \
        ${cell}_tau s $run 1 \
        ${cell}_amplifier_noise "V rms" noise_$cell 0 \
        ${cell}_sampling_noise "V rms" capacitance 1
}
lappend parameters \
    flash_threshold_high V thresholds 1 \
    flash_threshold_middle V thresholds 1 \
    flash_threshold_low V thresholds 1 \
    trim_code code stage1 1

# RUNS
# Each run is a deck of benches/blocks in its own folder. Up to runs::parallel run at once, each
# under bash's time so that its own CPU time is read.
proc runs::launch {name} {
    variable folder
    variable running
    set run_folder [file join $folder $name]
    set command "cd [list $run_folder] && TIMEFORMAT='block_time %U %S' && time ngspice -b run.cir"
    set channel [open |[list bash -c $command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list runs::collect $name $channel]
    incr running
}

proc runs::collect {name channel} {
    variable results
    variable running
    variable queue
    variable parallel
    variable output
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set results $name status $status
    dict set results $name output $output($name)
    unset output($name)
    incr running -1
    if {[llength $queue] > 0} {
        set queue [lassign $queue next]
        runs::launch $next
    }
    if {$running == 0} {
        set ::runs::done 1
    }
}

# Prepares and runs the named decks (name deck pairs). Fails after all have ended when any
# failed, and returns the CPU seconds of each.
proc runs::run_all {decks {prepare ""}} {
    variable folder
    variable header
    variable netlist
    variable queue
    variable parallel
    variable results
    set names {}
    foreach {name deck} $decks {
        set run_folder [file join $folder $name]
        file delete -force $run_folder
        file mkdir $run_folder
        deck::prepare $deck $run_folder $header $netlist
        if {$prepare ne ""} {
            {*}$prepare $name $run_folder
        }
        lappend names $name
    }
    set queue $names
    while {[llength $queue] > 0 && $::runs::running < $parallel} {
        set queue [lassign $queue next]
        runs::launch $next
    }
    vwait ::runs::done

    set problems {}
    foreach name $names {
        set output [dict get $results $name output]
        set channel [open [file join $folder $name ngspice.log] w]
        puts $channel $output
        close $channel
        set failures [deck::failures $output]
        if {[llength $failures] > 0} {
            lappend problems "$name: [join [lrange $failures 0 2] {; }]"
        } elseif {[dict get $results $name status]} {
            lappend problems "$name: ngspice stopped ([lindex [split [string trim $output] \n] end-1])"
        }
        if {![regexp {block_time ([0-9.]+) ([0-9.]+)} $output -> user system]} {
            lappend problems "$name: no CPU time"
            continue
        }
        if {![regexp {Total (?:CPU|elapsed) time \(seconds\) = ([0-9.eE+-]+)} $output -> reported]} {
            lappend problems "$name: ngspice printed no totalcputime"
            continue
        }
        dict set results $name cpu [expr {$user + $system}]
        dict set results $name reported $reported
    }
    if {[llength $problems] > 0} {
        error "block runs failed: [join $problems { | }]"
    }
}

# STAGE RUNS
proc runs::stage {name record} {
    variable folder
    set columns {time sampling amplify next residue common digit1 digit0 xp xn op on o1p o1n ctrl pgp pgn ibias}
    set table [records::read_table [file join $folder $name $record] $columns]
    set inputs [regexp -all -inline {\S+} [join [records::read_lines [file join $folder $name inputs.txt]]]]
    foreach input $inputs {
        records::number $input "$name inputs"
    }
    set result [blocks::stage_samples $table $inputs]
    set amplify_time [dict get $result amplify_time]
    set times [dict get $table time]
    set residue [dict get $table residue]

    set points {}
    set steps {}
    set quiet ""
    foreach sample [dict get $result samples] {
        dict with sample {
            lappend points [list $vin [expr {$digit - 1}] $final]
            if {$fall - $rise > 200e-9} {
                lappend steps [list $final [expr {$early - $final}] [blocks::slew $times $residue $rise $early_at]]
            }
            if {$quiet eq "" || abs($vin) < abs([dict get $quiet vin])} {
                set quiet $sample
            }
        }
    }
    set fit [blocks::transfer_fit $points]
    set settling [blocks::settling $steps $amplify_time]

    # amplify-phase operating point of the sample nearest zero, for the noise run
    set operating {}
    foreach node {xp xn op on o1p o1n ctrl pgp pgn ibias} {
        dict set operating $node [records::value_at $times [dict get $table $node] [dict get $quiet final_at]]
    }
    return [dict merge $fit $settling [dict create amplify_time $amplify_time steps $steps \
        operating $operating offset_cm [dict get $result offset] points $points]]
}

proc runs::thresholds {} {
    variable folder
    set columns {time p1e vref up down top mid bot hi1up lo1up hi1down lo1down hi2up lo2up hi2down lo2down
        hi3up lo3up hi3down lo3down top_high top_middle top_low mid_high mid_middle mid_low bot_high bot_middle bot_low}
    set table [records::read_table [file join $folder thresholds thresholds.txt] $columns]
    set ramp [regexp -all -inline {\S+} [join [records::read_lines [file join $folder thresholds ramp.txt]]]]
    set reach [records::number [lindex $ramp 0] "ramp reach"]
    set step [records::number [lindex $ramp 1] "ramp step"]
    set margin 0.02
    set tolerance [expr {1.5 * $step}]
    set found {}
    set crossings {
        mdac1_threshold_high up {hi1up lo1up} 0.15 1
        mdac1_threshold_low down {lo1down hi1down} -0.15 0
        mdac2_threshold_high up {hi2up lo2up} 0.15 1
        mdac2_threshold_low down {lo2down hi2down} -0.15 0
        mdac3_threshold_high up {hi3up lo3up} 0.15 1
        mdac3_threshold_low down {lo3down hi3down} -0.15 0
        flash_threshold_high top {top_high top_middle top_low} 0.3 {1 1}
        flash_threshold_middle mid {mid_middle mid_high mid_low} 0 {0 1}
        flash_threshold_low bot {bot_low bot_high bot_middle} -0.3 {0 0}
    }
    foreach {name input outputs centre expected} $crossings {
        set decisions [threshold::decisions $table $input $outputs]
        dict set found $name [threshold::crossing $decisions $outputs \
            [expr {$centre - $reach - $margin}] [expr {$centre + $reach + $margin}] \
            [expr {$centre - $reach + $tolerance}] [expr {$centre + $reach - $tolerance}] $expected]
    }

    # on-chip Vref over the last 200 ns
    set times [dict get $table time]
    set end [lindex $times end]
    set sum 0.0
    set count 0
    foreach t $times v [dict get $table vref] {
        if {$t >= $end - 200e-9} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    dict set found vref [expr {$sum / $count}]
    return $found
}

proc runs::input {} {
    variable folder
    set table [records::read_table [file join $folder input input.txt] {time sampling sampled common}]
    lassign [regexp -all -inline {\S+} [join [records::read_lines [file join $folder input source.txt]]]] amplitude frequency
    set amplitude [records::number $amplitude "source amplitude"]
    set frequency [records::number $frequency "source frequency"]
    set times [dict get $table time]
    set instants {}
    set values {}
    foreach phase [blocks::phases $times [dict get $table sampling] sampling] {
        set fall [lindex $phase 1]
        if {$fall < 0.1e-6} {
            continue
        }
        lappend instants $fall
        lappend values [records::value_at $times [dict get $table sampled] $fall]
    }
    set fit [blocks::input_fit $instants $values $amplitude $frequency]
    dict set fit frequency $frequency
    dict set fit count [llength $instants]
    return $fit
}

proc runs::temperature {header} {
    foreach line [records::read_lines $header] {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)} $line -> value]} {
            return [records::number $value "temperature in $header"]
        }
    }
    error "$header sets no .temp"
}

# Writes the operating point of a stage run into a noise run's folder
proc runs::noise_point {cells name run_folder} {
    set cell [string range $name 6 end]
    set operating [dict get $cells $cell operating]
    set lines {}
    dict for {node value} $operating {
        lappend lines [format ".param t_%s = %.9g" $node $value]
    }
    set scale [dict create mdac1 {1 0.5} mdac2 {0.5 0.25} mdac3 {0.25 0.25}]
    lassign [dict get $scale $cell] k k_next
    if {$cell ne "mdac1"} {
        lappend lines ".param scale = $k scale_next = $k_next"
    }
    set channel [open [file join $run_folder op.inc] w]
    puts $channel [join $lines \n]
    close $channel
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

records::main {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {model converter}} {
        error "usage: tclsh tools/block_runs.tcl model|converter OUTFILE"
    }
    lassign $argv set outfile
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        if {![file readable $::env($name)]} {
            error "$name names a missing file: $::env($name)"
        }
    }
    if {[info exists ::env(BLOCK_PARALLEL)]} {
        set runs::parallel [records::integer $::env(BLOCK_PARALLEL) BLOCK_PARALLEL]
    }
    set runs::header [file normalize $::env(SIGNOFF_HEADER)]
    set runs::netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set runs::folder [file normalize [file join [records::run_folder] blocks]]
    file mkdir $runs::folder
    set celsius [runs::temperature $runs::header]

    # TRANSIENTS
    set decks {stage1 benches/blocks/stage1.sp}
    if {$set eq "model"} {
        lappend decks input benches/blocks/input.sp
    }
    lappend decks thresholds benches/blocks/thresholds.sp stage23 benches/blocks/stage23.sp \
        capacitance benches/blocks/capacitance.sp
    runs::run_all $decks

    set values [dict create trim_code 8]
    set cells [dict create mdac1 [runs::stage stage1 stage.txt] mdac2 [runs::stage stage23 stage_mdac2.txt] \
        mdac3 [runs::stage stage23 stage_mdac3.txt]]
    dict for {cell result} $cells {
        foreach {name key} {gain gain jump jump offset offset cubic cubic amplify_time amplify_time slew slew tau tau} {
            dict set values ${cell}_$name [dict get $result $key]
        }
    }
    set values [dict merge $values [runs::thresholds]]
    set capacitance [blocks::read_pairs [file join $runs::folder capacitance capacitance.txt]]
    foreach cell {mdac1 mdac2 mdac3} {
        if {![dict exists $capacitance $cell]} {
            error "no sampled capacitance of $cell"
        }
        dict set values ${cell}_sampling_noise [blocks::sampling_noise [dict get $capacitance $cell] $celsius]
    }

    # INPUT NETWORK AND AMPLIFIER NOISE
    if {$set eq "model"} {
        set input [runs::input]
        foreach name {gain delay a2 a3 frequency} {
            dict set values input_$name [dict get $input $name]
        }
        runs::run_all {noise_mdac1 benches/blocks/noise_mdac1.sp noise_mdac2 benches/blocks/noise_mdacnet.sp
            noise_mdac3 benches/blocks/noise_mdacnet.sp} [list runs::noise_point $cells]
        foreach cell {mdac1 mdac2 mdac3} {
            set run_folder [file join $runs::folder noise_$cell]
            set operating [blocks::read_pairs [file join $run_folder operating.txt]]
            set transient [dict filter [dict get $cells $cell operating] key xp xn op on o1p o1n]
            lassign [blocks::operating_check $transient $operating] worst where
            set held [dict get $cells $cell operating]
            puts [format "%s noise run: operating point within %.2f mV of the transient (largest at %s), ctrl moved %+.2f mV and the level-shift gates %+.2f mV to hold it" \
                $cell [expr {abs($worst) * 1e3}] $where \
                [expr {([dict get $operating ctrl] - [dict get $held ctrl]) * 1e3}] \
                [expr {([dict get $operating pgp] - [dict get $held pgp]) * 1e3}]]
            set noise [blocks::read_pairs [file join $run_folder noise.txt]]
            if {![dict exists $noise noise] || [dict get $noise noise] <= 0} {
                error "the noise run of $cell gave no positive total"
            }
            dict set values ${cell}_amplifier_noise [dict get $noise noise]
        }
    }

    # FILE AND REPORT
    set names {}
    foreach {name unit run keep} $parameters {
        if {$set eq "model" || $keep} {
            lappend names $name
        }
    }
    blocks::write_parameters $outfile $values $names
    puts "block runs at [format %g $celsius] C, set $set, written to $outfile"
    foreach {name unit run keep} $parameters {
        if {$name in $names} {
            puts [format "  %-26s %-16.8g %-6s from %s" $name [dict get $values $name] $unit $run]
        }
    }
    dict for {cell result} $cells {
        puts [format "%s transfer fit: worst point %.3f mV off the fit, output common mode %+.2f mV at the end of reset" \
            $cell [expr {[dict get $result worst] * 1e3}] [expr {[dict get $result offset_cm] * 1e3}]]
        foreach step [dict get $result steps] {
            lassign $step r error slew
            puts [format "%s full-scale step to %+.4f V: %+.2f uV left at the amplify time, steepest slope %.1f V/us" \
                $cell $r [expr {$error * 1e6}] [expr {$slew * 1e-6}]]
        }
    }
    if {$set eq "model"} {
        puts [format "input network: %d samples at the p1e falls (half level), the delay counted from each fall, fit within %.3f mV" \
            [dict get $input count] [expr {[dict get $input worst] * 1e3}]]
        puts "Amplifier noise is an estimate from .noise of the ota in its amplify-phase loop, integrated"
        puts "from 10 kHz to 10 GHz: the noise of a clocked circuit is an estimate from .noise. Stage 1's"
        puts "noise comes from the schematic ota with k=1, from the netlists of mdac2 and mdac3, with"
        puts "mdac1's capacitors, because the extracted mdac1 is flat."
    }
    set cpu 0.0
    set reported 0.0
    dict for {name result} $runs::results {
        puts [format "  run %-12s %7.1f CPU-s (ngspice reports %.1f s)" $name [dict get $result cpu] [dict get $result reported]]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        set reported [expr {$reported + [dict get $result reported]}]
    }
    records::figure block_ngspice_s $reported
    records::figure block_cpu_s $cpu
}
