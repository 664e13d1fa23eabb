source [file join [file dirname [info script]] rtl_bench.tcl]

namespace eval flow {
    variable design hompipe_correct
    variable corners {slow fast}
}

# Detailed-routing violations in the router's DRC report: one 'violation type' entry each.
# The router writes the report even when it is clean, so a missing file fails.
proc flow::violations {path} {
    set count 0
    set row 0
    foreach line [records::read_lines $path] {
        incr row
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne ""
                  && ![regexp {^\s+(srcs:|bbox\s*=|comment:)} $line]} {
            error "$path line $row: unexpected line '$line'"
        }
    }
    return $count
}

# Worst setup and hold slack of each corner, from lines that the STA script prints:
#   corner slow
#   worst slack max 12.3456
#   worst slack min 0.4321
proc flow::slacks {path corners} {
    set slacks {}
    set corner ""
    set row 0
    foreach line [records::read_lines $path] {
        incr row
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            continue
        }
        if {[regexp {^worst slack (max|min) (\S+)$} $line -> side text]} {
            if {$corner eq ""} {
                error "$path line $row: a slack before any corner"
            }
            set kind [expr {$side eq "max" ? "setup" : "hold"}]
            if {[dict exists $slacks $corner $kind]} {
                error "$path line $row: $kind slack of $corner given twice"
            }
            set slack [records::number $text "$path line $row"]
            if {abs($slack) > 1e6} {
                error "$path line $row: $kind slack $text at $corner, so no path is constrained"
            }
            dict set slacks $corner $kind $slack
        }
    }
    foreach corner $corners {
        foreach kind {setup hold} {
            if {![dict exists $slacks $corner $kind]} {
                error "$path: no $kind slack at the $corner corner"
            }
        }
    }
    return $slacks
}

# OpenSTA on the routed design with each corner's Liberty and the extracted parasitics
proc flow::sta_script {results sdc} {
    set lines [list "define_corners $flow::corners"]
    foreach corner $flow::corners {
        set variable [string toupper $corner]_LIB_FILES
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
        foreach library $::env($variable) {
            lappend lines "read_liberty -corner $corner $library"
        }
    }
    lappend lines \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc $sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]"
    foreach corner $flow::corners {
        lappend lines \
            "puts \"corner $corner\"" \
            "puts \"worst slack max \[format %.4f \[worst_slack -corner $corner -max\]\]\"" \
            "puts \"worst slack min \[format %.4f \[worst_slack -corner $corner -min\]\]\""
    }
    return [join $lines \n]
}

# The Liberty lists of the flow's configuration, as make prints them
proc flow::libraries {config} {
    variable corners
    foreach corner $corners {
        set variable [string toupper $corner]_LIB_FILES
        set value [exec make -s -f $config -f - print-$variable << "print-%:\n\t@echo \$(\$*)\n"]
        set value [string trim $value]
        if {$value eq ""} {
            error "$config sets no $variable"
        }
        set ::env($variable) $value
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    records::main {
        foreach name {FLOW_HOME PDK_ROOT} {
            if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
                error "$name does not name a folder"
            }
        }
        set folder [file normalize [records::run_folder]]
        set work [file join $folder orfs]
        file delete -force $work
        set config [file join $rtl::root flow config.mk]
        set sdc [file join $rtl::root flow constraint.sdc]
        set results [file join $work results sky130hd $flow::design base]
        set reports [file join $work reports sky130hd $flow::design base]

        # FLOW
        set start [clock milliseconds]
        lassign [rtl::timed sh [file join $rtl::root flow run.sh] $work] status output cpu
        puts $output
        if {$status != 0} {
            error "the flow stopped (exit $status)"
        }

        # TIMING
        flow::libraries $config
        set script [file join $folder corners.tcl]
        set channel [open $script w]
        puts $channel [flow::sta_script $results $sdc]
        close $channel
        lassign [rtl::timed openroad -exit -no_init -no_splash -threads 1 $script] status output sta_cpu
        set cpu [expr {$cpu + $sta_cpu}]
        set report [file join $folder corners.rpt]
        set channel [open $report w]
        puts $channel $output
        close $channel
        if {$status != 0 || [regexp -line {^\[ERROR} $output]} {
            error "OpenSTA failed (exit $status): [lindex [split [string trim $output] \n] end]"
        }
        set slacks [flow::slacks $report $flow::corners]
        set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]

        puts [format "CPU time %.1f s in the flow and OpenSTA, %.1f s elapsed" $cpu $elapsed]
        puts "slack from OpenSTA on the routed layout with its extracted parasitics"
        records::figure violations [flow::violations [file join $reports 5_route_drc.rpt]]
        foreach corner $flow::corners {
            records::figure setup_slack_${corner}_ns [dict get $slacks $corner setup]
            records::figure hold_slack_${corner}_ns [dict get $slacks $corner hold]
        }
    }
}
