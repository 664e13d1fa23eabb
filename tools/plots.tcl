source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] loop.tcl]
source [file join [file dirname [info script]] inl.tcl]
source [file join [file dirname [info script]] wakeup.tcl]
source [file join [file dirname [info script]] settle.tcl]

set corners {tt ss_hot ss_cold ff_cold}
set colours {tt #1f4e9c ss_hot #c0392b ss_cold #2e86c1 ff_cold #27ae60}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot: $message"
    }
}

# The run folder of a bench at a corner, which must exist
proc folder {run bench corner} {
    set path [file join $run spec $bench $corner]
    if {![file isdirectory $path]} {
        error "no run of $bench at $corner in $run"
    }
    return $path
}

proc data_file {scratch name rows} {
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

# SIXTEEN LEVELS
# code minus the ideal code of each conversion, every corner
proc plot_levels {run scratch picture} {
    set plots {}
    foreach corner $::corners {
        set levels [inl::read_codes [file join [folder $run converter $corner] codes.txt] 16 2]
        set rows {}
        set offset [expr {[lsearch $::corners $corner] * 0.004 - 0.006}]
        foreach level $levels {
            lassign $level label vin codes
            foreach code $codes {
                lappend rows [format "%.6f %d" [expr {$vin + $offset}] [expr {$code - [wakeup::ideal_code $vin]}]]
            }
        }
        set data [data_file $scratch levels_$corner.txt $rows]
        lappend plots "'$data' using 1:2 with points pt 7 ps 1.2 lc rgb '[dict get $::colours $corner]' title '$corner'"
    }
    gnuplot "set terminal pngcairo size 800,420 font 'Sans,10' noenhanced
set output '$picture'
set xlabel 'differential input (V)'
set ylabel 'code - ideal code (LSB)'
set yrange \[-2:2\]
set ytics 1
set grid
set key outside right
plot [join $plots {, }]"
}

# STAGE-1 SETTLING
# error from the final value over the first long amplify phase at every corner
proc plot_settling {run scratch picture} {
    set plots {}
    foreach corner $::corners {
        set table [records::read_table [file join [folder $run stage1_settle $corner] settle.txt] \
            {time p2 p2e vres up_p up_n down_p down_n}]
        set times [dict get $table time]
        set half [expr {[tcl::mathfunc::max {*}[dict get $table p2]] / 2.0}]
        set rises [settle::crossings $times [dict get $table p2] $half rise]
        set falls [settle::crossings $times [dict get $table p2] $half fall]
        set start ""
        foreach rise $rises {
            set fall [settle::first_after $falls $rise]
            if {$fall ne "" && $fall - $rise > 200e-9} {
                set start $rise
                break
            }
        }
        if {$start eq ""} {
            error "no long amplify phase in the settling record at $corner"
        }
        set final [records::value_at $times [dict get $table vres] [expr {$fall - 2e-9}]]
        set rows {}
        foreach time $times value [dict get $table vres] {
            if {$time >= $start && $time <= $start + 80e-9} {
                set error [expr {max(1e-7, abs($value - $final))}]
                lappend rows [format "%.4f %.4e" [expr {($time - $start) * 1e9}] [expr {$error * 1e3}]]
            }
        }
        set data [data_file $scratch settle_$corner.txt $rows]
        lappend plots "'$data' using 1:2 with lines lw 1.5 lc rgb '[dict get $::colours $corner]' title '$corner'"
    }
    gnuplot "set terminal pngcairo size 800,420 font 'Sans,10' noenhanced
set output '$picture'
set xlabel 'time after p2 rises (ns)'
set ylabel '|residue - final value| (mV)'
set logscale y
set format y '%g'
set yrange \[1e-4:1e3\]
set grid
set key outside right
set arrow from 45, graph 0 to 45, graph 1 nohead dt 2 lc rgb 'black'
set arrow from graph 0, first 1.2 to graph 1, first 1.2 nohead dt 2 lc rgb 'black'
plot [join $plots {, }]"
}

# LOOP GAIN
proc plot_loop {run scratch picture} {
    set magnitudes {}
    set phases {}
    foreach corner $::corners {
        set response [loop::read_response [file join [folder $run stage1_loop $corner] loop_response.txt]]
        foreach mode {dm cm} {
            set rows {}
            set previous -90.0
            foreach point [dict get $response $mode] {
                lassign $point frequency gain
                set phase [loop::degrees $gain]
                while {$phase - $previous > 180.0} {
                    set phase [expr {$phase - 360.0}]
                }
                while {$previous - $phase > 180.0} {
                    set phase [expr {$phase + 360.0}]
                }
                set previous $phase
                lappend rows [format "%.6g %.4f %.3f" $frequency \
                    [expr {20 * log10([loop::magnitude $gain])}] $phase]
            }
            set data [data_file $scratch loop_${corner}_$mode.txt $rows]
            set style [expr {$mode eq "dm" ? "lw 1.5" : "lw 1.5 dt 2"}]
            set colour [dict get $::colours $corner]
            lappend magnitudes "'$data' using 1:2 with linespoints pt 7 ps 0.6 $style lc rgb '$colour' title '$corner $mode'"
            lappend phases "'$data' using 1:3 with linespoints pt 7 ps 0.6 $style lc rgb '$colour' notitle"
        }
    }
    gnuplot "set terminal pngcairo size 800,640 font 'Sans,10' noenhanced
set output '$picture'
set multiplot layout 2,1
set logscale x
set grid
set key outside right
set ylabel 'loop gain (dB)'
plot [join $magnitudes {, }]
set xlabel 'frequency (Hz)'
set ylabel 'loop phase (deg)'
plot [join $phases {, }]
unset multiplot"
}

records::main {
    if {[llength $argv] != 2} {
        error "usage: tclsh tools/plots.tcl SIGNOFF_RUN_FOLDER OUTPUT_FOLDER"
    }
    lassign $argv run output
    set scratch [file join $run plots]
    file mkdir $scratch $output
    plot_levels $run $scratch [file join $output sixteen_levels.png]
    plot_settling $run $scratch [file join $output stage1_settling.png]
    plot_loop $run $scratch [file join $output stage1_loop.png]
    puts "wrote sixteen_levels.png, stage1_settling.png and stage1_loop.png to $output"
}
