# Runs a bench deck whose probes are named by schematic path, on whatever netlist signoff
# supplies for the corner (a cell's schematic, or its flat extraction once it is drawn).
#
#   tclsh tools/deck_bench.tcl DECK [POST]
#
# The deck is a plain ngspice deck. Its .include $ROOT/... files are read in, and two kinds of
# marks are replaced:
#   [[net xs1.xmdac.xota.o1p]]   the net's ngspice name
#   [[dev xs1.xmdac.xota.xmopp]] the ngspice names of the device, one a drawn finger, for
#                                 foreach loops over @{$d}[id] and the like
# The run deck is the deck's title, signoff's header and netlist, then the body. ngspice's output
# is printed, so its figures reach signoff; an error line from ngspice or from the deck fails
# the run. POST, a Tcl script of the project, then runs in the run folder and prints its figures.
source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] netnames.tcl]

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable schematics [dict create]
}

proc deck::read_text {path} {
    return [join [records::read_lines $path] \n]
}

# The deck's lines after the title, with each .include $ROOT/... read in (recursively).
proc deck::body {lines {depth 0}} {
    variable root
    if {$depth > 8} {
        error "includes nest deeper than 8 files"
    }
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> relative]} {
            set path [file join $root $relative]
            set inner [split [deck::read_text $path] \n]
            set inner [lsearch -all -inline -not -regexp $inner {^\s*\.end\s*$}]
            lappend result "* from $relative" {*}[deck::body $inner [expr {$depth + 1}]]
        } else {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return $result
}

# A netlist's text with its own .include files read in, for the names only.
proc deck::netlist_text {path {depth 0}} {
    if {$depth > 8} {
        error "includes nest deeper than 8 files"
    }
    set result {}
    foreach line [split [deck::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> inner]} {
            if {[file pathtype $inner] ne "absolute"} {
                set inner [file join [file dirname $path] $inner]
            }
            lappend result [deck::netlist_text $inner [expr {$depth + 1}]]
        } else {
            lappend result $line
        }
    }
    return [join $result \n]
}

# The parsed schematic netlist of a cell, as make netlist writes it (SCHEMATIC_DIR, for tests,
# names another folder).
proc deck::schematic {cell} {
    variable root
    variable schematics
    if {![dict exists $schematics $cell]} {
        set folder [file join $root build xschem]
        if {[info exists ::env(SCHEMATIC_DIR)] && $::env(SCHEMATIC_DIR) ne ""} {
            set folder $::env(SCHEMATIC_DIR)
        }
        set path [file join $folder $cell.spice]
        dict set schematics $cell [netnames::parse [deck::read_text $path]]
    }
    return [dict get $schematics $cell]
}

# Replaces the marks of a body, given the parsed body and netlist.
proc deck::resolve {lines cells} {
    set result {}
    foreach line $lines {
        if {[string index [string trimleft $line] 0] eq "*"} {
            lappend result $line
            continue
        }
        while {[regexp -indices {\[\[(net|dev)\s+([^\]\s]+)\s*\]\]} $line whole kind path]} {
            set kind [string range $line {*}$kind]
            set path [string range $line {*}$path]
            if {$kind eq "net"} {
                set name [netnames::net $cells $path deck::schematic]
            } else {
                set name [join [netnames::device $cells $path deck::schematic] " "]
            }
            set line [string replace $line {*}$whole $name]
        }
        if {[string first {[[} $line] >= 0} {
            error "a mark that is not \[\[net PATH\]\] or \[\[dev PATH\]\]: $line"
        }
        lappend result $line
    }
    return $result
}

# Lines of ngspice's output that void a run.
proc deck::failures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
            || [regexp -nocase {timestep too small|singular matrix|simulation interrupted due to error|could not find a valid modelname} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

records::main {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: tclsh tools/deck_bench.tcl DECK \[POST\]"
    }
    lassign $argv deck_path post
    set folder [file normalize [records::run_folder]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        set path($name) [file normalize $::env($name)]
        if {![file readable $path($name)]} {
            error "$name names a missing file: $::env($name)"
        }
    }

    set lines [split [deck::read_text [file join $deck::root $deck_path]] \n]
    set title [lindex $lines 0]
    set body [deck::body [lrange $lines 1 end]]
    set cells [netnames::parse "[join $body \n]\n[deck::netlist_text $path(SIGNOFF_NETLIST)]"]
    set body [deck::resolve $body $cells]

    set run [file join $folder run.cir]
    set channel [open $run w]
    puts $channel $title
    puts $channel ".include $path(SIGNOFF_HEADER)"
    puts $channel ".include $path(SIGNOFF_NETLIST)"
    puts $channel [join $body \n]
    close $channel
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set channel [open $init w]
        puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $channel
    }

    cd $folder
    set status [catch {exec ngspice -b $run 2>@1} output]
    set channel [open [file join $folder ngspice.log] w]
    puts $channel $output
    close $channel
    puts $output
    set failures [deck::failures $output]
    if {[llength $failures] > 0} {
        error "the run failed: [join [lrange $failures 0 4] {; }]"
    }
    if {$status} {
        error "ngspice stopped: [lindex [split [string trim $output] \n] end]"
    }
    if {$post ne ""} {
        set ::env(SIGNOFF_DIR) $folder
        puts [exec tclsh [file join $deck::root $post] 2>@1]
    }
}
