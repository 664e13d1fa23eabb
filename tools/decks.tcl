source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] netnames.tcl]
source [file join [file dirname [info script]] kitcells.tcl]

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
            || [regexp -nocase {timestep too small|singular matrix|simulation interrupted due to error|could not find a valid modelname|unable to open input file} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# ngspice lowercases a deck's lines, file names in d_cosim's sim_args among them, so each
# compiled image is copied into the run folder and named there by a relative path.
proc deck::cosim_images {lines folder} {
    set result {}
    foreach line $lines {
        if {[regexp -nocase {sim_args\s*=\s*\[\s*"([^"]+)"\s*\]} $line whole image]
            && [file pathtype $image] eq "absolute"} {
            if {![file readable $image]} {
                error "the co-simulation image $image is missing"
            }
            set name [string tolower [file tail $image]]
            file copy -force $image [file join $folder $name]
            set line [string map [list $whole "sim_args=\[\"./$name\"\]"] $line]
        }
        lappend result $line
    }
    return $result
}

# Writes the run deck of a bench deck into a folder: the deck's title, the header and netlist,
# the kit's standard cells that only the levels above the listed cells use (the flash), then
# the body with its includes read in and its marks resolved.
proc deck::prepare {deck_path folder header netlist} {
    variable root
    set lines [split [deck::read_text [file join $root $deck_path]] \n]
    set title [lindex $lines 0]
    set body [deck::body [lrange $lines 1 end]]
    set cells [netnames::parse "[join $body \n]\n[deck::netlist_text $netlist]"]
    set body [deck::resolve $body $cells]
    set body [deck::cosim_images $body $folder]

    set run [file join $folder run.cir]
    set channel [open $run w]
    puts $channel $title
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [kitcells::missing "[deck::netlist_text $netlist]\n[join $body \n]"]
    puts $channel [join $body \n]
    close $channel
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set channel [open $init w]
        puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $channel
    }
    return $run
}
