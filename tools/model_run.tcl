namespace eval modelrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# NAME VALUE pairs of the parameter file. The model checks them in full; the bench needs a few.
proc modelrun::parameters {path {needed {vref trim_code}}} {
    set values {}
    set row 0
    foreach line [records::read_lines $path] {
        incr row
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "$path line $row is not one NAME VALUE pair: $line"
        }
        lassign $line name value
        dict set values $name [records::number $value "$path line $row"]
    }
    foreach name $needed {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
    }
    return $values
}

proc modelrun::print_parameters {path} {
    puts "model parameters:"
    foreach line [records::read_lines $path] {
        if {[string trim $line] ne ""} {
            puts "  [string trim $line]"
        }
    }
}

# CPU seconds of this process and of every child it has waited for, from the kernel
proc modelrun::cpu_seconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ")" $stat] end]]]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {12 13 14 15} {
        incr total [records::integer [lindex $fields $index] "/proc/self/stat"]
    }
    return [expr {double($total) / $ticks}]
}

# PARAMETERS
# MODEL_BENCH_PARAMETERS names a parameter file to use in place of the block runs. Only the
# tests set it.
proc modelrun::block_runs {folder set} {
    variable root
    set path [file join $folder model_parameters.txt]
    if {[info exists ::env(MODEL_BENCH_PARAMETERS)] && $::env(MODEL_BENCH_PARAMETERS) ne ""} {
        file copy -force $::env(MODEL_BENCH_PARAMETERS) $path
        puts "parameters from $::env(MODEL_BENCH_PARAMETERS), block runs left out"
        modelrun::print_parameters $path
        return $path
    }
    set script [file join $root tools block_runs.tcl]
    if {![file readable $script]} {
        error "the block runs ($script) are missing"
    }
    set status [catch {exec tclsh $script $set model_parameters.txt 2>@1} output]
    set channel [open [file join $folder block_runs.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "the block runs failed: [join [lrange [split [string trim $output] \n] end-4 end] {; }]"
    }
    if {![regexp -line {^\s*block_cpu_s\s*=\s*(\S+)\s*$} $output -> block_cpu]} {
        error "the block runs printed no block_cpu_s"
    }
    puts "block runs: [format %.1f [records::number $block_cpu {block_cpu_s}]] s of ngspice CPU, log in block_runs.log"
    modelrun::print_parameters $path
    return $path
}

proc modelrun::codes {folder parameters count options} {
    variable root
    set image [file join $folder model.vvp]
    exec iverilog -g2012 -s model_driver -o $image {*}[lsort [glob [file join $root model *.sv]]] 2>@1
    set output [exec vvp -n $image +samples=[file join $folder model_input.txt] \
        +codes=[file join $folder model_codes.txt] +model_parameters=$parameters {*}$options 2>@1]
    puts [string trim $output]

    set codes {}
    set row 0
    foreach line [records::read_lines [file join $folder model_codes.txt]] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 10} {
            error "model_codes.txt line $row is not nine digits and a code: $line"
        }
        lappend codes [records::integer [lindex $line end] "model_codes.txt line $row"]
    }
    if {[llength $codes] != $count} {
        error "the model returned [llength $codes] codes for $count samples"
    }
    return $codes
}
