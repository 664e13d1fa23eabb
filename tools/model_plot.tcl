source [file join [file dirname [info script]] records.tcl]

# Reads spectrum.txt as the model bench writes it: {sndr sfdr rows}
proc read_spectrum {path} {
    set sndr ""
    set sfdr ""
    set rows {}
    set row 0
    foreach line [records::read_lines $path] {
        incr row
        if {[regexp {^#\s*sndr_db\s+(\S+)} $line -> value]} {
            set sndr [records::number $value "$path line $row"]
        } elseif {[regexp {^#\s*sfdr_db\s+(\S+)} $line -> value]} {
            set sfdr [records::number $value "$path line $row"]
        } elseif {[string index $line 0] eq "#" || [string trim $line] eq ""} {
            continue
        } else {
            if {[llength $line] != 3} {
                error "$path line $row is not bin, frequency and dBFS: $line"
            }
            lassign $line bin frequency level
            lappend rows [list [records::integer $bin "$path line $row"] \
                [records::number $frequency "$path line $row"] [records::number $level "$path line $row"]]
        }
    }
    if {$sndr eq "" || $sfdr eq ""} {
        error "$path holds no sndr_db or sfdr_db line"
    }
    if {[llength $rows] < 16} {
        error "$path holds [llength $rows] bins"
    }
    return [list $sndr $sfdr $rows]
}

records::main {
    if {[llength $argv] != 2} {
        error "usage: tclsh tools/model_plot.tcl SPECTRUM PNG"
    }
    lassign $argv spectrum picture
    lassign [read_spectrum $spectrum] sndr sfdr rows

    # DC is left out, as in the figures
    set data [file rootname $picture].dat
    set channel [open $data w]
    foreach row [lrange $rows 1 end] {
        lassign $row bin frequency level
        puts $channel [format "%.6f %.3f" [expr {$frequency / 1e6}] $level]
    }
    close $channel

    set script [file rootname $picture].gp
    set channel [open $script w]
    puts $channel [join [list \
        "set terminal pngcairo size 1000,600 font 'sans,11'" \
        "set output '$picture'" \
        [format "set title 'Model spectrum, SNDR %.2f dB, SFDR %.2f dB'" $sndr $sfdr] \
        "set xlabel 'frequency (MHz)'" \
        "set ylabel 'dBFS'" \
        "set yrange \[-140:5\]" \
        "set grid" \
        "unset key" \
        "plot '$data' using 1:2 with lines linecolor rgb '#1f4e9c'"] \n]
    close $channel
    exec gnuplot $script 2>@1
    if {![file exists $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no $picture"
    }
    puts "spectrum plot in $picture"
}
