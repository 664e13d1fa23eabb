source [file join [file dirname [info script]] records.tcl]

namespace eval rtl {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Runs a command under bash's time keyword, so that the CPU time of every process it waits for
# is counted. Returns the exit status, the output and the CPU seconds.
proc rtl::timed {args} {
    set script {TIMEFORMAT='cpu_seconds %U %S'; time "$@"}
    set status 0
    if {[catch {exec bash -c $script bash {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run [lindex $args 0]: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines [split [string trimright $output] \n]
    set last [lindex $lines end]
    if {![regexp {^cpu_seconds (\S+) (\S+)$} $last -> user system]} {
        error "no CPU time after [lindex $args 0]"
    }
    set cpu [expr {[records::number $user "user time"] + [records::number $system "system time"]}]
    return [list $status [join [lrange $lines 0 end-1] \n] $cpu]
}

# Compiles SystemVerilog with Icarus into IMAGE
proc rtl::compile {image top files} {
    foreach path $files {
        if {![file readable $path]} {
            error "$path: missing or unreadable"
        }
    }
    lassign [rtl::timed iverilog -g2012 -s $top -o $image {*}$files] status output cpu
    if {$status != 0 || ![file exists $image]} {
        error "iverilog stopped (exit $status): [string trim $output]"
    }
    return $cpu
}

# Integer figures printed as NAME = N, each exactly once.
proc rtl::figures {output names} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice"
        }
        dict set found $name [records::integer $value $name]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the output"
        }
    }
    return $found
}

# Lines that show the simulation stopped early or an assertion failed.
proc rtl::simulation_errors {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|\$fatal|internal error|segmentation} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Compiles and runs a bench, prints what it printed apart from its figures, and returns them.
# The caller prints the figures once they have been judged readable.
proc rtl::simulate {name top files plusargs figures} {
    set folder [file normalize [records::run_folder]]
    set image [file join $folder $name.vvp]
    file delete $image
    set cpu [rtl::compile $image $top $files]

    lassign [rtl::timed vvp -n $image {*}$plusargs] status output run_cpu
    set cpu [expr {$cpu + $run_cpu}]
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    foreach line [split $output \n] {
        if {![regexp {^\s*(\w+)\s*=} $line -> figure] || $figure ni $figures} {
            puts $line
        }
    }
    puts [format "CPU time %.2f s in Icarus" $cpu]

    set errors [rtl::simulation_errors $output]
    if {$status != 0 || [llength $errors] > 0} {
        error "the simulation failed (exit $status): [join [lrange $errors 0 4] {; }]"
    }
    if {![regexp {\$finish called} $output]} {
        error "the simulation ended without reaching \$finish"
    }
    return [rtl::figures $output $figures]
}

# The correction logic, or a copy of it named in HOMPIPE_RTL for the tests
proc rtl::design {} {
    variable root
    if {[info exists ::env(HOMPIPE_RTL)] && $::env(HOMPIPE_RTL) ne ""} {
        return [file normalize $::env(HOMPIPE_RTL)]
    }
    return [file join $root rtl hompipe_correct.sv]
}

# The model's files, or another folder named in HOMPIPE_MODEL for the tests
proc rtl::model_files {} {
    variable root
    set folder [file join $root model]
    if {[info exists ::env(HOMPIPE_MODEL)] && $::env(HOMPIPE_MODEL) ne ""} {
        set folder [file normalize $::env(HOMPIPE_MODEL)]
    }
    if {![file exists [file join $folder hompipe_model.sv]]} {
        error "the model is missing: no hompipe_model.sv in $folder"
    }
    return [lsort [glob -directory $folder *.sv]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    records::main {
        set parameters [file join $rtl::root benches rtl_bench_parameters.txt]
        if {[info exists ::env(HOMPIPE_PARAMETERS)] && $::env(HOMPIPE_PARAMETERS) ne ""} {
            set parameters [file normalize $::env(HOMPIPE_PARAMETERS)]
        }
        if {![file readable $parameters]} {
            error "$parameters: missing or unreadable"
        }
        set files [list [file join $rtl::root benches rtl_bench.sv] [rtl::design] {*}[rtl::model_files]]
        set result [rtl::simulate rtl_bench rtl_bench $files [list +model_parameters=$parameters] {failures checked}]
        if {[dict get $result checked] == 0} {
            error "no code was compared"
        }
        records::figure failures [dict get $result failures]
        records::figure checked [dict get $result checked]
    }
}
